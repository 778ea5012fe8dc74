* lnta match, group transconductance, noise and supply current

.include ../circuit/bias.sp
.include ../circuit/lnta.sp

.param fref=433.92e6
.csparam fref={fref}
.param rsource=50
.param lsource=102n
.param qsource=10

vsup vdd 0 {vdd}

* bias block on its own supply, so that vsup carries the lnta current alone
vbsup vddb 0 {vdd}
iref vddb ibias 20u
xbias ibias vcm3 vcm6 vbl ibo0 ibo1 ibo2 ibo3 ibo4 ibo5 vddb 0 bias

* simulation temperature, for the source noise reference
btemp ntemp 0 v=temper

* 50 ohm source, off-chip shunt inductor
* 102 nh resonates the 1.31 pf at RFIN at fref. The inductor loss is placed in parallel (Q times its reactance at fref) so that no bench resistor
* carries the common-gate current and shifts the RFIN bias.
vrf emf 0 dc 0 ac 1
rsource emf rfin {rsource}
lsource rfin 0 {lsource}
rloss rfin 0 {qsource*2*3.14159265*fref*lsource}

xdut rfin ap an bp bn cp cn vbl vdd 0 lnta

* switch and tia input
* Each pin sees an on switch into the TIA virtual ground at 0.30 V, taken as a resistor. The group B
* switches are 1.5 times wider, so their pins get 2/3 of the resistance and every unit sees the same
* load. The loads are noiseless because the TIA noise is counted with the TIA.
vcm vcm 0 0.3
vmap ap lap 0
vman an lan 0
vmbp bp lbp 0
vmbn bn lbn 0
vmcp cp lcp 0
vmcn cn lcn 0
rlap lap vcm 50 noisy=0
rlan lan vcm 50 noisy=0
rlbp lbp vcm 33.3 noisy=0
rlbn lbn vcm 33.3 noisy=0
rlcp lcp vcm 50 noisy=0
rlcn lcn vcm 50 noisy=0

* differential output current of all groups, for .noise
fsap 0 nsum vmap 1
fsan 0 nsum vman -1
fsbp 0 nsum vmbp 1
fsbn 0 nsum vmbn -1
fscp 0 nsum vmcp 1
fscn 0 nsum vmcn -1
rsum nsum 0 1 noisy=0

.control

* operating point of unit a1
op
let idd_ma = -i(vsup)*1e3
let gm_cg_ms = @n.xdut.xa1.xcg.nsg13_lv_nmos[gm]*1e3
let gmb_cg_ms = @n.xdut.xa1.xcg.nsg13_lv_nmos[gmb]*1e3
let gm_inv_ms = (@n.xdut.xa1.xinvn.nsg13_lv_nmos[gm]+@n.xdut.xa1.xinvp.nsg13_lv_pmos[gm])*1e3
let gm_invn_ms = @n.xdut.xa1.xinvn.nsg13_lv_nmos[gm]*1e3
let gm_invp_ms = @n.xdut.xa1.xinvp.nsg13_lv_pmos[gm]*1e3
let gm_ref_ms = @n.xbias.xgmref.nsg13_lv_nmos[gm]*1e3
let id_ref_ua = @n.xbias.xgmref.nsg13_lv_nmos[ids]*1e6
let id_cg_ua = @n.xdut.xa1.xcg.nsg13_lv_nmos[ids]*1e6
let id_inv_ua = @n.xdut.xa1.xinvn.nsg13_lv_nmos[ids]*1e6
let vd_cg = v(xdut.xa1.d)
let vb_cg = v(xdut.vb)
let kelvin = v(ntemp)+273.15
set kelvin = $&kelvin
print idd_ma gm_cg_ms gmb_cg_ms gm_inv_ms id_cg_ua id_inv_ua vd_cg vb_cg
print gm_invn_ms gm_invp_ms gm_ref_ms id_ref_ua

* match and transconductance at flo, 3 flo and 5 flo
ac lin 1 433.92e6 433.92e6
let s11 = 2*v(rfin)-1
let s11_db = db(s11)
let gm_a = (i(vmap)-i(vman))/v(rfin)
let gm_b = (i(vmbp)-i(vmbn))/v(rfin)
let gm_c = (i(vmcp)-i(vmcn))/v(rfin)
let gm_a_ms = mag(gm_a)*1e3
let gm_b_ms = mag(gm_b)*1e3
let gm_c_ms = mag(gm_c)*1e3
let gm_a_deg = cph(gm_a)*180/pi
let gm_b_deg = cph(gm_b)*180/pi
let gm_c_deg = cph(gm_c)*180/pi
let gm_ba_ratio = mag(gm_b/gm_a)
let gm_true_unit_ms = mag(i(vmap)/v(rfin))*1e3/2
let gm_inverted_unit_ms = mag(i(vman)/v(rfin))*1e3/2
print s11_db gm_a_ms gm_b_ms gm_c_ms gm_a_deg gm_b_deg gm_c_deg gm_ba_ratio
print gm_true_unit_ms gm_inverted_unit_ms

ac lin 1 1301.76e6 1301.76e6
let gm_a = (i(vmap)-i(vman))/v(rfin)
let gm_b = (i(vmbp)-i(vmbn))/v(rfin)
let gm_c = (i(vmcp)-i(vmcn))/v(rfin)
let gm_a_ms_h3 = mag(gm_a)*1e3
let gm_b_ms_h3 = mag(gm_b)*1e3
let gm_c_ms_h3 = mag(gm_c)*1e3
let gm_a_deg_h3 = cph(gm_a)*180/pi
let gm_b_deg_h3 = cph(gm_b)*180/pi
let gm_c_deg_h3 = cph(gm_c)*180/pi
print gm_a_ms_h3 gm_b_ms_h3 gm_c_ms_h3 gm_a_deg_h3 gm_b_deg_h3 gm_c_deg_h3

ac lin 1 2169.6e6 2169.6e6
let gm_a = (i(vmap)-i(vman))/v(rfin)
let gm_b = (i(vmbp)-i(vmbn))/v(rfin)
let gm_c = (i(vmcp)-i(vmcn))/v(rfin)
let gm_a_ms_h5 = mag(gm_a)*1e3
let gm_b_ms_h5 = mag(gm_b)*1e3
let gm_c_ms_h5 = mag(gm_c)*1e3
let gm_a_deg_h5 = cph(gm_a)*180/pi
let gm_b_deg_h5 = cph(gm_b)*180/pi
let gm_c_deg_h5 = cph(gm_c)*180/pi
print gm_a_ms_h5 gm_b_ms_h5 gm_c_ms_h5 gm_a_deg_h5 gm_b_deg_h5 gm_c_deg_h5

* spot noise at fref, referred to the source emf
noise v(nsum) vrf lin 1 433.92e6 433.92e6
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*$kelvin*50))
print nf_db

* group transconductances and noise at the odd harmonics of fref, referred to the source emf
foreach order 1 3 5 7 9
  let frequency = $order*fref
  ac lin 1 $&frequency $&frequency
  let ga = (i(vmap)-i(vman))/v(emf)
  let gb = (i(vmbp)-i(vmbn))/v(emf)
  let gc = (i(vmcp)-i(vmcn))/v(emf)
  let ga_re_$order = real(ga)
  let ga_im_$order = imag(ga)
  let gb_re_$order = real(gb)
  let gb_im_$order = imag(gb)
  let gc_re_$order = real(gc)
  let gc_im_$order = imag(gc)
  print ga_re_$order ga_im_$order gb_re_$order gb_im_$order gc_re_$order gc_im_$order
  noise v(nsum) vrf lin 1 $&frequency $&frequency
  let lnta_noise_$order = inoise_spectrum
  print lnta_noise_$order
end
.endc

.end

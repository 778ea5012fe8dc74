* tia loop gain and phase margin

.include ../circuit/ota.sp
.include ../circuit/tia.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/4}
ibias ib 0 20u
vsum sum 0 0.39  $ summing nodes of the combiner

* Switch and lnta side of one input as the tia sees it at baseband. The lnta coupling
* capacitor is left out because at the lo frequency its reactance is small against 1 kohm.
.subckt switch_source in vdd bias
xsw in vdd lnta 0 sg13_lv_nmos w=10u l=0.13u  $ one b-group switch, held on
xrs lnta bias 0 rppd w=2u l=7.6u  $ 1 kohm lnta output resistance
xcs lnta 0 cparasitic c=0.3p  $ lnta output and switch wiring
.ends switch_source

xsrcp inp vdd vcm switch_source
xsrcn inn vdd vcm switch_source

xdut inp inn outp outn vcm ib vdd 0 fbp fbn cmo cmi tia

* t1 load, two weight-5 combiner inputs per side
xrlp1 outp sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the i summing node
xrlp2 outp sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the q summing node
xrln1 outn sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the i summing node
xrln2 outn sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the q summing node
xclp outp 0 cparasitic c=0.2p  $ estimated wiring to the combiner
xcln outn 0 cparasitic c=0.2p  $ estimated wiring to the combiner

* differential probe
vinjp mp outp dc 0 ac 0
vsxp mp fbp 0
iinjp 0 mp dc 0 ac 0
vinjn mn outn dc 0 ac 0
vsxn mn fbn 0
iinjn 0 mn dc 0 ac 0

* common-mode probe
vinjc mc cmo dc 0 ac 0
vsxc mc cmi 0
iinjc 0 mc dc 0 ac 0

.control
set num_threads=1
save outp outn mp mn mc cmo vinjp#branch vsxp#branch vinjn#branch vsxn#branch vinjc#branch vsxc#branch

* differential loop, voltage then current injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac dec 40 1k 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 40 1k 10g
let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(mp) - ac1.v(mn))
let ti = (vinjp#branch - vinjn#branch) / (vsxp#branch - vsxn#branch)
* middlebrook combination of the two injections
let loop = (tv*ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dm_ugf_hz when loop_db=0 fall=1
meas ac dm_phase_deg find loop_ph when loop_db=0 fall=1
meas ac dm_gain_13m56_db find loop_db at=13.56e6
meas ac dm_gain_dc_db find loop_db at=1e3
let pm_deg = 180 + dm_phase_deg
print pm_deg
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common-mode loop through the cmfb ports
alter @vinjc[acmag] = 1
ac dec 40 1k 10g
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1k 10g
let tv = -ac3.v(cmo) / ac3.v(mc)
let ti = vinjc#branch / vsxc#branch
* middlebrook combination of the two injections
let loop = (tv*ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac cm_ugf_hz when loop_db=0 fall=1
meas ac cm_phase_deg find loop_ph when loop_db=0 fall=1
meas ac cm_gain_13m56_db find loop_db at=13.56e6
meas ac cm_gain_dc_db find loop_db at=1e3
let pm_deg = 180 + cm_phase_deg
print pm_deg
.endc
.end

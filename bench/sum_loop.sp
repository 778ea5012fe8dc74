* summing amplifier loop gain and phase margin

.include ../circuit/ota.sp
.include ../circuit/tia.sp
.include ../circuit/combiner.sp

vdd vdd 0 {vdd}
vcm3 vcm3 0 {vdd/4}
vcm6 vcm6 0 {vdd/2}
ibt0 ibt0 0 20u
ibt1 ibt1 0 20u
ibt2 ibt2 0 20u
ibt3 ibt3 0 20u
ibi ibi 0 20u
ibq ibq 0 20u

* Switch and lnta side of one input as the tia sees it at baseband. The lnta coupling
* capacitor is left out because at the lo frequency its reactance is small against 1 kohm.
.subckt switch_source in vdd bias
xsw in vdd lnta 0 sg13_lv_nmos w=10u l=0.13u  $ one b-group switch, held on
xrs lnta bias 0 rppd w=2u l=7.6u  $ 1 kohm lnta output resistance
xcs lnta 0 cparasitic c=0.3p  $ lnta output and switch wiring
.ends switch_source

* four closed-loop tias drive the summing inputs
xs0 in0 vdd vcm3 switch_source
xs1 in1 vdd vcm3 switch_source
xs2 in2 vdd vcm3 switch_source
xs3 in3 vdd vcm3 switch_source
xs4 in4 vdd vcm3 switch_source
xs5 in5 vdd vcm3 switch_source
xs6 in6 vdd vcm3 switch_source
xs7 in7 vdd vcm3 switch_source
xt0 in0 in4 t0p t0n vcm3 ibt0 vdd 0 t0p t0n c0 c0 tia
xt1 in1 in5 t1p t1n vcm3 ibt1 vdd 0 t1p t1n c1 c1 tia
xt2 in2 in6 t2p t2n vcm3 ibt2 vdd 0 t2p t2n c2 c2 tia
xt3 in3 in7 t3p t3n vcm3 ibt3 vdd 0 t3p t3n c3 c3 tia

* i loops opened, q loops closed
xdut t0p t0n t1p t1n t2p t2n t3p t3n ioutp ioutn qoutp qoutn vcm6 ibi ibq vdd 0
+ fbp fbn cmo cmi qoutp qoutn qc qc combiner

* rated load on every output pin
cip ioutp 0 1p
cin ioutn 0 1p
rli ioutp ioutn 20k
cqp qoutp 0 1p
cqn qoutn 0 1p
rlq qoutp qoutn 20k

* differential probe
vinjp mp ioutp dc 0 ac 0
vsxp mp fbp 0
iinjp 0 mp dc 0 ac 0
vinjn mn ioutn dc 0 ac 0
vsxn mn fbn 0
iinjn 0 mn dc 0 ac 0

* common-mode probe
vinjc mc cmo dc 0 ac 0
vsxc mc cmi 0
iinjc 0 mc dc 0 ac 0

.control
set num_threads=1
save ioutp ioutn mp mn mc cmo vinjp#branch vsxp#branch vinjn#branch vsxn#branch vinjc#branch vsxc#branch

* differential loop, voltage then current injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac dec 40 1k 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 40 1k 10g
let tv = -(ac1.v(ioutp) - ac1.v(ioutn)) / (ac1.v(mp) - ac1.v(mn))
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

* combiner weights and output common mode

.include ../circuit/ota.sp
.include ../circuit/combiner.sp

vdd vdd 0 {vdd}
vcm6 vcm6 0 {vdd/2}
ibi ibi 0 20u
ibq ibq 0 20u

* tia outputs at their 0.30 V common mode, one phase driven at a time
vt0p t0p 0 dc {vdd/4} ac 0
vt0n t0n 0 dc {vdd/4} ac 0
vt1p t1p 0 dc {vdd/4} ac 0
vt1n t1n 0 dc {vdd/4} ac 0
vt2p t2p 0 dc {vdd/4} ac 0
vt2n t2n 0 dc {vdd/4} ac 0
vt3p t3p 0 dc {vdd/4} ac 0
vt3n t3n 0 dc {vdd/4} ac 0

xdut t0p t0n t1p t1n t2p t2n t3p t3n ioutp ioutn qoutp qoutn vcm6 ibi ibq vdd 0
+ ioutp ioutn ic ic qoutp qoutn qc qc combiner

* rated load
cip ioutp 0 1p
cin ioutn 0 1p
rli ioutp ioutn 20k
cqp qoutp 0 1p
cqn qoutn 0 1p
rlq qoutp qoutn 20k

.control
set num_threads=1
save ioutp ioutn qoutp qoutn vcm6 xdut.sip xdut.sin vdd#branch
op
let out_cm_i_v = (v(ioutp) + v(ioutn))/2
let out_cm_q_v = (v(qoutp) + v(qoutn))/2
let out_cm_error_mv = 1000*(out_cm_i_v - v(vcm6))
let sum_cm_v = (v(xdut.sip) + v(xdut.sin))/2
let supply_ma = -1000*vdd#branch
print out_cm_i_v out_cm_q_v out_cm_error_mv sum_cm_v supply_ma

* one phase at a time, half the drive on each side
alter @vt0p[acmag] = 0.5
alter @vt0n[acmag] = -0.5
ac lin 1 13.56meg 13.56meg
let i_t0_gain = mag(v(ioutp) - v(ioutn))
let i_t0_phase = 180/pi*ph(v(ioutp) - v(ioutn))
print i_t0_gain i_t0_phase
alter @vt0p[acmag] = 0
alter @vt0n[acmag] = 0

alter @vt1p[acmag] = 0.5
alter @vt1n[acmag] = -0.5
ac lin 1 13.56meg 13.56meg
let i_t1_gain = mag(v(ioutp) - v(ioutn))
let i_t1_phase = 180/pi*ph(v(ioutp) - v(ioutn))
let q_t1_gain = mag(v(qoutp) - v(qoutn))
let q_t1_phase = 180/pi*ph(v(qoutp) - v(qoutn))
print i_t1_gain i_t1_phase q_t1_gain q_t1_phase
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0

alter @vt2p[acmag] = 0.5
alter @vt2n[acmag] = -0.5
ac lin 1 13.56meg 13.56meg
let q_t2_gain = mag(v(qoutp) - v(qoutn))
let q_t2_phase = 180/pi*ph(v(qoutp) - v(qoutn))
print q_t2_gain q_t2_phase
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0

alter @vt3p[acmag] = 0.5
alter @vt3n[acmag] = -0.5
ac lin 1 13.56meg 13.56meg
let i_t3_gain = mag(v(ioutp) - v(ioutn))
let i_t3_phase = 180/pi*ph(v(ioutp) - v(ioutn))
let q_t3_gain = mag(v(qoutp) - v(qoutn))
let q_t3_phase = 180/pi*ph(v(qoutp) - v(qoutn))
print i_t3_gain i_t3_phase q_t3_gain q_t3_phase
alter @vt3p[acmag] = 0
alter @vt3n[acmag] = 0

* output noise density with the tia outputs as ideal sources
delete all
noise v(ioutp,ioutn) vt0p lin 1 13.56meg 13.56meg
let i_noise_nv = 1e9*onoise_spectrum
print i_noise_nv
noise v(qoutp,qoutn) vt2p lin 1 13.56meg 13.56meg
let q_noise_nv = 1e9*onoise_spectrum
print q_noise_nv
.endc
.end

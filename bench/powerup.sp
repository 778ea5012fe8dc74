* powerup: amplifier output common modes and lnta current after a supply ramp from zero, master clock held
.include ../circuit/moulin_rx.sp

xdut rfin clkp clkn ioutp ioutn qoutp qoutn ibias clkref rstn en ready vdd 0 moulin_rx

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 1u 20u)

* 50 ohm source and inductor for the rf input's dc return
rsrc rfin 0 50
lsrc rfin 0 102n

* master clock held, one side high
vclkp clkp_s 0 0.9
vclkn clkn_s 0 0.3
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* reset held from time zero, so preset holds lo0 high
vclkref clkref 0 0
vrstn rstn 0 0
ven en 0 {vdd}

cioutp ioutp 0 1p
cioutn ioutn 0 1p
cqoutp qoutp 0 1p
cqoutn qoutn 0 1p
rlouti ioutp ioutn 20k
rloutq qoutp qoutn 20k
cready ready 0 10f

* reference kick
* After the checks at 3 us a 50 ua pulse pulls the lnta reference line down, which starts the
* reference from any state. The lnta current after it is the intended operating point.
ikick xdut.vbl 0 pwl(0 0 3.1u 0 3.11u 50u 3.15u 50u 3.16u 0)

.save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n)
+ v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vdd)
+ @n.xdut.xlnta.xa1.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xa1.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xa2.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xa2.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xb1.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xb1.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xb2.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xb2.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xb3.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xb3.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xc1.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xc1.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xc2.xload.nsg13_lv_pmos[ids] @n.xdut.xlnta.xc2.xinvp.nsg13_lv_pmos[ids]
+ @n.xdut.xlnta.xmirp.nsg13_lv_pmos[ids]

.tran 1n 4u
.control
run
meas tran supply find v(vdd) at=3u

* lnta supply current, every pmos from VDD
let lnta_current = 0*v(vdd)
foreach unit xa1 xa2 xb1 xb2 xb3 xc1 xc2
  let lnta_current = lnta_current + abs(@n.xdut.xlnta.{$unit}.xload.nsg13_lv_pmos[ids]) + abs(@n.xdut.xlnta.{$unit}.xinvp.nsg13_lv_pmos[ids])
end
let lnta_current = lnta_current + abs(@n.xdut.xlnta.xmirp.nsg13_lv_pmos[ids])
meas tran lnta_ramp find lnta_current at=3u

* output common mode against its reference, VDD/4 for the TIAs and VDD/2 for the summing amplifiers
foreach name t0 t1 t2 t3
  let common = (v(xdut.{$name}p)+v(xdut.{$name}n))/2
  meas tran common_end find common at=3u
  let cm_error_mv = 1000*abs(common_end-supply/4)
  print cm_error_mv
end
foreach name i q
  let common = (v({$name}outp)+v({$name}outn))/2
  meas tran common_end find common at=3u
  let cm_error_mv = 1000*abs(common_end-supply/2)
  print cm_error_mv
end

* the same current after the kick
meas tran lnta_kicked find lnta_current at=4u
let lnta_ramp_ma = 1000*lnta_ramp
let lnta_op_ma = 1000*lnta_kicked
let lnta_current_error_pct = 100*abs(lnta_ramp_ma-lnta_op_ma)/lnta_op_ma
print lnta_ramp_ma lnta_op_ma lnta_current_error_pct
.endc

* powerup: amplifier output common modes after a supply ramp from zero, master clock held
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

* reset held, so preset holds lo0 high
vclkref clkref 0 0
vrstn rstn 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven en 0 {vdd}

cioutp ioutp 0 1p
cioutn ioutn 0 1p
cqoutp qoutp 0 1p
cqoutn qoutn 0 1p
rlouti ioutp ioutn 20k
rloutq qoutp qoutn 20k
cready ready 0 10f

.save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n)
+ v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vdd)

.tran 1n 3u
.control
run
meas tran supply find v(vdd) at=3u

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
.endc

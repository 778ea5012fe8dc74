.include ../circuit/moulin_rx.sp

xdut rfin clkp clkn ioutp ioutn qoutp qoutn ibias clkref rstn en ready vdd 0 moulin_rx

vdd vdd 0 {vdd}
iref vdd ibias 20u

* rf source, 50 ohm, with the off-chip source inductor at Q = 10
* The inductor's loss is placed in parallel so that no bench resistor carries the CG current.
brf emf 0 v = 2*(a_harm*v(env_a)*(sin(2*pi*(3*flo+3*bin)*time) + sin(2*pi*(5*flo+5*bin)*time+1))
+ + a_want*v(env_1)*sin(2*pi*(flo+bin)*time)
+ + a_want*v(env_b)*(sin(2*pi*(flo+3*bin)*time+2) + sin(2*pi*(flo+5*bin)*time+0.5))
+ + a_block*v(env_c)*sin(2*pi*(flo+6*bin)*time+1.5))
rsrc emf rfin 50
lsrc rfin 0 {l_src}
rlsrc rfin 0 {10*2*3.14159265*433.92e6*l_src}

* master clock, 600 mV per side behind 50 ohm
vclkp clkp_s 0 pulse(0.3 0.9 0 50p 50p {0.5/(8*flo)-50p} {1/(8*flo)})
vclkn clkn_s 0 pulse(0.9 0.3 0 50p 50p {0.5/(8*flo)-50p} {1/(8*flo)})
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* control inputs, with a power-on reset pulse
vclkref clkref 0 pulse(0 {vdd} 1n 1n 1n {0.5/27.12e6-1n} {1/27.12e6})
vrstn rstn 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd})
ven en 0 {vdd}

* rated output load
cioutp ioutp 0 1p
cioutn ioutn 0 1p
cqoutp qoutp 0 1p
cqoutn qoutn 0 1p
rlouti ioutp ioutn 20k
rloutq qoutp qoutn 20k
cready ready 0 10f

.param a_want=3.162e-3 a_harm=10e-3 a_block=17.78e-3
.param bin={flo/32} tw={32/flo}
.param l_src=102n

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vdd) i(vdd)

.csparam stim_flo={flo}
.csparam stim_a_want={a_want}
.csparam stim_a_harm={a_harm}

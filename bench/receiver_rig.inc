.include ../circuit/moulin_rx.sp

xdut rfin clkp clkn ioutp ioutn qoutp qoutn ibias clkref rstn en ready vdd 0 moulin_rx

vdd vdd 0 {vdd}
iref vdd ibias 20u

* operating point guess
* From a zero guess the reference diode is off, and 20 ua into it steps the solver to NaN at
* every node. Gmin and source stepping fail too once the tias and summing amplifiers are in.
* The guess is the preset state at ss_cold, from which Newton converges at every corner.
.include receiver_nodeset.inc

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

* control inputs, with power-on reset
* RSTN is low from time zero, so that the operating point is the preset state. The logic sees no
* edge in that, so a 100 ps high pulse, shorter than a clock period so that the retimer cannot
* release, gives its asynchronous reset a falling edge.
vclkref clkref 0 pulse(0 {vdd} 1n 1n 1n {0.5/27.12e6-1n} {1/27.12e6})
vrstn rstn 0 pwl(0 0 0.2n 0 0.21n {vdd} 0.3n {vdd} 0.31n 0 0.6n 0 0.7n {vdd})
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

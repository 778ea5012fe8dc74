* overlap: ring started with two adjacent tokens and no preset

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param tclk=288.07p
.param tedge=50p
.param tstart=3n
.param tstop=27n
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* master clock, 0.3 to 0.9 V open circuit per side behind 50 ohm, started at its mean
* A smooth trapezoid (42 ps from 10 to 90 %) in place of pulse sources leaves the solver no
* breakpoints, which cut the time step four times a clock period.
bclkp clkp_src 0 v = 0.6 + 0.3/tanh(2.5)*tanh(2.5*sin(2*pi*(time-tclk/2-tedge/2)/tclk))*(time > tclk/2+tedge/2)
bclkn clkn_src 0 v = 0.6 - 0.3/tanh(2.5)*tanh(2.5*sin(2*pi*(time-tclk/2-tedge/2)/tclk))*(time > tclk/2+tedge/2)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

xclock clkp clkn ckp ckn vdd 0 clock_rx
xcore ckp ckn preset ap an bp bn cp cn in0 in1 in2 in3 in4 in5 in6 in7 ring overlap vdd 0 lo_core

* preset held low
xpren preset vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xprep preset vdd vdd vdd sg13_lv_pmos w=2u l=0.13u

* lnta outputs and tia virtual grounds at 0.3 V
vcm cm 0 0.3
rap ap cm 1k
ran an cm 1k
rbp bp cm 1k
rbn bn cm 1k
rcp cp cm 1k
rcn cn cm 1k
rin0 in0 cm 50
rin1 in1 cm 50
rin2 in2 cm 50
rin3 in3 cm 50
rin4 in4 cm 50
rin5 in5 cm 50
rin6 in6 cm 50
rin7 in7 cm 50
cring ring 0 20f
coverlap overlap 0 20f

* tokens in stages 0 and 1, each stage's master node already holding its next state
.ic v(xcore.q0)={vdd} v(xcore.q1)={vdd} v(xcore.q2)=0 v(xcore.q3)=0
+ v(xcore.q4)=0 v(xcore.q5)=0 v(xcore.q6)=0 v(xcore.q7)=0
+ v(xcore.xstage0.c)=0 v(xcore.xstage1.c)=0 v(xcore.xstage2.c)={vdd} v(xcore.xstage3.c)={vdd}
+ v(xcore.xstage4.c)={vdd} v(xcore.xstage5.c)={vdd} v(xcore.xstage6.c)={vdd} v(xcore.xstage7.c)={vdd}
+ v(xcore.xstage0.a)=0 v(xcore.xstage1.a)={vdd} v(xcore.xstage2.a)={vdd} v(xcore.xstage3.a)=0
+ v(xcore.xstage4.a)=0 v(xcore.xstage5.a)=0 v(xcore.xstage6.a)=0 v(xcore.xstage7.a)=0

.save v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.adjacent) v(overlap)

.control
set num_threads=1
tran 5p $&tstop 0 20p

* count overlap toggles after the clock has settled
let half = vsupply/2
let high = v(overlap) gt half
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let late = time[1,points-1] gt tstart
let overlap_toggles = mean(change*late)*(points - 1)
meas tran adjacent_top max v(xcore.adjacent) from=$&tstart to=$&tstop
let adjacent_peak = adjacent_top/vsupply
echo "overlap_toggles = $&overlap_toggles"
echo "adjacent_peak = $&adjacent_peak"
.endc

.end

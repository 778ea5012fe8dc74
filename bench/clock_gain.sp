* clock_gain: clock receiver stage gains and clock bus edges at the margin clock

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param fclk=3.83g
.param tclk={1/fclk}
.param tedge=50p
.param tstop={16*tclk}
.csparam fclk={fclk}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* master clock behind 50 ohm a side, ac in antiphase for the gains
* the transient source is the start-up bench's smooth trapezoid, started at its mean
bclkp clkp_wave 0 v = 0.6 + 0.3/tanh(2.5)*tanh(2.5*sin(2*pi*(time-tclk/2-tedge/2)/tclk))*(time > tclk/2+tedge/2)
bclkn clkn_wave 0 v = 0.6 - 0.3/tanh(2.5)*tanh(2.5*sin(2*pi*(time-tclk/2-tedge/2)/tclk))*(time > tclk/2+tedge/2)
vclkp clkp_src clkp_wave dc 0 ac 0.5
vclkn clkn_src clkn_wave dc 0 ac 0.5 180
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

xclock clkp clkn ckp ckn vdd 0 clock_rx
xcore ckp ckn preset ap an bp bn cp cn in0 in1 in2 in3 in4 in5 in6 in7 ring overlap vdd 0 lo_core

* ring held in its preset state, which leaves the operating point one solution
vpreset preset 0 {vdd}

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

.save v(clkp) v(clkn) v(xclock.yp) v(xclock.yn) v(xclock.zp) v(xclock.zn) v(ckp) v(ckn)
+ v(xcore.clk) v(xcore.clkb) i(vsupply)

.control
set num_threads=1

* stage gains at the margin clock, and the coupling into the bus input
ac lin 1 $&fclk $&fclk
let stage1 = mag((v(xclock.yp) - v(xclock.yn))/(v(clkp) - v(clkn)))
let stage2 = mag((v(xclock.zp) - v(xclock.zn))/(v(xclock.yp) - v(xclock.yn)))
let coupling = mag((v(ckp) - v(ckn))/(v(xclock.zp) - v(xclock.zn)))
let stage1_gain = stage1
let stage2_gain = stage2
let coupling_gain = coupling
echo "stage1_gain = $&stage1_gain"
echo "stage2_gain = $&stage2_gain"
echo "coupling_gain = $&coupling_gain"

* bus swing, edges and crossing over the last four clock periods
tran 5p $&tstop 0 5p
let window = tstop - 4*tclk
let low = 0.1*vsupply
let high = 0.9*vsupply
let half = vsupply/2
meas tran clk_top max v(xcore.clk) from=$&window to=$&tstop
meas tran clk_bottom min v(xcore.clk) from=$&window to=$&tstop
meas tran clkb_top max v(xcore.clkb) from=$&window to=$&tstop
meas tran clkb_bottom min v(xcore.clkb) from=$&window to=$&tstop
meas tran clk_rise_start when v(xcore.clk)=$&low rise=1 from=$&window
meas tran clk_rise_end when v(xcore.clk)=$&high rise=1 from=$&clk_rise_start
meas tran clk_fall_start when v(xcore.clk)=$&high fall=1 from=$&window
meas tran clk_fall_end when v(xcore.clk)=$&low fall=1 from=$&clk_fall_start
meas tran clkb_rise_start when v(xcore.clkb)=$&low rise=1 from=$&window
meas tran clkb_rise_end when v(xcore.clkb)=$&high rise=1 from=$&clkb_rise_start
meas tran clkb_fall_start when v(xcore.clkb)=$&high fall=1 from=$&window
meas tran clkb_fall_end when v(xcore.clkb)=$&low fall=1 from=$&clkb_fall_start
meas tran clk_up when v(xcore.clk)=$&half rise=1 from=$&window
meas tran clk_down when v(xcore.clk)=$&half fall=1 from=$&clk_up
let opposite = clk_up - tclk/2
meas tran clkb_down when v(xcore.clkb)=$&half fall=1 from=$&opposite
meas tran clkb_up when v(xcore.clkb)=$&half rise=1 from=$&clkb_down
meas tran supply_current avg i(vsupply) from=$&window to=$&tstop
let clk_swing = (clk_top - clk_bottom)/vsupply
let clkb_swing = (clkb_top - clkb_bottom)/vsupply
let bus_swing = min(clk_swing, clkb_swing)
let skew_up = 1e12*abs(clk_up - clkb_down)
let skew_down = 1e12*abs(clk_down - clkb_up)
let bus_skew = max(skew_up, skew_down)
let clk_duty = (clk_down - clk_up)/tclk
let clkb_duty = 1 - (clkb_up - clkb_down)/tclk
let clk_rise_ps = 1e12*(clk_rise_end - clk_rise_start)
let clk_fall_ps = 1e12*(clk_fall_end - clk_fall_start)
let clkb_rise_ps = 1e12*(clkb_rise_end - clkb_rise_start)
let clkb_fall_ps = 1e12*(clkb_fall_end - clkb_fall_start)
let edge_worst = max(max(clk_rise_ps, clk_fall_ps), max(clkb_rise_ps, clkb_fall_ps))
let supply_ma = -1000*supply_current
echo "clk_swing = $&clk_swing"
echo "clkb_swing = $&clkb_swing"
echo "bus_swing = $&bus_swing"
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "clkb_rise_ps = $&clkb_rise_ps"
echo "clkb_fall_ps = $&clkb_fall_ps"
echo "bus_edge_ps = $&edge_worst"
echo "bus_skew_ps = $&bus_skew"
echo "clk_duty = $&clk_duty"
echo "clkb_duty = $&clkb_duty"
echo "supply_ma = $&supply_ma"
.endc

.end

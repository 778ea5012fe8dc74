* lo_core start-up and delay budgets with the master clock 10 % above the band

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param release=0
.param tclk=261.1p
.param tedge=50p
.param trelease={6*tclk+release*tclk}
.param tstop=10n
.csparam tclk={tclk}
.csparam trelease={trelease}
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

* preset from a cmos inverter pair
vpreset preset_src 0 pulse({vdd} 0 {trelease} 20p 20p 1 2)
xpre1n preset_mid preset_src 0 0 sg13_lv_nmos w=1u l=0.13u
xpre1p preset_mid preset_src vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre2n preset preset_mid 0 0 sg13_lv_nmos w=1u l=0.13u
xpre2p preset preset_mid vdd vdd sg13_lv_pmos w=2u l=0.13u

xclock clkp clkn ckp ckn vdd 0 clock_rx
xcore ckp ckn preset ap an bp bn cp cn in0 in1 in2 in3 in4 in5 in6 in7 ring overlap vdd 0 lo_core

* lnta outputs, held at the tia common mode through 1 kohm
vlnta lnta_cm 0 0.3
rap ap lnta_cm 1k
ran an lnta_cm 1k
rbp bp lnta_cm 1k
rbn bn lnta_cm 1k
rcp cp lnta_cm 1k
rcn cn lnta_cm 1k

* tia virtual grounds, 50 ohm to 0.3 V
vtia tia_cm 0 0.3
rin0 in0 tia_cm 50
rin1 in1 tia_cm 50
rin2 in2 tia_cm 50
rin3 in3 tia_cm 50
rin4 in4 tia_cm 50
rin5 in5 tia_cm 50
rin6 in6 tia_cm 50
rin7 in7 tia_cm 50

cring ring 0 20f
coverlap overlap 0 20f

.save v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(xcore.lo4) v(xcore.lo5) v(xcore.lo6) v(xcore.lo7)
+ v(xcore.xstage0_c) v(xcore.xstage1_c) v(xcore.xstage2_c) v(xcore.xstage3_c) v(xcore.xstage4_c) v(xcore.xstage5_c) v(xcore.xstage6_c) v(xcore.xstage7_c)
+ v(xcore.clk) v(xcore.set) v(xcore.setb) v(xcore.xretimer_xsecond_y) i(vsupply)

.control
set num_threads=1
* a 5 ps cap, because with 20 ps the drawn ring at ss_cold took 4 or 5 points a clock edge and
* lost phases that it keeps at reltol 1e-4
tran 5p $&tstop 0 5p

* a phase is good with three rises one lo period apart, two high times of one clock
* period, and a full swing. the tolerance is 2 % of the lo period. the window opens one
* clock period early so that the third rise of every phase falls inside the run.
* rise1, rise2, rise3, fall1 and fall2 fail in a broken start-up. each is preset to -1,
* which fails every test below.
let tlo = 8*tclk
let tolerance = 0.02*tlo
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
let window = tstop - 3*tlo - tclk
let first_rise = vector(8)
let phase_ok = vector(8)
let k = 0
while k lt 8
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let fall1 = -1
  let fall2 = -1
  let top = 0
  let bottom = vsupply
  let node = k
  meas tran rise1 when v(xcore.lo$&node)=$&half rise=1 from=$&window
  meas tran rise2 when v(xcore.lo$&node)=$&half rise=2 from=$&window
  meas tran rise3 when v(xcore.lo$&node)=$&half rise=3 from=$&window
  meas tran top max v(xcore.lo$&node) from=$&window to=$&tstop
  meas tran bottom min v(xcore.lo$&node) from=$&window to=$&tstop
  if rise1 gt 0
    meas tran fall1 when v(xcore.lo$&node)=$&half fall=1 from=$&rise1
  end
  if rise2 gt 0
    meas tran fall2 when v(xcore.lo$&node)=$&half fall=1 from=$&rise2
  end
  let found = (rise1 gt 0) * (rise2 gt 0) * (rise3 gt 0) * (fall1 gt 0) * (fall2 gt 0)
  let period = (abs(rise2 - rise1 - tlo) lt tolerance) * (abs(rise3 - rise2 - tlo) lt tolerance)
  let duty = (abs(fall1 - rise1 - tclk) lt tolerance) * (abs(fall2 - rise2 - tclk) lt tolerance)
  let swing = (top gt 0.9*vsupply) * (bottom lt 0.1*vsupply)
  let phase_ok[k] = found * period * duty * swing
  let first_rise[k] = rise1
  let k = k + 1
end

* ring order, lo(k+1) one clock period after lo(k)
let good = 0
let k = 0
while k lt 8
  let next = k + 1
  if next gt 7
    let next = 0
  end
  let delay = first_rise[next] - first_rise[k]
  if delay lt 0
    let delay = delay + tlo
  end
  let ordered = (abs(delay - tclk) lt tolerance) * (first_rise[next] gt 0)
  let good = good + phase_ok[k] * ordered
  let k = k + 1
end
echo "good_phases = $&good"

* clk to slave node settled, the slowest edge of every stage in the window. an edge that
* is not found counts as 1 ns.
let slowest = 0
let k = 0
while k lt 8
  let node = k
  set stage = xstage$&node
  let rise_mid = -1
  let rise_end = -1
  let fall_mid = -1
  let fall_end = -1
  meas tran rise_mid when v(xcore.{$stage}_c)=$&half rise=1 from=$&window
  meas tran fall_mid when v(xcore.{$stage}_c)=$&half fall=1 from=$&window
  let rise_delay = 1e-9
  let fall_delay = 1e-9
  if rise_mid gt 0
    let clock_rise = -1
    let clock_from = rise_mid - tclk
    meas tran rise_end when v(xcore.{$stage}_c)=$&high rise=1 from=$&rise_mid
    meas tran clock_rise when v(xcore.clk)=$&half rise=1 from=$&clock_from
    if (rise_end gt 0) * (clock_rise gt 0)
      let rise_delay = rise_end - clock_rise
    end
  end
  if fall_mid gt 0
    let clock_rise = -1
    let clock_from = fall_mid - tclk
    meas tran fall_end when v(xcore.{$stage}_c)=$&low fall=1 from=$&fall_mid
    meas tran clock_rise when v(xcore.clk)=$&half rise=1 from=$&clock_from
    if (fall_end gt 0) * (clock_rise gt 0)
      let fall_delay = fall_end - clock_rise
    end
  end
  if rise_delay gt slowest
    let slowest = rise_delay
  end
  if fall_delay gt slowest
    let slowest = fall_delay
  end
  let k = k + 1
end
let slave_delay_ps = slowest*1e12
echo "slave_delay_ps = $&slave_delay_ps"

* retiming edge, the clk rise on which the second retimer flop first evaluates after
* release (its y node falls), to both set lines released. the first flop can settle too
* late for the next edge, and the release then comes one clock period later.
let capture = -1
let retiming_edge = -1
let set_low = -1
let setb_high = -1
let set_delay_ps = 1000
meas tran capture when v(xcore.xretimer_xsecond_y)=$&half fall=1 from=$&trelease
if capture gt 0
  let edge_from = capture - tclk
  meas tran retiming_edge when v(xcore.clk)=$&half rise=1 from=$&edge_from
  meas tran set_low when v(xcore.set)=$&low fall=1 from=$&trelease
  meas tran setb_high when v(xcore.setb)=$&high rise=1 from=$&trelease
  if (retiming_edge gt 0) * (set_low gt 0) * (setb_high gt 0)
    let released = set_low
    if setb_high gt set_low
      let released = setb_high
    end
    let set_delay_ps = (released - retiming_edge)*1e12
  end
end
echo "set_delay_ps = $&set_delay_ps"

* supply current over the same window
meas tran supply_current avg i(vsupply) from=$&window to=$&tstop
let supply = -1000*supply_current
echo "supply_ma = $&supply"
.endc

.end

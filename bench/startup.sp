* lo_core start-up after preset release

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param release=0
.param tclk=288.07p
.param tedge=50p
.param trelease={6*tclk+release*tclk}
.param tstop=10n
.csparam tclk={tclk}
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
+ i(vsupply) v(xcore.adjacent) v(overlap)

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

* supply current over the same window
meas tran supply_current avg i(vsupply) from=$&window to=$&tstop
let supply = -1000*supply_current
echo "supply_ma = $&supply"

* overlap monitor, quiet with one token
meas tran adjacent_top max v(xcore.adjacent) from=$&window to=$&tstop
meas tran overlap_top max v(overlap) from=$&window to=$&tstop
meas tran overlap_bottom min v(overlap) from=$&window to=$&tstop
let adjacent_peak = adjacent_top/vsupply
let overlap_swing = (overlap_top - overlap_bottom)/vsupply
echo "adjacent_peak = $&adjacent_peak"
echo "overlap_swing = $&overlap_swing"
.endc

.end

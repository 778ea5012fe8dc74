* lo_core preset retimer setup window

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param tclk=288.07p
.param tedge=50p
.param trelease=0.6n
.csparam tclk={tclk}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* master clock, 0.3 to 0.9 V open circuit per side behind 50 ohm, started at its mean
vclkp clkp_src clkp_mid pulse(0.3 0.9 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkp_start clkp_mid 0 pulse(0.3 0 {tclk/2} {tedge} {tedge} 1 2)
vclkn clkn_src clkn_mid pulse(0.9 0.3 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn_start clkn_mid 0 pulse(-0.3 0 {tclk/2} {tedge} {tedge} 1 2)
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

.save v(preset) v(preset_src) v(xcore.clk) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)
+ v(xcore.lo4) v(xcore.lo5) v(xcore.lo6) v(xcore.lo7)

.control
set num_threads=1

* capture edge and preset driver delay, kept as variables because every run opens a new plot
tran 5p 2n
let half = vsupply/2
meas tran source_edge when v(preset_src)=$&half fall=1
meas tran preset_edge when v(preset)=$&half fall=1
* the capture edge is taken after 1.5 ns, because the ac-coupled clock chain gives one
* early edge and then starts only near 1.3 ns at the slow corners
meas tran capture when v(xcore.clk)=$&half rise=1 from=1.5n
let value = capture - (preset_edge - source_edge)
set base = "$&value"
let value = capture + 7.2*tclk
set stop = "$&value"
let value = capture + 5.9*tclk
set first_at = "$&value"
let value = capture + 6.9*tclk
set second_at = "$&value"
let value = vsupply
set supply = "$&value"
set failures = 0
set crossings = 0
set last_stage = -1

* the sampling point is found by bisection between two releases one clock period apart,
* which the ring takes one stage apart. the span lies 252 ps before to 36 ps after the
* internal clk edge, because the slow corners sample up to 200 ps early. twelve releases in 2 ps steps then cross it. every release must leave one token
* in two successive clock periods, moved on by one stage between them. the search state
* is kept in variables, as above.
set early = -252
set late = 36
set center = 0
set stage_early = -1
set stage_late = -1
set failures = 0
set crossings = 0
set last_stage = -1
set trial = 0
while $trial lt 21
  if $trial eq 0
    set offset = $early
  end
  if $trial eq 1
    set offset = $late
  end
  if ($trial gt 1) and ($trial lt 9)
    let value = ($early + $late)/2
    set offset = "$&value"
  end
  if $trial eq 9
    let value = floor(($early + $late)/2 + 0.5)
    set center = "$&value"
  end
  if $trial ge 9
    let value = $center - 12 + 2*($trial - 9)
    set offset = "$&value"
  end
  let value = $base + $offset*1e-12
  alterparam trelease = $&value
  reset
  tran 5p $stop
  let high = 0.9*$supply
  let low = 0.1*$supply
  let count_first = 0
  let count_second = 0
  let unclear = 0
  let moved = 0
  let stage = 0
  let k = 0
  while k lt 8
    let next = k + 1
    if next gt 7
      let next = 0
    end
    let level_first = -1
    let level_second = -1
    let level_next = -1
    meas tran level_first find v(xcore.lo$&k) at=$first_at
    meas tran level_second find v(xcore.lo$&k) at=$second_at
    meas tran level_next find v(xcore.lo$&next) at=$second_at
    let high_first = level_first gt high
    let high_second = level_second gt high
    let count_first = count_first + high_first
    let count_second = count_second + high_second
    let stage = stage + k*high_first
    let unclear = unclear + (level_first gt low) * (level_first lt high)
    let unclear = unclear + (level_second gt low) * (level_second lt high)
    let moved = moved + high_first * (level_next gt high)
    let k = k + 1
  end
  let one_token = (count_first eq 1) * (count_second eq 1) * (unclear eq 0) * (moved eq 1)
  echo "offset_ps = $offset token_stage = $&stage one_token = $&one_token"
  let value = $failures + 1 - one_token
  set failures = "$&value"
  if $trial eq 0
    set stage_early = "$&stage"
  end
  if $trial eq 1
    set stage_late = "$&stage"
  end
  if ($trial gt 1) and ($trial lt 9)
    if stage eq $stage_early
      set early = $offset
    else
      set late = $offset
    end
  end
  if $trial ge 9
    let value = $crossings + (stage ne $last_stage) * ($last_stage ge 0)
    set crossings = "$&value"
    set last_stage = "$&stage"
  end
  let value = $trial + 1
  set trial = "$&value"
end
let apart = $stage_early - $stage_late
if apart lt 0
  let apart = apart + 8
end
let search_ok = apart eq 1
echo "sampling_point_ps = $center"
echo "search_ok = $&search_ok"
let value = $failures + 1 - search_ok
set failures = "$&value"
echo "retime_failures = $failures"
echo "window_crossings = $crossings"
.endc

.end

* model edges: nominal lo edges of the extracted core at the switch threshold

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param tclk=288.07p
.param tedge=50p
.param tstart={6*tclk}
.param tstop={tstart+17*tclk}
.param tsettle={40*tclk}
.param tkeep={tsettle-2*tclk}
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tsettle={tsettle}
.csparam tkeep={tkeep}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* master clock, 0.3 to 0.9 V open circuit per side behind 50 ohm
* The settling run starts the clock at its mean. The edge run takes up the settled state at tshift
* of the settling run, so its clock runs on from there with a negative delay.
.param tshift=0
vclkp clkp_src clkp_mid pulse(0.3 0.9 {tclk/2-tshift} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkp_start clkp_mid 0 pulse({0.3*hold} 0 {tclk/2} {tedge} {tedge} 1 2)
vclkn clkn_src clkn_mid pulse(0.9 0.3 {tclk/2-tshift} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn_start clkn_mid 0 pulse({-0.3*hold} 0 {tclk/2} {tedge} {tedge} 1 2)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

xclock clkp clkn ckp ckn vdd 0 clock_rx
xcore ckp ckn preset ap an bp bn cp cn in0 in1 in2 in3 in4 in5 in6 in7 ring overlap vdd 0 lo_core

* preset from a cmos inverter, held low unless hold is set
.param hold=0
.csparam hold={hold}
vpreset preset_in 0 {vdd*(1-hold)}
xpren preset preset_in 0 0 sg13_lv_nmos w=1u l=0.13u
xprep preset preset_in vdd vdd sg13_lv_pmos w=2u l=0.13u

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

* clock park for the operating point of the settling run
* The AC-coupled clock receiver rests at its trip points without a clock, where the ring has no
* defined dc state. As in the top cell, ckp is pulled low and ckn high, so the bus rests at clk
* high and clkb low, and the pulls let go before the first clock edge reaches the bus.
vpark park 0 pwl(0 {vdd*hold} 0.2n {vdd*hold} 0.25n 0)
vparkb parkb 0 pwl(0 {vdd*(1-hold)} 0.2n {vdd*(1-hold)} 0.25n {vdd})
xparkp ckp park 0 0 sg13_lv_nmos w=1u l=0.13u
xparkn ckn parkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* preset release with a settled clock
* The command first runs this deck with hold=1, the ring held in preset while the AC-coupled clock
* receiver settles for tsettle, and writes edges_start.inc from the saved time point nearest the
* middle of the last clk high time: .ic on the ring's stage nodes and on the clock receiver and bus,
* and .nodeset on every other node of the core. With hold=0 PRESET is low from time zero, so the
* retimer releases the ring on the first clock edges of a clock that already runs settled. A receiver
* started from its park would still be relaxing while the edges are measured.
.include edges_start.inc

.save v(xcore.clk) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(xcore.lo4) v(xcore.lo5)
+ v(xcore.lo6) v(xcore.lo7)

.control
if hold > 0
  save all
  tran 20p $&tsettle $&tkeep 20p
  write settle.raw
else
  * edge times need the tight tolerances, whatever the configuration gives
  option reltol=1e-4 trtol=7
  tran 1p $&tstop 0 2p
  write edges.raw v(xcore.clk) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(xcore.lo4) v(xcore.lo5) v(xcore.lo6) v(xcore.lo7)
  print tclk tstart tstop vsupply
end
.endc

.end

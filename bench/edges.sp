* edges: lo edge errors at the switch threshold after preset release

.include ../circuit/clock_rx.sp
.include ../circuit/lo_core.sp

.param tclk=288.07p
.param tedge=50p
.param trelease={6*tclk}
.param tstart={trelease+10*tclk}
.param tstop={tstart+17*tclk}
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}

* master clock, 0.3 to 0.9 V open circuit per side behind 50 ohm, started at its mean
vclkp clkp_src clkp_mid pulse(0.3 0.9 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkp_start clkp_mid 0 pulse(0.3 0 {tclk/2} {tedge} {tedge} 1 2)
vclkn clkn_src clkn_mid pulse(0.9 0.3 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn_start clkn_mid 0 pulse(-0.3 0 {tclk/2} {tedge} {tedge} 1 2)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* clock_rx and lo_core ahead of every other kit device, in the top cell's order
xclock clkp clkn ckp ckn vdd 0 clock_rx
xcore ckp ckn preset ap an bp bn cp cn in0 in1 in2 in3 in4 in5 in6 in7 ring overlap vdd 0 lo_core

* preset from a cmos inverter pair
vpreset preset_src 0 pulse({vdd} 0 {trelease} 20p 20p 1 2)
xpre1n preset_mid preset_src 0 0 sg13_lv_nmos w=1u l=0.13u
xpre1p preset_mid preset_src vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre2n preset preset_mid 0 0 sg13_lv_nmos w=1u l=0.13u
xpre2p preset preset_mid vdd vdd sg13_lv_pmos w=2u l=0.13u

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

.save v(xcore.clk) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(xcore.lo4) v(xcore.lo5)
+ v(xcore.lo6) v(xcore.lo7)

.control
set num_threads=1
* edge times need the tight tolerances back, whatever the configuration gives
option reltol=1e-4 trtol=7
tran 1p $&tstop 0 2p
write edges.raw v(xcore.clk) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(xcore.lo4) v(xcore.lo5) v(xcore.lo6) v(xcore.lo7)
print tclk tstart tstop vsupply
.endc

.end

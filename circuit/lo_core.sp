.subckt lo_core CKP CKN PRESET AP AN BP BN CP CN IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 RING OVERLAP VDD VSS

* clock and preset
xbus CKP CKN CLK CLKB VDD VSS clock_bus
xretimer PRESET CLK SET SETB VDD VSS preset_retimer

* one-hot ring
* every stage holds the token inverted on its master node. the preset pair on that node
* pulls it low in stage 0 and high in the other stages. the idle device of each pair
* stays in place so that the eight stages load alike.
xstage0 q7 SET VDD CLK CLKB q0 VDD VSS ring_flop
xstage1 q0 VSS SETB CLK CLKB q1 VDD VSS ring_flop
xstage2 q1 VSS SETB CLK CLKB q2 VDD VSS ring_flop
xstage3 q2 VSS SETB CLK CLKB q3 VDD VSS ring_flop
xstage4 q3 VSS SETB CLK CLKB q4 VDD VSS ring_flop
xstage5 q4 VSS SETB CLK CLKB q5 VDD VSS ring_flop
xstage6 q5 VSS SETB CLK CLKB q6 VDD VSS ring_flop
xstage7 q6 VSS SETB CLK CLKB q7 VDD VSS ring_flop

* lo drivers
xdriver0 q0 lo0 tap0 VDD VSS lo_driver
xdriver1 q1 lo1 tap1 VDD VSS lo_driver
xdriver2 q2 lo2 tap2 VDD VSS lo_driver
xdriver3 q3 lo3 tap3 VDD VSS lo_driver
xdriver4 q4 lo4 tap4 VDD VSS lo_driver
xdriver5 q5 lo5 tap5 VDD VSS lo_driver
xdriver6 q6 lo6 tap6 VDD VSS lo_driver
xdriver7 q7 lo7 tap7 VDD VSS lo_driver

* ring monitor
xmonitor tap0 SET RING VDD VSS ring_divider

* overlap monitor, phases 0 and 1 both high
xadjacent tap0 tap1 adjacent VDD VSS overlap_detector
xoverlap adjacent SETB OVERLAP VDD VSS overlap_divider

* mixer, phase s: a to in(s-1), b to in(s), c to in(s+1), inverted inputs four slots on
xmixer0 lo0 AP AN BP BN CP CN IN7 IN3 IN0 IN4 IN1 IN5 VSS switch_phase
xmixer1 lo1 AP AN BP BN CP CN IN0 IN4 IN1 IN5 IN2 IN6 VSS switch_phase
xmixer2 lo2 AP AN BP BN CP CN IN1 IN5 IN2 IN6 IN3 IN7 VSS switch_phase
xmixer3 lo3 AP AN BP BN CP CN IN2 IN6 IN3 IN7 IN4 IN0 VSS switch_phase
xmixer4 lo4 AP AN BP BN CP CN IN3 IN7 IN4 IN0 IN5 IN1 VSS switch_phase
xmixer5 lo5 AP AN BP BN CP CN IN4 IN0 IN5 IN1 IN6 IN2 VSS switch_phase
xmixer6 lo6 AP AN BP BN CP CN IN5 IN1 IN6 IN2 IN7 IN3 VSS switch_phase
xmixer7 lo7 AP AN BP BN CP CN IN6 IN2 IN7 IN3 IN0 IN4 VSS switch_phase

.ends lo_core


.subckt clock_bus CKP CKN CLK CLKB VDD VSS

* input stage
* clock_rx biases each input at this stage's threshold and corrects the duty cycle, so the two
* sides are alike. without a clock the bus has no preferred state, and the top level parks it.
xfoupn wp CKP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ driven near rail to rail by clock_rx
xfoupp wp CKP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2  $ twice the nmos
xfounn wn CKN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ same as the other side
xfounp wn CKN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2  $ same as the other side

* bus predrivers
* larger predrivers load the input stage enough to lose clock pulses at ss_cold.
xprepn vp wp VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  $ fanout of two into the bus driver
xprepp vp wp VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4  $ twice the nmos
xprenn vn wn VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  $ same as the other side
xprenp vn wn VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4  $ same as the other side

* clock bus drivers
* the clk driver is larger because clk also clocks the retimer, which keeps the edges of the
* two lines alike.
xbuspn CLK vp VSS VSS sg13_lv_nmos w=32u l=0.13u ng=6  $ 118 ff of wire and 152 um of gate
xbuspp CLK vp VDD VDD sg13_lv_pmos w=64u l=0.13u ng=12  $ twice the nmos
xbusnn CLKB vn VSS VSS sg13_lv_nmos w=28u l=0.13u ng=6  $ 112 ff of wire and 128 um of gate
xbusnp CLKB vn VDD VDD sg13_lv_pmos w=56u l=0.13u ng=12  $ twice the nmos

.ends clock_bus


.subckt preset_retimer PRESET CLK SET SETB VDD VSS

* preset is asserted at once through the force inputs and released on a clock edge. the
* second flop drives setb from its own output stage, and set follows one inverter later.
xfirst PRESET CLK first first_n PRESET VDD VSS tspc_fast
xsecond first CLK SETB PRESET VDD VSS tspc_release

* set line driver
xsetn SET SETB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  $ releases stage 0 and the divider
xsetp SET SETB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ asserts only

.ends preset_retimer


.subckt tspc_release D CLK QN FORCE VDD VSS

* input stage
xinp1 in1 D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ stacked pull-up sets the setup time
xinp2 x CLK in1 VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ same as the data device
xinn x D VSS VSS sg13_lv_nmos w=2u l=0.13u  $ single device, a third of the stack

* precharge stage
xprep y CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ precharges y within the low phase
xpren1 y x in2 VSS sg13_lv_nmos w=16u l=0.13u ng=4  $ stacked evaluate path into the large output device
xpren2 in2 CLK VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4  $ same as the data device

* output stage on the setb line
* the clocked pull-down is small because it pulls qn down at every rising clock edge until
* y discharges, and the force input already covers every falling edge of qn.
xoutp QN y VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8  $ releases seven preset pull-ups and 83 ff of wire
xoutn1 QN CLK in3 VSS sg13_lv_nmos w=1u l=0.13u  $ see above
xoutn2 in3 y VSS VSS sg13_lv_nmos w=1u l=0.13u  $ same as the clocked device

* asynchronous force, qn low
xforce QN FORCE VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  $ beats the output pull-up while y still toggles

.ends tspc_release


.subckt tspc_fast D CLK Q QN FORCE VDD VSS

* input stage
xinp1 in1 D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ stacked pull-up sets the setup time
xinp2 x CLK in1 VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ same as the data device
xinn x D VSS VSS sg13_lv_nmos w=2u l=0.13u  $ single device, a third of the stack

* precharge stage
xprep y CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ precharges y within the low phase
xpren1 y x in2 VSS sg13_lv_nmos w=12u l=0.13u ng=4  $ stacked evaluate path, clock-to-q
xpren2 in2 CLK VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  $ same as the data device

* output stage
* qn falls only when d is high at a clock edge, which the force input covers, so the
* clocked pull-down is small. a large one would pull qn down at every rising clock edge
* before y discharges.
xoutp QN y VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4  $ release edge into the output inverter
xoutn1 QN CLK in3 VSS sg13_lv_nmos w=1u l=0.13u  $ see above
xoutn2 in3 y VSS VSS sg13_lv_nmos w=1u l=0.13u  $ same as the clocked device

* asynchronous force, q high
xforce QN FORCE VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  $ beats the output pull-up while y still toggles

* output inverter, skewed for the falling release edge of q
xinvn Q QN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ second flop's input stage
xinvp Q QN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ asserts only

.ends tspc_fast


.subckt ring_flop X SETN SETP CLK CLKB Q VDD VSS

* master, open while clk is low
xmtn X CLKB a VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ settles the master within the low phase at ss_hot
xmtp X CLK a VDD sg13_lv_pmos w=12u l=0.13u ng=6  $ passes the high level
xman b a VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6  $ pulls c down through the slave, so sized with it
xmap b a VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12  $ pulls c up through the slave

* preset pair
* it overrides the previous stage in both clock phases, so the set lines must be
* released before the master opens after the retiming edge. it is sized to hold the
* master node against the previous stage's output inverter through the open master.
xsetn a SETN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ stage 0 pull-down, idle elsewhere
xsetp a SETP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4  $ pull-up in stages 1 to 7, idle in stage 0

* slave, open while clk is high
* every edge device is wide so that c and q switch fast. a slow node lets the threshold
* of the device that turns off move the edge. the pmos threshold moves about 4.6 mV per
* nm of length, and the kit's 2 nm length mismatch does not shrink with area.
xstn b CLK c VSS sg13_lv_nmos w=12u l=0.13u ng=6  $ launches every lo fall, sized for the c slope
xstp b CLKB c VDD sg13_lv_pmos w=20u l=0.13u ng=10  $ launches every lo rise
xoqn Q c VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6  $ fast q fall, so the lo pmos turns on sharply
xoqp Q c VDD VDD sg13_lv_pmos w=30u l=0.13u ng=10  $ fast q rise into the lo inverter

.ends ring_flop


.subckt lo_driver IN LO TAP VDD VSS
xlon LO IN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12  $ 14 switch units plus wire
xlop LO IN VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32  $ rise about as fast as the fall
xtapn TAP LO VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ same load on every phase, tap0 and tap1 feed the monitors
xtapp TAP LO VDD VDD sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
.ends lo_driver


.subckt ring_divider IN SET RING VDD VSS

* held at q high while the ring is preset
xdiv1 d1 IN r1 d1 SET VDD VSS tspc_slow
xdiv2 d2 r1 r2 d2 SET VDD VSS tspc_slow
xdiv3 d3 r2 r3 d3 SET VDD VSS tspc_slow
xdiv4 d4 r3 r4 d4 SET VDD VSS tspc_slow

* output buffer
xoutan out r4 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ light load on the last flop
xoutap out r4 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos
xoutbn RING out VSS VSS sg13_lv_nmos w=3u l=0.13u  $ drives the control logic input and wire
xoutbp RING out VDD VDD sg13_lv_pmos w=6u l=0.13u  $ twice the nmos

.ends ring_divider


.subckt overlap_detector TAPA TAPB ADJACENT VDD VSS

* nor of the two inverted phases
* the weak series pull-up lets the nor output reach the next trip point only when both
* phases stay high for about a quarter slot, which the normal hand-over never does.
xnorpa mid TAPA VDD VDD sg13_lv_pmos w=0.3u l=0.6u  $ weak, about a quarter slot to the trip point
xnorpb both TAPB mid VDD sg13_lv_pmos w=0.3u l=0.6u  $ same as the other input
xnorna both TAPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ clears the nor output within a few ps
xnornb both TAPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ same as the other input

* output buffer
xbufan late both VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ light load on the nor output
xbufap late both VDD VDD sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xbufbn ADJACENT late VSS VSS sg13_lv_nmos w=1u l=0.13u  $ divider clock input
xbufbp ADJACENT late VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos

.ends overlap_detector


.subckt overlap_divider IN CLEARB OVERLAP VDD VSS

* held at q low while the ring is preset
* with q high, a stage whose clock rests high would flip when the preset is released, and
* the input here rests low for good.
xdiv1 d1 IN r1 d1 CLEARB VDD VSS tspc_clear
xdiv2 d2 r1 r2 d2 CLEARB VDD VSS tspc_clear
xdiv3 d3 r2 r3 d3 CLEARB VDD VSS tspc_clear
xdiv4 d4 r3 r4 d4 CLEARB VDD VSS tspc_clear

* output buffer
xoutan out r4 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ light load on the last flop
xoutap out r4 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos
xoutbn OVERLAP out VSS VSS sg13_lv_nmos w=3u l=0.13u  $ drives the control logic input and wire
xoutbp OVERLAP out VDD VDD sg13_lv_pmos w=6u l=0.13u  $ twice the nmos

.ends overlap_divider


.subckt tspc_clear D CLK Q QN CLEARB VDD VSS

* input stage
xinp1 in1 D VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the ring monitor divider
xinp2 x CLK in1 VDD sg13_lv_pmos w=2u l=0.13u  $ same as the data device
xinn x D VSS VSS sg13_lv_nmos w=1u l=0.13u  $ half the stack

* precharge stage
xprep y CLK VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the input stage
xpren1 y x in2 VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage
xpren2 in2 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage

* output stage
xoutp QN y VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the input stage
xoutn1 QN CLK in3 VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage
xoutn2 in3 y VSS VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage

* asynchronous clear, q low
xclear QN CLEARB VDD VDD sg13_lv_pmos w=2u l=0.13u  $ qn is floating while the clock is low

* keeper
* qn floats while the clock rests low, which it does for good without an overlap.
xkeepn QN Q VSS VSS sg13_lv_nmos w=0.15u l=1u  $ far weaker than the output stage
xkeepp QN Q VDD VDD sg13_lv_pmos w=0.15u l=1u  $ same as the nmos

xinvn Q QN VSS VSS sg13_lv_nmos w=1u l=0.13u  $ next divider clock only
xinvp Q QN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos

.ends tspc_clear


.subckt tspc_slow D CLK Q QN FORCE VDD VSS

* input stage
xinp1 in1 D VDD VDD sg13_lv_pmos w=2u l=0.13u  $ minimum stack, the divider runs at fLO and below
xinp2 x CLK in1 VDD sg13_lv_pmos w=2u l=0.13u  $ same as the data device
xinn x D VSS VSS sg13_lv_nmos w=1u l=0.13u  $ half the stack

* precharge stage
xprep y CLK VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the input stage
xpren1 y x in2 VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage
xpren2 in2 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage

* output stage
xoutp QN y VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the input stage
xoutn1 QN CLK in3 VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage
xoutn2 in3 y VSS VSS sg13_lv_nmos w=2u l=0.13u  $ same as the input stage

* asynchronous force, q high
xforce QN FORCE VSS VSS sg13_lv_nmos w=2u l=0.13u  $ beats the 2 um output pull-up

xinvn Q QN VSS VSS sg13_lv_nmos w=1u l=0.13u  $ next divider clock only
xinvp Q QN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos

.ends tspc_slow


.subckt switch_phase LO AP AN BP BN CP CN INA INAN INB INBN INC INCN VSS

* group a, 2 units each side
xap1 AP LO INA VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ 125 ohm a unit at 0.9 V gate drive
xap2 AP LO INA VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xan1 AN LO INAN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xan2 AN LO INAN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit

* group b, 3 units each side
xbp1 BP LO INB VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xbp2 BP LO INB VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xbp3 BP LO INB VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xbn1 BN LO INBN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xbn2 BN LO INBN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xbn3 BN LO INBN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit

* group c, 2 units each side
xcp1 CP LO INC VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xcp2 CP LO INC VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xcn1 CN LO INCN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit
xcn2 CN LO INCN VSS sg13_lv_nmos w=10u l=0.13u ng=4  $ unit

.ends switch_phase

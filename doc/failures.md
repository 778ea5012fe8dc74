# Design failures

Each entry is a failure met while designing a block or a bench, its cause and the fix that was kept.

## LNTA

- **CG load noise over its limit.** A 40/0.2 µm PMOS load with 1.56 kΩ of degeneration gave 0.28 of the CG device's noise power, because its gate-source voltage used up the headroom. A wider short PMOS with 2.1 kΩ brought the ratio to 0.20.
- **CG current low after the drain was lowered to 0.29 V.** The current fell to 161 µA per unit, because the gate replica's drain sat at 0.51 V and short devices have a high output conductance. A narrower replica (2.8 µm) restored 187 µA.
- **NF of 4.0 dB.** The first inverter was balanced with short channels and a 20 kΩ feedback resistor. The PMOS excess noise and the resistor cost 0.5 dB. An nMOS-heavy inverter with a long-channel PMOS and a 50 kΩ resistor gave 3.5 dB.
- **Inductor loss moved the RFIN bias.** A series resistor for Q = 10 carries the CG current. The bench places the loss in parallel (Q times the reactance at 433.92 MHz), which is equivalent at that frequency.
- **Bias sinks drifting ±5 %.** Mirrors of 4 µm length moved that much from 0.3 to 1.1 V on the drain. 20/20 µm devices hold −2.9 % to +4.2 %.
- **Inverter gm moved with corner.** The self-biased inverter's current swung from 45 to 224 µA a unit from ss_cold to ff_cold (gm 1.6 to 4.4 mS), which moved the gain from 27.09 to 32.15 dB, and the CG drain fell to 0.18 V at ss_cold. Each inverter pMOS is now a copy of a constant-gm reference on a 2 kΩ rppd and each nMOS biases itself at the reference nMOS's current density, which gives 30.1 to 32.5 dB over the corners (tuning bench) and 0.315 V on the CG drain at ss_cold.
- **Constant-gm reference at rest.** The reference also rests with no current at all. A start-up pulls VBL down until the reference nMOS conducts and is then held off, and the powerup bench kicks the reference after the ramp to show that the ramp's current equals its operating point (within 0.21 % at every corner).

## OTA, TIA and combiner

- **OTA resting with both outputs at the supply.** In the TIA the input common mode follows the output, so the input pair cut off and the first-stage loads pulled their nodes to ground. 20 µA pull-ups on the first-stage outputs restart it.
- **False phase margin in the common-mode loop.** The tail's finite output resistance formed a local positive common-mode loop (−180° at DC), so the 17° read from the probe meant nothing. The first-stage loads were split between the outputs and the CMFB moved onto the pull-up gates.
- **Output common-mode error of 47 to 66 mV.** The CMFB gain was too low and the 0.13 µm pull-downs changed current between 0.3 V and 0.6 V outputs. 0.2 µm lengths, a cross-coupled CMFB load and a wider pair bring it to −4 to +9 mV.
- **Summing amplifier phase margin of 27°.** A pole at the summing node. 0.3 pF across each feedback resistor and 0.4 pF between the summing nodes fix it, at the cost of a pole near 53 MHz (−0.46 dB and −18° at 13.56 MHz, equal in I and Q).
- **Differential loop gain of 18 dB at 13.56 MHz.** The Miller capacitor was cut from 0.6 to 0.25 pF and the TIA input capacitor from 6 to 5 pF.
- **Weight phase skew of 0.15° at 13.56 MHz.** rppd parasitic capacitance differs between the 5-unit and 7-unit inputs. 1.5 µm wide units bring it to 0.09°.
- **NF of 8.99 dB in the budget model, two attempts.** With 2 kΩ rppd units the combiner gave 38.8 nV/√Hz at its differential output against about 21 nV/√Hz of source noise there, 41 % of the output noise at tt, where the plan had allowed 0.3 dB. Attempt 1 halved every unit to 1 kΩ (1.5 × 5.52 µm) and doubled the feedback and summing-node capacitors to keep their time constants: the model reads 8.31 dB at tt, with the TIAs (34 %) and the combiner (31 %) still the largest shares, and the channel at tt kept its gain (31.32 dB) and HRR. Attempt 2 halved the units again to 500 Ω (1.5 × 2.62 µm) with 1.2 and 1.6 pF capacitors: the model reads 7.94 dB at tt, the combiner's share falls to 25 % and the TIAs' rises to 37 %, and the tt channel kept its gain (31.25 dB), HRR and power, with every TIA and summing-amplifier phase margin above 65°. The TIA's own noise is set by R_F = 2.6 kΩ, which the ±0.15 V swing at the TIA output does not let grow. Note that the model may count the LNTA's output shunt twice, once in `bench/lnta_ac.sp` (its output into 50 Ω) and again in `bench/tia_ac.sp`, whose 1 kΩ beside the TIA input lowers the TIA's transimpedance by 1.22 dB at tt, which would explain most of the model's 0.95 dB gain deficit against the channel.
- **Bench supply fixed at 1.2 V.** A `.param vdd=1.2` in a bench deck overrode the corner's supply. Bench decks hold no supply value of their own.

## Benches and measurement

- **Rising edges counted twice by the control logic.** The adc bridges passed an unknown state between their two thresholds, and Icarus took both 0 to X and X to 1 as rising edges, so PRESET was released two CLKREF edges early. The bridges now have one threshold at VDD/2.
- **Control logic unknown after power-on.** A reset held low from time zero gives Icarus no falling edge, so its registers stayed unknown. The benches start RSTN high and pulse it low.
- **Measurement returned NaN silently.** A synthetic waveform that overflowed gave NaN figures with no error. The channel measurement now fails on any figure that is not finite.
- **Measures that expand to hidden sources.** `par()` in a `.meas` line becomes a source whose node the `.save` list leaves out, so the measure failed. The powerup bench computes in its control section instead.

## lo_core

- **Clock receiver dead at ss_hot.** An inverter self-biased at its trip point has too little overdrive at ss_hot to gain at 3.47 GHz, and the receiver's cross-coupled latches held their state. The receiver now starts with an nMOS pair biased at 0.85 VDD with resistor loads, followed by AC-coupled self-biased stages and no latch.
- **Ring data path too slow at ss_hot.** The path through a NOR preset gate, a transmission gate and two inverters did not settle within one clock period. Each stage is now a transmission-gate master and slave with the preset as a device pair on the master node.
- **LO0 early by 6 to 8 ps at tt.** Stage 0 stored the token inverted, and its master node was still moving at the capture edge. Every stage now stores the same polarity, and the worst LO edge error at tt is 0.015 ps.
- **Two tokens after release.** SET was released close to the capture edge. Faster TSPC retimer flip-flops and SET and SETB driven side by side fixed it.
- **No preset state at DC.** The TSPC output node floated, so SET was low in the operating point. An asynchronous force device on QN sets it.
- **LO edge spread of 1.49 ps rms.** The sixteen edges at the switch threshold deviated 1.49 ps rms over 20 seeds at tt (1.42 ps predicted from per-device sensitivities and the kit's mismatch coefficients). The largest terms were the length mismatch of the flip-flop output pMOS (43 % of the variance), the LO inverter pMOS (20 %) and the slave pMOS (19 %): at 0.13 µm the pMOS threshold moves about 4.6 mV per nm of length, and the kit's 2 nm length mismatch does not shrink with area.
- **Edge attempt 1, the whole per-phase path 1.5 to 2 times wider.** The length terms stayed, because every node's slew ratio stayed the same. The kept sizes (wider slave pass devices, master inverter and flip-flop output inverter, a 24/64 µm LO inverter) reach 1.24 ps at tt (1.13 ps predicted) and 1.11 ps at ss_cold (1.32 ps predicted), over 20 seeds each.
- **Edge attempt 2, 0.16 µm pMOS on the edge path.** Predicted 0.82 ps at tt, but the larger gates made the clock chain drop pulses at ss_cold, so the path went back to 0.13 µm. A clock bus with more drive margin at ss_cold must come first.
- **Edge attempt 3, 0.2 µm pMOS, and a three-inverter LO driver.** The 0.2 µm gates slowed node c and the master until the token was lost at tt. A third inverter added about 0.5 ps of its own pMOS terms (1.25 ps). Neither was kept. The 0.5 ps edge budget stays open.
- **Overlap divider moved once after release.** The first overlap divider was forced to Q high like the RING divider, and stages whose clock rested high flipped when the preset was released. Its stages are now cleared to Q low by SETB and carry a weak keeper.
- **Clock drift read as edge error.** The clock receiver's coupling capacitors still drift by about 0.08 ps a slot at ss_cold when the edges are measured, which showed as a ramp across the eight phases. The edge bench measures two LO periods and removes a steady drift.
- **Edge window moved later, not kept.** With the tail-free clock receiver a stage's delay still moved by 1.25 to 2.5 ps between the two measured LO periods at ss_cold, 10 clock periods after the release, and the steady-drift correction left a ramp across the phases. Measuring 30 clock periods after the release brought every rising-edge error within ±0.12 ps, but the nominal vector's HRR3 went from 65.5 to 65.0 dB at ss_hot and 64.4 dB at ss_cold (`signoff sim signoff/lo_core.toml edges`), because what is left sits on the falls of phases 0 to 2, whose tap nets carry 35 and 15 fF against 6.5 fF on the others. Every edge run cost 1.6 times as much, so the window stays at 10 clock periods. The random edge error of `make edges` is taken against the nominal run of the same deck, so a drift common to both drops out of it.
- **Forced adjacent pair lost at the slow corners.** The overlap bench starts the ring from two adjacent tokens with no preset, and at ss_hot and ss_cold the pair collapses to one token in the first nanosecond, while the clock chain is still starting. The case holds at tt and ff_cold.
- **Start-up lost on the extracted core at the slow corners.** With 83 fF of drawn wire, SETB still rose after stage 1's master had opened, and the stage's preset pull-up held the master node at 0.65 V against the incoming token. Stronger SET and SETB buffers did not help, because the retimer output itself is late at ss_hot.
- **Retimer too slow at the slow corners of the drawn core.** Clock-to-Q plus setup was 202.5 ps against 144 ps at ss_hot, and the extracted core did not start at ss_hot and ss_cold. The second retimer flop now drives SETB from its own 32 µm output stage, with SET one 12/4 µm inverter after it and 1 µm clocked pull-downs, since a large one pulls the output down at every clock edge. With the faster clock bus and ring below, the drawn core starts at every corner at 3.47 GHz, but SET and SETB are still released 131 to 137 ps after the retiming edge at tt and 143 to 177 ps at ss_hot and ss_cold with a 3.83 GHz clock, against 100 ps (set_delay in `signoff/pending`). A 48 µm SETB output stage with a 24 µm evaluate stack gained nothing, because its larger input slowed the flop's internal nodes.
- **Drawn ring too slow at the slow corners.** Started from one token with a settled clock, the extracted stages switched 120, 130 and then 154 ps after the clock edge at ss_hot and ss_cold against a 144 ps half period, and the next stage missed an edge. The master pass gate went from 4/6 to 8/12 µm, the master inverter from 8/16 to 12/24 µm and the slave pass gate from 8/12 to 12/20 µm, with clock_rx and the bus made faster (above), and the drawn core now runs at every corner at 3.47 GHz. With the old preset pair the doubled pass gate won against stage 1's preset pull-up while preset was held (its master node fell to 0.03 V), so the preset pair went from 2/4 to 6/12 µm. With the old sizes and a stronger bus each stage at ss_hot was slower than the one before (107, 112, 115 ps) and the token died.
- **Clock park, tried and not kept.** Parking the bus at clk high while PRESET is asserted lets the preset pairs act and let go with every master closed, and a restart sync then starts the bus in a half period where the parked predriver outputs already rest at their parked levels. With the second and third stages of clock_rx enlarged to 4/8 and 5/10 µm and a sync of one flop and three latches clocked from the fourth stage, the schematic started at every corner and release phase, and the 2 ps sweep lost 3 of 21 releases at ss_cold near the sampling point, against 10 with the retimer (`signoff sim` runs outside CI). Drawn, the sync's nets carried 20 to 40 fF each. Every latch then needed two half periods to switch at ss_hot and the park was let go in steps, so the extracted core still did not start at ss_hot and ss_cold, and the retimer was kept.
- **Earlier forms of the park.** A NAND and NOR fourth stage lost the clock at ss_hot, where every self-biased stage of clock_rx has a gain near one at 3.47 GHz and ckp swung only 0.18 to 0.94 V. Series devices in the predrivers shortened the low phase of clk from about 140 to 90 ps at ss_hot. Latches clocked from ckp or from a small copy of the fourth stage saw too little swing there. Two inverters in a chain put a quarter period between a latch's two clocks, and separate latches for run and park let them go in different half periods. The park needs a sync drawn as one compact cell with about twice that drive.
- **lo_core dead at a crossed corner.** At ss, 1.14 V and −40 °C with rppd and MIM at their low extremes (ss_cold_passives) the clock chain did not toggle and start-up gave 0 good phases, because each self-biased stage of clock_rx had a gain near one at 3.47 GHz there. Its second stage went from 3/6 to 4/8 µm and its third from 3/6 to 5/10 µm, and lo_core starts at every crossing.
- **Clock stages without gain at 3.83 GHz, second design.** The input pair and the two self-biased inverter stages gave small-signal gains of 1.70, 1.19 and 1.40 at 3.83 GHz at ss_hot (`signoff sim signoff/lo_core.toml clock_gain --corner ss_hot` before the change). A pair with a tail on rppd loads reached only 1.4 to 1.9 there, because its sources sit one gate-source voltage under the gates and saturation caps the load drop, which sets the gain, near the threshold voltage. Tail-free pairs with their gates at the voltage of a diode-connected unit keep the drains' headroom, and two of them give 2.54 and 2.16 at ss_hot.
- **Coupling loss counted in the stage gain.** 0.2 pF coupling capacitors in front of a 24 µm pair kept only about three quarters of the signal, which made the second stage read 1.5 at ss_hot. 0.25 to 0.6 pF capacitors fixed it, since cap_cmim has no bottom-plate capacitance in the kit's model.
- **Bus duty cycle skewed while the coupling settled.** A tail-free stage rises slower than it falls, and its mean output drops by about 0.15 V once the clock starts. With the bus inputs biased at a replica inverter's threshold through 5 kΩ and 0.6 pF, CLK stayed high 70 to 76 % of the period for the first 4 ns at ss_cold and did not swing fully. Each bus input is now biased by a copy of the bus input inverter fed back through 6 kΩ, behind 0.15 pF, and the duty cycle is within 0.49 to 0.55 after 16 clock periods at ss_hot and ss_cold.
- **Tailed last stage.** A tailed pair in the last stage keeps its output mean fixed, but it swings only about ±0.3 V, and the bus input inverter did not pass that at ss_cold (CLK stayed low).
- **Split trip points against the duty correction.** With the duty-corrected bias, the split bus input stage (11 and 9 µm pMOS) moved the CLK and CLKB duty cycles apart. The stage is symmetric now, and the top-level park alone sets the bus state at DC.
- **A step at the start of a bench clock.** A pulse source whose value at time zero differs from its operating-point value puts a 0.6 V differential step through the AC coupling, which held the tail-free stages in saturation for a whole 4 ns run. The clock gain bench starts its clock at its mean, as the start-up bench does.
- **No operating point with the ring released.** With PRESET held low by a plain source, the clock gain bench found no operating point at ss_cold (transient op failed, timestep too small), because the free ring has many DC solutions. The bench holds PRESET high, so the ring rests in its preset state.
- **Start-up at ss_cold lost to the solver setting.** On the extracted core at 3.47 GHz, `signoff sim signoff/lo_core.toml startup --corner ss_cold` gave 0 good phases at every release: every phase stayed high for about two clock periods (0.54 to 0.85 ns), and phase 1's first period read 2.50 ns. The run took about 19 ps steps (reltol 1e-3, trtol 20, 20 ps cap, KLU), so the 70 to 100 ps clock edges were sampled by four or five points. A copy of the same deck and extracted netlist under build/ with reltol 1e-4, trtol 7, a 5 ps cap and the default solver gives 8 good phases at releases 0, 0.25, 0.5 and 0.75, with every phase high for one clock period from the first token on. Either change alone also gives 8 at release 0: a 5 ps cap with the other settings kept (2.0 CPU-minutes a run against 1.1) or reltol 1e-4 and trtol 7 with the 20 ps cap and KLU (2.6 CPU-minutes). The failure is numerical, and the design was not changed for it.
- **Larger clock bus at 3.83 GHz.** At ss_hot the drawn bus gives CLK edges of 84 ps rising and 70 ps falling (10 to 90 %) in the margin bench, slower than on the clock gain bench, and the ring loses the token (0 good phases also at reltol 1e-4 and a 5 ps cap). Each bus stage only passes the edge rate it gets: the input stage sees 0.18 to 0.94 V on CKP and swings 0.04 to 1.04 V with 100 ps edges. The whole chain 1.5 times wider (input 9/18, predriver 18/36, drivers 48/96 and 42/84 µm) loaded CKP and the input stage further, so CKP swung 0.21 to 0.91 V and CLKB reached only 1.07 V, and the token was still lost. It was not kept.
- **Small data inverter for the next stage.** A separate 3/6 µm inverter on the slave node to drive the ring link took 70 ps, and a larger one beat the preset pull-up. Not kept.
- **Slave node fall tail at tt.** The node crossed mid-supply 41 ps after CLK but reached 10 % only after 150 to 250 ps, because the output inverter kicked it back to about 0.15 V. A 12 µm slave nMOS and master inverter nMOS bring it to 88 ps. The slave node still overshoots to 1.24 to 1.30 V at tt by clock feedthrough.
- **One inverter from the slave node to the switches, three attempts.** The per-finger sensitivities favour it: the flip-flop output inverter makes 58 % of the edge variance at ss_hot and 59 % at ss_cold, and the rest sums to 0.37 ps. At today's sizes (schematic, ss_hot, 3.47 GHz) LO1 peaked at 0.57 V and the token was lost. With the master and slave doubled it peaked at 0.60 V. Drawn, with the preset polarity swapped so that stage 0 is pulled high and stages 1 to 7 low by SET, the new SET path loaded the retimer, SET was released 117 ps after the edge, and the token was lost. The LO edge therefore still passes the flip-flop output inverter and the LO inverter (one_inverter in `signoff/pending`).
- **Faster slave and output inverter at 3.83 GHz.** In the failing margin run at ss_hot a slave node fell 87 ps after CLK and then stalled near mid-supply when the slave closed, so the token was lost two stages after release. The slave nMOS went from 12 to 18 µm and the output inverter from 12/30 to 16/40 µm. The ring then toggled at ss_hot and ss_cold but still missed edges (good_phases 0, slave_delay_ps 343 and 352 at release 0), and with reltol 1e-4 and a 5 ps cap at ss_hot it lost the token again (slave_delay_ps 1000). The wider devices load CLK and the q nets as much as they add drive, so they were not kept. core_margin at ss_hot and ss_cold stays open.
- **Larger bus coupling capacitors at 3.83 GHz.** Coupling clock_rx into CKP and CKN through 0.3 pF instead of 0.15 pF, to lose less swing in front of the bus input stage, left the margin bench at 0 good phases at ss_hot and ss_cold (slave_delay_ps 336 and 346, release 0). It was not kept.
- **Open: bus edges too slow for 3.83 GHz at the slow corners.** In copies of the margin deck at ss_hot (release 0, reltol 1e-4, trtol 7, 5 ps cap), the bus drivers of the extracted core were cut off and CLK and CLKB driven by complementary rail-to-rail sources with equal 10 to 90 % edges. The ring runs with the same retimer at 35 and 45 ps edges and loses the token at 60 and 80 ps, while the drawn bus gives 70 to 84 ps at ss_hot and 63 to 77 ps at ss_cold with a duty cycle of 0.47 to 0.52 and crossings within 10 ps. Duty and overlap are therefore not the cause. The bus must deliver about 45 ps edges at ss_hot, and none of the sizings above does.

| CLK and CLKB edge, 10 to 90 % | good_phases | slave_delay_ps | set_delay_ps |
|---|---|---|---|
| 35 ps | 8 | 91.7 | 143.3 |
| 45 ps | 8 | 99.9 | 147.6 |
| 60 ps | 0 | 1000 | 154.1 |
| 80 ps | 0 | 1000 | 168.6 |
| drawn bus | 0 | 304.9 | 177.3 |

## lo_core layout

- **Clock-gated preset pair.** A preset pair stacked with a clocked device, so that it acts only while the master is closed, needs to undo a whole token shift and write it through the slave within one 144 ps closed phase. With 2/4 µm and 4/8 µm stacks the slave node peaked at 0.6 to 0.7 V and start-up failed at tt, and with 8/16 µm stacks the sixteen gated pMOS loaded CLKB until it swung only 0 to 0.87 V at ss_hot. The ungated pair was kept, and the release timing at the slow corners stays open.

- **LVS refused the estimated wire loads.** The cparasitic loads in the lo_core schematic are ideal elements with nothing drawn. They left the schematic once the core was drawn and extracted.
- **Clock nets of 30 µm.** nMOS and pMOS of one subcircuit were first placed about 30 µm apart, which gave long clock-bus nets and heavy coupling on CKP and CKN. Rows aligned per subcircuit instance brought CKP and CKN from 15 to 4 fF.
- **Harmful LO load pattern.** The first order of the LO tracks in the switch array gave 3.1 fF in the period-2 pattern of the eight LO loads. Opposite phases at mirrored heights bring it to 0.37 fF.
- **Core 360 µm wide.** The resized stages did not fit one row. Each flip-flop row now sits over its mirrored LO-inverter row, which brought the area from 0.040 to 0.0255 mm².
- **DRC on wells, implants and vias.** Taps 0.2 µm from the NWell edge (NW.e), pSD gaps under 0.31 µm between pMOS slots (pSD.b), 0.2 µm between abutting tracks (M3.b) and via arrays past wire ends (M4.c1, V3.c1, M5.c1). Taps now sit 0.3 µm in, pSD covers a whole slot, tracks keep 0.15 µm margins and wire ends reach past their vias.
- **Ring order with stage 0 in the middle.** Putting stage 0 at the row centre (order 2, 1, 3, 0, 4, 7, 5, 6) would have shortened the set line to it. Opposite phases stayed mirrored, but each phase then met another LO track height in the switch array, and the period-4 part of the rising edges rose from 0.10 to 0.27 ps at tt (edge_hrr3 63.3 dB). The order 0, 7, 1, 6, 2, 5, 3, 4 was kept.
- **Unequal q nets.** With the ring connections on metal3 among the tree lanes, or packed 2.4 µm apart above or below them, edge_hrr3 and edge_hrr5 fell to 61 to 66 dB at tt. Over five such layouts the rising-edge errors followed the q-net capacitance at about 0.2 ps per fF. The lanes of q7 and q0, and of q3 and q4, each a pair that switches in opposite directions at one clock edge, coupled by about 1 fF, which loads phases 0 and 4 alike and so lands in the period-2 and period-4 parts. Grounded metal3 lines between the ring lanes and every ring drop taken up to the top ring lane made the eight q nets equal within 0.3 fF, for 6 fF more on each.
- **Start-up at ss_hot.** With 16 to 57 % less wire on CLK, CLKB, SETB and SET, every phase of the drawn core now rises once or twice after release at ss_hot, where some phases never rose before, but none completes three rises one LO period apart (good_phases 0 at all four release points). core_startup at ss_hot stays open.
- **LO loads of 96 to 122 fF.** Each LO track in the switch array ran only from its own first unit or route to its last, so the tracks were 155 to 176 µm long, and the order 0, 1, 2, 3, 7, 6, 5, 4 left phases 0 and 4 without the neighbour that switches against them (1.4 fF against 5.7 fF for the other adjacent pairs). The rising edges at ss_hot spread from −1.74 to +1.17 ps, and edge_hrr3 and edge_hrr5 read 63.6 and 63.6 dB at ss_hot and 63.4 and 62.2 dB at ss_cold. Every LO track now runs one common span, in the order 0, 2, 5, 7, 3, 1, 6, 4, where no track lies beside either phase that switches with it and opposite phases keep mirrored heights, with a grounded track of the same width at each end of the group. The eight loads are 149.7 to 150.8 fF.
- **LO loads rising with track height.** With the new order and common span but stubs that stop at their own track, the loads ran from 106 fF on the lowest track to 133 fF on the highest, because a bottom-row gate stub runs 0.24 µm from the top row's stubs, which cross the whole group, while a top-row stub has its nearest neighbours 0.74 µm away. Every LO stub now crosses the whole group, which costs about 30 fF on each phase and leaves 1.2 fF of spread.
- **Ground lines between every LO track, not kept.** A 0.26 µm grounded line 0.5 µm from each side of every LO track made the loads equal within 1 fF as well, but at 161 fF each, 11 fF more than the grounded end tracks.
- **Script variable reused.** A loop variable named width replaced the row's width in the row drawing function, so the rails, wells and taps of every row were drawn 0.8 µm wide, and DRC and LVS failed on every row. The loop now uses its own name.
- **Spaced monitor tap tracks, not kept.** Giving tap0 and tap1 spaced tracks of their own in the monitor row brought tap0 from 35 to 28.4 fF but raised tap1 from 15.4 to 17.1 fF and the core's height by 2.5 µm, still far from the 6.5 fF of the idle taps.
- **Dummy tap columns over the control rows, not kept.** The metal4 columns of the idle taps were carried on, unjoined, up to the height of the monitor taps' tracks in the far control row, across the band's tree and link lanes and through both control rows. tap2 to tap7 rose from 6.5 fF to 9.8 to 12.2 fF, but the rising edge of phase 0 came 4.5 ps late and the falling edge of phase 7 1.7 ps late, and edge_hrr3 fell to 51.0 dB at ss_hot and 51.7 dB at ss_cold (`signoff sim signoff/lo_core.toml edges --corner ss_hot,ss_cold -j 2`). The switching taps couple into the lanes and control tracks that they cross. The error sits at phase 0, the preset phase, which points to the set line (SET) on its band lane and far-row track, but the path was not traced further. Tap dummies must stay out of the band's lanes and the control rows.
- **Ring divider reversed beside the detector, not kept.** With the ring divider's stages in reverse order, its input stage sat beside the overlap detector, and tap0 crossed on its band lane to a column next to that of tap1, so its far-row track shrank from 67 to 19 µm. tap0 fell only from 35.0 to 32.9 fF, because the 53 µm band lane and the column through the near row add back most of what the track lost, and tap1 rose from 15.4 to 17.6 fF from the 1 µm spacing between the two columns. The far row slid left and the core grew from 219 to 223 µm wide. With the dummy columns above in the same layout, edge_hrr3 read 50.9 dB at ss_hot (`signoff sim signoff/lo_core.toml edges --corner ss_hot -j 1`). The unchanged layout gives 65.57 dB at ss_hot with the same command.
- **Open: edge_hrr3 65.5 dB at the slow corners.** With equal LO loads, edge_hrr3 reads 65.57 dB at ss_hot and 65.49 dB at ss_cold (`signoff sim signoff/lo_core.toml edges --corner ss_hot,ss_cold -j 2`), and the other edge rows hold. Two causes remain. The tap nets carry unequal wire (tap0 35 fF to the ring divider, tap1 15 fF to the overlap detector, 6.5 fF on the others), and copies of the extracted edge deck gave 67.7 and 68.2 dB with ground capacitors that brought every tap to tap0's load, and 68.7 and 68.9 dB with the wire of tap0 and tap1 cut to that of the others. The rest is the clock drift still settling in the measured window: at ss_cold a phase's delay still changes by 2.5 ps between the two measured LO periods, and the clock period by 0.3 ps, so the steady-drift correction leaves a ramp across the phases with a step at the phase launched first (phase 7).

## Whole receiver

- **Channel run far over its CPU budget.** The first whole transient took 16 s per simulated ns. ngspice cuts trtol to 1 wherever an XSPICE device is present, and here those are only the control logic's bridges, so `set xtrtol=7` restores the analog default. rx_ctrl releases PRESET on the second CLKREF edge instead of the third, which shortens every whole-receiver run by 37 ns.
- **No operating point for the whole receiver.** With the second-cut lo_core, gmin and source stepping fail and ngspice falls back to a transient operating point, after which the first time step can fail. A 1 TΩ shunt on every node, more Newton iterations, and an unknown PRESET that reads high (the reset state) let tt, ss_hot and ff_cold run, but not ss_cold and mismatch samples 2 and 3.
- **NaN at every node.** From the all-zero guess the 20 µA IBIAS source drives an off diode, the first Newton step goes to megavolts, and the PSP model returns NaN, worst at ss_cold and at sample 3. The decks now start from a preset-state nodeset, generated by `make nodeset` from a solved operating point.
- **PRESET low at DC.** The co-simulated logic gives 0 at the operating point, so PRESET was low and the retimer's dynamic nodes sat at 0.5 V. RSTN now also asserts PRESET in the top level's preset driver, as the logic's asynchronous reset does, and the benches hold RSTN low from time zero with a 100 ps high pulse so that Icarus still sees a falling edge. Without that edge the co-simulated rx_ctrl's asynchronous reset never acts: in a top-level run at tt over 800 ns the ring held one token (RING at LO0/16, no OVERLAP edge), but the logic's edge counters stayed unknown, PRESET dropped for 2 ns when RSTN rose, and READY never rose. The same transistor RING edges with an RSTN falling edge after time zero raise READY at 741 ns. Silicon resets on the level; the README says what a testbench needs.
- **Clock bus half on at DC.** With no clock the bus rested with CLK and CLKB both low at ss_cold, so every transmission gate half conducted. A park holds CKP low and CKN high while RSTN is low. A static 200 kΩ tilt inside clock_rx was tried first and left CLK swinging only 0.47 to 1.18 V at ss_hot, so it was removed.
- **Gmin and source stepping still failing.** With the three fixes above, the receiver without its TIAs and summing amplifiers converged, but not with them. The preset-state nodeset carries every node, and Newton then converges in under 10 s at every corner and at samples 1 to 3, also with reltol 1e-3 and KLU.
- **Floor read in window B.** At ss_hot window B's bins 2 to 15 held a smooth skirt from −70.7 dBc down to −86 dBc on Q, a slow drift still settling after B's stimulus started, and the floor rule took it as numerical floor while window A's odd bins sat at −95 to −121 dBc. The floor is now read in window A's unused odd bins alone, and window B's unused bins are printed apart as skirt_b_dbc. A channel run of the landed receiver at ss_hot with the LNTA's bias nodes saved traced the drift to the LNTA: when window A's 3fLO and 5fLO tones stop, the CG drain and the inverter output move 1 to 2.4 mV and settle through their 50 kΩ bias networks with time constants of 90 to 200 ns, which reaches the outputs at 66 µV (−70.7 dBc). That is 60 dB under window B's wanted tones at bins 3 and 5, so the networks keep their low-noise values.
- **Bounds referred to bin 1.** A residual under the floor was reported as the floor's level against bin 1's wanted gain, although bins 3 and 5 sit 6.8 and 12.9 dB lower after the baseband poles, so HRR5 at tt read "≥ 93.4 dB" where the residual gave 88.3 dB. A bound now uses the wanted gain at the harmonic's own bin. The synthetic tests had given bins 1, 3 and 5 equal gain and could not see it, so cases with unequal gains in both orders were added.
- **Retimer sweep missed the slow corners' sampling point.** The sweep took its reference clock edge at 0.9 ns, before the AC-coupled clock chain had started at ss_hot and ss_cold (one early edge at 0.33 ns, then a clean clock only from 1.3 ns), so every release across a whole clock period landed on the same later edge. The reference edge is now taken after 1.5 ns, and the sampling point is found by bisection over one clock period at each corner before the 2 ps steps cross it.
- **Vectors lost between runs.** Every `tran` in a control section opens a new plot, and the vectors of the last one are no longer found. State carried across runs (sweeps, bisection) is kept in `set` variables.
- **Stimulus values not printed.** `.meas ... param='flo'` fails in ngspice, so the stimulus values are handed to the measurement code through `.csparam` and printed from the control section.
- **Open: whole-receiver runs at a mismatch sample do not repeat.** Two whole CI runs with identical decks, mismatch draws and .ac path gains gave sample 1 of the agreement bench 28459 and 28575 time points and an HRR3 of 65.66 / 68.37 against 67.73 / 66.47 dB (I / Q), so model_agreement read 1.80 and then 4.05 dB against 4 dB. The nominal channel deck repeated to the last digit. The cause is not found, and model_agreement stands in the pending list.
- **Open: a sampled die at ss_cold whose ring does not start.** A whole-receiver run at mismatch seed 1 at ss_cold, with the drawn core extracted per finger and the rated output load, raised every LO phase once a period in ring order, but each phase's high time grew by about two slots each turn of the ring (3.1, 5.1 and 7.0 slots for LO0), and 15 ns after the release all eight LO nets were high (0 good phases of 8). The same happened with the release half a clock period later and with the largest time step halved, and the same draw worked at tt. It is the failure that `make edges` found at 8 of the 16 ss_cold seeds that simulated. A static draw fails at every retry, so rx_ctrl's re-preset cannot recover such a die, and the model, which draws LO edges, cannot show it: hrr3_mismatch and hrr5_mismatch fail at ss_cold whatever the model's figure. The cause is not traced (edge_seeds in `signoff/pending`).
- **Open: master clock too small at ss_hot.** On the drawn core at ss_hot, a sine of 0.2 V amplitude a side behind 50 Ω (about 0.19 V differential amplitude at the pins) or a square of ±0.15 V a side left CLK swinging only 0.73 to 0.81 of the supply, and no LO phase ever rose, while a 0.25 V sine or a ±0.35 V square started the ring. Every whole-receiver bench drives each pin from 50 Ω with a 0.3 to 0.9 V square with 50 ps edges, so the published figures hold for that clock, and the README's pin table now gives it. No bench sweeps the clock level yet.
- **Smooth master clock in the whole receiver.** A tanh-shaped source with edges of 42 ps from 10 to 90 % (the pulse sources have 40 ps) in their place leaves the solver no breakpoints and cut the tt channel run from about 1020 to 800 CPU-seconds. The time steps then fall at a different phase of every clock edge, so the step error no longer repeats with the clock: Q's window-A floor rose from −95.7 to −84.4 dBc and Q HRR3 fell from 79.7 to 64.4 dB. The whole-receiver decks keep pulse sources. The lo_core start-up and overlap decks, which only count phases and toggles, use the smooth source.

# Design failures

Each entry is a failure met while designing a block or a bench, its cause and the fix that was kept.

## LNTA

- **CG load noise over its limit.** A 40/0.2 µm PMOS load with 1.56 kΩ of degeneration gave 0.28 of the CG device's noise power, because its gate-source voltage used up the headroom. A wider short PMOS with 2.1 kΩ brought the ratio to 0.20.
- **CG current low after the drain was lowered to 0.29 V.** The current fell to 161 µA per unit, because the gate replica's drain sat at 0.51 V and short devices have a high output conductance. A narrower replica (2.8 µm) restored 187 µA.
- **NF of 4.0 dB.** The first inverter was balanced with short channels and a 20 kΩ feedback resistor. The PMOS excess noise and the resistor cost 0.5 dB. An nMOS-heavy inverter with a long-channel PMOS and a 50 kΩ resistor gave 3.5 dB.
- **Inductor loss moved the RFIN bias.** A series resistor for Q = 10 carries the CG current. The bench places the loss in parallel (Q times the reactance at 433.92 MHz), which is equivalent at that frequency.
- **Bias sinks drifting ±5 %.** Mirrors of 4 µm length moved that much from 0.3 to 1.1 V on the drain. 20/20 µm devices hold −2.9 % to +4.2 %.
- **Open: inverter gm moves with corner.** The self-biased inverter's gm spans 1.6 to 4.4 mS per unit from ss_cold to ff_cold, which moves the LNTA gain by −2.0 and +2.3 dB, and the CG drain falls to 0.18 V at ss_cold. A current-defined inverter bias is needed for the corners.

## OTA, TIA and combiner

- **OTA resting with both outputs at the supply.** In the TIA the input common mode follows the output, so the input pair cut off and the first-stage loads pulled their nodes to ground. 20 µA pull-ups on the first-stage outputs restart it.
- **False phase margin in the common-mode loop.** The tail's finite output resistance formed a local positive common-mode loop (−180° at DC), so the 17° read from the probe meant nothing. The first-stage loads were split between the outputs and the CMFB moved onto the pull-up gates.
- **Output common-mode error of 47 to 66 mV.** The CMFB gain was too low and the 0.13 µm pull-downs changed current between 0.3 V and 0.6 V outputs. 0.2 µm lengths, a cross-coupled CMFB load and a wider pair bring it to −4 to +9 mV.
- **Summing amplifier phase margin of 27°.** A pole at the summing node. 0.3 pF across each feedback resistor and 0.4 pF between the summing nodes fix it, at the cost of a pole near 53 MHz (−0.46 dB and −18° at 13.56 MHz, equal in I and Q).
- **Differential loop gain of 18 dB at 13.56 MHz.** The Miller capacitor was cut from 0.6 to 0.25 pF and the TIA input capacitor from 6 to 5 pF.
- **Weight phase skew of 0.15° at 13.56 MHz.** rppd parasitic capacitance differs between the 5-unit and 7-unit inputs. 1.5 µm wide units bring it to 0.09°.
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
- **Open: retimer too slow at ss_hot.** Clock-to-Q plus setup is 202.5 ps against 144 ps. Start-up passes at every corner and release phase.

## Whole receiver

- **Channel run far over its CPU budget.** The first whole transient took 16 s per simulated ns. ngspice cuts trtol to 1 wherever an XSPICE device is present, and here those are only the control logic's bridges, so `set xtrtol=7` restores the analog default. rx_ctrl releases PRESET on the second CLKREF edge instead of the third, which shortens every whole-receiver run by 37 ns.
- **No operating point for the whole receiver.** With the second-cut lo_core, gmin and source stepping fail and ngspice falls back to a transient operating point, after which the first time step can fail. A 1 TΩ shunt on every node, more Newton iterations, and an unknown PRESET that reads high (the reset state) let tt, ss_hot and ff_cold run. Open: ss_cold and mismatch samples 2 and 3 still fail (sample 3 gives NaN at every node).
- **Stimulus values not printed.** `.meas ... param='flo'` fails in ngspice, so the stimulus values are handed to the measurement code through `.csparam` and printed from the control section.

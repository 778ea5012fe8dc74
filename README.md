# moulin-rx

moulin-rx is a zero-IF I/Q receive channel for industrial sensor radios in IHP SG13G2. It tunes from 0.30 to 0.45 GHz and rejects the third and fifth LO harmonics by two-stage polyphase harmonic rejection, untrimmed. Seven equal LNTA units grouped 2:3:2 feed eight-phase nMOS current-mode switches, four TIAs turn the eight switch outputs into four differential phases, and a 7:5:7 rppd combiner weights them 5:7:5 into I and Q. The two ratios build 41:29 for the sampled cosine, so their gain errors multiply.

The IP is built from sg13_lv MOS, rppd and cap_cmim on one 1.2 V supply. The LO is made on chip by a one-hot ring of eight dynamic flip-flops clocked by an 8·fLO master clock. A small SystemVerilog controller (rx_ctrl) presets the ring from reset and on every EN rise, then counts RING and OVERLAP edges over every 16 CLKREF cycles and presets the ring again unless it holds exactly one token. The LNTA's currents come from a constant-gm reference on rppd, so the conversion gain follows a resistor ratio over the corners.

```
        +----------- lnta -----------+      +-------------- lo_core ---------------+
RFIN -->| A: 2 units  CG + inverter  |==A==>| 48 nMOS switches, 2:3:2               |==> IN0..IN7
        | B: 3 units                 |==B==>|  A: slot s -> IN(s-1)                 |
 Ls,Q=10| C: 2 units                 |==C==>|  B: slot s -> IN(s), C: -> IN(s+1)    |
(board) +----------------------------+      |  inverted outputs four slots on       |
CLKP/N --> clock_rx -> bus drivers -> CLK/CLKB -> ring of 8 dynamic TG flip-flops -> 8 LO inverters
PRESET --> TSPC retimer -> synchronous preset in every stage   RING = LO0 / 16, OVERLAP -->
                                            +--------------------------------------+
IN(k), IN(k+4) --> tia k (k = 0..3, R_F || C_F, 20 MHz) --> T0..T3
T0..T3 --> combiner: I = 7 T0 + 5 T1 - 5 T3, Q = 7 T2 + 5 T1 + 5 T3 --> IOUTP/N, QOUTP/N
CLKREF, RSTN, EN, RING --> rx_ctrl --> PRESET, READY
```

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 Ω match, DC return through the off-chip source inductor (102 nH at 433.92 MHz) |
| CLKP, CLKN | in | master clock at 8·fLO, differential, AC-coupled on chip, 100 Ω differential termination, driven from 50 Ω a side by a square wave of 0.6 V peak to peak a side with 50 ps edges, the clock of every figure here |
| IOUTP, IOUTN, QOUTP, QOUTN | out | baseband, common mode VDD/2, rated load 1 pF per pin and 20 kΩ differential |
| IBIAS | in | 20 µA into the pin from the chip's reference |
| CLKREF | in | control clock, 27.12 MHz, 1.2 V CMOS |
| RSTN, EN | in | asynchronous reset (active low) and enable, 1.2 V CMOS |
| READY | out | high while the ring holds one token and OVERLAP is quiet, judged by rx_ctrl every 16 CLKREF cycles; low while EN or RSTN is low |
| VDD, VSS | supply | 1.2 V ± 5 % |

The master clock's level matters at ss_hot (ss, 1.14 V, 85 °C): with a sine of 0.2 V amplitude a side behind 50 Ω (about 0.19 V differential amplitude at the pins), or a square of ±0.15 V a side, CLK swings only 0.73 to 0.81 of the supply, no LO phase rises and the receiver does nothing, while a 0.25 V sine or a ±0.35 V square starts the ring there. No bench sweeps the clock level, so the smallest clock that runs the receiver at every corner is not known. The master clock must run whenever EN is high, because a stopped clock loses the ring's dynamic state; rx_ctrl then drops READY and presets the ring again within 36 CLKREF cycles. While EN is low, rx_ctrl holds PRESET high, so the ring rests in its preset state. RSTN is not synchronised to CLKREF inside rx_ctrl, so its release must come from the chip's own CLKREF-domain reset synchroniser. In the ngspice co-simulation of the top level the logic sees no reset while RSTN is low from time zero, so a testbench must give RSTN a falling edge after time zero, for example a short high pulse. lo_core also returns OVERLAP, LO0 and LO1 both high for more than a quarter slot, divided by 16 like RING. rx_ctrl counts OVERLAP beside RING and raises READY only while it stays quiet.

## Results

The figures below come from one whole `.ci/run` of commit a57976c on a clean clone (`signoff run signoff/moulin_rx.toml` and `signoff run signoff/lo_core.toml`, seed 1 and mismatch samples 1 to 3). The whole `.ci/run` of commit 2f6fc37 on a clean clone, with the same netlists, gave every transistor and lo_core figure of the two tables again to the digits printed here, and the model rows marked ¹ come from it. The whole-receiver benches simulate the block schematics, lo_core's without wire loads. The lo_core rows and the model's LO edges and edge sensitivities come from the extracted lo_core. A figure written as ≥ is a bound: the harmonic residual lay under the numerical floor of window A, and the bound is the wanted gain at the harmonic's own bin over that floor.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, I and Q (dB) | 28 to 34 | 31.25 | 30.04 | 30.65 | 32.39 |
| HRR3 without mismatch, I / Q (dB) | ≥ 55 | 72.2 / 81.3 | 80.7 / 79.8 | 69.2 / 74.8 | 74.6 / 83.5 |
| HRR5 without mismatch, I / Q (dB) | ≥ 55 | 79.3 / ≥ 80.4 | ≥ 80.9 / ≥ 78.4 | 69.0 / ≥ 73.9 | ≥ 79.3 / 77.0 |
| wanted-tone loss under a −25 dBm blocker at fLO + 81.36 MHz (dB) | ≤ 1 | 0.002 | 0.000 | 0.021 | −0.007 |
| numerical floor, window A's odd bins 7 to 15, I / Q (dBc) | ≤ −75 | −94.7 / −93.4 | −94.0 / −91.5 | −89.7 / −88.7 | −92.1 / −91.0 |
| window B's unused bins, I / Q (dBc, printed only) | | −83.3 / −70.7 | −78.5 / −71.1 | −70.6 / −63.3 | −75.4 / −73.8 |
| supply power, clock circuits included (mW) | ≤ 48 at tt | 31.77 | | | |
| gain at 300 / 450 MHz LO (dB) | 28 to 34 at tt | 32.14 / 31.14 | | | |
| TIA phase margin, differential / common mode (°) | ≥ 45 | 67.4 / 82.5 | 68.9 / 81.4 | 65.5 / 83.8 | 65.4 / 82.8 |
| summing amplifier phase margin, differential / common mode (°) | ≥ 45 | 67.0 / 82.5 | 68.0 / 79.3 | 66.8 / 84.6 | 65.6 / 84.1 |
| divider start-up, good phases at 4 release phases (schematic) | 8 | 8 | 8 | 8 | 8 |
| output common-mode error after power-up (mV) | ≤ 30 | 9.6 | 10.1 | 7.7 | 8.9 |
| LNTA current at the end of the ramp against its operating point (%) | ≤ 10 | 0.03 | 0.05 | 0.20 | 0.01 |
| releases without one token, retimer search and 2 ps steps | 0 | 0 | 0 | 0 | 0 |
| HRR3 / HRR5 at mismatch samples 1, 2, 3, worse of I and Q (dB) | ≥ 50 at tt | 58.4 / 60.4, 66.9 / 69.5, 60.6 / 62.2 | | | |
| HRR3 of the model against the transistors at samples 1, 2, 3 (dB) | ≤ 4 at tt | **8.60**, **11.98**, 3.48 | | | |
| measured over predicted edge variance, mean of samples 1 to 3 | 0.49 to 1.69 at tt | 0.86 (0.99, 0.75, 0.85) | | | |
| HRR3 / HRR5 in 997 of 1000 seeds (model) | ≥ 50 | 54.09 / 55.07 ¹ | not finished | **fails**, the ring does not start at 8 of 16 sampled seeds (48.81 / 50.20 dB from the model without them ¹) | **no figure** |
| DSB NF at 433.92 MHz, estimate from block .noise (model) | ≤ 8 | 7.94 ¹ | not finished | **8.49** ¹ | **no figure** |
| HRR3 / HRR5 without mismatch (model) | ≥ 55 | 73.3 / 84.8 ¹ | not finished | 67.5 / 71.4 ¹ | **no figure** |
| predicted random edge error of the drawn core, one draw per finger / per device (model, ps) | | 0.458 / 1.093 ¹ | not finished | 0.834 / 1.419 ¹ | **no figure** |

¹ From the model bench of the whole `.ci/run` of commit 2f6fc37, which shares its moved-device runs among three parallel decks. In that run and in the run of a57976c the model bench passed its 45-minute limit at ss_hot, and at ff_cold a moved-device run failed (no operating point in the run of a57976c, a failed transient in the run of 2f6fc37).

The stretch rows of the transistors (HRR of 60 dB without mismatch) are met at every corner. Three figures lie above the ideal 41:29 staircase (78.4 dB for HRR3, 82.9 dB for HRR5): Q HRR3 81.3 dB at tt, I and Q HRR3 80.7 and 79.8 dB at ss_hot and Q HRR3 83.5 dB at ff_cold. The staircase's own harmonic residuals are 1.2·10⁻⁴ and 0.7·10⁻⁴ of the fundamental. Untrimmed slot-weight deviations of the same order, from the group B to group A transconductance ratio (1.5001 in `bench/lnta_ac.sp` at every crossed corner) and from the combiner's rppd parasitics, add to them with either sign, and I and Q use different weight sets, so one output can land above the staircase while the other lands below. The whole-receiver solver setting also moves HRR figures by up to 6 dB (Simulation cost below), so figures this far above the limit say only that the rows hold with margin. The LNTA's own roll-off from fLO to 3fLO and 5fLO is under 0.03 dB (`bench/lnta_ac.sp`) and explains none of it.

The kit draws its 2 nm length mismatch once per device instance, whatever the width, and Magic's extraction gives every gate finger of the drawn lo_core its own instance, so a drawn device of n fingers averages its length draw over n. The model bench therefore makes per-device LO edge sensitivities on the extracted core at its own corner and draws each device's length once per finger, and each switch unit's threshold and its length once per finger (about 1.36 mV per nm of length at the switch threshold, tt). Its draws are scaled up wherever `make edges` sampled a larger spread than predicted (`moulin/edge_sampled.csv`, generated by `python3 -m moulin.edges record`). The record holds ss_cold alone (0.852 ps sampled against 0.835 ps predicted, a factor of 1.02), because the sensitivity runs at tt and ss_hot were stopped for time in this session, so the model takes that factor at every corner. `make edges`, over 20 seeds of the extracted core against their nominal run (commit 4416b2a, whose lo_core netlist is the one of the CI run above), gave a random LO edge error of 0.450 ps at tt (18 seeds), 0.760 ps at ss_hot (20 seeds) and 0.852 ps at ss_cold (8 seeds), against 0.5 ps. The other seeds found no operating point (2 at tt, 4 at ss_cold) or released the ring with phase 0 high for 2 to 5 clock periods (8 at ss_cold), so the drawn core does not start from preset at about half the sampled dies at ss_cold (edge_seeds in `signoff/pending`). A whole receiver at such a seed does nothing useful there: every LO phase's high time grows each turn of the ring until all eight are high. A static draw fails the same way at every retry, so rx_ctrl's re-preset does not recover such a die. At ss_cold the model bench of the run of 2f6fc37 predicts 0.834 ps from the per-device sensitivities with one draw per finger, 2 % under the sample, and 1.419 ps with one draw per set of parallel fingers, the figure that a flow which merges fingers, or the schematic, would give. The largest term at the slow corners is the threshold of the flip-flop output nMOS (42 % of the variance at ss_cold), whose path to the switches one inverter would remove (one_inverter in `signoff/pending`).

In the run of 2f6fc37, with nothing else on the machine, the model bench took 42.2 CPU minutes at tt and 33.8 at ss_cold, and did not finish at ss_hot within its 45 minutes (ci_cost in `signoff/pending`). The whole-receiver mismatch samples now meet 50 dB at all three seeds (58.4, 66.9 and 60.6 dB of HRR3 at worst), and the measured edge variance lies within the predicted one for the schematic's one draw per device. The model misses the transistors' HRR3 by 8.6 and 12.0 dB at samples 1 and 2, so model_agreement stays open, and the further-seed comparison and the model's switch-unit terms at a seed are the next piece of work. At ss_cold the drawn core did not start from preset at 8 of the 16 seeds of `make edges` that simulated, so hrr3_mismatch and hrr5_mismatch fail there whatever the model's figure (48.81 and 50.20 dB at the 997th seed), which leaves those seeds out, because the model draws LO edges and cannot show a ring that loses its token. The model's NF of 8.49 dB at ss_cold keeps nf open. The NF rows and the model's gain against the channel's are the next piece of work.

The lo_core rows below are on the extracted core. At 3.47 GHz the drawn core now starts at every corner and release phase but one: at ss_hot and release 0.5 it leaves two adjacent tokens, because the retimer releases SET and SETB 168 to 177 ps after its clock edge there. A 5 ps step cap is kept in the start-up and margin decks, because with 20 ps the ring at ss_cold lost phases that it keeps at reltol 1e-4 (`doc/failures.md`). The clock path meets a 3.83 GHz master clock at every corner on the clock gain bench: each of clock_rx's two tail-free stages keeps a small-signal gain of at least 2.14, and CLK and CLKB swing rail to rail. Behind the real bus, though, the ring misses 3.83 GHz at ss_hot and ss_cold. In copies of the margin deck outside the sign-off, where ideal complementary sources of 35 or 45 ps edges drive CLK and CLKB, the same ring runs at ss_hot, and with 60 ps it does not, while the drawn bus gives 71 to 84 ps there. The retimer's release stays over the 100 ps budget at tt (113 ps) and at the slow corners.

| lo_core, extracted (`signoff/lo_core.toml`) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DRC (kit deck), LVS (Magic and netgen), capacitance extraction | clean | pass | | | |
| start-up, good phases at 4 release phases, 3.47 GHz | 8 | 8 | 8, 8, **0**, 8 | 8 | 8 |
| start-up at 3.83 GHz, good phases at releases 0 and 0.5 | 8 | 8 | **0** | **0** | 8 |
| CLK to the slowest slave node settled, 3.83 GHz (ps) | ≤ 100 | 77.7 | **321** | **317** | 58.0 |
| retiming CLK edge to SET and SETB released, 3.83 GHz (ps) | ≤ 100 | **113.5** | **177.3** | **403.2** | 85.9 |
| HRR3 / HRR5 of the nominal edge vector (dB) | ≥ 66 | 73.5 / 76.1 | **65.6** / 67.0 | **65.5** / 66.9 | 73.1 / 76.5 |
| period-2 / period-4 parts of the stage delays (ps) | < 0.15 | 0.013 / 0.019 | 0.044 / 0.023 | 0.070 / 0.121 | 0.000 / 0.005 |
| OVERLAP toggles with two adjacent tokens | ≥ 1 | 1 | **0** | **0** | 1 |
| clock_rx stage gains at 3.83 GHz, first / second | ≥ 2 | 2.79 / 2.24 | 2.53 / 2.14 | 2.68 / 2.53 | 3.01 / 2.28 |
| CLK and CLKB swing at 3.83 GHz, smaller of the two (fraction of the supply) | ≥ 0.9 | 1.04 | 0.98 | 1.03 | 1.05 |
| slowest CLK or CLKB edge at 3.83 GHz, 10 to 90 % (ps) | ≤ 90 | 57.0 | 78.3 | 71.0 | 42.4 |
| CLK to CLKB crossing skew at 3.83 GHz (ps) | ≤ 20 | 11.0 | 8.1 | 12.6 | 12.6 |

The planted faults of `tests/faults/` (a ring stage without its preset device, a combiner string wired from the wrong TIA output, the RING count's lower bound one too high, and a switch unit drawn twice) were each caught in the whole `.ci/run` of commit 2f6fc37: the first by divider_startup, the second by model_hrr3_nominal, the third by ctrl_bench and the fourth by lo_core's LVS. `signoff/pending` lists every open row with its reason and figure, and every part that is not built yet. `doc/crossed_corners.md` gives each block's shortest bench at the crossed corners (`make crossed`). `doc/datasheet.md` was generated by `make datasheet` from the whole CI run of commit 26d3f0a, the circuit has changed since, and the tables above replace its figures, as its first paragraph says. `make datasheet` could not regenerate it from the run of 2f6fc37, because it stops where a corner's model bench left neither figures nor an error, as at ss_hot there.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool that the project needs and does not ship. It runs every bench of `signoff/moulin_rx.toml` and `signoff/lo_core.toml` at the corners tt, ss_hot, ss_cold and ff_cold, holds each figure to the locked limits, and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Use

Two commands do all the set-up from a fresh clone, given the tools below.

```
make typical      # whole channel at 433.92 MHz LO, 27 °C, tt
make test         # measurement code tests (pytest)
```

| target | what it does |
|---|---|
| `make typical` | builds rx_ctrl and runs the channel bench at tt (gain, HRR3, HRR5, blocker loss, power) |
| `make corners` | the channel bench at every corner |
| `make mismatch HARM=3` | the agreement bench at its three fixed mismatch seeds (channel windows A and B and the model at each seed's own draws), printing HRR3 (or HRR5) |
| `make edges` | the LO edge bench over 20 mismatch seeds and the nominal run at tt, ss_hot and ss_cold on the extracted core, the random edge error (each seed's sixteen edges less the nominal run's), and the sigma that the per-device sensitivities of the extracted core predict (`bench/sensitivity.toml`); writes `moulin/edge_sampled.csv`, which the model reads |
| `make layout extract` | draws lo_core (`build/layout/lo_core.gds`), then DRC, LVS and capacitance extraction, and writes the extracted netlist `build/extracted/lo_core.spice` that the model bench reads |
| `make crossed` | each block's shortest bench at the crossed corners of `bench/crossed.toml` |
| `make nodeset` | remakes `bench/receiver_nodeset.inc`, the preset-state operating point that every whole-receiver deck starts from, after any block changes |
| `make test` | pytest of the measurement code |
| `make signoff` | `signoff run` on each configuration |
| `make budget` | the model bench at tt (`signoff sim ... model`), then its error and noise budgets as tables; the bench makes its own edge sensitivities on the extracted core |
| `make edge-weights` | two channel runs at tt with one LO net loaded, against the model (`doc/edge_weights.md`) |
| `make ctrl-bench` | the self-checking rx_ctrl testbench in Icarus (`tb/rx_ctrl_tb.sv`), printing failures and unknown outputs |
| `make flow` | the OpenROAD flow on rx_ctrl (`flow/rx_ctrl.sh`) in `build/flow/rx_ctrl`, printing setup and hold slack and violations |
| `make ready` | the whole receiver from reset to READY at tt (`bench/ready.sp`, 800 ns, about 35 CPU minutes), outside the sign-off |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff` (`make signoff` or `.ci/run` first), naming its commit, and fails if a result that it needs is missing |

Results of `make` targets land in `build/`, and every target that needs them installs the Python packages of `requirements.txt` first. Tools used: ngspice 45 with XSPICE and its Icarus co-simulation (`d_cosim`), Icarus Verilog 13, KLayout 0.30 with the kit's PCells, OpenROAD-flow-scripts under `FLOW_HOME` (platform ihp-sg13g2), the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3.11 with numpy, scipy, spicelib, pytest and matplotlib.

## Blocks

| file | block | supply current at tt | plan |
|---|---|---|---|
| `circuit/lnta.sp` | seven CG and inverter slices, 2:3:2, the CG gate replica and the inverter bias from VBL | 2.78 mA (`bench/lnta_ac.sp`, tt) | 4.0 mA |
| `circuit/clock_rx.sp` | master-clock front end: 100 Ω termination, AC coupling, two tail-free gain stages on 800 Ω rppd loads, and the bus inputs biased by copies of the bus input inverter for a duty cycle near one half (schematic) | in the lo_core figure | 2.0 mA |
| `circuit/lo_core.sp` | clock bus drivers, TSPC preset retimer whose second flop drives SETB, ring of 8 flip-flops, LO inverters, RING divider, overlap monitor, 48-switch mixer (112 unit switches), drawn | 11.87 mA with clock_rx (`bench/startup.sp`, tt, schematic), 13.42 mA extracted | 6 to 12 mA |
| `circuit/tia.sp`, `circuit/ota.sp` | four TIAs, each an ota with R_F = 2.6 kΩ and C_F = 3.06 pF | 1.80 mA each (`bench/tia_ac.sp`, tt) | 2.0 mA each |
| `circuit/combiner.sp` | 7:5:7 network of 500 Ω rppd units into two summing amplifiers | `bench/combiner_ac.sp` in the model bench (datasheet, Power) | 4.0 mA |
| `circuit/bias.sp` | IBIAS mirrors (20 µA sinks), constant-gm reference on a 2 kΩ rppd with its start-up, VDD/4 and VDD/2 references | 34.7 µA in each reference branch, 0.14 mA in the dividers (`bench/bias_op.sp`, tt) | 0.3 mA |
| `circuit/moulin_rx.sp` | top level, rx_ctrl co-simulation, its PRESET driver (RSTN also presets the ring, as the logic's reset does) and the clock park held in reset | | |

lo_core is drawn by `layout/lo_core.py` with the kit's nMOS and pMOS PCells, 219.0 × 154.4 µm (0.0338 mm²). The switch array is two facing rows of 112 units with the phases interleaved 0, 7, 1, 6, 2, 5, 3, 4 and the upper row mirrored, so every phase's centroid sits at the array centre. The eight LO tracks over the array run one common span in the order 0, 2, 5, 7, 3, 1, 6, 4 between two grounded end tracks, so no track lies beside the phase that switches against it, and every gate stub crosses the whole group. The eight LO nets then carry 149.6 to 150.8 fF (the sum of the capacitors on each net in `build/extracted/lo_core.spice` after `make layout extract`), against 96 to 122 fF with tracks of their own length. The eight stages are one cell placed eight times, each flip-flop over its mirrored LO inverter, fed by H-trees for CLK, CLKB and SETB with equal leaves. The ring connections run on metal3 just over the stages, between grounded metal3 lines, and the trees on metal5 above them, so the eight q nets carry equal wire (37.7 to 38.2 fF), and none couples to the q net that switches against it, which matters because 1 fF on one q net moves its LO edges by about 0.2 ps. The clock bus and the retimer sit in a row over the tree roots, and the ring monitor and the overlap detector in a row above. CLK, CLKB, SETB and SET carry 111, 110, 77 and 26 fF. The tap nets are not equal: tap0 and tap1, which feed the RING divider and the overlap detector, carry 35.0 and 15.4 fF against 6.4 to 6.5 fF on the others, and this is what is left of the nominal edge error at the slow corners (`doc/failures.md`). The eight LO routes are equal: metal4, 0.8 µm wide, 32.70 µm long, 4 + 4 Via3, 8.10 Ω end to end (metal4 at 0.088 Ω/sq and 9 Ω a Via3). The part from each driver's track to its switch track, as `make layout` prints it, runs from 6.44 Ω (LO4) to 8.01 Ω (LO0), about 0.24 ps of spread with 150 fF of load, which the capacitance-only extraction does not simulate. `doc/lo_core_layout.png` shows the cell.

![lo_core layout](doc/lo_core_layout.png)

## Simulation cost

Every deck runs ngspice on one thread with fixed seeds and saves only the nodes that it reads. The whole-receiver decks use reltol 1e-3, trtol 20 and a 20 ps step cap. Against reltol 1e-4, trtol 7 and a 4 ps cap, one whole channel run at tt (this receiver, before the tuning window moved) gave the same gain (31.384 against 31.387 dB on I), blocker loss (within 0.002 dB) and power (26.749 against 26.743 mW) in 1020 instead of 2447 CPU-seconds. Its HRR figures came out up to 6.2 dB lower (I HRR3 73.9 against 77.9 dB, Q HRR5 74.7 against ≥ 80.8 dB), and its window-A floor lay at −93.8 against −95.6 dBc. The harmonic residuals sit only 12 to 20 dB above the floor, so the cheaper setting's HRR figures carry a numerical error of a few dB. That is small against the margin of every HRR row without mismatch (55 dB against 70 dB or more), but of the order of the margin of the mismatch samples, which `signoff/pending` says where it matters. Moving the slower setting's cap from 4 to 3.8 ps moved every figure by at most 0.024 dB, so it is the reference. Trapezoidal integration at the cheaper tolerances cost 779 CPU-seconds and disagreed as much.

The lo_core decks (`signoff/lo_core.toml`) use the same loose tolerances with KLU, and the start-up and overlap decks a 20 ps cap and a smooth master clock without breakpoints. One extracted start-up run at tt then took 47 instead of 153 CPU-seconds with the same good phases, and every figure of the start-up and overlap rows kept its value. The edge deck sets reltol 1e-4 and trtol 7 back and keeps its pulse clock, and gave the same edge figures at tt. The whole-receiver decks keep their pulse clock too: without breakpoints the tt channel run took 800 instead of about 1020 CPU-seconds, but its Q floor rose from −95.7 to −84.4 dBc and Q HRR3 fell by 15 dB (`doc/failures.md`). KLU saved 7 % on the whole receiver and is not used there, because the model's block decks run .noise, which KLU breaks.

`.ci/run` runs the whole receiver with as many jobs as the machine has cores and lo_core with a quarter of that beside it. Minutes a run in the whole CI run of commit 26d3f0a, as wall time with ten jobs on eight cores, which overstates CPU time by up to a quarter (the model and agreement commands print their own CPU time):

| bench | runs | minutes each |
|---|---|---|
| channel (387 ns) | 4 corners | 18.4 to 26.3 |
| agreement (windows A and B, 273 ns, and the model) | 3 samples | 11.8 to 12.2 CPU |
| tuning (177 ns, window from 70 ns) | 2 | 9.0 to 9.7 |
| retime_setup (21 releases of about 4 ns) | 4 | 4.1 to 4.4 |
| model (block .ac and .noise, unit sensitivities, a settling run and 17 clock periods of the extracted core) | 4 corners | 4.3 to 4.5 CPU at tt and ff_cold, up to 5.9 until the edge check stops it at ss_hot and ss_cold |
| ctrl_flow (OpenROAD, slow and fast corners) | 1 | 3.8 |
| startup, schematic (10 ns) | 16 | 0.3 |
| startup, extracted (10 ns) | 16 | 0.9 |
| edges, extracted (about 11 ns) | 4 | 4.1 |
| overlap, extracted (27 ns) | 4 | 2.3 |
| clock_gain, extracted (.ac at 3.83 GHz and 4.2 ns), not yet in a CI run | 4 | 1.0 to 1.5 as single `signoff sim` runs |
| powerup, tia_loop, sum_loop, ctrl_bench | 13 | 1.4 at most |
| faults (16 start-up runs, the model at tt, the testbench, a layout and LVS) | 4 | 3.9 minutes of wall time in all |

The whole `.ci/run` of commit 26d3f0a took 31.8 wall minutes and 206.9 CPU minutes on 8 cores. That of commit 2f6fc37 took 96.3 wall minutes and 545.3 CPU minutes on 8 cores with nothing else on the machine, over the project's aim of 80 minutes, so a 2-core machine would not finish it (ci_cost in `signoff/pending`). The whole-receiver benches simulate the lo_core schematic, because the extracted core makes them about six times slower: 12 ns of the tt channel deck took 496 CPU-seconds with an extracted lo_core (a trial version with a larger control band) against 78 with the schematic. A `make ready` run at tt, outside CI and before the combiner units were halved, took 32 CPU minutes, and READY rose at 739 ns.

## Files

| folder | contents |
|---|---|
| `circuit/` | one subcircuit file a block, and the top level `moulin_rx.sp` with its fixed instance order |
| `bench/` | ngspice testbenches, the sign-off benches, the block benches, the crossed-corner configuration and the generated nodeset |
| `layout/` | `lo_core.py`, the KLayout script that draws lo_core |
| `moulin/` | measurement code: raw-file reader, coherent bins, gain, HRR, edges and their sensitivities, nodeset writer |
| `rtl/` | rx_ctrl in SystemVerilog |
| `signoff/` | sign-off configurations, the copied locked limits and the pending list |
| `tests/` | pytest of the measurement code, the model and the datasheet generator, with their cases, and the planted faults (`tests/faults/`) |
| `doc/` | datasheet (generated by `make datasheet`), design review table, design failure notes, crossed corners, the edge-weight runs and small plots |
| `tb/` | the self-checking rx_ctrl testbench |
| `flow/` | OpenROAD-flow-scripts configuration, SDC and script for rx_ctrl |

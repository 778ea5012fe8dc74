# moulin-rx

moulin-rx is a zero-IF I/Q receive channel for industrial sensor radios in IHP SG13G2. It tunes from 0.30 to 0.45 GHz and rejects the third and fifth LO harmonics by two-stage polyphase harmonic rejection, untrimmed. Seven equal LNTA units grouped 2:3:2 feed eight-phase nMOS current-mode switches, four TIAs turn the eight switch outputs into four differential phases, and a 7:5:7 rppd combiner weights them 5:7:5 into I and Q. The two ratios build 41:29 for the sampled cosine, so their gain errors multiply.

The IP is built from sg13_lv MOS, rppd and cap_cmim on one 1.2 V supply. The LO is made on chip by a one-hot ring of eight dynamic flip-flops clocked by an 8·fLO master clock. A small SystemVerilog controller (rx_ctrl) presets the ring from reset and on every EN rise.

```
        +----------- lnta -----------+      +-------------- lo_core ---------------+
RFIN -->| A: 2 units  CG + inverter  |==A==>| 48 nMOS switches, 2:3:2               |==> IN0..IN7
        | B: 3 units                 |==B==>|  A: slot s -> IN(s-1)                 |
 Ls,Q=10| C: 2 units                 |==C==>|  B: slot s -> IN(s), C: -> IN(s+1)    |
(board) +----------------------------+      |  inverted outputs four slots on       |
CLKP/N --> clock receiver -> CLK/CLKB -> ring of 8 dynamic TG flip-flops -> 8 LO inverters
PRESET --> TSPC retimer -> synchronous preset in every stage         RING = LO0 / 16 -->
                                            +--------------------------------------+
IN(k), IN(k+4) --> tia k (k = 0..3, R_F || C_F, 20 MHz) --> T0..T3
T0..T3 --> combiner: I = 7 T0 + 5 T1 - 5 T3, Q = 7 T2 + 5 T1 + 5 T3 --> IOUTP/N, QOUTP/N
CLKREF, RSTN, EN, RING --> rx_ctrl --> PRESET, READY
```

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 Ω match, DC return through the off-chip source inductor (102 nH at 433.92 MHz) |
| CLKP, CLKN | in | master clock at 8·fLO, differential, AC-coupled on chip, 100 Ω differential termination |
| IOUTP, IOUTN, QOUTP, QOUTN | out | baseband, common mode VDD/2, rated load 1 pF per pin and 20 kΩ differential |
| IBIAS | in | 20 µA into the pin from the chip's reference |
| CLKREF | in | control clock, 27.12 MHz, 1.2 V CMOS |
| RSTN, EN | in | asynchronous reset (active low) and enable, 1.2 V CMOS |
| READY | out | high once the ring has been preset and released |
| VDD, VSS | supply | 1.2 V ± 5 % |

The master clock must run whenever EN is high, because a stopped clock loses the ring's dynamic state.

## Results

All figures below are from transistor-level schematics with estimated wire loads (no block is drawn yet), made by one whole `.ci/run` of this tree (`signoff run signoff/moulin_rx.toml` and `signoff run signoff/lo_core.toml`). A figure written as ≥ is a bound: the harmonic residual lay under the numerical floor of its run, so the floor's level is given. The channel bench could not be simulated at ss_cold, because ngspice finds no operating point for the whole receiver there.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, I and Q (dB) | 28 to 34 | 29.56 | **27.09** | not simulated | 32.15 |
| HRR3 without mismatch, I / Q (dB) | ≥ 55 | 77.7 / ≥ 78.6 | 80.0 / ≥ 78.9 | not simulated | 74.9 / ≥ 79.7 |
| HRR5 without mismatch, I / Q (dB) | ≥ 55 | ≥ 93.4 / ≥ 78.6 | ≥ 89.9 / ≥ 78.9 | not simulated | ≥ 91.6 / ≥ 79.7 |
| wanted-tone loss under a −25 dBm blocker at fLO + 81.36 MHz (dB) | ≤ 1 | 0.010 | 0.024 | not simulated | −0.005 |
| numerical floor of windows A and B (dBc) | ≤ −75 | −78.6 | −78.9 | not simulated | −79.7 |
| supply power, clock circuits included (mW) | ≤ 48 at tt | 24.98 | | | |
| gain at 300 / 450 MHz LO (dB) | 28 to 34 at tt | 30.45 / 29.44 | | | |
| TIA phase margin, differential / common mode (°) | ≥ 45 | 65.3 / 79.4 | 66.4 / 76.8 | 63.6 / 81.1 | 63.6 / 80.5 |
| summing amplifier phase margin, differential / common mode (°) | ≥ 45 | 71.5 / 79.5 | 71.3 / 74.3 | 72.4 / 81.8 | 71.6 / 82.0 |
| divider start-up, good phases at 4 release phases | 8 | 8 | 8 | 8 | 8 |
| preset release steps without one token, 20 steps of 2 ps across the retimer's sampling point | 0 at tt | 0 | | | |
| output common-mode error after power-up (mV) | ≤ 30 | 8.5 | 8.6 | 6.8 | 8.2 |
| HRR3 / HRR5 at fixed mismatch seeds, worse of I and Q (dB) | ≥ 50 | seed 1: 52.6 / 52.1; seeds 2 and 3 not simulated | | | |
| HRR3 and HRR5 in 997 of 1000 seeds, NF (model) | ≥ 50 dB, ≤ 8 dB | model not built | | | |

The ss_hot gain miss comes from the self-biased LNTA inverter, whose gm falls at the slow corner. `signoff/pending` lists every open row with its reason, and every part that is not built yet. The stretch rows (HRR of 60 dB) are met at tt, ss_hot and ff_cold.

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
| `make mismatch HARM=3` | the agreement bench at its fixed mismatch seeds, printing HRR3 (or HRR5) |
| `make test` | pytest of the measurement code |
| `make signoff` | `signoff run` on each configuration |
| `make layout extract`, `make budget`, `make datasheet` | not built yet, and fail with a message |

Results of `make` targets land in `build/`, and every target that needs them installs the Python packages of `requirements.txt` first. Tools used: ngspice 45 with XSPICE and its Icarus co-simulation (`d_cosim`), Icarus Verilog 13, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3.11 with numpy, scipy, spicelib, pytest and matplotlib.

## Blocks

| file | block | supply current at tt | plan |
|---|---|---|---|
| `circuit/lnta.sp` | seven CG and inverter slices, 2:3:2, and the CG gate bias | 2.27 mA (`bench/lnta_ac.sp`, tt) | 4.0 mA |
| `circuit/lo_core.sp` | clock receiver, TSPC preset retimer, ring of 8 flip-flops, LO inverters, RING divider, 48-switch mixer (112 unit switches) | 6.82 mA (`bench/startup.sp`, tt) | 8.0 mA |
| `circuit/tia.sp`, `circuit/ota.sp` | four TIAs, each an ota with R_F = 2.6 kΩ and C_F = 3.06 pF | 1.80 mA each (`bench/tia_ac.sp`, tt) | 2.0 mA each |
| `circuit/combiner.sp` | 7:5:7 network of 2 kΩ rppd units into two summing amplifiers | 4.20 mA (`bench/combiner_ac.sp`, tt) | 4.0 mA |
| `circuit/bias.sp` | IBIAS mirrors (20 µA sinks), VDD/4 and VDD/2 references | 0.14 mA, plus 0.14 mA drawn through its sinks (`bench/bias_op.sp`, tt) | 0.3 mA |
| `circuit/moulin_rx.sp` | top level, rx_ctrl co-simulation and its PRESET driver | 20.8 mA in all (channel run, tt) | 24.3 mA |

## Simulation cost

Every deck runs ngspice on one thread with fixed seeds and saves only the nodes that it reads.

A whole `.ci/run` (pytest and `signoff run` on both configurations) took 39 minutes on 8 cores (148 CPU-minutes). The times below are each run's wall time in that run, with eight runs sharing the machine.

| bench | runs | minutes each | plan |
|---|---|---|---|
| channel (387 ns) | 4 corners | 21 to 38 (tt 29) | 11 |
| tuning (up to 192 ns) | 2 | 10 to 12 | 6 |
| agreement (273 ns) | 3 seeds | 18 | 9 |
| startup (10 ns) | 16 | 0.3 | 0.5 |
| retime_setup (20 runs of about 3 ns) | 1 | 2.4 | |
| powerup, tia_loop, sum_loop | 12 | under 0.5 | |

The channel run is two to three times its planned cost. The whole receiver holds about 510 MOS devices, and the transient needs about 300 time steps per nanosecond to follow the 3.47 GHz clock edges.

## Files

| folder | contents |
|---|---|
| `circuit/` | one subcircuit file a block, and the top level `moulin_rx.sp` with its fixed instance order |
| `bench/` | ngspice testbenches, the sign-off benches and the block benches |
| `moulin/` | measurement code: raw-file reader, coherent bins, gain, HRR, edges, skew and duty |
| `rtl/` | rx_ctrl in SystemVerilog |
| `signoff/` | sign-off configurations, the copied locked limits and the pending list |
| `tests/` | pytest of the measurement code, with its cases |
| `doc/` | design review table and design failure notes |

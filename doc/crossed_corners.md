# Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside the sign-off, by `make crossed` (configuration `bench/crossed.toml`, schematics, seed 1). The locked corners are unchanged.

| corner | process | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| sf_cold | slow n, fast p | 1.14 V | −40 °C | typical |
| fs_cold | fast n, slow p | 1.14 V | −40 °C | typical |
| ff_hot_low | ff | 1.14 V | 85 °C | typical |
| ss_cold_passives | ss | 1.14 V | −40 °C | bcs, bcs (the locked ss_cold has wcs, wcs) |
| ff_cold_passives | ff | 1.26 V | −40 °C | bcs, wcs (the locked ff_cold has wcs, bcs) |

## Results

| corner | LNTA S11 (dB) | group A gm at fLO (mS) | LNTA current (mA) | TIA PM, dm / cm (°) | summing PM, dm / cm (°) | power-up cm error (mV) | LNTA start-up error (%) | lo_core good phases |
|---|---|---|---|---|---|---|---|---|
| sf_cold | −26.4 | 13.57 | 2.24 | 63.6 / 79.7 | 71.1 / 80.3 | 7.8 | 0.04 | 8 |
| fs_cold | −27.2 | 13.50 | 2.27 | 63.8 / 79.8 | 71.3 / 80.6 | 6.6 | 0.04 | 8 |
| ff_hot_low | −18.4 | 15.06 | 3.28 | 67.2 / 80.1 | 72.2 / 79.2 | 9.1 | 0.02 | 8 |
| ss_cold_passives | −31.4 | 13.11 | 2.10 | 62.6 / 76.7 | 68.5 / 77.0 | 6.9 | 0.02 | 8 |
| ff_cold_passives | −14.3 | 17.70 | 3.38 | 64.3 / 76.7 | 72.1 / 77.7 | 8.2 | 0.01 | 8 |

The phase margins are the smaller and larger of the differential and common-mode loops. The bias block's common-mode references stay within 0.001 mV of VDD/4 and VDD/2 at every crossing.

The phase margins, currents and start-up errors come from the first `make crossed` run. The lo_core column comes from the startup bench alone, run again at every crossing after clock_rx became two tail-free gain stages with a duty-corrected bus bias (`signoff sim bench/crossed.toml startup -j 2`), and the other benches were not run again. lo_core with clock_rx then drew 9.74 to 12.13 mA across the crossings.

## Failure met

lo_core did not start at ss_cold_passives. Its supply current was 3.2 mA against 7.1 to 8.7 mA at the other crossings, because the clock chain did not toggle: at ss and −40 °C each self-biased stage of clock_rx had a gain near one at 3.47 GHz, and low-resistance rppd took gain from the input pair as well. The second stage went from 3/6 µm to 4/8 µm and the third from 3/6 µm to 5/10 µm, and lo_core now starts at every crossing with 8 good phases. That case is kept in `bench/crossed.toml`.

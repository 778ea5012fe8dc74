Design review
=============

Reviewers who had no part in the plan read it before design work, and a second reading of the plan
and the specification followed. Each finding below was worked as a concrete case by hand
calculation. The last column names the run or test that covers it now, or says that nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - TIA input held at 0.30 V while its output sits at 0.60 V. The AC-coupled switches leave no DC
       in R_F, so both common modes are equal, and a 0.60 V common mode starves the switches and the
       PMOS tail at ss_cold.
     - blocks binding rows
     - TIA input and output at 0.30 V (VCM3 = VDD/4), swing ±0.15 V, summing node 0.39 V, combiner
       output 0.60 V (VCM6 = VDD/2), long-channel input pairs.
     - ``channel`` at every corner (gain, hrr3, hrr5) and ``powerup`` (cm_error_mv). Corners other
       than tt are not met yet and stand in ``signoff/pending``.
   * - 2
     - The HRR mismatch budget counted random edges alone. With 1 ps systematic error, 65 dB of gain
       terms and the worse of I and Q it falls to about 50 dB.
     - blocks binding rows
     - Edge sigma at most 0.3 ps and systematic error at most 0.5 ps at every corner, one combined
       99.7 % point over I and Q, devices sized for the absolute 2 nm length mismatch.
     - ``model`` rows (hrr3_mismatch, hrr5_mismatch) and ``agreement`` (hrr3_seeds, hrr5_seeds). The
       model is not built yet.
   * - 3
     - The model's edge weight A_p is wrong for a current-mode mixer: with a gap between phases the
       charge goes to the next phase, so the falling edge sets the boundary with weight A_p − A_p+1.
     - blocks sign-off
     - The model places each boundary where the switch current commutates, from the LO waveforms at
       the switch thresholds. Two channel runs with one LO edge delayed check it.
     - Not covered yet: the model and the delayed-edge runs are not built.
   * - 4
     - Two static flip-flops cannot retime PRESET at 3.47 GHz, so stages release in different cycles
       and the ring keeps two tokens or none.
     - blocks start-up rows
     - A retimer of fast flip-flops under 144 ps at ss_hot, and one synchronous preset gate in every
       stage's data path.
     - ``startup`` (divider_startup, core_startup) at four release phases, and ``retime_setup``
       stepping the retimer's data edge in 2 ps steps (project rows retime_setup and retime_window, at
       tt). The retimer is still slower than 144 ps at ss_hot and stands in ``signoff/pending``.
   * - 5
     - A clock that stops while EN is high, or EN rising before the clock runs, leaves zero or two
       tokens while READY still rises.
     - degrades the design
     - lo_core returns RING (LO0 / 16), rx_ctrl counts RING edges over 16 CLKREF cycles and presets
       again unless it sees one token. The datasheet states that the clock must run while EN is high.
     - Not covered yet: RING exists, but the token check and its bench cases are not built.
   * - 6
     - The CPU budget did not close with separate blocker and tuning transients.
     - blocks CI
     - The blocker is a third window of the channel run, tuning has a one-window bench and powerup
       holds the master clock.
     - The CPU table in the README, from the whole CI run. The channel run takes two to three times
       its planned 11 CPU-minutes (21 to 38 minutes in the whole run).
   * - 7
     - Window B straight after window A takes in the decaying stimulus, and a floor rule tied to the
       residual fails on LO products.
     - blocks HRR validity
     - The stimulus changes 40 ns before each later window. The floor is read in unused bins of
       windows A and B and held 10 dB under the level that the 55 dB limit implies.
     - ``tests/test_channel.py`` (synthetic leak with and without the gap, synthetic floor and bound);
       ``channel`` prints floor_dbc, held by the project row channel_floor (−78.6 dBc at tt).
   * - 8
     - The LNTA noise estimate left out the CG load's noise, which is not cancelled.
     - degrades margin
     - CG load noise current at most a quarter of the CG device's, noise budget 5.5 dB.
     - ``bench/lnta_ac.sp`` prints the LNTA's own noise figure. The nf row needs the model, which is
       not built yet.
   * - 9
     - The agreement runs give the model measured edges, so the model's own mismatch step (kit
       coefficients through sensitivities) is never compared with anything. A model that predicts
       0.3 ps where the circuit has 0.6 ps passes every row while the true 99.7 % point is under 50 dB.
     - blocks binding rows
     - At the three agreement seeds the agreement command will also compare the rms of the 48
       measured random edge errors with the model's predicted sigma, and fail beyond 30 %.
     - Not built yet: listed in ``signoff/pending`` under the model.
   * - 10
     - Capacitance-only extraction hides LO route resistance. A route 60 µm longer than the others
       delays its phase by about 0.9 ps, which by the edge weights costs a 50 dB point.
     - blocks binding rows
     - The eight LO routes are drawn with equal layer, width, length and vias, and route resistances
       calculated from the drawn geometry are added to the lo_core deck that supplies the edge times,
       where the 0.5 ps systematic budget is held.
     - Not built yet: listed in ``signoff/pending`` under the layout.
   * - 11
     - RING is fLO/16, which falls exactly on bin 2 of the fLO/32 grid, where the plan read HRR3,
       and the divider's inner stages toggle at bins 4 and 8, inside the plan's floor bins. A RING
       spur in antiphase can hide a failing HRR3.
     - blocks HRR validity
     - Tones moved to odd bins, where no RING line falls: harmonic tones at 3fLO + 3 bins and
       5fLO + 5 bins, wanted tones at bins 1, 3 and 5, floor from the unused odd bins 7 to 15.
     - ``channel`` and ``agreement`` stimulus; ``tests/test_channel.py``. The channel run prints
       ring_spur_dbc, the largest even-bin level, to show the spur.

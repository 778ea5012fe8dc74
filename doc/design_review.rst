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
     - ``channel`` at every corner (gain, hrr3, hrr5) and ``powerup`` (cm_error_mv), met at every
       corner in the whole CI run (README, Results).
   * - 2
     - The HRR mismatch budget counted random edges alone. With 1 ps systematic error, 65 dB of gain
       terms and the worse of I and Q it falls to about 50 dB.
     - blocks binding rows
     - Edge sigma at most 0.3 ps and systematic error at most 0.5 ps at every corner, one combined
       99.7 % point over I and Q, devices sized for the absolute 2 nm length mismatch.
     - ``model`` rows (hrr3_mismatch, hrr5_mismatch) and ``agreement`` (hrr3_seeds, hrr5_seeds). The
       model gives 48.10 dB (HRR3) at tt with the measured edge spread, so both stand in
       ``signoff/pending`` with edge_sigma.
   * - 3
     - The model's edge weight A_p is wrong for a current-mode mixer: with a gap between phases the
       charge goes to the next phase, so the falling edge sets the boundary with weight A_p − A_p+1.
     - blocks sign-off
     - The model places each boundary where the switch current commutates, from the LO waveforms at
       the switch thresholds. Two channel runs with one LO edge delayed check it.
     - ``model`` bounds each slot at the outgoing fall where a gap is left. Two channel runs with
       LO0 and LO1 loaded by 20 fF (``make edge-weights``, tt, ``doc/edge_weights.md``) disagree
       with it by up to 8.3 dB on Q, so the edge weights are not confirmed (edge_weights in
       ``signoff/pending``).
   * - 4
     - Two static flip-flops cannot retime PRESET at 3.47 GHz, so stages release in different cycles
       and the ring keeps two tokens or none.
     - blocks start-up rows
     - A retimer of fast flip-flops under 144 ps at ss_hot, and one synchronous preset gate in every
       stage's data path.
     - ``startup`` (divider_startup, core_startup) at four release phases, and ``retime_setup``
       stepping the retimer's data edge in 2 ps steps (project rows retime_setup and retime_window, at
       tt). The retimer is still slower than 144 ps at ss_hot and stands in ``signoff/pending``. A
       parked clock bus with a restart sync was tried and not kept (``doc/failures.md``).
   * - 5
     - A clock that stops while EN is high, or EN rising before the clock runs, leaves zero or two
       tokens while READY still rises.
     - degrades the design
     - lo_core returns RING (LO0 / 16), rx_ctrl counts RING edges over 16 CLKREF cycles and presets
       again unless it sees one token. The datasheet states that the clock must run while EN is high.
     - ``ctrl_bench``: clock stops of 0.4, 3 and 50 CLKREF cycles, a clock that starts after EN, no
       clock from reset, and no token, two or three tokens injected or held; a whole-receiver READY
       case at tt (``make ready``).
   * - 6
     - The CPU budget did not close with separate blocker and tuning transients.
     - blocks CI
     - The blocker is a third window of the channel run, tuning has a one-window bench and powerup
       holds the master clock.
     - The CPU table in the README, from the whole CI run. The channel run takes about twice its
       planned 11 CPU-minutes (18.4 to 26.3 wall minutes a corner in the whole run of 26d3f0a), and
       the whole run 207 CPU-minutes, which ``signoff/pending`` keeps open under ci_cost.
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
     - ``model`` (nf_db, with each source's share of the output noise). With 2 kΩ combiner units
       the model gave 8.99 dB at tt, so the plan's TIA and combiner allowances did not hold. With
       500 Ω units it gives 7.94 dB at tt and 7.03 dB at ff_cold, and none at ss_hot and ss_cold,
       where nf stands in ``signoff/pending``.
   * - 9
     - The agreement runs give the model measured edges, so the model's own mismatch step (kit
       coefficients through sensitivities) is never compared with anything. A model that predicts
       0.3 ps where the circuit has 0.6 ps passes every row while the true 99.7 % point is under 50 dB.
     - blocks binding rows
     - At the three agreement seeds the agreement command will also compare the rms of the 48
       measured random edge errors with the model's predicted sigma, and fail beyond 30 %.
     - ``agreement`` prints the ratio of the measured edge variance to the predicted one at each
       seed, and the project row edge_sigma_agreement holds its mean over the three seeds between
       0.49 and 1.69, which is the pooled rms of the 48 edge errors within 30 %.
   * - 10
     - Capacitance-only extraction hides LO route resistance. A route 60 µm longer than the others
       delays its phase by about 0.9 ps, which by the edge weights costs a 50 dB point.
     - blocks binding rows
     - The eight LO routes are drawn with equal layer, width, length and vias, and route resistances
       calculated from the drawn geometry are added to the lo_core deck that supplies the edge times,
       where the 0.5 ps systematic budget is held.
     - The eight routes are drawn equal (metal4, 30.66 µm, 7.87 Ω each, README, Blocks), but the
       part from each driver's track to its switch track runs from 6.21 to 7.78 Ω (printed by
       ``make layout``), about 0.17 ps of spread with 110 fF of LO load. The model's edge deck
       simulates the capacitance-only extraction without them, which ``signoff/pending`` lists
       under the model.
   * - 11
     - RING is fLO/16, which falls exactly on bin 2 of the fLO/32 grid, where the plan read HRR3,
       and the divider's inner stages toggle at bins 4 and 8, inside the plan's floor bins. A RING
       spur in antiphase can hide a failing HRR3.
     - blocks HRR validity
     - Tones moved to odd bins, where no RING line falls: harmonic tones at 3fLO + 3 bins and
       5fLO + 5 bins, wanted tones at bins 1, 3 and 5, floor from the unused odd bins 7 to 15.
     - ``channel`` and ``agreement`` stimulus; ``tests/test_channel.py``. The channel run prints
       ring_spur_dbc, the largest even-bin level, to show the spur.

Review of the first transistor receiver
---------------------------------------

The landed receiver was read again with its netlists, the LO waveforms of ``bench/startup.sp`` at tt
over twelve fixed mismatch seeds, and a whole CI run, and the changed plan was read once more by
hand calculation and random draws of the boundary model. The rows keep the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sixteen LO edges at the switch threshold deviate 1.53 ps rms from their common offsets
       over 12 seeds at tt, against a 0.3 ps budget, so the 99.7 % point of HRR3 is about 45 dB.
     - blocks binding rows
     - The per-phase path (slave transmission gate, flip-flop output inverter, LO inverter,
       switch threshold against LO slope) is sized for at most 0.5 ps at tt and ss_cold before
       lo_core is drawn, from per-device sensitivities and the kit's mismatch coefficients.
     - ``bench/edges.sp`` over 20 seeds at tt and ss_cold (``make edges``), with the predicted
       sigma of the sensitivity step beside it.
   * - R2
     - The whole receiver has no DC operating point at ss_cold or at mismatch samples 2 and 3, and
       loses it at tt with reltol 1e-3.
     - blocks binding rows
     - A defined DC state of the clock chain and ring while PRESET is asserted, stated in the netlist
       or deck with its reason.
     - ``channel``, ``tuning``, ``agreement`` and ``powerup`` at every corner and seed.
   * - R3
     - The self-biased LNTA inverter's gm spans 1.6 to 4.4 mS a unit over the corners, so gain is
       27.09 dB at ss_hot.
     - blocks a binding row
     - Inverter and CG currents from a constant-gm reference on rppd, so that gain follows a
       resistor ratio, 29 to 33 dB at every corner.
     - ``channel`` and ``tuning`` at every corner; ``bench/lnta_ac.sp``.
   * - R4
     - The floor was read in window B too, where a slow drift still settles, and a bound was referred
       to bin 1's wanted gain instead of the harmonic's own bin.
     - blocks HRR validity
     - Floor from window A's unused odd bins alone, bounds referred to the wanted gain at bin 3 or
       5, window B's unused bins printed apart as skirt_b_dbc.
     - ``tests/test_channel.py`` (unequal wanted gains in both orders, a slow drift in window B);
       ``channel`` prints skirt_b_dbc.
   * - R5
     - The four locked release phases give identical LO edges, because the retimer discards the
       asynchronous input, and the 2 ps sweep ran at tt alone.
     - degrades start-up margin
     - The sweep finds each corner's sampling point by bisection over one clock period and crosses
       it in 2 ps steps at every corner.
     - Project rows retime_setup and retime_window at every corner.
   * - R6
     - Drawing the clock receiver inside lo_core would bring its resistors and MIM capacitors into
       the drawn cell, while only the bus drivers set per-stage skew.
     - degrades the layout plan
     - The receiver's front end is its own schematic cell, clock_rx; lo_core holds only MOS.
     - lo_core DRC, LVS and extraction; core_startup on the extracted core.
   * - R7
     - The whole CI took 39 minutes on 8 cores with ss_cold and two seeds failing early.
     - blocks CI
     - The channel run's cost is measured against its floor for a few solver settings and the
       cheapest that holds the floor is kept; CI prints its wall and CPU minutes.
     - ``.ci/run`` output.
   * - R8
     - A systematic edge pattern (even stages 0.5 ps late, odd 0.5 ps early) gives about 57 dB of
       HRR3 and HRR5 with no mismatch.
     - blocks binding rows
     - The nominal edge vector must give HRR3 and HRR5 of at least 66 dB at every corner, and the
       period-2 and period-4 parts of the per-stage delays stay under 0.15 ps.
     - Project rows edge_hrr3, edge_hrr5, edge_period2 and edge_period4 of ``edges`` at every corner,
       on the extracted core once drawn.
   * - R9
     - At the agreement seeds a deck with lo_core alone gives lo_core other mismatch draws than the
       whole receiver, and seed-specific path gains were left out.
     - blocks a binding row
     - The model takes a seed's edges and path gains from decks with the top cell's instance order,
       shown at seed 1 by edges within 0.05 ps of the channel run's.
     - ``agreement`` takes path gains from an .ac of the whole receiver held in preset, against the
       same deck without mismatch, and the seed's LO edges from the channel run's own LO nodes. A
       separate short whole-receiver deck gave the same draws (seed-to-seed edge differences within
       0.25 ps) but moved every edge by up to 1.2 ps with the placement of time points under the
       20 ps step cap, so the 0.05 ps match holds only within one run, where it holds by
       construction.
   * - R10
     - A constant-gm reference has a zero-current state, and no row showed that it leaves it.
     - blocks the start-up requirement
     - A start-up device in the reference; ``powerup`` prints the LNTA supply current at the end of
       the ramp against its operating point.
     - A project row of ``powerup`` at 10 % at every corner.
   * - R11
     - The RING count cannot see two adjacent tokens or seven tokens.
     - degrades the design
     - An overlap monitor in lo_core on phases 0 and 1, taken from the tap inverters, divided like
       RING and brought out as OVERLAP.
     - ``bench/overlap.sp`` (a ring started with an adjacent pair) and ``startup`` (OVERLAP quiet
       after a normal start); ``ctrl_bench`` injects an adjacent pair and a single gap into a running
       ring, and holds each through the preset.
   * - R12
     - With every corner, seed, the model, the faults and the flow, CI needs about 260 CPU-minutes,
       which two cores cannot finish in 120 minutes.
     - blocks CI
     - At most 200 CPU-minutes and no run over 25 minutes, by a robust operating point first and
       then solver, tolerances and stimulus; the READY case a make target.
     - ``.ci/run``, which prints its wall and CPU minutes; ``make ready`` (800 ns at tt, outside CI).

Review of the whole specification as built
------------------------------------------

The landed project was read again after every part of the specification had been built, with the
extracted lo_core netlist, the budget model, a 24 ns whole-receiver transient in three forms of lo_core
and the agreement bench at eight seeds. A second reading of the changed plan followed (R21 to R25).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The drawn core and the model had different mismatch. Magic gives every gate finger its own
       instance and the kit draws the 2 nm length mismatch once per instance, so the extracted core's
       random edge error was 0.55 ps at tt against 1.24 ps on the schematic, while the model drew once
       per schematic device (1.09 ps predicted, 48.1 dB at the 997th seed).
     - blocks binding rows
     - The model bench makes per-device edge sensitivities on the extracted core at its corner and
       draws each device's length once per finger. The datasheet prints beside it the sigma with one
       draw per set of parallel fingers.
     - ``model`` at every corner (edge_sigma_ps, edge_sigma_merged_ps); ``make edges`` over 20 seeds of
       the extracted core at tt, ss_hot and ss_cold against its nominal run, recorded in
       ``moulin/edge_sampled.csv``; pytest of the finger matching.
   * - R14
     - The LO edge passed the slave gate and two inverters on its way to the switches.
     - degrades the mismatch rows
     - One inverter from the slave node where the per-finger sensitivities show that it pays and the
       delay budgets hold.
     - The per-device table of the ``model`` bench and ``make edges``; the outcome is recorded in
       ``doc/failures.md``.
   * - R15
     - The drawn core did not run at ss_hot and ss_cold, clock_rx's stages had a gain near one at
       3.47 GHz there, and no row showed a speed margin.
     - blocks binding rows at two corners
     - clock_rx of two tail-free stages on rppd loads, each with a gain of at least 2 at 3.83 GHz;
       a stronger clock bus; faster ring stages and retimer; shorter drawn clock and set wiring.
     - ``clock_gain`` rows (stage gains, bus swing, edge and skew at 3.83 GHz) and ``core_startup`` at
       every corner of ``signoff/lo_core.toml``; the ``margin`` bench's ``core_margin`` row at
       3.83 GHz.
   * - R16
     - The whole receiver does not simulate the drawn core, and a per-finger extraction makes its
       transient 6.8 times slower.
     - blocks the binding rows' validity
     - A merged form of the extraction in every whole-receiver bench.
     - Not covered yet: the whole-receiver benches still simulate the lo_core schematic
       (``extracted_core`` in ``signoff/pending``).
   * - R17
     - The whole-receiver solver setting carries an HRR error of about −75 dBc at the harmonic bins
       that the floor rule does not see.
     - blocks the seed rows' validity
     - Agreement and edge-weight runs at the reference setting.
     - Not covered yet (``signoff/pending``, model_agreement and edge_weights).
   * - R18
     - NF has no margin: 7.94 dB at tt and no figure at ss_hot, and the model's gain lies 0.96 dB under
       the channel's.
     - blocks a binding row at the hot corner
     - NF at most 7.5 dB at every corner, the model's gain within 0.3 dB of the channel's.
     - ``model`` at every corner prints nf_db and gain_db; the 7.5 dB row and the gain repair are not
       built yet (``signoff/pending``).
   * - R19
     - The model left out the switches' length mismatch, the TIA feedback capacitors and bias, and the
       LO route resistances, and its edge weights were unconfirmed.
     - degrades the model rows
     - Every mismatch term of the drawn core in the draws.
     - The switches' length term is drawn once per finger from a threshold-per-length slope that the
       ``model`` bench simulates at its corner. The TIA capacitors and bias, the route resistances and
       the edge weights stay open (``signoff/pending``).
   * - R20
     - rx_ctrl passes EN through one flop before the state machine.
     - degrades the design
     - A two-flop synchroniser with a testbench case.
     - Not covered yet (``signoff/pending``).
   * - R21
     - The matching levers were chosen from the schematic's shares. With one draw a finger the threshold
       terms dominate and alone give about 0.37 ps at tt and 0.52 ps at the slow corners.
     - blocks the 0.5 ps target at the slow corners
     - Size from the per-finger table at ss_hot and ss_cold; sample tt, ss_hot and ss_cold; scale the
       model's draws up where the sampled sigma exceeds the predicted one.
     - ``make edges`` at three corners and its record, which the ``model`` bench reads (edge_scale).
   * - R22
     - One inverter from the slave node doubles that node's load while the stage already switched 120
       to 154 ps after the clock at ss, and the retimer's budget left out the set buffers.
     - blocks core_startup and the speed row at the slow corners
     - Two budgets at ss_hot and 3.83 GHz, CLK to the slave node settled and CLK to SET released, each
       within 100 ps.
     - ``margin`` bench rows slave_delay and set_delay.
   * - R23
     - More LNTA transconductance cannot lower the NF while its noise is cancelled, and the blocks'
       currents summed to 44.8 mW against the 40 mW cap.
     - blocks the NF margin row at ss_hot
     - The noise budget kept block by block at ss_hot with quieter OTAs and the gain split.
     - Not covered yet (``signoff/pending``, nf).
   * - R24
     - The CPU table did not close: 374 CPU-minutes in 45 minutes needs 8.3 busy cores of 8.
     - breaks the plan's CI time
     - The table rebuilt from per-ns rates, CI within 80 minutes on 8 cores and no run over 50.
     - ``.ci/run``, which prints its wall and CPU minutes; the README's cost table.
   * - R25
     - The edge sensitivities were a committed table made outside CI, so a resized device would leave
       the model on stale figures.
     - blocks the mismatch rows' validity
     - The model bench makes its edge sensitivities at its corner from the netlist that it simulates.
     - ``model`` at every corner (the committed table is gone), and ``agreement``, which computes its
       predicted sigma for the schematic's one draw per device from the same step.
   * - R26
     - At ss_cold half the sampled dies keep no single token after preset, which the model's edge
       draws cannot show.
     - blocks binding rows
     - Start-up from preset over mismatch seeds at every corner.
     - Not covered yet (``signoff/pending``, edge_seeds).

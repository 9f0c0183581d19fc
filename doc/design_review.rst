Design review findings
======================

The findings below come from the design review of the plan, from a second set of cases read from the plan and the specification, from a third review of the plan's changes after the first cells, from two later reviews of the device-table checks and speed figures (fourth) and of the NRC search, the settling windows and the pin capacitance window (fifth), and from the characterisation of the cells. Each row gives the finding, what it changed, and the test or run that covers it. A finding whose part is not built yet says so, and its row stands in ``signoff/pending`` under ``review:`` or ``build:``.

The figures in the plan review's failing cases come from the plan's prototype runs and estimates, which are not in this repository. A figure from this repository names the test or the run that makes it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Critical durations near D_max of nor3_2 pin A sit within 0.2 mV of the asymptote, so a 2 mV table error moves them by far more than 5%.
     - high
     - Twelve heights spaced between the height at D_max and the top of the curve; the flat tail is judged as heights at five fixed durations, and psi holds the whole curve.
     - ``nrc.find_curve`` and the reference deck ``obol_noise/decks/nrc.sp`` find the heights at 2 ns, 1 ns, 0.3 ns, 0.1 ns and 10 ps and the durations at twelve heights strictly inside the span; ``tests/test_nrc.py`` and ``tests/test_nrc_reference.py``. The heights are reported in mV and psi holds the curve: ``signoff run signoff/nrc.toml``, whose ``duration`` row the two noise faults (``tests/faults/eta_wrong_rail.patch`` and ``tests/faults/output_cap_1000.patch``) must fail, and ``reports/nrc_tt_027C.md``.
   * - R2
     - At the variation extremes nor3_2 already fails at 10 ps, and a2111oi_1 at 31 fF does not fail within 1 ns.
     - high
     - psi integrates from D_min to D_max with the height at D_min found by bisection; D_max is 2 ns and the noise loads are 2, 5 and 12 fF.
     - ``nrc.psi`` integrates from 10 ps to 2 ns over every point and gives 0 where nothing fails at 2 ns; ``tests/test_nrc.py`` holds it to a hand calculation and to the closed form of a hyperbolic curve. ``obol-noise nrc`` runs the loads 2, 5 and 12 fF and names every curve on which nothing fails (``reports/nrc_tt_027C.md``).
   * - R3
     - In xor2_1 with B high, pin A acts only through the second stage, so a chained solver saw no movement.
     - high
     - Each stage is solved device by device, so every device sees its own gate.
     - ``obol-noise solver-check`` runs xor2_1 A with B high through both stages, 12 pulses at 2 and 12 fF of both polarities, against ngspice (``reports/solver_tt_027C.md``). The arcs of xor2_1 through both stages: ``tests/test_sensitize.py``.
   * - R4
     - In mux2i_1 the data pins are parallel in both networks, so the rule applied to both at once left no state.
     - high
     - The rule is applied in the network that the input's own device turns on; a rising A0 gives !S&!A1 and a falling A0 gives !S&A1, each in its own timing group.
     - ``tests/test_sensitize.py`` (mux2i_1 states and rule edges).
   * - R5
     - On o21ai_4 pin B1 the output moves 0.2 to 0.3 V past the rail, beyond tables that stopped at the rails.
     - medium
     - Device tables span 0.6 V beyond each rail at the highest VDD and stop the solver with an error when a state leaves them.
     - ``tables.axes`` spans 1.0 V past each rail at 2.016 V, wider than the plan's 0.6 V (finding N3); ``test_axes_reach_past_every_rail`` in ``tests/test_tables.py``. A state that leaves a table stops the solver with the device, its nets, their voltages and the axis: ``tests/test_solver.py``. The table3d playback's log check is not built yet (``build:noise:playback``).
   * - R6
     - nand4_1 pin A's full-height critical duration grows from under 40 ps to about 0.5 ns along the load axis.
     - medium
     - The noise width index starts at the full-height duration of the largest load; narrower pulses go to the NRC files and hyperbolic groups.
     - Not built yet (``review:R6``).
   * - R7
     - A transient that stops with "timestep too small" inside a control loop lets ngspice go on and score a pass.
     - medium
     - Every analysis prints the last point it reached and the job fails when that line is missing or short; decks set ``strict_errorhandling``.
     - ``tests/test_runner.py`` (a short transient and a failed measure fail).
   * - R8
     - Tables swept again keep their file names, so a key of the deck text alone serves stale results.
     - medium
     - The cache key hashes the deck with the contents of every file it includes or names and the ngspice version.
     - ``tests/test_runner.py`` (a changed included file changes the key).
   * - R9
     - A fixed 0.25 ps step makes an NRC take about 5 s.
     - high
     - Compiled adaptive-step kernel, early stop, shared flat top, bisection to 0.25 ps.
     - The compiled adaptive-step kernel with early stop and a restart from a saved state: ``obol_noise/noise/solver.py``, ``tests/test_solver.py``. The bisection to 0.25 ps in at most 40 steps, with both bracket ends simulated: ``obol_noise/noise/bisection.py``, ``tests/test_bisection.py``, run by ``obol-noise solver-check``. The shared flat top: ``nrc.FlatTop``, held to runs from rest in ``tests/test_nrc.py``.
   * - R10
     - ``reset`` after ``alterparam`` reloads the stored deck, which could repay the model load at every point. In the plan's prototype, 28 points took 0.14 s each beyond the load.
     - high
     - None to the cost model. Sources and loads change with ``alter`` inside one deck an arc.
     - Timing decks change sources and loads with ``alter`` (``obol_noise/decks/``). The knob part is not built yet (``review:R10``).
   * - R11
     - Three-axis stage tables at 81 knob sweeps came to 16 core-hours.
     - high
     - Two device tables a condition, 54 in all, and the study split into two issues.
     - Not built yet (``review:R11``).
   * - R12
     - The CI lines added up to 68 minutes on two cores.
     - medium
     - Each CI line is measured on two cores before it enters CI.
     - The timing lines are measured with ``taskset -c 0,1`` (README, section CI), and so are the device-table, solver and NRC lines (205 s, 72 s and 164 s at 2f6de84, the NRC line with its two faults, against the plan's 15 and 6 minutes). The unit tests exceed their 3 minutes (264 s), and the playback line is not built yet (``review:R12``).
   * - R13
     - A single output node was 36% to 47% too fast for nand4_1 pin D.
     - high
     - Pull-up and pull-down networks solved device by device with the inner stack nodes as states.
     - ``obol-noise solver-check`` holds the device-level solver to ngspice on nand4_1 pins A and D, 24 pulses (``reports/solver_tt_027C.md``); CI runs pin D at 2 fF. The stack's rest voltages are within 0.2 mV of ngspice's operating point at 6105c90 and at 5a6644e, and were within 4 mV before the currents were interpolated as asinh (R23) (same report).
   * - R14
     - BSIM4's reported charges leave out about 1.4 fF of overlap and junction charge at the output of nand4_1.
     - high
     - Overlap and junction charges are added to each table and one bias point is checked by AC.
     - ``tables.read_table`` adds both charges. ``obol-noise tables`` holds the gate and bulk rows of every table's capacitances within 2% of AC at the check bias and at a bias between grid lines on every axis, and fails on a miss; the drain and source rows are reported (R24). The figures are in ``reports/tables_tt.md``, and the added charge at nand4_1's output is in ``reports/solver_tt_027C.md``. ``tests/test_tables.py`` holds the gate and bulk rows at 0.99 and 1.01 of the bound, with the table above and below AC, at both biases, and a junction integral by hand.
   * - R15
     - The inner nodes of nand4_1 rest with a 50 to 150 us time constant, so a passing pulse never settles.
     - high
     - A settling window of three delays plus 50 ps, and an early stop once the stage outputs return.
     - The solver and ``obol_noise/decks/pulse.sp`` both end at the pulse's end plus three delays and 50 ps (``pulse.settling_time``), and the solver stops early once its stage outputs return: ``tests/test_solver.py``.
   * - R16
     - ``table3d`` clamps negative drain-source voltages, and every NMOS drain of nand4_1 is on the ground side.
     - medium
     - Playback tables hold both signs, mirrored and checked against ngspice at one bias.
     - Not built yet (``review:R16``).
   * - R17
     - ``reset`` keeps ``alterparam`` but drops ``altermod``, so the Leff axis stayed nominal.
     - medium
     - ``alterparam``, ``reset``, ``altermod`` on every instance, then the analysis, with ``leff`` and ``delvto`` read back.
     - Not built yet (``review:R17``).
   * - R18
     - A device-level kernel needs 0.1 to 0.2 s an NRC.
     - medium
     - Local error control and brackets from neighbouring points; the speed-up is measured by a benchmark.
     - The benchmark of ``obol-noise solver-check --report`` gives the production ratio, which the floor judges, and the kernel figure, both by CPU (R25, R26). In ``reports/solver_tt_027C.md`` the production ratio is 3.8 at b219c5b, with each deck's own settling window and both rest states inside the clocks, and was 5.8 at 5a6644e, short of the 100-times floor (``review:R18``). It was 8.1 at 6105c90 with the same step counts within two Newton iterations, so the shared machine's load moves it by a third. It was 9.0 at 23b3b54: the asinh interpolation of the currents (R23) makes each lookup dearer, with the same step counts. ``obol-noise nrc --report`` times one whole curve, nand4_1 D rising at 2 fF, in the solver with its shared flat tops and in the reference deck, both by CPU, with each tool's integrated steps counted once: 18.1 in ``reports/nrc_tt_027C.md`` at 40e697a (601 against 10880 ms, 18584 against 86009 steps), and 15.4 at 3f15379, also short of the floor.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - o21ai_4 pin B1 falls through 1.5R in the rule's state A1&A2 but through 2R in A1&!A2, so one `when` per arc makes setup optimistic and hides the weaker noise state. B1 of a2111oi_1 has the same gap in its pull-up.
     - high
     - Every side state in which the pin changes the output is a timing group of its own, with all four tables at that state. The rule's states keep their rule edges for noise.
     - ``tests/test_sensitize.py`` (o21ai_4 B1 has three groups, a2111oi_1 B1 three). ``test_every_side_state_of_o21ai_4_b1_is_timed`` in ``tests/test_timing.py`` asserts that B1's fall delay at 0.04 ns and 10 fF is more than 1.2 times longer in A1&!A2 than in A1&A2. The four cells built here have one state an arc. Timing of o21ai_4 and a2111oi_1 and noise for every state are not built yet (``build:cell:o21ai_4``, ``build:cell:a2111oi_1``, ``build:noise:every-side-state``).
   * - 2
     - Noise tables at the ss and ff corners would have only tt curves behind them, and heights at 1.80 V can exceed a 1.60 V supply.
     - high
     - Device tables and NRCs at each Liberty corner's own process, VDD and temperature, with one written noise entry a corner compared with ngspice.
     - Not built yet (``build:noise:corner-tables``).
   * - 3
     - A pin's hyperbolic noise curve has no `when`; fitted to the more tolerant of two NRCs, or passing above points of one, it accepts failing glitches.
     - high
     - Fit the lower envelope of all the pin's NRCs of one polarity, held at or below every point, and test it on a pin with two unequal arcs.
     - Not built yet (``build:noise:hyperbolic-envelope``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With every Boolean-difference state a timing group, a rule that holds a series side input at its controlling value changes no `when` and no table, so no check of the Liberty file can see it.
     - high
     - The rule's state for each arc and input edge is compared with a table read from the netlists, in an own test that the fault runs as its command.
     - ``tests/test_rule_states.py`` against ``tests/cases/rule_states.txt`` (36 groups of the eight cells). ``tests/faults/series_input_controlling.patch`` is the ``[[fault]]`` entry of ``signoff/sc_hd.toml``, and ``test_series_input_fault_is_caught`` applies it to a copy of the package. The NRC bench of ``signoff/nrc.toml`` takes the rule's state for each sample pin that names none (``nrc_check.rule_group``, ``tests/test_nrc_check.py``), and ``reports/nrc_tt_027C.md`` gives the rule's state of every pin and polarity.
   * - R20
     - A CI rebuild of two cells is no library that Yosys, the timed paths or ``signoff`` can use, and ``[[rebuilt]]`` can't compare a file with fewer cells than the committed one.
     - high
     - CI rebuilds inv_1, nand2_1, nand4_1 and xor2_1 (``kit.SAMPLE``) on the committed grids with the midpoint test as a check. The full build also writes ``liberty/obol_sc_hd__tt_025C_1v80_sample.lib``, which ``[[rebuilt]]`` pairs with the CI rebuild. ``signoff``, every timed path, Yosys and the SDF reads judge the committed full library.
     - ``obol-noise liberty --sample`` in ``.ci/run``. ``test_committed_sample_cells_equal_the_full_library`` in ``tests/test_liberty.py``, and the sample tests in ``tests/test_build.py`` (a midpoint at 0.99 and 1.01 of half the bound).
   * - R21
     - A side state outside the rule had no noise group, though o21ai_4 B1 in A1&!A2 holds Y low through one device instead of two.
     - medium
     - Every timing group gets both pulse polarities.
     - ``obol-noise nrc`` finds both polarities of all 33 groups at three loads, and ``reports/nrc_tt_027C.md`` sets each pin's rule state beside the state of the largest psi. o21ai_4 B1 in A1&!A2 falling is a point of the ``signoff/nrc.toml`` bench.
   * - R22
     - A worker with another ngspice would fill the cache under the client's key.
     - medium
     - A worker computes the key from its own ngspice and kit, and the client rejects a result whose key differs. The committed Liberty and reports name the ngspice release.
     - The release in the header: ``Source:`` line of ``liberty/obol_sc_hd__tt_025C_1v80.lib`` and of the report, written by ``build.liberty_file``. The Dask option is not built yet (``review:R22``).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Between the 0.05 V gate lines the interpolated nfet current near threshold misses by up to 28.9% at -40 C, and the one check bias sits in saturation, where it agrees within 0.02%.
     - high
     - Currents and charges checked between grid lines through subthreshold, moderate inversion and forward-biased junctions at every table temperature, and the current interpolated as asinh of the current over a reference current.
     - ``obol-noise tables`` holds the drain and bulk currents on six ngspice ``dc`` scans between grid lines (``obol_noise/noise/table_scans.py``) within 2% or a floor of 45.6 pA, and the terminal charges at one bias off every axis, at -40, 27 and 125 C; a miss fails the command. The currents are interpolated as asinh over a reference current (findings N9 and N10). Worst current 0.772 of its bound (nfet drain current at Vbs 0.8725 V, -40 C), against 44.9 times the bound with the cubic in the current: ``reports/tables_tt.md``. Tests in ``tests/test_table_scans.py`` and ``tests/test_interpolation.py``.
   * - R24
     - The nfet's ``dQs/dVd`` at the check bias is about 1e-5 fF, four decades below its row, and a relative bound judged it a 405% miss, though only the Newton matrix and a step's last update read it.
     - medium
     - The gate is on charges, each within 2% of the charge one grid step moves on its terminal, with the gate and bulk rows still held by AC. The capacitances are reported.
     - ``obol-noise tables`` and ``tests/test_tables.py``. The three ``noise:capacitance`` rows of ``signoff/pending`` left it because the drain and source capacitances no longer gate, not because a bound moved. ``tests/test_capacitance_perturbation.py`` bisects the CI case's four critical durations with every device capacitance of the Newton matrix 1.5 times too large (``tests/cases/capacitances_perturbed.patch``) and against the solver as found, and requires each to move by less than a tenth of its bound. The largest move at 3ad88c7 was 0.008 of the bound (+0.015 ps against 2.00 ps falling at 1.8 V, +0.091 ps against 11.92 ps falling at 1.08 V).
   * - R25
     - ngspice stops a transient at the failure with ``stop when``, but the runner failed every run short of its stop time, and a run that died early would have passed as a stop.
     - medium
     - The deck prints whether each run's stop fired; the runner accepts a short run only then, and only within one largest step after the crossing. The breakpoint is deleted after each run.
     - ``obol_noise/decks/bisect.sp``; ``runner.check_runs`` with ``tests/test_runner.py`` (a run 0.99 and 1.01 ps after its crossing, one before it, and a short run whose stop did not fire).
   * - R26
     - The benchmark timed the solver by wall clock against ngspice from a cached log, with early stops and a reused rest state on the solver's side only, and named no figure for the floor.
     - medium
     - The production ratio, which the floor judges, and the kernel figure, reported only, both by CPU, with ngspice run outside the cache and both tools' step counts.
     - ``solver_check.run_benchmark`` and the Speed section of ``reports/solver_tt_027C.md``; the ratio by hand in ``tests/test_solver_check.py``. ngspice's ``rusage`` times proved to be wall-clock times (finding N8).

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At 10 ps no height up to 1.8 V fails nand4_1 D or xor2_1 A in either tool, so a search that stops on one outcome over the whole range, or a bench that needs every point to fail inside it, would stop every nominal curve. Both tools ending at the same range end was scored as agreement instead, so two curves that fail nowhere passed with a psi error of 0.
     - high
     - A fixed-duration point that passes at VDD has the critical height VDD and counts as agreement; the one-outcome error applies only to duration points at the curve's own heights. A fixed-height point where both tools end at the same range end, and a compared curve that fails nowhere in both tools, stop with an error.
     - ``solver_check.check_range_ends``, called by ``nrc_check.DurationPoint``, ``nrc_check.CurveFigure`` and ``solver_check.DurationFigure``. ``tests/test_nrc_check.py`` (both tools at either end stop, the 10 ps height at VDD in both agrees, a curve that fails nowhere in both stops, ``nrc-bench`` and ``nrc`` exit with 1) and ``tests/test_solver_check.py`` (``solver-check`` exits with 1). The search by prediction that R27 names for the curve is not built yet (``review:R29``).
   * - R28
     - With 2 pF on the output a 4-high NMOS stack moves it by 0.15 to 0.2 V in 2 ns, so the solver fails nowhere at ngspice's heights, and a bench that rejects a one-sided range end would crash instead of failing its row.
     - high
     - A duration search at heights that another curve chose returns the range end it reached. A bench scores a one-sided range end as the least error that the runs show.
     - ``nrc.solver_durations`` (``strict=False``) and ``bisection.reach``; ``test_duration_point_with_one_side_at_a_range_end_takes_the_least_error`` in ``tests/test_nrc_check.py`` in both orders. ``signoff run signoff/nrc.toml`` at 80d99c3: ``output_cap_1000`` fails the ``duration`` row at 989 to 991 of the bound and ``eta_wrong_rail`` at 57 to 124, by value, while the design's worst share is 0.122.
   * - R29
     - A straight line through the longer durations of nand4_1 D rising at 12 fF predicts 2.88 to 3.09 V at 10 ps, above VDD and past the tables' margin.
     - medium
     - Every prediction is clamped into 10 ps to 2 ns and 0.1 VDD to VDD before its first probe.
     - Not built yet: the curve still bisects from its brackets and predicts nothing (``review:R29``).
   * - R30
     - No Liberty file exists at -40 or 125 C or at a study point, yet the bench took every settling window from the 25 C library; ngspice delays at every study point would cost up to 5.6 core-hours, and delays from the solver would let the solver under test set its reference's window.
     - medium
     - Each ngspice deck measures its own arc's delay at its condition, and the solver's run of the same point takes that value. The tables' current floor takes the longest window that any curve uses.
     - ``obol_noise/decks/delay.sp`` in ``nrc.sp`` and ``bisect.sp``; ``reference.read_windows`` recomputes the window from the printed delay and refuses any other (``test_read_reference_recomputes_the_window_from_the_delay``, ``test_read_bisections_recomputes_the_window_from_the_delay``). ``windows.py`` with ``obol_noise/decks/delays.sp`` measures every group's window for the other loads and the floor (``tests/test_windows.py``); ``table_scans.check_window`` stops a curve whose window is longer than the floor's (``tests/test_table_scans.py``). The windows at -40, 27 and 125 C beside the library's are in ``reports/tables_tt.md``. The study's own delay measurement by the solver is not built yet (``build:noise:variation-study``).
   * - R31
     - The last inv_1 of the first timed path is 6 to 12% fast with every window, because of its input waveform, so scoring windows by the receiving stage's delay on the paths' own pin edges would fold that error into the score.
     - medium
     - The window is scored on ngspice quantities over driver and receiver pairs that are not on the timed paths: the driver's delay into the real pin against a capacitor, and its transition error weighted by the receiver's slope of delay against input transition.
     - ``obol-noise pin-window`` scores the four windows over eight pairs in which each cell drives once and receives once, none a pair of either timed path, at an inv_1 with 5 fF, 2 fF and 20 fF, both edges (48 pin edges), and fails unless the library's window scores best; ``tests/test_pin_window.py`` (the score at one point by hand, unequal scores in both orders, a tie and a score just past it, missing and garbled measurements, a pair of a timed path refused). At aafb197 the whole ramp scores 0.81% on average and 4.20% at worst, the first half 1.26% and 7.68%; the library was rebuilt at c0ae7f5 with only its pin capacitances changed. The timed paths moved from -6.38% and -3.93% to -4.30% and -2.86% (first) and from -5.26% and -4.76% to -1.77% and -2.47% (second), ``obol-noise path`` at aafb197.

Sixth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - With side inputs tied, OpenSTA 3.1.0 takes the tied group's delay but propagates the largest transition of the output's groups; the README said it takes the whole group.
     - low
     - The README, ``path_decks`` and the ``path`` report name the delay alone.
     - Documents only.
   * - R33
     - a2111oi_1 rising in 1.26 ns into three o21ai_4 B1 pins timed 12% fast; a 0.04 ns ramp misses their Miller charge.
     - high
     - Charge to 50% of a 0.5 ns ramp, scored best over fast and slow edges.
     - Fanout path; ``obol-noise pin-window``.

First cells
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan's nine points an axis do not reach half the bound everywhere. inv_1's fall delay at a 1.5 ns input grows roughly as the square root of the load, and the refinement of inv_1 A went on adding points past nine on both axes.
     - high
     - An axis holds up to 17 points. No bound was widened.
     - ``reports/timing_tt_025C_1v80.md`` (inv_1 A at 17 by 17, every group's worst midpoint within half the bound). ``test_refinement_adds_nothing_to_a_full_axis`` in ``tests/test_timing.py`` holds the cap.
   * - C2
     - The inner nodes of a stack are held only by leakage, so an input edge that follows another edge in the same transient sees them part-way, and its delay is not the one from rest.
     - high
     - Each input edge of a grid point starts from its own DC operating point.
     - ``test_stacked_edge_starts_from_its_operating_point`` in ``tests/test_timing.py`` (nor3_2 A against a plain deck with one cell for each edge, within 1%).
   * - C3
     - ABC's default ``&nf`` mapper stops with "ABC failed with status B" on a library with no buffer cell, with nand2_1 present too.
     - medium
     - Yosys maps with ABC's classic ``map`` (``synth/map.tcl``).
     - ``tests/test_flows.py`` (the project's Liberty maps, and a library with no inverter and no two-input cell fails).
   * - C4
     - a2111oi_1's output rises through four series PMOS devices, whose inner nodes add charge that the load alone does not predict. At 0.01 ns and 0.5 fF it was still 13.3 mV below the rail, past the 3.6 mV settling limit, at the end of a window scaled by the load.
     - medium
     - A point whose output has not settled runs again with its settling time 4 and then 16 times longer, and a point that is still not settled fails the build. Only the points that did not settle run again, with the same ramp and time step.
     - ``test_unsettled_points_run_again_with_longer_windows`` and ``test_point_unsettled_after_every_retry_fails`` in ``tests/test_timing.py``. In ``obol-noise liberty`` at cc8bb86, 284 points of a2111oi_1 groups at loads from 0.5 to 1.2 fF ran again, and every one settled in the window 4 times longer.
   * - C5
     - The pin capacitance was the input charge over the whole 0.04 ns ramp at 2 fF, and the falling edge started where the rising one had left the cell. With each driven pin of both timed paths driven by the stage before it, at the path's load, 2 fF and 20 fF (48 pin edges), a capacitor of that value gave the driver's delay 2.25% off on average and 6.56% at worst. The charge until the output settled gave 4.95% and 13.04%. On inv_1 A rising these windows give 1.963 and 2.056 fF, where 1.785 to 1.906 fF give the driver's delay.
     - medium
     - The pin capacitance is the charge from the ramp's start to its 50% crossing over half the swing, and each edge starts from its own DC operating point. It gives the driver's delay within 0.84% on average and 5.45% at worst (a2111oi_1 B1 rising into o21ai_4 B1), but the driver's 20% to 80% transition is 5.70% short on average, against 3.41% with the whole ramp. OpenSTA's first stage, which a ramp drives, moved from +3.58% and -3.06% to -0.93% and -0.23% on the first path and from +2.66% and +2.45% to -0.41% and +0.05% on the second. The path totals moved from -4.31% and -2.97% to -6.38% and -3.93%, and from -1.80% and -2.49% to -5.26% and -4.76%. The last stage, inv_1 A at the path's exact 5 fF, stays 6% to 12% fast on the first path and 17% to 20% fast on the second path's falling input with each of the four windows put into a copy of the library, so those errors come from its input waveform and not from a pin capacitance.
     - ``test_inv_1_group_against_the_plain_deck`` and the ``read_pins`` tests in ``tests/test_timing.py``. The first-half window was chosen by the driver's delay alone and biased every timed path fast; R31 moved the library back to the whole ramp, chosen by a receiver-side score off the timed paths. R33 moved it to the first half of a 0.5 ns ramp.

Device tables and solver
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - BSIM4 in ngspice-45 prints a pfet's ``qg``, ``qd``, ``qs`` and ``qb`` already multiplied by -1: ``qg`` is 1.058 fC at Vgs = -1 V and rises as the gate falls. Scaled once more by the table's polarity, the pfet table missed the AC check by 200% on ``dQg/dVb``.
     - high
     - The charges are kept as printed and only the currents are scaled by the polarity.
     - The capacitance check of every pfet table in ``obol-noise tables`` (worst held pfet entry 1.68%, at 125 C).
   * - N2
     - BSIM4's AC capacitances split the channel charge between drain and source differently from the charges that its transient integrates. On the nfet at Vgs 1.0, Vds 0.5 and Vbs -0.3 V, ngspice's own ``qd`` 1 mV either side gives ``dQd/dVs`` = 0.180 fF, its AC analysis 0.201 fF. The gate and bulk rows agree within 1.2%.
     - medium
     - The drain and source rows are compared with ngspice's charges a step either side, with the overlap and the junction capacitance that ngspice gives at the bias, and by AC. Both figures are reported, not held, because these capacitances enter the solver only through its Newton matrix, with a step's last update of at most 1e-3 VDD, and the pseudo time steps of its rest state (R24); the terminal charges are held instead.
     - ``obol-noise tables`` and ``tests/test_tables.py`` (``test_charge_capacitances_by_hand``).
   * - N3
     - A net between two off devices in series is thrown past the rail by its neighbours' gate coupling. In ngspice, xor2_1's first-stage PMOS net ``a_117_297#`` reaches 2.443 V, 0.64 V above a 1.8 V VDD, 30 ps into a full-height rising pulse on A with B high at 2 fF, and left the plan's 0.6 V span.
     - high
     - The tables span 1.0 V past each rail at 2.016 V.
     - xor2_1 A with B high in ``reports/solver_tt_027C.md``.
   * - N4
     - Where a junction is forward biased its current grows about 300 times every 0.2 V, and a cubic over 0.2 V bulk steps gave a bulk current of the wrong sign between grid points.
     - medium
     - The bulk axis takes 0.05 V steps above 0 V.
     - ``test_axes_reach_past_every_rail`` in ``tests/test_tables.py``.
   * - N5
     - ngspice's ``compose`` reads ``-2.7 -2.5`` as one difference, so a list of negative bulk voltages collapsed into one value.
     - medium
     - Negative numbers are written in parentheses.
     - ``test_compose_keeps_negative_numbers_apart`` in ``tests/test_tables.py``.
   * - N6
     - A 1e-12 S conductance across every channel, as a SPICE gmin, moved nand4_1's leakage-held stack nets 7 to 12 mV from ngspice's operating point. ngspice's own gmin sits across the junctions and is already in the table's currents.
     - low
     - The solver adds no conductance; its DC solve steps in pseudo time on the node charges instead.
     - The rest states in ``reports/solver_tt_027C.md`` (within 0.2 mV at 6105c90 and at 5a6644e).
   * - N7
     - ngspice takes a pulse width of 0 as the whole run, so the 10 ps pulse, whose top is 0, held its full height to the end. On nand4_1 D at 2 fF it failed in ngspice's bisection, though a triangle of 1.8 V moves the output by 35 mV.
     - high
     - The decks give the narrowest pulse a top of 1e-16 s.
     - ``obol_noise/decks/bisect.sp`` and ``reference.pulse_job``; ``tests/test_bisect_deck.py``. The solver check's critical durations at full height (``reports/solver_tt_027C.md``).
   * - N8
     - ngspice-45's ``rusage totalcputime`` and ``trantime`` grow while the process waits for a core: with a busy loop on the same core, 200 transients of inv_1 gave a ``trantime`` of 4.79 s against 1.78 s alone, while the process's user time grew by 1.3 s. The benchmark had read ngspice's wall clock as its CPU.
     - medium
     - The clocked decks copy ngspice's own ``/proc`` stat file before and after the pulses, and its user and system time are read from the copies.
     - ``reference.read_clock`` and ``tests/test_bisect_deck.py``.
   * - N9
     - The drain terminal's current holds its junction's. Where the drain junction is forward biased, the current changes sign along the bulk axis, and asinh of the terminal current swings from about +14 to -14 within one grid step. A prototype of that interpolation, a script not kept in this repository, on the 125 C nfet table of 363dfc3, at Vgs 0.025 and Vds 0.275 V, gave -290 nA at Vbs 0.9125 V against ngspice's -0.71 nA.
     - high
     - The table keeps BSIM4's ``ibd`` and ``ibs`` apart (ngspice prints them for either type from the bulk into the junction). The channel current and the rest of the bulk current, each of one sign, take asinh along gate and bulk and stay in amperes along the drain; the junction currents take asinh along all three axes with a reference of 1 pA, about their reverse leakage, so that their sign change falls in the linear part.
     - The ``source_junction_forward`` and ``both_junctions_forward`` scans in ``reports/tables_tt.md``; ``tests/test_interpolation.py`` against a one-axis reference.
   * - N10
     - Below threshold the drain current saturates as 1 - exp(-Vds / Vt), with Vt 20 mV at -40 C, and a cubic over the 0.05 V drain steps misses it. With the same prototype, asinh along gate and bulk on the tables of 363dfc3, a gate scan at Vds 0.025 V and Vbs -1.35 V missed by 7% to 18% at the three temperatures. The inner devices of a stack rest at such drain-source voltages.
     - high
     - The drain axis takes 12.5 mV steps from 0 to 0.1 V, from a second ``dc`` sweep in the table deck.
     - The ``threshold_low_drain`` and ``drain_*`` scans in ``reports/tables_tt.md``; ``test_axes_reach_past_every_rail`` in ``tests/test_tables.py``.
   * - N11
     - A step that lands on a pulse corner may stretch by a thousandth to avoid a sliver, and a step longer than 1 ps that ends near the failure level is retaken at 1 ps. A 1 ps step stretched onto a corner was retaken, stretched again and never accepted: nand4_1 B falling at 5 fF, 1.0642 V and 300 ps stopped after 500 rejected steps at 319 ps. In a first solver-only run of all 198 curves at 27 C, a script on the solver of 24e1f74 that is not kept, 15 curves stopped so and one more as in N12.
     - medium
     - A step stretched onto a break counts as short (``solver.SLIVER``).
     - ``test_pulses_near_a_corner_or_a_swap_end`` in ``tests/test_solver.py``, which fails on the solver of 24e1f74.
   * - N12
     - A first Newton update of at most 1e-3 VDD was accepted on the grounds that the device curves bend little. Where a device's drain and source swap, the charge partition makes the node capacitance jump, from 2.4 to 1.4 fF at xor2_1's ``a_285_297#`` as it crosses VDD. The predictor then alternated sides, each first update was accepted 0.38 mV off, and the error control shrank the step to 4 fs: xor2_1 A with B low, rising at 2 fF and 0.794 V, ran out of its 20000 steps at 71 ps.
     - medium
     - A first update across a drain-source swap is iterated on (``solver._swaps``).
     - ``test_pulses_near_a_corner_or_a_swap_end`` in ``tests/test_solver.py``; the 198 curves of ``reports/nrc_tt_027C.md``.
   * - N13
     - ngspice-45 stopped with "Timestep too small" at the very end of a transient whose stop lay half a 1 ps maximum step past a whole picosecond: all 41 stops from 2480.5 to 2560.5 ps on a2111oi_1, none of the 41 whole ones. The six digits that a control-language variable passes made a2111oi_1 C1's window of 2030 ps and 473.495 ps such a stop.
     - medium
     - Every run's window ends on the next whole picosecond, in the solver and in the decks (``pulse.window_end``).
     - ``test_window_ends_on_the_next_whole_picosecond`` in ``tests/test_bisect_deck.py``; the reference curves of ``reports/nrc_tt_027C.md``.

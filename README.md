# obol-noise

obol-noise characterises sky130_fd_sc_hd combinational cells from the kit's transistor netlists. It derives each cell's function, its arcs and the side states that sensitise them, runs the cell in ngspice with the kit's device models, and writes a Liberty timing view with conditional arcs and NLDM delay and transition tables. For glitch sign-off it sweeps device current and charge tables in ngspice, drives each cell device by device from them in its own transient noise solver, and finds each timing group's noise rejection curves (NRCs) and its susceptibility psi, held to ngspice's own bisection. The Liberty noise groups, the variation study and the other corners come in later releases, and everything not built yet stands in `signoff/pending`.

Every table, capacitance and limit in the written Liberty comes from the project's own ngspice runs. Only the header values (units, thresholds, slew derate, driver waveform, voltage map and operating conditions) are read from the kit's Liberty file of the same corner, and the cell area from the SIZE in the kit's LEF.

## Install

You need Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Install the package and its test tools with:

```
pip install -e ".[test]"
```

## Source layout

The package follows the two halves of the method, with the ground they share beside them.

| Folder | Modules |
|---|---|
| `obol_noise/` | the command line (`cli`), kit paths (`kit`), netlist reading, cell functions and stages (`netlist`, `model`, `logic`, `stages`), sensitising states (`sensitize`), SPICE deck fields (`spice`), the ngspice runner and run cache with the source revision (`runner`), and the open items (`pending`) |
| `obol_noise/timing/` | cell characterisation (`characterise`), Liberty reading and writing (`liberty`, `build`), the timed paths by step (`path_decks` for the chains and their ngspice decks, `path_sta` for the OpenSTA runs, `path_report` for the comparison and its report), the Yosys and OpenSTA flows (`flows`) and the pin capacitance window (`pin_window`) |
| `obol_noise/noise/` | device tables (`tables`), their interpolation (`interpolation`), their current scans and floor (`table_scans`) and the checks above both (`table_checks`), pulses (`pulse`), the arcs' settling windows from ngspice's delay decks (`windows`), the solver (`solver`), bisection (`bisection`), NRCs (`nrc`), the ngspice references (`reference`, `nrc_reference`) and the checks against them (`solver_check`, `nrc_check`) |
| `obol_noise/decks/` | the SPICE deck templates of both halves |

## Characterise

Write the Liberty file of every cell at tt_025C_1v80 with:

```
obol-noise liberty
```

It writes `build/lib/obol_sc_hd__tt_025C_1v80.lib`, the CI sample `build/lib/obol_sc_hd__tt_025C_1v80_sample.lib` and a short report beside the library (`.md`), and prints a line for each finished ngspice job. The report gives each timing group's grid, its worst midpoint error, and the ngspice transients and CPU time that the group took, and for the whole run its jobs, transients, CPU and wall time. Runs are cached under `build/runs/` by a hash of the deck, every file it includes or names, and the ngspice version, so an interrupted run resumes where it stopped and a changed model is never served stale. The Liberty header and the report name the source revision and the ngspice release that made them, so you must build from a git checkout, and a revision marked "with local changes" was built from a tree that differed from it. The committed copies are `liberty/obol_sc_hd__tt_025C_1v80.lib`, `liberty/obol_sc_hd__tt_025C_1v80_sample.lib` and `reports/timing_tt_025C_1v80.md`.

The pool runs one ngspice job on each core that the process may use, so `taskset -c 0,1` gives two workers. A cell whose timing group still misses its bound after refinement is left out of the file, and the command then exits with 1 unless `signoff/pending` holds the cell's row, `sc_hd:liberty:sky130_fd_sc_hd__CELL/CORNER/present`, with the measured error that the command prints (for example "1.25 of the bound").

The CI sample is inv_1, nand2_1, nand4_1 and xor2_1 (`SAMPLE` in `obol_noise/kit.py`). Inverter and two-input NAND let Yosys map the sample library, nand4_1 is a stack and xor2_1 has two stages. Rebuild it as CI does with:

```
obol-noise liberty --sample
```

It simulates the sample's timing groups on the grids of the committed library, with every midpoint, and adds no point. It writes `build/lib/obol_sc_hd__tt_025C_1v80_sample.lib` and exits with 1 when a midpoint misses half the arc bound on a committed grid. `signoff` holds that file to the committed sample within 1% or 0.5 ps.

| Command | What it does |
|---|---|
| `obol-noise arcs [CELL ...]` | prints the function, timing groups, senses and `when` states of the six cells and both helpers |
| `obol-noise liberty [--corner C] [--cells ...] [--workers N] [--pending F]` | characterises the cells in ngspice, refining each grid, and writes Liberty and the CI sample |
| `obol-noise liberty --sample [--grids F]` | rebuilds the CI sample on the grids of the committed library, or of F |
| `obol-noise path [--liberty F] [--path NAME]` | times two chains of five kit cells, and an a2111oi_1 whose slow rising edge drives three o21ai_4 B1 pins, in OpenSTA and in ngspice, within 10%, checks that OpenSTA takes the delay of the `when` group of each stage's tied side inputs and that the lone stages sum to each chain, and reads the SDF that OpenSTA writes back |
| `obol-noise yosys [--liberty F] [--design NAME]` | maps `synth/equal4.v` and `synth/parity_mux.v` with the Liberty alone and proves each mapped netlist equal to its design in the same Yosys run |
| `obol-noise pin-window [--liberty F]` | scores four spans of each of the first grid's five ramps as the pin capacitance in ngspice, over eight driver and receiver pairs that are not on the timed paths, each with one driven pin and with the driver slowed by copies of it, by the driver's delay and its transition weighted by the receiver's slope from the library, and fails unless the library's window scores best |
| `obol-noise sta-read --liberty F FILE ...` | OpenSTA reads each SDF or SPEF file onto its netlist (the `.v` of the same name beside it) with no error and no warning |
| `obol-noise tables [--temp T ...] [--report F]` | sweeps the device current and charge tables in ngspice at tt and -40, 27 and 125 C, holds each table's gate and bulk capacitances, its terminal charges and its currents between grid lines to ngspice, and fails on a miss; `--report` writes every check's worst figure and the current floor's derivation |
| `obol-noise solver-check [--ci] [--report F]` | bisects critical durations in the solver and in ngspice and compares them, then runs pulses placed from ngspice's durations in both and compares the output's largest deviation and the failure time, and fails on a miss; `--ci` runs nand4_1 D at 2 fF only, `--report` adds the benchmark |
| `obol-noise nrc [--temp T] [--report F]` | finds the NRC and psi of every timing group of the six cells, both pulse polarities and 2, 5 and 12 fF in the solver, every group's curve at 2 fF in ngspice, compares them and times one curve on both sides; fails when a group misses a bound |
| `obol-noise nrc-bench` | the bench that `signoff run signoff/nrc.toml` runs at each corner; it prints `duration_share`, `psi_error_pct` and `height_error_mv` |
| `obol-noise pending` | prints `signoff/pending` and fails when an accuracy check stands on it |

OpenSTA and Yosys read the Liberty files themselves in `signoff`'s `liberty` check, so `sta-read` takes only the files that `signoff` does not judge.

## Cells and arcs

| Cell | Function | Timing groups | Characterised |
|---|---|---|---|
| inv_1 | !A | 1 | tt_025C_1v80 |
| nand2_1 | !(A&B) | 2 | tt_025C_1v80 |
| nand4_1 | !(A&B&C&D) | 4 | tt_025C_1v80 |
| nor3_2 | !(A\|B\|C) | 3 | tt_025C_1v80 |
| a2111oi_1 | !((A1&A2)\|B1\|C1\|D1) | 11 | tt_025C_1v80 |
| mux2i_1 | !(S?A1:A0) | 6 | tt_025C_1v80 |
| o21ai_4 | !((A1\|A2)&B1) | 5 | tt_025C_1v80 |
| xor2_1 | A^B | 4 | tt_025C_1v80 |

Every side state in which a pin changes the output is a timing group of its own, with a full-state `when` and a matching `sdf_cond`, so OpenSTA takes the worst of them on an unconditioned path. Where side inputs are constant, OpenSTA 3.1.0 takes the tied group's delay but propagates the largest transition of all the output's groups, so the next stage, and a path through it, can be timed slow by more than the path bound. A non-unate pin (xor2_1 A and B, mux2i_1 S) has one group for each sense. The states that the series and parallel stack rule gives are marked with their input edges in `obol-noise arcs`, and the noise groups will be measured at those. o21ai_4 B1 and a2111oi_1 B1, C1 and D1 have three states each, of which the rule gives one. mux2i_1 A0 and A1 have two, the rule giving one to a rising and the other to a falling input. `tests/cases/rule_states.txt` holds every group's state and rule edges as read from the netlists, and `tests/test_rule_states.py` holds the code to it.

## Timing method

A delay runs from the input's 50% crossing to the output's 50% crossing, and a transition is the 20% to 80% time times the slew derate, as the kit's header sets them. The input is a straight ramp whose full swing lasts the table's transition divided by 0.6, and the load is a capacitor on the output. Each input edge starts from its own DC operating point, because the inner nodes of a stack and the inner net of a two-stage cell would otherwise keep a preceding edge's level. Each transient ends once the output is expected to have settled, from the point's load. A point whose output is still more than 0.2% of VDD from its rail at the end runs again with its settling time 4 and then 16 times longer, and the build stops when it has still not settled. The deep PMOS stack of a2111oi_1 needs this at small loads.

A pin capacitance is the charge that the input source gives from the start of a 0.5 ns ramp to its 50% crossing, divided by half the swing, with a 2 fF load and the other inputs at the pin's first timing group, for a rising and a falling edge, each from its own DC operating point. A driver's delay ends at that crossing, so this is the charge that delays it. Under a slower edge the receiver's output moves while its input is still ramping and draws its gate-drain (Miller) charge through the pin. Every pin of the eight cells draws more over the first half of a rising edge than of a falling one (`reports/timing_tt_025C_1v80.md`): o21ai_4 B1 takes 8.28 and 6.59 fF, where the whole of a 0.04 ns ramp gave 7.71 and 7.28 fF. `obol-noise pin-window` chooses the span and the ramp on ngspice figures alone. It tries four spans (the first half, 20 to 80%, the whole ramp, and until the output settles) of each of the first grid's five ramps (0.01, 0.04, 0.15, 0.5 and 1.5 ns) over eight driver and receiver pairs that are not on the timed paths, in which each cell drives once and receives once (`PAIRS` in `obol_noise/timing/pin_window.py`). The receiver is loaded by an inv_1 with 5 fF behind it, by 2 fF and by 20 fF, for both edges (48 pin edges). Each pair also runs with its driver slowed by copies of the receiver, each with 2 fF on its output, as many as half the driver's `max_capacitance` holds by the charge of a whole 1.5 ns ramp (16 pin edges). For each window the command drives a capacitor of the window's value, times the copies, in place of the receiver's pins. It adds the driver's delay error to its 20% to 80% transition error times the receiver's slope of delay against input transition, read from `liberty/obol_sc_hd__tt_025C_1v80.lib`, and divides this receiver-side error by the pair's delay. Over the 64 pin edges the first half of the 0.5 ns ramp scores 1.74% on average and 6.67% at worst, the first half of 0.15 ns 1.92% and 14.00%, the first half of 1.5 ns 2.16% and 9.22%, and the whole 0.04 ns ramp 2.32% and 12.11%. On one driven pin the whole 0.04 ns ramp scores best (0.805% against 1.315%), and on the copies the first half of 1.5 ns (2.356% against 3.013%). The command fails unless the library's window scores best on average. With it the driver's delay is 1.90% off and its transition 5.56% off on average (`obol-noise pin-window` at de2e23e; `doc/design_review.rst`, C5, R31 and R33).

`max_capacitance` is the load at which the output transition reaches the header's `default_max_transition` of 1.5 ns, the least over the pin's timing groups and both input edges at 0.01 and 1.5 ns. The first grid has the transitions 0.01, 0.04, 0.15, 0.5 and 1.5 ns and five loads from 0.5 fF to `max_capacitance`, evenly on a log scale. Every interval's midpoint along each axis and at each cell centre is simulated and compared with bilinear interpolation, and the midpoint joins its axis where it misses by more than half the arc bound (2.5% or 1 ps). This repeats until every midpoint passes or no missing interval can be split. An axis holds 17 points at most. `doc/design_review.rst` gives the findings behind these choices.

Yosys maps with ABC's classic `map` command (`synth/map.tcl`), because ABC's default `&nf` mapper stops with "ABC failed with status B" on a library without a buffer cell, and this library has none. `map` derives each pin's delay from the Liberty tables and maps for delay first, so it picks xor2_1 for the parity tree of `synth/parity_mux.v` only where that tree is off the slowest path. The design's 16-input multiplexer makes it so.

## Noise solver

The solver drives every net of a cell that is not a supply or an input: the output, the inner nodes of each stack and the inner net of a two-stage cell. Each device comes from a table of its drain and bulk currents and its four terminal charges against its gate-source, drain-source and bulk-source voltages, and the load is a capacitor on the output. Sweep the tables with:

```
obol-noise tables
```

The eight cells use two devices, `nfet_01v8` at W 0.65 and L 0.15 and `pfet_01v8_hvt` at W 1.0 and L 0.15, so one table of each serves every cell at a condition, and any other device or size stops the solver with its name. A table spans every voltage that a node can reach, 1.0 V past each rail at 1.12 times 1.80 V, with steps of 0.05 V for the gate and drain and 0.1 V for the bulk inside the rails, 0.2 V beyond, 0.05 V where a junction is forward biased, and 12.5 mV for the drain below 0.1 V, where a current below threshold saturates. The solver reads the charges by cubic interpolation, with continuous slopes, and the currents as asinh of the current over a reference current, which follows a current that grows e-fold every 20 to 37 mV near and below threshold. The junction currents (BSIM4's `ibd` and `ibs`) are kept apart from the channel's, because a forward-biased drain junction turns the drain current's sign: they take the asinh along all three axes with a 1 pA reference, and the channel current and the rest of the bulk current take it along the gate and bulk axes with a 1 fA reference and stay in amperes along the drain. BSIM4's charges in ngspice leave out the overlap and junction charge, so the table adds both, from the instance's `cgso`, `cgdo` and `cgbo` and from its `capbd` and `capbs` swept alone and integrated. Each table is held to a second ngspice run of the same device, and the command fails on any miss. The gate and bulk rows of its capacitances, which carry the added terms, must agree with an AC analysis within 2% at two biases: a grid node (Vgs 1.0, Vds 0.5 and Vbs -0.3 V, scaled) and a bias between grid lines on every axis (Vgs 1.025, Vds 0.525 and Vbs -0.25 V), where the capacitances are the interpolation's slopes. Each terminal's intrinsic charge must agree with ngspice's `qg`, `qd`, `qs` and `qb` within 2% of the charge that one grid step moves on that terminal, at both biases, read through the solver's interpolation. The drain and bulk currents, read the same way, must agree with ngspice `dc` scans between grid lines through subthreshold, moderate inversion and forward-biased junctions (`SCANS` in `obol_noise/noise/table_scans.py`) within 2%, or within a floor current where that is larger. The floor is C_min x 1 mV / T_max, below which no node moves by 1 mV in the longest window that the solver integrates. C_min is the smallest own capacitance of a drain or source terminal of either device within the rails, and T_max is the end of a 2 ns pulse plus the longest settling window that any curve uses at the table's temperature: three times the largest delay that ngspice measures there at 1.80 V, over every timing group of the eight cells, both pulse polarities and 2, 5 and 12 fF, plus 50 ps. A curve whose window is longer stops with an error. `obol-noise tables --report F` writes the floor's derivation, the measured settling windows beside those that the 25 C library's delays give, each scan's worst points, the held capacitances and charges and the reported ones to F, also when a check misses. `reports/tables_tt.md` is that report for the three temperatures. The drain and source capacitances enter the solver only through its Newton matrix, which also carries a step's last update of at most 1e-3 VDD into its charges, and through the pseudo time steps of its rest state, so they are printed and not held. Tables are cached under `build/tables/` by the hash of their deck, models and ngspice version, and never committed.

A noise pulse leaves the input's held rail by a height H along a 10 ps edge, stays there, and returns along a second 10 ps edge, and its duration is measured at half height. The side inputs sit at the timing group's `when` state. The cell fails when its output reaches (1 - 0.25) VDD from a high rest or 0.25 VDD from a low one, within the pulse and a window of three times the arc's delay at that load plus 50 ps. The delay is measured in ngspice at the run's own condition, with a full-swing 10 ps edge from the input's rest rail, from the input's 50% to the output's, by the reference deck itself or by a delay deck of the same lines (`obol_noise/decks/delay.sp`). The solver integrates the nodal charge equations with variable-step BDF2 and Newton in a Numba kernel, with steps of at most 1 ps on the edges and near the failure level, and it stops at a failure, at the window's end, or once every stage output has moved back toward rest for 20 steps.

`obol-noise solver-check` first bisects each case's critical duration at full height and at 0.6 VDD (1.08 V, between the tables' gate lines), from 10 ps to 2 ns down to 0.25 ps in at most 40 halvings, with both bracket ends simulated. ngspice bisects the same durations in its own control language (`obol_noise/decks/bisect.sp`), with its own failure test, and stops each pulse once the output reaches the failure level. Each such run prints whether its stop fired, and the runner accepts a run that ends short of its window only then, and only within one 1 ps step after the crossing. The solver's critical durations must agree with ngspice's within 5% or 2 ps, whichever is larger. A bisection that ends at an end of the range counts as that end, so the error is the least that the runs show. Where both tools end at the same range end (no failure by 2 ns, or a failure already at 10 ps), the command stops with an error that names the case. The command then runs five pulses of each case in the solver and in ngspice (`obol_noise/decks/pulse.sp`): one at full height and three times ngspice's full-height duration, which fails early, and one at 0.97 and one at 1.03 of each of ngspice's durations. The largest deviation of the output from rest must agree within 2% of VDD, both tools must agree on whether the pulse fails, and the failure times must agree within 5% or 2 ps. Any miss fails the command.

With `--report` the command also writes `reports/solver_tt_027C.md` with a benchmark of two figures, both by CPU time: the solver's by the process clock, ngspice's from its own `/proc` stat file, which the deck copies before and after the pulses, because ngspice's `rusage` times grow while it waits for a core. The production ratio, which the plan's floor of 100 judges, runs the two bisections of nand4_1 D at 2 fF as the NRC will run them: ngspice's deck with its stop, and the solver stopping each pulse at its failure or once settled, from one rest state. The kernel figure runs the same pulses as a fixed list, each to the end of its window from a rest state solved anew, in both tools, and is reported only. ngspice runs anew for both, outside the cache, and the report gives both tools' step counts and the costs kept apart: ngspice's start and model loading, and Numba's compilation. Both tools solve the rest states that their pulses start from inside the clock.

Numba keeps the compiled kernels in `NUMBA_CACHE_DIR` when you set it, and otherwise in `obol-noise` under `$XDG_CACHE_HOME` or `~/.cache`, in a folder named by a digest of the kernel sources. The import stops with an error when that folder can't be written.

## Noise rejection curves

An NRC of a timing group holds, for one pulse polarity, load and condition, the pulses that just fail the cell. You get two kinds of point:

| Point | Found by | Bracket |
|---|---|---|
| critical height at 2 ns, 1 ns, 0.3 ns, 0.1 ns and 10 ps, in that order | bisection on height to 0.25 mV | from the last passing height (0.1 VDD for the first) to VDD |
| critical duration at twelve heights, from the top down | bisection on duration to 0.25 ps | from the last passing duration (10 ps for the first) to 2 ns |

The twelve heights are spaced evenly inside the span from the height at 2 ns to the lower of VDD and the height at 10 ps, endpoints left out, because those two are already height points. A duration at which no height up to VDD fails has the critical height VDD. A curve on which nothing fails at 2 ns has no duration points and psi 0. Every bisection simulates both ends of its bracket first, halves at most 40 times, and stops with an error when a bracket of the curve's own heights gives one outcome at both ends. The solver keeps the state at the end of each height's flat top and starts the next duration of that height from the latest saved state before its own top ends (`nrc.FlatTop`), so a bisection step integrates only its falling edge and window.

psi is the area between VDD and the curve from 10 ps to 2 ns in V ns, by the trapezoidal rule over all its points sorted by duration.

The reference is one ngspice deck a curve (`obol_noise/decks/nrc.sp`) that runs the same bisections in ngspice's control language, in the same order, with its own failure test and its own twelve heights from its own height points. `nrc_reference.read_reference` replays the deck's runs through the same bisection code and fails on any run that the replay does not ask for, on a missing or garbled value, on runs left over, and on a printed window, or any run's stop, that differs from the window that its printed delay gives. The solver then bisects its durations again at ngspice's heights, so that both tools' durations are compared at one height.

| Figure | Bound | Where a point counts |
|---|---|---|
| critical duration | 5% of ngspice's or 2 ps, whichever is larger | heights more than 0.25 mV from every 0.05 V gate line of the tables, for the input level and its distance from VDD |
| critical height at the five durations | none, reported in mV | every curve |
| psi | 5% of ngspice's | every curve |

Where one tool's bisection ends with no failure by 2 ns or with a failure already at its low end, its duration is taken as that bracket end, so the error printed is the least that the runs show. Where both tools end at the same range end at a fixed height (the bench's single points at 1.08 V), or neither fails anywhere by 2 ns on a compared curve, the command stops with an error that names the case. A fault that both decks share, such as a side input that blocks the pin, gives exactly that. A height at 10 ps that passes at VDD in both tools is VDD in both, and counts as agreement. Every run ends at the pulse's end plus the settling window, rounded up to the next whole picosecond in both tools (`pulse.window_end`), because ngspice-45 stopped with "Timestep too small" at stops half a picosecond past a whole one.

`signoff run signoff/nrc.toml` holds the solver to ngspice at tt and 1.80 V at -40, 27 and 125 C. Its bench, `obol-noise nrc-bench`, runs whole curves of nand4_1 D and of xor2_1 A with B high, both polarities, and one critical duration at 1.08 V (0.6 VDD) of o21ai_4 B1 in A1&!A2 falling, mux2i_1 A0 rising, nor3_2 A falling and a2111oi_1 D1 rising, all at 2 fF (`WHOLE` and `SINGLE` in `obol_noise/noise/nrc_check.py`). Where the sample names no side state, it takes the state that the stack rule gives for the pulse's leading edge. The bench reads signoff's header and netlist and pastes their text into its decks, so the run cache is keyed by their contents, and it takes the device tables of its corner's temperature from `build/tables/`. Each deck measures its arc's delay at its own temperature, and the solver's run of the same point takes the window that the deck prints. The spec rows `duration` (worst share of the bound, at most 1) and `psi` (worst error, at most 5%) hold the figures. Two faults are planted in copies of the project, and each must fail the `duration` row:

| Fault | Patch |
|---|---|
| the solver's failure test measured from the other rail | `tests/faults/eta_wrong_rail.patch` |
| the solver's output node with 1000 times its load | `tests/faults/output_cap_1000.patch` |

Write the full report at 27 C with:

```
obol-noise nrc --report reports/nrc_tt_027C.md
```

It finds 198 curves in the solver (33 groups, both polarities, three loads) and 66 in ngspice at 2 fF, and writes psi for each, the stack rule's state of each pin and polarity against the state of the largest psi, every group's comparison at 2 fF with its worst point, and the speed benchmark. The curves' points go to `build/nrc/curves_tt_<T>C.csv` and the compared points to `build/nrc/compared_tt_<T>C.csv`. A group that misses a bound is left out of the psi table and of both files, at every load of that polarity. It is named in the report, and the command exits with 1.

## Results at tt_025C_1v80

The kit median and the worst arc come from `signoff run signoff/sc_hd.toml` at de2e23e, and the grids and the midpoint errors from the committed report `reports/timing_tt_025C_1v80.md`. Every other row names its own run. `signoff`, the timed paths, the SDF reads and the first Yosys mapping judged the committed `liberty/obol_sc_hd__tt_025C_1v80.lib`.

| Figure | Bound | Value | Run |
|---|---|---|---|
| kit median error, plain netlists | 25% | 13.25% of 26472 entries | `signoff run signoff/sc_hd.toml` at de2e23e, `reference` |
| kit median error of each cell, from `signoff`'s `models/reference.tt_025C_1v80.csv` | none of its own | inv_1 10.52%, nand2_1 6.35%, nand4_1 8.16%, nor3_2 9.50%, a2111oi_1 20.73%, mux2i_1 8.49%, o21ai_4 18.45%, xor2_1 9.72% | the same run |
| worst arc error | 5% or 2 ps | 0.45 of the bound, a2111oi_1 D1 when !A1&A2&!B1&!C1, fall slew between grid points (19.71 ps against 18.80 ps in ngspice) | `signoff run signoff/sc_hd.toml` at de2e23e, `arcs`, 288 delay and slew items |
| first timed path inv_1, nand4_1 A, nor3_2 A, nand2_1 A, inv_1, OpenSTA against ngspice | 10% | rising input -2.58% (0.1823 against 0.1871 ns), falling input -1.99% (0.3332 against 0.3399 ns); worst stage the last inv_1 on the rising input, -9.24% | `obol-noise path` at de2e23e |
| second timed path xor2_1 A, mux2i_1 S, a2111oi_1 B1, o21ai_4 B1, inv_1, OpenSTA against ngspice | 10% | rising input +0.49% (0.7108 against 0.7074 ns), falling input -1.12% (0.4103 against 0.4149 ns); worst stage the last inv_1 on the falling input, -18.66% | `obol-noise path` at de2e23e |
| fanout timed path a2111oi_1 A1 into 5 fF and three o21ai_4 B1 pins, one at each of B1's states, each with 2 fF, OpenSTA against ngspice | 10% | rising input -0.06% (0.1826 against 0.1827 ns), falling input, whose output rises in 1.26 ns, -7.74% (1.0946 against 1.1864 ns) | `obol-noise path` at de2e23e |
| lone stages summed against each chain in ngspice | 3% | first path 0.00%, second path -0.02%, fanout path 0.00% | `obol-noise path` at de2e23e |
| grids after refinement, new cells (transitions by loads) | 17 by 17 | a2111oi_1 A1 11x15, A2 9x14, B1 12x16 in each of its three states, C1 13x16, 13x16 and 12x16, D1 12x16, 12x16 and 13x16; mux2i_1 A0 and A1 12x15 and 14x16, S 11x15 and 7x7; o21ai_4 A1 12x16, A2 13x16, B1 16x17, 14x16 and 17x17; xor2_1 A 8x8 and 11x15, B 7x8 and 12x15 | `obol-noise liberty` |
| grids after refinement, first cells | 17 by 17 | inv_1 A 17x17; nand2_1 A 15x16, B 13x15; nand4_1 A 12x15, B 12x15, C 12x14, D 11x13; nor3_2 A 13x16, B 14x16, C 15x17 | `obol-noise liberty` |
| worst midpoint error after refinement | half the arc bound | 1.00 of it (rounded), a2111oi_1 C1 when A1&!A2&!B1&!D1, fall_transition at 0.025 ns and 0.5 fF | `obol-noise liberty` |
| worst midpoint of the CI sample on the committed grids | half the arc bound | 0.99 of it, nand4_1 D rise_transition at 0.2375 ns and 12.55 fF | `obol-noise liberty --sample` |
| Yosys mapping of the committed library, from `stat` | library cells only, proved equal | `equal4`: 4 inv_1, 4 nand2_1, 1 nand4_1, 1 nor3_2, 2 xor2_1; `parity_mux`: 24 inv_1, 10 mux2i_1, 13 nand2_1, 1 nand4_1, 1 nor3_2, 4 o21ai_4, 5 xor2_1; both proved equal | `obol-noise yosys` at de2e23e |
| Yosys mapping of the rebuilt sample, from `stat` | library cells only, proved equal | `equal4`: 7 inv_1, 6 nand2_1, 1 nand4_1, 2 xor2_1; `parity_mux`: 17 inv_1, 45 nand2_1, 7 xor2_1; both proved equal | `obol-noise yosys` at de2e23e |
| series-input fault | caught | caught in 5.2 s ("rule state differs") | `signoff run signoff/sc_hd.toml`, `faults` |
| eta on the wrong rail | caught | caught by the failure-level assertion of `test_rc_follows_closed_form`; both faults took 68 s | `signoff run signoff/sc_hd.toml`, `faults`, in the CI run at de54119 |
| full rebuild of the eight cells, 36 timing groups | none | 1411 s wall on six workers, 7339 s of ngspice CPU in 217 jobs and 52141 transients, at 4af9f37, whose pin capacitances took a 1.5 ns ramp; the library at c9cc4d0 took only its pin capacitance decks anew and the rest from that run's cache | `obol-noise liberty` at 4af9f37, whole-run table of the report committed at f543670 |
| solver against ngspice on nand4_1 A and D and xor2_1 A with B high, 2 and 12 fF, both polarities, tt 27 C: 24 critical durations at 1.8 and 1.08 V, and 60 pulses | critical duration 5% or 2 ps; deviation 2% of VDD; failure time 5% or 2 ps | all pass; worst critical-duration error 0.122 of its bound (+0.24 ps against 2.00 ps, nand4_1 D falling at 2 fF and 1.8 V), worst deviation error -0.35% of VDD (nand4_1 A), worst failure-time error 0.071 of its bound (-0.21 ps against 2.98 ps, xor2_1 A); the stack nets' rest states within 0.2 mV of ngspice's operating point | `obol-noise solver-check --report` at b219c5b, `reports/solver_tt_027C.md` |
| device tables of both devices at -40, 27 and 125 C: gate and bulk capacitances by AC and terminal charges, each at the check bias and between grid lines, and drain and bulk currents on six scans between grid lines | 2%; 2% of one step's charge; 2% or the floor of 43.6, 45.7 and 48.1 pA at -40, 27 and 125 C | worst capacitance 1.27% (pfet dQg/dVd between grid lines, 125 C); worst charge 0.009 of its bound (between grid lines); worst current 0.772 of its bound (nfet drain current +1.54% at Vbs 0.8725 V, Vgs 0.025 and Vds 0.275 V, -40 C) | `obol-noise tables --report` at 15b3926, `reports/tables_tt.md` |
| added overlap and junction charge at nand4_1's output over a full swing | none | 1.29 fF against the 2 fF load | `reports/solver_tt_027C.md` |
| critical durations of nand4_1 D at 2 fF, both polarities at 1.8 and 1.08 V, with every device capacitance of the Newton matrix 1.5 times too large, against the solver as found | a tenth of the critical-duration bound | worst 0.008 of the bound (+0.091 ps against 11.92 ps falling at 1.08 V, +0.015 ps against 2.00 ps falling at 1.8 V), 0.004 rising at 1.08 V, no move rising at 1.8 V; 21 to 44% more Newton iterations on the same pulses | `tests/test_capacitance_perturbation.py` at 3ad88c7 |
| solver speed against ngspice by CPU, the two bisections of nand4_1 D rising at 2 fF, 30 pulses on each side | 100 times (the plan's floor), production ratio | production ratio 3.8 (113.6 against 430 ms), kernel figure 11.2 (93.5 against 1050 ms), with each deck's own settling window and both rest states inside the clocks; at 5a6644e 5.8 and 8.7, at 6105c90 8.1 and 11.7 with the same step counts within two Newton iterations, so the shared machine's load moves these figures by a third or more; at 23b3b54, before the currents were interpolated as asinh, 9.0 and 16.8 | `reports/solver_tt_027C.md` at b219c5b |
| NRCs of all 33 timing groups of the six cells, both polarities, 2, 5 and 12 fF, tt 27 C: 198 curves in the solver, the 66 at 2 fF against ngspice's reference deck | critical duration 5% or 2 ps at heights between the gate lines; psi 5% | all 66 within; worst critical duration 0.196 of its bound (o21ai_4 B1 when !A1&A2 rising at 0.838637 V, 73.61 against 72.90 ps); worst psi error -0.02% (o21ai_4 B1 when A1&A2 rising); worst height at a fixed duration -2.29 mV (a2111oi_1 C1 when !A1&A2&!B1&!D1 falling at 100 ps); no curve without a failure by 2 ns | `obol-noise nrc --report` at 40e697a, `reports/nrc_tt_027C.md` |
| the bench of `signoff/nrc.toml`: whole curves of nand4_1 D and xor2_1 A with B high, both polarities, and four single durations at 1.08 V, 2 fF, tt at -40, 27 and 125 C | critical duration 5% or 2 ps at heights between the gate lines; psi 5% | worst critical duration 0.122, 0.122 and 0.121 of its bound (nand4_1 D rising at 1.72 V at -40 and 27 C, 30.65 against 30.41 ps and 37.21 against 36.96 ps; o21ai_4 B1 when A1&!A2 falling at 1.08 V at 125 C, 31.62 against 31.38 ps); worst psi error 0.023%, 0.014% and 0.016%; worst height 0.91, 0.88 and 0.81 mV (nand4_1 D falling at 100 ps); both faults caught, the output load times 1000 at 989 to 991 of the bound and eta on the wrong rail at 57 to 124; the same figures as with the 25 C library's windows at 2f6de84 | `signoff run signoff/nrc.toml` at 80d99c3, with each deck's own settling window |
| whole-curve speed, nand4_1 D rising at 2 fF, the solver's curve against the reference deck's, both by CPU | 100 times (the plan's floor) | 18.1 (601 ms for 271 solver runs and 18584 integrated steps against 10880 ms for 239 ngspice pulses and 86009 steps); two runs at aa1fe71 and b219c5b under other loads gave 11.4 and 15.5 with the same counts | `reports/nrc_tt_027C.md` at 40e697a |

The single stages of a path have no bound of their own, and the last inv_1 of each path is the furthest from the chain.

## Test

Run the tests with:

```
python3 -m pytest -q
```

The tests that need the project's Liberty read the committed file, or the one that `OBOL_LIBERTY` names. Several tests run ngspice and the first solver test compiles the Numba kernels unless they are in the cache. At de54119 the suite took 214 s on two cores with an empty cache, while the suite of d55dab9 took 255 s on two other cores at the same time, and 232 s in CI, where the solver step has filled the cache. The CI run at e1d81fc took 170 s for them.

The files that the tests read are in `tests/cases/` when the project writes them, by hand or with a generator that the file names, and in `tests/fixtures/` when they come from elsewhere, with their source named in their first lines. `tests/fixtures/nrc_header.spice` is the header that `signoff` gives the NRC bench at tt_027C_1v80, with the kit root left for the tests to fill in.

`tests/test_capacitance_perturbation.py` copies the package, applies `tests/cases/capacitances_perturbed.patch`, which stamps every device capacitance into the solver's Newton matrix 1.5 times too large and leaves the device charges and currents alone, and bisects the CI case's four critical durations to 1/64 ps in the copy and in the package as found. Each duration must move by less than a tenth of its bound (5% or 2 ps), and the copy must take other step or Newton iteration counts. The copy compiles its own kernels, so the test took 49 s on two cores at 3ad88c7 on the shared machine, most of it the copy's compilation.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs on the machine. `signoff run signoff/sc_hd.toml` judges the committed Liberty file of the eight cells against fresh ngspice runs and the kit's tables, and holds the rebuilt CI sample to the committed sample within 1% or 0.5 ps. It also plants two faults in copies of the project: the series-input fault (`tests/faults/series_input_controlling.patch`), where `tests/test_rule_states.py` must fail, and eta applied to the wrong rail (`tests/faults/eta_wrong_rail.patch`), where the solver's linear RC test in `tests/test_solver.py` must fail. `signoff run signoff/nrc.toml` runs the NRC bench at -40, 27 and 125 C, holds its figures with the `duration` and `psi` rows, and plants eta on the wrong rail again and the output load times 1000, where the `duration` row must fail (section Noise rejection curves). Only a last line of SIGNOFF PASS is signed off.

## Open items

Everything not met or not built yet stands in `signoff/pending`, one row each, and CI prints it. A row is a key and a reason of three words or more. The first part of a key names a `signoff` configuration (`sc_hd`, `nrc`) or a part of the project, and the second part a check of it. `build:`, `fault:` and `review:` take any item name. No accuracy check may stand on the list, and `obol-noise pending` fails when one does.

| Key | What the row is | May stand on the list |
|---|---|---|
| `sc_hd:liberty` | a cell or corner left out of a Liberty file, as `sc_hd:liberty:sky130_fd_sc_hd__CELL/CORNER/present`, with its measured error | yes |
| `sc_hd:faults` | a planted fault of `signoff/sc_hd.toml` that its test does not catch yet | yes |
| `sc_hd:logic` | `signoff`'s outputs of the Liberty function against ngspice | no |
| `sc_hd:arcs` | `signoff`'s delays and slews against ngspice | no |
| `sc_hd:reference` | `signoff`'s kit median | no |
| `sc_hd:rebuilt` | the rebuilt CI sample against the committed one | no |
| `nrc:spec` | `signoff`'s NRC and psi rows | no |
| `nrc:faults` | a planted fault of `signoff/nrc.toml` that its rows do not catch yet | yes |
| `build:` | a part not built yet | yes |
| `fault:` | a fault not planted yet | yes |
| `review:` | a design-review finding whose test is not built yet | yes |
| `path:` | the timed paths against ngspice | no |
| `noise:nrc` | noise rejection curves against ngspice | no |
| `noise:psi` | psi against ngspice's | no |
| `noise:playback` | the device tables played back in ngspice against the transistor netlist | no |
| `noise:solver` | the solver against ngspice on noise pulses (`obol-noise solver-check`) | no |
| `noise:capacitance` | the device tables' gate and bulk capacitances against ngspice's AC (`obol-noise tables`) | no |
| `noise:charge` | the device tables' intrinsic charges against ngspice's (`obol-noise tables`) | no |
| `noise:current` | the device tables' currents between grid lines against ngspice | no |

A key whose first or second part is not in the table fails as garbled.

## CI

`.ci/run` checks the tools and the kit and installs the package. `obol-noise tables` then sweeps the device tables of both devices at -40, 27 and 125 C, measures every group's settling window at each temperature for the current floor, and holds the tables' capacitances, charges and currents to ngspice. `obol-noise solver-check --ci` takes the 27 C tables from that step's cache, bisects the critical durations of nand4_1 pin D at 2 fF, both pulse polarities, at 1.8 and 1.08 V in the solver and in ngspice, runs the pulses placed from ngspice's durations in both, and fails on any miss. It runs before the unit tests, so its compile of the Numba kernels serves them from the cache. The unit tests follow. `signoff run signoff/nrc.toml` then runs the NRC bench at -40, 27 and 125 C on the tables of the first step and plants both noise faults. CI then rebuilds the CI sample on the committed grids with `obol-noise liberty --sample`, which fails when a midpoint misses half the bound. The timed paths, the Yosys mapping with its proofs and the OpenSTA reads of every path's SDF run on the committed full library, and Yosys also maps the rebuilt sample. The timed paths step alone holds OpenSTA's paths to the ngspice chains, and the unit tests run OpenSTA's side only. Then `signoff run signoff/sc_hd.toml` judges the committed library, holds the rebuilt sample to the committed sample and plants both faults. Last comes the printout of `signoff/pending`. CI fails when any step fails, when `signoff` exits with an error, or when an accuracy check stands on the pending list. It prints the time of the timing part, from the sample rebuild to `signoff`.

The step times below were measured with `taskset -c 0,1 bash .ci/run` on a clean clone at revision 85c496d, with an empty HOME, on the shared machine while other runs used its other cores.

| Step | Time on two cores |
|---|---|
| install | 8 s |
| device tables at -40, 27 and 125 C with their current scans and 24 delay decks (20.5 s of ngspice CPU), Numba's compile included | 183 s |
| the solver against ngspice on nand4_1 D, tables from the step before | 62 s |
| unit tests, kernels from Numba's cache, with the capacitance perturbation test's own compile | 320 s |
| `signoff run signoff/nrc.toml`: the bench at three temperatures (109 s) and both faults (88 s) | 198 s |
| rebuild of the CI sample on the committed grids, 11 timing groups | 752 s |
| timed paths, Yosys mappings and proofs, OpenSTA reads of the SDF | 70 s |
| `signoff run signoff/sc_hd.toml`, with both faults | 103 s |
| open items | 0 s |
| timing part, sample rebuild to `signoff` | 925 s |
| whole run | 1696 s |

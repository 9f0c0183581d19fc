# obol-noise

obol-noise characterises sky130_fd_sc_hd combinational cells from the kit's transistor netlists. It derives each cell's function, its arcs and the side states that sensitise them, runs the cell in ngspice with the kit's device models, and writes a Liberty timing view with conditional arcs and NLDM delay and transition tables. Noise rejection curves and the susceptibility psi for glitch sign-off come in later releases, and everything not built yet stands in `signoff/pending`.

Every table, capacitance and limit in the written Liberty comes from the project's own ngspice runs. Only the header values (units, thresholds, slew derate, driver waveform, voltage map and operating conditions) are read from the kit's Liberty file of the same corner, and the cell area from the SIZE in the kit's LEF.

## Install

You need Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Install the package and its test tools with:

```
pip install -e ".[test]"
```

## Characterise

Write the Liberty file of every cell built so far at tt_025C_1v80 with:

```
obol-noise liberty
```

It writes `build/lib/obol_sc_hd__tt_025C_1v80.lib` and a short report beside it (`.md`) with each timing group's grid and worst midpoint error, and prints a line for each finished ngspice job. Runs are cached under `build/runs/` by a hash of the deck, every file it includes or names, and the ngspice version, so an interrupted run resumes where it stopped and a changed model is never served stale. The committed copy is `liberty/obol_sc_hd__tt_025C_1v80.lib`.

| Command | What it does |
|---|---|
| `obol-noise arcs [CELL ...]` | prints the function, timing groups, senses and `when` states of the six cells and both helpers |
| `obol-noise liberty [--corner C] [--cells ...] [--workers N]` | characterises the cells in ngspice and writes Liberty |
| `obol-noise path [--liberty F]` | times a chain of the four cells in OpenSTA and in ngspice, within 10% |
| `obol-noise yosys [--liberty F]` | maps the design in `synth/` with the Liberty alone |
| `obol-noise sta-read FILE ...` | OpenSTA reads each Liberty and SDF file with no error and no warning |
| `obol-noise pending` | prints `signoff/pending` and fails when an accuracy check stands on it |

## Cells and arcs

| Cell | Function | Characterised |
|---|---|---|
| inv_1 | !A | tt_025C_1v80 |
| nand2_1 | !(A&B) | tt_025C_1v80 |
| nand4_1 | !(A&B&C&D) | tt_025C_1v80 |
| nor3_2 | !(A\|B\|C) | tt_025C_1v80 |
| a2111oi_1, mux2i_1, o21ai_4, xor2_1 | see `obol-noise arcs` | arcs only |

Every side state in which a pin changes the output is a timing group of its own, with a full-state `when` and a matching `sdf_cond`, so OpenSTA takes the worst of them on an unconditioned path. The states that the series and parallel stack rule gives are marked with their input edges in `obol-noise arcs`; the noise groups will be measured at those. For the four cells built so far every pin has one such state, and o21ai_4 B1 and a2111oi_1 B1, C1 and D1 have three each.

## Timing method

A delay runs from the input's 50% crossing to the output's 50% crossing, and a transition is the 20% to 80% time times the slew derate, as the kit's header sets them. The input is a straight ramp whose full swing lasts the table's transition divided by 0.6, and the load is a capacitor on the output. Each input edge starts from its own DC operating point. The inner nodes of a stack are held only by leakage, so an edge that follows another edge closely sees them part-way, and nor3_2's rising output then came out 5% fast (131.8 ps against 139.3 ps at 0.1225 ns and 1.673 fF, in `tests/test_timing.py`).

`max_capacitance` is the load at which the output transition reaches the header's `default_max_transition` of 1.5 ns, the least over the pin's timing groups and both input edges at 0.01 and 1.5 ns. The first grid has the transitions 0.01, 0.04, 0.15, 0.5 and 1.5 ns and five loads from 0.5 fF to `max_capacitance`, evenly on a log scale. Every interval's midpoint along each axis and at each cell centre is simulated and compared with bilinear interpolation, and the midpoint joins its axis where it misses by more than half the arc bound (2.5% or 1 ps). This repeats until every midpoint passes or no missing interval can be split. An axis holds 17 points at most. A group that still misses leaves its cell out of the Liberty file, and the cell goes on the pending list with its error.

An axis of nine points, as first planned, is not enough. For inv_1 at a 1.5 ns input the fall delay grows roughly as the square root of the load, from -63 ps at 0.5 fF to 1017 ps at 141 fF. With `AXIS_LIMIT` at 9 the refinement of inv_1 A ended at 9 by 9 with its worst midpoint at 3.57 times half the bound (cell_fall at 1.5 ns and 3.64 fF). A one-off search for the best nine-point load axis over a scan of 33 loads at five transitions, whose script is not kept in the repository, still left 1.26 times half the bound at the edge midpoints alone. With 17 points an axis every group passes.

Yosys maps with ABC's classic `map` command (`synth/map.tcl`). ABC's default `&nf` mapper crashes ("ABC failed with status B") on a library without a buffer cell, and this library has none.

## Results at tt_025C_1v80

These figures come from `obol-noise liberty` and `signoff run signoff/sc_hd.toml` on the committed Liberty file.

| Figure | Value |
|---|---|
| kit median error (signoff `reference`, plain netlists, at most 25%) | 8.37% of 8328 entries |
| worst arc error in signoff `arcs` | nand4_1 A rise slew between grid points, -1.25% (-2.13 ps), a quarter of the 5% bound |
| timed path inv_1, nand4_1, nor3_2, nand2_1, inv_1 (OpenSTA against ngspice, at most 10%) | rising input -4.31% (0.1790 against 0.1871 ns), falling input -2.97% (0.3298 against 0.3399 ns) |
| grids after refinement (transitions by loads) | inv_1 A 17x17; nand2_1 A 15x16, B 13x15; nand4_1 A 12x15, B 12x15, C 12x14, D 11x13; nor3_2 A 13x16, B 14x16, C 15x17 |
| worst midpoint error after refinement, as a share of half the bound | 0.99 (nand4_1 D rise_transition at 0.2375 ns and 12.55 fF) |
| Yosys mapping of `synth/equal4.v` | 8 inv_1, 10 nand2_1, 1 nand4_1, 1 nor3_2 |

## Test

Run the tests with:

```
python3 -m pytest -q
```

The tests that need the project's Liberty read the committed file, or the one that `OBOL_LIBERTY` names. Several tests run ngspice, so the suite takes a few minutes.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs on the machine. `signoff run signoff/sc_hd.toml` judges the Liberty files against fresh ngspice runs and the kit's tables, and holds the rebuilt file to the committed one within 1% or 0.5 ps. Only a last line of SIGNOFF PASS is signed off. Everything not met or not built yet stands in `signoff/pending`, which CI prints. No accuracy check may stand there, and CI fails when one does.

## CI

`.ci/run` checks the tools and the kit, installs the package, runs the tests, rebuilds the tt Liberty into `build/`, runs the timed path, Yosys and OpenSTA checks, runs `signoff run signoff/sc_hd.toml`, and prints `signoff/pending`. It fails when any step fails, when signoff's last line is neither SIGNOFF PASS nor SIGNOFF OPEN, or when an accuracy check stands on the pending list.

The step times below were measured with `taskset -c 0,1 bash .ci/run` on a clean clone at revision 2452a54, with an empty HOME.

| Step | Time on two cores |
|---|---|
| install | 10 s |
| unit tests | 100 s |
| rebuild tt_025C_1v80, four cells | 795 s |
| timed path, Yosys mapping, OpenSTA reads | 24 s |
| `signoff run signoff/sc_hd.toml` | 7 s |
| open items | 0 s |
| whole run | 936 s |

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

It writes `build/lib/obol_sc_hd__tt_025C_1v80.lib` and a short report beside it (`.md`) with each timing group's grid and worst midpoint error, and prints a line for each finished ngspice job. Runs are cached under `build/runs/` by a hash of the deck, every file it includes or names, and the ngspice version, so an interrupted run resumes where it stopped and a changed model is never served stale. The Liberty header and the report name the source revision and the ngspice release that made them, so you must build from a git checkout, and a revision marked "with local changes" was built from a tree that differed from it. The committed copy is `liberty/obol_sc_hd__tt_025C_1v80.lib`.

The pool runs one ngspice job on each core that the process may use, so `taskset -c 0,1` gives two workers. A cell whose timing group still misses its bound after refinement is left out of the file, and the command then exits with 1 unless `signoff/pending` holds the cell's row, `sc_hd:liberty:sky130_fd_sc_hd__CELL/CORNER/present`, with the measured error that the command prints (for example "1.25 of the bound").

| Command | What it does |
|---|---|
| `obol-noise arcs [CELL ...]` | prints the function, timing groups, senses and `when` states of the six cells and both helpers |
| `obol-noise liberty [--corner C] [--cells ...] [--workers N] [--pending F]` | characterises the cells in ngspice and writes Liberty |
| `obol-noise path [--liberty F]` | times a chain of five kit cells in OpenSTA and in ngspice, within 10%, and reads the SDF that OpenSTA writes back |
| `obol-noise yosys [--liberty F]` | maps `synth/equal4.v` with the Liberty alone and proves the mapped netlist equal to it in the same Yosys run |
| `obol-noise sta-read --liberty F FILE ...` | OpenSTA reads each SDF or SPEF file onto its netlist (the `.v` of the same name beside it) with no error and no warning |
| `obol-noise pending` | prints `signoff/pending` and fails when an accuracy check stands on it |

OpenSTA and Yosys read the Liberty files themselves in `signoff`'s `liberty` check, so `sta-read` takes only the files that `signoff` does not judge.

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

A delay runs from the input's 50% crossing to the output's 50% crossing, and a transition is the 20% to 80% time times the slew derate, as the kit's header sets them. The input is a straight ramp whose full swing lasts the table's transition divided by 0.6, and the load is a capacitor on the output. Each input edge starts from its own DC operating point, because the inner nodes of a stack are held only by leakage and a preceding edge would leave them part-way.

`max_capacitance` is the load at which the output transition reaches the header's `default_max_transition` of 1.5 ns, the least over the pin's timing groups and both input edges at 0.01 and 1.5 ns. The first grid has the transitions 0.01, 0.04, 0.15, 0.5 and 1.5 ns and five loads from 0.5 fF to `max_capacitance`, evenly on a log scale. Every interval's midpoint along each axis and at each cell centre is simulated and compared with bilinear interpolation, and the midpoint joins its axis where it misses by more than half the arc bound (2.5% or 1 ps). This repeats until every midpoint passes or no missing interval can be split. An axis holds 17 points at most. `doc/design_review.rst` gives the findings behind these choices.

Yosys maps with ABC's classic `map` command (`synth/map.tcl`), because ABC's default `&nf` mapper stops with "ABC failed with status B" on a library without a buffer cell, and this library has none.

## Results at tt_025C_1v80

The figures below come from one run of `.ci/run` on a clean clone at revision 04d9c65, pinned with `taskset -c 0,1` and with an empty HOME. Its rebuild, `obol-noise liberty --corner tt_025C_1v80`, wrote a file whose tables equal the committed ones, so every figure holds for `liberty/obol_sc_hd__tt_025C_1v80.lib` too.

| Figure | Bound | Value | Run |
|---|---|---|---|
| kit median error, plain netlists | 25% | 8.37% of 8328 entries, inv_1 furthest at 10.5% | `signoff run signoff/sc_hd.toml`, `reference` |
| worst arc error | 5% or 2 ps | 0.25 of the bound, nand4_1 A rise slew between grid points (168.3 ps against 170.5 ps in ngspice) | `signoff run signoff/sc_hd.toml`, `arcs`, 80 delay and slew items |
| timed path inv_1, nand4_1, nor3_2, nand2_1, inv_1, OpenSTA against ngspice | 10% | rising input -4.31% (0.1790 against 0.1871 ns), falling input -2.97% (0.3298 against 0.3399 ns) | `obol-noise path` |
| grids after refinement (transitions by loads) | 17 by 17 | inv_1 A 17x17; nand2_1 A 15x16, B 13x15; nand4_1 A 12x15, B 12x15, C 12x14, D 11x13; nor3_2 A 13x16, B 14x16, C 15x17 | `obol-noise liberty` |
| worst midpoint error after refinement | half the arc bound | 0.99 of it, nand4_1 D rise_transition at 0.2375 ns and 12.55 fF | `obol-noise liberty` |
| Yosys mapping of `synth/equal4.v`, from `stat` | library cells only, proved equal | 8 inv_1, 10 nand2_1, 1 nand4_1, 1 nor3_2, proved equal | `obol-noise yosys` |

## Test

Run the tests with:

```
python3 -m pytest -q
```

The tests that need the project's Liberty read the committed file, or the one that `OBOL_LIBERTY` names. Several tests run ngspice, so the suite takes a few minutes.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs on the machine. `signoff run signoff/sc_hd.toml` judges the Liberty files that the configuration names against fresh ngspice runs and the kit's tables, and holds the rebuilt file to the committed one within 1% or 0.5 ps. Only a last line of SIGNOFF PASS is signed off.

## Open items

Everything not met or not built yet stands in `signoff/pending`, one row each, and CI prints it. No accuracy check may stand there, and `obol-noise pending` fails when one does. The first part of a key says what the row is.

| Key | What the row is | May stand on the list |
|---|---|---|
| `sc_hd:liberty:sky130_fd_sc_hd__CELL/CORNER/present` | a cell left out of a corner's Liberty file, with its measured error | yes |
| `build:`, `fault:`, `review:` | a part not built, a fault not planted, a review finding whose test is not built | yes |
| `sc_hd:arcs`, `sc_hd:reference`, `nrc:spec` | `signoff`'s delay, slew, kit median, NRC and psi checks | no |
| `path:` | the timed paths | no |
| `noise:nrc`, `noise:psi`, `noise:playback` | the project's own NRC, psi and playback comparisons with ngspice | no |

A key that starts with any other name fails as garbled.

## CI

`.ci/run` checks the tools and the kit, installs the package, runs the tests, rebuilds the tt Liberty into `build/`, runs the timed path, the Yosys mapping with its proof and the OpenSTA read of the path's SDF on the rebuilt file, runs `signoff run signoff/sc_hd.toml`, and prints `signoff/pending`. It fails when any step fails, when `signoff` exits with an error, or when an accuracy check stands on the pending list.

The step times below were measured with `taskset -c 0,1 bash .ci/run` on a clean clone at revision 04d9c65, with an empty HOME.

| Step | Time on two cores |
|---|---|
| install | 8 s |
| unit tests | 68 s |
| rebuild tt_025C_1v80, four cells | 637 s |
| timed path, Yosys mapping and proof, OpenSTA read of the SDF | 19 s |
| `signoff run signoff/sc_hd.toml` | 5 s |
| open items | 0 s |
| whole run | 737 s |

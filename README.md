# obol-noise

obol-noise characterises sky130_fd_sc_hd combinational cells from the kit's transistor netlists. It derives each cell's function, its arcs and the sensitising side state of every arc, runs the cell in ngspice with the kit's device models, and writes a Liberty timing view with conditional arcs and NLDM delay and transition tables. The noise rejection curves and the susceptibility psi for glitch sign-off come in later releases (see `signoff/pending`).

Every table, capacitance and limit in the written Liberty comes from the project's own ngspice runs. Only the header values (units, thresholds, slew derate, driver waveform, voltage map and operating conditions) are read from the kit's Liberty file of the same corner, and the cell area from the kit's LEF.

## Install

You need Python 3.11, ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Install the package and its test tools with:

```
pip install -e ".[test]"
```

## Characterise

Write the Liberty file of every cell built so far at tt_025C_1v80 with:

```
obol-noise liberty
```

It writes `build/lib/obol_sc_hd__tt_025C_1v80.lib` and prints a line for each finished ngspice job. Runs are cached under `build/` by a hash of the deck, every file it includes or names, and the ngspice version, so an interrupted run resumes where it stopped. The committed copy is `liberty/obol_sc_hd__tt_025C_1v80.lib`.

| Command | What it does |
|---|---|
| `obol-noise arcs [CELL ...]` | prints the function, arcs, senses and `when` states of the six cells and both helpers |
| `obol-noise liberty [--corner C] [--cells ...] [--workers N]` | characterises the cells in ngspice and writes Liberty |
| `obol-noise path` | times a chain of the four cells in OpenSTA and in ngspice, within 10% |
| `obol-noise yosys` | maps a small design in `synth/` with the written Liberty alone |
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

Every side state in which a pin changes the output is a timing group of its own, with a full-state `when`. The states that the series and parallel stack rule gives are marked by their input edges, for the noise groups.

## Test

Run the tests with:

```
python3 -m pytest -q
```

## Sign-off

The project is signed off by `signoff`, a tool that the project needs on the machine. `signoff run signoff/sc_hd.toml` judges the Liberty files against fresh ngspice runs and the kit's tables. Only a last line of SIGNOFF PASS is signed off. Everything not met or not built yet stands in `signoff/pending`, which CI prints.

## CI

`.ci/run` installs the package, runs the tests, rebuilds the tt Liberty into `build/`, runs the timed path, Yosys and OpenSTA checks, runs `signoff run signoff/sc_hd.toml`, and prints `signoff/pending`.

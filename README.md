# Mocorr

Mocorr fits surrogate models to ngspice runs of IHP SG13G2 standard cells and writes Liberty from them at any supply and temperature inside the characterised range. You give it a study: the cells, the process corners, the sample counts and the conditions to write. It samples slew, load, supply and temperature, runs generated ngspice batch decks, fits Kriging and RBF surrogates to every delay and slew response, judges each chosen surrogate on points that no fit saw, and writes NLDM tables only for the arcs that pass.

## Set-up and runs

You need the machine's ngspice, OpenSTA (`sta`), Yosys, the kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not ship. Two commands do all set-up.

| command | what it does |
|---|---|
| `make run` | creates `.venv`, installs the package and runs the shipped `daily` study |
| `make test` | installs the same, runs the unit tests, builds the `ci` study, checks its held-out accuracy against `signoff/pending` and runs `signoff run signoff/mocorr.toml` |

`.ci/run` calls `make test` and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## The flow

Each stage reads the files of the stage before it under `build/`, so you can rerun one stage alone with `mocorr STAGE --study NAME`.

| stage | writes |
|---|---|
| `catalogue` | `build/netlists/CELL.sp`, the cell's subcircuit taken from the kit netlist |
| `plan` | `build/plan/PROCESS/TABLE.csv`, training and held-out samples |
| `simulate` | `build/results/PROCESS/TABLE.csv` and the failures beside it; accepted samples are cached in `build/cache` |
| `fit` | `build/models/PROCESS/TABLE/`, one model for each response and method, and the method chosen by cross-validation |
| `evaluate` | `build/evaluate/`: error tables, histograms and the verdict of every arc |
| `write` | `build/lib/CONDITION.lib` |

`mocorr run` runs them all, and `mocorr accuracy` compares the misses of the run with `signoff/pending`.

## Studies

A study is a TOML file. The package ships `ci` (176 training points a table, for continuous integration) and `daily` (316 training points a table). Pass a path ending in `.toml` to run your own.

| key | meaning |
|---|---|
| `name`, `seed` | run name and the seed from which every table's seed is derived |
| `processes` | process corners to characterise (`tt` in this release) |
| `cells` | kit cell names; an unknown name stops the run |
| `methods` | surrogate methods; the one with the lowest cross-validation score on training points is gated and written |
| `workers` | parallel ngspice runs (0: one for each core, or `MOCORR_WORKERS`) |
| `[quiet]` | `train` (the 16 corners of the box are added) and `spread` held-out points |
| `[[condition]]` | a written condition: name, process, supply and temperature |

## Accuracy

A held-out point is within the specification when its error is at most 5 % of the simulated value or 2 ps, whichever is larger. A response is written only when every held-out point of both groups (spread over the box, and the table corners and last intervals at each written condition) is within 3.5 % or 1.5 ps. A cell is written only when every built arc passes. A cell or arc that misses is left out of the Liberty and must stand in `signoff/pending` as `accuracy:CELL/ARC/PROCESS` with its measured error, or `mocorr accuracy` fails.

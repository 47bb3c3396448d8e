# Mocorr

Mocorr fits surrogate models to ngspice runs of IHP SG13G2 standard cells and writes Liberty from them at any supply and temperature inside the characterised range. You give it a study: the cells, the process corners, the sample counts and the conditions to write. It samples slew, load, supply and temperature with a Latin hypercube and, on the tables you name, with the adaptive LOLA-Voronoi design as well, runs generated ngspice batch decks, fits Kriging, RBF, MARS and a hybrid of the three to every delay and slew response over a short menu of input and response transforms, judges every surrogate on judging points outside its training set, some of them in groups that no decision has seen, and writes NLDM tables only for the arcs that pass. A study stage then measures how many runs the adaptive design saves and which method wins.

## Set-up and runs

You need the machine's ngspice, OpenSTA (`sta`), Yosys, the kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not ship. Two commands do all set-up.

| command | what it does |
|---|---|
| `make run` | creates `.venv`, installs the package, runs the shipped `daily` study and signs its libraries off with `signoff run signoff/mocorr-daily.toml`; in run daily-20261221-4bf920 on six workers, beside other runs, `mocorr run` took 1996 s (7,637 new ngspice runs, nearly all of them the droop family's, 1382 s; its 28 droop fits 65 s with every quiet fit reused; Liberty at both conditions 44 s; the study stage with the droop learning curve 428 s), and a rerun with every run and fit cached (run daily-20261221-feecb0) took 315 s and its sign-off about 100 s, SIGNOFF PASS |
| `make test` | installs the same, runs the unit tests beside the build of the `ci` study, checks its accuracy against `signoff/pending` and runs `signoff run signoff/mocorr.toml`; `.ci/run` took 2842 s (47.4 min) on a clean clone pinned to two cores with an empty `HOME` and the other cores idle (run ci-20261221-3bef00, with the droop family of sg13g2_dfrbp_1 on a slow host; the previous release's content took 2101 s and 2643 s in two such runs) |

Ctrl-C or SIGTERM stops any `mocorr` command with one line and no worker left behind. The cache keeps every finished ngspice run, so a rerun starts where the stopped one ended.

`.ci/run` calls `make test` and prints `signoff/pending`. The unit tests and the `ci` build print side by side, their lines marked `tests|` and `build|`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## The flow

Every study builds under a folder of its own name, `build/STUDY/`, so `ci`, `daily` and your own studies never mix. They share only the ngspice cache in `build/cache`. Each stage reads the files of the stage before it, so you can rerun one stage alone with `mocorr STAGE --study NAME`.

| stage | writes under `build/STUDY/` |
|---|---|
| `catalogue` | `netlists/CELL.sp`, the cell's subcircuit taken from the kit netlist |
| `plan` | `plan/PROCESS/TABLE.csv`, training and judging samples, and `plan/PROCESS/TABLE.droop.csv`, the droop design of a clock-to-output table |
| `simulate` | `results/PROCESS/TABLE.csv` and the failures beside it, `results/PROCESS/TABLE.lola-voronoi.csv` for a table that LOLA-Voronoi designs too, and `results/PROCESS/TABLE.droop.csv`, the drooped runs, each placed from its point's quiet sample after the quiet table has run; accepted samples are cached in `build/cache` |
| `fit` | `models/SAMPLER/PROCESS/TABLE/`, one model for each response and method under each sampler, and the method chosen by cross-validation, and `models/droop/PROCESS/TABLE/` for the droop family; a fit whose training rows, methods, settings, transform menu, fitting code, numerical libraries and Python version are unchanged is reused |
| `evaluate` | `evaluate/`: the report, error tables, histograms and the verdict of every arc and of every droop model |
| `write` | `lib/CONDITION.lib` and its report `lib/CONDITION.md` for the study's conditions, and `lib/written.json`, the list of every library of the study with its run |
| `study` | `study/`: learning curves of every method under both samplers (`curve.csv`, `learning-worst.png`, `learning-mean.png`), error histograms at the full budget, and the report, also written to `reports/study-RUN.md` (`--reports` names another folder for it) |

`mocorr run` runs them all and ends by naming the report, the histograms and each library written. With `--written-only`, `simulate`, `fit`, `evaluate` and `run` build only the written sampler's designs, fits and verdicts, which the library needs, and leave out the sampler comparison, the droop family and so the study stage; the planted faults build this way. `mocorr accuracy` compares the misses of the run with `signoff/pending`. Two more commands work on an existing fit:

| command | what it does |
|---|---|
| `mocorr liberty --vdd V --temp T` | runs the judging points of that condition (12 a table) and the pin-capacitance runs of every input in every state of the other inputs (4 for sg13g2_nand2_1), all cached and all on the worker pool (380 runs and 78 to 84 s on six cores for the seven `daily` cells), writes `lib/NAME.lib` with the arcs that pass there and its report, and prints how many new ngspice runs it took; `--process`, `--name`, `--study` and `--build` as for the stages, and without `--study` it uses the `daily` study |
| `mocorr curve --budgets N N N` | fits every response at three or more training budgets and judges each on the study's judging groups, marked seen or unseen; writes `curve/report.md`. With `--axis edges` the budgets are corner-line (edge) points, from 0, beside the study's Latin hypercube. With `--family droop` it runs the droop family's curve on the study's `[droop] curve_table` at its `[droop] curve` budgets under both samplers and writes `curve/droop/report.md` |

Each stage is a module of `mocorr/stages/`, and `mocorr/flow.py` holds only the build context (study, kit, run identity, the paths of the build folder) and the order of the stages, so a new deck kind, family or corner lands in the stage it changes.

| module | holds |
|---|---|
| `mocorr/stages/` | `plan.py`, `simulate.py`, `fit.py` (with the fit key), `evaluate.py`, `write.py` |
| `mocorr/records.py` | the readers of a build folder's files: plans, results, training rows, model choices |
| `mocorr/verdicts.py` | the arc verdicts that evaluate writes and that write and `mocorr accuracy` read |
| `mocorr/content.py` | the Liberty content of a cell: pins, functions, state group and timing arcs |
| `mocorr/compare.py` | `mocorr signoff-compare` against signoff's ngspice |

## Studies

A study is a TOML file. The package ships `ci` (for continuous integration) and `daily`. Pass a path ending in `.toml` to run your own.

| key | meaning |
|---|---|
| `name`, `seed` | study name, which names its build folder (letters, digits, `-` and `_`), and the seed from which every table's seed is derived |
| `processes` | process corners to characterise (`tt` in this release) |
| `cells` | kit cell names; an unknown name stops the run |
| `methods` | surrogate methods among `kriging`, `rbf`, `mars` (GCV with C = D), `mars-friedman` (Friedman's penalty) and `hybrid` (weights over kriging, rbf and mars, which must be listed too); the one with the lowest cross-validation score on training points is gated and written |
| `workers` | parallel ngspice runs and fits (0: one for each core, or `MOCORR_WORKERS`) |
| `[quiet]` | `train` (one count, or one for each deck kind such as `{ clock_arc = 200, comb_arc = 600 }`, of the kinds `clock_arc`, `comb_arc`, `transparent_arc`, `enable_arc` and `gate_arc`; the 16 corners of the box and `faces` points are added), `edges` (points on the four slew-load edges, a number of fours, for every deck kind or by kind), `optimization` of the Latin hypercube (`none` or `random-cd`), `spread` judging points a group and `spread_groups` (a count, or a list of names such as `["spread", "spread-2", "spread-7"]`), each group from the seed of its name, `corner_groups` (a list of names such as `["corner", "corner-2"]`, `["corner"]` when left out), each the condition-group points at ten supplies and temperatures drawn from the seed of its name, and `seen`, the spread, corner and `condition:NAME` groups that served a decision; a study whose spread groups or corner groups are all seen is refused |
| `[mars]` | `pairs` of hinges the forward pass may add (1 to 9), its `least_improvement` of the residual, and `knots` tried on each input |
| `[sampling]` | `written`, the sampler whose fits are gated and written (`latin-hypercube`, or `lola-voronoi` with every table adaptive); `adaptive_tables`, the tables that LOLA-Voronoi designs again with the same number of runs (a list of names such as `sg13g2_dfrbp_1.clock_arc.CLK`, or `"all"`); `initial` Latin hypercube points after the 16 box corners, `batch` runs between two scorings and `monte_carlo` Voronoi candidates a design point |
| `[curve]` | `budgets` by deck kind, two or more run counts below the full design, at which the study stage fits again |
| `[droop]` | the droop family (user guide, section Droop family): `train` droop points a table by deck kind (`clock_arc`, `enable_arc`, `gate_arc`), `groups` of droop judging points, each `droop` or `droop-N` naming the spread group whose points it takes, `seen`, and `curve` budgets with the `curve_table` that the study stage runs them on |
| `[search]` | the Kriging menu search: `mode` (`subset`, the default, searches on a seeded subset of `points` training points, 200, and scores the `carried` best candidates, 3, again on every point; `full` fits and scores every candidate on every point) |
| `[transforms]` | menus of `slew_shift_ps`, `load_shift_ff`, `supply_shift_v` and `delay_scale_ps`, and optionally `slew_load_axis` (`[0, 1]` lets the search add the slew-less-load axis); the search starts from the first entry of each |
| `[[condition]]` | a written condition: name, process, supply and temperature |

## Accuracy

A judging point is within the specification when its error is at most 5 % of the simulated value or 2 ps, whichever is larger. A response is written at a condition only when every judging point of every spread group and every corner group (table corners and last intervals at ten drawn conditions), seen or unseen, and of that condition's own group (the same points at that condition) is within 3.5 % or 1.5 ps. Only unseen groups are called held out. A cell is written only when every built arc passes. The verdict words `pass`, `miss` and `fail` are defined in the Mocorr user guide, section Accuracy. A cell or arc that misses is left out of the Liberty and must stand in `signoff/pending` as `accuracy:CELL/ARC/PROCESS` with its measured error, or `mocorr accuracy` fails. No stage writes a condition whose own judging group was not run and judged.

The droop family, the clock-to-output delay and slew under a dip of the cell's own supply, is judged by the same 5 % or 2 ps on droop groups of its own and is never written to Liberty. A droop model that misses is not claimed and must stand in `signoff/pending` as `accuracy:droop:STUDY:CELL/RESPONSE/PROCESS` with its measured error, or `mocorr accuracy` fails.

Design review
=============

This table keeps every finding of the design reviews with its severity, the fix and the test or run
that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

First design review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - The six-input droop family was not gated.
     - high
     - The droop family is gated by the same rule as the quiet family, by arc.
     - Not built yet: ``scope:droop-family``.
   * - DR-02
     - Internal energy included the load's CV².
     - high
     - Energy less leakage and less CV² of each charged output, booked once for a two-output edge.
     - Not built yet: ``scope:power:internal``.
   * - DR-03
     - Aborted transients printed zeros that passed every check.
     - high
     - Each result line carries the last time point and the temperature ngspice used; a short, failed or
       non-positive sample is rejected, rerun alone once and never cached. The cache key covers the
       models, the netlist, ``.spiceinit``, the OSDI files and the ngspice version.
     - ``tests/test_runner.py`` (a deck in ``tests/cases/flow_abort_arc.sp`` that aborts with
       "timestep too small"), ``tests/test_decks.py``.
   * - DR-04
     - The reversed-supply fault could not be caught as written.
     - high
     - A ``command`` fault on ``mocorr accuracy`` that prints the sg13g2_dfrbp_1 clock-to-Q miss; a miss
       never crashes the build.
     - ``[[fault]] supply_reversed`` in ``signoff/mocorr.toml``.
   * - DR-05
     - ``signoff`` with four faults blew the CI budget.
     - high
     - The netlist fault re-characterises only sg13g2_dfrbp_1 and reuses the other cells' results and
       models.
     - The CI run time in the budget table of the user guide.
   * - DR-06
     - Constraint bisection was under-budgeted.
     - high
     - Batched bisection from solved neighbours.
     - Not built yet: ``scope:constraints``.
   * - DR-07
     - Fitting cost was missing from every budget.
     - high
     - Three Kriging restarts; cross-validation folds reuse the full fit's kernel with the optimizer
       off; fitting has its own line in the budget.
     - The fit stage time in the budget table of the user guide.
   * - DR-08
     - The error allowance was spent twice between the gate and ``signoff``.
     - high
     - Written only at 3.5 % or 1.5 ps; tables refined until bilinear interpolation is within 0.5 % or
       0.2 ps of the surrogate, at most 16 points an axis; time step tied to the fastest edge with tight
       truncation and charge tolerances.
     - ``tests/test_liberty.py`` (refinement off the grid in both axes and in the last interval),
       ``tests/test_steps.py`` (halved step moves no response by 0.5 %), the comparison with
       ``ngspice_ps`` in the accuracy report.
   * - DR-09
     - Held-out points missed the faces where kit tables are written.
     - medium
     - The box reaches beyond every written condition, the 16 box corners and points on the slew and
       load faces join every training design, and a second held-out group is drawn at each written
       condition.
     - ``tests/test_sampling.py``.
   * - DR-10
     - Hybrid weights were scored on the points they were solved on.
     - medium
     - Out-of-fold weights, non-negative and summing to one.
     - ``tests/test_hybrid.py`` (spy members: no weight is solved on a row that its member was fitted
       on, and no score row lies in the 75 % that fitted the split).
   * - DR-11
     - The temperature-inversion sign was decided by chance near 1.2 V.
     - medium
     - Signs compared only where the direct change exceeds 10 %.
     - Not built yet: ``scope:temperature-inversion``.
   * - DR-12
     - Path correlation was claimed as a catcher it cannot be.
     - medium
     - Path decks include the kit netlist itself; path correlation is not claimed as a catcher.
     - Not built yet: ``scope:paths``.

Second design review
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Setup and hold trials had no clock-to-output push-out limit, so bisection would find the edge
       of metastability.
     - high
     - A trial passes only when the right value is captured and the clock-to-output delay stays within
       10 % of its settled-data value; the rule stands in the pending row until the constraint deck
       exists.
     - Not built yet: ``scope:constraints``.
   * - R2-2
     - Valid negative delays of combinational cells were rejected, and a relative refinement threshold
       ran away where delay crosses zero.
     - high
     - Combinational delays may be negative when both crossings are measured; delays are fitted on
       ``asinh(d / 20 ps)``; table refinement has a 0.2 ps floor.
     - ``tests/test_decks.py``, ``tests/test_negative_delay.py``, ``tests/test_liberty.py``.
   * - R2-3
     - Input-pin energy with no output change (clock with D equal to Q, D between clock edges, a disabled
       clock gate) had no table.
     - medium
     - A deck for input edges that leave the outputs still, written as internal power on the input pins.
     - Not built yet: ``scope:power:input-pins``.
   * - R2-4
     - No rule said which fitted model is written, so held-out points could choose it.
     - high
     - One method for each response is chosen by 5-fold cross-validation on training points and recorded;
       exactly that model is gated and written, and the others are reported without a verdict.
     - ``tests/test_surrogates.py`` (the choice in both orders, no held-out argument); the
       ``choice.json`` of every response in the run folder.

Review of the revision after the first slice
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The repair could not write sg13g2_nand2_1 on transforms alone, and the ``daily`` study with more
       training points did worse than ``ci``.
     - high
     - A slew shift joins the menus; the combinational training count comes from three learning curves
       of three or four budgets (800 Latin hypercube points a nand2 table in ``ci``, 1000 in ``daily``,
       whose larger held-out groups found a 5.79 % miss at 800); the design is a Latin hypercube of low
       centred discrepancy. The worse result with more points had two causes, both found: the fixed
       first-slice transform, under which the added points improved the mean error but left the small
       delays of slow inputs into light loads to a smoother fit (the first slice's ``daily`` kernel had
       longer length scales than its ``ci`` kernel), and holes of a plain Latin hypercube near the same
       bend.
     - ``tests/test_transforms.py``, ``tests/test_curve.py``, ``tests/test_sampling.py``; the learning
       curves ``reports/curve-*.md``; sg13g2_nand2_1 written at both locked corners in run ``ci-20261220-2d9026``.
   * - DR-14
     - Taking every mux2 select table from the state that is slowest in delay puts a step into
       rise_transition that no refinement removes.
     - high
     - Each side state gets its own surrogates; the kit's two ``when`` arcs are written from their own
       state and the default ``non_unate`` arc takes each table as its own pointwise maximum.
     - Not built yet: the rule stands in ``scope:cell:sg13g2_mux2_1``.
   * - DR-15
     - The transform search breaks the CI budget.
     - high
     - Candidates take one optimizer start at a loose stopping tolerance and only the winner three
       restarts beside one from the candidate's optimum; the fit stage orders the largest fits first;
       the CI sample holds three tables.
     - ``tests/test_transforms.py`` (one start for candidates, three restarts for the winner); the
       measured fitting line of the budget table in the user guide, run ``ci-20261220-2d9026`` (887 s on two cores).

Trial of a fresh clone as a new user
------------------------------------

A fresh clone was run as a new user would run it: ``make run``, a library at a condition of one's own,
the written files read in OpenSTA and Yosys, three bad inputs and ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - Every study wrote ``build/lib``, so ``make test`` replaced the ``daily`` libraries with ``ci``
       ones, and the written list named only the last condition.
     - high
     - Each study builds under ``build/STUDY/``, with the ngspice cache shared in ``build/cache``. The
       written list names every library of the study with its run and the stage that wrote it, and the
       accuracy check judges the libraries of ``mocorr liberty`` too.
     - ``tests/test_study_folders.py`` (two studies one after the other), ``tests/test_accuracy_check.py``
       (a requested library that misses).
   * - DR-17
     - An unchanged, fully cached study refitted every response.
     - medium
     - A fit is keyed by its training rows, methods, seed, transform menu, the fitting code and the
       versions of the numerical libraries, and reused when the key matches.
     - ``tests/test_study_folders.py`` (no refit of an unchanged run, one table or one response refit
       after a changed row, a damaged fit refitted).
   * - DR-18
     - Responses were ``writable``, ``pass`` or ``fail`` and arcs ``pass`` or ``miss``, so an arc could
       miss with no response marked ``fail``, and the write log named only one of two missing arcs.
     - medium
     - One set of words (``pass``, ``miss``, ``fail``) for responses, groups and arcs, defined in the
       user guide's Accuracy section. The write log and the header comment name every arc and response
       that keeps a cell out, with its figure.
     - ``tests/test_evaluate.py`` (both bounds, both orders), ``tests/test_study_folders.py`` (the header
       of a library with a cell left out).
   * - DR-19
     - The Liberty header had no ``comment``, ``date``, ``revision`` or default limits, and the template
       ``TIMING_DELAY_7x7ds1`` named tables of other sizes.
     - low
     - The header names the generator, run, study and kit, sets default limits from the written grids
       and pins, and writes one template for each distinct grid, named by its size.
     - ``tests/test_liberty.py`` (provenance, templates, default limits), signoff's ``liberty`` check.
   * - DR-20
     - Progress bars redrawn with carriage returns made each table one long line in a log, and install
       printed about 40 warnings about the study files.
     - low
     - One plain line for every tenth of a table when the output is not a terminal, a bar with the time
       left when it is, and a package declaration that ships the studies and decks.
     - ``tests/test_progress.py``, ``tests/test_packaging.py``.
   * - DR-21
     - The run identity hashed the study and the last commit only, so a build of uncommitted code carried
       the identity of an earlier run of other code.
     - medium
     - The identity also hashes the uncommitted change to the package's tracked files.
     - ``tests/test_study.py`` (two edits give two marks, undoing them gives the clean commit).

Findings of the metamodel step
------------------------------

These were found while MARS, the hybrid, LOLA-Voronoi and the study stage were built and tested.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - The folds of the method choice reused each fitted model's hyperparameters, so a MARS basis kept
       there would judge MARS on points that had placed its knots.
     - medium
     - Only Kriging reuses hyperparameters in the folds; MARS and RBF are fitted afresh in every fold, and
       the hybrid refits its members that way and solves its weights again (DR-49).
     - ``tests/test_methods.py`` (a spy sees five frozen Kriging refits and no frozen MARS refit).
   * - DR-23
     - The hybrid's refits inside its splits reuse the Kriging kernel and the MARS basis fitted on every
       point, and the lowest of ten split scores favours a lucky split: with RBF and Kriging members on 48
       points, ``tests/test_hybrid.py`` prints a held-out scaled RMS error of 0.204 for the hybrid against
       0.169 for Kriging alone.
     - low
     - Kept as the architecture sets it, because a fresh search in every split costs seconds. The hybrid
       is gated on the judging groups like every method, and the study stage reports its worst error
       over its best member's. Inside the folds of the method choice the splits reuse the fold's own
       kernel and basis (DR-49).
     - ``tests/test_hybrid.py`` (rows seen by each refit), the study reports.
   * - DR-24
     - A first LOLA-Voronoi design larger than a table's full design, or learning-curve budgets below it,
       stopped the run only after the Latin hypercube runs.
     - medium
     - The study loader refuses both, naming the counts.
     - ``tests/test_study.py`` (budgets and first design at and just past their limits).
   * - DR-25
     - An adaptive round of 40 runs went to the pool in batches of 20, so two workers ran while the others
       waited.
     - medium
     - A round is split into one batch for each worker.
     - ``tests/test_runner.py`` (batch size of a job).
   * - DR-26
     - LOLA's nonlinearity divides each response's scores by their sum, so a nearly flat response whose
       variation is simulator noise gets the same weight as one that bends.
     - low
     - Scores below 1e-9 of a response's scale count as zero; a noisy flat response is not guarded.
     - ``tests/test_adaptive.py`` (a plane adds nothing; two responses in both orders).

Review of the revision after the third step
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - Three tables took 44 min of ``.ci/run`` on two cores, so the five new deck kinds, a droop sample,
       constraints and paths would need about 74 min.
     - high
     - The CI sample is sized from measured rates; a deck kind outside the CI flow is run in CI by its
       unit test against a second deck and built and signed off by the ``daily`` study; CI bisects
       constraints for sg13g2_dfrbp_1 only. Today's content is first brought under 30 min.
     - Not built yet: the budget repair is the next step; the measured budget stands in the user guide's
       Budget section.
   * - DR-28
     - A droop sample's offset needs the quiet delay at its own point, which no quiet run covers, and one
       share cannot serve Q and Q_N.
     - high
     - Each droop point is a quiet point of its table, and its dips are placed with ``alterparam`` from
       the delays of each output edge that its own quiet sample measured, after the quiet table has run;
       a point of a budget past the quiet count gets a quiet run for the placement alone. Each drooped
       sample measures its dips' onsets and is rejected more than one time step from the plan. Q_N is not
       modelled (DR-61), and the offset is also reported in ps.
     - ``tests/test_droop_deck.py`` (onsets within 0.0064 ps of the share times the measured quiet delay
       on the flip-flop, the latch and the clock gate; a plan 0.99 and 1.01 steps off accepted and
       rejected); ``tests/test_droop_flow.py`` (a rejected quiet sample fails its droop point).
   * - DR-29
     - sg13g2_dllrq_1 has a RESET_B release arc that an assertion-only deck never measures.
     - medium
     - ``async_arc.sp`` also measures the release of RESET_B through the open latch.
     - Not built yet: ``scope:cell:sg13g2_dllrq_1``.
   * - DR-30
     - OpenSTA keeps the default mux2 select arc beside the ``when`` arcs and takes the slower.
     - medium
     - The path check holds side inputs with ``set_case_analysis`` and sets
       ``sta_cond_default_arcs_enabled`` to 0.
     - Not built yet: ``scope:paths``.
   * - DR-31
     - The ``daily`` study needs about twice its estimate.
     - medium
     - The estimate is computed from per-table rates; LOLA-Voronoi and the five-method comparison run only
       on the tables that the study reports.
     - Not built yet: the ``daily`` study holds three tables today; its measured time stands in the user
       guide's Running a study section.

Audit of the method code and a second trial as a new user
---------------------------------------------------------

An audit read the method code and its tests, hunting checks that could not fail and figures without a
report. A fresh clone was then run again as a new user would run it, with three cores and an empty
``HOME``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - The ``Flow`` class held 792 of the 1099 lines of ``flow.py``, so every deck kind, family and
       corner still to come would land in it.
     - medium
     - Each stage is a module of its own under ``mocorr/stages``; ``flow.py`` holds the build context
       and the wiring; the files of a build folder, the arc verdicts, the Liberty content of a cell and
       the comparison with signoff have modules of their own. No import runs back up.
     - Builds of the ``ci`` study before and after the split on one cache (runs ``ci-20261220-6cdc1f``
       and ``ci-20261220-37bd88``) gave the same held-out report, error table, learning curves and
       library tables, the run names aside; the stage tests.
   * - DR-33
     - The fit key did not cover the module of ``fit_response`` nor the Python version, so a change there
       reused old fits.
     - medium
     - The key reads every module that ``fit_with_menu`` imports, the fit stage itself and the Python
       version.
     - ``tests/test_fit_key.py`` (the key's modules against the imports; one changed line of each
       module in a copy refits all responses).
   * - DR-34
     - ``test_real_members`` held the hybrid to its worst member, which any convex weights meet.
     - medium
     - The hybrid is held to its best member times 1 + 1/sqrt(2n); fixed weights of 0.3 to 1.0 on the
       worse member are shown to fail that bound.
     - ``tests/test_hybrid.py``; the real hybrid misses it (0.204 against 0.189) and stands as
       ``test:hybrid:near-best-member``.
   * - DR-35
     - ``test_choice_takes_no_held_out_points`` checked a signature.
     - medium
     - A spy records the rows of every fit of a whole stand-in study with five methods and both samplers,
       and fails when a row of a spread or condition group reaches one.
     - ``tests/test_fit_rows.py`` (also a planted held-out row that must be reported).
   * - DR-36
     - ``test_fit_time`` of MARS asserted what its loop guarantees.
     - low
     - The default fit's held-out error on a smooth 4-D function is bounded, and a fit cut to 6 pairs is
       shown to miss that bound; the fit time is printed only.
     - ``tests/test_mars.py``.
   * - DR-37
     - The study-stage test checked only that rows exist.
     - low
     - It recomputes one saving and one least method from ``curve.csv`` by its own arithmetic.
     - ``tests/test_claims.py``.
   * - DR-38
     - The user guide quoted runs whose reports were not committed (its budget table, its LOLA-Voronoi
       figures, the hybrid weights and the MARS fit time).
     - medium
     - The study report gives the hybrid weights and the fit time of each method; the guide quotes only
       runs whose reports stand in ``reports/``.
     - The committed reports named in the user guide.
   * - DR-39
     - The study report counted savings that are lower bounds in its medians without saying so, and the
       guide's "66 % more" was such a bound.
     - medium
     - Every median says how many of its values are bounds, and a bound reads "at least".
     - ``tests/test_claims.py`` (a bound and an interpolated saving, both samplers better in turn).
   * - DR-40
     - The claims table left out the high-dimension claim.
     - low
     - A row says that it is not measured at D = 4 and why.
     - ``tests/test_claims.py``; ``scope:study-claims``.
   * - DR-41
     - ``make run`` ran past 40 minutes on three cores and no document said how long it takes.
     - low
     - The README and the user guide give its measured time with the run that made it.
     - The run named in the user guide's Running a study section.
   * - DR-42
     - Ctrl-C printed a traceback, and after SIGTERM three loky workers stayed behind under PID 1.
     - medium
     - ``mocorr`` stops on either signal with one line that says what was kept, exits with 130 or 143,
       and ends its workers and their ngspice runs. Plan and result files are written beside the old ones
       and replace them only when whole, so a stop leaves the last good file.
     - ``tests/test_signals.py`` (SIGTERM, SIGINT and a group SIGINT to a stand-in run; no process left
       in its session), ``tests/test_records.py``.
   * - DR-43
     - ``mocorr run`` wrote ``reports/study-RUN.md`` into the source tree.
     - low
     - Reports go under ``build/STUDY/reports`` unless ``--reports`` names a folder.
     - ``tests/test_cli_defaults.py``.
   * - DR-44
     - ``mocorr liberty`` without ``--study`` used ``daily``, and neither its help nor the README said so.
     - low
     - Every ``--study`` help and the README say it.
     - ``tests/test_cli_defaults.py``.
   * - DR-45
     - A fully cached rerun printed "80 new" points of a LOLA-Voronoi round, passing tests printed a bare
       ``mocorr: error:`` line, and a library at 130 C showed ``pass`` in every row of its report while
       claiming no accuracy.
     - low
     - A round says how many points it added and how many ngspice runs it took; the test captures the
       error it expects; each arc row of an extrapolated library says its word is measured and not
       claimed.
     - ``tests/test_adaptive.py``, ``tests/test_liberty_command.py``.
   * - DR-46
     - The guide's test count disagreed with a run's, and the README's "12 a table" left out the
       pin-capacitance runs of ``mocorr liberty``.
     - low
     - The counts come from the run that the guide names, and the README counts both kinds of run.
     - The budget table of the user guide.

Review of the judging groups and the CI budget
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-47
     - Judging groups that had served a decision still gated the fits and were called held out: the
       ``ci`` nand2 count was chosen on ``spread``, ``spread-2`` and both condition groups, and the
       ``daily`` study had no unseen group at all.
     - high
     - ``[quiet] seen`` names such groups, ``spread_groups`` may list names so that a new group gets a seed
       of its own, a study whose spread groups are all seen is refused, and every report marks each
       group seen or unseen. The study stage's claims pool only unseen groups. ``ci`` judges the new
       ``spread-7`` and keeps ``spread-3`` unseen, and ``daily`` judges the new ``spread-8``.
     - ``tests/test_study.py``, ``tests/test_seen_groups.py``, ``tests/test_curve.py``; runs
       ``ci-20261220-ed7d2c`` and ``daily-20261220-e03786``, which pass on their unseen groups.
   * - DR-48
     - A review draw of three more spread groups (``spread-4`` to ``spread-6``) on the fits of run
       ``ci-20261220-6cdc1f`` found sg13g2_nand2_1 A to Y rise_transition 4.05 % off at 158 ps, 1.32 fF,
       0.754 V and 7 C, past the 3.5 % needed to write it. The output slew bends where the input slew
       overtakes the output's own, along the slew-less-load direction, and the slow-input edge of the box
       held few training points.
     - high
     - A fifth fitting axis, the slew axis less the load axis, in every method's menu but RBF's, and 32
       training points on the four slew-load edges of each combinational table. The nand2 count of 560
       (672 runs a table, 880 before) is the smallest of the learning curve that passed every group.
     - ``tests/test_transforms.py`` (a slew with a bend along that direction takes the axis),
       ``tests/test_sampling.py``, ``tests/test_study.py``; runs ``curve-nand2-20261220-c6c2a1`` and
       ``curve-nand2-20261220-d82b37``.
   * - DR-49
     - The hybrid's cross-validation folds kept its full-data weights and its MARS member's full-data
       basis, so its score saw each fold's test points. It was chosen for 31 of 96 study fits.
     - medium
     - Each fold refits the members (Kriging with its kernel kept, as in Kriging's own folds, RBF and
       MARS afresh) and solves the weights again on the fold's training points. The hybrid then needs 42
       training points.
     - ``tests/test_hybrid_folds.py`` (a delay on which frozen weights win the choice and fold-fitted
       ones lose it), ``tests/test_hybrid.py``.
   * - DR-50
     - The Kriging winner's refit drew three random restarts. On the eight nand2 responses at 880 points
       of run ``ci-20261220-37bd88``, a comparison outside the repository found the same transform and
       the same worst figure on every group, to within 0.001 of a percentage point, with and without
       them; the restarts took 37 to 56 % of each fit.
     - low
     - The refit starts once from the search's optimum and runs to scipy's default tolerance.
     - ``tests/test_transforms.py`` (the refit is no worse by likelihood than the candidate it starts
       from).
   * - DR-51
     - CI took 58 minutes on two cores. The planted faults rebuilt the LOLA-Voronoi design and fits of
       sg13g2_dfrbp_1, which the written library does not use, and the unit tests ran alone on one core.
     - medium
     - ``--written-only`` builds only the written sampler's part, and the fault builds use it; the unit
       tests run beside the ``ci`` build; two test files share one stand-in study. With DR-48 and DR-50,
       ``.ci/run`` took 45.5 minutes on two cores, not the 30 that the review asked for; the fault that
       rebuilds the flop and the flop's runs remain the largest costs.
     - ``tests/test_written_only.py``; the budget table of the user guide (run ``ci-20261220-ed7d2c``).
   * - DR-52
     - The first transparent and clock-gate decks wrote their starting level through the open latch a
       few nanoseconds before the measured edge. The node between two series devices had not settled
       (sg13g2_dlhq_1 at 0.307 V against 0.165 V, 90 ps, 35 fF, 1.0 V, 70 C), and D to Q rise came
       0.55 % early against an independent deck; CLK to GCLK rise came 0.60 % early for the same reason.
       Doubling the settle time moved the delay by only 0.06 to 0.1 %, so a settle test alone does not
       find it. At 300 fF, 0.75 V and -50 C the write had not even reached the output. The same node
       made D to Q fall, 1 ns after a rise, 1.30 % faster than ``signoff``'s simulation in run
       ``ci-20261221-a7d179`` (251.7 ps, 3.8 fF, 1.2 V, 25 C), past the simulator's 1 % share.
     - medium
     - A latch with its enable open stores nothing, so the transparent deck and the clock-gate deck
       start from the operating point with the enable open and the clear and preset inactive. The
       transparent deck moves the data of two instances at once, one rising and one falling, each from
       its own operating point; the same point then gave 224.17 ps against ``signoff``'s 224.18 ps in run
       ``ci-20261221-5df702``.
       The enable deck starts open and closes to store its first level. Level checks before each
       measured edge confirm the state.
     - ``tests/test_sequential_decks.py`` (each new deck against a second deck within 0.5 %, the
       settle time doubled at the slowest corner of the box); ``mocorr signoff-compare`` in CI.
   * - DR-53
     - sg13g2_sdfbbp_1 has two CLK to Q arcs, one with ``when : "SCE"`` and one without, so verdicts,
       responses and fits named by related and output pin could not tell its side states apart.
     - medium
     - Each side state has a table of its own, and each measured arc is named with its state
       (``CLK-Q@SCE=1``). A written arc with a ``when`` takes the states that its condition allows; one
       without takes every state, passes only when each of them passes, and writes each table as the
       pointwise greatest over them.
     - ``tests/test_catalogue.py``, ``tests/test_state_maximum.py`` (two states whose delays cross: no
       step in the slew table, and the slew of the slower state in delay would jump by 10 ps).
   * - DR-54
     - The sample judge named the first failed measurement before a wrong stored level, so a scan flop
       that captured D in place of SCD was reported as a missing delay.
     - low
     - Stored levels are checked before measurements.
     - ``tests/test_sequential_decks.py`` (the SCE-high sample with SCE held low is rejected by its
       level checks).
   * - DR-55
     - The step limit of twice the fastest edge adds 0.36 % to the GATE_N to Q rise slew of
       sg13g2_dllrq_1 at 300 ps, 8 fF, 1.25 V and -10 C, against a 1 ps limit.
     - low
     - Kept: the deck agrees with the independent deck within 0.21 % at that point, inside the 0.5 % of
       the second-deck test and the 1 % that the accuracy split leaves to the simulator.
     - ``tests/test_sequential_decks.py``.
   * - DR-56
     - With 300 training points and no edge points the ``daily`` study missed sg13g2_slgcp_1 CLK to GCLK
       rise_transition at 7.16 % on ``spread-3`` (run ``daily-20261221-972f4a``), at 574 ps, 1.25 fF,
       0.76 V and -32 C, where the output slew bends with the input slew.
     - high
     - 32 edge points and 700 training points for ``gate_arc`` tables, from a learning curve judged on
       ``spread`` to ``spread-3`` and the new draw ``spread-9``; ``spread-8`` stays unseen in the
       ``daily`` study.
     - Runs ``curve-slgcp-20261221-a8fad8`` and ``daily-20261221-d8d76a`` (worst 2.22 % over every group,
       1.43 % on ``spread-8``).
   * - DR-57
     - The CI flow had no latch table, and each new deck kind of the five sequential cells adds a table
       or two of sequential runs and fits to a run that took 45.5 minutes on two cores.
     - medium
     - The ``ci`` study builds, writes and signs off sg13g2_dlhq_1 (its transparent and enable tables at
       200 training points). The scan and Q-only clock decks, the second latch and the clock-gate deck
       run in CI in their unit tests against second decks and are built by the ``daily`` study, which
       ``signoff/mocorr-daily.toml`` signs off. ``.ci/run`` took 48.9 minutes on two cores with the
       sg13g2_dfrbp_1 LOLA-Voronoi design and the study stage (run ``ci-20261221-5df702``). The same
       content took 56 minutes while other flow runs shared the machine, and a later run on a slower
       host (run ``ci-20261221-275ef9``) took 1757 s for its runs against 1093 s and was stopped at 41
       minutes, still fitting. So the LOLA-Voronoi design and the study stage moved to the ``daily``
       study; the unit tests still run both on stand-in tables.
     - Runs ``ci-20261221-5df702``, ``ci-20261221-0e3f1a`` and ``daily-20261221-d8d76a``; the budget table
       of the user guide.

Review of the revision after the fourth step
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-58
     - The clock-arc deck loads Q and Q_N with the same table load, and Liberty indexes a table by its own
       pin's load only. An independent deck found CLK to Q of sg13g2_dfrbp_1 3.3 % slower with Q_N
       unloaded (208.3 ps against 201.5 ps at 50 ps, 5 fF, 1.2 V and 25 C) and of sg13g2_sdfbbp_1 about
       1.2 % slower on average.
     - medium
     - The condition is kept (DR-59) and stated in the user guide (section Decks and step control) and in
       the header comment of every written library that holds a two-output flip-flop. The project's deck
       gave +3.37 % (201.61 to 208.41 ps) at that point, +1.15 to +3.87 % over 1 to 100 fF for
       sg13g2_dfrbp_1 cell_rise and +0.61 to +2.79 % for sg13g2_sdfbbp_1, so the architecture's 1.5 to
       2.5 % at larger loads is low at 23.4 fF. The paths step is to measure the effect on a path whose
       Q_N is open.
     - ``tests/test_output_load.py`` (the project's deck and a second deck agree on the shift within 0.5
       percentage points, +3.37 % and +2.12 % from both); ``tests/test_liberty.py`` (the header note);
       ``scope:paths`` in ``signoff/pending`` for the path effect.
   * - DR-59
     - Loading each output alone would part the tables from ``signoff``'s bench, whose ngspice agreed with
       the written tables within 0.3 % with both outputs loaded, and a missed delay cannot be pending.
     - high
     - Every output carries the table load, as in ``signoff``'s bench.
     - ``tests/test_output_load.py`` (the rendered deck loads both Q and Q_N); ``signoff`` arcs and
       ``mocorr signoff-compare`` in CI.
   * - DR-60
     - The CI forecast was 12 minutes low, and a rule that admits parts while room is left would have
       pushed out Yosys mapping and the paths, which the specification names for CI.
     - high
     - CI time goes first to the checks the specification names, then the droop sample, then ss and ff,
       then constraints. sg13g2_dlhq_1 left the CI flow, its decks stay in the unit tests against second
       decks, and the Kriging menu search runs on a subset (DR-68). The budget table of the user guide
       gives the measured two-core run and the forecast of every part to come.
     - Run ``ci-20261221-0aa118``: 31.7 minutes on two cores; the budget table and forecast of the user
       guide.
   * - DR-61
     - One droop placement cannot serve Q and Q_N, whose edges lie 0.4 apart on the offset axis over the
       load range.
     - medium
     - The droop family models the clock-to-Q delay and slew, placed from Q's delay; Q_N is not modelled
       under droop.
     - ``tests/test_droop_flow.py`` (the droop responses are Q's four; no Q_N response is fitted).
   * - DR-62
     - A droop budget whose points joined the quiet table would move the written quiet model with a
       setting of the droop family.
     - medium
     - A droop budget up to the quiet count takes a seeded subset of the quiet training points; a larger
       one's points get a quiet run for the placement only and never join the quiet fit.
     - ``tests/test_droop_flow.py`` (a build with a droop budget past the quiet count leaves every quiet
       plan, result and fit record unchanged and reuses every quiet fit); ``tests/test_droop_design.py``
       (nested subsets, placement points past the quiet count).
   * - DR-63
     - The daily estimates were low by hours: droop transients at 0.48 s against the measured 0.8 s,
       constraints at 35 minutes against about 60, and the quiet runs of three corners not totalled.
     - medium
     - The daily table of the architecture is totalled from the same rates as CI, and the README gives the
       measured time of ``make run``.
     - Run ``daily-20261221-7fb89c`` (``make run`` in 1187 s on six cores after its runs were cached); the
       README.
   * - DR-64
     - The spread groups do not judge the table corners at new conditions: ``mocorr liberty`` on the
       ``ci`` fits of run ``ci-20261221-55b446`` left sg13g2_nand2_1 out at two of nine random conditions
       (B-Y cell_fall 4.76 % at 2507 ps, 1 fF, 1.18 V and -29 C; A-Y cell_rise 5.53 % at 1.601 V and
       -18.3 C), while three new spread groups of 300 points found no response past 2.6 %.
     - high
     - Every table is judged on corner groups (``[quiet] corner_groups``): the condition-group points at
       ten supplies and temperatures drawn inside the written range from each group's own seed. Two
       corner-line learning curves judged on the first group, ``corner``, set 256 edge points for every
       combinational table (64 a corner line) and 32 for every clock table; ``corner`` is then seen, and
       ``corner-2`` is the unseen gate of ``ci`` and ``daily``. ``mocorr liberty`` writes both cells of
       ``ci`` at both review conditions.
     - ``tests/test_corner_group.py`` (points exactly on the kit grid's corners, last intervals and
       corner-cell centres at each drawn condition; another seed draws other conditions; an 8 % bump at
       one grid corner that only the corner group reaches fails the arc and leaves the cell out, and 3.4
       and 3.6 % at one corner point pass and miss); ``tests/test_curve.py`` (the corner-line axis);
       runs ``curve-corners-20261221-2694a4`` and ``curve-corners-flop-20261221-b73f85``; the conditions'
       reports of the ``ci`` run named in the user guide, section Results.
   * - DR-65
     - A corner group of one condition's points cannot see the DR-64 miss.
     - high
     - A corner group holds the points of ten drawn conditions, 120 a table, and the corner-line curves are
       judged on it. Its runs are counted in the budget table of the user guide.
     - ``tests/test_corner_group.py`` (120 points, ten distinct conditions inside the written range);
       the first corner group found the B-Y misses of the ``ci`` fits of run ``ci-20261221-5ce647`` (5.59 %
       and 4.48 % at 2507.4 ps and 1 fF, run ``ci-20261221-8ba6e0``) while every spread group stayed under
       2.2 %.
   * - DR-66
     - The pass rule named only two judging groups, so a check built from it would only report the corner
       group.
     - medium
     - An arc passes when it passes every spread group, every corner group and, where a library is
       written, that condition's own group. The write stage, ``mocorr liberty`` and ``mocorr accuracy``
       read the spread and corner verdicts together, and refuse verdicts that lack a corner group.
     - ``tests/test_corner_group.py`` (an arc without a corner verdict is refused; a corner miss fails the
       arc at every condition); ``tests/test_accuracy_check.py`` (a ``mocorr liberty`` library whose corner
       group misses now is a problem).
   * - DR-67
     - The review's independent deck found the written D to Q cell_fall of sg13g2_dlhq_1 0.9 to 1.0 %
       slower than its own runs, and of sg13g2_dllrq_1 0.6 to 0.8 % slower, with cell_rise within 0.1 %.
     - low
     - Not reproduced, and recorded. The project's deck starts from the settled operating point, and its
       fall agrees with a one-instance deck from the operating point within 0.004 % and with
       ``signoff``'s simulation within 0.01 %. A fall that follows a rise approaches that figure from
       below (-0.89 % 10 ns after the rise, -0.07 % after 3 us, sg13g2_dlhq_1 at 251.7 ps, 3.8 fF, 1.2 V
       and 25 C), because the node between the data pull-down and the transfer device has not charged
       fully. Every history tried (a preceding rise, a gate write, a closed and reopened gate) moves the
       fall by -1.4 to +0.22 %, and looser step or tolerance settings move both edges together, so none
       gives a fall 0.9 % slower with the rise unchanged. The review's deck is needed to close the item.
     - ``tests/test_latch_fall_history.py`` (the settled instance within 0.05 % of the project's deck,
       the history instance -0.89 ± 0.10 %).
   * - DR-68
     - The Kriging menu search fitted ten candidates on every training point, about 70 s of work for a
       sg13g2_nand2_1 response at 672 points, and the fault builds repeated it.
     - medium
     - Kriging searches the extra axis and the delay scale on every point and the shifts on a seeded
       subset of 200 points, scores its three best candidates again on every point with their subset
       kernels, and fits only the winner on every point, at the search tolerance. A search on the subset
       alone took the 20 ps delay scale for the sg13g2_nand2_1 A-Y cell_rise, whose best candidate scored
       0.45 on every point against 0.235 at 100 ps, and missed the write bound at 3.91 %, so those two
       axes stay on every point. One BLAS-thread limit is set up once, not at every fit.
       ``[search] mode = "full"`` keeps the old search.
     - ``tests/test_transforms.py`` (the known shift is chosen, the carried winner is the least full-data
       score in both orders, the full search and small tables score every candidate on every point);
       ``tests/test_blas.py``; the lever table of the user guide (section Budget); runs
       ``ci-20261221-5ce647`` and ``daily-20261221-7fb89c``, and ``search:worst-error-change`` in
       ``signoff/pending`` for the rise of the B-Y cell_rise and the median.
   * - DR-69
     - ``mocorr liberty`` ran the 248 capacitance runs of the daily cells one after another, and each
       table's dozen condition points in one batch on one worker, so a new condition took 320 to 440 s
       on six cores.
     - medium
     - The capacitance decks take the other inputs as parameters and run in batch decks, the states of
       every cell that passes on one pool, and the condition points of every table on one pool.
     - ``tests/test_capacitance_pool.py``, ``tests/test_runner.py`` (several jobs on one pool); a new
       condition in 78 to 84 s on six cores on the fits of run ``daily-20261221-7fb89c``.

Findings of the corner-group step
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-70
     - A MARS basis kept columns that were nonzero on a handful of points. A frozen refit inside the
       hybrid's splits of the sg13g2_dlhq_1 GATE-Q cell_fall table with 64 edge points gave columns on 1
       and 5 of 205 points coefficients of 3e7 and 3e5, its prediction overflowed the delay scale, and
       the learning curve stopped with an error.
     - high
     - Every column must be nonzero on at least 10 of its fitting points (Friedman's end-span rule):
       the forward pass offers no hinge or product that is not, and a frozen refit gives such a column a
       coefficient of zero. Every MARS fit and every hybrid is fitted again.
     - ``tests/test_mars.py`` (no fitted column under 10 points; a frozen refit with 9 points under a
       column drops it and with 10 keeps it; the forward pass against direct solves under the same
       rule); run ``curve-corners-latch-20261221-f15fe3``.
   * - DR-71
     - The unseen ``corner-2`` group of the ``daily`` study found GATE to Q of sg13g2_dlhq_1 missing at
       the slow-slew, small-load corner (cell_fall 4.21 %, cell_rise 3.71 % at 1.641 V and 85.7 C, run
       ``daily-20261221-20ae47``), after the first corner group had shown it at 1.10 %, so one corner
       group of 120 points let the latch through.
     - high
     - 64 edge points on every latch enable table, from a learning curve judged on ``corner-2``; the
       ``daily`` study marks ``corner-2`` seen and gates on the new ``corner-3``.
     - Run ``curve-corners-latch-20261221-f15fe3``; the ``daily`` run named in the user guide, section
       Results.


Findings of the droop step
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-72
     - The quiet timeline of the clock-arc, enable and clock-gate decks has no room for a dip at every
       share. At the fast corner (18.6 ps, 1 fF, 1.70 V) a second dip at share 1.5 ran past the stop by
       86 to 183 ps, and on the clock gate the two dips overlapped by about 100 ps.
     - high
     - A droop sample widens its own gaps where needed, so that a dip at any share from -0.5 to 1.5 keeps
       300 ps of quiet rail from the other input events and the stop; quiet samples keep their timeline,
       and a placement that would still break the order is refused with its reason, for that point alone.
     - ``tests/test_droop_deck.py`` (the clearances at the box corners, refused placements).
   * - DR-73
     - At depth 0 the breakpoints of the flat dips move ngspice's time steps, so a latch's or the clock
       gate's slew differs from its quiet run by up to 0.286 %; the quiet slews themselves moved by 0.33 %
       at reltol 1e-5.
     - low
     - None in this step: tightening the transient tolerance would rerun every cached sample. The delays
       agree within 0.030 %.
     - Listed as ``test:droop-deck:depth-zero-slew``.
   * - DR-74
     - No droop budget of the learning curve brought a slew of sg13g2_dfrbp_1 within 5 % (8.92 % and
       11.25 % at 640 Latin hypercube points, 9.31 % and 10.06 % under LOLA-Voronoi). The worst slew
       points lie at loads of 1.3 to 26 fF, where Q's edge lasts 15 to 95 ps, with the dip starting
       inside or just before that edge. 640 Latin hypercube points also did worse than 320 on cell_fall
       (5.36 % against 4.27 %).
     - medium
     - Models that miss are not claimed and stand in ``signoff/pending`` with their figures; the count is
       320, where every delay passed the curve's groups.
     - Run ``curve-droop-20261221-b10cf5``; ``mocorr accuracy`` in CI.
   * - DR-75
     - One droop point whose dips could not be placed raised out of the whole simulate stage.
     - medium
     - The point is refused with its reason and counts as a failed sample of its group.
     - ``tests/test_droop_curve.py`` and ``tests/test_droop_flow.py`` (rejected points counted, a second
       one past 2 % stops the stage).
   * - DR-76
     - The ``daily`` droop groups found delays that the curve's groups had not shown: on sg13g2_dfrbp_1 a
       dip that starts 0.2 to 0.34 quiet delays before the 50 % crossing of a 2.0 to 2.3 ns clock ramp at
       1.55 to 1.63 V makes the flop switch 12 to 21 % early, and the model at 320 points missed there by
       up to 22 %. Only 2 of 32 droop models of the ``ci`` and ``daily`` runs are claimed.
     - high
     - None in this step. The models stand in ``signoff/pending`` with their figures and are not claimed;
       the quiet libraries are unaffected. A droop response that follows such features needs a design
       that places more points where the dip meets an input or output edge.
     - Run ``daily-20261221-feecb0``; ``mocorr accuracy --study daily``.


Findings after the droop step
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR-77
     - The user guide never named the edge its tables hold for: a linear ramp whose 20 to 80 % time is
       the table slew.
     - low
     - The user guide, section Accuracy, names it.
     - None; a change to the documents alone.

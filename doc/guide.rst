Mocorr user guide
=================

Mocorr answers one question for a chip team: can a surrogate fitted to a few hundred ngspice runs stand
in for full characterisation when supply and temperature move? You give it a study. It samples slew,
load, supply and temperature for each cell, runs generated ngspice batch decks on the IHP SG13G2 kit,
fits Kriging, RBF, MARS and a hybrid of the three to every delay and slew response over a short menu of
input and response transforms, chooses one method and one transform by cross-validation on the training
points, judges the chosen model on points outside its training set, and writes Liberty only for arcs that pass.
On the tables you name, an adaptive design (LOLA-Voronoi) is run beside the Latin hypercube with the same
number of runs, and a study stage measures the claims of the method's paper on this project's own runs.
``signoff`` then reads the Liberty in OpenSTA and Yosys, compares it with the kit's tables and simulates
it again.

Running a study
---------------

``make run`` builds ``.venv``, runs the shipped ``daily`` study into ``build/daily/`` and signs its two
libraries off with ``signoff run signoff/mocorr-daily.toml``. The 17,456 ngspice runs of the seven cells
of the previous release took 2462 s on five cores beside 1957 s on two more, and the corner groups and
edge points of this release added 3,817 (960, 1,536 and 1,321 new runs in three simulate stages, the
last being ``corner-3``). With all but the last 1,321 in the cache, ``make run`` took 1269 s on six cores (run
``daily-20261221-5308c1``): those runs 204 s, fitting 678 s (72 responses, five methods each, all fitted
again because MARS changed), Liberty at both conditions 39 s, the study stage 253 s and ``signoff`` about
110 s, ending with ``SIGNOFF PASS``. A rerun of an unchanged study reuses every run and fit: a ``make
run`` of the previous release after a change of the write stage alone took 215 s (run
``daily-20261221-23a95e``) and wrote the same tables.

``make test`` runs the unit tests, the ``ci`` study into ``build/ci/``, its accuracy check, ``signoff run
signoff/mocorr.toml`` and the comparison of the project's simulator with signoff's. Every study builds
under a folder of its own name, so two studies never replace each other's libraries, and all of them
share the ngspice cache in ``build/cache``. You can run one stage at a time:

.. code-block:: sh

   .venv/bin/mocorr simulate --study ci
   .venv/bin/mocorr fit --study ci --cells sg13g2_dfrbp_1
   .venv/bin/mocorr accuracy --study ci

Every stage prints the run identity (study, UTC date and a short hash of the configuration, the commit
and any uncommitted change to the package). Figures in this guide name the run that made them.

While ngspice runs, a terminal shows one bar for each table with the count of finished runs and an
estimate of the time left. When the output goes to a log or a pipe, each table writes one plain line
for every tenth of its runs instead, so the log holds no carriage return. The fit stage reuses a fit
whose training rows, methods, seed, transform menu, fitting code (every module that a fit runs),
numerical libraries and Python version are all unchanged, and says so for each response; any change
refits that response. Ctrl-C or SIGTERM stops a run with one line that says what was kept: the cache
holds every finished ngspice run, so a rerun starts where the stopped one ended, and the plan and result
files of a stage are replaced only when they are whole. No worker or ngspice run is left behind. A run ends with a summary
that names the accuracy report, the histograms and every library of the study with the run that wrote
it, and the cells left out of each.

Once a study is fitted, you can write Liberty at a supply and temperature of your own:

.. code-block:: sh

   .venv/bin/mocorr liberty --study ci --vdd 1.55 --temp -20

The command runs that condition's own judging points (the table corners, last-interval midpoints and
corner-cell centres of every table, 12 runs a table) and the pin-capacitance runs of every input in every
state of the other inputs (4 for sg13g2_nand2_1, 12 for sg13g2_dfrbp_1), all cached, writes only the arcs that pass there and in
every spread and corner group of the study, and prints how many new ngspice runs it took. The library lands in
``build/ci/lib/tt_1p55V_m20C.lib`` beside a short report ``build/ci/lib/tt_1p55V_m20C.md``, and the
study's written list ``build/ci/lib/written.json`` records it with its verdicts, so ``mocorr accuracy``
checks it as well. ``--name`` sets
another name and ``--process`` another corner of the study. A supply outside 0.80 V to 1.65 V or a
temperature outside the training box (-50 C to 135 C) is refused before anything runs, and a run that
fails leaves the library and report of the last good run in place. A temperature outside -40 C to
125 C is written with an extrapolation mark in the header comment and in the report, and no accuracy
figure is claimed for it: every arc row of that report gives its measured word followed by
"(extrapolated, not claimed)". Every command without ``--study`` works on the ``daily`` study.

The ``write`` stage refuses a condition that the ``evaluate`` stage of the same build has not judged on
its own points, so a study file with a new condition must go through ``plan``, ``simulate`` and
``evaluate`` first, or through ``mocorr liberty``.

Cells and arcs
--------------

The catalogue reads the functional groups of the kit Liberty (pins, functions, the ``ff``, ``latch``,
``statetable`` and ``test_cell`` groups, the clock-gate attributes and the timing arcs without their
values) and the port order of the kit netlist. Each cell's subcircuit is written to
``build/STUDY/netlists/CELL.sp``, and every deck includes that copy. The writer puts every one of those
groups and attributes back as the kit has them, with ``timing_type``, ``timing_sense``, ``when`` and
``sdf_cond`` of each arc; the arc of sg13g2_slgcp_1 has no ``timing_type`` in the kit and none in the
written file.

.. list-table::
   :header-rows: 1

   * - Cell
     - Built arcs
     - Deck
   * - sg13g2_dfrbp_1
     - CLK to Q and Q_N, both output edges (``rising_edge``, ``non_unate``)
     - ``clock_arc.sp``: clear pulse, a clocked write of one, then of zero
   * - sg13g2_dfrbpq_2
     - CLK to Q
     - ``clock_arc.sp`` with Q alone
   * - sg13g2_sdfbbp_1
     - CLK to Q and Q_N, once with ``when : "SCE"`` and once without
     - ``clock_arc.sp`` twice: SCE low with D captured, and SCE high with SCD captured; the other data
       pin is driven opposite, so a wrong capture fails the level checks; SET_B is held high
   * - sg13g2_dlhq_1
     - D to Q (``combinational``, ``positive_unate``) and GATE to Q (``rising_edge``, ``non_unate``)
     - ``transparent_arc.sp``: GATE held open in two instances, D rising in one and falling in the
       other; ``enable_arc.sp``: GATE closes to store a zero, D changes while it is closed, and GATE
       opens at the table slew
   * - sg13g2_dllrq_1
     - D to Q and GATE_N to Q (``falling_edge``)
     - the same two decks with GATE_N low for open and RESET_B held high
   * - sg13g2_slgcp_1
     - CLK to GCLK (``positive_unate``) with GATE high and SCE low; the states with SCE high are not
       measured yet and stand in ``signoff/pending``
     - ``gate_arc.sp``: GATE held high, so the low phase latches it, then one clock pulse
   * - sg13g2_nand2_1
     - A to Y and B to Y, the other input high (``combinational``, ``negative_unate``)
     - ``comb_arc.sp``: the related input rises, then falls

A flip-flop and a closed latch are brought into their state by a clear pulse or a clocked write before
the measured edge. A latch with its enable open stores nothing, because the data level sets the output
at the operating point, so the transparent deck and the clock-gate deck start there. A write through the
open latch was tried first. It left the node between two series devices of sg13g2_dlhq_1 at 0.307 V
against 0.165 V settled, and the D to Q rise came 0.55 % early against an independent deck. The same
node made a falling data edge 1 ns after a rising one come 1.30 % early against ``signoff``'s simulation
(run ``ci-20261221-a7d179``, 251.7 ps, 3.8 fF, 1.2 V, 25 C), so the transparent deck moves the data of two
instances at once, each from its own operating point, and measures the rise in one and the fall in the
other. Data and
enable inputs settle 1000 ps × (1.2 V / vdd)² + 500 ps ahead of a measured edge. At the slowest corner of
the box (0.75 V, -50 C, 2507 ps, 300 fF) twice that time moved no delay of any new deck by more than
0.034 % (``tests/test_sequential_decks.py``).

An arc that the kit gives with a ``when`` is written from the table of its own side state. An arc
without one takes each of its four tables as the pointwise greatest over the tables of every state it
covers, so a table has no step where two states cross. Each measured state is judged and listed under
its own name, such as ``CLK-Q@SCE=1``, and the written arc passes only when every state it is taken from
passes.

Input capacitance comes from ``pin_cap.sp``: the charge drawn from the pin's source over each edge,
divided by the swing, at the written condition, in every state of the other inputs. The written
``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` are means over the states where the pin
acts, and ``rise_capacitance_range`` and ``fall_capacitance_range`` give the least and greatest of those
states. A pin of a combinational cell acts where toggling it toggles the output (sg13g2_nand2_1 pin A
with B high). A pin of a flip-flop or a latch acts with the clear and preset inactive, except those pins
themselves, which act in every state. A pin of the clock gate acts in every state. The report of each written condition holds the table by state. The ``RESET_B`` and ``SET_B`` arcs, the
constraints and the power groups are not built yet and stand in ``signoff/pending``.

The states matter for sg13g2_dfrbp_1 pin D. D drives only a NAND gate with RESET_B. With RESET_B high the
gate's output follows D, and D draws the gate-drain charge as well, 1.72 fF at 1.2 V and 25 C in both
clock states. With RESET_B low the gate's output is held high and D draws 0.96 fF rising and 1.04 fF
falling. The first slice wrote the mean over all four states (1.36 fF). In run ``ci-20261220-2d9026``
``signoff`` measured D from 0.965 fF to 1.72 fF over its states, and the written 1.721 fF lies at the top
of that range; for sg13g2_nand2_1 pin A it measured 2.255 fF to 3.748 fF against the written 3.745 fF,
the low end being B low, where A does not act. An independent
small-signal deck (``tests/cases/check_pin_cap_ac.sp``: AC runs at 1 MHz at each DC bias of the pin from
0 V to the supply, integrated over the bias) agrees with charge over swing within 0.02 % for D with
RESET_B high and within 0.11 % for sg13g2_nand2_1 pin A with B high (``tests/test_capacitance.py``).

Decks and step control
----------------------

A batch deck loops over its samples with ``alterparam`` and ``reset``, sets the temperature with
``option temp`` after each ``reset`` and runs ngspice on one thread (``set num_threads=1``; ngspice 45
otherwise starts two OpenMP threads whatever ``OMP_NUM_THREADS`` says). Every sample prints one line
with its last time point and the temperature seen by a ``temper`` probe. A sample is rejected when the
transient stops short, the temperature differs, a stored state is not within 10 % of its rail, a
measurement fails, or a sequential delay or any slew is zero or less. The stored states are checked
first, because a wrong capture also leaves an edge unmeasured, and its level names the cause. A combinational delay may be negative when
both crossings are measured, because a slow input ramp can let the output cross first. A rejected sample
is rerun alone once; a training sample that still fails is listed and left out of the fit, and a judging
sample that still fails counts as a miss of its arc.

The transient runs with ``reltol=1e-4 trtol=1 chgtol=1e-16`` and a step limit of twice the fastest edge
(the input ramp or a lower bound of the output slew), between 1 ps and 100 ps. The window is sized for
each sample from a bound of its delay. The test ``tests/test_steps.py`` halves the step limit at the
fastest corner of the box (1.70 V, -50 C, 18.6 ps, 1 fF) and at the slowest (0.75 V, -50 C, 2507 ps,
300 fF). No delay or slew of sg13g2_dfrbp_1 moved by more than 0.051 %, and a sample took about 1 s of
ngspice alone and about the same in a batch. Without the tight tolerances the same halving moved the
fastest corner's output slews by 1.3 to 1.6 %. For comparison, a global 1 ps step limit over a fixed
32 ns window took 12.4 s for the fastest-corner sample while other runs shared the machine.

The clock-arc deck loads every output of a flip-flop with the table load, as the bench of ``signoff``
does, so the tables of Q in a two-output flip-flop (sg13g2_dfrbp_1, sg13g2_sdfbbp_1) hold for Q_N loaded
alike. Liberty indexes a table by the load on its own pin only, so if you leave Q_N open, CLK to Q runs
slower than its table says. The project's own deck, run with and without Q_N's load at tt, gave these
shifts of CLK to Q with Q_N open:

.. list-table::
   :header-rows: 1

   * - Cell, at 50 ps, 1.2 V and 25 C
     - 1 fF
     - 5 fF
     - 23.4 fF
     - 100 fF
   * - sg13g2_dfrbp_1 cell_rise
     - +1.15 %
     - +3.37 % (201.61 to 208.41 ps)
     - +3.87 %
     - +2.30 %
   * - sg13g2_dfrbp_1 cell_fall
     - +0.78 %
     - +2.12 %
     - +2.43 %
     - +1.49 %
   * - sg13g2_sdfbbp_1 cell_rise, SCE low
     - +0.61 %
     - +2.10 %
     - +2.79 %
     - +1.93 %
   * - sg13g2_sdfbbp_1 cell_fall, SCE low
     - +0.50 %
     - +1.55 %
     - +1.98 %
     - +1.40 %

The Q slews move by up to -3.5 % (0.68 ps) at 1 fF and by less than 1.2 % from 5 fF on, and Q_N's delays
move by at most 0.1 % when Q is left open instead. Every written library that holds such a cell states
the condition and the 5 fF figure in its header comment. The test ``tests/test_output_load.py`` runs the
project's deck and a second deck (two sg13g2_dfrbp_1 instances on the same sources, one with Q_N open) at
50 ps, 5 fF, 1.2 V and 25 C: both give +3.37 % on cell_rise and +2.12 % on cell_fall, and the test fails
when they differ by more than 0.5 percentage points or the header figure does. The paths step will
measure what an open Q_N does to a whole path.

The D to Q tables of a latch are measured from the settled state, with D held long enough for every
internal node to reach its operating point. A fall soon after a rise is faster, because the node between
the data pull-down and the transfer device has not charged fully: 0.89 % faster 10 ns after the rise and
0.07 % faster after 3 us for sg13g2_dlhq_1 at 251.7 ps, 3.8 fF, 1.2 V and 25 C. The test
``tests/test_latch_fall_history.py`` measures both instances in one deck against the project's deck.

Sampling and fitting
--------------------

.. list-table::
   :header-rows: 1

   * - Input
     - Range
     - Design scale
     - Fitting scale (menu)
   * - slew (20 to 80 %)
     - 18.6 ps to 2507.4 ps
     - log
     - log(slew + a), a in 0, 20 and 100 ps
   * - load
     - 1 fF to 300 fF
     - log
     - log(load + c), c in 0, 2, 4 and 8 fF
   * - supply
     - 0.75 V to 1.70 V (written 0.80 V to 1.65 V)
     - log(vdd - 0.45 V)
     - log(vdd - v), v in 0.45, 0.30 and 0.60 V
   * - temperature
     - -50 C to 135 C (written -40 C to 125 C)
     - linear
     - linear

The training design of each table holds the 16 corners of the box, a Latin hypercube, and points on the
four faces where slew or load sits at an end of its range, because table edges are written there. A
study may add points on the four edges where slew and load both sit at an end of their range
(``[quiet] edges``, a number of fours, for every deck kind or by deck kind), with supply and temperature
from a Latin hypercube of their own on each edge. Slew and load span the kit's index grid, so these edges
are the corner lines of every written table: the four table corners at every supply and temperature. The
``ci`` and ``daily`` studies put 256 on the edges of each combinational table, 64 on each corner line,
because the slow-input corner (slowest slew into the lightest load) is where sg13g2_nand2_1's delays and
slews bend most and where a Latin hypercube leaves the fewest points; the count comes from the
corner-line learning curves below, which also set 32 for every clock table and 64 for every latch
enable table. The clock-gate table keeps its 32, and the latch data tables take none, because they did
not come near the bound on a corner group. The
Latin hypercube is drawn with scipy's ``random-cd`` optimization, which lowers its centred discrepancy and
leaves fewer holes in the box. The number of Latin hypercube points is set for each deck kind: the
``ci`` study draws 200 for the flip-flop's clock arc and 560 for each input of sg13g2_nand2_1 (see the
learning curve below).

Judging points are drawn in groups of three kinds:

- spread groups of uniform points over the box (100 each in ``ci``, 200 in ``daily``), each from a seed
  of its own that its name sets;
- corner groups: the points of a condition group at each of ten supplies and temperatures drawn
  uniformly inside the written range (0.80 V to 1.65 V, -40 C to 125 C), 120 points a table, each group
  drawing its conditions from a seed of its own for each table;
- one condition group at each written condition: the four table corners, the midpoints of the last
  intervals along the edges, and the centres of the four corner cells of the kit grid.

Uniform spread points rarely fall at the corners of the slew and load grid, where a condition group's
points lie and where STA reads a table for the slowest and fastest nets. A corner group judges those
points at conditions that no library was written for, so that ``mocorr liberty`` at a new condition
reads a table that was judged where it matters. One condition's dozen points are too few for that: the
misses that sent sg13g2_nand2_1 out at two of nine drawn conditions were 2 of 216 points (see
Learning curve).

``[quiet] spread_groups`` is a count (``spread``, ``spread-2`` and on) or a list of names, and
``[quiet] corner_groups`` a list of names (``corner``, ``corner-2`` and on; ``corner`` when the study
names none), so that a new group with a new seed can be added without drawing the ones between. A
group that served a decision, such as the choice of a training count, is listed in ``[quiet] seen``.
Seen groups still gate every fit, but only unseen groups are held out in the full sense, and reports
mark each group seen or unseen. A study whose spread groups or whose corner groups are all seen is
refused when it loads: add a new group. The ``ci`` study judges ``spread``, ``spread-2``, ``spread-3``
and ``spread-7``, of which ``spread-3`` and ``spread-7`` are unseen, and ``corner-2`` (unseen);
``corner`` served the curves below and is no group of ``ci``. The ``daily`` study judges ``spread`` to
``spread-3`` (seen), ``spread-8`` (unseen), ``corner`` and ``corner-2`` (seen) and ``corner-3``
(unseen).

Delays are fitted as ``asinh(d / s)``, which is logarithmic for large delays and passes through zero,
and slews as logarithms. The shifts a, c and v and the delay scale s (20 or 100 ps) are chosen for each
response and each method from the study's menus by 5-fold cross-validation on the training points. The
menu ``slew_load_axis = [0, 1]`` also lets the search add a fifth fitting axis, the difference of the slew
and load axes on the unit scale. An output slew stays flat while the input is fast and then follows the
input ramp, and the bend lies where the input slew overtakes the output's own, which moves with the load,
so it runs across the slew and load axes. The extra axis gives Kriging's anisotropic kernel a length
scale along that direction. RBF never takes it, because its linear tail is singular on a column that is
the difference of two others. A menu without the key leaves the axis out.

The search starts from the first entry of every menu, tries each entry of one axis with the others held
at their best so far, keeps the lowest score (the earlier entry on a tie), and goes on to the next axis
in the order extra axis, delay scale, load, slew and supply; a delay response tries at most 10 candidates
and a slew 9. Each candidate is a Kriging fit with one optimizer start, stopped once the likelihood
changes by less than 1e-5 of itself between iterations, and its folds reuse that fit's kernel.

Kriging searches the extra axis and the delay scale on every training point, and then the load, slew
and supply shifts on a seeded subset of 200 training points, starting from that choice. The three
candidates with the lowest subset scores are scored again on every training point, each with its subset
kernel held (one factorisation a fold), and the lowest of those scores wins. A subset kernel that is
singular on every point, as a noise term at its floor can be, gets a one-start fit of its own instead.
The winner is fitted once more on every point from its subset kernel, with one optimizer start at the
search tolerance and no random restarts. A table of 200 points or fewer is searched in full, and RBF and
MARS always are, because they fit in well under a second a candidate. A full search fits the winner
again to scipy's default tolerance from its candidate's optimum, with no random restarts, because three
restarts never moved that optimum on the eight nand2 responses at 880 points and took 37 to 56 % of each
Kriging fit (design review DR-50). Set ``[search] mode = "full"`` in a study to search every candidate on
every point, as before this release, so that you can compare the two; ``points`` and ``carried`` set the
subset size and the number of candidates scored again. The search is part of every fit's key, so
changing it refits. Every nand2 delay took a load shift: a plain logarithm
of the load bends the delay sharply below a few fF, where the output node's own capacitance dominates.

Methods
-------

Each response gets a model from every method of the study, each over its own transform menu.

.. list-table::
   :header-rows: 1

   * - Method
     - Model
     - Folds of the choice
   * - ``kriging``
     - Gaussian process, anisotropic Matern 5/2 plus white noise, one optimizer start from the transform
       search's optimum, fixed random state
     - reuse the full fit's kernel
   * - ``rbf``
     - thin-plate spline with a linear tail (scipy's ``RBFInterpolator``)
     - fitted afresh
   * - ``mars``
     - own MARS, pruned by GCV with C = D
     - fitted afresh
   * - ``mars-friedman``
     - own MARS, pruned by GCV with Friedman's penalty C(M) = M + 3(M - 1)/2
     - fitted afresh
   * - ``hybrid``
     - weighted sum of the ``kriging``, ``rbf`` and ``mars`` models
     - members refitted as in their own folds, weights solved again

The method with the lowest 5-fold cross-validation score on the training points (the root mean square of
the error over the write bound) is gated and written. The choice, the transform of each method, the
hybrid's weights and the score of every candidate are recorded in
``build/STUDY/models/SAMPLER/PROCESS/TABLE/RESPONSE.choice.json`` and in the evaluation report. Kriging's
folds reuse the full fit's kernel, which favours Kriging slightly, because its hyperparameters have seen
every fold. The MARS folds each search their own knots, because a basis chosen on all points would judge
MARS on points that placed its knots. The hybrid's folds refit its members as their own folds do (the
Kriging kernel kept, RBF and MARS fitted afresh) and solve its weights again on the fold's training
points alone, so neither its weights nor its MARS basis have seen the points that score it. Before, the
folds kept the full-data weights and basis, and the hybrid won 31 of 96 study fits on that score; a test
builds a delay on which those frozen weights win the choice and the fold-fitted ones lose it (design
review DR-49). The hybrid needs 42 training points for this, so that each fold leaves it enough for its
weights.

MARS works on the unit box of the transformed inputs. Its forward pass starts from the constant and adds
one mirrored pair of hinges, max(0, x - t) and max(0, t - x), at a time. A pair multiplies the constant
or a term of one input, so a term holds at most two inputs, and its knot t is a training value of its
input (the study's ``knots`` values at evenly spaced ranks, without the two ends). Each step takes the
pair that lowers the residual most, and the pass stops at the study's ``pairs`` (at most 2D + 1 = 9), or
when the best pair lowers the residual by less than ``least_improvement`` of itself. The backward pass
then removes one term at a time, the one whose loss raises the residual least, and keeps the model of
the lowest GCV = (1/N) Σ(y - ŷ)² / (1 - C/N)². With C = D the penalty does not change with the number
of terms, so only a term that adds nothing is dropped; Friedman's C(M) prunes terms that add too little.
Every column of the model must be nonzero on at least 10 of the points it is fitted on, after
Friedman's end-span rule: the forward pass does not offer a hinge or a product that is not, and a refit
of a kept basis on other points (the hybrid's splits) gives such a column a coefficient of zero. Without
the rule, a split of the sg13g2_dlhq_1 GATE to Q cell_fall table with 64 edge points refitted columns
that held 1 and 5 of its 205 points with coefficients of 3e7 and 3e5, and its prediction overflowed the
delay scale, which stopped the fit.
MARS is cheap beside Kriging: in run ``daily-20261220-98ea49`` (``reports/study-daily-20261220-98ea49.md``,
section Fit time at the full budget) a sg13g2_nand2_1 response of 1064 points took a median 3.1 s for
MARS over its transform menu and folds, and 339 s for Kriging.

The hybrid weighs its three members by least squares on the error over the write bound, with the
weights kept non-negative and summing to one, because the members' predictions are nearly collinear.
Ten random splits (fixed seeds) each take 75 % of the training points for the weights and 25 % for the
score. Inside a split, the weights are solved on out-of-fold predictions of five folds of its 75 %, and
the members refitted on the whole 75 % are scored on its 25 % by GCV with C = D. The split of the lowest
score keeps its weights, and the members stay fitted on every training point. The refits inside the
splits reuse the Kriging kernel and the MARS basis of the full fits, so each costs one factorisation or
one least-squares solve; those hyperparameters have seen every point, so the weights are not scored on
wholly independent points (design review DR-23).

Learning curve
--------------

``mocorr curve --budgets N N N`` fits every response of a study's tables at three or more training budgets
and judges each fit on the study's own judging groups. The combinational training count of the ``ci``
study, 560 Latin hypercube points with 32 edge points, comes from run ``curve-nand2-20261220-d82b37`` of
the study ``reports/curve-nand2.toml`` (``reports/curve-nand2-20261220-d82b37.md``). That study is the
``ci`` study's nand2 part, judged on ``spread`` and ``spread-2``, both condition groups, and ``spread-4``
to ``spread-6``, the three groups of a review draw that had found the earlier fits missing. It leaves out
``spread-3`` and ``spread-7``, so that ``ci`` keeps them unseen. Run ``curve-nand2-20261220-c6c2a1``
(``reports/curve-nand2-20261220-c6c2a1.md``) ran the same study before it had edge points. Each figure is
the worst relative error in % of the chosen model over those groups; a figure marked * is outside the
3.5 % or 1.5 ps needed to write it. The point counts include the 16 box corners and 64 face points.

.. list-table::
   :header-rows: 1

   * - nand2 response
     - extra axis, no edge points: 560 / 640 / 720 / 800 points
     - extra axis and 32 edge points: 592 / 672 / 752 points
   * - A to Y cell_rise
     - 2.96 / 3.17 / 8.23* / 6.02*
     - 1.84 / 2.19 / 2.59
   * - A to Y rise_transition
     - 3.29 / 1.53 / 2.64 / 1.52
     - 2.62 / 1.57 / 2.42
   * - A to Y cell_fall
     - 1.02 / 2.27 / 0.75 / 0.92
     - 0.99 / 2.27 / 0.70
   * - A to Y fall_transition
     - 1.81 / 1.88 / 1.93 / 4.00*
     - 1.65 / 1.85 / 1.86
   * - B to Y cell_rise
     - 0.82 / 1.09 / 0.81 / 0.79
     - 1.74 / 0.82 / 0.89
   * - B to Y rise_transition
     - 2.34 / 2.06 / 2.48 / 1.55
     - 2.31 / 2.04 / 2.46
   * - B to Y cell_fall
     - 3.68* / 4.55* / 1.25 / 2.28
     - 1.45 / 1.57 / 1.25
   * - B to Y fall_transition
     - 3.61* / 3.93* / 3.06 / 3.17
     - 3.61* / 3.24 / 2.64

The review draw had found sg13g2_nand2_1 A to Y rise_transition 4.05 % off at 158 ps, 1.32 fF, 0.754 V
and 7 C on ``spread-6``, with the earlier 880-point fits. A sweep of the input slew through that point
shows the cause: the output slew stays at 49.3 ps up to an input slew of about 105 ps and then rises
with it, and the fit rounded that bend off by up to 4.8 %. The extra axis lets the kernel follow the bend
(A to Y rise_transition passes from 640 points on). Without edge points the worst errors still came from
slow inputs into loads of 1 to 3 fF, near the edge where the slowest slew meets the lightest load, and
moved from one budget to the next (A to Y cell_rise 3.17 % at 640 points and 8.23 % at 720). With 32
edge points every response passes every group from 672 points on, so the ``ci`` study draws 560 Latin
hypercube points, the smallest count of the curve that passed, at 672 runs a table against 880 before.
``spread-4`` to ``spread-6`` served this choice and are no groups of ``ci``.

The earlier count of 800 came from three curves without the extra axis and edge points (runs
``first-slice-20261220-17c977``, ``ci-20261220-4f8bed`` and ``ci-20261220-56a640``). The first ran the
study ``reports/curve-first-slice.toml``, whose menu holds only the first slice's transform. The other two
ran the ``ci`` study with the menus above, first on a plain Latin hypercube and then with ``random-cd``.
Each figure is the worst over two spread groups of 100 points and both condition groups.

.. list-table::
   :header-rows: 1

   * - nand2 response
     - first-slice transform, plain design: 280 / 380 / 680 / 980 points
     - menus, plain design: 280 / 480 / 680 / 980 points
     - menus, ``random-cd`` design: 480 / 680 / 880 points
   * - A to Y cell_rise
     - 11.86* / 20.95* / 18.85* / 3.11
     - 4.44* / 5.22* / 7.13* / 1.39
     - 3.85* / 2.98 / 1.62
   * - A to Y rise_transition
     - 6.29* / 5.70* / 3.07 / 2.17
     - 6.47* / 2.64 / 4.55* / 1.99
     - 3.77* / 4.31* / 2.51
   * - A to Y cell_fall
     - 3.28 / 3.13 / 1.78 / 0.95
     - 3.06 / 1.68 / 1.54 / 0.95
     - 2.34 / 1.18 / 0.91
   * - A to Y fall_transition
     - 12.19* / 7.07* / 6.28* / 1.67
     - 11.72* / 3.64* / 6.86* / 1.44
     - 4.99* / 2.83 / 3.34
   * - B to Y cell_rise
     - 2.88 / 2.19 / 2.04 / 1.44
     - 3.80* / 1.78 / 2.57 / 0.81
     - 2.01 / 2.23 / 0.92
   * - B to Y rise_transition
     - 5.20* / 4.27* / 2.46 / 3.23
     - 5.95* / 3.49 / 2.15 / 2.70
     - 4.05* / 2.46 / 1.87
   * - B to Y cell_fall
     - 3.36 / 3.58* / 1.99 / 1.01
     - 2.76 / 1.71 / 0.99 / 0.94
     - 2.42 / 1.05 / 1.63
   * - B to Y fall_transition
     - 4.99* / 4.62* / 2.61 / 2.49
     - 5.72* / 2.32 / 2.81 / 2.72
     - 4.12* / 1.81 / 1.82

With a plain Latin hypercube and the menus, A to Y still got worse from 480 to 680 points (cell_rise
5.22 % to 7.13 %, fall_transition 3.64 % to 6.86 %), while the mean errors fell. The worst cell_rise
point (1349 ps, 1.1 fF, 1.38 V, 129 C) lay 0.21 from the nearest training point in the unit box, the
farthest of the 100 points of its spread group (median 0.125), so the design had left a hole near the
bend. The ``random-cd`` design lowers such holes, and 800 Latin hypercube points are its smallest budget at
which every nand2 response passed every group (the plain design passed at 900). Even so, A to Y
rise_transition rose from 3.77 % to 4.31 % between 480 and 680 points of that design, because the worst
of 100 points is a noisy figure; read a single step of the curve with that in mind.

The first slice's worse result with more points (the ``daily`` study, 364 points, against ``ci``, 280
points) had another cause as well: its fixed transform. With a plain logarithm of the load and a 20 ps
delay scale, A to Y cell_rise got worse from 280 to 380 points (11.86 % to 20.95 %) while its mean error
fell (1.16 % to 0.73 % on the first spread group). The added points improved the fit over the box and
left the small delays of slow inputs into light loads at high supply, where the delay rises and falls
again with slew, to a smoother model. The load shift and the 100 ps scale make that corner less steep on
the fitting scale. The menus alone did not suffice at 280 points, as the table shows.

Both spread groups and both condition groups of these curves served a choice of the count, so the ``ci``
study lists them as seen.

Corner-line points
~~~~~~~~~~~~~~~~~~

``mocorr curve --axis edges --budgets N N N`` varies the corner-line (edge) points of the tables
instead, from none, and keeps the study's Latin hypercube. Two such curves set the edge counts of this
release. Both are judged on the study's spread groups, on a new spread group ``spread-10`` and on the
first corner group ``corner``, which had found the misses; both leave out the groups that ``ci`` and
``daily`` keep unseen (``spread-3``, ``spread-7``, ``spread-8`` and ``corner-2``). ``corner`` and
``spread-10`` served these choices, so ``daily`` lists ``corner`` as seen and ``ci`` leaves it out. Each
figure is the worst relative error in % of the chosen model over every group and, after the slash, on
``corner`` alone; * marks a figure outside the 3.5 % or 1.5 ps needed to write it.

Run ``curve-corners-20261221-2694a4`` (``reports/curve-corners-20261221-2694a4.md``) of the study
``reports/curve-corners.toml``: the ``ci`` study's nand2 tables, 560 Latin hypercube points, 16 box
corners and 64 face points.

.. list-table::
   :header-rows: 1

   * - nand2 response
     - 32 edge points (672 in all)
     - 64 (704)
     - 128 (768)
     - 256 (896)
   * - A to Y cell_rise
     - 1.51 / 1.05
     - 2.50 / 1.11
     - 3.06 / 0.60
     - 1.50 / 0.56
   * - A to Y rise_transition
     - 1.66 / 1.36
     - 1.41 / 1.07
     - 1.42 / 0.67
     - 1.49 / 0.79
   * - A to Y cell_fall
     - 1.74 / 0.93
     - 0.73 / 0.60
     - 1.14 / 0.89
     - 1.09 / 0.65
   * - A to Y fall_transition
     - 1.52 / 1.15
     - 2.55 / 1.16
     - 1.58 / 0.54
     - 2.49 / 0.58
   * - B to Y cell_rise
     - 5.59* / 5.59*
     - 1.39 / 1.39
     - 0.69 / 0.69
     - 0.77 / 0.33
   * - B to Y rise_transition
     - 1.16 / 0.94
     - 1.16 / 0.65
     - 1.18 / 0.35
     - 1.06 / 0.37
   * - B to Y cell_fall
     - 4.48* / 4.48*
     - 2.56 / 2.56
     - 1.66 / 1.66
     - 1.06 / 0.89
   * - B to Y fall_transition
     - 1.98 / 1.88
     - 1.99 / 1.54
     - 1.93 / 1.32
     - 2.27 / 1.08

At 32 edge points, the count of the previous release, B to Y missed on ``corner`` alone, at the slow-slew,
small-load corner (2507.4 ps, 1 fF) at high supply: cell_rise 5.59 % at 1.584 V and 37.2 C, while every
spread group stayed under 2.2 %. The corner-group worst of B to Y halves or better with each doubling of
the edge points. 256 is the only count of the curve at which every response stays under 2.5 % on every
group; at 128, A to Y cell_rise came to 3.06 % on ``spread-2`` with another supply shift (0.6 V), a
noisy figure of the kind noted above. The ``ci`` and ``daily`` studies therefore put 256 edge points on
each combinational table, 64 on each corner line, which costs 224 nand2 runs a table (about 18 s on one
core) and fits of 896 points instead of 672.

Run ``curve-corners-flop-20261221-b73f85`` (``reports/curve-corners-flop-20261221-b73f85.md``) of the
study ``reports/curve-corners-flop.toml``: the ``daily`` study's sg13g2_dfrbp_1 clock table, 300 Latin
hypercube points, 16 box corners and 48 face points.

.. list-table::
   :header-rows: 1

   * - sg13g2_dfrbp_1 response
     - no edge points (364 in all)
     - 32 (396)
     - 64 (428)
     - 128 (492)
   * - CLK to Q cell_rise
     - 2.26 / 2.26
     - 0.89 / 0.89
     - 1.26 / 1.26
     - 0.62 / 0.26
   * - CLK to Q rise_transition
     - 0.89 / 0.89
     - 0.71 / 0.58
     - 0.98 / 0.50
     - 0.77 / 0.55
   * - CLK to Q cell_fall
     - 2.70 / 2.70
     - 0.93 / 0.93
     - 1.51 / 1.51
     - 0.84 / 0.36
   * - CLK to Q fall_transition
     - 0.38 / 0.35
     - 0.38 / 0.26
     - 0.40 / 0.26
     - 0.36 / 0.21
   * - CLK to Q_N cell_rise
     - 3.48 / 3.48
     - 1.12 / 1.12
     - 1.71 / 1.71
     - 0.88 / 0.42
   * - CLK to Q_N rise_transition
     - 1.22 / 1.22
     - 0.89 / 1.25
     - 0.59 / 0.34
     - 0.65 / 0.92
   * - CLK to Q_N cell_fall
     - 3.21 / 3.21
     - 0.99 / 0.96
     - 1.44 / 1.29
     - 1.01 / 0.27
   * - CLK to Q_N fall_transition
     - 1.66 / 1.66
     - 1.06 / 0.65
     - 0.96 / 0.51
     - 0.87 / 0.45

Without edge points the flop's clock table passed ``corner``, but CLK to Q_N cell_rise came to 3.48 %, at
the same slow-slew, small-load corner at 1.641 V and 18 C, 0.99 of the write bound. 32 edge points bring
every response under 1.3 % on ``corner``, for 32 flop runs a table (about 26 s on one core), so the
``ci`` and ``daily`` studies put 32 edge points on every clock table, 8 on each corner line. The first
corner group found no other deck kind near its bound: on the ``daily`` fits of run
``daily-20261221-9e9fc2`` (before these counts) the latch, enable and clock-gate tables came to at most
1.91 % on ``corner``.

The second corner group, ``corner-2``, then the unseen gate of the ``daily`` study, found one more: in
run ``daily-20261221-20ae47`` (``reports/daily-20261221-20ae47.md``) GATE to Q of sg13g2_dlhq_1 missed
with cell_fall 4.21 % and cell_rise 3.71 %, at the same slow-slew, small-load corner at 1.641 V and 85.7
C, and the write stage left the latch out. Run ``curve-corners-latch-20261221-f15fe3``
(``reports/curve-corners-latch-20261221-f15fe3.md``) of the study ``reports/curve-corners-latch.toml``
varied the edge points of both latch enable tables (300 Latin hypercube points, 16 box corners and 48 face
points), judged on the ``daily`` groups before ``spread-8``, on ``spread-10``, ``corner`` and ``corner-2``.
The figures are the worst on ``corner-2``, where the miss lay; no other group came nearer its bound.

.. list-table::
   :header-rows: 1

   * - response
     - no edge points (364 in all)
     - 32 (396)
     - 64 (428)
     - 128 (492)
   * - sg13g2_dlhq_1 GATE to Q cell_rise
     - 3.71*
     - 2.91
     - 2.36
     - 2.27
   * - sg13g2_dlhq_1 GATE to Q cell_fall
     - 4.21*
     - 3.32
     - 2.47
     - 2.30
   * - sg13g2_dllrq_1 GATE_N to Q cell_rise
     - 0.93
     - 0.51
     - 0.70
     - 0.28
   * - sg13g2_dllrq_1 GATE_N to Q cell_fall
     - 0.98
     - 0.58
     - 0.66
     - 0.31

The slews of both tables stayed under 0.9 % at every count. The ``daily`` study puts 64 edge points on
every enable table, 16 on each corner line: 32 passes only 0.18 points inside the write bound, and 128
gains 0.17 points on 64 for 64 more latch runs a table. ``corner-2`` served this choice, so ``daily``
lists it as seen and judges every table on a new unseen group, ``corner-3``. The latch data tables and
the clock-gate table stayed at most 1.84 % on ``corner-2``, and their designs are unchanged. In short,
the tables that take corner-line points are: every combinational table (256), every clock table (32),
every latch enable table (64) and the clock-gate table (32, from the earlier curve); the latch data
tables take none.

Samplers
--------

Every table gets the Latin hypercube design of the plan stage. A table named in ``[sampling]
adaptive_tables`` (or every table, with ``"all"``) is designed a second time by LOLA-Voronoi with the same
number of runs, and both designs are fitted with every method and judged on the same spread groups. The
sampler named by ``written`` is the one whose chosen models are gated and written; the shipped studies
write from the Latin hypercube. The ``daily`` study designs the sg13g2_dfrbp_1 clock arc and both nand2
tables by LOLA-Voronoi as well; the ``ci`` study designs none, so its flow has no study stage, and the
unit tests run the adaptive sampler and the study stage on stand-in tables.

LOLA-Voronoi starts from the 16 box corners and ``initial`` Latin hypercube points, and then adds
``batch`` points a round until the table's full budget is run. Before each round, every accepted point
is scored twice in the unit box of the default transforms:

* its nonlinearity (LOLA): a gradient is fitted by least squares through 2D = 8 neighbours chosen to lie
  close and spread around the point, and the score is the sum of the neighbours' distances from that
  plane; each response of the table is scored on its fitting scale, each score is divided by its sum over
  the points, and a point takes the largest over the responses;
* the volume of its Voronoi cell, estimated from ``monte_carlo`` uniform candidates a point (fixed seed)
  given to their nearest design point.

A point's rank is its cell volume plus its share of the nonlinearity, and each of the best-ranked points
receives one new point: the candidate of its cell farthest from it. A failed run keeps its cell, so no
new point is placed on top of it, and is left out of the scores. The neighbours are chosen greedily from
the nearest points rather than by the paper's search over every set; a probe of this step found the
greedy set within 0.94 of the best score on 200 points in two inputs and within 0.985 on 50 points in
four, and no test holds that figure. The design is written in run order to
``results/PROCESS/TABLE.lola-voronoi.csv`` with the round of each point, so its first N runs are the
design it would have made with a budget of N. Each round's runs are split over every worker, so
ngspice stays busy between two scorings, and scoring 1000 points of eight responses took about 0.25 s in
the same probe. The design does not depend on the number of workers: run ``ci-20261220-f4e842`` on two
workers and run ``ci-20261220-6cdc1f`` on five (``reports/ci-20261220-f4e842.md`` and
``reports/ci-20261220-6cdc1f.md``) wrote the same design file, byte for byte.

Study of samplers and methods
-----------------------------

The ``study`` stage, the last of ``mocorr run``, answers the two questions of the method's paper on this
project's runs: how many runs does LOLA-Voronoi save against a Latin hypercube for the same worst error,
and which method wins with four inputs. For every table that both samplers design, it fits every method
under both samplers at each budget of ``[curve] budgets`` and at the full design, and judges every fit on
the pooled unseen spread groups, leaving the seen ones out. A lower Latin hypercube budget is a design of
its own from the table's seed, with the same corners and faces, and costs new runs; a lower LOLA-Voronoi
budget is the first runs of the adaptive design, which is the design the sampler makes with that budget,
and costs none. The full budget reuses the fits of the fit stage.

.. code-block:: sh

   .venv/bin/mocorr study --study daily

The stage writes ``build/STUDY/study/``: ``curve.csv`` with the worst and mean error of every fit,
``learning-worst.png`` and ``learning-mean.png`` with one panel a response and one line for each method
and sampler, ``histogram.png`` with the error bins of each method under each sampler at the full budget,
and ``report.md``, which is also written to ``build/STUDY/reports/study-RUN.md`` (``--reports`` names
another folder, such as the repository's ``reports``). A response without a figure for one method,
sampler or budget stops the stage rather than drawing an empty panel. The report also gives the weights
of every hybrid fit and the seconds that each method took for one response at the full budget, read from
the ``RESPONSE.choice.json`` of each fit; a record that lacks one stops the stage.

The runs saved are read from the learning curves of the chosen method of each sampler. The better sampler
at the full budget is followed down its curve, log-linear between measured budgets, to where it first
reaches the worse sampler's full-budget worst error; the saving is the share of the full budget it did
not need, positive when LOLA-Voronoi is the better one. When the better sampler is already there at the
lowest budget, the saving is a lower bound: the report marks it "at least", and every median says how
many of its values are such bounds. The method claims compare every method's worst error at the full
budget, response by response. These figures are findings of the run that made them and never pass
marks. The paper's high-dimension claim, that MARS outperforms RBF and Kriging with many inputs, is
measured on the six-input droop family. When the study names a ``[droop] curve``, the stage runs the droop
learning curve of section Droop family on its ``curve_table`` under both samplers, pools the unseen droop
groups, and gives the claim at D = 6 beside the D = 4 figures, with the sampler claims on the droop family
and its own curves and histograms (``droop-curve.csv``, ``droop-learning-worst.png``,
``droop-histogram.png``).

The table below was made by run ``daily-20261220-98ea49`` (``reports/study-daily-20261220-98ea49.md``),
the ``make run`` of the ``daily`` study on all three built tables, each with 600 spread points. The
``ci`` study of that release compared the samplers on the sg13g2_dfrbp_1 clock arc alone; its run
``ci-20261220-f4e842`` (``reports/study-ci-20261220-f4e842.md``) gave the figures in brackets.

.. list-table::
   :header-rows: 1

   * - Claim of the paper (Section V)
     - Measured (four inputs unless the row says otherwise)
   * - LOLA-Voronoi needs up to 64 % fewer runs than a Latin hypercube for the same error
     - 28 % fewer runs for the median of 16 responses (from 66 % more to 54 % fewer), and fewer for 12 of
       16 (ci: 20 %, 7 of 8). The 66 % more of sg13g2_dfrbp_1 CLK to Q fall_transition is a bound: the
       Latin hypercube already reached LOLA-Voronoi's full-budget error at its lowest budget, so
       LOLA-Voronoi needs at least that many more. By method: Kriging 28 % (1 of 16 a bound), RBF 36 %,
       the hybrid 28 %, MARS 13 % more (2 bounds) and MARS with Friedman's penalty 1 % more (4 bounds).
   * - With equal runs, adaptive sampling lowers the worst error by up to 77 %
     - At the full budget LOLA-Voronoi's worst error was 11 % lower for the median response (from 53 %
       higher to 54 % lower), and lower for 12 of 16 (ci: 19 %, 7 of 8).
   * - Kriging and RBF are up to 1.5 times more accurate than MARS at low dimension
     - Kriging or the hybrid had the least worst error for every response under both samplers. MARS's
       worst error was 12.4 times the better of Kriging and RBF for the median response (from 3.8 to 34
       times) on the Latin hypercube, and 13.4 times on LOLA-Voronoi (ci: 8.4 and 10.0 times). Friedman's
       penalty changed this by less than 2 %.
   * - The hybrid lowers the worst error up to 3 times
     - The hybrid's worst error was 1.00 times its best member's for the median response (from 0.95 to
       1.19 times on the Latin hypercube, 0.87 to 1.07 on LOLA-Voronoi), because Kriging took nearly all
       the weight: 0.97 for the median of the 96 hybrids of the run (all budgets, both samplers), and
       0.69 at the least (ci: 0.97 and 0.75 over 48).
   * - MARS outperforms RBF and Kriging in high-dimensional problems
     - Not found on the droop family of sg13g2_dfrbp_1 CLK to Q (run ``daily-20261221-feecb0``,
       ``reports/study-daily-20261221-feecb0.md``, 640 points, pooled over the unseen ``droop-3`` and
       ``droop-8``, 400 points): Kriging or the hybrid had the least worst error for all four responses
       under both samplers. MARS came closer than with four inputs: its worst error was 3.6 times the
       better of Kriging and RBF for the median response on the Latin hypercube (from 1.16 to 6.05 times)
       and 3.1 times on LOLA-Voronoi, against 16.4 and 9.4 times at D = 4 in the same run.

MARS here is bounded by 9 hinge pairs (2D + 1), so 19 piecewise-linear terms must follow delays that
span two decades and bend at slow inputs into light loads. Its mean error on sg13g2_nand2_1 A to Y
cell_rise stayed at 8 % while Kriging's fell to 0.15 %. The learning curves are noisy one step at a
time: a worst error of 600 points can rise from one budget to the next, as the flip-flop's CLK to Q
fall_transition did under LOLA-Voronoi. Read the savings as a median over responses, not as a figure of
one response.


Droop family
------------

The droop family models the clock-to-output delay and slew of a sequential cell while its own supply
droops. It has the four quiet inputs and two more.

.. list-table::
   :header-rows: 1

   * - Input
     - Range
     - Fitted as
   * - depth, a share of the DC supply
     - 0 to 10 %
     - linear
   * - share, the dip's onset after the 50 % crossing of the related edge, in units of the point's own
       quiet delay of the same output edge
     - -0.5 to 1.5
     - linear

The dip is a triangle on ``VDD`` of the cell alone, 100 ps down and 200 ps back up, so the rail never
falls below the 80 % slew threshold. Input sources keep their DC levels, and delays and slews are still
measured at 50 % and 20 to 80 % of the DC supply. One dip is placed for each measured edge of the true
output: Q of a flip-flop (rising at the first clock edge, falling at the second), Q of a latch after each
opening of its enable, and GCLK of the clock gate on both clock edges. Q_N is measured but not modelled,
because its edge lies 0.78 to 1.18 times Q's delay over the load range in the kit's tt tables, and one
placement cannot keep both overlap regions in one place. Because the share is measured in quiet delays,
the region where the dip overlaps the output edge stays near share 1 at every slew, load, supply and
temperature. The report also gives the onsets in ps.

Each droop point is a quiet point of the same table, and its dips are placed from the delays that its own
quiet sample measured, so the quiet table runs first and a droop point costs one drooped transient. The
``{supply}`` field of ``clock_arc.sp``, ``enable_arc.sp`` and ``gate_arc.sp`` holds the rail: a quiet deck
renders byte for byte as before, so the cache keeps every quiet run, and a droop deck gets a ``pwl``
source whose depth and onsets are set with ``alterparam``. A droop sample also widens its own gaps, where
needed, so that a dip at any share keeps 300 ps of quiet rail from the other input events and the stop.
Each drooped sample measures where its dips landed, and a sample whose onset lies more than one time step
from the planned share times its quiet delay is rejected. A point whose quiet sample was rejected gets no
droop run and counts as a failed sample of its group.

The ``[droop]`` table of a study turns the family on.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``train``
     - droop training points a table, by deck kind (``clock_arc``, ``enable_arc``, ``gate_arc``), at
       least 32
   * - ``groups``
     - droop judging groups, ``droop`` or ``droop-N``, each naming the spread group whose points it takes
   * - ``seen``
     - the droop groups that served a decision; at least one must stay unseen
   * - ``curve``, ``curve_table``
     - the budgets of the droop learning curve and the table it runs on, for the study stage

A budget up to the quiet training count takes a seeded subset of the quiet training points, nested so that
a smaller budget is the start of a larger one. Past the quiet count, every quiet training point is taken
and the rest come from a Latin hypercube of their own, each with a quiet run for the placement alone,
which never joins the quiet fit. The depths and shares come from a Latin hypercube of their own. A droop
group takes its spread group's points, already run quiet, with a uniform depth and share from the seed of
its name. The written quiet model therefore never moves with a setting of the droop family:
``tests/test_droop_flow.py`` builds a study with and without it and finds every quiet plan, result and fit
record unchanged and every quiet fit reused. The plan, simulate, fit and evaluate stages build the droop
family after the quiet one, into ``plan/PROCESS/TABLE.droop.csv``, ``results/PROCESS/TABLE.droop.csv``
and ``models/droop/``. With ``--written-only`` they leave it out, as the planted faults do.

Every method is fitted on the six inputs with the transform that the quiet fit of the same response chose
on quiet training points, depth and share added as linear axes. MARS may add 13 hinge pairs (2D + 1 with
D = 6), and the hybrid scores its splits with C = 6. Cross-validation on the training points chooses the
method, as for the quiet family. Each response's model is judged on every droop group, seen and unseen, at
the specification's bound of 5 % or 2 ps, and is claimed only when every point passes and no sample failed.
A model that is not claimed stands in ``signoff/pending`` as ``accuracy:droop:STUDY:CELL/RESPONSE/PROCESS``
with its measured error. The key names the study, because the ``ci`` and ``daily`` studies fit the same
table from designs and groups of their own, so one study's model can pass where the other's misses.
``mocorr accuracy`` fails when a miss is not listed, when a listed model passes, or when the family was
not judged. The droop family is never written to Liberty. The evaluate
report gives it a section of its own, and ``evaluate/droop-histogram.png`` holds its error bins.

The deck is tested against its own physics in ``tests/test_droop_deck.py``, on sg13g2_dfrbp_1 at 100 ps,
20 fF, 1.2 V and 25 C unless named.

.. list-table::
   :header-rows: 1

   * - Check
     - Measured
   * - each dip lies at the share times the measured quiet delay within one time step (flip-flop at
       shares -0.5, 0.4 and 1.1, latch and clock gate at 0.4)
     - within 0.0064 ps
   * - at depth 0 the droop run equals the quiet run (0.05 % for delays, 0.1 % for slews)
     - delays within 0.030 %; the latch's and the clock gate's slews differ by up to 0.286 % at some
       shares, because the flat dips' breakpoints move the time steps (listed as
       ``test:droop-deck:depth-zero-slew``)
   * - a dip wholly after the output's 50 % crossing (share 1.1, depth 8 %) leaves the delay unchanged
     - +0.000 % rise, +0.004 % fall
   * - a deeper dip over the output edge (share 0.4) gives a longer delay
     - rise 262.50, 276.63 and 292.71 ps, fall 237.08, 246.77 and 258.04 ps at depths 0, 5 and 10 %
   * - a second deck written apart from the templates (``tests/cases/check_droop_clock.sp``), which
       runs the quiet transient first and places its own dips, agrees within 0.5 % at depth 8 % and
       share 0.4
     - delays within 0.005 %, slews within 0.200 %

Droop learning curve
~~~~~~~~~~~~~~~~~~~~

The droop training count comes from the learning curve of run ``curve-droop-20261221-b10cf5``
(``reports/curve-droop-20261221-b10cf5.md``), made with

.. code-block:: sh

   .venv/bin/mocorr curve --family droop --study reports/curve-droop.toml

on the sg13g2_dfrbp_1 clock table of the ``ci`` design at 160, 320 and 640 droop points under both
samplers, each judged on the droop groups ``droop`` and ``droop-2`` (100 points each), which no choice had
seen. LOLA-Voronoi's design on the six inputs starts from the 64 box corners and 64 Latin hypercube points,
and every one of its points runs a quiet transient for its placement, so it costs two transients a point.
The chosen method's worst error on either group:

.. list-table::
   :header-rows: 1

   * - Response
     - Latin hypercube 160 / 320 / 640
     - LOLA-Voronoi 160 / 320 / 640
   * - CLK to Q cell_rise
     - 5.93 / 4.24 / 4.90 %
     - 7.61 / 4.01 / 2.64 %
   * - CLK to Q rise_transition
     - 16.25 / 16.01 / 8.92 %
     - 21.47 / 17.46 / 9.31 %
   * - CLK to Q cell_fall
     - 11.05 / 4.27 / 5.36 %
     - 9.89 / 4.01 / 2.46 %
   * - CLK to Q fall_transition
     - 14.06 / 12.58 / 11.25 %
     - 17.45 / 15.83 / 10.06 %

The ``ci`` and ``daily`` studies take 320 points, the least budget at which every delay model passed both
groups. No budget brought a slew within 5 %, and 640 Latin hypercube points did not do better on the
delays (cell_fall 5.36 % on ``droop-2``), so 640 would double the runs without a model gained. Both groups
are seen in the later studies. The six worst slew points of each edge in run ``ci-20261221-3bef00`` lie at
loads of 1.3 to 26 fF, where Q's edge lasts 15 to 95 ps, with the dip starting at shares of 0.2 to 1.0,
inside or just before that edge; the errors there are 1 to 8 ps. LOLA-Voronoi at 640 points brought both delays to 2.6 % and under, at twice the transients.

Accuracy
--------

A judging point meets the specification when its error is at most 5 % or 2 ps, whichever is larger.
Every training and judging run drives the related pin with a linear ramp whose 20 to 80 % time is the
table slew, and the library carries no ``driver_waveform``, so the tables hold for such a ramp. A real
driver's edge has a slower tail above 80 %, and a cell that switches in that tail can be later and
slower than its table says.

A response is written at a condition only when every point of every spread group and every corner group,
seen or unseen, and of that condition's own group lies within 3.5 % or 1.5 ps, because the table adds interpolation error (0.5 %) and
signoff's simulation may differ from the project's (1 %). An arc is written only when all four of its
tables pass, and a cell only when all of its built arcs do. ``mocorr accuracy`` fails when a miss has no
row in ``signoff/pending``, when a listed arc has passed, or when a cell is written at a condition where
one of its arcs misses.

Reports, logs and the written list use three verdict words, the same for a response, a judging group
and an arc.

.. list-table::
   :header-rows: 1

   * - Word
     - Meaning
     - Written
   * - ``pass``
     - every judging point within 3.5 % or 1.5 ps, and no failed sample
     - yes
   * - ``miss``
     - every point within the specification (5 % or 2 ps), at least one past 3.5 % or 1.5 ps
     - no
   * - ``fail``
     - at least one point past the specification, or a failed sample
     - no

An arc or a group takes the worst word of its responses. When a cell is left out, the write log, the
condition's report and the library's header comment name every arc that kept it out and, within each
arc, every response with its word and worst figure on each group where it did not pass.

The short report of each run is ``build/STUDY/evaluate/report.md``; committed reports are in ``reports/``. In
them, the bracketed figure is the largest error in ps of the group, which may lie at another point than
the worst relative error. The evaluate stage builds its folder beside the last good one and replaces it
only when every table is judged.

Results
-------

The table below was made by run ``ci-20261221-5c4c9d`` (``reports/ci-20261221-5c4c9d.md``; study
``ci`` at commit 32ca0a9: 200 Latin hypercube points with 32 edge points for the flip-flop's clock table
and 560 with 256 edge points for each nand2 input, each with 16 box corners and 64 face points; four
spread groups of 100 points, the corner group ``corner-2`` of 120 points and a group of 12 points at each
written condition to judge each table). Kriging won the cross-validation for every response but
sg13g2_dfrbp_1 CLK to Q cell_fall, which the hybrid won with nearly all its weight on Kriging. Each
figure is the worst relative error of the chosen model over every judging group, then over the unseen
groups ``spread-3``, ``spread-7`` and ``corner-2``, and then on ``corner-2`` alone.

.. list-table::
   :header-rows: 1

   * - Arc
     - Chosen worst, every group
     - Chosen worst, unseen groups
     - Chosen worst, ``corner-2``
     - Verdict
   * - sg13g2_dfrbp_1 CLK to Q
     - 1.19 % (cell_fall, spread-2)
     - 0.99 % (rise_transition, spread-3)
     - 0.98 % (rise_transition)
     - written
   * - sg13g2_dfrbp_1 CLK to Q_N
     - 1.44 % (fall_transition, corner-2)
     - 1.44 % (fall_transition, corner-2)
     - 1.44 % (fall_transition)
     - written
   * - sg13g2_nand2_1 A to Y
     - 1.92 % (fall_transition, spread-7)
     - 1.92 % (fall_transition, spread-7)
     - 0.90 % (rise_transition)
     - written
   * - sg13g2_nand2_1 B to Y
     - 2.27 % (fall_transition, spread)
     - 1.27 % (rise_transition, spread-3)
     - 1.19 % (cell_fall)
     - written

On the same fits, ``mocorr liberty`` wrote both cells at the two conditions of the review, where the fits
of run ``ci-20261221-5ce647`` had left sg13g2_nand2_1 out (``reports/ci-20261221-5c4c9d-tt_1p18V_m29C.md``
and ``reports/ci-20261221-5c4c9d-tt_1p601V_m18p3C.md``, libraries in ``libs/ci-20261221-5c4c9d/``). The
worst figure of each arc on the condition's own 12 points a table:

.. list-table::
   :header-rows: 1

   * - Arc
     - 1.18 V, -29 C
     - 1.601 V, -18.3 C
   * - sg13g2_dfrbp_1 CLK to Q
     - 1.30 % (rise_transition)
     - 0.50 % (cell_fall)
   * - sg13g2_dfrbp_1 CLK to Q_N
     - 1.68 % (fall_transition)
     - 0.37 % (cell_rise)
   * - sg13g2_nand2_1 A to Y
     - 1.14 % (cell_rise)
     - 1.90 % (fall_transition)
   * - sg13g2_nand2_1 B to Y
     - 0.92 % (fall_transition)
     - 0.77 % (cell_fall)

Before this release, the fits of run ``ci-20261221-5ce647`` (32 edge points on the nand2 tables and none
on the clock table) missed there with B to Y cell_fall 5.94 % at 2507.4 ps and 1 fF (1.18 V, -29 C) and A
to Y cell_rise 4.42 % at 1885.2 ps and 1 fF (1.601 V, -18.3 C). Judged on the first corner group (run
``ci-20261221-8ba6e0``, ``reports/ci-20261221-8ba6e0.md``), the same fits missed B to Y cell_rise at
5.59 % and cell_fall at 4.48 %, both at 2507.4 ps, 1 fF, 1.584 V and 37.2 C, while no spread group went
past 2.2 %. No other condition was drawn to test the repair; the two above are the review's.

In ``.ci/run`` (run ``ci-20261221-5c4c9d`` on a clean clone, see Budget) both cells passed every item of
signoff's ``arcs`` check at both written conditions (74 items), the kit median error at
``typ_1p20V_25C`` was within the locked bound, the four planted faults were caught, and ``mocorr
signoff-compare`` found the project's own simulation within 0.49 % of signoff's at 32 points. The row
``search:worst-error-change`` of ``signoff/pending`` still stands for the cheaper Kriging search of the
previous release, measured on the fits before this release's edge points.

The ``daily`` study of commit db17031, run ``daily-20261221-5308c1`` (``reports/daily-20261221-5308c1.md``,
libraries in ``libs/daily-20261221-5308c1/``), wrote all seven built cells at both conditions, and
``signoff/mocorr-daily.toml`` signed them off (``reports/signoff-daily-20261221-5308c1.md``: lock 1 of 1,
liberty 50 of 50, logic 18 of 18, arcs 268 of 268, kit median error 3.05 % at ``typ_1p20V_25C``). It
trains 300 Latin hypercube points a sequential table with 32 edge points for every clock table and 64
for every latch enable table, 700 with 32 edge points for the clock gate and 1000 with 256 edge points
for each nand2 input, each with 16 box corners and 48 face points, and judges each table on four spread
groups of 200 points, three corner groups of 120 and 12 points at each condition. The unseen groups are
``spread-8`` and ``corner-3``. Each figure is the worst relative error of the chosen model; the last column
is the worst figure of run ``daily-20261221-7fb89c`` of the previous release, which had fewer edge points
and no corner group.

.. list-table::
   :header-rows: 1

   * - Cell and measured arc
     - Worst, every group
     - Worst, unseen ``spread-8`` and ``corner-3``
     - Worst, every group, run ``daily-20261221-7fb89c``
   * - sg13g2_dfrbp_1 CLK to Q
     - 0.93 % (cell_fall, corner)
     - 0.74 % (cell_fall, spread-8)
     - 1.57 %
   * - sg13g2_dfrbp_1 CLK to Q_N
     - 1.25 % (rise_transition, corner)
     - 1.23 % (rise_transition, spread-8)
     - 1.72 %
   * - sg13g2_nand2_1 A to Y
     - 1.49 % (cell_rise, spread)
     - 0.86 % (cell_rise, corner-3)
     - 2.19 %
   * - sg13g2_nand2_1 B to Y
     - 1.32 % (rise_transition, spread)
     - 1.24 % (fall_transition, spread-8)
     - 1.62 %
   * - sg13g2_dfrbpq_2 CLK to Q
     - 1.01 % (cell_fall, corner)
     - 0.88 % (cell_fall, spread-8)
     - 1.53 %
   * - sg13g2_sdfbbp_1 CLK to Q, SCE low
     - 0.61 % (cell_rise, corner-3)
     - 0.61 % (cell_rise, corner-3)
     - 1.05 %
   * - sg13g2_sdfbbp_1 CLK to Q_N, SCE low
     - 0.64 % (cell_fall, corner-3)
     - 0.64 % (cell_fall, corner-3)
     - 1.27 %
   * - sg13g2_sdfbbp_1 CLK to Q, SCE high
     - 1.24 % (cell_fall, corner)
     - 0.57 % (cell_fall, corner-3)
     - 0.59 %
   * - sg13g2_sdfbbp_1 CLK to Q_N, SCE high
     - 1.20 % (cell_fall, corner)
     - 0.64 % (cell_fall, corner-3)
     - 0.73 %
   * - sg13g2_dlhq_1 D to Q
     - 1.56 % (cell_rise, corner)
     - 1.07 % (cell_fall, spread-8)
     - 1.07 %
   * - sg13g2_dlhq_1 GATE to Q
     - 2.90 % (cell_rise, spread-8)
     - 2.90 % (cell_rise, spread-8)
     - 3.11 %
   * - sg13g2_dllrq_1 D to Q
     - 2.08 % (cell_rise, corner-3)
     - 2.08 % (cell_rise, corner-3)
     - 2.06 %
   * - sg13g2_dllrq_1 GATE_N to Q
     - 1.19 % (cell_fall, spread-8)
     - 1.19 % (cell_fall, spread-8)
     - 1.40 %
   * - sg13g2_slgcp_1 CLK to GCLK
     - 2.90 % (rise_transition, spread-3)
     - 1.48 % (cell_rise, spread-8)
     - 2.34 %

Every arc passes every group, the corner groups included. The worst figure fell for nine of the eleven arcs whose
tables took edge points (sg13g2_dfrbp_1 CLK to Q from 1.57 % to 0.93 %), and rose where the corner groups
judge points that no group judged before (sg13g2_sdfbbp_1 CLK to Q with SCE high from 0.59 % to 1.24 %
and sg13g2_dlhq_1 D to Q from 1.07 % to 1.56 %, both on ``corner``, and sg13g2_dllrq_1 D to Q from
2.06 % to 2.08 % on ``corner-3``) or the hybrid now takes MARS with a small weight (sg13g2_slgcp_1 CLK to GCLK rise_transition
from 2.34 % to 2.90 % on the seen ``spread-3``, the hybrid with 0.04 on MARS where Kriging won before). The whole ``make run`` took 1269 s on six cores after the runs of the training designs
were in the cache: 1321 new runs (the corner group ``corner-3``; the latch edge points were cached by their learning
curve), every fit
again because MARS changed (678 s, 72 responses), the study stage 253 s and ``signoff`` about 110 s.

The two SCE states of sg13g2_sdfbbp_1 give nearly the same clock-to-output figures, because the scan
multiplexer lies ahead of the master latch. With 300 points and no edge points the clock gate missed
(run ``daily-20261221-972f4a``): CLK to GCLK rise_transition was 7.16 % off on ``spread-3`` at 574 ps,
1.25 fF, 0.76 V and -32 C, where the output slew bends with the input slew as in sg13g2_nand2_1. The
learning curve of ``reports/curve-slgcp.toml`` (run ``curve-slgcp-20261221-a8fad8``,
``reports/curve-slgcp-20261221-a8fad8.md``), judged on ``spread`` to ``spread-3`` and a new draw
``spread-9`` and never on ``spread-8``, gave 6.58 % at 300 points with edge points, 3.00 % at 500 and
2.22 % at 700. Of the two passing budgets the study takes 700, which keeps every response under 0.64 of the
3.5 % bound against 0.86 at 500. The curve was run from a copy of that
file with ``workers = 4`` on commit 54fa3da.

The ``daily`` study of the earlier release, run ``daily-20261220-e03786``
(``reports/daily-20261220-e03786.md``), passed every arc of the first two cells on every group, and on its
unseen group ``spread-8`` the worst was 1.74 % (CLK to Q_N cell_rise). The libraries of that release's
run ``ci-20261220-ed7d2c`` are in ``libs/ci-20261220-ed7d2c/``. The results of the earlier release follow,
each with its run. Run ``ci-20261220-42867d`` of that release (``reports/ci-20261220-42867d.md``, libraries
in ``libs/ci-20261220-42867d/``) gave the same figures as run ``ci-20261220-2d9026``.

Run ``ci-20261220-2d9026`` (``reports/ci-20261220-2d9026.md``), with 800 Latin hypercube points a nand2
table and no extra axis, passed every item of signoff's ``arcs`` check with a kit median error of 4.2 %,
and ``mocorr signoff-compare`` found it within 0.49 % of signoff's simulation.

``mocorr liberty`` wrote both cells at three conditions of the fit of run ``ci-20261220-2d9026``, each
after 36 condition runs and 16 pin capacitance runs (52 new ngspice runs). The figure is the worst relative
error of the arc on that condition's own points; the spread groups are those of that run. The reports are
``reports/ci-20261220-2d9026-*.md``.

.. list-table::
   :header-rows: 1

   * - Condition
     - CLK to Q
     - CLK to Q_N
     - A to Y
     - B to Y
     - Points an axis (nand2, flip-flop)
   * - 1.55 V, -20 C
     - 0.53 %
     - 1.76 %
     - 1.20 %
     - 1.57 %
     - 18 to 27, 7 to 18
   * - 0.92 V, 83 C
     - 0.68 %
     - 1.69 %
     - 0.99 %
     - 1.48 %
     - 17 to 27, 7 to 14
   * - 1.40 V, 0 C
     - 0.92 %
     - 2.31 %
     - 0.54 %
     - 2.06 %
     - 18 to 26, 7 to 16

At 1.55 V and -20 C the flip-flop's CLK to Q_N cell_rise table needs 18 slew points, which the first
slice's 16-point limit could not give. OpenSTA and Yosys read the three libraries with no warning.

The ``daily`` study, with three spread groups of 200 points, is the stricter test of the count. With 800
Latin hypercube points a nand2 table (run ``daily-20261220-888077``) it missed on A to Y rise_transition
at 5.79 % on its second spread group, at 78.8 ps, 1.0 fF, 0.752 V and 95 C, a corner of the box outside
the written supply range. With 1000 points (run ``daily-20261220-02e2b2``) it passed every group, worst
3.38 % (A to Y rise_transition). Both studies now add the slew-less-load axis and 32 edge points (see
Learning curve), and the ``ci`` study draws 560 points.

Droop family results
~~~~~~~~~~~~~~~~~~~~

At 320 droop points a table, the chosen model of each droop response had these worst errors over every
droop group, seen and unseen (``ci``: run ``ci-20261221-3bef00``, groups ``droop`` and ``droop-3`` of 100
points; ``daily``: run ``daily-20261221-feecb0``, groups ``droop``, ``droop-3`` and ``droop-8`` of 200
points). A figure marked claimed is within 5 % or 2 ps on every point; every other model stands in
``signoff/pending`` with its figures on each group.

.. list-table::
   :header-rows: 1

   * - Table
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - ``ci`` sg13g2_dfrbp_1 CLK to Q
     - 4.24 %, claimed
     - 5.10 %
     - 11.27 %
     - 9.61 %
   * - sg13g2_dfrbp_1 CLK to Q
     - 22.01 %
     - 17.40 %
     - 18.19 %
     - 22.14 %
   * - sg13g2_dfrbpq_2 CLK to Q
     - 6.89 %
     - 7.96 %
     - 17.95 %
     - 17.96 %
   * - sg13g2_sdfbbp_1 CLK to Q, SCE low
     - 8.06 %
     - 4.31 %, claimed
     - 14.61 %
     - 13.16 %
   * - sg13g2_sdfbbp_1 CLK to Q, SCE high
     - 5.69 %
     - 8.29 %
     - 15.91 %
     - 16.24 %
   * - sg13g2_dlhq_1 GATE to Q
     - 6.01 %
     - 6.08 %
     - 26.32 %
     - 25.14 %
   * - sg13g2_dllrq_1 GATE_N to Q
     - 8.99 %
     - 8.19 %
     - 15.93 %
     - 21.23 %
   * - sg13g2_slgcp_1 CLK to GCLK
     - 5.96 %
     - 9.23 %
     - 19.76 %
     - 26.06 %

Two models of 32 are claimed. The ``daily`` groups, twice the size of the curve's, found what the curve
did not: on sg13g2_dfrbp_1 the four worst delays lie at clock slews of 2.0 to 2.3 ns and supplies of 1.55
to 1.63 V with the dip starting 0.2 to 0.34 quiet delays before the clock's 50 % crossing. A dip there
lowers the switching threshold of the clock input while its slow ramp is still rising, so the flop
switches early, and the delay falls 12 to 21 % below the quiet one (200.7 against 255 ps at the worst
point), a change that the fits at 320 points did not follow. The slews miss at small loads, as the curve
showed (section Droop learning curve). These droop models are findings, not claims, and the quiet
libraries are written as before.

Liberty
-------

The writer copies the kit header's units, thresholds and slew derate, sets the operating conditions to
the written supply and temperature, and writes ``pg_pin`` groups with a ``voltage_map``. Each table
starts on the kit's 7 by 7 grid. A point is inserted midway in an interval wherever bilinear
interpolation differs from the surrogate by more than 0.5 % or 0.2 ps, tested on the quarter lattice of
every cell (its edge midpoints, its centre and the points a quarter and three quarters along each axis),
until no interval needs one. An axis that would pass 32 points leaves the arc out at that condition,
with the remaining error in the write log and the report. Inside a cell the error splits into a part
along the slew axis and a part along the load axis, and only the larger part, past half the limit,
takes the blame, so a bend in slew alone never adds load points. sg13g2_nand2_1 needs 19 to 27 points
an axis; the sizes of every written table are in the report of each condition.

Every input of a written cell is measured in every state of the other inputs at the condition being
written, each state one short transient of the ``pin_cap`` deck whose figure is the charge that the pin's
source delivers over each edge divided by the swing. The other inputs are parameters of the deck, so
the states of a cell go into batch decks of up to 20 and run on the same worker pool as the other runs,
and each accepted state is cached. A new condition therefore costs the judging points of that condition
(12 runs a table) and one capacitance run for each input and state (4 for sg13g2_nand2_1, 192 for
sg13g2_sdfbbp_1, 248 for the seven cells of the ``daily`` study). The capacitance states of every cell
that passes at the condition run on one pool, and so do the condition points of every table, because a
table's dozen points fill one batch deck. On six cores a new condition of the seven ``daily`` cells took
77.5 s at 0.93 V and 88 C and 83.5 s at 1.46 V and 60 C (380 new runs each, fits of run
``daily-20261221-7fb89c``), against 320 to 440 s when the capacitance runs went one after another. A state
whose run still fails after it is rerun alone stops the cell with the reason from the ngspice log, and no
capacitance is written for it.

Each written library has a report beside it (``build/STUDY/lib/CONDITION.md``) that names the run, the
verdict of every arc at that condition with the worst figure of each judging group, the cells left out
and why, the size of every table, and the input capacitance of every pin by state.

The library header carries the attributes below. The comment block above it repeats the provenance,
names what judged the arcs, and lists every cell left out with the arcs and responses that kept it out
and their figures.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - ``comment``
     - generator and its version, run, study, and the kit: its name, the revision of its standard-cell
       Liberty and a digest of the device model files
   * - ``date``, ``revision``
     - UTC date of writing, and the run identity
   * - ``default_max_transition``, ``default_max_capacitance``
     - the largest slew and the largest load of any written table
   * - ``default_input_pin_cap``, ``default_inout_pin_cap``
     - the largest input capacitance written on any pin, so a pin without a figure of its own is never
       taken as lighter than a measured one
   * - ``default_output_pin_cap``
     - 0, because the load axis of every table is the net capacitance outside the cell
   * - ``lu_table_template``
     - one for each distinct grid of the written tables, named by its size (``delay_template_11x8``; a
       second grid of the same size gets ``_2``)

``mocorr signoff-compare`` simulates one grid point of each written arc with the project's own decks and
compares it with the ``ngspice_ps`` of signoff's report; their difference must stay within the 1 % share
of the simulator.

Sign-off and planted faults
---------------------------

``signoff/mocorr.toml`` includes the locked ``signoff/mocorr.limits.toml``, names the two cells of the
``ci`` study and both written conditions, and lists four planted faults. Each fault is a patch in ``tests/faults/`` applied to a
copy of the project and its build. A fault's build redoes only what its patch changes, and only the
written sampler's part of it (``--written-only``), because the library comes from that alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patched part
     - Build in the copy
     - Caught by
   * - rise and fall swapped on the sg13g2_dfrbp_1 CLK to Q arc
     - Liberty writer
     - ``mocorr write``
     - signoff ``arcs`` on that arc's delay items
   * - load axis scaled by 1000
     - Liberty writer
     - ``mocorr write``
     - signoff ``arcs``
   * - supply column mirrored before fitting
     - fit stage
     - ``mocorr fit`` and ``evaluate`` of sg13g2_dfrbp_1, written sampler only
     - ``mocorr accuracy`` printing the CLK to Q miss
   * - Q output stage length doubled in the flop's netlist
     - netlist preparation
     - ``simulate`` and ``fit`` of sg13g2_dfrbp_1, then ``evaluate`` and ``write``, written sampler only
     - signoff ``arcs`` on sg13g2_dfrbp_1

Only ``SIGNOFF PASS`` is signed off. While ``signoff/pending`` holds a row, the best verdict is
``SIGNOFF OPEN``.

The CI flow builds, writes and signs off two of the five deck kinds, and the other three run in CI only
in their unit tests against a second deck. The ``daily`` study builds every table, sg13g2_dlhq_1's
included, and ``make run`` signs its libraries off with ``signoff/mocorr-daily.toml``, which includes the
same locked limits.

.. list-table::
   :header-rows: 1

   * - Deck kind
     - In the CI flow
     - In the CI unit tests against a second deck
   * - ``clock_arc.sp``
     - sg13g2_dfrbp_1
     - sg13g2_dfrbp_1, sg13g2_dfrbpq_2 (Q alone), sg13g2_sdfbbp_1 (SCE high)
   * - ``comb_arc.sp``
     - sg13g2_nand2_1
     - none
   * - ``transparent_arc.sp``
     - none
     - sg13g2_dlhq_1, and its fall after a rise (``tests/test_latch_fall_history.py``)
   * - ``enable_arc.sp``
     - none
     - sg13g2_dllrq_1
   * - ``gate_arc.sp``
     - none
     - sg13g2_slgcp_1

Budget
------

Run ``ci-20261221-3bef00`` ran ``.ci/run`` on a clean clone of commit 93bb3cd, pinned to two cores with
``taskset``, with an empty ``HOME``, beside a read-only copy of ``../shared``, while the six other cores
idled. It took 2842 s (47.4 minutes) and gave ``SIGNOFF PASS``. The unit tests run beside the ``ci``
build, so their time is part of the build's. Run ``ci-20261221-916f00`` (commit f25ad1e, the same build
with an older pending list) ran pinned in the same way while a ``daily`` run and a learning curve held the
other six cores, and took 2983 s. The host was slower today than for run ``ci-20261221-5c4c9d`` of the
previous release: the faults, which build no droop family, took 977 s against 769 s, and the quiet fits
608 s of work against 520 s, close to run ``ci-20261221-4db440`` of the previous release's content on a
slow host (2643 s, faults 953 s). Against that run the droop family added about 3.3 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - Run ``ci-20261221-3bef00``
     - Run ``ci-20261221-916f00``
     - Run ``ci-20261221-5c4c9d`` (previous release)
   * - install (venv, pip)
     - 72 s
     - 70 s
     - 55 s
   * - unit tests beside the build (1324 passed and 10 listed misses; 1223 and 6 before)
     - 962 s
     - 929 s
     - 860 s
   * - runs: sg13g2_dfrbp_1 856 quiet and 528 droop (320 training, 8 placement runs and 2 x 100 in
       ``droop`` and ``droop-3``), sg13g2_nand2_1 2 x 1440; before, 856 and 2 x 1440 without the droop family
     - 1283 s
     - 1370 s
     - 870 s
   * - fitting: 16 quiet responses over the menus, and four six-input droop responses
     - 402 s (quiet 379 s, 608 s of work; droop 22 s)
     - 476 s (quiet 453 s; droop 23 s)
     - 322 s, 520 s of work
   * - evaluation and Liberty at two conditions
     - 42 s
     - 43 s
     - 30 s
   * - whole ``mocorr run --study ci``
     - 1733 s
     - 1901 s
     - 1229 s
   * - ``mocorr accuracy``, ``signoff run`` with four faults, ``mocorr signoff-compare``
     - about 1030 s, of which the faults took 977 s
     - about 1010 s, of which the faults took 951 s
     - 817 s, of which the faults took 769 s
   * - whole ``.ci/run``
     - 2842 s (47.4 min)
     - 2983 s (49.7 min)
     - 2101 s (35.0 min)

The droop family's part is its 520 drooped transients and 8 placement runs (the build's runs took 413 s longer than in run ``ci-20261221-5c4c9d``, and about
180 s longer than in run ``ci-20261221-4db440`` on a host as slow as today's), its four fits (22 s), and
the droop tests among the unit tests (``tests/test_droop_deck.py`` with five ngspice processes, about
35 s alone, and the stand-in tests of the droop flow and curve, about 45 s). The fault builds leave the
droop family out (``--written-only``), so it costs them nothing. The forecast below gave it 6 minutes.

The corner group and the corner-line points of the previous release cost, at the rates below: 120 flop runs and
2 x 120 nand2 runs of ``corner-2`` (115 s on one core), 32 flop and 2 x 224 nand2 edge points (62 s), the
same flop runs again in the fault that doubles the output stage (about 190 s, its transients being
longer), and nand2 fits of 896 points instead of 672 (the 16 fits took 520 s of work against 480 s). On
two cores that is about 3.5 minutes, and the measured whole rose by 3.3. The first corner group, ``corner``, served the learning curves and is no group of ``ci``;
keeping it would cost another 1.5 minutes.

The levers of the previous release were each measured on their own:

.. list-table::
   :header-rows: 1

   * - Lever
     - Measured
   * - sg13g2_dlhq_1 out of the CI flow
     - 1408 latch runs and 8 fits fewer; its transparent and enable decks run in the unit tests against
       second decks, and the ``daily`` study builds and signs it off
   * - the Kriging menu search on a subset (below)
     - the 16 fits took 511 s of work against 1034 s for the search of the previous release on the same
       rows (commit fa0f5e7, two workers on a loaded machine). Kriging took 371 s against 866 s (43 %),
       its eight nand2 responses 292 s against 754 s (39 %) and its eight flop responses 79 s against 112
       s (70 %), so the search is not yet at a third of its former work
   * - one BLAS-thread limit set up once
     - the stand-in study of the unit tests took 78 s alone on one core, against 200 s; ``threadpool_limits``
       scanned the loaded libraries at every fit, about 5 ms, thousands of times a response
   * - the stand-in study on one table (sg13g2_inv_1) instead of two
     - 24 fits instead of 28; every assertion keeps its figures
   * - condition points and capacitance runs on the worker pool
     - a new condition of the seven ``daily`` cells in 78 to 84 s on six cores (see Liberty), against 320
       to 440 s

The faults take more than a third of the run. The fault that doubles the output stage reruns the 856
runs of the sg13g2_dfrbp_1 clock table and refits its eight responses, and the supply fault refits them.
Both repeat fits of the 312-point flop table, where the subset search saves little. The unit tests run
with one BLAS and OpenMP thread (``make unit-tests``), because idle BLAS threads of the test process spun
on the two busy cores in run ``ci-20261221-5ce647`` of the previous release.

The forecast below adds every part that the specification still names for CI, in the order in which CI
time goes to them, from the rates of run ``ci-20261221-5c4c9d``: a flip-flop clock-arc sample 0.8 s on one
core, a combinational sample 0.08 s, an 896-point combinational response about 55 s of fitting work and
a 312-point flip-flop response about 10 s, a fault that refits the flop's eight responses about 200 s
of work. A combinational table now has 1440 runs: 896 training points (256 of them on the corner
lines), four spread groups and a corner group. Each part counts its runs, its fits and the fault builds
that repeat them, on two cores.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs, fits and fault builds
     - Two-core minutes
     - Total
   * - today's content, with the droop family
     - measured in run ``ci-20261221-3bef00``
     - 47.4
     - 47.4
   * - sg13g2_inv_1, for mapping and paths
     - 1440 runs (115 s), four responses (220 s)
     - 3
     - 50.4
   * - Yosys mapping and ten paths at one off-grid condition with SPEF and SDF
     - about 50 runs of the condition's group and capacitance, 20 path transients of 3 s, OpenSTA and Yosys
     - 1.5
     - 51.9
   * - ss and ff: sg13g2_nand2_1 written at each, both tables
     - 4 x 1440 runs (about 460 s), 16 responses (880 s), sign-off of four libraries
     - 12
     - 63.9
   * - constraints of sg13g2_dfrbp_1 at one written condition
     - 108 points by bisection, about 6 rounds (650 s), run again in the fault that changes the netlist
     - 11
     - 74.9
   * - leakage and internal power of the CI cells
     - about 20 leakage runs; internal power from the existing runs
     - 0.5
     - 75.4

By this forecast, measured on today's slow host, the inverter, the mapping and the paths fit within 55
minutes, 51.9 with 3.1 to spare, and ss and ff do not: with their tables at 1440 runs and 896-point fits
they would bring CI to about 63.9 minutes. CI therefore runs the clock and combinational decks at the
``mos_ss`` and ``mos_ff`` sections in the unit tests against second decks, and the ``daily`` study builds,
gates and signs them off. The constraints do not fit either, and are run in CI by the constraint deck's
unit tests against a second deck at one point. Leakage and internal power (0.5 minutes) fit. The faults
alone took 599 to 977 s in the runs above, and the previous release's content took 35.0 and 44.1 minutes
in two pinned runs on an otherwise idle machine, so a part enters the CI flow only with room for the
slower host.

Kriging menu search
~~~~~~~~~~~~~~~~~~~

Each lever below was measured on its own by a probe that ran the Kriging search and the winner's refit
of one response in one process on one thread, on the training rows of the ``ci`` tables of run
``ci-20261221-55b446``, and judged the written model on that run's six judging groups. Work is processor
seconds, summed over the four responses of the sg13g2_nand2_1 A table (672 points), while other runs
shared the machine. The probe is a scratch script outside the package; ``[search] mode = "full"``
reproduces the full search in the flow. The rows above the line ran with the thread limit that scanned
the BLAS libraries at every fit, and the rows below it without, so those are a few percent lower for
that reason alone.

.. list-table::
   :header-rows: 1

   * - Lever
     - Work, four A responses
     - Worst over every group (cell_fall, cell_rise, fall_transition, rise_transition)
   * - full search (the search before this release)
     - 283 s
     - 1.50, 1.97, 2.45, 1.57 %
   * - each candidate started from the leading candidate's kernel
     - 241 s
     - 1.50, 1.90, 2.45, 1.39 %
   * - three folds for the candidates
     - 307 s
     - 1.27, 1.97, 2.45, 1.57 %
   * - likelihood score with the Jacobian of the response transform, no folds
     - 296 s
     - 0.99, 3.22, 2.03, 1.39 %
   * - search on a 250-point subset, only the winner fitted on every point
     - 100 s
     - 1.36, 1.88, 1.87, 1.39 %
   * - search on a 250-point subset, three candidates fitted and scored on every point
     - 147 s
     - 1.00, 1.92, 2.45, 1.39 %
   * - search on a 140-point subset, three candidates scored on every point with their subset kernels
     - 73 s
     - 1.36, 3.91, 1.87, 1.39 %
   * - the same on a 200-point subset
     - 86 s
     - 1.00, 1.87, 2.03, 1.39 %
   * - extra axis and delay scale on every point, shifts on a 200-point subset, three candidates scored
       on every point with their subset kernels, the winner refitted to the default tolerance
     - 130 s
     - 1.61, 1.87, 2.03, 1.39 %
   * - the same with the winner fitted at the search tolerance (the default of this release)
     - 111 s
     - 1.61, 1.92, 2.03, 1.39 %

Starting from the leading candidate's kernel did not shorten the optimizer's path, and the folds cost
little once a candidate's kernel is held, so neither lever pays. The likelihood score saves only the
folds and took a transform that left the A-Y cell_rise at 3.22 %. A search on the subset alone was the
cheapest, but it chooses the delay scale on too few points: in the flow the 200-point subset search
took the 20 ps scale for the A-Y cell_rise and missed the write bound at 3.91 % (run
``ci-20261221-101573``, not kept). The default of this release searches the extra axis and the delay
scale on every point and only the shifts on the subset. On the B table it took 109 s against 342 s for
the full search, with the worst errors 0.77, 0.79, 1.46 and 1.16 % against 0.81, 0.79, 2.25 and 1.15 %.
On the 280-point sg13g2_dfrbp_1 clock table the subset saves little: 87 s against 136 s for the eight
responses, with every worst error within 0.35 percentage points of the full search's.

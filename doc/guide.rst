Mocorr user guide
=================

Mocorr answers one question for a chip team: can a surrogate fitted to a few hundred ngspice runs stand
in for full characterisation when supply and temperature move? You give it a study. It samples slew,
load, supply and temperature for each cell, runs generated ngspice batch decks on the IHP SG13G2 kit,
fits a Kriging and an RBF surrogate to every delay and slew response, chooses one of them by
cross-validation on the training points, judges the chosen one on points that no fit saw, and writes
Liberty only for arcs that pass. ``signoff`` then reads the Liberty in OpenSTA and Yosys, compares it
with the kit's tables and simulates it again.

Running a study
---------------

``make run`` builds ``.venv`` and runs the shipped ``daily`` study into ``build/``. ``make test`` runs the
unit tests, the ``ci`` study, its accuracy check, ``signoff run signoff/mocorr.toml`` and the comparison
of the project's simulator with signoff's. You can run one stage at a time:

.. code-block:: sh

   .venv/bin/mocorr simulate --study ci
   .venv/bin/mocorr fit --study ci --cells sg13g2_dfrbp_1
   .venv/bin/mocorr accuracy --study ci

Every stage prints the run identity (study, UTC date and a short hash of the configuration and the
commit). Figures in this guide name the run that made them.

Cells and arcs
--------------

The catalogue reads the functional groups of the kit Liberty (pins, functions, the ``ff`` group and the
timing arcs without their values) and the port order of the kit netlist. Each cell's subcircuit is written
to ``build/netlists/CELL.sp``, and every deck includes that copy.

.. list-table::
   :header-rows: 1

   * - Cell
     - Built arcs
     - Deck
   * - sg13g2_dfrbp_1
     - CLK to Q and Q_N, both output edges (``rising_edge``, ``non_unate``)
     - ``clock_arc.sp``: clear, a clocked write of one, then of zero
   * - sg13g2_nand2_1
     - A to Y and B to Y, the other input high (``combinational``, ``negative_unate``)
     - ``comb_arc.sp``: the related input rises, then falls

Input capacitance comes from ``pin_cap.sp``: the charge drawn from the pin's source over each edge,
divided by the swing, averaged over every level of the other inputs, at the written condition. The
``RESET_B`` arcs, the constraints and the power groups are not built yet and stand in
``signoff/pending``.

Decks and step control
----------------------

A batch deck loops over its samples with ``alterparam`` and ``reset``, sets the temperature with
``option temp`` after each ``reset`` and runs ngspice on one thread (``set num_threads=1``; ngspice 45
otherwise starts two OpenMP threads whatever ``OMP_NUM_THREADS`` says). Every sample prints one line
with its last time point and the temperature seen by a ``temper`` probe. A sample is rejected when the
transient stops short, the temperature differs, a measurement fails, a stored state is not within 10 %
of its rail, or a flop's delay or any slew is zero or less. A combinational delay may be negative when
both crossings are measured, because a slow input ramp can let the output cross first. A rejected sample
is rerun alone once; a training sample that still fails is listed and left out of the fit, and a held-out
sample that still fails counts as a miss of its arc.

The transient runs with ``reltol=1e-4 trtol=1 chgtol=1e-16`` and a step limit of twice the fastest edge
(the input ramp or a lower bound of the output slew), between 1 ps and 100 ps. The window is sized for
each sample from a bound of its delay. The test ``tests/test_steps.py`` halves the step limit at the
fastest corner of the box (1.70 V, -50 C, 18.6 ps, 1 fF) and at the slowest (0.75 V, -50 C, 2507 ps,
300 fF). No delay or slew of sg13g2_dfrbp_1 moved by more than 0.051 %, and a sample took about 1 s of
ngspice alone and about the same in a batch. Without the tight tolerances the same halving moved the
fastest corner's output slews by 1.3 to 1.6 %. For comparison, a global 1 ps step limit over a fixed
32 ns window took 12.4 s for the fastest-corner sample while other runs shared the machine.

Sampling and fitting
--------------------

.. list-table::
   :header-rows: 1

   * - Input
     - Range
     - Scale for fitting
   * - slew (20 to 80 %)
     - 18.6 ps to 2507.4 ps
     - log
   * - load
     - 1 fF to 300 fF
     - log
   * - supply
     - 0.75 V to 1.70 V (written 0.80 V to 1.65 V)
     - log(vdd - 0.45 V)
   * - temperature
     - -50 C to 135 C (written -40 C to 125 C)
     - linear

The training design of each table holds the 16 corners of the box, a Latin hypercube, and points on the
four faces where slew or load sits at an end of its range, because table edges are written there.
Held-out points are drawn twice: spread uniformly over the box from another seed, and at each written
condition (the four table corners, the midpoints of the last intervals along the edges, and the centres
of the four corner cells). Delays are fitted as ``asinh(d / 20 ps)``, which is logarithmic for large
delays and passes through zero, and slews as logarithms. The supply scale and the 20 ps delay scale were
chosen by 5-fold cross-validation on the training points of run ``ci-20261219-e4aec0``, against a linear
supply and a 1 ps scale.

Each response gets a Kriging model (anisotropic Matern 5/2 plus white noise, three optimizer restarts,
fixed random state) and a thin-plate RBF. The method with the lower 5-fold cross-validation score on the
training points (the root mean square of the error over the write bound) is recorded in
``build/models/.../RESPONSE.choice.json``, gated and written. The folds reuse the full fit's Kriging
kernel, which favours Kriging slightly, because its hyperparameters have seen every fold.

Accuracy
--------

A held-out point meets the specification when its error is at most 5 % or 2 ps, whichever is larger. A
response is written only when every held-out point of both groups lies within 3.5 % or 1.5 ps, because
the table adds interpolation error (0.5 %) and signoff's simulation may differ from the project's (1 %).
An arc is written only when all four of its tables pass, and a cell only when all of its built arcs do.
``mocorr accuracy`` fails when a miss has no row in ``signoff/pending``, when a listed arc has passed, or
when a written cell misses.

The short report of each run is ``build/evaluate/report.md``; committed reports are in ``reports/``. In
them, the bracketed figure is the largest error in ps of the group, which may lie at another point than
the worst relative error.

Results
-------

The table below was made by run ``ci-20261219-cb6886`` (study ``ci``: 200 Latin hypercube points, 16 box
corners and 64 face points for training, 100 spread and 24 condition points held out, for each table) on
two cores. Kriging won the cross-validation for every response. Each figure is the worst relative error
of the chosen model over both held-out groups.

.. list-table::
   :header-rows: 1

   * - Arc
     - Kriging worst
     - RBF worst (reported)
     - Verdict
   * - sg13g2_dfrbp_1 CLK to Q
     - 1.68 % (rise_transition)
     - 4.89 % (cell_rise)
     - written
   * - sg13g2_dfrbp_1 CLK to Q_N
     - 1.27 % (fall_transition)
     - 6.32 % (fall_transition)
     - written
   * - sg13g2_nand2_1 A to Y
     - 11.87 % (cell_rise)
     - 23.49 % (cell_rise)
     - miss, left out
   * - sg13g2_nand2_1 B to Y
     - 5.20 % (rise_transition)
     - 18.37 % (fall_transition)
     - miss, left out

The written sg13g2_dfrbp_1 tables passed every delay and slew item of signoff's ``arcs`` check at both
conditions, and the kit median error at ``typ_1p20V_25C`` was 2.3 % (limit 25 %). ``mocorr
signoff-compare`` found the project's own simulation within 0.30 % of signoff's at one grid point of each
of the 16 written tables.

sg13g2_nand2_1 misses for two reasons. Its delays at slow inputs and light loads are small differences of
large times (a 41.5 ps delay at a slew of 1823 ps in run ``ci-20261219-e4aec0``, say), and they move steeply with supply and temperature, so the
surrogate misses by tens of ps there. Its tables would also need 19 to 27 points an axis to keep bilinear
interpolation within 0.5 % or 0.2 ps of the surrogate, because delay and slew bend sharply where slew and
load are both small, and the table may hold 16. The ``daily`` study (run ``daily-20261219-76bb5f``, 300
Latin hypercube points) brought B to Y within the specification's 5 % but not within the 3.5 % needed to
write it, and A to Y reached 20.76 % (cell_rise).

Liberty
-------

The writer copies the kit header's units, thresholds and slew derate, sets the operating conditions to
the written supply and temperature, and writes ``pg_pin`` groups with a ``voltage_map``. Each table
starts on the kit's 7 by 7 grid. A point is inserted midway in an interval wherever bilinear
interpolation differs from the surrogate by more than 0.5 % or 0.2 ps, until no interval needs one; an
axis that would pass 16 points leaves the arc out. At a cell centre only the larger of the slew and load
terms of the error takes the blame. ``mocorr signoff-compare`` simulates one grid point of each written
arc with the project's own decks and compares it with the ``ngspice_ps`` of signoff's report; their
difference must stay within the 1 % share of the simulator.

Sign-off and planted faults
---------------------------

``signoff/mocorr.toml`` includes the locked ``signoff/mocorr.limits.toml``, names both cells and both
written conditions, and lists four planted faults. Each fault is a patch in ``tests/faults/`` applied to a
copy of the project.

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
     - ``mocorr fit`` and ``evaluate`` of sg13g2_dfrbp_1
     - ``mocorr accuracy`` printing the CLK to Q miss
   * - Q output stage length doubled in the flop's netlist
     - netlist preparation
     - ``simulate`` and ``fit`` of sg13g2_dfrbp_1, then ``evaluate`` and ``write``
     - signoff ``arcs`` on sg13g2_dfrbp_1

Only ``SIGNOFF PASS`` is signed off. While ``signoff/pending`` holds a row, the best verdict is
``SIGNOFF OPEN``.

Budget
------

Run ``ci-20261219-2f3a8a`` ran ``.ci/run`` on a clean clone pinned to two cores with an empty ``HOME``.
It found no ``../shared`` beside the clone, so ``signoff`` left its ``lock`` check out.

.. list-table::
   :header-rows: 1

   * - Step
     - Measured on two cores
   * - install (venv, pip)
     - 51 s
   * - unit tests (450 passed, 2 expected failures, ngspice cross-checks included)
     - 50 s
   * - runs (1212 samples, none cached)
     - 257 s
   * - fitting (24 responses, Kriging and RBF, 5-fold choice)
     - 80 s
   * - evaluation
     - 0.4 s
   * - Liberty (pin capacitance runs included)
     - 15 s
   * - ``signoff run`` with four faults
     - about 440 s, of which the faults took 405 s
   * - whole ``.ci/run``
     - 896 s (15 min)

An earlier run on the same two cores (``ci-20261219-cb6886``) used eight workers for ngspice and took
18.6 min, the faults alone 532 s. The ``daily`` study (1764 samples) took 144 s to simulate and 78 s to
fit on five cores.

Ring error split
================

``dalint ring predict`` predicts a ring's period from our periodic tables as N (d_rise + d_fall), with both stage edges read at the fixed point of slews and each stage loaded by the next stage's Liberty pin capacitance plus the wire. The error of that prediction against the measured period is one number, and a designer cannot act on one number. So the ring report splits it into parts, and each part is measured by a simulation of its own.

Design
------

The split is a chain of runs. Every run differs from the one before it in exactly one thing, so the difference between two neighbours is the part that one thing is worth. Each stage point (one input edge of a stage, with its slew and load from the fixed point) gets the same chain of runs:

.. list-table::
   :header-rows: 1

   * - run
     - bench
     - what it adds to the run before
   * - ``bench_interval``
     - toggle bench, capacitor load
     - the toggle bench simulated exactly at the stage point, at the bench's own half period (as the periodic table's run was)
   * - ``ring_interval``
     - toggle bench, capacitor load
     - each level held for the ring's half period (the measured period over two)
   * - ``next_stage``
     - stage bench
     - the load capacitor replaced by a real next stage plus the wire, its own output loaded by the point's load
   * - ``driven``
     - driven stage bench
     - the stage's input driven by a real previous stage through the same wire instead of the ramp

The delay of the second pair of edges is read from every run, as on the toggle bench. A part is the difference of two delays of one input edge, times N, summed over both edges:

.. list-table::
   :header-rows: 1

   * - part
     - difference
     - what it points at
   * - table
     - periodic table less ``bench_interval``
     - interpolation between our grid points
   * - interval
     - ``bench_interval`` less ``ring_interval``
     - the time since the previous edge, which the table fixes by the bench's half period rule
   * - pin capacitance
     - ``ring_interval`` less ``next_stage``
     - a real gate as load against the Liberty pin capacitance
   * - waveform
     - ``next_stage`` less ``driven``
     - a real input edge against the ramp of the same slew
   * - remainder
     - N (d_rise + d_fall) of ``driven`` less the measured period
     - everything the stage bench does not hold

The parts telescope from the periodic prediction to the measured period, so they add up to the whole error exactly. For a transistor ring the remainder should be small. For silicon it holds what lies in silicon and in the models.

Two more figures are given beside the parts, for the first-edge prediction. History is the first-edge timing bench at the stage point less ``bench_interval``, and the first-edge table part is our first-edge table less that bench. With the interval, pin capacitance, waveform and remainder parts they add up to the error of the first-edge prediction in the same way.

Benches
-------

The toggle runs and the first-edge run use the cell bench that made the tables, so ``bench_interval`` at a grid point is the table's own run. The two stage benches use ``dalint/decks/stage.sp``. A PULSE source toggles the stage's input (or the previous stage's input) four times, each level held for the ring's half period, and the second pair is timed as on the toggle bench. Every instance has its side inputs tied to the rails as in the ring, and any other output of the cell is loaded with the kit's smallest load, as on the cell bench. The wire capacitor sits on the stage's output, and on the driven bench also on the stage's input.

The previous stage ramps at the slew that the fixed point gives its own input, which for an inverting ring stage is the slew of the other edge. It then hands the stage an edge of about the point's slew, so the waveform part holds the shape of the edge and not a different slew. The real input slew is reported beside the part.

The runs at the ring's half period keep the maximum time step of ``bench_interval`` (or the ring's own, where that is shorter), so that the interval part holds no change of step. Every run passes the convergence check and its own step test. It runs again at half its step and must agree within 0.5 % or 0.2 ps (the input slew of the driven run as well), and a run that disagrees halves its own step, three times at most. The convergence check may double the window of ``bench_interval`` and of the first-edge run, as it did for the table. A doubling of any run at the ring's half period would stretch that half period too, so it fails the split. A run that fails fails the split of its row with its reason, and the row then has no parts at all.

A row is one pool unit with 20 runs (ten runs and their step tests), on three circuits (the cell bench, the stage bench and the driven stage bench). A pool of one job holds two sessions, so a split needs at least two jobs.

Example
-------

The 11-stage ``nor4b_4`` ring through A (B=0, C=0, D_N=1, no wire) runs at 3759.5 ps in the transistor ring of the plan (dalint architecture, section Input capacitance, and design review row M3). That ring was not simulated again for this example. Our libraries come from ``dalint qa nor4b_4 --jobs 2`` at commit 1d29784. ``scripts/ring_split.py points`` iterates the fixed point in the periodic library and reads both tables there (``tests/cases/ring_split/nor4b_4.json``). The input rise sits at 225.9 ps and 9.431 fF and the input fall at 66.0 ps and 9.269 fF. The periodic prediction is 3843.2 ps (+2.23 %) and the first-edge prediction 4170.8 ps (+10.94 %). ``scripts/ring_split.py run tests/cases/ring_split/nor4b_4.json`` split it as follows at commit da63da0, from an empty cache (20 runs, 14 s on two jobs). Every run held its step test at the first step, and no window doubled.

.. list-table::
   :header-rows: 1

   * - part
     - ps of period
     - % of period
   * - table
     - -9.2
     - -0.25
   * - interval
     - -28.3
     - -0.75
   * - pin capacitance
     - +95.6
     - +2.54
   * - waveform
     - +58.8
     - +1.56
   * - remainder
     - -33.1
     - -0.88
   * - history (beside)
     - +327.0
     - +8.70
   * - first-edge table (beside)
     - -8.6
     - -0.23

The delays behind it, in ps per stage edge:

.. list-table::
   :header-rows: 1

   * - input edge
     - periodic table
     - first-edge table
     - first edge
     - ``bench_interval``
     - ``ring_interval``
     - ``next_stage``
     - ``driven``
   * - rise (Y falls)
     - 88.70
     - 88.75
     - 89.42
     - 89.38
     - 89.38
     - 85.79
     - 85.35
   * - fall (Y rises)
     - 260.68
     - 290.41
     - 290.52
     - 260.85
     - 263.41
     - 258.31
     - 253.41

Nearly all of the interval part comes from the Y rise, which takes 2.56 ps longer after the ring's 1.88 ns than after the bench's 1.26 ns, because the PMOS stack drains between edges. History is 29.7 ps a stage on the Y rise and nothing on the Y fall. It is the bulk of the first-edge error, and it is not silicon. The real previous stage hands the stage 65.5 ps on the input fall and 236.3 ps on the input rise.

The largest part is pin capacitance. A real ``nor4b_4`` input delays the stage by 3.6 ps (Y fall) and 5.1 ps (Y rise) less than our written A capacitance does, which is charge over swing. The waveform part follows, because a real edge reaches the stage's trip point sooner than a ramp of the same slew (4.9 ps on the Y rise). Together they make +4.1 % of the period, and the interval and the remainder take 1.6 % of it back. The tests in ``tests/test_ring_split.py`` run this split again from an empty cache, in about 20 s on two jobs.

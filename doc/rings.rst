Rings
=====

A ring oscillator of N stages of one cell runs at a period of N (d_rise + d_fall), where each stage's delays are taken at the slew its neighbour hands it and the load of the next stage's input. The shuttle's rings come back as one row each, and the question is whether a gap between a row and our prediction lies in silicon or in the tables. ``dalint ring predict`` answers it in three steps: it predicts every row from three Liberty files, it simulates the same ring at transistor level, and it splits the remaining error into parts.

The ring CSV
------------

.. list-table::
   :header-rows: 1

   * - column
     - required
     - meaning
   * - ``cell``, ``stages``, ``vdd_v``, ``temp_c``
     - yes
     - the ring; stages must be an odd integer of at least 3
   * - ``frequency_hz``, ``idd_per_stage_a``
     - yes
     - the measured frequency and supply current, the current divided by the number of stages
   * - ``input_pin``, ``output_pin``, ``side_state``
     - no
     - the arc the ring runs through, with the other inputs as ``B=0 C=0 D_N=1``; only a cell with exactly one inverting arc in one state (``clkinv_8``) may leave them out
   * - ``wire_cap_per_stage_f``
     - no
     - the wire on every stage's output; ``--wire-cap`` gives it for rows without one, and zero is allowed

A row is refused with its line number and reason, and the other rows are still predicted. The command then exits 1, so a run that could not judge every row never passes. The process is an option (``--process tt``), because the CSV has no model section. The row's supply and temperature must match exactly one characterised corner of that process, that is one with a signed-off library under ``build/lib/``.

Transistor rings
----------------

``dalint ring simulate`` builds the ring from the extracted netlists (``dalint/decks/ring.sp``). Every stage output carries its wire capacitor, the side inputs are tied to the rails, and other outputs are left open. The stage nets start at alternate rails by ``.ic``. With an odd count exactly one stage starts against its input, so the ring starts at once and cannot sit at its middle operating point. Two periods are dropped for settling and ten are measured. A window that holds fewer doubles, three times at most. The period at the bench's step and at half of it must agree within 0.5 % or 0.2 ps on the wire with the coarser step, and the step halves for every wire of the ring otherwise. A ring fails, and writes no row, when it does not oscillate, settles at a middle level, does not swing rail to rail in every measured period or drifts by more than 0.1 % between the two halves of its measured periods. The current is the charge of ``VPWR`` and ``VPB`` over the measured periods, as an average, divided by the number of stages.

Adding 2 fF a stage to the 11-stage rings of the CI sample adds 1.009 (``clkinv_8``), 0.996 (``xnor3_1``) and 1.019 (``nor4b_4``) times N C VDD^2 to the energy a cycle (``dalint ring simulate`` at commit 6dd58c1), and ``tests/test_ring_simulate.py`` holds the ``clkinv_8`` case to 0.98 to 1.10 of it.

Prediction and gate
-------------------

Each table prediction reads the timing group whose ``when`` holds in the row's state, or the arc's group without a ``when``. Each output edge is loaded by the next stage's pin capacitance for that edge plus the wire. The two slews are iterated to a fixed point, 50 rounds at most to 0.001 ps, and a fixed point not reached fails that prediction. Energy per cycle is N times the internal energy of every group that holds, at both edges, plus each switching output's C VDD^2 and the leakage of the two vectors over their share of the period. The kit's split of C_L VDD^2 over the two edges cancels in their sum, so the shipped energy is comparable with ours.

The period from the periodic library must lie within 10 % of the transistor ring. A ring repeats its edges, and the periodic tables are the ones that hold repeated edges, so this is the gate by one fixed rule. The shipped and first-edge predictions, and every energy and current, are reported and not gated.

The CI sample's rings at ``tt_025C_1v80``, as the error of each prediction's period against the transistor ring (``dalint ring simulate`` and ``dalint ring predict build/rings/tt_025C_1v80/rings.csv --process tt`` in a clean-clone CI run at commit a8b7769, on that run's libraries):

.. list-table::
   :header-rows: 1

   * - ring, wire
     - transistor ring (ps)
     - periodic
     - first edge
     - shipped
   * - ``clkinv_8``, 0 fF
     - 851.50
     - +3.55 %
     - +3.55 %
     - +9.36 %
   * - ``clkinv_8``, 2 fF
     - 900.56
     - +3.84 %
     - +3.84 %
     - +9.35 %
   * - ``xnor3_1`` A (B=0 C=0), 0 fF
     - 7986.59
     - +2.27 %
     - +2.30 %
     - -0.08 %
   * - ``xnor3_1`` A (B=0 C=0), 2 fF
     - 8568.25
     - +2.18 %
     - +2.20 %
     - -0.48 %
   * - ``nor4b_4`` A (B=0 C=0 D_N=1), 0 fF
     - 3759.69
     - +0.56 %
     - +9.58 %
     - +18.08 %
   * - ``nor4b_4`` A (B=0 C=0 D_N=1), 2 fF
     - 4039.13
     - +0.48 %
     - +8.80 %
     - +17.69 %

Our first-edge tables put the ``nor4b_4`` ring 9.6 % slow and the periodic tables 0.6 % slow. The predicted energies per cycle from our tables lie within 2.2 % of the transistor rings on all six. ``xnor3_1`` has since been left out of the written libraries (``cell:sky130_fd_sc_hd__xnor3_1/*/paths`` in ``signoff/pending``), so its rings can no longer be predicted from our tables, and CI simulates and predicts the rings of ``clkinv_8`` and ``nor4b_4`` alone.

The other three default cells were run the same way on the six-cell libraries of ``make qa`` before the input edge was measured (fresh clone of commit 37a5018, then ``dalint ring simulate a2bb2oi_1 mux2i_2 fa_1`` and ``dalint ring predict`` on its build). The periodic tables put the ``a2bb2oi_1`` ring through B1 (A1_N=1 A2_N=0 B2=1) +0.10 % and -0.73 % from the transistor ring (no wire, 2 fF), and the ``mux2i_2`` ring through A0 (A1=0 S=0) -0.74 % and -1.21 %, with energies per cycle within 0.25 %. The ``fa_1`` ring through A to SUM (B=1 CIN=0) runs at 11527.0 ps but cannot be predicted from our tables, because that arc is left out of both libraries (its ``arc:`` row in ``signoff/pending``). The command lists both rows with that reason and exits 1. Its shipped-table energy per cycle is 44.8 % below the transistor ring, which has not been traced.

Error split
-----------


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
     - the stage's input driven by a real previous stage through the same wire instead of the driver waveform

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
     - a real input edge against the driver waveform of the same slew
   * - remainder
     - N (d_rise + d_fall) of ``driven`` less the measured period
     - everything the stage bench does not hold

The parts telescope from the periodic prediction to the measured period, so they add up to the whole error exactly. For a transistor ring the remainder should be small. For silicon it holds what lies in silicon and in the models.

Two more figures are given beside the parts, for the first-edge prediction. History is the first-edge timing bench at the stage point less ``bench_interval``, and the first-edge table part is our first-edge table less that bench. With the interval, pin capacitance, waveform and remainder parts they add up to the error of the first-edge prediction in the same way.

Benches of the split
~~~~~~~~~~~~~~~~~~~~

The toggle runs and the first-edge run use the cell bench that made the tables, so ``bench_interval`` at a grid point is the table's own run. The two stage benches use ``dalint/decks/stage.sp``. A shaped source, as on the cell bench, toggles the stage's input (or the previous stage's input) four times, each level held for the ring's half period, and the second pair is timed as on the toggle bench. Every instance has its side inputs tied to the rails as in the ring, and any other output of the cell is loaded with the kit's smallest load, as on the cell bench. The wire capacitor sits on the stage's output, and on the driven bench also on the stage's input.

The previous stage is driven at the slew that the fixed point gives its own input, which for an inverting ring stage is the slew of the other edge. It then hands the stage an edge of about the point's slew, so the waveform part holds the shape of the edge and not a different slew. The real input slew is reported beside the part.

The runs at the ring's half period keep the maximum time step of ``bench_interval`` (or the ring's own, where that is shorter), so that the interval part holds no change of step. Every run passes the convergence check and its own step test. It runs again at half its step and must agree within 0.5 % or 0.2 ps (the input slew of the driven run as well), and a run that disagrees halves its own step, three times at most. The convergence check may double the window of ``bench_interval`` and of the first-edge run, as it did for the table. A doubling of any run at the ring's half period would stretch that half period too, so it fails the split. A run that fails fails the split of its row with its reason, and the row then has no parts at all.

A row is one pool unit with 20 runs (ten runs and their step tests), on three circuits (the cell bench, the stage bench and the driven stage bench). A pool of one job holds two sessions, so a split needs at least two jobs.

Example
~~~~~~~

The 11-stage ``nor4b_4`` ring through A (B=0, C=0, D_N=1, no wire) runs at 3759.69 ps as a transistor ring (``dalint ring simulate`` at commit 6cdf132, as in CI). ``dalint ring predict`` at the same commit finds the fixed point in the periodic library of ``dalint qa clkinv_8 xnor3_1 nor4b_4`` at commit 1d29784. The input rise sits at 225.9 ps and 9.431 fF and the input fall at 66.0 ps and 9.269 fF. The periodic prediction is 3843.2 ps (+2.22 %) and the first-edge tables read at the same slews give 4170.8 ps (+10.93 %). The split came out as follows (20 runs a row, 120 for the six CI rings in 33.5 s on four jobs). Every run held its step test at the first step, and no window doubled. ``scripts/ring_split.py`` makes the same stage points into a case file (``tests/cases/ring_split/nor4b_4.json``) and runs the split alone, which ``tests/test_ring_split.py`` does from an empty cache.

.. list-table::
   :header-rows: 1

   * - part
     - ps of period
     - % of period
   * - table
     - -9.23
     - -0.25
   * - interval
     - -28.28
     - -0.75
   * - pin capacitance
     - +95.59
     - +2.54
   * - waveform
     - +58.78
     - +1.56
   * - remainder
     - -33.33
     - -0.89
   * - history (beside)
     - +326.98
     - +8.70
   * - first-edge table (beside)
     - -8.65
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

The largest part is pin capacitance. A real ``nor4b_4`` input delays the stage by 3.6 ps (Y fall) and 5.1 ps (Y rise) less than our written A capacitance does, which in that library was the charge over swing. The waveform part follows, because a real edge reaches the stage's trip point sooner than the straight ramp of the same slew that those tables were made with (4.9 ps on the Y rise). Together they make +4.1 % of the period, and the interval and the remainder take 1.6 % of it back. The tests in ``tests/test_ring_split.py`` run this split again from an empty cache, in about 20 s on two jobs. On the ``clkinv_8`` rings of the same run the pin capacitance and waveform parts are each near 7.8 % of the period and cancel, and the remainder is -2.3 %; that remainder has not been traced to a cause.

Simulation and job control
==========================

This page describes how dalint runs ngspice as built.

Sessions
--------

A session is a process of our own, spawned with ``multiprocessing``, that owns one libngspice instance (``num_threads=1``), one run folder (``build/run/session-N/``) and one loaded circuit for its whole life. A circuit is the models' section, the netlists, the instances, a source per input and a load capacitor per output. Each point sets its values with ``alter`` and runs ``tran`` or ``op``, and every transient starts from its own operating point, so a point's result does not depend on the session that ran it or on what that session ran before.

A process never loads a second circuit, because ngspice loads grow slower with every circuit a process has held, even after ``remcirc`` (5 s, 14 s and 27 s for three loads of one cell in a row). When a circuit has more queued points than free sessions and a place is free, the pool asks a loaded session of that circuit to fork. The child gets a run folder and a pipe of its own, and the pipe's other end is passed back to the pool over the parent session's pipe. A circuit therefore pays one model load however many sessions serve it.

Every session sets ``ngbehavior=hsa`` before it loads its circuit, as the kit's own ngspice start-up file (``libs.tech/ngspice/spinit``) does. The compatibility mode changes how the model cards of the ss and ff sections are read. Without it, ``clkinv_8`` at ff_100C_1v65 rose in 57.93 ps at 1075 ps and 0.5 fF, against 61.81 ps with it and 61.88 ps in signoff's own run of that point. In command-line runs of the same bench, five more ``clkinv_8`` rise delays at ss_n40C_1v28, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v65 moved by 0.2 % to 1.6 % with the mode, and three at tt_025C_1v80 and one at tt_100C_1v80 did not move. A review of the change ran 24 grid points of the committed ff_n40C_1v95 sample the same way, and the rise delay and rise transition moved by up to 2.8 % at the largest load and the largest slew, while the fall tables moved by at most 0.3 % where the 2 ps floor does not apply. The committed samples of the ss and ff corners were therefore made again. The mode goes into the cache key, and a standalone deck is run by the ngspice command line with a ``.spiceinit`` beside it that sets the same mode (``write_standalone`` in ``dalint/spice/bench.py``). ``tests/test_session_deck.py`` runs that ff point in a session and in the command line with and without the mode.

Most of a load is ngspice reading ``models_fet.spice``, which holds every transistor of the kit. ``dalint/spice/models.py`` writes each corner's section again into ``build/models/`` with only the subcircuits that the extracted netlists instantiate (``nfet_01v8`` and ``pfet_01v8_hvt`` for every cell so far), copied line for line, together with the section's ``.param`` lines, its parameter files and the global models with their scale option. The bipolar, diode, resistor, capacitor and legacy discrete models are left out. A load then takes about 0.06 s instead of 8 to 10 s. Where a netlist uses a device that is not a subcircuit of ``models_fet.spice``, the kit's whole library is used. The cut-down file holds everything it reads, so its own SHA-256 goes into the cache key. ``tests/test_models.py`` runs the same ``clkinv_8`` timing and leakage points on the whole and the cut-down library at tt, ss and ff, and the raw results must be equal. ``tests/test_pool.py`` runs 40 ``clkinv_8`` points in one freshly loaded session and again on four jobs with forked sessions, and the two sets of raw results must be equal.

The pool keeps its sessions itself, keyed by circuit, because a ``concurrent.futures`` executor cannot send a point to the process that holds its circuit. It holds at most twice as many sessions as jobs, and at most ``jobs`` of them load or simulate at once. The parent process owns the cache. It looks every point up before it sends it, passes any cached trial along with the point, and writes every new row.

Units and rounds
----------------

Work comes to the pool as units: one unit a cell, holding the cell's capacitance, charge and leakage job, one job per arc (its two timing tables in step, then the toggle runs of its states on the arc's energy index and its two timing grids) and one hidden-energy job per input pin with holding states, and one unit for the shared ``inv_1`` calibration. Every job asks for a list of points, receives their raw results and then either asks for more or returns. A unit's jobs advance in rounds of their own, so a round of one cell never waits for another cell. Identical points in a round are simulated once. ``dalint qa`` prints a line at the start of every round with the unit, the round, the points found in the cache, the points to simulate, and how far the run has come.

Each measurement builds its points and turns their raw results into Liberty values in a module of its own, listed below. What every bench shares is in ``dalint/cell.py``: the cell and ``inv_1`` circuits, the kit index, the side loads, the window and the time step. The cell job in ``dalint/characterise.py`` gathers the capacitance, charge and leakage points of a cell into one round and the capacitance's second simulation into another, and the arc and hidden-energy jobs are in ``dalint/grid.py``.

.. list-table::
   :header-rows: 1

   * - measurement
     - circuit
     - module
   * - delay and slew
     - ``cell``
     - ``dalint/measure/timing.py``
   * - output internal energy (toggle bench)
     - ``cell``
     - ``dalint/measure/energy.py``
   * - hidden energy (toggle bench)
     - ``cell``
     - ``dalint/measure/hidden.py``
   * - ``inv_1`` calibration curve
     - ``calibrate``
     - ``dalint/measure/capacitance.py``
   * - pin capacitance by delay matching, charge over swing, and the second simulation
     - ``capacitance``
     - ``dalint/measure/capacitance.py``
   * - driver waveform
     - ``edge`` and ``tail`` decks, by the ngspice command line
     - ``dalint/measure/waveform.py``
   * - leakage and its held transient
     - ``cell``
     - ``dalint/measure/leakage.py``

A unit is admitted only when every circuit it needs has a place, and its sessions are retired when its last job returns. An idle session beyond the first of its circuit gives up its place to a unit that waits. So no circuit can wait on a place that an idle session holds, and a run with more circuits than places cannot deadlock. A unit that needs more circuits than the pool holds is refused at the start. The calibration's circuit is shared by every cell, so the calibration runs first and its session is retired before the cells are admitted.

A session that dies, or whose ngspice asks to exit, is dropped, and its point goes to another session of the circuit (forked from a live one, or loaded afresh when none is left). A point is sent again at most twice. After a third death it fails with that reason, and nothing a dead session sent is cached. A circuit whose sessions die three times while loading, or that does not load at all, stops the run with an error.

At the end of a run ``dalint qa`` prints, and writes to ``qa.json``, the points simulated, the cache hits, the sessions started, the model loads, the analysis seconds summed over the sessions (timed around each ``tran`` and ``op``), the wall seconds, the jobs, and the efficiency, which is the analysis seconds over the wall seconds times the jobs.

A table job takes one or two rounds per refinement round and one round for the unseen points and the step test, and starts again at half the step if the step test fails. Rounds are counted, never timed.

Run figures
-----------

``bench/ci_sample.py`` runs the CI sample (``clkinv_8``, ``xnor3_1`` and ``nor4b_4`` at ``tt_025C_1v80``) from an empty cache and prints the run figures. It is a benchmark, not a timed test. The figures below come from runs of 2026-12-19 on this eight-core machine, the two-job runs pinned to two cores with ``taskset -c 0,1``. "Before" is commit 3797403, which gave every batch of about 150 points a fresh process. "After" is commit 181326e, with the session pool. All four runs simulated the same 3417 points and took 1372 from the cache.

.. list-table::
   :header-rows: 1

   * - run
     - jobs
     - sessions
     - model loads
     - analysis (s)
     - wall (s)
     - efficiency
   * - before
     - 8
     - 35
     - 35
     - 818.3
     - 343.0
     - 0.30
   * - after
     - 8
     - 33
     - 7
     - 947.2
     - 150.4
     - 0.79
   * - before
     - 2
     - 27
     - 27
     - 862.4
     - 665.2
     - 0.65
   * - after
     - 2
     - 9
     - 7
     - 838.6
     - 478.6
     - 0.88

The analysis seconds of the same points vary by up to 16 % between runs on this machine, so the efficiency is the better figure to compare. The seven model loads are one for the calibration and two for each cell. We have not measured where the eight-job run loses the rest. The calibration runs alone before the cells are admitted, and the last rounds of each cell hold few points, so cores wait in both.

``bench/side_by_side.py`` runs the CI sample of two commits from an empty cache at the same time, each on two cores of its own, so that both see the same machine. The run of 2026-12-20 compared commit bf6a7e5 with commit f6de35c, which moved the chains and the energy balance into the characterisation pool, ran the chains' step test on one point a chain and cut the models down to the transistors used.

.. list-table::
   :header-rows: 1

   * - figure
     - bf6a7e5 (cores 0 and 1)
     - f6de35c (cores 2 and 3)
   * - ngspice runs simulated
     - 5472
     - 5490
   * - model loads
     - 7
     - 13
   * - analysis (s)
     - 1858.6
     - 2003.7
   * - characterisation wall (s)
     - 1007.5
     - 1039.5
   * - efficiency
     - 0.92
     - 0.96
   * - energy balance stage (s)
     - 46.7
     - 0.2
   * - chains stage (s)
     - 184.4
     - 1.3
   * - all stages (s)
     - 1240.2
     - 1043.3

The before run counts its characterisation pool only, and its chains (24 runs, half of them at half the step) and balance ran in pools of their own afterwards. The after run simulates 15 chain runs and the three balance runs inside the characterisation pool, and its 13 model loads took 13.5 s in all, against 80.4 s for the seven loads before.

Input edge
----------

Every bench drives its inputs with one edge shape per corner, scaled so that its time between the slew thresholds is the point's slew. The kit's headers give a straight ramp, and a real edge of the same slew has a slow tail, which slows the stage it drives, by most at the slow corners. A stage driven by a PWL copy of a real edge takes the real edge's delay, so the shape is all that matters.

The shape is a ramp through a first-order low-pass, whose time constant is a share of the ramp's length (the tail). Before any cell, each corner measures it with two decks that the ngspice command line runs (``dalint/decks/edge.sp`` and ``dalint/decks/tail.sp``, in ``dalint/measure/waveform.py``). The edge deck is a string of four kit ``inv_2`` stages, each loaded by four ``inv_2`` inputs, driven by the header's ramp, and it gives the slews of the third stage's two edges and the real delays of the fourth stage after them. The tail deck drives copies of that fourth stage, with the same loads, by the filtered ramp at each edge's real slew, for tails from 0 to 1.5 in steps of 0.25. The tail written is the one at which the two edges' relative delay errors add to zero, read linearly between the steps. A clean-clone CI run at commit a8b7769 measured these:

.. list-table::
   :header-rows: 1

   * - corner
     - inv_2 edges (rise, fall)
     - tail
     - rail to rail
   * - tt_025C_1v80
     - 119.9 ps, 62.6 ps
     - 0.629
     - 3.35 slews
   * - ss_n40C_1v28
     - 628.5 ps, 172.2 ps
     - 0.501
     - 3.23 slews
   * - ff_n40C_1v95
     - 107.4 ps, 51.7 ps
     - 0.602
     - 3.33 slews
   * - tt_100C_1v80
     - 117.8 ps, 71.7 ps
     - 0.613
     - 3.34 slews

A straight ramp takes 1.67 slews from rail to rail, so every window and toggle half period holds a longer edge than before. One shape serves both edges, falling edges taking its mirror, because the Liberty ``normalized_driver_waveform`` and signoff's ``[models] waveform`` each hold one. A shape per edge, cut from the real edges themselves, fits its own edge better, but a rising and a falling real edge differ too much for either to serve both.

The shape is sampled at 51 levels, where its 0 and 1 stand where the filtered ramp is 1 % from its rails, and written into the library header as ``normalized_driver_waveform`` (``inv_2_fanout_4``). The same shape stands in each signoff configuration as ``[models] waveform``, time in slews from the edge's start, so that signoff drives its runs with it. ``python3 -m dalint.checks.waveform`` writes that block from a built library and checks it, and CI runs the check after every ``dalint qa``.

In a session an input is a B source: ``v = v_low + (v_high - v_low) * shape(u)``, where ``u`` is a unit PULSE with the edge's rail-to-rail time. A second, square PULSE selects the mirrored shape while ``u`` falls, so every point still sets its edges with one ``alter`` of each PULSE. The selector turns while ``u`` rests at 0 or 1 and ends its turn 1 ps before ``u`` moves, because with both corners at one instant ngspice stopped a toggle run on a step too small. The PWL decks (the energy balance and the repeated-edge deck) write each edge as the same 51 points.

Windows and convergence
-----------------------

A point's window is the input edge's start (10 ps), its rail-to-rail time, and three times the sum of the kit's delay and slew at that point (at least 20 ps), plus 20 ps. The kit's tables size the window and nothing else, and the settling test below guards against a window that is too short. The maximum time step is the smallest of 10 ps, a 400th of the window and a 20th of the input edge's rail-to-rail time.

A point is used only when ngspice printed no error, the transient reached its stop time, every trip point exists, and every output ends within 1 % of the supply of its expected rail. Otherwise the window doubles with the step kept, at most three times. A point on which ngspice reported an error is not run again. A point that still fails has no value.

The doublings are a rescue, not the rule. In runs of ``clkinv_8``, ``xnor3_1`` and ``nor4b_4`` with the code of commit 59714fb, all 5459 points at ss_n40C_1v28 settled in their first window, and at ff_100C_1v95 four toggle runs of ``nor4b_4`` D_N at small slews and loads needed one doubling each.

The unseen points of each table, its first grid point (smallest slew and load) and its middle grid point run again at half the step, and the two runs must agree within 0.5 % or 0.2 ps. Otherwise the step halves for the whole table, refinement runs again at the new step, and this happens at most three times.

Grid refinement
---------------

A table starts on the kit's index for that arc. Each round also simulates check points: the centres of the diagonal cells, of every cell of the first and of the last interval of each axis (24 cells on a 7 by 7 index), and the middle of every slew interval on the first load index (6 more). Delay bends most against slew at the smallest load, and that edge holds no cell centre. Where bilinear interpolation misses a cell centre by more than half the bound (5 % or 2 ps), the middles of that cell's two lower edges are simulated in a second round, and the midpoint of the axis whose edge middle misses more is added. A missed middle on the first load index adds its own slew. Values are added worst miss first, and an axis takes no more once it holds twelve. Refinement stops when no check point misses by more than half the bound, after three rounds of added values (counted over the table's whole life, so a step-test halving earns no new rounds), or when no missed point can add a value to an axis that has room.

The added check points cost the CI sample 15 % more runs. ``bench/side_by_side.py c2d13de 5789c04 --jobs 2`` ran the sample from an empty cache on two cores a side: 6309 runs simulated against 5480, 1974 s of analysis against 1762 s, and 1021 s of characterisation wall against 914 s.

A count limit is never a pass. When the rounds or the twelve values stop refinement, the check points of the last round, and any edge middles simulated on the same index, are judged against the whole bound, and a table with such a point still over it is a miss. Its arc is left out and listed in ``signoff/pending`` with that point, like an unseen-gate miss. ``qa.json`` records for every table the rounds run, the values added on each axis, the limit that stopped it (if any) and its worst check point, and for every cell each toggle and capacitance run whose window was doubled (``window_doublings``).

At every point the default timing group takes the slowest sensitizing state of the group's sense, the lowest-numbered state on a tie, and its slew table takes that same state's slew. A change of the slowest state between grid points shows as a bend that the refinement and the gate see like any other. Where an arc has more than one sensitizing state, every state also gets a timing group of its own with its ``when`` and ``sdf_cond`` (on ``xnor3_1`` A, for example, ``!B&!C`` and ``B == 1'b0 && C == 1'b0``). All states are simulated at every point anyway, so the state tables share the default group's index. Refinement takes the worst miss over the default and every state table, and the unseen points and the step test judge each of them. If any of them misses, the whole arc is left out.

Accuracy gate
-------------

The gate draws four points a table on the final index, from a seed made of a fixed number and the CRC-32 of the cell, corner and table name. Every point lies between 15 % and 85 % of its interval on both axes. The first lies in the last interval of both axes, the second in the last slew interval, the third in the last load interval, and the fourth anywhere. Refinement never sees these points. The worst error of the table against fresh runs must be within 5 % or 2 ps. The draw and the gate are in ``dalint/unseen.py``.

A timing group is written whole or not at all. If either edge of an arc misses the gate or has a failed point, the arc is left out of the written library and listed in ``signoff/pending`` with its error, and CI fails if a miss is not listed. After writing, the gate runs again on the library read back from its file (``dalint check`` runs it alone), and CI fails if a written arc misses.

Capacitance bench
-----------------

Every input of the cell is driven by its own copy of the kit's ``inv_1``, through a 0 V source that measures the pin's current. The inverter of the pin under test switches, and the others hold the side inputs of one state at their rails. Every state of the pin is run, the holding states as well as the sensitizing ones. Every inverter input is the driver waveform at the slew of its third index (53 ps), and the cell's outputs carry the smallest load of the kit's index. The run lasts until the pin and every output have settled within 1 % of their rails.

The written figure is found by delay matching (the thesis, section 3.1.2). The ``inv_1`` first drives fourteen capacitors from 0.25 fF to 64 fF, which gives a delay against load curve per edge at its output. The delay into the pin is taken in every sensitizing state, and the capacitance at which the ``inv_1`` alone shows the slowest of those delays is written as ``rise_capacitance`` or ``fall_capacitance``. ``capacitance`` is the mean of the two. The rule is the same for every pin, edge and corner.

We write the load that the driver's delay sees, because that is what a fanout of real pins puts on a path, and we take it in the pin's slowest state, as the default timing group takes the slowest state. A pin whose load depends on its state would otherwise read fast under a large fanout in its heavier state: ``xnor3_1`` C draws 2.82 fF of charge when A=B and 4.21 fF when A!=B, and with the mean over states a stage at A!=B driving eight C pins read 12 % fast. The written figure is what the timed paths under fanout of ``tests/test_paths.py`` are judged with. For ``xnor3_1`` C no figure holds both state classes up to the load that X allows (154.7 fF, about 44 C pins), because a slow edge into the pins brings more of the A!=B state's charge inside the delay. With 3.461 fF a stage at A=0 B=1 driving 16 and 32 C pins on a rising C reads -11.6 % and -21.7 %, while the A=0 B=0 stage on a falling C reads +9.6 % at 16. A figure of 3.55 fF holds the first at 16 (-9.8 %) and moves the second to +11.6 %, and 4.2 fF still reads -6.9 % at 32 against +26.5 % (trial copies of the ``make qa`` library of commit 5f1f83d with only that figure changed). At ``ff_n40C_1v95`` the A=0 B=1 rows on a rising C read -22.2 % and -27.8 % at 16 and 32, and at ``ss_n40C_1v28`` all eight rows hold (-1.8 % to +9.2 %), in a probe on the models of ``dalint qa xnor3_1 --corner ss_n40C_1v28,ff_n40C_1v95`` at commit 0c5c6bb. ``xnor3_1`` is therefore left out of the written library at every corner, so that every corner's library holds the same cells (README, How a cell is characterised).

The charge over the whole swing is measured on the same runs, in every state of the pin, and reported beside the written figure in ``qa.json`` (``charge_ff`` holds the largest, ``charge_by_state_ff`` every state). It differs from the written figure, because part of a high-Vt PMOS's gate charge and the load's gate-drain charge arrive after the driver has passed 50 % (``clkinv_8`` A fall 15.86 fF against 22.15 fF at tt_025C_1v80), and because a holding state moves no gate-drain charge at all. A power tool books the pin's switching energy from the written figure, so each state's difference is written on the pin as energy (``doc/power.rst``, Pin charge).

signoff compares every pin capacitance with its own charge over swing within a factor of 1.35. Where the load that the delay sees lies further from the charge than that, the item stands in ``signoff/pending`` with a reason that starts with ``tool:``, and the second simulation below stands in for it.

The windows of both benches come from the kit's ``inv_1`` tables of the corner, read once from the Liberty file the cell was read from. A calibration point gets the window a timing point of ``inv_1`` would get at its capacitor. A capacitance point adds the kit's delay and slew of ``inv_1`` at the pin's kit capacitance to those of the slowest output edge that the pin moves in its state, taken at the ``inv_1`` kit slew at the pin, and three times that sum goes into the window as for a timing point. Neither window is shorter than 400 ps (calibration) or 600 ps (capacitance bench) after the edge, so at tt the light calibration loads keep short windows. At ss_n40C_1v28 the kit's ``inv_1`` needs about 4.7 ns of delay plus slew to rise into 64 fF, and that calibration point gets 14.4 ns.

As a second simulation, one more ``inv_1`` of the capacitance bench drives a capacitor of the written value, read back from the library file, with every pin held, and its delay must lie within 1 % of the slowest state's delay into the pin. The written value must also be the one the run loaded. So a figure off by a factor of two, or a swapped rise and fall, fails the check, because the two edges' delays differ by far more than 1 %. The calibration curve is read between its points, which moved the delay by at most 0.3 % on the CI sample.

Leakage
-------

Every static input vector of a cell is solved with ``op`` on the cell circuit, with the inputs held at their rails and the outputs at the smallest load of the kit's index. All circuits run at ``gmin=1e-15``, because the default gmin adds more current than a sky130 cell leaks. The leakage power is the power delivered by every source (``VPWR``, ``VPB``, ``VGND``, ``VNB`` and each input), written as one ``leakage_power`` group per vector with its ``when``, and ``cell_leakage_power`` is their mean.

As a second simulation, each vector also runs as a 2 ns transient on the same circuit, and the power delivered by every source is averaged from 1 ns to 2 ns from its charge at two marks. The transient starts from the vector's own operating point. A transient that enters the vector from another one would not do, because the floating nodes of a stack settle by leakage over milliseconds. The second simulation therefore checks the bookkeeping of sources, signs and units and the written file, not the settling. The two agree within 0.001 pW on ``clkinv_8`` at ``tt_025C_1v80`` (0.46 pW at A=0, 32.52 pW at A=1) and within 0.003 pW on every state of ``nor4b_4`` at ``tt_100C_1v80``.

The check reads our library back from its file. For every static vector exactly one ``leakage_power`` group must hold, and its value must lie within 5 % or 5 pA times the supply (9 pW at 1.8 V) of the transient. A vector where no group holds or two groups hold fails with that reason, and a missing file, a missing cell or a value that is not a number stops the run. ``qa.json`` holds each vector's figures under ``leakage_check``.

A ``when`` string swapped between two vectors is seen only where their values differ by more than the bound. At 25 C the states of ``nor4b_4`` lie within 5 pA of their neighbours, so ``nor4b_4`` is also characterised at ``tt_100C_1v80`` (``signoff/dalint_hot.toml``). The table gives our values there, from a ``dalint qa`` run at commit e3932c1, with the largest difference to a vector that differs in one input. Eleven of the sixteen states have such a neighbour past 9 pW.

.. list-table::
   :header-rows: 1

   * - vector
     - leakage (pW)
     - largest one-input difference (pW)
   * - ``!A&!B&!C&!D_N``
     - 71.24
     - 200.91
   * - ``!A&!B&!C&D_N``
     - 272.16
     - 212.14
   * - ``!A&!B&C&!D_N``
     - 41.51
     - 29.73
   * - ``!A&!B&C&D_N``
     - 60.02
     - 212.14
   * - ``!A&B&!C&!D_N``
     - 43.39
     - 27.85
   * - ``!A&B&!C&D_N``
     - 63.39
     - 208.76
   * - ``!A&B&C&!D_N``
     - 40.04
     - 3.48
   * - ``!A&B&C&D_N``
     - 36.56
     - 26.83
   * - ``A&!B&!C&!D_N``
     - 46.66
     - 25.44
   * - ``A&!B&!C&D_N``
     - 72.10
     - 200.06
   * - ``A&!B&C&!D_N``
     - 40.51
     - 6.14
   * - ``A&!B&C&D_N``
     - 40.32
     - 31.78
   * - ``A&B&!C&!D_N``
     - 42.36
     - 4.30
   * - ``A&B&!C&D_N``
     - 42.79
     - 29.31
   * - ``A&B&C&!D_N``
     - 39.82
     - 4.51
   * - ``A&B&C&D_N``
     - 35.31
     - 7.48

Timed chains
------------

A chain is N stages of one cell, joined through one input pin and one output pin, with the other inputs held by a side state. The last timed stage drives one more stage of the same cell, which is not timed, so that every timed stage sees a real pin load. Every stage output, the untimed one included, carries a wire capacitor to ground (zero is allowed). The chain input is the driver waveform at the slew of its third index (53 ps). The path delay runs from the input's trip point to the trip point of the last timed output, at the header's thresholds, for a rising and for a falling input.

``dalint qa`` times one chain of 11 stages per cell, with no wire and with 2 fF a stage, after the library is written. The arc is the one a ring of that cell would use:

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - output
     - side state
   * - ``clkinv_8``
     - A
     - Y
     - none
   * - ``xnor3_1``
     - A
     - X
     - B=0 C=0
   * - ``nor4b_4``
     - A
     - Y
     - B=0 C=0 D_N=1
   * - ``a2bb2oi_1``
     - B1
     - Y
     - A1_N=1 A2_N=0 B2=1
   * - ``mux2i_2``
     - A0
     - Y
     - S=0 A1=0
   * - ``fa_1``
     - A
     - SUM
     - B=1 CIN=0

A side state must sensitize the arc, that is, the output must change when the input does in that state, and it must hold every other input of the cell. Anything else is refused before a run, as is an unknown pin. A cell that the table above does not name is chained through its first inverting arc, taking outputs and inputs in the kit's order, in the first sensitizing state of that arc (``nor3_1`` A to Y with B=0 C=0), or through its first arc where no arc inverts (``buf_8`` A to X), which no ring can use. An open chain may be non-inverting, but the ring arcs above must invert, because a ring of an odd number of stages oscillates only when each stage inverts. ``dalint chain`` runs one chain of any arc, for example ``dalint chain nor4b_4 --input A --output Y --state 'B=0 C=0 D_N=1' --stages 11 --wire-cap 2e-15``.

On the ngspice side the chain is one circuit (``dalint/decks/chain.sp``) with the side inputs tied to the ``VPWR`` and ``VGND`` nets. The wire capacitors and the input edge are set with ``alter``, so both wire values share one loaded circuit. Each chain is a pool unit of its own, and a cell's characterisation unit keeps its two circuits. Every point passes the convergence check, with every stage output as a settling node. The window is the input edge, 1.5 times the sum of the kit's delay and slew over the stages, and 20 ps. The point with the coarsest step (the longest window, as a rule the 2 fF wire) runs again at half the step, and both path delays must agree within 0.5 % or 0.2 ps. Otherwise the step halves for all four points of the chain, at most three times, as for a table. The chains need no written library to simulate, so their units join the characterisation pool behind the cells and fill the cores while the last cells finish. OpenSTA times them once the library is written.

On the OpenSTA side we write the same chain as structural Verilog (``stage1`` to ``stageN`` and ``tail``, with ports ``chain_in``, ``chain_out`` and one per side input) and the wires as SPEF in fF. Each stage net holds its whole capacitance on the driving pin, with a 0 ohm resistor to each load. The resistors are needed because OpenSTA leaves out a capacitor that no resistor joins to the rest of its net. ``sta/chain.tcl`` reads our library, the Verilog and the SPEF, sets case analysis on the side ports and the input transition to the chain's slew, and reports the worst path delay from each input edge to each output edge. It times the path twice, with ``sta_cond_default_arcs_enabled`` off and on. With it off, the ``when`` group that the case analysis selects times the path, and that path is the one the gate compares with ngspice. OpenSTA also leaves a cond default arc out of the path where a ``when`` holds under the case analysis (``tests/test_chain.py`` checks this on a copy of ``xnor3_1`` whose ``!B&!C`` group was halved). The default arc still changes the slew passed on to the next stage, though, so the two paths can differ slightly (see below). Every line that OpenSTA prints is parsed, and a warning, an error or any other line fails the chain. So do a wire capacitance that differs from the SPEF, an unannotated net, and a path to the output edge that the side state does not give.

The gate is the timed-path bound of 10 %. For each input edge and each wire, OpenSTA's path delay must lie within 10 % of ngspice, in either direction. A chain with a failed point, a failed step test or an OpenSTA report that cannot be read fails as well, and the failure goes to the run's check failures, never to ``signoff/pending``. ``build/reports/CORNER/chains.json`` holds each chain's figures, and ``dalint chain`` writes its one chain to the same file.

SDF round trip
~~~~~~~~~~~~~~

After timing, OpenSTA writes the chain's SDF (six digits in ns) with default arcs on, so that every default group carries its own delays. OpenSTA's reader applies an entry without ``COND`` to every arc between its pins, the conditional ones included, so each bare ``IOPATH`` of a pin pair that also has ``COND`` entries is rewritten as ``CONDELSE`` before the file is read back. A second OpenSTA run (``sta/chain_sdf.tcl``) reads the same design and the SDF, and times the path again with default arcs off and on. Every delay must be annotated with no warning, every instance must hold an entry for the chain's arc, and no pin pair may hold a bare entry beside its ``COND`` entries. Both paths read back must equal the path timed with default arcs on, within one unit of the SDF's last digit per stage, and a path that reads back as zero fails.

The reference is the path with default arcs on, because that is how the SDF is written. With default arcs on, OpenSTA passes a different slew on to the next stage, although the default arc is left out of the path. On the 11-stage ``a2bb2oi_1`` chain from B1 (A1_N=1 A2_N=0 B2=1, 2 fF a stage) the first stage's Y fall passes on 55.454 ps with default arcs off and 55.535 ps with them on. The second stage's entry in the SDF is 0.175625 ns, the delay of that stage with default arcs on, against 0.175591 ns with them off. The rising path reads 1450.566 ps with default arcs off and 1450.600 ps with them on, and 1450.600 ps from the SDF. When each path was compared with the same path before the SDF, this chain failed by 34 fs against the bound of 11 fs (``dalint qa a2bb2oi_1`` at commit c2d13de). In a copy of the library whose default groups from B1 had slews half as large again, only the slew passed on with default arcs on moved (to 82.696 ps, so the default group gives 55.131 ps there). We have not traced how OpenSTA arrives at 55.535 ps, which is neither that nor the 55.454 ps of the case state's group. ``tests/test_chain.py`` shows the effect on a copy of ``xnor3_1`` whose default groups from A have slews half as large again.

A binate pin whose senses each have one state (``mux2i_2`` S) would have two default groups that no SDF entry can tell apart, so such a pin also gets a ``when`` and ``sdf_cond`` group per sense, gated like the others. Every pin pair with more than one timing group therefore carries ``COND`` entries. Before this was done, OpenSTA wrote the switched-off default arcs as zero entries after the ``COND`` ones, and a three-stage ``xnor3_1`` chain from A to X read back as 0 ps. The edits of ``tests/cases/sdf/round_trip.toml`` bring such files back, and each must fail.

CI sample
~~~~~~~~~

The table gives the three chains of the CI sample, 11 stages each, from ``dalint qa clkinv_8 xnor3_1 nor4b_4`` at commit f6de35c on 2026-12-20, run from an empty cache on four jobs. Every path also read back from its SDF within one unit a stage, with default arcs on and off. The same figures came from the committed library of commit c7776b5 at commit 7678ee8 on 2026-12-19, when the ``xnor3_1`` round trip was not yet judged. A negative error means that OpenSTA is faster than ngspice.

.. list-table::
   :header-rows: 1

   * - chain
     - wire (fF)
     - input
     - ngspice (ps)
     - OpenSTA (ps)
     - error
   * - ``clkinv_8`` A to Y
     - 0
     - rise
     - 426.38
     - 425.88
     - -0.12 %
   * -
     - 0
     - fall
     - 431.98
     - 427.96
     - -0.93 %
   * -
     - 2
     - rise
     - 450.25
     - 447.59
     - -0.59 %
   * -
     - 2
     - fall
     - 455.83
     - 449.59
     - -1.37 %
   * - ``xnor3_1`` A to X, B=0 C=0
     - 0
     - rise
     - 3994.03
     - 4037.36
     - +1.08 %
   * -
     - 0
     - fall
     - 3975.47
     - 4016.13
     - +1.02 %
   * -
     - 2
     - rise
     - 4279.27
     - 4295.16
     - +0.37 %
   * -
     - 2
     - fall
     - 4259.75
     - 4274.35
     - +0.34 %
   * - ``nor4b_4`` A to Y, B=0 C=0 D_N=1
     - 0
     - rise
     - 1881.05
     - 1930.73
     - +2.64 %
   * -
     - 0
     - fall
     - 2128.46
     - 2180.40
     - +2.44 %
   * -
     - 2
     - rise
     - 2007.65
     - 2056.73
     - +2.44 %
   * -
     - 2
     - fall
     - 2270.11
     - 2322.01
     - +2.29 %

With the delay-matching capacitance of the earlier library the ``clkinv_8`` chains read 8.3 % to 8.7 % fast, because A's ``fall_capacitance`` (15.82 fF against 22.15 fF) put too light a load on every stage. At commit 7678ee8 every chain point also ran at half the step, and the 24 chain points took 294 s of analysis and 107 s of wall time on four jobs in a pool of their own. Now one point a chain runs at half the step, and the 15 runs share the characterisation pool.


Energy balance
--------------

The energy balance checks the bookkeeping of our written library against raw supply charge. One transient a cell plays a fixed-seed input sequence, and VDD times the charge that ``VPWR`` and ``VPB`` deliver over the booked intervals must lie within 2 % of what the library, read back from its file, books for the same events. ``dalint qa`` simulates it in the same pool as the cells, before the library is written, and judges it for every cell it writes once the library is read back. A balance that misses or cannot be judged makes it exit 1 (``dalint/checks/balance.py``).

The sequence is twelve bursts, drawn from a seed made of a fixed number and the CRC-32 of the cell name. A burst picks a pin, a side state and a slew. When the cell has holding states every third burst is held, and the other bursts take the sensitizing states of the cell's arcs in shuffled order. The side pins first move to the burst's state together. The pin then toggles twice as a warm-up, which is not booked, and three more times, which are, so every booked edge follows the opposite edge of the same pin in the same state, as on the toggle bench. A switching burst starts with its output low and a held burst with its pin low, so rises outnumber falls two to one. Each edge owns an interval of ``toggle_half`` (``dalint/measure/energy.py``) at its slew and the sequence's loads, which is the bench's window. A slew lies between 15 % and 85 % of a random interval of the kit's slew index, and each output has one load drawn the same way from the kit's load index. Both are drawn from the span that every timing table of the pin or output covers, rise and fall alike, so that every booked event lies inside the tables it is booked from. In the kit every arc's rise and fall indexes are equal, so the span is the index itself.

The bench is the cell with a PWL source on every input (``dalint/decks/balance.sp``). The point carries the waves, and the session loads its circuit again with them before it runs the point. They are not set with ``alter``, because ngspice 45 garbled an ``alter`` of a PWL wave longer than 1023 characters in our runs, leaving the source at a wrong level or failing with an unreadable message, so ``dalint/spice/ngspice.py`` refuses any command of that length. These loads are not counted among the model loads of a run. A mark at every event boundary gives the running supply charge and the output levels there, and at every mark the outputs must have settled within 1 % of their rails. Otherwise the window doubles, at most three times, as for any other point. Every hold of the waves stretches about the first mark while each ramp keeps its length, and the booked intervals stretch with it, so leakage is booked over the longer time in each state. ``qa.json`` gives each cell's doublings as ``window_doublings`` on its balance row. In a run of eleven cells outside the default list from an empty cache (``dalint qa inv_1 nand2_1 nor3_1 a21oi_1 o211ai_1 xor2_1 mux2_1 maj3_1 ha_1 and3b_1 buf_8 --jobs 2`` at commit ddf352e), ``nor3_1`` needed one doubling, because its Y rise had reached only 1.7818 V at the end of an interval in the first window, and then balanced at -0.32 %. The other ten needed none and balanced within +0.22 %. The maximum step is a 200th of the shortest interval, or 10 ps if that is less. The three balances of the CI sample take about 30 s together on four jobs.

Each booked event books four parts from the library, at the event's slew and the sequence's loads.

.. list-table::
   :header-rows: 1

   * - part
     - booked
   * - switching
     - C_L VDD^2 for every output that rises
   * - internal
     - ``rise_power`` or ``fall_power`` of every group on a switching output whose ``related_pin`` is the pin and whose ``when`` holds in the side state, bilinear in slew and load
   * - hidden
     - ``rise_power`` or ``fall_power`` of the input edge, from every group on the pin whose ``when`` holds, linear in slew
   * - leakage
     - the vector before the edge until the middle of the input ramp, and the vector after it for the rest of the interval

A library that cannot be read fails the balance with its reason, as do a missing cell, table or template, a table indexed by anything but slew (and load), and a lookup outside a table's index. So does any booked event that the library cannot book: a switching output with no group whose ``when`` holds, a held toggle with no input group that holds, or a vector with no leakage group or more than one.

On the CI sample (``dalint qa clkinv_8 xnor3_1 nor4b_4``, run of 2026-12-20 at commit 8b55ee4) the balance reads +0.05 % on ``clkinv_8`` and ``xnor3_1`` and +0.01 % on ``nor4b_4``, and +0.27 % on ``nor4b_4`` at ``tt_100C_1v80``. The first table gives the balance on the library that ``dalint qa clkinv_8 nor4b_4 fa_1 --no-chains`` wrote at commit 4904d60 (``tt_025C_1v80``, extracted netlists), and on the libraries that the same run wrote from the cache with two of the planted faults applied. The three balance runs took 124.2 s of analysis together.

.. list-table::
   :header-rows: 1

   * - cell
     - measured
     - balance
     - ``dropped_cv2``
     - ``hidden_on_output``
   * - ``clkinv_8``
     - 6443.6 fJ
     - +0.05 %
     - +79.58 %
     - no held toggles
   * - ``nor4b_4``
     - 1214.2 fJ
     - +0.01 %
     - +22.05 %
     - +3.12 %, and 12 held toggles with no group
   * - ``fa_1``
     - 5756.0 fJ
     - -0.01 %
     - +88.85 %
     - no held toggles

The run did not cover ``xnor3_1``, so the swapped-power fault was not applied. The second table comes from trial libraries built from toggle-bench runs at the kit's grid points around each sequence's slews and loads. Its last two columns give the balance after rise and fall were swapped in every output group and after every hidden group was removed.

.. list-table::
   :header-rows: 1

   * - cell
     - measured
     - balance
     - outputs swapped
     - hidden removed
   * - ``a2bb2oi_1``
     - 328.3 fJ
     - +0.16 %
     - +2.45 %
     - +4.28 %
   * - ``mux2i_2``
     - 1041.8 fJ
     - +0.10 %
     - -9.16 %
     - -2.92 %
   * - ``xnor3_1``
     - 1476.8 fJ
     - +0.07 %
     - +1.60 %
     - no held toggles

Note that swapping every output group of ``xnor3_1`` moves its balance by only 1.60 %, inside the bound, so the planted fault that swaps one ``xnor3_1`` arc is caught by the per-edge internal-energy gate and not by the balance. Hidden energy is signed. In ``nor4b_4`` a held A rise in ``!B&!C&!D_N`` books about -12.8 fJ and the fall about +12.8 fJ, so hidden power shows in the sum only because held rises outnumber held falls.

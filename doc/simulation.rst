Simulation and job control
==========================

This page describes how dalint runs ngspice as built, where it departs from the first plan.

Rounds and batches
------------------

Every part of a characterisation is written as a job that asks for a list of points, receives their raw results and then either asks for more or returns. A round collects the requests of every job of the run (the ``inv_1`` calibration, the capacitance, charge and leakage benches of each cell, and one job per timing table) and hands the whole list to the pool at once. Identical points in a round are simulated once.

The pool first looks each point up in the cache, in the parent process, which owns the cache and writes every new row. Points that are not cached are grouped by circuit and cut into batches of about 150 points, at most as many batches a circuit as there are workers. Each batch runs in a fresh worker process (``max_tasks_per_child=1``) with its own run folder and one libngspice instance, which loads the batch's circuit once and sets each point with ``alter``. A point's result does not depend on the batch it ran in, because every transient starts from its own operating point.

We give every batch a fresh process because ngspice loads grow slower with every circuit a process has loaded before, even after ``remcirc``. On this machine the sky130 ``tt`` section with one cell took 5 s, 14 s and 27 s for three loads in a row in one process. So the models are loaded once per batch, not once per cell, and a process never holds a second circuit. An executor for a cluster must keep the same rule (one batch a process), which the dask route does not do yet.

A table job takes one or two rounds per refinement round and one round for the unseen points and the step test, and starts again at half the step if the step test fails. Rounds are counted, never timed.

Windows and convergence
-----------------------

A point's window is the input edge's start (10 ps), its ramp, and three times the sum of the kit's delay and slew at that point (at least 20 ps), plus 20 ps. The kit's tables size the window and nothing else, and the settling test below guards against a window that is too short. The maximum time step is the smallest of 10 ps, a 400th of the window and a 20th of the input ramp.

A point is used only when ngspice printed no error, the transient reached its stop time, every trip point exists, and every output ends within 1 % of the supply of its expected rail. Otherwise the window doubles with the step kept, at most three times. A point on which ngspice reported an error is not run again. A point that still fails has no value.

The unseen points of each table, its first grid point (smallest slew and load) and its middle grid point run again at half the step, and the two runs must agree within 0.5 % or 0.2 ps. Otherwise the step halves for the whole table, refinement runs again at the new step, and this happens at most three times.

Grid refinement
---------------

A table starts on the kit's index for that arc. Each round also simulates the centres of the diagonal cells and of every cell of the last interval of each axis (16 cells on a 7 by 7 index). Where bilinear interpolation misses a centre by more than half the bound (5 % or 2 ps), the middles of that cell's two lower edges are simulated in a second round. The midpoint of the axis whose edge middle misses more is then added, worst cell first, until an axis holds twelve values. Refinement stops after three rounds, or when no centre misses.

At every point the delay table takes the slowest sensitizing state of the group's sense, the lowest-numbered state on a tie, and the slew table takes that same state's slew. A change of the slowest state between grid points shows as a bend that the refinement and the gate see like any other.

Accuracy gate
-------------

The gate draws four points a table on the final index, from a seed made of a fixed number and the CRC-32 of the cell, corner and table name. Every point lies between 15 % and 85 % of its interval on both axes. The first lies in the last interval of both axes, the second in the last slew interval, the third in the last load interval, and the fourth anywhere. Refinement never sees these points. The worst error of the table against fresh runs must be within 5 % or 2 ps.

A timing group is written whole or not at all. If either edge of an arc misses the gate or has a failed point, the arc is left out of the written library and listed in ``signoff/pending`` with its error, and CI fails if a miss is not listed. After writing, the gate runs again on the library read back from its file (``dalint check`` runs it alone), and CI fails if a written arc misses.

Capacitance bench
-----------------

The kit's ``inv_1`` first drives fourteen capacitors from 0.25 fF to 64 fF, which gives a delay against load curve per edge at its output. In the capacitance bench every input of the cell is driven by its own ``inv_1``. The inverter of the pin under test switches, and the others hold the side inputs of one sensitizing state at their rails. Every inverter input is a ramp with the slew of the driver waveform's third index (53 ps). The cell's outputs carry the smallest load of the kit's index. The measured delay is mapped back to a capacitance on the curve, and the largest over states is written per edge.

The second method drives the first input pin of each cell from an ideal ramp of the same slew in the first sensitizing state, with the smallest load. The pin's capacitance is the charge the source gives from the start of the run until the end of its window, when the outputs have settled, divided by the supply. Both edges are compared with the delay-matching figure, and each must agree within 10 %.

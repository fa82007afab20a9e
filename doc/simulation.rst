Simulation and job control
==========================

This page describes how dalint runs ngspice as built, where it departs from the first plan.

Rounds and batches
------------------

Every part of a characterisation is written as a job that asks for a list of points, receives their raw results and then either asks for more or returns. A round collects the requests of every job of the run (the ``inv_1`` calibration, the capacitance, charge and leakage benches of each cell, and one job per timing table) and hands the whole list to the pool at once. Identical points in a round are simulated once.

The pool first looks each point up in the cache, in the parent process, which owns the cache and writes every new row. Points that are not cached are grouped by circuit and cut into batches of about 150 points, at most as many batches a circuit as there are workers. Each batch runs in a fresh worker process (``max_tasks_per_child=1``) with its own run folder and one libngspice instance, which loads the batch's circuit once and sets each point with ``alter``.

We give every batch a fresh process because ngspice loads grow slower with every circuit a process has loaded before, even after ``remcirc``. On this machine the sky130 ``tt`` section with one cell took 5 s, 14 s and 27 s for three loads in a row in one process. A worker that kept its process across cells would soon spend more time loading than simulating.

A table job takes several rounds: up to three refinement rounds and then one round for the held-out points and the step test. Rounds are counted, never timed.

Convergence
-----------

A point is used only when ngspice printed no error, the transient reached its stop time, every trip point exists, and every output ends within 1 % of the supply of its expected rail. Otherwise the window doubles, at most three times, and a point that still fails has no value. A table with such a point is left out and listed.

The maximum time step is the window divided by 400, at most 10 ps. The held-out points of each table and its middle grid point run again at half the step, and the two runs must agree within 0.5 % or 0.2 ps. Otherwise the step halves for the whole table, at most three times.

Grid refinement
---------------

A table starts on the kit's index for that arc. Each round also simulates, for the diagonal cells and every cell of the last interval of each axis, the cell's centre and the middles of its two lower edges. Where bilinear interpolation misses the centre by more than half the bound (5 % or 2 ps), the midpoint of the axis whose edge middle misses more is added. Refinement stops after three rounds, or at twelve index values on an axis.

The accuracy gate then draws four points a table from a fixed seed on the final index, off the grid in both axes, three of them in a last interval. These points are never used by refinement. The worst error of the table against fresh runs must be within 5 % or 2 ps.

Capacitance bench
-----------------

The kit's ``inv_1`` first drives fourteen capacitors from 0.25 fF to 64 fF, which gives a delay against load curve per edge at its output. In the capacitance bench every input of the cell is driven by its own ``inv_1``. The inverter of the pin under test switches, and the others hold the side inputs of one sensitizing state at their rails. The cell's outputs carry the smallest load of the kit's index. The measured delay is mapped back to a capacitance on the curve, and the largest over states is written per edge.

The second method is the charge the ideal source gives the pin over its swing, divided by the supply, in the timing bench at the slew of the third driver waveform index and the smallest load.

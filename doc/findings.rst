Findings
========

A finding is one shipped table entry set against ours at the same index point. ``dalint qa`` ends by comparing every cell of its run with the kit's Liberty file of the corner, and ``dalint report`` does the same for a library already written (``--library`` and ``--shipped`` name other files). Both write ``build/reports/CORNER/findings.csv`` with one row per entry, ``findings.md`` with the summary, and one histogram per arc class under ``histograms/``.

What is compared
----------------

Our timing and energy grids start on the kit's index and only gain points, so every shipped index point is in our tables and no value is interpolated. Index points match within a relative 1e-5 (``INDEX_TOLERANCE``), because the kit prints its power index to seven digits (0.02305058 ns) and its delay index to six (0.0230506 ns), and our grids start on the delay index. A shipped point that has no point in our table stops the report, and so does a shipped template whose variables do not run over slew (and load) in that order.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - class
     - shipped
     - ours
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - each timing group, by ``related_pin`` and ``timing_sense``
     - the default group (the slowest state at each point), and each state's group for the best match
   * - output internal energy
     - ``rise_power`` and ``fall_power`` of each output group, by ``related_pin``
     - the mean over our state groups of that pin, and each state for the best match
   * - output energy, rise plus fall
     - the sum of the two edges as the file gives them
     - the sum of ours
   * - hidden energy
     - the input pin's group without ``related_pin``
     - the mean over our holding-state groups of that pin
   * - leakage
     - each ``leakage_power`` by its ``when``, and ``cell_leakage_power``
     - the group of the same vector, and our mean
   * - capacitance
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` of each input
     - ours

The error is the shipped value less ours, and its percent is of ours, so a positive error means that the kit's figure is larger. Our measured value is made with our own input edge, the filtered ramp of ``doc/simulation.rst``, while the kit's tables are made with the straight ramp that its header defines and every one of its cells names (``driver_waveform_rise`` and ``driver_waveform_fall`` : "ramp"), so an error holds the difference between the two edges as well as the table's own, most at large input slews. A ``when`` is compared as a set of literals, so ``!B&C`` and ``C&!B`` are one vector.

The kit's hidden group is unconditioned, so an STA tool adds it on every toggle of the pin, while ours hold only where the output does not move. The two figures therefore answer different questions on a switching toggle, and the hidden rows say how far the kit's one number lies from the mean of our holding states.

Our energies count the charge that side pins held high draw through their drivers, and our pin-charge groups (``related_pin`` on the input itself, ``doc/power.rst``) book what a pin draws beyond its written capacitance. The kit has no pin-charge groups, so they are not compared, and its capacitance rows stand against our delay-matched figure.

Power convention
----------------

The kit books half of C_L VDD^2 on each output edge: its rise tables carry +C_L VDD^2/2 and its fall tables -C_L VDD^2/2, while our rise table holds the internal energy alone (``doc/power.rst``). For each output group and edge a straight line is fitted through (load, shipped less ours) on every slew row, and the median slope over the rows is divided by VDD^2/2 (by -VDD^2/2 on the fall). Where that ratio lies within 0.1 of one (``CONVENTION_TOLERANCE``), the edge's rows compare the shipped value moved to our convention, and ``shipped_in_file`` keeps the file's value. The report gives the fitted ratios once per cell. The rise-plus-fall rows need no such move, because both conventions share the sum.

Each edge is judged on its own, because one edge can carry the convention while the other also differs in its load slope. In ``fa_1`` the rise ratios lie between 0.95 and 1.01 and the fall ratios between 0.81 and 0.86 (six-cell run below), so its rise rows are moved and its fall rows keep the file's values, and their errors hold the whole offset.

Probable causes
---------------

Each rule is a function in ``dalint/causes.py``. A row gets the first cause that fires, in the order of the table. The rules that need a whole table judge the shipped table against ours as one.

.. list-table::
   :header-rows: 1
   :widths: 22 55 23

   * - cause
     - rule
     - constant
   * - rise and fall swapped
     - The RMS percent error of shipped rise against our fall, and of shipped fall against our rise, are both below half of the straight comparisons, and a straight one exceeds the gate's percent. Timing pairs and output energy.
     - ``SWAP_RATIO`` = 0.5
   * - side state
     - The RMS percent error of the table against one of our states is below half of that against our default group, which exceeds the gate's percent. The state is named. Timing only.
     - ``SIDE_STATE_RATIO`` = 0.5
   * - history
     - The RMS percent error of the table against our periodic table of the same group is below half of that against our first-edge table, which exceeds the gate's percent. Timing only. It comes after side state because the kit's bench, like ours, times a first edge, so a faster state of that bench is the nearer explanation.
     - ``HISTORY_RATIO`` = 0.5
   * - ``when`` mismatch
     - A shipped leakage value that does not agree with its own vector agrees with another vector's, and the nearest such vector is named.
     - the agreement bound below
   * - agrees
     - The row lies within the gate's bound: 5 % or 2 ps for delay and slew, 5 % or 0.5 fJ for energy, 5 % for leakage and capacitance.
     - the limits file, ``ENERGY_ERROR_PCT`` and ``ENERGY_ERROR_J``
   * - device models
     - Every percent error of the table has one sign, and the largest and smallest lie within 10 points of each other. A cell's leakage vectors and its pin capacitances count as one table each.
     - ``MODEL_SPREAD_PCT`` = 10
   * - unexplained
     - No rule fired.
     -

The three ratios are equal, so every rule that matches a whole table against another of ours asks for the same margin.

The leakage check's absolute floor of 5 pA times VDD is not used here, because it would pass every leakage value of these cells (0.1 to 40 pW).

Three causes of the plan are not run yet, and the report names them: parasitics needs the plain-netlist library (``spec:plain-netlists``), and grid too coarse and last interval not linear come with the grid rules (``spec:grid-rules``). A ``when`` mismatch among vectors whose leakage lies within a few percent of each other (``xnor3_1`` at 25 C, 11.9 to 19.3 pW over eight vectors in the committed CI-sample library) can fire by chance, since one of them often lies within 5 % of a wrong value.

Each rule has planted cases in ``tests/cases/findings/planted.toml``: a shipped cell made from one of ours in the committed CI-sample library with the pattern applied, on which the rule must fire, and one on which it must not. ``tests/test_causes.py`` holds each constant just inside and just past, and every pick of a best match with unequal values in both orders.

History
-------

The history rule reads our periodic library of the corner, ``build/periodic/CORNER/dalint_periodic__CORNER.lib``, which holds the repeated edge of the toggle bench in the same groups as the signed-off library (see the README). ``dalint report`` takes another with ``--periodic``. Its default is the build folder's file even when ``--library`` names another library, so a report on a library from elsewhere should name that run's periodic library too. Each shipped timing table is compared with the periodic group of the same ``related_pin``, ``timing_sense`` and ``when`` as the group of ours it is compared with, at the same index points, and ``findings.csv`` gives our periodic value of every such row in its ``periodic`` column. ``findings.md`` lists the tables that get the cause, with both RMS errors.

Where the periodic library is missing, or lacks the cell or the group, the history rule is not run on that group. The History section of ``findings.md`` then says so per group (or once, for a missing file), each row of the group says so in its ``note``, and ``dalint report`` prints the count. A periodic file that is garbled, of another corner, or off the shipped index stops the report like our own library would, and so does a file named with ``--periodic`` that does not exist.

Its planted cases give every timing table of our own cell a factor, 0.9 for instance, to stand in for the periodic library, and ``tests/cases/findings/periodic.toml`` holds the missing, partial and garbled periodic files.

In the CI sample (``dalint qa clkinv_8 xnor3_1 nor4b_4 --jobs 2`` at commit 709b6c2, its points taken from the simulation cache) no shipped table gets the cause. All 44 timing tables were judged. The periodic tables come closest on the ``nor4b_4`` rise transitions through A and B (9.2 against 9.9 % and 9.1 against 9.7 % RMS), far from half. The ``nor4b_4`` rise delays lean the other way. The kit's table through A lies 7.8 % RMS from our first edge and 18.6 % from our repeated edge, so it agrees with a first edge and not with a repeated one.

Kit bias
--------

A designer acts on the sign of the kit's error, not on its size alone, so ``findings.md`` gives each cell's signed
median error per timing table kind (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``). It is
the median of the kit's value less ours, as a percent of ours, over every shipped point of that kind that was
compared with our default group (the slowest sensitizing state), and a row compared with one of our ``when`` groups
does not count. A positive median reads "kit slower than ngspice by 15.2 %" and a negative one "kit faster". The
median of an even count is the mean of the two middle values. A kind with no such row reads "no row compared", and
a percent that is not a finite number stops the report.

The same medians go into ``bias.json`` beside the report, with two more pooled over every cell: delay
(``cell_rise`` and ``cell_fall``) and slew (both transitions). ``dalint corners report`` reads those two for its
kit bias columns.

For the samples that were committed under ``liberty/`` at commit 8353de8 (``dalint report --corner CORNER --library
liberty/CORNER/dalint__CORNER.lib``), before the input edge was measured, the kit's ``clkinv_8`` delays are slower than ngspice at
every corner, and by most at the slow one. The other two cells lie within a few percent at ``tt_025C_1v80``, and
``xnor3_1`` is the one cell whose kit tables are faster there.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner, cell
     - ``cell_rise``
     - ``cell_fall``
     - ``rise_transition``
     - ``fall_transition``
     - rows each
   * - ``ss_n40C_1v28``, ``clkinv_8``
     - +16.3 %
     - +15.0 %
     - +23.8 %
     - +18.1 %
     - 49
   * - ``tt_025C_1v80``, ``clkinv_8``
     - +10.2 %
     - +8.9 %
     - +10.5 %
     - +9.1 %
     - 49
   * - ``tt_025C_1v80``, ``xnor3_1``
     - -1.2 %
     - +2.2 %
     - -7.5 %
     - +1.7 %
     - 294
   * - ``tt_025C_1v80``, ``nor4b_4``
     - +7.7 %
     - -0.5 %
     - +9.2 %
     - +8.1 %
     - 196
   * - ``ff_n40C_1v95``, ``clkinv_8``
     - +3.5 %
     - +8.7 %
     - -1.8 %
     - +13.2 %
     - 49

``tests/test_bias.py`` reads the ``clkinv_8`` ``cell_rise`` table at ``ss_n40C_1v28`` from both files with a plain
text reader of its own, takes the median of the 49 shipped points, and compares it with what the findings code
gives.

Report
------

``findings.csv`` has these columns.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - column
     - content
   * - ``cell``, ``pin``, ``related_pin``, ``timing_sense``, ``when``
     - where the shipped entry stands
   * - ``table``, ``class``
     - Liberty's name of the table (``rise_power+fall_power`` for the sum) and the arc class
   * - ``i``, ``j``, ``index_1``, ``index_2`` and their units
     - the position in the shipped table and its index values (slew in ps, load in fF)
   * - ``shipped``, ``shipped_in_file``, ``measured``, ``unit``
     - the compared values (delay and slew in ps, energy in fJ, leakage in pW, capacitance in fF)
   * - ``error``, ``error_pct``
     - shipped less ours, and as a percent of ours
   * - ``cause``, ``best_state``, ``best_state_value``
     - the probable cause, and the state whose table matches the shipped one best with its value here
   * - ``periodic``
     - our periodic value at the point (timing rows that the history rule judged)
   * - ``note``
     - why an entry was not compared, that it was moved to our convention, or that the history rule was not run on it

An entry that could not be compared, such as an arc or cell left out of our library, keeps its row with the reason in ``note`` and no error. ``findings.md`` gives the convention per cell, the counts per cause and per arc class, the history rule's tables and the groups it did not run on, the kit bias per cell, the histogram counts, the ten largest rows of each cell by percent (cells with the worst row first), and the entries not compared.

The histograms bin the percent error of every compared row of a class between fixed edges at 0, 1, 2, 5, 10, 20, 50 and 100 % on either side, with one bin below -100 % and one at 100 % and above, so every row falls in exactly one bin. The count of each histogram equals the rows of its class (``tests/test_findings.py``).

A kit file with a table missing, a garbled value, a cell that it does not hold, or an index that disagrees with ours stops the report with one line that names the file, cell and table, and exit code 2. The files of an earlier report are removed first, so a stopped report leaves none behind (``tests/cases/bad_input/findings.toml``).

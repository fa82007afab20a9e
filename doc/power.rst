Power
=====

We write three kinds of power data for every cell: output internal energy per sensitizing state, hidden energy per holding state on the input pins, and leakage per static input vector. All three come from the same cell circuit as the timing tables, and every table is gated at unseen points before it is written.

Toggle bench
------------

Energy is measured on one bench, the toggle bench. One input toggles twice in a fixed side state (rise, fall, rise, fall), each level held for a half period. The session reports the running charge of ``VPWR`` and ``VPB`` and the level of every output at the start of each edge and at the end, so one run gives the supply energy of four edges. We write the second pair.

The second pair is written because held energy depends on history. The stack nodes of a cell float between edges and keep their charge, so the first edge after the operating point draws a different energy from every later one. In ``nor4b_4`` (A rises and falls with B=0, C=0, D_N=1, 10 fF) the first Y rise drew 102.6 fJ and every repeat 98.1 fJ, and any other pin's move before the edge gave the repeat value too (standalone ngspice decks with PWL inputs and a 1 ps step, run on 2026-12-20, not kept as a test). Liberty tables have no history, so the bench fixes one: every written edge follows the opposite edge of the same pin in the same state, which is what a periodic workload sees. The difference between the first and the second pair is reported per state in ``qa.json`` (``first_toggle_excess_fj``) as a finding on the model.

The half period is the input edge from rail to rail (the driver waveform at that slew), twice the kit's delay plus slew of the slowest arc of the pin at that slew and load, and 20 ps. The convergence check requires every output to sit within 1 % of its rail at each mark and doubles the half period (three times at most) if it does not. The maximum step is the least of a 200th of the half period, a 20th of the input ramp and 10 ps. The ramp term matters only for fast inputs into large loads, where the half period is long. Without it the step there reached 10 ps against a ramp of about 33 ps, and the recorded output fall of ``clkinv_8`` at ``ff_n40C_1v95`` and 1442 fF scattered between -13.10 and -14.05 fJ over input slews from 10 to 23 ps, which refinement then chased. At a quarter of that step the scatter was 0.07 fJ (probe runs at commit fa019dd, not kept as tests). The ramp term added 9 % to the analysis time of ``clkinv_8`` at that corner.

Output internal energy
----------------------

For each edge of the toggle run,

.. code-block:: text

   E_internal = E_supply - E_input_share - C_L VDD (V_end - V_start) - E_leakage

``E_supply`` is VDD times the charge that ``VPWR``, ``VPB`` and the source of every side input held high deliver between the edge's start and the next mark. A side input held high is counted because in a real circuit its driver's supply gives that charge when the edge moves the cell's inner nodes. The load term is taken on rising outputs only and from the output's own levels at the marks, so it is exact when a window ends short of the rail, and a falling output takes nothing from the supply. ``E_leakage`` is the leakage of the old vector up to the middle of the input ramp and of the new vector after it. ``E_input_share`` is the sum of the input pin's own hidden groups whose ``when`` holds in the event's state, which is what an STA power tool adds for the same toggle. Our hidden groups sit on holding states only, so the share is zero on every switching event, but the code computes it from the ``when`` strings. The pin-charge groups below are not taken off, because they book charge that the driver's supply gives and the bench's supply never sees.

Each sensitizing state gets one ``internal_power`` group with ``related_pin`` and ``when``. ``rise_power`` holds the energy of an output rise without the load's C_L VDD^2 and ``fall_power`` that of an output fall. Every table of an arc, both edges of every state, is indexed by input slew and output load on the arc's own energy index, described below. The toggle bench runs on that index and also on the two timing grids of the arc, whose points give the repeated-edge tables.

In ``fa_1`` six of SUM's twelve states also switch COUT. Such an event is booked once, split over the two groups. Each output's group holds its own table less half of its value at the smallest load, measured with the other output at its smallest load too. The two groups then add up to the event. At A with B=1 and CIN=0, 0.1 ns and 40 fF on SUM and 25 fF on COUT, the groups gave 9.08 and 8.98 fJ against an event of 18.03 fJ on the second rise of A (``tests/test_energy_bench.py`` at commit 69fc0b8). While the negative unate arc of SUM from A is left out (``signoff/pending``), its groups are not written either, so the SUM group of A in these states is missing and such an A toggle books only COUT's group, about half of the event.

Hidden energy
-------------

For each input pin and holding state the toggle bench runs with every output at its smallest load. The second pair, less leakage, is written as ``rise_power`` and ``fall_power`` of one ``internal_power`` group on the input pin with the state's ``when``, indexed by slew alone. The slew index starts from the kit's and is refined like the output energy index, in one dimension. Held toggles can return charge to the supply. In ``nor4b_4`` a B rise with A=0, C=0 and D_N=0 gives -12.67 fJ and the fall +12.67 fJ at 0.1 ns.

Pin charge
----------

A power tool books the switching energy of a net as C VDD^2 per rise, where C is the wire plus the written ``rise_capacitance`` of every pin on the net (OpenSTA takes the larger of the rise and the fall sum, which is the rise sum in every library we have written). The driver's supply, however, gives each pin its whole charge over the swing on the rise, and nothing on the fall. Our written capacitance is the load the driver's delay sees, not that charge, so the rest is written on the pin. Every state of an input pin, sensitizing or holding, gets an ``internal_power`` group with ``related_pin`` on the pin itself and the state's ``when``, whose ``rise_power`` is (q - ``rise_capacitance``) VDD^2 and whose ``fall_power`` is zero. q is the pin's charge over swing in that state from the capacitance bench (``doc/simulation.rst``). The value is the same at every slew, because the gate charge of a settled state does not depend on the edge that brought the pin there, and each table holds it at the two ends of the pin's slew range. A tool that adds every group of the pin whose ``when`` holds then books exactly the charge the driver gives.

.. list-table:: Pin-charge groups of the committed samples (``dalint qa`` at commit 3640220)
   :header-rows: 1

   * - pin, state, corner
     - q
     - ``rise_capacitance``
     - ``rise_power``
   * - ``clkinv_8`` A, tt_025C_1v80
     - 22.15 fF
     - 22.46 fF
     - -1.02 fJ
   * - ``clkinv_8`` A, ss_n40C_1v28
     - 18.76 fF
     - 15.80 fF
     - +4.85 fJ
   * - ``clkinv_8`` A, ff_n40C_1v95
     - 22.43 fF
     - 25.11 fF
     - -10.21 fJ
   * - ``xnor3_1`` C, A != B, tt_025C_1v80
     - 4.21 fF
     - 3.46 fF
     - +2.44 fJ
   * - ``xnor3_1`` C, A = B, tt_025C_1v80
     - 2.82 fF
     - 3.46 fF
     - -2.07 fJ
   * - ``nor4b_4`` C, !A&B&D_N (held), tt_025C_1v80
     - 6.12 fF
     - 8.37 fF
     - -7.32 fJ

signoff sums these groups with the hidden ones of a holding state and compares the sum with the cell's own supply energy, which never holds the driver's part, so a holding state whose group is large stands in ``signoff/pending`` with a reason that starts with ``tool:``. The energy balances below judge the groups instead.

Energy index
------------

Energy does not bend where delay does. At slow inputs the output energy of ``clkinv_8`` curves strongly in load, so a grid refined for timing can hold it badly. The energy tables therefore get an index of their own, shared by every table of an arc, so one toggle run gives each of them a value at a point. It starts from the kit's index of the arc's power tables. The centre of every cell and the slew midpoints on the smallest load are then run in every state, and the internal energy as written (for an ``fa_1`` event that switches both outputs, less half of the load-independent rest) is compared with bilinear interpolation of each state's tables. The input share is left out there, as it is zero on every switching state. Every cell is checked, not only the diagonal and the edges, because the misses lie inside the table. A cell that misses by more than half of 5 % or 0.5 fJ gains the midpoint of the axis whose edge middle misses more, and a missed slew midpoint on the smallest load gains its slew, as for the timing tables. Refinement stops after three rounds or 16 values on an axis. Energy needs more values than timing's 12, because the knee in load at slow inputs spans a wide range. An index that stops there with a check point over the whole bound leaves the cell's power out. ``qa.json`` records the rounds, the values added and any limit reached under the arc's ``energy`` name.

Gates and checks
----------------

The energy tables of an arc share one draw of four unseen points on their index (off the grid in both axes, the first three in a last interval). Each point is simulated fresh, and the worst error of every table must be within 5 % or 0.5 fJ per edge. The repeated-edge timing tables keep their own draws on the timing grids. All of these points, and the first and middle grid point of the energy index and of each timing grid, also run at half the time step, and the recorded edges must agree within 0.5 % or 0.05 fJ. A cell whose power misses is left out of the written library, listed in ``signoff/pending`` as ``cell:CELL/CORNER/power`` with its error, and ``dalint qa`` exits 1. A cell whose arcs are all left out for timing has no output energy to write, and it is treated the same way.

After writing, the gate runs again on the file, read back. Interpolating in load reproduces C_L VDD^2 exactly, so this gate cannot see a table that kept the load's charge. The load-slope check can. It reads the first output ``rise_power`` of each cell at the middle slew between the two middle loads, and its slope must be below half of VDD^2 (1.62 fJ/fF at 1.8 V).

Energy balance
--------------

The bookkeeping is checked against raw supply charge. One transient a cell plays a fixed-seed sequence of bursts, each of which moves the side pins, toggles one pin twice without booking, and then books three more edges, so every booked edge follows the opposite edge of the same pin in the same state, as on the toggle bench. Rises outnumber falls two to one, and every third burst is a held toggle where the cell has holding states. VDD times the charge of ``VPWR``, ``VPB`` and the sources of the inputs held high over the booked intervals, and of the moving input's source on the booked input rises (each of which a driving cell's supply would give), must lie within 2 % of what the written library, read back, books for the same edges: C_L VDD^2 per output rise, ``rise_capacitance`` VDD^2 per input rise, the internal energy of every group that holds, the hidden and pin-charge energy of the input's groups that hold, and leakage over time. The balance uses the raw charge, never the code that made the tables. The bench and its booking are described in ``doc/simulation.rst``.

On the CI sample the balance reads +0.07 % (``clkinv_8``, 7292.1 fJ), +0.07 % (``xnor3_1``, 1721.5 fJ) and -0.13 % (``nor4b_4``, 1610.0 fJ), +0.04 % on ``nor4b_4`` at ``tt_100C_1v80``, and -0.01 % and +0.06 % on ``clkinv_8`` at ``ss_n40C_1v28`` and ``ff_n40C_1v95`` (``dalint qa`` runs with the code of commit 3640220).

Energy through real loads
-------------------------

The balance above drives one cell from ideal sources, so the capacitance its pins are written with never enters its booking. ``tests/test_loaded.py`` checks that part. A kit ``inv_2`` on a supply of its own drives a string of five cells, each driving the next, and with a fanout above one every net also carries the same pin of more cells in the same state. Every net carries 2 fF of wire. ngspice runs the string through ``dalint/decks/loaded.sp`` and measures every edge of every stage net. The booking is what a power tool does with our library, read back: C VDD^2 on every rise of a net a cell drives (C is the wire and the ``rise_capacitance`` of the pins on it), every group of a toggled pin whose ``when`` holds, the output groups of every output it switches at the measured pin slew and the net's written load, and leakage by state. It must come within 2 % of VDD times the charge of the cells' ``VPWR`` and ``VPB`` and of the tie that holds side inputs high. The step halves until the error moves by less than 0.1 percentage point.

.. list-table:: Energy through real loads on the committed samples (``tests/test_loaded.py`` at commit 3640220)
   :header-rows: 1

   * - row
     - supply
     - booked
     - pin-charge groups
     - error
   * - ``clkinv_8``, 40 toggles 6 ns apart, tt_025C_1v80
     - 10689.7 fJ
     - 10723.3 fJ
     - -101.7 fJ
     - +0.31 %
   * - the same at ss_n40C_1v28
     - 5069.5 fJ
     - 5125.6 fJ
     - +484.9 fJ
     - +1.11 %
   * - the same at ff_n40C_1v95
     - 12383.1 fJ
     - 12275.4 fJ
     - -1021.0 fJ
     - -0.87 %
   * - ``xnor3_1`` C at A=0 B=1, fanout 3, 20 toggles 3 ns apart, tt_025C_1v80
     - 6981.5 fJ
     - 7052.1 fJ
     - +365.7 fJ
     - +1.01 %
   * - the same at A=0 B=0
     - 8149.9 fJ
     - 8094.7 fJ
     - -309.8 fJ
     - -0.68 %

Without the pin-charge groups the ``clkinv_8`` rows read -8.46 % at ss_n40C_1v28 and +7.38 % at ff_n40C_1v95, and the ``xnor3_1`` row at A=0 B=1 -6.03 % (the libraries of commit 55e1833, whose capacitance was the mean over states).

Planted faults
--------------

Four faults are planted by ``signoff run`` in a copy of the project and its build, each a patch under ``tests/faults/``. Each entry's command runs ``dalint qa --cached-only --no-chains`` on the copied cache (about 15 s for the CI sample), which must pass on a clean copy and fail on the patched one.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
     - on the CI sample (2026-12-20)
   * - C_L VDD^2 no longer taken off (``dropped_cv2.patch``)
     - load slope and energy balance
     - slopes of 3.26 to 3.31 fJ/fF against a bound of 1.62 fJ/fF
   * - rise and fall power swapped on ``xnor3_1`` X from A (``swapped_power.patch``)
     - per-edge energy gate on the file of the left-out model
     - worst errors of 15.9 % to 26.1 % by group at the unseen points (``dalint qa --cached-only`` at commit 9eebe05)
   * - hidden power on the output pin (``hidden_on_output.patch``)
     - energy balance
     - ``nor4b_4`` +3.12 %, and 12 held toggles with no group
   * - ``when`` labels of two ``nor4b_4`` leakage states traded at ``tt_100C_1v80`` (``inverted_when.patch``)
     - leakage check
     - 272.16 pW written against 71.24 pW, and the reverse

The balance does not see the swapped-power fault. With every output group of ``xnor3_1`` swapped it moves 1.60 %, inside its bound, because that cell's rise and fall energies are close (``check:balance-swap:sky130_fd_sc_hd__xnor3_1``). ``xnor3_1`` is left out of the written library, and its left-out model is gated and balanced from its own file like a written one (README), so the fault is still planted on it.

Leakage at each corner
----------------------

The leakage check compares each written state with a settled transient and allows 5 % or 5 pA times the supply,
whichever is larger. That floor is 6.4 pW at 1.28 V and 9.75 pW at 1.95 V. A ``when`` swapped between two states
moves the written values past the bound only where the two states lie further apart than it, so the check can tell
a state from its neighbours only where the cell leaks enough. ``corners.md`` counts, for every corner, the states
whose nearest neighbour in the same cell lies outside the bound.

At -40 C the states of the CI-sample cells lie far below the floor. At ``ss_n40C_1v28`` they span 0.012 to
0.18 pW (``clkinv_8``), 0.068 to 0.134 pW (``xnor3_1``) and 0.029 to 0.062 pW (``nor4b_4``), so none of the 26
states is told apart there. At ``tt_025C_1v80`` only the two ``clkinv_8`` states are (0.46 and 32.5 pW). At
``ff_100C_1v95`` the cells leak 149 pW to 5.7 nW, and the 5 % part of the bound takes over, so 8 of the 26 states
are told apart: both of ``clkinv_8``, 4 of 8 of ``xnor3_1`` and 2 of 16 of ``nor4b_4``. The figures are from
``dalint qa`` runs of ``clkinv_8``, ``xnor3_1`` and ``nor4b_4`` at commit 9cbda10 (``ss_n40C_1v28`` and
``ff_100C_1v95``) and 8477f6d (``tt_025C_1v80``). Over all 16 corners (``reports/corners.md``) the count is 0 of 26
at every ss corner at -40 C but ``ss_n40C_1v76`` (2) and at ``ff_n40C_1v56``, 2 to 4 at the other cold ff and hot ss
corners, 3 at ``tt_100C_1v80``, and 6 and 8 at the two hot ff corners.

Where the states cannot be told apart, the check still sees a group that is missing, two groups that hold for one
state, a value that is not a number, and any written value more than the floor away from the transient, such as a
value in the wrong unit or one from another corner. It cannot see a swapped ``when``. That is why the planted
``when`` fault runs on ``nor4b_4`` at ``tt_100C_1v80``. The energy balance books leakage over time too, but its
leakage term is 0.0000 fJ of 2256 fJ for ``clkinv_8`` at ``ss_n40C_1v28`` and at most 0.11 fJ of 9811 fJ at
``ff_100C_1v95``, so it cannot see a leakage error at any corner either.

Known limits
------------

A Y fall of ``nor4b_4`` leaves the inner nodes of the PMOS stack to drain by subthreshold current. The nwell keeps drawing a current that falls off roughly as 1/t (0.94 uA at 1 ns and 0.046 uA at 10 ns after an A rise at 10 fF, from a 20 ns probe run on 2026-12-20), so each doubling of the window adds about the same charge. One point at 0.1 ns and 10 fF gives 14.37 and 65.20 fJ for the recorded edges at one window and 15.22 and 65.90 fJ at twice that window (``tests/test_energy_bench.py`` at commit 69fc0b8), against 0.05 fJ asked by the window test. The test stays in as a known failure (``check:energy-window:sky130_fd_sc_hd__nor4b_4``). The written value is that of a toggle one half period after the previous edge.

The energy item of ``signoff`` reads the first rise and the first fall after the operating point, while our hidden table holds the repeated pair. The two differ wherever a cell keeps charge from its operating point. In ``nor4b_4`` with C toggled and Y held low by A=1, B=0 and D_N=1 (10 ps, 0.5 fF), the repeated pair adds up to -0.041 fJ at ``ff_n40C_1v76`` and ``ff_n40C_1v95``, and it moves by less than 0.01 fJ when the window is doubled. Our bench starts with the pin low, so its first fall follows its first rise. The first fall after the operating point comes from the same bench started with the pin high. That fall draws 11.22 fJ against 6.35 fJ on every repeat at ``ff_n40C_1v76``, and it keeps drawing as the window grows. The first rise and first fall add up to 4.79 fJ at one half period of the bench and 5.47 fJ at two, and to 7.26 and 8.04 fJ at ``ff_n40C_1v95`` (``tests/test_first_edges.py`` at commit b7b0179). ``signoff`` read 5.194 and 7.897 fJ, which our bench gives at both corners with a window of about 0.8 ns. Two probes of the same bench at commit c2d13de, not kept as tests, gave that window (first-edge sums at windows from 0.5 to 3 ns) and showed that nearly all of the first fall's energy comes from ``VPB``. The item stands in ``signoff/pending`` with a reason starting with 'tool:', as the ``mux2i_2`` item does.

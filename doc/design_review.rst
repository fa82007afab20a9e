Design review
=============

Each row is a case in which the design fails, how bad it is, what we do about it, and the test or run that covers it. R1 to R12 come from the first review of the plan, C1 to C3 from the second, D1 onwards from building and running the timing method, M1, M2, S1 and S2 from the review of the changed plan, P1 to P4 from building the power method, B1 to B9 from trying bad input on the readers and checks, B10 from a first run at another corner, K1 from the audit of the chains and their SDF, T1 and T2 from the work on CI time and a CI run, F1 to F5 from building the findings report, N1 to N11 from the review of the plan for runs over several corners (``doc/corners.rst``), Q1 to Q11 from the repairs after the run over every corner, V1 to V9 from a review of those repairs by a fresh reader, who worked cases with the project's own table job and fake benches, 48 command-line ngspice runs and four single-core pool runs, and ran no ``dalint qa`` or ``signoff``, M3, S3 to S5 and H1 to H4 from the review of the periodic tables and rings and from building them, P5 and C4 from the work on energy through real loads and on the capacitance of ``xnor3_1`` C, and C5 from its paths under heavy fanout. A row whose part is not built yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - R1
     - The kit's headers all say ``process : 1.0``, so the model section cannot be read from them, and a ring row at 1.76 V and -40 C fits both an ss and an ff corner whose ``clkinv_8`` delays differ by about 80 %.
     - high
     - The section comes from the corner's name. Supply and temperature from ``operating_conditions`` must agree with the name, and the library name must end in the corner's name. Ring rows that match no corner or two are listed, not predicted (not built yet, ``spec:ring-prediction``).
     - ``tests/test_kit_header.py``: every kit corner maps to tt, ss or ff; a header whose voltage disagrees with its name fails; each required attribute missing in turn fails.
   * - R2
     - An unconditioned input group subtracted from output energy makes our figure disagree with signoff's (``mux2i_2`` Y from S 21.6 fJ against 37.5 fJ).
     - high
     - Hidden power per holding state with its ``when``, so the share is zero on every switching toggle. The share is still computed from the input pin's groups whose ``when`` holds.
     - ``tests/test_energy.py``: the share of a ``nor4b_4`` switching state is zero with our groups and equals the table value of an unconditioned group. ``signoff run`` energy items on every CI cell (``xnor3_1`` X from B when A&C 77.32 fJ against signoff's 77.28 fJ, library of the run of 2026-12-20).
   * - R3
     - One mean hidden value per edge misses the 2 % energy balance (``a2bb2oi_1`` A1_N holding states range from 0.19 to 12.84 fJ).
     - high
     - Per-state hidden groups, looked up by state in the balance.
     - The energy balance of every cell in ``dalint qa``; the hidden-power fault entry.
   * - R4
     - ``fa_1`` events that switch COUT and SUM together leave SUM with almost no energy, and a ring through SUM loses COUT's share.
     - high
     - Each output's group holds its own table less half of its value at the smallest load, measured with the other output at its smallest load. The ring's share of COUT is not built yet (``spec:ring-prediction``).
     - ``tests/test_energy_bench.py``: at ``fa_1`` A with B=1, CIN=0, 0.1 ns, 40 fF on SUM and 25 fF on COUT the two groups give 9.08 and 8.98 fJ against 18.03 fJ for the event (second rise of A, commit 69fc0b8), within 5 % or 0.5 fJ. ``fa_1`` runs in ``make qa``, not in CI (``spec:default-cells-outside-ci``).
   * - R5
     - A window that ends at 1 % of the rail leaves up to 1 % of C_L VDD^2 in the internal energy (44.8 fJ at 1.38 pF).
     - high
     - Subtract C_L VDD (V_end - V_start) measured on each rising output. A falling output takes nothing from the supply and books zero. The stack-node tail of ``nor4b_4`` (P1) still moves a window's energy with its length.
     - ``tests/test_energy_bench.py``: ``clkinv_8`` at 0.2 ns and 60 fF gives the same recorded energies within 0.0001 fJ at two window lengths. The same test on ``nor4b_4`` is a listed miss (P1).
   * - R6
     - Halving the step at every point put CI at 70 to 125 minutes on two cores.
     - high
     - The step test runs only on the unseen points and one grid point a table. CI characterises three cells at one corner. Each stage's time is printed.
     - ``scripts/test.sh`` prints the stage times. With the power method, the hot corner and the planted faults, ``.ci/run`` from a clean clone and an empty cache took 2609 s on two cores (``taskset -c 6,7``, commit 0018736: unit tests 271 s, ``dalint qa`` 1439 s, hot-corner ``dalint qa`` 760 s, the two ``signoff run`` stages 89 s and 32 s) and 1274 s on six cores (``taskset -c 0-5``, commit d357315, after the toggle windows were shortened: ``dalint qa`` 543 s, hot corner 355 s), runs of 2026-12-20. At commit cd2fa2b it took 2845 s on two cores (``taskset -c 0,1``: unit tests 359 s, ``dalint qa`` 1667 s, hot corner 688 s), while a six-cell ``dalint qa`` and a ``signoff run`` used the other six cores for about half of that time. The toggle runs are the largest share, about two thirds of the window-over-step counts in the cache of the CI sample at commit 0018736.
   * - R7
     - Held energy depends on history (``nor4b_4`` first held B fall 24.8 fJ, repeats 12.7 fJ).
     - high
     - The toggle bench toggles twice and records the second pair, for hidden and output energy alike (P2). The first-toggle excess is reported per state in ``qa.json``. In ``nor4b_4`` it reaches 17.6 fJ on a D_N rise with A=1, B=0, C=0 (run of 2026-12-20).
     - ``tests/test_energy_bench.py``: a third pair of ``nor4b_4`` B toggles (A=0, C=0, D_N=0) repeats the second within 0.000001 fJ. The energy balance of every cell.
   * - R8
     - A dropped C_L VDD^2 term cannot be seen by an internal-energy gate, because interpolation in load reproduces it exactly.
     - high
     - The energy balance on raw supply charge, and the load slope of each cell's first output rise table at one point, which must stay below half of VDD^2. The CI sample's slopes are 0.019 (``clkinv_8``), 0.036 (``xnor3_1``) and 0.067 fJ/fF (``nor4b_4``) against a bound of 1.62 fJ/fF (run of 2026-12-20).
     - ``tests/test_energy.py`` (a table that kept C_L VDD^2 fails, its slope is the hand figure 3.54 fJ/fF); the dropped-CV^2 fault entry in ``signoff/dalint.toml``.
   * - R9
     - The last-interval rule read the kit's own on-grid error as curvature.
     - medium
     - Split the off-grid error into the kit's error at the neighbouring grid points and the rest. Not built yet (``spec:grid-rules``).
     - Not built yet.
   * - R10
     - ``pfet_01v8_lvt`` has no bin below L = 0.35 um, so a PMOS swap to it cannot load.
     - high (later release)
     - PMOS steps down to ``pfet_01v8``, NMOS to ``nfet_01v8_lvt``, with bins read first. Not built yet (``spec:mixed-threshold-variants``).
     - Not built yet.
   * - R11
     - Table errors within the gate add up over a ring, and a pin capacitance 20 % high passes signoff's factor of 1.35.
     - medium
     - Capacitance per edge by charge over swing under the kit's ``inv_1`` (M1, replaced by L1), checked at every pin against an ideal-ramp drive within 1 %. The split of a ring's error into parts is not built yet (``spec:ring-prediction``).
     - ``tests/test_measure.py`` (bound just inside and just past 1 % on both edges and both sides, a factor of 2 either way, a swapped edge, garbled figures); ``tests/test_session_deck.py`` compares both drives on ``clkinv_8`` A; every ``dalint qa`` checks every pin of its cells from the written file.
   * - R12
     - At 25 C our ``nor4b_4`` leakage states lie within 5 pA of each other, so an inverted ``when`` cannot move a value past its tolerance.
     - high
     - ``nor4b_4`` is also characterised at ``tt_100C_1v80`` (``signoff/dalint_hot.toml``), where its states span 35.31 to 272.16 pW and eleven of sixteen have a one-input neighbour more than 9 pW away. Every state of the written file is checked against a settled transient within 5 % or 5 pA. The planted ``when`` fault trades the labels of !A&!B&!C&D_N (272.16 pW) and its D_N neighbour (71.24 pW).
     - ``tests/test_leakage.py`` (swapped, missing and overlapping ``when`` groups, a garbled value, a missing file, the bound just inside and just past 5 % and 5 pA); CI runs ``dalint qa`` and ``signoff run`` on ``nor4b_4`` at ``tt_100C_1v80``, whose fault entry runs the leakage check on the patched copy.
   * - C1
     - The ring CSV does not say which input, output and side state oscillate, so two ``nor4b_4`` rings through A and C cannot both be predicted from the right arc.
     - high
     - The CSV may name ``input_pin``, ``output_pin`` and ``side_state``. A row of a cell with more than one inverting arc or state that does not name them is refused (S4), and every prediction reads the timing group whose ``when`` holds in the row's state.
     - ``tests/test_ring_rows.py`` (a six-column ``nor4b_4`` row refused, a side state that does not invert, an unknown pin); ``tests/test_ring_predict.py`` (the group of the row's state).
   * - C2
     - The prediction leaves out the wire between stages, so all three predictions agree with each other and run faster than silicon.
     - high
     - A wire capacitance per stage (``wire_cap_per_stage_f``, or ``--wire-cap`` for rows without it) is added to the load of every table prediction and placed as a capacitor on every stage of the transistor ring. CI runs each ring with no wire and with 2 fF a stage.
     - ``tests/test_ring_rows.py`` (the option and the row's own wire); CI's ``ring simulate`` and ``ring predict`` stages.
   * - C3
     - The user's current is per stage, the prediction's for the whole ring, which shows an 11-fold error on an 11-stage ring.
     - high
     - The column is ``idd_per_stage_a``, and the simulated and predicted currents are both divided by the number of stages.
     - ``tests/test_ring_predict.py`` (energy and current per stage against a hand calculation that catches a missing stage count); ``tests/test_ring_simulate.py``.
   * - D1
     - A process that loads a second ngspice circuit, even after ``remcirc``, loads it far slower (5 s, 14 s, then 27 s for the same cell), so a worker that moves between cells spends its time loading.
     - high
     - One circuit per session process for its whole life. Further sessions of a circuit fork the loaded one, so a circuit pays one model load (see ``doc/simulation.rst``).
     - ``dalint qa`` prints the sessions started and the model loads of every run; ``tests/test_pool.py`` counts one model load per circuit.
   * - D2
     - Delay matching and charge over swing disagree on falling pins: ``clkinv_8`` A fall 15.82 fF against 22.15 fF, ``xnor3_1`` A fall 1.97 fF against 2.58 fF, ``nor4b_4`` A fall 7.36 fF against 9.44 fF, and 13 % to 28 % on the first pins of ``a2bb2oi_1``, ``mux2i_2`` and ``fa_1``. Much of the hvt PMOS gate charge of a falling pin arrives after the 50 % point that delay matching sees. signoff's factor of 1.35 fails on ``clkinv_8`` A.
     - medium
     - The written figure became the charge over swing (M1), and is delay matching again since L1.
     - ``tests/test_session_deck.py`` asserts that delay matching reads the ``clkinv_8`` A fall below 0.8 of the charge.
   * - D3
     - On the kit's own index, bilinear interpolation misses fresh runs by up to 7.8 % (``clkinv_8`` rise at 1.22 ns, 55 fF) and 6.4 % (fall at 0.89 ns, 185 fF).
     - high
     - Grid refinement as planned: midpoints of the worse axis where a checked cell misses by more than half the bound. Every table of the six default cells then passes, and the worst table of the CI sample reaches 0.40 of the bound (run of 2026-12-19).
     - The unseen gate in every ``dalint qa`` run, again on the written file; ``tests/test_grid.py``.
   * - S1
     - Sessions that live across rounds cannot be served by a ``concurrent.futures`` executor, which cannot choose the process a point runs in. In a two-worker stand-in the processes came to hold six and seven circuits, and one crash broke every later submit. Sessions kept until the end of a run grow with the circuits, not the cores.
     - high
     - The pool keeps its own session processes keyed by circuit, at most twice the job count, with at most ``jobs`` loading or simulating at once. Cells are admitted whole and their sessions retired when their last job returns, and an idle extra session gives way to a waiting cell. A dead session is replaced, its point is sent again at most twice, and nothing it sent is cached. Further sessions of a circuit fork the loaded one.
     - ``tests/test_pool.py``: a session killed in the middle of a round loses no point and the results equal an undisturbed run; a point that kills every session fails after three sends and is not cached; three units of five circuits on one job (two places) finish with every point, at most two sessions alive and one model load per circuit; forked sessions give the same raw results as one freshly loaded session; idle extra sessions give way to a unit that needs every place. The run figures of every ``dalint qa`` (sessions, model loads, efficiency).
   * - M1
     - With delay matching as the written pin capacitance, signoff's charge check fails on ``clkinv_8`` A fall (15.82 fF against 22.15 fF, a factor of 1.40 against its 1.35), and a stage driving such a pin sees a lighter load than it carries, so paths and rings through it read fast. Our 11-stage ``clkinv_8`` chains read 8.3 % to 8.7 % fast in OpenSTA against ngspice with the delay-matching figure, and 0.1 % to 1.4 % with the charge (runs of 2026-12-19, ``doc/simulation.rst``).
     - high
     - Written ``rise_capacitance`` and ``fall_capacitance`` were the charge over the whole swing under the kit's ``inv_1``, per edge, largest over the sensitizing states, until L1 replaced it.
     - ``signoff run signoff/dalint.toml`` on the CI sample: arcs 106 of 107 with delay matching (CI run of commit 181326e), 203 of 203 and SIGNOFF PASS with the charge (library of commit c7776b5, 2026-12-19); the capacitance check at every pin in every ``dalint qa``.
   * - M2
     - The default timing group holds the slowest state at each point, so a path held in another state reads slow. On ``xnor3_1`` A to X (negative unate, 122 ps slew, 8.8 fF) the output rise takes 437.1 ps with B=C=0 and 409.8 ps with B=C=1, 6.7 % apart (library of commit c7776b5).
     - high
     - Every arc with more than one sensitizing state also gets one timing group per state with its ``when`` and ``sdf_cond``, gated like any table. A chain or ring uses its own state's group through case analysis.
     - ``tests/test_state_groups.py`` (a bend in a faster state is refined, each state gated, groups read back by ``when``, a missing or doubled group fails); ``tests/test_chain.py`` halves one state group's delays and OpenSTA's chain delay halves with it; signoff judges every ``when`` group of the CI sample (items such as ``xnor3_1 delay/A-X@!B&C``).
   * - S2
     - Choosing the written capacitance by the timed chains would make a library depend on which chains it was given, leave pins that no chain passes through without a rule, and let the chain gate pass whenever either figure passes.
     - high
     - One fixed rule (M1), measured in ``dalint qa`` for every pin, edge and corner before anything is written. The chains choose nothing.
     - signoff's ``[[rebuilt]]`` check of the committed CI-sample library against a fresh CI build.
   * - P1
     - A Y fall of ``nor4b_4`` leaves the inner nodes of the PMOS stack to drain by subthreshold current, so the nwell keeps drawing a current that falls off roughly as 1/t (0.94 uA at 1 ns and 0.046 uA at 10 ns after an A rise at 10 fF, from a 20 ns probe run on 2026-12-20). Each doubling of the window adds about the same charge. One point (A with B=0, C=0, D_N=1, 0.1 ns, 10 fF) gives 14.37 and 65.20 fJ at one window and 15.22 and 65.90 fJ at twice that window (commit 69fc0b8), against the 0.05 fJ of the window test.
     - medium
     - Not fixed. The written value is that of a toggle one half period after the previous edge, and the energy balance spaces its edges by the same half period. Listed as ``check:energy-window:sky130_fd_sc_hd__nor4b_4``.
     - ``tests/test_energy_bench.py``, a strict expected failure.
   * - P2
     - Switching energy depends on history as well. In ``nor4b_4`` (A falling with B=0, C=0, D_N=1, 40 ps ramp, 10 fF) the first Y rise after the operating point drew 102.6 fJ and every repeat 98.1 fJ, while a Y rise after a B or C move drew the repeat value (standalone ngspice decks, run on 2026-12-20, not kept as a test). A table from first edges would read 4.5 % high for every edge a sequence sees.
     - high
     - Output energy comes from the toggle bench too, which writes the second pair. The timing tables stay first-edge, as signoff's bench measures them.
     - The energy balance of every cell; ``first_toggle_excess_fj`` in ``qa.json``.
   * - P3
     - signoff's energy item on ``nor4b_4`` D_N held with A=1, B=1, C=0 reads 37.44 fJ for rise plus fall at 10 ps and 0.5 fF, against our 28.11 fJ (28.24 fJ after the toggle windows were shortened at commit 69fc0b8), a factor of 1.33 against its 1.35. The first D_N rise in that state draws 10.9 fJ more than the second (``first_toggle_excess_fj``), which our table leaves out by design (R7).
     - low
     - Kept. The item passes, with little margin. A rise of that excess would fail it, and the row would then be listed with a reason starting with 'tool:'.
     - ``signoff run signoff/dalint.toml`` on the CI sample (arcs items ``nor4b_4/tt_025C_1v80/energy/D_N``, run of 2026-12-20).
   * - P4
     - In a six-cell configuration (not committed) signoff's energy item on ``mux2i_2`` A1 held with A0=1, S=0 reads 2.446 fJ for rise plus fall at 10 ps and 0.5 fF, against our -0.012 fJ (-0.018 fJ on the library of commit d357315), and fails. A toggle bench that starts with A1 high gives a first fall of 5.34 fJ and a repeat of 3.21 fJ, while the first rise from A1 low gives -2.92 fJ and the repeat -3.02 fJ. The two first edges add up to 2.42 fJ, so signoff's figure matches two first edges after the operating point, where our table holds the repeat (R7).
     - medium
     - Kept, since the repeat is what a periodic workload sees. ``mux2i_2`` is not signed off in CI (``spec:default-cells-outside-ci``), and the item stands in ``signoff/pending`` as ``check:signoff-energy:sky130_fd_sc_hd__mux2i_2/A1`` with a reason starting with 'tool:'. Our first-toggle excess covers the first rise only, so this first fall is not reported in ``qa.json``.
     - ``signoff run`` on the six-cell libraries of 2026-12-20 at commits d86fa44 and d357315 (648 of 649 arcs items in both); the two toggle runs were a probe of the session, not kept as a test.
   * - B1
     - A traceback exits 1, as a missed gate does, so CI cannot tell a crash from a finding.
     - high
     - Exit codes 0 (passed), 1 (missed), 2 (stopped on bad input, one line naming the file) and 3 (crashed, with the traceback), given in the README. Every reader raises its module's own error, which the command line turns into 2.
     - ``tests/test_written.py`` (a crash planted by the test exits 3, an unknown corner on ``dalint check`` exits 2), ``tests/test_bad_input_kit.py`` and ``tests/test_bad_input_run.py``.
   * - B2
     - ``dalint check`` reads only the four unseen points of each table, so ``cell_rise[3,4]`` times 3 or set to -50 ns, or ``rise_transition[0,0]`` times 10, passed. It also took the library path from its record relative to the folder ``qa`` ran in, so a copied build folder was judged on the original library.
     - high
     - The writer books every number and text attribute it prints (tables with their indexes, capacitances, leakage, area, functions, directions, ``sdf_cond``, pg_pin and rail attributes) and a digest of the header. The run records them, and ``dalint check`` reads the whole library back against them, exactly, before it runs the gates. The record names the library relative to its build folder.
     - ``tests/test_written.py``: thirteen edits from ``tests/cases/bad_input/written.toml`` on a copied build folder, a value one double away and a seven-digit reprint of a value, a cell added and removed.
   * - B3
     - A limit of -5 %, -2 ps, ``inf``, ``1e9`` or ``true`` was read as given, so every table passed (a negative limit also stops refinement) and ``true`` read as 1 %.
     - high
     - A limit must be an int or a float above zero, below 100 % or 1000 ps.
     - ``tests/test_bad_input_run.py`` with ``tests/cases/bad_input/limits/``.
   * - B4
     - The kit header could carry VPWR at 1.2 V at a 1v80 corner (and our header repeated it), VPWR missing or twice, a lower slew threshold above the upper, a derate of 7, ``capacitive_load_unit (1, "f")``, or a second ``capacitive_load_unit`` or ``operating_conditions`` of one name, and the first value was used.
     - high
     - VPWR and VPB must equal the corner's supply and VGND and VNB zero, each once. Slew thresholds must rise and enclose the delay thresholds, the derate must lie in (0, 1], a unit must be 1, 10 or 100 of its base, the load unit must be ff or pf, and each attribute the header reader uses must be given once.
     - ``tests/test_bad_input_kit.py`` with ``tests/cases/bad_input/header.toml``.
   * - B5
     - A kit table with a falling or non-positive index, a one-dimensional or missing ``cell_rise``, or an output without ``function`` crashed deep in the run, and a negative load was simulated.
     - medium
     - Every table index must be positive and strictly increasing when read. ``check_kit_cell`` refuses a cell that lacks anything characterisation takes from it, before any run.
     - ``tests/test_bad_input_kit.py`` with ``tests/cases/bad_input/kit_cell.toml``.
   * - B6
     - An extracted netlist whose ``.subckt`` lacks the output port was accepted, and the bench ran on a broken circuit.
     - high
     - The ports of the cell's and the driver's subcircuits must be exactly the Liberty pins and the four rails, each once, checked after extraction and wherever a bench instantiates them. A subcircuit defined twice in one netlist is refused.
     - ``tests/test_bad_input_kit.py`` with ``tests/cases/bad_input/netlist.toml`` and ``cells.spice``.
   * - B7
     - A result with a NaN final value, stop time, crossing, charge or level passed the convergence check.
     - high
     - Every number a result carries must be finite, on ``op`` points too.
     - ``tests/test_bad_input_run.py`` with ``tests/cases/bad_input/convergence.toml``.
   * - B8
     - The pending check took the corner from the misses file's name and accepted an empty ``# cells:`` line, an indented comment or an ``ARC:`` row, so stale rows were never reported, and a binary pending file crashed it. A damaged cache (truncated, text, a garbled row, ``{}``) crashed the run.
     - medium
     - The misses file carries ``# corner:`` and ``# cells:`` lines, and each row must be of that corner and of one of those cells. Rows of an unknown kind are refused. A cache row is checked against the point it answers before use, and a damaged cache stops with its path and the advice that deleting it simulates again.
     - ``tests/test_bad_input_run.py`` with ``tests/cases/bad_input/pending/``, ``misses/`` and ``cache.toml``.
   * - B9
     - ``arcs.py`` read ``A^B&C`` as ``A^(B&C)``, where OpenSTA reads ``(A^B)&C``. No function or ``when`` of the kit's tt library mixes the two, so no written file changes.
     - medium
     - The binding order is OR, explicit AND, XOR, juxtaposed AND, NOT, as OpenSTA reads it.
     - ``tests/test_arcs.py``: five mixed functions in ``tests/cases/functions/precedence.lib`` read by OpenSTA, whose fully bracketed print must give our truth tables.
   * - B10
     - The writer printed seven significant digits, so the ``ss_n40C_1v60`` driver waveform index (1.7747680, 1.7747683 and 1.7747700 ns) was written as 1.774768, 1.774768 and 1.77477. OpenSTA warned that the index did not rise (1173 and 1178), and ``dalint qa clkinv_8 --corner ss_n40C_1v60`` stopped on its own library after characterising the cell. A table made denser by refinement could collapse in the same way.
     - high
     - Every number is printed as the shortest text that reads back as the same double, and the read-back compares exactly. Index points closer than about one part in 10^7 still merge in OpenSTA, which holds table indexes in single precision.
     - ``tests/test_write_corners.py``: the header of each of the 16 kit corners is written, read back exactly with rising indexes, and read by OpenSTA without a warning. ``tests/test_write.py``: index points apart in the eighth digit read back exactly and OpenSTA and Yosys read them cleanly.
   * - K1
     - OpenSTA wrote each cond default arc that the chain script had switched off as a bare zero ``IOPATH`` after the ``COND`` entries, and its reader applies an entry without a condition to every arc between the two pins. A three-stage ``xnor3_1`` chain from A to X (B=0 C=0, 2 fF) read back 0.00 ps against 1170.68 ps, and the chain check passed it with a note. With default arcs on, the last bare entry overwrote every A to X arc and the path read back 17 % (rise) and 27 % (fall) fast.
     - high
     - The SDF is written with default arcs on, and each bare entry of a pin pair that also has ``COND`` entries is rewritten as ``CONDELSE``. A second OpenSTA run reads it back, and every chain's path must come back within one SDF unit a stage, with default arcs on and off. A path that reads back as zero, a missing entry and a bare entry beside ``COND`` entries fail. A binate pin with one state a sense (``mux2i_2`` S) now gets a ``when`` group per sense as well, so every pin pair with more than one timing group carries ``COND`` entries.
     - ``tests/test_chain.py``: the ``xnor3_1`` chain reads back within 3 fs (one unit a stage), and the three edits of ``tests/cases/sdf/round_trip.toml`` (a bare zero entry after the ``COND`` entries, ``CONDELSE`` dropped, one ``COND`` entry missing) each fail. ``tests/test_state_groups.py``: ``mux2i_2`` S is written with a default and a ``when`` group per sense. The three CI chains in ``dalint qa``.
   * - T1
     - Each session spent 8 to 10 s reading the kit's whole model section. The seven loads of the CI sample took 80.4 s (side-by-side benchmark of 2026-12-20), and the unit tests, which load models in nearly every pool, took 327 s on one process in the two-core CI of commit bf6a7e5. A cut-down model file that dropped a parameter or an option that the kept devices read would change every number.
     - medium
     - The section is cut down by code, which keeps its ``.param`` lines, parameter files and global models whole and copies the used subcircuits line for line, and falls back to the whole library for any other device. A line of the section that it does not understand stops the run.
     - ``tests/test_models.py``: the same ``clkinv_8`` timing and leakage points give equal raw results on both libraries at tt, ss and ff, and garbled libraries fail. The CI sample written from an empty cache with the cut-down models is the committed sample (the ``[[rebuilt]]`` check).
   * - F1
     - The kit prints its power index to seven digits (0.02305058 ns) and its delay index to six (0.0230506 ns), and our grids start on the delay index. An exact match found no point for a shipped energy entry, and interpolating there would hide a grid that does not hold the kit's points at all.
     - medium
     - Index points match within a relative 1e-5, and a shipped point with no match stops the report with its file, cell and table.
     - ``tests/test_findings.py``: a point just inside and just past the tolerance, and a shipped slew index moved by 1 % stops. ``tests/cases/bad_input/findings.toml``: a kit slew and a kit load index point moved off ours stop ``dalint report`` and leave no report.
   * - F2
     - The kit books +C_L VDD^2/2 on each output rise and -C_L VDD^2/2 on each fall, and we book the load on neither edge. Compared per edge, ``clkinv_8`` at 1.38 pF shows 2273.7 fJ against our 66.7 fJ, which says nothing about the cell.
     - high
     - A line through (load, shipped less ours) on each slew row, its median slope over VDD^2/2 within 0.1 of one, marks the kit's convention on that edge of that group. The ratios are reported once per cell, and the rows of each such edge compare the shipped value moved to our convention. Rise plus fall is compared as well, as both conventions share it.
     - ``tests/cases/findings/planted.toml``: ``clkinv_8`` with the convention applied fires on both edges and every moved row then agrees exactly; 0.8 of the offset and no offset do not fire. ``tests/test_causes.py``: the tolerance just inside and just past on each side of one, each edge judged alone, and a wrong sign does not fire.
   * - F3
     - The leakage check's floor of 5 pA times VDD (9 pW at 1.8 V) would let every leakage of these cells agree, such as ``clkinv_8`` with A low at 4.33 pW in the kit against our 0.46 pW.
     - medium
     - Leakage and capacitance agree within 5 % alone. Delay and slew keep 2 ps, and energy 0.5 fJ, as their gates do.
     - ``tests/test_findings.py``: the ``clkinv_8`` pair does not agree, and each bound just inside and just past.
   * - F4
     - The kit's hidden group has no ``when``, so an STA tool adds it on every toggle of the pin, while ours hold only where the output does not move. The two figures answer different questions.
     - low
     - The hidden rows compare the kit's value with the mean of our holding states and say so in ``doc/findings.rst``. The rows are a finding on the kit's model of hidden power, not on a single number.
     - None beyond the rows themselves.
   * - F5
     - Where a cell's leakage vectors lie within a few percent of each other, a shipped value often lies within 5 % of a wrong vector by chance (``xnor3_1`` at 25 C, eight vectors between 11.9 and 19.3 pW in the committed CI-sample library), and the ``when`` mismatch rule fires on it.
     - low
     - Kept as the plan's rule, with the matching vector named so that a reader can judge it. ``nor4b_4`` is also reported at ``tt_100C_1v80``, where its vectors lie further apart.
     - ``tests/test_causes.py`` and the planted leakage cases; the chance match is named in ``doc/findings.rst``.
   * - T2
     - A session killed after it reported ready and before the pool sent it a point made the send raise ``BrokenPipeError``, and the pool crashed instead of resending the point (``tests/test_pool.py``, the test that kills every session, failed once in a clean-clone CI run of commit a447a47 on eight cores).
     - medium
     - A closed pipe on a send or a fork request is that session's death, handled like any other, so the point is resent at most twice.
     - ``tests/test_pool.py``: a session killed between ready and the send counts one death and its point goes back to the queue.
   * - N1
     - A pending row of a new configuration (``dalint_corners:liberty:ss_n40C_1v35/present``) was refused by our own pending check, because its list of configurations held only ``dalint``, ``dalint_hot`` and ``dalint_plain``, so both CI pending stages would stop.
     - high
     - ``dalint_ends`` and ``dalint_corners`` are configurations of ours.
     - ``tests/test_corners.py``: rows of both are read, and a row of ``nokit_corners`` is refused.
   * - N2
     - A configuration that drops a corner's library once its median misses never measures that corner again, so its pending row can never be found stale and ``corners.md`` has no median for it.
     - high
     - ``make corners`` first runs ``signoff run --only reference`` on a configuration that names every corner's library and keeps the medians, then writes the configuration that leaves out the corners ``signoff/pending`` names. ``dalint corners report`` exits 1 where a median and the pending list disagree.
     - ``tests/test_corners.py``: medians at, just past and below the bound, with and without a row.
   * - N3
     - signoff judges every cell at every corner, so a cell left out at one corner fails there, and ``mux2i_2`` among the six default cells fails signoff's energy item at ``tt_025C_1v80`` (``check:signoff-energy``).
     - high
     - A cell left out at one corner gets a ``dalint_corners:liberty:CELL/CORNER/present`` row beside its ``cell:`` row. The six-cell ``make corners`` is not run yet, and its ``mux2i_2`` row waits for that run (``spec:other-corners``).
     - The three-cell run over all 16 corners (``reports/corners.md``).
   * - N4
     - Three of the four hazards of the issue had no test or run. The kit's input slews reach 10 ns at ``ss_n40C_1v35`` and ``ss_n40C_1v40``, against 5 ns at ``ss_n40C_1v28``, so those corners have the longest windows.
     - high
     - The inv_1 calibration and capacitance windows are sized from the kit's inv_1 of the corner. The three CI-sample cells run at all 16 corners from an empty cache, and the leakage states each corner can tell apart are counted in ``corners.md`` and described in ``doc/power.rst``.
     - ``tests/test_slow_windows.py``; the three-cell run over all 16 corners.
   * - N5
     - ``--misses`` as a folder made CI's ``--misses build/misses/tt_025C_1v80`` write a file one level deeper, and the pending stage would read a folder.
     - medium
     - CI passes ``--misses build/misses`` and reads ``build/misses/CORNER``.
     - ``tests/test_bad_input_run.py``: the misses file of a run names its corner; CI.
   * - N6
     - The written ``max_capacitance`` is our largest load index, which at ``ss_100C_1v60`` is 2.83 pF for ``clkinv_8`` Y against the kit's 0.84 pF (the kit's own load axis also ends at 2.83 pF).
     - medium
     - Kept as the plan's rule, because every number in the written file is our own and the kit's value is a design limit that we do not characterise. The findings report does not compare ``max_capacitance``.
     - None; named here and in the closing note of issue 18.
   * - N7
     - The CI time was not budgeted for the two new corners.
     - medium
     - Measured on a clean clone pinned to two cores.
     - The clean-clone two-core CI run of issue 18, in its closing note.
   * - N8
     - ``make corners`` and ``make qa`` write into the same ``build/lib/tt_025C_1v80`` as CI, so a later ``signoff run signoff/dalint.toml`` in the same folder fails its ``[[rebuilt]]`` check.
     - low
     - Kept, as ``make qa`` already does this. CI builds in a clean clone, and the ``[[rebuilt]]`` check is meant for a CI build.
     - None.
   * - N9
     - signoff pairs committed and built files by sorted name, so a glob over every corner would also pick up the ``tt_025C_1v80`` libraries.
     - low
     - ``signoff/dalint_ends.toml`` has one ``[[rebuilt]]`` entry a corner.
     - ``signoff run signoff/dalint_ends.toml`` in CI.
   * - N10
     - With the calibrations first and the chains and balances after every cell, each corner's span covers most of the run and tells nothing.
     - low
     - The span is printed, and the doc says that only the whole run has an efficiency. A corner's simulated points and analysis seconds are its figures.
     - ``tests/test_pool.py``: figures kept per group add up to the run's.
   * - N11
     - The kit's leakage tables at ``ss_n40C_1v76`` equal those at ``ff_n40C_1v76`` for ``clkinv_8``, ``xnor3_1``, ``fa_1`` and ``mux2i_2`` (``cell_leakage_power`` 0.01102858 nW in both).
     - low
     - A finding on the kit, which the findings report of ``ss_n40C_1v76`` shows as leakage rows far from ours.
     - The three-cell run over all 16 corners.

   * - Q1
     - Refinement checked no point in the first interval of either axis, away from the diagonal, nor on the first load index. Signoff's arcs check then failed ``xnor3_1`` C-X fall slew at ``ss_n40C_1v60`` (74.79 ps against 70.22 ps at 1202 ps and 0.958 fF, the centre of a cell in the first load interval), and our gate passed it.
     - high
     - Check points gain the centres of every cell of the first interval of each axis and the middle of every slew interval on the first load index (24 centres and 6 edge points on a 7 by 7 index, against 16 centres).
     - ``tests/test_grid.py``: a bend on the first load index that the old check points cannot see is refined; the four-corner rerun with signoff's arcs check (``reports/corners.md``).
   * - Q2
     - Refinement that reached three rounds or twelve values an axis stopped as if it had converged, and its last round's check points were simulated but never judged (``clkinv_8`` and ``nor4b_4`` at ``ff_100C_1v95``, ``clkinv_8`` rise at tt).
     - high
     - A count limit is never a pass: the last round's check points are judged against the whole bound, and a table with one over it is left out with that point. ``qa.json`` records per table the rounds, the values added, the limit and the worst check point.
     - ``tests/test_grid.py``: nested bends that converge in the last round pass, one more round's bend is left out, a bend of 0.75 of the bound at the limit passes with its limit recorded, and a full slew axis is left out.
   * - Q3
     - Our bench read ``clkinv_8`` A-Y rise at ``ff_100C_1v65`` (1075 ps, 0.5 fF) as 57.93 ps and signoff's ngspice as 61.88 ps. The point lies on the first load index but our own table was right there, and the time step was not the cause (57.928, 57.929 and 57.929 ps at one, a quarter and a sixteenth of the step). Our sessions read the model cards without the compatibility mode that the kit's ngspice start-up file sets (``ngbehavior=hsa``), and the ss and ff sections then describe other devices. The same deck gives 61.81 ps with the mode.
     - high
     - Every session sets the kit's mode before it loads a circuit, the mode is in the cache key, standalone decks carry a ``.spiceinit`` with it, and the committed samples of every corner were made again.
     - ``tests/test_session_deck.py``: the ff point in a session equals the command line in the kit's mode within 0.05 ps and stands more than 3 ps from the command line without it.
   * - Q4
     - A corner left out of ``dalint_corners`` for the kit's median was no longer judged by signoff's arcs check, so a miss of our own model there went unseen.
     - high
     - ``make corners`` runs ``--only reference,arcs`` on every corner's library, ``corners.md`` gives each corner's arcs verdict and worst item, and the corners report fails where a corner is left out while our arcs fail there without a row of their own.
     - ``tests/test_corners.py`` with the report cases in ``tests/cases/corners/``; the four-corner rerun.
   * - Q5
     - ``make qa`` on a fresh clone ended in ``Error 1`` on a failure that ``signoff/pending`` lists (the ``a2bb2oi_1`` chain), so a new user read a listed, known item as a broken tool.
     - medium
     - ``dalint qa`` ends with ``QA PASS``, ``QA OPEN`` (every failure listed under its key, exit 0) or ``QA FAIL``. A gate's miss is never open.
     - ``tests/test_cli.py``: no failure passes, listed failures are open, an unlisted one fails in either order, a gate's miss fails even where a row tries to list it, a garbled list stops before the run.
   * - Q6
     - The ``a2bb2oi_1`` B1 chain's SDF round trip read 34 fs off against an 11 fs bound. With default arcs on, OpenSTA hands a different slew on from the first stage (55.535 ps against 55.454 ps), and the SDF is written that way, so the read-back path equals the default-arcs path, not the own-arcs path it was compared with.
     - medium
     - Both read-back paths are compared with the path timed with default arcs on. The gate against ngspice still takes the own-arcs path, and the one-unit-a-stage bound is unchanged.
     - ``tests/test_chain.py``; ``dalint qa a2bb2oi_1`` passes its chain.
   * - Q7
     - Signoff's held energy of ``nor4b_4`` C when A&!B&D_N at ``ff_n40C_1v76`` and ``ff_n40C_1v95`` (5.19 and 7.90 fJ) stood against our -0.04 fJ.
     - low
     - Our table holds the repeated pair, and signoff's figure matches our first rise plus first fall after the operating point at a window of about 0.8 ns, while that first fall keeps drawing nwell current as the window grows. The rows are ``tool:`` rows with both figures.
     - ``tests/test_first_edges.py``.
   * - Q8
     - ``dalint qa nor3_1`` stopped its energy balance on an output that had not settled (1.7818 V at 63 ns), because the balance window did not grow as the other benches' windows do.
     - medium
     - The balance window doubles by count until the outputs settle, and fails with its reason when the count is spent.
     - ``tests/test_balance.py``; ``dalint qa nor3_1``.
   * - Q9
     - ``dalint qa einvp_1`` ended in a traceback (exit 3), because a three-state output has no arcs we can find.
     - medium
     - A kit cell with a three-state output is refused before any run with exit 2, and ``spec:three-state`` lists what is not built.
     - ``tests/cases/bad_input/kit_cell.toml``.
   * - Q10
     - A random one-line change left five of eight mutants of the grid, findings and balance code uncaught by the unit tests.
     - medium
     - A test for each, with the balance's burst index tested on a made-up cell whose rise and fall indexes differ. That cell showed that drawing from the rise index alone books falls outside their tables, so the balance now draws each slew and load from the span that every table of its pin or output covers, and indexes that do not overlap stop it. The fifth change is then an equivalent one, since that span is the same whichever index is read first.
     - ``tests/test_table_failures.py``, ``tests/test_grid.py``, ``tests/test_findings.py``, ``tests/test_balance.py`` (the made-up inverter's draws lie inside both indexes, and indexes that do not overlap stop the balance).
   * - V1
     - The mode of Q3 moved the committed ``ff_n40C_1v95`` sample by up to 2.8 % (``clkinv_8`` rise at the largest load and slew), past the 1 % of the ``[[rebuilt]]`` check.
     - high
     - Every committed sample was made again with the mode.
     - ``signoff run signoff/dalint_ends.toml`` in CI.
   * - V2
     - When twelve values stop refinement, the edge middles simulated on that index were not judged, so a point known to miss by 1.9 times the bound passed.
     - medium
     - Those edge middles are judged with the check points.
     - ``tests/test_grid.py``: a full slew axis with an edge middle at 1.6 times the bound is left out.
   * - V3
     - A step-test halving started refinement's round count again and overwrote the record, so a fourth value was added and ``qa.json`` said no limit was reached.
     - medium
     - Rounds count over the table's whole life, a limit once set stays, and the halvings are recorded.
     - ``tests/test_grid.py``: a step fault at the limit adds no value beyond the three rounds.
   * - V4
     - A listed check failure of the form ``check:capacitance:CELL/CORNER/PIN`` was open to the verdict while the pending check called it met, and a ``check:…:CELL/CORNER`` row was never found stale.
     - medium
     - ``--misses`` writes every listable failure, and the pending check judges ``check:`` and ``cell:`` rows by their cell and corner like ``arc:`` rows.
     - ``tests/test_pending.py``.
   * - V5
     - The added check points were not measured against two-core CI.
     - medium
     - Measured on the CI sample from an empty cache on two cores: 6309 runs against 5480 and 1021 s of characterisation wall against 914 s (``bench/side_by_side.py c2d13de 5789c04 --jobs 2``), and the whole CI on a clean clone pinned to two cores (closing note of issue 24).
     - The clean-clone CI run of issue 24.
   * - V6
     - Cells away from the diagonal and from the first and last intervals are never checked (12 of 36 on a 7 by 7 index), so a bend of twice the bound in such a cell passes, and signoff's point between grid points can land there.
     - low
     - Kept. In the tables the reviewer simulated, no unchecked cell missed more than a checked cell of the same slew interval. Checking every cell would cost about half as many points again a round.
     - None; named in the closing note of issue 24.
   * - V7
     - The verdict's documented keys differed from the code, and the SDF key had no corner.
     - low
     - The README lists the keys as built, and the SDF key names its corner.
     - ``tests/test_cli.py``.
   * - V8
     - The plan said refinement stops when an axis is full, while the code adds to the other axis until neither can take a value.
     - low
     - The text follows the code.
     - None.
   * - V9
     - When a cell stays written but the arc its chain runs through is left out, the chain cannot be timed, and nothing can open that FAIL.
     - low
     - The chain is not timed, as for a cell left out whole, and its failure is keyed to the arc's row. This came up for real in ``make qa`` (Q11), where it had made the verdict FAIL.
     - ``tests/test_cli.py``: a chain through an arc left out is not run and is keyed to that arc; with the arc written it is timed.
   * - Q11
     - The default group holds the slew of the slowest state, so where two states' delays cross while their slews differ, the default slew table jumps. ``fa_1`` SUM from A (input fall) at tt: the delays of !B&CIN and B&!CIN are 1027.46 and 1027.63 ps at 1393.75 ps and 0.5 fF, 1043.41 and 1043.36 ps at 1446.9 ps, and their slews 43.1 and 37.8 ps. Refinement added three slew values towards the jump and still missed by 1.22 of the bound. Before Q2 that table passed silently at its limit.
     - medium
     - The arc is left out and listed with its error. A default slew that does not jump (for example, the slowest state chosen over a whole interval) is not built.
     - ``make qa`` on a fresh clone of commit fd6430e; the row in ``signoff/pending``.
   * - M3
     - An 11-stage ``nor4b_4`` ring through A runs at 3759.5 ps, while first-edge tables put it 7.5 to 10.9 % slow, because a ring repeats its edges and the PMOS stack's inner nodes are still charged from the edge before (284.1 ps first against 259.3 ps repeated for a stage's output rise).
     - medium
     - The signed-off tables stay first-edge, so that signoff's timing check holds. A second library of periodic tables is written from the toggle bench's second pair, and the ring gate reads it. The ring report gives the history part of each row's error, a first-edge run less a repeated-edge run at the stage's own slew and load.
     - ``tests/test_periodic.py``; the error split in ``build/reports/rings.md`` of every CI run.
   * - S3
     - A ring row that cannot be predicted (its arc left out, a ring that never oscillated, a corner not characterised) drops out of the 10 % gate, and CI passes on the rows that remain. A one-stage ring passes every stated rule, and a simulated one settles at 0.838 V.
     - high
     - Any refused, unpredicted or failed row makes ``dalint ring predict`` exit 1 after the other rows are predicted. ``dalint ring simulate`` writes no row for a ring it could not measure and exits 1. Stages must be an odd integer of at least 3.
     - ``tests/test_ring_rows.py`` (a garbled value, an even count, one stage, a side state that does not invert, a corner not characterised, an arc missing from the library); ``tests/test_ring_simulate.py``.
   * - S4
     - The shuttle team's six-column CSV would be refused whole once arc, state and wire columns are required.
     - medium
     - The six columns are required, and arc, state and wire optional. A cell with exactly one inverting arc and one state (``clkinv_8``) implies its arc, and the wire may come from ``--wire-cap``. One column name, ``idd_per_stage_a``, is used everywhere.
     - ``tests/test_ring_rows.py``: a six-column ``clkinv_8`` file is read, a six-column ``nor4b_4`` row is refused.
   * - H1
     - Written under ``build/lib/CORNER/``, the periodic library would fall under a configuration's ``build/lib/CORNER/*.lib``, and signoff's first-edge arcs check would fail it by the history alone.
     - high
     - The periodic library is written to ``build/periodic/CORNER/``, and every signoff configuration names the signed-off file itself. The README and the ``spec:periodic-signoff`` row of ``signoff/pending`` say that signoff never judges it, and why.
     - ``signoff run`` on the CI configurations with the periodic files written (the closing CI run).
   * - H2
     - The toggle step (a 200th of the half period, set by the slowest edge) samples a fast output edge coarsely, so a periodic slew can miss the step test.
     - high
     - The crossings of the second pair are taken from a cubic through the two samples either side. Against the other remedy, a toggle step capped at a 20th of the kit's faster output slew, the CI sample cost 1557 toggle runs and 939.8 s of analysis with the cubic, and 1625 runs and 1620.5 s with the cap (four jobs, first-edge points cached, commit 1d29784 and a copy of it). With the cubic, two of sixteen ``xnor3_1`` periodic step tests halved once (0.31 and 0.48 ps at the first step).
     - The periodic step test of every ``dalint qa``; ``tests/test_periodic.py`` (cubic against linear on coarse samples, the step limits).
   * - H3
     - The periodic gate and step test read their references through the same bench code, so a swapped edge passes them, OpenSTA and the ring gate.
     - medium
     - Each state of each periodic table is compared at its middle grid point with a standalone repeated-edge deck (a PWL input with one preceding edge at the bench's interval, measured with ``.meas`` by the ngspice command line) within 5 % or 2 ps. A miss is listed under ``check:repeated-edge:CELL/CORNER``.
     - ``tests/test_repeated.py``; ``tests/test_periodic_swap.py`` applies ``tests/faults/swapped_periodic_edges.patch`` to a copy, and the deck check must fail it.
   * - H4
     - The cache key is the standalone deck, whose ``.meas`` lines cannot say how a crossing is interpolated, so a toggle run timed with cubic crossings and one timed with linear crossings shared a key and one would be read for the other.
     - medium
     - A probe taken from a cubic adds a comment line to the standalone deck, so the key differs. It was found when the timing of the two remedies of H2 ran from one cache, and the cache's own check refused the row, whose crossings were keyed otherwise.
     - ``tests/test_cache_key.py``: probes that differ only in start time or interpolation give four keys.
   * - S5
     - Each transistor ring ran its own step test, so the six CI rings took 12 runs, the half-step ones the longest, and 8 min 36 s on two jobs from an empty cache.
     - medium
     - The wires of one ring share a unit, and only the run with the coarsest step runs again at half of it, as the chains do. The CI rings then take 9 runs (546 s of analysis, 192 s on four jobs).
     - ``tests/test_ring_simulate.py`` (one step-tested run among the two wires of the ``clkinv_8`` ring); CI's ``ring simulate`` stage.
   * - L1
     - Timed paths under real fanout missed 10 %, from charge-over-swing capacitance and a straight-ramp input.
     - high
     - Delay-matching capacitance, mean over states, and a measured filtered-ramp input edge per corner, also given to signoff.
     - ``tests/test_paths.py``; the waveform check in CI.
   * - E1
     - Energy tables on timing grids missed between points (``clkinv_8`` Y fall, ``ff_n40C_1v95``, 1.43 of the bound).
     - high
     - Own energy index per arc, every cell centre checked, 16 values an axis, toggle step within a 20th of the ramp.
     - ``tests/test_energy_rows.py``; ``tests/test_energy_refinement.py``.
   * - W1
     - A corrected fragment held a bare cell group, so OpenSTA crashed reading it alone.
     - high
     - Each fragment is a whole library with our header and the templates its tables use.
     - ``tests/test_fragments.py``; CI reads every fragment.
   * - P5
     - A power tool books pin switching at the written delay-matched capacitance, so ``clkinv_8`` chains through real loads missed the 2 % balance (-8.45 % ss, +7.35 % ff).
     - high
     - Each state's charge beyond ``rise_capacitance`` is written on the pin's rise, and pins held high count as supplies.
     - ``tests/test_loaded.py``
   * - C4
     - Capacitance of the mean over states read paths through ``xnor3_1`` C at A != B 12 % fast under fanout 8.
     - high
     - Delay matching of the pin's slowest sensitizing state.
     - The ``xnor3_1`` rows of ``tests/cases/paths/cases.toml``.
   * - C5
     - Under fanout 32 a slow edge into ``xnor3_1`` C at A != B reads 21.7 % fast, and no one figure also holds A = B.
     - high
     - ``xnor3_1`` is left out of every written library and listed, and its rows time its left-out model.
     - ``tests/test_paths.py``

# dalint

dalint checks the sky130_fd_sc_hd Liberty tables against our own ngspice characterisation of the same cells. For every cell it runs, it measures delay and slew on the kit's index grid (refined where bilinear interpolation misses), pin capacitance by delay matching under the kit's `inv_1` in the pin's slowest state (with the charge beyond it written on the pin as energy), output internal energy per sensitizing state, hidden energy per holding state on the input pins, and leakage for every static input vector. Arcs with more than one sensitizing state, and both senses of a binate pin, get a timing group per state with its `when`, beside the default group that holds the slowest state. It then writes a corrected Liberty fragment per cell and corner and a library per corner. Every number in the written files comes from our own runs of the extracted netlists. The shipped tables are only ever the thing under test.

The written library is signed off by `signoff`, which simulates it again. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Quick start

On a fresh machine with the PDK in `$PDK_ROOT`, ngspice 45 (with `libngspice`), OpenSTA, Yosys and `signoff` on the path:

```
make qa        # install, extract the default cells, run the main job (six cells at tt_025C_1v80)
make test      # install, unit tests, the CI sample through dalint qa and signoff
```

`make qa` writes `build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib`, one fragment per cell under `build/fragments/`, and the reports under `build/reports/tt_025C_1v80/`, among them the findings against the shipped tables (`findings.csv`, `findings.md`, `bias.json` with the kit's signed medians, and `histograms/`). Each fragment is a library of its own (`dalint__tt_025C_1v80__CELL`) with our header, the templates its tables use and the one cell, so a cell designer can read it alone into OpenSTA or Yosys. A cell left out for its paths (`xnor3_1`) goes to `build/left_out/tt_025C_1v80/` instead, and the run ends `QA OPEN` on its listed rows. CI reads every fragment, as it reads the libraries, and fails on any error or warning. `make test` is what `.ci/run` calls.

`make corners` runs the six default cells at all 16 kit corners in one run and signs the 16 libraries off with a configuration written for the run (`build/corners/dalint_corners.toml`). signoff's arcs check runs on every corner's library as well, including a corner that its kit median leaves out of that configuration, and `build/reports/corners.md` then holds one row per corner with its arcs verdict and the kit's signed bias. That configuration holds no `[models] waveform` yet, so its signoff runs drive a straight ramp (`spec:corners-waveform` in `signoff/pending`). `CELLS` and `CORNERS` narrow it, as in `make corners CELLS="clkinv_8 xnor3_1 nor4b_4" CORNERS=ss_n40C_1v28,ff_100C_1v95`. See `doc/corners.rst`.

The unit tests run first in `make test`, spread over `JOBS` pytest-xdist workers (by default every core). Each worker takes whole test files, so the fixtures of a module are built once. Every test writes only under its own temporary folders, and that includes the work folder of `signoff extract` (given with `--out`, because signoff otherwise locks one under `build/signoff/`). A skipped test fails the run, because it has judged nothing. The one expected failure in `tests/test_energy_bench.py` stands in `signoff/pending` and stays an xfail. To run the unit tests alone on two cores:

```
python3 -m pytest -q -p no:cacheprovider -n 2 --dist loadfile tests
```

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 and `libngspice` | every simulation, loaded through ctypes |
| `signoff` | `signoff extract` writes the extracted netlists we characterise; `signoff run` signs off the written Liberty |
| OpenSTA (`sta`) and Yosys | must read every library we write |
| Python 3.11 with numpy, jinja2, matplotlib, pytest and pytest-xdist | the package, its histograms and its tests |

## How a cell is characterised

A run takes a cell list and a list of corners, whose cells share one pool of simulator sessions. Each corner's name gives the model section (tt, ss or ff), because every kit header says `process : 1.0`. Supply and temperature are read from the header's `operating_conditions` and must agree with the name. Thresholds, `slew_derate_from_library` and units are read from the same header, and a missing or garbled attribute stops the run.

Every input is checked before the first simulation, and a fault stops the run with exit code 2 and one line that names the file. In the header, `voltage_map` must give `VPWR` and `VPB` at the supply and `VGND` and `VNB` at 0 V, and no rail may appear twice. Each edge's lower slew threshold must lie below its upper one, with the input and output thresholds strictly between them. `slew_derate_from_library` must lie in (0, 1], every unit must be 1, 10 or 100 of its base, `capacitive_load_unit` must be in ff or pf, and an attribute we read may not be given twice. A kit cell must have input and output pins only, a `function` on every output, an arc from every input and exactly the four rails as pg_pins. A cell with a `three_state` output (such as `einvp_1`) is refused as well, because three-state pins are not characterised yet. The first timing group of each output, and the group each arc takes its index from, must hold `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` over two or more slews by two or more loads. Every delay, transition and power index must be positive and strictly increasing, in the kit and in the library we write. The `.subckt` of each extracted netlist must be defined once and have the cell's pins and rails as its ports, each once, in any order. The cases are in `tests/cases/bad_input/`.

Arcs come from each output's `function`. For every input we find the side vectors in which the output follows it. A binate input (such as any input of `xnor3_1`) gets one timing group per sense. At each table point the group holds the slowest of its sensitizing states, and the slew table holds the slew of that same state.

Each session process owns one libngspice instance, one run folder and one loaded circuit for its whole life, and sets each point with `alter`. It reads the models in the compatibility mode of the kit's own ngspice start-up file (`ngbehavior=hsa`), without which the ss and ff sections simulate other devices. Further sessions of a circuit are forked from the loaded one, so a circuit loads the models once. The models are the kit's section for the corner cut down to the transistor subcircuits that the netlists use (`build/models/`), copied verbatim with the section's parameters and global models, which loads in well under a second instead of about 10 s and simulates to the same bits (`tests/test_models.py`, at tt, ss and ff). A run ends by printing its points simulated, cache hits, sessions, model loads and efficiency. A point is accepted only when ngspice reports no error, reaches the stop time, every trip point exists and the outputs settle within 1 % of their rail (the window doubles up to three times otherwise). Every point is also rendered as a standalone deck, whose SHA-256 with the ngspice version and the model and netlist hashes keys a sqlite cache of raw crossings and charges (`build/cache/sim.sqlite`).

Every bench drives its inputs with one edge shape per corner, scaled to the point's slew (falling edges take its mirror), in place of the kit's straight ramp, because a real edge of the same 20-80 % slew has a slow tail that slows the stage it drives. The shape is a ramp through a first-order low-pass. Its time constant, a share of the ramp's length, is measured at the start of each corner on a string of kit `inv_2` stages at a fanout of four, as the value at which that stage's delays after a rising and a falling input miss the real ones by equal and opposite amounts (`dalint/measure/waveform.py`). It is written into the library header as `normalized_driver_waveform`, and each signoff configuration holds the same shape as `[models] waveform`, so signoff drives its runs with it. `python3 -m dalint.checks.waveform CONFIG LIBRARY --corner C` checks the two against each other, and `--write` writes the block (see `doc/simulation.rst`).

Pin capacitance is found by delay matching (the thesis, section 3.1.2). The kit's `inv_1` drives the pin in each sensitizing state, and the capacitance at which the `inv_1` alone takes the slowest of those delays is written as `rise_capacitance` or `fall_capacitance`. This is the load that a fanout of real pins puts on a path in the pin's heaviest state. The same bench measures the charge over the whole swing in every state of the pin, holding states too. It differs from the written figure, because part of it arrives after the driver has passed 50 %, so each state's difference times VDD^2 is written on the pin's rise, in an `internal_power` group with `related_pin` on the pin itself, where a power tool adds it to the switching energy it books from the written figure (see `doc/power.rst`). A second simulation drives a capacitor of the written value, read back from the file, with one more `inv_1`, and its delay must lie within 1 % of the slowest state's delay into the pin. signoff compares pin capacitance with its own charge over swing, and a pin outside its factor of 1.35 stands in `signoff/pending` with its reason.

Tables start on the kit's index. The centres of the diagonal cells and of every cell in the first and the last interval of each axis are simulated too, with the middle of every slew interval on the first load index, and where bilinear interpolation misses by more than half the bound the midpoint of the worse axis is added (three rounds, twelve points an axis at most). A table that reaches either limit with a check point still over the whole bound is a miss, and its arc is left out. The accuracy gate then draws four points a table off the grid in both axes, three of them in a last interval, and simulates them fresh. The worst error must be within 5 % or 2 ps (the limits come from `signoff/dalint.limits.toml`). The unseen points and two grid points a table (the first and the middle) are also run at half the time step, and both runs must agree within 0.5 % or 0.2 ps. Every state's own group is refined and gated in the same way. An arc that misses is left out of the written library and listed in `signoff/pending`. The gate runs again on the written file, read back.

Energy comes from the toggle bench, in which one input rises, falls, rises and falls in one side state and the second pair is written, so that every written edge follows the opposite edge of the same pin (see `doc/power.rst`). Output internal energy is the supply energy of `VPWR` and `VPB` less the charge the supply put on rising loads, the input pin's own groups that hold and the leakage over the window. It is written as one `internal_power` group per sensitizing state, on an index of the arc's own that is refined where bilinear interpolation of energy misses. Hidden energy is written per holding state on the input pin, by slew alone. Every energy table is gated at four unseen points within 5 % or 0.5 fJ, runs the same step test (0.5 % or 0.05 fJ), and is gated again from the written file. The load slope of each cell's first output rise table must stay below half of VDD^2, which a table that kept C_L VDD^2 cannot. A cell whose power misses is left out of the library.

The same toggle runs also time their second pair of edges, which gives a second set of timing tables, the periodic ones. A table of the signed-off library holds the first edge after a settled state, as the kit's tables and signoff's bench do, while a ring oscillator repeats its edges. In a stacked cell the two differ: the `nor4b_4` output rise through A is 9.5 % faster on a repeated edge at the median table point and 16 % faster at 10 ps and 0.5 fF, because the inner nodes of the PMOS stack are still charged from the edge before (`dalint qa clkinv_8 xnor3_1 nor4b_4` at commit 1d29784). The periodic tables are written on the grid of the first-edge table of the same edge, with the same groups and `when` strings, to `build/periodic/CORNER/dalint_periodic__CORNER.lib`. Pin capacitance, energy and leakage are those of the signed-off library. The crossings of the second pair are taken from a cubic through the nearest samples, because the toggle step is set by the slowest edge of the pin. Every periodic table is gated at four unseen points of its own grid within 5 % or 2 ps, passes the step test of the toggle runs and is gated again from the written file. An arc that misses is left out of the periodic library and listed under `periodic:CELL/CORNER/OUTPUT/PIN/SENSE`. Because the gate and the step test read their references through the same bench code, one point per edge and state of every periodic table (its middle grid point) is also compared with a standalone repeated-edge deck (`dalint/decks/repeated.sp`: a PWL input with one preceding edge at the bench's interval, measured by `.meas` in the ngspice command line), within 5 % or 2 ps. The difference between the two tables at each point is the arc's history, given per table in `qa.json`. The findings give a shipped table the cause `history` where it matches the periodic table far better than the first-edge one (`doc/findings.rst`).

The periodic library is never signed off. signoff's arcs check drives a first edge from a settled state, so it would fail the periodic `nor4b_4` tables by the history alone. The signoff configurations therefore name the signed-off file itself, and the periodic library lies outside `build/lib/`. OpenSTA and Yosys must read it without a warning, as they must read the signed-off one.

Leakage is solved with `op` at `gmin=1e-15` for every static input vector and written as one `leakage_power` group per vector. Each vector also runs as a short transient that starts from its own operating point, and the power of every source averaged over its second half is the second figure. The library is read back from its file, and for every vector exactly one group must hold and lie within 5 % or 5 pA times the supply of that figure. `nor4b_4` is also characterised and signed off at `tt_100C_1v80` (`signoff/dalint_hot.toml`), because at 25 C its states lie too close together for a wrong `when` to show.

Before the chains are timed, every shipped table entry of each cell is compared with ours at the same index point (delay, slew, output internal energy per edge and as rise plus fall, hidden energy, leakage per `when` and pin capacitance) and given a probable cause by rules on the numbers (see `doc/findings.rst`). Where the kit has one table and we have one per state, the state that matches best is named. The kit books half of C_L VDD^2 on each output edge, which is found per group and reported once per cell. A kit file with a missing table, a garbled value, a missing cell or an index that disagrees with ours stops the report.

Last, every cell is timed as a chain. An open chain of eleven stages through the arc a ring of that cell would use (for a cell outside the six default ones, its first inverting arc in its first sensitizing state, or its first arc where none inverts) is simulated whole in ngspice, once with no wire and once with 2 fF a stage. The chains and the energy balance simulate in the same pool as the cells, since neither needs the written library until it is judged. OpenSTA times the same chain from our written library, with the wires as SPEF and the side inputs under case analysis, and its path delay must lie within 10 % of ngspice for a rising and a falling input. OpenSTA then writes the chain's SDF (with `CONDELSE` for the default arc of a pin pair that has `COND` entries) and reads it back, and every path must come back within one SDF unit a stage. A chain that misses, or that cannot be judged, makes `dalint qa` exit 1.

The chains run at a fanout of one. Paths under real fanout are timed by the unit tests (`tests/test_paths.py`, rows in `tests/cases/paths/cases.toml`) on the committed libraries: a kit `inv_2` from a 53 ps ramp drives the first stage, every net carries real input pins of the same cell, pin and side state, outputs off the path carry 0.5 fF, and OpenSTA, given the slew that ngspice shows at the first input, must come within 10 % of ngspice on the whole path. The rows cover `a2bb2oi_1` B2 at a fanout of 3, 5 and 8, `xnor3_1` C in both its state classes at a fanout of 3, 8, 12, 16 and 32 and at the most pins X allows (44 on a rising load, 49 on a falling one; 5 as well at A != B) and as 11-stage chains, `clkinv_8` chains of 11 stages at a fanout of 4, 6 and 8 at ss_n40C_1v28, and single stages of `clkinv_8`, `a2bb2oi_1` B1 and `mux2i_2` A1 and S at a fanout of 3. The `a2bb2oi_1` and `mux2i_2` rows read `liberty/six/`, the library that `make qa` writes, which CI does not build again.

`xnor3_1` is left out of every written library, because no one capacitance of its pin C holds these paths. C takes 2.82 fF of charge at A = B and 4.21 fF at A != B, and a slow edge into C at A != B lets more of that charge arrive before the midpoint. At a fanout of 32 with A=0 B=1 a rising C reads 21.7 % fast, and a figure large enough to hold it puts the A=0 B=0 rows more than 20 % slow. `dalint qa` still characterises and gates such a cell (named in `PATH_MISSES` of `dalint/qa.py`), but writes it to a library of its own, `build/left_out/CORNER/dalint_left_out__CORNER.lib`, which is read back and checked from its file as the written library is, and each run lists the cell under `cell:CELL/CORNER/paths`. No chain is run for it. The `xnor3_1` path and loaded rows and the SDF tests that need `xnor3_1` use that model, committed as `liberty/left_out/tt_025C_1v80/`. A row that misses names its `signoff/pending` row under `listed`, with its error under `listed_error_pct`, and is an expected failure. It fails the tests once it holds or once its error moves by more than one point, so the row and its listed figure stay true.

Energy through real loads is checked the same way (`tests/test_loaded.py`, rows in `tests/cases/loaded/cases.toml`): a kit `inv_2` on a supply of its own drives a string of cells that drive each other, with 2 fF of wire on every net, and VDD times the charge of the cells' supplies and of the tie that holds side inputs high must come within 2 % of what the library books as a power tool books it (see `doc/power.rst`).

## Rings

A shuttle's ring oscillators come back as one row each: cell, stages, supply, temperature, frequency and supply current per stage. `dalint ring predict CSV --process tt` predicts every row four ways and writes `build/reports/rings.md` with `rings.csv` beside it.

| prediction | how |
|---|---|
| shipped tables | the kit's file of the row's corner |
| first-edge tables | our signed-off library |
| periodic tables | our periodic library |
| transistor ring | the ring simulated whole from the extracted netlists |

The three table predictions share one method. Stage delay and slew come from the timing group whose `when` holds in the row's state, each output loaded by the next stage's pin capacitance for that edge plus the wire, with the slews iterated to a fixed point (50 rounds at most). The period is N (d_rise + d_fall). Energy per cycle is the internal energy of every group that holds in the ring's states, each switching output's C VDD^2 and the leakage over the period, and the current per stage is that energy over VDD and the period, divided by N. The corner is the characterised corner of the given process (one with a signed-off library in `build/lib/`) whose supply and temperature match the row.

The period from our periodic tables must lie within 10 % of the transistor ring. The other predictions, the energies and the currents are reported and not gated. A ring repeats its edges, so the gate reads the periodic tables and never whichever prediction comes closest. The report splits each row's error into parts a designer can act on (table, interval between edges, pin capacitance, waveform shape and a remainder, with the history of the first-edge tables beside them), each measured by a simulation of its own (see `doc/rings.rst`). A row that is refused, matches no corner or more than one, or whose prediction, ring or split fails is listed with its reason, the other rows are still predicted, and the command exits 1.

The CSV needs the columns `cell`, `stages`, `vdd_v`, `temp_c`, `frequency_hz` and `idd_per_stage_a`. `input_pin`, `output_pin`, `side_state` (such as `B=0 C=0 D_N=1`) and `wire_cap_per_stage_f` are optional. A cell with exactly one inverting arc and one state (`clkinv_8`) implies its arc, and any other row must name it. A row without a wire takes `--wire-cap`, and the report prints the value used. A row is refused when its stage count is not an odd integer of at least 3, its side state does not make the stage invert, it names a pin the cell does not have, or a value is not a finite positive number (the wire may be zero).

`dalint ring simulate` fills such a CSV from transistor rings of the extracted netlists. CI simulates the 11-stage rings of the written CI cells (`clkinv_8` and `nor4b_4`) at `tt_025C_1v80`, with no wire and with 2 fF a stage, and predicts them. That CSV comes from ngspice and never from silicon.

## Commands

| command | does |
|---|---|
| `dalint qa [CELL ...] [--corner C[,C...]\|all] [--jobs N] [--misses FOLDER] [--cached-only] [--no-chains]` | all stages for a cell list at each corner (default: a2bb2oi_1 mux2i_2 fa_1 xnor3_1 nor4b_4 clkinv_8 at tt_025C_1v80); `--corner` may be given again, and `all` is the 16 kit corners; `--misses` writes `FOLDER/CORNER` for each corner; `--cached-only` stops at the first point not in the cache, as the planted faults run |
| `dalint corners config [CELL ...] [--corner ...] [--every-library]` and `dalint corners report [--corner ...]` | the signoff configuration of a run over several corners, and `build/reports/corners.md` once signoff has judged it (`make corners` runs both) |
| `dalint report [CELL ...] [--corner C] [--build DIR] [--library FILE] [--shipped FILE] [--periodic FILE]` | the findings of a written library against the shipped tables (default: every cell of the library in the build folder against the kit's file of the corner, with the build folder's periodic library for the history rule), as `dalint qa` writes them at its end |
| `dalint check [--corner C] [--build DIR]` | the written library read back against what its run wrote, then the timing and energy gates again from its unseen record |
| `dalint chain CELL --input PIN --output PIN [--state 'B=0 C=0'] [--stages N] [--wire-cap F] [--corner C] [--build DIR] [--library FILE] [--jobs N]` | one chain, simulated and timed with the library written in the build folder (or `--library`), with both path delays and the error |
| `dalint ring simulate [CELL ...] [--corner C] [--stages N] [--wire-cap F[,F...]] [--out FILE] [--jobs N]` | transistor rings of each cell through its ring arc, one row a wire, into the ring CSV (default: `clkinv_8` and `nor4b_4`, the written cells of the CI sample, 11 stages, 0 and 2 fF, `build/rings/CORNER/rings.csv`) |
| `dalint ring predict CSV --process P [--wire-cap F] [--build DIR] [--jobs N]` | every row predicted from the shipped, first-edge and periodic tables and simulated as a transistor ring, with the gate and the error split, in `build/reports/rings.md` and `rings.csv` |
| `python -m dalint.checks.pending signoff/pending FILE` | every miss of a run is listed, no listed arc is written, no accuracy check is on the list; FILE is one corner's file of those `dalint qa --misses` writes, with its `# corner:` and `# cells:` lines |
| `python3 -m dalint.checks.waveform CONFIG LIBRARY --corner C [--write]` | the `[models] waveform` of a signoff configuration against the driver waveform of a written library; `--write` writes it first |
| `scripts/read_liberty.sh LIB ...` | OpenSTA and Yosys read each library without a warning |
| `bench/ci_sample.py [--jobs N]` | the CI sample from an empty cache, with the run figures (a benchmark, not a test) |
| `bench/side_by_side.py BEFORE [AFTER] [--jobs N]` | the CI sample of two commits from an empty cache at the same time, each pinned to N cores of its own, with both sets of run figures in one table (a benchmark, not a test) |

## The verdict of dalint qa

`dalint qa` ends with one line in signoff's terms. `QA PASS` means that every gate and check passed and nothing was left out. `QA OPEN` (exit 0) means that something failed or was left out, and every such item stands in `signoff/pending` under its key; each is printed above the line with its row. `QA FAIL` (exit 1) means that an item has no row, or that a gate missed. A gate's miss is never open, because an accuracy gate (the written file read back against the unseen points, a timed chain against ngspice) may not stand on that list. The keys are those of `signoff/pending`, and `--misses` writes every listable one of a run to its corner's file:

| key | item |
|---|---|
| `arc:CELL/CORNER/OUTPUT/PIN/SENSE` | an arc left out, with its reason |
| `cell:CELL/CORNER/power` | a cell left out for its power |
| `cell:CELL/CORNER/paths` | a cell left out because its model misses the timed paths under fanout (a row `cell:CELL/*/paths` lists it at every corner) |
| `check:energy-balance:CELL/CORNER`, `check:leakage:CELL/CORNER`, `check:load-slope:CELL/CORNER`, `check:second-source:CELL/CORNER` | a check of the cell that failed |
| `check:capacitance:CELL/CORNER/PIN` | the second simulation of a pin's capacitance |
| `check:sdf-round-trip:CELL/CORNER` | a chain whose SDF round trip changes its path delay |
| `periodic:CELL/CORNER/OUTPUT/PIN/SENSE` | an arc left out of the periodic library, with its reason |
| `check:repeated-edge:CELL/CORNER` | periodic tables that the standalone repeated-edge deck does not confirm |
| `gate:written:…`, `gate:chain:CELL` | a gate's miss, never listable |

A chain runs through the arc a ring of its cell would use. When that arc is left out, the chain is not timed, as when the whole cell is left out, and its failure stands under the arc's key, so it is open while the arc's row stands. The energy balance of a cell with an arc left out is not judged either, for the same reason.

## Exit codes

Every command tells a finding from a fault of its input and from a fault of dalint itself.

| code | meaning |
|---|---|
| 0 | every gate and check passed |
| 1 | a gate or check missed; the lines starting `miss:`, `MISS`, `written library misses:` or `check fails:` say which, and for `dalint qa` the last line is `QA FAIL` |
| 2 | stopped on bad input or a missing tool, with one line naming the file and what is wrong |
| 3 | dalint crashed; the traceback is printed above `dalint: internal error`, and the run judged nothing |

Bad input covers the kit's header and cells, the extracted netlists, the limits file, the simulation cache, `signoff/pending` and a misses file. The kit, the netlists and the limits are checked before the first simulation, so such a stop writes nothing. A cache row is checked against its point when it is read, which can be after the library was written, and a damaged cache stops with its path (deleting it makes the runs simulate again). The library, its fragments, the records under `build/reports/` and the misses file are written to a temporary name and renamed, so none is left half written. `dalint check` first reads every table and value of the written library back and compares it exactly with what the run printed into it, so a library edited after its run is a miss even where the unseen points cannot see the edit. It judges the library inside the build folder it is given, so a copied build folder is judged on its own files. The comparison can be exact because the writer prints every number as the shortest text that reads back as the same double (0.1 + 0.2 prints as 0.30000000000000004, 0.5 as 0.5). Seven digits were not enough, since the `ss_n40C_1v60` driver waveform holds 1.7747680 and 1.7747683 ns side by side.

## Layout

| path | content |
|---|---|
| `dalint/kit.py`, `dalint/liberty/` | kit paths, corner names, Liberty parser, header and cell reader, writer |
| `dalint/arcs.py` | functions, sensitizing and holding states, `when` strings |
| `dalint/decks/` | the Jinja2 deck templates: `cell.sp` for the cell (timing, toggle, leakage), capacitance and calibration benches, `chain.sp` for chains, `balance.sp` for the energy balance, `repeated.sp` for the repeated-edge deck, `ring.sp` for transistor rings, `stage.sp` for the error split, `edge.sp` and `tail.sp` for the driver waveform, `path.sp` for the paths under fanout and `loaded.sp` for energy through real loads |
| `dalint/spice/` | libngspice wrapper, session processes, the convergence check, cache, session pool and the cut-down model library |
| `dalint/cell.py` | the cell under test at one corner: its circuits, the kit index, side loads, windows and time steps |
| `dalint/measure/` | one module per thesis step (`timing`, `capacitance`, `leakage`, `energy`, `hidden`), each holding its bench points and the Liberty values made from their raw results, with the table lookup (`interp`), the chain path delay (`path`), the toggle bench's second pair (`periodic`), the ring period and current (`ring`) and the driver waveform (`waveform`) |
| `dalint/characterise.py`, `dalint/grid.py`, `dalint/unseen.py` | the cell's results and its capacitance and leakage job, the timing and energy jobs with grid refinement, and the unseen points with their gate |
| `dalint/ring/` | the ring CSV, transistor rings, the table predictions and the error split (`rows`, `simulate`, `tables`, `predict`, `split`), and `scripts/ring_split.py` for one split alone |
| `dalint/chain.py`, `dalint/opensta.py`, `sta/` | timed chains: the ngspice bench, Verilog and SPEF, the OpenSTA runs and the SDF round trip |
| `dalint/paths.py`, `sta/path.tcl` | paths under real fanout, timed by ngspice and by OpenSTA on a library, for `tests/test_paths.py` |
| `dalint/loaded.py` | energy through real loads, simulated and booked from a library, for `tests/test_loaded.py` |
| `dalint/findings.py`, `dalint/causes.py`, `dalint/report.py` | findings against the shipped tables, the probable-cause rules, and the report with its histograms |
| `dalint/corners.py`, `scripts/corners.sh` | the signoff configuration of a run over several corners and its summary, and `make corners` |
| `dalint/checks/` | the timing and energy gates on the written file, the load-slope, capacitance and leakage checks, the repeated-edge deck of the periodic tables, the timed-path gate, the energy balance and the pending-list check |
| `tests/faults/` | the planted faults, each a patch that `signoff run` applies to a copy |
| `tests/cases/bad_input/` | one file or folder per class of bad input (kit header, kit cell, netlist, written library, limits, convergence, cache, pending and misses files), each case with the words its error must hold |
| `signoff/` | sign-off configurations (`dalint.toml`, `dalint_hot.toml` for `nor4b_4` at `tt_100C_1v80`, and `dalint_ends.toml` for `clkinv_8` at `ss_n40C_1v28` and `ff_n40C_1v95`), locked limits and the pending list |
| `doc/design_review.rst`, `doc/power.rst`, `doc/simulation.rst`, `doc/findings.rst`, `doc/corners.rst`, `doc/rings.rst` | the design-review table, the power method, sessions and benches, the findings and their causes, runs over several corners, rings and their error split |
| `reports/` | the findings summary of the six default cells and the summary of the CI-sample cells at every corner, each with the run that made it |
| `liberty/` | committed samples of the CI libraries, one folder a corner, which signoff's `[[rebuilt]]` check compares with a fresh build, and under `liberty/six/` the library of `make qa`, which the path rows of `tests/test_paths.py` read and CI does not build |
| `bench/` | the simulation benchmark |

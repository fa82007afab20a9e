`findings_tt_025C_1v80.md` is the findings summary of the six default cells at `tt_025C_1v80`, copied from `build/reports/tt_025C_1v80/findings.md` of `make qa` on a fresh clone of the commit it names, with an empty home folder and six cores (621 s of characterisation, `QA OPEN` with exit 0). `fa_1` SUM from A (negative unate) is left out of that library, so its four timing tables stand under "Not compared", and so are the tables of `xnor3_1`, which is left out of the written library for its paths. The full CSV and the histograms stay in the build folder. See `doc/findings.rst` for how the rows and causes are made.

`corners.md` is the summary of the CI-sample cells (`clkinv_8`, `xnor3_1`, `nor4b_4`) at all 16 kit corners, copied from `build/reports/corners.md` of `make corners CELLS="clkinv_8 xnor3_1 nor4b_4" CORNERS=all` on an eight-core machine. The `dalint qa` part of that run started from an empty cache at commit 330957f with five jobs and was stopped after 90 minutes (50,351 points simulated), because it shared the machine with a CI run, and then run again with eight jobs on its own cache (38,811 more points, 5,014 s). Between 330957f and the commit named in the file only an unused import changed in the code that simulates, so the libraries are those of one run. The ngspice runs column shows the second part alone, which is why the corners finished in the first part show few points simulated. The signoff runs and the summary were made at the commit named in the file, before `corners.md` gained its signoff arcs and kit bias columns, so those columns are not in it.

At 14 of the 16 corners the kit median misses 10 %, from 10.37 % (`ss_n40C_1v44`) to 15.97 % (`ff_100C_1v65`), and only `tt_025C_1v80` (5.51 %) and `tt_100C_1v80` (5.61 %) are within it. signoff's own arcs check agreed with our tables at 3,352 of its 3,356 items over all 16 corners in the run that named every library, so the gap lies between the kit's tables and the models, not between our tables and ngspice. The four items it did not agree with stand in `signoff/pending`.

`corners.md` ends with a section on four corners run again (`ff_100C_1v65`, `ff_100C_1v95`, `ss_n40C_1v60`, `tt_025C_1v80`) after refinement gained its first-interval check points and failing count limits and every ngspice session gained the kit's compatibility mode. That section names its own run and has the signoff arcs, kit bias, refinement limit and window doubling columns. The rows above it stay as the run over every corner made them, and at the ss and ff corners they predate the compatibility mode.

`rings_tt_025C_1v80.md` is the ring report of the written CI cells (`clkinv_8` and `nor4b_4`), copied from `build/reports/rings.md` of `dalint ring predict` at the commit it names. Its rings come from `dalint ring simulate`, and every point came from the cache of the same runs that CI makes, so the rows are ngspice and not silicon. It comes from a clean-clone CI run on two cores.

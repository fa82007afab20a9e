# Corners

Made by `dalint corners report` at commit 2677064, on vm (8 cores), from each corner's `qa.json` and signoff's report of `dalint_corners` (verdict OPEN).

The kit median is signoff's median error of our delays and slews against the kit's tables of the corner, and the specification's bound is 10 %. Unseen errors are the worst of each class at the points no table was built from, with their share of the bound (5 % or 2 ps for timing, 5 % or 0.5 fJ for energy). The leakage difference is the written value against a settled second simulation. A leakage state is told apart when its nearest neighbour in the cell lies further from it than that check's bound (5 % or 5 pA at the supply), so that a `when` swapped between the two is caught. The capacitance check is the written pin capacitance against an ideal ramp. The ngspice runs are the corner's share of the run's pool.

| corner | cells written | left out | kit median | worst unseen delay or slew | worst unseen energy | worst leakage difference | leakage states told apart | worst energy balance | worst capacitance check | chains | checks | ngspice runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | clkinv_8 xnor3_1 nor4b_4 | 0 | 15.97 %, misses 10 %, left out | -2.26 %, -8.91 ps, 0.45 of the bound (xnor3_1 X/A/positive_unate/rise delay when B&!C) | -6.42 %, +0.381 fJ, 0.76 of the bound (clkinv_8 Y/A when - fall) | 0.000449 pW of 53.0261 pW (nor4b_4 when !A&!B&!C&!D_N) | 6 of 26 | +0.34 % (nor4b_4) | 0.45 % (nor4b_4 A rise) | 3 of 3 pass, worst +1.92 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 18 simulated, 6543 cached, 154 s analysis |
| ff_100C_1v95 | clkinv_8 xnor3_1 nor4b_4 | 0 | 13.74 %, misses 10 %, left out | -2.42 %, -3.70 ps, 0.48 of the bound (xnor3_1 X/C/negative_unate/rise delay when !A&!B) | +4.75 %, +1.634 fJ, 0.95 of the bound (clkinv_8 Y/A when - fall) | 0.000455 pW of 20.2809 pW (clkinv_8 when !A) | 8 of 26 | +0.55 % (nor4b_4) | 0.58 % (xnor3_1 C fall) | 3 of 3 pass, worst +2.47 % (clkinv_8 A->Y) | pass | 18 simulated, 7788 cached, 124 s analysis |
| ff_n40C_1v56 | clkinv_8 xnor3_1 nor4b_4 | 0 | 15.29 %, misses 10 %, left out | +2.09 %, +1.77 ps, 0.42 of the bound (nor4b_4 Y/A/negative_unate/rise slew) | -0.79 %, -0.094 fJ, 0.16 of the bound (xnor3_1 X/C when A&B fall) | 0.385 pW of 7.8 pW (nor4b_4 when A&!B&C&D_N) | 0 of 26 | -0.03 % (nor4b_4) | 0.42 % (nor4b_4 A rise) | 3 of 3 pass, worst +2.83 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 18 simulated, 6340 cached, 156 s analysis |
| ff_n40C_1v65 | clkinv_8 xnor3_1 nor4b_4 | 0 | 14.56 %, misses 10 %, left out | -2.13 %, -13.25 ps, 0.43 of the bound (xnor3_1 X/C/positive_unate/fall delay when !A&B) | -0.73 %, -0.059 fJ, 0.12 of the bound (xnor3_1 X/C when !A&B rise) | 0.00126 pW of 8.25 pW (nor4b_4 when A&!B&C&D_N) | 2 of 26 | -0.03 % (nor4b_4) | 0.38 % (nor4b_4 A rise) | 3 of 3 pass, worst +2.78 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 18 simulated, 7078 cached, 130 s analysis |
| ff_n40C_1v76 | clkinv_8 xnor3_1 nor4b_4 | 0 | 14.97 %, misses 10 %, left out | -1.98 %, -12.01 ps, 0.40 of the bound (nor4b_4 Y/D_N/positive_unate/fall delay) | -0.83 %, +0.142 fJ, 0.17 of the bound (clkinv_8 Y/A when - fall) | 0.000654 pW of 8.8 pW (nor4b_4 when A&B&!C&D_N) | 2 of 26 | +0.05 % (clkinv_8) | 0.42 % (xnor3_1 C fall) | 3 of 3 pass, worst +2.87 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 18 simulated, 7346 cached, 128 s analysis |
| ff_n40C_1v95 | clkinv_8 xnor3_1 nor4b_4 | 0 | 14.90 %, misses 10 %, left out | -13.91 %, -1.24 ps, 0.62 of the bound (nor4b_4 Y/B/negative_unate/rise delay) | +2.85 %, +0.223 fJ, 0.45 of the bound (nor4b_4 D_N/hidden when A&!B&!C rise) | 0.00336 pW of 9.75 pW (nor4b_4 when !A&!B&!C&D_N) | 2 of 26 | +0.24 % (nor4b_4) | 0.95 % (xnor3_1 C fall) | 3 of 3 pass, worst +2.70 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 18 simulated, 8322 cached, 173 s analysis |
| ss_100C_1v40 | clkinv_8 xnor3_1 nor4b_4 | 0 | 15.48 %, misses 10 %, left out | +3.99 %, +127.97 ps, 0.80 of the bound (clkinv_8 Y/A/negative_unate/fall slew) | -0.63 %, -0.131 fJ, 0.13 of the bound (nor4b_4 Y/D_N when !A&!B&!C fall) | 0.000554 pW of 7 pW (nor4b_4 when !A&!B&!C&!D_N) | 4 of 26 | -0.08 % (nor4b_4) | 0.45 % (nor4b_4 A rise) | 3 of 3 pass, worst -5.23 % (clkinv_8 A->Y) | pass | 276 simulated, 9370 cached, 726 s analysis |
| ss_100C_1v60 | clkinv_8 xnor3_1 nor4b_4 | 0 | 15.00 %, misses 10 %, left out | -2.79 %, -17.87 ps, 0.56 of the bound (xnor3_1 X/C/negative_unate/fall delay when A&B) | +3.23 %, +0.083 fJ, 0.17 of the bound (nor4b_4 Y/C when !A&!B&D_N fall) | 0.002 pW of 8 pW (xnor3_1 when A&!B&!C) | 4 of 26 | +0.05 % (xnor3_1) | 0.42 % (nor4b_4 A rise) | 3 of 3 pass, worst -3.37 % (clkinv_8 A->Y) | pass | 18 simulated, 9481 cached, 189 s analysis |
| ss_n40C_1v28 | clkinv_8 xnor3_1 nor4b_4 | 0 | 13.13 %, misses 10 %, left out | +2.41 %, +2.46 ps, 0.48 of the bound (nor4b_4 Y/C/negative_unate/rise slew) | -0.69 %, -0.066 fJ, 0.13 of the bound (xnor3_1 X/C when A&B fall) | 0.0393 pW of 6.4 pW (xnor3_1 when A&!B&C) | 0 of 26 | -0.02 % (clkinv_8) | 0.53 % (nor4b_4 A rise) | 3 of 3 pass, worst -5.41 % (clkinv_8 A->Y) | pass | 913 simulated, 4546 cached, 2140 s analysis |
| ss_n40C_1v35 | clkinv_8 xnor3_1 nor4b_4 | 0 | 13.07 %, misses 10 %, left out | +3.94 %, +162.19 ps, 0.79 of the bound (clkinv_8 Y/A/negative_unate/fall slew) | -1.10 %, -0.134 fJ, 0.22 of the bound (xnor3_1 X/C when A&B fall) | 0.0289 pW of 6.75 pW (nor4b_4 when !A&!B&!C&D_N) | 0 of 26 | -0.04 % (nor4b_4) | 0.44 % (nor4b_4 A rise) | 3 of 3 pass, worst -5.05 % (clkinv_8 A->Y) | pass | 4660 simulated, 2323 cached, 8034 s analysis |
| ss_n40C_1v40 | clkinv_8 xnor3_1 nor4b_4 | 0 | 10.62 %, misses 10 %, left out | -2.54 %, -60.65 ps, 0.51 of the bound (nor4b_4 Y/D_N/positive_unate/rise delay) | -1.38 %, -0.178 fJ, 0.28 of the bound (xnor3_1 X/C when A&B fall) | 0.000236 pW of 7 pW (clkinv_8 when !A) | 0 of 26 | -0.04 % (nor4b_4) | 0.41 % (nor4b_4 A rise) | 3 of 3 pass, worst -4.77 % (clkinv_8 A->Y) | pass | 5773 simulated, 2153 cached, 9038 s analysis |
| ss_n40C_1v44 | clkinv_8 xnor3_1 nor4b_4 | 0 | 10.37 %, misses 10 %, left out | -2.05 %, -25.14 ps, 0.41 of the bound (xnor3_1 X/B/positive_unate/rise delay) | -0.85 %, -0.108 fJ, 0.17 of the bound (xnor3_1 X/C when A&B fall) | 0.00161 pW of 7.2 pW (nor4b_4 when !A&!B&!C&D_N) | 0 of 26 | -0.03 % (nor4b_4) | 0.45 % (nor4b_4 A rise) | 3 of 3 pass, worst -4.63 % (clkinv_8 A->Y) | pass | 5068 simulated, 1431 cached, 4752 s analysis |
| ss_n40C_1v60 | clkinv_8 xnor3_1 nor4b_4 | 0 | 11.13 %, misses 10 %, left out | -2.01 %, -28.11 ps, 0.40 of the bound (xnor3_1 X/C/negative_unate/rise delay when !A&!B) | -0.76 %, -0.125 fJ, 0.15 of the bound (xnor3_1 X/C when A&B fall) | 0.00147 pW of 8 pW (clkinv_8 when A) | 0 of 26 | -0.03 % (nor4b_4) | 0.37 % (nor4b_4 A rise) | 3 of 3 pass, worst -3.70 % (clkinv_8 A->Y) | pass | 5679 simulated, 1980 cached, 4816 s analysis |
| ss_n40C_1v76 | clkinv_8 xnor3_1 nor4b_4 | 0 | 11.44 %, misses 10 %, left out | -2.08 %, -6.20 ps, 0.42 of the bound (nor4b_4 Y/C/negative_unate/rise delay) | -2.22 %, -0.063 fJ, 0.13 of the bound (nor4b_4 Y/C when !A&!B&D_N fall) | 0.00106 pW of 8.8 pW (nor4b_4 when A&B&!C&D_N) | 2 of 26 | -0.03 % (nor4b_4) | 0.54 % (nor4b_4 A rise) | 3 of 3 pass, worst +3.12 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 5340 simulated, 739 cached, 2660 s analysis |
| tt_025C_1v80 | clkinv_8 xnor3_1 nor4b_4 | 0 | 5.51 % | -1.98 %, -3.97 ps, 0.40 of the bound (nor4b_4 Y/B/negative_unate/rise delay) | -0.85 %, +0.066 fJ, 0.13 of the bound (clkinv_8 Y/A when - fall) | 0.000909 pW of 9 pW (xnor3_1 when A&!B&!C) | 2 of 26 | +0.05 % (clkinv_8) | 0.41 % (nor4b_4 A rise) | 3 of 3 pass, worst +2.67 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 5452 simulated, 1410 cached, 2138 s analysis |
| tt_100C_1v80 | clkinv_8 xnor3_1 nor4b_4 | 0 | 5.61 % | -2.05 %, -11.13 ps, 0.41 of the bound (nor4b_4 Y/D_N/positive_unate/fall delay) | +8.42 %, +0.347 fJ, 0.69 of the bound (clkinv_8 Y/A when - fall) | 0.00138 pW of 9 pW (nor4b_4 when !A&B&C&D_N) | 3 of 26 | +0.27 % (nor4b_4) | 0.44 % (nor4b_4 A rise) | 3 of 3 pass, worst +2.03 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 5524 simulated, 1291 cached, 2357 s analysis |

The kit median misses 10 % at ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76. This is a finding on the kit's tables, and such a corner is left out of the configuration by its row `dalint_corners:liberty:CORNER/present` in `signoff/pending`.

## Four corners rerun

The four corners below were run again for the repairs of refinement (check points on the first intervals and the first load index, count limits that fail) and for the kit's compatibility mode in every ngspice session. `dalint qa clkinv_8 xnor3_1 nor4b_4 --corner ff_100C_1v65,ff_100C_1v95,ss_n40C_1v60,tt_025C_1v80 --jobs 5` ran at commit a35004f from an empty cache on eight cores: 25,838 points simulated and 9,029 from the cache, 11,422 s of analysis in 2,382 s wall, efficiency 0.96 (ff_100C_1v65 6,288 points and 2,288 s of analysis, ff_100C_1v95 6,622 and 2,369 s, ss_n40C_1v60 6,619 and 4,745 s, tt_025C_1v80 6,309 and 2,021 s). It was run again at commit ee855b6 on its own cache (no point simulated), and `scripts/corners.sh` with `BUILD=build/four` made the table below at the same commit, so its ngspice runs column shows that second pass. The code that simulates changed between the two commits only where refinement reaches a count limit (the edge middles of a full axis are judged, and a step-test halving earns no new rounds), and no table of this run changed its verdict.

Both arcs that signoff's arcs check failed in the run over every corner now pass: `clkinv_8` A-Y rise at ff_100C_1v65 was a difference of ngspice compatibility mode, not of the table (our bench read 57.93 ps without the kit's mode and 61.81 ps with it, against signoff's 61.88 ps), and `xnor3_1` C-X fall slew at ss_n40C_1v60 lay in a cell of the first load interval that refinement now checks.


Made by `dalint corners report` at commit ee855b6, with the rows of this rerun's corners in `signoff/pending` already edited, on vm (8 cores), from each corner's `qa.json` and findings, signoff's reference and arcs checks of every corner's library, and signoff's report of `dalint_corners` (verdict OPEN).

The kit median is signoff's median error of our delays and slews against the kit's tables of the corner, and the specification's bound is 10 %. The signoff arcs column is signoff's own check of our library at the corner, run on every corner's library whether the corner is left out or not. Its worst item is our table against the nearer end of the range signoff measured over the side states (zero inside that range), with its share of the arcs bound, and a failed item comes first. The kit bias is the median of the kit's delays (cell_rise and cell_fall) and slews (both transitions) less ours, as a percent of ours, over every shipped point compared with our default group. Unseen errors are the worst of each class at the points no table was built from, with their share of the bound (5 % or 2 ps for timing, 5 % or 0.5 fJ for energy). The leakage difference is the written value against a settled second simulation. A leakage state is told apart when its nearest neighbour in the cell lies further from it than that check's bound (5 % or 5 pA at the supply), so that a `when` swapped between the two is caught. The capacitance check is the written pin capacitance against an ideal ramp. The ngspice runs are the corner's share of the run's pool.

| corner | cells written | left out | kit median | signoff arcs | worst signoff arcs item | kit delay bias | kit slew bias | worst unseen delay or slew | worst unseen energy | worst leakage difference | leakage states told apart | worst energy balance | worst capacitance check | refinement limits reached | window doublings | chains | checks | ngspice runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | clkinv_8 xnor3_1 nor4b_4 | 0 | 15.56 %, misses 10 %, left out | pass, 208 items | -3.19 %, 0.64 of the bound (clkinv_8 slew/A-Y/rise/between) | kit faster than ngspice by 13.6 % | kit faster than ngspice by 5.7 % | -2.27 %, -8.96 ps, 0.45 of the bound (xnor3_1 X/A/positive_unate/rise delay when B&!C) | -6.25 %, +0.374 fJ, 0.75 of the bound (clkinv_8 Y/A when - fall) | 0.000424 pW of 13.5204 pW (clkinv_8 when !A) | 7 of 26 | +0.32 % (nor4b_4) | 0.46 % (nor4b_4 A rise) | 2: clkinv_8 Y/A/negative_unate/rise (12 values an axis, 0.50 of the bound); clkinv_8 Y/A/negative_unate/fall (12 values an axis, 0.51 of the bound) | 5 toggle | 3 of 3 pass, worst +1.91 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 0 simulated, 8331 cached, 0 s analysis |
| ff_100C_1v95 | clkinv_8 xnor3_1 nor4b_4 | 0 | 13.42 %, misses 10 %, left out | pass, 210 items | -2.06 %, 0.41 of the bound (xnor3_1 delay/B-X@!A&!C/fall/between) | kit faster than ngspice by 10.8 % | kit faster than ngspice by 2.5 % | -4.04 %, -1.08 ps, 0.54 of the bound (nor4b_4 Y/B/negative_unate/rise delay) | +4.72 %, +1.604 fJ, 0.94 of the bound (clkinv_8 Y/A when - fall) | 0.0203 pW of 9.75 pW (nor4b_4 when A&!B&C&!D_N) | 5 of 26 | +0.54 % (nor4b_4) | 0.58 % (xnor3_1 C fall) | 5: clkinv_8 Y/A/negative_unate/rise (12 values an axis, 0.60 of the bound); clkinv_8 Y/A/negative_unate/fall (12 values an axis, 0.52 of the bound); nor4b_4 Y/A/negative_unate/rise (12 values an axis, 0.56 of the bound); nor4b_4 Y/B/negative_unate/rise (12 values an axis, 0.60 of the bound); nor4b_4 Y/C/negative_unate/rise (12 values an axis, 0.65 of the bound) | 5 toggle | 3 of 3 pass, worst +2.43 % (clkinv_8 A->Y) | pass | 0 simulated, 8906 cached, 0 s analysis |
| ss_n40C_1v60 | clkinv_8 xnor3_1 nor4b_4 | 0 | 11.04 %, misses 10 %, left out | pass, 210 items | +3.38 %, 0.49 of the bound (nor4b_4 slew/A-Y/fall/between) | kit slower than ngspice by 15.0 % | kit slower than ngspice by 10.4 % | -2.01 %, -28.11 ps, 0.40 of the bound (xnor3_1 X/C/negative_unate/rise delay when !A&!B) | -0.76 %, -0.125 fJ, 0.15 of the bound (xnor3_1 X/C when A&B fall) | 0.000837 pW of 8 pW (nor4b_4 when !A&B&!C&D_N) | 0 of 26 | -0.03 % (nor4b_4) | 0.37 % (nor4b_4 A rise) | 1: clkinv_8 Y/A/negative_unate/rise (12 values an axis, 0.51 of the bound) | none | 3 of 3 pass, worst -3.70 % (clkinv_8 A->Y) | pass | 0 simulated, 9192 cached, 0 s analysis |
| tt_025C_1v80 | clkinv_8 xnor3_1 nor4b_4 | 0 | 5.45 % | pass, 210 items | -2.35 %, 0.47 of the bound (xnor3_1 delay/A-X@B&!C/rise/between) | kit slower than ngspice by 2.6 % | kit slower than ngspice by 3.6 % | -1.98 %, -3.97 ps, 0.40 of the bound (nor4b_4 Y/B/negative_unate/rise delay) | -0.85 %, +0.066 fJ, 0.13 of the bound (clkinv_8 Y/A when - fall) | 0.000891 pW of 9 pW (xnor3_1 when A&!B&!C) | 2 of 26 | +0.05 % (clkinv_8) | 0.41 % (nor4b_4 A rise) | 1: clkinv_8 Y/A/negative_unate/rise (12 values an axis, 0.56 of the bound) | none | 3 of 3 pass, worst +2.67 % (nor4b_4 A->Y B=0 C=0 D_N=1) | pass | 0 simulated, 8438 cached, 0 s analysis |

signoff's arcs check passed 838 of its 838 items at the 4 corners above, and its worst item is -3.19 %, 0.64 of the bound (clkinv_8 slew/A-Y/rise/between) at ff_100C_1v65.

The kit median misses 10 % at ff_100C_1v65, ff_100C_1v95, ss_n40C_1v60. This is a finding on the kit's tables, and such a corner is left out of the configuration by its row `dalint_corners:liberty:CORNER/present` in `signoff/pending`, as long as signoff's arcs check passes on our library there or each failed item stands in `signoff/pending` as `check:signoff-arcs:ITEM`.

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

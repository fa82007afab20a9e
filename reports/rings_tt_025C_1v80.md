# Ring predictions

Made by `dalint ring predict build/rings/tt_025C_1v80/rings.csv --process tt` at commit 6458fa4, with `--wire-cap` not given. Each ring is predicted from the shipped tables, our first-edge tables and our periodic tables, and simulated as a transistor ring. The period from the periodic tables must lie within 10 % of the transistor ring. The other figures are reported and not gated.

6 rows, 6 predicted, 6 passed.

## Rings

Errors are against the row's own frequency and current per stage.

### line 2: clkinv_8 A->Y, 11 stages, wire 0 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 1174.395 | | | 76.9016 | |
| shipped tables | 931.20 | 1073.882 | -8.56 | 1282.672 | 69.5676 | -9.54 |
| first-edge tables | 832.58 | 1201.087 | +2.27 | 1303.355 | 79.0627 | +2.81 |
| periodic tables | 832.56 | 1201.122 | +2.28 | 1303.359 | 79.0653 | +2.81 |
| transistor ring | 851.50 | 1174.395 | +0.00 | 1296.541 | 76.9016 | +0.00 |

Gate (periodic tables against the transistor ring): -2.23 % against a bound of 10 %, pass.

### line 3: clkinv_8 A->Y, 11 stages, wire 2 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 1110.423 | | | 76.7405 | |
| shipped tables | 984.79 | 1015.447 | -8.55 | 1356.266 | 69.5564 | -9.36 |
| first-edge tables | 877.69 | 1139.352 | +2.61 | 1376.208 | 79.1912 | +3.19 |
| periodic tables | 877.66 | 1139.392 | +2.61 | 1376.214 | 79.1943 | +3.20 |
| transistor ring | 900.56 | 1110.423 | +0.00 | 1368.362 | 76.7405 | +0.00 |

Gate (periodic tables against the transistor ring): -2.54 % against a bound of 10 %, pass.

### line 4: xnor3_1 A->X B=0 C=0, 11 stages, wire 0 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 125.210 | | | 7.2932 | |
| shipped tables | 7980.17 | 125.311 | +0.08 | 1041.955 | 6.5943 | -9.58 |
| first-edge tables | 8051.25 | 124.204 | -0.80 | 1153.705 | 7.2371 | -0.77 |
| periodic tables | 8047.85 | 124.257 | -0.76 | 1153.710 | 7.2402 | -0.73 |
| transistor ring | 7986.59 | 125.210 | +0.00 | 1153.313 | 7.2932 | +0.00 |

Gate (periodic tables against the transistor ring): +0.77 % against a bound of 10 %, pass.

### line 5: xnor3_1 A->X B=0 C=0, 11 stages, wire 2 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 116.710 | | | 7.2163 | |
| shipped tables | 8527.06 | 117.274 | +0.48 | 1128.892 | 6.6863 | -7.34 |
| first-edge tables | 8587.46 | 116.449 | -0.22 | 1225.194 | 7.2057 | -0.15 |
| periodic tables | 8585.26 | 116.479 | -0.20 | 1225.198 | 7.2076 | -0.12 |
| transistor ring | 8568.25 | 116.710 | +0.00 | 1224.260 | 7.2163 | +0.00 |

Gate (periodic tables against the transistor ring): +0.20 % against a bound of 10 %, pass.

### line 6: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 0 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 265.979 | | | 16.2502 | |
| shipped tables | 4439.59 | 225.246 | -15.31 | 1222.216 | 13.9040 | -14.44 |
| first-edge tables | 4169.98 | 239.809 | -9.84 | 1201.849 | 14.5563 | -10.42 |
| periodic tables | 3843.23 | 260.198 | -2.17 | 1201.838 | 15.7937 | -2.81 |
| transistor ring | 3759.69 | 265.979 | +0.00 | 1209.697 | 16.2502 | +0.00 |

Gate (periodic tables against the transistor ring): +2.22 % against a bound of 10 %, pass.

### line 7: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 2 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 247.578 | | | 16.0334 | |
| shipped tables | 4753.53 | 210.370 | -15.03 | 1293.604 | 13.7442 | -14.28 |
| first-edge tables | 4446.34 | 224.904 | -9.16 | 1274.822 | 14.4804 | -9.69 |
| periodic tables | 4122.53 | 242.570 | -2.02 | 1274.811 | 15.6177 | -2.59 |
| transistor ring | 4039.13 | 247.578 | +0.00 | 1282.269 | 16.0334 | +0.00 |

Gate (periodic tables against the transistor ring): +2.06 % against a bound of 10 %, pass.

## Gate

| line | ring | periodic tables (ps) | transistor ring (ps) | verdict |
|---|---|---|---|---|
| 2 | clkinv_8 A->Y, wire 0 fF | 832.56 | 851.50 | -2.23 % against a bound of 10 %, pass |
| 3 | clkinv_8 A->Y, wire 2 fF | 877.66 | 900.56 | -2.54 % against a bound of 10 %, pass |
| 4 | xnor3_1 A->X B=0 C=0, wire 0 fF | 8047.85 | 7986.59 | +0.77 % against a bound of 10 %, pass |
| 5 | xnor3_1 A->X B=0 C=0, wire 2 fF | 8585.26 | 8568.25 | +0.20 % against a bound of 10 %, pass |
| 6 | nor4b_4 A->Y B=0 C=0 D_N=1, wire 0 fF | 3843.23 | 3759.69 | +2.22 % against a bound of 10 %, pass |
| 7 | nor4b_4 A->Y B=0 C=0 D_N=1, wire 2 fF | 4122.53 | 4039.13 | +2.06 % against a bound of 10 %, pass |

## Error split

The error of the periodic prediction against the row's own period, in parts that each come from a simulation of their own (see `doc/rings.rst`). The parts add up to the whole error. History and the first-edge table part are given beside, for the first-edge prediction.

### line 2: clkinv_8 A->Y, 11 stages, wire 0 fF from the row, tt_025C_1v80

Periodic prediction 832.56 ps against 851.50 ps, -2.23 %; first-edge prediction at the same slews 832.55 ps, -2.23 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | +1.01 | +0.12 |
| interval between edges | -0.00 | -0.00 |
| pin capacitance | +66.30 | +7.79 |
| waveform shape | -66.27 | -7.78 |
| remainder (silicon and models for a measured row) | -19.98 | -2.35 |
| first-edge table (beside) | +0.97 | +0.11 |
| history (beside) | +0.04 | +0.00 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 28.34 | 22.147 | 26.22 | 38.26 | 38.21 | 38.21 | 38.21 | 33.60 | 36.80 |
| fall | 27.04 | 22.147 | 23.45 | 37.42 | 37.39 | 37.39 | 37.39 | 35.97 | 38.79 |

### line 3: clkinv_8 A->Y, 11 stages, wire 2 fF from the row, tt_025C_1v80

Periodic prediction 877.66 ps against 900.56 ps, -2.54 %; first-edge prediction at the same slews 877.66 ps, -2.54 %. Largest part: waveform shape.

| part | ps of period | % of period |
|---|---|---|
| table | +1.44 | +0.16 |
| interval between edges | -0.00 | -0.00 |
| pin capacitance | +64.82 | +7.20 |
| waveform shape | -68.71 | -7.63 |
| remainder (silicon and models for a measured row) | -20.45 | -2.27 |
| first-edge table (beside) | +1.40 | +0.16 |
| history (beside) | +0.04 | +0.00 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 30.15 | 24.147 | 27.93 | 40.28 | 40.20 | 40.20 | 40.20 | 35.64 | 38.93 |
| fall | 28.81 | 24.147 | 25.20 | 39.51 | 39.46 | 39.46 | 39.46 | 38.12 | 41.08 |

### line 4: xnor3_1 A->X B=0 C=0, 11 stages, wire 0 fF from the row, tt_025C_1v80

Periodic prediction 8047.85 ps against 7986.59 ps, +0.77 %; first-edge prediction at the same slews 8050.81 ps, +0.80 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | -16.19 | -0.20 |
| interval between edges | -2.67 | -0.03 |
| pin capacitance | +110.65 | +1.39 |
| waveform shape | -26.99 | -0.34 |
| remainder (silicon and models for a measured row) | -3.54 | -0.04 |
| first-edge table (beside) | -15.76 | -0.20 |
| history (beside) | +2.53 | +0.03 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 58.87 | 2.575 | 56.37 | 373.26 | 374.31 | 374.31 | 374.31 | 367.67 | 372.17 |
| fall | 72.41 | 2.575 | 72.45 | 358.36 | 359.02 | 358.79 | 359.03 | 355.61 | 353.56 |

### line 5: xnor3_1 A->X B=0 C=0, 11 stages, wire 2 fF from the row, tt_025C_1v80

Periodic prediction 8585.26 ps against 8568.25 ps, +0.20 %; first-edge prediction at the same slews 8587.03 ps, +0.22 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | -27.86 | -0.33 |
| interval between edges | -1.50 | -0.02 |
| pin capacitance | +87.72 | +1.02 |
| waveform shape | -38.28 | -0.45 |
| remainder (silicon and models for a measured row) | -3.07 | -0.04 |
| first-edge table (beside) | -27.32 | -0.32 |
| history (beside) | +1.22 | +0.01 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 78.95 | 4.575 | 77.11 | 399.16 | 400.96 | 400.97 | 400.97 | 395.89 | 401.19 |
| fall | 81.07 | 4.575 | 80.51 | 381.32 | 382.17 | 382.05 | 382.18 | 379.28 | 377.46 |

### line 6: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 0 fF from the row, tt_025C_1v80

Periodic prediction 3843.23 ps against 3759.69 ps, +2.22 %; first-edge prediction at the same slews 4170.79 ps, +10.93 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | -9.23 | -0.25 |
| interval between edges | -28.28 | -0.75 |
| pin capacitance | +95.59 | +2.54 |
| waveform shape | +58.78 | +1.56 |
| remainder (silicon and models for a measured row) | -33.33 | -0.89 |
| first-edge table (beside) | -8.65 | -0.23 |
| history (beside) | +326.98 | +8.70 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 225.92 | 9.431 | 236.33 | 88.70 | 89.42 | 89.38 | 89.38 | 85.79 | 85.35 |
| fall | 66.03 | 9.269 | 65.47 | 260.68 | 290.52 | 260.85 | 263.41 | 258.31 | 253.41 |

### line 7: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 2 fF from the row, tt_025C_1v80

Periodic prediction 4122.53 ps against 4039.13 ps, +2.06 %; first-edge prediction at the same slews 4447.15 ps, +10.10 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | -12.89 | -0.32 |
| interval between edges | -27.50 | -0.68 |
| pin capacitance | +94.33 | +2.34 |
| waveform shape | +62.60 | +1.55 |
| remainder (silicon and models for a measured row) | -33.15 | -0.82 |
| first-edge table (beside) | -11.91 | -0.29 |
| history (beside) | +323.65 | +8.01 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 246.96 | 11.431 | 257.39 | 95.68 | 96.65 | 96.60 | 96.61 | 93.02 | 92.57 |
| fall | 71.73 | 11.269 | 71.34 | 279.09 | 308.72 | 279.34 | 281.84 | 276.85 | 271.61 |

## Libraries

| corner | prediction | file |
|---|---|---|
| tt_025C_1v80 | shipped tables | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80 | first-edge tables | `build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib` |
| tt_025C_1v80 | periodic tables | `build/periodic/tt_025C_1v80/dalint_periodic__tt_025C_1v80.lib` |

## Refused and unpredicted rows

None.

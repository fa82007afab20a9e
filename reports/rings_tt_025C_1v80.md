# Ring predictions

Made by `dalint ring predict build/rings/tt_025C_1v80/rings.csv --process tt` at commit 973dd25, with `--wire-cap` not given. Each ring is predicted from the shipped tables, our first-edge tables and our periodic tables, and simulated as a transistor ring. The period from the periodic tables must lie within 10 % of the transistor ring. The other figures are reported and not gated.

4 rows, 4 predicted, 4 passed.

## Rings

Errors are against the row's own frequency and current per stage.

### line 2: clkinv_8 A->Y, 11 stages, wire 0 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 1174.395 | | | 76.9016 | |
| shipped tables | 931.20 | 1073.882 | -8.56 | 1282.672 | 69.5676 | -9.54 |
| first-edge tables | 881.73 | 1134.138 | -3.43 | 1294.079 | 74.1245 | -3.61 |
| periodic tables | 881.77 | 1134.088 | -3.43 | 1294.081 | 74.1213 | -3.62 |
| transistor ring | 851.50 | 1174.395 | +0.00 | 1296.541 | 76.9016 | +0.00 |

Gate (periodic tables against the transistor ring): +3.55 % against a bound of 10 %, pass.

### line 3: clkinv_8 A->Y, 11 stages, wire 2 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 1110.423 | | | 76.7405 | |
| shipped tables | 984.79 | 1015.447 | -8.55 | 1356.266 | 69.5564 | -9.36 |
| first-edge tables | 935.11 | 1069.394 | -3.69 | 1367.632 | 73.8655 | -3.75 |
| periodic tables | 935.16 | 1069.341 | -3.70 | 1367.633 | 73.8619 | -3.75 |
| transistor ring | 900.56 | 1110.423 | +0.00 | 1368.362 | 76.7405 | +0.00 |

Gate (periodic tables against the transistor ring): +3.84 % against a bound of 10 %, pass.

### line 4: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 0 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 265.979 | | | 16.2502 | |
| shipped tables | 4439.59 | 225.246 | -15.31 | 1222.216 | 13.9040 | -14.44 |
| first-edge tables | 4119.72 | 242.735 | -8.74 | 1207.550 | 14.8038 | -8.90 |
| periodic tables | 3780.84 | 264.491 | -0.56 | 1207.531 | 16.1304 | -0.74 |
| transistor ring | 3759.69 | 265.979 | +0.00 | 1209.697 | 16.2502 | +0.00 |

Gate (periodic tables against the transistor ring): +0.56 % against a bound of 10 %, pass.

### line 5: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 2 fF from the row, tt_025C_1v80

| prediction | period (ps) | frequency (MHz) | error (%) | energy per cycle (fJ) | current per stage (uA) | error (%) |
|---|---|---|---|---|---|---|
| row | | 247.578 | | | 16.0334 | |
| shipped tables | 4753.53 | 210.370 | -15.03 | 1293.604 | 13.7442 | -14.28 |
| first-edge tables | 4394.54 | 227.555 | -8.09 | 1280.282 | 14.7139 | -8.23 |
| periodic tables | 4058.56 | 246.393 | -0.48 | 1280.260 | 15.9317 | -0.63 |
| transistor ring | 4039.13 | 247.578 | +0.00 | 1282.269 | 16.0334 | +0.00 |

Gate (periodic tables against the transistor ring): +0.48 % against a bound of 10 %, pass.

## Gate

| line | ring | periodic tables (ps) | transistor ring (ps) | verdict |
|---|---|---|---|---|
| 2 | clkinv_8 A->Y, wire 0 fF | 881.77 | 851.50 | +3.55 % against a bound of 10 %, pass |
| 3 | clkinv_8 A->Y, wire 2 fF | 935.16 | 900.56 | +3.84 % against a bound of 10 %, pass |
| 4 | nor4b_4 A->Y B=0 C=0 D_N=1, wire 0 fF | 3780.84 | 3759.69 | +0.56 % against a bound of 10 %, pass |
| 5 | nor4b_4 A->Y B=0 C=0 D_N=1, wire 2 fF | 4058.56 | 4039.13 | +0.48 % against a bound of 10 %, pass |

## Error split

The error of the periodic prediction against the row's own period, in parts that each come from a simulation of their own (see `doc/rings.rst`). The parts add up to the whole error. History and the first-edge table part are given beside, for the first-edge prediction.

### line 2: clkinv_8 A->Y, 11 stages, wire 0 fF from the row, tt_025C_1v80

Periodic prediction 881.77 ps against 851.50 ps, +3.55 %; first-edge prediction at the same slews 881.72 ps, +3.55 %. Largest part: pin capacitance.

| part | ps of period | % of period |
|---|---|---|
| table | -9.09 | -1.07 |
| interval between edges | +0.01 | +0.00 |
| pin capacitance | +21.81 | +2.56 |
| waveform shape | +17.97 | +2.11 |
| remainder (silicon and models for a measured row) | -0.44 | -0.05 |
| first-edge table (beside) | -9.09 | -1.07 |
| history (beside) | -0.06 | -0.01 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 32.01 | 15.887 | 30.19 | 38.30 | 38.73 | 38.73 | 38.73 | 38.44 | 37.22 |
| fall | 25.70 | 22.461 | 28.21 | 41.86 | 42.26 | 42.26 | 42.26 | 40.56 | 40.15 |

### line 3: clkinv_8 A->Y, 11 stages, wire 2 fF from the row, tt_025C_1v80

Periodic prediction 935.16 ps against 900.56 ps, +3.84 %; first-edge prediction at the same slews 935.10 ps, +3.84 %. Largest part: waveform shape.

| part | ps of period | % of period |
|---|---|---|
| table | -9.76 | -1.08 |
| interval between edges | -0.00 | -0.00 |
| pin capacitance | +20.61 | +2.29 |
| waveform shape | +22.60 | +2.51 |
| remainder (silicon and models for a measured row) | +1.15 | +0.13 |
| first-edge table (beside) | -9.79 | -1.09 |
| history (beside) | -0.02 | -0.00 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 34.17 | 17.887 | 32.28 | 40.62 | 41.08 | 41.09 | 41.09 | 40.84 | 39.43 |
| fall | 27.78 | 24.461 | 30.30 | 44.40 | 44.81 | 44.81 | 44.81 | 43.19 | 42.54 |

### line 4: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 0 fF from the row, tt_025C_1v80

Periodic prediction 3780.84 ps against 3759.69 ps, +0.56 %; first-edge prediction at the same slews 4121.35 ps, +9.62 %. Largest part: waveform shape.

| part | ps of period | % of period |
|---|---|---|
| table | -6.00 | -0.16 |
| interval between edges | -25.24 | -0.67 |
| pin capacitance | -4.91 | -0.13 |
| waveform shape | +76.15 | +2.03 |
| remainder (silicon and models for a measured row) | -18.85 | -0.50 |
| first-edge table (beside) | -5.77 | -0.15 |
| history (beside) | +340.28 | +9.05 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 219.58 | 7.384 | 236.69 | 81.87 | 82.15 | 82.11 | 82.13 | 82.34 | 85.34 |
| fall | 64.41 | 8.603 | 66.16 | 261.84 | 293.04 | 262.15 | 264.42 | 264.66 | 254.74 |

### line 5: nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, wire 2 fF from the row, tt_025C_1v80

Periodic prediction 4058.56 ps against 4039.13 ps, +0.48 %; first-edge prediction at the same slews 4396.29 ps, +8.84 %. Largest part: waveform shape.

| part | ps of period | % of period |
|---|---|---|
| table | -11.99 | -0.30 |
| interval between edges | -24.14 | -0.60 |
| pin capacitance | -5.95 | -0.15 |
| waveform shape | +79.57 | +1.97 |
| remainder (silicon and models for a measured row) | -18.07 | -0.45 |
| first-edge table (beside) | -10.91 | -0.27 |
| history (beside) | +336.66 | +8.33 |

| input edge | slew (ps) | load (fF) | real input slew (ps) | table (ps) | first_edge (ps) | bench_interval (ps) | ring_interval (ps) | next_stage (ps) | driven (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rise | 240.78 | 9.384 | 257.77 | 88.53 | 89.17 | 89.15 | 89.15 | 89.35 | 92.56 |
| fall | 70.02 | 10.603 | 71.99 | 280.43 | 311.48 | 280.90 | 283.10 | 283.43 | 272.99 |

## Libraries

| corner | prediction | file |
|---|---|---|
| tt_025C_1v80 | shipped tables | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| tt_025C_1v80 | first-edge tables | `build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib` |
| tt_025C_1v80 | periodic tables | `build/periodic/tt_025C_1v80/dalint_periodic__tt_025C_1v80.lib` |

## Refused and unpredicted rows

None.

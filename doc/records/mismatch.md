# twiller mismatch record

The offset bench, the two calibration benches and the trim bench were run over 30 fixed-seed mismatch samples at each corner by `signoff sim signoff/twiller.toml BENCH --samples N`. Sample n runs with seed n. vos_mv is the offset before trim at code 64, and error_mv the offset 150 us after enable with the final code of the search. range_mv and lsb_mv are the trim range and code step, and carry_N_lsb the output step from code N to N + 1 in LSB.

The record was made by `make mismatch SAMPLES=30 MISMATCH_CORNERS='tt ss_cold ff_hot'` in two parts on 2026-12-25. The offset, cal_pos and cal_neg runs took 97 minutes, from 03:35 to 05:12 UTC, on the circuit and benches of commit ad927ae. The trim runs were added with the trim bench to the sweep and took 16 minutes, from 06:26 to 06:41 UTC, through make's own targets (`make build/sweeps/mismatch/trim.CORNER.rc SAMPLES=30 SWEEP_JOBS=2`) while main moved from commit 95996b3 to 14ba800. None of those commits changes a circuit: the sheets were redrawn in them, and their netlists equal the generated ones device for device, and the trim runs read the netlists that make had built before. The record itself was written by sweeps/records.py at 06:41 UTC. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 offset at tt

Each sample of offset at tt is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | -5.194 | op by transient fallback |
| 2 | 2 | -10.88 | op by transient fallback |
| 3 | 3 | 3.501 | ran |
| 4 | 4 | 9.933 | ran |
| 5 | 5 | 3.334 | ran |
| 6 | 6 | 6.072 | ran |
| 7 | 7 | -13.67 | ran |
| 8 | 8 | 1.988 | op by transient fallback |
| 9 | 9 | -3.061 | ran |
| 10 | 10 | -3.948 | op by transient fallback |
| 11 | 11 | 5.715 | ran |
| 12 | 12 | -3.823 | ran |
| 13 | 13 | -0.9848 | ran |
| 14 | 14 | -9.485 | ran |
| 15 | 15 | 4.902 | ran |
| 16 | 16 | 8.595 | ran |
| 17 | 17 | 5.629 | ran |
| 18 | 18 | -10.02 | ran |
| 19 | 19 | -2.821 | ran |
| 20 | 20 | -2.398 | op by transient fallback |
| 21 | 21 | -14.63 | op by transient fallback |
| 22 | 22 | 3.623 | ran |
| 23 | 23 | 5.83 | ran |
| 24 | 24 | -8.159 | ran |
| 25 | 25 | 0.3637 | ran |
| 26 | 26 | 4.315 | ran |
| 27 | 27 | -6.071 | ran |
| 28 | 28 | -2.655 | ran |
| 29 | 29 | 3.13 | ran |
| 30 | 30 | -5.59 | op by transient fallback |

signoff judged: offset_untrimmed: measured on the schematic, 6.666745 mV (no limit) at tt, sigma of 30 samples.

## 2 cal_pos at tt

Each sample of cal_pos at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.2187 | 89 | 1 | ran |
| 1 | 1 | 0.5085 | 80 | 1 | ran |
| 2 | 2 | 0.1853 | 71 | 1 | ran |
| 3 | 3 | 0.4474 | 95 | 1 | ran |
| 4 | 4 | 0.3413 | 106 | 1 | ran |
| 5 | 5 | 0.581 | 96 | 1 | ran |
| 6 | 6 | 0.3032 | 101 | 1 | ran |
| 7 | 7 | 0.2897 | 66 | 1 | ran |
| 8 | 8 | 0.4998 | 93 | 1 | ran |
| 9 | 9 | 0.7426 | 85 | 1 | ran |
| 10 | 10 | 0.461 | 83 | 1 | ran |
| 11 | 11 | 0.2226 | 97 | 1 | ran |
| 12 | 12 | 0.5438 | 81 | 1 | ran |
| 13 | 13 | 0.0461 | 86 | 1 | ran |
| 14 | 14 | 0.5468 | 73 | 1 | ran |
| 15 | 15 | -0.0023 | 98 | 1 | ran |
| 16 | 16 | 0.326 | 103 | 1 | ran |
| 17 | 17 | 0.1615 | 101 | 1 | ran |
| 18 | 18 | 0.4254 | 71 | 1 | ran |
| 19 | 19 | 0.2808 | 84 | 1 | ran |
| 20 | 20 | 0.5023 | 85 | 1 | ran |
| 21 | 21 | 0.3926 | 64 | 1 | ran |
| 22 | 22 | 0.3454 | 96 | 1 | ran |
| 23 | 23 | 0.5255 | 98 | 1 | ran |
| 24 | 24 | 0.1395 | 75 | 1 | ran |
| 25 | 25 | 0.5133 | 89 | 1 | ran |
| 26 | 26 | 0.2761 | 98 | 1 | ran |
| 27 | 27 | 0.3211 | 77 | 1 | ran |
| 28 | 28 | 0.3265 | 83 | 1 | ran |
| 29 | 29 | 0.437 | 94 | 1 | ran |
| 30 | 30 | 0.0633 | 80 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.2187 mV (at least -1, at most 1) at tt; offset_cal_pos_mismatch: met on the schematic, 0.7426 mV (at least -1, at most 1) at tt sample 9; 30 values from -0.0023 to 0.7426.

## 3 cal_neg at tt

Each sample of cal_neg at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.4039 | 37 | 1 | ran |
| 1 | 1 | 0.2636 | 28 | 1 | ran |
| 2 | 2 | 0.1351 | 20 | 1 | ran |
| 3 | 3 | 0.3448 | 45 | 1 | ran |
| 4 | 4 | 0.4491 | 53 | 1 | ran |
| 5 | 5 | 0.5557 | 43 | 1 | ran |
| 6 | 6 | 0.079 | 47 | 1 | ran |
| 7 | 7 | 0.5473 | 10 | 1 | ran |
| 8 | 8 | 0.3799 | 42 | 1 | ran |
| 9 | 9 | 0.2292 | 30 | 1 | ran |
| 10 | 10 | 0.1154 | 30 | 1 | ran |
| 11 | 11 | 0.4899 | 49 | 1 | ran |
| 12 | 12 | 1.09 | 31 | 1 | ran |
| 13 | 13 | 0.3469 | 39 | 1 | ran |
| 14 | 14 | 0.5509 | 18 | 1 | ran |
| 15 | 15 | 0.3423 | 47 | 1 | ran |
| 16 | 16 | 0.3405 | 52 | 1 | ran |
| 17 | 17 | 0.4308 | 46 | 1 | ran |
| 18 | 18 | 0.3081 | 24 | 1 | ran |
| 19 | 19 | 0.1229 | 34 | 1 | ran |
| 20 | 20 | 0.2187 | 35 | 1 | ran |
| 21 | 21 | 0.2407 | 7 | 1 | ran |
| 22 | 22 | 0.1369 | 45 | 1 | ran |
| 23 | 23 | 0.1483 | 49 | 1 | ran |
| 24 | 24 | 0.4068 | 24 | 1 | ran |
| 25 | 25 | 0.1272 | 37 | 1 | ran |
| 26 | 26 | 0.2603 | 45 | 1 | ran |
| 27 | 27 | 0.1234 | 29 | 1 | ran |
| 28 | 28 | 0.6119 | 34 | 1 | ran |
| 29 | 29 | 0.1354 | 43 | 1 | ran |
| 30 | 30 | 0.1721 | 27 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.4039 mV (at least -1, at most 1) at tt; offset_cal_neg_mismatch: MISSED (missed on the schematic), 1.0899 mV (at least -1, at most 1) at tt sample 12; 30 values from 0.079 to 1.0899, 1 outside.

## 4 trim at tt

Each sample of trim at tt is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 38.92 | 0.6157 | 0.969 | 0.9219 | 0.9737 | ran |
| 1 | 1 | 36.83 | 0.5988 | 1.228 | 1.149 | 1.322 | ran |
| 2 | 2 | 38.17 | 0.6317 | 1.344 | 1.237 | 1.494 | ran |
| 3 | 3 | 38.42 | 0.6312 | 1.115 | 1.974 | 1.063 | ran |
| 4 | 4 | 37.81 | 0.6189 | 1.946 | -0.2463 | 1.812 | ran |
| 5 | 5 | 36.89 | 0.6033 | -0.1716 | 0.6055 | -0.1618 | ran |
| 6 | 6 | 36.98 | 0.5909 | 0.6305 | -0.3237 | 0.6114 | ran |
| 7 | 7 | 34.67 | 0.581 | 0.5033 | 2.169 | 0.5814 | ran |
| 8 | 8 | 36.92 | 0.6121 | 0.6394 | 2.059 | 0.6007 | ran |
| 9 | 9 | 35.34 | 0.5585 | 0.6378 | 1.721 | 0.6497 | ran |
| 10 | 10 | 37.16 | 0.5877 | 0.6805 | 1.449 | 0.6896 | ran |
| 11 | 11 | 41.72 | 0.6784 | 0.2789 | 1.392 | 0.2687 | ran |
| 12 | 12 | 40.82 | 0.6678 | 2.604 | -1.287 | 2.73 | ran |
| 13 | 13 | 44.36 | 0.7021 | 1.997 | 1.199 | 2.049 | ran |
| 14 | 14 | 35.74 | 0.5844 | 0.565 | 0.3025 | 0.6069 | ran |
| 15 | 15 | 38.8 | 0.6425 | -0.06771 | 0.8386 | -0.06273 | ran |
| 16 | 16 | 38.67 | 0.6406 | 0.8822 | -0.2499 | 0.8052 | ran |
| 17 | 17 | 35.75 | 0.5857 | 0.4407 | -0.06557 | 0.4103 | ran |
| 18 | 18 | 40.95 | 0.6836 | 0.2702 | 2.063 | 0.3081 | ran |
| 19 | 19 | 40.55 | 0.6499 | 2.243 | 1.152 | 2.352 | ran |
| 20 | 20 | 40.25 | 0.6375 | 1.604 | 2.203 | 1.673 | ran |
| 21 | 21 | 33.65 | 0.5555 | -0.5436 | 1.814 | -0.6086 | ran |
| 22 | 22 | 38 | 0.6219 | 0.1799 | 1.564 | 0.1716 | ran |
| 23 | 23 | 39.43 | 0.6539 | 0.09573 | 0.4757 | 0.08808 | ran |
| 24 | 24 | 38.61 | 0.6329 | 1.37 | 1.251 | 1.498 | ran |
| 25 | 25 | 37.83 | 0.6083 | 0.1639 | -1.125 | 0.1674 | ran |
| 26 | 26 | 37.46 | 0.6066 | -0.2385 | 0.3655 | -0.2283 | ran |
| 27 | 27 | 42.2 | 0.679 | -0.3652 | 0.1736 | -0.3801 | ran |
| 28 | 28 | 42.64 | 0.6787 | 0.6676 | -0.833 | 0.6724 | ran |
| 29 | 29 | 39.25 | 0.6279 | 1.334 | -0.03488 | 1.297 | ran |
| 30 | 30 | 37.32 | 0.6085 | 0.09318 | 1.064 | 0.1007 | ran |

signoff judged: trim_range: met on the schematic, 38.9184 mV (at least 20) at tt; trim_carry_min: met on the schematic, 0.9218587 LSB (at least 0.5) at tt; trim_carry_max: met on the schematic, 0.9736686 LSB (at most 1.5) at tt.

## 5 offset at ss_cold

Each sample of offset at ss_cold is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | -5.79 | ran |
| 2 | 2 | -12.89 | ran |
| 3 | 3 | 4.513 | ran |
| 4 | 4 | 10.54 | ran |
| 5 | 5 | 4.021 | ran |
| 6 | 6 | 7.001 | ran |
| 7 | 7 | -15.67 | ran |
| 8 | 8 | 1.972 | ran |
| 9 | 9 | -2.567 | op by transient fallback |
| 10 | 10 | -3.325 | op by transient fallback |
| 11 | 11 | 7.447 | op by transient fallback |
| 12 | 12 | -4.468 | ran |
| 13 | 13 | -1.846 | ran |
| 14 | 14 | -9.689 | ran |
| 15 | 15 | 5.514 | ran |
| 16 | 16 | 9.75 | ran |
| 17 | 17 | 5.948 | ran |
| 18 | 18 | -12.54 | op by transient fallback |
| 19 | 19 | -4.218 | ran |
| 20 | 20 | -4.197 | ran |
| 21 | 21 | -16.7 | ran |
| 22 | 22 | 4.098 | ran |
| 23 | 23 | 7.688 | ran |
| 24 | 24 | -10.31 | ran |
| 25 | 25 | 0.778 | ran |
| 26 | 26 | 5.076 | ran |
| 27 | 27 | -6.971 | ran |
| 28 | 28 | -2.995 | op by transient fallback |
| 29 | 29 | 3.528 | ran |
| 30 | 30 | -6.816 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 7.727277 mV (no limit) at ss_cold, sigma of 30 samples.

## 6 cal_pos at ss_cold

Each sample of cal_pos at ss_cold is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.0538 | 93 | 1 | ran |
| 1 | 1 | 0.5695 | 81 | 1 | ran |
| 2 | 2 | 0.1905 | 68 | 1 | ran |
| 3 | 3 | 0.2491 | 101 | 1 | ran |
| 4 | 4 | 0.5207 | 113 | 1 | ran |
| 5 | 5 | 0.0438 | 103 | 1 | ran |
| 6 | 6 | 0.1101 | 109 | 1 | ran |
| 7 | 7 | 0.6026 | 63 | 1 | ran |
| 8 | 8 | 0.3265 | 98 | 1 | ran |
| 9 | 9 | 0.258 | 91 | 1 | ran |
| 10 | 10 | 0.2188 | 88 | 1 | ran |
| 11 | 11 | 0.047 | 104 | 1 | ran |
| 12 | 12 | 0.3447 | 82 | 1 | ran |
| 13 | 13 | 0.5145 | 86 | 1 | ran |
| 14 | 14 | -0.0636 | 75 | 1 | ran |
| 15 | 15 | 0.4548 | 103 | 1 | ran |
| 16 | 16 | 0.3179 | 110 | 1 | ran |
| 17 | 17 | 0.1628 | 108 | 1 | ran |
| 18 | 18 | 0.0743 | 68 | 1 | ran |
| 19 | 19 | 0.2145 | 84 | 1 | ran |
| 20 | 20 | 0.122 | 85 | 1 | ran |
| 21 | 21 | 0.1458 | 61 | 1 | ran |
| 22 | 22 | 0.4791 | 101 | 1 | ran |
| 23 | 23 | 0.3438 | 106 | 1 | ran |
| 24 | 24 | 0.1333 | 72 | 1 | ran |
| 25 | 25 | 0.0806 | 94 | 1 | ran |
| 26 | 26 | 0.2298 | 104 | 1 | ran |
| 27 | 27 | 0.1982 | 77 | 1 | ran |
| 28 | 28 | 0.6899 | 84 | 1 | ran |
| 29 | 29 | 0.1689 | 99 | 1 | ran |
| 30 | 30 | 0.5638 | 79 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.0538 mV (at least -1, at most 1) at ss_cold; offset_cal_pos_mismatch: met on the schematic, 0.6899 mV (at least -1, at most 1) at ss_cold sample 28; 30 values from -0.0636 to 0.6899.

## 7 cal_neg at ss_cold

Each sample of cal_neg at ss_cold is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.1022 | 34 | 1 | ran |
| 1 | 1 | 0.0537 | 21 | 1 | ran |
| 2 | 2 | 0.4107 | 9 | 1 | ran |
| 3 | 3 | 0.1571 | 45 | 1 | ran |
| 4 | 4 | 0.1909 | 53 | 1 | ran |
| 5 | 5 | 0.3268 | 42 | 1 | ran |
| 6 | 6 | 0.2425 | 46 | 1 | ran |
| 7 | 7 | -1.178 | 0 | 1 | ran |
| 8 | 8 | 0.5061 | 39 | 1 | ran |
| 9 | 9 | 0.703 | 25 | 1 | ran |
| 10 | 10 | 0.2362 | 26 | 1 | ran |
| 11 | 11 | 0.2645 | 51 | 1 | ran |
| 12 | 12 | 0.2146 | 27 | 1 | ran |
| 13 | 13 | 0.3274 | 35 | 1 | ran |
| 14 | 14 | 0.2335 | 11 | 1 | ran |
| 15 | 15 | 0.3924 | 46 | 1 | ran |
| 16 | 16 | 0.678 | 52 | 1 | ran |
| 17 | 17 | 0.2776 | 44 | 1 | ran |
| 18 | 18 | 0.0752 | 15 | 1 | ran |
| 19 | 19 | 0.6055 | 28 | 1 | ran |
| 20 | 20 | 0.0853 | 29 | 1 | ran |
| 21 | 21 | -3.321 | 0 | 1 | ran |
| 22 | 22 | 0.5201 | 43 | 1 | ran |
| 23 | 23 | 0.4918 | 50 | 1 | ran |
| 24 | 24 | 0.497 | 14 | 1 | ran |
| 25 | 25 | 0.5353 | 33 | 1 | ran |
| 26 | 26 | 0.2083 | 44 | 1 | ran |
| 27 | 27 | -0.0104 | 24 | 1 | ran |
| 28 | 28 | 0.473 | 30 | 1 | ran |
| 29 | 29 | 0.0393 | 41 | 1 | ran |
| 30 | 30 | 0.3758 | 19 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.1022 mV (at least -1, at most 1) at ss_cold; offset_cal_neg_mismatch: MISSED (missed on the schematic), -3.3206 mV (at least -1, at most 1) at ss_cold sample 21; 30 values from -3.3206 to 0.703, 2 outside.

## 8 trim at ss_cold

Each sample of trim at ss_cold is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 34.24 | 0.5421 | 0.9755 | 0.9214 | 0.9788 | ran |
| 1 | 1 | 31.76 | 0.5241 | 1.265 | 1.203 | 1.397 | ran |
| 2 | 2 | 33.2 | 0.5699 | 1.402 | 1.276 | 1.651 | ran |
| 3 | 3 | 33.68 | 0.5651 | 1.168 | 2.217 | 1.079 | ran |
| 4 | 4 | 32.95 | 0.5479 | 2.21 | -0.5211 | 1.999 | ran |
| 5 | 5 | 31.92 | 0.53 | -0.4327 | 0.4962 | -0.3974 | ran |
| 6 | 6 | 31.95 | 0.5154 | 0.5725 | -0.6301 | 0.5436 | ran |
| 7 | 7 | 29.47 | 0.5113 | 0.4138 | 2.442 | 0.5081 | ran |
| 8 | 8 | 32.16 | 0.5407 | 0.5584 | 2.34 | 0.5147 | ran |
| 9 | 9 | 30.09 | 0.4769 | 0.5544 | 1.91 | 0.563 | ran |
| 10 | 10 | 32.1 | 0.5101 | 0.6068 | 1.596 | 0.6107 | ran |
| 11 | 11 | 37.19 | 0.6217 | 0.1158 | 1.501 | 0.1068 | ran |
| 12 | 12 | 36.39 | 0.6073 | 2.958 | -1.788 | 3.176 | ran |
| 13 | 13 | 40.49 | 0.6492 | 2.217 | 1.225 | 2.322 | ran |
| 14 | 14 | 30.66 | 0.5078 | 0.484 | 0.1412 | 0.5301 | ran |
| 15 | 15 | 34.05 | 0.5753 | -0.3259 | 0.8153 | -0.2923 | ran |
| 16 | 16 | 34.01 | 0.5785 | 0.8784 | -0.5014 | 0.7669 | ran |
| 17 | 17 | 30.64 | 0.5078 | 0.2875 | -0.3135 | 0.2615 | ran |
| 18 | 18 | 36.65 | 0.6468 | 0.1246 | 2.281 | 0.1546 | ran |
| 19 | 19 | 35.81 | 0.5857 | 2.504 | 1.205 | 2.717 | ran |
| 20 | 20 | 35.41 | 0.5722 | 1.718 | 2.49 | 1.861 | ran |
| 21 | 21 | 28.35 | 0.4816 | -0.8576 | 2.043 | -1.011 | ran |
| 22 | 22 | 33.03 | 0.5483 | 0.01149 | 1.738 | 0.01076 | ran |
| 23 | 23 | 34.61 | 0.5944 | -0.1299 | 0.4053 | -0.1131 | ran |
| 24 | 24 | 33.69 | 0.5721 | 1.423 | 1.3 | 1.647 | ran |
| 25 | 25 | 32.98 | 0.5323 | -0.0171 | -1.598 | -0.01747 | ran |
| 26 | 26 | 32.58 | 0.5346 | -0.5405 | 0.2269 | -0.5047 | ran |
| 27 | 27 | 37.78 | 0.6193 | -0.6894 | -0.02503 | -0.7367 | ran |
| 28 | 28 | 38.66 | 0.6201 | 0.5791 | -1.22 | 0.5873 | ran |
| 29 | 29 | 34.55 | 0.5566 | 1.448 | -0.2643 | 1.387 | ran |
| 30 | 30 | 32.3 | 0.5381 | -0.09106 | 1.119 | -0.1018 | ran |

signoff judged: trim_range: met on the schematic, 34.239 mV (at least 20) at ss_cold; trim_carry_min: met on the schematic, 0.9214154 LSB (at least 0.5) at ss_cold; trim_carry_max: met on the schematic, 0.9787848 LSB (at most 1.5) at ss_cold.

## 9 offset at ff_hot

Each sample of offset at ff_hot is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | -5.181 | ran |
| 2 | 2 | -9.724 | ran |
| 3 | 3 | 2.605 | ran |
| 4 | 4 | 8.754 | ran |
| 5 | 5 | 2.174 | ran |
| 6 | 6 | 4.103 | ran |
| 7 | 7 | -12.07 | ran |
| 8 | 8 | 1.046 | ran |
| 9 | 9 | -3.825 | ran |
| 10 | 10 | -4.194 | ran |
| 11 | 11 | 4.936 | ran |
| 12 | 12 | -4.536 | ran |
| 13 | 13 | -1.611 | ran |
| 14 | 14 | -9.573 | ran |
| 15 | 15 | 3.636 | ran |
| 16 | 16 | 6.269 | ran |
| 17 | 17 | 4.251 | ran |
| 18 | 18 | -8.48 | ran |
| 19 | 19 | -2.43 | ran |
| 20 | 20 | -2.358 | ran |
| 21 | 21 | -13.13 | op by transient fallback |
| 22 | 22 | 2.737 | ran |
| 23 | 23 | 3.865 | ran |
| 24 | 24 | -7.571 | ran |
| 25 | 25 | -0.216 | ran |
| 26 | 26 | 2.71 | ran |
| 27 | 27 | -6.249 | ran |
| 28 | 28 | -3.089 | ran |
| 29 | 29 | 1.854 | ran |
| 30 | 30 | -5.206 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 5.730277 mV (no limit) at ff_hot, sigma of 30 samples.

## 10 cal_pos at ff_hot

Each sample of cal_pos at ff_hot is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.569 | 85 | 1 | ran |
| 1 | 1 | 0.6393 | 79 | 1 | ran |
| 2 | 2 | -0.0045 | 72 | 1 | ran |
| 3 | 3 | 0.2203 | 91 | 1 | ran |
| 4 | 4 | 0.8319 | 99 | 1 | ran |
| 5 | 5 | 0.5522 | 90 | 1 | ran |
| 6 | 6 | 0.0324 | 94 | 1 | ran |
| 7 | 7 | 0.56 | 68 | 1 | ran |
| 8 | 8 | 0.1725 | 89 | 1 | ran |
| 9 | 9 | 0.1473 | 82 | 1 | ran |
| 10 | 10 | 0.2663 | 81 | 1 | ran |
| 11 | 11 | 0.5049 | 92 | 1 | ran |
| 12 | 12 | 0.5588 | 79 | 1 | ran |
| 13 | 13 | 0.3858 | 83 | 1 | ran |
| 14 | 14 | 0.5057 | 72 | 1 | ran |
| 15 | 15 | 0.4794 | 91 | 1 | ran |
| 16 | 16 | 0.1646 | 96 | 1 | ran |
| 17 | 17 | 0.3773 | 94 | 1 | ran |
| 18 | 18 | 0.3584 | 73 | 1 | ran |
| 19 | 19 | 0.1191 | 83 | 1 | ran |
| 20 | 20 | 0.3827 | 83 | 1 | ran |
| 21 | 21 | 0.1013 | 67 | 1 | ran |
| 22 | 22 | 0.1992 | 91 | 1 | ran |
| 23 | 23 | 0.79 | 91 | 1 | ran |
| 24 | 24 | 0.0567 | 75 | 1 | ran |
| 25 | 25 | 0.2144 | 86 | 1 | ran |
| 26 | 26 | 0.6357 | 90 | 1 | ran |
| 27 | 27 | 0.0425 | 76 | 1 | ran |
| 28 | 28 | 0.1213 | 81 | 1 | ran |
| 29 | 29 | 0.5385 | 89 | 1 | ran |
| 30 | 30 | 0.1124 | 79 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.569 mV (at least -1, at most 1) at ff_hot; offset_cal_pos_mismatch: met on the schematic, 0.8319 mV (at least -1, at most 1) at ff_hot sample 4; 30 values from -0.0045 to 0.8319.

## 11 cal_neg at ff_hot

Each sample of cal_neg at ff_hot is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.3176 | 39 | 1 | ran |
| 1 | 1 | -0.0129 | 32 | 1 | ran |
| 2 | 2 | 0.1095 | 26 | 1 | ran |
| 3 | 3 | 0.5778 | 45 | 1 | ran |
| 4 | 4 | 0.0813 | 53 | 1 | ran |
| 5 | 5 | 0.0285 | 44 | 1 | ran |
| 6 | 6 | 0.6749 | 45 | 1 | ran |
| 7 | 7 | 0.1356 | 20 | 1 | ran |
| 8 | 8 | 0.1081 | 43 | 1 | ran |
| 9 | 9 | 0.4229 | 33 | 1 | ran |
| 10 | 10 | 0.6582 | 33 | 1 | ran |
| 11 | 11 | 0.5463 | 49 | 1 | ran |
| 12 | 12 | 0.1151 | 33 | 1 | ran |
| 13 | 13 | 0.0497 | 40 | 1 | ran |
| 14 | 14 | 0.1129 | 24 | 1 | ran |
| 15 | 15 | 0.1139 | 47 | 1 | ran |
| 16 | 16 | 0.1423 | 50 | 1 | ran |
| 17 | 17 | 0.3096 | 46 | 1 | ran |
| 18 | 18 | 0.6092 | 29 | 1 | ran |
| 19 | 19 | 0.3116 | 37 | 1 | ran |
| 20 | 20 | 0.2273 | 38 | 1 | ran |
| 21 | 21 | 0.4985 | 16 | 1 | ran |
| 22 | 22 | 0.4815 | 45 | 1 | ran |
| 23 | 23 | 0.6599 | 46 | 1 | ran |
| 24 | 24 | 0.4122 | 29 | 1 | ran |
| 25 | 25 | 0.1179 | 39 | 1 | ran |
| 26 | 26 | 0.536 | 44 | 1 | ran |
| 27 | 27 | 0.2529 | 33 | 1 | ran |
| 28 | 28 | 0.577 | 36 | 1 | ran |
| 29 | 29 | 0.2557 | 43 | 1 | ran |
| 30 | 30 | 0.4497 | 32 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.3176 mV (at least -1, at most 1) at ff_hot; offset_cal_neg_mismatch: met on the schematic, 0.6749 mV (at least -1, at most 1) at ff_hot sample 6; 30 values from -0.0129 to 0.6749.

## 12 trim at ff_hot

Each sample of trim at ff_hot is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 43.12 | 0.6801 | 0.9641 | 0.9267 | 0.9742 | ran |
| 1 | 1 | 41.36 | 0.6659 | 1.193 | 1.112 | 1.263 | ran |
| 2 | 2 | 42.63 | 0.6909 | 1.287 | 1.201 | 1.38 | ran |
| 3 | 3 | 42.64 | 0.6904 | 1.077 | 1.787 | 1.051 | ran |
| 4 | 4 | 42.28 | 0.681 | 1.74 | -0.02775 | 1.669 | ran |
| 5 | 5 | 41.47 | 0.6683 | 0.03591 | 0.6865 | 0.03471 | ran |
| 6 | 6 | 41.59 | 0.6564 | 0.6787 | -0.0844 | 0.6749 | ran |
| 7 | 7 | 39.65 | 0.648 | 0.5821 | 1.951 | 0.6421 | ran |
| 8 | 8 | 41.37 | 0.6741 | 0.6995 | 1.85 | 0.6747 | ran |
| 9 | 9 | 40.11 | 0.6321 | 0.7011 | 1.579 | 0.7168 | ran |
| 10 | 10 | 41.55 | 0.6565 | 0.7382 | 1.345 | 0.7486 | ran |
| 11 | 11 | 45.43 | 0.7297 | 0.4073 | 1.309 | 0.4004 | ran |
| 12 | 12 | 44.42 | 0.7214 | 2.3 | -0.8859 | 2.4 | ran |
| 13 | 13 | 47.24 | 0.7479 | 1.803 | 1.175 | 1.852 | ran |
| 14 | 14 | 40.38 | 0.6535 | 0.634 | 0.4285 | 0.6709 | ran |
| 15 | 15 | 43.17 | 0.7009 | 0.132 | 0.8609 | 0.1265 | ran |
| 16 | 16 | 43.04 | 0.6948 | 0.8832 | -0.0426 | 0.8437 | ran |
| 17 | 17 | 40.54 | 0.6536 | 0.5508 | 0.1278 | 0.5286 | ran |
| 18 | 18 | 44.74 | 0.7264 | 0.3947 | 1.871 | 0.4289 | ran |
| 19 | 19 | 44.5 | 0.7073 | 2.015 | 1.115 | 2.083 | ran |
| 20 | 20 | 44.18 | 0.6969 | 1.493 | 1.978 | 1.542 | ran |
| 21 | 21 | 38.7 | 0.6264 | -0.28 | 1.642 | -0.3019 | ran |
| 22 | 22 | 42.52 | 0.6866 | 0.3165 | 1.439 | 0.3086 | ran |
| 23 | 23 | 43.76 | 0.7083 | 0.2663 | 0.5434 | 0.2555 | ran |
| 24 | 24 | 42.82 | 0.691 | 1.309 | 1.208 | 1.393 | ran |
| 25 | 25 | 42.1 | 0.675 | 0.3087 | -0.7513 | 0.3157 | ran |
| 26 | 26 | 41.93 | 0.6694 | -0.005976 | 0.476 | -0.005976 | ran |
| 27 | 27 | 45.71 | 0.731 | -0.1072 | 0.3291 | -0.1108 | ran |
| 28 | 28 | 45.89 | 0.73 | 0.7317 | -0.5191 | 0.7393 | ran |
| 29 | 29 | 43.55 | 0.6897 | 1.247 | 0.1472 | 1.236 | ran |
| 30 | 30 | 41.81 | 0.6734 | 0.2465 | 1.029 | 0.2609 | ran |

signoff judged: trim_range: met on the schematic, 43.1158 mV (at least 20) at ff_hot; trim_carry_min: met on the schematic, 0.9267272 LSB (at least 0.5) at ff_hot; trim_carry_max: met on the schematic, 0.9742177 LSB (at most 1.5) at ff_hot.

## 13 Untrimmed sigma

The sigma of vos_mv that signoff printed for the row offset_untrimmed at each corner is listed below.

| corner | sigma (mV) | samples |
|---|---|---|
| tt | 6.666745 | 30 |
| ss_cold | 7.727277 | 30 |
| ff_hot | 5.730277 | 30 |

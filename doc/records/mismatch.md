# twiller mismatch record

The offset bench and the two calibration benches were run over 30 fixed-seed mismatch samples at each corner by `signoff sim signoff/twiller.toml BENCH --samples N`. Sample n runs with seed n. vos_mv is the offset before trim at code 64, and error_mv the offset 150 us after enable with the final code of the search.

The record was made by `make mismatch SAMPLES=30 MISMATCH_CORNERS='tt ss_cold ff_hot'` on 2026-12-25. Its runs took 97 minutes, from 03:35 to 05:12 UTC, on the circuit and benches of commit ad927ae of branch main; the later commits up to e880e94 change only documents, records, the crossings settings and the planted circuit fault. The make run was stopped after its first three sims to free cores, and the other six sims were started by hand with the same command lines through make's own targets. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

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

## 4 offset at ss_cold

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

## 5 cal_pos at ss_cold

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

## 6 cal_neg at ss_cold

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

## 7 offset at ff_hot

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

## 8 cal_pos at ff_hot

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

## 9 cal_neg at ff_hot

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

## 10 Untrimmed sigma

The sigma of vos_mv that signoff printed for the row offset_untrimmed at each corner is listed below.

| corner | sigma (mV) | samples |
|---|---|---|
| tt | 6.666745 | 30 |
| ss_cold | 7.727277 | 30 |
| ff_hot | 5.730277 | 30 |

# twiller mismatch record

The offset bench, the two calibration benches and the trim bench were run over 30 fixed-seed mismatch samples at each corner by `signoff sim signoff/twiller.toml BENCH --samples N`. Sample n runs with seed n. vos_mv is the offset before trim at code 64, and error_mv the offset 150 us after enable with the final code of the search. range_mv and lsb_mv are the trim range and code step, and carry_N_lsb the output step from code N to N + 1 in LSB.

The record was made by `make mismatch SAMPLES=30 MISMATCH_CORNERS='tt ss_cold ff_hot'` on 2026-12-26 at 00:15 UTC from commit 50a7efd58eaa of branch main of the project. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 offset at tt

Each sample of offset at tt is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | 1.084 | ran |
| 2 | 2 | 0.2661 | ran |
| 3 | 3 | -3.343 | ran |
| 4 | 4 | -3.021 | ran |
| 5 | 5 | -2.012 | ran |
| 6 | 6 | 1.798 | ran |
| 7 | 7 | 2.844 | ran |
| 8 | 8 | 2.201 | ran |
| 9 | 9 | -0.119 | ran |
| 10 | 10 | -0.0861 | ran |
| 11 | 11 | 0.6641 | ran |
| 12 | 12 | -0.4978 | ran |
| 13 | 13 | -0.7001 | ran |
| 14 | 14 | -0.4727 | ran |
| 15 | 15 | -4.045 | ran |
| 16 | 16 | 1.803 | ran |
| 17 | 17 | -6.129 | ran |
| 18 | 18 | 0.7498 | ran |
| 19 | 19 | 0.9625 | ran |
| 20 | 20 | 1.238 | ran |
| 21 | 21 | 4.529 | ran |
| 22 | 22 | -2.141 | ran |
| 23 | 23 | 1.219 | ran |
| 24 | 24 | -0.6036 | ran |
| 25 | 25 | 2.856 | ran |
| 26 | 26 | 1.389 | ran |
| 27 | 27 | 1.651 | ran |
| 28 | 28 | -3.446 | ran |
| 29 | 29 | -5.165 | ran |
| 30 | 30 | -1.075 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 2.497673 mV (no limit) at tt, sigma of 30 samples.

## 2 cal_pos at tt

Each sample of cal_pos at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.1144 | 95 | 1 | ran |
| 1 | 1 | 0.4206 | 97 | 1 | ran |
| 2 | 2 | 0.1303 | 95 | 1 | ran |
| 3 | 3 | 0.2637 | 88 | 1 | ran |
| 4 | 4 | 0.2241 | 88 | 1 | ran |
| 5 | 5 | 0.196 | 91 | 1 | ran |
| 6 | 6 | 0.2667 | 98 | 1 | ran |
| 7 | 7 | 0.3317 | 101 | 1 | ran |
| 8 | 8 | 0.2759 | 101 | 1 | ran |
| 9 | 9 | 0.4244 | 95 | 1 | ran |
| 10 | 10 | 0.2867 | 95 | 1 | ran |
| 11 | 11 | 0.287 | 96 | 1 | ran |
| 12 | 12 | 0.1195 | 94 | 1 | ran |
| 13 | 13 | 0.1047 | 95 | 1 | ran |
| 14 | 14 | 0.2872 | 92 | 1 | ran |
| 15 | 15 | 0.2378 | 86 | 1 | ran |
| 16 | 16 | 0.3758 | 99 | 1 | ran |
| 17 | 17 | 0.4054 | 82 | 1 | ran |
| 18 | 18 | 0.0935 | 96 | 1 | ran |
| 19 | 19 | 0.1154 | 96 | 1 | ran |
| 20 | 20 | 0.0885 | 99 | 1 | ran |
| 21 | 21 | 0.1459 | 105 | 1 | ran |
| 22 | 22 | 0.0847 | 90 | 1 | ran |
| 23 | 23 | 0.1309 | 98 | 1 | ran |
| 24 | 24 | 0.283 | 93 | 1 | ran |
| 25 | 25 | 0.1512 | 100 | 1 | ran |
| 26 | 26 | 0.2884 | 99 | 1 | ran |
| 27 | 27 | 0.1257 | 98 | 1 | ran |
| 28 | 28 | 0.1333 | 88 | 1 | ran |
| 29 | 29 | 0.3859 | 84 | 1 | ran |
| 30 | 30 | 0.2205 | 93 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.1144 mV (at least -1, at most 1) at tt; offset_cal_pos_mismatch: met on the schematic, 0.4244 mV (at least -1, at most 1) at tt sample 9; 30 values from 0.0847 to 0.4244; recovery_pp_pos: met on the schematic, 0.005914863 mV (at most 1) at tt.

## 3 cal_neg at tt

Each sample of cal_neg at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.3494 | 31 | 1 | ran |
| 1 | 1 | 0.3808 | 34 | 1 | ran |
| 2 | 2 | 0.4559 | 33 | 1 | ran |
| 3 | 3 | 0.152 | 25 | 1 | ran |
| 4 | 4 | 0.5375 | 26 | 1 | ran |
| 5 | 5 | 0.0017 | 28 | 1 | ran |
| 6 | 6 | 0.1292 | 37 | 1 | ran |
| 7 | 7 | 0.2733 | 38 | 1 | ran |
| 8 | 8 | 0.0171 | 36 | 1 | ran |
| 9 | 9 | 0.2695 | 31 | 1 | ran |
| 10 | 10 | 0.0824 | 32 | 1 | ran |
| 11 | 11 | 0.09 | 34 | 1 | ran |
| 12 | 12 | 0.3285 | 31 | 1 | ran |
| 13 | 13 | 0.3488 | 29 | 1 | ran |
| 14 | 14 | 0.429 | 33 | 1 | ran |
| 15 | 15 | 0.4729 | 24 | 1 | ran |
| 16 | 16 | 0.3485 | 35 | 1 | ran |
| 17 | 17 | 0.4341 | 18 | 1 | ran |
| 18 | 18 | 0.0668 | 35 | 1 | ran |
| 19 | 19 | 0.5265 | 35 | 1 | ran |
| 20 | 20 | 0.1121 | 34 | 1 | ran |
| 21 | 21 | 0.0023 | 42 | 1 | ran |
| 22 | 22 | 0.4307 | 28 | 1 | ran |
| 23 | 23 | 0.4408 | 34 | 1 | ran |
| 24 | 24 | 0.4189 | 31 | 1 | ran |
| 25 | 25 | 0.2159 | 39 | 1 | ran |
| 26 | 26 | 0.211 | 34 | 1 | ran |
| 27 | 27 | 0.3611 | 36 | 1 | ran |
| 28 | 28 | 0.1731 | 25 | 1 | ran |
| 29 | 29 | 0.0171 | 21 | 1 | ran |
| 30 | 30 | 0.0832 | 30 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.3494 mV (at least -1, at most 1) at tt; offset_cal_neg_mismatch: met on the schematic, 0.5375 mV (at least -1, at most 1) at tt sample 4; 30 values from 0.0017 to 0.5375; recovery_pp_neg: met on the schematic, 0.1199146 mV (at most 1) at tt.

## 4 trim at tt

Each sample of trim at tt is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 30.97 | 0.4904 | 0.9833 | 0.9454 | 0.9804 | ran |
| 1 | 1 | 31.1 | 0.4934 | 0.9535 | 1.051 | 0.9474 | ran |
| 2 | 2 | 32.11 | 0.5092 | 0.9747 | 1.011 | 0.9692 | ran |
| 3 | 3 | 31.08 | 0.4942 | 1.072 | 0.8554 | 1.098 | ran |
| 4 | 4 | 32.2 | 0.5101 | 0.8949 | 0.8707 | 0.9098 | ran |
| 5 | 5 | 31.07 | 0.4921 | 0.9413 | 0.9944 | 0.959 | ran |
| 6 | 6 | 31.64 | 0.5105 | 0.9717 | 1.014 | 0.9351 | ran |
| 7 | 7 | 30.69 | 0.4949 | 0.9772 | 0.936 | 0.9411 | ran |
| 8 | 8 | 29.7 | 0.474 | 0.9559 | 0.8567 | 0.9369 | ran |
| 9 | 9 | 30.68 | 0.4834 | 1.028 | 1.027 | 1.036 | ran |
| 10 | 10 | 30.82 | 0.4912 | 0.9444 | 0.8475 | 0.9281 | ran |
| 11 | 11 | 31.45 | 0.4999 | 1.076 | 0.9807 | 1.065 | ran |
| 12 | 12 | 31.51 | 0.4984 | 0.9323 | 0.9562 | 0.9299 | ran |
| 13 | 13 | 29.94 | 0.4741 | 0.9477 | 0.9185 | 0.9439 | ran |
| 14 | 14 | 33.42 | 0.5352 | 0.9288 | 0.8098 | 0.9049 | ran |
| 15 | 15 | 32.03 | 0.5091 | 0.9873 | 0.9121 | 1.011 | ran |
| 16 | 16 | 30.68 | 0.4856 | 0.9766 | 0.9395 | 0.9766 | ran |
| 17 | 17 | 30.44 | 0.4895 | 0.9017 | 0.9959 | 0.9454 | ran |
| 18 | 18 | 32.06 | 0.5124 | 0.9398 | 0.9592 | 0.9205 | ran |
| 19 | 19 | 32.45 | 0.5203 | 0.9301 | 1.041 | 0.9061 | ran |
| 20 | 20 | 30.12 | 0.4789 | 0.8323 | 0.8054 | 0.821 | ran |
| 21 | 21 | 30.53 | 0.4919 | 1.027 | 1.136 | 0.9943 | ran |
| 22 | 22 | 32.16 | 0.5116 | 0.9244 | 0.9123 | 0.9474 | ran |
| 23 | 23 | 30.93 | 0.4916 | 0.9535 | 0.9594 | 0.9453 | ran |
| 24 | 24 | 32.06 | 0.5062 | 0.9977 | 0.9771 | 1.012 | ran |
| 25 | 25 | 31.9 | 0.5156 | 1.045 | 0.8646 | 1.004 | ran |
| 26 | 26 | 29.87 | 0.477 | 1.056 | 0.9172 | 1.036 | ran |
| 27 | 27 | 31.69 | 0.5076 | 1.04 | 1.022 | 1.015 | ran |
| 28 | 28 | 31.24 | 0.4961 | 1.055 | 1.018 | 1.08 | ran |
| 29 | 29 | 30.47 | 0.4914 | 0.9326 | 1.026 | 0.983 | ran |
| 30 | 30 | 31.21 | 0.4919 | 1.048 | 1.102 | 1.057 | ran |

signoff judged: trim_range: met on the schematic, 30.9741 mV (at least 20) at tt; trim_carry_min: met on the schematic, 0.9453538 LSB (at least 0.5) at tt; trim_carry_max: met on the schematic, 0.9832821 LSB (at most 1.5) at tt.

## 5 offset at ss_cold

Each sample of offset at ss_cold is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | 1.258 | ran |
| 2 | 2 | 0.5124 | ran |
| 3 | 3 | -3.905 | ran |
| 4 | 4 | -3.438 | ran |
| 5 | 5 | -2.319 | ran |
| 6 | 6 | 2.305 | ran |
| 7 | 7 | 3.572 | ran |
| 8 | 8 | 2.639 | ran |
| 9 | 9 | -0.223 | ran |
| 10 | 10 | 0.2277 | ran |
| 11 | 11 | 0.6505 | ran |
| 12 | 12 | -0.2555 | ran |
| 13 | 13 | -0.7907 | ran |
| 14 | 14 | 0.444 | ran |
| 15 | 15 | -4.439 | ran |
| 16 | 16 | 1.462 | ran |
| 17 | 17 | -6.86 | ran |
| 18 | 18 | 1.055 | ran |
| 19 | 19 | 1.414 | ran |
| 20 | 20 | 1.285 | ran |
| 21 | 21 | 5.254 | ran |
| 22 | 22 | -2.619 | ran |
| 23 | 23 | 1.353 | ran |
| 24 | 24 | -0.8975 | ran |
| 25 | 25 | 3.474 | ran |
| 26 | 26 | 1.786 | ran |
| 27 | 27 | 2.194 | ran |
| 28 | 28 | -4.028 | ran |
| 29 | 29 | -6.314 | ran |
| 30 | 30 | -1.329 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 2.924438 mV (no limit) at ss_cold, sigma of 30 samples.

## 6 cal_pos at ss_cold

Each sample of cal_pos at ss_cold is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.1922 | 100 | 1 | ran |
| 1 | 1 | 0.2662 | 103 | 1 | ran |
| 2 | 2 | 0.2229 | 100 | 1 | ran |
| 3 | 3 | 0.4353 | 90 | 1 | ran |
| 4 | 4 | 0.4737 | 90 | 1 | ran |
| 5 | 5 | 0.4104 | 94 | 1 | ran |
| 6 | 6 | 0.4026 | 104 | 1 | ran |
| 7 | 7 | 0.2097 | 109 | 1 | ran |
| 8 | 8 | 0.1135 | 109 | 1 | ran |
| 9 | 9 | 0.3386 | 100 | 1 | ran |
| 10 | 10 | 0.21 | 101 | 1 | ran |
| 11 | 11 | 0.2627 | 101 | 1 | ran |
| 12 | 12 | 0.2747 | 99 | 1 | ran |
| 13 | 13 | 0.1962 | 100 | 1 | ran |
| 14 | 14 | 0.2469 | 98 | 1 | ran |
| 15 | 15 | 0.3771 | 88 | 1 | ran |
| 16 | 16 | 0.3396 | 104 | 1 | ran |
| 17 | 17 | 0.0373 | 84 | 1 | ran |
| 18 | 18 | 0.2996 | 101 | 1 | ran |
| 19 | 19 | 0.4092 | 101 | 1 | ran |
| 20 | 20 | 0.0846 | 105 | 1 | ran |
| 21 | 21 | 0.3405 | 113 | 1 | ran |
| 22 | 22 | 0.353 | 92 | 1 | ran |
| 23 | 23 | 0.4784 | 103 | 1 | ran |
| 24 | 24 | 0.1237 | 97 | 1 | ran |
| 25 | 25 | 0.0525 | 107 | 1 | ran |
| 26 | 26 | 0.3211 | 106 | 1 | ran |
| 27 | 27 | 0.3201 | 104 | 1 | ran |
| 28 | 28 | 0.2698 | 90 | 1 | ran |
| 29 | 29 | 0.1112 | 85 | 1 | ran |
| 30 | 30 | 0.1958 | 97 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.1922 mV (at least -1, at most 1) at ss_cold; offset_cal_pos_mismatch: met on the schematic, 0.4784 mV (at least -1, at most 1) at ss_cold sample 23; 30 values from 0.0373 to 0.4784; recovery_pp_pos: met on the schematic, 0.02282141 mV (at most 1) at ss_cold.

## 7 cal_neg at ss_cold

Each sample of cal_neg at ss_cold is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.2816 | 26 | 1 | ran |
| 1 | 1 | 0.2129 | 30 | 1 | ran |
| 2 | 2 | 0.4398 | 29 | 1 | ran |
| 3 | 3 | 0.3191 | 17 | 1 | ran |
| 4 | 4 | 0.2596 | 20 | 1 | ran |
| 5 | 5 | 0.1815 | 21 | 1 | ran |
| 6 | 6 | 0.2545 | 34 | 1 | ran |
| 7 | 7 | 0.1691 | 36 | 1 | ran |
| 8 | 8 | 0.1178 | 32 | 1 | ran |
| 9 | 9 | 0.3505 | 25 | 1 | ran |
| 10 | 10 | -0.0606 | 28 | 1 | ran |
| 11 | 11 | 0.2713 | 29 | 1 | ran |
| 12 | 12 | 0.0805 | 27 | 1 | ran |
| 13 | 13 | 0.224 | 23 | 1 | ran |
| 14 | 14 | -0.0104 | 32 | 1 | ran |
| 15 | 15 | 0.0791 | 18 | 1 | ran |
| 16 | 16 | 0.0634 | 30 | 1 | ran |
| 17 | 17 | 0.2647 | 9 | 1 | ran |
| 18 | 18 | 0.2568 | 31 | 1 | ran |
| 19 | 19 | 0.0797 | 33 | 1 | ran |
| 20 | 20 | 0.0311 | 29 | 1 | ran |
| 21 | 21 | 0.1181 | 40 | 1 | ran |
| 22 | 22 | 0.2109 | 22 | 1 | ran |
| 23 | 23 | 0.2071 | 30 | 1 | ran |
| 24 | 24 | 0.0895 | 26 | 1 | ran |
| 25 | 25 | 0.1565 | 37 | 1 | ran |
| 26 | 26 | 0.2054 | 30 | 1 | ran |
| 27 | 27 | -0.0317 | 34 | 1 | ran |
| 28 | 28 | 0.3278 | 17 | 1 | ran |
| 29 | 29 | 0.0034 | 11 | 1 | ran |
| 30 | 30 | 0.0251 | 24 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.2816 mV (at least -1, at most 1) at ss_cold; offset_cal_neg_mismatch: met on the schematic, 0.4398 mV (at least -1, at most 1) at ss_cold sample 2; 30 values from -0.0606 to 0.4398; recovery_pp_neg: met on the schematic, 0.1300204 mV (at most 1) at ss_cold.

## 8 trim at ss_cold

Each sample of trim at ss_cold is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 26.6 | 0.4214 | 0.9872 | 0.945 | 0.9813 | ran |
| 1 | 1 | 26.73 | 0.4249 | 0.9515 | 1.078 | 0.9405 | ran |
| 2 | 2 | 27.88 | 0.443 | 0.9785 | 1.027 | 0.9669 | op by transient fallback |
| 3 | 3 | 26.62 | 0.4265 | 1.095 | 0.8318 | 1.134 | ran |
| 4 | 4 | 27.89 | 0.4447 | 0.8748 | 0.8516 | 0.8968 | ran |
| 5 | 5 | 26.63 | 0.4239 | 0.9326 | 1.004 | 0.9576 | op by transient fallback |
| 6 | 6 | 27.37 | 0.4456 | 0.9768 | 1.031 | 0.9223 | ran |
| 7 | 7 | 26.27 | 0.4278 | 0.9845 | 0.9324 | 0.9289 | ran |
| 8 | 8 | 25.11 | 0.4026 | 0.9565 | 0.8346 | 0.9272 | ran |
| 9 | 9 | 26.19 | 0.4134 | 1.043 | 1.048 | 1.054 | ran |
| 10 | 10 | 26.44 | 0.423 | 0.9402 | 0.8218 | 0.9154 | ran |
| 11 | 11 | 27.17 | 0.4324 | 1.103 | 0.9903 | 1.088 | ran |
| 12 | 12 | 27.17 | 0.4304 | 0.9263 | 0.96 | 0.9189 | ran |
| 13 | 13 | 25.43 | 0.4026 | 0.9417 | 0.9124 | 0.9365 | op by transient fallback |
| 14 | 14 | 29.35 | 0.4752 | 0.9249 | 0.7738 | 0.882 | ran |
| 15 | 15 | 27.72 | 0.4436 | 0.9886 | 0.9031 | 1.024 | op by transient fallback |
| 16 | 16 | 26.34 | 0.4159 | 0.9773 | 0.9383 | 0.9811 | ran |
| 17 | 17 | 25.92 | 0.4218 | 0.8821 | 1.008 | 0.9435 | ran |
| 18 | 18 | 27.85 | 0.4472 | 0.9355 | 0.9624 | 0.9065 | ran |
| 19 | 19 | 28.28 | 0.4566 | 0.9229 | 1.065 | 0.8861 | ran |
| 20 | 20 | 25.64 | 0.4082 | 0.7977 | 0.7712 | 0.7828 | op by transient fallback |
| 21 | 21 | 26.08 | 0.4242 | 1.048 | 1.184 | 0.9957 | ran |
| 22 | 22 | 27.86 | 0.4467 | 0.9109 | 0.9031 | 0.9445 | ran |
| 23 | 23 | 26.56 | 0.4229 | 0.9512 | 0.9637 | 0.9391 | ran |
| 24 | 24 | 27.74 | 0.4396 | 1.004 | 0.9851 | 1.025 | ran |
| 25 | 25 | 27.63 | 0.4512 | 1.069 | 0.8459 | 1.007 | ran |
| 26 | 26 | 25.32 | 0.4062 | 1.081 | 0.9119 | 1.05 | ran |
| 27 | 27 | 27.38 | 0.4418 | 1.063 | 1.041 | 1.021 | ran |
| 28 | 28 | 26.8 | 0.4288 | 1.073 | 1.035 | 1.113 | ran |
| 29 | 29 | 25.93 | 0.4247 | 0.9174 | 1.047 | 0.9923 | ran |
| 30 | 30 | 26.83 | 0.4233 | 1.068 | 1.143 | 1.082 | ran |

signoff judged: trim_range: met on the schematic, 26.6028 mV (at least 20) at ss_cold; trim_carry_min: met on the schematic, 0.9449825 LSB (at least 0.5) at ss_cold; trim_carry_max: met on the schematic, 0.9872243 LSB (at most 1.5) at ss_cold.

## 9 offset at ff_hot

Each sample of offset at ff_hot is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | 0.9583 | ran |
| 2 | 2 | 0.2038 | ran |
| 3 | 3 | -3.06 | ran |
| 4 | 4 | -2.917 | ran |
| 5 | 5 | -1.785 | ran |
| 6 | 6 | 1.286 | ran |
| 7 | 7 | 2.223 | ran |
| 8 | 8 | 1.918 | ran |
| 9 | 9 | 0.035 | ran |
| 10 | 10 | -0.3678 | ran |
| 11 | 11 | 0.6105 | ran |
| 12 | 12 | -0.6104 | ran |
| 13 | 13 | -0.7134 | ran |
| 14 | 14 | -0.9712 | ran |
| 15 | 15 | -3.797 | ran |
| 16 | 16 | 1.973 | ran |
| 17 | 17 | -5.644 | ran |
| 18 | 18 | 0.4156 | ran |
| 19 | 19 | 0.5748 | ran |
| 20 | 20 | 1.128 | ran |
| 21 | 21 | 4.129 | ran |
| 22 | 22 | -1.861 | ran |
| 23 | 23 | 1.059 | ran |
| 24 | 24 | -0.4526 | ran |
| 25 | 25 | 2.314 | ran |
| 26 | 26 | 0.9978 | ran |
| 27 | 27 | 1.218 | ran |
| 28 | 28 | -3.148 | ran |
| 29 | 29 | -4.542 | ran |
| 30 | 30 | -0.97 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 2.232375 mV (no limit) at ff_hot, sigma of 30 samples.

## 10 cal_pos at ff_hot

Each sample of cal_pos at ff_hot is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.0961 | 90 | 1 | ran |
| 1 | 1 | 0.1908 | 92 | 1 | ran |
| 2 | 2 | 0.2724 | 90 | 1 | ran |
| 3 | 3 | 0.147 | 85 | 1 | ran |
| 4 | 4 | 0.5728 | 84 | 1 | ran |
| 5 | 5 | 0.2898 | 87 | 1 | ran |
| 6 | 6 | 0.2457 | 92 | 1 | ran |
| 7 | 7 | 0.378 | 94 | 1 | ran |
| 8 | 8 | 0.4569 | 94 | 1 | ran |
| 9 | 9 | 0.0518 | 91 | 1 | ran |
| 10 | 10 | 0.0903 | 90 | 1 | ran |
| 11 | 11 | 0.3065 | 91 | 1 | ran |
| 12 | 12 | 0.201 | 89 | 1 | ran |
| 13 | 13 | 0.0251 | 90 | 1 | ran |
| 14 | 14 | 0.4204 | 87 | 1 | ran |
| 15 | 15 | 0.3124 | 83 | 1 | ran |
| 16 | 16 | 0.2361 | 94 | 1 | ran |
| 17 | 17 | 0.4271 | 80 | 1 | ran |
| 18 | 18 | 0.4272 | 90 | 1 | ran |
| 19 | 19 | 0.4527 | 90 | 1 | ran |
| 20 | 20 | 0.0782 | 93 | 1 | ran |
| 21 | 21 | 0.0723 | 98 | 1 | ran |
| 22 | 22 | 0.4371 | 86 | 1 | ran |
| 23 | 23 | 0.3419 | 92 | 1 | ran |
| 24 | 24 | 0.2042 | 89 | 1 | ran |
| 25 | 25 | -0.0236 | 94 | 1 | ran |
| 26 | 26 | 0.0818 | 93 | 1 | ran |
| 27 | 27 | 0.1928 | 92 | 1 | ran |
| 28 | 28 | 0.0278 | 85 | 1 | ran |
| 29 | 29 | 0.387 | 82 | 1 | ran |
| 30 | 30 | 0.0118 | 89 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.0961 mV (at least -1, at most 1) at ff_hot; offset_cal_pos_mismatch: met on the schematic, 0.5728 mV (at least -1, at most 1) at ff_hot sample 4; 30 values from -0.0236 to 0.5728; recovery_pp_pos: met on the schematic, 0.0145939 mV (at most 1) at ff_hot.

## 11 cal_neg at ff_hot

Each sample of cal_neg at ff_hot is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.3775 | 36 | 1 | ran |
| 1 | 1 | 0.0522 | 39 | 1 | ran |
| 2 | 2 | 0.1803 | 38 | 1 | ran |
| 3 | 3 | 0.496 | 31 | 1 | ran |
| 4 | 4 | 0.5073 | 32 | 1 | ran |
| 5 | 5 | 0.0788 | 34 | 1 | ran |
| 6 | 6 | 0.1707 | 40 | 1 | ran |
| 7 | 7 | 0.2015 | 41 | 1 | ran |
| 8 | 8 | 0.0724 | 40 | 1 | ran |
| 9 | 9 | 0.0102 | 37 | 1 | ran |
| 10 | 10 | 0.3438 | 36 | 1 | ran |
| 11 | 11 | 0.3931 | 38 | 1 | ran |
| 12 | 12 | 0.3036 | 36 | 1 | ran |
| 13 | 13 | 0.2146 | 35 | 1 | ran |
| 14 | 14 | 0.0933 | 37 | 1 | ran |
| 15 | 15 | 0.1476 | 31 | 1 | ran |
| 16 | 16 | 0.342 | 40 | 1 | ran |
| 17 | 17 | 0.553 | 26 | 1 | ran |
| 18 | 18 | 0.4817 | 38 | 1 | ran |
| 19 | 19 | 0.2381 | 39 | 1 | ran |
| 20 | 20 | 0.4729 | 38 | 1 | ran |
| 21 | 21 | 0.4173 | 44 | 1 | ran |
| 22 | 22 | 0.4038 | 34 | 1 | ran |
| 23 | 23 | 0.1047 | 39 | 1 | ran |
| 24 | 24 | 0.01 | 37 | 1 | ran |
| 25 | 25 | 0.0654 | 42 | 1 | ran |
| 26 | 26 | 0.3045 | 38 | 1 | ran |
| 27 | 27 | 0.0381 | 40 | 1 | ran |
| 28 | 28 | 0.51 | 31 | 1 | ran |
| 29 | 29 | 0.0023 | 29 | 1 | ran |
| 30 | 30 | 0.3559 | 35 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.3775 mV (at least -1, at most 1) at ff_hot; offset_cal_neg_mismatch: met on the schematic, 0.553 mV (at least -1, at most 1) at ff_hot sample 17; 30 values from 0.0023 to 0.553; recovery_pp_neg: met on the schematic, 0.1548696 mV (at most 1) at ff_hot.

## 12 trim at ff_hot

Each sample of trim at ff_hot is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 36.83 | 0.5827 | 0.9787 | 0.944 | 0.9787 | ran |
| 1 | 1 | 36.95 | 0.5855 | 0.9548 | 1.028 | 0.9531 | ran |
| 2 | 2 | 37.83 | 0.5991 | 0.9714 | 0.9964 | 0.9697 | ran |
| 3 | 3 | 36.98 | 0.5855 | 1.051 | 0.8724 | 1.071 | ran |
| 4 | 4 | 37.97 | 0.6001 | 0.9094 | 0.8852 | 0.9224 | ran |
| 5 | 5 | 37.01 | 0.5843 | 0.9461 | 0.9838 | 0.9597 | ran |
| 6 | 6 | 37.39 | 0.5992 | 0.9678 | 0.9993 | 0.9453 | ran |
| 7 | 7 | 36.56 | 0.5855 | 0.9719 | 0.9376 | 0.9497 | ran |
| 8 | 8 | 35.75 | 0.5689 | 0.9556 | 0.8732 | 0.9443 | ran |
| 9 | 9 | 36.55 | 0.5763 | 1.015 | 1.009 | 1.022 | ran |
| 10 | 10 | 36.65 | 0.5825 | 0.9472 | 0.8665 | 0.9381 | ran |
| 11 | 11 | 37.25 | 0.5913 | 1.053 | 0.9724 | 1.047 | ran |
| 12 | 12 | 37.33 | 0.5901 | 0.9376 | 0.9523 | 0.9388 | ran |
| 13 | 13 | 35.94 | 0.5689 | 0.9503 | 0.9215 | 0.9491 | ran |
| 14 | 14 | 38.99 | 0.6209 | 0.9335 | 0.8367 | 0.9208 | ran |
| 15 | 15 | 37.81 | 0.5987 | 0.9837 | 0.9174 | 1.002 | ran |
| 16 | 16 | 36.54 | 0.5785 | 0.9742 | 0.9398 | 0.974 | ran |
| 17 | 17 | 36.42 | 0.5815 | 0.9156 | 0.9849 | 0.9486 | ran |
| 18 | 18 | 37.81 | 0.6019 | 0.9428 | 0.9555 | 0.9322 | ran |
| 19 | 19 | 38.13 | 0.6081 | 0.9353 | 1.022 | 0.9219 | ran |
| 20 | 20 | 36.08 | 0.5727 | 0.8584 | 0.8315 | 0.8514 | ran |
| 21 | 21 | 36.42 | 0.5834 | 1.012 | 1.096 | 0.9912 | ran |
| 22 | 22 | 37.94 | 0.6011 | 0.9335 | 0.9183 | 0.9516 | ran |
| 23 | 23 | 36.76 | 0.583 | 0.9546 | 0.9551 | 0.9512 | ran |
| 24 | 24 | 37.88 | 0.5969 | 0.9911 | 0.97 | 1.003 | ran |
| 25 | 25 | 37.69 | 0.6046 | 1.026 | 0.8788 | 1 | ran |
| 26 | 26 | 35.86 | 0.5706 | 1.035 | 0.9211 | 1.024 | ran |
| 27 | 27 | 37.51 | 0.5981 | 1.022 | 1.006 | 1.008 | ran |
| 28 | 28 | 37.12 | 0.5872 | 1.038 | 1.002 | 1.057 | ran |
| 29 | 29 | 36.45 | 0.5831 | 0.9409 | 1.009 | 0.9785 | ran |
| 30 | 30 | 37 | 0.5838 | 1.031 | 1.068 | 1.039 | ran |

signoff judged: trim_range: met on the schematic, 36.832 mV (at least 20) at ff_hot; trim_carry_min: met on the schematic, 0.9440038 LSB (at least 0.5) at ff_hot; trim_carry_max: met on the schematic, 0.9786682 LSB (at most 1.5) at ff_hot.

## 13 Untrimmed sigma

The sigma of vos_mv that signoff printed for the row offset_untrimmed at each corner is listed below.

| corner | sigma (mV) | samples |
|---|---|---|
| tt | 2.497673 | 30 |
| ss_cold | 2.924438 | 30 |
| ff_hot | 2.232375 | 30 |

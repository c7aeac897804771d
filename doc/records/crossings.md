# twiller crossings record

The benches of the sign-off configuration were run at the four crossings of the specified ranges, and the loop bench with estimated layout loads on the OTA (loop_estimate) at all seven corners. Each bench ran once at each corner by `signoff sim sweeps/crossings.toml`. Its --corner option replaces the corners of every row, so rows that the specification holds at tt alone (function_tt) are judged at the crossings as well. Every bench but loop_estimate simulates the ota as the sign-off configuration gives it, which is its extraction once it has a layout key, and loop_estimate runs with --schematic, on the ota sheet with the estimated loads.

The record was made by `make crossings` on 2026-12-25. Its runs took 37 minutes, from 03:35 to 04:11 UTC, at commit a709a20 of branch main (the next commit, 0f3f939, changes only the planted circuit fault), and the record was written again at 04:16 from the same runs once sweeps/records.py counted missed rows in its summary. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 Corners

The conditions of each corner, as signoff set them in its decks, are listed below.

| corner | conditions |
|---|---|
| ss_lo | ss, 1.62 V, -40 C, res low, cap low |
| ff_lv | ff, 1.62 V, 105 C, res high, cap high |
| ss_hot | ss, 1.62 V, 105 C |
| ff_cold | ff, 1.98 V, -40 C |
| tt | tt, 1.8 V, 27 C |
| ss_cold | ss, 1.62 V, -40 C, res high, cap high |
| ff_hot | ff, 1.98 V, 105 C, res low, cap low |

## 2 Figures

### 2.1 loop

The figures of loop at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| gain_db | 110.15 | 107.3 | 108.83 | 108.82 |
| phase_10hz_deg | -90.287 | -89.594 | -90.428 | -90.173 |
| ugf_hz | 3.4222e+06 | 2.1303e+06 | 2.6717e+06 | 2.7618e+06 |
| phase_ugf | -113.84 | -110.52 | -110.87 | -106.97 |
| ugf_mhz | 3.4222 | 2.1303 | 2.6717 | 2.7618 |
| pm_deg | 66.159 | 69.481 | 69.132 | 73.032 |
| gain_margin_db | 9.7144 | 28.699 | 27.845 | 31.218 |
| phase_crossing_mhz | 9.2424 | 21.898 | 22.327 | 26.329 |
| ring_pp | 1.3619e-08 | 6.8475e-09 | 1.0274e-08 | 9.5234e-09 |
| ring_mv | 1.3619e-05 | 6.8475e-06 | 1.0274e-05 | 9.5234e-06 |

### 2.2 psrr

The figures of psrr at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| psrr_1k_db | 77.694 | 71.995 | 70.491 | 82.066 |
| psrr_100k_db | 57.159 | 55.54 | 55.818 | 61.346 |

### 2.3 step

The figures of step at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_high | 0.89982 | 0.89955 | 0.89961 | 0.89977 |
| final_low | 0.69981 | 0.69953 | 0.69959 | 0.69977 |
| settle_rise_us | 0.26459 | 0.35944 | 0.19962 | 0.26952 |
| settle_fall_us | 0.27877 | 0.2655 | 0.23155 | 0.30101 |
| settle_us | 0.27877 | 0.35944 | 0.23155 | 0.30101 |

### 2.4 startup

The figures of startup at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_a | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| final_b | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| final_c | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| settle_a_us | 0.63522 | 0.43897 | 0.68846 | 0.30881 |
| settle_b_us | 0 | 0 | 0 | 0 |
| settle_c_us | 0.61981 | 0.43236 | 0.67386 | 0.30439 |
| settle_us | 0.63522 | 0.43897 | 0.68846 | 0.30881 |
| ibias_ua | 9.9206 | 9.8244 | 11.881 | 8.3045 |
| held_high | 1.62 | 1.62 | 1.62 | 1.98 |
| held_low | 1.1301e-09 | 3.6962e-08 | 5.2824e-09 | 2.1228e-09 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| out_settle_rest_us | 5.9258 | 7.9979 | 6.8995 | 3.0515 |
| out_settle_high_us | 2.9352 | 5.667 | 5.3801 | 3.0515 |
| out_settle_low_us | 5.9258 | 8.0979 | 6.9995 | 8.1321 |
| out_settle_us | 5.9258 | 8.0979 | 6.9995 | 8.1321 |

### 2.5 trim

The figures of trim at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_0 | 0.93256 | 0.94437 | 0.94559 | 0.93394 |
| ref_0 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_31 | 0.91592 | 0.92159 | 0.92219 | 0.91647 |
| ref_31 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_32 | 0.91542 | 0.92092 | 0.9215 | 0.91595 |
| ref_32 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_63 | 0.9003 | 0.9002 | 0.90027 | 0.90026 |
| ref_63 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_64 | 0.89982 | 0.89955 | 0.89961 | 0.89977 |
| ref_64 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_95 | 0.88467 | 0.87876 | 0.87831 | 0.88406 |
| ref_95 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_96 | 0.88417 | 0.87808 | 0.87761 | 0.88354 |
| ref_96 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_127 | 0.86743 | 0.85505 | 0.85395 | 0.86595 |
| ref_127 | 0.9 | 0.9 | 0.9 | 0.9 |
| range_high_mv | 32.745 | 44.819 | 45.979 | 34.171 |
| range_low_mv | 32.386 | 44.497 | 45.665 | 33.818 |
| range_mv | 32.386 | 44.497 | 45.665 | 33.818 |
| lsb_mv | 0.51284 | 0.70327 | 0.7216 | 0.53535 |
| carry_31_lsb | 0.981 | 0.96165 | 0.96632 | 0.96405 |
| carry_63_lsb | 0.9344 | 0.91685 | 0.91255 | 0.91511 |
| carry_95_lsb | 0.98412 | 0.96804 | 0.97298 | 0.96741 |
| carry_min_lsb | 0.9344 | 0.91685 | 0.91255 | 0.91511 |
| carry_max_lsb | 0.98412 | 0.96804 | 0.97298 | 0.96741 |

### 2.6 system

The figures of system at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_final | 0.9003 | 0.9002 | 0.90027 | 0.90026 |
| ref_final | 0.9 | 0.9 | 0.9 | 0.9 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| bit6 | 0 | 0 | 0 | 0 |
| bit5 | 1.62 | 1.62 | 1.62 | 1.98 |
| bit4 | 1.62 | 1.62 | 1.62 | 1.98 |
| bit3 | 1.62 | 1.62 | 1.62 | 1.98 |
| bit2 | 1.62 | 1.62 | 1.62 | 1.98 |
| bit1 | 1.62 | 1.62 | 1.62 | 1.98 |
| bit0 | 1.62 | 1.62 | 1.62 | 1.98 |
| done_level | 1.62 | 1.62 | 1.62 | 1.98 |
| error_mv | 0.2957 | 0.1952 | 0.2689 | 0.2615 |
| code | 63 | 63 | 63 | 63 |
| done | 1 | 1 | 1 | 1 |

### 2.7 loop_estimate

The figures of loop_estimate at each corner are listed below.

| figure | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_db | 109.24 | 105.71 | 112.47 | 110.53 | 107.58 | 109.17 | 109.14 |
| phase_10hz_deg | -90.238 | -90.184 | -82 | -90.322 | -89.852 | -90.77 | -90.19 |
| ugf_hz | 2.7348e+06 | 1.9034e+06 | 3.7648e+06 | 3.3586e+06 | 2.1486e+06 | 2.6721e+06 | 2.7573e+06 |
| phase_ugf | -105.66 | -102.81 | -112.79 | -108.67 | -107.26 | -106.75 | -104.55 |
| ugf_mhz | 2.7348 | 1.9034 | 3.7648 | 3.3586 | 2.1486 | 2.6721 | 2.7573 |
| pm_deg | 74.342 | 77.19 | 67.206 | 71.334 | 72.735 | 73.253 | 75.451 |
| gain_margin_db | 25.943 | 15.949 | 27.403 | 12.529 | 25.715 | 23.851 | 18.902 |
| phase_crossing_mhz | 24.4 | 11.942 | 33.878 | 13.283 | 22.787 | 22.618 | 17.019 |
| ring_pp | 9.2905e-09 | 1.1885e-08 | 5.6992e-09 | 1.1627e-08 | 6.4586e-09 | 8.954e-09 | 8.503e-09 |
| ring_mv | 9.2905e-06 | 1.1885e-05 | 5.6992e-06 | 1.1627e-05 | 6.4586e-06 | 8.954e-06 | 8.503e-06 |

## 3 Rows

Every row that signoff judged in these runs is listed below with its verdict (a miss is written MISSED, a row that got no value FAILED).

| row | bench | corner | verdict | signoff's line |
|---|---|---|---|---|
| phase_margin | loop | ss_lo | met on the schematic | 66.1588 deg (at least 55) at ss_lo |
| unity_gain_freq | loop | ss_lo | met on the schematic | 3.422207 MHz (at least 1.5) at ss_lo |
| dc_gain | loop | ss_lo | met on the schematic | 110.154 dB (at least 80) at ss_lo |
| closed_loop_ring | loop | ss_lo | met on the schematic | 1.361922e-05 mV (at most 0.05) at ss_lo |
| gain_margin | loop | ss_lo | MISSED (missed on the schematic) | 9.714403 dB (at least 10) at ss_lo |
| phase_margin_1v62 | loop | ss_lo | met on the schematic | 66.1588 deg (at least 55) at ss_lo vdd=1.62 |
| schematic_phase_margin | loop | ss_lo | met on the schematic | 66.1588 deg (at least 60) at ss_lo |
| psrr_1k | psrr | ss_lo | met on the schematic | 77.69394 dB (at least 50) at ss_lo |
| psrr_100k | psrr | ss_lo | met on the schematic | 57.15931 dB (at least 20) at ss_lo |
| psrr_1k_1v62 | psrr | ss_lo | met on the schematic | 77.69394 dB (at least 50) at ss_lo vdd=1.62 |
| settling | step | ss_lo | met on the schematic | 0.2787661 us (at most 2) at ss_lo |
| startup | startup | ss_lo | met on the schematic | 0.6352167 us (at most 10) at ss_lo |
| out_settle | startup | ss_lo | met on the schematic | 5.925815 us (at most 16) at ss_lo |
| trim_range | trim | ss_lo | met on the schematic | 32.3857 mV (at least 20) at ss_lo |
| trim_carry_min | trim | ss_lo | met on the schematic | 0.9343985 LSB (at least 0.5) at ss_lo |
| trim_carry_max | trim | ss_lo | met on the schematic | 0.9841213 LSB (at most 1.5) at ss_lo |
| function_tt | system | ss_lo | met on the schematic | 0.2957 mV (at least -1, at most 1) at ss_lo |
| function | system | ss_lo | met on the schematic | 0.2957 mV (at least -1, at most 1) at ss_lo |
| estimate_phase_margin | loop_estimate | ss_lo | met on the schematic | 71.3335 deg (at least 57) at ss_lo |
| estimate_gain_margin | loop_estimate | ss_lo | met on the schematic | 12.52939 dB (at least 8) at ss_lo |
| estimate_unity_gain_freq | loop_estimate | ss_lo | met on the schematic | 3.358648 MHz (at least 1.5) at ss_lo |
| estimate_dc_gain | loop_estimate | ss_lo | met on the schematic | 110.5315 dB (at least 80) at ss_lo |
| estimate_closed_loop_ring | loop_estimate | ss_lo | met on the schematic | 1.162663e-05 mV (at most 0.05) at ss_lo |
| phase_margin | loop | ff_lv | met on the schematic | 69.481 deg (at least 55) at ff_lv |
| unity_gain_freq | loop | ff_lv | met on the schematic | 2.130268 MHz (at least 1.5) at ff_lv |
| dc_gain | loop | ff_lv | met on the schematic | 107.2963 dB (at least 80) at ff_lv |
| closed_loop_ring | loop | ff_lv | met on the schematic | 6.847507e-06 mV (at most 0.05) at ff_lv |
| gain_margin | loop | ff_lv | met on the schematic | 28.69922 dB (at least 10) at ff_lv |
| phase_margin_1v62 | loop | ff_lv | met on the schematic | 69.481 deg (at least 55) at ff_lv vdd=1.62 |
| schematic_phase_margin | loop | ff_lv | met on the schematic | 69.481 deg (at least 60) at ff_lv |
| psrr_1k | psrr | ff_lv | met on the schematic | 71.99548 dB (at least 50) at ff_lv |
| psrr_100k | psrr | ff_lv | met on the schematic | 55.53951 dB (at least 20) at ff_lv |
| psrr_1k_1v62 | psrr | ff_lv | met on the schematic | 71.99548 dB (at least 50) at ff_lv vdd=1.62 |
| settling | step | ff_lv | met on the schematic | 0.3594367 us (at most 2) at ff_lv |
| startup | startup | ff_lv | met on the schematic | 0.4389709 us (at most 10) at ff_lv |
| out_settle | startup | ff_lv | met on the schematic | 8.09791 us (at most 16) at ff_lv |
| trim_range | trim | ff_lv | met on the schematic | 44.4973 mV (at least 20) at ff_lv |
| trim_carry_min | trim | ff_lv | met on the schematic | 0.9168546 LSB (at least 0.5) at ff_lv |
| trim_carry_max | trim | ff_lv | met on the schematic | 0.9680437 LSB (at most 1.5) at ff_lv |
| function_tt | system | ff_lv | met on the schematic | 0.1952 mV (at least -1, at most 1) at ff_lv |
| function | system | ff_lv | met on the schematic | 0.1952 mV (at least -1, at most 1) at ff_lv |
| estimate_phase_margin | loop_estimate | ff_lv | met on the schematic | 72.7353 deg (at least 57) at ff_lv |
| estimate_gain_margin | loop_estimate | ff_lv | met on the schematic | 25.71544 dB (at least 8) at ff_lv |
| estimate_unity_gain_freq | loop_estimate | ff_lv | met on the schematic | 2.148628 MHz (at least 1.5) at ff_lv |
| estimate_dc_gain | loop_estimate | ff_lv | met on the schematic | 107.5847 dB (at least 80) at ff_lv |
| estimate_closed_loop_ring | loop_estimate | ff_lv | met on the schematic | 6.458598e-06 mV (at most 0.05) at ff_lv |
| phase_margin | loop | ss_hot | met on the schematic | 69.1324 deg (at least 55) at ss_hot |
| unity_gain_freq | loop | ss_hot | met on the schematic | 2.671689 MHz (at least 1.5) at ss_hot |
| dc_gain | loop | ss_hot | met on the schematic | 108.831 dB (at least 80) at ss_hot |
| closed_loop_ring | loop | ss_hot | met on the schematic | 1.027432e-05 mV (at most 0.05) at ss_hot |
| gain_margin | loop | ss_hot | met on the schematic | 27.84459 dB (at least 10) at ss_hot |
| phase_margin_1v62 | loop | ss_hot | met on the schematic | 69.1324 deg (at least 55) at ss_hot vdd=1.62 |
| schematic_phase_margin | loop | ss_hot | met on the schematic | 69.1324 deg (at least 60) at ss_hot |
| psrr_1k | psrr | ss_hot | met on the schematic | 70.49098 dB (at least 50) at ss_hot |
| psrr_100k | psrr | ss_hot | met on the schematic | 55.81816 dB (at least 20) at ss_hot |
| psrr_1k_1v62 | psrr | ss_hot | met on the schematic | 70.49098 dB (at least 50) at ss_hot vdd=1.62 |
| settling | step | ss_hot | met on the schematic | 0.2315489 us (at most 2) at ss_hot |
| startup | startup | ss_hot | met on the schematic | 0.6884645 us (at most 10) at ss_hot |
| out_settle | startup | ss_hot | met on the schematic | 6.999509 us (at most 16) at ss_hot |
| trim_range | trim | ss_hot | met on the schematic | 45.6647 mV (at least 20) at ss_hot |
| trim_carry_min | trim | ss_hot | met on the schematic | 0.9125544 LSB (at least 0.5) at ss_hot |
| trim_carry_max | trim | ss_hot | met on the schematic | 0.9729757 LSB (at most 1.5) at ss_hot |
| function_tt | system | ss_hot | met on the schematic | 0.2689 mV (at least -1, at most 1) at ss_hot |
| function | system | ss_hot | met on the schematic | 0.2689 mV (at least -1, at most 1) at ss_hot |
| estimate_phase_margin | loop_estimate | ss_hot | met on the schematic | 73.2529 deg (at least 57) at ss_hot |
| estimate_gain_margin | loop_estimate | ss_hot | met on the schematic | 23.85148 dB (at least 8) at ss_hot |
| estimate_unity_gain_freq | loop_estimate | ss_hot | met on the schematic | 2.672139 MHz (at least 1.5) at ss_hot |
| estimate_dc_gain | loop_estimate | ss_hot | met on the schematic | 109.1671 dB (at least 80) at ss_hot |
| estimate_closed_loop_ring | loop_estimate | ss_hot | met on the schematic | 8.954049e-06 mV (at most 0.05) at ss_hot |
| phase_margin | loop | ff_cold | met on the schematic | 73.032 deg (at least 55) at ff_cold |
| unity_gain_freq | loop | ff_cold | met on the schematic | 2.761758 MHz (at least 1.5) at ff_cold |
| dc_gain | loop | ff_cold | met on the schematic | 108.8237 dB (at least 80) at ff_cold |
| closed_loop_ring | loop | ff_cold | met on the schematic | 9.523403e-06 mV (at most 0.05) at ff_cold |
| gain_margin | loop | ff_cold | met on the schematic | 31.21792 dB (at least 10) at ff_cold |
| phase_margin_1v62 | loop | ff_cold | met on the schematic | 72.162 deg (at least 55) at ff_cold vdd=1.62 |
| schematic_phase_margin | loop | ff_cold | met on the schematic | 73.032 deg (at least 60) at ff_cold |
| psrr_1k | psrr | ff_cold | met on the schematic | 82.06595 dB (at least 50) at ff_cold |
| psrr_100k | psrr | ff_cold | met on the schematic | 61.34577 dB (at least 20) at ff_cold |
| psrr_1k_1v62 | psrr | ff_cold | met on the schematic | 62.36817 dB (at least 50) at ff_cold vdd=1.62 |
| settling | step | ff_cold | met on the schematic | 0.3010074 us (at most 2) at ff_cold |
| startup | startup | ff_cold | met on the schematic | 0.308807 us (at most 10) at ff_cold |
| out_settle | startup | ff_cold | met on the schematic | 8.132077 us (at most 16) at ff_cold |
| trim_range | trim | ff_cold | met on the schematic | 33.818 mV (at least 20) at ff_cold |
| trim_carry_min | trim | ff_cold | met on the schematic | 0.9151083 LSB (at least 0.5) at ff_cold |
| trim_carry_max | trim | ff_cold | met on the schematic | 0.9674109 LSB (at most 1.5) at ff_cold |
| function_tt | system | ff_cold | met on the schematic | 0.2615 mV (at least -1, at most 1) at ff_cold |
| function | system | ff_cold | met on the schematic | 0.2615 mV (at least -1, at most 1) at ff_cold |
| estimate_phase_margin | loop_estimate | ff_cold | met on the schematic | 75.4514 deg (at least 57) at ff_cold |
| estimate_gain_margin | loop_estimate | ff_cold | met on the schematic | 18.90171 dB (at least 8) at ff_cold |
| estimate_unity_gain_freq | loop_estimate | ff_cold | met on the schematic | 2.757291 MHz (at least 1.5) at ff_cold |
| estimate_dc_gain | loop_estimate | ff_cold | met on the schematic | 109.1431 dB (at least 80) at ff_cold |
| estimate_closed_loop_ring | loop_estimate | ff_cold | met on the schematic | 8.503034e-06 mV (at most 0.05) at ff_cold |
| estimate_phase_margin | loop_estimate | tt | met on the schematic | 74.3423 deg (at least 57) at tt |
| estimate_gain_margin | loop_estimate | tt | met on the schematic | 25.94329 dB (at least 8) at tt |
| estimate_unity_gain_freq | loop_estimate | tt | met on the schematic | 2.734794 MHz (at least 1.5) at tt |
| estimate_dc_gain | loop_estimate | tt | met on the schematic | 109.2378 dB (at least 80) at tt |
| estimate_closed_loop_ring | loop_estimate | tt | met on the schematic | 9.290541e-06 mV (at most 0.05) at tt |
| estimate_phase_margin | loop_estimate | ss_cold | met on the schematic | 77.1903 deg (at least 57) at ss_cold |
| estimate_gain_margin | loop_estimate | ss_cold | met on the schematic | 15.94901 dB (at least 8) at ss_cold |
| estimate_unity_gain_freq | loop_estimate | ss_cold | met on the schematic | 1.903449 MHz (at least 1.5) at ss_cold |
| estimate_dc_gain | loop_estimate | ss_cold | met on the schematic | 105.7126 dB (at least 80) at ss_cold |
| estimate_closed_loop_ring | loop_estimate | ss_cold | met on the schematic | 1.188465e-05 mV (at most 0.05) at ss_cold |
| estimate_phase_margin | loop_estimate | ff_hot | met on the schematic | 67.206 deg (at least 57) at ff_hot |
| estimate_gain_margin | loop_estimate | ff_hot | met on the schematic | 27.40279 dB (at least 8) at ff_hot |
| estimate_unity_gain_freq | loop_estimate | ff_hot | met on the schematic | 3.764811 MHz (at least 1.5) at ff_hot |
| estimate_dc_gain | loop_estimate | ff_hot | met on the schematic | 112.468 dB (at least 80) at ff_hot |
| estimate_closed_loop_ring | loop_estimate | ff_hot | met on the schematic | 5.6992e-06 mV (at most 0.05) at ff_hot |

## 4 Failed runs

Every run finished.

## 5 Operating points

In the runs below the operating point did not converge, and ngspice fell back to a transient op, which can settle in another state: step at ss_lo, psrr at ff_cold, step at ff_cold.

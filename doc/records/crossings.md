# twiller crossings record

The benches of the sign-off configuration were run at the four crossings of the specified ranges, and the loop bench with estimated layout loads on the OTA (loop_estimate) at all seven corners. Each bench ran once at each corner by `signoff sim sweeps/crossings.toml`. Its --corner option replaces the corners of every row, so rows that the specification holds at tt alone (function_tt) are judged at the crossings as well.

The record was made by `make crossings` on 2026-12-25 at 03:07 UTC from commit e9b0c358cf75 of branch main of the project, and the runs took 16 minutes. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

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
| gain_db | 110.57 | 107.57 | 109.17 | 109.17 |
| phase_10hz_deg | -90.321 | -89.824 | -90.754 | -90.19 |
| ugf_hz | 3.3517e+06 | 2.138e+06 | 2.6581e+06 | 2.749e+06 |
| phase_ugf | -108.33 | -106.86 | -106.26 | -104.17 |
| ugf_mhz | 3.3517 | 2.138 | 2.6581 | 2.749 |
| pm_deg | 71.669 | 73.144 | 73.737 | 75.834 |
| gain_margin_db | 14.039 | 26.776 | 25.147 | 29.838 |
| phase_crossing_mhz | 14.444 | 26.011 | 25.994 | 30.713 |
| ring_pp | 7.4874e-08 | 6.4389e-09 | 8.9865e-09 | 8.5e-09 |
| ring_mv | 7.4874e-05 | 6.4389e-06 | 8.9865e-06 | 8.5e-06 |

### 2.2 psrr

The figures of psrr at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| psrr_1k_db | 81.717 | 75.11 | 70.676 | 100.04 |
| psrr_100k_db | 59.362 | 58.76 | 59.065 | 67.923 |

### 2.3 step

The figures of step at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_high | 0.90023 | 0.89928 | 0.89994 | 0.89937 |
| final_low | 0.70024 | 0.69926 | 0.69993 | 0.69935 |
| settle_rise_us | 0.21678 | 0.36236 | 0.20698 | 0.26272 |
| settle_fall_us | 0.23915 | 0.33006 | 0.21612 | 0.27149 |
| settle_us | 0.23915 | 0.36236 | 0.21612 | 0.27149 |

### 2.4 startup

The figures of startup at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_a | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| final_b | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| final_c | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| settle_a_us | 0.64017 | 0.44142 | 0.71221 | 0.31215 |
| settle_b_us | 0 | 0 | 0 | 0 |
| settle_c_us | 0.61823 | 0.43471 | 0.67236 | 0.30855 |
| settle_us | 0.64017 | 0.44142 | 0.71221 | 0.31215 |
| ibias_ua | 9.9206 | 9.8243 | 11.881 | 8.3045 |
| held_high | 1.5923 | 1.62 | 1.5879 | 1.9671 |
| held_low | 8.4178e-10 | 3.7526e-08 | 5.6217e-09 | 1.622e-09 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| out_settle_rest_us | 5.6823 | 7.3405 | 2.1799 | 3.5628 |
| out_settle_high_us | 2.3836 | 3.5241 | 2.1799 | 1.7259 |
| out_settle_low_us | 5.6823 | 7.4405 | 2.1799 | 7.1501 |
| out_settle_us | 5.6823 | 7.4405 | 2.1799 | 7.1501 |

### 2.5 trim

The figures of trim at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| range_high_mv | 32.702 | 44.897 | 46.131 | 34.012 |
| range_low_mv | 32.173 | 44.71 | 45.753 | 33.878 |
| range_mv | 32.173 | 44.71 | 45.753 | 33.878 |
| lsb_mv | 0.51083 | 0.70557 | 0.7235 | 0.53457 |
| carry_31_lsb | 0.98722 | 0.95696 | 0.96904 | 0.95348 |
| carry_63_lsb | 0.93634 | 0.91191 | 0.91436 | 0.90751 |
| carry_95_lsb | 0.98566 | 1.0698 | 0.8658 | 0.96096 |
| carry_min_lsb | 0.93634 | 0.91191 | 0.8658 | 0.90751 |
| carry_max_lsb | 0.98722 | 1.0698 | 0.96904 | 0.96096 |

### 2.6 system

The figures of system at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_final | 0.90023 | 0.90059 | 0.9006 | 0.90035 |
| ref_final | 0.9 | 0.9 | 0.9 | 0.9 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| bit6 | 1.62 | 0 | 0 | 0 |
| bit5 | 0 | 1.62 | 1.62 | 1.98 |
| bit4 | 0 | 1.62 | 1.62 | 1.98 |
| bit3 | 0 | 1.62 | 1.62 | 1.98 |
| bit2 | 0 | 1.62 | 1.62 | 1.98 |
| bit1 | 0 | 1.62 | 1.62 | 1.98 |
| bit0 | 0 | 0 | 1.62 | 0 |
| done_level | 1.62 | 1.62 | 1.62 | 1.98 |
| error_mv | 0.2264 | 0.5921 | 0.599 | 0.3514 |
| code | 64 | 62 | 63 | 62 |
| done | 1 | 1 | 1 | 1 |

### 2.7 loop_estimate

The figures of loop_estimate at each corner are listed below.

| figure | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_db | 109.24 | 105.75 | 112.45 | 110.58 | 107.57 | 109.17 | 109.17 |
| phase_10hz_deg | -90.238 | -90.185 | -81.703 | -90.322 | -89.824 | -90.754 | -90.19 |
| ugf_hz | 2.7406e+06 | 1.9133e+06 | 3.7687e+06 | 3.3912e+06 | 2.1481e+06 | 2.6759e+06 | 2.7689e+06 |
| phase_ugf | -105.69 | -102.84 | -112.89 | -108.97 | -107.29 | -106.78 | -104.6 |
| ugf_mhz | 2.7406 | 1.9133 | 3.7687 | 3.3912 | 2.1481 | 2.6759 | 2.7689 |
| pm_deg | 74.309 | 77.156 | 67.113 | 71.027 | 72.707 | 73.222 | 75.398 |
| gain_margin_db | 24.321 | 15.471 | 26.949 | 12.067 | 25.089 | 23.138 | 17.887 |
| phase_crossing_mhz | 22.287 | 11.706 | 32.634 | 12.947 | 21.826 | 21.636 | 16.339 |
| ring_pp | 9.2959e-09 | 1.1834e-08 | 5.6424e-09 | 7.8605e-08 | 6.4086e-09 | 8.9561e-09 | 8.4862e-09 |
| ring_mv | 9.2959e-06 | 1.1834e-05 | 5.6424e-06 | 7.8605e-05 | 6.4086e-06 | 8.9561e-06 | 8.4862e-06 |

## 3 Rows

Every row that signoff judged in these runs is listed below with its verdict (a miss is written MISSED, a row that got no value FAILED).

| row | bench | corner | verdict | signoff's line |
|---|---|---|---|---|
| phase_margin | loop | ss_lo | met on the schematic | 71.6693 deg (at least 55) at ss_lo |
| unity_gain_freq | loop | ss_lo | met on the schematic | 3.351739 MHz (at least 1.5) at ss_lo |
| dc_gain | loop | ss_lo | met on the schematic | 110.5746 dB (at least 80) at ss_lo |
| closed_loop_ring | loop | ss_lo | met on the schematic | 7.487437e-05 mV (at most 0.05) at ss_lo |
| gain_margin | loop | ss_lo | met on the schematic | 14.03921 dB (at least 10) at ss_lo |
| phase_margin_1v62 | loop | ss_lo | met on the schematic | 71.6693 deg (at least 55) at ss_lo vdd=1.62 |
| schematic_phase_margin | loop | ss_lo | met on the schematic | 71.6693 deg (at least 60) at ss_lo |
| psrr_1k | psrr | ss_lo | met on the schematic | 81.7169 dB (at least 50) at ss_lo |
| psrr_100k | psrr | ss_lo | met on the schematic | 59.36157 dB (at least 20) at ss_lo |
| psrr_1k_1v62 | psrr | ss_lo | met on the schematic | 81.7169 dB (at least 50) at ss_lo vdd=1.62 |
| settling | step | ss_lo | met on the schematic | 0.2391498 us (at most 2) at ss_lo |
| startup | startup | ss_lo | met on the schematic | 0.6401725 us (at most 10) at ss_lo |
| out_settle | startup | ss_lo | met on the schematic | 5.682318 us (at most 16) at ss_lo |
| trim_range | trim | ss_lo | met on the schematic | 32.17267 mV (at least 20) at ss_lo |
| trim_carry_min | trim | ss_lo | met on the schematic | 0.9363389 LSB (at least 0.5) at ss_lo |
| trim_carry_max | trim | ss_lo | met on the schematic | 0.9872231 LSB (at most 1.5) at ss_lo |
| function_tt | system | ss_lo | met on the schematic | 0.2264 mV (at least -1, at most 1) at ss_lo |
| function | system | ss_lo | met on the schematic | 0.2264 mV (at least -1, at most 1) at ss_lo |
| estimate_phase_margin | loop_estimate | ss_lo | met on the schematic | 71.0271 deg (at least 57) at ss_lo |
| estimate_gain_margin | loop_estimate | ss_lo | met on the schematic | 12.06656 dB (at least 8) at ss_lo |
| estimate_unity_gain_freq | loop_estimate | ss_lo | met on the schematic | 3.391173 MHz (at least 1.5) at ss_lo |
| estimate_dc_gain | loop_estimate | ss_lo | met on the schematic | 110.5812 dB (at least 80) at ss_lo |
| estimate_closed_loop_ring | loop_estimate | ss_lo | met on the schematic | 7.860481e-05 mV (at most 0.05) at ss_lo |
| phase_margin | loop | ff_lv | met on the schematic | 73.1438 deg (at least 55) at ff_lv |
| unity_gain_freq | loop | ff_lv | met on the schematic | 2.13796 MHz (at least 1.5) at ff_lv |
| dc_gain | loop | ff_lv | met on the schematic | 107.5706 dB (at least 80) at ff_lv |
| closed_loop_ring | loop | ff_lv | met on the schematic | 6.438904e-06 mV (at most 0.05) at ff_lv |
| gain_margin | loop | ff_lv | met on the schematic | 26.7759 dB (at least 10) at ff_lv |
| phase_margin_1v62 | loop | ff_lv | met on the schematic | 73.1438 deg (at least 55) at ff_lv vdd=1.62 |
| schematic_phase_margin | loop | ff_lv | met on the schematic | 73.1438 deg (at least 60) at ff_lv |
| psrr_1k | psrr | ff_lv | met on the schematic | 75.11004 dB (at least 50) at ff_lv |
| psrr_100k | psrr | ff_lv | met on the schematic | 58.75962 dB (at least 20) at ff_lv |
| psrr_1k_1v62 | psrr | ff_lv | met on the schematic | 75.11004 dB (at least 50) at ff_lv vdd=1.62 |
| settling | step | ff_lv | met on the schematic | 0.3623597 us (at most 2) at ff_lv |
| startup | startup | ff_lv | met on the schematic | 0.4414188 us (at most 10) at ff_lv |
| out_settle | startup | ff_lv | met on the schematic | 7.440504 us (at most 16) at ff_lv |
| trim_range | trim | ff_lv | met on the schematic | 44.71035 mV (at least 20) at ff_lv |
| trim_carry_min | trim | ff_lv | met on the schematic | 0.9119108 LSB (at least 0.5) at ff_lv |
| trim_carry_max | trim | ff_lv | met on the schematic | 1.069777 LSB (at most 1.5) at ff_lv |
| function_tt | system | ff_lv | met on the schematic | 0.5921 mV (at least -1, at most 1) at ff_lv |
| function | system | ff_lv | met on the schematic | 0.5921 mV (at least -1, at most 1) at ff_lv |
| estimate_phase_margin | loop_estimate | ff_lv | met on the schematic | 72.7069 deg (at least 57) at ff_lv |
| estimate_gain_margin | loop_estimate | ff_lv | met on the schematic | 25.0886 dB (at least 8) at ff_lv |
| estimate_unity_gain_freq | loop_estimate | ff_lv | met on the schematic | 2.1481 MHz (at least 1.5) at ff_lv |
| estimate_dc_gain | loop_estimate | ff_lv | met on the schematic | 107.5705 dB (at least 80) at ff_lv |
| estimate_closed_loop_ring | loop_estimate | ff_lv | met on the schematic | 6.408571e-06 mV (at most 0.05) at ff_lv |
| phase_margin | loop | ss_hot | met on the schematic | 73.7373 deg (at least 55) at ss_hot |
| unity_gain_freq | loop | ss_hot | met on the schematic | 2.658119 MHz (at least 1.5) at ss_hot |
| dc_gain | loop | ss_hot | met on the schematic | 109.1653 dB (at least 80) at ss_hot |
| closed_loop_ring | loop | ss_hot | met on the schematic | 8.986466e-06 mV (at most 0.05) at ss_hot |
| gain_margin | loop | ss_hot | met on the schematic | 25.14727 dB (at least 10) at ss_hot |
| phase_margin_1v62 | loop | ss_hot | met on the schematic | 73.7373 deg (at least 55) at ss_hot vdd=1.62 |
| schematic_phase_margin | loop | ss_hot | met on the schematic | 73.7373 deg (at least 60) at ss_hot |
| psrr_1k | psrr | ss_hot | met on the schematic | 70.67609 dB (at least 50) at ss_hot |
| psrr_100k | psrr | ss_hot | met on the schematic | 59.06467 dB (at least 20) at ss_hot |
| psrr_1k_1v62 | psrr | ss_hot | met on the schematic | 70.67609 dB (at least 50) at ss_hot vdd=1.62 |
| settling | step | ss_hot | met on the schematic | 0.2161239 us (at most 2) at ss_hot |
| startup | startup | ss_hot | met on the schematic | 0.7122113 us (at most 10) at ss_hot |
| out_settle | startup | ss_hot | met on the schematic | 2.179947 us (at most 16) at ss_hot |
| trim_range | trim | ss_hot | met on the schematic | 45.75293 mV (at least 20) at ss_hot |
| trim_carry_min | trim | ss_hot | met on the schematic | 0.8657951 LSB (at least 0.5) at ss_hot |
| trim_carry_max | trim | ss_hot | met on the schematic | 0.9690436 LSB (at most 1.5) at ss_hot |
| function_tt | system | ss_hot | met on the schematic | 0.599 mV (at least -1, at most 1) at ss_hot |
| function | system | ss_hot | met on the schematic | 0.599 mV (at least -1, at most 1) at ss_hot |
| estimate_phase_margin | loop_estimate | ss_hot | met on the schematic | 73.2217 deg (at least 57) at ss_hot |
| estimate_gain_margin | loop_estimate | ss_hot | met on the schematic | 23.13849 dB (at least 8) at ss_hot |
| estimate_unity_gain_freq | loop_estimate | ss_hot | met on the schematic | 2.675876 MHz (at least 1.5) at ss_hot |
| estimate_dc_gain | loop_estimate | ss_hot | met on the schematic | 109.1653 dB (at least 80) at ss_hot |
| estimate_closed_loop_ring | loop_estimate | ss_hot | met on the schematic | 8.956107e-06 mV (at most 0.05) at ss_hot |
| phase_margin | loop | ff_cold | met on the schematic | 75.8341 deg (at least 55) at ff_cold |
| unity_gain_freq | loop | ff_cold | met on the schematic | 2.748968 MHz (at least 1.5) at ff_cold |
| dc_gain | loop | ff_cold | met on the schematic | 109.169 dB (at least 80) at ff_cold |
| closed_loop_ring | loop | ff_cold | met on the schematic | 8.500014e-06 mV (at most 0.05) at ff_cold |
| gain_margin | loop | ff_cold | met on the schematic | 29.83846 dB (at least 10) at ff_cold |
| phase_margin_1v62 | loop | ff_cold | met on the schematic | 75.5352 deg (at least 55) at ff_cold vdd=1.62 |
| schematic_phase_margin | loop | ff_cold | met on the schematic | 75.8341 deg (at least 60) at ff_cold |
| psrr_1k | psrr | ff_cold | met on the schematic | 100.0399 dB (at least 50) at ff_cold |
| psrr_100k | psrr | ff_cold | met on the schematic | 67.92302 dB (at least 20) at ff_cold |
| psrr_1k_1v62 | psrr | ff_cold | met on the schematic | 100.0871 dB (at least 50) at ff_cold vdd=1.62 |
| settling | step | ff_cold | met on the schematic | 0.2714893 us (at most 2) at ff_cold |
| startup | startup | ff_cold | met on the schematic | 0.3121463 us (at most 10) at ff_cold |
| out_settle | startup | ff_cold | met on the schematic | 7.150092 us (at most 16) at ff_cold |
| trim_range | trim | ff_cold | met on the schematic | 33.87796 mV (at least 20) at ff_cold |
| trim_carry_min | trim | ff_cold | met on the schematic | 0.9075084 LSB (at least 0.5) at ff_cold |
| trim_carry_max | trim | ff_cold | met on the schematic | 0.9609648 LSB (at most 1.5) at ff_cold |
| function_tt | system | ff_cold | met on the schematic | 0.3514 mV (at least -1, at most 1) at ff_cold |
| function | system | ff_cold | met on the schematic | 0.3514 mV (at least -1, at most 1) at ff_cold |
| estimate_phase_margin | loop_estimate | ff_cold | met on the schematic | 75.3981 deg (at least 57) at ff_cold |
| estimate_gain_margin | loop_estimate | ff_cold | met on the schematic | 17.88748 dB (at least 8) at ff_cold |
| estimate_unity_gain_freq | loop_estimate | ff_cold | met on the schematic | 2.768869 MHz (at least 1.5) at ff_cold |
| estimate_dc_gain | loop_estimate | ff_cold | met on the schematic | 109.169 dB (at least 80) at ff_cold |
| estimate_closed_loop_ring | loop_estimate | ff_cold | met on the schematic | 8.486193e-06 mV (at most 0.05) at ff_cold |
| estimate_phase_margin | loop_estimate | tt | met on the schematic | 74.3086 deg (at least 57) at tt |
| estimate_gain_margin | loop_estimate | tt | met on the schematic | 24.32087 dB (at least 8) at tt |
| estimate_unity_gain_freq | loop_estimate | tt | met on the schematic | 2.74063 MHz (at least 1.5) at tt |
| estimate_dc_gain | loop_estimate | tt | met on the schematic | 109.244 dB (at least 80) at tt |
| estimate_closed_loop_ring | loop_estimate | tt | met on the schematic | 9.295877e-06 mV (at most 0.05) at tt |
| estimate_phase_margin | loop_estimate | ss_cold | met on the schematic | 77.1562 deg (at least 57) at ss_cold |
| estimate_gain_margin | loop_estimate | ss_cold | met on the schematic | 15.47086 dB (at least 8) at ss_cold |
| estimate_unity_gain_freq | loop_estimate | ss_cold | met on the schematic | 1.913341 MHz (at least 1.5) at ss_cold |
| estimate_dc_gain | loop_estimate | ss_cold | met on the schematic | 105.7486 dB (at least 80) at ss_cold |
| estimate_closed_loop_ring | loop_estimate | ss_cold | met on the schematic | 1.18345e-05 mV (at most 0.05) at ss_cold |
| estimate_phase_margin | loop_estimate | ff_hot | met on the schematic | 67.1128 deg (at least 57) at ff_hot |
| estimate_gain_margin | loop_estimate | ff_hot | met on the schematic | 26.94874 dB (at least 8) at ff_hot |
| estimate_unity_gain_freq | loop_estimate | ff_hot | met on the schematic | 3.768685 MHz (at least 1.5) at ff_hot |
| estimate_dc_gain | loop_estimate | ff_hot | met on the schematic | 112.4539 dB (at least 80) at ff_hot |
| estimate_closed_loop_ring | loop_estimate | ff_hot | met on the schematic | 5.64238e-06 mV (at most 0.05) at ff_hot |

## 4 Failed runs

Every run finished.

## 5 Operating points

In the runs below the operating point did not converge, and ngspice fell back to a transient op, which can settle in another state: loop at ss_lo, psrr at ss_lo, step at ss_lo, trim at ss_lo, trim at ff_lv, trim at ss_hot, trim at ff_cold, loop_estimate at ss_lo.

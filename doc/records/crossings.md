# twiller crossings record

The benches of the sign-off configuration were run at the four crossings of the specified ranges, and the loop bench with estimated layout loads on the OTA (loop_estimate) at all seven corners. Each bench ran once at each corner by `signoff sim sweeps/crossings.toml`. Its --corner option replaces the corners of every row, so rows that the specification holds at tt alone (function_tt) are judged at the crossings as well.

The record was made by `make crossings` on 2026-12-25 at 02:46 UTC from commit 93bd80e98710 of branch sweeps-work of the project, and the runs took 17 minutes. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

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
| gain_db | 110.58 | 107.52 | 109.11 | 109.17 |
| phase_10hz_deg | -90.138 | -86.78 | -87.095 | -90.058 |
| ugf_hz | 3.2721e+06 | 1.8249e+06 | 2.4039e+06 | 2.6834e+06 |
| phase_ugf | -123.22 | -113.21 | -111.26 | -105.78 |
| ugf_mhz | 3.2721 | 1.8249 | 2.4039 | 2.6834 |
| pm_deg | 56.777 | 66.794 | 68.74 | 74.22 |
| ring_pp | 2.0505e-08 | 1.4542e-08 | 1.6653e-08 | 6.7656e-07 |
| ring_mv | 2.0505e-05 | 1.4542e-05 | 1.6653e-05 | 0.00067656 |

### 2.2 psrr

The figures of psrr at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| psrr_1k_db | 81.615 | 62.378 | 60.773 | 94.638 |
| psrr_100k_db | 45.244 | 45.18 | 48.644 | 60.473 |

### 2.3 step

The figures of step at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_high | 0.90045 | 0.89914 | 0.89981 | 0.89951 |
| final_low | 0.70047 | 0.6991 | 0.69978 | 0.6995 |
| settle_rise_us | 0.40256 | 0.53174 | 0.36769 | 0.49319 |
| settle_fall_us | 0.45076 | 0.46972 | 0.39943 | 0.27031 |
| settle_us | 0.45076 | 0.53174 | 0.39943 | 0.49319 |

### 2.4 startup

The figures of startup at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_a | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| final_b | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| final_c | 9.9206e-06 | 9.8243e-06 | 1.1881e-05 | 8.3045e-06 |
| settle_a_us | 0.62986 | 0.43897 | 0.69601 | 0.29599 |
| settle_b_us | 0 | 0 | 0 | 0 |
| settle_c_us | 0.62105 | 0.43825 | 0.67022 | 0.31356 |
| settle_us | 0.62986 | 0.43897 | 0.69601 | 0.31356 |
| ibias_ua | 9.9206 | 9.8243 | 11.881 | 8.3045 |

### 2.5 trim

The figures of trim at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| (none) | failed | failed | failed | failed |

### 2.6 system

The figures of system at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_final | 0.90003 | 0.90037 | 0.90016 | 0.90036 |
| ref_final | 0.9 | 0.9 | 0.9 | 0.9 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| bit6 | 1.62 | 0 | 0 | 0 |
| bit5 | 0 | 1.62 | 1.62 | 1.98 |
| bit4 | 0 | 1.62 | 1.62 | 1.98 |
| bit3 | 0 | 1.62 | 1.62 | 1.98 |
| bit2 | 0 | 1.62 | 1.62 | 1.98 |
| bit1 | 0 | 0 | 1.62 | 0 |
| bit0 | 1.62 | 0 | 0 | 1.98 |
| done_level | 1.62 | 1.62 | 1.62 | 1.98 |
| error_mv | 0.0318 | 0.3652 | 0.1627 | 0.3575 |
| code | 65 | 60 | 62 | 61 |
| done | 1 | 1 | 1 | 1 |

### 2.7 loop_estimate

The figures of loop_estimate at each corner are listed below.

| figure | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_db | 109.24 | failed | 112.22 | 110.58 | 107.52 | 109.11 | 109.17 |
| phase_10hz_deg | -89.634 | failed | -76.247 | -90.138 | -86.78 | -87.095 | -90.058 |
| ugf_hz | 2.6102e+06 | failed | 3.1152e+06 | 3.3415e+06 | 1.827e+06 | 2.4141e+06 | 2.71e+06 |
| phase_ugf | -106.87 | failed | -114.09 | -125.06 | -113.96 | -112.14 | -106.76 |
| ugf_mhz | 2.6102 | failed | 3.1152 | 3.3415 | 1.827 | 2.4141 | 2.71 |
| pm_deg | 73.125 | failed | 65.908 | 54.94 | 66.042 | 67.862 | 73.24 |
| ring_pp | 1.7162e-08 | failed | 1.4325e-08 | 2.0926e-08 | 1.4475e-08 | 1.6628e-08 | 3.6695e-07 |
| ring_mv | 1.7162e-05 | failed | 1.4325e-05 | 2.0926e-05 | 1.4475e-05 | 1.6628e-05 | 0.00036695 |

## 3 Rows

Every row that signoff judged in these runs is listed below with its verdict (a miss is written MISSED, a row that got no value FAILED).

| row | bench | corner | verdict | signoff's line |
|---|---|---|---|---|
| phase_margin | loop | ss_lo | met on the schematic | 56.7769 deg (at least 55) at ss_lo |
| unity_gain_freq | loop | ss_lo | met on the schematic | 3.272053 MHz (at least 1.5) at ss_lo |
| dc_gain | loop | ss_lo | met on the schematic | 110.583 dB (at least 80) at ss_lo |
| closed_loop_ring | loop | ss_lo | met on the schematic | 2.050514e-05 mV (at most 0.05) at ss_lo |
| psrr_1k | psrr | ss_lo | met on the schematic | 81.61466 dB (at least 50) at ss_lo |
| psrr_100k | psrr | ss_lo | met on the schematic | 45.2436 dB (at least 20) at ss_lo |
| settling | step | ss_lo | met on the schematic | 0.450758 us (at most 2) at ss_lo |
| startup | startup | ss_lo | met on the schematic | 0.6298591 us (at most 10) at ss_lo |
| function_tt | system | ss_lo | met on the schematic | 0.0318 mV (at least -1, at most 1) at ss_lo |
| function | system | ss_lo | met on the schematic | 0.0318 mV (at least -1, at most 1) at ss_lo |
| estimate_phase_margin | loop_estimate | ss_lo | MISSED (missed on the schematic) | 54.9402 deg (at least 55) at ss_lo |
| estimate_unity_gain_freq | loop_estimate | ss_lo | met on the schematic | 3.341481 MHz (at least 1.5) at ss_lo |
| estimate_dc_gain | loop_estimate | ss_lo | met on the schematic | 110.583 dB (at least 80) at ss_lo |
| estimate_closed_loop_ring | loop_estimate | ss_lo | met on the schematic | 2.0926e-05 mV (at most 0.05) at ss_lo |
| phase_margin | loop | ff_lv | met on the schematic | 66.7936 deg (at least 55) at ff_lv |
| unity_gain_freq | loop | ff_lv | met on the schematic | 1.824858 MHz (at least 1.5) at ff_lv |
| dc_gain | loop | ff_lv | met on the schematic | 107.5204 dB (at least 80) at ff_lv |
| closed_loop_ring | loop | ff_lv | met on the schematic | 1.45422e-05 mV (at most 0.05) at ff_lv |
| psrr_1k | psrr | ff_lv | met on the schematic | 62.37761 dB (at least 50) at ff_lv |
| psrr_100k | psrr | ff_lv | met on the schematic | 45.18042 dB (at least 20) at ff_lv |
| settling | step | ff_lv | met on the schematic | 0.5317448 us (at most 2) at ff_lv |
| startup | startup | ff_lv | met on the schematic | 0.4389706 us (at most 10) at ff_lv |
| function_tt | system | ff_lv | met on the schematic | 0.3652 mV (at least -1, at most 1) at ff_lv |
| function | system | ff_lv | met on the schematic | 0.3652 mV (at least -1, at most 1) at ff_lv |
| estimate_phase_margin | loop_estimate | ff_lv | met on the schematic | 66.0418 deg (at least 55) at ff_lv |
| estimate_unity_gain_freq | loop_estimate | ff_lv | met on the schematic | 1.826982 MHz (at least 1.5) at ff_lv |
| estimate_dc_gain | loop_estimate | ff_lv | met on the schematic | 107.5204 dB (at least 80) at ff_lv |
| estimate_closed_loop_ring | loop_estimate | ff_lv | met on the schematic | 1.447523e-05 mV (at most 0.05) at ff_lv |
| phase_margin | loop | ss_hot | met on the schematic | 68.7402 deg (at least 55) at ss_hot |
| unity_gain_freq | loop | ss_hot | met on the schematic | 2.403882 MHz (at least 1.5) at ss_hot |
| dc_gain | loop | ss_hot | met on the schematic | 109.1097 dB (at least 80) at ss_hot |
| closed_loop_ring | loop | ss_hot | met on the schematic | 1.66528e-05 mV (at most 0.05) at ss_hot |
| psrr_1k | psrr | ss_hot | met on the schematic | 60.77286 dB (at least 50) at ss_hot |
| psrr_100k | psrr | ss_hot | met on the schematic | 48.64445 dB (at least 20) at ss_hot |
| settling | step | ss_hot | met on the schematic | 0.3994326 us (at most 2) at ss_hot |
| startup | startup | ss_hot | met on the schematic | 0.6960064 us (at most 10) at ss_hot |
| function_tt | system | ss_hot | met on the schematic | 0.1627 mV (at least -1, at most 1) at ss_hot |
| function | system | ss_hot | met on the schematic | 0.1627 mV (at least -1, at most 1) at ss_hot |
| estimate_phase_margin | loop_estimate | ss_hot | met on the schematic | 67.8624 deg (at least 55) at ss_hot |
| estimate_unity_gain_freq | loop_estimate | ss_hot | met on the schematic | 2.414123 MHz (at least 1.5) at ss_hot |
| estimate_dc_gain | loop_estimate | ss_hot | met on the schematic | 109.1097 dB (at least 80) at ss_hot |
| estimate_closed_loop_ring | loop_estimate | ss_hot | met on the schematic | 1.662774e-05 mV (at most 0.05) at ss_hot |
| phase_margin | loop | ff_cold | met on the schematic | 74.2196 deg (at least 55) at ff_cold |
| unity_gain_freq | loop | ff_cold | met on the schematic | 2.683388 MHz (at least 1.5) at ff_cold |
| dc_gain | loop | ff_cold | met on the schematic | 109.1657 dB (at least 80) at ff_cold |
| closed_loop_ring | loop | ff_cold | met on the schematic | 0.0006765591 mV (at most 0.05) at ff_cold |
| psrr_1k | psrr | ff_cold | met on the schematic | 94.63782 dB (at least 50) at ff_cold |
| psrr_100k | psrr | ff_cold | met on the schematic | 60.47262 dB (at least 20) at ff_cold |
| settling | step | ff_cold | met on the schematic | 0.4931898 us (at most 2) at ff_cold |
| startup | startup | ff_cold | met on the schematic | 0.3135594 us (at most 10) at ff_cold |
| function_tt | system | ff_cold | met on the schematic | 0.3575 mV (at least -1, at most 1) at ff_cold |
| function | system | ff_cold | met on the schematic | 0.3575 mV (at least -1, at most 1) at ff_cold |
| estimate_phase_margin | loop_estimate | ff_cold | met on the schematic | 73.2397 deg (at least 55) at ff_cold |
| estimate_unity_gain_freq | loop_estimate | ff_cold | met on the schematic | 2.71002 MHz (at least 1.5) at ff_cold |
| estimate_dc_gain | loop_estimate | ff_cold | met on the schematic | 109.1657 dB (at least 80) at ff_cold |
| estimate_closed_loop_ring | loop_estimate | ff_cold | met on the schematic | 0.0003669491 mV (at most 0.05) at ff_cold |
| estimate_phase_margin | loop_estimate | tt | met on the schematic | 73.1253 deg (at least 55) at tt |
| estimate_unity_gain_freq | loop_estimate | tt | met on the schematic | 2.610217 MHz (at least 1.5) at tt |
| estimate_dc_gain | loop_estimate | tt | met on the schematic | 109.2361 dB (at least 80) at tt |
| estimate_closed_loop_ring | loop_estimate | tt | met on the schematic | 1.716169e-05 mV (at most 0.05) at tt |
| estimate_phase_margin | loop_estimate | ss_cold | FAILED (not measured) | 1 of 1 runs gave no value: at ss_cold, the measure ugf_hz, phase_ugf found nothing, and other figures rest on it; see build/sweeps/crossings/loop_estimate.ss_cold/spec/loop_estimate/ss_cold/run.log |
| estimate_unity_gain_freq | loop_estimate | ss_cold | FAILED (not measured) | 1 of 1 runs gave no value: at ss_cold, the measure ugf_hz, phase_ugf found nothing, and other figures rest on it; see build/sweeps/crossings/loop_estimate.ss_cold/spec/loop_estimate/ss_cold/run.log |
| estimate_dc_gain | loop_estimate | ss_cold | FAILED (not measured) | 1 of 1 runs gave no value: at ss_cold, the measure ugf_hz, phase_ugf found nothing, and other figures rest on it; see build/sweeps/crossings/loop_estimate.ss_cold/spec/loop_estimate/ss_cold/run.log |
| estimate_closed_loop_ring | loop_estimate | ss_cold | FAILED (not measured) | 1 of 1 runs gave no value: at ss_cold, the measure ugf_hz, phase_ugf found nothing, and other figures rest on it; see build/sweeps/crossings/loop_estimate.ss_cold/spec/loop_estimate/ss_cold/run.log |
| estimate_phase_margin | loop_estimate | ff_hot | met on the schematic | 65.9079 deg (at least 55) at ff_hot |
| estimate_unity_gain_freq | loop_estimate | ff_hot | met on the schematic | 3.115215 MHz (at least 1.5) at ff_hot |
| estimate_dc_gain | loop_estimate | ff_hot | met on the schematic | 112.2238 dB (at least 80) at ff_hot |
| estimate_closed_loop_ring | loop_estimate | ff_hot | met on the schematic | 1.432508e-05 mV (at most 0.05) at ff_hot |

## 4 Failed runs

The runs below failed, so their figures are missing or incomplete.

| bench | corner | failure | signoff's message |
|---|---|---|---|
| trim | ss_lo | no figures printed (exit 2) | SIGNOFF ERROR: there is no bench trim; there are: loop, psrr, step, noise, idd, offset, startup, system, cal_pos, cal_neg, loop_estimate, headroom |
| trim | ff_lv | no figures printed (exit 2) | SIGNOFF ERROR: there is no bench trim; there are: loop, psrr, step, noise, idd, offset, startup, system, cal_pos, cal_neg, loop_estimate, headroom |
| trim | ss_hot | no figures printed (exit 2) | SIGNOFF ERROR: there is no bench trim; there are: loop, psrr, step, noise, idd, offset, startup, system, cal_pos, cal_neg, loop_estimate, headroom |
| trim | ff_cold | no figures printed (exit 2) | SIGNOFF ERROR: there is no bench trim; there are: loop, psrr, step, noise, idd, offset, startup, system, cal_pos, cal_neg, loop_estimate, headroom |
| loop_estimate | ss_cold | no figures printed (exit 1) | loop_estimate ss_cold: the measure ugf_hz, phase_ugf found nothing, and other figures rest on it; see build/sweeps/crossings/loop_estimate.ss_cold/spec/loop_estimate/ss_cold/run.log |

## 5 Operating points

In the runs below the operating point did not converge, and ngspice fell back to a transient op, which can settle in another state: step at ff_cold, loop_estimate at ss_cold.

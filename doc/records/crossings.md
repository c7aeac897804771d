# twiller crossings record

The benches of the sign-off configuration were run at the four crossings of the specified ranges, and the loop bench with estimated layout loads on the OTA (loop_estimate) at all seven corners. Each bench ran once at each corner by `signoff sim sweeps/crossings.toml`. Its --corner option replaces the corners of every row, so rows that the specification holds at tt alone (function_tt) are judged at the crossings as well. Every bench but loop_estimate simulates the ota as the sign-off configuration gives it, which is its extraction once it has a layout key, and loop_estimate runs with --schematic, on the ota sheet with the estimated loads.

The record was made by `make crossings` on 2026-12-25 at 22:41 UTC from commit ee102631adb6 of branch main of the project, and the runs took 23 minutes. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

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
| gain_db | 110.72 | 106.64 | 108.72 | 108.85 |
| phase_10hz_deg | -90.838 | -90.923 | -91.115 | -90.526 |
| ugf_hz | 3.9371e+06 | 2.328e+06 | 3.0481e+06 | 3.0615e+06 |
| phase_ugf | -113.26 | -96.549 | -99.649 | -97.445 |
| ugf_mhz | 3.9371 | 2.328 | 3.0481 | 3.0615 |
| pm_deg | 66.737 | 83.451 | 80.351 | 82.555 |
| gain_margin_db | 18.615 | 26.918 | 24.975 | 29.691 |
| phase_crossing_mhz | 14.587 | 29.627 | 29.113 | 37.185 |
| ring_pp | 8.2743e-10 | 1.0729e-08 | 4.3943e-08 | 3.7657e-09 |
| ring_mv | 8.2743e-07 | 1.0729e-05 | 4.3943e-05 | 3.7657e-06 |

### 2.2 cc_loop

The figures of cc_loop at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| ugf_hz | 9.0546e+06 | 9.7696e+06 | 9.4814e+06 | 9.7224e+06 |
| phase_ugf | -132.2 | -109.25 | -112.46 | -122.78 |
| ugf_mhz | 9.0546 | 9.7696 | 9.4814 | 9.7224 |
| pm_deg | 47.799 | 70.746 | 67.539 | 57.219 |
| gain_margin_db | 21.115 | 17.222 | 18.394 | 19.532 |
| phase_crossing_mhz | 72.56 | 47.483 | 56.866 | 60.757 |

### 2.3 cc_loop_extracted

The figures of cc_loop_extracted at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| ugf_hz | 7.7714e+06 | 7.4002e+06 | 7.4447e+06 | 7.9526e+06 |
| phase_ugf | -135.85 | -109.53 | -116.82 | -124.96 |
| ugf_mhz | 7.7714 | 7.4002 | 7.4447 | 7.9526 |
| pm_deg | 44.148 | 70.467 | 63.182 | 55.039 |
| gain_margin_db | 22.495 | 19.228 | 20.52 | 20.857 |
| phase_crossing_mhz | 63.196 | 42.303 | 50.827 | 53.462 |

### 2.4 psrr

The figures of psrr at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| psrr_1k_db | 69.579 | 97.837 | 81.487 | 92.001 |
| psrr_100k_db | 51.395 | 53.415 | 52.851 | 73.378 |
| psrr_1meg_db | 31.345 | 33.203 | 32.153 | 37.695 |
| psrr_10meg_db | 22.107 | 38.793 | 32.314 | 25.222 |

### 2.5 step

The figures of step at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_high | 0.89982 | 0.89968 | 0.89969 | 0.89979 |
| final_low | 0.69981 | 0.69967 | 0.69968 | 0.69978 |
| settle_rise_us | 0.23077 | 0.43579 | 0.32603 | 0.35075 |
| settle_fall_us | 0.2941 | 0.44175 | 0.33729 | 0.36351 |
| settle_us | 0.2941 | 0.44175 | 0.33729 | 0.36351 |

### 2.6 startup

The figures of startup at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| final_a | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| final_b | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| final_c | 9.9206e-06 | 9.8244e-06 | 1.1881e-05 | 8.3045e-06 |
| settle_a_us | 0.62981 | 0.43338 | 0.6967 | 0.30101 |
| settle_b_us | 0 | 0 | 0 | 0 |
| settle_c_us | 0.60534 | 0.43008 | 0.67997 | 0.29632 |
| settle_us | 0.62981 | 0.43338 | 0.6967 | 0.30101 |
| ibias_ua | 9.9206 | 9.8244 | 11.881 | 8.3045 |
| held_high | 1.62 | 1.62 | 1.62 | 1.98 |
| held_low | 2.6045e-10 | 3.3153e-08 | 2.9822e-09 | 7.6392e-10 |
| held_zero | 5.1288e-06 | 0.00064396 | 5.8278e-05 | 1.5047e-05 |
| supply | 1.62 | 1.62 | 1.62 | 1.98 |
| out_settle_rest_us | 7.4271 | 6.7588 | 6.2121 | 8.7236 |
| out_settle_high_us | 7.3362 | 6.7588 | 6.376 | 8.6346 |
| out_settle_low_us | 7.4271 | 6.7588 | 6.2121 | 8.6894 |
| out_settle_zero_us | 7.4271 | 6.7588 | 6.2121 | 8.6894 |
| out_settle_us | 7.4271 | 6.7588 | 6.376 | 8.7236 |

### 2.7 trim

The figures of trim at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_0 | 0.92646 | 0.93639 | 0.93608 | 0.92721 |
| ref_0 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_31 | 0.91309 | 0.91797 | 0.91785 | 0.91339 |
| ref_31 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_32 | 0.91268 | 0.91741 | 0.91729 | 0.91297 |
| ref_32 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_63 | 0.90022 | 0.90023 | 0.90023 | 0.90019 |
| ref_63 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_64 | 0.89982 | 0.89968 | 0.89969 | 0.89979 |
| ref_64 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_95 | 0.88734 | 0.88246 | 0.88258 | 0.88699 |
| ref_95 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_96 | 0.88693 | 0.8819 | 0.88203 | 0.88658 |
| ref_96 | 0.9 | 0.9 | 0.9 | 0.9 |
| out_127 | 0.87349 | 0.86334 | 0.86364 | 0.87268 |
| ref_127 | 0.9 | 0.9 | 0.9 | 0.9 |
| range_high_mv | 26.643 | 36.703 | 36.391 | 27.425 |
| range_low_mv | 26.329 | 36.342 | 36.049 | 27.114 |
| range_mv | 26.329 | 36.342 | 36.049 | 27.114 |
| lsb_mv | 0.4171 | 0.57515 | 0.57039 | 0.42944 |
| carry_31_lsb | 0.98946 | 0.97765 | 0.98108 | 0.98059 |
| carry_63_lsb | 0.95158 | 0.94062 | 0.93918 | 0.93914 |
| carry_95_lsb | 0.9861 | 0.97626 | 0.98055 | 0.97523 |
| carry_min_lsb | 0.95158 | 0.94062 | 0.93918 | 0.93914 |
| carry_max_lsb | 0.98946 | 0.97765 | 0.98108 | 0.98059 |

### 2.8 system

The figures of system at each corner are listed below.

| figure | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|
| out_final | 0.90022 | 0.90023 | 0.90023 | 0.90019 |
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
| error_mv | 0.2166 | 0.225 | 0.226 | 0.1922 |
| code | 63 | 63 | 63 | 63 |
| done | 1 | 1 | 1 | 1 |
| search_supply | -0.00023739 | -0.00023435 | -0.0002772 | -0.00021123 |
| idd_search_ua | 237.39 | 234.35 | 277.2 | 211.23 |
| opening_edge | 2.3504e-05..0.0001195 | 2.3504e-05..0.0001195 | 2.3504e-05..0.0001195 | 2.3504e-05..0.0001195 |
| opening_pp | 8.6649e-08..6.7555e-06 | 1.0814e-07..1.9996e-05 | 2.8757e-08..6.1391e-05 | 6.3577e-08..3.3835e-05 |
| recovery_pp_mv | 0.0067555 | 0.019996 | 0.061391 | 0.033835 |

### 2.9 loop_estimate

The figures of loop_estimate at each corner are listed below.

| figure | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_db | 109.25 | 106.35 | 112.08 | 111.13 | 106.96 | 109.09 | 109.22 |
| phase_10hz_deg | -90.686 | -90.543 | -90.413 | -90.845 | -90.95 | -91.143 | -90.524 |
| ugf_hz | 3.1584e+06 | 2.2315e+06 | 4.2558e+06 | 4.0691e+06 | 2.3814e+06 | 3.107e+06 | 3.1389e+06 |
| phase_ugf | -96.916 | -97.608 | -103.75 | -108.04 | -95.188 | -97.986 | -96.604 |
| ugf_mhz | 3.1584 | 2.2315 | 4.2558 | 4.0691 | 2.3814 | 3.107 | 3.1389 |
| pm_deg | 83.084 | 82.392 | 76.253 | 71.964 | 84.812 | 82.014 | 83.396 |
| gain_margin_db | 29.678 | 23.629 | 28.494 | 21.95 | 28.061 | 26.366 | 31.003 |
| phase_crossing_mhz | 43.701 | 20.259 | 50.445 | 21.966 | 36.359 | 36.759 | 45.211 |
| ring_pp | 3.2065e-09 | 2.0216e-08 | 2.1001e-09 | 7.8545e-10 | 1.393e-08 | 3.7348e-08 | 3.2817e-09 |
| ring_mv | 3.2065e-06 | 2.0216e-05 | 2.1001e-06 | 7.8545e-07 | 1.393e-05 | 3.7348e-05 | 3.2817e-06 |

## 3 Rows

Every row that signoff judged in these runs is listed below with its verdict (a miss is written MISSED, a row that got no value FAILED).

| row | bench | corner | verdict | signoff's line |
|---|---|---|---|---|
| phase_margin | loop | ss_lo | met on the schematic | 66.7368 deg (at least 55) at ss_lo |
| unity_gain_freq | loop | ss_lo | met on the schematic | 3.937143 MHz (at least 1.5) at ss_lo |
| dc_gain | loop | ss_lo | met on the schematic | 110.7192 dB (at least 80) at ss_lo |
| closed_loop_ring | loop | ss_lo | met on the schematic | 8.274339e-07 mV (at most 0.05) at ss_lo |
| gain_margin | loop | ss_lo | met on the schematic | 18.61495 dB (at least 10) at ss_lo |
| phase_margin_1v62 | loop | ss_lo | met on the schematic | 66.7368 deg (at least 55) at ss_lo vdd=1.62 |
| schematic_phase_margin | loop | ss_lo | met on the schematic | 66.7368 deg (at least 60) at ss_lo |
| cc_loop_phase_margin | cc_loop | ss_lo | met on the schematic | 47.7989 deg (at least 30) at ss_lo |
| cc_loop_gain_margin | cc_loop | ss_lo | met on the schematic | 21.11465 dB (at least 10) at ss_lo |
| cc_loop_extracted_phase_margin | cc_loop_extracted | ss_lo | met on the schematic | 44.1482 deg (at least 30) at ss_lo |
| cc_loop_extracted_gain_margin | cc_loop_extracted | ss_lo | met on the schematic | 22.4948 dB (at least 10) at ss_lo |
| psrr_1k | psrr | ss_lo | met on the schematic | 69.57923 dB (at least 50) at ss_lo |
| psrr_100k | psrr | ss_lo | met on the schematic | 51.3952 dB (at least 20) at ss_lo |
| psrr_1k_1v62 | psrr | ss_lo | met on the schematic | 69.57923 dB (at least 50) at ss_lo vdd=1.62 |
| settling | step | ss_lo | met on the schematic | 0.2940981 us (at most 2) at ss_lo |
| startup | startup | ss_lo | met on the schematic | 0.6298067 us (at most 10) at ss_lo |
| out_settle | startup | ss_lo | met on the schematic | 7.427068 us (at most 16) at ss_lo |
| trim_range | trim | ss_lo | met on the schematic | 26.3286 mV (at least 20) at ss_lo |
| trim_carry_min | trim | ss_lo | met on the schematic | 0.9515793 LSB (at least 0.5) at ss_lo |
| trim_carry_max | trim | ss_lo | met on the schematic | 0.9894603 LSB (at most 1.5) at ss_lo |
| function_tt | system | ss_lo | met on the schematic | 0.2166 mV (at least -1, at most 1) at ss_lo |
| function | system | ss_lo | met on the schematic | 0.2166 mV (at least -1, at most 1) at ss_lo |
| recovery_pp | system | ss_lo | met on the schematic | 0.006755508 mV (at most 1) at ss_lo |
| estimate_phase_margin | loop_estimate | ss_lo | met on the schematic | 71.9637 deg (at least 57) at ss_lo |
| estimate_gain_margin | loop_estimate | ss_lo | met on the schematic | 21.94968 dB (at least 8) at ss_lo |
| estimate_unity_gain_freq | loop_estimate | ss_lo | met on the schematic | 4.069064 MHz (at least 1.5) at ss_lo |
| estimate_dc_gain | loop_estimate | ss_lo | met on the schematic | 111.1331 dB (at least 80) at ss_lo |
| estimate_closed_loop_ring | loop_estimate | ss_lo | met on the schematic | 7.854501e-07 mV (at most 0.05) at ss_lo |
| phase_margin | loop | ff_lv | met on the schematic | 83.45057 deg (at least 55) at ff_lv |
| unity_gain_freq | loop | ff_lv | met on the schematic | 2.327982 MHz (at least 1.5) at ff_lv |
| dc_gain | loop | ff_lv | met on the schematic | 106.6355 dB (at least 80) at ff_lv |
| closed_loop_ring | loop | ff_lv | met on the schematic | 1.072948e-05 mV (at most 0.05) at ff_lv |
| gain_margin | loop | ff_lv | met on the schematic | 26.91758 dB (at least 10) at ff_lv |
| phase_margin_1v62 | loop | ff_lv | met on the schematic | 83.45057 deg (at least 55) at ff_lv vdd=1.62 |
| schematic_phase_margin | loop | ff_lv | met on the schematic | 83.45057 deg (at least 60) at ff_lv |
| cc_loop_phase_margin | cc_loop | ff_lv | met on the schematic | 70.7457 deg (at least 30) at ff_lv |
| cc_loop_gain_margin | cc_loop | ff_lv | met on the schematic | 17.22209 dB (at least 10) at ff_lv |
| cc_loop_extracted_phase_margin | cc_loop_extracted | ff_lv | met on the schematic | 70.4672 deg (at least 30) at ff_lv |
| cc_loop_extracted_gain_margin | cc_loop_extracted | ff_lv | met on the schematic | 19.22811 dB (at least 10) at ff_lv |
| psrr_1k | psrr | ff_lv | met on the schematic | 97.83662 dB (at least 50) at ff_lv |
| psrr_100k | psrr | ff_lv | met on the schematic | 53.41501 dB (at least 20) at ff_lv |
| psrr_1k_1v62 | psrr | ff_lv | met on the schematic | 97.83662 dB (at least 50) at ff_lv vdd=1.62 |
| settling | step | ff_lv | met on the schematic | 0.4417464 us (at most 2) at ff_lv |
| startup | startup | ff_lv | met on the schematic | 0.4333824 us (at most 10) at ff_lv |
| out_settle | startup | ff_lv | met on the schematic | 6.75885 us (at most 16) at ff_lv |
| trim_range | trim | ff_lv | met on the schematic | 36.3418 mV (at least 20) at ff_lv |
| trim_carry_min | trim | ff_lv | met on the schematic | 0.940621 LSB (at least 0.5) at ff_lv |
| trim_carry_max | trim | ff_lv | met on the schematic | 0.9776547 LSB (at most 1.5) at ff_lv |
| function_tt | system | ff_lv | met on the schematic | 0.225 mV (at least -1, at most 1) at ff_lv |
| function | system | ff_lv | met on the schematic | 0.225 mV (at least -1, at most 1) at ff_lv |
| recovery_pp | system | ff_lv | met on the schematic | 0.01999557 mV (at most 1) at ff_lv |
| estimate_phase_margin | loop_estimate | ff_lv | met on the schematic | 84.81203 deg (at least 57) at ff_lv |
| estimate_gain_margin | loop_estimate | ff_lv | met on the schematic | 28.06081 dB (at least 8) at ff_lv |
| estimate_unity_gain_freq | loop_estimate | ff_lv | met on the schematic | 2.381394 MHz (at least 1.5) at ff_lv |
| estimate_dc_gain | loop_estimate | ff_lv | met on the schematic | 106.9634 dB (at least 80) at ff_lv |
| estimate_closed_loop_ring | loop_estimate | ff_lv | met on the schematic | 1.393039e-05 mV (at most 0.05) at ff_lv |
| phase_margin | loop | ss_hot | met on the schematic | 80.35057 deg (at least 55) at ss_hot |
| unity_gain_freq | loop | ss_hot | met on the schematic | 3.048086 MHz (at least 1.5) at ss_hot |
| dc_gain | loop | ss_hot | met on the schematic | 108.7198 dB (at least 80) at ss_hot |
| closed_loop_ring | loop | ss_hot | met on the schematic | 4.394259e-05 mV (at most 0.05) at ss_hot |
| gain_margin | loop | ss_hot | met on the schematic | 24.9749 dB (at least 10) at ss_hot |
| phase_margin_1v62 | loop | ss_hot | met on the schematic | 80.35057 deg (at least 55) at ss_hot vdd=1.62 |
| schematic_phase_margin | loop | ss_hot | met on the schematic | 80.35057 deg (at least 60) at ss_hot |
| cc_loop_phase_margin | cc_loop | ss_hot | met on the schematic | 67.5388 deg (at least 30) at ss_hot |
| cc_loop_gain_margin | cc_loop | ss_hot | met on the schematic | 18.39405 dB (at least 10) at ss_hot |
| cc_loop_extracted_phase_margin | cc_loop_extracted | ss_hot | met on the schematic | 63.1817 deg (at least 30) at ss_hot |
| cc_loop_extracted_gain_margin | cc_loop_extracted | ss_hot | met on the schematic | 20.52036 dB (at least 10) at ss_hot |
| psrr_1k | psrr | ss_hot | met on the schematic | 81.48691 dB (at least 50) at ss_hot |
| psrr_100k | psrr | ss_hot | met on the schematic | 52.851 dB (at least 20) at ss_hot |
| psrr_1k_1v62 | psrr | ss_hot | met on the schematic | 81.48691 dB (at least 50) at ss_hot vdd=1.62 |
| settling | step | ss_hot | met on the schematic | 0.3372855 us (at most 2) at ss_hot |
| startup | startup | ss_hot | met on the schematic | 0.6966956 us (at most 10) at ss_hot |
| out_settle | startup | ss_hot | met on the schematic | 6.375995 us (at most 16) at ss_hot |
| trim_range | trim | ss_hot | met on the schematic | 36.0487 mV (at least 20) at ss_hot |
| trim_carry_min | trim | ss_hot | met on the schematic | 0.9391759 LSB (at least 0.5) at ss_hot |
| trim_carry_max | trim | ss_hot | met on the schematic | 0.9810768 LSB (at most 1.5) at ss_hot |
| function_tt | system | ss_hot | met on the schematic | 0.226 mV (at least -1, at most 1) at ss_hot |
| function | system | ss_hot | met on the schematic | 0.226 mV (at least -1, at most 1) at ss_hot |
| recovery_pp | system | ss_hot | met on the schematic | 0.06139107 mV (at most 1) at ss_hot |
| estimate_phase_margin | loop_estimate | ss_hot | met on the schematic | 82.01416 deg (at least 57) at ss_hot |
| estimate_gain_margin | loop_estimate | ss_hot | met on the schematic | 26.36639 dB (at least 8) at ss_hot |
| estimate_unity_gain_freq | loop_estimate | ss_hot | met on the schematic | 3.107025 MHz (at least 1.5) at ss_hot |
| estimate_dc_gain | loop_estimate | ss_hot | met on the schematic | 109.0867 dB (at least 80) at ss_hot |
| estimate_closed_loop_ring | loop_estimate | ss_hot | met on the schematic | 3.734789e-05 mV (at most 0.05) at ss_hot |
| phase_margin | loop | ff_cold | met on the schematic | 82.55486 deg (at least 55) at ff_cold |
| unity_gain_freq | loop | ff_cold | met on the schematic | 3.061528 MHz (at least 1.5) at ff_cold |
| dc_gain | loop | ff_cold | met on the schematic | 108.8512 dB (at least 80) at ff_cold |
| closed_loop_ring | loop | ff_cold | met on the schematic | 3.765678e-06 mV (at most 0.05) at ff_cold |
| gain_margin | loop | ff_cold | met on the schematic | 29.69063 dB (at least 10) at ff_cold |
| phase_margin_1v62 | loop | ff_cold | met on the schematic | 81.73812 deg (at least 55) at ff_cold vdd=1.62 |
| schematic_phase_margin | loop | ff_cold | met on the schematic | 82.55486 deg (at least 60) at ff_cold |
| cc_loop_phase_margin | cc_loop | ff_cold | met on the schematic | 57.2195 deg (at least 30) at ff_cold |
| cc_loop_gain_margin | cc_loop | ff_cold | met on the schematic | 19.53204 dB (at least 10) at ff_cold |
| cc_loop_extracted_phase_margin | cc_loop_extracted | ff_cold | met on the schematic | 55.0386 deg (at least 30) at ff_cold |
| cc_loop_extracted_gain_margin | cc_loop_extracted | ff_cold | met on the schematic | 20.8567 dB (at least 10) at ff_cold |
| psrr_1k | psrr | ff_cold | met on the schematic | 92.00131 dB (at least 50) at ff_cold |
| psrr_100k | psrr | ff_cold | met on the schematic | 73.37791 dB (at least 20) at ff_cold |
| psrr_1k_1v62 | psrr | ff_cold | met on the schematic | 84.1459 dB (at least 50) at ff_cold vdd=1.62 |
| settling | step | ff_cold | met on the schematic | 0.3635076 us (at most 2) at ff_cold |
| startup | startup | ff_cold | met on the schematic | 0.3010096 us (at most 10) at ff_cold |
| out_settle | startup | ff_cold | met on the schematic | 8.723565 us (at most 16) at ff_cold |
| trim_range | trim | ff_cold | met on the schematic | 27.1138 mV (at least 20) at ff_cold |
| trim_carry_min | trim | ff_cold | met on the schematic | 0.9391366 LSB (at least 0.5) at ff_cold |
| trim_carry_max | trim | ff_cold | met on the schematic | 0.9805862 LSB (at most 1.5) at ff_cold |
| function_tt | system | ff_cold | met on the schematic | 0.1922 mV (at least -1, at most 1) at ff_cold |
| function | system | ff_cold | met on the schematic | 0.1922 mV (at least -1, at most 1) at ff_cold |
| recovery_pp | system | ff_cold | met on the schematic | 0.03383485 mV (at most 1) at ff_cold |
| estimate_phase_margin | loop_estimate | ff_cold | met on the schematic | 83.39619 deg (at least 57) at ff_cold |
| estimate_gain_margin | loop_estimate | ff_cold | met on the schematic | 31.00342 dB (at least 8) at ff_cold |
| estimate_unity_gain_freq | loop_estimate | ff_cold | met on the schematic | 3.13893 MHz (at least 1.5) at ff_cold |
| estimate_dc_gain | loop_estimate | ff_cold | met on the schematic | 109.2188 dB (at least 80) at ff_cold |
| estimate_closed_loop_ring | loop_estimate | ff_cold | met on the schematic | 3.281685e-06 mV (at most 0.05) at ff_cold |
| estimate_phase_margin | loop_estimate | tt | met on the schematic | 83.08439 deg (at least 57) at tt |
| estimate_gain_margin | loop_estimate | tt | met on the schematic | 29.67807 dB (at least 8) at tt |
| estimate_unity_gain_freq | loop_estimate | tt | met on the schematic | 3.158399 MHz (at least 1.5) at tt |
| estimate_dc_gain | loop_estimate | tt | met on the schematic | 109.2471 dB (at least 80) at tt |
| estimate_closed_loop_ring | loop_estimate | tt | met on the schematic | 3.206454e-06 mV (at most 0.05) at tt |
| estimate_phase_margin | loop_estimate | ss_cold | met on the schematic | 82.39159 deg (at least 57) at ss_cold |
| estimate_gain_margin | loop_estimate | ss_cold | met on the schematic | 23.62875 dB (at least 8) at ss_cold |
| estimate_unity_gain_freq | loop_estimate | ss_cold | met on the schematic | 2.231521 MHz (at least 1.5) at ss_cold |
| estimate_dc_gain | loop_estimate | ss_cold | met on the schematic | 106.3519 dB (at least 80) at ss_cold |
| estimate_closed_loop_ring | loop_estimate | ss_cold | met on the schematic | 2.021582e-05 mV (at most 0.05) at ss_cold |
| estimate_phase_margin | loop_estimate | ff_hot | met on the schematic | 76.2533 deg (at least 57) at ff_hot |
| estimate_gain_margin | loop_estimate | ff_hot | met on the schematic | 28.4943 dB (at least 8) at ff_hot |
| estimate_unity_gain_freq | loop_estimate | ff_hot | met on the schematic | 4.255817 MHz (at least 1.5) at ff_hot |
| estimate_dc_gain | loop_estimate | ff_hot | met on the schematic | 112.0784 dB (at least 80) at ff_hot |
| estimate_closed_loop_ring | loop_estimate | ff_hot | met on the schematic | 2.100149e-06 mV (at most 0.05) at ff_hot |

## 4 Failed runs

Every run finished.

## 5 Operating points

In the runs below the operating point did not converge, and ngspice fell back to a transient op, which can settle in another state: cc_loop_extracted at ff_cold, loop_estimate at ss_cold, loop_estimate at ss_lo.

# twiller model record

The model's residual offset after the trim search was drawn over 1000 mismatch samples at each corner, with seed 2026. Each sample draws its untrimmed offset from the normal distribution of the offset bench's 30 samples, its code step from the spread of the trim bench's step, and an error for each of the 127 steering units from the spread of the trim bench's carry steps, all in the 30-sample transistor record of make mismatch (doc/records/mismatch.md). The search runs as trim_sar does, with the open-phase gain of the fitted loop (2 pi f_u times 12 us). The latch offset is taken as zero, because no mismatch record of the latch exists; referred through the open-phase gain of 150 or more, 10 mV of latch offset moves the input by under 0.07 mV.

The record was made by `make records` on 2026-12-25, from 07:02 UTC, at commit 887b7eb, with parameters fitted afresh by the model bench (`signoff sim signoff/twiller.toml model`) on the extracted ota at each corner. Their copies are in twiller/corners/.

## 1 Inputs from the transistor record

The spreads drawn at each corner are listed below, with the fitted code step and open-phase gain.

| corner | untrimmed mean (mV) | untrimmed sigma (mV) | code step spread (%) | unit sigma (%) | code step (mV) | open-phase gain |
|---|---|---|---|---|---|---|
| tt | -1.22 | 6.67 | 6.04 | 9.80 | 0.616 | 201 |
| ss_cold | -1.44 | 7.73 | 8.25 | 12.10 | 0.542 | 137 |
| ff_hot | -1.68 | 5.73 | 4.47 | 7.99 | 0.680 | 277 |

## 2 Residual offset

The residual offset over 1000 samples is listed below. A sample fails beyond 1 mV, the specification's limit after calibration.

| corner | injected (mV) | mean (mV) | sigma (mV) | min (mV) | max (mV) | beyond 1 mV |
|---|---|---|---|---|---|---|
| tt | +0 | 0.326 | 0.214 | 0.002 | 2.076 | 11 of 1000 |
| tt | +15 | 0.334 | 0.216 | 0.001 | 1.351 | 7 of 1000 |
| tt | -15 | 0.326 | 0.207 | 0.001 | 1.441 | 5 of 1000 |
| ss_cold | +0 | 0.298 | 0.210 | 0.000 | 2.144 | 8 of 1000 |
| ss_cold | +15 | 0.299 | 0.269 | 0.001 | 5.592 | 6 of 1000 |
| ss_cold | -15 | 0.258 | 0.372 | -4.746 | 1.032 | 10 of 1000 |
| ff_hot | +0 | 0.362 | 0.248 | 0.000 | 2.281 | 13 of 1000 |
| ff_hot | +15 | 0.350 | 0.223 | 0.000 | 1.584 | 5 of 1000 |
| ff_hot | -15 | 0.365 | 0.214 | 0.001 | 1.123 | 2 of 1000 |

## 3 Integrated output noise

The output noise of the unity-gain buffer integrated from 1 Hz to 10 MHz is listed below, from the model's input-referred white and flicker sources through its closed loop, and from the extracted ota's own .noise run in the same bench.

| corner | model (uV rms) | extracted (uV rms) | white (nV/rtHz) | flicker corner (kHz) |
|---|---|---|---|---|
| tt | 477 | 698 | 223 | 18.9 |
| ss_cold | 497 | 661 | 247 | 19.8 |
| ff_hot | 503 | 842 | 199 | 18.0 |

## 4 Reduced form

Eq. 17 of the single-Miller review (Section 4.3) is set up from the fitted node equations with Cc taken as k Cc, k = gmc1/(gmc1 + gmc2), gmc as both buffers, gm3 as both output devices and Co2 as V2's capacitance. Its poles and zeros are listed below beside those of the node equations (without the cascode pole times), as magnitudes in Hz, with the unity-gain frequency and phase margin of each.

| corner | form | f_u (MHz) | PM (deg) | poles (Hz) | zeros (Hz) |
|---|---|---|---|---|---|
| tt | eq. 17 | 0.84 | 22.3 | 0.0418, 2.68e+05, 5.05e+07, 1.81e+08 | 8.74e+06, 1.55e+08 |
| tt | node equations | 2.66 | 72.3 | 0.0426, 7.27e+04, 2.8e+06, 2.8e+06, 4.03e+06, 1.58e+07, 1.58e+07 | 7.27e+04, 2.34e+06, 3.35e+06, 8.74e+06, 1.29e+07 |
| ss_cold | eq. 17 | 0.68 | 25.8 | 0.0172, 2.74e+05, 4.08e+07, 1.45e+08 | 8.31e+06, 1.24e+08 |
| ss_cold | node equations | 1.81 | 75.8 | 0.0178, 6e+04, 2.52e+06, 2.52e+06, 4.13e+06, 1.41e+07, 1.41e+07 | 5.99e+04, 1.95e+06, 3.16e+06, 8.31e+06, 1.25e+07 |
| ff_hot | eq. 17 | 0.98 | 19.5 | 2.22, 2.45e+05, 6.17e+07, 2.24e+08 | 8.85e+06, 1.91e+08 |
| ff_hot | node equations | 3.67 | 62.2 | 2.25, 8.78e+04, 2.79e+06, 3.38e+06, 3.38e+06, 1.91e+07, 1.91e+07 | 8.77e+04, 2.81e+06, 2.85e+06, 8.87e+06, 1.76e+07 |

## 5 Failures

- tt, +0 mV injected: 11 of 1000 samples beyond 1 mV
- tt, +15 mV injected: 7 of 1000 samples beyond 1 mV
- tt, -15 mV injected: 5 of 1000 samples beyond 1 mV
- ss_cold, +0 mV injected: 8 of 1000 samples beyond 1 mV
- ss_cold, +15 mV injected: 6 of 1000 samples beyond 1 mV
- ss_cold, -15 mV injected: 10 of 1000 samples beyond 1 mV
- ff_hot, +0 mV injected: 13 of 1000 samples beyond 1 mV
- ff_hot, +15 mV injected: 5 of 1000 samples beyond 1 mV
- ff_hot, -15 mV injected: 2 of 1000 samples beyond 1 mV

# twiller model record

The model's residual offset after the trim search was drawn over 1000 mismatch samples at each corner, with seed 2026. Each sample draws its untrimmed offset from the normal distribution of the offset bench's 30 samples, its code step from the spread of the trim bench's step, and an error for each of the 127 steering units from the spread of the trim bench's carry steps, all in the 30-sample transistor record of make mismatch (doc/records/mismatch.md). The search runs as trim_sar does, with the open-phase gain of the fitted loop (2 pi f_u times 12 us). The latch offset is taken as zero, because no mismatch record of the latch exists; referred through the open-phase gain of 150 or more, 10 mV of latch offset moves the input by under 0.07 mV.

The record was made by `make records` on 2026-12-26, from 00:23 UTC, at commit 578a9ba, with parameters fitted afresh by the model bench (`signoff sim signoff/twiller.toml model`) on the extracted ota at each corner. Their copies are in twiller/corners/.

## 1 Inputs from the transistor record

The spreads drawn at each corner are listed below, with the fitted code step and open-phase gain.

| corner | untrimmed mean (mV) | untrimmed sigma (mV) | code step spread (%) | unit sigma (%) | code step (mV) | open-phase gain |
|---|---|---|---|---|---|---|
| tt | -0.25 | 2.50 | 2.88 | 0.75 | 0.490 | 232 |
| ss_cold | -0.22 | 2.92 | 3.90 | 0.94 | 0.421 | 157 |
| ff_hot | -0.33 | 2.23 | 2.11 | 0.59 | 0.583 | 309 |

## 2 Residual offset

The residual offset over 1000 samples is listed below. A sample fails beyond 1 mV, the specification's limit after calibration.

| corner | injected (mV) | mean (mV) | sigma (mV) | min (mV) | max (mV) | beyond 1 mV |
|---|---|---|---|---|---|---|
| tt | +0 | 0.242 | 0.143 | 0.000 | 0.528 | 0 of 1000 |
| tt | +15 | 0.239 | 0.142 | 0.000 | 0.522 | 0 of 1000 |
| tt | -15 | 0.236 | 0.144 | 0.000 | 0.504 | 0 of 1000 |
| ss_cold | +0 | 0.209 | 0.122 | 0.000 | 0.535 | 0 of 1000 |
| ss_cold | +15 | 0.212 | 0.118 | 0.000 | 0.441 | 0 of 1000 |
| ss_cold | -15 | 0.214 | 0.124 | 0.001 | 0.466 | 0 of 1000 |
| ff_hot | +0 | 0.293 | 0.170 | 0.000 | 0.634 | 0 of 1000 |
| ff_hot | +15 | 0.297 | 0.171 | 0.002 | 0.613 | 0 of 1000 |
| ff_hot | -15 | 0.294 | 0.167 | 0.000 | 0.617 | 0 of 1000 |

## 3 Integrated output noise

The output noise of the unity-gain buffer integrated from 1 Hz to 10 MHz is listed below, from the model's input-referred white and flicker sources through its closed loop, and from the extracted ota's own .noise run in the same bench.

| corner | model (uV rms) | extracted (uV rms) | white (nV/rtHz) | flicker corner (kHz) |
|---|---|---|---|---|
| tt | 239 | 425 | 114 | 11.0 |
| ss_cold | 236 | 409 | 123 | 11.8 |
| ff_hot | 258 | 519 | 109 | 10.7 |

## 4 Reduced form

Eq. 17 of the single-Miller review (Section 4.3) is set up from the fitted node equations with Cc taken as k Cc, k = gmc1/(gmc1 + gmc2), gmc as both buffers, gm3 as both output devices and Co2 as V2's capacitance. Its poles and zeros are listed below beside those of the node equations (without the cascode pole times), as magnitudes in Hz, with the unity-gain frequency and phase margin of each.

| corner | form | f_u (MHz) | PM (deg) | poles (Hz) | zeros (Hz) |
|---|---|---|---|---|---|
| tt | eq. 17 | 0.99 | 31.6 | 0.0163, 3.74e+05, 4.08e+07, 1.17e+08 | 4.58e+06, 1.05e+08 |
| tt | node equations | 3.07 | 82.5 | 0.0165, 7.28e+04, 1.84e+05, 4.4e+06, 4.4e+06, 2.18e+07, 2.18e+07 | 7.27e+04, 1.85e+05, 4.58e+06, 4.9e+06, 2.17e+07 |
| ss_cold | eq. 17 | 0.84 | 34.0 | 0.0125, 3.99e+05, 3.38e+07, 9.8e+07 | 4.74e+06, 8.81e+07 |
| ss_cold | node equations | 2.09 | 81.5 | 0.0129, 6e+04, 1.63e+05, 4.26e+06, 4.26e+06, 1.8e+07, 1.8e+07 | 6e+04, 1.63e+05, 4.1e+06, 4.74e+06, 1.78e+07 |
| ff_hot | eq. 17 | 1.07 | 29.7 | 0.247, 3.05e+05, 4.97e+07, 1.43e+08 | 4e+06, 1.29e+08 |
| ff_hot | node equations | 4.09 | 74.0 | 0.249, 8.79e+04, 2.09e+05, 4.32e+06, 4.32e+06, 2.62e+07, 2.62e+07 | 8.78e+04, 2.1e+05, 4e+06, 5.96e+06, 2.67e+07 |

## 5 Failures

None.

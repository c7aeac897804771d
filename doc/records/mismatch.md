# twiller mismatch record

The offset bench and the two calibration benches were run over 2 fixed-seed mismatch samples at each corner by `signoff sim signoff/twiller.toml BENCH --samples N`. Sample n runs with seed n. vos_mv is the offset before trim at code 64, and error_mv the offset 150 us after enable with the final code of the search.

The record was made by `make mismatch SAMPLES=2 MISMATCH_CORNERS='tt'` on 2026-12-25 at 02:27 UTC from commit 3b6ea03b9698 of branch sweeps-work of the project, and the runs took 4 minutes. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 offset at tt

Each sample of offset at tt is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | -0.434 | ran |
| 2 | 2 | 0.4837 | ran |

signoff judged: offset_untrimmed: measured on the schematic, 0.6489119 mV (no limit) at tt, sigma of 2 samples.

## 2 cal_pos at tt

Each sample of cal_pos at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.3344 | 103 | 1 | ran |
| 1 | 1 | 0.1707 | 105 | 1 | ran |
| 2 | 2 | 0.1715 | 104 | 1 | ran |

signoff judged: offset_cal_pos: met on the schematic, 0.3344 mV (at least -1, at most 1) at tt; offset_cal_pos_mismatch: met on the schematic, 0.1715 mV (at least -1, at most 1) at tt sample 2; 2 values from 0.1707 to 0.1715.

## 3 cal_neg at tt

Each sample of cal_neg at tt is listed below.

| sample | seed | error_mv | code | done | run |
|---|---|---|---|---|---|
| nominal | no mismatch | 0.252 | 22 | 1 | ran |
| 1 | 1 | 0.0775 | 20 | 1 | ran |
| 2 | 2 | 0.1589 | 25 | 1 | ran |

signoff judged: offset_cal_neg: met on the schematic, 0.252 mV (at least -1, at most 1) at tt; offset_cal_neg_mismatch: met on the schematic, 0.1589 mV (at least -1, at most 1) at tt sample 2; 2 values from 0.0775 to 0.1589.

## 4 Untrimmed sigma

The sigma of vos_mv that signoff printed for the row offset_untrimmed at each corner is listed below.

| corner | sigma (mV) | samples |
|---|---|---|
| tt | 0.6489119 | 2 |

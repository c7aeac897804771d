# twiller mismatch record

A short record in the form that make mismatch writes.

## 1 offset at tt

Each sample of offset at tt is listed below.

| sample | seed | vos_mv | run |
|---|---|---|---|
| 1 | 1 | -2 | ran |
| 2 | 2 | 4 | ran |
| 3 | 3 | 1 | op by transient fallback |

## 2 trim at tt

Each sample of trim at tt is listed below.

| sample | seed | range_mv | lsb_mv | carry_31_lsb | carry_63_lsb | carry_95_lsb | run |
|---|---|---|---|---|---|---|---|
| nominal | no mismatch | 39 | 0.6 | 1 | 1 | 1 | ran |
| 1 | 1 | 38 | 0.5 | 0.9 | 0.8 | 1.0 | ran |
| 2 | 2 | 40 | 0.7 | 1.1 | 1.2 | 1.0 | ran |
| 3 | 3 | failed | failed | failed | failed | failed | no run log |

## 3 Untrimmed sigma

The sigma of vos_mv at each corner is listed below.

| corner | sigma (mV) | samples |
|---|---|---|
| tt | 3.0 | 3 |

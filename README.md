# twiller

twiller is a self-calibrating 0.9 V reference buffer for SKY130 mixed-signal chips. It holds its reference on a 100 pF decoupling load, and at every power-up it trims its own input offset with a 7-bit current DAC that a successive-approximation search in SystemVerilog sets. With en low its output is high-impedance and it draws only leakage. The core is a three-stage OTA with dual active-capacitive-feedback compensation (DACFC): one Miller capacitor returns through two cascoded common-gate buffers into the first and second stages, and a feed-forward pair places the second zero. A Python model of the buffer, fitted from block simulations at each corner, runs the records that are too long for the transistors. doc/datasheet.md is the IP's datasheet.

```
   ref ─────┬──────────────────────────────┬──────────────┐
            │                              │              │
   inp ─────┼────► (+) ota ─────┬──── out  │  (100 pF)    │
            │      (−)   ▲      │          │              │
            │       ▲  trim[6:0]└──── sense┘              │
            │       │                 │                   │
            └──► cal_switch ◄─────────┤                   │
                    ▲ loop_open       └──► latch (sense vs ref) ──► comp
   en ──► bias ──► ibias
   clk, en ──► trim_sar ──► trim[6:0], loop_open, fire, done ◄── comp
```

## 1 Results

This is revision C of the buffer, which adds a clamp that holds the output stage on through a return from a rail, bias levels that follow the corners, a larger Co1 for the inner loop through Cc, and true simulator shunts (doc/datasheet.md, section 1). The binding figures of the specification are listed below at the three corners. They come from `signoff run signoff/twiller.toml` on commit 75aee97 of 26 December 2026, with the ota simulated from its extraction and the bias, switch and latch from their sheets. That run ended SIGNOFF OPEN: every row held except the six rows of the 1 nF mode, which is not built and stands in signoff/pending, and its six planted faults were caught. `signoff run signoff/ota.toml` on the same commit ended SIGNOFF PASS with DRC, LVS and the ota's own rows. signoff labels the rows of a models configuration "on the schematic", but the ota in them is its extraction. doc/datasheet.md gives every figure with its source.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin (deg) | at least 55 | 82.0 | 79.8 | 73.8 |
| unity-gain frequency (MHz) | at least 1.5 | 3.09 | 2.17 | 4.08 |
| DC open-loop gain (dB) | at least 80 | 108.9 | 106.0 | 111.7 |
| rejection at 1 kHz (dB) | at least 50 | 93.1 | 78.3 | 87.2 |
| settling of a 200 mV step to 1% (us) | at most 2 | 0.35 | 0.50 | 0.27 |
| offset after calibration, +15 mV injected (mV) | within 1 | 0.11 | 0.19 | 0.10 |
| offset after calibration, -15 mV injected (mV) | within 1 | 0.35 | 0.28 | 0.38 |
| offset after calibration, nothing injected (mV) | within 1 | 0.21 | 0.21 | 0.21 |
| supply current (uA) | at most 300 | 255.9 | | |
| bias start-up after enable (us) | at most 10 | 0.43 | 0.65 | 0.28 |
| trim range (mV) | at least 20 | 31.0 | 26.6 | 36.8 |
| model's 1 kHz rejection less the transistors' (dB) | within 3 | -0.86 | -0.33 | -0.50 |

The same run gives the project's own rows: the largest peak-to-peak of out - ref in the microsecond before each opening of the loop is at most 0.014 mV in the system bench and 0.155 mV in the calibration benches (1 mV row; 44.8 mV at ss_cold on revision B's extraction), the inner loop through Cc keeps 51.1 to 69.1 deg on the extraction and the outer loop 21.7 to 28.6 dB of gain margin, and out is within 1% of ref 5.3 to 11.9 us after en from rest, either rail or 0 V (8.1 to 13.0 us on revision B). Over five fixed-seed mismatch samples at tt the offset after calibration is 0.13 to 0.42 mV with +15 mV injected and 0.002 to 0.54 mV with -15 mV. Over 30 fixed-seed samples at each corner (`make mismatch`, commit 50a7efd, extracted ota) the untrimmed offset sigma is 2.23 to 2.92 mV, all 180 calibrations end between -0.061 and 0.573 mV, and the trim carries' mean less 3 sigma is at least 0.65 LSB. At the seven corners of `make crossings` (commit ee10263) the extracted ota keeps at least 18.6 dB of gain margin and 44.1 deg in the inner loop, both at ss_lo, and `make headroom` (commit e87cf27) finds every device that must saturate with 50 mV or more, with one listed exception. With en low the buffer draws 0.0045 uA at tt and takes at most 34 nA into out at ff_hot. The logic bench of trim_sar ends with 0 failures and 0 unknown outputs after reset, and the OpenROAD flow on sky130_fd_sc_hd leaves 797.7 ns of setup slack, 0.089 ns of hold slack and no violation. The input noise at 100 kHz, 113.5 to 128.9 nV/rtHz as a .noise estimate, misses the stretch goal of 60 nV/rtHz and the design's own 120 nV/rtHz at ss_cold, and the drawn ota's box of 143,083 um2 exceeds the design's own 130,000 um2. The items still open are listed in signoff/pending, which CI prints.

## 2 Setting up, running and testing

The EDA tools (xschem, ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME) and the SKY130 kit under PDK_ROOT come with this machine's image. On a fresh machine of that image two commands do the rest of the set-up:

```
apt-get install -y make xvfb
python3 -m pip install -r requirements.txt
```

One command builds everything and runs the main job, the whole-circuit power-up calibration at tt, and one passes the tests:

```
make sim
make test
```

The project needs `signoff`, its sign-off command, which judges what the project builds. Only a run whose last line is SIGNOFF PASS is signed off. CI runs `.ci/run`, which installs what it uses, calls `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/: twiller.toml for the whole buffer, whose ota is simulated from its extraction, and ota.toml for the drawn ota alone.

The targets below run outside CI and write their records and plots into doc/.

| command | runs | writes |
|---|---|---|
| `make records` | the model bench at tt, ss_cold and ff_hot, then the model's residual offset over 1000 mismatch samples and its integrated output noise | doc/records/model.md |
| `make plots` | the model, step and system benches, then the datasheet's curves; the schematic and layout pictures; revision B's system bench at ss_cold, built from its commit in a worktree, for the recovery plot | doc/*.png |
| `make mismatch` | offset, cal_pos, cal_neg and trim over 30 fixed-seed samples at tt, ss_cold and ff_hot | doc/records/mismatch.md |
| `make crossings` | the benches at the four crossings of the specified ranges, and the loop with estimated layout loads | doc/records/crossings.md |
| `make headroom` | Vds less Vdsat of every OTA device on the sheet at seven corners | doc/records/headroom.md |
| `make flow` | trim_sar through the OpenROAD flow on sky130_fd_sc_hd | build/flow/ |

## 3 Sources

The sources are arranged by view, as listed below.

| folder | content |
|---|---|
| xschem/ | leaf sheets of bias, ota, cal_switch and latch, drawn; trim_dac, written by trim_dac.py |
| netlist/ | twiller_analog and twiller, hand-written |
| layout/ | the Magic script that draws the ota with its trim DAC, and the plot script |
| rtl/ | trim_sar and its d_cosim wrapper |
| flow/ | the OpenROAD-flow-scripts configuration of trim_sar and its run script |
| twiller/ | the Python model, its fitting bench, its records, the logic bench and the drift bench |
| bench/ | one ngspice deck per bench, and cc_loop_deck.py, which writes the cc_loop decks from the ota sheet and from its extraction |
| sweeps/, plots/ | the sweep configurations and record scripts, and the plot script |
| tests/ | pytest and cocotb tests, with tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, records and plots |

## 4 License

twiller is released under the Apache License 2.0, the license of the SKY130 kit, and LICENSE holds its text.

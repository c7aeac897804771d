# twiller

twiller is a self-calibrating 0.9 V reference buffer for SKY130 mixed-signal chips. It holds its reference on a 100 pF decoupling load, and at every power-up it trims its own input offset with a 7-bit current DAC that a successive-approximation search sets. The core is a three-stage OTA with dual active-capacitive-feedback compensation (DACFC): one Miller capacitor returns through two cascoded common-gate buffers into the first and second stages, and a feed-forward pair places the second zero.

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

The OTA with its trim DAC is drawn (doc/ota_layout.png, 96,065 um2 bounding box), DRC and LVS clean, and every bench of the whole buffer simulates its capacitance-only extraction, while the bias, switch and latch stay schematic. The table below gives every binding figure of the specification at the three corners. The figures come from the `.ci/run` of 25 December 2026 on commit cc050c8 in a clean clone with an empty HOME, repeated on commit 8aa34b9 with the same figures, which ended SIGNOFF PASS for signoff/ota.toml and SIGNOFF OPEN for signoff/twiller.toml, open only on the rows of the model, the logic bench and the flow. signoff labels the rows of its models configuration "on the schematic", but the ota in them is its extraction.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin (deg) | at least 55 | 71.2 | 75.1 | 61.1 |
| unity-gain frequency (MHz) | at least 1.5 | 2.74 | 1.89 | 3.72 |
| DC open-loop gain (dB) | at least 80 | 108.9 | 105.4 | 112.0 |
| rejection at 1 kHz (dB) | at least 50 | 83.4 | 81.6 | 63.6 |
| settling of a 200 mV step to 1% (us) | at most 2 | 0.26 | 0.48 | 0.21 |
| offset 150 us after enable, +15 mV injected (mV) | within 1 | 0.22 | 0.05 | 0.57 |
| offset 150 us after enable, -15 mV injected (mV) | within 1 | 0.40 | 0.10 | 0.32 |
| offset 150 us after enable, nothing injected (mV) | within 1 | 0.28 | 0.31 | 0.42 |
| supply current (uA) | at most 300 | 256.0 | | |
| bias start-up after enable (us) | at most 10 | 0.43 | 0.68 | 0.28 |
| trim range (mV) | at least 20 | 38.9 | 34.2 | 43.1 |

The project's own rows in the same run are listed below.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain margin (dB) | at least 10 | 30.3 | 15.7 | 29.6 |
| phase margin at 1.62 V (deg) | at least 55 | 70.7 | 75.1 | 60.8 |
| rejection at 1 kHz at 1.62 V (dB) | at least 50 | 80.6 | 81.6 | 63.7 |
| output within 1% of ref after enable (us) | at most 16 | 7.2 | 7.8 | 5.3 |
| smallest and largest trim carry step (LSB) | 0.5 to 1.5 | 0.92, 0.97 | 0.92, 0.98 | 0.93, 0.97 |
| closed-loop ring 4 us after a 5 mV step (mV) | at most 0.05 | 1.1e-5 | 1.3e-5 | 6.6e-6 |

Over 5 fixed-seed mismatch samples at tt the calibrated offset is 0.19 to 0.58 mV with +15 mV injected and 0.14 to 0.56 mV with -15 mV. The untrimmed offset has a sigma of 6.7 mV over 30 samples. Over 30 samples at each corner (make mismatch, doc/records/mismatch.md) the untrimmed sigma is 6.7, 7.7 and 5.7 mV at tt, ss_cold and ff_hot, and cal_neg misses the 1 mV limit in one sample at tt (1.09 mV) and two at ss_cold, where the trim range runs out at code 0 (-1.18 and -3.32 mV). These stay on the pending list. The stretch rows give 55 to 61 dB of rejection at 100 kHz, and 216 to 271 nV/rtHz of input noise at 100 kHz, which misses the stretch limit of 60 nV/rtHz. The noise figure is an estimate from .noise.

The AC figures of the sheet and of the extraction are compared below. The sheet's figures come from `signoff sim signoff/twiller.toml loop` and `psrr` with --schematic on the same tree.

| figure | tt sheet | tt drawn | ss_cold sheet | ss_cold drawn | ff_hot sheet | ff_hot drawn |
|---|---|---|---|---|---|---|
| phase margin (deg) | 74.8 | 71.2 | 77.5 | 75.1 | 68.1 | 61.1 |
| gain margin (dB) | 28.9 | 30.3 | 18.5 | 15.7 | 28.3 | 29.6 |
| unity-gain frequency (MHz) | 2.72 | 2.74 | 1.89 | 1.89 | 3.73 | 3.72 |
| rejection at 1 kHz (dB) | 84.9 | 83.4 | 77.4 | 81.6 | 66.4 | 63.6 |

The crossings of the specified ranges, the mismatch sweeps and the headroom of every OTA device are recorded in doc/records/. At the crossing ss_lo (ss, -40 C, 1.62 V, low passives) the drawn ota has 9.7 dB of gain margin, short of the project's own 10 dB row, and `signoff/pending` lists it with the model, logic and flow rows, the planted faults that wait for them, and the open design cases.

## 2 Ports

The IP is used through the ports of twiller, as listed below. inp is normally tied to ref, and sense to out at the load.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref | input | reference to be held, 0.9 V |
| inp | input | non-inverting input |
| out | output | force output to the 100 pF load |
| sense | input | feedback sense of the output |
| en | input | enable, active high; must stay low until vdd is in range and clk runs |
| clk | input | 1 MHz calibration clock |
| done | output | high once the trim code is final, 128 us to 130 us after en rises |

## 3 Building and testing

The project needs the tools of this machine's image: xschem, ngspice, Icarus Verilog, Magic, Netgen, KLayout, Python 3 and `signoff`, the project's sign-off command, with the SKY130 kit under PDK_ROOT. Only a run of `signoff` that ends in SIGNOFF PASS is signed off.

```
make sim     # builds everything and runs the whole circuit at tt
make test    # builds everything and runs the tests that CI runs
```

`make` alone builds the netlists from the xschem sheets, the trim search for d_cosim and the drawn ota (build/layout/ota.gds). CI runs `.ci/run`, which calls `make test` and then `signoff run` on each configuration in signoff/: twiller.toml for the whole buffer, in which the ota is simulated from its extraction, and ota.toml for the drawn ota alone (DRC, LVS, extraction and its four locked rows).

The sweeps below run outside CI and write their records into doc/records/.

| command | runs | record |
|---|---|---|
| `make crossings` | the benches at the four crossings of the specified ranges, and the loop with estimated layout loads on the sheet at seven corners | crossings.md |
| `make mismatch` | offset, cal_pos and cal_neg over 30 fixed-seed samples at tt, ss_cold and ff_hot | mismatch.md |
| `make headroom` | Vds less Vdsat of every OTA device on the sheet at seven corners | headroom.md |
| `make plots` | the layout plot doc/ota_layout.png | |

## 4 Sources

The sources are arranged by view, as listed below.

| folder | content |
|---|---|
| xschem/ | leaf sheets, written by the scripts beside them, with the kit's xschemrc |
| netlist/ | twiller_analog and twiller, hand-written |
| layout/ | the Magic script that draws the ota with its trim DAC, and the plot script |
| rtl/ | trim_sar and its d_cosim wrapper |
| bench/ | one ngspice deck per bench |
| sweeps/ | the crossings configuration and the record scripts |
| tests/ | pytest tests of the sheets, the benches' measures and the record scripts, with tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the copied limits and the pending list |
| doc/ | design review table, design notes, records and the layout plot |

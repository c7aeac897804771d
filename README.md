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

The table below gives every binding figure of the specification on the schematic, with estimated wire loads and junction areas, at the three corners. The figures come from the run of `signoff run signoff/twiller.toml` of 24 December 2026 on this tree, which ended SIGNOFF OPEN. Nothing here is from an extracted layout, since the OTA is not drawn yet.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin (deg) | at least 55 | 74.0 | 66.4 | 66.9 |
| unity-gain frequency (MHz) | at least 1.5 | 2.59 | 1.87 | 3.11 |
| DC open-loop gain (dB) | at least 80 | 109.2 | 105.7 | 112.2 |
| rejection at 1 kHz (dB) | at least 50 | 75.2 | 81.5 | 61.0 |
| settling of a 200 mV step to 1% (us) | at most 2 | 0.38 | 0.74 | 0.34 |
| offset 150 us after enable, +15 mV injected (mV) | within 1 | 0.33 | 0.11 | 0.33 |
| offset 150 us after enable, -15 mV injected (mV) | within 1 | 0.25 | 0.27 | 0.35 |
| offset 150 us after enable, nothing injected (mV) | within 1 | 0.31 | 0.08 | 0.01 |
| supply current (uA) | at most 300 | 198.6 | | |
| bias start-up after enable (us) | at most 10 | 0.43 | 0.67 | 0.28 |

Over 5 fixed-seed mismatch samples at tt the calibrated offset is 0.02 to 0.17 mV with +15 mV injected and 0.08 to 0.20 mV with -15 mV. The untrimmed offset has a sigma of 4.2 mV over 30 samples, in the same run and again after the offset bench took its operating point with en high. The stretch rows give 44 to 59 dB of rejection at 100 kHz, and 154 to 183 nV/rtHz of input noise at 100 kHz, which misses the stretch limit of 60 nV/rtHz. The noise figure is an estimate from .noise.

Every row at every corner is printed by the same run, and `signoff/pending` lists what is not built or not met yet: the Python model, the logic bench and flow, the layout with its extracted rows, the planted faults and the open design cases.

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

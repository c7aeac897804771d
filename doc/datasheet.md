# twiller datasheet

Self-calibrating 0.9 V reference buffer for SKY130, 100 pF load, 7-bit power-up offset trim.

## 1 Description

twiller buffers a mid-rail reference onto a 100 pF decoupling capacitor beside switching logic, for an ADC reference or a common-mode node. Its core is a three-stage OTA with dual active-capacitive-feedback compensation (DACFC). A folded nfet_01v8_lvt input pair (60/1, 5 uA) drives V1, an NMOS second stage turned by a PMOS mirror drives V2, and a class-AB output drives the load, with the PMOS gate coupled from V2 by CB and biased from a replica through RB. A clamp that is off at the quiescent point keeps V2 from falling far below its quiescent level, so that both output devices conduct when out returns from a rail. One Miller capacitor Cc (6.1 pF) runs from out to vc, the joined sources of two cascoded common-gate buffers that return its current into V1 and V2 in the ratio 10 to 8, and a feed-forward pair places a second zero. At every rising edge of en a successive-approximation search (trim_sar, SystemVerilog) sets a 7-bit current DAC in the first-stage load until the latch sees no offset. With en low the output stage is off on both sides and out is high-impedance.

This is revision C. Revision B raised gm1 about 2.2 times over the first revision with Cc and the buffer sink, ran the folding sources, sinks and mirror at longer channels, drew the trim units 6/20 and added the disabled state. Revision C keeps that core and mends four faults that no row of revision B saw (design notes, section 9):

- The V2 clamp (MVI, MVD, MVF, MVE). On revision B's extraction out rang at 2.5 to 3 MHz after every return from a rail, with 44.8 mV peak to peak in the microsecond before an opening of the loop at ss_cold (system bench, commit fd3228b, before the clamp). Revision C reads 0.014 mV there (section 4).
- Bias levels that follow the corners. The fold source sink MBFN has its own low-overdrive line, and the buffer cascode stands on a replica of vc, so every device that must saturate keeps 50 mV at seven corners, with one listed exception (doc/records/headroom.md).
- The inner loop through Cc. Co1 grew from 35 um to 45 um square (4.1 pF), and the inner loop keeps 44.1 deg and the outer loop 18.6 dB of gain margin at the crossing ss_lo on the extraction, where revision B had 24.6 deg and 8.1 dB (doc/records/crossings.md).
- The simulator's shunts. Both configurations shunt every node with 1 TOhm instead of 10 GOhm, which had pulled the trim carries to 0.76 to 0.87 LSB; they are now 0.94 to 0.99 LSB. MEV holds V1 at vss with en low, which the extraction showed floating.

The untrimmed offset sigma is 2.50 mV at tt (2.05 mV on revision B) and the input noise at 100 kHz 113.5 to 128.9 nV/rtHz, both on the extracted ota.

```
   ref ─────┬──────────────────────────────┬──────────────┐
            │                              │              │
   inp ─────┼────► (+) ota ─────┬──── out  │  (100 pF)    │
            │      (−)   ▲      │          │              │
            │       ▲  trim[6:0]└──── sense┘              │
            │       │                 │                   │
            └──► cal_switch ◄─────────┤                   │
                    ▲ loop_open       └──► latch (sense vs ref) ──► comp
   en ──► bias ──► ibias, ota
   clk, en ──► trim_sar ──► trim[6:0], loop_open, fire, done ◄── comp
```

The blocks and their sources are listed below.

| block | view | content |
|---|---|---|
| ota | xschem/ota.sch, layout/ota.tcl | three-stage DACFC OTA with the V2 clamp, the trim DAC and its start-up boost, drawn and extracted |
| trim_dac | xschem/trim_dac.sch, written by trim_dac.py | 16 reference and 127 steering units of 6/20 nfet_01v8, one cascode per bit |
| bias | xschem/bias.sch | beta-multiplier constant-gm bias with start-up and power-down |
| cal_switch | xschem/cal_switch.sch | transmission gates that move inn between sense and ref |
| latch | xschem/latch.sch | StrongARM comparator with a set-reset latch |
| trim_sar | rtl/trim_sar.sv | search sequencer and trim register |
| twiller | netlist/twiller.spice | the analog blocks with trim_sar through d_cosim |

## 2 Ports

The ports of twiller are listed below. In normal use inp is tied to ref, and sense to out at the load.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref | input | reference to be held, 0.9 V, also the calibration reference |
| inp | input | non-inverting input |
| out | output | force output to the load |
| sense | input | feedback sense of the output |
| en | input | enable, active high; low powers the bias down, resets the search and leaves out high-impedance |
| clk | input | 1 MHz calibration clock |
| done | output | high once the trim code is final, 130 us after en rises |

## 3 Operating conditions

The buffer is specified and verified under the conditions below.

| parameter | value |
|---|---|
| supply vdd | 1.62 V to 1.98 V |
| temperature | -40 C to 105 C |
| load on out | 100 pF |
| input and reference level | 0.9 V; steps verified from 0.7 V to 1.0 V |
| source impedance of ref, inp, en and clk | 1 kOhm with 2 ns edges |
| clock | 1 MHz |
| en | held low until vdd is in range and clk runs |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Four crossings of these ranges were run outside CI (doc/records/crossings.md).

## 4 Electrical characteristics

Every figure below is marked by its source. Extracted means the ota simulated from its capacitance-only extraction inside the whole buffer, with bias, switch and latch from their sheets with estimated wire loads. Schematic means the ota from its sheet. Model means the Python model fitted at the same corner. Unless a row says otherwise, the figures come from `signoff run signoff/twiller.toml` on commit 75aee97 (26 December 2026), whose rows all held except the six 1 nF rows, which are not built and stand in signoff/pending. Minimum and maximum are taken over tt, ss_cold and ff_hot, and typical is tt.

| parameter | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| phase margin, unity gain, 100 pF | at least 55 | 73.8 | 82.0 | 82.0 | deg | extracted |
| unity-gain frequency | at least 1.5 | 2.17 | 3.09 | 4.08 | MHz | extracted |
| DC open-loop gain (at 10 Hz) | at least 80 | 106.0 | 108.9 | 111.7 | dB | extracted |
| rejection of vdd ripple at 1 kHz | at least 50 | 78.3 | 93.1 | 93.1 | dB | extracted |
| settling of a 200 mV step (0.7 V to 0.9 V) to 1% | at most 2 | 0.27 | 0.35 | 0.50 | us | extracted |
| offset 150 us after enable, +15 mV injected | within ±1 | 0.10 | 0.11 | 0.19 | mV | extracted |
| offset 150 us after enable, -15 mV injected | within ±1 | 0.28 | 0.35 | 0.38 | mV | extracted |
| offset after the power-up calibration, nothing injected | within ±1 | 0.21 | 0.21 | 0.21 | mV | extracted |
| supply current, calibrated and idle, tt | at most 300 | | 255.9 | | uA | extracted |
| bias start-up after enable, within 10% | at most 10 | 0.28 | 0.43 | 0.65 | us | extracted |
| trim range, smaller side of code 64 | at least 20 | 26.6 | 31.0 | 36.8 | mV | extracted |
| model's rejection at 1 kHz less the transistors' | within ±3 | -0.86 | -0.86 | -0.33 | dB | model and extracted |

The phase margin and rejection rows hold at 1.62 V as well (the run's rows at 1.62 V are in the next table). The five fixed-seed mismatch samples of the same run at tt give 0.13 to 0.42 mV after calibration with +15 mV injected and 0.002 to 0.54 mV with -15 mV. The project's own rows of the same run are listed below.

| parameter | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain margin | at least 10 | 21.7 | 28.6 | 28.6 | dB | extracted |
| closed-loop ring 4 us after a 5 mV step | at most 0.05 | 2.0e-6 | 2.0e-6 | 1.8e-5 | mV | extracted |
| phase margin of the inner loop through Cc, outer loop open | at least 30 | 51.1 | 59.1 | 69.1 | deg | extracted |
| the same, on the ota sheet | at least 30 | 55.3 | 62.6 | 70.0 | deg | schematic |
| gain margin of the inner loop through Cc | at least 10 | 20.7 | 20.7 | 21.0 | dB | extracted |
| closed-loop poles of the model in the right half-plane | 0 | 0 | 0 | 0 | | model |
| phase margin at 1.62 V | at least 55 | 72.9 | 80.8 | 80.8 | deg | extracted |
| rejection at 1 kHz at 1.62 V | at least 50 | 78.3 | 84.3 | 93.6 | dB | extracted |
| settling of a 200 mV step from 0.8 V to 1.0 V | at most 2 | 0.27 | 0.35 | 0.49 | us | extracted |
| output within 1% of ref after enable, from rest, vdd, vss or 0 V after a power-down | at most 16 | 5.3 | 7.3 | 11.9 | us | extracted |
| largest peak-to-peak of out - ref in the microsecond before each opening of the loop, system | at most 1 | 0.008 | 0.009 | 0.014 | mV | extracted |
| the same in cal_pos | at most 1 | 0.006 | 0.006 | 0.023 | mV | extracted |
| the same in cal_neg | at most 1 | 0.120 | 0.120 | 0.155 | mV | extracted |
| smallest trim carry step (31/32, 63/64, 95/96) | at least 0.5 | 0.944 | 0.945 | 0.945 | LSB | extracted |
| greatest trim carry step | at most 1.5 | 0.979 | 0.983 | 0.987 | LSB | extracted |
| offset after an en pulse low for 2 us in the middle of the search | within ±1 | 0.21 | 0.21 | 0.21 | mV | extracted |
| supply current with en low, tt | at most 1 | | 0.0045 | | uA | extracted |
| current into out with en low, out at 0 V or at vdd | at most 100 | 0.05 | 0.09 | 34.1 | nA | extracted |

The stretch and reported rows of the same run are listed below. The noise is an estimate from .noise, since ngspice has no periodic noise analysis.

| parameter | goal | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| rejection at 100 kHz | at least 20 | 56.5 | 66.8 | 66.8 | dB | extracted |
| input noise at 100 kHz | at most 60 (missed) | 113.5 | 119.3 | 128.9 | nV/rtHz | extracted |
| offset before trim, sigma of 30 samples at tt | | | 2.50 | | mV | extracted |
| drift of the offset calibrated at 27 C, code held, -40 C to 105 C, nominal sample | | 0.13 | 0.22 | 0.22 | uV/C | extracted |
| core area, bounding box of the drawn ota | | | 143,083 | | um2 | layout |

## 5 Disabled state and power-up

With en low the bias is off, MEP pulls the PMOS output gate to vdd, MEN pulls V2 to vss and MEV pulls V1 to vss, so both output devices are off and out keeps whatever the load holds. Without MEV, V1 floated with en low and settled at 1.70 V when out was held at vdd, so the second stage drew 154 uA at tt on the extraction (design note 9.10). The figures below come from the disabled, start-up and system benches of the same run.

| condition | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|
| supply current with en low | 0.0045 | 0.0015 | 0.79 | uA | extracted |
| current into out with en low, worse of out at 0 V and at vdd | 0.09 | 0.05 | 34.1 | nA | extracted |
| supply current of the analog blocks during the search (20 us to 130 us after en) | 244.7 | 174.5 | 345.8 | uA | extracted |
| output within 1% of ref after en, worst of the four starts | 7.3 | 11.9 | 5.3 | us | extracted |

Revision B's run on commit 9124085 read 8.1, 13.0 and 5.1 us in the last row. The four starts are from rest, with out held at vdd, with out held at vss, and from 0 V after a power-down.

While the search runs, out follows the open-loop ramp of each trial and swings between the rails in the open phases, so a load must not use it until done rises. The trim reference gate carries about 45 pF of unit gates, which MDR alone would charge in some 70 us. MDB adds about 2.5 uA through MDBS until the sensor MDS ends the boost about 40 mV below the settled level, so the reference settles before the second bit is decided.

Each open phase of the search leaves out at a rail, and the loop must settle from there before the next opening. On revision B the output stage then turned its halves off in turn and out rang at 2.5 to 3 MHz. Revision C's clamp holds V2 55 to 135 mV below its quiescent level while out sits at the upper rail, so MON keeps conducting and CB cannot lift pgate past MOP's threshold. The plot below sets the system bench at ss_cold on revision C (`make plots`, commit 75aee97) beside the same bench on revision B (commit 097a0b7, built and run by the same target), both with the extracted ota.

![Recovery from the rails at ss_cold, revision B and C](recovery.png)

On revision B out rings with up to about 80 mV peak to peak from 9.5 us after en until about 16 us, and again after the returns from the rail at about 52 us and 67 us. On revision C no ring is seen. The clamp also holds V2 when out must rise from vss at power-up, so pgate then falls only through RB, and out rises more slowly: it reaches 0.46 V 9 us after en at ss_cold and overshoots once, to 246 mV above ref, at 11.5 us before it settles with no ring (design note 9.12). The start-up row holds at every corner. When en rises, V2 leaves vss while MEP has just released pgate, so CB lifts pgate 0.7 to 0.86 V above vdd for under a microsecond until the drain junction of MEP conducts (pending item pgate_startup_overshoot); revision B does the same.

## 6 Calibration

After en rises the search holds the buffer in unity gain at code 64 while the bias and output settle, then decides the seven bits MSB first. For each bit the loop is closed for 4 us and opened for 12 us, so that the OTA integrates its residual offset onto out, and the latch fires in the last open cycle. comp high keeps the trial bit, because a higher code lowers out. The timeline from the rise of en is listed below.

| time after en | action |
|---|---|
| 0 to 2 us | en is synchronised into the clk domain and the bias starts |
| 2 to 18 us | unity gain at code 64 |
| 18 to 130 us | seven bits of 16 us, loop_open high for the last 12 us, fire in the last cycle |
| 130 us | final code applied, loop closed, done rises |
| 150 us | offset measured as v(out) - v(ref) |

The run below is the system bench at tt (`make plots`, commit 75aee97, extracted ota), with no offset injected. It ends at code 63 with 0.21 mV of offset.

![Power-up calibration at tt](calibration.png)

Over 30 fixed-seed mismatch samples at each corner (`make mismatch`, doc/records/mismatch.md, commit 50a7efd, extracted ota), the untrimmed offset sigma is 2.50, 2.92 and 2.23 mV at tt, ss_cold and ff_hot, against 2.05, 2.46 and 1.69 mV on revision B. Every one of the 180 runs of cal_pos and cal_neg ends within the 1 mV limit, from -0.061 to 0.573 mV. The trim bench over the same samples gives the figures below. With the simulator's shunts at 1 TOhm the three carries sit at 0.94 to 0.99 LSB on the nominal circuit, where 10 GOhm had given 0.76 to 0.87 LSB on revision B (design review R5-4), and the carries' mean less 3 sigma is at least 0.65 LSB at every corner.

| corner | range, smaller side, min over samples (mV) | LSB, mean and max (mV) | carry 63 to 64, mean and sigma (LSB) | carries, mean less and plus 3 sigma (LSB) |
|---|---|---|---|---|
| tt | 29.7 | 0.498, 0.535 | 0.96, 0.08 | 0.71 to 1.21 |
| ss_cold | 25.1 | 0.431, 0.475 | 0.96, 0.10 | 0.65 to 1.27 |
| ff_hot | 35.8 | 0.589, 0.621 | 0.95, 0.07 | 0.76 to 1.15 |

The model draws 1000 samples at each corner from those spreads (`make records`, doc/records/model.md, commit 578a9ba). The figures below are the model's.

| corner | residual with +15 mV, mean and sigma (mV) | with -15 mV (mV) | samples beyond 1 mV, +15 / -15 / 0 mV injected |
|---|---|---|---|
| tt | 0.24, 0.14 | 0.24, 0.14 | 0 / 0 / 0 of 1000 |
| ss_cold | 0.21, 0.12 | 0.21, 0.12 | 0 / 0 / 0 of 1000 |
| ff_hot | 0.30, 0.17 | 0.29, 0.17 | 0 / 0 / 0 of 1000 |

The search truncates, so the residual lies between 0 and one LSB with a mean near half an LSB; centring it is not built (pending item residual_centring).

The histogram below sets the model's residual at tt beside the 30 transistor samples of cal_pos and cal_neg.

![Residual offset, model and transistors](residual.png)

## 7 Compensation

The loop is designed from the circuit's node equations, with eq. 17 of Grasso, Marano, Palumbo and Pennisi, "Single Miller capacitor frequency compensation techniques: Theoretical comparison and critical review" (Section 4.3) as their reduced form. Only the share k = gmc1/(gmc1 + gmc2) = 10/18 of the Miller current reaches V1, so the unity-gain frequency is gm1/(k Cc). A larger k with the same Cc keeps that frequency but strengthens the loop through Cc, MG1 and V1 until it rings (design note 8.1), so gm1 rose with Cc and the buffer current instead. V2 is damped by Co2 (22 um square, about 1 pF) in series with RD (30 um of res_high_po), V1 is loaded by Co1 (45 um square, about 4.1 pF), the buffer gate is held by CBG (45 um square) and the buffer cascode by CBC (22 um square), and the class-AB coupling makes a pole and zero pair that cancel. Co1 grew from 35 um on revision B, because the share of the Cc current that MG1 returns through V1 added the lag of V1's integration at the inner loop's crossover and left 24.6 deg at ss_lo on the extraction (design note 9.4). The margins of the buffer are taken from the node equations and the transistors, never from eq. 17, whose damping term rests on a stage that this OTA does not have (doc/records/model.md, section 4).

Stability is judged four ways, because an oscillation of the inner loop through Cc, vc, the buffers, V2 and the output stage leaves the outer margins intact. The loop bench reads the outer margins and steps a closed-loop copy for its ring, the cc_loop bench reads the return ratio of the inner loop at Cc's top plate with the outer loop open, on the ota sheet and, as cc_loop_extracted, on the extraction with Cc's plates found and cut the same way, the model counts the closed-loop poles of its node equations in the right half-plane, and the whole-circuit benches read the ring before each opening of the loop after out returns from a rail (section 5). At the crossing ss_lo, the worst of the seven corners of `make crossings` (doc/records/crossings.md, commit ee10263), the extracted ota keeps 66.7 deg of phase margin, 18.6 dB of gain margin and 44.1 deg in the inner loop (47.8 deg on the sheet).

The loop gain of the extracted ota at the three corners is plotted below with the fitted model (model bench of `make plots`, commit 75aee97).

![Loop gain and phase](loop.png)

The model's compensation design is checked against the closed forms by a known-answer test (tests/test_dacfc.py). With the stage values of the first revision's drawn ota at tt (gm1 31.79 uS, gm2 130.4 uS, gm3 2.377 mS, Co1 2.84 pF, Co2 1.62 pF, 100 pF), the zeros of eq. 17 placed on its complex pair for 70 deg (Case 1) give gmc = 120.8 uS and gmf1 = 89.6 uS. Table 1 then gives Cc = 2.054 pF, and the model's design on eq. 17 gives 2.054 pF. At that Cc the model's phase margin is 70.0 deg at gm1/Cc (Appendix A) and 71.0 deg at the crossing of eq. 17 itself. Two planted bugs of the model, Co1 counted twice and a pole swapped with a zero, each fail the test. The design also refuses a Cc at which eq. 17 has poles in the right half-plane, and follows each factor's phase from low frequency, which a second case with a 1 nF load checks.

## 8 Supply rejection and noise

The rejection of vdd ripple in unity gain is plotted below, extracted and model (model bench of `make plots`, commit 75aee97). At 1 kHz it rests on the replica of buffer 1 on the left fold node, which cancels the supply-dependent part of the buffer current at V1. Above the unity-gain frequency the loop no longer helps, and the rejection falls to 35 to 39 dB at 1 MHz and 27 dB at 10 MHz at tt (extracted, rejection bench of the run in section 4).

![Supply rejection](rejection.png)

The input-referred noise is plotted below. It is 113.5 to 128.9 nV/rtHz at 100 kHz (extracted, .noise estimate), above the stretch goal of 60 nV/rtHz and, at ss_cold, above the design's own target of 120 nV/rtHz (design review R5-6). On revision B the replica sink, the buffer sink and the two buffers gave about two thirds of it, because the buffer current that the inner loop needs flows through the fold nodes of a 70 uS pair; that breakdown was not run again on revision C. The output noise density at 100 kHz equals the input's within 0.1%, since the buffer has unity gain there (119.2 nV/rtHz at tt).

![Input noise](noise.png)

The output noise integrated from 1 Hz to 10 MHz is listed below (`make records`, doc/records/model.md, commit 578a9ba). The model's sources are white and flicker, referred to the input, so it leaves out the noise that enters after the first stage and rises above the unity-gain frequency, and reads 42% to 50% low (pending item model_noise_agreement).

| corner | model (uV rms) | extracted (uV rms) |
|---|---|---|
| tt | 239 | 425 |
| ss_cold | 236 | 409 |
| ff_hot | 258 | 519 |

## 9 Model

The model (package twiller/) holds the OTA's node equations at V1, V2, vc, the buffer gate, pgate, out and the damping node, with 33 fitted transconductances, conductances, capacitances and cascode pole times and the 100 pF load, the supply currents into each node, the trim search with its DAC and latch, and the input-referred noise. Its node equations are small-signal and have no term for the V2 clamp, which is off at the quiescent point. The model bench fits it at each corner from block runs of the extracted ota: one AC current into each node gives the admittance seen at the model's nodes, AC on vdd the supply currents, .noise the noise, and operating points at codes 0, 64 and 127 the trim step. Each parameter file is checked on load. From the same equations in descriptor form, with one lag state for each cascode pole, it counts the closed-loop poles in the right half-plane. The model's figures beside the transistors' are listed below (model bench of the run in section 4).

| figure | tt model | tt extracted | ss_cold model | ss_cold extracted | ff_hot model | ff_hot extracted |
|---|---|---|---|---|---|---|
| rejection at 1 kHz (dB) | 92.2 | 93.1 | 77.9 | 78.3 | 86.7 | 87.2 |
| phase margin (deg) | 82.5 | 82.0 | 81.5 | 79.8 | 74.0 | 73.9 |
| unity-gain frequency (MHz) | 3.07 | 3.09 | 2.09 | 2.17 | 4.09 | 4.08 |
| loop gain at 10 Hz (dB) | 108.9 | 108.9 | 106.0 | 106.0 | 111.6 | 111.7 |
| gain margin (dB) | 26.7 | 28.6 | 20.8 | 21.7 | 26.3 | 27.6 |
| closed-loop poles in the right half-plane | 0 | | 0 | | 0 | |

## 10 Trim search logic

trim_sar passes a self-checking cocotb bench in Icarus against the model's search over 300 offsets drawn with a fixed seed, and a reset test, with 0 failures and 0 unknown outputs. The stock OpenROAD flow on sky130_fd_sc_hd, timed at the slow and fast Liberty corners with a 5% derate and a 1 MHz clock, leaves the figures below (the run in section 4). The flow's own LVS step fails as installed and is not run.

| figure | limit | value |
|---|---|---|
| worst setup slack | at least 0 | 797.7 ns |
| worst hold slack | at least 0 | 0.089 ns |
| routing, DRC and antenna violations | 0 | 0 |

## 11 Layout

The ota with its trim DAC is drawn by one Magic script with the kit's device generators, in a 143,083 um2 bounding box (366.4 um by 390.5 um), and is DRC and LVS clean (`signoff run signoff/ota.toml` on commit 75aee97, SIGNOFF PASS). The input pair is a common-centroid array with dummies, the folding sources, mirror and buffer sinks are interdigitated, and the 143 DAC units sit in one array with a dummy ring and each bit spread about its centre. Revision C adds the V2 clamp, MEV, the bias lines of the fold source sink and the buffer cascode with CBC, and draws Co1 45 um square, so the box grew from revision B's 127,097 um2, beyond the 130,000 um2 the design had set itself for this core. Room is left beside Cc for a second Miller capacitor and its switch. The extracted ota alone, in the ota configuration, gives the figures below.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin (deg) | at least 55 | 82.0 | 79.8 | 73.8 |
| unity-gain frequency (MHz) | at least 1.5 | 3.09 | 2.17 | 4.08 |
| DC gain (dB) | at least 80 | 108.9 | 106.0 | 111.7 |
| rejection at 1 kHz (dB) | at least 50 | 93.1 | 78.3 | 87.2 |
| gain margin (dB) | at least 10 | 28.6 | 21.7 | 27.5 |

![Layout of the ota](ota_layout.png)

The sheet of the ota is shown below.

![Sheet of the ota](ota_schematic.png)

## 12 Known limits

The items below stand in signoff/pending, which CI prints, with their reasons. Beside the 1 nF mode and the cells not yet drawn, they are listed below.

| item | state |
|---|---|
| noise_stretch | input noise 113.5 to 128.9 nV/rtHz at 100 kHz (extracted, .noise estimate) against the stretch goal of 60, and above the design's own target of 120 at ss_cold |
| pgate_startup_overshoot | beyond the specification: when en rises, CB lifts pgate 0.7 to 0.86 V above vdd for under a microsecond (section 5) |
| ota_area_budget | the drawn ota's bounding box is 143,083 um2 against the design's own 130,000 um2 (section 11); the specification only reports the area |
| model_noise_agreement | the model's integrated output noise is 42% to 50% below the transistors' (section 8) |
| residual_centring | the residual after calibration lies between 0 and one LSB, with a mean near half an LSB (section 6) |
| power_on_reset | a feature beyond the specification: en must stay low until vdd is in range and clk runs |

signoff notes that the step, step_high, trim and cc_loop benches reached their operating points only through ngspice's transient fallback at some corner (`signoff run` on commit 75aee97). Those decks give the fallback 200 us (design notes 8.9 and 9.9). The step decks' final levels lie within 0.11 mV of the step levels at ss_cold on revision B (`.ci/run` on commit 883e390), and the headroom deck, which also falls back at ss_cold and ss_lo on revision C, ends with out within 0.05 mV of ref. The note stays open.

The buffer is specified for a 100 pF load. A 1 nF load needs a larger Miller capacitor switched in for that load, which is not built. Revision C's V2 clamp slows the rise of out from 0 V at power-up (design note 9.12), which a 1 nF load would slow tenfold.

# twiller design notes

Each entry is a design failure met while building the first whole circuit, with its cause and the fix now in the sources. Figures come from schematic simulations at tt unless a corner is named.

## 1 OTA

### 1.1 First stage without headroom at ss_cold

The planned first stage put a PMOS mirror diode on V1 and a PMOS common-source second stage on it. pfet_01v8 needs a source-gate drop of 1.03 V at 10 nA per square and 1.14 V at 100 nA per square at ss, 1.62 V and -40 C, so V1 sat near 0.5 V and the nfet_01v8_lvt pair drain was in triode at 0.9 V input. The first stage is now folded. The pair drains sit at the fold nodes near vdd - 0.4 V, V1 is the drain of a wide-swing NMOS mirror, and the second stage is an NMOS common-source device whose current is turned by a PMOS mirror, which keeps V1 to V2 non-inverting.

### 1.2 Collapsed operating point

The operating point found a state with both fold nodes near 0.2 V and out at vdd. The vc sink current divides between the two common-gate buffers by their size, and once one buffer's drain collapsed the other took the whole 26 uA, more than its node could supply. Both buffers now have cascodes so that their drains sit at equal voltages, the stage-2 fold node gets 4 uA more than its buffer sinks, and the first-stage branch carries 3.5 uA of margin. The AC benches also give a node set for out.

### 1.3 Systematic offset from unequal widths

The buffer replica sink was a 4 um device and the vc sink a 10.4 um one. Narrow-width effects gave 2.38 and 2.58 uA per um, and the 0.8 uA difference showed as 30 mV of offset. Both sinks are now equal fingers of one unit (5 and 13 fingers of 2/6 um), and the replica is a finger copy of the buffer. The systematic offset fell to 0.4 mV.

### 1.4 Phase margin of 78 degrees with an unstable closed loop

With Co1 reduced to 2.6 pF the loop bench printed 78 degrees at 2.7 MHz, but a 10 mV step in unity gain oscillated at about 15 MHz with 0.76 V peak to peak. The loop gain rose above 0 dB again near 15 MHz, where the inner loop through Cc, the second buffer and the output stage crosses. A 0.5 pF MIM capacitor at V2 damps that loop. The loop bench now also steps a closed-loop copy and prints the ring 3 us later, which the row closed_loop_ring holds.

### 1.5 Larger buffer devices for matching

Making the buffers and their replica 4 um long cut the untrimmed offset sigma from 4.2 mV to 3.2 mV, but the extra capacitance at vc brought the 15 MHz ring back (136 mV at tt). The buffers are 1 um long again. The first-stage PMOS sources were lengthened to 6 um at equal W/L, which cut the sigma from 6.7 mV to 4.2 mV with no change in the loop.

### 1.6 Trim DAC moving with the supply

At code 0 the rejection of supply ripple was 44 dB at 1 kHz and flat to 100 kHz. The DAC's unit drains followed vdd through the switch gates, and 127 units on one side turned that into offset. A cascode under each bit's switch pair holds the unit drains, and the rejection at code 0 rose to 62 dB.

### 1.7 Second zero-current state from a cascode

A cascode added to the NMOS that sets the PMOS reference took its gate from a voltage made by that same reference. At ss_cold the operating point settled with both at zero. The cascode was removed.

### 1.8 Reference fingers without a model

The DAC reference was first one device with 16 fingers of 0.42 um. The kit's model bin for that finger width has a negative Pclm and ngspice stopped. The reference is now 16 repeated unit devices, which also matches the units.

### 1.9 Second state with out at vdd

At ss_cold a block run of the OTA with an ideal 7 uA bias ramp and inn tied to out settled with out at vdd and both fold nodes near 0.33 V. Two changes were tried on the first cut and both were taken back. Raising the stage-2 fold source and the V2 sink by 4 uA together starved M2 at ff_hot (psrr_1k 33.9 dB, cal_neg -12.6 mV). Widening the folding sources from 84 um to 110 um made the inductor-broken loop bench fail its operating point at ss_cold.

Two causes were found. The first is in the loop bench. With a 1 GH break between out and sense, ngspice fell back to a transient operating point in which the 1 F coupling capacitor held sense near 0.34 V while out went to vdd, so the amplifier simply answered an input below inp. The bench now injects its test signal in series between out and sense (section 2.4).

The second is in the circuit. PMOS-derived currents fall to 0.5 to 0.6 of their tt value at ss_cold while NMOS sinks fall to 0.7, because the mirrors use different lengths from their references. The fold node then fed the replica sink, the trim DAC and, with inn high, the whole tail, with 0.4 uA to spare. Over 30 mismatch samples at ss_cold one sample's operating point converged with out at vdd, M1B in triode and fold_left, tail and the replica node at 0.37 V. MTL and MTR now give 33 uA at tt (3 uA of branch current at ss_cold with inn high), and MP2I alone covers MG2 and MFP at ss_cold. The same 30 seeds at ss_cold and at ss_lo now all converge at 0.9 V in an operating-point run of the rejection deck, which is not kept as a bench, and the offset bench covers ss_cold in make mismatch. A block deck of the OTA alone with an ideal bias ramp, from rest and with out preset at either rail, did not reproduce the first block run's state on either circuit.

### 1.10 Gain margin of 5 dB at the complex pair

The loop gain of the first cut stayed near -5 dB from 4 MHz to 10 MHz and crossed -180 degrees on a resonant peak there, a gain margin of 5.4 dB at tt and 4.9 dB at ss_cold. The inner loop through Cc, MG2 and the output stage crosses over near the vc pole (gmc/Cc), so it is barely damped. A larger Cc (5.8 pF) made the peak +12.8 dB at ss_cold, a larger Co2 alone (1 pF) took 11 degrees of phase margin at ff_hot, and 50% more output-stage current added gate capacitance at V2 and lowered the margin. Co2 now returns through RD (60 kOhm of res_high_po), which turns V2 resistive at the pair, and the buffer sink carries 39 uA instead of 26 uA, which lifts the vc pole by half. The gain margin is now at least 10.8 dB on the schematic at every corner and crossing, and 9.5 dB with the layout estimate.

### 1.11 Feed-forward pair without headroom

The feed-forward pair drained into a PMOS diode whose gate sat 1.24 V below vdd at ss_cold, so MFN had 39 mV of Vds against a Vdsat of 40 mV. The pair is now folded into stage2_fold, where MFP drains and MFN returns to vdd, and it keeps about 1 V of Vds. This also removed the feed-forward mirror pole, so the feed-forward path became stronger at high frequency and the loop gain peaked above 0 dB near 9 MHz. The tail went from 5 uA to 2.5 uA and back to 5 uA once RD damped the pair.

### 1.12 Cascode bias for 1.62 V

pcascode sat at 0.13 V at ss_cold, which left MB4 in triode, and sink2 and mirror_left left MS2 and MNL in triode at ff_hot. MB5, MB7, MB9 and MB10 were resized and MCL, MCR and MP2C widened for lower Vsg. doc/records/headroom.md gives every device's margin and names the exceptions.

### 1.13 Untrimmed offset doubled by the headroom fixes

Widening the NMOS mirror to 4/2 and raising the buffer and fold currents took the untrimmed sigma from 4.2 mV to 6.3 mV at tt. The buffers' own mismatch (their share of the vc sink) and the mirror dominate, each referred through its gm over the 32 uS of the pair. Buffers 2 um long brought the sigma to 4.3 mV but took the gain margin with the layout estimate at ss_lo to 5.5 dB, so the buffers stay 1 um long. The mirror is 8/4, and the trim range was widened instead (section 1.14).

### 1.14 Trim range and MSB carry

The first cut's range was +23.9 and -24.1 mV at tt and 22.7 mV at ff_hot, and one 0.42/1 cascode carried all 64 units of bit 6, so the 63/64 carry stepped 0.1 to 0.3 LSB and went negative at ss_cold. Each bit's cascode now grows with its weight (W = 0.42 um times 2^bit), which brings every carry to 0.9 to 1.0 LSB. The range scales with kT/q, so it is smallest at the cold corners. MDR is 1.0/13, which gives 34 mV at ss_cold, 39 mV at tt and 43 mV at ff_hot, with an LSB of 0.68 mV at ff_hot. On the sheet that covers 15 mV plus three times the 6.4 mV sigma at ss_cold. The drawn ota has a sigma of 7.7 mV at ss_cold (make mismatch), so there the range covers 15 mV plus 2.5 sigma, and the case is listed as pending. A wider range would raise the LSB at ff_hot towards the 1 mV limit of the residual.

## 2 Benches

### 2.1 Loop gain lost in the solver

With the 1 GH and 1 F loop break, the default sparse solver returned a loop gain that jumped by tens of dB between points. The loop, rejection, step and whole-circuit benches use KLU. The noise bench keeps the default solver, since KLU breaks .noise.

### 2.2 Start-up ringing in the meter

Trapezoidal integration left a false 30% tail on the bias current for over 100 us. The transient benches use Gear integration.

### 2.3 Offset operating point by transient fallback

The offset bench raised en at 2 us, so its operating point was taken with the bias off and the OTA nodes floating. For one of 30 mismatch samples at tt, gmin and source stepping both failed and ngspice fell back to a transient. The bench now holds en high from the start with a node set for out, and both samples of a 2-sample run converged directly with the same offsets.

### 2.4 Loop bench with an inductor break

The loop bench broke the loop with 1 GH and fed the test signal through 1 F. With the new OTA, Newton's method failed at every corner and the transient fallback settled with sense held low and out at vdd, which printed a DC gain of -155 dB. The test signal is now a 0 V source in series between out and sense. sense drives only the switch and the latch, so -v(out)/v(sense) is the loop gain, and the operating point is the closed loop's. The first cut gives the same margins both ways (73.8 degrees and 5.5 dB at tt).

### 2.5 Operating point of the trim DAC

With the cascodes scaled, Newton's method failed at tt as well, and only the transient fallback found the operating point. The DAC units carry about 15 nA. The configuration sets rshunt to 1 TOhm, which adds 1 pA at 1 V. The headroom runs then converged directly at all seven corners, while some mismatch samples at ss_cold still need the transient fallback, which lands on the working state.

### 2.6 Extracted operating point at ss_cold

On the extracted OTA at ss_cold, Newton's method failed in the loop and rejection benches under every solver option tried (iteration limits, gmin and source steps, rshunt, without KLU), while the schematic converged directly. The transient fallback stopped with pgate 9 mV away from pgate_bias, although RB carries no DC current, and the 1 kHz rejection read 56.7 dB, or 56 to 94 dB under the other options. A 100 us transient settles pgate onto pgate_bias, and from those node voltages the operating point converges and gives 81.6 dB. The AC and DC benches now give node sets for fold_left, fold_right, stage2_fold, v1, v2 and vc (the six that were needed), scaled with vdd where the level follows it, and every corner converges directly. The reason Newton's method needs them on the extracted netlist alone is not known.

### 2.7 Idle current with a metastable latch

The idle-current bench read 256 uA at tt until the sheets were redrawn, and 229 uA after, with every node of the ota the same. The set-reset latch has a DC solution with both outputs at mid-rail, which draws 27 uA, and the operating point had found it with the old device order. A transient from that point keeps it, because ngspice's devices make no noise there. The bench now gives the latch output an initial state, and reads 229 uA at tt, 154 uA at ss_cold and 342 uA at ff_hot.

## 3 Bias

### 3.1 Start-up lock at ss_cold

The first start-up injector ran from pbias to nbias and clamped the two together, so the core locked at 0.8 uA at ss_cold. The injector now pulls pbias to vss and the pull-up is gated by nbias behind an enable switch.

### 3.2 Off current at ff_hot

Minimum-length PMOS in the enable inverters leaked 198 nA at 105 C with en low. They are 0.5 um long, which leaves 0.5 nA.

## 4 Calibration switch and latch

### 4.1 Latch kickback turned into offset

A fast first latch kicked 30 mV onto inm, which comes from 1 kOhm while inp sits on 100 pF, giving -22 mV of offset. A starved 0.42/4 tail and 2 um clock inverters slow the decision and bring the offset to -0.5 mV.

### 4.2 Hysteresis from the set-reset latch

Driving the NAND latch from the StrongARM nodes loaded them differently in each stored state, which gave 0.5 mV of hysteresis. An inverter pair on each side brings it under 0.02 mV.

## 5 Trim search

### 5.1 Double clocking through the bridge

The adc_bridge reports x between its thresholds, and Icarus counts both 0 to x and x to 1 as rising edges, so the search ran twice as fast and ended at code 0. The d_cosim wrapper holds each input at its last known level while it is x.

## 6 Layout

### 6.1 Fingers in another model bin

The sheet drew the input and feed-forward pairs as single 20 um devices, while the layout draws them in 5 um units, which the kit models with another bin. An early finger split of the drawn ota also put the extracted loop at ss_cold into a collapsed state, and two 10 um fingers of the feed-forward pair stalled the ff_hot transient. The pairs are four units of 5 um in the layout and nf=4 in the sheet, and the mirror has nf=2 in both, so the schematic and the extraction use the same bins. Every other device is drawn in fingers of the sheet's own width, or of 7 um or more where the sheet's finger is wider, so each stays in the bin of the sheet's device.

### 6.2 res_high_po bends

Magic extracts each bend of a snake resistor short, so RB came out at 211.4 um against 215 um. Each segment is drawn 2.6 squares longer per bend. RD drawn as one straight segment broke the minimum local-interconnect area at its contacts, and as three segments its end missed the drop that joins it to Co2, so LVS split the net damp. It is drawn in five segments, as RB is.

### 6.3 Plates of the MIM capacitors

The bottom plate of a MIM capacitor carries about 36 fF to the substrate for a 48 um square. Cc now has its bottom plate on out, where the 100 pF load swamps it, instead of on vc. CB keeps its bottom plate on pgate, because V2 is the node that sets the complex pair.

### 6.4 MIM plates clipped by the generator

The script passed wmax 50 and lmax 50 to the MIM generator, which drew Cc of revision B (54 um) as a 50 um square while the drops were placed for 54 um. The drops missed both plates, and LVS split vc and out from Cc. The limits are now 60 um.

### 6.5 Crossing drops on shared tracks

A net used by the rows on both sides of a channel gets its track between the two groups, so an up drop and a down drop of two such nets overlap in height when the down drop's track lies lower. When copies of one cell began to share the taps of their rings, a gate drop of the DAC cascodes (ncascode) came down onto a vss drop that rose from the row below, and LVS found ncascode shorted to vss. DRC does not see this, because the two drops merge. The shared tracks of each channel are now ordered so that, wherever an up drop and a down drop of different nets lie within 0.5 um in x, the down drop's track is placed higher. The script stops if these orders contradict each other.

## 7 Model

### 7.1 Buffer gate left out of the node equations

The first fit used the five nodes V1, V2, vc, pgate and out with damp. Its admittance at vc read -34 pF, and the V1 and V2 rows carried 16 pF and 27 pF of cross capacitance to vc, because the gate of the common-gate buffers, held by the weak diode MB12 (7.5 uS) against 0.72 pF, has its own pole near 1.7 MHz. Above it the gate follows vc through Cgs and the buffers lose part of their gm near the unity-gain frequency. The buffer gate is now a node of the model, and the fitted admittances are flat within 1% from 1 Hz to 1 MHz.

### 7.2 Supply rejection resting on a cancellation

With the buffer gate split from vc, the supply currents into V1 and into vc each give an output of -27 dB at 1 kHz and cancel to -83 dB at tt. The cancellation is the replica of buffer 1 on the left fold node, which takes the supply-dependent part of the buffer current away again. A shared body factor for both buffers left the gate transconductance into vc 2% off and the model's rejection at 44 dB. Each buffer's gate and source transconductances and the gate transconductance into vc are now fitted on their own, and the model meets the transistors within 0.2 dB at every corner.

### 7.3 Cascode poles in the main paths

Without the poles of the cascode nodes the model's phase at the unity-gain frequency was 9 deg short of the transistors'. Each transconductance that passes a cascode now carries its own pole (fold cascode 7.5 ns, mirror 7.0 ns, buffers 3.6 ns and 5.4 ns at tt), fitted from the imaginary part of its admittance. The phase margins then agree within 1.2 deg.

### 7.4 Remainder capacitance at vc under a bias fault

With the bias mirror of the planted fault, the fitted capacitance of vc less Cc and the buffer gates came out at -3 pF at ff_hot, and the parameter check refused the fit. The currents of inner nodes that lag vc appear there as a negative capacitance. The remainder may take either sign, while every capacitor of the circuit keeps its positive check.

### 7.5 DAC carries under mismatch

The trim bench over 30 samples gives carry steps from -1.3 to 2.7 LSB, a unit spread of 8% to 12% for the 0.42/4 units at 7 nA, so some sample DACs are not monotonic at their carries. Drawn from that record, the model misses the 1 mV limit in 0.2% to 1.3% of 1000 samples at each corner. Run over 2000 samples with a unit spread of 3.3% (units of nine times the area), the misses fall to 0.05% at tt and 0.07% at ff_hot, while ss_cold keeps 0.5%, set by the trim range. A range 10% or 20% wider moves the misses from ss_cold to ff_hot, where the 0.68 mV step grows towards the limit. This is the model's sizing study for the next revision of the DAC, which is not built.

## 8 Revision B

Revision B was planned on the node equations and sized on scratch copies of the ota sheet, each run with `signoff sim` at the corner named. The figures below come from those copies unless the entry names another run.

### 8.1 A larger Miller share rang in closed loop

The first candidate doubled gm1 by raising the Miller share k from 5/13 to 10/13 with Cc unchanged, which keeps gm1/(k Cc) and the vc pole. The loop bench read 94 degrees at tt, while a 5 mV step left a 438 mV oscillation and the idle-current bench settled with out at 0.19 V. The loop out, Cc, vc, MG1, V1, M2, V2 and the output stage grows with k and is not broken by the loop bench. The design keeps k = 10/18 and raises Cc to 6.1 pF and the buffer sink with it, as the plan asked.

### 8.2 Degenerated folding sources without headroom

MTL and MTR were degenerated by 0.28 V of res_high_po and fed from a degenerated diode. At ss_cold a pfet_01v8 needs about 1.2 V of source-gate drop, so the reference's sink kept 0.14 V, pcascode fell to 0.05 V, and the operating point settled with out at vdd. The resistor's thermal noise, 4kT/R with R = 0.28 V/I, also equalled the transistor noise that it removed, and its mismatch needed about 375 um2 per resistor to stay under a quarter of a millivolt. The folding sources are plain devices at L = 12 um and W/L = 8 from their own reference (MBF, MBFN), which lowers their share of the offset by area and a little by gm/Id.

### 8.3 Fold capacitance and the gain margin at ss_cold

MTL and MTR at 336/12 (W/L = 28) halved their offset share but put enough capacitance on the fold nodes to bring a pair near 6.7 MHz, and the gain margin at ss_cold fell from 16.5 dB to 7.8 dB. At 96/12 the same threshold sigma comes with a quarter of the drain area, and the margin at ss_cold is 28 dB.

### 8.4 Longer buffers and the buffer gate

MG1 and MG2 at L = 2 um halve their threshold spread, but the gain margin at tt fell to 2.6 dB, because their gate follows vc through Cgs above the buffer gate's own pole (design note 7.1). CBG, 4.2 pF of MIM on buffer_gate, holds the gate above 0.8 MHz and gave 33 dB at tt. The buffers later went back to L = 1 um (design note 8.8).

### 8.5 Gain margin at ss_lo

With low resistors and capacitors at ss and -40 C the unity-gain frequency rises to 3.7 MHz and the loop crossed -180 degrees near 9.6 MHz with 6.6 dB of margin. A larger Co1, a different RD or a wider output stage moved it by under 3 dB. Raising the feed-forward tail from 5 uA to 10 uA strengthens the feed-forward zero and gives 16.1 dB at ss_lo (11.2 dB with the layout estimate) and 77.7 degrees.

### 8.6 Trim reference start-up

The 6/20 trim units put about 45 pF of gate capacitance on dac_ref, which MDR charges with 0.22 uA. In the whole-circuit bench the DAC started working about 68 us after en, so bits 6 to 4 were decided on a dead DAC and the search ended at code 112 with -23 mV at tt. MDB adds about 2.5 uA into dac_ref through the switch MDBS until the sensor MDS, sized as 16 units, pulls boost_on low about 40 mV below the settled gate level, and the diode-connected reference settles the rest before bit 5 is decided. With a first sensor of 8 units against a 130 nA pull-up, the boost stayed 12% on at tt and raised the LSB from 0.49 to 0.56 mV. The pull-up is now 70 nA (MDP at L = 20 um).

### 8.7 Bias fault hidden by the better rejection

The planted bias fault drew the bias output mirror M11 at L = 0.5 um. With revision B the 1 kHz rejection under that fault stayed at 76.6, 56.3 and 50.6 dB at tt, ss_cold and ff_hot, so the psrr_1k row no longer caught it. The patch now draws M11 at L = 0.35 um, which gives 40.2 dB at tt and 33.9 dB at ff_hot, while at ss_cold the faulty bias leaves no working operating point.

### 8.8 Inner loop through Cc

The cc_loop bench breaks the loop out, Cc, vc, the buffers, V1 and V2 and the output stage at Cc's top plate, with the outer loop opened in AC, because that loop runs alone whenever the search opens the outer loop. With the buffers at L = 2 um and RD at 60 kOhm its phase margin was 26.7, 24.1 and 22.3 degrees at tt, ss_cold and ff_hot on the sheet, and 20.5 degrees at ss_hot, while the outer loop read 85 to 89 degrees and the closed-loop ring stayed under 1e-4 mV. The first revision's sheet, run through the same bench with its nodes set, gave 35.3, 29.5 and 43.8 degrees. The buffers' longer gates and the damping resistor both added phase lag at the inner crossover near 13 MHz. At L = 1 um with the same width and with RD at 28 kOhm the inner margin is 44.1, 36.6 and 45.8 degrees (27.6 at ss_lo), and the outer gain margin at ss_lo rose from 16.1 dB to 23.0 dB. The buffers' share of the untrimmed offset grew by the square root of 2 (sigma estimate 2.2 mV at tt) and the input noise at ss_cold rose from 120 to 130 nV/rtHz.


### 8.9 Extracted operating point at ss_cold

On the extracted ota at ss_cold, Newton's method, gmin stepping and source stepping all failed in the loop and rejection decks, and ngspice's transient fallback stopped after its default 10 us with pgate 95 mV above pgate_bias and the trim boost still on. The loop bench then read 4.6 dB of gain margin and the rejection bench 19.4 dB at 1 kHz. The AC and DC decks and the model's decks now give the fallback 200 us (`optran 1 1 1 50n 200u 0`), and the same deck reads 81.5 degrees and 22.1 dB there. The figures then follow the sheet's. signoff still notes that these operating points came from the fallback.

### 8.10 Gain margin of the extracted ota at ss_lo

The crossing run of the loop bench at ss_lo (make crossings, 25 December 2026, commit 709a41d's circuit) read 8.1 dB of gain margin on the extracted ota, with the phase crossing at 9.2 MHz, where the sheet reads 23.0 dB at 24 MHz; revision A's extraction read 9.7 dB there. A scratch copy of that run printed the loop gain from 0.1 to 100 MHz: the extracted loop falls from -141 to -184 degrees between 7.2 and 9.5 MHz, where the sheet falls from -124 to -147. The same copy with all of the ota's wiring capacitance removed follows the sheet, while removing the wiring capacitance of the second-stage and output nodes alone (vc, v1, v2, pgate, buffer_gate, out) or of all other nodes alone each left half of the dip. The inner loop through Cc, read from the cc_loop deck with the extracted ota in a scratch copy, has 24.6 degrees at 8.7 MHz at ss_lo, against 29.0 degrees on the sheet, so the dip is that loop's closed-loop peak, lowered by parasitic capacitance spread over the whole cell. The attempts on this margin are design notes 8.5 and 8.8 (a larger Co1, another RD, a wider output stage, the feed-forward tail at 10 uA, and the buffers back at L = 1 um), all made on the sheet. No change was made on the drawn cell; the fix is more damping of the inner loop, which the 1 nF mode redesigns on the same node, and the crossing stays listed in signoff/pending with this figure.

### 8.11 Saturation margins of revision B

The headroom record of revision B (make headroom, 25 December 2026) first read the trim-reference sensor MDS saturated at ss_lo, with the boost still on. Its deck took the loop bench's netlist but not that bench's 200 us transient fallback (design note 8.9), and the default 10 us fallback stopped before the boost ended. The deck now runs the same fallback, and MDS reads -14 mV there, in triode as designed. Seven devices remain below the 50 mV margin: MG1, MG2 and MRP at ff_hot (7 mV) and ss_hot (22 mV), where the buffer cascode level from MB9 and MB10 sits too close to vc; MTL and MTR at ss_cold and ss_lo (34 to 40 mV), where a pfet_01v8 at L = 12 um needs about 1.2 V of gate drive; MNCR at ff_hot (34 mV); and MBFN at ss_lo and ss_hot (-17 and -8 mV), in triode under the 6/12 diode MBF, so the folding sources carry less than their mirrored share at the slow corners. Every row of the specification and of the project holds at those corners, and the records of this revision were made with these levels. The fix is a fold bias with less gate drop (a wider MBF) and a buffer cascode level that tracks vc; it is not built.

## 9 Revision C

Revision C is sized on the ota sheet with `signoff sim --schematic` at the corners named, and compared with revision B's sheet (commit fd3228b) run the same way, unless an entry names the extraction. Saturation margins come from the headroom deck (`signoff sim sweeps/crossings.toml headroom`), and currents and node levels from scratch copies of the decks that print them. Each entry names the commit of its circuit.

### 9.1 Ring after a return from the upper rail

On revision B's sheet (the circuit of commit 63b2b82) the ring before an opening of the loop, recovery_pp_mv, read 22.0 mV in cal_pos at ss_cold, 19.3 mV in cal_pos and 8.29 mV in cal_neg at ss_lo, and 1.05 mV in cal_pos at ff_cold, while every other run of system, cal_pos and cal_neg at the seven corners stayed at or below 0.48 mV. Each large figure followed an open phase that ended with out at the upper rail. V2 then sat at 0.02 to 0.04 V with MON off, and RB had brought pgate back to pgate_bias, so CB held about 0.7 V less than at the quiescent point. When the loop closed, V2 climbed for 0.4 to 0.6 us before MON conducted, rose to 0.85 to 0.92 V and kicked pgate through CB 0.75 to 0.81 V above pgate_bias, which turned MOP off. The stage then toggled between its halves, with MON and MOP each falling under 1.2 uA in turn, and out rang with 43 to 72 mV peak to peak at 3 to 6 MHz until RB restored pgate. Returns from the lower rail drove MOP to 1.4 to 2.2 mA for a moment but kept both devices on and left no ring. A clamp (MVI, MVD, MVF, MVE) now holds V2 55 to 135 mV below its quiescent level, depending on the corner, while out sits at the upper rail. The same runs on commit 9df110f read 0.015 to 0.140 mV, with the same codes as before.

### 9.2 Replica follower on V2

The first clamp was an nfet follower from vdd onto V2, whose gate came from a stack of two diodes fed by 1 uA from pbias, one a replica of MON at about a fifth of its current density and one a replica of the follower at 1/16 of its width. The figures of this entry come from a copy of the sheet with that clamp on the circuit of commit 63b2b82. At the quiescent point the replica level sat only 47 to 106 mV below V2 over the seven corners, so the follower carried 2.2 to 4.4 uA. The loop bench at tt read 56.9 deg and 101.5 dB, against 86.0 deg and 109.3 dB without the clamp, and the pfet that fed the stack had -88 and -119 mV of saturation margin at ss_cold and ss_lo. A follower's current falls only by e for every n Ut that V2 rises above its level, so one that holds the 22 uA of MS2 within 0.1 V still draws microamps at the quiescent point, where V2 has a high impedance. The clamp now senses V2 with MVD, a small copy of MON, against a 0.6 uA reference. Above the clamp level MVD holds clamp_drive at vss and the follower MVF is cut off with a negative gate-source voltage, and below it clamp_drive rises towards vdd. The sheet then matches revision B's loop figures within 0.1 deg and 0.1 dB.

### 9.3 Window edge inside the switch transient

The recovery windows first ended where loop_open crossed half the supply. The calibration switch starts to move ref about 0.25 ns before that point, and at ff_cold this kick gave 0.34 to 0.46 mV in cal_pos at openings that had no ring on revision B's sheet. The windows now end where loop_open passes 10% of the supply, and the same openings read 0.0002 to 0.05 mV (the circuit and measure of commit 63b2b82).

### 9.4 Inner loop through Cc at ss_lo

Revision B's extraction kept 8.1 dB of outer gain margin and 24.6 deg in the inner loop through Cc at ss_lo (design note 8.10). The inner loop was run on scratch copies of that extraction with one part changed (loop and cc_loop at ss_lo, commit fd3228b). A smaller RD made it worse: 20 um of res_high_po instead of 30 gave 3.5 dB and 19.7 deg, and 15 um left a 0.66 mV ring. A longer RD recovered the outer margin but not the inner loop (40 um: 15.2 dB and 26.2 deg; 60 um: 14.0 dB and 24.9 deg), and neither did a 1.5 times stronger feed-forward tail (11.9 dB, 21.5 deg). The inner loop's return ratio peaks near 2 MHz and falls at 40 dB per decade to its crossover, where the share of the Cc current that MG1 returns through V1 and M2 still adds the lag of V1's integration. A larger Co1 holds that share down at the crossover: Co1 of 40 um gave 19.6 dB and 35.1 deg, and 45 um gave 20.0 dB and 44.1 deg, at the cost of 6 deg of outer phase margin (65.9 deg). Co2 of 30 um gave 21.1 dB and 34.4 deg. Co1 is now 45 um square. The redrawn ota (commit c20dc7f) reads 44.7 to 69.8 deg in the inner loop, 20.0 to 29.4 dB of gain margin and 65.4 to 83.2 deg of phase margin on its extraction at the seven corners, with ss_lo lowest in all three. The bounding box grew from 127,097 um2 to 130,940 um2.

### 9.5 Buffer cascode that follows vc

buffer_cascode came from two stacked 4/2 diodes (MB9, MB10) fed by MB8, while vc sits one buffer gate drop below buffer_gate (MB12). The two drops of the stack fall faster with temperature than that difference, so MG1, MG2 and MRP kept 7 mV of margin at ff_hot and 22 mV at ss_hot. buffer_cascode now stands on a replica of vc. MB13, one finger of the vc sink unit, takes the current of half a buffer finger (MB10, drain at vdd, gate on buffer_gate) and of the diode MB9, so vc_replica sits 5 to 10 mV above vc. MB9 (1/4 at 1.2 uA) adds the gate drop of a dense device, whose extra overdrive over MGC1 and MGC2 is the buffers' margin, now 79 to 106 mV at the seven corners.

The first cut fed MB9 from MB8 on pbias. At ss_hot buffer_cascode then sat 0.12 V below vdd, and MB8 ran in triode (-124 mV), because pbias gives it the overdrive of MB3. MB8 now takes its gate from pbias_low (design note 9.6) and keeps 86 mV there.

The replica alone took 2.6 degrees from the inner loop through Cc at tt and at ss_cold (cc_loop). A MB9 at half the current lost another 0.4 to 0.5 degrees, so the cause is the higher impedance of buffer_cascode, which holds the gates of MGC1, MGC2 and MRPC. CBC, 0.5 pF of MIM from buffer_cascode to vss, gives 3.0 and 2.7 degrees back, and 1 pF adds only 0.3 degrees more.

### 9.6 Fold source sink with its own gate

MBFN took its gate from the shared ibias line, so its saturation voltage of 0.14 to 0.29 V was set by the overdrive of MB1, while its drain fold_bias sits an L = 12 um pfet gate drop below vdd (0.15 V at ss_lo). It ran in triode at ss_lo and ss_hot (-17 and -8 mV) and carried 91.5% and 95.4% of a vc sink finger there. MBFN is now a 16/8 device on its own gate line nbias_low, set by the diode MB17 of the same size. MB17 is fed through the PMOS mirror MB15 and MB16 (32/4, gate line pbias_low) from MB14, one finger of the vc sink unit, so the folding sources still follow the L = 12 sink fingers that the fold nodes feed (design note 1.9). MBFN keeps 63 mV at ss_lo.

A first cut with 40/4 diodes carried 5% to 6% less than MB17 at ss_cold and ss_lo, where MBFN's drain sits at 0.15 to 0.19 V and MB17's at 0.6 V. The kit's drain conductance of these long devices in weak inversion does not fall with length at fixed W/L (80/8 and 120/12 gave the same currents), so the loss is set by the density. At 16/8 it is 3.4% to 4.4%, while 6/8 leaves MBFN only 24 mV at ss_lo. Halving the current of MB16 and MB17 against MBFN raised the fold current at tt by 3.6% through MB16's drain voltage, so that mirror stays 1:1.

The folding source current (MTL) and MBFN's current as a share of one MGS finger are listed below for both sheets. The fold current at tt moves by 0.1%, and the rises at ss_lo and ss_hot are the share that the triode MBFN lost.

| corner | MTL, rev. B (uA) | MTL, rev. C (uA) | change | MBFN share, rev. B | MBFN share, rev. C |
|---|---|---|---|---|---|
| tt | 34.34 | 34.38 | +0.1% | 1.000 | 0.998 |
| ss_cold | 25.50 | 25.39 | -0.4% | 0.970 | 0.960 |
| ff_hot | 46.12 | 46.66 | +1.2% | 1.007 | 1.017 |
| ss_lo | 33.03 | 34.38 | +4.1% | 0.915 | 0.949 |
| ff_lv | 31.95 | 32.19 | +0.7% | 0.996 | 1.002 |
| ss_hot | 37.91 | 39.07 | +3.1% | 0.954 | 0.981 |
| ff_cold | 30.05 | 30.25 | +0.7% | 1.019 | 1.023 |

### 9.7 Folding sources at ss_cold and ss_lo

MTL and MTR had 34 mV at ss_cold and 40 mV at ss_lo. Their drain sits the source-gate drop of MCL above pcascode, and pcascode (0.10 V at ss_lo) already sits where MB4, its current source on ibias, enters triode. Moving MB4 onto nbias_low and resizing MB5 could not give both devices 50 mV at ss_lo: with MB5 at 2/6 MB4 kept 19 mV and MTL 58 mV, at 1.6/6 -6 and 77 mV, and at 1.4/6 -17 and 86 mV. MCL and MCR at 32 um instead of 16 um lower that drop by about 25 mV in weak inversion, and MTL now keeps 62 mV at ss_cold and 53 mV at ss_lo. The extra capacitance on the fold nodes costs 1.1 dB of the outer gain margin at ss_lo and 1.3 degrees of the inner loop at ss_cold, measured with that change alone. MB4 stays on ibias, in triode at ss_lo, ff_lv and ss_hot, and is listed in sweeps/headroom.toml.

### 9.8 Mirror cascode at ff_hot

MNCR had 34 mV at ff_hot. ncascode comes from the long diode MB7 in strong inversion and rises by 0.23 V from ff_cold to ff_hot, while v1, set by the gate drop of M2, falls by 0.07 V. MNCR and MNR share v1 less their two saturation voltages. Narrower or longer mirror cascodes moved margin from MNR to MNCR (1/1 gave MNCR 45 mV at ff_hot and MNR 20 mV at ff_cold), and a lower ncascode needed a wider MS2C on v2 as well. MNCL and MNCR at 2/0.5 raise both, and MNCR keeps 62 mV at ff_hot and MNR 88 mV at ff_cold.

### 9.9 Operating point at ss_cold and ss_lo

With these changes, Newton's method, gmin stepping and source stepping fail at ss_cold in the loop, rejection, noise and step decks and at ss_lo in the loop deck, where the sheet of revision B converged directly (it fell back only in cc_loop at ss_lo). Node sets for buffer_cascode, vc_replica, pbias_low, nbias_low, buffer1, buffer2 and replica did not help. The fold bias chain alone, the wider MCL and MCR alone and the shorter mirror cascodes alone each make ss_lo fall back as well, so that operating point sits at the edge of convergence. The decks' 200 us transient fallback (design note 8.9) reaches the working point, with out within 0.05 mV of ref in the headroom deck at both corners, and signoff notes those runs.

### 9.10 Floating V1 with en low

With the bias lines of revision C drawn, the disabled bench on the extraction (signoff sim signoff/twiller.toml disabled, commit a7ad829) read 153.6 uA at tt in the copy with out forced to vdd, and 4.5 nA in the copy with out at 0 V. With en low the bias is off and V1 has no driven path, so its level came from leakage alone. In the first copy it settled at 1.70 V, M2 conducted and pulled stage2_gate to 0.22 V, and MP2D carried the whole current. MEV, a 1/0.5 nfet on en_b like MEN on V2, now holds V1 at vss with en low, and the same bench reads 0.0045 uA at tt, 0.0015 uA at ss_cold and 0.79 uA at ff_hot.

### 9.11 CBC beside Co2 in the layout

CBC was first placed between Co2 and CBG in the row of capacitors. LVS then found damp joined to vss and RD missing, while DRC passed. With CBC at the end of the row the layout matches the sheet. The cause was not traced. The case is of the kind of design note 6.5, where tracks and drops of two nets merged without a DRC error, and LVS is the check that finds it.

### 9.12 Slow rise from 0 V with the V2 clamp

The clamp of design note 9.1 also holds V2 when out must rise from vss. A scratch copy of the system bench with V2 and pgate saved (extracted ota, ss_cold, the circuit of commit 5921123) shows the power-up: when en rises, V2 leaves vss while pgate is still near vdd (pending item pgate_startup_overshoot), so MON pulls out from the 0.5 V at which leakage held it with en low to vss within 2 us. The loop then drives V2 down, and the clamp stops it at 0.667 V, 55 mV below its settled 0.72 V, so CB can no longer pull pgate down and pgate falls only through RB, from 1.27 V at 3 us to 0.47 V at 10 us after en. MON keeps near its quiescent current and MOP gains only its bias level, so out rises slowly: 0.07 V at 7 us, 0.46 V at 9 us and 0.88 V at 10.5 us. The integrators wind up meanwhile, and out overshoots to 1.146 V at 11.5 us (246 mV above ref) and settles within 1% by 11.9 us with no ring. Revision B's extraction in the same bench reached 0.98 V by 9 us, overshot by 139 mV and rang with 60 mV peak to peak until about 15 us (doc/recovery.png, `make plots`). The start-up row holds on revision C, but the pull-up at power-up is now set by RB's time constant and the quiescent drive of MOP, which a tenfold load would slow tenfold; the 1 nF mode must give the output stage its slew before the loop first opens without undoing the clamp's hold at the upper rail.

==================================
twiller design review of the plan
==================================

The plan was reviewed before the first transistor build and again before each revision, and revision B was reviewed once more as built. Each finding below gives the failing case, its severity, the fix now in the design or the reason for none, and the bench or run that covers it. Figures are from the schematic at the corners named, in the whole sign-off run of signoff/twiller.toml unless another run is named.

1 Findings
==========

The first review found the cases DR-1 to DR-12, the second R2-1 to R2-5, the review of the first cut R3-1 to R3-5, the review of the plan of revision B and the 1 nF mode R4-1 to R4-8, the review of revision B as built R5-1 to R5-7, and the review of the plan of revision C and of the re-planned 1 nF mode R6-1 to R6-6. The 1 nF mode is not built yet, so R4-2, R4-3, R4-6 to R4-8, R5-1, R5-2, R6-1 to R6-3, R6-5 and R6-6 name the runs that are planned for it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 30 16

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR-1
     - The two common-gate buffers share vc, so V2 reaches V1 through it and forms a positive loop around stage 2 that inverts the DC gain.
     - breaks dc_gain
     - Both buffers have cascodes (MGC1, MGC2). The loop gain at 10 Hz has a phase of -76 to -90 degrees, which shows a negative DC loop.
     - loop bench, gain_db and phase_10hz_deg at every corner
   * - DR-2
     - Only the share k of the Cc current reaches V1, so the unity-gain frequency is gm1/(k Cc).
     - risk to phase_margin
     - Sizing used the node equations with k = 5/13 from the buffer fingers. The loop measures 1.87 to 3.11 MHz and 66 to 74 degrees.
     - loop bench at every corner
   * - DR-3
     - The buffer bias current drawn from the first stage must be supplied, or it appears as offset.
     - breaks the main function
     - The folding sources carry it, and the diode side has a finger replica of the buffer and its sink. The untrimmed sigma is 4.2 mV and the final codes stay between 7 and 113.
     - offset bench, 30 samples; system and calibration benches print the code
   * - DR-4
     - Without input feed-forward the second zero of the DACFC transfer function is missing.
     - breaks the compensation
     - A feed-forward nfet_01v8_lvt pair drives V2 through a PMOS mirror.
     - loop bench
   * - DR-5
     - A start-up bench that only ramps vdd can pass with a dead start-up branch.
     - breaks the startup row
     - The bench raises en on a steady supply, ramps vdd over 1 ms with en high and toggles en. A case that never starts counts as 1 ms.
     - startup bench at every corner
   * - DR-6
     - A PMOS mirror diode and PMOS second stage on V1 leave no headroom for the pair at ss_cold.
     - breaks settling at ss_cold
     - The first stage is folded and the second stage is an NMOS on V1, so the pair drains sit at the fold nodes. The step runs between 0.7 V and 0.9 V (see R2-4). A copy of the step bench taken from 0.8 V to 1.0 V at ss_cold settled in 0.68 us and left the pair 0.82 V of drain margin at 1.0 V (Vds 0.85 V against a Vdsat of 0.04 V) and the tail 0.33 V.
     - step bench at every corner
   * - DR-7
     - A trim unit sized at tt loses range at ss_cold.
     - breaks the calibration rows at ss_cold
     - The unit current is 7 nA at tt, for a range of about 28 mV at tt and 32 mV at ss_cold in block runs with a 10 uA bias current. The final code is printed.
     - cal_pos and cal_neg at every corner and over 5 samples
   * - DR-8
     - The output devices put about 0.3 pF on V2, which eq. 17 sizing left out.
     - breaks phase_margin at ff_hot
     - gm2, the buffer split and a 0.5 pF MIM capacitor at V2 were set from the closed-loop response, not from eq. 17 alone.
     - loop bench and its ring test at ff_hot
   * - DR-9
     - The gain budget left out the buffer loads and the loss at ff_hot.
     - breaks dc_gain
     - Cascoded fold, mirror, stage-2 output and V2 sink. The gain is 106 to 112 dB.
     - loop bench gain_db at every corner
   * - DR-10
     - The planned gm1 misses the 60 nV/rtHz noise stretch row.
     - misses a stretch row
     - Not fixed. The estimate is 154 to 183 nV/rtHz, dominated by the folding sources and the buffer sink. It stays listed.
     - noise bench, stretch row
   * - DR-11
     - Whole-circuit runs with fine steps overrun the CI budget.
     - risk to CI time
     - The step is capped at 10 ns and only measured nodes are saved. One whole-circuit run at tt (make sim) took 37 s, and the whole sign-off run of 24 December 2026 took about 4 min on 8 cores.
     - CI wall time
   * - DR-12
     - At 1 nF the complex pair splits.
     - risk to later work
     - Not built. The 1 nF mode is later work.
     - none yet
   * - R2-1
     - The floating class-AB bias stacks two PMOS drops and does not fit in 1.62 V.
     - breaks the output stage at ss_cold
     - The NMOS output gate is driven from V2 directly, and the PMOS gate is coupled from V2 by a 4.6 pF MIM capacitor and held at a replica diode's level through 200 kOhm of res_high_po. Each branch has one gate-source drop.
     - loop, step and idd benches at every corner
   * - R2-2
     - The inner loop through Cc and the buffers can have right-half-plane poles that an AC phase margin does not show.
     - breaks stability
     - Found on transistors: 78 degrees of AC margin with a 0.76 V oscillation near 15 MHz. A MIM capacitor at V2 damps it. The loop bench steps a closed-loop copy, and the project's row closed_loop_ring holds its ring. The extracted step waits for the layout.
     - loop bench ring_mv at every corner
   * - R2-3
     - With en tied high during power-up the search runs before the analog part works.
     - leaves an arbitrary code
     - Not fixed. The ports table requires en to stay low until vdd is in range and clk runs. A power-on reset is listed as open.
     - none yet
   * - R2-4
     - At 1.0 V and ss_cold the feedback switch is nearly off.
     - risk to settling
     - The step runs from 0.7 V to 0.9 V, and the switch has a 6/0.15 nfet_01v8_lvt and a 2/0.15 pfet_01v8. Block runs give a pole of 26 MHz at 1.0 V and ss_cold with 50 fF.
     - step bench at every corner
   * - R2-5
     - The rows required after extraction are measured on the schematic.
     - rows met on the wrong netlist
     - Not built. The layout of ota and its configuration of kind analog come with the layout, and the item is listed as open.
     - none yet
   * - R3-1
     - At ff, 1.62 V, 105 C and at ss, -40 C with low passives the phase margin was 56 to 57 degrees on the schematic and 55 degrees with an estimate of layout capacitance. The gain margin was 4.9 dB at ss_cold, on a resonant peak of the inner loop through Cc, MG2 and the output stage.
     - breaks phase_margin after extraction
     - Co2 (1 pF) returns through RD (60 kOhm of res_high_po), the buffer sink carries 39 uA instead of 26 uA, and the feed-forward pair is folded into stage2_fold. Cc has its bottom plate on out. On the sheet the phase margin is 74.8, 77.5 and 68.1 degrees and the gain margin 28.9, 18.5 and 28.3 dB at tt, ss_cold and ff_hot, and on the drawn ota in the CI run of commit cc050c8 71.2, 75.1 and 61.1 degrees and 30.3, 15.7 and 29.6 dB. make crossings on the drawn ota gives 66.2 to 73.0 degrees and 9.7 to 31.2 dB at the four crossings, so the project's 10 dB row is missed at ss_lo and listed as pending, and the sheet with the estimate gives 67.2 to 77.2 degrees and 12.5 to 25.9 dB at all seven corners.
     - loop bench rows gain_margin (10 dB) and phase_margin_1v62 at every corner; make crossings (doc/records/crossings.md)
   * - R3-2
     - At ss_cold the feed-forward pair's MFN had 39 mV of Vds against 40 mV of Vdsat, and MS2 and MB8 were in triode.
     - phase margin rests on an unstable bias point
     - The feed-forward pair drains into stage2_fold and keeps about 1 V of Vds. The cascode bias was resized for 1.62 V (design notes 1.11 and 1.12). make headroom finds no device below 50 mV at the corners and crossings but the three named exceptions (MB4, MB8 and the bit 6 cascode, which sit between 32 and 45 mV at one crossing each).
     - make headroom (doc/records/headroom.md)
   * - R3-3
     - The trim range was +23.9 and -24.1 mV at tt and 22.7 mV at ff_hot, so cal_neg failed for parts below about -7 mV of untrimmed offset, and the MSB carry was not monotonic at ss_cold.
     - breaks function and the calibration rows for some parts
     - Each bit's cascode grows with its weight and MDR is 1.0/13. The trim bench gives 38.9, 34.2 and 43.1 mV at tt, ss_cold and ff_hot and 32.4 to 45.7 mV at the crossings on the drawn ota, with carries of 0.91 to 0.98 LSB. The range was set for the sheet's 6.4 mV untrimmed sigma at ss_cold (design note 1.14), which grew from 4.2 mV with the headroom fixes (design note 1.13). The drawn ota has 7.7 mV there, so the range covers 15 mV plus 2.5 sigma at ss_cold, and in make mismatch two of 30 samples at ss_cold end at code 0 with -1.18 and -3.32 mV and one at tt ends at 1.09 mV. Both cases stay listed as pending.
     - trim bench rows trim_range, trim_carry_min and trim_carry_max at every corner; make mismatch (doc/records/mismatch.md)
   * - R3-4
     - After power-up at ss_cold the output rang for about 6 us near 2.5 MHz, close to the first decision at 18 us.
     - risk to function
     - The damped complex pair (R3-1) settles faster. The start-up bench prints out_settle_us from rest and from out held at vdd and at vss, 5.3 to 7.8 us at the three corners and 5.9 to 8.1 us at the crossings on the drawn ota.
     - startup bench row out_settle (16 us) at every corner
   * - R3-5
     - A collapsed state with out at vdd and the fold nodes near 0.33 V had no known cause.
     - possible second operating state
     - Two causes were found (design note 1.9). The inductor break of the loop bench let a transient operating point hold sense low, and the bench now injects in series. In the circuit, the fold node had 0.4 uA to spare at ss_cold with inn high, and one of 30 mismatch samples converged there. MTL, MTR and MP2I were widened. The offset bench's 30 samples at ss_cold in make mismatch all start near 0.9 V, and so did an operating-point run of the rejection deck over the same 30 seeds at ss_cold and ss_lo, made outside the project's benches. A block deck of the OTA with an ideal 7 uA ramp, from rest and with out preset at vdd and at vss, also not kept in the project, settled at 0.900 V at tt, ss_cold and ss_lo on both the first cut and this design, so the state of the first block run was not reproduced.
     - startup bench from out held at vdd and at vss at every corner; make mismatch
   * - R4-1
     - A pair five times wider with Cc five times larger rang at 14.8 MHz with 137 mV while the loop bench read 102 degrees, because the inner loop through Cc, vc, MG2, V2 and the output stage grew with Cc while the vc pole fell.
     - breaks phase_margin, settling and calibration
     - gm1 rose about 2.2 times (60/1 pair at 5 uA), Cc 1.27 times (6.1 pF) and the buffer sink 1.1 times, with k = 10/18. A larger k alone rang (design note 8.1). The cc_loop bench now breaks the inner loop at Cc's top plate with the outer loop open, and the model counts closed-loop poles in the right half-plane.
     - rows closed_loop_ring, gain_margin, cc_loop_phase_margin, cc_loop_gain_margin and model_closed_loop_stable at every corner; make crossings
   * - R4-2
     - The 1 nF mode by first-stage scaling starved the stage-2 fold node and settled with out at 6 mV.
     - breaks every 1 nF row
     - Planned: the mode switches Cc1n and keeps every current. Not built in this revision.
     - planned: loop_1nf and the 1 nF calibration rows
   * - R4-3
     - The 1 nF mode with the buffer sink scaled left 3.8 to 7.6 dB of gain margin and a ring at 7.4 MHz.
     - breaks the 10 dB and ring targets
     - Planned: Cc1n in parallel with Cc at vc, currents unchanged. The layout leaves room beside CC for it. Not built in this revision.
     - planned: loop_1nf with gain margin and ring
   * - R4-4
     - Power-up with 1 nF from the disabled state, 1 nF discharged, reached ref only after bit 6 had been decided.
     - breaks the 1 nF start-up
     - Planned for the 1 nF mode. With 100 pF the start-up bench now starts out from 0 V after a long power-down as well.
     - startup bench out_settle (four cases) at every corner; planned: the same with 1 nF
   * - R4-5
     - A unit current in proportion to the pair current left the LSB above 0.6 mV at the hot corners, and a 1.5% unit spread put one carry of 30 samples below 0.5 LSB about one sweep in five.
     - breaks the LSB and carry targets
     - The units are 6/20 (unit spread about 1.0% at tt from the kit's coefficients) and MDR is 2.08/13, about 0.8 of the first revision's ratio to the pair current. Their 45 pF of gate needed a start-up boost (design note 8.6).
     - trim bench rows at every corner; make mismatch with the trim part; make crossings
   * - R4-6
     - gm1/(k Cc) spreads about two to one between the corners, so no first-stage scaling meets both a 0.4 MHz floor at ss_cold and 10 dB at ff_hot with 1 nF.
     - breaks the 1 nF targets
     - Planned: the mode is chosen from ss_cold and ff_hot runs and its load range is stated. Not built in this revision.
     - planned: loop_1nf at every corner and crossing
   * - R4-7
     - Switching fingers off for the 1 nF mode raises the offset sigma by the square root of 5.
     - risk to the 1 nF mismatch rows
     - Planned: no current changes in the mode, so its offset is that of the 100 pF mode.
     - planned: offset bench with load_1n high in make mismatch
   * - R4-8
     - Cc1n of four or five times Cc rang at 5 to 15 MHz on the vc pole for every load from 100 pF to 1 nF.
     - breaks phase_margin_1nf
     - Planned: Cc1n near 1.5 Cc, resized on this revision. Not built in this revision.
     - planned: loop_1nf with ring, and the load-range record
   * - R5-1
     - Cc1n of 1.5 Cc switched onto vc, as first planned for the 1 nF mode, left the inner loop through Cc 10 to 12 degrees at ss_lo and 21 to 24 degrees at tt and ff_hot with 0.7 to 1.4 nF, because Cc1n lowers the vc pole more than the inner crossover falls.
     - breaks the 1 nF mode as planned
     - Planned: the mode is planned again on revision C's node equations. Not built in this revision.
     - planned: cc_loop and cc_loop_extracted with load_1n high at ss_lo, tt and ff_hot with 0.7, 1 and 1.4 nF
   * - R5-2
     - The same Cc1n left 6.1 dB of gain margin at ff_hot with 1 nF, and 2.9 dB with 1.4 nF.
     - breaks the 1 nF mode's own 10 dB target
     - Planned: the mode's Miller capacitance and load range are chosen from ff_hot, ff_lv and ss_lo runs on revision C. Not built in this revision.
     - planned: loop bench with 0.7, 1 and 1.4 nF at ff_hot and ff_lv
   * - R5-3
     - Whenever out returned from a rail, the output stage turned off one half at a time and out rang at 2.5 to 3.5 MHz for microseconds. At ss_cold on the extraction the ring was still 44.8 mV peak to peak in the microsecond before the next opening of the loop (system bench, commit fd3228b).
     - erodes the calibration margin at ss_cold
     - Revision C clamps V2: MVD, a 1/18 copy of MON, compares V2 with MON's quiescent level against 0.6 uA from pbias, and once V2 falls 55 to 135 mV below it, MVF pulls V2 up, so MON keeps conducting and CB never kicks pgate past MOP's threshold (design note 9.1). The clamp adds 8.8 fF to V2 and is off at the quiescent point. A clamp on pgate was not needed, since no recovery rang once V2 was held. The ring before an opening is at most 0.014 mV in system, 0.023 mV in cal_pos and 0.155 mV in cal_neg at tt, ss_cold and ff_hot on the extraction (signoff run, commit 75aee97), and at most 0.061 mV in system at the four crossings (make crossings, commit ee10263). The clamp slows the rise from 0 V at power-up (design note 9.12).
     - rows recovery_pp, recovery_pp_pos and recovery_pp_neg (1 mV) at every corner; make crossings
   * - R5-4
     - The trim carries of 0.76 to 0.87 LSB came from the simulator's 10 GOhm shunts on every node, four of which sat on each DAC sum node.
     - a simulator setting distorted reported figures
     - Both configurations shunt with 1 TOhm again. The extracted ota at ss_cold reaches its operating point through the decks' 200 us transient fallback. The trim bench on the extraction gives carries of 0.94 to 0.99 LSB at the three corners, and the disabled supply current at tt falls from 0.11 uA to 0.004 uA (commit fd3228b). Over 30 mismatch samples the carries' mean less 3 sigma is 0.65 LSB or more at tt, ss_cold and ff_hot (make mismatch, commit 50a7efd).
     - trim rows trim_carry_min and trim_carry_max; disabled bench; make mismatch
   * - R5-5
     - MBFN took its gate from ibias and sat in triode at the slow corners, and buffer_cascode did not follow vc, so MG1, MG2 and MRP kept 7 mV of saturation margin at ff_hot.
     - bias points that do not track the corners
     - MBFN is a 16/8 device on its own line nbias_low, set by the diode MB17 through the PMOS mirror MB15 and MB16 from MB14, one finger of the vc sink unit. buffer_cascode stands on vc_replica, made by MB13 (one sink finger) and MB10 (half a buffer finger), plus the dense diode MB9, and CBC (0.5 pF) holds it. MCL and MCR are 32 um wide and MNCL and MNCR 0.5 um long for the folding sources and MNCR. Every device that must saturate keeps at least 50 mV at the seven corners on the sheet, with MB4 listed in triode (design notes 9.5 to 9.8).
     - make headroom (doc/records/headroom.md, commit e87cf27)
   * - R5-6
     - The input noise at 100 kHz is 130 nV/rtHz at ss_cold, above the design's own 120 nV/rtHz target, with the buffers, the replica sink, the mirror and the folding sources ahead of the pair.
     - misses a design target
     - Not fixed by sizing, because the buffers' flicker noise needs gate area that lowers the vc pole. The stretch row stays listed with its figure.
     - noise bench at every corner; signoff/pending
   * - R5-7
     - The model's integrated output noise was 42% to 50% below the transistors', and its 1 kHz rejection 2.0 dB from theirs at ff_hot.
     - the model's noise records are wrong by 4.7 to 6 dB
     - Not fixed in revision C. The model's noise is to be fitted per stage, or from the input-referred spectrum of the .noise run, together with the 1 nF mode. The locked 3 dB row on the rejection holds.
     - model bench row model_psrr_agreement; planned: an own row on the integrated noise
   * - R6-1
     - Buffer, sink and replica fingers switched in with Cc1n would need about 404 uA at tt to give 10 dB at 1.4 nF.
     - breaks supply_current_1nf
     - Dropped from the plan of the 1 nF mode.
     - none needed
   * - R6-2
     - Steering buffer fingers from MG2 to MG1 for the 1 nF mode left a right-half-plane pair at 3.2 to 3.6 MHz with 1 nF and made the ota unstable with the outer loop open.
     - breaks phase_margin_1nf and the search
     - Dropped from the plan; k stays 10/18.
     - none needed
   * - R6-3
     - With 1 nF the inner loop's crossover falls below the zero of RD and Co2, so holding the vc pole alone found no working point for the mode.
     - the re-plan found no working point
     - Planned: Cc1n of about 2 Cc switched in together with more Co2 at the damp node, with no added current. Not built in this revision.
     - planned: cc_loop and loop_1nf in the mode at every corner and crossing
   * - R6-4
     - A floating class-AB source between the output gates needs about 2.05 V at ss_cold, and a minimum selector acting through RB is slower than the ring. 0.1 pF at V2 costs 3.4 degrees and 2.5 dB at ss_cold.
     - the recovery fix as first written did not fit at 1.62 V
     - The V2 clamp of R5-3 is off at the quiescent point and adds 8.8 fF. A follower from a replica stack, tried first, drew 2.2 to 4.4 uA at the quiescent point and took 29 degrees of phase margin at tt (design note 9.2).
     - rows recovery_pp, recovery_pp_pos and recovery_pp_neg; cc_loop and cc_loop_extracted at every corner; make crossings
   * - R6-5
     - In the 1 nF mode the open-phase gain falls to about 52 at ss_cold, which triples every error of a decision, and bit 6 opens the loop while out still rises from 0 V.
     - risk to the 1 nF calibration rows
     - Planned: a settle length per mode, the recovery rows in the mode and the residual budget shown at every corner. Not built in this revision. Revision C's V2 clamp holds V2 while out rises from 0 V, so the pull-up at power-up is set by RB and MOP's quiescent drive (design note 9.12), which the mode's settle length must allow for.
     - planned: startup with 1 nF from 0 V at ss_cold; cal_neg_1nf; the model's 1000-sample residual in the mode
   * - R6-6
     - On the sheet at ss_lo, Cc1n of 2 Cc with Co2 three times larger kept 6.8 to 9.9 dB of gain margin with 0.7 to 1.4 nF, and with Co2 five times larger 0.2 dB at 1.4 nF.
     - the model's point misses at ss_lo
     - Planned: Co2 five times larger with Cc1n of 2 Cc as the starting point, chosen with the switch and the plates' parasitics from sheet and extraction runs at ss_lo; the load range at ss_lo may end below 1.4 nF. Not built in this revision.
     - planned: loop_1nf and cc_loop in the mode at ss_lo on the extraction; the load-range record

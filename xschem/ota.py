#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ota.py  writes the three-stage DACFC OTA sheet
# ----------------------------------------------------------------------
import sys

from sheet import Sheet

sheet = Sheet("ota", "three-stage DACFC OTA with trim DAC", "ota.py")
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
                  ("iopin", "ibias"), *(("ipin", f"trim{bit}") for bit in reversed(range(7)))):
    sheet.port(kind, net)

# ---- bias distribution -------------------------------------------------
sheet.title("bias distribution", 0, -400)
rows = [
    ("n", "MB1", 4, 2, "ibias", "ibias", "vss", "10 uA reference from the bias cell"),
    ("n", "MB2", 2, 2, "pbias", "ibias", "vss", "5 uA into the PMOS reference"),
    ("p", "MB3", 8, 2, "pbias", "pbias", "vdd", "PMOS reference, 0.6 uA per um"),
    ("n", "MB4", 1, 2, "pcascode", "ibias", "vss", "2.5 uA for the PMOS cascode gate"),
    ("p", "MB5", 1.6, 4, "pcascode", "pcascode", "vdd", "sets pcascode 0.25 V above vss at ss_cold, so MB4 stays out of triode"),
    ("p", "MB6", 2, 2, "ncascode", "pbias", "vdd", "1.25 uA for the NMOS cascode gate"),
    ("n", "MB7", 0.5, 10, "ncascode", "ncascode", "vss", "weak diode, about 1.0 V, clears MNL and MS2"),
    ("p", "MB8", 2, 2, "buffer_cascode", "pbias", "vdd", "feeds the buffer cascode stack"),
    ("n", "MB9", 8, 2, "buffer_cascode", "buffer_cascode", "buffer_stack", "wide diodes keep the stack under vdd - 0.2 V at ss_cold"),
    ("n", "MB10", 8, 2, "buffer_stack", "buffer_stack", "vss", "lower diode of the stack"),
    ("p", "MB11", 2, 2, "buffer_gate", "pbias", "vdd", "feeds the buffer gate diode"),
    ("n", "MB12", 0.5, 5, "buffer_gate", "buffer_gate", "vss", "keeps vc clear of the MGS saturation edge"),
]
for index, (kind, name, w, l, d, g, s, note) in enumerate(rows):
    sheet.mos(kind, name, 40, -250 + 130 * index, w, l, d, g, s, "vdd" if kind == "p" else "vss", note)

# ---- first stage, folded -----------------------------------------------
sheet.title("input pair and folded first stage", 1100, -400)
first = [
    ("n", "MT", 1.2, 2, "tail", "ibias", "vss", "vss", "2.5 uA tail", 1),
    ("nl", "M1A", 20, 1, "fold_right", "inp", "tail", "vss", "weak inversion, gm1 32 uS; four 5 um fingers as drawn", 4),
    ("nl", "M1B", 20, 1, "fold_left", "inn", "tail", "vss", "matches M1A", 4),
    ("p", "MTL", 160, 6, "fold_left", "pbias", "vdd", "vdd", "33 uA, so the branch keeps 3 uA at ss_cold with inn high", 1),
    ("p", "MTR", 160, 6, "fold_right", "pbias", "vdd", "vdd", "matches MTL", 1),
    ("p", "MCL", 16, 0.5, "mirror_gate", "pcascode", "fold_left", "vdd", "short and wide for a low Vsg, so MTL keeps its headroom", 1),
    ("p", "MCR", 16, 0.5, "v1", "pcascode", "fold_right", "vdd", "matches MCL, also passes the Cc current to V1", 1),
    ("n", "MNCL", 2, 1, "mirror_gate", "ncascode", "mirror_left", "vss", "wide-swing mirror cascode", 1),
    ("n", "MNL", 8, 4, "mirror_left", "mirror_gate", "vss", "vss", "mirror, W/L=2 for a low Vdsat, 32 um2 for matching", 2),
    ("n", "MNCR", 2, 1, "v1", "ncascode", "mirror_right", "vss", "matches MNCL", 1),
    ("n", "MNR", 8, 4, "mirror_right", "mirror_gate", "vss", "vss", "matches MNL", 2),
    ("n", "MRP", 40, 1, "replica", "buffer_gate", "replica_source", "vss", "replica of MG1 so buffer current cancels", 5),
    ("n", "MRPC", 30, 0.5, "fold_left", "buffer_cascode", "replica", "vss", "replica of MGC1", 1),
    ("n", "MRPS", 15, 6, "replica_source", "ibias", "vss", "vss", "5 fingers of the vc sink unit", 5),
]
for index, (kind, name, w, l, d, g, s, b, note, nf) in enumerate(first):
    sheet.mos(kind, name, 1140, -250 + 130 * index, w, l, d, g, s, b, note, nf)

# ---- compensation buffers ----------------------------------------------
sheet.title("common-gate buffers and compensation", 2200, -400)
buffers = [
    ("n", "MG1", 40, 1, "buffer1", "buffer_gate", "vc", "vss", "gmc1 into V1 through MCR, share k = 5/13", 5),
    ("n", "MGC1", 30, 0.5, "fold_right", "buffer_cascode", "buffer1", "vss", "cascode keeps V2 off vc; wide, so MG1 keeps 50 mV at ff_hot", 1),
    ("n", "MG2", 64, 1, "buffer2", "buffer_gate", "vc", "vss", "gmc2 into V2 through MP2C", 8),
    ("n", "MGC2", 48, 0.5, "stage2_fold", "buffer_cascode", "buffer2", "vss", "cascode keeps V2 off vc", 1),
    ("n", "MGS", 39, 6, "vc", "ibias", "vss", "vss", "39 uA in 13 equal fingers; gmc/Cc sets the inner-loop pole", 13),
]
for index, (kind, name, w, l, d, g, s, b, note, nf) in enumerate(buffers):
    sheet.mos(kind, name, 2240, -250 + 130 * index, w, l, d, g, s, b, note, nf)
sheet.mim("CC", 2240, 500, 48, 48, "vc", "out", "Cc, 4.8 pF sets the unity-gain frequency; bottom plate on out")
sheet.mim("CO1", 2240, 650, 35, 35, "v1", "vss", "Co1, 2.6 pF; smaller values lift the phase margin")
sheet.mim("CO2", 2240, 800, 22, 22, "v2", "damp", "with RD damps the inner loop through Cc, MG2 and the output stage")
sheet.res("RD", 2240, 950, 0.35, 64.5, "damp", "vss", "vss",
          "60 kOhm; a plain capacitor here left 5 dB of gain margin at the complex pair")

# ---- second stage and feed-forward -------------------------------------
sheet.title("second stage and feed-forward", 3300, -400)
second = [
    ("n", "M2", 6, 2, "stage2_gate", "v1", "vss", "vss", "gm2 105 uS at 8 uA"),
    ("p", "MP2D", 30, 2, "stage2_gate", "stage2_gate", "vdd", "vdd", "turns the stage non-inverting; wide for MP2O headroom"),
    ("p", "MP2O", 30, 2, "stage2_fold", "stage2_gate", "vdd", "vdd", "1:1 copy of M2"),
    ("p", "MP2I", 64, 2, "stage2_fold", "pbias", "vdd", "vdd", "40 uA, covers MG2 and MFP alone at ss_cold"),
    ("p", "MP2C", 48, 0.5, "v2", "pcascode", "stage2_fold", "vdd", "output cascode and buffer path to V2; short for a low Vsg, so MP2I keeps its headroom"),
    ("n", "MS2C", 4, 1, "v2", "ncascode", "sink2", "vss", "cascode for gain at V2"),
    ("n", "MS2", 8.8, 2, "sink2", "ibias", "vss", "vss", "22 uA sink at V2, M2 keeps 8 uA at tt"),
    ("n", "MFT", 2, 2, "ff_tail", "ibias", "vss", "vss", "5 uA tail, gmf1 about 1.2 gm1 k2/k1"),
    ("nl", "MFP", 20, 1, "stage2_fold", "inp", "ff_tail", "vss", "folded into stage2_fold, so the pair keeps 1 V of Vds", 4),
    ("nl", "MFN", 20, 1, "vdd", "inn", "ff_tail", "vss", "other side returns to vdd", 4),
]
for index, (kind, name, w, l, d, g, s, b, note, *fingers) in enumerate(second):
    sheet.mos(kind, name, 3340, -250 + 130 * index, w, l, d, g, s, b, note, *fingers)

# ---- class-AB output ---------------------------------------------------
sheet.title("class-AB output", 4400, -400)
output = [
    ("n", "MON", 30, 0.5, "out", "v2", "vss", "vss", "NMOS driven from V2 directly"),
    ("p", "MOP", 100, 0.5, "out", "pgate", "vdd", "vdd", "20 x MQP sets 100 uA quiescent"),
    ("p", "MQP", 5, 0.5, "pgate_bias", "pgate_bias", "vdd", "vdd", "replica diode at 5 uA"),
    ("n", "MQN", 2, 2, "pgate_bias", "ibias", "vss", "vss", "5 uA into the replica"),
]
for index, (kind, name, w, l, d, g, s, b, note) in enumerate(output):
    sheet.mos(kind, name, 4440, -250 + 130 * index, w, l, d, g, s, b, note)
sheet.res("RB", 4440, 300, 0.35, 215, "pgate_bias", "pgate", "vss",
          "200 kOhm with CB puts the coupling corner near 150 kHz, below the loop's band")
sheet.mim("CB", 4440, 450, 48, 48, "v2", "pgate", "couples V2 onto the PMOS gate, so one gate-source drop per branch")

# ---- trim DAC ----------------------------------------------------------
sheet.title("trim DAC", 5500, -400)
sheet.mos("p", "MDR", 5540, -250, 1.0, 13, "dac_cascode", "pbias", "vdd", "vdd", "about 270 nA into 16 reference units, range 34 mV at ss_cold")
sheet.mos("p", "MDRC", 5540, -120, 2, 1, "dac_ref", "pcascode", "dac_cascode", "vdd", "cascode cuts the DAC's supply sensitivity")
sheet.instance("trim_dac", "XDAC", 5540, 300,
               ["vdd", "vss", "dac_ref", "ncascode", "fold_left", "fold_right", *(f"trim{bit}" for bit in reversed(range(7)))])
sheet.text("A higher code sinks more from fold_left and lowers out.", 5540, 420)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")

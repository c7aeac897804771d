#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias.py  writes the constant-gm bias sheet
# ----------------------------------------------------------------------
import sys

from sheet import Sheet

sheet = Sheet("bias", "constant-gm bias with start-up and power-down", "bias.py")
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("opin", "ibias")):
    sheet.port(kind, net)

groups = {
    "enable": [
        ("n", "M1", 1, 0.15, "en_n", "en", "vss", "vss", "minimum size, light load", 1),
        ("p", "M2", 1, 0.5, "en_n", "en", "vdd", "vdd", "L=0.5 keeps off leakage low at ff_hot", 1),
        ("n", "M3", 1, 0.15, "en_buf", "en_n", "vss", "vss", "minimum size", 1),
        ("p", "M4", 1, 0.5, "en_buf", "en_n", "vdd", "vdd", "L=0.5 for off leakage, as M2", 1),
        ("p", "M5", 1, 0.5, "pbias", "en_buf", "vdd", "vdd", "holds pbias at vdd when off", 1),
        ("n", "M6", 1, 0.15, "nbias", "en_n", "vss", "vss", "holds nbias at vss when off", 1),
    ],
    "core, K = 4": [
        ("p", "M9", 40, 2, "nbias", "pbias", "vdd", "vdd", "W/L=20 keeps Vsg near 1.2 V at ss_cold", 4),
        ("p", "M10", 40, 2, "pbias", "pbias", "vdd", "vdd", "matches M9", 4),
        ("n", "M7", 8, 2, "nbias", "nbias", "vss", "vss", "unit device, moderate inversion", 1),
        ("n", "M8", 32, 2, "pbias", "nbias", "degen", "vss", "four units of M7, K = 4", 4),
    ],
    "output and start-up": [
        ("p", "M11", 80, 2, "ibias", "pbias", "vdd", "vdd", "2 x M10 for 10 uA, L=2 holds it from 0.35 V to 1.0 V", 8),
        ("p", "M12", 0.42, 0.5, "pullup_a", "en_n", "vdd", "vdd", "cuts the pull-up when en is low", 1),
        ("p", "M13", 0.42, 20, "pullup_b", "nbias", "pullup_a", "vdd", "weak pull-up, fades as nbias rises", 1),
        ("p", "M14", 0.42, 20, "kick", "nbias", "pullup_b", "vdd", "series with M13, 25 nA at tt when running", 1),
        ("n", "M15", 8, 2, "kick", "nbias", "vss", "vss", "copy of M7, overrides the pull-up", 1),
        ("n", "M16", 0.42, 4, "pbias", "kick", "vss", "vss", "pulls pbias down until the core runs; L=4 keeps the overshoot under 2x", 1),
        ("n", "M17", 1, 0.15, "kick", "en_n", "vss", "vss", "holds kick low when off", 1),
    ],
}
for column, (title, devices) in enumerate(groups.items()):
    sheet.title(title, 1100 * column, -400)
    for row, (kind, name, w, l, d, g, s, b, note, nf) in enumerate(devices):
        sheet.mos(kind, name, 40 + 1100 * column, -250 + 130 * row, w, l, d, g, s, b, note, nf)
sheet.res("R1", 1140, 400, 1, 35, "degen", "vss", "vss", "11.7 kOhm sets 5 uA per branch at tt")

sheet.title("estimated wire loads", 3300, -400)
for index, (net, value) in enumerate((("pbias", "5f"), ("nbias", "5f"), ("kick", "2f"))):
    sheet.wire_load(f"C{index + 1}", 3340 + 120 * index, -250, value, net)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")

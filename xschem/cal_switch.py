#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cal_switch.py  writes the feedback or reference select sheet
# ----------------------------------------------------------------------
import sys

from sheet import Sheet

sheet = Sheet("cal_switch", "feedback or reference select at inn", "cal_switch.py")
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "loop_open"),
                  ("iopin", "sense"), ("iopin", "ref"), ("iopin", "inn")):
    sheet.port(kind, net)

groups = {
    "gate drive": [
        ("p", "M1", 1, 0.15, "closed", "loop_open", "vdd", "vdd", "minimum, the only load on loop_open"),
        ("n", "M2", 0.5, 0.15, "closed", "loop_open", "vss", "vss", "minimum inverter"),
        ("p", "M3", 1, 0.15, "opened", "closed", "vdd", "vdd", "drives about 10 fF of gates"),
        ("n", "M4", 0.5, 0.15, "opened", "closed", "vss", "vss", "edges well under 2 ns"),
    ],
    "feedback gate, sense to inn": [
        ("nl", "M5", 6, 0.15, "inn", "closed", "sense", "vss", "LVT, 24 kOhm at 0.9 V and ss_cold"),
        ("p", "M6", 2, 0.15, "inn", "opened", "sense", "vdd", "carries 1.0 V, pole above 20 MHz"),
    ],
    "reference gate, ref to inn": [
        ("nl", "M7", 6, 0.15, "inn", "opened", "ref", "vss", "same as M5"),
        ("p", "M8", 2, 0.15, "inn", "closed", "ref", "vdd", "same as M6"),
    ],
}
for column, (title, devices) in enumerate(groups.items()):
    sheet.title(title, 1100 * column, -400)
    for row, (kind, name, w, l, d, g, s, b, note) in enumerate(devices):
        sheet.mos(kind, name, 40 + 1100 * column, -250 + 130 * row, w, l, d, g, s, b, note)

sheet.title("estimated wire loads", 3300, -400)
for index, (net, value) in enumerate((("closed", "2f"), ("opened", "2f"), ("inn", "3f"))):
    sheet.wire_load(f"C{index + 1}", 3340 + 120 * index, -250, value, net)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")

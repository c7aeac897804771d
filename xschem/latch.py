#!/usr/bin/env python3
# ----------------------------------------------------------------------
# latch.py  writes the StrongARM comparator sheet
# ----------------------------------------------------------------------
import sys

from sheet import Sheet

sheet = Sheet("latch", "StrongARM comparator with set-reset latch", "latch.py")
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "fire"),
                  ("ipin", "inp"), ("ipin", "inm"), ("opin", "comp")):
    sheet.port(kind, net)

groups = {
    "clock buffer": [
        ("p", "M1", 0.84, 0.15, "fire_b", "fire", "vdd", "vdd", "minimum, the only load on fire"),
        ("n", "M2", 0.42, 0.15, "fire_b", "fire", "vss", "vss", "minimum inverter"),
        ("p", "M3", 0.42, 2, "clock", "fire_b", "vdd", "vdd", "L=2 slows the clock, less kickback"),
        ("n", "M4", 0.42, 2, "clock", "fire_b", "vss", "vss", "L=2 slows the clock, less kickback"),
    ],
    "StrongARM": [
        ("p", "M5", 0.5, 1, "drain_p", "clock", "vdd", "vdd", "slow precharge, less kickback"),
        ("p", "M6", 0.5, 1, "latch_p", "clock", "vdd", "vdd", "slow precharge, 8 ns at ss_cold"),
        ("p", "M7", 0.5, 1, "latch_m", "clock", "vdd", "vdd", "slow precharge, 8 ns at ss_cold"),
        ("p", "M8", 0.5, 1, "drain_m", "clock", "vdd", "vdd", "slow precharge, less kickback"),
        ("p", "M9", 1, 0.5, "latch_p", "latch_m", "vdd", "vdd", "L=0.5 for matching"),
        ("p", "M10", 1, 0.5, "latch_m", "latch_p", "vdd", "vdd", "L=0.5 for matching"),
        ("n", "M11", 1, 0.5, "latch_p", "latch_m", "drain_p", "vss", "L=0.5 for matching"),
        ("n", "M12", 1, 0.5, "latch_m", "latch_p", "drain_m", "vss", "L=0.5 for matching"),
        ("nl", "M13", 4, 0.5, "drain_p", "inp", "tail", "vss", "LVT, about 4 mV offset sigma"),
        ("nl", "M14", 4, 0.5, "drain_m", "inm", "tail", "vss", "LVT, about 4 mV offset sigma"),
        ("n", "M15", 0.42, 4, "tail", "clock", "vss", "vss", "starved tail, slow and quiet"),
    ],
    "output buffers": [
        ("p", "M16", 0.42, 0.5, "set", "latch_p", "vdd", "vdd", "weak, trip point near 0.65 V"),
        ("n", "M17", 0.84, 0.15, "set", "latch_p", "vss", "vss", "ignores the common-mode dip"),
        ("p", "M18", 0.84, 0.15, "set_b", "set", "vdd", "vdd", "minimum inverter"),
        ("n", "M19", 0.42, 0.15, "set_b", "set", "vss", "vss", "minimum inverter"),
        ("p", "M20", 0.42, 0.5, "reset", "latch_m", "vdd", "vdd", "weak, trip point near 0.65 V"),
        ("n", "M21", 0.84, 0.15, "reset", "latch_m", "vss", "vss", "ignores the common-mode dip"),
        ("p", "M22", 0.84, 0.15, "reset_b", "reset", "vdd", "vdd", "minimum inverter"),
        ("n", "M23", 0.42, 0.15, "reset_b", "reset", "vss", "vss", "minimum inverter"),
    ],
    "set-reset latch": [
        ("p", "M24", 0.84, 0.15, "comp", "set_b", "vdd", "vdd", "minimum NAND, 5 fF on comp"),
        ("p", "M25", 0.84, 0.15, "comp", "comp_b", "vdd", "vdd", "minimum NAND"),
        ("n", "M26", 0.84, 0.15, "comp", "comp_b", "set_stack", "vss", "two in series"),
        ("n", "M27", 0.84, 0.15, "set_stack", "set_b", "vss", "vss", "latch input at the bottom"),
        ("p", "M28", 0.84, 0.15, "comp_b", "reset_b", "vdd", "vdd", "minimum NAND"),
        ("p", "M29", 0.84, 0.15, "comp_b", "comp", "vdd", "vdd", "minimum NAND"),
        ("n", "M30", 0.84, 0.15, "comp_b", "comp", "reset_stack", "vss", "two in series"),
        ("n", "M31", 0.84, 0.15, "reset_stack", "reset_b", "vss", "vss", "latch input at the bottom"),
    ],
}
for column, (title, devices) in enumerate(groups.items()):
    sheet.title(title, 1100 * column, -400)
    for row, (kind, name, w, l, d, g, s, b, note) in enumerate(devices):
        sheet.mos(kind, name, 40 + 1100 * column, -250 + 130 * row, w, l, d, g, s, b, note)

sheet.text("The tail and the clock edges are slow on purpose. inm comes from 1 kOhm while inp sits on\n"
           "100 pF, so kickback on inm turns into offset.", 0, 1300)
sheet.text("latch_p and latch_m are buffered before the NAND latch. Driven directly, the NAND inputs\n"
           "load them differently in each stored state, which gave about 0.5 mV of hysteresis.", 0, 1400)

sheet.title("estimated wire loads", 4400, -400)
for index, (net, value) in enumerate((("latch_p", "2f"), ("latch_m", "2f"), ("comp", "2f"),
                                      ("comp_b", "2f"), ("clock", "3f"))):
    sheet.wire_load(f"C{index + 1}", 4440 + 120 * index, -250, value, net)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")

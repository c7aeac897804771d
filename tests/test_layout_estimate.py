# ----------------------------------------------------------------------
# test_layout_estimate.py  estimated loads reach the OTA's inner nodes
# ----------------------------------------------------------------------
import re
import sys

import numpy as np
import pytest

from measure import ROOT, case, run

sys.path.insert(0, str(ROOT / "sweeps"))
from headroom_deck import logical_lines, subcircuits  # noqa: E402

ESTIMATE = ROOT / "bench" / "layout_estimate.spice"


def ladder_corner(mid, load=1e-12, resistance=1e3):
    frequency = np.logspace(6, 11, 500001)
    s = 2j * np.pi * frequency
    out = 1 / ((1 + s * resistance * mid) * (1 + s * resistance * load) + s * resistance * load)
    return frequency[np.argmax(20 * np.log10(np.abs(out)) < -3)]


def corner(folder, **loads):
    values, log = run(case("hierarchy_load.spice", **loads), folder)
    assert "f3db" in values, log
    return values["f3db"]


def test_bare_ladder_matches_its_known_corner(tmp_path):
    assert corner(tmp_path) == pytest.approx(ladder_corner(1e-12), rel=0.01)


def test_top_level_load_on_a_hierarchical_node_equals_one_inside(tmp_path):
    inside = corner(tmp_path, inner="400f")
    outside = corner(tmp_path, outer="400f")
    assert inside == pytest.approx(ladder_corner(1.4e-12), rel=0.01)
    assert outside == pytest.approx(inside, rel=1e-6)


def test_every_estimated_node_is_an_ota_node():
    netlist = ROOT / "build" / "xschem" / "ota.spice"
    nodes = {word.lower() for words in subcircuits(netlist.read_text())[""] for word in words[1:]}
    loads = re.findall(r"(?m)^c\w+\s+(\w+)\.xota\.(\w+)\s+0\s+(\S+)", ESTIMATE.read_text())
    assert len(loads) == 20
    loop = logical_lines((ROOT / "bench" / "loop.spice").read_text())
    analog = logical_lines((ROOT / "netlist" / "twiller_analog.spice").read_text())
    assert {instance for instance, _, _ in loads} == {line.split()[0] for line in loop
                                                      if line.startswith("x") and line.split()[-1] == "twiller_analog"}
    assert any(line.split()[0] == "xota" and line.split()[-1] == "ota" for line in analog if line.split())
    assert [node for _, node, _ in loads if node not in nodes] == []


def test_copy_gets_the_same_loads_as_the_broken_loop():
    loads = re.findall(r"(?m)^c\w+\s+(\w+)\.xota\.(\w+)\s+0\s+(\S+)", ESTIMATE.read_text())
    dut = sorted((node, value) for instance, node, value in loads if instance == "xdut")
    ring = sorted((node, value) for instance, node, value in loads if instance == "xring")
    assert len(dut) == 10 and dut == ring


def test_estimate_deck_takes_the_loop_deck_whole():
    deck = (ROOT / "bench" / "layout_estimate_loop.spice").read_text()
    assert re.findall(r"(?m)^\.include\s+(\S+)", deck) == ["layout_estimate.spice", "loop.spice"]

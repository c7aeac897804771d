# ----------------------------------------------------------------------
# test_sheets.py  generated sheets and their netlists
# ----------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from measure import ROOT

SHEETS = ["bias", "ota", "trim_dac", "cal_switch", "latch"]


@pytest.mark.parametrize("sheet", SHEETS)
def test_sheet_is_what_its_script_writes(tmp_path, sheet):
    subprocess.run([sys.executable, str(ROOT / "xschem" / f"{sheet}.py"), str(tmp_path)],
                   cwd=ROOT / "xschem", check=True)
    for ending in ("sch", "sym"):
        assert (tmp_path / f"{sheet}.{ending}").read_text() == (ROOT / "xschem" / f"{sheet}.{ending}").read_text()


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make first")
    return path.read_text()


def test_trim_dac_units_are_binary_weighted():
    text = netlist("ota")
    units = re.findall(r"(?m)^XMU\d+_\d+ (unit\d) iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ", text)
    counts = {name: units.count(name) for name in set(units)}
    assert counts == {f"unit{bit}": 2 ** bit for bit in range(7)}
    assert len(re.findall(r"(?m)^XMR\d+ iref iref vss vss ", text)) == 16


def test_no_device_is_multiplied():
    for cell in ("bias", "ota", "cal_switch", "latch"):
        for line in re.findall(r"(?m)^X.*$", netlist(cell)):
            assert not re.search(r"\bm=(?!1\b)", line), line


@pytest.mark.parametrize("cell, ports", [
    ("bias", "vdd vss en ibias"),
    ("ota", "vdd vss inp inn out ibias trim6 trim5 trim4 trim3 trim2 trim1 trim0"),
    ("cal_switch", "vdd vss loop_open sense ref inn"),
    ("latch", "vdd vss fire inp inm comp"),
])
def test_ports_follow_the_upper_netlist(cell, ports):
    assert re.search(rf"(?m)^\*\*\.subckt {cell} (.*)$", netlist(cell))[1].strip() == ports
    upper = (ROOT / "netlist" / "twiller_analog.spice").read_text()
    assert re.search(rf"(?m)^x\w+ +(.*) {cell}$", upper)

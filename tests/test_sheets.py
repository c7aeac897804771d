# ----------------------------------------------------------------------
# test_sheets.py  sheets and their netlists
# ----------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from measure import ROOT
from netlist_equal import compare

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


# ---- netlists against the generated sheets ------------------------------
@pytest.mark.parametrize("cell", ["bias", "ota", "cal_switch", "latch"])
def test_netlist_equals_the_generated_sheet(cell):
    netlist(cell)
    counts, differences = compare(ROOT / "tests" / "cases" / "generated" / f"{cell}.spice",
                                  ROOT / "build" / "xschem" / f"{cell}.spice")
    assert counts[cell] > 0
    assert differences == []


# ---- the comparison itself ---------------------------------------------
PAIR = """**.subckt pair vdd vss in out
XM1 out in {source} vss sky130_fd_pr__nfet_01v8 L=0.5 W={width} nf=1
+ ad='W * 0.29' mult=1 m=1
XM2 {source} bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='W * 0.29' mult=1 m=1
XM3 out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad='W * 0.29' mult=1 m=1
XM4 bias bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='W * 0.29' mult=1 m=1
C1 out vss 2f m=1
**.ends
.end
"""


def differences_against(tmp_path, text):
    (tmp_path / "reference.spice").write_text(PAIR.format(source="tail", width=1))
    (tmp_path / "candidate.spice").write_text(text)
    return compare(tmp_path / "reference.spice", tmp_path / "candidate.spice")[1]


def test_renamed_internal_net_matches(tmp_path):
    assert differences_against(tmp_path, PAIR.format(source="net1", width=1)) == []


def test_swapped_connection_does_not_match(tmp_path):
    swapped = PAIR.format(source="tail", width=1).replace("XM1 out in tail", "XM1 tail in out")
    assert differences_against(tmp_path, swapped)


def test_changed_width_does_not_match(tmp_path):
    assert differences_against(tmp_path, PAIR.format(source="tail", width=1.5))


def test_renamed_port_does_not_match(tmp_path):
    assert differences_against(tmp_path, PAIR.format(source="tail", width=1).replace(" in ", " inp "))


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "reference.spice").write_text(PAIR.format(source="tail", width=1))
    with pytest.raises(FileNotFoundError):
        compare(tmp_path / "reference.spice", tmp_path / "absent.spice")
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "netlist_equal.py"),
                           str(tmp_path / "reference.spice"), str(tmp_path / "absent.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0

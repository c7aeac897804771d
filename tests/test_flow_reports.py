# ----------------------------------------------------------------------
# test_flow_reports.py  known answers for the flow's report parser
# ----------------------------------------------------------------------
import shutil
import sys

import pytest

from measure import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

FLOW = CASES / "flow"


@pytest.fixture
def work(tmp_path):
    """A copy of the flow cases that a test may spoil."""
    folder = tmp_path / "flow"
    shutil.copytree(FLOW, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---- known answers ---------------------------------------------------
def test_figures_of_the_cases():
    values = reports.figures(FLOW, FLOW)
    assert values["setup_slack_ns"] == pytest.approx(797.685)
    assert values["hold_slack_ns"] == pytest.approx(-0.0412)
    assert values["violations"] == 5


def test_routing_and_antenna_counts_apart():
    assert reports.drc_count(FLOW / "5_route_drc.rpt") == 3
    assert reports.antenna_count(FLOW / "drt_antennas.log") == 2


def test_printed_lines_keep_the_sign():
    assert reports.lines(reports.figures(FLOW, FLOW)) == [
        "setup_slack_ns = 797.6850",
        "hold_slack_ns = -0.0412",
        "violations = 5",
    ]


def test_clean_route_counts_nothing(work):
    (work / "5_route_drc.rpt").write_text("")
    (work / "drt_antennas.log").write_text("")
    edit(work / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    edit(work / "5_2_route.json", '"detailedroute__antenna__violating__nets": 2',
         '"detailedroute__antenna__violating__nets": 0')
    assert reports.figures(work, work)["violations"] == 0


def test_main_prints_three_lines(tmp_path, capsys):
    stage = tmp_path / "logs" / reports.STAGE_PATH
    shutil.copytree(FLOW, stage)
    shutil.copytree(FLOW, tmp_path / "reports" / reports.STAGE_PATH)
    assert reports.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == reports.lines(reports.figures(FLOW, FLOW))


# ---- missing and garbled input ---------------------------------------
@pytest.mark.parametrize("name", ["6_report.json", "6_finish.rpt", "5_2_route.json",
                                  "5_route_drc.rpt", "drt_antennas.log"])
def test_missing_report_fails(work, name, capsys):
    (work / name).unlink()
    with pytest.raises(FileNotFoundError):
        reports.figures(work, work)
    assert reports.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new", [
    ('"finish__timing__hold__ws": -0.0412,', ""),
    ('"finish__timing__setup__ws": 797.685', '"finish__timing__setup__ws": "N/A"'),
    ('"finish__timing__setup__ws": 797.685', '"finish__timing__setup__ws": 1e+30'),
    ('"finish__timing__hold__ws": -0.0412', '"finish__timing__hold__ws": NaN'),
    ("{", "["),
])
def test_garbled_metrics_fail(work, old, new):
    edit(work / "6_report.json", old, new)
    with pytest.raises(ValueError):
        reports.figures(work, work)


def test_one_corner_fails(work):
    edit(work / "6_finish.rpt", "Corner: fast\n", "")
    edit(work / "6_finish.rpt", "Corner: fast\n", "")
    with pytest.raises(ValueError, match="fast"):
        reports.figures(work, work)


@pytest.mark.parametrize("old, new", [
    ("\tbbox = (35.5800, 14.3800) - (35.7200, 14.5200) on Layer met1\n", ""),
    ("on Layer met1\nviolation type: Metal", "on Layer\nviolation type: Metal"),
    ("violation type: Short", "violation: Short"),
])
def test_garbled_drc_report_fails(work, old, new):
    edit(work / "5_route_drc.rpt", old, new)
    with pytest.raises(ValueError):
        reports.drc_count(work / "5_route_drc.rpt")


@pytest.mark.parametrize("old, new", [
    ("Layer: met1\n      Partial area ratio:  412.60", "Layer: met1\n      Partial area ratio: 41x.60"),
    ("Net: _000_\n", ""),
    ("400.00 (Gate area) (VIOLATED)", "400.00 (Gate area)"),
    ("Net: net14", "Net net14"),
])
def test_garbled_antenna_report_fails(work, old, new):
    edit(work / "drt_antennas.log", old, new)
    with pytest.raises(ValueError):
        reports.antenna_count(work / "drt_antennas.log")


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2'),
    ('"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": 3'),
    ('"detailedroute__route__drc_errors": 3,', ""),
])
def test_route_metrics_against_reports(work, old, new):
    edit(work / "5_2_route.json", old, new)
    with pytest.raises(ValueError):
        reports.figures(work, work)


def test_swapped_reports_fail():
    with pytest.raises(ValueError):
        reports.drc_count(FLOW / "drt_antennas.log")
    with pytest.raises(ValueError):
        reports.antenna_count(FLOW / "5_route_drc.rpt")

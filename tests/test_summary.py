# ----------------------------------------------------------------------
# test_summary.py  known answers for the sweep summary
# ----------------------------------------------------------------------
import shutil
import sys

import pytest

from measure import CASES, ROOT

sys.path.insert(0, str(ROOT / "sweeps"))
import summary  # noqa: E402
from headroom_deck import devices  # noqa: E402

SWEEPS = CASES / "sweeps"


# ---- printed lines ---------------------------------------------------
def test_figure_line_reads_every_figure():
    figures, cut = summary.parse_figures("gain_db=110.58, ugf_hz=3.2721e+06, phase_ugf=-123.22")
    assert figures == {"gain_db": "110.58", "ugf_hz": "3.2721e+06", "phase_ugf": "-123.22"}
    assert not cut


def test_figure_line_over_samples_keeps_the_spread():
    figures, _ = summary.parse_figures("vos_mv=0.0294..1.192(sigma 0.822), ref_final=0.9")
    assert figures["vos_mv"] == "0.0294..1.192(sigma 0.822)"


def test_figure_measured_more_than_once_keeps_its_range():
    figures, _ = summary.parse_figures("code=63, opening_edge=2.3504e-05..0.0001195, recovery_pp_mv=0.0067555")
    assert figures == {"code": "63", "opening_edge": "2.3504e-05..0.0001195", "recovery_pp_mv": "0.0067555"}


def test_cut_figure_line_is_marked():
    figures, cut = summary.parse_figures("op_out=0.89988, vds_xm1=0.95865 and 453 more")
    assert cut and figures["vds_xm1"] == "0.95865"


@pytest.mark.parametrize("line", ["pm_deg=abc", "pm_deg 56.7", "=56.7", "pm_deg=56.7,ugf=2", "",
                                  "opening_edge=2.3e-05..", "opening_edge=..0.0001"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(ValueError):
        summary.parse_figures(line)


def test_printed_rows_keep_their_verdict():
    text = (SWEEPS / "crossings" / "loop_estimate.ss_lo.log").read_text()
    printed = summary.parse_printed(text, "loop_estimate", "ss_lo")
    assert printed["figures"]["pm_deg"] == "54.94"
    verdicts = {row["name"]: summary.row_passed(row) for row in printed["rows"]}
    assert verdicts == {"estimate_phase_margin": False, "estimate_unity_gain_freq": True}


def test_figure_line_of_another_corner_is_not_taken():
    text = (SWEEPS / "crossings" / "loop.ss_lo.log").read_text()
    assert summary.parse_printed(text, "loop", "ss_hot")["figures"] is None


# ---- runs ------------------------------------------------------------
def run(name):
    return summary.read_run(SWEEPS / "crossings", name, *name.split("."))


def test_run_that_met_its_rows():
    result = run("loop.ss_lo")
    assert result["failure"] is None
    assert result["figures"]["pm_deg"] == "56.777"
    assert [row["name"] for row in result["rows"]] == ["phase_margin", "unity_gain_freq", "dc_gain",
                                                       "closed_loop_ring"]


def test_missed_row_is_a_result_not_a_failed_run():
    result = run("loop_estimate.ss_lo")
    assert result["failure"] is None
    assert not summary.row_passed(result["rows"][0])


@pytest.mark.parametrize("name, words", [("trim.ss_lo", "no figures"), ("step.ss_lo", "did not finish"),
                                         ("psrr.ss_lo", "no figures"), ("startup.ss_lo", "exit 1")])
def test_broken_run_is_failed(name, words):
    assert words in run(name)["failure"]


def test_void_run_keeps_signoffs_reason_and_fails_its_rows():
    result = run("loop_estimate.ss_cold")
    assert result["failure"] == "no figures printed (exit 1)"
    assert "found nothing" in result["other"][0]
    assert [summary.verdict(row) for row in result["rows"]] == ["FAILED (not measured)"] * 4


def test_crossings_record_writes_failures_and_misses():
    runs = ["loop.ss_lo", "loop_estimate.ss_lo", "trim.ss_lo", "step.ss_lo"]
    text, failed = summary.crossings_record(SWEEPS / "crossings", runs, "make crossings")
    assert failed[:2] == ["trim at ss_lo: no figures printed (exit 2)",
                          "step at ss_lo: no log, so the run did not finish"]
    assert "estimate_phase_margin at ss_lo: MISSED (missed on the schematic)" in failed[2:]
    assert "| ss_lo | ss, 1.62 V, -40 C, res low, cap low |" in text
    assert "| estimate_phase_margin | loop_estimate | ss_lo | MISSED (missed on the schematic)" in text
    assert "| phase_margin | loop | ss_lo | met on the schematic |" in text
    assert "| pm_deg | 56.777 |" in text
    assert "there is no bench trim" in text


# ---- samples ---------------------------------------------------------
def test_samples_read_with_their_seeds_and_failures():
    entries = summary.mismatch_runs(SWEEPS / "mismatch", "offset.tt", "offset", "tt", 3, "vos_mv")
    assert entries[0]["seed"] == 1 and entries[0]["figures"]["vos_mv"] == pytest.approx(0.0294)
    assert entries[0]["figures"]["out_final"] == pytest.approx(0.9000294)
    assert entries[1]["seed"] == 2 and entries[1]["failure"] == "no vos_mv in the log"
    assert entries[2]["failure"] == "no run log"


def test_more_samples_than_asked_fails():
    with pytest.raises(ValueError):
        summary.mismatch_runs(SWEEPS / "mismatch", "offset.tt", "offset", "tt", 1, "vos_mv")


def test_nominal_run_comes_first_without_a_seed():
    entries = summary.mismatch_runs(SWEEPS / "mismatch", "cal_pos.tt", "cal_pos", "tt", 2, "error_mv")
    assert [entry["sample"] for entry in entries] == ["nominal", 1, 2]
    assert [entry["seed"] for entry in entries] == [None, 1, 2]
    assert [entry["figures"]["code"] for entry in entries] == [103, 105, 104]
    assert entries[0]["figures"]["done"] == 1


def test_mismatch_record_gives_signoffs_sigma():
    text, failed = summary.mismatch_record(SWEEPS / "mismatch", ["offset.tt"], 2, "make mismatch")
    assert failed == ["offset.tt sample 2"]
    assert "| tt | 0.8220823 | 2 |" in text
    assert "| 2 | 2 | failed | no vos_mv in the log |" in text



def test_mismatch_record_counts_a_missed_row(tmp_path):
    shutil.copytree(SWEEPS / "mismatch", tmp_path, dirs_exist_ok=True)
    _, failed = summary.mismatch_record(tmp_path, ["cal_pos.tt"], 2, "make mismatch")
    assert not [item for item in failed if "MISSED" in item]
    log = tmp_path / "cal_pos.tt.log"
    log.write_text(log.read_text().replace(
        "row offset_cal_pos_mismatch, met on the schematic: 0.1715 mV",
        "row offset_cal_pos_mismatch, missed on the schematic: 1.1715 mV"))
    _, failed = summary.mismatch_record(tmp_path, ["cal_pos.tt"], 2, "make mismatch")
    assert "offset_cal_pos_mismatch at cal_pos.tt: MISSED (missed on the schematic)" in failed

# ---- headroom --------------------------------------------------------
@pytest.mark.parametrize("vds, vdsat", [(0.4, 0.15), (-0.4, -0.15), (-0.4, 0.15), (0.4, -0.15)])
def test_headroom_takes_either_sign_convention(vds, vdsat):
    assert summary.headroom_mv(vds, vdsat) == pytest.approx(250)


def test_headroom_below_saturation_is_negative():
    assert summary.headroom_mv(0.15, 0.4) == pytest.approx(-250)
    assert summary.headroom_mv(-0.15, -0.4) == pytest.approx(-250)


def test_headroom_flags_low_devices_but_not_exceptions():
    device_list = devices((SWEEPS / "ota_small.spice").read_text())
    margin, reasons = summary.exceptions(SWEEPS / "headroom.toml", [path for path, _ in device_list])
    figures = summary.log_figures(SWEEPS / "headroom" / "headroom.tt" / "spec" / "headroom" / "tt" / "run.log")
    rows, flagged = summary.headroom_table(device_list, {"tt": figures, "ss_cold": None}, margin, reasons)
    assert flagged == ["xm2"]
    assert rows[0] == ["xm1", "nfet", "909", "failed", ""]
    assert rows[1] == ["xm2", "pfet", "**40 LOW**", "failed", ""]
    assert rows[2][-1] == "exception"


def test_headroom_without_a_device_figure_is_flagged():
    device_list = [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm9", "sky130_fd_pr__nfet_01v8")]
    rows, flagged = summary.headroom_table(device_list, {"tt": {"vds_xm1": 0.5, "vdsat_xm1": 0.1}}, 50, {})
    assert flagged == ["xm9"] and rows[1][2] == "**no figure**"


LOG = SWEEPS / "headroom" / "headroom.tt" / "spec" / "headroom" / "tt" / "run.log"


def test_working_operating_point_passes():
    point, failure = summary.operating_point(LOG, {"op_out": 0.8999, "op_ref": 0.9})
    assert failure is None and point["way"] == "op"


@pytest.mark.parametrize("out, ref", [(1.62, 0.9), (0.9, 1.62), (0.0, 0.9)])
def test_collapsed_operating_point_fails(out, ref):
    _, failure = summary.operating_point(LOG, {"op_out": out, "op_ref": ref})
    assert "not the working state" in failure


def test_operating_point_without_its_figures_fails():
    assert summary.operating_point(LOG, {"op_out": 0.9})[1] == "no op_out or op_ref in the log"


def test_transient_fallback_is_named(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    point, failure = summary.operating_point(log, {"op_out": 0.9, "op_ref": 0.9})
    assert failure is None and point["way"] == "transient op"


def test_exception_that_matches_no_device_fails(tmp_path):
    path = tmp_path / "headroom.toml"
    path.write_text('margin_mv = 50\n[[exception]]\ndevices = ["xdac.xmq*"]\nreason = "gone"\n')
    with pytest.raises(ValueError):
        summary.exceptions(path, ["xm1", "xdac.xmip"])


def test_cut_figure_line_falls_back_to_the_run_log():
    result = summary.read_run(SWEEPS / "headroom", "headroom.tt", "headroom", "tt")
    assert result["failure"] is None
    assert result["figures"]["vds_xm2"] == "-0.2"
    assert len(result["figures"]) == 10


def test_garbled_exit_code_fails(tmp_path):
    (tmp_path / "loop.ss_lo.log").write_text((SWEEPS / "crossings" / "loop.ss_lo.log").read_text())
    (tmp_path / "loop.ss_lo.rc").write_text("killed\n")
    assert "unreadable" in summary.read_run(tmp_path, "loop.ss_lo", "loop", "ss_lo")["failure"]


# ---- transient fallback of the operating point ------------------------
def test_crossings_record_names_runs_whose_op_fell_back():
    text, _ = summary.crossings_record(SWEEPS / "crossings", ["loop.ss_lo", "loop_estimate.ss_cold"], "make")
    assert "fell back to a transient op, which can settle in another state: loop_estimate at ss_cold." in text


def test_sample_whose_op_fell_back_is_noted(tmp_path):
    sample = tmp_path / "offset.tt" / "spec" / "offset" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text(".param MC_MM_SWITCH=1\n.option seed=1\n")
    (sample / "run.log").write_text("Note: Transient op started\nvos_mv = 1.5\n")
    entry = summary.mismatch_runs(tmp_path, "offset.tt", "offset", "tt", 1, "vos_mv")[0]
    assert entry["failure"] is None and entry["note"] == "op by transient fallback"

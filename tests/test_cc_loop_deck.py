# ----------------------------------------------------------------------
# test_cc_loop_deck.py  Cc break, probe and return ratio of cc_loop
# ----------------------------------------------------------------------
import sys

import numpy as np
import pytest

from measure import CASES, ROOT, run, without_ota_guess

sys.path.insert(0, str(ROOT / "bench"))
from cc_loop_deck import broken_ota, cc_loop_deck, margin_block  # noqa: E402

STAND_IN = (CASES / "cc_loop" / "ota.spice").read_text()
WIRING = (ROOT / "netlist" / "twiller_analog.spice").read_text()
LOOP = (ROOT / "bench" / "loop.spice").read_text()


def stand_in_deck(ota=STAND_IN):
    deck = cc_loop_deck(ota, WIRING, LOOP, cell_includes=[CASES / "cc_loop" / "cells.spice"],
                        code64=ROOT / "bench" / "code64.spice")
    return without_ota_guess(deck)


# ---- netlist surgery --------------------------------------------------
def test_cc_moves_to_the_probe_and_subcircuits_are_renamed():
    text = broken_ota(STAND_IN)
    assert ".subckt ota_cc_break vdd vss inp inn out ibias en" in text
    assert "XCC cc_top out sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1" in text
    assert "vcc_probe cc_top vc dc 0 ac 0" in text and "icc_probe vss cc_top dc 0 ac 0" in text
    assert "rin     vc vss 1k" in text


@pytest.mark.parametrize("line, broken", [
    ("X170 vc out sky130_fd_pr__cap_mim_m3_1 l=54 w=54", "X170 cc_top out sky130_fd_pr__cap_mim_m3_1 l=54 w=54"),
    ("X170 out vc sky130_fd_pr__cap_mim_m3_1 l=54 w=54", "X170 out cc_top sky130_fd_pr__cap_mim_m3_1 l=54 w=54"),
])
def test_cc_is_found_by_its_plates_in_an_extraction(line, broken):
    text = broken_ota(STAND_IN.replace("XCC vc out sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1", line))
    assert broken in text
    assert "vcc_probe cc_top vc dc 0 ac 0" in text


def test_other_capacitor_on_vc_is_left_alone():
    text = broken_ota(STAND_IN.replace("rin     vc vss 1k", "X9 vc vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5"))
    assert "X9 vc vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert text.count("cc_top") == 3


def test_instances_of_renamed_subcircuits_follow():
    text = broken_ota((ROOT / "tests" / "cases" / "sweeps" / "ota_small.spice").read_text()
                      .replace("ota_small", "ota").replace("XCC out vss", "XCC vc out"))
    assert "XDAC vdd vss trim trim_n trim_bit_cc_break" in text
    assert ".subckt trim_bit_cc_break vdd vss in out" in text


@pytest.mark.parametrize("change", [("XCC vc out", "XCC out vss"), ("XCC vc out", "XCC vc vc"),
                                    ("XCC vc out sky130_fd_pr__cap_mim_m3_1", "XCC vc out sky130_fd_pr__cap_mim_m4_2"),
                                    ("**.subckt ota ", "**.subckt amplifier ")])
def test_netlist_without_one_cc_on_vc_fails(change):
    assert change[0] in STAND_IN
    with pytest.raises(ValueError):
        broken_ota(STAND_IN.replace(*change))


@pytest.mark.parametrize("second", ["XCC vc out sky130_fd_pr__cap_mim_m3_1 W=1 L=1",
                                    "X12 out vc sky130_fd_pr__cap_mim_m3_1 l=1 w=1"])
def test_second_cc_fails(second):
    with pytest.raises(ValueError):
        broken_ota(STAND_IN.replace("rin     vc vss 1k", second))


def test_loop_deck_without_its_margin_section_fails():
    with pytest.raises(ValueError):
        margin_block(LOOP.replace("* ---- gain margin", "* ---- margin"))


def test_generated_deck_holds_the_loop_bench_margin_lines():
    deck = stand_in_deck()
    assert margin_block(LOOP) in deck
    assert "xdut vdd 0 ref inp out sense en" in deck and "twiller_cc_break" in deck


# ---- return ratio of a known loop -------------------------------------
FREQUENCY = np.logspace(0, 9, 200001)
S = 2j * np.pi * FREQUENCY


def known_return_ratio(gm3):
    """The stand-in's return ratio at Cc's vc terminal, from its node equations."""
    cc, load = 5e-12, 100e-12
    y_in, y_first, y_second = 1e-3 + S * 0.1e-12, 1e-6 + S * 1e-12, 1e-5 + S * 0.2e-12
    y_out = 1e-5 + S * load
    return S * cc * 100e-6 * 100e-6 * gm3 / (y_first * y_second * (S * cc * y_out + y_in * (y_out + S * cc)))


def margins(loop):
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = np.nonzero(gain > 0)[0][-1] + 1
    band = np.floor((phase + 180) / 360)
    crossing = [i for i in np.nonzero(band[1:] != band[:-1])[0] if i >= unity][0]
    return FREQUENCY[unity] / 1e6, 180 + phase[unity], -gain[crossing], FREQUENCY[crossing] / 1e6


@pytest.mark.parametrize("gm3", ["1m", "0.5m"])
def test_return_ratio_of_a_known_loop(tmp_path, gm3):
    deck = stand_in_deck(STAND_IN.replace("gthird  out vss second vss 1m", f"gthird  out vss second vss {gm3}"))
    values, log = run(deck, tmp_path)
    ugf, pm, gain_margin, crossing = margins(known_return_ratio(float(gm3[:-1]) * 1e-3))
    assert values["ugf_mhz"] == pytest.approx(ugf, rel=0.005), log
    assert values["pm_deg"] == pytest.approx(pm, abs=0.3), log
    assert values["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1), log
    assert values["phase_crossing_mhz"] == pytest.approx(crossing, rel=0.005), log


def test_reversed_loop_gives_no_margins(tmp_path):
    values, log = run(stand_in_deck(STAND_IN.replace("gthird  out vss second", "gthird  vss out second")), tmp_path)
    assert "pm_deg" not in values and "gain_margin_db" not in values, log


def test_loop_shorted_at_vc_gives_no_margins(tmp_path):
    deck = stand_in_deck().replace("icc_probe vss cc_top dc 0 ac 0", "icc_probe vss cc_top dc 0 ac 0\nrcut vc vss 1m")
    values, log = run(deck, tmp_path)
    assert "pm_deg" not in values, log


def test_operating_point_away_from_ref_gives_no_margins(tmp_path):
    values, log = run(stand_in_deck(STAND_IN.replace("iout    vss out 9u", "iout    vss out 18u")), tmp_path)
    assert "pm_deg" not in values, log

# ----------------------------------------------------------------------
# test_measures.py  known answers for the benches' own measures
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import ROOT, case, control_block, run


# ---- step: settling of the worse edge ---------------------------------
def step_settle(folder, **taus):
    text = "* step measure case\n" + case("step_response.spice", **taus) + control_block("step.spice") + ".end\n"
    return run(text, folder)


@pytest.mark.parametrize("rise, fall", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_step_takes_the_slower_edge(tmp_path, rise, fall):
    values, log = step_settle(tmp_path, tau_rise=rise, tau_fall=fall)
    assert values["settle_rise_us"] == pytest.approx(rise * math.log(100) * 1e6, rel=0.03), log
    assert values["settle_fall_us"] == pytest.approx(fall * math.log(100) * 1e6, rel=0.03), log
    assert values["settle_us"] == pytest.approx(max(rise, fall) * math.log(100) * 1e6, rel=0.03), log


def test_step_without_a_step_reads_negative(tmp_path):
    text = "* flat output\nvout out 0 0.7\n" + control_block("step.spice") + ".end\n"
    values, log = run(text, tmp_path)
    assert values["settle_us"] < 0, log


# ---- start-up: worst case and a dead case ------------------------------
def startup(folder, **parameters):
    text = ("* startup measure case\n" + case("startup_currents.spice", **parameters)
            + control_block("startup.spice") + ".end\n")
    return run(text, folder)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 3e-6), (3e-6, 2e-6, 1e-6)])
def test_startup_takes_the_slowest_case(tmp_path, taus):
    values, log = startup(tmp_path, tau_a=taus[0], tau_b=taus[1], tau_c=taus[2])
    assert values["settle_a_us"] == pytest.approx(taus[0] * math.log(10) * 1e6, rel=0.05), log
    assert values["settle_c_us"] == pytest.approx(taus[2] * math.log(10) * 1e6, rel=0.05), log
    assert values["settle_us"] == pytest.approx(max(taus) * math.log(10) * 1e6, rel=0.05), log
    assert values["ibias_ua"] == pytest.approx(10, rel=0.01), log


def test_startup_that_never_starts_fails_the_row(tmp_path):
    values, log = startup(tmp_path, dead_b=1)
    assert values["settle_us"] > 10, log


# ---- whole circuit: code, done and error ------------------------------
def whole_circuit(folder, **parameters):
    text = ("* trim code case\n" + case("trim_code.spice", **parameters)
            + control_block("whole_circuit.spice") + ".end\n")
    return run(text, folder)


def test_whole_circuit_reads_code_and_error(tmp_path):
    values, log = whole_circuit(tmp_path)
    assert values["code"] == 83, log
    assert values["done"] == 1, log
    assert values["error_mv"] == pytest.approx(0.4, abs=1e-3), log


def test_whole_circuit_reads_a_negative_error(tmp_path):
    values, log = whole_circuit(tmp_path, offset="-0.7m")
    assert values["error_mv"] == pytest.approx(-0.7, abs=1e-3), log


# ---- loop: gain, unity-gain frequency and phase margin -----------------
def loop_deck(**parameters):
    deck = (ROOT / "bench" / "loop.spice").read_text()
    deck = deck.replace(".include ../netlist/twiller_analog.spice", case("two_pole_analog.spice", **parameters))
    deck = deck.replace(".include code64.spice", (ROOT / "bench" / "code64.spice").read_text())
    return deck.replace(".option klu", ".option klu\n.param vdd=1.8")


def two_pole(gm, c1, r1, r2, load=100e-12):
    frequency = np.logspace(0, 9, 200001)
    s = 2j * np.pi * frequency
    loop = gm * r1 / (1 + s * r1 * c1) / (1 + s * r2 * load)
    crossing = np.argmax(np.abs(loop) < 1)
    return frequency[crossing] / 1e6, 180 + np.degrees(np.angle(loop[crossing])), 20 * np.log10(abs(loop[0]))


@pytest.mark.parametrize("r2", [500, 2000])
def test_loop_reads_known_margin(tmp_path, r2):
    values, log = run(loop_deck(r2=r2), tmp_path)
    ugf, margin, _ = two_pole(40e-6, 3e-12, 1e9, r2)
    assert values["ugf_mhz"] == pytest.approx(ugf, rel=0.01), log
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5), log
    assert values["gain_db"] == pytest.approx(20 * math.log10(40e-6 * 1e9), abs=0.2), log
    assert values["ring_mv"] < 0.05, log


def test_loop_without_its_probe_fails(tmp_path):
    values, log = run(loop_deck().replace("vprobe probe 0 dc 0 ac 1", "vprobe probe 0 dc 0"), tmp_path)
    assert "pm_deg" not in values, log

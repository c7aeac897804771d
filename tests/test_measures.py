# ----------------------------------------------------------------------
# test_measures.py  known answers for the benches' own measures
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import ROOT, case, control_block, run, without_initial_state, without_ota_guess


# ---- step: settling of the worse edge ---------------------------------
def step_settle(folder, **taus):
    text = "* step measure case\n" + case("step_response.spice", **taus) + control_block("step_body.spice") + ".end\n"
    return run(text, folder)


@pytest.mark.parametrize("rise, fall", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_step_takes_the_slower_edge(tmp_path, rise, fall):
    values, log = step_settle(tmp_path, tau_rise=rise, tau_fall=fall)
    assert values["settle_rise_us"] == pytest.approx(rise * math.log(100) * 1e6, rel=0.03), log
    assert values["settle_fall_us"] == pytest.approx(fall * math.log(100) * 1e6, rel=0.03), log
    assert values["settle_us"] == pytest.approx(max(rise, fall) * math.log(100) * 1e6, rel=0.03), log


def test_step_without_a_step_reads_negative(tmp_path):
    text = "* flat output\nvout out 0 0.7\n" + control_block("step_body.spice") + ".end\n"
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


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 3e-6, 4e-6), (4e-6, 3e-6, 2e-6, 1e-6), (1e-6, 4e-6, 2e-6, 3e-6),
                                  (2e-6, 1e-6, 4e-6, 3e-6)])
def test_output_start_takes_the_slowest_case(tmp_path, taus):
    values, log = startup(tmp_path, tau_rest=taus[0], tau_high=taus[1], tau_low=taus[2], tau_zero=taus[3])
    for name, tau in zip(("rest", "high", "low", "zero"), taus):
        assert values[f"out_settle_{name}_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=0.03), log
    assert values["out_settle_us"] == pytest.approx(max(taus) * math.log(100) * 1e6, rel=0.03), log


def test_output_that_never_settles_fails_the_row(tmp_path):
    values, log = startup(tmp_path, stuck_low=1)
    assert values["out_settle_us"] > 16, log


@pytest.mark.parametrize("level", [{"held_high": 0.92}, {"held_zero": 0.2}])
def test_output_not_held_at_its_rail_gives_no_figure(tmp_path, level):
    values, log = startup(tmp_path, **level)
    assert "out_settle_us" not in values and "out_settle_high_us" not in values, log
    assert "out_settle_zero_us" not in values, log
    assert values["settle_us"] == pytest.approx(3 * math.log(10), rel=0.05), log


def test_output_already_at_its_ref_reads_negative(tmp_path):
    text = case("startup_currents.spice").replace("brest out_rest 0 v = {(time > 20u) * 0.9 * (1 - exp",
                                                      "brest out_rest 0 v = {0.9 + 0 * (1 - exp")
    values, log = run("* flat output\n" + text + control_block("startup.spice") + ".end\n", tmp_path)
    assert values["out_settle_rest_us"] < 0, log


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


@pytest.mark.parametrize("search, outside", [("100u", "300u"), ("300u", "100u")])
def test_whole_circuit_averages_the_supply_over_the_search(tmp_path, search, outside):
    values, log = whole_circuit(tmp_path, search=search, outside=outside)
    expected = float(search[:-1])
    assert values["idd_search_ua"] == pytest.approx(expected, rel=0.01), log


# ---- whole circuit: ring before each opening of the loop --------------
@pytest.mark.parametrize("early, late", [("0.4m", "1.2m"), ("1.2m", "0.4m")])
def test_recovery_takes_the_larger_ring_before_an_opening(tmp_path, early, late):
    values, log = whole_circuit(tmp_path, ring_early=early, ring_late=late)
    assert values["recovery_pp_mv"] == pytest.approx(1.2, rel=0.02), log


def test_recovery_reads_a_small_ring_in_full(tmp_path):
    values, log = whole_circuit(tmp_path, ring_early="0.6m", ring_late="0")
    assert values["recovery_pp_mv"] == pytest.approx(0.6, rel=0.02), log


@pytest.mark.parametrize("openings", [6, 1])
def test_recovery_with_too_few_openings_gives_no_figure(tmp_path, openings):
    values, log = whole_circuit(tmp_path, openings=openings)
    assert "recovery_pp_mv" not in values, log
    assert values["code"] == 83, log


def test_recovery_without_the_loop_open_node_gives_no_figure(tmp_path):
    text = case("trim_code.spice")
    assert "ropen open loop_open 1" in text
    deck = "* trim code case\n" + text.replace("ropen open loop_open 1", "ropen open other 1")
    values, log = run(deck + control_block("whole_circuit.spice") + ".end\n", tmp_path)
    assert "recovery_pp_mv" not in values, log
    assert values["code"] == 83, log


# ---- calibration after an en glitch ------------------------------------
def glitch(folder, **parameters):
    text = ("* glitch code case\n" + case("glitch_code.spice", **parameters)
            + control_block("cal_glitch.spice") + ".end\n")
    return run(text, folder)


@pytest.mark.parametrize("offset, error", [("0.4m", 0.4), ("-0.7m", -0.7)])
def test_glitch_reads_code_and_error_after_the_second_search(tmp_path, offset, error):
    values, log = glitch(tmp_path, offset=offset)
    assert values["code"] == 83, log
    assert values["done"] == 1, log
    assert values["error_mv"] == pytest.approx(error, abs=1e-3), log


@pytest.mark.parametrize("fault", [{"en_dip": 1.8}, {"done_at": "50u"}])
def test_glitch_missed_by_the_search_gives_no_figure(tmp_path, fault):
    values, log = glitch(tmp_path, **fault)
    assert "error_mv" not in values and "code" not in values, log


# ---- drift: offset at a held code, -40 C and 105 C --------------------
def drift_deck(code=83, **parameters):
    deck = without_ota_guess((ROOT / "bench" / "drift.spice").read_text())
    deck = deck.replace(".param code=64", f".param code={code}")
    return deck.replace(".include ../netlist/twiller_analog.spice", case("drift_analog.spice", **parameters))


@pytest.mark.parametrize("per_code, slope", [(0.1e-3, 2e-6), (-0.05e-3, -3e-6)])
def test_drift_reads_both_temperatures_at_the_held_code(tmp_path, per_code, slope):
    values, log = run(drift_deck(per_code=per_code, slope=slope), tmp_path)
    assert values["vos_cold_mv"] == pytest.approx((per_code * 19 + slope * (-40 - 27)) * 1e3, abs=1e-4), log
    assert values["vos_hot_mv"] == pytest.approx((per_code * 19 + slope * (105 - 27)) * 1e3, abs=1e-4), log
    assert values["drift_uv_per_c"] == pytest.approx(slope * 1e6, abs=1e-3), log


@pytest.mark.parametrize("code", [0, 1, 64, 100, 127])
def test_drift_holds_each_bit_of_the_code(tmp_path, code):
    values, log = run(drift_deck(code=code, slope=0), tmp_path)
    assert values["vos_cold_mv"] == pytest.approx(0.1 * (code - 64), abs=1e-4), log


def test_drift_with_a_trim_pin_left_open_gives_no_figure(tmp_path):
    deck = drift_deck()
    assert "rtrim6     bit6 trim6 1k" in deck
    values, log = run(deck.replace("rtrim6     bit6 trim6 1k", ""), tmp_path)
    assert "drift_uv_per_c" not in values, log


# ---- disabled: supply current and output leakage ----------------------
def disabled_deck(**parameters):
    deck = (ROOT / "bench" / "disabled.spice").read_text()
    deck = deck.replace(".include ../netlist/twiller_analog.spice", case("leakage_analog.spice", **parameters))
    deck = deck.replace(".include code64.spice", (ROOT / "bench" / "code64.spice").read_text())
    return without_initial_state(deck).replace(".option klu method=gear", ".option klu method=gear\n.param vdd=1.8")


@pytest.mark.parametrize("idd_low, idd_high", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_disabled_supply_current_takes_the_larger_copy(tmp_path, idd_low, idd_high):
    values, log = run(disabled_deck(idd_low=idd_low, idd_high=idd_high), tmp_path)
    assert values["idd_off_ua"] == pytest.approx(max(idd_low, idd_high) * 1e6, rel=1e-3), log


@pytest.mark.parametrize("leak_low, leak_high", [(-4e-9, 40e-9), (-40e-9, 4e-9)])
def test_disabled_leakage_takes_the_larger_magnitude(tmp_path, leak_low, leak_high):
    values, log = run(disabled_deck(leak_low=leak_low, leak_high=leak_high), tmp_path)
    assert values["out_leak_low_na"] == pytest.approx(leak_low * 1e9, rel=1e-3), log
    assert values["out_leak_high_na"] == pytest.approx(leak_high * 1e9, rel=1e-3), log
    assert values["out_leak_na"] == pytest.approx(40, rel=1e-3), log


def test_disabled_without_its_ammeter_gives_no_leakage(tmp_path):
    deck = disabled_deck()
    assert "vmeter_high  force_high out_high 0" in deck
    values, log = run(deck.replace("vmeter_high  force_high out_high 0", "rforce_high force_high out_high 1k"), tmp_path)
    assert "out_leak_na" not in values, log


# ---- loop: gain, unity-gain frequency and phase margin -----------------
def loop_deck(stand_in="two_pole_analog.spice", ring=True, **parameters):
    deck = without_ota_guess((ROOT / "bench" / "loop.spice").read_text())
    deck = deck.replace(".include ../netlist/twiller_analog.spice", case(stand_in, **parameters))
    deck = deck.replace(".include code64.spice", (ROOT / "bench" / "code64.spice").read_text())
    if not ring:
        start = deck.index("tran 2n 5u")
        deck = deck[:start] + deck[deck.index(".endc"):]
    return deck.replace(".option klu", ".option klu\n.param vdd=1.8")


FREQUENCY = np.logspace(0, 9, 200001)
S = 2j * np.pi * FREQUENCY


def two_pole(gm, c1, r1, r2, load=100e-12):
    loop = gm * r1 / (1 + S * r1 * c1) / (1 + S * r2 * load)
    crossing = np.argmax(np.abs(loop) < 1)
    return FREQUENCY[crossing] / 1e6, 180 + np.degrees(np.angle(loop[crossing])), 20 * np.log10(abs(loop[0]))


@pytest.mark.parametrize("r2", [500, 2000])
def test_loop_reads_known_margin(tmp_path, r2):
    values, log = run(loop_deck(r2=r2), tmp_path)
    ugf, margin, _ = two_pole(40e-6, 3e-12, 1e9, r2)
    assert values["ugf_mhz"] == pytest.approx(ugf, rel=0.01), log
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5), log
    assert values["gain_db"] == pytest.approx(20 * math.log10(40e-6 * 1e9), abs=0.2), log
    assert values["ring_mv"] < 0.05, log


def test_loop_without_its_probe_fails(tmp_path):
    values, log = run(loop_deck().replace("vprobe sense out dc 0 ac 1", "vprobe sense out dc 0"), tmp_path)
    assert "pm_deg" not in values, log


# ---- loop: gain margin ------------------------------------------------
def crossings_above_unity(loop):
    """(MHz, margin in dB) of each -180 degree crossing above the unity-gain frequency."""
    gain = 20 * np.log10(np.abs(loop))
    band = np.floor((np.degrees(np.unwrap(np.angle(loop))) + 180) / 360)
    unity = np.argmax(gain < 0)
    return [(FREQUENCY[i] / 1e6, -gain[i]) for i in np.nonzero(band[1:] != band[:-1])[0] if i >= unity]


@pytest.mark.parametrize("gm", [40e-6, 80e-6])
def test_gain_margin_of_three_poles(tmp_path, gm):
    values, log = run(loop_deck("three_pole_analog.spice", gm=gm), tmp_path)
    c1, r2, c2 = 1.2732e-12, 1e3, 15.915e-12
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(2 * c1 / (gm * r2 * c2)), abs=0.05), log
    assert values["phase_crossing_mhz"] == pytest.approx(1 / (2 * math.pi * r2 * c2) / 1e6, rel=0.005), log


@pytest.mark.parametrize("gm", [240e-6, 480e-6])
def test_gain_margin_of_a_loop_past_180_degrees_at_unity_gain(tmp_path, gm):
    # The ring transient is left out, since this loop oscillates and grows.
    values, log = run(loop_deck("three_pole_analog.spice", ring=False, gm=gm), tmp_path)
    c1, r2, c2 = 1.2732e-12, 1e3, 15.915e-12
    assert values["pm_deg"] < 0, log
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(2 * c1 / (gm * r2 * c2)), abs=0.05), log
    assert values["gain_margin_db"] < 0, log
    assert values["phase_crossing_mhz"] == pytest.approx(1 / (2 * math.pi * r2 * c2) / 1e6, rel=0.005), log


def conditional(zero, pole, gm=40e-6, c1=7.96e-12, r1=100e9, flat=0.2):
    def tilt(zero, pole):
        return (1 + S / (2 * np.pi * zero)) / (1 + S / (2 * np.pi * pole))
    allpass = (1 - S / (2 * np.pi * 20e6)) / (1 + S / (2 * np.pi * 20e6))
    return ((gm * r1 / (1 + S * r1 * c1) + flat) * tilt(300, 30) ** 2 * tilt(3e3, 30e3) ** 2
            * allpass ** 4 * tilt(zero, pole))


@pytest.mark.parametrize("zero, pole, lower", [(34.641e6, 11.547e6, 0), (11.547e6, 34.641e6, 1)])
def test_gain_margin_takes_the_lower_crossing(tmp_path, zero, pole, lower):
    crossings = crossings_above_unity(conditional(zero, pole))
    assert len(crossings) == 2 and abs(crossings[0][1] - crossings[1][1]) > 5
    assert min(crossings, key=lambda crossing: crossing[1]) == crossings[lower]
    # The ring transient is left out, since the ideal all-pass sections take
    # sub-picosecond steps under trapezoidal integration.
    values, log = run(loop_deck("conditional_analog.spice", ring=False, tilt_zero=zero, tilt_pole=pole), tmp_path)
    assert values["gain_margin_db"] == pytest.approx(crossings[lower][1], abs=0.1), log
    assert values["phase_crossing_mhz"] == pytest.approx(crossings[lower][0], rel=0.01), log


def test_gain_margin_without_a_crossing_is_read_at_1_ghz(tmp_path):
    values, log = run(loop_deck(), tmp_path)
    loop = 40e-6 * 1e9 / (1 + S * 1e9 * 3e-12) / (1 + S * 1e3 * 100e-12)
    assert values["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=0.1), log
    assert values["phase_crossing_mhz"] == pytest.approx(1000), log


@pytest.mark.parametrize("intact, broken", [
    ("vprobe sense out dc 0 ac 1", "vprobe sense out dc 0"),
    ("vprobe sense out dc 0 ac 1", "vprobe sense_cut out dc 0 ac 1"),
    ("xdut vdd 0 ref inp out sense", "xdut vdd 0 ref inp out_cut sense"),
    ("gstage  vss first inp sense", "gstage  vss first sense inp"),
])
def test_margins_of_a_broken_loop_are_not_printed(tmp_path, intact, broken):
    deck = loop_deck("three_pole_analog.spice", ring=False)
    assert intact in deck
    values, log = run(deck.replace(intact, broken), tmp_path)
    assert "gain_margin_db" not in values and "pm_deg" not in values, log


# ---- trim: range and carry steps --------------------------------------
BINARY = {f"w{bit}": 0.5e-3 * 2 ** bit for bit in range(7)}


def trim_deck(**weights):
    deck = without_ota_guess((ROOT / "bench" / "trim.spice").read_text())
    deck = deck.replace(".include ../netlist/twiller_analog.spice", case("trim_levels_analog.spice", **weights))
    return deck.replace(".option klu", ".option klu\n.param vdd=1.8")


def trim_figures(weights):
    """Range, LSB and carry steps of an ideal decoder with the given weights in volts."""
    w = [weights[f"w{bit}"] * 1e3 for bit in range(7)]
    lsb = sum(w) / 127
    low_carry = (w[5] - sum(w[:5])) / lsb
    return {"range_high_mv": w[6], "range_low_mv": sum(w[:6]), "range_mv": min(w[6], sum(w[:6])), "lsb_mv": lsb,
            "carry_31_lsb": low_carry, "carry_63_lsb": (w[6] - sum(w[:6])) / lsb, "carry_95_lsb": low_carry}


@pytest.mark.parametrize("msb, smaller", [(32e-3, "range_low_mv"), (30e-3, "range_high_mv")])
def test_trim_range_takes_the_smaller_side(tmp_path, msb, smaller):
    weights = {**BINARY, "w6": msb}
    values, log = run(trim_deck(**weights), tmp_path)
    expected = trim_figures(weights)
    for name in ("range_high_mv", "range_low_mv", "range_mv", "lsb_mv"):
        assert values[name] == pytest.approx(expected[name], abs=1e-3), log
    assert values["range_mv"] == pytest.approx(expected[smaller], abs=1e-3), log


@pytest.mark.parametrize("w5, w6", [(15.649278e-3, 32.044943e-3), (16.406581e-3, 32.057678e-3)])
def test_trim_carries_find_the_least_and_greatest_step(tmp_path, w5, w6):
    weights = {**BINARY, "w5": w5, "w6": w6}
    values, log = run(trim_deck(**weights), tmp_path)
    expected = trim_figures(weights)
    steps = sorted([expected["carry_31_lsb"], expected["carry_63_lsb"]])
    assert steps == pytest.approx([0.3, 1.8], abs=1e-3)
    for name in ("carry_31_lsb", "carry_63_lsb", "carry_95_lsb"):
        assert values[name] == pytest.approx(expected[name], abs=2e-3), log
    assert values["carry_min_lsb"] == pytest.approx(0.3, abs=2e-3), log
    assert values["carry_max_lsb"] == pytest.approx(1.8, abs=2e-3), log


def test_trim_pins_in_reverse_order_fail_the_range(tmp_path):
    deck = trim_deck(**BINARY)
    pins = "trim6 trim5 trim4 trim3 trim2 trim1 trim0"
    assert pins in deck.split("xdut")[1]
    before, after = deck.split("xdut")
    values, log = run(before + "xdut" + after.replace(pins, "trim0 trim1 trim2 trim3 trim4 trim5 trim6", 1), tmp_path)
    assert values["range_high_mv"] == pytest.approx(0.5, abs=1e-3), log
    assert values["range_mv"] < 20, log


def test_trim_pins_left_undriven_fail_the_range_and_give_no_steps(tmp_path):
    deck = trim_deck(**BINARY)
    for bit in range(7):
        deck = deck.replace(f"rtrim{bit} bit{bit} trim{bit} 1k", "")
    values, log = run(deck, tmp_path)
    assert values["range_mv"] == pytest.approx(0, abs=1e-3), log
    assert "carry_min_lsb" not in values and "carry_max_lsb" not in values, log

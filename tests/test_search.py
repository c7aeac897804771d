# ----------------------------------------------------------------------
# test_search.py  known answers for the model's trim search
# ----------------------------------------------------------------------
import numpy as np
import pytest

from twiller import search


# ---- trim DAC --------------------------------------------------------
def test_ideal_dac_steps_down_two_units_per_code():
    offsets = search.dac_offsets(10.0, 0.15)
    assert offsets[search.MID_CODE] == pytest.approx(10.0)
    assert np.diff(offsets) == pytest.approx(np.full(127, -0.30))
    assert offsets[0] == pytest.approx(10.0 + 64 * 0.30)
    assert offsets[127] == pytest.approx(10.0 - 63 * 0.30)


def test_unit_error_moves_only_the_codes_of_its_bit():
    errors = [np.zeros(1 << bit) for bit in range(search.BITS)]
    errors[0][0] = 0.5
    offsets = search.dac_offsets(0.0, 0.2, errors)
    ideal = search.dac_offsets(0.0, 0.2)
    assert offsets[0::2] - ideal[0::2] == pytest.approx(np.zeros(64))
    assert offsets[1::2] - ideal[1::2] == pytest.approx(np.full(64, -0.2))


# ---- search known answers --------------------------------------------
def test_positive_offset_ends_above_mid_code():
    result = search.search(search.dac_offsets(10.0, 0.15))
    assert result.code == 97
    assert result.decisions == (True, True, False, False, False, False, True)
    assert result.residual_mv == pytest.approx(0.10)


def test_negative_offset_ends_below_mid_code():
    result = search.search(search.dac_offsets(-10.0, 0.15))
    assert result.code == 30
    assert result.decisions == (False, False, True, True, True, True, False)
    assert result.residual_mv == pytest.approx(0.20)


@pytest.mark.parametrize("untrimmed_mv", [-17.3, -4.0, -0.05, 0.05, 3.3, 18.9])
def test_residual_under_one_step_inside_the_range(untrimmed_mv):
    result = search.search(search.dac_offsets(untrimmed_mv, 0.15))
    assert 0 < result.residual_mv < 0.30


def test_range_ends_at_the_end_codes():
    assert search.search(search.dac_offsets(30.0, 0.15)).code == 127
    assert search.search(search.dac_offsets(-30.0, 0.15)).code == 0


def test_swapped_comp_sense_is_caught():
    offsets = search.dac_offsets(10.0, 0.15)
    assert search.search(-offsets).code != search.search(offsets).code


def test_latch_offset_moves_the_threshold():
    # codes 62 to 65 give 0.8, 0.5, 0.2 and -0.1 mV
    offsets = search.dac_offsets(0.20, 0.15)
    assert search.search(offsets).code == 64
    assert search.search(offsets, latch_offset_mv=45.0).code == 63
    assert search.search(offsets, open_gain=300.0, latch_offset_mv=45.0).code == 64
    assert search.search(offsets, open_gain=75.0, latch_offset_mv=45.0).code == 62
    assert search.search(offsets, latch_offset_mv=-45.0).code == 65


# ---- output sequence -------------------------------------------------
def test_sequence_holds_reset_values_until_the_loop_first_opens():
    sequence = search.search(search.dac_offsets(-10.0, 0.15)).sequence
    assert set(sequence[:21]) == {(64, 0, 0, 0)}
    assert sequence[21] == (64, 1, 0, 0)


def test_sequence_of_the_first_bit():
    sequence = search.search(search.dac_offsets(-10.0, 0.15)).sequence
    first_bit = sequence[17:33]
    assert [row.loop_open for row in first_bit] == [0] * 4 + [1] * 12
    assert [row.fire for row in first_bit] == [0] * 15 + [1]
    assert {row.trim for row in first_bit} == {64}
    assert sequence[33] == (32, 0, 0, 0)


def test_done_rises_with_the_final_code_after_edge_130():
    result = search.search(search.dac_offsets(-10.0, 0.15))
    assert len(result.sequence) == 134
    assert result.sequence[127] == (31, 1, 0, 0)
    assert result.sequence[128] == (31, 1, 1, 0)
    assert set(result.sequence[129:]) == {(30, 0, 0, 1)}


# ---- garbled input ---------------------------------------------------
@pytest.mark.parametrize("offsets", [np.zeros(127), np.zeros(129), np.zeros((2, 64)), []])
def test_offsets_of_the_wrong_length_are_refused(offsets):
    with pytest.raises(ValueError):
        search.search(offsets)


def test_offsets_with_nan_are_refused():
    offsets = search.dac_offsets(1.0, 0.15)
    offsets[40] = np.nan
    with pytest.raises(ValueError):
        search.search(offsets)


def test_unit_errors_of_the_wrong_shape_are_refused():
    errors = [np.zeros(1 << bit) for bit in range(search.BITS)]
    with pytest.raises(ValueError):
        search.dac_offsets(0.0, 0.15, errors[:6])
    errors[3] = np.zeros(7)
    with pytest.raises(ValueError):
        search.dac_offsets(0.0, 0.15, errors)


@pytest.mark.parametrize("unit_mv", [0.0, -0.15, np.nan])
def test_unit_that_is_not_positive_is_refused(unit_mv):
    with pytest.raises(ValueError):
        search.dac_offsets(0.0, unit_mv)

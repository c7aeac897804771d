# ----------------------------------------------------------------------
# test_records_model.py  inputs of the model's long records
# ----------------------------------------------------------------------
import math

import pytest

from measure import CASES
from twiller import records

SMALL = CASES / "model" / "mismatch_small.md"


def test_spreads_of_a_known_record():
    found = records.mismatch_samples(SMALL, "tt")
    assert found["offset_mean_mv"] == pytest.approx(1.0)
    assert found["offset_sigma_mv"] == pytest.approx(3.0)
    assert found["step_spread"] == pytest.approx(math.sqrt(0.02) / 0.6)
    # carry variances 0.02 (31), 0.08 (63) and 0 (95) over 63, 127 and 63 units
    assert found["unit_sigma"] == pytest.approx(math.sqrt((0.02 / 63 + 0.08 / 127 + 0) / 3))


def test_calibration_samples_need_their_tables():
    with pytest.raises(records.RecordError, match="no cal_pos table at tt"):
        records.calibration_samples(SMALL, "tt")


def test_missing_corner_and_file_are_refused(tmp_path):
    with pytest.raises(records.RecordError, match="no offset table at ff_hot"):
        records.mismatch_samples(SMALL, "ff_hot")
    with pytest.raises(records.RecordError, match="missing"):
        records.mismatch_samples(tmp_path / "none.md", "tt")


def test_garbled_cell_is_refused(tmp_path):
    path = tmp_path / "garbled.md"
    path.write_text(SMALL.read_text().replace("| 2 | 2 | 4 |", "| 2 | 2 | 4 mV |"))
    with pytest.raises(records.RecordError, match="'4 mV' is not a number"):
        records.mismatch_samples(path, "tt")

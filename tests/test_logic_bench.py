# ----------------------------------------------------------------------
# test_logic_bench.py  known answers for the logic bench's result file
# ----------------------------------------------------------------------
import pytest

from twiller.logic_bench import read_results

WRITTEN = "reset_checks = 171\nunknown_outputs = 3\ncases = 300\nfailures = 12\n"


def write(tmp_path, text):
    path = tmp_path / "logic_results.txt"
    path.write_text(text)
    return path


def test_counts_are_read_by_name(tmp_path):
    counts = read_results(write(tmp_path, WRITTEN))
    assert counts == {"cases": 300, "failures": 12, "reset_checks": 171, "unknown_outputs": 3}


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_results(tmp_path / "logic_results.txt")


@pytest.mark.parametrize("text", [
    "",
    WRITTEN.replace("failures = 12\n", ""),
    WRITTEN.replace("unknown_outputs = 3\n", ""),
    WRITTEN + "failures = 0\n",
    WRITTEN.replace("= 12", "= twelve"),
    WRITTEN.replace("= 12", "= -12"),
    WRITTEN.replace("= 12", "= 1.5"),
    WRITTEN.replace("failures = 12", "failures: 12"),
    WRITTEN + "\n",
    WRITTEN + "passes = 288\n",
    WRITTEN.replace("cases = 300", "cases = 0"),
    WRITTEN.replace("reset_checks = 171", "reset_checks = 0"),
    WRITTEN.replace("failures = 12", "failures = 301"),
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_results(write(tmp_path, text))

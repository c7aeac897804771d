# ----------------------------------------------------------------------
# logic_bench.py  runs the cocotb bench of trim_sar in Icarus
# ----------------------------------------------------------------------
import os
import re
import shutil
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT      = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "logic"
RTL       = ROOT / "rtl" / "trim_sar.sv"
CASES     = 300
SEED      = 1
TESTS     = 2
FIGURES   = ("cases", "failures", "reset_checks", "unknown_outputs")


def read_results(path):
    """The counts that the bench's tests wrote, each exactly once."""
    counts = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\d+)", line)
        if not found or found[1] not in FIGURES:
            raise ValueError(f"{path}: unreadable line {line!r}")
        if found[1] in counts:
            raise ValueError(f"{path}: {found[1]} is written twice")
        counts[found[1]] = int(found[2])

    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if counts["cases"] == 0 or counts["reset_checks"] == 0:
        raise ValueError(f"{path}: the bench checked nothing")
    if counts["failures"] > counts["cases"]:
        raise ValueError(f"{path}: more failures than cases")
    return counts


def build_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    folder = base / "logic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run(folder):
    # The simulator takes its PYTHONPATH and environment from this process,
    # and numpy would otherwise start a BLAS thread for every core inside vvp.
    for path in (str(BENCH_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="trim_sar", build_dir=folder, always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    results_xml = runner.test(test_module="trim_sar_bench", hdl_toplevel="trim_sar",
                              build_dir=folder, test_dir=folder, seed=SEED,
                              extra_env={"LOGIC_CASES": str(CASES), "LOGIC_SEED": str(SEED)},
                              results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")

    tests, failed = get_results(Path(results_xml))
    counts = read_results(folder / "logic_results.txt")
    if tests != TESTS:
        raise RuntimeError(f"{tests} cocotb tests ran, not {TESTS}")
    if counts["cases"] != CASES:
        raise RuntimeError(f"the bench ran {counts['cases']} cases, not {CASES}")
    if failed and not (counts["failures"] or counts["unknown_outputs"]):
        raise RuntimeError(f"{failed} cocotb tests failed with nothing counted, see {folder / 'sim.log'}")
    return counts


def main():
    folder = build_folder()
    try:
        counts = run(folder)
    except Exception as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        for log in ("build.log", "sim.log"):
            if (folder / log).exists():
                print("".join((folder / log).read_text().splitlines(True)[-20:]), file=sys.stderr)
        return 1
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

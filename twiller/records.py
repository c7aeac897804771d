# ----------------------------------------------------------------------
# records.py  long model records: residual offset and noise
# ----------------------------------------------------------------------
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from twiller import dacfc, noise, ota, params, response, search

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
INJECTED_MV = (0.0, 15.0, -15.0)
SAMPLES = 1000
SEED = 2026
LIMIT_MV = 1.0


class RecordError(ValueError):
    pass


# ---- transistor record of make mismatch ----------------------------------------
def _tables(path):
    """Sample rows of each 'bench at corner' table of the mismatch record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: the mismatch record is missing")
    tables, heading, columns = {}, None, None
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            found = re.match(r"^## \d+ (\w+) at (\w+)$", line)
            heading, columns = ((found[1], found[2]) if found else None), None
            if found:
                tables[heading] = []
            continue
        if heading is None or not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if columns is None:
            columns = cells
        elif not set(line) <= set("|- "):
            tables[heading].append(dict(zip(columns, cells)))
    return tables


def _column(tables, bench, corner, name, path):
    rows = tables.get((bench, corner))
    if not rows:
        raise RecordError(f"{path}: no {bench} table at {corner}")
    values = []
    for row in rows:
        if row.get("sample") == "nominal":
            continue
        if name not in row:
            raise RecordError(f"{path}: the {bench} table at {corner} has no column {name}")
        if row[name] == "failed":
            continue
        try:
            values.append(float(row[name]))
        except ValueError:
            raise RecordError(f"{path}: {bench} at {corner}: '{row[name]}' is not a number") from None
    if len(values) < 2:
        raise RecordError(f"{path}: {bench} at {corner} has fewer than two samples of {name}")
    return np.array(values)


def mismatch_samples(path, corner):
    """Untrimmed offset, code step and carry spreads of the 30-sample record."""
    tables = _tables(path)
    offset = _column(tables, "offset", corner, "vos_mv", path)
    step = _column(tables, "trim", corner, "lsb_mv", path)
    carries = [(units, _column(tables, "trim", corner, f"carry_{code}_lsb", path))
               for code, units in ((31, 63), (63, 127), (95, 63))]
    # A carry step swaps 2^n units for 2^n - 1 others, so its spread in LSB
    # is sqrt(2^(n+1) - 1) unit errors.
    unit_sigma = math.sqrt(np.mean([np.var(values, ddof=1) / units for units, values in carries]))
    return {"offset_mean_mv": float(np.mean(offset)), "offset_sigma_mv": float(np.std(offset, ddof=1)),
            "step_spread": float(np.std(step, ddof=1) / np.mean(step)), "unit_sigma": unit_sigma,
            "samples": len(offset)}


def calibration_samples(path, corner):
    tables = _tables(path)
    return {bench: _column(tables, bench, corner, "error_mv", path) for bench in ("cal_pos", "cal_neg")}


# ---- model ---------------------------------------------------------------------
def open_gain(parameters):
    """Output ramp over the open phase per volt of offset, the integrator's w_u t."""
    frequency = np.logspace(0, 8, 401)
    ugf, _, _ = response.margins(frequency, ota.loop_gain(parameters["ota"], frequency))
    return 2 * math.pi * ugf * parameters["trim"]["open_time"]


def residual_spread(parameter_path, record, samples=SAMPLES, seed=SEED):
    """Residual offset in V after the search, for each injected offset."""
    parameters = params.load(parameter_path)
    gain = open_gain(parameters)
    unit_mv = parameters["trim"]["unit"] * 1e3
    generator = np.random.default_rng(seed)
    spread = {injected: [] for injected in INJECTED_MV}
    for _ in range(samples):
        untrimmed = generator.normal(record["offset_mean_mv"], record["offset_sigma_mv"])
        unit = unit_mv * (1 + generator.normal(0, record["step_spread"]))
        errors = [generator.normal(0, record["unit_sigma"], 2 ** bit) for bit in range(7)]
        for injected in INJECTED_MV:
            offsets = search.dac_offsets(untrimmed + injected, unit, errors)
            spread[injected].append(search.search(offsets, open_gain=gain).residual_mv * 1e-3)
    return {injected: np.array(values) for injected, values in spread.items()}


# ---- record ----------------------------------------------------------------------
def fit_corner(corner, out):
    """Parameters of one corner, fitted afresh by the model bench."""
    folder = Path(out) / f"model_{corner}"
    command = ["signoff", "sim", "signoff/twiller.toml", "model", "--corner", corner, "-j", "1",
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = folder / "spec" / "model" / corner / "parameters.toml"
    if done.returncode != 0 or not path.is_file():
        raise RecordError(f"the model bench failed at {corner}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return path, done.stdout.splitlines()[0]


def rounded(figures, name, digits):
    return f"{float(figures[name]):.{digits}f}" if name in figures else "not printed"


def describe(roots, kind):
    return ", ".join(f"{abs(root):.3g}" for found, root in sorted(roots, key=lambda item: abs(item[1]))
                     if found == kind)


def summary(values_v):
    values = values_v * 1e3
    outside = int(np.sum(np.abs(values) > LIMIT_MV))
    return [f"{np.mean(values):.3f}", f"{np.std(values, ddof=1):.3f}", f"{values.min():.3f}",
            f"{values.max():.3f}", f"{outside} of {len(values)}"]


def tree():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.rstrip("\n")

    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if not line[3:].startswith(("doc/records/", "twiller/corners/"))]
    state = f"commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}"
    return state + (", with uncommitted changes to " + ", ".join(changed) if changed else "")


def keep_parameters(path, corner, folder):
    """A copy of one corner's fitted parameters, for use of the model without a simulator."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = path.read_text().splitlines()
    body = "\n".join(line for line in lines if not line.startswith("#"))
    (folder / f"{corner}.toml").write_text(
        f"# Model parameters at {corner}, fitted by the model bench and copied here by make records.\n"
        "# Generated; do not edit.\n" + body.lstrip("\n") + "\n")


def write(out, mismatch_path, record_path, parameters_folder):
    started = datetime.datetime.now(datetime.timezone.utc)
    lines = ["# twiller model record", "",
             "The model's residual offset after the trim search was drawn over "
             f"{SAMPLES} mismatch samples at each corner, with seed {SEED}. Each sample draws its untrimmed "
             "offset from the normal distribution of the offset bench's 30 samples, its code step from the "
             "spread of the trim bench's step, and an error for each of the 127 steering units from the "
             "spread of the trim bench's carry steps, all in the 30-sample transistor record of make "
             "mismatch (doc/records/mismatch.md). The search runs as trim_sar does, with the open-phase gain "
             "of the fitted loop (2 pi f_u times 12 us). The latch offset is taken as zero, because no "
             "mismatch record of the latch exists; referred through the open-phase gain of 150 or more, "
             "10 mV of latch offset moves the input by under 0.07 mV.", "",
             f"The record was made by `make records` on {started:%Y-%m-%d}, from {started:%H:%M} UTC, at "
             f"{tree()}, with parameters fitted afresh by the model bench (`signoff sim signoff/twiller.toml "
             "model`) on the extracted ota at each corner. Their copies are in twiller/corners/.", ""]
    failures = []
    noise_rows, spread_rows, record_rows, reduced_rows = [], [], [], []
    for corner in CORNERS:
        path, printed = fit_corner(corner, out)
        parameters = params.load(path)
        keep_parameters(path, corner, parameters_folder)
        record = mismatch_samples(mismatch_path, corner)
        record_rows.append([corner, f"{record['offset_mean_mv']:.2f}", f"{record['offset_sigma_mv']:.2f}",
                            f"{100 * record['step_spread']:.2f}", f"{100 * record['unit_sigma']:.2f}",
                            f"{parameters['trim']['unit'] * 2e3:.3f}", f"{open_gain(parameters):.0f}"])
        spread = residual_spread(path, record)
        for injected in INJECTED_MV:
            cells = summary(spread[injected])
            spread_rows.append([corner, f"{injected:+.0f}"] + cells)
            if not cells[-1].startswith("0 "):
                failures.append(f"{corner}, {injected:+.0f} mV injected: {cells[-1]} samples beyond 1 mV")
        figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", printed))
        stages, cc = dacfc.from_node_equations(parameters["ota"])
        reduced, full = dacfc.where_they_meet(parameters["ota"])
        reduced_rows.append([corner, "eq. 17", f"{dacfc.unity_gain_frequency(stages, cc) / 1e6:.2f}",
                             f"{dacfc.crossing_phase_margin(stages, cc):.1f}", describe(reduced, "pole"),
                             describe(reduced, "zero")])
        reduced_rows.append([corner, "node equations", rounded(figures, "model_ugf_mhz", 2),
                             rounded(figures, "model_pm_deg", 1), describe(full, "pole"),
                             describe(full, "zero")])
        noise_rows.append([corner, f"{noise.integrated_output(parameters) * 1e6:.0f}",
                           f"{float(figures['noise_uv']):.0f}" if "noise_uv" in figures else "not printed",
                           f"{parameters['noise']['white'] * 1e9:.0f}",
                           f"{parameters['noise']['flicker_corner'] / 1e3:.1f}"])

    def table(header, rows):
        return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
                + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows] + [""])

    lines += ["## 1 Inputs from the transistor record", "",
              "The spreads drawn at each corner are listed below, with the fitted code step and open-phase gain.", ""]
    lines += table(["corner", "untrimmed mean (mV)", "untrimmed sigma (mV)", "code step spread (%)",
                    "unit sigma (%)", "code step (mV)", "open-phase gain"], record_rows)
    lines += ["## 2 Residual offset", "",
              f"The residual offset over {SAMPLES} samples is listed below. A sample fails beyond "
              f"{LIMIT_MV:g} mV, the specification's limit after calibration.", ""]
    lines += table(["corner", "injected (mV)", "mean (mV)", "sigma (mV)", "min (mV)", "max (mV)",
                    "beyond 1 mV"], spread_rows)
    lines += ["## 3 Integrated output noise", "",
              "The output noise of the unity-gain buffer integrated from 1 Hz to 10 MHz is listed below, from "
              "the model's input-referred white and flicker sources through its closed loop, and from the "
              "extracted ota's own .noise run in the same bench.", ""]
    lines += table(["corner", "model (uV rms)", "extracted (uV rms)", "white (nV/rtHz)",
                    "flicker corner (kHz)"], noise_rows)
    lines += ["## 4 Reduced form", "",
              "Eq. 17 of the single-Miller review (Section 4.3) is set up from the fitted node equations with "
              "Cc taken as k Cc, k = gmc1/(gmc1 + gmc2), gmc as both buffers, gm3 as both output devices and "
              "Co2 as V2's capacitance. Its poles and zeros are listed below beside those of the node "
              "equations (without the cascode pole times), as magnitudes in Hz, with the unity-gain frequency "
              "and phase margin of each.", ""]
    lines += table(["corner", "form", "f_u (MHz)", "PM (deg)", "poles (Hz)", "zeros (Hz)"], reduced_rows)
    lines += ["## 5 Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    Path(record_path).write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description="writes the model's long records")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--mismatch", default="doc/records/mismatch.md")
    parser.add_argument("--record", default="doc/records/model.md")
    parser.add_argument("--parameters", default="twiller/corners")
    arguments = parser.parse_args()
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    try:
        failures = write(arguments.out, arguments.mismatch, arguments.record, arguments.parameters)
    except (RecordError, params.ParameterError, response.ResponseError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: wrote {arguments.record}, {len(failures)} failing cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())

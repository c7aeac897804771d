# ----------------------------------------------------------------------
# plots.py  simulates and draws the datasheet's curves
# ----------------------------------------------------------------------
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from twiller import fit, noise, ota, params, records, spicedata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CONFIG = "signoff/twiller.toml"
EN_RISES = 2e-6


# ---- runs ------------------------------------------------------------------
def simulate(bench, corner, out):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    run = folder / "spec" / bench / corner
    if done.returncode != 0 or not run.is_dir():
        raise RuntimeError(f"signoff sim {bench} --corner {corner} failed, see {out}/{bench}_{corner}.log")
    return run


def simulate_all(out, jobs):
    runs = [("model", corner) for corner in CORNERS] + [("step", corner) for corner in CORNERS]
    runs += [("system", "tt"), ("system", "ss_cold")]
    with ThreadPoolExecutor(jobs) as pool:
        folders = list(pool.map(lambda run: simulate(*run, out), runs))
    return dict(zip(runs, folders))


# ---- figures ---------------------------------------------------------------
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def loop_plot(folders, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner in CORNERS:
        run = folders[("model", corner)]
        frequency, _, vectors = fit.node_voltages(run, "loop")
        measured = -vectors["v(out)"] / vectors["v(sense)"]
        model = ota.loop_gain(params.load(run / "parameters.toml")["ota"], frequency)
        for curve, style, label in ((measured, "-", "extracted"), (model, "--", "model")):
            gain.semilogx(frequency, 20 * np.log10(np.abs(curve)), style, color=COLOURS[corner],
                          label=f"{corner} {label}")
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(curve))), style, color=COLOURS[corner])
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-60, 140)
    phase.set_ylim(-300, 0)
    gain.legend(fontsize=7, ncol=3)
    gain.set_title("Unity-gain loop with 100 pF, extracted ota and fitted model")
    save(figure, path)


def rejection_plot(folders, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        run = folders[("model", corner)]
        frequency, _, vectors = fit.node_voltages(run, "supply")
        model = ota.rejection_db(params.load(run / "parameters.toml"), frequency)
        axis.semilogx(frequency, -20 * np.log10(np.abs(vectors["v(out)"])), "-", color=COLOURS[corner],
                      label=f"{corner} extracted")
        axis.semilogx(frequency, model, "--", color=COLOURS[corner], label=f"{corner} model")
    axis.axhline(50, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection of vdd (dB)")
    axis.set_title("Supply rejection in unity gain with 100 pF")
    axis.legend(fontsize=7, ncol=3)
    save(figure, path)


def noise_plot(folders, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        run = folders[("model", corner)]
        frequency, vectors = spicedata.read(run / "noise.txt")
        model = noise.input_density(params.load(run / "parameters.toml")["noise"], frequency)
        axis.loglog(frequency, vectors["inoise_spectrum"] * 1e9, "-", color=COLOURS[corner],
                    label=f"{corner} extracted")
        axis.loglog(frequency, model * 1e9, "--", color=COLOURS[corner], label=f"{corner} model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise at code 64, an estimate from .noise")
    axis.legend(fontsize=7, ncol=3)
    save(figure, path)


def step_plot(folders, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        time, vectors = spicedata.read(folders[("step", corner)] / "step.txt")
        axis.plot(time * 1e6, vectors["v(out)"], color=COLOURS[corner], label=corner)
    axis.plot(time * 1e6, vectors["v(step_source)"], color="grey", linewidth=0.7, label="source")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (V)")
    axis.set_title("200 mV steps through 1 kOhm, 100 pF load, extracted ota")
    axis.legend(fontsize=8)
    save(figure, path)


def calibration_plot(folders, path):
    time, vectors = spicedata.read(folders[("system", "tt")] / "whole_circuit.txt")
    time = time - EN_RISES
    supply = 1.8
    code = sum((vectors[f"v(xtwiller.trim{bit})"] > supply / 2) * 2 ** bit for bit in range(7))
    figure, (offset, codes) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    offset.plot(time * 1e6, (vectors["v(out)"] - vectors["v(ref)"]) * 1e3, color="tab:blue")
    offset.set_ylim(-40, 40)
    offset.set_ylabel("out - ref (mV)")
    offset.set_title("Power-up calibration at tt, whole circuit, extracted ota")
    codes.step(time * 1e6, code, where="post", color="tab:orange", label="trim code")
    codes.plot(time * 1e6, vectors["v(done)"] / supply * 127, color="grey", linewidth=0.7, label="done")
    codes.set_ylabel("trim code")
    codes.set_xlabel("time after en rises (us)")
    codes.legend(fontsize=8)
    save(figure, path)


def recovery_plot(folders, before, before_name, path):
    """out - ref at ss_cold after en rises, with the loop closed in every
    window but the open phases, where out leaves the scale."""
    figure, (whole, start) = plt.subplots(2, 1, figsize=(7, 6))
    runs = ((before, before_name, "tab:grey"),
            (folders[("system", "ss_cold")], "revision C", "tab:green"))
    for run, label, colour in runs:
        time, vectors = spicedata.read(run / "whole_circuit.txt")
        time = (time - EN_RISES) * 1e6
        error = (vectors["v(out)"] - vectors["v(ref)"]) * 1e3
        whole.plot(time, error, color=colour, linewidth=0.7, label=label)
        near = time <= 20
        start.plot(time[near], error[near], color=colour, linewidth=0.8, label=label)
    whole.set_ylim(-100, 100)
    whole.set_ylabel("out - ref (mV)")
    whole.set_title("Power-up calibration at ss_cold, whole circuit, extracted ota")
    whole.legend(fontsize=8)
    start.set_ylim(-100, 100)
    start.set_xlim(0, 20)
    start.set_ylabel("out - ref (mV)")
    start.set_xlabel("time after en rises (us)")
    start.set_title("The first 20 us: out returns from the rail in unity gain")
    save(figure, path)


def residual_plot(out, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    spread = records.residual_spread(out / "model_tt" / "spec" / "model" / "tt" / "parameters.toml",
                                     records.mismatch_samples(ROOT / "doc" / "records" / "mismatch.md", "tt"))
    bins = np.linspace(-1.5, 1.5, 61)
    for injected, colour in ((15.0, "tab:blue"), (-15.0, "tab:red")):
        axis.hist(spread[injected] * 1e3, bins=bins, alpha=0.5, color=colour,
                  label=f"model, {injected:+.0f} mV injected, {len(spread[injected])} samples")
    transistors = records.calibration_samples(ROOT / "doc" / "records" / "mismatch.md", "tt")
    for bench, colour in (("cal_pos", "navy"), ("cal_neg", "darkred")):
        values = transistors[bench]
        axis.plot(values, np.full(len(values), 2.0), "|", markersize=14, color=colour,
                  label=f"{bench}, whole circuit, {len(values)} samples")
    axis.set_xlabel("offset after calibration (mV)")
    axis.set_ylabel("samples per bin")
    axis.set_title("Residual offset at tt, model over 1000 samples with the transistor samples")
    axis.legend(fontsize=7)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="simulates and draws the datasheet's plots")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--before", required=True,
                        help="folder of a system run at ss_cold of the revision to compare with")
    parser.add_argument("--before-name", required=True)
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    doc = ROOT / arguments.doc

    folders = simulate_all(out, arguments.jobs)
    loop_plot(folders, doc / "loop.png")
    rejection_plot(folders, doc / "rejection.png")
    noise_plot(folders, doc / "noise.png")
    step_plot(folders, doc / "step.png")
    calibration_plot(folders, doc / "calibration.png")
    recovery_plot(folders, ROOT / arguments.before, arguments.before_name, doc / "recovery.png")
    residual_plot(out, doc / "residual.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

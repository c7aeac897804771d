# ----------------------------------------------------------------------
# summary.py  writes the sweep records from what signoff left
# ----------------------------------------------------------------------
import argparse
import datetime
import fnmatch
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from headroom_deck import devices

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = rf"{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?"
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
LOG_FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")
PASSING = ("met", "measured")


# ---- signoff's printed lines -----------------------------------------
def parse_figures(text):
    """Figures of a line 'BENCH CORNER: a=1, b=2'; the second value says whether signoff cut the list.
    Over samples a value reads 'least..greatest(sigma s)', and a vector measured more than once in
    one run reads 'least..greatest'."""
    cut = re.search(r" and (\d+) more$", text)
    if cut:
        text = text[:cut.start()]
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not re.fullmatch(SPREAD, value):
            raise ValueError(f"unreadable figure '{item}'")
        figures[name] = value
    if not figures:
        raise ValueError("figure line holds no figure")
    return figures, bool(cut)


def parse_printed(text, bench, corner):
    """Figures, judged rows and other lines that signoff sim printed for one bench at one corner."""
    result = {"figures": None, "cut": False, "rows": [], "other": []}
    head = f"{bench} {corner}: "
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if line.startswith(head):
            if result["figures"] is not None:
                raise ValueError(f"two figure lines for {bench} at {corner}")
            try:
                result["figures"], result["cut"] = parse_figures(line[len(head):])
            except ValueError:
                # signoff puts its reason for a void run where the figures would be
                result["other"].append(line)
        elif row:
            result["rows"].append({"name": row[1], "status": row[2], "text": row[3]})
        elif line.strip() and not line.startswith("Not a sign-off."):
            result["other"].append(line)
    return result


def row_passed(row):
    return row["status"].split()[0] in PASSING


def verdict(row):
    if row_passed(row):
        return row["status"]
    return ("MISSED" if row["status"].startswith("missed") else "FAILED") + f" ({row['status']})"


# ---- ngspice logs in the run folders ---------------------------------
def log_figures(path):
    """Every 'name = number' that ngspice printed in a run log; the last value of a name wins."""
    text = Path(path).read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        found = LOG_FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    return figures


def transient_fallback(path):
    """True where ngspice's op failed and it fell back to a transient op, which can settle in another state."""
    return Path(path).exists() and "Transient op started" in Path(path).read_text(errors="replace")


def run_seed(folder):
    """The seed of a sample's mismatch, or None for a run with mismatch switched off."""
    deck = (Path(folder) / "run.sp").read_text()
    found = re.search(r"(?m)^\.option seed=(\d+)", deck)
    switch = re.search(r"(?m)^\.param MC_MM_SWITCH=(\d)", deck)
    if not found or not switch:
        raise ValueError(f"{folder}/run.sp names no seed or mismatch switch")
    return int(found[1]) if switch[1] == "1" else None


# ---- one signoff sim -------------------------------------------------
def read_run(folder, run, bench, corner, label=None):
    """A run as written by make: RUN.log, RUN.rc and the out folder RUN/. signoff prints a run over
    samples under the label 'CORNER mismatch'."""
    log = Path(folder) / f"{run}.log"
    code = Path(folder) / f"{run}.rc"
    result = {"bench": bench, "corner": corner, "figures": None, "rows": [], "other": [], "failure": None}
    if not log.exists() or not code.exists():
        result["failure"] = "no log, so the run did not finish"
        return result
    try:
        exit_code = int(code.read_text())
        result.update(parse_printed(log.read_text(errors="replace"), bench, label or corner))
        if result["cut"]:
            figures = log_figures(run_log(folder, run, bench, corner))
            result["figures"] = {name: f"{value:.5g}" for name, value in figures.items()}
    except ValueError as error:
        result["failure"] = f"unreadable output: {error}"
        return result
    result["fallback"] = transient_fallback(Path(folder) / run / "spec" / bench / corner / "run.log")
    missed = [row for row in result["rows"] if not row_passed(row)]
    if result["figures"] is None:
        result["failure"] = f"no figures printed (exit {exit_code})"
    elif exit_code not in (0, 1) or (exit_code == 1) != bool(missed):
        result["failure"] = f"exit {exit_code} with {len(missed)} missed rows"
    return result


def run_log(folder, run, bench, corner):
    path = Path(folder) / run / "spec" / bench / corner / "run.log"
    if not path.exists():
        raise ValueError(f"{path} is missing")
    return path


# ---- header ----------------------------------------------------------
def tree_state():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.rstrip("\n")

    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if not line[3:].startswith("doc/records/")]
    state = f"commit {commit} of branch {git('rev-parse', '--abbrev-ref', 'HEAD')}"
    if changed:
        state += ", with uncommitted changes to " + ", ".join(sorted(changed))
    return state


def header(title, design, command, started):
    now = datetime.datetime.now(datetime.timezone.utc)
    minutes = round((now.timestamp() - started) / 60) if started else None
    took = f", and the runs took {minutes} minute{'' if minutes == 1 else 's'}" if started else ""
    return [f"# {title}", "", design, "",
            f"The record was made by `{command}` on {now:%Y-%m-%d} at {now:%H:%M} UTC from {tree_state()} "
            f"of the project{took}. Every figure is as signoff printed it or as ngspice wrote it in the "
            "run's log, which signoff keeps in its run folder.", ""]


def started_at(folder):
    stamp = Path(folder) / "started"
    return float(stamp.read_text()) if stamp.exists() else None


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines + [""]


# ---- crossings -------------------------------------------------------
def crossings_record(folder, runs, command):
    results = [read_run(folder, run, *run.split(".", 1)) for run in runs]
    lines = header("twiller crossings record",
                   "The benches of the sign-off configuration were run at the four crossings of the specified "
                   "ranges, and the loop bench with estimated layout loads on the OTA (loop_estimate) at all "
                   "seven corners. Each bench ran once at each corner by `signoff sim sweeps/crossings.toml`. "
                   "Its --corner option replaces the corners of every row, so rows that the specification "
                   "holds at tt alone (function_tt) are judged at the crossings as well. Every bench but "
                   "loop_estimate simulates the ota as the sign-off configuration gives it, which is its "
                   "extraction once it has a layout key, and loop_estimate runs with --schematic, on the ota "
                   "sheet with the estimated loads.",
                   command, started_at(folder))

    corners = list(dict.fromkeys(result["corner"] for result in results))
    lines += ["## 1 Corners", "", "The conditions of each corner, as signoff set them in its decks, are "
              "listed below.", ""]
    lines += table(["corner", "conditions"], [[corner, conditions(folder, runs, corner)] for corner in corners])

    lines += ["## 2 Figures", ""]
    benches = list(dict.fromkeys(result["bench"] for result in results))
    for number, bench in enumerate(benches, 1):
        own = [result for result in results if result["bench"] == bench]
        names = list(dict.fromkeys(name for result in own for name in (result["figures"] or {})))
        lines += [f"### 2.{number} {bench}", "", f"The figures of {bench} at each corner are listed below.", ""]
        body = [[name] + [(result["figures"] or {}).get(name, "failed" if result["failure"] else "not printed")
                          for result in own] for name in names]
        if not names:
            body = [["(none)"] + ["failed" for _ in own]]
        lines += table(["figure"] + [result["corner"] for result in own], body)

    lines += ["## 3 Rows", "", "Every row that signoff judged in these runs is listed below with its verdict "
              "(a miss is written MISSED, a row that got no value FAILED).", ""]
    body = []
    for result in sorted(results, key=lambda result: corners.index(result["corner"])):
        for row in result["rows"]:
            body.append([row["name"], result["bench"], result["corner"], verdict(row), row["text"]])
    lines += table(["row", "bench", "corner", "verdict", "signoff's line"], body or [["(none)"] * 5])

    failed = [result for result in results if result["failure"]]
    lines += ["## 4 Failed runs", ""]
    if failed:
        lines += ["The runs below failed, so their figures are missing or incomplete.", ""]
        lines += table(["bench", "corner", "failure", "signoff's message"],
                       [[result["bench"], result["corner"], result["failure"],
                         " ".join(result["other"][-2:]) or "none"] for result in failed])
    else:
        lines += ["Every run finished.", ""]

    fallback = [f"{result['bench']} at {result['corner']}" for result in results if result.get("fallback")]
    lines += ["## 5 Operating points", ""]
    if fallback:
        lines += ["In the runs below the operating point did not converge, and ngspice fell back to a transient "
                  "op, which can settle in another state: " + ", ".join(fallback) + ".", ""]
    else:
        lines += ["Every operating point converged without the transient fallback.", ""]
    missed = [f"{row['name']} at {result['corner']}: {verdict(row)}"
              for result in results for row in result["rows"] if not row_passed(row)]
    return "\n".join(lines), ([f"{result['bench']} at {result['corner']}: {result['failure']}" for result in failed]
                              + missed)


def conditions(folder, runs, corner):
    for run in runs:
        deck = Path(folder) / run / "spec" / run.split(".")[0] / corner / "run.sp"
        if run.endswith("." + corner) and deck.exists():
            first = deck.read_text().splitlines()[0]
            return first.removeprefix("* run at ")
    return "no deck"


# ---- mismatch --------------------------------------------------------
def sample_folders(out, bench, corner):
    folders = {}
    for path in (Path(out) / "spec" / bench).glob(f"{corner}_sample_*"):
        folders[int(path.name.rsplit("_", 1)[1])] = path
    return folders


def mismatch_runs(folder, run, bench, corner, samples, figure):
    """Each sample of one sim: number, seed, figures and failure. A bench that also holds a row without
    samples has a nominal run, which comes first."""
    folders = sample_folders(Path(folder) / run, bench, corner)
    found = []
    nominal = Path(folder) / run / "spec" / bench / corner
    if (nominal / "run.log").exists():
        figures = log_figures(nominal / "run.log")
        found.append({"sample": "nominal", "seed": run_seed(nominal), "figures": figures,
                      "failure": None if figure in figures else f"no {figure} in the log"})
    for number in range(1, samples + 1):
        entry = {"sample": number, "seed": None, "figures": {}, "failure": None}
        path = folders.get(number)
        if path is None or not (path / "run.log").exists():
            entry["failure"] = "no run log"
        else:
            entry["seed"] = run_seed(path)
            entry["figures"] = log_figures(path / "run.log")
            if figure not in entry["figures"]:
                entry["failure"] = f"no {figure} in the log"
            elif transient_fallback(path / "run.log"):
                entry["note"] = "op by transient fallback"
        found.append(entry)
    extra = sorted(set(folders) - set(range(1, samples + 1)))
    if extra:
        raise ValueError(f"{run}: samples {extra} beyond the {samples} asked for")
    return found


def mismatch_record(folder, runs, samples, command):
    figures = {"offset": ["vos_mv"], "cal_pos": ["error_mv", "code", "done"], "cal_neg": ["error_mv", "code", "done"],
               "trim": ["range_mv", "lsb_mv", "carry_31_lsb", "carry_63_lsb", "carry_95_lsb"]}
    lines = header("twiller mismatch record",
                   f"The offset bench, the two calibration benches and the trim bench were run over {samples} fixed-seed mismatch "
                   "samples at each corner by `signoff sim signoff/twiller.toml BENCH --samples N`. Sample n "
                   "runs with seed n. vos_mv is the offset before trim at code 64, and error_mv the offset "
                   "150 us after enable with the final code of the search. range_mv and lsb_mv are the trim range "
                   "and code step, and carry_N_lsb the output step from code N to N + 1 in LSB.", command, started_at(folder))
    failed = []
    sigma = []
    for number, run in enumerate(runs, 1):
        bench, corner = run.split(".", 1)
        printed = read_run(folder, run, bench, corner, f"{corner} mismatch")
        names = figures[bench]
        entries = mismatch_runs(folder, run, bench, corner, samples, names[0])
        lines += [f"## {number} {bench} at {corner}", "", f"Each sample of {bench} at {corner} is listed below.", ""]
        body = []
        for entry in entries:
            cells = [f"{entry['figures'][name]:.4g}" if name in entry["figures"] else "failed" for name in names]
            seed = entry["seed"] or "no mismatch"
            body.append([entry["sample"], seed] + cells + [entry["failure"] or entry.get("note", "ran")])
        lines += table(["sample", "seed"] + names + ["run"], body)
        judged = [f"{row['name']}: {verdict(row)}, {row['text']}" for row in printed["rows"]]
        lines += [f"signoff judged: {'; '.join(judged) if judged else 'no row'}.", ""]
        failed += [f"{row['name']} at {run}: {verdict(row)}" for row in printed["rows"] if not row_passed(row)]
        if printed["failure"]:
            lines += [f"The sim failed: {printed['failure']}.", ""]
            failed.append(run)
        failed += [f"{run} sample {entry['sample']}" for entry in entries if entry["failure"]]
        if bench == "offset":
            text = next((row["text"] for row in printed["rows"] if row["name"] == "offset_untrimmed"), "")
            found = re.match(rf"({NUMBER}) mV .*sigma of (\d+) samples$", text)
            sigma.append([corner, found[1], found[2]] if found else [corner, "not printed", text or "none"])

    lines += [f"## {len(runs) + 1} Untrimmed sigma", "", "The sigma of vos_mv that signoff printed for the row "
              "offset_untrimmed at each corner is listed below.", ""]
    lines += table(["corner", "sigma (mV)", "samples"], sigma or [["(none)", "offset was not run", ""]])
    return "\n".join(lines), failed


# ---- headroom --------------------------------------------------------
def headroom_mv(vds, vdsat):
    """Vds less Vdsat in mV. ngspice's BSIM4 gives both in the device's own polarity, positive for a
    conducting PMOS, while other versions give a PMOS's vds as vd - vs. Magnitudes serve both, and
    a device whose source and drain have swapped."""
    return (abs(vds) - abs(vdsat)) * 1000


def exceptions(path, device_paths):
    """Device path to reason; a pattern that matches no device is an error."""
    data = tomllib.loads(Path(path).read_text())
    reasons = {}
    for entry in data["exception"]:
        if not entry.get("reason"):
            raise ValueError(f"exception {entry['devices']} has no reason")
        for pattern in entry["devices"]:
            matched = fnmatch.filter(device_paths, pattern)
            if not matched:
                raise ValueError(f"exception {pattern} matches no device")
            for device in matched:
                reasons[device] = entry["reason"]
    return data["margin_mv"], reasons


def operating_point(log_path, figures, tolerance=0.05):
    """out and ref of the op, the way ngspice reached it, and a failure when out does not follow ref.
    A loop that collapsed puts out near a rail, far beyond the tolerance."""
    if "op_out" not in figures or "op_ref" not in figures:
        return None, "no op_out or op_ref in the log"
    way = "transient op" if transient_fallback(log_path) else "op"
    point = {"out": figures["op_out"], "ref": figures["op_ref"], "way": way}
    if abs(point["out"] - point["ref"]) > tolerance:
        return point, f"out is {point['out']:.3f} V against ref {point['ref']:.3f} V, not the working state"
    return point, None


def headroom_table(device_list, corner_figures, margin, reasons):
    """Rows of device, type, one cell a corner and a note, with the paths of the flagged devices."""
    rows, flagged = [], []
    for path, model in device_list:
        name = path.replace(".", "_")
        cells = []
        for figures in corner_figures.values():
            if figures is None:
                cells.append("failed")
            elif f"vds_{name}" not in figures or f"vdsat_{name}" not in figures:
                cells.append("**no figure**")
            else:
                value = headroom_mv(figures[f"vds_{name}"], figures[f"vdsat_{name}"])
                low = value < margin and path not in reasons
                cells.append(f"**{value:.0f} LOW**" if low else f"{value:.0f}")
        if any(cell.startswith("**") for cell in cells):
            flagged.append(path)
        kind = "pfet" if "pfet" in model else "nfet"
        rows.append([path, kind] + cells + ["exception" if path in reasons else ""])
    return rows, flagged


def headroom_record(folder, corners, netlist, exception_file, command):
    device_list = devices(Path(netlist).read_text())
    margin, reasons = exceptions(exception_file, [path for path, _ in device_list])
    corner_figures, points, failed = {}, [], []
    for corner in corners:
        run = f"headroom.{corner}"
        result = read_run(folder, run, "headroom", corner)
        corner_figures[corner] = None
        if result["failure"]:
            failed.append(f"{corner}: {result['failure']}")
            points.append([corner, "", "", "", "run failed"])
            continue
        log = run_log(folder, run, "headroom", corner)
        figures = log_figures(log)
        point, failure = operating_point(log, figures)
        if point:
            points.append([corner, f"{point['out']:.4f}", f"{point['ref']:.4f}", point["way"], failure or "working"])
        else:
            points.append([corner, "", "", "", failure])
        if failure:
            failed.append(f"{corner}: {failure}")
        else:
            corner_figures[corner] = figures
    rows, flagged = headroom_table(device_list, corner_figures, margin, reasons)

    lines = header("twiller OTA headroom record",
                   "Vds less Vdsat of every MOS device of the OTA and its trim DAC was read at the operating "
                   "point of the loop bench (unity gain, code 64, 100 pF) by `signoff sim sweeps/crossings.toml "
                   f"headroom --schematic`. A device that must saturate and has less than {margin} mV is "
                   "marked LOW. ngspice gives both voltages of a PMOS as positive numbers, and the record "
                   "takes magnitudes, so either sign convention gives the same headroom.",
                   command, started_at(folder))
    lines += ["## 1 Operating point", "", "The output and reference at each corner are listed below. A corner "
              f"whose output is more than 50 mV from the reference is not in the working state, and its "
              "devices are written as failed.", ""]
    lines += table(["corner", "out (V)", "ref (V)", "reached by", "state"], points)
    lines += ["## 2 Devices below the margin", ""]
    if flagged:
        lines += ["The devices below have less headroom than the margin, or no figure, at one corner or more. "
                  "Values are in mV.", ""]
        lines += table(["device", "type"] + list(corners) + ["note"], [row for row in rows if row[0] in flagged])
    else:
        lines += ["No device that must saturate is below the margin at any corner.", ""]
    lines += ["## 3 Exceptions", "", "The devices below work as switches or in triode by design and are not "
              "flagged.", ""]
    grouped = {}
    for device, reason in reasons.items():
        grouped.setdefault(reason, []).append(device)
    entries = tomllib.loads(Path(exception_file).read_text())["exception"]
    lines += table(["devices", "count", "reason"], [[", ".join(entry["devices"]), len(grouped[entry["reason"]]),
                                                     entry["reason"]] for entry in entries])
    lines += ["## 4 Every device", "", "Vds less Vdsat in mV of every device at each corner is listed below.", ""]
    lines += table(["device", "type"] + list(corners) + ["note"], rows)
    return "\n".join(lines), failed + [f"{path} below the margin" for path in flagged]


# ---- command line ----------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "mismatch", "headroom"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="BENCH.CORNER for each run; for headroom, the corners")
    parser.add_argument("--command", required=True)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--netlist", default="build/xschem/ota.spice")
    parser.add_argument("--exceptions", default="sweeps/headroom.toml")
    options = parser.parse_args(arguments)

    if options.kind == "crossings":
        text, failed = crossings_record(options.folder, options.runs, options.command)
    elif options.kind == "mismatch":
        text, failed = mismatch_record(options.folder, options.runs, options.samples, options.command)
    else:
        text, failed = headroom_record(options.folder, options.runs, options.netlist, options.exceptions,
                                       options.command)
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(text)
    print(f"{options.output}: {len(failed)} failed or flagged")
    for item in failed:
        print(f"  {item}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

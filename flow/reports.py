# ----------------------------------------------------------------------
# reports.py  figures of the trim_sar flow from its reports
# ----------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE_PATH = Path("sky130hd") / "trim_sar" / "base"
CORNERS    = ("slow", "fast")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

DRC_TYPE   = re.compile(r"^violation type: \S.*$")
DRC_SOURCE = re.compile(r"^\s+srcs:.*$")
DRC_BOX    = re.compile(rf"^\s+bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$")

ANTENNA_NET   = re.compile(r"^Net: \S+$")
ANTENNA_LINES = (
    re.compile(r"^\s+Pin:\s+\S+ \(\S+\)$"),
    re.compile(r"^\s+Layer: \S+$"),
    re.compile(rf"^\s+(?:Partial|Cumulative) area ratio:\s+{NUMBER}$"),
    re.compile(rf"^\s+Required ratio:\s+{NUMBER} \([\w ]+\)\s*(?:\(VIOLATED\))?$"),
)


# ---- metrics ---------------------------------------------------------
def metric(metrics, key, path):
    if key not in metrics:
        raise ValueError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics")
    return metrics


# ---- timing ----------------------------------------------------------
# A slack of 1e30 is what OpenSTA gives a check with no path, and is
# refused.
def slacks(metrics_path, finish_report):
    metrics = read_metrics(metrics_path)
    setup = metric(metrics, "finish__timing__setup__ws", metrics_path)
    hold = metric(metrics, "finish__timing__hold__ws", metrics_path)
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) >= 1e29:
            raise ValueError(f"{metrics_path}: no {name} path was timed")

    named = set(re.findall(r"(?m)^Corner: (\w+)\s*$", Path(finish_report).read_text()))
    missing = [corner for corner in CORNERS if corner not in named]
    if missing:
        raise ValueError(f"{finish_report} names no corner {', '.join(missing)}")
    return setup, hold


# ---- routing ---------------------------------------------------------
def drc_count(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise ValueError(f"{path}: {len(lines)} lines do not make whole violations")
    for start in range(0, len(lines), 3):
        for line, pattern in zip(lines[start:start + 3], (DRC_TYPE, DRC_SOURCE, DRC_BOX)):
            if not pattern.match(line):
                raise ValueError(f"{path}: unread line {line!r}")
    return len(lines) // 3


def antenna_count(path):
    nets = 0
    violated = True
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            if not violated:
                raise ValueError(f"{path}: a net before {line!r} breaks no rule")
            nets += 1
            violated = False
        elif nets and any(pattern.match(line) for pattern in ANTENNA_LINES):
            violated = violated or line.rstrip().endswith("(VIOLATED)")
        else:
            raise ValueError(f"{path}: unread line {line!r}")
    if not violated:
        raise ValueError(f"{path}: the last net breaks no rule")
    return nets


# The router's metrics must agree with its reports, because an empty
# report also stands for a clean route.
def violations(route_metrics, drc_report, antenna_report):
    metrics = read_metrics(route_metrics)
    drc = drc_count(drc_report)
    antennas = antenna_count(antenna_report)
    expected = (
        ("detailedroute__route__drc_errors", drc),
        ("detailedroute__antenna__violating__nets", antennas),
    )
    for key, counted in expected:
        value = metric(metrics, key, route_metrics)
        if value != counted:
            raise ValueError(f"{route_metrics}: {key} is {value}, the report holds {counted}")
    return drc + antennas


# ---- figures ---------------------------------------------------------
def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)
    setup, hold = slacks(logs / "6_report.json", reports / "6_finish.rpt")
    count = violations(logs / "5_2_route.json", reports / "5_route_drc.rpt", reports / "drt_antennas.log")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": count}


def lines(values):
    return [
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
        f"violations = {values['violations']}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the figures of the trim_sar flow.")
    parser.add_argument("work_home", type=Path, help="WORK_HOME of the ORFS run")
    arguments = parser.parse_args(argv)

    try:
        values = figures(arguments.work_home / "logs" / STAGE_PATH, arguments.work_home / "reports" / STAGE_PATH)
    except (OSError, ValueError) as error:
        print(f"reports.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import re
import sys

from measure.waveform import MeasureError, run

# worst_slack gives 4 digits and the path reports 3
AGREEMENT_NS = 0.0015
# OpenSTA reports a slack of about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e3

VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
FIGURE = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$")


def read_text(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    return text


def route_violations(path):
    text = read_text(path)
    lines = text.splitlines()

    errors = [line for line in lines if line.startswith("[ERROR")]
    if errors:
        raise MeasureError(f"{path}: flow error: {errors[0]}")
    if not any("DRT-0198" in line and "Complete detail routing" in line for line in lines):
        raise MeasureError(f"{path}: detail routing did not complete")

    # last violation count
    counts = []
    for line in lines:
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise MeasureError(f"{path}: unparsed line: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError(f"{path}: no violation count")
    return counts[-1]


def slacks(path):
    text = read_text(path)
    paths = {"max": [], "min": []}
    figures = {}
    path_type = None

    # path reports and printed slacks
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise MeasureError(f"{path}: {line.strip()}")

        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue

        if "slack (" in line:
            match = PATH_SLACK.match(line)
            if not match or path_type is None:
                raise MeasureError(f"{path}: unparsed slack line: {line.strip()}")
            paths[path_type].append(float(match.group(1)))
            path_type = None
            continue

        if "_slack_ns" in line:
            match = FIGURE.match(line)
            if not match:
                raise MeasureError(f"{path}: unparsed slack line: {line.strip()}")
            name = match.group(1)
            if name in figures:
                raise MeasureError(f"{path}: {name} slack printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unparsed slack line: {line.strip()}") from None
            figures[name] = value

    # printed against reported
    for name, path_type in (("setup", "max"), ("hold", "min")):
        if not paths[path_type]:
            raise MeasureError(f"{path}: no {path_type} path report")
        if name not in figures:
            raise MeasureError(f"{path}: no {name} slack")
        value = figures[name]
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise MeasureError(f"{path}: {name} slack {value} ns, no constrained path")
        reported = min(paths[path_type])
        if abs(value - reported) > AGREEMENT_NS:
            raise MeasureError(f"{path}: {name} slack {value} ns against {reported} ns in the path report")
    return figures["setup"], figures["hold"]


def measure(route_log, slow_log, fast_log):
    figures = {"route_violations": route_violations(route_log)}
    corners = {"slow": slacks(slow_log), "fast": slacks(fast_log)}
    for corner, (setup, hold) in corners.items():
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    for corner, (setup, hold) in corners.items():
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow",
                                     description="route violations and worst slack of the routed wake_ctrl")
    parser.add_argument("route_log", help="log of the detail route step")
    parser.add_argument("slow_log", help="OpenSTA log at ss_n40C_1v60")
    parser.add_argument("fast_log", help="OpenSTA log at ff_n40C_1v95")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.route_log, args.slow_log, args.fast_log))


if __name__ == "__main__":
    sys.exit(main())

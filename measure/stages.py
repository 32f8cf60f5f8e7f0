import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, run

BENCH = "driver_stages"
STAGES = ["coupling", "receiver", "split", "chain1", "chain2", "chain3", "chain4", "chain5", "chain6", "gate",
          "output"]
# sigma budgets at ss_cold, in ps
GROUPS = {
    "receiver": (["coupling", "receiver"], 4.0),
    "split": (["split"], 6.0),
    "chains": (["chain1", "chain2", "chain3", "chain4", "chain5", "chain6", "gate", "output"], 6.0),
}
SKEW_BUDGET_PS = 10.0
# the deck's stages telescope to its skew, so more than rounding here means a figure was lost or misread
AGREEMENT_PS = 0.5

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
FIGURE_NAME = re.compile(r"^\s*(stage_\w*|skew_ps)\b", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(stage_[a-z0-9]+_ps|skew_ps)\s*=\s*(\S+)(\s.*)?$", re.IGNORECASE)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\s*$)",
                    re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def sample_logs(folder):
    folder = Path(folder)
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        raise MeasureError(f"{folder}: no runs of {BENCH} (no folder {runs})")

    # sample folders, one condition
    found = {}
    for entry in runs.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match:
            found.setdefault(match.group(1), []).append((int(match.group(2)), entry))
    if not found:
        raise MeasureError(f"{runs}: no samples (run signoff sim with --samples)")
    if len(found) > 1:
        raise MeasureError(f"{runs}: samples of more than one corner or condition: {', '.join(sorted(found))}")

    logs = []
    for _, entry in sorted(next(iter(found.values()))):
        log = entry / "run.log"
        if not log.is_file():
            raise MeasureError(f"{entry}: no run.log, the sample did not run")
        logs.append(log)
    return logs


def read_sample(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        failed = FAILED.match(line)
        if failed:
            name = next(part for part in failed.groups() if part)
            raise MeasureError(f"{path}:{number}: the measure {name} failed")
        if ERROR.search(line):
            raise MeasureError(f"{path}:{number}: ngspice: {line.strip()}")
        if not FIGURE_NAME.match(line):
            continue
        match = FIGURE.match(line)
        value = math.nan
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: unparsed figure line: {line.strip()!r}")
        name = match.group(1).lower()
        if name != "skew_ps" and name[len("stage_"):-len("_ps")] not in STAGES:
            raise MeasureError(f"{path}:{number}: {name} is no stage of the driver")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        figures[name] = value

    missing = [name for name in [*(f"stage_{stage}_ps" for stage in STAGES), "skew_ps"] if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def read_samples(paths):
    logs = []
    for path in map(Path, paths):
        if path.is_dir():
            logs += sample_logs(path)
        elif path.exists():
            logs.append(path)
        else:
            raise MeasureError(f"{path}: no such folder or log")
    if not logs:
        raise MeasureError("no samples")

    samples = [read_sample(log) for log in logs]
    stages = np.array([[sample[f"stage_{stage}_ps"] for stage in STAGES] for sample in samples])
    skew = np.array([sample["skew_ps"] for sample in samples])

    # stages against the printed skew
    difference = np.abs(stages.sum(axis=1) - skew)
    worst = int(np.argmax(difference))
    if difference[worst] > AGREEMENT_PS:
        raise MeasureError(f"{logs[worst]}: the stages add up to {stages[worst].sum():.3f} ps against a skew of "
                           f"{skew[worst]:.3f} ps")
    return stages, skew


def split(stages, skew):
    count = len(skew)
    if count < 2:
        raise MeasureError(f"{count} sample, a sigma needs 2 or more")

    # shares against the sum of the stages, so that they add up to 1 exactly
    total = stages.sum(axis=1)
    variance = np.var(total, ddof=1)
    if not variance > 0:
        raise MeasureError(f"the skew is the same in all {count} samples, so no mismatch acted")
    covariance = np.array([np.cov(stages[:, i], total, ddof=1)[0, 1] for i in range(len(STAGES))])

    figures = {
        "samples": count,
        "skew_mean_ps": np.mean(skew),
        "skew_sigma_ps": np.std(skew, ddof=1),
        "skew_budget_ps": SKEW_BUDGET_PS,
    }
    for i, stage in enumerate(STAGES):
        figures[f"stage_{stage}_mean_ps"] = np.mean(stages[:, i])
        figures[f"stage_{stage}_sigma_ps"] = np.std(stages[:, i], ddof=1)
        figures[f"stage_{stage}_share"] = covariance[i] / variance
    for group, (members, budget) in GROUPS.items():
        chosen = [STAGES.index(stage) for stage in members]
        figures[f"group_{group}_mean_ps"] = np.mean(stages[:, chosen].sum(axis=1))
        figures[f"group_{group}_sigma_ps"] = np.std(stages[:, chosen].sum(axis=1), ddof=1)
        figures[f"group_{group}_share"] = covariance[chosen].sum() / variance
        figures[f"group_{group}_budget_ps"] = budget
    return {name: float(value) for name, value in figures.items()}


def measure(paths):
    return split(*read_samples(paths))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stages",
                                     description="sampling skew of the edge driver split by stage over mismatch samples")
    parser.add_argument("paths", nargs="+", metavar="PATH",
                        help="the --out folder of a signoff sim run of driver_stages, or its samples' run.log files")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.paths))


if __name__ == "__main__":
    sys.exit(main())

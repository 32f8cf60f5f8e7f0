import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Record:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name.lower()]


def run_path(path):
    # relative to the run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        path = os.path.join(folder, path)
    return path


def read_record(path, names, axis="time"):
    path = run_path(path)
    try:
        with open(path) as handle:
            lines = handle.read().rstrip().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # header line
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != axis:
        raise MeasureError(f"{path}: the first line is not a header starting with {axis} (set wr_vecnames)")
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        if header.count(name.lower()) > 1:
            raise MeasureError(f"{path}: column {name} appears twice")

    # data rows
    width = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, an empty record")

    # finite values, rising axis
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{row + 2}: {header[column]} is not finite")
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{backwards[0] + 3}: {axis} runs backwards")

    columns = {name.lower(): data[:, header.index(name.lower())] for name in names}
    return Record(path, time, columns)


def read_values(path):
    path = run_path(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a line of the form name = number: {line.strip()!r}")
        if name.strip() in values:
            raise MeasureError(f"{path}:{number}: {name.strip()} appears twice")
        values[name.strip()] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def corner_number(value, variable, what, option):
    if value is not None:
        return value
    text = os.environ.get(variable, "").strip()
    if not text:
        raise MeasureError(f"no {what}: give {option} or set {variable}")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{variable} is not a number: {text!r}") from None


def supply_voltage(value):
    value = corner_number(value, "SIGNOFF_VDD", "supply voltage", "--vdd")
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"supply voltage {value} is not a positive number")
    return value


def crossings(time, values, level, direction="both"):
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    index = np.flatnonzero(chosen)
    start, stop = values[index], values[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_reads(time, clock, level, discard, keep, read):
    edges = crossings(time, clock, level)
    if edges.size < discard + keep:
        raise MeasureError(f"{edges.size} clock edges, {discard + keep} needed")
    chosen = np.arange(discard, discard + keep)
    reads = edges[chosen] - read
    opens = edges[chosen - 1]
    if np.any(reads <= opens):
        raise MeasureError("a read falls before the edge that opens its half period")
    spacing = np.diff(reads)
    mean_spacing = (reads[-1] - reads[0]) / (keep - 1)
    if np.any(np.abs(spacing - mean_spacing) > 0.2 * mean_spacing):
        raise MeasureError("the kept clock edges are not evenly spaced")
    return edges, chosen, reads, opens, mean_spacing


def add_sample_options(parser):
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fin", type=float, default=19.0625e6)
    parser.add_argument("--discard", type=int, default=16)
    parser.add_argument("--keep", type=int, default=128)
    parser.add_argument("--read", type=float, default=0.5e-9)


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError(
            f"an instant lies outside the record ({time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns)"
        )
    return np.interp(instants, time, values)


def average(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns is not inside the record "
            f"({time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns)"
        )
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((value_at(time, values, [start]), values[inside], value_at(time, values, [stop])))
    return np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start)


def pin_currents(record, start, stop):
    return (average(record.time, record["i(vddpin)"], start, stop),
            average(record.time, record["i(vibiaspin)"], start, stop))


def check_ready(time, ready, level, start, stop, what):
    rises = crossings(time, ready, level, "rise")
    rises = rises[rises < start]
    if not rises.size:
        raise MeasureError(f"READY did not rise before {what} at {start * 1e9:.3f} ns")
    falls = crossings(time, ready, level, "fall")
    dropped = falls[(falls > rises[-1]) & (falls <= stop)]
    if dropped.size:
        raise MeasureError(f"READY fell at {dropped[0] * 1e9:.3f} ns, inside the measured span")


def decibels(ratio):
    if not ratio > 0:
        raise MeasureError(f"cannot take decibels of {ratio}")
    return 20 * math.log10(ratio)


def fit_tone(times, values, frequency, drift=False):
    phase = 2 * np.pi * frequency * times
    basis = [np.cos(phase), np.sin(phase), np.ones_like(times)]
    if drift:
        middle = (times[0] + times[-1]) / 2
        basis.append((times - middle) / (times[-1] - times[0]))
    solution = np.linalg.lstsq(np.column_stack(basis), values, rcond=None)[0]
    cosine, sine, offset = solution[:3]
    return math.hypot(cosine, sine), math.atan2(cosine, sine), offset


def fit_waveform(time, values, frequency, start, stop, drift=False, per_cycle=256):
    count = max(int(math.ceil((stop - start) * frequency * per_cycle)), 64) + 1
    grid = np.linspace(start, stop, count)
    return fit_tone(grid, value_at(time, values, grid), frequency, drift)


def run(program, compute):
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

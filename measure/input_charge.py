import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, check_ready, crossings, read_record, run, supply_voltage, value_at

COLUMNS = ["i(vsignal_p)", "i(vsignal_n)", "v(srcp)", "v(srcn)", "v(clk)", "v(ready)", "v(outp)", "v(outn)"]
STEADY = 1e-3
LEAST_WINDOWS = 4
LEAST_STEP = 0.05


class Window:
    """One half period from the read instant before a clock edge to the read instant before the next."""

    def __init__(self, record, begin, end, edge):
        self.begin, self.end, self.edge = begin, end, edge
        time = record.time
        inside = (time > begin) & (time < end)
        self.time = np.concatenate(([begin], time[inside], [end]))

        # the source currents flow out of the plus terminals, so charge drawn by the inputs is their negative
        charges = []
        for name in ("i(vsignal_p)", "i(vsignal_n)"):
            current = -value_at(time, record[name], self.time)
            charges.append(np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(self.time)))))
        self.positive, self.negative = charges

    @property
    def net(self):
        return self.positive[-1], self.negative[-1]

    def kick(self, part):
        return largest((self.positive + self.negative) / 2 if part == "common" else (self.positive - self.negative) / 2)


def largest(values):
    """The value of the largest size, with its sign."""
    values = np.asarray(values)
    return values[np.argmax(np.abs(values))]


def steady_level(time, source, begin, end):
    inside = (time >= begin) & (time <= end)
    span = np.concatenate((value_at(time, source, [begin, end]), source[inside]))
    return span.mean() if np.ptp(span) <= STEADY else None


def measure(path, vdd, start=400e-9, read=0.5e-9, tolerance=1e-3):
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    edges = crossings(time, record["v(clk)"], level)
    reads = edges - read
    first = np.flatnonzero(reads >= start)
    if first.size == 0 or reads.size - first[0] < 3:
        raise MeasureError(f"fewer than three clock edges after {start * 1e9:.0f} ns")
    first = max(first[0], 2)
    check_ready(time, record["v(ready)"], level, reads[first], reads[-1], "the first half period")

    positive, negative = record["v(srcp)"], record["v(srcn)"]
    windows, levels = [], []
    for index in range(first, reads.size - 1):
        windows.append(Window(record, reads[index], reads[index + 1], edges[index]))

        # a half period counts as DC when the input held still through both pairs' last track and hold
        held = [steady_level(time, source, reads[index - 2], reads[index + 1]) for source in (positive, negative)]
        levels.append(None if None in held else (held[0] - held[1]) / 2)

    # kicks at mid-scale and at a differential DC input
    middle = [window for window, value in zip(windows, levels) if value is not None and abs(value) < STEADY]
    full = [window for window, value in zip(windows, levels) if value is not None and abs(value) >= STEADY]
    senses = [np.sign(value) for value in levels if value is not None and abs(value) >= STEADY]
    for name, chosen in (("mid-scale", middle), ("differential DC", full)):
        if len(chosen) < LEAST_WINDOWS:
            raise MeasureError(f"{len(chosen)} half periods with a {name} input, {LEAST_WINDOWS} needed")

    # each step lies inside one half period, with the input steady two half periods before it and after it
    tracked, sampled, total = [], [], []
    for index in range(len(windows) - 2):
        window = windows[index]
        before = [steady_level(time, source, window.begin - 2 * (window.end - window.begin), window.begin)
                  for source in (positive, negative)]
        after = [steady_level(time, source, window.end, windows[index + 2].end) for source in (positive, negative)]
        if None in before or None in after or levels[index] is not None:
            continue
        change = ((after[0] - before[0]) - (after[1] - before[1])) / 2
        if abs(change) < LEAST_STEP:
            continue
        charges = [(item.net[0] - item.net[1]) / 2 for item in windows[index:index + 3]]
        tracked.append(charges[0] / change)
        sampled.append(charges[1] / change)
        total.append(sum(charges) / change)
    if not total:
        raise MeasureError(f"no differential input step of {LEAST_STEP * 1e3:.0f} mV or more inside one half "
                           f"period with a steady input around it")

    # output within the tolerance of its value at the read instant
    output = record["v(outp)"] - record["v(outn)"]
    valid = []
    for window in windows:
        inside = (time > window.edge) & (time < window.end)
        points = np.concatenate(([window.edge], time[inside], [window.end]))
        values = value_at(time, output, points)
        outside = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
        valid.append(points[outside[-1] + 1] - window.edge if outside.size else 0.0)

    return {
        "cm_kick_mid_fc": largest([window.kick("common") for window in middle]) * 1e15,
        "cm_kick_full_fc": largest([window.kick("common") for window in full]) * 1e15,
        "dm_kick_full_fc": largest([sense * window.kick("differential") for window, sense in zip(full, senses)]) * 1e15,
        "net_charge_fc": largest([charge for window in middle + full for charge in window.net]) * 1e15,
        "sampling_cap_ff": np.mean(sampled) * 1e15,
        "static_cap_ff": np.mean(np.subtract(tracked, sampled)) * 1e15,
        "input_cap_ff": np.mean(total) * 1e15,
        "valid_ns": max(valid) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.input_charge",
                                     description="charge drawn through the input source resistors")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=400e-9)
    parser.add_argument("--read", type=float, default=0.5e-9)
    parser.add_argument("--tolerance", type=float, default=1e-3)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.start, args.read,
                                            args.tolerance))


if __name__ == "__main__":
    sys.exit(main())

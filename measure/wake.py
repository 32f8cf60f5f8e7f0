import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_record, run, supply_voltage, value_at

COLUMNS = ["v(outp)", "v(outn)", "v(clk)", "v(en)", "v(ready)"]
CLAMP_COLUMNS = ["v(outp)", "v(outn)", "v(en)", "v(xdut.clamp)"]
BAND = 1e-3
FINAL_SAMPLES = 8
OUTPUT_COMMON = 0.4

# the clamp is judged from the end of the 150 ns VBP settling budget, because the mux output follows VBP until then
CLAMP_START = 150e-9


def settling(path, vdd, read=0.5e-9):
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    enables = crossings(time, record["v(en)"], level, "rise")
    if not enables.size:
        raise MeasureError(f"{path}: EN never rises")
    enable = enables[0]

    edges = crossings(time, record["v(clk)"], level)
    reads = edges[edges > enable] - read
    if reads.size < FINAL_SAMPLES:
        raise MeasureError(f"{path}: {reads.size} clock edges after EN, {FINAL_SAMPLES} needed")
    samples = value_at(time, record["v(outp)"] - record["v(outn)"], reads)

    # first settled sample
    final = samples[-FINAL_SAMPLES:].mean()
    outside = np.flatnonzero(np.abs(samples - final) > BAND)
    settled = min(outside[-1] + 1, reads.size - 1) if outside.size else 0

    # READY after EN
    readies = crossings(time, record["v(ready)"], level, "rise")
    readies = readies[readies > enable]
    if not readies.size:
        raise MeasureError(f"{path}: READY never rises after EN")
    return (reads[settled] - enable) * 1e9, (readies[0] - reads[settled]) * 1e9


def clamping(path, vdd, start=CLAMP_START):
    record = read_record(path, CLAMP_COLUMNS)
    time = record.time
    level = vdd / 2

    enables = crossings(time, record["v(en)"], level, "rise")
    if not enables.size:
        raise MeasureError(f"{path}: EN never rises")
    begin = enables[0] + start
    if not time[0] <= begin < time[-1]:
        raise MeasureError(f"{path}: the clamp window at {begin * 1e9:.3f} ns lies outside the record")

    # clamp release
    clamp = record["v(xdut.clamp)"]
    if value_at(time, clamp, [begin])[0] < level:
        raise MeasureError(f"{path}: CLAMP is not high {start * 1e9:.1f} ns after EN")
    releases = crossings(time, clamp, level, "fall")
    releases = releases[releases > begin]
    if not releases.size:
        raise MeasureError(f"{path}: CLAMP never falls after EN")
    end = releases[0]

    # output over the window
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    outp = value_at(time, record["v(outp)"], points)
    outn = value_at(time, record["v(outn)"], points)
    common = (outp + outn) / 2
    mean_common = np.sum((common[1:] + common[:-1]) * np.diff(points)) / 2 / (end - begin)
    return np.max(np.abs(outp - outn)) * 1e3, mean_common


def measure(early_path, late_path, vdd, read=0.5e-9, clamp_start=CLAMP_START):
    settle_early, margin_early = settling(early_path, vdd, read)
    settle_late, margin_late = settling(late_path, vdd, read)
    clamp_early, common_early = clamping(early_path, vdd, clamp_start)
    clamp_late, common_late = clamping(late_path, vdd, clamp_start)
    return {
        "settle_early_ns": settle_early,
        "settle_late_ns": settle_late,
        "margin_early_ns": margin_early,
        "margin_late_ns": margin_late,
        "settle_ns": max(settle_early, settle_late),
        "ready_margin_ns": min(margin_early, margin_late),
        "clamp_early_mv": clamp_early,
        "clamp_late_mv": clamp_late,
        "clamp_cm_early_v": common_early,
        "clamp_cm_late_v": common_late,
        "clamp_mv": max(clamp_early, clamp_late),
        "clamp_cm_v": max(common_early, common_late, key=lambda common: abs(common - OUTPUT_COMMON)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake",
                                     description="output settling against READY after EN rises, "
                                                 "and the output while clamped")
    parser.add_argument("early", help="record with EN 5 ns before a rising clock edge")
    parser.add_argument("late", help="record with EN 1 ns after a rising clock edge")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--read", type=float, default=0.5e-9)
    parser.add_argument("--clamp-start", type=float, default=CLAMP_START,
                        help="start of the clamp window after EN, in seconds")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.early, args.late, supply_voltage(args.vdd), args.read,
                                            args.clamp_start))


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_record, run, supply_voltage, value_at

COLUMNS = ["v(outp)", "v(outn)", "v(clk)", "v(en)", "v(ready)"]
BAND = 1e-3
FINAL_SAMPLES = 8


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

    # first sample from which all stay in the band
    final = samples[-FINAL_SAMPLES:].mean()
    outside = np.flatnonzero(np.abs(samples - final) > BAND)
    settled = min(outside[-1] + 1, reads.size - 1) if outside.size else 0

    readies = crossings(time, record["v(ready)"], level, "rise")
    readies = readies[readies > enable]
    if not readies.size:
        raise MeasureError(f"{path}: READY never rises after EN")
    return (reads[settled] - enable) * 1e9, (readies[0] - reads[settled]) * 1e9


def measure(early_path, late_path, vdd, read=0.5e-9):
    settle_early, margin_early = settling(early_path, vdd, read)
    settle_late, margin_late = settling(late_path, vdd, read)
    return {
        "settle_early_ns": settle_early,
        "settle_late_ns": settle_late,
        "margin_early_ns": margin_early,
        "margin_late_ns": margin_late,
        "settle_ns": max(settle_early, settle_late),
        "ready_margin_ns": min(margin_early, margin_late),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake",
                                     description="output settling against READY after EN rises")
    parser.add_argument("early", help="record with EN 5 ns before a rising clock edge")
    parser.add_argument("late", help="record with EN 1 ns after a rising clock edge")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--read", type=float, default=0.5e-9)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.early, args.late, supply_voltage(args.vdd), args.read))


if __name__ == "__main__":
    sys.exit(main())

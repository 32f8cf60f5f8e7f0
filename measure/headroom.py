import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, check_ready, crossings, read_record, run, supply_voltage, value_at

PAIRS = {"a": ("ap", "an"), "b": ("bp", "bn")}
NODES = {"held": "v(xdut.h{})", "source": "v(xdut.xmux.s{})", "drain": "v(xdut.xmux.d{})", "vdsat": "vdsat_{}"}
COLUMNS = ["v(vdd)", "v(srcp)", "v(srcn)", "v(clk)", "v(ready)"] + [
    pattern.format(side) for sides in PAIRS.values() for side in sides for pattern in NODES.values()
]
# read selection
STEADY = 1e-3
LEAST = 2


def measure(path, vdd, start=400e-9, read=0.5e-9):
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    # a read counts only if the input held still through the read pair's last track and hold
    edges = crossings(time, record["v(clk)"], level)
    edges = edges[edges - read >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} clock edges after {start * 1e9:.0f} ns")
    driven = record["v(srcp)"] - record["v(srcn)"]
    reads, pairs, polarities = [], [], []
    for index in range(2, edges.size):
        instant = edges[index] - read
        window = (time >= edges[index - 2]) & (time <= instant)
        if np.ptp(driven[window]) > STEADY:
            continue
        reads.append(instant)
        pairs.append("b" if value_at(time, record["v(clk)"], [instant])[0] > level else "a")
        polarities.append(1 if value_at(time, driven, [instant])[0] > 0 else -1)
    if not reads:
        raise MeasureError("no read with a steady input")
    check_ready(time, record["v(ready)"], level, reads[0], reads[-1], "the first read")
    for pair in PAIRS:
        for polarity in (1, -1):
            count = sum(1 for p, s in zip(pairs, polarities) if p == pair and s == polarity)
            if count < LEAST:
                raise MeasureError(f"{count} reads of pair {pair.upper()} with input polarity {polarity:+d}, "
                                   f"{LEAST} needed")

    # tail, common mode and margin
    supply = value_at(time, record["v(vdd)"], reads)
    tails, commons, margins = [], [], []
    for instant, pair, high in zip(reads, pairs, supply):
        held = []
        for side in PAIRS[pair]:
            node = {name: value_at(time, record[pattern.format(side)], [instant])[0]
                    for name, pattern in NODES.items()}
            if not node["vdsat"] > 0:
                raise MeasureError(f"vdsat of the input device on side {side} is {node['vdsat']:.4g} V at "
                                   f"{instant * 1e9:.1f} ns, not a positive saturation voltage")
            tails.append(high - node["source"])
            margins.append(node["source"] - node["drain"] - node["vdsat"])
            held.append(node["held"])
        commons.append(sum(held) / 2)

    return {
        "tail_vsd_v": min(tails),
        "held_cm_min_v": min(commons),
        "held_cm_max_v": max(commons),
        "margin_v": min(margins),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.headroom",
                                     description="mux tail headroom, held common mode and input device margin")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=400e-9)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.start))


if __name__ == "__main__":
    sys.exit(main())

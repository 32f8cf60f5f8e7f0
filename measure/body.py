import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_record, run, run_path, supply_voltage

# switch: its input, its held node, its body; pair A holds while CLK is low, pair B while it is high
SWITCHES = {
    "ap": ("v(inp)", "v(hap)", "v(xcore.xswitch_ap.body)"),
    "an": ("v(inn)", "v(han)", "v(xcore.xswitch_an.body)"),
    "bp": ("v(inp)", "v(hbp)", "v(xcore.xswitch_bp.body)"),
    "bn": ("v(inn)", "v(hbn)", "v(xcore.xswitch_bn.body)"),
}
LEAST = 4


def body_column(path, name):
    # the extracted core names the body net xswitch_ap_body, the schematic xswitch_ap.body
    extracted = name.replace(".body)", "_body)")
    try:
        with open(run_path(path)) as handle:
            header = handle.readline().lower().split()
    except OSError:
        return name
    return extracted if extracted in header and name not in header else name


def hold_windows(time, clock, level, start, pair):
    # from the edge that opens the hold to the edge that ends it
    opening = crossings(time, clock, level, "fall" if pair == "a" else "rise")
    closing = crossings(time, clock, level, "rise" if pair == "a" else "fall")
    windows = []
    for edge in opening[opening >= start]:
        following = closing[closing > edge]
        if following.size:
            windows.append((edge, following[0]))
    if len(windows) < LEAST:
        raise MeasureError(f"{len(windows)} holds of pair {pair.upper()} after {start * 1e9:.0f} ns, "
                           f"{LEAST} needed")
    return windows


def measure(path, vdd, start=200e-9):
    switches = {switch: (source, held, body_column(path, body)) for switch, (source, held, body) in SWITCHES.items()}
    columns = {name for names in switches.values() for name in names} | {"v(clk)"}
    record = read_record(path, sorted(columns))
    time = record.time
    level = vdd / 2

    toward_input, toward_held = [], []
    for name, (source, held, body) in switches.items():
        inside = np.zeros(time.size, dtype=bool)
        for opening, closing in hold_windows(time, record["v(clk)"], level, start, name[0]):
            inside |= (time >= opening) & (time <= closing)
        toward_input.append(np.max(record[body][inside] - record[source][inside]))
        toward_held.append(np.max(record[body][inside] - record[held][inside]))

    return {
        "body_forward_v": max(max(toward_input), max(toward_held)),
        "body_input_v": max(toward_input),
        "body_held_v": max(toward_held),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.body",
                                     description="largest forward bias of a floating switch body in hold")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=200e-9)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.start))


if __name__ == "__main__":
    sys.exit(main())

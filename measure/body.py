import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_record, run, supply_voltage

# switch: its input, its held node, its body and its gate
SWITCHES = {
    "ap": ("v(inp)", "v(hap)", "v(body_ap)", "v(xcore.pha)"),
    "an": ("v(inn)", "v(han)", "v(body_an)", "v(xcore.pha)"),
    "bp": ("v(inp)", "v(hbp)", "v(body_bp)", "v(xcore.phb)"),
    "bn": ("v(inn)", "v(hbn)", "v(body_bn)", "v(xcore.phb)"),
}
LEAST = 4


def hold_windows(time, gate, level, start, name):
    """From each fall of the switch gate through level to its next rise, so that the lift's release and
    the dummy's turn-off at the end of the hold fall inside."""
    falls = crossings(time, gate, level, "fall")
    rises = crossings(time, gate, level, "rise")
    windows = []
    for fall in falls[falls >= start]:
        following = rises[rises > fall]
        if following.size:
            windows.append((fall, following[0]))
    if len(windows) < LEAST:
        raise MeasureError(f"{len(windows)} holds of switch {name.upper()} after {start * 1e9:.0f} ns, "
                           f"{LEAST} needed")
    return windows


def measure(path, vdd, start=200e-9):
    columns = {name for names in SWITCHES.values() for name in names}
    record = read_record(path, sorted(columns))
    time = record.time
    level = vdd / 2

    toward_input, toward_held = [], []
    for name, (source, held, body, gate) in SWITCHES.items():
        inside = np.zeros(time.size, dtype=bool)
        for fall, rise in hold_windows(time, record[gate], level, start, name):
            inside |= (time >= fall) & (time <= rise)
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

import argparse
import sys

from measure.waveform import MeasureError, average, check_ready, pin_currents, read_record, run, supply_voltage

BLOCKS = ["core", "mux", "bias", "controller", "rest"]
COLUMNS = ["i(vddpin)", "i(vibiaspin)", "v(ready)"] + [f"i(v{block}_supply)" for block in BLOCKS]

# the block branches are the only paths from the VDD pin, so their sum differs from the pin only by rounding
AGREEMENT = 1e-4


def measure(path, vdd, start=400e-9, stop=1.4e-6):
    record = read_record(path, COLUMNS)
    time = record.time
    check_ready(time, record["v(ready)"], vdd / 2, start, stop, "the averaging window")

    supply, bias = pin_currents(record, start, stop)
    blocks = {block: average(time, record[f"i(v{block}_supply)"], start, stop) for block in BLOCKS}
    if abs(sum(blocks.values()) - supply) > AGREEMENT * abs(supply):
        raise MeasureError(f"the blocks draw {sum(blocks.values()) * 1e6:.3f} uA together and the VDD pin "
                           f"{supply * 1e6:.3f} uA, so a branch is missing")

    figures = {
        "power_mw": vdd * (supply + bias) * 1e3,
        "idd_ma": supply * 1e3,
        "ibias_ua": bias * 1e6,
    }
    figures.update({f"{block}_ua": current * 1e6 for block, current in blocks.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.power",
                                     description="power from the VDD and IBIAS pin currents, and each block's share")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=400e-9)
    parser.add_argument("--stop", type=float, default=1.4e-6)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.start, args.stop))


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from measure.waveform import check_ready, pin_currents, read_record, run, supply_voltage

COLUMNS = ["i(vddpin)", "i(vibiaspin)", "v(ready)"]


def measure(path, vdd, start=400e-9, stop=1.4e-6):
    record = read_record(path, COLUMNS)
    time = record.time
    check_ready(time, record["v(ready)"], vdd / 2, start, stop, "the averaging window")

    supply, bias = pin_currents(record, start, stop)
    return {
        "power_mw": vdd * (supply + bias) * 1e3,
        "idd_ma": supply * 1e3,
        "ibias_ua": bias * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.power",
                                     description="power from the VDD and IBIAS pin currents")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=400e-9)
    parser.add_argument("--stop", type=float, default=1.4e-6)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.start, args.stop))


if __name__ == "__main__":
    sys.exit(main())

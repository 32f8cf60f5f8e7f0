import argparse
import sys

from measure.waveform import pin_currents, read_record, run

COLUMNS = ["i(vddpin)", "i(vibiaspin)"]


def measure(path, last=0.5e-6):
    record = read_record(path, COLUMNS)
    stop = record.time[-1]
    supply, bias = pin_currents(record, stop - last, stop)
    return {
        "idd_ua": (supply + bias) * 1e6,
        "vdd_pin_ua": supply * 1e6,
        "ibias_pin_ua": bias * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sleep",
                                     description="sleep current from the VDD and IBIAS pin currents")
    parser.add_argument("file")
    parser.add_argument("--last", type=float, default=0.5e-6)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, args.last))


if __name__ == "__main__":
    sys.exit(main())

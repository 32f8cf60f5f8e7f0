import argparse
import os
import sys

from measure import model
from measure.waveform import MeasureError, run, supply_voltage

# prime numbers of cycles in 4096 samples at 40 MS/s, from 0.99 MHz to 19.05 MHz
CYCLES = [101, 307, 503, 709, 1009, 1201, 1409, 1601, 1801, 1951]
# differential peak-to-peak at 1951 cycles, up to 1.1 times full scale
AMPLITUDES = [0.06, 0.15, 0.3, 0.45, 0.6, 0.66]


def sweep(folder, header, netlist, vdd, cycles=CYCLES, amplitudes=AMPLITUDES):
    parameters, _ = model.corner_parameters(folder, header, netlist, vdd)
    binary = model.compile_model(folder, parameters)
    figures = {}
    for count in cycles:
        frequency = model.long_frequency(cycles=count)
        record = model.simulate(binary, folder, f"sweep_{count}", frequency, model.VPP,
                                model.DISCARD + model.LONG_KEEP)
        spectrum = model.record_figures(record, frequency, model.DISCARD, model.LONG_KEEP)
        figures[f"sfdr_{count}_cycles_db"] = spectrum["sfdr_db"]
    frequency = model.long_frequency()
    for amplitude in amplitudes:
        name = f"{amplitude * 1e3:.0f}mv"
        record = model.simulate(binary, folder, f"sweep_{name}", frequency, amplitude,
                                model.DISCARD + model.LONG_KEEP)
        spectrum = model.record_figures(record, frequency, model.DISCARD, model.LONG_KEEP)
        figures[f"sfdr_{name}_db"] = spectrum["sfdr_db"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sweep",
                                     description="SFDR of the model against input frequency and amplitude")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def compute():
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR")
        return sweep(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                     supply_voltage(args.vdd))

    return run(parser.prog, compute)


if __name__ == "__main__":
    sys.exit(main())

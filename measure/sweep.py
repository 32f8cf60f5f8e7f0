import sys

from measure import model, verilated

# prime numbers of cycles in 4096 samples at 40 MS/s, from 0.99 MHz to 19.05 MHz
CYCLES = [101, 307, 503, 709, 1009, 1201, 1409, 1601, 1801, 1951]
# differential peak-to-peak at 1951 cycles, up to 1.1 times full scale
AMPLITUDES = [0.06, 0.15, 0.3, 0.45, 0.6, 0.66]


def sweep(folder, header, netlist, vdd, cycles=CYCLES, amplitudes=AMPLITUDES):
    parameters, _ = model.corner_parameters(folder, header, netlist, vdd)
    binary = verilated.compile_model(folder, parameters)
    figures = {}
    for count in cycles:
        frequency = verilated.long_frequency(cycles=count)
        record = verilated.simulate(binary, folder, f"sweep_{count}", frequency, verilated.VPP,
                                    verilated.DISCARD + verilated.LONG_KEEP)
        spectrum = verilated.record_figures(record, frequency, verilated.DISCARD, verilated.LONG_KEEP)
        figures[f"sfdr_{count}_cycles_db"] = spectrum["sfdr_db"]
    frequency = verilated.long_frequency()
    for amplitude in amplitudes:
        name = f"{amplitude * 1e3:.0f}mv"
        record = verilated.simulate(binary, folder, f"sweep_{name}", frequency, amplitude,
                                    verilated.DISCARD + verilated.LONG_KEEP)
        spectrum = verilated.record_figures(record, frequency, verilated.DISCARD, verilated.LONG_KEEP)
        figures[f"sfdr_{name}_db"] = spectrum["sfdr_db"]
    return figures


def main(argv=None):
    return model.bench_main("python3 -m measure.sweep", "SFDR of the model against input frequency and amplitude",
                            sweep, argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys

import numpy as np

from measure.sfdr import aliased_bin
from measure.waveform import (MeasureError, add_sample_options, crossings, decibels, fit_tone, fit_waveform,
                              read_record, run, sample_reads, supply_voltage, value_at)

COLUMNS = ["v(hap)", "v(han)", "v(hbp)", "v(hbn)", "v(srcp)", "v(srcn)", "v(clk)"]


def measure(path, vdd, fin=19.0625e6, discard=16, keep=128, read=0.5e-9):
    if discard < 1:
        raise MeasureError("--discard must be 1 or more, since each sample belongs to the edge before its own")
    if keep < 8 or keep % 2:
        raise MeasureError("--keep must be even and 8 or more, so that both pairs give half the samples")
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    # edges that end each hold
    edges, chosen, reads, opens, mean_spacing = sample_reads(time, record["v(clk)"], level, discard, keep, read)
    rising = np.isin(edges, crossings(time, record["v(clk)"], level, "rise"))
    if np.any(rising[chosen][1:] == rising[chosen][:-1]):
        raise MeasureError("the kept clock edges do not alternate between rising and falling")

    # held values, read pair
    held_a = value_at(time, record["v(hap)"] - record["v(han)"], reads)
    held_b = value_at(time, record["v(hbp)"] - record["v(hbn)"], reads)
    common_a = value_at(time, (record["v(hap)"] + record["v(han)"]) / 2, reads)
    common_b = value_at(time, (record["v(hbp)"] + record["v(hbn)"]) / 2, reads)
    is_a = rising[chosen]
    held = np.where(is_a, held_a, held_b)
    common = np.where(is_a, common_a, common_b)
    source = record["v(srcp)"] - record["v(srcn)"]
    input_common = fit_waveform(time, (record["v(srcp)"] + record["v(srcn)"]) / 2, fin, opens[0], reads[-1])[2]

    # held spectrum
    rate = 1 / mean_spacing
    spectrum = np.abs(np.fft.rfft(held))
    carrier = int(round(fin * keep / rate))
    if not 0 < carrier < keep / 2:
        raise MeasureError(f"the carrier falls in bin {carrier} of {keep}")
    if spectrum[carrier] == 0:
        raise MeasureError("the held samples hold no carrier")

    # a bin of exactly zero, as in a clean synthetic record, reads as -240 dBc
    def relative(index):
        return decibels(max(spectrum[index] / spectrum[carrier], 1e-12))

    # signed gain
    amplitude_in, phase_in, _ = fit_waveform(time, source, fin, opens[0], reads[-1])
    amplitude_out, phase_out, _ = fit_tone(opens, held, fin)
    if amplitude_in == 0:
        raise MeasureError("no tone at the source")
    lag = math.remainder(phase_out - phase_in, 2 * math.pi)
    sign = 1 if abs(lag) < math.pi / 2 else -1

    # lift of each pair
    lift_a = np.mean(common[is_a]) - input_common
    lift_b = np.mean(common[~is_a]) - input_common
    return {
        "held_hd3_dbc": relative(aliased_bin(3 * fin, rate, keep)),
        "held_hd2_dbc": relative(aliased_bin(2 * fin, rate, keep)),
        "held_image_dbc": relative(aliased_bin(rate / 2 - fin, rate, keep)),
        "held_gain": sign * amplitude_out / amplitude_in,
        "lift_mv": (lift_a + lift_b) / 2 * 1e3,
        "lift_a_mv": lift_a * 1e3,
        "lift_b_mv": lift_b * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.switch",
                                     description="held-node distortion, gain and lift of the clocked switch pairs")
    add_sample_options(parser)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.fin,
                                            args.discard, args.keep, args.read))


if __name__ == "__main__":
    sys.exit(main())

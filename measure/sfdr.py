import argparse
import math
import sys

import numpy as np

from measure.waveform import (MeasureError, add_sample_options, check_ready, decibels, fit_tone, fit_waveform,
                              read_record, run, sample_reads, supply_voltage, value_at)

COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(clk)", "v(ready)"]
HELD = ["v(xdut.hap)", "v(xdut.han)", "v(xdut.hbp)", "v(xdut.hbn)"]


def aliased_bin(frequency, rate, count):
    folded = np.mod(frequency, rate)
    if folded > rate / 2:
        folded = rate - folded
    return int(round(folded * count / rate))


def tone_figures(samples, fin, rate):
    """SFDR and the named spurs in dBc, and the carrier's bin."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples))
    carrier = int(round(fin * count / rate))
    if not 0 < carrier < count / 2:
        raise MeasureError(f"the carrier falls in bin {carrier} of {count}")
    others = spectrum[1:count // 2 + 1].copy()
    others[carrier - 1] = 0
    if spectrum[carrier] == 0 or others.max() == 0:
        raise MeasureError("the output samples hold no carrier or no spur")

    def relative(index):
        return decibels(spectrum[index] / spectrum[carrier])

    figures = {
        "sfdr_db": decibels(spectrum[carrier] / others.max()),
        "hd2_dbc": relative(aliased_bin(2 * fin, rate, count)),
        "hd3_dbc": relative(aliased_bin(3 * fin, rate, count)),
        "image_dbc": relative(aliased_bin(rate / 2 - fin, rate, count)),
        "fs2_dbc": relative(count // 2),
    }
    return figures, carrier


def measure(path, vdd, fin=19.0625e6, discard=16, keep=128, read=0.5e-9):
    if discard < 1:
        raise MeasureError("--discard must be 1 or more, since each sample belongs to the edge before its own")
    if keep < 8:
        raise MeasureError("--keep must be 8 or more")
    record = read_record(path, COLUMNS + HELD)
    time = record.time
    level = vdd / 2

    # sample reads
    edges, chosen, reads, opens, mean_spacing = sample_reads(time, record["v(clk)"], level, discard, keep, read)
    check_ready(time, record["v(ready)"], level, reads[0], reads[-1], "the first kept sample")

    output = value_at(time, record["v(outp)"] - record["v(outn)"], reads)
    source = record["v(srcp)"] - record["v(srcn)"]
    rate = 1 / mean_spacing

    # output spectrum
    figures, carrier = tone_figures(output, fin, rate)

    # held spectrum, read pair
    reading_b = value_at(time, record["v(clk)"], reads) > level
    if np.all(reading_b[1:] == reading_b[:-1]):
        raise MeasureError("the kept samples do not alternate between the pairs")
    held_a = value_at(time, record["v(xdut.hap)"] - record["v(xdut.han)"], reads)
    held_b = value_at(time, record["v(xdut.hbp)"] - record["v(xdut.hbn)"], reads)
    held_spectrum = np.abs(np.fft.rfft(np.where(reading_b, held_b, held_a)))
    if held_spectrum[carrier] == 0:
        raise MeasureError("the held samples hold no carrier")

    # memory fit of each pair
    previous = value_at(time, record["v(outp)"] - record["v(outn)"], edges[chosen - 1] - read)
    held = np.where(reading_b, held_b, held_a)
    memory = {}
    for name, selected in (("a", ~reading_b), ("b", reading_b)):
        basis = np.column_stack([held[selected], previous[selected], np.ones(selected.sum())])
        if selected.sum() < 8 or np.linalg.matrix_rank(basis) < 3:
            raise MeasureError(f"too few independent samples of pair {name.upper()} for the memory fit")
        memory[name] = np.linalg.lstsq(basis, output[selected], rcond=None)[0][1] * 100
    worst = max(memory.values(), key=abs)

    # gain and sampling instant
    amplitude_in, phase_in, _ = fit_waveform(time, source, fin, opens[0], reads[-1])
    amplitude_out, phase_out, _ = fit_tone(opens, output, fin)
    if amplitude_in == 0:
        raise MeasureError("no tone at the source")
    period = 1 / fin
    delay = (phase_out - phase_in) / (2 * math.pi * fin)
    delay -= period * math.ceil(delay / period - 0.5)

    return {
        "sfdr_db": figures["sfdr_db"],
        "aperture_ns": delay * 1e9,
        "gain": amplitude_out / amplitude_in,
        "hd2_dbc": figures["hd2_dbc"],
        "hd3_dbc": figures["hd3_dbc"],
        "image_dbc": figures["image_dbc"],
        "held_hd3_dbc": decibels(held_spectrum[aliased_bin(3 * fin, rate, keep)] / held_spectrum[carrier]),
        "memory_a_pct": memory["a"],
        "memory_b_pct": memory["b"],
        "memory_pct": worst,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sfdr",
                                     description="SFDR, gain and aperture of the track-and-hold output")
    add_sample_options(parser)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.fin,
                                            args.discard, args.keep, args.read))


if __name__ == "__main__":
    sys.exit(main())

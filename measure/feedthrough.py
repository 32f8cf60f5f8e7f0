import argparse
import sys

import numpy as np

from measure.waveform import (MeasureError, check_ready, crossings, decibels, fit_tone, fit_waveform,
                              read_record, run, supply_voltage, value_at)

COLUMNS = ["v(xdut.hap)", "v(xdut.han)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(ready)"]
# the window starts well after the hold, because the mux pair that takes over kicks the held node for several ns
SETTLE = 20e-9
TRACK_CHECK = 1e-9
TRACK_LIMIT = 20.0
GAIN_SAMPLES = 12


def path_gain(time, output, driven, clock, level, fin, first, read):
    # pair A instants and reads
    falls = crossings(time, clock, level, "fall")
    rises = crossings(time, clock, level, "rise")
    instants, reads = [], []
    for fall in falls[falls >= first]:
        following = rises[rises > fall]
        if following.size:
            instants.append(fall)
            reads.append(following[0] - read)
    if len(instants) < GAIN_SAMPLES:
        raise MeasureError(f"{len(instants)} samples of pair A after {first * 1e9:.0f} ns, "
                           f"{GAIN_SAMPLES} needed for the path gain")

    instants = np.array(instants)
    amplitude_out = fit_tone(instants, value_at(time, output, reads), fin)[0]
    amplitude_in = fit_waveform(time, driven, fin, instants[0], instants[-1])[0]
    if amplitude_in == 0:
        raise MeasureError("no tone at the input while the clock runs")
    return amplitude_out / amplitude_in, instants[0]


def measure(path, vdd, fin=19.0625e6, cycles=16, gain_from=400e-9, read=0.5e-9):
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2
    clock = record["v(clk)"]

    # hold window
    falls = crossings(time, clock, level, "fall")
    if not falls.size:
        raise MeasureError("the clock never falls, so pair A never holds")
    hold = falls[-1]
    start = hold + SETTLE
    stop = start + cycles / fin
    if stop > time[-1] + 1e-12:
        raise MeasureError(
            f"the record ends {(time[-1] - start) * fin:.2f} cycles after the hold settles, {cycles} needed"
        )
    stop = min(stop, time[-1])

    held = record["v(xdut.hap)"] - record["v(xdut.han)"]
    output = record["v(outp)"] - record["v(outn)"]
    driven = record["v(inp)"] - record["v(inn)"]

    # path gain
    gain, first = path_gain(time, output, driven, clock, level, fin, gain_from, read)
    check_ready(time, record["v(ready)"], level, first, stop, "the first sample of the path gain")
    if not gain > 0:
        raise MeasureError(f"path gain {gain:.4g} is not positive")

    # tracking before the hold
    before = [hold - TRACK_CHECK]
    tracked = abs(value_at(time, held, before)[0] - value_at(time, driven, before)[0]) * 1e3
    if tracked > TRACK_LIMIT:
        raise MeasureError(
            f"the held node is {tracked:.1f} mV from the input just before the hold, so pair A did not track"
        )

    # feedthrough in hold
    held_amplitude = fit_waveform(time, held, fin, start, stop, drift=True)[0]
    output_amplitude = fit_waveform(time, output, fin, start, stop, drift=True)[0]
    input_amplitude = fit_waveform(time, driven, fin, start, stop, drift=True)[0]
    if input_amplitude == 0:
        raise MeasureError("no tone at the input")
    held_db = decibels(held_amplitude / input_amplitude)
    output_db = decibels(output_amplitude / gain / input_amplitude)
    return {
        "feedthrough_db": max(held_db, output_db),
        "held_db": held_db,
        "out_db": output_db,
        "path_gain": gain,
        "tracked_mv": tracked,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.feedthrough",
                                     description="hold feedthrough of pair A at its held node and at the output")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fin", type=float, default=19.0625e6)
    parser.add_argument("--cycles", type=int, default=16)
    parser.add_argument("--gain-from", type=float, default=400e-9)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.fin, args.cycles,
                                            args.gain_from))


if __name__ == "__main__":
    sys.exit(main())

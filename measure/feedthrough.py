import argparse
import sys

from measure.waveform import (MeasureError, check_ready, crossings, decibels, fit_waveform, read_record,
                              run, supply_voltage, value_at)

COLUMNS = ["v(xdut.hap)", "v(xdut.han)", "v(inp)", "v(inn)", "v(clk)", "v(ready)"]
# the mux pair that takes over at the hold kicks the held node for several ns
SETTLE = 20e-9
TRACK_CHECK = 1e-9
TRACK_LIMIT = 20.0


def measure(path, vdd, fin=19.0625e6, cycles=16):
    record = read_record(path, COLUMNS)
    time = record.time
    level = vdd / 2

    # hold window
    falls = crossings(time, record["v(clk)"], level, "fall")
    if not falls.size:
        raise MeasureError("the clock never falls, so pair A never holds")
    hold = falls[-1]
    start = hold + SETTLE
    stop = start + cycles / fin
    # a record that ends within a picosecond of the window is taken as whole
    if stop > time[-1] + 1e-12:
        raise MeasureError(
            f"the record ends {(time[-1] - start) * fin:.2f} cycles after the hold settles, {cycles} needed"
        )
    stop = min(stop, time[-1])
    check_ready(time, record["v(ready)"], level, hold, stop, "the hold")

    held = record["v(xdut.hap)"] - record["v(xdut.han)"]
    driven = record["v(inp)"] - record["v(inn)"]

    # pair A tracked before the hold
    before = [hold - TRACK_CHECK]
    tracked = abs(value_at(time, held, before)[0] - value_at(time, driven, before)[0]) * 1e3
    if tracked > TRACK_LIMIT:
        raise MeasureError(
            f"the held node is {tracked:.1f} mV from the input just before the hold, so pair A did not track"
        )

    held_amplitude = fit_waveform(time, held, fin, start, stop, drift=True)[0]
    input_amplitude = fit_waveform(time, driven, fin, start, stop, drift=True)[0]
    if input_amplitude == 0:
        raise MeasureError("no tone at the input")
    return {
        "feedthrough_db": decibels(held_amplitude / input_amplitude),
        "tracked_mv": tracked,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.feedthrough",
                                     description="hold feedthrough of pair A")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fin", type=float, default=19.0625e6)
    parser.add_argument("--cycles", type=int, default=16)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.file, supply_voltage(args.vdd), args.fin, args.cycles))


if __name__ == "__main__":
    sys.exit(main())

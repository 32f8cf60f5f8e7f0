import math

import numpy as np

from measure.waveform import MeasureError, crossings, fit_tone, fit_waveform, value_at

COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(clk)"]
# each pair samples at 20 MS/s, so 17.5 MHz aliases to exactly one cycle in its eight samples,
# and the harmonics up to the sixth fall in other bins of that cycle
TONE = 17.5e6
SAMPLES = 8
SETTLE = 100e-9
READ = 0.5e-9


def fit_pairs(time, clock, source, outputs, vdd, tone=TONE, samples=SAMPLES, settle=SETTLE, read=READ):
    """Gain, sampling instant, offset and carrier of each pair, from the value that it holds before its
    closing edge; outputs gives the waveform on which each pair is read."""
    level = vdd / 2

    # pair A samples at a falling edge and is read before the next rising one, pair B the other way
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    paths = {}
    for name, opening, closing in (("a", falls, rises), ("b", rises, falls)):
        instants, reads = [], []
        for edge in opening[opening >= settle]:
            following = closing[closing > edge]
            if following.size and len(instants) < samples:
                instants.append(edge)
                reads.append(following[0] - read)
        if len(instants) < samples:
            raise MeasureError(f"{len(instants)} samples of pair {name.upper()} after "
                               f"{settle * 1e9:.0f} ns, {samples} needed")
        paths[name] = (np.array(instants), value_at(time, outputs[name], reads))

    first = min(instants[0] for instants, _ in paths.values())
    last = max(instants[-1] for instants, _ in paths.values())
    amplitude_in, phase_in, _ = fit_waveform(time, source, tone, first, last)
    if amplitude_in == 0:
        raise MeasureError("no tone at the source")

    fits = {}
    period = 1 / tone
    for name, (instants, values) in paths.items():
        amplitude, phase, offset = fit_tone(instants, values, tone)
        delay = (phase - phase_in) / (2 * math.pi * tone)
        delay -= period * math.ceil(delay / period - 0.5)
        fits[name] = {"gain": amplitude / amplitude_in, "delay": delay, "offset": offset,
                      "carrier": amplitude}
    return fits

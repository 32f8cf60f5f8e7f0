import argparse
import math
import re
import sys

import numpy as np

from measure.waveform import MeasureError, corner_number, read_record, read_values, run

BOLTZMANN = 1.380649e-23
# the mux spectrum must integrate to ngspice's own total, and the poly resistors by hand must match ngspice
# where the kit's models make them noisy, to avoid counting either twice
INTEGRAL_TOLERANCE = 0.02
POLY_TOLERANCE = 0.05
GROUPS = [
    ("mux_pair", re.compile(r"m\.xmux\.xm[ab][34]\.")),
    ("tails", re.compile(r"m\.xmux\.xm[ab][12]\.")),
    ("switches", re.compile(r"m\.xmux\.")),
    ("bias", re.compile(r"[a-z]\.(xbias|xreference)")),
]
POLY = re.compile(r"r\.xmux\.")


def temperature(value):
    value = corner_number(value, "SIGNOFF_TEMP", "temperature", "--temp")
    if not -273.15 < value < 500:
        raise MeasureError(f"temperature {value} C is out of range")
    return value + 273.15


def integrate(frequency, density):
    # trapezoids in log frequency
    if frequency[0] <= 0:
        raise MeasureError("the noise sweep starts at zero frequency")
    power = density ** 2 * frequency
    return float(np.sum((power[1:] + power[:-1]) * np.diff(np.log(frequency))) / 2)


def spectrum(path, names=("onoise_spectrum",)):
    record = read_record(path, list(names), axis="frequency")
    return record.time, [record[name] for name in names]


def device_totals(path):
    # leaf entries only
    entries = {}
    for name, value in read_values(path).items():
        if name.startswith("onoise_total") and len(name) > len("onoise_total") + 1:
            entries[name[len("onoise_total") + 1:]] = value
    names = set(entries)
    return {name: value for name, value in entries.items()
            if not any(name.startswith(other + separator) for other in names for separator in "._")}


def measure(kelvin, prefix="noise"):
    # path gains
    values = read_values(f"{prefix}_values.txt")
    for name in ("track_gain", "mux_gain"):
        if name not in values:
            raise MeasureError(f"{prefix}_values.txt has no {name}")
    track_gain, mux_gain = values["track_gain"], values["mux_gain"]
    if not 0.9 < abs(track_gain) < 1.1:
        raise MeasureError(f"the tracking path passes {track_gain:.3g} of the input, so the switch is not on")
    if not mux_gain > 0:
        raise MeasureError(f"mux gain {mux_gain:.3g} is not positive")

    # sampled hold noise
    frequency, (density,) = spectrum(f"{prefix}_track.dat")
    hold = abs(mux_gain) * math.sqrt(integrate(frequency, density))

    # mux device shares
    frequency, (density,) = spectrum(f"{prefix}_mux.dat")
    mux_total = math.sqrt(integrate(frequency, density))
    devices = device_totals(f"{prefix}_mux_devices.txt")
    if not devices:
        raise MeasureError(f"{prefix}_mux_devices.txt has no device totals")
    ngspice_total = read_values(f"{prefix}_mux_devices.txt").get("onoise_total")
    if ngspice_total is None or abs(mux_total - ngspice_total) > INTEGRAL_TOLERANCE * ngspice_total:
        raise MeasureError(f"the mux spectrum integrates to {mux_total * 1e6:.2f} uV, ngspice gives "
                           f"{ngspice_total} V")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    poly_ngspice = 0.0
    for name, value in devices.items():
        if POLY.match(name):
            poly_ngspice += value ** 2
            continue
        group = next((group for group, pattern in GROUPS if pattern.match(name)), "other")
        shares[group] += value ** 2

    # poly resistors by hand
    hand = {}
    resistors = {name[2:]: value for name, value in values.items() if name.startswith("r_")}
    if not resistors:
        raise MeasureError(f"{prefix}_values.txt lists no resistor group")
    for name, resistance in resistors.items():
        if not resistance > 0:
            raise MeasureError(f"resistance of {name} is {resistance:.4g} ohm")
        frequency, (output, current) = spectrum(f"{prefix}_{name}.dat", ("onoise_spectrum", "inoise_spectrum"))
        if np.any(current <= 0):
            raise MeasureError(f"{prefix}_{name}.dat: no transfer from the test current to the output")
        density = np.sqrt(4 * BOLTZMANN * kelvin / resistance) * output / current
        group = name.rsplit("_", 1)[0]
        hand[group] = hand.get(group, 0.0) + integrate(frequency, density)
    hand_total = sum(hand.values())
    if poly_ngspice > 0 and abs(math.sqrt(poly_ngspice) - math.sqrt(hand_total)) > POLY_TOLERANCE * math.sqrt(hand_total):
        raise MeasureError(f"the poly resistors give {math.sqrt(poly_ngspice) * 1e6:.2f} uV in .noise and "
                           f"{math.sqrt(hand_total) * 1e6:.2f} uV by hand")

    # output and input totals
    output_power = hold ** 2 + ngspice_total ** 2 - poly_ngspice + hand_total
    output_noise = math.sqrt(output_power)
    figures = {
        "output_uv": output_noise * 1e6,
        "input_uv": output_noise / abs(track_gain * mux_gain) * 1e6,
        "hold_uv": hold * 1e6,
    }
    figures.update({f"{name}_uv": math.sqrt(power) * 1e6 for name, power in shares.items()})
    figures.update({f"{name}_uv": math.sqrt(power) * 1e6 for name, power in hand.items()})
    figures["poly_ngspice_uv"] = math.sqrt(poly_ngspice) * 1e6
    figures["mux_gain"] = mux_gain
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise",
                                     description="output and input-referred noise estimate")
    parser.add_argument("--temp", type=float, help="temperature in C (default SIGNOFF_TEMP)")
    parser.add_argument("--prefix", default="noise")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(temperature(args.temp), args.prefix))


if __name__ == "__main__":
    sys.exit(main())

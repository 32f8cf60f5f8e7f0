import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import model
from measure.spice import check_inputs, run_deck
from measure.waveform import (MeasureError, crossings, fit_tone, fit_waveform, read_record, run,
                              supply_voltage, value_at)

COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(clk)"]
# each pair samples at 20 MS/s, so 17.5 MHz aliases to exactly one cycle in its eight samples,
# and the harmonics up to the sixth fall in other bins of that cycle
TONE = 17.5e6
SAMPLES = 8
SETTLE = 100e-9
READ = 0.5e-9

DECK = """\
* trackhold image: gain, offset and sampling instant of each pair at 17.5 MHz, one mismatch sample
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vbench_supply bench_supply 0 {{vdd}}
venable enable 0 {{vdd}}

* 10 uA into the bias from a pfet_01v8 mirror on a supply of its own
ireference reference_gate 0 10u
xreference_in reference_gate reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out ibias reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock and tone through their source impedances
vclock clk_source 0 pulse(0 {{vdd}} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 {tone})
vsignal_n srcn 0 sin(0.4 -0.15 {tone})
rsource_p srcp inp 200
rsource_n srcn inn 200

* driver and bias enabled from the start, in place of the wake-up sequence
xcore inp inn clk enable enable hap han hbp hbn sela selab selb selbb vbp vdd 0 core
xbias ibias vbp vbpt enable 0 vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux

* wire estimates of the top level and the 0.5 pF load per output
cwire_vbp vbp 0 30f
cwire_sela sela 0 20f
cwire_selab selab 0 20f
cwire_selb selb 0 20f
cwire_selbb selbb 0 20f
cload_p outp 0 0.525p
cload_n outn 0 0.525p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(srcp) v(srcn) v(clk)
tran 50p {stop} 0 50p
wrdata {record} v(outp) v(outn) v(srcp) v(srcn) v(clk)
.endc
.end
"""


def simulate(folder, header, netlist):
    check_inputs(header, netlist)

    # two clock periods to settle, then eight samples of each pair and one edge more
    stop = SETTLE + (2 * SAMPLES + 2) * 25e-9
    deck = DECK.format(header=header, netlist=netlist, tone=TONE, stop=f"{stop * 1e9:.1f}n", record="image.dat")
    run_deck(folder, "image", deck, record="image.dat")
    return str(Path(folder) / "image.dat")


def fit_paths(path, vdd, tone=TONE, samples=SAMPLES, settle=SETTLE, read=READ):
    record = read_record(path, COLUMNS)
    output = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    return fit_pairs(record.time, record["v(clk)"], source, {"a": output, "b": output}, vdd, tone, samples, settle,
                     read)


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


def image_figures(fits, folder):
    """The image and the fs/2 tone from the spectrum of the model given each pair's gain, instant and
    offset, with the pairs' gain difference and skew beside them."""
    a, b = fits["a"], fits["b"]
    mean_gain = (a["gain"] + b["gain"]) / 2
    if not mean_gain > 0:
        raise MeasureError(f"path gain {mean_gain:.4g} is not positive")
    spectrum = model.short_record(folder, model.path_parameters(fits, model.RON_OHM))
    return {
        "image_dbc": spectrum["image_dbc"],
        "fs2_dbc": spectrum["fs2_dbc"],
        "gain_mismatch_pct": (a["gain"] - b["gain"]) / mean_gain * 100,
        "skew_ps": (b["delay"] - a["delay"]) * 1e12,
        "gain_a": a["gain"],
        "gain_b": b["gain"],
        "offset_a_mv": a["offset"] * 1e3,
        "offset_b_mv": b["offset"] * 1e3,
        "aperture_a_ps": a["delay"] * 1e12,
    }


def measure(record, vdd):
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --record")
        record = simulate(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    else:
        folder = str(Path(record).resolve().parent)
    return image_figures(fit_paths(record, vdd), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.image",
                                     description="image at fs/2 - fin from each pair's gain and sampling instant")
    parser.add_argument("--record", help="measure this record instead of simulating")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.record, supply_voltage(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import sys
from pathlib import Path

from measure.pairs import COLUMNS, READ, SAMPLES, SETTLE, TONE, fit_pairs
from measure.spice import FIXTURE, check_inputs, run_deck
from measure.verilated import RON_OHM, path_parameters, short_record
from measure.waveform import MeasureError, read_record, run, supply_voltage

DECK = """\
* trackhold image: gain, offset and sampling instant of each pair at 17.5 MHz, one mismatch sample
.include {header}
.include {netlist}
.include {fixture}

vsupply vdd 0 {{vdd}}
venable enable 0 {{vdd}}
xreference ibias bias_reference

* clock and tone through their source impedances
vclock clk_source 0 pulse(0 {{vdd}} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 {tone})
vsignal_n srcn 0 sin(0.4 -0.15 {tone})
rsource_p srcp inp 200
rsource_n srcn inn 200

* driver and bias enabled from the start, in place of the wake-up sequence
xcore inp inn clk enable enable hap han hbp hbn sela selab selb selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
xbias ibias vbp vbpt enable 0 vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux

* wire estimates of the top level and the 0.5 pF load per output
xwires vbp sela selab selb selbb outp outn 0 wire_estimates
cload_p outp 0 0.5p
cload_n outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* reltol=1e-5 here, as in the sfdr bench: at reltol=1e-4 the whole circuit is not converged (73.2 dB
* against 76.6 dB at tt, design failures, Transient tolerance)
option reltol=1e-5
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
    deck = DECK.format(header=header, netlist=netlist, fixture=FIXTURE, tone=TONE, stop=f"{stop * 1e9:.1f}n", record="image.dat")
    run_deck(folder, "image", deck, record="image.dat")
    return str(Path(folder) / "image.dat")


def fit_paths(path, vdd, tone=TONE, samples=SAMPLES, settle=SETTLE, read=READ):
    record = read_record(path, COLUMNS)
    output = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    return fit_pairs(record.time, record["v(clk)"], source, {"a": output, "b": output}, vdd, tone, samples, settle,
                     read)


def image_figures(fits, folder):
    """The image and the fs/2 tone from the spectrum of the model given each pair's gain, instant and
    offset, with the pairs' gain difference and skew beside them."""
    a, b = fits["a"], fits["b"]
    mean_gain = (a["gain"] + b["gain"]) / 2
    if not mean_gain > 0:
        raise MeasureError(f"path gain {mean_gain:.4g} is not positive")
    spectrum = short_record(folder, path_parameters(fits, RON_OHM))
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

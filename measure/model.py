import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import image
from measure.sfdr import tone_figures
from measure.spice import check_inputs, printed_values, run_deck
from measure.waveform import (MeasureError, check_ready, crossings, fit_tone, read_record, run, supply_voltage,
                              value_at)

SOURCES = Path(__file__).resolve().parent.parent / "model"
RATE = 40e6
FIN = 19.0625e6
VPP = 0.6
DISCARD = 16
KEEP = 128
LONG_KEEP = 4096
# a prime number of cycles in the long record, near 19.0625 MHz
LONG_CYCLES = 1951
INPUT_CM = 0.4
SOURCE_OHM = 200.0
HOLD_F = 1.1e-12
# the two input levels of the ron bench's deck
RON_LEVELS = (0.25, 0.55)
# on-resistance at the input common mode under the model's defaults, for runs that set only the paths
RON_OHM = 39.4
CURVE_SPAN = 0.3

# each pair's gain, instant and offset on the whole circuit at 18.75 MHz, whose 1.25 MHz alias makes
# exactly one cycle in 16 samples of a pair; the reads start at 400 ns, when READY has risen at every
# corner (trackhold architecture, section Benches)
PATH_TONE = 18.75e6
PATH_SAMPLES = 16
PATH_SETTLE = 400e-9
HELD = ["v(xdut.hap)", "v(xdut.han)", "v(xdut.hbp)", "v(xdut.hbn)"]
TOP = Path(__file__).resolve().parent.parent / "spice" / "trackhold.spice"

# the ron bench's deck, with the run's models and cells included: 1 mV across each switch of pair A at
# 0.25 V and at 0.55 V, clock held high
RON_DECK = Path(__file__).resolve().parent.parent / "benches" / "ron.sp"

FEEDTHROUGH = """\
* trackhold model: feedthrough onto pair A's held nodes, CLK stopped low after one pulse
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vbench_supply bench_supply 0 {{vdd}}
venable enable 0 {{vdd}}
ireference reference_gate 0 10u
xreference_in reference_gate reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out ibias reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one clock pulse, then pair A holds while the input moves from 100 ns
vclock clk_source 0 pwl(0 0 10n 0 10.2n {{vdd}} 35n {{vdd}} 35.2n 0)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 {tone} 100n)
vsignal_n srcn 0 sin(0.4 -0.15 {tone} 100n)
rsource_p srcp inp 200
rsource_n srcn inn 200

xcore inp inn clk enable enable hap han hbp hbn sela selab selb selbb vbp vdd 0 core
xbias ibias vbp vbpt enable 0 vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux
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
save v(hap) v(han) v(srcp) v(srcn)
tran 50p {stop} 0 50p
wrdata {record} v(hap) v(han) v(srcp) v(srcn)
.endc
.end
"""

CURVE = """\
* trackhold model: DC transfer of each mux pair, held inputs at the held common mode
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vbench_supply bench_supply 0 {{vdd}}
venable enable 0 {{vdd}}
ireference reference_gate 0 10u
xreference_in reference_gate reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out ibias reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias vbp vbpt enable 0 vdd 0 bias

vdifference difference 0 0
ehp hap 0 vol='{held_cm} + v(difference)/2'
ehn han 0 vol='{held_cm} - v(difference)/2'
ehbp hbp 0 vol='{held_cm} + v(difference)/2'
ehbn hbn 0 vol='{held_cm} - v(difference)/2'

vsela sela 0 {{vdd}}
vselab selab 0 0
vselb selb 0 0
vselbb selbb 0 {{vdd}}
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vdifference -{span} {span} 0.005
wrdata curve_a.dat v(outp) v(outn)
alter vsela dc=0
alter vselab dc={vdd_value}
alter vselb dc={vdd_value}
alter vselbb dc=0
dc vdifference -{span} {span} 0.005
wrdata curve_b.dat v(outp) v(outn)
.endc
.end
"""


def on_resistance(folder, header, netlist, deck=RON_DECK):
    try:
        title, _, body = Path(deck).read_text().partition("\n")
    except OSError as error:
        raise MeasureError(f"cannot read the on-resistance deck {deck}: {error.strerror}") from None
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    printed = printed_values(run_deck(folder, "model_ron", text), ["ron_ohm_025", "ron_ohm_055"])
    values = {"ron_low_ohm": printed["ron_ohm_025"], "ron_high_ohm": printed["ron_ohm_055"]}
    for name, value in values.items():
        if not 0 < value < 1e4:
            raise MeasureError(f"{name} is {value:.4g} ohm")
    return values


def feedthrough(folder, header, netlist, tone=FIN):
    """Held differential node of pair A over the differential input, in phase with it."""
    start = 100e-9 + 2 / tone
    stop = start + 4 / tone
    deck = FEEDTHROUGH.format(header=header, netlist=netlist, tone=tone, stop=f"{stop * 1e9:.1f}n",
                              record="model_feedthrough.dat")
    run_deck(folder, "model_feedthrough", deck, record="model_feedthrough.dat")
    return feedthrough_ratio(str(Path(folder) / "model_feedthrough.dat"), tone, start, stop)


def feedthrough_ratio(path, tone, start, stop):
    record = read_record(path, ["v(hap)", "v(han)", "v(srcp)", "v(srcn)"])
    inside = (record.time >= start) & (record.time <= stop)
    if inside.sum() < 64:
        raise MeasureError(f"{inside.sum()} points of the feedthrough record between "
                           f"{start * 1e9:.0f} ns and {stop * 1e9:.0f} ns")
    time = record.time[inside]
    held, held_phase, _ = fit_tone(time, (record["v(hap)"] - record["v(han)"])[inside], tone)
    source, source_phase, _ = fit_tone(time, (record["v(srcp)"] - record["v(srcn)"])[inside], tone)
    if source == 0:
        raise MeasureError("no tone at the source")
    return held / source * math.cos(held_phase - source_phase)


def curve_fit(path, span=CURVE_SPAN):
    """Gain, offset and the square and cube terms of one mux pair, out = gain (v + k2 v^2 + k3 v^3) + offset."""
    record = read_record(path, ["v(outp)", "v(outn)"], axis="v-sweep")
    difference = record.time
    output = record["v(outp)"] - record["v(outn)"]
    inside = np.abs(difference) <= span + 1e-9
    if inside.sum() < 16:
        raise MeasureError(f"{path}: {inside.sum()} points within {span} V")
    offset, gain, square, cube = np.polynomial.polynomial.polyfit(difference[inside], output[inside], 3)
    if not gain > 0:
        raise MeasureError(f"{path}: the mux pair's gain is {gain:.4g}")
    return {"gain": gain, "offset": offset, "square": square / gain, "cube": cube / gain}


def transfer_curves(folder, header, netlist, vdd, held_cm):
    deck = CURVE.format(header=header, netlist=netlist, held_cm=f"{held_cm:.6f}", span=CURVE_SPAN + 0.05,
                        vdd_value=f"{vdd:.4f}")
    for name in ("curve_a.dat", "curve_b.dat"):
        if (Path(folder) / name).exists():
            (Path(folder) / name).unlink()
    run_deck(folder, "model_curve", deck, record="curve_b.dat")
    return {pair: curve_fit(str(Path(folder) / f"curve_{pair}.dat")) for pair in ("a", "b")}


PATHS = """\
* trackhold model: gain, offset and sampling instant of each pair on the whole circuit
.include {header}
.include {netlist}
.include {kit_cells}
.include {top}

vsupply vdd 0 {{vdd}}
vbench_supply bench_supply 0 {{vdd}}
ireference reference_gate 0 10u
xreference_in reference_gate reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out ibias reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vclock clk_source 0 pulse(0 {{vdd}} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
venable en 0 pwl(0 0 19.9n 0 20.1n {{vdd}})
vsignal_p srcp 0 sin(0.4 0.15 {tone})
vsignal_n srcn 0 sin(0.4 -0.15 {tone})
rsource_p srcp inp 200
rsource_n srcn inn 200

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold
cload_p outp 0 0.5p
cload_n outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(srcp) v(srcn) v(clk) v(ready) {held}
* steps of at most 200 ps, as in the sfdr bench
tran 50p {stop} 0 200p
wrdata {record} v(outp) v(outn) v(srcp) v(srcn) v(clk) v(ready) {held}
.endc
.end
"""


def kit_cells(folder, netlist, top=TOP):
    """The kit's standard cells that the top level uses and the run's netlist does not define, copied from
    the kit's library into folder; the netlist holds only those under the listed cells."""
    library = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    if not top.is_file():
        raise MeasureError(f"no top level at {top}")
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", top.read_text()))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    missing = sorted(used - {name.lower() for name in defined} - defined)
    blocks = []
    if missing:
        if not library.is_file():
            raise MeasureError(f"no standard cell library at {library}")
        text = library.read_text()
        for name in missing:
            found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if not found:
                raise MeasureError(f"{name} is not in {library}")
            blocks.append(found.group(0))
    path = Path(folder) / "kit_cells.spice"
    path.write_text("* standard cells of the top level, from the kit's library\n" + "\n".join(blocks) + "\n")
    return path


def paths(folder, header, netlist, vdd, tone=PATH_TONE, samples=PATH_SAMPLES, settle=PATH_SETTLE):
    """Each pair's gain, instant, offset through the output, the held common mode and the output common
    mode, all read 0.5 ns before each edge."""
    cells = kit_cells(folder, netlist)
    stop = settle + (2 * samples + 2) * 25e-9
    deck = PATHS.format(header=header, netlist=netlist, kit_cells=cells, top=TOP, tone=tone, stop=f"{stop * 1e9:.1f}n",
                        held=" ".join(HELD), record="model_paths.dat")
    run_deck(folder, "model_paths", deck, record="model_paths.dat")
    return path_figures(str(Path(folder) / "model_paths.dat"), vdd, tone, samples, settle)


def path_figures(path, vdd, tone, samples, settle):
    record = read_record(path, image.COLUMNS + ["v(ready)"] + HELD)
    output = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    fits = image.fit_pairs(record.time, record["v(clk)"], source, {"a": output, "b": output}, vdd, tone, samples,
                           settle)
    level = vdd / 2
    check_ready(record.time, record["v(ready)"], level, settle, record.time[-1], "the first read")

    # common modes at the reads, of the pair being read
    edges = crossings(record.time, record["v(clk)"], level)
    reads = edges[edges >= settle] - image.READ
    if reads.size < 4:
        raise MeasureError(f"{reads.size} reads after {settle * 1e9:.0f} ns")
    reading_b = value_at(record.time, record["v(clk)"], reads) > level
    held = {name: value_at(record.time, record[name], reads) for name in HELD}
    common_a = (held["v(xdut.hap)"] + held["v(xdut.han)"]) / 2
    common_b = (held["v(xdut.hbp)"] + held["v(xdut.hbn)"]) / 2
    held_cm = float(np.mean(np.where(reading_b, common_b, common_a)))
    output_cm = float(np.mean(value_at(record.time, (record["v(outp)"] + record["v(outn)"]) / 2, reads)))
    return fits, held_cm, output_cm


def tracking_response(ron_ohm, frequency):
    """Magnitude and group delay of the tracking pole at frequency."""
    tau = (SOURCE_OHM + ron_ohm) * HOLD_F
    omega = 2 * math.pi * frequency
    return 1 / math.hypot(1, omega * tau), math.atan(omega * tau) / omega


def path_parameters(fits, ron_ohm, curves=None, frequency=PATH_TONE):
    """Each pair's gain, instant and offset; gains and instants are taken back through the model's own
    tracking pole and the fundamental's compression by the curve, so that the model's output matches
    the measured path at the tone."""
    magnitude, lag = tracking_response(ron_ohm, frequency)
    amplitude = VPP / 2
    parameters = {}
    for pair in ("a", "b"):
        cube = curves[pair]["cube"] if curves else 0.0
        compression = 1 + 0.75 * cube * amplitude ** 2
        parameters[f"delay_{pair}_s"] = fits[pair]["delay"] - lag
        parameters[f"gain_{pair}"] = fits[pair]["gain"] / (magnitude * compression)
        parameters[f"offset_{pair}_v"] = fits[pair]["offset"]
    return parameters


def model_parameters(fits, ron, feedthrough_ratio_value, curves, held_cm, output_cm, frequency=PATH_TONE):
    """The model's parameters from the block figures."""
    low, high = RON_LEVELS
    middle = ron["ron_low_ohm"] + (ron["ron_high_ohm"] - ron["ron_low_ohm"]) * (INPUT_CM - low) / (high - low)
    parameters = {
        "source_resistance_ohm": SOURCE_OHM,
        "ron_low_ohm": ron["ron_low_ohm"],
        "ron_high_ohm": ron["ron_high_ohm"],
        "ron_low_v": low,
        "ron_high_v": high,
        "hold_capacitance_f": HOLD_F,
        "feedthrough": feedthrough_ratio_value,
        "lift_v": held_cm - INPUT_CM,
        "output_common_mode_v": output_cm,
    }
    parameters.update(path_parameters(fits, middle, curves, frequency))
    for pair in ("a", "b"):
        parameters[f"curve_square_{pair}_per_v"] = curves[pair]["square"]
        parameters[f"curve_cube_{pair}_per_v2"] = curves[pair]["cube"]
    return parameters


def write_parameters(folder, parameters):
    lines = [f"        .{name}({value:.12g}),\n" for name, value in parameters.items()]
    (Path(folder) / "parameters.svh").write_text("// written by measure.model\n" + "".join(lines))


def compile_model(folder, parameters):
    """Verilate the model and its bench with these parameters into folder/model_build."""
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    build = Path(folder) / "model_build"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    write_parameters(build, parameters)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-O3", "--top-module", "bench",
               "-I" + str(build), "--Mdir", str(build / "obj"), "-o", "model",
               str(SOURCES / "trackhold.sv"), str(SOURCES / "bench.sv")]
    result = subprocess.run(command, cwd=build, capture_output=True, text=True)
    (build / "verilator.log").write_text(result.stdout + result.stderr)
    binary = build / "obj" / "model"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError(f"verilator failed ({result.returncode}), see {build / 'verilator.log'}")
    return binary


def simulate(binary, folder, name, frequency, vpp, reads):
    record = Path(folder) / f"{name}.txt"
    if record.exists():
        record.unlink()
    command = [str(binary), f"+frequency_hz={frequency:.12g}", f"+differential_vpp={vpp:.12g}", f"+reads={reads}",
               f"+record={record}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not record.is_file():
        raise MeasureError(f"the model failed on {name} ({result.returncode}), see {name}.log")
    return str(record)


def read_samples(path, discard, keep):
    """The kept output samples of a model record, checked to alternate between the pairs at 40 MS/s."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "clk", "out"]:
        raise MeasureError(f"{path}: no header line 'time clk out'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append((float(fields[0]), int(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
    if len(rows) < discard + keep:
        raise MeasureError(f"{path}: {len(rows)} samples, {discard + keep} needed")
    table = np.array(rows[discard:discard + keep])
    time, clock, output = table[:, 0], table[:, 1], table[:, 2]
    if not np.all(np.isfinite(output)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(clock[1:] == clock[:-1]):
        raise MeasureError(f"{path}: the samples do not alternate between the pairs")
    spacing = np.diff(time)
    if np.max(np.abs(spacing * RATE - 1)) > 1e-6:
        raise MeasureError(f"{path}: samples are not spaced at {RATE / 1e6:g} MS/s")
    return output


def record_figures(path, frequency, discard, keep):
    figures, _ = tone_figures(read_samples(path, discard, keep), frequency, RATE)
    return figures


def long_frequency(keep=LONG_KEEP, cycles=LONG_CYCLES):
    return cycles * RATE / keep


def short_record(folder, parameters):
    """The sfdr bench's 128-sample record through the model."""
    binary = compile_model(folder, parameters)
    return record_figures(simulate(binary, folder, "model_sfdr", FIN, VPP, DISCARD + KEEP), FIN, DISCARD, KEEP)


def run_model(folder, parameters):
    binary = compile_model(folder, parameters)
    short = simulate(binary, folder, "model_sfdr", FIN, VPP, DISCARD + KEEP)
    long = simulate(binary, folder, "model_sfdr_4096", long_frequency(), VPP, DISCARD + LONG_KEEP)
    figures = record_figures(short, FIN, DISCARD, KEEP)
    figures_long = record_figures(long, long_frequency(), DISCARD, LONG_KEEP)
    figures["sfdr_4096_db"] = figures_long["sfdr_db"]
    for name in ("hd2", "hd3", "image", "fs2"):
        figures[f"{name}_4096_dbc"] = figures_long[f"{name}_dbc"]
    return figures


def corner_parameters(folder, header, netlist, vdd):
    """The model's parameters from the block decks at the run's corner, and the block figures."""
    check_inputs(header, netlist)
    folder = Path(folder)
    ron = on_resistance(folder, header, netlist)
    ratio = feedthrough(folder, header, netlist)
    fits, held_cm, output_cm = paths(folder, header, netlist, vdd)
    curves = transfer_curves(folder, header, netlist, vdd, held_cm)
    parameters = model_parameters(fits, ron, ratio, curves, held_cm, output_cm)
    blocks = {
        "ron_low_ohm": ron["ron_low_ohm"],
        "ron_high_ohm": ron["ron_high_ohm"],
        "feedthrough_db": 20 * math.log10(abs(ratio)) if ratio else -math.inf,
        "lift_mv": parameters["lift_v"] * 1e3,
        "gain_a": fits["a"]["gain"],
        "gain_b": fits["b"]["gain"],
        "skew_ps": (fits["b"]["delay"] - fits["a"]["delay"]) * 1e12,
        "offset_a_mv": fits["a"]["offset"] * 1e3,
        "offset_b_mv": fits["b"]["offset"] * 1e3,
        "curve_cube_a_per_v2": curves["a"]["cube"],
        "curve_cube_b_per_v2": curves["b"]["cube"],
    }
    return parameters, blocks


def measure(folder, header, netlist, vdd):
    parameters, blocks = corner_parameters(folder, header, netlist, vdd)
    figures = run_model(folder, parameters)
    figures.update(blocks)
    return figures


def bench_main(prog, description, measure_run, argv=None):
    """A command bench's entry: measure_run(folder, header, netlist, vdd) in the run folder that signoff gives."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def compute():
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR")
        return measure_run(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                           supply_voltage(args.vdd))

    return run(prog, compute)


def main(argv=None):
    return bench_main("python3 -m measure.model", "block parameters at the corner, then SFDR of the real-number model",
                      measure, argv)


if __name__ == "__main__":
    sys.exit(main())

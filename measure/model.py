import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import switch
from measure.held import cubic_terms, held_terms, third_harmonic_dbc
from measure.pairs import COLUMNS, READ, fit_pairs
from measure.spice import FIXTURE, bench_deck, check_inputs, printed_values, run_deck
from measure.verilated import (DISCARD, FIN, HOLD_F, KEEP, LONG_KEEP, PATH_TONE, SOURCE_OHM, VPP, compile_model,
                               long_frequency, path_parameters, read_reads, record_figures, sample_instants,
                               simulate)
from measure.waveform import (MeasureError, check_ready, crossings, fit_tone, read_record, run, supply_voltage,
                              value_at)

INPUT_CM = 0.4
# the two input levels of the ron bench's deck
RON_LEVELS = (0.25, 0.55)
CURVE_SPAN = 0.3

# each pair's gain, instant and offset on the whole circuit at 18.75 MHz, whose 1.25 MHz alias makes
# exactly one cycle in 16 samples of a pair; the reads start at 400 ns, when READY has risen at every
# corner (trackhold architecture, section Benches)
PATH_SAMPLES = 16
PATH_SETTLE = 400e-9
HELD = ["v(xdut.hap)", "v(xdut.han)", "v(xdut.hbp)", "v(xdut.hbn)"]
TOP = Path(__file__).resolve().parent.parent / "spice" / "trackhold.spice"

# the ron bench's deck, with the run's models and cells included: 1 mV across each switch of pair A at
# 0.25 V and at 0.55 V, clock held high
RON_DECK = Path(__file__).resolve().parent.parent / "benches" / "ron.sp"

# the switch bench's deck, with the run's models and cells included: held nodes of both pairs at full
# scale and 19.0625 MHz, at reltol=1e-5 from its own control block
SWITCH_DECK = Path(__file__).resolve().parent.parent / "benches" / "switch.sp"

FEEDTHROUGH = """\
* trackhold model: feedthrough onto pair A's held nodes, CLK stopped low after one pulse
.include {header}
.include {netlist}
.include {fixture}

vsupply vdd 0 {{vdd}}
venable enable 0 {{vdd}}
xreference ibias bias_reference

* one clock pulse, then pair A holds while the input moves from 100 ns
vclock clk_source 0 pwl(0 0 10n 0 10.2n {{vdd}} 35n {{vdd}} 35.2n 0)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 {tone} 100n)
vsignal_n srcn 0 sin(0.4 -0.15 {tone} 100n)
rsource_p srcp inp 200
rsource_n srcn inn 200

xcore inp inn clk enable enable hap han hbp hbn sela selab selb selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
xbias ibias vbp vbpt enable 0 vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux
xwires vbp sela selab selb selbb outp outn 0 wire_estimates
cload_p outp 0 0.5p
cload_n outn 0 0.5p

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
.include {fixture}

vsupply vdd 0 {{vdd}}
venable enable 0 {{vdd}}
xreference ibias bias_reference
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
    printed = printed_values(run_deck(folder, "model_ron", bench_deck(deck, header, netlist)),
                             ["ron_ohm_025", "ron_ohm_055"])
    values = {"ron_low_ohm": printed["ron_ohm_025"], "ron_high_ohm": printed["ron_ohm_055"]}
    for name, value in values.items():
        if not 0 < value < 1e4:
            raise MeasureError(f"{name} is {value:.4g} ohm")
    return values


def feedthrough(folder, header, netlist, tone=FIN):
    """Held differential node of pair A over the differential input, in phase with it."""
    start = 100e-9 + 2 / tone
    stop = start + 4 / tone
    deck = FEEDTHROUGH.format(header=header, netlist=netlist, fixture=FIXTURE, tone=tone, stop=f"{stop * 1e9:.1f}n",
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
    deck = CURVE.format(header=header, netlist=netlist, fixture=FIXTURE, held_cm=f"{held_cm:.6f}", span=CURVE_SPAN + 0.05,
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
.include {fixture}
.include {kit_cells}

vsupply vdd 0 {{vdd}}
xreference ibias bias_reference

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
* reltol=1e-5 here, as in the sfdr bench that the model is compared with: at reltol=1e-4 the whole circuit
* is not converged (73.2 dB against 76.6 dB at tt, design failures, Transient tolerance)
option reltol=1e-5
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
    deck = PATHS.format(header=header, netlist=netlist, fixture=FIXTURE, kit_cells=cells, tone=tone, stop=f"{stop * 1e9:.1f}n",
                        held=" ".join(HELD), record="model_paths.dat")
    run_deck(folder, "model_paths", deck, record="model_paths.dat")
    return path_figures(str(Path(folder) / "model_paths.dat"), vdd, tone, samples, settle)


def path_figures(path, vdd, tone, samples, settle):
    record = read_record(path, COLUMNS + ["v(ready)"] + HELD)
    output = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    fits = fit_pairs(record.time, record["v(clk)"], source, {"a": output, "b": output}, vdd, tone, samples, settle)
    level = vdd / 2
    check_ready(record.time, record["v(ready)"], level, settle, record.time[-1], "the first read")

    # common modes at the reads, of the pair being read
    edges = crossings(record.time, record["v(clk)"], level)
    reads = edges[edges >= settle] - READ
    if reads.size < 4:
        raise MeasureError(f"{reads.size} reads after {settle * 1e9:.0f} ns")
    reading_b = value_at(record.time, record["v(clk)"], reads) > level
    held = {name: value_at(record.time, record[name], reads) for name in HELD}
    common_a = (held["v(xdut.hap)"] + held["v(xdut.han)"]) / 2
    common_b = (held["v(xdut.hbp)"] + held["v(xdut.hbn)"]) / 2
    held_cm = float(np.mean(np.where(reading_b, common_b, common_a)))
    output_cm = float(np.mean(value_at(record.time, (record["v(outp)"] + record["v(outn)"]) / 2, reads)))
    return fits, held_cm, output_cm


def held_distortion(folder, header, netlist, vdd, deck=SWITCH_DECK):
    """Third-order terms of the transistors' held nodes and their third harmonic, from the switch bench's deck."""
    run_deck(folder, "model_switch", bench_deck(deck, header, netlist), record="switch.dat")
    path = str(Path(folder).resolve() / "switch.dat")
    return held_terms(path, vdd, FIN), switch.measure(path, vdd, FIN)["held_hd3_dbc"]


def own_held_terms(folder, parameters, frequency=FIN, vpp=VPP):
    """Third-order terms that the model's tracking puts on its own held node, read through a unit mux with
    the held terms at zero, at the switch bench's tone and amplitude."""
    unit = {**parameters, "held_cube_per_v2": 0.0, "held_lag_s_per_v2": 0.0}
    for pair in ("a", "b"):
        unit.update({f"gain_{pair}": 1.0, f"offset_{pair}_v": 0.0, f"curve_square_{pair}_per_v": 0.0,
                     f"curve_cube_{pair}_per_v2": 0.0})
    binary = compile_model(folder, unit, "model_held_build")
    path = simulate(binary, folder, "model_held", frequency, vpp, DISCARD + KEEP)
    time, clock, output = read_reads(path, DISCARD, KEEP)
    return cubic_terms(sample_instants(time), output, clock == 1, vpp / 2, 0.0, frequency)


def held_parameters(transistors, own, frequency=FIN):
    """The model's held terms: the transistors' less what the model's tracking already gives."""
    return {
        "held_cube_per_v2": transistors["cube"] - own["cube"],
        "held_lag_s_per_v2": -(transistors["quadrature"] - own["quadrature"]) / (2 * math.pi * frequency),
    }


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
    transistors, held_hd3_dbc = held_distortion(folder, header, netlist, vdd)
    own = own_held_terms(folder, parameters)
    parameters.update(held_parameters(transistors, own))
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
        "held_cube_per_v2": parameters["held_cube_per_v2"],
        "held_lag_ps_per_v2": parameters["held_lag_s_per_v2"] * 1e12,
        "held_hd3_dbc": held_hd3_dbc,
        "own_held_hd3_dbc": third_harmonic_dbc(own, VPP / 2),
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

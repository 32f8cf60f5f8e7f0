"""Tables and curves of doc/datasheet.md and the results table of README.md, from one `signoff run` of
signoff/trackhold.toml, the Model sweeps record and the crossings record."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spice import printed_values  # noqa: E402
from measure.waveform import MeasureError, crossings, read_record, sample_reads, value_at  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62"]
GENERATOR = "doc/datasheet.py"
SEEDS_CORNER = "ss_cold"
READ = 0.5e-9
MODEL_TOLERANCE_DB = 3
TIMING_HALF_PERIODS = 4
CROSSING_COLUMNS = ["Corner", "Process", "VDD (V)", "Temp (C)", "R, C", "SFDR (dB)"]
# the input charge bench runs at the typical corner alone in the sign-off
CHARGE_CORNER = "tt"

# benches whose figures come from something other than transistors
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed"}
# the image bench measures each seed's pairs on the transistors and takes the spectrum from the model
THROUGH_MODEL = {"image"}
# the model bench's own transistor figures: the switch deck's held node
TRANSISTOR_FIGURES = {"model.held_hd3_dbc"}
# benches that run once and at no corner, whatever the row's corner says
NO_CORNERS = {"logic", "flow"}
GROUPS = [("Circuit", None), ("Model", {"model"}), ("Logic and flow", {"logic", "flow"})]

STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}
BLOCKS = [("core", "switches, hold capacitors, lift driver, edge driver"), ("mux", "mux and its tails"),
          ("bias", "bias mirror"), ("controller", "wake_ctrl and its three inverters"),
          ("rest", "output clamp, well junctions")]
NOISE = [("tails_uv", "mux tail sources"), ("loads_uv", "load resistors"), ("degeneration_uv", "degeneration resistors"),
         ("hold_uv", "hold capacitors, kT/C"), ("mux_pair_uv", "mux input pairs"), ("switches_uv", "switches")]
CHARGE = [("sampling_cap_ff", "fF", "sampling capacitance, drawn by each pair as it starts to track"),
          ("static_cap_ff", "fF", "static capacitance"),
          ("input_cap_ff", "fF", "total for a slow input, both pairs and the static part"),
          ("cm_kick_mid_fc", "fC", "common-mode kick at each sampling instant, mid-scale"),
          ("cm_kick_full_fc", "fC", "common-mode kick at each sampling instant, 0.3 V differential"),
          ("dm_kick_full_fc", "fC", "differential kick, 0.3 V differential, in the input's sense"),
          ("net_charge_fc", "fC", "net charge of a half period, DC input")]
SEEDS = [("offset_a_mv", "mV", "output offset, pair A"), ("offset_b_mv", "mV", "output offset, pair B"),
         ("offset_difference_mv", "mV", "offset difference, B less A"), ("fs2_dbc", "dBc", "tone at fs/2"),
         ("image_dbc", "dBc", "image at fs/2 - fin"), ("skew_ps", "ps", "sampling skew, B less A"),
         ("gain_mismatch_pct", "%", "path gain difference, A less B")]


def significant(value, digits=3):
    """Three significant figures, with an exponent only below 1e-4."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    if abs(value) < 1e-4:
        return f"{value:.{digits - 1}e}"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    if rounded != 0 and math.floor(math.log10(abs(rounded))) != math.floor(math.log10(abs(value))):
        places -= 1
        rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


def spread(values, unit=""):
    low, high = min(values), max(values)
    text = significant(low) if significant(low) == significant(high) else f"{significant(low)} to {significant(high)}"
    return f"{text} {unit}".strip()


# run folder
class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        try:
            self.report = json.load(open(self.folder / "report.json"))
        except OSError as error:
            raise MeasureError(f"cannot read {self.folder / 'report.json'}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise MeasureError(f"{self.folder / 'report.json'} is not JSON: {error}") from None
        if self.report.get("name") != "trackhold":
            raise MeasureError(f"{self.folder} is not a run of signoff/trackhold.toml")
        self.values = read_values(self.folder)

    def value(self, row, where):
        try:
            return self.values[row][where]
        except KeyError:
            raise MeasureError(f"the run has no {row} at {where}") from None

    def corners(self, row):
        return {corner: self.value(row, corner) for corner in CORNERS}

    def samples(self, row, corner=SEEDS_CORNER):
        found = {where: value for where, value in self.values.get(row, {}).items()
                 if where.startswith(corner + " sample")}
        if not found:
            raise MeasureError(f"the run has no samples of {row} at {corner}")
        return found

    def bench_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)

    def printed(self, bench, where, names):
        """What a bench's post script or command printed at one corner or sample."""
        folder = self.bench_folder(bench, where)
        for log in ("post.log", "command.log"):
            if (folder / log).is_file():
                return printed_values((folder / log).read_text(), names)
        raise MeasureError(f"{folder} has neither post.log nor command.log")

    def status(self, name, stretch):
        # signoff prints a stretch row and judges it not
        if stretch:
            return "printed"
        for item in self.report.get("checks", {}).get("spec", {}).get("items", []):
            if item.get("name") == name:
                return STATUS.get(item.get("status"), item.get("status", ""))
        raise MeasureError(f"the run's report judges no row {name}")

    def goal(self, name):
        figures = self.report.get("figures", {})
        if name not in figures:
            raise MeasureError(f"the run's report has no goal figure {name}")
        return figures[name]

    def goal_status(self, name):
        # a goal with both bounds is judged as NAME/min and NAME/max
        found = [item.get("status") for item in self.report.get("checks", {}).get("goals", {}).get("items", [])
                 if item.get("name") == name or item.get("name", "").startswith(name + "/")]
        if not found:
            raise MeasureError(f"the run's report judges no goal {name}")
        worst = next((status for status in ("error", "fail") if status in found), found[0])
        return STATUS.get(worst, worst)

    def netlist(self, bench):
        """extracted when the bench simulated the drawn core as extracted, otherwise schematic."""
        folders = sorted((self.folder / "spec" / bench).glob("*/cells.spice"))
        if not folders:
            raise MeasureError(f"the run has no cells.spice of bench {bench}")
        text = folders[0].read_text()
        return "extracted" if re.search(r"(?m)^\* \w+, extracted", text) else "schematic"


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasureError(f"{path}: not a values table of signoff")
    values = {}
    for row in rows:
        try:
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {row['row']} at {row['where']} is not a number: {row['value']!r}") from None
    return values


def read_configuration(configuration):
    """Every [[spec]] row and [[goal]] of the configuration and of the file that it includes, in order, the
    included rows marked as the specification's."""
    data = tomllib.load(open(configuration, "rb"))
    rows, goals = [], []
    if "include" in data:
        included = tomllib.load(open(ROOT / data["include"], "rb"))
        rows += [dict(row, locked=True) for row in included.get("spec", [])]
        goals += [dict(goal, locked=True) for goal in included.get("goal", [])]
    return rows + data.get("spec", []), goals + data.get("goal", [])


def signoff_rc(configuration):
    """The resistors and capacitors of the sign-off corners of each process, from the corners of the configuration
    and of the file that it includes, "typical" where a corner names none, as the crossings record writes them."""
    data = tomllib.load(open(configuration, "rb"))
    corners = data.get("corner", [])
    if "include" in data:
        corners = tomllib.load(open(ROOT / data["include"], "rb")).get("corner", []) + corners
    found = {}
    for corner in corners:
        found.setdefault(corner["process"], set()).add(corner.get("res", "typical"))
    if not found or any(len(kinds) != 1 for kinds in found.values()):
        raise MeasureError(f"{configuration}: not one resistor corner for each process of its corners: {found}")
    return {process: kinds.pop() for process, kinds in found.items()}


def limit_text(row, unit=""):
    low, high = row.get("min"), row.get("max")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"{low:g}{unit} min"
    elif high is not None:
        text = f"{high:g}{unit} max"
    else:
        text = "none"
    return text + (", stretch" if row.get("stretch") else "")


def goal_corner(goal):
    """The corner that a goal's name gives, tt where it names none."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if f"_{corner}_" in goal["figure"]:
            return corner
    return "tt"


def bench_of(row):
    return row["figure"].split(".")[0]


def source(run, row):
    bench = bench_of(row)
    if row["figure"] in TRANSISTOR_FIGURES:
        return run.netlist(bench)
    if bench in THROUGH_MODEL:
        return f"{run.netlist(bench)}, through the model"
    return SOURCES.get(bench) or run.netlist(bench)


def worst_sample(row, values):
    return max(values) if row.get("max") is not None else min(values)


def row_status(run, row):
    status = run.status(row["name"], row.get("stretch") or (row.get("min") is None and row.get("max") is None))
    if status == "missed" and row.get("out_of_reach"):
        status += ", out of reach after three attempts"
    return status


# tables
def results_tables(run, rows, goals):
    header = ["| row | unit | limit | " + " | ".join(CORNERS) + " | from | status |",
              "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    parts = []
    for title, benches in GROUPS:
        chosen = [row for row in rows if (bench_of(row) in benches if benches else bench_of(row) not in SOURCES)]
        lines = []
        for row in chosen:
            found = run.values.get(row["name"], {})
            cells = []
            for corner in CORNERS:
                samples = [value for where, value in found.items() if where.startswith(corner + " sample")]
                if corner in found:
                    cells.append(significant(found[corner]))
                elif samples:
                    cells.append(f"{significant(worst_sample(row, samples))} (worst of {len(samples)})")
                else:
                    cells.append("")
            status = row_status(run, row) if found else "not measured"
            lines.append(f"| {row['name']} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {source(run, row) if found else ''} | {status} |")
        if title == "Model":
            for goal in goals:
                value = run.goal(goal["figure"])
                cells = [significant(value) if corner == goal_corner(goal) else "" for corner in CORNERS]
                lines.append(f"| {goal['figure']} | dB | {limit_text(goal)} | " + " | ".join(cells)
                             + f" | model against {run.netlist('sfdr')} | {run.goal_status(goal['figure'])} |")
        if lines:
            parts.append(f"{title}:\n\n" + "\n".join(header + lines))
    return "\n\n".join(parts)


def summary_table(run, rows, goals):
    """The specification's rows, worst corner or seed of each."""
    lines = ["| row | limit | result | from | status |", "|---|---|---|---|---|"]
    for row in rows:
        if not row.get("locked"):
            continue
        found = run.values.get(row["name"], {})
        if not found:
            lines.append(f"| {row['name']} | {limit_text(row, row.get('unit', ''))} | | | not measured |")
            continue
        samples = {where: value for where, value in found.items() if " sample " in where}
        unit = row.get("unit", "")
        if samples:
            worst = worst_sample(row, samples.values())
            result = f"{significant(worst)} {unit} (worst of {len(samples)} seeds, {next(iter(samples)).split()[0]})"
        elif len(found) == 1:
            where, value = next(iter(found.items()))
            result = f"{significant(value)} {unit}".strip()
            if bench_of(row) not in NO_CORNERS:
                result += f" ({where})"
        else:
            result = f"{spread(found.values(), unit)} over {len(found)} corners"
        lines.append(f"| {row['name']} | {limit_text(row, unit)} | {result.strip()} | {source(run, row)} | "
                     f"{row_status(run, row)} |")
    for goal in [goal for goal in goals if goal.get("locked")]:
        lines.append(f"| {goal['figure']} | {limit_text(goal, 'dB')} | {significant(run.goal(goal['figure']))} dB "
                     f"({goal_corner(goal)}) | "
                     f"model against {run.netlist('sfdr')} | {run.goal_status(goal['figure'])} |")
    if "verdict" not in run.report:
        raise MeasureError("the run's report has no verdict")
    return "\n".join(lines) + f"\n\nThe run ended with SIGNOFF {run.report['verdict']}."


def seed_figures(run):
    found = {}
    for where in sorted(run.samples("image"), key=lambda text: int(text.split()[-1])):
        printed = run.printed("image", where, [name for name, _, _ in SEEDS if name != "offset_difference_mv"])
        printed["offset_difference_mv"] = printed["offset_b_mv"] - printed["offset_a_mv"]
        found[int(where.split()[-1])] = printed
    return found


def key_table(run, crossing):
    """crossing: the lowest SFDR of the crossings at the sign-off corners' processes, and where, from
    crossing_record."""
    sfdr = run.corners("sfdr")
    worst = min(CORNERS, key=sfdr.get)
    seeds = seed_figures(run)
    tones = [figures["fs2_dbc"] for figures in seeds.values()]
    images = run.samples("image")
    feedthrough = run.corners("feedthrough")
    gains = list(run.corners("mux_gain_a").values()) + list(run.corners("mux_gain_b").values())
    noise = run.printed("noise", "tt", ["output_uv", "input_uv"])
    charge = run.printed("input_charge", CHARGE_CORNER, ["input_cap_ff"])["input_cap_ff"]
    settle, ready = run.corners("wake_settle"), run.corners("wake_ready")
    model, transistors = run.value("model_sfdr", "tt"), run.value("sfdr_typical", "tt")
    rows = [
        ("sample rate", "40 MS/s", "20 MHz clock, both edges"),
        ("SFDR without mismatch", f"{significant(sfdr['tt'])} dB typical, {significant(sfdr[worst])} dB worst "
         f"of the five sign-off corners ({worst}), {significant(crossing[0])} dB at {crossing[1]}, with an fs/2 tone "
         f"before trim of {spread(tones, 'dBc')} over {len(tones)} mismatch seeds",
         f"0.6 Vpp differential at 19.0625 MHz, the seeds at {SEEDS_CORNER}"),
        ("image at fs/2 - fin before trim", f"{significant(max(images.values()))} dBc worst of {len(images)} "
         f"mismatch seeds", f"{SEEDS_CORNER}, 19.0625 MHz"),
        ("hold feedthrough", f"{significant(max(feedthrough.values()))} dB worst corner", "19.0625 MHz"),
        ("path gain", spread(gains), "over the five corners"),
        ("output noise", f"{significant(noise['output_uv'])} uV rms ({significant(noise['input_uv'] / 1e3)} mV "
         "referred to the input), an estimate", "tt"),
        ("power", f"{significant(run.value('power', 'tt'))} mW", "1.8 V, 27 C, 40 MS/s"),
        ("sleep current", f"{significant(run.value('sleep_current', 'ff_hot') * 1e3)} nA",
         "EN low, CLK low, 1.98 V, ff, 85 C"),
        ("wake-up", f"output settled {spread(settle.values(), 'ns')} after EN, READY {spread(ready.values(), 'ns')} "
         "later", "every corner"),
        ("input capacitance", f"{significant(charge / 1e3)} pF per side", f"slow input, {CHARGE_CORNER}"),
        ("model agreement", f"{significant(model)} dB against {significant(transistors)} dB, "
         f"{significant(abs(model - transistors))} dB apart", "tt, same 128-sample record"),
    ]
    return "\n".join(["| figure | value | conditions |", "|---|---|---|"]
                     + [f"| {name} | {value} | {conditions} |" for name, value, conditions in rows])


def model_table(run):
    transistors, model = run.corners("sfdr"), run.corners("model_sfdr_min")
    lines = ["| corner | transistors (dB) | model (dB) | model less transistors (dB) |", "|---|---|---|---|"]
    apart = []
    for corner in CORNERS:
        difference = model[corner] - transistors[corner]
        lines.append(f"| {corner} | {significant(transistors[corner])} | {significant(model[corner])} | "
                     f"{significant(difference)} |")
        if abs(difference) > MODEL_TOLERANCE_DB:
            apart.append(f"{corner} ({'+' if difference > 0 else ''}{significant(difference)} dB)")
    lines.append("")
    if apart:
        listed = apart[0] if len(apart) == 1 else ", ".join(apart[:-1]) + " and " + apart[-1]
        lines.append(f"The model and the transistors are more than {MODEL_TOLERANCE_DB} dB apart at {listed}.")
    else:
        lines.append(f"The model is within {MODEL_TOLERANCE_DB} dB of the transistors at every corner.")
    return "\n".join(lines)


def corner_table(header, rows):
    lines = [f"| {header} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, values in rows:
        lines.append(f"| {name} | " + " | ".join(values[corner] for corner in CORNERS) + " |")
    return "\n".join(lines)


def timing_table(run):
    def cells(row, scale=1.0):
        return {corner: significant(value * scale) for corner, value in run.corners(row).items()}

    valid = dict.fromkeys(CORNERS, "")
    valid[CHARGE_CORNER] = significant(run.printed("input_charge", CHARGE_CORNER, ["valid_ns"])["valid_ns"])
    gaps = {corner: f"{significant(run.value('driver_gap', corner))} to {significant(run.value('driver_gap_max', corner))}"
            for corner in CORNERS}
    return corner_table("parameter", [
        ("aperture, effective sampling instant after the edge (ns)", cells("aperture")),
        ("sampling skew between the pairs (ps)", cells("driver_skew")),
        ("gap between the pairs' switch gates (ns)", gaps),
        ("output within 1 mV of its read value, after the edge (ns)", valid),
        ("output settled after EN (ns)", cells("wake_settle")),
        ("READY after the output has settled (ns)", cells("wake_ready")),
    ])


def charge_table(run):
    figures = run.printed("input_charge", CHARGE_CORNER, [name for name, _, _ in CHARGE])
    lines = [f"| figure, per side | {CHARGE_CORNER} |", "|---|---|"]
    lines += [f"| {text} ({unit}) | {significant(figures[name])} |" for name, unit, text in CHARGE]
    return "\n".join(lines)


def milliwatts(value):
    return "< 0.001" if abs(value) < 1e-3 else significant(value)


def power_table(run):
    vdd = corner_vdd("tt")
    names = [f"{block}_ua" for block, _ in BLOCKS] + ["power_mw", "idd_ma", "ibias_ua"]
    figures = run.printed("power", "tt", names)
    lines = ["| block | contains | VDD current (uA) | power (mW) |", "|---|---|---|---|"]
    total = 0.0
    for block, contents in BLOCKS:
        current = figures[f"{block}_ua"]
        total += vdd * current * 1e-3
        lines.append(f"| {block} | {contents} | {significant(current)} | {milliwatts(vdd * current * 1e-3)} |")
    bias_pin = vdd * figures["ibias_ua"] * 1e-3
    total += bias_pin
    lines.append(f"| IBIAS pin | reference current at the VDD level | {significant(figures['ibias_ua'])} | "
                 f"{significant(bias_pin)} |")
    if not math.isclose(total, figures["power_mw"], rel_tol=1e-3):
        raise MeasureError(f"the blocks add up to {total:.4g} mW and the bench printed {figures['power_mw']:.4g} mW")
    lines.append(f"| total | | {significant(figures['idd_ma'] * 1e3 + figures['ibias_ua'])} | "
                 f"{significant(figures['power_mw'])} |")
    return "\n".join(lines)


def noise_table(run):
    figures = run.printed("noise", "tt", [name for name, _ in NOISE] + ["output_uv"])
    lines = ["| contribution at tt | output (uV rms) |", "|---|---|"]
    lines += [f"| {text} | {significant(figures[name])} |" for name, text in NOISE]
    lines.append(f"| total | {significant(figures['output_uv'])} |")
    return "\n".join(lines)


def mismatch_tables(run):
    memory = {corner: run.printed("sfdr", corner, ["memory_a_pct", "memory_b_pct"]) for corner in CORNERS}
    first = corner_table("share of the previous sample (%)", [
        (f"pair {pair.upper()}", {corner: significant(memory[corner][f"memory_{pair}_pct"]) for corner in CORNERS})
        for pair in ("a", "b")])
    seeds = seed_figures(run)
    lines = ["| figure | unit | least | greatest | seed of the largest size |", "|---|---|---|---|---|"]
    for name, unit, text in SEEDS:
        values = {seed: figures[name] for seed, figures in seeds.items()}
        largest = max(values, key=lambda seed: abs(values[seed]))
        lines.append(f"| {text} | {unit} | {significant(min(values.values()))} | {significant(max(values.values()))} "
                     f"| {largest} |")
    return first, "\n".join(lines), len(seeds)


# curves
def corner_vdd(name):
    limits = tomllib.load(open(ROOT / "signoff" / "trackhold.limits.toml", "rb"))
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner["vdd"]
    raise MeasureError(f"no corner {name}")


def output_spectrum(path, vdd, discard=16, keep=128, read=READ):
    record = read_record(path, ["v(outp)", "v(outn)", "v(clk)"])
    _, _, reads, _, spacing = sample_reads(record.time, record["v(clk)"], vdd / 2, discard, keep, read)
    samples = value_at(record.time, record["v(outp)"] - record["v(outn)"], reads)
    spectrum = np.abs(np.fft.rfft(samples))[1:]
    frequency = np.arange(1, keep // 2 + 1) / (keep * spacing)
    return frequency, 20 * np.log10(np.maximum(spectrum, 1e-15) / spectrum.max())


def plot_spectra(pyplot, run, target):
    sfdr = run.corners("sfdr")
    worst = min(CORNERS[1:], key=sfdr.get)
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, corner in zip(axes, ["tt", worst]):
        frequency, level = output_spectrum(run.bench_folder("sfdr", corner) / "sfdr.dat", corner_vdd(corner))
        axis.stem(frequency / 1e6, level, bottom=-120, markerfmt=" ", basefmt=" ")
        axis.set_title(f"{corner}, SFDR {sfdr[corner]:.1f} dB")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output (dBc)")
    figure.tight_layout()
    figure.savefig(target / "spectrum.png", dpi=80)
    return worst


def plot_sfdr_corners(pyplot, run, target):
    figure, axis = pyplot.subplots(figsize=(5, 3))
    positions = np.arange(len(CORNERS))
    sfdr, model = run.corners("sfdr"), run.corners("model_sfdr_min")
    axis.plot(positions, [sfdr[corner] for corner in CORNERS], "o", label="transistors")
    axis.plot(positions, [model[corner] for corner in CORNERS], "x", label="model")
    axis.axhline(60, color="red", linewidth=1, label="60 dB, every corner")
    axis.axhline(64, color="orange", linewidth=1, linestyle="--", label="64 dB, tt")
    axis.set_xticks(positions, CORNERS, rotation=20)
    axis.set_ylabel("SFDR (dB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / "sfdr_corners.png", dpi=80)


def plot_wake(pyplot, run, target):
    corner = "tt"
    vdd = corner_vdd(corner)
    record = read_record(run.bench_folder("wake", corner) / "wake_early.dat",
                         ["v(outp)", "v(outn)", "v(en)", "v(ready)", "v(xdut.clamp)"])
    shown = record.time <= 600e-9
    time = record.time[shown] * 1e9
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, (record["v(outp)"] - record["v(outn)"])[shown] * 1e3, linewidth=0.8)
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.grid(alpha=0.3)
    for name, offset in (("v(en)", 0), ("v(xdut.clamp)", 1.2), ("v(ready)", 2.4)):
        lower.plot(time, record[name][shown] / vdd + offset, linewidth=0.8)
    lower.set_yticks([0.5, 1.7, 2.9], ["EN", "CLAMP", "READY"])
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target / "wake.png", dpi=80)


TIMING_COLUMNS = ["v(clk)", "v(xdut.xcore.pha)", "v(xdut.xcore.phb)", "v(xdut.sela)", "v(xdut.selb)", "v(outp)",
                  "v(outn)"]


def timing_window(path, vdd, half_periods=TIMING_HALF_PERIODS):
    """The last whole half periods of the record, with their edges and read instants."""
    record = read_record(path, TIMING_COLUMNS)
    edges = crossings(record.time, record["v(clk)"], vdd / 2)
    if edges.size < half_periods + 2:
        raise MeasureError(f"{path}: {edges.size} clock edges, {half_periods + 2} needed")
    shown = edges[-half_periods - 2:]
    return record, shown, shown[1:] - READ


def plot_timing(pyplot, run, target):
    corner = "tt"
    vdd = corner_vdd(corner)
    valid = run.printed("input_charge", corner, ["valid_ns"])["valid_ns"] * 1e-9
    record, edges, reads = timing_window(run.bench_folder("input_charge", corner) / "input_charge.dat", vdd)
    begin, end = edges[0] - 2e-9, edges[-1] + 1e-9
    shown = (record.time >= begin) & (record.time <= end)
    time = record.time[shown] * 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                             gridspec_kw={"height_ratios": [1, 1.4]})
    upper.plot(time, (record["v(outp)"] - record["v(outn)"])[shown] * 1e3, linewidth=0.8, color="black")
    for edge, following in zip(edges[:-1], edges[1:]):
        upper.axvspan((edge + valid) * 1e9, (following - READ) * 1e9, color="green", alpha=0.15, linewidth=0)
    for axis in (upper, lower):
        for instant in reads:
            axis.axvline(instant * 1e9, color="red", linewidth=0.7, linestyle="--")
        axis.grid(alpha=0.3)
    upper.set_ylabel("OUTP - OUTN (mV)")

    traces = [("v(clk)", "CLK"), ("v(xdut.xcore.pha)", "PHA"), ("v(xdut.xcore.phb)", "PHB"),
              ("v(xdut.sela)", "SELA"), ("v(xdut.selb)", "SELB")]
    for position, (name, label) in enumerate(reversed(traces)):
        lower.plot(time, record[name][shown] / vdd * 0.8 + 1.2 * position, linewidth=0.8)
    lower.set_yticks([1.2 * position + 0.4 for position in range(len(traces))], [label for _, label in reversed(traces)])
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target / "timing.png", dpi=80)
    return valid


def read_list_tables(text):
    """Every list-table of an RST text as rows of cells."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.strip().startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and re.match(r"^\s+\* - ", line):
            rows.append([line.split("* - ", 1)[1].strip()])
        elif rows is not None and re.match(r"^\s+- ", line) and rows:
            rows[-1].append(line.split("- ", 1)[1].strip())
        elif rows is not None and line.strip() and not line.strip().startswith(":") and not line.startswith(" "):
            rows = None
    return tables


def record_text(path, what):
    """The text of a record of `make sweeps` or `make crossings`, and its run as commit (date)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"run once on (\d{4}-\d{2}-\d{2}).*?on commit (\w+)", text, re.DOTALL)
    if not match:
        raise MeasureError(f"{path} does not say on which commit and date the {what} ran")
    return text, f"{match.group(2)} ({match.group(1)})"


def sweep_record(path):
    """The sweeps record's SFDR against input frequency and on-resistance against input level, and its run."""
    text, name = record_text(path, "sweeps")
    curves = {}
    for table in read_list_tables(text):
        if not table or table[0][1:] != CORNERS:
            continue
        try:
            curves[table[0][0]] = (np.array([float(row[0]) for row in table[1:]]),
                                   {corner: np.array([float(row[1 + index]) for row in table[1:]])
                                    for index, corner in enumerate(CORNERS)})
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: the table {table[0][0]!r} has a cell that is not a number") from None
    for heading in ("Input (MHz)", "Input (V)"):
        if heading not in curves:
            raise MeasureError(f"{path} has no table headed {heading!r} with the five corners")
    return curves, name


def crossing_record(path, signoff):
    """The crossings record's lowest SFDR at the processes of the sign-off corners (signoff, from signoff_rc),
    where it was met, with the resistors and capacitors where they are not those of the sign-off corners, and the
    record's run."""
    text, name = record_text(path, "crossings")
    tables = [table for table in read_list_tables(text) if table and table[0][:6] == CROSSING_COLUMNS]
    if len(tables) != 1:
        raise MeasureError(f"{path} has not one table headed {', '.join(CROSSING_COLUMNS)}")
    found = []
    for row in tables[0][1:]:
        if len(row) < len(CROSSING_COLUMNS):
            raise MeasureError(f"{path}: the crossing {row[0]!r} has too few cells")
        if row[1] not in signoff:
            continue
        try:
            vdd, temp, value = float(row[2]), float(row[3]), float(row[5])
        except ValueError:
            raise MeasureError(f"{path}: the crossing {row[0]!r} has a cell that is not a number") from None
        where = f"{row[1]}, {vdd:g} V, {temp:g} C" + ("" if row[4] == signoff[row[1]] else f", {row[4]} R and C")
        found.append((value, where))
    if not found:
        raise MeasureError(f"{path} has no crossing at {', '.join(signoff)}")
    value, where = min(found)
    return value, where, name


def plot_per_corner(pyplot, curve, labels, target):
    abscissa, figures = curve
    xlabel, ylabel, name = labels
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for corner in CORNERS:
        axis.plot(abscissa, figures[corner], "o-", markersize=3, label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / name, dpi=80)


# documents
def marks(name):
    return f"<!-- {name} begin: written by {GENERATOR} -->", f"<!-- {name} end -->"


def write_blocks(path, blocks):
    page = Path(path).read_text()
    for name, text in blocks.items():
        begin, end = marks(name)
        if page.count(begin) != 1 or page.count(end) != 1 or page.index(begin) > page.index(end):
            raise MeasureError(f"{path}: the markers of {name} are missing or out of order")
        head, rest = page.split(begin)
        _, tail = rest.split(end)
        page = head + begin + "\n" + text + "\n" + end + tail
    Path(path).write_text(page)


def signed(text, run_name):
    return f"{text}\n\nWritten by {GENERATOR} from {run_name}."


def curves_text(run_name, worst, valid, sweeps_name):
    curve = f"from {run_name}"
    return "\n\n".join([
        f"Output spectrum at tt and at {worst}, the other corner with the lowest SFDR, 128 samples without a window, "
        f"{curve}:", "![output spectrum](datasheet/spectrum.png)",
        f"SFDR against corner, transistors and model, {curve}:", "![SFDR against corner](datasheet/sfdr_corners.png)",
        f"Wake-up at tt with a 0.3 V differential DC input, EN 5 ns before a rising CLK edge, {curve}:",
        "![wake-up](datasheet/wake.png)",
        f"SFDR against input frequency from the model at each corner, 0.6 Vpp differential, 4096 samples at "
        f"40 MS/s, from the Model sweeps record of {sweeps_name}:", "![SFDR against input frequency](datasheet/sfdr_frequency.png)",
        f"On-resistance of one tracking switch against its input level, 1 mV across it, from the on-resistance deck "
        f"of the Model sweeps record of {sweeps_name}:", "![on-resistance](datasheet/on_resistance.png)",
    ])


def timing_caption(run_name, valid):
    return (f"Timing at tt with full scale at 19.0625 MHz, from {run_name}. The dashed lines are the read instants, "
            f"0.5 ns before each edge, and the shaded spans are where the output is within 1 mV of its read value, "
            f"from {significant(valid * 1e9)} ns after the edge:\n\n![timing](datasheet/timing.png)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "trackhold"))
    parser.add_argument("--run-name", required=True, help="the run as the documents name it, e.g. its commit and date")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--curves", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--sweeps", default=str(ROOT / "doc" / "sweeps.rst"), help="the Model sweeps record")
    parser.add_argument("--crossings", default=str(ROOT / "doc" / "crossings.rst"), help="the crossings record")
    args = parser.parse_args(argv)

    try:
        run = Run(args.run)
        rows, goals = read_configuration(ROOT / "signoff" / "trackhold.toml")
        crossing = crossing_record(args.crossings, signoff_rc(ROOT / "signoff" / "trackhold.toml"))
        curves, sweeps_name = sweep_record(args.sweeps)
        memory, seeds, count = mismatch_tables(run)
        sheet = {
            "key": signed(key_table(run, crossing), f"{args.run_name}, and the SFDR at {crossing[1]} from the "
                          f"crossings record, make crossings on {crossing[2]}"),
            "timing": signed(timing_table(run), args.run_name),
            "input": signed(charge_table(run), args.run_name),
            "results": signed(results_tables(run, rows, goals), args.run_name),
            "model": signed(model_table(run), args.run_name),
            "power": signed(power_table(run), args.run_name),
            "noise": signed(noise_table(run), args.run_name),
            "memory": signed(memory, args.run_name),
            "seeds": signed(seeds, f"{args.run_name}, {count} mismatch seeds at {SEEDS_CORNER}"),
        }
        readme = {"results": signed(summary_table(run, rows, goals), args.run_name)}

        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        target = Path(args.curves)
        target.mkdir(parents=True, exist_ok=True)
        worst = plot_spectra(pyplot, run, target)
        plot_sfdr_corners(pyplot, run, target)
        plot_wake(pyplot, run, target)
        valid = plot_timing(pyplot, run, target)
        plot_per_corner(pyplot, curves["Input (MHz)"], ("input frequency (MHz)", "SFDR (dB)", "sfdr_frequency.png"),
                        target)
        plot_per_corner(pyplot, curves["Input (V)"], ("input (V)", "on-resistance (ohm)", "on_resistance.png"), target)
        sheet["curves"] = curves_text(args.run_name, worst, valid, sweeps_name)
        sheet["timing_curve"] = timing_caption(args.run_name, valid)

        write_blocks(args.datasheet, sheet)
        write_blocks(args.readme, readme)
    except (MeasureError, OSError, KeyError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws the datasheet's curves and writes its table of results from one `signoff run` of
signoff/trackhold.toml.

usage: python3 doc/datasheet.py [RUN_FOLDER] [--commit COMMIT] [--date DATE]

RUN_FOLDER is the run's folder, build/signoff/trackhold unless given; the curves against input
frequency and input level come from what `make sweeps` wrote in build/sweeps. The curves go to
doc/datasheet/, and the table replaces the lines between the two table markers of doc/datasheet.md.
"""
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spice import printed_values  # noqa: E402
from measure.sweep import CYCLES  # noqa: E402
from measure.waveform import MeasureError, read_record, sample_reads, value_at  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62"]
LEVELS_MV = [100, 200, 300, 400, 500, 600, 700]
RATE = 40e6
LONG_KEEP = 4096
BEGIN = "<!-- table begin: written by doc/datasheet.py -->"
END = "<!-- table end -->"

# where each bench's figure comes from
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed",
}
TRANSISTORS = "extracted core"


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
        except ValueError:
            raise MeasureError(f"{path}: {row['row']} at {row['where']} is not a number: {row['value']!r}") from None
    return values


def read_rows(configuration):
    """Every [[spec]] row of the configuration and of the file that it includes, in order."""
    data = tomllib.load(open(configuration, "rb"))
    rows = []
    if "include" in data:
        rows += tomllib.load(open(ROOT / data["include"], "rb")).get("spec", [])
    return rows + data.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"{low:g} min"
    elif high is not None:
        text = f"{high:g} max"
    else:
        text = "none"
    return text + (", stretch" if row.get("stretch") else "")


def meets(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def table(rows, values, run):
    lines = ["| row | unit | limit | " + " | ".join(CORNERS) + " | from | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name, {})
        cells = []
        for corner in CORNERS:
            if corner in found:
                cells.append(f"{found[corner]:.4g}")
            elif row.get("samples") and corner in row.get("corners", CORNERS):
                samples = [value for where, value in found.items() if where.startswith(corner + " sample")]
                if samples:
                    worst = max(samples) if row.get("max") is not None else min(samples)
                    cells.append(f"{worst:.4g} (worst of {len(samples)})")
                else:
                    cells.append("")
            else:
                cells.append("")
        measured = [value for value in found.values()]
        if not measured:
            status = "not measured"
        elif row.get("stretch") or (row.get("min") is None and row.get("max") is None):
            status = "printed"
        elif all(meets(row, value) for value in measured):
            status = "met"
        else:
            status = "missed" + (", out of reach after three attempts" if row.get("out_of_reach") else "")
        lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {SOURCES.get(bench, TRANSISTORS)} | {status} |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


def write_table(datasheet, text):
    page = Path(datasheet).read_text()
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise MeasureError(f"{datasheet}: the table markers are missing or out of order")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    Path(datasheet).write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


def corner_vdd(name):
    limits = tomllib.load(open(ROOT / "signoff" / "trackhold.limits.toml", "rb"))
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner["vdd"]
    raise MeasureError(f"no corner {name}")


def output_spectrum(path, vdd, discard=16, keep=128, read=0.5e-9):
    record = read_record(path, ["v(outp)", "v(outn)", "v(clk)"])
    _, _, reads, _, spacing = sample_reads(record.time, record["v(clk)"], vdd / 2, discard, keep, read)
    samples = value_at(record.time, record["v(outp)"] - record["v(outn)"], reads)
    spectrum = np.abs(np.fft.rfft(samples))[1:]
    frequency = np.arange(1, keep // 2 + 1) / (keep * spacing)
    return frequency, 20 * np.log10(np.maximum(spectrum, 1e-15) / spectrum.max())


def plot_spectra(pyplot, folder, values, target):
    worst = min(CORNERS, key=lambda corner: values["sfdr"][corner])
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, corner in zip(axes, ["tt", worst]):
        frequency, level = output_spectrum(Path(folder) / "spec" / "sfdr" / corner / "sfdr.dat", corner_vdd(corner))
        axis.stem(frequency / 1e6, level, bottom=-120, markerfmt=" ", basefmt=" ")
        axis.set_title(f"{corner}, SFDR {values['sfdr'][corner]:.1f} dB")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output (dBc)")
    figure.tight_layout()
    figure.savefig(target / "spectrum.png", dpi=80)


def plot_sfdr_corners(pyplot, values, target):
    figure, axis = pyplot.subplots(figsize=(5, 3))
    positions = np.arange(len(CORNERS))
    axis.plot(positions, [values["sfdr"][corner] for corner in CORNERS], "o", label="extracted core")
    if "model_sfdr_min" in values:
        model = values["model_sfdr_min"]
        shown = [corner for corner in CORNERS if corner in model]
        axis.plot([CORNERS.index(corner) for corner in shown], [model[corner] for corner in shown], "x",
                  label="model")
    axis.axhline(60, color="red", linewidth=1, label="60 dB, every corner")
    axis.axhline(64, color="orange", linewidth=1, linestyle="--", label="64 dB, tt")
    axis.set_xticks(positions, CORNERS, rotation=20)
    axis.set_ylabel("SFDR (dB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / "sfdr_corners.png", dpi=80)


def plot_wake(pyplot, folder, target):
    corner = "tt"
    vdd = corner_vdd(corner)
    record = read_record(Path(folder) / "spec" / "wake" / corner / "wake_early.dat",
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
    upper.set_title("wake-up at tt, 0.3 V differential DC input, EN 5 ns before a rising CLK edge")
    upper.title.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(target / "wake.png", dpi=80)


def sweep_figures(sweeps, bench, log, names):
    """The figures that make sweeps printed for one bench, at every corner."""
    figures = {}
    for corner in CORNERS:
        path = Path(sweeps) / bench / corner / "spec" / bench / corner / log
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror} (run make sweeps first)") from None
        figures[corner] = printed_values(text, names)
    return figures


def plot_per_corner(pyplot, abscissa, figures, names, labels, target):
    xlabel, ylabel, title, name = labels
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for corner in CORNERS:
        axis.plot(abscissa, [figures[corner][key] for key in names], "o-", markersize=3, label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / name, dpi=80)
    return axis


def plot_sfdr_frequency(pyplot, sweeps, target):
    names = [f"sfdr_{count}_cycles_db" for count in CYCLES]
    figures = sweep_figures(sweeps, "sweep", "command.log", names)
    labels = ("input frequency (MHz)", "SFDR (dB)", "model, 0.6 Vpp differential, 4096 samples at 40 MS/s",
              "sfdr_frequency.png")
    plot_per_corner(pyplot, np.array(CYCLES) * RATE / LONG_KEEP / 1e6, figures, names, labels, target)


def plot_on_resistance(pyplot, sweeps, target):
    names = [f"ron_ohm_{level}" for level in LEVELS_MV]
    figures = sweep_figures(sweeps, "ron_sweep", "run.log", names)
    labels = ("input (V)", "on-resistance (ohm)", "one tracking switch, 1 mV across it", "on_resistance.png")
    plot_per_corner(pyplot, np.array(LEVELS_MV) / 1e3, figures, names, labels, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "trackhold"))
    parser.add_argument("--run-name", required=True, help="the run named under the table, e.g. the commit and date")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--curves", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--sweeps", default=str(ROOT / "build" / "sweeps"), help="the folder that make sweeps wrote")
    args = parser.parse_args(argv)

    try:
        report = json.load(open(Path(args.run) / "report.json"))
        if report.get("name") != "trackhold":
            raise MeasureError(f"{args.run} is not a run of signoff/trackhold.toml")
        values = read_values(args.run)
        if set(CORNERS) - set(values.get("sfdr", {})):
            raise MeasureError("the run has no sfdr figure at every corner")
        write_table(args.datasheet, table(read_rows(ROOT / "signoff" / "trackhold.toml"), values, args.run_name))

        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        target = Path(args.curves)
        target.mkdir(parents=True, exist_ok=True)
        plot_spectra(pyplot, args.run, values, target)
        plot_sfdr_corners(pyplot, values, target)
        plot_wake(pyplot, args.run, target)
        plot_sfdr_frequency(pyplot, args.sweeps, target)
        plot_on_resistance(pyplot, args.sweeps, target)
    except (MeasureError, OSError, KeyError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

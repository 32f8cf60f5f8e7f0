"""Writes the table of doc/crossings.rst from what `make crossings` printed.

usage: python3 crossings/table.py CROSSINGS_LOG [crossings/crossings.toml]
"""
import re
import sys
import tomllib

COLUMNS = [
    ("SFDR (dB)", "sfdr", "sfdr_db"),
    ("HD3 (dBc)", "sfdr", "hd3_dbc"),
    ("Image (dBc)", "sfdr", "image_dbc"),
    ("Held HD3 (dBc)", "sfdr", "held_hd3_dbc"),
    ("Switch bench held HD3 (dBc)", "switch", "held_hd3_dbc"),
    ("Mux HD3, full scale / 1.1 (dBc)", "mux", ("hd3_dbc", "hd3_over_dbc")),
    ("Mux gain", "mux", "gain_a"),
    ("Driver skew (ps)", "edge_driver", "skew_ps"),
    ("Driver gap max (ns)", "edge_driver", "gap_max_ns"),
    ("Driver delay A (ns)", "edge_driver", "delay_a_ns"),
]

LINE = re.compile(r"^(\w+) (\w+):(.*)$")


def read_log(path):
    figures = {}
    for line in open(path):
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        if rest.strip() == "FAILED":
            figures[bench, corner] = None
            continue
        values = {}
        for item in rest.split():
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise SystemExit(f"{path}: unreadable figure {item!r} for {bench} at {corner}")
        figures[bench, corner] = values
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def cell(figures, bench, corner, name):
    values = figures.get((bench, corner))
    if values is None:
        return "failed" if (bench, corner) in figures else "not run"
    names = name if isinstance(name, tuple) else (name,)
    if any(n not in values for n in names):
        return "missing"
    digits = 3 if names[0].endswith("_ns") or names[0] == "gain_a" else 1
    return " / ".join(f"{values[n]:.{digits}f}" for n in names)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    figures = read_log(argv[1])
    config = tomllib.load(open(argv[2] if len(argv) == 3 else "crossings/crossings.toml", "rb"))
    head = ["Corner", "Process", "VDD (V)", "Temp (C)", "R, C"] + [title for title, _, _ in COLUMNS]
    print(".. list-table::\n   :header-rows: 1\n")
    # one row per corner
    rows = [head]
    for corner in config["corner"]:
        name = corner["name"]
        rows.append([name, corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), corner.get("res", "typical")]
                    + [cell(figures, bench, name, figure) for _, bench, figure in COLUMNS])
    for row in rows:
        print("   * - " + row[0])
        for entry in row[1:]:
            print("     - " + entry)


if __name__ == "__main__":
    main(sys.argv)

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from synthetic import clock_edges, clock_points, grid, write_record

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = datasheet.CORNERS
HEADER = "row,where,value,unit,netlist\n"
EXTRACTED = "* The cells of bench {bench}\n* core, extracted by the project\n.subckt core a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* mux\n.subckt mux a b\n.ends\n"

# figures of a whole run, one value per corner in the order of CORNERS
ROWS = {
    "sfdr": [73.2, 69.1, 67.3, 68.8, 72.0],
    "sfdr_typical": [73.2],
    "model_sfdr": [72.3],
    "model_sfdr_min": [72.3, 69.0, 67.4, 69.3, 75.3],
    "aperture": [0.69, 1.05, 0.99, 0.53, 0.77],
    "feedthrough": [-78.6, -69.9, -65.8, -85.1, -63.2],
    "mux_gain_a": [0.379, 0.397, 0.380, 0.363, 0.357],
    "mux_gain_b": [0.379, 0.397, 0.380, 0.363, 0.356],
    "driver_skew": [2.6, 4.6, 7.2, -6.1, 0.9],
    "driver_gap": [0.84, 1.47, 1.20, 0.57, 0.86],
    "driver_gap_max": [0.87, 1.52, 1.25, 0.60, 0.89],
    "wake_settle": [273.5, 273.6, 273.7, 273.8, 273.9],
    "wake_ready": [75.7, 75.8, 75.8, 75.6, 75.7],
    "power": [1.719],
    "logic_bench": [0.0],
}
# the resistors and capacitors of the sign-off corners' processes, and the crossings record's lowest SFDR at
# them, where, and its run
SIGNOFF_RC = {"tt": "typical", "ss": "high", "ff": "low"}
CROSSING = (58.64, "ss, 1.98 V, -40 C", "abc1234 (2026-12-24)")
SINGLE = {"sleep_current": ("ff_hot", 0.007225)}
NOISE = {"output_uv": 152.8, "input_uv": 408.5, "tails_uv": 125.1, "loads_uv": 66.2, "degeneration_uv": 40.1,
         "hold_uv": 31.2, "mux_pair_uv": 24.5, "switches_uv": 11.6}
POWER = {"power_mw": 1.8 * (0.945 + 0.01), "idd_ma": 0.945, "ibias_ua": 10.0, "core_ua": 110.0, "mux_ua": 669.0,
         "bias_ua": 164.5, "controller_ua": 1.5, "rest_ua": 0.0}
CHARGE = {"sampling_cap_ff": 1143.0, "static_cap_ff": 119.7, "input_cap_ff": 2402.0, "cm_kick_mid_fc": 39.2,
          "cm_kick_full_fc": 39.2, "dm_kick_full_fc": -1.86, "net_charge_fc": -0.5, "valid_ns": 20.6}


def write_log(folder, name, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))


def synthetic_run(path, rows=ROWS, seeds=None, items=None, charge=None, memory=None, power=POWER):
    (path / "spec").mkdir(parents=True)
    lines = []
    for row, values in rows.items():
        lines += [f"{row},{corner},{value},,schematic\n" for corner, value in zip(CORNERS, values)]
    lines += [f"{row},{where},{value},,schematic\n" for row, (where, value) in SINGLE.items()]
    seeds = seeds or {number: {"offset_a_mv": -1.0 * number, "offset_b_mv": 0.5 * number, "fs2_dbc": -50.0 + number,
                               "image_dbc": -60.0 + number / 10, "skew_ps": 2.0 * number,
                               "gain_mismatch_pct": 0.01 * number} for number in range(1, 4)}
    for number, figures in seeds.items():
        lines.append(f"image,ss_cold sample {number},{figures['image_dbc']},dBc,schematic\n")
        write_log(path / "spec" / "image" / f"ss_cold_sample_{number}", "command.log", figures)
    (path / "spec" / "values.csv").write_text(HEADER + "".join(lines))

    items = items if items is not None else [{"name": row, "status": "pass"} for row in [*rows, *SINGLE, "image"]]
    report = {"name": "trackhold", "verdict": "OPEN", "figures": {"model_error_db": 0.9},
              "checks": {"spec": {"items": items}, "goals": {"items": [{"name": "model_error_db", "status": "pass"}]}}}
    (path / "report.json").write_text(json.dumps(report))

    write_log(path / "spec" / "input_charge" / "tt", "post.log", charge or CHARGE)
    for corner in CORNERS:
        write_log(path / "spec" / "sfdr" / corner, "post.log",
                  (memory or {}).get(corner, {"memory_a_pct": 0.15, "memory_b_pct": 0.16}))
    write_log(path / "spec" / "noise" / "tt", "post.log", NOISE)
    write_log(path / "spec" / "power" / "tt", "post.log", power)
    for bench in ("sfdr", "feedthrough", "power", "image", "input_charge", "noise"):
        (path / "spec" / bench / "tt").mkdir(parents=True, exist_ok=True)
        (path / "spec" / bench / "tt" / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    return datasheet.Run(path)


def test_three_significant_figures():
    assert datasheet.significant(73.2345) == "73.2"
    assert datasheet.significant(1142.9) == "1140"
    assert datasheet.significant(0.0072253) == "0.00723"
    assert datasheet.significant(-0.05) == "-0.0500"
    assert datasheet.significant(99.96) == "100"
    assert datasheet.significant(0.0) == "0"
    assert datasheet.significant(1.29e-6) == "1.29e-06"


def image_row(samples=3):
    return {"name": "image", "figure": "image.image_dbc", "max": -50, "unit": "dBc", "corners": ["ss_cold"],
            "samples": samples}


@pytest.mark.parametrize("order", [{1: -61.0, 2: -50.5, 3: -70.0}, {1: -70.0, 2: -61.0, 3: -50.5}])
def test_worst_sample_of_a_max_row_in_either_order(tmp_path, order):
    seeds = {number: {"offset_a_mv": 1.0, "offset_b_mv": 2.0, "fs2_dbc": -40.0, "image_dbc": value, "skew_ps": 1.0,
                      "gain_mismatch_pct": 0.1} for number, value in order.items()}
    run = synthetic_run(tmp_path, seeds=seeds)
    text = datasheet.results_tables(run, [image_row()], [])
    assert "-50.5 (worst of 3)" in text
    assert "| extracted, through the model | met |" in text


def test_status_comes_from_the_report(tmp_path):
    items = [{"name": "sfdr", "status": "fail"}, {"name": "driver_gap_max", "status": "fail"}]
    run = synthetic_run(tmp_path, items=items)
    rows = [{"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60, "unit": "dB"},
            {"name": "driver_gap_max", "figure": "sfdr.gap_max_ns", "max": 0.3, "unit": "ns",
             "out_of_reach": ["a", "b", "c"]}]
    text = datasheet.results_tables(run, rows, [])
    assert "| 73.2 | 69.1 | 67.3 | 68.8 | 72.0 | extracted | missed |" in text
    assert "| missed, out of reach after three attempts |" in text


def test_a_row_the_report_does_not_judge_fails(tmp_path):
    run = synthetic_run(tmp_path, items=[])
    with pytest.raises(MeasureError, match="judges no row sfdr"):
        datasheet.results_tables(run, [{"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60}], [])


def test_groups_in_order_and_model_rows_say_model(tmp_path):
    run = synthetic_run(tmp_path)
    rows = [{"name": "model_sfdr", "figure": "model.sfdr_db", "unit": "dB", "stretch": True},
            {"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60, "unit": "dB"}]
    goals = [{"figure": "model_error_db", "max": 3}]
    text = datasheet.results_tables(run, rows, goals)
    assert text.index("Circuit:") < text.index("| sfdr |") < text.index("Model:") < text.index("| model_sfdr |")
    assert "| model | printed |" in text
    assert "| model_error_db | dB | 3 max | 0.900 |" in text and "model against extracted | met |" in text


def test_a_goal_at_a_corner_stands_in_its_column(tmp_path):
    run = synthetic_run(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    report["figures"]["model_error_ff_hot_1v62_db"] = 3.3
    report["checks"]["goals"]["items"].append({"name": "model_error_ff_hot_1v62_db", "status": "fail"})
    (tmp_path / "report.json").write_text(json.dumps(report))
    run = datasheet.Run(tmp_path)
    text = datasheet.results_tables(run, [{"name": "model_sfdr", "figure": "model.sfdr_db", "stretch": True}],
                                    [{"figure": "model_error_ff_hot_1v62_db", "max": 3}])
    assert "| model_error_ff_hot_1v62_db | dB | 3 max |  |  |  |  | 3.30 | model against extracted | missed |" in text


def test_schematic_core_is_named_so(tmp_path):
    run = synthetic_run(tmp_path)
    (tmp_path / "spec" / "sfdr" / "tt" / "cells.spice").write_text(SCHEMATIC.format(bench="sfdr"))
    text = datasheet.results_tables(run, [{"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60}], [])
    assert "| schematic | met |" in text


def test_summary_gives_the_worst_corner_of_the_specification_rows(tmp_path):
    run = synthetic_run(tmp_path)
    rows = [{"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60, "unit": "dB", "locked": True},
            {"name": "feedthrough", "figure": "feedthrough.feedthrough_db", "max": -45, "unit": "dB", "locked": True},
            {"name": "driver_skew", "figure": "sfdr.skew_ps", "unit": "ps"},
            {"name": "logic_bench", "figure": "logic.failures", "max": 0, "locked": True},
            dict(image_row(), locked=True)]
    goals = [{"figure": "model_error_db", "max": 3, "locked": True}, {"figure": "model_error_ss_hot_db", "max": 3}]
    text = datasheet.summary_table(run, rows, goals)
    assert "| sfdr | 60 dB min | 67.3 to 73.2 dB over 5 corners |" in text
    assert "-63.2 to -85.1" not in text and "-85.1 to -63.2 dB over 5 corners" in text
    assert "driver_skew" not in text
    assert "| logic_bench | 0 max | 0 | RTL | met |" in text
    assert "| model_error_db | 3 dB max | 0.900 dB (tt) |" in text
    assert text.endswith("The run ended with SIGNOFF OPEN.")
    assert "model_error_ss_hot_db" not in text
    assert "| image | -50 dBc max | -59.7 dBc (worst of 3 seeds, ss_cold) | extracted, through the model |" in text


@pytest.mark.parametrize("model, said", [
    ([72.3, 69.0, 67.4, 69.3, 75.3], "ff_hot_1v62 (+3.30 dB)"),
    ([72.3, 65.0, 67.4, 69.3, 72.0], "ss_cold (-4.10 dB)"),
    ([76.5, 69.0, 67.4, 69.3, 75.3], "tt (+3.30 dB) and ff_hot_1v62 (+3.30 dB)"),
])
def test_model_corners_more_than_3_db_apart_are_named(tmp_path, model, said):
    run = synthetic_run(tmp_path, rows=dict(ROWS, model_sfdr_min=model))
    text = datasheet.model_table(run)
    assert f"more than 3 dB apart at {said}." in text
    assert text.count("more than 3 dB") == 1


def test_model_within_3_db_everywhere(tmp_path):
    run = synthetic_run(tmp_path, rows=dict(ROWS, model_sfdr_min=[72.3, 69.0, 67.4, 69.3, 72.9]))
    text = datasheet.model_table(run)
    assert "| ff_hot_1v62 | 72.0 | 72.9 | 0.900 |" in text
    assert "within 3 dB of the transistors at every corner" in text


def test_power_by_block_adds_up(tmp_path):
    run = synthetic_run(tmp_path)
    text = datasheet.power_table(run)
    assert "| mux | mux and its tails | 669 | 1.20 |" in text
    assert "| IBIAS pin | reference current at the VDD level | 10.0 | 0.0180 |" in text
    assert "| total | | 955 | 1.72 |" in text


def test_power_blocks_that_do_not_add_up_fail(tmp_path):
    run = synthetic_run(tmp_path, power=dict(POWER, mux_ua=334.5))
    with pytest.raises(MeasureError, match="add up"):
        datasheet.power_table(run)


def test_power_log_missing_a_block_fails(tmp_path):
    run = synthetic_run(tmp_path, power={key: value for key, value in POWER.items() if key != "rest_ua"})
    with pytest.raises(MeasureError, match="rest_ua"):
        datasheet.power_table(run)


def test_garbled_log_fails(tmp_path):
    run = synthetic_run(tmp_path)
    (tmp_path / "spec" / "power" / "tt" / "post.log").write_text("power_mw = lots\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.power_table(run)


def test_corner_figures_stay_in_their_columns(tmp_path):
    run = synthetic_run(tmp_path, charge=dict(CHARGE, input_cap_ff=2346.0, valid_ns=21.5))
    assert "| total for a slow input, both pairs and the static part (fF) | 2350 |" in datasheet.charge_table(run)
    assert "| output within 1 mV of its read value, after the edge (ns) | 21.5 |  |  |  |  |" in datasheet.timing_table(run)
    assert "| 0.840 to 0.870 | 1.47 to 1.52 |" in datasheet.timing_table(run)
    assert "2.35 pF per side" in datasheet.key_table(run, CROSSING)


def test_input_charge_without_its_log_fails(tmp_path):
    run = synthetic_run(tmp_path)
    (tmp_path / "spec" / "input_charge" / "tt" / "post.log").unlink()
    with pytest.raises(MeasureError, match="input_charge"):
        datasheet.charge_table(run)


@pytest.mark.parametrize("first, last", [(-8.5, 7.6), (7.6, -8.5)])
def test_seed_table_finds_the_largest_in_either_order(tmp_path, first, last):
    seeds = {number: {"offset_a_mv": value, "offset_b_mv": 1.0, "fs2_dbc": -30.0 - number, "image_dbc": -55.0,
                      "skew_ps": 1.0, "gain_mismatch_pct": 0.1}
             for number, value in ((1, first), (2, 0.5), (3, last))}
    memory = {corner: {"memory_a_pct": 0.1 * index, "memory_b_pct": -0.2} for index, corner in enumerate(CORNERS)}
    run = synthetic_run(tmp_path, seeds=seeds, memory=memory)
    pairs, table, count = datasheet.mismatch_tables(run)
    assert count == 3
    assert "| pair A | 0 | 0.100 | 0.200 | 0.300 | 0.400 |" in pairs
    assert "| pair B | -0.200 |" in pairs
    worst = 1 if first == -8.5 else 3
    assert f"| output offset, pair A | mV | -8.50 | 7.60 | {worst} |" in table
    assert f"| offset difference, B less A | mV | -6.60 | 9.50 | {worst} |" in table
    assert "| tone at fs/2 | dBc | -33.0 | -31.0 | 3 |" in table


def test_key_sfdr_is_without_mismatch_with_the_fs2_tone(tmp_path):
    run = synthetic_run(tmp_path)
    text = datasheet.key_table(run, CROSSING)
    row = next(line for line in text.splitlines() if line.startswith("| SFDR"))
    assert "without mismatch" in row
    assert "73.2 dB typical, 67.3 dB worst of the five sign-off corners (ss_hot), 58.6 dB at ss, 1.98 V, -40 C," in row
    assert "fs/2 tone before trim of -49.0 to -47.0 dBc over 3 mismatch seeds" in row
    assert "| input capacitance | 2.40 pF per side |" in text


def test_key_worst_corner_in_the_other_order(tmp_path):
    run = synthetic_run(tmp_path, rows=dict(ROWS, sfdr=[66.0, 69.1, 67.3, 68.8, 72.0]))
    assert "66.0 dB typical, 66.0 dB worst of the five sign-off corners (tt)" in datasheet.key_table(run, CROSSING)


def test_run_without_report_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json"):
        datasheet.Run(tmp_path)


def test_run_of_another_configuration_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"name": "core"}))
    with pytest.raises(MeasureError, match="not a run of"):
        datasheet.Run(tmp_path)


def test_garbled_value_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "sfdr,tt,seventy,dB,schematic\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.Run(tmp_path)


def test_blocks_replace_only_between_their_markers(tmp_path):
    page = tmp_path / "page.md"
    begin, end = datasheet.marks("results")
    other_begin, other_end = datasheet.marks("power")
    page.write_text(f"a\n{begin}\nold\n{end}\nb\n{other_begin}\nkept\n{other_end}\n")
    datasheet.write_blocks(page, {"results": "new"})
    assert page.read_text() == f"a\n{begin}\nnew\n{end}\nb\n{other_begin}\nkept\n{other_end}\n"


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no markers here\n")
    with pytest.raises(MeasureError, match="markers of results"):
        datasheet.write_blocks(page, {"results": "table"})


def test_documents_carry_every_marker():
    for path, names in ((ROOT / "doc" / "datasheet.md", ["key", "timing", "timing_curve", "input", "results", "model",
                                                         "power", "noise", "memory", "seeds", "curves"]),
                        (ROOT / "README.md", ["results"])):
        text = path.read_text()
        for name in names:
            begin, end = datasheet.marks(name)
            assert text.count(begin) == 1 and text.count(end) == 1, f"{path.name}: {name}"


def sweeps_page(path):
    """A Model sweeps record with known values: each corner's SFDR is 70 dB plus its index and less the row,
    its on-resistance 30 ohm plus ten times its index plus the row."""
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62"]

    def table(header, labels, value):
        lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header}"] + [f"     - {c}" for c in corners]
        for row, label in enumerate(labels):
            lines.append(f"   * - {label}")
            lines += [f"     - {value(row, index):.1f}" for index in range(len(corners))]
        return "\n".join(lines)

    text = ("Model sweeps\n============\n\nIt was run once on 2026-12-25 (starting 10:08 UTC) on commit abc1234, "
            "whose circuit is that of def5678.\n\n"
            + table("Input (MHz)", ["0.986", "9.854", "19.053"], lambda row, index: 70 + index - row) + "\n\n"
            + table("Amplitude (mVpp)", ["60", "600"], lambda row, index: 60.0) + "\n\n"
            + table("Input (V)", ["0.1", "0.4", "0.7"], lambda row, index: 30 + 10 * index + row) + "\n")
    path.write_text(text)
    return path


def test_sweeps_record_gives_both_curves_and_its_run(tmp_path):
    curves, name = datasheet.sweep_record(sweeps_page(tmp_path / "sweeps.rst"))
    frequency, sfdr = curves["Input (MHz)"]
    level, resistance = curves["Input (V)"]
    assert frequency.tolist() == pytest.approx([0.986, 9.854, 19.053])
    assert sfdr["ss_hot"].tolist() == pytest.approx([72.0, 71.0, 70.0])
    assert sfdr["tt"][0] < sfdr["ff_hot_1v62"][0]
    assert level.tolist() == pytest.approx([0.1, 0.4, 0.7])
    assert resistance["ss_cold"].tolist() == pytest.approx([40.0, 41.0, 42.0])
    assert name == "abc1234 (2026-12-25)"


def test_present_sweeps_record_reads():
    curves, name = datasheet.sweep_record(ROOT / "doc" / "sweeps.rst")
    assert set(curves) >= {"Input (MHz)", "Input (V)"}


def test_garbled_sweeps_record_fails(tmp_path):
    page = sweeps_page(tmp_path / "sweeps.rst")
    text = page.read_text()
    page.write_text(text.replace("     - 72.0", "     - n/a", 1))
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.sweep_record(page)
    page.write_text(text.replace("on commit", "on"))
    with pytest.raises(MeasureError, match="which commit"):
        datasheet.sweep_record(page)
    page.write_text(text.replace("Input (V)", "Level (V)"))
    with pytest.raises(MeasureError, match="Input \\(V\\)"):
        datasheet.sweep_record(page)


def crossings_page(path, rows):
    """A crossings record with the given rows of corner, process, VDD, temperature, R and C, and SFDR."""
    lines = ["Crossings", "=========", "", "`make crossings` was run once on 2026-12-24 (starting 23:29 UTC) on commit "
             "abc1234: the benches at the crossings.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [datasheet.CROSSING_COLUMNS + ["Image (dBc)"]] + [list(row) + ["-60.0"] for row in rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


CROSSINGS = [("ss_cold_1v98", "ss", "1.98", "-40", "high", "58.6"), ("tt_hot", "tt", "1.80", "85", "typical", "73.2"),
             ("ff_cold", "ff", "1.98", "-40", "low", "65.3"), ("sf_cold", "sf", "1.62", "-40", "typical", "43.6"),
             ("fs_hot", "fs", "1.62", "85", "typical", "54.6"), ("ss_cold_rclow", "ss", "1.62", "-40", "low", "70.9")]


@pytest.mark.parametrize("rows", [CROSSINGS, CROSSINGS[::-1]])
def test_crossing_is_the_lowest_sfdr_outside_sf_and_fs_in_either_order(tmp_path, rows):
    value, where, name = datasheet.crossing_record(crossings_page(tmp_path / "crossings.rst", rows), SIGNOFF_RC)
    assert value == pytest.approx(58.6)
    assert where == "ss, 1.98 V, -40 C"
    assert name == "abc1234 (2026-12-24)"


def test_crossing_at_other_resistors_and_capacitors_says_so(tmp_path):
    rows = [("ss_cold_rclow", "ss", "1.62", "-40", "low", "56.0"), ("tt_hot", "tt", "1.80", "85", "typical", "73.2")]
    value, where, _ = datasheet.crossing_record(crossings_page(tmp_path / "crossings.rst", rows), SIGNOFF_RC)
    assert (value, where) == (pytest.approx(56.0), "ss, 1.62 V, -40 C, low R and C")


def test_present_crossings_record_reads():
    signoff = datasheet.signoff_rc(ROOT / "signoff" / "trackhold.toml")
    assert signoff == SIGNOFF_RC
    value, where, name = datasheet.crossing_record(ROOT / "doc" / "crossings.rst", signoff)
    assert value < 60 and where.startswith("ss, ")


def test_process_with_two_resistor_corners_fails(tmp_path):
    configuration = tmp_path / "config.toml"
    configuration.write_text('[[corner]]\nname = "a"\nprocess = "ss"\nres = "high"\n\n'
                             '[[corner]]\nname = "b"\nprocess = "ss"\nres = "low"\n')
    with pytest.raises(MeasureError, match="not one resistor corner"):
        datasheet.signoff_rc(configuration)
    configuration.write_text('kind = "models"\n')
    with pytest.raises(MeasureError, match="not one resistor corner"):
        datasheet.signoff_rc(configuration)


def test_garbled_crossings_record_fails(tmp_path):
    page = crossings_page(tmp_path / "crossings.rst", CROSSINGS)
    text = page.read_text()
    page.write_text(text.replace("     - 58.6", "     - n/a", 1))
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.crossing_record(page, SIGNOFF_RC)
    page.write_text(text.replace("on commit", "on"))
    with pytest.raises(MeasureError, match="which commit"):
        datasheet.crossing_record(page, SIGNOFF_RC)
    page.write_text(text.replace("SFDR (dB)", "SNR (dB)"))
    with pytest.raises(MeasureError, match="not one table"):
        datasheet.crossing_record(page, SIGNOFF_RC)
    crossings_page(page, [row for row in CROSSINGS if row[1] in ("sf", "fs")])
    with pytest.raises(MeasureError, match="no crossing"):
        datasheet.crossing_record(page, SIGNOFF_RC)
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.crossing_record(tmp_path / "missing.rst", SIGNOFF_RC)


def test_timing_window_ends_with_the_record(tmp_path):
    edges = clock_edges(12)
    clock = clock_points(edges)
    time = grid(edges[-1] + 2e-9, clock[0])
    flat = np.zeros_like(time)
    columns = {name: flat for name in datasheet.TIMING_COLUMNS}
    columns["v(clk)"] = np.interp(time, *clock)
    path = write_record(tmp_path / "timing.txt", time, columns)
    _, shown, reads = datasheet.timing_window(path, 1.8, half_periods=4)
    assert shown == pytest.approx(edges[-6:], abs=1e-12)
    assert reads == pytest.approx(edges[-5:] - 0.5e-9, abs=1e-12)

    del columns["v(xdut.sela)"]
    write_record(path, time, columns)
    with pytest.raises(MeasureError, match="sela"):
        datasheet.timing_window(path, 1.8)


def test_held_node_of_the_model_bench_is_a_transistor_figure(tmp_path):
    run = synthetic_run(tmp_path)
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec" / "model" / "tt" / "cells.spice").write_text(EXTRACTED.format(bench="model"))
    assert datasheet.source(run, {"figure": "model.held_hd3_dbc"}) == "extracted"
    assert datasheet.source(run, {"figure": "model.sfdr_db"}) == "model"

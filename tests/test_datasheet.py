import importlib.util
import json
from pathlib import Path

import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(lines))
    (tmp_path / "report.json").write_text(json.dumps({"name": "trackhold"}))
    return tmp_path


def image_row():
    return {"name": "image", "figure": "image.image_dbc", "max": -50, "unit": "dBc", "corners": ["ss_cold"],
            "samples": 3}


@pytest.mark.parametrize("order", [(-61.0, -50.5, -70.0), (-70.0, -61.0, -50.5)])
def test_worst_sample_of_a_max_row_in_either_order(tmp_path, order):
    lines = [f"image,ss_cold sample {number},{value},dBc,schematic\n" for number, value in enumerate(order, 1)]
    values = datasheet.read_values(run_folder(tmp_path, lines))
    text = datasheet.table([image_row()], values, "run x")
    assert "-50.5 (worst of 3)" in text
    assert "| missed" not in text and "| met |" in text


def test_a_value_past_the_limit_is_missed(tmp_path):
    lines = ["sfdr,tt,73,dB,schematic\n", "sfdr,ss_hot,59.5,dB,schematic\n"]
    values = datasheet.read_values(run_folder(tmp_path, lines))
    row = {"name": "sfdr", "figure": "sfdr.sfdr_db", "min": 60, "unit": "dB"}
    text = datasheet.table([row], values, "run x")
    assert "| 73 | | 59.5 |" in text.replace("|  |", "| |")
    assert "| missed |" in text


def test_model_rows_say_model(tmp_path):
    values = datasheet.read_values(run_folder(tmp_path, ["model_sfdr,tt,72,dB,schematic\n"]))
    row = {"name": "model_sfdr", "figure": "model.sfdr_db", "unit": "dB", "stretch": True}
    assert "| model | printed |" in datasheet.table([row], values, "run x")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.read_values(run_folder(tmp_path, ["sfdr,tt,seventy,dB,schematic\n"]))


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no markers here\n")
    with pytest.raises(MeasureError, match="markers"):
        datasheet.write_table(page, "table")


def test_table_replaces_only_between_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.write_table(page, "new")
    assert page.read_text() == f"before\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"


def test_sweep_figures_of_every_corner(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "ron_sweep" / corner / "spec" / "ron_sweep" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("ron_ohm_100 = 31.5\nron_ohm_700 = 56.0\n")
    figures = datasheet.sweep_figures(tmp_path, "ron_sweep", "run.log", ["ron_ohm_100", "ron_ohm_700"])
    assert figures["ff_hot"] == {"ron_ohm_100": 31.5, "ron_ohm_700": 56.0}


def test_a_corner_missing_from_the_sweeps_fails(tmp_path):
    folder = tmp_path / "ron_sweep" / "tt" / "spec" / "ron_sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ron_ohm_100 = 31.5\n")
    with pytest.raises(MeasureError, match="make sweeps"):
        datasheet.sweep_figures(tmp_path, "ron_sweep", "run.log", ["ron_ohm_100"])

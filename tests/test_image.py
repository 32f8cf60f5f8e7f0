import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import image
from measure.waveform import MeasureError
from synthetic import VDD, image_record, parse_figures

ROOT = Path(__file__).resolve().parent.parent
FIN = 19.0625e6


def expected(mismatch, skew):
    return 20 * math.log10(math.hypot(mismatch / 2, math.pi * FIN * skew))


@pytest.mark.parametrize("gains, delays", [
    ((0.6012, 0.6), (0.6e-9, 0.608e-9)),
    ((0.6, 0.6012), (0.608e-9, 0.6e-9)),
])
def test_gain_and_skew_of_each_sign(tmp_path, gains, delays):
    path = image_record(tmp_path / "image.txt", gains=gains, delays=delays, hd3=3e-4)
    figures = image.image_figures(image.fit_paths(str(path), VDD), tmp_path)
    mismatch = (gains[0] - gains[1]) / (sum(gains) / 2)
    skew = delays[1] - delays[0]

    assert figures["gain_mismatch_pct"] == pytest.approx(mismatch * 100, abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(skew * 1e12, abs=0.05)
    assert figures["image_dbc"] == pytest.approx(expected(mismatch, skew), abs=0.1)
    assert figures["gain_a"] == pytest.approx(gains[0], rel=1e-4)
    assert figures["aperture_a_ps"] == pytest.approx(delays[0] * 1e12, abs=0.05)


def test_swapped_pair_turns_the_signs(tmp_path):
    forward = image.fit_paths(str(image_record(tmp_path / "a.txt", gains=(0.61, 0.6), delays=(0.5e-9, 0.52e-9))),
                              VDD)
    swapped = image.fit_paths(str(image_record(tmp_path / "b.txt", gains=(0.6, 0.61), delays=(0.52e-9, 0.5e-9))),
                              VDD)
    forward = image.image_figures(forward, tmp_path / "forward")
    swapped = image.image_figures(swapped, tmp_path / "swapped")

    assert forward["skew_ps"] == pytest.approx(20, abs=0.05)
    assert swapped["skew_ps"] == pytest.approx(-20, abs=0.05)
    assert swapped["gain_mismatch_pct"] == pytest.approx(-forward["gain_mismatch_pct"], rel=1e-4)
    assert swapped["image_dbc"] == pytest.approx(forward["image_dbc"], abs=0.01)


def test_image_terms_through_the_model(tmp_path):
    fits = {"a": {"gain": 0.602, "delay": 1e-9, "offset": 0.0, "carrier": 0.18},
            "b": {"gain": 0.598, "delay": 1e-9, "offset": 0.0, "carrier": 0.18}}
    assert image.image_figures(fits, tmp_path / "gain")["image_dbc"] == pytest.approx(
        20 * math.log10(0.004 / 0.6 / 2), abs=0.1)

    fits["b"]["gain"] = 0.602
    fits["b"]["delay"] = 1e-9 + 8e-12
    assert image.image_figures(fits, tmp_path / "skew")["image_dbc"] == pytest.approx(-66.39, abs=0.1)


def test_model_that_cannot_be_built_fails(tmp_path, monkeypatch):
    fits = {"a": {"gain": 0.6, "delay": 1e-9, "offset": 0.0, "carrier": 0.18},
            "b": {"gain": 0.6, "delay": 1e-9, "offset": 0.0, "carrier": 0.18}}
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="verilator"):
        image.image_figures(fits, tmp_path)


def test_offset_difference_at_half_the_sample_rate(tmp_path):
    path = image_record(tmp_path / "image.txt", offsets=(2e-3, -1e-3))
    figures = image.image_figures(image.fit_paths(str(path), VDD), tmp_path)

    assert figures["offset_a_mv"] == pytest.approx(2, abs=1e-3)
    assert figures["offset_b_mv"] == pytest.approx(-1, abs=1e-3)
    assert figures["fs2_dbc"] == pytest.approx(20 * math.log10(3e-3 / (0.6 * 0.3)), abs=0.05)


def test_record_from_the_command_line(tmp_path):
    path = image_record(tmp_path / "image.txt", delays=(0.6e-9, 0.61e-9))
    result = subprocess.run([sys.executable, "-m", "measure.image", "--record", str(path), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["skew_ps"] == pytest.approx(10, abs=0.05)


def test_short_record_fails(tmp_path):
    path = image_record(tmp_path / "image.txt", edge_count=18)
    with pytest.raises(MeasureError, match="samples of pair"):
        image.fit_paths(str(path), VDD)


def test_garbled_output_fails(tmp_path, capsys):
    path = image_record(tmp_path / "image.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert image.main(["--record", str(path), "--vdd", "1.8"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_output_fails(tmp_path, capsys):
    path = image_record(tmp_path / "image.txt")
    path.write_text(path.read_text().replace("v(outn)", "v(out)", 1))
    assert image.main(["--record", str(path), "--vdd", "1.8"]) == 1
    assert "v(outn)" in capsys.readouterr().err


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "1.8"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    result = subprocess.run([sys.executable, "-m", "measure.image"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)

    assert result.returncode != 0
    assert result.stdout == ""


def test_deck_at_the_tolerance_of_the_sfdr_bench():
    assert image.DECK.index("option reltol=1e-5") < image.DECK.index("tran ")


@pytest.mark.parametrize("module, other", [("measure.image", "measure.model"), ("measure.model", "measure.image")])
def test_image_and_model_import_neither_the_other(module, other):
    result = subprocess.run([sys.executable, "-c", f"import sys, {module}; print({other!r} in sys.modules)"],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert image.main(["--vdd", "1.8"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

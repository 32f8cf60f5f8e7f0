import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import noise
from measure.waveform import MeasureError
from synthetic import parse_figures

CASES = Path(__file__).parent / "cases"
KT = 1.380649e-23 * 300.15
HOLD = 0.5 * math.sqrt(2 * KT / 2e-12)
LOADS = math.sqrt(2 * KT / 0.5e-12)


def run_case(folder, silent=False):
    text = (CASES / "rc_noise.cir").read_text()
    if silent:
        text = text.replace("noisy=1", "noisy=0")
    (folder / "rc_noise.cir").write_text(text)
    subprocess.run(["ngspice", "-b", "rc_noise.cir"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


@pytest.fixture(scope="module")
def noisy_case(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("rc_noise"))


@pytest.fixture
def case(noisy_case, tmp_path, monkeypatch):
    folder = tmp_path / "case"
    shutil.copytree(noisy_case, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_hold_and_loads_give_kt_over_c(case, capsys):
    assert noise.main(["--temp", "27"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert figures["hold_uv"] == pytest.approx(HOLD * 1e6, rel=0.01)
    assert figures["loads_uv"] == pytest.approx(LOADS * 1e6, rel=0.01)
    assert figures["poly_ngspice_uv"] == pytest.approx(figures["loads_uv"], rel=0.01)
    assert figures["output_uv"] == pytest.approx(math.hypot(HOLD, LOADS) * 1e6, rel=0.01)
    assert figures["input_uv"] == pytest.approx(math.hypot(HOLD, LOADS) / 0.5 * 1e6, rel=0.01)
    assert figures["mux_gain"] == pytest.approx(0.5, rel=1e-4)


@pytest.fixture(scope="module")
def silent_case(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("rc_noise_silent"), silent=True)


def test_silent_resistors_are_added_once(silent_case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(silent_case))
    figures = noise.measure(300.15)

    assert figures["poly_ngspice_uv"] == 0
    assert figures["loads_uv"] == pytest.approx(LOADS * 1e6, rel=0.01)
    assert figures["output_uv"] == pytest.approx(math.hypot(HOLD, LOADS) * 1e6, rel=0.01)


def test_temperature_counts(silent_case, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(silent_case))
    cold = noise.measure(233.15)["loads_uv"]
    assert noise.measure(300.15)["loads_uv"] / cold == pytest.approx(math.sqrt(300.15 / 233.15), rel=1e-6)


def test_hand_figure_at_another_temperature_disagrees(case):
    with pytest.raises(MeasureError, match="by hand"):
        noise.measure(233.15)


def set_value(case, name, value):
    path = case / "noise_values.txt"
    lines = [f"{name} = {value}" if line.startswith(name + " = ") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def test_wrong_resistance_disagrees_with_ngspice(case):
    set_value(case, "r_loads_p", 1e3)
    with pytest.raises(MeasureError, match="by hand"):
        noise.measure(300.15)


def test_switch_that_is_off_fails(case):
    set_value(case, "track_gain", 1e-6)
    with pytest.raises(MeasureError, match="switch is not on"):
        noise.measure(300.15)


@pytest.mark.parametrize("name", ["noise_track.dat", "noise_loads_n.dat", "noise_mux_devices.txt"])
def test_missing_file_fails(case, capsys, name):
    (case / name).unlink()
    assert noise.main(["--temp", "27"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_values_fail(case):
    values = case / "noise_values.txt"
    values.write_text(values.read_text().replace("mux_gain = ", "mux_gain: "))
    with pytest.raises(MeasureError, match="name = number"):
        noise.measure(300.15)


def test_no_temperature_fails(case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err

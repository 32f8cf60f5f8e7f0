import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (MeasureError, average, crossings, fit_waveform, read_record, supply_voltage,
                              value_at)

CASES = Path(__file__).parent / "cases"
HEADER = " time             v(a)             v(b)\n"


def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.fixture(scope="module")
def rc_sine(tmp_path_factory):
    # the deck is run here, so that the reader meets the format of the ngspice that the benches use
    folder = tmp_path_factory.mktemp("rc_sine")
    shutil.copy(CASES / "rc_sine.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_sine.cir"], cwd=folder, check=True, capture_output=True, timeout=120)
    return str(folder / "rc_sine.txt")


def test_ngspice_file_is_read_by_name(rc_sine):
    record = read_record(rc_sine, ["v(out)", "v(in)", "i(vsrc)"])
    time = record.time
    omega = 2 * math.pi * 19.0625e6

    assert time.size == 408
    assert np.ptp(np.diff(time)) > 1e-10
    assert np.allclose(record["v(in)"], 0.9 + 0.3 * np.sin(omega * time), atol=1e-6)
    # ngspice counts a source's current into its positive node
    assert np.allclose(record["i(vsrc)"], -(record["v(in)"] - record["v(out)"]) / 1e3, atol=1e-9)


def test_ngspice_rc_response(rc_sine):
    record = read_record(rc_sine, ["v(in)", "v(out)"])
    omega = 2 * math.pi * 19.0625e6
    lag = omega * 1e3 * 1e-12

    amplitude_in, phase_in, offset_in = fit_waveform(record.time, record["v(in)"], 19.0625e6, 50e-9, 200e-9)
    amplitude_out, phase_out, offset_out = fit_waveform(record.time, record["v(out)"], 19.0625e6, 50e-9, 200e-9)
    assert amplitude_in == pytest.approx(0.3, rel=1e-3)
    assert amplitude_out / amplitude_in == pytest.approx(1 / math.hypot(1, lag), rel=1e-4)
    assert phase_out - phase_in == pytest.approx(-math.atan(lag), abs=2e-4)
    assert offset_out == pytest.approx(0.9, abs=1e-4)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(str(tmp_path / "absent.txt"), ["v(a)"])


def test_missing_column(tmp_path):
    path = write(tmp_path / "record.txt", HEADER + " 0 1 2\n 1e-9 1 2\n")
    with pytest.raises(MeasureError, match=r"no column v\(c\)"):
        read_record(path, ["v(a)", "v(c)"])


@pytest.mark.parametrize("body, message", [
    (" 0 1 2\n 1e-9 1\n 2e-9 1 2\n", "fields"),
    (" 0 1 2\n 1e-9 1 2 3\n", "fields"),
    (" 0 1 2\n 1e-9 1 x2\n", "not a number"),
    (" 0 1 2\n\n 2e-9 1 2\n", "fields"),
    (" 0 1 2\n 1e-9 nan 2\n", "not finite"),
    (" 0 1 2\n 1e-9 1 -inf\n", "not finite"),
    (" 0 1 2\n", "empty record"),
    ("", "empty record"),
    (" 2e-9 1 2\n 1e-9 1 2\n", "backwards"),
])
def test_garbled_record(tmp_path, body, message):
    path = write(tmp_path / "record.txt", HEADER + body)
    with pytest.raises(MeasureError, match=message):
        read_record(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("text", ["", "\n", " 0 1 2\n 1e-9 1 2\n"])
def test_no_header(tmp_path, text):
    path = write(tmp_path / "record.txt", text)
    with pytest.raises(MeasureError):
        read_record(path, ["v(a)"])


def test_relative_name_is_taken_in_run_folder(tmp_path, monkeypatch):
    write(tmp_path / "record.txt", HEADER + " 0 1 2\n 1e-9 3 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_record("record.txt", ["v(b)"])["v(b)"].tolist() == [2.0, 4.0]


def test_supply_voltage(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        supply_voltage(None)
    assert supply_voltage(1.62) == 1.62

    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert supply_voltage(None) == 1.98
    assert supply_voltage(1.8) == 1.8

    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(MeasureError):
        supply_voltage(None)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    values = np.array([0.0, 1.0, 2.0, 0.0, 0.0])

    assert crossings(time, values, 0.5, "rise").tolist() == [0.5]
    assert crossings(time, values, 1.5, "rise").tolist() == [2.0]
    assert crossings(time, values, 1.5, "fall").tolist() == [3.25]
    assert crossings(time, values, 1.5).tolist() == [2.0, 3.25]
    assert crossings(time, values, 5.0).size == 0


def test_value_at_and_average_weight_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = np.array([0.0, 1.0, 1.0, 1.0, 4.0])

    assert value_at(time, values, [0.25, 2.6]).tolist() == pytest.approx([0.25, 2.5])
    assert average(time, values, 0.0, 4.0) == pytest.approx((0.5 + 0.2 + 2.8 * 2.5) / 4)
    assert average(time, values, 0.5, 1.5) == pytest.approx(0.375 + 0.2 + 0.3 * (2 + 0.9 / 2.8) / 2)
    with pytest.raises(MeasureError):
        value_at(time, values, [4.5])
    with pytest.raises(MeasureError):
        average(time, values, 1.0, 5.0)

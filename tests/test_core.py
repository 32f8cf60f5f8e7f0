import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import core
from measure.waveform import MeasureError
from synthetic import VDD, core_record, parse_figures

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("delays, skew", [
    ((0.45e-9, 0.46e-9), 10.0),
    ((0.46e-9, 0.45e-9), -10.0),
])
def test_skew_of_each_sign(tmp_path, delays, skew):
    figures = core.measure(str(core_record(tmp_path / "core.txt", delays=delays)), VDD)

    assert figures["skew_ps"] == pytest.approx(skew, abs=0.05)
    assert figures["delay_a_ps"] == pytest.approx(delays[0] * 1e12, abs=0.05)
    assert figures["delay_b_ps"] == pytest.approx(delays[1] * 1e12, abs=0.05)


def test_gain_of_each_pair(tmp_path):
    figures = core.measure(str(core_record(tmp_path / "core.txt", gains=(0.99, 0.5))), VDD)

    assert figures["gain_a"] == pytest.approx(0.99, rel=1e-4)
    assert figures["gain_b"] == pytest.approx(0.5, rel=1e-4)


def with_offsets(path, offsets):
    # offsets on the held nodes
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    for pair, offset in zip("ab", offsets):
        data[:, names.index(f"v(h{pair}p)")] += offset / 2
        data[:, names.index(f"v(h{pair}n)")] -= offset / 2
    np.savetxt(path, data, fmt="% .9e", delimiter="  ", header=lines[0], comments="")
    return path


@pytest.mark.parametrize("offsets, difference", [
    ((0.3e-3, 0.8e-3), 0.5),
    ((0.8e-3, 0.3e-3), -0.5),
    ((-0.2e-3, 0.2e-3), 0.4),
])
def test_offset_of_each_pair(tmp_path, offsets, difference):
    path = with_offsets(core_record(tmp_path / "core.txt", gains=(0.99, 0.97)), offsets)
    figures = core.measure(str(path), VDD)

    assert figures["offset_a_mv"] == pytest.approx(offsets[0] * 1e3, abs=0.005)
    assert figures["offset_b_mv"] == pytest.approx(offsets[1] * 1e3, abs=0.005)
    assert figures["offset_difference_mv"] == pytest.approx(difference, abs=0.005)
    assert figures["gain_a"] == pytest.approx(0.99, rel=1e-4)


def test_no_offset_without_one(tmp_path):
    figures = core.measure(str(core_record(tmp_path / "core.txt")), VDD)

    assert figures["offset_difference_mv"] == pytest.approx(0, abs=0.005)


def test_record_from_the_command_line(tmp_path):
    path = core_record(tmp_path / "core.txt", delays=(0.4e-9, 0.42e-9))
    result = subprocess.run([sys.executable, "-m", "measure.core", str(path), "--vdd", "1.8"], cwd=ROOT,
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["skew_ps"] == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("column", ["hap", "han", "hbp", "hbn"])
def test_missing_column_fails(tmp_path, column):
    path = core_record(tmp_path / "core.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(f"v({column})", "v(hxx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"no column v\\({column}\\)"):
        core.measure(str(path), VDD)


def test_short_record_fails(tmp_path):
    path = core_record(tmp_path / "core.txt", edge_count=12)
    with pytest.raises(MeasureError, match="samples of pair"):
        core.measure(str(path), VDD)


def test_missing_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.core", str(tmp_path / "absent.txt"), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0
    assert "cannot read" in result.stderr

import subprocess
import sys
from pathlib import Path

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


def test_record_from_the_command_line(tmp_path):
    path = core_record(tmp_path / "core.txt", delays=(0.4e-9, 0.42e-9))
    result = subprocess.run([sys.executable, "-m", "measure.core", str(path), "--vdd", "1.8"], cwd=ROOT,
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["skew_ps"] == pytest.approx(20, abs=0.05)


def test_missing_column_fails(tmp_path):
    path = core_record(tmp_path / "core.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(hbn)", "v(hbx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column v\\(hbn\\)"):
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

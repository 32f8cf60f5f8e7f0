import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import parse_figures, power_record

ROOT = Path(__file__).resolve().parent.parent


def command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


@pytest.mark.parametrize("arguments", [
    ["measure.sfdr", "absent.txt", "--vdd", "1.8"],
    ["measure.feedthrough", "absent.txt", "--vdd", "1.8"],
    ["measure.power", "absent.txt", "--vdd", "1.8"],
    ["measure.sleep", "absent.txt"],
    ["measure.wake", "absent.txt", "absent.txt", "--vdd", "1.8"],
    ["measure.headroom", "absent.txt", "--vdd", "1.8"],
    ["measure.image", "--record", "absent.txt", "--vdd", "1.8"],
    ["measure.body", "absent.txt", "--vdd", "1.8"],
])
def test_missing_file_exits_non_zero(tmp_path, arguments):
    arguments = [str(tmp_path / argument) if argument.endswith(".txt") else argument for argument in arguments]
    result = command(*arguments)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_module_prints_figures(tmp_path):
    path = power_record(tmp_path / "power.txt")
    result = command("measure.power", str(path), "--vdd", "1.8")

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["power_mw"] == pytest.approx(1.278, rel=1e-5)

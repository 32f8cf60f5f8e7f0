import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = """
[[corner]]
name = "ss_cold_1v98"
process = "ss"
vdd = 1.98
temp = -40
res = "high"

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40
"""


def table(tmp_path, log):
    (tmp_path / "log").write_text(log)
    (tmp_path / "c.toml").write_text(CONFIG)
    return subprocess.run([sys.executable, str(ROOT / "crossings/table.py"), str(tmp_path / "log"), str(tmp_path / "c.toml")],
                          capture_output=True, text=True)


def test_figures_land_in_their_corner(tmp_path):
    result = table(tmp_path, "sfdr tt_cold: sfdr_db=61.24 hd3_dbc=-70.0\nsfdr ss_cold_1v98: sfdr_db=55.5\n"
                             "mux ss_cold_1v98: hd3_dbc=-73.2 hd3_over_dbc=-72.9 gain_a=0.3912\n")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.split("   * - ")[1:]
    assert rows[1].startswith("ss_cold_1v98") and "- 55.5\n" in rows[1] and "- -73.2 / -72.9\n" in rows[1]
    assert "- 0.391\n" in rows[1]
    assert rows[2].startswith("tt_cold") and "- 61.2\n" in rows[2]
    assert "- typical\n" in rows[2] and "- not run\n" in rows[2]


def test_failed_run_is_shown(tmp_path):
    result = table(tmp_path, "sfdr tt_cold: FAILED\n")
    assert result.returncode == 0
    assert "- failed\n" in result.stdout


@pytest.mark.parametrize("log", ["", "nothing here\n", "sfdr tt_cold: sfdr_db=abc\n"])
def test_garbled_log_fails(tmp_path, log):
    assert table(tmp_path, log).returncode != 0

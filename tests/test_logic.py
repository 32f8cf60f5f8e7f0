import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic
from measure.waveform import MeasureError
from synthetic import parse_figures

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "trackhold_stub.sv"
FAULT = ROOT / "tests" / "faults" / "drive_en_rising_edge.patch"
LONG_PULSES = 18

def command(*arguments, environment=None, folder=None):
    environment = dict(environment or os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.logic", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def slow_stub(folder):
    text = STUB.read_text()
    assert "TAU = 10.0" in text
    path = folder / "trackhold_slow.sv"
    path.write_text(text.replace("TAU = 10.0", "TAU = 40.0"))
    return path


def rtl_copy(folder, old, new):
    text = logic.RTL.read_text()
    assert old in text
    path = folder / "wake_ctrl.sv"
    path.write_text(text.replace(old, new, 1))
    return path


# count lines

def test_count_equals_failure_lines():
    output = "\n".join([f"failure at {time}.000 ns: READY is 1, expected 0" for time in (10, 20, 30)]
                       + ["pulses = 4", "failures = 3"])
    assert logic.counted(output, logic.FAILURE, "failures", ("pulses",)) == {"failures": 3, "pulses": 4}


def test_no_failures():
    assert logic.counted("unknowns = 0\n", logic.UNKNOWN, "unknowns")["unknowns"] == 0


def test_count_below_failure_lines_fails():
    output = "failure at 1.000 ns: CLAMP is 0, expected 1\nfailure at 2.000 ns: x\nfailures = 1\n"
    with pytest.raises(MeasureError, match="2 lines"):
        logic.counted(output, logic.FAILURE, "failures")


def test_count_above_failure_lines_fails():
    with pytest.raises(MeasureError, match="0 lines"):
        logic.counted("failures = 2\n", logic.FAILURE, "failures")


@pytest.mark.parametrize("output", ["", "failure at 1.000 ns: READY is 1, expected 0\n", "pulses = 3\n"])
def test_missing_count_line_fails(output):
    with pytest.raises(MeasureError, match="no failures"):
        logic.counted(output, logic.FAILURE, "failures")


@pytest.mark.parametrize("line", ["failures = many", "failures = ", "failures: 0", "failures=0"])
def test_garbled_count_line_fails(line):
    with pytest.raises(MeasureError):
        logic.counted(line + "\n", logic.FAILURE, "failures")


def test_fractional_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        logic.counted("unknowns = 0.5\n", logic.UNKNOWN, "unknowns")


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        logic.counted("failures = 0\nfailures = 0\n", logic.FAILURE, "failures")


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="settle_checks"):
        logic.counted("failures = 0\npulses = 3\n", logic.FAILURE, "failures", ("pulses", "settle_checks"))


# tools and sources

def test_missing_verilator_fails(tmp_path):
    result = command("--model", str(STUB), environment={"PATH": str(tmp_path)}, folder=tmp_path)

    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "missing tool: verilator" in result.stderr


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="missing tool: iverilog"):
        logic.reset_test(tmp_path, logic.RTL)


def test_missing_model_fails(tmp_path):
    result = command("--model", str(tmp_path / "absent.sv"), folder=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "assign CLAMP = !released;", "assign CLAMP = !released")
    result = command("--model", str(STUB), "--rtl", str(rtl), folder=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "verilator failed" in result.stderr


def test_reset_test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "endmodule", "")
    with pytest.raises(MeasureError, match="iverilog failed"):
        logic.reset_test(tmp_path, rtl)


# benches on known designs

def test_stub_that_settles_early_passes(tmp_path):
    result = command("--model", str(STUB), folder=tmp_path)

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["failures"] == 0
    assert figures["unknowns"] == 0
    assert figures["pulses"] > 100
    # clamp released on the fifth edge, READY on the seventh, 10 ns time constant
    assert figures["model_ready_margin_ns"] == pytest.approx(75, abs=1)


def test_stub_that_settles_late_fails_every_long_pulse(tmp_path):
    result = command("--model", str(slow_stub(tmp_path)), folder=tmp_path)

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["failures"] == LONG_PULSES
    assert figures["model_ready_margin_ns"] < 0
    assert result.stderr.count("the output settled within 1.0 mV only at") == LONG_PULSES


def test_ready_one_count_early_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "count >= WIDTH'(READY_COUNT - 1)", "count >= WIDTH'(READY_COUNT - 2)")
    result = command("--model", str(STUB), "--rtl", str(rtl), folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["failures"] > 0
    assert "READY is 1, expected 0, 6 rising edges after EN (rising CLK edge)" in result.stderr


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    result = command("--model", str(STUB), "--rtl", str(copy / "rtl" / "wake_ctrl.sv"), folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["failures"] > 0
    assert "DRIVE_EN changed to 1 while CLK was high" in result.stderr


def test_clear_without_enable_leaves_unknowns(tmp_path):
    marker = "    // clamp and ready\n    always_ff @(posedge CLK or negedge EN) begin"
    rtl = rtl_copy(tmp_path, marker, "    // clamp and ready\n    always_ff @(posedge CLK) begin")
    output, values = logic.reset_test(tmp_path, rtl)

    assert values["unknowns"] > 0
    assert "CLAMP is x" in output and "READY is x" in output


def test_reset_test_of_the_design_is_clean(tmp_path):
    output, values = logic.reset_test(tmp_path, logic.RTL)

    assert values["unknowns"] == 0
    assert values["checks"] > 1000

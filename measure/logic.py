import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.waveform import MeasureError, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "logic" / "wake_bench.sv"
RESET_TEST = ROOT / "logic" / "reset_test.sv"
RTL = ROOT / "rtl" / "wake_ctrl.sv"
MODEL = ROOT / "model" / "trackhold.sv"

FAILURE = "failure at "
UNKNOWN = "unknown at "
COUNT = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"missing tool: {name}")
    return path


def source(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"cannot read {path}: no such file")
    return str(path.resolve())


def execute(arguments, folder, log):
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / log).write_text(output)
    if result.returncode != 0:
        lines = [line for line in output.splitlines() if "error" in line.lower()]
        raise MeasureError(f"{Path(arguments[0]).name} failed ({result.returncode}): "
                           f"{lines[0].strip() if lines else f'see {log}'}")
    return result.stdout


def counted(output, marker, total, names=()):
    """The count line total and the figures in names, each printed once as 'name = number'."""
    values = {}
    marked = 0
    for line in output.splitlines():
        line = line.strip()
        if line.startswith(marker):
            marked += 1
            continue
        match = COUNT.match(line)
        if match and (match.group(1) == total or match.group(1) in names):
            name = match.group(1)
            if name in values:
                raise MeasureError(f"{name} printed twice")
            values[name] = float(match.group(2))
        elif line.startswith(f"{total} ") or line.startswith(f"{total}="):
            raise MeasureError(f"unreadable count line: {line!r}")
    missing = [name for name in (total, *names) if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} line in the output")
    if values[total] != int(values[total]) or values[total] < 0:
        raise MeasureError(f"{total} is not a count: {values[total]}")
    if values[total] != marked:
        raise MeasureError(f"{total} = {int(values[total])}, but {marked} lines start with {marker.strip()!r}")
    return values


def logic_bench(folder, rtl, model):
    verilator = tool("verilator")
    build = Path(folder) / "wake_bench"
    if build.exists():
        shutil.rmtree(build)
    execute([verilator, "--binary", "--timing", "--timescale", "1ns/1ps", "--top-module", "wake_bench",
             "-Mdir", str(build), "-o", "wake_bench", "--build-jobs", "1", "-Wno-fatal",
             source(BENCH), source(rtl), source(model)], folder, "wake_bench_build.log")
    output = execute([str(build / "wake_bench")], folder, "wake_bench.log")
    values = counted(output, FAILURE, "failures", ("pulses", "settle_checks", "ready_margin_ns"))
    if values["pulses"] < 1 or values["settle_checks"] < 1:
        raise MeasureError(f"the bench drove {values['pulses']:.0f} EN pulses and judged "
                           f"{values['settle_checks']:.0f} settled outputs")
    return output, values


def reset_test(folder, rtl):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    compiled = Path(folder) / "reset_test.vvp"
    if compiled.exists():
        compiled.unlink()
    execute([iverilog, "-g2012", "-o", str(compiled), source(RESET_TEST), source(rtl)], folder,
            "reset_test_build.log")
    output = execute([vvp, "-n", str(compiled)], folder, "reset_test.log")
    values = counted(output, UNKNOWN, "unknowns", ("checks",))
    if values["checks"] < 1:
        raise MeasureError("the reset test checked no output")
    return output, values


def measure(folder, rtl=RTL, model=MODEL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench_output, bench = logic_bench(folder, rtl, model)
    reset_output, reset = reset_test(folder, rtl)

    # failures to the log
    for line in (bench_output + reset_output).splitlines():
        if line.startswith(FAILURE) or line.startswith(UNKNOWN):
            print(line, file=sys.stderr)

    return {
        "failures": bench["failures"],
        "unknowns": reset["unknowns"],
        "pulses": bench["pulses"],
        "model_ready_margin_ns": bench["ready_margin_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic",
                                     description="self-checking bench of wake_ctrl around the model, "
                                                 "and its reset test")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--model", default=str(MODEL))
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench")
    return run(parser.prog, lambda: measure(folder, arguments.rtl, arguments.model))


if __name__ == "__main__":
    sys.exit(main())

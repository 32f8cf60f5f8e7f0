import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.sfdr import tone_figures
from measure.waveform import MeasureError

SOURCES = Path(__file__).resolve().parent.parent / "model"
RATE = 40e6
HALF_PERIOD = 1 / RATE
# the bench reads each sample this long before the edge that ends its hold
READ = 0.5e-9
FIN = 19.0625e6
VPP = 0.6
DISCARD = 16
KEEP = 128
LONG_KEEP = 4096
# a prime number of cycles in the long record, near 19.0625 MHz
LONG_CYCLES = 1951
SOURCE_OHM = 200.0
HOLD_F = 1.1e-12
# on-resistance at the input common mode under the model's defaults, for runs that set only the paths
RON_OHM = 39.4
# the tone of the model's path deck, at which the paths' gains and instants are measured
PATH_TONE = 18.75e6


def tracking_response(ron_ohm, frequency):
    """Magnitude and group delay of the tracking pole at frequency."""
    tau = (SOURCE_OHM + ron_ohm) * HOLD_F
    omega = 2 * math.pi * frequency
    return 1 / math.hypot(1, omega * tau), math.atan(omega * tau) / omega


def path_parameters(fits, ron_ohm, curves=None, frequency=PATH_TONE):
    """Each pair's gain, instant and offset; gains and instants are taken back through the model's own
    tracking pole and the fundamental's compression by the curve, so that the model's output matches
    the measured path at the tone."""
    magnitude, lag = tracking_response(ron_ohm, frequency)
    amplitude = VPP / 2
    parameters = {}
    for pair in ("a", "b"):
        cube = curves[pair]["cube"] if curves else 0.0
        compression = 1 + 0.75 * cube * amplitude ** 2
        parameters[f"delay_{pair}_s"] = fits[pair]["delay"] - lag
        parameters[f"gain_{pair}"] = fits[pair]["gain"] / (magnitude * compression)
        parameters[f"offset_{pair}_v"] = fits[pair]["offset"]
    return parameters


def write_parameters(folder, parameters):
    lines = [f"        .{name}({value:.12g}),\n" for name, value in parameters.items()]
    (Path(folder) / "parameters.svh").write_text("// written by measure.verilated\n" + "".join(lines))


def compile_model(folder, parameters, name="model_build"):
    """Verilate the model and its bench with these parameters into folder/name."""
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    build = Path(folder).resolve() / name
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    write_parameters(build, parameters)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-O3", "--top-module", "bench",
               "-I" + str(build), "--Mdir", str(build / "obj"), "-o", "model",
               str(SOURCES / "trackhold.sv"), str(SOURCES / "bench.sv")]
    result = subprocess.run(command, cwd=build, capture_output=True, text=True)
    (build / "verilator.log").write_text(result.stdout + result.stderr)
    binary = build / "obj" / "model"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError(f"verilator failed ({result.returncode}), see {build / 'verilator.log'}")
    return binary


def simulate(binary, folder, name, frequency, vpp, reads):
    record = Path(folder) / f"{name}.txt"
    if record.exists():
        record.unlink()
    command = [str(binary), f"+frequency_hz={frequency:.12g}", f"+differential_vpp={vpp:.12g}", f"+reads={reads}",
               f"+record={record}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not record.is_file():
        raise MeasureError(f"the model failed on {name} ({result.returncode}), see {name}.log")
    return str(record)


def read_reads(path, discard, keep):
    """Read time, pair and output of the kept samples of a model record, checked to alternate between
    the pairs at 40 MS/s; the pair is 1 where CLK is high, which is when pair B is read."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "clk", "out"]:
        raise MeasureError(f"{path}: no header line 'time clk out'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append((float(fields[0]), int(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
    if len(rows) < discard + keep:
        raise MeasureError(f"{path}: {len(rows)} samples, {discard + keep} needed")
    table = np.array(rows[discard:discard + keep])
    time, clock, output = table[:, 0], table[:, 1], table[:, 2]
    if not np.all(np.isfinite(output)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(clock[1:] == clock[:-1]):
        raise MeasureError(f"{path}: the samples do not alternate between the pairs")
    spacing = np.diff(time)
    if np.max(np.abs(spacing * RATE - 1)) > 1e-6:
        raise MeasureError(f"{path}: samples are not spaced at {RATE / 1e6:g} MS/s")
    return time, clock, output


def sample_instants(read_times):
    """The edge that opened the hold of each read."""
    return np.asarray(read_times) + READ - HALF_PERIOD


def read_samples(path, discard, keep):
    """The kept output samples of a model record."""
    return read_reads(path, discard, keep)[2]


def record_figures(path, frequency, discard, keep):
    figures, _ = tone_figures(read_samples(path, discard, keep), frequency, RATE)
    return figures


def long_frequency(keep=LONG_KEEP, cycles=LONG_CYCLES):
    return cycles * RATE / keep


def short_record(folder, parameters):
    """The sfdr bench's 128-sample record through the model."""
    binary = compile_model(folder, parameters)
    return record_figures(simulate(binary, folder, "model_sfdr", FIN, VPP, DISCARD + KEEP), FIN, DISCARD, KEEP)

import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

# bias reference, wire estimates and the upper levels, for every command bench's decks
FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "fixture.spice"


def check_inputs(header, netlist):
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise MeasureError(f"{name} does not name a file: {path!r}")


def bench_deck(path, header, netlist):
    """A plain bench deck with the run's models and cells, its own includes made absolute, so that it runs
    in a command bench's folder."""
    path = Path(path)
    try:
        title, _, body = path.read_text().partition("\n")
    except OSError as error:
        raise MeasureError(f"cannot read the deck {path}: {error.strerror}") from None

    def absolute(match):
        included = Path(match.group(2))
        return match.group(1) + str(included if included.is_absolute() else (path.parent / included).resolve())

    body = re.sub(r"^(\.include\s+)(\S+)", absolute, body, flags=re.MULTILINE | re.IGNORECASE)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, text, record=None):
    """Write the deck NAME.sp into folder, run ngspice on it and return what it printed; fails on any
    error line, a non-zero exit or a record that was not written."""
    folder = Path(folder)
    if record is not None and (folder / record).exists():
        (folder / record).unlink()
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}.sp ({result.returncode}): "
                           f"{errors[0] if errors else f'see {name}.log'}")
    if record is not None and not (folder / record).is_file():
        raise MeasureError(f"ngspice wrote no {record}, see {name}.log")
    return output


def printed_values(output, names):
    """The values that ngspice's print wrote as 'name = number', each exactly once."""
    values = {}
    for line in output.splitlines():
        name, equals, text = line.strip().partition(" = ")
        if equals and name in names:
            if name in values:
                raise MeasureError(f"{name} printed twice")
            try:
                values[name] = float(text.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{name} is not a number: {text!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return values

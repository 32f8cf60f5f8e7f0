import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def body_ports(schematic, cell="core"):
    """The BODY_ ports of cell in the schematic netlist, in order."""
    text = Path(schematic).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise NetlistError(f"{schematic}: no .subckt {cell}")
    ports = found.group(1).replace("\n+", " ").split()
    return [port for port in ports if port.upper().startswith("BODY_")]


def remove_well_caps(text, bodies, supply="VDD"):
    """Drop the one capacitor between each body net and the supply; each must be there exactly once."""
    lines = text.splitlines()
    kept, removed = [], {body: [] for body in bodies}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0][:1].upper() == "C":
            nets = {fields[1], fields[2]}
            for body in bodies:
                if nets == {body, supply}:
                    removed[body].append(float(fields[3]))
                    break
            else:
                kept.append(line)
            continue
        kept.append(line)
    for body, values in removed.items():
        if len(values) != 1:
            raise NetlistError(f"{len(values)} capacitors between {body} and {supply}, one expected")
    return "\n".join(kept) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/well_caps.py",
                                     description="Magic's extraction of core without each switch well's fixed "
                                                 "capacitance to its deep n-well, which the top level's well_junctions carry")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        bodies = body_ports(args.schematic)
        text, removed = remove_well_caps(Path(args.extracted).read_text(), bodies)
    except (OSError, NetlistError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    for body, values in removed.items():
        print(f"{body}: {values[0] * 1e15:.2f} fF to VDD left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())

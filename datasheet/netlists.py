from pathlib import Path

BLOCKS = {"zinlo_bias": "bias", "zinlo_core": "core", "zinlo_pass": "pass", "zinlo": "whole macro"}


class NetlistError(Exception):
    pass


def read_cells(path):
    """Map each block in a run's cells.spice to True when Magic extracted it, False for its schematic.

    signoff heads every cell that it writes there with "* NAME, extracted by Magic" or "* NAME".
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: the run left no netlist")
    lines = path.read_text().splitlines()
    cells = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] not in BLOCKS:
            continue
        name = fields[1]
        header = lines[number - 1].strip() if number else ""
        if header == f"* {name}, extracted by Magic":
            cells[name] = True
        elif header == f"* {name}":
            cells[name] = False
        else:
            raise NetlistError(f"{path}:{number + 1}: cell {name} has no line above it that names its netlist")
    if not cells:
        raise NetlistError(f"{path}: none of {', '.join(BLOCKS)} in the run's netlist")
    return cells


def series(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def describe(cells):
    """Words for one run's netlists, such as "bias, core and pass extracted"."""
    extracted = [BLOCKS[name] for name in BLOCKS if cells.get(name) is True]
    schematic = [BLOCKS[name] for name in BLOCKS if cells.get(name) is False]
    parts = []
    if extracted:
        parts.append(f"{series(extracted)} extracted")
    if schematic:
        parts.append(f"{series(schematic)} schematic")
    return ", ".join(parts)

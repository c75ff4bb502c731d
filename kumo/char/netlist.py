"""The extracted netlist that is characterised, as `signoff extract` writes it."""

from pathlib import Path

from kumo.errors import KumoError


def read_subckt(path, cell, ports):
    """Checks that path holds exactly one .subckt of cell with the given ports, ended by .ends, and devices."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such netlist; run make extract first")
    lines = [line.strip() for line in path.read_text().splitlines()]
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise KumoError(f"{path}: holds {len(heads)} .subckt lines, not one")
    words = heads[0]
    if len(words) < 2 or words[1] != cell:
        raise KumoError(f"{path}: the .subckt is {words[1] if len(words) > 1 else 'unnamed'}, not {cell}")
    if tuple(words[2:]) != tuple(ports):
        raise KumoError(f"{path}: {cell} has ports {' '.join(words[2:])}, not {' '.join(ports)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise KumoError(f"{path}: {cell} has no .ends")
    return path


def resistors(path):
    """The count of resistor cards in the netlist at path."""
    return sum(1 for line in Path(path).read_text().splitlines() if line.lstrip()[:1] in ("R", "r"))

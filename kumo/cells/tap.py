"""ku_tap: the library's tap slice."""

from kumo.cells.slice import Slice
from kumo.errors import SizeError


def build(name, sizes):
    cell = Slice(name, steps=sizes["steps"], hvt=True)
    cell.frame()
    return cell


def check(name, sizes):
    if sizes["steps"] < 2:
        raise SizeError(f"{name}: a slice is at least 2 grid steps wide (nwell.1), not {sizes['steps']}")

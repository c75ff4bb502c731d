"""ku_tap: the library's tap slice."""

from kumo.cells.slice import Slice


def build(name, sizes):
    cell = Slice(name, steps=sizes["steps"], hvt=True)
    cell.frame()
    return cell

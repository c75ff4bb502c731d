"""ku_tap, the library's tap slice, and ku_fill, the filler: one site each."""

from kumo.cells.slice import Slice
from kumo.errors import SizeError
from kumo.tech import slice as st


def build(name, sizes):
    cell = Slice(name, steps=sizes["steps"], hvt=True)
    cell.frame()
    return cell


def build_fill(name, sizes):
    cell = Slice(name, steps=sizes["steps"], hvt=True)
    cell.frame(taps=False)
    return cell


def check(name, sizes):
    if sizes["steps"] < 2:
        raise SizeError(f"{name}: a slice is at least 2 grid steps wide (nwell.1), not {sizes['steps']}")
    if sizes["steps"] % st.SITE_STEPS:
        raise SizeError(f"{name}: a row slice is a whole number of sites of {st.SITE_STEPS} grid steps, "
                        f"not {sizes['steps']} steps")

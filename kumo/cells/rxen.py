"""ku_rxen_N: the receiver with enable, Y = PAD & EN."""

from kumo.errors import SizeError


def check(name, sizes):
    raise SizeError(f"{name}: the receiver's generator is not drawn yet")


def build(name, sizes):
    check(name, sizes)

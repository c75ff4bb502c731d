"""ku_clamp_gg: the secondary clamp, a grounded-gate nfet and a pfet with its gate on VPWR."""

from kumo.errors import SizeError


def check(name, sizes):
    raise SizeError(f"{name}: the clamp's generator is not drawn yet")


def build(name, sizes):
    check(name, sizes)

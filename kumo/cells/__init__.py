"""Cell generators by family, and the ports of each family."""

from kumo.cells import inverter, tap, txoe
from kumo.errors import SizeError
from kumo.tech import slice as st
from kumo.tech.templates import check_fet

BUILDERS = {"tap": tap.build, "inv": inverter.build, "txoe": txoe.build}
CHECKS = {"tap": tap.check, "inv": inverter.check, "txoe": txoe.check}

# (port, LEF direction) in CDL order
PORTS = {
    "tap": [("VPWR", "INOUT"), ("VGND", "INOUT")],
    "inv": [("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "txoe": [("A", "INPUT"), ("OE", "INPUT"), ("PAD", "OUTPUT TRISTATE"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
}
ROW = {"tap": True, "inv": False, "txoe": True}
WELLTAP = {"tap": True, "inv": False, "txoe": False}


def check(name, sizes):
    """Stops with SizeError on any size that the family's generator refuses, before any view is written."""
    for key, value in sizes.items():
        if isinstance(value, dict):
            check_fet(value["kind"], value["w"], value["nf"], value["l"])
            limit = st.W_MAX.get(value["kind"])
            if limit is not None and value["w"] > limit:
                raise SizeError(f"{name}: w = {value['w'] / 1000:g} um of {key} ({value['kind']}) is above the "
                                f"{limit / 1000:g} um that the slice template's band takes")
    CHECKS[sizes["family"]](name, sizes)


def build(name, sizes):
    check(name, sizes)
    return BUILDERS[sizes["family"]](name, sizes)

"""Cell generators by family, and the ports of each family."""

from kumo.cells import clamp, inverter, logic, rxen, tap, txoe
from kumo.errors import SizeError
from kumo.tech import slice as st
from kumo.tech.templates import check_fet

BUILDERS = {"tap": tap.build, "fill": tap.build_fill, "inv": inverter.build, "txoe": txoe.build,
            "rxen": rxen.build, "clamp": clamp.build, "inverter": logic.build_inverter, "tie": logic.build_tie}
CHECKS = {"tap": tap.check, "fill": tap.check, "inv": inverter.check, "txoe": txoe.check,
          "rxen": rxen.check, "clamp": clamp.check, "inverter": logic.check_inverter, "tie": logic.check_tie}

# (port, LEF direction) in CDL order
PORTS = {
    "tap": [("VPWR", "INOUT"), ("VGND", "INOUT")],
    "fill": [("VPWR", "INOUT"), ("VGND", "INOUT")],
    "inv": [("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "txoe": [("A", "INPUT"), ("OE", "INPUT"), ("PAD", "OUTPUT TRISTATE"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "rxen": [("PAD", "INPUT"), ("EN", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "clamp": [("PAD", "INOUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "inverter": [("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
    "tie": [("HI", "OUTPUT"), ("LO", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
}
# LEF class of each family; the study's inverters are no row cells
LEF_CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "inv": "BLOCK", "txoe": "CORE", "rxen": "CORE",
             "clamp": "CORE", "inverter": "CORE", "tie": "CORE"}


def check(name, sizes):
    """Stops with SizeError on any size that the family's generator refuses, before any view is written."""
    for key, value in sizes.items():
        if isinstance(value, dict):
            try:
                check_fet(value["kind"], value["w"], value["nf"], value["l"])
            except SizeError as error:
                raise SizeError(f"{name}: {key}: {error}") from None
            limit = st.W_MAX.get(value["kind"])
            if limit is not None and value["w"] > limit:
                raise SizeError(f"{name}: w = {value['w'] / 1000:g} um of {key} ({value['kind']}) is above the "
                                f"{limit / 1000:g} um that the slice template's band takes")
    CHECKS[sizes["family"]](name, sizes)


def build(name, sizes):
    check(name, sizes)
    return BUILDERS[sizes["family"]](name, sizes)

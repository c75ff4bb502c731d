"""Cell generators by family, and the ports of each family."""

from kumo.cells import inverter, tap

BUILDERS = {"tap": tap.build, "inv": inverter.build}

# (port, LEF direction) in CDL order
PORTS = {
    "tap": [("VPWR", "INOUT"), ("VGND", "INOUT")],
    "inv": [("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT"), ("VGND", "INOUT")],
}
ROW = {"tap": True, "inv": False}
WELLTAP = {"tap": True, "inv": False}


def build(name, sizes):
    return BUILDERS[sizes["family"]](name, sizes)

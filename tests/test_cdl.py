import pytest

from conftest import CASES, ROOT, sizes_tables
from kumo import sizes
from kumo.views import cdl

INVERTER_DEVICES = {"XMN": "nfet", "XMP": "pfet"}  # CDL instance -> fet of sizes.toml
DRIVER_STAGES = ["inv", "nand", "nor", "out"]
TWO_INPUT_STAGES = ["nand", "nor"]  # one CDL device for each input, suffixed 0 and 1, each of nf fingers


def devices_of(text):
    """{instance: (model, {parameter: value})} from the device lines of a CDL text."""
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *fields = line.split()
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            devices[name] = (models[0] if models else None, parameters)
    return devices


def nm(um):
    return round(float(um) * 1000)


def device(fet, m):
    return f"sky130_fd_pr__{fet['kind']}", {"w": nm(fet["w"]), "l": nm(fet["l"]), "m": m}


def inverter_devices(table):
    return {name: device(table[key], table[key]["nf"]) for name, key in INVERTER_DEVICES.items()}


def driver_devices(table):
    devices = {}
    for stage in DRIVER_STAGES:
        for side in "np":
            fet = table[f"{stage}_{side}"]
            name = f"XM{stage.upper()}{side.upper()}"
            if stage in TWO_INPUT_STAGES:
                devices.update({f"{name}{number}": device(fet, fet["nf"]) for number in range(2)})
            else:
                devices[name] = device(fet, fet["nf"])
    return devices


EXPECTED = {"inv": inverter_devices, "txoe": driver_devices}  # family -> CDL devices its sizes give
CHECKED = [name for name, table in sizes_tables().items() if table["family"] in EXPECTED]


def device_faults(text, table):
    devices = devices_of(text)
    expected = EXPECTED[table["family"]](table)
    faults = [f"{name} is not a fet of the cell" for name in sorted(set(devices) - set(expected))]
    for name, (model, sizes) in expected.items():
        if name not in devices:
            faults.append(f"{name} is missing")
            continue
        found, parameters = devices[name]
        if found != model:
            faults.append(f"{name} is {found}, sizes give {model}")
        for parameter, wanted in sizes.items():
            if parameter not in parameters:
                faults.append(f"{name} lacks {parameter}")
                continue
            value = int(parameters[parameter]) if parameter == "m" else nm(parameters[parameter])
            if value != wanted:
                faults.append(f"{name} {parameter} = {parameters[parameter]}, sizes give {wanted}")
    return faults


@pytest.fixture(scope="module")
def texts(built):
    return {name: (built / f"{name}.cdl").read_text() for name in sizes_tables()}


@pytest.mark.parametrize("cell", CHECKED)
def test_cdl_matches_sizes(texts, cell):
    assert device_faults(texts[cell], sizes_tables()[cell]) == []


def test_tap_cdl_has_no_devices(texts):
    assert devices_of(texts["ku_tap"]) == {}


# GARBLED CDL
@pytest.mark.parametrize("old, new", [
    ("XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 ", "XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.005 "),
    ("XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.6 ", "XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.595 "),
    ("l=0.15 m=4\nXMP", "l=0.155 m=4\nXMP"),
    ("m=4\nXMP", "m=3\nXMP"),
    ("m=4\n.ENDS", "m=5\n.ENDS"),
    (" m=4\nXMP", "\nXMP"),
    ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
    ("XMP", "*XMP"),
    (".ENDS", "XMX Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1\n.ENDS"),
], ids=["nfet w", "pfet w", "nfet l", "nfet m", "pfet m", "nfet without m", "pfet kind", "pfet missing",
        "extra device"])
def test_cdl_change_is_caught(texts, old, new):
    text = texts["inv_1000_1600_4"]
    assert old in text
    assert device_faults(text.replace(old, new), sizes_tables()["inv_1000_1600_4"]) != []


@pytest.mark.parametrize("old, new", [
    ("XMINVN OEB OE VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 ",
     "XMINVN OEB OE VGND VGND sky130_fd_pr__nfet_01v8 w=0.655 "),
    ("XMNORP1 NG OEB PY VPWR sky130_fd_pr__pfet_01v8_hvt w=1.6 ",
     "XMNORP1 NG OEB PY VPWR sky130_fd_pr__pfet_01v8_hvt w=1.595 "),
    ("l=0.18 m=8\nXMOUTP", "l=0.185 m=8\nXMOUTP"),
    ("m=8\nXMOUTP", "m=7\nXMOUTP"),
    ("m=2\nXMNANDN1", "m=1\nXMNANDN1"),
    ("XMNANDN1", "*XMNANDN1"),
    ("XMNORP1", "*XMNORP1"),
    (".ENDS", "XMNORN2 NG OEB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n.ENDS"),
    ("XMOUTP PAD PG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt", "XMOUTP PAD PG VPWR VPWR sky130_fd_pr__pfet_01v8"),
    ("XMINVN OEB OE VGND VGND sky130_fd_pr__nfet_01v8", "XMINVN OEB OE VGND VGND sky130_fd_pr__pfet_01v8_hvt"),
], ids=["inverter w", "nor pfet w", "output nfet l", "output nfet m", "nand finger m", "nand finger missing",
        "nor finger missing", "nor finger added", "output pfet kind", "inverter kind"])
def test_driver_cdl_change_is_caught(texts, old, new):
    text = texts["ku_txoe_8"]
    assert text.count(old) == 1
    assert device_faults(text.replace(old, new), sizes_tables()["ku_txoe_8"]) != []


def test_nf_of_a_two_input_stage_counts_the_fingers_of_each_device():
    table = sizes.cell("ku_txoe_8", CASES / "txoe" / "nand_n_nf2.toml")
    devices = devices_of(cdl.text("ku_txoe_8", table, templates=ROOT / "cdl" / "templates"))
    assert {name: int(parameters["m"]) for name, (_, parameters) in devices.items() if name.startswith("XMNAND")} == \
        {"XMNANDN0": 2, "XMNANDN1": 2, "XMNANDP0": 1, "XMNANDP1": 1}

import pytest

from conftest import sizes_tables

DEVICES = {"XMN": "nfet", "XMP": "pfet"}  # CDL instance -> fet of sizes.toml
INVERTERS = [name for name, table in sizes_tables().items() if table["family"] == "inv"]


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


def device_faults(text, table):
    devices = devices_of(text)
    faults = [f"{name} is not a fet of the cell" for name in sorted(set(devices) - set(DEVICES))]
    for name, key in DEVICES.items():
        fet = table[key]
        if name not in devices:
            faults.append(f"{name} is missing")
            continue
        model, parameters = devices[name]
        if model != f"sky130_fd_pr__{fet['kind']}":
            faults.append(f"{name} is {model}, sizes give {fet['kind']}")
        for parameter, wanted in (("w", nm(fet["w"])), ("l", nm(fet["l"])), ("m", fet["nf"])):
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


@pytest.mark.parametrize("cell", INVERTERS)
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

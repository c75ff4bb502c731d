import pytest

from conftest import CASES, assert_built, assert_refused, sizes_tables, views_of_cases
from kumo import cells, sizes
from kumo.tech import slice as st
from kumo.views import access
from test_cdl import devices_of, nm

RECEIVER = "ku_rxen_1"
VIEWS = ["gds", "cdl"]
CDL_DEVICES = {"XMPADN": "pad_n", "XMPADP": "pad_p", "XMENN": "en_n", "XMENP": "en_p", "XMOUTN": "out_n",
               "XMOUTP": "out_p"}
REFUSED = [
    *((f"{device}_l0255.toml", f"{device} has l = 0.255 um, above the 0.25 um") for device in CDL_DEVICES.values()),
    ("en_n_l0182.toml", "l = 0.182 um is off the 5 nm grid"),
    ("en_n_w1065.toml", "w = 1.065 um of en_n"),
    ("out_p_w1705.toml", "w = 1.705 um of out_p"),
    ("pad_n_nf0.toml", "pad_n: nf = 0"),
    ("no_en_n.toml", "[ku_rxen_1]: lacks en_n"),
    ("out_pp.toml", "[ku_rxen_1]: lacks out_p (unknown keys out_pp)"),
    ("out_p_pfet_01v8.toml", "out_p must be pfet_01v8_hvt"),
]
BUILT = ["en_n_w1060.toml", "out_p_w1700_nf3.toml", "l0180_nf3.toml", "l0200_nf3.toml", "l0250_nf3.toml",
         "l0250_nf1.toml", "out_n_nf2_l0250.toml", "pad_n_l0180.toml", "out_n_l0180.toml", "pad_p_nf2.toml",
         "all_l0250_nf_unequal.toml", *(f"{device}_l0250.toml" for device in CDL_DEVICES.values())]


# COMMAND LINE
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return views_of_cases(tmp_path_factory, RECEIVER, CASES / "rxen", [name for name, _ in REFUSED] + BUILT, VIEWS)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name, named", REFUSED)
def test_receiver_refused_and_nothing_written(runs, name, named, view):
    assert_refused(*runs[name, view], named)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name", BUILT)
def test_receiver_builds(runs, name, view):
    assert_built(*runs[name, view], f"{RECEIVER}.{view}")


@pytest.mark.parametrize("name", BUILT)
def test_receiver_cases_keep_their_access_points(runs, name):
    result, folder = runs[name, "gds"]
    assert result.returncode == 0, result.stderr
    found = access.cell_points(str(folder / f"{RECEIVER}.gds"), RECEIVER, cells.PORTS["rxen"])
    assert {pin: len(points) for pin, points in found.items() if len(points) < access.LEAST_POINTS} == {}


# PINS ON GRID LINES
def pins_of(name):
    built = cells.build(RECEIVER, sizes.cell(RECEIVER, CASES / "rxen" / name))
    return {label.name: label.xy for label in built.labels if label.name not in ("VPWR", "VGND")}


STRIPES = {"PAD": (2100, 3070), "EN": (2100, 3070), "Y": (1445, 3070)}  # y0, y1 of each pin's met1 stripe


@pytest.mark.parametrize("name", BUILT)
def test_pins_on_grid_lines(name):
    pins = pins_of(name)
    assert sorted(pins) == ["EN", "PAD", "Y"]
    for pin, (x0, y0, x1, y1) in pins.items():
        assert (x0 + x1) // 2 % st.GRID_STEP == 0
        assert (x1 - x0, (y0, y1)) == (st.PIN_STRIPE, STRIPES[pin])


def test_pad_pin_stays_on_grid_line_1():
    assert {pins_of(name)["PAD"][0] + st.PIN_STRIPE // 2 for name in BUILT} == {st.GRID_STEP}


# SCHEMATIC
@pytest.mark.parametrize("receiver", [name for name, table in sizes_tables().items() if table["family"] == "rxen"])
def test_cdl_matches_sizes(built, receiver):
    table = sizes_tables()[receiver]
    devices = devices_of((built / f"{receiver}.cdl").read_text())
    assert sorted(devices) == sorted(CDL_DEVICES)
    for name, key in CDL_DEVICES.items():
        model, parameters = devices[name]
        assert model == f"sky130_fd_pr__{table[key]['kind']}"
        assert (nm(parameters["w"]), nm(parameters["l"]), int(parameters["m"])) == \
            (nm(table[key]["w"]), nm(table[key]["l"]), table[key]["nf"])

import pytest

from conftest import CASES, ROOT, assert_built, assert_refused, kumo_many, views_of_cases
from kumo import cells
from kumo import sizes as sizes_file
from kumo.cells.slice import PAD_Y, bbox_of
from kumo.errors import SizeError
from kumo.tech import slice as st
from kumo.tech.rules import rule
from kumo.tech.templates import fet
from kumo.views import access


def inverter(nfet_w=1000, pfet_w=1600, nf=1, l=150, nfet_kind="nfet_01v8", pfet_kind="pfet_01v8"):
    return {"family": "inv",
            "nfet": {"kind": nfet_kind, "w": nfet_w, "nf": nf, "l": l},
            "pfet": {"kind": pfet_kind, "w": pfet_w, "nf": nf, "l": l}}


# TEMPLATE LIMITS
@pytest.mark.parametrize("kind, w, nf, l, named", [
    ("nfet_01v8", 1000, 0, 150, "nf = 0"),
    ("nfet_01v8", 1000, -1, 150, "nf = -1"),
    ("nfet_01v8", 415, 1, 150, "w = 0.415 um"),
    ("nfet_01v8", 1000, 1, 152, "0.152 um is off the 5 nm grid"),
    ("nfet_01v8", 1000, 1, 145, "l = 0.145 um"),
    ("nfet_01v8", 1000, 1, 20205, "l = 20.205 um"),
    ("nokit_nfet", 1000, 1, 150, "nokit_nfet"),
])
def test_template_refuses(kind, w, nf, l, named):
    with pytest.raises(SizeError, match=named):
        fet(kind, w, nf, l)


@pytest.mark.parametrize("kind, w, nf, l", [
    ("nfet_01v8", 1000, 1, 150),
    ("nfet_01v8", 420, 1, 150),
    ("nfet_01v8", 1000, 1, 155),
    ("nfet_01v8", 1000, 1, 20200),
    ("pfet_01v8_hvt", 420, 1, 150),
])
def test_template_takes(kind, w, nf, l):
    assert fet(kind, w, nf, l)[1] == {"kind": kind, "w": w, "nf": nf, "l": l}


# PITCH OF A LONGER DEVICE
@pytest.mark.parametrize("l, pitch", [(150, 430), (150, 530), (250, 530), (180, 460)])
def test_template_takes_a_pitch_that_holds_the_finger(l, pitch):
    assert fet("nfet_01v8", 1000, 2, l, pitch)[1]["pitch"] == pitch


@pytest.mark.parametrize("l, pitch", [(150, 425), (250, 525), (180, 455), (150, 432)])
def test_template_refuses_a_pitch_too_narrow_or_off_grid(l, pitch):
    with pytest.raises(SizeError, match="does not hold"):
        fet("nfet_01v8", 1000, 2, l, pitch)


# SLICE BAND LIMITS
def test_largest_w_per_finger():
    assert st.W_MAX == {"nfet_01v8": 1060, "pfet_01v8": 1700, "pfet_01v8_hvt": 1700}


@pytest.mark.parametrize("sizes, named", [
    (inverter(nfet_w=1065), "w = 1.065 um of nfet "),
    (inverter(pfet_w=1705), "w = 1.705 um of pfet "),
])
def test_slice_refuses_w_above_band(sizes, named):
    with pytest.raises(SizeError, match=named):
        cells.build("inv_case", sizes)


@pytest.mark.parametrize("sizes", [inverter(nfet_w=1060), inverter(pfet_w=1700)])
def test_slice_takes_largest_w(sizes):
    assert cells.build("inv_case", sizes).steps >= 2


def test_inverter_refuses_unequal_fingers():
    sizes = inverter(nf=4)
    sizes["pfet"]["nf"] = 5
    with pytest.raises(SizeError, match="nf and l must agree"):
        cells.build("inv_case", sizes)


# COMMAND LINE WRITES NOTHING
REFUSED = [
    ("device_sizes.toml", "inv_nf0", "nf = 0"),
    ("device_sizes.toml", "inv_nw0415", "w = 0.415 um"),
    ("l_off_grid.toml", "inv_l0152", "l = 0.152 um is off the 5 nm grid"),
    ("device_sizes.toml", "inv_l0145", "l = 0.145 um"),
    ("device_sizes.toml", "inv_nokit", "nokit_nfet"),
    ("device_sizes.toml", "inv_nw1065", "w = 1.065 um"),
    ("device_sizes.toml", "inv_pw1705", "w = 1.705 um"),
    ("device_sizes.toml", "tap_steps1", "at least 2 grid steps"),
    ("device_sizes.toml", "tap_steps3", "whole number of sites"),
    ("device_sizes.toml", "fill_steps3", "whole number of sites"),
]
AT_LIMIT = ["inv_nw0420", "inv_nw1060", "inv_pw1700", "fill_steps4"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each case built by the command line into a folder of its own, all at once."""
    cases = [(sizes, cell) for sizes, cell, _ in REFUSED] + [("device_sizes.toml", cell) for cell in AT_LIMIT]
    folders = [tmp_path_factory.mktemp(cell) for _, cell in cases]
    results = kumo_many([("gds", cell, "--sizes", CASES / sizes, "--out", folder / f"{cell}.gds")
                         for (sizes, cell), folder in zip(cases, folders)])
    return {cell: (result, folder) for (_, cell), result, folder in zip(cases, results, folders)}


@pytest.mark.parametrize("sizes, cell, named", REFUSED)
def test_command_line_refuses_and_writes_nothing(runs, sizes, cell, named):
    assert_refused(*runs[cell], named)


@pytest.mark.parametrize("cell", AT_LIMIT)
def test_command_line_builds_at_limit(runs, cell):
    assert_built(*runs[cell], f"{cell}.gds")


# DRIVER ON THE COMMAND LINE
DRIVER = "ku_txoe_8"
VIEWS = ["gds", "cdl"]
DRIVER_DEVICES = [f"{stage}_{side}" for stage in ("inv", "nand", "nor", "out") for side in "np"]
DRIVER_REFUSED = [
    ("out_n_w1065.toml", "w = 1.065 um"),
    ("out_p_w1705.toml", "w = 1.705 um"),
    ("out_n_nf0.toml", "out_n: nf = 0"),
    ("inv_n_nf0.toml", "inv_n: nf = 0"),
    ("nand_n_nf0.toml", "nand_n: nf = 0"),
    ("nor_p_nf0.toml", "nor_p: nf = 0"),
    ("out_n_l0145.toml", "l = 0.145 um"),
    ("out_p_pfet_01v8.toml", "out_p must be pfet_01v8_hvt"),
    ("nor_p_pfet_01v8.toml", "nor_p must be pfet_01v8_hvt"),
    *((f"{device}_l0255.toml", f"{device} has l = 0.255 um, above the 0.25 um") for device in DRIVER_DEVICES),
]
DRIVER_BUILT = ["out_n_w1060.toml", "out_p_w1700.toml", "out_n_l0150.toml", "out_n_l0180.toml", "nor_p_l0180.toml",
                "nand_n_nf2.toml", "nor_p_nf2.toml", "predriver_nf3.toml", "predriver_nf2_l0250.toml",
                "off_l0250_nf_unequal.toml", *(f"{device}_l0250.toml" for device in DRIVER_DEVICES)]


@pytest.fixture(scope="module")
def driver_runs(tmp_path_factory):
    names = [sizes for sizes, _ in DRIVER_REFUSED] + DRIVER_BUILT
    return views_of_cases(tmp_path_factory, DRIVER, CASES / "txoe", names, VIEWS)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("sizes, named", DRIVER_REFUSED)
def test_driver_refused_and_nothing_written(driver_runs, sizes, named, view):
    assert_refused(*driver_runs[sizes, view], named)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("sizes", DRIVER_BUILT)
def test_driver_builds(driver_runs, sizes, view):
    assert_built(*driver_runs[sizes, view], f"{DRIVER}.{view}")


@pytest.mark.parametrize("sizes", DRIVER_BUILT)
def test_driver_cases_keep_their_access_points(driver_runs, sizes):
    result, folder = driver_runs[sizes, "gds"]
    assert result.returncode == 0, result.stderr
    found = access.cell_points(str(folder / f"{DRIVER}.gds"), DRIVER, cells.PORTS["txoe"])
    assert {pin: len(points) for pin, points in found.items() if len(points) < access.LEAST_POINTS} == {}


def test_predriver_nf_counts_fingers_of_each_device():
    table = sizes_file.cell(DRIVER, CASES / "txoe" / "predriver_nf3.toml")
    built = cells.build(DRIVER, table)
    fingers = {device.name: device.params["nf"] for device in built.devices}
    assert fingers == {"MINVN": 3, "MINVP": 1, "MNANDN": 6, "MNANDP": 4, "MNORN": 4, "MNORP": 6, "MOUTN": 8,
                       "MOUTP": 8}


# DRIVER PAD BAR
def driver(out_n=(150, 8), out_p=(150, 8)):
    table = sizes_file.cell(DRIVER, ROOT / "sizes.toml")
    for key, (l, nf) in (("out_n", out_n), ("out_p", out_p)):
        table[key] = dict(table[key], l=l, nf=nf)
    return table


def output_drains(cell):
    return [bbox_of(pin) for device in cell.devices if device.name.startswith("MOUT")
            for key, pin in device.pins.items() if key[0] == "D"]


@pytest.mark.parametrize("nf", [1, 4])
@pytest.mark.parametrize("l", [150, 180, 200, 250])
def test_driver_pad_bar_crosses_two_grid_lines(l, nf):
    cell = cells.build(DRIVER, driver((l, nf), (l, nf)))
    (x0, y0, x1, y1), = [label.xy for label in cell.labels if label.name == "PAD"]
    half_cut = rule("via.1a") // 2
    lines = [k * st.GRID_STEP for k in range(cell.steps + 1)
             if x0 <= k * st.GRID_STEP - half_cut and k * st.GRID_STEP + half_cut <= x1]
    assert len(lines) >= 2
    assert y0 <= PAD_Y - half_cut and PAD_Y + half_cut <= y1


@pytest.mark.parametrize("out_n, out_p", [((250, 1), (150, 3)), ((150, 3), (250, 1))])
def test_driver_pad_bar_spans_every_drain_in_both_orders(out_n, out_p):
    cell = cells.build(DRIVER, driver(out_n, out_p))
    (x0, _, x1, _), = [label.xy for label in cell.labels if label.name == "PAD"]
    columns = output_drains(cell)
    assert len(columns) == 3
    assert all(x0 <= cx0 and cx1 <= x1 for cx0, _, cx1, _ in columns)
    assert x1 <= cell.width - rule("m1.2") // 2

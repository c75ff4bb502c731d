import pytest

from conftest import CASES, assert_built, assert_refused, sizes_tables, views_of_cases
from kumo import cells
from kumo.cells import clamp
from kumo.cells.slice import bbox_of
from kumo.tech import slice as st
from kumo.tech.rules import rule
from test_cdl import devices_of

CELL = "ku_clamp_gg"
VIEWS = ["gds", "cdl"]
REFUSED = [
    ("l_off_grid.toml", "l = 0.502 um is off the 5 nm grid"),
    ("nfet_l2005.toml", "l = 2.005 um of nfet is above the 2 um"),
    ("pfet_l2005.toml", "l = 2.005 um of pfet is above the 2 um"),
    ("nfet_w1065.toml", "w = 1.065 um of nfet"),
    ("pfet_w1705.toml", "w = 1.705 um of pfet"),
    ("no_pfet.toml", "[ku_clamp_gg]: lacks pfet"),
    ("pfet_misspelt.toml", "[ku_clamp_gg]: lacks pfet (unknown keys ptef)"),
    ("pfet_01v8.toml", "pfet is pfet_01v8, and the clamp's pfet must be pfet_01v8_hvt"),
]
BUILT = ["l2000.toml", "l2000_nf8.toml", "nfet_w1060.toml", "pfet_w1700.toml"]


def clamp_sizes(nfet_l=500, pfet_l=500, nfet_nf=4, pfet_nf=4):
    return {"family": "clamp",
            "nfet": {"kind": "nfet_01v8", "w": 1000, "nf": nfet_nf, "l": nfet_l},
            "pfet": {"kind": "pfet_01v8_hvt", "w": 1000, "nf": pfet_nf, "l": pfet_l}}


def pad_bar(cell):
    (label,) = [label for label in cell.labels if label.name == "PAD"]
    assert label.layer == "met1"
    return label.xy


def drain_columns(cell):
    return [bbox_of(pin) for device in cell.devices for key, pin in device.pins.items() if key[0] == "D"]


# COMMAND LINE
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return views_of_cases(tmp_path_factory, CELL, CASES / "clamp", [sizes for sizes, _ in REFUSED] + BUILT, VIEWS)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("sizes, named", REFUSED)
def test_refused_and_nothing_written(runs, sizes, named, view):
    assert_refused(*runs[sizes, view], named)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("sizes", BUILT)
def test_built_at_limit(runs, sizes, view):
    assert_built(*runs[sizes, view], f"{CELL}.{view}")


# PAD BAR
@pytest.mark.parametrize("nf", [1, 4])
@pytest.mark.parametrize("l", [150, 250, 500, clamp.L_MAX])
def test_pad_bar_crosses_two_grid_lines(l, nf):
    cell = cells.build(CELL, clamp_sizes(l, l, nf, nf))
    x0, y0, x1, y1 = pad_bar(cell)
    half_cut = 75
    lines = [k * st.GRID_STEP for k in range(cell.steps + 1) if x0 <= k * st.GRID_STEP - half_cut
             and k * st.GRID_STEP + half_cut <= x1]
    assert len(lines) >= 2
    assert y0 <= clamp.PAD_Y - half_cut and clamp.PAD_Y + half_cut <= y1
    assert cell.steps % st.SITE_STEPS == 0


@pytest.mark.parametrize("sizes", [
    clamp_sizes(nfet_l=clamp.L_MAX, pfet_l=150, nfet_nf=1, pfet_nf=3),
    clamp_sizes(nfet_l=150, pfet_l=clamp.L_MAX, nfet_nf=3, pfet_nf=1),
])
def test_pad_bar_spans_every_drain_in_both_orders(sizes):
    cell = cells.build(CELL, sizes)
    x0, _, x1, _ = pad_bar(cell)
    columns = drain_columns(cell)
    assert len(columns) == 3
    assert all(x0 <= cx0 and cx1 <= x1 for cx0, _, cx1, _ in columns)
    assert x1 <= cell.width - rule("m1.2") // 2


# SCHEMATIC
def test_schematic_ties_gates_to_sources(built):
    table = sizes_tables()[CELL]
    with open(built / f"{CELL}.cdl") as handle:
        text = handle.read()
    lines = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}
    assert lines == {"XMN": ["PAD", "VGND", "VGND", "VGND"], "XMP": ["PAD", "VPWR", "VPWR", "VPWR"]}
    for name, key in (("XMN", "nfet"), ("XMP", "pfet")):
        model, parameters = devices_of(text)[name]
        fet = table[key]
        assert model == f"sky130_fd_pr__{fet['kind']}"
        assert parameters == {"w": f"{fet['w']:g}", "l": f"{fet['l']:g}", "m": str(fet["nf"])}

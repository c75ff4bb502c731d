import pytest

from conftest import CASES, assert_built, assert_refused, sizes_tables, views_of_cases
from kumo import cells, sizes
from kumo.tech import slice as st
from kumo.views import access
from test_cdl import devices_of, nm

LOGIC = CASES / "logic"
VIEWS = ["gds", "cdl"]
INVERTER, TIE = "ku_inv_4", "ku_tiehl"
INVERTER_REFUSED = [
    ("inv_nfet_l0255.toml", "nfet has l = 0.255 um, above the 0.25 um"),
    ("inv_pfet_l0255.toml", "pfet has l = 0.255 um, above the 0.25 um"),
    ("inv_pfet_01v8.toml", "pfet must be pfet_01v8_hvt"),
    ("inv_nfet_w1065.toml", "w = 1.065 um of nfet"),
    ("inv_nfet_nf0.toml", "nfet: nf = 0"),
]
INVERTER_BUILT = ["inv_l0250.toml", "inv_l0180_nf3.toml", "inv_nf1_widest.toml", "inv_nf_unequal.toml"]
TIE_REFUSED = [
    ("tie_nfet_l0180.toml", "nfet has l = 0.18 um; the tie cell is drawn at l = 0.15 um only"),
    ("tie_pfet_nf2.toml", "pfet has nf = 2; the tie cell is drawn with one finger"),
    ("tie_pfet_01v8.toml", "pfet must be pfet_01v8_hvt"),
]
TIE_BUILT = ["tie_widest.toml", "tie_narrow.toml"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = views_of_cases(tmp_path_factory, INVERTER, LOGIC, [n for n, _ in INVERTER_REFUSED] + INVERTER_BUILT,
                           VIEWS)
    found.update(views_of_cases(tmp_path_factory, TIE, LOGIC, [n for n, _ in TIE_REFUSED] + TIE_BUILT, VIEWS))
    return found


# COMMAND LINE
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name, named", INVERTER_REFUSED + TIE_REFUSED)
def test_refused_and_nothing_written(runs, name, named, view):
    assert_refused(*runs[name, view], named)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name", INVERTER_BUILT + TIE_BUILT)
def test_builds(runs, name, view):
    cell = INVERTER if name.startswith("inv") else TIE
    assert_built(*runs[name, view], f"{cell}.{view}")


@pytest.mark.parametrize("name", INVERTER_BUILT + TIE_BUILT)
def test_cases_keep_their_access_points(runs, name):
    cell, family = (INVERTER, "inverter") if name.startswith("inv") else (TIE, "tie")
    result, folder = runs[name, "gds"]
    assert result.returncode == 0, result.stderr
    found = access.cell_points(str(folder / f"{cell}.gds"), cell, cells.PORTS[family])
    assert {pin: len(points) for pin, points in found.items() if len(points) < access.LEAST_POINTS} == {}


# PINS ON GRID LINES
def pins_of(cell, name):
    built = cells.build(cell, sizes.cell(cell, LOGIC / name))
    return {label.name: label.xy for label in built.labels if label.name not in ("VPWR", "VGND")}


@pytest.mark.parametrize("cell, name", [(INVERTER, n) for n in INVERTER_BUILT] + [(TIE, n) for n in TIE_BUILT])
def test_pins_on_grid_lines(cell, name):
    pins = pins_of(cell, name)
    assert sorted(pins) == (["A", "Y"] if cell == INVERTER else ["HI", "LO"])
    for x0, _, x1, _ in pins.values():
        assert (x0 + x1) // 2 % st.GRID_STEP == 0 and x1 - x0 == st.PIN_STRIPE


def test_inverter_input_stays_on_grid_line_1():
    assert {pins_of(INVERTER, name)["A"][0] + st.PIN_STRIPE // 2 for name in INVERTER_BUILT} == {st.GRID_STEP}


# SCHEMATIC
@pytest.mark.parametrize("cell", [INVERTER, TIE])
def test_cdl_matches_sizes(built, cell):
    table = sizes_tables()[cell]
    devices = devices_of((built / f"{cell}.cdl").read_text())
    assert sorted(devices) == ["XMN", "XMP"]
    for name, key in (("XMN", "nfet"), ("XMP", "pfet")):
        model, parameters = devices[name]
        assert model == f"sky130_fd_pr__{table[key]['kind']}"
        assert (nm(parameters["w"]), nm(parameters["l"]), int(parameters["m"])) == \
            (nm(table[key]["w"]), nm(table[key]["l"]), table[key]["nf"])


def test_tie_outputs_are_driven_through_channels_with_no_gate_on_a_rail(built):
    # drain, gate, source of each device: the nfet pulls LO to VGND with its gate on HI, the pfet HI to VPWR
    lines = {line.split()[0]: line.split()[1:4] for line in (built / f"{TIE}.cdl").read_text().splitlines()
             if line.startswith("XM")}
    assert lines == {"XMN": ["LO", "HI", "VGND"], "XMP": ["HI", "LO", "VPWR"]}

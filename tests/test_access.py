import gdstk
import pytest

from conftest import CASES, in_pool, kumo, kumo_many, sizes_tables
from kumo import cells
from kumo.errors import KumoError
from kumo.views import access, lef
from test_lef import write_layout

PORTS = [("A", "INPUT"), ("Y", "OUTPUT")]
PIN = ("met1", 745, 2435, 975, 2665)  # A around the one crossing (860, 2550)
LABELS = [("A", 860, 2550, "met1"), ("Y", 215, 4500, "met1")]
OTHER_PIN = ("met1", 100, 4000, 330, 5000)


def points_of(tmp_path, shapes, labels=LABELS, boundary=(0, 0, 1720, 5780)):
    path = write_layout(tmp_path / "small.gds", shapes, labels, boundary=boundary)
    return access.cell_points(str(path), "small", PORTS)["A"]


# TRACKS
def test_tracks_of_a_slice():
    xs, ys = access.tracks((0, 0, 9460, 5780))
    assert xs == [430 * k for k in range(1, 22)]
    assert ys == [170 + 340 * k for k in range(17)]


def test_tracks_leave_out_the_edges():
    xs, ys = access.tracks((0, 0, 860, 680))
    assert xs == [430]
    assert ys == [170, 510]


def test_lone_crossing_is_an_access_point(tmp_path):
    assert points_of(tmp_path, [PIN, OTHER_PIN]) == [(860, 2550)]


# CUT INSIDE THE PIN
@pytest.mark.parametrize("pin, counted", [
    (("met1", 745, 2435, 935, 2665), True),  # the cut's right edge on the pin's edge
    (("met1", 745, 2435, 930, 2665), False),  # the cut 5 nm past the pin's edge
    (("met1", 785, 2475, 975, 2665), True),  # the cut's lower left corner on the pin's corner
    (("met1", 790, 2475, 975, 2665), False),
    (("met1", 785, 2480, 975, 2665), False),
], ids=["edge", "5 nm past", "corner", "5 nm past left", "5 nm past below"])
def test_cut_must_lie_inside_the_pin(tmp_path, pin, counted):
    assert points_of(tmp_path, [pin, OTHER_PIN]) == ([(860, 2550)] if counted else [])


def test_cut_over_two_abutting_pin_shapes_counts(tmp_path):
    halves = [("met1", 745, 2435, 860, 2665), ("met1", 860, 2435, 975, 2665)]
    assert points_of(tmp_path, halves + [OTHER_PIN]) == [(860, 2550)]


# SPACING TO OTHER NETS: 130 nm of landing (75 + 55) plus 140 nm of m1.2 or m2.2 on the narrow side
@pytest.mark.parametrize("metal", ["met1", "met2"])
@pytest.mark.parametrize("shape, counted", [
    ((1130, 1500, 1360, 3500), True),  # right, at exactly the spacing
    ((1125, 1500, 1360, 3500), False),  # right, 5 nm closer
    ((360, 1500, 590, 3500), True),  # left, at exactly the spacing
    ((360, 1500, 595, 3500), False),
    ((200, 2820, 1500, 3050), True),  # above
    ((200, 2815, 1500, 3050), False),
    ((200, 2050, 1500, 2280), True),  # below
    ((200, 2050, 1500, 2285), False),
], ids=["right", "right 5 nm closer", "left", "left 5 nm closer", "above", "above 5 nm closer", "below",
        "below 5 nm closer"])
def test_other_net_keeps_its_spacing(tmp_path, metal, shape, counted):
    assert points_of(tmp_path, [PIN, OTHER_PIN, (metal, *shape)]) == ([(860, 2550)] if counted else [])


@pytest.mark.parametrize("metal", ["met1", "met2"])
def test_one_orientation_must_clear_every_side(tmp_path, metal):
    right, above = (metal, 1130, 1500, 1360, 2500), (metal, 200, 2820, 1000, 3050)
    assert points_of(tmp_path, [PIN, OTHER_PIN, right]) == [(860, 2550)]
    assert points_of(tmp_path, [PIN, OTHER_PIN, above]) == [(860, 2550)]
    assert points_of(tmp_path, [PIN, OTHER_PIN, right, above]) == []


@pytest.mark.parametrize("y0, counted", [(2820, True), (2815, False)])
def test_supply_strap_on_met2_keeps_its_spacing(tmp_path, y0, counted):
    strap = ("met2", 0, y0, 1720, y0 + 480)
    labels = LABELS + [("VPWR", 860, y0 + 240, "met2")]
    path = write_layout(tmp_path / "small.gds", [PIN, OTHER_PIN, strap], labels)
    found = access.cell_points(str(path), "small", PORTS + [("VPWR", "INOUT")])
    assert found == {"A": [(860, 2550)] if counted else [], "Y": []}


def test_own_met2_through_a_via_does_not_block(tmp_path):
    wire = [("met2", 700, 2445, 1500, 2705)]
    assert points_of(tmp_path, [PIN, OTHER_PIN] + wire) == []
    assert points_of(tmp_path, [PIN, OTHER_PIN, ("via", 785, 2475, 935, 2625)] + wire) == [(860, 2550)]


# THE PIN'S OWN VIAS AND METAL
TALL_PIN = ("met1", 745, 2435, 975, 3300)  # A over the crossings at 2550 and 2890


@pytest.mark.parametrize("y0, counted", [(2795, True), (2790, False)])
def test_own_via_keeps_via_spacing(tmp_path, y0, counted):
    # the own via's met2 reaches down over the new landing, so only the cuts' spacing is at stake
    via = ("via", 785, y0, 935, y0 + 150)
    met2 = ("met2", 745, 2400, 975, y0 + 205)
    assert ((860, 2550) in points_of(tmp_path, [TALL_PIN, OTHER_PIN, via, met2])) == counted


@pytest.mark.parametrize("metal", ["met1", "met2"])
@pytest.mark.parametrize("y0, counted", [(2820, True), (2815, False)])
def test_own_wider_metal_leaves_no_notch(tmp_path, metal, y0, counted):
    # A's own metal, wider than the landing and joined to the pin, above the crossing at 2550: the gap
    # between it and the via's landing would be a notch of the merged shape narrower than m1.2 or m2.2.
    wide = (metal, 600, y0, 1120, y0 + 300)
    shapes = [TALL_PIN, OTHER_PIN, wide]
    if metal == "met2":
        shapes.append(("via", 785, y0 + 75, 935, y0 + 225))
    assert ((860, 2550) in points_of(tmp_path, shapes)) == counted


def test_own_metal_that_fills_the_gap_leaves_no_notch(tmp_path):
    # A's own met1 as wide as the pin, 135 nm above the landing: the pin stripe fills the gap, so no notch
    same_width = ("met1", 745, 2815, 975, 3100)
    assert (860, 2550) in points_of(tmp_path, [TALL_PIN, OTHER_PIN, same_width])


@pytest.mark.parametrize("top, counted", [(2680, True), (2675, False)])
def test_met2_landing_stays_inside_the_boundary(tmp_path, top, counted):
    assert points_of(tmp_path, [PIN, OTHER_PIN], boundary=(0, 0, 1720, top)) == ([(860, 2550)] if counted else [])


# UNREADABLE INPUT
def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(KumoError, match="not a readable GDS file"):
        access.cell_points(str(tmp_path / "none.gds"), "small", PORTS)


def test_garbled_gds_is_refused():
    with pytest.raises(KumoError, match="not a readable GDS file"):
        access.cell_points(str(CASES / "access" / "garbled_gds.txt"), "small", PORTS)


def test_pin_without_met1_is_refused(tmp_path):
    path = write_layout(tmp_path / "small.gds", [("li1", 745, 2435, 975, 2665), OTHER_PIN],
                        [("A", 860, 2550, "li1"), LABELS[1]])
    with pytest.raises(KumoError, match="pin A has no met1"):
        access.cell_points(str(path), "small", PORTS)


def test_unlabelled_pin_is_refused(tmp_path):
    path = write_layout(tmp_path / "small.gds", [PIN, OTHER_PIN], LABELS[1:])
    with pytest.raises(KumoError, match="port A has no labelled metal"):
        access.cell_points(str(path), "small", PORTS)


# COMMAND LINE
def driver_layout(path, pad):
    """ku_txoe_8 as three met1 pins: A and OE over three crossings each, PAD as given."""
    shapes = [("met1", 315, 2100, 545, 3070), ("met1", 2895, 2100, 3125, 3070), pad]
    labels = [("OE", 430, 2550, "met1"), ("A", 3010, 2550, "met1"), ("PAD", 5590, 2550, "met1")]
    return write_layout(path, shapes, labels, name="ku_txoe_8", boundary=(0, 0, 9460, 5780))


@pytest.mark.parametrize("pad_top, status", [(2665, 1), (3005, 0)], ids=["one point", "two points"])
def test_command_line_fails_below_two_points(tmp_path, pad_top, status):
    path = driver_layout(tmp_path / "ku_txoe_8.gds", ("met1", 5475, 2435, 5705, pad_top))
    result = kumo("access", "ku_txoe_8", "--gds", path)
    assert result.returncode == status, result.stderr
    assert result.stdout.splitlines()[:2] == ["A 3: (3010, 2210) (3010, 2550) (3010, 2890)",
                                               "OE 3: (430, 2210) (430, 2550) (430, 2890)"]
    if status:
        assert "ku_txoe_8: fewer than 2 access points on PAD" in result.stderr
    else:
        assert result.stdout.splitlines()[2] == "PAD 2: (5590, 2550) (5590, 2890)"


@pytest.mark.parametrize("garbled, named", [(False, "no such file"), (True, "not a readable GDS file")],
                         ids=["missing", "garbled"])
def test_command_line_refuses_unreadable_gds(tmp_path, garbled, named):
    gds = CASES / "access" / "garbled_gds.txt" if garbled else tmp_path / "none.gds"
    result = kumo("access", "ku_txoe_8", "--gds", gds)
    assert result.returncode == 1
    assert named in result.stderr and result.stdout == ""


# EVERY ROW CELL AT EVERY L OF ITS VARIABLE DEVICES
LOOP_LENGTHS = (150, 180, 200, 250)  # nm, the L that the sizing loop steps
VARIABLE = {  # devices whose L may change, with the lengths to try
    "tap": ((), ()),
    "fill": ((), ()),
    "txoe": (tuple(f"{stage}_{side}" for stage in ("inv", "nand", "nor", "out") for side in "np"), LOOP_LENGTHS),
    "rxen": (tuple(f"{stage}_{side}" for stage in ("pad", "en", "out") for side in "np"), LOOP_LENGTHS),
    "clamp": (("nfet", "pfet"), (150, 250, 500, 2000)),  # up to the generator's limit
    "inverter": (("nfet", "pfet"), LOOP_LENGTHS),
    "tie": ((), ()),  # drawn at one L only
}
ROW_CELLS = {name: table["family"] for name, table in sizes_tables().items()
             if cells.LEF_CLASS[table["family"]] != "BLOCK"}


def changed(family):
    """Each variable device alone, then all of them together."""
    devices = VARIABLE[family][0]
    return [(device,) for device in devices] + ([devices] if len(devices) > 1 else [])


CASES_OF = [(name, devices, l) for name, family in ROW_CELLS.items() for devices in changed(family)
            for l in VARIABLE[family][1]]


def case_id(name, devices, l):
    return f"{name}-{'-'.join(devices)}-{l}" if devices else f"{name}-seed"


def test_every_row_family_names_its_variable_devices():
    assert sorted(set(ROW_CELLS.values()) - set(VARIABLE)) == []


def sizes_text(name, devices, l):
    """The sizes file of a case: the cell's table of sizes.toml with the L of devices set to l nm."""
    table = sizes_tables()[name]
    lines = [f"[{name}]", f'family = "{table["family"]}"']
    for key, value in table.items():
        if isinstance(value, dict) and key != "seed":
            fet = dict(value, l=l / 1000) if key in devices else value
            lines.append(f'{key} = {{ kind = "{fet["kind"]}", w = {fet["w"]}, nf = {fet["nf"]}, l = {fet["l"]} }}')
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def row_builds(tmp_path_factory, built):
    """The GDS of each case, built by the command line from sizes.toml with the lengths changed, each into a
    folder of its own; the seed cells from built. A case whose sizes equal the seed's (a device set to the L
    that it has already) takes the seed's GDS, which test_a_case_with_the_seeds_sizes_draws_the_seed holds."""
    seeds = {name: sizes_text(name, (), None) for name in ROW_CELLS}
    runs, paths, same = [], {}, []
    for name, devices, l in CASES_OF:
        text = sizes_text(name, devices, l)
        if text == seeds[name]:
            same.append((name, devices, l))
            continue
        folder = tmp_path_factory.mktemp(case_id(name, devices, l))
        (folder / "sizes.toml").write_text(text)
        runs.append(("gds", name, "--sizes", folder / "sizes.toml", "--out", folder / f"{name}.gds"))
        paths[name, devices, l] = folder / f"{name}.gds"
    result = {(name, (), None): (built / f"{name}.gds", None) for name in ROW_CELLS}
    result.update({case: (built / f"{case[0]}.gds", None) for case in same})
    for case, done in zip(paths, kumo_many(runs)):
        result[case] = (paths[case], done)
    found = in_pool(points_or_error, [(str(path), name) for (name, _, _), (path, _) in result.items()])
    return {case: (path, done, points) for (case, (path, done)), points in zip(result.items(), found)}


def shapes(path, name):
    """{(layer, datatype): sorted polygon point lists} and the labels of the cell in the GDS at path."""
    cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
    found = {}
    for polygon in cell.polygons:
        found.setdefault((polygon.layer, polygon.datatype), []).append(sorted(map(tuple, polygon.points.tolist())))
    labels = sorted((label.text, label.layer, label.texttype, tuple(label.origin)) for label in cell.labels)
    return {key: sorted(value) for key, value in found.items()}, labels


@pytest.mark.parametrize("name, devices", [("ku_txoe_16", ("inv_p",)), ("ku_rxen_2", ("pad_n",)),
                                           ("ku_inv_4", ("nfet", "pfet"))])
def test_a_case_with_the_seeds_sizes_draws_the_seed(built, tmp_path, name, devices):
    assert sizes_text(name, devices, 150) == sizes_text(name, (), None)
    (tmp_path / "sizes.toml").write_text(sizes_text(name, devices, 150))
    done = kumo("gds", name, "--sizes", tmp_path / "sizes.toml", "--out", tmp_path / f"{name}.gds")
    assert done.returncode == 0, done.stderr
    assert shapes(tmp_path / f"{name}.gds", name) == shapes(built / f"{name}.gds", name)


def test_the_shape_comparison_sees_a_changed_cell(built, tmp_path):
    (tmp_path / "sizes.toml").write_text(sizes_text("ku_rxen_2", ("en_n",), 200))
    done = kumo("gds", "ku_rxen_2", "--sizes", tmp_path / "sizes.toml", "--out", tmp_path / "ku_rxen_2.gds")
    assert done.returncode == 0, done.stderr
    assert shapes(tmp_path / "ku_rxen_2.gds", "ku_rxen_2") != shapes(built / "ku_rxen_2.gds", "ku_rxen_2")


def points_or_error(path, name):
    """The access points of the cell, or the text of what refused it, so a case fails on its own."""
    try:
        return access.cell_points(path, name, cells.PORTS[ROW_CELLS[name]])
    except (KumoError, OSError) as error:
        return f"{type(error).__name__}: {error}"


@pytest.mark.parametrize("name, devices, l", [pytest.param(*case, id=case_id(*case))
                                              for case in [(name, (), None) for name in ROW_CELLS] + CASES_OF])
def test_every_signal_pin_offers_two_access_points(row_builds, name, devices, l):
    path, done, found = row_builds[name, devices, l]
    if done is not None:
        assert done.returncode == 0, done.stderr
    assert isinstance(found, dict), found
    signal = [port for port, _ in cells.PORTS[ROW_CELLS[name]] if port not in lef.SUPPLIES]
    assert list(found) == signal
    assert {pin: len(points) for pin, points in found.items() if len(points) < access.LEAST_POINTS} == {}

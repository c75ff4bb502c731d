import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from kumo import cells
from kumo.views import access, lef
from test_access import ROW_CELLS

# SECOND METHOD: VIAS ON THE POINTS THROUGH THE KIT'S KLAYOUT DECK
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
VIA_LAYERS = ((68, 44), (68, 20), (69, 20))  # via, met1, met2: cut, enclosure, landing


def spread(points, gap=680):
    """The points in groups whose members lie at least gap apart in x or y, so that their vias never meet."""
    groups = []
    for point in points:
        group = next((g for g in groups if all(max(abs(point[0] - o[0]), abs(point[1] - o[1])) >= gap for o in g)),
                     None)
        (group.append(point) if group is not None else groups.append([point]))
    return groups


SIGNAL_CELLS = [name for name, family in ROW_CELLS.items()
                if any(port not in lef.SUPPLIES for port, _ in cells.PORTS[family])]


GROUP_GAP = 10.0  # um between the copies of a cell, far beyond any rule's reach
REFUSED = "ku_txoe_8_refused"
# A of ku_txoe_8 at y = 2550 is refused because the pin's own via1 sits 35 nm above the crossing
REFUSED_VIA = (access._box(3010, 2550, 75, 75), access._box(3010, 2550, 160, 130), access._box(3010, 2550, 160, 130))


def copies(library, source, name, groups, top, x, suffix="g"):
    """A copy of the cell of source for each group of vias, placed side by side in top from x; returns the x
    past the last copy."""
    cell = next(c for c in gdstk.read_gds(str(source)).cells if c.name == name)
    (x0, _), (x1, _) = cell.bounding_box()
    for index, shapes in enumerate(groups):
        copy = cell.copy(f"{name}_{suffix}{index}" if suffix == "g" else f"{name}_{suffix}")
        for via in shapes:
            for (vx0, vy0, vx1, vy1), (layer, datatype) in zip(via, VIA_LAYERS):
                copy.add(gdstk.rectangle((vx0 / 1000, vy0 / 1000), (vx1 / 1000, vy1 / 1000), layer=layer,
                                         datatype=datatype))
        library.add(copy)
        top.add(gdstk.Reference(copy, (x, 0)))
        x += x1 - x0 + GROUP_GAP
    return x


@pytest.fixture(scope="module")
def deck_items(built, tmp_path_factory):
    """{copy: [rule]} of one run of the kit's deck over every signal cell, one copy for each group of its vias,
    and one copy of ku_txoe_8 with a via on a refused crossing. One run replaced one a group, which spent most
    of its time loading the deck."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("vias")
    x, counts = 0.0, {}
    for name in SIGNAL_CELLS:
        layout = lef.read(built / f"{name}.gds", name)
        pins = [port for port, _ in cells.PORTS[ROW_CELLS[name]] if port not in lef.SUPPLIES]
        found = {point: via for pin in pins for point, via in access.vias(layout, pin).items()}
        counts[name] = (len(found), len(pins))
        groups = [[found[point] for point in group] for group in spread(sorted(found))]
        x = copies(library, built / f"{name}.gds", name, groups, top, x)
    copies(library, built / "ku_txoe_8.gds", "ku_txoe_8", [[REFUSED_VIA]], top, x, suffix="refused")
    path = tmp_path_factory.mktemp("vias") / "vias.gds"
    library.write_gds(str(path))
    return deck_rules(path, "vias"), counts


def deck_rules(path, name):
    """{cell: [rule]} that the kit's back-end deck finds broken, one entry for each violation, by the cell of
    the hierarchy in which it lies."""
    report = path.with_suffix(".lyrdb")
    done = subprocess.run(["klayout", "-b", "-r", str(Path(os.environ["PDK_ROOT"]) / DECK), "-rd", f"input={path}",
                           "-rd", f"report={report}", "-rd", f"top_cell={name}", "-rd", "thr=1", "-rd", "feol=0",
                           "-rd", "beol=1", "-rd", "offgrid=1"], capture_output=True, text=True)
    assert done.returncode == 0 and report.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    items = re.findall(r"<item>.*?</item>", report.read_text(), re.S)
    for item in items:
        rule = re.search(r"<category>'?([^<']*)'?</category>", item)
        cell = re.search(r"<cell>([^<]*)</cell>", item)
        assert rule and cell, item
        found.setdefault(cell[1], []).append(rule[1])
    return found


@pytest.mark.parametrize("name", SIGNAL_CELLS)
def test_vias_on_every_access_point_pass_the_kit_deck(deck_items, name):
    rules, counts = deck_items
    points, pins = counts[name]
    assert points >= pins * access.LEAST_POINTS
    assert {cell: found for cell, found in rules.items() if cell.startswith(f"{name}_g")} == {}


def test_via_on_a_refused_crossing_fails_the_kit_deck(built, deck_items):
    layout = lef.read(built / "ku_txoe_8.gds", "ku_txoe_8")
    assert (3010, 2550) not in access.points(layout, "A")
    rules, _ = deck_items
    assert rules.get(REFUSED)
    assert set(rules) == {REFUSED}

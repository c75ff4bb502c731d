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


def with_vias(source, name, shapes, path):
    """The cell of source with each (cut, met1, met2) of shapes added, written to path."""
    library = gdstk.read_gds(str(source))
    cell = next(c for c in library.cells if c.name == name)
    for via in shapes:
        for (x0, y0, x1, y1), (layer, datatype) in zip(via, VIA_LAYERS):
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def deck_rules(path, name):
    """The rules that the kit's back-end deck finds broken in the cell, one entry for each violation."""
    report = path.with_suffix(".lyrdb")
    done = subprocess.run(["klayout", "-b", "-r", str(Path(os.environ["PDK_ROOT"]) / DECK), "-rd", f"input={path}",
                           "-rd", f"report={report}", "-rd", f"top_cell={name}", "-rd", "thr=1", "-rd", "feol=0",
                           "-rd", "beol=1", "-rd", "offgrid=1"], capture_output=True, text=True)
    assert done.returncode == 0 and report.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    text = report.read_text()
    items = re.findall(r"<item>.*?</item>", text, re.S)
    rules = [re.search(r"<category>'?([^<']*)'?</category>", item)[1] for item in items]
    assert len(rules) == len(items)
    return rules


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


@pytest.mark.parametrize("name", SIGNAL_CELLS)
def test_vias_on_every_access_point_pass_the_kit_deck(built, tmp_path, name):
    layout = lef.read(built / f"{name}.gds", name)
    pins = [port for port, _ in cells.PORTS[ROW_CELLS[name]] if port not in lef.SUPPLIES]
    found = {point: via for pin in pins for point, via in access.vias(layout, pin).items()}
    assert len(found) >= len(pins) * access.LEAST_POINTS
    for index, group in enumerate(spread(sorted(found))):
        path = with_vias(built / f"{name}.gds", name, [found[point] for point in group], tmp_path / f"vias{index}.gds")
        assert deck_rules(path, name) == [], group


def test_via_on_a_refused_crossing_fails_the_kit_deck(built, tmp_path):
    # A at y = 2550 is refused because the pin's own via1 sits 35 nm above the crossing
    layout = lef.read(built / "ku_txoe_8.gds", "ku_txoe_8")
    assert (3010, 2550) not in access.points(layout, "A")
    via = (access._box(3010, 2550, 75, 75), access._box(3010, 2550, 160, 130), access._box(3010, 2550, 160, 130))
    path = with_vias(built / "ku_txoe_8.gds", "ku_txoe_8", [via], tmp_path / "refused.gds")
    assert deck_rules(path, "ku_txoe_8") != []

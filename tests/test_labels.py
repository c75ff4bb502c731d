import gdstk
import pytest

from conftest import ROOT, sizes_tables
from kumo.cells import PORTS

METALS = {67: "li1", 68: "met1", 69: "met2"}  # GDS layer of each pin metal
LABEL, DRAWING = 5, 20


def top_cell(path):
    cells = gdstk.read_gds(path).top_level()
    assert len(cells) == 1, f"{path} has {len(cells)} top cells"
    return cells[0]


def on_metal(cell, label):
    """True if label sits on a metal's label purpose and inside a drawing shape of that metal."""
    if label.layer not in METALS or label.texttype != LABEL:
        return False
    return any(shape.layer == label.layer and shape.datatype == DRAWING and shape.contain(label.origin)
               for shape in cell.polygons)


def unlabelled(cell, ports):
    return [port for port in ports if not any(on_metal(cell, label) for label in cell.labels if label.text == port)]


def one_shape_gds(path, label_xy, label_layer, label_type, shape_layer=68):
    library = gdstk.Library(name="kumo", unit=1e-6, precision=1e-9)
    cell = library.new_cell("garbled")
    cell.add(gdstk.rectangle((0.1, 1.0), (0.33, 3.0), layer=shape_layer, datatype=DRAWING))
    cell.add(gdstk.Label("A", label_xy, layer=label_layer, texttype=label_type))
    library.write_gds(path)
    return top_cell(path)


# BUILT CELLS
@pytest.mark.parametrize("cell", list(sizes_tables()))
def test_every_port_labelled_on_metal(built, cell):
    top = top_cell(built / f"{cell}.gds")
    assert top.name == cell
    ports = [port for port, _ in PORTS[sizes_tables()[cell]["family"]]]
    assert unlabelled(top, ports) == []


# GARBLED LABELS
def test_label_on_metal_is_found(tmp_path):
    assert unlabelled(one_shape_gds(tmp_path / "a.gds", (0.215, 2.0), 68, LABEL), ["A"]) == []


@pytest.mark.parametrize("label_xy, label_layer, label_type, shape_layer", [
    ((0.215, 2.0), 0, 0, 68),  # layer 0, as laygo2's exporter writes labels
    ((0.215, 2.0), 68, 16, 68),  # pin purpose, not label
    ((0.215, 2.0), 68, LABEL, 69),  # met1 label over met2 only
    ((0.215, 3.005), 68, LABEL, 68),  # 5 nm past the shape's top
    ((0.335, 2.0), 68, LABEL, 68),  # 5 nm past the shape's right side
])
def test_label_off_metal_is_caught(tmp_path, label_xy, label_layer, label_type, shape_layer):
    top = one_shape_gds(tmp_path / "a.gds", label_xy, label_layer, label_type, shape_layer)
    assert unlabelled(top, ["A"]) == ["A"]


def test_port_without_label_is_caught(tmp_path):
    top = one_shape_gds(tmp_path / "a.gds", (0.215, 2.0), 68, LABEL)
    assert unlabelled(top, ["A", "Y"]) == ["Y"]


def test_same_cell_written_twice_in_one_process(tmp_path):
    # the sizing loop and the pool of the tests write many trials of one cell in a process
    from kumo import cells, sizes
    from kumo.views import gds

    table = sizes.load(ROOT / "sizes.toml")["ku_rxen_1"]
    paths = [tmp_path / f"ku_rxen_1_{n}.gds" for n in range(2)]
    for path in paths:
        gds.write(cells.build("ku_rxen_1", table), path)
    shapes = [sorted(len(c.polygons) for c in gdstk.read_gds(str(path)).cells) for path in paths]
    assert shapes[0] == shapes[1] and shapes[0][0] > 0

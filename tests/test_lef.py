import gdstk
import pytest

from kumo.errors import KumoError
from kumo.views import lef

PORTS = [("A", "INPUT"), ("Y", "OUTPUT")]
MET1, MET1_LABEL = (68, 20), (68, 5)


def write_gds(path, rects, labels):
    """A cell "small" with its prBoundary, met1 rects (um) and labels (text, x, y, layer, texttype)."""
    library = gdstk.Library(name="kumo", unit=1e-6, precision=1e-9)
    cell = library.new_cell("small")
    cell.add(gdstk.rectangle((0, 0), (1.72, 5.78), layer=235, datatype=4))
    for x0, y0, x1, y1 in rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=MET1[0], datatype=MET1[1]))
    for text, x, y, layer, texttype in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    library.write_gds(path)
    return path


def test_labels_on_separate_shapes_are_taken(tmp_path):
    path = write_gds(tmp_path / "small.gds", [(0.1, 2.0, 0.33, 3.0), (0.335, 2.0, 0.565, 3.0)],
                     [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, *MET1_LABEL)])
    text = lef.text(str(path), "small", PORTS, "BLOCK")
    assert "PIN A" in text and "PIN Y" in text


@pytest.mark.parametrize("rects", [
    [(0.1, 2.0, 0.565, 3.0)],
    [(0.1, 2.0, 0.33, 3.0), (0.33, 2.0, 0.565, 3.0)],  # abutting, so merged
    [(0.1, 2.0, 0.335, 3.0), (0.33, 2.0, 0.565, 3.0)],  # overlapping by 5 nm
    [(0.1, 2.0, 0.33, 3.0), (0.335, 2.0, 0.565, 3.0), (0.2, 2.9, 0.45, 3.2)],  # joined by a third shape
], ids=["one shape", "abutting", "overlapping", "bridged"])
def test_two_labels_on_one_merged_shape_are_refused(tmp_path, rects):
    path = write_gds(tmp_path / "small.gds", rects, [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, *MET1_LABEL)])
    with pytest.raises(KumoError, match="labels A, Y share one met1 shape"):
        lef.text(str(path), "small", PORTS, "BLOCK")


@pytest.mark.parametrize("labels", [
    [("A", 0.2, 2.5, *MET1_LABEL)],
    [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, 0, 0)],  # layer 0, as laygo2's exporter writes labels
    [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, 68, 16)],  # pin purpose, not label
    [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 3.005, *MET1_LABEL)],  # 5 nm above its shape
    [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, 69, 5)],  # met2 label with no met2
], ids=["no label", "layer 0", "pin purpose", "off the shape", "other metal"])
def test_port_without_labelled_metal_is_refused(tmp_path, labels):
    path = write_gds(tmp_path / "small.gds", [(0.1, 2.0, 0.33, 3.0), (0.335, 2.0, 0.565, 3.0)], labels)
    with pytest.raises(KumoError, match="port Y has no labelled metal"):
        lef.text(str(path), "small", PORTS, "BLOCK")


def test_port_without_any_metal_is_refused(tmp_path):
    path = write_gds(tmp_path / "small.gds", [], [("A", 0.2, 2.5, *MET1_LABEL), ("Y", 0.45, 2.5, *MET1_LABEL)])
    with pytest.raises(KumoError, match="port A has no labelled metal"):
        lef.text(str(path), "small", PORTS, "BLOCK")


def test_missing_cell_is_refused(tmp_path):
    path = write_gds(tmp_path / "small.gds", [(0.1, 2.0, 0.33, 3.0)], [("A", 0.2, 2.5, *MET1_LABEL)])
    with pytest.raises(KumoError, match="no cell big"):
        lef.text(str(path), "big", PORTS, "BLOCK")

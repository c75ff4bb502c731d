import gdstk
import pytest

from kumo.tech import slice as st

# (GDS layer, datatype) -> bands drawn on it across the full width
BAND_LAYERS = {
    (94, 20): ["psdm_ptap", "psdm_pfet"],
    (93, 44): ["nsdm_nfet", "nsdm_ntap"],
    (64, 20): ["nwell"],
    (78, 44): ["hvtp"],
}
STRAP_LAYERS = [(68, 20), (69, 20)]  # met1, met2
BOUNDARY = (235, 4)


def shapes_of(path):
    """[((layer, datatype), (x0, y0, x1, y1))] in nm, from the top cell."""
    cell = gdstk.read_gds(path).top_level()[0]
    shapes = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.append(((polygon.layer, polygon.datatype), tuple(round(v * 1000) for v in (x0, y0, x1, y1))))
    return shapes


def band_faults(shapes):
    boxes = [box for key, box in shapes if key == BOUNDARY]
    if len(boxes) != 1:
        return [f"{len(boxes)} prBoundary shapes"]
    x0, y0, width, height = boxes[0]
    faults = [] if (x0, y0, height) == (0, 0, st.HEIGHT) else [f"prBoundary {boxes[0]}"]

    # IMPLANTS, WELL AND HVTP
    for key, bands in BAND_LAYERS.items():
        found = [box for layer, box in shapes if layer == key]
        faults += [f"{key} shape {box} is not full width" for box in found if (box[0], box[2]) != (0, width)]
        spans = sorted((box[1], box[3]) for box in found)
        wanted = sorted(st.BANDS[band] for band in bands)
        if spans != wanted:
            faults.append(f"{key} spans {spans}, template {wanted}")

    # SUPPLY STRAPS
    for key in STRAP_LAYERS:
        spans = sorted((box[1], box[3]) for layer, box in shapes if layer == key and (box[0], box[2]) == (0, width))
        wanted = sorted([st.BANDS["VGND"], st.BANDS["VPWR"]])
        if spans != wanted:
            faults.append(f"{key} straps span {spans}, template {wanted}")
    return faults


def moved(shapes, key, span, dx0=0, dy=0):
    """A copy of shapes with the shape of key spanning span shifted by dy and its left edge by dx0."""
    result = []
    for layer, box in shapes:
        if layer == key and (box[1], box[3]) == span:
            box = (box[0] + dx0, box[1] + dy, box[2], box[3] + dy)
        result.append((layer, box))
    return result


@pytest.fixture(scope="module")
def tap_shapes(built):
    return shapes_of(built / "ku_tap.gds")


def test_ku_tap_bands_match_template(tap_shapes):
    assert band_faults(tap_shapes) == []


MOVES = [(key, band) for key, bands in BAND_LAYERS.items() for band in bands]
MOVES += [(key, band) for key in STRAP_LAYERS for band in ("VGND", "VPWR")]


@pytest.mark.parametrize("key, band", MOVES)
@pytest.mark.parametrize("dy", [5, -5])
def test_band_moved_by_one_grid_step_is_caught(tap_shapes, key, band, dy):
    shapes = moved(tap_shapes, key, st.BANDS[band], dy=dy)
    assert shapes != tap_shapes
    assert band_faults(shapes) != []


@pytest.mark.parametrize("key, band", MOVES)
def test_band_short_of_cell_edge_is_caught(tap_shapes, key, band):
    shapes = moved(tap_shapes, key, st.BANDS[band], dx0=5)
    assert shapes != tap_shapes
    assert band_faults(shapes) != []


def test_missing_band_is_caught(tap_shapes):
    assert band_faults([(layer, box) for layer, box in tap_shapes if layer != (78, 44)]) != []


def test_missing_boundary_is_caught(tap_shapes):
    assert band_faults([(layer, box) for layer, box in tap_shapes if layer != BOUNDARY]) != []

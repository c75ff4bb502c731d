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


# NETS AND MERGED SHAPES
LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "licon1": (66, 44), "poly": (66, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}


def write_layout(path, shapes, labels, name="small", boundary=(0, 0, 1720, 5780)):
    """A cell with its prBoundary, shapes (layer, x0, y0, x1, y1) and labels (text, x, y, metal), all in nm."""
    library = gdstk.Library(name="kumo", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    x0, y0, x1, y1 = (v / 1000 for v in boundary)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=235, datatype=4))
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for text, x, y, metal in labels:
        number, texttype = LABELS[metal]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library.write_gds(path)
    return path


def section(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def rects_of(lines, metal):
    """The RECT lines under LAYER metal in lines."""
    found, inside = [], False
    for line in lines:
        if line.strip().startswith("LAYER"):
            inside = line.strip() == f"LAYER {metal} ;"
        elif inside and line.strip().startswith("RECT"):
            found.append(tuple(float(v) for v in line.split()[1:5]))
    return found


TWO_PINS = [("met1", 100, 2000, 330, 3000), ("met1", 1000, 2000, 1230, 3000)]
TWO_LABELS = [("A", 215, 2500, "met1"), ("Y", 1115, 2500, "met1")]


@pytest.mark.parametrize("extra, expected", [
    ([("met1", 100, 2500, 330, 3500)], (0.1, 2.0, 0.33, 3.5)),  # overlapping
    ([("met1", 100, 3000, 330, 3500)], (0.1, 2.0, 0.33, 3.5)),  # abutting
    ([("met1", 150, 2200, 280, 2800)], (0.1, 2.0, 0.33, 3.0)),  # inside
], ids=["overlapping", "abutting", "inside"])
def test_one_net_shapes_come_out_as_one_rect(tmp_path, extra, expected):
    path = write_layout(tmp_path / "small.gds", TWO_PINS + extra, TWO_LABELS)
    pin = section(lef.text(str(path), "small", PORTS, "BLOCK"), "  PIN A", "  END A")
    assert rects_of(pin, "met1") == [expected]


def test_bar_over_stripes_comes_out_without_overlaps(tmp_path):
    stripes = [("met1", x, 1000, x + 230, 4000) for x in (100, 530, 960)]
    bar = [("met1", 100, 2400, 1190, 2630)]
    other = [("met1", 1400, 2000, 1630, 3000)]
    path = write_layout(tmp_path / "small.gds", stripes + bar + other, [("A", 215, 1500, "met1"),
                                                                          ("Y", 1515, 2500, "met1")])
    pin = section(lef.text(str(path), "small", PORTS, "BLOCK"), "  PIN A", "  END A")
    assert rects_of(pin, "met1") == [(0.1, 1.0, 0.33, 4.0), (0.53, 1.0, 0.76, 4.0), (0.96, 1.0, 1.19, 4.0),
                                      (0.33, 2.4, 0.53, 2.63), (0.76, 2.4, 0.96, 2.63)]


@pytest.mark.parametrize("rects", [
    [(0, 0, 100, 100), (50, 50, 150, 150)],
    [(0, 0, 300, 100), (100, 0, 200, 300)],
    [(0, 0, 100, 300), (0, 0, 300, 100), (200, 0, 300, 300), (0, 200, 300, 300)],  # a ring
    [(0, 0, 100, 100), (100, 100, 200, 200)],  # corners only
])
def test_merged_rects_cover_the_union_once(rects):
    result = lef.merged(rects)
    cells = {(x, y) for x0, y0, x1, y1 in rects for x in range(x0, x1, 10) for y in range(y0, y1, 10)}
    covered = [(x, y) for x0, y0, x1, y1 in result for x in range(x0, x1, 10) for y in range(y0, y1, 10)]
    assert sorted(covered) == sorted(cells)


@pytest.mark.parametrize("wire, metal, expected", [
    ([("via", 140, 2500, 290, 2650), ("met2", 85, 2445, 1000, 2705)], "met2", (0.085, 2.445, 1.0, 2.705)),
    ([("mcon", 130, 2100, 300, 2270), ("li1", 130, 1500, 300, 2270)], "li1", (0.13, 1.5, 0.3, 2.27)),
], ids=["met2 through a via", "li1 through an mcon"])
def test_wiring_through_a_cut_goes_into_the_pin(tmp_path, wire, metal, expected):
    path = write_layout(tmp_path / "small.gds", TWO_PINS + wire, TWO_LABELS)
    text = lef.text(str(path), "small", PORTS, "BLOCK")
    assert rects_of(section(text, "  PIN A", "  END A"), metal) == [expected]
    assert "OBS" not in text


def test_other_nets_go_into_obs(tmp_path):
    other = [("met2", 85, 3445, 1000, 3705), ("met1", 600, 1000, 830, 4000)]
    path = write_layout(tmp_path / "small.gds", TWO_PINS + other, TWO_LABELS)
    text = lef.text(str(path), "small", PORTS, "BLOCK")
    obs = section(text, "  OBS", "  END")
    assert rects_of(obs, "met2") == [(0.085, 3.445, 1.0, 3.705)]
    assert rects_of(obs, "met1") == [(0.6, 1.0, 0.83, 4.0)]
    assert rects_of(section(text, "  PIN A", "  END A"), "met2") == []


def test_met2_that_only_touches_a_via_of_another_cut_stays_obs(tmp_path):
    other = [("mcon", 130, 2100, 300, 2270), ("met2", 130, 1000, 300, 1500)]  # an mcon joins no met2
    path = write_layout(tmp_path / "small.gds", TWO_PINS + other, TWO_LABELS)
    assert rects_of(section(lef.text(str(path), "small", PORTS, "BLOCK"), "  OBS", "  END"), "met2") == [
        (0.13, 1.0, 0.3, 1.5)]


@pytest.mark.parametrize("bridge", [
    [("via", 140, 2500, 290, 2650), ("met2", 85, 2445, 1285, 2705), ("via", 1040, 2500, 1190, 2650)],
    [("mcon", 130, 2100, 300, 2270), ("li1", 130, 2100, 1200, 2270), ("mcon", 1030, 2100, 1200, 2270)],
    [("via", 140, 2500, 290, 2650), ("met2", 85, 2445, 600, 2705), ("via", 400, 2500, 550, 2650),
     ("met1", 345, 2445, 600, 2705), ("mcon", 390, 2490, 560, 2660), ("li1", 390, 2490, 1200, 2660),
     ("mcon", 1030, 2490, 1200, 2660)],
], ids=["via and met2", "mcon and li1", "met2, met1 and li1"])
def test_two_labels_joined_through_cuts_are_refused(tmp_path, bridge):
    path = write_layout(tmp_path / "small.gds", TWO_PINS + bridge, TWO_LABELS)
    with pytest.raises(KumoError, match="labels A, Y are joined by metal"):
        lef.text(str(path), "small", PORTS, "BLOCK")


def test_poly_and_licon_are_not_followed(tmp_path):
    gate = [("mcon", 130, 2100, 300, 2270), ("li1", 130, 2100, 300, 2270), ("licon1", 130, 2100, 300, 2270),
            ("poly", 80, 2050, 1250, 2320), ("licon1", 1030, 2100, 1200, 2270), ("li1", 1030, 2100, 1200, 2270),
            ("mcon", 1030, 2100, 1200, 2270)]
    path = write_layout(tmp_path / "small.gds", TWO_PINS + gate, TWO_LABELS)
    text = lef.text(str(path), "small", PORTS, "BLOCK")
    assert rects_of(section(text, "  PIN A", "  END A"), "li1") == [(0.13, 2.1, 0.3, 2.27)]
    assert rects_of(section(text, "  PIN Y", "  END Y"), "li1") == [(1.03, 2.1, 1.2, 2.27)]


def test_header_has_no_obsolete_statement(tmp_path):
    path = write_layout(tmp_path / "small.gds", TWO_PINS, TWO_LABELS)
    assert "NOWIREEXTENSIONATPIN" not in lef.text(str(path), "small", PORTS, "BLOCK")
    assert "NOWIREEXTENSIONATPIN" not in lef.site_text()


def test_shape_that_is_no_rectangle_is_refused(tmp_path):
    path = write_layout(tmp_path / "small.gds", TWO_PINS, TWO_LABELS)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Polygon([(0.5, 1), (0.8, 1), (0.8, 1.5), (0.65, 1.5), (0.65, 1.2), (0.5, 1.2)],
                                       layer=68, datatype=20))
    library.write_gds(path)
    with pytest.raises(KumoError, match="a met1 shape is not a rectangle"):
        lef.text(str(path), "small", PORTS, "BLOCK")


@pytest.mark.parametrize("content", [None, b"", b"GDSII? no, a text file\n" * 20], ids=["missing", "empty", "text"])
def test_unreadable_gds_is_refused(tmp_path, content):
    path = tmp_path / "small.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(KumoError, match="not a readable GDS file"):
        lef.text(str(path), "small", PORTS, "BLOCK")


def test_truncated_gds_is_refused(tmp_path):
    path = write_layout(tmp_path / "small.gds", TWO_PINS, TWO_LABELS)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(KumoError, match="not a readable GDS file"):
        lef.text(str(path), "small", PORTS, "BLOCK")


@pytest.mark.parametrize("met2_x0, joined", [(285, True), (290, False), (295, False)],
                         ids=["5 nm over the via", "abutting the via", "5 nm past the via"])
def test_via_joins_only_met2_that_covers_part_of_it(tmp_path, met2_x0, joined):
    wire = [("via", 140, 2500, 290, 2650), ("met2", met2_x0, 2445, 1000, 2705)]
    path = write_layout(tmp_path / "small.gds", TWO_PINS + wire, TWO_LABELS)
    text = lef.text(str(path), "small", PORTS, "BLOCK")
    assert bool(rects_of(section(text, "  PIN A", "  END A"), "met2")) == joined
    assert ("OBS" in text) != joined


# CUTS
def test_signal_pin_carries_its_own_cuts(tmp_path):
    wire = [("via", 140, 2500, 290, 2650), ("met2", 85, 2445, 1000, 2705), ("mcon", 130, 2100, 300, 2270),
            ("li1", 130, 1500, 300, 2270)]
    path = write_layout(tmp_path / "small.gds", TWO_PINS + wire, TWO_LABELS)
    pin = section(lef.text(str(path), "small", PORTS, "BLOCK"), "  PIN A", "  END A")
    assert rects_of(pin, "via") == [(0.14, 2.5, 0.29, 2.65)]
    assert rects_of(pin, "mcon") == [(0.13, 2.1, 0.3, 2.27)]
    assert [line.strip() for line in pin if line.strip().startswith("LAYER")] == [
        "LAYER li1 ;", "LAYER mcon ;", "LAYER met1 ;", "LAYER via ;", "LAYER met2 ;"]


def test_supply_pin_and_obs_carry_no_cuts(tmp_path):
    strap = [("met1", 0, 0, 1720, 480), ("met2", 0, 0, 1720, 480), ("via", 140, 160, 290, 310)]
    inner = [("met1", 600, 1000, 830, 1500), ("met2", 600, 1000, 830, 1500), ("via", 640, 1100, 790, 1250)]
    path = write_layout(tmp_path / "small.gds", TWO_PINS + strap + inner, TWO_LABELS + [("VGND", 860, 240, "met2")])
    text = lef.text(str(path), "small", PORTS + [("VGND", "INOUT")], "BLOCK")
    assert rects_of(section(text, "  PIN VGND", "  END VGND"), "via") == []
    assert rects_of(section(text, "  OBS", "  END"), "via") == []
    assert rects_of(section(text, "  OBS", "  END"), "met2") == [(0.6, 1.0, 0.83, 1.5)]


@pytest.mark.parametrize("cut", ["mcon", "via"])
def test_cut_on_no_metal_is_refused(tmp_path, cut):
    path = write_layout(tmp_path / "small.gds", TWO_PINS + [(cut, 600, 1000, 770, 1170)], TWO_LABELS)
    with pytest.raises(KumoError, match=f"a {cut} cut at .* lands on no metal"):
        lef.text(str(path), "small", PORTS, "BLOCK")

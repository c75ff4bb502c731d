import html
import os
import re
import subprocess

import gdstk
import klayout.rdb as rdb
import pytest

from kumo import hvtp
from kumo.errors import KumoError
from kumo.tech import slice as st
from kumo.tech.layers import gds_number

# A pfet gate 150 nm long and 1000 nm wide; write's default hvtp box encloses it by 180 nm above
GATE = (1000, 1000, 1150, 2000)


def _rect(cell, layer, x0, y0, x1, y1):
    number, datatype = gds_number(layer)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def _pfet(cell, x0, y0, x1, y1):
    _rect(cell, "diff", x0 - 300, y0, x1 + 300, y1)
    _rect(cell, "poly", x0, y0 - 130, x1, y1 + 130)
    _rect(cell, "psdm", x0 - 425, y0 - 125, x1 + 425, y1 + 125)


def write(path, gates=(GATE,), hvtp_box=(0, 0, 3000, 2180), name="case", extra_top=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for gate in gates:
        _pfet(cell, *gate)
    if hvtp_box:
        _rect(cell, "hvtp", *hvtp_box)
    if extra_top:
        library.new_cell("other")
    library.write_gds(str(path))
    return str(path)


# LIMIT
def test_enclosure_of_exactly_0_18_um_is_clean(tmp_path):
    result = hvtp.check_file(write(tmp_path / "a.gds", hvtp_box=(0, 0, 3000, 2180)))
    assert (result.gates, result.misses) == (1, [])


def test_enclosure_one_grid_step_under_0_18_um_is_a_miss(tmp_path):
    result = hvtp.check_file(write(tmp_path / "a.gds", hvtp_box=(0, 0, 3000, 2175)))
    assert [(m.enclosure, m.x) for m in result.misses] == [(175, 1.075)]
    assert result.least == 175


def test_enclosure_is_judged_on_every_side(tmp_path):
    left = hvtp.check_file(write(tmp_path / "left.gds", hvtp_box=(825, 0, 3000, 3000)))
    below = hvtp.check_file(write(tmp_path / "below.gds", hvtp_box=(0, 825, 3000, 3000)))
    assert [m.enclosure for m in left.misses] == [175]
    assert [m.enclosure for m in below.misses] == [175]


def test_a_gate_that_reaches_out_of_hvtp_is_a_miss(tmp_path):
    result = hvtp.check_file(write(tmp_path / "a.gds", hvtp_box=(0, 0, 3000, 1500)))
    assert result.gates == 1
    assert [m.enclosure for m in result.misses] == [0]


def test_a_gate_that_hvtp_does_not_overlap_is_not_marked(tmp_path):
    result = hvtp.check_file(write(tmp_path / "a.gds", hvtp_box=(0, 2300, 3000, 3000)))
    assert (result.gates, result.misses) == (0, [])


def test_an_nfet_gate_is_not_judged(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    _rect(cell, "diff", 700, 1000, 1450, 2000)
    _rect(cell, "poly", 1000, 870, 1150, 2130)
    _rect(cell, "nsdm", 575, 875, 1575, 2125)
    _rect(cell, "hvtp", 0, 0, 3000, 2100)
    library.write_gds(str(tmp_path / "n.gds"))
    result = hvtp.check_file(str(tmp_path / "n.gds"))
    assert (result.gates, result.misses) == (0, [])


# LEAST, IN BOTH ORDERS
@pytest.mark.parametrize("order", [1, -1])
def test_the_least_enclosure_is_reported_first_in_either_order(tmp_path, order):
    # one gate 150 nm under the band's top, one 170 nm
    gates = [(1000, 1000, 1150, 2030), (2000, 1000, 2150, 2010)][::order]
    result = hvtp.check_file(write(tmp_path / "a.gds", gates=gates, hvtp_box=(0, 0, 3000, 2180)))
    assert [m.enclosure for m in result.misses] == [150, 170]
    assert result.least == 150


# MISSING OR GARBLED INPUT
def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(KumoError, match="no such file"):
        hvtp.check_file(str(tmp_path / "absent.gds"))
    assert hvtp.main([str(tmp_path / "absent.gds")]) == 2


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(KumoError, match="not a layout"):
        hvtp.check_file(str(path))


def test_a_layout_with_two_top_cells_fails(tmp_path):
    with pytest.raises(KumoError, match="2 top cells"):
        hvtp.check_file(write(tmp_path / "a.gds", extra_top=True))


def test_a_layout_in_another_database_unit_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.new_cell("case")
    library.write_gds(str(tmp_path / "a.gds"))
    with pytest.raises(KumoError, match="database unit"):
        hvtp.check_file(str(tmp_path / "a.gds"))


def test_no_layout_given_is_refused():
    with pytest.raises(SystemExit):
        hvtp.main([])


# COMMAND
def test_the_command_fails_on_a_miss_and_writes_its_report(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", name="clean")
    short = write(tmp_path / "short.gds", name="short", hvtp_box=(0, 0, 3000, 2175))
    report = tmp_path / "report.txt"
    assert hvtp.main([clean, "--report", str(report)]) == 0
    assert hvtp.main([clean, short, "--report", str(report)]) == 1
    lines = report.read_text().splitlines()
    assert lines[0] == "kumo:drc:clean/hvtp.3: clean, 1 marked pfet gates"
    assert lines[1].startswith("kumo:drc:short/hvtp.3: 1 misses on 1 marked pfet gates, enclosure least 0.175 um "
                               "where 0.18 um is asked, at (1.075, 2.087)")
    assert lines[-1] == "hvtp.3: FAIL, 1 of 2 layouts with a miss"
    assert capsys.readouterr().out.endswith(lines[-1] + "\n")


# ROWS
def _slice(path, name, width, gate_top):
    """A row slice of the template's height with one pfet gate whose diffusion ends at gate_top."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    _rect(cell, "prBoundary", 0, 0, width, st.HEIGHT)
    _pfet(cell, width // 2 - 75, st.BANDS["pfet"][0], width // 2 + 75, gate_top)
    _rect(cell, "hvtp", 0, st.BANDS["hvtp"][0], width, st.BANDS["hvtp"][1])
    library.write_gds(str(path))
    return str(path)


def test_every_ordered_pair_in_both_flips_is_a_row(tmp_path):
    paths = [_slice(tmp_path / f"{n}.gds", n, 1720, st.BANDS["pfet"][1]) for n in ("one", "two")]
    results = hvtp.check_pairs(paths)
    assert sorted(r.name for r in results) == sorted(
        f"kumo:abutment:{a}__{b}_{flip}" for a in ("one", "two") for b in ("one", "two") for flip in ("N", "FN"))
    # each row holds the pair and its mirror above: four gates
    assert {r.gates for r in results} == {4}
    assert all(not r.misses for r in results)


def test_a_pair_row_holds_the_miss_of_its_cell_in_both_rows(tmp_path):
    # the hvtp band's top 5 nm short of hvtp.3 above the diffusion
    short = _slice(tmp_path / "short.gds", "short", 1720, st.BANDS["hvtp"][1] - hvtp.ENCLOSURE + 5)
    clean = _slice(tmp_path / "clean.gds", "clean", 1720, st.BANDS["pfet"][1])
    by_name = {r.name: r for r in hvtp.check_pairs([clean, short])}
    assert not by_name["kumo:abutment:clean__clean_N"].misses
    missed = by_name["kumo:abutment:clean__short_FN"].misses
    assert [m.enclosure for m in missed] == [175, 175]
    # one in the row and one in its mirror, which shares the top rail
    assert sorted(m.y for m in missed) == [pytest.approx((st.BANDS["hvtp"][1] - 87.5) / 1000, abs=0.001),
                                           pytest.approx((2 * st.HEIGHT - st.BANDS["hvtp"][1] + 87.5) / 1000,
                                                         abs=0.001)]


def test_row_cells_of_two_heights_are_refused(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tall")
    _rect(cell, "prBoundary", 0, 0, 860, st.HEIGHT + 340)
    library.write_gds(str(tmp_path / "tall.gds"))
    clean = _slice(tmp_path / "clean.gds", "clean", 1720, st.BANDS["pfet"][1])
    with pytest.raises(KumoError, match="2 heights"):
        hvtp.check_pairs([clean, str(tmp_path / "tall.gds")])


def test_a_row_cell_without_its_boundary_is_refused(tmp_path):
    clean = _slice(tmp_path / "clean.gds", "clean", 1720, st.BANDS["pfet"][1])
    bare = write(tmp_path / "bare.gds", name="bare")
    with pytest.raises(KumoError, match="no prBoundary"):
        hvtp.check_pairs([clean, bare])


# THE TEMPLATE
def test_the_hvtp_band_encloses_the_widest_pfet_by_hvtp_3():
    pfet_y0, pfet_y1 = st.BANDS["pfet"]
    hvtp_y0, hvtp_y1 = st.BANDS["hvtp"]
    assert min(pfet_y0 - hvtp_y0, hvtp_y1 - pfet_y1) >= hvtp.ENCLOSURE == 180


def test_every_built_cell_and_pair_is_clean(built):
    paths = sorted(str(path) for path in built.glob("*.gds"))
    results = [hvtp.check_file(path) for path in paths]
    results += hvtp.check_pairs([path for path in paths if "/ku_" in path])
    assert [r.line() for r in results if r.misses] == []
    assert sum(r.gates for r in results) > 0


# THE KIT'S DECK
def _kit_deck(folder):
    """The kit's sky130A.lydrc as a plain DRC script with its front-end rules on, which it ships off."""
    source = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")
    with open(source) as handle:
        text = html.unescape(re.search(r"<text>(.*)</text>", handle.read(), re.S).group(1))
    assert "FEOL    = false" in text
    path = folder / "sky130A_feol.drc"
    path.write_text(text.replace("FEOL    = false", "FEOL    = true").replace("threads(4)", "threads(1)"))
    return path


def test_the_kit_deck_finds_the_same_misses(tmp_path):
    # enclosures of 150, 170 and 180 nm under the band's top
    gates = [(1000, 1000, 1150, 2030), (2000, 1000, 2150, 2010), (3000, 1000, 3150, 2000)]
    layout = write(tmp_path / "case.gds", gates=gates, hvtp_box=(0, 0, 4000, 2180))
    report = tmp_path / "case.lyrdb"
    subprocess.run(["klayout", "-b", "-rd", f"input={layout}", "-rd", f"report={report}", "-r",
                    str(_kit_deck(tmp_path))], check=True, capture_output=True, timeout=300)
    database = rdb.ReportDatabase("")
    database.load(str(report))
    kit = sorted(round(value.edge_pair().distance() * 1000)
                 for item in database.each_item()
                 if database.category_by_id(item.category_id()).name() == "hvtp.3"
                 for value in item.each_value() if value.is_edge_pair())
    ours = sorted(m.enclosure for m in hvtp.check_file(layout).misses)
    assert kit == ours == [150, 170]

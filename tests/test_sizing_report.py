import struct

import pytest

from conftest import ROOT
from kumo import sizes as sizes_file
from kumo import sizing
from kumo.errors import KumoError
from kumo.sizing import report, search
from kumo.sizing.search import Result

LIMITS = ROOT / "signoff" / "kumo.limits.toml"
SEEDS = sizes_file.seeds(ROOT / "sizes.toml")


@pytest.fixture(scope="module")
def rows():
    return sizing.target_rows("ku_txoe_8", LIMITS)[2]  # txoe8_sleep_ff is at most 200 pA


def point(number, sleep, delay, area, scale=1.0, reason=""):
    seed = SEEDS["ku_txoe_8"]
    sizes = search.with_widths(seed, seed, "txoe", {"rise": scale, "fall": scale})
    return Result(sizes, number=number, l=150, sleep={"ff_100C_1v95": sleep},
                  edges={"rise": delay, "fall": delay / 2}, area=area, reason=reason)


def failed(number):
    return Result(SEEDS["ku_txoe_8"], number=number, l=180, reason="failed: signoff extract of the trial failed")


def table(lines):
    """The rows of a list-table as lists of cells, the header first."""
    cells = []
    for line in lines:
        if line.startswith("   * - "):
            cells.append([line.removeprefix("   * - ")])
        elif line.startswith("     - "):
            cells[-1].append(line.removeprefix("     - "))
    return cells


def numbers(lines):
    """The numbers of the table's points ahead of the seed's row."""
    return [int(row[0].lstrip(">")) for row in table(lines)[1:-1]]


def beaten(result, others, rows):
    figures = (search.objective(result, rows), result.delay, result.area)
    for other in others:
        theirs = (search.objective(other, rows), other.delay, other.area)
        if theirs != figures and all(t <= f for t, f in zip(theirs, figures)):
            return True
    return False


# FRONT
@pytest.mark.parametrize("fast, slow", [(4, 5), (5, 4)])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_the_table_holds_the_front_and_no_other_point(fast, slow, reverse, rows):
    # fast and slow share worst sleep and area, and only the slower is beaten
    trials = [point(1, 300, 6.2, 60), point(2, 350, 6.25, 61), point(3, 200, 6.4, 58),
              point(fast, 250, 6.3, 59), point(slow, 250, 6.35, 59)]
    results = [point(0, 700, 6.3, 62)] + (trials[::-1] if reverse else trials)
    lines = report.front("ku_txoe_8", "txoe", results, rows, None)
    assert numbers(lines) == [3, fast, 1]
    assert set(numbers(lines)) == {r.number for r in results if not beaten(r, results, rows)}


def test_points_equal_in_every_figure_both_stay(rows):
    results = [point(0, 700, 6.3, 62), point(2, 150, 6.5, 57), point(1, 150, 6.5, 57), point(3, 300, 6.2, 60)]
    assert numbers(report.front("ku_txoe_8", "txoe", results, rows, None)) == [1, 2, 3]


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_the_front_is_sorted_by_leakage_then_by_delay(reverse, rows):
    trials = [point(1, 250, 6.3, 59), point(2, 250, 6.25, 65), point(3, 120, 6.6, 66), point(4, 400, 6.1, 70)]
    results = [point(0, 700, 6.3, 72)] + (trials[::-1] if reverse else trials)
    lines = report.front("ku_txoe_8", "txoe", results, rows, None)
    assert numbers(lines) == [3, 2, 1, 4]
    leakage = [float(row[-4]) for row in table(lines)[1:-1]]
    assert leakage == sorted(leakage)


def test_the_chosen_point_carries_its_mark(rows):
    results = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60), point(2, 200, 6.4, 58)]
    marked = [row[0] for row in table(report.front("ku_txoe_8", "txoe", results, rows, results[1]))[1:]]
    assert marked == ["2", ">1", "0 (seed)"]
    unmarked = [row[0] for row in table(report.front("ku_txoe_8", "txoe", results, rows, None))[1:]]
    assert unmarked == ["2", "1", "0 (seed)"]


def test_the_seed_stands_last_and_also_on_the_front(rows):
    behind = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60)]
    assert [row[0] for row in table(report.front("ku_txoe_8", "txoe", behind, rows, None))[1:]] == ["1", "0 (seed)"]
    ahead = [point(0, 700, 6.3, 40), point(1, 300, 6.2, 60)]
    cells = table(report.front("ku_txoe_8", "txoe", ahead, rows, ahead[0]))[1:]
    assert [row[0] for row in cells] == ["1", ">0", ">0 (seed)"]
    assert cells[1][1:] == cells[2][1:]


def test_a_failed_point_never_enters_the_table(rows):
    results = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60), failed(2), point(3, 200, 6.4, 58)]
    lines = report.front("ku_txoe_8", "txoe", results, rows, None)
    assert numbers(lines) == [3, 1]
    assert not any("failed" in line for line in lines)


def test_a_failed_seed_stands_alone_with_its_reason(rows):
    cells = table(report.front("ku_txoe_8", "txoe", [failed(0)], rows, None))
    assert len(cells) == 2
    assert cells[1][0] == "0 (seed)" and cells[1][-4:-1] == ["none"] * 3 and cells[1][-1].startswith("failed")


# COLUMNS
def test_each_edge_width_is_the_sum_over_its_devices(rows):
    # out_p 8 x 1.6 um drives PAD high and out_n 8 x 1 um drives it low; the NAND's nfets (1 um) pull PG low and
    # the NOR's pfets (1.6 um) pull NG high
    header, *_, seed = table(report.front("ku_txoe_8", "txoe", [point(0, 700, 6.3, 62)], rows, None))
    assert header[2:6] == ["PAD rise width (um)", "PAD fall width (um)", "PAD rise predriver width (um)",
                           "PAD fall predriver width (um)"]
    assert seed[1:6] == ["0.15", "12.8", "8", "1", "1.6"]
    # pad_n, en_n and out_p drive Y high, pad_p and out_n drive it low
    _, _, receiver_rows = sizing.target_rows("ku_rxen_1", LIMITS)
    receiver = Result(SEEDS["ku_rxen_1"], l=150, sleep={corner: 1.0 for corner in receiver_rows},
                      edges={"rise": 0.39, "fall": 0.47}, area=25.0)
    header, *_, seed = table(report.front("ku_rxen_1", "rxen", [receiver], receiver_rows, None))
    assert header[2:4] == ["Y rise width (um)", "Y fall width (um)"] and seed[2:4] == ["3.38", "2.35"]


def test_figures_have_four_digits(rows):
    *_, seed = table(report.front("ku_txoe_8", "txoe", [point(0, 764.4923, 6.33251, 44.7432)], rows, None))
    assert seed[-4:-1] == ["764.5", "6.333", "44.74"]


@pytest.mark.parametrize("sleep, reason, verdict", [
    (200, "", "meets area and every sleep row, delay not judged"),
    (200.1, "", "misses a sleep row, delay not judged"),
    (150, "area 70.01 um2 above the bound of 70 um2", "infeasible: area 70.01 um2 above the bound of 70 um2"),
], ids=["at the sleep row", "just past the sleep row", "past the area bound"])
def test_without_the_caller_verdict_no_point_is_called_feasible(sleep, reason, verdict, rows):
    lines = report.front("ku_txoe_8", "txoe", [point(0, sleep, 6.3, 70.01, reason=reason)], rows, None)
    assert table(lines)[-1][-1] == verdict


def test_the_caller_verdict_fills_its_column(rows):
    results = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60), failed(2)]
    lines = report.front("ku_txoe_8", "txoe", results, rows, None,
                         verdict=lambda result: "feasible" if result.delay <= 6.25 else "infeasible: too slow")
    assert [(row[0], row[-1]) for row in table(lines)[1:]] == [("1", "feasible"), ("0 (seed)", "infeasible: too slow")]


# GARBLED INPUTS
def test_garbled_inputs_are_refused(rows):
    seed = point(0, 700, 6.3, 62)
    with pytest.raises(KumoError, match="no evaluation"):
        report.front("ku_txoe_8", "txoe", [], rows, None)
    with pytest.raises(KumoError, match="no target of the sizing loop"):
        report.front("ku_txoe_8", "inv", [seed], rows, None)
    blank = Result(seed.sizes, number=1, sleep={"ff_100C_1v95": 300})
    with pytest.raises(KumoError, match="evaluation 1 is measured but lacks"):
        report.front("ku_txoe_8", "txoe", [seed, blank], rows, None)
    narrow = point(1, 300, 6.2, 60)
    del narrow.sizes["out_p"]
    with pytest.raises(KumoError, match="evaluation 1 has no width of out_p"):
        report.front("ku_txoe_8", "txoe", [seed, narrow], rows, None)


# PLOT
def chunks(png):
    """The chunk types of a PNG, and the keywords of its text chunks."""
    kinds, keywords, offset = [], [], 8
    while offset < len(png):
        length, kind = struct.unpack(">I4s", png[offset:offset + 8])
        kinds.append(kind)
        if kind in (b"tEXt", b"iTXt", b"zTXt"):
            keywords.append(png[offset + 8:offset + 8 + length].split(b"\0")[0])
        offset += 12 + length
    return kinds, keywords


def test_the_plot_is_a_png_without_time_or_software_and_the_same_twice(rows):
    results = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60), point(2, 350, 6.25, 61), failed(3),
               point(4, 200, 6.4, 58)]
    png = report.plot("ku_txoe_8", "txoe", results, rows, results[1], 6.3)
    assert png.startswith(b"\x89PNG\r\n\x1a\n")
    kinds, keywords = chunks(png)
    assert kinds[0] == b"IHDR" and kinds[-1] == b"IEND"
    assert b"tIME" not in kinds and b"Software" not in keywords
    assert report.plot("ku_txoe_8", "txoe", results, rows, results[1], 6.3) == png
    assert report.plot("ku_txoe_8", "txoe", results, rows, None, 6.3) != png


def test_a_plot_without_a_measured_point_is_refused(rows):
    with pytest.raises(KumoError, match="no measured evaluation"):
        report.plot("ku_txoe_8", "txoe", [failed(0), failed(1)], rows, None, 6.3)


def test_a_plot_that_cannot_be_drawn_is_refused(rows):
    results = [point(0, 700, 6.3, 62), point(1, 300, 6.2, 60)]
    with pytest.raises(KumoError, match="delay limit None"):
        report.plot("ku_txoe_8", "txoe", results, rows, None, None)
    with pytest.raises(KumoError, match="log scale"):
        report.plot("ku_txoe_8", "txoe", results + [point(2, 0.0, 6.4, 58)], rows, None, 6.3)
    with pytest.raises(KumoError, match="chosen evaluation 3"):
        report.plot("ku_txoe_8", "txoe", results, rows, failed(3), 6.3)


def test_the_plotted_front_keeps_the_points_that_none_beats_in_leakage_and_delay(rows):
    # point 2 is beaten in both by point 1; point 3 ties point 1's delay at more leakage; order does not matter
    points = [point(0, 764.5, 6.33, 44.7), point(1, 300, 6.0, 60), point(2, 350, 6.1, 50), point(3, 320, 6.0, 52),
              point(4, 100, 6.5, 65)]
    for order in (points, points[::-1]):
        assert [r.number for r in report.envelope(order, rows)] == [1, 4]
    png = report.plot("ku_txoe_8", "txoe", points, rows, points[1], 6.33, feasible=lambda r: r.number in (0, 1))
    assert png.startswith(b"\x89PNG")


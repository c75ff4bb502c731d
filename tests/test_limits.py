import itertools

import pytest

from conftest import CASES, ROOT
from kumo import limits
from kumo.errors import KumoError

LIMITS = ROOT / "signoff" / "kumo.limits.toml"
VIL = limits.Row(name="rxen1_vil", figure="rxen1_vtc.vil_frac", cell="ku_rxen_1", min=0.35)
DELAY = limits.Row(name="txoe8_delay", figure="txoe8_delay.delay_ns", cell="ku_txoe_8", unit="ns", max=6.45)

# VIL of ku_rxen_1 at tt, ss and ff
VIL_BY_CORNER = [("tt_025C_1v80", 0.443), ("ss_n40C_1v60", 0.416), ("ff_100C_1v95", 0.459)]
SLEEP = [("tt_025C_1v80", 12.41), ("ss_n40C_1v60", 2.28), ("ff_100C_1v95", 764.5)]


def orders(values):
    return pytest.mark.parametrize("values", list(itertools.permutations(values)),
                                   ids=lambda order: "-".join(where[:2] for where, _ in order))


# WORST OVER CORNERS
@orders(VIL_BY_CORNER)
def test_min_row_takes_the_least_in_every_order(values):
    assert limits.worst(VIL, list(values)) == ("ss_n40C_1v60", 0.416)


@orders(SLEEP)
def test_max_row_takes_the_largest_in_every_order(values):
    assert limits.worst(DELAY, list(values)) == ("ff_100C_1v95", 764.5)


@pytest.mark.parametrize("values", [[("-40", 6.33251), ("100", 4.77672)], [("100", 4.77672), ("-40", 6.33251)]],
                         ids=["cold first", "hot first"])
def test_two_temperatures_in_both_orders(values):
    assert limits.worst(DELAY, values) == ("-40", 6.33251)


def test_a_mapping_of_the_texts_of_values_csv():
    texts = {"tt_025C_1v80": "0.443817", "ss_n40C_1v60": "0.41615", "ff_100C_1v95": "0.462805"}
    assert limits.worst(VIL, texts) == ("ss_n40C_1v60", 0.41615)
    assert limits.worst(DELAY, texts) == ("ff_100C_1v95", 0.462805)


def test_equal_values_keep_the_first():
    assert limits.worst(DELAY, [("tt", 2.0), ("ss", 2.0), ("ff", 1.0)]) == ("tt", 2.0)


# REFUSALS
@pytest.mark.parametrize("values", [[], {}], ids=["list", "mapping"])
def test_no_value_is_refused(values):
    with pytest.raises(KumoError, match="no measured value"):
        limits.worst(DELAY, values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "-inf", "nan", "abc", "", None, True])
def test_a_value_that_is_no_finite_number_is_refused(value):
    with pytest.raises(KumoError, match="at ss is not a finite number"):
        limits.worst(DELAY, [("tt", 1.0), ("ss", value)])


@pytest.mark.parametrize("values", [[("tt",)], [1.0, 2.0], ["tt"], [("tt", 1.0, "ns")], None, 6.45])
def test_garbled_pairs_are_refused(values):
    with pytest.raises(KumoError, match="not a pair|no list"):
        limits.worst(DELAY, values)


@pytest.mark.parametrize("bounds, named", [({}, "neither max nor min"), ({"max": float("nan")}, "not a finite number"),
                                           ({"max": 0.35, "min": 0.65}, "does not lie below"),
                                           ({"max": 0.35, "min": 0.35}, "does not lie below")])
def test_a_row_without_a_finite_bound_or_with_an_empty_window_is_refused(bounds, named):
    row = limits.Row(name="vil", figure="vtc.vil_frac", cell="ku_rxen_1", **bounds)
    with pytest.raises(KumoError, match=named):
        limits.worst(row, VIL_BY_CORNER)


# A WINDOW ROW
# The rail clamp's on time at tt, at ss at both temperatures and at ff, in ns
ON_TIME = limits.Row(name="railclamp_on_time", figure="railclamp_on.on_time_ns", cell="ku_clamp_rail", unit="ns",
                     min=150, max=280)


@orders([("tt_025C_1v80", 200.0), ("ss -40 C", 262.0), ("ss 100 C", 171.0)])
def test_a_window_row_takes_the_value_nearest_either_bound_in_every_order(values):
    # 262 ns lies 18 ns inside the max, 171 ns 21 ns inside the min
    assert limits.worst(ON_TIME, list(values)) == ("ss -40 C", 262.0)


@orders([("tt_025C_1v80", 200.0), ("ss -40 C", 262.0), ("ss 100 C", 160.0)])
def test_a_window_row_takes_the_low_side_where_it_is_nearer_in_every_order(values):
    assert limits.worst(ON_TIME, list(values)) == ("ss 100 C", 160.0)


@orders([("tt_025C_1v80", 200.0), ("ss -40 C", 285.0), ("ss 100 C", 140.0)])
def test_a_window_row_takes_the_value_furthest_outside_in_every_order(values):
    # 140 ns lies 10 ns below the min, 285 ns 5 ns above the max
    assert limits.worst(ON_TIME, list(values)) == ("ss 100 C", 140.0)


def test_a_window_row_gives_its_limit_as_a_range():
    assert ON_TIME.limit == "from 150 to 280 ns"
    with pytest.raises(KumoError, match="a window"):
        limits.bound(ON_TIME)


# JUDGEMENT AT A POINT
@pytest.mark.parametrize("row, value, within", [(DELAY, 6.45, True), (DELAY, 6.4501, False), (VIL, 0.35, True),
                                                (VIL, 0.3499, False), (ON_TIME, 150.0, True), (ON_TIME, 149.99, False),
                                                (ON_TIME, 280.0, True), (ON_TIME, 280.01, False)])
def test_a_value_just_past_each_limit_is_missed(row, value, within):
    assert limits.met(row, value) is within


# THE LOCKED FILE
def test_locked_rows():
    rows = limits.rows(LIMITS)
    assert len(rows) == 48
    assert [row.name for row in rows if row.min is not None] == [
        "rxen1_vil", "rxen2_vil", "rxschmitt1_vtm", "rxschmitt1_hyst", "railclamp_on_time", "railclamp_on_time_ss"]
    assert [row.name for row in rows if row.min is not None and row.max is not None] == [
        "railclamp_on_time", "railclamp_on_time_ss"]
    by_name = {row.name: row for row in rows}
    assert by_name["rxen1_vil"].limit == "at least 0.35"
    assert by_name["txoe8_delay"].limit == "at most 6.45 ns"
    assert by_name["txoe8_delay"].at == {"temp": [-40, 100]}
    assert [row.name for row in rows if row.cell == "ku_clamp_gg"] == ["clamp_leakage", "clamp_capacitance"]


@pytest.mark.parametrize("case, named", [
    ("neither.toml", "neither max nor min"), ("inverted.toml", "does not lie below"),
    ("nan_bound.toml", "not a finite number"),
    ("text_bound.toml", "not a finite number"), ("statistic.toml", "samples, statistic are not read"),
    ("no_cell.toml", "lacks cell"), ("twice.toml", "more than once"), ("no_spec.toml", r"no \[\[spec\]\]"),
    ("garbled.toml", "not valid TOML"), ("missing.toml", "no such file")])
def test_a_garbled_limits_file_is_refused(case, named):
    with pytest.raises(KumoError, match=named):
        limits.rows(CASES / "limits" / case)


def test_a_row_with_both_bounds_is_a_window():
    row, = limits.rows(CASES / "limits" / "both.toml")
    assert row.limit == "from 0.35 to 0.65" and limits.met(row, 0.5) and not limits.met(row, 0.66)

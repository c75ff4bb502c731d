import os
from pathlib import Path

import pytest

from conftest import ROOT
from kumo import limits, sizes as sizes_file
from kumo import sizing
from kumo.char.bench import sizes_text
from kumo.errors import KumoError
from kumo.sizing import evaluate, search
from kumo.sizing.search import Result

LIMITS = ROOT / "signoff" / "kumo.limits.toml"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95")
SEEDS = sizes_file.seeds(ROOT / "sizes.toml")


def rows_of(target):
    return sizing.target_rows(target, LIMITS)


# WORST OVER CORNERS
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_over_corners_is_the_largest_for_a_max_row(order):
    _, _, rows = rows_of("ku_txoe_8")
    values = [("tt_025C_1v80", 12.4), ("ss_n40C_1v60", 2.28), ("ff_100C_1v95", 764.5)]
    assert limits.worst(rows["ff_100C_1v95"], [values[i] for i in order]) == ("ff_100C_1v95", 764.5)
    result = Result({}, sleep=dict(values[i] for i in order))
    assert search.objective(result, rows) == 764.5


# LIMIT AT EACH CORNER
@pytest.mark.parametrize("target", ["ku_txoe_8", "ku_rxen_1"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("share, met", [(0.999, True), (1.001, False)], ids=["just below", "just above"])
def test_sleep_limit_at_each_corner(target, corner, share, met):
    _, _, rows = rows_of(target)
    sleep = {name: rows[name].max * 0.5 for name in CORNERS}
    sleep[corner] = rows[corner].max * share
    assert search.sleep_met(Result({}, sleep=sleep), rows) == met


def test_rows_come_from_the_locked_file():
    delay, area, rows = rows_of("ku_rxen_2")
    assert (delay.max, area.max, sorted(rows)) == (0.449, 40, sorted(CORNERS))


def test_a_target_without_its_rows_is_refused():
    with pytest.raises(KumoError, match="no driver or receiver"):
        sizing.target_rows("ku_inv_4", LIMITS)


# PARETO FILTER
def point(number, sleep, delay, area):
    return Result({}, number=number, sleep={"ff_100C_1v95": sleep}, edges={"rise": delay, "fall": delay / 2},
                  area=area)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_pareto_keeps_the_points_that_none_beats(order):
    _, _, rows = rows_of("ku_txoe_8")
    points = [point(0, 700, 6.3, 55), point(1, 300, 6.2, 60), point(2, 350, 6.25, 61), point(3, 200, 6.4, 58)]
    assert sorted(search.pareto([points[i] for i in order], rows)) == [0, 1, 3]


# ACCEPTANCE
def test_a_point_just_slower_than_the_seed_is_no_acceptance():
    _, _, rows = rows_of("ku_txoe_8")
    seed = point(0, 764.5, 6.333, 55)
    assert search.accepted(seed, point(1, 100, 6.333, 60), rows)
    assert not search.accepted(seed, point(2, 100, 6.3331, 60), rows)
    assert not search.accepted(seed, point(3, 764.5, 6.0, 60), rows)


@pytest.mark.parametrize("verdicts, passed", [((True, True, True, False), True), ((False, True, True, True), True),
                                              ((True, False, True, False), False)])
def test_three_of_four(verdicts, passed):
    assert search.acceptance(verdicts) == (sum(verdicts), passed)


# THE SEARCH ON A MODEL OF THE CELL
class Model:
    """Delay of each edge a / scale, growing with L as (L / 150) ** power; sleep falling tenfold per 50 nm of L;
    area growing with the widths. failing makes every evaluation after the first fail."""

    def __init__(self, rise=6.3, fall=2.5, power=None, area=None, failing=False):
        self.rise, self.fall, self.failing = rise, fall, failing
        self.power = power or {150: (1.0, 1.0), 180: (1.0, 1.0), 200: (1.0, 1.0), 250: (1.0, 1.0)}
        self.area = area or (lambda scales: 40 + 5 * sum(scales.values()))
        self.calls = []

    def __call__(self, sizes, l, scales):
        self.calls.append((l, dict(scales)))
        if self.failing and len(self.calls) > 1:
            return Result(sizes, reason="failed: signoff extract of the trial failed")
        rise_power, fall_power = self.power[l]
        edges = {"rise": self.rise * (l / 150) ** rise_power / scales["rise"],
                 "fall": self.fall * (l / 150) ** fall_power / scales["fall"]}
        leak = 764.5 * 10 ** (-(l - 150) / 50) * (scales["rise"] + scales["fall"]) / 2
        return Result(sizes, edges=edges, delays={(e, -40): d for e, d in edges.items()},
                      sleep={"tt_025C_1v80": leak / 60, "ss_n40C_1v60": leak / 300, "ff_100C_1v95": leak},
                      area=self.area(scales))


def run_model(model, **options):
    seed = SEEDS["ku_txoe_8"]
    return search.search(seed, "txoe", model, 6.45, 70, log=lambda result: None, **options)


def test_l_steps_in_order_with_the_seed_first():
    model = Model()
    results, limit = run_model(model)
    assert model.calls[0] == (150, {"rise": 1.0, "fall": 1.0})
    ls = [l for l, _ in model.calls]
    assert ls == sorted(ls) and set(ls) == set(search.L_STEPS)
    assert limit == pytest.approx(6.3) and len(results) <= search.MAX_EVALUATIONS


def test_each_l_applies_to_every_device_off_in_sleep():
    sizes = search.with_l(SEEDS["ku_txoe_8"], "txoe", 200)
    assert {key for key, fet in sizes.items() if isinstance(fet, dict) and fet["l"] == 200} == \
        {"out_n", "out_p", "inv_n", "nand_n", "nor_p"}


def test_the_secant_solves_each_edge_to_the_limit():
    # delay twice as steep in L as the estimate assumes: the estimate misses and the secant corrects it
    model = Model(power={150: (1.0, 1.0), 180: (3.0, 3.0), 200: (3.0, 3.0), 250: (3.0, 3.0)})
    results, limit = run_model(model)
    accepted = [r for r in results if r.l == 180 and search.feasible_delay(r, limit)]
    assert accepted, "no trial at L = 0.18 um met the limit"
    best = min(accepted, key=lambda r: r.area)
    for edge in search.EDGES:
        assert limit * 0.95 <= best.edges[edge] <= limit


def test_no_width_inside_the_area_bound_gives_infeasible_rows():
    # at 0.25 um the delay is 4.6 times the seed's, and no scale above 2 fits the area bound of 70 um2
    model = Model(power={150: (1.0, 1.0), 180: (1.0, 1.0), 200: (1.0, 1.0), 250: (3.0, 3.0)},
                  area=lambda scales: 50 + 20 * (max(scales.values()) - 1))
    results, limit = run_model(model)
    at_250 = [r for r in results if r.l == 250]
    assert at_250 and all(r.reason or r.delay > limit for r in at_250)
    assert any("above the bound" in r.reason or "no width" in r.reason for r in at_250)
    chosen = search.choose(results, rows_of("ku_txoe_8")[2], limit)
    assert chosen.l == 200 and not chosen.reason


def test_the_binding_edge_changes_between_l_steps():
    # the rise binds at 0.15 um, the fall at 0.18 um and beyond, where the nfet slows more
    model = Model(rise=6.3, fall=2.5, power={150: (1.0, 1.0), 180: (1.0, 6.0), 200: (1.0, 6.0), 250: (1.0, 6.0)})
    results, limit = run_model(model)
    at_180 = [r for r in results if r.l == 180]
    assert max(at_180[0].edges, key=at_180[0].edges.get) == "fall"
    final = [r for r in at_180 if search.feasible_delay(r, limit)]
    assert final and all(r.edges["fall"] <= limit and r.edges["rise"] <= limit for r in final)


def test_every_failed_evaluation_is_a_row_with_its_reason():
    results, _ = run_model(Model(failing=True))
    assert len(results) > 1 and all(r.reason.startswith("failed") for r in results[1:])


def test_the_budget_of_evaluations_is_kept():
    results, _ = run_model(Model(power={150: (1.0, 1.0), 180: (3.0, 3.0), 200: (3.0, 3.0), 250: (3.0, 3.0)}),
                           budget=5)
    assert len(results) == 5


# THE SEED AGAINST ITS COMMITTED FIGURES (R21)
def test_seed_check_passes_its_own_figures_and_fails_past_each_share():
    edges, sleep = {"rise": 6.332, "fall": 2.511}, {corner: 10.0 for corner in CORNERS}
    seed = Result({}, delays={("rise", -40): 6.332, ("fall", -40): 2.511},
                  sleep={corner: 10.0 for corner in CORNERS})
    assert sizing.seed_check(seed, edges, sleep) == []
    seed.delays[("rise", -40)] = 6.332 * 1.021
    seed.sleep["ff_100C_1v95"] = 10.51
    misses = sizing.seed_check(seed, edges, sleep)
    assert len(misses) == 2 and "rise delay" in misses[0] and "ff_100C_1v95" in misses[1]


def test_seed_check_refuses_missing_figures():
    misses = sizing.seed_check(Result({}), {"rise": 1.0}, {"tt_025C_1v80": 1.0})
    assert len(misses) == 2


def test_committed_liberty_gives_the_seed_figures():
    edges, sleep = sizing.liberty_figures("ku_txoe_8", "txoe", ROOT / "lib")
    assert edges["rise"] > edges["fall"] > 0 and sleep["ff_100C_1v95"] > sleep["tt_025C_1v80"] > 0


def test_a_missing_liberty_is_refused(tmp_path):
    with pytest.raises(KumoError, match="no such Liberty"):
        sizing.liberty_figures("ku_txoe_8", "txoe", tmp_path)


# SIZES FILE
def unsized(*targets):
    """A sizes file of the targets with their seeds as the sizes of the library, and no seed table."""
    seeds = sizes_file.seeds(ROOT / "sizes.toml")
    return "\n".join(sizes_text(target, seeds[target]) for target in targets)


def test_the_sized_entry_replaces_the_fets_and_keeps_the_seed(tmp_path):
    seed = sizes_file.seeds(ROOT / "sizes.toml")["ku_rxen_1"]
    sized = search.with_l(seed, "rxen", 180)
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.with_sized(unsized("ku_rxen_1", "ku_rxen_2"), "ku_rxen_1", sized, seed))
    assert sizes_file.load(path)["ku_rxen_1"] == sized
    assert sizes_file.seeds(path) == {"ku_rxen_1": seed}
    assert sizes_file.load(path)["ku_rxen_2"] == sizes_file.seeds(ROOT / "sizes.toml")["ku_rxen_2"]


def test_every_target_keeps_its_seed_with_its_figures():
    assert sorted(sizes_file.seeds(ROOT / "sizes.toml")) == sorted(sizing.TARGETS + sizing.REPORTED)
    assert sorted(sizes_file.seed_figures(ROOT / "sizes.toml")) == sorted(sizing.TARGETS + sizing.REPORTED)


# WHOLE LOOP
def library_times():
    folders = ["gds", "cdl", "lef", "extracted", "lib"]
    return {str(path): path.stat().st_mtime_ns for folder in folders for path in (ROOT / "build" / folder).glob("*")}


def test_the_smoke_run_reproduces_the_seed_and_writes_only_its_work_folder(tmp_path, capsys):
    # CI's run of the loop: one target at one L with three evaluations from the seed (R6, R21)
    before = library_times()
    status = sizing.main(["--targets", "ku_rxen_1", "--steps", "0.18", "--evaluations", "3",
                          "--work", str(tmp_path / "sizing")])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "ku_rxen_1 0: L 0.15 um" in printed and "ku_rxen_1: seed" in printed
    assert library_times() == before
    assert sorted(p.name for p in (tmp_path / "sizing" / "ku_rxen_1").iterdir()) == ["0", "1", "2"]


def test_every_extraction_failing_makes_the_loop_fail(tmp_path, monkeypatch, capsys):
    def refuse(target, folder):
        raise KumoError(f"signoff extract of {target} failed: the layout does not match")

    monkeypatch.setattr(evaluate, "extract", refuse)
    status = sizing.main(["--targets", "ku_rxen_1", "--steps", "0.18", "--evaluations", "3",
                          "--work", str(tmp_path / "sizing")])
    assert status == 1
    assert "the seed's evaluation failed" in capsys.readouterr().out


def test_scales_that_round_alike_are_measured_once():
    results, _ = run_model(Model(power={150: (1.0, 1.0), 180: (3.0, 3.0), 200: (3.0, 3.0), 250: (3.0, 3.0)}))
    trials = [repr(sorted((k, sorted(v.items())) for k, v in r.sizes.items() if isinstance(v, dict))) for r in results]
    assert len(trials) == len(set(trials))


def test_a_sized_target_holds_its_seed_to_the_recorded_figures(tmp_path):
    text = unsized("ku_rxen_1")
    seed = sizes_file.seeds(ROOT / "sizes.toml")["ku_rxen_1"]
    edges, sleep = {"rise": 0.38, "fall": 0.46}, {corner: 1.5 for corner in CORNERS}
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.with_sized(text, "ku_rxen_1", search.with_l(seed, "rxen", 200), seed,
                                      sizing.seed_record(edges, sleep)))
    recorded = sizes_file.seed_figures(path)["ku_rxen_1"]
    assert sizing.committed_figures("ku_rxen_1", "rxen", recorded) == (edges, sleep)
    with pytest.raises(KumoError, match="lack 'sleep_ff_100C_1v95_pA'"):
        sizing.committed_figures("ku_rxen_1", "rxen", {k: v for k, v in recorded.items() if "ff" not in k})


def test_a_target_with_no_point_inside_the_limit_and_the_bound_fails(tmp_path, monkeypatch, capsys):
    _, _, rows = rows_of("ku_rxen_1")
    seed = Result({}, edges={"rise": 0.4, "fall": 0.47}, delays={("rise", -40): 0.4, ("fall", -40): 0.47},
                  sleep={corner: 1.0 for corner in CORNERS}, area=31.0, reason="area 31.00 um2 above the bound of 30 um2")

    def fake(target, seed_sizes, executor, steps, budget, root, log, recorded=None):
        return [seed], 0.47, [], rows, ({}, {})

    monkeypatch.setattr(sizing, "run_target", fake)
    status = sizing.main(["--targets", "ku_rxen_1", "--evaluations", "1", "--work", str(tmp_path / "sizing")])
    assert status == 1
    assert "no evaluation meets the delay limit and the area bound" in capsys.readouterr().out

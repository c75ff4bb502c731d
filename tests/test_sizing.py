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
    edges = {"rise": delay, "fall": delay / 2}
    return Result({}, number=number, sleep={"ff_100C_1v95": sleep}, edges=edges, loads={5.0: dict(edges)},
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


# DELAY OVER THE LOAD RANGE (R22)
LOADS = (0.5, 5.0, 20.0)
SEED_LOADS = {0.5: {"rise": 0.9, "fall": 1.2}, 5.0: {"rise": 6.3, "fall": 2.5}, 20.0: {"rise": 24.0, "fall": 9.0}}


def timed(number, loads, sleep=100.0):
    return Result({}, number=number, sleep={"ff_100C_1v95": sleep}, edges=dict(loads[5.0]), loads=loads, area=60)


def with_edge(loads, load, edge, share):
    changed = {point: dict(edges) for point, edges in loads.items()}
    changed[load][edge] *= share
    return changed


def test_limits_are_the_seeds_worse_edge_at_each_load_and_the_row_at_the_stated_one():
    seed = timed(0, SEED_LOADS, 764.5)
    assert search.delay_limits(seed, 6.45, 5.0).ns == {0.5: 1.2, 5.0: 6.3, 20.0: 24.0}
    assert search.delay_limits(seed, 6.2, 5.0).ns == {0.5: 1.2, 5.0: 6.2, 20.0: 24.0}
    with pytest.raises(KumoError, match="stated load"):
        search.delay_limits(seed, 6.45, 10.0)


@pytest.mark.parametrize("load, edge", [(20.0, "rise"), (0.5, "fall")], ids=["largest load", "least load"])
@pytest.mark.parametrize("share, met", [(1.0, True), (1.001, False)], ids=["equal", "just slower"])
def test_a_trial_slower_than_the_seed_at_one_load_only_is_infeasible(load, edge, share, met):
    seed = timed(0, SEED_LOADS, 764.5)
    limits = search.delay_limits(seed, 6.45, 5.0)
    trial = timed(1, with_edge(SEED_LOADS, load, edge, share))
    assert search.feasible_delay(trial, limits) == met
    assert search.accepted(seed, trial, rows_of("ku_txoe_8")[2]) == met
    if not met:
        assert f"into {load:g} pF" in search.slower_than(trial, limits)


def test_the_better_edge_slower_than_its_own_seed_figure_but_not_than_the_worse_edge_is_met():
    # the rise at 0.5 pF may grow up to the seed's worse edge there (the fall's 1.2 ns), not past it
    seed = timed(0, SEED_LOADS, 764.5)
    limits = search.delay_limits(seed, 6.45, 5.0)
    assert search.feasible_delay(timed(1, with_edge(SEED_LOADS, 0.5, "rise", 1.2 / 0.9)), limits)
    assert not search.feasible_delay(timed(2, with_edge(SEED_LOADS, 0.5, "rise", 1.21 / 0.9)), limits)


def test_a_trial_not_timed_into_a_judged_load_is_refused():
    seed = timed(0, SEED_LOADS, 764.5)
    limits = search.delay_limits(seed, 6.45, 5.0)
    trial = timed(1, {load: edges for load, edges in SEED_LOADS.items() if load != 20.0})
    with pytest.raises(KumoError, match="into 20 pF"):
        search.feasible_delay(trial, limits)
    assert not search.accepted(seed, trial, rows_of("ku_txoe_8")[2])


@pytest.mark.parametrize("verdicts, passed", [((True, True, True, False), True), ((False, True, True, True), True),
                                              ((True, False, True, False), False)])
def test_three_of_four(verdicts, passed):
    assert search.acceptance(verdicts) == (sum(verdicts), passed)


# THE SEARCH ON A MODEL OF THE CELL
class Model:
    """Delay of each edge a / scale into the stated load of 5 pF, in proportion to the load elsewhere, growing with
    L as (L / 150) ** power (power 1 at an L that power does not name) and times skew[L][load] at each load, plus
    a predriver's delay predriver[L] (that of 0.15 um at an L it does not name) over the predriver's width factor; sleep
    falling tenfold per 50 nm of L; area growing with the widths. failing makes every evaluation after the first
    fail."""

    def __init__(self, rise=6.3, fall=2.5, power=None, area=None, failing=False, skew=None, predriver=None):
        self.rise, self.fall, self.failing = rise, fall, failing
        self.power = power or {150: (1.0, 1.0), 180: (1.0, 1.0), 200: (1.0, 1.0), 250: (1.0, 1.0)}
        self.area = area or (lambda scales: 40 + 5 * sum(scales.values()))
        self.skew = skew or {}
        self.predriver = predriver or {}
        self.calls = []

    def __call__(self, sizes, l, scales):
        self.calls.append((l, dict(scales)))
        if self.failing and len(self.calls) > 1:
            return Result(sizes, reason="failed: signoff extract of the trial failed")
        powers = dict(zip(search.EDGES, self.power.get(l, (1.0, 1.0))))
        drive = {"rise": self.rise, "fall": self.fall}
        skew = self.skew.get(l, {})
        early = dict(zip(search.EDGES, self.predriver.get(l, self.predriver.get(150, (0.0, 0.0)))))
        loads = {load: {edge: drive[edge] * (l / 150) ** powers[edge] / scales[edge] * load / 5.0 * skew.get(load, 1.0)
                        + early[edge] / scales.get(f"{edge}_predriver", 1.0)
                        for edge in search.EDGES}
                 for load in LOADS}
        edges = dict(loads[5.0])
        leak = 764.5 * 10 ** (-(l - 150) / 50) * sum(scales.values()) / len(scales)
        return Result(sizes, edges=edges, delays={(e, -40): d for e, d in edges.items()}, loads=loads,
                      sleep={"tt_025C_1v80": leak / 60, "ss_n40C_1v60": leak / 300, "ff_100C_1v95": leak},
                      area=self.area(scales))


def run_model(model, target="ku_txoe_8", **options):
    seed = SEEDS[target]
    return search.search(seed, seed["family"], model, 6.45, 70, 5.0, log=lambda result: None, **options)


def test_l_steps_in_order_with_the_seed_first():
    model = Model()
    results, limit = run_model(model)
    assert model.calls[0] == (150, {"rise": 1.0, "fall": 1.0, "rise_predriver": 1.0, "fall_predriver": 1.0})
    ls = [l for l, _ in model.calls]
    assert ls == sorted(ls) and set(ls) == {150} | set(search.L_STEPS)
    assert limit.ns == pytest.approx({0.5: 0.63, 5.0: 6.3, 20.0: 25.2})
    assert len(results) <= search.MAX_EVALUATIONS


def test_each_l_applies_to_every_device_off_in_sleep():
    sizes = search.with_l(SEEDS["ku_txoe_8"], "txoe", 200)
    assert {key for key, fet in sizes.items() if isinstance(fet, dict) and fet["l"] == 200} == \
        {"out_n", "out_p", "inv_n", "nand_n", "nor_p"}


def test_the_secant_solves_the_binding_edge_to_the_limit_and_narrows_no_factor():
    # delay twice as steep in L as the estimate assumes: the estimate misses and the secant corrects it; the fall,
    # far inside its limit, keeps the seed's width rather than spending its slack
    model = Model(power={150: (1.0, 1.0), 180: (3.0, 3.0), 200: (3.0, 3.0), 250: (3.0, 3.0)})
    results, limit = run_model(model)
    accepted = [r for r in results if r.l == 180 and search.feasible_delay(r, limit)]
    assert accepted, "no trial at L = 0.18 um met the limit"
    best = min(accepted, key=lambda r: r.area)
    assert limit.at_stated * 0.95 <= best.edges["rise"] <= limit.at_stated
    assert all(scale >= 1.0 for r in results for scale in r.scales.values())


def test_no_width_inside_the_area_bound_gives_infeasible_rows():
    # at 0.25 um the delay is 4.6 times the seed's, and no scale above 2 fits the area bound of 70 um2
    model = Model(power={150: (1.0, 1.0), 180: (1.0, 1.0), 200: (1.0, 1.0), 250: (3.0, 3.0)},
                  area=lambda scales: 50 + 20 * (max(scales.values()) - 1))
    results, limit = run_model(model)
    at_250 = [r for r in results if r.l == 250]
    assert at_250 and all(r.reason or not search.delay_met(r, limit) for r in at_250)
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
    assert final and all(r.edges["fall"] <= limit.at_stated and r.edges["rise"] <= limit.at_stated for r in final)


def test_the_binding_load_changes_between_l_steps():
    # a receiver's one factor an edge: the least load binds at 0.18 um, the largest at 0.20 um; each L's widths are
    # solved against the load that binds there, and the other loads keep slack
    model = Model(skew={180: {0.5: 1.3}, 200: {20.0: 1.2}})
    results, limit = run_model(model, "ku_rxen_1")
    for l, load in ((180, 0.5), (200, 20.0)):
        met = [r for r in results if r.l == l and search.feasible_delay(r, limit)]
        assert met, f"no trial at L = {l / 1000:g} um met the limits"
        best = min(met, key=lambda r: r.area)
        assert search.binding(best, limit)[1] == load
        share = max(best.loads[load][edge] / limit.ns[load] for edge in search.EDGES)
        assert 0.95 <= share <= 1.0
        assert max(best.loads[5.0].values()) / limit.ns[5.0] < 0.9 * share


def test_a_driver_answers_the_least_load_with_its_predriver_and_the_largest_with_its_output_device():
    # at 0.18 um the predriver slows by half and the rise into 0.5 pF binds; at 0.20 um the largest load binds
    model = Model(predriver={150: (0.3, 0.1), 180: (0.45, 0.1), 200: (0.3, 0.1)}, skew={200: {20.0: 1.2}})
    results, limit = run_model(model)
    at_180 = [r for r in results if r.l == 180 and search.feasible_delay(r, limit)]
    at_200 = [r for r in results if r.l == 200 and search.feasible_delay(r, limit)]
    assert at_180 and at_200
    best_180, best_200 = (min(found, key=lambda r: r.area) for found in (at_180, at_200))
    assert best_180.scales["rise_predriver"] == 2.0 and search.ratio(best_180, "rise", limit, (0.5,)) <= 1.0
    before = max(r.scales["rise_predriver"] for r in results if r.l < 180)
    assert before == 1.0
    assert best_200.scales["rise_predriver"] == 2.0 and best_200.scales["rise"] > 1.5
    assert 0.95 <= search.ratio(best_200, "rise", limit, (20.0,)) <= 1.0


def test_a_rung_that_does_not_speed_the_least_load_is_given_back():
    # the least load binds at 0.18 um, but through the output stage alone: no predriver rung is kept
    model = Model(skew={180: {0.5: 1.3}})
    results, limit = run_model(model)
    tried = [r for r in results if r.l == 180 and r.scales["rise_predriver"] > 1.0]
    assert tried, "no rung was tried"
    assert all(r.scales["rise_predriver"] == 1.0 for r in results if r.l > 180)
    met = [r for r in results if r.l == 180 and search.feasible_delay(r, limit)]
    assert met and min(met, key=lambda r: r.area).scales["rise_predriver"] == 1.0


def test_trials_refused_by_their_drawn_area_do_not_use_the_budget():
    class Drawn(Model):
        def __call__(self, sizes, l, scales):
            result = super().__call__(sizes, l, scales)
            if result.area > 70:
                return Result(sizes, area=result.area, reason="area above the bound; not simulated", drawn_only=True)
            return result

    results, _ = run_model(Drawn(power={150: (1.0, 1.0), 180: (3.0, 3.0), 200: (3.0, 3.0), 250: (3.0, 3.0)},
                                 area=lambda scales: 40 + 10 * sum(scales.values())), budget=12)
    refused = [r for r in results if r.drawn_only]
    assert refused and not any(r.measured for r in refused)
    assert len([r for r in results if not r.drawn_only]) <= 12 and len(results) <= 24


def test_a_missing_output_grows_by_a_secant_step_inside_its_bounds():
    assert search.grow([(1.0, 1.02)]) == pytest.approx(search.BUMP)
    # 3 % wider bought 1 % of delay: the next step aims just inside the limit
    step = search.grow([(1.0, 1.02), (1.03, 1.01)])
    assert step == pytest.approx(1.03 + (1 / search.MARGIN - 1.01) * 0.03 / -0.01)
    assert search.grow([(1.0, 1.02), (1.03, 1.0199)]) == pytest.approx(1.03 * search.BUMP_MOST)
    # a step that went the wrong way still grows by the least bump
    assert search.grow([(1.0, 1.02), (1.03, 1.03)]) == pytest.approx(1.03 * search.BUMP)


def test_each_width_factor_scales_its_own_devices():
    seed = SEEDS["ku_txoe_8"]
    sizes = search.with_widths(seed, seed, "txoe", {"rise_predriver": 2.0, "fall": 1.5})
    changed = {key for key, fet in sizes.items() if isinstance(fet, dict) and fet != seed[key]}
    assert changed == {"nand_n", "out_n"}
    assert sizes["nand_n"]["w"] * sizes["nand_n"]["nf"] >= 2 * seed["nand_n"]["w"] * seed["nand_n"]["nf"]
    assert [name for name, _, _ in search.factors("rxen")] == ["rise", "fall"]
    with pytest.raises(KumoError, match="no width factor"):
        search.with_widths(SEEDS["ku_rxen_1"], SEEDS["ku_rxen_1"], "rxen", {"rise_predriver": 1.2})


def test_a_predriver_is_never_drawn_in_fingers_narrower_than_the_seeds():
    seed = SEEDS["ku_txoe_8"]
    assert search.rungs(seed, "txoe", "rise") == [1.0, 1.06, 2.0, 3.0]
    assert search.rungs(seed, "txoe", "fall")[2:] == [2.0, 3.0]
    # 1.5 times nor_p's 1.6 um does not fit one finger and is drawn as two of the seed's 1.6 um
    sizes = search.with_widths(seed, seed, "txoe", {"fall_predriver": 1.5, "fall": 0.2})
    assert (sizes["nor_p"]["w"], sizes["nor_p"]["nf"]) == (1600, 2)
    assert (sizes["out_n"]["w"], sizes["out_n"]["nf"]) == (800, 2)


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
    seed = Result(SEEDS["ku_rxen_1"], edges={"rise": 0.4, "fall": 0.47},
                  delays={("rise", -40): 0.4, ("fall", -40): 0.47}, loads={0.01: {"rise": 0.4, "fall": 0.47}},
                  sleep={corner: 1.0 for corner in CORNERS}, area=31.0,
                  reason="area 31.00 um2 above the bound of 30 um2")

    def fake(target, seed_sizes, executor, steps, budget, root, log, recorded=None):
        return [seed], search.Limits({0.01: 0.47}, 0.01), [], rows, ({}, {})

    monkeypatch.setattr(sizing, "run_target", fake)
    status = sizing.main(["--targets", "ku_rxen_1", "--evaluations", "1", "--work", str(tmp_path / "sizing")])
    assert status == 1
    assert "no evaluation meets the delay limits and the area bound" in capsys.readouterr().out

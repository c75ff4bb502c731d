"""The search of one target: L stepped over every device that is off in sleep, each edge's width solved."""

import copy
import math
from dataclasses import dataclass, field

from scipy import optimize

from kumo import limits
from kumo.errors import KumoError
from kumo.tech import slice as st
from kumo.tech.rules import GRID

L_STEPS = (150, 180, 200, 250)  # nm
MAX_EVALUATIONS = 40
SOLVE_SHARE = 0.01  # an edge is solved when its delay lies within this share of the limit
MARGIN = 1.01  # a solved width is widened by this much before it is rounded up to the grid
BUMP = 1.03  # a rounded trial whose binding edge misses is widened by this much, at most BUMPS times
BUMPS = 2
EDGES = ("rise", "fall")

# family: (devices that are off in sleep, the devices that drive each output edge)
VARIABLES = {
    "txoe": (("out_n", "out_p", "inv_n", "nand_n", "nor_p"), {"rise": ("out_p",), "fall": ("out_n",)}),
    "rxen": (("out_p", "en_n"), {"rise": ("pad_n", "en_n", "out_p"), "fall": ("pad_p", "out_n")}),
}


@dataclass
class Result:
    """One evaluation: the trial's sizes, and its figures or the reason it has none."""
    sizes: dict
    l: int = 0
    scales: dict = field(default_factory=dict)  # edge: width over the seed's
    edges: dict = field(default_factory=dict)  # edge: delay in ns at its worse temperature
    delays: dict = field(default_factory=dict)  # (edge, temperature): delay in ns
    sleep: dict = field(default_factory=dict)  # corner: pA
    area: float = 0.0  # um2
    seconds: float = 0.0
    reason: str = ""  # why there are no figures, or why the point is infeasible
    number: int = 0

    @property
    def measured(self):
        return not self.reason.startswith("failed")

    @property
    def delay(self):
        return max(self.edges.values())


def variables(family):
    if family not in VARIABLES:
        raise KumoError(f"family {family} is no target of the sizing loop")
    return VARIABLES[family]


def with_l(sizes, family, l):
    """The sizes with L of every device that is off in sleep set to l nm."""
    result = copy.deepcopy(sizes)
    for key in variables(family)[0]:
        result[key]["l"] = l
    return result


def with_widths(sizes, seed, family, scales):
    """The sizes with the total width of each edge's devices set to scale times the seed's: the fewest fingers
    that the band takes, and w rounded up to the 5 nm grid, so a width is never below the one asked."""
    result = copy.deepcopy(sizes)
    for edge, scale in scales.items():
        if not scale > 0 or not math.isfinite(scale):
            raise KumoError(f"the {edge} edge's width scale {scale!r} is not a positive number")
        for key in variables(family)[1][edge]:
            fet = seed[key]
            total = fet["w"] * fet["nf"] * scale
            limit = st.W_MAX[fet["kind"]]
            nf = max(1, math.ceil(total / limit - 1e-9))
            w = math.ceil(total / nf / GRID - 1e-9) * GRID
            result[key] = dict(result[key], w=w, nf=nf)
    return result


def edge_limit(row_max, seed_delay):
    """The loop's delay limit: the lesser of the row's bound and the seed's measured delay (R3)."""
    return min(row_max, seed_delay)


def feasible_delay(result, limit):
    return result.measured and not result.reason and result.delay <= limit


def objective(result, rows):
    """The worst sleep leakage over corners, by the bound of the sleep rows (rows maps corner to row)."""
    return limits.worst(next(iter(rows.values())), list(result.sleep.items()))[1]


def sleep_met(result, rows):
    """Every corner's sleep row met; rows maps corner to its row."""
    return all(limits.met(rows[corner], value) for corner, value in result.sleep.items())


class Budget(Exception):
    """The target's evaluations are used up."""


def search(seed, family, evaluate, row_delay, area_bound, steps=L_STEPS, budget=MAX_EVALUATIONS, check=None,
           log=print):
    """(every evaluation of one target, the delay limit), the seed first. evaluate(sizes, l, scales) returns a
    Result. The limit is the lesser of row_delay and the seed's delay. check(seed result) gives the misses of the
    seed against the committed figures, which end the search. A failed or infeasible trial is a row with its
    reason, never an exception."""
    results, seen = [], {}

    def run(sizes, l, scales):
        # scales that round to the same fingers and widths are one trial, measured once
        key = repr(sorted((name, sorted(fet.items())) for name, fet in sizes.items() if isinstance(fet, dict)))
        if key in seen:
            return seen[key]
        if len(results) >= budget:
            raise Budget()
        result = evaluate(sizes, l, dict(scales))
        seen[key] = result
        result.number, result.l, result.scales = len(results), l, dict(scales)
        if result.measured and not result.reason and result.area > area_bound:
            result.reason = f"area {result.area:.2f} um2 above the bound of {area_bound:g} um2"
        results.append(result)
        log(result)
        return result

    first = run(seed, min(seed[key]["l"] for key in variables(family)[0]), {edge: 1.0 for edge in EDGES})
    if not first.measured:
        return results, None
    misses = check(first) if check else []
    if misses:
        first.reason = "failed: the seed does not reproduce its committed figures: " + "; ".join(misses)
        return results, None
    limit = edge_limit(row_delay, first.delay)
    reference = first
    try:
        for l in steps:
            reference = step(seed, family, l, reference, run, limit) or reference
    except Budget:
        pass
    return results, limit


def step(seed, family, l, reference, run, limit):
    """One L: an estimate of each edge's scale from delay inversely proportional to width, then scipy's secant
    on each edge alone, then the rounded trial measured, and widened where its binding edge misses."""
    base = with_l(seed, family, l)
    scales = {edge: reference.scales[edge] * reference.edges[edge] / limit for edge in EDGES}
    estimate = run(with_widths(base, seed, family, scales), l, scales)
    if not estimate.measured:
        return None
    known = {edge: {scales[edge]: estimate.edges[edge]} for edge in EDGES}

    for edge in EDGES:
        def late(scale, edge=edge):
            if scale not in known[edge]:
                trial = dict(scales, **{edge: scale})
                result = run(with_widths(base, seed, family, trial), l, trial)
                if not result.measured:
                    raise KumoError(result.reason)
                for other in EDGES:
                    known[other].setdefault(trial[other], result.edges[other])
            return known[edge][scale] - limit

        start = scales[edge]
        second = start * (known[edge][start] / limit)
        if abs(known[edge][start] - limit) <= SOLVE_SHARE * limit:
            continue
        try:
            scales[edge] = optimize.newton(late, start, x1=second, tol=SOLVE_SHARE * start, maxiter=3)
        except (RuntimeError, KumoError):
            # no convergence within the budget of this L: keep the narrowest scale that met the limit
            met = [s for s, d in known[edge].items() if d <= limit]
            scales[edge] = min(met) if met else max(known[edge])

    final = {edge: scales[edge] * MARGIN for edge in EDGES}
    for _ in range(BUMPS + 1):
        result = run(with_widths(base, seed, family, final), l, final)
        if not result.measured or result.delay <= limit:
            return result if result.measured and not result.reason else None
        binding = max(EDGES, key=lambda edge: result.edges[edge] / limit)
        final[binding] *= BUMP
    result.reason = result.reason or f"no width inside the bounds meets {limit:.4g} ns at L = {l / 1000:g} um"
    return None


def pareto(results, rows):
    """The numbers of the measured points that no other measured point beats in worst sleep leakage, delay and
    area at once."""
    points = [(r.number, objective(r, rows), r.delay, r.area) for r in results if r.measured and r.sleep]
    front = []
    for number, *figures in points:
        dominated = any(all(o <= f for o, f in zip(other, figures)) and any(o < f for o, f in zip(other, figures))
                        for n, *other in points if n != number)
        if not dominated:
            front.append(number)
    return front


def choose(results, rows, limit):
    """The point of least worst sleep leakage among those that meet the delay limit and the area bound."""
    candidates = [r for r in results if feasible_delay(r, limit)]
    if not candidates:
        return None
    return min(candidates, key=lambda r: (objective(r, rows), r.number))


def accepted(seed, chosen, rows):
    """The acceptance of one target: lower worst sleep leakage than the seed at no worse delay."""
    return (chosen is not None and seed.measured and objective(chosen, rows) < objective(seed, rows)
            and chosen.delay <= seed.delay)


def acceptance(verdicts, needed=3):
    """(count, passed) over the targets' verdicts."""
    count = sum(1 for verdict in verdicts if verdict)
    return count, count >= needed

"""The search of one target: L stepped over every device that is off in sleep, each edge's width solved."""

import copy
import math
from dataclasses import dataclass, field

from scipy import optimize

from kumo import limits
from kumo.errors import KumoError
from kumo.tech import slice as st
from kumo.tech.numbers import MODEL_W_MIN
from kumo.tech.rules import GRID

L_STEPS = (160, 170, 180, 200, 250)  # nm, each above the seeds' 150 nm
MAX_EVALUATIONS = 40  # simulated evaluations of one target; a trial refused by its drawn area is not one
SOLVE_SHARE = 0.01  # an edge is solved when its delay lies within this share of the limit
MARGIN = 1.01  # a solved width is widened by this much before it is rounded up to the grid
BUMP = 1.03  # least growth of a factor whose rounded trial misses; a secant step where two trials are known
BUMP_MOST = 1.5  # most growth of one such step
BUMPS = 4
EDGES = ("rise", "fall")

# family: (devices that are off in sleep, the devices that drive each output edge)
VARIABLES = {
    "txoe": (("out_n", "out_p", "inv_n", "nand_n", "nor_p"), {"rise": ("out_p",), "fall": ("out_n",)}),
    "rxen": (("out_p", "en_n"), {"rise": ("pad_n", "en_n", "out_p"), "fall": ("pad_p", "out_n")}),
}
# family: {edge: the predriver devices that turn that edge's output device on}, each edge's second width factor,
# which answers for the least load, where the longer L of the predriver's off devices shows most. A predriver
# grows by rungs: one finger up to the band's edge, then two and three fingers at the seed's w. Two fingers
# narrower than the seed's put the device in the models' narrow-width range, which leaks several times more
# (pfet_01v8_hvt at L = 0.15 um and ff_100C_1v95 leaks 230 pA at w = 0.965 um against 67 pA at 1.7 um).
PREDRIVERS = {"txoe": {"rise": ("nand_n",), "fall": ("nor_p",)}}
PREDRIVER_FINGERS = (2, 3)


@dataclass
class Result:
    """One evaluation: the trial's sizes, and its figures or the reason it has none."""
    sizes: dict
    l: int = 0
    scales: dict = field(default_factory=dict)  # width factor: width over the seed's
    edges: dict = field(default_factory=dict)  # edge: delay in ns at its worse temperature, at the stated load
    delays: dict = field(default_factory=dict)  # (edge, temperature): delay in ns at the stated load
    loads: dict = field(default_factory=dict)  # load in pF: {edge: delay in ns at its worse temperature}
    sleep: dict = field(default_factory=dict)  # corner: pA
    area: float = 0.0  # um2
    seconds: float = 0.0
    reason: str = ""  # why there are no figures, or why the point is infeasible
    number: int = 0
    drawn_only: bool = False  # refused by its drawn area before it was extracted or simulated

    @property
    def measured(self):
        return not self.drawn_only and not self.reason.startswith("failed")

    @property
    def delay(self):
        return max(self.edges.values())


def variables(family):
    if family not in VARIABLES:
        raise KumoError(f"family {family} is no target of the sizing loop")
    return VARIABLES[family]


def factors(family):
    """(factor, edge, devices) of every width factor, each edge's output devices before its predriver's."""
    found = [(edge, edge, variables(family)[1][edge]) for edge in EDGES]
    return found + [(predriver(edge), edge, devices) for edge, devices in PREDRIVERS.get(family, {}).items()]


def predriver(edge):
    return f"{edge}_predriver"


def factor_loads(family, factor, limits):
    """The judged loads that a factor is solved against: a predriver's the least load alone, and an output
    device's the others where its edge has a predriver factor, else every judged load."""
    least = min(limits.ns)
    if family not in PREDRIVERS:
        return tuple(limits.ns)
    if factor.endswith("_predriver"):
        return (least,)
    return tuple(load for load in limits.ns if load != least)


def rungs(seed, family, edge):
    """The factors that a predriver takes, least first: the seed, one finger at the band's edge, then
    PREDRIVER_FINGERS times the seed's width, drawn as that many fingers of the seed's w."""
    found = {1.0}
    for key in PREDRIVERS[family][edge]:
        fet = seed[key]
        band = st.W_MAX[fet["kind"]] // GRID * GRID
        found.add(max(1.0, band / (fet["w"] * fet["nf"])))
    return sorted(found | {float(fingers) for fingers in PREDRIVER_FINGERS})


def with_l(sizes, family, l):
    """The sizes with L of every device that is off in sleep set to l nm."""
    result = copy.deepcopy(sizes)
    for key in variables(family)[0]:
        result[key]["l"] = l
    return result


def with_widths(sizes, seed, family, scales):
    """The sizes with the total width of each factor's devices set to scale times the seed's: the fewest fingers
    that the band takes, and w rounded up to the 5 nm grid and to the model's least w, so a width is never below
    the one asked. A predriver's fingers are never narrower than the seed's."""
    devices = {factor: keys for factor, _, keys in factors(family)}
    result = copy.deepcopy(sizes)
    for factor, scale in scales.items():
        if factor not in devices:
            raise KumoError(f"{factor} is no width factor of family {family}")
        if not scale > 0 or not math.isfinite(scale):
            raise KumoError(f"the width factor {factor} of {scale!r} is not a positive number")
        for key in devices[factor]:
            fet = seed[key]
            total = fet["w"] * fet["nf"] * scale
            limit = st.W_MAX[fet["kind"]]
            nf = max(1, math.ceil(total / limit - 1e-9))
            least = MODEL_W_MIN if factor in EDGES else max(MODEL_W_MIN, fet["w"])
            w = max(math.ceil(total / nf / GRID - 1e-9) * GRID, least)
            result[key] = dict(result[key], w=w, nf=nf)
    return result


@dataclass(frozen=True)
class Limits:
    """The loop's delay limit at each judged load: the seed's worse edge at that load (R22), and at the stated
    load no more than the row's bound either (R3)."""
    ns: dict  # load in pF: ns
    stated: float  # pF

    @property
    def at_stated(self):
        return self.ns[self.stated]

    def text(self):
        return ", ".join(f"{self.ns[load]:.4g} ns at {load:g} pF" for load in sorted(self.ns))


def delay_limits(seed, row_max, stated):
    """The Limits that the seed's measured delays and the row's bound set."""
    if stated not in seed.loads:
        raise KumoError(f"the seed was not timed into its stated load of {stated:g} pF")
    ns = {load: max(edges.values()) for load, edges in seed.loads.items()}
    ns[stated] = min(ns[stated], row_max)
    return Limits(ns, stated)


def ratio(result, edge, limits, loads=None):
    """The edge's delay over its limit at the load, of loads or else every judged load, where that share is
    largest: its binding load."""
    loads = tuple(limits.ns) if loads is None else loads
    missing = [load for load in loads if load not in result.loads or edge not in result.loads[load]]
    if missing:
        raise KumoError(f"evaluation {result.number} has no {edge} delay into {missing[0]:g} pF")
    return max(result.loads[load][edge] / limits.ns[load] for load in loads)


def binding(result, limits):
    """(edge, load) whose delay lies furthest above, or nearest below, its limit."""
    return max(((edge, load) for edge in EDGES for load in limits.ns),
               key=lambda pair: result.loads[pair[1]][pair[0]] / limits.ns[pair[1]])


def delay_met(result, limits):
    return all(ratio(result, edge, limits) <= 1 for edge in EDGES)


def feasible_delay(result, limits):
    return result.measured and not result.reason and delay_met(result, limits)


def slower_than(result, limits):
    """Why the result misses its delay limits, in words."""
    edge, load = binding(result, limits)
    return (f"the {edge} edge takes {result.loads[load][edge]:.4g} ns into {load:g} pF, above "
            f"{limits.ns[load]:.4g} ns")


def objective(result, rows):
    """The worst sleep leakage over corners, by the bound of the sleep rows (rows maps corner to row)."""
    return limits.worst(next(iter(rows.values())), list(result.sleep.items()))[1]


def sleep_met(result, rows):
    """Every corner's sleep row met; rows maps corner to its row."""
    return all(limits.met(rows[corner], value) for corner, value in result.sleep.items())


class Budget(Exception):
    """The target's evaluations are used up."""


def search(seed, family, evaluate, row_delay, area_bound, stated, steps=L_STEPS, budget=MAX_EVALUATIONS,
           check=None, log=print):
    """(every evaluation of one target, its Limits), the seed first. evaluate(sizes, l, scales) returns a Result
    timed into every judged load, stated (pF) among them, or one that is drawn_only where its drawn area is above
    area_bound. check(seed result) gives the misses of the seed against the committed figures, which end the
    search. L steps at or below the seed's L are skipped, since no factor falls below the seed's. A failed or
    infeasible trial is a row with its reason, never an exception."""
    results, seen = [], {}

    def run(sizes, l, scales):
        # scales that round to the same fingers and widths are one trial, measured once
        key = repr(sorted((name, sorted(fet.items())) for name, fet in sizes.items() if isinstance(fet, dict)))
        if key in seen:
            return seen[key]
        simulated = sum(1 for result in results if not result.drawn_only)
        if simulated >= budget or len(results) >= 2 * budget:
            raise Budget()
        result = evaluate(sizes, l, dict(scales))
        seen[key] = result
        result.number, result.l, result.scales = len(results), l, dict(scales)
        if result.measured and not result.reason and result.area > area_bound:
            result.reason = f"area {result.area:.2f} um2 above the bound of {area_bound:g} um2"
        results.append(result)
        log(result)
        return result

    seed_l = min(seed[key]["l"] for key in variables(family)[0])
    first = run(seed, seed_l, {factor: 1.0 for factor, _, _ in factors(family)})
    if not first.measured:
        return results, None
    misses = check(first) if check else []
    if misses:
        first.reason = "failed: the seed does not reproduce its committed figures: " + "; ".join(misses)
        return results, None
    limit = delay_limits(first, row_delay, stated)
    reference = first
    try:
        for l in (l for l in steps if l > seed_l):
            reference = step(seed, family, l, reference, run, limit) or reference
    except Budget:
        pass
    return results, limit


def usable(result):
    return result.measured and not result.reason


def step(seed, family, l, reference, run, limits):
    """One L. Every factor starts from the last accepted point's and never falls below it. Each predriver climbs
    its rungs until its edge meets the least load; each output factor is then estimated from delay inversely
    proportional to width and solved alone with scipy's secant against the loads that it answers for; the
    rounded trial is measured, and where it misses, the factor that answers for the binding load grows, by a
    rung or by a secant step, at most BUMPS times."""
    base = with_l(seed, family, l)
    names = factors(family)
    floor = {factor: reference.scales.get(factor, 1.0) for factor, _, _ in names}
    scales = dict(floor)
    for factor, edge, _ in names:
        if factor in EDGES:
            share = ratio(reference, edge, limits, factor_loads(family, factor, limits))
            scales[factor] = max(floor[factor], floor[factor] * share)
    current = run(with_widths(base, seed, family, scales), l, scales)
    if not usable(current):
        return None

    # PREDRIVERS FIRST, BY RUNGS
    # A predriver climbs only where the least load binds its edge harder than the output's loads do, and a rung that
    # does not speed the least load by SOLVE_SHARE is given back, since the output stage then holds that load.
    for edge in PREDRIVERS.get(family, {}):
        factor = predriver(edge)
        loads = factor_loads(family, factor, limits)
        others = factor_loads(family, edge, limits)
        while 1 < ratio(current, edge, limits, loads) > ratio(current, edge, limits, others):
            higher = [rung for rung in rungs(seed, family, edge) if rung > scales[factor] * (1 + 1e-9)]
            if not higher:
                break
            trial = dict(scales, **{factor: higher[0]})
            result = run(with_widths(base, seed, family, trial), l, trial)
            if not usable(result) or ratio(result, edge, limits, loads) > (1 - SOLVE_SHARE) * ratio(
                    current, edge, limits, loads):
                break
            scales, current = trial, result

    # OUTPUT FACTORS, BY THE SECANT
    for factor, edge, _ in names:
        if factor not in EDGES:
            continue
        loads = factor_loads(family, factor, limits)
        known = {scales[factor]: ratio(current, edge, limits, loads)}
        measured = {scales[factor]: current}

        def late(scale, factor=factor, edge=edge, loads=loads, known=known, measured=measured):
            scale = max(scale, floor[factor])
            if scale not in known:
                trial = dict(scales, **{factor: scale})
                result = run(with_widths(base, seed, family, trial), l, trial)
                if not usable(result):
                    raise KumoError(result.reason or "the trial has no figures")
                known[scale], measured[scale] = ratio(result, edge, limits, loads), result
            return known[scale] - 1

        start = scales[factor]
        if abs(known[start] - 1) <= SOLVE_SHARE or (known[start] < 1 and start <= floor[factor]):
            continue
        try:
            solved = optimize.newton(late, start, x1=start * known[start], tol=SOLVE_SHARE * start, maxiter=3)
        except (RuntimeError, KumoError):
            # no convergence within the budget of this L: keep the narrowest scale that met the limit
            met = [s for s, r in known.items() if r <= 1]
            solved = min(met) if met else max(known)
        scales[factor] = max(float(solved), floor[factor])
        # the next factor starts from the trial measured nearest to this one's solution
        current = measured[min(measured, key=lambda s: abs(s - scales[factor]))]

    # ROUNDED TRIAL, GROWN WHERE IT MISSES
    # A miss at the least load takes the predriver's next rung where that speeds it; else the output factor grows.
    final = {factor: scale * MARGIN if factor in EDGES else scale for factor, scale in scales.items()}
    history, spent = {}, set()
    result = run(with_widths(base, seed, family, final), l, final)
    for _ in range(BUMPS):
        if not result.measured or delay_met(result, limits) or result.reason:
            break
        edge, load = binding(result, limits)
        factor = predriver(edge)
        if edge in PREDRIVERS.get(family, {}) and load in factor_loads(family, factor, limits) and factor not in spent:
            higher = [rung for rung in rungs(seed, family, edge) if rung > final[factor] * (1 + 1e-9)]
            trial = dict(final, **{factor: higher[0]}) if higher else None
            climbed = trial and run(with_widths(base, seed, family, trial), l, trial)
            if climbed and usable(climbed) and ratio(climbed, edge, limits, (load,)) <= (1 - SOLVE_SHARE) * ratio(
                    result, edge, limits, (load,)):
                final, result = trial, climbed
                continue
            spent.add(factor)
        history.setdefault(edge, []).append((final[edge], ratio(result, edge, limits)))
        final = dict(final, **{edge: grow(history[edge])})
        result = run(with_widths(base, seed, family, final), l, final)
    if result.measured and not result.reason and delay_met(result, limits):
        return result
    result.reason = result.reason or f"no width inside the bounds meets the limits at L = {l / 1000:g} um"
    return None


def grow(history):
    """The next factor of an output device whose trials missed: a secant step from its last two trials to just
    inside the limit, no less than BUMP and no more than BUMP_MOST times the last."""
    scale, share = history[-1]
    step = scale * BUMP
    if len(history) > 1:
        (before, was), (now, is_) = history[-2], history[-1]
        if now != before and is_ != was:
            step = now + (1 / MARGIN - is_) * (now - before) / (is_ - was)
    return min(max(step, scale * BUMP), scale * BUMP_MOST)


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


def choose(results, rows, limits):
    """The point of least worst sleep leakage among those that meet the delay limits and the area bound."""
    candidates = [r for r in results if feasible_delay(r, limits)]
    if not candidates:
        return None
    return min(candidates, key=lambda r: (objective(r, rows), r.number))


def no_slower(result, seed):
    """At every load that the seed was timed into, the result's worse edge no slower than the seed's."""
    return all(load in result.loads and max(result.loads[load].values()) <= max(edges.values())
               for load, edges in seed.loads.items())


def accepted(seed, chosen, rows):
    """The acceptance of one target: lower worst sleep leakage than the seed at no worse delay at every judged
    load."""
    return (chosen is not None and seed.measured and bool(seed.loads)
            and objective(chosen, rows) < objective(seed, rows) and no_slower(chosen, seed))


def acceptance(verdicts, needed=3):
    """(count, passed) over the targets' verdicts."""
    count = sum(1 for verdict in verdicts if verdict)
    return count, count >= needed

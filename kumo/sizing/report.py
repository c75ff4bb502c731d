"""The non-dominated points of one target, as a table and as a plot of sleep leakage against delay."""

import math

from kumo import datasheet
from kumo.errors import KumoError
from kumo.sizing import search

DIGITS = 4
OUTPUTS = {"txoe": "PAD", "rxen": "Y"}  # family: the output whose edges the widths drive


def _figure(value):
    return f"{value:.{DIGITS}g}"


def _output(family):
    search.variables(family)
    return OUTPUTS[family]


def _has_figures(result):
    return result.measured and bool(result.sleep) and bool(result.edges)


def _measured(results, target):
    """The points that carry every figure; a measured point without its delay or sleep figures is refused."""
    if not results:
        raise KumoError(f"{target}: no evaluation, not even the seed")
    points = []
    for result in results:
        if not result.measured:
            continue
        if not _has_figures(result):
            raise KumoError(f"{target}: evaluation {result.number} is measured but lacks its delay or sleep figures")
        points.append(result)
    return points


def _front(target, results, rows):
    """The non-dominated points by worst sleep leakage, ties by delay, then by number."""
    points = _measured(results, target)
    numbers = set(search.pareto(points, rows)) if points else set()
    front = [result for result in points if result.number in numbers]
    return sorted(front, key=lambda r: (search.objective(r, rows), r.delay, r.number))


def _width(result, keys, target):
    """The total width in um of the devices of one width factor."""
    total = 0
    for key in keys:
        fet = result.sizes.get(key)
        if not isinstance(fet, dict) or "w" not in fet or "nf" not in fet:
            raise KumoError(f"{target}: evaluation {result.number} has no width of {key}")
        total += fet["w"] * fet["nf"]
    return total / 1000


def _verdict(result, rows):
    """The verdict on all but delay, which the caller's limits judge."""
    if not result.measured:
        return result.reason
    if result.reason:
        return f"infeasible: {result.reason}"
    if not search.sleep_met(result, rows):
        return "misses a sleep row, delay not judged"
    return "meets area and every sleep row, delay not judged"


# TABLE
def front(target, family, results, rows, chosen, verdict=None):
    """reST lines of the target's non-dominated points, least worst sleep leakage first, with the seed after
    them. rows maps corner to its sleep row, and verdict(result) gives the text of the verdict column. Without
    verdict no point is called feasible, for its delay is then not judged."""
    judge = verdict or (lambda result: _verdict(result, rows))
    output = _output(family)
    points = _front(target, results, rows)
    lines = [f".. list-table:: {target}: non-dominated points (> chosen), and the seed", "   :header-rows: 1", "",
             "   * - n", "     - L (um)",
             *(f"     - {output} {factor.replace('_', ' ')} width (um)" for factor, _, _ in search.factors(family)),
             "     - worst sleep (pA)", "     - delay at the stated load (ns)", "     - area (um2)",
             "     - verdict"]
    for place, result in enumerate(points + results[:1]):
        mark = ">" if chosen is not None and chosen.number == result.number else ""
        number = f"{mark}{result.number}" + (" (seed)" if place == len(points) else "")
        widths = [_figure(_width(result, keys, target)) for _, _, keys in search.factors(family)]
        figures = ([_figure(search.objective(result, rows)), _figure(result.delay), _figure(result.area)]
                   if _has_figures(result) else ["none"] * 3)
        lines += [f"   * - {number}", f"     - {result.l / 1000:g}", *(f"     - {width}" for width in widths),
                  *(f"     - {figure}" for figure in figures), f"     - {judge(result)}"]
    return lines + [""]


# PLOT
def envelope(points, rows):
    """Of the points, those that no other beats in both worst sleep leakage and delay, in order of delay: the
    front as the plot shows it, where the area that the table's front also weighs is not drawn."""
    found, least = [], math.inf
    for result in sorted(points, key=lambda r: (r.delay, search.objective(r, rows), r.number)):
        worst = search.objective(result, rows)
        if worst < least:
            found.append(result)
            least = worst
    return found


def plot(target, family, results, rows, chosen, delay_limit, feasible=None):
    """PNG of worst sleep leakage against delay at the stated load: every measured point, those that feasible()
    accepts filled, the front joined in order of delay, the seed, the chosen point and the delay limit."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import LogFormatter

    output = _output(family)
    points = _measured(results, target)
    if not points:
        raise KumoError(f"{target}: no measured evaluation to plot")
    seed = results[0]
    if not seed.measured:
        raise KumoError(f"{target}: the seed has no figures to plot: {seed.reason}")
    if chosen is not None and not _has_figures(chosen):
        raise KumoError(f"{target}: the chosen evaluation {chosen.number} has no figures to plot")
    if delay_limit is None or not math.isfinite(delay_limit) or delay_limit <= 0:
        raise KumoError(f"{target}: the delay limit {delay_limit!r} is not a positive number")
    for result in points:
        worst = search.objective(result, rows)
        if not math.isfinite(worst) or worst <= 0 or not math.isfinite(result.delay):
            raise KumoError(f"{target}: evaluation {result.number} has a worst sleep leakage of {worst!r} pA and "
                            f"a delay of {result.delay!r} ns, which a log scale cannot show")

    # Points and front
    drawing = Figure(figsize=(5.0, 3.2), dpi=100)
    FigureCanvasAgg(drawing)
    axes = drawing.add_subplot()
    accepted = [r for r in points if feasible is not None and feasible(r)]
    others = [r for r in points if r not in accepted]
    axes.plot([r.delay for r in others], [search.objective(r, rows) for r in others], linestyle="none",
              color="0.55", marker="o", markersize=2.5, fillstyle="none",
              label="evaluation" if feasible is None else "evaluation, misses a limit")
    if feasible is not None:
        axes.plot([r.delay for r in accepted], [search.objective(r, rows) for r in accepted], linestyle="none",
                  color="tab:green", marker="o", markersize=3, label="meets every delay limit and the area bound")
    line = envelope(points, rows)
    axes.step([r.delay for r in line], [search.objective(r, rows) for r in line], where="post", color="black",
              linewidth=0.8, label="front in leakage and delay")

    # Seed, chosen point and limit
    axes.plot([seed.delay], [search.objective(seed, rows)], linestyle="none", color="tab:red", marker="s",
              markersize=6, fillstyle="none", label=f"seed ({seed.number})")
    if chosen is not None:
        axes.plot([chosen.delay], [search.objective(chosen, rows)], linestyle="none", color="tab:blue",
                  marker="*", markersize=9, label=f"chosen ({chosen.number})")
    axes.axvline(delay_limit, color="0.4", linestyle="--", linewidth=1,
                 label=f"delay limit {_figure(delay_limit)} ns")

    # Axes
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(LogFormatter())
    axes.yaxis.set_minor_formatter(LogFormatter(labelOnlyBase=False))
    axes.tick_params(which="both", labelsize=7)
    axes.set_xlabel(f"delay to {output} at the stated load (ns)")
    axes.set_ylabel("worst sleep leakage (pA)")
    axes.set_title(f"{target}, sleep leakage against delay", fontsize=9)
    return datasheet.png(drawing, axes)

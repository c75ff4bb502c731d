"""The sizing loop: python -m kumo.sizing [--targets ...] [--steps ...] [--evaluations N] [--smoke]."""

import argparse
import re
import sys
import time
from pathlib import Path

from kumo import char, limits, sizes as sizes_file, spec, spice
from kumo.char import read, tables
from kumo.char.verilog import STATED_SLEW_NS
from kumo.errors import KumoError
from kumo.provenance import commit
from kumo.sizing import report, search
from kumo.sizing.evaluate import SLOW, Evaluator, pool

TARGETS = ("ku_txoe_4", "ku_txoe_8", "ku_txoe_16", "ku_rxen_1")
REPORTED = ("ku_rxen_2",)
DELAY_SHARE = 0.02  # the seed's delay against the committed Liberty (R21)
SLEEP_SHARE = 0.05  # the seed's sleep figures against the committed Liberty's states with the enable off


# LOCKED ROWS OF A TARGET
def row_stem(target):
    match = re.match(r"^ku_(txoe|rxen)_(\d+)$", target)
    if not match:
        raise KumoError(f"{target} is no driver or receiver of the library")
    return f"{match.group(1)}{match.group(2)}"


def target_rows(target, path=limits.LIMITS):
    """(delay row, area row, {corner: sleep row}) of the target, read from the locked limits."""
    found = {row.name: row for row in limits.rows(path)}
    stem = row_stem(target)
    try:
        delay, area = found[f"{stem}_delay"], found[f"{stem}_area"]
    except KeyError as missing:
        raise KumoError(f"{path}: no row {missing}") from None
    sleep = {}
    for row in found.values():
        if row.name.startswith(f"{stem}_sleep_"):
            if len(row.corners) != 1:
                raise KumoError(f"{path}: {row.name} must hold one corner")
            sleep[row.corners[0]] = row
    if len(sleep) != 3:
        raise KumoError(f"{path}: {target} has sleep rows at {', '.join(sleep) or 'no corner'}, not at three")
    return delay, area, sleep


# SEED AGAINST THE COMMITTED LIBERTY (R21)
def liberty_figures(target, family, lib_folder="lib"):
    """(rise and fall delay at ss_n40C_1v60 at the bench's point, {corner: worst state with the enable off in
    pA}) from the committed Liberty."""
    device = {"txoe": ("PAD", "A", 5.0), "rxen": ("Y", "PAD", 0.01 * int(target.rsplit("_", 1)[1]))}[family]
    output, related, load = device
    enable = "OE" if family == "txoe" else "EN"
    edges, sleep = {}, {}
    for corner in spice.corners().values():
        path = Path(lib_folder) / f"kumo__{corner.name}.lib"
        if not path.is_file():
            raise KumoError(f"{path}: no such Liberty file")
        library = read.parse(path.read_text())
        cell = library.one("cell", target)
        if corner.name == SLOW:
            group = read.timing(library, target, output, related, "combinational")
            for edge in ("rise", "fall"):
                index_1, index_2, rows = read.table(group.one(f"cell_{edge}"))
                edges[edge] = tables.lookup(rows, tables.Index("slew", index_1), tables.Index("load", index_2),
                                            STATED_SLEW_NS[related], load)
        off = [float(g.attributes["value"]) for g in cell.find("leakage_power")
               if f"!{enable}" in g.attributes.get("when", "").split("&")]
        if not off:
            raise KumoError(f"{path}: {target} has no leakage state with {enable} low")
        sleep[corner.name] = max(off) / corner.vdd * 1e3  # nW over V is nA
    return edges, sleep


def seed_check(result, edges, sleep):
    """The misses of the seed's evaluation against the committed Liberty: each edge's delay at ss_n40C_1v60 and
    -40 C within 2 %, and each corner's sleep figure within 5 %. None when the seed reproduces them."""
    if not result.measured:
        return [result.reason]
    misses = []
    for edge, value in edges.items():
        measured = result.delays.get((edge, -40))
        if measured is None or abs(measured - value) > DELAY_SHARE * value:
            misses.append(f"the {edge} delay at {SLOW}, -40 C, is {measured} ns against the committed {value:.4g} ns")
    for corner, value in sleep.items():
        measured = result.sleep.get(corner)
        if measured is None or abs(measured - value) > SLEEP_SHARE * value:
            misses.append(f"the sleep figure at {corner} is {measured} pA against the committed {value:.4g} pA")
    return misses


# ONE TARGET
def committed_figures(target, family, recorded):
    """(edges, sleep) that the seed must reproduce: the figures that sizes.toml records with a seed that the
    loop has replaced, else those of the committed Liberty, which then holds the seed itself."""
    if recorded is None:
        return liberty_figures(target, family)
    try:
        edges = {edge: recorded[f"{edge}_ns"] for edge in search.EDGES}
        sleep = {corner: recorded[f"sleep_{corner}_pA"] for corner in spice.corners()}
    except KeyError as missing:
        raise KumoError(f"the recorded figures of the seed of {target} lack {missing}") from None
    return edges, sleep


def run_target(target, seed, executor, steps, budget, root, log, recorded=None):
    """(results, Limits, seed misses, sleep rows, committed figures) of one target."""
    family = seed["family"]
    delay_row, area_row, sleep_rows = target_rows(target)
    edges, sleep = committed_figures(target, family, recorded)
    stated = spec.dut(target, seed).stated_load_pf
    misses = []

    def check(first):
        misses.extend(seed_check(first, edges, sleep))
        return misses

    evaluate = Evaluator(target, executor, root, area_row.max)
    results, limits = search.search(seed, family, evaluate, delay_row.max, area_row.max, stated, steps, budget,
                                    check, log)
    return results, limits, misses, sleep_rows, (edges, sleep)


# REPORT
def _figure(value, digits=4):
    return f"{value:.{digits}g}"


def delays_text(result):
    """The worse edge at each judged load, least load first."""
    if not result.loads:
        return "none"
    return ", ".join(_figure(max(result.loads[load].values())) for load in sorted(result.loads))


def verdict(result, limits, sleep_rows):
    if not result.measured:
        return result.reason
    if result.reason:
        return f"infeasible: {result.reason}"
    if limits is not None and not search.delay_met(result, limits):
        return f"infeasible: {search.slower_than(result, limits)}"
    if not search.sleep_met(result, sleep_rows):
        return "meets delay and area, misses a sleep row"
    return "feasible"


def table(target, results, limits, sleep_rows, chosen, front):
    corners = list(sleep_rows)
    loads = ", ".join(f"{load:g}" for load in sorted(results[0].loads)) if results and results[0].loads else ""
    names = [factor for factor, _, _ in search.factors(results[0].sizes["family"])] if results else list(search.EDGES)
    factors = ", ".join(name.replace("_", " ") for name in names)
    lines = [f".. list-table:: {target}: every evaluation (* non-dominated, > chosen)", "   :header-rows: 1", "",
             "   * - n", "     - L (um)", f"     - width factors ({factors})",
             *(f"     - sleep {corner} (pA)" for corner in corners),
             f"     - delay at {loads} pF (ns)" if loads else "     - delay (ns)", "     - area (um2)", "     - s",
             "     - verdict"]
    for result in results:
        # the star is escaped, so that reST reads no emphasis
        mark = (">" if chosen is result else "") + ("\\*" if result.number in front else "")
        scales = ", ".join(_figure(result.scales.get(name, 1.0), 3) for name in names)
        sleep = [_figure(result.sleep[corner]) if corner in result.sleep else "none" for corner in corners]
        lines += [f"   * - {mark}{result.number}", f"     - {result.l / 1000:g}", f"     - {scales}",
                  *(f"     - {value}" for value in sleep),
                  f"     - {delays_text(result)}",
                  f"     - {_figure(result.area) if result.area else 'none'}",
                  f"     - {result.seconds:.0f}", f"     - {verdict(result, limits, sleep_rows)}"]
    return lines + [""]


# SIZES FILE
def fet_line(key, fet):
    return f'{key} = {{ kind = "{fet["kind"]}", w = {fet["w"] / 1000:g}, nf = {fet["nf"]}, l = {fet["l"] / 1000:g} }}'


def seed_record(edges, sleep):
    """The committed figures that the seed reproduced, kept with it for the runs after its cell is sized."""
    figures = {f"{edge}_ns": value for edge, value in edges.items()}
    figures.update({f"sleep_{corner}_pA": value for corner, value in sleep.items()})
    return "figures = { " + ", ".join(f"{key} = {value:.6g}" for key, value in figures.items()) + " }"


def with_sized(text, target, sized, seed, record=""):
    """sizes.toml with the fets of [target] set to sized, and [target.seed] holding the seed, with the record of
    its figures, where it is not there yet."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.strip() == f"[{target}]"), None)
    if start is None:
        raise KumoError(f"sizes.toml has no table [{target}]")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("#")]
    comments = [line for line in lines[start + 1:end] if line.startswith("#") or not line.strip()]
    keys = [line.split("=")[0].strip() for line in body]
    new = [f"[{target}]"] + [line if key == "family" else fet_line(key, sized[key]) for key, line in zip(keys, body)]
    if f"[{target}.seed]" not in text:
        new += ["", f"[{target}.seed]"] + [fet_line(key, seed[key]) for key in keys if key != "family"]
        new += [record] if record else []
    return "\n".join(lines[:start] + new + comments + lines[end:]) + "\n"


LOOP_PAGE = Path("doc/sizing-loop.rst")
FRONT_PAGE = Path("doc/sizing-pareto.rst")
PLOTS = Path("doc/datasheets")
LOOP_INTRO = """Sizing loop: every evaluation
=============================

The columns give each evaluation's number (n), L of the devices that are off in sleep, the width factors (the \
total width of the rising and the falling edge's output devices over the seed's and, for a driver, of each edge's \
predriver over the seed's), the sleep leakage at each Liberty corner, the delay (the \
worse edge at the worse of -40 C and 100 C at ss_n40C_1v60) into the least, the stated and the largest load of the \
cell's Liberty load index, the area, the seconds of the evaluation and the verdict. A star marks a point that no \
other measured point beats in worst sleep leakage, delay at the stated load and area at once, and > the chosen \
point.
"""


def log_line(target):
    def log(result):
        print(f"{target} {result.number}: L {result.l / 1000:g} um, delay {delays_text(result)} ns, sleep "
              f"{', '.join(_figure(v) for v in result.sleep.values()) or 'none'} pA, area "
              f"{_figure(result.area) if result.area else 'none'} um2, {result.seconds:.0f} s"
              + (f" ({result.reason})" if result.reason else ""), flush=True)
    return log


def generated(argv, started):
    words = " ".join(argv if argv is not None else sys.argv[1:])
    return f".. Generated by python -m kumo.sizing {words}, started at commit {started}; do not edit.\n\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kumo.sizing")
    parser.add_argument("--targets", nargs="*", default=list(TARGETS + REPORTED))
    parser.add_argument("--steps", nargs="*", type=float,
                        help="the L steps in um, above the seed's (default 0.16 0.17 0.18 0.2 0.25)")
    parser.add_argument("--evaluations", type=int, default=search.MAX_EVALUATIONS)
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--sizes", default="sizes.toml")
    parser.add_argument("--write", action="store_true",
                        help="write the chosen sizes into the sizes file, and the loop's pages and plots into doc/")
    args = parser.parse_args(argv)
    steps = tuple(round(l * 1000) for l in args.steps) if args.steps else search.L_STEPS
    if not 1 <= args.evaluations <= search.MAX_EVALUATIONS:
        print(f"kumo: --evaluations must lie from 1 to {search.MAX_EVALUATIONS}", file=sys.stderr)
        return 2
    status, verdicts, lines, fronts, plots, started = 0, {}, [], [], {}, commit()
    try:
        library, seeds = sizes_file.load(args.sizes), sizes_file.seeds(args.sizes)
        recorded = sizes_file.seed_figures(args.sizes)
        with pool(char.workers()) as executor:
            for target in args.targets:
                seed = seeds.get(target, library.get(target))
                if seed is None:
                    raise KumoError(f"{args.sizes}: no table [{target}]")
                began = time.monotonic()
                results, limits, misses, rows, reference = run_target(
                    target, seed, executor, steps, args.evaluations, Path(args.work), recorded=recorded.get(target),
                    log=log_line(target))
                seed_result = results[0]
                good = [r for r in results if r.measured and r.sleep]
                chosen = search.choose(results, rows, limits) if limits is not None else None
                front = search.pareto(good, rows) if good else []
                lines += table(target, results, limits, rows, chosen, front)
                if misses or not seed_result.measured or not good:
                    status = 1
                    print(f"{target}: MISS, the seed's evaluation failed: {seed_result.reason}")
                    continue
                fronts += report.front(target, seed["family"], results, rows, chosen,
                                       verdict=lambda result: verdict(result, limits, rows))
                plots[target] = report.plot(target, seed["family"], results, rows, chosen, limits.at_stated,
                                            feasible=lambda result: search.feasible_delay(result, limits))
                if chosen is None:
                    # the seed's own area or a failed rounding can leave no point inside the limit and the bound
                    status = 1
                    print(f"{target}: MISS, no evaluation meets the delay limits and the area bound")
                    continue
                passed = search.accepted(seed_result, chosen, rows)
                if target in TARGETS:
                    verdicts[target] = passed
                seed_worst, chosen_worst = search.objective(seed_result, rows), search.objective(chosen, rows)
                print(f"{target}: seed {seed_worst:.4g} pA at {delays_text(seed_result)} ns; sized "
                      f"{chosen_worst:.4g} pA at {delays_text(chosen)} ns ({seed_worst / chosen_worst:.2f} times "
                      f"lower); limits {limits.text()}; {sum(not r.drawn_only for r in results)} evaluations and "
                      f"{sum(r.drawn_only for r in results)} trials refused by their drawn area in "
                      f"{time.monotonic() - began:.0f} s; "
                      + ("accepted" if passed else "MISS: no lower sleep leakage at no worse delay"))
                if args.write:
                    # a target that is not accepted goes back to its seed, the only point it may keep
                    path = Path(args.sizes)
                    path.write_text(with_sized(path.read_text(), target, chosen.sizes if passed else seed, seed,
                                               seed_record(*reference)))
    except KumoError as error:
        print(f"kumo: {error}", file=sys.stderr)
        return 1
    count, passed = search.acceptance(verdicts.values())
    print(f"acceptance: {count} of {len(TARGETS)} targets lower their sleep leakage at no worse delay"
          + ("" if passed else ", MISS: at least 3 are needed"))
    head = generated(argv, started)
    report_path = Path(args.work) / "report.rst"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(head + "\n".join(lines))
    if args.write:
        LOOP_PAGE.write_text(head + LOOP_INTRO + "\n" + "\n".join(lines))
        FRONT_PAGE.write_text(head + "\n".join(fronts))
        for target, png in plots.items():
            (PLOTS / f"{target}_pareto.png").write_bytes(png)
    return status

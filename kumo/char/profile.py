"""Where a session of the largest driver spends its time: by kind of point, by solver and by reltol."""

from dataclasses import dataclass
from pathlib import Path

from kumo import char, sizes, spice
from kumo.char import deck as decks
from kumo.char import session
from kumo.char.netlist import read_subckt, resistors
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError
from kumo.provenance import commit

CELL = "ku_txoe_16"
CORNER = "ss_n40C_1v60"
KINDS = (("combinational", "A to PAD"), ("three_state_enable", "enable"), ("three_state_disable", "disable"),
         ("input_power", "A with OE low"), ("capacitance", "capacitance"))
SAMPLE_EVERY = 4  # every fourth A to PAD point for the reltol and solver comparisons
RELTOLS = (1e-4, 1e-3)
TIME_FIGURES = ("delay_a", "delay_b", "slew_a", "slew_b")
ENERGY_FIGURES = ("energy_a", "energy_b")


@dataclass(frozen=True)
class Row:
    label: str
    points: int
    seconds: float  # the session less model loading

    @property
    def per_point(self):
        return self.seconds / self.points


def largest_change(reference, other, names, relative):
    """The largest change of the named figures from reference to other over matching points: a share of the
    reference's value when relative, else an absolute difference."""
    if len(reference) != len(other) or not reference:
        raise KumoError(f"{len(reference)} points against {len(other)}, which cannot be compared")
    largest = 0.0
    for before, after in zip(reference, other):
        for name in names:
            if name not in before or name not in after:
                continue
            change = abs(after[name] - before[name])
            if relative:
                if before[name] == 0:
                    raise KumoError(f"{name} is 0 in the reference, so no share can be taken")
                change /= abs(before[name])
            largest = max(largest, change)
    return largest


def main(args):
    library = sizes.load(args.sizes)
    if CELL not in library:
        raise KumoError(f"{args.sizes}: no {CELL}")
    corners = spice.corners()
    if CORNER not in corners:
        raise KumoError(f"{spice.LIMITS}: no corner {CORNER}")
    corner, cell_sizes = corners[CORNER], library[CELL]
    setup = cell_setup(CELL, cell_sizes)
    netlist = Path(args.extracted) / f"{CELL}.spice"
    read_subckt(netlist, CELL, setup.ports)
    every = decks.points(setup)
    work = Path(args.work)

    def job(name, points, klu, reltol=decks.RELTOL):
        return session.Job(CELL, cell_sizes, corner, str(netlist), str(work / name), tuple(points), klu, reltol)

    # SESSIONS
    by_kind = {kind: [p for p in every if p.kind == kind] for kind, _ in KINDS}
    sample = by_kind["combinational"][::SAMPLE_EVERY]
    jobs = {"loading": job("loading", [p for p in every if p.kind == "leakage"], False)}
    for kind, _ in KINDS:
        for klu in (False, True):
            jobs[kind, klu] = job(f"{kind}_{'klu' if klu else 'sparse'}", by_kind[kind], klu)
    for reltol in RELTOLS:
        jobs["reltol", reltol] = job(f"reltol_{reltol:g}", sample, False, reltol)
    outcomes = dict(zip(jobs, char.run(list(jobs.values()))))
    loading = outcomes["loading"].seconds

    # TABLES
    print(f"# python -m kumo profile-char at commit {commit()}: {CELL} ({resistors(netlist)} resistors) at "
          f"{CORNER}, one session for each row, less {loading:.2f} s of model loading")
    print("kind | points | Sparse s | Sparse s/point | KLU s | KLU s/point | ratio")
    totals = [0, 0.0, 0.0]
    for kind, label in KINDS:
        sparse = Row(label, len(by_kind[kind]), outcomes[kind, False].seconds - loading)
        klu = Row(label, len(by_kind[kind]), outcomes[kind, True].seconds - loading)
        totals = [totals[0] + sparse.points, totals[1] + sparse.seconds, totals[2] + klu.seconds]
        print(f"{label} | {sparse.points} | {sparse.seconds:.1f} | {sparse.per_point:.2f} | {klu.seconds:.1f} | "
              f"{klu.per_point:.2f} | {sparse.seconds / klu.seconds:.2f}")
    print(f"all | {totals[0]} | {totals[1]:.1f} | {totals[1] / totals[0]:.2f} | {totals[2]:.1f} | "
          f"{totals[2] / totals[0]:.2f} | {totals[1] / totals[2]:.2f}")

    reference = outcomes["reltol", RELTOLS[0]].values
    print(f"reltol on every {SAMPLE_EVERY}th A to PAD point ({len(sample)}), Sparse | s | s/point | "
          f"largest delay or slew change (ps) | largest energy change")
    for reltol in RELTOLS:
        outcome = outcomes["reltol", reltol]
        seconds = outcome.seconds - loading
        print(f"{reltol:g} | {seconds:.1f} | {seconds / len(sample):.2f} | "
              f"{largest_change(reference, outcome.values, TIME_FIGURES, False) * 1e12:.1f} | "
              f"{largest_change(reference, outcome.values, ENERGY_FIGURES, True):.1%}")
    sparse, klu = outcomes["combinational", False].values, outcomes["combinational", True].values
    print(f"KLU against Sparse on every A to PAD point: largest delay or slew change "
          f"{largest_change(sparse, klu, TIME_FIGURES, False) * 1e12:.2f} ps, "
          f"largest energy change {largest_change(sparse, klu, ENERGY_FIGURES, True):.2%}")
    return 0

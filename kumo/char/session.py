"""One ngspice session for one cell at one corner, and the figures that it echoes."""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from kumo import spice
from kumo.char import deck as decks
from kumo.char.netlist import read_subckt, resistors
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

TIMEOUT = 3600  # s, for the largest session
SETTLED_SHARE = 0.05  # an output must end each window this close to its rail, as a share of the swing
ECHO = re.compile(r"^kumo (\d+) (\w+) ?(.*)$")
# A failed measurement stops the session too, and so does an operating point that only ngspice's transient
# fallback found after gmin and source stepping failed, since its currents are not those of a steady state.
ERROR = re.compile(spice.ERROR.pattern + r"|failed!|source stepping failed", re.IGNORECASE)


@dataclass(frozen=True)
class Job:
    cell: str
    sizes: dict
    corner: spice.Corner
    netlist: str
    folder: str
    points: tuple = ()  # the points to run; every point of the cell when empty
    klu: object = None  # KLU for the transients, or Sparse; by the netlist's size when None
    reltol: float = decks.RELTOL


@dataclass
class Outcome:
    cell: str
    corner: str
    points: list
    values: list  # one dict of figures for each point
    transients: int
    seconds: float


def parse(log, points, names=None):
    """The echoed figures of each point. A point that echoed nothing, an empty value or a word fails, and so
    does a point that lacks one of its names (a list for each point)."""
    values = [{} for _ in points]
    done = False
    for line in log.splitlines():
        if line.strip() == "kumo done":
            done = True
            continue
        match = ECHO.match(line.strip())
        if not match:
            continue
        number, name, text = int(match.group(1)), match.group(2), match.group(3).strip()
        if number >= len(points):
            raise KumoError(f"ngspice echoed point {number}, but the deck has {len(points)} points")
        try:
            value = float(text)
        except ValueError:
            raise KumoError(f"point {number} ({points[number].label()}): no {name} was measured"
                            + (f" (ngspice printed {text!r})" if text else "")) from None
        if not math.isfinite(value):
            raise KumoError(f"point {number} ({points[number].label()}): {name} is {text}")
        values[number][name] = value
    if not done:
        raise KumoError("ngspice stopped before the last point")
    for number, (point, found) in enumerate(zip(points, values)):
        if not found:
            raise KumoError(f"point {number} ({point.label()}): ngspice echoed no figure")
        missing = [name for name in (names[number] if names else ()) if name not in found]
        if missing:
            raise KumoError(f"point {number} ({point.label()}): ngspice echoed no {', '.join(missing)}")
    return values


def settled(points, values, vdd):
    """Refuses a point whose output had not reached its rail by the end of a window, since its energy and
    the next edge's start would then be wrong, and a disable point whose driver did not let go."""
    for number, (point, found) in enumerate(zip(points, values)):
        where = f"point {number} ({point.label()})"
        if point.kind == "three_state_disable":
            released(where, point, found)
            continue
        if point.kind == "combinational":
            positive = point.arc.sense == "positive_unate"
            ends = (("v_a", positive), ("v_b", not positive))
        elif point.kind == "three_state_enable":
            # PAD must reach its rail when enabled and stay there once it floats
            ends = (("v_a", point.edge == "rise"), ("v_b", point.edge == "rise"))
        else:
            continue
        for name, high in ends:
            rail = vdd if high else 0.0
            if abs(found[name] - rail) > SETTLED_SHARE * vdd:
                raise KumoError(f"{where}: the output ends its window at "
                                f"{found[name]:.4g} V, more than {SETTLED_SHARE:.0%} of the swing from {rail:g} V")


def released(where, point, found):
    """A disable point must start from a pad that the driver holds at its level, and end with the driver's
    current below the release share. A current that falls through the share and comes back is no release."""
    high = point.edge == "fall"
    if found["hold_a"] == 0 or (found["hold_a"] > 0) != high:
        raise KumoError(f"{where}: before OE falls the driver delivers {found['hold_a']:.4g} A into PAD's "
                        f"holding source, which is not the current of a pad driven {'high' if high else 'low'}")
    if found["rest_a"] > decks.RELEASE_SHARE:
        raise KumoError(f"{where}: the driver's current is back at {found['rest_a']:.1%} of its value before "
                        f"the edge when the window ends, above the {decks.RELEASE_SHARE:.0%} of a release")


def _point_of(lines, index, points):
    """The point whose control lines printed line index: the first point echoed after it."""
    for line in lines[index:]:
        match = ECHO.match(line.strip())
        if match:
            number = int(match.group(1))
            return f"point {number} ({points[number].label()}): " if number < len(points) else ""
    return ""


def run(job):
    """Writes the deck into the job's own folder, runs ngspice on one thread, and returns the figures."""
    setup = cell_setup(job.cell, job.sizes)
    read_subckt(job.netlist, job.cell, setup.ports)
    points = list(job.points) or decks.points(setup)
    folder = Path(job.folder)
    klu = resistors(job.netlist) >= decks.KLU_RESISTORS if job.klu is None else job.klu
    deck = decks.Deck(job.cell, setup, job.corner, klu, job.reltol)
    began = time.monotonic()
    done, log = spice.batch(folder, deck.text(Path(job.netlist).resolve(), points),
                            f"{job.cell} at {job.corner.name}", TIMEOUT)
    seconds = time.monotonic() - began

    where = f"{job.cell} at {job.corner.name} (log {folder / 'ngspice.log'})"
    lines = log.splitlines()
    errors = [i for i, line in enumerate(lines) if ERROR.search(line)]
    if errors:
        raise KumoError(f"{where}: {_point_of(lines, errors[0], points)}{lines[errors[0]].strip()}")
    if done.returncode:
        raise KumoError(f"{where}: ngspice exited with {done.returncode}")
    try:
        values = parse(log, points, [deck.point(point)[1] for point in points])
        settled(points, values, job.corner.vdd)
    except KumoError as error:
        raise KumoError(f"{where}: {error}") from None
    transients = sum(1 for p in points if p.kind != "leakage")
    return Outcome(job.cell, job.corner.name, points, values, transients, seconds)

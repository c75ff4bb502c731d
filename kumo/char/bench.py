"""Timing of the characterisation against its budget of 40 core-minutes; never part of CI's gate."""

import copy
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kumo import char, sizes, spice
from kumo.char import deck as decks
from kumo.char import session
from kumo.char.netlist import read_subckt
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

CENTRAL = ("ku_txoe_8", "ku_rxen_1", "ku_clamp_gg", "ku_tap")
DRIVER = "ku_txoe_8"
RECEIVER = "ku_rxen_1"
CLAMP = "ku_clamp_gg"
TRIAL = "bench_txoe_16"
TRIAL_FINGERS = 16
SLOW = "ss_n40C_1v60"
PAD_LOAD_PF = 5.0
INPUT_SLEW_NS = 0.4
REPEATS = 3  # single sessions are timed this often, and the median is kept
BUDGET_CORE_MINUTES = 40.0
SIZING = "signoff/sizing.toml"
LIBRARY_FOLDER = "build/lib"


def say(name, value, sentence=""):
    text = f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
    print(f"{text}  # {sentence}" if sentence else text, flush=True)


# JOBS OF THE CENTRAL CELLS
def central_jobs(library, corners, extracted, folder):
    """The pool's jobs for the four central cells, refused before any session starts if a netlist is missing."""
    missing = [cell for cell in CENTRAL if cell not in library]
    if missing:
        raise KumoError(f"the sizes file has no {', '.join(missing)}")
    job_list = char.jobs({cell: library[cell] for cell in CENTRAL}, corners, extracted, folder)
    for job in job_list:
        read_subckt(job.netlist, job.cell, cell_setup(job.cell, job.sizes).ports)
    return job_list


# SINGLE SESSIONS
def pad_point(setup):
    """The A to PAD point at the pad load and input slew of the benchmark."""
    found = [p for p in decks.points(setup) if p.kind == "combinational" and p.arc.related == "A"
             and p.arc.output == "PAD" and abs(p.load - PAD_LOAD_PF) < 1e-9 and abs(p.slew - INPUT_SLEW_NS) < 1e-9]
    if len(found) != 1:
        raise KumoError(f"{len(found)} A to PAD points at {INPUT_SLEW_NS:g} ns and {PAD_LOAD_PF:g} pF, not one")
    return found[0]


def leakage_points(setup):
    found = tuple(p for p in decks.points(setup) if p.kind == "leakage")
    if not found:
        raise KumoError("the driver has no leakage point, so model loading cannot be timed")
    return found


def timed(cell, cell_sizes, corner, netlist, folder, points):
    """Median wall time of REPEATS sessions of the same points."""
    job = session.Job(cell, cell_sizes, corner, str(netlist), str(folder), tuple(points))
    return statistics.median(session.run(job).seconds for _ in range(REPEATS))


def transient_seconds(cell, cell_sizes, corner, netlist, folder):
    """(model loading, one pad transient): a session of the leakage points alone, and a session of the pad
    point less that loading."""
    setup = cell_setup(cell, cell_sizes)
    read_subckt(netlist, cell, setup.ports)
    loading = timed(cell, cell_sizes, corner, netlist, Path(folder) / "loading", leakage_points(setup))
    whole = timed(cell, cell_sizes, corner, netlist, Path(folder) / "transient", [pad_point(setup)])
    if whole <= loading:
        raise KumoError(f"{cell} at {corner.name}: the pad transient's session ({whole:.3f} s) took no longer "
                        f"than model loading ({loading:.3f} s), so the transient cannot be timed")
    return loading, whole - loading


# TRIAL CELL
def trial_sizes(driver, fingers):
    result = copy.deepcopy(driver)
    for key in ("out_n", "out_p"):
        result[key]["nf"] = fingers
    return result


def sizes_text(name, cell_sizes):
    """One table of a sizes file, in um."""
    lines = [f"[{name}]", f'family = "{cell_sizes["family"]}"']
    for key, value in cell_sizes.items():
        if isinstance(value, dict):
            lines.append(f'{key} = {{ kind = "{value["kind"]}", w = {value["w"] / 1000:g}, nf = {value["nf"]}, '
                         f'l = {value["l"] / 1000:g} }}')
        elif key != "family":
            lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def command(words, what):
    """Runs words; a non-zero exit raises, with the last lines that the command printed."""
    done = subprocess.run([str(word) for word in words], capture_output=True, text=True)
    if done.returncode:
        said = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise KumoError(f"{what} failed: {' '.join(said[-6:]) if said else f'exit {done.returncode}'}")
    return done


def build_trial(driver, folder):
    """GDS and CDL of the trial cell under folder, extracted through signoff/sizing.toml; returns
    (netlist, seconds of extraction)."""
    if not Path(SIZING).is_file():
        raise KumoError(f"{SIZING}: no such file; run the benchmark from the project's root")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text(TRIAL, trial_sizes(driver, TRIAL_FINGERS)))
    for view in ("gds", "cdl"):
        command([sys.executable, "-m", "kumo", view, TRIAL, "--sizes", sizes_path, "--out",
                  folder / f"{TRIAL}.{view}"], f"the {view} of {TRIAL}")

    began = time.monotonic()
    command(["signoff", "extract", SIZING, "-D", f"trial={TRIAL}", "-D", f"folder={folder}",
              "--to", folder / "extracted", "--out", folder / "signoff"], f"signoff extract of {TRIAL}")
    seconds = time.monotonic() - began
    netlist = folder / "extracted" / f"{TRIAL}.spice"
    if not netlist.is_file():
        raise KumoError(f"signoff extract wrote no {netlist}")
    return netlist, seconds


# PROJECTION
@dataclass(frozen=True)
class Projection:
    rows: tuple  # (cell, core seconds, how it is counted)

    @property
    def core_minutes(self):
        return sum(seconds for _, seconds, _ in self.rows) / 60

    @property
    def inside(self):
        return self.core_minutes <= BUDGET_CORE_MINUTES


def project(corners, driver_transients, transient_8, transient_16, loading, receiver, clamp):
    """The library of ten cells: drivers from their transients, the receivers, the clamp and the small cells
    from measured sessions. receiver and clamp hold one measured session time for each corner."""
    if min(corners, driver_transients) < 1 or min(transient_8, transient_16, loading) <= 0:
        raise KumoError("the projection needs corners, transients and times above zero")
    if len(receiver) != corners or len(clamp) != corners:
        raise KumoError(f"the projection needs a receiver and a clamp session at each of {corners} corners")

    def driver(transient):
        return corners * (driver_transients * transient + loading)

    rows = (
        ("ku_txoe_4", driver(transient_8), "ku_txoe_8's transient time stands in for four fingers"),
        ("ku_txoe_8", driver(transient_8), "measured transient time"),
        ("ku_txoe_16", driver(transient_16), "measured transient time of bench_txoe_16"),
        ("ku_rxen_1", sum(receiver), "measured sessions"),
        ("ku_rxen_2", sum(receiver), "ku_rxen_1's measured sessions"),
        ("ku_clamp_gg", sum(clamp), "measured sessions"),
        ("ku_inv_4", sum(receiver), "ku_rxen_1's measured sessions, which hold two 7 by 7 arcs to its one"),
        ("ku_tiehl", corners * loading, "model loading alone, since it has no input and no arc"),
        ("ku_tap", 0.0, "no devices, so no session"),
        ("ku_fill", 0.0, "no devices, so no session"),
    )
    return Projection(rows)


# BENCHMARK
def main(args):
    work = Path(args.work)
    if work.resolve().is_relative_to(Path(LIBRARY_FOLDER).resolve()):
        raise KumoError(f"--work {work}: the benchmark never writes under {LIBRARY_FOLDER}")
    library = sizes.load(args.sizes)
    corners = list(spice.corners().values())
    by_name = {corner.name: corner for corner in corners}
    if SLOW not in by_name:
        raise KumoError(f"{spice.LIMITS}: no corner {SLOW}")
    slow = by_name[SLOW]
    job_list = central_jobs(library, corners, args.extracted, work / "library")
    spice.models()

    # CENTRAL CELLS THROUGH THE POOL
    pool = min(char.workers(), len(job_list))
    began = time.monotonic()
    outcomes = char.run(job_list)
    wall = time.monotonic() - began
    if len(outcomes) != len(job_list):
        raise KumoError(f"the pool returned {len(outcomes)} outcomes for {len(job_list)} sessions")
    ngspice = sum(o.seconds for o in outcomes)
    say("central_wall_s", wall, f"{', '.join(CENTRAL)} at {len(corners)} corners through kumo.char.run "
        "(ku_tap has no session)")
    say("central_workers", pool, f"{char.JOBS_VARIABLE} or one a core, at most one a session")
    say("central_sessions", len(outcomes))
    say("central_transients", sum(o.transients for o in outcomes))
    say("central_ngspice_s", ngspice, "summed wall time of the ngspice sessions")

    # MODEL LOADING AND THE PAD TRANSIENT ON 8 FINGERS
    driver = library[DRIVER]
    netlist = Path(args.extracted) / f"{DRIVER}.spice"
    loading, transient_8 = transient_seconds(DRIVER, driver, slow, netlist, work / "single" / DRIVER)
    say("model_loading_s", loading, f"{DRIVER} at {SLOW}, its leakage points only (an op each, no transient), "
        f"median of {REPEATS} sessions")
    say("pad_transient_8_s", transient_8, f"A to PAD, {PAD_LOAD_PF:g} pF, {INPUT_SLEW_NS:g} ns at {SLOW} on "
        f"{DRIVER}, the session less model loading, median of {REPEATS}")

    # THE SAME ON 16 FINGERS
    trial_netlist, extraction = build_trial(driver, work / "trial")
    say("trial_extract_s", extraction, f"signoff extract of {TRIAL} through {SIZING}, rc")
    loading_16, transient_16 = transient_seconds(TRIAL, trial_sizes(driver, TRIAL_FINGERS), slow, trial_netlist,
                                                 work / "single" / TRIAL)
    say("model_loading_16_s", loading_16, f"{TRIAL}'s leakage points, as for {DRIVER}")
    say("pad_transient_16_s", transient_16, f"the same point on {TRIAL} ({TRIAL_FINGERS} output fingers)")

    # PROJECTION FOR TEN CELLS
    found = {(o.cell, o.corner): o for o in outcomes}
    driver_transients = {found[DRIVER, corner.name].transients for corner in corners}
    if len(driver_transients) != 1:
        raise KumoError(f"{DRIVER} has a different transient count at each corner ({sorted(driver_transients)})")
    count = driver_transients.pop()
    measured_8 = sum(found[DRIVER, corner.name].seconds for corner in corners)
    projection = project(len(corners), count, transient_8, transient_16, loading,
                         [found[RECEIVER, corner.name].seconds for corner in corners],
                         [found[CLAMP, corner.name].seconds for corner in corners])
    say("central_core_minutes", ngspice / 60, "summed ngspice seconds of the four central cells / 60")
    say("driver_transients", count, f"points of the {DRIVER} session that are transients, at each corner")
    for cell, seconds, how in projection.rows:
        say(f"projected_{cell}_s", seconds, f"{len(corners)} corners, {how}")
    say("measured_ku_txoe_8_s", measured_8, f"its {len(corners)} sessions in the pool, beside the projection")
    say("projected_core_minutes", projection.core_minutes,
        "a driver session is its transients times the transient time, plus model loading")
    say("budget_core_minutes", BUDGET_CORE_MINUTES)
    verdict = "inside" if projection.inside else "outside"
    print(f"The projection of {projection.core_minutes:.1f} core-minutes is {verdict} the budget of "
          f"{BUDGET_CORE_MINUTES:g} core-minutes.")
    return 0

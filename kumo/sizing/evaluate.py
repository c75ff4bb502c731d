"""One evaluation of a trial: its views under build/sizing, its extraction and the decks of the spec benches."""

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kumo import spec, spice
from kumo.char.bench import command, sizes_text
from kumo.errors import KumoError
from kumo.sizing.search import EDGES, Result
from kumo.tech import slice as st

SIZING = "signoff/sizing.toml"
ROOT = Path("build/sizing")
SLOW = "ss_n40C_1v60"
DELAY_TEMPS = (-40, 100)


def views(target, sizes, folder):
    """GDS and CDL of the trial through the command line, from its own sizes file; returns its width in grid
    steps, as the command prints it."""
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text(target, sizes))
    done = command([sys.executable, "-m", "kumo", "gds", target, "--sizes", sizes_path, "--out",
                     folder / f"{target}.gds"], f"the GDS of {target}")
    command([sys.executable, "-m", "kumo", "cdl", target, "--sizes", sizes_path, "--out", folder / f"{target}.cdl"],
             f"the CDL of {target}")
    words = done.stdout.split()
    if len(words) < 3 or words[2] != "grid":
        raise KumoError(f"the GDS command of {target} printed no width ({done.stdout.strip()[:80]!r})")
    return int(words[1])


def extract(target, folder):
    command(["signoff", "extract", SIZING, "-D", f"trial={target}", "-D", f"folder={folder}",
              "--to", folder / "extracted", "--out", folder / "signoff"], f"signoff extract of {target}")
    netlist = folder / "extracted" / f"{target}.spice"
    if not netlist.is_file():
        raise KumoError(f"signoff extract wrote no {netlist}")
    return netlist


def bench(kind, target, sizes, corner_name, temp, netlist, folder):
    """One deck of the spec benches at one corner and temperature, in a folder of its own. The delay deck times
    the trial into each judged load in turn and gives {load: figures}."""
    corner = spice.corners()[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spec.header(corner, temp))
    if kind == "delay":
        devices = [spec.dut(target, sizes, load) for load in spec.judged_loads(target, sizes)]
        return spec.measure_sweep(devices, header, netlist, folder)
    return spec.measure(kind, spec.dut(target, sizes), header, netlist, folder)


def sessions(folder):
    """(kind, corner, temp, folder) of every session: the delay at ss at both temperatures into the judged
    loads, and the sleep leakage at the three corners."""
    runs = [("delay", SLOW, temp, folder / f"delay_{temp}") for temp in DELAY_TEMPS]
    runs += [("sleep", corner, None, folder / f"sleep_{corner}") for corner in spice.corners()]
    return runs


class Evaluator:
    """Evaluates the trials of one target, each in build/sizing/TARGET/N/, with the sessions of one evaluation
    in parallel on executor. A trial drawn wider than area_bound is neither extracted nor simulated."""

    def __init__(self, target, executor, root=ROOT, area_bound=None):
        self.target, self.executor, self.root, self.count = target, executor, Path(root), 0
        self.area_bound = area_bound

    def __call__(self, sizes, l, scales):
        folder = self.root / self.target / str(self.count)
        self.count += 1
        began = time.monotonic()
        result = Result(sizes)
        try:
            steps = views(self.target, sizes, folder)
            result.area = steps * st.GRID_STEP * st.HEIGHT / 1e6
            if self.area_bound is not None and result.area > self.area_bound:
                result.reason = (f"area {result.area:.2f} um2 above the bound of {self.area_bound:g} um2, so it was "
                                 "neither extracted nor simulated")
                result.drawn_only = True
                result.seconds = time.monotonic() - began
                return result
            netlist = extract(self.target, folder)
            futures = [(kind, corner, temp, self.executor.submit(bench, kind, self.target, sizes, corner, temp,
                                                                 netlist, run_folder))
                       for kind, corner, temp, run_folder in sessions(folder)]
            found = [(kind, corner, temp, future.result()) for kind, corner, temp, future in futures]
        except KumoError as error:
            result.reason = f"failed: {error}"
            result.seconds = time.monotonic() - began
            return result
        stated = spec.dut(self.target, sizes).stated_load_pf
        timed = [(temp, loads) for kind, _, temp, loads in found if kind == "delay"]
        result.delays = {(edge, temp): loads[stated][f"{edge}_ns"] for temp, loads in timed for edge in EDGES}
        result.loads = {load: {edge: max(loads[load][f"{edge}_ns"] for _, loads in timed) for edge in EDGES}
                        for load in timed[0][1]}
        result.edges = dict(result.loads[stated])
        result.sleep = {corner: figures["sleep_leakage_pA"] for kind, corner, _, figures in found if kind == "sleep"}
        result.seconds = time.monotonic() - began
        return result


def pool(workers):
    return ProcessPoolExecutor(max_workers=workers)

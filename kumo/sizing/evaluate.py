"""One evaluation of a trial: its views under build/sizing, its extraction and the decks of the spec benches."""

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kumo import spec, spice
from kumo.char.bench import command, sizes_text
from kumo.errors import KumoError
from kumo.sizing.search import Result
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
    """One deck of the spec benches at one corner and temperature, in a folder of its own."""
    corner = spice.corners()[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spec.header(corner, temp))
    return spec.measure(kind, spec.dut(target, sizes), header, netlist, folder)


def sessions(folder):
    """(kind, corner, temp, folder) of every session: the delay at ss at both temperatures, and the sleep
    leakage at the three corners."""
    runs = [("delay", SLOW, temp, folder / f"delay_{temp}") for temp in DELAY_TEMPS]
    runs += [("sleep", corner, None, folder / f"sleep_{corner}") for corner in spice.corners()]
    return runs


class Evaluator:
    """Evaluates the trials of one target, each in build/sizing/TARGET/N/, with the sessions of one evaluation
    in parallel on executor."""

    def __init__(self, target, executor, root=ROOT):
        self.target, self.executor, self.root, self.count = target, executor, Path(root), 0

    def __call__(self, sizes, l, scales):
        folder = self.root / self.target / str(self.count)
        self.count += 1
        began = time.monotonic()
        result = Result(sizes)
        try:
            steps = views(self.target, sizes, folder)
            result.area = steps * st.GRID_STEP * st.HEIGHT / 1e6
            netlist = extract(self.target, folder)
            futures = [(kind, corner, temp, self.executor.submit(bench, kind, self.target, sizes, corner, temp,
                                                                 netlist, run_folder))
                       for kind, corner, temp, run_folder in sessions(folder)]
            found = [(kind, corner, temp, future.result()) for kind, corner, temp, future in futures]
        except KumoError as error:
            result.reason = f"failed: {error}"
            result.seconds = time.monotonic() - began
            return result
        result.delays = {(edge, temp): figures[f"{edge}_ns"] for kind, _, temp, figures in found if kind == "delay"
                         for edge in ("rise", "fall")}
        for edge in ("rise", "fall"):
            result.edges[edge] = max(value for (name, _), value in result.delays.items() if name == edge)
        result.sleep = {corner: figures["sleep_leakage_pA"] for kind, corner, _, figures in found if kind == "sleep"}
        result.seconds = time.monotonic() - began
        return result


def pool(workers):
    return ProcessPoolExecutor(max_workers=workers)

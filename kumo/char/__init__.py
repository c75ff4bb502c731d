"""Characterisation of the extracted cells into Liberty, one ngspice session for each cell and corner."""

import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kumo.char import liberty, session
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

JOBS_VARIABLE = "KUMO_JOBS"


def cores():
    """The cores that this process may run on, which taskset and CI's limits can make fewer than the machine's."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def workers():
    """KUMO_JOBS, else one worker a core."""
    text = os.environ.get(JOBS_VARIABLE)
    if text is None:
        return cores()
    try:
        count = int(text)
    except ValueError:
        raise KumoError(f"{JOBS_VARIABLE}={text!r} is not a whole number") from None
    if count < 1:
        raise KumoError(f"{JOBS_VARIABLE}={count} must be at least 1")
    return count


def area_um2(lef_path, cell):
    """Width times height from the SIZE of cell's own MACRO, in a LEF that may hold many."""
    path = Path(lef_path)
    if not path.is_file():
        raise KumoError(f"{path}: no such LEF; make lef writes kumo's own")
    inside = False
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise KumoError(f"{path}: no SIZE in MACRO {cell}" if inside else f"{path}: no MACRO {cell}")


def jobs(cells, corners, extracted, folder):
    """One job for each cell with devices and each corner, the largest sessions first."""
    result = []
    for cell, sizes in cells.items():
        if not cell_setup(cell, sizes).devices:
            continue
        for corner in corners:
            result.append(session.Job(cell, sizes, corner, str(Path(extracted) / f"{cell}.spice"),
                                      str(Path(folder) / cell / corner.name)))
    weight = {"txoe": 0, "rxen": 1, "inverter": 2, "clamp": 3, "tie": 4}
    return sorted(result, key=lambda job: weight.get(job.sizes["family"], 3))


def run(job_list, executor=None):
    """Runs the jobs on executor, or on a local process pool of workers() workers. Any object with submit()
    whose futures have result(), such as a dask.distributed client, may stand in for the pool."""
    if executor is None:
        with ProcessPoolExecutor(max_workers=min(workers(), len(job_list) or 1)) as pool:
            return run(job_list, pool)
    futures = [executor.submit(session.run, job) for job in job_list]
    return [future.result() for future in futures]


def libraries(cells, corners, outcomes, lef_folder, generator):
    """Liberty text of each corner, with every cell of cells in their order."""
    found = {(o.cell, o.corner): o for o in outcomes}
    texts = {}
    for corner in corners:
        gathered = []
        for cell, sizes in cells.items():
            setup = cell_setup(cell, sizes)
            outcome = found.get((cell, corner.name))
            if setup.devices and outcome is None:
                raise KumoError(f"{cell} at {corner.name}: no session result")
            gathered.append(liberty.Cell(cell, setup, area_um2(Path(lef_folder) / f"{cell}.lef", cell), outcome))
        texts[corner.name] = liberty.text(corner, gathered, generator)
    return texts

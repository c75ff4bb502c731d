import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def kumo_many(runs):
    """Runs `python -m kumo` once for each argument list, all at once; the results keep their order."""
    jobs = [subprocess.Popen([sys.executable, "-m", "kumo", *map(str, args)], cwd=ROOT, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE) for args in runs]
    results = []
    for job in jobs:
        stdout, stderr = job.communicate()
        results.append(subprocess.CompletedProcess(job.args, job.returncode, stdout, stderr))
    return results


def kumo(*args):
    return kumo_many([args])[0]


def sizes_tables():
    with open(ROOT / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and CDL of every cell of sizes.toml, built by the command line into one folder."""
    folder = tmp_path_factory.mktemp("built")
    runs = [(view, cell, "--out", folder / f"{cell}.{view}") for cell in sizes_tables() for view in ("gds", "cdl")]
    for (view, cell, *_), result in zip(runs, kumo_many(runs)):
        assert result.returncode == 0, f"{view} of {cell} failed: {result.stderr}"
    return folder

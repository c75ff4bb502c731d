import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def kumo_many(runs):
    """Runs `python -m kumo` once for each argument list, one on each core that this process may use at once; the
    results keep their order."""
    def run(args):
        return subprocess.run([sys.executable, "-m", "kumo", *map(str, args)], cwd=ROOT, text=True,
                              capture_output=True)

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(run, runs))


def kumo(*args):
    return kumo_many([args])[0]


def cdl_devices(cell, names):
    """{name: (model, w, l, m)} of the named devices of the committed CDL."""
    found = {}
    for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[5], float(values["w"]), float(values["l"]), int(values["m"]))
    assert set(found) == set(names), f"cdl/{cell}.cdl lacks {set(names) - set(found)}"
    return found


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


def views_of_cases(tmp_path_factory, cell, folder, names, views=("gds", "cdl")):
    """Each sizes file of folder through each view of cell by the command line, each run into a folder of its
    own, all at once: {(name, view): (result, its folder)}."""
    cases = [(name, view) for name in names for view in views]
    folders = [tmp_path_factory.mktemp(f"{name.removesuffix('.toml')}_{view}") for name, view in cases]
    results = kumo_many([(view, cell, "--sizes", folder / name, "--out", out / f"{cell}.{view}")
                         for (name, view), out in zip(cases, folders)])
    return {case: (result, out) for case, result, out in zip(cases, results, folders)}


def assert_refused(result, folder, named):
    """kumo stopped with its own message naming the fault, and wrote nothing."""
    assert result.returncode != 0
    assert result.stderr.startswith("kumo: "), result.stderr
    assert named in result.stderr
    assert list(folder.iterdir()) == []


def assert_built(result, folder, name):
    """kumo wrote exactly the file name."""
    assert result.returncode == 0, result.stderr
    assert [path.name for path in folder.iterdir()] == [name]

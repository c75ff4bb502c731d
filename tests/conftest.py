import contextlib
import io
import multiprocessing
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from kumo import __main__ as kumo_main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def pytest_xdist_auto_num_workers(config):
    """-n auto counts the cores that this process may use, which taskset and CI's limits can make fewer."""
    return len(os.sched_getaffinity(0))


def _command_line(args):
    """`python -m kumo ARGS` inside a pool worker, which imported kumo once: its exit status and what it printed."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = kumo_main.main(list(args))
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
    return subprocess.CompletedProcess(["python", "-m", "kumo", *args], status, out.getvalue(), err.getvalue())


def in_pool(function, arguments):
    """function(*each) for each tuple of arguments, in a pool of forked workers, one on each core that this process
    may use, from the project's root; the results keep their order. A worker imports kumo once for all its calls."""
    arguments = list(arguments)
    with ProcessPoolExecutor(max_workers=min(len(os.sched_getaffinity(0)), len(arguments) or 1),
                             mp_context=multiprocessing.get_context("fork"), initializer=os.chdir,
                             initargs=(ROOT,)) as pool:
        return list(pool.map(function, *zip(*arguments))) if arguments else []


def kumo_many(runs):
    """The command line's main() once for each argument list, in the pool of in_pool; where a process for each run
    spent most of its time importing kumo."""
    return in_pool(_command_line, [(tuple(map(str, args)),) for args in runs])


def kumo(*args):
    """One run of `python -m kumo` as its own process, as a user starts it."""
    return subprocess.run([sys.executable, "-m", "kumo", *map(str, args)], cwd=ROOT, text=True, capture_output=True)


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
    """The tables of sizes.toml as the library builds them, without the seed tables of the sizing loop."""
    with open(ROOT / "sizes.toml", "rb") as handle:
        return {name: {key: value for key, value in table.items() if key != "seed"}
                for name, table in tomllib.load(handle).items()}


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

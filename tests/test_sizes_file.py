import pytest

from conftest import CASES, kumo_many
from kumo import sizes
from kumo.errors import SizesFileError

GARBLED = [
    ("empty.toml", "holds no cell"),
    ("invalid.toml", "not valid TOML"),
    ("no_family.toml", "[inv]: family None"),
    ("unknown_family.toml", "family 'nand'"),
    ("no_w.toml", "nfet: lacks w"),
    ("w_string.toml", "w = '1.0' is not a number"),
    ("nf_fraction.toml", "nf = 2.5 is not a whole number"),
    ("unknown_fet_key.toml", "unknown keys width"),
    ("unknown_cell_key.toml", "unknown keys drive"),
    ("steps_string.toml", "steps = '2' is not a whole number"),
]


def test_valid_file_loads():
    assert sizes.load(CASES / "sizes" / "valid.toml") == {
        "tap": {"family": "tap", "steps": 2},
        "inv": {"family": "inv",
                "nfet": {"kind": "nfet_01v8", "w": 1000, "nf": 4, "l": 150},
                "pfet": {"kind": "pfet_01v8", "w": 1600, "nf": 4, "l": 150}},
    }


def test_missing_file(tmp_path):
    with pytest.raises(SizesFileError, match="no such file"):
        sizes.load(tmp_path / "sizes.toml")


@pytest.mark.parametrize("name, named", GARBLED)
def test_garbled_file(name, named):
    with pytest.raises(SizesFileError) as caught:
        sizes.load(CASES / "sizes" / name)
    assert named in str(caught.value)


def test_missing_cell():
    with pytest.raises(SizesFileError, match=r"no table \[inv_8\]"):
        sizes.cell("inv_8", CASES / "sizes" / "valid.toml")


# COMMAND LINE
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each garbled file, the valid one and a missing one given to the command line, all at once."""
    names = [name for name, _ in GARBLED] + ["valid.toml", "missing.toml"]
    folders = [tmp_path_factory.mktemp("sizes") for _ in names]
    paths = [CASES / "sizes" / name for name in names[:-1]] + [folders[-1] / "sizes.toml"]
    cells = ["tap" if name == "steps_string.toml" else "inv" for name in names]
    results = kumo_many([("cdl", cell, "--sizes", path, "--out", folder / f"{cell}.cdl")
                         for path, cell, folder in zip(paths, cells, folders)])
    return {name: (result, folder) for name, result, folder in zip(names, results, folders)}


@pytest.mark.parametrize("name, named", GARBLED + [("missing.toml", "no such file")])
def test_command_line_refuses_and_writes_nothing(runs, name, named):
    result, folder = runs[name]
    assert result.returncode != 0
    assert named in result.stderr
    assert list(folder.iterdir()) == []


def test_command_line_valid_file(runs):
    result, folder = runs["valid.toml"]
    assert result.returncode == 0, result.stderr
    assert [path.name for path in folder.iterdir()] == ["inv.cdl"]

"""sizes.toml: the device sizes that every generator and CDL template reads."""

import math

from kumo.errors import SizesFileError, read_toml
from kumo.tech.rules import GRID

FAMILIES = {
    "tap": {"steps": int},
    "fill": {"steps": int},
    "inv": {"nfet": "fet", "pfet": "fet"},
    "txoe": {f"{stage}_{side}": "fet" for stage in ("inv", "nand", "nor", "out") for side in "np"},
    "rxen": {f"{stage}_{side}": "fet" for stage in ("pad", "en", "out") for side in "np"},
    "clamp": {"nfet": "fet", "pfet": "fet"},
    "inverter": {"nfet": "fet", "pfet": "fet"},
    "tie": {"nfet": "fet", "pfet": "fet"},
}
FET_KEYS = ("kind", "w", "nf", "l")


def _read(path):
    data = read_toml(path, SizesFileError)
    if not data:
        raise SizesFileError(f"{path}: holds no cell")
    return data


def load(path="sizes.toml"):
    """{cell: sizes} of every cell; a seed table is read and checked by seeds() and left out here."""
    data = _read(path)
    for name, table in data.items():
        if isinstance(table, dict) and "seed" in table:
            _seed(path, name, table)
    return {name: _cell(path, name, {k: v for k, v in table.items() if k != "seed"} if isinstance(table, dict)
                        else table) for name, table in data.items()}


def seeds(path="sizes.toml"):
    """{cell: its seed sizes} of every cell whose table holds a seed table, [CELL.seed], which keeps the hand
    sizing that the sizing loop started from beside the sizes that the library builds."""
    data = _read(path)
    return {name: _seed(path, name, table) for name, table in data.items() if isinstance(table, dict) and "seed" in table}


def _seed(path, name, table):
    if not isinstance(table["seed"], dict):
        raise SizesFileError(f"{path} [{name}.seed]: is not a table")
    seed = {key: value for key, value in table["seed"].items() if key != "figures"}
    return _cell(path, f"{name}.seed", {"family": table.get("family"), **seed})


def seed_figures(path="sizes.toml"):
    """{cell: {figure: number}} of the seeds whose table records what the loop measured on them, as
    figures = { rise_ns = ..., fall_ns = ..., sleep_CORNER_pA = ... }."""
    result = {}
    for name, table in _read(path).items():
        if not isinstance(table, dict) or "seed" not in table or not isinstance(table["seed"], dict):
            continue
        figures = table["seed"].get("figures")
        if figures is None:
            continue
        if not isinstance(figures, dict) or not figures or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in figures.values()):
            raise SizesFileError(f"{path} [{name}.seed]: figures is not a table of numbers")
        result[name] = {key: float(value) for key, value in figures.items()}
    return result


def cell(name, path="sizes.toml"):
    sizes = load(path)
    if name not in sizes:
        raise SizesFileError(f"{path}: no table [{name}]")
    return sizes[name]


def _cell(path, name, table):
    where = f"{path} [{name}]"
    if not isinstance(table, dict):
        raise SizesFileError(f"{where}: is not a table")
    family = table.get("family")
    if family not in FAMILIES:
        raise SizesFileError(f"{where}: family {family!r} is not one of {', '.join(FAMILIES)}")
    result = {"family": family}
    extra = set(table) - set(FAMILIES[family]) - {"family"}
    for key, kind in FAMILIES[family].items():
        if key not in table:
            also = f" (unknown keys {', '.join(sorted(extra))})" if extra else ""
            raise SizesFileError(f"{where}: lacks {key}{also}")
        value = table[key]
        if kind == "fet":
            result[key] = _fet(f"{where} {key}", value)
        elif not isinstance(value, int) or isinstance(value, bool):
            raise SizesFileError(f"{where}: {key} = {value!r} is not a whole number")
        else:
            result[key] = value
    if extra:
        raise SizesFileError(f"{where}: unknown keys {', '.join(sorted(extra))}")
    return result


def _fet(where, value):
    if not isinstance(value, dict):
        raise SizesFileError(f"{where}: is not a table of {', '.join(FET_KEYS)}")
    missing = [k for k in FET_KEYS if k not in value]
    if missing:
        raise SizesFileError(f"{where}: lacks {', '.join(missing)}")
    extra = set(value) - set(FET_KEYS)
    if extra:
        raise SizesFileError(f"{where}: unknown keys {', '.join(sorted(extra))}")
    if not isinstance(value["kind"], str):
        raise SizesFileError(f"{where}: kind is not a device name")
    nf = value["nf"]
    if not isinstance(nf, int) or isinstance(nf, bool):
        raise SizesFileError(f"{where}: nf = {nf!r} is not a whole number")
    return {"kind": value["kind"], "w": to_nm(where, "w", value["w"]), "nf": nf, "l": to_nm(where, "l", value["l"])}


def to_nm(where, key, value):
    """um to whole nm, refusing a value that is not a number or lies off the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesFileError(f"{where}: {key} = {value!r} is not a number of um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise SizesFileError(f"{where}: {key} = {value!r} um is off the {GRID} nm grid")
    return nm

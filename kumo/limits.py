"""The locked rows of the specification, and the worst of a row's measured values."""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass, field

from kumo.errors import KumoError, read_toml

LIMITS = "signoff/kumo.limits.toml"
KEYS = {"name", "figure", "cell", "unit", "max", "min", "corners", "at", "reason", "about"}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    unit: str = ""
    max: float | None = None
    min: float | None = None
    corners: tuple = ()
    at: dict = field(default_factory=dict)
    reason: str = ""
    about: str = ""

    @property
    def limit(self):
        """'at most 6.45 ns', 'at least 0.35' or 'from 150 to 280 ns'."""
        found = dict(bounds(self))
        if len(found) == 2:
            return f"from {found['min']:g} to {found['max']:g} {self.unit}".rstrip()
        word, value = bound(self)
        return f"at {'most' if word == 'max' else 'least'} {value:g} {self.unit}".rstrip()


def _finite(number):
    return isinstance(number, numbers.Real) and not isinstance(number, bool) and math.isfinite(number)


def bounds(row):
    """[('max', limit)], [('min', limit)] or both, for a window; a row must have at least one finite bound, and a
    window's min must lie below its max."""
    given = [(word, value) for word, value in (("max", row.max), ("min", row.min)) if value is not None]
    if not given:
        raise KumoError(f"row {row.name}: has neither max nor min, and the worst over corners needs a bound")
    for word, value in given:
        if not _finite(value):
            raise KumoError(f"row {row.name}: {word} = {value!r} is not a finite number")
    found = [(word, float(value)) for word, value in given]
    if len(found) == 2 and not found[1][1] < found[0][1]:
        raise KumoError(f"row {row.name}: its min of {found[1][1]:g} does not lie below its max of {found[0][1]:g}")
    return found


def bound(row):
    """('max', limit) or ('min', limit) of a row with one bound; a window row has two and is refused here."""
    found = bounds(row)
    if len(found) != 1:
        raise KumoError(f"row {row.name}: has max and min, a window, where one bound is needed")
    return found[0]


def margin(row, value):
    """How far value lies inside the row's nearer bound, in the row's unit; below zero outside it."""
    return min(limit - value if word == "max" else value - limit for word, limit in bounds(row))


def _number(row, where, value):
    if isinstance(value, str):
        try:
            number = float(value)
        except ValueError:
            number = None
    else:
        number = float(value) if _finite(value) else None
    if number is None or not math.isfinite(number):
        raise KumoError(f"row {row.name}: the value {value!r} at {where} is not a finite number")
    return number


def worst(row, values):
    """The worst of a row's measured values over its corners and points, as (where, value): the largest for
    a row with a max, the least for a row with a min, and for a window the one nearest to or furthest beyond
    either bound. values holds (where, value) pairs, or maps where to value, with numbers or the number texts of
    spec/values.csv. Of equal values, or equal margins, the first is kept."""
    window = len(bounds(row)) == 2
    word = None if window else bound(row)[0]
    try:
        pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    except TypeError:
        raise KumoError(f"row {row.name}: {values!r} is no list of (where, value) pairs") from None
    if not pairs:
        raise KumoError(f"row {row.name}: no measured value to take the worst of")
    found = []
    for pair in pairs:
        if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2:
            raise KumoError(f"row {row.name}: {pair!r} is not a pair of where and value")
        where, value = pair
        found.append((str(where), _number(row, where, value)))
    if window:
        return min(found, key=lambda item: margin(row, item[1]))
    choose = max if word == "max" else min
    return choose(found, key=lambda item: item[1])


def met(row, value):
    """Whether value lies within the row's bounds; a bound itself is met."""
    return margin(row, _number(row, "the judged point", value)) >= 0


def _row(path, number, table):
    where = f"{path}: [[spec]] number {number}"
    if not isinstance(table, dict):
        raise KumoError(f"{where}: is not a table")
    name = table.get("name")
    if isinstance(name, str):
        where = f"{path}: row {name}"
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise KumoError(f"{where}: keys {', '.join(unknown)} are not read here, and they may change what "
                        "the worst value is")
    for key in ("name", "figure", "cell"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise KumoError(f"{where}: lacks {key}")
    for key in ("unit", "reason", "about"):
        if not isinstance(table.get(key, ""), str):
            raise KumoError(f"{where}: {key} is not text")
    corners = table.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(c, str) for c in corners):
        raise KumoError(f"{where}: corners is not a list of corner names")
    if not isinstance(table.get("at", {}), dict):
        raise KumoError(f"{where}: at is not a table")
    row = Row(name=table["name"], figure=table["figure"], cell=table["cell"], unit=table.get("unit", ""),
              max=table.get("max"), min=table.get("min"), corners=tuple(corners), at=table.get("at", {}),
              reason=table.get("reason", ""), about=table.get("about", ""))
    try:
        bounds(row)
    except KumoError as error:
        raise KumoError(f"{path}: {error}") from None
    return row


def rows(path=LIMITS):
    """Every [[spec]] row of the limits file, in its order."""
    data = read_toml(path)
    tables = data.get("spec", [])
    if not isinstance(tables, list) or not tables:
        raise KumoError(f"{path}: holds no [[spec]] row")
    found = [_row(path, number, table) for number, table in enumerate(tables, start=1)]
    names = [row.name for row in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise KumoError(f"{path}: rows {', '.join(twice)} stand more than once")
    return found

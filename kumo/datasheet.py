"""One-page datasheets of the library cells: python -m kumo.datasheet --out FOLDER."""

import argparse
import csv
import dataclasses
import io
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kumo import limits, sizes as sizes_file, spice
from kumo.char import area_um2, read, tables
from kumo.char.liberty import name as library_name
from kumo.char.verilog import STATED_LOAD_PF, STATED_SLEW_NS
from kumo.errors import KumoError
from kumo.tech.slice import GRID_STEP

GENERATOR = "python -m kumo.datasheet"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
DIGITS = 4
NONE = "none"
SPEC_HEADER = ("row", "condition", "limit", "worst", "at", "status")
# A committed page's row against the same row of the page just built from the last sign-off run: the worst may
# differ by this share, and every other cell of the row must be the same.
ROW_TOLERANCE = 0.01
EDGES = ("rise", "fall")
TIMING_TABLES = {"combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                 "three_state_enable": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                 "three_state_disable": ("cell_rise", "cell_fall")}
UNITS = {"capacitance": "pF", "timing": "ns", "power": "pJ", "leakage": "nW", "cell_leakage_power": "nW"}
CORNER_COLOURS = ("black", "tab:blue", "tab:red")
EDGE_STYLES = {"cell_rise": "-", "cell_fall": "--"}


# FAMILY FACTS
@dataclass(frozen=True)
class Family:
    function: str
    pins: tuple = ()  # (signal pin, direction, function); None takes the function from Liberty
    capacitance: tuple = ()  # pins whose capacitance Liberty gives
    arcs: tuple = ()  # (output, related pin, timing type)
    power: tuple = ()  # internal power groups (pin, related pin, when); an input's own group has no related pin
    plot: tuple = ()  # the arc whose delay is plotted against load
    characterised: bool = True

    @property
    def inputs(self):
        return tuple(pin for pin, direction, _ in self.pins if direction == "input")


FAMILIES = {
    "txoe": Family(
        function="Tri-state pad driver. PAD follows A while OE is high. While OE is low both output devices "
                 "are off and PAD floats.",
        pins=(("A", "input", "data"), ("OE", "input", "output enable, active high"), ("PAD", "output", None)),
        capacitance=("A", "OE", "PAD"),
        arcs=(("PAD", "A", "combinational"), ("PAD", "OE", "three_state_enable"),
              ("PAD", "OE", "three_state_disable")),
        power=(("PAD", "A", ""), ("PAD", "OE", "A"), ("PAD", "OE", "!A"), ("A", "", "!OE")),
        plot=("PAD", "A", "combinational")),
    "rxen": Family(
        function="Receiver with enable. Y follows PAD while EN is high and is held low while EN is low. "
                 "With EN low the series nfet of the NAND is off, so a pad at mid-rail draws no crowbar current.",
        pins=(("PAD", "input", "pad"), ("EN", "input", "enable, active high"), ("Y", "output", None)),
        capacitance=("PAD", "EN"),
        arcs=(("Y", "PAD", "combinational"), ("Y", "EN", "combinational")),
        power=(("Y", "PAD", ""), ("Y", "EN", "")),
        plot=("Y", "PAD", "combinational")),
    "clamp": Family(
        function="Secondary clamp. A grounded-gate nfet to VGND and a pfet with its gate on VPWR, both "
                 "drains on PAD, are off while PAD stays between the rails. No ESD robustness is claimed.",
        pins=(("PAD", "inout", "pad"),),
        capacitance=("PAD",)),
    "inverter": Family(
        function="Inverter. Y is the complement of A.",
        pins=(("A", "input", "data"), ("Y", "output", None)),
        capacitance=("A",),
        arcs=(("Y", "A", "combinational"),),
        power=(("Y", "A", ""),),
        plot=("Y", "A", "combinational")),
    "tie": Family(
        function="Tie cell. HI is a constant high and LO a constant low, for inputs that must not be wired "
                 "to a supply directly.",
        pins=(("HI", "output", None), ("LO", "output", None))),
    "tap": Family(
        function="Tap slice for row ends. It carries the p-tap and n-tap rows and the supply straps, and no "
                 "transistors.",
        characterised=False),
    "fill": Family(
        function="Filler of one site. It continues the bands and the supply straps across a gap that the "
                 "placer left, and holds no transistors.",
        characterised=False),
}


def facts(cell, family):
    if family not in FAMILIES:
        raise KumoError(f"{cell}: family {family} has no datasheet facts ({', '.join(FAMILIES)})")
    return FAMILIES[family]


# LIBERTY ADDRESSES
@dataclass(frozen=True)
class Address:
    """One figure of a cell in a Liberty file; the corner is the file's."""
    kind: str  # capacitance, timing, power, leakage or cell_leakage_power
    pin: str = ""
    related: str = ""
    type: str = ""  # timing type
    when: str = ""
    table: str = ""
    slew: float | None = None
    load: float | None = None

    FIELDS = ("pin", "related", "type", "when", "table", "slew", "load")

    def text(self):
        words = [self.kind]
        for key in self.FIELDS:
            value = getattr(self, key)
            if value in ("", None):
                continue
            value = f"{value:g}" if isinstance(value, float) else value
            if re.search(r"\s|=", value):
                raise KumoError(f"address {self.kind}: {key} {value!r} holds a space or '='")
            words.append(f"{key}={value}")
        return " ".join(words)

    @classmethod
    def parse(cls, text):
        words = text.split()
        if not words or words[0] not in UNITS:
            raise KumoError(f"address {text!r}: does not begin with one of {', '.join(UNITS)}")
        found = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals or key not in cls.FIELDS or key in found or not value:
                raise KumoError(f"address {text!r}: cannot read {word!r}")
            if key in ("slew", "load"):
                try:
                    value = float(value)
                except ValueError:
                    raise KumoError(f"address {text!r}: {key} {value!r} is not a number") from None
            found[key] = value
        return cls(words[0], **found)

    @property
    def edge(self):
        return "rise" if "rise" in self.table else "fall"

    def label(self):
        if self.kind == "capacitance":
            return f"{self.pin} capacitance"
        if self.kind == "leakage":
            return f"leakage when {self.when}"
        if self.kind == "cell_leakage_power":
            return "cell leakage"
        if self.kind == "power":
            when = f" when {self.when}" if self.when else ""
            if not self.related:
                return f"{self.pin} energy{when}, {self.edge}"
            return f"{self.related} to {self.pin} energy{when}, {self.edge}"
        quantity = "delay" if self.table.startswith("cell_") else "slew"
        if self.type == "three_state_disable":
            return f"{self.related} to {self.pin} disable, {'0' if self.edge == 'rise' else '1'} to Z"
        if self.type == "three_state_enable":
            return f"{self.related} to {self.pin} enable {quantity}, {self.edge}"
        return f"{self.related} to {self.pin} {quantity}, {self.edge}"


def _stated_slew(cell, pin):
    if pin not in STATED_SLEW_NS:
        raise KumoError(f"{cell}: pin {pin} has no stated input slew")
    return float(STATED_SLEW_NS[pin])


def _stated_load(cell, pin):
    if pin not in STATED_LOAD_PF:
        raise KumoError(f"{cell}: pin {pin} has no stated load")
    return float(STATED_LOAD_PF[pin])


def leakage_states(family_facts):
    """The when of every level combination of the inputs, first input slowest, as the Liberty writer orders them."""
    inputs = family_facts.inputs
    return ["&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(inputs))] if inputs else []


def addresses(cell, family):
    """Every Liberty figure that the datasheet of cell quotes, in the order of the page."""
    family_facts = facts(cell, family)
    if not family_facts.characterised:
        return []
    found = [Address("capacitance", pin=pin) for pin in family_facts.capacitance]
    for output, related, kind in family_facts.arcs:
        point = dict(slew=_stated_slew(cell, related), load=_stated_load(cell, output))
        found += [Address("timing", pin=output, related=related, type=kind, table=table, **point)
                  for table in TIMING_TABLES[kind]]
    for pin, related, when in family_facts.power:
        point = dict(slew=_stated_slew(cell, related), load=_stated_load(cell, pin)) if related else dict(
            slew=_stated_slew(cell, pin))
        found += [Address("power", pin=pin, related=related, when=when, table=f"{edge}_power", **point)
                  for edge in EDGES]
    found += [Address("leakage", when=when) for when in leakage_states(family_facts)]
    found.append(Address("cell_leakage_power"))
    return found


# LIBERTY VALUES
@dataclass(frozen=True)
class Liberty:
    path: Path
    library: read.Group


def _units(library):
    for key, unit in (("time_unit", "1ns"), ("leakage_power_unit", "1nW")):
        if library.attributes.get(key) != unit:
            raise KumoError(f"{key} is {library.attributes.get(key)!r}, not {unit!r}")
    load_unit = library.attributes.get("capacitive_load_unit", [[]])[0]
    if len(load_unit) != 2 or load_unit[1].lower() != "pf" or read.numbers(load_unit[:1]) != [[1.0]]:
        raise KumoError(f"capacitive_load_unit is {load_unit!r}, not 1 pf")


def load_libraries(folder, corners):
    """{corner: Liberty} of kumo__CORNER.lib in folder, for each corner."""
    found = {}
    for corner in corners:
        path = Path(folder) / f"{library_name(corner)}.lib"
        if not path.is_file():
            raise KumoError(f"{path}: no such Liberty file; make lib writes it")
        try:
            library = read.parse(path.read_text())
            if library.kind != "library" or library.args != [library_name(corner)]:
                raise KumoError(f"holds {library.kind} {' '.join(library.args)}, not library {library_name(corner)}")
            _units(library)
        except KumoError as error:
            raise KumoError(f"{path}: {error}") from None
        found[corner] = Liberty(path, library)
    return found


def _number(group, key):
    text = group.attributes.get(key)
    if not isinstance(text, str):
        raise KumoError(f"{group.kind} {' '.join(group.args)} has no {key}")
    try:
        number = float(text)
    except ValueError:
        raise KumoError(f"{key} {text!r} is not a number") from None
    if not math.isfinite(number):
        raise KumoError(f"{key} {text!r} is not a finite number")
    return number


def _only(groups, what):
    if len(groups) != 1:
        raise KumoError(f"{len(groups)} {what} groups, not one")
    return groups[0]


def _axis(group, key, name):
    try:
        return tables.Index(name, read.numbers(group.attributes[key][0])[0])
    except KeyError:
        raise KumoError(f"table {group.kind} lacks {key}") from None


def _lookup(group, address):
    """The table's value at the address's slew, and load where it has one."""
    slews = _axis(group, "index_1", f"{address.table} slew")
    if address.load is None:
        try:
            rows = read.numbers(group.attributes["values"][0])
        except KeyError:
            raise KumoError(f"table {group.kind} lacks values") from None
        if len(rows) != 1 or len(rows[0]) != len(slews):
            raise KumoError(f"table {group.kind} is not one row of {len(slews)}")
        i0, i1 = slews.bracket(address.slew)
        share = (address.slew - slews.points[i0]) / (slews.points[i1] - slews.points[i0])
        return (1 - share) * rows[0][i0] + share * rows[0][i1]
    index_1, index_2, rows = read.table(group)
    return tables.lookup(rows, tables.Index(f"{address.table} slew", index_1),
                         tables.Index(f"{address.table} load", index_2), address.slew, address.load)


def _value(library, cell, address):
    cell_group = library.one("cell", cell)
    if address.kind == "cell_leakage_power":
        return _number(cell_group, "cell_leakage_power")
    if address.kind == "leakage":
        groups = [g for g in cell_group.find("leakage_power") if g.attributes.get("when", "") == address.when]
        return _number(_only(groups, f"leakage_power when {address.when}"), "value")
    pin = cell_group.one("pin", address.pin)
    if address.kind == "capacitance":
        return _number(pin, "capacitance")
    if address.kind == "timing":
        group = read.timing(library, cell, address.pin, address.related, address.type)
    else:
        groups = [g for g in pin.find("internal_power") if g.attributes.get("related_pin", "") == address.related
                  and g.attributes.get("when", "") == address.when]
        group = _only(groups, "internal_power")
    return _lookup(group.one(address.table), address)


def value(liberty, cell, address):
    """The figure at address of cell in a Liberty file; a missing or garbled entry raises, naming the file."""
    try:
        return _value(liberty.library, cell, address)
    except KumoError as error:
        raise KumoError(f"{liberty.path}: {cell} {address.text()}: {error}") from None


def figure(number):
    """number to DIGITS significant digits, trailing zeros kept."""
    return f"{number:#.{DIGITS}g}".removesuffix(".")


# OTHER INPUTS
def lef_macro(path, cell):
    """(width, height, pins) of cell's MACRO in um, with (name, direction, use) of each pin in LEF order."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such LEF; make lef writes it")
    inside, size, pins, pin = False, None, [], None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif not inside or not words:
            continue
        elif words[:2] == ["END", cell]:
            break
        elif words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
            try:
                size = (float(words[1]), float(words[3]))
            except ValueError:
                raise KumoError(f"{path}: MACRO {cell} has a garbled SIZE ({line.strip()})") from None
        elif words[0] == "PIN" and len(words) == 2:
            pin = {"name": words[1], "direction": None, "use": "signal"}
            pins.append(pin)
        elif pin is not None and words[0] == "DIRECTION":
            pin["direction"] = " ".join(words[1:]).lower()
        elif pin is not None and words[0] == "USE" and len(words) == 2:
            pin["use"] = words[1].lower()
        elif pin is not None and words == ["END", pin["name"]]:
            pin = None
    if not inside:
        raise KumoError(f"{path}: no MACRO {cell}")
    if size is None:
        raise KumoError(f"{path}: no SIZE in MACRO {cell}")
    if not pins or pin is not None or any(not p["direction"] for p in pins):
        raise KumoError(f"{path}: the pins of MACRO {cell} are garbled or have no DIRECTION")
    return size[0], size[1], [(p["name"], p["direction"], p["use"]) for p in pins]


def grid_steps(path, cell, width):
    width_nm = width * 1000
    steps = round(width_nm) // GRID_STEP
    if abs(width_nm - round(width_nm)) > 1e-6 or steps * GRID_STEP != round(width_nm):
        raise KumoError(f"{path}: MACRO {cell} is {width:g} um wide, not a whole number of "
                        f"{GRID_STEP} nm grid steps")
    return steps


def read_values(path):
    """{row: [(where, value text, unit, netlist)]} of a spec/values.csv that signoff run left."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such file; signoff run signoff/kumo.toml writes it")
    found = {}
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames != VALUE_COLUMNS:
            raise KumoError(f"{path}: its header is {table.fieldnames}, not {','.join(VALUE_COLUMNS)}")
        for record in table:
            where = f"{path}: line {table.line_num}"
            if None in record or None in record.values():
                raise KumoError(f"{where}: has not the {len(VALUE_COLUMNS)} cells of the header")
            if not record["row"] or not record["where"]:
                raise KumoError(f"{where}: names no row or no place")
            if record["netlist"] not in NETLISTS:
                raise KumoError(f"{where}: netlist {record['netlist']!r} is not one of {', '.join(NETLISTS)}")
            found.setdefault(record["row"], []).append(
                (record["where"], record["value"], record["unit"], record["netlist"]))
    if not found:
        raise KumoError(f"{path}: holds no value")
    return found


def read_commit(path):
    """The one line of the commit file: the commit that the sign-off run ran at."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such file; it names the commit of the sign-off run")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise KumoError(f"{path}: holds {len(lines)} lines, not the one line of the sign-off commit")
    return lines[0]


@dataclass
class Inputs:
    lib: str = "build/lib"
    lef: str = "build/lef"
    values: str = "build/signoff/kumo/spec/values.csv"
    commit_file: str = "build/signoff/kumo.commit"
    limits: str = limits.LIMITS


@dataclass
class Loaded:
    inputs: Inputs
    corners: list
    libraries: dict
    values: dict
    commit: str
    rows: list


def load(inputs):
    corners = list(spice.corners(inputs.limits))
    return Loaded(inputs, corners, load_libraries(inputs.lib, corners), read_values(inputs.values),
                  read_commit(inputs.commit_file), limits.rows(inputs.limits))


# PAGE
def _list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        if len(row) != len(header) or any(not str(cell).strip() for cell in row):
            raise KumoError(f"table {title}: row {row} is blank somewhere or not as wide as its header")
        lines += [("   * - " if i == 0 else "     - ") + str(cell) for i, cell in enumerate(row)]
    return lines + [""]


def _section(title):
    return [title, "-" * len(title), ""]


def _joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def _stated_point(cell, family_facts):
    slews, loads = {}, {}
    for output, related, _ in family_facts.arcs:
        slews.setdefault(_stated_slew(cell, related), []).append(related)
        loads.setdefault(_stated_load(cell, output), []).append(output)
    for pin, related, _ in family_facts.power:
        if not related:
            slews.setdefault(_stated_slew(cell, pin), []).append(pin)
    slew_text = _joined(f"{slew:g} ns on {_joined(dict.fromkeys(pins))}" for slew, pins in slews.items())
    load_text = _joined(f"{load:g} pF on {_joined(dict.fromkeys(pins))}" for load, pins in loads.items())
    return f"an input slew of {slew_text}" + (f" and a load of {load_text}" if loads else "")


def _pins(cell, family_facts, lef_pins, lef_path, loaded):
    signal = {name: direction for name, direction, use in lef_pins if use == "signal"}
    expected = {name: direction for name, direction, _ in family_facts.pins}
    if set(signal) != set(expected) or any(signal[p].split()[0] != expected[p] for p in expected):
        raise KumoError(f"{lef_path}: the signal pins of {cell} are "
                        f"{', '.join(f'{p} {d}' for p, d in signal.items()) or 'none'}, but its family has "
                        f"{', '.join(f'{p} {d}' for p, d in expected.items()) or 'none'}")
    roles = {name: role for name, _, role in family_facts.pins}
    first = loaded.libraries[loaded.corners[0]]
    header = ["pin", "direction", "function"]
    if family_facts.capacitance:
        header += [*loaded.corners, "address"]
    rows = []
    for name, direction, use in lef_pins:
        if use != "signal":
            role = use
        elif roles[name] is not None:
            role = roles[name]
        else:
            try:
                pin = first.library.one("cell", cell).one("pin", name)
                role = pin.attributes["function"]
            except (KumoError, KeyError):
                raise KumoError(f"{first.path}: {cell} pin {name} has no function") from None
            if "three_state" in pin.attributes:
                role += f", Z when {pin.attributes['three_state']}"
            role = f"``{role}``"
        row = [name, direction, role]
        if name in family_facts.capacitance:
            address = Address("capacitance", pin=name)
            row += [figure(value(loaded.libraries[c], cell, address)) for c in loaded.corners]
            row.append(f"``{address.text()}``")
        elif family_facts.capacitance:
            row += [NONE] * (len(loaded.corners) + 1)
        rows.append(row)
    title = "Pins, with the capacitance of each input, inout and three-state pin in pF"
    return _section("Pins") + _list_table(title if family_facts.capacitance else "Pins", header, rows)


def _specification(cell, family_facts, loaded):
    rows = [row for row in loaded.rows if row.cell == cell]
    if not rows:
        sentence = [f"No locked row of {loaded.inputs.limits} holds {cell}.", ""]
        return _section("Specification") + sentence if family_facts.characterised else []
    path = loaded.inputs.values
    lines = []
    for row in rows:
        found = loaded.values.get(row.name)
        if not found:
            raise KumoError(f"{path}: no value of row {row.name} of {cell}")
        units = {unit for _, _, unit, _ in found}
        if units != {row.unit}:
            raise KumoError(f"{path}: row {row.name} is in {', '.join(sorted(units))!r}, but in {row.unit!r} "
                            f"in {loaded.inputs.limits}")
        try:
            where, worst = limits.worst(row, [(place, text) for place, text, _, _ in found])
            status = "met" if limits.met(row, worst) else "missed"
        except KumoError as error:
            raise KumoError(f"{path}: {error}") from None
        if any(netlist == "schematic" for _, _, _, netlist in found):
            status += " on the schematic"
        lines.append([row.name, row.about or row.figure, row.limit, f"{figure(worst)} {row.unit}".rstrip(),
                      where, status])
    text = (f"Each locked row of {loaded.inputs.limits} that holds {cell} is given with the worst of the values "
            f"that the sign-off run at commit {loaded.commit} measured over its corners and temperatures. The "
            "worst is the largest value for a row with a maximum and the least for a row with a minimum.")
    return (_section("Specification") + [text, ""]
            + _list_table(f"Locked rows of {cell} at sign-off commit {loaded.commit}",
                          list(SPEC_HEADER), lines, [12, 40, 12, 10, 16, 10]))


def _figures(cell, family, loaded):
    family_facts = facts(cell, family)
    rows = []
    for address in addresses(cell, family):
        if address.kind == "capacitance":
            continue
        rows.append([address.label(), UNITS[address.kind],
                     *(figure(value(loaded.libraries[c], cell, address)) for c in loaded.corners),
                     f"``{address.text()}``"])
    text = ("Each figure is read from the Liberty file of its corner, and its address names the entry it was "
            "read from.")
    if family_facts.arcs:
        text = (f"Each figure is read from the Liberty file of its corner at the stated point, which is "
                f"{_stated_point(cell, family_facts)}. A point between index points is interpolated. The address "
                "names the entry that the figure was read from. Leakage is given for every state of the inputs "
                "and as the cell's mean.")
    return (_section("Liberty figures") + [text, ""]
            + _list_table(f"Liberty figures of {cell}", ["figure", "unit", *loaded.corners, "address"], rows,
                          [26, 6, *[9] * len(loaded.corners), 50]))


def plot(cell, family_facts, loaded):
    """PNG of the main arc's delay against load at the stated input slew, both edges at every corner."""
    from matplotlib.figure import Figure
    from matplotlib.ticker import FormatStrFormatter, NullLocator

    output, related, kind = family_facts.plot
    slew, stated_load = _stated_slew(cell, related), _stated_load(cell, output)
    drawing = Figure(figsize=(5.0, 3.2), dpi=100)
    axes = drawing.add_subplot()
    ticks = set()
    for corner, colour in zip(loaded.corners, itertools.cycle(CORNER_COLOURS)):
        liberty = loaded.libraries[corner]
        for table, style in EDGE_STYLES.items():
            address = Address("timing", pin=output, related=related, type=kind, table=table, slew=slew)
            try:
                group = read.timing(liberty.library, cell, output, related, kind).one(table)
                loads = _axis(group, "index_2", f"{table} load")
            except KumoError as error:
                raise KumoError(f"{liberty.path}: {cell} {address.text()}: {error}") from None
            delays = [value(liberty, cell, dataclasses.replace(address, load=load)) for load in loads]
            ticks.update(loads.points)
            axes.plot(loads.points, delays, style, color=colour, marker="o", markersize=2.5, linewidth=1,
                      label=f"{corner}, {table.removeprefix('cell_')}")
    axes.axvline(stated_load, color="0.6", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_xticks(sorted(ticks))
    axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.tick_params(labelsize=7)
    axes.set_xlabel(f"load on {output} (pF)")
    axes.set_ylabel(f"{related} to {output} delay (ns)")
    axes.set_title(f"{cell}, {slew:g} ns on {related}", fontsize=9)
    return png(drawing, axes)


def png(drawing, axes):
    """The plot's grid, legend and margins, as every plot of the pages draws them, and its PNG bytes. The PNG
    carries no software name or time, so a second build writes the same bytes."""
    axes.grid(True, linewidth=0.3, color="0.85")
    axes.legend(fontsize=6, frameon=False)
    drawing.subplots_adjust(left=0.12, right=0.97, bottom=0.15, top=0.91)
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", metadata={"Software": None})
    return buffer.getvalue()


def page(cell, family, loaded):
    """(reST text, PNG bytes or None) of cell's datasheet."""
    family_facts = facts(cell, family)
    inputs = loaded.inputs
    lef_path = Path(inputs.lef) / f"{cell}.lef"
    width, height, lef_pins = lef_macro(lef_path, cell)
    area = area_um2(lef_path, cell)
    steps = grid_steps(lef_path, cell, width)
    lines = [f".. Generated by {GENERATOR} from {inputs.lib}, {inputs.lef}, {inputs.values} and {inputs.limits},",
             f"   at sign-off commit {loaded.commit}; do not edit.",
             "",
             cell,
             "=" * len(cell),
             "",
             family_facts.function,
             ""]
    lines += _pins(cell, family_facts, lef_pins, lef_path, loaded)
    lines += _specification(cell, family_facts, loaded)
    if family_facts.characterised:
        lines += _figures(cell, family, loaded)
    lines += _section("Area")
    lines += [f"{cell} is {width:g} um wide and {height:g} um tall, {figure(area)} um2 ({lef_path}). Its width is "
              f"{steps} grid steps of {GRID_STEP / 1000:g} um.", ""]
    png = None
    if family_facts.plot:
        output, related, _ = family_facts.plot
        png = plot(cell, family_facts, loaded)
        lines += _section("Delay against load")
        lines += [f".. figure:: {cell}.png",
                  f"   :alt: Delay from {related} to {output} of {cell} against the load on {output}",
                  "",
                  f"   Delay from {related} to {output} against the load on {output} at an input slew of "
                  f"{_stated_slew(cell, related):g} ns, rising (solid) and falling (dashed) at each corner. The "
                  f"dotted line marks the stated load of {_stated_load(cell, output):g} pF.",
                  ""]
    return "\n".join(lines).rstrip("\n") + "\n", png


def library_cells(sizes_path):
    """{cell: family} of the library cells of sizes.toml; the other tables are studies."""
    cells = {name: table["family"] for name, table in sizes_file.load(sizes_path).items() if name.startswith("ku_")}
    if not cells:
        raise KumoError(f"{sizes_path}: holds no library cell ku_*")
    return cells


def build(cells, inputs):
    """{file name: bytes} of every datasheet and plot; nothing is written here."""
    loaded = load(inputs)
    files = {}
    for cell, family in cells.items():
        text, png = page(cell, family, loaded)
        files[f"{cell}.rst"] = text.encode()
        if png is not None:
            files[f"{cell}.png"] = png
    return files


def write(folder, files):
    os.makedirs(folder, exist_ok=True)
    for name, content in files.items():
        path = os.path.join(folder, name)
        with open(path + ".part", "wb") as handle:
            handle.write(content)
        os.replace(path + ".part", path)


# CHECK OF A PAGE AGAINST THE LIBERTY
ROW = re.compile(r"^   \* -(?: (.*))?$")
CELL = re.compile(r"^     -(?: (.*))?$")


def list_tables(text):
    """(title, rows) of each list-table of a reST text, each row a list of its cells' text."""
    found, lines, i = [], text.splitlines(), 0
    while i < len(lines):
        if not lines[i].startswith(".. list-table::"):
            i += 1
            continue
        title, rows = lines[i].removeprefix(".. list-table::").strip(), []
        i += 1
        while i < len(lines) and (not lines[i].strip() or lines[i].startswith("   ")):
            line = lines[i]
            if (match := ROW.match(line)) is not None:
                rows.append([(match.group(1) or "").strip()])
            elif (match := CELL.match(line)) is not None and rows:
                rows[-1].append((match.group(1) or "").strip())
            elif line.startswith("       ") and rows:
                rows[-1][-1] = (rows[-1][-1] + " " + line.strip()).strip()
            elif line.strip() and not line.strip().startswith(":"):
                raise KumoError(f"list-table {title}: cannot read {line.strip()!r}")
            i += 1
        found.append((title, rows))
    return found


def title(text):
    """The first title of a reST text, under its comments."""
    lines = text.splitlines()
    for i, line in enumerate(lines[:-1]):
        if line.strip() and not line.startswith((".. ", " ")) and re.fullmatch(r"=+", lines[i + 1]) \
                and len(lines[i + 1]) == len(line):
            return line
    raise KumoError("the page has no title")


def check(text, cell, family, libraries):
    """Holds every Liberty figure of a datasheet's text to the Liberty files, {corner: Liberty}; returns the
    number of figures held. A figure that differs, is missing or is no figure of the family raises, with every
    such figure named."""
    problems = []
    if title(text) != cell:
        problems.append(f"its title is {title(text)}, not {cell}")
    corners = list(libraries)
    found = {}
    for table_title, rows in list_tables(text):
        if not rows or "address" not in rows[0]:
            continue
        header = rows[0]
        if sorted(set(header) & set(corners)) != sorted(corners):
            problems.append(f"table {table_title}: its columns {', '.join(header)} lack a corner of "
                            f"{', '.join(corners)}")
            continue
        for row in rows[1:]:
            if len(row) != len(header):
                problems.append(f"table {table_title}: row {row[0]!r} has {len(row)} cells, not {len(header)}")
                continue
            cells = dict(zip(header, row))
            address_text = cells["address"].strip("`")
            if address_text == NONE:
                continue
            try:
                address = Address.parse(address_text)
            except KumoError as error:
                problems.append(str(error))
                continue
            if address in found:
                problems.append(f"{address.text()} stands twice")
            found[address] = {corner: cells[corner] for corner in corners}
    expected = addresses(cell, family)
    problems += [f"{address.text()} ({address.label()}) is missing" for address in expected if address not in found]
    problems += [f"{address.text()} is no figure of a {family} cell" for address in found if address not in expected]
    held = 0
    for address in expected:
        for corner, shown in found.get(address, {}).items():
            try:
                wanted = figure(value(libraries[corner], cell, address))
            except KumoError as error:
                problems.append(str(error))
                continue
            if shown != wanted:
                problems.append(f"{address.text()} at {corner} is {shown or 'blank'} on the page, "
                                f"{wanted} in {libraries[corner].path}")
            else:
                held += 1
    if problems:
        raise KumoError(f"datasheet of {cell}: " + "; ".join(problems))
    return held


def check_file(path, lib_folder="lib", sizes_path="sizes.toml", limits_path=limits.LIMITS):
    """check() of a committed datasheet CELL.rst, whose family sizes.toml gives."""
    path = Path(path)
    cell = path.stem
    cells = library_cells(sizes_path)
    if cell not in cells:
        raise KumoError(f"{path}: {cell} is no library cell of {sizes_path}")
    libraries = load_libraries(lib_folder, list(spice.corners(limits_path)))
    try:
        return check(path.read_text(), cell, cells[cell], libraries)
    except KumoError as error:
        raise KumoError(f"{path}: {error}") from None


def spec_rows(text, where):
    """{row: {header: cell}} of a page's table of locked rows; {} for a page without one."""
    tables = [rows for table_title, rows in list_tables(text) if table_title.startswith("Locked rows of ")]
    if not tables:
        return {}
    if len(tables) > 1:
        raise KumoError(f"{where}: has {len(tables)} tables of locked rows")
    header, found = tables[0][0] if tables[0] else [], {}
    if tuple(header) != SPEC_HEADER:
        raise KumoError(f"{where}: the table of locked rows has the columns {', '.join(header) or 'none'}, "
                        f"not {', '.join(SPEC_HEADER)}")
    for row in tables[0][1:]:
        if len(row) != len(header):
            raise KumoError(f"{where}: row {row[0]!r} has {len(row)} cells, not {len(header)}")
        if row[0] in found:
            raise KumoError(f"{where}: row {row[0]} stands twice")
        found[row[0]] = dict(zip(header, row))
    return found


def _worst(text, where, row):
    """(number, unit) of a worst cell such as '63.34 pA'."""
    words = text.split()
    try:
        return float(words[0]), " ".join(words[1:])
    except (IndexError, ValueError):
        raise KumoError(f"{where}: the worst of row {row} is {text!r}, not a number and its unit") from None


def hold_rows(committed_text, built_text, where):
    """Holds the locked rows of a committed page to those of the page just built from the last sign-off run:
    the same rows, each with the same condition, limit, place and status and a worst within ROW_TOLERANCE.
    Returns the number of rows held; raises naming every row that differs."""
    committed = spec_rows(committed_text, where)
    built = spec_rows(built_text, f"the page just built for {where}")
    problems = [f"row {name} is missing" for name in built if name not in committed]
    problems += [f"row {name} is no row of the page just built" for name in committed if name not in built]
    for name in [name for name in built if name in committed]:
        ours, fresh = committed[name], built[name]
        for key in SPEC_HEADER:
            if key != "worst" and ours[key] != fresh[key]:
                problems.append(f"row {name}: its {key} is {ours[key]!r}, and {fresh[key]!r} in the last run")
        (shown, unit), (measured, fresh_unit) = _worst(ours["worst"], where, name), _worst(fresh["worst"], where, name)
        if unit != fresh_unit or abs(shown - measured) > ROW_TOLERANCE * abs(measured):
            problems.append(f"row {name}: its worst is {ours['worst']}, and {fresh['worst']} in the last run")
    if problems:
        raise KumoError(f"{where}: " + "; ".join(problems))
    return len(built)


def hold_folder(committed, built):
    """hold_rows() of every committed CELL.rst against build's CELL.rst; returns the number of rows held."""
    committed, built = Path(committed), Path(built)
    pages = sorted(committed.glob("*.rst"))
    if not pages:
        raise KumoError(f"{committed}: holds no datasheet")
    held = 0
    for page in pages:
        fresh = built / page.name
        if not fresh.is_file():
            raise KumoError(f"{fresh}: no such file; make datasheets writes it after signoff run")
        held += hold_rows(page.read_text(), fresh.read_text(), str(page))
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", help="folder of CELL.rst and CELL.png")
    parser.add_argument("--hold", metavar="COMMITTED",
                        help="build nothing: hold the locked rows of each CELL.rst of COMMITTED to the page of "
                             "the same cell in --built")
    parser.add_argument("--built", help="with --hold: the folder that make datasheets wrote")
    parser.add_argument("--lib", default=Inputs.lib, help="folder of kumo__CORNER.lib")
    parser.add_argument("--lef", default=Inputs.lef, help="folder of CELL.lef")
    parser.add_argument("--values", default=Inputs.values, help="spec/values.csv of the last signoff run")
    parser.add_argument("--commit-file", default=Inputs.commit_file, help="the commit of that run, one line")
    parser.add_argument("--sizes", default="sizes.toml")
    parser.add_argument("--limits", default=Inputs.limits)
    args = parser.parse_args(argv)
    if args.hold:
        if not args.built or args.out:
            parser.error("--hold takes --built and no --out")
        try:
            held = hold_folder(args.hold, args.built)
        except KumoError as error:
            print(f"kumo: {error}", file=sys.stderr)
            return 1
        print(f"kumo: the locked rows of {args.hold} hold to {args.built}: {held} rows")
        return 0
    if not args.out or args.built:
        parser.error("--out is needed to build, and --built goes with --hold")
    try:
        files = build(library_cells(args.sizes), Inputs(args.lib, args.lef, args.values, args.commit_file,
                                                        args.limits))
    except KumoError as error:
        print(f"kumo: {error}", file=sys.stderr)
        return 1
    write(args.out, files)
    return 0


if __name__ == "__main__":
    sys.exit(main())

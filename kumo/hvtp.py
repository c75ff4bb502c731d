"""hvtp.3 of the kit's periphery rules on built layouts: hvtp encloses every pfet gate that it marks by 0.18 um."""

import argparse
import itertools
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from kumo.errors import KumoError
from kumo.tech.layers import gds_number
from kumo.tech.rules import rule

RULE = "hvtp.3"
ENCLOSURE = rule(RULE)  # nm
SHOWN = 3  # places printed per layout

# Flips of the right-hand cell of a pair, and the mirrored row above that shares the top rail
PAIR_FLIPS = {"N": kdb.Trans.R0, "FN": kdb.Trans.M90}


@dataclass(frozen=True)
class Miss:
    """A gate edge closer to hvtp's edge than ENCLOSURE, or a part of a gate out of hvtp."""
    x: float  # um, centre of the edge pair or of the part out of hvtp
    y: float
    enclosure: int  # nm; 0 where the gate reaches out of hvtp


@dataclass
class Result:
    name: str  # the item, as kumo:drc:CELL, kumo:abutment:PAIR or kumo:routed:drc
    gates: int  # pfet gates that hvtp marks
    misses: list

    @property
    def least(self):
        return min((m.enclosure for m in self.misses), default=None)

    def line(self):
        if not self.misses:
            return f"{self.name}/{RULE}: clean, {self.gates} marked pfet gates"
        places = ", ".join(f"({m.x:g}, {m.y:g})" for m in self.misses[:SHOWN])
        more = f" and {len(self.misses) - SHOWN} more" if len(self.misses) > SHOWN else ""
        return (f"{self.name}/{RULE}: {len(self.misses)} misses on {self.gates} marked pfet gates, enclosure "
                f"least {self.least / 1000:g} um where {ENCLOSURE / 1000:g} um is asked, at {places}{more}")


# READING
def read(path):
    """The layout of a GDS file; a missing or unreadable file raises KumoError."""
    if not os.path.isfile(path):
        raise KumoError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise KumoError(f"{path}: not a layout that KLayout reads ({problem})") from None
    if layout.dbu != 0.001:
        raise KumoError(f"{path}: database unit {layout.dbu} um, not the kit's 0.001 um")
    return layout


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KumoError(f"{path}: {len(tops)} top cells, not one")
    return tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*gds_number(layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


# THE RULE
def check(layout, cell, name):
    """The pfet gates (poly over diff in psdm) that hvtp overlaps, and those that hvtp encloses by less than
    ENCLOSURE, Euclidean as in the kit's KLayout deck, or that reach out of hvtp."""
    gates = _region(layout, cell, "poly") & _region(layout, cell, "diff") & _region(layout, cell, "psdm")
    hvtp = _region(layout, cell, "hvtp")
    marked = gates.overlapping(hvtp)
    misses = []
    pairs = hvtp.enclosing_check(marked, ENCLOSURE, False, kdb.Region.Euclidian)
    for pair in pairs.each():
        centre = pair.bbox().center()
        misses.append(Miss(round(centre.x / 1000, 3), round(centre.y / 1000, 3), round(pair.distance())))
    # enclosing_check sees only gates inside hvtp
    for part in (marked - hvtp).each():
        centre = part.bbox().center()
        misses.append(Miss(round(centre.x / 1000, 3), round(centre.y / 1000, 3), 0))
    misses.sort(key=lambda m: (m.enclosure, m.x, m.y))
    return Result(name, marked.count(), misses)


def check_file(path, name=None):
    layout = read(path)
    cell = top_cell(layout, path)
    return check(layout, cell, name or f"kumo:drc:{cell.name}")


# ROWS
def pairs(paths):
    """One layout that holds, for every ordered pair of the cells in paths and each flip of the right-hand cell,
    a top cell with the pair side by side and the same pair mirrored above it on the shared top rail."""
    rows = kdb.Layout()
    rows.dbu = 0.001
    cells = {}
    for path in paths:
        layout = read(path)
        source = top_cell(layout, path)
        if rows.has_cell(source.name):
            raise KumoError(f"{path}: a second cell named {source.name}")
        boundary = layout.find_layer(*gds_number("prBoundary"))
        box = source.bbox_per_layer(boundary) if boundary is not None else kdb.Box()
        if box.empty():
            raise KumoError(f"{path}: {source.name} has no prBoundary")
        if box.left != 0 or box.bottom != 0:
            raise KumoError(f"{path}: prBoundary of {source.name} starts at ({box.left}, {box.bottom}) nm, "
                            "not at the origin")
        target = rows.create_cell(source.name)
        target.copy_tree(source)
        cells[source.name] = (target, box.width(), box.height())
    heights = {height for _, _, height in cells.values()}
    if len(heights) > 1:
        raise KumoError(f"row cells of {len(heights)} heights: {sorted(heights)} nm")
    for (left, (left_cell, left_width, height)), (right, (right_cell, right_width, _)) in \
            itertools.product(cells.items(), repeat=2):
        for flip, rotation in PAIR_FLIPS.items():
            top = rows.create_cell(f"{left}__{right}_{flip}")
            right_x = left_width + (right_width if rotation == kdb.Trans.M90 else 0)
            for mirror_y, base in ((False, 0), (True, 2 * height)):
                top.insert(kdb.CellInstArray(left_cell.cell_index(), kdb.Trans(0, mirror_y, 0, base)))
                angle_mirror = kdb.Trans(rotation)
                if mirror_y:
                    angle_mirror = kdb.Trans(kdb.Trans.M0) * angle_mirror
                top.insert(kdb.CellInstArray(right_cell.cell_index(),
                                             kdb.Trans(kdb.Vector(right_x, base)) * angle_mirror))
    return rows


def check_pairs(paths):
    rows = pairs(paths)
    return [check(rows, rows.cell(index), f"kumo:abutment:{rows.cell(index).name}")
            for index in rows.each_top_cell()]


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kumo.hvtp",
                                     description=f"{RULE}: hvtp encloses every pfet gate that it marks by "
                                                 f"{ENCLOSURE / 1000:g} um")
    parser.add_argument("cells", nargs="*", help="cell GDS files, each checked alone")
    parser.add_argument("--rows", nargs="*", default=[], help="row cells' GDS, checked in every pair and flip")
    parser.add_argument("--routed", help="the routed block's GDS")
    parser.add_argument("--report", help="also write the lines here")
    args = parser.parse_args(argv)
    if not (args.cells or args.rows or args.routed):
        parser.error("give a layout to check")
    try:
        results = [check_file(path) for path in args.cells]
        pair_results = check_pairs(args.rows) if args.rows else []
        if args.routed:
            results.append(check_file(args.routed, "kumo:routed:drc"))
    except KumoError as error:
        print(f"kumo.hvtp: {error}", file=sys.stderr)
        return 2

    lines = [result.line() for result in results]
    missed_pairs = [result for result in pair_results if result.misses]
    if pair_results:
        lines += [result.line() for result in missed_pairs]
        gates = sum(result.gates for result in pair_results)
        lines.append(f"kumo:abutment:rows/{RULE}: {len(missed_pairs)} of {len(pair_results)} pair rows with a "
                     f"miss, {gates} marked pfet gates in all")
    failed = [result for result in results if result.misses] + missed_pairs
    lines.append(f"{RULE}: {'FAIL' if failed else 'PASS'}, {len(failed)} of {len(results) + len(pair_results)} "
                 f"layouts with a miss")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        os.makedirs(os.path.dirname(os.path.abspath(args.report)), exist_ok=True)
        with open(args.report, "w") as handle:
            handle.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

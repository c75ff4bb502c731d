"""GDS of a slice: laygo2's gdspy exporter, then a gdstk pass for its two faults on this machine."""

import os
import tempfile

import gdspy
import gdstk
import laygo2.interface
from laygo2.object.database import Library

from kumo.tech.layers import gds_number, layermap_text
from kumo.tech.rules import GRID

NOTE = ("GDS written by laygo2's gdspy exporter; gdstk then rescales it from the exporter's um unit to nm "
        "and writes the pin labels on the kit's label purpose, because laygo2 0.6.9 writes nm coordinates "
        "into a um library and puts every label on layer 0")


def write(cell, path):
    """Writes cell (a kumo Slice) to path; nothing is written if any step fails."""
    library = Library(name="kumo")
    library.append(cell.design)
    with tempfile.TemporaryDirectory() as tmp:
        layermap = os.path.join(tmp, "sky130A.layermap")
        with open(layermap, "w") as handle:
            handle.write(layermap_text())
        raw = os.path.join(tmp, "raw.gds")
        # gdspy enters every new cell in its global library and refuses a name twice, so a second export of
        # the same cell in one process failed; each export starts from an empty global library.
        gdspy.current_library = gdspy.GdsLibrary()
        laygo2.interface.gdspy.export(library, filename=raw, cellname=cell.name, layermapfile=layermap)
        fixed = _fix(raw, cell)
        part = os.path.join(tmp, "cell.gds")
        fixed.write_gds(part)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        os.replace(part, path) if _same_fs(part, path) else _copy(part, path)


def _fix(raw, cell):
    source = gdstk.read_gds(raw)
    top = {c.name: c for c in source.cells}[cell.name]
    out = gdstk.Library(name="kumo", unit=1e-6, precision=1e-9)
    target = out.new_cell(cell.name)
    for polygon in top.polygons:
        polygon.scale(1e-3)
        target.add(polygon)
    for label in cell.labels:
        layer, datatype = gds_number(label.layer, "label")
        x0, y0, x1, y1 = label.xy
        centre = [(a + b) // 2 // GRID * GRID for a, b in ((x0, x1), (y0, y1))]  # on the manufacturing grid
        target.add(gdstk.Label(label.name, (centre[0] / 1000, centre[1] / 1000), layer=layer, texttype=datatype))
        layer, datatype = gds_number(label.layer, "pin")
        target.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    return out


def _same_fs(a, b):
    return os.stat(os.path.dirname(a)).st_dev == os.stat(os.path.dirname(os.path.abspath(b))).st_dev


def _copy(source, path):
    part = path + ".part"
    with open(source, "rb") as src, open(part, "wb") as dst:
        dst.write(src.read())
    os.replace(part, path)

"""The Argon inverters inv(nw, pw, nf) on the slice template."""

from kumo.cells.slice import Slice, bbox_of
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule
from kumo.tech.templates import GATE_TO_COLUMN

COLUMN = 1  # grid line of column 0


def check(name, sizes):
    n, p = sizes["nfet"], sizes["pfet"]
    if n["nf"] != p["nf"] or n["l"] != p["l"]:
        raise SizeError(f"{name}: the inverter's fets share their fingers, so nf and l must agree")


def build(name, sizes):
    check(name, sizes)
    n, p = sizes["nfet"], sizes["pfet"]
    nf, l = n["nf"], n["l"]
    pitch = finger_pitch(l)
    x0 = COLUMN * st.GRID_STEP
    strap_right = x0 + (nf - 1) * pitch + GATE_TO_COLUMN + l + 90 + rule("li.3") + rule("li.1")
    width = max(strap_right + rule("li.3") // 2, x0 + nf * pitch + 280)
    cell = Slice(name, steps=-(-width // st.GRID_STEP), hvt=p["kind"] == "pfet_01v8_hvt", row=False)
    cell.frame()
    mn = cell.fet(n["kind"], n["w"], nf, l, COLUMN, "MN")
    cell.fet(p["kind"], p["w"], nf, l, COLUMN, "MP")
    li = grids.li(pitch, x0)
    k0 = grids.grid_m(li, x0)

    # GATES: fingers joined across the route band, one pad with a licon per finger on the middle rail
    fingers = [bbox_of(mn.pins[f"G{j}"]) for j in range(nf)]
    for gx0, _, gx1, _ in fingers:
        cell.rect(gx0, st.NFET_ANCHOR, gx1, st.PFET_ANCHOR, "poly")
    cell.gate_rail(fingers, 1, x0)
    a_x1 = fingers[-1][2] + 90

    # OUTPUT: drains strapped to the rails beside the input rail, joined on the right
    strap_x = a_x1 + rule("li.3") + rule("li.1") // 2
    out_grid = grids.li(st.GRID_STEP * 64, strap_x)
    cell.append(out_grid.route(mn=[[0, grids.TRACK_RAIL1], [0, grids.TRACK_RAIL3]]))
    drains = list(range(1, nf + 1, 2))
    sources = list(range(0, nf + 1, 2))
    first = x0 + drains[0] * pitch - rule("li.1") // 2
    for track in (grids.TRACK_RAIL1, grids.TRACK_RAIL3):
        yc = st.RAILS[0] if track == grids.TRACK_RAIL1 else st.RAILS[2]
        cell.rect(first, yc - 85, strap_x + 85, yc + 85, "li1")
    for i in drains:
        cell.append(li.route(mn=[[k0 + i, grids.TRACK_NFET], [k0 + i, grids.TRACK_RAIL1]]))
        cell.append(li.route(mn=[[k0 + i, grids.TRACK_RAIL3], [k0 + i, grids.TRACK_PFET]]))

    # SUPPLIES: sources strapped to the taps
    for i in sources:
        cell.append(li.route(mn=[[k0 + i, grids.TRACK_PTAP], [k0 + i, grids.TRACK_NFET]]))
        cell.append(li.route(mn=[[k0 + i, grids.TRACK_PFET], [k0 + i, grids.TRACK_NTAP]]))

    # PINS: met1 stripes with an mcon on the middle rail
    for name_, x in (("A", x0), ("Y", strap_x)):
        grid = grids.pins(st.GRID_STEP * 64, x)
        wire = grid.route(mn=[[0, grids.TRACK_RAIL1], [0, grids.TRACK_RAIL3]])
        cell.append(wire)
        cell.append(grid.via(mn=[0, grids.TRACK_RAIL2]))
        cell.pin(name_, "met1", *bbox_of_wire(wire))
    return cell


def bbox_of_wire(wire):
    x0, y0, x1, y1 = bbox_of(wire)
    return x0 - wire.hextension, y0 - wire.vextension, x1 + wire.hextension, y1 + wire.vextension

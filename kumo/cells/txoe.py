"""ku_txoe_N: the tri-state pad driver, PAD = OE ? A : Z."""

from kumo.cells.inverter import bbox_of_wire
from kumo.cells.slice import Slice, bbox_of
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule

# column 0 of each stage on the slice grid
COLUMNS = {"inv": 1, "nand": 4, "nor": 8, "out": 12}
FINGERS = {"inv": 1, "nand": 2, "nor": 2}
R1, R2, R3 = 0, 1, 2


def check(name, sizes):
    for gate, fingers in FINGERS.items():
        for side in "np":
            fet = sizes[f"{gate}_{side}"]
            if fet["nf"] != fingers:
                raise SizeError(f"{name}: {gate}_{side} has nf = {fet['nf']}, and the {gate} stage is drawn "
                                f"with {fingers} finger{'s' if fingers > 1 else ''}")
            if fet["l"] != rule("poly.1a"):
                raise SizeError(f"{name}: {gate}_{side} has l = {fet['l'] / 1000:g} um; the predriver is drawn "
                                f"at l = {rule('poly.1a') / 1000:g} um on the slice grid")
    for side, kind in (("n", "nfet_01v8"), ("p", "pfet_01v8_hvt")):
        for gate in (*FINGERS, "out"):
            if sizes[f"{gate}_{side}"]["kind"] != kind:
                raise SizeError(f"{name}: {gate}_{side} must be {kind}")


def build(name, sizes):
    check(name, sizes)
    out_n, out_p = sizes["out_n"], sizes["out_p"]
    pitch_n, pitch_p = finger_pitch(out_n["l"]), finger_pitch(out_p["l"])
    out_x = COLUMNS["out"] * st.GRID_STEP
    right = out_x + max(out_n["nf"] * pitch_n, out_p["nf"] * pitch_p) + 145 + 135
    cell = Slice(name, steps=st.row_steps(right), hvt=True)
    cell.frame()

    # PREDRIVER: enable inverter, NAND of A and OE, NOR of A and OEB
    fets = {}
    for gate in FINGERS:
        for side in "np":
            fet = sizes[f"{gate}_{side}"]
            fets[gate, side] = cell.fet(fet["kind"], fet["w"], fet["nf"], fet["l"], COLUMNS[gate],
                                        f"M{gate.upper()}{side.upper()}")
    fingers = {gate: [bbox_of(fets[gate, "n"].pins[f"G{j}"]) for j in range(FINGERS[gate])] for gate in FINGERS}
    for gate in FINGERS:
        for gx0, _, gx1, _ in fingers[gate]:
            cell.rect(gx0, st.NFET_ANCHOR, gx1, st.PFET_ANCHOR, "poly")
    step = st.GRID_STEP
    cell.gate_contact(fingers["inv"][0], R2, 1 * step)  # OE
    cell.gate_contact(fingers["nand"][0], R1, 4 * step)  # OE, next to VGND in the series stack
    cell.gate_contact(fingers["nand"][1], R3, 5 * step)  # A
    cell.gate_contact(fingers["nor"][0], R1, 8 * step)  # A, next to VPWR in the series stack
    cell.gate_contact(fingers["nor"][1], R3, 9 * step)  # OEB

    li = grids.li()
    for column in (1, 4, 8, 10):
        cell.append(li.route(mn=[[column, grids.TRACK_PTAP], [column, grids.TRACK_NFET]]))
    for column in (1, 5, 8):
        cell.append(li.route(mn=[[column, grids.TRACK_PFET], [column, grids.TRACK_NTAP]]))

    # WIRING: met1 up and down on the slice grid, met2 across
    m1, m2 = grids.m1(), grids.m2()
    N, P, P2 = grids.WIRE_N, grids.WIRE_P, grids.WIRE_P2
    W1, W2, W3 = grids.WIRE_RAIL1, grids.WIRE_RAIL2, grids.WIRE_RAIL3
    for column, track in ((2, N), (2, P), (6, N), (4, P), (6, P), (9, N), (10, P),
                          (1, W2), (4, W1), (5, W3), (8, W1), (9, W3), (12, W1), (12, W3)):
        cell.append(m1.via(mn=[column, track]))
    for column, low, high in ((2, N, P2), (4, W1, W2), (5, W2, W3), (6, N, P), (8, W1, W2), (9, W3, P2),
                              (10, N, P), (12, N, W1), (12, W3, P)):
        cell.append(m1.route(mn=[[column, low], [column, high]]))
    for column, track in ((1, W2), (4, W2), (5, W2), (7, W2), (8, W2), (2, P2), (9, P2),
                          (4, P), (6, P), (12, P), (9, N), (10, N), (12, N)):
        cell.append(m2.via(mn=[column, track]))
    for track, first, last in ((W2, 1, 4), (W2, 5, 8), (P2, 2, 9), (P, 4, 12), (N, 9, 12)):
        cell.append(m2.route(mn=[[first, track], [last, track]]))
    # The input stripes reach down to the nfet contact track. A router's via1 on a track next to a stripe's own
    # via1 on a rail comes closer than via.2 or leaves a notch below m1.2, and two tracks below are clear of both.
    for pin, column in (("OE", 1), ("A", 7)):
        wire = m1.route(mn=[[column, N], [column, W3]])
        cell.append(wire)
        cell.pin(pin, "met1", *bbox_of_wire(wire))

    # OUTPUT STAGE: split-gate fingers, NG on rail 1 and PG on rail 3
    mn = cell.fet(out_n["kind"], out_n["w"], out_n["nf"], out_n["l"], COLUMNS["out"], "MOUTN")
    mp = cell.fet(out_p["kind"], out_p["w"], out_p["nf"], out_p["l"], COLUMNS["out"], "MOUTP")
    n_fingers = [bbox_of(mn.pins[f"G{j}"]) for j in range(out_n["nf"])]
    p_fingers = [bbox_of(mp.pins[f"G{j}"]) for j in range(out_p["nf"])]
    for gx0, _, gx1, _ in n_fingers:
        cell.rect(gx0, st.NFET_ANCHOR, gx1, st.RAILS[R1], "poly")
    for gx0, _, gx1, _ in p_fingers:
        cell.rect(gx0, st.RAILS[R3], gx1, st.PFET_ANCHOR, "poly")
    cell.gate_rail(n_fingers, R1, out_x)
    cell.gate_rail(p_fingers, R3, out_x)

    drains = []
    for fet, size, pitch, sign in ((mn, out_n, pitch_n, -1), (mp, out_p, pitch_p, 1)):
        for i in range(size["nf"] + 1):
            column_x = out_x + i * pitch
            if i % 2 == 0:
                grid = grids.li(pitch, out_x)
                m = grids.grid_m(grid, column_x)
                tracks = ((grids.TRACK_PTAP, grids.TRACK_NFET) if sign < 0 else (grids.TRACK_PFET, grids.TRACK_NTAP))
                cell.append(grid.route(mn=[[m, tracks[0]], [m, tracks[1]]]))
                continue
            cell.drain_stripe(fet, i, column_x, st.RAILS[R2])
            drains.append(column_x)
    bar = (min(drains) - st.PIN_STRIPE // 2, st.RAILS[R2] - st.PIN_STRIPE // 2,
           max(drains) + st.PIN_STRIPE // 2, st.RAILS[R2] + st.PIN_STRIPE // 2)
    cell.rect(*bar, "met1")
    cell.pin("PAD", "met1", *bar)
    return cell

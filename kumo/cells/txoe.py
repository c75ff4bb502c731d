"""ku_txoe_N: the tri-state pad driver, PAD = OE ? A : Z."""

from kumo.cells import stage
from kumo.cells.slice import PAD_Y, Slice, bbox_of, pad_bar
from kumo.cells.stage import metal1, metal2, mcon, strap, via1
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule

KINDS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}
STAGES = ("inv", "nand", "nor", "out")
L_MAX = 250  # longest L that the driver is drawn for
OE_PIN = 1  # grid line of OE and of the enable inverter's column 0
R1, R2, R3 = 0, 1, 2
N, P, P2 = grids.WIRE_TRACKS[grids.WIRE_N], grids.WIRE_TRACKS[grids.WIRE_P], grids.WIRE_TRACKS[grids.WIRE_P2]
W1, W2, W3 = (grids.WIRE_TRACKS[track] for track in (grids.WIRE_RAIL1, grids.WIRE_RAIL2, grids.WIRE_RAIL3))


def check(name, sizes):
    for gate in STAGES:
        for side, kind in KINDS.items():
            key = f"{gate}_{side}"
            if sizes[key]["kind"] != kind:
                raise SizeError(f"{name}: {key} must be {kind}")
            if sizes[key]["l"] > L_MAX:
                raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um, above the "
                                f"{L_MAX / 1000:g} um that the driver is drawn for")


def two_input_rail(first, second):
    """Rail of each finger of a gate of two inputs. The series side's fingers run first, second, second, first,
    first, ..., so every middle node of the stack lies between a finger of each input."""
    return lambda j: first if j % 4 in (0, 3) else second


def build(name, sizes):
    check(name, sizes)
    step = st.GRID_STEP
    out_n, out_p = sizes["out_n"], sizes["out_p"]

    # STAGES, left to right, with the pins OE and A on grid lines beside them
    inv = stage.plan(sizes["inv_n"], sizes["inv_p"], OE_PIN * step)
    nand = stage.plan(sizes["nand_n"], sizes["nand_p"], stage.grid_up(inv.last + stage.STAGE_GAP), per_device=2)
    a_x = stage.grid_up(nand.last + stage.PIN_CLEAR)
    nor_x = stage.grid_up(max(a_x + step, nand.last + stage.STAGE_GAP))
    nor = stage.plan(sizes["nor_n"], sizes["nor_p"], nor_x, per_device=2)
    out_x = stage.grid_up(nor.last + stage.STAGE_GAP)
    pitch_n, pitch_p = finger_pitch(out_n["l"]), finger_pitch(out_p["l"])
    drains = sorted({out_x + i * pitch for size, pitch in ((out_n, pitch_n), (out_p, pitch_p))
                     for i in range(1, size["nf"] + 1, 2)})
    bar = pad_bar(drains)
    right = max(out_x + max(out_n["nf"] * pitch_n, out_p["nf"] * pitch_p) + stage.EDGE_CLEAR,
                bar[2] + rule("m1.2") // 2)
    cell = Slice(name, steps=st.row_steps(right), hvt=True)
    cell.frame()

    # ENABLE INVERTER: OE on rail 2, OEB on the odd columns up to met2
    stage.place(cell, inv, "MINV")
    stage.gates(cell, inv, lambda j: R2, {R2: inv.x0})
    for c in range(inv.slots + 1):
        x = inv.x(c)
        if c % 2 == 0:
            for side in stage.SIDES:
                if inv.has(side, c):
                    strap(cell, side, x)
            continue
        for side, y in (("n", N), ("p", P)):
            if inv.has(side, c):
                mcon(cell, x, y)
        metal1(cell, x, N if inv.has("n", c) else P, P2)
        via1(cell, x, P2)

    # NAND OF A AND OE: OE on rail 1, A on rail 3; PG where the series nfets end and on the even pfet columns
    stage.place(cell, nand, "MNAND")
    stage.gates(cell, nand, two_input_rail(R1, R3), {R1: nand.x0, R3: nand.x(1)})
    for c in range(nand.slots + 1):
        x = nand.x(c)
        on_n, on_p = nand.has("n", c), nand.has("p", c)
        if on_n and c % 4 == 0:
            strap(cell, "n", x)
        if on_n and c % 2 and nand.fingers["n"] > 2:  # middle nodes of the stack, joined on met2
            mcon(cell, x, N)
            via1(cell, x, N)
        if on_p and c % 2:
            strap(cell, "p", x)
        if on_n and c % 4 == 2:
            mcon(cell, x, N)
            metal1(cell, x, N, P)
        if on_p and c % 2 == 0:
            mcon(cell, x, P)
        if (on_n and c % 4 == 2) or (on_p and c % 2 == 0):
            via1(cell, x, P)
    for x, rail, wire in ((nand.x0, W1, (W1, W2)), (nand.x(1), W3, (W2, W3))):  # OE, A
        mcon(cell, x, rail)
        metal1(cell, x, *wire)
        via1(cell, x, W2)

    # NOR OF A AND OEB: A on rail 1, OEB on rail 3; NG on the odd nfet columns and where the series pfets end.
    # Series pfets of more than one finger each join their middle nodes on met2 along P2, right of OEB's end, so A
    # and OEB then take each other's pickup column.
    stage.place(cell, nor, "MNOR")
    stacked = nor.fingers["p"] > 2
    a_pick, oeb_pick = (nor.x(1), nor.x0) if stacked else (nor.x0, nor.x(1))
    stage.gates(cell, nor, two_input_rail(R1, R3), {R1: a_pick, R3: oeb_pick})
    for c in range(nor.slots + 1):
        x = nor.x(c)
        on_n, on_p = nor.has("n", c), nor.has("p", c)
        if on_n and c % 2 == 0:
            strap(cell, "n", x)
        if on_p and c % 4 == 0:
            strap(cell, "p", x)
        if on_n and c % 2:
            mcon(cell, x, N)
        if on_p and c % 4 == 2:
            mcon(cell, x, P)
            metal1(cell, x, N, P)
        if (on_n and c % 2) or (on_p and c % 4 == 2):
            via1(cell, x, N)
        if on_p and c % 2 and stacked:
            mcon(cell, x, P)
            metal1(cell, x, P, P2)
            via1(cell, x, P2)
    mcon(cell, a_pick, W1)
    metal1(cell, a_pick, W1, W2)
    via1(cell, a_pick, W2)
    mcon(cell, oeb_pick, W3)
    metal1(cell, oeb_pick, W3, P2)
    via1(cell, oeb_pick, P2)

    # MET2 ACROSS: OE and A on rail 2, OEB above the pfets, PG on the pfet contacts, NG on the nfet contacts
    metal2(cell, W2, inv.x0, nand.x0)
    metal2(cell, W2, nand.x(1), a_pick)
    metal2(cell, P2, inv.x(1), oeb_pick)
    metal2(cell, P, nand.x0, out_x)
    metal2(cell, N, nor.x(1), out_x)
    if nand.fingers["n"] > 2:
        metal2(cell, N, nand.x(1), nand.x(nand.fingers["n"] - 1))
    if stacked:
        metal2(cell, P2, nor.x(1), nor.x(nor.fingers["p"] - 1))

    # PINS: the input stripes reach down to the nfet contact track. A router's via1 on a track next to a stripe's
    # own via1 on rail 2 comes closer than via.2 or leaves a notch below m1.2, and two tracks below are clear of both.
    for pin, x in (("OE", inv.x0), ("A", a_x)):
        metal1(cell, x, N, W3)
        via1(cell, x, W2)
        cell.pin(pin, "met1", x - stage.HALF_M1, N - stage.M1_END, x + stage.HALF_M1, W3 + stage.M1_END)
    mcon(cell, inv.x0, W2)

    # OUTPUT STAGE: split-gate fingers, NG on rail 1 and PG on rail 3
    via1(cell, out_x, N)
    metal1(cell, out_x, N, W1)
    mcon(cell, out_x, W1)
    via1(cell, out_x, P)
    metal1(cell, out_x, W3, P)
    mcon(cell, out_x, W3)
    column = out_x // step
    mn = cell.fet(out_n["kind"], out_n["w"], out_n["nf"], out_n["l"], column, "MOUTN")
    mp = cell.fet(out_p["kind"], out_p["w"], out_p["nf"], out_p["l"], column, "MOUTP")
    n_fingers = [bbox_of(mn.pins[f"G{j}"]) for j in range(out_n["nf"])]
    p_fingers = [bbox_of(mp.pins[f"G{j}"]) for j in range(out_p["nf"])]
    for gx0, _, gx1, _ in n_fingers:
        cell.rect(gx0, st.NFET_ANCHOR, gx1, st.RAILS[R1], "poly")
    for gx0, _, gx1, _ in p_fingers:
        cell.rect(gx0, st.RAILS[R3], gx1, st.PFET_ANCHOR, "poly")
    cell.gate_rail(n_fingers, R1, out_x)
    cell.gate_rail(p_fingers, R3, out_x)

    # PAD: the drain stripes end on a bar along the via1 track, which holds a via1 on every grid line it crosses
    for fet, size, pitch, side in ((mn, out_n, pitch_n, "n"), (mp, out_p, pitch_p, "p")):
        for i in range(size["nf"] + 1):
            column_x = out_x + i * pitch
            if i % 2 == 0:
                strap(cell, side, column_x)
            else:
                cell.drain_stripe(fet, i, column_x, PAD_Y)
    cell.rect(*bar, "met1")
    cell.pin("PAD", "met1", *bar)
    return cell

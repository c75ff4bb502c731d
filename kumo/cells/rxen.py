"""ku_rxen_N: the receiver with enable, Y = PAD & EN."""

from kumo.cells import stage
from kumo.cells.slice import Slice
from kumo.cells.stage import metal1, metal2, mcon, strap, via1
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st

KINDS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}
STAGES = ("pad", "en", "out")
L_MAX = 250  # longest L that the receiver is drawn for
PAD_PIN = 1  # grid line of PAD and of the PAD stage's column 0
R2 = 1
N, P = grids.WIRE_TRACKS[grids.WIRE_N], grids.WIRE_TRACKS[grids.WIRE_P]
W1, W2, W3 = (grids.WIRE_TRACKS[track] for track in (grids.WIRE_RAIL1, grids.WIRE_RAIL2, grids.WIRE_RAIL3))


def check(name, sizes):
    for gate in STAGES:
        for side, kind in KINDS.items():
            key = f"{gate}_{side}"
            if sizes[key]["kind"] != kind:
                raise SizeError(f"{name}: {key} must be {kind}")
            if sizes[key]["l"] > L_MAX:
                raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um, above the "
                                f"{L_MAX / 1000:g} um that the receiver is drawn for")


def build(name, sizes):
    check(name, sizes)
    step = st.GRID_STEP

    # STAGES, left to right: PAD and EN on the column 0 of their stages, Y on a grid line before the output stage
    pad = stage.plan(sizes["pad_n"], sizes["pad_p"], PAD_PIN * step)
    en = stage.plan(sizes["en_n"], sizes["en_p"], stage.grid_up(pad.last + stage.STAGE_GAP))
    y_x = stage.grid_up(en.last + stage.PIN_CLEAR)
    out = stage.plan(sizes["out_n"], sizes["out_p"], stage.grid_up(max(y_x + step, en.last + stage.STAGE_GAP)))
    cell = Slice(name, steps=st.row_steps(out.last + stage.EDGE_CLEAR), hvt=True)
    cell.frame()

    # NAND, PAD INPUT: M on the even nfet columns, X on the odd columns of both
    stage.place(cell, pad, "MPAD")
    stage.gates(cell, pad, lambda j: R2, {R2: pad.x0})
    for c in range(pad.slots + 1):
        x = pad.x(c)
        on_n, on_p = pad.has("n", c), pad.has("p", c)
        if c % 2 == 0:
            if on_n:
                mcon(cell, x, N)
                via1(cell, x, N)
            if on_p:
                strap(cell, "p", x)
            continue
        if on_n:
            mcon(cell, x, N)
            metal1(cell, x, N, P)
        if on_p:
            mcon(cell, x, P)
        via1(cell, x, P)

    # NAND, EN INPUT: M on the odd nfet columns, X on the odd pfet columns
    stage.place(cell, en, "MEN")
    stage.gates(cell, en, lambda j: R2, {R2: en.x0})
    for c in range(en.slots + 1):
        x = en.x(c)
        for side, y in (("n", N), ("p", P)):
            if not en.has(side, c):
                continue
            if c % 2 == 0:
                strap(cell, side, x)
            else:
                mcon(cell, x, y)
                via1(cell, x, y)

    # OUTPUT INVERTER: X down from met2 to rail 2 at column 0, Y on the odd columns down to met2
    stage.place(cell, out, "MOUT")
    stage.gates(cell, out, lambda j: R2, {R2: out.x0})
    via1(cell, out.x0, P)
    metal1(cell, out.x0, W2, P)
    mcon(cell, out.x0, W2)
    for c in range(out.slots + 1):
        x = out.x(c)
        on_n, on_p = out.has("n", c), out.has("p", c)
        if c % 2 == 0:
            for side in stage.SIDES:
                if out.has(side, c):
                    strap(cell, side, x)
            continue
        if on_n:
            mcon(cell, x, N)
        if on_p:
            mcon(cell, x, P)
            metal1(cell, x, N, P)
        via1(cell, x, N)

    # MET2 ACROSS: M and Y along the nfet contacts, X along the pfet contacts
    middle = [pad.x(c) for c in range(0, pad.fingers["n"] + 1, 2)] + \
        [en.x(c) for c in range(1, en.fingers["n"] + 1, 2)]
    metal2(cell, N, min(middle), max(middle))
    metal2(cell, P, pad.x(1), out.x0)
    metal2(cell, N, y_x, out.x(out.slots - (1 - out.slots % 2)))

    # PINS: PAD and EN are stripes across the rails with an mcon on rail 2, Y reaches down to its met2
    for pin, x in (("PAD", pad.x0), ("EN", en.x0)):
        metal1(cell, x, W1, W3)
        mcon(cell, x, W2)
        cell.pin(pin, "met1", x - stage.HALF_M1, W1 - stage.M1_END, x + stage.HALF_M1, W3 + stage.M1_END)
    metal1(cell, y_x, N, W3)
    via1(cell, y_x, N)
    cell.pin("Y", "met1", y_x - stage.HALF_M1, N - stage.M1_END, y_x + stage.HALF_M1, W3 + stage.M1_END)
    return cell

"""ku_inv_4, the inverter of the enable paths, and ku_tiehl, the tie cell."""

from kumo.cells import stage
from kumo.cells.slice import Slice, bbox_of
from kumo.cells.stage import metal1, metal2, mcon, strap, via1
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule

KINDS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8_hvt"}
INVERTER_L_MAX = 250  # longest L that the inverter is drawn for
TIE_L = 150  # the tie cell's drains sit on grid lines only at this L
A_PIN = 1  # grid line of A and of the stage's column 0
R1, R2, R3 = 0, 1, 2
N, P = grids.WIRE_TRACKS[grids.WIRE_N], grids.WIRE_TRACKS[grids.WIRE_P]
W1, W2, W3 = (grids.WIRE_TRACKS[track] for track in (grids.WIRE_RAIL1, grids.WIRE_RAIL2, grids.WIRE_RAIL3))
# a pin's via1 landing and its met2 end, and half of m1.2 and m2.2 to the slice's edge
RIGHT_CLEAR = max(stage.VIA_HALF + rule("m1.2") // 2, stage.M2_END + rule("m2.2") // 2)


def _kinds(name, sizes):
    for key, kind in KINDS.items():
        if sizes[key]["kind"] != kind:
            raise SizeError(f"{name}: {key} must be {kind}")


def check_inverter(name, sizes):
    _kinds(name, sizes)
    for key in KINDS:
        if sizes[key]["l"] > INVERTER_L_MAX:
            raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um, above the "
                            f"{INVERTER_L_MAX / 1000:g} um that the inverter is drawn for")


def check_tie(name, sizes):
    _kinds(name, sizes)
    for key in KINDS:
        if sizes[key]["l"] != TIE_L:
            raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um; the tie cell is drawn at "
                            f"l = {TIE_L / 1000:g} um only")
        if sizes[key]["nf"] != 1:
            raise SizeError(f"{name}: {key} has nf = {sizes[key]['nf']}; the tie cell is drawn with one finger")


def build_inverter(name, sizes):
    check_inverter(name, sizes)
    step = st.GRID_STEP

    # STAGE: A on its column 0, Y on the next grid line past the pin clearance
    inverter = stage.plan(sizes["nfet"], sizes["pfet"], A_PIN * step)
    y_x = stage.grid_up(inverter.last + stage.PIN_CLEAR)
    cell = Slice(name, steps=st.row_steps(y_x + RIGHT_CLEAR), hvt=True)
    cell.frame()
    stage.place(cell, inverter, "M")
    stage.gates(cell, inverter, lambda j: R2, {R2: inverter.x0})

    # SOURCES ON THE EVEN COLUMNS, Y ON THE ODD ONES: up to met1, joined on met2 along the nfet contacts
    for c in range(inverter.slots + 1):
        x = inverter.x(c)
        if c % 2 == 0:
            for side in stage.SIDES:
                if inverter.has(side, c):
                    strap(cell, side, x)
            continue
        if inverter.has("n", c):
            mcon(cell, x, N)
        if inverter.has("p", c):
            mcon(cell, x, P)
            metal1(cell, x, N, P)
        via1(cell, x, N)
    metal2(cell, N, inverter.x(1), y_x)

    # PINS: A across the rails with an mcon on rail 2, Y from its met2 up to rail 3
    metal1(cell, inverter.x0, W1, W3)
    mcon(cell, inverter.x0, W2)
    cell.pin("A", "met1", inverter.x0 - stage.HALF_M1, W1 - stage.M1_END, inverter.x0 + stage.HALF_M1,
             W3 + stage.M1_END)
    metal1(cell, y_x, N, W3)
    via1(cell, y_x, N)
    cell.pin("Y", "met1", y_x - stage.HALF_M1, N - stage.M1_END, y_x + stage.HALF_M1, W3 + stage.M1_END)
    return cell


def build_tie(name, sizes):
    """The nfet pulls LO down with its gate on HI, and the pfet pulls HI up with its gate on LO, so each
    output is driven through a channel and each gate hangs on the node that the other device holds. The pfet
    stands one grid line right of the nfet, so that LO rises at the nfet's drain and HI falls at the pfet's
    on grid lines of their own."""
    check_tie(name, sizes)
    step = st.GRID_STEP
    pitch = finger_pitch(TIE_L)
    x_n, x_p = A_PIN * step, (A_PIN + 1) * step
    lo_x, hi_x = x_n + pitch, x_p + pitch
    cell = Slice(name, steps=st.row_steps(hi_x + stage.EDGE_CLEAR), hvt=True)
    cell.frame()
    nfet = cell.fet(KINDS["nfet"], sizes["nfet"]["w"], 1, TIE_L, A_PIN, "MN")
    pfet = cell.fet(KINDS["pfet"], sizes["pfet"]["w"], 1, TIE_L, A_PIN + 1, "MP")

    # SOURCES STRAPPED TO THEIR TAPS
    strap(cell, "n", x_n)
    strap(cell, "p", x_p)

    # GATES: split poly, the nfet's on rail 1 out to HI, the pfet's on rail 3 back to LO
    gate_n, gate_p = bbox_of(nfet.pins["G0"]), bbox_of(pfet.pins["G0"])
    cell.rect(gate_n[0], st.NFET_ANCHOR, gate_n[2], st.RAILS[R1], "poly")
    cell.rect(gate_p[0], st.RAILS[R3], gate_p[2], st.PFET_ANCHOR, "poly")
    cell.gate_rail([gate_n], R1, gate_n[0])
    cell.rect(gate_n[2], st.RAILS[R1] - stage.HALF_LI, hi_x + stage.HALF_LI, st.RAILS[R1] + stage.HALF_LI, "li1")
    cell.gate_rail([gate_p], R3, lo_x)

    # OUTPUTS: each drain up or down in met1 to the other device's gate rail
    cell.drain_stripe(nfet, 1, lo_x, W3)
    mcon(cell, lo_x, W3)
    cell.drain_stripe(pfet, 1, hi_x, W1)
    mcon(cell, hi_x, W1)
    cell.pin("LO", "met1", lo_x - stage.HALF_M1, N - stage.M1_END, lo_x + stage.HALF_M1, W3 + stage.M1_END)
    cell.pin("HI", "met1", hi_x - stage.HALF_M1, W1 - stage.M1_END, hi_x + stage.HALF_M1, P + stage.M1_END)
    return cell

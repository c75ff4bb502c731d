"""A stage of shared fingers: an nfet and a pfet whose gate fingers run straight through the route band."""

from dataclasses import dataclass

from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule
from kumo.tech.templates import GATE_TO_COLUMN, VIA_MCON, VIA_VIA1

SIDES = ("n", "p")
DIFF_EDGE = rule("li.1") // 2 + rule("licon.5c")  # diffusion past the centre of an end column
STAGE_GAP = 2 * DIFF_EDGE + rule("difftap.3")  # end column to the next stage's column 0
VIA_HALF = rule("via.1a") // 2 + rule("via.4a")  # met1 of a via1 across its narrow side
PIN_CLEAR = 2 * VIA_HALF + rule("m1.2")  # a column's met1 to an access via of a pin on a later grid line
EDGE_CLEAR = DIFF_EDGE + -(-rule("difftap.3") // 2)  # last column to the slice's edge

# WIRING WIDTHS: those of the grids in kumo.tech.grids
HALF_LI = rule("li.1") // 2
HALF_M1 = st.PIN_STRIPE // 2
M1_END = rule("m1.5") + rule("ct.1") // 2
HALF_M2 = grids.MET2_WIDTH // 2
M2_END = rule("m2.4") + rule("via.1a") // 2


@dataclass(frozen=True)
class Stage:
    x0: int  # column 0, on a grid line
    pitch: int
    fingers: dict  # side: fingers drawn
    sizes: dict  # side: the fet of sizes.toml

    @property
    def slots(self):
        return max(self.fingers.values())

    @property
    def last(self):
        return self.x(self.slots)

    def x(self, column):
        return self.x0 + column * self.pitch

    def has(self, side, column):
        return column <= self.fingers[side]


def plan(n, p, x0, per_device=1):
    """The stage of the fets n and p with column 0 at x0. A gate of two inputs has two devices of nf fingers on
    each side (per_device = 2). Both sides take the finger pitch of the longer L."""
    return Stage(x0, finger_pitch(max(n["l"], p["l"])), {"n": per_device * n["nf"], "p": per_device * p["nf"]},
                 {"n": n, "p": p})


def grid_up(x):
    return -(-x // st.GRID_STEP) * st.GRID_STEP


def place(cell, stage, label):
    for side in SIDES:
        size = stage.sizes[side]
        cell.fet(size["kind"], size["w"], stage.fingers[side], size["l"], stage.x0 // st.GRID_STEP,
                 f"{label}{side.upper()}", pitch=stage.pitch)


def gates(cell, stage, rail_of, pickups):
    """The poly of each finger through the route band, one gate pad on each run of neighbouring fingers on one
    rail (rail_of(finger)), and li1 along each rail to its pickup x (pickups[rail])."""
    ln, lp = stage.sizes["n"]["l"], stage.sizes["p"]["l"]
    runs = []
    for j in range(stage.slots):
        gx0 = stage.x(j) + GATE_TO_COLUMN
        rail = rail_of(j)
        on_n, on_p = j < stage.fingers["n"], j < stage.fingers["p"]
        if on_n and on_p:
            # A finger narrows to the shorter device's L outside the route band, past poly.8 from its diffusion.
            width = max(ln, lp)
            y0 = st.NFET_ANCHOR if ln == width else st.NFET_ANCHOR + rule("poly.8")
            y1 = st.PFET_ANCHOR if lp == width else st.PFET_ANCHOR - rule("poly.8")
        elif on_n:
            width, y0, y1 = ln, st.NFET_ANCHOR, st.RAILS[rail]
        else:
            width, y0, y1 = lp, st.RAILS[rail], st.PFET_ANCHOR
        cell.rect(gx0, y0, gx0 + width, y1, "poly")
        finger = (gx0, y0, gx0 + width, y1)
        if runs and runs[-1][0] == rail:
            runs[-1][1].append(finger)
        else:
            runs.append((rail, [finger]))
    for rail, fingers in runs:
        cell.gate_contact(fingers, rail, pickups[rail])


# WIRING AT ANY X
def strap(cell, side, x):
    """li1 from a source column to its tap strip."""
    if side == "n":
        cell.rect(x - HALF_LI, st.TAP_CENTRE - HALF_LI, x + HALF_LI, st.NFET_ANCHOR + HALF_LI, "li1")
    else:
        cell.rect(x - HALF_LI, st.PFET_ANCHOR - HALF_LI, x + HALF_LI, st.HEIGHT - st.TAP_CENTRE + HALF_LI, "li1")


def metal1(cell, x, y0, y1):
    cell.rect(x - HALF_M1, y0 - M1_END, x + HALF_M1, y1 + M1_END, "met1")


def metal2(cell, y, x0, x1):
    cell.rect(x0 - M2_END, y - HALF_M2, x1 + M2_END, y + HALF_M2, "met2")


def mcon(cell, x, y):
    cell.via(VIA_MCON, x, y)


def via1(cell, x, y):
    cell.via(VIA_VIA1, x, y)

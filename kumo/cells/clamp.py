"""ku_clamp_gg: the secondary clamp, a grounded-gate nfet and a pfet with its gate on VPWR."""

from kumo.cells.slice import PAD_Y, Slice, bbox_of, pad_bar
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule
from kumo.tech.templates import DIFF_PAST_LICON

COLUMN = 1  # grid line of column 0 of both devices
KINDS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8_hvt"}
L_MAX = 2000  # longest L that the generator draws
R1, R3 = 0, 2


def check(name, sizes):
    for key, kind in KINDS.items():
        fet = sizes[key]
        if fet["kind"] != kind:
            raise SizeError(f"{name}: {key} is {fet['kind']}, and the clamp's {key} must be {kind}")
        if fet["l"] > L_MAX:
            raise SizeError(f"{name}: l = {fet['l'] / 1000:g} um of {key} is above the {L_MAX / 1000:g} um "
                            f"that the clamp's generator draws")


def build(name, sizes):
    check(name, sizes)
    step = st.GRID_STEP
    x0 = COLUMN * step
    pitch = {key: finger_pitch(sizes[key]["l"]) for key in KINDS}

    # PAD BAR AND WIDTH
    drains = sorted({x0 + i * pitch[key] for key in KINDS for i in range(1, sizes[key]["nf"] + 1, 2)})
    bar = pad_bar(drains)

    diff_edge = rule("li.1") // 2 + DIFF_PAST_LICON + -(-rule("difftap.3") // 2)
    right = max(x0 + max(sizes[key]["nf"] * pitch[key] for key in KINDS) + diff_edge,
                bar[2] + rule("m1.2") // 2)
    cell = Slice(name, steps=st.row_steps(right), hvt=True)
    cell.frame()

    # DEVICES
    fets = {}
    for key in KINDS:
        fet = sizes[key]
        fets[key] = cell.fet(fet["kind"], fet["w"], fet["nf"], fet["l"], COLUMN, f"M{key[0].upper()}")
    fingers = {key: [bbox_of(fets[key].pins[f"G{j}"]) for j in range(sizes[key]["nf"])] for key in KINDS}

    # GATES: each device's gate rail joined to its source column 0 in li1
    route_y0, route_y1 = st.BANDS["route"]
    half_li = rule("li.1") // 2
    for gx0, _, gx1, _ in fingers["nfet"]:
        cell.rect(gx0, st.NFET_ANCHOR, gx1, st.RAILS[R1], "poly")
    for gx0, _, gx1, _ in fingers["pfet"]:
        cell.rect(gx0, st.RAILS[R3], gx1, st.PFET_ANCHOR, "poly")
    cell.gate_rail(fingers["nfet"], R1, x0)
    cell.gate_rail(fingers["pfet"], R3, x0)
    cell.rect(x0 - half_li, route_y0, x0 + half_li, st.RAILS[R1], "li1")
    cell.rect(x0 - half_li, st.RAILS[R3], x0 + half_li, route_y1, "li1")

    # SOURCES: even columns strapped to the taps
    for key, tracks in (("nfet", (grids.TRACK_PTAP, grids.TRACK_NFET)),
                        ("pfet", (grids.TRACK_PFET, grids.TRACK_NTAP))):
        grid = grids.li(pitch[key], x0)
        for i in range(0, sizes[key]["nf"] + 1, 2):
            m = grids.grid_m(grid, x0 + i * pitch[key])
            cell.append(grid.route(mn=[[m, tracks[0]], [m, tracks[1]]]))

    # DRAINS: mcons up to met1 stripes that end on the PAD bar
    for key in KINDS:
        for i in range(1, sizes[key]["nf"] + 1, 2):
            cell.drain_stripe(fets[key], i, x0 + i * pitch[key], PAD_Y)
    cell.rect(*bar, "met1")
    cell.pin("PAD", "met1", *bar)
    return cell

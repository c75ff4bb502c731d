"""The slice template in numbers (nm): one height, fixed bands, the slice grid."""

from kumo.tech.numbers import (
    DIFF_IMPLANT_OVERHANG, GAP_NFET_PFET, GAP_PFET_NTAP, GAP_PTAP_NFET, LI_PAST_DIFF,
    NWELL_ENCLOSURE, TAP_IMPLANT_OVERHANG, finger_pitch,
)
from kumo.tech.rules import rule

TRACK = 340  # met1 track pitch
GRID_STEP = finger_pitch(rule("poly.1a"))  # slice grid
SITE_STEPS = 2  # one site holds the n-well width of nwell.1, so every gap that a placer leaves can be filled
SITE_WIDTH = SITE_STEPS * GRID_STEP
TRACKS = 17
HEIGHT = TRACKS * TRACK

# TAP BANDS, from the edge they sit on
TAP_EDGE_OFFSET = rule("difftap.10")  # tap diffusion from the slice edge, keeps difftap.10 inside a lone slice
TAP_SIDE_INSET = rule("difftap.10")  # the same from the left and right edges
TAP_HEIGHT = 290
TAP_CENTRE = TAP_EDGE_OFFSET + TAP_HEIGHT // 2
TAP_IMPLANT = TAP_EDGE_OFFSET + TAP_HEIGHT + TAP_IMPLANT_OVERHANG  # implant band from the edge
STRAP = 480  # met1 and met2 supply straps from the edge

# FET BANDS, bottom up
NFET_IMPLANT_Y0 = TAP_IMPLANT + GAP_PTAP_NFET
NFET_DIFF_Y0 = NFET_IMPLANT_Y0 + DIFF_IMPLANT_OVERHANG
NFET_W_MAX = 1060
NFET_ANCHOR = NFET_DIFF_Y0 + NFET_W_MAX  # every nfet's diffusion ends here, towards the route band
PFET_ANCHOR = NFET_ANCHOR + 2 * DIFF_IMPLANT_OVERHANG + GAP_NFET_PFET  # every pfet's diffusion starts here
PFET_W_MAX = HEIGHT - TAP_IMPLANT - GAP_PFET_NTAP - DIFF_IMPLANT_OVERHANG - PFET_ANCHOR

# ROUTE BAND: three li1 rails between the li1 ends of the fets
RAIL_WIDTH = rule("li.1")
RAIL_PITCH = rule("li.1") + rule("li.3")
RAILS = tuple(NFET_ANCHOR + LI_PAST_DIFF + rule("li.3") + RAIL_WIDTH // 2 + i * RAIL_PITCH for i in range(3))

BANDS = {
    "psdm_ptap": (0, TAP_IMPLANT),
    "ptap": (TAP_EDGE_OFFSET, TAP_EDGE_OFFSET + TAP_HEIGHT),
    "nsdm_nfet": (NFET_IMPLANT_Y0, NFET_ANCHOR + DIFF_IMPLANT_OVERHANG),
    "nfet": (NFET_DIFF_Y0, NFET_ANCHOR),
    "route": (NFET_ANCHOR + LI_PAST_DIFF, PFET_ANCHOR - LI_PAST_DIFF),
    "pfet": (PFET_ANCHOR, PFET_ANCHOR + PFET_W_MAX),
    "psdm_pfet": (PFET_ANCHOR - DIFF_IMPLANT_OVERHANG, PFET_ANCHOR + PFET_W_MAX + DIFF_IMPLANT_OVERHANG),
    "hvtp": (PFET_ANCHOR - DIFF_IMPLANT_OVERHANG - NWELL_ENCLOSURE, PFET_ANCHOR + PFET_W_MAX + rule("hvtp.3")),
    "nwell": (PFET_ANCHOR - DIFF_IMPLANT_OVERHANG - NWELL_ENCLOSURE, HEIGHT),
    "nsdm_ntap": (HEIGHT - TAP_IMPLANT, HEIGHT),
    "ntap": (HEIGHT - TAP_EDGE_OFFSET - TAP_HEIGHT, HEIGHT - TAP_EDGE_OFFSET),
    "VGND": (0, STRAP),
    "VPWR": (HEIGHT - STRAP, HEIGHT),
}

# largest w per finger that fits the bands, by device kind
W_MAX = {"nfet_01v8": NFET_W_MAX, "pfet_01v8": PFET_W_MAX, "pfet_01v8_hvt": PFET_W_MAX}

PIN_LAYER = "met1"
PIN_STRIPE = 230  # met1 stripe width over an mcon: ct.1 plus m1.4 on both sides

# ROUTING TRACKS, where a router's vias land on the pins
VERTICAL_TRACK_PITCH = GRID_STEP  # on the slice grid lines, from x = 0
HORIZONTAL_TRACK_PITCH = TRACK
HORIZONTAL_TRACK_OFFSET = TRACK // 2  # from y = 0


def row_steps(width):
    """Grid steps of a row slice that holds width (nm): whole sites, at least one."""
    sites = max(1, -(-int(width) // SITE_WIDTH))
    return sites * SITE_STEPS

"""laygo2 grids of kumo: the slice placement grid and the routing grids with their vias."""

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from kumo.tech import slice as st
from kumo.tech.rules import rule
from kumo.tech.templates import VIA_MCON, VIA_TAP, VIA_VIA1

# rows of the placement grid
ROW_PTAP, ROW_NFET, ROW_PFET, ROW_NTAP = 0, 1, 2, 3
# tracks of the li1 routing grid, bottom up
TRACK_PTAP, TRACK_NFET, TRACK_RAIL1, TRACK_RAIL2, TRACK_RAIL3, TRACK_PFET, TRACK_NTAP = range(7)


def placement():
    """The slice grid: x on the site width, y on the band anchors."""
    rows = [st.BANDS["ptap"][0], st.NFET_ANCHOR, st.PFET_ANCHOR, st.BANDS["ntap"][0]]
    return PlacementGrid(
        name="slice",
        vgrid=OneDimGrid(name="slice_x", scope=[0, st.GRID_STEP], elements=[0]),
        hgrid=OneDimGrid(name="slice_y", scope=[0, st.HEIGHT], elements=rows),
    )


def _routing(name, x_pitch, x_origin, y_tracks, widths, vlayer, hlayer, via, vext, hext):
    n = len(y_tracks)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, x_pitch], elements=[x_origin % x_pitch]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, st.HEIGHT], elements=list(y_tracks)),
        vwidth=CM([widths[0]]), hwidth=CM(list(widths[1])),
        vextension=CM([vext]), hextension=CM([hext] * n),
        vextension0=CM([vext]), hextension0=CM([hext] * n),
        vlayer=CM([[vlayer, "drawing"]], dtype=object), hlayer=CM([[hlayer, "drawing"]] * n, dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object), pin_hlayer=CM([[hlayer, "pin"]] * n, dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None] * n, dtype=object),
        viamap=CMA(elements=[[via] * n], dtype=object),
        primary_grid="vertical",
    )


def li_tracks():
    return [
        st.TAP_CENTRE, st.NFET_ANCHOR, *st.RAILS, st.PFET_ANCHOR, st.HEIGHT - st.TAP_CENTRE,
    ]


def li(pitch=st.GRID_STEP, origin=0):
    """li1 straps on the device columns (x pitch of the fet) and li1 rails across the route band."""
    width = rule("li.1")
    return _routing("li", pitch, origin, li_tracks(), (width, [width] * 7), "li1", "li1", VIA_MCON,
                    width // 2, width // 2)


def pins(pitch=st.GRID_STEP, origin=0):
    """met1 pin stripes on the slice grid, with mcon down to the li1 rails."""
    return _routing("pins", pitch, origin, li_tracks(), (st.PIN_STRIPE, [rule("li.1")] * 7), "met1", "li1",
                    VIA_MCON, rule("m1.5") + rule("ct.1") // 2, rule("li.1") // 2)


def taps():
    """Contacts from the tap strips to the met1 and met2 straps, at the tap licons."""
    y = [st.TAP_CENTRE, st.HEIGHT - st.TAP_CENTRE]
    return _routing("taps", st.GRID_STEP, st.GRID_STEP // 2, y, (st.STRAP, [st.STRAP] * 2), "met1", "met2",
                    VIA_TAP, 0, 0)


def grid_m(grid, x):
    """The index of the vertical track at x, which must lie on the grid."""
    m = int(grid.phy2abs[np.array([x, 0])][0])
    if int(grid.abs2phy[np.array([m, 0])][0]) != x:
        raise ValueError(f"x = {x} nm is not on a vertical track of grid {grid.name}")
    return m


# TRACKS OF THE TWO-LAYER WIRING: met1 up and down on the slice grid, met2 across
N_CONTACT = st.NFET_ANCHOR - 300  # mcon on an nfet column, inside the li1 of any legal w
P_CONTACT = st.PFET_ANCHOR + 300  # mcon on a pfet column
WIRE_TRACKS = (N_CONTACT, *st.RAILS, P_CONTACT, P_CONTACT + 520)
WIRE_N, WIRE_RAIL1, WIRE_RAIL2, WIRE_RAIL3, WIRE_P, WIRE_P2 = range(6)
MET2_WIDTH = 200


def m1(pitch=st.GRID_STEP, origin=0):
    """met1 verticals on the slice grid, with mcon down to li1 on the wiring tracks."""
    n = len(WIRE_TRACKS)
    return _routing("m1", pitch, origin, WIRE_TRACKS, (st.PIN_STRIPE, [rule("li.1")] * n), "met1", "li1",
                    VIA_MCON, rule("m1.5") + rule("ct.1") // 2, rule("li.1") // 2)


def m2(pitch=st.GRID_STEP, origin=0):
    """met2 across the slice on the wiring tracks, with via1 up from the met1 verticals."""
    n = len(WIRE_TRACKS)
    return _routing("m2", pitch, origin, WIRE_TRACKS, (st.PIN_STRIPE, [MET2_WIDTH] * n), "met1", "met2",
                    VIA_VIA1, rule("via.5a") + rule("via.1a") // 2, rule("m2.4") + rule("via.1a") // 2)

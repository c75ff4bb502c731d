"""Access points of the signal pins: track crossings where a via1 lands on the pin by the via rules."""

from kumo.errors import KumoError
from kumo.tech import slice as st
from kumo.tech.rules import rule
from kumo.views import lef

LEAST_POINTS = 2  # access points that every signal pin must offer


def tracks(boundary):
    """x of the vertical and y of the horizontal routing tracks strictly inside the boundary."""
    x0, y0, x1, y1 = boundary
    pitch, offset = st.HORIZONTAL_TRACK_PITCH, st.HORIZONTAL_TRACK_OFFSET
    xs = [k * st.VERTICAL_TRACK_PITCH
          for k in range(x0 // st.VERTICAL_TRACK_PITCH + 1, -(-x1 // st.VERTICAL_TRACK_PITCH))]
    ys = [offset + k * pitch for k in range((y0 - offset) // pitch + 1, -(-(y1 - offset) // pitch))]
    return xs, ys


def _box(x, y, dx, dy):
    return (x - dx, y - dy, x + dx, y + dy)


def _covered(box, rects):
    clipped = [(max(x0, box[0]), max(y0, box[1]), min(x1, box[2]), min(y1, box[3])) for x0, y0, x1, y1 in rects]
    clipped = [rect for rect in clipped if rect[0] < rect[2] and rect[1] < rect[3]]
    covered = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in lef.merged(clipped))
    return covered == (box[2] - box[0]) * (box[3] - box[1])


def _clear(box, rects, space):
    """Every rect keeps space (euclidean, edge to edge) from box; exactly space is clear."""
    for x0, y0, x1, y1 in rects:
        dx = max(0, x0 - box[2], box[0] - x1)
        dy = max(0, y0 - box[3], box[1] - y1)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def _no_notch(box, own, space):
    """Adding box to the own net's rects leaves no gap narrower than space between box and a rect that it
    does not touch, unless own metal fills that gap."""
    for rect in own:
        if lef._touch(box, rect):
            continue
        gap = (min(box[2], rect[2]), min(box[3], rect[3]), max(box[0], rect[0]), max(box[1], rect[1]))
        gap = (min(gap[0], gap[2]), min(gap[1], gap[3]), max(gap[0], gap[2]), max(gap[1], gap[3]))
        if _clear(box, [rect], space) or _covered(gap, own):
            continue
        return False
    return True


def _within(box, boundary):
    return boundary[0] <= box[0] and boundary[1] <= box[1] and box[2] <= boundary[2] and box[3] <= boundary[3]


def vias(layout, pin):
    """{(x, y): (cut, met1, met2)} nm of every access point of pin, by x then y, with the shapes of a via1
    that lands there by the rules."""
    own = layout.shapes("met1", {pin})
    if not own:
        raise KumoError(f"{layout.name}: pin {pin} has no met1")
    own_met2 = layout.shapes("met2", {pin})
    other_met1, other_met2 = layout.foreign("met1", pin), layout.foreign("met2", pin)
    cuts = layout.cuts.get("via", [])
    half = rule("via.1a") // 2
    met1_sides = ((rule("via.5a"), rule("via.4a")), (rule("via.4a"), rule("via.5a")))
    met2_sides = ((rule("m2.5"), rule("m2.4")), (rule("m2.4"), rule("m2.5")))
    xs, ys = tracks(layout.boundary)
    result = {}
    for x in xs:
        for y in ys:
            cut = _box(x, y, half, half)
            # a via1 already drawn on the crossing is the same cut, and any other keeps via.2
            if not _covered(cut, own) or not _clear(cut, [other for other in cuts if other != cut], rule("via.2")):
                continue
            met1 = [box for box in (_box(x, y, half + dx, half + dy) for dx, dy in met1_sides)
                    if _clear(box, other_met1, rule("m1.2")) and _no_notch(box, own, rule("m1.2"))]
            met2 = [box for box in (_box(x, y, half + dx, half + dy) for dx, dy in met2_sides)
                    if _within(box, layout.boundary) and _clear(box, other_met2, rule("m2.2"))
                    and _no_notch(box, own_met2, rule("m2.2"))]
            if met1 and met2:
                result[x, y] = (cut, met1[0], met2[0])
    return result


def points(layout, pin):
    """[(x, y)] nm of every access point of pin, by x then y."""
    return list(vias(layout, pin))


def cell_points(gds_path, name, ports):
    """{pin: [(x, y)]} for every signal port, in the order of ports."""
    layout = lef.read(gds_path, name)
    result = {}
    for port, _ in ports:
        if port in lef.SUPPLIES:
            continue
        if not any(net.name == port for net in layout.nets):
            raise KumoError(f"{name}: port {port} has no labelled metal")
        result[port] = points(layout, port)
    return result

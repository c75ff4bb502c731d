"""laygo2 templates of kumo: fets, taps and the two vias."""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kumo.errors import SizeError
from kumo.tech.numbers import (
    DIFF_IMPLANT_OVERHANG, LI_PAST_DIFF, MODEL_L_MAX, MODEL_L_MIN, MODEL_W_MAX, MODEL_W_MIN,
    TAP_IMPLANT_OVERHANG, finger_pitch,
)
from kumo.tech.rules import GRID, rule

FET_KINDS = {
    "nfet_01v8": {"implant": "nsdm", "hvt": False, "grows": -1},
    "pfet_01v8": {"implant": "psdm", "hvt": False, "grows": 1},
    "pfet_01v8_hvt": {"implant": "psdm", "hvt": True, "grows": 1},
}
TAP_KINDS = {"ptap": "psdm", "ntap": "nsdm"}

LICON = rule("licon.1")
LICON_PITCH = rule("licon.1") + rule("licon.2")
DIFF_PAST_LICON = rule("licon.5c")  # on all four sides, so licon.5a holds too
GATE_TO_COLUMN = rule("li.1") // 2 + rule("licon.11")  # column centre to the gate's edge
TAP_LICON_PITCH = finger_pitch(rule("poly.1a"))


def _rect(x0, y0, x1, y1, layer, purpose="drawing"):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])


def _pin(x0, y0, x1, y1, layer, name):
    return Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=name, name=name)


def _on_grid(value, what):
    if value % GRID:
        raise SizeError(f"{what} = {value / 1000:g} um is off the {GRID} nm grid")


def check_fet(kind, w, nf, l):
    """Stops with SizeError on a size that no fet of the kit can have (nm)."""
    if kind not in FET_KINDS:
        raise SizeError(f"device kind {kind!r} is not one of {', '.join(FET_KINDS)}")
    if not isinstance(nf, (int, np.integer)) or isinstance(nf, bool) or nf < 1:
        raise SizeError(f"nf = {nf!r} for {kind}: a fet needs a whole number of fingers, at least 1")
    _on_grid(w, f"w of {kind}")
    _on_grid(l, f"l of {kind}")
    if not MODEL_W_MIN <= w <= MODEL_W_MAX:
        raise SizeError(f"w = {w / 1000:g} um of {kind} is outside the model's range "
                        f"{MODEL_W_MIN / 1000:g} to {MODEL_W_MAX / 1000:g} um")
    if not MODEL_L_MIN <= l <= MODEL_L_MAX:
        raise SizeError(f"l = {l / 1000:g} um of {kind} is outside the model's range "
                        f"{MODEL_L_MIN / 1000:g} to {MODEL_L_MAX / 1000:g} um")


def fet_geometry(kind, w, nf, l, pitch=None):
    """Shapes and pins of a fet whose column 0 is at x = 0 and whose diffusion starts at y = 0
    and grows away from the route band (down for nfets, up for pfets). A pitch wider than the finger pitch of l
    puts the columns on the pitch of a longer device, with each gate next to its left column."""
    check_fet(kind, w, nf, l)
    info = FET_KINDS[kind]
    least = finger_pitch(l)
    pitch = least if pitch is None else pitch
    if pitch < least or pitch % GRID:
        raise SizeError(f"a pitch of {pitch / 1000:g} um does not hold {kind} fingers of l = {l / 1000:g} um")
    y0, y1 = (-w, 0) if info["grows"] < 0 else (0, w)
    half = rule("li.1") // 2
    diff_x0 = -half - DIFF_PAST_LICON
    diff_x1 = nf * pitch + half + DIFF_PAST_LICON
    shapes, pins = {}, {}

    shapes["diff"] = _rect(diff_x0, y0, diff_x1, y1, "diff")
    shapes["implant"] = _rect(diff_x0 - DIFF_IMPLANT_OVERHANG, y0 - DIFF_IMPLANT_OVERHANG,
                              diff_x1 + DIFF_IMPLANT_OVERHANG, y1 + DIFF_IMPLANT_OVERHANG, info["implant"])
    if info["hvt"]:
        shapes["hvtp"] = _rect(*shapes["implant"].xy.flatten(), "hvtp")

    # GATE FINGERS
    for j in range(nf):
        gx0 = j * pitch + GATE_TO_COLUMN
        finger = (gx0, y0 - rule("poly.8"), gx0 + l, y1 + rule("poly.8"))
        shapes[f"poly{j}"] = _rect(*finger, "poly")
        pins[f"G{j}"] = _pin(*finger, "poly", f"G{j}")

    # SOURCE AND DRAIN COLUMNS
    count = max(1, (w - 2 * DIFF_PAST_LICON - LICON) // LICON_PITCH + 1)
    span = (count - 1) * LICON_PITCH + LICON
    first = y0 + ((w - span) // 2 // GRID) * GRID
    for i in range(nf + 1):
        x = i * pitch
        for k in range(count):
            ly = first + k * LICON_PITCH
            shapes[f"licon{i}_{k}"] = _rect(x - LICON // 2, ly, x + LICON // 2, ly + LICON, "licon1")
        column = (x - half, y0 - LI_PAST_DIFF, x + half, y1 + LI_PAST_DIFF)
        shapes[f"li{i}"] = _rect(*column, "li1")
        name = f"D{i}" if i % 2 else f"S{i}"
        pins[name] = _pin(*column, "li1", name)
    return shapes, pins, np.array([[diff_x0, y0], [diff_x1, y1]])


def tap_geometry(kind, w, h):
    """Shapes and pins of a tap strip with its lower left corner at the origin."""
    if kind not in TAP_KINDS:
        raise SizeError(f"tap kind {kind!r} is not one of {', '.join(TAP_KINDS)}")
    _on_grid(w, "tap width")
    _on_grid(h, "tap height")
    least_w = LICON + 2 * rule("licon.7")
    least_h = LICON + 2 * DIFF_PAST_LICON
    if w < least_w or h < least_h:
        raise SizeError(f"tap {w / 1000:g} x {h / 1000:g} um is smaller than its contact needs "
                        f"({least_w / 1000:g} x {least_h / 1000:g} um)")
    shapes = {
        "tap": _rect(0, 0, w, h, "tap"),
        "implant": _rect(-TAP_IMPLANT_OVERHANG, -TAP_IMPLANT_OVERHANG, w + TAP_IMPLANT_OVERHANG,
                         h + TAP_IMPLANT_OVERHANG, TAP_KINDS[kind]),
    }
    count = max(1, (w - least_w) // TAP_LICON_PITCH + 1)
    span = (count - 1) * TAP_LICON_PITCH + LICON
    x0 = ((w - span) // 2 // GRID) * GRID
    ly = ((h - LICON) // 2 // GRID) * GRID
    for k in range(count):
        lx = x0 + k * TAP_LICON_PITCH
        shapes[f"licon{k}"] = _rect(lx, ly, lx + LICON, ly + LICON, "licon1")
    strip = (0, ly - rule("li.5"), w, ly + LICON + rule("li.5"))
    shapes["li"] = _rect(*strip, "li1")
    pins = {"TAP": _pin(*strip, "li1", "TAP")}
    return shapes, pins, np.array([[0, 0], [w, h]])


def via_geometry(kind):
    """A via centred on the origin, with the enclosures of its lower and upper metal."""
    if kind == "mcon":
        cut, lower, upper = rule("ct.1"), ("li1", 0, 0), ("met1", rule("m1.4"), rule("m1.5"))
        cut_layer = "mcon"
    elif kind == "via1":
        cut, lower, upper = rule("via.1a"), ("met1", rule("via.4a"), rule("via.5a")), \
            ("met2", rule("m2.4"), rule("m2.5"))
        cut_layer = "via"
    elif kind == "tap":
        shapes = {}
        for part in ("mcon", "via1"):
            for key, shape in via_geometry(part)[0].items():
                shapes[f"{part}_{key}"] = shape
        # the full-width met1 and met2 straps enclose via1
        del shapes["via1_lower"], shapes["via1_upper"]
        return shapes, {}, np.array([[-LICON // 2, -LICON // 2], [LICON // 2, LICON // 2]])
    else:
        raise ValueError(f"via kind {kind!r} is not mcon, via1 or tap")
    h = cut // 2
    shapes = {"cut": _rect(-h, -h, h, h, cut_layer)}
    for name, (layer, side, end) in (("lower", lower), ("upper", upper)):
        shapes[name] = _rect(-h - side, -h - end, h + side, h + end, layer)
    return shapes, {}, np.array([[-h, -h], [h, h]])


def _template(name, geometry, fixed=None):
    fixed = fixed or {}

    def bbox(params):
        return geometry(**(params or fixed))[2]

    def pins(params):
        return geometry(**(params or fixed))[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes, pin_map, box = geometry(**(params or fixed))
        return VirtualInstance(name=name, libname="kumo", cellname=f"{name}", xy=np.array([0, 0]),
                               native_elements=shapes, shape=shape, pitch=pitch,
                               unit_size=box[1] - box[0], pins=pin_map, transform=transform,
                               params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def fet(kind, w, nf, l, pitch=None):
    """A fet template bound to its size; generate() gives the placed device."""
    check_fet(kind, w, nf, l)
    params = {"kind": kind, "w": w, "nf": nf, "l": l}
    if pitch is not None:
        fet_geometry(kind, w, nf, l, pitch)
        params["pitch"] = pitch
    return _template(f"{kind}_w{w}_nf{nf}_l{l}" + (f"_p{pitch}" if pitch else ""), fet_geometry), params


def tap(kind, w, h):
    tap_geometry(kind, w, h)
    return _template(f"{kind}_{w}x{h}", tap_geometry), {"kind": kind, "w": w, "h": h}


VIA_MCON = _template("via_mcon", via_geometry, {"kind": "mcon"})
VIA_VIA1 = _template("via_via1", via_geometry, {"kind": "via1"})
VIA_TAP = _template("via_tap", via_geometry, {"kind": "tap"})

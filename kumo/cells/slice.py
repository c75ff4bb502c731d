"""A slice on the template: bands, taps and straps, with laygo2 placement and routing on kumo's grids."""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.rules import rule
from kumo.tech.templates import VIA_MCON, fet, tap


# PAD BAR on the via1 track y = 2550, holding a via1 with its met1 enclosure at every grid line it crosses
PAD_Y = st.TRACK // 2 + 7 * st.TRACK
PAD_HALF_HEIGHT = rule("via.1a") // 2 + rule("via.4a")
PAD_END = rule("via.1a") // 2 + rule("via.5a")


def pad_bar(drains):
    """The PAD bar over drain stripes at x = drains (nm): from the grid line at or left of the first drain to the
    grid line at or right of the last, over two grid lines at least, and PAD_END past both end lines."""
    step = st.GRID_STEP
    first = min(drains) // step
    last = max(-(-max(drains) // step), first + 1)
    return first * step - PAD_END, PAD_Y - PAD_HALF_HEIGHT, last * step + PAD_END, PAD_Y + PAD_HALF_HEIGHT


@dataclass
class Label:
    name: str
    layer: str
    xy: tuple  # (x0, y0, x1, y1) nm


@dataclass
class Slice:
    name: str
    steps: int
    hvt: bool = True
    row: bool = True  # a row cell of the library, a whole number of sites wide
    design: Design = None
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if self.steps < 2:
            raise SizeError(f"{self.name}: a slice is at least 2 grid steps wide (nwell.1)")
        if self.row and self.steps % st.SITE_STEPS:
            raise SizeError(f"{self.name}: a row slice is a whole number of sites of {st.SITE_STEPS} grid steps, "
                            f"not {self.steps} steps")
        self.design = Design(name=self.name, libname="kumo")
        self.place_grid = grids.placement()
        self.li_grid = grids.li()
        self.pin_grid = grids.pins()
        self._count = 0

    @property
    def width(self):
        return self.steps * st.GRID_STEP

    def _name(self, stem):
        self._count += 1
        return f"{stem}{self._count}"

    def rect(self, x0, y0, x1, y1, layer):
        self.design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"],
                                name=self._name("R")))

    def band(self, key, layer):
        y0, y1 = st.BANDS[key]
        self.rect(0, y0, self.width, y1, layer)

    def append(self, objects):
        if not isinstance(objects, (list, tuple, np.ndarray)):
            objects = [objects]
        for obj in objects:
            obj.name = self._name("O")
            self.design.append(obj)

    # TEMPLATE BANDS, TAPS AND STRAPS
    def frame(self, taps=True):
        """The bands and straps of the template, and with taps its p-tap and n-tap rows with their contacts."""
        self.band("psdm_ptap", "psdm")
        self.band("nsdm_nfet", "nsdm")
        self.band("psdm_pfet", "psdm")
        self.band("nsdm_ntap", "nsdm")
        self.band("nwell", "nwell")
        if self.hvt:
            self.band("hvtp", "hvtp")
        for net in ("VGND", "VPWR"):
            y0, y1 = st.BANDS[net]
            for layer in ("met1", "met2"):
                self.rect(0, y0, self.width, y1, layer)
                self.labels.append(Label(net, layer, (0, y0, self.width, y1)))
        self.rect(0, 0, self.width, st.HEIGHT, "prBoundary")
        if taps:
            self.taps()

    def taps(self):
        for row, kind in ((grids.ROW_PTAP, "ptap"), (grids.ROW_NTAP, "ntap")):
            template, params = tap(kind, self.width - 2 * st.TAP_SIDE_INSET, st.TAP_HEIGHT)
            inst = template.generate(name=self._name(kind), params=params)
            # the implant band replaces the strip's own implant, which would reach past the slice edges
            del inst.native_elements["implant"]
            self.design.place(inst, self.place_grid, [0, row])
            inst.xy = inst.xy + np.array([st.TAP_SIDE_INSET, 0])
            _, y0, _, y1 = bbox_of(inst.pins["TAP"])
            self.rect(0, y0, self.width, y1, "li1")  # full width, so the tap vias and the next slice join it
        tap_grid = grids.taps()
        for track in (0, 1):  # VGND, VPWR
            for m in range(self.steps):
                self.append(tap_grid.via(mn=[m, track]))

    # DEVICES
    def fet(self, kind, w, nf, l, column, name, pitch=None):
        """Places a fet with its column 0 on grid line `column` of its band, its columns on the finger pitch of l
        or on a wider pitch."""
        limit = st.W_MAX[kind] if kind in st.W_MAX else None
        if limit is not None and w > limit:
            raise SizeError(f"{self.name}: w = {w / 1000:g} um of {name} ({kind}) is above the "
                            f"{limit / 1000:g} um that the slice template's band takes")
        if self.hvt and kind == "pfet_01v8":
            raise SizeError(f"{self.name}: {name} is pfet_01v8 in a slice with the hvtp band")
        template, params = fet(kind, w, nf, l, pitch)
        inst = template.generate(name=name, params=params)
        row = grids.ROW_NFET if kind.startswith("nfet") else grids.ROW_PFET
        self.design.place(inst, self.place_grid, [column, row])
        columns = [bbox_of(pin) for key, pin in inst.pins.items() if key[0] in "SD"]
        diff_x0 = min(c[0] for c in columns) - rule("licon.5c")
        diff_x1 = max(c[2] for c in columns) + rule("licon.5c")
        edge = -(-rule("difftap.3") // 2)  # half the diff spacing, so abutting slices keep difftap.3
        if diff_x0 < edge or diff_x1 > self.width - edge:
            raise SizeError(f"{self.name}: {name} does not fit the slice's {self.steps} grid steps")
        self.devices.append(inst)
        return inst

    def via(self, template, x, y):
        inst = template.generate(name=self._name("V"))
        inst.xy = np.array([x, y])
        self.design.append(inst)

    def gate_contact(self, fingers, rail, column_x):
        """One poly pad, a licon on each and one npc over neighbouring fingers at a rail, and its li1 out to
        column_x."""
        y = st.RAILS[rail]
        half = rule("licon.1") // 2
        centres = [gx0 + ((gx1 - gx0) // 2 - half) // 5 * 5 + half for gx0, _, gx1, _ in fingers]
        pad_x = half + rule("licon.8")  # narrow in x to keep poly.2 from the next finger
        pad_y = half + rule("licon.8a")
        self.rect(centres[0] - pad_x, y - pad_y, centres[-1] + pad_x, y + pad_y, "poly")
        for centre in centres:
            self.rect(centre - half, y - half, centre + half, y + half, "licon1")
        npc = half + rule("licon.15")
        self.rect(centres[0] - npc, y - npc, centres[-1] + npc, y + npc, "npc")
        reach = half + rule("li.5")
        x0 = min(centres[0] - reach, column_x - rule("li.1") // 2)
        x1 = max(centres[-1] + reach, column_x + rule("li.1") // 2)
        self.rect(x0, y - rule("li.1") // 2, x1, y + rule("li.1") // 2, "li1")

    def gate_rail(self, fingers, rail, column_x):
        """One poly pad across split-gate fingers at a rail, a licon on each, and its li1 rail out to column_x."""
        y = st.RAILS[rail]
        half = rule("licon.1") // 2
        x0, x1 = fingers[0][0] - 90, fingers[-1][2] + 90
        pad_y = half + rule("licon.8")
        self.rect(x0, y - pad_y, x1, y + pad_y, "poly")
        self.rect(x0 - 20, y - pad_y - 50, x1 + 20, y + pad_y + 50, "npc")
        for gx0, _, gx1, _ in fingers:
            licon_x = gx0 + ((gx1 - gx0) // 2 - half) // 5 * 5
            self.rect(licon_x, y - half, licon_x + 2 * half, y + half, "licon1")
        self.rect(min(x0, column_x - rule("li.1") // 2), y - rule("li.1") // 2, x1, y + rule("li.1") // 2, "li1")

    def drain_stripe(self, device, i, column_x, target_y):
        """mcons down the li1 of drain column i of device from its contact track, and a met1 stripe from the
        farthest of them to target_y."""
        nfet = device.params["kind"].startswith("nfet")
        start, sign = (grids.N_CONTACT, -1) if nfet else (grids.P_CONTACT, 1)
        _, ly0, _, ly1 = bbox_of(device.pins[f"D{i}"])
        ys, y = [], start
        while ly0 + rule("ct.1") // 2 <= y <= ly1 - rule("ct.1") // 2:
            ys.append(y)
            y += sign * (rule("ct.1") + rule("ct.2"))
        for y in ys:
            self.via(VIA_MCON, column_x, y)
        far = ys[-1] + sign * (rule("m1.5") + rule("ct.1") // 2)
        low, high = sorted((far, target_y))
        self.rect(column_x - st.PIN_STRIPE // 2, low, column_x + st.PIN_STRIPE // 2, high, "met1")

    def pin(self, name, layer, x0, y0, x1, y1):
        self.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=name,
                               name=self._name(f"P{name}_")))
        self.labels.append(Label(name, layer, (x0, y0, x1, y1)))


def bbox_of(obj):
    xy = np.sort(np.asarray(obj.xy), axis=0)
    return int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])

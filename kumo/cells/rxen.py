"""ku_rxen_N: the receiver with enable, Y = PAD & EN."""

from kumo.cells.inverter import bbox_of_wire
from kumo.cells.slice import Slice, bbox_of
from kumo.errors import SizeError
from kumo.tech import grids
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch
from kumo.tech.rules import rule
from kumo.tech.templates import VIA_MCON, VIA_VIA1

KINDS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}
SINGLE = ("pad_n", "pad_p", "en_p")  # the NAND, one finger each
VARIABLE = ("en_n", "out_p")  # off in sleep, so the sizing loop moves their L
L_MAX = 250
R1, R2, R3 = 0, 1, 2

# grid lines of the fixed part
PAD_PIN = 1
PAD_FET = 2  # pad_n and pad_p, sharing one straight gate finger
EN_P = 5
OUT_N = 5
Y_PIN = 6  # first drain of out_n


def check(name, sizes):
    for key in ("pad", "en", "out"):
        for side, kind in KINDS.items():
            if sizes[f"{key}_{side}"]["kind"] != kind:
                raise SizeError(f"{name}: {key}_{side} must be {kind}")
    for key in SINGLE:
        if sizes[key]["nf"] != 1:
            raise SizeError(f"{name}: {key} has nf = {sizes[key]['nf']}, and the NAND is drawn with one finger "
                            f"for each device")
    least = rule("poly.1a")
    for key in ("pad_n", "pad_p", "en_p", "out_n"):
        if sizes[key]["l"] != least:
            raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um; only {' and '.join(VARIABLE)} "
                            f"may take another l than {least / 1000:g} um")
    for key in VARIABLE:
        if sizes[key]["l"] > L_MAX:
            raise SizeError(f"{name}: {key} has l = {sizes[key]['l'] / 1000:g} um, above the "
                            f"{L_MAX / 1000:g} um that the receiver is drawn for")


def build(name, sizes):
    check(name, sizes)
    step = st.GRID_STEP
    half_li = rule("li.1") // 2
    en_n, out_n, out_p = sizes["en_n"], sizes["out_n"], sizes["out_p"]
    en_pin = OUT_N + out_n["nf"] + 1  # the gap column between out_n and the variable devices
    variable_column = en_pin + 1
    pitch_n, pitch_p = finger_pitch(en_n["l"]), finger_pitch(out_p["l"])
    variable_x = variable_column * step
    right = variable_x + max(en_n["nf"] * pitch_n, out_p["nf"] * pitch_p) + 145 + 135  # diff, half difftap.3
    cell = Slice(name, steps=st.row_steps(right), hvt=True)
    cell.frame()

    def fet(key, column, label):
        size = sizes[key]
        return cell.fet(size["kind"], size["w"], size["nf"], size["l"], column, label)

    def fingers(device, count):
        return [bbox_of(device.pins[f"G{j}"]) for j in range(count)]

    # DEVICES
    pad_n = fet("pad_n", PAD_FET, "MPADN")
    fet("pad_p", PAD_FET, "MPADP")
    en_p = fet("en_p", EN_P, "MENP")
    mout_n = fet("out_n", OUT_N, "MOUTN")
    men_n = fet("en_n", variable_column, "MENN")
    mout_p = fet("out_p", variable_column, "MOUTP")

    # GATES: PAD straight through, the others split at the rails
    pad_finger = fingers(pad_n, 1)[0]
    cell.rect(pad_finger[0], st.NFET_ANCHOR, pad_finger[2], st.PFET_ANCHOR, "poly")
    cell.gate_contact(pad_finger, R2, PAD_PIN * step)
    en_p_finger = fingers(en_p, 1)[0]
    cell.rect(en_p_finger[0], st.RAILS[R3], en_p_finger[2], st.PFET_ANCHOR, "poly")
    cell.gate_contact(en_p_finger, R3, en_pin * step)
    x_fingers = fingers(mout_n, out_n["nf"])
    en_fingers = fingers(men_n, en_n["nf"])
    for gx0, _, gx1, _ in x_fingers + en_fingers:
        cell.rect(gx0, st.NFET_ANCHOR, gx1, st.RAILS[R1], "poly")
    cell.gate_rail(x_fingers, R1, PAD_FET * step)
    cell.gate_rail(en_fingers, R1, en_pin * step)

    # X CROSSES UNDER THE EN PIN: rail 1 to rail 2 left of it, rail 2 to rail 3 right of it
    left_jog = (en_pin - 1) * step
    right_jog = en_pin * step + rule("li.1") + rule("li.3")
    cell.rect(PAD_FET * step - half_li, st.RAILS[R1] - half_li, left_jog + half_li, st.RAILS[R1] + half_li, "li1")
    cell.rect(left_jog - half_li, st.RAILS[R1] - half_li, left_jog + half_li, st.RAILS[R2] + half_li, "li1")
    cell.rect(left_jog - half_li, st.RAILS[R2] - half_li, right_jog + half_li, st.RAILS[R2] + half_li, "li1")
    cell.rect(right_jog - half_li, st.RAILS[R2] - half_li, right_jog + half_li, st.RAILS[R3] + half_li, "li1")
    p_fingers = fingers(mout_p, out_p["nf"])
    for gx0, _, gx1, _ in p_fingers:
        cell.rect(gx0, st.RAILS[R3], gx1, st.PFET_ANCHOR, "poly")
    cell.gate_rail(p_fingers, R3, right_jog)

    # FIXED COLUMNS: li1 to the taps and rails, mcon and via1 on the wiring tracks
    li = grids.li()
    cell.append(li.route(mn=[[PAD_FET, grids.TRACK_NFET], [PAD_FET, grids.TRACK_RAIL1]]))  # X
    cell.append(li.route(mn=[[PAD_FET, grids.TRACK_PFET], [PAD_FET, grids.TRACK_NTAP]]))
    cell.append(li.route(mn=[[EN_P + 1, grids.TRACK_PFET], [EN_P + 1, grids.TRACK_NTAP]]))
    out_n_drains = []
    for i in range(out_n["nf"] + 1):
        if i % 2:
            out_n_drains.append(OUT_N + i)
        else:
            cell.append(li.route(mn=[[OUT_N + i, grids.TRACK_PTAP], [OUT_N + i, grids.TRACK_NFET]]))

    m1, m2 = grids.m1(), grids.m2()
    N, P = grids.WIRE_N, grids.WIRE_P
    W1, W2, W3 = grids.WIRE_RAIL1, grids.WIRE_RAIL2, grids.WIRE_RAIL3
    x_column = PAD_FET + 1
    for column, track in ((x_column, N), (x_column, W1), (x_column, P), (EN_P, P), (PAD_PIN, W2),
                          (en_pin, W1), (en_pin, W3), *((column, N) for column in out_n_drains)):
        cell.append(m1.via(mn=[column, track]))
    cell.append(m1.route(mn=[[x_column, W1], [x_column, P]]))
    stripe = st.PIN_STRIPE // 2
    mcon_reach = rule("m1.5") + rule("ct.1") // 2
    cell.rect(x_column * step - stripe, grids.P_CONTACT - mcon_reach, EN_P * step + stripe,
              grids.P_CONTACT + mcon_reach, "met1")  # X, pad_p to en_p
    for column in out_n_drains:
        cell.append(m1.route(mn=[[column, N], [column, P]]))
        cell.append(m2.via(mn=[column, P]))
    cell.append(m2.via(mn=[x_column, N]))  # M, the middle of the series stack

    # VARIABLE COLUMNS: sources to the taps, drains on mcon and via1
    m_drains, y_drains = [], []
    for size, pitch, contact, tracks, drains in (
            (en_n, pitch_n, grids.N_CONTACT, (grids.TRACK_PTAP, grids.TRACK_NFET), m_drains),
            (out_p, pitch_p, grids.P_CONTACT, (grids.TRACK_PFET, grids.TRACK_NTAP), y_drains)):
        grid = grids.li(pitch, variable_x)
        for i in range(size["nf"] + 1):
            column_x = variable_x + i * pitch
            if i % 2:
                cell.via(VIA_MCON, column_x, contact)
                cell.via(VIA_VIA1, column_x, contact)
                drains.append(column_x)
            else:
                m = grids.grid_m(grid, column_x)
                cell.append(grid.route(mn=[[m, tracks[0]], [m, tracks[1]]]))

    # MET2 ACROSS: M on the nfet contacts, Y on the pfet contacts
    reach = rule("m2.4") + rule("via.1a") // 2
    half_m2 = grids.MET2_WIDTH // 2
    for y, first, last in ((grids.N_CONTACT, x_column * step, max(m_drains)),
                           (grids.P_CONTACT, Y_PIN * step, max(y_drains))):
        cell.rect(first - reach, y - half_m2, last + reach, y + half_m2, "met2")

    # PINS: met1 stripes across the rails on grid lines left of the variable devices
    # The EN stripe also joins en_p's gate on rail 3 to en_n's gate rail on rail 1.
    for pin, column in (("PAD", PAD_PIN), ("EN", en_pin), ("Y", Y_PIN)):
        wire = m1.route(mn=[[column, W1], [column, W3]])
        if pin != "Y":  # Y's stripe is part of the drain wire of out_n
            cell.append(wire)
        cell.pin(pin, "met1", *bbox_of_wire(wire))
    return cell

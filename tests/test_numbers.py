import dataclasses
import math

import pytest

from kumo.tech import numbers
from kumo.tech import slice as st
from kumo.tech.numbers import finger_pitch, guide_numbers
from kumo.tech.rules import GRID, rule


def up(value):
    return math.ceil(value / GRID) * GRID


# LEAST LEGAL VALUES
def least_pitch(l):
    return up(max(l + 2 * rule("licon.11") + rule("licon.1"), l + rule("poly.2"), rule("li.1") + rule("li.3")))


def least_tap_to_fet():
    tap_to_diff = max(rule("difftap.3"), rule("poly.8") + rule("poly.5"))
    return max(0, up(tap_to_diff - numbers.TAP_IMPLANT_OVERHANG - numbers.DIFF_IMPLANT_OVERHANG))


def least_route_band():
    li_past_diff = rule("li.5") - rule("licon.5c")
    rails = 3 * rule("li.1") + 4 * rule("li.3")
    diff_to_diff = max(2 * li_past_diff + rails, rule("difftap.9") + rule("difftap.8"))
    return up(diff_to_diff - 2 * numbers.DIFF_IMPLANT_OVERHANG)


LEAST = {
    "finger pitch at L = 0.15 um": lambda: least_pitch(rule("poly.1a")),
    "gap, p-tap implant to nfet implant": least_tap_to_fet,
    "gap, nfet implant to pfet implant": least_route_band,
    "gap, pfet implant to n-tap implant": least_tap_to_fet,
    "n-well enclosure of the pfet implant": lambda: up(max(0, rule("difftap.8") - numbers.DIFF_IMPLANT_OVERHANG)),
    "tap implant overhang": lambda: up(max(rule("psd.5b"), rule("nsd.5b"))),
}


def shortfalls(entries):
    """Names of the guide numbers whose chosen value is below the least legal value."""
    return [entry.name for entry in entries if entry.chosen < LEAST[entry.name]()]


# GUIDE NUMBERS
@pytest.mark.parametrize("entry", guide_numbers(), ids=lambda entry: entry.name)
def test_guide_number_is_recomputed(entry):
    assert entry.name in LEAST, f"{entry.name} has no recomputation in this test"
    least = LEAST[entry.name]()
    assert entry.least == least
    assert entry.chosen >= least
    assert entry.chosen % GRID == 0


def test_guide_numbers_have_no_shortfall():
    assert shortfalls(guide_numbers()) == []


def test_shortfall_of_one_grid_step_is_caught():
    entries = guide_numbers()
    for i, entry in enumerate(entries):
        least = LEAST[entry.name]()
        at_least = dataclasses.replace(entry, chosen=least)
        below = dataclasses.replace(entry, chosen=least - GRID)
        assert shortfalls(entries[:i] + [at_least] + entries[i + 1:]) == []
        assert shortfalls(entries[:i] + [below] + entries[i + 1:]) == [entry.name]


# FINGER PITCH
@pytest.mark.parametrize("l, pitch", [(150, 430), (151, 435), (155, 435), (180, 460)])
def test_finger_pitch(l, pitch):
    assert finger_pitch(l) == pitch


def test_finger_pitch_is_least_on_grid_for_every_length():
    for l in range(150, 1001):
        pitch = finger_pitch(l)
        assert pitch == least_pitch(l)
        assert pitch % GRID == 0
        assert pitch - GRID < l + 2 * rule("licon.11") + rule("licon.1")


# TEMPLATE CARRIES THE CHOSEN NUMBERS
def test_slice_grid_is_finger_pitch():
    assert st.GRID_STEP == finger_pitch(rule("poly.1a"))


def test_bands_keep_chosen_gaps():
    bands = st.BANDS
    assert bands["nsdm_nfet"][0] - bands["psdm_ptap"][1] == numbers.GAP_PTAP_NFET
    assert bands["psdm_pfet"][0] - bands["nsdm_nfet"][1] == numbers.GAP_NFET_PFET
    assert bands["nsdm_ntap"][0] - bands["psdm_pfet"][1] == numbers.GAP_PFET_NTAP
    assert bands["psdm_pfet"][0] - bands["nwell"][0] == numbers.NWELL_ENCLOSURE
    assert bands["psdm_ptap"][1] - bands["ptap"][1] == numbers.TAP_IMPLANT_OVERHANG
    assert bands["ntap"][0] - bands["nsdm_ntap"][0] == numbers.TAP_IMPLANT_OVERHANG
    assert bands["nfet"][0] - bands["nsdm_nfet"][0] == numbers.DIFF_IMPLANT_OVERHANG
    assert bands["psdm_pfet"][1] - bands["pfet"][1] == numbers.DIFF_IMPLANT_OVERHANG

"""The Argon guide's numbers, each recomputed from the kit's rules."""

from dataclasses import dataclass

from kumo.tech.rules import rule, snap_up

MODEL_W_MIN = 420  # every 1.8 V fet of libs.tech/combined, per finger
MODEL_W_MAX = 1010000
MODEL_L_MIN = 150
MODEL_L_MAX = 20200


def finger_pitch(l):
    """Pitch of poly fingers of length l (nm): the gate, a diff contact and its two spacings to the gates."""
    least = max(
        l + 2 * rule("licon.11") + rule("licon.1"),
        l + rule("poly.2"),
        rule("li.1") + rule("li.3"),
    )
    return snap_up(least)


# CHOSEN VALUES
TAP_IMPLANT_OVERHANG = 130  # implant past a tap
DIFF_IMPLANT_OVERHANG = 130  # implant past a fet's diffusion
GAP_PTAP_NFET = 100  # p-tap implant to nfet implant
GAP_NFET_PFET = 1130  # nfet implant to pfet implant
GAP_PFET_NTAP = 70  # pfet implant to n-tap implant
NWELL_ENCLOSURE = 180  # n-well past the pfet implant
LI_PAST_DIFF = 100  # li1 columns past the diffusion
RAILS_IN_ROUTE_BAND = 3


@dataclass(frozen=True)
class GuideNumber:
    name: str
    guide: int
    rules: tuple
    least: int
    chosen: int

    @property
    def margin(self):
        return self.chosen - self.least


def _gap_tap_to_fet():
    """Least implant gap between a tap and a fet: the tap must keep difftap.3 from the diffusion."""
    least = rule("difftap.3") - TAP_IMPLANT_OVERHANG - DIFF_IMPLANT_OVERHANG
    return max(0, snap_up(least))


def _gap_route_band():
    """Least implant gap between the fet bands with the li1 rails of the route band between them."""
    li_past_diff = rule("li.5") - rule("licon.5c")
    rails = RAILS_IN_ROUTE_BAND * rule("li.1") + (RAILS_IN_ROUTE_BAND + 1) * rule("li.3")
    diff_to_diff = max(2 * li_past_diff + rails, rule("difftap.9") + rule("difftap.8"))
    return snap_up(diff_to_diff - 2 * DIFF_IMPLANT_OVERHANG)


def guide_numbers():
    return [
        GuideNumber("finger pitch at L = 0.15 um", 430,
                    ("poly.1a", "licon.1", "licon.11", "li.1", "li.3", "poly.2"),
                    finger_pitch(rule("poly.1a")), finger_pitch(rule("poly.1a"))),
        GuideNumber("gap, p-tap implant to nfet implant", 100,
                    ("difftap.3", "psd.5b", "nsd.5a", "poly.5"),
                    _gap_tap_to_fet(), GAP_PTAP_NFET),
        GuideNumber("gap, nfet implant to pfet implant", 1130,
                    ("li.1", "li.3", "li.5", "licon.5c", "difftap.9", "difftap.8"),
                    _gap_route_band(), GAP_NFET_PFET),
        GuideNumber("gap, pfet implant to n-tap implant", 70,
                    ("difftap.3", "nsd.5b", "psd.5a", "poly.5"),
                    _gap_tap_to_fet(), GAP_PFET_NTAP),
        GuideNumber("n-well enclosure of the pfet implant", 180,
                    ("difftap.8", "difftap.10", "nwell.1"),
                    max(0, rule("difftap.8") - DIFF_IMPLANT_OVERHANG), NWELL_ENCLOSURE),
        GuideNumber("tap implant overhang", 130,
                    ("psd.5b", "nsd.5b"),
                    snap_up(max(rule("psd.5b"), rule("nsd.5b"))), TAP_IMPLANT_OVERHANG),
    ]

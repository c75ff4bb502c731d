"""Rule values of sky130A that kumo draws to, in nm, under the kit's rule names.

The values are those of the kit's periphery rules as the kit's Magic and KLayout
decks state them. Every layout is judged against the kit's decks by signoff; the
table here is what the generators and doc/rules.rst compute from.
"""

GRID = 5  # manufacturing grid

RULES = {
    # poly
    "poly.1a": (150, "poly width, least gate length"),
    "poly.2": (210, "poly spacing"),
    "poly.4": (75, "poly on field to diff spacing"),
    "poly.5": (55, "poly on field to tap spacing"),
    "poly.7": (250, "diff extension past a gate"),
    "poly.8": (130, "poly extension past a gate (end cap)"),
    # diffusion and tap
    "difftap.1": (150, "diff or tap width"),
    "difftap.2": (420, "transistor width"),
    "difftap.3": (270, "diff or tap spacing"),
    "difftap.8": (180, "n-well enclosure of p+ diff"),
    "difftap.9": (340, "n+ diff to n-well spacing"),
    "difftap.10": (180, "n-well enclosure of n+ tap"),
    "difftap.11": (130, "p+ tap to n-well spacing"),
    # n-well
    "nwell.1": (840, "n-well width"),
    "nwell.2a": (1270, "n-well spacing"),
    # implants
    "nsd.5a": (125, "nsdm enclosure of n+ diff"),
    "psd.5a": (125, "psdm enclosure of p+ diff"),
    "nsd.5b": (125, "nsdm enclosure of n+ tap"),
    "psd.5b": (125, "psdm enclosure of p+ tap"),
    "nsdm.1": (380, "nsdm spacing"),
    "nsdm.2": (380, "nsdm width"),
    "psdm.1": (380, "psdm spacing"),
    "psdm.2": (380, "psdm width"),
    "hvtp.1": (380, "hvtp width"),
    "hvtp.2": (380, "hvtp spacing"),
    "hvtp.3": (180, "hvtp enclosure of a pfet gate"),
    "hvtp.4": (360, "pfet (not hvt) to hvtp spacing"),
    # contacts
    "licon.1": (170, "licon width"),
    "licon.2": (170, "licon spacing"),
    "licon.5a": (40, "diff enclosure of licon"),
    "licon.5c": (60, "diff enclosure of licon on one of two opposite sides"),
    "licon.7": (120, "tap enclosure of licon on one of two opposite sides"),
    "licon.8": (50, "poly enclosure of licon"),
    "licon.8a": (80, "poly enclosure of licon on one of two opposite sides"),
    "licon.11": (55, "licon on diff to gate spacing"),
    "licon.14": (190, "licon on poly to diff spacing"),
    "licon.15": (100, "npc enclosure of licon on poly"),
    "npc.1": (270, "npc width"),
    "npc.2": (270, "npc spacing"),
    # local interconnect
    "li.1": (170, "li1 width"),
    "li.3": (170, "li1 spacing"),
    "li.5": (80, "li1 enclosure of licon on one of two opposite sides"),
    "li.6": (56100, "li1 area, nm2"),
    "ct.1": (170, "mcon width"),
    "ct.2": (190, "mcon spacing"),
    # metal 1
    "m1.1": (140, "met1 width"),
    "m1.2": (140, "met1 spacing"),
    "m1.4": (30, "met1 enclosure of mcon"),
    "m1.5": (60, "met1 enclosure of mcon on one of two adjacent sides"),
    "m1.6": (83000, "met1 area, nm2"),
    "via.1a": (150, "via width"),
    "via.2": (170, "via spacing"),
    "via.4a": (55, "met1 enclosure of via"),
    "via.5a": (85, "met1 enclosure of via on one of two adjacent sides"),
    # metal 2
    "m2.1": (140, "met2 width"),
    "m2.2": (140, "met2 spacing"),
    "m2.4": (55, "met2 enclosure of via"),
    "m2.5": (85, "met2 enclosure of via on one of two adjacent sides"),
    "m2.6": (67600, "met2 area, nm2"),
}


def rule(name):
    try:
        return RULES[name][0]
    except KeyError:
        raise KeyError(f"rule {name} is not in kumo's rule table") from None


def snap_up(value, grid=GRID):
    """The least multiple of the grid that is not below value (nm)."""
    return -(-int(value) // grid) * grid

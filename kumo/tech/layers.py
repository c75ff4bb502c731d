"""GDS layer numbers of the sky130A kit, by the kit's layer and purpose names."""

# LAYER, PURPOSE -> (GDS layer, datatype)
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvtp", "drawing"): (78, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("prBoundary", "drawing"): (235, 4),
}

# metals that carry pins, bottom up
PIN_METALS = ("li1", "met1", "met2")


def gds_number(layer, purpose="drawing"):
    try:
        return LAYERS[(layer, purpose)]
    except KeyError:
        raise KeyError(f"layer {layer}/{purpose} is not a layer of sky130A that kumo draws") from None


def layermap_text():
    """The layer map in the format that laygo2's exporters read."""
    lines = ["#layername layerpurpose stream# datatype"]
    for (layer, purpose), (number, datatype) in LAYERS.items():
        lines.append(f"{layer} {purpose} {number} {datatype}")
    return "\n".join(lines) + "\n"

"""SKY130 GDS layer map used by the laygo2 technology and the exporter."""

# (name, purpose) -> (GDS layer, datatype)
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("pwell", "label"): (122, 5),
    ("pwell", "pin"): (122, 16),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("hvi", "drawing"): (75, 20),
    ("hvntm", "drawing"): (125, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("poly", "drawing"): (66, 20),
    ("poly", "label"): (66, 5),
    ("poly", "pin"): (66, 16),
    ("npc", "drawing"): (95, 20),
    ("licon1", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
    ("capm", "drawing"): (89, 44),
    ("prBoundary", "drawing"): (235, 4),
}

# metal name -> the layer below it and the cut that joins them
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}

# database unit of every generator coordinate, and the manufacturing grid
DBU_UM = 0.001
GRID_NM = 5


def gds(layer):
    """GDS (layer, datatype) of a (name, purpose) pair, or a name taken as drawing."""
    key = (layer, "drawing") if isinstance(layer, str) else tuple(layer)
    if key not in LAYERS:
        raise KeyError(f"layer {key[0]}/{key[1]} is not in the SKY130 layer map")
    return LAYERS[key]

# napvfc floorplan

# Macro outline and ring band, in um
MACRO = (298.0, 200.0)
RING_BAND = 7.0

# Cell outlines: lower-left corner in the macro, width and height
CELLS = {
    "vfc_vtoi": (8.0, 88.0, 106.0, 104.0),
    "vfc_bias": (8.0, 20.0, 22.0, 64.0),
    "vfc_trim": (34.0, 20.0, 80.0, 64.0),
    "vfc_cdc": (118.0, 20.0, 130.0, 172.0),
    "vfc_vwc": (254.0, 84.0, 36.0, 108.0),
    "vfc_buf": (254.0, 20.0, 36.0, 60.0),
}

# Port edges of each cell by the cell's own port names, each list in order
# along its edge (west to east, or south to north). vdd runs along the north
# edge and vss along the south. A port on two edges has a pin on each. The
# rst_n port of vfc_vtoi, vfc_bias and vfc_vwc takes vfc_trim's rst_nh.
EDGES = {
    "vfc_vtoi": {"west": ["vin"], "east": ["isink"], "south": ["bn", "bp", "rst_n"],
                 "north": ["amp", "gate"]},
    "vfc_bias": {"west": ["ibias"], "north": ["bn", "bp"], "south": ["bn", "bp", "rst_n"]},
    "vfc_trim": {"south": ["vdd_core", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
                           "trim6", "rst_n", "rst_nh"],
                 "east": ["tp6", "tp3", "tp1", "tp0", "tp2", "tp4", "tp5"],
                 "north": ["rst_nh"]},
    "vfc_cdc": {"west": ["tp6", "tp3", "tp1", "tp0", "tp2", "tp4", "tp5", "isink"],
                "east": ["up", "vc"]},
    "vfc_vwc": {"west": ["up", "vc"], "north": ["vh", "vl"],
                "south": ["bn", "bp", "rst_n", "up"]},
    "vfc_buf": {"north": ["up"], "east": ["fout"], "south": ["vdd_core", "fout_core"]},
}

# Macro pins, each list in order along its edge
PINS = {
    "west": ["ibias", "vin"],
    "north": ["vh", "vl"],
    "east": ["fout"],
    "south": ["vdd_core", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6",
              "rst_n", "fout_core"],
}


def outline(name):
    """Width and height of a cell's outline."""
    return CELLS[name][2:]

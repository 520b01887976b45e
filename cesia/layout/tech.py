import math

import klayout.db as db

DBU = 0.001      # um per database unit
GRID = 0.005     # um

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "boundary": (235, 4),
}

# DESIGN RULES (um), with a margin over the kit's minimum where a value is not the minimum
CONTACT = 0.17            # licon and mcon
VIA = 0.15
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA_SPACE = 0.17
DIFF_ENCLOSE_LICON = 0.06
POLY_ENCLOSE_LICON = 0.08
LI_ENCLOSE_LICON = 0.08   # on one pair of opposite sides
MET1_ENCLOSE_MCON = 0.06  # 0.03 all round, 0.06 on one pair of sides
MET1_ENCLOSE_VIA = 0.085  # 0.055 all round, 0.085 on one pair of sides
MET2_ENCLOSE_VIA = 0.085
LICON_TO_GATE = 0.085
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_LICON_TO_DIFF = 0.19
NPC_ENCLOSE_LICON = 0.1
IMPLANT_ENCLOSE = 0.125
NWELL_ENCLOSE_PDIFF = 0.18
NWELL_TO_NDIFF = 0.34
DIFF_SPACE = 0.27
LI_WIDTH = 0.17
LI_SPACE = 0.17
MET_WIDTH = 0.14
MET_SPACE = 0.14


def snap(value):
    """Round a coordinate in um to the 5 nm grid and return database units."""
    steps = math.floor(value / GRID + 0.5)
    return steps * round(GRID / DBU)


def box(x1, y1, x2, y2):
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    if left == right or bottom == top:
        raise ValueError(f"empty box ({x1}, {y1}) to ({x2}, {y2})")
    return db.Box(left, bottom, right, top)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)

"""SG13G2 rule table for the MIYO layout generators."""

import copy
import math

# Values are in metres, as ngspice wants them; the kit states its rules in
# micrometres.
UM = 1e-6

# The table is grouped as the rule table of "Procedural analog layout
# generators for the Cadence Opus framework" (section 4.1): width, space and
# overlap.  Every number a generator needs is here, and the generators hold
# none of their own (same paper, section 4.3).
#
# Sources, named in a comment beside each entry:
#   [LR]   SG13G2 layout rules, by section (5.1 NWell, 5.5 Activ,
#          5.8 GatPoly, 5.10 pSD, 5.14 Cont, 5.16 Metal1, 5.17 Metal2-5,
#          5.19 Via1, 5.20 Via2, 5.25 TopMetal2, 7.2 latch-up, 3.1 grid),
#          read from the kit's
#          KLayout DRC deck: its rule-value table and its rule listings
#          (main rules, extra rules), which quote the sections.
#   [LYR]  the kit's KLayout layer definitions (DRC deck and layer map).
#   [MOD]  the kit's ngspice model card of sg13_lv_nmos (the instance
#          defaults of subcircuit sg13_lv_nmos).

# --- Width: minimum (or fixed) size of one shape -------------------------
WIDTH = {
    "Gat.a":  0.13 * UM,  # [LR 5.8]  Gat.a  min. GatPoly width (= min. L)
    "Gat.a1": 0.13 * UM,  # [LR 5.8]  Gat.a1 min. GatPoly width for channel length of 1.2 V NFET
    "Act.a":  0.15 * UM,  # [LR 5.5]  Act.a  min. Activ width
    "Cnt.a":  0.16 * UM,  # [LR 5.14] Cnt.a  min. and max. Cont width (contacts are fixed squares)
    "M1.a":   0.16 * UM,  # [LR 5.16] M1.a   min. Metal1 width
    "M1.d":   0.09 * UM * UM,   # [LR 5.16] M1.d  min. Metal1 area (um^2)
    "M1.g":   0.20 * UM,  # [LR 5.16] M1.g   min. width of 45-degree bent Metal1 ...
    "M1.g_min": 0.50 * UM,  # [LR 5.16]      ... longer than this
    "V1.a":   0.19 * UM,  # [LR 5.19] V1.a   min. and max. Via1 width
    "M2.a":   0.20 * UM,  # [LR 5.17] Mn.a   min. Metal2 width
    "M2.d":   0.144 * UM * UM,  # [LR 5.17] Mn.d  min. Metal2 area (um^2)
    "Act.d":  0.122 * UM * UM,  # [LR 5.5] Act.d  min. Activ area (um^2)
    "pSD.a":  0.31 * UM,  # [LR 5.10] pSD.a  min. pSD width
    "pSD.k":  0.25 * UM * UM,   # [LR 5.10] pSD.k  min. pSD area (um^2)
    "M3.a":   0.20 * UM,  # [LR 5.17] M3.a   min. Metal3 width
    "V2.a":   0.19 * UM,  # [LR 5.20] V2.a   min. and max. Via2 width
    "NW.a":   0.62 * UM,  # [LR 5.1]  NW.a   min. NWell width
    "Gat.e":  0.09 * UM * UM,   # [LR 5.8] Gat.e  min. GatPoly area (um^2)
}

# --- Space: minimum distance between two shapes --------------------------
SPACE = {
    "Act.b":  0.21 * UM,  # [LR 5.5]  Act.b  min. Activ space or notch
    "Gat.b":  0.18 * UM,  # [LR 5.8]  Gat.b  min. GatPoly space or notch
    "Gat.d":  0.07 * UM,  # [LR 5.8]  Gat.d  min. GatPoly space to Activ
    "Cnt.b":  0.18 * UM,  # [LR 5.14] Cnt.b  min. Cont space
    "Cnt.f":  0.11 * UM,  # [LR 5.14] Cnt.f  min. Cont on Activ space to GatPoly (contact-to-gate)
    "M1.b":   0.18 * UM,  # [LR 5.16] M1.b   min. Metal1 space or notch
    "M1.i":   0.22 * UM,  # [LR 5.16] M1.i   min. space of Metal1 lines, one bent by 45 degrees
    # a hole in Activ is a space inside one shape, so its area rule is here
    "Act.e":  0.15 * UM * UM,   # [LR 5.5] Act.e  min. Activ enclosed area (um^2)
    "Cnt.e":  0.14 * UM,  # [LR 5.14] Cnt.e  min. Cont on GatPoly space to Activ
    "V1.b":   0.22 * UM,  # [LR 5.19] V1.b   min. Via1 space
    "pSD.d":  0.18 * UM,  # [LR 5.10] pSD.d  min. pSD space to unrelated N+Activ in PWell
    "pSD.j":  0.30 * UM,  # [LR 5.10] pSD.j  min. pSD space to NFET gate
    "M2.b":   0.21 * UM,  # [LR 5.17] Mn.b   min. Metal2 space or notch
    # wide-metal space: the space beside a line wider than _w over a
    # parallel run longer than _cr
    "M1.e":    0.22 * UM,  # [LR 5.16] M1.e  min. space beside wide Metal1
    "M1.e_w":  0.30 * UM,  # [LR 5.16]       ... wider than
    "M1.e_cr": 1.00 * UM,  # [LR 5.16]       ... over a run longer than
    "M1.f":    0.60 * UM,  # [LR 5.16] M1.f  min. space beside very wide Metal1
    "M1.f_w":  10.0 * UM,
    "M1.f_cr": 10.0 * UM,
    "M2.e":    0.24 * UM,  # [LR 5.17] Mn.e  as M1.e, Metal2 to Metal5
    "M2.e_w":  0.39 * UM,
    "M2.e_cr": 1.00 * UM,
    "M2.f":    0.60 * UM,  # [LR 5.17] Mn.f  as M1.f, Metal2 to Metal5
    "M2.f_w":  10.0 * UM,
    "M2.f_cr": 10.0 * UM,
    "TM2.bR":    5.0 * UM,  # [LR 5.25] TM2.bR min. space beside wide TopMetal2
    "TM2.bR_w":  5.0 * UM,
    "TM2.bR_cr": 50.0 * UM,
    "LU.b":   20.0 * UM,  # [LR 7.2]  LU.b   max. distance of N+Activ in PWell to a substrate tie
    "M3.b":   0.21 * UM,  # [LR 5.17] M3.b   min. Metal3 space or notch
    "V2.b":   0.22 * UM,  # [LR 5.20] V2.b   min. Via2 space
    "NW.b":   0.62 * UM,  # [LR 5.1]  NW.b   min. NWell space or notch (same net)
    "NW.d":   0.31 * UM,  # [LR 5.1]  NW.d   min. NWell space to external N+Activ
    "NW.f":   0.24 * UM,  # [LR 5.1]  NW.f   min. NWell space to substrate tie in P+Activ
    "pSD.b":  0.31 * UM,  # [LR 5.10] pSD.b  min. pSD space or notch
    "pSD.d1": 0.03 * UM,  # [LR 5.10] pSD.d1 min. pSD space to N+Activ in NWell
    "Cnt.g1": 0.09 * UM,  # [LR 5.14] Cnt.g1 min. pSD space to Cont on nSD-Activ
}

# --- Overlap: enclosure or extension of one layer over another -----------
OVERLAP = {
    "Act.c":  0.23 * UM,  # [LR 5.5]  Act.c  min. Activ drain/source extension (beyond GatPoly)
    "Gat.c":  0.18 * UM,  # [LR 5.8]  Gat.c  min. GatPoly extension over Activ (end cap)
    "Cnt.c":  0.07 * UM,  # [LR 5.14] Cnt.c  min. Activ enclosure of Cont
    "M1.c":   0.00 * UM,  # [LR 5.16] M1.c   min. Metal1 enclosure of Cont
    "M1.c1":  0.05 * UM,  # [LR 5.16] M1.c1  min. Metal1 endcap enclosure of Cont
    "Cnt.d":  0.07 * UM,  # [LR 5.14] Cnt.d  min. GatPoly enclosure of Cont
    "V1.c":   0.01 * UM,  # [LR 5.19] V1.c   min. Metal1 enclosure of Via1
    "V1.c1":  0.05 * UM,  # [LR 5.19] V1.c1  min. Metal1 endcap enclosure of Via1
    "M2.c":   0.005 * UM,  # [LR 5.17] Mn.c  min. Metal2 enclosure of Via1
    "M2.c1":  0.05 * UM,  # [LR 5.17] Mn.c1  min. Metal2 endcap enclosure of Via1
    "pSD.c1": 0.03 * UM,  # [LR 5.10] pSD.c1 min. pSD enclosure of P+Activ in PWell
    "V2.c":   0.005 * UM,  # [LR 5.20] V2.c  min. Metal2 enclosure of Via2
    "V2.c1":  0.05 * UM,  # [LR 5.20] V2.c1  min. Metal2 endcap enclosure of Via2
    "M3.c":   0.005 * UM,  # [LR 5.17] M3.c  min. Metal3 enclosure of Via2
    "M3.c1":  0.05 * UM,  # [LR 5.17] M3.c1  min. Metal3 endcap enclosure of Via2
    "NW.c":   0.31 * UM,  # [LR 5.1]  NW.c   min. NWell enclosure of P+Activ
    "NW.e":   0.24 * UM,  # [LR 5.1]  NW.e   min. NWell enclosure of NWell tie in N+Activ
    "pSD.c":  0.18 * UM,  # [LR 5.10] pSD.c  min. pSD enclosure of P+Activ in NWell
    "pSD.i":  0.30 * UM,  # [LR 5.10] pSD.i  min. pSD enclosure of PFET gate
    "Cnt.g2": 0.09 * UM,  # [LR 5.14] Cnt.g2 min. pSD overlap of Cont on pSD-Activ
}

# --- Grid -----------------------------------------------------------------
GRID = 0.005 * UM         # [LR 3.1]  drawing grid, 5 nm
COLUMN_PITCH = 3.1 * UM   # bitcell column pitch, four columns to a slice

# --- Kit instance defaults of sg13_lv_nmos, for the folded comparison -----
# The model card computes as/ad/ps/pd of a folded device from these when
# as is not given.  They are the rule sums below, which is a check on the
# reading of the rules (tests/test_waffle.py asserts it):
#   z1 = Cnt.c + Cnt.a + Cnt.f   outer source/drain stripe
#   z2 = Cnt.a + 2*Cnt.f         inner stripe shared by two fingers
KIT = {
    "z1":   0.34 * UM,        # [MOD] sg13_lv_nmos z1=0.34e-6
    "z2":   0.38 * UM,        # [MOD] sg13_lv_nmos z2=0.38e-6
    "wmin": 0.15 * UM,        # [MOD] sg13_lv_nmos wmin=0.15e-6 (= Act.a)
}

# --- The waffle's own choices, derived from the rules above ---------------
# Symbols as in the paper's section 6, "Waffle shaped transistor", but dg,
# hw and vw are the lengths of the drawn gate pieces over Activ.  Every gate
# crossing sits over field oxide in a square Activ hole, because the kit
# forbids a non-rectangular gate over Activ (Gat.f); each gate piece then
# runs from hole edge to hole edge (dg) or from a hole edge to the Activ
# outline (hw, vw), and the crossings add no width (gc = 0).


def _grid_up(x):
    return math.ceil(x / GRID - 1e-6) * GRID


# hole: the smallest square that meets Act.e and the Activ notch rule
_HOLE = _grid_up(max(math.sqrt(SPACE["Act.e"]), SPACE["Act.b"]))

# source pad: Metal1 over a contact with Via1 on it, square, of M1.d area
_PAD_SOURCE = _grid_up(max(WIDTH["Cnt.a"] + 2 * OVERLAP["M1.c1"],
                           WIDTH["V1.a"] + 2 * OVERLAP["V1.c1"],
                           math.sqrt(WIDTH["M1.d"])))

# drain lines run at 45 degrees (and are longer than M1.g_min);
# line_offset is half their extent along x
_LINE_OFFSET = _grid_up(max(WIDTH["M1.a"], WIDTH["M1.g"]) * math.sqrt(2) / 2)

# gate pitch: a drain line between two source pads keeps M1.i to both
# (the diagonal Metal1 rule sets dg, as the paper expects), the contact
# clears the notched corner by Cnt.c, and Activ between holes keeps Act.a
_PITCH = _grid_up(max(_PAD_SOURCE + _LINE_OFFSET + math.sqrt(2) * SPACE["M1.i"],
                      _HOLE + WIDTH["Cnt.a"] + math.sqrt(2) * OVERLAP["Cnt.c"],
                      _HOLE + WIDTH["Act.a"]))

WAFFLE = {
    # gc: share of a gate crossing counted as width; the crossings lie on
    # field oxide, so none
    "gc": 0.0,
    # hole: side of the square Activ hole at each crossing (Act.e, Act.b)
    "hole": _HOLE,
    # dg: inner gate piece, from hole to hole (gate pitch less the hole)
    "dg": _PITCH - _HOLE,
    # hw, vw: end pieces of the horizontal and vertical gates, from the hole
    # to the Activ outline; the edge contact keeps the pitch of the inner
    # ones and Cnt.c to the outline.  Larger values draw larger edge openings.
    "hw": (_PITCH - _HOLE + WIDTH["Cnt.a"]) / 2 + OVERLAP["Cnt.c"],
    "vw": (_PITCH - _HOLE + WIDTH["Cnt.a"]) / 2 + OVERLAP["Cnt.c"],
    # Metal1: square pads on the source contacts (Via1 on each, Metal2
    # rows above), square pads on the drain contacts joined by 45-degree lines
    "pad_source": _PAD_SOURCE,
    # the drain pad holds the ends of its lines (twice line_offset)
    "pad_drain": max(WIDTH["Cnt.a"] + 2 * OVERLAP["M1.c1"], 2 * _LINE_OFFSET),
    "line_offset": _LINE_OFFSET,
}

# --- GDS layers (layer, datatype) -----------------------------------------
LAYERS = {                      # [LYR] the kit's KLayout layer definitions
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":    (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
    "Via2":      (29, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3":      (49, 0),
    "Via4":      (66, 0),
    "Metal4.text": (50, 25),
    "Metal5.text": (67, 25),
}

RULES = {
    "layers": LAYERS,
    "width": WIDTH,
    "space": SPACE,
    "overlap": OVERLAP,
    "grid": GRID,
    "column_pitch": COLUMN_PITCH,
    "kit": KIT,
    "waffle": WAFFLE,
}


def table():
    """A private copy of the rule table, to change one entry without
    touching the shared one (e.g. a different gc)."""
    return copy.deepcopy(RULES)

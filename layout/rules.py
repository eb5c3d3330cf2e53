"""SG13G2 rule table for the MIYO layout generators.

One table, grouped as the rule table of "Procedural analog layout
generators for the Cadence Opus framework" (section 4.1): width, space and
overlap.  Every number a generator needs is here; the generators hold none
of their own (same paper, section 4.3).

Units: metres, as ngspice wants them.  The kit states its rules in
micrometres; UM converts.

Sources, named in a comment beside each entry:
  [LR]   SG13G2 layout rules, by section (5.5 Activ, 5.8 GatPoly,
         5.14 Cont, 5.16 Metal1, 3.1 grid).  The values were read from the
         kit's KLayout DRC deck: its rule-value table and its rule
         listings (main rules, extra rules), which quote the sections.
  [MOD]  the kit's ngspice model card of sg13_lv_nmos (the instance
         defaults of subcircuit sg13_lv_nmos).
"""

import copy

UM = 1e-6  # the kit's rules are in micrometres

# --- Width: minimum (or fixed) size of one shape -------------------------
WIDTH = {
    "Gat.a":  0.13 * UM,  # [LR 5.8]  Gat.a  min. GatPoly width (= min. L)
    "Gat.a1": 0.13 * UM,  # [LR 5.8]  Gat.a1 min. GatPoly width for channel length of 1.2 V NFET
    "Act.a":  0.15 * UM,  # [LR 5.5]  Act.a  min. Activ width
    "Cnt.a":  0.16 * UM,  # [LR 5.14] Cnt.a  min. and max. Cont width (contacts are fixed squares)
    "M1.a":   0.16 * UM,  # [LR 5.16] M1.a   min. Metal1 width
}

# --- Space: minimum distance between two shapes --------------------------
SPACE = {
    "Act.b":  0.21 * UM,  # [LR 5.5]  Act.b  min. Activ space or notch
    "Gat.b":  0.18 * UM,  # [LR 5.8]  Gat.b  min. GatPoly space or notch
    "Gat.d":  0.07 * UM,  # [LR 5.8]  Gat.d  min. GatPoly space to Activ
    "Cnt.b":  0.18 * UM,  # [LR 5.14] Cnt.b  min. Cont space
    "Cnt.f":  0.11 * UM,  # [LR 5.14] Cnt.f  min. Cont on Activ space to GatPoly (contact-to-gate)
    "M1.b":   0.18 * UM,  # [LR 5.16] M1.b   min. Metal1 space or notch
}

# --- Overlap: enclosure or extension of one layer over another -----------
OVERLAP = {
    "Act.c":  0.23 * UM,  # [LR 5.5]  Act.c  min. Activ drain/source extension (beyond GatPoly)
    "Gat.c":  0.18 * UM,  # [LR 5.8]  Gat.c  min. GatPoly extension over Activ (end cap)
    "Cnt.c":  0.07 * UM,  # [LR 5.14] Cnt.c  min. Activ enclosure of Cont
    "M1.c":   0.00 * UM,  # [LR 5.16] M1.c   min. Metal1 enclosure of Cont
    "M1.c1":  0.05 * UM,  # [LR 5.16] M1.c1  min. Metal1 endcap enclosure of Cont
}

# --- Grid -----------------------------------------------------------------
GRID = 0.005 * UM         # [LR 3.1]  drawing grid, 5 nm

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
# Symbols as in the paper's section 6, "Waffle shaped transistor".
WAFFLE = {
    # gc: share of a gate crossing (an L x L square of GatPoly on Activ)
    # counted as channel width for each of the two crossing segments,
    # 0 <= gc <= 1.  No kit rule gives it: the crossing square meets the
    # diffusion only at its four corners, so it is taken midway; trim it
    # against extraction or measurement.
    "gc": 0.5,
    # dg: diffusion opening between two parallel gates, one contact wide:
    # the contact plus its space to the gate on both sides.
    "dg": WIDTH["Cnt.a"] + 2 * SPACE["Cnt.f"],
    # hw, vw: external widths of the edge source/drain (beyond the outermost
    # vertical, horizontal gate): space to the gate, contact, Activ
    # enclosure of the contact; never less than the drain/source extension.
    "hw": max(OVERLAP["Act.c"],
              SPACE["Cnt.f"] + WIDTH["Cnt.a"] + OVERLAP["Cnt.c"]),
    "vw": max(OVERLAP["Act.c"],
              SPACE["Cnt.f"] + WIDTH["Cnt.a"] + OVERLAP["Cnt.c"]),
}

RULES = {
    "width": WIDTH,
    "space": SPACE,
    "overlap": OVERLAP,
    "grid": GRID,
    "kit": KIT,
    "waffle": WAFFLE,
}


def table():
    """A private copy of the rule table, to change one entry without
    touching the shared one (e.g. a different gc)."""
    return copy.deepcopy(RULES)

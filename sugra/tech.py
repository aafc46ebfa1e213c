# ------------------------------------------------------------------
# tech.py    sky130 layers and the rules Sugra draws with
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
VIA4  = (71, 44)
MET5  = (72, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
CAPM  = (89, 44)
RPM   = (86, 20)
RBODY = (66, 13)
PRBND = (235, 4)

LABEL = {
    LI:   (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
    MET3: (70, 5),
    MET4: (71, 5),
    MET5: (72, 5),
}

PIN = {
    LI:   (67, 16),
    MET1: (68, 16),
    MET2: (69, 16),
    MET3: (70, 16),
    MET4: (71, 16),
    MET5: (72, 16),
}

# ------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------

GRID = 0.005

# width and spacing of each routing layer
WIDTH = {
    LI:   0.17,   # li.1
    MET1: 0.14,   # m1.1
    MET2: 0.14,   # m2.1
    MET3: 0.30,   # m3.1
    MET4: 0.30,   # m4.1
    MET5: 1.60,   # m5.1
}
SPACE = {
    LI:   0.17,   # li.3
    MET1: 0.14,   # m1.2
    MET2: 0.14,   # m2.2
    MET3: 0.30,   # m3.2
    MET4: 0.30,   # m4.2
    MET5: 1.60,   # m5.2
}
AREA = {
    LI:   0.0561,  # li.6
    MET1: 0.083,   # m1.6
    MET2: 0.0676,  # m2.6
    MET3: 0.24,    # m3.6
    MET4: 0.24,    # m4.4a
    MET5: 4.0,     # m5.4
}

# cuts between routing layers: (size, spacing, enclosure below on all
# sides, below on two opposite sides, above on all sides, above on two
# opposite sides)
CUT = {
    (LI, MET1): (MCON, 0.17, 0.19,      # ct.1, ct.2
                 0.0, 0.0,              # li encloses mcon (ct.4 is 0)
                 0.03, 0.06),           # m1.4, m1.5
    (MET1, MET2): (VIA1, 0.15, 0.17,    # via.1a, via.2
                   0.055, 0.085,        # via.4a, via.5a
                   0.055, 0.085),       # m2.4, m2.5
    (MET2, MET3): (VIA2, 0.20, 0.20,    # via2.1a, via2.2
                   0.04, 0.085,         # via2.4, via2.4a
                   0.065, 0.065),       # m3.4
    (MET3, MET4): (VIA3, 0.20, 0.20,    # via3.1, via3.2
                   0.06, 0.09,          # via3.4, via3.5
                   0.065, 0.065),       # m4.3
    (MET4, MET5): (VIA4, 0.80, 0.80,    # via4.1, via4.2
                   0.19, 0.19,          # via4.4
                   0.31, 0.31),         # m5.3
}

STACK = (LI, MET1, MET2, MET3, MET4, MET5)

# MIM capacitors
CAPM_SPACE       = 1.20   # capm.2b, units on one bottom plate sheet
CAPM_METAL_SPACE = 0.50   # capm.11, capm to met3 that holds no capm

# taps
TAP_WIDTH       = 0.41   # licon.1 0.17 with licon.7 0.12 each side
NWELL_TAP_ENC   = 0.18   # difftap.10
NWELL_WIDTH     = 0.84   # nwell.1
NWELL_SPACE     = 1.27   # nwell.2a
NWELL_DIFF_ENC  = 0.18   # difftap.8, p+ diff inside n-well
NWELL_NDIFF_SPC = 0.34   # difftap.9, n+ diff outside n-well
TAP_DISTANCE    = 15.0   # latchup rule, any device to its well tap

# smallest device sizes the generators accept
DEVICE_MINIMUM = {
    "nfet_01v8":    (("w", 0.42, "difftap.2"), ("l", 0.15, "poly.1a")),
    "pfet_01v8":    (("w", 0.42, "difftap.2"), ("l", 0.15, "poly.1a")),
    "cap_mim_m3_1": (("w", 1.0, "capm.1"), ("l", 1.0, "capm.1")),
    "res_high_po":  (("l", 0.5, "generator lmin"),),
    "ptap":         (("w", 0.41, "licon.7"),),
    "ntap":         (("w", 0.41, "licon.7"),),
}

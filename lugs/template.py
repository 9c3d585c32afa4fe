# ==============================================================
#  template.py  LUGS 12-track cell template from the rule table
# ==============================================================

from lugs.rules import nm

# --------------------------------------------------------------
#  Kit layers
# --------------------------------------------------------------
# Inner nodes are named by a text on the Metal1 drawing layer. The
# LEF writer reads only Metal1.text, so the name makes no pin.

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text":(8, 25),
    "Metal1.net": (8, 0),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "Recog.diode":(99, 31),
    "prBoundary": (189, 4),
}

# --------------------------------------------------------------
#  Fixed values of the library
# --------------------------------------------------------------
# Positions are integer nanometres, cell origin at the bottom
# left corner of the boundary.

TRACK_M1       = 420
TRACKS         = 12
HEIGHT         = TRACKS * TRACK_M1
SITE_NAME      = "lugs_site"
SITE_WIDTH     = 480
TRACK_M1_START = 210
TRACK_M2       = 480
TRACK_M2_START = 240
S_MIN          = 1000

# Rails match the kit's 0.44 um Metal1 rails, so that the kit's
# follow-pin width serves both libraries.
RAIL_WIDTH     = 440

# The widest NMOS finger sets the mid strips; the PMOS takes the
# rest of the height budget.
NMOS_WIDTH_MAX = 780


def metal1_track(k):
    return TRACK_M1_START + TRACK_M1 * k


def metal2_track(k):
    return TRACK_M2_START + TRACK_M2 * k


# --------------------------------------------------------------
#  Bands across the height
# --------------------------------------------------------------

CONTACT        = nm("Cnt.a")
CONTACT_SPACE  = nm("Cnt.b")
CONTACT_PITCH  = CONTACT + CONTACT_SPACE
GATE_LENGTH    = nm("Gat.a")

# Contacted gate band: Activ to pad contact, the contact, poly
# around it and poly to the next Activ.
GATE_BAND      = nm("Cnt.e") + CONTACT + nm("Cnt.d") + nm("Gat.d")

RAIL_ACTIV     = max(nm("Act.a"), CONTACT // 2 + nm("Cnt.c"))
RAIL_PSD       = RAIL_ACTIV + nm("pSD.c1")
STRIP          = nm("Act.a")

NMOS_BOTTOM    = RAIL_PSD + nm("pSD.j")
NMOS_TOP_MAX   = NMOS_BOTTOM + NMOS_WIDTH_MAX
PTAP_MID       = (NMOS_TOP_MAX + GATE_BAND, NMOS_TOP_MAX + GATE_BAND + STRIP)
PTAP_MID_PSD   = (PTAP_MID[0] - (nm("pSD.a") - STRIP) // 2,
                  PTAP_MID[1] + (nm("pSD.a") - STRIP) // 2)
NWELL_EDGE     = PTAP_MID[1] + nm("NW.f")
NTAP_MID       = (NWELL_EDGE + nm("NW.e"), NWELL_EDGE + nm("NW.e") + STRIP)
PMOS_BOTTOM    = NTAP_MID[1] + GATE_BAND
VDD_STRIP      = HEIGHT - RAIL_ACTIV
PMOS_TOP_MAX   = VDD_STRIP - nm("pSD.d1") - nm("pSD.i")
PMOS_WIDTH_MAX = PMOS_TOP_MAX - PMOS_BOTTOM

PMOS_PSD       = (NTAP_MID[1] + nm("pSD.d1"), VDD_STRIP - nm("pSD.d1"))
NWELL_TOP      = HEIGHT + RAIL_ACTIV + nm("NW.e")

# --------------------------------------------------------------
#  Gate pads
# --------------------------------------------------------------
# Each row's gate contacts sit in one band facing the middle of
# the cell; straps between the two bands are the input pins.

NMOS_PAD       = (PTAP_MID[0] - nm("Gat.d") - nm("Cnt.d") - CONTACT,
                  PTAP_MID[0] - nm("Gat.d") - nm("Cnt.d"))
PMOS_PAD       = (NTAP_MID[1] + nm("Gat.d") + nm("Cnt.d"),
                  NTAP_MID[1] + nm("Gat.d") + nm("Cnt.d") + CONTACT)
NMOS_PAD_POLY  = (NMOS_PAD[0] - nm("Cnt.d"), NMOS_PAD[1] + nm("Cnt.d"))
PMOS_PAD_POLY  = (PMOS_PAD[0] - nm("Cnt.d"), PMOS_PAD[1] + nm("Cnt.d"))
NMOS_PAD_MID   = (NMOS_PAD[0] + NMOS_PAD[1]) // 2
PMOS_PAD_MID   = (PMOS_PAD[0] + PMOS_PAD[1]) // 2
PAD_POLY       = CONTACT + 2 * nm("Cnt.d")

WIRE           = nm("M1.a")
WIRE_SPACE     = nm("M1.b")
WIRE_END       = CONTACT // 2 + nm("M1.c1")

# Diffusion contacts stop short of the pad band so that a contact
# bar under a pad keeps Metal1 spacing to the pad's strap.
NMOS_CONTACT_TOP    = NMOS_PAD[0] - nm("M1.c1") - WIRE_SPACE - nm("M1.c1")
PMOS_CONTACT_BOTTOM = PMOS_PAD[1] + nm("M1.c1") + WIRE_SPACE + nm("M1.c1")

# A horizontal jog across the PMOS row runs one Metal1 space above
# the strap ends; a column it passes under starts its contacts
# one space above the jog.
PMOS_JOG            = PMOS_PAD_MID + WIRE_END + WIRE_SPACE + WIRE // 2
PMOS_JOG_LIFT       = PMOS_JOG + WIRE // 2 + WIRE_SPACE + nm("M1.c1")

# The NMOS jog mirrors the PMOS one: one Metal1 space below the
# strap ends, over columns whose contacts stop one space below it.
NMOS_JOG            = NMOS_PAD_MID - WIRE_END - WIRE_SPACE - WIRE // 2
NMOS_JOG_LIFT       = NMOS_JOG - WIRE // 2 - WIRE_SPACE - nm("M1.c1")

# A PMOS column capped at two contacts at the foot of its finger
# leaves room for three Metal1 lanes over it. The third lane keeps
# M1.e from the wide VDD rail only when the contacts start below
# PMOS_CONTACT_BOTTOM, so a capped column must have no pad under it.
PMOS_CAP            = PMOS_BOTTOM + nm("Cnt.c") + 2 * CONTACT + CONTACT_SPACE
PMOS_LANE           = PMOS_CAP + nm("M1.c1") + WIRE_SPACE + WIRE // 2
OUTER_LANE          = HEIGHT - RAIL_WIDTH // 2 - nm("M1.e") - WIRE // 2

# --------------------------------------------------------------
#  Bands across the width
# --------------------------------------------------------------

SIDE_PSD_INNER = nm("pSD.a")
SIDE_PSD_OUTER = -nm("pSD.c1")
NMOS_EDGE_MIN  = SIDE_PSD_INNER + nm("pSD.d")
PMOS_PSD_EDGE  = STRIP + nm("pSD.d1")
PMOS_EDGE_MIN  = PMOS_PSD_EDGE + nm("pSD.c")
DEVICE_EDGE    = max(NMOS_EDGE_MIN, PMOS_EDGE_MIN)
NWELL_SIDE     = nm("NW.e")

# Column pitch along a finger row: contact, two contact-to-gate
# spaces and the gate.
COLUMN_END     = nm("Cnt.c") + CONTACT // 2
COLUMN_PITCH   = CONTACT + 2 * nm("Cnt.f") + GATE_LENGTH
GATE_OFFSET    = CONTACT // 2 + nm("Cnt.f")

# Nearest gate pad to a side edge: the pad poly keeps Gat.d from
# the side strip.
PAD_INNER      = STRIP + nm("Gat.d") + PAD_POLY // 2

# Channel tracks free for Metal1 jogs between the pad bands.
JOG_LOW        = metal1_track(4)
JOG_HIGH       = metal1_track(5)

# --------------------------------------------------------------
#  Antenna diode
# --------------------------------------------------------------
# The n-diode keeps pSD.j from the pSD of the rail and of the mid
# ptap strip. Its recognition layer overlaps it by as much as in
# the kit's antenna cell.

DIODE_BOTTOM   = NMOS_BOTTOM
DIODE_TOP      = PTAP_MID_PSD[0] - nm("pSD.j")
DIODE_MARK     = 20

# --------------------------------------------------------------
#  Field poly of an empty ring
# --------------------------------------------------------------
# Field GatPoly fills each region of a cell without devices, Gat.d
# inside the ring Activ on every side, and lifts the GatPoly
# density towards GFil.g.

FIELD_POLY_SIDE = STRIP + nm("Gat.d")
FIELD_POLY_NMOS = (RAIL_ACTIV + nm("Gat.d"), PTAP_MID[0] - nm("Gat.d"))
FIELD_POLY_PMOS = (NTAP_MID[1] + nm("Gat.d"), VDD_STRIP - nm("Gat.d"))


def height_budget():
    """Fixed bands of architecture 2.3, bottom to top, without the two fingers."""
    return [
        ("bottom ptap strip, inside the cell", RAIL_ACTIV),
        ("ptap pSD to NMOS gate",              nm("pSD.c1") + nm("pSD.j")),
        ("gate contact band above NMOS",       GATE_BAND),
        ("mid ptap strip",                     STRIP),
        ("ptap to NWell edge",                 nm("NW.f")),
        ("NWell edge to mid ntap strip",       nm("NW.e")),
        ("mid ntap strip",                     STRIP),
        ("gate contact band below PMOS",       GATE_BAND),
        ("PMOS gate to top ntap strip",        nm("pSD.i") + nm("pSD.d1")),
        ("top ntap strip, inside the cell",    RAIL_ACTIV),
    ]

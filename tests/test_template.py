# ==============================================================
#  test_template.py  Template positions recomputed from the rules
# ==============================================================

from lugs import template as t
from lugs.rules import nm

# Fixed bands of the height budget, architecture section 2.3
BUDGET_NM = [150, 330, 440, 150, 240, 240, 150, 440, 330, 150]

# The same bands from the rules that the architecture names for them
BUDGET_RULES = [
    ("bottom ptap strip, inside the cell", max(nm("Act.a"), nm("Cnt.a") // 2 + nm("Cnt.c"))),
    ("ptap pSD to NMOS gate",              nm("pSD.c1") + nm("pSD.j")),
    ("gate contact band above NMOS",       nm("Cnt.e") + nm("Cnt.a") + nm("Cnt.d") + nm("Gat.d")),
    ("mid ptap strip",                     nm("Act.a")),
    ("ptap to NWell edge",                 nm("NW.f")),
    ("NWell edge to mid ntap strip",       nm("NW.e")),
    ("mid ntap strip",                     nm("Act.a")),
    ("gate contact band below PMOS",       nm("Gat.d") + nm("Cnt.d") + nm("Cnt.a") + nm("Cnt.e")),
    ("PMOS gate to top ntap strip",        nm("pSD.i") + nm("pSD.d1")),
    ("top ntap strip, inside the cell",    max(nm("Act.a"), nm("Cnt.a") // 2 + nm("Cnt.c"))),
]


def test_height_is_twelve_metal1_tracks():
    assert t.HEIGHT == 5040 == 12 * 420


def test_height_budget_from_the_table():
    assert t.height_budget() == BUDGET_RULES
    assert [height for _, height in BUDGET_RULES] == BUDGET_NM

    fingers = t.HEIGHT - sum(BUDGET_NM)
    assert fingers == 2420
    assert t.NMOS_WIDTH_MAX + t.PMOS_WIDTH_MAX <= fingers


def test_largest_finger_pair_fills_the_budget():
    assert t.NMOS_WIDTH_MAX + t.PMOS_WIDTH_MAX == 2420
    assert t.NMOS_WIDTH_MAX >= 740 and t.PMOS_WIDTH_MAX >= 1120


def test_bands_stack_without_gaps():
    assert t.NMOS_BOTTOM == t.RAIL_ACTIV + nm("pSD.c1") + nm("pSD.j")
    assert t.PTAP_MID[0] == t.NMOS_TOP_MAX + t.GATE_BAND
    assert t.NWELL_EDGE == t.PTAP_MID[1] + nm("NW.f")
    assert t.NTAP_MID[0] == t.NWELL_EDGE + nm("NW.e")
    assert t.PMOS_BOTTOM == t.NTAP_MID[1] + t.GATE_BAND
    assert t.PMOS_TOP_MAX + nm("pSD.i") + nm("pSD.d1") == t.HEIGHT - t.RAIL_ACTIV


def test_side_strip_and_first_device():
    assert t.SIDE_PSD_INNER - t.SIDE_PSD_OUTER >= nm("pSD.a")
    assert t.DEVICE_EDGE == 490


def test_tracks():
    assert [t.metal1_track(k) for k in (0, 11)] == [210, 4830]
    assert [t.metal2_track(k) for k in (0, 3)] == [240, 1680]


def test_metal2_tracks_stay_on_the_tracks_in_a_mirrored_cell():
    for sites in range(1, 9):
        width = sites * t.SITE_WIDTH
        tracks = [t.metal2_track(k) for k in range(sites)]
        assert sorted(width - x for x in tracks) == tracks


def test_pad_bands_keep_contact_and_poly_rules():
    assert t.NMOS_PAD[0] - t.NMOS_TOP_MAX == nm("Cnt.e")
    assert t.PTAP_MID[0] - t.NMOS_PAD_POLY[1] == nm("Gat.d")
    assert t.PMOS_BOTTOM - t.PMOS_PAD[1] == nm("Cnt.e")
    assert t.PMOS_PAD_POLY[0] - t.NTAP_MID[1] == nm("Gat.d")


def test_pmos_jog_keeps_metal1_space_to_straps_and_lifted_contacts():
    strap_top = t.PMOS_PAD_MID + t.WIRE_END
    assert t.PMOS_JOG - t.WIRE // 2 - strap_top == nm("M1.b")
    assert t.PMOS_JOG_LIFT - nm("M1.c1") - (t.PMOS_JOG + t.WIRE // 2) == nm("M1.b")


def test_nmos_jog_keeps_metal1_space_to_straps_and_lifted_contacts():
    strap_bottom = t.NMOS_PAD_MID - t.WIRE_END
    assert strap_bottom - (t.NMOS_JOG + t.WIRE // 2) == nm("M1.b")
    assert t.NMOS_JOG - t.WIRE // 2 - (t.NMOS_JOG_LIFT + nm("M1.c1")) == nm("M1.b")


def test_nearest_pad_keeps_gate_poly_off_the_side_strip():
    assert t.PAD_INNER - t.PAD_POLY // 2 - t.STRIP == nm("Gat.d")


def test_opposite_sense_spacing_holds_across_the_mid_strips():
    assert t.PMOS_BOTTOM - t.NMOS_TOP_MAX >= t.S_MIN


def test_every_position_is_on_the_grid():
    values = [value for name, value in vars(t).items()
              if name.isupper() and name != "TRACKS" and isinstance(value, int)]
    values += [v for name, value in vars(t).items() if name.isupper() and isinstance(value, tuple)
               for v in value if isinstance(v, int)]
    assert all(value % 5 == 0 for value in values)

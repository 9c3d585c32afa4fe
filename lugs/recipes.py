# ==============================================================
#  recipes.py  Cell recipes of the LUGS cells
# ==============================================================

from dataclasses import dataclass, field

from lugs.rules import GRID_UM, nm
from lugs.template import (COLUMN_END, COLUMN_PITCH, GATE_LENGTH, GATE_OFFSET, JOG_HIGH, JOG_LOW, NMOS_JOG,
                           NMOS_JOG_LIFT, OUTER_LANE, PAD_INNER, PAD_POLY, PMOS_CAP, PMOS_JOG, PMOS_JOG_LIFT,
                           PMOS_LANE, WIRE, WIRE_SPACE, metal1_track, metal2_track)

GRID = round(GRID_UM * 1000)

# Centre distance of two Metal1 wires at minimum space
CLEAR = WIRE + WIRE_SPACE

# Centre distance of two gate pads at minimum poly space
PAD_PITCH = PAD_POLY + nm("Gat.b")


# A gate listed in widths takes its own width in nm; every other
# gate of the row takes the row's width. A gate of None cuts the
# diffusion between its two columns. A row with place puts its nets
# on those columns of the recipe, so a net that skips columns holds
# their diffusion, and the gate right of it moves with the next net.

@dataclass
class Row:
    width:  int
    nets:   list
    gates:  list
    bare:   tuple = ()
    lift:   dict = field(default_factory=dict)
    cap:    dict = field(default_factory=dict)
    pads:   dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    place:  tuple = ()

    def gate_width(self, index):
        return self.widths.get(index, self.width)

    def at(self, index):
        """Recipe column of the net index."""
        return self.place[index] if self.place else index


@dataclass(frozen=True)
class Device:
    kind:  str
    index: int
    gate:  str
    left:  str
    right: str
    width: int


@dataclass
class Recipe:
    name:       str
    sites:      int
    start:      int = 0
    nmos:       Row = None
    pmos:       Row = None
    pads:       dict = field(default_factory=dict)
    wires:      list = field(default_factory=list)
    inputs:     tuple = ()
    outputs:    tuple = ()
    nodes:      dict = field(default_factory=dict)
    logic:      list = field(default_factory=list)
    solid:      bool = False
    field_poly: bool = False
    diode:      bool = False
    sizing:     str = ""
    space:      dict = field(default_factory=dict)

    # A column listed in space holds that much more diffusion between
    # its two gates, and the columns right of it move over by as much.
    def column(self, index):
        before = sum(extra for column, extra in self.space.items() if column < index)
        return self.start + COLUMN_END + index * COLUMN_PITCH + before + self.front(index)

    def front(self, index):
        return self.space.get(index, 0) // (2 * GRID) * GRID

    def gate(self, index):
        """Left edge of the gate right of column index."""
        return self.column(index) + self.space.get(index, 0) - self.front(index) + GATE_OFFSET

    def end(self, index):
        """Right edge of the diffusion when column index is the last."""
        return self.column(index) + self.space.get(index, 0) - self.front(index) + COLUMN_END

    def begin(self, index):
        """Left edge of the diffusion when column index is the first."""
        return self.column(index) - self.front(index) - COLUMN_END

    def site(self, row, index):
        """Centre of the contact column of net index of row."""
        return self.column(row.at(index))

    def finger(self, row, index):
        """Left edge of gate index of row."""
        return self.gate(row.at(index + 1) - 1)


def devices(recipe):
    """One Device for each gate, NMOS row then PMOS row, each left to right."""
    found = []
    for kind in ("nmos", "pmos"):
        row = getattr(recipe, kind)
        if row is None:
            continue
        for index, gate in enumerate(row.gates):
            if gate is not None:
                found.append(Device(kind, index, gate, row.nets[index], row.nets[index + 1], row.gate_width(index)))
    return found


def column_on_track(index, track):
    """Start of the finger rows that puts contact column index on a Metal2 track."""
    return metal2_track(track) - COLUMN_END - index * COLUMN_PITCH


def strap(net, track, pad=None):
    """Input pin: a strap on a Metal2 track joining the two gate pads of net."""
    x = metal2_track(track)
    if pad is None or pad == x:
        return (net, [(x, "npad"), (x, "ppad")])
    return (net, [(pad, "npad"), (x, "npad"), (x, "ppad"), (pad, "ppad")])


# --------------------------------------------------------------
#  lugs_inv_1
# --------------------------------------------------------------

def inverter():
    recipe = Recipe("lugs_inv_1", sites=4, start=column_on_track(1, 2),
                    inputs=("A",), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("not", "Y", "A")],
                    sizing="Wn 0.64 and Wp 1.12 um, the least energy per cycle of the sizing sweep that keeps "
                           "the kit inverter's critical charge and delay bounds")
    recipe.nmos = Row(640,  ["VSS", "Y"], ["A"])
    recipe.pmos = Row(1120, ["VDD", "Y"], ["A"])
    y = recipe.column(1)
    recipe.pads = {"A": metal2_track(1)}
    recipe.wires = [strap("A", 1),
                    ("Y", [(y, "N"), (y, "P")])]
    return recipe


# --------------------------------------------------------------
#  lugs_nand2_1
# --------------------------------------------------------------

def nand2():
    recipe = Recipe("lugs_nand2_1", sites=5, start=column_on_track(1, 2),
                    inputs=("A", "B"), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("nand", "Y", "A", "B")],
                    sizing="Wn 0.76 and Wp 0.96 um, the least energy per cycle of its sizing search that meets "
                           "every study row at both corners")
    recipe.nmos = Row(760,  ["VSS", "n1", "Y"], ["B", "A"], bare=("n1",))
    recipe.pmos = Row(960,  ["VDD", "Y", "VDD"], ["B", "A"])
    c1, c2 = recipe.column(1), recipe.column(2)

    # Y crosses to the PMOS drain over the bare n1 column, below the
    # pad band, so that the A strap can sit right of it.
    recipe.pads = {"B": metal2_track(1), "A": metal2_track(3)}
    recipe.wires = [strap("B", 1), strap("A", 3),
                    ("Y", [(c2, "N"), (c1, ("N", c2)), (c1, "P")])]
    return recipe


# --------------------------------------------------------------
#  lugs_aoi21_1
# --------------------------------------------------------------

def aoi21():
    # The B pad sits left of the PMOS Y column, as near the side strip
    # as its poly may come; that column sets the start.
    recipe = Recipe("lugs_aoi21_1", sites=6, start=PAD_INNER + CLEAR - COLUMN_END,
                    inputs=("A1", "A2", "B"), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("and", "both", "A1", "A2"), ("nor", "Y", "both", "B")],
                    sizing="Wn 0.64 and Wp 1.16 um, the least energy per cycle of its sizing search that meets "
                           "every study row at both corners")
    recipe.nmos = Row(640,  ["VSS", "Y", "n1", "VSS"], ["B", "A1", "A2"], bare=("n1",))
    recipe.pmos = Row(1160, ["Y", "n2", "VDD", "n2"], ["B", "A1", "A2"], lift={2: PMOS_JOG_LIFT})
    c0, c1, c3 = recipe.column(0), recipe.column(1), recipe.column(3)
    b, a1 = c0 - CLEAR, c1 + CLEAR
    y = metal2_track(1)
    recipe.pads = {"B": b, "A1": a1, "A2": c3}
    recipe.wires = [strap("B", 0, b), strap("A1", 3, a1), strap("A2", 4, c3),
                    ("Y",  [(c1, "N"), (c1, JOG_LOW), (y, JOG_LOW), (y, ("P", c0))]),
                    ("n2", [(c1, PMOS_JOG), (c3, PMOS_JOG)])]
    return recipe


# --------------------------------------------------------------
#  lugs_tie
# --------------------------------------------------------------

def tie():
    recipe = Recipe("lugs_tie", sites=4, start=column_on_track(1, 2),
                    outputs=("HI", "LO"), nodes={"HI": "high", "LO": "low"},
                    logic=[("buf", "HI", "1'b1"), ("buf", "LO", "1'b0")],
                    sizing="Wn 0.74 and Wp 1.12 um, the inverter's fingers, near the kit ties' output devices")
    recipe.nmos = Row(740,  ["LO", "VSS"], ["HI"])
    recipe.pmos = Row(1120, ["VDD", "HI"], ["LO"])
    c0, c1 = recipe.column(0), recipe.column(1)
    lo = metal2_track(1)
    recipe.pads = {"HI": c1, "LO": lo}
    recipe.wires = [("LO", [(c0, "N"), (c0, JOG_LOW), (lo, JOG_LOW), (lo, "ppad")]),
                    ("HI", [(c1, "P"), (c1, "npad")])]
    return recipe


# --------------------------------------------------------------
#  lugs_fill
# --------------------------------------------------------------

def fill():
    return Recipe("lugs_fill", sites=1, solid=True,
                  sizing="no devices, one site of solid tap for gaps of one site")


# --------------------------------------------------------------
#  lugs_fill_2
# --------------------------------------------------------------
# The ring alone keeps Activ density near that of the logic
# cells, where solid tap would hold about 90 % (AFil.g1, AFil.g3).
# Field poly inside the rings makes up the GatPoly that the logic
# cells lack against GFil.g.

def fill_2():
    return Recipe("lugs_fill_2", sites=2, field_poly=True,
                  sizing="no devices, the two rings with field GatPoly in their interior")


# --------------------------------------------------------------
#  lugs_diode
# --------------------------------------------------------------
# One n-diode fills the ptap ring's interior, and the ntap ring's
# interior stays empty. Three sites put the diode's middle, where
# its contacts and pin stand, on Metal2 track 1.

def diode():
    return Recipe("lugs_diode", sites=3, inputs=("A",), diode=True,
                  sizing="one n-diode of 0.46 x 0.84 um, the whole ptap ring interior of three sites, above "
                         "the 0.16 um2 that the kit's antenna rules count as a protection diode")


# --------------------------------------------------------------
#  lugs_nor2_1
# --------------------------------------------------------------

def nor2():
    recipe = Recipe("lugs_nor2_1", sites=5, start=column_on_track(1, 2),
                    inputs=("A", "B"), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("nor", "Y", "A", "B")],
                    sizing="Wn 0.64 um, Wp 1.28 um on A at VDD and 1.04 um on B at Y, the least energy per cycle "
                           "of its sizing search that meets every study row at both corners")
    recipe.nmos = Row(640,  ["VSS", "Y", "VSS"], ["A", "B"])
    recipe.pmos = Row(1040, ["VDD", "n1", "Y"], ["A", "B"], bare=("n1",), widths={0: 1280})
    c1, c2 = recipe.column(1), recipe.column(2)

    # Y climbs over the bare n1 column and jogs to the PMOS drain at
    # its lowest contact, above the pad band, so that the B strap can
    # sit right of it.
    recipe.pads = {"A": metal2_track(1), "B": metal2_track(3)}
    recipe.wires = [strap("A", 1), strap("B", 3),
                    ("Y", [(c1, "N"), (c1, ("P", c2)), (c2, "P")])]
    return recipe


# --------------------------------------------------------------
#  lugs_oai21_1
# --------------------------------------------------------------

def oai21():
    # The dual of lugs_aoi21_1 is drawn upside down. The bare column
    # sits in the PMOS stack, and the jog joins the two n1 columns
    # below the NMOS pads. A2 sits next to Y in the PMOS stack, as
    # in the kit's o21ai.
    recipe = Recipe("lugs_oai21_1", sites=6, start=PAD_INNER + CLEAR - COLUMN_END,
                    inputs=("A1", "A2", "B1"), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("or", "either", "A1", "A2"), ("nand", "Y", "either", "B1")],
                    sizing="Wn 0.64 and Wp 1.04 um, the least energy per cycle of its sizing search that meets "
                           "every study row at both corners")
    recipe.nmos = Row(640,  ["Y", "n1", "VSS", "n1"], ["B1", "A2", "A1"], lift={2: NMOS_JOG_LIFT})
    recipe.pmos = Row(1040, ["VDD", "Y", "p1", "VDD"], ["B1", "A2", "A1"], bare=("p1",))
    c0, c1, c3 = recipe.column(0), recipe.column(1), recipe.column(3)
    b1, a2 = c0 - CLEAR, c1 + CLEAR
    y = metal2_track(2)
    recipe.pads = {"B1": b1, "A2": a2, "A1": c3}
    recipe.wires = [strap("B1", 0, b1), strap("A2", 3, a2), strap("A1", 4, c3),
                    ("Y",  [(c0, "N"), (c0, JOG_LOW), (y, JOG_LOW), (y, ("P", c1))]),
                    ("n1", [(c1, NMOS_JOG), (c3, NMOS_JOG)])]
    return recipe


# --------------------------------------------------------------
#  lugs_inv_4
# --------------------------------------------------------------
# Four fingers a row, the Y columns between rail columns, and the A
# gates of each row joined by one poly comb to a pad at the left.
# Seven sites leave the five columns 40 nm of play, too little to put
# a Y column on a Metal2 track, so a stub on track 3 above the middle
# rail column carries the output's Via1.

def inverter_4():
    recipe = Recipe("lugs_inv_4", sites=7, start=column_on_track(2, 3),
                    inputs=("A",), outputs=("Y",), nodes={"Y": "high"},
                    logic=[("not", "Y", "A")],
                    sizing="Wn 4 x 0.72 and Wp 4 x 1.13 um, the least energy per cycle of its sizing search that "
                           "meets every study row at both corners")
    recipe.nmos = Row(720,  ["VSS", "Y", "VSS", "Y", "VSS"], ["A", "A", "A", "A"])
    recipe.pmos = Row(1130, ["VDD", "Y", "VDD", "Y", "VDD"], ["A", "A", "A", "A"])
    c1, c3 = recipe.column(1), recipe.column(3)
    y = metal2_track(3)
    recipe.pads = {"A": metal2_track(1)}
    recipe.wires = [strap("A", 1),
                    ("Y", [(c1, "N"), (c1, "P")]),
                    ("Y", [(c3, "N"), (c3, "P")]),
                    ("Y", [(c1, JOG_LOW), (c3, JOG_LOW)]),
                    ("Y", [(y, JOG_LOW), (y, metal1_track(5))])]
    return recipe


# --------------------------------------------------------------
#  lugs_buf_2
# --------------------------------------------------------------
# The first stage drives the inner node n1, and n1 drives two
# output fingers that share the X column. The A pad sits left of
# the n1 column and the n1 pad one Metal1 space left of the X
# column, so each poly bar reaches only its own gates.

def buffer_2():
    recipe = Recipe("lugs_buf_2", sites=6, start=PAD_INNER + CLEAR - COLUMN_END,
                    inputs=("A",), outputs=("X",), nodes={"X": "high", "n1": "low"},
                    logic=[("buf", "X", "A")],
                    sizing="output stage Wn 2 x 0.74 and Wp 2 x 1.12 um, the kit buf_2's; first stage Wn 0.64 and "
                           "Wp 1.12 um, the least energy per cycle of its sizing search that meets every study row "
                           "at both corners")
    recipe.nmos = Row(740,  ["n1", "VSS", "X", "VSS"], ["A", "n1", "n1"], widths={0: 640})
    recipe.pmos = Row(1120, ["n1", "VDD", "X", "VDD"], ["A", "n1", "n1"])
    c0, c2 = recipe.column(0), recipe.column(2)
    a, inner = c0 - CLEAR, c2 - CLEAR
    recipe.pads = {"A": a, "n1": inner}

    # X lies between Metal2 tracks, so a stub through the channel
    # carries it to track 4 for its Via1.
    track = metal2_track(4)
    recipe.wires = [strap("A", 0, a),
                    ("n1", [(inner, "npad"), (c0, "npad"), (c0, "ppad"), (inner, "ppad")]),
                    ("n1", [(c0, "N"), (c0, "P")]),
                    ("X",  [(c2, "N"), (c2, "P")]),
                    ("X",  [(c2, JOG_LOW), (track, JOG_LOW), (track, metal1_track(5))])]
    return recipe


# --------------------------------------------------------------
#  lugs_mux2_1
# --------------------------------------------------------------
# The select inverter drives Sb from the left end, and the output
# inverter reads nx at the right end. The consensus NMOS on A1
# between n1 and VSS holds nx low when A0 and A1 are both high,
# whatever Sb does, so an Sb strike in that state is masked. n1
# then has three devices, so the NMOS row is cut after the
# consensus device and n1 takes two contact columns, joined over
# the lifted VSS column between them. The PMOS VDD column spans
# the cut and the consensus device, so the rows line up again at
# the A0 gate.
#
# Three nets cross from the left end to the right over the PMOS
# row, nested so that no two meet: A1 from the consensus gate on
# the inner lane, S on the middle one and Sb on the outer one.

def mux2():
    recipe = Recipe("lugs_mux2_1", sites=14, start=metal2_track(1) - COLUMN_END,
                    space={1: 140, 2: 200, 6: 620, 7: 240},
                    inputs=("A0", "A1", "S"), outputs=("X",), nodes={"X": "high", "nx": "low"},
                    logic=[("not", "Sb", "S"), ("and", "pick0", "A0", "Sb"), ("and", "pick1", "A1", "S"),
                           ("or", "X", "pick0", "pick1")],
                    sizing="output inverter Wn 0.74 and Wp 1.12 um, the kit mux2's; select inverter Wn 0.64 and "
                           "Wp 0.84 um; complex gate Wn 0.64 um, Wp 1.36 um on S and 1.2 um on Sb at VDD and 1.0 um "
                           "at nx; consensus NMOS Wn 0.64 um; the least energy per cycle of its sizing search that "
                           "meets its study rows at both corners")
    column = recipe.column
    inner, middle, outer = PMOS_LANE, PMOS_LANE + CLEAR, OUTER_LANE

    # Left end: the S and Sb pads of the NMOS row, the lane ends one
    # clear step apart right of the VDD column, and the consensus pad.
    s_nmos = column(0) + CLEAR
    sb_nmos = s_nmos + PAD_PITCH
    sb_left = column(1) + CLEAR
    s_left = sb_left + CLEAR
    consensus = max(recipe.gate(2) + GATE_LENGTH // 2, sb_nmos + PAD_PITCH)

    # Right: the A0 pads one poly space past the PMOS S gate, the A1
    # strap, the S riser and the Sb pad, and the nx pads one poly
    # space past gate 6.
    a0 = recipe.gate(3) + GATE_LENGTH + nm("Gat.b") + PAD_POLY // 2
    a1, s = metal2_track(8), metal2_track(9)
    sb_right = s + CLEAR
    nx_pads = recipe.gate(6) + GATE_LENGTH + nm("Gat.b") + PAD_POLY // 2

    recipe.nmos = Row(640,  ["Sb", "VSS", "n1", "VSS", "n1", "nx", "n3", "VSS", "X"],
                      ["S", "Sb", "A1", None, "A0", "A1", "S", "nx"],
                      bare=("n3",), lift={1: NMOS_JOG_LIFT, 3: NMOS_JOG_LIFT, 7: NMOS_JOG_LIFT},
                      pads={0: s_nmos, 1: sb_nmos, 2: consensus, 4: a0, 5: a1, 6: s, 7: nx_pads}, widths={7: 740})
    recipe.pmos = Row(1120, ["Sb", "VDD", "p4", "nx", "p5", "VDD", "X"], ["S", "S", "A0", "A1", "Sb", "nx"],
                      place=(0, 1, 4, 5, 6, 7, 8), bare=("p4", "p5"), lift={1: PMOS_JOG_LIFT}, cap={3: PMOS_CAP},
                      pads={0: s_left, 1: s_left, 2: a0, 3: a1, 4: sb_right, 5: nx_pads},
                      widths={0: 840, 1: 1360, 2: 1000, 3: 1000, 4: 1200})
    c0, c2, c4, c5, c8 = (column(index) for index in (0, 2, 4, 5, 8))
    recipe.wires = [("Sb", [(c0, "N"), (c0, "P")]),
                    ("Sb", [(c0, NMOS_JOG), (sb_nmos, NMOS_JOG), (sb_nmos, "npad")]),
                    ("Sb", [(c0, PMOS_JOG), (sb_left, PMOS_JOG), (sb_left, outer), (sb_right, outer),
                            (sb_right, "ppad")]),
                    ("S",  [(s_nmos, "npad"), (s_nmos, JOG_HIGH), (s_left, JOG_HIGH), (s_left, middle),
                            (s, middle), (s, "npad")]),
                    ("A1", [(consensus, "npad"), (consensus, inner), (a1, inner), (a1, "npad")]),
                    ("n1", [(c2, NMOS_JOG), (c4, NMOS_JOG)]),
                    strap("A0", 6, a0),
                    ("nx", [(c5, "N"), (c5, "P")]),
                    ("nx", [(c5, NMOS_JOG), (nx_pads, NMOS_JOG), (nx_pads, "npad"), (nx_pads, "ppad")]),
                    ("X",  [(c8, "N"), (c8, "P")])]
    return recipe


RECIPES = {recipe.name: recipe for recipe in (inverter(), nand2(), aoi21(), tie(), fill(), fill_2(), nor2(),
                                               oai21(), inverter_4(), buffer_2(), mux2(), diode())}

# ==============================================================
#  rules.py  SG13G2 rule values used by the generator
# ==============================================================

from dataclasses import dataclass, fields

GRID_UM = 0.005
KINDS   = ("width", "space", "enclosure", "extension", "area")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name:    str
    value:   float
    kind:    str
    layers:  tuple
    section: str
    key:     str

    def __post_init__(self):
        for field in fields(self):
            if getattr(self, field.name) in (None, "", ()):
                raise RuleError(f"rule {self.name or '?'}: field '{field.name}' is missing")
        if self.kind not in KINDS:
            raise RuleError(f"rule {self.name}: kind '{self.kind}' is not one of {', '.join(KINDS)}")
        if self.value <= 0:
            raise RuleError(f"rule {self.name}: value {self.value} is not positive")
        if self.kind != "area" and round(self.value / GRID_UM, 6) % 1:
            raise RuleError(f"rule {self.name}: {self.value} um is off the {GRID_UM} um grid")

    @property
    def nm(self):
        scale = 1e6 if self.kind == "area" else 1e3
        return round(self.value * scale)


# --------------------------------------------------------------
#  Table
# --------------------------------------------------------------
# Sections are those of the SG13G2 Layout Rules; keys are those
# of the kit's DRC deck values (drc_rules in its JSON file).

TABLE = (
    #    name       value  kind         layers                   section  key
    Rule("NW.c",    0.31,  "enclosure", ("NWell", "Activ"),      "5.1",   "NW_c"),
    Rule("NW.d",    0.31,  "space",     ("NWell", "Activ"),      "5.1",   "NW_d"),
    Rule("NW.e",    0.24,  "enclosure", ("NWell", "Activ"),      "5.1",   "NW_e"),
    Rule("NW.f",    0.24,  "space",     ("NWell", "Activ"),      "5.1",   "NW_f"),
    Rule("Act.a",   0.15,  "width",     ("Activ",),              "5.5",   "Act_a"),
    Rule("Act.b",   0.21,  "space",     ("Activ",),              "5.5",   "Act_b"),
    Rule("Gat.a",   0.13,  "width",     ("GatPoly",),            "5.8",   "Gat_a"),
    Rule("Gat.b",   0.18,  "space",     ("GatPoly",),            "5.8",   "Gat_b"),
    Rule("Gat.c",   0.18,  "extension", ("GatPoly", "Activ"),    "5.8",   "Gat_c"),
    Rule("Gat.d",   0.07,  "space",     ("GatPoly", "Activ"),    "5.8",   "Gat_d"),
    Rule("pSD.a",   0.31,  "width",     ("pSD",),                "5.10",  "pSD_a"),
    Rule("pSD.c",   0.18,  "enclosure", ("pSD", "Activ"),        "5.10",  "pSD_c"),
    Rule("pSD.c1",  0.03,  "enclosure", ("pSD", "Activ"),        "5.10",  "pSD_c1"),
    Rule("pSD.d",   0.18,  "space",     ("pSD", "Activ"),        "5.10",  "pSD_d"),
    Rule("pSD.d1",  0.03,  "space",     ("pSD", "Activ"),        "5.10",  "pSD_d1"),
    Rule("pSD.i",   0.30,  "enclosure", ("pSD", "GatPoly"),      "5.10",  "pSD_i"),
    Rule("pSD.j",   0.30,  "space",     ("pSD", "GatPoly"),      "5.10",  "pSD_j"),
    Rule("Cnt.a",   0.16,  "width",     ("Cont",),               "5.14",  "Cnt_a"),
    Rule("Cnt.b",   0.18,  "space",     ("Cont",),               "5.14",  "Cnt_b"),
    Rule("Cnt.c",   0.07,  "enclosure", ("Activ", "Cont"),       "5.14",  "Cnt_c"),
    Rule("Cnt.d",   0.07,  "enclosure", ("GatPoly", "Cont"),     "5.14",  "Cnt_d"),
    Rule("Cnt.e",   0.14,  "space",     ("Cont", "Activ"),       "5.14",  "Cnt_e"),
    Rule("Cnt.f",   0.11,  "space",     ("Cont", "GatPoly"),     "5.14",  "Cnt_f"),
    Rule("M1.a",    0.16,  "width",     ("Metal1",),             "5.16",  "M1_a"),
    Rule("M1.b",    0.18,  "space",     ("Metal1",),             "5.16",  "M1_b"),
    Rule("M1.c1",   0.05,  "enclosure", ("Metal1", "Cont"),      "5.16",  "M1_c1"),
    Rule("M1.d",    0.09,  "area",      ("Metal1",),             "5.16",  "M1_d"),
    Rule("M1.e",    0.22,  "space",     ("Metal1",),             "5.16",  "M1_e"),
)


def check_table(table):
    names = [rule.name for rule in table]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RuleError(f"rules named twice: {', '.join(twice)}")
    return {rule.name: rule for rule in table}


RULES = check_table(TABLE)


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise RuleError(f"no rule named {name} in the table") from None


def nm(name):
    return rule(name).nm


# --------------------------------------------------------------
#  Comparison with the kit's deck values
# --------------------------------------------------------------

DECK_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def read_deck(path):
    import json
    with open(path) as handle:
        values = json.load(handle)
    if "drc_rules" not in values:
        raise RuleError(f"{path} has no drc_rules section")
    return values["drc_rules"]


def deck_mismatches(table, deck):
    problems = []
    if deck.get("grid") != GRID_UM:
        problems.append(f"grid: table {GRID_UM} um, deck {deck.get('grid')}")
    for entry in table:
        if entry.key not in deck:
            problems.append(f"{entry.name}: key {entry.key} is not in the deck")
        elif abs(deck[entry.key] - entry.value) > 1e-9:
            problems.append(f"{entry.name}: table {entry.value}, deck {deck[entry.key]}")
    return problems

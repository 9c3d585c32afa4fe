# ==============================================================
#  corners.py  Characterisation corners and their kit models
# ==============================================================

import os
from dataclasses import dataclass

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    mos:     str
    diode:   str


# --------------------------------------------------------------
#  Corner table
# --------------------------------------------------------------
# The first two are the CI corners of the sign-off limits; the
# fast corner is built by `make corners` only.

CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C",   "tt", 1.20,  25, "mos_tt", "dio_tt"),
    Corner("slow_1p08V_125C", "ss", 1.08, 125, "mos_ss", "dio_ss"),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40, "mos_ff", "dio_ff"),
)}

CI_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def model_lines(corner):
    models = os.path.join(MODELS, "models")
    return [f".lib {models}/cornerMOSlv.lib {corner.mos}",
            f".lib {models}/cornerMOShv.lib {corner.mos}",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib {corner.diode}",
            f".include {models}/sg13g2_bondpad.lib"]


# --------------------------------------------------------------
#  ngspice options of signoff's decks
# --------------------------------------------------------------
# Transients take the options of signoff's arcs decks. Their abstol
# is the current that charges signoff's 2 fF reference load to vdd
# within its 2 ns vector step, divided by 1000. The leakage deck
# takes the options of signoff's leakage deck. itl4 and itl1 bound
# the Newton iterations of a time point and of an operating point.

REFERENCE_LOAD = 2e-15
REFERENCE_STEP = 2e-9
SEED           = 1


def transient_options(vdd):
    abstol = REFERENCE_LOAD * vdd / REFERENCE_STEP / 1000
    return (f".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.3g} "
            f"itl4=10 seed={SEED}")


LEAKAGE_OPTIONS = f".option klu abstol=1e-9 vntol=1e-5 itl1=1000 seed={SEED}"

# Start-up lines of signoff's ngspice runs
SPICEINIT = ["set num_threads=1",
             "set ng_nomodcheck",
             "set norefvalue",
             "set numdgt=10",
             *(f"osdi {MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))]

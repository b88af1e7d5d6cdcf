"""SG13G2 layout facts: the layer map and the rule values the layout helpers draw to.

Pure Python (no KLayout import): used by the KLayout-side drawing helpers and by the Python-side
checks and fault injectors alike. Lengths are integer nanometres (the layout database unit is 1 nm).
"""

from __future__ import annotations

DBU_UM = 0.001
GRID_NM = 5

# name -> (layer, datatype)
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "PolyRes": (128, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25
# Metals that may carry pins, by drawing layer number.
PIN_METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "TopMetal1": 126}

# The metal stack from Metal1 up, and the via between each metal and the one above it.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# Rule values used when drawing (nm). Names follow the kit's rule names.
CNT_A = 160        # Cont size
CNT_B = 180        # Cont space
CNT_C = 70         # Activ enclosure of Cont
CNT_D = 70         # GatPoly enclosure of Cont
CNT_E = 140        # Cont on GatPoly space to Activ
M1_B = 180         # Metal1 space
M1_C1 = 50         # Metal1 endcap over Cont
V1_A = 190         # Via1 size
V1_B = 220         # Via1 space
V1_C1 = 50         # Metal1 endcap over Via1
M2_B = 210         # Metal2 space
M2_E = 240         # Metal2 space next to a line wider than 0.39 um
M2_C1 = 50         # Metal2 endcap over Via1
MN_D = 144000      # Metal2-5 minimum area (nm^2)
NW_B1 = 1800       # NWell space between wells of different nets
NW_E1 = 620        # NWell enclosure of an N+ tap inside ThickGateOx (the HV rule)
TM1_A = 1640       # TopMetal1 width
TAP_CNT_PITCH = CNT_A + 200  # contacts along a tap row or ring: 200 nm apart, over the 180 nm rule
GAT_C = 180        # GatPoly end cap over Activ
TGO_B = 270        # ThickGateOx space to Activ outside it
PSD_C1 = 30        # pSD enclosure of P+Activ
PSD_J1 = 400       # pSD space to an HV NFET gate
LU_B = 20000       # max distance from N+Activ to a substrate tie

# Metal pad that carries one Via1 column on a 0.16 um source/drain strip.
PAD_W = 300


def is_on_grid(value_nm: int, grid_nm: int = GRID_NM) -> bool:
    return value_nm % grid_nm == 0

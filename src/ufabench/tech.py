"""SG13G2 facts the generator relies on: design-rule values and the row template.

Rule values are the kit's (libs.tech/klayout/tech/drc, sg13g2_tech_default.json);
the row template (rails, ties, wells, pSD band) follows the kit's sg13g2_stdcell cells
so that our cells abut them. All lengths in um.
"""
import functools

# --- design rules (kit values) ---------------------------------------------------
MFG_GRID = 0.005

ACT_SPACE = 0.21          # Act.b
POLY_W = 0.13             # Gat.a, also L of sg13_lv devices
POLY_SPACE = 0.18         # Gat.b
POLY_ENDCAP = 0.18        # Gat.c  GatPoly extension over Activ
POLY_ACT_SPACE = 0.07     # Gat.d
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
ACT_CONT_ENC = 0.07       # Cnt.c
POLY_CONT_ENC = 0.07      # Cnt.d
PCONT_ACT_SPACE = 0.14    # Cnt.e
DCONT_POLY_SPACE = 0.11   # Cnt.f
M1_W = 0.16               # M1.a
M1_SPACE = 0.18           # M1.b
M1_WIDE_SPACE = 0.22      # M1.e (lines wider than 0.3 um, e.g. the rails)
M1_ENDCAP = 0.05          # M1.c1
M1_AREA = 0.09            # M1.d
VIA1 = 0.19               # V1.a
VIA1_SPACE = 0.22         # V1.b
M2_W = 0.20               # M2.a
M2_SPACE = 0.21           # M2.b
M2_AREA = 0.144           # M2.d
POLY_AREA = 0.09          # Gat.e

SPACING = {"poly": POLY_SPACE, "m1": M1_SPACE, "m2": M2_SPACE,
           "cont": CONT_SPACE, "via1": VIA1_SPACE}
MIN_AREA = {"poly": POLY_AREA, "m1": M1_AREA, "m2": M2_AREA}

# --- row template (as sg13g2_stdcell) ---------------------------------------------
CELL_H = 3.78
SITE_W = 0.48
RAIL_HW = 0.22            # rails 0.44 wide, centred on y = 0 and y = CELL_H
NWELL_Y0, NWELL_Y1 = 1.75, 4.17
NWELL_XEXT = 0.24
PSD_BAND = (1.76, 3.60)   # one full-width pSD band over the PMOS row
PSD_TIE = (-0.18, 0.18)   # pSD over the substrate tie
PSD_XEXT = 0.07
TIE_VSS = (-0.15, 0.15)   # substrate tie Activ strip under VSS
TIE_VDD = (3.63, 3.93)    # n-well tie Activ strip under VDD
TIE_CONT_X0, TIE_CONT_PITCH = 0.16, 0.48

# Device rows. NMOS Activ sits on N_ACT_Y0 (pSD.j: 0.30 from the tie's pSD), PMOS Activ
# hangs from P_ACT_Y1 (pSD.i: 0.30 inside the pSD band); limits from NW.c / NW.d.
N_ACT_Y0 = 0.48
N_ACT_Y1_MAX = 1.44
P_ACT_Y1 = 3.30
P_ACT_Y0_MIN = 2.06
N_W_MAX = round(N_ACT_Y1_MAX - N_ACT_Y0, 3)
P_W_MAX = round(P_ACT_Y1 - P_ACT_Y0_MIN, 3)
W_MIN = 0.30              # one contact with Cnt.c enclosure fits

# Routing grid. Columns: diffusion on even x indices, gates on odd ones, so a contacted gate
# pitch is 2 * PITCH_X (Cnt.f holds: 0.26-0.065-0.08 >= 0.11). Rows: the Metal1 pitch, so
# Metal1 wires and slim contact pads fit on every row.
PITCH_X = 0.26
PITCH_Y = M1_W + M1_SPACE  # 0.34

# Pin metal and the block router. OpenROAD's router lands a Via1 anywhere on a pin's Metal1
# (its via stays inside the cell), and the flow places filler and decap cells after routing,
# where the router could not see them. The kit's decaps keep their Metal1 FILLER_M1_INSET from
# their edge; the platform's widest Via1 has Metal1 VIA1_M1_HALF either side of its centre. So
# a router via on our pin clears a decap placed beside us (M1.b) only when its centre, and so
# every piece of pin Metal1, stays PIN_EDGE from our left and right edges. (The kit's own
# cells let the router come to 0.18 um.)
FILLER_M1_INSET = 0.13    # sg13g2_decap_4/_8: Metal1 0.13 um from the cell edge
VIA1_M1_HALF = 0.145      # Via1_XX / Via1_s: Metal1 0.29 um wide
PIN_EDGE = round(M1_SPACE - FILLER_M1_INSET + VIA1_M1_HALF, 3)   # 0.195
# The router accepts a Via1 landing only if Metal2 can leave it: it checks a Metal2 wire of
# three Metal2 widths from the via centre in at least one of the four directions.
PIN_ESCAPE = 3 * M2_W     # 0.6

X0 = 0.275                # first diffusion column: a Metal1 wire on it lies PIN_EDGE from the edge
X_MARGIN = X0             # the last column lies as far from the right edge
Y0 = 0.70                 # rows 0.70 .. 3.08, symmetric between the rails
NROWS = 8
M2_ROWS = range(0, NROWS)

# Shape half-sizes of routing resources (x, y).
HW = {"poly": POLY_W / 2, "m1": M1_W / 2, "m2": M2_W / 2}
PC_PAD = CONT / 2 + POLY_CONT_ENC                  # poly pad around a poly contact (square)
# Metal1 over a contact cut: M1.c1 end caps left and right, M1.c (0) above and below, so
# wires on the neighbouring rows pass at the Metal1 pitch.
PC_M1 = (CONT / 2 + M1_ENDCAP, CONT / 2)
DC_M1 = (CONT / 2 + M1_ENDCAP, CONT / 2)
V1_M1 = (VIA1 / 2 + 0.05, VIA1 / 2 + 0.01)         # V1.c1 / V1.c
V1_M2 = (VIA1 / 2 + 0.05, VIA1 / 2 + 0.005)        # M2.c1 / M2.c
V1_MAGIC = 0.10                                    # Magic's via1 area (cut 0.19 + 5 nm border)


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v / MFG_GRID) * MFG_GRID, 4)


def col_x(i: int) -> float:
    return snap(X0 + PITCH_X * i)


def row_y(j: int) -> float:
    return snap(Y0 + PITCH_Y * j)


def act_y(kind: str, w: float) -> tuple[float, float]:
    """Activ y-range of a device of width w: NMOS stand on N_ACT_Y0, PMOS hang from P_ACT_Y1."""
    if kind == "n":
        return N_ACT_Y0, snap(N_ACT_Y0 + w)
    return snap(P_ACT_Y1 - w), P_ACT_Y1


def gate_y(kind: str, w: float) -> tuple[float, float]:
    """GatPoly y-range of a gate: the Gat.c end caps, and toward the channel far enough to
    reach the first routing row clear of the Activ (where the router picks it up)."""
    a0, a1 = act_y(kind, w)
    if kind == "n":
        j = next(j for j in range(NROWS) if row_y(j) - POLY_W / 2 >= a1 - 1e-6)
        return snap(a0 - POLY_ENDCAP), snap(max(a1 + POLY_ENDCAP, row_y(j) + POLY_W / 2))
    j = next(j for j in reversed(range(NROWS)) if row_y(j) + POLY_W / 2 <= a0 + 1e-6)
    return snap(min(a0 - POLY_ENDCAP, row_y(j) - POLY_W / 2)), snap(a1 + POLY_ENDCAP)


def pc_rows(kind: str, w: float) -> list[int]:
    """Rows where a poly contact's pad clears this device's Activ (Gat.d) in the channel."""
    a0, a1 = act_y(kind, w)
    if kind == "n":
        return [j for j in range(NROWS) if row_y(j) - PC_PAD >= a1 + POLY_ACT_SPACE - 1e-6]
    return [j for j in range(NROWS) if row_y(j) + PC_PAD <= a0 - POLY_ACT_SPACE + 1e-6]


@functools.lru_cache(maxsize=None)
def split_gate_ok(wn: float, wp: float) -> bool:
    """Can an NMOS and a PMOS gate of different nets share a gate column? Both need a poly
    contact in the channel, the NMOS one below the PMOS one, pads POLY_SPACE apart."""
    return any(row_y(b) - row_y(a) >= 2 * PC_PAD + POLY_SPACE - 1e-6
               for a in pc_rows("n", wn) for b in pc_rows("p", wp))

# ------------------------------------------------------------------------------------------
# tia_core.py: core stage, feedback line and replica as one cell
# ------------------------------------------------------------------------------------------
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL2, METAL3, METAL4, VIA2, VIA3, Kit, label, rect  # noqa: E402
from tia_cs import draw_tia_cs  # noqa: E402
from tia_replica import draw_tia_replica  # noqa: E402
from tia_rf import draw_tia_rf  # noqa: E402

# --- floorplan ----------------------------------------------------------------------------
# the replica is the bottom band; the core stage and the feedback line sit on it, with the
# input pads of the two facing each other
BAND_GAP = 1.0
SIDE_GAP = 0.48
REPLICA_TOP = 50.0
CS_Y = REPLICA_TOP + BAND_GAP - 0.2      # tia_cs's own bottom edge is at y = 0.2
RF_X = 44.07 + SIDE_GAP
RF_Y = REPLICA_TOP + BAND_GAP
RF_WIDTH = 25.4
CS_TOP = CS_Y + 34.0
VIA = 0.19


def via(cell, layer, x, y):
    rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(cell, x, y, low, high):
    """Vias from metal `low` to metal `high` (2 to 4) with 0.4 um landing pads."""
    layers = {2: METAL2, 3: METAL3, 4: METAL4}
    cuts = {2: VIA2, 3: VIA3}
    for level in range(low, high):
        via(cell, cuts[level], x, y)
    for level in range(low, high + 1):
        rect(cell, layers[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(cell, x, y0, y1):
    """A Metal4 line from a Metal2 pad at y0 to one at y1."""
    stack(cell, x, y0, 2, 4)
    stack(cell, x, y1, 2, 4)
    rect(cell, METAL4, x - 0.2, y0, x + 0.2, y1)


def draw_tia_core(kit):
    top = gdstk.Cell("tia_core")
    top.add(gdstk.Reference(draw_tia_replica(kit), (0, 0)))
    top.add(gdstk.Reference(draw_tia_cs(kit), (0, CS_Y)))
    top.add(gdstk.Reference(draw_tia_rf(kit), (RF_X, RF_Y)))
    pad_y = REPLICA_TOP - 0.5
    cs_pad_y = CS_TOP - 0.5

    # --- input --------------------------------------------------------------------------
    # cs pad (43..44, 0.2..1.2) to rf pad (0..1.2, 1.5..2.7): one Metal2 step in the gap
    rect(top, METAL2, 43.0, CS_Y + 0.2, RF_X + 1.2, CS_Y + 1.2)
    rect(top, METAL2, RF_X, CS_Y + 0.2, RF_X + 1.2, RF_Y + 2.7)

    # --- control gate -------------------------------------------------------------------
    rect(top, METAL2, 50.7, REPLICA_TOP - 1.0, RF_X + 6.75, RF_Y + 1.0)

    # --- replica supplies and bias ------------------------------------------------------
    # Metal4 risers over the core stage to its top pads, Metal3 along its top edge
    riser(top, 20.5, pad_y, cs_pad_y)                              # vdd
    stack(top, 6.8, pad_y, 2, 4)                                   # pd
    rect(top, METAL4, 6.6, pad_y, 7.0, cs_pad_y)
    stack(top, 6.8, cs_pad_y, 3, 4)
    rect(top, METAL3, 2.0, cs_pad_y - 0.2, 7.0, cs_pad_y + 0.2)
    stack(top, 2.0, cs_pad_y, 2, 3)
    vbp_y = CS_TOP - 1.6                                           # vbp
    stack(top, 3.84, pad_y, 2, 4)
    rect(top, METAL4, 3.64, pad_y, 4.04, vbp_y)
    stack(top, 3.84, vbp_y, 3, 4)
    rect(top, METAL3, 3.64, vbp_y - 0.2, 38.5, vbp_y + 0.2)
    stack(top, 38.3, vbp_y, 3, 4)
    rect(top, METAL4, 38.1, vbp_y, 38.5, cs_pad_y)
    stack(top, 38.3, cs_pad_y, 2, 4)
    vss_y = CS_TOP - 2.6                                           # vss
    stack(top, 8.79, pad_y, 2, 4)
    rect(top, METAL4, 8.59, pad_y, 8.99, vss_y)
    stack(top, 8.79, vss_y, 3, 4)
    rect(top, METAL3, 8.59, vss_y - 0.2, 41.1, vss_y + 0.2)
    stack(top, 40.9, vss_y, 3, 4)
    body_y = RF_Y + 29.0                                           # the line's body
    rect(top, METAL4, 40.7, body_y - 0.2, 41.1, cs_pad_y)
    stack(top, 40.9, cs_pad_y, 2, 4)
    rf_b = RF_X + RF_WIDTH - 0.5
    rect(top, METAL4, 40.7, body_y - 0.2, rf_b + 0.2, body_y + 0.2)
    stack(top, rf_b, body_y, 2, 4)

    # --- ports --------------------------------------------------------------------------
    ports = {
        "in": (43.5, CS_Y + 0.7), "xo": (0.7, cs_pad_y), "fb": (RF_X + 12.5, RF_Y + 29.6),
        "vctrl": (51.2, pad_y), "vo": (59.11, pad_y), "vbp": (38.3, cs_pad_y),
        "vbpc": (8.7, cs_pad_y), "vbn": (10.66, pad_y), "vbnc": (39.55, cs_pad_y),
        "vhold": (43.5, cs_pad_y), "pd": (2.0, cs_pad_y), "vdd": (20.5, cs_pad_y),
        "vss": (40.9, cs_pad_y),
    }
    for name, (x, y) in ports.items():
        rect(top, METAL2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        label(top, name, METAL2, x, y)
    return top


if __name__ == "__main__":
    kit = Kit()
    kit.write(draw_tia_core(kit), "build/gds/tia_core.gds")

# ------------------------------------------------------------------------------------------
# tia_cs.py: core stage layout, cascoded common source
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX,
                 TOPMETAL1, VIA1, VIA2, VIA3, VIA4, Kit, label, place, rect)

TOPVIA1 = (125, 0)

# --- floor plan (um) ----------------------------------------------------------------------
ROW1 = 1.7            # XMP2 active bottom
NMOS = 1.06           # XMC, XM1 active bottom; 0.62 + 0.62 under the load well
ROW2 = 12.3           # XMP1 lower row
ROW3 = 23.1           # XMP1 upper row, its strips run on from ROW2
FINGER = 10.0
LOAD_X = 9.62         # first PMOS active
TAP_GAP = 1.5         # n-well tie column between the XMP1 halves
XMC_X = 27.88
XM1_X = 36.56
RES_Y = 6.6           # rppd segment bottoms
RES_PITCH = 1.2
TOP = 33.0            # pads span TOP..TOP + 1


# --- primitives ---------------------------------------------------------------------------
def box(cell, layer, x, y, half_x, half_y):
    rect(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def contact(cell, x, y):
    box(cell, CONT, x, y, 0.08, 0.08)


def via1(cell, x, y):
    box(cell, VIA1, x, y, 0.095, 0.095)
    box(cell, METAL1, x, y, 0.145, 0.145)
    box(cell, METAL2, x, y, 0.145, 0.145)


# Via1 column on a 0.16 um strip, one Metal1 pad over all of it (V1.c1, no notches)
def strip_vias(cell, x_strip, y0, y1):
    n = max(1, int((y1 - y0 - 0.19) / 0.41) + 1)
    start = (y0 + y1) / 2 - (n - 1) * 0.41 / 2
    for i in range(n):
        via1(cell, x_strip + 0.08, start + i * 0.41)
    rect(cell, METAL1, x_strip - 0.065, start - 0.145, x_strip + 0.225,
         start + (n - 1) * 0.41 + 0.145)


# Metal2 bar over the strips given by their left edges
def bar(cell, strips, y0, y1):
    for x in strips:
        strip_vias(cell, x, y0, y1)
    rect(cell, METAL2, min(strips) - 0.065, y0, max(strips) + 0.225, y1)


# kit.via fails on this kit (its via_stack PCell compares string parameters), so draw stacks
def stack(cell, x, y, layers):
    for via, metal in layers:
        box(cell, via, x, y, 0.095, 0.095)
        box(cell, metal, x, y, 0.32, 0.32)


def strips_of(x0, length, fingers):
    pitch = length + 0.38
    return [round(x0 + 0.07 + pitch * k, 3) for k in range(fingers + 1)]


def gates_of(x0, length, fingers):
    pitch = length + 0.38
    return [round(x0 + 0.34 + pitch * k, 3) for k in range(fingers)]


# poly bar beyond the finger ends, one contact per gate
def strap(cell, gates, length, y_poly, y_metal):
    rect(cell, GATPOLY, gates[0], y_poly[0], gates[-1] + length, y_poly[1])
    yc = (y_metal[0] + y_metal[1]) / 2
    for g in gates:
        contact(cell, g + length / 2, yc)
    rect(cell, METAL1, gates[0] + length / 2 - 0.12, y_metal[0],
         gates[-1] + length / 2 + 0.12, y_metal[1])


# --- cell ---------------------------------------------------------------------------------
def draw_tia_cs(kit):
    cell = gdstk.Cell("tia_cs")

    # --- load: XMP2 row and XMP1 rows -----------------------------------------------------
    xmp2 = kit.device("pmosHV", w="190u", l="0.5u", ng="19")
    place(cell, xmp2, LOAD_X, ROW1)
    p2_strips = strips_of(LOAD_X, 0.5, 19)
    p2_gates = gates_of(LOAD_X, 0.5, 19)

    # XMP1 as two rows of 10 + 9 fingers, tie column between the halves
    left = kit.device("pmosHV", w="100u", l="1u", ng="10")
    right = kit.device("pmosHV", w="90u", l="1u", ng="9")
    right_x = LOAD_X + left.bbox[2] - 0.62 + TAP_GAP
    for y in (ROW2, ROW3):
        place(cell, left, LOAD_X, y)
        place(cell, right, right_x, y)
    p1_left = strips_of(LOAD_X, 1.0, 10)
    p1_right = strips_of(right_x, 1.0, 9)
    p1_vdd = p1_left[0::2] + p1_right[0::2]
    p1_sp = p1_left[1::2] + p1_right[1::2]
    p1_gates = gates_of(LOAD_X, 1.0, 10) + gates_of(right_x, 1.0, 9)
    load_right = right_x + 0.3 + 9 * 1.38

    # strips run through the vbp strap gap
    for x in p1_vdd:
        rect(cell, METAL1, x, ROW2, x + 0.16, ROW3 + FINGER)
    for x in p1_sp:
        bottom = ROW1 + FINGER + 0.18 if x < XMC_X - 1 else ROW2
        rect(cell, METAL1, x, bottom, x + 0.16, ROW3 + FINGER)

    # n-well ties
    tap = kit.device("ntap1", w="0.78u", l="9.6u")
    tap_x = LOAD_X + 14.1 + 0.36
    for y in (ROW2 + 0.2, ROW3 + 0.2):
        place(cell, tap, tap_x, y)
        for dy in (1.0, 4.65, 8.3):
            rect(cell, METAL1, p1_left[-1], y + dy, p1_right[0] + 0.16, y + dy + 0.3)
    rect(cell, NWELL, tap_x - 0.5, ROW2 - 0.62, tap_x + 1.3, ROW3 + FINGER + 0.62)
    rect(cell, THICKGATEOX, tap_x - 0.5, ROW2 - 0.62, tap_x + 1.3, ROW3 + FINGER + 0.62)

    # vbp strap: contact, island and Via1 on every gate
    gap_mid = (ROW2 + FINGER + ROW3) / 2
    for g in p1_gates:
        xc = g + 0.5
        rect(cell, GATPOLY, g, ROW2 + FINGER, g + 1.0, ROW3)
        contact(cell, xc, gap_mid)
        box(cell, VIA1, xc, gap_mid, 0.095, 0.095)
        box(cell, METAL1, xc, gap_mid, 0.28, 0.145)
    rect(cell, METAL2, p1_gates[0] + 0.2, gap_mid - 0.2, load_right + 0.46, gap_mid + 0.2)

    # vbpc strap under XMP2
    strap(cell, p2_gates, 0.5, (ROW1 - 0.52, ROW1 - 0.18), (ROW1 - 0.48, ROW1 - 0.22))
    rect(cell, METAL1, 8.8, ROW1 - 0.48, p2_gates[0] + 0.3, ROW1 - 0.22)

    # sp: Metal1 bar between XMP2 and the lower XMP1 row
    for x in p2_strips[1::2]:
        rect(cell, METAL1, x, ROW1 + FINGER, x + 0.16, ROW2 - 0.18)
    rect(cell, METAL1, p2_strips[1], ROW1 + FINGER + 0.18, p1_right[1] + 0.16, ROW2 - 0.18)

    # S/D bars
    bar(cell, p2_strips[1::2], 9.9, 11.3)
    bar(cell, p1_sp, ROW2 + 0.2, ROW2 + 1.4)
    bar(cell, p1_vdd, ROW2 + 8.0, ROW2 + 9.4)
    bar(cell, p1_sp[:-1], ROW3 + 0.4, ROW3 + 1.6)
    bar(cell, p1_vdd, ROW3 + 8.6, ROW3 + 9.8)

    # TGO and well fills between devices
    rect(cell, THICKGATEOX, 27.0, ROW1 - 0.62, XMC_X, ROW2)
    rect(cell, THICKGATEOX, XMC_X - 0.27, ROW2 - 1.0, XMC_X + 8.41, ROW2)

    # --- input and cascode ----------------------------------------------------------------
    xmc = kit.device("nmosHV", w="80u", l="0.6u", ng="8")
    xm1 = kit.device("nmos", w="100u", l="0.13u", ng="10")
    place(cell, xmc, XMC_X, NMOS)
    place(cell, xm1, XM1_X, NMOS)
    mc_strips = strips_of(XMC_X, 0.6, 8)
    m1_strips = strips_of(XM1_X, 0.13, 10)
    top_nmos = NMOS + FINGER

    # vbnc strap above XMC, in strap below XM1
    strap(cell, gates_of(XMC_X, 0.6, 8), 0.6, (top_nmos + 0.18, top_nmos + 0.52),
          (top_nmos + 0.22, top_nmos + 0.48))
    rect(cell, METAL1, XMC_X, top_nmos + 0.22, 39.6, top_nmos + 0.48)
    m1_gates = gates_of(XM1_X, 0.13, 10)
    rect(cell, GATPOLY, m1_gates[0] - 0.1, NMOS - 0.52, m1_gates[-1] + 0.23, NMOS - 0.18)
    for g in m1_gates:
        contact(cell, g + 0.065, NMOS - 0.35)
    rect(cell, METAL1, m1_gates[0] - 0.1, NMOS - 0.48, 43.9, NMOS - 0.22)

    # S/D bars: xo, d1, vss
    bar(cell, p2_strips[0::2] + mc_strips[1::2], 2.0, 3.6)
    rect(cell, METAL2, 0.2, 2.0, LOAD_X + 0.2, 3.6)
    bar(cell, mc_strips[0::2] + m1_strips[1::2], 5.0, 6.6)
    bar(cell, m1_strips[0::2], 7.5, 9.5)
    bar(cell, m1_strips[0::2], 1.1, 1.65)
    rect(cell, METAL2, 7.2, 1.1, XM1_X + 0.2, 1.65)

    # --- input hold -----------------------------------------------------------------------
    xmh = kit.device("nmosHV", w="0.3u", l="0.6u", ng="1")
    place(cell, xmh, 42.52, 2.6)
    rect(cell, METAL1, 42.59, NMOS - 0.48, 42.75, 2.6)
    rect(cell, GATPOLY, 43.01, 3.0, 43.31, 3.6)
    contact(cell, 43.16, 3.38)
    rect(cell, METAL1, 42.2, 3.25, 43.3, 3.51)
    via1(cell, 42.4, 3.38)
    box(cell, VIA1, 43.65, 2.75, 0.095, 0.095)
    rect(cell, METAL1, 43.505, 2.55, 43.795, 2.95)

    # --- gain resistor and its switch -----------------------------------------------------
    # RL as seven series rppd of 21.43 um (150.01 um), ends on opposite sides
    lengths = [21.43] * 7
    for k, length in enumerate(lengths):
        place(cell, kit.device("rppd", w="1u", l=f"{length}u"), 0.2 + RES_PITCH * k, RES_Y)
    head_low, head_high = RES_Y - 0.43, RES_Y - 0.13
    for k in (1, 3, 5):
        rect(cell, METAL1, 0.22 + RES_PITCH * k, head_low, 1.18 + RES_PITCH * (k + 1),
             head_high)
    for k in (0, 2, 4):
        top = RES_Y + lengths[k]
        rect(cell, METAL1, 0.22 + RES_PITCH * k, top + 0.13, 1.18 + RES_PITCH * (k + 1),
             top + 0.43)
    via1(cell, 0.7, (head_low + head_high) / 2)

    # XMRL turned so its gate runs along x, top strip vdd, bottom strip rlt
    xmrl = kit.device("pmosHV", w="4u", l="0.5u", ng="1")
    place(cell, xmrl, 8.6, 31.3, rotation=math.pi / 2)
    rect(cell, GATPOLY, 8.6, 31.64, 9.1, 32.14)
    contact(cell, 8.95, 31.89)
    rect(cell, METAL1, 7.6, RES_Y + lengths[6] + 0.13, 8.0, 31.45)
    for x in (5.0, 6.0, 7.0, 8.0):
        box(cell, VIA1, x, 32.33, 0.095, 0.095)
        box(cell, METAL1, x, 32.33, 0.145, 0.145)
    rect(cell, METAL2, 4.6, 32.0, LOAD_X + 0.2, 32.65)

    # vbpc line up the well edge
    rect(cell, METAL1, 8.8, ROW1 - 0.48, 9.1, 33.4)

    # --- power-down clamp -----------------------------------------------------------------
    xmxc = kit.device("nmosHV", w="1u", l="1u", ng="1")
    xmxs = kit.device("nmosHV", w="1u", l="0.6u", ng="1")
    place(cell, xmxc, 3.0, 4.2)
    place(cell, xmxs, 5.2, 4.2)
    rect(cell, THICKGATEOX, 4.9, 3.68, 4.98, 5.72)

    # xo on drain and gate
    rect(cell, METAL1, 3.07, 3.3, 3.23, 5.81)
    via1(cell, 3.15, 3.45)
    rect(cell, GATPOLY, 3.34, 5.38, 4.34, 5.9)
    contact(cell, 3.84, 5.68)
    rect(cell, METAL1, 3.07, 5.55, 3.98, 5.81)

    # xc between the two
    rect(cell, METAL1, 4.45, 4.5, 5.43, 4.8)

    # pd gate
    rect(cell, GATPOLY, 5.54, 5.38, 6.14, 5.9)
    contact(cell, 5.84, 5.68)
    box(cell, VIA1, 5.84, 5.695, 0.095, 0.095)
    rect(cell, METAL1, 5.695, 5.5, 5.985, 5.86)
    rect(cell, METAL2, 1.5, 5.55, 5.985, 5.95)

    # vss through a tie to the line under the load
    ptap = kit.device("ptap1", w="0.78u", l="0.78u")
    place(cell, ptap, 7.1, 4.2)
    rect(cell, METAL1, 6.25, 4.4, 7.3, 4.7)
    rect(cell, METAL1, 7.24, 1.1, 7.6, 4.4)
    via1(cell, 7.42, 1.375)

    # --- Cx over the load -----------------------------------------------------------------
    place(cell, kit.device("cmim", w="20u", l="20u"), 15.2, 12.3)

    # top plate to xo: TopMetal1 out to the left column, stack down to the xo trunk
    rect(cell, TOPMETAL1, 0.1, 28.8, 16.0, 30.44)
    box(cell, TOPVIA1, 0.77, 29.62, 0.21, 0.21)
    box(cell, METAL5, 0.77, 29.62, 0.31, 0.31)
    stack(cell, 0.77, 29.62, [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)])

    # bottom plate to the vss trunk
    rect(cell, METAL5, 35.8, 19.5, 41.5, 20.7)
    stack(cell, 40.9, 20.1, [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)])

    # --- substrate ties -------------------------------------------------------------------
    for y in (12.2, 16.2, 26.0):
        place(cell, ptap, 40.51, y)
        via1(cell, 40.9, y + 0.39)

    # --- trunks and pads ------------------------------------------------------------------
    rect(cell, METAL2, 0.2, 2.0, 1.2, TOP + 1)                 # xo
    rect(cell, METAL2, 1.5, 5.55, 2.0, TOP + 1)                # pd
    rect(cell, METAL2, 1.5, TOP, 2.5, TOP + 1)
    rect(cell, METAL1, 1.5, 33.6, 42.6, 33.9)
    via1(cell, 1.75, 33.75)
    via1(cell, 42.4, 33.75)
    rect(cell, METAL2, 42.2, 3.2, 42.6, 33.9)
    via1(cell, 8.95, 33.2)                                     # vbpc
    rect(cell, METAL2, 8.2, TOP, 9.2, TOP + 1)
    rect(cell, METAL2, 19.5, ROW3 + 9.8, 21.5, TOP + 1)        # vdd
    rect(cell, METAL2, 37.8, gap_mid - 0.2, 38.4, TOP + 1)     # vbp
    rect(cell, METAL2, 37.8, TOP, 38.8, TOP + 1)
    via1(cell, 39.3, top_nmos + 0.35)                          # vbnc
    rect(cell, METAL2, 39.05, top_nmos + 0.2, 39.6, TOP + 1)
    rect(cell, METAL2, 39.05, TOP, 40.05, TOP + 1)
    rect(cell, METAL2, 40.3, 7.5, 41.5, TOP + 1)               # vss
    rect(cell, METAL2, 43.4, 2.55, 43.95, TOP + 1)             # vhold
    rect(cell, METAL2, 43.0, TOP, 44.0, TOP + 1)
    via1(cell, 43.5, NMOS - 0.35)                              # in
    rect(cell, METAL2, 43.0, 0.2, 44.0, 1.2)

    for name, x in (("xo", 0.7), ("pd", 2.0), ("vbpc", 8.7), ("vdd", 20.5), ("vbp", 38.3),
                    ("vbnc", 39.5), ("vss", 40.9), ("vhold", 43.5)):
        label(cell, name, METAL2, x, TOP + 0.5)
    label(cell, "in", METAL2, 43.5, 0.7)
    return cell


if __name__ == "__main__":
    kit = Kit()
    kit.write(draw_tia_cs(kit), "build/gds/tia_cs.gds")

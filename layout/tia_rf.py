# ------------------------------------------------------------------------------------------
# tia_rf.py: triode feedback line with its gate divider
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, THICKGATEOX,  # noqa: E402
                 TOPMETAL1, VIA1, VIA2, VIA3, VIA4, Kit, label, place, rect)

TOPVIA1 = (125, 0)


def draw_tia_rf(kit):
    top = gdstk.Cell("tia_rf")

    # --- floorplan --------------------------------------------------------------------------
    width      = 25.4    # four 5.3u MIM columns, 0.6 between the two bottom plates
    height     = 30.1    # five MIM rows
    column_a   = 3.0     # MR1..MR4, origin of the rotated unit
    column_b   = 4.0     # MR5..MR8
    line_y     = 1.9
    pitch      = 6.0     # 5.68 unit plus Activ space
    res_x      = [6.0, 7.4, 8.8, 10.2, 11.6]
    res_y      = 2.0
    res_length = 22.0
    unit_size  = 5.3
    cbs_units  = 9       # of 10 slots
    mim_pitch  = 5.9     # MIM space 0.6
    cbg_x      = 0.6     # bottom plate b
    cbs_x      = 13.6    # bottom plate gi
    riser_x    = 12.5    # fb Metal3, in the gap between the plate groups
    via_size   = 0.19

    def square_via(layer, x, y):
        half = via_size / 2
        rect(top, layer, x - half, y - half, x + half, y + half)

    def via_column(x, y, bottom, upper):
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(bottom, upper):
            square_via(vias[level - 1], x, y)
            if level > bottom:
                rect(top, metals[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # --- triode line ------------------------------------------------------------------------
    # Rotated units: Activ x [-0.3, 0], source strip at the bottom, drain strip at the top.
    unit = kit.device("nmosHV", w="0.3u", l="5u", ng="1")
    for x in (column_a, column_b):
        for k in range(4):
            y = line_y + k * pitch
            place(top, unit, x, y, rotation=math.pi / 2)  # gdstk takes radians
            if k < 3:
                rect(top, METAL1, x - 0.3, y + 5.45, x, y + pitch + 0.23)
    rect(top, THICKGATEOX, column_a - 0.82, line_y - 0.27, column_b + 0.52,
         line_y + 3 * pitch + 5.95)

    # gate bridges and gi strap
    for k in range(4):
        y = line_y + k * pitch + 2.84
        rect(top, GATPOLY, column_a + 0.18, y - 0.25, column_b - 0.48, y + 0.25)
        rect(top, CONT, 3.25, y - 0.08, 3.41, y + 0.08)
    rect(top, METAL1, 3.2, line_y + 2.59, 3.46, 26.75)

    # in: MR1 source to the left pad
    in_y = line_y + 0.15
    rect(top, METAL1, 0.4, in_y - 0.1, column_a, in_y + 0.1)
    rect(top, METAL1, 0.4, in_y - 0.15, 0.8, in_y + 0.15)
    square_via(VIA1, 0.6, in_y)
    rect(top, METAL2, 0.0, 1.5, 1.2, 2.7)

    # n4: MR4 drain over column B and down its right side to MR5 source
    drain_y = line_y + 3 * pitch + 5.45
    rect(top, METAL1, column_a - 0.3, drain_y, column_a, 26.15)
    square_via(VIA1, column_a - 0.15, 25.95)
    rect(top, METAL2, column_a - 0.3, 25.83, 4.92, 26.07)
    rect(top, METAL2, 4.68, 1.9, 4.92, 26.07)
    square_via(VIA1, 4.8, in_y)
    rect(top, METAL1, column_b - 0.3, in_y - 0.1, 5.0, in_y + 0.1)
    rect(top, METAL1, 4.6, in_y - 0.2, 5.0, in_y + 0.2)

    # gi: strap and R5 to the Cbs plate, passing under the fb riser
    square_via(VIA1, 3.33, 26.5)
    rect(top, METAL2, 3.1, 26.35, 13.6, 26.65)
    via_column(13.4, 26.5, 2, 5)

    # fb: MR8 drain to the riser, pad on the top edge
    rect(top, METAL1, column_b - 0.3, drain_y, column_b, 27.25)
    square_via(VIA1, column_b - 0.15, 27.05)
    rect(top, METAL2, column_b - 0.3, 26.9, riser_x + 0.2, 27.2)
    square_via(VIA2, riser_x, 27.05)
    rect(top, METAL3, riser_x - 0.2, 2.6, riser_x + 0.2, 27.25)
    rect(top, METAL2, riser_x - 0.2, 27.2, riser_x + 0.2, height - 1.0)
    rect(top, METAL2, riser_x - 0.5, height - 1.0, riser_x + 0.5, height)

    # --- gate feed ----------------------------------------------------------------------------
    # g -> R1 up -> R2 down -> R3 up -> R4 down -> R5 up -> gi
    resistor = kit.device("rhigh", w="0.5u", l=f"{res_length}u")
    for x in res_x:
        place(top, resistor, x, res_y)
    low, high = res_y - 0.41, res_y + res_length + 0.15
    for first, y in ((0, high), (1, low), (2, high), (3, low)):
        rect(top, METAL1, res_x[first] + 0.02, y, res_x[first + 1] + 0.48, y + 0.26)

    # g pad under R1
    rect(top, METAL1, res_x[0] + 0.02, low - 0.04, res_x[0] + 0.48, low + 0.3)
    square_via(VIA1, res_x[0] + 0.25, low + 0.13)
    rect(top, METAL2, res_x[0] - 0.25, 0.0, res_x[0] + 0.75, low + 0.33)

    # R5 up to the gi strap
    rect(top, METAL1, res_x[4] + 0.02, high - 0.04, res_x[4] + 0.48, high + 0.3)
    square_via(VIA1, res_x[4] + 0.25, high + 0.13)
    rect(top, METAL2, res_x[4] + 0.05, high - 0.07, res_x[4] + 0.45, 26.65)

    # --- gate divider -------------------------------------------------------------------------
    # Cbg fills rows 1-4 on the left, so the in end of the line stays clear of MIM.
    # alpha is set by the count of Cbs units; an unused slot keeps its plates
    cap = kit.device("cmim", w=f"{unit_size}u", l=f"{unit_size}u")
    cbs_slots = [(column, row) for row in range(5) for column in range(2)][:cbs_units]
    for column in range(2):
        for row in range(5):
            if row > 0:
                place(top, cap, cbg_x + column * mim_pitch, 0.6 + row * mim_pitch)
            if (column, row) in cbs_slots:
                place(top, cap, cbs_x + column * mim_pitch, 0.6 + row * mim_pitch)

    # bottom plates: b on the left, gi on the right and in an island under row 0
    rect(top, METAL5, 0.0, 5.9, 12.4, height)
    rect(top, METAL5, 0.0, 0.0, 6.9, 5.9)
    rect(top, METAL5, 13.0, 0.0, width, height)
    rect(top, METAL5, 7.5, 0.0, 10.3, 5.3)
    rect(top, METAL5, 7.5, 3.8, 13.0, 5.3)

    # top plates: Cbg down to the gi island, Cbs left to the fb island
    rect(top, TOPMETAL1, 0.73, 6.63, 11.67, 29.37)
    rect(top, TOPMETAL1, 7.8, 3.0, 9.44, 6.7)
    rect(top, TOPVIA1, 8.4, 3.42, 8.82, 3.84)
    rect(top, TOPMETAL1, 13.73, 0.73, 24.67, 29.37)
    rect(top, TOPMETAL1, 11.1, 0.73, 13.9, 2.37)
    rect(top, TOPVIA1, 11.52, 1.15, 11.94, 1.57)
    rect(top, METAL5, 10.9, 0.3, 12.7, 3.2)
    via_column(riser_x, 2.8, 3, 5)

    # --- substrate ties and b -----------------------------------------------------------------
    tap = kit.device("ptap1")
    for x in (2.3, 3.5):
        place(top, tap, x, 0.3)
        place(top, tap, x, 28.0)
    rect(top, METAL1, 0.3, 0.39, width - 0.3, 0.99)
    rect(top, METAL1, 0.3, 28.09, width - 0.3, 28.69)
    rect(top, METAL2, width - 1.0, 0.0, width, height)
    square_via(VIA1, width - 0.5, 0.69)
    square_via(VIA1, width - 0.5, 28.39)

    # in shield and Cbg plate tie
    rect(top, METAL2, 1.45, 0.5, 3.1, 3.6)
    square_via(VIA1, 1.8, 0.69)
    via_column(1.8, 0.69, 2, 5)

    # --- ports --------------------------------------------------------------------------------
    label(top, "in", METAL2, 0.6, 2.1)
    label(top, "fb", METAL2, riser_x, height - 0.5)
    label(top, "g", METAL2, res_x[0] + 0.25, 0.5)
    label(top, "b", METAL2, width - 0.5, 15.0)
    return top


if __name__ == "__main__":
    kit = Kit()
    kit.write(draw_tia_rf(kit), "build/gds/tia_rf.gds")

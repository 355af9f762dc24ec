# ------------------------------------------------------------------------------------------
# tia_replica.py: replica loop, reference string and vctrl filter
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX,
                 TOPMETAL1, VIA1, VIA2, VIA3, VIA4, Kit, label, place)

RPPD_L = 59.75                 # reference segment, 8 in series
RHIGH_L = 6.15                 # zero-TC trim segment
RES_W = 0.5
MIM_SIDE = 24.0                # XCFT, 576 um2

TOPVIA1 = (125, 0)
UNIT_PITCH = 5.38              # chain units share S/D
COLUMN_PITCH = 0.6             # chain columns, gates merged across
TRACK_PITCH = 0.62             # M2 tracks over the string
HEIGHT = 50.0


def grid(v):
    return round(v / 0.005) * 0.005


def draw_tia_replica(kit, wires=None):
    top = gdstk.Cell("tia_replica")
    wires = [] if wires is None else wires

    def box(layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net:
            wires.append((layer, net, (x0, y0, x1, y1)))

    def cut(layer, x, y, size, metals, net, pad=0.31):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in metals:
            box(metal, x - pad / 2, y - 0.155, x + pad / 2, y + 0.155, net)

    def via1(x, y, net, pad=0.31):
        cut(VIA1, x, y, 0.19, (METAL1, METAL2), net, pad)

    def via2(x, y, net):
        cut(VIA2, x, y, 0.19, (METAL2, METAL3), net)

    def stack(x, y, net):
        via1(x, y, net)
        via2(x, y, net)
        box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def device(kind, w, l, x, y, rotation=0, ng=1):
        dev = kit.device(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(top, dev, grid(x), grid(y), rotation)
        return dev

    def mos(kind, w, l, x, y):
        """Natural orientation with the active area's lower left at (x, y)."""
        device(kind, w, l, x, y)
        return x + 0.15, x + 0.34 + l / 2, x + l + 0.53

    def gate_below(x, l, y, net):
        """Poly tab and contact under a gate, M1 pad center returned."""
        xc = x + 0.34 + l / 2
        box(GATPOLY, xc - max(l, 0.31) / 2, y - 0.54, xc + max(l, 0.31) / 2, y - 0.1)
        box(CONT, xc - 0.08, y - 0.47, xc + 0.08, y - 0.31)
        box(METAL1, xc - 0.155, y - 0.545, xc + 0.155, y - 0.235, net)
        return xc, y - 0.39

    def gate_above(x, l, y, net):
        xc = x + 0.34 + l / 2
        box(GATPOLY, xc - max(l, 0.31) / 2, y + 0.1, xc + max(l, 0.31) / 2, y + 0.54)
        box(CONT, xc - 0.08, y + 0.31, xc + 0.08, y + 0.47)
        box(METAL1, xc - 0.155, y + 0.235, xc + 0.155, y + 0.545, net)
        return xc, y + 0.39

    def tap(kind, x, y, w, l):
        dev = kit.device(kind, w=f"{w}u", l=f"{l}u")
        place(top, dev, grid(x), grid(y))

    def ptap(x0, y0, x1, y1):
        tap("ptap1", x0, y0, x1 - x0, y1 - y0)
        box(METAL1, x0 + 0.21, y0 + 0.14, x1 - 0.21, y1 - 0.14, "vss")

    def ntap(x0, y0, x1, y1, net):
        tap("ntap1", x0, y0, x1 - x0, y1 - y0)
        box(METAL1, x0 + 0.21, y0 + 0.08, x1 - 0.21, y1 - 0.08, net)

    # --- tracks over the string ------------------------------------------------------------
    track_names = ["a", "m", "nc", "vctrl", "da", "pd", "kb", "sa", "sar", "vbp", "vbn",
                   "tail"]
    track_y = {name: 1.67 + TRACK_PITCH * i for i, name in enumerate(track_names)}
    track_y["b"] = 1.05
    track_y["vss"] = 0.35
    track_y["ar"] = 0.8 + 7 * 0.85 + 2.15 + 0.25
    track_x = {}

    def drop(x, y, net, feed="M1"):
        """M3 from (x, y), fed on M1, M2 or M3, down to the net's track."""
        if feed == "M1":
            stack(x, y, net)
        elif feed == "M2":
            via2(x, y, net)
        ty = track_y[net]
        box(METAL3, x - 0.155, ty, x + 0.155, y, net)
        via2(x, ty, net)
        track_x.setdefault(net, []).append(x)

    # --- reference string ------------------------------------------------------------------
    string_x = 1.0
    rows = {i: 0.8 + (8 - i) * 0.85 for i in range(1, 9)}      # implants merge
    for i, y in rows.items():
        device("rppd", RES_W, RPPD_L, string_x + RPPD_L, y, math.pi / 2)
    rhigh_y = rows[1] + 2.15
    rhigh_x = string_x + RPPD_L - RHIGH_L
    device("rhigh", RES_W, RHIGH_L, rhigh_x + RHIGH_L, rhigh_y, math.pi / 2)
    left_head, right_head = string_x - 0.28, string_x + RPPD_L + 0.28

    def jumper(x, ya, yb, net):
        box(METAL1, x - 0.15, min(ya, yb) + 0.02, x + 0.15, max(ya, yb) + 0.48, net)

    jumper(right_head, rhigh_y, rows[1], "r0")
    for i in range(1, 8):
        jumper(left_head if i % 2 else right_head, rows[i], rows[i + 1], f"r{i}")
    via1(right_head, rows[8] + 0.25, "b")
    track_x.setdefault("b", []).append(right_head)
    box(METAL1, rhigh_x - 0.43, rhigh_y + 0.02, rhigh_x - 0.13, rhigh_y + 0.48, "ar")
    via1(rhigh_x - 0.28, rhigh_y + 0.25, "ar")
    track_x.setdefault("ar", []).append(rhigh_x - 0.28)

    # --- hold chain ------------------------------------------------------------------------
    hold_y = 10.6
    hold_x = 2.6
    left, gate, right = mos("nmosHV", 1, 0.6, 0.8, hold_y)              # XH3
    box(METAL1, right - 0.08, hold_y, hold_x + 0.23, hold_y + 0.3, "h1")
    xg, yg = gate_below(0.8, 0.6, hold_y, "pd")
    box(METAL1, xg, yg - 0.155, 2.15, yg + 0.155, "pd")
    drop(2.0, yg, "pd")
    drop(left, hold_y + 0.5, "da")
    gates = []
    for k in range(6):                                                    # XH1..XH7
        x = hold_x + k * 10.38
        device("nmosHV", 0.3, 10, x, hold_y)
        xc = x + 5.34
        box(GATPOLY, xc - 0.155, hold_y + 0.3, xc + 0.155, hold_y + 0.78)
        if k:
            box(METAL1, x, hold_y, x + 0.3, hold_y + 0.3, f"h{k}")
        box(CONT, xc - 0.08, hold_y + 0.55, xc + 0.08, hold_y + 0.71)
        gates.append(xc)
    box(METAL1, gates[0] - 0.155, hold_y + 0.5, gates[-1] + 0.155, hold_y + 0.76, "vctrl")
    drop(26.6, hold_y + 0.63, "vctrl")
    hold_end = hold_x + 6 * 10.38 + 0.15
    box(METAL1, hold_end - 0.08, hold_y - 1.0, hold_end + 0.08, hold_y + 0.3, "vss")
    ptap(hold_end - 1.2, hold_y - 1.62, hold_end + 0.2, hold_y - 0.84)

    # --- replica chains --------------------------------------------------------------------
    # four units a column, two columns a chain, A and B pairs in ABBA order
    cx0, cy0 = 3.3, 15.0
    order = ["A1", "B1", "B2", "A2", "A3", "B3", "B4", "A4"]
    columns = len(order) * 2
    for c in range(-1, columns + 1):
        if c == -1:
            x = cx0 - 1.07
        elif c == columns:
            x = cx0 + COLUMN_PITCH * (columns - 1) + 0.3 + 0.77
        else:
            x = cx0 + COLUMN_PITCH * c
        for k in range(4):
            device("nmosHV", 0.3, 5, x + 0.3, cy0 + UNIT_PITCH * k, math.pi / 2)
            if k:
                yj = cy0 + UNIT_PITCH * k + 0.15
                box(METAL1, x, yj - 0.155, x + 0.3, yj + 0.155,
                    "vss" if c in (-1, columns) else f"j{c}_{k}")
    right_edge = cx0 + COLUMN_PITCH * (columns - 1) + 0.3
    for k in range(4):
        y0 = cy0 + UNIT_PITCH * k + 0.34
        box(GATPOLY, cx0 - 0.41, y0, right_edge + 0.41, y0 + 5.0)
        for yc in (y0 + 1.0, y0 + 2.5, y0 + 4.0):
            box(CONT, cx0 - 0.34, yc - 0.08, cx0 - 0.18, yc + 0.08)
            box(CONT, right_edge + 0.18, yc - 0.08, right_edge + 0.34, yc + 0.08)
    chain_top = cy0 + UNIT_PITCH * 3 + 5.68
    for xv in (cx0 - 0.26, right_edge + 0.26):
        box(METAL1, xv - 0.08, cy0 - 3.05, xv + 0.08, chain_top - 0.4, "vctrl")
        drop(xv, cy0 - 2.9, "vctrl")

    # dummies: every terminal on vss
    for xd, side in ((cx0 - 1.07, -1), (right_edge + 0.77, 1)):
        outer = xd if side < 0 else xd + 0.3
        for k in range(4):
            y0 = cy0 + UNIT_PITCH * k + 0.34
            px = outer - 0.37 if side < 0 else outer
            box(GATPOLY, px, y0, px + 0.37, y0 + 5.0)
            cx = outer - 0.22 if side < 0 else outer + 0.22
            for yc in (y0 + 1.0, y0 + 2.5, y0 + 4.0):
                box(CONT, cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        m0 = xd - 0.35 if side < 0 else xd
        box(METAL1, m0, cy0, m0 + 0.65, chain_top, "vss")

    strap_y = {"a": cy0 - 1.0, "m": cy0 - 1.62, "b": cy0 - 2.24}
    for i, name in enumerate(order):
        first, second = 2 * i, 2 * i + 1
        xa, xb = cx0 + COLUMN_PITCH * first, cx0 + COLUMN_PITCH * second
        box(METAL1, xa, chain_top - 0.23, xb + 0.3, chain_top - 0.07, f"{name}_fold")
        ends = ("a", "m") if name[0] == "A" else ("m", "b")
        for x, net in zip((xa, xb), ends):
            ys = strap_y[net]
            box(METAL1, x, ys - 0.155, x + 0.3, cy0 + 0.23, net)
            via1(x + 0.15, ys, net, 0.3)
    strap_drop = {"a": right_edge + 1.9, "m": right_edge + 2.5, "b": right_edge + 3.1}
    for net, ys in strap_y.items():
        box(METAL2, cx0, ys - 0.155, strap_drop[net] + 0.155, ys + 0.155, net)
        drop(strap_drop[net], ys, net)
    ptap(cx0 - 2.8, cy0, cx0 - 2.02, chain_top)
    chain_left_tap, chain_right_tap = cx0 - 2.41, right_edge + 2.01
    box(METAL1, cx0 - 2.5, cy0 + 2.0, cx0 - 1.42, cy0 + 2.4, "vss")
    ptap(right_edge + 1.62, cy0, right_edge + 2.4, chain_top)
    box(METAL1, right_edge + 1.07, cy0 + 2.0, right_edge + 1.9, cy0 + 2.4, "vss")

    # --- clamps, hold and pd switches ------------------------------------------------------
    y0 = 13.85

    def diode(xl, xg, yg, net):
        box(METAL1, xl - 0.08, yg - 0.155, xg, yg + 0.155, net)
        box(METAL1, xl - 0.08, yg - 0.155, xl + 0.08, y0, net)

    def bar(xa, xb, net):
        box(METAL1, xa - 0.08, y0 + 0.4, xb + 0.08, y0 + 0.6, net)

    left, xg, right = mos("nmosHV", 1, 1, 17.0, y0)                       # XCLA
    xg, yg = gate_below(17.0, 1, y0, "a")
    diode(left, xg, yg, "a")
    drop(xg, yg, "a")
    drop(right, y0 + 0.5, "m")
    left, xg, right = mos("nmosHV", 1, 1, 19.3, y0)                       # XCLR
    xg, yg = gate_below(19.3, 1, y0, "ar")
    diode(left, xg, yg, "ar")
    drop(xg, yg, "ar")
    drop(right, y0 + 0.5, "m")
    left, xg, right = mos("nmosHV", 2, 1, 21.6, y0)                       # XDM
    xg, yg = gate_below(21.6, 1, y0, "m")
    diode(left, xg, yg, "m")
    drop(xg, yg, "m")
    box(METAL1, right - 0.08, y0 + 2, right + 0.08, 16.8, "vss")
    left, xg, right = mos("nmosHV", 1, 2, 24.0, y0)                       # XK
    xg, yg = gate_below(24.0, 2, y0, "vctrl")
    diode(left, xg, yg, "vctrl")
    drop(xg, yg, "vctrl")
    previous = right
    for x, net, after in ((27.4, "kb", "kd"), (29.5, "kd", "kc")):        # XKI, XKI2
        left, xg, right = mos("nmosHV", 1, 1, x, y0)
        bar(previous, left, net)
        xg, yg = gate_below(x, 1, y0, net)
        diode(left, xg, yg, net)
        previous = right
    drop(28.24, yg, "kb")
    left, xg, right = mos("nmosHV", 2, 0.6, 31.6, y0)                     # XKS
    bar(previous, left, "kc")
    xg, yg = gate_below(31.6, 0.6, y0, "pd")
    drop(xg, yg, "pd")
    box(METAL1, right - 0.08, y0 + 2, right + 0.08, 16.8, "vss")
    pd_line = [xg]

    # pd switches sharing kb
    for x, nets in ((33.7, ("m", "nc")), (37.3, ("sa", "sar")), (40.9, ("b",))):
        for k, net in enumerate(nets):
            device("nmosHV", 0.3, 1, x + 1.38 * k, y0)
            pd_line.append(gate_below(x + 1.38 * k, 1, y0, "pd")[0])
            drop(x + 0.15 + 2.76 * k, y0 + 0.15, net)
        drop(x + 1.53, y0 + 0.15, "kb")
    box(METAL1, min(pd_line), yg - 0.155, max(pd_line), yg + 0.155, "pd")

    # XMD under the pd switches, gate on the hold chain's vctrl line
    xmd_y = 11.75
    left, xg, right = mos("nmosHV", 1.2, 10, 39.0, xmd_y)                 # XMD
    box(GATPOLY, xg - 0.155, xmd_y - 0.49, xg + 0.155, xmd_y - 0.1)
    box(CONT, xg - 0.08, xmd_y - 0.42, xg + 0.08, xmd_y - 0.26)
    box(METAL1, xg - 0.155, hold_y + 0.5, xg + 0.155, xmd_y - 0.21, "vctrl")
    box(METAL1, left - 0.08, xmd_y + 0.445, right + 0.08, xmd_y + 0.755, "ar")
    drop(45.0, xmd_y + 0.6, "ar")
    ptap(17.0, 16.5, 49.7, 17.28)                                       # 0.4 from gates

    # --- vctrl filter ----------------------------------------------------------------------
    cap_x, cap_y0, cap_y1 = 16.2, 18.0, 30.0
    gate_x = []
    for y, side in ((cap_y0, gate_below), (cap_y1, gate_above)):
        for j in range(3):
            x = cap_x + 10.38 * j
            device("nmosHV", 10, 10, x, y)
            gate_x.append(side(x, 10, y if side is gate_below else y + 10, "vctrl")[0])
        for j in range(4):
            xs = cap_x + 0.15 + 10.38 * j
            if side is gate_below:
                box(METAL1, xs - 0.08, y + 10, xs + 0.08, 29.0, "vss")
            else:
                box(METAL1, xs - 0.08, 29.0, xs + 0.08, y, "vss")
    ptap(cap_x, 28.61, cap_x + 31.44, 29.39)
    box(METAL1, cap_x + 0.07, 28.75, cap_x + 31.37, 29.25, "vss")
    line_lo, line_hi = cap_y0 - 0.39, cap_y1 + 10.39
    box(METAL1, 15.6, line_lo - 0.155, gate_x[2] + 0.155, line_lo + 0.155, "vctrl")
    box(METAL1, 15.6, line_hi - 0.155, gate_x[5] + 0.155, line_hi + 0.155, "vctrl")
    box(METAL1, 15.6, line_lo - 0.155, 15.9, line_hi + 0.155, "vctrl")
    drop(26.6, line_lo, "vctrl")

    # MIM over the MOS caps, top plate vctrl, bottom plate vdd
    mim_x, mim_y = 19.7, 16.5
    cap = kit.device("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    place(top, cap, mim_x, mim_y)
    tv = (46.4, 28.0)
    box(TOPMETAL1, mim_x + MIM_SIDE - 1.0, tv[1] - 1.0, tv[0] + 0.7, tv[1] + 1.0)
    box(TOPVIA1, tv[0] - 0.21, tv[1] - 0.21, tv[0] + 0.21, tv[1] + 0.21)
    box(METAL5, tv[0] - 0.31, tv[1] - 0.31, tv[0] + 0.31, tv[1] + 0.31)
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3)):
        box(via, tv[0] - 0.095, tv[1] - 0.095, tv[0] + 0.095, tv[1] + 0.095)
        box(metal, tv[0] - 0.2, tv[1] - 0.2, tv[0] + 0.2, tv[1] + 0.2, "vctrl")
    drop(tv[0], tv[1], "vctrl", feed="M3")
    plate = (mim_x + 20.3, mim_y + MIM_SIDE + 0.6)
    box(METAL5, plate[0] - 0.5, plate[1] - 1.0, plate[0] + 0.5, 49.8)
    vdd_via = (plate[0], 49.45)
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)):
        box(via, vdd_via[0] - 0.095, vdd_via[1] - 0.095, vdd_via[0] + 0.095, vdd_via[1] + 0.095)
        box(metal, vdd_via[0] - 0.2, vdd_via[1] - 0.2, vdd_via[0] + 0.2, vdd_via[1] + 0.2, "vdd")

    # --- replica current sources -----------------------------------------------------------
    # gates merged down each column
    col_y = [41.3 + 1.36 * i for i in range(4)]
    px = 17.2
    for y in col_y:
        device("pmosHV", 1, 10, px, y)
    box(METAL1, px + 0.07, col_y[0], px + 0.23, col_y[3] + 1, "vdd")
    ntap(15.4, col_y[0], 16.4, col_y[3] + 1, "vdd")
    box(METAL1, 16.0, col_y[0] + 0.3, px + 0.23, col_y[0] + 0.6, "vdd")
    box(NWELL, 14.78, col_y[0] - 0.62, px + 11.3, col_y[3] + 1.62)
    box(GATPOLY, px + 0.34, col_y[0], px + 10.34, col_y[3] + 1)
    xg, yg = gate_above(px, 10, col_y[3] + 1, "vbp")
    box(METAL1, xg, yg - 0.155, 23.555, yg + 0.155, "vbp")
    drop(23.4, yg, "vbp")
    xr = px + 10.53
    box(METAL1, xr - 0.08, col_y[1], xr + 0.08, col_y[2] + 1, "ar")
    for i, (net, xd) in enumerate((("a", 29.2), ("ar", 30.95), ("nc", 32.95))):
        yv = col_y[(0, 1, 3)[i]] + 0.5
        box(METAL1, xr - 0.15, yv - 0.155, xr + 0.15, yv + 0.155, net)
        via1(xr, yv, net)
        box(METAL2, xr, yv - 0.155, xd, yv + 0.155, net)
        drop(xd, yv, net, feed="M2")
    nx = 33.4
    for y in col_y:
        device("nmosHV", 1, 10, nx, y)
    xl, xr = nx + 0.15, nx + 10.53
    box(METAL1, xl - 0.08, col_y[0], xl + 0.08, col_y[2] + 1, "b")
    yb = col_y[0] + 0.5
    box(METAL1, xl - 0.15, yb - 0.155, xl + 0.15, yb + 0.155, "b")
    via1(xl, yb, "b")
    box(METAL2, xl, yb - 0.155, 34.54, yb + 0.155, "b")
    drop(34.54, yb, "b", feed="M2")
    box(GATPOLY, nx + 0.34, col_y[0], nx + 10.34, col_y[3] + 1)
    xg, yg = gate_above(nx, 10, col_y[3] + 1, "nc")
    box(METAL1, xl - 0.08, col_y[3] + 1, xl + 0.08, yg + 0.155, "nc")
    box(METAL1, xl - 0.08, yg - 0.155, 39.675, yg + 0.155, "nc")
    drop(39.52, yg, "nc")
    box(METAL1, xr - 0.08, col_y[0], xr + 0.08, col_y[3] + 1, "vss")
    ptap(44.7, col_y[0], 45.48, col_y[3] + 1)
    box(METAL1, xr, 43.0, 44.9, 43.3, "vss")

    # --- input copy ------------------------------------------------------------------------
    left, xg, right = mos("pmosHV", 4, 1, 3.0, 40.0)                      # XPI
    ntap(1.0, 40.0, 2.0, 44.0, "vdd")
    box(METAL1, 1.5, 42.0, left + 0.08, 42.3, "vdd")
    box(NWELL, 0.38, 39.38, 5.3, 44.62)
    box(THICKGATEOX, 0.3, 39.1, 5.6, 45.2)
    xg, yg = gate_above(3.0, 1, 44.0, "vbp")
    drop(xg, yg, "vbp")
    box(METAL3, xg - 0.155, yg, xg + 0.155, 49.5, "vbp")
    via2(xg, 49.5, "vbp")
    pads = {"vbp": xg}
    box(METAL1, right - 0.15, 41.845, right + 0.15, 42.155, "m")
    drop(right, 42.0, "m")
    via1(1.5, 43.5, "vdd")
    box(METAL2, 1.35, 43.5, 1.65, 46.65, "vdd")
    box(METAL2, 1.35, 46.35, 16.05, 46.65, "vdd")
    via1(15.9, 45.4, "vdd")
    box(METAL2, 15.75, 45.4, 16.05, 50.0, "vdd")

    # lv pair: XMIS two fingers, XMI diode
    device("nmos", 20, 0.13, 10.0, 38.2, ng=2)                            # XMIS
    box(GATPOLY, 10.34, 48.3, 10.98, 48.78)
    box(CONT, 10.58, 48.47, 10.74, 48.63)
    box(METAL1, 10.505, 48.395, 10.815, 48.705, "vbn")
    drop(10.66, 48.55, "vbn")
    box(METAL3, 10.51, 48.55, 10.81, 49.5, "vbn")
    via2(10.66, 49.5, "vbn")
    pads["vbn"] = 10.66
    ptap(8.4, 38.2, 9.18, 48.2)
    box(METAL1, 8.6, 37.75, 11.25, 37.95, "vss")
    box(METAL1, 8.61, 37.75, 8.97, 38.5, "vss")
    for xs in (10.15, 11.17):
        box(METAL1, xs - 0.08, 37.75, xs + 0.08, 38.2, "vss")
    box(METAL1, 10.505, 40.345, 10.815, 40.655, "mi")
    via1(10.66, 40.5, "mi")
    device("nmos", 1, 0.13, 13.1, 40.0)                                   # XMI
    box(METAL1, 13.1, 40.345, 13.4, 40.655, "mi")
    via1(13.25, 40.5, "mi")
    box(METAL2, 10.66, 40.35, 13.25, 40.65, "mi")
    box(GATPOLY, 13.44, 41.1, 13.57, 41.3)
    box(GATPOLY, 13.44, 41.25, 13.78, 41.6)
    box(CONT, 13.53, 41.32, 13.69, 41.48)
    box(METAL1, 13.48, 41.245, 13.99, 41.555, "m")
    box(METAL1, 13.68, 41.0, 13.99, 41.555, "m")
    box(METAL1, 13.61, 40.345, 13.91, 40.655, "m")
    drop(13.76, 41.4, "m")
    stack(8.79, 47.8, "vss")
    box(METAL3, 8.64, 47.8, 8.94, 49.5, "vss")
    via2(8.79, 49.5, "vss")
    pads["vss"] = 8.79
    box(METAL3, 6.65, track_y["pd"], 6.95, 49.5, "pd")
    via2(6.8, track_y["pd"], "pd")
    track_x.setdefault("pd", []).append(6.8)
    via2(6.8, 49.5, "pd")
    pads["pd"] = 6.8

    # --- level shift -----------------------------------------------------------------------
    # followers cross-coupled in four wells, A wells on sa, B wells on sar
    well_y = (19.3, 26.04)
    cells = [(48.3, well_y[0], "A", 50.0), (60.02, well_y[0], "B", 63.3),
             (48.3, well_y[1], "B", 56.2), (60.02, well_y[1], "A", 61.5)]
    for xw, yw, half, xsrc in cells:
        gate_net, source = ("a", "sa") if half == "A" else ("ar", "sar")
        x, y = xw + 0.62, yw + 0.62
        left, xg, right = mos("pmosHV", 2, 8, x, y)
        ntap(x, yw + 3.32, x + 8.68, yw + 4.32, source)
        box(NWELL, xw, yw, xw + 9.92, yw + 4.94)                          # 0.62 around the tie
        box(METAL1, right - 0.08, y + 2, right + 0.08, yw + 3.5, source)
        box(METAL1, x + 8.0, yw + 3.35, right + 0.08, yw + 4.29, source)
        xg, yg = gate_below(x, 8, y, gate_net)
        xs = xg - 0.7 if half == "A" else xg + 0.7
        box(METAL1, min(xs, xg) - 0.155, yg - 0.155, max(xs, xg) + 0.155, yg + 0.155,
            gate_net)
        drop(xs, yg, gate_net)
        drop(xsrc, yw + 3.82, source)
        box(METAL1, left - 0.15, y + 0.845, left + 0.15, y + 1.155, "vss")
        via1(left, y + 1.0, "vss")
        box(METAL2, left - 0.155, y + 1.0, left + 0.155, 31.99, "vss")
    ptap(48.3, 31.6, 69.5, 32.38)
    for xd in (49.07, 60.79):
        via1(xd, 31.99, "vss")

    # --- OTA pair and tail -----------------------------------------------------------------
    # A B B A with shared diffusion: da tail vo tail da
    pair_x, pair_y = 50.2, 13.6
    for j in range(4):
        device("nmosHV", 5, 4, pair_x + 4.38 * j, pair_y)
    strips = [pair_x + 0.15 + 4.38 * j for j in range(5)]
    for xs, net, yv in zip(strips, ("da", "tail", "vo", "tail", "da"),
                           (14.6, 16.1, 17.6, 16.1, 14.6)):
        box(METAL1, xs - 0.15, yv - 0.155, xs + 0.15, yv + 0.155, net)
        via1(xs, yv, net)
    box(METAL2, strips[0], 14.445, strips[4], 14.755, "da")
    box(METAL2, strips[1], 15.945, strips[3], 16.255, "tail")
    sa_gates = [gate_below(pair_x + 4.38 * j, 4, pair_y, "sa")[0] for j in (0, 3)]
    sar_gates = [gate_above(pair_x + 4.38 * j, 4, pair_y + 5, "sar")[0] for j in (1, 2)]
    box(METAL1, sa_gates[0], pair_y - 0.545, sa_gates[1], pair_y - 0.235, "sa")
    box(METAL1, sar_gates[0], pair_y + 5.235, sar_gates[1], pair_y + 5.545, "sar")
    drop(55.0, pair_y - 0.39, "sa")
    drop(57.5, pair_y + 5.39, "sar")
    via2(62.5, 16.1, "tail")
    box(METAL3, 62.35, track_y["tail"], 62.65, 16.1, "tail")
    via2(62.5, track_y["tail"], "tail")
    track_x.setdefault("tail", []).append(62.5)
    via2(67.0, 14.6, "da")
    box(METAL3, 66.845, track_y["da"], 67.155, 36.57, "da")
    via2(67.0, track_y["da"], "da")
    track_x.setdefault("da", []).append(67.0)
    via2(strips[2], 17.6, "vo")
    box(METAL2, strips[2] - 0.2, 17.4, strips[2] + 0.2, 17.8, "vo")
    box(METAL3, strips[2] - 0.155, 17.6, strips[2] + 0.155, 49.5, "vo")
    via2(strips[2], 49.5, "vo")
    pads["vo"] = strips[2]

    left, xg, right = mos("nmosHV", 4, 1, 65.5, 3.0)                      # XNT
    box(THICKGATEOX, 64.9, 2.4, 67.75, 8.2)
    drop(left, 5.0, "tail")
    xg, yg = gate_above(65.5, 1, 7.0, "vbn")
    box(METAL1, xg - 0.155, yg, xg + 0.155, track_y["vbn"] + 0.155, "vbn")
    via1(xg, track_y["vbn"], "vbn")
    track_x.setdefault("vbn", []).append(xg)
    ptap(68.05, 3.0, 68.83, 7.0)
    box(METAL1, right - 0.08, 4.8, 68.3, 5.1, "vss")

    # --- level-shift sources and OTA load --------------------------------------------------
    ps_x, ps_y = 51.4, 33.62
    for j in range(4):
        device("pmosHV", 2, 4, ps_x + 4.38 * j, ps_y)
    strips = [ps_x + 0.15 + 4.38 * j for j in range(5)]
    ps_gates = [gate_above(ps_x + 4.38 * j, 4, ps_y + 2, "vbp")[0] for j in range(4)]
    box(METAL1, ps_gates[0], ps_y + 2.235, ps_gates[3], ps_y + 2.545, "vbp")
    drop(60.3, ps_y + 2.39, "vbp")
    for xs, net, yv in zip(strips, ("sa", "vdd", "sar", "vdd", "sa"),
                           (33.9, 35.1, 34.5, 35.1, 33.9)):
        box(METAL1, xs - 0.15, yv - 0.155, xs + 0.15, yv + 0.155, net)
        via1(xs, yv, net)
    box(METAL2, 50.0, 33.745, strips[4], 34.055, "sa")
    drop(50.0, 33.9, "sa", feed="M2")
    box(METAL2, strips[2], 34.345, 63.3, 34.655, "sar")
    drop(63.3, 34.5, "sar", feed="M2")
    box(METAL2, strips[1], 34.945, strips[3], 35.255, "vdd")
    load_x, load_y = 50.0, 36.9
    box(METAL2, 59.515, 34.945, 59.825, load_y + 1.0, "vdd")
    for j in range(8):
        device("pmosHV", 10, 2, load_x + 2.38 * j, load_y)
    strips = [load_x + 0.15 + 2.38 * j for j in range(9)]
    box(GATPOLY, load_x + 0.34, load_y - 0.48, load_x + 2.38 * 7 + 2.34, load_y - 0.18)
    for j in range(8):
        xc = load_x + 1.34 + 2.38 * j
        box(CONT, xc - 0.08, load_y - 0.41, xc + 0.08, load_y - 0.25)
    box(METAL1, load_x, load_y - 0.46, load_x + 19.34, load_y - 0.2, "da")
    stack(67.0, load_y - 0.33, "da")
    nets = ["vdd", "da", "vdd", "vo", "vdd", "vo", "vdd", "da", "vdd"]
    for xs, net in zip(strips, nets):
        if net == "da":
            box(METAL1, xs - 0.08, load_y - 0.3, xs + 0.08, load_y, "da")
        if net == "vdd":
            box(METAL1, xs - 0.08, load_y + 10, xs + 0.08, load_y + 10.8, "vdd")
        if net == "vo":
            box(METAL1, xs - 0.15, load_y + 3.845, xs + 0.15, load_y + 4.155, "vo")
            via1(xs, load_y + 4, "vo")
    via1(strips[4], load_y + 1.0, "vdd")
    box(METAL1, strips[4] - 0.15, load_y + 0.845, strips[4] + 0.15, load_y + 1.155, "vdd")
    box(METAL2, strips[3], load_y + 3.845, strips[5], load_y + 4.155, "vo")
    via2(pads["vo"], load_y + 4, "vo")
    ntap(load_x, load_y + 10.7, load_x + 19.34, load_y + 11.7, "vdd")
    box(METAL1, load_x + 0.07, load_y + 10.75, load_x + 19.27, load_y + 11.65, "vdd")
    top_well = load_y + 12.32
    box(NWELL, ps_x - 0.62, ps_y - 0.62, load_x + 19.96, top_well)
    box(NWELL, load_x - 0.62, load_y - 0.62, load_x + 19.96, top_well)
    box(METAL1, 49.6, load_y + 11.0, load_x + 0.5, 49.5, "vdd")
    via1(49.8, 49.3, "vdd")

    # --- ports -----------------------------------------------------------------------------
    box(METAL3, 51.05, track_y["vctrl"], 51.35, 49.5, "vctrl")
    via2(51.2, track_y["vctrl"], "vctrl")
    track_x.setdefault("vctrl", []).append(51.2)
    via2(51.2, 49.5, "vctrl")
    pads["vctrl"] = 51.2
    for net, x in pads.items():
        box(METAL2, x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT, net)
        label(top, net, METAL2, x, HEIGHT - 0.5)
    box(METAL2, 15.75, 49.1, 50.2, HEIGHT, "vdd")
    label(top, "vdd", METAL2, 30.0, HEIGHT - 0.45)

    # --- vss net ---------------------------------------------------------------------------
    # every tie on metal: the extraction does not join vss through the substrate
    box(METAL1, chain_right_tap, 16.7, 17.3, 17.0, "vss")
    for xt in (chain_left_tap, chain_right_tap):
        via1(xt, chain_top - 0.4, "vss")
    box(METAL2, chain_left_tap, chain_top - 0.555, chain_right_tap, chain_top - 0.245, "vss")
    box(METAL2, 8.635, chain_top - 0.555, 8.945, 38.5, "vss")
    via1(8.79, 38.3, "vss")
    box(METAL1, 43.445, col_y[0] + 0.345, 44.9, col_y[0] + 0.655, "vss")
    drop(43.6, col_y[0] + 0.5, "vss")
    stack(43.6, 29.0, "vss")
    stack(43.6, 16.89, "vss")
    drop(68.3, 31.99, "vss")
    stack(68.44, 3.5, "vss")
    track_x["vss"].append(68.44)
    box(METAL1, hold_end - 0.5, 9.0, 68.6, 9.3, "vss")
    box(METAL1, 68.3, 6.5, 68.6, 9.3, "vss")

    # --- thick oxide -----------------------------------------------------------------------
    box(THICKGATEOX, 0.2, 10.05, 69.95, 37.3)
    box(THICKGATEOX, 15.0, 37.3, 69.95, 49.95)

    # --- tracks ----------------------------------------------------------------------------
    for net, xs in track_x.items():
        x0, x1 = min(xs) - 0.155, max(xs) + 0.155
        if x1 - x0 < 1.0:
            x0, x1 = x0 - 0.35, x1 + 0.35
        box(METAL2, x0, track_y[net] - 0.155, x1, track_y[net] + 0.155, net)
    return top


def shorts(wires):
    """Own metal of different nets closer than 0.18 um."""
    near = []
    for layer in (METAL1, METAL2, METAL3):
        shapes = [(net, r) for lay, net, r in wires if lay == layer]
        for i, (net_a, a) in enumerate(shapes):
            for net_b, b in shapes[i + 1:]:
                if net_a != net_b and a[0] < b[2] + 0.18 and b[0] < a[2] + 0.18 \
                        and a[1] < b[3] + 0.18 and b[1] < a[3] + 0.18:
                    near.append((layer, net_a, net_b, a, b))
    return near


if __name__ == "__main__":
    kit = Kit()
    wires = []
    top = draw_tia_replica(kit, wires)
    for item in shorts(wires):
        print("near", item)
    kit.write(top, "build/gds/tia_replica.gds")

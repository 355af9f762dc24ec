# ------------------------------------------------------------------------------------------
# tia_core.py: drawn core, stage, feedback line and replica
# ------------------------------------------------------------------------------------------
import fcntl
import math
import os
import sys
import tempfile

import gdstk

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "python")

# --- layers (layer, datatype) -------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD         = (7, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
VIA3        = (49, 0)
VIA4        = (66, 0)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)
EXTBLOCK    = (111, 0)
TOPMETAL1   = (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
         METAL5: (67, 25), TOPMETAL1: (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL_LAYER = dict(zip(METALS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]))

TOPVIA1     = (125, 0)

# --- kit PCells ---------------------------------------------------------------------------
LOCK = os.path.join(tempfile.gettempdir(), "sg13g2_pycell.lock")


class Device:
    """One kit PCell: its cell name, bounding box and shapes, in um."""

    def __init__(self, name, bbox, shapes):
        self.name = name
        self.bbox = bbox
        self.shapes = shapes

    def rects(self, layer):
        return self.shapes.get(layer, [])

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


class Kit:
    """Makes the kit's PCells with klayout.db and hands them to gdstk by name.

    The kit's PCell library writes and deletes files under /tmp while it loads, so a lock
    file keeps two scripts from making PCells at once.
    """

    def __init__(self):
        self._lockfile = open(LOCK, "w")
        fcntl.flock(self._lockfile, fcntl.LOCK_EX)
        sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        self.db = db
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.holder = self.layout.create_cell("holder")
        self.cache = {}

    def device(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        values = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", values)
        if cell is None:
            raise RuntimeError(f"kit has no PCell {kind}")
        self.holder.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans()))
        dbu = self.layout.dbu
        box = cell.bbox()
        shapes = {}
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            found = []
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                b = it.shape().bbox().transformed(it.trans())
                found.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
                it.next()
            if found:
                shapes[(info.layer, info.datatype)] = found
        dev = Device(cell.name, (box.left * dbu, box.bottom * dbu, box.right * dbu,
                                 box.top * dbu), shapes)
        self.cache[key] = dev
        return dev

    def write(self, top, path):
        """Writes `top` (a gdstk.Cell) with every PCell it references into `path`."""
        opts = self.db.SaveLayoutOptions()
        opts.write_context_info = False
        with tempfile.TemporaryDirectory() as tmp:
            pcells = os.path.join(tmp, "pcells.gds")
            self.layout.write(pcells, opts)
            fcntl.flock(self._lockfile, fcntl.LOCK_UN)
            lib_in = gdstk.read_gds(pcells)
        by_name = {c.name: c for c in lib_in.cells}
        own, names = [], set()
        stack = [top]
        while stack:
            cell = stack.pop()
            if cell in own:
                continue
            own.append(cell)
            for ref in cell.references:
                if isinstance(ref.cell, str):
                    names.add(ref.cell)
                else:
                    stack.append(ref.cell)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        for name in sorted(names):
            if name not in by_name:
                raise RuntimeError(f"no PCell named {name}")
            for cell in [by_name[name]] + by_name[name].dependencies(True):
                if cell not in lib.cells:
                    lib.add(cell)
        for cell in own[1:]:
            lib.add(cell)
        lib.add(top)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        lib.write_gds(path)


# --- primitives ---------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def place(cell, dev, x, y, rotation=0, x_reflection=False):
    """Places a Device (or gdstk.Cell) at (x, y); rotation in radians, as gdstk takes it."""
    name = dev.name if isinstance(dev, Device) else dev
    cell.add(gdstk.Reference(name, (x, y), rotation=rotation, x_reflection=x_reflection))


def label(cell, text, layer, x, y):
    """Port label on a metal's text datatype, over drawn metal of the same layer."""
    lay = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=lay[0], texttype=lay[1]))


# --- core stage floor plan (um) -----------------------------------------------------------
ROW1      = 1.7       # XMP2 active bottom
NMOS      = 1.06      # XMC, XM1 active bottom, tops 0.62 clear of the load well
ROW2      = 12.3      # XMP1 lower row
ROW3      = 23.1      # XMP1 upper row, its strips run on from ROW2
FINGER    = 10.0
LOAD_X    = 9.62      # first PMOS active
TAP_GAP   = 1.5       # n-well tie column between the XMP1 halves
XMC_X     = 27.88
XM1_X     = 36.56
RES_Y     = 6.6       # rppd segment bottoms
RES_PITCH = 1.2
TOP       = 33.0      # pads span TOP..TOP + 1


# --- core stage primitives ----------------------------------------------------------------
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


# The kit's via_stack PCell compares string parameters and fails, so stacks are drawn here.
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


# --- core stage ---------------------------------------------------------------------------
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

    # thick oxide fills between devices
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

    # XMRL above the string's far end: source vss, drain rlt, gate vbnc
    xmrl = kit.device("nmosHV", w="3.5u", l="0.6u", ng="1")
    place(cell, xmrl, 5.0, 29.2)
    rect(cell, METAL1, 7.6, RES_Y + lengths[6] + 0.13, 8.0, 29.9)
    rect(cell, METAL1, 6.05, 29.6, 8.0, 29.9)

    # gate contact above the finger, vbnc down from its Metal3 track
    rect(cell, GATPOLY, 5.34, 32.7, 5.94, 33.15)
    contact(cell, 5.64, 33.0)
    via1(cell, 5.64, 33.0)
    box(cell, METAL1, 5.64, 33.0, 0.17, 0.145)
    rect(cell, METAL2, 5.45, 30.2, 5.83, 33.145)
    box(cell, VIA2, 5.64, 30.4, 0.095, 0.095)
    rect(cell, METAL3, 5.44, 30.2, 39.5, 30.6)
    box(cell, VIA2, 39.3, 30.4, 0.095, 0.095)

    # source to the vss track on Metal3 and to a substrate tie
    rect(cell, METAL3, 4.5, 31.2, 8.99, 31.6)
    box(cell, VIA2, 4.7, 31.4, 0.095, 0.095)
    via1(cell, 4.7, 31.4)
    box(cell, METAL2, 4.7, 31.4, 0.2, 0.2)
    rect(cell, METAL1, 4.555, 31.255, 5.23, 31.545)
    place(cell, kit.device("ptap1", w="0.78u", l="0.78u"), 3.4, 29.4)
    rect(cell, METAL1, 3.54, 29.55, 5.23, 29.85)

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
    place(cell, kit.device("cmim", w="16u", l="16u"), 15.2, 16.3)

    # top plate to xo on TopMetal1, down a stack at the left column
    rect(cell, TOPMETAL1, 0.1, 28.8, 16.0, 30.44)
    box(cell, TOPVIA1, 0.77, 29.62, 0.21, 0.21)
    box(cell, METAL5, 0.77, 29.62, 0.31, 0.31)
    stack(cell, 0.77, 29.62, [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)])

    # bottom plate to the vss trunk
    rect(cell, METAL5, 31.8, 19.5, 41.5, 20.7)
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


# --- feedback line ------------------------------------------------------------------------
def draw_tia_rf(kit):
    top = gdstk.Cell("tia_rf")

    # --- floor plan -----------------------------------------------------------------------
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
    cbs_units  = 10      # of 10 slots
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

    # --- triode line ----------------------------------------------------------------------
    # The units are rotated, so Activ spans x = -0.3 to 0 with the source strip at the
    # bottom and the drain strip at the top.
    unit = kit.device("nmosHV", w="0.3u", l="5u", ng="1")
    for x in (column_a, column_b):
        for k in range(4):
            y = line_y + k * pitch
            place(top, unit, x, y, rotation=math.pi / 2)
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

    # --- gate feed ------------------------------------------------------------------------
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

    # --- gate divider ---------------------------------------------------------------------
    # Cbg fills rows 1 to 4 on the left, so the in end of the line stays clear of MIM.
    # The count of Cbs units sets alpha, and an empty slot keeps its plate metal.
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

    # --- substrate ties and b -------------------------------------------------------------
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

    # --- ports ----------------------------------------------------------------------------
    label(top, "in", METAL2, 0.6, 2.1)
    label(top, "fb", METAL2, riser_x, height - 0.5)
    label(top, "g", METAL2, res_x[0] + 0.25, 0.5)
    label(top, "b", METAL2, width - 0.5, 15.0)
    return top


# --- replica loop floor plan (um) ---------------------------------------------------------
RPPD_L       = 58.25           # reference segment, 8 in series
RHIGH_L      = 6.0             # zero-TC trim segment
RES_W        = 0.5
MIM_SIDE     = 24.0            # XCFT, 576 um2

UNIT_PITCH   = 5.38            # chain units share S/D
COLUMN_PITCH = 0.6             # chain columns, gates merged across
TRACK_PITCH  = 0.62            # M2 tracks over the string
HEIGHT       = 50.0


# --- replica loop -------------------------------------------------------------------------
def grid(v):
    return round(v / 0.005) * 0.005


def draw_tia_replica(kit):
    top = gdstk.Cell("tia_replica")

    def box(layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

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

    # --- tracks over the string -----------------------------------------------------------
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

    # --- reference string -----------------------------------------------------------------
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

    # --- hold chain -----------------------------------------------------------------------
    hold_y = 10.6
    hold_x = 2.6
    left, gate, right = mos("nmosHV", 1, 0.6, 0.8, hold_y)                # XH3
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

    # XHS under XH3: source left to the chain's tie, gate up to XH3's pd pad, drain down to da
    xhs_x, xhs_y = 0.9, 8.35
    left, xg, right = mos("nmosHV", 0.3, 20, xhs_x, xhs_y)                # XHS
    box(METAL1, 0.3, xhs_y, left + 0.08, xhs_y + 0.3, "vss")
    box(METAL1, 0.3, xhs_y, 0.6, 15.5, "vss")
    box(METAL1, 0.3, 15.0, 1.14, 15.5, "vss")
    box(GATPOLY, 1.845, xhs_y + 0.3, 2.155, xhs_y + 0.84)
    box(CONT, 1.92, xhs_y + 0.61, 2.08, xhs_y + 0.77)
    box(METAL1, 1.845, xhs_y + 0.535, 2.155, 10.2, "pd")
    drop(right, xhs_y + 0.15, "da")

    # --- replica chains -------------------------------------------------------------------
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

    # dummies, every terminal on vss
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

    # --- clamps, hold and pd switches -----------------------------------------------------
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
    ptap(17.0, 16.5, 49.7, 17.28)                                         # 0.4 from gates

    # --- vctrl filter ---------------------------------------------------------------------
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

    # --- replica current sources ----------------------------------------------------------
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

    # --- input copy -----------------------------------------------------------------------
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

    # --- level shift ----------------------------------------------------------------------
    # followers cross-coupled in four wells, A wells on sa, B wells on sar
    well_y = (19.3, 26.04)
    cells = [(48.3, well_y[0], "A", 50.0), (60.02, well_y[0], "B", 63.3),
             (48.3, well_y[1], "B", 56.2), (60.02, well_y[1], "A", 61.5)]
    for xw, yw, half, xsrc in cells:
        gate_net, source = ("a", "sa") if half == "A" else ("ar", "sar")
        x, y = xw + 0.62, yw + 0.62
        left, xg, right = mos("pmosHV", 2, 8, x, y)
        ntap(x, yw + 3.32, x + 8.68, yw + 4.32, source)
        box(NWELL, xw, yw, xw + 9.92, yw + 4.94)  # 0.62 around the tie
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

    # --- OTA pair and tail ----------------------------------------------------------------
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

    left, xg, right = mos("nmosHV", 3, 1, 65.5, 4.0)                      # XNT
    box(THICKGATEOX, 64.9, 2.4, 67.75, 8.2)
    drop(left, 5.0, "tail")
    xg, yg = gate_above(65.5, 1, 7.0, "vbn")
    box(METAL1, xg - 0.155, yg, xg + 0.155, track_y["vbn"] + 0.155, "vbn")
    via1(xg, track_y["vbn"], "vbn")
    track_x.setdefault("vbn", []).append(xg)
    ptap(68.05, 3.0, 68.83, 7.0)
    box(METAL1, right - 0.08, 4.8, 68.3, 5.1, "vss")

    # --- level-shift sources and OTA load -------------------------------------------------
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

    # --- ports ----------------------------------------------------------------------------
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

    # --- vss net --------------------------------------------------------------------------
    # Every tie is joined on metal because the extraction does not join vss through the
    # substrate.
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

    # --- thick oxide ----------------------------------------------------------------------
    box(THICKGATEOX, 0.2, 10.05, 69.95, 37.3)
    box(THICKGATEOX, 0.2, 7.95, 22.0, 10.05)                             # XHS
    box(THICKGATEOX, 15.0, 37.3, 69.95, 49.95)

    # --- tracks ---------------------------------------------------------------------------
    for net, xs in track_x.items():
        x0, x1 = min(xs) - 0.155, max(xs) + 0.155
        if x1 - x0 < 1.0:
            x0, x1 = x0 - 0.35, x1 + 0.35
        box(METAL2, x0, track_y[net] - 0.155, x1, track_y[net] + 0.155, net)
    return top


# --- core floor plan (um) -----------------------------------------------------------------
# The replica is the bottom band. The core stage and the feedback line sit on it with their
# input pads facing each other.
BAND_GAP    = 1.0
SIDE_GAP    = 0.48
REPLICA_TOP = 50.0
CS_Y        = REPLICA_TOP + BAND_GAP - 0.2      # tia_cs's own bottom edge is at y = 0.2
RF_X        = 44.07 + SIDE_GAP
RF_Y        = REPLICA_TOP + BAND_GAP
RF_WIDTH    = 25.4
CS_TOP      = CS_Y + 34.0
VIA         = 0.19


# --- core ---------------------------------------------------------------------------------
def join_via(cell, layer, x, y):
    rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def join_stack(cell, x, y, low, high):
    """Vias from metal `low` to metal `high` (2 to 4) with 0.4 um landing pads."""
    layers = {2: METAL2, 3: METAL3, 4: METAL4}
    cuts = {2: VIA2, 3: VIA3}
    for level in range(low, high):
        join_via(cell, cuts[level], x, y)
    for level in range(low, high + 1):
        rect(cell, layers[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(cell, x, y0, y1):
    """A Metal4 line from a Metal2 pad at y0 to one at y1."""
    join_stack(cell, x, y0, 2, 4)
    join_stack(cell, x, y1, 2, 4)
    rect(cell, METAL4, x - 0.2, y0, x + 0.2, y1)


def dogleg(cell, x0, x1, track, y0, y1):
    """Metal4 up from a Metal2 pad at (x0, y0), Metal3 at track, Metal4 up to (x1, y1)."""
    join_stack(cell, x0, y0, 2, 4)
    rect(cell, METAL4, x0 - 0.2, y0, x0 + 0.2, track)
    join_stack(cell, x0, track, 3, 4)
    rect(cell, METAL3, min(x0, x1) - 0.2, track - 0.2, max(x0, x1) + 0.2, track + 0.2)
    join_stack(cell, x1, track, 3, 4)
    rect(cell, METAL4, x1 - 0.2, track, x1 + 0.2, y1)
    join_stack(cell, x1, y1, 2, 4)


def draw_tia_core(kit):
    top = gdstk.Cell("tia_core")
    top.add(gdstk.Reference(draw_tia_replica(kit), (0, 0)))
    top.add(gdstk.Reference(draw_tia_cs(kit), (0, CS_Y)))
    top.add(gdstk.Reference(draw_tia_rf(kit), (RF_X, RF_Y)))
    pad_y = REPLICA_TOP - 0.5
    cs_pad_y = CS_TOP - 0.5

    # --- input ----------------------------------------------------------------------------
    # one Metal2 step from the cs pad (43..44, 0.2..1.2) to the rf pad (0..1.2, 1.5..2.7)
    rect(top, METAL2, 43.0, CS_Y + 0.2, RF_X + 1.2, CS_Y + 1.2)
    rect(top, METAL2, RF_X, CS_Y + 0.2, RF_X + 1.2, RF_Y + 2.7)

    # --- control gate ---------------------------------------------------------------------
    rect(top, METAL2, 50.7, REPLICA_TOP - 1.0, RF_X + 6.75, RF_Y + 1.0)

    # --- replica supplies and bias --------------------------------------------------------
    # Metal4 risers over the core stage to its top pads, Metal3 along its top edge
    riser(top, 20.5, pad_y, cs_pad_y)                               # vdd
    join_stack(top, 6.8, pad_y, 2, 4)                               # pd
    rect(top, METAL4, 6.6, pad_y, 7.0, cs_pad_y)
    join_stack(top, 6.8, cs_pad_y, 3, 4)
    rect(top, METAL3, 2.0, cs_pad_y - 0.2, 7.0, cs_pad_y + 0.2)
    join_stack(top, 2.0, cs_pad_y, 2, 3)
    dogleg(top, 3.84, 38.3, CS_TOP - 1.6, pad_y, cs_pad_y)          # vbp
    dogleg(top, 8.79, 40.9, CS_TOP - 2.6, pad_y, cs_pad_y)          # vss
    body_y = RF_Y + 29.0                                            # the line's body
    rect(top, METAL4, 40.7, body_y - 0.2, 41.1, CS_TOP - 2.6)
    rf_b = RF_X + RF_WIDTH - 0.5
    rect(top, METAL4, 40.7, body_y - 0.2, rf_b + 0.2, body_y + 0.2)
    join_stack(top, rf_b, body_y, 2, 4)

    # --- ports ----------------------------------------------------------------------------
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

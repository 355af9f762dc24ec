# ------------------------------------------------------------------------------------------
# kit.py: IHP SG13G2 device PCells and primitives for gdstk
# ------------------------------------------------------------------------------------------
import fcntl
import os
import sys
import tempfile

import gdstk

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "python")

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
EXTBLOCK = (111, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
         METAL5: (67, 25), TOPMETAL1: (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL_LAYER = dict(zip(METALS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]))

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

    def via(self, bottom, top, columns=1, rows=1):
        """A via_stack PCell from metal `bottom` to metal `top` (names as in METALS)."""
        return self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns,
                           vn_rows=rows, vt1_columns=columns, vt1_rows=rows,
                           vt2_columns=columns, vt2_rows=rows)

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


# primitives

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

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# capacitors.py: capacitor table and floor plan estimate of the strip beside tia_core
# ------------------------------------------------------------------------------------------
# Writes doc/capacitors.md from the leaves' netlists, a density deck run here at tt, the
# stress bench's records of one sign-off run and the drawn core's GDS.

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import gmid  # noqa: E402
import stress  # noqa: E402
from datasheet import table  # noqa: E402

LEAVES = ["tia_bias", "tia_sf", "tia_buf"]
STRESS_CORNERS = ["ff_cold", "ff_hot", "x_ss_hot_low"]
SUPPLIES = {"vdd", "vss", "0"}
STRIP_UM = (70.0, 55.4)
OUT = os.path.join(ROOT, "doc", "capacitors.md")

# --- footprint rules (um) -----------------------------------------------------------------
# Drawn area of a MOS: fingers at L + 0.9 pitch, 0.9 of contact and tie at the ends, 1.2 um
# beside the finger width; a PMOS adds its well's 1.5 um margin on each side. A resistor: its
# width plus 1.2 um, its length plus 2 um of heads. The document compares the rules on
# tia_core's own netlists with its drawn area.
CORE_LEAVES = ["tia_cs", "tia_rf", "tia_replica"]
MOS_PITCH, MOS_END, MOS_SIDE, WELL = 0.9, 0.9, 1.2, 1.5
RES_SIDE, RES_HEADS = 1.2, 2.0
# Space kept around each MIM and between the core's Metal5 and TopMetal1 shapes.
MIM_SPACE = 0.6

# --- what each capacitor is for -----------------------------------------------------------
# Removal runs: psrr bench at tt, ss_hot and ff_hot on 2026-12-24 (runs P0 to P4), extracted
# core with the leaves' schematics; base 206 / 261 / 205 nA/V.
NEEDS = {
    "XCMt": "vmid against the cascodes' gate kicks at the pd release; not tested by removal",
    "XCMb": "vmid against the cascodes' gate kicks at the pd release; not tested by removal",
    "XCF1": "vbp filter, the mirror's noise in the load; not tested by removal",
    "XDPB": "psrr: without it 408 / 438 / 430 nA/V (tt / ss_hot / ff_hot, run P3); flatness: "
            "as MIM of the same value 1.507 dB at ss_hot (failure 76)",
    "XCF3": "vbpc light filter; not tested by removal",
    "XDP": "psrr: without it 253 / 404 / 242 nA/V (run P2)",
    "XDB1": "psrr: without it and XDB2 (as hv gate) 222 / 335 / 219 nA/V (run P1)",
    "XDB2": "psrr: without it and XDB1 (as hv gate) 222 / 335 / 219 nA/V (run P1)",
    "XCF2": "vbn filter, the mirror's noise in the follower's sink; not tested by removal",
    "XCF4": "vbnc light filter; not tested by removal",
    "XDN": "flatness (failure 49); psrr without it 89 / 309 / 113 nA/V (run P4)",
    "XCT": "the wake one-shot's timing",
    "XOVC": "overload: the burst's first edge turns the fb clamp on (failure 58)",
}
# the netlists are read lower-case
NEEDS_BY_NAME = {k.lower(): (k, v) for k, v in NEEDS.items()}
KIND_MODELS = {"cap_cmim": "MIM", "sg13_hv_nmos": "hv NMOS gate",
               "sg13_hv_pmos": "hv PMOS gate", "sg13_lv_nmos": "lv NMOS gate"}

# --- density -----------------------------------------------------------------------------
def densities():
    """fF/um2 of each capacitor kind at tt and 1 V, each from its own ngspice run."""
    try:
        models, osdi = gmid.kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk"))
    except gmid.GmidError as e:
        raise SystemExit(f"capacitors.py: {e}")
    parts = {"cap_cmim": "XM b 0 cap_cmim w=10u l=10u",
             "sg13_hv_nmos": "XH 0 b 0 0 sg13_hv_nmos w=10u l=10u",
             "sg13_hv_pmos": "XP 0 b2 0 0 sg13_hv_pmos w=10u l=10u",
             "sg13_lv_nmos": "XL 0 b 0 0 sg13_lv_nmos w=10u l=10u"}
    out = {}
    for model, line in parts.items():
        source = "Vb b 0 dc 1 ac 1"
        if model == "sg13_hv_pmos":               # gate 1 V under its source, drain and well
            source = "Vb b2 0 dc -1 ac 1"
        deck = "\n".join([
            f"density {model}: tt, 27 C, 1 V",
            f".lib {models}/cornerMOSlv.lib mos_tt",
            f".lib {models}/cornerMOShv.lib mos_tt",
            f".lib {models}/cornerCAP.lib cap_typ",
            source, line, ".control", "ac lin 1 1meg 1meg",
            "let c = -imag(i(vb)) / (2 * pi * 1e6) * 1e15",
            'echo "c_ff = $&c"', ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "density.sp")
            with open(path, "w") as f:
                f.write(deck)
            gmid.write_spiceinit(tmp, osdi)
            run = subprocess.run(["ngspice", "-b", path], cwd=tmp, capture_output=True,
                                 text=True, timeout=120)
        found = re.findall(r"c_ff = ([-+0-9.eE]+)", run.stdout)
        if run.returncode or not found:
            raise SystemExit(f"capacitors.py: density run of {model} failed:\n"
                             f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        out[model] = abs(float(found[-1])) / 100.0
    return out


# --- netlists -----------------------------------------------------------------------------
def instances(leaf):
    """(name, nodes, model, w, l, ng) of each kit instance of a leaf's netlist."""
    path = os.path.join(ROOT, "circuits", f"{leaf}.spice")
    rows = []
    for _, text in stress.logical_lines(path):
        toks = text.split()
        if not toks[0].startswith("x"):
            continue
        name, nodes, model = stress.split_instance(toks, path)
        params = dict(re.findall(r"(\w+)=([0-9.]+)u?", text))
        w = float(params.get("w", 0))
        l = float(params.get("l", 0))
        rows.append((name, nodes, model, w, l, int(params.get("ng", 1))))
    return rows


def is_decap(nodes, model):
    return model in stress.MOS_CLASS and nodes[0] == nodes[2] == nodes[3] != nodes[1]


def capacitors():
    rows = []
    for leaf in LEAVES:
        for name, nodes, model, w, l, _ in instances(leaf):
            if model == "cap_cmim":
                a, b = nodes
            elif is_decap(nodes, model):
                a, b = nodes[1], nodes[0]
            else:
                continue
            line = a if a not in SUPPLIES else b
            other = b if line == a else a
            rows.append(dict(leaf=leaf, name=name, model=model, line=line, to=other,
                             nodes=(a, b), area=w * l))
    return rows


# --- voltages -----------------------------------------------------------------------------
def worst_voltages(rows, build):
    """Largest |v(a) - v(b)| of each capacitor over the stress records, with its corner."""
    found = {}
    for corner in STRESS_CORNERS:
        folder = os.path.join(build, "tia_schematic", "spec", "stress", corner)
        path = os.path.join(folder, "stress.raw")
        if not os.path.isfile(path):
            raise SystemExit(f"capacitors.py: missing {path}; run signoff/tia_schematic.toml")
        names, data = stress.read_transient(path)
        col = {n: i for i, n in enumerate(names)}

        def volt(node, r):
            """A node's record: the channel's net, else the leaf's own node."""
            if node in stress.GROUND or node == "vss":
                return 0.0
            key = f"x1.{node}" if f"x1.{node}" in col else f"x1.x{r['leaf'][4:]}.{node}"
            if node == "vdd":
                key = "vdd"
            if key not in col:
                raise SystemExit(f"capacitors.py: {path}: no record of {r['name']}'s node "
                                 f"{node} (looked for {key})")
            return data[:, col[key]]

        for r in rows:
            a, b = (volt(node, r) for node in r["nodes"])
            v = float(np.max(np.abs(a - b)))
            if r["name"] not in found or v > found[r["name"]][0]:
                found[r["name"]] = (v, corner)
    return found


# --- footprint ----------------------------------------------------------------------------
def mos_footprint(model, w, l, ng):
    finger = w / ng
    if "pmos" in model:
        return (finger + 2 * WELL) * (ng * (l + MOS_PITCH) + 2 * WELL)
    return (finger + MOS_SIDE) * (ng * (l + MOS_PITCH) + MOS_END)


def leaf_plan(leaf):
    devices = decaps = resistors = mim = 0.0
    for name, nodes, model, w, l, ng in instances(leaf):
        if model == "cap_cmim":
            mim += (w + MIM_SPACE) * (l + MIM_SPACE)
        elif model in ("rhigh", "rppd", "rsil"):
            resistors += (w + RES_SIDE) * (l + RES_HEADS)
        elif model in stress.MOS_CLASS:
            area = mos_footprint(model, w, l, ng)
            if is_decap(nodes, model):
                decaps += area
            else:
                devices += area
    return dict(devices=devices, decaps=decaps, resistors=resistors, mim=mim)


def core_free_mim(gds):
    """Area over tia_core with no Metal5, TopMetal1 or MIM within MIM_SPACE (um2)."""
    import gdstk
    if not os.path.isfile(gds):
        raise SystemExit(f"capacitors.py: missing {gds}; run make layout")
    lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    core = cells["tia_core"].copy("flat").flatten()
    (x0, y0), (x1, y1) = core.bounding_box()
    step = 0.25
    nx, ny = int(np.ceil((x1 - x0) / step)), int(np.ceil((y1 - y0) / step))
    used = np.zeros((ny, nx), bool)
    for p in core.polygons:
        if (p.layer, p.datatype) in ((67, 0), (126, 0), (36, 0)):
            (a0, b0), (a1, b1) = p.bounding_box()
            i0 = max(0, int((a0 - MIM_SPACE - x0) / step))
            i1 = int(np.ceil((a1 + MIM_SPACE - x0) / step))
            j0 = max(0, int((b0 - MIM_SPACE - y0) / step))
            j1 = int(np.ceil((b1 + MIM_SPACE - y0) / step))
            used[j0:j1, i0:i1] = True
    return float((~used).sum()) * step * step, (x1 - x0) * (y1 - y0)


# --- document -----------------------------------------------------------------------------
def write(build, run_name):
    dens = densities()
    rows = capacitors()
    volts = worst_voltages(rows, build)
    cap_rows, totals = [], {}
    for r in rows:
        value = r["area"] * dens[r["model"]] / 1000.0
        kind = KIND_MODELS[r["model"]]
        totals.setdefault(kind, [0.0, 0.0])
        totals[kind][0] += value
        totals[kind][1] += r["area"]
        v, corner = volts[r["name"]]
        name, need = NEEDS_BY_NAME.get(r["name"], (r["name"], ""))
        cap_rows.append([r["leaf"], name, f"{r['line']} to {r['to']}", f"{value:.2f}", kind,
                         f"{v:.2f} ({corner})", f"{r['area']:,.0f}", need])
    total_rows = [[k, f"{v[0]:.2f}", f"{v[1]:,.0f}"] for k, v in sorted(totals.items())]

    plans = {leaf: leaf_plan(leaf) for leaf in LEAVES}
    strip = STRIP_UM[0] * STRIP_UM[1]
    mos_level = sum(p["devices"] + p["decaps"] + p["resistors"] for p in plans.values())
    mim_level = sum(p["mim"] for p in plans.values())
    free, core_area = core_free_mim(os.path.join(ROOT, "build", "gds", "tia_core.gds"))
    core_rules = sum(p["devices"] + p["decaps"] + p["resistors"]
                     for p in (leaf_plan(leaf) for leaf in CORE_LEAVES))
    plan_rows = [[leaf, f"{p['devices']:,.0f}", f"{p['decaps']:,.0f}", f"{p['resistors']:,.0f}",
                  f"{p['devices'] + p['decaps'] + p['resistors']:,.0f}", f"{p['mim']:,.0f}"]
                 for leaf, p in plans.items()]
    plan_rows.append(["all three", "", "", "", f"{mos_level:,.0f}", f"{mim_level:,.0f}"])
    over = mos_level - strip
    no_decap = mos_level - sum(p["decaps"] for p in plans.values())
    if over <= 0 and mim_level <= free + strip:
        verdict = (f"by this estimate the leaves fit: the device level leaves "
                   f"{-over:,.0f} um2 of the strip, and the MIM fits over the strip and the core.")
    else:
        verdict = (f"by this estimate the leaves do not fit yet: the device level is "
                   f"{over:,.0f} um2 over the strip" +
                   ("" if mim_level <= free + strip else ", and the MIM over its room") +
                   f". Without the MOS capacitors the device level would be {no_decap:,.0f} um2 "
                   f"({100 * no_decap / strip:.0f} %).")
    densities_line = ", ".join(f"{KIND_MODELS[m]} {d:.2f}" for m, d in dens.items())

    text = f"""# jolrange_tia: capacitor plan of the strip beside tia_core

Generated by doc/capacitors.py from the netlists in circuits/, a density run of its own at tt,
the stress bench's records of the sign-off run of {run_name} (schematic) and the drawn core's
GDS. Do not edit; run `make capacitors` after a whole sign-off run.

## Capacitors of the three undrawn leaves

The densities, from one ngspice run of each kind at tt, 27 C and 1 V across it, are (fF/um2):
{densities_line}. A capacitor's value is its drawn area times its kind's density. The
voltage is the largest across it in the stress bench (supply ramp, power-down, pd edges, an
active spell with a transmit burst) at {", ".join(STRESS_CORNERS)}, with its corner. The removal
figures come from the psrr bench at tt, ss_hot and ff_hot (runs of 2026-12-24, extracted core,
leaves' schematics), against 206, 261 and 205 nA/V with every capacitor in; they were taken
while XDB1 and XDB2 were still hv gate of the same value and the vbp and vbn filter resistors
170 um long.

{table(["leaf", "instance", "line", "pF", "kind", "largest V across", "area um2", "needed by"], cap_rows)}

The totals by kind are listed in the following table.

{table(["kind", "pF", "gate or plate area um2"], total_rows)}

## Floor plan estimate

The strip beside tia_core is {STRIP_UM[0]:g} x {STRIP_UM[1]:g} um ({strip:,.0f} um2). MOS devices,
MOS capacitors and resistors take the device level; MIM sits between Metal5 and TopMetal1 and
can lie over them. Each footprint follows the rules in doc/capacitors.py (fingers at L + 0.9 um,
1.2 um beside the finger, a PMOS well's 1.5 um margin, a resistor's width plus 1.2 um and length
plus 2 um, MIM with {MIM_SPACE} um around it), which give {core_rules:,.0f} um2 on tia_core's netlists
against its drawn {core_area:,.0f} um2.

{table(["leaf", "devices um2", "MOS capacitors um2", "resistors um2", "device level um2", "MIM level um2"], plan_rows)}

- Device level: {mos_level:,.0f} um2 against the strip's {strip:,.0f} um2 ({100 * mos_level / strip:.0f} %).
- MIM level: {mim_level:,.0f} um2. Over tia_core ({core_area:,.0f} um2) the area with no Metal5,
  TopMetal1 or MIM within {MIM_SPACE} um is {free:,.0f} um2; with the strip's {strip:,.0f} um2 that is
  {free + strip:,.0f} um2 ({100 * mim_level / (free + strip):.0f} % used).
- Verdict: {verdict}
"""
    with open(OUT, "w") as f:
        f.write(text)
    return OUT


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    ap.add_argument("--run", required=True, help="the sign-off run's date and time, e.g. "
                                                  "'2026-12-24 06:00'")
    args = ap.parse_args(argv)
    print(write(args.build, args.run))


if __name__ == "__main__":
    main()

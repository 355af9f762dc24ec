#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# gmid.py: gm/ID tables from ngspice sweeps on the kit
# ------------------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys

import numpy as np

# --- device set ---------------------------------------------------------------------------
# V_DS near half the range, one finger, source and bulk at 0 V
DEVICES = {
    "sg13_lv_nmos": dict(lib="cornerMOSlv.lib", pol=+1, l_um=[0.13, 0.2, 0.5, 1.0],
                         w_um=10.0, vds=0.6, vgs_max=1.2),
    "sg13_hv_nmos": dict(lib="cornerMOShv.lib", pol=+1, l_um=[0.45, 0.5, 1.0, 2.0, 5.0],
                         w_um=10.0, vds=1.2, vgs_max=3.3),
    "sg13_hv_pmos": dict(lib="cornerMOShv.lib", pol=-1, l_um=[0.4, 0.5, 1.0, 2.0],
                         w_um=10.0, vds=1.2, vgs_max=3.3),
}
VGS_STEP = 0.01          # V
TEMP_C = 27
CORNER = "mos_tt"
GMID_POINTS = [5.0, 10.0, 15.0, 20.0]
F_CHECK = 1e6            # Hz, the AC run that checks Cgg
CGG_TOL = 0.02           # relative, op sum against AC
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
OP_NAMES = ["gm", "gds", "ids", "cgg", "cgsol", "cgdol"]
COLUMNS = ["device", "l_um", "w_um", "vds_v", "vsb_v", "vgs_v", "id_a", "gm_s", "gds_s",
           "cgg_f", "gm_id", "gm_gds", "ft_hz", "id_w_ua_um", "cgg_w_ff_um"]
HELP = """\
Every device and length is swept at mos_tt, 27 C, V_SB = 0. Under --out it writes one CSV
per device (all lengths, l_um column) and summary.txt, the tables at gm/ID = 5, 10, 15 and
20 on the strong-inversion side of the gm/ID peak. PMOS values are magnitudes.

examples:
  python3 sizing/gmid.py --out build/tables
  python3 sizing/gmid.py --out build/tables --lookup sg13_hv_nmos --l 1 --gmid 12
"""


class GmidError(Exception):
    """A table could not be built or read; the message says why."""


def kit_paths(pdk_root):
    """Model and OSDI folders of the kit under PDK_ROOT; fail if they are not there."""
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set (give --pdk-root or set the environment variable)")
    base = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    models, osdi = os.path.join(base, "models"), os.path.join(base, "osdi")
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        if not os.path.isfile(os.path.join(models, name)):
            raise GmidError(f"kit model library not found: {os.path.join(models, name)}")
    for name in OSDI:
        if not os.path.isfile(os.path.join(osdi, name)):
            raise GmidError(f"kit OSDI file not found: {os.path.join(osdi, name)}")
    return models, osdi


def write_spiceinit(work, osdi_dir):
    """The run folder's .spiceinit: one thread, the kit's OSDI models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi_dir, n)}" for n in OSDI]
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def tag(device, l_um):
    return f"{device}_l{l_um:g}".replace(".", "p")


def deck_text(device, l_um, models_dir):
    """The ngspice deck for one device and length; writes <tag>.dat and <tag>_chk.dat.

    PSP runs as OSDI inside the kit's subcircuit, so the operating point is read from the
    inner instance @n.xm1.n<device>. Its cgg is intrinsic only, and the overlaps are added.
    """
    d = DEVICES[device]
    pol, t = d["pol"], tag(device, l_um)
    inst = f"@n.xm1.n{device}"
    ops = " ".join(f"{inst}[{n}]" for n in OP_NAMES)
    vchk = pol * 0.5 * (d["vgs_max"] + 0.3)   # Cgg check bias, well on
    head = f"{device} W={d['w_um']:g}u L={l_um:g}u VDS={pol * d['vds']:g} VSB=0"
    return f"""* gm/ID sweep: {head} ({CORNER}, {TEMP_C} C)
.lib {os.path.join(models_dir, d['lib'])} {CORNER}
.temp {TEMP_C}
XM1 d g 0 0 {device} w={d['w_um']:g}u l={l_um:g}u ng=1
Vd d 0 {pol * d['vds']:g}
Vg g 0 dc 0 ac 1
.save {ops} i(vg)
.control
dc Vg 0 {pol * d['vgs_max']:g} {pol * VGS_STEP:g}
wrdata {t}.dat {ops}
alter Vg dc = {vchk:.4f}
ac lin 1 {F_CHECK:g} {F_CHECK:g}
let cgg_ac = -imag(i(vg)) / (2 * pi * {F_CHECK:g})
let vgs_chk = {vchk:.4f}
wrdata {t}_chk.dat vgs_chk cgg_ac
.endc
.end
"""


def read_columns(path, nvec):
    """Read a wrdata file of nvec real vectors (x y pairs repeated); return x and the y columns."""
    if not os.path.isfile(path):
        raise GmidError(f"ngspice wrote no data file {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                vals = [float(v) for v in line.split()]
            except ValueError:
                raise GmidError(f"{path}: line {n}: not numeric: {line.strip()[:80]!r}")
            if len(vals) != 2 * nvec:
                raise GmidError(f"{path}: line {n}: {len(vals)} columns, expected {2 * nvec}")
            rows.append(vals)
    if not rows:
        raise GmidError(f"ngspice printed no data into {path}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise GmidError(f"{path}: non-finite values in the ngspice data")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(nvec)]


def run_one(device, l_um, work, models_dir, ngspice="ngspice"):
    """Run the sweep for one device and length in work/; return the table rows (dicts)."""
    d = DEVICES[device]
    t = tag(device, l_um)
    for stale in (f"{t}.dat", f"{t}_chk.dat"):
        if os.path.exists(os.path.join(work, stale)):
            os.remove(os.path.join(work, stale))
    with open(os.path.join(work, f"{t}.sp"), "w") as f:
        f.write(deck_text(device, l_um, models_dir))
    try:
        p = subprocess.run([ngspice, "-b", f"{t}.sp"], cwd=work, capture_output=True,
                           text=True)
    except FileNotFoundError:
        raise GmidError(f"ngspice not found (tried {ngspice!r})")
    log = p.stdout + p.stderr
    with open(os.path.join(work, f"{t}.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal"))
           or "no such vector" in ln.lower() or "unknown subckt" in ln.lower()]
    if p.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {p.returncode}"
        raise GmidError(f"ngspice failed on {os.path.join(work, t + '.sp')}: {first} "
                        f"(log: {os.path.join(work, t + '.log')})")
    vgs, (gm, gds, ids, cgg, cgsol, cgdol) = read_columns(os.path.join(work, f"{t}.dat"), 6)
    npts = int(round(d["vgs_max"] / VGS_STEP)) + 1
    if len(vgs) != npts:
        raise GmidError(f"{t}: ngspice gave {len(vgs)} sweep points, expected {npts}")
    cgg_tot = cgg + cgsol + cgdol

    # op sum against the AC gate capacitance
    _, (vchk_v, cgg_ac_v) = read_columns(os.path.join(work, f"{t}_chk.dat"), 2)
    vchk, cgg_ac = float(vchk_v[0]), float(cgg_ac_v[0])
    i = int(np.argmin(np.abs(vgs - vchk)))
    if abs(vgs[i] - vchk) > 1e-6 or abs(cgg_tot[i] / cgg_ac - 1) > CGG_TOL:
        raise GmidError(f"{t}: Cgg from op ({cgg_tot[i]:.4g} F) and from AC ({cgg_ac:.4g} F) "
                        f"disagree at VGS={vchk:g} V")
    rows = []
    w = d["w_um"]
    for k in range(len(vgs)):
        i_d, g_m, g_ds, c = abs(ids[k]), abs(gm[k]), abs(gds[k]), abs(cgg_tot[k])
        if i_d <= 0 or g_m <= 0 or g_ds <= 0 or c <= 0:
            continue                         # off: no current or no gain, nothing to size on
        rows.append(dict(device=device, l_um=l_um, w_um=w, vds_v=d["vds"], vsb_v=0.0,
                         vgs_v=abs(vgs[k]), id_a=i_d, gm_s=g_m, gds_s=g_ds, cgg_f=c,
                         gm_id=g_m / i_d, gm_gds=g_m / g_ds, ft_hz=g_m / (2 * math.pi * c),
                         id_w_ua_um=i_d * 1e6 / w, cgg_w_ff_um=c * 1e15 / w))
    if len(rows) < npts // 2:
        raise GmidError(f"{t}: only {len(rows)} of {npts} points conduct; check the bias")
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(COLUMNS)
        for r in rows:
            wr.writerow([r["device"]] + [f"{r[c]:.6g}" for c in COLUMNS[1:]])


def read_table(table_dir, device):
    """Rows of build/tables/<device>.csv as dicts of floats (device kept as text)."""
    path = os.path.join(table_dir, f"{device}.csv")
    if not os.path.isfile(path):
        raise GmidError(f"no table {path}: run `python3 sizing/gmid.py --out {table_dir}`")
    rows = []
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames != COLUMNS:
            raise GmidError(f"{path}: unexpected header {rd.fieldnames}")
        for n, r in enumerate(rd, 2):
            try:
                rows.append({k: (v if k == "device" else float(v)) for k, v in r.items()})
            except (TypeError, ValueError):
                raise GmidError(f"{path}: line {n}: garbled row")
    if not rows:
        raise GmidError(f"{path}: empty table")
    return rows


def strong_branch(rows):
    """The points from the gm/ID peak upwards in VGS, as arrays ordered by rising gm/ID."""
    rows = sorted(rows, key=lambda r: r["vgs_v"])
    g = np.array([r["gm_id"] for r in rows])
    br = rows[int(np.argmax(g)):][::-1]        # falling VGS, rising gm/ID
    x = np.array([r["gm_id"] for r in br])
    # strictly rising part, no wiggles at the top
    keep = np.concatenate(([True], np.diff(x) > 0))
    return [r for r, k in zip(br, keep) if k]


def lookup_rows(rows, l_um, gm_id):
    """Interpolate one table point at (L, gm/ID) from table rows; see lookup()."""
    sel = [r for r in rows if abs(r["l_um"] - l_um) < 1e-9]
    if not sel:
        have = sorted({r["l_um"] for r in rows})
        raise GmidError(f"L = {l_um:g} um is not tabulated (have {have})")
    br = strong_branch(sel)
    x = np.array([r["gm_id"] for r in br])
    if not (x[0] <= gm_id <= x[-1]):
        raise GmidError(f"gm/ID = {gm_id:g} /V out of the table at L = {l_um:g} um "
                        f"({x[0]:.3g} to {x[-1]:.3g} /V)")
    out = {"l_um": l_um, "gm_id": gm_id}
    for key in ("vgs_v", "id_w_ua_um", "cgg_w_ff_um"):
        out[key] = float(np.interp(gm_id, x, [r[key] for r in br]))
    for key in ("ft_hz", "gm_gds"):           # these vary by decades: interpolate their logs
        out[key] = float(np.exp(np.interp(gm_id, x, np.log([r[key] for r in br]))))
    return out


def lookup(device, l_um, gm_id, table_dir="build/tables"):
    """gm/ID -> {vgs_v, id_w_ua_um, ft_hz, gm_gds, cgg_w_ff_um} at a tabulated L.

    Strong-inversion side of the gm/ID peak (VGS above the peak), linear in gm/ID for VGS,
    ID/W and Cgg/W, linear in log for fT and gm/gds. Raises GmidError when L is not tabulated
    or gm/ID is out of the table.
    """
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r} (have {sorted(DEVICES)})")
    return lookup_rows(read_table(table_dir, device), l_um, gm_id)


def summary_text(tables):
    """Tables at gm/ID = 5, 10, 15, 20 /V for every device and L ('-' where not reached)."""
    out = [f"gm/ID tables: IHP SG13G2 {CORNER}, {TEMP_C} C, V_SB = 0, one finger; "
           "Cgg = cgg + cgsol + cgdol (checked against AC).",
           "Strong-inversion side of the gm/ID peak. ID/W in uA/um, fT in GHz, Cgg/W in fF/um.",
           ""]
    for device, rows in tables.items():
        d = DEVICES[device]
        out.append(f"{device}: W = {d['w_um']:g} um, |V_DS| = {d['vds']:g} V")
        out.append(f"  {'L/um':>5} {'gm/ID':>5} {'VGS/V':>6} {'ID/W':>8} {'fT/GHz':>7} "
                   f"{'gm/gds':>7} {'Cgg/W':>6}   peak gm/ID")
        for l_um in d["l_um"]:
            sel = [r for r in rows if abs(r["l_um"] - l_um) < 1e-9]
            peak = max(r["gm_id"] for r in sel)
            for g in GMID_POINTS:
                try:
                    p = lookup_rows(rows, l_um, g)
                    out.append(f"  {l_um:5g} {g:5g} {p['vgs_v']:6.3f} {p['id_w_ua_um']:8.3g} "
                               f"{p['ft_hz'] / 1e9:7.3g} {p['gm_gds']:7.3g} "
                               f"{p['cgg_w_ff_um']:6.3g}   {peak:.1f}")
                except GmidError:
                    out.append(f"  {l_um:5g} {g:5g} {'-':>6} {'-':>8} {'-':>7} {'-':>7} "
                               f"{'-':>6}   {peak:.1f}")
        out.append("")
    return "\n".join(out)


def build(out_dir, pdk_root, work=None, jobs=2, ngspice="ngspice", devices=None):
    """Run every sweep (at most `jobs` ngspice at once) and write the CSVs and the summary."""
    models_dir, osdi_dir = kit_paths(pdk_root)
    if shutil.which(ngspice) is None and not os.path.isfile(ngspice):
        raise GmidError(f"ngspice not found (tried {ngspice!r})")
    work = work or os.path.join(out_dir, "run")
    os.makedirs(work, exist_ok=True)
    write_spiceinit(work, osdi_dir)
    devices = devices or list(DEVICES)
    jobs_list = [(dev, l) for dev in devices for l in DEVICES[dev]["l_um"]]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
        futs = {ex.submit(run_one, dev, l, work, models_dir, ngspice): (dev, l)
                for dev, l in jobs_list}
        for fu in concurrent.futures.as_completed(futs):
            results[futs[fu]] = fu.result()          # re-raises the first GmidError
    tables = {}
    for dev in devices:
        rows = [r for l in DEVICES[dev]["l_um"] for r in results[(dev, l)]]
        write_csv(os.path.join(out_dir, f"{dev}.csv"), rows)
        tables[dev] = rows
    text = summary_text(tables)
    with open(os.path.join(out_dir, "summary.txt"), "w") as f:
        f.write(text + "\n")
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description="gm/ID tables for the jolrange_tia sizing, "
                                 "from ngspice sweeps on the IHP SG13G2 kit", epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    ap.add_argument("--work", default=None, help="ngspice run folder (default OUT/run)")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    ap.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--device", action="append", choices=sorted(DEVICES),
                    help="build only this device (repeatable; default all)")
    ap.add_argument("--lookup", metavar="DEVICE", help="look up a point in existing tables")
    ap.add_argument("--l", type=float, help="L in um for --lookup")
    ap.add_argument("--gmid", type=float, help="gm/ID in 1/V for --lookup")
    a = ap.parse_args(argv)
    try:
        if a.lookup:
            if a.l is None or a.gmid is None:
                raise GmidError("--lookup needs --l and --gmid")
            for k, v in lookup(a.lookup, a.l, a.gmid, a.out).items():
                print(f"{k} = {v:.6g}")
            return 0
        os.makedirs(a.out, exist_ok=True)
        print(build(a.out, a.pdk_root, a.work, a.jobs, a.ngspice, a.device))
        return 0
    except GmidError as e:
        print(f"gmid: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

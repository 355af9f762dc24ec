#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# crossings.py: short benches at the corner crossings, recorded
# ------------------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# --- crossings ----------------------------------------------------------------------------
CROSSINGS = [
    # name,               process, vdd, temp, passives, vlogic, why
    ("x_ss_cold_low",     "ss", 3.0,  0, "bcs", 1.08, "slow and cold with low passives"),
    ("x_ff_hot_3v0_low",  "ff", 3.0, 70, "bcs", 1.08, "fast and hot at low supply, low passives"),
    ("x_ff_hot_3v0_high", "ff", 3.0, 70, "wcs", 1.08, "fast and hot at low supply, high passives"),
    ("x_ss_hot_low",      "ss", 3.0, 70, "bcs", 1.08, "vctrl highest: slow, hot, low passives"),
    ("x_ff_cold_high",    "ff", 3.6,  0, "wcs", 1.32, "fast and cold at high supply, high passives"),
]

# --- benches and the rows they answer -----------------------------------------------------
BENCHES = ["ac", "tia_loop", "replica_loop", "saturation", "supply", "wake"]
SOURCES = ["signoff/tia.limits.toml", "signoff/tia.toml", "signoff/tia_schematic.toml"]
SCHEMATIC = {"saturation"}
LEAVES = {True: ["tia_bias", "tia_core", "tia_sf", "tia_buf"],
          False: ["tia_bias", "tia_cs", "tia_sf", "tia_rf", "tia_replica", "tia_buf"]}


# --- configurations -----------------------------------------------------------------------
def configured():
    """Bench definitions and non-stretch rows of the sign-off configurations."""
    benches, rows = {}, []
    for name in SOURCES:
        with open(os.path.join(ROOT, name), "rb") as f:
            data = tomllib.load(f)
        benches.update({b["name"]: b for b in data.get("bench", [])})
        rows += [r for r in data.get("spec", []) if not r.get("stretch")]
    return benches, rows


def config(path, drawn, benches):
    """The crossings as the only corners, with the drawn core extracted or the leaves'
    schematics (the saturation bench reads device operating points inside the core)."""
    name = os.path.splitext(os.path.basename(path))[0]
    lines = ['include = "signoff/corners.toml"', 'kind = "models"', f'name = "{name}"', "",
             "[models]", 'no_liberty = "crossings are judged by signoff/crossings.py"', "",
             "[library]", f"cells = {LEAVES[drawn]}", 'schematic = "circuits/{cell}.spice"', ""]
    if drawn:
        lines += ["[[cell]]", 'name = "tia_core"', 'layout = "build/gds/tia_core.gds"',
                  'parasitics = "c"', ""]
    lines += ["[spice]", 'options = "reltol=1e-4"', ""]
    for bench in BENCHES:
        if (bench in SCHEMATIC) == drawn:
            continue
        lines += ["[[bench]]"] + [f'{key} = "{value}"' for key, value in benches[bench].items()]
        lines.append("")
    for corner, process, vdd, temp, passives, vlogic, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"',
                  f'hbt = "{passives}"', f"params = {{vlogic = {vlogic}}}", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


# --- runs ---------------------------------------------------------------------------------
def run(bench, corner, cfg, out):
    folder = os.path.join(out, f"{bench}_{corner}")
    cmd = ["signoff", "sim", cfg, bench, "--corner", corner, "--samples", "0", "--out", folder]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    head = f"{bench} {corner}: "
    for line in p.stdout.splitlines():
        if line.startswith(head):
            for item in line[len(head):].split(", "):
                key, _, value = item.partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return bench, corner, p.returncode, figures, p.stdout + p.stderr


# --- main ---------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=5)
    ap.add_argument("--record", default=os.path.join(ROOT, "doc", "crossings.md"))
    a = ap.parse_args()
    out = os.path.join(ROOT, "build", "crossings")
    os.makedirs(out, exist_ok=True)
    benches, rows = configured()
    # configurations, extracted and schematic
    configs = {}
    for drawn in (True, False):
        path = os.path.join(out, "crossings_extracted.toml" if drawn else
                            "crossings_schematic.toml")
        config(path, drawn, benches)
        configs[drawn] = os.path.relpath(path, ROOT)

    # runs
    jobs = [(b, c[0], configs[b not in SCHEMATIC]) for c in CROSSINGS for b in BENCHES]
    with ThreadPoolExecutor(a.jobs) as pool:
        results = list(pool.map(lambda j: run(*j, out), jobs))

    # rows against their limits
    failures = 0
    table = []
    for bench, corner, rc, figures, log in results:
        if rc != 0 or not figures:
            failures += 1
            tail = log.strip().splitlines()[-1:] or ["no output"]
            table.append(f"| {corner} | {bench} | did not run | {tail[0][:80]} |")
            continue
        for row in rows:
            b, _, fig = row["figure"].partition(".")
            if b != bench:
                continue
            value = figures.get(fig)
            if value is None:
                failures += 1
                table.append(f"| {corner} | {bench} | {row['name']}: no figure | missed |")
                continue
            ok = (row.get("min") is None or value >= row["min"]) and \
                 (row.get("max") is None or value <= row["max"])
            bound = " to ".join(str(row[k]) for k in ("min", "max") if k in row)
            state = "met" if ok else "missed"
            failures += 0 if ok else 1
            table.append(f"| {corner} | {bench} | {row['name']} = {value:.4g} {row.get('unit', '')} "
                         f"({bound}) | {state} |")

    # record
    with open(a.record, "w") as f:
        f.write("# Corner crossings\n\n")
        f.write("Generated by signoff/crossings.py (`make crossings`) from `signoff sim` runs; do "
                "not edit by hand. The saturation bench runs on the leaves' schematics, the "
                "others on the drawn core extracted with the rest schematic.\n\n")
        f.write("The crossings are listed in the following table.\n\n")
        f.write("| crossing | process | supply | temperature | passives | reason |\n")
        f.write("|---|---|---|---|---|---|\n")
        for name, process, vdd, temp, passives, _, why in CROSSINGS:
            f.write(f"| {name} | {process} | {vdd} V | {temp} C | {passives} | {why} |\n")
        f.write("\nEach bench's rows at each crossing are listed in the following table.\n\n")
        f.write("| crossing | bench | row and figure | state |\n|---|---|---|---|\n")
        f.write("\n".join(table) + "\n")
        f.write(f"\n{failures} row(s) missed or not run.\n")
    print(f"crossings: {failures} row(s) missed or not run; record in {a.record}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

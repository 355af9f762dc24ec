#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# results_table.py: README results table from one sign-off run
# ------------------------------------------------------------------------------------------
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIGS = {
    "tia": ["signoff/tia.limits.toml", "signoff/tia.toml"],
    "tia_schematic": ["signoff/tia_schematic.toml"],
    "tia_core": ["signoff/tia_core.toml"],
}


# --- rows and limits ----------------------------------------------------------------------
def rows(files):
    out = []
    for name in files:
        with open(os.path.join(ROOT, name), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{low} to {high} {unit}"
    return (f">= {low} {unit}" if low is not None else f"<= {high} {unit}").strip()


def worst(row, values):
    low, high = row.get("min"), row.get("max")
    if not values:
        return None
    if low is not None and high is not None:
        return max(values, key=lambda v: max(low - v, v - high))
    return min(values) if low is not None else max(values)


# --- figures ------------------------------------------------------------------------------
def figures(config):
    path = os.path.join(ROOT, "build", "signoff", config, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"results_table: {path} is missing: run `signoff run signoff/{config}.toml`")
    out = {}
    with open(path) as f:
        for record in csv.DictReader(f):
            out.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return out


def netlist_kind(config):
    """'extracted core' where the run simulated the drawn core's extraction, else 'schematic'."""
    path = os.path.join(ROOT, "build", "signoff", config, "netlists", "tia_core.spice")
    if os.path.isfile(path) and "extracted" in open(path).readline():
        return "extracted core, the rest schematic"
    return "schematic"


# --- model against transistors -----------------------------------------------------------
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_NAMES = ["zt15_mohm", "trans_zt15_mohm", "in_fa", "trans_in_fa", "ip1db_na", "dr_db",
               "noise_error_db"]


def model_figures(corner):
    path = os.path.join(ROOT, "build", "signoff", "tia", "spec", "model", corner, "command.log")
    if not os.path.isfile(path):
        sys.exit(f"results_table: {path} is missing")
    out = {}
    for line in open(path):
        name, _, value = line.partition("=")
        if value:
            try:
                out[name.strip()] = float(value)
            except ValueError:
                pass
    missing = [n for n in MODEL_NAMES if n not in out]
    if missing:
        sys.exit(f"results_table: {path} lacks {', '.join(missing)}")
    return out


def model_table(run):
    values = figures("tia")
    ip1db = dict(values.get("compression", []))
    integral = {}
    for corner in CORNERS:
        noise_dir = os.path.join(ROOT, "build", "signoff", "tia", "spec", "noise", corner)
        integral[corner] = None
        log = os.path.join(noise_dir, "run.log")
        if os.path.isfile(log):
            for line in open(log):
                if line.startswith("in_int_na"):
                    integral[corner] = float(line.split("=")[1])
    print("| corner | Zt 15 MHz model / transistors (Mohm) | noise model / transistors "
          "(fA/rtHz) | noise error (dB) | 1 dB point model / transistors (nA pp) | "
          "dynamic range model / transistors (dB) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        m = model_figures(corner)
        if corner not in ip1db or not integral[corner]:
            sys.exit(f"results_table: no transistor compression or noise at {corner}")
        dr_trans = 20 * math.log10(ip1db[corner] * 1e-9 / (2 * math.sqrt(2))
                                   / (integral[corner] * 1e-9))
        print(f"| {corner} | {m['zt15_mohm']:.3f} / {m['trans_zt15_mohm']:.3f} | "
              f"{m['in_fa']:.1f} / {m['trans_in_fa']:.1f} | {m['noise_error_db']:.2f} | "
              f"{m['ip1db_na']:.0f} / {ip1db[corner]:.0f} | {m['dr_db']:.1f} / {dr_trans:.1f} |")


# --- table --------------------------------------------------------------------------------
def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "the last sign-off run"
    if "--model" in sys.argv[2:]:
        model_table(run)
        return
    pending = open(os.path.join(ROOT, "signoff", "pending")).read().split()
    print("| row | limit | at tt | worst (where) | status | source |")
    print("|---|---|---|---|---|---|")
    for config, files in CONFIGS.items():
        values = figures(config)
        source = netlist_kind(config)
        for row in rows(files):
            name = row["name"]
            found = values.get(name, [])
            typical = [v for where, v in found if where == "tt"]
            bad = worst(row, [v for _, v in found])
            where = next((w for w, v in found if v == bad), "")
            if row.get("stretch"):
                state = "stretch, gates nothing"
            elif f"{config}:spec:{name}" in pending:
                state = "pending"
            elif not found:
                state = "not measured"
            elif ((row.get("min") is not None and bad < row["min"])
                  or (row.get("max") is not None and bad > row["max"])):
                state = "missed"
            else:
                state = "met"
            text = lambda v: f"{v:.4g}" if v is not None else "-"
            origin = source
            if row["figure"].startswith("model."):
                origin = "model, parameters from block benches on the " + source
            print(f"| {name} | {limit_text(row)} | {text(typical[0] if typical else None)} | "
                  f"{text(bad)} ({where}) | {state} | {origin if found else 'none'}, {run} |")


if __name__ == "__main__":
    main()

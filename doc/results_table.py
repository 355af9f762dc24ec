#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# results_table.py: README results table from one sign-off run
# ------------------------------------------------------------------------------------------
# Reads the rows of each configuration, the figures that `signoff run` left in
# build/signoff/NAME/spec/values.csv and signoff/pending, and prints a Markdown table.
import csv
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIGS = {
    "tia": ["signoff/tia.limits.toml", "signoff/tia.toml"],
    "tia_schematic": ["signoff/tia_schematic.toml"],
    "tia_core": ["signoff/tia_core.toml"],
}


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
        return max(values, key=lambda v: max((low - v) / low, (v - high) / high))
    return min(values) if low is not None else max(values)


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


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "the last sign-off run"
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
            else:
                state = "met"
            text = lambda v: f"{v:.4g}" if v is not None else "-"
            print(f"| {name} | {limit_text(row)} | {text(typical[0] if typical else None)} | "
                  f"{text(bad)} ({where}) | {state} | {source if found else 'none'}, {run} |")


if __name__ == "__main__":
    main()

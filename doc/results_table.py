#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run.

Reads the locked rows (signoff/tia.limits.toml) and the project's own rows (signoff/tia.toml),
the run's figures (build/signoff/tia/spec/values.csv, left by `signoff run signoff/tia.toml`)
and the pending list (signoff/pending), and prints a Markdown table: each row with its limit,
its figure at tt, its worst figure over the corners and samples, and met / pending / stretch.
Usage: python3 docs/results_table.py [RUN_LABEL]   (the label names the run in the heading)
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def rows():
    out = []
    for f in ("signoff/tia.limits.toml", "signoff/tia.toml"):
        with open(os.path.join(ROOT, f), "rb") as fh:
            out += tomllib.load(fh).get("spec", [])
    return out


def limit_text(r):
    lo, hi, u = r.get("min"), r.get("max"), r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {u}"
    return (f">= {lo} {u}" if lo is not None else f"<= {hi} {u}").strip()


def worst(r, vals):
    lo, hi = r.get("min"), r.get("max")
    if not vals:
        return None
    if lo is not None and hi is not None:        # the value farthest outside, or nearest a bound
        return max(vals, key=lambda v: max((lo - v) / lo, (v - hi) / hi))
    return min(vals) if lo is not None else max(vals)


def main():
    label = sys.argv[1] if len(sys.argv) > 1 else "the last sign-off run"
    path = os.path.join(ROOT, "build/signoff/tia/spec/values.csv")
    if not os.path.isfile(path):
        sys.exit(f"results_table: {path} is missing: run `signoff run signoff/tia.toml` first")
    vals = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            vals.setdefault(rec["row"], []).append((rec["where"], float(rec["value"]), rec["netlist"]))
    pend = open(os.path.join(ROOT, "signoff/pending")).read()
    print(f"| row | limit | at tt | worst (where) | status | source |")
    print("|---|---|---|---|---|---|")
    for r in rows():
        n = r["name"]
        v = vals.get(n, [])
        tt = [x for w, x, _ in v if w == "tt"]
        wv = worst(r, [x for _, x, _ in v])
        where = next((w for w, x, _ in v if x == wv), "")
        src = sorted({s for _, _, s in v}) or ["none"]
        if r.get("stretch"):
            st = "stretch (gates nothing)"
        elif f"tia:spec:{n} " in pend or f"tia:spec:{n}\t" in pend:
            st = "pending"
        elif not v:
            st = "not measured"
        else:
            st = "met"
        fmt = lambda x: f"{x:.4g}" if x is not None else "-"
        print(f"| {n} | {limit_text(r)} | {fmt(tt[0] if tt else None)} | {fmt(wv)} ({where}) "
              f"| {st} | {', '.join(src)}, {label} |")


if __name__ == "__main__":
    main()

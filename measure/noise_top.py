#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# noise_top.py: largest input-referred noise contributors at one frequency
# ------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

try:
    from . import common
except ImportError:                      # run as a script
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common

MeasureError = common.MeasureError
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")   # names may hold spaces ("body 1/f noise")
HELP = """\
input: `print all > contrib.txt` after a one-point .noise, lines `name = value` holding
inoise_spectrum, onoise_spectrum and one onoise_<k>.<path> total per device, each followed
by its parts (<total>_thermal, ...). Totals are referred to the input by the ratio of the
two spectra, and devices are grouped by leaf instance with their powers summed.

printed:
  top_total_fa       input-referred total, fA/rtHz
The three largest leaf groups and the three largest devices follow as lines without '='.
"""


def read_entries(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing input file")
    entries = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            m = LINE.match(line)
            if not m:
                raise MeasureError(f"{path}: line {n}: garbled, not `name = value`: "
                                   f"{line.strip()[:60]!r}")
            try:
                v = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: line {n}: garbled value {m.group(2)!r}")
            if not math.isfinite(v) or v < 0:
                raise MeasureError(f"{path}: line {n}: value {v} is not a noise density")
            entries[m.group(1)] = v
    if not entries:
        raise MeasureError(f"{path}: empty input file")
    return entries


def device_totals(entries):
    """{device path: output noise V/rtHz}; a total is a name others extend by `_<part>`."""
    names = [k for k in entries if k.startswith("onoise_") and k != "onoise_spectrum"]
    known = set(names)
    parents = {o[:i] for o in names for i, c in enumerate(o) if c == "_" and o[:i] in known}
    totals = {}
    for k in (k for k in names if k in parents):      # in the file's order
        dev = k[len("onoise_"):]
        dev = dev.split(".", 1)[1] if "." in dev else dev   # kind letter dropped
        totals[dev] = entries[k]
    return totals


def leaf_of(dev):
    """Leaf group of a device path.

    x1.xcore.xrf.xmr1.nsg13_hv_nmos -> x1.xcore.xrf, x1.xcs.xm1.nsg13_lv_nmos -> x1.xcs.xm1
    """
    parts = dev.split(".")
    if len(parts) > 1:
        parts = parts[:-1]                           # model's own element
    # leaf.device, except the RF chain, which is one block at any depth
    if "xrf" in parts[1:-1]:
        return ".".join(parts[:parts.index("xrf", 1) + 1])
    return ".".join(parts)


def measure(folder=None, fname="contrib.txt"):
    path = os.path.join(common.signoff_dir(folder), fname)
    e = read_entries(path)
    for k in ("inoise_spectrum", "onoise_spectrum"):
        if k not in e or e[k] <= 0:
            raise MeasureError(f"{path}: no {k} (or zero): not a noise summary")
    ratio = e["inoise_spectrum"] / e["onoise_spectrum"]
    totals = device_totals(e)
    if not totals:
        raise MeasureError(f"{path}: no device contributions found")
    devs = {d: v * ratio for d, v in totals.items()}
    groups = {}
    for d, v in devs.items():
        g = leaf_of(d)
        groups[g] = math.hypot(groups.get(g, 0.0), v)
    top_g = sorted(groups.items(), key=lambda kv: -kv[1])[:3]
    top_d = sorted(devs.items(), key=lambda kv: -kv[1])[:3]
    return e["inoise_spectrum"], top_g, top_d


def main(argv=None):
    ap = argparse.ArgumentParser(description="largest input-referred noise contributors",
                                 epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--file", default="contrib.txt", help="input file name in the folder")
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    a = ap.parse_args(argv)
    try:
        total, top_g, top_d = measure(a.dir, a.file)
    except MeasureError as err:
        print(f"noise_top: error: {err}", file=sys.stderr)
        return 1
    common.emit({"top_total_fa": total * 1e15})
    for i, (g, v) in enumerate(top_g, 1):
        print(f"# largest block {i}: {g} {v * 1e15:.1f} fA/rtHz at the input")
    for i, (d, v) in enumerate(top_d, 1):
        print(f"# largest device {i}: {d} {v * 1e15:.1f} fA/rtHz at the input")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# stress.py: device terminal-pair voltages and rated lengths
# ------------------------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

try:
    from . import common
except ImportError:                      # run as a script
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common

MeasureError = common.MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# --- ratings ------------------------------------------------------------------------------
# Ratings follow the SG13G2 Process Specification (sections HV-NMOS, HV-PMOS, NMOS). hv
# junctions to bulk are left out because it rates them at 12 V, with BVDSS at least 5.3 V.
MOS_CLASS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv",
             "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
LIMITS = {"hv": 3.3, "lv": 1.32}
# kit devices without a rating
NOT_RATED = {"rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
             "dantenna", "dpantenna"}
GROUND = {"0", "gnd"}
PAIRS = {"hv": [("d", "g"), ("d", "s"), ("g", "s"), ("g", "b")],
         "lv": [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]}
# A shorter hv device fails whatever its voltages, because the 3.3 V rating starts here.
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
DEFAULT_WINDOWS = {"ramp": "0:10", "pd": "10:20,35:37,45:50", "active": "20:35,37:45"}
WINDOW_ORDER = ["ramp", "pd", "active"]
SAVE_BEGIN = "* begin save list (written by measure/stress.py --update-deck)"
SAVE_END = "* end save list"
MAX_DEPTH = 20
# A device counts as over only 1 mV above its rating, because pd sits at vlogic = 1.32 V on
# purpose and the solver leaves microvolts on it.
TOL_V = 1e-3
HELP = """\
input: an ngspice ASCII raw transient (`set filetype=ascii`) that saves every node of the
flattened circuit, and the netlists it came from.

printed:
  hv_max_v, lv_max_v largest terminal-pair voltage over every hv or lv device
  hv_over, lv_over   devices more than the margin above their rating
  hv_short           hv devices shorter than their rated length
The ten worst devices follow as lines without '='.
"""


# --- netlists -----------------------------------------------------------------------------
def logical_lines(path):
    """(line number, lower-case text) of a SPICE file: continuations joined, comments out."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing netlist file")
    out = []
    with open(path, errors="replace") as f:
        for n, raw in enumerate(f, 1):
            s = raw.rstrip("\n")
            for mark in (" $", "\t$", " ;", "\t;"):          # inline comments
                k = s.find(mark)
                if k >= 0:
                    s = s[:k]
            s = s.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if not out:
                    raise MeasureError(f"{path}: line {n}: continuation with no line before")
                out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            else:
                out.append((n, s))
    lines, control = [], False
    for n, s in out:                      # no .control blocks, nothing after .end
        s = re.sub(r"\s*=\s*", "=", s.lower())
        key = s.split()[0]
        if key == ".end":
            break
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif not control:
            lines.append((n, s))
    return lines


def spice_number(text, where):
    """'0.6u', '600n', '6e-7' -> float; anything else is an error."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text)
    if not m:
        raise MeasureError(f"{where}: garbled number {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def instance_length(toks, where):
    """The l= parameter of a kit MOS instance, in metres."""
    for t in toks:
        if t.startswith("l="):
            return spice_number(t[2:], where)
    raise MeasureError(f"{where}: {toks[0]}: no l= parameter, its rating cannot be decided")


def split_instance(toks, where):
    """X line tokens -> (name, nodes, model); parameters (k=v, params:) dropped."""
    body = []
    for t in toks[1:]:
        if "=" in t or t == "params:":
            break
        body.append(t)
    if len(body) < 2:
        raise MeasureError(f"{where}: garbled instance, no nodes or model: {' '.join(toks)}")
    return toks[0], body[:-1], body[-1]


def read_netlists(paths, deck):
    """Subcircuit definitions of all files and the deck, and the deck's top-level lines.

    Returns (subckts, top, globals): subckts maps name -> (ports, [(where, tokens)]).
    """
    subckts, top, glob_nodes = {}, [], set(GROUND)
    files = [p for p in paths if os.path.realpath(p) != os.path.realpath(deck)] + [deck]
    for path in files:
        cur = None
        for n, s in logical_lines(path):
            where = f"{path}: line {n}"
            toks = s.split()
            key = toks[0]
            if key == ".subckt":
                if cur is not None:
                    raise MeasureError(f"{where}: .subckt inside .subckt {cur[0]}")
                if len(toks) < 2:
                    raise MeasureError(f"{where}: garbled .subckt line")
                ports = []
                for t in toks[2:]:
                    if "=" in t or t == "params:":
                        break
                    ports.append(t)
                cur = (toks[1], ports, [])
            elif key == ".ends":
                if cur is None:
                    raise MeasureError(f"{where}: .ends with no .subckt")
                name, ports, body = cur
                if name in subckts and (subckts[name][0] != ports or
                                        [b[1] for b in subckts[name][1]] != [b[1] for b in body]):
                    raise MeasureError(f"{where}: subcircuit {name} defined twice, differently")
                subckts[name] = (ports, body)
                cur = None
            elif key == ".global":
                glob_nodes.update(toks[1:])
            elif key.startswith("."):
                continue                                   # .include, .param, .option
            elif cur is not None:
                cur[2].append((where, toks))
            elif path == deck:
                top.append((where, toks))
        if cur is not None:
            raise MeasureError(f"{path}: .subckt {cur[0]} has no .ends")
    return subckts, top, glob_nodes


def flatten(subckts, top, glob_nodes):
    """(devices, nodes): devices as dicts {name, model, cls, d, g, s, b}; nodes: every net."""
    devices, nodes = [], set()

    def net(node, prefix, portmap):
        if node in glob_nodes:
            return node
        if node in portmap:
            return portmap[node]
        return prefix + node

    def walk(lines, prefix, portmap, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"subcircuits nested deeper than {MAX_DEPTH} at {prefix}: "
                               f"recursive definition?")
        for where, toks in lines:
            kind = toks[0][0]
            if kind == "x":
                name, conn, model = split_instance(toks, where)
                path = prefix + name
                flat = [net(c, prefix, portmap) for c in conn]
                if model in MOS_CLASS:
                    if len(conn) != 4:
                        raise MeasureError(f"{where}: {name}: {model} needs 4 nodes (d g s b), "
                                           f"has {len(conn)}")
                    devices.append(dict(zip("dgsb", flat), name=path, model=model,
                                        cls=MOS_CLASS[model], where=where,
                                        l=instance_length(toks, where)))
                    nodes.update(flat)
                elif model in subckts:
                    ports, body = subckts[model]
                    if len(ports) != len(conn):
                        raise MeasureError(f"{where}: {name}: {model} has {len(ports)} ports, "
                                           f"the instance gives {len(conn)} nodes")
                    walk(body, path + ".", dict(zip(ports, flat)), depth + 1)
                elif model in NOT_RATED:
                    nodes.update(flat)
                else:
                    raise MeasureError(f"{where}: {name}: unknown device model {model!r} "
                                       f"(not a kit MOS, a known kit device or a subcircuit "
                                       f"of the netlists)")
            elif kind == "m":
                raise MeasureError(f"{where}: {toks[0]}: a native MOS element; the check "
                                   f"knows kit MOS only as X instances")
            elif kind in "rcl":
                if len(toks) < 3:
                    raise MeasureError(f"{where}: garbled element: {' '.join(toks)}")
                nodes.update(net(c, prefix, portmap) for c in toks[1:3])
            # V, I and other elements carry no rated device

    walk(top, "", {}, 0)
    if not devices:
        raise MeasureError("no kit MOS device found below the deck's top level")
    return devices, nodes - glob_nodes


# --- waveform -----------------------------------------------------------------------------
def read_transient(path):
    """(names, data) of the stress bench's raw file: names without v(), time first."""
    names, data = common.read_raw(path)
    if np.iscomplexobj(data):
        raise MeasureError(f"{path}: complex data; need a transient (real) record")
    if names[0] != "time" or len(names) < 2:
        raise MeasureError(f"{path}: first variable is {names[0]!r}, need time and nodes "
                           f"(transient)")
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: garbled, time column not rising")
    stripped = [re.fullmatch(r"v\((.*)\)", name) for name in names]
    return [m.group(1) if m else name for m, name in zip(stripped, names)], data


# --- windows ------------------------------------------------------------------------------
def parse_window(name, spec):
    """'10:20,35:50' (microseconds) -> [(10e-6, 20e-6), (35e-6, 50e-6)]."""
    out = []
    try:
        for part in spec.split(","):
            a, b = part.split(":")
            t0, t1 = float(a) * 1e-6, float(b) * 1e-6
            if not t1 > t0:
                raise ValueError
            out.append((t0, t1))
    except ValueError:
        raise MeasureError(f"bad option: window {name} = {spec!r} (want t0:t1[,t0:t1] in us, "
                           f"t1 > t0)")
    return out


def window_max(t, v, spans, name, path):
    """Largest |v| of the piecewise-linear record over the union of spans; v is 2-D
    (points x signals). Fails on a span outside the record or holding no sample."""
    best = None
    tol = 1e-9 * max(abs(t[-1]), 1e-12)
    for t0, t1 in spans:
        if t0 < t[0] - tol or t1 > t[-1] + tol:
            raise MeasureError(f"{path}: window {name} ({t0 * 1e6:g} to {t1 * 1e6:g} us) is not "
                               f"inside the record ({t[0] * 1e6:g} to {t[-1] * 1e6:g} us)")
        inside = (t >= t0) & (t <= t1)
        if not np.any(inside):
            raise MeasureError(f"{path}: window {name} ({t0 * 1e6:g} to {t1 * 1e6:g} us) holds "
                               f"no sample: empty window")
        ends = np.array([[np.interp(te, t, v[:, j]) for j in range(v.shape[1])]
                         for te in (t0, t1)])
        m = np.max(np.abs(np.vstack((v[inside], ends))), axis=0)
        best = m if best is None else np.maximum(best, m)
    return best


def window_extreme(t, y, spans):
    """(value, time) of y's largest magnitude over the spans (samples inside and interpolated
    ends), signed, for the report: which terminal of the pair is the higher one, and when."""
    cand, when = [], []
    for t0, t1 in spans:
        inside = (t >= t0) & (t <= t1)
        cand.extend(y[inside])
        when.extend(t[inside])
        cand.extend(np.interp([t0, t1], t, y))
        when.extend([t0, t1])
    k = int(np.argmax(np.abs(cand)))
    return float(cand[k]), float(when[k])


# --- check --------------------------------------------------------------------------------
def check(sigdir=None, fname="stress.raw", netlists=None, deck=None, windows=None,
          tol=TOL_V):
    """Per-device worst pair voltages. Returns (values, report lines, devices): each device a
    dict with its nodes, worst value v, pair, window win, signed extreme and time, and per
    window the (largest value, its pair)."""
    netlists = netlists if netlists else sorted(glob.glob(os.path.join(ROOT, "circuits",
                                                                       "*.spice")))
    if not netlists:
        raise MeasureError(f"no netlist: {os.path.join(ROOT, 'circuits')} holds no *.spice")
    deck = deck or os.path.join(ROOT, "benches", "stress.sp")
    specs = dict(DEFAULT_WINDOWS, **(windows or {}))
    spans = {w: parse_window(w, specs[w]) for w in WINDOW_ORDER}

    devices, _ = flatten(*read_netlists(netlists, deck))
    path = os.path.join(common.signoff_dir(sigdir), fname)
    names, data = read_transient(path)
    col = {n: i for i, n in enumerate(names)}
    missing = sorted({dev[p] for dev in devices for p in "dgsb"
                      if dev[p] not in col and dev[p] not in GROUND})
    if missing:
        users = [dev["name"] for dev in devices if any(dev[p] in missing for p in "dgsb")]
        raise MeasureError(f"{path}: {len(missing)} device terminal node(s) not in the record, "
                           f"e.g. {', '.join(missing[:5])} (devices {', '.join(users[:3])}); "
                           f"update the deck's save list: measure/stress.py --update-deck")

    t = data[:, 0]
    zero = np.zeros(len(t))

    def volt(node):
        return zero if node in GROUND else data[:, col[node]]

    # pair differences per device
    columns = [(i, a, b) for i, dev in enumerate(devices) for a, b in PAIRS[dev["cls"]]]
    diffs = np.column_stack([volt(devices[i][a]) - volt(devices[i][b]) for i, a, b in columns])
    peak = {w: window_max(t, diffs, spans[w], w, path) for w in WINDOW_ORDER}
    first = {}
    for j, (i, _, _) in enumerate(columns):
        first.setdefault(i, j)
    result = []
    for i, dev in enumerate(devices):
        best, per_window = None, {}
        pairs = PAIRS[dev["cls"]]
        for w in WINDOW_ORDER:
            wbest = None
            for k, (a, b) in enumerate(pairs):
                j = first[i] + k
                val = float(peak[w][j])
                if wbest is None or val > wbest[0]:
                    wbest = (val, f"{a}-{b}")
                if best is None or val > best[0]:
                    best = (val, w, a, b, j)
            per_window[w] = wbest
        val, w, a, b, j = best
        signed, when = window_extreme(t, diffs[:, j], spans[w])
        rated = RATED_LENGTH.get(dev["model"])
        result.append(dict(dev, v=val, win=w, pair=f"{a}-{b}", signed=signed, when=when,
                           windows=per_window, ratio=val / LIMITS[dev["cls"]],
                           short=rated is not None and dev["l"] < rated * (1 - 1e-6)))

    values = {}
    for c in ("hv", "lv"):
        rs = [r for r in result if r["cls"] == c]
        if not rs:
            raise MeasureError(f"no sg13_{c} device in the netlists: {c}_max_v cannot be "
                               f"taken")
        values[f"{c}_max_v"] = max(r["v"] for r in rs)
    for c in ("hv", "lv"):
        values[f"{c}_over"] = sum(1 for r in result
                                  if r["cls"] == c and r["v"] > LIMITS[c] + tol)

    values["hv_short"] = sum(1 for r in result if r["short"])

    ranked = sorted(result, key=lambda r: (-r["ratio"], r["name"]))[:10]
    lines = [f"worst devices (largest terminal-pair voltage against the rating; over means "
             f"more than {tol * 1e3:g} mV above it):"]
    for k, r in enumerate(ranked, 1):
        a, b = r["pair"].split("-")
        lines.append(f"  {k:2d}. {r['name']:<24s} {r['model']:<13s} {r['pair']}  "
                     f"{r['win']:<6s} {r['v']:.4f} V  ({100 * r['ratio']:.1f} % of "
                     f"{LIMITS[r['cls']]:g} V; v({a}) - v({b}) reaches {r['signed']:+.4f} V at "
                     f"{r['when'] * 1e6:.4f} us; {a} {r[a]}, {b} {r[b]})")
    for r in sorted((r for r in result if r["short"]), key=lambda r: r["name"]):
        lines.append(f"  short: {r['name']} {r['model']} l = {r['l'] * 1e6:g} um, rated from "
                     f"{RATED_LENGTH[r['model']] * 1e6:g} um")
    return values, lines, result


# --- save list ----------------------------------------------------------------------------
def save_lines(netlists=None, deck=None, width=95):
    """`.save v(..)` lines for every node of the flattened circuit, sorted."""
    netlists = netlists if netlists else sorted(glob.glob(os.path.join(ROOT, "circuits",
                                                                       "*.spice")))
    deck = deck or os.path.join(ROOT, "benches", "stress.sp")
    _, nodes = flatten(*read_netlists(netlists, deck))
    out, cur = [], ".save"
    for n in sorted(nodes):
        item = f" v({n})"
        if len(cur) + len(item) > width:
            out.append(cur)
            cur = "+"
        cur += item
    out.append(cur)
    return out


def update_deck(deck, lines):
    with open(deck) as f:
        text = f.read().splitlines()
    try:
        i = text.index(SAVE_BEGIN)
        j = text.index(SAVE_END, i)
    except ValueError:
        raise MeasureError(f"{deck}: no marker lines {SAVE_BEGIN!r} ... {SAVE_END!r}")
    text[i + 1:j] = lines
    with open(deck, "w") as f:
        f.write("\n".join(text) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="terminal-pair voltages of every kit MOS device",
                                 epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    ap.add_argument("--file", default="stress.raw", help="ASCII raw file name in the folder")
    ap.add_argument("--netlist", nargs="+", default=None,
                    help="netlist files (default: circuits/*.spice of the project)")
    ap.add_argument("--deck", default=None, help="bench deck (default benches/stress.sp)")
    for w in WINDOW_ORDER:
        ap.add_argument(f"--{w}", default=DEFAULT_WINDOWS[w],
                        help=f"window {w}, t0:t1[,t0:t1] in us (default {DEFAULT_WINDOWS[w]})")
    ap.add_argument("--tol-mv", type=float, default=TOL_V * 1e3,
                    help="margin above a rating before a device counts as over, mV (default 1)")
    ap.add_argument("--save-list", action="store_true", help="print the deck's .save lines")
    ap.add_argument("--update-deck", action="store_true",
                    help="rewrite the .save lines in the deck between its markers")
    a = ap.parse_args(argv)
    try:
        if a.save_list or a.update_deck:
            lines = save_lines(a.netlist, a.deck)
            if a.update_deck:
                update_deck(a.deck or os.path.join(ROOT, "benches", "stress.sp"), lines)
            else:
                print("\n".join(lines))
            return 0
        values, lines, _ = check(a.dir, a.file, a.netlist, a.deck,
                              {w: getattr(a, w) for w in WINDOW_ORDER}, a.tol_mv * 1e-3)
    except MeasureError as e:
        print(f"stress: error: {e}", file=sys.stderr)
        return 1
    print(f"hv_max_v = {values['hv_max_v']:.4f}")
    print(f"lv_max_v = {values['lv_max_v']:.4f}")
    print(f"hv_over = {values['hv_over']}")
    print(f"lv_over = {values['lv_over']}")
    print(f"hv_short = {values['hv_short']}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

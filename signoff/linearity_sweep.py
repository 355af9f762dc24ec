#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# linearity_sweep.py: long amplitude sweep at the sign-off corners, recorded
# ------------------------------------------------------------------------------------------
import argparse
import csv
import datetime
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import linearity  # noqa: E402

# --- bench and sources --------------------------------------------------------------------
BENCH = "linearity_long"
DECK = "benches/linearity_long.sp"
SIGNOFF = "signoff/tia.toml"
LIMITS = "signoff/tia.limits.toml"
CORNERS = "signoff/corners.toml"
SIGNOFF_VALUES = "build/signoff/tia/spec/values.csv"
F0 = 15e6
PERIODS = 20
MINUTES = 240
DIRECTION = {-1: "compression", 1: "expansion"}


class SweepError(Exception):
    """A run, a record or a sign-off table that cannot be read as it must be."""


def load(name):
    with open(os.path.join(ROOT, name), "rb") as f:
        return tomllib.load(f)


def configured():
    """The sign-off linearity bench, the rows its figures answer, and the corner names."""
    benches = {b["name"]: b for b in load(SIGNOFF).get("bench", [])}
    if "linearity" not in benches:
        raise SweepError(f"{SIGNOFF}: no linearity bench")
    rows = {r["figure"].partition(".")[2]: r["name"] for r in load(LIMITS).get("spec", [])
            if r["figure"].startswith("linearity.")}
    for figure in ("ip1db_na", "thd_dbc"):
        if figure not in rows:
            raise SweepError(f"{LIMITS}: no row on linearity.{figure}")
    corners = [c["name"] for c in load(CORNERS).get("corner", [])]
    if not corners:
        raise SweepError(f"{CORNERS}: no corners")
    return benches["linearity"], rows, corners


def config(path, reference):
    """The sign-off configuration as it stands, with the long bench added beside its own."""
    name = os.path.splitext(os.path.basename(path))[0]
    lines = [f'include = "{SIGNOFF}"', f'name = "{name}"', "",
             "[[bench]]", f'name = "{BENCH}"', f'deck = "{DECK}"']
    if "post" in reference:
        lines.append(f'post = "{reference["post"]}"')
    lines += [f"minutes = {MINUTES}", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


# --- runs ---------------------------------------------------------------------------------
def figures_from(stdout, bench, corner):
    """The `name=value` figures that `signoff sim` prints for one bench at one corner."""
    head = f"{bench} {corner}: "
    figures = {}
    for line in stdout.splitlines():
        if line.startswith(head):
            for item in line[len(head):].split(", "):
                key, _, value = item.partition("=")
                try:
                    figures[key.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def run(corner, cfg, out):
    """One corner's `signoff sim`, logged beside its folder with its start and end."""
    folder = os.path.join(out, corner)
    cmd = ["signoff", "sim", cfg, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", os.path.relpath(folder, ROOT)]
    started = now()
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        text, code = (p.stdout + p.stderr).strip(), str(p.returncode)
    except OSError as e:
        text, code = f"signoff sim did not start: {e}", "none"
    with open(folder + ".log", "w") as f:
        f.write(f"# started {started}\n# finished {now()}\n$ {' '.join(cmd)}\n{text}\n"
                f"exit {code}\n")
    return judge(corner, out)


def judge(corner, out):
    """(corner, run folder or None, message, started, finished) from the corner's log."""
    folder = os.path.join(out, corner)
    path = folder + ".log"
    shown = os.path.relpath(path, ROOT)
    if not os.path.isfile(path):
        return corner, None, f"no log of a run at {shown}", "", ""
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    if (len(lines) < 4 or not lines[0].startswith("# started ")
            or not lines[1].startswith("# finished ") or not lines[-1].startswith("exit ")):
        return corner, None, f"{shown}: garbled log", "", ""
    started, finished = lines[0][len("# started "):], lines[1][len("# finished "):]
    code, text = lines[-1][len("exit "):], "\n".join(lines[3:-1])
    if code != "0":
        how = "signoff sim did not start" if code == "none" else f"signoff sim exit {code}"
        return corner, None, f"{how}: {last_line(text)}", started, finished
    if not figures_from(text, BENCH, corner):
        return corner, None, f"signoff sim printed no figures: {last_line(text)}", started, \
            finished
    if not extracted(folder):
        return corner, None, "the run did not simulate the drawn core extracted", started, \
            finished
    return corner, os.path.join(folder, "spec", BENCH, corner), "", started, finished


def extracted(folder):
    """True when a `signoff` output folder holds Magic's extraction of tia_core, False when
    it holds another netlist of it, None when it holds none."""
    path = os.path.join(folder, "netlists", "tia_core.spice")
    try:
        with open(path, errors="replace") as f:
            return "extracted" in f.readline()
    except FileNotFoundError:
        return None


def last_line(log):
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    errors = [ln for ln in lines if "error" in ln.lower()]
    return (errors or lines or ["no output"])[-1][:160]


# --- analysis -----------------------------------------------------------------------------
def analyse(rundir):
    """Steps and figures of one corner's run folder, by measure/linearity.py's functions."""
    try:
        steps = linearity.step_tones(rundir, F0, PERIODS)
        curve = linearity.gain_changes(steps)
    except linearity.MeasureError as e:
        raise SweepError(f"{rundir}: {e}")
    result = {"zt0_kohm": steps[0][1] / 1e3, "curve": curve}
    try:
        result["ip1db_na"], result["ip1db_dir"] = linearity.ip1db(steps)
    except linearity.MeasureError as e:
        result["ip1db_error"] = str(e)
    at = [thd for amp, _, thd in steps if abs(amp - linearity.THD_AMP_NA) <= 1e-9 * amp]
    if not at:
        raise SweepError(f"{rundir}: no step at {linearity.THD_AMP_NA:g} nA pp")
    result["thd_dbc"] = at[0]
    return result


def signoff_values(path, rows, corners):
    """({corner: {figure: value}}, note) of the sign-off run's linearity rows; (None, note)
    when there is no such run. The note names the run by the file's time."""
    shown = os.path.relpath(path, ROOT)
    try:
        f = open(path, newline="")
    except FileNotFoundError:
        return None, (f"There is no sign-off record at {shown}, so the 9-step figures are "
                      f"not given.")
    names = {name: figure for figure, name in rows.items()}
    found = {}
    with f:
        stamp = datetime.datetime.fromtimestamp(os.fstat(f.fileno()).st_mtime,
                                                datetime.timezone.utc)
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path}: garbled, header {reader.fieldnames}, expected row, "
                             f"where and value")
        for n, rec in enumerate(reader, 2):
            if rec["row"] not in names or rec["where"] not in corners:
                continue
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: line {n}: garbled value {rec['value']!r}")
            if not math.isfinite(value):
                raise SweepError(f"{path}: line {n}: garbled value {rec['value']!r}")
            found.setdefault(rec["where"], {})[names[rec["row"]]] = value
    kind = extracted(os.path.dirname(os.path.dirname(path)))
    netlist = {True: "the drawn core extracted", False: "the core's schematic",
               None: "a core netlist no longer on disk"}[kind]
    return found, (f"The 9-step figures are read from {shown}, written by the sign-off run of "
                   f"{stamp:%Y-%m-%d %H:%M} UTC on {netlist}.")


# --- record -------------------------------------------------------------------------------
def worst(results, key, pick):
    """(corner, value) of the lowest or highest figure over the corners that have it."""
    have = [(r[key], c) for c, r in results.items() if isinstance(r, dict) and key in r]
    if not have:
        return None
    value, corner = pick(have)
    return corner, value


def cell(results, corner, text):
    r = results[corner]
    return "failed" if not isinstance(r, dict) else text(r)


def tabulate(results, corners, reference, meta):
    """doc/linearity.md from {corner: analysis dict or failure message}."""
    bar = "|---" * (len(corners) + 1) + "|"
    head = "| | " + " | ".join(corners) + " |"
    how = ("with --record-only from the logs of" if meta.get("record_only")
           else "(`make linearity`) from")
    out = ["# Linearity against amplitude", "",
           f"Generated by signoff/linearity_sweep.py {how} the `signoff sim` runs under "
           f"{meta['out']}, started {meta['start']} and finished {meta['end']} (UTC). Do not "
           f"edit by hand. Every figure is simulated on the drawn core "
           f"extracted with capacitance and the rest of the channel schematic, as "
           f"{SIGNOFF} simulates it.", "",
           "## 1 Bench", "",
           f"The element current is a 15 MHz sine stepped over the amplitudes of {DECK}. "
           f"Each step starts from the operating point and runs 60 periods, of which the last "
           f"{PERIODS} are analysed by measure/linearity.py (step_tones for the tones, ip1db "
           f"for the first 1 dB move in either direction). The gain at the smallest amplitude "
           f"is the reference for the gain change.", ""]

    out += ["## 2 Summary", "",
            "The small-signal gain, the first 1 dB move and the THD at 200 nA pp are listed in "
            "the following table for each corner (extracted core), beside the sign-off "
            "bench's 9-step figures.", "", head, bar]

    def direction(r):
        return DIRECTION[r["ip1db_dir"]] if "ip1db_dir" in r else "none"

    def first(r):
        return f"{r['ip1db_na']:.0f}" if "ip1db_na" in r else "none up to the largest step"

    summary = [
        ("small-signal gain at 15 MHz (kohm)", lambda r: f"{r['zt0_kohm']:.1f}"),
        ("first 1 dB move (nA pp)", first),
        ("direction of that move", direction),
        ("THD at 200 nA pp (dBc)", lambda r: f"{r['thd_dbc']:.1f}"),
    ]
    for label, text in summary:
        out.append(f"| {label} | " + " | ".join(cell(results, c, text) for c in corners)
                   + " |")
    for figure, label, fmt in (("ip1db_na", "sign-off 9-step ip1db_na (nA pp)", ".0f"),
                               ("thd_dbc", "sign-off 9-step thd_dbc (dBc)", ".1f")):
        values = [format(reference[c][figure], fmt)
                  if reference and figure in reference.get(c, {}) else "no record"
                  for c in corners]
        out.append(f"| {label} | " + " | ".join(values) + " |")
    out.append("")
    out.append(meta["reference"])
    low = worst(results, "ip1db_na", min)
    high = worst(results, "thd_dbc", max)
    if low and high:
        out += ["", f"The lowest 1 dB point is {low[1]:.0f} nA pp at {low[0]}, and the highest "
                f"THD at 200 nA pp is {high[1]:.1f} dBc at {high[0]}."]
    out.append("")

    amps = sorted({a for r in results.values() if isinstance(r, dict) for a, _, _ in r["curve"]})

    def curve(title, index, fmt, sentence):
        lines = [title, "", sentence, "", "| amplitude (nA pp) | " + " | ".join(corners) + " |",
                 bar]
        for amp in amps:
            row = []
            for c in corners:
                r = results[c]
                if not isinstance(r, dict):
                    row.append("failed")
                    continue
                points = [p[index] for p in r["curve"] if p[0] == amp]
                row.append(format(points[0], fmt) if points else "not run")
            lines.append(f"| {amp:g} | " + " | ".join(row) + " |")
        return lines + [""]

    out += curve("## 3 Gain change against amplitude", 1, "+.2f",
                 "The gain change from the smallest amplitude's gain is listed in the "
                 "following table (dB, extracted core).")
    out += curve("## 4 THD against amplitude", 2, ".1f",
                 "The THD over the 2nd to 5th harmonics is listed in the following table (dBc, "
                 "extracted core).")

    out += ["## 5 Runs", "",
            "Each corner's run folder and state are listed in the following table.", "",
            "| corner | run folder | state |", "|---|---|---|"]
    for c in corners:
        r = results[c]
        state = "ran" if isinstance(r, dict) else f"failed: {r}"
        if isinstance(r, dict) and "ip1db_error" in r:
            state = f"ran, {r['ip1db_error']}"
        out.append(f"| {c} | {meta['runs'].get(c, 'none')} | {state} |")
    return "\n".join(out) + "\n"


def now():
    return f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M}"


# --- main ---------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="long linearity sweep at the sign-off corners")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "linearity"))
    ap.add_argument("--record", default=os.path.join(ROOT, "doc", "linearity.md"))
    ap.add_argument("--signoff-values", default=os.path.join(ROOT, SIGNOFF_VALUES))
    ap.add_argument("--record-only", action="store_true",
                    help="record the runs already in --out from their logs, simulating nothing")
    a = ap.parse_args(argv)
    try:
        reference, rows, corners = configured()
        values, note = signoff_values(os.path.abspath(a.signoff_values), rows, corners)
    except (SweepError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"linearity_sweep: error: {e}", file=sys.stderr)
        return 1

    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    if a.record_only:
        runs = [judge(c, out) for c in corners]
    else:
        cfg = os.path.join(out, f"{BENCH}.toml")
        config(cfg, reference)
        with ThreadPoolExecutor(a.jobs) as pool:
            runs = list(pool.map(lambda c: run(c, os.path.relpath(cfg, ROOT), out), corners))

    # analysis of each corner that ran
    results, folders = {}, {}
    for corner, rundir, message, _, _ in runs:
        if rundir is None:
            results[corner] = message
            continue
        folders[corner] = os.path.relpath(rundir, ROOT)
        try:
            results[corner] = analyse(rundir)
        except SweepError as e:
            results[corner] = str(e)

    # record
    starts = [r[3] for r in runs if r[3]]
    ends = [r[4] for r in runs if r[4]]
    meta = {"out": os.path.relpath(out, ROOT), "start": min(starts, default="unknown"),
            "end": max(ends, default="unknown"), "runs": folders, "record_only": a.record_only,
            "reference": note}
    with open(a.record, "w") as f:
        f.write(tabulate(results, corners, values, meta))
    failed = [c for c in corners if not isinstance(results[c], dict)]
    for c in failed:
        print(f"linearity_sweep: {c} failed: {results[c]}", file=sys.stderr)
    print(f"linearity_sweep: {len(corners) - len(failed)} of {len(corners)} corners ran; "
          f"record in {os.path.relpath(a.record, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

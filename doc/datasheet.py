#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# datasheet.py: datasheet and its plots from one sign-off run
# ------------------------------------------------------------------------------------------
# Every table and curve comes from one run's folders, and nothing is written unless every
# file, row and column that the sheet needs was read.
import argparse
import datetime
import hashlib
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results_table  # noqa: E402
from measure import common, linearity  # noqa: E402

TEMPLATE = os.path.join(ROOT, "doc", "datasheet_template.md")
F0 = 15e6
PLOT_SIZE = (7.0, 4.5)
PLOT_DPI = 100
PLOTS = ["zt_corners.png", "noise_density.png", "compression.png", "wake.png"]

# --- model bench output -------------------------------------------------------------------
MODEL_FIGURES = ["dr_db", "noise_error_db", "zt15_mohm", "in_fa", "in_int_na", "ip1db_na",
                 "trans_in_fa", "trans_in_int_na"]
MODEL_ZT = ["f_hz", "zt_model_ohm"]
NOISE_PARTS = ["line_fa", "input_device_fa", "load_fa", "bias_fa", "followers_fa", "other_fa"]
MODEL_NOISE = ["f_hz", "total_fa"] + NOISE_PARTS + ["transistors_fa"]
MODEL_COMPRESSION = ["amplitude_pp_na", "gain_change_db", "thd_dbc"]
PART_LABELS = {"line_fa": "feedback line", "input_device_fa": "input device",
               "load_fa": "load", "bias_fa": "bias lines", "followers_fa": "followers",
               "other_fa": "other"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class DatasheetError(Exception):
    """A file, row or column that the datasheet needs is missing or garbled."""


# --- readers ------------------------------------------------------------------------------
def log_figures(path, needed=()):
    """`name = number` lines of a bench log; other lines are text."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    found = {}
    with open(path, errors="replace") as f:
        for line_number, line in enumerate(f, 1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            name = match.group(1)
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {line_number}: {name} is {value}")
            # ngspice's own meas line and the bench's echo print one value at two precisions
            if name in found and not math.isclose(found[name], value, rel_tol=1e-5):
                raise DatasheetError(f"{path}: line {line_number}: {name} is printed twice with "
                                     f"different values ({found[name]:g}, {value:g})")
            found[name] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_columns(path, needed, nan_ends=False):
    """Columns by name from a file whose first line is `# name name ...`.

    With nan_ends, rows from the first non-finite value on are dropped: the model writes nan
    where an amplitude lies beyond its swing record."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    names, rows = None, []
    with open(path, errors="replace") as f:
        for line_number, line in enumerate(f, 1):
            text = line.strip()
            if not text:
                continue
            if names is None:
                if not text.startswith("#"):
                    raise DatasheetError(f"{path}: line {line_number}: no `# name ...` header")
                names = text.lstrip("#").split()
                if len(set(names)) != len(names):
                    raise DatasheetError(f"{path}: a column name appears twice in the header")
                continue
            if text.startswith("#"):
                continue
            try:
                values = [float(token) for token in text.split()]
            except ValueError:
                raise DatasheetError(f"{path}: line {line_number}: garbled: {text[:60]!r}")
            if len(values) != len(names):
                raise DatasheetError(f"{path}: line {line_number}: {len(values)} values under "
                                     f"{len(names)} column names")
            if not all(math.isfinite(v) for v in values):
                if nan_ends and rows:
                    break
                raise DatasheetError(f"{path}: line {line_number}: a value is not finite")
            rows.append(values)
    if names is None or not rows:
        raise DatasheetError(f"{path}: no data")
    missing = [name for name in needed if name not in names]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    table = np.array(rows)
    return {name: table[:, names.index(name)] for name in needed}


def read_zt(path):
    """Frequency and |Zt| from `wrdata zt.dat z` of an ac plot.

    ngspice writes a real vector as `f z` and a complex one as `f re im`, whose magnitude is
    taken. With more vectors it repeats f before each one; the first vector is used.
    """
    try:
        raw = common.read_table(path)
    except common.MeasureError as error:
        raise DatasheetError(str(error))
    columns = raw.shape[1]
    frequency = raw[:, 0]
    if columns == 2 or (columns > 3 and repeated_x(raw, 2)):
        magnitude = np.abs(raw[:, 1])
    elif columns == 3 or (columns > 3 and repeated_x(raw, 3)):
        magnitude = np.hypot(raw[:, 1], raw[:, 2])
    else:
        raise DatasheetError(f"{path}: {columns} columns, expected `f z` or `f re im`")
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequency column is not positive and rising")
    if frequency[0] > 10e6 or frequency[-1] < 20e6:
        raise DatasheetError(f"{path}: {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                             f"cover 10 to 20 MHz")
    return frequency, magnitude


def repeated_x(raw, period):
    columns = raw.shape[1]
    return columns % period == 0 and all(np.array_equal(raw[:, k], raw[:, 0])
                                         for k in range(period, columns, period))


def at_frequency(frequency, values, target):
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as f:
        return tomllib.load(f)


def read_json(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    try:
        with open(path) as f:
            return json.load(f)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled: {error}")


def read_pending(path):
    """[(key, reason)] from signoff/pending: `KEY reason` lines, '#' comments."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    entries = []
    with open(path) as f:
        for line_number, line in enumerate(f, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, _, reason = text.partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}: line {line_number}: {key} has no reason")
            entries.append((key, reason.strip()))
    return entries


def written(path):
    """Modification time of a run's file, as the run's name."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M")


def figures(folder):
    """{row: [(where, value)]} from a configuration's spec/values.csv."""
    # results_table joins the path under its own build/signoff; an absolute folder replaces
    # that prefix, because os.path.join drops what comes before an absolute part
    try:
        return results_table.figures(os.path.abspath(folder))
    except SystemExit as error:
        raise DatasheetError(str(error))
    except (KeyError, ValueError, TypeError) as error:
        raise DatasheetError(f"{os.path.join(folder, 'spec', 'values.csv')}: garbled "
                             f"({error})")


# --- rows ---------------------------------------------------------------------------------
def margin(row, value):
    """Distance to the nearer limit in the row's unit; negative when the limit is missed."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, found):
    """The (where, value) with the least margin; the first listed on a tie."""
    if not found:
        raise DatasheetError(f"row {row['name']} has no value")
    return min(found, key=lambda item: margin(row, item[1]))


def limit_words(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"between {low:g} and {high:g} {unit}"
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.3g}"


def source_kind(row, folder):
    if row["figure"].split(".")[0] == "model":
        return "model"
    return results_table.netlist_kind(os.path.abspath(folder))


class Run:
    """The three configurations of one sign-off run and the project's settings."""

    def __init__(self, build, settings):
        self.build, self.settings = build, settings
        self.configs = {}
        for config, files in results_table.CONFIGS.items():
            folder = os.path.join(build, config)
            paths = [os.path.join(settings, os.path.basename(name)) for name in files]
            for path in paths:
                if not os.path.isfile(path):
                    raise DatasheetError(f"{path}: missing")
            self.configs[config] = {
                "folder": folder,
                "rows": results_table.rows([os.path.abspath(p) for p in paths]),
                "values": figures(folder),
                "report": read_json(os.path.join(folder, "report.json")),
                "written": written(os.path.join(folder, "spec", "values.csv")),
            }
        self.pending = read_pending(os.path.join(settings, "pending"))
        self.name = self.configs["tia"]["written"]
        self.check_one_run()
        self.corners = self.read_corners()

    def check_one_run(self):
        """The configurations must have been run on the same sources."""
        seen = {}
        for config, data in self.configs.items():
            for name, digest in data["report"].get("inputs", {}).items():
                if name in seen and seen[name][1] != digest:
                    raise DatasheetError(f"{name} differs between the {seen[name][0]} and "
                                         f"{config} runs: not one sign-off run")
                seen.setdefault(name, (config, digest))
        self.inputs = {name: digest for name, (_, digest) in seen.items()}

    def changed_inputs(self):
        """Inputs of the run whose file in the tree no longer matches."""
        changed = []
        for name, digest in sorted(self.inputs.items()):
            path = os.path.join(ROOT, name)
            if not os.path.isfile(path):
                changed.append(name)
                continue
            with open(path, "rb") as f:
                if hashlib.sha256(f.read()).hexdigest() != digest:
                    changed.append(name)
        return changed

    def read_corners(self):
        main = read_toml(os.path.join(self.settings, "corners.toml")).get("corner", [])
        if not main:
            raise DatasheetError(f"{os.path.join(self.settings, 'corners.toml')}: no corner")
        corners = [dict(corner, configs="all") for corner in main]
        for config in self.configs:
            path = os.path.join(self.settings, f"{config}.toml")
            for corner in read_toml(path).get("corner", []):
                corners.append(dict(corner, configs=config))
        return corners

    @property
    def main_corners(self):
        return [c["name"] for c in self.corners if c["configs"] == "all"]

    def row(self, name):
        for config, data in self.configs.items():
            for row in data["rows"]:
                if row["name"] == name:
                    return config, row
        raise DatasheetError(f"no configuration has a row {name}")

    def value(self, name, where):
        config, _ = self.row(name)
        found = dict(self.configs[config]["values"].get(name, []))
        if where not in found:
            raise DatasheetError(f"{self.configs[config]['folder']}/spec/values.csv: no "
                                 f"value of {name} at {where}")
        return found[where]

    def worst_of(self, name):
        config, row = self.row(name)
        return worst(row, self.configs[config]["values"].get(name, []))

    def spec_folder(self, config, bench, corner):
        return os.path.join(self.configs[config]["folder"], "spec", bench, corner)


# --- tables -------------------------------------------------------------------------------
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines)


def results_rows(run):
    """One line per row of every configuration, with its worst corner and margin."""
    pending = {key for key, _ in run.pending}
    lines = []
    for config, data in run.configs.items():
        known = {row["name"] for row in data["rows"]}
        strays = sorted(set(data["values"]) - known)
        if strays:
            raise DatasheetError(f"{data['folder']}/spec/values.csv holds rows that no "
                                 f"configuration has: {', '.join(strays)}")
        for row in data["rows"]:
            name = row["name"]
            found = data["values"].get(name, [])
            listed = f"{config}:spec:{name}" in pending
            source = f"{source_kind(row, data['folder'])}, {config} run of {data['written']}"
            if not found:
                if not listed:
                    raise DatasheetError(f"{data['folder']}/spec/values.csv: row {name} has "
                                         f"no value and is not in pending")
                lines.append([name, results_table.limit_text(row), "-", "-", "pending",
                              f"none, {config} run of {data['written']}"])
                continue
            where, value = worst(row, found)
            left = margin(row, value)
            state = "met" if left >= 0 else "missed"
            if row.get("stretch"):
                state = f"stretch, {state}"
            if listed:
                state += ", in pending"
            lines.append([name, results_table.limit_text(row), f"{number(value)} ({where})",
                          f"{signed(left)} {row.get('unit', '')}".strip(), state, source])
    return table(["row", "limit", "worst (where)", "margin", "status", "source"], lines)


def corner_rows(run):
    lines = []
    for corner in run.corners:
        vlogic = corner.get("params", {}).get("vlogic")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}",
                      f"{corner['temp']:g}", corner.get("res", "typ"), corner.get("cap", "typ"),
                      "-" if vlogic is None else f"{vlogic:.2f}", corner["configs"]])
    return table(["corner", "process", "vdd (V)", "temperature (C)", "resistors", "capacitors",
                  "pd high (V)", "configurations"], lines)


def ac_figures(run):
    needed = ["vctrl_v", "in_v", "out_v", "zt15_mohm", "bw_mhz", "peaking_db"]
    return {corner: log_figures(os.path.join(run.spec_folder("tia", "ac", corner), "run.log"),
                                needed)
            for corner in run.main_corners}


def span(ac, name):
    low = min(ac, key=lambda corner: ac[corner][name])
    high = max(ac, key=lambda corner: ac[corner][name])
    return f"{ac[low][name]:.2f} V ({low}) to {ac[high][name]:.2f} V ({high})"


def port_rows(run, ac):
    vdd = [c["vdd"] for c in run.corners if c["configs"] == "all"]
    vlogic = [c["params"]["vlogic"] for c in run.corners
              if c["configs"] == "all" and "vlogic" in c.get("params", {})]
    if not vlogic:
        raise DatasheetError("corners.toml: no corner sets vlogic, the pd high level")
    lines = [
        ["in", "input", f"DC {span(ac, 'in_v')}, set inside",
         "element bottom electrode; the element bias is applied outside the channel"],
        ["out", "output", f"DC {span(ac, 'out_v')} into 2 pF",
         "buffer output, the transimpedance signal"],
        ["iref", "input", "20 uA into the pin",
         "bias reference, sunk by a diode-connected hv NMOS"],
        ["pd", "input", f"1.2 V logic, high {min(vlogic):.2f} to {max(vlogic):.2f} V",
         "power-down, active high"],
        ["vdd", "supply", f"{min(vdd):.1f} to {max(vdd):.1f} V", "supply"],
        ["vss", "supply", "0 V", "ground and substrate"],
    ]
    return table(["port", "direction", "level", "function"], lines)


def ac_rows(run, ac):
    lines = [[corner, f"{f['vctrl_v']:.3f}", f"{f['in_v']:.3f}", f"{f['out_v']:.3f}",
              f"{f['zt15_mohm']:.3f}", f"{f['bw_mhz']:.1f}", f"{f['peaking_db']:.2f}"]
             for corner, f in ac.items()]
    return table(["corner", "vctrl (V)", "in (V)", "out (V)", "Zt at 15 MHz (Mohm)",
                  "bandwidth (MHz)", "peaking (dB)"], lines)


def margin_rows(run):
    """Supply rejection, the burst and the electrode, per corner, from the channel's benches."""
    lines = []
    for corner in run.main_corners:
        def read(bench, log, names):
            return log_figures(os.path.join(run.spec_folder("tia", bench, corner), log), names)
        psrr = read("psrr", "run.log", ["psrr_na_per_v", "out_vdd15_db"])
        ac = read("ac", "run.log", ["flatness_db", "bw_electrode_mhz"])
        noise = read("noise", "run.log", ["in_electrode_fa"])
        burst = read("overload", "post.log", ["recovery_us", "sf_vgs_max_v", "fb_min_v"])
        lines.append([corner, f"{psrr['psrr_na_per_v']:.0f}", f"{psrr['out_vdd15_db']:.1f}",
                      f"{burst['recovery_us']:.3f}", f"{burst['sf_vgs_max_v']:.2f}",
                      f"{burst['fb_min_v']:.2f}", f"{ac['flatness_db']:.2f}",
                      f"{ac['bw_electrode_mhz']:.1f}", f"{noise['in_electrode_fa']:.0f}"])
    return table(["corner", "supply rejection (nA/V)", "out/vdd at 15 MHz (dB)",
                  "burst recovery (us)", "highest xo - fb (V)", "lowest fb (V)",
                  "flatness (dB)", "bandwidth, +200 fF (MHz)", "noise, +200 fF (fA/rtHz)"],
                 lines)


def model_figures(run, folder):
    return {corner: log_figures(os.path.join(folder, corner, "command.log"), MODEL_FIGURES)
            for corner in run.main_corners}


def dynamic_range(ip1db_na, noise_na):
    """rms of a sine at compression over the integrated noise, in dB."""
    if ip1db_na <= 0 or noise_na <= 0:
        raise DatasheetError(f"dynamic range of {ip1db_na:g} nA pp over {noise_na:g} nA rms")
    return 20 * math.log10(ip1db_na / (2 * math.sqrt(2)) / noise_na)


def pair(model, transistors, digits):
    return f"{model:.{digits}f} / {transistors:.{digits}f}"


def model_rows(run, ac, model):
    lines = []
    for corner in run.main_corners:
        m = model[corner]
        compression = run.value("compression", corner)
        transistors_dr = dynamic_range(compression, m["trans_in_int_na"])
        lines.append([corner, pair(m["zt15_mohm"], ac[corner]["zt15_mohm"], 3),
                      pair(m["in_fa"], m["trans_in_fa"], 1),
                      pair(m["in_int_na"], m["trans_in_int_na"], 3),
                      f"{m['noise_error_db']:.2f}", pair(m["ip1db_na"], compression, 0),
                      pair(m["dr_db"], transistors_dr, 1)])
    return table(["corner", "Zt at 15 MHz (Mohm)", "noise average (fA/rtHz)",
                  "noise 10 to 20 MHz (nA rms)", "noise error (dB)", "1 dB compression (nA pp)",
                  "dynamic range (dB)"], lines)


def reference_figures(run):
    needed = ["rref_0c_kohm", "rref_70c_kohm", "rref_tc_ppm", "rhigh_tc_ppm"]
    corners = [c["name"] for c in run.corners if c["configs"] in ("all", "tia_schematic")]
    return {corner: log_figures(os.path.join(run.spec_folder("tia_schematic", "reference",
                                                             corner), "run.log"), needed)
            for corner in corners}


def reference_rows(run, reference):
    passives = {c["name"]: c.get("res", "typ") for c in run.corners}
    lines = [[corner, passives[corner], f"{f['rref_0c_kohm']:.1f}", f"{f['rref_70c_kohm']:.1f}",
              f"{f['rref_tc_ppm']:+.1f}", f"{f['rhigh_tc_ppm']:+.0f}"]
             for corner, f in reference.items()]
    return table(["corner", "resistors", "string at 0 C (kohm)", "string at 70 C (kohm)",
                  "string TC (ppm/K)", "rhigh segment TC (ppm/K)"], lines)


def reference_span(reference):
    values = [f[key] for f in reference.values() for key in ("rref_0c_kohm", "rref_70c_kohm")]
    return f"{max(values) / min(values):.2f}:1"


def powerdown_rows(run):
    lines = []
    for corner in run.main_corners:
        held = log_figures(os.path.join(run.spec_folder("tia", "wake", corner), "run.log"),
                           ["vctrl_pd_v", "in_pd_v"])
        lines.append([corner, number(run.value("supply_powerdown", corner)),
                      f"{held['in_pd_v']:.3f}", f"{held['vctrl_pd_v']:.3f}",
                      number(run.value("wake", corner)),
                      number(run.value("wake_after_active", corner))])
    return table(["corner", "supply powered down (uA)", "in held (V)", "vctrl held (V)",
                  "wake (us)", "wake after active (us)"], lines)


def core_facts(run):
    data = run.configs["tia_core"]
    report = data["report"]
    try:
        area = float(report["figures"]["tia_core.area_um2"])
        checks = {name: report["checks"][name] for name in ("drc", "lvs", "pex")}
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{data['folder']}/report.json: no {error}")
    log = os.path.join(data["folder"], "drc", "front.log")
    if not os.path.isfile(log):
        raise DatasheetError(f"{log}: missing")
    match = re.search(r"design dimensions are ([\d.]+) \S+ \* ([\d.]+) \S+", open(log).read())
    if not match:
        raise DatasheetError(f"{log}: no line with the design dimensions")
    width, height = float(match.group(1)), float(match.group(2))
    if abs(width * height - area) > 1e-3 * area:
        raise DatasheetError(f"{log}: {width:g} x {height:g} um does not make the reported "
                             f"{area:g} um2")
    budget = [goal["max"] for goal in read_toml(os.path.join(run.settings, "tia_core.toml"))
              .get("goal", []) if goal.get("figure") == "tia_core.area_um2" and "max" in goal]
    if not budget:
        raise DatasheetError("tia_core.toml: no area goal")
    config, rf_row = run.row("rf_dc")
    values = run.configs[config]["values"].get("rf_dc", [])
    low, high = min(values, key=lambda item: item[1]), max(values, key=lambda item: item[1])
    element = 70 * 140
    size = table(["figure", "value", "budget"], [
        ["bounding box", f"{width:.2f} um x {height:.2f} um", ""],
        ["area", f"{area:,.0f} um2", f"at most {budget[0]:,.0f} um2"],
        ["share of the 70 um x 140 um element", f"{100 * area / element:.1f} %",
         f"{element:,} um2 in all"],
        ["RF at DC (row rf_dc)", f"{number(low[1])} ({low[0]}) to {number(high[1])} "
         f"({high[0]}) Mohm", results_table.limit_text(rf_row)],
    ])
    state = table(["check", "status", "result"],
                  [[name, checks[name]["status"],
                    "; ".join(item["text"] for item in checks[name].get("items", []))]
                   for name in ("drc", "lvs", "pex")])
    return size, state, report.get("verdict", "none")


def pending_rows(run):
    lines = []
    for key, reason in run.pending:
        kind = "row" if key.count(":") == 2 else "part"
        lines.append([key, kind, reason])
    if not lines:
        return "Nothing is listed as unmet."
    return ("Each item that stands in signoff/pending is listed in the following table with its "
            "reason.\n\n" + table(["item", "kind", "reason"], lines))


def source_rows(run, zt_folder, model_folder):
    lines = [[f"{config} configuration", relative(data["folder"]),
              data["report"].get("verdict", "none"), data["written"]]
             for config, data in run.configs.items()]
    for label, folder, name in (("ac curves", zt_folder, "zt.dat"),
                                ("model bench", model_folder, "command.log")):
        stamps = [written(os.path.join(folder, corner, name)) for corner in run.main_corners]
        lines.append([label, relative(folder), "", max(stamps)])
    return table(["data", "folder", "verdict", "written"], lines)


# --- plots --------------------------------------------------------------------------------
def new_plot():
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def zt_curves(run, folder, ac):
    """|Zt| per corner; each run's zt.dat must agree with its own 15 MHz figure."""
    curves = {}
    for corner in run.main_corners:
        frequency, magnitude = read_zt(os.path.join(folder, corner, "zt.dat"))
        printed = log_figures(os.path.join(folder, corner, "run.log"), ["zt15_mohm"])
        read = at_frequency(frequency, magnitude, F0) / 1e6
        if abs(read - printed["zt15_mohm"]) > 0.01 * printed["zt15_mohm"]:
            raise DatasheetError(f"{folder}/{corner}/zt.dat gives {read:.4g} Mohm at 15 MHz, "
                                 f"its run.log {printed['zt15_mohm']:.4g}")
        if abs(printed["zt15_mohm"] - ac[corner]["zt15_mohm"]) > 1e-3 * ac[corner]["zt15_mohm"]:
            raise DatasheetError(f"{folder}/{corner}: Zt at 15 MHz {printed['zt15_mohm']:.5g} "
                                 f"Mohm, the sign-off run {ac[corner]['zt15_mohm']:.5g}")
        curves[corner] = (frequency, magnitude)
    return curves


def zt_plot(run, curves, model_folder):
    figure, axes = new_plot()
    _, row = run.row("transimpedance")
    axes.axvspan(10e6, 20e6, color="0.9")
    for limit in (row["min"], row["max"]):
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    for k, corner in enumerate(run.main_corners):
        color = f"C{k}"
        frequency, magnitude = curves[corner]
        axes.semilogx(frequency, magnitude / 1e6, color=color, label=f"{corner}")
        model = read_columns(os.path.join(model_folder, corner, "model_zt.txt"), MODEL_ZT)
        axes.semilogx(model["f_hz"], model["zt_model_ohm"] / 1e6, color=color, linestyle="--")
    axes.plot([], [], color="k", label="transistors")
    axes.plot([], [], color="k", linestyle="--", label="model")
    axes.set_xlim(1e5, 5e8)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (Mohm)")
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    return figure


def noise_corner(model):
    """The corner with the highest model or transistor in_fa."""
    return max(model, key=lambda corner: max(model[corner]["in_fa"],
                                             model[corner]["trans_in_fa"]))


def noise_curves(path):
    noise = read_columns(path, MODEL_NOISE)
    parts = np.sqrt(sum(noise[name] ** 2 for name in NOISE_PARTS))
    worst_error = float(np.max(np.abs(parts ** 2 / noise["total_fa"] ** 2 - 1)))
    if worst_error > 0.02:
        raise DatasheetError(f"{path}: the parts add in power to {100 * worst_error:.1f} % off "
                             f"the total")
    return noise


def noise_plot(run, noise, corner):
    figure, axes = new_plot()
    _, row = run.row("noise")
    axes.plot(noise["f_hz"] / 1e6, noise["total_fa"], color="k", linewidth=2,
              label="model, total")
    axes.plot(noise["f_hz"] / 1e6, noise["transistors_fa"], color="C3", linewidth=2,
              linestyle="--", label="transistors (.noise)")
    for k, name in enumerate(NOISE_PARTS):
        axes.plot(noise["f_hz"] / 1e6, noise[name], color=f"C{k}", linewidth=1,
                  label=f"model, {PART_LABELS[name]}")
    axes.axhline(row["max"], color="0.4", linestyle=":", linewidth=1)
    axes.set_xlim(10, 20)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"input-referred noise (fA/rtHz), {corner}")
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    return figure


def transistor_compression(folder):
    """(amplitude nA pp, gain change dB) from the linearity bench's records."""
    try:
        curve = linearity.gain_changes(linearity.step_tones(folder, F0, linearity.PERIODS))
    except common.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}")
    return np.array([c[0] for c in curve]), np.array([c[1] for c in curve])


def compression_plot(run, model_folder):
    figure, axes = new_plot()
    for limit in (-1, 1):
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    for k, corner in enumerate(run.main_corners):
        color = f"C{k}"
        amplitude, change = transistor_compression(run.spec_folder("tia", "linearity", corner))
        axes.semilogx(amplitude, change, color=color, marker="o", markersize=3, label=corner)
        model = read_columns(os.path.join(model_folder, corner, "model_compression.txt"),
                             MODEL_COMPRESSION, nan_ends=True)
        axes.semilogx(model["amplitude_pp_na"], model["gain_change_db"], color=color,
                      linestyle="--")
    axes.plot([], [], color="k", marker="o", markersize=3, label="transistors")
    axes.plot([], [], color="k", linestyle="--", label="model")
    axes.set_xlabel("element current at 15 MHz (nA pp)")
    axes.set_ylabel("gain change (dB)")
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    return figure


def wake_plot(run):
    corner, settle = run.worst_of("wake")
    folder = run.spec_folder("tia", "wake", corner)
    try:
        time, (out, pd) = common.read_wrdata(os.path.join(folder, "wake.dat"), 2)
    except common.MeasureError as error:
        raise DatasheetError(str(error))
    release = log_figures(os.path.join(folder, "post.log"), ["release_us"])["release_us"]
    time = time * 1e6
    shown = time >= release - 1
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI,
                                         gridspec_kw={"height_ratios": [1, 3]})
    top.plot(time[shown], pd[shown], color="C1")
    top.set_ylabel("pd (V)")
    bottom.plot(time[shown], out[shown], color="C0", linewidth=0.5)
    bottom.set_ylabel(f"out (V), {corner}")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.axvline(release, color="0.4", linestyle=":", linewidth=1)
        axes.axvline(release + settle, color="C3", linestyle="--", linewidth=1)
    bottom.text(release + settle, bottom.get_ylim()[1], f" within 1 dB after {settle:.2f} us",
                va="top", fontsize=8, color="C3")
    figure.tight_layout()
    return figure, corner


# --- sheet --------------------------------------------------------------------------------
def fill(template, values):
    """Replace every {{name}}; a name without a value, or a value without a place, fails."""
    names = set(PLACEHOLDER.findall(template))
    missing, unused = names - set(values), set(values) - names
    if missing or unused:
        raise DatasheetError(f"template and generator disagree: no value for "
                             f"{sorted(missing)}, no place for {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], template)


def read_template(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    text = open(path).read()
    if text.startswith("<!--"):
        text = text[text.index("-->") + 3:].lstrip("\n")
    return text


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def build(build_folder, settings, zt_folder, model_folder):
    """(markdown, {file name: figure})."""
    run = Run(build_folder, settings)
    ac = ac_figures(run)
    model = model_figures(run, model_folder)
    reference = reference_figures(run)
    curves = zt_curves(run, zt_folder, ac)
    noise_at = noise_corner(model)
    noise = {corner: noise_curves(os.path.join(model_folder, corner, "model_noise.txt"))
             for corner in run.main_corners}[noise_at]
    core_size, core_state, core_verdict = core_facts(run)
    if not os.path.isfile(os.path.join(ROOT, "doc", "tia_core.png")):
        raise DatasheetError("doc/tia_core.png: missing (make layout-png)")

    plots = {"zt_corners.png": zt_plot(run, curves, model_folder),
             "noise_density.png": noise_plot(run, noise, noise_at),
             "compression.png": compression_plot(run, model_folder)}
    plots["wake.png"], wake_corner = wake_plot(run)

    own_zt = os.path.realpath(zt_folder) == os.path.realpath(
        os.path.join(build_folder, "tia", "spec", "ac"))
    own_model = os.path.realpath(model_folder) == os.path.realpath(
        os.path.join(build_folder, "tia", "spec", "model"))
    zt_run = f"the sign-off run of {run.name}" if own_zt else f"the runs in {relative(zt_folder)}"
    model_run = (f"the model bench of the sign-off run of {run.name}" if own_model
                 else f"the files in {relative(model_folder)}")
    notes = []
    if not own_zt:
        notes.append(f"The |Zt| curves come from the ac runs in {relative(zt_folder)}, whose "
                     f"15 MHz figures equal the sign-off run's at every corner.")
    if not own_model:
        notes.append(f"The model's figures and curves are read from {relative(model_folder)}, "
                     f"not from the model bench of the sign-off run.")
    if relative(model_folder).startswith("tests" + os.sep):
        notes.append("Those files are test inputs written for tests/test_datasheet.py, so the "
                     "model columns and dashed curves in this version show no model result.")

    changed = run.changed_inputs()
    if not run.inputs:
        inputs = "The run's reports list no input files."
    elif changed:
        inputs = (f"{len(changed)} of the run's {len(run.inputs)} input files have changed in "
                  f"the tree since the run: {', '.join(changed)}.")
    else:
        inputs = f"The run's {len(run.inputs)} input files match the files in the tree."

    limits = {name: limit_words(run.row(name)[1])
              for name in ("reference_tc", "reference_tc_applied", "supply_powerdown", "wake",
                           "wake_after_active")}
    supply_where, supply = run.worst_of("supply_active")
    supply_unit = run.row("supply_active")[1].get("unit", "")
    values = {
        "generated": (f"Generated by doc/datasheet.py from the sign-off run of {run.name} "
                      f"({relative(build_folder)}); do not edit by hand."),
        "deviations": " ".join(notes) if notes else "Every figure and curve is from that run.",
        "inputs": inputs,
        "run": run.name,
        "netlist": results_table.netlist_kind(os.path.abspath(run.configs["tia"]["folder"])),
        "zt_run": zt_run,
        "model_run": model_run,
        "reference_tc_limit": limits["reference_tc"],
        "reference_tc_applied_limit": limits["reference_tc_applied"],
        "powerdown_limit": limits["supply_powerdown"],
        "wake_limit": limits["wake"],
        "wake_after_active_limit": limits["wake_after_active"],
        "supply_active": f"{number(supply)} {supply_unit} at {supply_where}",
        "ports_table": port_rows(run, ac),
        "corners_table": corner_rows(run),
        "results_table": results_rows(run),
        "ac_table": ac_rows(run, ac),
        "model_table": model_rows(run, ac, model),
        "noise_corner": noise_at,
        "reference_table": reference_rows(run, reference),
        "reference_span": reference_span(reference),
        "powerdown_table": powerdown_rows(run),
        "margins_table": margin_rows(run),
        "wake_corner": wake_corner,
        "core_table": core_size,
        "core_checks": core_state,
        "core_verdict": core_verdict,
        "pending_table": pending_rows(run),
        "sources_table": source_rows(run, zt_folder, model_folder),
    }
    return fill(read_template(TEMPLATE), values), plots


def write(out, markdown, plots):
    """Every file to a temporary name first, then all renamed: no partial sheet is left."""
    os.makedirs(out, exist_ok=True)
    staged = []
    try:
        for name, figure in plots.items():
            path = os.path.join(out, f".{name}.part")
            figure.savefig(path, format="png", dpi=PLOT_DPI, metadata={"Software": None})
            staged.append((path, os.path.join(out, name)))
        path = os.path.join(out, ".datasheet.md.part")
        with open(path, "w") as f:
            f.write(markdown)
        staged.append((path, os.path.join(out, "datasheet.md")))
    except BaseException:
        for path, _ in staged:
            os.remove(path)
        raise
    for path, final in staged:
        os.replace(path, final)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet and plots from one sign-off run")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder of the tia, tia_core and tia_schematic runs")
    parser.add_argument("--settings", default=os.path.join(ROOT, "signoff"),
                        help="folder of the configurations, corners.toml and pending")
    parser.add_argument("--zt", default=None,
                        help="ac bench's corner folders with zt.dat (default: the run's)")
    parser.add_argument("--model", default=None,
                        help="model bench's corner folders (default: the run's)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="output folder")
    args = parser.parse_args(argv)
    zt = args.zt or os.path.join(args.build, "tia", "spec", "ac")
    model = args.model or os.path.join(args.build, "tia", "spec", "model")
    try:
        markdown, plots = build(args.build, args.settings, zt, model)
        write(args.out, markdown, plots)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    finally:
        plt.close("all")
    print(f"datasheet: wrote {os.path.join(args.out, 'datasheet.md')} and {', '.join(PLOTS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# make_case.py: writes the datasheet generator's test case tree
# ------------------------------------------------------------------------------------------
# Every file beside this script is made here from round figures chosen for known answers, and
# none is a simulation result. The model folders stand in for the model bench's output.
# This note covers the values.csv files, which cannot carry one. tests/test_datasheet.py adds
# the linearity and wake records at test time.
import json
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NOTE = "test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DIGEST = "0" * 64

# --- settings -----------------------------------------------------------------------------
CORNERS_TOML = f"""# {NOTE}
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {{vlogic = 1.2}}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
params = {{vlogic = 1.08}}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 70
res = "wcs"
cap = "wcs"
params = {{vlogic = 1.08}}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = 0
res = "bcs"
cap = "bcs"
params = {{vlogic = 1.32}}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 70
res = "bcs"
cap = "bcs"
params = {{vlogic = 1.32}}
"""


def spec(name, figure, unit, low=None, high=None, **extra):
    lines = ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"']
    if low is not None:
        lines.append(f"min = {low}")
    if high is not None:
        lines.append(f"max = {high}")
    lines.append(f'unit = "{unit}"')
    lines += [f"{key} = {json.dumps(value)}" for key, value in extra.items()]
    return "\n".join(lines) + "\n"


LIMITS = [f"# {NOTE}\n"] + [
    spec("function", "function.zt_mohm", "Mohm", 0.75, 1.3),
    spec("transimpedance", "ac.zt15_mohm", "Mohm", 0.75, 1.3, samples=2),
    spec("peaking", "ac.peaking_db", "dB", high=2),
    spec("noise", "noise.in_fa", "fA/rtHz", high=300),
    spec("noise_stretch", "noise.in_fa", "fA/rtHz", high=200, stretch=True),
    spec("compression", "linearity.ip1db_na", "nA pp", low=400),
    spec("dynamic_range", "model.dr_db", "dB", low=40),
    spec("model_agreement", "model.noise_error_db", "dB", high=1.5),
    spec("supply_active", "supply.idd_active_ma", "mA", high=4.5, corners=["tt"]),
    spec("supply_powerdown", "supply.idd_pd_ua", "uA", high=5),
    spec("wake", "wake.settle_us", "us", high=2),
]
TIA = [f"# {NOTE}\n", spec("wake_after_active", "wake_long.settle_us", "us", high=2)]
CORE = [f"# {NOTE}\n", spec("rf_dc", "core_rf.rf_dc_mohm", "Mohm", 0.8, 1.25),
        "[[goal]]\nfigure = \"tia_core.area_um2\"\nmax = 6000\n"]
SCHEMATIC = [f"# {NOTE}\n",
             "[[corner]]\nname = \"x_ss_hot_low\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 70\n"
             "res = \"bcs\"\ncap = \"bcs\"\nparams = {vlogic = 1.08}\n",
             spec("stress_hv_length", "stress.hv_short", "devices", high=0),
             spec("reference_tc", "reference.rref_tc_ppm", "ppm/K", -300, 300),
             spec("reference_tc_applied", "reference.rhigh_tc_ppm", "ppm/K", high=-1500),
             spec("saturation", "saturation.sat_margin_mv", "mV", low=0)]
PENDING = f"""# {NOTE}
tia:spec:dynamic_range     case reason: the model row has no value yet
tia:spec:model_agreement   case reason: no model noise yet

model                      case reason: a part not built
"""

# --- values -------------------------------------------------------------------------------
# listed in an order that puts the worst first in some rows and last in others
TIA_VALUES = [
    ("function", [("tt", 1.00), ("ss_cold", 1.25), ("ss_hot", 1.02), ("ff_cold", 0.77),
                  ("ff_hot", 0.95)]),
    ("transimpedance", [("ss_cold sample 1", 1.27), ("tt sample 1", 1.00),
                        ("ff_cold sample 1", 0.79), ("ss_hot sample 1", 1.05),
                        ("ff_hot sample 1", 0.96), ("tt sample 2", 1.01),
                        ("ss_cold sample 2", 1.20), ("ss_hot sample 2", 1.04),
                        ("ff_cold sample 2", 0.82), ("ff_hot sample 2", 0.97)]),
    ("peaking", [("tt", 1.2), ("ss_cold", 1.0), ("ss_hot", 0.8), ("ff_cold", 2.3),
                 ("ff_hot", 1.2)]),
    ("noise", [("tt", 190.0), ("ss_cold", 175.0), ("ss_hot", 200.0), ("ff_cold", 185.0),
               ("ff_hot", 250.0)]),
    ("noise_stretch", [("tt", 190.0), ("ss_cold", 175.0), ("ss_hot", 200.0),
                       ("ff_cold", 185.0), ("ff_hot", 250.0)]),
    ("compression", [("tt", 1150.0), ("ss_cold", 860.0), ("ss_hot", 420.0), ("ff_cold", 1360.0),
                     ("ff_hot", 1090.0)]),
    ("supply_active", [("tt", 3.25)]),
    ("supply_powerdown", [("tt", 1.4), ("ss_cold", 1.0), ("ss_hot", 0.9), ("ff_cold", 2.0),
                          ("ff_hot", 1.0)]),
    ("wake", [("tt", 0.9), ("ss_cold", 1.5), ("ss_hot", 1.1), ("ff_cold", 0.8),
              ("ff_hot", 0.8)]),
    ("wake_after_active", [("tt", 0.5), ("ss_cold", 0.5), ("ss_hot", 0.7), ("ff_cold", 0.3),
                           ("ff_hot", 0.7)]),
]
CORE_VALUES = [("rf_dc", [("tt", 0.96), ("ss_cold", 1.05), ("ss_hot", 1.08), ("ff_cold", 0.85),
                          ("ff_hot", 0.87)])]
SCHEMATIC_VALUES = [
    ("stress_hv_length", [(c, 0.0) for c in CORNERS + ["x_ss_hot_low"]]),
    ("reference_tc", [("tt", -15.9), ("ss_cold", -38.2), ("ss_hot", -38.2), ("ff_cold", 12.0),
                      ("ff_hot", 12.0), ("x_ss_hot_low", 12.0)]),
    ("reference_tc_applied", [(c, -2266.0) for c in CORNERS + ["x_ss_hot_low"]]),
    ("saturation", [("tt", 660.0), ("ss_cold", 300.0), ("ss_hot", 260.0), ("ff_cold", 620.0),
                    ("ff_hot", 570.0), ("x_ss_hot_low", 20.0)]),
]
UNITS = {"function": "Mohm", "transimpedance": "Mohm", "peaking": "dB", "noise": "fA/rtHz",
         "noise_stretch": "fA/rtHz", "compression": "nA pp", "supply_active": "mA",
         "supply_powerdown": "uA", "wake": "us", "wake_after_active": "us", "rf_dc": "Mohm",
         "stress_hv_length": "devices", "reference_tc": "ppm/K", "reference_tc_applied": "ppm/K",
         "saturation": "mV"}

# --- bench figures ------------------------------------------------------------------------
#          R0 (Mohm), fn (MHz), Q, vctrl, in, out
AC = {"tt": (0.95, 28.0, 0.80, 2.300, 0.552, 1.861),
      "ss_cold": (0.98, 26.0, 0.78, 2.300, 0.616, 2.002),
      "ss_hot": (0.90, 22.0, 0.75, 2.503, 0.583, 1.972),
      "ff_cold": (0.84, 31.0, 0.80, 2.150, 0.514, 1.743),
      "ff_hot": (0.85, 28.0, 0.80, 2.389, 0.479, 1.709)}
#           model in_fa, transistors in_fa, model ip1db (nA pp)
MODEL = {"tt": (180.0, 185.0, 1100.0),
         "ss_cold": (170.0, 172.0, 850.0),
         "ss_hot": (205.0, 195.0, 800.0),
         "ff_cold": (182.0, 186.0, 1300.0),
         "ff_hot": (190.0, 212.0, 1050.0)}
HELD = {"tt": (1.092, 0.535), "ss_cold": (1.026, 0.398), "ss_hot": (1.016, 0.455),
        "ff_cold": (1.150, 0.562), "ff_hot": (0.966, 0.511)}
REFERENCE = {"tt": (257.8, 257.5, -15.9), "ss_cold": (286.5, 285.7, -38.2),
             "ss_hot": (286.5, 285.7, -38.2), "ff_cold": (229.1, 229.3, 12.0),
             "ff_hot": (229.1, 229.3, 12.0), "x_ss_hot_low": (229.0, 229.2, 12.0)}
#            psrr (nA/V), burst recovery (us), flatness (dB), noise with 200 fF (fA/rtHz)
MARGINS = {"tt": (250.0, 0.13, 0.5, 200.0), "ss_cold": (300.0, 0.13, 0.6, 185.0),
           "ss_hot": (320.0, 0.2, 1.4, 210.0), "ff_cold": (280.0, 0.13, 0.3, 195.0),
           "ff_hot": (290.0, 0.13, 0.7, 220.0)}
PARTS = ["line_fa", "input_device_fa", "load_fa", "bias_fa", "followers_fa", "other_fa"]


def two_pole(f, r0, fn, q):
    x = f / (fn * 1e6)
    return r0 * 1e6 / np.hypot(1 - x * x, x / q)


def noise_parts(f):
    mhz = f / 1e6
    return np.array([np.full_like(f, 150.0), 40 + 4 * mhz, np.full_like(f, 50.0),
                     np.full_like(f, 30.0), np.full_like(f, 20.0), np.full_like(f, 10.0)])


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def values_csv(rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},{UNITS[name]},schematic"
              for name, found in rows for where, value in found]
    return "\n".join(lines) + "\n"


def report(name, verdict, extra=None):
    data = {"note": NOTE, "name": name, "verdict": verdict, "figures": {},
            "checks": {}, "inputs": {"circuits/tia_rf.spice": DIGEST}}
    data.update(extra or {})
    return json.dumps(data, indent=1) + "\n"


def main():
    settings = os.path.join(HERE, "signoff")
    write(os.path.join(settings, "corners.toml"), CORNERS_TOML)
    write(os.path.join(settings, "tia.limits.toml"), "\n".join(LIMITS))
    write(os.path.join(settings, "tia.toml"), "\n".join(TIA))
    write(os.path.join(settings, "tia_core.toml"), "\n".join(CORE))
    write(os.path.join(settings, "tia_schematic.toml"), "\n".join(SCHEMATIC))
    write(os.path.join(settings, "pending"), PENDING)

    build = os.path.join(HERE, "runs")
    tia = os.path.join(build, "tia")
    write(os.path.join(tia, "report.json"), report("tia", "OPEN"))
    write(os.path.join(tia, "spec", "values.csv"), values_csv(TIA_VALUES))
    write(os.path.join(tia, "netlists", "tia_core.spice"),
          f"* tia_core, extracted by Magic\n* {NOTE}\n")

    frequency = 1e5 * 10 ** (np.arange(0, 37) / 10)
    for corner, (r0, fn, q, vctrl, vin, vout) in AC.items():
        folder = os.path.join(tia, "spec", "ac", corner)
        zt = two_pole(frequency, r0, fn, q)
        zt15 = float(two_pole(np.array([15e6]), r0, fn, q)[0])
        write(os.path.join(folder, "zt.dat"),
              f"# {NOTE}\n" + "".join(f" {f:.10e}  {z:.10e} \n" for f, z in zip(frequency, zt)))
        write(os.path.join(folder, "run.log"),
              f"Circuit: * {NOTE}\nNo. of Data Rows : 1\nvctrl_v = {vctrl}\nin_v = {vin}\n"
              f"out_v = {vout}\nz0                  =  {r0 * 1e6:.6e}\n"
              f"zmax                =  {r0 * 1.1e6:.6e} at=  1.2e+07\n"
              f"zt15_mohm = {zt15 / 1e6:.6g}\nbw_mhz = {fn * 0.9:.4g}\n"
              f"peaking_db = {dict(TIA_VALUES)['peaking'][CORNERS.index(corner)][1]}\n"
              f"flatness_db = {MARGINS[corner][2]}\nbw_electrode_mhz = {fn * 0.8:.4g}\n")
        psrr, burst, _, noise_electrode = MARGINS[corner]
        write(os.path.join(tia, "spec", "psrr", corner, "run.log"),
              f"{NOTE}\npsrr_na_per_v = {psrr}\nout_vdd15_db = {20 * math.log10(psrr / 1e3):.4g}\n")
        write(os.path.join(tia, "spec", "overload", corner, "post.log"),
              f"recovery_us = {burst}\nburst_end_us = 1.4\nsf_vgs_max_v = 1.3\n"
              f"fb_min_v = -0.01\n")
        write(os.path.join(tia, "spec", "noise", corner, "run.log"),
              f"{NOTE}\nin_electrode_fa = {noise_electrode}\n")

    grid = np.linspace(10e6, 20e6, 11)
    base = np.sqrt(np.sum(noise_parts(grid) ** 2, axis=0))
    for corner, (in_fa, trans_fa, ip1db) in MODEL.items():
        folder = os.path.join(tia, "spec", "model", corner)
        r0, fn, q = AC[corner][:3]
        model_frequency = 1e5 * 10 ** (np.arange(0, 29) / 8)
        zt = two_pole(model_frequency, r0 * 1.02, fn, q)
        write(os.path.join(folder, "model_zt.txt"), f"# f_hz zt_model_ohm\n# {NOTE}\n" +
              "".join(f"{f:.6e} {z:.6e}\n" for f, z in zip(model_frequency, zt)))

        scale = in_fa / math.sqrt(float(np.mean(base ** 2)))
        parts = noise_parts(grid) * scale
        total = np.sqrt(np.sum(parts ** 2, axis=0))
        header = "# f_hz total_fa " + " ".join(PARTS) + " transistors_fa\n"
        lines = [f"{f:.6e} {t:.4f} " + " ".join(f"{p:.4f}" for p in column) +
                 f" {t * trans_fa / in_fa:.4f}\n"
                 for f, t, column in zip(grid, total, parts.T)]
        write(os.path.join(folder, "model_noise.txt"), header + f"# {NOTE}\n" + "".join(lines))

        amplitude = np.array([20, 100, 200, 400, 600, 800, 1000, 1300, 1700, 2200], float)
        change = -(amplitude / ip1db) ** 2
        thd = -40 + 20 * np.log10(amplitude / 200)
        write(os.path.join(folder, "model_compression.txt"),
              f"# amplitude_pp_na gain_change_db thd_dbc\n# {NOTE}\n" +
              "".join(f"{a:g} {c:.4f} {t:.2f}\n" for a, c, t in zip(amplitude, change, thd)))

        in_int = in_fa * math.sqrt(10e6) * 1e-6
        trans_int = trans_fa * math.sqrt(10e6) * 1e-6
        dr = 20 * math.log10(ip1db / (2 * math.sqrt(2)) / in_int)
        zt15 = float(two_pole(np.array([15e6]), r0 * 1.02, fn, q)[0]) / 1e6
        write(os.path.join(folder, "command.log"),
              f"model bench at {corner}: {NOTE}\nblocks simulated\n"
              f"zt15_mohm = {zt15:.6g}\nin_fa = {in_fa:g}\nin_int_na = {in_int:.6g}\n"
              f"ip1db_na = {ip1db:g}\ndr_db = {dr:.6g}\ntrans_in_fa = {trans_fa:g}\n"
              f"trans_in_int_na = {trans_int:.6g}\n"
              f"noise_error_db = {abs(20 * math.log10(in_int / trans_int)):.6g}\n")

    for corner, (vctrl, vin) in HELD.items():
        write(os.path.join(tia, "spec", "wake", corner, "run.log"),
              f"{NOTE}\nvctrl_pd_v = {vctrl}\nin_pd_v = {vin}\n")

    core = os.path.join(build, "tia_core")
    checks = {name: {"status": "pass", "items": [{"name": "tia_core", "status": "pass",
                                                  "text": text}]}
              for name, text in (("drc", "no violation"), ("lvs", "167 devices and 13 ports match"),
                                 ("pex", "749.5 fF of wiring"))}
    write(os.path.join(core, "report.json"),
          report("tia_core", "PASS", {"figures": {"tia_core.area_um2": 5918.9658},
                                      "checks": checks}))
    write(os.path.join(core, "spec", "values.csv"), values_csv(CORE_VALUES))
    write(os.path.join(core, "netlists", "tia_core.spice"),
          f"* tia_core, extracted by Magic\n* {NOTE}\n")
    write(os.path.join(core, "drc", "front.log"),
          f"{NOTE}\nTotal area of the design is 5918.9658 um^2.\n"
          "The design dimensions are 69.96000000000001 \u00b5m * 84.605 \u00b5m.\n")

    schematic = os.path.join(build, "tia_schematic")
    write(os.path.join(schematic, "report.json"), report("tia_schematic", "PASS"))
    write(os.path.join(schematic, "spec", "values.csv"), values_csv(SCHEMATIC_VALUES))
    for corner, (cold, hot, tc) in REFERENCE.items():
        write(os.path.join(schematic, "spec", "reference", corner, "run.log"),
              f"{NOTE}\nrref_0c_kohm = {cold}\nrref_70c_kohm = {hot}\nrref_tc_ppm = {tc}\n"
              f"rhigh_tc_ppm = -2266.4\n")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------------------
# test_datasheet.py: datasheet generator on the small case tree
# ------------------------------------------------------------------------------------------
# The case tree is tests/cases/datasheet (see make_case.py there). The linearity and wake
# records are written here, into a copy of it, with known gain changes.
import contextlib
import datetime
import io
import math
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
F0 = 15e6
RUN_TIME = datetime.datetime(2026, 1, 2, 3, 4, tzinfo=datetime.timezone.utc).timestamp()
STEPS_NA = [20.0, 200.0, 800.0]
CHANGE_DB = {"tt": [0.0, -0.3, -1.5], "ss_cold": [0.0, -0.6, -2.5], "ss_hot": [0.0, -0.8, -3.0],
             "ff_cold": [0.0, 0.2, -1.0], "ff_hot": [0.0, -0.4, -2.0]}


# --- case tree ----------------------------------------------------------------------------
def write_wrdata(path, *columns):
    with open(path, "w") as f:
        for values in zip(*columns):
            f.write(" ".join(f"{v:.10e}" for v in values) + "\n")


def add_linearity(folder, changes):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "lin_amps.txt"), "w") as f:
        f.write("# index amplitude_pp_nA\n")
        for k, amplitude in enumerate(STEPS_NA):
            f.write(f"{k} {amplitude:g}\n")
    time = np.arange(0, 24 * 64) / (64 * F0)
    for k, (amplitude, change) in enumerate(zip(STEPS_NA, changes)):
        gain = 1e6 * 10 ** (change / 20)
        out = 1.9 + gain * amplitude * 1e-9 / 2 * np.sin(2 * math.pi * F0 * time)
        write_wrdata(os.path.join(folder, f"lin_{k}.dat"), time, out, time, out)


def add_wake(folder, release_us=30.0, settle_us=1.5):
    time = np.arange(29e-6, 34e-6, 1 / (40 * F0))
    pd = np.where(time < release_us * 1e-6, 1.08, 0.0)
    out = np.where(time < release_us * 1e-6, 0.1, 2.0 + 0.1 * np.sin(2 * math.pi * F0 * time))
    write_wrdata(os.path.join(folder, "wake.dat"), time, out, time, pd)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(f"settle_us = {settle_us}\nrelease_us = {release_us}\nfinal_pp_mv = 200\n")


@pytest.fixture
def case(tmp_path):
    tree = tmp_path / "case"
    shutil.copytree(CASE, tree, ignore=shutil.ignore_patterns("make_case.py", "__pycache__"))
    runs = tree / "runs"
    for corner in CORNERS:
        add_linearity(str(runs / "tia" / "spec" / "linearity" / corner), CHANGE_DB[corner])
    add_wake(str(runs / "tia" / "spec" / "wake" / "ss_cold"))
    for config in ("tia", "tia_core", "tia_schematic"):
        os.utime(runs / config / "spec" / "values.csv", (RUN_TIME, RUN_TIME))
    return tree


def arguments(tree, out):
    return ["--build", str(tree / "runs"), "--settings", str(tree / "signoff"), "--out", str(out)]


def generate(tree, out=None):
    """The generator in this process: (exit status and stderr, output folder)."""
    out = out or tree / "out"
    stderr = io.StringIO()
    with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
        returncode = datasheet.main(arguments(tree, out))
    return subprocess.CompletedProcess([], returncode, "", stderr.getvalue()), out


def cells(markdown, first, section=None):
    """The cells of the table line whose first cell is `first`, in a numbered section."""
    lines = markdown.splitlines()
    if section is not None:
        lines = lines[lines.index(next(l for l in lines if l.startswith(f"## {section}."))):]
    for line in lines:
        parts = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and parts[0] == first:
            return parts
    raise AssertionError(f"no table line for {first}")


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# --- the whole sheet ----------------------------------------------------------------------
def test_known_values_land_in_their_cells(case):
    result, out = generate(case)
    assert result.returncode == 0, result.stderr
    sheet = (out / "datasheet.md").read_text()
    assert "sign-off run of 2026-01-02 03:04" in sheet
    assert "{{" not in sheet

    # worst first in the listing, then worst last, then a two-sided row with a negative limit
    assert cells(sheet, "transimpedance")[2:5] == ["1.27 (ss_cold sample 1)", "+0.03 Mohm", "met"]
    assert cells(sheet, "function")[2:5] == ["0.77 (ff_cold)", "+0.02 Mohm", "met"]
    assert cells(sheet, "noise")[2:5] == ["250 (ff_hot)", "+50 fA/rtHz", "met"]
    assert cells(sheet, "reference_tc")[2:5] == ["-38.2 (ss_cold)", "+262 ppm/K", "met"]
    assert cells(sheet, "compression")[2:5] == ["420 (ss_hot)", "+20 nA pp", "met"]

    # missed rows keep their sign, and a stretch row says so
    assert cells(sheet, "peaking")[2:5] == ["2.3 (ff_cold)", "-0.3 dB", "missed"]
    assert cells(sheet, "noise_stretch")[3:5] == ["-50 fA/rtHz", "stretch, missed"]
    assert cells(sheet, "stress_hv_length")[2:5] == ["0 (tt)", "+0 devices", "met"]
    assert cells(sheet, "dynamic_range")[2:5] == ["-", "-", "pending"]

    assert cells(sheet, "transimpedance")[5] == (
        "extracted core, the rest schematic, tia run of 2026-01-02 03:04")
    assert cells(sheet, "saturation")[5] == "schematic, tia_schematic run of 2026-01-02 03:04"


def test_margins_table_per_corner(case):
    result, out = generate(case)
    assert result.returncode == 0, result.stderr
    sheet = (out / "datasheet.md").read_text()
    assert cells(sheet, "ss_hot", 8) == ["ss_hot", "320", "-9.9", "0.200", "1.30", "-0.01",
                                         "1.40", "17.6", "210"]
    assert cells(sheet, "tt", 8)[1:4] == ["250", "-12.0", "0.130"]


def test_sections_read_their_folders(case):
    result, out = generate(case)
    assert result.returncode == 0, result.stderr
    sheet = (out / "datasheet.md").read_text()
    assert cells(sheet, "out")[2] == "DC 1.71 V (ff_hot) to 2.00 V (ss_cold) into 2 pF"
    assert cells(sheet, "pd")[2] == "1.2 V logic, high 1.08 to 1.32 V"
    assert cells(sheet, "x_ss_hot_low")[-1] == "tia_schematic"

    # model beside transistors: ff_hot has the highest transistor noise, ss_hot the model's
    ff_hot = cells(sheet, "ff_hot", section=5)
    assert "190.0 / 212.0" in ff_hot and "1050 / 1090" in ff_hot
    assert "noise density at ff_hot" in sheet

    assert cells(sheet, "ss_cold", section=6)[1:] == ["wcs", "286.5", "285.7", "-38.2", "-2266"]
    assert "string spans 1.25:1" in sheet
    assert "record at ss_cold, the slowest corner" in sheet
    assert cells(sheet, "bounding box")[1] == "69.96 um x 84.61 um"
    assert cells(sheet, "area")[1:] == ["5,919 um2", "at most 6,000 um2"]
    assert cells(sheet, "share of the 70 um x 140 um element")[1] == "60.4 %"
    assert cells(sheet, "RF at DC (row rf_dc)")[1] == "0.85 (ff_cold) to 1.08 (ss_hot) Mohm"
    assert cells(sheet, "tia:spec:model_agreement")[1] == "row"
    assert cells(sheet, "model")[1] == "part"
    assert "1 of the run's 1 input files have changed" in sheet

    for name in datasheet.PLOTS:
        assert png_size(out / name) == (700, 450)


# --- worst corner and margin --------------------------------------------------------------
TWO_SIDED = {"name": "window", "figure": "ac.zt15_mohm", "min": 0.75, "max": 1.3}
NEGATIVE = {"name": "tc", "figure": "reference.rref_tc_ppm", "min": -300, "max": 300}
LOW = {"name": "low", "figure": "linearity.ip1db_na", "min": 400}
HIGH = {"name": "high", "figure": "noise.in_fa", "max": 300}


@pytest.mark.parametrize("row,found,expected", [
    (TWO_SIDED, [("a", 1.27), ("b", 0.79)], ("a", 1.27)),
    (TWO_SIDED, [("a", 1.25), ("b", 0.77)], ("b", 0.77)),
    (NEGATIVE, [("a", 12.0), ("b", -38.2)], ("b", -38.2)),
    (LOW, [("a", 420.0), ("b", 900.0)], ("a", 420.0)),
    (HIGH, [("a", 190.0), ("b", 250.0)], ("b", 250.0)),
])
def test_worst_in_both_orders(row, found, expected):
    assert datasheet.worst(row, found) == expected
    assert datasheet.worst(row, found[::-1]) == expected


def test_margin_signs():
    assert datasheet.margin(TWO_SIDED, 1.27) == pytest.approx(0.03)
    assert datasheet.margin(TWO_SIDED, 0.70) == pytest.approx(-0.05)
    assert datasheet.margin(LOW, 380) == pytest.approx(-20)
    assert datasheet.margin(HIGH, 250) == pytest.approx(50)
    assert datasheet.margin({"name": "none", "max": -1500}, -2266) == pytest.approx(766)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_corner_in_both_orders(order):
    model = {"tt": {"in_fa": 180, "trans_in_fa": 185}, "ss_hot": {"in_fa": 205, "trans_in_fa": 195},
             "ff_hot": {"in_fa": 190, "trans_in_fa": 212}}
    assert datasheet.noise_corner(dict(list(model.items())[::order])) == "ff_hot"
    model["ss_hot"]["in_fa"] = 220
    assert datasheet.noise_corner(dict(list(model.items())[::order])) == "ss_hot"


def test_dynamic_range_known_answer():
    # 800 nA pp is 282.8 nA rms; over 0.6 nA rms of noise that is 53.47 dB
    assert datasheet.dynamic_range(800, 0.6) == pytest.approx(53.47, abs=0.01)


def test_transistor_compression_known_answer(tmp_path):
    add_linearity(str(tmp_path), [0.0, -0.4, -2.0])
    amplitude, change = datasheet.transistor_compression(str(tmp_path))
    assert list(amplitude) == STEPS_NA
    assert change == pytest.approx([0.0, -0.4, -2.0], abs=0.01)


# --- readers ------------------------------------------------------------------------------
def test_zt_layouts(tmp_path):
    frequency = np.geomspace(1e5, 5e8, 30)
    magnitude = 1e6 / np.hypot(1, frequency / 30e6)
    plain = tmp_path / "plain.dat"
    write_wrdata(plain, frequency, magnitude)
    complex_ = tmp_path / "complex.dat"
    write_wrdata(complex_, frequency, 0.6 * magnitude, 0.8 * magnitude)
    repeated = tmp_path / "repeated.dat"
    write_wrdata(repeated, frequency, magnitude, frequency, 2 * magnitude)
    repeated_complex = tmp_path / "repeated_complex.dat"
    write_wrdata(repeated_complex, frequency, 0.8 * magnitude, 0.6 * magnitude, frequency,
                 magnitude, magnitude)
    for path in (plain, complex_, repeated, repeated_complex):
        f, z = datasheet.read_zt(str(path))
        assert z == pytest.approx(magnitude, rel=1e-9)
        assert datasheet.at_frequency(f, z, 15e6) == pytest.approx(1e6 / math.hypot(1, 0.5),
                                                                   rel=5e-3)


@pytest.mark.parametrize("text,message", [
    ("1e5 1 2 3\n1e8 1 2 3\n", "columns"),
    ("1e5 1\n1e6 x\n", "garbled"),
    ("1e5 1\n5e6 1\n", "does not cover"),
    ("2e7 1\n1e5 1\n", "positive and rising"),
])
def test_zt_garbled_fails(tmp_path, text, message):
    path = tmp_path / "zt.dat"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_zt(str(path))


def test_log_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: * x\nzmax = 1.09e+06 at= 1.2e+07\nvctrl_pd_v          =  "
                    "1.092484e+00\nvctrl_pd_v = 1.09248\nzt15_mohm = 1.07639\n")
    assert datasheet.log_figures(str(path), ["zt15_mohm"]) == {
        "vctrl_pd_v": pytest.approx(1.09248), "zt15_mohm": 1.07639}
    with pytest.raises(datasheet.DatasheetError, match="no line for dr_db"):
        datasheet.log_figures(str(path), ["dr_db"])
    path.write_text("in_fa = 180\nin_fa = 190\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.log_figures(str(path))


def test_columns_by_name_in_any_order(tmp_path):
    path = tmp_path / "model_compression.txt"
    path.write_text("# thd_dbc amplitude_pp_na gain_change_db\n-40 200 -0.1\n-34 400 -0.3\n")
    columns = datasheet.read_columns(str(path), datasheet.MODEL_COMPRESSION)
    assert list(columns["amplitude_pp_na"]) == [200, 400]
    assert list(columns["gain_change_db"]) == [-0.1, -0.3]


# --- missing and garbled inputs -----------------------------------------------------------
@pytest.mark.parametrize("relative", [
    "runs/tia/spec/model/ss_hot/model_zt.txt",
    "runs/tia/spec/model/ff_hot/model_noise.txt",
    "runs/tia/spec/model/tt/command.log",
    "runs/tia/spec/ac/ff_cold/zt.dat",
    "runs/tia/spec/linearity/ss_hot/lin_1.dat",
    "runs/tia/spec/wake/ss_cold/wake.dat",
    "runs/tia/spec/psrr/ff_hot/run.log",
    "runs/tia/spec/overload/tt/post.log",
    "runs/tia_core/spec/values.csv",
    "runs/tia_core/report.json",
    "runs/tia_core/drc/front.log",
    "runs/tia_schematic/spec/reference/x_ss_hot_low/run.log",
    "signoff/pending",
    "signoff/tia_schematic.toml",
])
def test_missing_input_fails(case, relative):
    os.remove(case / relative)
    result, out = generate(case)
    assert result.returncode != 0
    assert "datasheet: error" in result.stderr
    assert not (out / "datasheet.md").exists()


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("relative,old,new,message", [
    ("runs/tia/spec/values.csv", "wake,ss_cold,1.5", "wake,ss_cold,abc", "garbled"),
    ("runs/tia/spec/values.csv", "compression,ss_hot,420.0,nA pp,schematic\n", "",
     "no value of compression at ss_hot"),
    ("runs/tia/spec/values.csv", "noise,tt,", "unknown_row,tt,", "no configuration has"),
    ("runs/tia/spec/model/tt/model_noise.txt", " bias_fa", " bias_x", "no column bias_fa"),
    ("runs/tia/spec/model/ff_hot/model_noise.txt", " 149.0534", " 249.0534", "add in power"),
    ("runs/tia/spec/model/ss_cold/command.log", "dr_db", "dr", "no line for dr_db"),
    ("runs/tia/spec/ac/tt/zt.dat", " 1.0", " x1.0", "garbled"),
    ("runs/tia/spec/ac/tt/run.log", "zt15_mohm = 0", "zt15_mohm = 1", "15 MHz"),
    ("runs/tia_core/report.json", '"0000', '"1111', "not one sign-off run"),
    ("runs/tia_core/drc/front.log", "84.605", "80.605", "does not make"),
    ("runs/tia_schematic/report.json", '"verdict"', '"verdict" "', "garbled"),
    ("signoff/pending", "model                      case reason: a part not built", "model",
     "model has no reason"),
])
def test_garbled_input_fails(case, relative, old, new, message):
    replace(case / relative, old, new)
    result, out = generate(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (out / "datasheet.md").exists()


def test_template_and_values_must_agree():
    assert datasheet.fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(datasheet.DatasheetError, match="no value for"):
        datasheet.fill("a {{x}} {{y}}", {"x": "1"})
    with pytest.raises(datasheet.DatasheetError, match="no place for"):
        datasheet.fill("a {{x}}", {"x": "1", "y": "2"})


def test_row_without_value_must_be_pending(case):
    replace(case / "signoff" / "pending", "tia:spec:dynamic_range", "tia:spec:other_row")
    result, _ = generate(case)
    assert result.returncode != 0
    assert "row dynamic_range has no value and is not in pending" in result.stderr


def test_script_exits_non_zero_with_a_message(case):
    os.remove(case / "runs" / "tia" / "spec" / "model" / "tt" / "model_compression.txt")
    out = case / "out"
    result = subprocess.run([sys.executable, SCRIPT] + arguments(case, out),
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "model_compression.txt: missing" in result.stderr
    assert not out.exists() or not os.listdir(out)


def test_failure_leaves_the_previous_sheet(case):
    out = case / "out"
    out.mkdir()
    (out / "datasheet.md").write_text("previous\n")
    os.remove(case / "runs" / "tia" / "spec" / "wake" / "ss_cold" / "post.log")
    result, _ = generate(case, out)
    assert result.returncode != 0
    assert (out / "datasheet.md").read_text() == "previous\n"
    assert sorted(os.listdir(out)) == ["datasheet.md"]


def test_model_compression_stops_at_its_record(tmp_path):
    path = tmp_path / "model_compression.txt"
    path.write_text("# amplitude_pp_na gain_change_db thd_dbc\n200 -0.01 -45\n800 -0.2 -33\n"
                    "1600 nan -28\n2000 -3.0 -20\n")
    columns = datasheet.read_columns(str(path), ["amplitude_pp_na", "gain_change_db"],
                                     nan_ends=True)
    assert list(columns["amplitude_pp_na"]) == [200, 800]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(str(path), ["amplitude_pp_na"])


def test_model_compression_nan_first_fails(tmp_path):
    path = tmp_path / "model_compression.txt"
    path.write_text("# amplitude_pp_na gain_change_db thd_dbc\n200 nan -45\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(str(path), ["amplitude_pp_na"], nan_ends=True)

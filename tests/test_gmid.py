# ------------------------------------------------------------------------------------------
# test_gmid.py: table lookup and sweep on known data
# ------------------------------------------------------------------------------------------
import csv
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import gmid  # noqa: E402

SCRIPT = os.path.join(ROOT, "sizing", "gmid.py")


def synthetic_table(d, device="sg13_hv_nmos"):
    """gm/ID rises 10 -> 30 /V for VGS 0.1 -> 0.3 V (weak side), then falls linearly to 5 /V
    at 1.3 V; ID/W = 2 VGS, fT = 1 GHz * e^VGS, gm/gds = 100 - 50 VGS; two lengths."""
    rows = []
    for l_um, scale in ((1.0, 1.0), (2.0, 0.5)):
        for vgs in np.round(np.arange(0.1, 1.3001, 0.01), 4):
            g = 10 + 100 * (vgs - 0.1) if vgs <= 0.3 else 30 - 25 * (vgs - 0.3)
            rows.append(dict(device=device, l_um=l_um, w_um=10, vds_v=1.2, vsb_v=0,
                             vgs_v=vgs, id_a=1e-5, gm_s=1e-5 * g, gds_s=1e-7, cgg_f=1e-14,
                             gm_id=g, gm_gds=(100 - 50 * vgs) * scale,
                             ft_hz=1e9 * math.exp(vgs) * scale, id_w_ua_um=2 * vgs * scale,
                             cgg_w_ff_um=1 + vgs))
    gmid.write_csv(os.path.join(d, f"{device}.csv"), rows)


def test_lookup_known_point(tmp_path):
    synthetic_table(tmp_path)
    # gm/ID = 17.5 on the strong side: VGS = 0.3 + 12.5/25 = 0.8 V (not 0.175 V on the weak)
    p = gmid.lookup("sg13_hv_nmos", 1.0, 17.5, str(tmp_path))
    assert p["vgs_v"] == pytest.approx(0.8, abs=1e-4)
    assert p["id_w_ua_um"] == pytest.approx(1.6, rel=1e-3)
    assert p["ft_hz"] == pytest.approx(1e9 * math.exp(0.8), rel=1e-3)
    assert p["gm_gds"] == pytest.approx(60, rel=2e-3)
    assert p["cgg_w_ff_um"] == pytest.approx(1.8, rel=1e-3)
    q = gmid.lookup("sg13_hv_nmos", 2.0, 17.5, str(tmp_path))
    assert q["id_w_ua_um"] == pytest.approx(0.8, rel=1e-3)        # the other L's rows


def test_lookup_cli(tmp_path):
    synthetic_table(tmp_path)
    p = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path), "--lookup",
                        "sg13_hv_nmos", "--l", "1", "--gmid", "10"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    vals = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(vals["vgs_v"]) == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("l_um,g,msg", [
    (0.7, 10, "L = 0.7 um is not tabulated"),
    (1.0, 31, "out of the table"),
    (1.0, 4, "out of the table"),
])
def test_lookup_refuses(tmp_path, l_um, g, msg):
    synthetic_table(tmp_path)
    with pytest.raises(gmid.GmidError, match=msg):
        gmid.lookup("sg13_hv_nmos", l_um, g, str(tmp_path))


def test_lookup_missing_table(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.lookup("sg13_lv_nmos", 0.13, 10, str(tmp_path))


def fake_kit(d):
    """A PDK_ROOT tree with the files the script checks for (empty)."""
    base = os.path.join(d, "pdk", "ihp-sg13g2", "libs.tech", "ngspice")
    os.makedirs(os.path.join(base, "models"))
    os.makedirs(os.path.join(base, "osdi"))
    for n in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        open(os.path.join(base, "models", n), "w").close()
    for n in gmid.OSDI:
        open(os.path.join(base, "osdi", n), "w").close()
    return os.path.join(d, "pdk")


@pytest.mark.parametrize("sim,msg", [
    ("/bin/false", "ngspice failed"),
    ("/bin/true", "ngspice wrote no data file"),
    ("/nonexistent/ngspice", "ngspice not found"),
])
def test_build_fails_without_ngspice_data(tmp_path, sim, msg):
    pdk = fake_kit(str(tmp_path))
    p = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path / "t"), "--pdk-root",
                        pdk, "--ngspice", sim, "--device", "sg13_lv_nmos"],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert msg in p.stderr and p.stderr.startswith("gmid: error:")
    assert not os.path.exists(tmp_path / "t" / "sg13_lv_nmos.csv")


def test_build_fails_without_kit(tmp_path):
    p = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path / "t"), "--pdk-root",
                        str(tmp_path / "none")], capture_output=True, text=True)
    assert p.returncode != 0 and "kit model library not found" in p.stderr


KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2")


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isdir(KIT),
                    reason="needs ngspice and the IHP SG13G2 kit under PDK_ROOT")
def test_real_sweep_lv_nmos(tmp_path):
    text = gmid.build(str(tmp_path), os.environ["PDK_ROOT"], jobs=1,
                      devices=["sg13_lv_nmos"])
    assert "sg13_lv_nmos" in text
    with open(tmp_path / "sg13_lv_nmos.csv") as f:
        rows = list(csv.DictReader(f))
    assert {float(r["l_um"]) for r in rows} == {0.13, 0.2, 0.5, 1.0}
    peak = max(float(r["gm_id"]) for r in rows)
    assert 20 < peak < 40                      # about 1/(n UT) in weak inversion
    p = gmid.lookup("sg13_lv_nmos", 0.13, 10, str(tmp_path))
    assert 5e9 < p["ft_hz"] < 1e11             # tens of GHz for a 130 nm device at gm/ID 10
    q = gmid.lookup("sg13_lv_nmos", 1.0, 10, str(tmp_path))
    assert q["ft_hz"] < p["ft_hz"] / 5 and q["gm_gds"] > p["gm_gds"]


# --- table order and bad tables -----------------------------------------------------------
def test_lookup_does_not_depend_on_row_order(tmp_path):
    # the peak and the strong branch are found from VGS, whatever order the rows are in
    synthetic_table(tmp_path)
    path = tmp_path / "sg13_hv_nmos.csv"
    lines = path.read_text().splitlines()
    for body in (lines[1:][::-1], lines[1::2] + lines[2::2]):
        path.write_text("\n".join([lines[0]] + body) + "\n")
        p = gmid.lookup("sg13_hv_nmos", 1.0, 17.5, str(tmp_path))
        assert p["vgs_v"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("case,msg", [
    ("header_only", "empty table"),
    ("empty", "unexpected header"),
    ("garbled", "line 3: garbled row"),
    ("short_row", "line 4: garbled row"),
    ("header", "unexpected header"),
])
def test_bad_tables(tmp_path, case, msg):
    synthetic_table(tmp_path)
    path = tmp_path / "sg13_hv_nmos.csv"
    lines = path.read_text().splitlines()
    if case == "header_only":
        lines = lines[:1]
    elif case == "empty":
        lines = []
    elif case == "garbled":
        lines[2] = lines[2].replace(",0.11,", ",0.1l,")
    elif case == "short_row":
        lines[3] = ",".join(lines[3].split(",")[:5])
    elif case == "header":
        lines[0] = lines[0].replace("gm_id", "gmid")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError, match=msg):
        gmid.lookup("sg13_hv_nmos", 1.0, 17.5, str(tmp_path))


# --- ngspice data -------------------------------------------------------------------------
@pytest.mark.parametrize("text,msg", [
    ("", "printed no data"),
    ("\n\n", "printed no data"),
    (" 0 1 0 2\n 1 x 1 2\n", "line 2: not numeric"),
    (" 0 1 0 2\n 1 1 1\n", "line 2: 3 columns, expected 4"),
    (" 0 1 0 2\n 1 inf 1 2\n", "non-finite"),
])
def test_read_columns_refuses(tmp_path, text, msg):
    p = tmp_path / "x.dat"
    p.write_text(text)
    with pytest.raises(gmid.GmidError, match=msg):
        gmid.read_columns(str(p), 2)


def test_pmos_deck_sweeps_negative():
    deck = gmid.deck_text("sg13_hv_pmos", 1.0, "/models")
    assert "Vd d 0 -1.2\n" in deck
    assert "dc Vg 0 -3.3 -0.01\n" in deck
    assert "alter Vg dc = -1.8000\n" in deck
    deck = gmid.deck_text("sg13_lv_nmos", 0.13, "/models")
    assert "Vd d 0 0.6\n" in deck and "dc Vg 0 1.2 0.01\n" in deck


# A stand-in for ngspice: writes the two data files of the deck it is given, with a square-law
# device (gm = 2 I / V_ov, gds = I / 100 V) and overlaps of 1 fF each, so every column has a
# known value.
FAKE_NGSPICE = r'''#!{python}
import math, re, sys
deck = open(sys.argv[2]).read()
tag = sys.argv[2][:-3]
pol = -1 if "pmos" in tag else 1
vmax = float(re.search(r"^dc Vg 0 (\S+)", deck, re.M).group(1))
vchk = float(re.search(r"alter Vg dc = (\S+)", deck).group(1))
ac_scale = {ac_scale}
def point(v):
    vov = max(abs(v) - 0.4, 0.0)
    ids = 1e-4 * vov ** 2
    gm = 2e-4 * vov
    return [gm * pol, 0.01 * ids, ids * pol, 10e-15, 1e-15, 1e-15]
n = int(round(abs(vmax) / 0.01)) + 1
with open(tag + ".dat", "w") as f:
    for k in range(n):
        v = pol * 0.01 * k
        f.write(" ".join(f"{{v:.10e}} {{y:.10e}}" for y in point(v)) + "\n")
with open(tag + "_chk.dat", "w") as f:
    f.write(f"{{0:.10e}} {{vchk:.10e}} {{0:.10e}} {{12e-15 * ac_scale:.10e}}\n")
'''


def fake_ngspice(d, ac_scale=1.0):
    path = os.path.join(d, "ngspice")
    with open(path, "w") as f:
        f.write(FAKE_NGSPICE.format(python=sys.executable, ac_scale=ac_scale))
    os.chmod(path, 0o755)
    return path


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_hv_pmos"])
def test_run_one_known_answer(tmp_path, device):
    sim = fake_ngspice(str(tmp_path))
    rows = gmid.run_one(device, 1.0, str(tmp_path), "/models", sim)
    d = gmid.DEVICES[device]
    assert len(rows) == round((d["vgs_max"] - 0.4) / gmid.VGS_STEP)       # V_GS > 0.4 V only
    r = min(rows, key=lambda r: abs(r["vgs_v"] - 0.9))
    assert r["vgs_v"] == pytest.approx(0.9)                                # magnitude
    assert r["id_a"] == pytest.approx(1e-4 * 0.25) and r["gm_id"] == pytest.approx(4.0)
    assert r["cgg_f"] == pytest.approx(12e-15)                             # 10 + 1 + 1 fF
    assert r["ft_hz"] == pytest.approx(2e-4 * 0.5 / (2 * math.pi * 12e-15))
    assert r["gm_gds"] == pytest.approx(2e-4 * 0.5 / 2.5e-7)
    assert r["id_w_ua_um"] == pytest.approx(25 / d["w_um"])
    assert r["cgg_w_ff_um"] == pytest.approx(12 / d["w_um"])


@pytest.mark.parametrize("ac_scale,ok", [(1.019, True), (1.03, False), (10 / 12, False)])
def test_run_one_cgg_check(tmp_path, ac_scale, ok):
    # the AC Cgg must agree with cgg + cgsol + cgdol within 2 %; 10/12 is cgg alone
    sim = fake_ngspice(str(tmp_path), ac_scale)
    if ok:
        gmid.run_one("sg13_lv_nmos", 1.0, str(tmp_path), "/models", sim)
    else:
        with pytest.raises(gmid.GmidError, match="disagree"):
            gmid.run_one("sg13_lv_nmos", 1.0, str(tmp_path), "/models", sim)

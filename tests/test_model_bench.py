# ------------------------------------------------------------------------------------------
# test_model_bench.py: model bench fits and readers on synthetic records
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
F_SIGNAL = 15e6


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# --- triode fit ---------------------------------------------------------------------------
R = 1e6
V_OV = 0.8
K_LAW = 1 / (R * V_OV)          # A/V^2
N_LAW = 1.3
IN_V = 0.6


def triode_sweeps(levels=(-0.02, 0.0, 0.02), step=0.01, cubic=2e-7):
    """Three fb sweeps of +-0.2 V about in, one per control level, as line.sp writes them."""
    v = np.round(np.arange(-0.2, 0.2 + step / 2, step), 9)
    vfb, current = [], []
    for delta in levels:
        vfb.append(IN_V + v)
        current.append(K_LAW * ((V_OV + delta) * v - N_LAW / 2 * v ** 2) + cubic * v ** 3)
    return np.concatenate(vfb), np.concatenate(current)


def test_fit_triode_recovers_law():
    vfb, current = triode_sweeps()
    law = bench.fit_triode(vfb, current, IN_V, 1.1)
    assert law["rf"] == pytest.approx(R, rel=1e-6)
    assert law["k"] == pytest.approx(K_LAW, rel=1e-6)
    assert law["v_ov"] == pytest.approx(V_OV, rel=1e-6)
    assert law["n"] == pytest.approx(N_LAW, rel=1e-6)


def test_fit_triode_uses_the_middle_level():
    # R from the middle sweep alone
    vfb, current = triode_sweeps(levels=(-0.02, 0.2, 0.02))
    law = bench.fit_triode(vfb, current, IN_V, 1.1)
    assert law["rf"] == pytest.approx(1 / (K_LAW * (V_OV + 0.2)), rel=1e-6)


def test_fit_triode_point_count_not_three_sweeps():
    vfb, current = triode_sweeps()
    with pytest.raises(bench.BenchError, match="not 3 sweeps"):
        bench.fit_triode(vfb[:-1], current[:-1], IN_V, 1.1)


@pytest.mark.parametrize("levels", [(0.02, 0.0, -0.02), (0.0, 0.0, 0.0)])
def test_fit_triode_k_not_increasing(levels):
    vfb, current = triode_sweeps(levels=levels)
    with pytest.raises(bench.BenchError, match="k"):
        bench.fit_triode(vfb, current, IN_V, 1.1)


def test_fit_triode_negative_slope():
    vfb, current = triode_sweeps()
    with pytest.raises(bench.BenchError, match="slope"):
        bench.fit_triode(vfb, -current, IN_V, 1.1)


def test_fit_triode_too_coarse():
    vfb, current = triode_sweeps(step=0.05)
    with pytest.raises(bench.BenchError, match="too few points"):
        bench.fit_triode(vfb, current, IN_V, 1.1)


# --- pole fit and least squares -----------------------------------------------------------
FREQ = np.logspace(5, math.log10(2e8), 67)


def two_poles_one_zero(f, g0=-60.0, p1=1.5e6, p2=120e6, z=40e6):
    return g0 * (1 + 1j * f / z) / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_fit_poles_two_poles_one_zero():
    (g0, p1, p2, z), misfit = bench.fit_poles(FREQ, two_poles_one_zero(FREQ), 2, zeros=1)
    assert g0 == pytest.approx(60.0, rel=1e-5)
    assert p1 == pytest.approx(1.5e6, rel=1e-5)
    assert p2 == pytest.approx(120e6, rel=1e-4)
    assert z == pytest.approx(40e6, rel=1e-4)
    assert misfit < 1e-6


def test_fit_poles_keeps_sign():
    gain = 0.9 / (1 + 1j * FREQ / 300e6)
    (b0, pole), misfit = bench.fit_poles(FREQ, gain, 1)
    assert b0 == pytest.approx(0.9, rel=1e-6) and pole == pytest.approx(300e6, rel=1e-5)
    assert misfit < 1e-6

    # the inverting amplifier fits as well, with its sign kept outside g0
    (g0, *_), misfit = bench.fit_poles(FREQ, -gain, 1)
    assert g0 == pytest.approx(0.9, rel=1e-6) and misfit < 1e-6


def test_fit_linear():
    x = np.linspace(0, 1, 11)
    y = 2.0 + 3.0 * x + 0.01 * np.cos(7 * x)
    p, cost = bench.fit(lambda p: p[0] + p[1] * x - y, [0.0, 0.0])
    best, residual, *_ = np.linalg.lstsq(np.stack([np.ones_like(x), x], axis=1), y, rcond=None)
    assert p == pytest.approx(best, rel=1e-6)
    assert cost == pytest.approx(float(residual[0]), rel=1e-4)


def test_fit_rosenbrock():
    p, cost = bench.fit(lambda p: np.array([10 * (p[1] - p[0] ** 2), 1 - p[0]]), [-1.2, 1.0])
    assert p == pytest.approx([1.0, 1.0], abs=1e-5)
    assert cost < 1e-10


def test_fit_steps_back_from_overflow():
    # From p = 2 the first step lands below 0.1, where the residual overflows.
    refused = []

    def residual(p):
        if p[0] < 0.1:
            refused.append(p[0])
            raise OverflowError("math range error")
        return np.array([math.atan(p[0] - 0.3)])

    p, cost = bench.fit(residual, [2.0])
    assert refused
    assert p[0] == pytest.approx(0.3, abs=1e-6) and cost < 1e-12


def test_fit_refuses_a_bad_start():
    with pytest.raises(bench.BenchError, match="no residual at the start"):
        bench.fit(lambda p: np.array([math.exp(p[0])]), [1000.0])
    with pytest.raises(bench.BenchError, match="least-squares fit"):
        bench.fit(lambda p: np.array([math.nan, p[0]]), [1.0])


# --- tone ---------------------------------------------------------------------------------
def record(periods=8, points=1000, start=None):
    t = np.arange(periods * points + 1) / (points * F_SIGNAL)
    w = 2 * math.pi * F_SIGNAL
    y = 0.3 + 0.2 * np.cos(w * t + 0.7) + 0.05 * np.cos(2 * w * t - 1.1)
    if start is not None:
        y = np.where(t < start / F_SIGNAL, 1.0 * np.cos(w * t), y)
    return t, y


def test_tone_amplitude_phase_and_harmonics():
    t, y = record()
    assert bench.tone(t, y, F_SIGNAL, 6) == pytest.approx(0.2 * np.exp(0.7j), rel=1e-4)
    assert bench.tone(t, y, F_SIGNAL, 6, harmonic=2) == \
        pytest.approx(0.05 * np.exp(-1.1j), rel=1e-3)
    assert abs(bench.tone(t, y, F_SIGNAL, 6, harmonic=3)) < 1e-5


def test_tone_sine_is_minus_j():
    t = np.arange(6001) / (1000 * F_SIGNAL)
    y = 0.1 * np.sin(2 * math.pi * F_SIGNAL * t)
    assert bench.tone(t, y, F_SIGNAL, 6) == pytest.approx(-0.1j, abs=1e-6)


def test_tone_uses_the_last_periods():
    t, y = record(start=2.0)
    assert bench.tone(t, y, F_SIGNAL, 6) == pytest.approx(0.2 * np.exp(0.7j), rel=1e-4)


def test_tone_record_too_short():
    t, y = record(periods=4)
    with pytest.raises(bench.BenchError, match="shorter than 6 periods"):
        bench.tone(t, y, F_SIGNAL, 6)


# --- raw files ----------------------------------------------------------------------------
RAW = os.path.join(CASES, "line_small.raw")


def test_gate_run(tmp_path):
    text = open(RAW).read().replace("\tv(fb)\t", "\tv(xcore.xrf.gi)\t", 1)
    freq, current, gate = bench.gate_run(write(tmp_path, "line_fb.raw", text))
    assert np.allclose(freq, [1e5, 1e6, 1e7]) and not np.iscomplexobj(freq)
    assert current[2] == pytest.approx(-9e-7 - 2e-7j, rel=1e-15)
    assert gate[2] == pytest.approx(0.5 - 0.25j, rel=1e-15)


def test_gate_run_without_gate_node():
    with pytest.raises(bench.BenchError, match="gate node"):
        bench.gate_run(RAW)


def test_gate_run_real_record(tmp_path):
    text = open(RAW).read().replace("\tv(fb)\t", "\tv(xcore.xrf.gi)\t", 1)
    text = text.replace("Flags: complex", "Flags: real", 1)
    text = "\n".join(line.split(",")[0] for line in text.splitlines()) + "\n"
    with pytest.raises(bench.BenchError, match="real data"):
        bench.gate_run(write(tmp_path, "line_fb.raw", text))


def test_gate_run_missing(tmp_path):
    with pytest.raises(bench.common.MeasureError, match="missing input file"):
        bench.gate_run(str(tmp_path / "line_fb.raw"))


# --- column files -------------------------------------------------------------------------
def test_read_columns(tmp_path):
    path = write(tmp_path, "a.dat", "# f v\n1e5 1.0\n\n2e5 -2.5e-3\n3e5 4\n")
    a = bench.read_columns(path)
    assert a.shape == (3, 2) and a[1, 1] == -2.5e-3


@pytest.mark.parametrize("text,match", [("1 2\n3 4 5\n", "ragged"),
                                        ("1 2\n3 x\n", "line 2: garbled"),
                                        ("1 2\n", "1 rows"),
                                        ("", "0 rows")])
def test_read_columns_refuses(tmp_path, text, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.read_columns(write(tmp_path, "a.dat", text))


def test_read_columns_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_columns(str(tmp_path / "none.dat"))


def test_complex_columns(tmp_path):
    # wrdata of two complex vectors (f re im f re im)
    path = write(tmp_path, "ac.dat", "1e5 1 -2 1e5 3 4\n1e6 0.5 0.25 1e6 -1 0\n")
    f, (first, second) = bench.complex_columns(path, 2)
    assert np.allclose(f, [1e5, 1e6])
    assert np.allclose(first, [1 - 2j, 0.5 + 0.25j])
    assert np.allclose(second, [3 + 4j, -1])


def test_complex_columns_wrong_count(tmp_path):
    path = write(tmp_path, "ac.dat", "1e5 1 -2 1e5 3 4\n1e6 0.5 0.25 1e6 -1 0\n")
    with pytest.raises(bench.BenchError, match="6 columns, expected 3"):
        bench.complex_columns(path, 1)
    with pytest.raises(bench.BenchError, match="6 columns, expected 9"):
        bench.complex_columns(path, 3)


# --- logs ---------------------------------------------------------------------------------
LOG = """\
Circuit: model op
in_v = 0.6012
  fb_v   =   6.5e-01
Note: gain = high
vctrl_v = abc
pair = 1 2
out_v = nan
compression_limit: ceiling
"""


def test_figures_and_need():
    values = bench.figures(LOG, "op")
    assert values["in_v"] == 0.6012 and values["fb_v"] == 0.65
    assert "vctrl_v" not in values and "pair" not in values and "gain" not in values
    assert bench.need(values, ["fb_v", "in_v"], "op") == [0.65, 0.6012]


@pytest.mark.parametrize("names,missing", [(["in_v", "xo_v"], "xo_v"),
                                           (["vctrl_v"], "vctrl_v"),
                                           (["out_v"], "out_v")])
def test_need_missing(names, missing):
    with pytest.raises(bench.BenchError, match=f"op: missing {missing}"):
        bench.need(bench.figures(LOG, "op"), names, "op")


# --- noise groups -------------------------------------------------------------------------
EXTRACTED = os.path.join(CASES, "core_extracted.spice")
SCHEMATIC = os.path.join(CASES, "core_schematic.spice")

# output noise per device in 10 nV/rtHz, group powers 16, 2, 5, 1, 4 and 2 of 30
EXTRACTED_NOISE = [("n.xcore.x49.nsg13_lv_nmos", 4), ("n.xcore.x0.nsg13_hv_nmos", 1),
                   ("n.xcore.x27.nr1", 1), ("n.xcore.x36.nsg13_hv_nmos", 2),
                   ("n.xcore.x60.nsg13_hv_nmos", 1), ("n.xcore.x11.nsg13_hv_nmos", 1),
                   ("n.xbias.xmn1.nsg13_hv_nmos", 2), ("n.xsf.xms.nsg13_hv_nmos", 1),
                   ("n.xbuf.xmb2.nsg13_hv_pmos", 1)]
SCHEMATIC_NOISE = [("n.xcore.xcs.xm1.nsg13_lv_nmos", 4), ("n.xcore.xrf.xmr1.nsg13_hv_nmos", 1),
                   ("n.xcore.xrf.xrg1.nr1", 1), ("n.xcore.xcs.xmc.nsg13_hv_nmos", 2),
                   ("n.xcore.xcs.xmh.nsg13_hv_nmos", 1), ("n.xcore.xrep.xpi.nsg13_hv_pmos", 1),
                   ("n.xbias.xmn1.nsg13_hv_nmos", 2), ("n.xsf.xms.nsg13_hv_nmos", 1),
                   ("n.xbuf.xmb2.nsg13_hv_pmos", 1)]
SHARES = {"input_device": 16 / 30, "line": 2 / 30, "load": 5 / 30, "other": 1 / 30,
          "bias": 4 / 30, "followers": 2 / 30}


def parts_file(tmp_path, devices):
    lines = ["frequency = 1.5e7", "inoise_spectrum = 1e-13", "onoise_spectrum = 1e-7"]
    for name, value in devices:
        lines += [f"onoise_{name} = {value * 1e-8:.6e}",
                  f"onoise_{name}_idid = {value * 1e-8:.6e}",
                  f"onoise_{name}_flicker = 0"]
    return write(tmp_path, "open_parts.txt", "\n".join(lines) + "\n")


@pytest.mark.parametrize("device,group", [
    ("xcore.x49.nsg13_lv_nmos", "input_device"), ("xcore.x0.nsg13_hv_nmos", "line"),
    ("xcore.x4.ncap", "line"), ("xcore.x27.nr1", "line"),
    ("xcore.x36.nsg13_hv_nmos", "load"), ("xcore.x60.nsg13_hv_nmos", "load"),
    ("xcore.x11.nsg13_hv_nmos", "other"), ("xbias.xmn1.nsg13_hv_nmos", "bias"),
    ("xsf.xms.nsg13_hv_nmos", "followers"), ("xbuf.xmb2.nsg13_hv_pmos", "followers"),
    ("vin", "other"),
])
def test_group_of_extracted(device, group):
    assert bench.group_of(device, bench.instance_nets(EXTRACTED)) == group


@pytest.mark.parametrize("device,group", [
    ("xcore.xcs.xm1.nsg13_lv_nmos", "input_device"), ("xcore.xcs.xmc.nsg13_hv_nmos", "load"),
    ("xcore.xrf.xmr1.nsg13_hv_nmos", "line"), ("xcore.xrf.xrg5.nr1", "line"),
    ("xcore.xrep.xpi.nsg13_hv_pmos", "other"), ("xbias.xmn1.nsg13_hv_nmos", "bias"),
    ("xsf.xmk.nsg13_hv_nmos", "followers"),
])
def test_group_of_schematic(device, group):
    assert bench.group_of(device, bench.instance_nets(SCHEMATIC)) == group


def test_instance_nets_only_tia_core():
    nets = bench.instance_nets(EXTRACTED)
    assert nets["x49"] == ["vss", "in", "xcs_d1", "vss", "sg13_lv_nmos"]
    assert set(nets) == {"x0", "x4", "x27", "x36", "x49", "x60", "x11"}


@pytest.mark.parametrize("devices,netlist", [(EXTRACTED_NOISE, EXTRACTED),
                                             (SCHEMATIC_NOISE, SCHEMATIC)])
def test_noise_groups_shares(tmp_path, devices, netlist):
    shares = bench.noise_groups(parts_file(tmp_path, devices), netlist)
    assert set(shares) == set(SHARES)
    for group, share in SHARES.items():
        assert shares[group] == pytest.approx(share, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-12)


def test_noise_groups_refuse(tmp_path):
    silent = [(name, 0) for name, _ in EXTRACTED_NOISE]
    with pytest.raises(bench.BenchError, match="zero noise"):
        bench.noise_groups(parts_file(tmp_path, silent), EXTRACTED)
    path = write(tmp_path, "totals.txt", "inoise_spectrum = 1e-13\nonoise_spectrum = 1e-7\n")
    with pytest.raises(bench.BenchError, match="no device totals"):
        bench.noise_groups(path, EXTRACTED)
    with pytest.raises(bench.noise_top.MeasureError):
        bench.noise_groups(str(tmp_path / "none.txt"), EXTRACTED)


# --- values and files ---------------------------------------------------------------------
@pytest.mark.parametrize("text,value", [("150f", 150e-15), ("1.5p", 1.5e-12), ("10meg", 10e6),
                                        ("10m", 10e-3), ("2u", 2e-6), ("3.3", 3.3),
                                        ("1e-12", 1e-12), ("4.7K", 4.7e3), ("350fF", 350e-15)])
def test_spice_value(text, value):
    assert bench.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["garbage", "", "p150", "f"])
def test_spice_value_garbage(text):
    with pytest.raises(bench.BenchError):
        bench.spice_value(text)


@pytest.mark.parametrize("text", [".", "e5", "1.2.3p"])
def test_spice_value_garbled_number(text):
    with pytest.raises(bench.BenchError):
        bench.spice_value(text)


def test_element_capacitance():
    # Cel 150f and Cpad 350f of the noise bench
    assert bench.element_capacitance() == pytest.approx(500e-15, rel=1e-12)


def test_element_capacitance_incomplete(tmp_path):
    deck = write(tmp_path, "deck.sp", "title\nCel in el 150f\nCx in 0 1p\n.end\n")
    with pytest.raises(bench.BenchError, match="expected Cel and Cpad"):
        bench.element_capacitance(deck)


def test_channel_subckt():
    text = bench.channel_subckt(os.path.join(CASES, "channel_small.spice"))
    lines = text.splitlines()
    assert lines[0] == ".SUBCKT tia_channel in out iref pd vdd vss"
    assert lines[-1] == ".ends tia_channel" and len(lines) == 4
    assert ".include" not in text and "tia_other" not in text


@pytest.mark.parametrize("cut", [
    ".SUBCKT tia_channel",
    ".ends tia_channel",
])
def test_channel_subckt_incomplete(tmp_path, cut):
    text = open(os.path.join(CASES, "channel_small.spice")).read()
    kept = "\n".join(l for l in text.splitlines() if not l.startswith(cut)) + "\n"
    with pytest.raises(bench.BenchError, match="no complete .subckt tia_channel"):
        bench.channel_subckt(write(tmp_path, "channel.spice", kept))


# --- command ------------------------------------------------------------------------------
@pytest.fixture
def no_simulator(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(bench, "run", refuse)
    monkeypatch.setattr(bench.subprocess, "run", refuse)
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_main_without_folder(no_simulator, capsys):
    assert bench.main([]) == 1
    assert capsys.readouterr().err.startswith("model: no run folder")


def test_main_folder_does_not_exist(no_simulator, tmp_path, capsys):
    no_simulator.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    no_simulator.setenv("SIGNOFF_TEMP", "27")
    assert bench.main([]) == 1
    assert capsys.readouterr().err.startswith("model: no run folder")


def test_main_without_temperature(no_simulator, tmp_path, capsys):
    no_simulator.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    assert capsys.readouterr().err.startswith("model: no $SIGNOFF_TEMP")


def test_main_without_header(no_simulator, tmp_path, capsys):
    no_simulator.setenv("SIGNOFF_DIR", str(tmp_path))
    no_simulator.setenv("SIGNOFF_TEMP", "27")
    assert bench.main([]) == 1
    assert "$SIGNOFF_HEADER and $SIGNOFF_NETLIST are needed" in capsys.readouterr().err


def test_main_records_missing_raw(no_simulator, tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "op.log").write_text("in_v = 0.6\nfb_v = 0.6\nxo_v = 1.2\nvctrl_v = 1.4\n"
                                   "out_v = 1.5\n")
    (folder / "channel_noise.log").write_text("in_fa = 200\n")
    (folder / "channel_ac.log").write_text("zt15_mohm = 1.0\n")
    vfb, current = triode_sweeps()
    np.savetxt(folder / "line_dc.dat", np.stack([vfb, current], axis=1))
    no_simulator.setenv("SIGNOFF_TEMP", "27")
    no_simulator.setenv("SIGNOFF_NETLIST", EXTRACTED)
    assert bench.main(["--folder", str(folder), "--records"]) == 1
    assert "line_fb.raw: missing" in capsys.readouterr().err


# --- swing records ------------------------------------------------------------------------
def test_read_swing_reads_the_last_four_periods(tmp_path):
    # 8 periods a step as swing.sp runs them, the first 4 a start-up at twice the gain
    t = np.arange(8 * 400 + 1) / (400 * F_SIGNAL)
    w = 2 * math.pi * F_SIGNAL
    gains = [-200.0, -190.0, -170.0, -150.0]
    lines = ["# index amplitude_mv offset_mv fb_shift_mv"]
    for k, gain in enumerate(gains):
        amplitude = 1e-3 * (k + 1)
        vin = 0.55 + amplitude * np.sin(w * t)
        scale = np.where(t < 4 / F_SIGNAL, 2 * gain, gain)
        vfb = 0.55 + scale * amplitude * np.sin(w * t)
        vout = 1.8 + 0.99 * (vfb - 0.55)
        columns = np.column_stack([t, vin, t, vfb, t, vout])
        np.savetxt(tmp_path / f"swing_{k}.dat", columns)
        lines.append(f"{k} {amplitude * 1e3:g} 0 0")
    (tmp_path / "swing_amps.txt").write_text("\n".join(lines) + "\n")
    swing, swing_out, _, a_small = bench.read_swing(str(tmp_path))
    assert a_small == pytest.approx(gains[0], rel=1e-3)
    assert [ratio for _, ratio in swing] == pytest.approx([g / gains[0] for g in gains], rel=1e-3)
    assert [ratio for _, ratio in swing_out] == pytest.approx([1.0] * 4, rel=1e-3)

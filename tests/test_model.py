# ------------------------------------------------------------------------------------------
# test_model.py: noise and error model on hand-worked cases
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import tia_model as tm  # noqa: E402

K_BOLTZMANN = 1.380649e-23
HUGE = 1e30

# textbook shunt-feedback TIA, a 1 Mohm resistor around a one-pole amplifier (44, 28 MHz)
R = 1e6
C_IN = 0.5e-12
A0 = 44.0
F0 = 28e6
GM = 1e-3


def resistor_line(**changes):
    values = dict(rf=R, c_gate=0.0, c_bulk=0.0, alpha=0.0, c_divider=1e-12, r_gate=1e6,
                  v_ov=0.8, n=1.2)
    values.update(changes)
    return tm.Line(**values)


def one_pole_amplifier(**changes):
    values = dict(gm=GM, a0=A0, f0=F0, f2=HUGE, c_in=C_IN, fz=HUGE, b0=1.0, fb=HUGE,
                  swing=[(1e-3, 1.0), (10.0, 1.0)], swing_out=[(1e-3, 1.0), (10.0, 1.0)],
                  swing_hd=[(1e-3, 0.0, 0.0), (10.0, 0.0, 0.0)])
    values.update(changes)
    return tm.Amplifier(**values)


def two_pole(f, a0=A0):
    """Zt(s) = -R' wN^2 / (s^2 + s wN/Q + wN^2), R' = R A0 / (1 + A0)."""
    w0 = 2 * math.pi * F0
    tau = R * C_IN
    wn = math.sqrt((1 + a0) * w0 / tau)
    q = wn / (w0 + 1 / tau)
    s = 2j * math.pi * f
    return -R * a0 / (1 + a0) * wn ** 2 / (s ** 2 + s * wn / q + wn ** 2), wn, q


def hand_loop_gain(f):
    """A Y12 / Y_in of the textbook case, positive at DC."""
    a = -A0 / (1 + 1j * f / F0)
    return a * (-1 / R) / (1 / R + 2j * math.pi * f * C_IN)


# --- transimpedance -----------------------------------------------------------------------
def test_textbook_dc_and_poles():
    z0, wn, q = two_pole(0.0)
    assert z0.real == pytest.approx(-977777.78, rel=1e-7)
    assert wn / (2 * math.pi) == pytest.approx(20.0267e6, rel=1e-5)
    assert q == pytest.approx(0.70720, rel=1e-4)
    model = tm.zt(1.0, resistor_line(), one_pole_amplifier())
    assert model.real == pytest.approx(z0.real, rel=1e-9)


@pytest.mark.parametrize("f", [1e6, 10e6, 15e6, 20e6, 40e6])
def test_textbook_transimpedance(f):
    expected, _, _ = two_pole(f)
    got = tm.zt(f, resistor_line(), one_pole_amplifier())
    assert got == pytest.approx(expected, rel=1e-9)
    assert tm.zt_curve([f], resistor_line(), one_pole_amplifier())[0] == \
        pytest.approx(abs(expected), rel=1e-9)


def test_textbook_bandwidth():
    # -3 dB at x = (w/wN)^2, the root of x^2 - (2 - 1/Q^2) x - 1 = 0
    _, wn, q = two_pole(0.0)
    b = 2 - 1 / q ** 2
    f_hand = wn / (2 * math.pi) * math.sqrt((b + math.sqrt(b * b + 4)) / 2)
    assert f_hand == pytest.approx(20.0e6, rel=5e-3)

    line, amp = resistor_line(), one_pole_amplifier()
    z0 = abs(tm.zt(1.0, line, amp))
    lo, hi = 1e6, 100e6
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if abs(tm.zt(mid, line, amp)) > z0 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    assert lo == pytest.approx(f_hand, rel=1e-7)


def test_buffer_gain_and_pole():
    amp = one_pole_amplifier(b0=0.8, fb=50e6)
    expected = two_pole(15e6)[0] * 0.8 / (1 + 1j * 15e6 / 50e6)
    assert tm.zt(15e6, resistor_line(), amp) == pytest.approx(expected, rel=1e-9)


def test_loop_gain():
    for f in (1e6, 15e6, 45e6):
        got = tm.loop_gain(f, resistor_line(), one_pole_amplifier())
        assert got == pytest.approx(hand_loop_gain(f), rel=1e-9)
    assert tm.loop_gain(1.0, resistor_line(), one_pole_amplifier()).real == \
        pytest.approx(A0, rel=1e-6)


# --- noise --------------------------------------------------------------------------------
def textbook_noise(temp_c=27.0, freq=None, gamma=None):
    if freq is None:
        freq = np.linspace(10e6, 20e6, tm.BAND_POINTS)
    if gamma is None:
        gamma = {"input_device": 1.0, "load": 0.5}
    return tm.Noise(temp_c=temp_c, freq=freq, gamma=gamma)


def hand_density(f, temp_c, gamma):
    four_kt = 4 * K_BOLTZMANN * (temp_c + 273.15)
    y_in2 = abs(1 / R + 2j * math.pi * f * C_IN) ** 2
    return four_kt / R, four_kt * gamma / GM * y_in2


def test_noise_parts_textbook():
    freq = np.array([10e6, 15e6, 20e6])
    parts = tm.noise_parts(resistor_line(), one_pole_amplifier(), textbook_noise(freq=freq))
    assert set(parts) == {"line", "input_device", "load"}
    for k, f in enumerate(freq):
        line, device = hand_density(f, 27.0, 1.0)
        _, load = hand_density(f, 27.0, 0.5)
        assert parts["line"][k] == pytest.approx(line, rel=1e-9)
        assert parts["input_device"][k] == pytest.approx(device, rel=1e-9)
        assert parts["load"][k] == pytest.approx(load, rel=1e-9)
    assert parts["line"][0] == pytest.approx(1.65761e-26, rel=1e-5)
    assert parts["input_device"][1] == pytest.approx(3.68264e-26, rel=1e-5)


def test_noise_core_at_in_passes_through():
    noise = textbook_noise(gamma={})
    noise.s_in_core = np.full(tm.BAND_POINTS, 2e-27)
    parts = tm.noise_parts(resistor_line(), one_pole_amplifier(), noise)
    assert np.allclose(parts["core_at_in"], 2e-27)


def test_noise_temperature():
    line, amp = resistor_line(), one_pole_amplifier()
    cold = tm.noise_parts(line, amp, textbook_noise(temp_c=0.0))
    hot = tm.noise_parts(line, amp, textbook_noise(temp_c=70.0))
    assert cold["line"][0] == pytest.approx(4 * K_BOLTZMANN * 273.15 / R, rel=1e-9)
    assert cold["line"][0] == pytest.approx(1.50850e-26, rel=1e-5)
    for name in cold:
        assert np.allclose(hot[name] / cold[name], 343.15 / 273.15, rtol=1e-12)


def test_noise_band_average_and_integral():
    line, amp = resistor_line(), one_pole_amplifier()
    figures = tm.noise_figures(line, amp, textbook_noise(gamma={}))
    assert figures["in_fa"] == pytest.approx(128.748, rel=1e-5)
    assert figures["in_int_na"] == pytest.approx(0.407137, rel=1e-5)

    noise = textbook_noise()
    figures = tm.noise_figures(line, amp, noise)
    density = [sum(hand_density(f, 27.0, 1.5)) for f in noise.freq]
    mean = float(np.mean(density))
    assert figures["in_fa"] == pytest.approx(math.sqrt(mean) * 1e15, rel=1e-9)
    assert figures["in_int_na"] == pytest.approx(math.sqrt(mean * 10e6) * 1e9, rel=1e-9)
    assert np.allclose(figures["total"], density, rtol=1e-12)


@pytest.mark.parametrize("freq", [np.geomspace(10e6, 20e6, 101),
                                  np.linspace(20e6, 10e6, 101),
                                  np.array([10e6, 10e6, 20e6])])
def test_noise_grid_not_uniform_fails(freq):
    with pytest.raises(tm.ModelError, match="not uniform"):
        tm.noise_figures(resistor_line(), one_pole_amplifier(), textbook_noise(freq=freq))


@pytest.mark.parametrize("noise", [
    tm.Noise(temp_c=27.0, freq=None, gamma={}),
    tm.Noise(temp_c=27.0, freq=np.array([15e6]), gamma={}),
    tm.Noise(temp_c=27.0, freq=np.linspace(10e6, 20e6, 11), gamma={"load": -1.0}),
    tm.Noise(temp_c=27.0, freq=np.linspace(10e6, 20e6, 11), gamma={"load": math.nan}),
    tm.Noise(temp_c=27.0, freq=np.linspace(10e6, 20e6, 11), gamma={"load": np.ones(5)}),
])
def test_noise_check_refuses(noise):
    with pytest.raises(tm.ModelError):
        noise.check(GM)


# --- distributed line ---------------------------------------------------------------------
@pytest.mark.parametrize("c_gate,c_bulk", [(60e-15, 0.0), (50e-15, 10e-15), (0.0, 60e-15)])
def test_line_low_frequency_gate_held(c_gate, c_bulk):
    # gate held by 1 F and 1 mohm
    line = resistor_line(c_gate=c_gate, c_bulk=c_bulk, c_divider=1.0, r_gate=1e-3)
    f = 100e3
    wc = 2 * math.pi * f * 60e-15
    y11, y12 = tm.line_y(2j * math.pi * f, line)
    assert y11.real == pytest.approx(1 / R, rel=1e-4)
    assert y11.imag == pytest.approx(wc / 3, rel=1e-4)
    assert y12.real == pytest.approx(-1 / R, rel=1e-4)
    assert y12.imag == pytest.approx(wc / 6, rel=1e-4)


def test_line_all_bulk_ignores_gate_network():
    f = 100e3
    held = tm.line_y(2j * math.pi * f, resistor_line(c_bulk=60e-15, c_divider=1.0,
                                                      r_gate=1e-3))
    free = tm.line_y(2j * math.pi * f, resistor_line(c_bulk=60e-15, alpha=0.5,
                                                      c_divider=1e-12, r_gate=3e5))
    assert free[0] == pytest.approx(held[0], rel=1e-12)
    assert free[1] == pytest.approx(held[1], rel=1e-12)


def test_plain_resistor_is_exact():
    y11, y12 = tm.line_y(2j * math.pi * 15e6, resistor_line(alpha=0.5))
    assert y11 == pytest.approx(1 / R, rel=1e-12)
    assert y12 == pytest.approx(-1 / R, rel=1e-12)


@pytest.mark.parametrize("alpha,first_order", [(0.0, 1.0), (1 / 3, 0.0), (2 / 3, -1.0)])
def test_gate_bootstrap(alpha, first_order):
    # With every C to the gate and the gate at alpha of fb (above the divider's 5 kHz corner),
    # the sC term of Y12 is sC (1/6 - alpha/2). It vanishes at alpha = 1/3 and reverses at 2/3.
    line = resistor_line(c_gate=60e-15, alpha=alpha, c_divider=10e-12, r_gate=3e6)
    f = 300e3
    s = 2j * math.pi * f
    _, y12 = tm.line_y(s, line)
    assert y12.imag / (2 * math.pi * f * 60e-15 / 6) == pytest.approx(first_order, abs=0.02)
    assert y12.real == pytest.approx(-1 / R, rel=1e-3)
    assert tm.gate_ratio(s, line).real == pytest.approx(alpha, abs=0.005)


def test_effective_n_follows_divider():
    line = resistor_line(alpha=0.27, c_divider=10e-12, r_gate=3e6, n=1.3)
    assert tm.effective_n(line) == pytest.approx(1.3 - 2 * 0.27, rel=1e-5)


# --- triode law ---------------------------------------------------------------------------
V_OV = 0.8
N_LAW = 1.3


def law(u, n=N_LAW):
    return u - n / (2 * V_OV) * u ** 2


def test_triode_round_trip_both_signs():
    x = np.array([-0.3, -0.1, -1e-3, 0.0, 1e-3, 0.1, 0.25, 0.3])
    u = tm.triode_voltage(x / R, R, V_OV, N_LAW)
    assert np.allclose(law(u), x, rtol=0, atol=1e-12)

    # expansion for a positive current, less than linear for a negative one
    assert u[6] == pytest.approx(0.348918, rel=1e-5)
    assert u[1] == pytest.approx(-0.092977, rel=1e-5)
    assert np.all(u[x > 0] > x[x > 0]) and np.all(np.abs(u[x < 0]) < -x[x < 0])


def test_triode_ceiling():
    ceiling = V_OV / (2 * N_LAW)
    u = tm.triode_voltage(np.array([0.999, 1.001]) * ceiling / R, R, V_OV, N_LAW)
    assert u[0] == pytest.approx(V_OV / N_LAW, rel=0.05) and np.isnan(u[1])
    gain, h = tm.triode_tone(2.02 * ceiling / R, R, V_OV, N_LAW)
    assert math.isnan(gain) and h is None


def test_triode_linear_when_n_is_zero():
    assert tm.triode_voltage(0.2 / R, R, V_OV, 0.0) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("c", [0.05, 0.3, 0.6, 0.9, 0.99])
def test_ceiling_closed_form_matches_tone(c):
    i_peak = c * V_OV / (2 * N_LAW * R)
    gain, _ = tm.triode_tone(2 * i_peak, R, V_OV, N_LAW)
    assert tm.ceiling_closed_form(c) == pytest.approx(gain, rel=1e-9)


def test_ceiling_closed_form_small_c():
    # gain change 1 + 3 c^2 / 32 to second order
    assert tm.ceiling_closed_form(0.01) - 1 == pytest.approx(3e-4 / 32, rel=1e-3)


def test_ceiling_closed_form_at_ceiling():
    assert tm.ceiling_closed_form(1.0) == pytest.approx(8 * math.sqrt(2) / (3 * math.pi),
                                                        rel=1e-6)


@pytest.mark.parametrize("c", [0.0, -0.2, 1.2, math.nan])
def test_ceiling_closed_form_refuses(c):
    with pytest.raises(tm.ModelError):
        tm.ceiling_closed_form(c)


def test_law_one_db_point():
    lo, hi = 0.5, 0.999
    for _ in range(60):
        mid = (lo + hi) / 2
        if 20 * math.log10(tm.ceiling_closed_form(mid)) < 1:
            lo = mid
        else:
            hi = mid
    assert lo == pytest.approx(0.9, abs=0.01)
    # I rf at 1 dB, in units of v_ov / n
    assert lo / 2 == pytest.approx(0.45, abs=0.005)


def test_elliptic_ke():
    assert tm.elliptic_ke(0.0) == pytest.approx((math.pi / 2, math.pi / 2), rel=1e-15)
    big_k, big_e = tm.elliptic_ke(1 / math.sqrt(2))
    assert big_k == pytest.approx(1.8540746773, abs=1e-10)
    assert big_e == pytest.approx(1.3506438810, abs=1e-10)
    with pytest.raises(tm.ModelError):
        tm.elliptic_ke(1.0)


def test_law_hd2_small_amplitude():
    u = 0.004                       # V, peak I rf (c = 0.013)
    _, h = tm.triode_tone(2 * u / R, R, V_OV, N_LAW)
    assert h[1] / h[0] == pytest.approx(N_LAW * u / (4 * V_OV), rel=1e-3)
    assert h[0] == pytest.approx(u, rel=1e-4)


# --- distortion ---------------------------------------------------------------------------
def test_distortion_at_textbook():
    line = resistor_line(n=0.05)
    amp = one_pole_amplifier(swing_hd=[(1e-3, 0.01, 0.002), (10.0, 0.01, 0.002)])
    out = tm.distortion_at(line, amp)
    u = tm.THD_AMPLITUDE / 2 * R
    assert out["hd2_law_dbc"] == pytest.approx(20 * math.log10(0.05 * u / (4 * V_OV)), abs=0.01)
    hd2_amp = 0.01 / abs(1 + hand_loop_gain(2 * tm.F_SIGNAL))
    hd3_amp = 0.002 / abs(1 + hand_loop_gain(3 * tm.F_SIGNAL))
    assert out["hd2_amp_dbc"] == pytest.approx(20 * math.log10(hd2_amp), abs=1e-6)
    assert out["hd3_amp_dbc"] == pytest.approx(20 * math.log10(hd3_amp), abs=1e-6)

    # loop taken at 2 f, more than 1 dB away from its value at f
    fundamental = 0.01 / abs(1 + hand_loop_gain(tm.F_SIGNAL))
    assert abs(20 * math.log10(hd2_amp / fundamental)) > 1

    law2 = 10 ** (out["hd2_law_dbc"] / 20)
    law3 = 10 ** (out["hd3_law_dbc"] / 20)
    thd = 10 * math.log10(law2 ** 2 + hd2_amp ** 2 + law3 ** 2 + hd3_amp ** 2)
    assert out["thd_dbc"] == pytest.approx(thd, abs=1e-6)


def test_distortion_at_refuses():
    line = resistor_line()
    with pytest.raises(tm.ModelError, match="no open-loop harmonics"):
        tm.distortion_at(line, one_pole_amplifier(swing_hd=[]))
    with pytest.raises(tm.ModelError, match="beyond"):
        tm.distortion_at(line, one_pole_amplifier(swing_hd=[(1e-3, 0.0, 0.0),
                                                            (0.01, 0.0, 0.0)]))
    with pytest.raises(tm.ModelError, match="ceiling"):
        tm.distortion_at(line, amp=one_pole_amplifier(), amplitude_pp=1e-6)


# --- compression --------------------------------------------------------------------------
LINEAR = dict(n=1e-6)               # law straight to 1 ppm
GRID = np.arange(20, 3001, 20) * 1e-9
Z15 = abs(two_pole(tm.F_SIGNAL)[0])


def buffer_record(u_knee, u_end, db_end):
    return [(1e-3, 1.0), (u_knee, 1.0), (u_end, 10 ** (db_end / 20))]


@pytest.mark.parametrize("db_end,kind", [(-2.0, "compression"), (2.0, "expansion")])
def test_buffer_record_one_db(db_end, kind):
    # the buffer ratio is linear from 1 at 0.5 V to db_end at 1 V of fb
    amp = one_pole_amplifier(swing_out=buffer_record(0.5, 1.0, db_end))
    rows = tm.compression_curve(resistor_line(**LINEAR), amp, GRID)
    target = 10 ** (math.copysign(1, db_end) / 20)
    u = 0.5 + 0.5 * (target - 1) / (10 ** (db_end / 20) - 1)
    assert u == pytest.approx(0.76438 if db_end < 0 else 0.73562, abs=1e-5)
    amplitude, limit = tm.first_one_db(rows)
    assert limit == kind
    assert amplitude == pytest.approx(2 * u / Z15, rel=2e-3)


def test_open_loop_record_halved():
    # open-loop gain halved at every amplitude, |Zt(A0/2) / Zt(A0)| = -5.3 dB
    amp = one_pole_amplifier(swing=[(1e-3, 0.5), (10.0, 0.5)])
    rows = tm.compression_curve(resistor_line(**LINEAR), amp, GRID[:5])
    expected = 20 * math.log10(abs(two_pole(tm.F_SIGNAL, a0=A0 / 2)[0]) / Z15)
    assert expected == pytest.approx(-5.34, abs=0.01)
    for _, change, _, note in rows:
        assert note == "" and change == pytest.approx(expected, abs=1e-6)
    with pytest.raises(tm.ModelError, match="smallest amplitude"):
        tm.first_one_db(rows)


def test_law_alone_one_db():
    # law alone, 1 dB of expansion at c = 0.9063 (604 nA pp)
    line = resistor_line(n=1.2)
    rows = tm.compression_curve(line, one_pole_amplifier(), np.arange(500, 661, 5) * 1e-9)
    amplitude, limit = tm.first_one_db(rows)
    assert limit == "expansion"
    assert amplitude == pytest.approx(2 * 0.90633 * 0.8 / (2 * 1.2 * R), rel=2e-3)


def test_law_ceiling_before_one_db():
    # 600 nA pp is c = 0.9 (0.98 dB), 800 nA pp is past the ceiling
    rows = tm.compression_curve(resistor_line(n=1.2), one_pole_amplifier(),
                                np.array([200, 400, 600, 800]) * 1e-9)
    assert rows[2][1] == pytest.approx(20 * math.log10(tm.ceiling_closed_form(0.9)), abs=1e-6)
    assert rows[3][3] == "ceiling"
    assert tm.first_one_db(rows) == (pytest.approx(600e-9), "ceiling")


def test_record_ends_before_one_db():
    # the buffer record stops at 0.7 V of fb and -0.7 dB
    amp = one_pole_amplifier(swing_out=buffer_record(0.5, 0.7, -0.7))
    rows = tm.compression_curve(resistor_line(**LINEAR), amp, GRID)
    assert any(note == "beyond swing record" for *_, note in rows)
    with pytest.raises(tm.ModelError, match="beyond swing record"):
        tm.first_one_db(rows)


def rows_of(changes, step=100e-9):
    return [(step * (k + 1), c, -60.0, "") for k, c in enumerate(changes)]


@pytest.mark.parametrize("changes,amplitude,kind", [
    ([0.0, -0.8, -1.8, 1.5], 220e-9, "compression"),
    ([0.0, 0.8, 1.8, -1.5], 220e-9, "expansion"),
    ([0.0, -0.4, 1.4, -3.0], 260e-9, "expansion"),
    ([0.0, 0.4, -1.4, 3.0], 260e-9, "compression"),
])
def test_first_one_db_first_move_wins(changes, amplitude, kind):
    # interpolated in dB from the last row inside 1 dB
    assert tm.first_one_db(rows_of(changes)) == (pytest.approx(amplitude), kind)


def test_first_one_db_refuses():
    with pytest.raises(tm.ModelError, match="no 1 dB move"):
        tm.first_one_db(rows_of([0.0, -0.3, -0.9]))
    with pytest.raises(tm.ModelError, match="smallest amplitude"):
        tm.first_one_db(rows_of([-1.2, -2.0]))
    with pytest.raises(tm.ModelError, match="past the ceiling"):
        tm.first_one_db([(100e-9, math.nan, math.nan, "ceiling")])
    with pytest.raises(tm.ModelError, match="no fixed point"):
        tm.first_one_db(rows_of([0.0]) + [(200e-9, math.nan, -60.0, "no fixed point")])


def test_interpolate_refuses_empty_record():
    with pytest.raises(tm.ModelError, match="no swing record"):
        tm.compression_curve(resistor_line(), one_pole_amplifier(swing=[]), GRID[:2])


# --- dynamic range and whole model --------------------------------------------------------
def test_dynamic_range():
    # 353.6 nA rms over 10 nA
    assert tm.dynamic_range_db(1e-6, 10e-9) == pytest.approx(30.969, abs=1e-3)


@pytest.mark.parametrize("ip1db,noise", [(0.0, 1e-9), (-1e-6, 1e-9), (1e-6, 0.0),
                                         (1e-6, -1e-9), (math.nan, 1e-9)])
def test_dynamic_range_refuses(ip1db, noise):
    with pytest.raises(tm.ModelError):
        tm.dynamic_range_db(ip1db, noise)


def test_predict_textbook():
    out, figures, rows, limit = tm.predict(resistor_line(), one_pole_amplifier(),
                                           textbook_noise())
    assert out["zt15_mohm"] == pytest.approx(Z15 / 1e6, rel=1e-9)
    density = [sum(hand_density(f, 27.0, 1.5)) for f in textbook_noise().freq]
    assert out["in_fa"] == pytest.approx(math.sqrt(np.mean(density)) * 1e15, rel=1e-9)
    assert limit == "expansion"
    assert out["ip1db_na"] == pytest.approx(2 * 0.90633 * 0.8 / (2 * 1.2 * R) * 1e9, rel=1e-2)
    assert out["dr_db"] == pytest.approx(
        tm.dynamic_range_db(out["ip1db_na"] * 1e-9, out["in_int_na"] * 1e-9), rel=1e-12)
    assert out["n_eff"] == pytest.approx(1.2, rel=1e-12)


# --- parameter checks ---------------------------------------------------------------------
def test_checks_accept_textbook():
    resistor_line().check()
    resistor_line(c_gate=50e-15, c_bulk=10e-15, alpha=0.54).check()
    one_pole_amplifier().check()


def test_amplifier_check_accepts_defaults():
    tm.Amplifier(gm=GM, a0=A0, f0=F0, f2=1e9, c_in=C_IN).check()


@pytest.mark.parametrize("changes", [
    dict(rf=-1e6), dict(rf=math.nan), dict(rf=0.0), dict(c_gate=-1e-15),
    dict(c_bulk=math.nan), dict(c_bulk=math.inf), dict(alpha=1.0), dict(alpha=1.5),
    dict(alpha=-0.1), dict(alpha=math.nan), dict(c_divider=0.0), dict(r_gate=-1.0),
    dict(v_ov=0.0), dict(v_ov=math.nan), dict(n=-1.2),
])
def test_line_check_refuses(changes):
    with pytest.raises(tm.ModelError):
        resistor_line(**changes).check()


@pytest.mark.parametrize("changes", [
    dict(gm=0.0), dict(gm=-1e-3), dict(a0=math.nan), dict(f0=-1.0), dict(f2=0.0),
    dict(c_in=-1e-12), dict(b0=math.nan), dict(fz=-1e6),
    dict(swing=[(-0.1, 1.0), (1.0, 1.0)]), dict(swing=[(0.1, 0.0), (1.0, 1.0)]),
    dict(swing_out=[(0.1, math.nan)]),
])
def test_amplifier_check_refuses(changes):
    with pytest.raises(tm.ModelError):
        one_pole_amplifier(**changes).check()

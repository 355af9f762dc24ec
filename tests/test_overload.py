# ------------------------------------------------------------------------------------------
# test_overload.py: burst recovery on records with known answers
# ------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import overload  # noqa: E402

F0 = 15e6
T0 = 1 / F0
T_ON = 2e-6                  # burst start
T_OFF = T_ON + 3 * T0        # burst end, three periods later
PP = 0.1                     # tone before the burst, V pp


# --- helpers ------------------------------------------------------------------------------
def uneven_time(t_end, step, seed):
    """Time points from 0 to t_end with steps of 0.5..1.5 x step (fixed seed)."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return np.append(t[t < t_end], t_end)


def write_wrdata(path, x, vecs, repeat_x=True):
    """ngspice wrdata layout: `x y1 x y2 ...` (repeat_x) or `x y1 y2 ...`."""
    with open(path, "w") as f:
        for k in range(len(x)):
            cols = []
            for i, v in enumerate(vecs):
                if repeat_x or i == 0:
                    cols.append(x[k])
                cols.append(v[k])
            f.write(" " + "  ".join(f"{c:.10e}" for c in cols) + " \n")


def record(gain, t_end=T_OFF + 3e-6, f_tone=F0, seed=5, step=T0 / 60, marker=None):
    """Columns (t, out, burst, fb, xo, in): out = 1.5 + PP/2 * gain(t) * sin, where gain is
    given for t after the burst's end (x = t - T_OFF) and is 1 before the burst; the burst
    itself clips out at 0.2 V and 3.0 V."""
    t = uneven_time(t_end, step, seed)
    x = t - T_OFF
    g = np.where(t < T_ON, 1.0, np.where(t < T_OFF, 30.0, gain(np.maximum(x, 0))))
    out = 1.5 + PP / 2 * g * np.sin(2 * np.pi * f_tone * t)
    out = np.clip(out, 0.2, 3.0)
    mark = marker(t) if marker else np.interp(t, [0, T_ON - 1e-11, T_ON + 1e-11,
                                                  T_OFF - 1e-11, T_OFF + 1e-11, 1],
                                              [0, 0, 1, 1, 0, 0])
    fb = np.full_like(t, 0.5)
    xo = np.full_like(t, 1.5)
    vin = np.full_like(t, 0.5)
    return t, [out, mark, fb, xo, vin]


def write_case(path, gain, repeat_x=True, **kw):
    t, vecs = record(gain, **kw)
    write_wrdata(path, t, vecs, repeat_x)
    return t, vecs


def steps(bad):
    """Unity gain with given periods after the burst (index: dB) off."""
    def gain(x):
        k = np.floor(x * F0 + 1e-9).astype(int)
        g = np.ones_like(x)
        for c, db in bad.items():
            g[k == c] = 10 ** (db / 20)
        return g
    return gain


def run_cli(sigdir, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(sigdir))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "overload.py"), *args],
                       cwd=str(sigdir), env=env, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        k, v = line.split("=")
        out[k.strip()] = float(v)
    return out


# --- recovery -----------------------------------------------------------------------------
def test_rising_exponential(tmp_path):
    # amplitude from zero at the burst's end: 1 dB reached at 2.22 tau
    tau = 0.1e-6
    write_case(tmp_path / "overload.dat", lambda x: 1 - np.exp(-x / tau))
    rc, out, err = run_cli(tmp_path)
    assert rc == 0, err
    v = parse(out)
    t1db = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    # whole periods from the end, each read by its peak-to-peak: within a period of t1db
    assert (t1db - T0) * 1e6 <= v["recovery_us"] <= (t1db + T0) * 1e6
    assert v["burst_end_us"] == pytest.approx(T_OFF * 1e6, abs=1e-4)
    assert v["pre_pp_mv"] == pytest.approx(PP * 1e3, rel=0.005)


def test_decaying_overshoot_one_time_column(tmp_path):
    tau = 0.25e-6
    write_case(tmp_path / "overload.dat", lambda x: 1 + np.exp(-x / tau), repeat_x=False)
    v = overload.measure(str(tmp_path))
    t1db = tau * math.log(1 / (10 ** (1 / 20) - 1))                 # 0.631 us
    assert (t1db - T0) * 1e6 <= v["recovery_us"] <= (t1db + T0) * 1e6


@pytest.mark.parametrize("bad,last", [
    ({3: -6.0, 12: -1.5}, 12),        # big early, small late: the last one counts
    ({3: -1.5, 12: -6.0}, 12),
    ({3: -6.0, 12: -0.8}, 3),         # the late one is inside 1 dB
    ({3: +1.5, 12: -0.8}, 3),         # an expansion counts as outside too
    ({0: -3.0}, 0),
])
def test_last_period_outside(tmp_path, bad, last):
    write_case(tmp_path / "overload.dat", steps(bad))
    v = overload.measure(str(tmp_path))
    assert v["recovery_us"] == pytest.approx((last + 1) * T0 * 1e6, abs=1e-4)


def test_none_outside_is_zero(tmp_path):
    write_case(tmp_path / "overload.dat", steps({}))
    v = overload.measure(str(tmp_path))
    assert v["recovery_us"] == 0
    assert v["gain_error_db"] == pytest.approx(0, abs=0.02)


def test_counted_from_the_burst_end_not_its_start(tmp_path):
    # period 5 after the end is off; from the start it would read 0.2 us later
    write_case(tmp_path / "overload.dat", steps({5: -3.0}))
    v = overload.measure(str(tmp_path))
    assert v["recovery_us"] == pytest.approx(6 * T0 * 1e6, abs=1e-4)
    assert v["burst_end_us"] == pytest.approx(T_OFF * 1e6, abs=1e-4)


def test_reference_is_the_periods_just_before_the_burst(tmp_path):
    # the first 1 us runs at twice the amplitude; only the 15 periods before the burst count
    t, (out, mark, fb, xo, vin) = record(steps({}))
    early = t < T_ON - 15 * T0 - T0
    out[early] = 1.5 + 2 * (out[early] - 1.5)
    write_wrdata(tmp_path / "overload.dat", t, [out, mark, fb, xo, vin])
    v = overload.measure(str(tmp_path))
    assert v["pre_pp_mv"] == pytest.approx(PP * 1e3, rel=0.005)
    assert v["recovery_us"] == 0


def test_gain_error_after(tmp_path):
    # settles 0.9 dB low: inside the 1 dB bound, so recovery is the early dip alone
    write_case(tmp_path / "overload.dat",
               lambda x: np.where(x < 2 * T0, 0.3, 10 ** (-0.9 / 20)))
    v = overload.measure(str(tmp_path))
    assert v["gain_error_db"] == pytest.approx(-0.9, abs=0.02)
    assert v["recovery_us"] == pytest.approx(2 * T0 * 1e6, abs=1e-4)


def test_levels_are_taken_at_one_time(tmp_path):
    # xo peaks while fb is high and fb dips while xo is low: the follower's gate to source
    # is the largest simultaneous difference, not xo's peak less fb's dip
    t, (out, mark, fb, xo, vin) = record(steps({}))
    # flat tops 10 ns wide, so that the uneven samples hold the extremes exactly
    up = np.clip(1.5 - np.abs(t - (T_ON + 0.05e-6)) / 10e-9, 0, 1)
    down = np.clip(1.5 - np.abs(t - (T_ON + 0.1e-6)) / 10e-9, 0, 1)
    xo = xo + 1.8 * up - 1.4 * down
    fb = fb + 1.5 * up - 0.5 * down
    vin = vin + 0.25 * down
    write_wrdata(tmp_path / "overload.dat", t, [out, mark, fb, xo, vin])
    v = overload.measure(str(tmp_path))
    assert v["xo_max_v"] == pytest.approx(3.3, abs=1e-3)
    assert v["fb_min_v"] == pytest.approx(0.0, abs=1e-3)
    assert v["sf_vgs_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert v["in_shift_mv"] == pytest.approx(250, abs=1)


# --- bad inputs ---------------------------------------------------------------------------
def marker_pulse(t_rise, t_fall):
    def marker(t):
        return np.interp(t, [0, t_rise - 1e-11, t_rise + 1e-11, t_fall - 1e-11,
                             t_fall + 1e-11, 1], [0, 0, 1, 1, 0, 0])
    return marker


@pytest.mark.parametrize("case,msg", [
    ("missing", "overload.dat: missing input file"),
    ("empty", "overload.dat: empty input file"),
    ("garbled", "overload.dat: line 12: garbled"),
    ("columns", "need x and 5 vector(s)"),
    ("nomarker", "v(burst) is never high"),
    ("high_at_start", "high from the record's start"),
    ("noend", "does not end in the record"),
    ("early", "need 15 before it"),
    ("short", "need at least 30"),
    ("nosignal", "below 1 mV"),
    ("notone", "no 15 MHz tone"),
    ("unrecovered", "not recovered"),
    ("coarse", "lower the bench's maximum time step"),
])
def test_bad_inputs(tmp_path, case, msg):
    p = tmp_path / "overload.dat"
    if case == "empty":
        open(p, "w").close()
    elif case == "garbled":
        write_case(p, steps({}))
        lines = open(p).readlines()
        lines[11] = lines[11].replace("e-", "x-", 1)
        open(p, "w").writelines(lines)
    elif case == "columns":
        t, vecs = record(steps({}))
        write_wrdata(p, t, vecs[:4])
    elif case == "nomarker":
        write_case(p, steps({}), marker=lambda t: np.zeros_like(t))
    elif case == "high_at_start":
        write_case(p, steps({}), marker=marker_pulse(-1.0, T_OFF))
    elif case == "noend":
        write_case(p, steps({}), marker=marker_pulse(T_ON, 1.0))
    elif case == "early":
        write_case(p, steps({}), marker=marker_pulse(10 * T0, 13 * T0))
    elif case == "short":
        write_case(p, steps({}), t_end=T_OFF + 25 * T0)
    elif case == "nosignal":
        write_case(p, lambda x: 0 * x, t_end=T_OFF + 3e-6)
        t, vecs = record(steps({}))
        vecs[0] = 1.5 + 0.004 * (vecs[0] - 1.5)
        write_wrdata(p, t, vecs)
    elif case == "notone":
        write_case(p, steps({}), f_tone=4e6)
    elif case == "unrecovered":
        write_case(p, lambda x: np.where(x > 2.5e-6, 0.5, 1.0))
    elif case == "coarse":
        write_case(p, steps({}), step=T0 / 8)
    rc, out, err = run_cli(tmp_path)
    assert rc != 0 and out == ""
    assert msg in err and err.startswith("overload: error:")

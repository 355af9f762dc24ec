# ------------------------------------------------------------------------------------------
# test_measure.py: linearity, wake and loop gain on known signals
# ------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import common, linearity, loopgain, wake  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 15e6
T0 = 1 / F0


# --- helpers ------------------------------------------------------------------------------
def write_wrdata(path, x, *vecs, repeat_x=True):
    """ngspice wrdata layout: `x y1 x y2 ...` (repeat_x) or `x y1 y2 ...`."""
    with open(path, "w") as f:
        for k in range(len(x)):
            cols = []
            for i, v in enumerate(vecs):
                if repeat_x or i == 0:
                    cols.append(x[k])
                cols.append(v[k])
            f.write(" " + "  ".join(f"{c:.10e}" for c in cols) + " \n")


def uneven_time(t_end, step, seed):
    """Time points from 0 to t_end with steps of 0.5..1.5 x step (fixed seed)."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t < t_end]
    return np.append(t, t_end)


def run_cli(script, sigdir, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(sigdir))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), *args],
                       cwd=str(sigdir), env=env, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        k, v = line.split("=")
        out[k.strip()] = float(v)
    return out


# --- linearity ----------------------------------------------------------------------------
AMPS = [20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0]
ZT = 1e6            # ohm


def write_lin(d, amps, dev_db, h2=0.01, h3=0.005, order=None, repeat=False, f_tone=F0,
              seed=1, settle=20):
    """One record per step: 40 periods, the first `settle` a start-up at 1.5x with a
    decaying offset (the script must analyse only the rest), gain = ZT * 10^(dev/20)."""
    order = order if order is not None else list(range(len(amps)))
    with open(os.path.join(d, "lin_amps.txt"), "w") as f:
        for idx in order:
            f.write(f"{idx} {amps[idx]:g}\n")
    for idx, (a, dv) in enumerate(zip(amps, dev_db)):
        t = uneven_time(40 * T0, T0 / 300, seed + idx)
        pk = ZT * 10 ** (dv / 20) * a * 1e-9 / 2
        w = 2 * np.pi * f_tone * t
        v = 1.2 + pk * (np.sin(w + 0.3) + h2 * np.sin(2 * w + 1.0) + h3 * np.sin(3 * w - 0.5))
        start = t < settle * T0
        v[start] = 1.2 + 1.5 * pk * np.sin(w[start] + 0.3) + 0.05 * np.exp(-t[start] / (3 * T0))
        if repeat:
            write_wrdata(os.path.join(d, f"lin_{idx}.dat"), t, v, 0.5 * v)
        else:
            write_wrdata(os.path.join(d, f"lin_{idx}.dat"), t, v)


def test_lin_compression_known_point(tmp_path):
    dev = [0, 0, -0.1, -0.3, -0.6, -1.5, -4]
    write_lin(tmp_path, AMPS, dev)
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc == 0, err
    v = parse(out)
    # between 500 nA (-0.6 dB) and 1000 nA (-1.5 dB), linear in dB: 500 * 2^(0.4/0.9)
    assert v["ip1db_na"] == pytest.approx(500 * 2 ** (0.4 / 0.9), rel=0.005)
    assert v["ip1db_dir"] == -1
    assert v["zt0_kohm"] == pytest.approx(1000, rel=0.003)          # gain = peak / (pp/2)
    assert v["thd_dbc"] == pytest.approx(10 * math.log10(0.01 ** 2 + 0.005 ** 2), abs=0.1)


def test_lin_reads_the_last_ten_periods(tmp_path):
    # the bench's steps settle for 10 periods and the script reads the last 10 by default
    dev = [0, 0, -0.1, -0.3, -0.6, -1.5, -4]
    write_lin(tmp_path, AMPS, dev, settle=30)
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc == 0, err
    v = parse(out)
    assert v["ip1db_na"] == pytest.approx(500 * 2 ** (0.4 / 0.9), rel=0.005)
    assert v["zt0_kohm"] == pytest.approx(1000, rel=0.003)


def test_lin_expansion_first(tmp_path):
    dev = [0, 0.2, 0.5, 0.8, 1.4, -0.5, -3]
    write_lin(tmp_path, AMPS, dev)
    v = parse(run_cli("linearity.py", tmp_path)[1])
    assert v["ip1db_na"] == pytest.approx(200 * 2.5 ** (0.2 / 0.6), rel=0.005)
    assert v["ip1db_dir"] == 1


@pytest.mark.parametrize("sign", [+1, -1])
def test_lin_first_move_in_both_orders(tmp_path, sign):
    # sign +1: expansion (+1.6 dB) then compression (-3 dB); -1: the mirror image.
    dev = [0, 0.3 * sign, 0.6 * sign, 0.8 * sign, 1.6 * sign, -3 * sign, -6 * sign]
    write_lin(tmp_path, AMPS, dev)
    v, e = linearity.measure(str(tmp_path))
    assert e == []
    assert v["ip1db_na"] == pytest.approx(200 * 2.5 ** 0.25, rel=0.005)
    assert v["ip1db_dir"] == sign


def test_lin_crossing_from_other_side(tmp_path):
    # +0.5 dB at 50 nA, then -1.5 dB at 100 nA: the -1 dB point is 3/4 of the way in dB
    amps, dev = [20.0, 50.0, 100.0, 200.0], [0, 0.5, -1.5, -3]
    write_lin(tmp_path, amps, dev)
    v, e = linearity.measure(str(tmp_path))
    assert v["ip1db_na"] == pytest.approx(50 * 2 ** 0.75, rel=0.005)
    assert v["ip1db_dir"] == -1


def test_lin_unsorted_steps_and_repeated_x(tmp_path):
    dev = [0, 0, -0.1, -0.3, -0.6, -1.5, -4]
    write_lin(tmp_path, AMPS, dev, order=[4, 0, 6, 2, 1, 5, 3], repeat=True)
    v, e = linearity.measure(str(tmp_path))
    assert e == []
    assert v["ip1db_na"] == pytest.approx(500 * 2 ** (0.4 / 0.9), rel=0.005)


def tanh_fundamental(apk, vs):
    """Fundamental peak of vs*tanh(apk*sin/vs), by quadrature (independent of the script)."""
    th = np.linspace(0, 2 * np.pi, 20001)[:-1]
    return 2 * np.mean(vs * np.tanh(apk * np.sin(th) / vs) * np.sin(th))


def test_lin_tanh_compression(tmp_path):
    vs = 0.25
    amps = list(100 * 1.02 ** np.arange(120))          # 100 nA .. 1060 nA, 2 % steps
    amps[0] = 100.0
    with open(tmp_path / "lin_amps.txt", "w") as f:
        for k, a in enumerate(amps):
            f.write(f"{k} {a:.6f}\n")
    for k, a in enumerate(amps):
        t = uneven_time(22 * T0, T0 / 200, 100 + k)
        v = vs * np.tanh(ZT * a * 1e-9 / 2 * np.sin(2 * np.pi * F0 * t) / vs)
        write_wrdata(tmp_path / f"lin_{k}.dat", t, v)
    # reference: bisection on the quadrature fundamental
    g0 = tanh_fundamental(ZT * 50e-9, vs) / 50e-9

    def dev(a):
        return 20 * math.log10(tanh_fundamental(ZT * a * 1e-9 / 2, vs) / (a * 1e-9 / 2) / g0)
    lo, hi = 100.0, 2000.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if dev(mid) > -1 else (lo, mid)
    v, e = linearity.measure(str(tmp_path))
    # the script's gain0 is at 100 nA, not at 0: its reference is dev(100) lower
    ref0 = dev(100.0)
    lo2, hi2 = 100.0, 2000.0
    for _ in range(60):
        mid = (lo2 + hi2) / 2
        lo2, hi2 = (mid, hi2) if dev(mid) - ref0 > -1 else (lo2, mid)
    assert v["ip1db_na"] == pytest.approx(lo2, rel=0.01)
    assert v["ip1db_dir"] == -1
    assert "thd_dbc" not in v and any("200" in m for m in e)


def test_lin_no_1db_move(tmp_path):
    write_lin(tmp_path, AMPS, [0, 0.1, -0.2, 0.3, -0.5, 0.7, -0.9])
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc != 0
    assert "no 1 dB move up to the largest amplitude 2000 nA" in err
    assert "ip1db_na" not in out and "thd_dbc" in out


def test_lin_no_200na_step(tmp_path):
    amps = [20.0, 50.0, 100.0, 199.0, 500.0, 1000.0, 2000.0]
    write_lin(tmp_path, amps, [0, 0, -0.1, -0.3, -0.6, -1.5, -4])
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc != 0 and "no step at exactly 200 nA" in err
    assert "thd_dbc" not in out and "ip1db_na" in out


def test_lin_wrong_tone(tmp_path):
    write_lin(tmp_path, AMPS, [0] * 7, f_tone=10e6)
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc != 0 and "no 15 MHz tone" in err and out == ""


def test_lin_short_record(tmp_path):
    write_lin(tmp_path, AMPS, [0] * 7)
    rc, out, err = run_cli("linearity.py", tmp_path, "--periods", "60")
    assert rc != 0 and "need 60" in err and out == ""


@pytest.mark.parametrize("case,msg", [
    ("missing_amps", "lin_amps.txt: missing input file"),
    ("missing_dat", "lin_3.dat: missing input file"),
    ("empty_dat", "lin_2.dat: empty input file"),
    ("garbled_dat", "lin_5.dat: line 7: garbled"),
    ("short_line", "lin_1.dat: line 4: garbled, 1 columns"),
    ("garbled_amps", "lin_amps.txt: line 3: garbled"),
    ("dup_index", "index 2 appears twice"),
    ("empty_amps", "lin_amps.txt: empty input file"),
    ("dup_amp", "an amplitude appears twice"),
    ("negative_amp", "amplitude -50 nA is not positive"),
    ("fraction_index", "index 1.5 is not a whole number"),
])
def test_lin_bad_inputs(tmp_path, case, msg):
    write_lin(tmp_path, AMPS, [0, 0, -0.1, -0.3, -0.6, -1.5, -4])
    if case == "missing_amps":
        os.remove(tmp_path / "lin_amps.txt")
    elif case == "missing_dat":
        os.remove(tmp_path / "lin_3.dat")
    elif case == "empty_dat":
        open(tmp_path / "lin_2.dat", "w").close()
    elif case in ("garbled_dat", "short_line", "garbled_amps"):
        name, n, text = {"garbled_dat": ("lin_5.dat", 7, " 1.0e-9  nan(0x1)\n"),
                         "short_line": ("lin_1.dat", 4, " 3.0e-10\n"),
                         "garbled_amps": ("lin_amps.txt", 3, "2 2OOnA\n")}[case]
        lines = open(tmp_path / name).readlines()
        lines[n - 1] = text
        open(tmp_path / name, "w").writelines(lines)
    elif case == "dup_index":
        with open(tmp_path / "lin_amps.txt", "a") as f:
            f.write("2 3000\n")
    elif case == "empty_amps":
        open(tmp_path / "lin_amps.txt", "w").close()
    elif case in ("dup_amp", "negative_amp", "fraction_index"):
        line = {"dup_amp": "1 20\n", "negative_amp": "1 -50\n",
                "fraction_index": "1.5 50\n"}[case]
        lines = open(tmp_path / "lin_amps.txt").readlines()
        lines[1] = line
        open(tmp_path / "lin_amps.txt", "w").writelines(lines)
    rc, out, err = run_cli("linearity.py", tmp_path)
    assert rc != 0 and out == ""
    assert msg in err and err.startswith("linearity: error:")


# --- wake ---------------------------------------------------------------------------------
T_HIGH, T_REL = 0.5e-6, 2.0e-6       # pd rises at 0.5 us, falls (release) at 2.0 us


def write_wake(path, env, t_end=T_REL + 6e-6, three_cols=False, f_tone=F0, seed=7,
               vpd_high=1.2):
    """v(out) = 1.5 + env(t - release) * sin(...) after release; pd a 2 ns-edged pulse."""
    t = uneven_time(t_end, T0 / 40, seed)
    vpd = np.interp(t, [0, T_HIGH, T_HIGH + 2e-9, T_REL - 1e-9, T_REL + 1e-9, 1],
                    [0, 0, vpd_high, vpd_high, 0, 0])
    x = np.maximum(t - T_REL, 0)
    vout = 1.5 + np.where(t > T_REL, env(x), 0.0) * np.sin(2 * np.pi * f_tone * x + 0.7) / 2
    if three_cols:
        write_wrdata(path, t, vout, vpd, repeat_x=False)
    else:
        write_wrdata(path, t, vout, vpd)
    return t


def test_wake_rising_exponential(tmp_path):
    tau = 0.5e-6
    write_wake(tmp_path / "wake.dat", lambda x: 0.2 * (1 - np.exp(-x / tau)))
    rc, out, err = run_cli("wake.py", tmp_path)
    assert rc == 0, err
    v = parse(out)
    t1db = tau * math.log(1 / (1 - 10 ** (-1 / 20)))               # 1.109 us
    assert v["release_us"] == pytest.approx(T_REL * 1e6, abs=0.002)
    assert t1db * 1e6 - 0.01 <= v["settle_us"] <= (t1db + 2 * T0) * 1e6
    assert v["final_pp_mv"] == pytest.approx(200 * (1 - math.exp(-5.3e-6 / tau)), rel=0.01)


def test_wake_overshoot_and_three_columns(tmp_path):
    tau = 0.3e-6
    env = lambda x: 0.1 * (1 + np.exp(-x / tau))                    # noqa: E731
    write_wake(tmp_path / "wake.dat", env, three_cols=True)
    v = wake.measure(str(tmp_path))
    t1db = tau * math.log(1 / (10 ** (1 / 20) - 1))                 # 0.631 us
    assert t1db * 1e6 - 0.01 <= v["settle_us"] <= (t1db + 2 * T0) * 1e6


def steps_env(bad):
    """Steady 100 mV pp with given cycles (index: dB) off."""
    def env(x):
        k = np.floor(x * F0 + 1e-9).astype(int)
        g = np.ones_like(x)
        for c, db in bad.items():
            g[k == c] = 10 ** (db / 20)
        return 0.1 * g
    return env


@pytest.mark.parametrize("bad,last", [
    ({5: -6.0, 30: -1.5}, 30),        # big early, small late: the last one counts
    ({5: -1.5, 30: -6.0}, 30),        # small early, big late
    ({5: -6.0, 30: -0.8}, 5),         # the late one is inside 1 dB
    ({5: +1.5, 30: -0.8}, 5),         # an expansion counts as outside too
])
def test_wake_last_cycle_outside(tmp_path, bad, last):
    write_wake(tmp_path / "wake.dat", steps_env(bad))
    v = wake.measure(str(tmp_path))
    assert v["settle_us"] == pytest.approx((last + 1) * T0 * 1e6, abs=1e-4)


def test_wake_already_settled(tmp_path):
    write_wake(tmp_path / "wake.dat", steps_env({}))
    v = wake.measure(str(tmp_path))
    assert v["settle_us"] == pytest.approx(T0 * 1e6, abs=1e-4)
    assert v["final_pp_mv"] == pytest.approx(100, rel=0.005)


def test_wake_release_uses_falling_edge_of_a_low_logic_level(tmp_path):
    # vlogic at ss is 1.08 V: the half level follows the record's own high level
    write_wake(tmp_path / "wake.dat", steps_env({}), vpd_high=1.08)
    assert wake.measure(str(tmp_path))["release_us"] == pytest.approx(2.0, abs=0.002)


@pytest.mark.parametrize("h1,h2", [(1.2, 1.0), (1.0, 1.2)])
def test_wake_release_is_the_first_fall_in_both_orders(tmp_path, h1, h2):
    # two pd pulses of unequal height: the first fall (0.8 us) is the release either way
    t = uneven_time(T_REL + 6e-6, T0 / 40, 9)
    vpd = np.interp(t, [0, 0.3e-6, 0.3e-6 + 2e-9, 0.8e-6 - 1e-9, 0.8e-6 + 1e-9, 1.2e-6,
                        1.2e-6 + 2e-9, T_REL - 1e-9, T_REL + 1e-9, 1],
                    [0, 0, h1, h1, 0, 0, h2, h2, 0, 0])
    vout = 1.5 + 0.05 * np.sin(2 * np.pi * F0 * t)
    write_wrdata(tmp_path / "wake.dat", t, vout, vpd)
    assert wake.measure(str(tmp_path))["release_us"] == pytest.approx(0.8, abs=0.002)


@pytest.mark.parametrize("case,msg", [
    ("missing", "wake.dat: missing input file"),
    ("empty", "wake.dat: empty input file"),
    ("garbled", "wake.dat: line 12: garbled"),
    ("short", "need at least 30"),
    ("nosignal", "below 1 mV"),
    ("notone", "no 15 MHz tone"),
    ("pdlow", "v(pd) is never high"),
    ("nofall", "no release"),
    ("rising_only", "no release"),
])
def test_wake_bad_inputs(tmp_path, case, msg):
    p = tmp_path / "wake.dat"
    if case == "empty":
        open(p, "w").close()
    elif case == "garbled":
        write_wake(p, steps_env({}))
        lines = open(p).readlines()
        lines[11] = lines[11].replace("e-", "x-", 1)
        open(p, "w").writelines(lines)
    elif case == "short":
        write_wake(p, steps_env({}), t_end=T_REL + 25 * T0)
    elif case == "nosignal":
        write_wake(p, lambda x: 0.0005 + 0 * x)
    elif case == "notone":
        write_wake(p, steps_env({}), f_tone=4e6)
    elif case == "pdlow":
        write_wake(p, steps_env({}), vpd_high=0.0)
    elif case == "nofall":
        t = uneven_time(4e-6, T0 / 40, 3)
        write_wrdata(p, t, 1.5 + 0.05 * np.sin(2 * np.pi * F0 * t), np.full_like(t, 1.2))
    elif case == "rising_only":
        # pd the wrong way up: low, then high from 2 us to the end
        t = uneven_time(T_REL + 6e-6, T0 / 40, 4)
        vpd = np.interp(t, [0, T_REL - 1e-9, T_REL + 1e-9, 1], [0, 0, 1.2, 1.2])
        write_wrdata(p, t, 1.5 + 0.05 * np.sin(2 * np.pi * F0 * t), vpd)
    rc, out, err = run_cli("wake.py", tmp_path)
    assert rc != 0 and out == ""
    assert msg in err and err.startswith("wake: error:")


# --- loop gain ----------------------------------------------------------------------------
def two_pole(f, t0, p1, p2):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def analytic_ugf(fun, lo, hi):
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(fun(mid)) > 1 else (lo, mid)
    return lo


def write_loop(path, f, t, layout="complex"):
    if layout == "complex":
        rows = np.column_stack((f, t.real, t.imag))
    elif layout == "complex2":
        rows = np.column_stack((f, t.real, t.imag, f, t.real, t.imag))
    else:                                 # two real vectors: freq re freq im
        rows = np.column_stack((f, t.real, f, t.imag))
    with open(path, "w") as fh:
        for r in rows:
            fh.write(" " + "  ".join(f"{c:.10e}" for c in r) + " \n")


FREQ = np.logspace(3, 10, 701)


@pytest.mark.parametrize("layout", ["complex", "complex2", "re_im"])
def test_loop_two_pole(tmp_path, layout):
    t0, p1, p2 = 1000.0, 1e4, 20e6
    write_loop(tmp_path / "loop.dat", FREQ, two_pole(FREQ, t0, p1, p2), layout)
    fu = analytic_ugf(lambda x: two_pole(x, t0, p1, p2), 1e3, 1e10)
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))   # 63.6 deg
    rc, out, err = run_cli("loopgain.py", tmp_path, "--prefix", "tia_loop_")
    assert rc == 0, err
    v = parse(out)
    assert set(v) == {"tia_loop_pm_deg", "tia_loop_ugf_mhz"}
    assert v["tia_loop_ugf_mhz"] == pytest.approx(fu / 1e6, rel=0.003)
    assert v["tia_loop_pm_deg"] == pytest.approx(pm, abs=0.3)


def test_loop_unstable_needs_unwrap(tmp_path):
    t0, ps = 1e4, (1e3, 1e6, 2e6)
    fun = lambda x: t0 / np.prod([1 + 1j * x / p for p in ps], axis=0)   # noqa: E731
    write_loop(tmp_path / "loop.dat", FREQ, fun(FREQ))
    fu = analytic_ugf(fun, 1e3, 1e10)
    pm = 180 - sum(math.degrees(math.atan(fu / p)) for p in ps)           # below 0
    v = loopgain.measure(str(tmp_path))
    assert pm < -10
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)


def piecewise_loop(pts):
    """T from (freq, |T|, phase_deg) breakpoints, log-linear between them, on a grid that
    holds every breakpoint, so the script's interpolation is exact."""
    f = np.unique(np.concatenate([np.logspace(math.log10(pts[i][0]), math.log10(pts[i + 1][0]),
                                              21) for i in range(len(pts) - 1)]))
    lf = np.log10([p[0] for p in pts])
    mag = 10 ** np.interp(np.log10(f), lf, np.log10([p[1] for p in pts]))
    ph = np.interp(np.log10(f), lf, [p[2] for p in pts])
    return f, mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("ph1,ph2", [(-120.0, -160.0), (-160.0, -120.0)])
def test_loop_first_crossing_in_both_orders(tmp_path, ph1, ph2):
    # |T|: 100 at 1 kHz -> 0.5 at 1 MHz -> 3 at 10 MHz -> 0.1 at 100 MHz
    pts = [(1e3, 100.0, -10.0), (1e6, 0.5, ph1), (1e7, 3.0, ph2), (1e8, 0.1, -200.0)]
    f, t = piecewise_loop(pts)
    write_loop(tmp_path / "loop.dat", f, t)
    frac = math.log(100) / math.log(200)
    fu = 1e3 * 10 ** (3 * frac)
    v = loopgain.measure(str(tmp_path))
    assert v["ugf_mhz"] == pytest.approx(fu / 1e6, rel=1e-3)
    assert v["pm_deg"] == pytest.approx(180 + (-10 + frac * (ph1 + 10)), abs=0.05)


def test_loop_conjugated_return_ratio_fails(tmp_path):
    write_loop(tmp_path / "loop.dat", FREQ, np.conj(two_pole(FREQ, 1000.0, 1e4, 20e6)))
    rc, out, err = run_cli("loopgain.py", tmp_path)
    assert rc != 0 and out == ""


def test_loop_real_ngspice_output():
    # tests/cases/loop_2pole.dat: ngspice 45 from tests/cases/loop_2pole.sp
    v = loopgain.measure(CASES, "loop_2pole.dat")
    t0, p1, p2 = 1000.0, 1 / (2 * math.pi * 1e3 * 16e-9), 1 / (2 * math.pi * 1e3 * 8e-12)
    fu = analytic_ugf(lambda x: two_pole(x, t0, p1, p2), 1e3, 1e10)
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    assert v["ugf_mhz"] == pytest.approx(fu / 1e6, rel=0.005)
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)


@pytest.mark.parametrize("case,msg", [
    ("missing", "loop.dat: missing input file"),
    ("empty", "loop.dat: empty input file"),
    ("garbled", "loop.dat: line 3: garbled"),
    ("low", "< 1 at the lowest frequency"),
    ("nocross", "never falls through 1"),
    ("sign", "check the sign of the return ratio"),
    ("backwards", "frequencies must be positive and rising"),
])
def test_loop_bad_inputs(tmp_path, case, msg):
    p = tmp_path / "loop.dat"
    t = two_pole(FREQ, 1000.0, 1e4, 20e6)
    if case == "empty":
        open(p, "w").close()
    elif case == "garbled":
        write_loop(p, FREQ, t)
        lines = open(p).readlines()
        lines[2] = " 1.0e+03  9.9e+02\n"
        open(p, "w").writelines(lines)
    elif case == "low":
        write_loop(p, FREQ, t / 2000)
    elif case == "nocross":
        write_loop(p, FREQ[:300], t[:300])
    elif case == "sign":
        write_loop(p, FREQ, -t)
    elif case == "backwards":
        write_loop(p, FREQ[::-1], t[::-1])
    rc, out, err = run_cli("loopgain.py", tmp_path)
    assert rc != 0 and out == ""
    assert msg in err and err.startswith("loopgain: error:")


# --- common reader ------------------------------------------------------------------------
def test_reader_header_and_comments(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("# made by hand\ntime v(out)\n 0 1\n 1 2\n\n 2 3\n")
    x, (y,) = common.read_wrdata(str(p), 1)
    assert list(x) == [0, 1, 2] and list(y) == [1, 2, 3]


def test_reader_header_only_after_data_is_garbled(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" 0 1\ntime v(out)\n 1 2\n")
    with pytest.raises(common.MeasureError, match="line 2: garbled"):
        common.read_wrdata(str(p), 1)


def test_reader_time_backwards(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" 0 1\n 2 2\n 1 3\n")
    with pytest.raises(common.MeasureError, match="goes backwards"):
        common.read_wrdata(str(p), 1)


def test_gain_changes_against_the_smallest_step():
    steps = [(20.0, 1.0e6, -60.0), (200.0, 1.0e6 * 10 ** (-0.5 / 20), -40.0),
             (800.0, 2.0e6, -20.0)]
    curve = linearity.gain_changes(steps)
    assert [c[0] for c in curve] == [20.0, 200.0, 800.0]
    assert [c[1] for c in curve] == pytest.approx([0.0, -0.5, 6.0206], abs=1e-4)
    assert [c[2] for c in curve] == [-60.0, -40.0, -20.0]


def test_gain_changes_needs_two_steps():
    with pytest.raises(linearity.MeasureError, match="need at least 2"):
        linearity.gain_changes([(20.0, 1.0e6, -60.0)])

# ------------------------------------------------------------------------------------------
# test_stress.py: stress check on records with known answers
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import stress  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
US = 1e-6

# one hv NMOS (XH) and one lv NMOS (XL) in a cell, a second hv device (XQ) for the ordering
# tests, a resistor and a wire-load capacitor that are not rated
CELL = """\
* synthetic cell for tests/test_stress.py
.subckt cell a c vdd vss
XH a g1 s1 vss sg13_hv_nmos w=1u l=1u
+ ng=1
XL vss c vss vss sg13_lv_nmos w=1u l=0.13u $ gate c, the rest at vss
XQ q1 q2 q3 q4 sg13_hv_pmos w=1u l=1u
XR1 a g1 vss rhigh w=0.5u l=10u
Cw_a a vss 5f $ wire load (est.)
.ends cell
"""
DECK = """\
synthetic bench
.include cell.spice
Vdd vdd 0 3.6
X1 a c vdd 0 cell
.control
tran 1n 50u
.endc
.end
"""


def uneven_time(t_end, step, seed):
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return np.append(t[t < t_end], t_end)


def pulse(t, t_peak, height, width=0.4 * US):
    """A triangle of the given height at t_peak, zero beyond +-width (sampled exactly)."""
    return height * np.clip(1 - np.abs(t - t_peak) / width, 0, None)


def write_raw(path, names, cols, title="synthetic"):
    """ngspice ASCII raw layout: header, Variables:, Values: with `index\\tvalue` lines."""
    npts = len(cols[0])
    with open(path, "w") as f:
        f.write(f"Title: {title}\nDate: today\nPlotname: Transient Analysis\nFlags: real\n")
        f.write(f"No. Variables: {len(names)}\nNo. Points: {npts}\nVariables:\n")
        for k, n in enumerate(names):
            kind = "time" if k == 0 else "voltage"
            f.write(f"\t{k}\t{n if k == 0 else f'v({n})'}\t{kind}\n")
        f.write("Values:\n")
        for i in range(npts):
            f.write(f" {i}\t{cols[0][i]:.15e}\n")
            for c in cols[1:]:
                f.write(f"\t{c[i]:.15e}\n")


def signals(t, swap=False, hi=3.1, lo=2.0):
    """The known waveforms.

    XH (d a, g x1.g1, s x1.s1, b 0): a = 1.0 V; s1 = 0.2 V; g1 has a 3.4 V triangle at 15 us
    (pd window: g-b 3.4, g-s 3.2, d-g 2.4) and a 3.0 V one at 27 us (active: g-b 3.0) and
    rises to 1.5 V in the ramp. XL (gate c): c is +0.8 V at 5 us (ramp) and -1.0 V at 25 us
    (active): the worst is |-1.0| in the active window (a signed maximum would say 0.8 and
    the ramp). XQ (d q1, g q2, s q3, b q4): g-b reaches `hi` at 30 us (active; the other pairs
    0.5 V less or lower) and d-g reaches `lo` at 47 us (pd; d-b lo - 0.2, d-s lo - 0.3); with
    swap the two values trade places, so the worst pair and window trade too.
    """
    if swap:
        hi, lo = lo, hi
    z = np.zeros_like(t)
    p30, p47 = pulse(t, 30 * US, 1.0), pulse(t, 47 * US, 1.0)
    g1 = (np.minimum(t / (10 * US), 1) * 1.5 * (t < 10 * US)
          + pulse(t, 15 * US, 3.4) + pulse(t, 27 * US, 3.0))
    c = pulse(t, 5 * US, 0.8) - pulse(t, 25 * US, 1.0)
    return {"a": 1.0 + z, "x1.g1": g1, "x1.s1": 0.2 + z, "c": c,
            "x1.q1": (hi - 0.5) * p30 + (lo + 1.0) * p47,
            "x1.q2": hi * p30 + 1.0 * p47,
            "x1.q3": (hi - 0.5) * p30 + 1.3 * p47,
            "x1.q4": 1.2 * p47,
            "vdd": 3.6 + z}


def with_peaks(t):
    """t with a sample exactly on every triangle's peak of signals(), so the answers are exact."""
    return np.unique(np.concatenate((t, np.array([5, 15, 25, 27, 30, 47]) * US)))


def make_case(d, drop=None, seed=3, swap=False, order=None):
    with open(os.path.join(d, "cell.spice"), "w") as f:
        f.write(CELL)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(DECK)
    t = with_peaks(uneven_time(50 * US, 0.05 * US, seed))
    sig = signals(t, swap)
    names = order or list(sig)
    names = [n for n in names if n != drop]
    write_raw(os.path.join(d, "stress.raw"), ["time"] + names, [t] + [sig[n] for n in names])
    return d


def args(d):
    return dict(sigdir=str(d), netlists=[os.path.join(str(d), "cell.spice")],
                deck=os.path.join(str(d), "deck.sp"))


def by_name(devs):
    return {r["name"]: r for r in devs}


def run_cli(d, *extra):
    cmd = [sys.executable, os.path.join(ROOT, "measure", "stress.py"), "--netlist",
           os.path.join(str(d), "cell.spice"), "--deck", os.path.join(str(d), "deck.sp"), *extra]
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    p = subprocess.run(cmd, cwd=str(d), env=env, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


# --- known answers ------------------------------------------------------------------------
def test_known_answer(tmp_path):
    values, lines, devs = stress.check(**args(make_case(tmp_path)))
    assert values["hv_max_v"] == pytest.approx(3.4, abs=1e-9)
    assert values["lv_max_v"] == pytest.approx(1.0, abs=1e-9)
    assert values["hv_over"] == 1                  # XH only (XQ's 3.1 V is under 3.3 V)
    assert values["lv_over"] == 0
    d = by_name(devs)
    h = d["x1.xh"]
    assert (h["pair"], h["win"]) == ("g-b", "pd")          # not g-s (3.2) nor d-g (2.4)
    assert h["signed"] == pytest.approx(3.4, abs=1e-9)
    assert h["when"] == pytest.approx(15 * US, abs=1e-12)
    assert h["windows"]["pd"] == (pytest.approx(3.4, abs=1e-9), "g-b")
    assert h["windows"]["active"] == (pytest.approx(3.0, abs=1e-9), "g-b")
    assert h["windows"]["ramp"][0] == pytest.approx(1.5, abs=0.02)   # last sample before 10 us
    lo = d["x1.xl"]
    assert lo["win"] == "active" and lo["v"] == pytest.approx(1.0, abs=1e-9)
    # worst pair d-g (first of the equal d-g, g-s, g-b): v(d) - v(g) = 0 - (-1.0) = +1.0
    assert lo["pair"] == "d-g" and lo["signed"] == pytest.approx(1.0, abs=1e-9)
    assert lo["windows"]["ramp"][0] == pytest.approx(0.8, abs=1e-9)
    assert lo["windows"]["pd"][0] == pytest.approx(0.0, abs=1e-9)
    assert {r["name"] for r in devs} == {"x1.xh", "x1.xl", "x1.xq"}   # resistor not rated


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pair_in_both_orders(tmp_path, swap):
    _, _, devs = stress.check(**args(make_case(tmp_path, swap=swap)))
    q = by_name(devs)["x1.xq"]
    if not swap:        # g-b 3.1 V (active) beats d-g 2.0 V (pd)
        assert (q["pair"], q["win"]) == ("g-b", "active")
    else:               # d-g 3.1 V (pd) beats g-b 2.0 V (active)
        assert (q["pair"], q["win"]) == ("d-g", "pd")
    assert q["v"] == pytest.approx(3.1, abs=1e-9)
    # with XQ at 3.1 V, the device order in the report puts XH (3.4) first either way
    rep = [ln.split()[1] for ln in stress.check(**args(tmp_path))[1][1:]]
    assert rep[:2] == ["x1.xh", "x1.xq"]


def test_hv_max_picks_larger_device_in_both_orders(tmp_path):
    # raise XQ's g-b to 3.6 V, above XH's 3.4 V: the maximum and the report's first line
    # must follow it whatever the order of the record's columns
    d = make_case(tmp_path)
    t = with_peaks(uneven_time(50 * US, 0.05 * US, 5))
    sig = signals(t, hi=3.6)
    for order in (list(sig), list(reversed(list(sig)))):
        write_raw(os.path.join(d, "stress.raw"), ["time"] + order, [t] + [sig[n] for n in order])
        values, lines, _ = stress.check(**args(d))
        assert values["hv_max_v"] == pytest.approx(3.6, abs=1e-9)
        assert values["hv_over"] == 2
        assert [ln.split()[1] for ln in lines[1:3]] == ["x1.xq", "x1.xh"]


def test_window_options_move_the_answer(tmp_path):
    d = make_case(tmp_path)
    # pd window without the 15 us triangle: the hv maximum is the active 3.0 V one
    values, _, devs = stress.check(**args(d), windows={"pd": "10:12,35:50"})
    assert values["hv_max_v"] == pytest.approx(3.1, abs=1e-9)        # now XQ's g-b
    assert by_name(devs)["x1.xh"]["v"] == pytest.approx(3.0, abs=1e-9)
    assert values["hv_over"] == 0


def test_cli_output(tmp_path):
    rc, out, err = run_cli(make_case(tmp_path))
    assert rc == 0, err
    lines = out.splitlines()
    kv = dict(ln.split(" = ") for ln in lines[:5])
    assert list(kv) == ["hv_max_v", "lv_max_v", "hv_over", "lv_over", "hv_short"]
    assert float(kv["hv_max_v"]) == pytest.approx(3.4, abs=1e-4)
    assert float(kv["lv_max_v"]) == pytest.approx(1.0, abs=1e-4)
    assert kv["hv_over"] == "1" and kv["lv_over"] == "0" and kv["hv_short"] == "0"
    rest = lines[5:]
    assert rest and all("=" not in ln for ln in rest)
    assert "x1.xh" in rest[1] and "g-b" in rest[1] and " pd " in rest[1]


def test_real_ngspice_record():
    """tests/cases/stress_small: XM1 holds vdd (3.6 V) drain to gate and bulk while off (only
    drain to gate counts); XL1 1.2 V."""
    deck = os.path.join(CASES, "stress_small.sp")
    values, _, devs = stress.check(CASES, "stress_small.raw", [deck], deck,
                                   {"ramp": "0:1", "pd": "1:2", "active": "2:3"})
    d = by_name(devs)
    assert values["hv_max_v"] == pytest.approx(3.6, abs=2e-3)
    assert values["lv_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert (values["hv_over"], values["lv_over"]) == (1, 0)
    assert d["x1.xm1"]["pair"] == "d-g"
    assert d["x1.xm1"]["windows"]["pd"] == (pytest.approx(3.6, abs=2e-3), "d-g")
    assert d["x1.xm2"]["windows"]["active"] == (pytest.approx(1.2, abs=1e-6), "g-s")


# --- junctions and lengths ----------------------------------------------------------------
RATED = """\
* synthetic cell: junction pairs and rated lengths
.subckt cell a c vdd vss
XJ  a   vss vss vss sg13_hv_nmos w=1u l=0.6u
XP  vss vdd vdd vdd sg13_hv_pmos w=1u l=500n
XS1 vss vss vss vss sg13_hv_nmos w=1u l=0.5u
XS2 vss vss vss vss sg13_hv_pmos w=1u l=0.45e-6
XL  c   vss vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
"""


def make_rated(d, a_volts=3.6, c_volts=1.0, cell=RATED):
    with open(os.path.join(d, "cell.spice"), "w") as f:
        f.write(cell)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(DECK)
    t = np.linspace(0, 50 * US, 501)
    sig = {"a": a_volts + 0 * t, "c": c_volts + 0 * t, "vdd": 3.6 + 0 * t}
    write_raw(os.path.join(d, "stress.raw"), ["time"] + list(sig), [t] + list(sig.values()))
    return d


def test_hv_junctions_left_out_lv_junctions_counted(tmp_path):
    # XJ: drain 3.6 V over source, gate and bulk at vss: d-s and d-g count (3.6), d-b does not
    values, _, devs = stress.check(**args(make_rated(tmp_path)))
    d = by_name(devs)
    assert d["x1.xj"]["v"] == pytest.approx(3.6) and d["x1.xj"]["pair"] in ("d-g", "d-s")
    assert all(p != "d-b" and p != "s-b" for p in
               (w[1] for w in d["x1.xj"]["windows"].values()))
    # XP: gate, well and source at vdd, drain at vss: d-g and d-s count
    assert d["x1.xp"]["v"] == pytest.approx(3.6) and d["x1.xp"]["pair"] in ("d-g", "d-s")
    # XL: only its drain (c) is high, so only d-b, d-g and d-s see it; the junction counts
    assert d["x1.xl"]["v"] == pytest.approx(1.0)
    assert values["lv_max_v"] == pytest.approx(1.0)


def test_hv_drain_to_bulk_alone_passes(tmp_path):
    # an hv NMOS whose drain alone is high against source, gate and bulk would fail d-s; with
    # its source and gate on the drain it sees 3.6 V drain to bulk only, which is not rated
    cell = RATED.replace("XJ  a   vss vss vss", "XJ  a   a   a   vss")
    values, _, devs = stress.check(**args(make_rated(tmp_path, cell=cell)))
    assert by_name(devs)["x1.xj"]["v"] == pytest.approx(3.6)       # g-b: gate at a
    cell = RATED.replace("XJ  a   vss vss vss sg13_hv_nmos", "XJ  a   a   a   a   sg13_hv_nmos")
    _, _, devs = stress.check(**args(make_rated(tmp_path, cell=cell)))
    assert by_name(devs)["x1.xj"]["v"] == pytest.approx(0.0)


def test_short_hv_devices_fail_whatever_their_voltages(tmp_path):
    values, lines, devs = stress.check(**args(make_rated(tmp_path, a_volts=0.0)))
    d = by_name(devs)
    assert values["hv_short"] == 2
    assert d["x1.xs1"]["short"] and d["x1.xs2"]["short"]
    assert not d["x1.xj"]["short"] and not d["x1.xp"]["short"]      # exactly at 0.6 and 0.5 um
    assert not d["x1.xl"]["short"]                                   # lv has no length rule
    assert [ln.split()[1] for ln in lines if "short:" in ln] == ["x1.xs1", "x1.xs2"]


@pytest.mark.parametrize("length, short", [("0.59u", 1), ("0.61u", 0), ("590n", 1),
                                           ("6e-7", 0)])
def test_length_units(tmp_path, length, short):
    cell = RATED.replace("XS1 vss vss vss vss sg13_hv_nmos w=1u l=0.5u",
                         f"XS1 vss vss vss vss sg13_hv_nmos w=1u l={length}")
    values, _, _ = stress.check(**args(make_rated(tmp_path, cell=cell)))
    assert values["hv_short"] == short + 1                            # XS2 stays short


def test_missing_length(tmp_path):
    cell = RATED.replace("w=1u l=0.5u", "w=1u")
    d = make_rated(tmp_path, cell=cell)
    fails(d, "no l= parameter")


def test_garbled_length(tmp_path):
    cell = RATED.replace("l=0.5u", "l=half")
    d = make_rated(tmp_path, cell=cell)
    fails(d, "garbled number")


# --- failures -----------------------------------------------------------------------------
def fails(d, match, *extra):
    rc, out, err = run_cli(d, *extra)
    assert rc != 0
    assert out == ""                     # never a value when the check cannot run
    assert match in err, err


def test_missing_node(tmp_path):
    fails(make_case(tmp_path, drop="x1.s1"), "x1.s1")


def test_garbled_line(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "stress.raw")
    lines = open(p).read().splitlines()
    k = lines.index("Values:") + 40
    lines[k] = "\t3.2e-0x"
    open(p, "w").write("\n".join(lines) + "\n")
    fails(d, "garbled")


def test_truncated_file(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "stress.raw")
    text = open(p).read()
    open(p, "w").write(text[: len(text) - 200])
    fails(d, "truncated")


def test_missing_file(tmp_path):
    d = make_case(tmp_path)
    os.remove(os.path.join(d, "stress.raw"))
    fails(d, "missing input file")


def test_empty_file(tmp_path):
    d = make_case(tmp_path)
    open(os.path.join(d, "stress.raw"), "w").close()
    fails(d, "empty input file")


def test_binary_record(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "stress.raw")
    text = open(p).read().split("Values:")[0]
    open(p, "wb").write(text.encode() + b"Binary:\n" + bytes(range(256)))
    fails(d, "binary raw file")


def test_garbled_variable_line(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "stress.raw")
    lines = open(p).read().splitlines()
    k = next(i for i, ln in enumerate(lines) if "v(x1.s1)" in ln)
    lines[k] = "\tv(x1.s1)"
    open(p, "w").write("\n".join(lines) + "\n")
    fails(d, "garbled variable line")


def test_empty_netlist(tmp_path):
    d = make_case(tmp_path)
    open(os.path.join(d, "cell.spice"), "w").close()
    fails(d, "unknown device model 'cell'")


def test_missing_netlist(tmp_path):
    d = make_case(tmp_path)
    os.remove(os.path.join(d, "cell.spice"))
    fails(d, "missing netlist file")


def test_unknown_model(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "cell.spice")
    open(p, "w").write(CELL.replace("sg13_hv_pmos", "sg13_hv_pmos_x"))
    fails(d, "unknown device model 'sg13_hv_pmos_x'")


def test_mos_with_three_nodes(tmp_path):
    d = make_case(tmp_path)
    p = os.path.join(d, "cell.spice")
    open(p, "w").write(CELL.replace("XQ q1 q2 q3 q4", "XQ q1 q2 q3"))
    fails(d, "needs 4 nodes")


def test_empty_window(tmp_path):
    d = make_case(tmp_path)
    fails(d, "empty window", "--active", "20.0001:20.0002")


def test_window_outside_record(tmp_path):
    fails(make_case(tmp_path), "not inside the record", "--pd", "10:20,35:60")


def test_bench_saves_every_node():
    """benches/stress.sp's save list covers every node of the project's circuits: after a
    netlist change, run python3 measure/stress.py --update-deck."""
    want = stress.save_lines()
    text = open(os.path.join(ROOT, "benches", "stress.sp")).read().splitlines()
    i = text.index(stress.SAVE_BEGIN)
    j = text.index(stress.SAVE_END, i)
    assert text[i + 1:j] == want

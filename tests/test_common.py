# ------------------------------------------------------------------------------------------
# test_common.py: wrdata and raw-file readers, tone analysis
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import common  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COMPLEX_RAW = os.path.join(CASES, "model", "line_small.raw")
REAL_RAW = os.path.join(CASES, "stress_small.raw")
F0 = 15e6
T0 = 1 / F0


def uneven_time(t_end, step, seed):
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return np.append(t[t < t_end], t_end)


def write_rows(path, rows):
    with open(path, "w") as f:
        for r in rows:
            f.write(" " + "  ".join(f"{c:.10e}" for c in r) + " \n")


# --- tone analysis ------------------------------------------------------------------------
def test_tone_amplitudes_known_answer():
    t = uneven_time(25 * T0, T0 / 200, 11)
    w = 2 * np.pi * F0 * t
    y = 0.3 + 0.5 * np.sin(w + 0.2) + 0.05 * np.sin(2 * w - 1.0) + 0.02 * np.cos(3 * w)
    amps, rms = common.tone_amplitudes(t, y, F0, 20)

    # peak amplitudes, not peak-to-peak or rms
    assert amps[0] == pytest.approx(0.5, rel=2e-3)
    assert amps[1] == pytest.approx(0.05, rel=2e-2)
    assert amps[2] == pytest.approx(0.02, rel=5e-2)
    assert max(amps[3:]) < 1e-3
    assert rms == pytest.approx(math.sqrt((0.5 ** 2 + 0.05 ** 2 + 0.02 ** 2) / 2), rel=2e-3)
    assert common.tone_seen(amps, rms)


def test_tone_off_frequency_not_seen():
    t = uneven_time(25 * T0, T0 / 200, 12)
    y = 0.5 * np.sin(2 * np.pi * 10e6 * t)
    amps, rms = common.tone_amplitudes(t, y, F0, 20)
    assert not common.tone_seen(amps, rms)


@pytest.mark.parametrize("early,late", [(0.5, 0.2), (0.2, 0.5)])
def test_tone_uses_the_last_periods_in_both_orders(early, late):
    t = uneven_time(40 * T0, T0 / 200, 13)
    amp = np.where(t < 20 * T0, early, late)
    amps, _ = common.tone_amplitudes(t, amp * np.sin(2 * np.pi * F0 * t), F0, 20)
    assert amps[0] == pytest.approx(late, rel=5e-3)


def test_tone_record_too_short():
    t = uneven_time(10 * T0, T0 / 200, 14)
    with pytest.raises(common.MeasureError, match="need 20"):
        common.tone_amplitudes(t, np.sin(2 * np.pi * F0 * t), F0, 20)


# --- column layouts -----------------------------------------------------------------------
def test_drop_repeated_x_real_and_complex():
    x = np.array([1.0, 2.0, 3.0])
    a, b = np.array([4.0, 5.0, 6.0]), np.array([7.0, 8.0, 9.0])
    real = common.drop_repeated_x(np.column_stack((x, a, x, b)))
    assert real.tolist() == np.column_stack((x, a, b)).tolist()
    cplx = common.drop_repeated_x(np.column_stack((x, a, b, x, b, a)))
    assert cplx.tolist() == np.column_stack((x, a, b, b, a)).tolist()

    # x y1 y2 y3 where y2 differs from x: nothing is dropped
    plain = np.column_stack((x, a, b, a))
    assert common.drop_repeated_x(plain).tolist() == plain.tolist()


@pytest.mark.parametrize("first,second", [(5.0, 7.0), (7.0, 5.0)])
def test_repeated_time_point_keeps_the_first_in_both_orders(tmp_path, first, second):
    p = tmp_path / "x.dat"
    write_rows(p, [(0, 1), (1, first), (1, second), (2, 3)])
    x, (y,) = common.read_wrdata(str(p), 1)
    assert x.tolist() == [0, 1, 2] and y.tolist() == [1, first, 3]


def test_too_few_vectors(tmp_path):
    p = tmp_path / "x.dat"
    write_rows(p, [(0, 1, 0, 2), (1, 2, 1, 3)])
    with pytest.raises(common.MeasureError, match="need x and 3 vector"):
        common.read_wrdata(str(p), 3)


# --- bad inputs ---------------------------------------------------------------------------
@pytest.mark.parametrize("text,msg", [
    (None, "missing input file"),
    ("", "empty input file"),
    ("# a comment only\n\n", "empty input file"),
    (" 0 1\n 1 2x\n", "line 2: garbled, not numeric"),
    (" 0 1\n 1\n", "line 2: garbled, 1 columns"),
    (" 0 1\n 1 nan\n", "line 2: garbled, non-finite"),
    (" 0 1\n 1 inf\n", "line 2: garbled, non-finite"),
])
def test_read_table_bad_inputs(tmp_path, text, msg):
    p = tmp_path / "x.dat"
    if text is not None:
        p.write_text(text)
    with pytest.raises(common.MeasureError, match=msg):
        common.read_table(str(p))


def test_read_table_too_few_columns(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" 0 1\n 1 2\n")
    with pytest.raises(common.MeasureError, match="2 columns, need at least 3"):
        common.read_table(str(p), min_cols=3)


def test_single_point(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" 0 1\n 0 1\n")
    with pytest.raises(common.MeasureError, match="only 1 distinct points"):
        common.read_wrdata(str(p), 1)


def test_emit_format(capsys):
    common.emit({"a": 1.0 / 3, "b": 2e-9}, "p_")
    assert capsys.readouterr().out == "p_a = 0.333333\np_b = 2e-09\n"


# --- raw files ----------------------------------------------------------------------------
def test_read_raw_complex_known_answer():
    names, data = common.read_raw(COMPLEX_RAW)
    assert names == ["frequency", "v(fb)", "i(vin)"]
    assert data.shape == (3, 3) and np.iscomplexobj(data)
    assert np.allclose(data[:, 0], [1e5, 1e6, 1e7], rtol=1e-15, atol=0)
    assert np.allclose(data[:, 1], [1, 1, 0.5 - 0.25j], rtol=1e-15, atol=0)
    assert np.allclose(data[:, 2], [-1e-6 + 3e-9j, -0.999e-6 + 3e-8j, -9e-7 - 2e-7j],
                       rtol=1e-15, atol=0)


def test_read_raw_real_known_answer():
    # a transient written by ngspice 45
    names, data = common.read_raw(REAL_RAW)
    assert names == ["time", "v(a)", "v(vdd)", "v(x1.mid)", "v(y)"]
    assert data.shape == (167, 5) and data.dtype == np.float64
    assert data[1, 0] == 1e-10 and data[1, 2] == 3.6e-4
    assert data[1, 3] == 4.122554374613150e-07


def edited(tmp_path, old, new, source=COMPLEX_RAW):
    text = open(source).read()
    assert old in text
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old,new,msg", [
    ("No. Variables: 3", "No. Variables: three", "garbled header"),
    ("No. Points: 3\n", "", "garbled header"),
    ("Flags: complex", "Flags: odd", "neither real nor complex"),
    ("Values:\n", "Data:\n", "no 'Values:' section"),
    ("Variables:\n", "Vectors:\n", "no 'Variables:' section"),
    ("\t2\ti(vin)\tcurrent\n", "", "2 variables listed, header says 3"),
    ("\t1\tv(fb)\tvoltage\n", "\tv(fb)\tvoltage\n", "garbled variable line"),
    ("-9.000000000000000e-07,", "-9.0O0e-07,", "not numeric"),
    ("5.000000000000000e-01,-2.500000000000000e-01", "5.0e-01", "not numeric"),
    ("-9.000000000000000e-07,", "nan,", "non-finite"),
    (" 1\t1.000000000000000e+06", " 7\t1.000000000000000e+06", "out of sequence"),
    ("-2.000000000000000e-07\n", "-2.000000000000000e-07\n\nPlotname: AC Analysis\n",
     "more than one plot"),
])
def test_read_raw_garbled(tmp_path, old, new, msg):
    with pytest.raises(common.MeasureError, match=msg):
        common.read_raw(edited(tmp_path, old, new))


def test_read_raw_comma_in_real_record(tmp_path):
    path = edited(tmp_path, "\t3.600000000000000e-04\n", "\t3.6e-04,0\n", REAL_RAW)
    with pytest.raises(common.MeasureError, match="not numeric: '3.6e-04,0'"):
        common.read_raw(path)


def test_read_raw_truncated(tmp_path):
    lines = open(COMPLEX_RAW).read().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(common.MeasureError, match="garbled or truncated, 10 values where"):
        common.read_raw(str(path))


def test_read_raw_missing_empty_and_binary(tmp_path):
    with pytest.raises(common.MeasureError, match="missing input file"):
        common.read_raw(str(tmp_path / "none.raw"))
    empty = tmp_path / "empty.raw"
    empty.write_text("\n")
    with pytest.raises(common.MeasureError, match="empty input file"):
        common.read_raw(str(empty))
    binary = tmp_path / "binary.raw"
    head = open(REAL_RAW).read().split("Values:")[0]
    binary.write_bytes(head.encode() + b"Binary:\n" + bytes(range(256)))
    with pytest.raises(common.MeasureError, match="binary raw file"):
        common.read_raw(str(binary))

"""Shared input handling for the measure/ post scripts.

ngspice `wrdata` writes one line per point: with one real vector `x y`, with N real vectors
`x y1 x y2 ... x yN` (the x column repeated before each vector), and a complex vector as
`x re im`. Lines starting with '#' are comments (case files carry one saying how they were
made); a first line of vector names (from `set wr_vecnames`) is accepted. Anything else that
does not parse is an error: the scripts never guess and never print a default value.
"""

import os

import numpy as np


class MeasureError(Exception):
    """An input is missing, empty, garbled or does not hold what the figure needs."""


def signoff_dir(path=None):
    """The input folder: the argument, else $SIGNOFF_DIR, else the current folder."""
    return path if path is not None else os.environ.get("SIGNOFF_DIR", ".")


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def read_table(path, min_cols=1):
    """All data lines of a whitespace-separated numeric file as a 2-D float array.

    Raises MeasureError naming the file and line on: a missing file, no data lines, a token
    that is not a number (except a vector-name header as the first line), a line whose
    column count differs from the first data line's, or a non-finite value.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing input file")
    rows, ncol, first = [], None, True
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            toks = s.split()
            if first and is_header(toks):
                first = False
                ncol = len(toks)          # vector-name header: fixes the column count
                continue
            first = False
            try:
                vals = [float(t) for t in toks]
            except ValueError:
                raise MeasureError(f"{path}: line {n}: garbled, not numeric: {s[:60]!r}")
            if ncol is None:
                ncol = len(vals)
            if len(vals) != ncol:
                raise MeasureError(f"{path}: line {n}: garbled, {len(vals)} columns where "
                                   f"the file has {ncol}")
            if not all(np.isfinite(vals)):
                raise MeasureError(f"{path}: line {n}: garbled, non-finite value: {s[:60]!r}")
            rows.append(vals)
    if not rows:
        raise MeasureError(f"{path}: empty input file (no data lines)")
    a = np.array(rows, dtype=float)
    if a.shape[1] < min_cols:
        raise MeasureError(f"{path}: {a.shape[1]} columns, need at least {min_cols}")
    return a


def is_header(toks):
    """A vector-name header: no token is a number, every one holds a letter (time, v(out))."""
    return all(not _is_number(t) and any(c.isalpha() for c in t) for t in toks)


def drop_repeated_x(a):
    """Drop the x column that wrdata repeats before each vector.

    Period 2 (`x y x y ...`, real vectors) is tried first, then period 3 (`x re im x re im`,
    complex vectors). Returns the array with x once in column 0 followed by the data columns.
    """
    ncol = a.shape[1]
    for p in (2, 3):
        if ncol >= 2 * p and ncol % p == 0:
            if all(np.array_equal(a[:, k], a[:, 0]) for k in range(p, ncol, p)):
                keep = [0] + [k for k in range(ncol) if k % p != 0]
                return a[:, keep]
    return a


def read_wrdata(path, nvec):
    """x and nvec data columns from a wrdata file, x strictly rising (exact repeats merged).

    Accepts `x y1 y2 ...` and the repeated-x form. Fails on too few columns and on x that
    goes backwards.
    """
    a = drop_repeated_x(read_table(path))
    if a.shape[1] < 1 + nvec:
        raise MeasureError(f"{path}: {a.shape[1]} distinct columns, need x and {nvec} "
                           f"vector(s)")
    x = a[:, 0]
    if np.any(np.diff(x) < 0):
        k = int(np.argmax(np.diff(x) < 0))
        raise MeasureError(f"{path}: garbled, x column goes backwards after x = {x[k]:.6g}")
    keep = np.concatenate(([True], np.diff(x) > 0))       # a repeated time point: keep first
    a = a[keep]
    if len(a) < 2:
        raise MeasureError(f"{path}: only {len(a)} distinct points")
    return a[:, 0], [a[:, 1 + k] for k in range(nvec)]


def tone_amplitudes(t, y, f0, periods, nharm=5, per_period=256, label=""):
    """Peak amplitudes of f0 and its harmonics 1..nharm over the last `periods` whole periods.

    The record is resampled (linear interpolation) onto a uniform grid of per_period points
    per period, so the DFT bins fall exactly on k*f0. Returns (amps[1..nharm], ac_rms) where
    amps[0] is the fundamental and ac_rms is the rms of the signal less its mean.
    """
    span = periods / f0
    t1 = t[-1]
    t0 = t1 - span
    if t0 < t[0] - 1e-12 * span:
        raise MeasureError(f"{label}record is {(t[-1] - t[0]) * f0:.2f} periods of "
                           f"{f0 / 1e6:g} MHz long, need {periods}")
    m = int(periods * per_period)
    tg = t0 + np.arange(m) * (span / m)
    yg = np.interp(tg, t, y)
    ph = 2 * np.pi * f0 * (tg - t0)
    amps = np.array([2.0 / m * abs(np.sum(yg * np.exp(-1j * k * ph)))
                     for k in range(1, nharm + 1)])
    ac_rms = float(np.sqrt(np.mean((yg - yg.mean()) ** 2)))
    return amps, ac_rms


def tone_seen(amps, ac_rms):
    """True when the fundamental carries at least half of the AC power."""
    return ac_rms > 0 and (amps[0] ** 2 / 2) >= 0.5 * ac_rms ** 2


def emit(values, prefix=""):
    """Print `name = number` lines."""
    for k, v in values.items():
        print(f"{prefix}{k} = {v:.6g}")

# ------------------------------------------------------------------------------------------
# common.py: wrdata and raw-file reading, tone analysis
# ------------------------------------------------------------------------------------------

import math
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

    Lines starting with '#' are skipped and a first line of vector names (`set wr_vecnames`)
    is accepted. Any other line that does not parse raises MeasureError naming the file and
    line, because a guessed or default value must never reach a figure.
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
                ncol = len(toks)          # header fixes the column count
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

    Real vectors come as `x y1 x y2 ...` and complex ones as `x re im x re im ...`; the
    result holds x once in column 0, then the data columns.
    """
    ncol = a.shape[1]
    for p in (2, 3):
        if ncol >= 2 * p and ncol % p == 0:
            if all(np.array_equal(a[:, k], a[:, 0]) for k in range(p, ncol, p)):
                keep = [0] + [k for k in range(ncol) if k % p != 0]
                return a[:, keep]
    return a


def read_wrdata(path, nvec):
    """x and nvec data columns from a wrdata file (`x y1 y2 ...` or the repeated-x form).

    A repeated x point keeps its first sample. An x column that goes backwards is an error.
    """
    a = drop_repeated_x(read_table(path))
    if a.shape[1] < 1 + nvec:
        raise MeasureError(f"{path}: {a.shape[1]} distinct columns, need x and {nvec} "
                           f"vector(s)")
    x = a[:, 0]
    if np.any(np.diff(x) < 0):
        k = int(np.argmax(np.diff(x) < 0))
        raise MeasureError(f"{path}: garbled, x column goes backwards after x = {x[k]:.6g}")
    keep = np.concatenate(([True], np.diff(x) > 0))       # repeated point, first kept
    a = a[keep]
    if len(a) < 2:
        raise MeasureError(f"{path}: only {len(a)} distinct points")
    return a[:, 0], [a[:, 1 + k] for k in range(nvec)]


# --- ngspice raw files --------------------------------------------------------------------
def read_raw(path):
    """(names, data) of an ngspice ASCII raw file (`set filetype=ascii`) holding one plot.

    Names are lower case as written (time, v(out), i(vin)). data has one column a vector,
    the scale first, and is complex when the plot's flags say complex.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing input file")
    with open(path, "rb") as f:
        blob = f.read()
    if not blob.strip():
        raise MeasureError(f"{path}: empty input file")
    binary, values_at = blob.find(b"\nBinary:"), blob.find(b"\nValues:")
    if binary >= 0 and (values_at < 0 or binary < values_at):
        raise MeasureError(f"{path}: a binary raw file; the bench must `set filetype=ascii`")
    if values_at < 0:
        raise MeasureError(f"{path}: garbled, no 'Values:' section (not an ASCII raw file)")
    text = blob.decode("latin-1")
    head, values = text[:values_at].splitlines(), text[values_at + len("\nValues:"):]

    # header
    info, k = {}, 0
    while k < len(head) and not head[k].startswith("Variables:"):
        key, sep, value = head[k].partition(":")
        if sep:
            info[key.strip().lower()] = value.strip()
        k += 1
    if k == len(head):
        raise MeasureError(f"{path}: garbled, no 'Variables:' section")
    flags = info.get("flags", "").lower().split()
    if not {"real", "complex"} & set(flags):
        raise MeasureError(f"{path}: garbled header, flags {info.get('flags')!r} are neither "
                           f"real nor complex")
    complex_data = "complex" in flags
    try:
        count = int(info["no. variables"])
        points = int(info["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: garbled header, no valid 'No. Variables'/'No. Points'")
    if count < 1 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points, nothing to read")

    # variables
    names = []
    for line in head[k + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise MeasureError(f"{path}: garbled variable line: {line.strip()[:60]!r}")
        names.append(words[1].lower())
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    # values, each point its index and then one value a variable
    if "\nPlotname:" in values:
        raise MeasureError(f"{path}: more than one plot; write one plot a file")
    words = values.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: garbled or truncated, {len(words)} values where "
                           f"{points} points of {count} variables need {points * (count + 1)}")
    cells = np.array(words, dtype=object).reshape(points, count + 1)
    if [str(n) for n in range(points)] != list(cells[:, 0]):
        raise MeasureError(f"{path}: garbled, point indices out of sequence")
    try:
        if complex_data:
            pairs = [cell.split(",") for cell in cells[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            parts = np.array(pairs, dtype=float)
            data = (parts[:, 0] + 1j * parts[:, 1]).reshape(points, count)
        else:
            data = np.array(cells[:, 1:], dtype=float)
    except ValueError:
        bad = next(cell for cell in cells[:, 1:].ravel() if not _is_value(cell, complex_data))
        raise MeasureError(f"{path}: garbled, not numeric: {bad[:40]!r}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: garbled, non-finite value in the record")
    return names, data


def _is_value(cell, complex_data):
    parts = cell.split(",")
    if len(parts) != (2 if complex_data else 1):
        return False
    return all(_is_number(part) for part in parts)


def period_amplitudes(t, v, t0, n, f0):
    """Peak-to-peak of v in n whole periods of f0 from t0; also the fewest samples in one."""
    period = 1.0 / f0
    amps, fewest = [], None
    for k in range(n):
        a, b = t0 + k * period, t0 + (k + 1) * period
        inside = (t > a) & (t < b)
        vals = np.concatenate((v[inside], np.interp([a, b], t, v)))
        amps.append(float(np.max(vals) - np.min(vals)))
        cnt = int(np.count_nonzero(inside))
        fewest = cnt if fewest is None else min(fewest, cnt)
    return np.array(amps), fewest


def whole_periods(t_end, t0, f0):
    """Whole periods of f0 from t0 to t_end."""
    return int(math.floor((t_end - t0) * f0 * (1 + 1e-12)))


def tone_amplitudes(t, y, f0, periods, nharm=5, per_period=256, label=""):
    """Peak amplitudes of harmonics 1..nharm of f0 over the last whole periods, and ac rms.

    The record is resampled linearly onto a uniform grid so that the DFT bins fall exactly
    on k*f0, because the simulator's time steps are uneven.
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

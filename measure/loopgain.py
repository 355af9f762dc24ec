#!/usr/bin/env python3
"""Unity-gain frequency and phase margin of a loop from its complex return ratio T(f).

Input $SIGNOFF_DIR/loop.dat (option --file; folder: $SIGNOFF_DIR, default the current one),
from an ngspice AC run, `wrdata loop.dat T` with T complex:

    freq re(T) im(T)                       one complex vector
    freq re(T) im(T) freq re(U) im(U)      more complex vectors: the x column repeats
    freq re(T) freq im(T)                  two real vectors real(T), imag(T)

After the repeated x columns are dropped, column 0 is the frequency (Hz, rising, > 0),
columns 1 and 2 are re(T) and im(T). T is the return ratio: positive real and large at low
frequency for negative feedback (its phase then starts near 0 and lags).

  ugf_mhz  the first frequency where |T| falls through 1, interpolated linearly in
           log|T| against log f
  pm_deg   180 + phase(T) at the UGF in degrees, phase unwrapped from the lowest frequency
           and interpolated linearly in log f

Prints `<prefix>pm_deg = X` and `<prefix>ugf_mhz = Y` (option --prefix, default none).
Exits non-zero with a message on stderr on a missing, empty or garbled input, when |T| is
below 1 at the lowest frequency, when |T| never crosses 1, or when T at the lowest frequency
is not near positive real (phase beyond +-90 deg: a sign or a broken loop).
"""

import argparse
import math
import os
import sys

import numpy as np

try:
    from . import common
except ImportError:                      # run as a script
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common

MeasureError = common.MeasureError


def read_loop(path):
    """freq, complex T from loop.dat (see the module docstring for the format)."""
    a = common.drop_repeated_x(common.read_table(path))
    if a.shape[1] < 3:
        raise MeasureError(f"{path}: garbled, {a.shape[1]} distinct columns, expected "
                           f"`freq re(T) im(T)`")
    f = a[:, 0]
    if len(f) < 2:
        raise MeasureError(f"{path}: only {len(f)} frequency point(s)")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: garbled, frequencies must be positive and rising")
    return f, a[:, 1] + 1j * a[:, 2]


def measure(sigdir=None, fname="loop.dat"):
    """{'pm_deg', 'ugf_mhz'}; raises MeasureError with the reason."""
    path = os.path.join(common.signoff_dir(sigdir), fname)
    f, t = read_loop(path)
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] < 1:
        raise MeasureError(f"{path}: |T| = {mag[0]:.3g} < 1 at the lowest frequency "
                           f"{f[0]:.3g} Hz: no loop gain")
    if abs(ph[0]) > 90:
        raise MeasureError(f"{path}: T at the lowest frequency has phase {ph[0]:.1f} deg, "
                           f"not near positive real: check the sign of the return ratio")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"{path}: |T| never falls through 1 up to {f[-1]:.3g} Hz "
                           f"(|T| = {mag[-1]:.3g} there)")
    j = int(below[0])                     # first point below 1; j-1 is at or above 1
    i = j - 1
    x = np.log(f[i:j + 1])
    y = np.log(mag[i:j + 1])
    frac = (0.0 - y[0]) / (y[1] - y[0])
    xu = x[0] + frac * (x[1] - x[0])
    phu = ph[i] + frac * (ph[j] - ph[i])
    return {"pm_deg": 180.0 + phu, "ugf_mhz": math.exp(xu) / 1e6}


def main(argv=None):
    ap = argparse.ArgumentParser(description="UGF and phase margin from a return ratio")
    ap.add_argument("--file", default="loop.dat", help="input file name in the folder")
    ap.add_argument("--prefix", default="", help="prefix for the printed names")
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    a = ap.parse_args(argv)
    try:
        values = measure(a.dir, a.file)
    except MeasureError as e:
        print(f"loopgain: error: {e}", file=sys.stderr)
        return 1
    common.emit(values, a.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())

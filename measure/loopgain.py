#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# loopgain.py: unity-gain frequency and phase margin of a return ratio
# ------------------------------------------------------------------------------------------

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
HELP = """\
input: ngspice `wrdata loop.dat T` of the complex return ratio T from an AC run, as
`freq re(T) im(T)`, with more complex vectors repeating the freq column, or as two real
vectors `freq re(T) freq im(T)`. T must be large and near positive real at the lowest
frequency.

printed:
  pm_deg             180 + phase(T) at the UGF, phase unwrapped from the lowest frequency
  ugf_mhz            first frequency where |T| falls through 1, log-log interpolated
"""


def read_loop(path):
    """freq and complex T, with the repeated freq columns dropped."""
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
    j = int(below[0])                     # first point below 1
    i = j - 1
    x = np.log(f[i:j + 1])
    y = np.log(mag[i:j + 1])
    frac = (0.0 - y[0]) / (y[1] - y[0])
    xu = x[0] + frac * (x[1] - x[0])
    phu = ph[i] + frac * (ph[j] - ph[i])
    if phu > ph[0]:
        raise MeasureError(f"{path}: T leads by {phu - ph[0]:.1f} deg at the crossover: "
                           f"check the sign of its imaginary part")
    return {"pm_deg": 180.0 + phu, "ugf_mhz": math.exp(xu) / 1e6}


def main(argv=None):
    ap = argparse.ArgumentParser(description="UGF and phase margin from a return ratio",
                                 epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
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

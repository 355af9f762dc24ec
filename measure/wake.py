#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# wake.py: settling time of the output tone after power-down release
# ------------------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

try:
    from . import common
except ImportError:                      # run as a script
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common

MeasureError = common.MeasureError
MIN_CYCLES = 30
FINAL_CYCLES = 10
MIN_SAMPLES = 16          # per cycle, for a peak-to-peak good to a few tenths of a dB
MIN_FINAL_V = 1e-3
HELP = """\
input: ngspice `wrdata wake.dat v(out) v(pd)`, as `time vout time vpd` or `time vout vpd`.
The release is the first fall of v(pd) through half its highest level. Each whole period
of f0 after it has an amplitude, the peak-to-peak of v(out), and the final amplitude is the
mean of the last 10 periods (at least 30 are needed).

printed:
  settle_us          end of the last period outside 1 dB of final, from the release
  release_us         release time
  final_pp_mv        final amplitude
"""


def release_time(t, vpd, path):
    """First falling crossing of half the high level of v(pd), after it has been high."""
    high = float(np.max(vpd))
    if high <= 0:
        raise MeasureError(f"{path}: v(pd) is never high (max {high:.3g} V)")
    half = 0.5 * high
    above = vpd >= half
    was_high = np.maximum.accumulate(above)
    for i in range(1, len(t)):
        if was_high[i - 1] and above[i - 1] and not above[i]:
            f = (vpd[i - 1] - half) / (vpd[i - 1] - vpd[i])
            return t[i - 1] + f * (t[i] - t[i - 1])
    raise MeasureError(f"{path}: v(pd) never falls through {half:.3g} V (half its high "
                       f"level) after being high: no release")


def measure(sigdir=None, f0=15e6, fname="wake.dat"):
    """{'settle_us', 'release_us', 'final_pp_mv'}; raises MeasureError with the reason."""
    if f0 <= 0:
        raise MeasureError(f"bad option: f0 = {f0:g} Hz")
    path = os.path.join(common.signoff_dir(sigdir), fname)
    t, (v, vpd) = common.read_wrdata(path, 2)
    t_r = release_time(t, vpd, path)
    n = common.whole_periods(t[-1], t_r, f0)
    amps, fewest = common.period_amplitudes(t, v, t_r, n, f0)
    if len(amps) < MIN_CYCLES:
        raise MeasureError(f"{path}: {len(amps)} whole cycles of {f0 / 1e6:g} MHz after the "
                           f"release at {t_r * 1e6:.4g} us, need at least {MIN_CYCLES}")
    if fewest < MIN_SAMPLES:
        raise MeasureError(f"{path}: a cycle holds only {fewest} samples, need "
                           f"{MIN_SAMPLES} (lower the bench's maximum time step)")
    final = float(np.mean(amps[-FINAL_CYCLES:]))
    if final < MIN_FINAL_V:
        raise MeasureError(f"{path}: final amplitude {final * 1e3:.3g} mV pp is below 1 mV: "
                           f"no signal")
    h, rms = common.tone_amplitudes(t, v, f0, FINAL_CYCLES, label=f"{path}: ")
    if not common.tone_seen(h, rms):
        raise MeasureError(f"{path}: no {f0 / 1e6:g} MHz tone in the last {FINAL_CYCLES} "
                           f"cycles (fundamental {h[0]:.3g} V peak, ac rms {rms:.3g} V)")
    with np.errstate(divide="ignore"):
        dev = 20 * np.log10(np.maximum(amps, 1e-300) / final)
    outside = np.nonzero(np.abs(dev) > 1.0)[0]
    last = int(outside[-1]) if len(outside) else 0      # none outside: first period
    settle = (last + 1) / f0
    return {"settle_us": settle * 1e6, "release_us": t_r * 1e6, "final_pp_mv": final * 1e3}


def main(argv=None):
    ap = argparse.ArgumentParser(description="wake time after power-down release",
                                 epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--f0", type=float, default=15e6, help="tone frequency, Hz")
    ap.add_argument("--file", default="wake.dat", help="input file name in the folder")
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    a = ap.parse_args(argv)
    try:
        values = measure(a.dir, a.f0, a.file)
    except MeasureError as e:
        print(f"wake: error: {e}", file=sys.stderr)
        return 1
    common.emit(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())

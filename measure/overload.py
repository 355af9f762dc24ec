#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# overload.py: tone recovery after a transmit burst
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
PRE_CYCLES = 15           # reference amplitude, the periods just before the burst
MIN_AFTER = 30            # periods after the burst that the record must hold
FINAL_CYCLES = 10         # the end of the record, for the gain error
MIN_SAMPLES = 16          # per period, for a peak-to-peak good to a few tenths of a dB
MIN_PP_V = 1e-3
LIMIT_DB = 1.0
HELP = """\
input: ngspice `wrdata overload.dat v(out) v(burst) v(x1.fb) v(x1.xo) v(in)`, in the
repeated-x form or with one time column.
The burst is the span where v(burst) is above half its highest level. Each whole period of
f0 has an amplitude, the peak-to-peak of v(out). The reference is the mean of the 15
periods just before the burst; periods after it are counted from its end (at least 30).

printed:
  recovery_us        end of the last period after the burst outside 1 dB of the reference,
                     from the burst's end (0 when none is outside)
  burst_end_us       end of the burst
  pre_pp_mv          reference amplitude
  gain_error_db      mean amplitude of the last 10 periods against the reference
  fb_min_v           lowest fb from the burst's start on
  xo_max_v           highest xo from the burst's start on
  sf_vgs_max_v       highest xo - fb (the loop follower's gate to source)
  in_shift_mv        largest move of in from its mean before the burst
"""


def crossing(t, v, k, level):
    """Time where v passes level between samples k - 1 and k."""
    f = (v[k - 1] - level) / (v[k - 1] - v[k])
    return t[k - 1] + f * (t[k] - t[k - 1])


def burst_window(t, mark, path):
    """(start, end) of the first span where the marker is above half its highest level."""
    high = float(np.max(mark))
    if high <= 0:
        raise MeasureError(f"{path}: v(burst) is never high (max {high:.3g} V): no burst")
    half = 0.5 * high
    above = mark >= half
    if above[0]:
        raise MeasureError(f"{path}: v(burst) is high from the record's start: no tone "
                           f"before the burst")
    rise = int(np.argmax(above))
    falls = np.nonzero(~above[rise:])[0]
    if not len(falls):
        raise MeasureError(f"{path}: v(burst) never falls after rising at "
                           f"{t[rise] * 1e6:.4g} us: the burst does not end in the record")
    fall = rise + int(falls[0])
    return crossing(t, mark, rise, half), crossing(t, mark, fall, half)


def measure(sigdir=None, f0=15e6, fname="overload.dat"):
    """Figures as printed (see HELP); raises MeasureError with the reason."""
    if f0 <= 0:
        raise MeasureError(f"bad option: f0 = {f0:g} Hz")
    period = 1.0 / f0
    path = os.path.join(common.signoff_dir(sigdir), fname)
    t, (out, mark, fb, xo, vin) = common.read_wrdata(path, 5)
    t_on, t_off = burst_window(t, mark, path)

    # reference before the burst
    t_pre = t_on - PRE_CYCLES * period
    if t_pre < t[0]:
        raise MeasureError(f"{path}: the burst starts {(t_on - t[0]) * f0:.1f} periods into "
                           f"the record, need {PRE_CYCLES} before it")
    pre, fewest_pre = common.period_amplitudes(t, out, t_pre, PRE_CYCLES, f0)
    ref = float(np.mean(pre))
    if ref < MIN_PP_V:
        raise MeasureError(f"{path}: amplitude before the burst {ref * 1e3:.3g} mV pp is "
                           f"below 1 mV: no signal")
    before = t <= t_on
    h, rms = common.tone_amplitudes(t[before], out[before], f0, PRE_CYCLES,
                                    label=f"{path}: before the burst, ")
    if not common.tone_seen(h, rms):
        raise MeasureError(f"{path}: no {f0 / 1e6:g} MHz tone in the {PRE_CYCLES} periods "
                           f"before the burst (fundamental {h[0]:.3g} V peak, ac rms "
                           f"{rms:.3g} V)")

    # periods after the burst
    n_after = common.whole_periods(t[-1], t_off, f0)
    if n_after < MIN_AFTER:
        raise MeasureError(f"{path}: {n_after} whole periods after the burst's end at "
                           f"{t_off * 1e6:.4g} us, need at least {MIN_AFTER}")
    after, fewest_after = common.period_amplitudes(t, out, t_off, n_after, f0)
    fewest = min(fewest_pre, fewest_after)
    if fewest < MIN_SAMPLES:
        raise MeasureError(f"{path}: a period holds only {fewest} samples, need "
                           f"{MIN_SAMPLES} (lower the bench's maximum time step)")
    with np.errstate(divide="ignore"):
        dev = 20 * np.log10(np.maximum(after, 1e-300) / ref)
    outside = np.nonzero(np.abs(dev) > LIMIT_DB)[0]
    if len(outside) and outside[-1] >= n_after - FINAL_CYCLES:
        raise MeasureError(f"{path}: period {outside[-1] + 1} of {n_after} after the burst "
                           f"is {dev[outside[-1]]:+.2f} dB off: not recovered within the "
                           f"record's last {FINAL_CYCLES} periods")
    recovery = (int(outside[-1]) + 1) * period if len(outside) else 0.0

    # levels through the event
    during = t >= t_on
    quiet = (t >= t_pre) & before
    return {"recovery_us": recovery * 1e6,
            "burst_end_us": t_off * 1e6,
            "pre_pp_mv": ref * 1e3,
            "gain_error_db": 20 * math.log10(float(np.mean(after[-FINAL_CYCLES:])) / ref),
            "fb_min_v": float(np.min(fb[during])),
            "xo_max_v": float(np.max(xo[during])),
            "sf_vgs_max_v": float(np.max(xo[during] - fb[during])),
            "in_shift_mv": 1e3 * float(np.max(np.abs(vin[during] - np.mean(vin[quiet]))))}


def main(argv=None):
    ap = argparse.ArgumentParser(description="tone recovery after a transmit burst",
                                 epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--f0", type=float, default=15e6, help="tone frequency, Hz")
    ap.add_argument("--file", default="overload.dat", help="input file name in the folder")
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    a = ap.parse_args(argv)
    try:
        values = measure(a.dir, a.f0, a.file)
    except MeasureError as e:
        print(f"overload: error: {e}", file=sys.stderr)
        return 1
    common.emit(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())

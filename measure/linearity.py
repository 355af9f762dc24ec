#!/usr/bin/env python3
"""Input 1 dB point and THD of the TIA at 15 MHz from a stepped-amplitude transient.

Inputs in $SIGNOFF_DIR (default: the current folder):
  lin_amps.txt   lines `index amplitude_pp_nA` (the element current, peak-to-peak)
  lin_<index>.dat  ngspice `wrdata` of v(out) for that step: `time v(out)` (a repeated time
                 column from more vectors is accepted; v(out) is the first vector)

Per step: the last --periods whole periods of f0 are resampled onto a uniform grid and the
DFT taken at f0 and 2..5 f0. Gain_k = A_fund,k (V peak) / (amp_pp,k / 2).
gain0 = the gain at the smallest amplitude.

Prints:
  zt0_kohm  = gain0 in kohm (small-signal transimpedance at f0, from the transient)
  ip1db_na  = first amplitude (rising) where |20 log10(gain/gain0)| reaches 1 dB, in nA pp,
              in EITHER direction (the triode feedback device may expand before it clips),
              interpolated linearly in dB (deviation against 20 log10 amplitude) between the
              last step inside and the first step outside
  ip1db_dir = +1 when that first 1 dB move is an expansion, -1 when it is a compression
  thd_dbc   = 10 log10(sum A_2..5^2 / A_1^2) at the step of exactly 200 nA pp

Exits non-zero with a message on stderr on a missing, empty or garbled input, on a record
without the tone, when no step has 200 nA pp, or when no step moves the gain by 1 dB
('no 1 dB move up to the largest amplitude X nA'); the figures that were found are printed.
"""

import argparse
import math
import os
import sys

try:
    from . import common
except ImportError:                      # run as a script
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import common

MeasureError = common.MeasureError
THD_AMP_NA = 200.0


def read_amps(path):
    """{index: amplitude_pp_nA} from lin_amps.txt; indices whole and unique, amplitudes > 0."""
    a = common.read_table(path)
    if a.shape[1] != 2:
        raise MeasureError(f"{path}: garbled, {a.shape[1]} columns, expected "
                           f"`index amplitude_pp_nA`")
    amps = {}
    for idx, amp in a:
        if idx != int(idx) or idx < 0:
            raise MeasureError(f"{path}: garbled, index {idx:g} is not a whole number")
        if amp <= 0:
            raise MeasureError(f"{path}: garbled, amplitude {amp:g} nA is not positive")
        if int(idx) in amps:
            raise MeasureError(f"{path}: garbled, index {int(idx)} appears twice")
        amps[int(idx)] = float(amp)
    if len(set(amps.values())) != len(amps):
        raise MeasureError(f"{path}: garbled, an amplitude appears twice")
    return amps


def step_tones(sigdir, f0, periods):
    """[(amp_pp_nA, gain_ohm, thd_dbc)] sorted by rising amplitude."""
    amps = read_amps(os.path.join(sigdir, "lin_amps.txt"))
    steps = []
    for idx, amp in amps.items():
        path = os.path.join(sigdir, f"lin_{idx}.dat")
        t, (v,) = common.read_wrdata(path, 1)
        h, rms = common.tone_amplitudes(t, v, f0, periods, label=f"{path}: ")
        if not common.tone_seen(h, rms):
            raise MeasureError(f"{path}: no {f0 / 1e6:g} MHz tone (fundamental "
                               f"{h[0]:.3g} V peak, ac rms {rms:.3g} V)")
        gain = h[0] / (amp * 1e-9 / 2)
        thd = 10 * math.log10(max(sum(x * x for x in h[1:]), 1e-300) / h[0] ** 2)
        steps.append((amp, gain, thd))
    steps.sort()
    return steps


def ip1db(steps):
    """(ip1db_na, direction) from sorted steps, or raise when no step moves by 1 dB."""
    g0 = steps[0][1]
    prev = (steps[0][0], 0.0)
    for amp, gain, _ in steps[1:]:
        dev = 20 * math.log10(gain / g0)
        if abs(dev) >= 1.0:
            target = 1.0 if dev > 0 else -1.0
            xa, da = 20 * math.log10(prev[0]), prev[1]
            xb = 20 * math.log10(amp)
            x = xa + (target - da) * (xb - xa) / (dev - da)
            return 10 ** (x / 20), int(target)
        prev = (amp, dev)
    raise MeasureError(f"no 1 dB move up to the largest amplitude {steps[-1][0]:g} nA")


def measure(sigdir=None, f0=15e6, periods=20):
    """(values, errors): the figures found, and a message for each figure not found.

    Raises MeasureError when an input is missing, empty or garbled, or holds no tone.
    """
    if periods < 1 or f0 <= 0:
        raise MeasureError(f"bad options: f0 = {f0:g} Hz, periods = {periods}")
    sigdir = common.signoff_dir(sigdir)
    steps = step_tones(sigdir, f0, periods)
    if len(steps) < 2:
        raise MeasureError(f"{os.path.join(sigdir, 'lin_amps.txt')}: {len(steps)} step(s), "
                           f"need at least 2")
    values, errors = {"zt0_kohm": steps[0][1] / 1e3}, []
    try:
        values["ip1db_na"], values["ip1db_dir"] = ip1db(steps)
    except MeasureError as e:
        errors.append(str(e))
    at = [s for s in steps if abs(s[0] - THD_AMP_NA) <= 1e-9 * THD_AMP_NA]
    if at:
        values["thd_dbc"] = at[0][2]
    else:
        errors.append(f"no step at exactly {THD_AMP_NA:g} nA pp for thd_dbc (have "
                      f"{', '.join(f'{s[0]:g}' for s in steps)})")
    return values, errors


def main(argv=None):
    ap = argparse.ArgumentParser(description="1 dB point and THD at 15 MHz")
    ap.add_argument("--f0", type=float, default=15e6, help="tone frequency, Hz")
    ap.add_argument("--periods", type=int, default=20, help="whole periods analysed")
    ap.add_argument("--dir", default=None, help="input folder (default $SIGNOFF_DIR or .)")
    a = ap.parse_args(argv)
    try:
        values, errors = measure(a.dir, a.f0, a.periods)
    except MeasureError as e:
        print(f"linearity: error: {e}", file=sys.stderr)
        return 1
    common.emit(values)
    for e in errors:
        print(f"linearity: error: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

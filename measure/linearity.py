#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# linearity.py: input 1 dB point and THD at 15 MHz
# ------------------------------------------------------------------------------------------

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
# periods read, the last of the bench's 20 a step
PERIODS = 10
HELP = """\
inputs in the folder:
  lin_amps.txt       lines `index amplitude_pp_nA`, the element current per step
  lin_<index>.dat    ngspice wrdata of v(out) for that step

printed:
  zt0_kohm           gain at the smallest step, peak output over half the pp input
  ip1db_na           first amplitude, rising, where the gain has moved 1 dB either way
  ip1db_dir          +1 when that move is an expansion, -1 when it is a compression
  thd_dbc            harmonics 2 to 5 against the fundamental at the 200 nA pp step

A figure that cannot be found is reported on stderr and the exit status is 1.
"""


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


def gain_changes(steps):
    """[(amplitude nA pp, gain change in dB against the smallest step, THD dBc)]."""
    if len(steps) < 2:
        raise MeasureError(f"{len(steps)} step(s), need at least 2")
    g0 = steps[0][1]
    return [(amp, 20 * math.log10(gain / g0), thd) for amp, gain, thd in steps]


def ip1db(steps):
    """(ip1db_na, direction) from sorted steps, or raise when no step moves by 1 dB.

    The point is interpolated in dB against 20 log10 amplitude between the last step inside
    and the first step outside, because the feedback device may expand before it clips.
    """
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


def measure(sigdir=None, f0=15e6, periods=PERIODS):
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
    ap = argparse.ArgumentParser(description="1 dB point and THD at 15 MHz", epilog=HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--f0", type=float, default=15e6, help="tone frequency, Hz")
    ap.add_argument("--periods", type=int, default=PERIODS, help="whole periods analysed")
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

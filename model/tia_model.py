# ------------------------------------------------------------------------------------------
# tia_model.py: noise and error model of the receive channel
# ------------------------------------------------------------------------------------------
# SI units throughout. The model holds no simulator: model/bench.py measures its parameters on
# the blocks at one corner and feeds them in.

import cmath
import math
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
F_SIGNAL = 15e6
BAND_POINTS = 101             # the noise bench's 10 to 20 MHz grid
THD_AMPLITUDE = 200e-9          # A pp
ONE_DB = 1.0


class ModelError(ValueError):
    pass


# --- parameters ---------------------------------------------------------------------------
@dataclass
class Line:
    """Triode feedback line and its gate network."""
    rf: float                   # ohm, channel resistance at V_DS = 0
    c_gate: float               # F, channel to gate, whole line
    c_bulk: float               # F, channel to bulk, whole line
    alpha: float                # divider ratio Cbs / (Cbs + Cbg)
    c_divider: float            # F, Cbs + Cbg
    r_gate: float               # ohm, DC feed from vctrl
    v_ov: float                 # V, overdrive at the input's potential
    n: float                    # slope factor of the triode law

    def check(self):
        positive("rf", self.rf)
        positive("c_divider", self.c_divider)
        positive("r_gate", self.r_gate)
        positive("v_ov", self.v_ov)
        positive("n", self.n)
        for name in ("c_gate", "c_bulk"):
            if not math.isfinite(getattr(self, name)) or getattr(self, name) < 0:
                raise ModelError(f"line: {name} = {getattr(self, name)} is not a capacitance")
        if not 0 <= self.alpha < 1:
            raise ModelError(f"line: alpha = {self.alpha} is not a divider ratio")


@dataclass
class Amplifier:
    """Core stage with the loop follower (in to fb) and the output buffer (fb to out)."""
    gm: float                   # S, input device
    a0: float                   # open-loop gain magnitude, in to fb (inverting)
    f0: float                   # Hz, dominant pole
    f2: float                   # Hz, second pole
    c_in: float                 # F, everything at in but the line (element, pad, core)
    fz: float = math.inf        # Hz, zero of the core's pole-zero doublet
    g_in: float = 0.0           # S, loss at in but the line
    b0: float = 1.0             # buffer gain
    fb: float = math.inf        # Hz, buffer pole
    swing: list = field(default_factory=list)       # [(fb peak V, open-loop gain ratio)]
    swing_out: list = field(default_factory=list)   # [(fb peak V, buffer gain ratio)]
    swing_hd: list = field(default_factory=list)    # [(fb peak V, HD2, HD3)] at fb, open loop

    def check(self):
        for name in ("gm", "a0", "f0", "f2", "c_in", "b0"):
            positive(name, getattr(self, name))
        for name in ("fz", "fb"):
            if getattr(self, name) != math.inf:
                positive(name, getattr(self, name))
        for u, ratio in self.swing + self.swing_out:
            positive("swing amplitude", u)
            positive("swing gain ratio", abs(ratio))


@dataclass
class Noise:
    """Noise densities at one temperature."""
    temp_c: float
    freq: np.ndarray            # Hz, 10 to 20 MHz grid
    gamma: dict                 # group: excess factor of the input voltage noise, 4kT gamma / gm
    s_in_core: np.ndarray = None    # A^2/Hz, current noise into in from the core's own devices

    def check(self, gm):
        if self.freq is None or len(self.freq) < 2:
            raise ModelError("noise: no frequency grid")
        for name, g in self.gamma.items():
            g = np.asarray(g, dtype=float)
            if g.shape not in ((), self.freq.shape) or not np.all(np.isfinite(g)) or np.any(g < 0):
                raise ModelError(f"noise: gamma of {name} is not a density on the grid")


def positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value} must be positive")


# --- feedback network ---------------------------------------------------------------------
def line_nodes(s, line):
    """Nodal admittance rows (in, fb, gate) of the line and its gate network.

    The channel is a uniform RC line whose distributed capacitance goes to the gate (c_gate)
    and the bulk (c_bulk); the gate node also holds Cbs to fb, Cbg to ground and r_gate to
    vctrl (AC ground)."""
    c_line = line.c_gate + line.c_bulk
    if c_line > 0:
        theta = cmath.sqrt(s * line.rf * c_line)
        y11 = theta / (line.rf * cmath.tanh(theta))
        y12 = -theta / (line.rf * cmath.sinh(theta))
        share = line.c_gate / c_line
    else:
        y11, y12, share = 1 / line.rf, -1 / line.rf, 0.0
    ysum = y11 + y12
    c_bs = line.alpha * line.c_divider
    return np.array([
        [y11,              y12,                          -share * ysum],
        [y12,              y11 + s * c_bs,               -share * ysum - s * c_bs],
        [-share * ysum,    -share * ysum - s * c_bs,
         2 * share ** 2 * ysum + s * share * line.c_bulk + s * line.c_divider + 1 / line.r_gate],
    ], dtype=complex)


def line_y(s, line):
    """Two-port admittance (in, fb) of the line with its gate node eliminated."""
    y = line_nodes(s, line)
    y2 = y[:2, :2] - np.outer(y[:2, 2], y[2, :2]) / y[2, 2]
    return y2[0, 0], y2[0, 1]


def gate_ratio(s, line, driven="fb"):
    """v(gate) / v(fb) with in held, or v(gate) / v(in) with fb held."""
    y = line_nodes(s, line)
    return -y[2, 0 if driven == "in" else 1] / y[2, 2]


# --- transimpedance -----------------------------------------------------------------------
def open_loop(f, amp):
    """v(fb) / v(in), inverting: two poles and a zero."""
    return -amp.a0 * (1 + 1j * f / amp.fz) / ((1 + 1j * f / amp.f0) * (1 + 1j * f / amp.f2))


def buffer_gain(f, amp):
    return amp.b0 / (1 + 1j * f / amp.fb)


def input_admittance(f, line, amp):
    """Everything at in with fb held: the line's Y11 and the rest of the node."""
    s = 2j * math.pi * f
    y11, _ = line_y(s, line)
    return amp.g_in + s * amp.c_in + y11


def zt_fb(f, line, amp, a=None):
    """v(fb) / i(element)."""
    s = 2j * math.pi * f
    _, y12 = line_y(s, line)
    a = open_loop(f, amp) if a is None else a
    return 1 / (y12 + input_admittance(f, line, amp) / a)


def zt(f, line, amp):
    """v(out) / i(element), complex, ohm."""
    return buffer_gain(f, amp) * zt_fb(f, line, amp)


def zt_curve(freqs, line, amp):
    return np.array([abs(zt(f, line, amp)) for f in freqs])


# --- noise --------------------------------------------------------------------------------
def noise_parts(line, amp, noise):
    """Input-referred current noise densities on the grid, A^2/Hz, by source.

    The line's own noise is 4kT Re(Y11) of the passive feedback network (the channel sits at
    V_DS = 0); an input voltage noise v_n reaches the input as (Y_in) v_n, where Y_in holds
    every admittance at in with fb held."""
    four_kt = 4 * K_BOLTZMANN * (noise.temp_c + CELSIUS)
    parts = {"line": np.array([four_kt * line_y(2j * math.pi * f, line)[0].real
                               for f in noise.freq])}
    y_in2 = np.array([abs(input_admittance(f, line, amp)) ** 2 for f in noise.freq])
    for name, g in noise.gamma.items():
        parts[name] = y_in2 * four_kt * np.asarray(g, dtype=float) / amp.gm
    if noise.s_in_core is not None:
        parts["core_at_in"] = np.asarray(noise.s_in_core, dtype=float)
    return parts


def band_average(freq, density):
    """Power average over a uniform grid, as the noise bench takes it."""
    steps = np.diff(freq)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError("noise: the frequency grid is not uniform and rising")
    return float(np.mean(density))


def noise_figures(line, amp, noise):
    parts = noise_parts(line, amp, noise)
    total = sum(parts.values())
    mean = band_average(noise.freq, total)
    span = noise.freq[-1] - noise.freq[0]
    return {"in_fa": math.sqrt(mean) * 1e15,
            "in_int_na": math.sqrt(mean * span) * 1e9,
            "parts": parts, "total": total}


# --- triode law ---------------------------------------------------------------------------
def effective_n(line, f=F_SIGNAL):
    """n - 2 alpha_f: the bootstrapped gate turns the law's -n/2 term into alpha_f - n/2."""
    alpha_f = gate_ratio(2j * math.pi * f, line).real
    return line.n - 2 * alpha_f


def triode_voltage(i, rf, v_ov, n_eff):
    """Exact inverse of i rf = u - (n_eff / (2 v_ov)) u^2, on the branch through zero.

    Returns nan past the ceiling i rf = v_ov / (2 n_eff), where the loop lets go."""
    x = np.asarray(i, dtype=float) * rf
    if abs(n_eff) < 1e-12:
        return x
    root = 1 - 2 * n_eff * x / v_ov
    with np.errstate(invalid="ignore"):
        return np.where(root >= 0, (v_ov / n_eff) * (1 - np.sqrt(np.abs(root))), np.nan)


def harmonics(samples, count=5):
    """Peak amplitudes of harmonics 1..count of one period sampled uniformly."""
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[1:count + 1])


def triode_tone(amplitude_pp, rf, v_ov, n_eff, points=2048):
    """Fundamental gain change (ratio) and harmonics of u for a sine current of amplitude_pp."""
    theta = 2 * math.pi * np.arange(points) / points
    u = triode_voltage(amplitude_pp / 2 * np.sin(theta), rf, v_ov, n_eff)
    if np.any(np.isnan(u)):
        return math.nan, None
    h = harmonics(u)
    return h[0] / (amplitude_pp / 2 * rf), h


def ceiling_closed_form(c):
    """Fundamental of (1 - sqrt(1 - c sin)) over c/2, from complete elliptic integrals.

    With i rf = u - (n/(2 v_ov)) u^2 and c = 2 n I_peak rf / v_ov, this is the law's gain
    change under a sine current; c = 1 is the ceiling."""
    if not 0 < c <= 1:
        raise ModelError(f"c = {c} outside (0, 1]")
    if c == 1:
        return 8 * math.sqrt(2) / (3 * math.pi)       # (1 - c) K -> 0, E(1) = 1
    k = math.sqrt(2 * c / (1 + c))
    big_k, big_e = elliptic_ke(k)
    fundamental = 4 * math.sqrt(1 + c) / (3 * math.pi * c) * (big_e - (1 - c) * big_k)
    return fundamental / (c / 2)


def elliptic_ke(k):
    """Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric mean."""
    if not 0 <= k < 1:
        raise ModelError(f"modulus {k} outside [0, 1)")
    a, b, c = 1.0, math.sqrt(1 - k * k), k
    total, power = c * c / 2, 0.5
    while abs(c) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    big_k = math.pi / (2 * a)
    return big_k, big_k * (1 - total)


# --- compression --------------------------------------------------------------------------
def interpolate(points, u_peak):
    """Gain ratio at fb amplitude u_peak from a swing record; None beyond its end."""
    if not points:
        raise ModelError("amplifier: no swing record")
    points = sorted(points, key=lambda p: p[0])
    if u_peak <= points[0][0]:
        return points[0][1]
    for (u1, r1), (u2, r2) in zip(points, points[1:]):
        if u_peak <= u2:
            w = (u_peak - u1) / (u2 - u1)
            return r1 + w * (r2 - r1)
    return None


def compression_curve(line, amp, amplitudes_pp, f=F_SIGNAL):
    """[(amplitude pp, gain change dB, law THD dBc, note)] at f.

    The open-loop gain and the buffer's gain are taken at the fb amplitude that the current
    makes (swing records, solved by bisection), and the feedback device follows its exact law.
    A note says where a step left the law (ceiling) or the swing record."""
    if not amp.swing:
        raise ModelError("amplifier: no swing record")
    n_eff = effective_n(line, f)
    a_small = open_loop(f, amp)
    z_small = abs(zt_fb(f, line, amp))
    u_top = max(p[0] for p in amp.swing)
    if amp.swing_out:
        u_top = min(u_top, max(p[0] for p in amp.swing_out))
    rows = []
    for amplitude in amplitudes_pp:
        law_gain, h = triode_tone(amplitude, line.rf, line.v_ov, n_eff)
        if h is None:
            rows.append((amplitude, math.nan, math.nan, "ceiling"))
            continue
        thd = 10 * math.log10(max(float(np.sum(h[1:] ** 2)), 1e-300) / h[0] ** 2)

        def balance(u):
            """fb amplitude that the loop makes at u, less u, and the gain change there."""
            ratio = interpolate(amp.swing, u)
            ratio_out = interpolate(amp.swing_out, u) if amp.swing_out else 1.0
            loop = abs(zt_fb(f, line, amp, a=a_small * ratio)) / z_small * law_gain
            return z_small * loop * amplitude / 2 - u, loop * abs(ratio_out)

        gain, note = None, ""
        if balance(u_top)[0] > 0:
            note = "beyond swing record"
        else:
            low, high = 0.0, u_top
            for _ in range(60):
                mid = (low + high) / 2
                if balance(mid)[0] > 0:
                    low = mid
                else:
                    high = mid
            gain = balance((low + high) / 2)[1]
        rows.append((amplitude, 20 * math.log10(gain) if gain else math.nan, thd, note))
    return rows


def first_one_db(rows):
    """First amplitude where the gain has moved 1 dB either way, interpolated in dB."""
    previous = None
    for amplitude, change, _, note in rows:
        if note == "ceiling":
            if previous is None:
                raise ModelError("compression: the smallest amplitude is past the ceiling")
            return previous[0], "ceiling"
        if note:
            raise ModelError(f"compression: {note} at {amplitude * 1e9:.0f} nA pp before "
                             f"a 1 dB move")
        if abs(change) >= ONE_DB:
            if previous is None:
                raise ModelError(f"compression: {change:.2f} dB at the smallest amplitude")
            a1, c1 = previous
            w = (ONE_DB - abs(c1)) / (abs(change) - abs(c1))
            return a1 + w * (amplitude - a1), "expansion" if change > 0 else "compression"
        previous = (amplitude, change)
    raise ModelError(f"compression: no 1 dB move up to {rows[-1][0] * 1e9:.0f} nA pp")


def loop_gain(f, line, amp):
    """Shunt loop's return ratio at f: A Y12 / Y_in."""
    _, y12 = line_y(2j * math.pi * f, line)
    return open_loop(f, amp) * y12 / input_admittance(f, line, amp)


def distortion_at(line, amp, f=F_SIGNAL, amplitude_pp=THD_AMPLITUDE):
    """HD2, HD3 and THD (dBc) at amplitude_pp: the law's harmonics of fb, and the open-loop
    harmonics at that fb amplitude, each cut by the loop at its own frequency, added in
    power."""
    law_gain, h = triode_tone(amplitude_pp, line.rf, line.v_ov, effective_n(line, f))
    if h is None:
        raise ModelError("thd: amplitude past the law's ceiling")
    law = [h[1] / h[0], h[2] / h[0]]
    u = abs(zt_fb(f, line, amp)) * amplitude_pp / 2 * law_gain
    if not amp.swing_hd:
        raise ModelError("thd: no open-loop harmonics record")
    points = sorted(amp.swing_hd, key=lambda p: p[0])
    if u > points[-1][0]:
        raise ModelError("thd: fb amplitude beyond the harmonics record")
    hd_amp = []
    for m in (1, 2):
        values = [abs(p[m]) for p in points]
        hd_amp.append(float(np.interp(u, [p[0] for p in points], values))
                      / abs(1 + loop_gain((m + 1) * f, line, amp)))
    hd2 = math.hypot(law[0], hd_amp[0])
    hd3 = math.hypot(law[1], hd_amp[1])
    return {"hd2_law_dbc": db(law[0]), "hd3_law_dbc": db(law[1]),
            "hd2_amp_dbc": db(hd_amp[0]), "hd3_amp_dbc": db(hd_amp[1]),
            "thd_dbc": 10 * math.log10(hd2 ** 2 + hd3 ** 2)}


def db(ratio):
    return 20 * math.log10(max(ratio, 1e-15))


# --- dynamic range ------------------------------------------------------------------------
def dynamic_range_db(ip1db_pp, in_int):
    """rms of a sine at compression over the integrated noise."""
    positive("ip1db", ip1db_pp)
    positive("integrated noise", in_int)
    return 20 * math.log10(ip1db_pp / (2 * math.sqrt(2)) / in_int)


def predict(line, amp, noise, amplitudes_pp=None):
    """Every figure of the model at one corner."""
    line.check()
    amp.check()
    noise.check(amp.gm)
    if amplitudes_pp is None:
        amplitudes_pp = np.concatenate([np.arange(20, 200, 20), np.arange(200, 3001, 50)]) * 1e-9
    figures = noise_figures(line, amp, noise)
    rows = compression_curve(line, amp, amplitudes_pp)
    ip1db, limit = first_one_db(rows)
    out = {
        "zt15_mohm": abs(zt(F_SIGNAL, line, amp)) / 1e6,
        "in_fa": figures["in_fa"],
        "in_int_na": figures["in_int_na"],
        "ip1db_na": ip1db * 1e9,
        "dr_db": dynamic_range_db(ip1db, figures["in_int_na"] * 1e-9),
        "n_eff": effective_n(line),
        "alpha15": gate_ratio(2j * math.pi * F_SIGNAL, line).real,
    }
    out.update(distortion_at(line, amp))
    return out, figures, rows, limit

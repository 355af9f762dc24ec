#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# bench.py: model parameters from block benches, then the model
# ------------------------------------------------------------------------------------------
# Runs in $SIGNOFF_DIR at one corner. Every deck includes blocks.inc (the corner's header, the
# cells' netlist and the channel's wiring) and, after the operating point, op.inc.

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import common, noise_top                           # noqa: E402
from model import tia_model as tm                               # noqa: E402

DECKS = ["op", "line", "open", "gm", "swing"]
CHANNEL_BENCHES = {"channel_noise": "benches/noise.sp", "channel_ac": "benches/ac.sp"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
F_SIGNAL = tm.F_SIGNAL


class BenchError(RuntimeError):
    pass


# --- files --------------------------------------------------------------------------------
def channel_subckt(path):
    """tia_channel's wiring without its .include lines."""
    text, keep, inside = open(path).read().splitlines(), [], False
    for line in text:
        if inside and line.lower().startswith(".subckt"):
            raise BenchError(f"{path}: no complete .subckt tia_channel (a .subckt inside it)")
        if line.lower().startswith(".subckt tia_channel"):
            inside = True
        if inside:
            keep.append(line)
        if inside and line.lower().startswith(".ends"):
            break
    if not keep or not keep[-1].lower().startswith(".ends"):
        raise BenchError(f"{path}: no complete .subckt tia_channel")
    return "\n".join(keep)


def write_blocks(folder, header, netlist):
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise BenchError(f"missing {path!r}: $SIGNOFF_HEADER and $SIGNOFF_NETLIST are needed")
    text = (f".include {header}\n.include {netlist}\n"
            + channel_subckt(os.path.join(ROOT, "circuits/tia_channel.spice")) + "\n")
    with open(os.path.join(folder, "blocks.inc"), "w") as f:
        f.write(text)


def channel_deck(name, source, folder):
    """A sign-off bench deck on the blocks' netlist, with its spectrum written out."""
    text = open(os.path.join(ROOT, source)).read()
    include = ".include circuits/tia_channel.spice"
    if include not in text:
        raise BenchError(f"{source}: no `{include}` line to replace")
    text = text.replace(include, ".include blocks.inc")
    if name == "channel_noise":
        if "setplot noise1\n" not in text:
            raise BenchError(f"{source}: no `setplot noise1` line")
        text = text.replace("setplot noise1\n",
                            "setplot noise1\nwrdata channel_noise.dat inoise_spectrum\n", 1)
    with open(os.path.join(folder, f"{name}.sp"), "w") as f:
        f.write(text)


def figures(text, where):
    """`name = number` lines of a log."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out


def need(values, names, where):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BenchError(f"{where}: missing {', '.join(missing)}")
    return [values[n] for n in names]


def read_columns(path, min_rows=2):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                raise BenchError(f"{path}: line {n}: garbled {line.strip()[:60]!r}")
    if len(rows) < min_rows or len({len(r) for r in rows}) != 1:
        raise BenchError(f"{path}: {len(rows)} rows or ragged columns")
    return np.array(rows)


def complex_columns(path, count):
    """wrdata of `count` complex vectors: (frequency, [vector, ...])."""
    a = read_columns(path)
    if a.shape[1] != 3 * count:
        raise BenchError(f"{path}: {a.shape[1]} columns, expected {3 * count}")
    return a[:, 0], [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(count)]


# --- simulation ---------------------------------------------------------------------------
def run(folder, deck, simulator="ngspice"):
    source = os.path.join(ROOT, "model", f"{deck}.sp")
    if deck in DECKS:
        with open(source) as f, open(os.path.join(folder, f"{deck}.sp"), "w") as g:
            g.write(f.read())
    log = os.path.join(folder, f"{deck}.log")
    with open(log, "w") as f:
        rc = subprocess.run([simulator, "-b", f"{deck}.sp"], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    fatal = [l for l in text.splitlines()
             if re.match(r"^\s*(Error|error)\b", l) or "simulation(s) aborted" in l
             or "Timestep too small" in l or "doAnalyses" in l]
    if rc != 0 or fatal:
        raise BenchError(f"{deck}: ngspice failed (exit {rc}): "
                         f"{fatal[0].strip() if fatal else 'see ' + log}")
    if "transient op" in text.lower():
        print(f"note: {deck}: the operating point came from ngspice's transient fallback")
    return text


def read_log(folder, deck):
    path = os.path.join(folder, f"{deck}.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    return open(path, errors="replace").read()


# --- fits ---------------------------------------------------------------------------------
def fit(residual, p0):
    """Least squares from p0: (parameters, sum of squared residuals)."""
    start = np.array(p0, dtype=float)
    try:
        failed = np.full(len(residual(start)), np.inf)
    except (OverflowError, ZeroDivisionError, FloatingPointError) as e:
        raise BenchError(f"least-squares fit: no residual at the start ({e})")

    # A step that overflows counts as no improvement, and the solver shortens it.
    def guarded(p):
        try:
            return residual(p)
        except (OverflowError, ZeroDivisionError, FloatingPointError):
            return failed

    try:
        result = least_squares(guarded, start, method="trf")
    except ValueError as e:
        raise BenchError(f"least-squares fit: {e}")
    if not result.success:
        raise BenchError(f"least-squares fit did not converge: {result.message}")
    return result.x, float(result.fun @ result.fun)


def split(z):
    return np.concatenate([z.real, z.imag])


def fit_triode(vfb, current, in_v, vctrl_v, span=0.1):
    """R, k, V_ov and n from the line's current at three control levels."""
    count = 3
    if len(vfb) % count:
        raise BenchError(f"triode sweep: {len(vfb)} points is not {count} sweeps")
    per = len(vfb) // count
    slopes, curvature = [], []
    for k in range(count):
        v = vfb[k * per:(k + 1) * per] - in_v
        i = current[k * per:(k + 1) * per]
        keep = np.abs(v) <= span + 1e-9
        if keep.sum() < 7:
            raise BenchError("triode sweep: too few points near V_DS = 0")
        c3, c2, c1, _ = np.polyfit(v[keep], i[keep], 3)
        slopes.append(c1)
        curvature.append(c2)
    k_law = (slopes[2] - slopes[0]) / 0.04
    if not slopes[1] > 0 or not k_law > 0:
        raise BenchError(f"triode sweep: slope {slopes[1]:.3g} S, k {k_law:.3g} A/V^2")
    return {"rf": 1 / slopes[1], "k": k_law, "v_ov": slopes[1] / k_law,
            "n": -2 * curvature[1] / k_law}


def fit_line(freq, y12, beta, gamma, rf, c_start):
    """Line capacitances and gate network from the fb-driven Y12 and v(gate)/v(fb) (in held)
    and the in-driven v(gate)/v(in) (fb held), which sets the gate node's scale."""
    def build(p):
        return tm.Line(rf=rf, c_gate=math.exp(p[0]), c_bulk=math.exp(p[1]),
                       alpha=1 / (1 + math.exp(-p[2])), c_divider=math.exp(p[3]),
                       r_gate=math.exp(p[4]), v_ov=1.0, n=1.0)

    def residual(p):
        line = build(p)
        ym, bm, gm_ = [], [], []
        for f in freq:
            s = 2j * math.pi * f
            ym.append(tm.line_y(s, line)[1])
            bm.append(tm.gate_ratio(s, line))
            gm_.append(tm.gate_ratio(s, line, driven="in"))
        return np.concatenate([split((np.array(ym) - y12) / np.abs(y12)),
                               split((np.array(bm) - beta) / np.maximum(np.abs(beta), 1e-3)),
                               split((np.array(gm_) - gamma) / np.maximum(np.abs(gamma), 1e-4))])

    p0 = [math.log(c_start["c_gate"]), math.log(c_start["c_bulk"]),
          math.log(c_start["alpha"] / (1 - c_start["alpha"])),
          math.log(c_start["c_divider"]), math.log(c_start["r_gate"])]
    p, cost = fit(residual, p0)
    return build(p), math.sqrt(cost / (6 * len(freq)))


def fit_poles(freq, gain, poles, zeros=0):
    """gain(f) = g0 prod(1 + j f / z_i) / prod(1 + j f / p_k), real poles and zeros, sign kept.

    Returns [g0, p_1.., z_1..] and the relative rms misfit."""
    sign = -1.0 if gain[0].real < 0 else 1.0

    def model(p, f):
        out = sign * math.exp(p[0]) * np.ones_like(f, dtype=complex)
        for k in range(poles):
            out = out / (1 + 1j * f / math.exp(p[1 + k]))
        for k in range(zeros):
            out = out * (1 + 1j * f / math.exp(p[1 + poles + k]))
        return out

    def residual(p):
        return split((model(p, freq) - gain) / np.abs(gain))

    g0 = abs(gain[0])
    corner = freq[np.argmin(np.abs(np.abs(gain) - g0 / math.sqrt(2)))]
    p0 = ([math.log(g0)] + [math.log(corner * 10 ** (1.5 * k)) for k in range(poles)]
          + [math.log(corner * 3 * 10 ** k) for k in range(zeros)])
    p, cost = fit(residual, p0)
    return [math.exp(x) for x in p], math.sqrt(cost / (2 * len(freq)))


def tone(t, y, f0, periods, harmonic=1):
    """Complex amplitude at harmonic x f0 over the last whole periods, resampled uniformly."""
    t_end = t[-1]
    t0 = t_end - periods / f0
    if t0 < t[0]:
        raise BenchError(f"record of {t_end - t[0]:.3g} s is shorter than {periods} periods")
    grid = t0 + np.arange(periods * 256) / (256 * f0)
    samples = np.interp(grid, t, y)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * harmonic * f0 * grid))


def read_swing(folder, periods=4):
    """Open-loop records at 15 MHz: [(fb peak, gain ratio)], [(fb peak, buffer ratio)],
    [(fb peak, HD2, HD3 at fb, complex)] and the small-signal gain."""
    amps = read_columns(os.path.join(folder, "swing_amps.txt"))
    if amps.shape[1] != 4:
        raise BenchError("swing_amps.txt: expected `index amplitude_mv offset_mv fb_shift_mv`")
    points = []
    for idx, *_ in amps:
        a = read_columns(os.path.join(folder, f"swing_{int(idx)}.dat"))
        if a.shape[1] != 6:
            raise BenchError(f"swing_{int(idx)}.dat: {a.shape[1]} columns, expected 6")
        t = a[:, 0]
        vin, vfb, vout = (tone(t, a[:, k], F_SIGNAL, periods) for k in (1, 3, 5))
        hd = [tone(t, a[:, 3], F_SIGNAL, periods, m) / vfb for m in (2, 3)]
        points.append((abs(vfb), vfb / vin, vout / vfb, hd))
    points.sort(key=lambda p: p[0])
    if len(points) < 4:
        raise BenchError("swing: fewer than four amplitudes")
    a_small, b_small = points[0][1], points[0][2]
    return ([(u, a / a_small) for u, a, _, _ in points],
            [(u, b / b_small) for u, _, b, _ in points],
            [(u, hd[0], hd[1]) for u, _, _, hd in points], a_small)


def gate_run(path):
    """Frequency, i(vin) and the gate node's voltage of one line run."""
    names, data = common.read_raw(path)
    if not np.iscomplexobj(data):
        raise BenchError(f"{path}: real data, an AC record is needed")
    raw = dict(zip(names, data.T))
    gate = [k for k in raw if k.endswith(("xrf_gi)", "xrf.gi)"))]
    if len(gate) != 1 or "i(vin)" not in raw or "frequency" not in raw:
        raise BenchError(f"{path}: gate node {gate}, i(vin) or frequency not found")
    return raw["frequency"].real, raw["i(vin)"], raw[gate[0]]


# --- noise groups -------------------------------------------------------------------------
def instance_nets(netlist):
    """{instance: nets} of the core's devices, by the names ngspice gives their noise."""
    nets, inside = {}, False
    for line in open(netlist).read().splitlines():
        low = line.lower().split()
        if not low:
            continue
        if low[0] == ".subckt":
            inside = low[1] == "tia_core"
            continue
        if low[0] == ".ends":
            inside = False
        if inside and low[0][0] == "x":
            nodes = [t for t in low[1:] if "=" not in t]
            nets[low[0]] = nodes
    return nets


def group_of(device, core_nets):
    """Noise group of a device path such as n.x1.xcore.x0.nsg13_hv_nmos."""
    path = device.split(".")
    if "xbias" in path:
        return "bias"
    if "xsf" in path or "xbuf" in path:
        return "followers"
    if "xcore" not in path:
        return "other"
    inner = path[path.index("xcore") + 1:]
    if any(p.startswith("xrf") for p in inner):
        return "line"
    nodes = core_nets.get(inner[0], []) if inner else []
    if any(n.startswith("xrf_") for n in nodes):
        return "line"
    if any(p.startswith("xcs") for p in inner) or any(n.startswith("xcs_") for n in nodes):
        if "xm1" in inner or (len(nodes) >= 5 and nodes[1] == "in" and "lv_nmos" in nodes[4]):
            return "input_device"
        return "load"
    if len(nodes) >= 5 and nodes[1] == "in" and "lv_nmos" in nodes[4]:
        return "input_device"
    if "xo" in nodes[:3]:
        return "load"
    return "other"


def noise_groups(parts_file, netlist):
    entries = noise_top.read_entries(parts_file)
    totals = noise_top.device_totals(entries)
    if not totals:
        raise BenchError(f"{parts_file}: no device totals")
    core_nets = instance_nets(netlist)
    power = {}
    for device, value in totals.items():
        name = device[len("onoise_"):] if device.startswith("onoise_") else device
        g = group_of(name, core_nets)
        power[g] = power.get(g, 0.0) + value ** 2
    total = sum(power.values())
    if not total > 0:
        raise BenchError(f"{parts_file}: zero noise")
    return {g: p / total for g, p in power.items()}


# --- the bench ----------------------------------------------------------------------------
def element_capacitance(deck="benches/noise.sp"):
    """Cel + Cpad of the sign-off benches, F."""
    total, found = 0.0, 0
    for line in open(os.path.join(ROOT, deck)):
        tok = line.split()
        if tok and tok[0].lower() in ("cel", "cpad"):
            total += spice_value(tok[3])
            found += 1
    if found != 2:
        raise BenchError(f"{deck}: expected Cel and Cpad")
    return total


def spice_value(text):
    m = re.match(r"^([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not m:
        raise BenchError(f"not a value: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, None: 1.0}[m.group(2)]
    try:
        return float(m.group(1)) * scale
    except ValueError:
        raise BenchError(f"not a value: {text!r}")


def simulate(folder):
    """Every deck at the corner, the operating point first."""
    op = figures(run(folder, "op"), "op")
    in_v, fb_v, xo_v, vctrl_v, out_v = need(op, ["in_v", "fb_v", "xo_v", "vctrl_v", "out_v"],
                                            "op")
    with open(os.path.join(folder, "op.inc"), "w") as f:
        for name, value in (("in_v", in_v), ("fb_v", fb_v), ("xo_v", xo_v),
                            ("vctrl_v", vctrl_v)):
            f.write(f".param {name}={value:.9g}\n.csparam {name}={value:.9g}\n")
    for deck in DECKS[1:]:
        if deck == "swing":
            f_ol, (v_fb, _) = complex_columns(os.path.join(folder, "open_ac.dat"), 2)
            a15 = abs(np.interp(F_SIGNAL, f_ol, v_fb.real) + 1j * np.interp(F_SIGNAL, f_ol,
                                                                               v_fb.imag))
            with open(os.path.join(folder, "swing.inc"), "w") as f:
                f.write(f".csparam a_dc={abs(v_fb[0]):.6g}\n.csparam a15={a15:.6g}\n")
        run(folder, deck)
    for name, source in CHANNEL_BENCHES.items():
        channel_deck(name, source, folder)
        run(folder, name)



def analyse(folder, temp_c, netlist):
    """Model parameters from the decks' records in folder."""
    op = figures(read_log(folder, "op"), "op")
    in_v, fb_v, xo_v, vctrl_v, out_v = need(op, ["in_v", "fb_v", "xo_v", "vctrl_v", "out_v"],
                                            "op")
    trans_noise = figures(read_log(folder, "channel_noise"), "channel_noise")
    trans_ac = figures(read_log(folder, "channel_ac"), "channel_ac")

    # triode law
    dc = read_columns(os.path.join(folder, "line_dc.dat"))
    law = fit_triode(dc[:, 0], dc[:, 1], in_v, vctrl_v)

    # line and gate network, fb driven
    freq, i_fb, beta = gate_run(os.path.join(folder, "line_fb.raw"))
    f_in, i_in, gamma = gate_run(os.path.join(folder, "line_in.raw"))
    if len(f_in) != len(freq) or np.ptp(f_in - freq) > 0:
        raise BenchError("line_in.raw and line_fb.raw: different frequency grids")
    y12 = -i_fb
    band = (freq >= 1e5) & (freq <= 2e8)
    line, line_rms = fit_line(freq[band], y12[band], beta[band], gamma[band], law["rf"],
                              {"c_gate": 50e-15, "c_bulk": 10e-15, "alpha": 0.5,
                               "c_divider": 0.8e-12, "r_gate": 3e5})
    line.v_ov, line.n = law["v_ov"], law["n"]

    # the rest of the input node, fb held
    y_rest = np.array([-i - tm.line_y(2j * math.pi * f, line)[0] for f, i in zip(f_in, i_in)])
    sel = (f_in >= 1e6) & (f_in <= 1e8)
    omega = 2 * math.pi * f_in[sel]
    c_par = float(np.sum(y_rest[sel].imag * omega) / np.sum(omega ** 2))
    g_par = float(np.mean(y_rest[(f_in >= 1e7) & (f_in <= 2e7)].real))

    # open loop and buffer
    f_ol, (v_fb, v_out) = complex_columns(os.path.join(folder, "open_ac.dat"), 2)
    sel = (f_ol >= 1e5) & (f_ol <= 2e8)
    (a0, f0, f2, fz), a_rms = fit_poles(f_ol[sel], v_fb[sel], 2, zeros=1)
    (b0, fbuf), b_rms = fit_poles(f_ol[sel], (v_out / v_fb)[sel], 1)

    # gm with xo held
    f_gm, (i_xo,) = complex_columns(os.path.join(folder, "gm.dat"), 1)
    gm = float(abs(i_xo[0]))

    # input voltage noise and its groups
    vn = read_columns(os.path.join(folder, "open_noise.dat"))
    groups = noise_groups(os.path.join(folder, "open_parts.txt"), netlist)
    four_kt = 4 * tm.K_BOLTZMANN * (temp_c + tm.CELSIUS)
    s_v = vn[:, 1] ** 2
    gamma = {g: s_v * share * gm / four_kt for g, share in groups.items() if g != "line"}

    swing, swing_out, swing_hd, a_transient = read_swing(folder)

    amp = tm.Amplifier(gm=gm, a0=a0, f0=f0, f2=f2, fz=fz,
                       c_in=c_par + element_capacitance(), g_in=g_par, b0=b0, fb=fbuf,
                       swing=swing, swing_out=swing_out, swing_hd=swing_hd)
    noise = tm.Noise(temp_c=temp_c, freq=vn[:, 0], gamma=gamma)
    trans_spectrum = read_columns(os.path.join(folder, "channel_noise.dat"))
    params = {
        "gm_ms": gm * 1e3, "a0": a0, "f0_mhz": f0 / 1e6, "f2_mhz": f2 / 1e6, "fz_mhz": fz / 1e6,
        "a15_transient": abs(a_transient), "b0": b0, "fbuf_mhz": fbuf / 1e6,
        "cpar_ff": c_par * 1e15, "cin_ff": amp.c_in * 1e15, "gpar_us": g_par * 1e6,
        "rf_mohm": line.rf / 1e6, "cg_ff": line.c_gate * 1e15, "cb_ff": line.c_bulk * 1e15,
        "alpha": line.alpha, "cdiv_ff": line.c_divider * 1e15, "rg_kohm": line.r_gate / 1e3,
        "vov_v": line.v_ov, "n": line.n, "line_fit_rms": line_rms, "open_fit_rms": a_rms,
        "buffer_fit_rms": b_rms, "vn_nv": math.sqrt(float(np.mean(s_v))) * 1e9,
        "in_v": in_v, "out_v": out_v, "vctrl_v": vctrl_v,
    }
    for g, share in sorted(groups.items()):
        params[f"vn_share_{g}"] = share
    trans = {"trans_in_fa": trans_noise.get("in_fa"), "trans_in_int_na":
             trans_noise.get("in_int_na"), "trans_zt15_mohm": trans_ac.get("zt15_mohm"),
             "trans_bw_mhz": trans_ac.get("bw_mhz")}
    need(trans, list(trans), "channel benches")
    return line, amp, noise, params, trans, trans_spectrum


def write_outputs(folder, line, amp, figures_out, noise_fig, rows, trans_spectrum, noise):
    freqs = np.logspace(5, math.log10(5e8), 150)
    with open(os.path.join(folder, "model_zt.txt"), "w") as f:
        f.write("# f_hz zt_model_ohm\n")
        for fr in freqs:
            f.write(f"{fr:.6e} {abs(tm.zt(fr, line, amp)):.6e}\n")
    parts = noise_fig["parts"]
    names = ["line", "input_device", "load", "bias", "followers", "other"]
    trans = np.interp(noise.freq, trans_spectrum[:, 0], trans_spectrum[:, 1])
    with open(os.path.join(folder, "model_noise.txt"), "w") as f:
        f.write("# f_hz total_fa " + " ".join(f"{n}_fa" for n in names) + " transistors_fa\n")
        for k, fr in enumerate(noise.freq):
            cols = [math.sqrt(noise_fig["total"][k])]
            cols += [math.sqrt(parts[n][k]) if n in parts else 0.0 for n in names]
            cols.append(trans[k])
            f.write(f"{fr:.6e} " + " ".join(f"{c * 1e15:.4f}" for c in cols) + "\n")
    with open(os.path.join(folder, "model_compression.txt"), "w") as f:
        f.write("# amplitude_pp_na gain_change_db thd_dbc\n")
        for amplitude, change, thd, note in rows:
            f.write(f"{amplitude * 1e9:.1f} {change:.4f} {thd:.2f}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Model of the channel at one corner: block "
                                 "benches, the equations, then the channel's own noise.")
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--records", action="store_true",
                    help="read the records already in the folder instead of simulating")
    args = ap.parse_args(argv)
    try:
        if not args.folder or not os.path.isdir(args.folder):
            raise BenchError("no run folder ($SIGNOFF_DIR)")
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise BenchError("no $SIGNOFF_TEMP")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not args.records:
            write_blocks(args.folder, os.environ.get("SIGNOFF_HEADER"), netlist)
        if not args.records:
            simulate(args.folder)
        line, amp, noise, params, trans, spectrum = analyse(args.folder, float(temp), netlist)
        out, noise_fig, rows, limit = tm.predict(line, amp, noise)
        error = abs(20 * math.log10(out["in_int_na"] / trans["trans_in_int_na"]))
        write_outputs(args.folder, line, amp, out, noise_fig, rows, spectrum, noise)
    except (BenchError, tm.ModelError, common.MeasureError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(args.folder, "model_params.txt"), "w") as f:
        for name, value in params.items():
            f.write(f"{name} = {value:.6g}\n")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for name, value in trans.items():
        print(f"{name} = {value:.6g}")
    print(f"compression_limit: {limit}")
    print(f"noise_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

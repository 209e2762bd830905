#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_fit.py  Verilog-A model fit to transistor runs
# ------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402  (read_raw, select_plot, sfdr)

# ---- The design (Agrella: architecture and budgets, "Signal path"; the drawn core) ------------
UNITS = (3, 3, 4, 4, 5, 5, 6, 7, 8, 9, 10, 11)   # M3 units routed by pins g0..g11
ALWAYS_ON = 25                                  # M3 units that always reach the load
M_RATIO = 100.0 / 60.0                          # M3 units per side / M2 units
CC = 16e-12                                     # input coupling capacitor per side
CODES = tuple(range(13))
K_B = 1.380649e-23

F_GAIN = 1e6        # the gain is compared and held at 1 MHz
F_NOISE = 10e6      # the noise figure's frequency
FIT_FMAX = 6e8      # top of the pole/zero fit (above it, poles the model does not hold)
F0_TONE = 20e6      # the compression tone
TONE_WINDOW = (0.15e-6, 0.55e-6)
I_FORCE = 40e-6     # the range run: DC current into outp and out of outn, beyond the servo's range
I_KNEE = 18e-6      # the knee run: the same, inside the range (about 40 mV at the output)
N_LIMIT_MAX = 16.0
# hp_*.raw: loop open, gate switches closed, loop closed, fast mode, loop closed with I_KNEE forced
HP_RUNS = ("off", "gate", "on", "fast", "knee")


class FitError(ValueError):
    """The runs cannot be fitted: a missing or garbled input, or a result out of range."""


def weight(code: int) -> float:
    """w(code): the share of the output current that reaches the load at a code (0..12)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 12):
        raise FitError(f"code {code!r} is not 0..12")
    return (ALWAYS_ON + sum(UNITS[:code])) / float(ALWAYS_ON + sum(UNITS))


# ---- Reading the runs ------------------------------------------------------------------------

@dataclass
class Runs:
    """Transistor results at one corner (see benches/model/transistor.sp)."""
    ac: dict          # code -> (f, H): differential output over differential source
    fvf: complex      # (Xp - Xn) / (gp - gn) at F_GAIN, code 12
    zout: dict        # code (0, 12) -> (f, Z): differential output impedance
    rl_f: np.ndarray  # the load alone: frequency and the admittance between lp and ln
    rl_y: np.ndarray
    noise_f: np.ndarray
    onoise: np.ndarray   # output noise density, V/rtHz, code 12
    tone_hd3_dbc: float  # code-0 tone
    tone_gate_amp: float  # its differential amplitude at the inputs (V peak)
    tone_out_amp: float
    op: dict          # code -> dict(vocm, idd, vibias, vgate)
    hp: dict          # HP_RUNS name -> (f, H): code 12 from 10 Hz, the servo and the gate switches
    range_vod: float  # output voltage with I_FORCE forced and the servo on
    temp_c: float
    cload: float      # the bench's load per output (F)
    ibias: float      # the bench's bias current (A)
    rleg: float       # the source resistance per leg (ohm)


def _plot(path):
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing (did its simulation run?)")
    return spectrum.select_plot(spectrum.read_raw(path))


def _diff(plot, a, b):
    return plot.vector(a) - plot.vector(b)


def fixture_values(path: str) -> tuple[float, float, float]:
    """(load capacitance per output, bias current, source resistance per leg) from the fixture."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise FitError(f"{path}: cannot read: {exc.strerror}") from None
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "": 1.0}

    def value(pattern, what):
        m = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise FitError(f"{path}: no line for {what}")
        return float(m.group(1)) * units[m.group(2).lower()]
    cl = value(r"^Cl1\s+outp\s+0\s+([0-9.]+)([fpnu]?)\s*$", "the output load Cl1")
    ib = value(r"^Ibias\s+vdd\s+ibias\s+pwl\(.*\{tramp\}\s+([0-9.]+)([fpnu]?)\)\s*$", "Ibias")
    rl = value(r"^Rsp\s+sp\s+inp\s+([0-9.]+)(k?)\s*$", "the source leg Rsp")
    return cl, ib, rl


def load_runs(folder: str, temp_c: float, fixture: str) -> Runs:
    """Read the transistor runs' raw files from folder."""
    j = lambda name: os.path.join(folder, name)  # noqa: E731
    ac = {}
    fvf = None
    for c in CODES:
        p = _plot(j(f"ac_c{c}.raw"))
        if not p.is_complex:
            raise FitError(f"ac_c{c}.raw is not an .ac result")
        f = p.scale.real
        ac[c] = (f, _diff(p, "v(outp)", "v(outn)") / _diff(p, "v(sp)", "v(sn)"))
        if c == 12:
            x = _diff(p, "v(xdut.xcore.xp)", "v(xdut.xcore.xn)") / _diff(p, "v(xdut.gp)", "v(xdut.gn)")
            fvf = _at(f, x, F_GAIN)
    zout = {}
    for c in (0, 12):
        p = _plot(j(f"zout_c{c}.raw"))
        zout[c] = (p.scale.real, _diff(p, "v(outp)", "v(outn)") / 0.5)   # 0.5 A ac each way
    p = _plot(j("rl.raw"))
    rl_f, rl_y = p.scale.real, -p.vector("i(vlp)") / 1.0   # 1 V ac across the load
    p = _plot(j("noise.raw"))
    noise_f, onoise = p.scale.real, np.abs(p.vector("onoise_spectrum"))
    p = _plot(j("tone_c0.raw"))
    t, vo = spectrum.get_signal(p, "v(outp)-v(outn)")
    _, vi = spectrum.get_signal(p, "v(inp)-v(inn)")
    ro = spectrum.sfdr(t, vo, F0_TONE, start=TONE_WINDOW[0], stop=TONE_WINDOW[1])
    ri = spectrum.sfdr(t, vi, F0_TONE, start=TONE_WINDOW[0], stop=TONE_WINDOW[1])
    op = {}
    for c in CODES:
        p = _plot(j(f"op_c{c}.raw"))
        g = lambda n: float(np.real(p.vector(n)[0]))  # noqa: E731
        op[c] = dict(vocm=(g("v(outp)") + g("v(outn)")) / 2, idd=-g("i(vdd)"),
                     vibias=g("v(ibias)"), vgate=g("v(xdut.vgate)"))
    hp, range_vod = servo_runs(folder)
    cl, ib, rleg = fixture_values(fixture)
    return Runs(ac=ac, fvf=fvf, zout=zout, rl_f=rl_f, rl_y=rl_y, noise_f=noise_f, onoise=onoise,
                tone_hd3_dbc=ro.hd3_dbc, tone_gate_amp=ri.fund_amp_v, tone_out_amp=ro.fund_amp_v,
                op=op, hp=hp, range_vod=range_vod, temp_c=float(temp_c), cload=cl, ibias=ib,
                rleg=rleg)


def servo_runs(folder: str, prefix: str = "") -> tuple[dict, float]:
    """The servo's runs at code 12 (transistor.sp or model.sp): {name: (f, H)} and the range
    run's output voltage."""
    hp = {}
    for name in HP_RUNS:
        p = _plot(os.path.join(folder, f"{prefix}hp_{name}.raw"))
        if not p.is_complex:
            raise FitError(f"{prefix}hp_{name}.raw is not an .ac result")
        hp[name] = (p.scale.real, _diff(p, "v(outp)", "v(outn)") / _diff(p, "v(sp)", "v(sn)"))
    f0 = hp["off"][0]
    for name, (f, _) in hp.items():
        if f.shape != f0.shape or not np.allclose(f, f0, rtol=1e-6):
            raise FitError(f"{prefix}hp_{name}.raw: its sweep is not that of {prefix}hp_off.raw")
    p = _plot(os.path.join(folder, f"{prefix}range.raw"))
    vod = float(np.real(p.vector("v(outp)")[0] - p.vector("v(outn)")[0]))
    return hp, vod


def _at(f, y, f0):
    """y at frequency f0, interpolated in log f (real and imaginary parts apart)."""
    f = np.asarray(f, dtype=float)
    if f0 < f[0] * (1 - 1e-9) or f0 > f[-1] * (1 + 1e-9):
        raise FitError(f"{f0:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    lf = np.log(f)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        return complex(np.interp(math.log(f0), lf, y.real) + 1j * np.interp(math.log(f0), lf, y.imag))
    return float(np.interp(math.log(f0), lf, y))


# ---- The model's own transfer functions (as model/agrella.va) -----------------------------

def input_network(f, rg, rleg, rin=4e5):
    """vd / vs: source (two legs of rleg), rin across the inputs, cc and rg per side."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    zload = 1.0 / (2.0 / rin + 1.0 / (1.0 / (jw * CC) + rg))
    return zload / (rleg + zload) * rg / (rg + 1.0 / (jw * CC))


def poles_zero(f, fo, fy, qy, fz):
    """The output pole fo, the follower loop's pair (fy, qy) and the zero fz."""
    s = 1j * np.asarray(f, dtype=float)
    return (1 + s / fz) / ((1 + s / fo) * (1 + s / (fy * qy) + (s / fy) ** 2))


def _real_pair(fy, qy):
    """The two real poles of a pair with qy <= 0.5."""
    d = math.sqrt(max(1 - 4 * qy * qy, 0.0))
    return fy * (1 - d) / (2 * qy), fy * (1 + d) / (2 * qy)


def tanh_harmonics(a, vc, n=256):
    """Fundamental and third-harmonic amplitudes of vc tanh(a sin(theta) / vc)."""
    th = 2 * np.pi * np.arange(n) / n
    y = vc * np.tanh(a * np.sin(th) / vc)
    spec = np.fft.rfft(y) * 2 / n
    return abs(spec[1]), abs(spec[3])


# ---- The fit --------------------------------------------------------------------------------

def _fit_rg(f, h, rleg):
    sel = (f >= 1e3) & (f <= 1e5)
    if sel.sum() < 3:
        raise FitError("the code-12 sweep has too few points from 1 kHz to 100 kHz")
    ref = abs(_at(f, h, F_GAIN))
    meas = np.log(np.abs(h[sel]) / ref)

    def res(x):
        rg = math.exp(x[0])
        return np.log(np.abs(input_network(f[sel], rg, rleg))
                      / abs(input_network(F_GAIN, rg, rleg))) - meas
    r = least_squares(res, [math.log(1e6)], bounds=([math.log(1e4)], [math.log(1e9)]))
    if not r.success or np.max(np.abs(r.fun)) > 0.1:
        raise FitError(f"the high-pass corner does not fit one rg (worst {np.max(np.abs(r.fun)):.3f} Np)")
    return math.exp(r.x[0])


FAST_TOL = 0.3


def fit_corner(f, h_on, h_off, what: str, tol: float = 0.15) -> tuple[float, float, float, float]:
    """The servo's corner from the loop closed over the loop open: (fp, fz, k, worst error in Np)
    of h_on / h_off = k (s + 2 pi fz) / (s + 2 pi fp). fp is the corner f_hp; fp / fz - 1 is the
    loop's DC gain, which the floor at the bottom of the sweep shows. tol is the worst error
    allowed, in Np."""
    f = np.asarray(f, dtype=float)
    r = np.abs(np.asarray(h_on) / np.asarray(h_off))
    if r.shape != f.shape or f.size < 20 or not np.all(np.isfinite(r)):
        raise FitError(f"{what}: garbled sweep")
    k0 = float(np.median(r[f >= f[-1] / 10]))
    below = np.where(r / k0 < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[-1] + 1 >= f.size or r[0] / k0 > 0.5:
        raise FitError(f"{what}: no high-pass corner between {f[0]:g} and {f[-1]:g} Hz, so the "
                       "servo's f_hp cannot be read (is the loop there and closed?)")
    i = below[-1]
    y0, y1 = math.log(r[i] / k0), math.log(r[i + 1] / k0)
    x0, x1 = math.log(f[i]), math.log(f[i + 1])
    fp0 = math.exp(x0 + (x1 - x0) * (-0.5 * math.log(2) - y0) / (y1 - y0))
    fz0 = max(fp0 * r[0] / k0, f[0] / 100)
    lr = np.log(r)

    def res(x):
        fp, fz, k = np.exp(x)
        return np.log(np.abs(k * (f - 1j * fz) / (f - 1j * fp))) - lr
    fit = least_squares(res, [math.log(fp0), math.log(fz0), math.log(k0)],
                        bounds=([math.log(f[0]), math.log(f[0] / 1e4), math.log(0.5)],
                                [math.log(f[-1]), math.log(fp0), math.log(2.0)]))
    fp, fz, k = (float(v) for v in np.exp(fit.x))
    worst = float(np.max(np.abs(fit.fun)))
    if worst > tol or not 0.8 < k < 1.25:
        raise FitError(f"{what}: not a first-order high-pass at {fp:g} Hz (worst {worst:.3f} Np, "
                       f"gain {k:.3f})")
    return fp, fz, k, worst


def fit_switch(f, h_gate, h_off, rg, rleg) -> tuple[float, float]:
    """(rsw, worst error in Np): the gate switch across rg, from the gate network's corner with
    fast high over the same with fast low."""
    f = np.asarray(f, dtype=float)
    r = np.abs(np.asarray(h_gate) / np.asarray(h_off))
    if r.shape != f.shape or f.size < 20 or not np.all(np.isfinite(r)):
        raise FitError("the gate-switch sweep is garbled")
    lr = np.log(r)

    def res(x):
        rp = math.exp(x[0])
        return np.log(np.abs(input_network(f, rp, rleg) / input_network(f, rg, rleg))) - lr
    fit = least_squares(res, [math.log(rg / 30)], bounds=([math.log(10.0)], [math.log(rg)]))
    rp = math.exp(fit.x[0])
    worst = float(np.max(np.abs(fit.fun)))
    if rp > rg / 3:
        raise FitError(f"the gate network's corner moves by {rg / rp:.2f} x with fast high, so the "
                       "gate switches cannot be read (are they there?)")
    if worst > 0.1:
        raise FitError(f"the gate network with fast high does not fit one resistance (worst "
                       f"{worst:.3f} Np)")
    return 1.0 / (1.0 / rp - 1.0 / rg), worst


def fit_range(vod: float, iforce: float, rd: float) -> float:
    """The servo's injection range (A, differential) from the output voltage left with iforce
    forced into the outputs, rd the differential output resistance."""
    if not (math.isfinite(vod) and iforce > 0 and rd > 0):
        raise FitError(f"range run: garbled input (vod {vod!r}, iforce {iforce!r}, rd {rd!r})")
    if vod < 0.05 * iforce * rd:
        raise FitError(f"range run: {vod * 1e3:.2f} mV left of {iforce * rd * 1e3:.1f} mV forced, "
                       "so the forced offset is inside the servo's range: raise I_FORCE")
    idcoc = iforce - vod / rd
    if idcoc < 0.05 * iforce:
        raise FitError(f"range run: the servo removes {idcoc * rd * 1e3:.2f} mV of "
                       f"{iforce * rd * 1e3:.1f} mV forced, so its range cannot be read")
    return idcoc


def knee_slope(n: float, u: float) -> float:
    """Slope of tanh(|x|^n)^(1/n) over its slope at 0, where it reaches u (0 < u < 1)."""
    un = u ** n
    return math.atanh(un) ** ((n - 1) / n) * (1 - un * un) / u ** (n - 1)


def fit_knee(fhp_knee: float, fhp: float, iknee: float, idcoc: float, dc_gain: float) -> float:
    """nlim: the knee of the injection's limit, from the loop's corner with iknee forced over its
    corner at zero, dc_gain the loop's DC gain."""
    u = iknee / idcoc * dc_gain / (1 + dc_gain)
    rho = fhp_knee / fhp * (1 + 1 / dc_gain) - 1 / dc_gain
    if not 0.1 < u < 0.97:
        raise FitError(f"knee run: {iknee * 1e6:.1f} uA is {u:.2f} of the range {idcoc * 1e6:.1f} uA; "
                       "it must lie well inside it")
    if not 0 < rho < 1.1:
        raise FitError(f"knee run: the corner moves by {rho:.3f} x with the offset cancelled")
    if rho <= knee_slope(1.0, u):
        return 1.0
    if rho >= knee_slope(N_LIMIT_MAX, u):
        return N_LIMIT_MAX
    return brentq(lambda n: knee_slope(n, u) - rho, 1.0, N_LIMIT_MAX, xtol=1e-6)


def _fit_poles(f, h, rg, rleg):
    """(fo, fy, qy, fz, gain, sign, worst error in dB): the 1 MHz gain held exact."""
    sel = (f >= F_GAIN * 0.999) & (f <= FIT_FMAX)
    if sel.sum() < 10:
        raise FitError(f"the code-12 sweep has too few points from 1 MHz to {FIT_FMAX:g} Hz")
    ff, hh = f[sel], h[sel]
    h1 = _at(f, h, F_GAIN)

    def shape(x, fr):
        fo, fy, qy, fz = np.exp(x)
        return input_network(fr, rg, rleg) * poles_zero(fr, fo, fy, qy, fz)

    def res(x):
        k = h1 / shape(x, np.array([F_GAIN]))[0]
        e = k * shape(x, ff) / hh
        return np.concatenate([np.log(np.abs(e)), np.angle(e)])
    lo = np.log([1e6, 1e6, 0.05, 1e6])
    hi = np.log([1e11, 1e11, 20.0, 1e12])
    best = None
    for fo0, fy0 in ((1e8, 5e8), (2e8, 8e8), (1e8, 1e9), (3e8, 3e8), (5e8, 2e8)):
        for z in (3e8, 3e11):
            for q in (0.3, 0.7, 1.5):
                r = least_squares(res, np.log([fo0, fy0, q, z]), bounds=(lo, hi))
                if best is None or r.cost < best.cost:
                    best = r
    fo, fy, qy, fz = (float(v) for v in np.exp(best.x))
    if qy < 0.5:
        # three real poles: the lowest is the output pole, the other two the pair
        p = sorted([fo, *_real_pair(fy, qy)])
        fo, fy, qy = p[0], math.sqrt(p[1] * p[2]), math.sqrt(p[1] * p[2]) / (p[1] + p[2])
    k = h1 / (input_network(F_GAIN, rg, rleg) * poles_zero(F_GAIN, fo, fy, qy, fz))
    sign = 1 if k.real > 0 else -1
    if abs(k.imag) > 0.1 * abs(k):
        raise FitError(f"the 1 MHz gain has a phase of {math.degrees(np.angle(k)):.1f} deg left "
                       "after the fit: neither sign fits")
    e = best.fun[:len(ff)]
    return fo, fy, qy, fz, abs(k), sign, float(np.max(np.abs(e)) * 20 / math.log(10))


def _fit_vc(runs, rg, rs, cs, fo, fy, qy):
    """vc such that the model's HD3 of the code-0 tone is the transistors'."""
    target = runs.tone_hd3_dbc
    if not target < -3:
        raise FitError(f"the tone's HD3 of {target:.1f} dBc is no compression to fit")
    a = runs.tone_gate_amp * abs(rg / (rg + 1 / (2j * np.pi * F0_TONE * CC)))
    w0 = 2 * np.pi * F0_TONE
    filt = abs(poles_zero(3 * F0_TONE, fo, fy, qy, 1e30) / poles_zero(F0_TONE, fo, fy, qy, 1e30))

    def hd3(vc):
        h1, h3 = tanh_harmonics(a, vc)
        fund = abs(h1 / rs + 1j * w0 * cs * a)
        return 20 * math.log10(h3 / rs * filt / fund)
    lo, hi = a / 50, a * 1e4
    if hd3(hi) > target:
        return hi, hd3(hi)      # less compression than the model can show: the largest vc
    if hd3(lo) < target:
        raise FitError(f"HD3 of {target:.1f} dBc is more than a tanh gives")
    vc = brentq(lambda v: hd3(v) - target, lo, hi, xtol=1e-9, rtol=1e-10)
    return vc, hd3(vc)


def source_noise(f, temp_c, rg, rleg, rin=4e5):
    """Input-referred PSD (V^2/Hz) of the source's two legs and of the two gate resistors."""
    kt4 = 4 * K_B * (temp_c + 273.15)
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    zside = 1.0 / (1.0 / rleg + 2.0 / rin)
    zg = 1.0 / (1.0 / rg + 1.0 / (1.0 / (jw * CC) + zside))
    hin = input_network(f, rg, rleg, rin)
    return kt4 * 2 * rleg + 2 * (kt4 / rg) * np.abs(zg) ** 2 / np.abs(hin) ** 2


def _fit_noise(runs, rg):
    f12, h12 = runs.ac[12]
    fn = runs.noise_f
    sel = (fn >= 1e5 * 0.999) & (fn <= 2e7 * 1.001)
    if sel.sum() < 4:
        raise FitError("the noise sweep has too few points from 100 kHz to 20 MHz")
    fs = fn[sel]
    habs = np.exp(np.interp(np.log(fs), np.log(f12), np.log(np.abs(h12))))
    s_in = (runs.onoise[sel] / habs) ** 2
    hin2 = np.abs(input_network(fs, rg, runs.rleg)) ** 2
    sv = (s_in - source_noise(fs, runs.temp_c, rg, runs.rleg)) * hin2
    if np.any(sv <= 0):
        raise FitError("the transistors' noise is below the source's: garbled noise run")
    # sv = vnw^2 (1 + fc / f): linear in (vnw^2, vnw^2 fc), relative weights
    a = np.column_stack([np.ones_like(fs), 1 / fs]) / sv[:, None]
    coef, *_ = np.linalg.lstsq(a, np.ones_like(fs), rcond=None)
    fc = max(coef[1] / coef[0], 0.0) if coef[0] > 0 else 0.0
    # held exact at 10 MHz
    s10 = _noise_in_at(runs, F_NOISE) ** 2
    sv10 = (s10 - source_noise(F_NOISE, runs.temp_c, rg, runs.rleg)) \
        * abs(input_network(F_NOISE, rg, runs.rleg)) ** 2
    if not sv10 > 0:
        raise FitError("the transistors' noise at 10 MHz is below the source's")
    vnw = math.sqrt(sv10 / (1 + fc / F_NOISE))
    return vnw, fc


def _noise_in_at(runs, f0):
    """Input-referred noise of the transistors (V/rtHz) at f0, code 12."""
    f12, h12 = runs.ac[12]
    return noise_in(runs.noise_f, runs.onoise, f12, h12, f0)


def noise_in(fn, onoise, fa, h, f0):
    """Output noise over the gain, at f0, both interpolated in log f."""
    vo = math.exp(_at(fn, np.log(np.abs(onoise)), f0))
    g = math.exp(_at(fa, np.log(np.abs(h)), f0))
    return vo / g


def fit(runs: Runs) -> tuple[dict, dict]:
    """Fit the model's parameters. Returns (card parameters in card order, fit information)."""
    f12, h12 = runs.ac[12]
    for c in CODES:
        if c not in runs.ac:
            raise FitError(f"no .ac result for code {c}")
    fh = runs.hp["off"][0]
    rg = _fit_rg(fh, runs.hp["off"][1], runs.rleg)
    fhp12, fz12, _, hp_err = fit_corner(fh, runs.hp["on"][1], runs.hp["off"][1],
                                        "servo, normal mode")
    af = abs(runs.fvf)
    if not 0.5 < af < 1.05:
        raise FitError(f"follower gain af = {af:.3f}: out of range")
    rl = 1.0 / _at(runs.rl_f, runs.rl_y.real, F_GAIN)
    g0 = (1.0 / _at(*runs.zout[0], F_GAIN)).real
    g12 = (1.0 / _at(*runs.zout[12], F_GAIN)).real
    if not (rl > 0 and g0 > 0 and g12 > 0):
        raise FitError(f"negative resistance: rl {rl:g}, G(0) {g0:g}, G(12) {g12:g}")
    gow = (g12 - g0) / (weight(12) - weight(0))
    go0 = g0 - 1.0 / rl - gow * weight(0)
    if go0 + min(gow, 0.0) < -0.05 / rl:
        raise FitError(f"output conductance besides rl is negative (go0 {go0:g}, gow {gow:g})")
    rd12 = 1.0 / g12
    # the servo's high-pass, a few tenths of a degree at 1 MHz, is divided out before the poles
    h12_open = h12 * (f12 - 1j * fhp12) / (f12 - 1j * fz12)
    fo, fy, qy, fz, a12, sgn, pz_err_db = _fit_poles(f12, h12_open, rg, runs.rleg)
    rs = M_RATIO * af * rd12 / a12
    cs = 1.0 / (2 * np.pi * fz * rs)
    cout = 1.0 / (np.pi * fo * rd12) - runs.cload
    if cout < 0:
        raise FitError(f"the output pole {fo / 1e6:.1f} MHz is above what the bench's load "
                       f"allows ({1 / (np.pi * rd12 * runs.cload) / 1e6:.1f} MHz)")
    vc, hd3_fit = _fit_vc(runs, rg, rs, cs, fo, fy, qy)
    vnw, fc = _fit_noise(runs, rg)
    w = np.array([weight(c) for c in CODES])
    idd = np.array([runs.op[c]["idd"] for c in CODES]) - runs.ibias
    (iddw, idd0), *_ = np.linalg.lstsq(np.column_stack([w, np.ones_like(w)]), idd, rcond=None)
    vocm = float(np.mean([runs.op[c]["vocm"] for c in CODES]))
    rib = float(np.mean([runs.op[c]["vibias"] for c in CODES])) / runs.ibias
    vgate = float(np.mean([runs.op[c]["vgate"] for c in CODES]))
    # Fast mode peaks by ~0.8 dB near its corner (a second pole at the fast mirror), which the
    # first-order servo leaves out: its fit is held to 0.3 Np, and its error is printed.
    fhp12_fast, fz12_fast, _, hp_fast_err = fit_corner(fh, runs.hp["fast"][1], runs.hp["off"][1],
                                                       "servo, fast mode", tol=FAST_TOL)
    rsw, sw_err = fit_switch(fh, runs.hp["gate"][1], runs.hp["off"][1], rg, runs.rleg)
    idcoc = fit_range(runs.range_vod, I_FORCE, rd12)
    fhp12_knee, _, _, hp_knee_err = fit_corner(fh, runs.hp["knee"][1], runs.hp["off"][1],
                                               "servo, knee run")
    # the loop: f_hp = fhp (rd / rl) (kf + kl rl / rd), DC gain (rd / rl) kf / kl (model/agrella.va)
    loop12 = fhp12 / fz12 - 1
    loop12_fast = fhp12_fast / fz12_fast - 1
    if not (loop12 > 1 and loop12_fast > 1):
        raise FitError(f"the servo's DC loop gain is {loop12:.2f} (normal), {loop12_fast:.2f} (fast)")
    adcoc = loop12 * rl / rd12
    adcocf = loop12_fast * rl / rd12
    fhp = fhp12 / (rd12 / rl + 1 / adcoc)
    kfast = fhp12_fast / (fhp * (rd12 / rl + 1 / adcocf))
    nlim = fit_knee(fhp12_knee, fhp12, I_KNEE, idcoc, loop12)
    params = dict(cc=CC, rg=rg, vgate=vgate, af=af, rs=rs, cs=cs, vc=vc, fy=fy, qy=qy,
                  m=M_RATIO, rl=rl, go0=go0, gow=gow, cout=cout, vocm=vocm, sgn=sgn,
                  vnw=vnw, fc=fc, idd0=float(idd0), iddw=float(iddw), rib=rib,
                  rsw=rsw, fhp=fhp, kfast=kfast, adcoc=adcoc, adcocf=adcocf, idcoc=idcoc,
                  nlim=nlim)
    for k, v in params.items():
        if not math.isfinite(v):
            raise FitError(f"parameter {k} is not finite")
    info = dict(fo=fo, fz=fz, a12=a12, pz_err_db=pz_err_db, hd3_fit_dbc=hd3_fit,
                hd3_transistor_dbc=runs.tone_hd3_dbc, rd12=rd12,
                vocm_spread=float(np.ptp([runs.op[c]["vocm"] for c in CODES])),
                fhp12_hz=fhp12, fhp12_fast_hz=fhp12_fast, fhp12_knee_hz=fhp12_knee,
                loop12=loop12, loop12_fast=loop12_fast,
                hp_err_np=max(hp_err, hp_fast_err, hp_knee_err),
                switch_err_np=sw_err, range_mv=idcoc * rd12 * 1e3)
    return params, info


def write_card(params: dict, path: str, comment: list[str]) -> None:
    """Write the card `.model agrella_fit agrella_va (...)`, with comment lines first."""
    lines = [f"* {c}" for c in comment]
    lines.append(".model agrella_fit agrella_va (")
    for k, v in params.items():
        lines.append(f"+ {k}={int(v)}" if k == "sgn" else f"+ {k}={v:.9g}")
    lines.append("+ )")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def read_card(path: str) -> dict:
    """The parameters of a card written by write_card."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise FitError(f"{path}: cannot read: {exc.strerror}") from None
    if ".model agrella_fit agrella_va" not in text:
        raise FitError(f"{path}: no '.model agrella_fit agrella_va' card")
    params = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\+\s*(\w+)=(\S+)", line.strip())
        if m:
            params[m.group(1)] = float(m.group(2))
    if not params:
        raise FitError(f"{path}: the card has no parameters")
    return params

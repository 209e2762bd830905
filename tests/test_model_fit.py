# ------------------------------------------------------------------------------
# test_model_fit.py  model fit, model bench and imd tool
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcoc_records as dr  # noqa: E402
import imd  # noqa: E402
import model_bench as mb  # noqa: E402
import model_fit as mf  # noqa: E402
import spectrum  # noqa: E402
from rawwriter import write_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = ROOT / "benches" / "fixture.spice"
KB = 1.380649e-23

# The design's unit counts, typed in again here (Agrella: architecture and budgets; the drawn core)
UNITS = [3, 3, 4, 4, 5, 5, 6, 7, 8, 9, 10, 11]


def w_of(code):
    return (25 + sum(UNITS[:code])) / 100.0


TRUE = dict(rg=1.1e6, af=0.955, rs=1150.0, fz=4.0e8, fo=1.65e8, fy=7.3e8, qy=0.59, m=100 / 60,
            rl=2400.0, go0=1.1e-5, gow=1.3e-5, sgn=1, vnw=14e-9, fc=1.5e6, vocm=0.892,
            idd0=2.10e-3, iddw=-3e-6, vib=0.75, vgate=1.267, hd3=-47.6, tone_in=0.189,
            fhp=4.5e3, kfast=25.0, adcoc=35.0, adcocf=12.0, rsw=15e3, idcoc=23e-6, nlim=3.0)
CL, IBIAS, RLEG, CC, RIN = 200e-15, 20e-6, 100.0, 16e-12, 4e5
TEMP = 27.0


def rd(p, code):
    return 1.0 / (1.0 / p["rl"] + p["go0"] + p["gow"] * w_of(code))


def cside(p):
    """cout + cl from the output pole at code 12."""
    return 1.0 / (math.pi * p["fo"] * rd(p, 12))


def hin(f, p):
    jw = 2j * np.pi * f
    zl = 1 / (2 / RIN + 1 / (1 / (jw * CC) + p["rg"]))
    return zl / (RLEG + zl) * p["rg"] / (p["rg"] + 1 / (jw * CC))


def response(f, p, code):
    s = 1j * f
    r = rd(p, code)
    fo = 1 / (math.pi * r * cside(p))
    gain = p["sgn"] * p["m"] * p["af"] * w_of(code) / p["rs"] * r
    pair = 1 + s / (p["fy"] * p["qy"]) + (s / p["fy"]) ** 2
    return gain * hin(f, p) * (1 + s / p["fz"]) / ((1 + s / fo) * pair)


def servo(f, fp, fz=0.0):
    """The servo loop's sensitivity: (s + 2 pi fz) / (s + 2 pi fp)."""
    return (1j * f + fz) / (1j * f + fp)


def servo_poles(p, mode="on"):
    """(pole, zero) of the servo at code 12 from model/agrella.va's equations: the integrator
    d v / dt = 2 pi fhp (kf vout - kl v), the injection idcoc g(v / (rl idcoc)) with slope g'."""
    q = rd(p, 12) / p["rl"]
    if mode == "fast":
        kf, kl, slope = p["kfast"], p["kfast"] / p["adcocf"], 1.0
    else:
        kf, kl, slope = 1.0, 1 / p["adcoc"], 1.0
    if mode == "knee":
        # the DC state with I_KNEE forced: u = g(x), x = (q kf / kl) (I_KNEE / idcoc - u)
        from scipy.optimize import brentq
        n, loop, i = p["nlim"], q / kl, mf.I_KNEE / p["idcoc"]
        g = lambda x: math.tanh(x ** n) ** (1 / n)  # noqa: E731
        x = brentq(lambda x: g(x) - (i - x / loop), 1e-9, loop * i)
        slope = knee_ratio(n, g(x))
    return p["fhp"] * (kl + kf * slope * q), p["fhp"] * kl


def knee_ratio(n, u):
    """Slope of tanh(x^n)^(1/n) where it reaches u, by a central difference."""
    x = math.atanh(u ** n) ** (1 / n)
    g = lambda v: math.tanh(v ** n) ** (1 / n)  # noqa: E731
    return (g(x * (1 + 1e-5)) - g(x * (1 - 1e-5))) / (2e-5 * x)


def write_servo_runs(folder, p, loop=True, switches=True):
    """hp_*.raw and range.raw as benches/model/transistor.sp writes them."""
    f = np.geomspace(10, 1e7, 121)
    off = response(f, p, 12)
    rpar = 1 / (1 / p["rg"] + 1 / p["rsw"]) if switches else p["rg"]
    runs = {"off": off, "gate": response(f, dict(p, rg=rpar), 12)}
    for mode in ("on", "fast", "knee"):
        runs[mode] = off * servo(f, *servo_poles(p, mode)) if loop else off
    for name, h in runs.items():
        write_raw(folder / f"hp_{name}.raw", [("AC Analysis", [
            ("frequency", "frequency", f.astype(complex)),
            ("v(outp)", "voltage", h / 2), ("v(outn)", "voltage", -h / 2),
            ("v(sp)", "voltage", 0.5 * np.ones_like(h)), ("v(sn)", "voltage", -0.5 * np.ones_like(h))])])
    vod = (mf.I_FORCE - (p["idcoc"] if loop else 0.0)) * rd(p, 12)
    write_raw(folder / "range.raw", [("Operating Point", [
        ("v(outp)", "voltage", [0.9 + vod / 2]), ("v(outn)", "voltage", [0.9 - vod / 2])])])


def write_runs(folder, p, truncate=None, garble=None, loop=True, switches=True):
    """Raw files as benches/model/transistor.sp writes them."""
    folder = Path(folder)
    fa = np.geomspace(1e3, 2e9, 127)
    write_servo_runs(folder, p, loop, switches)
    for c in range(13):
        h = response(fa, p, c) * (servo(fa, *servo_poles(p)) if loop else 1)
        vecs = [("frequency", "frequency", fa.astype(complex)),
                ("v(outp)", "voltage", h / 2), ("v(outn)", "voltage", -h / 2),
                ("v(sp)", "voltage", 0.5 * np.ones_like(h)), ("v(sn)", "voltage", -0.5 * np.ones_like(h))]
        if c == 12:
            g = 0.98 * np.ones_like(h)
            vecs += [("v(xdut.gp)", "voltage", g / 2), ("v(xdut.gn)", "voltage", -g / 2),
                     ("v(xdut.xcore.xp)", "voltage", p["af"] * g / 2),
                     ("v(xdut.xcore.xn)", "voltage", -p["af"] * g / 2)]
        write_raw(folder / f"ac_c{c}.raw", [("AC Analysis", vecs)])
        idd = p["idd0"] + p["iddw"] * w_of(c) + IBIAS
        write_raw(folder / f"op_c{c}.raw", [("Operating Point", [
            ("v(vdd)", "voltage", [1.8]), ("v(outp)", "voltage", [p["vocm"] + 1e-4 * c]),
            ("v(outn)", "voltage", [p["vocm"] - 1e-4 * c]), ("i(vdd)", "current", [-idd]),
            ("v(ibias)", "voltage", [p["vib"]]), ("v(xdut.vgate)", "voltage", [p["vgate"]])])])
    fz = np.geomspace(1e5, 2e9, 100)
    for c in (0, 12):
        z = 1 / (1 / rd(p, c) + 1j * np.pi * fz * cside(p))
        write_raw(folder / f"zout_c{c}.raw", [("AC Analysis", [
            ("frequency", "frequency", fz.astype(complex)),
            ("v(outp)", "voltage", 0.25 * z), ("v(outn)", "voltage", -0.25 * z)])])
    y = 1 / p["rl"] + 2j * np.pi * fa * 30e-15
    write_raw(folder / "rl.raw", [("AC Analysis", [
        ("frequency", "frequency", fa.astype(complex)), ("v(lp)", "voltage", 0.5 + 0 * fa),
        ("v(ln)", "voltage", -0.5 + 0 * fa), ("i(vlp)", "current", -y)])])
    fn = np.geomspace(1e5, 1e9, 41)
    kt4 = 4 * KB * (TEMP + 273.15)
    jw = 2j * np.pi * fn
    zside = 1 / (1 / RLEG + 2 / RIN)
    zg = 1 / (1 / p["rg"] + 1 / (1 / (jw * CC) + zside))
    hi = hin(fn, p)
    s_in = kt4 * 2 * RLEG + 2 * kt4 / p["rg"] * np.abs(zg) ** 2 / np.abs(hi) ** 2 \
        + p["vnw"] ** 2 * (1 + p["fc"] / fn) / np.abs(hi) ** 2
    onoise = np.sqrt(s_in) * np.abs(response(fn, p, 12))
    write_raw(folder / "noise.raw", [("Noise Spectral Density Curves", [
        ("frequency", "frequency", fn), ("onoise_spectrum", "voltage", onoise)])])
    t = np.arange(0, 0.55e-6 + 1e-13, 0.1e-9)
    wt = 2 * np.pi * 20e6 * t
    a = p["tone_in"]
    out = 0.15 * np.sin(wt) + 0.15 * 10 ** (p["hd3"] / 20) * np.sin(3 * wt + 0.3)
    write_raw(folder / "tone_c0.raw", [("Transient Analysis", [
        ("time", "time", t), ("v(outp)", "voltage", 0.9 + out / 2), ("v(outn)", "voltage", 0.9 - out / 2),
        ("v(inp)", "voltage", 0.9 + a * np.sin(wt) / 2), ("v(inn)", "voltage", 0.9 - a * np.sin(wt) / 2)])])
    if truncate:
        path = folder / truncate
        data = path.read_bytes()
        path.write_bytes(data[: len(data) * 2 // 3])
    if garble:
        path = folder / garble
        data = path.read_bytes()
        path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    return folder


def expected_vc(p):
    """vc from the small-signal HD3 of tanh, (a/vc)^2 / 12, with the poles' attenuation of the
    third harmonic (the test's own formula; good to a few per cent at a/vc ~ 0.25)."""
    a = p["tone_in"] * abs(p["rg"] / (p["rg"] + 1 / (2j * np.pi * 20e6 * CC)))
    fo = 1 / (math.pi * rd(p, 12) * cside(p))

    def poles(f):
        s = 1j * f
        return abs(1 / ((1 + s / fo) * (1 + s / (p["fy"] * p["qy"]) + (s / p["fy"]) ** 2)))
    att = poles(60e6) / poles(20e6)
    return a * math.sqrt(att / (12 * 10 ** (p["hd3"] / 20)))


def fit(folder):
    runs = mf.load_runs(str(folder), TEMP, str(FIXTURE))
    return mf.fit(runs)


def check_recovered(p, params, info, tol=0.03):
    def near(name, got, want, t=tol):
        assert got == pytest.approx(want, rel=t), f"{name}: fitted {got:g}, true {want:g}"
    near("rg", params["rg"], p["rg"])
    near("af", params["af"], p["af"])
    near("rs", params["rs"], p["rs"])
    near("rl", params["rl"], p["rl"])
    near("go0", params["go0"], p["go0"], 0.05)
    near("gow", params["gow"], p["gow"], 0.05)
    near("fo", info["fo"], p["fo"])
    near("cout", params["cout"], cside(p) - CL, 0.05)
    near("fy", params["fy"], p["fy"])
    near("qy", params["qy"], p["qy"])
    near("vc", params["vc"], expected_vc(p), 0.10)
    near("vnw", params["vnw"], p["vnw"])
    near("fc", params["fc"], p["fc"], 0.10)
    near("vocm", params["vocm"], p["vocm"], 1e-3)
    near("idd0", params["idd0"], p["idd0"], 1e-3)
    near("rib", params["rib"], p["vib"] / IBIAS, 1e-3)
    near("vgate", params["vgate"], p["vgate"], 1e-3)
    assert params["iddw"] == pytest.approx(p["iddw"], abs=1e-8)
    assert params["sgn"] == p["sgn"]
    assert params["m"] == pytest.approx(100 / 60)
    near("fhp", params["fhp"], p["fhp"])
    near("kfast", params["kfast"], p["kfast"])
    near("adcoc", params["adcoc"], p["adcoc"], 0.05)
    near("adcocf", params["adcocf"], p["adcocf"], 0.05)
    near("rsw", params["rsw"], p["rsw"], 0.05)
    near("idcoc", params["idcoc"], p["idcoc"], 0.02)
    near("nlim", params["nlim"], p["nlim"], 0.10)


def test_weights_are_the_design_unit_counts():
    assert [mf.weight(c) for c in range(13)] == pytest.approx([w_of(c) for c in range(13)])
    assert mf.weight(0) == pytest.approx(0.25) and mf.weight(12) == pytest.approx(1.0)
    with pytest.raises(mf.FitError):
        mf.weight(13)


def test_va_holds_the_same_unit_counts():
    """The model's segment weights (fixed in model/agrella.va) are the design's."""
    text = (ROOT / "model" / "agrella.va").read_text()
    import re
    counts = [int(m.group(1)) for m in re.finditer(r"\+\s*(\d+) \* 0\.5 \* \(1 \+ tanh\(\(V\(g(\d+)", text)]
    assert counts == UNITS
    assert re.search(r"w = \(25\s*$", text, re.MULTILINE)


def test_fit_recovers_known_parameters(tmp_path):
    p = dict(TRUE)
    params, info = fit(write_runs(tmp_path, p))
    check_recovered(p, params, info)
    # the zero of the capacitive degeneration comes back as a zero
    assert info["fz"] == pytest.approx(p["fz"], rel=0.05)
    assert params["cs"] == pytest.approx(1 / (2 * math.pi * p["fz"] * p["rs"]), rel=0.06)


def test_fit_other_values_sign_and_no_zero(tmp_path):
    """Other values (each about twice or half of the first set), the sign swapped, no zero."""
    p = dict(TRUE, rg=0.55e6, af=0.9, rs=2300.0, fz=1e13, fo=0.9e8, fy=1.5e9, qy=1.1, rl=4800.0,
             go0=2.2e-5, gow=0.6e-5, sgn=-1, vnw=28e-9, fc=0.7e6, hd3=-55.0, tone_in=0.1,
             idd0=4.2e-3, iddw=2e-5, fhp=9e3, kfast=12.0, adcoc=300.0, adcocf=25.0, rsw=30e3,
             idcoc=30e-6, nlim=1.5)
    params, info = fit(write_runs(tmp_path, p))
    check_recovered(p, params, info)
    assert info["fz"] > 2e11          # no zero in the data: none in the fit
    assert params["cs"] < 1e-15


def test_fit_real_poles(tmp_path):
    """A pair that is two real poles (qy < 0.5): the lowest of three is the output pole."""
    p = dict(TRUE, qy=0.35, fy=9e8, fo=1.2e8, fz=1e13)
    params, info = fit(write_runs(tmp_path, p))
    assert info["fo"] == pytest.approx(p["fo"], rel=0.03)
    assert params["fy"] == pytest.approx(p["fy"], rel=0.05)
    assert params["qy"] == pytest.approx(p["qy"], rel=0.05)


@pytest.mark.parametrize("name", ["ac_c5.raw", "ac_c12.raw", "zout_c0.raw", "noise.raw",
                                  "tone_c0.raw", "op_c3.raw", "rl.raw", "hp_knee.raw", "range.raw"])
def test_truncated_input_fails(tmp_path, name):
    write_runs(tmp_path, dict(TRUE), truncate=name)
    with pytest.raises((mf.FitError, spectrum.RawFileError)):
        fit(tmp_path)


@pytest.mark.parametrize("name", ["ac_c0.raw", "op_c12.raw", "noise.raw"])
def test_garbled_input_fails(tmp_path, name):
    write_runs(tmp_path, dict(TRUE), garble=name)
    with pytest.raises((mf.FitError, spectrum.RawFileError)):
        fit(tmp_path)


def test_missing_input_fails(tmp_path):
    write_runs(tmp_path, dict(TRUE))
    (tmp_path / "zout_c12.raw").unlink()
    with pytest.raises(mf.FitError, match="missing"):
        fit(tmp_path)
    write_runs(tmp_path, dict(TRUE))
    (tmp_path / "hp_fast.raw").unlink()
    with pytest.raises(mf.FitError, match="missing"):
        fit(tmp_path)


def test_servo_placeholder_fails(tmp_path):
    """No loop (the servo block a placeholder): f_hp cannot be read, and the fit says so."""
    write_runs(tmp_path, dict(TRUE), loop=False)
    with pytest.raises(mf.FitError, match="f_hp cannot be read"):
        fit(tmp_path)


def test_no_gate_switches_fails(tmp_path):
    write_runs(tmp_path, dict(TRUE), switches=False)
    with pytest.raises(mf.FitError, match="gate switches cannot be read"):
        fit(tmp_path)


def test_corner_known_answer_and_garbled_sweep():
    f = np.geomspace(10, 1e7, 121)
    h_off = 3.0 / (1 + 1j * f / 3e8)
    for fp, fz in ((4.5e3, 130.0), (9e3, 1.0), (110e3, 9e3)):
        got, gotz, k, err = mf.fit_corner(f, h_off * servo(f, fp, fz), h_off, "test")
        assert got == pytest.approx(fp, rel=0.01) and k == pytest.approx(1.0, rel=0.01)
        if fz > 10:
            assert gotz == pytest.approx(fz, rel=0.03)
    bad = h_off * servo(f, 4.5e3)
    bad[40] = np.nan
    with pytest.raises(mf.FitError, match="garbled"):
        mf.fit_corner(f, bad, h_off, "test")
    with pytest.raises(mf.FitError, match="f_hp cannot be read"):
        mf.fit_corner(f, h_off, h_off, "test")


def test_range_and_knee_known_answers():
    rd12 = 2260.0
    assert mf.fit_range((40e-6 - 23e-6) * rd12, 40e-6, rd12) == pytest.approx(23e-6, rel=1e-9)
    with pytest.raises(mf.FitError, match="inside the servo's range"):
        mf.fit_range(0.05e-3, 40e-6, rd12)
    with pytest.raises(mf.FitError, match="cannot be read"):
        mf.fit_range(40e-6 * rd12, 40e-6, rd12)
    for n in (1.0, 2.0, 4.0):
        u = 18e-6 / 23e-6
        assert mf.knee_slope(n, u) == pytest.approx(knee_ratio(n, u), rel=1e-4)
        assert mf.fit_knee(4.5e3 * knee_ratio(n, u), 4.5e3, 18e-6, 23e-6, 1e9) == \
            pytest.approx(n, rel=1e-3)
    with pytest.raises(mf.FitError, match="inside"):
        mf.fit_knee(2e3, 4.5e3, 18e-6, 18.2e-6, 1e9)


def test_settle_time_known_answer_and_unsettled_record():
    t = np.linspace(0, 400e-6, 4001)
    tau = 30e-6
    v = np.where(t < 1e-6, 45e-3, 45e-3 * np.exp(-(t - 1e-6) / tau))
    assert dr.settle_time(t, v, 2e-3, 1e-6) == pytest.approx(tau * math.log(22.5), rel=1e-3)
    assert dr.settle_time(t, -v, 1e-3, 1e-6) == pytest.approx(tau * math.log(45), rel=1e-3)
    with pytest.raises(mf.FitError, match="still"):
        dr.settle_time(t[:500], v[:500], 1e-3, 1e-6)
    with pytest.raises(mf.FitError, match="garbled"):
        dr.settle_time(t, v[:-1], 1e-3, 1e-6)


def test_wrong_vector_fails(tmp_path):
    write_runs(tmp_path, dict(TRUE))
    fa = np.geomspace(1e3, 2e9, 50).astype(complex)
    write_raw(tmp_path / "rl.raw", [("AC Analysis", [("frequency", "frequency", fa),
                                                     ("v(lp)", "voltage", 0 * fa)])])
    with pytest.raises(spectrum.RawFileError, match="i\\(vlp\\)"):
        fit(tmp_path)


def test_fixture_values_and_a_fixture_without_load():
    assert mf.fixture_values(str(FIXTURE)) == pytest.approx((200e-15, 20e-6, 100.0))
    with pytest.raises(mf.FitError, match="Cl1"):
        mf.fixture_values(str(CASES / "model_fixture_noload.spice"))


def test_card_round_trip_and_garbled_card(tmp_path):
    params = dict(rg=1.1e6, rs=1150.0, sgn=-1, vc=0.8)
    path = tmp_path / "card.spice"
    mf.write_card(params, str(path), ["agrella_fit: test card"])
    assert mf.read_card(str(path)) == pytest.approx(dict(rg=1.1e6, rs=1150.0, sgn=-1.0, vc=0.8))
    assert "+ sgn=-1" in path.read_text()
    with pytest.raises(mf.FitError):
        mf.read_card(str(CASES / "model_card_garbled.spice"))
    with pytest.raises(mf.FitError):
        mf.read_card(str(tmp_path / "none.spice"))


def test_bw_of_a_known_pole():
    f = np.geomspace(1e5, 2e9, 400)
    k = math.sqrt(10 ** 0.3 - 1)          # a single pole is 3 dB down at 0.9976 fp
    h = 3.0 / (1 + 1j * f / 100e6)
    assert mb.bw_mhz(f, h) == pytest.approx(100.0 * k, rel=1e-3)
    h2 = 3.0 / (1 + 1j * f / 50e6)
    assert mb.bw_mhz(f, h2) == pytest.approx(50.0 * k, rel=1e-3)
    with pytest.raises(mb.BenchError):
        mb.bw_mhz(f, 3.0 / (1 + 1j * f / 5e9))


def test_noise_in_known_answer():
    f = np.geomspace(1e5, 1e9, 41)
    h = 3.0 * np.ones_like(f)
    assert mf.noise_in(f, 45e-9 * np.ones_like(f), f, h, 10e6) == pytest.approx(15e-9, rel=1e-6)


def test_worst_im3_both_orders():
    a = {0: -49.7, 6: -61.2, 12: -73.4}
    assert imd.worst_im3(a) == (0, -49.7)
    assert imd.worst_im3(list(reversed(list(a.items())))) == (0, -49.7)
    b = [(12, -40.0), (0, -49.7), (6, -61.2)]
    assert imd.worst_im3(b) == (12, -40.0)
    assert imd.worst_im3(list(reversed(b))) == (12, -40.0)
    assert imd.worst_im3({3: -55.0, 1: -55.0}) == (1, -55.0)
    with pytest.raises(ValueError):
        imd.worst_im3({0: float("nan"), 1: -50.0})
    with pytest.raises(ValueError):
        imd.worst_im3({})


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], env=env,
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "not run by signoff" in r.stderr
    assert " = " not in r.stdout
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "imd.py"), "long", "--card",
                        str(tmp_path / "none.spice"), "--out", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "missing" in r.stderr


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled here (a missing OpenVAF fails the test: the check cannot run)."""
    out = tmp_path_factory.mktemp("osdi") / "agrella.osdi"
    exe = shutil.which("openvaf")
    assert exe, "openvaf is not on PATH"
    subprocess.run([exe, str(ROOT / "model" / "agrella.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


def test_va_model_gains_follow_its_equations(tmp_path, osdi, monkeypatch):
    """The compiled model through the fixture: gain per code, sign, and the output pole."""
    p = dict(cc=16e-12, rg=1e6, vgate=1.25, af=0.95, rs=1200.0, cs=0.0, vc=50.0, fy=5e9, qy=0.6,
             m=100 / 60, rl=2000.0, go0=1e-5, gow=2e-5, cout=300e-15, vocm=0.9, sgn=-1,
             vnw=10e-9, fc=0.0, idd0=2e-3, iddw=1e-4, rib=37500.0,
             rsw=20e3, fhp=6e3, kfast=20.0, adcoc=1e6, adcocf=1e6, idcoc=25e-6, nlim=2.0)
    card = tmp_path / "agrella_fit.spice"
    mf.write_card(p, str(card), ["agrella_fit: test card"])
    monkeypatch.setattr(mb, "OSDI", str(osdi))
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    deck = mb.fill(mb.MODEL_DECK, mb.model_subs(env, str(card)), str(tmp_path / "model.sp"), "test")
    mb.run_ngspice(deck, str(tmp_path), "model.log", "model bench: model runs done")
    res = mb.model_results(str(tmp_path))
    for c in range(13):
        r = 1 / (1 / p["rl"] + p["go0"] + p["gow"] * w_of(c))
        want = 20 * math.log10(p["m"] * p["af"] * w_of(c) / p["rs"] * r)
        f, h = res["ac"][c]
        assert mb.gain_db(f, h) == pytest.approx(want, abs=0.01), f"code {c}"
        assert mf._at(f, h, 1e6).real < 0          # sgn = -1: inverted
    r12 = 1 / (1 / p["rl"] + p["go0"] + p["gow"])
    fo = 1 / (math.pi * r12 * (p["cout"] + CL))
    assert mb.bw_mhz(*res["ac"][12]) == pytest.approx(fo / 1e6, rel=0.03)
    assert res["op"][12] == pytest.approx(p["idd0"] + p["iddw"] + IBIAS, rel=1e-3)
    vn = mf.noise_in(*res["noise"], *res["ac"][12], 10e6)
    src = 4 * KB * 300.15 * 200
    assert vn == pytest.approx(math.sqrt(p["vnw"] ** 2 + src), rel=0.02)
    # the servo and the gate switches
    fig = mb.servo_figures(res["hp"], res["range_vod"], p["rg"], 100.0, r12)
    fhp12 = p["fhp"] * r12 / p["rl"]
    assert fig["fhp_khz"] == pytest.approx(fhp12 / 1e3, rel=0.02)
    assert fig["fhp_fast_khz"] == pytest.approx(fhp12 * p["kfast"] / 1e3, rel=0.02)
    u = mf.I_KNEE / p["idcoc"]
    assert fig["fhp_knee_khz"] == pytest.approx(fhp12 * knee_ratio(p["nlim"], u) / 1e3, rel=0.03)
    assert fig["range_mv"] == pytest.approx(p["idcoc"] * r12 * 1e3, rel=0.02)
    rpar = 1 / (1 / p["rg"] + 1 / p["rsw"])
    assert fig["gate_fast_khz"] == pytest.approx(1 / (2 * math.pi * rpar * CC) / 1e3, rel=0.03)


def test_va_ports_match_the_subcircuit():
    text = (ROOT / "model" / "agrella_model.spice").read_text()
    sub = [ln.split()[2:] for ln in text.splitlines() if ln.startswith(".subckt agrella ")][0]
    nva = [ln.split()[1:-1] for ln in text.splitlines() if ln.startswith("Nva ")][0]
    assert nva == sub and sub[-3:] == ["dcoc_en", "dcoc_fast", "fast"]
    va = (ROOT / "model" / "agrella.va").read_text()
    import re
    ports = re.search(r"module agrella_va\(([^)]*)\)", va).group(1).replace("\n", " ")
    assert [x.strip() for x in ports.split(",")] == sub


def test_records_outside_signoff_fail(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "dcoc_records.py"), "--card",
                        str(tmp_path / "none.spice"), "--out", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "missing" in r.stderr


@pytest.mark.parametrize("lines", ["op\nprint v(nonode)\necho done",    # a missing vector
                                   "op\nsetplot noplot\necho done",     # an error line
                                   "op\necho finished"])                 # no closing line
def test_failed_simulation_fails(tmp_path, lines):
    deck = tmp_path / "bad.sp"
    deck.write_text(f"bad deck\nR1 a 0 1k\nV1 a 0 1\n.control\n{lines}\n.endc\n.end\n")
    with pytest.raises(mb.BenchError):
        mb.run_ngspice(str(deck), str(tmp_path), "bad.log", "done")


def test_good_simulation_passes(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text("good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\necho done\n.endc\n.end\n")
    mb.run_ngspice(str(deck), str(tmp_path), "good.log", "done")


def test_corner_with_peaking_needs_the_looser_bound():
    # a second pole at 2.5 fp puts ~1 dB of peaking on the high-pass: the first-order fit misses
    # it by 0.15-0.3 Np, so the strict bound refuses it and the fast mode's bound takes it
    f = np.geomspace(10, 1e7, 121)
    h_off = 3.0 / (1 + 1j * f / 3e8)
    fp, p2 = 110e3, 275e3
    s_over = 1j * f / fp
    loop = 1 / (s_over * (1 + 1j * f / p2))
    h_on = h_off / (1 + loop)
    with pytest.raises(mf.FitError, match="not a first-order"):
        mf.fit_corner(f, h_on, h_off, "test")
    got, _, _, err = mf.fit_corner(f, h_on, h_off, "test", tol=mf.FAST_TOL)
    assert 0.15 < err <= mf.FAST_TOL and got == pytest.approx(fp, rel=0.5)

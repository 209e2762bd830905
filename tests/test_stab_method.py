# ------------------------------------------------------------------------------
# test_stab_method.py  loop gain by Tian's method
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")

needs_ngspice = pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def params(deck):
    """The .param line of a case deck, as numbers."""
    line = next(line for line in deck.read_text().splitlines() if line.startswith(".param"))
    return {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def run(deck):
    """Run a case deck in ngspice (batch); return (exit code, output, {figure: value})."""
    done = subprocess.run([NGSPICE, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    return done.returncode, text, {name: float(value) for name, value in FIGURE.findall(text)}


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

def t_pair(f, p, mode):
    """Loop gain of tests/cases/stab_loops.cir: mode 'dm' or 'cm' of the pair ('cm' is also the lone half)."""
    s = 2j * np.pi * f
    g_o = 1 / p["r2"] + 1 / p["ra"] + (2 / p["rc"] if mode == "dm" else 0.0)
    r_o = 1 / g_o
    z1 = p["r1"] / (1 + s * p["r1"] * p["c1"])
    z_o = r_o / (1 + s * r_o * (p["c2"] + p["ca"]))
    return p["gm1"] * z1 * p["gm2"] * z_o


def t_multi(f, p):
    """Loop gain of tests/cases/stab_multi.cir."""
    s = 2j * np.pi * f
    z_t = 1 / (1 / p["rt"] + 1 / (s * p["lt"]) + s * p["ct"])
    z1 = 1 / (1 / p["r1"] + 1 / (1 / (s * p["c1"]) + z_t))
    r_o = 1 / (1 / p["r2"] + 1 / p["ra"])
    z_o = r_o / (1 + s * r_o * (p["c2"] + p["ca"]))
    return p["gm1"] * z1 * p["gm2"] * z_o


def t_three(f, p):
    """Loop gain of tests/cases/stab_three.cir."""
    s = 2j * np.pi * f
    r_o = 1 / (1 / p["r3"] + 1 / p["ra"])
    z1 = p["r1"] / (1 + s * p["r1"] * p["c1"])
    z2 = p["r2"] / (1 + s * p["r2"] * p["c2"])
    z_o = r_o / (1 + s * r_o * (p["c3"] + p["ca"]))
    return p["gm1"] * z1 * p["gm2"] * z2 * p["gm3"] * z_o


def crossings(t):
    """[(frequency, margin in deg)] where |t(f)| falls through 1, 1 kHz to 100 GHz, phase unwrapped from 1 kHz."""
    f = np.logspace(3, 11, 40001)
    value = t(f)
    db = 20 * np.log10(np.abs(value))
    phase = np.degrees(np.unwrap(np.angle(value)))
    found = []
    for i in np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]:
        lf = brentq(lambda x: 20 * np.log10(abs(t(10.0 ** x))), math.log10(f[i]), math.log10(f[i + 1]), xtol=1e-12)
        found.append((10.0 ** lf, 180 + np.interp(lf, np.log10(f[i:i + 2]), phase[i:i + 2])))
    return found


def least_margin(t):
    return min(crossings(t), key=lambda crossing: crossing[1])


# ---------------------------------------------------------------------------
# The closed forms themselves, and the cases' design
# ---------------------------------------------------------------------------

def test_closed_form_two_pole():
    """A two-pole loop: margin 180 - atan(w/p1) - atan(w/p2) at |T| = 1."""
    a0, p1, p2 = 1000.0, 1e5, 1e8
    t = lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    f_u, margin = least_margin(t)
    assert abs(t(f_u)) == pytest.approx(1, rel=1e-9)
    assert margin == pytest.approx(180 - math.degrees(math.atan(f_u / p1) + math.atan(f_u / p2)), abs=1e-3)


@pytest.mark.parametrize("name, target", [("stab_pm45", 45), ("stab_pm70", 70)])
def test_case_design(name, target):
    """Each two-pole case has the differential margin that its name says, and a common-mode margin 20 deg or more below."""
    p = params(CASES / f"{name}.sp")
    _, dm = least_margin(lambda f: t_pair(f, p, "dm"))
    _, cm = least_margin(lambda f: t_pair(f, p, "cm"))
    assert abs(dm - target) < 2
    assert dm - cm > 20


def test_negative_case_design():
    """Three equal poles and a loop gain of 100: the margin is 180 - 3 atan(f/p) at unity gain, near -52 deg."""
    p = params(CASES / "stab_negative.sp")
    f_u, margin = least_margin(lambda f: t_three(f, p))
    pole = 1 / (2 * math.pi * p["r1"] * p["c1"])
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(f_u / pole)), abs=0.01)
    assert margin < -45


def test_multi_case_design():
    """Each two-crossing case falls through unity twice, with the lesser margin where its name says, 10 deg apart or more."""
    first = crossings(lambda f: t_multi(f, params(CASES / "stab_multi_first.sp")))
    second = crossings(lambda f: t_multi(f, params(CASES / "stab_multi_second.sp")))
    assert len(first) == 2 and len(second) == 2
    assert first[1][1] - first[0][1] > 10
    assert second[0][1] - second[1][1] > 10


# ---------------------------------------------------------------------------
# The method in ngspice against the closed forms
# ---------------------------------------------------------------------------

@needs_ngspice
@pytest.mark.parametrize("name", ["stab_pm45", "stab_pm70"])
def test_two_pole_loops(name):
    deck = CASES / f"{name}.sp"
    p = params(deck)
    code, text, got = run(deck)
    assert code == 0, text
    assert "Error" not in text, text
    for mode, figure in (("dm", "dm"), ("cm", "cm"), ("cm", "se")):
        f_u, margin = least_margin(lambda f: t_pair(f, p, mode))
        assert got[f"pm_{figure}_deg"] == pytest.approx(margin, abs=1.0), (figure, text)
        assert got[f"ugf_{figure}_hz"] == pytest.approx(f_u, rel=0.02), (figure, text)


@needs_ngspice
@pytest.mark.parametrize("name, lesser", [("stab_multi_first", 0), ("stab_multi_second", 1)])
def test_least_of_two_crossings(name, lesser):
    deck = CASES / f"{name}.sp"
    expected = crossings(lambda f: t_multi(f, params(deck)))
    code, text, got = run(deck)
    assert code == 0, text
    assert got["crossings"] == 2, text
    f_u, margin = expected[lesser]
    assert got["pm_deg"] == pytest.approx(margin, abs=1.0), text
    assert got["ugf_hz"] == pytest.approx(f_u, rel=0.02), text


@needs_ngspice
def test_negative_margin():
    deck = CASES / "stab_negative.sp"
    f_u, margin = least_margin(lambda f: t_three(f, params(deck)))
    code, text, got = run(deck)
    assert code == 0, text
    assert got["pm_deg"] == pytest.approx(margin, abs=1.0), text
    assert got["ugf_hz"] == pytest.approx(f_u, rel=0.02), text


@needs_ngspice
@pytest.mark.parametrize("name, message", [
    ("stab_nounity", "never falls through unity"),
    ("stab_posfb", "not near 0"),
    ("stab_rhp", "no phase margin"),
])
def test_failing_loops(name, message):
    """No unity crossing, positive feedback, right-half-plane poles: an error, a non-zero exit, no margin."""
    code, text, got = run(CASES / f"{name}.sp")
    assert code != 0, text
    assert re.search(rf"(?m)^Error: .*{re.escape(message)}", text), text
    assert not [name for name in got if name.startswith(("pm_", "ugf_"))], text


# ---------------------------------------------------------------------------
# The bench uses what is tested here
# ---------------------------------------------------------------------------

def test_bench_and_cases_include_the_same_script():
    bench = (ROOT / "benches" / "stab.sp").read_text()
    assert re.search(r"(?m)^\.include benches/tian\.ctl$", bench)
    for name in ("stab_loops.cir", "stab_multi.cir", "stab_three.cir"):
        assert re.search(r"(?m)^\.include \.\./\.\./benches/tian\.ctl$", (CASES / name).read_text()), name


def test_bench_uses_the_shared_fixture():
    """stab.sp includes the shared fixture and pin sources unchanged, and its own top level in place of the IP's."""
    includes = re.findall(r"(?m)^\.include (\S+)$", (ROOT / "benches" / "stab.sp").read_text())
    assert includes[:3] == ["benches/fixture.spice", "benches/pins_code.spice", "benches/stab_top.spice"]
    assert "netlist/agrella.spice" not in includes


def test_stab_top_matches_the_top_level():
    """stab_top.spice's agrella has the IP top level's ports and block instances, the break pins joined through probes only."""
    def subckt(path, name):
        text = path.read_text()
        body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
        lines = [" ".join(line.split()) for line in body.splitlines() if line.strip() and not line.startswith("*")]
        return lines[0].split()[2:], [line for line in lines[1:] if line.lower().startswith("x")], lines[1:]

    top_ports, top_blocks, _ = subckt(ROOT / "netlist" / "agrella.spice", "agrella")
    ports, blocks, lines = subckt(ROOT / "benches" / "stab_top.spice", "agrella")
    assert ports == top_ports
    joins = {" vbn y1p y1n y1p y1n ": " vbn d1p d1n y1p y1n ",
             " vbn vgate agrella_replica": " vbn vgr agrella_replica",
             " vbp vcmfb agrella_load": " vbp vcmfbl agrella_load",
             " vint vint agrella_dcoc": " vint vig agrella_dcoc"}
    expected = []
    for line in top_blocks:
        for old, new in joins.items():
            line = line.replace(old, new)
        expected.append(line)
    assert blocks == expected
    probes = [line for line in lines if not line.lower().startswith("x")]
    assert probes == [
        "Vfp y1p d1p dc 0 ac 0", "Ifp 0 y1p dc 0 ac 0", "Vfn y1n d1n dc 0 ac 0", "Ifn 0 y1n dc 0 ac 0",
        "Vrp vgate vgr dc 0 ac 0", "Irp 0 vgate dc 0 ac 0", "Vcp vcmfb vcmfbl dc 0 ac 0", "Icp 0 vcmfb dc 0 ac 0",
        "Vdp vint vig dc 0 ac 0", "Idp 0 vint dc 0 ac 0",
    ]

"""Tests of tools/noise_report.py on noise and .ac raw files that the tests write (tmp_path)."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_report as nr  # noqa: E402
from rawwriter import write_raw  # noqa: E402

GAIN = 3.0   # differential gain of the synthetic .ac point


def _noise_raw(path, terms, total=None, order=1):
    """A noise1-like plot at 10 MHz: device totals plus a MOS sub-term that must be ignored."""
    items = list(terms.items())[::order]
    if total is None:
        total = math.sqrt(sum(v * v for _, v in items))
    vecs = [("frequency", "frequency", np.array([10e6])),
            ("onoise_spectrum", "voltage", np.array([total]))]
    for name, v in items:
        vecs.append((name, "voltage", np.array([v])))
        if name.startswith("onoise.m."):
            vecs.append((name + ".1overf", "voltage", np.array([v * 0.7])))
    return write_raw(path, [("Noise Spectral Density Curves", vecs)])


def _ac_raw(path, gain=GAIN):
    f = np.array([10e6])
    vecs = [("frequency", "frequency", f),
            ("v(outp)", "voltage", np.array([0.5 * gain * np.exp(0.3j)])),
            ("v(outn)", "voltage", np.array([-0.5 * gain * np.exp(0.3j)])),
            ("v(sp)", "voltage", np.array([0.5 + 0j])), ("v(sn)", "voltage", np.array([-0.5 + 0j]))]
    return write_raw(path, [("AC Analysis", vecs)])


TERMS = {
    "onoise.m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8": 3e-9,
    "onoise.m.xdut.xcore.xm2p[1].msky130_fd_pr__nfet_01v8": 4e-9,   # same group: 5 nV
    "onoise_r.xdut.xcore.xrs[0].rbody": 6e-9,
    "onoise_r.xdut.xcore.xrs[0].rhead": 8e-9,                        # group xrs: 10 nV
    "onoise_r.xdut.xcmfb.xrss[0].rbody": 1e-9,                       # not the degeneration R
    "onoise.m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt": 2e-9,
}


def _run(tmp_path, terms=TERMS, total=None, order=1):
    n = _noise_raw(tmp_path / "noise.raw", terms, total, order)
    a = _ac_raw(tmp_path / "ac.raw")
    return subprocess.run([sys.executable, str(ROOT / "tools" / "noise_report.py"), str(n), str(a)],
                          capture_output=True, text=True)


def _figures(stdout):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in stdout.splitlines() if " = " in ln)}


@pytest.mark.parametrize("order", [1, -1])
def test_groups_ranked_and_referred_to_the_input(tmp_path, order):
    r = _run(tmp_path, order=order)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    # Output densities 10, 5, 2, 1 nV/rtHz divided by the gain of 3.
    assert f["vn_top1_nv"] == pytest.approx(10 / GAIN, rel=1e-3)
    assert f["vn_top2_nv"] == pytest.approx(5 / GAIN, rel=1e-3)
    assert f["vn_top3_nv"] == pytest.approx(2 / GAIN, rel=1e-3)
    assert f["vn_rs_nv"] == pytest.approx(10 / GAIN, rel=1e-3)
    assert "contributor 1: xdut.xcore.xrs " in r.stdout
    assert "contributor 2: xdut.xcore.xm2p " in r.stdout


def test_group_name_folds_units_and_kit_inner_elements():
    assert nr.group_name("m", "xdut.xcore.xm2p[17].msky130_fd_pr__nfet_01v8") == "xdut.xcore.xm2p"
    assert nr.group_name("m", "xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8") == "xdut.xcore.xm2p"
    assert nr.group_name("r", "xdut.xcore.xrs[1].rhead") == "xdut.xcore.xrs"


def test_terms_that_do_not_sum_to_the_total_fail(tmp_path):
    r = _run(tmp_path, total=2 * math.sqrt(sum(v * v for v in TERMS.values())))
    assert r.returncode != 0 and "sum" in r.stderr


def test_missing_or_truncated_input_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_report.py"),
                        str(tmp_path / "none.raw"), str(tmp_path / "none2.raw")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""
    n = _noise_raw(tmp_path / "noise.raw", TERMS)
    n.write_bytes(n.read_bytes()[:-12])
    a = _ac_raw(tmp_path / "ac.raw")
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_report.py"), str(n), str(a)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""

"""Tests of tools/datasheet.py: its readers on the small inputs in tests/cases/datasheet_*, and
the whole generator on a synthetic run folder built in pytest's tmp_path (raw files written there
by tests/rawwriter.py)."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "datasheet.py"
sys.path.insert(0, str(TOOL.parent))
import datasheet as ds  # noqa: E402
from spectrum import RawFileError  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawwriter import write_raw  # noqa: E402

LIMITS = ds.read_limits(ROOT / "signoff" / "agrella.limits.toml")
SPECS = LIMITS["specs"]


# ---- values.csv and the worst per row ----------------------------------------------------------

def _worst_of(path, row):
    vals = [v for v in ds.read_values(path) if v.row == row]
    return ds.worst(vals, SPECS[row])


@pytest.mark.parametrize("case", ["datasheet_values_a.csv", "datasheet_values_b.csv"])
def test_worst_per_row_in_both_orders(case):
    path = CASES / case
    # both limits (8.5 .. 11.5): the least margin, 11.2 at ff_cold (0.3 dB), not the smallest value
    w = _worst_of(path, "gain_max")
    assert (w.where, w.value) == ("ff_cold", 11.2)
    # a lower limit: the smallest
    w = _worst_of(path, "step_min")
    assert (w.where, w.value) == ("ss_hot", 0.801)
    # an upper limit: the largest
    w = _worst_of(path, "step_max")
    assert (w.where, w.value) == ("ff_hot", 1.211)
    # no limit: the largest magnitude, whatever its sign
    w = _worst_of(path, "offset")
    assert (w.where, w.value) == ("tt", -8.48)


def test_values_are_read_as_written():
    vals = ds.read_values(CASES / "datasheet_values_a.csv")
    assert len(vals) == 10
    assert (vals[0].row, vals[0].where, vals[0].value, vals[0].unit) == ("gain_max", "tt", 9.97, "dB")


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "datasheet_values_short.csv",
                                  "datasheet_values_header.csv", "no_such_values.csv"])
def test_garbled_or_missing_values_fail(case):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(CASES / case)


def test_limit_text():
    assert ds.limit_text(SPECS["gain_max"]) == "at least 8.5, at most 11.5"
    assert ds.limit_text(SPECS["noise"]) == "at most 20"
    assert ds.limit_text(SPECS["offset"]) == "no limit"


# ---- table.md, figures, ports ------------------------------------------------------------------

def test_table_rows():
    rows = ds.read_table(CASES / "datasheet_table.md")
    assert len(rows) == 2
    assert rows[1]["Row"] == SPECS["step_min"]["about"] and rows[1]["Status"] == "met on the schematic"


@pytest.mark.parametrize("case", ["datasheet_table_garbled.md", "no_such_table.md"])
def test_garbled_or_missing_table_fails(case):
    with pytest.raises(ds.DatasheetError):
        ds.read_table(CASES / case)


def test_figures_from_run_and_post_logs(tmp_path):
    shutil.copy(CASES / "datasheet_ac_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "datasheet_sfdr_post.log", tmp_path / "post.log")
    figs = ds.read_figures(tmp_path)
    assert figs["step_3"] == 0.8 and figs["step_7"] == 1.2 and figs["gain_min_db"] == -2
    assert figs["g1m"] == -2.0  # ngspice's padded 'name   =  value' lines count too
    assert figs["sfdr_dbc_code_6"] == 47.5 and figs["sfdr_dbc_code_12"] == 52.193
    with pytest.raises(ds.MissingInput):
        ds.read_figures(tmp_path / "nothing")


def test_ports_of_the_top_level(tmp_path):
    assert ds.read_ports(ROOT / "netlist" / "agrella.spice") == ds.PORTS
    f = tmp_path / "x.spice"
    f.write_text("* x\n.subckt agrella vdd vss inp\n+ inn outp\n.ends\n")
    assert ds.read_ports(f) == ["vdd", "vss", "inp", "inn", "outp"]
    f.write_text("* x\n.subckt other a b\n.ends\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_ports(f)


def test_sv_ports(tmp_path):
    f = tmp_path / "g.sv"
    f.write_text("module agrella_gainctl (\n input logic clk, // c\n input logic rst_n,\n"
                 " input logic [3:0] code,\n output logic [11:0] g\n);\nendmodule\n")
    assert ds.read_sv_ports(f) == [("input", "", "clk"), ("input", "", "rst_n"),
                                   ("input", "[3:0]", "code"), ("output", "[11:0]", "g")]
    f.write_text("module agrella_gainctl (clk, g);\nendmodule\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_sv_ports(f)


# ---- raw files ---------------------------------------------------------------------------------

F = np.logspace(5, 9, 41)


def _ac_raw(path, gain, pole=100e6):
    """An ac raw file: differential input of 1 (sp = +0.5, sn = -0.5), output gain/(1 + jf/pole)
    split as outp = +h/2, outn = -h/2 around no common mode."""
    h = gain / (1 + 1j * F / pole)
    write_raw(path, [("AC Analysis", [("frequency", "frequency", F.astype(complex)),
                                      ("v(outp)", "voltage", 0.5 * h), ("v(outn)", "voltage", -0.5 * h),
                                      ("v(sp)", "voltage", np.full(F.shape, 0.5, complex)),
                                      ("v(sn)", "voltage", np.full(F.shape, -0.5, complex))])])
    return path


def test_ac_response_known_answer(tmp_path):
    f, g = ds.ac_response(_ac_raw(tmp_path / "a.raw", 2.0))
    assert np.allclose(f, F)
    # gain 2 (6.02 dB) at low frequency, 3 dB down at the pole; a reader that took v(sp) alone
    # as the input would read 12 dB, one that took outp alone 0 dB
    assert g[0] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert g[np.argmin(abs(F - 100e6))] == pytest.approx(20 * np.log10(2.0) - 3.0103, abs=1e-3)


def test_truncated_or_missing_ac_raw_fails(tmp_path):
    p = _ac_raw(tmp_path / "a.raw", 2.0)
    data = p.read_bytes()
    p.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError):
        ds.ac_response(p)
    with pytest.raises(ds.MissingInput):
        ds.ac_response(tmp_path / "none.raw")


def test_noise_input_referred(tmp_path):
    f = np.array([10e6])
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", [
        ("frequency", "frequency", f), ("inoise_spectrum", "voltage", np.array([1e-9])),
        ("onoise_spectrum", "voltage", np.array([30e-9]))])])
    write_raw(tmp_path / "ac.raw", [("AC Analysis", [
        ("frequency", "frequency", f.astype(complex)), ("v(outp)", "voltage", np.array([1.5 + 0j])),
        ("v(outn)", "voltage", np.array([-1.5 + 0j])), ("v(sp)", "voltage", np.array([0.5 + 0j])),
        ("v(sn)", "voltage", np.array([-0.5 + 0j]))])])
    fn, vn = ds.noise_input(tmp_path / "noise.raw", tmp_path / "ac.raw")
    assert fn[0] == 10e6 and vn[0] == pytest.approx(10.0, rel=1e-9)  # 30 nV out / gain 3


# ---- the whole generator on a synthetic run ------------------------------------------------------

def _run_folder(tmp_path, values="datasheet_values_a.csv", raws=True):
    run = tmp_path / "run"
    (run / "spec" / "ac" / "tt").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", run / "spec" / "table.md")
    shutil.copy(CASES / "datasheet_ac_run.log", run / "spec" / "ac" / "tt" / "run.log")
    (run / "spec" / "sfdr" / "tt").mkdir(parents=True)
    (run / "spec" / "sfdr" / "tt" / "run.log").write_text("Circuit: sfdr\n")
    shutil.copy(CASES / "datasheet_sfdr_post.log", run / "spec" / "sfdr" / "tt" / "post.log")
    if raws:
        for n in range(13):
            _ac_raw(run / "spec" / "ac" / "tt" / f"ac_c{n}.raw", 10 ** ((-2 + n) / 20))
    return run


def _generate(tmp_path, run):
    out = tmp_path / "docs" / "datasheet.md"
    r = subprocess.run([sys.executable, str(TOOL), str(run), str(tmp_path / "no_core"),
                        "--out", str(out), "--plots", str(tmp_path / "docs" / "plots")],
                       capture_output=True, text=True, cwd=tmp_path)
    return r, (out.read_text() if out.exists() else "")


@pytest.mark.parametrize("values", ["datasheet_values_a.csv", "datasheet_values_b.csv"])
def test_generator_on_a_synthetic_run(tmp_path, values):
    r, md = _generate(tmp_path, _run_folder(tmp_path, values))
    assert r.returncode == 0, r.stderr
    # code table from gain_min_db and the steps: code 4 = -2 + 3 x 1 + 0.8, code 8 = -2 + 8
    assert "| 4 | g0 .. g3 | +2 | 1.800 |" in md
    assert "| 8 | g0 .. g7 | +6 | 6.000 |" in md
    # step errors with their signs
    assert "| 3 to 4 | -0.200 |" in md and "| 7 to 8 | +0.200 |" in md
    # worst per row, whatever the order of values.csv
    assert "| gain_max | Maximum gain, 10 +/- 1.5 dB, every corner | at least 8.5, at most 11.5 | 11.2 | dB | ff_cold | 3 |" in md
    assert "| step_min | " in md and "| 0.801 | dB | ss_hot | 2 | met on the schematic |" in md
    # rows without values are marked, stretch rows too
    assert "| sfdr_codes | SFDR, 20 MHz tone, 300 mVppd out, every code, typical | at least 42 | not measured |" in md
    assert "| im3 (stretch) |" in md
    # the run is named, and a folder outside a clone says that its commit is unknown
    assert "commit unknown" in md
    # what was missing is said
    assert "## Gaps" in md and "no_core" in md and "sfdr_codes" in md
    for png in ("gain_freq.png", "steps.png", "sfdr.png"):
        p = tmp_path / "docs" / "plots" / png
        assert p.is_file() and 2_000 < p.stat().st_size < 100_000, png
        assert f"(plots/{png})" in md
    assert not (tmp_path / "docs" / "plots" / "noise.png").exists()


def test_missing_raws_are_said_and_stale_plot_removed(tmp_path):
    plots = tmp_path / "docs" / "plots"
    plots.mkdir(parents=True)
    (plots / "gain_freq.png").write_bytes(b"stale")
    r, md = _generate(tmp_path, _run_folder(tmp_path, raws=False))
    assert r.returncode == 0, r.stderr
    assert not (plots / "gain_freq.png").exists()
    assert "Not plotted: the ac bench's raw files" in md
    assert "ac_c<code>.raw at tt missing" in md


def test_missing_or_garbled_required_inputs_fail(tmp_path):
    run = _run_folder(tmp_path)
    (run / "spec" / "values.csv").unlink()
    r, md = _generate(tmp_path, run)
    assert r.returncode == 1 and "values.csv" in r.stderr and md == ""
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "spec" / "values.csv")
    r, _ = _generate(tmp_path, run)
    assert r.returncode == 1 and "not a number" in r.stderr
    shutil.copy(CASES / "datasheet_values_a.csv", run / "spec" / "values.csv")
    (run / "spec" / "table.md").unlink()
    r, _ = _generate(tmp_path, run)
    assert r.returncode == 1 and "table.md" in r.stderr


def test_truncated_raw_in_a_run_fails(tmp_path):
    run = _run_folder(tmp_path)
    p = run / "spec" / "ac" / "tt" / "ac_c5.raw"
    p.write_bytes(p.read_bytes()[:-64])
    r, _ = _generate(tmp_path, run)
    assert r.returncode == 1 and "ac_c5.raw" in r.stderr


def test_steps_that_do_not_add_up_fail(tmp_path):
    run = _run_folder(tmp_path)
    log = run / "spec" / "ac" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain_max_db = 10", "gain_max_db = 10.5"))
    r, _ = _generate(tmp_path, run)
    assert r.returncode == 1 and "gain_max_db" in r.stderr


def test_run_commit_from_its_clone_and_not_from_a_newer_head(tmp_path):
    if not shutil.which("git"):
        pytest.fail("git is not installed")
    run = _run_folder(tmp_path)
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(tmp_path), "PATH": "/usr/bin:/bin"}
    git = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, env=env, check=True,  # noqa: E731
                                    capture_output=True, text=True).stdout.strip()
    git("init", "-q")
    (tmp_path / "f.txt").write_text("x\n")
    git("add", "f.txt")
    git("commit", "-q", "-m", "c")
    head = git("rev-parse", "--short", "HEAD")
    r = ds.open_run(run)
    assert r.commit == head and r.modified == []
    # a run folder whose values.csv predates the HEAD commit was made on an earlier commit
    import os
    old = int(git("log", "-1", "--format=%ct")) - 3600
    os.utime(run / "spec" / "values.csv", (old, old))
    r = ds.open_run(run)
    assert r.commit.startswith("unknown (the run predates") and head in r.commit


def test_core_checks_with_no_item_show_their_notes(tmp_path):
    run = _run_folder(tmp_path)
    core = tmp_path / "core"
    core.mkdir()
    (core / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {},
        "checks": {"lock": {"status": "n/a", "items": [], "notes": ["nothing to compare"]},
                   "drc": {"status": "pass", "items": [{"name": "agrella_core",
                                                          "text": "no violation"}],
                           "notes": ["not shown"]}}}))
    out = tmp_path / "docs" / "datasheet.md"
    r = subprocess.run([sys.executable, str(TOOL), str(run), str(core), "--out", str(out),
                        "--plots", str(tmp_path / "docs" / "plots")],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    md = out.read_text()
    assert "| lock | n/a | nothing to compare |" in md
    assert "| drc | pass | agrella_core: no violation |" in md and "not shown" not in md

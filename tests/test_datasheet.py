# ------------------------------------------------------------------------------
# test_datasheet.py  datasheet readers and generator
# ------------------------------------------------------------------------------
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
OWN = {s["name"]: s for s in ds.tomllib.loads((ROOT / "signoff" / "agrella.toml").read_text())["spec"]
       if s["name"].startswith("dcoc_")}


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
    assert rows[SPECS["step_min"]["about"]] == "met on the schematic"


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
    with pytest.raises(ds.SourceError):
        ds.read_figures(tmp_path / "nothing")


def test_ports_of_the_top_level(tmp_path):
    assert ds.read_ports(ROOT / "netlist" / "agrella.spice")[:7] == ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias"]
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
    with pytest.raises(ds.DatasheetError):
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


# ---- the whole generator on a synthetic run ----------------------------------------------------

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def _log(folder, figs, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
    if name == "post.log" and not (folder / "run.log").exists():
        (folder / "run.log").write_text("Circuit: test\n")


def _steps(code_step):
    return {f"step_{k}": (0.8 if k == code_step else 1.0) for k in range(12)}


def _tree(tmp_path):
    """A clean git tree with the files that the generator reads from the project."""
    tree = tmp_path / "tree"
    for rel in ("signoff/agrella.limits.toml", "signoff/agrella.toml", "netlist/agrella.spice",
                "rtl/agrella_gainctl.sv", "model/agrella_model.spice"):
        (tree / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tree / rel)
    for args in (["init", "-q"], ["add", "-A"],
                 ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "t"]):
        subprocess.run(["git", *args], cwd=tree, check=True)
    return tree


def _run(tmp_path, order=1):
    run, core = tmp_path / "run", tmp_path / "core"
    spec = run / "spec"
    spec.mkdir(parents=True)
    vals, table = ["row,where,value,unit,netlist"], ["| Row | Status |", "|---|---|"]
    for name in LIMITS["order"] + list(OWN):
        s = {**SPECS, **OWN}[name]
        v = s.get("min", s.get("max", 1.0))
        pair = [f"{name},tt,{v},u,schematic", f"{name},ss_hot,{v + 1},u,schematic"]
        vals += pair[::order]
        table.append(f"| {s['about']} | met on the schematic |")
    (spec / "values.csv").write_text("\n".join(vals) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    for c in CORNERS:
        _log(spec / "ac" / c, {"gain_min_db": -2, "gain_max_db": 9.8, **_steps(3)})
        for n in range(13) if c == "tt" else [12]:
            _ac_raw(spec / "ac" / c / f"ac_c{n}.raw", 10 ** ((-2 + n) / 20))
        for n in range(13) if c == "tt" else [0, 6, 12]:
            _log(spec / "sfdr" / f"{c}_code_{n}", {"sfdr_dbc": 40 + n + CORNERS.index(c) / 10}, "post.log")
    for k in (1, 2):
        _log(spec / "ac" / f"tt_sample_{k}", {"gain_min_db": -2, **_steps(5)})
    for k, (v12, v0) in enumerate([(4.0, 1.0), (-6.0, 2.0), (2.0, -1.0)][::order], start=1):
        _log(spec / "dc" / f"tt_sample_{k}", {"vos_c12_mv": v12, "vos_c0_mv": v0,
                                              "vocm_c12_mv": v0, "vocm_c0_mv": v12})
    _log(spec / "idle" / "tt", {"vocm_vicm_800": 0.8, "vocm_vicm_900": 0.9, "vocm_vicm_1000": 1.0})
    for c in CORNERS:
        _log(spec / "dcoc_loop" / c, {"range_mv": 50 + CORNERS.index(c), "fhp_low_khz": 4.0,
                                      "fhp_high_khz": 5.0, "fhp_fast_khz": 120.0, "fhp_tone_khz": 3.9,
                                      "pm_deg": 75.0, "settle_fast_us": 8.0,
                                      "offset_end_fast_mv": 0.2})
        _log(spec / "startup" / c, {"settle_us": 5.5, "offset_settle_us": 7.25})
    for k, r in enumerate([0.5, 1.5, 1.0][::order], start=1):
        _log(spec / "dcoc" / f"tt_sample_{k}", {"residual_mv": r})
    _log(spec / "imd" / "tt", {"im3_dbc": -49.7}, "command.log")
    _log(spec / "model" / "tt", {"gain_err_db": 0.001}, "command.log")
    (spec / "model" / "tt" / "agrella_fit.spice").write_text(".model agrella_fit agrella_va (rs=1150)\n")
    noise = spec / "noise" / "ss_hot"
    _log(noise, {"vn_in_nv": 17.0})
    (noise / "post.log").write_text("contributor 1: xdut.m2 (6.80 nV/rtHz at the input)\n")
    write_raw(noise / "noise_sweep.raw", [("Noise Spectral Density Curves", [
        ("frequency", "frequency", F), ("onoise_spectrum", "voltage", np.full(F.shape, 51e-9))])])
    _ac_raw(noise / "ac_sweep.raw", 3.0, pole=1e12)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    core.mkdir()
    checks = {n: {"status": "pass", "items": [{"name": "agrella_core", "text": f"{n} text"}]}
              for n in ("drc", "lvs", "pex", "faults")}
    (core / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    return run, core


def _generate(tmp_path, tree, run, core):
    out = tmp_path / "out" / "datasheet.md"
    r = subprocess.run([sys.executable, str(TOOL), str(run), str(core), "--root", str(tree),
                        "--out", str(out), "--plots", str(tmp_path / "out" / "plots")],
                       capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else "")


@pytest.mark.parametrize("order", [1, -1])
def test_generator_on_a_synthetic_run(tmp_path, order):
    tree = _tree(tmp_path)
    r, md = _generate(tmp_path, tree, *_run(tmp_path, order))
    assert r.returncode == 0, r.stderr
    # code gains from gain_min_db and the steps: the 0.8 dB step lands between codes 3 and 4
    assert "| 3 | g0 .. g2 | +1 | 1.000 |" in md and "| 4 | g0 .. g3 | +2 | 1.800 |" in md
    # the worst of each row whatever the order: at its lower limit at tt, past its upper at ss_hot
    assert "| gain_max | Maximum gain, 10 +/- 1.5 dB, every corner | at least 8.5, at most 11.5 | 8.5 | dB | tt |" in md
    assert "| noise | " in md and "| 21 | nV/rtHz | ss_hot |" in md
    # SFDR per code and corner; the tt column holds every code
    assert "| 0 | 40.00 | 40.10 | 40.20 | 40.30 | 40.40 |" in md and "| 1 | 41.00 |  |  |  |  |" in md
    # offset: sigma and the signed worst of each code, in both orders
    assert "| 12 | 3 | 5.29 | -6.00 | 1.53 | +2.00 |" in md and "| 0 | 3 | 1.53 | +2.00 |" in md
    assert "| 0.80 | 0.800 |" in md and "| 1.00 | 1.000 |" in md
    # noise: 51 nV out over a gain of 3
    assert "`xdut.m2` | 6.80" in md
    assert "commit " in md and "## 11. Verilog-A model" in md
    # the servo: per corner, the residual over the samples in both orders, the logic's windows
    assert "| ff_hot | 54.0 | 4.00 | 5.00 | 120.0 | 3.90 | 75.0 | 8.00 | 5.50 | 7.25 |" in md
    assert "sigma of 0.50 mV and reaches 1.50 mV" in md
    assert "high for 2500 cycles (10 us)" in md and "| dcoc_residual | " in md
    # what made each figure; the logic and flow rows have no corner
    src = "extracted core, other blocks schematic"
    assert f"| 8.5 | dB | tt | {src} | met on the schematic |" in md
    assert "| ss_hot | model | met on the schematic |" in md  # im3 (stretch)
    assert "| ss_hot | model against the extracted core | " in md  # model_gain
    assert "| at least 0 | 0 | ns |  | OpenROAD flow | " in md and "|  | Icarus | " in md
    assert "| dcoc_settle | " in md and f"| 16 | us | ss_hot | {src} | " in md
    # the model's usage line has every pin of its wrapper
    assert "Xdut vdd 0 inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast agrella" in md
    for png in ("gain_freq.png", "steps.png", "sfdr.png", "noise.png"):
        p = tmp_path / "out" / "plots" / png
        assert p.is_file() and 2_000 < p.stat().st_size < 100_000, png


def test_a_settling_that_never_settles(tmp_path):
    tree = _tree(tmp_path)
    run, core = _run(tmp_path)
    # at ss_hot the offset is still 2.38 mV out at the run's end (20 us), which the bench prints as
    # the settling time; ss_cold settles at 8 us with 0.2 mV left
    loop = {"range_mv": 52, "fhp_low_khz": 4.0, "fhp_high_khz": 5.0, "fhp_fast_khz": 120.0,
            "fhp_tone_khz": 3.9, "pm_deg": 75.0}
    _log(run / "spec" / "dcoc_loop" / "ss_hot", {**loop, "settle_fast_us": 20.0, "offset_end_fast_mv": 2.38})
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("dcoc_settle,ss_hot,16", "dcoc_settle,ss_hot,20"))
    r, md = _generate(tmp_path, tree, run, core)
    assert r.returncode == 0, r.stderr
    assert "| ss_hot | 52.0 | 4.00 | 5.00 | 120.0 | 3.90 | 75.0 | not within 20 (2.38 mV left) |" in md
    assert "| 75.0 | 8.00 | 5.50 | 7.25 |" in md
    assert "| at most 15 | more than 20 | us | ss_hot | " in md
    # a settling run that printed no offset at its end fails
    _log(run / "spec" / "dcoc_loop" / "ss_hot", {**loop, "settle_fast_us": 20.0})
    (tmp_path / "out" / "datasheet.md").unlink()
    r, md = _generate(tmp_path, tree, run, core)
    assert r.returncode == 1 and "offset_end_fast_mv" in r.stderr and not md


def test_a_modified_tree_fails(tmp_path):
    tree = _tree(tmp_path)
    (tree / "netlist" / "agrella.spice").write_text("* changed\n")
    r, md = _generate(tmp_path, tree, *_run(tmp_path))
    assert r.returncode == 1 and "differs from HEAD" in r.stderr and not md


@pytest.mark.parametrize("victim", ["spec/sfdr/ss_cold_code_6", "spec/dc", "spec/idle/tt",
                                    "spec/dcoc_loop/ss_hot", "spec/dcoc", "spec/startup/tt/run.log",
                                    "spec/imd/tt/command.log",
                                    "spec/noise/ss_hot/ac_sweep.raw", "report.json"])
def test_a_missing_input_fails(tmp_path, victim):
    tree = _tree(tmp_path)
    run, core = _run(tmp_path)
    target = run / victim
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    r, md = _generate(tmp_path, tree, run, core)
    assert r.returncode == 1 and "error" in r.stderr and not md


def test_a_truncated_raw_fails(tmp_path):
    tree = _tree(tmp_path)
    run, core = _run(tmp_path)
    raw = run / "spec" / "ac" / "tt" / "ac_c5.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    r, _ = _generate(tmp_path, tree, run, core)
    assert r.returncode == 1


def test_steps_that_do_not_add_up_fail(tmp_path):
    tree = _tree(tmp_path)
    run, core = _run(tmp_path)
    _log(run / "spec" / "ac" / "ff_hot", {"gain_min_db": -2, "gain_max_db": 12.0, **_steps(3)})
    r, _ = _generate(tmp_path, tree, run, core)
    assert r.returncode == 1 and "add up" in r.stderr

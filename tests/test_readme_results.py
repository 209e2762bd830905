# ------------------------------------------------------------------------------
# test_readme_results.py  README results table
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "readme_results.py"
HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
GAIN = "| Maximum gain, 10 +/- 1.5 dB, every corner | at least 8.5 | 9.4 | dB | ss_hot | 9.4 | 9.9 | met on the schematic |\n"
SETUP = "| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 0.15 | ns | tt | 0.15 | 0.15 | met |\n"
IM3 = ("| Stretch: IM3, tones at 19 and 21 MHz, 150 mVppd each at the output (model), worst code "
       "| at most -50 | -55.6 | dBc | tt | -55.6 | -55.6 | met on the schematic (stretch) |\n")
SETTLE = ("| Fast mode: a 45 mV output offset returned to within 1 mV | at most 15 | 20 | us | ss_cold "
          "| 3.9 | 20 | missed on the schematic |\n")
TABLE = HEAD + GAIN + SETUP + IM3
SRC = "extracted core, other blocks schematic"


def _run(tmp_path, readme_text, table_text=TABLE, left_mv=None):
    (tmp_path / "t.md").write_text(table_text)
    (tmp_path / "R.md").write_text(readme_text)
    run = tmp_path / "run"
    if left_mv is not None:
        log = run / "spec" / "dcoc_loop" / "ss_cold" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"settle_fast_us = 20\noffset_end_fast_mv = {left_mv}\n")
    r = subprocess.run([sys.executable, str(TOOL), "abc1234", "2026-12-22",
                        str(tmp_path / "t.md"), str(tmp_path / "R.md"),
                        str(ROOT / "signoff" / "agrella.toml"), str(run)], capture_output=True, text=True)
    return r, (tmp_path / "R.md").read_text()


def test_table_goes_between_the_markers(tmp_path):
    r, out = _run(tmp_path, "top\n<!-- results start -->\nold\n<!-- results end -->\nbottom\n")
    assert r.returncode == 0, r.stderr
    assert "| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |" in out
    assert f"| at least 8.5 | 9.4 | dB | ss_hot | 9.4 | 9.9 | {SRC} | met on the schematic |" in out and "old" not in out
    assert "| at least 0 | 0.15 | ns | no corner | 0.15 | 0.15 | OpenROAD flow | met |" in out
    assert "| -55.6 | -55.6 | model | met on the schematic (stretch) |" in out
    assert "commit abc1234" in out and out.startswith("top\n") and out.endswith("bottom\n")


def test_a_settling_row_that_never_settled(tmp_path):
    readme = "<!-- results start -->\n<!-- results end -->\n"
    r, out = _run(tmp_path, readme, TABLE + SETTLE, left_mv=1.51)
    assert r.returncode == 0, r.stderr
    assert f"| at most 15 | more than 20 | us | ss_cold | 3.9 | more than 20 | {SRC} | missed on the schematic |" in out
    # settled within the run: the time as printed
    r, out = _run(tmp_path, readme, TABLE + SETTLE.replace("| 20 |", "| 12 |", 1), left_mv=0.4)
    assert r.returncode == 0, r.stderr
    assert "| at most 15 | 12 | us | ss_cold | 3.9 | 20 |" in out


def test_missing_run_log_or_unknown_row_fails(tmp_path):
    readme = "<!-- results start -->\n<!-- results end -->\n"
    r, out = _run(tmp_path, readme, TABLE + SETTLE)
    assert r.returncode != 0 and "run.log" in r.stderr and out == readme
    r, out = _run(tmp_path, readme, TABLE + GAIN.replace("Maximum gain", "Minimum gain"))
    assert r.returncode != 0 and "Minimum gain" in r.stderr and out == readme


def test_missing_marker_or_empty_table_fails(tmp_path):
    r, out = _run(tmp_path, "no markers here\n")
    assert r.returncode != 0 and out == "no markers here\n"
    r, _ = _run(tmp_path, "<!-- results start -->\n<!-- results end -->\n", table_text="nothing\n")
    assert r.returncode != 0

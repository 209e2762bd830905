#!/usr/bin/env python3
"""Write the Agrella datasheet (docs/datasheet.md) and its plots (docs/plots/*.png).

Reads a sign-off run folder of signoff/agrella.toml (default build/signoff/agrella) and, if
given, one of signoff/agrella_core.toml (default build/signoff/agrella_core):

  RUN/spec/values.csv          every figure that a row judges, per corner (row,where,value,unit,netlist)
  RUN/spec/table.md            signoff's table of the rows (limit, status)
  RUN/spec/BENCH/CORNER/       each bench's run folder: run.log (what the deck printed), post.log
                               (what its post script printed), raw files
  RUN/report.json              verdict and checks (a `signoff run` only; `signoff sim` writes none)
  RUN/netlists/                which blocks were simulated as extraction (CELL.spice) and which as
                               schematic (CELL.schematic.spice)

and from the project: the locked rows and corners (signoff/agrella.limits.toml), the top level's
ports (netlist/agrella.spice), the gain logic (rtl/agrella_gainctl.sv), the model's files
(model/agrella_model.spice, build/model/agrella.osdi) and the layout's picture (docs/layout.png,
written by `make layout`; shown, not remade).

A bench's folders may come from another run folder (--from BENCH=DIR), e.g. a `signoff sim` run
made with a newer deck; every figure and table names the run it comes from: the commit of the
clone that the folder lies in (git rev-parse --short HEAD, with its modified files listed), and the
date of its values.csv. A folder outside a clone needs --clone DIR=CLONE.

Required (exit 1 when missing or garbled): the main run's values.csv and table.md, the limits file
and the top level netlist. Every other input is optional: when it is missing the datasheet says so
at the place of the figure and in its section "Gaps" (and the plot it would feed is removed, so no
stale picture stays); when it is present but garbled (a truncated raw file, an unreadable line) the
script fails.

Usage:
  python3 tools/datasheet.py [RUN] [CORE_RUN] [--from BENCH=DIR ...] [--clone DIR=CLONE ...]
                             [--out docs/datasheet.md] [--plots docs/plots]
"""
from __future__ import annotations

import argparse
import csv
import datetime as _dt
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:  # Python < 3.11
    import tomli as tomllib  # type: ignore

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import RawFileError, read_raw, select_plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOOL = "tools/datasheet.py"
NCODES = 13
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias"] + [f"g{j}" for j in range(12)]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    """A required input is missing, or an input is garbled."""


class MissingInput(DatasheetError):
    """An optional input is missing: the datasheet says so in place of the part."""


# ---------------------------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path) -> list[Value]:
    """Read a run's spec/values.csv. Fails on a missing file, a wrong header, a short line, a
    value that is not a finite number, or a file with no value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (values.csv of the run)")
    with path.open(newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or [c.strip() for c in rows[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for n, cells in enumerate(rows[1:], start=2):
        if not cells or all(not c.strip() for c in cells):
            continue
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{n}: {len(cells)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (c.strip() for c in cells)
        if not row or not where:
            raise DatasheetError(f"{path}:{n}: empty row name or corner")
        try:
            v = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: value {text!r} is not a number") from None
        if not math.isfinite(v):
            raise DatasheetError(f"{path}:{n}: value {text!r} is not finite")
        out.append(Value(row, where, v, unit, netlist))
    if not out:
        raise DatasheetError(f"{path}: no value")
    return out


def read_limits(path) -> dict:
    """The locked file's corners (in order) and rows (by name)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (limits file)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    corners = data.get("corner", [])
    specs = data.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]]")
    return {"corners": corners, "specs": {s["name"]: s for s in specs}, "order": [s["name"] for s in specs]}


def worst(values: list[Value], spec: dict) -> Value:
    """The worst of one row's values: the one nearest to (or furthest past) its limit.

    A lower limit alone: the smallest value; an upper limit alone: the largest; both: the least
    margin to either; no limit: the largest magnitude. Ties keep the first."""
    if not values:
        raise ValueError("no value")
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        key = lambda v: min(v.value - lo, hi - v.value)  # noqa: E731
    elif lo is not None:
        key = lambda v: v.value  # noqa: E731
    elif hi is not None:
        key = lambda v: -v.value  # noqa: E731
    else:
        key = lambda v: -abs(v.value)  # noqa: E731
    best = values[0]
    for v in values[1:]:
        if key(v) < key(best):
            best = v
    return best


def limit_text(spec: dict) -> str:
    lo, hi = spec.get("min"), spec.get("max")
    parts = []
    if lo is not None:
        parts.append(f"at least {lo:g}")
    if hi is not None:
        parts.append(f"at most {hi:g}")
    return ", ".join(parts) if parts else "no limit"


def read_table(path) -> list[dict]:
    """signoff's spec/table.md: a markdown table with a header line; rows as dicts."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (table.md of the run)")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip().startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: the table has no row")

    def cells(ln):
        if not ln.endswith("|"):
            raise DatasheetError(f"{path}: garbled table line {ln!r}")
        return [c.strip() for c in ln[1:-1].split("|")]

    head = cells(lines[0])
    if "Row" not in head or "Status" not in head:
        raise DatasheetError(f"{path}: no Row or Status column in {lines[0]!r}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: second line is not a table rule: {lines[1]!r}")
    out = []
    for ln in lines[2:]:
        c = cells(ln)
        if len(c) != len(head):
            raise DatasheetError(f"{path}: {len(c)} cells, expected {len(head)}: {ln!r}")
        out.append(dict(zip(head, c)))
    return out


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(folder) -> dict[str, float]:
    """Every 'name = number' line that a bench run printed (run.log, then post.log); the last
    print of a name counts. A missing run.log is a MissingInput."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MissingInput(f"{log}: missing")
    figs: dict[str, float] = {}
    for f in (log, folder / "post.log"):
        if f.is_file():
            for ln in f.read_text(errors="replace").splitlines():
                m = _FIGURE.match(ln)
                if m:
                    figs[m.group(1)] = float(m.group(2))
    return figs


def need(figs: dict, name: str, where) -> float:
    if name not in figs:
        raise DatasheetError(f"{where}: no figure {name}")
    v = figs[name]
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: {name} is not finite")
    return v


def read_ports(netlist, subckt="agrella") -> list[str]:
    """The ports of `.subckt NAME` in a SPICE file (continuation lines joined)."""
    path = Path(netlist)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (top level netlist)")
    text = re.sub(r"\n\+", " ", path.read_text())
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == subckt:
            return [p.lower() for p in t[2:] if "=" not in p]
    raise DatasheetError(f"{path}: no .subckt {subckt}")


def read_sv_ports(path, module="agrella_gainctl") -> list[tuple[str, str, str]]:
    """(direction, width, name) of each port in an ANSI SystemVerilog module header."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        raise DatasheetError(f"{path}: no module {module} header")
    ports = []
    for part in m.group(1).split(","):
        p = re.fullmatch(r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[[^\]]+\])?\s*(\w+)\s*",
                         part)
        if not p:
            raise DatasheetError(f"{path}: port {part.strip()!r} not understood")
        ports.append((p.group(1), (p.group(2) or "").replace(" ", ""), p.group(3)))
    return ports


def ac_response(path, min_points=2) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and differential gain (dB), |v(outp)-v(outn)| / |v(sp)-v(sn)|, of an ac raw
    file. A truncated or garbled file fails (RawFileError); a missing one is a MissingInput."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: missing")
    plot = select_plot(read_raw(str(path)))
    if not plot.is_complex:
        raise DatasheetError(f"{path}: not an ac plot (real data)")
    f = plot.scale.real
    vo = plot.vector("v(outp)") - plot.vector("v(outn)")
    vi = plot.vector("v(sp)") - plot.vector("v(sn)")
    if len(f) < min_points:
        raise DatasheetError(f"{path}: {len(f)} points, expected at least {min_points}")
    if np.any(np.abs(vi) == 0):
        raise DatasheetError(f"{path}: zero input")
    return f, 20 * np.log10(np.abs(vo) / np.abs(vi))


def noise_input(noise_path, ac_path) -> tuple[np.ndarray, np.ndarray]:
    """Input-referred noise (nV/rtHz) against frequency, as the noise bench takes it: the output
    density over the differential gain at the same frequencies (ac.raw)."""
    for p in (noise_path, ac_path):
        if not Path(p).is_file():
            raise MissingInput(f"{p}: missing")
    nplot = select_plot(read_raw(str(noise_path)), "Noise Spectral Density Curves")
    fn = nplot.scale.real
    vno = np.abs(nplot.vector("onoise_spectrum"))
    fa, gdb = ac_response(ac_path, min_points=1)
    if len(fa) != len(fn) or np.any(np.abs(fa - fn) > 1e-6 * np.abs(fn)):
        raise DatasheetError(f"{noise_path}, {ac_path}: frequencies differ")
    return fn, vno / 10 ** (gdb / 20) * 1e9


def read_contributors(post_log) -> list[tuple[str, float]]:
    path = Path(post_log)
    if not path.is_file():
        raise MissingInput(f"{path}: missing")
    out = []
    for ln in path.read_text().splitlines():
        m = re.match(r"contributor (\d+): (.+) \(([-+\d.eE]+) nV/rtHz at the input\)\s*$", ln)
        if m:
            out.append((m.group(2), float(m.group(3))))
    return out


# ---------------------------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------------------------

@dataclass
class Run:
    path: Path
    clone: Path | None = None
    commit: str = "unknown"
    modified: list[str] = field(default_factory=list)
    date: str = "unknown"
    verdict: str | None = None
    extracted: list[str] = field(default_factory=list)
    schematic: list[str] = field(default_factory=list)
    report: dict | None = None
    parasitics: str = "C only"
    inputs_note: str = ""

    @property
    def kind(self) -> str:
        return "signoff run" if self.report is not None else "signoff sim (no report.json: not a sign-off)"

    def label(self) -> str:
        c = self.commit + (" with local changes" if self.modified else "")
        return f"commit {c}, {self.date}"

    def view(self) -> str:
        """Which netlists the run simulated, from its netlists/ folder."""
        if not self.extracted and not self.schematic:
            return "netlists not recorded in the run folder"
        parts = []
        if self.extracted:
            parts.append(", ".join(self.extracted) + f" as extraction ({self.parasitics})")
        if self.schematic:
            parts.append(", ".join(self.schematic) + " as schematic")
        return "; ".join(parts)

    def short_view(self) -> str:
        if self.extracted:
            return f"extracted core ({self.parasitics}), other blocks schematic"
        return "schematic" if self.schematic else "view not recorded"

    def bench(self, bench: str, corner: str) -> Path:
        return self.path / "spec" / bench / corner


def _git(args, cwd) -> str | None:
    try:
        r = subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return r.stdout if r.returncode == 0 else None


def check_inputs(run: Run):
    """Compare the input hashes of report.json (sha256 of each file as the run read it) with the
    files of the clone's HEAD: tracked inputs that differ mean that the run was not made on HEAD
    as committed, and its commit is then unknown."""
    inputs = run.report.get("inputs") or {}
    tracked = set((_git(["ls-tree", "-r", "--name-only", "HEAD"], run.clone) or "").splitlines())
    same, differ = 0, []
    for name, digest in inputs.items():
        if name not in tracked:
            continue
        r = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=run.clone, capture_output=True)
        if r.returncode == 0 and hashlib.sha256(r.stdout).hexdigest() == digest:
            same += 1
        else:
            differ.append(name)
    if differ:
        run.commit = (f"unknown ({len(differ)} of the run's inputs differ from the clone's HEAD, "
                      f"{run.commit}: {', '.join(differ[:5])}{' ...' if len(differ) > 5 else ''})")
        run.modified = []
    run.inputs_note = (f"{same} tracked inputs in report.json equal HEAD's" if same and not differ
                       else "")


def open_run(path, clone=None, required=True) -> Run:
    path = Path(path)
    if not path.is_dir():
        if required:
            raise DatasheetError(f"{path}: no run folder")
        raise MissingInput(f"{path}: no run folder")
    run = Run(path=path)
    top = _git(["rev-parse", "--show-toplevel"], clone or path)
    if top:
        top = top.strip()
        run.clone = Path(top)
        run.commit = (_git(["rev-parse", "--short", "HEAD"], top) or "unknown").strip()
        st = _git(["status", "--porcelain", "--untracked-files=no"], top) or ""
        run.modified = sorted(ln[3:] for ln in st.splitlines() if ln.strip())
    # The date: values.csv (written at the end of the run), else report.json, else the newest
    # bench log (a run still going, or one that left no table).
    stamps = [p for p in (path / "spec" / "values.csv", path / "report.json") if p.exists()]
    if not stamps:
        stamps = sorted(path.glob("spec/*/*/run.log"), key=lambda p: p.stat().st_mtime)[-1:]
    if stamps:
        t = stamps[0].stat().st_mtime
        run.date = _dt.datetime.fromtimestamp(t, _dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        # A run older than its clone's HEAD was made on an earlier commit: which one is unknown.
        ct = _git(["log", "-1", "--format=%ct"], run.clone) if run.clone else None
        if ct and ct.strip().isdigit() and t < int(ct):
            run.commit = (f"unknown (the run predates the clone's HEAD, {run.commit}, "
                          f"committed {_dt.datetime.fromtimestamp(int(ct), _dt.timezone.utc):%Y-%m-%d %H:%M} UTC)")
            run.modified = []
    rep = path / "report.json"
    if rep.is_file():
        try:
            run.report = json.loads(rep.read_text())
        except json.JSONDecodeError as exc:
            raise DatasheetError(f"{rep}: {exc}") from None
        run.verdict = run.report.get("verdict")
    if run.report is not None and run.clone and not run.commit.startswith("unknown"):
        check_inputs(run)
    nl = path / "netlists"
    if nl.is_dir():
        for f in sorted(nl.glob("*.spice")):
            if f.name.endswith(".schematic.spice"):
                run.schematic.append(f.name[: -len(".schematic.spice")])
            else:
                run.extracted.append(f.stem)
                # Wiring resistors are R elements; the kit's resistors are X subcircuits.
                if any(ln[:1] in "Rr" for ln in f.read_text(errors="replace").splitlines()):
                    run.parasitics = "R and C"
    order = ["agrella_input", "agrella_replica", "agrella_core", "agrella_load", "agrella_cmfb",
             "agrella_bias"]
    key = lambda c: order.index(c) if c in order else len(order)  # noqa: E731
    run.extracted.sort(key=key)
    run.schematic.sort(key=key)
    return run


# ---------------------------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------------------------

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, fig, ax


def _save(plt, fig, path, source):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    # A 64-colour palette keeps each plot to a few tens of kB.
    img = Image.open(buf).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Software", f"{TOOL} (matplotlib, Pillow)")
    info.add_text("Description", source)
    img.save(path, format="PNG", optimize=True, pnginfo=info)


# ---------------------------------------------------------------------------------------------
# The datasheet
# ---------------------------------------------------------------------------------------------

class Sheet:
    def __init__(self, args):
        self.args = args
        self.gaps: list[str] = []
        self.lines: list[str] = []
        self.plots = Path(args.plots)
        self.out = Path(args.out)
        self.limits = read_limits(args.limits)
        self.corners = [c["name"] for c in self.limits["corners"]]
        clones = dict(kv.split("=", 1) for kv in args.clone)
        self.main = open_run(args.run, clones.get(args.run))
        self.values = read_values(self.main.path / "spec" / "values.csv")
        self.table = read_table(self.main.path / "spec" / "table.md")
        self.ports = read_ports(ROOT / "netlist" / "agrella.spice")
        if self.ports != PORTS:
            raise DatasheetError(f"netlist/agrella.spice: ports {self.ports} are not {PORTS}")
        self.core = None
        try:
            self.core = open_run(args.core_run, clones.get(args.core_run), required=False)
        except MissingInput as exc:
            self.gap(f"the drawn core's configuration: {exc}")
        self.bench_runs: dict[str, Run] = {}
        for kv in args.bench_from:
            bench, d = kv.split("=", 1)
            self.bench_runs.setdefault(bench, []).append(open_run(d, clones.get(d)))

    # helpers
    def gap(self, text):
        self.gaps.append(text)
        print(f"datasheet: missing: {text}", file=sys.stderr)

    def figures_at(self, folder, what):
        """The figures of one run folder, or None with a gap recorded (what: the words for it)."""
        try:
            return read_figures(folder)
        except MissingInput as exc:
            self.gap(f"{what}: {exc}")
            return None

    def run_for(self, bench, rel) -> Run:
        """The first run, the main one and then those given by --from BENCH=DIR, whose folder
        spec/BENCH/REL exists; the main run when none has it (its path is then the one reported
        missing)."""
        for run in [self.main, *self.bench_runs.get(bench, [])]:
            if (run.path / "spec" / bench / rel).exists():
                return run
        return self.main

    def w(self, *lines):
        self.lines.extend(lines)

    def source(self, run: Run, what: str = "") -> str:
        """The run that made a figure: signoff run or sim, commit, date; and its view."""
        return f"{run.kind.split(' (')[0]} of {run.label()}; {what or run.short_view()}"

    def made_by(self, run: Run) -> str:
        return f"{run.kind.split(' (')[0]} of {run.label()}; netlists: {run.view()}"

    def plot_path(self, name):
        return self.plots / name

    def drop_plot(self, name):
        p = self.plot_path(name)
        if p.exists():
            p.unlink()

    def rel(self, path) -> str:
        return Path(os.path.relpath(Path(path).resolve(), self.out.parent.resolve())).as_posix()

    def img(self, name):
        return self.rel(self.plot_path(name))

    # sections
    def header(self):
        m = self.main
        self.w("# Agrella: baseband variable-gain amplifier, SKY130 (datasheet)", "",
               f"<!-- Generated by {TOOL} from {m.path}; do not edit: run `make datasheet`. -->", "",
               f"This datasheet is generated by `{TOOL}` from the run folders below (the first is "
               "the main one: its spec/values.csv and spec/table.md give the rows). Each figure and "
               "table names the run that made it and the netlists it simulated; a run's commit is "
               "that of the clone the folder lies in, its date that of its values.csv.", "")
        self.w("| run | folder | made by | commit | date | verdict | netlists |",
               "|---|---|---|---|---|---|---|")
        runs = [("main, signoff/agrella.toml", m)]
        if self.core:
            runs.append(("drawn core, signoff/agrella_core.toml", self.core))
        for b, rs in self.bench_runs.items():
            runs += [(f"bench {b} (where the main run lacks a file)", r) for r in rs]
        for name, r in runs:
            commit = r.commit + (f" (tree modified: {', '.join(r.modified[:8])}"
                                 f"{' and more' if len(r.modified) > 8 else ''})" if r.modified else "")
            if r.inputs_note:
                commit += f"; {r.inputs_note}"
            self.w(f"| {name} | `{r.path}` | {r.kind} | {commit} | {r.date} | "
                   f"{r.verdict or 'none'} | {r.view()} |")
        self.w("")
        for b, rs in self.bench_runs.items():
            for r in rs:
                self.w(self.cross_check(b, r))
        if self.bench_runs:
            self.w("")

    def cross_check(self, bench, run) -> str:
        """Compare a supplementary run's figures with the sign-off run's for the same rows."""
        try:
            other = read_values(run.path / "spec" / "values.csv")
        except DatasheetError as exc:
            return f"Bench {bench} from `{run.path}`: its values.csv can't be read ({exc})."
        mine = {(v.row, v.where): v.value for v in self.values}
        same, differ = [], []
        for v in other:
            if (v.row, v.where) in mine:
                ref = mine[(v.row, v.where)]
                (same if abs(v.value - ref) <= 1e-4 * max(1.0, abs(ref)) else differ).append(
                    f"{v.row} at {v.where} ({v.value:g} against {ref:g})")
        if not same and not differ:
            return f"Bench {bench} from `{run.path}`: no row in common with the sign-off run."
        text = f"Bench {bench} from `{run.path}`: "
        if same:
            text += f"{len(same)} figures equal the sign-off run's ({', '.join(s.split(' (')[0] for s in same)})"
        if differ:
            text += ("; " if same else "") + "figures that differ from the sign-off run's: " + "; ".join(differ)
        return text + "."

    def description(self):
        self.w("## Description", "",
               "Agrella is one channel of a baseband variable-gain amplifier for the I and Q paths of a "
               "wideband zero-IF receiver (one instance a path), on SKY130 from 1.62 to 1.98 V and -40 to "
               "85 C. Gain runs from +10 dB to -2 dB in 13 codes of 1 dB, set by 12 thermometer pins, "
               "specified for SFDR of at least 42 dBc at every code (20 MHz tone, 300 mVppd out). The "
               "input is AC-coupled (16 pF cap_mim_m3_1, high-pass near 10 kHz) into a differential "
               "flipped-voltage-follower transconductor degenerated by a fixed res_high_po resistor RS. "
               "Cascoded mirrors copy the feedback devices' currents into 12 log-weighted segments "
               "whose switch pairs steer each share to the load resistor RL or dump it: every step is "
               "1 dB by construction and the transconductor sees the same circuit at every code "
               "(output-side current steering in place of a variable RS). The common-mode feedback "
               "holds the output common mode at the input's; bias comes from a 20 uA reference.", "")

    def pins(self):
        self.w("## Pins", "",
               "Top level `netlist/agrella.spice`, `.subckt agrella "
               + " ".join(self.ports) + "` (ports read from the file).", "",
               "| pin | direction | function |", "|---|---|---|",
               "| vdd | supply | 1.62 to 1.98 V |",
               "| vss | supply | ground |",
               "| inp, inn | in | differential input, AC-coupled inside (16 pF a side); driven from 200 ohm differential at 0.9 V common mode |",
               "| outp, outn | out | differential output, 200 fF load a side; common mode follows the input common mode (0.9 V +/- 60 mV with the input at 0.9 V) |",
               "| ibias | in | bias reference: 20 uA into the pin |",
               "| g0 .. g11 | in | thermometer gain pins, CMOS levels (0 / vdd): code n raises g0 .. g(n-1); g(j) high routes segment 12-j to RL, so the smallest segment switches first |",
               "")
        gains = self.code_gains()
        run = self.run_for("ac", "tt/run.log")
        head = "| code | pins high | nominal gain (dB) |"
        rule = "|---|---|---|"
        cols = [c for c in self.corners if c in gains]
        for c in cols:
            head += f" {c} (dB, 1 MHz) |"
            rule += "---|"
        self.w("Code table: code n raises g0 .. g(n-1), gain -2 + n dB.", "", head, rule)
        for n in range(NCODES):
            pins = "none" if n == 0 else ", ".join(f"g{j}" for j in range(n)) if n <= 2 else f"g0 .. g{n - 1}"
            row = f"| {n} | {pins} | {-2 + n:+d} |"
            for c in cols:
                row += f" {gains[c][n]:.3f} |"
            self.w(row)
        self.w("")
        if cols:
            self.w(f"Measured gain of code n: the ac bench's gain_min_db plus its steps step_0 .. "
                   f"step_(n-1), at 1 MHz. From the {self.made_by(run)}.", "")
        else:
            self.w("Measured gains: no ac bench output at any corner (see Gaps).", "")

    def code_gains(self) -> dict[str, np.ndarray]:
        run = self.run_for("ac", "tt/run.log")
        out = {}
        for c in self.corners:
            figs = self.figures_at(run.bench("ac", c), f"ac bench at {c}")
            if figs is None:
                continue
            where = run.bench("ac", c)
            steps = np.array([need(figs, f"step_{k}", where) for k in range(NCODES - 1)])
            g0 = need(figs, "gain_min_db", where)
            g = g0 + np.concatenate([[0.0], np.cumsum(steps)])
            gtop = need(figs, "gain_max_db", where)
            if abs(g[-1] - gtop) > 2e-3:
                raise DatasheetError(f"{where}: gain_min_db + steps = {g[-1]:.4f}, gain_max_db = {gtop:.4f}")
            out[c] = g
        self._steps = {c: np.diff(g) for c, g in out.items()}
        return out

    def logic(self):
        self.w("## Gain logic", "")
        path = ROOT / "rtl" / "agrella_gainctl.sv"
        try:
            ports = read_sv_ports(path)
        except MissingInput:
            self.gap("rtl/agrella_gainctl.sv: missing; the gain logic's section gives the "
                     "architecture's entry only")
            ports = None
        self.w("`agrella_gainctl` (SystemVerilog, `rtl/agrella_gainctl.sv`) drives g0 .. g11 from a "
               "binary code: a registered binary-to-thermometer decoder, the pins straight from "
               "flip-flops, clock up to 250 MHz. Codes 13 to 15 give code 12 (all pins high); "
               "rst_n low gives code 0 (the lowest gain).", "")
        if ports:
            self.w("| port | direction | width | function |", "|---|---|---|---|")
            what = {"clk": "clock, rising edge, up to 250 MHz", "rst_n": "reset, active low: code 0",
                    "code": "binary gain code 0 .. 15 (13 to 15 give 12), sampled on the clock",
                    "g": "thermometer gain pins g0 .. g11, registered"}
            for d, wd, n in ports:
                self.w(f"| {n} | {d} | {wd or '1'} | {what.get(n, '')} |")
            self.w("", "(Ports read from the module header.)", "")
            names = [p[2] for p in ports]
            if names != ["clk", "rst_n", "code", "g"]:
                self.w(f"The module's ports ({', '.join(names)}) are not clk, rst_n, code, g.", "")

    def conditions(self):
        self.w("## Operating conditions", "",
               "The specification's corners (signoff/agrella.limits.toml); every row holds at each "
               "corner unless it names fewer.", "",
               "| corner | process | supply (V) | temperature (C) | resistors, capacitors |",
               "|---|---|---|---|---|")
        for c in self.limits["corners"]:
            rc = f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
            self.w(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {rc} |")
        vdds = [c["vdd"] for c in self.limits["corners"]]
        temps = [c["temp"] for c in self.limits["corners"]]
        self.w("", f"Supply {min(vdds):g} to {max(vdds):g} V; temperature {min(temps):g} to "
               f"{max(temps):g} C. Mismatch: 30 seeded samples at tt for the rows that name them.", "",
               "Application conditions (the benches' fixture): 20 uA into ibias; the input driven from "
               "200 ohm differential (100 ohm a leg) at 0.9 V common mode; 200 fF on each output; gain "
               "pins through 1 kohm. The output common mode follows the input common mode: the "
               "common-mode feedback compares the outputs' mean with the input common mode (sensed "
               "by 2 x 200 kohm at the input), so a source at another common mode moves the output "
               "by the same amount; the row 'output common mode' holds it at 0.9 V +/- 60 mV with the "
               "input at 0.9 V.", "")

    def rows(self):
        run = self.main
        self.w("## Specification rows", "",
               f"Every row of the specification with its limit, the worst figure over the corners "
               f"(and mismatch samples) that it names, and where that figure is; from `spec/values.csv` "
               f"of the sign-off run ({run.label()}). The status is signoff's (`spec/table.md`); it "
               "says \"on the schematic\" for each row simulated in ngspice in a configuration of "
               "kind models (the transistor rows and the model's), whose netlists are those in the "
               "column 'view', and a plain \"met\" for the logic and flow rows, which simulate no "
               "netlist. "
               f"Rows on transistors simulate {run.view()}; rows of the model and of the gain "
               "logic say theirs. 'Values' counts the corners and samples in values.csv.", "",
               "| row | about | limit | worst | unit | where | values | status | view |",
               "|---|---|---|---|---|---|---|---|---|")
        by_about = {r["Row"]: r for r in self.table}
        by_row: dict[str, list[Value]] = {}
        for v in self.values:
            by_row.setdefault(v.row, []).append(v)
        for name in self.limits["order"]:
            spec = self.limits["specs"][name]
            about = spec.get("about", name)
            stretch = " (stretch)" if spec.get("stretch") else ""
            vals = by_row.get(name, [])
            status = by_about.get(about, {}).get("Status", "not in signoff's table")
            bench = spec["figure"].split(".")[0]
            view = {"model": "Verilog-A model against transistors",
                    "imd": "Verilog-A model",
                    "logic": "RTL in Icarus",
                    "flow": "gain logic, OpenROAD flow (sky130hd)"}.get(bench, run.short_view())
            if vals:
                wv = worst(vals, spec)
                w, where, n = f"{wv.value:.5g}", wv.where, str(len(vals))
            else:
                w, where, n = "not measured", "", "0"
                status = status if status != "not in signoff's table" else "not measured"
            self.w(f"| {name}{stretch} | {about} | {limit_text(spec)} | {w} | {spec.get('unit', '')} "
                   f"| {where} | {n} | {status} | {view} |")
        self.w("")

    # figures
    def fig_gain(self):
        run = self.run_for("ac", "tt/ac_c12.raw")
        name = "gain_freq.png"
        self.w("### Gain against frequency", "")
        curves, missing = {}, []
        for n in range(NCODES):
            try:
                curves[n] = ac_response(run.bench("ac", "tt") / f"ac_c{n}.raw")
            except MissingInput:
                missing.append(n)
        others = {}
        for c in self.corners:
            if c == "tt":
                continue
            try:
                others[c] = ac_response(run.bench("ac", c) / "ac_c12.raw")
            except MissingInput:
                pass
        if missing:
            self.gap(f"gain against frequency: ac_c<code>.raw at tt missing in {run.bench('ac', 'tt')} "
                     f"for codes {', '.join(map(str, missing))} (benches/ac.sp writes them since the "
                     "datasheet's change; older runs have none)")
        if not curves:
            self.drop_plot(name)
            self.w(f"Not plotted: the ac bench's raw files (ac_c<code>.raw) are missing in "
                   f"`{run.bench('ac', 'tt')}`.", "")
            return
        if run is not self.main:
            self.gap(f"gain against frequency: the main run has no ac_c<code>.raw "
                     f"({self.main.bench('ac', 'tt')}); taken from `{run.path}` (--from)")
        plt, fig, ax = _figure()
        cmap = plt.get_cmap("viridis")
        for n, (f, g) in curves.items():
            ax.semilogx(f, g, color=cmap(n / 12), lw=1, label=f"code {n}" if n in (0, 6, 12) else None)
        styles = ["--", ":", "-.", (0, (5, 1, 1, 1))]
        for k, (c, (f, g)) in enumerate(others.items()):
            ax.semilogx(f, g, color="C3", ls=styles[k % len(styles)], lw=1, label=f"code 12, {c}")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("differential gain (dB)")
        ax.set_title("Gain: every code at tt"
                     + (", code 12 at the other corners" if others else ""))
        ax.set_xlim(1e5, 2e9)
        ax.set_ylim(-20, 14)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7, loc="lower left")
        _save(plt, fig, self.plot_path(name), self.source(run))
        extra = (f"; code 12 at {', '.join(others)} as well" if others else
                 "; the other corners' code 12 is not in the run")
        self.w(f"![gain against frequency]({self.img(name)})", "",
               f"Differential gain |v(outp) - v(outn)| / |v(sp) - v(sn)|, the ac bench's raw files "
               f"(`ac_c<code>.raw`), every code at tt{extra}. From the {self.made_by(run)}.", "")

    def fig_steps(self):
        run = self.run_for("ac", "tt/run.log")
        name = "steps.png"
        self.w("### Step error per code", "")
        steps = getattr(self, "_steps", {})
        if not steps:
            self.drop_plot(name)
            self.w("Not plotted: no ac bench output (see Gaps).", "")
            return
        samples = []
        base = run.path / "spec" / "ac"
        for d in sorted(base.glob("tt_sample_*")) if base.is_dir() else []:
            # a sample whose run left no figures is named under Gaps, not dropped unsaid
            figs = self.figures_at(d, f"ac bench, mismatch sample {d.name}")
            if figs is None:
                continue
            samples.append(np.array([need(figs, f"step_{k}", d) for k in range(NCODES - 1)]))
        plt, fig, ax = _figure()
        k = np.arange(NCODES - 1)
        for s in samples:
            ax.plot(k, s - 1, color="0.55", lw=0.6, alpha=0.6)
        for i, (c, s) in enumerate(steps.items()):
            ax.plot(k, s - 1, marker="o", ms=3, lw=1, label=c, color=f"C{i}")
        spec = self.limits["specs"]
        lo, hi = spec["step_min"]["min"] - 1, spec["step_max"]["max"] - 1
        ax.axhline(lo, color="k", ls="--", lw=0.8)
        ax.axhline(hi, color="k", ls="--", lw=0.8, label=f"limit {lo:+.1f} / {hi:+.1f} dB")
        if samples:
            ax.plot([], [], color="0.55", lw=0.6, label=f"tt, {len(samples)} mismatch samples")
        ax.set_xticks(k, [f"{j}-{j + 1}" for j in k], fontsize=7)
        ax.set_xlabel("step (code to code)")
        ax.set_ylabel("step - 1 dB (dB)")
        ax.set_title("Step error per code")
        ax.grid(True, lw=0.3)
        ax.set_ylim(lo - 0.1, hi + 0.25)
        ax.legend(fontsize=7, ncol=4, loc="upper center")
        _save(plt, fig, self.plot_path(name), self.source(run))
        self.w(f"![step error]({self.img(name)})", "",
               f"Step from code k to k+1 less 1 dB, the ac bench's step_0 .. step_11 (gain at 1 MHz) "
               f"at each corner{' and over the mismatch samples at tt' if samples else ''}. From the "
               f"{self.made_by(run)}.", "",
               "| step | " + " | ".join(steps) + " |", "|---|" + "---|" * len(steps))
        for j in k:
            self.w(f"| {j} to {j + 1} | " + " | ".join(f"{steps[c][j] - 1:+.3f}" for c in steps) + " |")
        self.w("", "(dB, step less 1 dB.)", "")

    def fig_sfdr(self):
        name = "sfdr.png"
        self.w("### SFDR per code", "")
        r_all, r_cor = self.run_for("sfdr_codes", "tt/post.log"), self.run_for("sfdr", "tt/post.log")
        tt = {}
        try:
            figs = read_figures(r_all.bench("sfdr_codes", "tt"))
            for n in range(NCODES):
                if f"sfdr_dbc_code_{n}" in figs:
                    tt[n] = need(figs, f"sfdr_dbc_code_{n}", r_all.bench("sfdr_codes", "tt"))
            if len(tt) < NCODES:
                self.gap(f"SFDR at tt: bench sfdr_codes printed {len(tt)} of 13 codes in "
                         f"{r_all.bench('sfdr_codes', 'tt')}")
        except MissingInput as exc:
            self.gap(f"SFDR per code at tt (bench sfdr_codes): {exc}")
        cor = {}
        for c in self.corners:
            figs = self.figures_at(r_cor.bench("sfdr", c), f"SFDR at {c} (bench sfdr)")
            if figs is None:
                continue
            got = {n: figs[f"sfdr_dbc_code_{n}"] for n in (0, 6, 12) if f"sfdr_dbc_code_{n}" in figs}
            if len(got) < 3:
                self.gap(f"SFDR at {c} (bench sfdr): {len(got)} of codes 0, 6, 12 printed")
            if got:
                cor[c] = got
        if not tt and not cor:
            self.drop_plot(name)
            self.w("Not plotted: neither sfdr_codes nor sfdr output is in the run (see Gaps).", "")
            return
        plt, fig, ax = _figure()
        if tt:
            ax.plot(list(tt), list(tt.values()), "o-", color="k", ms=4, lw=1, label="tt, every code (sfdr_codes)")
        marks = "sv^Dx"
        for i, (c, got) in enumerate(cor.items()):
            ax.plot(list(got), list(got.values()), marks[i % 5], ms=5, mfc="none", color=f"C{i}",
                    label=f"{c} (sfdr)")
        spec = self.limits["specs"]
        ax.axhline(spec["sfdr"]["min"], color="k", ls="--", lw=0.8, label=f"limit {spec['sfdr']['min']:g} dBc")
        ax.plot([0], [spec["sfdr_low"]["min"]], "_", ms=20, color="C3",
                label=f"stretch {spec['sfdr_low']['min']:g} dBc, code 0")
        ax.set_xticks(range(NCODES))
        ax.set_xlabel("code (gain -2 + code dB)")
        ax.set_ylabel("SFDR (dBc)")
        ax.set_title("SFDR, 20 MHz tone, 300 mVppd out")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="best")
        if not tt or not cor or r_all is r_cor:
            used = r_all if tt else r_cor
            srcs, label = [self.source(used)], f"the {self.made_by(used)}"
        else:
            srcs = [f"sfdr_codes: {self.source(r_all)}", f"sfdr: {self.source(r_cor)}"]
            label = f"sfdr_codes: the {self.made_by(r_all)}; sfdr: the {self.made_by(r_cor)}"
        _save(plt, fig, self.plot_path(name), "; ".join(srcs))
        self.w(f"![SFDR per code]({self.img(name)})", "",
               "SFDR of a 20 MHz tone sized for 300 mVppd at the output (tools/spectrum.py on the "
               "benches' transients, 0.15 to 0.55 us): every code at tt (bench sfdr_codes) and codes "
               f"0, 6 and 12 at each corner (bench sfdr). From {label}.", "")
        cols = [c for c in self.corners if c in cor]
        self.w("| code |" + (" tt (sfdr_codes) |" if tt else "")
               + "".join(f" {c} (sfdr) |" if c == "tt" else f" {c} |" for c in cols),
               "|---|" + ("---|" if tt else "") + "---|" * len(cols))
        for n in range(NCODES):
            if n not in tt and not any(n in cor[c] for c in cols):
                continue
            row = f"| {n} |"
            if tt:
                row += f" {tt[n]:.2f} |" if n in tt else " |"
            row += "".join(f" {cor[c][n]:.2f} |" if n in cor[c] else " |" for c in cols)
            self.w(row)
        self.w("", "(dBc.)", "")

    def fig_noise(self):
        run = self.run_for("noise", "ss_hot/noise.raw")
        name = "noise.png"
        self.w("### Input-referred noise", "")
        folder = run.bench("noise", "ss_hot")
        try:
            # The deck's sweep (noise_sweep.raw, ac_sweep.raw) where it has one, else its 10 MHz point.
            if (folder / "noise_sweep.raw").is_file():
                f, vn = noise_input(folder / "noise_sweep.raw", folder / "ac_sweep.raw")
                files = "noise_sweep.raw and ac_sweep.raw"
            else:
                f, vn = noise_input(folder / "noise.raw", folder / "ac.raw")
                files = "noise.raw and ac.raw"
        except MissingInput as exc:
            self.gap(f"input noise at ss_hot (bench noise): {exc}")
            self.drop_plot(name)
            self.w(f"Not plotted: the noise bench's raw files are missing in `{folder}`.", "")
            return
        limit = self.limits["specs"]["noise"]["max"]
        plt, fig, ax = _figure()
        ax.semilogx(f, vn, "o-" if len(f) > 1 else "o", color="k", ms=5, label="input-referred, ss_hot")
        ax.axhline(limit, color="k", ls="--", lw=0.8, label=f"limit {limit:g} nV/rtHz at 10 MHz")
        if len(f) > 1:
            ax.axvline(10e6, color="k", ls=":", lw=0.6)
        ax.set_xlim(1e6, 1e8) if len(f) == 1 else None
        ax.set_ylim(0, max(limit, float(np.max(vn))) * 1.3)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("noise (nV/rtHz)")
        ax.set_title("Input-referred noise, code 12, ss_hot, 200 ohm source included")
        ax.grid(True, which="both", lw=0.3)
        if len(f) == 1:
            ax.annotate(f"{vn[0]:.2f} nV/rtHz: the bench runs one frequency", (f[0], vn[0]),
                        xytext=(8, -18), textcoords="offset points", fontsize=7)
        ax.legend(fontsize=7)
        _save(plt, fig, self.plot_path(name), self.source(run))
        one = len(f) == 1
        if one:
            self.gap(f"input noise against frequency: the noise bench's raw holds {f[0] / 1e6:g} MHz "
                     "alone (benches/noise.sp runs .noise at one frequency); a sweep needs that deck to "
                     "change")
        self.w(f"![input-referred noise]({self.img(name)})", "",
               "Output noise density over the differential gain at the same frequency (the noise "
               f"bench's {files}), code 12, ss_hot, with the 200 ohm source's noise. "
               + (f"The bench's raw holds {f[0] / 1e6:g} MHz alone, so the plot is one point. " if one else "")
               + f"From the {self.made_by(run)}.", "")
        try:
            contrib = read_contributors(folder / "post.log")
        except MissingInput:
            contrib = []
            self.gap(f"noise contributors: {folder / 'post.log'} missing")
        if contrib:
            self.w("Largest contributors at 10 MHz, input-referred (tools/noise_report.py, the noise "
                   "bench's post script):", "", "| device (nets) | nV/rtHz |", "|---|---|")
            for n, v in contrib:
                self.w(f"| `{n}` | {v:.3f} |")
            self.w("")

    def layout(self):
        self.w("## Layout of the core", "")
        png = ROOT / "docs" / "layout.png"
        if png.is_file():
            self.w(f"![agrella_core layout]({self.rel(png)})", "",
                   "The drawn core (agrella_core), `docs/layout.png` as written by `make layout` from "
                   "build/layout/agrella_core.gds (not remade here).", "")
        else:
            self.gap("docs/layout.png: missing (written by `make layout`)")
            self.w("Not shown: docs/layout.png is missing (`make layout` writes it).", "")
        if not self.core:
            self.w("The drawn core's own run (signoff/agrella_core.toml: DRC, LVS, extraction and its "
                   "bandwidth row) was not at hand: its results are not shown (see Gaps).", "")
            return
        r = self.core
        if r.report is None:
            self.gap(f"the drawn core's configuration: {r.path / 'report.json'} missing")
            self.w(f"The drawn core's run folder `{r.path}` has no report.json.", "")
            return
        skipped = r.report.get("not_run") or []
        self.w(f"From the run of signoff/agrella_core.toml ({r.label()}), verdict {r.verdict}"
               + (f"; checks not run: {', '.join(skipped)}" if skipped else "") + ":", "",
               "| check | status | result |", "|---|---|---|")
        for name, chk in (r.report.get("checks") or {}).items():
            items = "; ".join(f"{i.get('name')}: {i.get('text')}" for i in chk.get("items", []))
            if not items:  # a check with no item (n/a) says why in its notes
                items = "; ".join(chk.get("notes") or [])
            if len(items) > 200:
                items = items[:200] + " ..."
            self.w(f"| {name} | {chk.get('status')} | {items.replace('|', '/')} |")
        figs = r.report.get("figures") or {}
        self.w("")
        if "agrella_core.area_um2" in figs:
            self.w(f"Area {figs['agrella_core.area_um2']:,.0f} um2"
                   + (f"; wiring capacitance {figs['agrella_core.wiring_fF']:,.0f} fF in all"
                      if "agrella_core.wiring_fF" in figs else "") + ".", "")
        try:
            tab = read_table(r.path / "spec" / "table.md")
            self.w("| " + " | ".join(tab[0]) + " |", "|" + "---|" * len(tab[0]))
            for t in tab:
                self.w("| " + " | ".join(t.values()) + " |")
            self.w("", f"(signoff's table of that run: {r.view()}.)", "")
        except DatasheetError as exc:
            if not (r.path / "spec" / "table.md").is_file():
                self.gap(f"the drawn core's rows: {exc}")
                self.w(f"The drawn core's rows: {exc}.", "")
            else:
                raise

    def model(self):
        self.w("## The model in ngspice", "",
               "The Verilog-A model (model/agrella.va, module agrella_va, compiled by OpenVAF to "
               "build/model/agrella.osdi by `make model`) stands for the whole amplifier with the "
               "top level's ports. In a deck:", "",
               "```",
               ".control",
               "pre_osdi build/model/agrella.osdi",
               ".endc",
               ".include model/agrella_model.spice",
               ".include agrella_fit.spice",
               "Xdut vdd 0 inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 agrella",
               "```", "",
               "(`pre_osdi` in a .control section loads the library before the circuit is read; "
               "`osdi build/model/agrella.osdi` in .spiceinit does the same.) model/agrella_model.spice defines `.subckt agrella` with the top "
               "level's ports around the OSDI device, whose card is `agrella_fit`; the model bench "
               "fits the card at each corner from block simulations and writes it to its run folder "
               "as agrella_fit.spice.", "")
        for p, what in ((ROOT / "model" / "agrella_model.spice", "the model's subcircuit"),
                        (ROOT / "model" / "agrella.va", "the Verilog-A source"),
                        (ROOT / "build" / "model" / "agrella.osdi", "the compiled model (make model)")):
            if not p.is_file():
                self.gap(f"{p.relative_to(ROOT)} ({what}): missing")
                self.w(f"- {p.relative_to(ROOT)} ({what}) is missing in this tree.")
        if (ROOT / "model" / "agrella_model.spice").is_file():
            ports = read_ports(ROOT / "model" / "agrella_model.spice")
            if ports != PORTS:
                raise DatasheetError(f"model/agrella_model.spice: ports {ports} are not the top level's")
            self.w("- model/agrella_model.spice: `.subckt agrella` has the top level's ports (read from the file).")
        run = self.run_for("model", "tt/agrella_fit.spice")
        card = run.bench("model", "tt") / "agrella_fit.spice"
        if card.is_file():
            text = card.read_text().rstrip("\n").splitlines()
            self.w("", f"The fitted card at tt, `agrella_fit.spice` of the model bench ({self.source(run, 'fitted from the transistor blocks')}):", "", "```")
            self.w(*text[:80])
            if len(text) > 80:
                self.w(f"* ... {len(text) - 80} more lines in {card}")
            self.w("```", "")
        else:
            self.gap(f"the fitted card at tt: {card} missing")
            self.w("", f"The fitted card at tt is not in the run (`{card}` is missing).", "")

    def gaps_section(self):
        self.w("## Gaps", "")
        if not self.gaps:
            self.w("None: every input was found.", "")
        else:
            self.w("Inputs that were missing when this datasheet was written, and what it leaves out:", "")
            self.w(*[f"- {g}" for g in self.gaps])
            self.w("")

    def write(self):
        self.header()
        self.description()
        self.pins()
        self.logic()
        self.conditions()
        self.rows()
        self.w("## Figures", "")
        self.fig_gain()
        self.fig_steps()
        self.fig_sfdr()
        self.fig_noise()
        self.layout()
        self.model()
        self.gaps_section()
        self.w(f"(This file is generated by {TOOL}.)")
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.out.write_text("\n".join(self.lines) + "\n")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("run", nargs="?", default="build/signoff/agrella",
                   help="sign-off run folder of signoff/agrella.toml")
    p.add_argument("core_run", nargs="?", default="build/signoff/agrella_core",
                   help="run folder of signoff/agrella_core.toml (optional input)")
    p.add_argument("--from", dest="bench_from", action="append", default=[], metavar="BENCH=DIR",
                   help="take BENCH's folders from another run folder")
    p.add_argument("--clone", action="append", default=[], metavar="DIR=CLONE",
                   help="the git clone in which the run folder DIR was made")
    p.add_argument("--limits", default=str(ROOT / "signoff" / "agrella.limits.toml"))
    p.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    p.add_argument("--plots", default=str(ROOT / "docs" / "plots"))
    args = p.parse_args(argv)
    for kv in args.bench_from + args.clone:
        if "=" not in kv:
            p.error(f"{kv!r} is not NAME=DIR")
    try:
        Sheet(args).write()
    except (DatasheetError, RawFileError, OSError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

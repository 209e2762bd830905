#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  Agrella datasheet from one sign-off run
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import datetime as dt
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import read_raw, select_plot  # noqa: E402
from figure_source import (SourceError, has_corner, left_over, load_config,  # noqa: E402
                           read_figures, source)

TOOL = "tools/datasheet.py"
NCODES = 13
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# Outputs of this script, which may differ from HEAD while it runs
OWN = ("doc/datasheet.md", "doc/plots/")


class DatasheetError(SourceError):
    """A missing or garbled input: the datasheet is not written."""


# ---- readers ---------------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path) -> list[Value]:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as fh:
        rows = [r for r in csv.reader(fh) if any(c.strip() for c in r)]
    if not rows or [c.strip() for c in rows[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for n, cells in enumerate(rows[1:], start=2):
        try:
            row, where, text, unit, netlist = (c.strip() for c in cells)
            v = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: garbled line {','.join(cells)!r}") from None
        if not row or not where or not math.isfinite(v):
            raise DatasheetError(f"{path}:{n}: empty name or corner, or a value that is not finite")
        out.append(Value(row, where, v, unit, netlist))
    if not out:
        raise DatasheetError(f"{path}: no value")
    return out


def read_limits(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if not data.get("corner") or not data.get("spec"):
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]]")
    return {"corners": data["corner"], "specs": {s["name"]: s for s in data["spec"]},
            "order": [s["name"] for s in data["spec"]]}


def worst(values: list[Value], spec: dict) -> Value:
    """Nearest to, or furthest past, the limit; with no limit, the largest magnitude."""
    lo, hi = spec.get("min"), spec.get("max")
    keys = {(True, True): lambda v: min(v.value - lo, hi - v.value), (True, False): lambda v: v.value,
            (False, True): lambda v: -v.value, (False, False): lambda v: -abs(v.value)}
    if not values:
        raise ValueError("no value")
    return min(values, key=keys[(lo is not None, hi is not None)])


def limit_text(spec: dict) -> str:
    parts = [f"at least {spec['min']:g}"] if spec.get("min") is not None else []
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "no limit"


def read_table(path) -> dict[str, str]:
    """signoff's spec/table.md: the status of each row, by its about text."""
    path = Path(path)
    lines = [ln.strip() for ln in (path.read_text().splitlines() if path.is_file() else [])
             if ln.strip().startswith("|")]
    rows = [[c.strip() for c in ln[1:-1].split("|")] for ln in lines]
    if len(rows) < 3 or "Row" not in rows[0] or "Status" not in rows[0] \
            or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: missing, or not signoff's table with rows")
    if any(not ln.endswith("|") or len(r) != len(rows[0]) for ln, r in zip(lines, rows)):
        raise DatasheetError(f"{path}: garbled line")
    row, status = rows[0].index("Row"), rows[0].index("Status")
    return {r[row]: r[status] for r in rows[2:]}


def need(figs: dict, name: str, where) -> float:
    if name not in figs or not math.isfinite(figs[name]):
        raise DatasheetError(f"{where}: no finite figure {name}")
    return figs[name]


def read_ports(netlist, subckt="agrella") -> list[str]:
    path = Path(netlist)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    for ln in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == subckt:
            return [p.lower() for p in t[2:] if "=" not in p]
    raise DatasheetError(f"{path}: no .subckt {subckt}")


def read_sv_ports(path, module="agrella_gainctl") -> list[tuple[str, str, str]]:
    """(direction, width, name) of each port of an ANSI SystemVerilog header."""
    path = Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text()) if path.is_file() else ""
    m = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    pat = r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[[^\]]+\])?\s*(\w+)\s*"
    ports = [re.fullmatch(pat, part) for part in (m.group(1).split(",") if m else [])]
    if not ports or not all(ports):
        raise DatasheetError(f"{path}: no module {module} header with ANSI ports")
    return [(p.group(1), (p.group(2) or "").replace(" ", ""), p.group(3)) for p in ports]


def ac_response(path, min_points=2) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and differential gain in dB of an ac raw file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    plot = select_plot(read_raw(str(path)))
    if not plot.is_complex:
        raise DatasheetError(f"{path}: not an ac plot")
    f = plot.scale.real
    vo = plot.vector("v(outp)") - plot.vector("v(outn)")
    vi = plot.vector("v(sp)") - plot.vector("v(sn)")
    if len(f) < min_points or np.any(np.abs(vi) == 0):
        raise DatasheetError(f"{path}: {len(f)} points or a zero input")
    return f, 20 * np.log10(np.abs(vo) / np.abs(vi))


def noise_input(noise_path, ac_path) -> tuple[np.ndarray, np.ndarray]:
    """Input-referred noise in nV/rtHz: output density over the gain at the same frequencies."""
    if not Path(noise_path).is_file():
        raise DatasheetError(f"{noise_path}: missing")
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
        raise DatasheetError(f"{path}: missing")
    pat = re.compile(r"contributor (\d+): (.+) \(([-+\d.eE]+) nV/rtHz at the input\)\s*$")
    return [(m.group(2), float(m.group(3))) for m in map(pat.match, path.read_text().splitlines()) if m]


def read_report(folder) -> dict:
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (the datasheet takes a whole signoff run)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


def tree_commit(root) -> str:
    """HEAD of a clean tree; a tracked file that differs from HEAD fails."""
    def git(*args):
        r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if r.returncode:
            raise DatasheetError(f"git {' '.join(args)} in {root}: {r.stderr.strip()}")
        return r.stdout
    changed = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not ln[3:].startswith(OWN)]
    if changed:
        raise DatasheetError("the tree differs from HEAD (" + ", ".join(changed[:5])
                             + "): make the datasheet from a run of a clean tree")
    return git("rev-parse", "--short", "HEAD").strip()


# ---- plots -----------------------------------------------------------------------------------

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, fig, ax


def _save(plt, fig, path, source):
    from PIL import Image
    fig.text(0.01, 0.01, source, fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    # 64 colours keep a plot to a few tens of kB
    img = Image.open(buf).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    path.parent.mkdir(parents=True, exist_ok=True)
    img.save(path, format="PNG", optimize=True)


# ---- the datasheet ---------------------------------------------------------------------------

class Sheet:
    def __init__(self, args):
        self.root = Path(args.root).resolve()
        self.run = Path(args.run)
        self.core = Path(args.core)
        self.plots = Path(args.plots)
        self.lines: list[str] = []
        self.limits = read_limits(self.root / "signoff" / "agrella.limits.toml")
        self.config = load_config(self.root / "signoff" / "agrella.toml", self.root)
        self.corners = [c["name"] for c in self.limits["corners"]]
        self.values = read_values(self.run / "spec" / "values.csv")
        self.status = read_table(self.run / "spec" / "table.md")
        self.report = read_report(self.run)
        self.core_report = read_report(self.core)
        self.commit = tree_commit(self.root)
        stamp = (self.run / "spec" / "values.csv").stat().st_mtime
        head = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=self.root,
                              capture_output=True, text=True).stdout.strip()
        if not head.isdigit() or stamp < int(head):
            raise DatasheetError("the run predates HEAD: its commit is not HEAD's")
        self.date = dt.datetime.fromtimestamp(stamp, dt.timezone.utc).strftime("%Y-%m-%d")
        self.source = f"signoff run of commit {self.commit}, {self.date}"

    def finish(self, plt, fig, ax, name, **legend):
        ax.grid(True, which="both", lw=0.3)
        if legend:
            ax.legend(fontsize=7, **legend)
        _save(plt, fig, self.plots / name, self.source)

    def w(self, *lines):
        self.lines.extend(lines)

    def table(self, intro, head, rows):
        self.w(intro, "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head))
        self.w(*("| " + " | ".join(str(c) for c in r) + " |" for r in rows))
        self.w("")

    def bench(self, bench, where) -> Path:
        folder = self.run / "spec" / bench / where
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: missing")
        return folder

    def figs(self, bench, where) -> dict:
        return read_figures(self.bench(bench, where))

    def samples(self, bench) -> list[Path]:
        found = sorted((self.run / "spec" / bench).glob("tt_sample_*"),
                       key=lambda p: int(p.name.rsplit("_", 1)[1]))
        if not found:
            raise DatasheetError(f"{self.run / 'spec' / bench}: no mismatch sample")
        return found

    def description(self):
        self.w("# Agrella baseband variable-gain amplifier, SKY130", "",
               f"<!-- Written by {TOOL} from the {self.source}; remade by `make datasheet`. -->", "",
               "## 1. Description", "",
               "Agrella is one channel of a baseband variable-gain amplifier for a wideband zero-IF "
               "receiver: +10 dB to -2 dB in 13 codes of 1 dB, 1.62 to 1.98 V, -40 to 85 C. A "
               "flipped-voltage-follower transconductor degenerated by a fixed resistor RS feeds "
               "12 log-weighted mirror segments, each steered to the load resistor RL or dumped, "
               "so every step is 1 dB by construction.", "",
               f"Every figure here comes from one {self.source} (verdict "
               f"{self.report.get('verdict')}; the drawn core's own configuration "
               f"{self.core_report.get('verdict')}). The core is simulated as its extraction "
               "(C only) and the other blocks as their schematics, unless a figure says otherwise.", "")

    def pins(self):
        ports = read_ports(self.root / "netlist" / "agrella.spice")
        want = (["vdd", "vss", "inp", "inn", "outp", "outn", "ibias"] + [f"g{j}" for j in range(12)]
                + ["dcoc_en", "dcoc_fast", "fast"])
        if ports != want:
            raise DatasheetError(f"netlist/agrella.spice: ports {ports} are not {want}")
        self.w("## 2. Pins", "")
        self.table("The top level `agrella` has these pins.", ["pin", "direction", "function"], [
            ["vdd, vss", "supply", "1.62 to 1.98 V, ground"],
            ["inp, inn", "in", "differential input, AC-coupled inside (16 pF a side)"],
            ["outp, outn", "out", "differential output, 200 fF load a side; its common mode follows "
             "the input common mode (section 8)"],
            ["ibias", "in", "20 uA into the pin from a reference"],
            ["g0 .. g11", "in", "thermometer gain pins: code n raises g0 .. g(n-1), gain -2 + n dB"],
            ["dcoc_en", "in", "offset servo on (section 9)"],
            ["dcoc_fast", "in", "offset servo in fast mode"],
            ["fast", "in", "input gate resistors bypassed, at wake-up only"]])
        ports = read_sv_ports(self.root / "rtl" / "agrella_gainctl.sv")
        what = {"clk": "clock, rising edge, up to 250 MHz", "rst_n": "asynchronous reset, active "
                "low: code 0", "code": "binary gain code; 13 to 15 give 12",
                "g": "gain pins g0 .. g11, from flip-flops", "dcoc_on": "offset servo wanted",
                "pd": "power-down request (a logic input only until the power-down mode is built)",
                "dcoc_en": "servo pin: dcoc_on while pd is low", "dcoc_fast": "servo pin: wake-up and "
                "acquisition windows", "fast": "gate-switch pin: wake-up window"}
        self.table("The gain logic `agrella_gainctl` (rtl/agrella_gainctl.sv) drives the gain pins.",
                   ["port", "direction", "width", "function"],
                   [[n, d, wd or "1", what.get(n, "")] for d, wd, n in ports])

    def conditions(self):
        self.w("## 3. Operating conditions", "")
        self.table("Every row holds at these corners unless it names fewer. Mismatch is 30 seeded "
                   "samples at tt.", ["corner", "process", "supply (V)", "temperature (C)", "R, C"],
                   [[c["name"], c["process"], c["vdd"], c["temp"],
                     f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"]
                    for c in self.limits["corners"]])
        self.w("The benches drive the input from 200 ohm differential at 0.9 V common mode, load "
               "each output with 200 fF, sink 20 uA from ibias and drive the gain pins through "
               "1 kohm with 200 ps edges.", "")

    def rows(self):
        rows = []
        for name in self.limits["order"]:
            spec = self.limits["specs"][name]
            vals = [v for v in self.values if v.row == name]
            if not vals:
                raise DatasheetError(f"values.csv: row {name} has no value")
            status = self.status.get(spec["about"])
            if status is None:
                raise DatasheetError(f"table.md: no status for row {name}")
            wv = worst(vals, spec)
            label = name + (" (stretch)" if spec.get("stretch") else "")
            rows.append([label, spec["about"], limit_text(spec), f"{wv.value:.5g}",
                         spec.get("unit", ""), wv.where if has_corner(spec) else "",
                         source(spec, self.config), status])
        self.w("## 4. Electrical characteristics", "")
        self.table("Each row gives the worst figure over the corners and samples that it names, "
                   "and where it fell; the logic and flow rows have no corner. The source says what "
                   "made the figure. The status is signoff's own wording.",
                   ["row", "condition", "limit", "worst", "unit", "where", "source", "status"], rows)

    def gain(self):
        gains = {}
        for c in self.corners:
            figs = self.figs("ac", c)
            g = [need(figs, "gain_min_db", c)]
            for k in range(NCODES - 1):
                g.append(g[-1] + need(figs, f"step_{k}", c))
            if abs(g[-1] - need(figs, "gain_max_db", c)) > 1e-3:
                raise DatasheetError(f"ac at {c}: the steps do not add up to gain_max_db")
            gains[c] = np.array(g)
        self.w("## 5. Gain and steps", "")
        self.table("The gain of each code at 1 MHz, in dB, from the ac bench.",
                   ["code", "pins high", "nominal"] + self.corners,
                   [[n, "none" if n == 0 else ("g0" if n == 1 else f"g0 .. g{n - 1}"),
                     f"{n - 2:+d}"] + [f"{gains[c][n]:.3f}" for c in self.corners]
                    for n in range(NCODES)])
        plt, fig, ax = _figure()
        cmap = plt.get_cmap("viridis")
        tt = self.bench("ac", "tt")
        for n in range(NCODES):
            f, g = ac_response(tt / f"ac_c{n}.raw")
            ax.semilogx(f, g, color=cmap(n / 12), lw=1, label=f"code {n}, tt" if n in (0, 6, 12) else None)
        for c, ls in zip([c for c in self.corners if c != "tt"], ["--", ":", "-.", (0, (5, 1, 1, 1))]):
            f, g = ac_response(self.bench("ac", c) / "ac_c12.raw")
            ax.semilogx(f, g, color="C3", ls=ls, lw=1, label=f"code 12, {c}")
        ax.set(xlabel="frequency (Hz)", ylabel="differential gain (dB)", xlim=(1e5, 2e9), ylim=(-20, 14))
        self.finish(plt, fig, ax, "gain_freq.png", loc="lower left")
        self.w("Figure 1 shows the gain of every code at tt and of code 12 at the other corners.", "")
        self.w("![gain against frequency](plots/gain_freq.png)", "")
        steps = {c: np.diff(gains[c]) - 1 for c in self.corners}
        plt, fig, ax = _figure()
        x = np.arange(NCODES - 1)
        for p in self.samples("ac"):
            figs = read_figures(p)
            ax.plot(x, [need(figs, f"step_{k}", p) - 1 for k in x], color="0.8", lw=0.6)
        for c in self.corners:
            ax.plot(x, steps[c], "o-", ms=3, lw=1, label=c)
        ax.axhline(0.3, color="k", ls="--", lw=0.8)
        ax.axhline(-0.3, color="k", ls="--", lw=0.8)
        ax.set(xlabel="step from code k to k+1", ylabel="step less 1 dB (dB)", ylim=(-0.35, 0.35))
        self.finish(plt, fig, ax, "steps.png", ncol=3)
        self.w(f"Figure 2 shows each step less 1 dB at the corners and over the {len(self.samples('ac'))} mismatch "
               "samples at tt (grey), against the +/- 0.3 dB limit.", "")
        self.w("![step error](plots/steps.png)", "")

    def linearity(self):
        spec = self.limits["specs"]
        codes = {"tt": spec["sfdr_codes"]["at"]["code"]}
        for c in self.corners:
            codes.setdefault(c, spec["sfdr"]["at"]["code"])
        sfdr = {c: {n: need(self.figs("sfdr", f"{c}_code_{n}"), "sfdr_dbc", f"sfdr {c} code {n}")
                    for n in codes[c]} for c in self.corners}
        self.w("## 6. Linearity", "")
        self.table("SFDR of a 20 MHz tone at 300 mVppd out, in dBc, at every code at tt and at the "
                   "top, middle and bottom codes elsewhere.", ["code"] + self.corners,
                   [[n] + [f"{sfdr[c][n]:.2f}" if n in sfdr[c] else "" for c in self.corners]
                    for n in range(NCODES)])
        plt, fig, ax = _figure()
        for c in self.corners:
            ax.plot(list(sfdr[c]), list(sfdr[c].values()), "o-", ms=4, lw=1, label=c)
        ax.axhline(spec["sfdr"]["min"], color="k", ls="--", lw=0.8, label="limit")
        ax.set(xlabel="code", ylabel="SFDR (dBc)")
        self.finish(plt, fig, ax, "sfdr.png", loc="best")
        self.w("Figure 3 plots the same figures.", "")
        self.w("![SFDR per code](plots/sfdr.png)", "")
        im3 = need(self.figs("imd", "tt"), "im3_dbc", "imd tt")
        self.w(f"Two tones at 19 and 21 MHz, 150 mVppd each at the output, give IM3 of {im3:.2f} dBc "
               "at the worst code on the Verilog-A model at tt.", "")

    def noise(self):
        folder = self.bench("noise", "ss_hot")
        f, vn = noise_input(folder / "noise_sweep.raw", folder / "ac_sweep.raw")
        plt, fig, ax = _figure()
        ax.semilogx(f, vn, "o-", color="k", ms=4)
        ax.axhline(self.limits["specs"]["noise"]["max"], color="k", ls="--", lw=0.8)
        ax.axvline(10e6, color="k", ls=":", lw=0.6)
        ax.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)", ylim=(0, None))
        self.finish(plt, fig, ax, "noise.png")
        self.w("## 7. Noise", "", "Figure 4 shows the input-referred noise at code 12 at ss_hot, "
               "with the 200 ohm source included.", "")
        self.w("![input-referred noise](plots/noise.png)", "")
        self.table("The largest contributors at 10 MHz, referred to the input, are these.",
                   ["device (nets)", "nV/rtHz"],
                   [[f"`{n}`", f"{v:.2f}"] for n, v in read_contributors(folder / "post.log")])

    def dc_levels(self):
        rows = []
        for code in (12, 0):
            v = np.array([need(read_figures(p), f"vos_c{code}_mv", p) for p in self.samples("dc")])
            cm = np.array([need(read_figures(p), f"vocm_c{code}_mv", p) for p in self.samples("dc")])
            rows.append([code, len(v), f"{v.std(ddof=1):.2f}", f"{v[np.argmax(abs(v))]:+.2f}",
                         f"{cm.std(ddof=1):.2f}", f"{cm[np.argmax(abs(cm))]:+.2f}"])
        self.w("## 8. Output DC levels", "")
        self.table("The output offset is untrimmed. Over the mismatch samples at tt, the offset and "
                   "the output common mode's distance from 0.9 V are these (mV).",
                   ["code", "samples", "offset sigma", "offset worst", "common mode sigma",
                    "common mode worst"], rows)
        figs = self.figs("idle", "tt")
        sweep = sorted((int(m.group(1)), v) for k, v in figs.items()
                       if (m := re.fullmatch(r"vocm_vicm_(\d+)", k)))
        if len(sweep) < 3:
            raise DatasheetError("idle at tt: no sweep of the input common mode (vocm_vicm_*)")
        self.table("The output common mode follows the input common mode, which the common-mode "
                   "loop takes as its reference. At code 0 at tt it is as follows.",
                   ["input common mode (V)", "output common mode (V)"],
                   [[f"{k / 1000:.2f}", f"{v:.3f}"] for k, v in sweep])

    def servo(self):
        rtl = (self.root / "rtl" / "agrella_gainctl.sv").read_text()
        cycles = {}
        for name in ("N_WAKE", "N_ACQ"):
            m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", rtl)
            if not m:
                raise DatasheetError(f"rtl/agrella_gainctl.sv: no default for {name}")
            cycles[name] = int(m.group(1))
        self.w("## 9. Offset servo", "",
               "The input is AC-coupled, so the DC at the output is the amplifier's own offset. A "
               "continuous-time servo (agrella_dcoc) senses the outputs through 200 kohm, integrates "
               "their difference on about 20 pF and steers a current between the outputs that "
               "returns it, so the channel gains a second high-pass corner, the servo loop's unity "
               "gain. PMOS partners feed each side half of the steered tail, so the common-mode "
               "loop carries none of it. The residual is the integrator input's own offset.", "")
        self.table("The gain logic drives the servo pins as follows (windows counted at 250 MHz).",
                   ["event", "dcoc_en", "dcoc_fast", "fast"], [
            ["reset release or pd falling (wake-up)", "dcoc_on",
             f"high for {cycles['N_WAKE']} cycles ({cycles['N_WAKE'] / 250:.0f} us), longer if "
             "dcoc_en rises with it", f"high for {cycles['N_WAKE']} cycles"],
            ["dcoc_en rising", "high", f"high for {cycles['N_ACQ']} cycles "
             f"({cycles['N_ACQ'] / 250:.0f} us)", "unchanged"],
            ["pd high", "low", "low", "low"],
            ["a gain code change", "unchanged", "unchanged", "unchanged"]])
        self.w("With dcoc_en low the injection and its partners are off and the integrator is held "
               "at zero correction. The gate switches close only at wake-up, because closing them "
               "on a gain change would cut the input's low frequencies and release them as a step.", "")
        own = [sp for sp in self.config["spec"] if sp.get("name", "").startswith("dcoc_")]
        if not own:
            raise DatasheetError("signoff/agrella.toml: no dcoc_ row")
        settle = next((sp for sp in own if sp["figure"] == "dcoc_loop.settle_fast_us"), None)
        if settle is None:
            raise DatasheetError("signoff/agrella.toml: no row on dcoc_loop.settle_fast_us")
        rows = []
        for c in self.corners:
            loop, up = self.figs("dcoc_loop", c), self.figs("startup", c)
            t = need(loop, "settle_fast_us", c)
            left = left_over(settle, loop)
            rows.append([c] + [f"{need(loop, n, c):.{d}f}" for n, d in (
                ("range_mv", 1), ("fhp_low_khz", 2), ("fhp_high_khz", 2), ("fhp_fast_khz", 1),
                ("fhp_tone_khz", 2), ("pm_deg", 1))]
                + [f"{t:.2f}" if left is None else f"not within {t:g} ({left:.2f} mV left)"]
                + [f"{need(up, n, c):.2f}" for n in ("settle_us", "offset_settle_us")])
        self.table("The servo loop at each corner (dcoc_loop and startup benches): the offset it can "
                   "return, its corner in normal mode over codes 0 and 12, in fast mode, and in "
                   "normal mode with a 300 mVppd 20 MHz tone at the output, its phase margin, the "
                   "time a 45 mV offset takes to come within 1 mV in fast mode, and the wake-up "
                   "times from the supply ramp of the gates (within 5 mV) and of the offset "
                   "(within 2 mV). Where the offset never comes within 1 mV, the run's end is "
                   "given with what is left there.",
                   ["corner", "range (mV)", "f_hp low (kHz)", "f_hp high (kHz)", "f_hp fast (kHz)",
                    "f_hp tone (kHz)", "margin (deg)", "fast settling (us)", "gates (us)",
                    "offset (us)"], rows)
        res = np.array([need(read_figures(p), "residual_mv", p) for p in self.samples("dcoc")])
        self.w(f"Over {len(res)} mismatch samples at tt the residual offset (the larger of codes 0 and "
               f"12) has a sigma of {res.std(ddof=1):.2f} mV and reaches {res.max():.2f} mV at worst, "
               "against the untrimmed offset of section 8.", "")
        rows = []
        for spec in own:
            name = spec["name"]
            vals = [v for v in self.values if v.row == name]
            status = self.status.get(spec["about"])
            if not vals or status is None:
                raise DatasheetError(f"values.csv or table.md: no result for row {name}")
            wv = worst(vals, spec)
            left = left_over(spec, self.figs("dcoc_loop", wv.where)) if spec is settle else None
            rows.append([name, spec["about"], limit_text(spec),
                         f"{wv.value:.4g}" if left is None else f"more than {wv.value:.4g}",
                         spec.get("unit", ""), wv.where, source(spec, self.config), status])
        self.table("The servo's rows are the project's own, held like the others.",
                   ["row", "condition", "limit", "worst", "unit", "where", "source", "status"], rows)

    def layout(self):
        self.w("## 10. Drawn core", "", "Figure 5 shows the drawn core (layout/agrella_core.tcl), "
               "with the follower pairs in isolated p-wells and the mirror and segment arrays in "
               "common-centroid placement.", "")
        self.w("![agrella_core layout](layout.png)", "")
        rows = []
        for name, chk in (self.core_report.get("checks") or {}).items():
            if name in ("drc", "lvs", "pex", "faults"):
                text = "; ".join(str(i.get("text")) for i in chk.get("items", []))
                rows.append([name, chk.get("status"), re.sub(r"/\S+/", "", text)[:160]])
        if len(rows) < 4:
            raise DatasheetError(f"{self.core / 'report.json'}: no drc, lvs, pex or faults check")
        self.table("The core's own configuration checked it as follows.", ["check", "status", "result"], rows)

    def model(self):
        card = self.bench("model", "tt") / "agrella_fit.spice"
        if not card.is_file():
            raise DatasheetError(f"{card}: missing")
        pins = ["0" if p == "vss" else p for p in read_ports(self.root / "model" / "agrella_model.spice")]
        self.w("## 11. Verilog-A model", "",
               "The model (model/agrella.va, compiled by `make model`) stands for the whole amplifier "
               "with the top level's pins. The model bench fits its card from block simulations at "
               "each corner. It is used in a deck as follows.", "", "```", ".control",
               "pre_osdi build/model/agrella.osdi", ".endc", ".include model/agrella_model.spice",
               ".include agrella_fit.spice",
               "Xdut " + " ".join(pins) + " agrella",
               "```", "", "The card fitted at tt is this.", "", "```",
               *card.read_text().rstrip("\n").splitlines(), "```", "")

    def write(self, out):
        for part in (self.description, self.pins, self.conditions, self.rows, self.gain,
                     self.linearity, self.noise, self.dc_levels, self.servo, self.layout, self.model):
            part()
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text("\n".join(self.lines).rstrip("\n") + "\n")


def main(argv=None) -> int:
    root = Path(__file__).resolve().parents[1]
    ap = argparse.ArgumentParser(description="Agrella datasheet from one sign-off run")
    ap.add_argument("run", nargs="?", default="build/signoff/agrella")
    ap.add_argument("core", nargs="?", default="build/signoff/agrella_core")
    ap.add_argument("--root", default=str(root), help="the project's tree, clean at HEAD")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--plots", default="doc/plots")
    args = ap.parse_args(argv)
    try:
        Sheet(args).write(args.out)
    except (SourceError, ValueError, OSError) as exc:
        print(f"datasheet.py: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figure_source.py  what made each sign-off figure, and settling times that never settled;
#                   shared by tools/datasheet.py and tools/readme_results.py
# ------------------------------------------------------------------------------
from __future__ import annotations

import re
import tomllib
from pathlib import Path

# A bench's printed figure: 'name = number' (ngspice pads both sides)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Benches that simulate no transistor, by the bench name of a row's figure (BENCH.NAME)
NOT_TRANSISTORS = {
    "logic": "Icarus",
    "flow": "OpenROAD flow",
    "imd": "model",
    "model": "model against the extracted core",
}
# Benches that no ngspice corner bears on (their configuration says no_corners)
NO_CORNER = ("logic", "flow")
# A settling time that the bench prints as its run's end when the output never came within its
# band (benches/dcoc_loop.sp): the figure printed beside it with what was left at the end, and
# the band it is held to (mV).
UNSETTLED = {"dcoc_loop.settle_fast_us": ("offset_end_fast_mv", 1.0)}


class SourceError(Exception):
    """A configuration, a row or a run's log that a figure cannot be read from."""


def read_figures(folder) -> dict[str, float]:
    """The 'name = number' lines of a bench run's logs (a deck's run.log and post.log, a command
    bench's command.log); the last print counts."""
    folder = Path(folder)
    logs = [folder / n for n in ("run.log", "command.log", "post.log") if (folder / n).is_file()]
    if not logs or logs[0].name == "post.log":
        raise SourceError(f"{folder}: no run.log or command.log")
    figs = {}
    for f in logs:
        for ln in f.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(ln)
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def load_config(path, root=None) -> dict:
    """A sign-off configuration with its included files: its [[spec]] rows, library cells and
    drawn cells (the [[cell]] entries with a layout). An include is a path from the project's
    root, which is the folder above signoff/ unless given."""
    path = Path(path)
    root = Path(root) if root is not None else path.resolve().parents[1]
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SourceError(f"{path}: {exc}") from None
    specs = list(data.get("spec", []))
    inc = data.get("include")
    for rel in ([inc] if isinstance(inc, str) else inc or []):
        specs += load_config(root / rel, root)["spec"]
    return {"spec": specs, "cells": data.get("library", {}).get("cells", []),
            "drawn": [c["name"] for c in data.get("cell", []) if c.get("layout")]}


def transistor_source(config: dict) -> str:
    """What the transistor benches simulate: the drawn blocks as extractions, the rest as
    schematics."""
    drawn = config["drawn"]
    rest = [c for c in config["cells"] if c not in drawn]
    if not drawn:
        return "schematic"
    text = "extracted " + ", ".join(d.removeprefix("agrella_") for d in drawn)
    return text + (", other blocks schematic" if rest else "")


def bench_of(spec: dict) -> str:
    return spec["figure"].split(".", 1)[0]


def source(spec: dict, config: dict) -> str:
    return NOT_TRANSISTORS.get(bench_of(spec)) or transistor_source(config)


def has_corner(spec: dict) -> bool:
    return bench_of(spec) not in NO_CORNER


def left_over(spec: dict, figs: dict) -> float | None:
    """What a settling row's run left outside its band at the end, or None where it settled (or
    the row is no settling time). figs are the run's 'name = number' figures."""
    if spec["figure"] not in UNSETTLED:
        return None
    name, band = UNSETTLED[spec["figure"]]
    if name not in figs:
        raise SourceError(f"{spec['name']}: the run printed no {name}")
    return figs[name] if abs(figs[name]) > band else None

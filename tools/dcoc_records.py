#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcoc_records.py  offset settling and wake-up records on the model
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import datetime
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import imd  # noqa: E402  (_card_corner, _commit)
import model_bench as mb  # noqa: E402
import model_fit as mf  # noqa: E402
import spectrum  # noqa: E402

ROOT = mb.ROOT
DECK = os.path.join(ROOT, "benches", "model", "model_dcoc.sp")
FIT_RUN = "build/dcoc/fit"

VOS = 45e-3           # output offset the records start from (V)
T_ON = 1e-6           # dcoc_en rises here
T_RAMP = 1e-6         # wake-up: supply and bias ramp
WAKE_CODE = 12
BANDS = (2e-3, 1e-3)  # settling bands of the output offset (V)
GATE_BAND = 5e-3      # wake-up: gates within this of vgate (V)
FAST_LIMIT_US = 15.0  # fast mode: 45 mV to within 1 mV
GATE_VECTORS = ("v(n.xdut.nva#gp)", "v(n.xdut.nva#gn)")


def settle_time(t, v, band: float, start: float = 0.0) -> float:
    """Time from start after which |v| stays within band, interpolated at the last exit (s)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise mf.FitError("settling record: garbled vectors")
    if band <= 0 or start >= t[-1]:
        raise mf.FitError(f"settling record: band {band:g} or start {start:g} s out of range")
    sel = t >= start
    ts, a = t[sel], np.abs(v[sel])
    out = np.where(a > band)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k == a.size - 1:
        raise mf.FitError(f"settling record: still {a[-1] * 1e3:.3f} mV at its end "
                          f"({ts[-1] * 1e6:.1f} us), outside {band * 1e3:g} mV")
    tc = ts[k] + (ts[k + 1] - ts[k]) * (a[k] - band) / (a[k] - a[k + 1])
    return float(tc - start)


def settle_or_left(t, v, band: float, start: float = 0.0) -> tuple[float | None, float]:
    """(settling time in us, or None when the record ends outside the band; offset left at the
    end of the record in mV)."""
    left = abs(float(np.asarray(v)[-1])) * 1e3
    if left > band * 1e3:
        return None, left
    return settle_time(t, v, band, start) * 1e6, left


def time_constants(params: dict) -> tuple[float, float]:
    """(servo loop time constant at code 12 in normal mode, gate network time constant) in s."""
    rd12 = 1.0 / (1.0 / params["rl"] + params["go0"] + params["gow"])
    tau = params["rl"] / (2 * math.pi * params["fhp"] * rd12)
    return tau, params["rg"] * params["cc"]


def _record(folder: str, name: str):
    p = mf._plot(os.path.join(folder, name))
    t, v = spectrum.get_signal(p, "v(outp)-v(outn)")
    return p, np.asarray(t, dtype=float), np.asarray(v, dtype=float)


def run_records(card_fit: str, out: str) -> dict:
    params = mf.read_card(card_fit)
    for k in ("rl", "go0", "gow", "fhp", "kfast", "adcoc", "adcocf", "idcoc", "nlim", "rsw", "rg",
              "cc", "vgate"):
        if k not in params:
            raise mf.FitError(f"{card_fit}: no {k} (a card from before the servo?)")
    corner = imd._card_corner(card_fit)
    vdd = corner.split("V,")[0].split()[-1]
    temp = corner.split("C,")[0].split()[-1]
    float(vdd), float(temp)

    # the fitted card with the starting offset
    card = os.path.join(out, "agrella_dcoc_card.spice")
    mf.write_card(dict(params, vos=VOS), card,
                  [corner, f"the card of {os.path.relpath(card_fit, ROOT)} with vos = {VOS * 1e3:g} mV "
                   "added by tools/dcoc_records.py; do not edit"])

    # record lengths from the fitted loop: 12 time constants, 40 steps a time constant
    tau, tau_gate = time_constants(params)
    tau_fast = tau / params["kfast"]
    tau_wake = max(tau, tau_gate)
    subs = {"VDD": vdd, "TEMP": temp, "ROOT": ROOT, "OSDI": mb.OSDI, "CARD": card,
            "CODES": " ".join(str(c) for c in mf.CODES), "TON": f"{T_ON:g}",
            "TSTEP_N": f"{tau / 200:.4g}", "TSTOP_N": f"{T_ON + 12 * tau:.4g}", "TMAX_N": f"{tau / 40:.4g}",
            "TSTEP_F": f"{tau_fast / 200:.4g}", "TSTOP_F": f"{T_ON + 12 * tau_fast:.4g}",
            "TMAX_F": f"{tau_fast / 40:.4g}",
            "WAKE_CODE": WAKE_CODE, "TRAMP": f"{T_RAMP:g}", "TSTEP_W": f"{min(tau, tau_gate) / 200:.4g}",
            "TSTOP_W": f"{12 * tau_wake:.4g}", "TMAX_W": f"{min(tau, tau_gate) / 40:.4g}"}
    if not os.path.isfile(mb.OSDI):
        raise mb.BenchError(f"{mb.OSDI}: missing (make model)")
    deck = mb.fill(DECK, subs, os.path.join(out, "model_dcoc.sp"), "dcoc, model records")
    mb.run_ngspice(deck, out, "model_dcoc.log", "dcoc: model runs done")

    res = {"params": params, "card": card, "normal": {}, "fast": {}, "start_mv": {}}
    for mode in ("normal", "fast"):
        for c in mf.CODES:
            _, t, v = _record(out, f"settle_{mode}_c{c}.raw")
            v0 = float(np.interp(T_ON, t, v))
            if abs(abs(v0) - VOS) > 0.05 * VOS:
                raise mf.FitError(f"settle_{mode}_c{c}.raw: starts at {v0 * 1e3:.2f} mV, "
                                  f"not the {VOS * 1e3:g} mV offset")
            res["start_mv"][(mode, c)] = v0 * 1e3
            res[mode][c] = [settle_or_left(t, v, b, T_ON) for b in BANDS]
    p, t, v = _record(out, "wake.raw")
    gates = [np.real(p.vector(n)) - params["vgate"] for n in GATE_VECTORS]
    t_gates = max(settle_time(t, g, GATE_BAND) for g in gates) * 1e6
    t_offset, left = settle_or_left(t, v, BANDS[0])
    res["wake"] = {"gates_us": t_gates, "offset_us": t_offset, "left_mv": left,
                   "wake_us": None if t_offset is None else max(t_gates, t_offset)}
    return res


def _cell(entry, digits: int = 1) -> str:
    t, left = entry
    return f"{t:.{digits}f}" if t is not None else f"not reached ({left:.2f} mV left)"


def _line(name: str, entry) -> str:
    t, left = entry
    if t is None:
        return f"{name}: not reached, {left:.3f} mV left at the end of the record"
    return mb.figure(name, t, ".2f")


def worst(entries) -> tuple[float | None, float]:
    """The slowest of (time, left) entries; one that never settles is the slowest."""
    entries = list(entries)
    missing = [e for e in entries if e[0] is None]
    if missing:
        return max(missing, key=lambda e: e[1])
    return max(entries, key=lambda e: e[0])


def figure_lines(res: dict) -> list[str]:
    lines = []
    for mode in ("normal", "fast"):
        for c in mf.CODES:
            for band, entry in zip(BANDS, res[mode][c]):
                lines.append(_line(f"settle_{mode}_{band * 1e3:g}mv_us_c{c}", entry))
    lines.append(_line("settle_fast_1mv_us", worst(r[1] for r in res["fast"].values())))
    w = res["wake"]
    lines.append(mb.figure("wake_normal_gates_us", w["gates_us"], ".2f"))
    lines.append(_line("wake_normal_offset_us", (w["offset_us"], w["left_mv"])))
    return lines


def write_doc(path: str, res: dict, out: str, card_fit: str) -> None:
    p = res["params"]
    rd12 = 1.0 / (1.0 / p["rl"] + p["go0"] + p["gow"])
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    worst_fast = worst(r[1] for r in res["fast"].values())
    fast_met = worst_fast[0] is not None and worst_fast[0] <= FAST_LIMIT_US
    rows = []
    for c in mf.CODES:
        n2, n1 = res["normal"][c]
        f2, f1 = res["fast"][c]
        rows.append(f"| {c} | {-2 + c:+d} | {_cell(n2)} | {_cell(n1)} | {_cell(f2, 2)} | "
                    f"{_cell(f1, 2)} |")
    w = res["wake"]
    loop = rd12 / p["rl"] * p["adcoc"]
    loop_fast = rd12 / p["rl"] * p["adcocf"]
    fhp12 = p["fhp"] * (rd12 / p["rl"] + 1 / p["adcoc"])
    fhp12_fast = p["fhp"] * p["kfast"] * (rd12 / p["rl"] + 1 / p["adcocf"])
    gate_khz = (1 / p["rg"] + 1 / p["rsw"]) / (2 * math.pi * p["cc"]) / 1e3
    if worst_fast[0] is None:
        fast_text = (f"In fast mode the worst code never comes within 1 mV ({worst_fast[1]:.2f} mV "
                     "is left at the end of its record)")
    else:
        fast_text = f"In fast mode the worst code reaches 1 mV in {worst_fast[0]:.2f} us"
    wake_text = ("never comes within that band" if w["offset_us"] is None
                 else f"{w['offset_us']:.1f}")
    text = f"""# DC-offset servo: settling on the model

Generated by `make dcoc` (tools/dcoc_records.py) on {imd._commit()}, {stamp}.
Every figure on this page is from the Verilog-A model (model/agrella.va) fitted at tt from the
transistor runs of that tree: the model bench, `signoff sim signoff/agrella.toml model --corner tt
--samples 0 --out {FIT_RUN}`, wrote the card `{os.path.relpath(card_fit, ROOT)}`. The records
are in `{os.path.relpath(out, ROOT)}`. Do not edit.

## 1. Servo as fitted

The servo integrates the differential output and steers a current between the outputs against it,
so an output offset decays at the loop's corner f_hp and what is left is the offset divided by one
plus the loop's DC gain. Table 1 lists what the fit read from the transistor runs at code 12.

| quantity | value | transistor run |
|---|---|---|
| f_hp, normal mode | {fhp12 / 1e3:.2f} kHz | .ac from 10 Hz, loop closed over loop open |
| f_hp, fast mode | {fhp12_fast / 1e3:.1f} kHz | the same with dcoc_fast high |
| loop DC gain, normal / fast mode | {loop:.1f} / {loop_fast:.1f} | the floor of the same two runs |
| injection range | +/- {p['idcoc'] * rd12 * 1e3:.1f} mV ({p['idcoc'] * 1e6:.1f} uA) | operating point with {mf.I_FORCE * 1e6:g} uA forced into the outputs |
| knee of the range (nlim, 1 for tanh) | {p['nlim']:.2f} | .ac with {mf.I_KNEE * 1e6:g} uA forced |
| gate switch resistance | {p['rsw'] / 1e3:.1f} kohm | .ac with fast high over fast low |
| gate network corner, fast high | {gate_khz:.0f} kHz | from rsw and rg = {p['rg'] / 1e6:.2f} Mohm |

## 2. Settling of an output offset

Each record starts from the operating point with dcoc_en low and an output offset of
{VOS * 1e3:g} mV (the model's vos), and dcoc_en rises at {T_ON * 1e6:g} us. The time is counted
from that edge to the last exit of the differential output from the band. Table 2 gives both modes
at every code. Fast mode holds dcoc_fast high throughout, and a band that the loop's DC gain does
not reach is marked with the offset left at the end of the record.

| code | nominal gain (dB) | normal, 2 mV (us) | normal, 1 mV (us) | fast, 2 mV (us) | fast, 1 mV (us) |
|---|---|---|---|---|---|
{chr(10).join(rows)}

{fast_text}. The target is {FAST_LIMIT_US:g} us, {'met' if fast_met else 'missed'} at tt on the
model.

## 3. Wake-up without the fast window

The channel wakes at code {WAKE_CODE} in normal mode. Every node of the model starts at 0 V, the
coupling capacitors hold the input common mode of 0.9 V, and the supply and the bias ramp in
{T_RAMP * 1e6:g} us. dcoc_en is high throughout and the fast window is not used. Table 3 gives the
times from the start of the ramp.

| quantity | time (us) |
|---|---|
| gates within {GATE_BAND * 1e3:g} mV of vgate | {w['gates_us']:.1f} |
| output offset within {BANDS[0] * 1e3:g} mV | {wake_text} |

The wake-up target of {FAST_LIMIT_US:g} us applies with the wake-up window (fast and dcoc_fast
high), which this record leaves out on purpose.

## 4. Limits of the model

The integrator resets through {p.get('trst', 1e-7) * 1e9:g} ns, which is not fitted. The 200 kohm
sense network's pole and the compression of Gm1 under signal are not in the model. The supply
current is fitted with the servo on and does not change with dcoc_en, and the output offset is a
constant.
"""
    with open(path, "w") as fh:
        fh.write(text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Offset settling and wake-up records on the model.")
    ap.add_argument("--card", required=True, help="the card fitted by the model bench")
    ap.add_argument("--out", required=True)
    ap.add_argument("--doc", default=None)
    args = ap.parse_args(argv)
    try:
        card = os.path.abspath(args.card)
        if not os.path.isfile(card):
            raise mb.BenchError(f"{card}: missing (the model bench writes it)")
        out = os.path.abspath(args.out)
        os.makedirs(out, exist_ok=True)
        res = run_records(card, out)
        lines = figure_lines(res)
        if args.doc:
            write_doc(args.doc, res, out, card)
            lines.append(f"written: {args.doc}")
    except (mb.BenchError, mf.FitError, spectrum.RawFileError, ValueError, OSError) as exc:
        print(f"dcoc_records.py: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Largest noise contributors of an ngspice .noise run, referred to the input.

Reads the noise plot that the noise bench writes (ngspice's 'noise1' plot: onoise_spectrum and
one total per device, e.g. 'onoise.m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8' for a MOS or
'onoise_r.xdut.xcore.xrs1.rbody' for a resistor body) and the .ac plot of the same point
(differential output v(outp)-v(outn) over the differential source v(sp)-v(sn)).

Devices are grouped by instance: a kit device's inner element is folded into its instance
(xrs1.rbody and xrs1.rhead -> xrs1), and unit instances that differ only in a trailing index
are one group (xm2p_0, xm2p[1] .. xm2p[59] -> xm2p). Group densities add in power. Each group is
divided by the differential gain, so the figures are input-referred, in nV/rtHz.

Prints 'vn_top<k>_nv = value' for the five largest groups with a line naming each, and
'vn_rs_nv' for the groups matched by --rs (the degeneration resistor: poly resistors must show
their noise). Exits non-zero on a missing or garbled file, a missing vector, or a sum of the
device terms that differs from onoise_spectrum by more than 5 %.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import RawFileError, get_signal, read_raw, select_plot  # noqa: E402

# Sub-terms of a MOS device's noise (BSIM4 in ngspice): the device total is used instead.
_MOS_PARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


def device_terms(plot):
    """Map device name -> output noise density (V/rtHz) at the plot's first point."""
    terms = {}
    for name in plot.names:
        m = re.match(r"onoise[._]([a-z])\.(.+)$", name)
        if not m:
            continue
        kind, dev = m.group(1), m.group(2)
        if kind == "m" and _MOS_PARTS.search(dev):
            continue
        if dev.endswith(("_1overf", "_thermal")):
            continue
        terms[(kind, dev)] = float(abs(plot.vector(name)[0]))
    if not terms:
        raise RawFileError("no device noise terms in the noise plot")
    return terms


def group_name(kind, dev):
    """Instance that a device term belongs to, with a unit index folded away."""
    if kind == "m":
        dev = re.sub(r"\.m[a-z0-9_]+$", "", dev)      # the kit's inner M element
    elif kind == "r":
        dev = re.sub(r"\.r[a-z0-9_]+$", "", dev)      # rbody / rhead of a kit resistor
    return re.sub(r"(_\d+|\[\d+\])$", "", dev)


def group_terms(terms):
    """Sum device terms in power by group; return [(group, V/rtHz)] largest first."""
    groups = {}
    for (kind, dev), v in terms.items():
        g = group_name(kind, dev)
        groups[g] = groups.get(g, 0.0) + v * v
    return sorted(((g, math.sqrt(p)) for g, p in groups.items()), key=lambda x: (-x[1], x[0]))


def gain_at(ac_plot, freq):
    """|v(outp)-v(outn)| / |v(sp)-v(sn)| at the point of the .ac plot nearest to freq."""
    f, vo = get_signal(ac_plot, "v(outp)-v(outn)")
    _, vi = get_signal(ac_plot, "v(sp)-v(sn)")
    i = int(np.argmin(np.abs(np.real(f) - freq)))
    g = abs(vo[i]) / abs(vi[i])
    if not np.isfinite(g) or g <= 0:
        raise RawFileError("differential gain is not a positive number")
    return g


def report(noise_path, ac_path, freq, rs, top=5):
    noise = _noise_plot(noise_path)
    ac = _ac_plot(ac_path)
    gain = gain_at(ac, freq)
    terms = device_terms(noise)
    total = float(abs(noise.vector("onoise_spectrum")[0]))
    summed = math.sqrt(sum(v * v for v in terms.values()))
    if not (0.95 * total <= summed <= 1.05 * total):
        raise RawFileError(f"device terms sum to {summed:.4g} V/rtHz, total is {total:.4g}")
    groups = group_terms(terms)
    lines = [f"vn_in_sum_nv = {summed / gain * 1e9:.3f}"]
    for k, (g, v) in enumerate(groups[:top], 1):
        lines.append(f"contributor {k}: {g} ({v / gain * 1e9:.3f} nV/rtHz at the input)")
        lines.append(f"vn_top{k}_nv = {v / gain * 1e9:.3f}")
    rs_groups = [v for g, v in groups if re.search(rs, g)]
    if not rs_groups:
        raise RawFileError(f"no noise group matches {rs}")
    lines.append(f"vn_rs_nv = {math.sqrt(sum(v * v for v in rs_groups)) / gain * 1e9:.3f}")
    return lines


def _noise_plot(path):
    plots = [p for p in read_raw(path) if "onoise_spectrum" in [n.lower() for n in p.names]]
    if not plots:
        raise RawFileError(f"{path}: no plot with onoise_spectrum")
    return plots[-1]


def _ac_plot(path):
    plots = [p for p in read_raw(path) if p.scale is not None and p.is_complex]
    if not plots:
        raise RawFileError(f"{path}: no complex (.ac) plot")
    return plots[-1]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("noise", help="raw file with the noise1 plot")
    ap.add_argument("ac", help="raw file with the .ac plot of the same point")
    ap.add_argument("--freq", type=float, default=10e6, help="frequency of the point, Hz")
    ap.add_argument("--rs", default=r"xcore\.xrs\d*$",
                    help="regular expression naming the degeneration resistor group(s)")
    args = ap.parse_args(argv)
    try:
        lines = report(args.noise, args.ac, args.freq, args.rs)
    except (RawFileError, OSError, KeyError, ValueError) as exc:
        print(f"noise_report: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

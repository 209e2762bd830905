#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readme_results.py  sign-off results table into the README
# ------------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

START, END = "<!-- results start -->", "<!-- results end -->"
# Benches that no ngspice corner bears on (their configuration says no_corners)
NO_CORNER = ("logic.", "flow.")


def render(table_text: str, commit: str, date: str, limits: dict) -> str:
    rows = [ln for ln in table_text.splitlines() if ln.startswith("|")]
    if len(rows) < 3:
        raise ValueError("the sign-off table has no row")
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    if "Row" not in head or "Where" not in head:
        raise ValueError("the sign-off table has no Row or Where column")
    plain = {s["about"] for s in limits.get("spec", []) if s["figure"].startswith(NO_CORNER)}
    out = rows[:2]
    for ln in rows[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise ValueError(f"garbled table line {ln!r}")
        if cells[head.index("Row")] in plain:
            cells[head.index("Where")] = "no corner"
        out.append("| " + " | ".join(cells) + " |")
    intro = (f"The table below is the sign-off run of commit {commit} ({date}), run whole in a "
             "fresh clone by `.ci/run`. The drawn core was simulated as its extraction and the "
             "other six blocks as their schematics. \"Where\" names the corner or sample of the "
             "worst figure. The logic and flow rows have no corner, and signoff's status says a "
             "plain \"met\" for them.")
    return "\n".join([START, intro, "", *out, "", "(Written by tools/readme_results.py.)", END])


def main(argv):
    if len(argv) < 3:
        print("usage: readme_results.py COMMIT DATE [TABLE] [README] [LIMITS]", file=sys.stderr)
        return 2
    commit, date = argv[1], argv[2]
    table = Path(argv[3] if len(argv) > 3 else "build/signoff/agrella/spec/table.md")
    readme = Path(argv[4] if len(argv) > 4 else "README.md")
    limits = Path(argv[5] if len(argv) > 5 else "signoff/agrella.limits.toml")
    try:
        text = readme.read_text()
        i, j = text.index(START), text.index(END) + len(END)
        block = render(table.read_text(), commit, date, tomllib.loads(limits.read_text()))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as exc:
        print(f"readme_results: {exc}", file=sys.stderr)
        return 1
    readme.write_text(text[:i] + block + text[j:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

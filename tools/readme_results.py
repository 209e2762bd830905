#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readme_results.py  sign-off results table into the README
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figure_source import (UNSETTLED, SourceError, bench_of, has_corner,  # noqa: E402
                           left_over, load_config, read_figures, source)

START, END = "<!-- results start -->", "<!-- results end -->"


def render(table_text: str, commit: str, date: str, config: dict, run: Path) -> str:
    rows = [ln for ln in table_text.splitlines() if ln.startswith("|")]
    if len(rows) < 3:
        raise ValueError("the sign-off table has no row")
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    for col in ("Row", "Where", "Worst", "Greatest", "Status"):
        if col not in head:
            raise ValueError(f"the sign-off table has no {col} column")
    at = {name: head.index(name) for name in ("Row", "Where", "Worst", "Greatest")}
    specs = {s["about"]: s for s in config["spec"]}
    out = ["| " + " | ".join(head[:head.index("Status")] + ["Source", "Status"]
                             + head[head.index("Status") + 1:]) + " |",
           "|" + "---|" * (len(head) + 1)]
    for ln in rows[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise ValueError(f"garbled table line {ln!r}")
        spec = specs.get(cells[at["Row"]])
        if spec is None:
            raise ValueError(f"no row of the configuration is about {cells[at['Row']]!r}")
        if not has_corner(spec):
            cells[at["Where"]] = "no corner"
        if spec["figure"] in UNSETTLED and \
                left_over(spec, read_figures(run / "spec" / bench_of(spec) / cells[at["Where"]].replace(" ", "_"))) \
                is not None:
            # the worst run never came within its band: its figure is the run's end
            worst = cells[at["Worst"]]
            cells[at["Worst"]] = f"more than {worst}"
            if cells[at["Greatest"]] == worst:
                cells[at["Greatest"]] = f"more than {worst}"
        cells.insert(head.index("Status"), source(spec, config))
        out.append("| " + " | ".join(cells) + " |")
    intro = (f"The table below is the sign-off run of commit {commit} ({date}), run whole in a "
             "fresh clone by `.ci/run`. \"Source\" says what made each figure: the transistor "
             "benches simulated the drawn core as its extraction and the other blocks as their "
             "schematics; the model rows ran the Verilog-A model, the logic rows Icarus and "
             "the flow rows the stock OpenROAD flow. \"Where\" names the corner or sample of the "
             "worst figure; the logic and flow rows have no corner. \"Status\" is signoff's own "
             "wording, which is a plain \"met\" for the logic and flow rows.")
    return "\n".join([START, intro, "", *out, "", "(Written by tools/readme_results.py.)", END])


def main(argv):
    if len(argv) < 3:
        print("usage: readme_results.py COMMIT DATE [TABLE] [README] [CONFIG] [RUN]", file=sys.stderr)
        return 2
    commit, date = argv[1], argv[2]
    run = Path(argv[6] if len(argv) > 6 else "build/signoff/agrella")
    table = Path(argv[3] if len(argv) > 3 else run / "spec" / "table.md")
    readme = Path(argv[4] if len(argv) > 4 else "README.md")
    config = Path(argv[5] if len(argv) > 5 else "signoff/agrella.toml")
    try:
        text = readme.read_text()
        i, j = text.index(START), text.index(END) + len(END)
        block = render(table.read_text(), commit, date, load_config(config), run)
    except (OSError, ValueError, SourceError) as exc:
        print(f"readme_results: {exc}", file=sys.stderr)
        return 1
    readme.write_text(text[:i] + block + text[j:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# readme_results.py    Writes the results section of the README
# ============================================================================
"""Replace the README's results block with the tables of a sign-off run.

The block lies between the two marker comments below. The tables come from
spec/table.md and spec/values.csv of the run folder, and the run is named in
the sentence above them.
"""

import argparse
import csv
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/readme_results.py -->"
END = "<!-- end of results -->"


def block(folder, run_name):
    table = Path(folder, "table.md").read_text().strip()
    with open(Path(folder, "values.csv"), newline="") as stream:
        values = list(csv.DictReader(stream))
    if not table or not values:
        raise SystemExit(f"{folder}: empty table or values")

    lines = [BEGIN, "",
             f"The tables below come from {run_name}. Every figure is from the schematic "
             "with estimated wire loads (the core is not drawn yet, and there is no model yet). "
             "The first table gives each row of the specification at its worst point. "
             "A row marked not measured has no figure, because some of its runs gave none "
             "or its bench is not built yet, and signoff/pending says which.", "",
             table, "",
             "The next table gives every value of that run by row and point.", "",
             "| Row | Point | Value | Unit | Netlist |", "|---|---|---|---|---|"]
    for value in values:
        lines.append(f"| {value['row']} | {value['where']} | {float(value['value']):.4g} "
                     f"| {value['unit']} | {value['netlist']} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="spec folder of a sign-off run")
    parser.add_argument("run_name", help="words that name the run")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args(argv)

    readme = Path(arguments.readme)
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"{readme}: needs one of each results marker", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + block(arguments.folder, arguments.run_name) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())

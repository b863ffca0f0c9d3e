#!/usr/bin/env python3
# ============================================================================
# readme_results.py    Writes the results section of the README
# ============================================================================
"""Replace the README's results block with the tables of a sign-off run.

The block lies between the two marker comments below. The tables come from
spec/table.md and spec/values.csv of each configuration's run folder, and
the run is named in the sentence above them.
"""

import argparse
import csv
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/readme_results.py -->"
END = "<!-- end of results -->"


def read_run(folder):
    table = Path(folder, "table.md").read_text().strip()
    with open(Path(folder, "values.csv"), newline="") as stream:
        values = list(csv.DictReader(stream))
    if not table or not values:
        raise SystemExit(f"{folder}: empty table or values")
    return table, values


def block(folders, run_name):
    runs = [read_run(folder) for folder in folders]
    lines = [BEGIN, "",
             f"The tables below come from {run_name}. The Netlist column says whether a "
             "figure comes from the schematic or the extracted layout. The core is drawn "
             "and extracted, the other blocks are schematics with estimated wire loads "
             "between them, and there is no model yet. "
             "The first tables give each row of the specification at its worst point, "
             "one table for each configuration. "
             "A row marked not measured has no figure, because some of its runs gave none "
             "or its bench is not built yet, and signoff/pending says which.", ""]
    for table, _ in runs:
        lines += [table, ""]
    lines += ["The next table gives every value of that run by row and point.", "",
              "| Row | Point | Value | Unit | Netlist |", "|---|---|---|---|---|"]
    for _, values in runs:
        for value in values:
            lines.append(f"| {value['row']} | {value['where']} | {float(value['value']):.4g} "
                         f"| {value['unit']} | {value['netlist']} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_name", help="words that name the run")
    parser.add_argument("folders", nargs="+", help="spec folders of the sign-off run")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args(argv)

    readme = Path(arguments.readme)
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"{readme}: needs one of each results marker", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + block(arguments.folders, arguments.run_name) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())

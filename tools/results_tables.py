#!/usr/bin/env python3
# ============================================================================
# results_tables.py    Results tables of the README and the datasheet
# ============================================================================
"""Write the rounded results table of a sign-off run into the README and the datasheet.

Each document holds one block between the two marker comments below. Rows
and figures come from spec/table.md and spec/values.csv of each
configuration's run folder, and the rows' benches from the configurations.
A row with no limit has no worse side, so it gets the largest figure of
values.csv and its place. The whole-circuit runs take the core's
extraction with its fingers merged, which under-reads the supply power, so
the power row comes from the spec folder of make power-extracted, the mixer
bench on the extraction as drawn.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "results: written by tools/results_tables.py"
END = "end of results"
DIGITS = {"dB": 2, "MHz": 1, "mW": 2, "points": 2, "mV": 2, "us": 3, "ns": 3, "dBm": 1}
SCHEMATIC_ONLY = {"offset"}
SOURCES = {"model": "model", "agreement": "model and transistors", "logic": "logic",
           "flow": "logic"}
PLACE = re.compile(r"^(\w+) flo=([0-9.eE+]+)(.*)$")
POWER = "power"
MERGED = "schematic, merged extracted core"
DRAWN = "schematic, extracted core"


# ---------------------------------------------------------------- inputs
def specs_of(config):
    """Every [[spec]] of a configuration and its includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    specs, kind = {}, data.get("kind")
    if "include" in data:
        specs, kind = specs_of(data["include"])
        kind = data.get("kind", kind)
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs, kind


def table_rows(folder):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    lines = [line for line in Path(folder, "table.md").read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{folder}: table.md has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
            for line in lines[2:]]


def largest(folder, name):
    """(value, place) of the largest figure of one row in spec/values.csv."""
    with open(Path(folder, "values.csv"), newline="") as stream:
        records = [record for record in csv.DictReader(stream) if record["row"] == name]
    if not records:
        raise SystemExit(f"{folder}: values.csv has no figure of row {name}")
    record = max(records, key=lambda record: float(record["value"]))
    return record["value"], record["where"]


def power_row(folder, about):
    """The power row of a run on the core's extraction as drawn, as a table row."""
    rows = [row for row in table_rows(folder) if row["Row"] == about]
    if len(rows) != 1:
        raise SystemExit(f"{folder}: table.md needs one row {about!r}")
    return rows[0]


# ---------------------------------------------------------------- formatting
def rounded(text, unit):
    if text == "":
        return ""
    value = float(text)
    if unit in DIGITS:
        return f"{value:.{DIGITS[unit]}f}"
    if value == int(value):
        return str(int(value))
    return f"{value:.3g}"


def place(text):
    match = PLACE.match(text)
    if not match:
        return text
    corner, flo, rest = match.groups()
    return f"{corner}, {float(flo) / 1e9:g} GHz{rest.replace(' sample', ', sample')}"


def source(spec, kind):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if kind == "analog":
        return "extracted layout"
    if bench in SCHEMATIC_ONLY:
        return "schematic"
    return MERGED


def summary(configs, folders, power_folder):
    """(name, about, limit, figure, unit, where, source, status) for every row,
    and the power figure of the merged netlist that the drawn one replaced."""
    rows, merged_power = [], None
    for config, folder in zip(configs, folders):
        specs, kind = specs_of(config)
        by_about = {spec.get("about", name): spec | {"name": name} for name, spec in specs.items()}
        for row in table_rows(folder):
            spec = by_about.get(row["Row"])
            if spec is None:
                raise SystemExit(f"{folder}: row {row['Row']!r} is in no [[spec]] of {config}")
            origin = source(spec, kind)
            figure, where = row["Worst"], row["Where"]
            if "min" not in spec and "max" not in spec:
                figure, where = largest(folder, spec["name"])
            if spec["name"] == POWER and origin == MERGED:
                merged_power = rounded(figure, row["Unit"])
                row = power_row(power_folder, row["Row"])
                figure, where, origin = row["Worst"], row["Where"], DRAWN
            rows.append((spec["name"], row["Row"], row["Limit"], rounded(figure, row["Unit"]),
                         row["Unit"], place(where), origin, row["Status"]))
    if merged_power is None:
        raise SystemExit(f"no whole-circuit row {POWER} in {', '.join(folders)}")
    return rows, merged_power


# ---------------------------------------------------------------- blocks
HEADER = ("Row", "Limit", "Figure", "Unit", "Worst at", "Source", "Status")


def introduction(run_name, power_run, merged_power):
    return (f"The table gives each row at its worst point in {run_name}, and a row with no "
            f"limit at its largest figure. The source {MERGED!r} is the schematic blocks around "
            f"the core's extraction with the fingers of each device merged back into one. That "
            f"netlist reads the supply power low, so the power row is from {power_run}, on the "
            f"extraction as drawn, one device per finger; the merged netlist gave {merged_power} "
            f"mW there.")


def markdown(rows, run_name, power_run, merged_power):
    lines = [f"<!-- {BEGIN} -->", "", introduction(run_name, power_run, merged_power), "",
             "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for name, _, limit, figure, unit, where, origin, status in rows:
        lines.append(f"| {name} | {limit} | {figure} | {unit} | {where} | {origin} | {status} |")
    return "\n".join(lines + ["", f"<!-- {END} -->"])


def restructured(rows, run_name, power_run, merged_power):
    lines = [f".. {BEGIN}", "", introduction(run_name, power_run, merged_power), "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(HEADER))
    for name, about, limit, figure, unit, where, origin, status in rows:
        cells = (f"{name} ({about})", limit, figure, unit, where, origin, status)
        lines.append("   * - " + "\n     - ".join(cell if cell else " " for cell in cells))
    return "\n".join(lines + ["", f".. {END}"])


def replace_block(path, start, stop, text):
    content = Path(path).read_text()
    if content.count(start) != 1 or content.count(stop) != 1:
        raise SystemExit(f"{path}: needs one of each results marker")
    head, rest = content.split(start)
    _, tail = rest.split(stop)
    head = head[: head.rfind("\n") + 1]
    tail = tail[tail.find("\n"):]
    Path(path).write_text(head + text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_name", help="words that name the run")
    parser.add_argument("--config", action="append", required=True,
                        help="configuration of a run folder, in the order of --folder")
    parser.add_argument("--folder", action="append", required=True, help="spec folder of a sign-off run")
    parser.add_argument("--power", required=True,
                        help="spec folder of make power-extracted, the mixer bench on the drawn extraction")
    parser.add_argument("--power-run", required=True, help="words that name the power run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    if len(arguments.config) != len(arguments.folder):
        parser.error("give one --config for each --folder")

    rows, merged_power = summary(arguments.config, arguments.folder, arguments.power)
    words = (arguments.run_name, arguments.power_run, merged_power)
    replace_block(arguments.readme, BEGIN, END, markdown(rows, *words))
    replace_block(arguments.datasheet, BEGIN, END, restructured(rows, *words))
    return 0


if __name__ == "__main__":
    sys.exit(main())

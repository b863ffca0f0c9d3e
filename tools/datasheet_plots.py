#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py    Curves of the datasheet from sign-off runs
# ============================================================================
"""Draw the datasheet's curves from the run folders that made them.

gain_bandwidth.png takes the mixer rows of a sign-off run (spec/values.csv),
width_code.png the code tables of one sweep run per corner, and
calibration.png the tables of one trim run.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piestack import post
from piestack.wavefile import MeasureError, column, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
VDD = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
POINT = re.compile(r"^(\w+) flo=([0-9.eE+]+)$")
SIZE = (5.0, 3.2)


# ---------------------------------------------------------------- inputs
def mixer_points(values_csv, rows):
    """{corner: [(flo, value)]} for the named rows of a sign-off run."""
    points = {corner: [] for corner in CORNERS}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] not in rows:
                continue
            match = POINT.match(record["where"])
            if not match or match.group(1) not in points:
                raise MeasureError(f"{values_csv}: place {record['where']!r} not understood")
            points[match.group(1)].append((float(match.group(2)), float(record["value"])))
    for corner, pairs in points.items():
        if not pairs:
            raise MeasureError(f"{values_csv}: no {'/'.join(rows)} values at {corner}")
        pairs.sort()
    return points


def sweep_widths(folder, corner, flo):
    """Widths of the four phases at every code, {code: [w0..w3]}."""
    return post.code_widths(folder, range(16), VDD[corner], 1.0 / flo)


# ---------------------------------------------------------------- plots
def plot_gain_bandwidth(values_csv, output):
    gain = mixer_points(values_csv, ("gain", "gain_lo_range", "function_typical"))
    bandwidth = mixer_points(values_csv, ("bandwidth",))
    figure, (left, right) = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]))
    for corner in CORNERS:
        flo, value = zip(*gain[corner])
        left.plot(np.array(flo) / 1e9, value, "o-", color=COLOURS[corner], label=corner)
        flo, value = zip(*bandwidth[corner])
        right.plot(np.array(flo) / 1e9, value, "o-", color=COLOURS[corner], label=corner)
    left.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(14.0, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(28.0, color="grey", linestyle="--", linewidth=0.8)
    left.set(xlabel="fLO (GHz)", ylabel="Gain per path (dB)", title="Gain after calibration")
    right.set(xlabel="fLO (GHz)", ylabel="Bandwidth (MHz)", title="Baseband -3 dB bandwidth")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_width_code(sweeps, flo, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in sweeps.items():
        widths = sweep_widths(folder, corner, flo)
        codes = np.arange(16)
        table = np.array([widths[code] for code in codes])
        for phase in range(4):
            axes.plot(codes, table[:, phase], ".-", color=COLOURS[corner], linewidth=0.8,
                      label=corner if phase == 0 else None)
    axes.axhline(25.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="Trim code", ylabel="50% width of lo (%)",
             title=f"Width against code, four phases, {flo / 1e9:g} GHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_calibration(folder, output):
    trace = read_table(Path(folder, "trim.dat"))
    codes = read_table(Path(folder, "codes.dat"))
    time = column(trace, "time") * 1e9
    code_time = column(codes, "time") * 1e9
    vdd = float(np.max(column(trace, "v(done)")))
    if vdd <= 0:
        raise MeasureError(f"{folder}: done never rises")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 1.6 * SIZE[1]), sharex=True)
    for phase in range(4):
        bits = [column(codes, f"v(trim{4 * phase + bit})") > vdd / 2 for bit in range(4)]
        code = sum(bit_wave * (1 << bit) for bit, bit_wave in enumerate(bits))
        upper.step(code_time, code, where="post", label=f"phase {phase}")
    upper.plot(time, 15 * column(trace, "v(done)") / vdd, color="black", linewidth=0.8,
               label="done (scaled)")
    upper.set(ylabel="Trim code", title="Start-up search at 1.5 GHz, tt", yticks=[0, 4, 8, 12, 15])
    upper.legend(fontsize=7, ncol=3)
    lower.plot(time, 1e3 * column(trace, "v(xdut.xdetector.sense)"), linewidth=0.6, label="selected average")
    lower.plot(time, 1e3 * column(trace, "v(xdut.xdetector.ref)"), linewidth=0.6, label="reference")
    lower.set(xlabel="Time (ns)", ylabel="Comparator input (mV)")
    lower.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--sweep", action="append", default=[], metavar="CORNER=FOLDER",
                        help="run folder of the sweep bench at one corner")
    parser.add_argument("--trim", required=True, help="run folder of the trim bench at tt")
    parser.add_argument("--flo", type=float, default=1.5e9)
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    sweeps = {}
    for item in arguments.sweep:
        corner, _, folder = item.partition("=")
        if corner not in CORNERS or not folder:
            parser.error(f"--sweep {item!r}: give CORNER=FOLDER with a corner of {CORNERS}")
        sweeps[corner] = folder
    if set(sweeps) != set(CORNERS):
        parser.error("give one --sweep folder for each of " + ", ".join(CORNERS))

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain_bandwidth(arguments.values, out / "gain_bandwidth.png")
        plot_width_code(sweeps, arguments.flo, out / "width_code.png")
        plot_calibration(arguments.trim, out / "calibration.png")
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# post.py    Figures of the piestack benches from their tables
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wavefile import MeasureError, column, read_table

STEP = 1e-12
TONE_OFFSET = 1e6
SKIP = 4e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None


def logged_figures(folder):
    """Figures the deck printed as 'name = number' in run.log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def logged(figures, name):
    if name not in figures:
        raise MeasureError(f"the deck did not print {name}")
    return figures[name]


def phase_waves(table):
    return [column(table, f"v(xdut.lo{phase})") for phase in range(4)]


def print_figure(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def print_widths(prefix, widths):
    for phase, width in enumerate(widths):
        print_figure(f"{prefix}{phase}_pct", width)


def print_overlap(table, period, start, stop):
    time = column(table, "time")
    threshold = float(np.median(column(table, "v(vth)")))
    overlaps = measure.neighbour_overlaps(time, phase_waves(table), threshold, period, start, stop)
    print_figure("vth_v", threshold)
    print_figure("clearance_pts", float(-overlaps.max()))
    print_figure("gap_pts", float(-overlaps.min()))


def print_spacing(table, vdd, period, start, stop):
    """Fall spacing at mid supply and I/Q phase error at the switch threshold."""
    time = column(table, "time")
    waves = phase_waves(table)
    spacing = measure.fall_spacing_pts(time, waves, vdd / 2, period, start, stop)
    for phase, error in enumerate(spacing):
        print_figure(f"fall_spacing{phase}_pts", error)
    print_figure("fall_spacing_rms_pts", float(np.sqrt(np.mean(spacing ** 2))))
    print_figure("fall_spacing_min_pts", float(spacing.min()))
    threshold = float(np.median(column(table, "v(vth)")))
    print_figure("iq_phase_error_deg",
                 measure.iq_phase_error_deg(time, waves, threshold, period, start, stop))


def widths_in(table, vdd, period, start, stop):
    time = column(table, "time")
    return [measure.width_percent(time, wave, vdd / 2, period, start, stop)
            for wave in phase_waves(table)]


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def mixer(folder):
    table = read_table(Path(folder, "mixer.dat"))
    figures = logged_figures(folder)
    flo = environment_value("SIGNOFF_FLO")
    vdd = environment_value("SIGNOFF_VDD")
    emf = logged(figures, "emf_v")
    tone1 = logged(figures, "tone1_s")
    tone2 = logged(figures, "tone2_s")
    settle = logged(figures, "settle_s")
    window = logged(figures, "window_s")
    if logged(figures, "cal_done") != 1:
        raise MeasureError("calibration did not finish before the tones")

    time = column(table, "time")
    paths = [column(table, f"v(bb{path})") for path in range(4)]
    period = 1.0 / flo
    gain_start, gain_stop = tone1 + settle, tone1 + settle + window

    gain = measure.gain_db(time, paths, emf, gain_start, gain_stop, STEP)
    print_figure("gain_db", gain)
    print_figure("gain_iq_db", gain + 20 * np.log10(2))

    level = measure.envelope(*paths)
    tau = measure.rise_time_constant(time, level, tone1, gain_stop, STEP, SKIP)
    print_figure("bw_mhz", measure.bandwidth_hz(tau) / 1e6)

    # Only runs that hold a whole cycle of the even mode give the 2fLO figure
    if logged(figures, "evenfit") == 1:
        fundamental = measure.mean_over(time, level, gain_start, gain_stop, STEP)
        even = measure.even_mode(*paths)
        harmonic = measure.tone_amplitude(time, even, 10e6, tone2 + settle, 1, STEP)
        print_figure("h2_rejection_db", measure.rejection_db(fundamental, harmonic))

    supply = measure.mean_over(time, column(table, "i(vdd)"), gain_start, gain_stop, STEP)
    print_figure("power_mw", -supply * vdd * 1e3)

    print_widths("width", widths_in(table, vdd, period, gain_start, gain_stop))
    print_overlap(table, period, gain_start, gain_stop)


def trim(folder):
    table = read_table(Path(folder, "trim.dat"))
    figures = logged_figures(folder)
    flo = environment_value("SIGNOFF_FLO")
    vdd = environment_value("SIGNOFF_VDD")
    period = 1.0 / flo

    # A search that ran out of range still leaves codes whose widths are
    # judged, and its cal_error is printed by the deck
    if logged(figures, "cal_done") != 1 and logged(figures, "cal_error") != 1:
        raise MeasureError("calibration did not finish")

    # The clock runs at 2fcal until the LO is retuned after the search
    untrimmed = widths_in(table, vdd, 1.0 / logged(figures, "fcal_hz"),
                          logged(figures, "untrimmed_from_s"), logged(figures, "untrimmed_to_s"))
    trimmed_from, trimmed_to = logged(figures, "trimmed_from_s"), logged(figures, "trimmed_to_s")
    trimmed = widths_in(table, vdd, period, trimmed_from, trimmed_to)

    print_widths("untrimmed", untrimmed)
    print_widths("trimmed", trimmed)
    print_figure("untrimmed_error_pts", measure.worst_error(untrimmed))
    print_figure("width_error_pts", measure.worst_error(trimmed))
    print_overlap(table, period, trimmed_from, trimmed_to)
    print_spacing(table, vdd, period, trimmed_from, trimmed_to)

    # Mismatch leaves I and Q with unequal gains, and a window of 25 ns sees
    # a tenth of the 1 MHz cycle, so the envelope there would read mostly
    # one of them. The signal sideband is their mean over the cycle.
    time = column(table, "time")
    paths = [column(table, f"v(bb{path})") for path in range(4)]
    gain, image = measure.sideband_gain_db(time, paths, logged(figures, "emf_v"), TONE_OFFSET,
                                           logged(figures, "gain_from_s"),
                                           logged(figures, "gain_to_s"), STEP)
    print_figure("gain_db", gain)
    print_figure("gain_iq_db", gain + 20 * np.log10(2))
    print_figure("image_db", image)


def code_widths(folder, codes, vdd, period):
    """Widths of every phase at each held code, from one table per code."""
    widths = {}
    for code in codes:
        table = read_table(Path(folder, f"code{code}"))
        time = column(table, "time")
        start = time[0] + 0.25 * (time[-1] - time[0])
        widths[code] = widths_in(table, vdd, period, start, time[-1])
    return widths


def sweep(folder):
    flo = environment_value("SIGNOFF_FLO")
    vdd = environment_value("SIGNOFF_VDD")
    widths = code_widths(folder, range(16), vdd, 1.0 / flo)
    steps = np.array([[widths[code][phase] - widths[code + 1][phase] for phase in range(4)]
                      for code in range(15)])
    print_widths("code0_width", widths[0])
    print_widths("code15_width", widths[15])
    print_figure("step_max_pts", float(np.abs(steps).max()))
    print_figure("step_mean_pts", float(steps.mean()))
    print_figure("step_min_pts", float(steps.min()))


def trim_range(folder):
    flo = environment_value("SIGNOFF_FLO")
    vdd = environment_value("SIGNOFF_VDD")
    widths = code_widths(folder, (0, 15), vdd, 1.0 / flo)
    print_widths("code0_width", widths[0])
    print_widths("code15_width", widths[15])
    span = [widths[0][phase] - widths[15][phase] for phase in range(4)]
    print_figure("range_min_pts", min(span))

    # Code 0 must leave every phase above 25% and code 15 below it
    wide_end = min(width - 25.0 for width in widths[0])
    narrow_end = min(25.0 - width for width in widths[15])
    print_figure("code0_margin_pts", wide_end)
    print_figure("code15_margin_pts", narrow_end)
    print_figure("range_margin_pts", min(wide_end, narrow_end))


def core_tone(folder):
    table = read_table(Path(folder, "core_tone.dat"))
    figures = logged_figures(folder)
    emf = logged(figures, "emf_v")
    start = logged(figures, "tone_s") + logged(figures, "settle_s")
    stop = start + logged(figures, "window_s")

    time = column(table, "time")
    paths = [column(table, f"v(bb{path})") for path in range(4)]
    gain = measure.gain_db(time, paths, emf, start, stop, STEP)
    print_figure("gain_db", gain)
    print_figure("gain_iq_db", gain + 20 * np.log10(2))


BENCHES = {"mixer": mixer, "trim": trim, "sweep": sweep, "range": trim_range,
           "core_tone": core_tone}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a piestack bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

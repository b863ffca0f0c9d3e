# ============================================================================
# agreement.py    Model gain against a transistor tone run on held codes
# ============================================================================

import argparse
import sys
import time

import numpy as np

from . import blocks, calibration, linearity, measure, model
from .wavefile import MeasureError, column, read_table

# The gain is read from 60 ns, six envelope time constants at slow_cold,
# where the mixer bench's 40 ns would leave the rise short by a few hundredths
# of a dB
PHASES      = 4
EMF         = 20e-3
OFFSET      = 1e6
SETTLE      = 60e-9
WINDOW      = 15e-9
MARGIN      = 1e-9
PRINT_STEP  = 10e-12
MAX_STEP    = 5e-12
STEP        = 1e-12
SKIP        = 4e-9
WIDEST_AT   = ("fast_hot",)

# Two-tone record at the model's level. With tones at +1 and +3 MHz the
# lower product lands on the image of the first tone, so the tones sit at +3
# and +5 MHz. Every tone, product and image then falls on an odd number of
# MHz, and any two of them are whole cycles apart over the 500 ns record.
OFFSETS     = (3e6, 5e6)
RECORD      = 500e-9
RECORD_STEP = 10e-12
SAVED       = ([f"v(bb{path})" for path in range(PHASES)]
               + [f"v(xdut.lo{phase})" for phase in range(PHASES)] + ["v(vth)"])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gain_error_db(model_db, transistor_db):
    if not (np.isfinite(model_db) and np.isfinite(transistor_db)):
        raise MeasureError("a gain is not finite")
    return abs(float(model_db) - float(transistor_db))


def model_gain_db(parameters, corner, codes):
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    widths = model.widths_at(table_ps, codes, corner.flo)
    return model.build_kernel(parameters, corner.vdd, corner.flo, widths).gain_db()


# ---------------------------------------------------------------------------
# Transistor tone run
# ---------------------------------------------------------------------------

def tone_body(root, name, codes, tones, stop):
    """Deck of one run from zero to stop with tones of (EMF, offset above fLO)."""
    if not 1 <= len(tones) <= 2:
        raise MeasureError("a tone run takes one or two tones")
    tones = list(tones) + [(0.0, tones[0][1])] * (2 - len(tones))
    settings = [".param tone = 0"]
    for index, (emf, offset) in enumerate(tones, start=1):
        settings += [f".param emf{index} = {emf:.12g}", f".param offset{index} = {offset:.12g}"]
    settings += [f".param code{phase} = {code}" for phase, code in enumerate(codes)]
    includes = [root / "spice" / "piestack.spice", root / "spice" / "piestack_wires.spice",
                root / "benches" / "include" / "calibrated.spice",
                root / "benches" / "include" / "agreement_tone.spice"]
    saved = " ".join(SAVED)
    return "\n".join(settings + [f".include {path}" for path in includes] + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {PRINT_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        f"wrdata {name}.dat {saved}",
        "rusage",
        "quit",
        ".endc"])


def tone_run(corner, name, codes, tones, stop):
    body = tone_body(corner.root, name, codes, tones, stop)
    _, seconds = blocks.run_deck(corner, name, body)
    return read_table(corner.folder / f"{name}.dat"), seconds


def tone_figures(table, flo, vdd):
    """Gain, bandwidth, clearance and widths of a run whose tone starts at zero."""
    start, stop = SETTLE, SETTLE + WINDOW
    period = 1 / flo
    times = column(table, "time")
    paths = [column(table, f"v(bb{path})") for path in range(PHASES)]
    waves = [column(table, f"v(xdut.lo{phase})") for phase in range(PHASES)]

    # The model's gain is the I/Q envelope averaged over the whole 1 MHz
    # cycle, which a 15 ns window reads only as the signal sideband
    gain, image = measure.sideband_gain_db(times, paths, EMF, OFFSET, start, stop, STEP)
    tau = measure.rise_time_constant(times, measure.envelope(*paths), 0.0, stop, STEP, SKIP)
    threshold = float(np.median(column(table, "v(vth)")))
    overlaps = measure.neighbour_overlaps(times, waves, threshold, period, start, stop)
    widths = [measure.width_percent(times, wave, vdd / 2, period, start, stop) for wave in waves]
    return {"gain_db": gain, "image_db": image, "bw_mhz": measure.bandwidth_hz(tau) / 1e6,
            "vth_v": threshold, "clearance_pts": float(-overlaps.max()), "widths_pct": widths}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def show_codes(prefix, codes):
    for phase, code in enumerate(codes):
        model.show(f"{prefix}{phase}", code)


def agreement(corner, parameters, report, codes):
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    model_db = model_gain_db(parameters, corner, codes)
    model.show("model_gain_db", model_db)

    # transistors on the same codes
    stop = SETTLE + WINDOW + MARGIN
    table, report["tone"] = tone_run(corner, "tone", codes, [(EMF, OFFSET)], stop)
    figures = tone_figures(table, corner.flo, corner.vdd)
    model.show("transistor_gain_db", figures["gain_db"])
    model.show("gain_error_db", gain_error_db(model_db, figures["gain_db"]))
    model.show("transistor_image_db", figures["image_db"])
    model.show("transistor_bw_mhz", figures["bw_mhz"])
    model.show("clearance_pts", figures["clearance_pts"])
    for phase, width in enumerate(figures["widths_pct"]):
        model.show(f"transistor_width{phase}_pct", width)
    for phase, width in enumerate(model.widths_at(table_ps, codes, corner.flo)):
        model.show(f"model_width{phase}_pct", width)

    # widest codes of the draws
    if corner.name in WIDEST_AT:
        show_codes("lowest_code", model.lowest_codes(parameters, corner))
        widest = model.widest_codes(parameters, corner)
        show_codes("widest_code", widest)
        model.show("widest_model_gain_db", model_gain_db(parameters, corner, widest))
        table, report["widest"] = tone_run(corner, "widest", widest, [(EMF, OFFSET)], stop)
        figures = tone_figures(table, corner.flo, corner.vdd)
        model.show("widest_gain_db", figures["gain_db"])
        model.show("widest_image_db", figures["image_db"])
        model.show("widest_bw_mhz", figures["bw_mhz"])
        model.show("widest_vth_v", figures["vth_v"])
        model.show("widest_clearance_pts", figures["clearance_pts"])
        for phase, width in enumerate(figures["widths_pct"]):
            model.show(f"widest_width{phase}_pct", width)


def two_tone(corner, parameters, report, codes):
    emf = linearity.dbm_to_emf(model.TWO_TONE_DBM)
    model.show("two_tone_dbm", model.TWO_TONE_DBM)
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    kernel = model.build_kernel(parameters, corner.vdd, corner.flo,
                                model.widths_at(table_ps, codes, corner.flo))
    model.show("model_iip3_dbm", linearity.model_iip3_dbm(kernel, parameters, model.LEVELS,
                                                          model.TWO_TONE_DBM))

    stop = SETTLE + RECORD + MARGIN
    table, report["two_tone"] = tone_run(corner, "two_tone", codes,
                                         [(emf, offset) for offset in OFFSETS], stop)
    times = column(table, "time")
    paths = [column(table, f"v(bb{path})") for path in range(PHASES)]
    figures = linearity.record_intercepts(times, paths, emf, *OFFSETS, SETTLE,
                                          SETTLE + RECORD, RECORD_STEP)
    model.show("transistor_iip3_dbm", figures.pop("iip3_dbm"))
    for name, value in figures.items():
        model.show(name, value)


def run(record):
    corner = blocks.corner_from_environment()
    started = time.process_time()

    # nominal fits, or every fit where the draws are needed
    report = {}
    if corner.name in WIDEST_AT and not record:
        parameters, report = blocks.fit_all(corner)
    else:
        parameters = {}
        parameters.update(blocks.fit_switch(corner, report))
        parameters.update(blocks.fit_capacitors(corner, report))
        parameters.update(blocks.fit_phasegen(corner, report))

    # codes of the model's search
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    codes = model.phase_codes(calibration.percent(table_ps, calibration.CAL_FLO_HZ), [0.0] * 4)
    show_codes("code", codes)

    if record:
        two_tone(corner, parameters, report, codes)
    else:
        agreement(corner, parameters, report, codes)

    for name, seconds in report.items():
        model.show(f"cpu_{name}_s", seconds)
    own = time.process_time() - started
    model.show("cpu_agreement_s", own + sum(report.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model gain against transistor tone runs")
    parser.add_argument("--two-tone", action="store_true",
                        help="run the transistor two-tone record in place of the agreement")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.two_tone)
    except (MeasureError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

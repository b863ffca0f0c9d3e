# ============================================================================
# model.py    Model command bench: block runs, fits and figures
# ============================================================================

import sys
import time

import numpy as np

from . import blocks, calibration, duty, linearity, noise
from .kernel import Kernel, Switch
from . import search
from .wavefile import MeasureError

DRAWS = 1000
DRAW_SEED = 1
DRAWN_FLO_HZ = (0.5e9, 1.5e9)
REJECTION_OFFSETS = (1e6, 10e6, 40e6)
LEVELS = np.linspace(-0.3, 0.3, 25)
TWO_TONE_DBM = -20.0


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def show(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def phase_codes(widths_pct, offsets_pts):
    """Code that the search leaves on each phase, each phase with its own detector offset."""
    try:
        table = search.width_table(widths_pct)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    offsets = np.asarray(offsets_pts, float)
    if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
        raise MeasureError("the search needs one finite offset for each phase")
    codes = [int(search.phase_code(table[phase], offsets[phase])) for phase in range(4)]
    if not all(0 <= code < calibration.CODES for code in codes):
        raise MeasureError(f"the search gave codes {codes}")
    return codes


# ---------------------------------------------------------------------------
# Kernel from the fitted parameters
# ---------------------------------------------------------------------------

def build_kernel(parameters, vdd, flo, widths_pct, fall_offsets_pts=None):
    switch = Switch(r_on=parameters["r_on_ohm"], vdd=vdd,
                    gate=parameters["gate"], conductance=parameters["conductance"],
                    source=parameters["level"], source_conductance=parameters["level_conductance"])
    rise, fall = parameters["lo_rise_ps"] * 1e-12, parameters["lo_fall_ps"] * 1e-12
    ends = np.asarray(parameters["ends_pct"], float)
    if fall_offsets_pts is not None:
        ends = ends + np.asarray(fall_offsets_pts, float)

    # falling edges were placed at the calibration frequency, and hold in time
    ends = [25.0 + (end - 25.0) * flo / calibration.CAL_FLO_HZ for end in ends]
    pulses = duty.phases(flo, widths_pct, rise, fall, ends_pct=ends)
    return Kernel(flo=flo, c_r=parameters["c_r_pf"] * 1e-12, c_b=parameters["c_b_pf"] * 1e-12,
                  switch=switch, phases=pulses, c_rf=parameters["c_rf_ff"] * 1e-15,
                  c_bottom=parameters["c_bottom_ff"] * 1e-15)


def widths_at(table_ps, codes, flo, shift_ps=None):
    """Widths in percent at fLO of the codes found at the calibration frequency.

    shift_ps is the width of each code at fLO less its width at the
    calibration frequency, from the phase generator run at fLO. Mismatch is
    carried as a fixed time.
    """
    table = np.asarray(table_ps, float)
    shift = np.zeros_like(table) if shift_ps is None else np.asarray(shift_ps, float)
    if table.shape != (4, calibration.CODES) or shift.shape != table.shape:
        raise MeasureError("widths and shifts must be four phases by sixteen codes")
    return [float(calibration.percent(table[phase][code] + shift[phase][code], flo))
            for phase, code in enumerate(codes)]


# ---------------------------------------------------------------------------
# Mismatch draws
# ---------------------------------------------------------------------------

def draws(parameters, vdd):
    """(width table in ps, codes, fall offsets in points, detector offsets in mV) of every draw."""
    for table, falls, offsets_mv in calibration.draw_mismatch(
            parameters["untrimmed_ps"], parameters["weights_ps"], parameters, DRAWS, DRAW_SEED):
        widths = calibration.percent(table, calibration.CAL_FLO_HZ)
        codes = phase_codes(widths, calibration.search_offset_pts(offsets_mv, vdd))
        yield table, codes, falls, offsets_mv


def lowest_codes(parameters, corner):
    """Lowest code that any draw leaves on each phase."""
    lowest = [calibration.CODES - 1] * 4
    for _, codes, _, _ in draws(parameters, corner.vdd):
        lowest = [min(low, code) for low, code in zip(lowest, codes)]
    return lowest


def code_at_least(widths_of_phase, width):
    """Narrowest code whose width is still at least width, or code 0 if none is."""
    widths = np.asarray(widths_of_phase, float)
    if widths.shape != (calibration.CODES,) or not np.all(np.isfinite(widths)) \
            or not np.isfinite(width):
        raise MeasureError("a code needs sixteen finite widths and a finite target")
    wide_enough = np.nonzero(widths >= width)[0]
    return int(wide_enough.max()) if len(wide_enough) else 0


def widest_codes(parameters, corner):
    """Codes that give the nominal circuit the widest pulse of each phase over the draws.

    A draw reaches a low code only when its own untrimmed width is narrow,
    so its code on the nominal circuit would be wider than any drawn part.
    The widest width that a draw leaves is therefore carried to the nominal
    table, at or above that width.
    """
    shift = parameters.get("shift_ps")
    widest = [0.0] * 4
    for table, codes, _, _ in draws(parameters, corner.vdd):
        widths = widths_at(table, codes, corner.flo, shift)
        widest = [max(high, width) for high, width in zip(widest, widths)]
    nominal = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    every = [widths_at(nominal, [code] * 4, corner.flo, shift) for code in range(calibration.CODES)]
    return [code_at_least([row[phase] for row in every], widest[phase]) for phase in range(4)]


def worst_width_error(widths_pct, target=25.0):
    """Largest distance of any width from the target, in points."""
    widths = np.asarray(widths_pct, float)
    if widths.size == 0 or not np.all(np.isfinite(widths)):
        raise MeasureError("no finite widths to judge")
    return float(np.max(np.abs(widths - target)))


def mismatch_figures(parameters, corner):
    """Gain, width error and drawn spreads over the draws."""
    gains, widths, falls, offsets = [], [], [], []
    for table, codes, fall_offsets, offsets_mv in draws(parameters, corner.vdd):
        found = widths_at(table, codes, corner.flo, parameters["shift_ps"])
        kernel = build_kernel(parameters, corner.vdd, corner.flo, found, fall_offsets)
        gains.append(kernel.gain_db())
        widths.append(found)
        falls.append(fall_offsets)
        offsets.append(offsets_mv)
    offsets = np.array(offsets)
    spacing = blocks.spacing_errors(np.asarray(parameters["ends_pct"]) + np.array(falls))
    figures = {"gain_mismatch_db": calibration.worst(gains)[0],
               "gain_mismatch_mean_db": float(np.mean(gains)),
               "width_error_pts": worst_width_error(widths),
               "width_low_pct": float(np.min(widths)),
               "width_high_pct": float(np.max(widths)),
               "drawn_fall_spacing_rms_pts": float(np.sqrt(np.mean(spacing ** 2)))}
    for phase in range(4):
        figures[f"drawn_offset{phase}_mean_mv"] = float(np.mean(offsets[:, phase]))
        figures[f"drawn_offset{phase}_sigma_mv"] = float(np.std(offsets[:, phase], ddof=1))
    return figures


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run():
    corner = blocks.corner_from_environment()
    started = time.process_time()

    # mismatch work only where a row or the retune check reads it
    drawn = any(abs(corner.flo - flo) < 1.0 for flo in DRAWN_FLO_HZ)
    parameters, cpu = blocks.fit_all(corner, mismatch=drawn)
    for name in ("r_on_ohm", "switch_gamma", "c_gate_ff", "lo_noise_nv", "switch_vth_v", "c_r_pf",
                 "c_b_pf", "c_rf_ff", "c_bottom_ff", "lo_rise_ps", "lo_fall_ps", "untrimmed_pct",
                 "step_mean_pts", "lsb_step_pts", "comparator_noise_uv", "averager_tau_ns"):
        show(name, parameters[name])
    if drawn:
        for name in ("untrimmed_sigma_ps", "weight_sigma", "fall_sigma_pts",
                     "fall_spacing_sigma_pts", "offset_sigma_mv", "offset_mean_mv",
                     "slicer_sigma_mv", "reference_mean_mv", "reference_sigma_mv"):
            show(name, parameters[name])
        show("seed_untrimmed_low_pct", float(np.min(parameters["seed_untrimmed_pct"])))
        show("seed_untrimmed_high_pct", float(np.max(parameters["seed_untrimmed_pct"])))
        means, sigma = blocks.detector_offsets(parameters)
        for phase, mean in enumerate(means):
            show(f"detector_offset{phase}_mean_mv", mean)
        show("detector_offset_sigma_mv", sigma)

    # search at the calibration frequency, gain at the run's
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    codes = phase_codes(calibration.percent(table_ps, calibration.CAL_FLO_HZ), [0.0] * 4)
    for phase, code in enumerate(codes):
        show(f"code{phase}", code)
    widths = widths_at(table_ps, codes, corner.flo, parameters["shift_ps"])
    for phase, width in enumerate(widths):
        show(f"width{phase}_pct", width)

    kernel = build_kernel(parameters, corner.vdd, corner.flo, widths)
    gain = kernel.gain_db()
    show("gain_db", gain)
    show("gain_iq_db", gain + 20 * np.log10(2))
    show("bw_mhz", kernel.bandwidth_tau_hz() / 1e6)
    show("bw_3db_mhz", kernel.bandwidth_3db_hz() / 1e6)
    for offset in REJECTION_OFFSETS:
        show(f"h2_rejection_{offset / 1e6:.0f}mhz_db", kernel.rejection_db(offset))

    # duty and skew
    rise, fall = kernel.phases[0].rise, kernel.phases[0].fall
    show("gain_per_width_db_pt", duty.slope(duty.sweep_width(kernel, (24.0, 25.0), rise, fall)))
    show("gain_per_skew_db_pt", duty.slope(duty.sweep_skew(kernel, (0.0, 1.0), rise, fall)))

    # search time and mismatch
    constants = calibration.logic_constants(corner.root / "rtl" / "piestack_cal.sv")
    cycles = calibration.search_cycles(constants["FIRST_SETTLE_CYCLES"],
                                       constants["SELECT_WAIT_CYCLES"])
    show("cal_cycles", cycles)
    show("cal_time_us", calibration.calibration_time(cycles) * 1e6)
    weights_pts = calibration.percent(parameters["weights_ps"], calibration.CAL_FLO_HZ)
    show("averager_error_pts", calibration.settling_error_pts(
        weights_pts, parameters["averager_tau_ns"] * 1e-9,
        constants["FIRST_SETTLE_CYCLES"], constants["SELECT_WAIT_CYCLES"]))

    if drawn:
        figures = mismatch_figures(parameters, corner)
        for name, value in figures.items():
            show(name, value)
    else:
        print(f"mismatch draws left out at {corner.flo / 1e9:g} GHz, where no row reads them: "
              "no seeded phase generator, comparator or detector path runs, and no "
              "gain_mismatch_db or width_error_pts")

    # noise
    show("ktc_noise_uv", noise.ktc_noise_v(kernel.c_b, corner.kelvin) * 1e6)
    print("nf_db is an estimate from the on-state .noise of the switches and LO drivers with "
          "harmonic folding, because ngspice has no periodic noise analysis")
    show("nf_db", noise.noise_figure_db(kernel, parameters["switch_gamma"], corner.kelvin,
                                        gate_c=parameters["c_gate_ff"] * 1e-15,
                                        lo_noise=parameters["lo_noise_nv"] * 1e-9))

    # linearity
    show("iip3_dbm", linearity.model_iip3_dbm(kernel, parameters, LEVELS, TWO_TONE_DBM))

    for name, seconds in cpu.items():
        show(f"cpu_{name}_s", seconds)
    show("cpu_model_s", time.process_time() - started)


def main():
    try:
        run()
    except (MeasureError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# model.py    Model command bench: block runs, fits and figures
# ============================================================================

import sys
import time

import numpy as np

from . import blocks, calibration, duty, linearity, noise
from .kernel import Kernel, Switch
from .search import expected_codes
from .wavefile import MeasureError

DRAWS = 1000
DRAW_SEED = 1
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


def searched_codes(expected_codes, widths_pct, offset_pts):
    codes = [int(code) for code in expected_codes([list(row) for row in widths_pct], offset_pts)]
    if len(codes) != 4 or not all(0 <= code < calibration.CODES for code in codes):
        raise MeasureError(f"the search gave codes {codes}")
    return codes


# ---------------------------------------------------------------------------
# Kernel from the fitted parameters
# ---------------------------------------------------------------------------

def build_kernel(parameters, vdd, flo, widths_pct):
    switch = Switch(r_on=parameters["r_on_ohm"], vdd=vdd,
                    gate=parameters["gate"], conductance=parameters["conductance"],
                    source=parameters["level"], source_conductance=parameters["level_conductance"])
    rise, fall = parameters["lo_rise_ps"] * 1e-12, parameters["lo_fall_ps"] * 1e-12
    # falling edges were placed at the calibration frequency, and hold in time
    ends = [25.0 + (end - 25.0) * flo / calibration.CAL_FLO_HZ for end in parameters["ends_pct"]]
    pulses = duty.phases(flo, widths_pct, rise, fall, ends_pct=ends)
    return Kernel(flo=flo, c_r=parameters["c_r_pf"] * 1e-12, c_b=parameters["c_b_pf"] * 1e-12,
                  switch=switch, phases=pulses, c_rf=parameters["c_rf_ff"] * 1e-15,
                  c_bottom=parameters["c_bottom_ff"] * 1e-15)


def widths_at(table_ps, codes, flo):
    """Widths at fLO of the pulses found at the calibration frequency.

    A pulse is a quarter of the period from the divider plus a widening and
    less a trim that are fixed in time, so only the quarter scales with fLO.
    """
    quarter = 25.0 / calibration.CAL_FLO_HZ / 100 * 1e12
    return [25.0 + float(calibration.percent(table_ps[phase][code] - quarter, flo))
            for phase, code in enumerate(codes)]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run():
    corner = blocks.corner_from_environment()
    started = time.process_time()

    parameters, cpu = blocks.fit_all(corner)
    for name in ("r_on_ohm", "switch_gamma", "c_gate_ff", "lo_noise_nv", "switch_vth_v", "c_r_pf", "c_b_pf", "c_rf_ff",
                 "c_bottom_ff", "lo_rise_ps", "lo_fall_ps", "untrimmed_pct", "step_mean_pts",
                 "lsb_step_pts", "untrimmed_sigma_ps", "weight_sigma", "offset_sigma_mv",
                 "offset_mean_mv", "comparator_noise_uv", "averager_tau_ns"):
        show(name, parameters[name])

    # search at the calibration frequency, gain at the run's
    table_ps = calibration.code_widths_ps(parameters["untrimmed_ps"], parameters["weights_ps"])
    codes = searched_codes(expected_codes, calibration.percent(table_ps, calibration.CAL_FLO_HZ), 0.0)
    for phase, code in enumerate(codes):
        show(f"code{phase}", code)
    widths = widths_at(table_ps, codes, corner.flo)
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
    offset_sigma = calibration.offset_points(parameters["offset_sigma_mv"] * 1e-3, corner.vdd)
    show("offset_sigma_pts", offset_sigma)

    gains = []
    draws = calibration.draw_tables(parameters["untrimmed_ps"], parameters["weights_ps"],
                                    parameters["untrimmed_sigma_ps"], parameters["weight_sigma"],
                                    offset_sigma, DRAWS, DRAW_SEED)
    for table, offset in draws:
        found = searched_codes(expected_codes, calibration.percent(table, calibration.CAL_FLO_HZ),
                               offset)
        model = build_kernel(parameters, corner.vdd, corner.flo, widths_at(table, found, corner.flo))
        gains.append(model.gain_db())
    lowest, _ = calibration.worst(gains)
    show("gain_mismatch_db", lowest)
    show("gain_mismatch_mean_db", float(np.mean(gains)))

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

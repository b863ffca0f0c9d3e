# ============================================================================
# test_model.py    Known answers of the kernel, search timing and fits
# ============================================================================

import numpy as np
import pytest

from piestack import blocks, calibration, duty, kernel, linearity, model, noise
from piestack.wavefile import MeasureError

# Reference article values: C_R = 2 pF, C_B = 20 pF, fLO = 2 GHz (Section III, Fig. 8)
C_R = 2e-12
C_B = 20e-12
FLO = 2e9


def ideal(c_r=C_R, c_b=C_B, flo=FLO, widths=None, skews=None):
    pulses = kernel.ideal_phases(flo)
    if widths is not None or skews is not None:
        pulses = duty.phases(flo, widths or [25.0] * 4, 1e-15, 1e-15, skews_pct=skews)
    return kernel.Kernel(flo=flo, c_r=c_r, c_b=c_b, switch=kernel.Switch(r_on=1.0, vdd=1.2),
                         phases=pulses, c_rf=1e-16, c_bottom=1e-16)


# ---------------------------------------------------------------------------
# Kernel against the design equations
# ---------------------------------------------------------------------------

def test_ideal_gain_is_four_root_two_over_pi():
    assert 20 * np.log10(kernel.ideal_gain()) == pytest.approx(5.1, abs=0.01)
    assert ideal().gain_db() == pytest.approx(20 * np.log10(kernel.ideal_gain()), abs=0.1)


def test_bandwidth_follows_equation_20_above_four_times_c_r():
    expected = kernel.equation_bandwidth_hz(50.0, C_B)
    model_kernel = ideal()
    assert model_kernel.bandwidth_tau_hz() == pytest.approx(expected, rel=0.10)
    assert model_kernel.bandwidth_3db_hz() == pytest.approx(expected, rel=0.10)


def test_bandwidth_halves_when_c_b_doubles():
    ratio = ideal(c_b=2 * C_B).bandwidth_tau_hz() / ideal().bandwidth_tau_hz()
    assert ratio == pytest.approx(0.5, rel=0.05)


def test_even_mode_grows_with_offset_toward_equation_22():
    model_kernel = ideal()
    near, far = model_kernel.rejection_db(1e6), model_kernel.rejection_db(100e6)
    assert near > far
    assert far == pytest.approx(-20 * np.log10(kernel.equation_rejection(C_R, C_B)), abs=2.0)


def test_quadrature_sign():
    paths = [1.0, -1j, -1.0, 1j]
    assert kernel.envelope_mean(*kernel.quadrature(paths)) == pytest.approx(1.0, rel=1e-3)
    swapped = [1.0, -1j, 1.0, -1j]
    assert kernel.envelope_mean(*kernel.quadrature(swapped)) == pytest.approx(0.0, abs=1e-9)


def test_narrow_phases_follow_the_window_sinc_and_overlap_loses():
    # Without gaps or overlap the fundamental of a window of width D goes as
    # sin(pi D) / (pi D), so a narrower window gains in the ideal kernel.
    def window(duty_cycle):
        return 20 * np.log10(np.sinc(duty_cycle))

    nominal = ideal().gain_db()
    narrow = ideal(widths=[23.0] * 4).gain_db()
    assert narrow - nominal == pytest.approx(window(0.23) - window(0.25), abs=0.03)
    assert ideal(widths=[27.0] * 4).gain_db() < nominal - 0.5


def test_kernel_rejects_missing_parasitics():
    with pytest.raises(MeasureError):
        kernel.Kernel(flo=FLO, c_r=C_R, c_b=C_B, switch=kernel.Switch(r_on=1.0, vdd=1.2),
                      phases=kernel.ideal_phases(FLO)).gain_db()


def test_phase_width_out_of_range_fails():
    with pytest.raises(MeasureError):
        duty.phases(FLO, [25.0, 25.0, 60.0, 25.0], 1e-12, 1e-12)
    with pytest.raises(MeasureError):
        duty.phases(FLO, [25.0, 25.0, 25.0], 1e-12, 1e-12)


# ---------------------------------------------------------------------------
# Search timing and widths
# ---------------------------------------------------------------------------

def test_search_takes_forty_four_cycles_with_the_logic_constants():
    constants = calibration.logic_constants("rtl/piestack_cal.sv")
    cycles = calibration.search_cycles(constants["FIRST_SETTLE_CYCLES"],
                                       constants["SELECT_WAIT_CYCLES"])
    assert calibration.search_cycles(2, 1) == 44
    assert calibration.calibration_time(44) == pytest.approx(90e-9)
    assert cycles == 44


def test_logic_without_constants_fails(tmp_path):
    source = tmp_path / "cal.sv"
    source.write_text("module piestack_cal; localparam int FIRST_SETTLE_CYCLES = 8; endmodule\n")
    with pytest.raises(MeasureError):
        calibration.logic_constants(source)
    with pytest.raises(MeasureError):
        calibration.logic_constants(tmp_path / "missing.sv")


def test_code_widths_subtract_bit_weights():
    weights = np.array([[1.0] * 4, [2.0] * 4, [4.0] * 4, [8.0] * 4])
    table = calibration.code_widths_ps([200.0] * 4, weights)
    assert table[0][0] == 200.0
    assert table[2][5] == 195.0
    assert table[3][15] == 185.0
    with pytest.raises(MeasureError):
        calibration.code_widths_ps([200.0] * 4, weights[:3])


def test_worst_picks_the_lowest_in_both_orders():
    assert calibration.worst([3.4, 2.9]) == (2.9, 1)
    assert calibration.worst([2.9, 3.4]) == (2.9, 0)
    with pytest.raises(MeasureError):
        calibration.worst([])
    with pytest.raises(MeasureError):
        calibration.worst([3.0, float("nan")])


# ---------------------------------------------------------------------------
# Noise and linearity
# ---------------------------------------------------------------------------

def test_ktc_noise_of_one_picofarad():
    assert noise.ktc_noise_v(1e-12, 300.0) == pytest.approx(64.36e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.ktc_noise_v(0.0, 300.0)


def test_switch_noise_raises_the_noise_figure():
    model_kernel = ideal()
    model_kernel.switch = kernel.Switch(r_on=10.0, vdd=1.2)
    quiet = noise.noise_figure_db(model_kernel, 1e-6, 300.0, harmonics=3)
    loud = noise.noise_figure_db(model_kernel, 2.0, 300.0, harmonics=3)
    assert 0.0 < quiet < loud


def test_driver_noise_raises_the_noise_figure():
    model_kernel = ideal()
    model_kernel.switch = kernel.Switch(r_on=10.0, vdd=1.2)
    quiet = noise.noise_figure_db(model_kernel, 1.0, 300.0, harmonics=3)
    loud = noise.noise_figure_db(model_kernel, 1.0, 300.0, harmonics=3, gate_c=30e-15,
                                 lo_noise=100e-9)
    assert loud > quiet + 0.01


def test_iip3_of_a_known_cubic():
    gain, curvature = 1.7, 2.0
    levels = np.linspace(-0.3, 0.3, 601)
    gains = gain * (1 + curvature * levels ** 2)
    emf = 2e-3
    expected = 10 * np.log10((4 / (3 * gain ** 2 * curvature)) / (8 * 50.0) / 1e-3)
    assert linearity.iip3_dbm(levels, gains, emf) == pytest.approx(expected, abs=0.5)
    assert linearity.iip3_dbm(levels, gain * (1 + 2 * curvature * levels ** 2), emf) \
        == pytest.approx(expected - 3.0, abs=0.5)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_sweep_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.sweep_table(tmp_path / "none.dat", "gds")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" v-sweep gds\n 0 1e-3\n 0.1 x\n")
    with pytest.raises(MeasureError):
        blocks.sweep_table(garbled, "gds")
    wrong = tmp_path / "wrong.dat"
    wrong.write_text(" v-sweep ids\n 0 1e-3\n 0.1 2e-3\n")
    with pytest.raises(MeasureError):
        blocks.sweep_table(wrong, "gds")


def offset_table(path, trip, gain=400.0):
    """Decisions that grow with the input at the start of each evaluation, clipped at VDD."""
    stop = (blocks.DECISIONS + 1) * blocks.CAL_PERIOD
    time = np.linspace(0, stop, 20 * (blocks.DECISIONS + 1) + 1)
    ramp = np.interp(time, [0, stop], [-blocks.OFFSET_SPAN, blocks.OFFSET_SPAN])
    index = np.floor(time / blocks.CAL_PERIOD - 0.5).astype(int)
    start = np.interp(blocks.CAL_PERIOD * (index + 0.5), [0, stop],
                      [-blocks.OFFSET_SPAN, blocks.OFFSET_SPAN])
    difference = np.clip(gain * (start - trip), -1.2, 1.2)
    rows = ["time v(up) v(down) v(d)"] + [f"{a:.9e} {0.6 + b / 2:.9e} {0.6 - b / 2:.9e} {c:.9e}"
                                          for a, b, c in zip(time, difference, ramp)]
    path.write_text("\n".join(rows) + "\n")


def test_trip_voltage_known_in_both_signs(tmp_path):
    path = tmp_path / "offset.dat"
    for trip in (2.3e-3, -4.1e-3):
        offset_table(path, trip)
        assert blocks.trip_voltage(path, 1.2) == pytest.approx(trip, abs=2e-5)


def test_trip_voltage_fails_outside_the_ramp_or_twice(tmp_path):
    path = tmp_path / "offset.dat"
    offset_table(path, 2 * blocks.OFFSET_SPAN)
    with pytest.raises(MeasureError):
        blocks.trip_voltage(path, 1.2)
    offset_table(path, 0.0)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2 + 60
    lines[middle:middle + 20] = [line.replace(line.split()[1], "0.0", 1) for line in
                                 lines[middle:middle + 20]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        blocks.trip_voltage(path, 1.2)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasureError):
        blocks.subcircuit(".subckt other a b\nr1 a b 1\n.ends\n", "piestack_core")
    with pytest.raises(MeasureError):
        blocks.device_line("xm1 n0 lo0 vss vss sg13_lv_pmos w=1u\n", "sg13_lv_nmos",
                           ("n0", "lo0", "vss"))


def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_command_fails_on_a_garbled_number(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2V"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_FLO", "1.5e9"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path)), ("SIGNOFF_NETLIST", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert model.main() == 1


# ---------------------------------------------------------------------------
# Phase generator runs and their spreads
# ---------------------------------------------------------------------------

def test_code_schedule_settles_once_and_guards_each_code():
    period = 1 / 1.5e9
    schedule, stop = blocks.code_schedule(1.5e9, (0, 8))
    (first, applied0, start0, stop0), (second, applied1, start1, stop1) = schedule
    assert (first, second) == (0, 8)
    assert applied0 == 0.0 and start0 == pytest.approx(2.5e-9)
    assert applied1 == pytest.approx(stop0)
    assert start1 - applied1 == pytest.approx(2 * period)
    assert stop == pytest.approx(stop1)
    slow, _ = blocks.code_schedule(0.5e9, (0,))
    assert slow[0][2] == pytest.approx(6e-9)
    with pytest.raises(MeasureError):
        blocks.code_schedule(1.5e9, ())


def test_trim_source_steps_each_bit_of_the_code():
    schedule, _ = blocks.code_schedule(1.5e9, (0, 8, 5))
    high = blocks.trim_source(1.2, schedule, 3)
    low = blocks.trim_source(1.2, schedule, 0)
    levels = [float(value) for value in high.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0]
    levels = [float(value) for value in low.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [0.0, 0.0, 0.0, 0.0, 1.2]


def pulse_train(widths_pct, period=1e-9, start=0.2e-9, step=1e-12):
    """Square pulses of the given widths, one a period, with 1 ps edges."""
    time = np.arange(0, start + (len(widths_pct) + 1) * period, step)
    wave = np.zeros_like(time)
    for index, width in enumerate(widths_pct):
        rise = start + index * period
        wave[(time >= rise) & (time < rise + width / 100 * period)] = 1.0
    return time, wave


def test_settled_width_known_and_unsettled_fails():
    time, wave = pulse_train([25.0, 25.0, 25.0])
    assert blocks.settled_width(time, wave, 0.5, 1e-9, 0.1e-9, 3.3e-9) == pytest.approx(25.0, abs=0.2)
    time, wave = pulse_train([26.0, 25.0, 25.0])
    with pytest.raises(MeasureError):
        blocks.settled_width(time, wave, 0.5, 1e-9, 0.1e-9, 3.3e-9)
    with pytest.raises(MeasureError):
        blocks.settled_width(time, wave, 0.5, 1e-9, 2.1e-9, 3.3e-9)


def test_fall_positions_and_spacing_errors_known():
    period = 1e-9
    time = np.linspace(0, 3e-9, 30001)
    ends = [25.0, 26.0, 24.5, 25.0]
    waves = []
    for phase, end in enumerate(ends):
        fall = (phase * 25.0 + end) / 100 * period
        slot = (time % period)
        waves.append(((slot > fall - 0.25 * period) & (slot < fall)).astype(float))
    found = blocks.falling_positions(time, waves, 0.5, period, 1e-9)
    assert found == pytest.approx(ends, abs=0.02)
    assert blocks.spacing_errors(found) == pytest.approx([1.0, -1.5, 0.5, 0.0], abs=0.03)
    with pytest.raises(MeasureError):
        blocks.spacing_errors([25.0, 25.0, float("nan"), 25.0])
    with pytest.raises(MeasureError):
        blocks.spacing_errors([25.0, 25.0, 25.0])


def test_fall_offsets_sum_to_zero_and_give_their_sigma():
    offsets = blocks.fall_offsets([[26.5, 24.5, 24.5, 24.5], [23.5, 25.5, 25.5, 25.5]], [25.0] * 4)
    assert offsets.sum(axis=1) == pytest.approx([0.0, 0.0])
    assert offsets[0] == pytest.approx([1.5, -0.5, -0.5, -0.5])
    assert blocks.fall_sigma(offsets) == pytest.approx(1.0)
    assert blocks.fall_sigma(2 * offsets) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        blocks.fall_sigma([[1.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]])
    with pytest.raises(MeasureError):
        blocks.fall_sigma([[1.5, -0.5, -0.5, -0.5]])


def test_fall_sigma_matches_the_drawn_spacing():
    generator = np.random.default_rng(3)
    draws = generator.normal(0, 0.8, (4000, 4))
    offsets = draws - draws.mean(axis=1, keepdims=True)
    assert blocks.fall_sigma(offsets) == pytest.approx(0.8, rel=0.03)
    spacing = blocks.spacing_errors(offsets)
    assert np.sqrt(np.mean(spacing ** 2)) == pytest.approx(0.8 * np.sqrt(2), rel=0.03)


def test_pooled_sigma_about_each_column():
    assert blocks.pooled_sigma([[1.0, 10.0], [3.0, 14.0]]) == pytest.approx(np.sqrt(5.0))
    assert blocks.pooled_sigma([[10.0, 1.0], [14.0, 3.0]]) == pytest.approx(np.sqrt(5.0))
    with pytest.raises(MeasureError):
        blocks.pooled_sigma([[1.0, 2.0]])
    with pytest.raises(MeasureError):
        blocks.pooled_sigma([[1.0, 2.0], [float("nan"), 3.0]])


def test_mismatch_header_takes_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib lv.lib mos_tt\n.lib hv.lib mos_tt\n.lib r.lib res_typ\n"
                      ".lib c.lib cap_typ\n.lib h.lib hbt_typ\n.option seed=1 method=gear\n")
    corner = blocks.Corner("tt", 1.2, 27, 1.5e9, tmp_path, header, header, tmp_path)
    text = blocks.mismatch_header(corner, 4).read_text()
    assert text.count("mos_tt_mismatch") == 2 and "res_typ_mismatch" in text
    assert "cap_typ_mismatch" in text and "hbt_typ\n" in text
    assert "seed=4 " in text and "seed=1" not in text
    header.write_text(".lib lv.lib mos_tt\n.lib r.lib res_typ\n.lib c.lib cap_typ\n"
                      ".option seed=1\n")
    with pytest.raises(MeasureError):
        blocks.mismatch_header(corner, 4)
    header.write_text(".lib lv.lib mos_tt\n.lib hv.lib mos_tt\n.lib r.lib res_typ\n"
                      ".lib c.lib cap_typ\n")
    with pytest.raises(MeasureError):
        blocks.mismatch_header(corner, 4)


# ---------------------------------------------------------------------------
# Detector paths and the sign of the offset
# ---------------------------------------------------------------------------

def path_table(path, slicer_means, references, vdd=1.2, flo=1.5e9, stop=None):
    """Slicer outputs with 30 ps edges whose means are VDD/4 plus the given errors, and flat references."""
    period = 1 / flo
    stop = stop or blocks.PATH_SETTLE + blocks.PATH_PERIODS * period
    time = np.linspace(0, stop, 20001)
    names, columns = ["time"], [time]
    for copy, (row, reference) in enumerate(zip(slicer_means, references)):
        for phase, error in enumerate(row):
            duty_cycle = 0.25 + error / vdd
            names.append(f"v(xd{copy}.pulse{phase})")
            distance = np.abs(time % period - period / 2)
            columns.append(vdd * np.clip((duty_cycle * period / 2 + 15e-12 - distance) / 30e-12,
                                         0.0, 1.0))
        names.append(f"v(xd{copy}.ref)")
        columns.append(np.full_like(time, vdd / 4 + reference))
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def test_path_errors_known_per_copy_and_phase(tmp_path):
    path = tmp_path / "paths.dat"
    slicers = [[2e-3, -1e-3, 0.0, 4e-3], [-3e-3, 1e-3, 1e-3, 0.0]]
    path_table(path, slicers, [0.5e-3, -0.2e-3])
    found, references = blocks.path_errors(path, 1.2, 1.5e9, 2)
    assert found == pytest.approx(np.array(slicers), abs=0.05e-3)
    assert references == pytest.approx([0.5e-3, -0.2e-3], abs=1e-9)


def test_path_errors_short_or_missing_fails(tmp_path):
    path = tmp_path / "paths.dat"
    path_table(path, [[0.0] * 4], [0.0], stop=1e-9)
    with pytest.raises(MeasureError):
        blocks.path_errors(path, 1.2, 1.5e9, 1)
    path_table(path, [[0.0] * 4], [0.0])
    with pytest.raises(MeasureError):
        blocks.path_errors(path, 1.2, 1.5e9, 2)
    with pytest.raises(MeasureError):
        blocks.path_errors(tmp_path / "none.dat", 1.2, 1.5e9, 1)
    path_table(path, [[0.2, 0.0, 0.0, 0.0]], [0.0])
    with pytest.raises(MeasureError):
        blocks.path_errors(path, 1.2, 1.5e9, 1)


def test_detector_offset_is_trip_plus_reference_less_slicer():
    parameters = {"offset_mean_mv": 1.0, "offset_sigma_mv": 3.0, "reference_mean_mv": 0.5,
                  "reference_sigma_mv": 4.0, "slicer_mean_mv": [2.0, 0.0, -1.0, 0.0],
                  "slicer_sigma_mv": 12.0}
    means, sigma = blocks.detector_offsets(parameters)
    assert means == pytest.approx([-0.5, 1.5, 2.5, 1.5])
    assert sigma == pytest.approx(13.0)


def test_positive_detector_offset_leaves_a_wider_pulse():
    # The offset bench gives offset_mv = 1000 VDD (trip width - 25%), so a
    # detector that trips at 26% has +12 mV at 1.2 V and must leave each
    # phase as the ideal search aiming at 26% would.
    widths = np.array([[27.0 - 0.3 * code for code in range(16)]] * 4)
    offsets = calibration.search_offset_pts([12.0] * 4, 1.2)
    assert offsets == pytest.approx([-1.0] * 4)
    wide = model.phase_codes(widths, offsets)
    aimed = model.phase_codes(widths - 1.0, [0.0] * 4)
    nominal = model.phase_codes(widths, [0.0] * 4)
    assert wide == aimed
    assert all(code < plain for code, plain in zip(wide, nominal))
    narrow = model.phase_codes(widths, calibration.search_offset_pts([-12.0] * 4, 1.2))
    assert all(code > plain for code, plain in zip(narrow, nominal))


def test_phase_codes_take_each_phase_its_own_offset():
    widths = np.array([[27.0 - 0.3 * code for code in range(16)]] * 4)
    codes = model.phase_codes(widths, [-1.0, 0.0, 0.0, 1.0])
    assert codes[0] < codes[1] == codes[2] < codes[3]
    with pytest.raises(MeasureError):
        model.phase_codes(widths, [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        model.phase_codes(widths[:3], [0.0] * 4)
    with pytest.raises(MeasureError):
        model.phase_codes(widths, [0.0, float("nan"), 0.0, 0.0])


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

SPREAD = {"untrimmed_sigma_ps": 1.0, "weight_sigma": 0.01, "fall_sigma_pts": 0.5,
          "offset_mean_mv": 1.0, "offset_sigma_mv": 2.0, "reference_mean_mv": 0.5,
          "reference_sigma_mv": 0.0, "slicer_mean_mv": [2.0, 0.0, 0.0, -2.0],
          "slicer_sigma_mv": 0.0}
WEIGHTS = np.array([[1.0] * 4, [2.0] * 4, [4.0] * 4, [8.0] * 4])


def test_draws_share_the_trip_and_keep_the_fall_sum():
    draws = list(calibration.draw_mismatch([190.0] * 4, WEIGHTS, SPREAD, 2000, 5))
    offsets = np.array([offsets for _, _, offsets in draws])
    falls = np.array([falls for _, falls, _ in draws])
    assert np.abs(falls.sum(axis=1)).max() < 1e-12
    assert falls.std() == pytest.approx(0.5 * np.sqrt(3 / 4), rel=0.05)
    # without slicer or reference spread the phases differ only by the slicer means
    assert offsets[:, 0] - offsets[:, 3] == pytest.approx(np.full(2000, -4.0))
    assert offsets.mean(axis=0) == pytest.approx([-0.5, 1.5, 1.5, 3.5], abs=0.15)
    assert offsets[:, 1].std() == pytest.approx(2.0, rel=0.05)


def test_draws_spread_each_slicer_alone():
    spread = dict(SPREAD, offset_sigma_mv=0.0, slicer_sigma_mv=3.0)
    offsets = np.array([offsets for _, _, offsets in
                        calibration.draw_mismatch([190.0] * 4, WEIGHTS, spread, 2000, 5)])
    assert np.corrcoef(offsets[:, 1], offsets[:, 2])[0, 1] == pytest.approx(0.0, abs=0.08)
    assert offsets[:, 2].std() == pytest.approx(3.0, rel=0.05)
    with pytest.raises(MeasureError):
        next(calibration.draw_mismatch([190.0] * 4, WEIGHTS,
                                       dict(SPREAD, slicer_mean_mv=[0.0] * 3), 1, 5))


def test_widths_carried_by_the_shift_measured_at_flo():
    quarter = 1e12 / 1.5e9 / 4
    table = np.full((4, 16), quarter + 10.0)
    assert model.widths_at(table, [0] * 4, 1.5e9) == pytest.approx([26.5] * 4)
    # at 0.5 GHz the quarter period grows by 333 ps and the widening by 2 ps
    shift = np.full((4, 16), 1e12 / 0.5e9 / 4 - quarter + 2.0)
    assert model.widths_at(table, [0] * 4, 0.5e9, shift) == pytest.approx([25.6] * 4)
    shift[2, 5] += 4.0
    assert model.widths_at(table, [0, 0, 5, 0], 0.5e9, shift)[2] == pytest.approx(25.8)
    with pytest.raises(MeasureError):
        model.widths_at(table, [0] * 4, 0.5e9, shift[:, :15])


def test_worst_width_error_in_both_orders():
    assert model.worst_width_error([[24.0, 26.5]]) == pytest.approx(1.5)
    assert model.worst_width_error([[26.5, 24.0]]) == pytest.approx(1.5)
    assert model.worst_width_error([[25.2], [22.9]]) == pytest.approx(2.1)
    with pytest.raises(MeasureError):
        model.worst_width_error([])
    with pytest.raises(MeasureError):
        model.worst_width_error([[25.0, float("nan")]])


def test_widest_codes_lie_at_or_below_the_nominal_search(monkeypatch):
    monkeypatch.setattr(model, "DRAWS", 200)
    to_ps = 1e12 / 1.5e9 / 100
    parameters = dict(SPREAD, untrimmed_ps=[27.0 * to_ps] * 4, weights_ps=WEIGHTS * 0.35 * to_ps)
    corner = blocks.Corner("tt", 1.2, 27, 1.5e9, None, None, None, None)
    quiet = dict(parameters, untrimmed_sigma_ps=0.0, weight_sigma=0.0, offset_sigma_mv=0.0,
                 offset_mean_mv=0.0, reference_mean_mv=0.0, slicer_mean_mv=[0.0] * 4)
    table = calibration.code_widths_ps(quiet["untrimmed_ps"], quiet["weights_ps"])
    nominal = model.phase_codes(calibration.percent(table, 1.5e9), [0.0] * 4)
    assert model.widest_codes(quiet, corner) == nominal
    widest = model.widest_codes(parameters, corner)
    assert all(code <= plain for code, plain in zip(widest, nominal))
    assert any(code < plain for code, plain in zip(widest, nominal))


def test_lowest_codes_take_the_lowest_in_both_orders(monkeypatch):
    corner = blocks.Corner("tt", 1.2, 27, 1.5e9, None, None, None, None)
    found = [[5, 3, 9, 12], [2, 7, 9, 15]]
    for order in (found, found[::-1]):
        monkeypatch.setattr(model, "draws", lambda parameters, vdd, order=order:
                            ((None, codes, None, None) for codes in order))
        assert model.lowest_codes({}, corner) == [2, 3, 9, 12]


def test_code_at_least_a_width():
    widths = 28.0 - 0.5 * np.arange(16)
    assert model.code_at_least(widths, 25.2) == 5
    assert model.code_at_least(widths, 25.5) == 5
    assert model.code_at_least(widths, 29.0) == 0
    assert model.code_at_least(widths, 10.0) == 15
    with pytest.raises(MeasureError):
        model.code_at_least(widths[:15], 25.0)
    with pytest.raises(MeasureError):
        model.code_at_least(widths, float("nan"))


def test_widest_codes_carry_the_widest_drawn_width(monkeypatch):
    # The nominal part is 27% at code 0 less 0.5 point a code. A part 0.8
    # point narrow untrimmed stops at codes 0, 2, 0 and 1 (26.2, 25.2, 26.2
    # and 25.7%), and a nominal part at code 4 (25.0%). The nominal codes
    # at or above the widest of these are 1, 3, 1 and 2, not the narrow
    # part's codes, which would make the nominal part 0.8 point wider.
    to_ps = 1e12 / 1.5e9 / 100
    weights = np.outer([1, 2, 4, 8], [1, 1, 1, 1]) * 0.5 * to_ps
    parameters = {"untrimmed_ps": [27.0 * to_ps] * 4, "weights_ps": weights}
    narrow = calibration.code_widths_ps([26.2 * to_ps] * 4, weights)
    plain = calibration.code_widths_ps([27.0 * to_ps] * 4, weights)
    corner = blocks.Corner("tt", 1.2, 27, 1.5e9, None, None, None, None)
    drawn = [(narrow, [0, 2, 0, 1], None, None), (plain, [4, 4, 4, 4], None, None)]
    for order in (drawn, drawn[::-1]):
        monkeypatch.setattr(model, "draws", lambda parameters, vdd, order=order: iter(order))
        assert model.widest_codes(parameters, corner) == [1, 3, 1, 2]

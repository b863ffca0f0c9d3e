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


def test_widths_keep_the_quarter_period_across_flo():
    table = np.full((4, 16), 1e12 / 1.5e9 / 4 + 10.0)
    assert model.widths_at(table, [0] * 4, 1.5e9) == pytest.approx([26.5] * 4)
    assert model.widths_at(table, [0] * 4, 0.5e9) == pytest.approx([25.5] * 4)


def test_search_codes_out_of_range_fail():
    with pytest.raises(MeasureError):
        model.searched_codes(lambda widths, offset: [0, 1, 16, 3], [[25.0] * 16] * 4, 0.0)
    with pytest.raises(MeasureError):
        model.searched_codes(lambda widths, offset: [0, 1, 2], [[25.0] * 16] * 4, 0.0)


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

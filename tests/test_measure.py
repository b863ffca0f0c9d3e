# ============================================================================
# test_measure.py    Known-answer tests of the measurements
# ============================================================================

import numpy as np
import pytest

from piestack import measure
from piestack.wavefile import MeasureError, read_table

STEP = 5e-12


def baseband(amplitude, frequency, time, offset=0.0):
    return [offset + amplitude * np.cos(2 * np.pi * frequency * time - k * np.pi / 2) for k in range(4)]


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

def test_gain_of_known_envelope():
    time = np.arange(0, 200e-9, STEP)
    paths = baseband(0.0254, 1e6, time, offset=0.013)
    gain = measure.gain_db(time, paths, 0.02, 50e-9, 150e-9, STEP)
    assert gain == pytest.approx(20 * np.log10(0.0254 / 0.02), abs=0.01)


def test_gain_uses_halved_difference():
    time = np.arange(0, 200e-9, STEP)
    paths = baseband(0.02, 1e6, time)
    assert measure.gain_db(time, paths, 0.02, 10e-9, 190e-9, STEP) == pytest.approx(0.0, abs=0.01)


def test_gain_rejects_zero_emf_and_empty_window():
    time = np.arange(0, 100e-9, STEP)
    paths = baseband(0.02, 1e6, time)
    with pytest.raises(MeasureError):
        measure.gain_db(time, paths, 0.0, 10e-9, 90e-9, STEP)
    with pytest.raises(MeasureError):
        measure.gain_db(time, paths, 0.02, 90e-9, 10e-9, STEP)
    with pytest.raises(MeasureError):
        measure.gain_db(time, paths, 0.02, 10e-9, 120e-9, STEP)


def test_even_mode_cancels_fundamental_and_keeps_even_signal():
    time = np.arange(0, 100e-9, STEP)
    fundamental = baseband(0.02, 1e6, time)
    assert np.max(np.abs(measure.even_mode(*fundamental))) < 1e-12

    even = 0.003 * np.sin(2 * np.pi * 10e6 * time)
    assert np.allclose(measure.even_mode(even, -even, even, -even), even)


def unequal_pair(time, gain_i, gain_q, frequency, phase):
    """Four paths whose I and Q carry the same tone with unequal gains."""
    angle = 2 * np.pi * frequency * time + phase
    in_phase, quad = gain_i * np.cos(angle), gain_q * np.sin(angle)
    return [in_phase + 0.01, quad - 0.02, -in_phase + 0.01, -quad - 0.02]


@pytest.mark.parametrize("sign", [1, -1])
def test_sideband_gain_of_unequal_channels_in_a_short_window(sign):
    time = np.arange(0, 60e-9, STEP)
    gain_i, gain_q = 0.0343, 0.0383
    # the window's centre falls where Q is at its peak
    centre = sign * 2 * np.pi * 1e6 * 42.5e-9
    paths = unequal_pair(time, gain_i, gain_q, sign * 1e6, np.pi / 2 - centre)
    gain, image = measure.sideband_gain_db(time, paths, 0.02, 1e6, 30e-9, 55e-9, STEP)
    signal, other = (gain_i + gain_q) / 2, abs(gain_i - gain_q) / 2
    assert gain == pytest.approx(20 * np.log10(signal / 0.02), abs=0.01)
    assert image == pytest.approx(20 * np.log10(other / signal), abs=0.1)
    # the envelope of the same window reads Q alone, 0.5 dB off
    envelope = measure.gain_db(time, paths, 0.02, 30e-9, 55e-9, STEP)
    assert abs(envelope - gain) > 0.3


def test_sideband_gain_fails_without_a_tone_or_emf():
    time = np.arange(0, 60e-9, STEP)
    quiet = [np.zeros_like(time)] * 4
    with pytest.raises(MeasureError):
        measure.sideband_gain_db(time, quiet, 0.02, 1e6, 30e-9, 55e-9, STEP)
    paths = unequal_pair(time, 0.03, 0.03, 1e6, 0.0)
    with pytest.raises(MeasureError):
        measure.sideband_gain_db(time, paths, 0.0, 1e6, 30e-9, 55e-9, STEP)
    with pytest.raises(MeasureError):
        measure.sideband_gain_db(time, paths, 0.02, 1e6, 30e-9, 70e-9, STEP)


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------

def test_rise_time_constant_with_ripple():
    tau = 8e-9
    time = np.arange(0, 120e-9, STEP)
    rise = 0.025 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / tau))
    rise += 0.0005 * np.sin(2 * np.pi * 1.5e9 * time)
    fitted = measure.rise_time_constant(time, rise, 10e-9, 110e-9, STEP, 4e-9)
    assert fitted == pytest.approx(tau, rel=0.03)


def test_rise_with_a_first_step_keeps_its_time_constant():
    # Part of the final level arrives within a nanosecond, as the first
    # charge sharing does, then the rest rises with tau.
    tau = 8e-9
    time = np.arange(0, 100e-9, STEP)
    rise = 0.03 * (1 - 0.3 * np.exp(-time / 1e-9) - 0.7 * np.exp(-time / tau))
    fitted = measure.rise_time_constant(time, rise, 0.0, 90e-9, STEP, 4e-9)
    assert fitted == pytest.approx(tau, rel=0.03)


def test_rise_that_never_settles_fails():
    time = np.arange(0, 60e-9, STEP)
    rise = 0.02 * (1 - np.exp(-time / 200e-9))
    with pytest.raises(MeasureError):
        measure.rise_time_constant(time, rise, 0.0, 50e-9, STEP, 4e-9)
    with pytest.raises(MeasureError):
        measure.rise_time_constant(time, rise, 0.0, 50e-9, STEP, 30e-9)


def test_bandwidth_of_time_constant():
    assert measure.bandwidth_hz(1 / (2 * np.pi * 20e6)) == pytest.approx(20e6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.bandwidth_hz(0.0)


# ---------------------------------------------------------------------------
# Known-frequency fit and rejection
# ---------------------------------------------------------------------------

def test_tone_amplitude_with_offset_and_drift():
    time = np.arange(0, 300e-9, STEP)
    signal = 0.003 * np.cos(2 * np.pi * 10e6 * time + 0.7) + 0.01 + 2e5 * time
    amplitude = measure.tone_amplitude(time, signal, 10e6, 50e-9, 2, STEP)
    assert amplitude == pytest.approx(0.003, rel=0.01)


def test_tone_amplitude_needs_a_whole_cycle():
    time = np.arange(0, 300e-9, STEP)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.sin(time), 10e6, 0.0, 0, STEP)


def test_rejection_sign_and_order():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert measure.rejection_db(0.01, 1.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(0.0, 1.0)


# ---------------------------------------------------------------------------
# Pulse widths and overlap
# ---------------------------------------------------------------------------

def trapezoid_train(time, period, rise_at, width, edge, high=1.2):
    phase = np.mod(time - rise_at, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - width) / edge, 0, 1)
    return high * (up - down)


def test_width_of_known_pulse():
    period = 1 / 1.5e9
    time = np.arange(0, 20 * period, 0.5e-12)
    wave = trapezoid_train(time, period, 0.1 * period, 0.26 * period, 20e-12)
    width = measure.width_percent(time, wave, 0.6, period, 2 * period, 18 * period)
    assert width == pytest.approx(26.0, abs=0.05)


def test_width_needs_complete_pulses():
    period = 1 / 1.5e9
    time = np.arange(0, 20 * period, 0.5e-12)
    wave = trapezoid_train(time, period, 0.1 * period, 0.26 * period, 20e-12)
    with pytest.raises(MeasureError):
        measure.width_percent(time, wave, 0.6, period, 2 * period, 2.5 * period)
    with pytest.raises(MeasureError):
        measure.width_percent(time, np.zeros_like(time), 0.6, period, 0, 18 * period)


@pytest.mark.parametrize("widths", [[23.4, 26.1, 25.0, 24.2], [24.2, 25.0, 26.1, 23.4]])
def test_worst_error_in_both_orders(widths):
    assert measure.worst_error(widths) == pytest.approx(1.6)


def test_worst_error_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_error([])


def test_overlap_sign_and_worst_pair():
    period = 1e-9
    time = np.arange(0, 12 * period, 0.25e-12)
    # phase 1 starts 10 ps early and phase 3 starts 20 ps late
    starts = [0.0, 0.24, 0.5, 0.77]
    ends = [0.25, 0.5, 0.75, 1.0]
    lo = [trapezoid_train(time, period, s * period, (e - s) * period, 10e-12)
          for s, e in zip(starts, ends)]
    overlaps = measure.neighbour_overlaps(time, lo, 0.6, period, 2 * period, 10 * period)
    assert overlaps.max() == pytest.approx(1.0, abs=0.05)
    assert -overlaps.min() == pytest.approx(2.0, abs=0.05)


def test_code_from_bits_is_lsb_first():
    assert measure.code_from_bits([1.2, 1.2, 0.0, 0.0], 0.6) == 3
    assert measure.code_from_bits([0.0, 0.0, 1.2, 1.2], 0.6) == 12


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    table = read_table(write(tmp_path / "a.dat", "time v(bb0)\n0 1\n1e-9 2\n2e-9 3\n"))
    assert list(table) == ["time", "v(bb0)"]
    assert table["v(bb0)"][2] == 3


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1e-9 x\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 2 5\n2e-9 3\n",
    "v(a) time\n0 1\n1e-9 2\n2e-9 3\n",
    "time v(a)\n0 nan\n1e-9 2\n2e-9 3\n",
    "time v(a)\n2e-9 1\n1e-9 2\n0 3\n",
    "time v(a)\n0 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "bad.dat", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")


# ---------------------------------------------------------------------------
# Phase positions
# ---------------------------------------------------------------------------

def pulse_train(time, starts_pts, widths_pts, period, vdd=1.2, edge=15e-12):
    waves = []
    for start, width in zip(starts_pts, widths_pts):
        position = np.mod(time - start / 100 * period, period)
        up = np.clip(position / edge, 0, 1)
        down = np.clip((position - width / 100 * period) / edge, 0, 1)
        waves.append(vdd * (up - down))
    return waves


def test_fall_spacing_of_a_late_fall_in_both_orders():
    period = 1 / 1.5e9
    time = np.arange(0, 12e-9, 0.5e-12)
    late = pulse_train(time, [0, 25, 50, 75], [26.0, 25.0, 25.0, 25.0], period)
    spacing = measure.fall_spacing_pts(time, late, 0.6, period, 1e-9, 11e-9)
    assert spacing == pytest.approx([1.0, -1.0, 0.0, 0.0], abs=0.02)

    early = pulse_train(time, [0, 25, 50, 75], [25.0, 25.0, 25.0, 23.5], period)
    spacing = measure.fall_spacing_pts(time, early, 0.6, period, 1e-9, 11e-9)
    assert spacing == pytest.approx([1.5, 0.0, 0.0, -1.5], abs=0.02)
    assert spacing.sum() == pytest.approx(0.0, abs=1e-9)


def test_iq_phase_error_sign_and_size():
    period = 1 / 1.5e9
    time = np.arange(0, 12e-9, 0.5e-12)
    # Q one point late: 3.6 degrees more than a quarter
    late_q = pulse_train(time, [0, 26, 50, 76], [25.0] * 4, period)
    assert measure.iq_phase_error_deg(time, late_q, 0.6, period, 1e-9, 11e-9) == \
        pytest.approx(3.6, abs=0.02)
    # I one point late on one phase of its pair: half of that, the other way
    late_i = pulse_train(time, [1, 25, 50, 75], [25.0] * 4, period)
    assert measure.iq_phase_error_deg(time, late_i, 0.6, period, 1e-9, 11e-9) == \
        pytest.approx(-1.8, abs=0.02)


def test_phase_positions_fail_without_edges():
    period = 1 / 1.5e9
    time = np.arange(0, 12e-9, 0.5e-12)
    waves = pulse_train(time, [0, 25, 50, 75], [25.0] * 4, period)
    waves[2] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.fall_spacing_pts(time, waves, 0.6, period, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.iq_phase_error_deg(time, waves, 0.6, period, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.iq_phase_error_deg(time, waves[:3], 0.6, period, 1e-9, 11e-9)


def test_rise_time_constant_of_a_fast_rise():
    time = np.arange(0, 80e-9, STEP)
    for tau in (5e-9, 3e-9):
        rise = 0.04 * (1 - np.exp(-time / tau))
        assert measure.rise_time_constant(time, rise, 0.0, 75e-9, STEP, 4e-9) == \
            pytest.approx(tau, rel=0.01)

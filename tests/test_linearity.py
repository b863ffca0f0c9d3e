# ============================================================================
# test_linearity.py    Known answers of the off switches and two-tone records
# ============================================================================

import numpy as np
import pytest

from piestack import kernel, linearity
from piestack.wavefile import MeasureError

EMF = linearity.dbm_to_emf(-20.0)
FIRST, SECOND = 1e6, 3e6
START, STOP, STEP = 60e-9, 560e-9, 10e-12


def small_kernel():
    return kernel.Kernel(flo=1.5e9, c_r=3e-12, c_b=7e-12, switch=kernel.Switch(r_on=20.0, vdd=1.2),
                         phases=kernel.ideal_phases(1.5e9, edge=20e-12), c_rf=0.1e-12,
                         c_bottom=50e-15)


# ---------------------------------------------------------------------------
# Off switches
# ---------------------------------------------------------------------------

def test_off_conductance_is_the_secant_of_the_iv():
    drain = np.linspace(-0.6, 0.3, 91)
    current = drain * np.where(drain < 0, -1e-3 * drain, 1e-9)
    levels, siemens = linearity.off_conductance(drain, current)
    assert 0.0 not in levels
    assert np.interp(-0.5, levels, siemens) == pytest.approx(0.5e-3, rel=1e-6)
    assert np.interp(-0.2, levels, siemens) == pytest.approx(0.2e-3, rel=1e-6)
    assert np.interp(0.2, levels, siemens) == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("drain, current", [
    (np.linspace(-0.6, 0.3, 10), np.linspace(-0.6, 0.3, 9)),
    (np.linspace(0.0, 0.3, 10), np.linspace(0.0, 0.3, 10)),
    (np.linspace(0.3, -0.6, 10), np.linspace(0.3, -0.6, 10)),
    (np.linspace(-0.6, 0.3, 10), np.full(10, np.nan)),
    (np.linspace(-0.6, 0.3, 10), -np.linspace(-0.6, 0.3, 10)),
])
def test_off_conductance_rejects_bad_sweeps(drain, current):
    with pytest.raises(MeasureError):
        linearity.off_conductance(drain, current)


def test_conducting_off_switches_lower_the_gain():
    base = small_kernel()
    levels = np.array([-0.2, 0.0])
    off = (np.array([-0.6, -0.1, 0.3]), np.array([1e-3, 0.0, 0.0]))
    plain = linearity.gain_against_level(base, levels)
    leaky = linearity.gain_against_level(base, levels, off)
    assert leaky[1] == pytest.approx(plain[1], rel=1e-9)
    assert leaky[0] < plain[0] * 0.97


def test_leak_only_on_low_gates_matches_the_plain_kernel_at_zero():
    base = small_kernel()
    zero = linearity.LevelKernel(flo=base.flo, c_r=base.c_r, c_b=base.c_b, switch=base.switch,
                                 phases=base.phases, c_rf=base.c_rf, c_bottom=base.c_bottom)
    assert zero.gain_db() == pytest.approx(base.gain_db(), abs=1e-9)


# ---------------------------------------------------------------------------
# Differential record
# ---------------------------------------------------------------------------

def test_differential_record_cancels_even_order():
    levels = np.linspace(-0.3, 0.3, 601)
    gains = 1.7 * (1 + 0.5 * levels)
    single = np.abs(np.fft.rfft(linearity.two_tone_record(levels, gains, 2e-2)))
    both = np.abs(np.fft.rfft(linearity.differential_record(levels, gains, 2e-2)))
    difference = linearity.TONE_BINS[1] - linearity.TONE_BINS[0]
    assert single[difference] > 1e3 * both[difference]


def test_iip3_of_a_product_of_first_order_terms():
    # y = g(1 + c y) e holds y = g e + g^3 c^2 e^3 in its odd part
    gain, slope = 1.7, 2.0
    levels = np.linspace(-0.3, 0.3, 601)
    expected = 10 * np.log10((4 / (3 * gain ** 2 * slope ** 2)) / (8 * 50.0) / 1e-3)
    assert linearity.iip3_dbm(levels, gain * (1 + slope * levels), 2e-3) \
        == pytest.approx(expected, abs=0.5)
    assert linearity.iip3_dbm(levels, gain * (1 - slope * levels), 2e-3) \
        == pytest.approx(expected, abs=0.5)


# ---------------------------------------------------------------------------
# Transistor record
# ---------------------------------------------------------------------------

def record(lower_dbc, upper_dbc, image=0.0, conjugate=False, offset=3e-3, first=FIRST,
           second=SECOND, noise=0.0):
    """Four paths holding two tones of 1.6 EMF, their products and an I/Q image."""
    times = np.linspace(0, STOP + 1e-9, int(round((STOP + 1e-9) / STEP)) + 1)
    tone = 1.6 * EMF
    parts = [(first, tone, 0.3), (second, tone, -1.1),
             (2 * first - second, tone * 10 ** (lower_dbc / 20), 0.7),
             (2 * second - first, tone * 10 ** (upper_dbc / 20), 2.0),
             (3 * second - 2 * first, tone * 1e-4, 0.1)]
    ideal = sum(amplitude * np.exp(1j * (2 * np.pi * frequency * times + phase))
                for frequency, amplitude, phase in parts)
    signal = ideal + image * np.conj(ideal) + offset
    if noise:
        generator = np.random.default_rng(7)
        signal = signal + noise * (generator.normal(size=len(times))
                                   + 1j * generator.normal(size=len(times)))
    if conjugate:
        signal = np.conj(signal)
    in_phase, quad = signal.real, signal.imag
    return times, [in_phase, quad, -in_phase, -quad]


def intercept(dbc):
    return -20.0 - dbc / 2


def test_record_gives_each_intercept_and_the_worst():
    times, paths = record(-40.0, -60.0)
    figures = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    assert figures["iip3_lower_dbm"] == pytest.approx(intercept(-40.0), abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(intercept(-60.0), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(intercept(-40.0), abs=0.05)
    assert figures["tone_db"] == pytest.approx(20 * np.log10(1.6), abs=0.01)

    times, paths = record(-60.0, -40.0)
    figures = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    assert figures["iip3_dbm"] == pytest.approx(intercept(-40.0), abs=0.05)
    assert figures["iip3_lower_dbm"] == pytest.approx(intercept(-60.0), abs=0.05)


def test_doubled_product_lowers_the_intercept_by_three_db():
    times, paths = record(-46.0 + 20 * np.log10(2), -46.0 + 20 * np.log10(2))
    doubled = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    times, paths = record(-46.0, -46.0)
    single = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    assert single["iip3_dbm"] - doubled["iip3_dbm"] == pytest.approx(10 * np.log10(2), abs=0.05)


def test_image_on_the_lower_product_is_taken_off():
    image = 0.02 * np.exp(0.4j)
    times, paths = record(-50.0, -50.0, image=image)
    figures = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    assert figures["image_dbc"] == pytest.approx(20 * np.log10(0.02), abs=0.1)
    assert figures["iip3_lower_dbm"] == pytest.approx(intercept(-50.0), abs=0.2)
    assert figures["iip3_upper_dbm"] == pytest.approx(intercept(-50.0), abs=0.2)


def test_reversed_quadrature_gives_the_same_intercepts():
    times, paths = record(-40.0, -55.0, conjugate=True)
    figures = linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)
    assert figures["iip3_lower_dbm"] == pytest.approx(intercept(-40.0), abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(intercept(-55.0), abs=0.05)


def test_small_product_next_to_the_offset_holds_under_noise():
    times, paths = record(-64.0, -57.0, first=3e6, second=5e6, noise=0.3e-3)
    figures = linearity.record_intercepts(times, paths, EMF, 3e6, 5e6, START, STOP, STEP)
    assert figures["iip3_lower_dbm"] == pytest.approx(intercept(-64.0), abs=0.5)
    assert figures["iip3_upper_dbm"] == pytest.approx(intercept(-57.0), abs=0.5)


def test_record_outside_the_window_or_with_tones_swapped_fails():
    times, paths = record(-40.0, -60.0)
    with pytest.raises(MeasureError):
        linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP + 2e-9, STEP)
    with pytest.raises(MeasureError):
        linearity.record_intercepts(times, paths, EMF, SECOND, FIRST, START, STOP, STEP)


def test_record_without_its_second_tone_fails():
    times, paths = record(-40.0, -60.0)
    single = np.exp(2j * np.pi * FIRST * times) * 0.1
    paths = [single.real, single.imag, -single.real, -single.imag]
    with pytest.raises(MeasureError):
        linearity.record_intercepts(times, paths, EMF, FIRST, SECOND, START, STOP, STEP)

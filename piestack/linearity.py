# ============================================================================
# linearity.py    Two-tone records and in-band IIP3
# ============================================================================

# In band the baseband moves slowly against the LO, so the kernel is taken
# as quasi-static: at each instant the gain is that of the kernel with its
# switches at the baseband level. The level sets the conductance of the on
# transfer switches through the level sweep of the block run, and that of
# every off switch through the off-state I-V.

from dataclasses import dataclass

import numpy as np

from . import measure
from .kernel import PATHS, Kernel, baseband, bottom
from .wavefile import MeasureError

RECORD_POINTS = 4096
TONE_BINS = (101, 111)
SMALLEST_DRAIN = 1e-3


# ---------------------------------------------------------------------------
# Off switches
# ---------------------------------------------------------------------------

def off_conductance(drain, current):
    """Secant conductance I/V of an off switch against the level of its drain.

    The gate and source sit at ground. Below about -Vth the drain acts as
    the source and the switch conducts.
    """
    drain, current = np.asarray(drain, float), np.asarray(current, float)
    if drain.shape != current.shape or drain.ndim != 1 or len(drain) < 3:
        raise MeasureError("the off-state I-V needs matching columns of three or more points")
    if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(current))):
        raise MeasureError("the off-state I-V holds a value that is not finite")
    if np.any(np.diff(drain) <= 0):
        raise MeasureError("the off-state I-V must sweep its drain upward")
    keep = np.abs(drain) >= SMALLEST_DRAIN
    if np.count_nonzero(drain[keep] < 0) < 2:
        raise MeasureError("the off-state I-V does not sweep below ground")
    secant = current[keep] / drain[keep]
    if np.any(secant < 0):
        raise MeasureError("the off-state current flows against its drain voltage")
    return drain[keep], secant


@dataclass
class LevelKernel(Kernel):
    """Kernel whose off switches conduct at the channel level."""
    off_siemens: float = 0.0

    def conductance(self, time):
        matrix = super().conductance(time)
        leak = self.off_siemens
        if leak <= 0:
            return matrix
        for path in range(PATHS):
            node, out = bottom(path), baseband(path)
            if self.gate_voltage(path, time) <= 0:
                matrix[node, node] += leak
            if self.gate_voltage((path + 2) % PATHS, time) <= 0:
                matrix[node, node] += leak
                matrix[out, out] += leak
                matrix[node, out] -= leak
                matrix[out, node] -= leak
        return matrix


def gain_against_level(kernel, levels, off=None, offset=1e6):
    """Gain at each level, with the off switches conducting where off gives (drain, siemens)."""
    rows = []
    for level in levels:
        leak = 0.0 if off is None else float(np.interp(level, *off))
        model = LevelKernel(flo=kernel.flo, c_r=kernel.c_r, c_b=kernel.c_b, switch=kernel.switch,
                            phases=kernel.phases, source_ohm=kernel.source_ohm, c_rf=kernel.c_rf,
                            c_bottom=kernel.c_bottom, level=float(level), off_siemens=leak)
        rows.append(model.gain(offset))
    return np.array(rows)


def two_tone_record(levels, gains, emf):
    """Baseband record of two equal tones, solving y = G(y) e at every point."""
    index = np.arange(RECORD_POINTS)
    first, second = TONE_BINS
    source = emf * (np.cos(2 * np.pi * first * index / RECORD_POINTS)
                    + np.cos(2 * np.pi * second * index / RECORD_POINTS))
    output = np.interp(0.0, levels, gains) * source
    for _ in range(60):
        if np.any(np.abs(output) > np.max(np.abs(levels))):
            raise MeasureError("the two-tone record leaves the level table")
        updated = np.interp(output, levels, gains) * source
        if np.max(np.abs(updated - output)) < 1e-12:
            break
        output = updated
    else:
        raise MeasureError("the two-tone record does not converge")
    return updated


def tones(record):
    spectrum = np.abs(np.fft.rfft(record)) * 2 / RECORD_POINTS
    first, second = TONE_BINS
    low, high = 2 * first - second, 2 * second - first
    return (spectrum[first] + spectrum[second]) / 2, (spectrum[low] + spectrum[high]) / 2


def differential_record(levels, gains, emf):
    """Half difference of two opposite paths, which sit at opposite levels."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    return (two_tone_record(levels, gains, emf)
            + two_tone_record(-levels[::-1], gains[::-1], emf)) / 2


def iip3_dbm(levels, gains, emf, source_ohm=50.0):
    """Input intercept from one record, as available power of the source."""
    fundamental, third = tones(differential_record(levels, gains, emf))
    if third <= 0 or fundamental <= 0:
        raise MeasureError("the record has no third-order product")
    return intercept_dbm(emf, fundamental, third, source_ohm)


def intercept_dbm(emf, fundamental, third, source_ohm=50.0):
    """Input intercept of tones of EMF amplitude emf, from the output tone and product."""
    if not (emf > 0 and fundamental > 0 and third > 0):
        raise MeasureError("the intercept needs a positive EMF, tone and product")
    intercept = emf * np.sqrt(fundamental / third)
    return 10 * np.log10(intercept ** 2 / (8 * source_ohm) / 1e-3)


def model_iip3_dbm(kernel, parameters, levels, power_dbm):
    """IIP3 of the kernel from two tones of power_dbm available each."""
    off = off_conductance(parameters["off_drain"], parameters["off_current"])
    if np.min(levels) < off[0][0]:
        raise MeasureError("the levels reach below the off-state I-V")
    return iip3_dbm(levels, gain_against_level(kernel, levels, off), dbm_to_emf(power_dbm))


def dbm_to_emf(power_dbm, source_ohm=50.0):
    return np.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


# ---------------------------------------------------------------------------
# Transistor two-tone records
# ---------------------------------------------------------------------------

def complex_amplitudes(time, in_phase, quad, frequencies, start, stop, step):
    """Amplitudes of I + jQ at baseband frequencies of either sign, fitted with an offset.

    A drift term is left out on purpose. Over 500 ns a ramp is nearly a half
    cycle of 1 MHz, and with it the fit moved a product at 1 MHz by over 30 dB
    without changing its residual.
    """
    grid, real = measure.resample(time, in_phase, start, stop, step)
    _, imaginary = measure.resample(time, quad, start, stop, step)
    offset = grid - start
    columns = [np.exp(2j * np.pi * frequency * offset) for frequency in frequencies]
    columns.append(np.ones_like(offset))
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), real + 1j * imaginary, rcond=None)
    return dict(zip(frequencies, coefficients[:len(frequencies)]))


def record_intercepts(time, paths, emf, first, second, start, stop, step):
    """IIP3 of each third-order product of a two-tone record on the four baseband paths.

    The tones sit at fLO + first and fLO + second. The lower product at
    2 first - second can land on the image of a tone that I/Q imbalance
    leaves at -first, so every product has the image that the second tone
    shows at -second taken off.
    """
    if not 0 < first < second:
        raise MeasureError("the tones must sit above fLO, the first one nearer")
    lower, upper = 2 * first - second, 2 * second - first
    wanted = {first, second, lower, upper, 3 * second - 2 * first}
    frequencies = sorted({sign * frequency for frequency in wanted for sign in (1, -1)})
    amplitude = complex_amplitudes(time, *measure.quadrature(*paths), frequencies,
                                   start, stop, step)

    # tone above fLO shows at a positive frequency in I + jQ
    if abs(amplitude[-first]) > abs(amplitude[first]):
        amplitude = {-frequency: value for frequency, value in amplitude.items()}
    tone_first, tone_second = abs(amplitude[first]), abs(amplitude[second])
    if not (tone_first > 0 and tone_second > 0) or abs(np.log10(tone_first / tone_second)) > 0.3:
        raise MeasureError(f"the tones are {tone_first:g} and {tone_second:g}, not a pair")
    image = amplitude[-second] / np.conj(amplitude[second])

    def product(frequency):
        return abs(amplitude[frequency] - image * np.conj(amplitude[-frequency]))

    low, high = product(lower), product(upper)
    figures = {"iip3_lower_dbm": intercept_dbm(emf, tone_first, low),
               "iip3_upper_dbm": intercept_dbm(emf, tone_second, high),
               "im3_lower_dbc": 20 * np.log10(low / tone_first),
               "im3_upper_dbc": 20 * np.log10(high / tone_second),
               "im5_upper_dbc": 20 * np.log10(product(3 * second - 2 * first) / tone_second),
               "image_dbc": 20 * np.log10(abs(image)),
               "tone_db": 20 * np.log10((tone_first + tone_second) / 2 / emf)}
    figures["iip3_dbm"] = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    return figures

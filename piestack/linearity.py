# ============================================================================
# linearity.py    Two-tone records and in-band IIP3
# ============================================================================

# In band the baseband moves slowly against the LO, so the kernel is taken
# as quasi-static: at each instant the gain is that of the kernel with its
# transfer switches at the baseband level, which sets their conductance
# through the switch I-V of the block run.

import numpy as np

from .duty import with_phases
from .wavefile import MeasureError

RECORD_POINTS = 4096
TONE_BINS = (101, 111)


def gain_against_level(kernel, levels, offset=1e6):
    rows = []
    for level in levels:
        model = with_phases(kernel, kernel.phases)
        model.level = float(level)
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


def iip3_dbm(levels, gains, emf, source_ohm=50.0):
    """Input intercept from one record, as available power of the source."""
    fundamental, third = tones(two_tone_record(levels, gains, emf))
    if third <= 0 or fundamental <= 0:
        raise MeasureError("the record has no third-order product")
    intercept = emf * np.sqrt(fundamental / third)
    return 10 * np.log10(intercept ** 2 / (8 * source_ohm) / 1e-3)


def dbm_to_emf(power_dbm, source_ohm=50.0):
    return np.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))

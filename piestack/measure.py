# ============================================================================
# measure.py    Gain, bandwidth, tone and pulse-width measurements
# ============================================================================

import numpy as np
from scipy.optimize import curve_fit

from .wavefile import MeasureError

POINTS_PER_PERIOD = 100.0
IMAGE_FLOOR = 1e-12


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

def resample(time, values, start, stop, step):
    """Values on a uniform grid from start to stop, both inside the record."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record "
                           f"{time[0]:g} to {time[-1]:g}")
    count = int(round((stop - start) / step)) + 1
    if count < 16:
        raise MeasureError("window holds fewer than 16 samples")
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, values)


def mean_over(time, values, start, stop, step):
    grid, sampled = resample(time, values, start, stop, step)
    return np.trapezoid(sampled, grid) / (stop - start)


# ---------------------------------------------------------------------------
# Baseband quantities
# ---------------------------------------------------------------------------

def quadrature(bb0, bb1, bb2, bb3):
    """Per-path I and Q: halved differences of opposite paths."""
    return (bb0 - bb2) / 2.0, (bb1 - bb3) / 2.0


def even_mode(bb0, bb1, bb2, bb3):
    """Per-path even mode, which cancels the fundamental."""
    return ((bb0 + bb2) - (bb1 + bb3)) / 4.0


def envelope(bb0, bb1, bb2, bb3):
    in_phase, quad = quadrature(bb0, bb1, bb2, bb3)
    return np.hypot(in_phase, quad)


def gain_db(time, paths, emf, start, stop, step):
    """Mean I/Q envelope over the window against the source EMF amplitude."""
    if emf <= 0:
        raise MeasureError("EMF amplitude must be positive")
    level = mean_over(time, envelope(*paths), start, stop, step)
    if level <= 0:
        raise MeasureError("envelope is zero")
    return 20.0 * np.log10(level / emf)


def sideband_gain_db(time, paths, emf, offset, start, stop, step):
    """Gain of the signal sideband and the image below it, in dB.

    I + jQ is fitted over the window with two phasors at plus and minus the
    known offset, so a window much shorter than the offset's period still
    reads the I/Q envelope averaged over a whole period. The larger phasor
    is the signal.
    """
    if emf <= 0 or offset <= 0:
        raise MeasureError("EMF amplitude and offset must be positive")
    in_phase, quad = quadrature(*paths)
    grid, real = resample(time, in_phase, start, stop, step)
    _, imaginary = resample(time, quad, start, stop, step)
    rotation = np.exp(2j * np.pi * offset * grid)
    basis = np.column_stack([rotation, np.conj(rotation)])
    coefficients, *_ = np.linalg.lstsq(basis, real + 1j * imaginary, rcond=None)
    signal, image = sorted(np.abs(coefficients), reverse=True)
    if not np.isfinite(signal) or signal <= 0:
        raise MeasureError("no tone in the I/Q pair")

    # a balanced pair may leave no image at all, which is read at the floor
    image = max(image, signal * IMAGE_FLOOR)
    return 20.0 * np.log10(signal / emf), 20.0 * np.log10(image / signal)


def _settling(offset, final, step, tau):
    return final - step * np.exp(-offset / tau)


def rise_time_constant(time, values, start, stop, step, skip):
    """Time constant of the approach to the final level after a tone starts at start.

    The first charge sharing moves the envelope at once, so the fit begins
    skip after the start and takes the level, the step and tau as free.
    """
    if not 0 <= skip < (stop - start) / 2:
        raise MeasureError("the skipped part must be under half the window")
    grid, sampled = resample(time, values, start + skip, stop, step)
    final = np.mean(sampled[-max(4, len(sampled) // 10):])
    if final <= 0:
        raise MeasureError("the envelope does not rise")

    # Fitted in units of the window and of the final level, because the
    # solver's steps in seconds and volts stalled a 5 ns rise at 7.3 ns
    span = stop - start
    offset = (grid - start) / span
    level = sampled / final
    guess = (1.0, 1.0, 1.0 / 6.0)
    bounds = ((0.0, 0.0, 1e-3), (10.0, 100.0, 1.0))
    try:
        fitted, _ = curve_fit(_settling, offset, level, p0=guess, bounds=bounds, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"rise fit failed ({error})") from None
    tau = fitted[2] * span
    if tau >= span / 3.0:
        raise MeasureError("the rise does not settle inside the window")
    return tau


def bandwidth_hz(tau):
    if tau <= 0:
        raise MeasureError("time constant must be positive")
    return 1.0 / (2.0 * np.pi * tau)


def tone_amplitude(time, values, frequency, start, cycles, step):
    """Amplitude at a known frequency, fitted over whole cycles with offset and drift."""
    if cycles < 1:
        raise MeasureError("the fit needs at least one whole cycle")
    stop = start + cycles / frequency
    grid, sampled = resample(time, values, start, stop, step)
    phase = 2.0 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase),
                             np.ones_like(grid), grid - start])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def rejection_db(fundamental, harmonic):
    if fundamental <= 0 or harmonic <= 0:
        raise MeasureError("both amplitudes must be positive")
    return 20.0 * np.log10(fundamental / harmonic)


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------

def crossings(time, values, threshold):
    """Rising and falling threshold crossings, linearly interpolated."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return instants[rising], instants[~rising]


def pulses(time, values, threshold, start, stop):
    """(rise, fall) pairs of complete pulses inside the window."""
    rises, falls = crossings(time, values, threshold)
    pairs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            pairs.append((rise, later[0]))
    return pairs


def width_percent(time, values, threshold, period, start, stop):
    """Mean width of complete pulses in the window, in percent of the period."""
    pairs = pulses(time, values, threshold, start, stop)
    if len(pairs) < 2:
        raise MeasureError("fewer than two complete pulses in the window")
    return POINTS_PER_PERIOD * float(np.mean([fall - rise for rise, fall in pairs])) / period


def worst_error(widths, target=25.0):
    """Largest distance from the target over all phases, in points."""
    if len(widths) == 0:
        raise MeasureError("no widths given")
    return float(max(abs(width - target) for width in widths))


def neighbour_overlaps(time, lo, threshold, period, start, stop):
    """Signed overlap of each phase's end with the next phase's start, in points.

    Positive is overlap, negative a gap. One entry per start seen in the window.
    """
    overlaps = []
    for phase in range(len(lo)):
        following = (phase + 1) % len(lo)
        _, falls = crossings(time, lo[phase], threshold)
        rises, _ = crossings(time, lo[following], threshold)
        for rise in rises[(rises >= start) & (rises <= stop)]:
            if len(falls) == 0:
                raise MeasureError(f"phase {phase} never ends")
            near = falls[np.argmin(np.abs(falls - rise))]
            if abs(near - rise) > period / 4.0:
                raise MeasureError(f"phase {phase} has no end near the start of phase "
                                   f"{following} at {rise:g}")
            overlaps.append(POINTS_PER_PERIOD * (near - rise) / period)
    if not overlaps:
        raise MeasureError("no phase starts inside the window")
    return np.array(overlaps)


def code_from_bits(levels, threshold):
    """Integer code from bit levels, least significant first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


# ---------------------------------------------------------------------------
# Phase positions
# ---------------------------------------------------------------------------

def _mean_position(instants, period, reference):
    """Mean of instants in the window as a position after reference, in points."""
    position = np.mod((np.asarray(instants) - reference) / period * POINTS_PER_PERIOD,
                      POINTS_PER_PERIOD)
    # a position that wraps across the period boundary between pulses would
    # average to the middle, so it is unwrapped around its first value
    position = position[0] + np.mod(position - position[0] + 50.0, 100.0) - 50.0
    return float(np.mean(position))


def fall_spacing_pts(time, lo, threshold, period, start, stop):
    """Spacing error of each phase's falling edge after its predecessor's, in points.

    Entry k is the spacing from the fall of phase k-1 to the fall of phase k
    less a quarter period, so the four entries add up to zero.
    """
    falls = []
    for phase, wave in enumerate(lo):
        _, instants = crossings(time, wave, threshold)
        instants = instants[(instants >= start) & (instants <= stop)]
        if len(instants) < 2:
            raise MeasureError(f"phase {phase} has fewer than two falling edges in the window")
        falls.append(_mean_position(instants, period, start))
    spacing = []
    for phase in range(len(falls)):
        step = falls[phase] - falls[phase - 1]
        quarter = POINTS_PER_PERIOD / len(falls)
        spacing.append(np.mod(step - quarter + 50.0, 100.0) - 50.0)
    return np.array(spacing)


def iq_phase_error_deg(time, lo, threshold, period, start, stop):
    """I/Q phase error from the centres of the four conduction windows, in degrees.

    I is taken from phases 0 and 2 and Q from phases 1 and 3, each at the
    mean centre of its pair. Positive means Q lags I by more than 90 degrees.
    """
    if len(lo) != 4:
        raise MeasureError("the I/Q phase error needs four phases")
    centres = []
    for phase, wave in enumerate(lo):
        pairs = pulses(time, wave, threshold, start, stop)
        if len(pairs) < 2:
            raise MeasureError(f"phase {phase} has fewer than two complete pulses in the window")
        centres.append(_mean_position([(rise + fall) / 2 for rise, fall in pairs],
                                      period, start))
    degrees = [360.0 / POINTS_PER_PERIOD * centre for centre in centres]
    relative = [np.mod(degrees[phase] - degrees[0] - 90.0 * phase + 180.0, 360.0) - 180.0
                + 90.0 * phase for phase in range(4)]
    return float((relative[1] + relative[3] - relative[2]) / 2.0 - 90.0)

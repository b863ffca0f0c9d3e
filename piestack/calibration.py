# ============================================================================
# calibration.py    Search timing and gain over the trim mismatch
# ============================================================================

from pathlib import Path

import numpy as np

from . import search
from .wavefile import MeasureError

CAL_CLOCK_HZ = 500e6
CAL_FLO_HZ = 1.5e9
CODES = 16
BITS = 4


# ---------------------------------------------------------------------------
# Search time from the logic
# ---------------------------------------------------------------------------

def logic_constants(source):
    """Wait counts of the search, read from the SystemVerilog."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    try:
        return search.rtl_constants(source)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def search_cycles(first_settle, select_wait):
    """clk_cal edges from the first edge after reset release to done."""
    try:
        return search.cycles_for(first_settle, select_wait)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def calibration_time(cycles, clock=CAL_CLOCK_HZ):
    """Worst time from reset release to done.

    A release inside the synchroniser's setup and hold window can be taken
    one edge late, so one more period is allowed.
    """
    return (cycles + 1) / clock


# ---------------------------------------------------------------------------
# Width tables
# ---------------------------------------------------------------------------

def code_widths_ps(untrimmed_ps, weights_ps):
    """widths[phase][code] in ps from the untrimmed width and the four bit weights."""
    weights = np.asarray(weights_ps, float)
    if weights.shape != (BITS, len(untrimmed_ps)):
        raise MeasureError("bit weights must be given for every bit of every phase")
    table = []
    for phase, width in enumerate(untrimmed_ps):
        row = []
        for code in range(CODES):
            row.append(width - sum(weights[bit, phase] for bit in range(BITS) if code >> bit & 1))
        table.append(row)
    return np.array(table)


def percent(widths_ps, flo):
    return np.asarray(widths_ps) * 1e-12 * flo * 100


# ---------------------------------------------------------------------------
# Mismatch draws
# ---------------------------------------------------------------------------

def draw_mismatch(untrimmed_ps, weights_ps, spread, count, seed):
    """Width tables, fall offsets and detector offsets, drawn per phase and per draw.

    spread holds untrimmed_sigma_ps, weight_sigma (relative to the bit
    weight), fall_sigma_pts, and the detector's parts in mV: the comparator
    trip and the reference, which the four phases share, and the slicer
    path of each phase. Fall offsets add up to zero over the four phases.
    Detector offsets have the offset bench's sign, positive when the
    detector trips at a wider pulse.
    """
    generator = np.random.default_rng(seed)
    untrimmed = np.asarray(untrimmed_ps, float)
    weights = np.asarray(weights_ps, float)
    slicer_mean = np.asarray(spread["slicer_mean_mv"], float)
    if slicer_mean.shape != untrimmed.shape:
        raise MeasureError("the slicer offset must be given for every phase")
    for _ in range(count):
        width = untrimmed + generator.normal(0, spread["untrimmed_sigma_ps"], untrimmed.shape)
        bits = weights * (1 + generator.normal(0, spread["weight_sigma"], weights.shape))
        falls = generator.normal(0, spread["fall_sigma_pts"], untrimmed.shape)
        trip = generator.normal(spread["offset_mean_mv"], spread["offset_sigma_mv"])
        reference = generator.normal(spread["reference_mean_mv"], spread["reference_sigma_mv"])
        slicers = slicer_mean + generator.normal(0, spread["slicer_sigma_mv"], untrimmed.shape)
        yield code_widths_ps(width, bits), falls - falls.mean(), trip + reference - slicers


def offset_points(offset_v, vdd):
    """Comparator offset in points of width, the average moving VDD/100 per point."""
    return offset_v / (vdd / 100)


def search_offset_pts(detector_offset_mv, vdd):
    """Offset of piestack.search, positive when it reads wider, from a detector offset in mV.

    A detector that trips at a wider pulse reads every pulse narrower.
    """
    return -offset_points(np.asarray(detector_offset_mv, float) * 1e-3, vdd)


def settling_error_pts(weights_pts, tau, first_settle, select_wait, clock=CAL_CLOCK_HZ):
    """Largest error left by the averager when a phase is next compared after a trial bit.

    Trial bit 3 is set as the phase's code-0 comparison fires, and waits
    for the other code-0 comparisons and the first settle. Each later bit
    is set when the previous decision of its phase is read and waits for
    the other three phases. The comparator samples half a cycle after the
    strobe edge.
    """
    if tau <= 0:
        raise MeasureError("averager time constant must be positive")
    first = (3 * (select_wait + 1) + first_settle + 0.5) / clock
    later = (4 * (select_wait + 1) - 1.5) / clock
    weights = np.asarray(weights_pts, float)
    errors = [np.max(weights[BITS - 1]) * np.exp(-first / tau)]
    errors += [np.max(weights[bit]) * np.exp(-later / tau) for bit in range(BITS - 1)]
    return float(max(errors))


def worst(values):
    """Smallest value and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    index = int(np.argmin(values))
    return values[index], index

# ============================================================================
# duty.py    Duty and skew errors of the four LO phases
# ============================================================================

from .kernel import PATHS, Kernel, Phase
from .wavefile import MeasureError

POINT = 0.01


# ---------------------------------------------------------------------------
# Phases at the switch gates
# ---------------------------------------------------------------------------

def phases(flo, widths_pct, rise, fall, ends_pct=None, skews_pct=None):
    """Four pulses whose falling edges are fixed and whose rising edges follow the width.

    The trim delays only the rising edge, so a narrower pulse starts later.
    ends_pct puts each falling 50% crossing after the start of its slot, by
    default at the nominal end of the slot. Skew moves a whole pulse.
    """
    if len(widths_pct) != PATHS:
        raise MeasureError(f"expected {PATHS} widths, got {len(widths_pct)}")
    period = 1 / flo
    ends = [25.0] * PATHS if ends_pct is None else ends_pct
    skews = [0.0] * PATHS if skews_pct is None else skews_pct
    pulses = []
    for phase, width in enumerate(widths_pct):
        if not 0 < width < 50:
            raise MeasureError(f"phase {phase} width {width:g}% is out of range")
        end = (phase * 25.0 + ends[phase] + skews[phase]) * POINT * period
        pulses.append(Phase(start=end - width * POINT * period, width=width * POINT * period,
                            rise=rise, fall=fall))
    return pulses


def with_phases(kernel, pulses):
    return Kernel(flo=kernel.flo, c_r=kernel.c_r, c_b=kernel.c_b, switch=kernel.switch,
                  phases=pulses, source_ohm=kernel.source_ohm, c_rf=kernel.c_rf,
                  c_bottom=kernel.c_bottom, level=kernel.level)


# ---------------------------------------------------------------------------
# Gain and bandwidth against width and position
# ---------------------------------------------------------------------------

def sweep_width(kernel, widths_pct, rise, fall, phase=None):
    """(width, gain dB, bandwidth Hz) for all phases at once, or for one phase alone."""
    rows = []
    for width in widths_pct:
        values = [25.0] * PATHS
        for index in range(PATHS):
            if phase is None or index == phase:
                values[index] = width
        model = with_phases(kernel, phases(kernel.flo, values, rise, fall))
        rows.append((width, model.gain_db(), model.bandwidth_tau_hz()))
    return rows


def sweep_skew(kernel, skews_pct, rise, fall, phase=0):
    rows = []
    for skew in skews_pct:
        values = [0.0] * PATHS
        values[phase] = skew
        model = with_phases(kernel, phases(kernel.flo, [25.0] * PATHS, rise, fall,
                                           skews_pct=values))
        rows.append((skew, model.gain_db(), model.bandwidth_tau_hz()))
    return rows


def slope(rows):
    """Gain slope in dB per point from the ends of a sweep."""
    if len(rows) < 2 or rows[-1][0] == rows[0][0]:
        raise MeasureError("a slope needs two distinct points")
    return (rows[-1][1] - rows[0][1]) / (rows[-1][0] - rows[0][0])

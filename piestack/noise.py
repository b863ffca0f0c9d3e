# ============================================================================
# noise.py    kT/C noise and noise figure with harmonic folding
# ============================================================================

# ngspice has no periodic noise analysis, so the noise figure is an estimate:
# the white channel noise that .noise gives for a switch that is on is
# applied in proportion to the switch's conductance over the LO period, and
# every source reaches the baseband through each LO harmonic of the kernel.

import numpy as np

from .kernel import PATHS, RF, NODES, baseband
from .wavefile import MeasureError

BOLTZMANN = 1.380649e-23


def ktc_noise_v(capacitance, kelvin):
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("kT/C needs a positive capacitance and temperature")
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance))


def in_phase(phasors):
    return (phasors[baseband(0)] - phasors[baseband(2)]) / 2


def folded_power(kernel, offset, orders, injection=None, modulation=None):
    """Sum over LO harmonics of |H|^2 from one source to the I output at the offset."""
    total = 0.0
    for order in orders:
        phasors = kernel.harmonic(offset + order * kernel.flo, order, injection, modulation)
        total += abs(in_phase(phasors)) ** 2
    return total


def noise_figure_db(kernel, gamma, kelvin, offset=1e6, harmonics=9):
    """Double-sideband noise figure of the I output, source and switch channel noise.

    The signal is the source noise that reaches the output through the
    fundamental (orders +1 and -1). Source noise folded from other harmonics
    counts as added noise.
    """
    if gamma <= 0 or kelvin <= 0:
        raise MeasureError("noise needs a positive gamma and temperature")
    orders = [order for order in range(-harmonics, harmonics + 1) if order]
    source_density = 4 * BOLTZMANN * kelvin * kernel.source_ohm

    fundamental = folded_power(kernel, offset, (1, -1)) * source_density
    source = folded_power(kernel, offset, orders) * source_density + (
        folded_power(kernel, offset, [0]) * source_density)

    on = 1 / kernel.switch.r_on
    switches = 0.0
    for index in range(2 * PATHS):
        injection = kernel.switch_injection(index)

        def modulation(time, index=index):
            return np.sqrt(kernel.switch_conductance(index, time) / on)

        density = 4 * BOLTZMANN * kelvin * gamma * on
        switches += folded_power(kernel, offset, orders + [0], injection, modulation) * density

    if fundamental <= 0:
        raise MeasureError("no source noise reaches the output")
    return 10 * np.log10((source + switches) / fundamental)

# ============================================================================
# noise.py    kT/C noise and noise figure with harmonic folding
# ============================================================================

# ngspice has no periodic noise analysis, so the noise figure is an estimate:
# the white channel noise that .noise gives for a switch that is on is
# applied in proportion to the switch's conductance over the LO period, the
# on-state noise of an LO driver couples through the gate capacitance of its
# switches, and every source reaches the baseband through each LO harmonic
# of the kernel.

import numpy as np

from .kernel import PATHS, baseband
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


def driver_injection(kernel, phase):
    """Nodes that one LO driver reaches through half the gate capacitance of its two switches."""
    vector = kernel.switch_injection(phase) + kernel.switch_injection(PATHS + (phase + 2) % PATHS)
    vector[baseband((phase + 2) % PATHS)] *= -1
    return vector


def driver_power(kernel, offset, orders, phase, gate_c, density):
    """Folded power of one driver's noise, coupled as a current j omega C_g/2 v_n while on."""
    on = 1 / kernel.switch.r_on
    injection = driver_injection(kernel, phase)

    def modulation(time):
        return kernel.switch_conductance(phase, time) / on

    total = 0.0
    for order in orders:
        frequency = offset + order * kernel.flo
        phasors = kernel.harmonic(frequency, order, injection, modulation)
        total += abs(in_phase(phasors)) ** 2 * (2 * np.pi * frequency * gate_c / 2) ** 2
    return total * density


def noise_figure_db(kernel, gamma, kelvin, offset=1e6, harmonics=9, gate_c=0.0, lo_noise=0.0):
    """Double-sideband noise figure of the I output from source, switch and driver noise.

    The signal is the source noise that reaches the output through the
    fundamental (orders +1 and -1). Source noise folded from other harmonics
    counts as added noise. lo_noise is the on-state voltage density of a
    driver output, taken as white.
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

    drivers = sum(driver_power(kernel, offset, orders, phase, gate_c, lo_noise ** 2)
                  for phase in range(PATHS)) if gate_c > 0 and lo_noise > 0 else 0.0

    if fundamental <= 0:
        raise MeasureError("no source noise reaches the output")
    return 10 * np.log10((source + switches + drivers) / fundamental)

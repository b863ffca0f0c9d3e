# ============================================================================
# kernel.py    Charge-sharing transfer function of the four-path kernel
# ============================================================================

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .wavefile import MeasureError

PATHS = 4
NODES = 1 + 2 * PATHS
RF = 0
EDGE_SLICES = 6


def bottom(path):
    return 1 + path


def baseband(path):
    return 1 + PATHS + path


# ---------------------------------------------------------------------------
# Kernel parameters
# ---------------------------------------------------------------------------

@dataclass
class Switch:
    """Switch conductance against gate voltage, from a table or a square law fit."""
    r_on: float
    vdd: float
    threshold: float = 0.0
    gate: np.ndarray = None
    conductance: np.ndarray = None
    source: np.ndarray = None
    source_conductance: np.ndarray = None

    def siemens(self, gate_voltage, level=0.0):
        """Conductance at a gate voltage, with the channel at a signal level against ground."""
        if self.gate is not None:
            value = float(np.interp(gate_voltage, self.gate, self.conductance, left=0.0))
        elif gate_voltage <= self.threshold:
            value = 0.0
        else:
            value = (gate_voltage - self.threshold) / ((self.vdd - self.threshold) * self.r_on)
        if level and self.source is not None:
            reference = np.interp(0.0, self.source, self.source_conductance)
            value *= float(np.interp(level, self.source, self.source_conductance)) / reference
        return value


@dataclass
class Phase:
    """One LO pulse at the switch gates: start of the 50% crossing, 50% width, 10 to 90% edges."""
    start: float
    width: float
    rise: float
    fall: float


@dataclass
class Kernel:
    flo: float
    c_r: float
    c_b: float
    switch: Switch
    phases: list
    source_ohm: float = 50.0
    c_rf: float = 0.0
    c_bottom: float = 0.0
    level: float = 0.0
    _segments: list = field(default=None, repr=False)

    # ------------------------------------------------------------ schedule
    @property
    def period(self):
        return 1.0 / self.flo

    def gate_voltage(self, phase, time):
        """Trapezoid gate wave of one phase, folded into the period."""
        pulse = self.phases[phase]
        vdd = self.switch.vdd
        ramp_up = pulse.rise / 0.8
        ramp_down = pulse.fall / 0.8
        offset = (time - pulse.start + ramp_up / 2) % self.period
        top = pulse.width - ramp_up / 2 - ramp_down / 2
        if offset < ramp_up:
            return vdd * offset / ramp_up
        if offset < ramp_up + top:
            return vdd
        if offset < ramp_up + top + ramp_down:
            return vdd * (1 - (offset - ramp_up - top) / ramp_down)
        return 0.0

    def breakpoints(self):
        points = [0.0, self.period]
        for pulse in self.phases:
            ramp_up = pulse.rise / 0.8
            ramp_down = pulse.fall / 0.8
            up = pulse.start - ramp_up / 2
            down = pulse.start + pulse.width - ramp_down / 2
            for begin, length in ((up, ramp_up), (down, ramp_down)):
                for k in range(EDGE_SLICES + 1):
                    points.append((begin + length * k / EDGE_SLICES) % self.period)
        points = np.unique(np.round(np.array(points) / self.period, 12)) * self.period
        return points

    def capacitance(self):
        matrix = np.zeros((NODES, NODES))
        matrix[RF, RF] = self.c_rf + PATHS * self.c_r
        for path in range(PATHS):
            node = bottom(path)
            matrix[node, node] = self.c_r + self.c_bottom
            matrix[RF, node] = matrix[node, RF] = -self.c_r
            matrix[baseband(path), baseband(path)] = self.c_b
        return matrix

    def conductance(self, time):
        matrix = np.zeros((NODES, NODES))
        matrix[RF, RF] = 1.0 / self.source_ohm
        for path in range(PATHS):
            node, out = bottom(path), baseband(path)
            ground = self.switch.siemens(self.gate_voltage(path, time))
            transfer = self.switch.siemens(self.gate_voltage((path + 2) % PATHS, time), self.level)
            matrix[node, node] += ground + transfer
            matrix[out, out] += transfer
            matrix[node, out] -= transfer
            matrix[out, node] -= transfer
        return matrix

    def segments(self):
        """(start, length, A, exp(A length)) of every piece of the period."""
        if self._segments is None:
            for name in ("c_r", "c_b", "c_rf", "c_bottom"):
                if not getattr(self, name) > 0:
                    raise MeasureError(f"kernel {name} must be positive")
            if not self.switch.r_on > 0 or not self.flo > 0:
                raise MeasureError("kernel needs a positive R_on and fLO")
            inverse = np.linalg.inv(self.capacitance())
            points = self.breakpoints()
            self._segments = []
            for begin, end in zip(points[:-1], points[1:]):
                state = -inverse @ self.conductance((begin + end) / 2)
                self._segments.append((begin, end - begin, state, expm(state * (end - begin))))
            self._forcing = inverse[:, RF] / self.source_ohm
            self._inverse = inverse
        return self._segments

    # ------------------------------------------------------------ responses
    def switch_conductance(self, index, time):
        """Switches 0 to 3 ground the bottom plates, 4 to 7 transfer them to baseband."""
        path = index % PATHS
        if index < PATHS:
            return self.switch.siemens(self.gate_voltage(path, time))
        return self.switch.siemens(self.gate_voltage((path + 2) % PATHS, time), self.level)

    def switch_injection(self, index):
        vector = np.zeros(NODES)
        vector[bottom(index % PATHS)] = 1.0
        if index >= PATHS:
            vector[baseband(index % PATHS)] = -1.0
        return vector

    def harmonic(self, frequency, order, injection=None, modulation=None):
        """Baseband phasor of every node at frequency - order fLO.

        The input is a unit EMF tone by default, or a unit current into the
        injection vector scaled in each piece of the period by modulation(time).
        """
        omega = 2 * np.pi * frequency
        shift = 2 * np.pi * order * self.flo
        delta = omega - shift
        if abs(delta) < 1e-9 * omega:
            raise MeasureError("the output frequency must not be zero")
        identity = np.eye(NODES)
        segments = self.segments()

        # periodic state of z = x exp(-j omega t)
        monodromy = identity.astype(complex)
        constant = np.zeros(NODES, complex)
        pieces = []
        for begin, length, state, propagator in segments:
            if injection is None:
                forcing = self._forcing
            else:
                scale = 1.0 if modulation is None else modulation(begin + length / 2)
                forcing = self._inverse @ injection * scale
            mixing = state - 1j * omega * identity
            particular = np.linalg.solve(mixing, forcing)
            step = propagator * np.exp(-1j * omega * length)
            pieces.append((begin, length, state, propagator, particular))
            monodromy = step @ monodromy
            constant = step @ (constant + particular) - particular
        start = np.linalg.solve(identity - monodromy, constant)

        # average of z exp(j order wLO t) over the period
        total = np.zeros(NODES, complex)
        value = start
        for begin, length, state, propagator, particular in pieces:
            offset = state - 1j * delta * identity
            integral = np.linalg.solve(offset, propagator * np.exp(-1j * delta * length) - identity)
            if order:
                rotation = (np.exp(1j * shift * length) - 1) / (1j * shift)
            else:
                rotation = length
            total += np.exp(1j * shift * begin) * (integral @ (value + particular)
                                                   - particular * rotation)
            value = propagator * np.exp(-1j * omega * length) @ (value + particular) - particular
        return total / self.period

    def paths(self, frequency, order):
        phasors = self.harmonic(frequency, order)
        return [phasors[baseband(path)] for path in range(PATHS)]

    def gain(self, offset):
        """Mean I/Q envelope of a tone at fLO + offset over the EMF amplitude."""
        return envelope_mean(*quadrature(self.paths(self.flo + offset, 1)))

    def gain_db(self, offset=1e6):
        return 20 * np.log10(self.gain(offset))

    def even_mode(self, offset):
        """Per-path even mode of a tone at 2fLO + offset over the EMF amplitude."""
        bb0, bb1, bb2, bb3 = self.paths(2 * self.flo + offset, 2)
        return abs(((bb0 + bb2) - (bb1 + bb3)) / 4)

    def rejection_db(self, offset=10e6, reference=1e6):
        return 20 * np.log10(self.gain(reference) / self.even_mode(offset))

    def envelope_tau(self):
        """Time constant of the slowest natural mode, the envelope's rise after a tone starts."""
        monodromy = np.eye(NODES)
        for _, _, _, propagator in self.segments():
            monodromy = propagator @ monodromy
        slowest = float(np.max(np.abs(np.linalg.eigvals(monodromy))))
        if not 0 < slowest < 1:
            raise MeasureError(f"kernel is not stable (largest multiplier {slowest:g})")
        return -self.period / np.log(slowest)

    def bandwidth_tau_hz(self):
        return 1 / (2 * np.pi * self.envelope_tau())

    def bandwidth_3db_hz(self, reference=0.1e6):
        """Offset at which the steady-state gain falls 3 dB below its value near fLO."""
        level = self.gain(reference) / np.sqrt(2)
        low, high = reference, reference
        while self.gain(high) > level:
            low, high = high, high * 2
            if high > self.flo / 4:
                raise MeasureError("the gain does not fall 3 dB below fLO/4")
        return brentq(lambda offset: self.gain(offset) - level, low, high, xtol=1e3)


# ---------------------------------------------------------------------------
# I/Q readout
# ---------------------------------------------------------------------------

def quadrature(paths):
    bb0, bb1, bb2, bb3 = paths
    return (bb0 - bb2) / 2, (bb1 - bb3) / 2


def envelope_mean(in_phase, quad, points=256):
    """Mean of sqrt(I^2 + Q^2) over one baseband cycle of two real tones given as phasors."""
    angle = 2 * np.pi * np.arange(points) / points
    rotation = np.exp(1j * angle)
    return float(np.mean(np.hypot((in_phase * rotation).real, (quad * rotation).real)))


# ---------------------------------------------------------------------------
# Design equations
# ---------------------------------------------------------------------------

def ideal_gain():
    """Mixing-region gain of the fundamental, 4 sqrt(2) / pi."""
    return 4 * np.sqrt(2) / np.pi


def equation_bandwidth_hz(source_ohm, c_b, paths=PATHS):
    """-3 dB bandwidth of the odd responses, (4 N R_s C_B)^-1 in rad/s."""
    return 1 / (2 * np.pi * 4 * paths * source_ohm * c_b)


def equation_rejection(c_r, c_b):
    """Even response at 2fLO against the fundamental, C_R / (4 sqrt(2) C_B)."""
    return c_r / (4 * np.sqrt(2) * c_b)


def ideal_phases(flo, duty=0.25, edge=1e-15):
    period = 1 / flo
    return [Phase(start=k * period / 4, width=duty * period, rise=edge, fall=edge)
            for k in range(PATHS)]

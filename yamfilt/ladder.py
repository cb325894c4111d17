"""Ladder synthesis of the yamfilt gm-C filter.

The filter simulates a doubly terminated third-order elliptic LC ladder
(shunt C1, series L2 parallel C2, shunt C3) with three identical
multiple-input OTAs. Node voltages are differential and capacitances are
grounded-equivalent: a node capacitance C is drawn as a floating C/2 across
the node, and the coupling C2 as one capacitor C2 on each side from v1 to v3.
The unit-input transconductance g belongs to the same half circuit. For one
unit of divider weight, i(outp) - i(outn) = g * (v(inp) - v(inn)), which is
twice the current into outp per volt of differential input. The node
equations are then C dv/dt = g * sum(w * v).
"""

import argparse
import functools
import itertools
import math
import shlex
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize, signal

ORDER = 3
RIPPLE_DB = 0.5
STOPBAND_DB = 35.0
CUTOFF_HZ = 150.0
CUTOFF_DROP_DB = 3.0
REFERENCE_HZ = 10.0
STOPBAND_HZ = 450.0
WEIGHTS = (2, 1, 1)

LADDER_NODES = ("v1", "vl", "v3")
INPUT_NODES = ("in",) + LADDER_NODES

# One entry per OTA, inputs 1 (heavy) to 3, each (node, sign). The dividers
# of ota1 and ota2 couple the input into v1 with opposite signs, and those of
# ota2 and ota3 couple it into v3 with opposite signs, so the capacitive
# feedthrough cancels and the loaded filter can meet the target exactly.
# Wirings with lower unloaded peaks keep a stopband floor near -40 dB from
# that feedthrough, or lose a drawn capacitor once the loads are in.
CHOSEN_WIRING = (
    (("v1", -1), ("in", 1), ("vl", -1)),
    (("v1", 1), ("in", 1), ("v3", -1)),
    (("vl", 1), ("in", -1), ("v3", -1)),
)

KNOWN_STARTS = {CHOSEN_WIRING: (1.437, 1.729, 1.310, 0.591, 0.336)}

# the scaled conditions also vanish as elements run off to infinity, so such roots are dropped
SEARCH_LOG_LIMIT = math.log(1e3)

# nodes that each OTA may read, in the order of the ladder it simulates
OTA_SOURCES = (("in", "v1", "vl"), ("in", "v1", "v3"), ("in", "vl", "v3"))

MIM_AREA_CAP = 2e-15
MIM_DELTA_UM = 0.15
MIM_UNIT_UM = 25.0
MIM_MIN_UM = 2.0
MIM_GRID_UM = 0.01
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"

# elliptic prototype

def _prototype_unscaled():
    return signal.ellip(ORDER, RIPPLE_DB, STOPBAND_DB, 1.0, analog=True, output="zpk")


def _zpk_gain_db(zeros, poles, gain, omega):
    s = 1j * np.asarray(omega, dtype=float)
    h = gain * np.prod(s[..., None] - zeros, axis=-1) / np.prod(s[..., None] - poles, axis=-1)
    return 20 * np.log10(np.abs(h))


@functools.lru_cache(maxsize=None)
def _prototype_cached():
    zeros, poles, gain = _prototype_unscaled()
    scale = 1.0
    for _ in range(20):
        reference = REFERENCE_HZ / CUTOFF_HZ * scale
        level = _zpk_gain_db(zeros, poles, gain, reference) - CUTOFF_DROP_DB
        new_scale = optimize.brentq(
            lambda w: _zpk_gain_db(zeros, poles, gain, w) - level, 0.5, 2.0, xtol=1e-15)
        if abs(new_scale - scale) < 1e-14:
            break
        scale = new_scale
    return zeros / scale, poles / scale, gain / scale ** (len(poles) - len(zeros))


def prototype():
    """Zeros, poles and gain of the target, with frequency in units of w3.

    w3 is the cutoff in rad/s, taken 3 dB below the gain at 10 Hz rather than
    below the DC gain.
    """
    zeros, poles, gain = _prototype_cached()
    return zeros.copy(), poles.copy(), gain


def target_coefficients():
    """Numerator and denominator of the target, monic denominator, s in units of w3."""
    zeros, poles, gain = prototype()
    return np.real(gain * np.poly(zeros)), np.real(np.poly(poles))


def target_response(frequency_hz, cutoff_hz=CUTOFF_HZ):
    numerator, denominator = target_coefficients()
    s = 1j * np.asarray(frequency_hz, dtype=float) / cutoff_hz
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def notch_hz(cutoff_hz=CUTOFF_HZ):
    zeros, _, _ = prototype()
    return float(np.max(np.abs(zeros.imag))) * cutoff_hz


def stopband_edge_hz(cutoff_hz=CUTOFF_HZ):
    """First frequency above the cutoff where the target reaches the stopband attenuation."""
    zeros, poles, gain = prototype()
    omega = optimize.brentq(
        lambda w: _zpk_gain_db(zeros, poles, gain, w) + STOPBAND_DB, 1.0, notch_hz(1.0) * 0.999999)
    return omega * cutoff_hz


# lc ladder

def _mirror(polynomial):
    """p(-s) from p(s)."""
    return polynomial * (-1.0) ** np.arange(len(polynomial) - 1, -1, -1)


def lc_ladder():
    """Element values of the doubly terminated LC prototype, R = 1 and w3 = 1.

    The input admittance comes from the reflection coefficient. C1 is removed
    so that the rest has its zero at the notch, the tank L2, C2 is taken out as
    the pole that this leaves, and C3 is what remains beside the load.
    """
    numerator, denominator = target_coefficients()
    product = np.polysub(np.polymul(denominator, _mirror(denominator)),
                         np.polymul(numerator, _mirror(numerator)))
    product = np.concatenate([np.zeros(7 - len(product)), product])
    k_square = -product[0]
    wr_square = -product[2] / (2 * k_square)
    if k_square <= 0 or wr_square <= 0 or abs(product[6]) > 1e-9:
        raise ValueError("target has no equally terminated ladder of this form")
    wz = notch_hz(1.0)

    for sign in (1.0, -1.0):
        reflection = sign * math.sqrt(k_square) * np.array([1.0, 0.0, wr_square, 0.0])
        top = np.polysub(denominator, reflection)
        bottom = np.polyadd(denominator, reflection)

        def admittance(s):
            return np.polyval(top, s) / np.polyval(bottom, s)

        def slope(s):
            return (np.polyval(np.polyder(top), s) * np.polyval(bottom, s)
                    - np.polyval(top, s) * np.polyval(np.polyder(bottom), s)) / np.polyval(bottom, s) ** 2

        notch = 1j * wz
        c1 = (admittance(notch) / notch).real
        c2 = ((slope(notch) - c1) / 2).real
        if c1 <= 0 or c2 <= 0:
            continue
        l2 = 1.0 / (wz ** 2 * c2)

        def remainder(s):
            return 1.0 / (1.0 / (admittance(s) - s * c1) - s / c2 / (s ** 2 + wz ** 2))

        c3 = (remainder(1.0) - 1.0).real
        if c3 > 0 and abs(remainder(2.0) - 1.0 - 2.0 * c3) < 1e-9:
            return {"c1": c1, "c2": c2, "l2": l2, "c3": c3}
    raise ValueError("ladder extraction gave a negative or inconsistent element")


def lc_response(elements, frequency_hz, cutoff_hz=CUTOFF_HZ):
    """Twice v3 over the source voltage of the LC ladder, by nodal analysis."""
    s = 1j * np.atleast_1d(np.asarray(frequency_hz, dtype=float)) / cutoff_hz
    series = 1.0 / (1.0 / (s * elements["l2"]) + s * elements["c2"])
    y11 = 1.0 + s * elements["c1"] + 1.0 / series
    y33 = 1.0 + s * elements["c3"] + 1.0 / series
    y13 = -1.0 / series
    v3 = -y13 / (y11 * y33 - y13 ** 2)
    return 2.0 * v3


# gm-c model

@dataclass(frozen=True)
class Loads:
    """Parasitics of the filter, SI units.

    gout is the output conductance of each OTA on the same half circuit as g.
    port is the capacitance to ground of a heavy and of a light divider input,
    beside the divider itself (its wells, wiring and the units' bottom plates).
    A source resistance of zero drives the input nodes from an ideal source.
    """
    cu: float = 1e-12
    cp: float = 0.5e-12
    cout: float = 0.1e-12
    gout: tuple = (0.0, 0.0, 0.0)
    source_resistance: float = 1e6
    load: float = 2e-12
    port: tuple = (0.0, 0.0)


IDEAL_LOADS = Loads(cu=0.0, cp=0.0, cout=0.0, gout=(0.0, 0.0, 0.0), source_resistance=0.0, load=0.0, port=(0.0, 0.0))


@dataclass(frozen=True)
class Ladder:
    """A gm-C ladder. c1, c2, c3 and cl are the drawn grounded-equivalent values in farads."""
    c1: float
    c2: float
    c3: float
    cl: float
    g1: float
    g2: float
    g3: float
    loads: Loads = field(default_factory=Loads)
    wiring: tuple = CHOSEN_WIRING

    @property
    def unit(self):
        return self.g1 / (2 * math.pi * CUTOFF_HZ)


def _add_capacitor(matrix, first, second, value, sign=1):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= sign * value
    matrix[second, first] -= sign * value


def _passive_matrices(ladder):
    """Capacitance and output conductance matrices on in, v1, vl, v3 in units of g1/w3 and g1.

    The bulk nodes of the three dividers carry only capacitance, so they are
    eliminated exactly: every bulk voltage is a fixed mix of the node voltages,
    and each input's share of its OTA's bulk transconductance is its weight
    times the unit-input gm (_transconductance_matrix).
    """
    unit = ladder.unit
    loads = ladder.loads
    count = len(INPUT_NODES)
    capacitance = np.zeros((count + 3, count + 3))
    conductance = np.zeros((count, count))

    capacitance[1, 1] += ladder.c1 / unit
    capacitance[2, 2] += ladder.cl / unit
    capacitance[3, 3] += ladder.c3 / unit
    _add_capacitor(capacitance, 1, 3, ladder.c2 / unit)
    for node in (1, 2, 3):
        capacitance[node, node] += loads.cout / unit
    capacitance[3, 3] += loads.load / unit
    for k in range(3):
        conductance[k + 1, k + 1] += loads.gout[k] / ladder.g1
    for inputs in ladder.wiring:
        for weight, (node, _) in zip(WEIGHTS, inputs):
            capacitance[_INDEX[node], _INDEX[node]] += loads.port[0 if weight == max(WEIGHTS) else 1] / unit

    if loads.cu > 0:
        bulk = count + np.arange(3)
        for k, inputs in enumerate(ladder.wiring):
            for weight, (node, sign) in zip(WEIGHTS, inputs):
                _add_capacitor(capacitance, bulk[k], _INDEX[node], weight * loads.cu / unit, sign)
            capacitance[bulk[k], bulk[k]] += loads.cp / unit
        mixing = -np.linalg.solve(capacitance[count:, count:], capacitance[count:, :count])
        reduced = capacitance[:count, :count] + capacitance[:count, count:] @ mixing
    else:
        if loads.cp > 0:
            raise ValueError("cp needs a nonzero cu")
        reduced = capacitance[:count, :count]
    return reduced, conductance


def _unit_gains(ladder):
    return np.array([[ladder.g1, ladder.g2, ladder.g3]]).T.repeat(len(WEIGHTS), axis=1)


def _reduced_matrices(ladder):
    """Capacitance and conductance matrices on in, v1, vl, v3 in units of g1/w3 and g1."""
    capacitance, conductance = _passive_matrices(ladder)
    return capacitance, conductance + _transconductance_matrix(ladder, _unit_gains(ladder))


_INDEX = {name: k for k, name in enumerate(INPUT_NODES)}


def _transconductance_matrix(ladder, transconductance):
    """Rows of the OTAs' input transconductance in units of g1.

    transconductance[..., k, j] is the gm per unit of divider weight of input j
    of OTA k, in the order of the wiring, heavy input first. A leading axis
    gives one matrix for each frequency.
    """
    transconductance = np.asarray(transconductance)
    matrix = np.zeros(transconductance.shape[:-2] + (len(INPUT_NODES),) * 2, dtype=transconductance.dtype)
    for k, inputs in enumerate(ladder.wiring):
        for j, (weight, (node, sign)) in enumerate(zip(WEIGHTS, inputs)):
            matrix[..., k + 1, _INDEX[node]] -= sign * weight * transconductance[..., k, j] / ladder.g1
    return matrix


def _nodal_matrix(ladder, s, transconductance=None, output_admittance=None, input_admittance=None):
    """s C + G at each normalised frequency s, with the source conductance on the input node.

    Measured transconductances (frequency, OTA, input) and output admittances
    (frequency, OTA), both in siemens, replace the ladder's own gm and gout
    where they are given; the loads' cout and gout must then be zero, since
    the measured admittance holds them. Measured input admittances (frequency,
    OTA, input, driven input) stand for the dividers and ports, whose loads
    must then be zero. Inputs are in the order of the wiring.
    """
    capacitance, conductance = _passive_matrices(ladder)
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    if transconductance is None:
        transconductance = _unit_gains(ladder)
    matrix = s[:, None, None] * capacitance + conductance + _transconductance_matrix(ladder, transconductance)
    if output_admittance is not None:
        if any(ladder.loads.gout) or ladder.loads.cout:
            raise ValueError("measured output admittances replace gout and cout, which must be zero")
        for k in range(3):
            matrix[:, k + 1, k + 1] += np.asarray(output_admittance)[:, k] / ladder.g1
    if input_admittance is not None:
        if ladder.loads.cu or ladder.loads.cp or any(ladder.loads.port):
            raise ValueError("measured input admittances replace cu, cp and port, which must be zero")
        input_admittance = np.asarray(input_admittance)
        for k, inputs in enumerate(ladder.wiring):
            for j, (node, sign) in enumerate(inputs):
                for m, (driven, driven_sign) in enumerate(inputs):
                    matrix[:, _INDEX[node], _INDEX[driven]] += (
                        sign * driven_sign * input_admittance[:, k, j, m] / ladder.g1)
    resistance = ladder.loads.source_resistance
    if resistance > 0:
        matrix[:, 0, 0] += 1.0 / (resistance * ladder.g1)
    return matrix


def _solve_nodes(ladder, s, *admittances):
    """Node voltages over the source voltage at normalised complex frequencies s."""
    matrix = _nodal_matrix(ladder, s, *admittances)
    resistance = ladder.loads.source_resistance
    if resistance > 0:
        rhs = np.zeros(matrix.shape[:2], dtype=complex)
        rhs[:, 0] = 1.0 / (resistance * ladder.g1)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]
    rest = np.linalg.solve(matrix[:, 1:, 1:], -matrix[:, 1:, :1])[..., 0]
    return np.concatenate([np.ones((len(matrix), 1), dtype=complex), rest], axis=1)


def _characteristic(ladder, s):
    """Determinant of the nodal matrix, scaled by its value at s = 3."""
    matrix = _nodal_matrix(ladder, [s, 3.0])
    if ladder.loads.source_resistance <= 0:
        matrix = matrix[:, 1:, 1:]
    determinant = np.linalg.det(matrix)
    return determinant[0] / determinant[1]


def poles(ladder):
    """Poles of the model in rad/s."""
    capacitance, conductance = _reduced_matrices(ladder)
    resistance = ladder.loads.source_resistance
    if resistance > 0:
        conductance = conductance.copy()
        conductance[0, 0] += 1.0 / (resistance * ladder.g1)
        if capacitance[0, 0] == 0:
            capacitance, conductance = capacitance[1:, 1:], conductance[1:, 1:]
    else:
        capacitance, conductance = capacitance[1:, 1:], conductance[1:, 1:]
    values = np.linalg.eigvals(np.linalg.solve(capacitance, -conductance))
    return values * 2 * math.pi * CUTOFF_HZ


def response(ladder, frequency_hz, *admittances):
    """Transfer function v3/vin and the node responses v1, vl, v3 against vin.

    vin is the source voltage ahead of the source resistance. Measured
    transconductances and output and input admittances go in as in _nodal_matrix.
    """
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    nodes = _solve_nodes(ladder, 1j * frequency / CUTOFF_HZ, *admittances)
    responses = {name: nodes[:, k + 1] for k, name in enumerate(LADDER_NODES)}
    return responses["v3"], responses


def transimpedance(ladder, frequency_hz, *admittances):
    """v3 over a differential current into v1, vl and v3, in ohms, one column each.

    The input source is at zero, so its resistance stays on the input node.
    """
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    matrix = _nodal_matrix(ladder, 1j * frequency / CUTOFF_HZ, *admittances)
    if ladder.loads.source_resistance <= 0:
        matrix = matrix[:, 1:, 1:]
        nodes = np.arange(3)
    else:
        nodes = np.arange(1, 4)
    inverse = np.linalg.inv(matrix)
    return inverse[:, nodes[-1], :][:, nodes] / ladder.g1


def gain_db(ladder, frequency_hz=REFERENCE_HZ):
    h, _ = response(ladder, [frequency_hz])
    return float(20 * np.log10(abs(h[0])))


def attenuation_db(ladder, frequency_hz=STOPBAND_HZ, reference_hz=REFERENCE_HZ):
    """Attenuation at frequency_hz relative to the gain at reference_hz, positive in the stopband."""
    return gain_db(ladder, reference_hz) - gain_db(ladder, frequency_hz)


def cutoff_hz(ladder, reference_hz=REFERENCE_HZ, drop_db=CUTOFF_DROP_DB):
    """First frequency above reference_hz where the gain is drop_db below the gain there."""
    level = gain_db(ladder, reference_hz) - drop_db
    frequency = np.geomspace(reference_hz, 100 * reference_hz, 2001)
    h, _ = response(ladder, frequency)
    below = np.nonzero(20 * np.log10(np.abs(h)) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no cutoff between %g Hz and %g Hz" % (reference_hz, 100 * reference_hz))
    low, high = frequency[below[0] - 1], frequency[below[0]]
    return optimize.brentq(lambda f: gain_db(ladder, f) - level, low, high, xtol=1e-9)


def peaks(ladder, low_hz=1.0, high_hz=1500.0):
    """Largest |v1/vin| and |vl/vin| over frequency."""
    frequency = np.geomspace(low_hz, high_hz, 3001)
    _, nodes = response(ladder, frequency)
    result = {}
    for name in ("v1", "vl"):
        magnitude = np.abs(nodes[name])
        k = int(np.argmax(magnitude))
        low, high = frequency[max(k - 1, 0)], frequency[min(k + 1, len(frequency) - 1)]
        best = optimize.minimize_scalar(
            lambda f: -abs(response(ladder, [f])[1][name][0]), bounds=(low, high), method="bounded",
            options={"xatol": 1e-6})
        result[name] = max(-best.fun, magnitude[k])
    return result


# synthesis

@functools.lru_cache(maxsize=None)
def _target_points():
    zeros, target_poles, _ = _prototype_cached()
    real_pole = target_poles[np.argmin(np.abs(target_poles.imag))].real
    complex_pole = target_poles[np.argmax(target_poles.imag)]
    return real_pole, complex_pole, 1j * np.max(np.abs(zeros.imag))


def _conditions(ladder):
    """Pole and notch errors of a ladder against the target, five real numbers."""
    real_pole, complex_pole, notch = _target_points()
    at_real = _characteristic(ladder, real_pole)
    at_complex = _characteristic(ladder, complex_pole)
    at_notch = _solve_nodes(ladder, notch)[0, 3]
    return np.array([at_real.real, at_complex.real, at_complex.imag, at_notch.real, at_notch.imag])


def _with_unknowns(ladder, values):
    unit = ladder.unit
    c1, c2, c3, cl, g3 = values
    return replace(ladder, c1=c1 * unit, c2=c2 * unit, c3=c3 * unit, cl=cl * unit, g3=g3 * ladder.g1)


def _unknowns(ladder):
    unit = ladder.unit
    return np.array([ladder.c1 / unit, ladder.c2 / unit, ladder.c3 / unit, ladder.cl / unit,
                     ladder.g3 / ladder.g1])


def _least_squares(function, start, tolerance, evaluations=2000):
    result = optimize.least_squares(function, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                                    max_nfev=evaluations)
    return result.x, bool(np.all(np.isfinite(result.fun))) and float(np.max(np.abs(result.fun))) < tolerance


def _solve(start, tolerance=1e-11):
    values, converged = _least_squares(lambda x: _conditions(_with_unknowns(start, x)), _unknowns(start),
                                       tolerance)
    return _with_unknowns(start, values), converged


class _IdealSystem:
    """Node matrices of the unloaded ladder for one wiring, with g1 = g2 = 1 and s in units of w3.

    The matrices are linear in c1, c2, c3, cl and g3, so they are kept as parts
    to make the wiring search fast.
    """

    def __init__(self, wiring):
        index = {name: k for k, name in enumerate(LADDER_NODES)}
        self.parts = np.zeros((4, 3, 3))
        self.parts[0, 0, 0] = 1.0
        self.parts[1] = [[1.0, 0.0, -1.0], [0.0, 0.0, 0.0], [-1.0, 0.0, 1.0]]
        self.parts[2, 2, 2] = 1.0
        self.parts[3, 1, 1] = 1.0
        self.conductance = np.zeros((2, 3, 3))
        self.drive = np.zeros((2, 3))
        for k, inputs in enumerate(wiring):
            part = 1 if k == 2 else 0
            for weight, (node, sign) in zip(WEIGHTS, inputs):
                if node == "in":
                    self.drive[part, k] += sign * weight
                else:
                    self.conductance[part, k, index[node]] -= sign * weight

    def matrices(self, values):
        capacitance = np.tensordot(values[:4], self.parts, axes=1)
        conductance = self.conductance[0] + values[4] * self.conductance[1]
        drive = self.drive[0] + values[4] * self.drive[1]
        return capacitance, conductance, drive

    def dc_gain(self):
        _, conductance, drive = self.matrices(np.ones(5))
        if abs(np.linalg.det(conductance)) < 1e-9:
            return None
        return float(np.linalg.solve(conductance, drive)[2])

    def conditions(self, values):
        capacitance, conductance, drive = self.matrices(values)
        real_pole, complex_pole, notch = _target_points()
        scale = np.linalg.det(3.0 * capacitance + conductance)
        at_real = np.linalg.det(real_pole * capacitance + conductance) / scale
        at_complex = np.linalg.det(complex_pole * capacitance + conductance) / scale
        at_notch = np.linalg.solve(notch * capacitance + conductance, drive.astype(complex))[2]
        return np.array([at_real, at_complex.real, at_complex.imag, at_notch.real, at_notch.imag])


@dataclass(frozen=True)
class Solution:
    """An unloaded solution in units of g1/w3 and g1, with its internal peaks."""
    wiring: tuple
    c1: float
    c2: float
    c3: float
    cl_per_g2: float
    g3: float
    peak_v1: float
    peak_vl: float
    vl_at_reference: float

    def values(self):
        return (self.c1, self.c2, self.c3, self.cl_per_g2, self.g3)

    def ladder(self, g1=1.0, g2_ratio=1.0, loads=IDEAL_LOADS):
        unit = g1 / (2 * math.pi * CUTOFF_HZ)
        return Ladder(c1=self.c1 * unit, c2=self.c2 * unit, c3=self.c3 * unit,
                      cl=self.cl_per_g2 * g2_ratio * unit, g1=g1, g2=g2_ratio * g1,
                      g3=self.g3 * g1, loads=loads, wiring=self.wiring)


def _describe(wiring, values):
    ladder = _with_unknowns(Ladder(0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, loads=IDEAL_LOADS, wiring=wiring), values)
    top = peaks(ladder)
    _, nodes = response(ladder, [REFERENCE_HZ])
    c1, c2, c3, cl, g3 = (float(value) for value in values)
    return Solution(wiring=wiring, c1=c1, c2=c2, c3=c3, cl_per_g2=cl, g3=g3, peak_v1=float(top["v1"]),
                    peak_vl=float(top["vl"]), vl_at_reference=float(abs(nodes["vl"][0])))


def _random_starts(generator, count):
    return [np.exp(generator.uniform(math.log(0.05), math.log(20.0), 5)) for _ in range(count)]


def _ideal_roots(wiring, starts):
    system = _IdealSystem(wiring)
    gain = system.dc_gain()
    if gain is None or abs(gain - 1.0) > 1e-9:
        return []
    found = []
    for start in starts:
        with np.errstate(all="ignore"):
            try:
                logs, converged = _least_squares(lambda x: system.conditions(np.exp(x)), np.log(start), 1e-10,
                                                 evaluations=300)
            except (np.linalg.LinAlgError, ValueError):
                continue
        values = np.exp(logs)
        if not converged or np.any(np.abs(logs) > SEARCH_LOG_LIMIT):
            continue
        if any(np.allclose(values, other, rtol=1e-6) for other in found):
            continue
        capacitance, conductance, _ = system.matrices(values)
        try:
            stable = np.max(np.real(np.linalg.eigvals(np.linalg.solve(capacitance, -conductance)))) < 0
        except np.linalg.LinAlgError:
            continue
        if stable:
            found.append(values)
    return found


def solve_ideal(wiring=CHOSEN_WIRING, start=None):
    """Unloaded solution of one wiring, near start when it is given.

    Only CL/g2 enters the transfer function, because nothing but ota2 and CL
    sits on vl, so g2 is fixed at g1 here and chosen freely later. Without a
    start, the lowest-peak solution of a random search is returned.
    """
    start = KNOWN_STARTS.get(wiring) if start is None else start
    if start is not None:
        roots = _ideal_roots(wiring, [np.asarray(start, dtype=float)])
    else:
        roots = _ideal_roots(wiring, _random_starts(np.random.default_rng(1), 64))
    if not roots:
        raise ValueError("no unloaded solution for wiring %s" % wiring_text(wiring))
    return min((_describe(wiring, values) for values in roots), key=lambda item: max(item.peak_v1, item.peak_vl))


def wirings():
    """Every sign and heavy-input placement, with vl oriented so that ota3 reads +vl.

    C2 is kept uncrossed. Crossing it is the same circuit with v1 relabelled,
    and flipping vl only relabels it, so nothing is lost.
    """
    for heavy in itertools.product(range(3), repeat=3):
        for signs in itertools.product((1, -1), repeat=9):
            wiring = []
            for k in range(3):
                order = [heavy[k]] + [j for j in range(3) if j != heavy[k]]
                wiring.append(tuple((OTA_SOURCES[k][j], signs[3 * k + j]) for j in order))
            wiring = tuple(wiring)
            if dict(wiring[2]).get("vl", 0) < 0:
                continue
            yield wiring


def enumerate_solutions(starts=16, seed=1):
    """Every unloaded solution found: positive elements, stable, the target exactly, DC gain 1."""
    generator = np.random.default_rng(seed)
    found = []
    for wiring in wirings():
        for values in _ideal_roots(wiring, _random_starts(generator, starts)):
            found.append(_describe(wiring, values))
    return found


def synthesize(g1=25e-9, loads=Loads(), g2_ratio=1.0, wiring=CHOSEN_WIRING, start=None, steps=8):
    """Drawn capacitors and ota3's gm that give the loaded filter the target's poles and notch.

    g2 stays where it is set, since CL absorbs it. With gout = 0 the DC gain is
    exactly 1, and what is left is the far pole of the source resistance with
    the input capacitance and any divider feedthrough that the wiring does not
    cancel. Output conductance lowers the DC gain, which no capacitor restores.
    The loads are brought in over steps from the unloaded solution, because
    the divider couplings move the answer far from it.
    """
    ideal = solve_ideal(wiring, start)
    ladder = ideal.ladder(g1, g2_ratio, IDEAL_LOADS)
    for fraction in np.linspace(0.0, 1.0, steps + 1)[1:]:
        partial = Loads(cu=fraction * loads.cu, cp=fraction * loads.cp, cout=fraction * loads.cout,
                        gout=tuple(fraction * value for value in loads.gout),
                        source_resistance=loads.source_resistance, load=fraction * loads.load,
                        port=tuple(fraction * value for value in loads.port))
        ladder, converged = _solve(replace(ladder, loads=partial))
        if not converged:
            raise RuntimeError("loaded synthesis did not converge at %.0f%% of the loads" % (100 * fraction))

    negative = [(name, value) for name, value in
                (("c1", ladder.c1), ("c2", ladder.c2), ("c3", ladder.c3), ("cl", ladder.cl))
                if value <= 0]
    if negative:
        raise ValueError("loads exceed the ladder: drawn " + ", ".join(
            "%s = %.3f pF" % (name, value * 1e12) for name, value in negative))
    if ladder.g3 <= 0:
        raise ValueError("loaded synthesis needs a negative gm in ota3")
    if np.max(np.real(poles(ladder))) >= 0:
        raise RuntimeError("loaded synthesis gave an unstable filter")
    return ladder


# netlist

def mim_array(capacitance):
    """Sides in um of unit 25 um squares plus one smaller square for the remainder."""
    unit = MIM_AREA_CAP * (MIM_UNIT_UM + MIM_DELTA_UM) ** 2
    smallest = MIM_AREA_CAP * (MIM_MIN_UM + MIM_DELTA_UM) ** 2
    count = int(capacitance // unit)
    remainder = capacitance - count * unit
    sides = [MIM_UNIT_UM] * count
    if remainder >= smallest / 2:
        side = max(math.sqrt(remainder / MIM_AREA_CAP) - MIM_DELTA_UM, MIM_MIN_UM)
        sides.append(round(round(side / MIM_GRID_UM) * MIM_GRID_UM, 2))
    return sides


def mim_capacitance(sides):
    return sum(MIM_AREA_CAP * (side + MIM_DELTA_UM) ** 2 for side in sides)


def drawn_capacitors(ladder):
    """Floating capacitors as drawn: name, plus node pair, minus node pair, value in farads."""
    return [
        ("c1", ("v1p",), ("v1n",), ladder.c1 / 2),
        ("cl", ("vlp",), ("vln",), ladder.cl / 2),
        ("c3", ("v3p",), ("v3n",), ladder.c3 / 2),
        ("c2", ("v1p", "v1n"), ("v3p", "v3n"), ladder.c2),
    ]


def netlist(ladder, command):
    lines = [
        "* generated by: %s" % command,
        "* generated file, do not edit by hand",
        "",
        ".subckt ladder v1p v1n vlp vln v3p v3n",
    ]
    for name, first, second, value in drawn_capacitors(ladder):
        sides = mim_array(value)
        lines.append("")
        lines.append("* %s %.4f pF, realised %.4f pF" % (name, value * 1e12, mim_capacitance(sides) * 1e12))
        for plus, minus in zip(first, second):
            for k, side in enumerate(sides):
                # floating node capacitors alternate plates to balance the bottom-plate load
                top, bottom = (plus, minus) if len(first) > 1 or k % 2 == 0 else (minus, plus)
                label = "%s%s_%d" % (name, plus[-1] if len(first) > 1 else "", k)
                reason = ("%g um unit, the largest square of the array" % MIM_UNIT_UM if side == MIM_UNIT_UM
                          else "remainder square that brings %s to its synthesised value" % name)
                lines.append("x%s %s %s %s w=%g l=%g $ %s" % (label, top, bottom, MIM_CELL, side, side, reason))
    lines.append("")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# command line

def _input_name(node, sign):
    return ("+" if sign > 0 else "-") + node


def wiring_text(wiring):
    """Compact form, heavy input first: -v1,+in,-vl/+v1,+in,-v3/+vl,-in,-v3."""
    return "/".join(",".join(_input_name(node, sign) for node, sign in inputs) for inputs in wiring)


def parse_wiring(text):
    groups = text.split("/")
    if len(groups) != 3:
        raise ValueError("wiring needs three OTAs separated by /: %r" % text)
    wiring = []
    for k, group in enumerate(groups):
        inputs = []
        for item in group.split(","):
            item = item.strip()
            if len(item) < 2 or item[0] not in "+-":
                raise ValueError("input %r needs a sign and a node" % item)
            inputs.append((item[1:], 1 if item[0] == "+" else -1))
        if sorted(node for node, _ in inputs) != sorted(OTA_SOURCES[k]):
            raise ValueError("ota%d must read %s once each" % (k + 1, ", ".join(OTA_SOURCES[k])))
        wiring.append(tuple(inputs))
    return tuple(wiring)


def wiring_lines(wiring):
    lines = []
    for k, inputs in enumerate(wiring):
        parts = []
        for m, (node, sign) in enumerate(inputs):
            plus, minus = node + "p", node + "n"
            if sign < 0:
                plus, minus = minus, plus
            parts.append("in%d = %-4s (in%dp %s, in%dn %s)" % (m + 1, _input_name(node, sign), m + 1, plus,
                                                              m + 1, minus))
        lines.append("ota%d  %s" % (k + 1, "  ".join(parts)))
    return lines


def solution_table(solutions, g1=25e-9, loads=Loads(), g2_ratio=1.0):
    """Unloaded solutions, best unloaded peak first, and each one loaded at g1 and loads.

    The last loaded figure is the gain at 10 kHz less the target's, which shows
    the divider feedthrough.
    """
    lines = ["%-36s %7s %7s %7s %7s %7s %6s %6s %7s | %s" % (
        "wiring", "c1", "c2", "c3", "cl/g2", "g3", "pk v1", "pk vl", "vl 10Hz",
        "loaded: g3, pk v1, pk vl, dB at 10 kHz")]
    for item in sorted(solutions, key=lambda x: max(x.peak_v1, x.peak_vl)):
        try:
            with np.errstate(all="ignore"):
                loaded = synthesize(g1, loads, g2_ratio, item.wiring, item.values())
            top = peaks(loaded)
            floor = gain_db(loaded, 1e4) - 20 * math.log10(abs(target_response(1e4)))
            text = "%.3f, %.2f, %.2f, %+.1f" % (loaded.g3 / loaded.g1, top["v1"], top["vl"], floor)
        except (ValueError, RuntimeError) as error:
            text = str(error)
        lines.append("%-36s %7.4f %7.4f %7.4f %7.4f %7.4f %6.2f %6.2f %7.3f | %s" % (
            wiring_text(item.wiring), item.c1, item.c2, item.c3, item.cl_per_g2, item.g3, item.peak_v1,
            item.peak_vl, item.vl_at_reference, text))
    return lines


def summary_lines(ladder):
    lines = ["wiring %s (input 1 is the heavy one)" % wiring_text(ladder.wiring)]
    lines += ["  " + line for line in wiring_lines(ladder.wiring)]
    lines.append("")
    lines.append("%-4s %14s %14s %14s %10s" % ("cap", "node pF", "drawn pF", "realised pF", "instances"))
    for name, first, _, value in drawn_capacitors(ladder):
        node = getattr(ladder, name)
        sides = mim_array(value)
        lines.append("%-4s %14.4f %14.4f %14.4f %10d" % (name, node * 1e12, value * 1e12,
                                                          mim_capacitance(sides) * 1e12, len(sides) * len(first)))
    lines.append("")
    top = peaks(ladder)
    _, nodes = response(ladder, [REFERENCE_HZ])
    lines.append("g2/g1 = %.4f" % (ladder.g2 / ladder.g1))
    lines.append("g3/g1 = %.4f" % (ladder.g3 / ladder.g1))
    lines.append("fc = %.3f Hz" % cutoff_hz(ladder))
    lines.append("gain at %g Hz = %.4f dB" % (REFERENCE_HZ, gain_db(ladder)))
    lines.append("attenuation at %g Hz = %.3f dB" % (STOPBAND_HZ, attenuation_db(ladder)))
    lines.append("peak |v1/vin| = %.3f, peak |vl/vin| = %.3f" % (top["v1"], top["vl"]))
    lines.append("at %g Hz |v1/vin| = %.3f, |vl/vin| = %.3f" % (
        REFERENCE_HZ, abs(nodes["v1"][0]), abs(nodes["vl"][0])))
    return lines


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m yamfilt.ladder")
    parser.add_argument("--g1", type=float, default=25e-9, help="unit-input gm of ota1 in S")
    parser.add_argument("--g2-ratio", type=float, default=1.0, help="g2/g1")
    parser.add_argument("--cu", type=float, default=1e-12, help="divider unit capacitor in F")
    parser.add_argument("--cp", type=float, default=0.5e-12, help="bulk node parasitic in F")
    parser.add_argument("--cout", type=float, default=0.1e-12, help="OTA output capacitance per side in F")
    parser.add_argument("--gout", type=float, nargs=3, default=(0.0, 0.0, 0.0),
                        metavar=("GOUT1", "GOUT2", "GOUT3"), help="OTA output conductances in S")
    parser.add_argument("--port", type=float, nargs=2, default=(0.0, 0.0), metavar=("HEAVY", "LIGHT"),
                        help="capacitance to ground of a heavy and a light divider input in F")
    parser.add_argument("--source-resistance", type=float, default=1e6, help="per side, in ohm")
    parser.add_argument("--load", type=float, default=2e-12, help="output load per side in F")
    parser.add_argument("--wiring", type=parse_wiring, default=CHOSEN_WIRING,
                        help="OTA inputs, heavy first, e.g. %s" % wiring_text(CHOSEN_WIRING))
    parser.add_argument("--write", metavar="PATH", help="write the ladder subcircuit")
    parser.add_argument("--enumerate", action="store_true",
                        help="search every wiring and list its solutions, unloaded and loaded (minutes)")
    return parser


def loads_from_options(options):
    return Loads(cu=options.cu, cp=options.cp, cout=options.cout, gout=tuple(options.gout),
                 source_resistance=options.source_resistance, load=options.load, port=tuple(options.port))


def from_options(options):
    return synthesize(options.g1, loads_from_options(options), options.g2_ratio, options.wiring)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = parser().parse_args(argv)

    if options.enumerate:
        loads = loads_from_options(options)
        print("\n".join(solution_table(enumerate_solutions(), options.g1, loads, options.g2_ratio)))
        print()

    try:
        ladder = from_options(options)
    except (ValueError, RuntimeError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(summary_lines(ladder)))

    if options.write:
        command = "python3 -m yamfilt.ladder " + " ".join(shlex.quote(item) for item in argv)
        with open(options.write, "w") as handle:
            handle.write(netlist(ladder, command))
        print("wrote %s" % options.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())

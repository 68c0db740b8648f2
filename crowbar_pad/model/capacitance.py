# crowbar-pad model: pad capacitance against bias and frequency

from dataclasses import dataclass

import numpy as np

from crowbar_pad.model.physics import inversion, inversion_slope
from crowbar_pad.rf import capacitance

# The depletion formula runs on in a straight line past this fraction of phi
# forward, as SPICE does, so that it stays finite where the string conducts.
FORWARD_FRACTION = 0.5


@dataclass
class Forward:
    """The forward part of a string diode, its gate-off channel, whose source
    is the anode. The channel passes I = Ispec F((Vp + V)/(n Vt)) with F from
    inversion(), as in StringDiode, so G = dI/dV = Ispec F'(x) / (n Vt). It
    holds the inversion charge Q = Ct n Vt q with F = q^2 + q, so
    C = dQ/dV = Ct F'(x) / sqrt(1 + 4 F(x)), which is Ct exp(x) in weak
    inversion and Ct/2 in strong. The charge takes its own pinch voltage Vq,
    a few mV from Vp, because a shared one misses the block runs by up to 9%
    in moderate inversion.

    G and C sit in parallel across the whole junction, behind the channel's
    own series resistance of about 4 Ohm and not behind the junction's. Put
    behind the junction's 70 Ohm, the forward block runs come out with a
    negative conductance at the band centre. V forward, currents in A,
    potentials in V, capacitance in F, resistance in Ohm."""
    spec_current: float
    pinch_v: float
    slope_factor: float
    thermal_v: float
    charge_capacitance: float
    charge_pinch_v: float
    r_series: float

    def scaled(self, v_forward, pinch_v):
        return (pinch_v + np.asarray(v_forward, dtype=float)) / (self.slope_factor * self.thermal_v)

    def conductance(self, v_forward):
        x = self.scaled(v_forward, self.pinch_v)
        return self.spec_current / (self.slope_factor * self.thermal_v) * inversion_slope(x)

    def capacitance(self, v_forward):
        x = self.scaled(v_forward, self.charge_pinch_v)
        return self.charge_capacitance * inversion_slope(x) / np.sqrt(1 + 4 * inversion(x))

    # Y = (G + jw C) / (1 + R (G + jw C))
    def admittance(self, freq_hz, v_forward):
        omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
        inner = self.conductance(v_forward) + 1j * omega * self.capacitance(v_forward)
        return inner / (1 + self.r_series * inner)


@dataclass
class Junction:
    """A junction whose depletion part sits behind a series resistance, with
    a fixed part (gate overlap and wiring) straight across it, and for a
    string diode its forward part across both. Capacitances in F, resistance
    in Ohm, potentials in V."""
    c_fixed: float
    c0: float
    phi: float
    m: float
    r_series: float
    forward: Forward = None

    # C(V) = C0 / (1 + V/phi)^m, V reverse, and its tangent past the edge
    def depletion(self, v_reverse):
        v_reverse = np.asarray(v_reverse, dtype=float)
        edge = -FORWARD_FRACTION * self.phi
        formula = self.c0 / (1 + np.maximum(v_reverse, edge) / self.phi) ** self.m
        slope = self.m / self.phi * self.c0 / (1 - FORWARD_FRACTION) ** (1 + self.m)
        return np.where(v_reverse >= edge, formula, formula + slope * (edge - v_reverse))

    def capacitance(self, v_reverse):
        total = self.c_fixed + self.depletion(v_reverse)
        if self.forward is not None:
            total = total + self.forward.capacitance(-np.asarray(v_reverse, dtype=float))
        return total

    # Y = jw Cfixed + jw C(V) / (1 + jw R C(V)) + Yforward
    def admittance(self, freq_hz, v_reverse):
        omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
        c_depletion = self.depletion(v_reverse)
        total = 1j * omega * (self.c_fixed + c_depletion / (1 + 1j * omega * self.r_series * c_depletion))
        if self.forward is not None:
            total = total + self.forward.admittance(freq_hz, -np.asarray(v_reverse, dtype=float))
        return total


@dataclass
class Macro:
    dn: Junction
    dp1: Junction
    dp2: Junction
    dp3: Junction
    well: Junction
    r_bus: float
    r_vdd: float
    # (node, node, F) of the core's wiring between nodes that no junction joins
    wiring: tuple = ()


@dataclass
class Bias:
    """DC node voltages in V. W1 and W2 float on the junctions' leakage, so
    they are taken from the macro's operating point."""
    pad_v: float
    w1_v: float
    w2_v: float
    vdd_v: float


def port_admittance(branches, port):
    """Admittance into one node of a network of (node, node, admittance)
    branches, each admittance an array over frequency. None is ground."""
    nodes = [port] + sorted({node for a, b, _ in branches for node in (a, b)} - {port, None})
    index = {node: number for number, node in enumerate(nodes)}
    points = np.broadcast(*[y for _, _, y in branches]).shape
    matrix = np.zeros(points + (len(nodes), len(nodes)), dtype=complex)

    # stamp each branch
    for a, b, y in branches:
        for node in (a, b):
            if node is not None:
                matrix[..., index[node], index[node]] += y
        if a is not None and b is not None:
            matrix[..., index[a], index[b]] -= y
            matrix[..., index[b], index[a]] -= y

    # Y11 = 1 / Z11
    return 1 / np.linalg.inv(matrix)[..., 0, 0]


def pad_admittance(macro, bias, freq_hz):
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    wire = np.ones_like(freq)

    # VSS is ground and VDD is held by the supply
    branches = [
        ("PAD", "PADC", wire / macro.r_bus),
        ("PADC", None, macro.dn.admittance(freq, bias.pad_v)),
        ("PADC", "W1", macro.dp1.admittance(freq, bias.w1_v - bias.pad_v)),
        ("W1", "W2", macro.dp2.admittance(freq, bias.w2_v - bias.w1_v)),
        ("W2", "VDDC", macro.dp3.admittance(freq, bias.vdd_v - bias.w2_v)),
        ("W1", None, macro.well.admittance(freq, bias.w1_v)),
        ("W2", None, macro.well.admittance(freq, bias.w2_v)),
        ("VDDC", None, macro.well.admittance(freq, bias.vdd_v)),
        ("VDDC", None, wire / macro.r_vdd),
    ]
    branches += [(a, b, 2j * np.pi * freq * farad) for a, b, farad in macro.wiring]
    return port_admittance(branches, "PAD")


def pad_capacitance(macro, bias, freq_hz):
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    return capacitance(freq, pad_admittance(macro, bias, freq))

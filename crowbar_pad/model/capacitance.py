# crowbar-pad model: pad capacitance against bias and frequency

from dataclasses import dataclass

import numpy as np

from crowbar_pad.model.channel import StringDiode
from crowbar_pad.rf import capacitance

# width of the forward bend's corner, a share of phi, as in the kit's
# junction model
FORWARD_FRACTION = 0.1


def smooth_limit(v_forward, limit, corner):
    """v_forward bent smoothly onto limit, and its slope. It follows
    v_forward far below the limit and stays at the limit far above it."""
    x = np.asarray(v_forward, dtype=float)
    offset = x + corner * corner / limit
    total = limit + offset
    rest = limit - offset
    root = np.sqrt(rest * rest + 4 * corner * corner)
    value = 2 * x * limit / (total + root)
    slope = (2 * limit * (total + root) - 2 * x * limit * (1 - rest / root)) / (total + root) ** 2
    return value, slope


def depletion_law(v_reverse, c0, phi, m):
    """C0 (1 - Vj/phi)^-m dVj/dV + 2 C0 (1 - dVj/dV), with Vj the forward
    bias bent smoothly onto phi (1 - 2^(-1/m)), where the formula reaches
    2 C0. Well below the bend it is C0 / (1 + V/phi)^m in reverse, and far
    past it the capacitance stays at 2 C0. The kit's junction model bends
    its formula the same way, which keeps a forward-biased string diode's
    junction finite. V reverse, C0 in any unit."""
    limit = phi * (1 - 2 ** (-1 / m))
    bent, slope = smooth_limit(-np.asarray(v_reverse, dtype=float), limit, FORWARD_FRACTION * phi)
    return c0 * (1 - bent / phi) ** -m * slope + 2 * c0 * (1 - slope)


@dataclass
class Forward:
    """The forward part of a string diode, its gate-off channel, whose source
    is the anode. Its conductance G is dI/dV of the channel law at the
    corner's temperature, the same StringDiode that the leakage part takes.
    Its capacitance is the slope of the anode's share of the channel charge,
    C = Ct s(xs) with s from StringDiode.charge_slope(), at the same
    pinch-off voltage and slope factor, so Ct e^xs in weak inversion and
    3 Ct/5 in strong. The cathode end of the channel holds e^x0 of charge,
    which is left out.

    A share k of the charge follows the anode only through a resistance Rk,
    so the forward part's capacitance rolls off across the band (Dp1 at
    0.45 V, ff_hot: 744 fF at 0.1 GHz, 689 fF at 7.9 GHz, 561 fF at
    63 GHz), Y = G + jw C (1 - k) + jw k C / (1 + jw Rk k C). Over the
    four corners k comes out at 0.22 to 0.33 and Rk at 41 to 105 Ohm. Both
    are effective values fitted to the block runs at two frequencies. One
    series resistance for the whole charge leaves the capacitance at 6 GHz
    up to 4% high. V forward, temperature in C, capacitance in F,
    resistance in Ohm."""
    channel: StringDiode
    temp_c: float
    charge_capacitance: float
    slow_share: float
    r_slow: float

    def conductance(self, v_forward):
        return self.channel.conductance(v_forward, self.temp_c)

    def capacitance(self, v_forward):
        return self.charge_capacitance * self.channel.charge_slope(v_forward, self.temp_c)

    def admittance(self, freq_hz, v_forward):
        omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
        charge = self.capacitance(v_forward)
        slow = self.slow_share * charge
        return (self.conductance(v_forward) + 1j * omega * (charge - slow)
                + 1j * omega * slow / (1 + 1j * omega * self.r_slow * slow))


@dataclass
class Junction:
    """A junction whose depletion part (depletion_law()) sits behind a
    series resistance, with a fixed part Cf + kf V straight across it, and
    for a string diode its forward part across both.

    The series resistance does not move with bias. At each bias of the
    block runs, the loss over the device's own junction capacitance reads
    the same resistance within 0.2% for a string diode and within 2% for
    Dn. It is the card's junction and well resistors, RJUND/m + RWELL/m =
    50 Ohm for a string diode and RJUNS/m + RWELL/m = 197 Ohm for Dn. The
    fixed part is the wiring and the gate overlap, which depletes with
    reverse bias (Dn's by 1.4 fF over 3 V), and its slope also takes up what
    the depletion law misses of the block runs. phi and m stand for the
    kit's three junction components (bottom, STI edge and gate edge), so
    they are effective values. Capacitances in F, kf in F/V, resistance in
    Ohm, potentials in V, V reverse."""
    c_fixed: float
    c0: float
    phi: float
    m: float
    r_series: float
    fixed_slope: float = 0.0
    forward: Forward = None

    def depletion(self, v_reverse):
        return depletion_law(v_reverse, self.c0, self.phi, self.m)

    def fixed(self, v_reverse):
        return self.c_fixed + self.fixed_slope * np.asarray(v_reverse, dtype=float)

    def capacitance(self, v_reverse):
        total = self.fixed(v_reverse) + self.depletion(v_reverse)
        if self.forward is not None:
            total = total + self.forward.capacitance(-np.asarray(v_reverse, dtype=float))
        return total

    # Y = jw Cf(V) + jw C(V) / (1 + jw R C(V)) + Yforward
    def admittance(self, freq_hz, v_reverse):
        omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
        c_depletion = self.depletion(v_reverse)
        total = 1j * omega * (self.fixed(v_reverse) + c_depletion / (1 + 1j * omega * self.r_series * c_depletion))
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

# crowbar-pad model: leakage against temperature

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from crowbar_pad.model.physics import JUNCTION_XTI, activation, temperature_ratio, thermal_voltage

def channel_law(temp_c, current, power, energy_ev):
    """Subthreshold current of a gate-off device, I (T/Tref)^p exp(-E/kT).
    The threshold falls as the temperature rises, and E is its value at 0 K
    over the slope factor. Fitted through three temperatures on the kit's
    cards, p comes out near 10 rather than the textbook 2, because a fixed p
    of 2 misses the block runs by up to 15% between them."""
    return current * temperature_ratio(temp_c) ** power * activation(temp_c, energy_ev)


def tunneling_law(temp_c, current, power):
    """Gate tunnelling and band-to-band (GIDL) current, I (T/Tref)^p."""
    return current * temperature_ratio(temp_c) ** power


def junction_law(temp_c, current, gap_ev, floor=0.0):
    """Reverse current of a junction, Is (T/Tref)^XTI exp(-Eg/kT), over a
    floor that does not move with temperature (the simulator's gmin across
    the n-well diodes)."""
    return floor + current * temperature_ratio(temp_c) ** JUNCTION_XTI * activation(temp_c, gap_ev)


@dataclass
class LeakageTerm:
    """One leakage path to VSS at the standby point, pad and rail at VDD.
    Currents in A at REFERENCE_C, energies in eV."""
    block: str
    mechanism: str
    current: float
    power: float = 0.0
    energy_ev: float = 0.0
    floor: float = 0.0

    def at(self, temp_c):
        if self.mechanism == "channel":
            return channel_law(temp_c, self.current, self.power, self.energy_ev)
        if self.mechanism == "tunneling":
            return tunneling_law(temp_c, self.current, self.power)
        if self.mechanism == "junction":
            return junction_law(temp_c, self.current, self.energy_ev, self.floor)
        raise ValueError(f"{self.block}: no law for a {self.mechanism} term")


def standby_current(terms, temp_c):
    return sum(term.at(temp_c) for term in terms)


def block_current(terms, block, temp_c):
    return sum(term.at(temp_c) for term in terms if term.block == block)


# well balance

@dataclass
class StringReverse:
    """What a string diode passes in reverse besides its channel: generation
    in the anode junction's depletion region, which grows with its width,
    and the gate and band-to-band currents. I = G(T) ((1 + Vr/phi)^m - 1),
    with G(T) taking channel_law's form, flows from cathode to anode.
    Currents in A at REFERENCE_C, energies in eV, voltages in V."""
    scale_a: float
    power: float
    energy_ev: float
    phi: float
    grading: float

    def reverse(self, v_reverse, temp_c):
        """Reverse current (A, positive) at a reverse bias (V, positive)."""
        v_reverse = np.maximum(np.asarray(v_reverse, dtype=float), 0.0)
        shape = (1 + v_reverse / self.phi) ** self.grading - 1
        return channel_law(temp_c, self.scale_a, self.power, self.energy_ev) * shape

    def current(self, v_forward, temp_c):
        """Anode-to-cathode current (A) at a forward bias (V), nothing in forward."""
        return -self.reverse(-np.asarray(v_forward, dtype=float), temp_c)


@dataclass
class WellJunction:
    """One n-well's junction to the substrate, Is(T) (1 - exp(-V/Vt)) + G V
    for a reverse bias V, with Is(T) by junction_law. G is the simulator's
    gmin across the diode. Currents in A at REFERENCE_C, gap in eV,
    conductance in S."""
    saturation_a: float
    gap_ev: float
    conductance_s: float

    def current(self, v_reverse, temp_c):
        """Current from the well to VSS (A) at the well's voltage (V)."""
        v_reverse = np.asarray(v_reverse, dtype=float)
        saturation = junction_law(temp_c, self.saturation_a, self.gap_ev)
        return -saturation * np.expm1(-v_reverse / thermal_voltage(temp_c)) + self.conductance_s * v_reverse


@dataclass
class StringBranch:
    """One string diode in both polarities, its channel law and its
    reverse part."""
    diode: object
    reverse: StringReverse

    def current(self, v_forward, temp_c):
        return self.diode.current(v_forward, temp_c) + self.reverse.current(v_forward, temp_c)


# Wells are sought this far below VSS and above the highest terminal, in V.
WELL_MARGIN_V = 0.5


def well_bias(branch, well, pad_v, vdd, temp_c):
    """W1 and W2 (V) with the pad held at pad_v and the rail at vdd (V).
    Each well settles where the DC current it takes in through the string
    diode above it equals what it gives to the diode below it and to its
    n-well junction. Every balance falls as its well rises, so W2 is
    bisected for a given W1, then W1."""
    low, high = -WELL_MARGIN_V, max(pad_v, vdd) + WELL_MARGIN_V

    def into_w2(w1, w2):
        return (branch.current(w1 - w2, temp_c) - branch.current(w2 - vdd, temp_c)
                - well.current(w2, temp_c))

    def settle_w2(w1):
        return brentq(lambda w2: float(into_w2(w1, w2)), low, high, xtol=1e-9, rtol=1e-12)

    def into_w1(w1):
        w2 = settle_w2(w1)
        return float(branch.current(pad_v - w1, temp_c) - branch.current(w1 - w2, temp_c)
                     - well.current(w1, temp_c))

    w1 = brentq(into_w1, low, high, xtol=1e-9, rtol=1e-12)
    return w1, settle_w2(w1)


# pad swing

# phase points over one period of the swing
SWING_POINTS = 2048


def sine_mean(function, offset, amplitude, points=SWING_POINTS):
    """Mean of f(offset + amplitude sin(wt)) over one period."""
    phase = 2 * np.pi * np.arange(points) / points
    return float(np.mean(function(offset + amplitude * np.sin(phase))))


@dataclass
class SwingResult:
    pad_mean: float
    w1_mean: float
    w2_mean: float


def falling_root(function, start, step=0.5, widenings=20):
    """Root of a falling function, bracketed outward from start."""
    low, high = start - step, start + step
    for _ in range(widenings):
        if function(low) > 0 > function(high):
            return brentq(function, low, high, xtol=1e-9)
        low, high = low - step, high + step
    raise ValueError(f"no root within {step * (widenings + 1):g} V of {start:g} V")


def swing_current(diode, temp_c, vdd, coupling_w1, coupling_w2, well_leakage=0.0, pad_leakage=0.0,
                  points=SWING_POINTS):
    """Mean pad current while the pad swings from 0 to 2 VDD around VDD.

    The wells follow the pad through the junction capacitances, W = Wmean +
    k VDD sin(wt), and their means settle where each well takes in through
    the diode above it what it gives to the diode below it and to its n-well
    junction (well_leakage, A, or a function of the well's voltage in V that
    gives it). The capacitive currents average to zero, so the pad's mean is
    the string's quasi-static current into Dp1 averaged over the period,
    plus the reverse leakage of Dn (pad_leakage, A)."""
    phase = 2 * np.pi * np.arange(points) / points
    swing = vdd * np.sin(phase)
    pad = vdd + swing

    def leak(well):
        if callable(well_leakage):
            return float(np.mean(well_leakage(well)))
        return well_leakage

    def means(w1, w2):
        well1 = w1 + coupling_w1 * swing
        well2 = w2 + coupling_w2 * swing
        return (np.mean(diode.current(pad - well1, temp_c)),
                np.mean(diode.current(well1 - well2, temp_c)),
                np.mean(diode.current(well2 - vdd, temp_c)),
                leak(well1), leak(well2))

    # Each balance falls monotonically as its well rises, so bisect W2 for a
    # given W1, then W1.
    def settle_w2(w1):
        return falling_root(lambda w2: (lambda m: m[1] - m[2] - m[4])(means(w1, w2)), w1)

    def balance_w1(w1):
        into, out, _, leak_w1, _ = means(w1, settle_w2(w1))
        return into - out - leak_w1

    w1 = falling_root(balance_w1, vdd)
    w2 = settle_w2(w1)
    return SwingResult(pad_mean=float(means(w1, w2)[0] + pad_leakage), w1_mean=float(w1), w2_mean=float(w2))

# crowbar-pad model

from dataclasses import dataclass

import numpy as np
from scipy.special import expit

from crowbar_pad.rf import capacitance


# pad capacitance against bias and frequency

# The depletion formula runs on in a straight line past this fraction of phi
# forward, as SPICE does, so that it stays finite where the string conducts.
FORWARD_FRACTION = 0.5


def inversion_slope(x):
    """dF/dx of inversion(), ln(1 + e^(x/2)) / (1 + e^(-x/2))."""
    x = np.asarray(x, dtype=float)
    return np.logaddexp(0.0, x / 2) * expit(x / 2)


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


# leakage against temperature

from scipy.optimize import brentq

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS_K = 273.15
REFERENCE_C = 27.0

# the kit's junction cards take the saturation current as T^3 exp(-Eg/kT)
JUNCTION_XTI = 3.0


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_CELSIUS_K


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * kelvin(temp_c)


def temperature_ratio(temp_c):
    return kelvin(temp_c) / kelvin(REFERENCE_C)


# exp(-E/kT), 1 at the reference temperature
def activation(temp_c, energy_ev):
    return np.exp(-energy_ev / BOLTZMANN_EV * (1 / kelvin(temp_c) - 1 / kelvin(REFERENCE_C)))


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


# string diode in forward

def inversion(x):
    """ln^2(1 + e^(x/2)), from e^x in weak inversion to x^2/4 in strong."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2) ** 2


@dataclass
class StringDiode:
    """A gate-off sg13_hv_pmos whose anode is its source and whose gate and
    well are the cathode. Its channel carries most of the forward current,
    I = Ispec [F((Vp + V)/(n Vt)) - F(Vp/(n Vt))], with Ispec ~ T^p and the
    pinch-off voltage Vp rising linearly with temperature as the threshold
    falls. The drain junction adds Is (exp(V/Vt) - 1). Currents in A,
    voltages in V, at REFERENCE_C."""
    spec_current: float
    spec_power: float
    pinch_v: float
    pinch_slope: float
    slope_factor: float
    junction_current: float
    junction_gap_ev: float

    def pinch_off(self, temp_c):
        return self.pinch_v + self.pinch_slope * (np.asarray(temp_c, dtype=float) - REFERENCE_C)

    def channel(self, v_forward, temp_c):
        scale = self.slope_factor * thermal_voltage(temp_c)
        pinch = self.pinch_off(temp_c)
        spec = self.spec_current * temperature_ratio(temp_c) ** self.spec_power
        return spec * (inversion((pinch + np.asarray(v_forward, dtype=float)) / scale) - inversion(pinch / scale))

    def junction(self, v_forward, temp_c):
        saturation = junction_law(temp_c, self.junction_current, self.junction_gap_ev)
        return saturation * np.expm1(np.asarray(v_forward, dtype=float) / thermal_voltage(temp_c))

    def current(self, v_forward, temp_c):
        return self.channel(v_forward, temp_c) + self.junction(v_forward, temp_c)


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
    junction (well_leakage, A). The capacitive currents average to zero, so
    the pad's mean is the string's quasi-static current into Dp1 averaged
    over the period, plus the reverse leakage of Dn (pad_leakage, A)."""
    phase = 2 * np.pi * np.arange(points) / points
    swing = vdd * np.sin(phase)
    pad = vdd + swing

    def means(w1, w2):
        well1 = w1 + coupling_w1 * swing
        well2 = w2 + coupling_w2 * swing
        return (np.mean(diode.current(pad - well1, temp_c)),
                np.mean(diode.current(well1 - well2, temp_c)),
                np.mean(diode.current(well2 - vdd, temp_c)))

    # Each balance falls monotonically as its well rises, so bisect W2 for a
    # given W1, then W1.
    def settle_w2(w1):
        return falling_root(lambda w2: (lambda m: m[1] - m[2] - well_leakage)(means(w1, w2)), w1)

    def balance_w1(w1):
        into, out, _ = means(w1, settle_w2(w1))
        return into - out - well_leakage

    w1 = falling_root(balance_w1, vdd)
    w2 = settle_w2(w1)
    return SwingResult(pad_mean=float(means(w1, w2)[0] + pad_leakage), w1_mean=float(w1), w2_mean=float(w2))


# clamp turn-on

def detector_tau(resistance, capacitance):
    return resistance * capacitance


def gate_hold(tau, vdd, threshold):
    """Time for which GATE stays above 90% of a rail stepped to VDD. The
    detector charges as VDD (1 - exp(-t/tau)) and the three-stage buffer turns
    GATE off within nanoseconds of the first inverter's switching threshold."""
    if not 0 < threshold < vdd:
        raise ValueError(f"the switching threshold {threshold:g} V is not inside the rail {vdd:g} V")
    return tau * np.log(vdd / (vdd - threshold))


def gate_release(tau, vdd, threshold, rail_on):
    """Time until GATE lets go when the rail sags to rail_on while the clamp
    conducts, as it does behind a source resistance. The detector first
    charges to the first inverter's threshold at the sagged rail. The clamp
    then holds the rail where that threshold meets the detector, and both
    rise together until the rail is back at VDD. The threshold is taken as a
    fixed share of the rail."""
    share = threshold / vdd
    if not 0 < rail_on <= vdd:
        raise ValueError(f"the sagged rail {rail_on:g} V is not inside the supply {vdd:g} V")
    return gate_hold(tau, vdd, threshold) + share * tau / (1 - share) * np.log(vdd / rail_on)


@dataclass
class Clamp:
    """Drain current of the clamp with its gate at the rail, I = K (V - Vt)^a,
    a in 1 to 2 for velocity saturation. K in A/V^a, Vt in V."""
    gain: float
    threshold: float
    power: float

    def current(self, v_rail):
        overdrive = np.maximum(np.asarray(v_rail, dtype=float) - self.threshold, 0.0)
        return self.gain * overdrive ** self.power

    def on_resistance(self, v_rail):
        """Rail to VSS resistance, V / I, with GATE at the rail."""
        v_rail = np.asarray(v_rail, dtype=float)
        if np.any(v_rail <= self.threshold):
            raise ValueError(f"the rail is at or below the clamp's threshold ({self.threshold:.3g} V)")
        return v_rail / self.current(v_rail)

    def rail(self, supply_v, source_ohm):
        """Rail voltage with the clamp fired, GATE at the rail, fed from
        supply_v through source_ohm."""
        return brentq(lambda v: v + source_ohm * float(self.current(v)) - supply_v, 0.0, supply_v, xtol=1e-9)


# gate lag from a cold start

from scipy.integrate import solve_ivp

# The lag runs from the rail passing LAG_FROM_V until GATE comes within
# LAG_GAP_V of the rail for good, as in the stress and cold-start benches.
LAG_FROM_V = 1.0
LAG_GAP_V = 0.3

# node order of the trigger's capacitance matrix
TRIGGER_NODES = ("X1", "X2", "GATE", "VDD")


def overdrive(v_gs, threshold, slope_factor, thermal_v):
    """2 n Vt ln(1 + exp((Vgs - Vth) / (2 n Vt))), Vgs - Vth in strong
    inversion and an exponential tail below threshold."""
    scale = 2 * slope_factor * thermal_v
    return scale * np.logaddexp(0.0, (np.asarray(v_gs, dtype=float) - threshold) / scale)


@dataclass
class Transistor:
    """Drain current of one trigger device, I = K ov^a tanh(Vds / (Vs ov^b))
    (1 + lambda Vds), which is K ov^a (1 + lambda Vds) in saturation and
    runs linearly into the origin. Source and drain swap when Vds is
    negative. Voltages of a PMOS are taken source to gate and source to
    drain. K in A/V^a, voltages in V, lambda in 1/V."""
    gain: float
    threshold: float
    power: float
    saturation_v: float
    saturation_power: float
    modulation: float
    slope_factor: float
    thermal_v: float

    def current(self, v_gs, v_ds):
        v_gs = np.asarray(v_gs, dtype=float)
        v_ds = np.asarray(v_ds, dtype=float)
        reverse = v_ds < 0
        v_gs = np.where(reverse, v_gs - v_ds, v_gs)
        v_ds = np.abs(v_ds)
        drive = overdrive(v_gs, self.threshold, self.slope_factor, self.thermal_v)
        knee = self.saturation_v * drive ** self.saturation_power
        current = self.gain * drive ** self.power * np.tanh(v_ds / knee) * (1 + self.modulation * v_ds)
        return np.where(reverse, -current, current)


@dataclass
class Inverter:
    pull_up: Transistor
    pull_down: Transistor

    def output_current(self, v_in, v_out, v_rail):
        """Current into the output node from the rail less that to VSS."""
        return self.pull_up.current(v_rail - v_in, v_rail - v_out) - self.pull_down.current(v_in, v_out)

    def rail_current(self, v_in, v_out, v_rail):
        return self.pull_up.current(v_rail - v_in, v_rail - v_out)


@dataclass
class Trigger:
    """The three inverters from the detector to GATE, and the Maxwell
    capacitance matrix of X1, X2, GATE and the rail in TRIGGER_NODES order
    (F), VSS and the detector being ground. Over a few nanoseconds the
    detector stays at VSS, because its time constant is hundreds of
    nanoseconds."""
    first: Inverter
    second: Inverter
    third: Inverter
    capacitance: np.ndarray


@dataclass
class RailRamp:
    """A source ramping at slope (V/s) from 0 V to top (V), feeding the rail
    through resistance (Ohm) onto capacitance (F) besides the macro's own."""
    slope: float
    top: float
    resistance: float
    capacitance: float

    def source(self, time_s):
        return np.minimum(self.slope * np.asarray(time_s, dtype=float), self.top)


def cold_start(trigger, clamp, ramp, stop_s, max_step_s=1e-12):
    """X1, X2, GATE and the rail against time from everything at 0 V.

    Each node takes in the current of the inverter that drives it and the
    rail also the source's current less what the clamp and the pull-ups
    draw. The capacitance matrix spreads each node's current over every
    node, which is how the presets (X1 to the rail, X2 to VSS) and the
    gate-to-source capacitance of the pull-ups act. The clamp's current
    with GATE below the rail is taken from its law with GATE at the rail,
    which holds while it is saturated."""
    matrix = np.array(trigger.capacitance, dtype=float)
    if matrix.shape != (4, 4):
        raise ValueError(f"the trigger's capacitance matrix is {matrix.shape}, not 4 by 4")
    matrix[3, 3] += ramp.capacitance
    inverse = np.linalg.inv(matrix)

    def slope(time_s, nodes):
        x1, x2, gate, rail = nodes
        detector = 0.0
        currents = np.array([
            trigger.first.output_current(detector, x1, rail),
            trigger.second.output_current(x1, x2, rail),
            trigger.third.output_current(x2, gate, rail),
            (float(ramp.source(time_s)) - rail) / ramp.resistance - float(clamp.current(gate))
            - trigger.first.rail_current(detector, x1, rail) - trigger.second.rail_current(x1, x2, rail)
            - trigger.third.rail_current(x2, gate, rail)])
        return inverse @ currents

    solution = solve_ivp(slope, (0.0, stop_s), np.zeros(4), method="LSODA", max_step=max_step_s,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ValueError(f"the cold start did not solve ({solution.message})")
    return solution.t, solution.y


def gate_lag(time_s, rail, gate, from_v=LAG_FROM_V, gap_v=LAG_GAP_V):
    """Time from the rail first passing from_v to the last time the gap from
    GATE to the rail falls through gap_v."""
    time_s, rail, gate = (np.asarray(value, dtype=float) for value in (time_s, rail, gate))
    above = np.nonzero(rail >= from_v)[0]
    if above.size == 0:
        raise ValueError(f"the rail never reaches {from_v:g} V")
    first = above[0]
    if first == 0:
        start = time_s[0]
    else:
        start = np.interp(from_v, rail[first - 1:first + 1], time_s[first - 1:first + 1])
    gap = rail - gate
    if gap[-1] > gap_v:
        raise ValueError(f"GATE is still more than {gap_v:g} V below the rail at the end")
    wide = np.nonzero(gap[first:] > gap_v)[0]
    if wide.size == 0:
        return 0.0
    last = first + wide[-1]
    end = time_s[last] + (gap[last] - gap_v) / (gap[last] - gap[last + 1]) * (time_s[last + 1] - time_s[last])
    return float(end - start)

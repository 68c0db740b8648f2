# crowbar-pad model: clamp turn-on

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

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

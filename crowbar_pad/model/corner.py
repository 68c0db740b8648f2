# crowbar-pad model at one corner

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crowbar_pad.model.capacitance import Bias, Macro, pad_admittance
from crowbar_pad.model.channel import StringDiode
from crowbar_pad.model.leakage import (LeakageTerm, StringBranch, StringReverse, WellJunction, block_current,
                                       standby_current, swing_current, well_bias)
from crowbar_pad.model.parameters import CORNERS, FOLDER, ParameterError, from_table, read_toml, write_part
from crowbar_pad.model.turnon import (LAG_FROM_V, Clamp, RailRamp, Trigger, cold_start, gate_hold, gate_lag,
                                      gate_release)
from crowbar_pad.rf import capacitance

# the cold start's solution runs this long past the end of the ramp
LAG_TAIL_S = 2e-9


@dataclass
class CapacitancePart:
    """The pad capacitance model and the pad bias (V) and frequency (Hz)
    ranges it was fitted and checked over."""
    macro: Macro
    pad_range_v: tuple[float, float]
    freq_range_hz: tuple[float, float]


@dataclass
class LeakagePart:
    """Standby terms, the string diode in both polarities, one n-well
    junction, how far W1 and W2 follow the pad at the swing frequency, and
    the temperature range (C) the laws were fitted over."""
    terms: list[LeakageTerm]
    string_diode: StringDiode
    string_reverse: StringReverse
    well: WellJunction
    coupling_w1: float
    coupling_w2: float
    temp_range_c: tuple[float, float]


@dataclass
class TurnOnPart:
    """Detector time constant (s), the first inverter's switching threshold
    (V), the clamp's law and the rail range (V) it was fitted over, the
    trigger, the cold-start ramp of the design review and the top (V) of the
    device sweeps behind the trigger, and the source (Ohm) of the release
    bench and the wrapper's rail resistance (Ohm)."""
    detector_tau_s: float
    threshold_v: float
    clamp: Clamp
    clamp_range_v: tuple[float, float]
    trigger: Trigger
    ramp: RailRamp
    device_top_v: float
    release_source_ohm: float
    rail_ohm: float


def write_capacitance(folder, corner, vdd_v, temp_c, macro, pad_range_v, freq_range_hz):
    """The capacitance bench's part of the parameter file."""
    part = CapacitancePart(macro=macro, pad_range_v=tuple(map(float, pad_range_v)),
                           freq_range_hz=tuple(map(float, freq_range_hz)))
    return write_part(folder, corner, vdd_v, temp_c, {"capacitance": part})


def inside(value, bounds, what, unit, corner):
    low, high = bounds
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value < low) or np.any(value > high):
        shown = np.array2string(value, precision=4) if value.ndim else f"{float(value):.6g}"
        raise ValueError(f"{what} {shown} {unit} is outside the range the model was fitted over at {corner}, "
                         f"{low:.6g} to {high:.6g} {unit}")
    return value


@dataclass
class CornerModel:
    """The macro's model at one corner, as fitted to block runs of the
    extracted core. Every call takes and returns SI units."""
    corner: str
    vdd_v: float
    temp_c: float
    capacitance: CapacitancePart
    leakage: LeakagePart
    turn_on: TurnOnPart

    # wells and pad capacitance, at the corner's own temperature

    def well_bias(self, pad_v):
        """W1 and W2 (V) with the pad held at pad_v (V) and VDD at the
        corner's supply, from the DC balance of each well. pad_v runs from
        0 to 2 VDD."""
        pad_v = float(inside(pad_v, self.capacitance.pad_range_v, "the pad bias", "V", self.corner))
        branch = StringBranch(self.leakage.string_diode, self.leakage.string_reverse)
        return well_bias(branch, self.leakage.well, pad_v, self.vdd_v, self.temp_c)

    def pad_admittance(self, pad_v, freq_hz):
        """Small-signal admittance (S, complex) into the pad at a pad bias
        (V, 0 to 2 VDD) and a frequency (Hz, 0.1 to 10.6 GHz), one value for
        each frequency given."""
        freq = inside(freq_hz, self.capacitance.freq_range_hz, "the frequency", "Hz", self.corner)
        w1_v, w2_v = self.well_bias(pad_v)
        return pad_admittance(self.capacitance.macro, Bias(float(pad_v), w1_v, w2_v, self.vdd_v), freq)

    def pad_capacitance(self, pad_v, freq_hz):
        """Pad capacitance (F), Im(Y)/(2 pi f), at a pad bias (V, 0 to
        2 VDD) and a frequency (Hz, 0.1 to 10.6 GHz), one value for each
        frequency given."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        return capacitance(freq, self.pad_admittance(pad_v, freq))

    def large_signal(self, freq_hz, pad_low_v=0.0, pad_high_v=None):
        """The pad's load (a LargeSignal) with the pad driven by a sine from
        pad_low_v to pad_high_v (V, 0 to 2 VDD, by default the whole range)
        at freq_hz (Hz, 0.1 to 10.6 GHz) and VDD at the corner's supply.
        The wells float, so their means settle on the swing's mean currents
        and they follow the pad through the charge around them."""
        if np.ndim(freq_hz) != 0:
            raise ValueError("the large-signal load is solved at one frequency a call")
        freq = float(inside(freq_hz, self.capacitance.freq_range_hz, "the frequency", "Hz", self.corner))
        pad_high_v = self.capacitance.pad_range_v[1] if pad_high_v is None else pad_high_v
        low = float(inside(pad_low_v, self.capacitance.pad_range_v, "the swing's low end", "V", self.corner))
        high = float(inside(pad_high_v, self.capacitance.pad_range_v, "the swing's high end", "V", self.corner))
        if not high > low:
            raise ValueError(f"the swing's high end {high:g} V is not above its low end {low:g} V")

        # import here, so that the module also runs as a command
        from crowbar_pad.model.large_signal import large_signal

        return large_signal(self, freq, low, high)

    # leakage, at any temperature of the fitted range

    def check_temperature(self, temp_c):
        return float(inside(temp_c, self.leakage.temp_range_c, "the temperature", "C", self.corner))

    def standby_current(self, temp_c):
        """Current (A) from VDD with the pad at VDD and the macro idle, at a
        temperature (C, -40 to 85)."""
        return float(standby_current(self.leakage.terms, self.check_temperature(temp_c)))

    def swing_current(self, temp_c):
        """Mean pad current (A) while the pad swings from 0 to 2 VDD at the
        swing bench's 3.1 GHz, at a temperature (C, -40 to 85)."""
        celsius = self.check_temperature(temp_c)
        branch = StringBranch(self.leakage.string_diode, self.leakage.string_reverse)
        return swing_current(branch, celsius, self.vdd_v, self.leakage.coupling_w1, self.leakage.coupling_w2,
                             well_leakage=lambda well: self.leakage.well.current(well, celsius),
                             pad_leakage=block_current(self.leakage.terms, "dn", celsius)).pad_mean

    # clamp turn-on and release, at the corner's own temperature

    def detector_tau(self):
        """The detector's R C (s)."""
        return self.turn_on.detector_tau_s

    def gate_hold(self):
        """Time (s) for which GATE stays above 90% of a rail stepped to VDD."""
        return float(gate_hold(self.turn_on.detector_tau_s, self.vdd_v, self.turn_on.threshold_v))

    def gate_lag(self, ramp=None):
        """Time (s) from the rail passing 1 V in a cold start until GATE
        stays within 0.3 V of it. The rail is ramped by ramp (a RailRamp),
        by default the design review's 2.5 V in 417 ps through 1 Ohm onto
        20 pF. Its top runs up to that of the trigger's device sweeps."""
        ramp = ramp or self.turn_on.ramp
        for name in ("slope", "resistance", "capacitance"):
            if not getattr(ramp, name) > 0:
                raise ValueError(f"the ramp's {name} is {getattr(ramp, name):g}, not a positive number")
        inside(ramp.top, (LAG_FROM_V, self.turn_on.device_top_v), "the ramp's top", "V", self.corner)
        stop_s = ramp.top / ramp.slope + LAG_TAIL_S
        time_s, (_, _, gate, rail) = cold_start(self.turn_on.trigger, self.turn_on.clamp, ramp, stop_s)
        return gate_lag(time_s, rail, gate)

    def release_time(self, source_ohm=None):
        """Time (s) until GATE lets go after an event, VDD fed from its
        supply through source_ohm (Ohm, by default the release bench's
        1 Ohm) and the wrapper's rail. The clamp holds the rail down
        meanwhile, and its law holds over the rail range it was fitted
        over, which bounds the source."""
        source_ohm = self.turn_on.release_source_ohm if source_ohm is None else float(source_ohm)
        if not source_ohm >= 0:
            raise ValueError(f"the source resistance {source_ohm:g} Ohm is not zero or positive")
        rail_on = self.turn_on.clamp.rail(self.vdd_v, source_ohm + self.turn_on.rail_ohm)
        low, _ = self.turn_on.clamp_range_v
        if rail_on < low:
            raise ValueError(f"through {source_ohm:g} Ohm the clamp holds the rail at {rail_on:.3g} V, below "
                             f"the {low:g} V from which its law is fitted, so the source must be smaller")
        return float(gate_release(self.turn_on.detector_tau_s, self.vdd_v, self.turn_on.threshold_v, rail_on))


@dataclass
class Stamp:
    name: str
    vdd_v: float
    temp_c: float


def read(path):
    """A CornerModel from a parameter file."""
    path = Path(path)
    table = read_toml(path)
    sections = {"corner": Stamp, "capacitance": CapacitancePart, "leakage": LeakagePart, "turnon": TurnOnPart}
    unknown = sorted(set(table) - set(sections))
    if unknown:
        raise ParameterError(f"{path}: holds the unknown [{'], ['.join(unknown)}]")
    parts = {}
    for key, kind in sections.items():
        if key not in table:
            raise ParameterError(f"{path}: holds no [{key}] table; make model writes it")
        parts[key] = from_table(kind, table[key], f"{path}: {key}")
    stamp = parts["corner"]
    if stamp.name not in CORNERS:
        raise ParameterError(f"{path}: names the corner '{stamp.name}', not one of {', '.join(CORNERS)}")
    return CornerModel(corner=stamp.name, vdd_v=stamp.vdd_v, temp_c=stamp.temp_c, capacitance=parts["capacitance"],
                       leakage=parts["leakage"], turn_on=parts["turnon"])


def load(corner, folder=FOLDER):
    """The model at a corner (tt, ss_hot, ss_cold or ff_hot), from its
    parameter file."""
    if corner not in CORNERS:
        raise ValueError(f"the model has no corner '{corner}'; it is fitted at {', '.join(CORNERS)}")
    model = read(Path(folder) / f"{corner}.toml")
    if model.corner != corner:
        raise ParameterError(f"{Path(folder) / f'{corner}.toml'}: holds the corner {model.corner}")
    return model

# crowbar-pad model: string diode in forward

from dataclasses import dataclass

import numpy as np

from crowbar_pad.model.leakage import junction_law
from crowbar_pad.model.physics import (REFERENCE_C, inversion, inversion_charge, temperature_ratio,
                                       thermal_voltage)


@dataclass
class StringDiode:
    """A gate-off sg13_hv_pmos whose anode is its source and whose gate and
    well are the cathode. Its channel carries most of the forward current,

        I = Ispec(T) [F(xs) - F(x0)],  xs = (Vp(T) + V) / (n Vt),  x0 = Vp(T) / (n Vt),

    with F = q^2 + q of the long-channel charge q (inversion()), so that
    dI/dV = Ispec q(xs) / (n Vt). The cathode end of the channel stays at
    zero forward bias. Ispec follows (T/Tref)^p, and the pinch-off voltage
    Vp rises with temperature as the threshold falls, Vp(T) = Vp + a (T -
    Tref) + b Vt ln(T/Tref), where the last term is the Fermi potential's
    curvature. The drain junction adds Is (exp(V/Vt) - 1) with the kit's
    junction law.

    The law is fitted to forward sweeps of Dp1 in the extracted core from 0
    to 0.6 V at -40, 27 and 85 C (crowbar_pad.channel_fit), which covers the
    swing's peak of VDD/3 a diode and the pad sweep's 0.44 V a diode at
    ff_hot. Over that range one set of parameters holds the DC current and
    its slope, the conductance that the capacitance part takes. n comes out
    within a few parts in a thousand of 1, as it should for a channel driven
    from its source, but p, a and b are effective values of a fit through
    three temperatures, not device constants. Currents in A, voltages in V,
    temperatures in C, at REFERENCE_C."""
    spec_current: float
    spec_power: float
    pinch_v: float
    pinch_slope: float
    pinch_curvature: float
    slope_factor: float
    junction_current: float
    junction_gap_ev: float

    def pinch_off(self, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        return (self.pinch_v + self.pinch_slope * (temp_c - REFERENCE_C)
                + self.pinch_curvature * thermal_voltage(temp_c) * np.log(temperature_ratio(temp_c)))

    def spec(self, temp_c):
        return self.spec_current * temperature_ratio(temp_c) ** self.spec_power

    def scale(self, temp_c):
        return self.slope_factor * thermal_voltage(temp_c)

    def source_potential(self, v_forward, temp_c):
        """xs, the normalised potential at the anode end of the channel."""
        return (self.pinch_off(temp_c) + np.asarray(v_forward, dtype=float)) / self.scale(temp_c)

    def channel(self, v_forward, temp_c):
        rest = inversion(self.pinch_off(temp_c) / self.scale(temp_c))
        return self.spec(temp_c) * (inversion(self.source_potential(v_forward, temp_c)) - rest)

    def junction(self, v_forward, temp_c):
        saturation = junction_law(temp_c, self.junction_current, self.junction_gap_ev)
        return saturation * np.expm1(np.asarray(v_forward, dtype=float) / thermal_voltage(temp_c))

    def current(self, v_forward, temp_c):
        return self.channel(v_forward, temp_c) + self.junction(v_forward, temp_c)

    def conductance(self, v_forward, temp_c):
        """dI/dV of current(), in S."""
        channel = self.spec(temp_c) * inversion_charge(self.source_potential(v_forward, temp_c)) / self.scale(temp_c)
        thermal_v = thermal_voltage(temp_c)
        saturation = junction_law(temp_c, self.junction_current, self.junction_gap_ev)
        return channel + saturation / thermal_v * np.exp(np.asarray(v_forward, dtype=float) / thermal_v)

    def charge_slope(self, v_forward, temp_c):
        """The anode's share of the channel charge, by the Ward-Dutton
        partition, against xs: q (6q^2 + 15q + 10) / (10 (q + 1)^3) at q(xs).
        It is q, so e^xs, in weak inversion and 3/5 in strong, where the
        anode carries 40% of the charge of a saturated channel."""
        q = inversion_charge(self.source_potential(v_forward, temp_c))
        return q * (6 * q * q + 15 * q + 10) / (10 * (q + 1) ** 3)

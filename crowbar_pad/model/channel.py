# crowbar-pad model: string diode in forward

from dataclasses import dataclass

import numpy as np

from crowbar_pad.model.leakage import junction_law
from crowbar_pad.model.physics import REFERENCE_C, inversion, temperature_ratio, thermal_voltage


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

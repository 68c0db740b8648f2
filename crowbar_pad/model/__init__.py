# crowbar-pad model

from crowbar_pad.model.physics import (BOLTZMANN_EV, JUNCTION_XTI, REFERENCE_C, ZERO_CELSIUS_K, activation, inversion,
                                       inversion_slope, kelvin, temperature_ratio, thermal_voltage)
from crowbar_pad.model.capacitance import (Bias, FORWARD_FRACTION, Forward, Junction, Macro, pad_admittance,
                                           pad_capacitance, port_admittance)
from crowbar_pad.model.channel import StringDiode

from crowbar_pad.model.leakage import (LeakageTerm, SWING_POINTS, StringBranch, StringReverse, SwingResult,
                                       WellJunction, block_current, channel_law, falling_root, junction_law, sine_mean,
                                       standby_current, swing_current, tunneling_law, well_bias)
from crowbar_pad.model.turnon import (Clamp, Inverter, LAG_FROM_V, LAG_GAP_V, RailRamp, TRIGGER_NODES, Transistor,
                                      Trigger, cold_start, detector_tau, gate_hold, gate_lag, gate_release, overdrive)
from crowbar_pad.model.parameters import CORNERS, ParameterError, write_part
from crowbar_pad.model.corner import CapacitancePart, CornerModel, LeakagePart, TurnOnPart, load, write_capacitance

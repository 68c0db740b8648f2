# crowbar-pad model: temperature and inversion

import numpy as np
from scipy.special import expit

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


def inversion(x):
    """ln^2(1 + e^(x/2)), from e^x in weak inversion to x^2/4 in strong."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2) ** 2


def inversion_slope(x):
    """dF/dx of inversion(), ln(1 + e^(x/2)) / (1 + e^(-x/2))."""
    x = np.asarray(x, dtype=float)
    return np.logaddexp(0.0, x / 2) * expit(x / 2)

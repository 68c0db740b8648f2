# crowbar-pad model: temperature and inversion

import numpy as np
from scipy.special import wrightomega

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


def inversion_charge(x):
    """Normalised inversion charge q at the normalised potential x, from the
    charge-voltage relation x = 2q + ln q of a long channel. It is e^x in
    weak inversion and x/2 in strong, and q = W(2 e^x)/2 with W the Lambert
    function, taken as Wright's omega so that it never overflows."""
    return np.real(wrightomega(np.asarray(x, dtype=float) + np.log(2.0))) / 2


def inversion(x):
    """Normalised current F = q^2 + q at x, from e^x in weak inversion to
    x^2/4 in strong."""
    q = inversion_charge(x)
    return q * q + q


def inversion_slope(x):
    """dF/dx of inversion(), which is q itself."""
    return inversion_charge(x)

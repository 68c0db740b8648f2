# Pad admittance from a one-port Touchstone file

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

BAND_HZ = (3.1e9, 10.6e9)
LOSS_HZ = 10.6e9

# A band edge counts as present within this fraction of its frequency.
EDGE_TOLERANCE = 1e-6


class MeasurementError(ValueError):
    pass


@dataclass
class OnePort:
    freq_hz: np.ndarray
    s11: np.ndarray
    z0_ohm: float
    source: str


@dataclass
class PadFigures:
    cap_max_ff: float
    cap_max_freq_ghz: float
    insertion_loss_db: float


def read_one_port(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such Touchstone file")
    if not path.read_text(errors="replace").strip():
        raise MeasurementError(f"{path}: the Touchstone file is empty")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable one-port Touchstone file ({error})") from None

    # check shape, grid and values
    if network.nports != 1:
        raise MeasurementError(f"{path}: holds {network.nports} ports, not one")
    freq = np.asarray(network.f, dtype=float)
    if freq.size < 2:
        raise MeasurementError(f"{path}: holds {freq.size} frequency points, at least 2 are needed")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: the frequencies are not finite and strictly rising")
    s11 = np.asarray(network.s[:, 0, 0], dtype=complex)
    if not np.all(np.isfinite(s11)):
        raise MeasurementError(f"{path}: S11 holds a value that is not a number")
    z0 = np.asarray(network.z0[:, 0], dtype=complex)
    if np.any(z0.imag != 0) or np.any(z0.real <= 0) or np.ptp(z0.real) > 0:
        raise MeasurementError(f"{path}: the reference impedance is not one positive real value")

    return OnePort(freq, s11, float(z0[0].real), str(path))


# Y11 = (1 - S11) / (Z0 (1 + S11))
def admittance(s11, z0_ohm):
    s11 = np.asarray(s11, dtype=complex)
    return (1 - s11) / (z0_ohm * (1 + s11))


# C = Im(Y11) / (2 pi f)
def capacitance(freq_hz, y11):
    return np.imag(y11) / (2 * np.pi * np.asarray(freq_hz, dtype=float))


# S21 = 2 / (2 + Y Z0) for Y in shunt on a through line of Z0
def shunt_s21(y, z0_ohm):
    return 2 / (2 + np.asarray(y, dtype=complex) * z0_ohm)


def insertion_loss_db(y, z0_ohm):
    return -20 * np.log10(np.abs(shunt_s21(y, z0_ohm)))


def _index_of(freq_hz, target_hz, source):
    index = int(np.argmin(np.abs(freq_hz - target_hz)))
    if abs(freq_hz[index] - target_hz) > EDGE_TOLERANCE * target_hz:
        raise MeasurementError(f"{source}: no point at {target_hz / 1e9:g} GHz "
                               f"(the file spans {freq_hz[0] / 1e9:g} to {freq_hz[-1] / 1e9:g} GHz)")
    return index


def pad_figures(port, band_hz=BAND_HZ, loss_hz=LOSS_HZ):
    low, high = band_hz

    # take the band, both edges included
    first = _index_of(port.freq_hz, low, port.source)
    last = _index_of(port.freq_hz, high, port.source)
    freq = port.freq_hz[first:last + 1]
    y11 = admittance(port.s11[first:last + 1], port.z0_ohm)

    # pick the largest capacitance
    cap = capacitance(freq, y11)
    worst = int(np.argmax(cap))

    # compute the loss of the same admittance in shunt
    at_loss = _index_of(port.freq_hz, loss_hz, port.source)
    loss = insertion_loss_db(admittance(port.s11[at_loss], port.z0_ohm), port.z0_ohm)

    return PadFigures(cap_max_ff=float(cap[worst] * 1e15),
                      cap_max_freq_ghz=float(freq[worst] / 1e9),
                      insertion_loss_db=float(loss))

# Large-signal pad load and harmonic currents

import math
from pathlib import Path

import numpy as np

Z0_OHM = 50.0
TIME_COLUMN = "time"
VOLTAGE_COLUMN = "v(pad)"
CURRENT_COLUMN = "i(vipad)"

# The window must span a whole number of periods to within this fraction of a
# period, since any excess leaks the fundamental into the harmonics' bins.
PERIOD_TOLERANCE = 1e-4

# Every time step must match the mean step to within this fraction of it.
STEP_TOLERANCE = 1e-3

# A harmonic that sums to exactly zero is reported at the floor of double
# precision (-240 dBc), so that its logarithm stays finite.
HARMONIC_FLOOR = 1e-12

# At 16 samples a period the third harmonic is well below the Nyquist limit.
MIN_SAMPLES_PER_PERIOD = 16


class MeasurementError(ValueError):
    pass


def whole_periods(time_s, freq_hz):
    """Samples and periods of a uniform whole-period window.

    The window may hold its closing sample (the same phase as the first, as
    linearize and wrdata give) or leave it out (as numpy's linspace with
    endpoint=False gives). A closing sample is dropped, so the returned count
    always covers the periods once.
    """
    time_s = np.asarray(time_s, dtype=float)
    if time_s.size < 2:
        raise MeasurementError(f"the window holds {time_s.size} samples")

    steps = np.diff(time_s)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasurementError("the samples are not uniform in time and rising")
    if 1 / (freq_hz * step) < MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(f"the window has {1 / (freq_hz * step):.3g} samples a period, "
                               f"at least {MIN_SAMPLES_PER_PERIOD} are needed")

    # try the window with its closing sample, then without
    span = time_s[-1] - time_s[0]
    for count, periods in ((time_s.size - 1, span * freq_hz), (time_s.size, (span + step) * freq_hz)):
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) <= PERIOD_TOLERANCE:
            return count, whole
    raise MeasurementError(f"the window spans {span * freq_hz:.6f} periods of {freq_hz / 1e9:g} GHz, "
                           f"not a whole number within {PERIOD_TOLERANCE:g} of a period")


# X_n = (2/N) sum x_k exp(-j n w (t_k - t_0)), so x(t) = Re(X_n exp(j n w t))
def phasor(time_s, values, freq_hz, harmonic):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    turn = np.exp(-2j * np.pi * harmonic * freq_hz * (time_s - time_s[0]))
    return complex(2 * np.mean(values * turn))


# Y = I1 / V1, C_eff = Im(Y) / (2 pi f), G_eff = Re(Y)
def effective_admittance(voltage_phasor, current_phasor):
    return current_phasor / voltage_phasor


# |S21| of Y in shunt on a matched Z0 line is 1 / |1 + Y Z0 / 2|
def shunt_loss_db(admittance_s, z0_ohm=Z0_OHM):
    return 20 * math.log10(abs(1 + admittance_s * z0_ohm / 2))


# P = |I|^2 Z0 / 2 into Z0, in dBm
def power_dbm(current_amplitude_a, z0_ohm=Z0_OHM):
    return 10 * math.log10(current_amplitude_a ** 2 * z0_ohm / 2 / 1e-3)


def harmonics(time_s, voltage_v, current_a, freq_hz):
    """Effective admittance and harmonic currents of a load over a whole-period window.

    time_s (s), voltage_v (V) and current_a (A) are equal-length samples,
    uniform in time, over a whole number of periods of freq_hz (Hz). The
    current is taken into the load. The fundamental and harmonic phasors come
    from a DFT at exactly n freq_hz over the window, with no window function.

    Returns a dict of floats:
      freq_hz        frequency (Hz)
      periods        periods in the window
      v1_v, i1_ma    fundamental amplitudes of the voltage (V) and current (mA)
      ceff_ff        Im(I1/V1) / (2 pi f) (fF)
      geff_us        Re(I1/V1) (uS)
      shunt_loss_db  20 log10 |1 + Y Z0/2| of Y = I1/V1 in shunt on 50 Ohm (dB)
      h2_dbc, h3_dbc second and third harmonic current relative to I1 (dBc)
      h2_dbm, h3_dbm power of those currents into 50 Ohm, |In|^2 50/2 (dBm)

    Raises MeasurementError for a window that is not a whole number of
    periods, values that are not finite, no fundamental voltage or current, or a
    negative C_eff, which means the current is read out of the load or the
    voltage and current are swapped.
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage_v = np.asarray(voltage_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if not (time_s.shape == voltage_v.shape == current_a.shape) or time_s.ndim != 1:
        raise MeasurementError("time, voltage and current differ in length")
    if not math.isfinite(freq_hz) or freq_hz <= 0:
        raise MeasurementError(f"the frequency {freq_hz} Hz is not a positive number")
    for name, values in (("time", time_s), ("voltage", voltage_v), ("current", current_a)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"the {name} holds a value that is not a number")

    # take one pass over the whole periods
    count, periods = whole_periods(time_s, freq_hz)
    time_s, voltage_v, current_a = time_s[:count], voltage_v[:count], current_a[:count]

    # fundamental phasors and the admittance
    voltage_1 = phasor(time_s, voltage_v, freq_hz, 1)
    current_1 = phasor(time_s, current_a, freq_hz, 1)
    if abs(voltage_1) == 0 or abs(current_1) == 0:
        raise MeasurementError("the voltage or the current has no fundamental")
    admittance_s = effective_admittance(voltage_1, current_1)
    ceff_f = admittance_s.imag / (2 * np.pi * freq_hz)
    if ceff_f < 0:
        raise MeasurementError(f"C_eff is negative ({ceff_f * 1e15:.4g} fF), so the current is read "
                               "out of the load or the voltage and current are swapped")

    figures = {
        "freq_hz": float(freq_hz),
        "periods": float(periods),
        "v1_v": abs(voltage_1),
        "i1_ma": abs(current_1) * 1e3,
        "ceff_ff": ceff_f * 1e15,
        "geff_us": admittance_s.real * 1e6,
        "shunt_loss_db": shunt_loss_db(admittance_s),
    }

    # harmonic currents against I1 and as power into 50 Ohm
    for harmonic in (2, 3):
        ratio = max(abs(phasor(time_s, current_a, freq_hz, harmonic)) / abs(current_1), HARMONIC_FLOOR)
        figures[f"h{harmonic}_dbc"] = 20 * math.log10(ratio)
        figures[f"h{harmonic}_dbm"] = power_dbm(ratio * abs(current_1))
    return figures


def read_window(path):
    """Frequency (Hz) and the time (s), pad voltage (V) and pad current (A)
    columns of the bench's data file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()

    # read the frequency line and the column names
    freq_hz = None
    names = None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if line.lstrip().startswith("#"):
            if len(words) == 4 and words[1] == "freq_hz" and words[2] == "=":
                try:
                    freq_hz = float(words[3])
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: the frequency '{words[3]}' is not a number") from None
            continue
        if names is None:
            names = words
            continue
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: holds {len(words)} values under {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None

    if names is None or not rows:
        raise MeasurementError(f"{path}: holds no column names and data rows")
    if freq_hz is None:
        raise MeasurementError(f"{path}: holds no line '# freq_hz = value'")
    for name in (TIME_COLUMN, VOLTAGE_COLUMN, CURRENT_COLUMN):
        if name not in names:
            raise MeasurementError(f"{path}: has no column {name} (it has {' '.join(names)})")

    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not a number")
    columns = [table[:, names.index(name)] for name in (TIME_COLUMN, VOLTAGE_COLUMN, CURRENT_COLUMN)]
    return freq_hz, *columns

# crowbar-pad string diode channel fit

import numpy as np
from scipy.optimize import least_squares

from crowbar_pad.model.channel import StringDiode
from crowbar_pad.model.physics import BOLTZMANN_EV, JUNCTION_XTI, REFERENCE_C, kelvin, thermal_voltage
from crowbar_pad.spice_bench import (BALANCE_SHARE, PROBE_FLOOR_A, TEMPLATES, BenchError, fill, progress, read_table,
                                     run_deck)

STRING_DECK = "leak_string.sp"
STRING_OUTPUT = "leak_string.txt"

# temperatures of the sweeps, in C, which hold every corner's own
STRING_TEMPS_C = (-40, 27, 85)

# Forward sweep of Dp1 in V. The channel law is fitted from CHANNEL_FROM_V
# to the sweep's end, which holds the swing's peak of VDD/3 a diode and the
# top of the pad sweep at ff_hot, and the junction over JUNCTION_FIT_V.
FORWARD_SWEEP_V = (0.0, 0.6, 0.01)
CHANNEL_FROM_V = 0.02
JUNCTION_FIT_V = (0.35, 0.6)

# the device's own variables: channel, source and drain junction currents
STRING_VARIABLES = ("ids", "ijs", "ijd")

# A law that misses the current or its slope by more than this share fails.
CHANNEL_FIT_SHARE = 0.1


def sweep_points():
    start, stop, step = FORWARD_SWEEP_V
    return int(round((stop - start) / step)) + 1


def read_string(path, temps_c, points, probes):
    """Temperature, forward bias, anode current and the probes of each sweep."""
    table = read_table(path, 3 + len(probes) + 1, len(temps_c) * points)
    columns = table[:, 1:]
    if not np.allclose(columns[:, 0], np.repeat(temps_c, points), atol=1e-6):
        raise BenchError(f"{path}: the sweeps are not at {', '.join(f'{t:g}' for t in temps_c)} C")
    start, stop, _ = FORWARD_SWEEP_V
    if not np.allclose(columns[:, 1], np.tile(np.linspace(start, stop, points), len(temps_c)), atol=1e-6):
        raise BenchError(f"{path}: the forward biases do not run from {start:g} to {stop:g} V in {points} steps")
    return columns[:, 0], columns[:, 1], columns[:, 2], {probe: columns[:, 3 + index]
                                                         for index, probe in enumerate(probes)}


# fits

def saturation_law(temps_c, saturation):
    """Is and Eg of the kit's junction law, Is (T/Tref)^XTI exp(-Eg/kT),
    least squares in log."""
    ratio = kelvin(temps_c) / kelvin(REFERENCE_C)
    inverse = (1 / kelvin(temps_c) - 1 / kelvin(REFERENCE_C)) / BOLTZMANN_EV
    matrix = np.column_stack([np.ones_like(ratio), -inverse])
    target = np.log(saturation) - JUNCTION_XTI * np.log(ratio)
    (log_current, gap), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return float(np.exp(log_current)), float(gap)


def sweep_slope(temps_c, forward_v, current):
    """dI/dV along each sweep, by central differences."""
    slope = np.empty_like(current)
    for celsius in np.unique(temps_c):
        rows = temps_c == celsius
        slope[rows] = np.gradient(current[rows], forward_v[rows])
    return slope


def fit_string_diode(temps_c, forward_v, channel_a, junction_a):
    """The string diode's channel and junction laws from forward sweeps at
    the fitting temperatures. The channel law is fitted in log to the
    current and to its slope together, each differenced along the sweep as
    the law is, so that the conductance the capacitance part takes holds
    too. Returns the diode and the largest errors of the current and of its
    slope, in percent."""
    temps_c, forward_v, channel_a, junction_a = (np.asarray(value, dtype=float)
                                                 for value in (temps_c, forward_v, channel_a, junction_a))
    window = forward_v >= CHANNEL_FROM_V
    slope_a = sweep_slope(temps_c, forward_v, channel_a)
    if (window.sum() < 10 * len(np.unique(temps_c)) or np.any(channel_a[window] <= 0)
            or np.any(slope_a[window] <= 0)):
        raise BenchError("the string diode's sweep holds too few rising, positive channel currents to fit")

    def trial(parameters):
        log_spec, power, pinch, slope, curvature, factor = parameters
        return StringDiode(np.exp(log_spec), power, pinch, slope, curvature, factor,
                           junction_current=0.0, junction_gap_ev=1.0)

    def misfit(parameters):
        law = trial(parameters).channel(forward_v, temps_c)
        law_slope = sweep_slope(temps_c, forward_v, law)
        if np.any(law[window] <= 0) or np.any(law_slope[window] <= 0):
            return np.full(2 * window.sum(), 1e3)
        return np.concatenate([np.log(law[window] / channel_a[window]),
                               np.log(law_slope[window] / slope_a[window])])

    fit = least_squares(misfit, [np.log(1e-5), 1.0, -0.4, 5e-4, 0.0, 1.0],
                        bounds=([-40, -10, -2.0, -0.01, -100, 0.5], [0, 20, 1.0, 0.01, 100, 3.0]),
                        x_scale=[1.0, 1.0, 0.1, 1e-3, 1.0, 0.01])
    if not fit.success:
        raise BenchError(f"the string diode's channel fit failed ({fit.message})")
    errors = np.abs(np.expm1(fit.fun))
    current_pct, slope_pct = (float(np.max(part)) * 100 for part in np.split(errors, 2))

    # Is(T) from each sweep, then its law
    span = (forward_v >= JUNCTION_FIT_V[0]) & (forward_v <= JUNCTION_FIT_V[1])
    saturation = []
    for celsius in np.unique(temps_c):
        rows = span & (temps_c == celsius)
        if rows.sum() < 5 or np.any(junction_a[rows] <= 0):
            raise BenchError(f"the string diode's junction current at {celsius:g} C is missing or not positive")
        excess = np.expm1(forward_v[rows] / thermal_voltage(celsius))
        saturation.append(float(np.exp(np.mean(np.log(junction_a[rows] / excess)))))
    junction_current, gap = saturation_law(np.unique(temps_c), np.array(saturation))

    log_spec, power, pinch, slope, curvature, factor = (float(value) for value in fit.x)
    diode = StringDiode(spec_current=float(np.exp(log_spec)), spec_power=power, pinch_v=pinch, pinch_slope=slope,
                        pinch_curvature=curvature, slope_factor=factor, junction_current=junction_current,
                        junction_gap_ev=gap)
    return diode, current_pct, slope_pct


# the block run

def write_string_deck(folder, common, devices):
    """The forward sweeps of Dp1 at each of STRING_TEMPS_C, with a probe on
    its channel and junctions. Returns the deck's name and its output."""
    probes = [devices["dp1"].probe("xcore", variable) for variable in STRING_VARIABLES]
    start, stop, step = FORWARD_SWEEP_V
    (folder / STRING_DECK).write_text(fill(TEMPLATES / "leak_string.sp.in", {
        **common, "PROBES": " ".join(probes), "TEMPS": " ".join(f"{t:g}" for t in STRING_TEMPS_C),
        "FORWARD_FROM": f"{start:g}", "FORWARD_TO": f"{stop:g}", "FORWARD_STEP": f"{step:g}"}))
    return STRING_DECK, STRING_OUTPUT


def fit_string_run(folder, vdd):
    """The string diode from the sweeps in folder, checked against the
    anode current and logged."""
    temps_c, forward, anode, values = read_string(folder / STRING_OUTPUT, STRING_TEMPS_C, sweep_points(),
                                                  STRING_VARIABLES)

    # the channel is the model's drain current, the junction both of its junctions
    channel = np.abs(values["ids"])
    junction = np.abs(values["ijs"]) + np.abs(values["ijd"])
    if np.any(np.abs(channel + junction - anode) > BALANCE_SHARE * np.abs(anode) + PROBE_FLOOR_A):
        raise BenchError("the string diode's channel and junction do not add up to its anode current")
    diode, current_pct, slope_pct = fit_string_diode(temps_c, forward, channel, junction)
    progress(f"string diode: Ispec {diode.spec_current * 1e6:.4g} uA, power {diode.spec_power:.3g}, "
             f"Vp {diode.pinch_v:.4g} V + {diode.pinch_slope * 1e3:.3g} mV/K "
             f"+ {diode.pinch_curvature:.3g} Vt ln(T/Tref), "
             f"n {diode.slope_factor:.4g}, Is {diode.junction_current:.3g} A, Eg {diode.junction_gap_ev:.3g} eV, "
             f"channel within {current_pct:.1f}% and its slope within {slope_pct:.1f}% of the block run "
             f"from {CHANNEL_FROM_V:g} to {FORWARD_SWEEP_V[1]:g} V")
    if max(current_pct, slope_pct) > CHANNEL_FIT_SHARE * 100:
        raise BenchError(f"the string diode's channel law misses the block run by more than "
                         f"{CHANNEL_FIT_SHARE * 100:g}%")

    # the swing's peak, where the leakage part reads the law
    for celsius in STRING_TEMPS_C:
        rows = temps_c == celsius
        peak = float(np.interp(vdd / 3, forward[rows], anode[rows]))
        progress(f"string diode at VDD/3 ({vdd / 3:.3g} V), {celsius:g} C: law "
                 f"{float(diode.current(vdd / 3, celsius)) * 1e6:.4g} uA, block run {peak * 1e6:.4g} uA")
    return diode


def fit_string(folder, common, devices, vdd):
    """The string diode from forward sweeps of Dp1 at STRING_TEMPS_C."""
    deck, output = write_string_deck(folder, common, devices)
    run_deck(folder, deck, [output])
    return fit_string_run(folder, vdd)

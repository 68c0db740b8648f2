# crowbar-pad leakage and clamp turn-on model bench

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from crowbar_pad.channel_fit import fit_string
from crowbar_pad.merge_fingers import number
from crowbar_pad.model import (BOLTZMANN_EV, JUNCTION_XTI, LAG_FROM_V, LAG_GAP_V, REFERENCE_C, TRIGGER_NODES, Clamp,
                               Inverter, LeakageTerm, LeakagePart, RailRamp, StringBranch, StringReverse,
                               Transistor, Trigger, TurnOnPart, WellJunction, block_current, cold_start, detector_tau,
                               gate_hold, gate_lag, gate_release, kelvin, standby_current, swing_current,
                               thermal_voltage, write_part)
from crowbar_pad.spice_bench import (BALANCE_SHARE, PROBE_FLOOR_A, TEMP_RANGE_C, TEMPLATES, WRAPPER, BenchError,
                                     bench_deck, bench_main, corner_temperature, environment, fill, find_devices,
                                     inverter_lines, only, progress, read_core, read_figure, read_numbers, read_table,
                                     read_well_diodes, read_wrapper, rename, run_deck, write_csv, write_spiceinit)

SWING_DECK = "benches/swing.sp"
RELEASE_DECK = Path("benches/clamp_release.sp")

# temperatures of the laws' fits and of the datasheet's table, in C
FIT_TEMPS_C = (-40, 27, 85)
TABLE_TEMPS_C = (-40, 0, 27, 55, 85)

# pad drive of the swing bench
SWING_HZ = 3.1e9

# Reverse sweep of one string diode and one n-well junction in V, from a
# little forward to VDD reverse, at the fitting temperatures and two between
# them that check the laws. With the pad from 0 to 2 VDD no string diode
# sees more than VDD in reverse, and above it band-to-band tunnelling, which
# the law leaves out, grows steeply.
REVERSE_FORWARD_V = 0.1
REVERSE_STEP_V = 0.01
CHECK_TEMPS_C = (0, 55)

# biases closer to zero than this carry no current worth a relative error, in V
ZERO_BIAS_V = 0.005

# the string diode's probes that carry current in reverse, whichever of its
# terminals the netlist calls the drain
REVERSE_VARS = ("ids", "ijd", "ijs", "igidl", "igisl", "igd", "igs", "igb", "iavl")

# clamp sweep, rail and gate together, and the range its law is fitted over
RAIL_SWEEP_V = (2.5, 0.02)
CLAMP_FIT_FROM_V = 0.8
RAIL_1V8 = 1.8

# detector capacitance read at this frequency
DETECTOR_HZ = 1e6

# A device whose drain and source are further apart than this share of VDD is off.
OFF_SHARE = 0.5

# A term under this current at every fitting temperature is left out, in A.
NEGLIGIBLE_A = 1e-15

STANDBY_VARS = ("vds", "ids", "iavl", "igs", "igd", "igb", "igidl", "igisl", "ijs", "ijd")
MECHANISMS = {"channel": ("ids", "iavl"), "tunneling": ("igs", "igd", "igb", "igidl", "igisl"),
              "junction": ("ijs", "ijd")}
# fits of the laws

def fit_channel_law(temps_c, currents):
    """I, p and E of channel_law through three or more temperatures."""
    temps_c, currents = check_positive(temps_c, currents, "channel", 3)
    ratio = kelvin(temps_c) / kelvin(REFERENCE_C)
    inverse = (1 / kelvin(temps_c) - 1 / kelvin(REFERENCE_C)) / BOLTZMANN_EV
    matrix = np.column_stack([np.ones_like(ratio), np.log(ratio), -inverse])
    (log_current, power, energy), *_ = np.linalg.lstsq(matrix, np.log(currents), rcond=None)
    return {"current": float(np.exp(log_current)), "power": float(power), "energy_ev": float(energy)}


def fit_tunneling_law(temps_c, currents):
    """I and p of tunneling_law, least squares in log."""
    temps_c, currents = check_positive(temps_c, currents, "tunneling", 2)
    ratio = kelvin(temps_c) / kelvin(REFERENCE_C)
    matrix = np.column_stack([np.ones_like(ratio), np.log(ratio)])
    (log_current, power), *_ = np.linalg.lstsq(matrix, np.log(currents), rcond=None)
    return {"current": float(np.exp(log_current)), "power": float(power)}


def fit_junction_law(temps_c, currents):
    """Is and Eg of junction_law, least squares in log."""
    temps_c, currents = check_positive(temps_c, currents, "junction", 2)
    ratio = kelvin(temps_c) / kelvin(REFERENCE_C)
    inverse = (1 / kelvin(temps_c) - 1 / kelvin(REFERENCE_C)) / BOLTZMANN_EV
    matrix = np.column_stack([np.ones_like(ratio), -inverse])
    (log_current, gap), *_ = np.linalg.lstsq(matrix, np.log(currents) - JUNCTION_XTI * np.log(ratio), rcond=None)
    return {"current": float(np.exp(log_current)), "energy_ev": float(gap)}


def fit_well_law(temps_c, currents):
    """Floor, Is and Eg of junction_law through exactly three temperatures.
    For a given Eg the floor and Is follow from the coldest and hottest
    points, and Eg is bisected until the middle one holds too."""
    temps_c, currents = check_positive(temps_c, currents, "junction", 3)
    if temps_c.size != 3:
        raise BenchError(f"a junction with a floor is fitted through three temperatures, not {temps_c.size}")
    order = np.argsort(temps_c)
    temps_c, currents = temps_c[order], currents[order]
    ratio = kelvin(temps_c) / kelvin(REFERENCE_C)
    inverse = (1 / kelvin(temps_c) - 1 / kelvin(REFERENCE_C)) / BOLTZMANN_EV

    def solve(gap):
        shape = ratio ** JUNCTION_XTI * np.exp(-gap * inverse)
        floor, current = np.linalg.solve(np.array([[1, shape[0]], [1, shape[2]]]), currents[[0, 2]])
        return floor, current, floor + current * shape[1] - currents[1]

    gaps = np.linspace(0.05, 2.5, 50)
    misses = [solve(gap)[2] for gap in gaps]
    crossings = [index for index in range(len(gaps) - 1) if np.sign(misses[index]) != np.sign(misses[index + 1])]
    if not crossings:
        raise BenchError("the n-well leakage follows no junction law over a constant floor")
    gap = brentq(lambda gap: solve(gap)[2], gaps[crossings[0]], gaps[crossings[0] + 1], xtol=1e-9)
    floor, current, _ = solve(gap)
    return {"current": float(current), "energy_ev": float(gap), "floor": float(floor)}


def check_positive(temps_c, currents, what, least):
    temps_c = np.asarray(temps_c, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps_c.shape != currents.shape or temps_c.size < least or np.unique(temps_c).size != temps_c.size:
        raise BenchError(f"a {what} law needs {least} or more distinct temperatures, each with one current")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError(f"a {what} current is not a positive number")
    return temps_c, currents


FITS = {"channel": fit_channel_law, "tunneling": fit_tunneling_law, "junction": fit_junction_law}


def fit_clamp(rail_v, current_a):
    """K, Vt and a of the clamp's law, fitted in log over the fired range."""
    window = rail_v >= CLAMP_FIT_FROM_V
    if window.sum() < 5 or np.any(current_a[window] <= 0):
        raise BenchError("the clamp sweep holds too few positive currents above "
                         f"{CLAMP_FIT_FROM_V:g} V to fit")

    def misfit(parameters):
        clamp = Clamp(np.exp(parameters[0]), parameters[1], parameters[2])
        return np.log(np.maximum(clamp.current(rail_v[window]), 1e-30)) - np.log(current_a[window])

    fit = least_squares(misfit, [0.0, 0.4, 1.3], bounds=([-20, 0.0, 0.5], [20, CLAMP_FIT_FROM_V - 0.05, 3.0]))
    if not fit.success:
        raise BenchError(f"the clamp fit failed ({fit.message})")
    residual = np.max(np.abs(np.exp(fit.fun) - 1)) * 100
    return Clamp(float(np.exp(fit.x[0])), float(fit.x[1]), float(fit.x[2])), residual


def fit_string_reverse(temps_c, forward_v, part_a, channel_a):
    """StringReverse through the reverse biases at the fitting temperatures,
    each error taken relative to the diode's whole reverse current, so that
    the cold sweep, where the part is a few per cent of the channel, does
    not set its shape. Returns the law and its largest error in that
    measure, in percent."""
    temps_c, forward_v, part_a, channel_a = (np.asarray(value, dtype=float)
                                             for value in (temps_c, forward_v, part_a, channel_a))
    rows = forward_v < -ZERO_BIAS_V
    if rows.sum() < 10 * len(np.unique(temps_c[rows])) or np.unique(temps_c[rows]).size < 3:
        raise BenchError("the reverse sweep holds too few reverse biases at three temperatures to fit")
    if not np.all(np.isfinite(part_a[rows])) or np.any(part_a[rows] <= 0):
        raise BenchError("the string diode's reverse current beside its channel is not a positive number")
    reverse_v, part_a, whole_a = -forward_v[rows], part_a[rows], part_a[rows] + np.abs(channel_a[rows])
    temps_c = temps_c[rows]

    def law(parameters):
        log_scale, power, energy, log_phi, grading = parameters
        return StringReverse(float(np.exp(log_scale)), float(power), float(energy), float(np.exp(log_phi)),
                             float(grading))

    def misfit(parameters):
        return (law(parameters).reverse(reverse_v, temps_c) - part_a) / whole_a

    fit = least_squares(misfit, [np.log(1e-15), 3.0, 0.7, np.log(0.01), 0.8], x_scale="jac",
                        bounds=([-80, -10, -1.0, np.log(1e-4), 0.05], [0, 40, 3.0, np.log(5.0), 3.0]))
    if not fit.success:
        raise BenchError(f"the string diode's reverse fit failed ({fit.message})")
    return law(fit.x), float(np.max(np.abs(fit.fun)) * 100)


def fit_well_junction(temps_c, reverse_v, current_a):
    """WellJunction in log through the n-well's reverse sweeps. Returns the
    law and its largest error, in percent."""
    temps_c, reverse_v, current_a = (np.asarray(value, dtype=float) for value in (temps_c, reverse_v, current_a))
    rows = reverse_v > ZERO_BIAS_V
    if rows.sum() < 10 or np.unique(temps_c[rows]).size < 3:
        raise BenchError("the n-well sweep holds too few reverse biases at three temperatures to fit")
    if not np.all(np.isfinite(current_a[rows])) or np.any(current_a[rows] <= 0):
        raise BenchError("an n-well reverse current is not a positive number")
    temps_c, reverse_v, current_a = temps_c[rows], reverse_v[rows], current_a[rows]

    def law(parameters):
        log_saturation, gap, log_conductance = parameters
        return WellJunction(float(np.exp(log_saturation)), float(gap), float(np.exp(log_conductance)))

    def misfit(parameters):
        return np.log(law(parameters).current(reverse_v, temps_c)) - np.log(current_a)

    fit = least_squares(misfit, [np.log(1e-13), 1.1, np.log(1e-12)], x_scale="jac",
                        bounds=([-80, 0.1, -80], [0, 2.5, 0]))
    if not fit.success:
        raise BenchError(f"the n-well junction fit failed ({fit.message})")
    return law(fit.x), float(np.max(np.abs(np.expm1(fit.fun))) * 100)


# simulation outputs

def read_standby(path, temps_c, probes):
    """Total standby current and each probe, a row per degree."""
    table = read_table(path, 2 + len(probes), len(temps_c))
    if not np.allclose(table[:, 0], temps_c, atol=1e-6):
        raise BenchError(f"{path}: the temperatures are not {temps_c[0]:g} to {temps_c[-1]:g} C a degree apart")
    return table[:, 1], {probe: table[:, 2 + index] for index, probe in enumerate(probes)}


def read_reverse(path, temps_c, points, probes):
    """Temperature, Dp1's forward bias, its anode current, the n-well's
    reverse bias and current, and Dp1's probes of each sweep."""
    table = read_table(path, 6 + len(probes), len(temps_c) * points)
    columns = table[:, 1:]
    if not np.allclose(columns[:, 0], np.repeat(temps_c, points), atol=1e-6):
        raise BenchError(f"{path}: the sweeps are not at {', '.join(f'{t:g}' for t in temps_c)} C")
    return columns[:, :5].T, {probe: columns[:, 5 + index] for index, probe in enumerate(probes)}


# the leakage and turn-on parts at one corner

def standby_terms(temps_c, total, probes, devices, wells, vdd):
    """The leakage terms at the standby point, and how much of the total
    they leave out at any temperature."""
    reference = int(np.argmin(np.abs(temps_c - REFERENCE_C)))
    fit_rows = [int(np.argmin(np.abs(temps_c - celsius))) for celsius in FIT_TEMPS_C]
    currents = {}

    # each block's devices by mechanism, the channel of the off ones alone
    for block in ("clamp", "trigger", "dn"):
        for mechanism, variables in MECHANISMS.items():
            parts = []
            for device in devices[block]:
                off = abs(probes[device.probe("xdut.xcore", "vds")][reference]) > OFF_SHARE * vdd
                if mechanism == "channel" and not off:
                    continue
                parts += [np.abs(probes[device.probe("xdut.xcore", variable)]) for variable in variables]
            if parts:
                currents[(block, mechanism)] = np.sum(parts, axis=0)
    currents[("wells", "junction")] = np.sum([np.abs(probes[f"@d.xdut.{name.lower()}[id]"]) for name in wells],
                                             axis=0)

    unexplained = float(np.max(np.abs(total - np.sum(list(currents.values()), axis=0)) / total))
    if unexplained > BALANCE_SHARE:
        raise BenchError(f"the leakage terms leave {unexplained * 100:.2f}% of the standby current unexplained")

    terms = []
    for (block, mechanism), current in currents.items():
        at_fit = current[fit_rows]
        if np.all(at_fit < NEGLIGIBLE_A):
            progress(f"standby: {block} {mechanism} stays under {NEGLIGIBLE_A:g} A and is left out")
            continue
        if block == "wells":
            values = fit_well_law(FIT_TEMPS_C, at_fit)
        else:
            values = FITS[mechanism](FIT_TEMPS_C, at_fit)
        terms.append(LeakageTerm(block=block, mechanism=mechanism, **values))
    return terms, unexplained


def fit_standby(folder, common, devices, wells, vdd):
    """Standby terms from the macro's operating point a degree apart, with a
    probe on each leakage path. Returns the terms, the temperatures and the
    simulated total."""
    probes = [device.probe("xdut.xcore", variable) for block in ("clamp", "trigger", "dn")
              for device in devices[block] for variable in STANDBY_VARS]
    probes += [f"@d.xdut.{name.lower()}[id]" for name in wells]
    temps_c = np.arange(min(TABLE_TEMPS_C), max(TABLE_TEMPS_C) + 1, dtype=float)
    (folder / "leak_standby.sp").write_text(fill(TEMPLATES / "leak_standby.sp.in", {
        **common, "PROBES": " ".join(probes), "TEMP_FROM": f"{temps_c[0]:g}", "TEMP_TO": f"{temps_c[-1]:g}"}))
    run_deck(folder, "leak_standby.sp", ["leak_standby.txt"])
    total, values = read_standby(folder / "leak_standby.txt", temps_c, probes)
    terms, unexplained = standby_terms(temps_c, total, values, devices, wells, vdd)

    # log each term's law
    for term in terms:
        law = {"channel": f"power {term.power:.3g}, energy {term.energy_ev:.3g} eV",
               "tunneling": f"power {term.power:.3g}",
               "junction": f"gap {term.energy_ev:.3g} eV"}[term.mechanism]
        if term.floor:
            law += f", floor {term.floor * 1e12:.3g} pA"
        progress(f"standby: {term.block} {term.mechanism} {term.current * 1e9:.4g} nA at {REFERENCE_C:g} C, {law}")
    progress(f"standby: the terms leave {unexplained * 100:.3f}% unexplained")
    return terms, temps_c, total


def fit_reverse(folder, common, devices, diode, wrapper, vdd):
    """The string diode's reverse part and one n-well junction from reverse
    sweeps to VDD at the fitting temperatures, each checked at two more."""
    dp1 = devices["dp1"]
    probes = [dp1.probe("xcore", variable) for variable in REVERSE_VARS]
    temps_c = sorted(FIT_TEMPS_C + CHECK_TEMPS_C)
    reverse_to = round(vdd / REVERSE_STEP_V) * REVERSE_STEP_V
    points = int(round((REVERSE_FORWARD_V + reverse_to) / REVERSE_STEP_V)) + 1
    (folder / "leak_reverse.sp").write_text(fill(TEMPLATES / "leak_reverse.sp.in", {
        **common, "PROBES": " ".join(probes), "TEMPS": " ".join(f"{t:g}" for t in temps_c),
        "FORWARD_V": f"{REVERSE_FORWARD_V:g}", "REVERSE_TO": f"{reverse_to:g}", "STEP_V": f"{REVERSE_STEP_V:g}",
        "WELL_MODEL": wrapper["well_model"], "WELL_AREA": f"{wrapper['well_area']:.10g}",
        "WELL_PERIM": f"{wrapper['well_perimeter']:.10g}"}))
    run_deck(folder, "leak_reverse.sp", ["leak_reverse.txt"])
    (temps, forward, anode, well_v, well_a), values = read_reverse(folder / "leak_reverse.txt", temps_c, points,
                                                                   probes)

    # Device probes are read, because a source's current is only resolved
    # to a few fA. They are checked against the anode where it resolves them.
    channel = np.where(forward < 0, -1.0, 1.0) * np.abs(values[probes[0]])
    rest = np.sum([np.abs(values[probe]) for probe in probes[1:]], axis=0)
    measured = np.where(forward < 0, channel - rest, channel + rest)
    if np.any(np.abs(measured - anode) > BALANCE_SHARE * np.abs(anode) + PROBE_FLOOR_A):
        raise BenchError("the string diode's probes do not add up to its anode current")

    # fit at the fitting temperatures, the junction of StringDiode taken out
    fitting = np.isin(temps, FIT_TEMPS_C)
    part = rest + diode.junction(forward, temps)
    reverse, part_pct = fit_string_reverse(temps[fitting], forward[fitting], part[fitting], channel[fitting])
    well, well_pct = fit_well_junction(temps[fitting], well_v[fitting], well_a[fitting])

    # log the laws and how closely they hold the sweeps, at every temperature
    branch = StringBranch(diode, reverse)
    for celsius in temps_c:
        rows = (temps == celsius) & (forward < -ZERO_BIAS_V)
        string_pct = np.max(np.abs(branch.current(forward[rows], celsius) / measured[rows] - 1)) * 100
        well_rows = (temps == celsius) & (well_v > ZERO_BIAS_V)
        junction_pct = np.max(np.abs(well.current(well_v[well_rows], celsius) / well_a[well_rows] - 1)) * 100
        kind = "fitted" if celsius in FIT_TEMPS_C else "not fitted"
        progress(f"reverse: at {celsius:g} C ({kind}) the string diode in reverse within {string_pct:.1f}% and "
                 f"the n-well junction within {junction_pct:.2f}% of the block run")
    progress(f"reverse: string diode part {reverse.scale_a * 1e15:.4g} fA, power {reverse.power:.3g}, "
             f"energy {reverse.energy_ev:.3g} eV, phi {reverse.phi * 1e3:.3g} mV, m {reverse.grading:.3g}, "
             f"within {part_pct:.2f}% of the diode's reverse current; n-well Is {well.saturation_a:.4g} A, "
             f"Eg {well.gap_ev:.3g} eV, G {well.conductance_s:.3g} S, within {well_pct:.2f}%")
    return reverse, well


def fit_coupling(folder, common):
    """How far W1 and W2 follow the pad at the swing frequency."""
    (folder / "leak_coupling.sp").write_text(fill(TEMPLATES / "leak_coupling.sp.in", {
        **common, "SWING_HZ": f"{SWING_HZ:.10g}"}))
    run_deck(folder, "leak_coupling.sp", ["leak_coupling.txt"])
    w1, _, w2, _ = read_numbers(folder / "leak_coupling.txt", 4)
    if not 0 < w2 < w1 < 1:
        raise BenchError(f"the wells follow the pad by {w1:.3g} and {w2:.3g}, not 1 > W1 > W2 > 0")
    progress(f"swing: W1 follows the pad by {w1:.4f} and W2 by {w2:.4f}")
    return w1, w2


def fit_turn_on(folder, common, core, devices, vdd, wrapper_path):
    """Detector time constant, first inverter threshold and the clamp's law."""
    detector = devices["detector"]
    rail_to, rail_step = RAIL_SWEEP_V
    (folder / "turnon_blocks.sp").write_text(fill(TEMPLATES / "turnon_blocks.sp.in", {
        **common,
        "RESISTOR": rename(devices["resistor"], {"VDD": "rtop", detector: "rbottom", "VSS": "0"}),
        "CAPACITOR": rename(devices["capacitor"], {detector: "ctop", "VSS": "0"}),
        "INVERTER": inverter_lines(devices), "LOW_HZ": f"{DETECTOR_HZ:.10g}", "RAIL_TO": f"{rail_to:g}",
        "RAIL_STEP": f"{rail_step:g}"}))
    run_deck(folder, "turnon_blocks.sp", ["turnon_blocks.txt", "turnon_clamp.txt"])
    resistance, capacitance_f, threshold = read_numbers(folder / "turnon_blocks.txt", 3)
    sweep = read_table(folder / "turnon_clamp.txt", 2, int(round(rail_to / rail_step)) + 1)
    clamp, residual = fit_clamp(sweep[:, 0], sweep[:, 1])

    # the detector also carries its wiring
    wiring = sum(value for a, b, value in core.capacitors if detector in (a, b))
    tau = detector_tau(resistance, capacitance_f + wiring)
    progress(f"turn-on: rhigh {resistance / 1e3:.4g} kOhm, MIM {capacitance_f * 1e12:.4g} pF, "
             f"wiring {wiring * 1e15:.3g} fF, inverter threshold {threshold:.4g} V, clamp K {clamp.gain:.4g}, "
             f"Vt {clamp.threshold:.3g} V, a {clamp.power:.3g}, within {residual:.1f}% of the block run")
    for rail in (vdd, RAIL_1V8):
        v_rail, current = sweep[int(np.argmin(np.abs(sweep[:, 0] - rail)))]
        progress(f"turn-on: clamp at {v_rail:.3g} V, model {float(clamp.on_resistance(v_rail)):.4g} Ohm, "
                 f"block run {v_rail / current:.4g} Ohm")

    return tau, threshold, clamp


def release_source(path=RELEASE_DECK):
    """The source resistance (Ohm) that feeds the rail in clamp_release."""
    source = re.findall(r"(?im)^rsrc\s+\S+\s+\S+\s+(\S+)\s*$", Path(path).read_text())
    if len(source) != 1:
        raise BenchError(f"{path}: holds {len(source)} source resistors rsrc, one is expected")
    try:
        return number(source[0])
    except ValueError:
        raise BenchError(f"{path}: rsrc is '{source[0]}', not a number") from None


def simulate_release(folder, header, netlist, wrapper_path):
    """The clamp's release time (s) in clamp_release's own deck at this corner."""
    (folder / "leak_release.sp").write_text(bench_deck(RELEASE_DECK, header, netlist, wrapper_path))
    run_deck(folder, "leak_release.sp", [])
    return read_figure(folder / "leak_release.log", "release_us") * 1e-6


# gate lag from a cold start

LAG_RAMP_DECK = Path("benches/dr4_trigger_cold.sp")

# both the model and the block run stop here, long after GATE has caught up
LAG_STOP_S = 3e-9
LAG_STEP_S = 2e-12

# device sweeps run from 0 V to the ramp's top, and each fit weighs its
# errors relative to the current plus this share of the sweep's peak
DEVICE_STEP_V = 0.05
DEVICE_FLOOR_SHARE = 0.1

MATRIX_HZ = 1e6


def read_lag_ramp(path=LAG_RAMP_DECK):
    """The cold-start design review's ramp: its pwl source, source resistor
    and rail capacitor."""
    text = Path(path).read_text()
    ramp = re.findall(r"(?im)^vramp\s+\S+\s+\S+\s+pwl\(\s*0\s+0\s+(\S+)\s+(\S+)\s*\)\s*$", text)
    source = re.findall(r"(?im)^rsrc\s+\S+\s+\S+\s+(\S+)\s*$", text)
    rail = re.findall(r"(?im)^crail\s+\S+\s+\S+\s+(\S+)\s*$", text)
    for name, found in (("a two-point pwl source vramp", ramp), ("a source resistor rsrc", source),
                        ("a rail capacitor crail", rail)):
        if len(found) != 1:
            raise BenchError(f"{path}: holds {len(found)} of {name}, one is expected")
    try:
        rise_s, top = (number(value) for value in ramp[0])
        return RailRamp(slope=top / rise_s, top=top, resistance=number(source[0]), capacitance=number(rail[0]))
    except (ValueError, ZeroDivisionError):
        raise BenchError(f"{path}: the ramp, rsrc or crail is not a number") from None


def trigger_chain(devices):
    """Input, output, PMOS and NMOS of each inverter from the detector to
    GATE, followed through the netlist."""
    chain, node = [], devices["detector"]
    for _ in range(3):
        driven = [device for device in devices["trigger"] if device.nodes[1] == node]
        pmos = only([device for device in driven if device.model == "sg13_lv_pmos"], f"a PMOS driven by {node}")
        nmos = only([device for device in driven if device.model == "sg13_lv_nmos"], f"an NMOS driven by {node}")
        output = ({pmos.nodes[0], pmos.nodes[2]} - {"VDD"}) & ({nmos.nodes[0], nmos.nodes[2]} - {"VSS"})
        if len(output) != 1 or "VDD" not in (pmos.nodes[0], pmos.nodes[2]) or \
                "VSS" not in (nmos.nodes[0], nmos.nodes[2]):
            raise BenchError(f"{pmos.name} and {nmos.name} are not an inverter between VDD and VSS")
        output = output.pop()
        chain.append((node, output, pmos, nmos))
        node = output
    if node != "GATE":
        raise BenchError(f"the third inverter from {devices['detector']} drives {node}, not GATE")
    return chain


def fit_transistor(v_gs, v_ds, current_a, thermal_v):
    """The trigger device's law over a sweep of Vgs and Vds, fitted relative
    to the current plus a floor, so that the off corner of the sweep does
    not weigh in. Returns the law and its largest error above a tenth of the
    peak, in percent."""
    v_gs, v_ds, current_a = (np.asarray(value, dtype=float) for value in (v_gs, v_ds, current_a))
    rows = v_ds > 0
    peak = float(np.max(current_a, initial=0.0))
    if rows.sum() < 20 or not peak > 0 or not np.all(np.isfinite(current_a)):
        raise BenchError("a trigger device sweep holds too few currents to fit")
    weight = current_a[rows] + DEVICE_FLOOR_SHARE * peak

    def law(parameters):
        log_gain, *shape = (float(value) for value in parameters)
        return Transistor(float(np.exp(log_gain)), *shape, thermal_v=thermal_v)

    def misfit(parameters):
        return (law(parameters).current(v_gs[rows], v_ds[rows]) - current_a[rows]) / weight

    fit = least_squares(misfit, [np.log(peak), 0.4, 1.3, 0.5, 0.5, 0.05, 1.3],
                        bounds=([np.log(peak) - 20, 0.0, 0.5, 0.01, 0.0, 0.0, 1.0],
                                [np.log(peak) + 20, 1.0, 3.0, 5.0, 2.0, 2.0, 3.0]))
    if not fit.success:
        raise BenchError(f"a trigger device fit failed ({fit.message})")
    transistor = law(fit.x)
    strong = current_a > DEVICE_FLOOR_SHARE * peak
    residual = float(np.max(np.abs(transistor.current(v_gs[strong], v_ds[strong]) / current_a[strong] - 1)) * 100)
    return transistor, residual


def read_device_sweep(path, devices, points):
    """Vgs, Vds and each device's drain current of a two-level sweep."""
    table = read_table(path, 2 * (devices + 1), points ** 2)
    v_ds, v_gs = np.abs(table[:, 0]), np.abs(table[:, 1])
    steps = np.linspace(0, v_ds.max(), points)
    if not (np.allclose(v_ds, np.tile(steps, points), atol=1e-9)
            and np.allclose(v_gs, np.repeat(steps, points), atol=1e-9)):
        raise BenchError(f"{path}: the sweep is not Vds within Vgs over {points} steps each")
    return v_gs, v_ds, [np.abs(table[:, 3 + 2 * index]) for index in range(devices)]


def read_trigger_matrix(path, gate_biases):
    """The capacitance matrix at each GATE bias, averaged. Each row of the
    run holds the charge on every node per volt on the driven one."""
    table = read_table(path, 1 + len(TRIGGER_NODES), len(gate_biases) * len(TRIGGER_NODES))
    if not np.allclose(table[:, 0], np.repeat(gate_biases, len(TRIGGER_NODES)), atol=1e-9):
        raise BenchError(f"{path}: the GATE biases are not {', '.join(f'{v:g}' for v in gate_biases)} V")
    matrices = [table[index:index + len(TRIGGER_NODES), 1:].T
                for index in range(0, len(table), len(TRIGGER_NODES))]
    matrix = np.mean(matrices, axis=0)
    if np.any(np.diag(matrix) <= 0):
        raise BenchError(f"{path}: a trigger node shows no capacitance")
    return matrix


def read_lag_run(path):
    """The block run's lag in s, from its crossing times and the gap from
    GATE to the rail."""
    t_from, gap_max, gap_end, t_near = read_numbers(path, 4)
    if t_from <= 0:
        raise BenchError(f"{path}: the rail never reaches {LAG_FROM_V:g} V")
    if gap_end > LAG_GAP_V:
        raise BenchError(f"{path}: GATE is {gap_end:.3g} V below the rail at {LAG_STOP_S * 1e9:g} ns")
    if gap_max <= LAG_GAP_V:
        return 0.0
    if t_near <= t_from:
        raise BenchError(f"{path}: GATE's gap to the rail never falls through {LAG_GAP_V:g} V")
    return t_near - t_from


def fit_trigger(folder, common, devices, ramp, temp_c):
    """The trigger's inverters from sweeps of its own devices, and the
    capacitance among its nodes in the core."""
    chain = trigger_chain(devices)
    points = int(round(ramp.top / DEVICE_STEP_V)) + 1

    # copy each device out of the core, drain through a sense source
    nmos, pmos = [], []
    for stage, (node_in, node_out, pull_up, pull_down) in enumerate(chain, start=1):
        nmos.append(f"vnmos{stage} nmos_drain nmos_drain{stage} dc 0\n"
                    + rename(pull_down, {node_in: "nmos_gate", node_out: f"nmos_drain{stage}", "VSS": "0"}))
        pmos.append(f"vpmos{stage} pmos_drain{stage} pmos_drain dc 0\n"
                    + rename(pull_up, {node_in: "pmos_gate", node_out: f"pmos_drain{stage}", "VDD": "0"}))
    (folder / "turnon_lag_devices.sp").write_text(fill(TEMPLATES / "turnon_lag_devices.sp.in", {
        **common, "NMOS": "\n".join(nmos), "PMOS": "\n".join(pmos),
        "NMOS_SENSE": " ".join(f"i(vnmos{stage})" for stage in range(1, 4)),
        "PMOS_SENSE": " ".join(f"i(vpmos{stage})" for stage in range(1, 4)),
        "SWEEP_TO": f"{(points - 1) * DEVICE_STEP_V:.10g}", "SWEEP_STEP": f"{DEVICE_STEP_V:g}"}))
    run_deck(folder, "turnon_lag_devices.sp", ["turnon_lag_nmos.txt", "turnon_lag_pmos.txt"])

    # fit each device's law at this temperature
    thermal_v = float(thermal_voltage(temp_c))
    laws = {}
    for kind in ("nmos", "pmos"):
        v_gs, v_ds, currents = read_device_sweep(folder / f"turnon_lag_{kind}.txt", 3, points)
        for stage, current in enumerate(currents, start=1):
            laws[kind, stage], residual = fit_transistor(v_gs, v_ds, current, thermal_v)
            law = laws[kind, stage]
            progress(f"gate lag: inverter {stage} {kind.upper()} {chain[stage - 1][2 if kind == 'pmos' else 3].name}: "
                     f"K {law.gain * 1e3:.4g} mA/V^a, Vth {law.threshold:.3g} V, a {law.power:.3g}, "
                     f"Vs {law.saturation_v:.3g} V, b {law.saturation_power:.3g}, lambda {law.modulation:.3g} /V, "
                     f"n {law.slope_factor:.3g}, within {residual:.1f}% of the block run")

    # capacitance with the presets in place as the rail passes the lag's
    # start, GATE at either end of the swing that the lag covers
    gate_biases = (0.0, LAG_FROM_V - LAG_GAP_V)
    (folder / "turnon_lag_matrix.sp").write_text(fill(TEMPLATES / "turnon_lag_matrix.sp.in", {
        **common, "DETECTOR": devices["detector"].lower(), "X1": chain[0][1].lower(), "X2": chain[1][1].lower(),
        "RAIL_V": f"{LAG_FROM_V:g}", "GATE_BIASES": " ".join(f"{v:g}" for v in gate_biases),
        "MATRIX_HZ": f"{MATRIX_HZ:.10g}"}))
    run_deck(folder, "turnon_lag_matrix.sp", ["turnon_lag_matrix.txt"])
    matrix = read_trigger_matrix(folder / "turnon_lag_matrix.txt", gate_biases)
    progress("gate lag: " + ", ".join(f"{node} {farad * 1e15:.4g} fF" for node, farad in
                                      zip(TRIGGER_NODES, np.diag(matrix)))
             + f" in all, GATE to the rail {-matrix[2, 3] * 1e15:.4g} fF, X2 to GATE {-matrix[1, 2] * 1e15:.4g} fF")

    inverters = [Inverter(pull_up=laws["pmos", stage], pull_down=laws["nmos", stage]) for stage in range(1, 4)]
    return Trigger(*inverters, capacitance=matrix)


def gate_lag_figures(folder, common, devices, clamp, temp_c):
    """Prints the gate lag of the cold-start ramp from the model and from a
    block run of the core, and returns the trigger and the ramp."""
    ramp = read_lag_ramp()
    trigger = fit_trigger(folder, common, devices, ramp, temp_c)
    time_s, (_, x2, gate, rail) = cold_start(trigger, clamp, ramp, LAG_STOP_S)
    model_lag = gate_lag(time_s, rail, gate)

    (folder / "turnon_lag.sp").write_text(fill(TEMPLATES / "turnon_lag.sp.in", {
        **common, "RAMP_S": f"{ramp.top / ramp.slope:.10g}", "RAMP_TOP": f"{ramp.top:.10g}",
        "SOURCE_OHM": f"{ramp.resistance:.10g}", "RAIL_F": f"{ramp.capacitance:.10g}",
        "STEP_S": f"{LAG_STEP_S:.10g}", "STOP_S": f"{LAG_STOP_S:.10g}", "FROM_V": f"{LAG_FROM_V:g}",
        "GAP_V": f"{LAG_GAP_V:g}"}))
    run_deck(folder, "turnon_lag.sp", ["turnon_lag.txt"])
    sim_lag = read_lag_run(folder / "turnon_lag.txt")
    progress(f"gate lag: the model's rail peaks at {rail.max():.4g} V and X2 at {x2.max():.3g} V, "
             f"lag {model_lag * 1e9:.4g} ns against {sim_lag * 1e9:.4g} ns in the block run")

    print(f"gate_lag_model_ns = {model_lag * 1e9:.5g}")
    print(f"gate_lag_sim_ns = {sim_lag * 1e9:.5g}")
    return trigger, ramp


def simulate_swing(folder, header, netlist, wrapper_path):
    """Mean pad current of the swing bench's own deck at this corner."""
    (folder / "leak_swing.sp").write_text(bench_deck(SWING_DECK, header, netlist, wrapper_path))
    run_deck(folder, "leak_swing.sp", [])
    return read_figure(folder / "leak_swing.log", "pad_mean_ua") * 1e-6


def leakage_and_turn_on(folder, header, netlist, corner, vdd, wrapper_path):
    """Fits the leakage and turn-on parts at this corner, prints their figures
    and writes model_leakage.csv and the parameter file's part."""
    temp_c = corner_temperature()
    core = read_core(netlist)
    devices = find_devices(core)
    wells = read_well_diodes(wrapper_path)
    wrapper = read_wrapper(wrapper_path)
    common = {"HEADER": header, "NETLIST": netlist, "WRAPPER": wrapper_path}

    # block runs and fits
    terms, temps_c, standby_sim = fit_standby(folder, common, devices, wells, vdd)
    diode = fit_string(folder, common, devices, vdd)
    reverse, well = fit_reverse(folder, common, devices, diode, wrapper, vdd)
    w1_coupling, w2_coupling = fit_coupling(folder, common)
    tau, threshold, clamp = fit_turn_on(folder, common, core, devices, vdd, wrapper_path)

    # The swing bench takes about 15 s a run, so it runs at this corner's
    # temperature alone and the table leaves the others empty.
    swing_sim = simulate_swing(folder, header, netlist, wrapper_path)
    branch = StringBranch(diode, reverse)

    def standby_model(celsius):
        return standby_current(terms, celsius)

    def swing_model(celsius):
        return swing_current(branch, celsius, vdd, w1_coupling, w2_coupling,
                             well_leakage=lambda well_v: well.current(well_v, celsius),
                             pad_leakage=block_current(terms, "dn", celsius)).pad_mean

    # write the table for the datasheet
    rows = []
    for celsius in TABLE_TEMPS_C:
        simulated = standby_sim[int(np.argmin(np.abs(temps_c - celsius)))]
        rows.append([corner, f"{celsius:g}", "standby", f"{simulated * 1e6:.6g}",
                     f"{standby_model(celsius) * 1e6:.6g}"])
    for celsius in TABLE_TEMPS_C:
        simulated = f"{swing_sim * 1e6:.6g}" if celsius == temp_c else ""
        rows.append([corner, f"{celsius:g}", "swing", simulated, f"{swing_model(celsius) * 1e6:.6g}"])
    write_csv(folder / "model_leakage.csv", ["corner", "temp_c", "quantity", "simulated_ua", "model_ua"], rows)

    print(f"standby_model_ua = {standby_model(temp_c) * 1e6:.6g}")
    print(f"standby_sim_ua = {standby_sim[int(np.argmin(np.abs(temps_c - temp_c)))] * 1e6:.6g}")
    print(f"swing_model_ua = {swing_model(temp_c) * 1e6:.6g}")
    print(f"swing_sim_ua = {swing_sim * 1e6:.6g}")
    print(f"tau_model_ns = {tau * 1e9:.5g}")
    print(f"gate_hold_model_ns = {gate_hold(tau, vdd, threshold) * 1e9:.5g}")
    print(f"clamp_ron_model_ohm = {float(clamp.on_resistance(vdd)):.5g}")
    print(f"clamp_ron_1v8_model_ohm = {float(clamp.on_resistance(RAIL_1V8)):.5g}")
    trigger, ramp = gate_lag_figures(folder, common, devices, clamp, temp_c)

    # the release behind clamp_release's source and the wrapper's rail, and
    # the same deck at this corner
    source_ohm = release_source()
    rail_on = clamp.rail(vdd, source_ohm + wrapper["r_vdd"])
    release_model = gate_release(tau, vdd, threshold, rail_on)
    release_sim = simulate_release(folder, header, netlist, wrapper_path)
    progress(f"turn-on: fed through {source_ohm + wrapper['r_vdd']:g} Ohm, the fired clamp holds the rail at "
             f"{rail_on:.4g} V and GATE lets go after {release_model * 1e9:.4g} ns, against "
             f"{release_sim * 1e9:.4g} ns in clamp_release")
    print(f"release_model_ns = {release_model * 1e9:.5g}")
    print(f"release_sim_ns = {release_sim * 1e9:.5g}")

    # say which figures a run that no fit uses checks
    progress("turn-on: the gate lag is compared with the turnon_lag block run and the release with the "
             "clamp_release deck, and no fit uses either")
    progress("turn-on: the clamp's on-resistance is compared only with the turnon_clamp sweep it is fitted to, "
             "and the detector time constant and the gate hold with no run")

    # keep the fitted parts for the model's loader
    leakage = LeakagePart(terms=terms, string_diode=diode, string_reverse=reverse, well=well,
                          coupling_w1=w1_coupling, coupling_w2=w2_coupling,
                          temp_range_c=tuple(float(value) for value in TEMP_RANGE_C))
    turn_on = TurnOnPart(detector_tau_s=tau, threshold_v=threshold, clamp=clamp,
                         clamp_range_v=(CLAMP_FIT_FROM_V, RAIL_SWEEP_V[0]), trigger=trigger, ramp=ramp,
                         device_top_v=ramp.top, release_source_ohm=source_ohm, rail_ohm=wrapper["r_vdd"])
    path = write_part(folder, corner, vdd, temp_c, {"leakage": leakage, "turnon": turn_on})
    progress(f"wrote {path.name}")


def run():
    folder, header, netlist, corner, vdd = environment()
    write_spiceinit(folder)
    leakage_and_turn_on(folder, header, netlist, corner, vdd, WRAPPER.resolve())


if __name__ == "__main__":
    sys.exit(bench_main(run))

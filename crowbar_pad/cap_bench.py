# crowbar-pad pad capacitance model bench

import dataclasses
import sys

import numpy as np
from scipy.optimize import curve_fit, least_squares

from crowbar_pad.channel_fit import fit_string_run, write_string_deck
from crowbar_pad.model import Bias, Forward, Junction, Macro, pad_admittance, pad_capacitance, write_capacitance
from crowbar_pad.model.capacitance import depletion_law
from crowbar_pad.rf import BAND_HZ, EDGE_TOLERANCE, MeasurementError, admittance, capacitance, read_one_port
from crowbar_pad.spice_bench import (TEMPLATES, WRAPPER, BenchError, bench_deck, bench_main, corner_temperature,
                                     environment, fill, find_devices, finish_ngspice, only, progress, read_core,
                                     read_table, read_wrapper, start_ngspice, write_csv, write_spiceinit)

RF_DECK = "benches/rf.sp"

# block runs and their outputs
BRANCHES = "branches.txt"
BRANCH_CAPS = "branches_junctions.txt"
FORWARD_RUN = "cap_forward.txt"
FORWARD_CAPS = "cap_forward_junctions.txt"
MACRO_BIAS = "macro_bias.txt"
PAD_PORT = "pad.s1p"

# Each junction is read at a low frequency, where the whole of it shows, and
# at the band's geometric centre, where its loss shows, and the device's
# operating point gives its own junction capacitance. The corner's VDD is
# added to the biases, because Dn sits there with the pad at VDD. A
# forward-biased string diode adds the charge of its gate-off channel, which
# is fitted apart, from forward biases of the string diodes.
LOW_HZ = 1e8
SPLIT_HZ = float(np.sqrt(BAND_HZ[0] * BAND_HZ[1]))
JUNCTION_BIASES_V = (0.0, 0.15, 0.3, 0.6, 0.9, 1.2, 1.8, 2.4, 3.0)
JUNCTIONS = ("dn", "dp1", "dp2", "dp3", "well")
MOS_JUNCTIONS = ("dn", "dp1", "dp2", "dp3")

# each device's core in the junction and the forward decks
BRANCH_CORES = {"dn": "xn", "dp1": "x1", "dp2": "x2", "dp3": "x3"}
FORWARD_CORES = {"dp1": "x1", "dp2": "x2", "dp3": "x3"}

# forward biases of the string diodes, past the pad sweep's VDD/3 a diode
FORWARD_BIASES_V = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
STRING_DIODES = ("dp1", "dp2", "dp3")

# The channel's conductance is compared where it stands above this share of
# the junction's susceptance at LOW_HZ, and its charge is fitted where it
# exceeds this share of the junction's capacitance, with the loss at the
# band centre weighed at LOSS_WEIGHT beside the susceptance.
FORWARD_FLOOR_SHARE = 0.01
CHARGE_FIT_SHARE = 0.5
LOSS_WEIGHT = 0.3

# A series resistance that moves by more than this share over the junction
# sweep fails, and so does a forward part that misses its block runs by
# more than FORWARD_FIT_SHARE.
SERIES_MOVE_SHARE = 0.05
FORWARD_FIT_SHARE = 0.1

# wiring read in the same runs, named by the model's nodes (None is VSS)
WIRING = (("PADC", "W2"), ("PADC", "VDDC"), ("W1", "VDDC"), ("W1", None), ("W2", None))

# pad sweep from 0 to twice VDD
BIAS_HZ = 6e9
PAD_STEPS = 32

# fit bounds of phi (V) and m
PHI_BOUNDS = (0.1, 5.0)
GRADING_BOUNDS = (0.05, 2.0)


def junction_biases(vdd):
    return tuple(sorted(set(JUNCTION_BIASES_V) | {round(float(vdd), 6)}))


def pad_sweep(vdd):
    return np.linspace(0, 2 * vdd, PAD_STEPS + 1)


# simulation outputs

def read_split_pairs(path, names, biases, what):
    """Admittance of each named branch at LOW_HZ and SPLIT_HZ, two rows per
    bias."""
    table = read_table(path, 3 + 2 * len(names), 2 * len(biases))
    freq = table[:, 0].reshape(len(biases), 2)
    if not np.allclose(freq, [LOW_HZ, SPLIT_HZ], rtol=EDGE_TOLERANCE):
        raise BenchError(f"{path}: the frequencies are not {LOW_HZ:g} and {SPLIT_HZ:g} Hz")
    if not np.allclose(table[::2, 1], biases, atol=1e-9):
        raise BenchError(f"{path}: the {what} are not {', '.join(f'{v:g}' for v in biases)} V")
    currents = table[:, 3::2] + 1j * table[:, 4::2]
    return {name: (currents[::2, index], currents[1::2, index]) for index, name in enumerate(names)}


def read_branches(path, biases):
    """Admittance of each junction and each wiring pair, a pair of rows per
    bias."""
    return read_split_pairs(path, JUNCTIONS + WIRING, biases, "biases")


def read_macro_bias(path, pad_biases):
    """Pad bias, W1, W2 and the pad admittance at BIAS_HZ, a row per bias."""
    table = read_table(path, 5, len(pad_biases))
    if not np.allclose(table[:, 0], pad_biases, atol=1e-9):
        raise BenchError(f"{path}: the pad biases are not the ones the deck was given")
    return table[:, 1], table[:, 2], table[:, 3] + 1j * table[:, 4]


def read_forward(path, biases):
    """Admittance of each string diode, a pair of rows per forward bias."""
    return read_split_pairs(path, STRING_DIODES, biases, "forward biases")


def read_own(path, biases, names):
    """The tested and the other terminal's junction capacitance of each
    named device, a row per bias."""
    table = read_table(path, 1 + 2 * len(names), len(biases))
    if not np.allclose(table[:, 0], biases, atol=1e-9):
        raise BenchError(f"{path}: the biases are not {', '.join(f'{v:g}' for v in biases)} V")
    if np.any(table[:, 1:] <= 0):
        raise BenchError(f"{path}: a junction capacitance is not positive")
    return {name: (table[:, 1 + 2 * index], table[:, 2 + 2 * index]) for index, name in enumerate(names)}


def read_port(path):
    try:
        return read_one_port(path)
    except MeasurementError as error:
        raise BenchError(str(error)) from None


# junction fits

def fit_depletion(biases, c_depletion, name):
    """C0, phi and m of the depletion law, fitted in fF to the relative
    error, so that the reverse biases weigh as much as the forward ones."""
    c_ff = np.asarray(c_depletion, dtype=float) * 1e15
    start = (float(np.interp(0.0, np.sort(biases), c_ff[np.argsort(biases)])), 0.7, 0.4)
    bounds = ((0.0, PHI_BOUNDS[0], GRADING_BOUNDS[0]), (np.inf, PHI_BOUNDS[1], GRADING_BOUNDS[1]))
    try:
        (c0_ff, phi, m), _ = curve_fit(depletion_law, biases, c_ff, p0=start, sigma=c_ff, bounds=bounds)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"{name}: the C(V) fit failed ({error})") from None
    return c0_ff * 1e-15, float(phi), float(m)


def series_resistance(loss, c_junction, omega=2 * np.pi * SPLIT_HZ):
    """R at each bias from the loss Re(Y)/w^2 = R C^2 / (1 + (w R C)^2) of a
    capacitance C behind R. This is the smaller root, which holds while
    w R C stays below 1 (about 0.07 for the junctions here)."""
    loss, c_junction = np.asarray(loss, dtype=float), np.asarray(c_junction, dtype=float)
    if np.any(loss <= 0) or np.any(c_junction <= 0):
        raise BenchError("a junction shows no loss or no capacitance of its own")
    square = c_junction ** 4 - 4 * (loss * omega * c_junction) ** 2
    if np.any(square < 0):
        raise BenchError("a junction loses more than its own capacitance can behind any resistance")
    return (c_junction ** 2 - np.sqrt(square)) / (2 * loss * (omega * c_junction) ** 2)


def fit_junction(biases, y_low, y_split, c_own, name, forward_biases=(), forward_own=()):
    """A MOS diode from its block runs and its own junction capacitance at
    each bias, which the device's operating point gives. Its series
    resistance comes from the loss at each bias, and must hold over the
    sweep. The depletion law is fitted to its own capacitance, and for a
    string diode to that at the forward biases too. The fixed part is what
    the block run shows beyond the depletion law. Returns the junction, how
    far the resistance moves over the biases and the largest error of the
    model's loss, in percent."""
    biases = np.asarray(biases, dtype=float)
    omega = 2 * np.pi * SPLIT_HZ
    c_total = np.imag(y_low) / (2 * np.pi * LOW_HZ)
    try:
        resistance = series_resistance(np.real(y_split) / omega ** 2, c_own)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    r_series = float(np.mean(resistance))
    moves_pct = float(np.max(np.abs(resistance / r_series - 1)) * 100)
    if moves_pct > SERIES_MOVE_SHARE * 100:
        raise BenchError(f"{name}: the series resistance moves by {moves_pct:.1f}% with bias "
                         f"({np.min(resistance):.4g} to {np.max(resistance):.4g} Ohm)")

    # depletion law, then the fixed part beside it
    reverse = np.concatenate([biases, -np.asarray(forward_biases, dtype=float)])
    c0, phi, m = fit_depletion(reverse, np.concatenate([c_own, np.asarray(forward_own, dtype=float)]), name)
    fixed_slope, c_fixed = np.polyfit(biases, c_total - depletion_law(biases, c0, phi, m), 1)
    junction = Junction(c_fixed=float(c_fixed), c0=c0, phi=phi, m=m, r_series=r_series,
                        fixed_slope=float(fixed_slope))
    loss_pct = float(np.max(np.abs(np.real(junction.admittance(SPLIT_HZ, biases)) / np.real(y_split) - 1)) * 100)
    return junction, moves_pct, loss_pct


def fit_well(biases, y_low, y_split):
    """The kit's diode card has no fixed part, and its series resistance is
    Re(1/Y)."""
    biases = np.asarray(biases, dtype=float)
    c_total = np.imag(y_low) / (2 * np.pi * LOW_HZ)
    c0, phi, m = fit_depletion(biases, c_total, "well")
    resistance = np.real(1 / y_split)
    junction = Junction(c_fixed=0.0, c0=c0, phi=phi, m=m, r_series=float(np.median(resistance)))
    moves_pct = float(np.max(np.abs(resistance / junction.r_series - 1)) * 100)
    loss_pct = float(np.max(np.abs(np.real(junction.admittance(SPLIT_HZ, biases)) / np.real(y_split) - 1)) * 100)
    return junction, moves_pct, loss_pct


def own_capacitance(tested, other, other_at_zero):
    """The tested junction's own capacitance. PSP reports a junction under
    the name of the terminal that acts as drain or source, which swaps with
    the sign of the bias, so the sum of both is taken less the other
    junction, which stays at zero bias."""
    return np.asarray(tested) + np.asarray(other) - other_at_zero


def fit_macro(branches, biases, own, forward_own, wrapper):
    """The junctions and the wiring. own holds each MOS junction's tested
    and other capacitance at biases, forward_own the string diodes' at
    FORWARD_BIASES_V."""
    zero = int(np.argmin(np.abs(np.asarray(biases))))
    if biases[zero] != 0:
        raise BenchError("the junction sweep holds no zero bias, where each junction is named by its own terminal")
    junctions = {}
    for name in MOS_JUNCTIONS:
        tested, other = own[name]
        c_own = own_capacitance(tested, other, other[zero])
        if name in forward_own:
            junctions[name] = fit_junction(biases, *branches[name], c_own, name, FORWARD_BIASES_V,
                                           own_capacitance(*forward_own[name], other[zero]))
        else:
            junctions[name] = fit_junction(biases, *branches[name], c_own, name)
    junctions["well"] = fit_well(biases, *branches["well"])

    # the wiring holds no junction, so take its mean over the biases
    wiring = tuple((a, b, float(np.mean(np.imag(branches[a, b][0]))) / (2 * np.pi * LOW_HZ))
                   for a, b in WIRING)

    # log each fit and how closely it holds the block run
    for name, (junction, moves_pct, loss_pct) in junctions.items():
        c_total = np.imag(branches[name][0]) / (2 * np.pi * LOW_HZ)
        residual = np.max(np.abs(junction.capacitance(biases) / c_total - 1)) * 100
        progress(f"{name}: fixed {junction.c_fixed * 1e15:.3f} fF {junction.fixed_slope * 1e15:+.3f} fF/V, "
                 f"C0 {junction.c0 * 1e15:.3f} fF, phi {junction.phi:.4g} V, m {junction.m:.4g}, "
                 f"series {junction.r_series:.4g} Ohm, which moves by {moves_pct:.2f}% from {min(biases):g} to "
                 f"{max(biases):g} V, C within {residual:.2f}% and loss within {loss_pct:.2f}% of the block run")
    progress("wiring: " + ", ".join(f"{a} to {b or 'VSS'} {farad * 1e15:.3f} fF" for a, b, farad in wiring))
    return Macro(**{name: junction for name, (junction, _, _) in junctions.items()},
                 r_bus=wrapper["r_bus"], r_vdd=wrapper["r_vdd"], wiring=wiring)


# forward part

def forward_rest(biases, y_low, y_split, junction):
    """What a string diode shows beyond its junction at LOW_HZ and at
    SPLIT_HZ."""
    biases = np.asarray(biases, dtype=float)
    return y_low - junction.admittance(LOW_HZ, -biases), y_split - junction.admittance(SPLIT_HZ, -biases)


def fit_forward(biases, y_low, y_split, junction, diode, temp_c, name):
    """The forward part of a string diode on the shared channel law. Its
    conductance is the law's dI/dV, checked against the block run's loss at
    LOW_HZ. Ct, the slow share and its resistance are fitted together to
    the susceptance at both frequencies and, at a lower weight, to the loss
    at SPLIT_HZ, where the charge stands out of the junction. Returns the
    part and the largest errors of its conductance, its susceptance and
    its loss at the band centre, in percent."""
    biases = np.asarray(biases, dtype=float)
    rest_low, rest_split = forward_rest(biases, y_low, y_split, junction)
    c_junction = junction.capacitance(-biases)
    conducting = np.real(rest_low) > FORWARD_FLOOR_SHARE * 2 * np.pi * LOW_HZ * c_junction
    charged = np.imag(rest_low) / (2 * np.pi * LOW_HZ) > CHARGE_FIT_SHARE * c_junction
    if conducting.sum() < 3 or charged.sum() < 3:
        raise BenchError(f"{name}: too few forward biases show the channel to fit it")

    law = diode.conductance(biases[conducting], temp_c)
    conductance_pct = float(np.max(np.abs(law / np.real(rest_low[conducting]) - 1)) * 100)

    def trial(parameters):
        log_charge, share, resistance = parameters
        return Forward(channel=diode, temp_c=float(temp_c), charge_capacitance=float(np.exp(log_charge)),
                       slow_share=float(share), r_slow=float(resistance))

    def misfit(parameters):
        part = trial(parameters)
        low = part.admittance(LOW_HZ, biases[charged])
        split = part.admittance(SPLIT_HZ, biases[charged])
        return np.concatenate([np.imag(low) / np.imag(rest_low[charged]) - 1,
                               np.imag(split) / np.imag(rest_split[charged]) - 1,
                               LOSS_WEIGHT * (np.real(split) / np.real(rest_split[charged]) - 1)])

    shape = diode.charge_slope(biases[charged], temp_c)
    start = [float(np.mean(np.log(np.imag(rest_low[charged]) / (2 * np.pi * LOW_HZ) / shape))), 0.25, 50.0]
    fit = least_squares(misfit, start, bounds=([-40.0, 0.0, 0.0], [0.0, 1.0, 1e4]))
    if not fit.success:
        raise BenchError(f"{name}: the forward charge fit failed ({fit.message})")
    susceptance, loss = np.split(np.abs(fit.fun), [2 * charged.sum()])
    return (trial(fit.x), conductance_pct, float(np.max(susceptance)) * 100,
            float(np.max(loss)) / LOSS_WEIGHT * 100)


def add_forward(macro, forward_runs, biases, diode, temp_c):
    """The macro with each string diode's forward part fitted in."""
    parts = {}
    for name in STRING_DIODES:
        junction = getattr(macro, name)
        forward, conductance_pct, susceptance_pct, loss_pct = fit_forward(biases, *forward_runs[name], junction,
                                                                          diode, temp_c, name)
        progress(f"{name} forward: Ct {forward.charge_capacitance * 1e15:.4g} fF, slow share "
                 f"{forward.slow_share:.3g} behind {forward.r_slow:.3g} Ohm, the channel law's conductance within "
                 f"{conductance_pct:.1f}% and the susceptance within {susceptance_pct:.1f}% of the block run at "
                 f"{temp_c:g} C, its loss at the band centre within {loss_pct:.0f}%")
        if max(conductance_pct, susceptance_pct) > FORWARD_FIT_SHARE * 100:
            raise BenchError(f"{name}: the forward part misses the block run by more than "
                             f"{FORWARD_FIT_SHARE * 100:g}%")
        parts[name] = dataclasses.replace(junction, forward=forward)
    return dataclasses.replace(macro, **parts)


def fit_model(folder, vdd, temp_c, wrapper):
    """The macro fitted to the block runs in folder at one corner."""
    diode = fit_string_run(folder, vdd)
    biases = junction_biases(vdd)
    macro = fit_macro(read_branches(folder / BRANCHES, biases), biases,
                      read_own(folder / BRANCH_CAPS, biases, MOS_JUNCTIONS),
                      read_own(folder / FORWARD_CAPS, FORWARD_BIASES_V, STRING_DIODES), wrapper)
    forward_runs = read_forward(folder / FORWARD_RUN, FORWARD_BIASES_V)
    return add_forward(macro, forward_runs, FORWARD_BIASES_V, diode, temp_c)


# comparison

def worst_error_pct(model, reference, what):
    """Largest error of the model against a reference of positive values, in
    percent."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or reference.size == 0:
        raise BenchError(f"the model's and the macro's {what} are not given at the same points")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise BenchError(f"a {what} of the macro or the model is not a positive number")
    return float(np.max(np.abs(model - reference) / reference) * 100)


def cap_error_pct(model, reference):
    return worst_error_pct(model, reference, "capacitance")


def real_error_pct(model_y, reference_y):
    """Largest error of Re(Y11), the pad's loss."""
    return worst_error_pct(np.real(model_y), np.real(reference_y), "conductance")


def band_of(freq_hz):
    low, high = BAND_HZ
    inside = (freq_hz >= low * (1 - EDGE_TOLERANCE)) & (freq_hz <= high * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise BenchError("the rf run holds no point in the band")
    return inside


@dataclasses.dataclass
class Comparison:
    """The model against the extracted macro at one corner: over the band
    with the pad at VDD, and over the pad sweep at BIAS_HZ. Capacitances in
    F, conductances in S, errors in percent."""
    freq_hz: np.ndarray
    rf_cap: np.ndarray
    model_cap: np.ndarray
    rf_real: np.ndarray
    model_real: np.ndarray
    pad_biases: np.ndarray
    swept_cap: np.ndarray
    model_swept: np.ndarray
    cap_error_pct: float
    bias_error_pct: float
    real_error_pct: float


def compare(folder, macro, vdd):
    """The judged figures, with W1 and W2 from the macro's operating point.
    bias_error_pct is the worse of the band at VDD and the pad sweep."""
    pad_biases = pad_sweep(vdd)
    w1_v, w2_v, pad_y = read_macro_bias(folder / MACRO_BIAS, pad_biases)

    # over the band with the pad at VDD
    port = read_port(folder / PAD_PORT)
    band = band_of(port.freq_hz)
    freq = port.freq_hz[band]
    rf_y = admittance(port.s11[band], port.z0_ohm)
    at_vdd = PAD_STEPS // 2
    model_y = pad_admittance(macro, Bias(vdd, w1_v[at_vdd], w2_v[at_vdd], vdd), freq)
    rf_cap, model_cap = capacitance(freq, rf_y), capacitance(freq, model_y)
    band_error = cap_error_pct(model_cap, rf_cap)

    # over the pad sweep at BIAS_HZ
    swept_cap = capacitance(BIAS_HZ, pad_y)
    model_swept = np.array([pad_capacitance(macro, Bias(pad, w1, w2, vdd), BIAS_HZ)[0]
                            for pad, w1, w2 in zip(pad_biases, w1_v, w2_v)])
    return Comparison(freq_hz=freq, rf_cap=rf_cap, model_cap=model_cap, rf_real=np.real(rf_y),
                      model_real=np.real(model_y), pad_biases=pad_biases, swept_cap=swept_cap,
                      model_swept=model_swept, cap_error_pct=band_error,
                      bias_error_pct=max(cap_error_pct(model_swept, swept_cap), band_error),
                      real_error_pct=real_error_pct(model_y, rf_y))


# the bench

def junction_devices(devices):
    """Dn and each string diode, by the nodes of its channel."""
    def diode(ends, what):
        return only([device for device in devices["string"] if {device.nodes[0], device.nodes[2]} == set(ends)],
                    what)

    return {"dn": only(devices["dn"], "Dn"), "dp1": devices["dp1"],
            "dp2": diode(("W1", "W2"), "a string diode from W1 to W2"),
            "dp3": diode(("W2", "VDD"), "a string diode from W2 to VDD")}


def junction_caps(devices, cores):
    """The operating-point probes of each device's junction capacitance, the
    tested terminal's first. The tested terminal is the one of drain and
    source that is not tied to the device's bulk."""
    probes = []
    for name, core in cores.items():
        device = devices[name]
        tested = [variable for variable, node in (("cjd", device.nodes[0]), ("cjs", device.nodes[2]))
                  if node != device.nodes[3]]
        if len(tested) != 1:
            raise BenchError(f"{device.name}: {len(tested)} of its drain and source are off its bulk, one is expected")
        other = "cjs" if tested[0] == "cjd" else "cjd"
        probes += [f"$&{device.probe(core, tested[0])}", f"$&{device.probe(core, other)}"]
    return " ".join(probes)


def write_decks(folder, header, netlist, vdd, wrapper, wrapper_path, devices):
    """Every block run's deck, each with the outputs it writes."""
    common = {"HEADER": header, "NETLIST": netlist}
    diodes = junction_devices(devices)
    (folder / "branches.sp").write_text(fill(TEMPLATES / "branches.sp.in", {
        **common, "WELL_MODEL": wrapper["well_model"], "WELL_AREA": f"{wrapper['well_area']:.10g}",
        "WELL_PERIM": f"{wrapper['well_perimeter']:.10g}",
        "BIASES": " ".join(f"{v:g}" for v in junction_biases(vdd)), "LOW_HZ": f"{LOW_HZ:.10g}",
        "SPLIT_HZ": f"{SPLIT_HZ:.10g}", "JUNCTION_CAPS": junction_caps(diodes, BRANCH_CORES)}))
    (folder / "macro_bias.sp").write_text(fill(TEMPLATES / "macro_bias.sp.in", {
        **common, "WRAPPER": wrapper_path, "PAD_BIASES": " ".join(f"{v:.10g}" for v in pad_sweep(vdd)),
        "BIAS_HZ": f"{BIAS_HZ:.10g}"}))
    (folder / "rf.sp").write_text(bench_deck(RF_DECK, header, netlist, wrapper_path))
    (folder / "cap_forward.sp").write_text(fill(TEMPLATES / "cap_forward.sp.in", {
        **common, "BIASES": " ".join(f"{v:g}" for v in FORWARD_BIASES_V), "LOW_HZ": f"{LOW_HZ:.10g}",
        "SPLIT_HZ": f"{SPLIT_HZ:.10g}", "JUNCTION_CAPS": junction_caps(diodes, FORWARD_CORES)}))
    string_deck, string_output = write_string_deck(folder, common, devices)
    return [("branches.sp", [BRANCHES, BRANCH_CAPS]), ("macro_bias.sp", [MACRO_BIAS]), ("rf.sp", [PAD_PORT]),
            ("cap_forward.sp", [FORWARD_RUN, FORWARD_CAPS]), (string_deck, [string_output])]


def run_decks(folder, decks, at_once=2):
    for first in range(0, len(decks), at_once):
        started = {deck: start_ngspice(folder, deck, outputs) for deck, outputs in decks[first:first + at_once]}
        for process in started.values():
            process.wait()
        for deck, process in started.items():
            finish_ngspice(folder, deck, process)


def write_tables(folder, corner, result):
    """The tables of the datasheet's plots."""
    write_csv(folder / "model_cap.csv", ["corner", "freq_ghz", "extracted_ff", "model_ff"],
              [[corner, f"{f / 1e9:.6g}", f"{c * 1e15:.5f}", f"{m * 1e15:.5f}"]
               for f, c, m in zip(result.freq_hz, result.rf_cap, result.model_cap)])
    write_csv(folder / "model_bias.csv", ["corner", "pad_v", "extracted_ff", "model_ff"],
              [[corner, f"{v:.6g}", f"{c * 1e15:.5f}", f"{m * 1e15:.5f}"]
               for v, c, m in zip(result.pad_biases, result.swept_cap, result.model_swept)])


def run():
    folder, header, netlist, corner, vdd = environment()
    temp_c = corner_temperature()
    wrapper_path = WRAPPER.resolve()
    wrapper = read_wrapper(wrapper_path)
    devices = find_devices(read_core(netlist))

    # run the block runs two at a time
    write_spiceinit(folder)
    run_decks(folder, write_decks(folder, header, netlist, vdd, wrapper, wrapper_path, devices))

    # fit the model at this corner and compare it with the macro
    macro = fit_model(folder, vdd, temp_c, wrapper)
    result = compare(folder, macro, vdd)
    write_tables(folder, corner, result)

    print(f"cap_error_pct = {result.cap_error_pct:.4f}")
    print(f"model_pad_cap_ff = {np.max(result.model_cap) * 1e15:.4f}")
    print(f"rf_pad_cap_ff = {np.max(result.rf_cap) * 1e15:.4f}")
    print(f"bias_error_pct = {result.bias_error_pct:.4f}")
    print(f"real_error_pct = {result.real_error_pct:.4f}")

    # keep the fitted parameters for the model's loader
    write_capacitance(folder, corner, vdd, temp_c, macro, (result.pad_biases[0], result.pad_biases[-1]),
                      (LOW_HZ, BAND_HZ[1]))


if __name__ == "__main__":
    sys.exit(bench_main(run))

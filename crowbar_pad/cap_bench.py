# crowbar-pad pad capacitance model bench

import dataclasses
import sys

import numpy as np
from scipy.optimize import curve_fit, least_squares

from crowbar_pad.model import Bias, Forward, Junction, Macro, pad_admittance, pad_capacitance, thermal_voltage
from crowbar_pad.rf import BAND_HZ, EDGE_TOLERANCE, MeasurementError, admittance, capacitance, read_one_port
from crowbar_pad.spice_bench import (TEMPLATES, WRAPPER, BenchError, bench_deck, bench_main, corner_temperature,
                                     environment, fill, finish_ngspice, progress, read_table, read_wrapper,
                                     start_ngspice, write_csv, write_spiceinit)

RF_DECK = "benches/rf.sp"

# Each junction is read at a low frequency, where the whole of it shows, and
# at the band's geometric centre, where its series resistance shows. The
# depletion formula is fitted at reverse bias alone, because a forward-biased
# string diode adds the charge of its gate-off channel. That forward part is
# fitted apart, from forward biases of the string diodes.
LOW_HZ = 1e8
SPLIT_HZ = float(np.sqrt(BAND_HZ[0] * BAND_HZ[1]))
JUNCTION_BIASES_V = (0.0, 0.15, 0.3, 0.6, 0.9, 1.2, 1.8, 2.4, 3.0)
JUNCTIONS = ("dn", "dp1", "dp2", "dp3", "well")

# forward biases of the string diodes, past the pad sweep's VDD/3 a diode
FORWARD_BIASES_V = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
STRING_DIODES = ("dp1", "dp2", "dp3")

# The channel's conductance is fitted where it stands above this share of the
# junction's susceptance at LOW_HZ, its charge where it exceeds this share of
# the junction's capacitance, and its series resistance where the charge
# exceeds the junction's.
FORWARD_FLOOR_SHARE = 0.01
CHARGE_FIT_SHARE = 0.1

# wiring read in the same runs, named by the model's nodes (None is VSS)
WIRING = (("PADC", "W2"), ("PADC", "VDDC"), ("W1", "VDDC"), ("W1", None), ("W2", None))

# pad sweep from 0 to twice VDD
BIAS_HZ = 6e9
PAD_STEPS = 32

# fit bounds of phi (V) and m
PHI_BOUNDS = (0.1, 5.0)
GRADING_BOUNDS = (0.05, 2.0)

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


# fits

def split_junction(y_low, y_split, low_hz=LOW_HZ, split_hz=SPLIT_HZ):
    """Total capacitance, the part of it behind a series resistance, and that
    resistance, of Y = jw Cf + jw Cj / (1 + jw R Cj). With x = w R Cj, the RC
    part lowers Im(Y)/w by Cj x^2 / (1 + x^2) and shows as
    Re(Y)/w = Cj x / (1 + x^2)."""
    omega = 2 * np.pi * split_hz
    c_total = np.imag(y_low) / (2 * np.pi * low_hz)
    drop = c_total - np.imag(y_split) / omega
    loss = np.real(y_split) / omega
    if np.any(drop <= 0) or np.any(loss <= 0):
        raise BenchError("a junction shows no series resistance at the band centre")
    x = drop / loss
    c_series = loss * (1 + x ** 2) / x
    return c_total, c_series, x / (omega * c_series)


def fit_depletion(biases, c_depletion, c_fixed, r_series, name):
    """C0, phi and m of C(V) = C0 / (1 + V/phi)^m, fitted in fF."""
    def depletion_ff(v, c0_ff, phi, m):
        return c0_ff / (1 + v / phi) ** m

    start = (float(np.interp(0.0, biases, c_depletion)) * 1e15, 0.7, 0.4)
    bounds = ((0.0, PHI_BOUNDS[0], GRADING_BOUNDS[0]), (np.inf, PHI_BOUNDS[1], GRADING_BOUNDS[1]))
    try:
        (c0_ff, phi, m), _ = curve_fit(depletion_ff, biases, c_depletion * 1e15, p0=start, bounds=bounds)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"{name}: the C(V) fit failed ({error})") from None
    return Junction(c_fixed=float(c_fixed), c0=c0_ff * 1e-15, phi=float(phi), m=float(m), r_series=float(r_series))


def fit_junction(biases, y_low, y_split, name):
    """A MOS diode. Its fixed part is what the series resistance leaves out at
    the deepest reverse bias. The gate overlap shrinks a little with reverse
    bias, and the depletion term carries what it adds nearer zero."""
    c_total, c_series, r_series = split_junction(y_low, y_split)
    deepest = int(np.argmax(biases))
    c_fixed = float(c_total[deepest] - c_series[deepest])
    return fit_depletion(np.asarray(biases), c_total - c_fixed, c_fixed, np.median(r_series), name)


def fit_well(biases, y_low, y_split):
    """The kit's diode card has no fixed part, and its series resistance is
    Re(1/Y)."""
    c_total = np.imag(y_low) / (2 * np.pi * LOW_HZ)
    r_series = np.median(np.real(1 / y_split))
    return fit_depletion(np.asarray(biases), c_total, 0.0, r_series, "well")


def fit_macro(branches, biases, wrapper):
    junctions = {name: fit_junction(biases, *branches[name], name) for name in JUNCTIONS if name != "well"}
    junctions["well"] = fit_well(biases, *branches["well"])

    # the wiring holds no junction, so take its mean over the biases
    wiring = tuple((a, b, float(np.mean(np.imag(branches[a, b][0]))) / (2 * np.pi * LOW_HZ))
                   for a, b in WIRING)

    # log each fit and how closely it holds the block run
    for name, junction in junctions.items():
        c_total = np.imag(branches[name][0]) / (2 * np.pi * LOW_HZ)
        residual = np.max(np.abs(junction.capacitance(biases) / c_total - 1)) * 100
        progress(f"{name}: fixed {junction.c_fixed * 1e15:.3f} fF, C0 {junction.c0 * 1e15:.3f} fF, "
                 f"phi {junction.phi:.4g} V, m {junction.m:.4g}, series {junction.r_series:.4g} Ohm, "
                 f"within {residual:.2f}% of the block run")
    progress("wiring: " + ", ".join(f"{a} to {b or 'VSS'} {farad * 1e15:.3f} fF" for a, b, farad in wiring))
    return Macro(**junctions, r_bus=wrapper["r_bus"], r_vdd=wrapper["r_vdd"], wiring=wiring)


def split_forward(biases, y_low, y_split, junction):
    """Conductance, capacitance and series resistance of the forward part,
    what the diode shows beyond its junction. The resistance comes from the
    band centre where the charge outweighs the junction, and the low
    frequency point is taken back through it."""
    biases = np.asarray(biases, dtype=float)
    rest_low = y_low - junction.admittance(LOW_HZ, -biases)
    rest_split = y_split - junction.admittance(SPLIT_HZ, -biases)
    r_series = 0.0

    # two passes, the second with the low point taken back through R
    for _ in range(2):
        inner = rest_low / (1 - r_series * rest_low)
        conductance = np.real(inner)
        c_forward = np.imag(inner) / (2 * np.pi * LOW_HZ)
        strong = c_forward > junction.capacitance(-biases)
        if strong.sum() < 2:
            raise BenchError("the forward charge outweighs the junction at fewer than two biases")
        inner_split = conductance + 2j * np.pi * SPLIT_HZ * c_forward
        r_series = float(np.median(np.real(1 / rest_split[strong] - 1 / inner_split[strong])))
    if r_series < 0:
        raise BenchError(f"the forward part shows a negative series resistance ({r_series:.3g} Ohm)")
    return conductance, c_forward, r_series


def fit_forward(biases, y_low, y_split, junction, thermal_v, name):
    """The forward part of a string diode: Ispec, Vp and n from its
    conductance, then Ct and Vq from its charge at the same n, each in
    log. Returns it with the largest error of each fit, in percent."""
    biases = np.asarray(biases, dtype=float)
    try:
        conductance, c_forward, r_series = split_forward(biases, y_low, y_split, junction)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    c_junction = junction.capacitance(-biases)
    conducting = conductance > FORWARD_FLOOR_SHARE * 2 * np.pi * LOW_HZ * c_junction
    charged = c_forward > CHARGE_FIT_SHARE * c_junction
    if conducting.sum() < 4 or charged.sum() < 3:
        raise BenchError(f"{name}: too few forward biases show the channel to fit it")

    def trial(log_spec, pinch, factor, log_charge=0.0, charge_pinch=0.0):
        return Forward(spec_current=np.exp(log_spec), pinch_v=pinch, slope_factor=factor, thermal_v=thermal_v,
                       charge_capacitance=np.exp(log_charge), charge_pinch_v=charge_pinch, r_series=r_series)

    def conductance_misfit(parameters):
        return np.log(trial(*parameters).conductance(biases[conducting])) - np.log(conductance[conducting])

    current = least_squares(conductance_misfit, [np.log(1e-5), -0.4, 1.0],
                            bounds=([-40, -2.0, 0.5], [0, 1.0, 3.0]))
    if not current.success:
        raise BenchError(f"{name}: the forward conductance fit failed ({current.message})")
    log_spec, pinch, factor = current.x

    def charge_misfit(parameters):
        law = trial(log_spec, pinch, factor, *parameters)
        return np.log(law.capacitance(biases[charged])) - np.log(c_forward[charged])

    charge = least_squares(charge_misfit, [np.log(1e-12), pinch], bounds=([-50, -2.0], [-10, 1.0]))
    if not charge.success:
        raise BenchError(f"{name}: the forward charge fit failed ({charge.message})")
    forward = trial(log_spec, pinch, factor, *charge.x)
    return forward, np.max(np.abs(np.expm1(current.fun))) * 100, np.max(np.abs(np.expm1(charge.fun))) * 100


def add_forward(macro, forward_runs, biases, thermal_v):
    """The macro with each string diode's forward part fitted in."""
    parts = {}
    for name in STRING_DIODES:
        junction = getattr(macro, name)
        forward, conductance_pct, charge_pct = fit_forward(biases, *forward_runs[name], junction, thermal_v, name)
        progress(f"{name} forward: Ispec {forward.spec_current * 1e6:.4g} uA, Vp {forward.pinch_v:.4g} V, "
                 f"n {forward.slope_factor:.3g}, Ct {forward.charge_capacitance * 1e15:.4g} fF, "
                 f"Vq {forward.charge_pinch_v:.4g} V, series {forward.r_series:.3g} Ohm, conductance within "
                 f"{conductance_pct:.1f}% and charge within {charge_pct:.1f}% of the block run")
        parts[name] = dataclasses.replace(junction, forward=forward)
    return dataclasses.replace(macro, **parts)


# comparison

def cap_error_pct(model, reference):
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or reference.size == 0:
        raise BenchError("the model and the macro are not given at the same frequencies")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise BenchError("a capacitance is not a positive number")
    return float(np.max(np.abs(model - reference) / reference) * 100)


def band_of(freq_hz):
    low, high = BAND_HZ
    inside = (freq_hz >= low * (1 - EDGE_TOLERANCE)) & (freq_hz <= high * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise BenchError("the rf run holds no point in the band")
    return inside

def run():
    folder, header, netlist, corner, vdd = environment()
    wrapper_path = WRAPPER.resolve()
    wrapper = read_wrapper(wrapper_path)
    pad_biases = np.linspace(0, 2 * vdd, PAD_STEPS + 1)

    # write the decks
    write_spiceinit(folder)
    common = {"HEADER": header, "NETLIST": netlist}
    (folder / "branches.sp").write_text(fill(TEMPLATES / "branches.sp.in", {
        **common, "WELL_MODEL": wrapper["well_model"], "WELL_AREA": f"{wrapper['well_area']:.10g}",
        "WELL_PERIM": f"{wrapper['well_perimeter']:.10g}",
        "BIASES": " ".join(f"{v:g}" for v in JUNCTION_BIASES_V), "LOW_HZ": f"{LOW_HZ:.10g}",
        "SPLIT_HZ": f"{SPLIT_HZ:.10g}"}))
    (folder / "macro_bias.sp").write_text(fill(TEMPLATES / "macro_bias.sp.in", {
        **common, "WRAPPER": wrapper_path, "PAD_BIASES": " ".join(f"{v:.10g}" for v in pad_biases),
        "BIAS_HZ": f"{BIAS_HZ:.10g}"}))
    (folder / "rf.sp").write_text(bench_deck(RF_DECK, header, netlist, wrapper_path))
    (folder / "cap_forward.sp").write_text(fill(TEMPLATES / "cap_forward.sp.in", {
        **common, "BIASES": " ".join(f"{v:g}" for v in FORWARD_BIASES_V), "LOW_HZ": f"{LOW_HZ:.10g}",
        "SPLIT_HZ": f"{SPLIT_HZ:.10g}"}))

    # run two at a time
    for pair in ((("branches.sp", "branches.txt"), ("macro_bias.sp", "macro_bias.txt")),
                 (("rf.sp", "pad.s1p"), ("cap_forward.sp", "cap_forward.txt"))):
        started = {deck: start_ngspice(folder, deck, [output]) for deck, output in pair}
        for process in started.values():
            process.wait()
        for deck, process in started.items():
            finish_ngspice(folder, deck, process)

    # fit the model at this corner
    branches = read_branches(folder / "branches.txt", JUNCTION_BIASES_V)
    macro = fit_macro(branches, JUNCTION_BIASES_V, wrapper)
    forward_runs = read_forward(folder / "cap_forward.txt", FORWARD_BIASES_V)
    macro = add_forward(macro, forward_runs, FORWARD_BIASES_V, float(thermal_voltage(corner_temperature())))
    w1_v, w2_v, pad_y = read_macro_bias(folder / "macro_bias.txt", pad_biases)

    # compare with the pad at VDD over the band, W1 and W2 from the macro's operating point
    try:
        port = read_one_port(folder / "pad.s1p")
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    band = band_of(port.freq_hz)
    freq = port.freq_hz[band]
    rf_y = admittance(port.s11[band], port.z0_ohm)
    rf_cap = capacitance(freq, rf_y)
    at_vdd = PAD_STEPS // 2
    model_y = pad_admittance(macro, Bias(vdd, w1_v[at_vdd], w2_v[at_vdd], vdd), freq)
    model_cap = capacitance(freq, model_y)
    error_pct = cap_error_pct(model_cap, rf_cap)
    real_error = cap_error_pct(np.real(model_y), np.real(rf_y))

    # sweep the pad at BIAS_HZ
    swept_cap = capacitance(BIAS_HZ, pad_y)
    model_swept = [pad_capacitance(macro, Bias(pad, w1, w2, vdd), BIAS_HZ)[0]
                   for pad, w1, w2 in zip(pad_biases, w1_v, w2_v)]
    bias_error = max(cap_error_pct(model_swept, swept_cap), error_pct)

    # write the tables for the datasheet
    write_csv(folder / "model_cap.csv", ["corner", "freq_ghz", "extracted_ff", "model_ff"],
              [[corner, f"{f / 1e9:.6g}", f"{c * 1e15:.5f}", f"{m * 1e15:.5f}"]
               for f, c, m in zip(freq, rf_cap, model_cap)])
    write_csv(folder / "model_bias.csv", ["corner", "pad_v", "extracted_ff", "model_ff"],
              [[corner, f"{v:.6g}", f"{c * 1e15:.5f}", f"{m * 1e15:.5f}"]
               for v, c, m in zip(pad_biases, swept_cap, model_swept)])

    print(f"cap_error_pct = {error_pct:.4f}")
    print(f"model_pad_cap_ff = {np.max(model_cap) * 1e15:.4f}")
    print(f"rf_pad_cap_ff = {np.max(rf_cap) * 1e15:.4f}")
    print(f"bias_error_pct = {bias_error:.4f}")
    print(f"real_error_pct = {real_error:.4f}")

    # keep the fitted parameters for the model's loader
    from crowbar_pad.model import write_capacitance
    write_capacitance(folder, corner, vdd, corner_temperature(), macro, (pad_biases[0], pad_biases[-1]),
                      (LOW_HZ, BAND_HZ[1]))

if __name__ == "__main__":
    sys.exit(bench_main(run))

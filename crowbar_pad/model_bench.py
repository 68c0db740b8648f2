# crowbar-pad model bench

import csv
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from dataclasses import dataclass

from scipy.optimize import brentq, curve_fit, least_squares

from crowbar_pad.merge_fingers import number
from crowbar_pad.model import (BOLTZMANN_EV, JUNCTION_XTI, LAG_FROM_V, LAG_GAP_V, REFERENCE_C, TRIGGER_NODES, Bias,
                               Clamp, Forward, Inverter, Junction, LeakageTerm, Macro, RailRamp, StringDiode,
                               Transistor, Trigger, block_current, cold_start, detector_tau, gate_hold, gate_lag,
                               gate_release, kelvin, pad_capacitance, standby_current, swing_current,
                               thermal_voltage)
from crowbar_pad.rf import BAND_HZ, EDGE_TOLERANCE, MeasurementError, admittance, capacitance, read_one_port

DECKS = Path("benches/model")
RF_DECK = Path("benches/rf.sp")
WRAPPER = Path("spice/crowbar_pad.spice")
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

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


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


# wrapper

def read_wrapper(path):
    """Rbus, Rvdd and the n-well junction of the wrapper, as drawn there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such wrapper")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [tokens for tokens in lines if tokens and not tokens[0].startswith("*")]

    # collect the .param values
    params = {}
    for tokens in lines:
        if tokens[0].lower() == ".param":
            for token in tokens[1:]:
                name, _, value = token.partition("=")
                params[name.lower()] = value

    def value(text):
        text = text.strip("{}'")
        try:
            return number(params.get(text.lower(), text))
        except ValueError:
            raise BenchError(f"{path}: '{text}' is not a number") from None

    resistors = {tokens[0].lower(): tokens for tokens in lines if tokens[0].upper().startswith("R")}
    wells = [tokens for tokens in lines if tokens[0].upper().startswith("D")]

    # check the topology the model assumes
    for name, nodes in (("rbus", ("PAD", "PADC")), ("rvdd", ("VDD", "VDDC"))):
        if name not in resistors or tuple(node.upper() for node in resistors[name][1:3]) != nodes:
            raise BenchError(f"{path}: no {name} between {nodes[0]} and {nodes[1]}")
    cathodes = sorted(tokens[2].upper() for tokens in wells)
    if cathodes != ["VDDC", "W1", "W2"] or any(tokens[1].upper() != "VSS" for tokens in wells):
        raise BenchError(f"{path}: the n-well junctions are not VSS to W1, W2 and VDDC")

    shapes = set()
    for tokens in wells:
        options = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
        if "area" not in options or "pj" not in options:
            raise BenchError(f"{path}: {tokens[0]} has no area or pj")
        shapes.add((tokens[3], value(options["area"]), value(options["pj"])))
    if len(shapes) != 1:
        raise BenchError(f"{path}: the three n-well junctions differ, and the bench reads one")
    model, area, perimeter = shapes.pop()

    return {"r_bus": value(resistors["rbus"][3]), "r_vdd": value(resistors["rvdd"][3]),
            "well_model": model, "well_area": area, "well_perimeter": perimeter}


# decks

def fill(template, values):
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def rf_deck(header, netlist, wrapper):
    """The rf bench's own deck, with its includes pointed at this corner's
    header and netlist."""
    text = RF_DECK.read_text()
    text, core = re.subn(r"(?im)^\.include\s+spice/crowbar_pad_core\.spice\s*$",
                         f".include {header}\n.include {netlist}", text)
    text, macro = re.subn(r"(?im)^\.include\s+spice/crowbar_pad\.spice\s*$", f".include {wrapper}", text)
    if core != 1 or macro != 1:
        raise BenchError(f"{RF_DECK}: does not include the core and the wrapper once each")
    return text


def write_spiceinit(folder):
    """One thread, and the kit's OSDI models, which a command bench does not
    get from signoff."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / KIT_SPICEINIT
    if not kit.is_file():
        raise BenchError(f"{kit}: no such file, so the kit's OSDI models are unknown")
    models = []
    for line in kit.read_text().splitlines():
        match = re.match(r"^\s*osdi\s+'?([^']+?)'?\s*$", line)
        if match:
            model = match.group(1).replace("$PDK_ROOT", str(root)).replace("$PDK", "ihp-sg13g2")
            if not Path(model).is_file():
                raise BenchError(f"{kit}: names {model}, which does not exist")
            models.append(model)
    if not models:
        raise BenchError(f"{kit}: names no OSDI model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_ngspice(folder, deck, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = (folder / deck).with_suffix(".log")
    progress(f"running {deck}")
    with open(log, "w") as stream:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)


def finish_ngspice(folder, deck, process):
    status = process.wait()
    log = (folder / deck).with_suffix(".log")
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with {status}, see {log}")

    # ngspice carries on past an unknown model or a failed command
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "unknown model type" in line.lower():
            raise BenchError(f"{deck}: {line.strip()} (see {log})")


# simulation outputs

def read_table(path, columns, rows):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if table.shape != (rows, columns):
        raise BenchError(f"{path}: holds {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"{rows} of {columns} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return table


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


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff sim")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), os.environ["SIGNOFF_CORNER"], vdd)


def run():
    folder, header, netlist, corner, vdd = environment()
    wrapper_path = WRAPPER.resolve()
    wrapper = read_wrapper(wrapper_path)
    pad_biases = np.linspace(0, 2 * vdd, PAD_STEPS + 1)

    # write the decks
    write_spiceinit(folder)
    common = {"HEADER": header, "NETLIST": netlist}
    (folder / "branches.sp").write_text(fill(DECKS / "branches.sp", {
        **common, "WELL_MODEL": wrapper["well_model"], "WELL_AREA": f"{wrapper['well_area']:.10g}",
        "WELL_PERIM": f"{wrapper['well_perimeter']:.10g}",
        "BIASES": " ".join(f"{v:g}" for v in JUNCTION_BIASES_V), "LOW_HZ": f"{LOW_HZ:.10g}",
        "SPLIT_HZ": f"{SPLIT_HZ:.10g}"}))
    (folder / "macro_bias.sp").write_text(fill(DECKS / "macro_bias.sp", {
        **common, "WRAPPER": wrapper_path, "PAD_BIASES": " ".join(f"{v:.10g}" for v in pad_biases),
        "BIAS_HZ": f"{BIAS_HZ:.10g}"}))
    (folder / "rf.sp").write_text(rf_deck(header, netlist, wrapper_path))
    (folder / "cap_forward.sp").write_text(fill(DECKS / "cap_forward.sp", {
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
    rf_cap = capacitance(freq, admittance(port.s11[band], port.z0_ohm))
    at_vdd = PAD_STEPS // 2
    model_cap = pad_capacitance(macro, Bias(vdd, w1_v[at_vdd], w2_v[at_vdd], vdd), freq)
    error_pct = cap_error_pct(model_cap, rf_cap)

    # sweep the pad at BIAS_HZ
    swept_cap = capacitance(BIAS_HZ, pad_y)
    model_swept = [pad_capacitance(macro, Bias(pad, w1, w2, vdd), BIAS_HZ)[0]
                   for pad, w1, w2 in zip(pad_biases, w1_v, w2_v)]
    bias_error = cap_error_pct(model_swept, swept_cap)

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

    # leakage and clamp turn-on at this corner
    leakage_and_turn_on(folder, header, netlist, corner, vdd, wrapper_path)


# leakage against temperature and clamp turn-on

SWING_DECK = Path("benches/swing.sp")
PA_CASCODE = Path("benches/pa_cascode.inc")
RELEASE_DECK = Path("benches/clamp_release.sp")

# temperatures of the laws' fits and of the datasheet's table, in C
FIT_TEMPS_C = (-40, 27, 85)
TABLE_TEMPS_C = (-40, 0, 27, 55, 85)

# pad drive of the swing bench
SWING_HZ = 3.1e9

# forward sweep of one string diode in V, the range its channel is fitted
# over (the swing puts each diode at VDD/3 at its peak), and the junction's
FORWARD_SWEEP_V = (0.0, 0.7, 0.005)
CHANNEL_FIT_FROM_V = 0.05
CHANNEL_FIT_ABOVE_PEAK_V = 0.08
JUNCTION_FIT_V = (0.35, 0.6)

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

# The terms must account for the whole standby current within this share,
# and a diode's probes for its terminal current within it and the floor
# that the simulator's gmin leaves, in A.
BALANCE_SHARE = 0.01
PROBE_FLOOR_A = 1e-12

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
STANDBY_VARS = ("vds", "ids", "iavl", "igs", "igd", "igb", "igidl", "igisl", "ijs", "ijd")
MECHANISMS = {"channel": ("ids", "iavl"), "tunneling": ("igs", "igd", "igb", "igidl", "igisl"),
              "junction": ("ijs", "ijd")}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    values: list

    def line(self, nodes):
        return " ".join([self.name, *nodes, self.model, *self.values])

    def probe(self, path, variable):
        return f"@n.{path}.{self.name.lower()}.n{self.model}[{variable}]"


@dataclass
class Core:
    ports: list
    instances: list
    capacitors: list


# devices of the extracted core

def read_core(path):
    """Ports, subcircuit instances and capacitors of crowbar_pad_core."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, capacitors, inside = None, [], [], False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "crowbar_pad_core":
            ports, inside = [token.upper() for token in tokens[2:]], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2:
                raise BenchError(f"{path}: '{line.strip()}' names no nodes and model")
            values = [token for token in tokens[1:] if "=" in token]
            instances.append(Instance(tokens[0], [node.upper() for node in plain[:-1]], plain[-1].lower(), values))
        elif inside and keyword.startswith("c"):
            try:
                capacitors.append((tokens[1].upper(), tokens[2].upper(), number(tokens[3])))
            except (IndexError, ValueError):
                raise BenchError(f"{path}: '{line.strip()}' is not a capacitor with a value") from None
    if ports is None:
        raise BenchError(f"{path}: holds no subcircuit crowbar_pad_core")
    if ports != ["PAD", "VDD", "VSS", "W1", "W2", "GATE"]:
        raise BenchError(f"{path}: crowbar_pad_core has the ports {' '.join(ports)}, not PAD VDD VSS W1 W2 GATE")
    return Core(ports, instances, capacitors)


def only(found, what, path="the netlist"):
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} devices are {what}, one is expected")
    return found[0]


def find_devices(core):
    """The devices that the leakage and turn-on parts read, each found by its
    model and terminals."""
    mos = [device for device in core.instances if MOS_MODEL.match(device.model)]
    for device in mos:
        if len(device.nodes) != 4:
            raise BenchError(f"{device.name}: a MOS device with {len(device.nodes)} terminals")

    def channel(device):
        return {device.nodes[0], device.nodes[2]}

    string = [device for device in mos if device.model == "sg13_hv_pmos"]
    dn = [device for device in mos if device.model == "sg13_hv_nmos" and "PAD" in channel(device)]
    clamp = [device for device in mos if device.model == "sg13_lv_nmos" and device.nodes[1] == "GATE"
             and channel(device) == {"VDD", "VSS"}]
    trigger = [device for device in mos if device.model.startswith("sg13_lv_") and device not in clamp]
    stray = [device.name for device in mos if device not in string + dn + clamp + trigger]
    if stray:
        raise BenchError(f"{', '.join(stray)}: MOS devices of no known block")
    for block, found in (("clamp", clamp), ("Dn", dn), ("string", string)):
        if not found:
            raise BenchError(f"the netlist holds no {block} device")

    dp1 = only([device for device in string if channel(device) == {"PAD", "W1"}], "a string diode from PAD to W1")
    resistor = only([device for device in core.instances if device.model == "rhigh" and "VDD" in device.nodes[:2]],
                    "an rhigh on VDD")
    detector = [node for node in resistor.nodes[:2] if node != "VDD"][0]
    capacitor = only([device for device in core.instances if device.model == "cap_cmim"
                      and set(device.nodes) == {detector, "VSS"}], f"a MIM from {detector} to VSS")
    first = [device for device in trigger if device.nodes[1] == detector]
    pmos = only([device for device in first if device.model == "sg13_lv_pmos"], f"a PMOS driven by {detector}")
    nmos = only([device for device in first if device.model == "sg13_lv_nmos"], f"an NMOS driven by {detector}")
    return {"string": string, "dn": dn, "clamp": clamp, "trigger": trigger, "dp1": dp1, "resistor": resistor,
            "detector": detector, "capacitor": capacitor, "inverter": (pmos, nmos)}


def rename(device, mapping):
    return device.line([mapping.get(node, node) for node in device.nodes])


def inverter_lines(devices):
    pmos, nmos = devices["inverter"]
    output = ({pmos.nodes[0], pmos.nodes[2]} & {nmos.nodes[0], nmos.nodes[2]}) - {"VDD", "VSS"}
    if len(output) != 1:
        raise BenchError(f"{pmos.name} and {nmos.name} share no output node")
    mapping = {devices["detector"]: "inv_in", output.pop(): "inv_out", "VDD": "inv_vdd", "VSS": "0"}
    return "\n".join(rename(device, mapping) for device in (pmos, nmos))


def read_well_diodes(path):
    """Names of the n-well junctions in the wrapper."""
    names = [line.split()[0] for line in Path(path).read_text().splitlines()
             if line[:1].upper() == "D" and len(line.split()) > 3]
    if len(names) != 3:
        raise BenchError(f"{path}: holds {len(names)} n-well junctions, three are expected")
    return names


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


def fit_string_diode(temps_c, forward_v, channel_a, junction_a, vdd):
    """The string diode's channel and junction laws from forward sweeps at the
    fitting temperatures. The channel is fitted in log up to just above the
    swing's peak forward bias of VDD/3."""
    temps_c = np.asarray(temps_c, dtype=float)
    window = (forward_v >= CHANNEL_FIT_FROM_V) & (forward_v <= vdd / 3 + CHANNEL_FIT_ABOVE_PEAK_V)
    if window.sum() < 10 * len(np.unique(temps_c)) or np.any(channel_a[window] <= 0):
        raise BenchError("the string diode's sweep holds too few positive channel currents to fit")

    def misfit(parameters):
        log_spec, power, pinch, slope, factor = parameters
        trial = StringDiode(np.exp(log_spec), power, pinch, slope, factor, junction_current=0.0, junction_gap_ev=1.0)
        return np.log(trial.channel(forward_v[window], temps_c[window])) - np.log(channel_a[window])

    fit = least_squares(misfit, [np.log(1e-5), 1.0, -0.4, 5e-4, 1.0],
                        bounds=([-40, -10, -2.0, -0.01, 0.5], [0, 20, 1.0, 0.01, 3.0]))
    if not fit.success:
        raise BenchError(f"the string diode's channel fit failed ({fit.message})")
    log_spec, power, pinch, slope, factor = fit.x

    # Is(T) from each sweep, then its law
    span = (forward_v >= JUNCTION_FIT_V[0]) & (forward_v <= JUNCTION_FIT_V[1])
    saturation = []
    for celsius in np.unique(temps_c):
        rows = span & (temps_c == celsius)
        if rows.sum() < 5 or np.any(junction_a[rows] <= 0):
            raise BenchError(f"the string diode's junction current at {celsius:g} C is missing or not positive")
        excess = np.expm1(forward_v[rows] / thermal_voltage(celsius))
        saturation.append(float(np.exp(np.mean(np.log(junction_a[rows] / excess)))))
    junction = fit_junction_law(np.unique(temps_c), saturation)

    diode = StringDiode(spec_current=float(np.exp(log_spec)), spec_power=float(power), pinch_v=float(pinch),
                        pinch_slope=float(slope), slope_factor=float(factor),
                        junction_current=junction["current"], junction_gap_ev=junction["energy_ev"])
    residual = np.max(np.abs(np.exp(fit.fun) - 1)) * 100
    return diode, residual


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


# simulation outputs

def read_standby(path, temps_c, probes):
    """Total standby current and each probe, a row per degree."""
    table = read_table(path, 2 + len(probes), len(temps_c))
    if not np.allclose(table[:, 0], temps_c, atol=1e-6):
        raise BenchError(f"{path}: the temperatures are not {temps_c[0]:g} to {temps_c[-1]:g} C a degree apart")
    return table[:, 1], {probe: table[:, 2 + index] for index, probe in enumerate(probes)}


def read_string(path, temps_c, points, probes):
    """Temperature, forward bias, anode current and the probes of each sweep."""
    table = read_table(path, 3 + len(probes) + 1, len(temps_c) * points)
    columns = table[:, 1:]
    if not np.allclose(columns[:, 0], np.repeat(temps_c, points), atol=1e-6):
        raise BenchError(f"{path}: the sweeps are not at {', '.join(f'{t:g}' for t in temps_c)} C")
    return columns[:, 0], columns[:, 1], columns[:, 2], {probe: columns[:, 3 + index]
                                                         for index, probe in enumerate(probes)}


def read_numbers(path, count):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path}: '{' '.join(words)[:80]}' is not {count} numbers") from None
    if len(values) != count:
        raise BenchError(f"{path}: holds {len(values)} values, {count} numbers are expected")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return values


def read_figure(path, name):
    """A figure that a bench deck printed as 'name = number' into its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{path}: prints {name} {len(found)} times, once is expected")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise BenchError(f"{path}: {name} is '{found[0]}', not a number")
    return value


# decks

def swing_deck(header, netlist, wrapper):
    """The swing bench's own deck, with its includes pointed at this corner's
    header, netlist and the wrapper and PA by path."""
    text = SWING_DECK.read_text()
    replacements = ((r"spice/crowbar_pad_core\.spice", f".include {header}\n.include {netlist}"),
                    (r"spice/crowbar_pad\.spice", f".include {wrapper}"),
                    (r"benches/pa_cascode\.inc", f".include {PA_CASCODE.resolve()}"))
    for name, line in replacements:
        text, count = re.subn(rf"(?im)^\.include\s+{name}\s*$", line.replace("\\", "\\\\"), text)
        if count != 1:
            raise BenchError(f"{SWING_DECK}: does not include {name.replace(chr(92), '')} once")
    return text


def run_deck(folder, deck, outputs):
    finish_ngspice(folder, deck, start_ngspice(folder, deck, outputs))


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
    (folder / "leak_standby.sp").write_text(fill(DECKS / "leak_standby.sp", {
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


def fit_string(folder, common, devices, vdd):
    """The string diode from forward sweeps of Dp1 at the fitting temperatures."""
    dp1 = devices["dp1"]
    probes = [dp1.probe("xcore", variable) for variable in ("ids", "ijs", "ijd")]
    start, stop, step = FORWARD_SWEEP_V
    points = int(round((stop - start) / step)) + 1
    (folder / "leak_string.sp").write_text(fill(DECKS / "leak_string.sp", {
        **common, "PROBES": " ".join(probes), "TEMPS": " ".join(f"{t:g}" for t in FIT_TEMPS_C),
        "FORWARD_FROM": f"{start:g}", "FORWARD_TO": f"{stop:g}", "FORWARD_STEP": f"{step:g}"}))
    run_deck(folder, "leak_string.sp", ["leak_string.txt"])
    temps_c, forward, anode, values = read_string(folder / "leak_string.txt", FIT_TEMPS_C, points, probes)

    # the channel is the model's drain current, the junction both of its junctions
    channel = np.abs(values[probes[0]])
    junction = np.abs(values[probes[1]]) + np.abs(values[probes[2]])
    if np.any(np.abs(channel + junction - anode) > BALANCE_SHARE * np.abs(anode) + PROBE_FLOOR_A):
        raise BenchError("the string diode's channel and junction do not add up to its anode current")
    diode, residual = fit_string_diode(temps_c, forward, channel, junction, vdd)
    progress(f"string diode: Ispec {diode.spec_current * 1e6:.4g} uA, power {diode.spec_power:.3g}, "
             f"Vp {diode.pinch_v:.4g} V + {diode.pinch_slope * 1e3:.3g} mV/K, n {diode.slope_factor:.3g}, "
             f"Is {diode.junction_current:.3g} A, Eg {diode.junction_gap_ev:.3g} eV, "
             f"channel within {residual:.1f}% of the block run")
    return diode


def fit_coupling(folder, common):
    """How far W1 and W2 follow the pad at the swing frequency."""
    (folder / "leak_coupling.sp").write_text(fill(DECKS / "leak_coupling.sp", {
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
    (folder / "turnon_blocks.sp").write_text(fill(DECKS / "turnon_blocks.sp", {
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

    # the same release behind clamp_release's source and the wrapper's rail
    source = re.findall(r"(?im)^rsrc\s+\S+\s+\S+\s+(\S+)\s*$", RELEASE_DECK.read_text())
    if len(source) != 1:
        raise BenchError(f"{RELEASE_DECK}: holds {len(source)} source resistors rsrc, one is expected")
    feed = number(source[0]) + read_wrapper(wrapper_path)["r_vdd"]
    rail_on = clamp.rail(vdd, feed)
    progress(f"turn-on: fed through {feed:g} Ohm, the fired clamp holds the rail at {rail_on:.4g} V "
             f"and GATE lets go after {gate_release(tau, vdd, threshold, rail_on) * 1e9:.4g} ns")
    return tau, threshold, clamp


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
    (folder / "turnon_lag_devices.sp").write_text(fill(DECKS / "turnon_lag_devices.sp", {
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
    (folder / "turnon_lag_matrix.sp").write_text(fill(DECKS / "turnon_lag_matrix.sp", {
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
    block run of the core."""
    ramp = read_lag_ramp()
    trigger = fit_trigger(folder, common, devices, ramp, temp_c)
    time_s, (_, x2, gate, rail) = cold_start(trigger, clamp, ramp, LAG_STOP_S)
    model_lag = gate_lag(time_s, rail, gate)

    (folder / "turnon_lag.sp").write_text(fill(DECKS / "turnon_lag.sp", {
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


def simulate_swing(folder, header, netlist, wrapper_path):
    """Mean pad current of the swing bench's own deck at this corner."""
    (folder / "leak_swing.sp").write_text(swing_deck(header, netlist, wrapper_path))
    run_deck(folder, "leak_swing.sp", [])
    return read_figure(folder / "leak_swing.log", "pad_mean_ua") * 1e-6


def leakage_and_turn_on(folder, header, netlist, corner, vdd, wrapper_path):
    """Fits the leakage and turn-on parts at this corner, prints their figures
    and writes model_leakage.csv."""
    temp_c = corner_temperature()
    core = read_core(netlist)
    devices = find_devices(core)
    wells = read_well_diodes(wrapper_path)
    common = {"HEADER": header, "NETLIST": netlist, "WRAPPER": wrapper_path}

    # block runs and fits
    terms, temps_c, standby_sim = fit_standby(folder, common, devices, wells, vdd)
    diode = fit_string(folder, common, devices, vdd)
    w1_coupling, w2_coupling = fit_coupling(folder, common)
    tau, threshold, clamp = fit_turn_on(folder, common, core, devices, vdd, wrapper_path)

    # The swing bench takes about 15 s a run, so it runs at this corner's
    # temperature alone and the table leaves the others empty.
    swing_sim = simulate_swing(folder, header, netlist, wrapper_path)

    def standby_model(celsius):
        return standby_current(terms, celsius)

    def swing_model(celsius):
        return swing_current(diode, celsius, vdd, w1_coupling, w2_coupling,
                             well_leakage=block_current(terms, "wells", celsius) / len(wells),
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
    gate_lag_figures(folder, common, devices, clamp, temp_c)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temp_c = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{text}', not a number") from None
    if temp_c != round(temp_c) or not min(TABLE_TEMPS_C) <= temp_c <= max(TABLE_TEMPS_C):
        raise BenchError(f"SIGNOFF_TEMP is {temp_c:g} C, not a whole degree from "
                         f"{min(TABLE_TEMPS_C)} to {max(TABLE_TEMPS_C)} C")
    return temp_c


def main():
    try:
        run()
    except (BenchError, ValueError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# crowbar-pad model: large-signal pad load

import argparse
import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.linalg import LinAlgWarning, lu_factor, lu_solve

from crowbar_pad.model.leakage import StringBranch, block_current
from crowbar_pad.rf import shunt_s21

# time points over one period, and the harmonics reported
SAMPLES = 64
HARMONICS = (2, 3)
Z0_OHM = 50.0

# Charge tables span this forward bias (V) at this spacing. A branch driven
# past the table reads a cubic extrapolation, so the span is kept well past
# any bias of a 0 to 2 VDD swing.
TABLE_V = (-4.0, 1.5)
TABLE_STEP_V = 2e-3

# Newton on the periodic solution, with the swing raised in steps
STEP_LIMIT_V = 0.1
SETTLED_V = 1e-7
NEWTON_LIMIT = 80
AMPLITUDE_STEPS = 3

# the benches' frequencies, for the command line
BENCH_FREQS_HZ = (3.1e9, 6.85e9, 10.6e9)


class ConvergenceError(RuntimeError):
    pass


# two-terminal branches

@dataclass
class Branch:
    """A branch from anode to cathode (node names, None for VSS) that holds
    the charge of capacitance(vf) and carries current(vf) from anode to
    cathode, vf = v(anode) - v(cathode) in V. conductance(vf) is the
    current's slope, taken by central difference when not given."""
    anode: str
    cathode: str
    capacitance: object = None
    current: object = None
    conductance: object = None

    def __post_init__(self):
        self.table = None
        if self.capacitance is not None:
            grid = np.arange(TABLE_V[0], TABLE_V[1] + TABLE_STEP_V / 2, TABLE_STEP_V)
            values = np.broadcast_to(np.asarray(self.capacitance(grid), dtype=float), grid.shape)
            self.table = CubicSpline(grid, values)
            self.integral = self.table.antiderivative()

    def charge(self, vf):
        if self.table is None:
            return np.zeros_like(vf), np.zeros_like(vf)
        return self.integral(vf), self.table(vf)

    def flow(self, vf):
        if self.current is None:
            return np.zeros_like(vf), np.zeros_like(vf)
        if self.conductance is not None:
            return self.current(vf), self.conductance(vf)
        step = 1e-6
        return self.current(vf), (self.current(vf + step) - self.current(vf - step)) / (2 * step)


def resistor(anode, cathode, ohm):
    return Branch(anode, cathode, current=lambda vf: vf / ohm, conductance=lambda vf: np.full_like(vf, 1 / ohm))


def capacitor(anode, cathode, farad):
    return Branch(anode, cathode, capacitance=lambda vf: np.full_like(vf, farad))


# periodic solution

def fourier_basis(samples):
    """Orthonormal real Fourier rows (mean, cos k, sin k, ..., Nyquist) over
    the samples of one period."""
    phase = 2 * np.pi * np.arange(samples) / samples
    rows = [np.full(samples, 1 / math.sqrt(samples))]
    for k in range(1, samples // 2):
        rows.append(math.sqrt(2 / samples) * np.cos(k * phase))
        rows.append(math.sqrt(2 / samples) * np.sin(k * phase))
    rows.append(np.cos(samples // 2 * phase) / math.sqrt(samples))
    return np.array(rows)


def spectral_derivative(samples, freq_hz):
    """d/dt on the coefficients of fourier_basis(). It drops the Nyquist
    term and maps the mean to exactly nothing."""
    omega = 2 * np.pi * freq_hz
    derivative = np.zeros((samples, samples))
    for k in range(1, samples // 2):
        derivative[2 * k - 1, 2 * k] = k * omega
        derivative[2 * k, 2 * k - 1] = -k * omega
    return derivative


@dataclass
class Periodic:
    """The periodic solution: node voltages (V) over one period and the
    current (A) into each driven node."""
    voltages: dict
    currents: dict


def periodic_solution(branches, driven, freq_hz, start, samples=SAMPLES):
    """Node voltages of the network of branches over one period, with the
    driven nodes (name to waveform, V) held. start gives each free node's
    voltage (V) with every drive at its mean. The drive's swing is raised
    in steps from nothing, so each Newton solve starts near its answer.

    The unknowns and the node equations are kept as Fourier coefficients.
    A floating well's mean is set by currents some nine decades below the
    charging currents of its harmonics, and in the time samples the
    rounding of those charging currents alone would move it by microvolts."""
    free = sorted({node for branch in branches for node in (branch.anode, branch.cathode)}
                  - set(driven) - {None})
    missing = sorted(set(free) - set(start))
    if missing:
        raise ValueError(f"no start voltage for {', '.join(missing)}")
    index = {node: number for number, node in enumerate(free)}
    size = len(free) * samples
    basis = fourier_basis(samples)
    derivative = spectral_derivative(samples, freq_hz)
    waves = {node: np.broadcast_to(np.asarray(wave, dtype=float), (samples,)) for node, wave in driven.items()}
    means = {node: float(np.mean(wave)) for node, wave in waves.items()}

    def voltage(node, state, drive):
        if node is None:
            return np.zeros(samples)
        if node in index:
            return basis.T @ state[index[node] * samples:(index[node] + 1) * samples]
        return drive[node]

    def branch_current(branch, state, drive):
        vf = voltage(branch.anode, state, drive) - voltage(branch.cathode, state, drive)
        charge, capacitance = branch.charge(vf)
        current, conductance = branch.flow(vf)
        return derivative @ (basis @ charge) + basis @ current, capacitance, conductance

    def assemble(state, drive):
        residual = np.zeros(size)
        jacobian = np.zeros((size, size))
        for branch in branches:
            total, capacitance, conductance = branch_current(branch, state, drive)
            ends = [(node, sign) for node, sign in ((branch.anode, 1.0), (branch.cathode, -1.0)) if node in index]
            if not ends:
                continue
            block = derivative @ (basis * capacitance[None, :]) @ basis.T + (basis * conductance[None, :]) @ basis.T
            for node, sign in ends:
                rows = slice(index[node] * samples, (index[node] + 1) * samples)
                residual[rows] += sign * total
                for other, other_sign in ends:
                    columns = slice(index[other] * samples, (index[other] + 1) * samples)
                    jacobian[rows, columns] += sign * other_sign * block
        return residual, jacobian

    def newton(state, drive):
        if not free:
            return state
        for _ in range(NEWTON_LIMIT):
            residual, jacobian = assemble(state, drive)

            # scale each row, since a well's mean row holds only leakage
            scale = 1 / np.maximum(np.max(np.abs(jacobian), axis=1), 1e-300)
            with warnings.catch_warnings():
                warnings.simplefilter("error", LinAlgWarning)
                try:
                    step = -lu_solve(lu_factor(jacobian * scale[:, None]), scale * residual)
                except LinAlgWarning:
                    raise ConvergenceError("the network's matrix is singular, so a node has no DC path "
                                           "or no charge") from None
            largest = max(float(np.max(np.abs(basis.T @ step[index[node] * samples:(index[node] + 1) * samples])))
                          for node in free)
            if not math.isfinite(largest):
                raise ConvergenceError("the Newton step is not finite")
            state = state + step * min(1.0, STEP_LIMIT_V / max(largest, 1e-300))
            if largest < SETTLED_V:
                return state
        raise ConvergenceError(f"no periodic solution within {NEWTON_LIMIT} Newton steps at {freq_hz:.4g} Hz "
                               f"(last step {largest:.3g} V)")

    state = np.zeros(size)
    for node in free:
        state[index[node] * samples] = float(start[node]) * math.sqrt(samples)
    for share in np.linspace(0, 1, AMPLITUDE_STEPS + 1):
        drive = {node: means[node] + share * (wave - means[node]) for node, wave in waves.items()}
        state = newton(state, drive)

    # current into each driven node
    currents = {node: np.zeros(samples) for node in waves}
    for branch in branches:
        total = basis.T @ branch_current(branch, state, drive)[0]
        for node, sign in ((branch.anode, 1.0), (branch.cathode, -1.0)):
            if node in currents:
                currents[node] += sign * total
    voltages = {node: voltage(node, state, drive).copy() for node in free + list(waves)}
    return Periodic(voltages, currents)


# the macro

def macro_branches(model):
    """The model's network at the corner's temperature, with each charge
    and DC current at its own bias. The depletion charge of every string
    diode and of Dn sits behind the junction's series resistance, and the
    slow share of a string diode's forward charge behind its own. The
    n-well junctions' few mOhm are left out."""
    macro = model.capacitance.macro
    temp_c = model.temp_c
    string = StringBranch(model.leakage.string_diode, model.leakage.string_reverse)
    well_law = model.leakage.well
    branches = [resistor("PAD", "PADC", macro.r_bus), resistor("VDD", "VDDC", macro.r_vdd)]

    # string diodes
    for name, junction, anode, cathode in (("dp1", macro.dp1, "PADC", "W1"), ("dp2", macro.dp2, "W1", "W2"),
                                           ("dp3", macro.dp3, "W2", "VDDC")):
        branches += junction_branches(name, junction, anode, cathode)
        branches.append(Branch(anode, cathode, current=lambda vf: string.current(vf, temp_c)))

    # Dn, whose leakage is taken at its standby value over the whole swing
    leak_a = float(block_current(model.leakage.terms, "dn", temp_c))
    branches += junction_branches("dn", macro.dn, None, "PADC")
    branches.append(Branch(None, "PADC", current=lambda vf: np.full_like(vf, -leak_a),
                           conductance=lambda vf: np.zeros_like(vf)))

    # n-well junctions
    for well in ("W1", "W2", "VDDC"):
        branches.append(Branch(None, well, capacitance=lambda vf: macro.well.depletion(-vf),
                               current=lambda vf: -well_law.current(-vf, temp_c)))

    # wiring
    nodes = {"PADC": "PADC", "W1": "W1", "W2": "W2", "VDDC": "VDDC", "VSS": None, None: None}
    for first, second, farad in macro.wiring:
        if farad:
            branches.append(capacitor(nodes[first], nodes[second], farad))
    return branches


def junction_branches(name, junction, anode, cathode):
    inner = f"{name}_junction"
    branches = [Branch(anode, cathode, capacitance=lambda vf: fast_capacitance(junction, vf)),
                resistor(anode, inner, junction.r_series),
                Branch(inner, cathode, capacitance=lambda vf: junction.depletion(-vf))]
    forward = junction.forward
    if forward is not None and forward.slow_share > 0:
        slow = f"{name}_slow"
        branches += [resistor(anode, slow, forward.r_slow),
                     Branch(slow, cathode, capacitance=lambda vf: forward.slow_share * forward.capacitance(vf))]
    return branches


def fast_capacitance(junction, vf):
    total = junction.fixed(-vf)
    if junction.forward is not None:
        total = total + (1 - junction.forward.slow_share) * junction.forward.capacitance(vf)
    return total


def operating_point(model, pad_v, branches):
    """Every free node's DC voltage with the pad held at pad_v, from the
    model's own well balance. A node behind a series resistance starts at
    the voltage of the node that feeds it."""
    w1_v, w2_v = model.well_bias(pad_v)
    start = {"PAD": pad_v, "PADC": pad_v, "W1": w1_v, "W2": w2_v, "VDD": model.vdd_v, "VDDC": model.vdd_v}
    for branch in branches:
        if branch.cathode not in start and branch.current is not None:
            start[branch.cathode] = 0.0 if branch.anode is None else start[branch.anode]
    return start


# figures

@dataclass
class LargeSignal:
    """The pad's load over a sine swing: its fundamental admittance (S),
    C_eff = Im(I1/V1)/(2 pi f) (F), G_eff = Re(I1/V1) (S), the shunt loss
    that admittance puts on a 50 Ohm line (dB), the mean pad current (A),
    the peak amplitude (A) of each harmonic current, in dBc of the
    fundamental and in dBm into 50 Ohm, and the wells' means (V, nan for a
    network without them)."""
    freq_hz: float
    pad_low_v: float
    pad_high_v: float
    admittance: complex
    ceff_f: float
    geff_s: float
    shunt_loss_db: float
    fundamental_a: float
    mean_current_a: float
    harmonic_a: dict
    harmonic_dbc: dict
    harmonic_dbm: dict
    w1_mean_v: float
    w2_mean_v: float


def phasor(wave, harmonic):
    """Complex amplitude of one harmonic, wave = Re(A e^(j k w t))."""
    return 2 * np.fft.rfft(wave)[harmonic] / len(wave)


def dbm(amplitude_a, ohm=Z0_OHM):
    return 10 * math.log10(amplitude_a * amplitude_a * ohm / 2 / 1e-3) if amplitude_a > 0 else -math.inf


def large_signal(model, freq_hz, pad_low_v, pad_high_v, branches=None, samples=SAMPLES):
    """The model's pad load with the pad driven from pad_low_v to pad_high_v
    (V) by a sine at freq_hz (Hz) and VDD at the corner's supply.

    The pad is held to a pure sine, so every harmonic current flows into the
    source and none of its power comes back. A testbench that drives the pad
    through 50 Ohm gives the pad harmonics of its own, and the harmonic power
    the source takes back reads as extra G_eff there (about 40% more at
    ff_hot). C_eff is not moved by it."""
    branches = macro_branches(model) if branches is None else branches
    middle = (pad_low_v + pad_high_v) / 2
    phase = 2 * np.pi * np.arange(samples) / samples
    pad = middle + (pad_high_v - pad_low_v) / 2 * np.sin(phase)
    solution = periodic_solution(branches, {"PAD": pad, "VDD": model.vdd_v}, freq_hz,
                                 operating_point(model, middle, branches), samples)

    current = solution.currents["PAD"]
    voltage_1 = phasor(pad, 1)
    current_1 = phasor(current, 1)
    admittance = complex(current_1 / voltage_1)
    harmonic_a = {k: float(abs(phasor(current, k))) for k in HARMONICS}
    return LargeSignal(
        freq_hz=float(freq_hz), pad_low_v=float(pad_low_v), pad_high_v=float(pad_high_v), admittance=admittance,
        ceff_f=admittance.imag / (2 * np.pi * freq_hz), geff_s=admittance.real,
        shunt_loss_db=float(-20 * np.log10(abs(shunt_s21(admittance, Z0_OHM)))),
        fundamental_a=float(abs(current_1)), mean_current_a=float(np.mean(current)), harmonic_a=harmonic_a,
        harmonic_dbc={k: 20 * math.log10(amplitude / abs(current_1)) if amplitude > 0 else -math.inf
                      for k, amplitude in harmonic_a.items()},
        harmonic_dbm={k: dbm(amplitude) for k, amplitude in harmonic_a.items()},
        w1_mean_v=mean_of(solution.voltages, "W1"), w2_mean_v=mean_of(solution.voltages, "W2"))


def mean_of(voltages, node):
    return float(np.mean(voltages[node])) if node in voltages else math.nan


def compare(corner, freq_hz, measured_ceff_f):
    """The model's C_eff (fF) over the 0 to 2 VDD swing at a corner and
    frequency, and its error (%) against a measured C_eff (F)."""
    from crowbar_pad.model.corner import load

    measured = float(measured_ceff_f)
    if not (math.isfinite(measured) and measured > 0):
        raise ValueError(f"the measured C_eff {measured:g} F is not a positive number")
    model_ceff = load(corner).large_signal(freq_hz).ceff_f
    return {"model_ceff_ff": model_ceff * 1e15, "ceff_error_pct": abs(model_ceff / measured - 1) * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's large-signal pad load over the 0 to 2 VDD swing.")
    parser.add_argument("corner")
    parser.add_argument("--freq", type=float, action="append", help="frequency in Hz, the benches' three if none")
    parser.add_argument("--measured-ceff-ff", type=float, help="a measured C_eff (fF) to compare at one frequency")
    args = parser.parse_args(argv)

    # compare one measured figure
    if args.measured_ceff_ff is not None:
        if not args.freq or len(args.freq) != 1:
            parser.error("--measured-ceff-ff takes exactly one --freq")
        for name, value in compare(args.corner, args.freq[0], args.measured_ceff_ff * 1e-15).items():
            print(f"{name} = {value:.6g}")
        return 0

    # print the model's figures
    from crowbar_pad.model.corner import load

    model = load(args.corner)
    for freq in args.freq or BENCH_FREQS_HZ:
        result = model.large_signal(freq)
        print(f"{args.corner} {freq / 1e9:g} GHz: ceff_ff = {result.ceff_f * 1e15:.3f}, "
              f"geff_ms = {result.geff_s * 1e3:.4f}, shunt_loss_db = {result.shunt_loss_db:.4f}, "
              f"h2_dbc = {result.harmonic_dbc[2]:.2f}, h3_dbc = {result.harmonic_dbc[3]:.2f}, "
              f"h2_dbm = {result.harmonic_dbm[2]:.2f}, h3_dbm = {result.harmonic_dbm[3]:.2f}, "
              f"mean_ua = {result.mean_current_a * 1e6:.4f}, w1_mean_v = {result.w1_mean_v:.4f}, "
              f"w2_mean_v = {result.w2_mean_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

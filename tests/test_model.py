# Pad capacitance model and its bench

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from crowbar_pad import cap_bench, spice_bench
from crowbar_pad.model import (Bias, Forward, Junction, Macro, StringDiode, pad_admittance, pad_capacitance,
                               port_admittance, thermal_voltage)
from crowbar_pad.spice_bench import BenchError
from crowbar_pad.cap_bench import cap_error_pct, fit_forward, fit_junction, split_forward, split_junction
from crowbar_pad.rf import capacitance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = np.linspace(3.1e9, 10.6e9, 16)

# rounded from the fit of make model at tt
DN = Junction(c_fixed=15.5e-15, c0=6.9e-15, phi=3.3, m=1.3, r_series=507.0)
DP = Junction(c_fixed=23.0e-15, c0=34.7e-15, phi=0.83, m=0.43, r_series=70.6)
WELL = Junction(c_fixed=0.0, c0=59.4e-15, phi=0.455, m=0.5, r_series=0.008)
MACRO = Macro(dn=DN, dp1=DP, dp2=DP, dp3=DP, well=WELL, r_bus=0.5, r_vdd=0.2)
AT_VDD = Bias(pad_v=1.2, w1_v=1.174, w2_v=1.164, vdd_v=1.2)

# the string diodes' forward part at tt, and the top of the pad sweep at 6 GHz
# with the wells where the macro's operating point puts them
FORWARD = Forward(spec_current=10.2e-6, pinch_v=-0.406, slope_factor=0.93, thermal_v=0.02585,
                  charge_capacitance=1.735e-12, charge_pinch_v=-0.414, r_series=4.1)
DP_FORWARD = dataclasses.replace(DP, forward=FORWARD)
MACRO_FORWARD = dataclasses.replace(MACRO, dp1=DP_FORWARD, dp2=DP_FORWARD, dp3=DP_FORWARD)
PAD_SWEEP = [Bias(1.95, 1.7, 1.45, 1.2), Bias(2.1, 1.8, 1.5, 1.2), Bias(2.25, 1.9, 1.55, 1.2), Bias(2.4, 2.0, 1.6, 1.2)]


def capacitance_of(branches, freq):
    return capacitance(freq, port_admittance(branches, "PAD"))


# networks with a known answer

@pytest.mark.parametrize("v_reverse", [0.0, 0.6, 2.4])
def test_single_junction_at_low_frequency(v_reverse):
    freq = np.array([1e6])
    measured = capacitance_of([("PAD", None, DP.admittance(freq, v_reverse))], freq)[0]
    expected = DP.c_fixed + DP.c0 / (1 + v_reverse / DP.phi) ** DP.m
    print(f"{v_reverse} V reverse: {measured * 1e15:.4f} fF, closed form {expected * 1e15:.4f} fF")
    assert measured == pytest.approx(expected, rel=1e-6)


def test_single_junction_follows_rc():
    junction = Junction(c_fixed=0.0, c0=40e-15, phi=0.7, m=0.4, r_series=200.0)
    freq = np.array([1e9, 10e9, 20e9, 100e9])
    omega_rc = 2 * np.pi * freq * junction.r_series * junction.c0
    measured = port_admittance([("PAD", None, junction.admittance(freq, 0.0))], "PAD")
    print("C over C0:", np.round(capacitance(freq, measured) / junction.c0, 4))

    # C / (1 + (wRC)^2) and w^2 R C^2 / (1 + (wRC)^2)
    assert capacitance(freq, measured) == pytest.approx(junction.c0 / (1 + omega_rc ** 2), rel=1e-9)
    assert measured.real == pytest.approx(omega_rc ** 2 / junction.r_series / (1 + omega_rc ** 2), rel=1e-9)


def test_series_pair():
    first = Junction(c_fixed=0.0, c0=30e-15, phi=0.7, m=0.4, r_series=0.0)
    second = Junction(c_fixed=0.0, c0=90e-15, phi=0.7, m=0.4, r_series=0.0)
    freq = np.array([1e6, 5e9])
    measured = capacitance_of([("PAD", "X", first.admittance(freq, 0.0)), ("X", None, second.admittance(freq, 0.0))],
                              freq)
    print(f"series pair: {measured[0] * 1e15:.4f} fF")
    assert measured == pytest.approx(30e-15 * 90e-15 / 120e-15, rel=1e-9)


def test_macro_string_by_hand():
    """Each junction sized and biased apart, so that a swapped node or sign
    shows. Without resistance the low-frequency figure is a ladder of series
    and parallel capacitances."""
    def plain(c0):
        return Junction(c_fixed=2e-15, c0=c0, phi=0.7, m=0.4, r_series=0.0)

    macro = Macro(dn=plain(10e-15), dp1=plain(40e-15), dp2=plain(30e-15), dp3=plain(20e-15),
                  well=plain(50e-15), r_bus=1e-9, r_vdd=1e-9, wiring=(("W1", "VDDC", 3e-15),))
    bias = Bias(pad_v=0.9, w1_v=1.0, w2_v=1.15, vdd_v=1.2)

    def series(a, b):
        return a * b / (a + b)

    w2 = macro.well.capacitance(1.15) + macro.dp3.capacitance(1.2 - 1.15)
    w1 = macro.well.capacitance(1.0) + series(macro.dp2.capacitance(1.15 - 1.0), w2) + 3e-15
    expected = macro.dn.capacitance(0.9) + series(macro.dp1.capacitance(1.0 - 0.9), w1)
    measured = pad_capacitance(macro, bias, 1e6)[0]
    print(f"string by hand: {expected * 1e15:.4f} fF, model {measured * 1e15:.4f} fF")
    assert measured == pytest.approx(expected, rel=1e-6)


def test_forward_bias_runs_on_straight():
    edge = -0.5 * DP.phi
    below, at, above = DP.depletion([edge - 0.1, edge, edge + 1e-9])
    slope = DP.m / DP.phi * DP.c0 / 0.5 ** (1 + DP.m)
    print(f"at the edge {at * 1e15:.4f} fF, 0.1 V past it {below * 1e15:.4f} fF")
    assert above == pytest.approx(at, rel=1e-6)
    assert below == pytest.approx(at + 0.1 * slope, rel=1e-9)


# forward part of a string diode

def forward_closed_form(forward, v_forward):
    """G and C written out, ln(1 + e^(x/2)) being the charge's square root."""
    def parts(pinch_v):
        x = (pinch_v + v_forward) / (forward.slope_factor * forward.thermal_v)
        root = np.log1p(np.exp(x / 2))
        return x, root, root / (1 + np.exp(-x / 2))

    _, _, slope = parts(forward.pinch_v)
    conductance = forward.spec_current / (forward.slope_factor * forward.thermal_v) * slope
    _, root, slope = parts(forward.charge_pinch_v)
    return conductance, forward.charge_capacitance * slope / np.sqrt(1 + 4 * root ** 2)


@pytest.mark.parametrize("v_forward", [0.25, 0.35, 0.44, 0.6])
@pytest.mark.parametrize("freq", [1e8, 6e9])
def test_single_forward_junction(v_forward, freq):
    conductance, c_forward = forward_closed_form(FORWARD, v_forward)
    omega = 2 * np.pi * freq
    c_depletion = DP.depletion(-v_forward)
    inner = conductance + 1j * omega * c_forward
    expected = (1j * omega * (DP.c_fixed + c_depletion / (1 + 1j * omega * DP.r_series * c_depletion))
                + inner / (1 + FORWARD.r_series * inner))
    measured = port_admittance([("PAD", None, DP_FORWARD.admittance(np.array([freq]), -v_forward))], "PAD")[0]
    print(f"{v_forward} V forward at {freq / 1e9:g} GHz: G {conductance * 1e3:.4g} mS, "
          f"C {c_forward * 1e15:.4g} fF, Y {measured * 1e3:.4g} mS")
    assert measured.real == pytest.approx(expected.real, rel=1e-9)
    assert measured.imag == pytest.approx(expected.imag, rel=1e-9)


def test_forward_conductance_is_the_string_diode_slope():
    """G is dI/dV of the leakage part's channel law with the same Ispec, Vp
    and n, taken at the reference temperature."""
    temp_c = 27.0
    forward = dataclasses.replace(FORWARD, thermal_v=float(thermal_voltage(temp_c)))
    diode = StringDiode(spec_current=forward.spec_current, spec_power=0.0, pinch_v=forward.pinch_v, pinch_slope=0.0,
                        slope_factor=forward.slope_factor, junction_current=0.0, junction_gap_ev=1.0)
    v_forward = np.array([0.1, 0.3, 0.44, 0.6])
    step = 1e-6
    slope = (diode.channel(v_forward + step, temp_c) - diode.channel(v_forward - step, temp_c)) / (2 * step)
    print("G over dI/dV:", np.round(forward.conductance(v_forward) / slope, 6))
    assert forward.conductance(v_forward) == pytest.approx(slope, rel=1e-5)


def test_forward_capacitance_is_the_charge_slope():
    """C is dQ/dV of Q = Ct n Vt q, F = q^2 + q."""
    def charge(v_forward):
        scale = FORWARD.slope_factor * FORWARD.thermal_v
        level = np.log1p(np.exp((FORWARD.charge_pinch_v + v_forward) / scale / 2)) ** 2
        return FORWARD.charge_capacitance * scale * (np.sqrt(1 + 4 * level) - 1) / 2

    v_forward = np.array([0.1, 0.3, 0.44, 0.6, 1.5])
    step = 1e-6
    slope = (charge(v_forward + step) - charge(v_forward - step)) / (2 * step)
    print("C over dQ/dV:", np.round(FORWARD.capacitance(v_forward) / slope, 6))
    assert FORWARD.capacitance(v_forward) == pytest.approx(slope, rel=1e-5)


def test_forward_charge_limits():
    """Ct exp(x) in weak inversion and Ct/2 in strong."""
    scale = FORWARD.slope_factor * FORWARD.thermal_v
    weak = -0.2
    x = (FORWARD.charge_pinch_v + weak) / scale
    assert FORWARD.capacitance(weak) == pytest.approx(FORWARD.charge_capacitance * np.exp(x), rel=1e-3)
    assert FORWARD.capacitance(20.0) == pytest.approx(FORWARD.charge_capacitance / 2, rel=0.05)


@pytest.mark.parametrize("v_reverse", [0.0, 1.0, 3.0])
def test_forward_part_is_gone_in_reverse(v_reverse):
    """At and past zero bias the junction fit holds alone, so the forward
    part must not move the pad at VDD."""
    freq = np.array([BAND[0], BAND[-1]])
    plain, forward = (junction.admittance(freq, v_reverse) for junction in (DP, DP_FORWARD))
    print(f"{v_reverse} V reverse: the forward part adds {np.max(np.abs(forward / plain - 1)):.2e}")
    assert np.abs(forward / plain - 1) == pytest.approx(0, abs=1e-5)
    assert cap_error_pct(pad_capacitance(MACRO_FORWARD, AT_VDD, BAND), pad_capacitance(MACRO, AT_VDD, BAND)) < 0.01


# fits

def test_split_recovers_a_known_junction():
    low, split = (DP.admittance(f, 0.3) for f in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ))
    c_total, c_series, r_series = split_junction(low, split)
    print(f"total {c_total * 1e15:.4f} fF, behind R {c_series * 1e15:.4f} fF, R {r_series:.3f} Ohm")
    assert c_total == pytest.approx(DP.capacitance(0.3), rel=1e-4)
    assert c_series == pytest.approx(DP.depletion(0.3), rel=1e-3)
    assert r_series == pytest.approx(DP.r_series, rel=1e-3)


def test_fit_recovers_a_known_junction():
    biases = np.array(cap_bench.JUNCTION_BIASES_V)
    low, split = (DP.admittance(f, biases) for f in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ))
    fitted = fit_junction(biases, low, split, "known")
    print(fitted)
    for name in ("c0", "phi", "m", "r_series", "c_fixed"):
        assert getattr(fitted, name) == pytest.approx(getattr(DP, name), rel=0.01), name


def test_split_through_ngspice(tmp_path):
    """A fixed capacitor beside a resistor and capacitor, held at both ends
    as the bench holds each junction, read with the bench's sign."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the split can't be checked through it")
    deck = f"""known branch for the junction split
vdrive top 0 dc 0 ac 1
vread bottom 0 dc 0
cfixed top bottom 20f
rseries top mid 70
cseries mid bottom 35f
.control
set wr_singlescale
set appendwrite
ac lin 1 {cap_bench.LOW_HZ:g} {cap_bench.LOW_HZ:g}
wrdata branch.txt i(vread)
ac lin 1 {cap_bench.SPLIT_HZ:.10g} {cap_bench.SPLIT_HZ:.10g}
wrdata branch.txt i(vread)
.endc
.end
"""
    (tmp_path / "branch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "branch.txt", ndmin=2)
    low, split = table[:, 1] + 1j * table[:, 2]
    c_total, c_series, r_series = split_junction(low, split)
    print(f"ngspice: total {c_total * 1e15:.4f} fF, behind R {c_series * 1e15:.4f} fF, R {r_series:.3f} Ohm")
    assert c_total == pytest.approx(55e-15, rel=1e-4)
    assert c_series == pytest.approx(35e-15, rel=1e-3)
    assert r_series == pytest.approx(70.0, rel=1e-3)


def test_fit_recovers_a_known_forward_part():
    biases = np.array(cap_bench.FORWARD_BIASES_V)
    low, split = (DP_FORWARD.admittance(f, -biases) for f in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ))
    fitted, conductance_pct, charge_pct = fit_forward(biases, low, split, DP, FORWARD.thermal_v, "known")
    print(fitted, f"conductance within {conductance_pct:.2g}%, charge within {charge_pct:.2g}%")
    for name in ("spec_current", "pinch_v", "slope_factor", "charge_capacitance", "charge_pinch_v", "r_series"):
        assert getattr(fitted, name) == pytest.approx(getattr(FORWARD, name), rel=0.01), name
    assert conductance_pct < 0.1 and charge_pct < 0.1


def test_forward_fit_refuses_a_diode_that_does_not_conduct():
    biases = np.array(cap_bench.FORWARD_BIASES_V)
    low, split = (DP.admittance(f, -biases) for f in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ))
    with pytest.raises(BenchError, match="fewer than two biases") as caught:
        fit_forward(biases, low, split, DP, FORWARD.thermal_v, "dead")
    print(caught.value)


def test_forward_split_through_ngspice(tmp_path):
    """A constant junction with a conductance and a capacitance behind 4 Ohm
    across it, stepped as the forward part grows, read with the bench's
    sign."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the forward split can't be checked through it")
    steps = [(1e-4, 100e-15), (4e-4, 300e-15), (1e-3, 700e-15)]
    reads = []
    for conductance, c_forward in steps:
        reads.append(f"alter rforward = {1 / conductance:g}\nalter cforward = {c_forward:g}")
        for freq in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ):
            reads.append(f"ac lin 1 {freq:.10g} {freq:.10g}\nwrdata branch.txt i(vread)")
    deck = "\n".join([
        "known forward branch for the forward split",
        "vdrive top 0 dc 0 ac 1", "vread bottom 0 dc 0",
        "cfixed top bottom 20f", "rseries top mid 70", "cseries mid bottom 35f",
        "rchannel bottom inner 4", "rforward inner top 1k", "cforward inner top 1p",
        ".control", "set wr_singlescale", "set appendwrite", *reads, ".endc", ".end", ""])
    (tmp_path / "branch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "branch.txt", ndmin=2)
    current = table[:, 1] + 1j * table[:, 2]

    junction = Junction(c_fixed=20e-15, c0=35e-15, phi=0.7, m=0.0, r_series=70.0)
    conductance, c_forward, r_series = split_forward([0.3, 0.4, 0.5], current[::2], current[1::2], junction)
    print(f"ngspice: G {np.round(conductance * 1e3, 5)} mS, C {np.round(c_forward * 1e15, 3)} fF, R {r_series:.4f} Ohm")
    assert conductance == pytest.approx([g for g, _ in steps], rel=1e-3)
    assert c_forward == pytest.approx([c for _, c in steps], rel=1e-3)
    assert r_series == pytest.approx(4.0, rel=1e-3)


def test_garbled_forward_output_fails(tmp_path):
    biases = cap_bench.FORWARD_BIASES_V
    rows = [[freq, bias + 0.01, 0.0] + [1e-6, 1e-4] * 3 for bias in biases
            for freq in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ)]
    np.savetxt(tmp_path / "cap_forward.txt", rows)
    with pytest.raises(BenchError, match="forward biases are not") as caught:
        cap_bench.read_forward(tmp_path / "cap_forward.txt", biases)
    print(caught.value)


# the comparison the bench makes

@pytest.mark.parametrize("part", ["dn", "dp1"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(part, factor):
    """A junction on the pad sized by a factor of 2. The junctions deeper in
    the string reach the pad through Dp1 in series, so they move it less."""
    reference = pad_capacitance(MACRO, AT_VDD, BAND)
    junction = getattr(MACRO, part)
    changed = dataclasses.replace(junction, c_fixed=junction.c_fixed * factor, c0=junction.c0 * factor)
    error = cap_error_pct(pad_capacitance(dataclasses.replace(MACRO, **{part: changed}), AT_VDD, BAND), reference)
    print(f"{part} times {factor}: {error:.2f}%")
    assert error > 15


def swept(macro):
    return np.array([pad_capacitance(macro, bias, cap_bench.BIAS_HZ)[0] for bias in PAD_SWEEP])


@pytest.mark.parametrize("part", ["dp1", "dp2", "dp3"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_forward_charge_factor_of_two_is_caught(part, factor):
    """One string diode's forward charge sized by a factor of 2, read over
    the top of the pad sweep at 6 GHz as the bench reads it."""
    reference = swept(MACRO_FORWARD)
    forward = dataclasses.replace(FORWARD, charge_capacitance=FORWARD.charge_capacitance * factor)
    changed = dataclasses.replace(MACRO_FORWARD, **{part: dataclasses.replace(DP_FORWARD, forward=forward)})
    error = cap_error_pct(swept(changed), reference)
    print(f"{part} forward charge times {factor}: {error:.2f}%")
    assert error > 10


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_forward_conductance_factor_of_two_is_caught(factor):
    """At 6 GHz the channel's conductance is a few percent of the string's
    admittance, so a factor of 2 in it is read in the pad's loss at a low
    frequency."""
    forward = dataclasses.replace(FORWARD, spec_current=FORWARD.spec_current * factor)
    changed = dataclasses.replace(MACRO_FORWARD, dp1=dataclasses.replace(DP_FORWARD, forward=forward))
    reference, moved = (pad_admittance(macro, PAD_SWEEP[-1], 1e8)[0] for macro in (MACRO_FORWARD, changed))
    print(f"Dp1 conductance times {factor}: loss at 0.1 GHz {reference.real * 1e6:.4g} uS to {moved.real * 1e6:.4g} uS")
    assert abs(moved.real / reference.real - 1) > 0.15


def test_no_forward_part_is_caught():
    """Without the forward part the model stays near 53 fF where the macro
    rises to 147 fF at 2 VDD."""
    error = cap_error_pct(swept(MACRO), swept(MACRO_FORWARD))
    print(f"without the forward part: {error:.1f}%")
    assert error > 50


def test_sign_flip_is_caught():
    reference = pad_capacitance(MACRO, AT_VDD, BAND)
    assert cap_error_pct(-reference, reference) == pytest.approx(200.0)


def test_unchanged_model_reads_zero():
    reference = pad_capacitance(MACRO, AT_VDD, BAND)
    assert cap_error_pct(reference, reference) == 0


@pytest.mark.parametrize("model", [[1.2, 1.0, 1.0], [1.0, 1.0, 1.2], [0.8, 1.0, 1.0], [1.0, 1.0, 0.8]])
def test_error_takes_the_worst_point_either_way(model):
    assert cap_error_pct(model, [1.0, 1.0, 1.0]) == pytest.approx(20.0)


@pytest.mark.parametrize("model, reference", [([1.0, 1.0], [1.0, 1.0, 1.0]), ([1.0, 1.0], [1.0, 0.0]),
                                              ([1.0, float("nan")], [1.0, 1.0]), ([], [])])
def test_error_refuses_bad_input(model, reference):
    with pytest.raises(BenchError):
        cap_error_pct(model, reference)


# simulation outputs

def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError, match="no such simulation output"):
        cap_bench.read_branches(tmp_path / "branches.txt", cap_bench.JUNCTION_BIASES_V)


@pytest.mark.parametrize("case, message", [("model_branches_garbled.txt", "not a table of numbers"),
                                           ("model_branches_short.txt", "holds 2 rows of 23 columns")])
def test_garbled_junction_output_fails(case, message):
    with pytest.raises(BenchError, match=message) as caught:
        cap_bench.read_branches(CASES / case, cap_bench.JUNCTION_BIASES_V)
    print(caught.value)


@pytest.mark.parametrize("case, message", [("model_macro_bias_nan.txt", "not a number"),
                                           ("model_macro_bias_shifted.txt", "pad biases are not")])
def test_garbled_pad_sweep_fails(case, message):
    with pytest.raises(BenchError, match=message) as caught:
        cap_bench.read_macro_bias(CASES / case, np.linspace(0, 2.4, 17))
    print(caught.value)


def test_ngspice_error_in_log_fails(tmp_path):
    (tmp_path / "deck.log").write_text("Warning: Model issue on line 232 :\nUnknown model type psp103va - ignored\n")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(BenchError, match="Unknown model type") as caught:
        spice_bench.finish_ngspice(tmp_path, "deck.sp", process)
    print(caught.value)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "crowbar_pad.cap_bench"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    print(run.stderr.strip())
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert " = " not in run.stdout


# wrapper

def test_wrapper_is_read():
    wrapper = spice_bench.read_wrapper(CASES / "model_wrapper.spice")
    print(wrapper)
    assert wrapper == {"r_bus": 0.7, "r_vdd": pytest.approx(0.3), "well_model": "dsub_2kv_mod",
                       "well_area": 100.0, "well_perimeter": 40.0}


@pytest.mark.parametrize("case, message", [("model_wrapper_wells_differ.spice", "junctions differ"),
                                           ("model_wrapper_bus_moved.spice", "no rbus between PAD and PADC"),
                                           ("model_wrapper_missing.spice", "no such wrapper")])
def test_wrapper_the_model_cannot_hold_fails(case, message):
    with pytest.raises(BenchError, match=message) as caught:
        spice_bench.read_wrapper(CASES / case)
    print(caught.value)

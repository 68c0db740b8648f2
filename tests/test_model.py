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
from crowbar_pad.cap_bench import (cap_error_pct, compare, fit_forward, fit_junction, forward_rest, own_capacitance,
                                   real_error_pct, series_resistance, worst_error_pct)
from crowbar_pad.model import (Bias, Forward, Junction, Macro, StringDiode, pad_admittance, pad_capacitance,
                               port_admittance)
from crowbar_pad.model.capacitance import depletion_law, smooth_limit
from crowbar_pad.rf import capacitance
from crowbar_pad.spice_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = np.linspace(3.1e9, 10.6e9, 16)
Z0 = 50.0

# rounded from the fit of the model bench at tt
DN = Junction(c_fixed=19.3e-15, c0=8.7e-15, phi=0.84, m=0.26, r_series=148.0, fixed_slope=-0.36e-15)
DP = Junction(c_fixed=31.7e-15, c0=38.6e-15, phi=0.75, m=0.34, r_series=49.6, fixed_slope=-0.045e-15)
WELL = Junction(c_fixed=0.0, c0=73.4e-15, phi=0.455, m=0.5, r_series=0.0065)
MACRO = Macro(dn=DN, dp1=DP, dp2=DP, dp3=DP, well=WELL, r_bus=0.5, r_vdd=0.2)
AT_VDD = Bias(pad_v=1.2, w1_v=1.174, w2_v=1.164, vdd_v=1.2)

# the string diodes' forward part at tt, and the top of the pad sweep at 6 GHz
# with the wells where the macro's operating point puts them
DIODE = StringDiode(spec_current=15.3e-6, spec_power=0.94, pinch_v=-0.428, pinch_slope=3.2e-4, pinch_curvature=5.4,
                    slope_factor=1.002, junction_current=5.7e-18, junction_gap_ev=1.11)
FORWARD = Forward(channel=DIODE, temp_c=27.0, charge_capacitance=1.67e-12, slow_share=0.26, r_slow=67.0)
DP_FORWARD = dataclasses.replace(DP, forward=FORWARD)
MACRO_FORWARD = dataclasses.replace(MACRO, dp1=DP_FORWARD, dp2=DP_FORWARD, dp3=DP_FORWARD)
PAD_SWEEP = [Bias(1.95, 1.7, 1.45, 1.2), Bias(2.1, 1.8, 1.5, 1.2), Bias(2.25, 1.9, 1.55, 1.2), Bias(2.4, 2.0, 1.6, 1.2)]


def capacitance_of(branches, freq):
    return capacitance(freq, port_admittance(branches, "PAD"))


def s11_of(y):
    return (1 - Z0 * y) / (1 + Z0 * y)


# the depletion law

def test_bend_follows_below_and_holds_above_its_limit():
    value, slope = smooth_limit(np.array([-3.0, 0.0, 0.4, 3.0, 30.0]), 0.5, 0.05)
    print("bent:", np.round(value, 5), "slope:", np.round(slope, 5))
    assert value[0] == pytest.approx(-3.0, rel=2e-3)
    assert value[1] == 0.0
    assert value[-1] == pytest.approx(0.5, rel=1e-3)
    assert slope[0] == pytest.approx(1.0, abs=2e-3) and slope[-1] == pytest.approx(0.0, abs=1e-3)

    # the slope is the value's derivative
    x = np.array([-1.0, 0.2, 0.45, 0.5, 0.55, 1.0])
    step = 1e-7
    numeric = (smooth_limit(x + step, 0.5, 0.05)[0] - smooth_limit(x - step, 0.5, 0.05)[0]) / (2 * step)
    assert smooth_limit(x, 0.5, 0.05)[1] == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("v_reverse", [2.4, 3.0, 10.0])
def test_depletion_law_in_reverse(v_reverse):
    law = float(depletion_law(v_reverse, 38.6, 0.75, 0.34))
    plain = 38.6 / (1 + v_reverse / 0.75) ** 0.34
    print(f"{v_reverse} V reverse: law {law:.5f} fF, C0 / (1 + V/phi)^m {plain:.5f} fF")
    assert law == pytest.approx(plain, rel=3e-3)


def test_depletion_law_far_forward_holds_twice_c0():
    law = depletion_law(np.array([-0.3, -0.6, -2.0, -10.0]), 38.6, 0.75, 0.34)
    print("forward 0.3, 0.6, 2 and 10 V:", np.round(law, 3))
    assert np.all(np.diff(law) > 0)
    assert law[-1] == pytest.approx(2 * 38.6, rel=1e-3)


# networks with a known answer

@pytest.mark.parametrize("v_reverse", [0.0, 0.6, 2.4])
def test_single_junction_at_low_frequency(v_reverse):
    freq = np.array([1e6])
    measured = capacitance_of([("PAD", None, DP.admittance(freq, v_reverse))], freq)[0]
    expected = DP.c_fixed + DP.fixed_slope * v_reverse + depletion_law(v_reverse, DP.c0, DP.phi, DP.m)
    print(f"{v_reverse} V reverse: {measured * 1e15:.4f} fF, sum of parts {expected * 1e15:.4f} fF")
    assert measured == pytest.approx(expected, rel=1e-6)


def test_single_junction_follows_rc():
    junction = Junction(c_fixed=0.0, c0=40e-15, phi=0.7, m=0.4, r_series=200.0)
    c_zero = float(junction.depletion(0.0))
    freq = np.array([1e9, 10e9, 20e9, 100e9])
    omega_rc = 2 * np.pi * freq * junction.r_series * c_zero
    measured = port_admittance([("PAD", None, junction.admittance(freq, 0.0))], "PAD")
    print("C over C(0):", np.round(capacitance(freq, measured) / c_zero, 4))

    # C / (1 + (wRC)^2) and w^2 R C^2 / (1 + (wRC)^2)
    assert capacitance(freq, measured) == pytest.approx(c_zero / (1 + omega_rc ** 2), rel=1e-9)
    assert measured.real == pytest.approx(omega_rc ** 2 / junction.r_series / (1 + omega_rc ** 2), rel=1e-9)


def test_series_pair():
    first = Junction(c_fixed=30e-15, c0=0.0, phi=0.7, m=0.4, r_series=0.0)
    second = Junction(c_fixed=90e-15, c0=0.0, phi=0.7, m=0.4, r_series=0.0)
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
        return Junction(c_fixed=2e-15, c0=c0, phi=0.7, m=0.4, r_series=0.0, fixed_slope=-0.5e-15)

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


# forward part of a string diode

@pytest.mark.parametrize("v_forward", [0.25, 0.35, 0.44, 0.6])
@pytest.mark.parametrize("freq", [1e8, 6e9])
def test_single_forward_junction(v_forward, freq):
    omega = 2 * np.pi * freq
    conductance = float(DIODE.conductance(v_forward, 27.0))
    charge = FORWARD.charge_capacitance * float(DIODE.charge_slope(v_forward, 27.0))
    slow = FORWARD.slow_share * charge
    c_depletion = DP.depletion(-v_forward)
    expected = (1j * omega * (DP.c_fixed - DP.fixed_slope * v_forward
                              + c_depletion / (1 + 1j * omega * DP.r_series * c_depletion))
                + conductance + 1j * omega * (charge - slow) + 1j * omega * slow / (1 + 1j * omega * 67.0 * slow))
    measured = port_admittance([("PAD", None, DP_FORWARD.admittance(np.array([freq]), -v_forward))], "PAD")[0]
    print(f"{v_forward} V forward at {freq / 1e9:g} GHz: G {conductance * 1e3:.4g} mS, "
          f"C {charge * 1e15:.4g} fF, Y {measured * 1e3:.4g} mS")
    assert measured.real == pytest.approx(expected.real, rel=1e-9)
    assert measured.imag == pytest.approx(expected.imag, rel=1e-9)


def test_forward_part_takes_the_channel_law_at_its_temperature():
    hot = dataclasses.replace(FORWARD, temp_c=85.0)
    v_forward = np.array([0.3, 0.44])
    print("G at 27 C and 85 C:", FORWARD.conductance(v_forward), hot.conductance(v_forward))
    assert FORWARD.conductance(v_forward) == pytest.approx(DIODE.conductance(v_forward, 27.0), rel=1e-12)
    assert hot.conductance(v_forward) == pytest.approx(DIODE.conductance(v_forward, 85.0), rel=1e-12)
    assert np.all(hot.conductance(v_forward) > 1.5 * FORWARD.conductance(v_forward))


def test_slow_share_rolls_off_with_frequency():
    low, high = (FORWARD.admittance(freq, 0.45) for freq in (1e8, 1e12))
    charge = FORWARD.capacitance(0.45)
    print(f"C at 0.1 GHz {low.imag / (2 * np.pi * 1e8) * 1e15:.2f} fF, at 1 THz "
          f"{high.imag / (2 * np.pi * 1e12) * 1e15:.2f} fF, Ct s {charge * 1e15:.2f} fF")
    assert low.imag / (2 * np.pi * 1e8) == pytest.approx(charge, rel=1e-4)
    assert high.imag / (2 * np.pi * 1e12) == pytest.approx((1 - FORWARD.slow_share) * charge, rel=0.01)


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

def known_junction_runs(junction, biases):
    return (junction.admittance(cap_bench.LOW_HZ, np.asarray(biases)),
            junction.admittance(cap_bench.SPLIT_HZ, np.asarray(biases)))


@pytest.mark.parametrize("resistance", [49.8, 199.0])
def test_series_resistance_known_answer(resistance):
    c_junction = np.array([5e-15, 10e-15, 20e-15, 40e-15])
    omega = 2 * np.pi * cap_bench.SPLIT_HZ

    def loss(r_series):
        return r_series * c_junction ** 2 / (1 + (omega * r_series * c_junction) ** 2)

    found = series_resistance(loss(resistance), c_junction)
    print(f"{resistance} Ohm reads", np.round(found, 6))
    assert found == pytest.approx(resistance, rel=1e-9)
    assert series_resistance(loss(2 * resistance), c_junction) == pytest.approx(2 * resistance, rel=1e-9)


@pytest.mark.parametrize("loss, c_junction, message", [(-1e-28, 20e-15, "no loss"), (1e-28, 0.0, "no loss"),
                                                       (1e-20, 20e-15, "more than its own capacitance")])
def test_series_resistance_refuses_what_no_resistance_gives(loss, c_junction, message):
    with pytest.raises(BenchError, match=message) as caught:
        series_resistance([loss], [c_junction])
    print(caught.value)


@pytest.mark.parametrize("junction", [DN, DP], ids=["dn", "dp"])
def test_fit_recovers_a_known_junction(junction):
    biases = np.array(cap_bench.junction_biases(1.32))
    forward = np.array(cap_bench.FORWARD_BIASES_V)
    fitted, moves_pct, loss_pct = fit_junction(biases, *known_junction_runs(junction, biases),
                                               junction.depletion(biases), "known", forward,
                                               junction.depletion(-forward))
    print(fitted, f"R moves by {moves_pct:.2g}%, loss within {loss_pct:.2g}%")
    for name in ("c0", "phi", "m", "r_series", "c_fixed", "fixed_slope"):
        assert getattr(fitted, name) == pytest.approx(getattr(junction, name), rel=1e-3), name
    assert moves_pct < 1e-6 and loss_pct < 1e-3


def test_fit_sees_a_doubled_series_resistance():
    biases = np.array(cap_bench.JUNCTION_BIASES_V)
    fitted, _, _ = fit_junction(biases, *known_junction_runs(dataclasses.replace(DP, r_series=2 * DP.r_series), biases),
                                DP.depletion(biases), "doubled")
    print(f"doubled R reads {fitted.r_series:.3f} Ohm")
    assert fitted.r_series == pytest.approx(2 * DP.r_series, rel=1e-6)


def test_a_resistance_that_moves_with_bias_fails():
    """R falling from 100 to 50 Ohm over the sweep is not one resistance."""
    biases = np.array(cap_bench.JUNCTION_BIASES_V)
    runs = [dataclasses.replace(DP, r_series=100.0 - 50.0 * bias / 3.0) for bias in biases]
    low = np.array([run.admittance(cap_bench.LOW_HZ, bias) for run, bias in zip(runs, biases)])
    split = np.array([run.admittance(cap_bench.SPLIT_HZ, bias) for run, bias in zip(runs, biases)])
    with pytest.raises(BenchError, match="the series resistance moves by 3.*% with bias") as caught:
        fit_junction(biases, low, split, DP.depletion(biases), "moving")
    print(caught.value)


def test_own_capacitance_undoes_the_swapped_names():
    """Below zero bias the tested junction is reported under the other
    terminal's name, and the other one stays at its zero-bias value."""
    tested = np.array([39.0, 73.5, 73.5])
    other = np.array([73.5, 36.6, 34.7])
    assert own_capacitance(tested, other, 73.5) == pytest.approx([39.0, 36.6, 34.7])


def test_junction_probes_put_the_tested_terminal_first():
    """In the case's core Dn and Dp1 to Dp2 have their anode junction on the
    drain and Dp3 on the source."""
    devices = spice_bench.find_devices(spice_bench.read_core(CASES / "leak_core.spice"))
    probes = cap_bench.junction_caps(cap_bench.junction_devices(devices), cap_bench.BRANCH_CORES).split()
    print("\n".join(probes))
    assert probes == ["$&@n.xn.x7.nsg13_hv_nmos[cjd]", "$&@n.xn.x7.nsg13_hv_nmos[cjs]",
                      "$&@n.x1.x40.nsg13_hv_pmos[cjd]", "$&@n.x1.x40.nsg13_hv_pmos[cjs]",
                      "$&@n.x2.x41.nsg13_hv_pmos[cjd]", "$&@n.x2.x41.nsg13_hv_pmos[cjs]",
                      "$&@n.x3.x12.nsg13_hv_pmos[cjs]", "$&@n.x3.x12.nsg13_hv_pmos[cjd]"]


def test_a_diode_with_both_terminals_off_its_bulk_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "leak_core.spice").read_text().replace("X12 VDD VDD W2 VDD", "X12 VDD VDD W2 W1"))
    devices = spice_bench.find_devices(spice_bench.read_core(netlist))
    with pytest.raises(BenchError, match="2 of its drain and source are off its bulk") as caught:
        cap_bench.junction_caps(cap_bench.junction_devices(devices), cap_bench.BRANCH_CORES)
    print(caught.value)


def test_garbled_junction_capacitance_fails(tmp_path):
    biases = cap_bench.JUNCTION_BIASES_V
    rows = [[bias] + [7e-15, 4e-15] * 4 for bias in biases]
    rows[3][5] = -1e-15
    np.savetxt(tmp_path / "own.txt", rows)
    with pytest.raises(BenchError, match="not positive") as caught:
        cap_bench.read_own(tmp_path / "own.txt", biases, cap_bench.MOS_JUNCTIONS)
    print(caught.value)
    np.savetxt(tmp_path / "own.txt", rows[:-1])
    with pytest.raises(BenchError, match="holds 8 rows"):
        cap_bench.read_own(tmp_path / "own.txt", biases, cap_bench.MOS_JUNCTIONS)


def test_loss_through_ngspice(tmp_path):
    """A fixed capacitor beside a resistor and a capacitor stepped as a
    depletion part falls, held at both ends as the bench holds each
    junction, read with the bench's sign."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the loss can't be checked through it")
    steps = [(0.0, 40e-15, 20e-15), (1.0, 30e-15, 19.6e-15), (2.0, 25e-15, 19.2e-15), (3.0, 22e-15, 18.8e-15)]
    reads = []
    for _, c_series, c_fixed in steps:
        reads.append(f"alter cseries = {c_series:g}\nalter cfixed = {c_fixed:g}")
        for freq in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ):
            reads.append(f"ac lin 1 {freq:.10g} {freq:.10g}\nwrdata branch.txt i(vread)")
    deck = "\n".join([
        "known branch for the loss",
        "vdrive top 0 dc 0 ac 1", "vread bottom 0 dc 0",
        "cfixed top bottom 20f", "rseries top mid 70", "cseries mid bottom 40f",
        ".control", "set wr_singlescale", "set appendwrite", *reads, ".endc", ".end", ""])
    (tmp_path / "branch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "branch.txt", ndmin=2)
    current = table[:, 1] + 1j * table[:, 2]
    omega = 2 * np.pi * cap_bench.SPLIT_HZ
    found = series_resistance(np.real(current[1::2]) / omega ** 2, [c for _, c, _ in steps])
    total = np.imag(current[::2]) / (2 * np.pi * cap_bench.LOW_HZ)
    print(f"ngspice: R {np.round(found, 4)} Ohm, total {np.round(total * 1e15, 4)} fF")
    assert found == pytest.approx(70.0, rel=1e-3)
    assert total == pytest.approx([c + f for _, c, f in steps], rel=1e-4)


def known_forward_runs(forward=FORWARD, junction=DP):
    biases = np.array(cap_bench.FORWARD_BIASES_V)
    part = dataclasses.replace(junction, forward=forward)
    return biases, part.admittance(cap_bench.LOW_HZ, -biases), part.admittance(cap_bench.SPLIT_HZ, -biases)


def test_fit_recovers_a_known_forward_part():
    biases, low, split = known_forward_runs()
    fitted, conductance_pct, susceptance_pct, loss_pct = fit_forward(biases, low, split, DP, DIODE, 27.0, "known")
    print(fitted, f"conductance within {conductance_pct:.2g}%, susceptance within {susceptance_pct:.2g}%, "
          f"loss within {loss_pct:.2g}%")
    for name in ("charge_capacitance", "slow_share", "r_slow"):
        assert getattr(fitted, name) == pytest.approx(getattr(FORWARD, name), rel=0.01), name
    assert max(conductance_pct, susceptance_pct, loss_pct) < 0.5


def test_forward_fit_reads_a_doubled_conductance():
    """The conductance is the channel law's, so a block run with twice the
    channel's conductance shows as a conductance error of 50%."""
    doubled = dataclasses.replace(DIODE, spec_current=2 * DIODE.spec_current)
    biases, low, split = known_forward_runs(dataclasses.replace(FORWARD, channel=doubled))
    _, conductance_pct, _, _ = fit_forward(biases, low, split, DP, DIODE, 27.0, "doubled")
    print(f"doubled channel: conductance within {conductance_pct:.3g}%")
    assert conductance_pct == pytest.approx(50.0, rel=0.01)


def test_forward_fit_refuses_a_diode_that_does_not_conduct():
    biases = np.array(cap_bench.FORWARD_BIASES_V)
    low, split = (DP.admittance(f, -biases) for f in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ))
    with pytest.raises(BenchError, match="too few forward biases show the channel") as caught:
        fit_forward(biases, low, split, DP, DIODE, 27.0, "dead")
    print(caught.value)


def test_forward_rest_through_ngspice(tmp_path):
    """A known junction network with a conductance and a capacitance across
    it, stepped as the forward part grows, read with the bench's sign, and
    the junction taken back out."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the forward split can't be checked through it")
    junction = Junction(c_fixed=20e-15, c0=35e-15, phi=0.7, m=1e-9, r_series=70.0)
    c_series = float(junction.depletion(0.0))
    steps = [(1e-4, 100e-15), (4e-4, 300e-15), (1e-3, 700e-15)]
    reads = []
    for conductance, c_forward in steps:
        reads.append(f"alter rforward = {1 / conductance:g}\nalter cforward = {c_forward:g}")
        for freq in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ):
            reads.append(f"ac lin 1 {freq:.10g} {freq:.10g}\nwrdata branch.txt i(vread)")
    deck = "\n".join([
        "known forward branch for the forward split",
        "vdrive top 0 dc 0 ac 1", "vread bottom 0 dc 0",
        "cfixed top bottom 20f", "rseries top mid 70", f"cseries mid bottom {c_series:.10g}",
        "rforward bottom top 1k", "cforward bottom top 1p",
        ".control", "set wr_singlescale", "set appendwrite", *reads, ".endc", ".end", ""])
    (tmp_path / "branch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "branch.txt", ndmin=2)
    current = table[:, 1] + 1j * table[:, 2]

    rest_low, rest_split = forward_rest(np.zeros(3), current[::2], current[1::2], junction)
    print(f"ngspice: G {np.round(rest_low.real * 1e3, 5)} mS, "
          f"C {np.round(rest_split.imag / (2 * np.pi * cap_bench.SPLIT_HZ) * 1e15, 3)} fF")
    assert rest_low.real == pytest.approx([g for g, _ in steps], rel=1e-3)
    assert rest_split.real == pytest.approx([g for g, _ in steps], rel=1e-3)
    assert rest_low.imag / (2 * np.pi * cap_bench.LOW_HZ) == pytest.approx([c for _, c in steps], rel=1e-3)
    assert rest_split.imag / (2 * np.pi * cap_bench.SPLIT_HZ) == pytest.approx([c for _, c in steps], rel=1e-3)


def test_garbled_forward_output_fails(tmp_path):
    biases = cap_bench.FORWARD_BIASES_V
    rows = [[freq, bias + 0.01, 0.0] + [1e-6, 1e-4] * 3 for bias in biases
            for freq in (cap_bench.LOW_HZ, cap_bench.SPLIT_HZ)]
    np.savetxt(tmp_path / "cap_forward.txt", rows)
    with pytest.raises(BenchError, match="forward biases are not") as caught:
        cap_bench.read_forward(tmp_path / "cap_forward.txt", biases)
    print(caught.value)


def test_a_failed_fit_makes_the_bench_exit_non_zero(tmp_path, capsys):
    """The bench's error path with no block runs to fit."""
    def fit_nothing():
        cap_bench.fit_model(tmp_path, 1.2, 27.0, {"r_bus": 0.5, "r_vdd": 0.2})

    status = spice_bench.bench_main(fit_nothing)
    print(capsys.readouterr().err.strip())
    assert status == 1


# the figures the bench prints

@pytest.mark.parametrize("part", ["dn", "dp1"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(part, factor):
    """A junction on the pad sized by a factor of 2. The junctions deeper in
    the string reach the pad through Dp1 in series, so they move it less."""
    reference = pad_capacitance(MACRO, AT_VDD, BAND)
    junction = getattr(MACRO, part)
    changed = dataclasses.replace(junction, c_fixed=junction.c_fixed * factor, c0=junction.c0 * factor,
                                  fixed_slope=junction.fixed_slope * factor)
    error = cap_error_pct(pad_capacitance(dataclasses.replace(MACRO, **{part: changed}), AT_VDD, BAND), reference)
    print(f"{part} times {factor}: {error:.2f}%")
    assert error > 15


def swept(macro):
    return np.array([pad_capacitance(macro, bias, cap_bench.BIAS_HZ)[0] for bias in PAD_SWEEP])


@pytest.mark.parametrize("part", ["dp1", "dp2", "dp3"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_forward_charge_factor_of_two_is_caught(part, factor):
    """One string diode's forward charge sized by a factor of 2, read over
    the top of the pad sweep at 6 GHz as the bench reads it, moves the
    figure past the bias row's limit of 5%."""
    reference = swept(MACRO_FORWARD)
    forward = dataclasses.replace(FORWARD, charge_capacitance=FORWARD.charge_capacitance * factor)
    changed = dataclasses.replace(MACRO_FORWARD, **{part: dataclasses.replace(DP_FORWARD, forward=forward)})
    error = cap_error_pct(swept(changed), reference)
    print(f"{part} forward charge times {factor}: {error:.2f}%")
    assert error > 5


def test_no_forward_part_is_caught():
    """Without the forward part the model stays near 66 fF where the macro
    rises past 160 fF at 2 VDD."""
    error = cap_error_pct(swept(MACRO), swept(MACRO_FORWARD))
    print(f"without the forward part: {error:.1f}%")
    assert error > 50


def test_real_error_known_answer():
    """Dp1 carries most of the pad's loss at VDD, so its resistance times
    1.25 moves Re(Y11) by 10 to 25%, and the rest of the loss, Dn's, the
    wells' and the bus's, stays as it was."""
    changed = dataclasses.replace(MACRO, dp1=dataclasses.replace(DP, r_series=1.25 * DP.r_series))
    reference = pad_admittance(MACRO, AT_VDD, BAND)
    error = real_error_pct(pad_admittance(changed, AT_VDD, BAND), reference)
    print(f"Dp1's R times 1.25: Re(Y11) off by {error:.2f}%")
    assert 10 < error < 25
    assert real_error_pct(reference, reference) == 0
    assert real_error_pct(2 * reference, reference) == pytest.approx(100.0)
    assert real_error_pct(reference / 2, reference) == pytest.approx(50.0)


def test_real_error_sign_flip():
    reference = pad_admittance(MACRO, AT_VDD, BAND)
    assert real_error_pct(-reference, reference) == pytest.approx(200.0)
    with pytest.raises(BenchError, match="conductance of the macro or the model is not a positive number"):
        real_error_pct(reference, -reference)


@pytest.mark.parametrize("model, reference", [([1.2, 1.0, 1.0], [1.0, 1.0, 1.0]), ([1.0, 1.0, 1.2], [1.0, 1.0, 1.0]),
                                              ([0.8, 1.0, 1.0], [1.0, 1.0, 1.0]), ([1.0, 1.0, 0.8], [1.0, 1.0, 1.0]),
                                              ([1.0, 1.2], [1.0, 1.0]), ([1.2, 1.0], [1.0, 1.0])])
def test_error_takes_the_worst_point_either_way(model, reference):
    assert cap_error_pct(model, reference) == pytest.approx(20.0)
    assert real_error_pct(model, reference) == pytest.approx(20.0)


@pytest.mark.parametrize("model, reference", [([1.0, 1.0], [1.0, 1.0, 1.0]), ([1.0, 1.0], [1.0, 0.0]),
                                              ([1.0, float("nan")], [1.0, 1.0]), ([], [])])
def test_error_refuses_bad_input(model, reference):
    with pytest.raises(BenchError):
        worst_error_pct(model, reference, "capacitance")


def write_block_runs(folder, macro, vdd, scale=1.0):
    """macro_bias.txt and pad.s1p of a known macro, its admittance times
    scale, with the wells at the pad sweep's own biases."""
    pads = cap_bench.pad_sweep(vdd)
    wells = [(pad + 0.01, pad + 0.02) if pad < vdd else (vdd + 2 * (pad - vdd) / 3, vdd + (pad - vdd) / 3)
             for pad in pads]
    rows = []
    for pad, (w1, w2) in zip(pads, wells):
        y = scale * pad_admittance(macro, Bias(pad, w1, w2, vdd), cap_bench.BIAS_HZ)[0]
        rows.append([pad, w1, w2, y.real, y.imag])
    np.savetxt(folder / cap_bench.MACRO_BIAS, rows)
    at_vdd = cap_bench.PAD_STEPS // 2
    y = scale * pad_admittance(macro, Bias(vdd, *wells[at_vdd], vdd), BAND)
    lines = [f"# Hz S RI R {Z0:g}"] + [f"{f:.10g} {s.real:.15g} {s.imag:.15g}" for f, s in zip(BAND, s11_of(y))]
    (folder / cap_bench.PAD_PORT).write_text("\n".join(lines) + "\n")


def test_compare_reads_a_known_macro_as_exact(tmp_path):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2)
    result = compare(tmp_path, MACRO_FORWARD, 1.2)
    print(f"cap {result.cap_error_pct:.2e}%, bias {result.bias_error_pct:.2e}%, real {result.real_error_pct:.2e}%")
    assert max(result.cap_error_pct, result.bias_error_pct, result.real_error_pct) < 1e-6
    assert result.pad_biases[cap_bench.PAD_STEPS // 2] == pytest.approx(1.2)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_compare_reads_a_factor_of_two(tmp_path, scale):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2, scale)
    result = compare(tmp_path, MACRO_FORWARD, 1.2)
    expected = abs(1 / scale - 1) * 100
    print(f"macro times {scale}: cap {result.cap_error_pct:.4f}%, bias {result.bias_error_pct:.4f}%, "
          f"real {result.real_error_pct:.4f}%")
    for figure in (result.cap_error_pct, result.bias_error_pct, result.real_error_pct):
        assert figure == pytest.approx(expected, rel=1e-6)


def test_compare_refuses_a_sign_flipped_macro(tmp_path):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2, -1.0)
    with pytest.raises(BenchError, match="not a positive number") as caught:
        compare(tmp_path, MACRO_FORWARD, 1.2)
    print(caught.value)


@pytest.mark.parametrize("missing", [cap_bench.MACRO_BIAS, cap_bench.PAD_PORT])
def test_compare_without_a_block_run_fails(tmp_path, missing):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2)
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError, match="no such") as caught:
        compare(tmp_path, MACRO_FORWARD, 1.2)
    print(caught.value)


def test_compare_with_a_garbled_port_fails(tmp_path):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2)
    (tmp_path / cap_bench.PAD_PORT).write_text("# Hz S RI R 50\n3.1e9 0.99 nan\n10.6e9 0.9 -0.3\n")
    with pytest.raises(BenchError, match="not a number") as caught:
        compare(tmp_path, MACRO_FORWARD, 1.2)
    print(caught.value)


def test_compare_with_a_port_outside_the_band_fails(tmp_path):
    write_block_runs(tmp_path, MACRO_FORWARD, 1.2)
    (tmp_path / cap_bench.PAD_PORT).write_text("# Hz S RI R 50\n1e9 0.99 -0.1\n2e9 0.98 -0.2\n")
    with pytest.raises(BenchError, match="no point in the band") as caught:
        compare(tmp_path, MACRO_FORWARD, 1.2)
    print(caught.value)


# simulation outputs

def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError, match="no such simulation output"):
        cap_bench.read_branches(tmp_path / "branches.txt", cap_bench.JUNCTION_BIASES_V)


def test_junction_biases_take_in_vdd():
    print(cap_bench.junction_biases(1.08), cap_bench.junction_biases(1.2))
    assert 1.08 in cap_bench.junction_biases(1.08) and 1.32 in cap_bench.junction_biases(1.32)
    assert cap_bench.junction_biases(1.2) == cap_bench.JUNCTION_BIASES_V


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

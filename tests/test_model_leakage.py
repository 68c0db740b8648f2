# Leakage and clamp turn-on parts of the model

from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

from crowbar_pad.model import (REFERENCE_C, Clamp, Inverter, LeakageTerm, RailRamp, StringBranch,
                               StringReverse, Transistor, Trigger, WellJunction, channel_law, cold_start, detector_tau,
                               gate_hold, gate_lag, gate_release, junction_law, sine_mean, standby_current,
                               swing_current, thermal_voltage, tunneling_law, well_bias)
from crowbar_pad.leakage_bench import (FIT_TEMPS_C, RELEASE_DECK, SWING_DECK, fit_channel_law, fit_clamp,
                                       fit_junction_law, fit_string_reverse, fit_tunneling_law,
                                       fit_well_junction, fit_well_law, fit_transistor, read_device_sweep,
                                       read_lag_ramp, read_lag_run, read_reverse, read_standby,
                                       read_trigger_matrix, release_source, standby_terms, trigger_chain)
from crowbar_pad.spice_bench import (TEMPLATES, BenchError, bench_deck, fill, find_devices, inverter_lines,
                                     read_core, read_figure, read_numbers)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPS = np.array(FIT_TEMPS_C, dtype=float)

# the kit's n-well diode card dsub_2kv_mod (is 1.7e-16 A per um2, xti 3,
# eg 1.11 eV) on the drawn well of 595.85 um2
WELL_IS = 1.7e-16 * 595.85
WELL_IS_85C = 1.7952e-10


def near(expected, rel):
    """pytest.approx without its absolute floor of 1e-12, which would pass any
    current below a picoampere."""
    return pytest.approx(expected, rel=rel, abs=0)


class ExponentialDiode:
    """I0 (exp(V/Vs) - 1), whatever the temperature."""

    def __init__(self, current, scale_v):
        self.current_a = current
        self.scale_v = scale_v

    def current(self, v_forward, temp_c):
        return self.current_a * np.expm1(np.asarray(v_forward) / self.scale_v)


# temperature laws with a known answer

def test_junction_law_at_reference_returns_its_saturation_current():
    value = junction_law(REFERENCE_C, 2.5e-13, 1.11)
    print(f"junction law at {REFERENCE_C} C: {value:.6g} A")
    assert value == near(2.5e-13, rel=1e-12)
    assert junction_law(REFERENCE_C, 2.5e-13, 1.11, floor=3e-12) == near(3.25e-12, rel=1e-12)


def test_junction_law_follows_the_kit_well_diode_to_85c():
    value = junction_law(85.0, WELL_IS, 1.11)
    print(f"n-well junction at 85 C: {value:.5g} A, worked by hand {WELL_IS_85C:.5g} A")
    assert value == near(WELL_IS_85C, rel=1e-3)
    assert junction_law(85.0, 2 * WELL_IS, 1.11) != near(WELL_IS_85C, rel=0.1)


def test_channel_and_tunneling_laws_at_reference_and_their_powers():
    assert channel_law(REFERENCE_C, 4e-8, 9.5, 0.13) == near(4e-8, rel=1e-12)
    assert tunneling_law(REFERENCE_C, 2e-9, 2.2) == near(2e-9, rel=1e-12)

    # twice the absolute temperature with no activation energy is 2^p
    doubled = 2 * (REFERENCE_C + 273.15) - 273.15
    print(f"channel law at {doubled:.2f} C, E = 0: {channel_law(doubled, 1.0, 3.0, 0.0):.6g}")
    assert channel_law(doubled, 1.0, 3.0, 0.0) == near(8.0, rel=1e-12)
    assert tunneling_law(doubled, 1.0, 2.0) == near(4.0, rel=1e-12)


# fits of the laws

def test_channel_fit_recovers_its_law_and_sees_a_doubled_current():
    currents = channel_law(TEMPS, 6e-8, 9.6, 0.135)
    fit = fit_channel_law(TEMPS, currents)
    print(f"channel fit: {fit}")
    assert fit["current"] == near(6e-8, rel=1e-9)
    assert fit["power"] == near(9.6, rel=1e-9)
    assert fit["energy_ev"] == near(0.135, rel=1e-9)

    doubled = fit_channel_law(TEMPS, 2 * currents)
    assert doubled["current"] == near(1.2e-7, rel=1e-9)
    assert doubled["power"] == near(9.6, rel=1e-9)


def test_tunneling_and_junction_fits_recover_their_laws():
    tunneling = fit_tunneling_law(TEMPS, tunneling_law(TEMPS, 1.2e-9, 2.8))
    junction = fit_junction_law(TEMPS, junction_law(TEMPS, 1.7e-12, 0.56))
    print(f"tunnelling fit: {tunneling}, junction fit: {junction}")
    assert tunneling["current"] == near(1.2e-9, rel=1e-9)
    assert tunneling["power"] == near(2.8, rel=1e-9)
    assert junction["current"] == near(1.7e-12, rel=1e-9)
    assert junction["energy_ev"] == near(0.56, rel=1e-9)


def test_well_fit_separates_its_floor():
    currents = junction_law(TEMPS, 3 * WELL_IS, 1.11, floor=3.6e-12)
    fit = fit_well_law(TEMPS, currents)
    print(f"well fit: {fit}")
    assert fit["floor"] == near(3.6e-12, rel=1e-6)
    assert fit["current"] == near(3 * WELL_IS, rel=1e-6)
    assert fit["energy_ev"] == near(1.11, rel=1e-6)


@pytest.mark.parametrize("fit", [fit_channel_law, fit_tunneling_law, fit_junction_law, fit_well_law])
def test_fits_refuse_a_current_that_is_not_positive(fit):
    with pytest.raises(BenchError, match="not a positive number"):
        fit(TEMPS, [1e-9, 0.0, 3e-9])
    with pytest.raises(BenchError, match="not a positive number"):
        fit(TEMPS, [1e-9, float("nan"), 3e-9])


def test_standby_sums_its_terms():
    terms = [LeakageTerm("clamp", "channel", 1e-7, power=9.0, energy_ev=0.14),
             LeakageTerm("clamp", "tunneling", 2e-9, power=2.0),
             LeakageTerm("wells", "junction", 3e-13, energy_ev=1.11, floor=3e-12)]
    total = standby_current(terms, REFERENCE_C)
    print(f"standby at {REFERENCE_C} C: {total:.6g} A")
    assert total == near(1e-7 + 2e-9 + 3.3e-12, rel=1e-12)
    with pytest.raises(ValueError, match="no law"):
        LeakageTerm("dn", "avalanche", 1e-9).at(REFERENCE_C)


def test_standby_terms_must_explain_the_whole_current():
    core = read_core(CASES / "leak_core.spice")
    devices = find_devices(core)
    temps_c = np.arange(-40.0, 86.0)
    vdd = 1.2
    clamp = channel_law(temps_c, 1e-7, 9.5, 0.13)
    wells = junction_law(temps_c, 3e-13, 1.11, floor=3e-12) / 3

    # every probe zero but the clamp's channel and the three wells
    probes = {}
    for block in ("clamp", "trigger", "dn"):
        for device in devices[block]:
            for variable in ("vds", "ids", "iavl", "igs", "igd", "igb", "igidl", "igisl", "ijs", "ijd"):
                probes[device.probe("xdut.xcore", variable)] = np.zeros_like(temps_c)
    probes[devices["clamp"][0].probe("xdut.xcore", "vds")] += vdd
    probes[devices["clamp"][0].probe("xdut.xcore", "ids")] += clamp
    for name in ("dw1", "dw2", "dw3"):
        probes[f"@d.xdut.{name}[id]"] = -wells

    terms, unexplained = standby_terms(temps_c, clamp + 3 * wells, probes, devices, ["Dw1", "Dw2", "Dw3"], vdd)
    print(f"terms: {[(term.block, term.mechanism) for term in terms]}, unexplained {unexplained:.2e}")
    assert {(term.block, term.mechanism) for term in terms} == {("clamp", "channel"), ("wells", "junction")}
    assert standby_current(terms, 55.0) == near(float(clamp[95] + 3 * wells[95]), rel=1e-6)

    # a total twice the terms is refused
    with pytest.raises(BenchError, match="unexplained"):
        standby_terms(temps_c, 2 * (clamp + 3 * wells), probes, devices, ["Dw1", "Dw2", "Dw3"], vdd)


# string diode and the swing

@pytest.mark.parametrize("amplitude", [0.5, 2.0, 8.0])
def test_sine_mean_of_an_exponential_is_a_bessel_function(amplitude):
    mean = sine_mean(lambda v: 3e-9 * np.exp(v), 0.0, amplitude)
    print(f"a = {amplitude}: mean {mean:.8g}, I0 i0(a) {3e-9 * i0(amplitude):.8g}")
    assert mean == near(3e-9 * i0(amplitude), rel=1e-9)
    assert mean != near(3e-9 * i0(2 * amplitude), rel=0.01)


def test_swing_of_a_string_with_still_wells():
    # With still wells and no well leakage, Dp2 and Dp3 share the rise d of
    # each well, so <I(VDD sin - 2d)> = I(d), which gives
    # exp(d/Vs) = i0(VDD/Vs)^(1/3).
    vdd, scale = 1.2, 0.05
    diode = ExponentialDiode(1e-12, scale)
    result = swing_current(diode, REFERENCE_C, vdd, 0.0, 0.0)
    expected = 1e-12 * (i0(vdd / scale) ** (1 / 3) - 1)
    print(f"swing {result.pad_mean:.6g} A, closed form {expected:.6g} A, wells {result.w1_mean:.4f} "
          f"{result.w2_mean:.4f} V")
    assert result.pad_mean == near(expected, rel=1e-6)
    assert result.w1_mean - result.w2_mean == pytest.approx(result.w2_mean - vdd, abs=1e-6)

    # Dn's leakage adds to the pad as it stands, and Dp1 feeds both wells' leakage
    assert swing_current(diode, REFERENCE_C, vdd, 0.0, 0.0, pad_leakage=5e-9).pad_mean == \
        near(expected + 5e-9, rel=1e-6)
    assert swing_current(diode, REFERENCE_C, vdd, 0.0, 0.0, well_leakage=1e-9).pad_mean > 2e-9 - 1e-12


@pytest.mark.parametrize("coupling", [(1.0, 1.0), (1.0, 0.0)])
def test_swing_across_any_one_diode_gives_the_same_answer(coupling):
    # Wells that follow the pad fully, or W1 alone, put the whole swing across
    # Dp3 or Dp2, and the balance is the one of still wells.
    vdd, scale = 1.2, 0.05
    diode = ExponentialDiode(1e-12, scale)
    result = swing_current(diode, REFERENCE_C, vdd, *coupling)
    expected = 1e-12 * (i0(vdd / scale) ** (1 / 3) - 1)
    print(f"wells following by {coupling}: {result.pad_mean:.6g} A, closed form {expected:.6g} A")
    assert result.pad_mean == near(expected, rel=1e-6)


def test_swing_falls_as_the_wells_follow_the_pad():
    diode = ExponentialDiode(1e-12, 0.05)
    still = swing_current(diode, REFERENCE_C, 1.2, 0.0, 0.0).pad_mean
    following = swing_current(diode, REFERENCE_C, 1.2, 0.46, 0.18).pad_mean
    print(f"still wells {still:.4g} A, wells following {following:.4g} A")
    assert following < still


# reverse bias and the wells' balance

class LinearDiode:
    """G V in either polarity, whatever the temperature."""

    def __init__(self, siemens):
        self.siemens = siemens

    def current(self, v_forward, temp_c):
        return self.siemens * np.asarray(v_forward, dtype=float)


NO_REVERSE = StringReverse(scale_a=0.0, power=0.0, energy_ev=0.0, phi=1.0, grading=1.0)


def test_string_reverse_known_answers():
    # m = 1 makes the law G Vr / phi, and it adds nothing in forward
    law = StringReverse(scale_a=2e-14, power=3.0, energy_ev=0.5, phi=0.25, grading=1.0)
    print(f"at 1 V reverse, {REFERENCE_C} C: {float(law.reverse(1.0, REFERENCE_C)):.6g} A")
    assert float(law.reverse(1.0, REFERENCE_C)) == near(8e-14, rel=1e-12)
    assert float(law.current(-1.0, REFERENCE_C)) == near(-8e-14, rel=1e-12)
    assert float(law.current(0.3, REFERENCE_C)) == 0.0
    assert float(law.reverse(1.0, 85.0)) == near(channel_law(85.0, 2e-14, 3.0, 0.5) * 4, rel=1e-12)

    # a square-root law at 3 phi doubles its zero-bias value less one
    root = StringReverse(scale_a=1e-14, power=0.0, energy_ev=0.0, phi=0.1, grading=0.5)
    assert float(root.reverse(0.3, REFERENCE_C)) == near(1e-14, rel=1e-12)


def test_well_junction_known_answers():
    well = WellJunction(saturation_a=1.25e-13, gap_ev=1.11, conductance_s=1e-12)
    vt = float(thermal_voltage(REFERENCE_C))
    deep = float(well.current(1.2, REFERENCE_C))
    print(f"n-well at 1.2 V reverse: {deep:.6g} A")
    assert deep == near(1.25e-13 * -np.expm1(-1.2 / vt) + 1.2e-12, rel=1e-12)
    assert float(well.current(0.0, REFERENCE_C)) == 0.0

    # forward, the well below VSS, the current turns
    assert float(well.current(-0.1, REFERENCE_C)) < 0
    assert float(well.current(1.2, 85.0)) == near(junction_law(85.0, 1.25e-13, 1.11) + 1.2e-12, rel=1e-9)


def test_well_bias_of_linear_diodes_is_the_network_solution():
    # Diodes of conductance g and wells leaking G to VSS form a ladder:
    # (2g + G) W1 - g W2 = g PAD and -g W1 + (2g + G) W2 = g VDD.
    g, leak, pad, vdd = 1e-9, 2e-10, 0.5, 1.2
    matrix = np.array([[2 * g + leak, -g], [-g, 2 * g + leak]])
    expected = np.linalg.solve(matrix, [g * pad, g * vdd])
    well = WellJunction(saturation_a=0.0, gap_ev=1.11, conductance_s=leak)
    w1, w2 = well_bias(StringBranch(LinearDiode(g), NO_REVERSE), well, pad, vdd, REFERENCE_C)
    print(f"W1 {w1:.6f} V, W2 {w2:.6f} V, network {expected}")
    assert (w1, w2) == pytest.approx(tuple(expected), abs=1e-8)

    # the pad and the rail swapped mirror the wells
    w1_swapped, w2_swapped = well_bias(StringBranch(LinearDiode(g), NO_REVERSE), well, vdd, pad, REFERENCE_C)
    assert (w1_swapped, w2_swapped) == pytest.approx((w2, w1), abs=1e-8)


def test_well_bias_splits_a_forward_string_evenly():
    # Without well leakage three equal exponential diodes share the excess.
    diode = ExponentialDiode(1e-12, 0.05)
    no_leak = WellJunction(saturation_a=0.0, gap_ev=1.11, conductance_s=0.0)
    w1, w2 = well_bias(StringBranch(diode, NO_REVERSE), no_leak, 2.4, 1.2, REFERENCE_C)
    print(f"pad 2.4 V: W1 {w1:.6f} V, W2 {w2:.6f} V")
    assert (w1, w2) == pytest.approx((2.0, 1.6), abs=1e-6)

    # with the pad at VDD the wells leak and sit below it, W2 lowest
    leaky = WellJunction(saturation_a=0.0, gap_ev=1.11, conductance_s=1e-12)
    w1, w2 = well_bias(StringBranch(diode, NO_REVERSE), leaky, 1.2, 1.2, REFERENCE_C)
    print(f"pad at VDD with leaking wells: W1 {w1:.6f} V, W2 {w2:.6f} V")
    assert 1.2 > w1 > w2 > 1.0


def test_swing_takes_a_well_leakage_that_follows_the_well():
    # a well leakage of a constant and the same as a function give one answer
    diode = ExponentialDiode(1e-12, 0.05)
    constant = swing_current(diode, REFERENCE_C, 1.2, 0.46, 0.18, well_leakage=2e-12).pad_mean
    function = swing_current(diode, REFERENCE_C, 1.2, 0.46, 0.18,
                             well_leakage=lambda well: np.full_like(well, 2e-12)).pad_mean
    print(f"constant {constant:.6g} A, as a function {function:.6g} A")
    assert function == near(constant, rel=1e-9)

    # a leakage that grows with the well draws more through Dp1
    growing = swing_current(diode, REFERENCE_C, 1.2, 0.46, 0.18, well_leakage=lambda well: 2e-12 * well).pad_mean
    assert growing > swing_current(diode, REFERENCE_C, 1.2, 0.46, 0.18).pad_mean


def test_reverse_fits_recover_known_laws():
    law = StringReverse(scale_a=1e-15, power=20.0, energy_ev=0.3, phi=0.007, grading=0.78)
    well = WellJunction(saturation_a=1.25e-13, gap_ev=1.11, conductance_s=1e-12)
    reverse_v = np.tile(np.arange(0.01, 1.2001, 0.01), len(TEMPS))
    temps_c = np.repeat(TEMPS, reverse_v.size // len(TEMPS))
    channel = 1e-13 * np.ones_like(reverse_v)
    fitted, residual = fit_string_reverse(temps_c, -reverse_v, law.reverse(reverse_v, temps_c), -channel)
    fitted_well, well_residual = fit_well_junction(temps_c, reverse_v, well.current(reverse_v, temps_c))
    print(f"reverse fit {fitted}, within {residual:.2g}%; well fit {fitted_well}, within {well_residual:.2g}%")
    at = np.array([0.05, 0.6, 1.2])
    for celsius in TEMPS:
        assert fitted.reverse(at, celsius) == near(law.reverse(at, celsius), rel=1e-3)
    assert (fitted_well.saturation_a, fitted_well.gap_ev, fitted_well.conductance_s) == \
        near((1.25e-13, 1.11, 1e-12), rel=1e-6)

    # a part twice as large is told apart
    doubled, _ = fit_string_reverse(temps_c, -reverse_v, 2 * law.reverse(reverse_v, temps_c), -channel)
    assert float(doubled.reverse(0.6, REFERENCE_C)) == near(2 * float(law.reverse(0.6, REFERENCE_C)), rel=1e-3)


def test_reverse_fits_refuse_currents_that_are_not_positive():
    reverse_v = np.tile(np.arange(0.01, 1.2001, 0.01), len(TEMPS))
    temps_c = np.repeat(TEMPS, reverse_v.size // len(TEMPS))
    part = 1e-14 * reverse_v
    part[7] = 0.0
    with pytest.raises(BenchError, match="not a positive number"):
        fit_string_reverse(temps_c, -reverse_v, part, part)
    with pytest.raises(BenchError, match="not a positive number"):
        fit_well_junction(temps_c, reverse_v, part)
    with pytest.raises(BenchError, match="too few reverse biases"):
        fit_well_junction(temps_c[:5], reverse_v[:5], part[:5] + 1e-15)


def test_reverse_sweep_is_read_and_checked(tmp_path):
    temps_c, points = (-40.0, 27.0), 3
    rows = np.column_stack([np.zeros(6), np.repeat(temps_c, points), np.tile([0.1, 0.0, -0.1], 2),
                            np.ones(6), np.ones(6), np.ones(6), 2 * np.ones(6)])
    path = tmp_path / "leak_reverse.txt"
    np.savetxt(path, rows)
    (temps, forward, anode, well_v, well_a), values = read_reverse(path, temps_c, points, ["@probe"])
    assert np.array_equal(temps, np.repeat(temps_c, points)) and np.array_equal(values["@probe"], 2 * np.ones(6))
    with pytest.raises(BenchError, match="the sweeps are not at -40, 0 C"):
        read_reverse(path, (-40.0, 0.0), points, ["@probe"])
    with pytest.raises(BenchError, match="holds 6 rows of 7 columns"):
        read_reverse(path, temps_c, points, ["@probe", "@other"])
    path.write_text(path.read_text().replace("1.000000000000000000e+00", "nan", 1))
    with pytest.raises(BenchError, match="not a number"):
        read_reverse(path, temps_c, points, ["@probe"])


def test_release_source_is_read_from_the_release_deck(tmp_path):
    print(f"clamp_release feeds the rail through {release_source(ROOT / RELEASE_DECK):g} Ohm")
    assert release_source(ROOT / RELEASE_DECK) == near(1.0, rel=1e-12)
    deck = tmp_path / "release.sp"
    deck.write_text("title\nrsrc src vdd 1x\n")
    with pytest.raises(BenchError, match="not a number"):
        release_source(deck)
    deck.write_text("title\n")
    with pytest.raises(BenchError, match="holds 0 source resistors"):
        release_source(deck)


# clamp turn-on

def test_detector_time_constant():
    print(f"246.4 kOhm on 2.018 pF: {detector_tau(246.4e3, 2.018e-12) * 1e9:.2f} ns")
    assert detector_tau(246.4e3, 2.018e-12) == near(497.24e-9, rel=1e-4)


def test_gate_hold_known_answers():
    tau = 500e-9
    print(f"hold at half the rail {gate_hold(tau, 1.2, 0.6) * 1e9:.3f} ns")
    assert gate_hold(tau, 1.2, 0.6) == near(tau * np.log(2), rel=1e-12)
    assert gate_hold(tau, 1.2, 1.2 * (1 - np.exp(-1))) == near(tau, rel=1e-12)
    assert gate_hold(2 * tau, 1.2, 0.6) == near(2 * tau * np.log(2), rel=1e-12)
    with pytest.raises(ValueError, match="not inside the rail"):
        gate_hold(tau, 1.2, 1.3)


def test_gate_release_with_a_held_rail_is_the_hold():
    assert gate_release(500e-9, 1.2, 0.53, 1.2) == near(gate_hold(500e-9, 1.2, 0.53), rel=1e-12)

    # half the rail's threshold share: the rise from 0.6 V to 1.2 V takes tau ln 2 more
    assert gate_release(500e-9, 1.2, 0.6, 0.6) == near(2 * 500e-9 * np.log(2), rel=1e-12)


def test_clamp_law_known_answers_and_fit():
    clamp = Clamp(gain=2.0, threshold=0.5, power=1.0)
    print(f"Ron at 1.5 V {float(clamp.on_resistance(1.5)):.4f} Ohm")
    assert float(clamp.on_resistance(1.5)) == near(0.75, rel=1e-12)
    with pytest.raises(ValueError, match="threshold"):
        clamp.on_resistance(0.4)

    # V + R K (V - Vt) = S gives V = (S + R K Vt) / (1 + R K)
    assert clamp.rail(1.2, 1.0) == near((1.2 + 2.0 * 0.5) / 3.0, rel=1e-8)

    rail = np.arange(0.0, 2.5001, 0.02)
    known = Clamp(gain=1.46, threshold=0.63, power=1.12)
    fitted, residual = fit_clamp(rail, known.current(rail))
    print(f"clamp fit {fitted}, within {residual:.2g}%")
    assert (fitted.gain, fitted.threshold, fitted.power) == near((1.46, 0.63, 1.12), rel=1e-4)


# gate lag from a cold start

THERMAL_V = float(thermal_voltage(REFERENCE_C))
OFF = Transistor(gain=0.0, threshold=0.5, power=1.0, saturation_v=0.5, saturation_power=0.5, modulation=0.0,
                 slope_factor=1.0, thermal_v=THERMAL_V)
NO_CLAMP = Clamp(gain=0.0, threshold=0.5, power=1.0)


def conductance(siemens):
    """A device far above threshold and far inside its linear range, which
    carries G Vds whatever its gate."""
    return Transistor(gain=siemens * 1e4, threshold=-10.0, power=1.0, saturation_v=1e4, saturation_power=1.0,
                      modulation=0.0, slope_factor=1.0, thermal_v=THERMAL_V)


def test_transistor_law_known_answers():
    device = Transistor(gain=2e-3, threshold=0.5, power=1.0, saturation_v=0.1, saturation_power=0.0,
                        modulation=0.1, slope_factor=1.0, thermal_v=THERMAL_V)
    saturated = float(device.current(1.5, 2.0))
    print(f"1 V over threshold, saturated at 2 V: {saturated * 1e3:.6g} mA")
    assert saturated == near(2e-3 * 1.0 * 1.2, rel=1e-6)
    assert float(device.current(1.5, 0.0)) == 0.0

    # swapping source and drain mirrors the current
    assert float(device.current(1.5, -0.5)) == near(-float(device.current(2.0, 0.5)), rel=1e-12)

    # a doubled gain doubles the current and is told apart
    doubled = Transistor(**{**device.__dict__, "gain": 4e-3})
    assert float(doubled.current(1.5, 2.0)) == near(2 * saturated, rel=1e-12)
    assert float(doubled.current(1.5, 2.0)) != near(saturated, rel=0.1)


@pytest.mark.parametrize("gate_farad", [4e-12, 8e-12])
def test_cold_start_through_a_resistive_pull_up(gate_farad):
    # A ramp of slope S = V/T onto GATE through G leaves the gap
    # V (tau/T) (exp(T/tau) - 1) exp(-t/tau) once the ramp is over, so GATE
    # comes within 0.3 V at tau ln(V (tau/T) (exp(T/tau) - 1) / 0.3), and the
    # rail passes 1 V at T/V.
    siemens, top, rise = 0.04, 2.5, 10e-12
    trigger = Trigger(Inverter(OFF, OFF), Inverter(OFF, OFF), Inverter(conductance(siemens), OFF),
                      np.diag([1e-13, 1e-13, gate_farad, 1e-12]))
    ramp = RailRamp(slope=top / rise, top=top, resistance=1e-4, capacitance=20e-12)
    time_s, (x1, x2, gate, rail) = cold_start(trigger, NO_CLAMP, ramp, 1.5e-9)
    lag = gate_lag(time_s, rail, gate)

    tau = gate_farad / siemens
    expected = tau * np.log(top * tau / rise * np.expm1(rise / tau) / 0.3) - rise / top
    print(f"GATE on {gate_farad * 1e12:g} pF: lag {lag * 1e12:.4f} ps, closed form {expected * 1e12:.4f} ps")
    assert lag == near(expected, rel=1e-4)
    assert np.max(np.abs(x1)) < 1e-9 and np.max(np.abs(x2)) < 1e-9

    # the lag of twice the GATE load is caught
    assert lag != near(2 * expected, rel=0.2)


def test_cold_start_rail_settles_where_the_clamp_holds_it():
    clamp = Clamp(gain=1.46, threshold=0.63, power=1.12)
    trigger = Trigger(Inverter(OFF, OFF), Inverter(OFF, OFF), Inverter(conductance(0.04), OFF),
                      np.diag([1e-13, 1e-13, 4e-12, 1e-12]))
    ramp = RailRamp(slope=2.5 / 416.7e-12, top=2.5, resistance=1.0, capacitance=20e-12)
    _, (_, _, gate, rail) = cold_start(trigger, clamp, ramp, 3e-9)
    print(f"rail at 3 ns {rail[-1]:.6f} V, GATE {gate[-1]:.6f} V, clamp's rail {clamp.rail(2.5, 1.0):.6f} V")
    assert rail[-1] == near(clamp.rail(2.5, 1.0), rel=1e-4)
    assert gate[-1] == near(rail[-1], rel=1e-4)


def test_gate_lag_measure_known_answers():
    time_s = np.linspace(0, 2e-9, 2001)
    rail = np.minimum(time_s * 5e9, 2.0)
    gate = np.maximum(rail - 1.0 + 0.5e9 * np.maximum(time_s - 0.4e-9, 0.0), np.zeros_like(rail))
    gate = np.minimum(gate, rail)

    # the rail passes 1 V at 0.2 ns and the gap falls to 0.3 V at 1.8 ns
    lag = gate_lag(time_s, rail, gate)
    print(f"lag {lag * 1e9:.6f} ns")
    assert lag == near(1.6e-9, rel=1e-9)
    assert gate_lag(time_s, rail, rail) == 0.0
    with pytest.raises(ValueError, match="still more than"):
        gate_lag(time_s, rail, 0.5 * rail)
    with pytest.raises(ValueError, match="never reaches"):
        gate_lag(time_s, 0.4 * rail, 0.4 * rail)


def test_transistor_fit_recovers_a_known_law_and_sees_a_doubled_current():
    known = Transistor(gain=8.1e-3, threshold=0.72, power=0.96, saturation_v=0.39, saturation_power=0.46,
                       modulation=0.12, slope_factor=2.07, thermal_v=THERMAL_V)
    steps = np.arange(0.0, 2.5001, 0.05)
    v_gs, v_ds = np.repeat(steps, steps.size), np.tile(steps, steps.size)
    fitted, residual = fit_transistor(v_gs, v_ds, known.current(v_gs, v_ds), THERMAL_V)
    print(f"fitted {fitted}, within {residual:.2g}%")
    for name in ("gain", "threshold", "power", "saturation_v", "saturation_power", "modulation", "slope_factor"):
        assert getattr(fitted, name) == near(getattr(known, name), rel=1e-4), name

    doubled, _ = fit_transistor(v_gs, v_ds, 2 * known.current(v_gs, v_ds), THERMAL_V)
    assert doubled.gain == near(2 * known.gain, rel=1e-4)
    with pytest.raises(BenchError, match="too few currents"):
        fit_transistor(v_gs, v_ds, np.zeros_like(v_gs), THERMAL_V)


def test_lag_ramp_is_read_from_the_cold_start_deck(tmp_path):
    ramp = read_lag_ramp(ROOT / "benches" / "dr4_trigger_cold.sp")
    print(f"ramp {ramp}")
    assert ramp.top == near(2.5, rel=1e-12)
    assert ramp.slope == near(2.5 / 416.7e-12, rel=1e-12)
    assert (ramp.resistance, ramp.capacitance) == near((1.0, 20e-12), rel=1e-12)

    deck = tmp_path / "cold.sp"
    deck.write_text("".join(line for line in (ROOT / "benches" / "dr4_trigger_cold.sp").read_text()
                            .splitlines(True) if not line.lower().startswith("crail")))
    with pytest.raises(BenchError, match="0 of a rail capacitor crail"):
        read_lag_ramp(deck)


def test_trigger_chain_is_followed_from_the_detector_to_gate(tmp_path):
    chain = trigger_chain(find_devices(read_core(CASES / "leak_core.spice")))
    print([(node_in, node_out, pmos.name, nmos.name) for node_in, node_out, pmos, nmos in chain])
    assert [(node_in, node_out, pmos.name, nmos.name) for node_in, node_out, pmos, nmos in chain] == [
        ("NET_DET", "NET_X1", "X11", "X10"), ("NET_X1", "NET_X2", "X21", "X20"), ("NET_X2", "GATE", "X31", "X30")]

    # a third inverter that drives something else is refused
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "leak_core.spice").read_text()
                       .replace("X30 VSS net_x2 GATE VSS", "X30 VSS net_x2 net_y VSS")
                       .replace("X31 VDD net_x2 GATE VDD", "X31 VDD net_x2 net_y VDD"))
    with pytest.raises(BenchError, match="drives NET_Y, not GATE"):
        trigger_chain(find_devices(read_core(netlist)))


def test_trigger_outputs_are_read_and_checked(tmp_path):
    # a sweep of Vds within Vgs, two devices whose currents are Vgs and 2 Vds
    steps = np.linspace(0.0, 1.0, 3)
    v_ds, v_gs = np.tile(steps, 3), np.repeat(steps, 3)
    sweep = tmp_path / "sweep.txt"
    np.savetxt(sweep, np.column_stack([v_ds, v_gs, v_ds, v_gs, v_ds, 2 * v_ds]))
    gates, drains, currents = read_device_sweep(sweep, 2, 3)
    assert np.array_equal(gates, v_gs) and np.array_equal(currents[1], 2 * v_ds)
    np.savetxt(sweep, np.column_stack([v_gs, v_ds, v_ds, v_gs, v_ds, 2 * v_ds]))
    with pytest.raises(BenchError, match="not Vds within Vgs"):
        read_device_sweep(sweep, 2, 3)

    # each run drives one node and reads the charge on every node, so it is a column
    rows = np.arange(16.0).reshape(4, 4) + 1
    matrix_file = tmp_path / "matrix.txt"
    np.savetxt(matrix_file, np.column_stack([np.repeat([0.0, 0.7], 4), np.vstack([rows, 3 * rows])]))
    matrix = read_trigger_matrix(matrix_file, (0.0, 0.7))
    assert np.array_equal(matrix, 2 * rows.T)
    with pytest.raises(BenchError, match="GATE biases are not"):
        read_trigger_matrix(matrix_file, (0.0, 0.5))

    # the lag run
    run = tmp_path / "turnon_lag.txt"
    run.write_text("1.9e-10 1.03 1e-7 3.4e-10\n")
    assert read_lag_run(run) == near(1.5e-10, rel=1e-9)
    run.write_text("1.9e-10 0.2 1e-7 -1\n")
    assert read_lag_run(run) == 0.0
    run.write_text("1.9e-10 1.03 0.6 3.4e-10\n")
    with pytest.raises(BenchError, match="below the rail at"):
        read_lag_run(run)
    run.write_text("-1 -1 -1 -1\n")
    with pytest.raises(BenchError, match="never reaches"):
        read_lag_run(run)


# netlist and simulation outputs

def test_devices_are_found_by_their_terminals():
    devices = find_devices(read_core(CASES / "leak_core.spice"))
    print({name: getattr(value, "name", value) for name, value in devices.items() if name != "trigger"})
    assert [device.name for device in devices["clamp"]] == ["X3"]
    assert [device.name for device in devices["dn"]] == ["X7"]
    assert devices["dp1"].name == "X40"
    assert devices["detector"] == "NET_DET"
    assert devices["capacitor"].name == "X9"
    assert sorted(device.name for device in devices["trigger"]) == ["X10", "X11", "X20", "X21", "X30", "X31"]
    assert inverter_lines(devices).splitlines() == [
        "X11 inv_vdd inv_in inv_out inv_vdd sg13_lv_pmos w=2u l=0.13u m=1",
        "X10 inv_out inv_in 0 0 sg13_lv_nmos w=4u l=0.13u m=1"]
    assert devices["dp1"].probe("xcore", "ids") == "@n.xcore.x40.nsg13_hv_pmos[ids]"


def test_a_core_without_its_detector_resistor_fails_clearly(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join(line for line in (CASES / "leak_core.spice").read_text().splitlines(True)
                               if "rhigh" not in line))
    with pytest.raises(BenchError, match="0 devices are an rhigh on VDD"):
        find_devices(read_core(netlist))


def test_a_core_with_other_ports_fails_clearly(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "leak_core.spice").read_text().replace("W1 W2 GATE\n", "W1 W2\n", 1))
    with pytest.raises(BenchError, match="not PAD VDD VSS W1 W2 GATE"):
        read_core(netlist)


def test_garbled_standby_output_fails_clearly():
    with pytest.raises(BenchError, match="not a table of numbers"):
        read_standby(CASES / "leak_standby_garbled.txt", np.arange(-40.0, 86.0), ["@d.xdut.dw1[id]"])


def test_missing_outputs_fail_clearly(tmp_path):
    with pytest.raises(BenchError, match="no such simulation output"):
        read_standby(tmp_path / "leak_standby.txt", np.arange(-40.0, 86.0), [])
    with pytest.raises(BenchError, match="no such simulation output"):
        read_numbers(tmp_path / "turnon_blocks.txt", 3)


def test_short_or_garbled_numbers_fail_clearly(tmp_path):
    short = tmp_path / "leak_coupling.txt"
    short.write_text("0.46 0.001 0.18\n")
    with pytest.raises(BenchError, match="holds 3 values, 4 numbers are expected"):
        read_numbers(short, 4)
    short.write_text("0.46 0.001 nan 0.0\n")
    with pytest.raises(BenchError, match="not a number"):
        read_numbers(short, 4)
    short.write_text("Error: no such vector\n")
    with pytest.raises(BenchError, match="is not 4 numbers"):
        read_numbers(short, 4)


def test_a_swing_log_without_its_figure_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="prints pad_mean_ua 0 times"):
        read_figure(CASES / "leak_swing_failed.log", "pad_mean_ua")
    log = tmp_path / "leak_swing.log"
    log.write_text("pad_mean_ua = 8.02208\n")
    assert read_figure(log, "pad_mean_ua") == near(8.02208, rel=1e-12)
    log.write_text("pad_mean_ua = nan(ind)\n")
    with pytest.raises(BenchError, match="not a number"):
        read_figure(log, "pad_mean_ua")


# decks

@pytest.mark.parametrize("deck, names", [
    ("leak_standby.sp.in", ["HEADER", "NETLIST", "WRAPPER", "PROBES", "TEMP_FROM", "TEMP_TO"]),
    ("leak_string.sp.in", ["HEADER", "NETLIST", "PROBES", "TEMPS", "FORWARD_FROM", "FORWARD_TO", "FORWARD_STEP"]),
    ("leak_coupling.sp.in", ["HEADER", "NETLIST", "WRAPPER", "SWING_HZ"]),
    ("leak_reverse.sp.in", ["HEADER", "NETLIST", "PROBES", "TEMPS", "FORWARD_V", "REVERSE_TO", "STEP_V", "WELL_MODEL",
                            "WELL_AREA", "WELL_PERIM"]),
    ("turnon_blocks.sp.in", ["HEADER", "NETLIST", "RESISTOR", "CAPACITOR", "INVERTER", "LOW_HZ", "RAIL_TO",
                          "RAIL_STEP"]),
    ("turnon_lag_devices.sp.in", ["HEADER", "NETLIST", "NMOS", "PMOS", "NMOS_SENSE", "PMOS_SENSE", "SWEEP_TO",
                               "SWEEP_STEP"]),
    ("turnon_lag_matrix.sp.in", ["HEADER", "NETLIST", "DETECTOR", "X1", "X2", "RAIL_V", "GATE_BIASES", "MATRIX_HZ"]),
    ("turnon_lag.sp.in", ["HEADER", "NETLIST", "RAMP_S", "RAMP_TOP", "SOURCE_OHM", "RAIL_F", "STEP_S", "STOP_S",
                       "FROM_V", "GAP_V"]),
])
def test_each_deck_is_filled_by_the_names_the_bench_gives(deck, names):
    text = fill(ROOT / TEMPLATES / deck, {name: f"<{name.lower()}>" for name in names})
    print(f"{deck}: {len(text.splitlines())} lines")
    for name in names:
        assert f"<{name.lower()}>" in text, name
    with pytest.raises(BenchError, match="nothing fills"):
        fill(ROOT / TEMPLATES / deck, {name: "x" for name in names[1:]})


def test_swing_deck_runs_on_the_given_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = bench_deck(SWING_DECK, "/run/header.spice", "/run/cells.spice", "/project/spice/crowbar_pad.spice")
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    print("\n".join(includes))
    assert includes[:3] == [".include /run/header.spice", ".include /run/cells.spice",
                            ".include /project/spice/crowbar_pad.spice"]
    assert includes[3].endswith("benches/pa_cascode.inc") and Path(includes[3].split()[1]).is_absolute()


def test_swing_deck_without_the_wrapper_fails_clearly(tmp_path, monkeypatch):
    deck = tmp_path / "swing.sp"
    deck.write_text("\n".join(line for line in (ROOT / "benches" / "swing.sp").read_text().splitlines()
                              if "crowbar_pad.spice" not in line))
    with pytest.raises(BenchError, match="includes spice/crowbar_pad.spice 0 times, once is expected"):
        bench_deck(deck, "/run/header.spice", "/run/cells.spice", "/project/spice/crowbar_pad.spice")

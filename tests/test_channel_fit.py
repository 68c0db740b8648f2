# String diode channel law and its shared fit

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from crowbar_pad import channel_fit
from crowbar_pad.channel_fit import (FORWARD_SWEEP_V, STRING_TEMPS_C, STRING_VARIABLES, fit_string_diode,
                                     fit_string_run, read_string, sweep_points)
from crowbar_pad.model.channel import StringDiode
from crowbar_pad.model.physics import REFERENCE_C, inversion, inversion_charge, thermal_voltage
from crowbar_pad.spice_bench import BenchError

# rounded from the fit at tt
DIODE = StringDiode(spec_current=15.3e-6, spec_power=0.94, pinch_v=-0.428, pinch_slope=3.2e-4, pinch_curvature=5.4,
                    slope_factor=1.002, junction_current=5.7e-18, junction_gap_ev=1.11)


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def charge_by_bisection(x):
    """q of x = 2q + ln q, solved apart from the model."""
    return brentq(lambda q: 2 * q + np.log(q) - x, 1e-300, max(x, 1.0) + 10, xtol=1e-300, rtol=1e-14)


def sweeps(diode, temps_c=STRING_TEMPS_C):
    start, stop, _ = FORWARD_SWEEP_V
    forward = np.tile(np.linspace(start, stop, sweep_points()), len(temps_c))
    temps = np.repeat(np.asarray(temps_c, dtype=float), sweep_points())
    return temps, forward


def write_sweeps(path, diode, temps_c=STRING_TEMPS_C, anode_factor=1.0):
    """A leak_string.txt as ngspice writes it: the swept pad, then the
    temperature, the forward bias, the anode current and the probes."""
    temps, forward = sweeps(diode, temps_c)
    channel, junction = diode.channel(forward, temps), diode.junction(forward, temps)
    anode = anode_factor * (channel + junction)
    rows = np.column_stack([1.2 + forward, temps, forward, anode, -channel, junction, np.zeros_like(forward)])
    np.savetxt(path, rows)


# the normalised charge and current

@pytest.mark.parametrize("x", [-40.0, -5.0, 0.0, 3.0, 60.0])
def test_inversion_charge_solves_its_relation(x):
    expected = charge_by_bisection(x)
    print(f"x {x}: q {float(inversion_charge(x)):.10g}, by bisection {expected:.10g}")
    assert float(inversion_charge(x)) == near(expected, rel=1e-9)
    assert float(inversion(x)) == near(expected ** 2 + expected, rel=1e-9)


def test_inversion_limits():
    assert float(inversion(-30.0)) == near(np.exp(-30.0), rel=1e-9)
    assert float(inversion_charge(400.0)) == near((400 - np.log(200)) / 2, rel=1e-3)


# the law with known answers

def test_channel_in_weak_inversion_is_an_ideal_diode():
    diode = StringDiode(spec_current=1e-5, spec_power=1.0, pinch_v=-0.6, pinch_slope=0.0, pinch_curvature=0.0,
                        slope_factor=1.0, junction_current=0.0, junction_gap_ev=1.11)
    vt = float(thermal_voltage(REFERENCE_C))
    off = -float(diode.channel(-2.0, REFERENCE_C))
    weak = float(diode.channel(0.1, REFERENCE_C))
    print(f"off {off:.4g} A, at 0.1 V {weak:.4g} A, ratio {weak / off:.4g}, exp(V/Vt) - 1 = {np.expm1(0.1 / vt):.4g}")
    assert float(diode.channel(0.0, REFERENCE_C)) == 0.0
    assert off == near(1e-5 * np.exp(-0.6 / vt), rel=1e-6)
    assert weak / off == near(np.expm1(0.1 / vt), rel=1e-6)


def test_channel_in_strong_inversion_follows_the_charge():
    diode = StringDiode(spec_current=1e-5, spec_power=1.0, pinch_v=-0.6, pinch_slope=0.0, pinch_curvature=0.0,
                        slope_factor=1.0, junction_current=0.0, junction_gap_ev=1.11)
    vt = float(thermal_voltage(REFERENCE_C))
    q = charge_by_bisection(2.0 / vt)
    strong = float(diode.channel(2.6, REFERENCE_C))
    print(f"at 2.6 V {strong:.6g} A, Ispec (q^2 + q) {1e-5 * (q * q + q):.6g} A, "
          f"Ispec x^2/4 {1e-5 * (2 / vt) ** 2 / 4:.6g} A")
    assert strong == near(1e-5 * (q * q + q), rel=1e-6)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_conductance_is_the_slope_of_the_current(temp_c):
    v_forward = np.array([0.05, 0.2, 0.35, 0.44, 0.6])
    step = 1e-6
    slope = (DIODE.current(v_forward + step, temp_c) - DIODE.current(v_forward - step, temp_c)) / (2 * step)
    print(f"{temp_c} C, G over dI/dV:", np.round(DIODE.conductance(v_forward, temp_c) / slope, 7))
    assert DIODE.conductance(v_forward, temp_c) == near(slope, rel=1e-5)


def test_temperature_laws_at_and_off_the_reference():
    vt = float(thermal_voltage(85.0))
    ratio = (85 + 273.15) / (27 + 273.15)
    assert float(DIODE.pinch_off(REFERENCE_C)) == near(DIODE.pinch_v, rel=1e-12)
    assert float(DIODE.pinch_off(85.0)) == near(-0.428 + 3.2e-4 * 58 + 5.4 * vt * np.log(ratio), rel=1e-9)
    assert float(DIODE.spec(85.0)) == near(15.3e-6 * ratio ** 0.94, rel=1e-9)


def test_anode_charge_is_the_ward_dutton_share():
    """The anode's share of the channel charge, integrated along the channel
    from the current's continuity, against the closed form's slope."""
    def anode_share(x):
        q_source = charge_by_bisection(x)
        total = q_source ** 2 + q_source

        # position along the channel from the anode, y/L = (Fs - F(q)) / Fs
        def weighted(q):
            return (q * q + q) / total * q * (2 * q + 1) / total
        return 3 * quad(weighted, 0.0, q_source, epsabs=0, epsrel=1e-12)[0]

    for v_forward in (0.2, 0.4, 0.44, 0.6):
        x = float(DIODE.source_potential(v_forward, REFERENCE_C))
        step = 1e-4
        slope = (anode_share(x + step) - anode_share(x - step)) / (2 * step)
        shape = float(DIODE.charge_slope(v_forward, REFERENCE_C))
        print(f"{v_forward} V: closed form {shape:.8g}, integrated {slope:.8g}")
        assert shape == near(slope, rel=1e-5)


def test_anode_charge_limits():
    weak = float(DIODE.charge_slope(-0.2, REFERENCE_C))
    x = float(DIODE.source_potential(-0.2, REFERENCE_C))
    assert weak == near(np.exp(x), rel=1e-3)
    assert float(DIODE.charge_slope(30.0, REFERENCE_C)) == near(0.6, rel=0.01)


# the fit

def test_fit_recovers_a_known_diode():
    temps, forward = sweeps(DIODE)
    fitted, current_pct, slope_pct = fit_string_diode(temps, forward, DIODE.channel(forward, temps),
                                                      DIODE.junction(forward, temps))
    print(f"fitted {fitted}, current within {current_pct:.2g}%, slope within {slope_pct:.2g}%")
    for name in ("spec_current", "spec_power", "pinch_v", "pinch_slope", "pinch_curvature", "slope_factor"):
        assert getattr(fitted, name) == near(getattr(DIODE, name), rel=1e-3), name
    assert fitted.junction_current == near(5.7e-18, rel=1e-6)
    assert fitted.junction_gap_ev == near(1.11, rel=1e-6)
    assert current_pct < 0.1 and slope_pct < 0.1


def test_fit_sees_a_doubled_current():
    temps, forward = sweeps(DIODE)
    fitted, _, _ = fit_string_diode(temps, forward, 2 * DIODE.channel(forward, temps), DIODE.junction(forward, temps))
    for celsius in STRING_TEMPS_C:
        ratio = float(fitted.channel(0.44, celsius) / DIODE.channel(0.44, celsius))
        print(f"{celsius} C: doubled sweep reads {ratio:.5f} times the diode")
        assert ratio == near(2.0, rel=1e-3)


def test_fit_refuses_a_current_that_is_not_positive():
    temps, forward = sweeps(DIODE)
    channel = DIODE.channel(forward, temps)
    channel[forward > 0.3] *= -1
    with pytest.raises(BenchError, match="too few rising, positive channel currents") as caught:
        fit_string_diode(temps, forward, channel, DIODE.junction(forward, temps))
    print(caught.value)


def test_a_law_that_misses_the_run_fails(tmp_path):
    # a channel that stops rising at 0.4 V, which no law of this form follows
    temps, forward = sweeps(DIODE)
    bent = DIODE.channel(np.minimum(forward, 0.4) + 0.1 * np.maximum(forward - 0.4, 0), temps)
    junction = DIODE.junction(forward, temps)
    rows = np.column_stack([1.2 + forward, temps, forward, bent + junction, -bent, junction, np.zeros_like(forward)])
    np.savetxt(tmp_path / channel_fit.STRING_OUTPUT, rows)
    with pytest.raises(BenchError, match="misses the block run by more than") as caught:
        fit_string_run(tmp_path, 1.2)
    print(caught.value)


# the block run's output

def test_sweeps_are_read_and_fitted(tmp_path):
    write_sweeps(tmp_path / channel_fit.STRING_OUTPUT, DIODE)
    fitted = fit_string_run(tmp_path, 1.2)
    print(fitted)
    assert float(fitted.current(0.4, 85.0)) == near(float(DIODE.current(0.4, 85.0)), rel=1e-4)


def test_probes_that_miss_the_anode_current_fail(tmp_path):
    write_sweeps(tmp_path / channel_fit.STRING_OUTPUT, DIODE, anode_factor=1.05)
    with pytest.raises(BenchError, match="do not add up to its anode current") as caught:
        fit_string_run(tmp_path, 1.2)
    print(caught.value)


def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError, match="no such simulation output"):
        read_string(tmp_path / channel_fit.STRING_OUTPUT, STRING_TEMPS_C, sweep_points(), STRING_VARIABLES)


def test_sweeps_at_other_temperatures_fail(tmp_path):
    write_sweeps(tmp_path / channel_fit.STRING_OUTPUT, DIODE, temps_c=(-40, 27, 125))
    with pytest.raises(BenchError, match="the sweeps are not at -40, 27, 85 C") as caught:
        fit_string_run(tmp_path, 1.2)
    print(caught.value)


def test_a_sweep_on_another_grid_fails(tmp_path):
    write_sweeps(tmp_path / channel_fit.STRING_OUTPUT, DIODE)
    rows = np.loadtxt(tmp_path / channel_fit.STRING_OUTPUT)
    rows[:, 2] *= 1.1
    np.savetxt(tmp_path / channel_fit.STRING_OUTPUT, rows)
    with pytest.raises(BenchError, match="forward biases do not run from 0 to 0.6 V") as caught:
        fit_string_run(tmp_path, 1.2)
    print(caught.value)


def test_garbled_output_fails(tmp_path):
    write_sweeps(tmp_path / channel_fit.STRING_OUTPUT, DIODE)
    lines = (tmp_path / channel_fit.STRING_OUTPUT).read_text().splitlines()
    lines[7] = "Error: no such vector"
    (tmp_path / channel_fit.STRING_OUTPUT).write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a table of numbers") as caught:
        fit_string_run(tmp_path, 1.2)
    print(caught.value)

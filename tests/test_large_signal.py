# Large-signal pad load measurement

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from crowbar_pad.large_signal import MeasurementError, PERIOD_TOLERANCE, harmonics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "large_signal.sp"
sys.path.insert(0, str(CASES))

import make_large_signal_cases as cases  # noqa: E402

FREQ_HZ = 6.85e9
OMEGA = 2 * np.pi * FREQ_HZ


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("large_signal_cases")
    cases.main(folder)
    return folder


def post(*arguments, corner="tt"):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_CORNER"}
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "crowbar_pad.large_signal_post", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)


def figures_of(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def window(periods=4, samples_per_period=64, closing=False):
    """Time over whole periods, with or without the closing sample, and the pad swing on it."""
    count = periods * samples_per_period + (1 if closing else 0)
    time = 3e-9 + np.arange(count) / (samples_per_period * FREQ_HZ)
    phase = OMEGA * time + 0.3
    return time, 1.2 + 1.2 * np.cos(phase), -OMEGA * 1.2 * np.sin(phase)


# known loads in files built by the case generator

def test_linear_capacitor_gives_its_capacitance(built):
    result = post(built / "ls_linear_90ff.dat")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"90 fF: {figures}")
    assert figures["ceff_ff"] == pytest.approx(90.0, abs=1e-3)
    assert abs(figures["geff_us"]) < 1e-3
    assert figures["shunt_loss_db"] == pytest.approx(10 * math.log10(1 + (OMEGA * 90e-15 * 25) ** 2), rel=1e-5)
    assert figures["h2_dbc"] < -80 and figures["h3_dbc"] < -80


def test_quadratic_charge_gives_its_second_harmonic(built):
    # Q = C0 (u + a u^2 / 2) with u = A cos(wt) gives
    # i = -C0 A w sin(wt) - (C0 a A^2 w / 2) sin(2wt), so I2 / I1 = a A / 2
    # and the fundamental, hence C_eff, stays C0.
    ratio = cases.QUADRATIC_PER_V * cases.AMPLITUDE_V / 2
    second_a = cases.QUADRATIC_CAP_F * cases.QUADRATIC_PER_V * cases.AMPLITUDE_V ** 2 * OMEGA / 2
    result = post(built / "ls_quadratic.dat")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"quadratic: {figures}, expected {20 * math.log10(ratio):.4f} dBc")
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(ratio), abs=1e-3)
    assert figures["h2_dbm"] == pytest.approx(10 * math.log10(second_a ** 2 * 50 / 2 / 1e-3), abs=1e-3)
    assert figures["ceff_ff"] == pytest.approx(60.0, abs=1e-3)
    assert figures["h3_dbc"] < -80


def test_columns_are_read_by_name(built):
    result = post(built / "ls_columns_reordered.dat")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["ceff_ff"] == pytest.approx(90.0, abs=1e-3)


# wrong readings and broken files

@pytest.mark.parametrize("case, words", [
    ("ls_swapped.dat", "C_eff is negative"),
    ("ls_flipped.dat", "C_eff is negative"),
    ("ls_half_period.dat", "not a whole number"),
    ("ls_no_current.dat", "has no column i(vipad)"),
    ("ls_no_freq.dat", "holds no line '# freq_hz = value'"),
    ("ls_garbled.dat", "is not a row of numbers"),
    ("ls_not_a_number.dat", "not a number"),
    ("ls_empty.dat", "holds no column names"),
    ("missing.dat", "no such data file"),
])
def test_bad_input_fails_clearly(built, case, words):
    result = post(built / case)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "error:" in result.stderr and words in result.stderr
    assert "ceff_ff" not in result.stdout


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = post()
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_run_folder_is_read(built, tmp_path, monkeypatch):
    shutil.copy(built / "ls_linear_90ff.dat", tmp_path / "large_signal.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = post()
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["ceff_ff"] == pytest.approx(90.0, abs=1e-3)


# the function on waveforms built here

@pytest.mark.parametrize("closing", [False, True])
def test_window_with_or_without_its_closing_sample(closing):
    time, voltage, slope = window(closing=closing)
    figures = harmonics(time, voltage, 45e-15 * slope + 20e-6 * (voltage - 1.2), FREQ_HZ)
    print(f"closing sample {closing}: {figures['ceff_ff']:.6f} fF, {figures['geff_us']:.6f} uS")
    assert figures["periods"] == 4
    assert figures["ceff_ff"] == pytest.approx(45.0, abs=1e-6)
    assert figures["geff_us"] == pytest.approx(20.0, abs=1e-6)


def test_cubic_charge_raises_the_effective_capacitance():
    # Q = C0 (u + b u^3 / 3) gives i = -C0 A w [(1 + b A^2/4) sin(wt) + (b A^2/4) sin(3wt)]
    time, voltage, slope = window()
    cubic = 0.4
    third = cubic * 1.2 ** 2 / 4
    figures = harmonics(time, voltage, 60e-15 * (1 + cubic * (voltage - 1.2) ** 2) * slope, FREQ_HZ)
    print(f"cubic: {figures['ceff_ff']:.4f} fF, {figures['h3_dbc']:.4f} dBc")
    assert figures["ceff_ff"] == pytest.approx(60.0 * (1 + third), rel=1e-9)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(third / (1 + third)), abs=1e-6)
    assert figures["h2_dbc"] < -80


def test_window_off_by_more_than_the_tolerance_fails():
    time, voltage, slope = window()
    period = 1 / FREQ_HZ
    for shift, passes in ((0.2 * PERIOD_TOLERANCE, True), (5 * PERIOD_TOLERANCE, False)):
        stretched = time[0] + (time - time[0]) * (1 + shift / 4)
        print(f"window off by {shift:g} of a period ({shift * period:.3g} s)")
        if passes:
            harmonics(stretched, voltage, 60e-15 * slope, FREQ_HZ)
        else:
            with pytest.raises(MeasurementError, match="not a whole number"):
                harmonics(stretched, voltage, 60e-15 * slope, FREQ_HZ)


def test_uneven_samples_fail():
    time, voltage, slope = window()
    time = time.copy()
    time[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasurementError, match="not uniform"):
        harmonics(time, voltage, 60e-15 * slope, FREQ_HZ)


# the deck on a known capacitor, through ngspice

def test_deck_on_a_known_capacitor(tmp_path):
    """The large_signal bench with the macro and the PA replaced by 90 fF, run by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the large_signal deck can't run")
    deck = DECK.read_text()
    deck = re.sub(r"(?im)^\.include\s+spice/crowbar_pad_core\.spice\s*$", "", deck)
    deck = re.sub(r"(?im)^\.include\s+spice/crowbar_pad\.spice\s*$", ".param vdd=1.2", deck)
    deck = re.sub(r"(?im)^\.include\s+benches/(pa_cascode|kit_pad)\.inc\s*$", "", deck)
    deck, pa_count = re.subn(r"(?im)^xpa\s.*$", "", deck)
    deck, choice_count = re.subn(r"(?ims)^\.if\s*\(kit_diodes == 1\)\s*$.*?^\.endif\s*$", "cknown pad 0 90f", deck)
    deck, protection_count = re.subn(r"(?m)\bprotection=0\b", "protection=1", deck)
    assert (pa_count, choice_count, protection_count) == (1, 1, 1), \
        "the large_signal deck no longer has one PA, one protection block and one protection parameter"
    (tmp_path / "large_signal.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "large_signal.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "large_signal.dat").is_file(), "the deck wrote no large_signal.dat\n" + run.stdout
    swing = figures_of(run.stdout)
    print(f"swing: {swing}")
    assert swing["pad_max_v"] == pytest.approx(2.4, abs=0.01)
    assert swing["pad_min_v"] == pytest.approx(0.0, abs=0.01)

    result = post(tmp_path / "large_signal.dat")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"90 fF through the deck: {figures}")
    assert figures["ceff_ff"] == pytest.approx(90.0, abs=0.1)
    assert figures["h2_dbc"] < -80 and figures["h3_dbc"] < -80


def test_post_without_a_corner_fails(built):
    result = post(built / "ls_linear_90ff.dat", corner=None)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "SIGNOFF_CORNER" in result.stderr


def test_post_prints_the_model_beside_the_measurement(built):
    result = post(built / "ls_linear_90ff.dat", corner="tt")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"model against 90 fF: {figures['model_ceff_ff']:.2f} fF, {figures['ceff_error_pct']:.1f}%")
    assert figures["ceff_error_pct"] == pytest.approx(abs(figures["model_ceff_ff"] / 90.0 - 1) * 100, rel=1e-4)

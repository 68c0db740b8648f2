# Pad capacitance measurement

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from crowbar_pad.rf import admittance, capacitance, insertion_loss_db, pad_figures, read_one_port

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RF_DECK = ROOT / "benches" / "rf.sp"
Z0 = 50.0


def post(*arguments):
    return subprocess.run([sys.executable, "-m", "crowbar_pad.rf_post", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def shunt_loss_db(y):
    return 20 * math.log10(abs(1 + y * Z0 / 2))


def fixture_with(tmp_path, element):
    """The rf bench with the macro replaced by one element on the pad, run by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the rf fixture can't run")
    deck = RF_DECK.read_text()
    deck = re.sub(r"(?im)^\.include\s+spice/crowbar_pad_core\.spice\s*$", "", deck)
    deck = re.sub(r"(?im)^\.include\s+spice/crowbar_pad\.spice\s*$", ".param vdd=1.2", deck)
    deck = re.sub(r"(?im)^\.include\s+benches/kit_pad\.inc\s*$", "", deck)
    deck, count = re.subn(r"(?ims)^\.if\s*\(kit_diodes == 1\)\s*$.*?^\.endif\s*$", element, deck)
    assert count == 1, "the rf deck no longer has exactly one block that chooses the protection"
    (tmp_path / "rf.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "rf.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    touchstone = tmp_path / "pad.s1p"
    assert touchstone.is_file(), "the rf fixture wrote no pad.s1p\n" + run.stdout
    return touchstone


# known answers through the rf fixture

@pytest.mark.parametrize("farad, expected_ff", [("90f", 90.0), ("45f", 45.0)])
def test_known_capacitor_in_rf_fixture(tmp_path, farad, expected_ff):
    touchstone = fixture_with(tmp_path, f"cknown pad 0 {farad}")
    result = post(touchstone)
    assert result.returncode == 0, result.stderr
    measured = figures_of(result.stdout)["pad_cap_max_ff"]
    print(f"{farad}: read {measured:.4f} fF")

    # 1 fF rules out half, double and the opposite sign
    assert abs(measured - expected_ff) < 1.0
    for wrong in (expected_ff / 2, 2 * expected_ff, -expected_ff):
        assert abs(measured - wrong) > 1.0


def test_open_port_reads_zero(tmp_path):
    touchstone = fixture_with(tmp_path, "* no macro on the pad")
    result = post(touchstone)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"open port: {figures['pad_cap_max_ff']:.6f} fF, {figures['insertion_loss_db']:.6f} dB")
    assert abs(figures["pad_cap_max_ff"]) < 0.05
    assert abs(figures["insertion_loss_db"]) < 1e-4


def test_known_capacitor_loss(tmp_path):
    touchstone = fixture_with(tmp_path, "cknown pad 0 90f")
    expected = shunt_loss_db(2j * math.pi * 10.6e9 * 90e-15)
    measured = figures_of(post(touchstone).stdout)["insertion_loss_db"]
    print(f"90 fF at 10.6 GHz: {measured:.5f} dB, expected {expected:.5f} dB")
    assert measured == pytest.approx(expected, rel=1e-3)


# equations

def test_admittance_of_matched_open_and_short_loads():
    assert admittance(0, Z0) == pytest.approx(1 / Z0)
    assert admittance(1, Z0) == pytest.approx(0)
    assert abs(admittance(-1 + 1e-9, Z0)) > 1e6


def test_capacitance_sign_follows_the_susceptance():
    freq = np.array([5e9])
    assert capacitance(freq, 2j * np.pi * freq * 90e-15)[0] == pytest.approx(90e-15)
    assert capacitance(freq, -2j * np.pi * freq * 90e-15)[0] == pytest.approx(-90e-15)


def test_loss_of_a_known_conductance():
    assert insertion_loss_db(1 / 500, Z0) == pytest.approx(20 * math.log10(1.05))


# generated cases

def test_format_and_unit_of_the_file_are_honoured():
    figures = pad_figures(read_one_port(CASES / "cap_90ff_ghz_ma.s1p"))
    print(f"GHz, magnitude and angle: {figures.cap_max_ff:.4f} fF")
    assert figures.cap_max_ff == pytest.approx(90.0, abs=0.01)


def test_sign_flip_is_not_hidden():
    figures = pad_figures(read_one_port(CASES / "cap_90ff_conjugate.s1p"))
    print(f"conjugate of 90 fF: {figures.cap_max_ff:.4f} fF")
    assert figures.cap_max_ff == pytest.approx(-90.0, abs=0.01)


@pytest.mark.parametrize("case, frequency_ghz", [("cap_rising.s1p", 10.6), ("cap_falling.s1p", 3.1)])
def test_largest_capacitance_in_band(case, frequency_ghz):
    figures = pad_figures(read_one_port(CASES / case))
    print(f"{case}: {figures.cap_max_ff:.4f} fF at {figures.cap_max_freq_ghz:.4f} GHz")

    # 200 fF lies outside the band on both sides and must be left out
    assert figures.cap_max_ff == pytest.approx(80.0, abs=0.01)
    assert figures.cap_max_freq_ghz == pytest.approx(frequency_ghz, abs=1e-6)


@pytest.mark.parametrize("case, farad", [("cap_rising.s1p", 80e-15), ("cap_falling.s1p", 60e-15)])
def test_loss_is_taken_at_10p6_ghz(case, farad):
    figures = pad_figures(read_one_port(CASES / case))
    expected = shunt_loss_db(2j * math.pi * 10.6e9 * farad)
    print(f"{case}: {figures.insertion_loss_db:.5f} dB, expected {expected:.5f} dB")
    assert figures.insertion_loss_db == pytest.approx(expected, rel=1e-6)


def test_loss_of_a_shunt_resistor():
    figures = pad_figures(read_one_port(CASES / "shunt_500ohm.s1p"))
    print(f"500 Ohm: {figures.insertion_loss_db:.5f} dB, {figures.cap_max_ff:.2e} fF")
    assert figures.insertion_loss_db == pytest.approx(20 * math.log10(1.05), rel=1e-6)
    assert abs(figures.cap_max_ff) < 1e-6


# broken input

@pytest.mark.parametrize("case, words", [
    ("missing.s1p", "no such Touchstone file"),
    ("empty.s1p", "empty"),
    ("garbled.s1p", "not a readable one-port"),
    ("two_port.s1p", "not a readable one-port"),
    ("no_upper_edge.s1p", "no point at 10.6 GHz"),
    ("not_a_number.s1p", "not a number"),
])
def test_broken_file_fails_clearly(case, words):
    result = post(CASES / case)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "error:" in result.stderr and words in result.stderr
    assert "pad_cap_max_ff" not in result.stdout


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = post()
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_run_folder_is_read(tmp_path, monkeypatch):
    shutil.copy(CASES / "cap_rising.s1p", tmp_path / "pad.s1p")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = post()
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["pad_cap_max_ff"] == pytest.approx(80.0, abs=0.01)


# known capacitor log

def test_difference_from_the_known_value(tmp_path):
    shutil.copy(CASES / "cap_rising.s1p", tmp_path / "pad.s1p")
    (tmp_path / "run.log").write_text("some line\nknown_cap_ff = 78.5\n")
    result = post(tmp_path / "pad.s1p", "--known", "run.log")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"difference: {figures['known_cap_diff_ff']} fF")
    assert figures["known_cap_diff_ff"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("log_text, words", [
    (None, "no such log"),
    ("known_cap = 90\n", "holds no line"),
    ("known_cap_ff = lots\n", "not a number"),
])
def test_known_value_missing_fails(tmp_path, log_text, words):
    shutil.copy(CASES / "cap_rising.s1p", tmp_path / "pad.s1p")
    if log_text is not None:
        (tmp_path / "run.log").write_text(log_text)
    result = post(tmp_path / "pad.s1p", "--known", "run.log")
    print(f"exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert words in result.stderr

# Model calls against block runs of the extracted core

import dataclasses
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crowbar_pad.cap_bench import JUNCTION_BIASES_V
from crowbar_pad.leakage_bench import FIT_TEMPS_C
from crowbar_pad.model import (CORNERS, Bias, CapacitancePart, LeakagePart, ParameterError, StringDiode, TurnOnPart,
                               load, pad_capacitance, write_part)
from crowbar_pad.model.corner import read
from crowbar_pad.model.gather import gather, main as gather_main
from crowbar_pad.model.parameters import FOLDER, from_table, read_toml, to_table, write_toml
from crowbar_pad.rf import capacitance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# W1 and W2 against the macro's operating point, in V, and the share of
# the pad capacitance that the solved wells move, relative
WELL_TOLERANCE_V = 0.01
WELL_SHARE_TOLERANCE = 0.005

# pad capacitance at the sweep's 6 GHz, relative, the model_bias row's limit
CAPACITANCE_TOLERANCE = 0.05

# standby current at temperatures the laws were not fitted at, relative
STANDBY_TOLERANCE = 0.01
UNFITTED_TEMPS_C = (0, 55)

# swing current, gate lag and release against their decks, relative
SWING_TOLERANCE = 0.05
LAG_TOLERANCE = 0.1
RELEASE_TOLERANCE = 0.05


def recorded(corner):
    return tomllib.loads((CASES / f"model_calls_{corner}.toml").read_text())


@pytest.fixture(scope="module")
def models():
    return {corner: load(corner) for corner in CORNERS}


def relative(model, reference):
    return model / reference - 1


# calls against the block runs

def unfitted_biases(corner):
    """The macro_bias rows whose pad bias is no junction's fitting bias."""
    run = recorded(corner)["macro_bias"]
    pads = np.array(run["pad_v"])
    keep = ~np.any(np.isclose(pads[:, None], np.array(JUNCTION_BIASES_V)[None, :], atol=1e-9), axis=1)
    print(f"{corner}: {keep.sum()} of {pads.size} pad biases are no junction's fitting bias")
    return run["freq_hz"], [dict(zip(("pad_v", "w1_v", "w2_v", "real", "imag"), row)) for row in
                            zip(*(np.array(run[key])[keep] for key in
                                  ("pad_v", "w1_v", "w2_v", "admittance_real_s", "admittance_imag_s")))]


@pytest.mark.parametrize("corner", CORNERS)
def test_wells_follow_the_macro_between_fitted_biases(models, corner):
    model = models[corner]
    freq_hz, rows = unfitted_biases(corner)
    worst_well, worst_share = 0.0, 0.0
    for row in rows:
        w1, w2 = model.well_bias(row["pad_v"])

        # the wells' share of the capacitance error, against the model with the macro's own wells
        solved = float(model.pad_capacitance(row["pad_v"], freq_hz)[0])
        given = float(pad_capacitance(model.capacitance.macro, Bias(row["pad_v"], row["w1_v"], row["w2_v"],
                                                                    model.vdd_v), freq_hz)[0])
        print(f"  pad {row['pad_v']:.4f} V: W1 {w1:.4f} / {row['w1_v']:.4f} V, W2 {w2:.4f} / {row['w2_v']:.4f} V "
              f"(model / macro), C {solved * 1e15:.3f} fF with the solved wells, {given * 1e15:.3f} fF with the "
              f"macro's")
        worst_well = max(worst_well, abs(w1 - row["w1_v"]), abs(w2 - row["w2_v"]))
        worst_share = max(worst_share, abs(relative(solved, given)))
    print(f"{corner}: wells within {worst_well * 1e3:.2f} mV (tolerance {WELL_TOLERANCE_V * 1e3:g} mV), "
          f"their share of the capacitance {worst_share * 100:.3f}% (tolerance {WELL_SHARE_TOLERANCE * 100:g}%)")
    assert worst_well <= WELL_TOLERANCE_V
    assert worst_share <= WELL_SHARE_TOLERANCE





@pytest.mark.parametrize("corner", CORNERS)
def test_pad_capacitance_follows_the_macro_between_fitted_biases(models, corner):
    model = models[corner]
    freq_hz, rows = unfitted_biases(corner)
    worst = 0.0
    for row in rows:
        cap_model = float(model.pad_capacitance(row["pad_v"], freq_hz)[0])
        cap_run = float(capacitance(freq_hz, row["real"] + 1j * row["imag"]))
        print(f"  pad {row['pad_v']:.4f} V: {cap_model * 1e15:.2f} fF model, {cap_run * 1e15:.2f} fF macro")
        worst = max(worst, abs(relative(cap_model, cap_run)))
    print(f"{corner}: pad capacitance at {freq_hz / 1e9:g} GHz within {worst * 100:.2f}% "
          f"(tolerance {CAPACITANCE_TOLERANCE * 100:g}%)")
    assert worst <= CAPACITANCE_TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_standby_current_between_fitted_temperatures(models, corner):
    run = recorded(corner)["standby"]
    for celsius in UNFITTED_TEMPS_C:
        assert celsius not in FIT_TEMPS_C
        simulated = float(np.interp(celsius, run["temp_c"], run["current_a"]))
        model = models[corner].standby_current(celsius)
        print(f"{corner} at {celsius} C: model {model * 1e9:.5g} nA, block run {simulated * 1e9:.5g} nA, "
              f"{relative(model, simulated) * 100:+.3f}% (tolerance {STANDBY_TOLERANCE * 100:g}%)")
        assert abs(relative(model, simulated)) <= STANDBY_TOLERANCE


SWING_CASES = [pytest.param(corner, marks=pytest.mark.xfail(strict=False, reason=(
    "at ss_cold the swing deck's figure is below its resolution: each restart from its presets moves the "
    "wells by about 6 mV, which take microseconds to settle again, and reltol 1e-4 leaves about 2 nA of "
    "charge error in the 100-period mean, so it reads -1.11 nA where one 10 us transient at reltol 1e-6 "
    "settles at 0.90 to 0.96 nA and the model gives 0.99 nA")))
    if corner == "ss_cold" else corner for corner in CORNERS]


@pytest.mark.parametrize("corner", SWING_CASES)
def test_swing_current_against_the_swing_deck(models, corner):
    model = models[corner]
    deck = recorded(corner)["swing"]["signed_current_a"]
    current = model.swing_current(model.temp_c)
    print(f"{corner}: model {current * 1e9:.4g} nA, swing deck {deck * 1e9:.4g} nA, "
          f"{relative(current, deck) * 100:+.2f}% (tolerance {SWING_TOLERANCE * 100:g}%)")
    assert abs(relative(current, deck)) <= SWING_TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_lag_and_release_against_runs_no_fit_uses(models, corner):
    model, run = models[corner], recorded(corner)
    lag, release = model.gate_lag(), model.release_time()
    print(f"{corner}: gate lag {lag * 1e9:.4g} / {run['gate_lag']['lag_s'] * 1e9:.4g} ns (turnon_lag), release "
          f"{release * 1e9:.4g} / {run['release']['release_s'] * 1e9:.4g} ns (clamp_release), model / run, "
          f"tolerances {LAG_TOLERANCE * 100:g}% and {RELEASE_TOLERANCE * 100:g}%")
    assert abs(relative(lag, run["gate_lag"]["lag_s"])) <= LAG_TOLERANCE
    assert abs(relative(release, run["release"]["release_s"])) <= RELEASE_TOLERANCE

    # the hold is the detector's charge to the first inverter's threshold
    share = model.turn_on.threshold_v / model.vdd_v
    assert model.gate_hold() == pytest.approx(-model.detector_tau() * np.log(1 - share), rel=1e-12)


# inputs outside the fitted ranges

def test_out_of_range_inputs_name_the_range(models):
    model = models["tt"]
    cases = [(lambda: model.pad_capacitance(-0.1, 6e9), r"the pad bias -0.1 V is outside the range the model was fitted over at tt, 0 to 2.4 V"),
             (lambda: model.pad_capacitance(2.5, 6e9), r"0 to 2.4 V"),
             (lambda: model.well_bias(float("nan")), r"0 to 2.4 V"),
             (lambda: model.pad_admittance(1.2, 20e9), r"frequency .* 1e\+08 to 1.06e\+10 Hz"),
             (lambda: model.pad_capacitance(1.2, [3e9, 50e6]), r"1e\+08 to 1.06e\+10 Hz"),
             (lambda: model.standby_current(-41), r"the temperature -41 C is outside .* at tt, -40 to 85 C"),
             (lambda: model.swing_current(86), r"-40 to 85 C"),
             (lambda: model.release_time(5.0), r"below the 0.8 V"),
             (lambda: model.gate_lag(dataclasses.replace(model.turn_on.ramp, top=3.0)), r"1 to 2.5 V"),
             (lambda: load("nokit"), r"no corner 'nokit'.*tt, ss_hot, ss_cold, ff_hot")]
    for call, message in cases:
        with pytest.raises(ValueError, match=message) as error:
            call()
        print(f"refused: {error.value}")


# parameter files

def test_committed_files_say_they_are_generated():
    for corner in CORNERS:
        first = (FOLDER / f"{corner}.toml").read_text().splitlines()[0]
        print(f"{corner}: {first}")
        assert first.startswith("# generated by python3 -m crowbar_pad.model.gather (make model) from signoff sim")
        assert f"--corner {corner}" in first


def test_a_missing_parameter_file_fails_clearly(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file; make model writes it"):
        load("tt", tmp_path)


def garbled_copy(tmp_path, old, new):
    text = (FOLDER / "tt.toml").read_text()
    assert old in text
    (tmp_path / "tt.toml").write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("[leakage.string_diode]", "[leakage.string_diode", "not a parameter file"),
    ("pinch_slope = ", "pinch_slope = '0.98' #", r"pinch_slope: '0.98' is not a finite number"),
    ("pinch_slope = ", "pinch_error = ", "StringDiode has no field pinch_error"),
    ("[turnon", "[turn_on", r"holds the unknown \[turn_on\]"),
    ('[corner]\nname = "tt"\n', "[corner]\n", "Stamp's field name is missing"),
    ('name = "tt"', 'name = "nokit"', "names the corner 'nokit'"),
    ("c0 = ", "c0 = nan #", "c0: 'nan' is not a finite number"),
    ("capacitance = [[", "capacitance = [['x', ", "trigger.capacitance: is not an array of numbers"),
])
def test_a_garbled_parameter_file_fails_clearly(tmp_path, old, new, message):
    garbled_copy(tmp_path, old, new)
    with pytest.raises(ParameterError, match=message) as error:
        load("tt", tmp_path)
    print(f"refused: {error.value}")


def test_a_parameter_file_without_a_field_fails_clearly(tmp_path):
    text = (FOLDER / "tt.toml").read_text()
    lines = [line for line in text.splitlines(True) if not line.startswith("spec_power = ")]
    assert len(lines) < len(text.splitlines(True))
    (tmp_path / "tt.toml").write_text("".join(lines))
    with pytest.raises(ParameterError, match="StringDiode's field spec_power is missing"):
        load("tt", tmp_path)


def test_parameters_round_trip_exactly(tmp_path, models):
    model = models["ff_hot"]
    path = write_part(tmp_path, "ff_hot", model.vdd_v, model.temp_c, {
        "capacitance": model.capacitance, "leakage": model.leakage, "turnon": model.turn_on})
    table = read_toml(path)
    again = {key: from_table(kind, table[key], key) for key, kind in
             (("capacitance", CapacitancePart), ("leakage", LeakagePart), ("turnon", TurnOnPart))}
    print(f"round trip of {len(path.read_text().splitlines())} lines")
    assert to_table(again["capacitance"]) == to_table(model.capacitance)
    assert to_table(again["leakage"]) == to_table(model.leakage)
    assert to_table(again["turnon"]) == to_table(model.turn_on)
    assert again["capacitance"].macro.wiring == model.capacitance.macro.wiring
    assert any(b is None for _, b, _ in again["capacitance"].macro.wiring)


def test_a_field_added_to_a_class_flows_through(tmp_path):
    @dataclasses.dataclass
    class WiderDiode(StringDiode):
        series_ohm: float = 0.0

    diode = WiderDiode(1.8e-5, 1.8, -0.43, 6.8e-4, 0.5, 0.99, 5.7e-18, 1.11, series_ohm=55.0)
    write_toml(tmp_path / "diode.toml", {"diode": to_table(diode)}, "test")
    again = from_table(WiderDiode, read_toml(tmp_path / "diode.toml")["diode"], "diode")
    print(f"read back {again}")
    assert again == diode

    # a field with a default that the file lacks takes its default
    table = to_table(diode)
    del table["series_ohm"]
    assert from_table(WiderDiode, table, "diode").series_ohm == 0.0


# gathering the benches' parts

def test_gather_joins_the_parts_of_one_corner(tmp_path, models):
    model = models["tt"]
    (tmp_path / "cap").mkdir()
    (tmp_path / "leak").mkdir()
    cap = write_part(tmp_path / "cap", "tt", model.vdd_v, model.temp_c, {"capacitance": model.capacitance})
    leak = write_part(tmp_path / "leak", "tt", model.vdd_v, model.temp_c,
                      {"leakage": model.leakage, "turnon": model.turn_on})
    out = tmp_path / "out" / "tt.toml"
    assert gather_main(["--corner", "tt", "--out", str(out), "--source", "a test", str(cap), str(leak)]) == 0
    first = out.read_text().splitlines()[0]
    print(first)
    assert first.startswith("# generated by python3 -m crowbar_pad.model.gather (make model) from a test")
    assert read(out).standby_current(27) == pytest.approx(model.standby_current(27), rel=1e-15)

    # a part of another corner, a section twice, and a part alone are refused
    other = write_part(tmp_path, "ss_hot", 1.08, 85.0, {"capacitance": model.capacitance})
    with pytest.raises(ParameterError, match="fitted at ss_hot, not at tt"):
        gather([cap, other], "tt")
    with pytest.raises(ParameterError, match=r"a second \[capacitance\] section"):
        gather([cap, cap], "tt")
    assert gather_main(["--corner", "tt", "--out", str(out), "--source", "a test", str(cap)]) == 1
    assert out.is_file() and not out.with_suffix(".new").exists()


def test_a_parameter_file_of_another_corner_is_refused(tmp_path):
    (tmp_path / "tt.toml").write_text((FOLDER / "ss_hot.toml").read_text())
    with pytest.raises(ParameterError, match="tt.toml: holds the corner ss_hot"):
        load("tt", tmp_path)

# Judged model figures against recorded block runs

import dataclasses
import functools
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crowbar_pad import cap_bench
from crowbar_pad.channel_fit import STRING_OUTPUT
from crowbar_pad.model import Junction
from crowbar_pad.spice_bench import BenchError

RUNS = Path(__file__).resolve().parent / "cases" / "model_runs"
CORNERS = ("tt", "ff_hot", "ss_cold")

# the limits of the rows model_cap, model_bias and model_real, in percent
LIMITS = {"cap_error_pct": 10.0, "bias_error_pct": 5.0, "real_error_pct": 20.0}


@functools.cache
def recorded(corner):
    """The macro fitted to one corner's recorded block runs, with its folder
    and VDD, by the bench's own fit."""
    folder = RUNS / corner
    run = tomllib.loads((folder / "run.toml").read_text())
    wrapper = {"r_bus": run["r_bus"], "r_vdd": run["r_vdd"]}
    return folder, cap_bench.fit_model(folder, run["vdd"], run["temp_c"], wrapper), run["vdd"]


def figures(corner, macro):
    folder, _, vdd = recorded(corner)
    result = cap_bench.compare(folder, macro, vdd)
    return {name: getattr(result, name) for name in LIMITS}


def report(figure):
    return ", ".join(f"{name} {value:.2f}" for name, value in figure.items())


# wrong models

class FlippedJunction(Junction):
    """A junction read with the sign of its bias turned round."""

    def capacitance(self, v_reverse):
        return super().capacitance(-np.asarray(v_reverse, dtype=float))

    def admittance(self, freq_hz, v_reverse):
        return super().admittance(freq_hz, -np.asarray(v_reverse, dtype=float))


def string(macro, change):
    return dataclasses.replace(macro, **{name: change(getattr(macro, name)) for name in cap_bench.STRING_DIODES})


def flipped(junction):
    return FlippedJunction(**{field.name: getattr(junction, field.name) for field in dataclasses.fields(junction)})


def doubled(junction):
    forward = junction.forward
    if forward is not None:
        forward = dataclasses.replace(forward, charge_capacitance=2 * forward.charge_capacitance)
    return dataclasses.replace(junction, c_fixed=2 * junction.c_fixed, fixed_slope=2 * junction.fixed_slope,
                               c0=2 * junction.c0, forward=forward)


def forward_part(change):
    return lambda junction: dataclasses.replace(junction, forward=change(junction.forward))


WRONG = {
    "string diodes' bias flipped": lambda macro: string(macro, flipped),
    "Dp2 and Dp3 doubled": lambda macro: dataclasses.replace(macro, dp2=doubled(macro.dp2), dp3=doubled(macro.dp3)),
    "Dn's depletion part doubled": lambda macro: dataclasses.replace(
        macro, dn=dataclasses.replace(macro.dn, c0=2 * macro.dn.c0)),
    "well junctions doubled": lambda macro: dataclasses.replace(
        macro, well=dataclasses.replace(macro.well, c0=2 * macro.well.c0)),
    "string series resistance 1.44 times, the two-frequency split's": lambda macro: string(
        macro, lambda junction: dataclasses.replace(junction, r_series=1.44 * junction.r_series)),
    "no forward part": lambda macro: string(macro, forward_part(lambda forward: None)),
    "Dn's series resistance 1.44 times": lambda macro: dataclasses.replace(
        macro, dn=dataclasses.replace(macro.dn, r_series=1.44 * macro.dn.r_series)),
    "forward charge's slow share left out": lambda macro: string(
        macro, forward_part(lambda forward: dataclasses.replace(forward, slow_share=0.0))),
    "channel conductance doubled": lambda macro: string(macro, forward_part(lambda forward: dataclasses.replace(
        forward, channel=dataclasses.replace(forward.channel, spec_current=2 * forward.channel.spec_current)))),
    "Dn's fixed part taken at 3 V": lambda macro: dataclasses.replace(macro, dn=dataclasses.replace(
        macro.dn, c_fixed=macro.dn.c_fixed + 3 * macro.dn.fixed_slope, fixed_slope=0.0)),
}

# Wrong models that still pass every judged figure, with the figures they
# read. The pad at VDD and the 6 GHz sweep don't see the channel's
# conductance, Dn's loss is a small share of the pad's, and the string's
# channel stays off over the whole sweep at ss_cold.
MISSES = {
    ("no forward part", "ss_cold"): "cap 0.22, bias 0.51, real 1.02: at 1.08 V and -40 C the pad sweep puts "
                                    "0.36 V on each diode, where the channel's charge is a few fF",
    ("Dn's series resistance 1.44 times", "tt"): "cap 0.15, bias 0.33, real 8.26: Dn carries about a fifth of "
                                                 "the pad's loss at VDD",
    ("Dn's series resistance 1.44 times", "ff_hot"): "cap 0.24, bias 1.29, real 7.21: Dn carries about a fifth "
                                                     "of the pad's loss at VDD",
    ("Dn's series resistance 1.44 times", "ss_cold"): "cap 0.15, bias 0.24, real 8.60: Dn carries about a "
                                                      "fifth of the pad's loss at VDD",
    ("forward charge's slow share left out", "tt"): "cap 0.21, bias 0.78, real 0.67",
    ("forward charge's slow share left out", "ff_hot"): "cap 0.29, bias 4.34, real 0.96: 1% short of the bias "
                                                        "row's limit",
    ("forward charge's slow share left out", "ss_cold"): "cap 0.22, bias 0.26, real 1.02",
    ("channel conductance doubled", "tt"): "cap 0.21, bias 0.34, real 0.67: G is a few percent of the "
                                           "forward susceptance at 6 GHz",
    ("channel conductance doubled", "ff_hot"): "cap 0.29, bias 1.27, real 0.92",
    ("channel conductance doubled", "ss_cold"): "cap 0.22, bias 0.26, real 1.02",
    ("Dn's fixed part taken at 3 V", "tt"): "cap 1.16, bias 1.88, real 0.63: 1.4 fF of a 66 fF pad",
    ("Dn's fixed part taken at 3 V", "ff_hot"): "cap 1.07, bias 1.87, real 1.11: 1.5 fF of a 65 fF pad",
    ("Dn's fixed part taken at 3 V", "ss_cold"): "cap 1.14, bias 1.83, real 0.89: 1.4 fF of a 68 fF pad",
}


def wrong_case(wrong, corner):
    reason = MISSES.get((wrong, corner))
    marks = [pytest.mark.xfail(strict=False, reason=f"passes every judged figure: {reason}")] if reason else []
    return pytest.param(wrong, corner, marks=marks, id=f"{wrong}-{corner}")


# the fitted model and the wrong ones

@pytest.mark.parametrize("corner", CORNERS)
def test_the_fitted_model_passes_every_judged_figure(corner):
    _, macro, _ = recorded(corner)
    figure = figures(corner, macro)
    print(f"{corner}: {report(figure)}")
    for name, limit in LIMITS.items():
        assert figure[name] <= limit, name


@pytest.mark.parametrize("wrong, corner", [wrong_case(wrong, corner) for wrong in WRONG for corner in CORNERS])
def test_a_wrong_model_moves_a_judged_figure_past_its_limit(wrong, corner):
    _, macro, _ = recorded(corner)
    figure = figures(corner, WRONG[wrong](macro))
    past = [name for name, limit in LIMITS.items() if figure[name] > limit]
    print(f"{wrong} at {corner}: {report(figure)}, past the limit: {', '.join(past) or 'none'}")
    assert past


# the recorded runs themselves

@pytest.mark.parametrize("corner", CORNERS)
def test_each_recorded_file_names_its_run(corner):
    for path in sorted((RUNS / corner).iterdir()):
        first = path.read_text().splitlines()[0]
        print(f"{path.name}: {first[:90]}")
        assert first[2:].startswith(f"copied by tests/cases/make_model_cases.py from build/sim/model_{corner}")


@pytest.mark.parametrize("name", [cap_bench.BRANCH_CAPS, STRING_OUTPUT, cap_bench.FORWARD_RUN])
def test_a_recorded_run_with_a_file_missing_fails(tmp_path, name):
    shutil.copytree(RUNS / "tt", tmp_path / "tt")
    (tmp_path / "tt" / name).unlink()
    with pytest.raises(BenchError, match="no such simulation output") as caught:
        cap_bench.fit_model(tmp_path / "tt", 1.2, 27.0, {"r_bus": 0.5, "r_vdd": 0.2})
    print(caught.value)


def test_a_recorded_run_with_a_garbled_line_fails(tmp_path):
    shutil.copytree(RUNS / "tt", tmp_path / "tt")
    path = tmp_path / "tt" / cap_bench.BRANCHES
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a table of numbers") as caught:
        cap_bench.fit_model(tmp_path / "tt", 1.2, 27.0, {"r_bus": 0.5, "r_vdd": 0.2})
    print(caught.value)

# Run folders of the kit comparison

import pytest

from crowbar_pad import records


def write_run(out, bench, folder, parameters):
    run = out / "spec" / bench / folder
    run.mkdir(parents=True)
    lines = ["title", ".control", ".endc", ".param vdd=1.2"] + [f".param {name}={value}" for name, value in parameters]
    (run / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    (run / "run.log").write_text("pad_cap_max_ff = 54.7\n")
    return run


def test_macro_and_kit_runs_are_told_apart(tmp_path):
    print("one macro run and one kit run at tt, one kit run at ss_hot")
    macro = write_run(tmp_path, "rf", "tt", [])
    kit = write_run(tmp_path, "rf", "tt_protection_1.0", [("protection", "1.0")])
    write_run(tmp_path, "rf", "ss_hot_protection_1.0", [("protection", "1.0")])
    assert records._run_folder(tmp_path, "rf", "tt", 0) == macro
    assert records._run_folder(tmp_path, "rf", "tt", 1) == kit


def test_missing_run_fails(tmp_path):
    print("a kit run at tt only, asked for the macro")
    write_run(tmp_path, "rf", "tt_protection_1.0", [("protection", "1.0")])
    with pytest.raises(records.RecordError, match="0 runs"):
        records._run_folder(tmp_path, "rf", "tt", 0)


def test_garbled_protection_fails(tmp_path):
    print("a run whose protection is not a number")
    write_run(tmp_path, "swing", "ff_hot_protection_x", [("protection", "x")])
    with pytest.raises(records.RecordError, match="not a number"):
        records._run_folder(tmp_path, "swing", "ff_hot", 1)


def test_figures_of_a_run_without_the_figure_fail(tmp_path):
    print("a run log without the swing's figures")
    run = write_run(tmp_path, "swing", "ff_hot", [])
    with pytest.raises(records.RecordError, match="no pad_mean_ua"):
        records._figures_of(run, ["pad_mean_ua"])

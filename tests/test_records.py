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


def write_stress_run(out, folder, step, pad_peak_v, gate_hold_ratio):
    run = out / "spec" / "stress_ps" / folder
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"title\n.control\n.endc\n.param max_step={step}\n.end\n")
    (run / "run.log").write_text(f"pad_peak_v = {pad_peak_v}\ngate_hold_ratio = {gate_hold_ratio}\n"
                                 "time_points = 1000\n")


def test_step_record_tells_agreement_from_dependence(tmp_path):
    print("tt agrees within 2% at 20 and 5 ps, tt_sample_3 differs by 3% in its gate hold")
    write_stress_run(tmp_path, "tt_max_step_20p", "20p", 25.0, 0.99997)
    write_stress_run(tmp_path, "tt_max_step_5p", "5p", 25.2, 0.99990)
    write_stress_run(tmp_path, "tt_max_step_20p_sample_3", "20p", 25.0, 0.99997)
    write_stress_run(tmp_path, "tt_max_step_5p_sample_3", "5p", 25.1, 0.97)
    output = tmp_path / "step.txt"
    assert records.main(["step", str(output), str(tmp_path)]) == 0
    text = output.read_text()
    assert "At 20 ps the figures differ from the finest step at tt_sample_3." in text
    pairs = {pair["corner"]: pair for pair in records.step_pairs(
        [records.read_run(folder, records.STEP_FIGURES) | {"step": records._seconds_of(step)}
         for folder, step in ((tmp_path / "spec/stress_ps/tt_max_step_20p", "20p"),
                              (tmp_path / "spec/stress_ps/tt_max_step_5p", "5p"))], 2.0)}
    assert pairs["tt"]["agree"] is True
    assert pairs["tt"]["deviation_pct"]["pad_peak_v"] == pytest.approx(100 * 0.2 / 25.2)


def test_step_record_with_one_step_fails(tmp_path):
    print("a corner run at one time step only")
    write_stress_run(tmp_path, "ff_hot_max_step_20p", "20p", 25.0, 0.99)
    assert records.main(["step", str(tmp_path / "step.txt"), str(tmp_path)]) == 1


def test_step_record_with_a_failed_run_is_undecided(tmp_path):
    print("the finer run of ff_hot stopped without its figures")
    write_stress_run(tmp_path, "ff_hot_max_step_20p", "20p", 25.0, 0.99)
    run = tmp_path / "spec" / "stress_ps" / "ff_hot_max_step_5p"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("title\n.control\n.endc\n.param max_step=5p\n.end\n")
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    output = tmp_path / "step.txt"
    assert records.main(["step", str(output), str(tmp_path)]) == 1
    assert "Not decided at ff_hot" in output.read_text()


def test_step_record_with_a_garbled_step_fails(tmp_path):
    print("a run whose max_step is not a time")
    write_stress_run(tmp_path, "tt_max_step_x", "x", 25.0, 0.99)
    write_stress_run(tmp_path, "tt_max_step_5p", "5p", 25.0, 0.99)
    assert records.main(["step", str(tmp_path / "step.txt"), str(tmp_path)]) == 1

# Current held at 7 V from the TLP-style records

import math
from pathlib import Path

import pytest

from crowbar_pad import held_current
from crowbar_pad.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "held_current"


def run(line_v, pad_v, pad_a, mode="ps"):
    return {"mode": mode, "line_v": f"{line_v:g}", "pad_v": f"{pad_v:g}", "pad_a": f"{pad_a:g}", "failure": ""}


def failed(line_v, mode="ps"):
    return {"mode": mode, "line_v": f"{line_v:g}", "pad_v": "", "pad_a": "", "failure": "Timestep too small"}


def test_known_crossing():
    print("pad at 6 V with 20 mA and 8 V with 40 mA, so 7 V is crossed at 30 mA")
    rows = [run(4, 3.5, 0.01), run(7, 6.0, 0.02), run(10, 8.0, 0.04), run(20, 12.0, 0.16)]
    result = held_current.crossing(rows, "ps")
    assert result.status == "reached"
    assert result.current_a == pytest.approx(0.030)
    assert result.low["line_v"] == "7" and result.high["line_v"] == "10"
    assert result.resolution_pct == pytest.approx(100 * 0.02 / 0.03)


def test_other_modes_are_left_out():
    print("a pd curve beside the ps curve does not move the ps crossing")
    rows = [run(7, 6.0, 0.02), run(10, 8.0, 0.04), run(5, 7.5, 0.001, "pd"), run(3, 2.0, 0.0005, "pd")]
    assert held_current.crossing(rows, "ps").current_a == pytest.approx(0.030)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lowest_crossing_on_the_current_axis(order):
    print(f"a curve that reaches 7 V at 15 mA, snaps back to 5 V and reaches it again at 55 mA, rows {order}")
    rows = [run(5, 6.0, 0.010), run(8, 8.0, 0.020), run(10, 5.0, 0.040), run(12, 6.0, 0.050),
            run(14, 8.0, 0.060)]
    if order == "falling":
        rows.reverse()
    result = held_current.crossing(rows, "ps")
    assert result.status == "reached"
    assert result.current_a == pytest.approx(0.015)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_current_axis_rules_over_line_order(order):
    print(f"line amplitude and pad current in opposite orders, rows {order}: the current decides")
    rows = [run(20, 6.0, 0.010), run(15, 8.0, 0.030), run(10, 9.0, 0.050)]
    if order == "falling":
        rows.reverse()
    result = held_current.crossing(rows, "ps")
    assert result.current_a == pytest.approx(0.020)
    assert result.low["line_v"] == "20"


def test_curve_that_never_reaches_the_level():
    print("a curve that stops at 6.5 V")
    rows = [run(5, 3.0, 0.04), run(10, 5.0, 0.10), run(20, 6.5, 0.27)]
    result = held_current.crossing(rows, "ps")
    assert result.status == "never"
    assert math.isnan(result.current_a)
    assert "never reaches 7 V" in result.reason


def test_failed_run_outside_the_bracket_is_skipped():
    print("runs at 3 and 30 V failed, the crossing lies between the 7 and 10 V runs")
    rows = [failed(3), run(7, 6.0, 0.02), run(10, 8.0, 0.04), failed(30)]
    result = held_current.crossing(rows, "ps")
    assert result.status == "reached"
    assert result.current_a == pytest.approx(0.030)


def test_failed_run_between_the_bracket_is_undecided():
    print("the 8.5 V run between the bracketing 7 and 10 V runs failed")
    rows = [run(7, 6.0, 0.02), failed(8.5), run(10, 8.0, 0.04)]
    result = held_current.crossing(rows, "ps")
    assert result.status == "undecided"
    assert math.isnan(result.current_a)
    assert "8.5 V" in result.reason


def test_failed_run_above_a_curve_below_the_level_is_undecided():
    print("the curve stays below 7 V and the run above it failed")
    rows = [run(5, 3.0, 0.04), run(10, 5.0, 0.10), failed(20)]
    assert held_current.crossing(rows, "ps").status == "undecided"


def test_first_run_at_the_level_is_undecided():
    print("the lowest-current run already sits above 7 V")
    rows = [run(10, 7.9, 0.04), run(20, 13.0, 0.13)]
    assert held_current.crossing(rows, "ps").status == "undecided"


def test_garbled_row_fails():
    print("a pad voltage that is not a number")
    rows = held_current.read_record(CASES / "tlp_garbled_tt.csv", "tt")
    with pytest.raises(RecordError, match="pad_v"):
        held_current.crossing(rows, "ps")


def test_record_without_its_columns_fails():
    print("a record without the pad current")
    with pytest.raises(RecordError, match="columns"):
        held_current.read_record(CASES / "tlp_columns_tt.csv", "tt")


def test_record_of_another_corner_fails():
    print("a tt record filed as ss_hot")
    with pytest.raises(RecordError, match="another corner"):
        held_current.read_record(CASES / "tlp_corner_ss_hot.csv", "ss_hot")


def test_missing_record_fails(tmp_path):
    print("no record at all")
    with pytest.raises(RecordError, match="no such record"):
        held_current.read_record(tmp_path / "tlp_macro_tt.csv", "tt")
    assert held_current.main(["--runs", str(tmp_path)]) == 1


def test_mode_without_runs_fails():
    print("asked for nd, the record holds ps only")
    with pytest.raises(RecordError, match="no run of mode nd"):
        held_current.crossing([run(7, 6.0, 0.02)], "nd")


def test_documents_carry_the_table_of_the_records():
    results, _ = held_current.collect(ROOT / "runs", held_current.CORNERS)
    assert all(result.status != "undecided" for result in results.values()), "a crossing is undecided"
    table = held_current.table(results, held_current.CORNERS)
    text = (ROOT / "doc" / "datasheet.md").read_text()
    start = text.index(held_current.START) + len(held_current.START) + 1
    print("comparing the held-current table of the datasheet with the records")
    assert text[start:text.index(held_current.END)].rstrip() == table.rstrip(), "run make held_current"

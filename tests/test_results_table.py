# Datasheet results table from a sign-off report

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from crowbar_pad import results_table

CASES = Path(__file__).resolve().parent / "cases" / "results"
CORNERS = "tt,ss_hot,ss_cold,ff_hot"
DOCUMENT = f"# datasheet\n\n## Results\n\n{results_table.START}\nold table\n{results_table.END}\n\n## Next\n"


def git(root, *arguments):
    command = ["git", "-C", str(root), "-c", "user.name=case", "-c", "user.email=case@localhost", *arguments]
    return subprocess.run(command, check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def tree(tmp_path):
    """A work tree at a commit that holds the case's tracked input, its last
    report and values, and a document with the results markers."""
    git(tmp_path, "init", "-q")
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "deck.sp", tmp_path / "benches" / "deck.sp")
    git(tmp_path, "add", "benches/deck.sp")
    git(tmp_path, "commit", "-q", "-m", "case")
    run = tmp_path / "build" / "signoff" / "crowbar_pad"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", run / "report.json")
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    (tmp_path / "datasheet.md").write_text(DOCUMENT)
    print(f"case tree at {tmp_path}")
    return tmp_path


def generate(tree):
    return results_table.main([str(tree / "build/signoff/crowbar_pad/report.json"), str(tree / "datasheet.md"),
                               "--corners", CORNERS, "--root", str(tree)])


def refused(tree, capsys, words):
    status = generate(tree)
    error = capsys.readouterr().err
    print(error.strip())
    return status == 1 and words in error


def edit_report(tree, change):
    path = tree / "build/signoff/crowbar_pad/report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_known_table(tree):
    print("writing the table of the case report")
    assert generate(tree) == 0
    commit = git(tree, "rev-parse", "--short=12", "HEAD")
    expected = (CASES / "table.md").read_text().replace("COMMIT", commit)
    text = (tree / "datasheet.md").read_text()
    assert text == DOCUMENT.replace("old table\n", expected)


def test_missing_report(tree, capsys):
    print("removing the report")
    (tree / "build/signoff/crowbar_pad/report.json").unlink()
    assert refused(tree, capsys, "no such report")
    assert (tree / "datasheet.md").read_text() == DOCUMENT


def test_truncated_report(tree, capsys):
    print("cutting the report in half")
    path = tree / "build/signoff/crowbar_pad/report.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert refused(tree, capsys, "not a readable report")
    assert (tree / "datasheet.md").read_text() == DOCUMENT


def test_report_without_spec_check(tree, capsys):
    print("taking the spec check out of the report")
    edit_report(tree, lambda report: report["checks"].pop("spec"))
    assert refused(tree, capsys, "no spec check")


def test_unreadable_item(tree, capsys):
    print("garbling the text of one row")
    def garble(report):
        report["checks"]["spec"]["items"][0]["text"] = "69.97 fF at ss_hot"
    edit_report(tree, garble)
    assert refused(tree, capsys, "can't read")


def test_item_against_figure(tree, capsys):
    print("giving the pad capacitance a figure that its item does not read")
    edit_report(tree, lambda report: report["figures"].update({"spec.pad_cap": 79.9704}))
    assert refused(tree, capsys, "the figure spec.pad_cap")


def test_missing_row(tree, capsys):
    print("dropping the swing row from the report")
    def drop(report):
        items = report["checks"]["spec"]["items"]
        report["checks"]["spec"]["items"] = [item for item in items if item["name"] != "swing_leakage"]
    edit_report(tree, drop)
    assert refused(tree, capsys, "no row swing_leakage")
    assert (tree / "datasheet.md").read_text() == DOCUMENT


def test_missing_stretch_row(tree, capsys):
    print("dropping a stretch row's note from the report")
    def drop(report):
        notes = report["checks"]["spec"]["notes"]
        report["checks"]["spec"]["notes"] = [note for note in notes if "pd_peak" not in note]
    edit_report(tree, drop)
    assert refused(tree, capsys, "no row pd_peak")


def test_unmeasured_row(tree, capsys):
    print("turning one row into one that was not measured")
    def unmeasure(report):
        item = report["checks"]["spec"]["items"][1]
        item["status"], item["text"] = "error", "1 of 4 runs gave no value"
    edit_report(tree, unmeasure)
    assert refused(tree, capsys, "no value was measured")


def test_failed_run(tree, capsys):
    print("marking the run as failed")
    edit_report(tree, lambda report: report.update({"verdict": "FAIL"}))
    assert refused(tree, capsys, "SIGNOFF FAIL")


def test_partial_run(tree, capsys):
    print("marking the run as one with left-out checks")
    edit_report(tree, lambda report: report.update({"not_run": ["faults"]}))
    assert refused(tree, capsys, "left out faults")


def test_missing_values(tree, capsys):
    print("removing the table of values")
    (tree / "build/signoff/crowbar_pad/spec/values.csv").unlink()
    assert refused(tree, capsys, "no such table of values")


def test_values_of_another_run(tree, capsys):
    print("changing the worst pad capacitance in the table of values")
    path = tree / "build/signoff/crowbar_pad/spec/values.csv"
    path.write_text(path.read_text().replace("pad_cap,ss_hot,69.9704", "pad_cap,ss_hot,68.9704"))
    assert refused(tree, capsys, "different runs")


def test_report_of_another_commit(tree, capsys):
    print("committing a change to the run's tracked input")
    deck = tree / "benches" / "deck.sp"
    deck.write_text(deck.read_text().replace("1k", "2k"))
    git(tree, "commit", "-q", "-a", "-m", "changed")
    assert refused(tree, capsys, "differs from HEAD")


def test_document_without_markers(tree, capsys):
    print("removing the markers from the document")
    (tree / "datasheet.md").write_text("# datasheet\n")
    assert refused(tree, capsys, "exactly one results block")


@pytest.mark.parametrize("values", [[3.1027, 8.1685], [8.1685, 3.1027]])
def test_worst_under_an_upper_bound(values):
    print(f"worst of {values} under at most 100")
    assert results_table.worst(values, {"most": 100.0}) == 8.1685


@pytest.mark.parametrize("values", [[0.9999, 0.99998], [0.99998, 0.9999]])
def test_worst_over_a_lower_bound(values):
    print(f"worst of {values} over at least 0.9")
    assert results_table.worst(values, {"least": 0.9}) == 0.9999


@pytest.mark.parametrize("order", [1, -1])
def test_corner_cell_takes_the_worst_point(order):
    print(f"two temperatures at ff_hot, order {order}")
    row = {"name": "powerup_peak", "value": 8.1685, "where": "ff_hot temp=85.0", "bounds": {"most": 100.0}}
    found = [("ff_hot temp=-40.0", 3.1027), ("ff_hot temp=85.0", 8.1685)][::order]
    cells = results_table.corner_cells(row, {"powerup_peak": found}, ["tt", "ff_hot"])
    assert cells == {"tt": None, "ff_hot": 8.1685}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_cell_takes_the_lowest_sample(order):
    print(f"three mismatch samples at tt, order {order}")
    row = {"name": "clamp_hold_mismatch", "value": 0.9999, "where": "tt sample 2", "bounds": {"least": 0.9}}
    found = [("tt sample 1", 0.99998), ("tt sample 2", 0.9999), ("tt sample 3", 0.99995)][::order]
    cells = results_table.corner_cells(row, {"clamp_hold_mismatch": found}, ["tt", "ff_hot"])
    assert cells == {"tt": 0.9999, "ff_hot": None}

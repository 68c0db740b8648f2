# Datasheet results table from a sign-off report

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from crowbar_pad import markers

START = "<!-- results table: written by make results from the last sign-off report -->"
END = "<!-- end of results table -->"
COMMAND = "signoff run signoff/crowbar_pad.toml"
NAME = "crowbar_pad"

# rows in table order, with their words
ROWS = {
    "pad_cap": "pad capacitance, 3.1 to 10.6 GHz",
    "insertion_loss": "insertion loss at 10.6 GHz",
    "ps_peak": "peak pad voltage, positive to VSS, 1 A",
    "ps_peak_typical": "the same at the typical corner",
    "ps_peak_corners": "the same at every corner",
    "clamp_hold": "clamp gate hold",
    "clamp_hold_mismatch": "clamp gate hold, mismatch samples",
    "powerup_peak": "power-up clamp peak, fast corner at -40 and 85 C",
    "powerup_off": "power-up clamp peak, every corner",
    "swing_leakage": "mean pad current in the 3.1 GHz swing",
    "standby_typical": "standby current, typical",
    "standby_fast": "standby current, fast",
    "model_cap": "model pad capacitance against the extracted macro",
    "model_bias": "model pad capacitance over the pad bias (project row)",
    "model_real": "model Re(Y11) at the pad (project row)",
    "model_large_signal": "model C_eff over the 0 to 2 VDD swing (project row)",
    "pad_cap_stretch": "pad capacitance, stretch",
    "pd_peak": "peak pad voltage, positive to VDD, 1 A, stretch",
    "ns_peak": "peak pad voltage, negative to VSS, 1 A, stretch",
    "nd_peak": "peak pad voltage, negative to VDD, 1 A, stretch",
}

RESULT = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limits>at (?:least|most) [^)]*)\) at (?P<where>[^;]+)"
                    r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$")
STRETCH = re.compile(r"^stretch row (?P<name>[\w.+-]+), (?P<status>met|missed)(?: on the schematic)?: (?P<text>.*)$")
LIMIT = re.compile(r"at (least|most) (\S+)")


class ResultsError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResultsError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{what} is not finite")
    return value


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such report; run {COMMAND} first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: not a readable report ({error})") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{path}: the report is not a JSON object")
    missing = [key for key in ("version", "name", "verdict", "not_run", "figures", "checks", "inputs") if key not in report]
    if missing:
        raise ResultsError(f"{path}: the report has no {', '.join(missing)}")
    if report["name"] != NAME:
        raise ResultsError(f"{path}: the report is of {report['name']}, not {NAME}")
    if report["not_run"]:
        raise ResultsError(f"{path}: the run left out {', '.join(report['not_run'])}, so it was not a whole sign-off run")
    if report["verdict"] not in ("PASS", "OPEN"):
        raise ResultsError(f"{path}: the run's verdict is SIGNOFF {report['verdict']}, not PASS or OPEN")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise ResultsError(f"{path}: the report has no spec check with items and notes")
    return report


def _limits(text, what):
    bounds = {word: _number(value, f"{what}: the limit") for word, value in LIMIT.findall(text)}
    if not bounds:
        raise ResultsError(f"{what}: no limit in '{text}'")
    return bounds


def _row(name, text, status, figures, what):
    match = RESULT.match(text)
    if not match:
        raise ResultsError(f"{what}: can't read '{text}'")
    value = _number(match["value"], f"{what}: the value")
    figure = figures.get(f"spec.{name}")
    if figure is None:
        raise ResultsError(f"{what}: the report has no figure spec.{name}")
    figure = _number(figure, f"{what}: the figure spec.{name}")
    if not math.isclose(figure, value, rel_tol=1e-6, abs_tol=1e-12):
        raise ResultsError(f"{what}: the item reads {value:g} and the figure spec.{name} {figure:g}")
    return {"name": name, "value": figure, "unit": match["unit"] or "", "limits": match["limits"],
            "bounds": _limits(match["limits"], what), "where": match["where"].strip(), "status": status}


def report_rows(report):
    """Each row's worst value, unit, limit, place and status, by row name."""
    spec, figures = report["checks"]["spec"], report["figures"]
    rows = {}

    # binding rows are items of the spec check
    for item in spec["items"]:
        name = item.get("name", "")
        if name == "corners" or name.startswith("pending/"):
            continue
        what = f"row {name}"
        if item.get("status") == "error":
            raise ResultsError(f"{what}: no value was measured ({item.get('text', '')})")
        if item.get("status") == "pass":
            status = "met"
        elif item.get("status") == "fail" and item.get("may_stand"):
            status = "missed, recorded as out of reach"
        elif item.get("status") == "fail" and "pending" in item:
            status = "missed, pending"
        elif item.get("status") == "fail":
            status = "missed"
        else:
            raise ResultsError(f"{what}: unknown status '{item.get('status')}'")
        rows[name] = _row(name, item.get("text", ""), status, figures, what)

    # stretch rows are notes
    for note in spec["notes"]:
        match = STRETCH.match(note)
        if match:
            name = match["name"]
            rows[name] = _row(name, match["text"], f"stretch, {match['status']}", figures, f"stretch row {name}")
    return rows


def read_values(path):
    """Every measured value of every row: {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such table of values beside the report")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path}: the first line is not the header row,where,value,...")
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) < 3:
            raise ResultsError(f"{path}: line {number} has {len(line)} fields")
        values.setdefault(line[0], []).append((line[1], _number(line[2], f"{path}: line {number}")))
    return values


def worst(values, bounds):
    """The worst of several values against a row's bounds: the largest under a
    lone upper bound, the smallest under a lower one."""
    if not values:
        raise ResultsError("no values to choose from")
    if "most" in bounds and "least" in bounds:
        return min(values, key=lambda value: min(value - bounds["least"], bounds["most"] - value))
    return max(values) if "most" in bounds else min(values)


def corner_cells(row, measured, corners):
    """The row's worst value at each corner, None where it was not run."""
    found = measured.get(row["name"])
    if not found:
        raise ResultsError(f"row {row['name']}: the table of values holds none of its values")
    if not any(where == row["where"] and math.isclose(value, row["value"], rel_tol=1e-9, abs_tol=1e-15)
               for where, value in found):
        raise ResultsError(f"row {row['name']}: the report's worst, {row['value']:g} at {row['where']}, "
                           "is not in the table of values, so the two come from different runs")
    cells = {}
    for corner in corners:
        here = [value for where, value in found if where.split()[0] == corner]
        cells[corner] = worst(here, row["bounds"]) if here else None
    strange = sorted({where.split()[0] for where, _ in found} - set(corners))
    if strange:
        raise ResultsError(f"row {row['name']}: values at {', '.join(strange)}, which the table has no column for")
    return cells


def table(rows, measured, corners):
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ResultsError(f"the report has no row {', '.join(missing)}")
    unknown = [name for name in rows if name not in ROWS]
    if unknown:
        raise ResultsError(f"the report has rows that the table does not name: {', '.join(unknown)}")
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for name, words in ROWS.items():
        row = rows[name]
        cells = corner_cells(row, measured, corners)
        unit = f" {row['unit']}" if row["unit"] else ""
        shown = []
        for corner in corners:
            value = cells[corner]
            if value is None:
                shown.append("")
            elif corner == row["where"].split()[0]:
                shown.append(f"**{value:.5g}**")
            else:
                shown.append(f"{value:.5g}")
        lines.append(f"| {words} | {row['limits']}{unit} | " + " | ".join(shown) + f" | {row['status']} |")
    return "\n".join(lines) + "\n"


def run_commit(report, root):
    """The commit whose tracked files the run read, which must be HEAD."""
    tracked = set(_git(root, "ls-files", "-z").decode().split("\0")) - {""}
    read = {path: digest for path, digest in report["inputs"].items() if path in tracked}
    if not read:
        raise ResultsError("the report names no tracked file among its inputs, so its commit can't be told")
    for path, digest in sorted(read.items()):
        if hashlib.sha256(_git(root, "show", f"HEAD:{path}")).hexdigest() != digest:
            raise ResultsError(f"the run read a {path} that differs from HEAD's; check out the commit it ran on")
    return _git(root, "rev-parse", "--short=12", "HEAD").decode().strip()


def _git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)} failed: {result.stderr.decode().strip()}")
    return result.stdout


def block(report, measured, corners, commit):
    """The text between the markers."""
    heading = (f"Generated by `make results` (python3 -m crowbar_pad.results_table) from the report of "
               f"`{COMMAND}` on commit {commit} (signoff {report['version']}, SIGNOFF {report['verdict']}). "
               "Every figure is simulated on the extracted core in its wrapper, except the model rows, "
               "which compare the model with it. Bold marks the corner where the row is worst.")
    return heading + "\n\n" + table(report_rows(report), measured, corners)


def insert(text, generated):
    try:
        return markers.insert(text, START, END, generated, "results")
    except ValueError as error:
        raise ResultsError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.results_table",
                                     description="Write the datasheet's results table from a sign-off report.")
    parser.add_argument("report", type=Path, help="report.json of the last sign-off run")
    parser.add_argument("document", type=Path, help="the document that holds the results markers")
    parser.add_argument("--corners", required=True, help="the table's corner columns, with commas between them")
    parser.add_argument("--root", type=Path, default=Path("."), help="the git work tree that the run used")
    arguments = parser.parse_args(argv)
    try:
        print(f"results_table: reading {arguments.report}")
        report = read_report(arguments.report)
        measured = read_values(arguments.report.parent / "spec" / "values.csv")
        commit = run_commit(report, arguments.root)
        print(f"results_table: the run read commit {commit}")
        generated = block(report, measured, arguments.corners.split(","), commit)
        if not arguments.document.is_file():
            raise ResultsError(f"{arguments.document}: no such document")
        arguments.document.write_text(insert(arguments.document.read_text(), generated))
    except ResultsError as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    print(f"results_table: wrote the results table into {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

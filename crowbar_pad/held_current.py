# Current held at 7 V

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from crowbar_pad import markers
from crowbar_pad.records import MODE_NAMES, RecordError, read_csv

LEVEL_V = 7.0
HBM_OHM = 1500.0
RESOLUTION_PCT = 5.0
COLUMNS = ["mode", "line_v", "pad_v", "pad_a", "failure"]
CORNERS = ["tt", "ss_hot"]

# variant file stem, words for the table, PA on the pad
VARIANTS = [("macro", "Macro", True), ("kit", "Kit diodes", True),
            ("macro_no_pa", "Macro", False), ("kit_no_pa", "Kit diodes", False)]

START = "<!-- held-current table: written by make held_current from the TLP-style records -->"
END = "<!-- end of held-current table -->"


@dataclass
class Crossing:
    """Where a curve first reaches the level, if it does and that can be told."""
    status: str
    current_a: float = math.nan
    low: dict | None = None
    high: dict | None = None
    reason: str = ""

    @property
    def resolution_pct(self):
        """Bracket width in current as a share of the crossing current."""
        if self.status != "reached":
            return math.nan
        return 100.0 * (float(self.high["pad_a"]) - float(self.low["pad_a"])) / self.current_a


def _value(row, name, where):
    try:
        value = float(row[name])
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{where}: {name} is '{row.get(name)}', not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is not finite")
    return value


def crossing(rows, mode, level_v=LEVEL_V):
    """Line current at which the pad first reaches level_v in one mode.

    First means lowest on the current axis: the runs are taken in order of
    pad_a, and the crossing lies between the last run below the level and the
    first at or above it, interpolated linearly. Failed runs are skipped, but
    a failed run whose line amplitude lies between the two bracketing runs,
    or above every finished run when none reaches the level, leaves the
    answer undecided."""
    if not rows:
        raise RecordError("the record holds no rows")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise RecordError(f"the record has no column {', '.join(missing)}")
    chosen = [row for row in rows if row["mode"] == mode]
    if not chosen:
        raise RecordError(f"the record holds no run of mode {mode}")

    # parse every run, so a garbled one fails wherever it sits
    done, failed = [], []
    for row in chosen:
        where = f"mode {mode} at {row.get('line_v')} V"
        line_v = _value(row, "line_v", where)
        if row["failure"]:
            failed.append(line_v)
            continue
        done.append({**row, "_line": line_v, "_v": _value(row, "pad_v", where), "_a": _value(row, "pad_a", where)})
    if not done:
        return Crossing("undecided", reason="every run failed")
    done.sort(key=lambda row: (row["_a"], row["_line"]))

    # first run at or above the level on the current axis
    first = next((index for index, row in enumerate(done) if row["_v"] >= level_v), None)
    if first is None:
        highest = max(done, key=lambda row: row["_line"])
        above = [line for line in failed if line > highest["_line"]]
        if above:
            return Crossing("undecided", reason=f"below {level_v:g} V up to {highest['line_v']} V, and the runs at "
                            f"{', '.join(f'{line:g}' for line in above)} V above it failed")
        peak = max(done, key=lambda row: row["_v"])
        return Crossing("never", reason=f"never reaches {level_v:g} V, at most {peak['_v']:.3g} V "
                        f"at {peak['_a']:.3g} A ({peak['line_v']} V line)")
    if first == 0:
        return Crossing("undecided", reason=f"the lowest-current run ({done[0]['line_v']} V) already reaches "
                        f"{level_v:g} V, so nothing lies below to interpolate from")
    low, high = done[first - 1], done[first]

    # a failure between the bracketing runs could hold the crossing
    lower, upper = sorted((low["_line"], high["_line"]))
    between = [line for line in failed if lower < line < upper]
    if between:
        return Crossing("undecided", reason=f"the runs at {', '.join(f'{line:g}' for line in between)} V, between "
                        f"the bracketing {low['line_v']} and {high['line_v']} V runs, failed")
    share = (level_v - low["_v"]) / (high["_v"] - low["_v"])
    current = low["_a"] + share * (high["_a"] - low["_a"])
    return Crossing("reached", current, _row(low), _row(high), f"between the {low['line_v']} and {high['line_v']} V runs")


def _row(parsed):
    return {name: value for name, value in parsed.items() if not name.startswith("_")}


def read_record(path, corner):
    """Rows of one TLP-style record, checked to come from the corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    first = path.read_text(errors="replace").splitlines()[:1]
    if not first or not first[0].startswith("# made by python3 -m crowbar_pad.records tlp"):
        raise RecordError(f"{path}: is not a TLP-style record of crowbar_pad.records")
    if not first[0].rstrip().endswith(f" at {corner}"):
        raise RecordError(f"{path}: its first line names another corner than {corner}")
    rows = read_csv(path)
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise RecordError(f"{path}: lacks the columns {', '.join(COLUMNS)}")
    return rows


def _significant(value, digits=3):
    """The value rounded to the given significant digits, without an exponent."""
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


def _cell(result):
    if result is None:
        return "not recorded"
    if result.status == "never":
        return "not reached"
    return f"{_significant(1e3 * result.current_a)} mA ({_significant(result.current_a * HBM_OHM)} V)"


def collect(runs, corners):
    """Crossings by (variant, corner, mode), with the lines that report them."""
    results, lines = {}, []
    for stem, _, _ in VARIANTS:
        for corner in corners:
            path = Path(runs) / f"tlp_{stem}_{corner}.csv"
            rows = read_record(path, corner)
            modes = [mode for mode in MODE_NAMES if any(row["mode"] == mode for row in rows)]
            for mode in modes:
                try:
                    result = crossing(rows, mode)
                except RecordError as error:
                    raise RecordError(f"{path}: {error}") from None
                results[stem, corner, mode] = result
                if result.status == "reached":
                    lines.append(f"{stem:<12}{corner:<8}{mode:<4}{1e3 * result.current_a:>9.2f} mA"
                                 f"{result.current_a * HBM_OHM:>8.0f} V HBM   "
                                 f"{result.reason}, {float(result.low['pad_v']):.3f} V at "
                                 f"{1e3 * float(result.low['pad_a']):.2f} mA and {float(result.high['pad_v']):.3f} V at "
                                 f"{1e3 * float(result.high['pad_a']):.2f} mA, bracket {result.resolution_pct:.1f}%")
                else:
                    lines.append(f"{stem:<12}{corner:<8}{mode:<4}{result.status}: {result.reason}")
    return results, lines


def table(results, corners):
    """The datasheet block: the sentence above the table and the table."""
    heads = [f"{words}, {corner}" for words in ("Macro", "Kit diodes") for corner in corners]
    block = [
        f"The table gives the line current at which the pad first reaches {LEVEL_V:g} V late in the pulse, "
        f"with the human-body-model voltage that drives the same peak current through "
        f"{HBM_OHM / 1e3:g} kOhm in parentheses. `make held_current` interpolates it linearly in the records "
        "of `make tlp` between the last run below the level and the first at or above it, taking the runs "
        "in order of current. The macro's figures come from its extracted core and the kit pair's from "
        "the kit's cards, with the same trigger and clamp. The model caveats above apply, so the HBM "
        "figure is an estimate and not a rating (`runs/held_current.txt`).",
        "",
        "| Mode | " + " | ".join(heads) + " |",
        "|---" * (len(heads) + 1) + "|",
    ]
    for with_pa in (True, False):
        macro_stem = "macro" if with_pa else "macro_no_pa"
        kit_stem = "kit" if with_pa else "kit_no_pa"
        for mode, name in MODE_NAMES.items():
            if not any(key[0] in (macro_stem, kit_stem) and key[2] == mode for key in results):
                continue
            label = f"{name}, {'PA on the pad' if with_pa else 'no PA'}"
            cells = [_cell(results.get((stem, corner, mode))) for stem in (macro_stem, kit_stem) for corner in corners]
            block.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(block) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.held_current",
                                     description="line current at which the pad first reaches 7 V")
    parser.add_argument("documents", type=Path, nargs="*", help="documents that hold the table's markers")
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--record", type=Path, help="file for what this prints")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")

    try:
        results, lines = collect(arguments.runs, corners)
    except RecordError as error:
        print(f"held_current: error: {error}", file=sys.stderr)
        return 1

    # check every crossing is decided and resolved
    problems = [f"{' '.join(key)} is undecided" for key, result in results.items() if result.status == "undecided"]
    problems += [f"{' '.join(key)} is bracketed {result.resolution_pct:.1f}% wide, more than {RESOLUTION_PCT:g}%"
                 for key, result in results.items() if result.resolution_pct > RESOLUTION_PCT]
    text = [f"Line current at which the pad first reaches {LEVEL_V:g} V, from the TLP-style records in "
            f"{arguments.runs}/ (make tlp).", "Made by make held_current (python3 -m crowbar_pad.held_current). "
            f"HBM is the current times {HBM_OHM:g} Ohm. The bracket is the current between the two runs",
            "around the crossing, as a share of the crossing current.", ""] + lines
    text += [""] + ([f"not resolved: {problem}" for problem in problems] or
                    [f"Every crossing is decided and bracketed within {RESOLUTION_PCT:g}%."])
    print("\n".join(text))
    if arguments.record:
        arguments.record.write_text("\n".join(text) + "\n")
        print(f"held_current: wrote {arguments.record}")
    if problems:
        return 1

    block = table(results, corners)
    for document in arguments.documents:
        try:
            document.write_text(markers.insert(document.read_text(), START, END, block, "held-current table"))
        except ValueError as error:
            print(f"held_current: {document}: {error}", file=sys.stderr)
            return 1
        print(f"held_current: wrote the held-current table into {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Recorded large-signal pad load of the extracted macro

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from crowbar_pad.model.parameters import CORNERS

TARGET = HERE / "large_signal.csv"

# figures each run must print, as "name = value", in run.log or its post's log
FIGURES = ("freq_ghz", "ceff_ff", "geff_ms", "shunt_loss_db", "h2_dbc", "h3_dbc", "h2_dbm", "h3_dbm")
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|-?inf|nan)\s*$")


def corner_of(folder, run):
    parts = [part for part in folder.relative_to(run).parts if part in CORNERS]
    if len(parts) != 1:
        raise SystemExit(f"{folder}: names {len(parts)} corners in its path, one is expected")
    return parts[0]


def read_figures(folder):
    """Every 'name = value' line of the folder's logs, each name once."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match and match.group(1) in FIGURES:
                if match.group(1) in found:
                    raise SystemExit(f"{folder}: prints {match.group(1)} twice")
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{folder}: prints no {', '.join(missing)}, so it is not a whole large-signal run")
    return found


def main():
    parser = argparse.ArgumentParser(description="Write tests/cases/large_signal.csv from a folder of large-signal "
                                                 "runs of the extracted macro, one run a corner and frequency.")
    parser.add_argument("run", help="folder that holds the runs, each in a folder whose path names its corner")
    parser.add_argument("--about", default="runs of the extracted macro in the swing bench's set-up at 0 to 2 VDD",
                        help="what made the runs, for the file's first line")
    args = parser.parse_args()
    run = Path(args.run).resolve()

    # read each run's figures
    rows = []
    for log in sorted(run.rglob("run.log")):
        folder = log.parent
        rows.append((corner_of(folder, run), read_figures(folder)))
        print(f"make_large_signal_cases: {folder.relative_to(run)}: {rows[-1][0]}, "
              f"{rows[-1][1]['freq_ghz']:g} GHz, C_eff {rows[-1][1]['ceff_ff']:.3f} fF")
    if not rows:
        raise SystemExit(f"{run}: holds no run.log")

    # one line a corner and frequency
    rows.sort(key=lambda row: (CORNERS.index(row[0]), row[1]["freq_ghz"]))
    keys = [(corner, figures["freq_ghz"]) for corner, figures in rows]
    if len(set(keys)) != len(keys):
        raise SystemExit(f"{run}: holds a corner and frequency twice")
    lines = [f"# written by tests/cases/make_large_signal_cases.py from {args.run}, {args.about}; do not edit",
             "corner," + ",".join(FIGURES)]
    lines += [corner + "," + ",".join(f"{figures[name]:.6g}" for name in FIGURES) for corner, figures in rows]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"make_large_signal_cases: {len(rows)} runs written to {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

# Recorded large-signal pad load of the extracted macro

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from crowbar_pad.large_signal_table import collect  # noqa: E402
from crowbar_pad.records import RecordError  # noqa: E402

TARGET = HERE / "large_signal.csv"
FIGURES = ("ceff_ff", "geff_us", "shunt_loss_db", "h2_dbc", "h3_dbc", "h2_dbm", "h3_dbm")


def main():
    parser = argparse.ArgumentParser(description="Write tests/cases/large_signal.csv from the signoff sim runs of "
                                                 "bench large_signal, one run a corner and frequency.")
    parser.add_argument("outs", nargs="+", help="signoff sim --out folders of bench large_signal")
    parser.add_argument("--about", required=True, help="the command that made the runs, for the file's first line")
    args = parser.parse_args()

    # read each run's figures
    try:
        rows = collect(args.outs)
    except RecordError as error:
        raise SystemExit(f"make_model_large_signal_cases: {error}")
    if not rows:
        raise SystemExit("make_model_large_signal_cases: no large_signal run found")
    keys = [(row["corner"], row["freq_ghz"]) for row in rows]
    if len(set(keys)) != len(keys):
        raise SystemExit("make_model_large_signal_cases: a corner and frequency ran twice")

    # one line a corner and frequency
    lines = [f"# written by tests/cases/make_model_large_signal_cases.py from {args.about}; do not edit",
             "corner,freq_ghz," + ",".join(FIGURES)]
    lines += [f"{row['corner']},{row['freq_ghz']:g}," + ",".join(f"{row[name]:.6g}" for name in FIGURES)
              for row in rows]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"make_model_large_signal_cases: {len(rows)} runs written to {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

# Large-signal record and datasheet table

import argparse
import sys
from pathlib import Path

from crowbar_pad import markers
from crowbar_pad.merge_fingers import number
from crowbar_pad.records import RecordError, _figures_of, _parameters, _run_folders, _write_csv

START = "<!-- large-signal table: written by make large_signal from the extracted macro -->"
END = "<!-- end of large-signal table -->"
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_hot"]
FIGURES = ["ceff_ff", "model_ceff_ff", "ceff_error_pct", "geff_us", "shunt_loss_db",
           "h2_dbc", "h3_dbc", "h2_dbm", "h3_dbm"]
COLUMNS = ["corner", "freq_ghz"] + FIGURES


def collect(outs):
    """One row a run of bench large_signal, in corner and frequency order."""
    rows = []
    for folder in _run_folders(outs, "large_signal"):
        corner, parameters = _parameters(folder / "run.sp")
        if "freq" not in parameters:
            raise RecordError(f"{folder}: run.sp sets no freq")
        try:
            freq_ghz = number(parameters["freq"].strip()) / 1e9
        except ValueError:
            raise RecordError(f"{folder}: freq '{parameters['freq']}' is not a frequency") from None
        figures = _figures_of(folder, FIGURES)
        rows.append({"corner": corner, "freq_ghz": freq_ghz, **{name: figures[name] for name in FIGURES}})
    order = {corner: index for index, corner in enumerate(CORNER_ORDER)}
    rows.sort(key=lambda row: (order.get(row["corner"], len(order)), row["corner"], row["freq_ghz"]))
    return rows


def markdown(rows, source):
    lines = [f"Made by `make large_signal` from {source}, on the extracted macro in its wrapper. "
             "The model's C_eff comes from its own capacitance and leakage laws over the same swing.",
             "",
             "| Corner | f (GHz) | C_eff (fF) | model C_eff (fF) | model error (%) | G_eff (uS) | shunt loss (dB) "
             "| 2nd (dBc) | 3rd (dBc) | 2nd (dBm) | 3rd (dBm) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['freq_ghz']:g} | {row['ceff_ff']:.2f} | {row['model_ceff_ff']:.2f} "
                     f"| {row['ceff_error_pct']:.2f} | {row['geff_us']:.1f} | {row['shunt_loss_db']:.4f} "
                     f"| {row['h2_dbc']:.1f} | {row['h3_dbc']:.1f} | {row['h2_dbm']:.1f} | {row['h3_dbm']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.large_signal_table",
                                     description="Record the large_signal runs and write the datasheet's table.")
    parser.add_argument("csv", type=Path)
    parser.add_argument("outs", nargs="+", help="signoff sim --out folders of bench large_signal")
    parser.add_argument("--document", type=Path, action="append", default=[])
    parser.add_argument("--source", required=True, help="words for the run that made the figures")
    arguments = parser.parse_args(argv)
    try:
        rows = collect(arguments.outs)
        if not rows:
            raise RecordError("no large_signal run found")
        _write_csv(arguments.csv, COLUMNS, [{name: (f"{value:.6g}" if isinstance(value, float) else value)
                                             for name, value in row.items()} for row in rows],
                   [f"made by python3 -m crowbar_pad.large_signal_table from {arguments.source}",
                    "pad from 0 to 2 VDD through the PA's choke, driven from 50 Ohm; extracted macro in its wrapper",
                    "C_eff = Im(I1/V1)/(2 pi f) and G_eff = Re(I1/V1) of the macro's own pad current",
                    "harmonics relative to I1 and as power into 50 Ohm"])
        table = markdown(rows, arguments.source)
        for document in arguments.document:
            document.write_text(markers.insert(document.read_text(), START, END, table, "large-signal table"))
            print(f"large_signal_table: wrote the table into {document}")
    except (RecordError, ValueError) as error:
        print(f"large_signal_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Large-signal pad load of a large_signal run

import argparse
import os
import sys
from pathlib import Path

from crowbar_pad.large_signal import MeasurementError, harmonics, read_window
from crowbar_pad.model.large_signal import compare

DATA = "large_signal.dat"
PRINTED = ("ceff_ff", "geff_us", "shunt_loss_db", "h2_dbc", "h3_dbc", "h2_dbm", "h3_dbm", "v1_v", "i1_ma")


def _data(argument):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no data file given and SIGNOFF_DIR is not set")
    return Path(folder) / DATA


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m crowbar_pad.large_signal_post",
        description="Print the large-signal admittance and harmonic currents of the pad over a whole-period window.")
    parser.add_argument("data", nargs="?", help=f"the bench's data file (default: $SIGNOFF_DIR/{DATA})")
    arguments = parser.parse_args(argv)

    try:
        path = _data(arguments.data)
        print(f"large_signal_post: reading {path}", file=sys.stderr)
        freq_hz, time_s, voltage_v, current_a = read_window(path)
        figures = harmonics(time_s, voltage_v, current_a, freq_hz)
    except MeasurementError as error:
        print(f"large_signal_post: error: {error}", file=sys.stderr)
        return 1

    print(f"large_signal_post: {figures['periods']:.0f} periods at {freq_hz / 1e9:g} GHz", file=sys.stderr)
    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")

    # the model's C_eff over the same swing, for the model's own row
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("large_signal_post: error: SIGNOFF_CORNER is not set, so the model can't be compared", file=sys.stderr)
        return 1
    try:
        model = compare(corner, freq_hz, figures["ceff_ff"] * 1e-15)
    except (ValueError, OSError) as error:
        print(f"large_signal_post: error: the model at {corner}: {error}", file=sys.stderr)
        return 1
    for name in ("model_ceff_ff", "ceff_error_pct"):
        print(f"{name} = {model[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

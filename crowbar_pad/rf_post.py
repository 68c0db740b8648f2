# Pad capacitance and insertion loss of an rf run

import argparse
import os
import re
import sys
from pathlib import Path

from crowbar_pad.rf import MeasurementError, pad_figures, read_one_port

TOUCHSTONE = "pad.s1p"
KNOWN = re.compile(r"^\s*known_cap_ff\s*=\s*(\S+)\s*$", re.MULTILINE)


def _touchstone(argument):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no Touchstone file given and SIGNOFF_DIR is not set")
    return Path(folder) / TOUCHSTONE


def _known_cap_ff(log):
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log to read known_cap_ff from")
    found = KNOWN.findall(log.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{log}: holds no line 'known_cap_ff = value'")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{log}: known_cap_ff is '{found[-1]}', not a number") from None
    if value != value:
        raise MeasurementError(f"{log}: known_cap_ff is not a number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m crowbar_pad.rf_post",
        description="Print the pad capacitance and insertion loss of a one-port Touchstone file.")
    parser.add_argument("touchstone", nargs="?",
                        help=f"the file to read (default: $SIGNOFF_DIR/{TOUCHSTONE})")
    parser.add_argument("--known", metavar="LOG",
                        help="a deck log holding 'known_cap_ff = value'; also print the difference "
                             "from it. A relative path is taken beside the Touchstone file.")
    arguments = parser.parse_args(argv)

    try:
        path = _touchstone(arguments.touchstone)
        print(f"rf_post: reading {path}", file=sys.stderr)
        figures = pad_figures(read_one_port(path))
        known = None
        if arguments.known:
            log = Path(arguments.known)
            known = _known_cap_ff(log if log.is_absolute() else path.parent / log)
    except MeasurementError as error:
        print(f"rf_post: error: {error}", file=sys.stderr)
        return 1

    print(f"pad_cap_max_ff = {figures.cap_max_ff:.4f}")
    print(f"pad_cap_freq_ghz = {figures.cap_max_freq_ghz:.4f}")
    print(f"insertion_loss_db = {figures.insertion_loss_db:.5f}")
    if known is not None:
        print(f"known_cap_diff_ff = {figures.cap_max_ff - known:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

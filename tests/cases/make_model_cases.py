# Recorded block runs of the capacitance model bench

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from crowbar_pad.cap_bench import BRANCH_CAPS, BRANCHES, FORWARD_CAPS, FORWARD_RUN, MACRO_BIAS, PAD_PORT
from crowbar_pad.channel_fit import STRING_OUTPUT
from crowbar_pad.spice_bench import WRAPPER, read_wrapper

OUTPUTS = (BRANCHES, BRANCH_CAPS, FORWARD_RUN, FORWARD_CAPS, MACRO_BIAS, PAD_PORT, STRING_OUTPUT)
RUNS = ("build/sim/model_tt", "build/sim/model_ff_hot", "build/sim/model_ss_cold")
TARGET = HERE / "model_runs"


def header_value(header, pattern, what):
    found = re.findall(pattern, header.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{header}: holds {len(found)} {what}, one is expected")
    return float(found[0])


def copy_run(run):
    """Copies one corner's outputs, each with a first line that names it."""
    folders = sorted((ROOT / run / "spec" / "model").glob("*"))
    if len(folders) != 1:
        raise SystemExit(f"{run}: holds {len(folders)} corners of the model bench, one is expected")
    folder = folders[0]
    corner = folder.name
    source = (f"copied by tests/cases/make_model_cases.py from {run}, the run of signoff sim "
              f"signoff/crowbar_pad.toml model --corner {corner} --out {run} on the extracted core")
    target = TARGET / corner
    target.mkdir(parents=True, exist_ok=True)

    # copy each output behind its own comment mark
    for name in OUTPUTS:
        path = folder / name
        if not path.is_file():
            raise SystemExit(f"{path}: no such output, so the run is not a whole run of the model bench")
        mark = "!" if name.endswith(".s1p") else "#"
        (target / name).write_text(f"{mark} {source}, {name}\n" + path.read_text())

    # the corner's supply, temperature and the wrapper the bench read
    header = folder / "header.spice"
    vdd = header_value(header, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "VDD values")
    temp_c = header_value(header, r"^\.temp\s+(\S+)\s*$", "temperatures")
    wrapper = read_wrapper(ROOT / WRAPPER)
    (target / "run.toml").write_text(
        f"# {source}, with the wrapper's resistances from {WRAPPER}\n"
        f'corner = "{corner}"\nvdd = {vdd:g}\ntemp_c = {temp_c:g}\n'
        f"r_bus = {wrapper['r_bus']:g}\nr_vdd = {wrapper['r_vdd']:g}\n")
    print(f"make_model_cases: {run} ({corner}, {vdd:g} V, {temp_c:g} C) copied to {target.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Copy model bench runs into tests/cases/model_runs.")
    parser.add_argument("runs", nargs="*", default=RUNS,
                        help="signoff sim run folders of the model bench, one corner each, under the project")
    for run in parser.parse_args().runs:
        copy_run(run)


if __name__ == "__main__":
    main()

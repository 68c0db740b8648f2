# Macro symbol in an xschem testbench

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cases" / "symbol" / "pa_testbench.sch"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def netlist(tmp_path):
    """The SPICE netlist of the testbench, with the project's symbols on the library path."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    print(f"netlisting {TESTBENCH.name} into {tmp_path}")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", f"set top_is_subckt 0; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
         "-o", str(tmp_path), "-N", "pa_testbench.spice", str(TESTBENCH)],
        capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
        env={**os.environ, "HOME": str(home)})
    output = tmp_path / "pa_testbench.spice"
    assert done.returncode == 0 and output.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return output.read_text()


def subckt_pins(path, name):
    match = re.search(rf"^\.subckt {name} ([^\n]*)$", Path(path).read_text(), re.M | re.I)
    assert match, f"{path} defines no subcircuit {name}"
    return match.group(1).split()


def test_symbol_brings_in_the_wrapper_and_the_core(tmp_path):
    text = netlist(tmp_path)
    includes = [Path(line.split(None, 1)[1].strip()) for line in text.splitlines() if line.lower().startswith(".include")]
    print("includes:", *includes)
    assert [path.name for path in includes] == ["crowbar_pad.spice", "crowbar_pad_core.spice"]
    assert includes[0] == ROOT / "spice" / "crowbar_pad.spice"
    assert includes[1] == ROOT / "build" / "merged" / "crowbar_pad_core.spice"
    for path in includes:
        assert path.is_file(), f"{path} is not built"
    assert subckt_pins(includes[0], "crowbar_pad") == ["PAD", "VDD", "VSS"]
    assert subckt_pins(includes[1], "crowbar_pad_core")[:3] == ["PAD", "VDD", "VSS"]


def test_symbol_pins_reach_the_testbench_nets(tmp_path):
    text = netlist(tmp_path)
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("xesd ")]
    print("instance:", instances)
    assert instances == [["xesd", "pa_out", "vdd", "0", "crowbar_pad"]]

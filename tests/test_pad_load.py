# Pad load of the extracted core

from pathlib import Path

import pytest

from crowbar_pad import cap_rules, markers, pad_load
from crowbar_pad.pad_load import Bench, LoadError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pad_load"
BENCH = Bench(CASES / "run.sp", CASES / "cells.spice", CASES / "spiceinit")

# the known case: a 40 fF device, PAD to VSS 10 fF, PAD to VDD 5 fF and
# 6 fF to W1 in series with 12 fF from W1 to VSS
DEVICES_FF = 40.0
COSTS_FF = {"Cw0": 10.0, "Cw1": 4.0, "Cw2": 4.0, "Cw3": 5.0}
FULL_FF = 59.0


def test_known_loads_by_net(tmp_path):
    core = pad_load.read_core(CASES / "core.spice")
    pad_load.check_bench(BENCH, core)
    print("running the known-load testbench with each coupling removed")
    load = pad_load.loads_by_net(core, BENCH, tmp_path)
    print(pad_load.net_table(load))
    assert load.devices_ff == pytest.approx(DEVICES_FF, abs=0.01)
    assert load.full_ff == pytest.approx(FULL_FF, abs=0.01)
    costs = {coupling.name: cost for coupling, cost in load.costs}
    assert costs == pytest.approx(COSTS_FF, abs=0.01)


def test_removal_keeps_every_other_line():
    core = pad_load.read_core(CASES / "core.spice")
    kept = core.without(["Cw1"])
    assert len(kept) == len(core.lines) - 1
    assert not any(line.startswith("Cw1 ") for line in kept)
    assert "Cw4 VDD VSS 1p" in kept


def test_splice_replaces_the_core_alone():
    cells = BENCH.cells.read_text()
    spliced = pad_load.splice(cells, [".subckt crowbar_pad_core PAD VDD VSS W1 W2 GATE", ".ends crowbar_pad_core"])
    assert ".subckt junction A K" in spliced and "Cj A K 40f" in spliced
    assert "Cw0" not in spliced


def test_missing_netlist_fails():
    with pytest.raises(LoadError, match="no such netlist"):
        pad_load.read_core(CASES / "absent.spice")


@pytest.mark.parametrize("case, message", [
    ("garbled_line.spice", r"garbled_line.spice:5: not a coupling capacitor"),
    ("garbled_value.spice", r"garbled_value.spice:5: the value 'six' is not a number"),
    ("no_core.spice", r"holds 0 subcircuits crowbar_pad_core"),
])
def test_garbled_netlist_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(LoadError, match=message):
        pad_load.read_core(CASES / case)


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    document = tmp_path / "datasheet.md"
    document.write_text(f"{pad_load.START}\nold\n{pad_load.END}\n")
    status = pad_load.main([str(document), "--merged", str(tmp_path / "absent.spice"), "--gds", "core.gds",
                            "--config", "signoff/crowbar_pad.toml", "--out", str(tmp_path / "run")])
    assert status == 1
    assert "no such netlist" in capsys.readouterr().err
    assert "old" in document.read_text()
    assert not (tmp_path / "run").exists()


def test_magic_netlist_gives_the_pad_couplings():
    couplings = pad_load.pad_couplings(pad_load.read_core(CASES / "flat.spice", "flat"))
    assert couplings == pytest.approx({("PAD", "VDD"): 0.5e-15, ("PAD", "W1"): 21e-15, ("PAD", "VSS"): 15.5e-15})


def test_extraction_off_by_more_than_the_share_fails():
    core = pad_load.read_core(CASES / "flat.spice", "flat")
    couplings = pad_load.pad_couplings(core)
    pad_load.check_same(core, couplings, "same")
    couplings[("PAD", "W1")] *= 1.02
    with pytest.raises(LoadError, match="PAD to W1"):
        pad_load.check_same(core, couplings, "two percent off")


def test_rules_of_the_nominal_variant():
    text = (CASES / "rules.tech").read_text()
    rules = cap_rules.rules(text)
    assert [rule.name for rule in rules] == ["Metal1 sidewall", "Metal1 over n-well", "Metal2 over Metal1"]
    assert [len(rule.lines) for rule in rules] == [1, 2, 3]

    # zero one pair, and nothing else
    changed = cap_rules.zeroed(text, rules[2]).splitlines()
    original = text.splitlines()
    differ = [index for index, line in enumerate(original) if line.split() != changed[index].split()]
    assert [original[index].split()[0] for index in differ] == ["defaultoverlap", "defaultsideoverlap",
                                                                "defaultsideoverlap"]
    assert all(changed[index].split()[5] == "0" for index in differ)
    assert all(index < original.index("variants (hrhc)") for index in differ)


def test_rule_table_orders_by_the_pad():
    core = pad_load.read_core(CASES / "core.spice")
    costs = [(coupling, COSTS_FF[coupling.name]) for coupling in core.on_pad()]
    load = pad_load.NetLoad(FULL_FF, DEVICES_FF, costs)
    baseline = pad_load.pad_couplings(core)
    rules = pad_load.RuleLoad(baseline, [
        ("Metal1 sidewall", {key: 0.1e-15 for key in baseline} | {("PAD", "VSS"): 1.5e-15}),
        ("Metal2 over Metal1", {key: 0.0 for key in baseline} | {("PAD", "W1"): 3e-15}),
    ])
    table = pad_load.rule_table(rules, load)
    print(table)
    lines = table.splitlines()

    # PAD to W1 costs 4 of 6 fF on the pad, so 3 fF of it outweighs 1.5 fF of
    # PAD to VSS and the small drops, which are left blank
    assert lines[0] == "| Rule at zero | PAD to VSS | PAD to W1 | On the pad, estimated (fF) |"
    assert lines[2] == "| Metal2 over Metal1 |  | 3.00 | 2.00 |"
    assert lines[3] == "| Metal1 sidewall | 1.50 |  | 1.70 |"
    assert lines[-1] == "| the coupling in the netlist | 10.00 | 6.00 | |"


def test_datasheet_holds_one_pad_load_block():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    markers.insert(text, pad_load.START, pad_load.END, "", "pad-load table")
    with pytest.raises(ValueError):
        markers.insert("no table here\n", pad_load.START, pad_load.END, "", "pad-load table")

# Pad load of the extracted core

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from crowbar_pad import cap_rules, markers
from crowbar_pad.merge_fingers import number
from crowbar_pad.rf import MeasurementError, pad_figures, read_one_port

CELL = "crowbar_pad_core"
PAD_NETS = ("PAD", "W1", "W2")
NET_ORDER = ("PAD", "W1", "W2", "VDD", "VSS")
CORNER = "ss_hot"
WORKERS = 2

# element lines that pass through unread
ELEMENTS = set("XRDMLQ")

# The unmodified netlist must give the figure of signoff's own run within
# SAME_FF, and Magic's extraction with the kit's rules must give each
# coupling of the netlist within SAME_SHARE of its value.
SAME_FF = 0.01
SAME_SHARE = 0.01

# smallest drop of a coupling that the rule table lists, in F
SHOWN_DROP_F = 0.2e-15

STAMP = ".pad_load"
START = "<!-- pad-load table: written by make pad_load from the extracted core -->"
END = "<!-- end of pad-load table -->"


class LoadError(ValueError):
    pass


def progress(text):
    print(f"pad_load: {text}", flush=True)


def rank(net):
    return NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER)


def pair(nets):
    return tuple(sorted(nets, key=lambda net: (rank(net), net)))


def label(nets):
    first, second = pair(nets)
    return f"{first} to {second}"


# netlist

@dataclass(frozen=True)
class Coupling:
    name: str
    nets: tuple
    farads: float

    @property
    def on_pad(self):
        return any(net in PAD_NETS for net in self.nets)


@dataclass
class Core:
    source: str
    lines: list
    couplings: list

    def on_pad(self):
        return [coupling for coupling in self.couplings if coupling.on_pad]

    def without(self, names):
        """The subcircuit's lines without the coupling capacitors named."""
        names = set(names)
        return [line for line in self.lines if not (line.split() and line.split()[0] in names)]

    def elements(self):
        return [line.split() for line in self.lines if line.strip() and not line.lstrip().startswith("*")]

    def devices(self):
        return [tokens for tokens in self.elements() if tokens[0][0].upper() in ELEMENTS]


def _block(lines, cell, source):
    starts = [index for index, line in enumerate(lines)
              if [token.lower() for token in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise LoadError(f"{source}: holds {len(starts)} subcircuits {cell}, not one")
    for index in range(starts[0] + 1, len(lines)):
        tokens = lines[index].split()
        if tokens[:1] and tokens[0].lower() == ".ends":
            return starts[0], index
    raise LoadError(f"{source}: the subcircuit {cell} has no .ends")


def parse_coupling(line, where):
    tokens = line.split("$", 1)[0].split()
    if len(tokens) != 4:
        raise LoadError(f"{where}: not a coupling capacitor 'Cname net net value': {line.strip()}")
    try:
        farads = number(tokens[3])
    except ValueError:
        raise LoadError(f"{where}: the value '{tokens[3]}' is not a number") from None
    return Coupling(tokens[0], (tokens[1], tokens[2]), farads)


def read_core(path, cell=CELL):
    """The subcircuit's lines and its coupling capacitors."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such netlist")
    lines = path.read_text(errors="replace").splitlines()
    start, end = _block(lines, cell, path)
    couplings = []
    for index in range(start + 1, end):
        text = lines[index].strip()
        if not text or text.startswith("*"):
            continue
        if text[0].upper() == "C":
            couplings.append(parse_coupling(text, f"{path}:{index + 1}"))
        elif text[0].upper() not in ELEMENTS:
            raise LoadError(f"{path}:{index + 1}: not an element line: {text}")
    return Core(str(path), lines[start:end + 1], couplings)


def pad_couplings(core):
    """Each coupling on PAD, W1 or W2 by its pair of nets, in F."""
    values = {}
    for coupling in core.on_pad():
        key = pair(coupling.nets)
        values[key] = values.get(key, 0.0) + coupling.farads
    return values


# rf testbench

@dataclass
class Bench:
    deck: Path
    cells: Path
    init: Path


def figure_of(touchstone):
    try:
        return pad_figures(read_one_port(touchstone)).cap_max_ff
    except MeasurementError as error:
        raise LoadError(str(error)) from None


def signoff_bench(config, folder):
    """The rf testbench at ss_hot as signoff writes it, and the figure of its own run."""
    command = ["signoff", "sim", str(config), "rf", "--corner", CORNER, "--out", str(folder)]
    progress("running " + " ".join(command))
    log = folder.with_name(folder.name + ".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise LoadError("signoff is not installed") from None

    # A missed row makes signoff sim exit 1, and the table is wanted most
    # then, so the run's own files decide.
    run = folder / "spec" / "rf" / CORNER
    bench = Bench(run / "run.sp", run / "cells.spice", folder / "spice" / ".spiceinit")
    for path in (bench.deck, bench.cells, bench.init, run / "pad.s1p"):
        if not path.is_file():
            raise LoadError(f"signoff sim exited with {result.returncode} and left no {path}, see {log}")
    return bench, figure_of(run / "pad.s1p")


def check_bench(bench, core):
    simulated = read_core(bench.cells)
    if simulated.elements() != core.elements():
        raise LoadError(f"{bench.cells}: the rf testbench does not simulate the subcircuit of {core.source}")


def splice(cells, lines, source="cells"):
    """The cells text with the core's subcircuit replaced by the lines."""
    text = cells.splitlines()
    start, end = _block(text, CELL, source)
    return "\n".join(text[:start] + lines + text[end + 1:]) + "\n"


def simulate(bench, lines, folder):
    """pad_cap_max_ff of the testbench with the core's subcircuit given by the lines."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    shutil.copy(bench.deck, folder / "run.sp")
    shutil.copy(bench.init, folder / ".spiceinit")
    (folder / "cells.spice").write_text(splice(bench.cells.read_text(), lines, bench.cells))
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise LoadError("ngspice is not installed") from None
    if result.returncode != 0:
        raise LoadError(f"{folder}: ngspice exited with {result.returncode}, see run.log")
    return figure_of(folder / "pad.s1p")


# load by net

@dataclass
class NetLoad:
    full_ff: float
    devices_ff: float
    costs: list


def loads_by_net(core, bench, folder, workers=WORKERS):
    """The devices' share, each coupling's leave-one-out cost and the full figure, in fF."""
    on_pad = core.on_pad()
    if not on_pad:
        raise LoadError(f"{core.source}: no coupling on PAD, W1 or W2, so it was not extracted with capacitance")
    cases = [("full", []), ("devices", [coupling.name for coupling in on_pad])]
    cases += [(f"without_{coupling.name}", [coupling.name]) for coupling in on_pad]

    def run(case):
        name, removed = case
        figure = simulate(bench, core.without(removed), Path(folder) / name)
        progress(f"{name}: pad_cap_max_ff = {figure:.4f}")
        return figure

    with ThreadPoolExecutor(workers) as pool:
        full, devices, *alone = pool.map(run, cases)
    return NetLoad(full, devices, [(coupling, full - figure) for coupling, figure in zip(on_pad, alone)])


# load by layer rule

@dataclass
class RuleLoad:
    baseline: dict
    drops: list


def check_same(core, extracted, source):
    expected = pad_couplings(core)
    for key in sorted(set(expected) | set(extracted)):
        want, got = expected.get(key, 0.0), extracted.get(key, 0.0)
        if abs(got - want) > SAME_SHARE * max(abs(want), abs(got)):
            raise LoadError(f"{source}: Magic gives {label(key)} {got * 1e15:.4g} fF with the kit's rules, "
                            f"against {want * 1e15:.4g} fF in {core.source}")


def loads_by_rule(gds, core, folder, workers=WORKERS, magic=None):
    """Each coupling's drop, in F, with one of Magic's coupling rules at zero."""
    magic = Path(magic) if magic else cap_rules.kit_magic()
    text = (magic / cap_rules.EXTRACT_TECH).read_text()
    rules = cap_rules.rules(text)
    folder = Path(folder)
    progress(f"{len(rules)} coupling rules in {magic / cap_rules.EXTRACT_TECH}")

    # extract with the kit's rules first
    kit = read_core(cap_rules.extract(gds, CELL, text, folder / "kit", magic), "flat")
    baseline = pad_couplings(kit)
    check_same(core, baseline, kit.source)
    progress("Magic's extraction with the kit's rules gives the netlist's couplings")

    def run(rule):
        extracted = read_core(cap_rules.extract(gds, CELL, cap_rules.zeroed(text, rule), folder / rule.folder, magic),
                              "flat")
        if extracted.devices() != kit.devices():
            raise LoadError(f"{extracted.source}: holds other devices than {kit.source}")
        values = pad_couplings(extracted)
        drops = {key: baseline[key] - values.get(key, 0.0) for key in baseline}
        largest = max(drops, key=drops.get)
        progress(f"{rule.name} at zero: largest drop {drops[largest] * 1e15:.2f} fF on {label(largest)}")
        return rule.name, drops

    with ThreadPoolExecutor(workers) as pool:
        return RuleLoad(baseline, list(pool.map(run, rules)))


# tables

def net_table(load):
    lines = ["| Load | In the netlist (fF) | On the pad (fF) |", "|---|---|---|",
             f"| the devices alone, every coupling on PAD, W1 and W2 removed | | {load.devices_ff:.2f} |"]
    for coupling, cost in sorted(load.costs, key=lambda item: -item[1]):
        lines.append(f"| {label(coupling.nets)} ({coupling.name}) | {coupling.farads * 1e15:.2f} | {cost:.2f} |")
    lines.append(f"| the extracted core | | {load.full_ff:.2f} |")
    return "\n".join(lines)


def pad_weights(load):
    """The pad's cost of each coupling per unit of its value."""
    costs, values = {}, {}
    for coupling, cost in load.costs:
        key = pair(coupling.nets)
        costs[key] = costs.get(key, 0.0) + cost
        values[key] = values.get(key, 0.0) + coupling.farads * 1e15
    return {key: costs[key] / values[key] for key in costs if values[key] > 0}, costs


def rule_table(rules, load):
    weights, costs = pad_weights(load)

    # keep the rules and couplings with a drop worth listing
    shown = [(name, drops) for name, drops in rules.drops if max(drops.values()) >= SHOWN_DROP_F]
    keys = [key for key in sorted(rules.baseline, key=lambda key: -costs.get(key, 0.0))
            if any(drops[key] >= SHOWN_DROP_F for _, drops in shown)]

    # order them by the drops weighted with the pad's cost
    def estimate(drops):
        return sum(drop * 1e15 * weights.get(key, 0.0) for key, drop in drops.items())
    shown.sort(key=lambda item: -estimate(item[1]))

    def cell(value):
        return f"{value * 1e15:.2f}" if value >= SHOWN_DROP_F else ""

    lines = ["| Rule at zero | " + " | ".join(label(key) for key in keys) + " | On the pad, estimated (fF) |",
             "|---" * (len(keys) + 2) + "|"]
    for name, drops in shown:
        lines.append(f"| {name} | " + " | ".join(cell(drops[key]) for key in keys) + f" | {estimate(drops):.2f} |")
    totals = {key: sum(drops[key] for _, drops in rules.drops) for key in keys}
    lines.append(f"| all {len(rules.drops)} rules, summed | "
                 + " | ".join(f"{totals[key] * 1e15:.2f}" for key in keys) + " | |")
    lines.append("| the coupling in the netlist | "
                 + " | ".join(f"{rules.baseline[key] * 1e15:.2f}" for key in keys) + " | |")
    return "\n".join(lines)


def block(load, rules, merged, gds):
    costs = sum(cost for _, cost in load.costs)
    return "\n".join([
        f"Made by `make pad_load` from {merged} and {gds}, on the extracted core with the rf testbench at "
        f"{CORNER}, which ngspice runs on copies of the netlist.",
        "",
        f"Each figure is pad_cap_max_ff of the rf testbench at {CORNER} with some coupling capacitors removed "
        "from a copy of the merged netlist. A coupling's cost is the drop when it alone is removed, so the costs "
        f"do not add up exactly to the difference between the devices and the whole core ({costs:.2f} fF "
        f"against {load.full_ff - load.devices_ff:.2f} fF).",
        "",
        net_table(load),
        "",
        "The rule table comes from Magic's extraction of the core's GDS with a copy of the kit's extraction "
        f"rules in which one of its {len(rules.drops)} coupling rules is set to zero, either the sidewall rule "
        "of one layer or the overlap and side-overlap rules of one layer pair. The area and perimeter rules are "
        "never changed, because Magic's fringe rules use them. Each cell is the drop of one coupling, shown from "
        f"{SHOWN_DROP_F * 1e15:.1f} fF on. These drops are leave-one-out as well, and the last two rows compare "
        "their sum with each coupling. The last column weights the drops with each coupling's cost on the pad "
        "per fF from the table above, which is an estimate and not a run.",
        "",
        rule_table(rules, load),
    ])


# run folder

def fresh(folder):
    """Empty the run folder, which must be new, empty or one this tool made."""
    folder = Path(folder)
    if folder.exists():
        if any(folder.iterdir()) and not (folder / STAMP).is_file():
            raise LoadError(f"{folder}: not a run folder of pad_load, so it is left as it is")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / STAMP).write_text("pad_load run folder, emptied by each run\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.pad_load",
                                     description="Write the pad-load table of the extracted core into documents.")
    parser.add_argument("documents", type=Path, nargs="+", help="documents that hold the pad-load markers")
    parser.add_argument("--merged", type=Path, required=True, help="the merged netlist of the extracted core")
    parser.add_argument("--gds", type=Path, required=True, help="the core's GDS")
    parser.add_argument("--config", type=Path, required=True, help="the signoff configuration of the rf testbench")
    parser.add_argument("--out", type=Path, required=True, help="the run folder, emptied first")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=WORKERS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # read the inputs
        core = read_core(arguments.merged)
        progress(f"{len(core.on_pad())} couplings on PAD, W1 and W2 in {arguments.merged}")
        if not arguments.gds.is_file():
            raise LoadError(f"{arguments.gds}: no such layout")
        texts = [(document, document.read_text()) for document in arguments.documents]
        for document, text in texts:
            markers.insert(text, START, END, "", "pad-load table")
        fresh(arguments.out)

        # run the testbench on copies of the netlist
        bench, signoff_ff = signoff_bench(arguments.config, arguments.out / "rf")
        check_bench(bench, core)
        load = loads_by_net(core, bench, arguments.out / "nets", arguments.workers)
        if abs(load.full_ff - signoff_ff) > SAME_FF:
            raise LoadError(f"the unmodified netlist gives {load.full_ff:.4f} fF, signoff's own run {signoff_ff:.4f} fF")

        # extract with each coupling rule at zero
        rules = loads_by_rule(arguments.gds, core, arguments.out / "rules", arguments.workers)
    except (ValueError, OSError) as error:
        print(f"pad_load: error: {error}", file=sys.stderr)
        return 1

    # write the table
    text = block(load, rules, arguments.merged, arguments.gds.name)
    (arguments.out / "pad_load.md").write_text(text + "\n")
    print(text)
    for document, original in texts:
        document.write_text(markers.insert(original, START, END, text, "pad-load table"))
        progress(f"wrote the pad-load table into {document}")
    progress(f"took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# crowbar-pad model bench helpers

import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crowbar_pad.merge_fingers import number

TEMPLATES = Path("benches/model")
WRAPPER = Path("spice/crowbar_pad.spice")
PA_CASCODE = Path("benches/pa_cascode.inc")
KIT_PAD = Path("benches/kit_pad.inc")
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# the model's temperature range, in C
TEMP_RANGE_C = (-40, 85)

# Leakage terms and device probes must account for the current they split
# within this share, over the floor that the simulator's gmin leaves, in A.
BALANCE_SHARE = 0.01
PROBE_FLOOR_A = 1e-12

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")

class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"{Path(sys.argv[0]).stem}: {text}", file=sys.stderr, flush=True)


# wrapper

def read_wrapper(path):
    """Rbus, Rvdd and the n-well junction of the wrapper, as drawn there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such wrapper")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [tokens for tokens in lines if tokens and not tokens[0].startswith("*")]

    # collect the .param values
    params = {}
    for tokens in lines:
        if tokens[0].lower() == ".param":
            for token in tokens[1:]:
                name, _, value = token.partition("=")
                params[name.lower()] = value

    def value(text):
        text = text.strip("{}'")
        try:
            return number(params.get(text.lower(), text))
        except ValueError:
            raise BenchError(f"{path}: '{text}' is not a number") from None

    resistors = {tokens[0].lower(): tokens for tokens in lines if tokens[0].upper().startswith("R")}
    wells = [tokens for tokens in lines if tokens[0].upper().startswith("D")]

    # check the topology the model assumes
    for name, nodes in (("rbus", ("PAD", "PADC")), ("rvdd", ("VDD", "VDDC"))):
        if name not in resistors or tuple(node.upper() for node in resistors[name][1:3]) != nodes:
            raise BenchError(f"{path}: no {name} between {nodes[0]} and {nodes[1]}")
    cathodes = sorted(tokens[2].upper() for tokens in wells)
    if cathodes != ["VDDC", "W1", "W2"] or any(tokens[1].upper() != "VSS" for tokens in wells):
        raise BenchError(f"{path}: the n-well junctions are not VSS to W1, W2 and VDDC")

    shapes = set()
    for tokens in wells:
        options = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
        if "area" not in options or "pj" not in options:
            raise BenchError(f"{path}: {tokens[0]} has no area or pj")
        shapes.add((tokens[3], value(options["area"]), value(options["pj"])))
    if len(shapes) != 1:
        raise BenchError(f"{path}: the three n-well junctions differ, and the bench reads one")
    model, area, perimeter = shapes.pop()

    return {"r_bus": value(resistors["rbus"][3]), "r_vdd": value(resistors["rvdd"][3]),
            "well_model": model, "well_area": area, "well_perimeter": perimeter}


# decks

def fill(template, values):
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def bench_deck(deck, header, netlist, wrapper):
    """A bench's own deck, with its includes pointed at this corner's header
    and netlist, and at the wrapper, the PA and the kit reference by path."""
    text = Path(deck).read_text()
    replacements = ((r"spice/crowbar_pad_core\.spice", f".include {header}\n.include {netlist}"),
                    (r"spice/crowbar_pad\.spice", f".include {wrapper}"),
                    (r"benches/pa_cascode\.inc", f".include {PA_CASCODE.resolve()}"),
                    (r"benches/kit_pad\.inc", f".include {KIT_PAD.resolve()}"))
    for name, line in replacements:
        text, count = re.subn(rf"(?im)^\.include\s+{name}\s*$", line.replace("\\", "\\\\"), text)
        if count > 1 or (count == 0 and "benches" not in name):
            raise BenchError(f"{deck}: includes {name.replace(chr(92), '')} {count} times, once is expected")
    return text


def write_spiceinit(folder):
    """One thread, and the kit's OSDI models, which a command bench does not
    get from signoff."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / KIT_SPICEINIT
    if not kit.is_file():
        raise BenchError(f"{kit}: no such file, so the kit's OSDI models are unknown")
    models = []
    for line in kit.read_text().splitlines():
        match = re.match(r"^\s*osdi\s+'?([^']+?)'?\s*$", line)
        if match:
            model = match.group(1).replace("$PDK_ROOT", str(root)).replace("$PDK", "ihp-sg13g2")
            if not Path(model).is_file():
                raise BenchError(f"{kit}: names {model}, which does not exist")
            models.append(model)
    if not models:
        raise BenchError(f"{kit}: names no OSDI model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_ngspice(folder, deck, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = (folder / deck).with_suffix(".log")
    progress(f"running {deck}")
    with open(log, "w") as stream:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)


def finish_ngspice(folder, deck, process):
    status = process.wait()
    log = (folder / deck).with_suffix(".log")
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with {status}, see {log}")

    # ngspice carries on past an unknown model or a failed command
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "unknown model type" in line.lower():
            raise BenchError(f"{deck}: {line.strip()} (see {log})")


def run_deck(folder, deck, outputs):
    finish_ngspice(folder, deck, start_ngspice(folder, deck, outputs))


# simulation outputs

def read_table(path, columns, rows):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if table.shape != (rows, columns):
        raise BenchError(f"{path}: holds {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"{rows} of {columns} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return table


def read_numbers(path, count):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path}: '{' '.join(words)[:80]}' is not {count} numbers") from None
    if len(values) != count:
        raise BenchError(f"{path}: holds {len(values)} values, {count} numbers are expected")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return values


def read_figure(path, name):
    """A figure that a bench deck printed as 'name = number' into its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{path}: prints {name} {len(found)} times, once is expected")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise BenchError(f"{path}: {name} is '{found[0]}', not a number")
    return value



def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff sim")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), os.environ["SIGNOFF_CORNER"], vdd)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temp_c = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{text}', not a number") from None
    low, high = TEMP_RANGE_C
    if temp_c != round(temp_c) or not low <= temp_c <= high:
        raise BenchError(f"SIGNOFF_TEMP is {temp_c:g} C, not a whole degree from {low} to {high} C")
    return temp_c


def bench_main(run):
    """Runs one bench and turns its failures into an exit status of 1."""
    try:
        run()
    except (BenchError, ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: error: {error}", file=sys.stderr)
        return 1
    return 0




@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    values: list

    def line(self, nodes):
        return " ".join([self.name, *nodes, self.model, *self.values])

    def probe(self, path, variable):
        return f"@n.{path}.{self.name.lower()}.n{self.model}[{variable}]"


@dataclass
class Core:
    ports: list
    instances: list
    capacitors: list


# devices of the extracted core

def read_core(path):
    """Ports, subcircuit instances and capacitors of crowbar_pad_core."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, capacitors, inside = None, [], [], False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "crowbar_pad_core":
            ports, inside = [token.upper() for token in tokens[2:]], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2:
                raise BenchError(f"{path}: '{line.strip()}' names no nodes and model")
            values = [token for token in tokens[1:] if "=" in token]
            instances.append(Instance(tokens[0], [node.upper() for node in plain[:-1]], plain[-1].lower(), values))
        elif inside and keyword.startswith("c"):
            try:
                capacitors.append((tokens[1].upper(), tokens[2].upper(), number(tokens[3])))
            except (IndexError, ValueError):
                raise BenchError(f"{path}: '{line.strip()}' is not a capacitor with a value") from None
    if ports is None:
        raise BenchError(f"{path}: holds no subcircuit crowbar_pad_core")
    if ports != ["PAD", "VDD", "VSS", "W1", "W2", "GATE"]:
        raise BenchError(f"{path}: crowbar_pad_core has the ports {' '.join(ports)}, not PAD VDD VSS W1 W2 GATE")
    return Core(ports, instances, capacitors)


def only(found, what, path="the netlist"):
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} devices are {what}, one is expected")
    return found[0]


def find_devices(core):
    """The devices that the leakage and turn-on parts read, each found by its
    model and terminals."""
    mos = [device for device in core.instances if MOS_MODEL.match(device.model)]
    for device in mos:
        if len(device.nodes) != 4:
            raise BenchError(f"{device.name}: a MOS device with {len(device.nodes)} terminals")

    def channel(device):
        return {device.nodes[0], device.nodes[2]}

    string = [device for device in mos if device.model == "sg13_hv_pmos"]
    dn = [device for device in mos if device.model == "sg13_hv_nmos" and "PAD" in channel(device)]
    clamp = [device for device in mos if device.model == "sg13_lv_nmos" and device.nodes[1] == "GATE"
             and channel(device) == {"VDD", "VSS"}]
    trigger = [device for device in mos if device.model.startswith("sg13_lv_") and device not in clamp]
    stray = [device.name for device in mos if device not in string + dn + clamp + trigger]
    if stray:
        raise BenchError(f"{', '.join(stray)}: MOS devices of no known block")
    for block, found in (("clamp", clamp), ("Dn", dn), ("string", string)):
        if not found:
            raise BenchError(f"the netlist holds no {block} device")

    dp1 = only([device for device in string if channel(device) == {"PAD", "W1"}], "a string diode from PAD to W1")
    resistor = only([device for device in core.instances if device.model == "rhigh" and "VDD" in device.nodes[:2]],
                    "an rhigh on VDD")
    detector = [node for node in resistor.nodes[:2] if node != "VDD"][0]
    capacitor = only([device for device in core.instances if device.model == "cap_cmim"
                      and set(device.nodes) == {detector, "VSS"}], f"a MIM from {detector} to VSS")
    first = [device for device in trigger if device.nodes[1] == detector]
    pmos = only([device for device in first if device.model == "sg13_lv_pmos"], f"a PMOS driven by {detector}")
    nmos = only([device for device in first if device.model == "sg13_lv_nmos"], f"an NMOS driven by {detector}")
    return {"string": string, "dn": dn, "clamp": clamp, "trigger": trigger, "dp1": dp1, "resistor": resistor,
            "detector": detector, "capacitor": capacitor, "inverter": (pmos, nmos)}


def rename(device, mapping):
    return device.line([mapping.get(node, node) for node in device.nodes])


def inverter_lines(devices):
    pmos, nmos = devices["inverter"]
    output = ({pmos.nodes[0], pmos.nodes[2]} & {nmos.nodes[0], nmos.nodes[2]}) - {"VDD", "VSS"}
    if len(output) != 1:
        raise BenchError(f"{pmos.name} and {nmos.name} share no output node")
    mapping = {devices["detector"]: "inv_in", output.pop(): "inv_out", "VDD": "inv_vdd", "VSS": "0"}
    return "\n".join(rename(device, mapping) for device in (pmos, nmos))


def read_well_diodes(path):
    """Names of the n-well junctions in the wrapper."""
    names = [line.split()[0] for line in Path(path).read_text().splitlines()
             if line[:1].upper() == "D" and len(line.split()) > 3]
    if len(names) != 3:
        raise BenchError(f"{path}: holds {len(names)} n-well junctions, three are expected")
    return names

# Finger merge of an extracted netlist

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"not a parameter: {token}")
        name, value = token.split("=", 1)
        values[name.lower()] = value
    return values


def merge(lines):
    """Each group of MOS fingers with the same model, sizes and nets becomes one device of m fingers."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].upper().startswith("X") or not MOS.match(tokens[5]):
            order.append(("line", line))
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        values = parameters(tokens[6:])
        copies = number(values.pop("m", "1"))
        junction = {name: number(values.pop(name, "0")) for name in JUNCTIONS}
        key = (model, gate, bulk, frozenset((drain, source)), tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "values": values, "copies": 0.0,
                           "junction": dict.fromkeys(JUNCTIONS, 0.0), "name": tokens[0]}
            order.append(("group", key))
        group = groups[key]

        # orient each finger so that its drain is the group's drain net
        if drain != group["drain"]:
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        group["copies"] += copies
        for name in JUNCTIONS:
            group["junction"][name] += copies * junction[name]

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        copies = group["copies"]
        sizes = " ".join(f"{name}={value}" for name, value in group["values"].items())
        junction = " ".join(f"{name}={group['junction'][name] / copies:.6g}" for name in JUNCTIONS)
        merged.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                      f"{group['model']} {junction} {sizes} m={copies:g}")
    return merged


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    merged = merge(lines)
    devices = sum(1 for line in lines if line[:1].upper() == "X")
    kept = sum(1 for line in merged if line[:1].upper() == "X")
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {devices} instances in {source}, {kept} in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m crowbar_pad.merge_fingers EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])

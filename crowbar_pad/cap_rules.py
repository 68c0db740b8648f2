# Magic's coupling rules, one at a time

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

KIT_MAGIC = "ihp-sg13g2/libs.tech/magic"
MAGICRC = "ihp-sg13g2.magicrc"
EXTRACT_TECH = "ihp-sg13g2-extract.tech"

# Magic's default extraction style, the one the sign-off extraction uses
STYLE = "ngspice"
VARIANT = "()"

LAYERS = {
    "allpoly": "poly",
    "allm1": "Metal1",
    "allm2": "Metal2",
    "allm3": "Metal3",
    "allm4": "Metal4",
    "allm5": "Metal5",
    "allm6": "TopMetal1",
    "allm7": "TopMetal2",
    "pwell": "substrate",
    "nwell": "n-well",
    "alldifflvnonfet": "diffusion",
    "alldiffhvnonfet": "thick-oxide diffusion",
}

FINISHED = "PAD_LOAD EXTRACTION FINISHED"


class RuleError(ValueError):
    pass


@dataclass
class Rule:
    """A defaultsidewall of one layer, or the defaultoverlap and defaultsideoverlap lines of one layer pair."""
    key: tuple
    name: str = ""
    lines: list = field(default_factory=list)

    @property
    def folder(self):
        return re.sub(r"[^a-z0-9]+", "_", self.name.lower()).strip("_")


def kit_magic():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / KIT_MAGIC
    for name in (MAGICRC, EXTRACT_TECH):
        if not (folder / name).is_file():
            raise RuleError(f"{folder}: no {name}")
    return folder


def _layer(types):
    first = types.split(",")[0]
    return LAYERS.get(first, first)


def _variants(tokens):
    return "".join(tokens[1:]).split(",")


def rules(text):
    """The coupling rules of the default style's nominal variant, in the order of the file."""
    found = {}
    style = None
    active = False
    for index, line in enumerate(text.splitlines()):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue

        # follow the style and its variant blocks
        if tokens[0] == "style":
            style = tokens[1] if len(tokens) > 1 else None
            active = style == STYLE
            continue
        if tokens[0] == "variants":
            listed = _variants(tokens)
            active = style == STYLE and (VARIANT in listed or "*" in listed)
            continue
        if not active:
            continue

        # group the rules
        if tokens[0] == "defaultsidewall":
            if len(tokens) < 4:
                raise RuleError(f"line {index + 1}: a defaultsidewall needs types, plane and value")
            key = ("sidewall", _layer(tokens[1]))
            rule = found.setdefault(key, Rule(key, f"{_layer(tokens[1])} sidewall"))
            rule.lines.append((index, 3))
        elif tokens[0] in ("defaultoverlap", "defaultsideoverlap"):
            if len(tokens) < 6:
                raise RuleError(f"line {index + 1}: a {tokens[0]} needs two types, two planes and a value")
            upper, lower = _layer(tokens[1]), _layer(tokens[3])
            key = ("pair", frozenset((upper, lower)))
            rule = found.setdefault(key, Rule(key))
            if tokens[0] == "defaultoverlap" or not rule.name:
                rule.name = f"{upper} over {lower}"
            rule.lines.append((index, 5))
    if not found:
        raise RuleError(f"no coupling rule in the {STYLE}{VARIANT} style")
    return list(found.values())


def zeroed(text, rule):
    """The rules text with every line of the rule at a value of zero."""
    lines = text.splitlines()
    for index, position in rule.lines:
        tokens = lines[index].split()
        tokens[position] = "0"
        lines[index] = " " + " ".join(tokens)
    return "\n".join(lines) + "\n"


SCRIPT = """crashbackups stop
if {{[catch {{
drc off
if {{[tech name] ne "ihp-sg13g2"}} {{ error "the kit's technology is not loaded" }}
gds read "{gds}"
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
load {cell}
select top cell
expand
flatten flat
load flat
select top cell
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "{finished}" }}
quit -noprompt
"""


def extract(gds, cell, rules_text, folder, magic=None):
    """Magic's flat netlist of the cell, extracted with the given rules in place of the kit's."""
    magic = Path(magic).resolve() if magic else kit_magic()
    folder = Path(folder).resolve()
    tech = folder / "tech"
    tech.mkdir(parents=True)

    # link the kit's files beside the changed rules
    for entry in magic.iterdir():
        if entry.name != EXTRACT_TECH:
            (tech / entry.name).symlink_to(entry)
    (tech / EXTRACT_TECH).write_text(rules_text)

    # extract the flattened cell
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell,
                                                      style=STYLE + VARIANT, finished=FINISHED))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech / MAGICRC), "extract.tcl"]
    with open(folder / "extract.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RuleError("magic is not installed") from None
    netlist = folder / "flat.spice"
    log = (folder / "extract.log").read_text(errors="replace")
    if result.returncode != 0 or FINISHED not in log:
        raise RuleError(f"{folder}: Magic did not finish the extraction (exit {result.returncode}), see extract.log")
    if "is not one of the extraction styles" in log:
        raise RuleError(f"{folder}: Magic has no extraction style {STYLE}{VARIANT}, see extract.log")
    if not netlist.is_file():
        raise RuleError(f"{folder}: Magic wrote no flat.spice")
    return netlist

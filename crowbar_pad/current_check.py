"""GDS check of current capacity on the ESD stress paths."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import networkx as nx
import numpy as np

from crowbar_pad import current_rule as rule

METAL_LAYERS = {name: spec[0] for name, spec in rule.METALS.items()}
DEVICE_LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31}
GRID_UM = 5.0


class CheckError(Exception):
    """Input the check can't judge (exit 2)."""


def polygon_index(polys, step):
    grid = {}
    for i, poly in enumerate(polys):
        box = poly.bbox()
        for gx in range(box.left // step, box.right // step + 1):
            for gy in range(box.bottom // step, box.top // step + 1):
                grid.setdefault((gx, gy), []).append(i)
    return grid


class Drawing:
    """A flattened cell: merged metal polygons, via cuts, labels and device layers."""

    def __init__(self, gds, cell=None):
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise CheckError(f"can't read GDS {gds}: {error}") from None
        if cell:
            top = layout.cell(cell)
            if top is None:
                raise CheckError(f"{gds} has no cell {cell}")
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise CheckError(f"{gds} has {len(tops)} top cells; the table must name its cell")
            top = tops[0]
        self.gds, self.cell, self.dbu = Path(gds), top.name, layout.dbu
        self.step = int(round(GRID_UM / self.dbu))

        def region(number, datatype=0):
            index = layout.find_layer(number, datatype)
            return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

        self.region = {name: region(number) for name, number in {**METAL_LAYERS, **DEVICE_LAYERS}.items()}
        self.region.update({name: region(spec[0]) for name, spec in rule.VIAS.items()})
        self.polys = {m: list(self.region[m].each()) for m in METAL_LAYERS}
        self.grid = {m: polygon_index(self.polys[m], self.step) for m in METAL_LAYERS}
        self.labels = {}
        for metal, number in METAL_LAYERS.items():
            index = layout.find_layer(number, 25)
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        self.labels.setdefault(shape.text_string, []).append((metal, db.Point(shape.text.x, shape.text.y)))
        # cuts between polygon pairs of adjacent levels, found once
        self.pairs = {}
        for via, (_, lower, upper) in rule.VIAS.items():
            for cut in self.region[via].each():
                centre = cut.bbox().center()
                a, b = self.locate(lower, centre), self.locate(upper, centre)
                if a is not None and b is not None:
                    self.pairs.setdefault((via, (lower, a), (upper, b)), []).append(cut)

    def present(self, level):
        return not self.region[level].is_empty()

    def locate(self, metal, point):
        for i in self.grid[metal].get((point.x // self.step, point.y // self.step), ()):
            if self.polys[metal][i].inside(point):
                return i
        return None

    def um(self, value):
        return value * self.dbu

    # An end is a label in the top cell (labels in subcells are ignored), a
    # {label, layer} pair, a point {layer, x, y} in um, or a list of these,
    # taken together as one collector.
    def end(self, spec, what):
        """Metal polygons {(metal, index): [points]} under an end spec, and its text."""
        items = spec if isinstance(spec, list) else [spec]
        if not items:
            raise CheckError(f"{what}: empty end")
        found, names = {}, []
        for item in items:
            if isinstance(item, str):
                item = {"label": item}
            if not isinstance(item, dict):
                raise CheckError(f"{what}: an end is a label, {{label, layer}} or {{layer, x, y}}, not {item!r}")
            layer = item.get("layer")
            if layer is not None and layer not in METAL_LAYERS:
                raise CheckError(f"{what}: {layer!r} is not a metal level ({', '.join(METAL_LAYERS)})")
            if "label" in item:
                name = item["label"]
                hits = [(m, p) for m, p in self.labels.get(name, []) if layer in (None, m)]
                if not hits:
                    raise CheckError(f"{what}: no label {name!r}{' on ' + layer if layer else ''} "
                                     f"in the top cell {self.cell} of {self.gds.name}")
                metals = sorted({m for m, _ in hits})
                if len(metals) > 1:
                    raise CheckError(f"{what}: label {name!r} is on {', '.join(metals)}; give its layer")
                names.append(name)
            elif {"layer", "x", "y"} <= item.keys():
                hits = [(layer, db.Point(round(item["x"] / self.dbu), round(item["y"] / self.dbu)))]
                names.append(f"{layer}({item['x']:g},{item['y']:g})")
            else:
                raise CheckError(f"{what}: an end needs a label or layer, x and y: {item!r}")
            for metal, point in hits:
                if not self.present(metal):
                    raise CheckError(f"{what}: {self.gds.name} has no {metal} ({METAL_LAYERS[metal]}/0) "
                                     f"under {names[-1]}")
                index = self.locate(metal, point)
                if index is None:
                    raise CheckError(f"{what}: {names[-1]} at ({self.um(point.x):g}, {self.um(point.y):g}) "
                                     f"sits on no {metal} shape")
                found.setdefault((metal, index), []).append(point)
        return found, "+".join(dict.fromkeys(names))


# The route is every polygon and via group on some simple path between the
# two ends, which is the biconnected block that holds an edge added between
# them. Each parallel branch is judged at the whole current.
def route(drawing, start, finish):
    """Graph of the route between two ends, with its via groups; None if there is none."""
    def node(poly):
        return "from" if poly in start else "to" if poly in finish else poly

    groups = {}
    for (via, a, b), cuts in drawing.pairs.items():
        na, nb = node(a), node(b)
        if na != nb:
            groups.setdefault(("via", via, na, nb), []).extend(cuts)
    graph = nx.Graph()
    for key in groups:
        graph.add_edge(key[2], key)
        graph.add_edge(key, key[3])
    if "from" not in graph or "to" not in graph or not nx.has_path(graph, "from", "to"):
        return None, groups
    graph = graph.subgraph(nx.node_connected_component(graph, "from")).copy()
    graph.add_edge("from", "to")
    for block in nx.biconnected_component_edges(graph):
        if ("from", "to") in block or ("to", "from") in block:
            nodes = {n for edge in block for n in edge}
            break
    routed = graph.subgraph(nodes).copy()
    routed.remove_edge("from", "to")
    return routed, groups


def bbox_region(cuts):
    box = db.Box()
    for cut in cuts:
        box += cut.bbox()
    return box


def opened_joins(poly, d, pairs):
    """True if the polygon opened by a 2d square keeps a piece on both groups of a pair."""
    pieces = list(db.Region(poly).sized(-d).sized(d).each()) if d else [poly]
    for piece in pieces:
        piece = db.Region(piece)
        for a, b in pairs:
            if not piece.overlapping(a).is_empty() and not piece.overlapping(b).is_empty():
                return True
    return False


# A polygon whose entry and exit cut outlines overlap in plan is a vertical
# transfer in a via stack. Otherwise its width is the largest w for which the
# polygon opened by a w square still joins an entry to an exit, so a stub
# does not narrow it and a neck does. Via rows that face each other across
# metal pass their current along the whole front they share.
def crossing_width(poly, entries, exits, groups, stacks=True):
    """('stacked', None) or ('width', dbu) for a route polygon between its groups."""
    pairs = [(a, b) for a in entries for b in exits if a != b]
    boxes = {g: bbox_region(groups[g]) for g in set(entries) | set(exits)}
    if stacks and any(boxes[a].overlaps(boxes[b]) for a, b in pairs):
        return "stacked", None
    front = max((facing_front(poly, boxes[a], boxes[b]) for a, b in pairs), default=0)
    regions = {g: db.Region(groups[g]) for g in boxes}
    pairs = [(regions[a], regions[b]) for a, b in pairs]
    box = poly.bbox()
    lo, hi = 0, max(box.width(), box.height()) // 2 + 1
    if not opened_joins(poly, lo, pairs):
        return "width", front
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if opened_joins(poly, mid, pairs) else (lo, mid)
    return "width", max(2 * lo + 1, front)


def facing_front(poly, a, b):
    """Length of the front along which two groups face each other across metal.

    Two via rows side by side, offset by less than a row, pass their current
    across the whole length they share, however narrow the polygon is across
    them. The front counts only where the metal covers the whole corridor
    between the two rows.
    """
    metal = db.Region(poly)
    best = 0
    for along in ("x", "y"):
        if along == "x":
            low, high = max(a.left, b.left), min(a.right, b.right)
            corridor = db.Box(low, min(a.bottom, b.bottom), high, max(a.top, b.top))
        else:
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            corridor = db.Box(min(a.left, b.left), low, max(a.right, b.right), high)
        if high > low and (db.Region(corridor) - metal).is_empty():
            best = max(best, high - low)
    return best


def span(a_metal, b_metal):
    i, j = sorted((rule.LEVELS.index(a_metal), rule.LEVELS.index(b_metal)))
    return rule.LEVELS[i:j + 1]


def record_width(result, drawing, metal, kind, width, poly, stacked):
    """Keep the narrowest width of a level; a stacked polygon counts only on a level with no width."""
    old = result["levels"].get(metal)
    if kind == "stacked":
        if old is None:
            result["levels"][metal] = {"kind": stacked, "ok": True}
        return
    value, need = drawing.um(width), rule.required_width_um(metal, result["current"])
    if old is None or old["kind"] != "width" or value < old["value"]:
        result["levels"][metal] = {"kind": "width", "value": value, "need": need,
                                   "ok": value >= need - 1e-9, "at": poly.bbox()}


def judge_path(drawing, path):
    start, start_text = drawing.end(path["from"], f"path {path['name']} from")
    finish, finish_text = drawing.end(path["to"], f"path {path['name']} to")
    current = path["current"]
    result = {"name": path["name"], "from": start_text, "to": finish_text, "current": current,
              "description": path.get("description", ""), "levels": {}, "notes": []}
    levels = span(min((m for m, _ in start | finish), key=rule.LEVELS.index),
                  max((m for m, _ in start | finish), key=rule.LEVELS.index))
    missing = [lv for lv in levels if not drawing.present(lv)]
    if missing:
        raise CheckError(f"path {path['name']}: {drawing.gds.name} has no "
                         + ", ".join(f"{lv} ({(METAL_LAYERS.get(lv) or rule.VIAS[lv][0])}/0)" for lv in missing)
                         + f", which the path needs between {levels[0]} and {levels[-1]}")
    shared = start.keys() & finish.keys()
    if shared:
        # one polygon holds both ends: its width between the label points is the route
        for metal, index in shared:
            marks = {end: [db.Polygon(db.Box(p, p).enlarged(1, 1)) for p in ends[(metal, index)]]
                     for end, ends in (("from", start), ("to", finish))}
            _, width = crossing_width(drawing.polys[metal][index], ["from"], ["to"], marks, stacks=False)
            value, need = drawing.um(width), rule.required_width_um(metal, current)
            old = result["levels"].get(metal)
            if old is None or value < old["value"]:
                result["levels"][metal] = {"kind": "width", "value": value, "need": need,
                                           "ok": value >= need - 1e-9, "at": drawing.polys[metal][index].bbox()}
            result["notes"].append(f"the ends share one {metal} polygon, judged between their label points")
        result["ok"] = all(level["ok"] for level in result["levels"].values())
        return result
    graph, groups = route(drawing, start, finish)
    if graph is None:
        result["notes"].append("no route between the ends")
        result["ok"] = False
        return result
    # judge each end polygon between its label points and the groups that leave it
    for end, polys in (("from", start), ("to", finish)):
        for (metal, index), points in polys.items():
            poly = drawing.polys[metal][index]
            leaving = [g for g in graph.neighbors(end)
                       if not db.Region(groups[g]).overlapping(db.Region(poly)).is_empty()]
            marks = {"label": [db.Polygon(db.Box(p, p).enlarged(1, 1)) for p in points]}
            kind, width = crossing_width(poly, ["label"], leaving, {**groups, **marks}) \
                if leaving else ("stacked", None)
            record_width(result, drawing, metal, kind, width, poly, "end")
    for node in graph.nodes:
        if node in ("from", "to"):
            continue
        if node[0] == "via":
            level, count = node[1], len(groups[node])
            need = rule.required_cuts(current)
            where = bbox_region(groups[node])
            old = result["levels"].get(level)
            if old is None or count < old["value"]:
                result["levels"][level] = {"kind": "cuts", "value": count, "need": need,
                                           "ok": count >= need, "at": where}
            continue
        metal, index = node
        rest = graph.copy()
        rest.remove_node(node)
        near_from = nx.node_connected_component(rest, "from")
        near_to = nx.node_connected_component(rest, "to")
        around = list(graph.neighbors(node))
        kind, width = crossing_width(drawing.polys[metal][index],
                                     [g for g in around if g in near_from],
                                     [g for g in around if g in near_to], groups)
        record_width(result, drawing, metal, kind, width, drawing.polys[metal][index], "stacked")
    result["ok"] = all(level["ok"] for level in result["levels"].values())
    return result


def anode_points(poly, step):
    points = []
    for edge in poly.each_edge():
        n = max(1, math.ceil(edge.length() / step))
        points += [(edge.p1.x + (edge.p2.x - edge.p1.x) * k / n, edge.p1.y + (edge.p2.y - edge.p1.y) * k / n)
                   for k in range(n)]
    return np.array(points, dtype=float)


def segments(polys):
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for p in polys for e in p.each_edge()], dtype=float)


def distances(points, segs):
    """Distance of each point to the nearest segment."""
    p = points[:, None, :]
    a, b = segs[None, :, :2], segs[None, :, 2:]
    ab = b - a
    t = np.clip(((p - a) * ab).sum(-1) / np.maximum((ab * ab).sum(-1), 1e-12), 0.0, 1.0)
    return np.sqrt((((a + t[..., None] * ab) - p) ** 2).sum(-1)).min(axis=1)


def polygon_spacing(first, second):
    vertices = lambda polys: np.array([(pt.x, pt.y) for p in polys for e in p.each_edge() for pt in [e.p1]], float)
    return min(distances(vertices(first), segments(second)).min(), distances(vertices(second), segments(first)).min())


def figures(drawing, spec):
    """The table's requested figures: list of (text, ok or None)."""
    r = drawing.region
    out = []
    # Take n+ as Activ outside pSD, because the kit and Magic's IHP GDS draw
    # nSD only on resistors.
    pplus = (r["Activ"] & r["pSD"]) - r["GatPoly"]
    nplus = r["Activ"] - r["pSD"] - r["GatPoly"]
    if spec.get("anode_to_tap"):
        limit = spec.get("anode_to_tap_max_um")
        chosen = spec["anode_to_tap"]
        if chosen is not True:
            marks = [point for name in chosen for _, point in drawing.labels.get(name, [])]
            if len(marks) < len(chosen):
                raise CheckError(f"figure anode_to_tap: a well label of {chosen} is missing in {drawing.cell}")
        for well in r["NWell"].each():
            if chosen is not True and not any(well.inside(point) for point in marks):
                continue
            inside = db.Region(well)
            anodes = list((pplus & inside).each())
            if not anodes:
                continue
            taps = list((nplus & inside).each())
            box = well.bbox()
            where = f"NWell ({drawing.um(box.left):g}, {drawing.um(box.bottom):g}; " \
                    f"{drawing.um(box.right):g}, {drawing.um(box.top):g})"
            if not taps:
                out.append((f"{where}: {len(anodes)} anode(s), no n-tap", False if limit else None))
                continue
            points = np.vstack([anode_points(a, 0.25 / drawing.dbu) for a in anodes])
            far = float(drawing.um(distances(points, segments(taps)).max()))
            ok = None if limit is None else bool(far <= limit)
            out.append((f"{where}: {len(anodes)} anode(s), largest distance to an n-tap {far:.2f} um"
                        + (f" (at most {limit:g})" if limit is not None else ""), ok))
    if "nplus_to_nwell" in spec:
        limit = spec.get("nplus_to_nwell_min_um")
        polys, text = drawing.end(spec["nplus_to_nwell"], "figure nplus_to_nwell")
        outside = list((nplus - r["NWell"]).each())
        net = nx.Graph()
        for (_, a, b) in drawing.pairs:
            net.add_edge(a, b)
        grid = polygon_index(outside, drawing.step)
        for cut in r["Cont"].each():
            centre = cut.bbox().center()
            m1 = drawing.locate("Metal1", centre)
            for i in grid.get((centre.x // drawing.step, centre.y // drawing.step), ()) if m1 is not None else ():
                if outside[i].inside(centre):
                    net.add_edge(("Metal1", m1), ("nplus", i))
        reached = set()
        for poly in polys:
            net.add_node(poly)
            reached |= nx.node_connected_component(net, poly)
        mine = [outside[n[1]] for n in reached if n[0] == "nplus"]
        if not mine or r["NWell"].is_empty():
            out.append((f"n+ on the net of {text}: {'no n+ diffusion' if not mine else 'no NWell'}", None))
        else:
            gap = float(drawing.um(polygon_spacing(mine, list(r["NWell"].each()))))
            ok = None if limit is None else bool(gap >= limit)
            out.append((f"n+ on the net of {text} ({len(mine)} piece(s)): spacing to the nearest NWell {gap:.2f} um"
                        + (f" (at least {limit:g})" if limit is not None else ""), ok))
    return out


def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"can't read path table {path}: {error}") from None
    paths = table.setdefault("path", [])
    if not isinstance(paths, list) or not (paths or table.get("figures")):
        raise CheckError(f"{path}: no [[path]] entries and no [figures]")
    for i, entry in enumerate(paths):
        for key in ("name", "from", "to", "current"):
            if key not in entry:
                raise CheckError(f"{path}: path {entry.get('name', i + 1)} has no {key}")
        if not isinstance(entry["current"], (int, float)) or entry["current"] <= 0:
            raise CheckError(f"{path}: path {entry['name']} has current {entry['current']!r}, not a positive number")
    return table


def reference(results, spec):
    """mA a cut at the table's reference level: the smallest group over the named paths."""
    level, names = spec.get("level"), spec.get("paths", [])
    chosen = [r for r in results if r["name"] in names]
    counts = [(r["levels"][level]["value"], r) for r in chosen if r["levels"].get(level, {}).get("kind") == "cuts"]
    if not counts or len(chosen) != len(names):
        raise CheckError(f"reference: the paths {names} give no {level} group")
    count, worst = min(counts, key=lambda c: c[0])
    return {"level": level, "cuts": count, "current": worst["current"], "path": worst["name"],
            "ma_per_cut": 1000.0 * worst["current"] / count}


def cell_text(level, name):
    if level is None:
        return ""
    if level["kind"] in ("end", "stacked"):
        return level["kind"]
    text = f"{level['value']:.2f} ({level['need']:.2f})" if level["kind"] == "width" \
        else f"{level['value']} ({level['need']})"
    return text if level["ok"] else f"**{text}**"


def header(drawing, table_path):
    return [f"Current check of {drawing.gds.name}, cell {drawing.cell}, table {table_path}.",
            f"Rule (crowbar_pad/current_rule.py): width at least I * um/A "
            f"({', '.join(f'{m} {v:.2f}' for m, v in rule.UM_PER_A.items())}; adiabatic, "
            f"{rule.PULSE_S * 1e9:g} ns, {rule.RISE_K:g} K), cuts at least I / {rule.MA_PER_CUT:.2f} mA.",
            "Width is the bottleneck width of a route polygon between its entry and exit via groups "
            "(largest w for which the polygon opened by w still joins them); stacked: entry and exit "
            "groups overlap in plan; end: a label over the via array that leaves it. Cuts: the smallest "
            "via group on the route. Required figures in parentheses; route: every polygon on some "
            "route between the ends, parallel branches each at the whole current."]


def markdown(drawing, table_path, results, figs, ref):
    """The route table: one row a path, with its tightest metal and via level."""
    lines = [f"Made by `python3 -m crowbar_pad.current_check` from {drawing.gds.name} and {table_path}.", "",
             "| Path | From | To | Current | Narrowest metal, needed | Fewest cuts, needed | Status |",
             "|---|---|---|---|---|---|---|"]
    for r in results:
        def tightest(kind):
            judged = [(lv, level) for lv, level in r["levels"].items() if level["kind"] == kind]
            if not judged:
                return "none"
            lv, level = min(judged, key=lambda item: item[1]["value"] / item[1]["need"])
            value = f"{level['value']:.2f} um" if kind == "width" else f"{level['value']}"
            need = f"{level['need']:.2f} um" if kind == "width" else f"{level['need']}"
            return f"{lv} {value}, {need}"
        lines.append(f"| {r['name']} | {r['from']} | {r['to']} | {r['current']:g} A | {tightest('width')} | "
                     f"{tightest('cuts')} | {'met' if r['ok'] else 'missed'} |")
    if figs:
        lines += [""] + [f"- {text}" + ("" if ok is None else f" ({'met' if ok else 'missed'})") for text, ok in figs]
    if ref:
        lines += ["", f"Reference: {ref['level']} carries {1000 * ref['current']:g} mA over {ref['cuts']} cuts "
                      f"on {ref['path']}, {ref['ma_per_cut']:.3f} mA a cut."]
    return "\n".join(lines) + "\n"


def plain(drawing, table_path, results, figs, ref):
    lines = header(drawing, table_path) + [""]
    for r in results:
        lines.append(f"{r['name']}: {r['from']} -> {r['to']}, {r['current']:g} A"
                     f"{' (' + r['description'] + ')' if r['description'] else ''}: {'PASS' if r['ok'] else 'FAIL'}")
        lines += [f"  {n}" for n in r["notes"]]
        for lv in rule.LEVELS:
            level = r["levels"].get(lv)
            if level is None:
                continue
            if level["kind"] in ("end", "stacked"):
                lines.append(f"  {lv:<9} {level['kind']}")
                continue
            unit = "um" if level["kind"] == "width" else "cuts"
            value = f"{level['value']:.2f}" if unit == "um" else str(level["value"])
            need = f"{level['need']:.2f}" if unit == "um" else str(level["need"])
            box = level["at"]
            lines.append(f"  {lv:<9} {value:>7} {unit:<4} needs {need:>6}  {'ok  ' if level['ok'] else 'FAIL'}  "
                         f"{'polygon' if unit == 'um' else 'group'} ({drawing.um(box.left):.2f}, "
                         f"{drawing.um(box.bottom):.2f}; {drawing.um(box.right):.2f}, {drawing.um(box.top):.2f})")
    if figs:
        lines += ["", "figures:"] + [f"  {text}" + ("" if ok is None else f": {'PASS' if ok else 'FAIL'}")
                                     for text, ok in figs]
    if ref:
        lines += ["", f"reference: {ref['level']} carries {1000 * ref['current']:g} mA over {ref['cuts']} cuts "
                      f"on {ref['path']}, {ref['ma_per_cut']:.3f} mA a cut"]
    passed = all(r["ok"] for r in results) and all(ok is not False for _, ok in figs)
    judged = [ok for _, ok in figs if ok is not None]
    lines.append(f"{'PASS' if passed else 'FAIL'}: {sum(r['ok'] for r in results)} of {len(results)} paths meet the rule"
                 + (f", {sum(judged)} of {len(judged)} judged figures meet their limits" if judged else ""))
    return "\n".join(lines) + "\n"


def check(gds, table_path):
    """Run the check: (drawing, results, figures, reference); raises CheckError."""
    table = read_table(table_path)
    drawing = Drawing(gds, table.get("cell"))
    results = [judge_path(drawing, path) for path in table["path"]]
    figs = figures(drawing, table.get("figures", {}))
    ref = reference(results, table["reference"]) if "reference" in table else None
    return drawing, results, figs, ref


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crowbar_pad.current_check", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--paths", required=True, help="path table (TOML)")
    parser.add_argument("--markdown", help="write the route table as markdown here")
    args = parser.parse_args(argv)
    try:
        drawing, results, figs, ref = check(args.gds, args.paths)
    except CheckError as error:
        print(f"current_check: error: {error}", file=sys.stderr)
        return 2
    print(plain(drawing, args.paths, results, figs, ref), end="")
    if args.markdown:
        Path(args.markdown).write_text(markdown(drawing, args.paths, results, figs, ref))
    return 0 if all(r["ok"] for r in results) and all(ok is not False for _, ok in figs) else 1


if __name__ == "__main__":
    sys.exit(main())

"""python -m tauquench.rules.ring --kit sky130 FILE.gds [FILE.gds ...]"""

import argparse
import operator
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tauquench import kits

OPERATORS = {"&": operator.and_, "-": operator.sub, "|": operator.or_}
EXPRESSIONS = ("thick_gate", "thick_device", "ptap", "ntap")
PLACES = 4  # devices named one by one in a failure line, beyond which it gives their extent


class RingError(Exception):
    pass


@dataclass
class Rules:
    ground: str
    supply: str
    layers: dict[str, tuple[int, int]]
    expressions: dict[str, str]
    stack: list[str]
    labels: dict[str, list[tuple[int, int]]]


@dataclass
class Tap:
    polygon: db.Polygon
    holes: db.Region
    labels: set[str]


# KIT MAP

def load_rules(kit) -> Rules:
    table = kit.table.get("ring_rule")
    if not table:
        raise RingError(f"kit {kit.name} has no [ring_rule] table")
    names = {**table, **kit.table.get("layout", {})}  # net names from [layout] when the map has one
    for key in ("ground", "thick_supply"):
        if not names.get(key):
            raise RingError(f"kit {kit.name} names no {key} net ([layout] or [ring_rule] {key})")

    expressions = {}
    for key in EXPRESSIONS:
        words = str(table.get(key, "")).split()
        if len(words) % 2 == 0 or any(word not in OPERATORS for word in words[1::2]):
            raise RingError(f"kit {kit.name}: [ring_rule] {key} is not a layer expression: {table.get(key)!r}")
        expressions[key] = " ".join(words)
    stack = list(table.get("stack", []))
    if not stack:
        raise RingError(f"kit {kit.name}: [ring_rule] stack is empty")

    used = [word for text in expressions.values() for word in text.split()[0::2]] + stack
    gds = kit.table.get("gds", {}).get("layers", {})
    missing = sorted({name for name in used if len(gds.get(name) or []) != 2})
    if missing:
        raise RingError(f"kit {kit.name}: [gds.layers] gives no GDS layer for {', '.join(missing)}")
    labels = {}
    for name, pairs in table.get("labels", {}).items():
        if name not in stack or any(len(pair) != 2 for pair in pairs):
            raise RingError(f"kit {kit.name}: [ring_rule] labels.{name} must be text layers of a stack layer")
        labels[name] = [tuple(pair) for pair in pairs]
    return Rules(names["ground"], names["thick_supply"], {name: tuple(gds[name]) for name in used},
                 expressions, stack, labels)


def derive(expression: str, regions: dict):
    words = expression.split()
    result = regions[words[0]]
    for sign, name in zip(words[1::2], words[2::2]):
        result = OPERATORS[sign](result, regions[name])
    return result


# READING

def read(path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise RingError("no such file")
    if path.stat().st_size == 0:
        raise RingError("empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"not a readable GDS ({str(error).split(' in Layout.read')[0]})") from None
    if not layout.top_cells():
        raise RingError("no top cell")
    return layout


# NETS

def tap_labels(layout, cell, rules: Rules) -> dict[str, list]:
    """For each tap layer, the tap shapes of every net with the labels on that net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    base = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in rules.layers.items()}
    taps = {}
    for kind in ("ptap", "ntap"):
        taps[kind] = derive(rules.expressions[kind], base)
        l2n.register(taps[kind], kind)
        l2n.connect(taps[kind])
        l2n.connect(taps[kind], base[rules.stack[0]])
    for lower, upper in zip(rules.stack, rules.stack[1:] + [None]):
        l2n.connect(base[lower])
        if upper:
            l2n.connect(base[lower], base[upper])
        for pair in [rules.layers[lower]] + rules.labels.get(lower, []):
            l2n.connect(base[lower], l2n.make_text_layer(layout.layer(*pair), f"{lower} text {pair[0]}/{pair[1]}"))
    l2n.extract_netlist()

    found = {kind: [] for kind in taps}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            names = {name for name in net.name.split(",") if name}
            for kind, layer in taps.items():
                shapes = l2n.shapes_of_net(net, layer, True)
                if not shapes.is_empty():
                    found[kind].append((shapes, names))
    return found


# GEOMETRY

def um(value: float) -> str:
    return f"{value:.3f}"


def point(layout, position) -> str:
    return f"{um(position.x * layout.dbu)}, {um(position.y * layout.dbu)}"


def rings(region: db.Region, nets: list) -> list[Tap]:
    found = []
    for polygon in region.merged().each():
        shape = db.Region(polygon)
        holes = db.Region(db.Polygon(list(polygon.each_point_hull()))) - shape
        labels = set().union(*[names for shapes, names in nets if shapes.interacting(shape).count()])
        found.append(Tap(polygon, holes, labels))
    return found


def gaps(layout, polygon: db.Polygon) -> list[str]:
    """Stretches of the shape's bounding-box outline that the shape leaves uncovered."""
    edges = (db.Edges(polygon.bbox()) - db.Region(polygon)).merged()
    stretches = []
    for edge in edges.each():
        start, end = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        stretches.append(f"from {point(layout, db.Point(*start))} to {point(layout, db.Point(*end))}")
    return sorted(stretches)


def judge(layout, gate: db.Polygon, taps: list[Tap], kind: str, net: str) -> str | None:
    """Why the gate lacks a closed ring of this kind on this net, or None."""
    inside = db.Region(gate)
    closed = [tap for tap in taps if inside.inside(tap.holes).count()]
    if any(net in tap.labels for tap in closed):
        return None

    name = f"{kind} ring ({net})"
    around = [tap for tap in taps if tap not in closed and gate.bbox().inside(tap.polygon.bbox())]
    if around:
        stretches = [stretch for tap in around for stretch in gaps(layout, tap.polygon)]
        if stretches:
            return f"gap in {name} " + " and ".join(stretches)
        box = around[0].polygon.bbox()
        return f"open {name} from {point(layout, box.p1)} to {point(layout, box.p2)}, its gap off the outline"
    if closed:
        outer = max(closed, key=lambda tap: tap.polygon.bbox().area())
        box = outer.polygon.bbox()
        carried = ", ".join(sorted(outer.labels)) or "no label"
        return (f"closed {kind} ring from {point(layout, box.p1)} to {point(layout, box.p2)} not tied to {net} "
                f"(its net carries {carried})")
    return f"no closed {name}"


def check(layout, cell, rules: Rules) -> tuple[int, int, list[str]]:
    """Thick gates in the cell, those that fail, and one line per failure naming the gap or the gates."""
    if cell.bbox().empty():
        raise RingError(f"top cell {cell.name} is empty")
    cell.flatten(False)
    flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))) for name, pair in rules.layers.items()}
    gates = list(derive(rules.expressions["thick_gate"], flat).merged().each())
    devices = list(derive(rules.expressions["thick_device"], flat).merged().each())
    nets = tap_labels(layout, cell, rules)
    taps = {"p+": rings(derive(rules.expressions["ptap"], flat), nets["ptap"]),
            "n+": rings(derive(rules.expressions["ntap"], flat), nets["ntap"])}

    # failing gates by reason, then by device
    failures: dict[str, dict[int, db.Box]] = {}
    counts: dict[tuple[str, int], int] = {}
    failing = 0
    for gate in gates:
        device = next((index for index, polygon in enumerate(devices) if gate.bbox().inside(polygon.bbox())
                       and db.Region(polygon).interacting(db.Region(gate)).count()), -1)
        reasons = [judge(layout, gate, taps[kind], kind, net)
                   for kind, net in (("p+", rules.ground), ("n+", rules.supply))]
        reasons = [reason for reason in reasons if reason]
        failing += bool(reasons)
        for reason in reasons:
            places = failures.setdefault(reason, {})
            places[device] = places.get(device, db.Box()) + gate.bbox()
            counts[reason, device] = counts.get((reason, device), 0) + 1

    lines = []
    for reason, places in failures.items():
        total = sum(counts[reason, device] for device in places)
        if len(places) > PLACES:
            box = sum(places.values(), db.Box())
            lines.append(f"{reason} around {total} thick gates of {len(places)} devices within "
                         f"{point(layout, box.p1)} to {point(layout, box.p2)}")
            continue
        texts = []
        for device, box in sorted(places.items(), key=lambda item: (item[1].center().y, item[1].center().x)):
            count = counts[reason, device]
            texts.append(point(layout, box.center()) + (f" ({count} gates)" if count > 1 else ""))
        lines.append(f"{reason} around thick gate{'s' if total > 1 else ''} at {'; '.join(texts)}")
    return len(gates), failing, lines


def check_file(path, rules: Rules) -> tuple[bool, list[str]]:
    try:
        layout = read(path)
        cells = list(layout.top_cells())
        results = [(cell.name, *check(layout, cell, rules)) for cell in cells]
    except RingError as error:
        return False, [f"ring {path}: fail, {error}"]

    passed, lines = True, []
    for name, total, failing, failures in results:
        title = f"ring {path}" if len(cells) == 1 else f"ring {path} {name}"
        gates = f"{total} thick gate{'s' if total != 1 else ''}"
        if failures:
            passed = False
            lines.append(f"{title}: fail, {failing} of {gates} not inside closed double rings")
            lines += [f"  {failure}" for failure in failures]
        elif total:
            lines.append(f"{title}: pass, {gates} inside closed double rings")
        else:
            lines.append(f"{title}: pass, 0 thick gates to check")
    return passed, lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tauquench.rules.ring",
                                     description="Check that every thick-oxide gate lies inside a closed p+ ring on "
                                                 "the ground net and a closed n+ ring in n-well on the thick supply.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    # The rule reads no kit file, so PDK_ROOT need not be set.
    try:
        found = load_rules(kits.load(args.kit, pdk_root=os.environ.get("PDK_ROOT") or "/", check_paths=False))
    except (kits.KitError, RingError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    failed = False
    for file in args.files:
        passed, lines = check_file(file, found)
        failed |= not passed
        print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

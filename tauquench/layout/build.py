"""Netlist to Magic layout: devices from the kit generators, rows, channels, and the double guard ring."""

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import devices, magic, netlist, placer, router
from .shapes import Drawing, Instance, Label, Rect

LAYER_ORDER = ["nwell", "mvpsubdiff", "mvnsubdiff", "locali", "mvpsubdiffcont", "mvnsubdiffcont",
               "metal1", "viali", "metal2", "via1", "metal3", "via2"]


class LayoutError(Exception):
    pass


def internal(table):
    """The generator's rules in Magic internal units."""
    def du(key):
        return devices.units(table, table[key])

    keys = ("metal1_space", "metal1_stub", "via1_size", "via1_extension", "metal2_space", "track_width", "via2_size",
            "via2_extension", "metal3_space", "column_width", "gate_bar", "device_gap", "mixed_gap", "shared_gap",
            "well_gap", "row_gap", "channel_clearance", "ring_clearance", "ring_pitch", "core_gap", "tap_width",
            "contact_size", "ring_metal1", "ring_nwell_surround")
    rules = {key: du(key) for key in keys}
    rules.update(track=rules["track_width"], m2space=rules["metal2_space"], via1=rules["via1_size"],
                 via1_ext=rules["via1_extension"], via2=rules["via2_size"], via2_ext=rules["via2_extension"],
                 column=rules["column_width"], m3space=rules["metal3_space"])
    rules["via1_pad"] = rules["via1"] // 2 + rules["via1_ext"]
    rules["via2_pad"] = rules["via2"] // 2 + rules["via2_ext"]
    rules["track_min"] = rules["track"]
    return rules


# GUARD RINGS

def ring(drawing, box, rules, tap, contact, well=None):
    """A closed tap ring on the centre line box, contacted all round on li and metal1."""
    x0, y0, x1, y1 = box
    half = rules["tap_width"] // 2
    cut = rules["contact_size"] // 2
    metal = rules["ring_metal1"] // 2
    inset = 2 * rules["tap_width"]  # contact strips stop short of the corners, so the crossing strips keep licon.2

    def sides(width):
        return [(x0 - width, y0 - width, x1 + width, y0 + width), (x0 - width, y1 - width, x1 + width, y1 + width),
                (x0 - width, y0 - width, x0 + width, y1 + width), (x1 - width, y0 - width, x1 + width, y1 + width)]

    strips = [(x0 + inset, y0 - cut, x1 - inset, y0 + cut), (x0 + inset, y1 - cut, x1 - inset, y1 + cut),
              (x0 - cut, y0 + inset, x0 + cut, y1 - inset), (x1 - cut, y0 + inset, x1 + cut, y1 - inset)]
    if well:
        grow = half + rules["ring_nwell_surround"]
        for side in sides(grow):
            drawing.add(well, *side)
    for side in sides(half):
        drawing.add(tap, *side)
    for side in sides(cut):
        drawing.add("locali", *side)
    for strip in strips:
        drawing.add(contact, *strip)
    for side in sides(metal):
        drawing.add("metal1", *side)
    for strip in strips:
        drawing.add("viali", *strip)


# BUILD

@dataclass
class Plan:
    drawing: Drawing
    rows: list  # placer.Row, the core row last when there is one
    channels: list
    columns: dict
    inner: tuple  # centre lines of the p+ and n+ rings
    outer: tuple
    size: tuple  # um


@dataclass
class Result:
    cell: str
    mag: Path
    gds: Path
    parts: int
    plan: Plan
    notes: list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)
    drc: int = -1
    drc_why: list = field(default_factory=list)


def compose(circuit, parts, table, hint=None, rows=None, by="nets"):
    """Place, route and ring parts whose cells are known; returns the top cell's drawing."""
    rules = internal(table)
    for supply in (table["ground"], table["thick_supply"]):
        if supply not in circuit.ports:
            raise LayoutError(f".subckt {circuit.name} has no port {supply}, which the guard rings are tied to")
    drawing = Drawing(circuit.name)
    thick = [p for p in parts if p.thick]
    core = [p for p in parts if not p.thick]
    supplies = (table["ground"], table["thick_supply"], table["core_supply"])
    spacing = placer.Spacing(rules["device_gap"], rules["mixed_gap"], rules["shared_gap"], rules["well_gap"])
    lines = placer.arrange(thick, spacing, 2 * rules["row_gap"], rows, hint, supplies, by) if thick else []
    if core:
        lines.append(placer.line(placer.order(core, set(supplies)), spacing))
    core_row = lines[-1] if core else None
    thick_rows = lines[:-1] if core else lines

    # CHANNELS AND COLUMNS
    channels = [router.Channel(index) for index in range(len(lines))]
    hooks = []
    for index, line in enumerate(lines):
        for part in line.parts:
            for pin in part.cell.pins:
                drop = router.Drop(part.nets[pin.terminal], part.x + pin.x0, part.x + pin.x1, 0)
                channels[index].drops.append(drop)
                hooks.append((drop, part, pin))
    top = len(channels)
    rings = {table["ground"]: -1, table["thick_supply"]: -2}
    width = max(line.width for line in lines) if lines else rules["column"]
    wanted = router.columns(channels, rings, circuit.ports, top, (0, width), rules)
    for channel in channels:
        router.pack(channel, wanted, rules)

    # HEIGHTS
    tap_half = rules["tap_width"] // 2
    well_half = tap_half + rules["ring_nwell_surround"]
    clear = rules["channel_clearance"]
    metal_room = rules["ring_clearance"] + tap_half  # inner ring centre line to tracks and columns
    device_room = max(metal_room, rules["well_gap"] - rules["ring_pitch"] + well_half)  # to outlines
    inner_low = 0
    y = inner_low + metal_room
    previous = None
    for index, line in enumerate(thick_rows):
        channel = channels[index]
        base = y + channel.height(rules) + clear
        base = max(base, previous + rules["row_gap"] if previous is not None else inner_low + device_room)
        channel.top = base - clear
        placer.set_base(line, base)
        previous = base + line.height
        y = previous + clear
    if previous is None:
        previous = y
    inner_high = previous + device_room
    outer_low, outer_high = inner_low - rules["ring_pitch"], inner_high + rules["ring_pitch"]
    edge = outer_high + well_half + clear
    if core_row:
        channel = channels[-1]
        base = max(outer_high + well_half + rules["core_gap"],
                   outer_high + rules["ring_metal1"] + clear + channel.height(rules) + clear)
        channel.top = base - clear
        placer.set_base(core_row, base)
        edge = base + core_row.height + clear
    for drop, part, pin in hooks:
        drop.top = part.y + pin.top

    # WIDTHS
    xs = [c.x - rules["column"] for c in wanted.values()] + [c.x + rules["column"] for c in wanted.values()]
    xs += [x for channel in channels for span in channel.spans.values() for x in span]
    thick_width = max((line.width for line in thick_rows), default=0)
    inner_left = min([x - metal_room for x in xs] + [-device_room])
    inner_right = max([x + metal_room for x in xs] + [thick_width + device_room])
    inner = (inner_left, inner_low, inner_right, inner_high)
    outer = (inner_left - rules["ring_pitch"], outer_low, inner_right + rules["ring_pitch"], outer_high)

    # DRAWING
    for part in parts:
        drawing.instances.append(_instance(part))
        for rect in part.cell.wiring:
            drawing.rects.append(rect.moved(part.x, part.y))
    for line in lines:
        for left, right in zip(line.parts, line.parts[1:]):
            if left.well and right.well and left.nets["b"] == right.nets["b"]:
                bridge(drawing, left, right)
    ring(drawing, inner, rules, "mvpsubdiff", "mvpsubdiffcont")
    ring(drawing, outer, rules, "mvnsubdiff", "mvnsubdiffcont", well="nwell")
    for channel in channels:
        router.draw_channel(drawing, channel, rules)
    ring_y = {-1: inner_low, -2: outer_low}
    for column in wanted.values():
        stops = [channels[i].centre(rules, column.net) for i in sorted(column.channels)]
        reach = rules["via2"] // 2 + rules["via1_ext"]
        ends = stops + ([ring_y[column.low]] if column.low < 0 else []) + ([edge] if column.high == top else [])
        low = min(ends) - reach
        high = edge if column.high == top else max(ends) + reach
        if high - low < 4 * rules["column"]:
            low = high - 4 * rules["column"]
        router.draw_column(drawing, column, low, high, stops, rules)
        if column.low < 0:
            router.draw_stack(drawing, column.x, ring_y[column.low], rules)
    drawing.rects.sort(key=lambda r: LAYER_ORDER.index(r.layer) if r.layer in LAYER_ORDER else len(LAYER_ORDER))

    # LABELS
    half = rules["column"] // 2
    for number, port in enumerate(circuit.ports, 1):
        x = wanted[port].x
        rect = Rect("metal3", x - half, edge - rules["column"], x + half, edge)
        drawing.labels.append(Label(port, rect, number))
    for net in circuit.nets():
        if net in circuit.ports:
            continue
        channel = next((c for c in channels if net in c.tracks), None)
        if channel is None:
            continue
        x0, _ = channel.spans[net]
        yc = channel.centre(rules, net)
        rect = Rect("metal2", x0, yc - rules["track"] // 2, x0 + rules["track"], yc + rules["track"] // 2)
        drawing.labels.append(Label(net, rect))

    size = ((outer[2] - outer[0] + 2 * well_half) * table["grid"], (edge - outer_low + well_half) * table["grid"])
    return Plan(drawing, lines, channels, wanted, inner, outer, size)


def search(circuit, parts, table, hint=None, rows=None):
    """The smallest of the plans over both orders and the row counts near the placer's own choice."""
    if hint:
        return compose(circuit, parts, table, hint=hint)
    tried = []
    for by in placer.ORDERS:
        counts = [rows] if rows else None
        if counts is None:
            guess = len(compose(circuit, parts, table, by=by).rows)
            counts = range(max(1, guess - 2), guess + 3)
        for count in counts:
            plan = compose(circuit, parts, table, rows=count, by=by)
            tried.append((plan.size[0] * plan.size[1], by, count))
    _, by, count = min(tried)
    return compose(circuit, parts, table, rows=count, by=by)


def build(kit, netlist_path, cell, out, hint=None, rows=None, check=False):
    started = time.time()
    table = kit.table["layout"]
    models = {kit.model(role) for role in devices.ROLES}
    circuit = netlist.read(netlist_path, models)
    if cell and circuit.name != cell:
        raise LayoutError(f"{netlist_path} holds .subckt {circuit.name}, not {cell}")
    parts, specs = devices.plan(circuit, kit)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in (out / f"{circuit.name}.mag", out / f"{circuit.name}.gds"):
        old.unlink(missing_ok=True)
    printed = magic.run(kit, magic.generate_cells(out, specs), out, "cells")
    names = dict(re.findall(r"^TQ_CELL (\S+) (\S+)$", printed, re.M))
    if set(names) != set(specs):
        raise LayoutError(f"magic drew {len(names)} of {len(specs)} device cells; see {out / 'cells.log'}")
    shapes = {key: devices.shape(out / f"{name}.mag", name, table) for key, name in names.items()}
    for part in parts:
        part.cell = shapes[part.key]
    generated = time.time()

    plan = search(circuit, parts, table, hint, rows)
    printed = magic.run(kit, magic.draw(out, plan.drawing, drc_style="drc(full)" if check else None), out, "layout")
    result = Result(circuit.name, out / f"{circuit.name}.mag", out / f"{circuit.name}.gds", len(parts), plan,
                    seconds={"devices": generated - started, "layout": time.time() - generated})
    supplies = {"thick_pmos": table["thick_supply"], "core_pmos": table["core_supply"]}
    for part in parts:
        if part.role in supplies and part.nets["b"] != supplies[part.role]:
            result.notes.append(f"{part.name}: n-well on {part.nets['b']}, not {supplies[part.role]}")
    if check:
        found = re.search(r"^TQ_DRC (\d+)", printed, re.M)
        result.drc = int(found[1]) if found else -1
        result.drc_why = re.findall(r"^TQ_WHY (\d+) (.+)$", printed, re.M)
    if not result.mag.is_file() or not result.gds.is_file():
        raise LayoutError(f"magic wrote no {result.mag.name} or {result.gds.name}; see {out / 'layout.log'}")
    return result


def bridge(drawing, left, right):
    """One n-well under two neighbours on the same net, so that their wells need no spacing."""
    a = [v + d for v, d in zip(left.cell.well, (left.x, left.y) * 2)]
    b = [v + d for v, d in zip(right.cell.well, (right.x, right.y) * 2)]
    low, high = max(a[1], b[1]), min(a[3], b[3])
    if a[2] < b[0] and low < high:
        drawing.add("nwell", a[2], low, b[0], high)


def _instance(part):
    return Instance(part.cell.name, part.name, part.x, part.y, part.cell.anchor)

"""Netlist to Magic layout: devices from the kit generators in rows over tap strips, channels between the rows of
each pair, and the double guard ring."""

import concurrent.futures
import multiprocessing
import random
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from tauquench.primitives import rings as guard_rings, ties

from . import devices, magic, netlist, placer, router, spacing
from .shapes import Drawing, Instance, Label, Rect

LAYER_ORDER = ["nwell", "mvpsubdiff", "hvpsubdiff", "mvnsubdiff", "hvnsubdiff", "locali", "mvpsubdiffcont",
               "hvpsubdiffcont", "mvnsubdiffcont", "hvnsubdiffcont", "metal1", "viali", "metal2", "via1", "metal3",
               "via2"]
DIFFUSION = {"n": {"mvndiff", "mvndiffc", "mvnmos", "hvndiff", "hvndiffc", "hvnmos"},
             "p": {"mvpdiff", "mvpdiffc", "mvpmos", "hvpdiff", "hvpdiffc", "hvpmos"}}
FAR = 10 ** 7  # half width of a strip or ring side that spans the whole cell, in stacking checks


class LayoutError(Exception):
    pass


def units_of(table, key):
    return devices.units(table, table[key])


def internal(table):
    """The generator's rules in Magic internal units."""
    keys = ("metal1_space", "metal1_stub", "via1_size", "via1_extension", "metal2_space", "track_width", "via2_size",
            "via2_extension", "metal3_space", "column_width", "gate_bar", "device_gap", "mixed_gap", "shared_gap",
            "well_gap", "channel_clearance", "ring_clearance", "ring_pitch", "core_gap", "tap_width",
            "contact_size", "ring_metal1", "ring_nwell_surround", "well_surround", "strip_metal1")
    tub = ("tub_tap_gap", "tub_well_inside", "tub_well_outside", "tub_spacing")
    rules = {key: units_of(table, key) for key in keys + tuple(key for key in tub if key in table)}
    rules.update(track=rules["track_width"], m2space=rules["metal2_space"], via1=rules["via1_size"],
                 via1_ext=rules["via1_extension"], via2=rules["via2_size"], via2_ext=rules["via2_extension"],
                 column=rules["column_width"], m3space=rules["metal3_space"])
    rules["via1_pad"] = rules["via1"] // 2 + rules["via1_ext"]
    rules["via1_pitch"] = rules["via1"] + devices.units(table, table["via1_space"])
    rules["via2_pad"] = rules["via2"] // 2 + rules["via2_ext"]
    rules["track_min"] = rules["track"]
    rules["grid"] = table["grid"]
    rules.update(layers=table["layers"], ground=table["ground"], thick_supply=table["thick_supply"],
                 core_supply=table["core_supply"])
    rules["strip_estimate"] = 2 * rules["well_gap"] // 3
    rules["top_estimate"] = 2 * rules["ring_pitch"] + rules["core_gap"] + 4 * rules["well_gap"]
    return rules


# GUARD RINGS AND TAP STRIPS

def strip_rects(kind, x0, x1, y, rules, inset=None):
    """The tap strip of a row kind: p+ under NMOS rows, n+ under PMOS rows."""
    return ties.strip("p" if kind == "n" else "n", x0, x1, y, rules, inset)


def ring_side(rules, horizontal, outward):
    """Stacking shapes of one side of the double ring on the centre line 0: the p+ ring, and the n+ ring's well
    on the side given by outward (+1 or -1)."""
    half, cut, metal = rules["tap_width"] // 2, rules["contact_size"] // 2, rules["ring_metal1"] // 2
    grow = half + rules["ring_nwell_surround"]
    pitch = rules["ring_pitch"] * outward

    def band(layer, low, high):
        return Rect(layer, -FAR, low, FAR, high) if horizontal else Rect(layer, low, -FAR, high, FAR)

    layers = rules["layers"]
    rects = [band(layers["thick_ptap"], -half, half), band(layers["metal1"], -metal, metal),
             band(layers["nwell"], pitch - grow, pitch + grow), band(layers["thick_ntap"], pitch - half, pitch + half)]
    if layers["li"]:
        rects.append(band(layers["li"], -cut, cut))
    return rects, [("ring",) if r.layer == layers["nwell"] else None for r in rects]


# BUILD

@dataclass
class Plan:
    drawing: Drawing
    rows: list  # placer.Row, thick rows bottom first, then the core row when there is one
    channels: list
    columns: dict
    inner: tuple  # centre lines of the p+ and n+ rings
    outer: tuple
    size: tuple  # um
    jogs: list = field(default_factory=list)
    strips: list = field(default_factory=list)  # kind of the rows served, y, span and those rows' indices
    wells: list = field(default_factory=list)  # n-well rectangles of the PMOS rows
    wiring: dict = field(default_factory=dict)  # net: um of tracks, drops, columns and jogs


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


def diffusion(part, kind):
    return [part.to_top(r) for r in part.cell.rects if r.layer in DIFFUSION[kind]]


def core_row(core, rules, supplies):
    gaps = {"plain": rules["device_gap"], "mixed": rules["mixed_gap"], "shared": rules["shared_gap"],
            "apart": rules["well_gap"]}
    return placer.core_line(placer.order(core, set(supplies)), gaps) if core else None


def compose(circuit, parts, table, rows=None, spacer=None, bottom=(), core_below=False, spaced=()):
    """Place, route and ring parts whose cells are known, and return the plan with the top cell's drawing.
    The rows are given as thick device names, bottom row first (by default the placer's first guess). Ports named
    in bottom get their pins on the lower edge, core_below puts the core row under the rings, and the wires of the
    nets in spaced keep a free track and column slot on each side."""
    rules = internal(table)
    kit_rules = spacing.load(table)
    ground, thick_supply, core_supply = table["ground"], table["thick_supply"], table["core_supply"]
    for supply in (ground, thick_supply):
        if supply not in circuit.ports:
            raise LayoutError(f".subckt {circuit.name} has no port {supply}, which the guard rings are tied to")
    drawing = Drawing(circuit.name)
    thick = [p for p in parts if p.thick]
    core = [p for p in parts if not p.thick]
    supplies = {"n": ground, "p": thick_supply}
    spacer = spacer or placer.Spacer(kit_rules)

    # ROWS
    top_row = core_row(core, rules, (ground, thick_supply, core_supply))
    if thick:
        if rows is None:
            present = sorted({placer.row_kind(p) for p in thick})
            kinds = next(k for k in placer.sequences(max(default_count(thick), len(present)), present)
                         if set(k) == set(present))
            chain = placer.order(thick, set(supplies.values()))
            rows = [[p.name for p in r] for r in placer.deal(chain, kinds) if r]
        lines = [placer.line(r, spacer) for r in placer.hinted(thick, rows)]
    else:
        lines = []
    for index, line in enumerate(lines):
        line.kind, line.flip = placer.row_kind(line.parts[0]), index % 2 == 0
        placer.set_base(line, 0)
    if top_row:
        top_row.flip = core_below
        placer.set_base(top_row, 0)

    # CHANNELS
    # Columns take levels, bottom up: the lower edge, the core channel when it is below, the lower sides of the
    # n+ and p+ rings, the thick channels, the upper sides of the p+ and n+ rings, the core channel when it is
    # above, and the upper edge. Columns that share a level keep the metal3 pitch.
    pairs = (len(lines) + 1) // 2
    top_level = pairs + 7
    sides = {"outer_low": 2, "inner_low": 3, "inner_high": pairs + 4, "outer_high": pairs + 5}
    channels = [router.Channel(k, level=k + 4) for k in range(pairs)]
    hooks, stubs = [], []
    for index, line in enumerate(lines):
        channel = channels[index // 2]
        side = router.LOWER if line.flip else router.UPPER
        for part in line.parts:
            for pin in part.cell.pins:
                net = part.nets[pin.terminal]
                if part.kind in ("n", "p") and pin.terminal in "ds" and net == supplies[line.kind]:
                    stubs.append((part, pin, index))
                    continue
                drop = router.Drop(net, part.x + pin.x0, part.x + pin.x1, side=side)
                channel.drops.append(drop)
                hooks.append((drop, part, pin))
    core_channel = None
    if top_row:
        core_channel = router.Channel(pairs, level=1 if core_below else pairs + 6)
        side = router.LOWER if core_below else router.UPPER
        for part in top_row.parts:
            for pin in part.cell.pins:
                drop = router.Drop(part.nets[pin.terminal], part.x + pin.x0, part.x + pin.x1, side=side)
                core_channel.drops.append(drop)
                hooks.append((drop, part, pin))
    every = channels + ([core_channel] if core_channel else [])
    for channel in every:
        channel.parted = router.split(channel, rules)
    unknown = set(bottom) - set(circuit.ports)
    if unknown:
        raise LayoutError(f"pins on the lower edge name {', '.join(sorted(unknown))}, which are not ports")
    strange = set(spaced) - {net for part in parts for net in part.nets.values()}
    if strange:
        raise LayoutError(f"spaced nets {', '.join(sorted(strange))} are not nets of the cell")
    low_side = {ground: ground in bottom, thick_supply: thick_supply in bottom}
    rings = {ground: sides["inner_low" if low_side[ground] else "inner_high"],
             thick_supply: sides["outer_low" if low_side[thick_supply] else "outer_high"]}
    edges = {port: 0 if port in bottom else top_level for port in circuit.ports}
    width = max([line.width for line in lines] + ([top_row.width] if top_row else []) + [rules["column"]])
    wanted, jogs = router.columns(every, rings, edges, (0, width), rules, spaced)
    for channel in every:
        here = [c for c in wanted.values() if channel.level in c.levels] + [j for j in jogs if j.low == channel.level]
        router.pack(channel, here, rules, spaced)

    # WELLS OF THE PMOS ROWS
    groups, current = [], None
    for index, line in enumerate(lines):
        if line.kind == "p":
            if current is None:
                current = []
                groups.append(current)
            current.append(index)
        else:
            current = None
    surround = rules["well_surround"]
    row_well = {}
    for group in groups:
        xs = [r for index in group for part in lines[index].parts for r in diffusion(part, "p")]
        x0, x1 = min(r.x0 for r in xs) - surround, max(r.x1 for r in xs) + surround
        for index in group:
            local = [r for part in lines[index].parts for r in diffusion(part, "p")]
            row_well[index] = (x0, min(r.y0 for r in local) - surround, x1, max(r.y1 for r in local) + surround)

    def row_shapes(index):
        line = lines[index]
        drawn = [(part, r) for part in line.parts for r in part.cell.rects + part.cell.wiring]
        rects = [part.to_top(r) for part, r in drawn]
        nets = [(("island", part.name) if part.kind == "island" else thick_supply) if r.layer == "nwell" else None
                for part, r in drawn]
        if index in row_well:
            rects.append(Rect("nwell", *row_well[index]))
            nets.append(thick_supply)
        return spacing.Shapes(kit_rules, rects, nets)

    def group_span(index):
        for group in groups:
            if index in group:
                box = row_well[group[0]]
                return box[0] + surround, box[2] - surround
        return None

    def strip_shapes(kind, span):
        x0, x1 = span if span else (-FAR, FAR)
        rects = strip_rects(kind, x0, x1, 0, rules)
        nets = [None] * len(rects)
        if kind == "p":
            grow = rules["tap_width"] // 2 + surround
            rects.append(Rect("nwell", x0 - surround, -grow, x1 + surround, grow))
            nets.append(thick_supply)
        return spacing.Shapes(kit_rules, rects, nets)

    # HEIGHTS
    placed = []  # (what, absolute Shapes) of everything stacked so far

    def lowest(local, floor):
        bottom = local.bounds()
        near = [shapes for _, shapes in placed
                if shapes.bounds() and shapes.bounds()[3] + kit_rules.reach > floor + bottom[1]]
        y, moved = floor, True
        while moved:
            moved = False
            for shapes in near:
                need = spacing.offset(shapes, local, 1, at_least=y)
                if need > y:
                    y, moved = need, True
        return y

    clear = rules["channel_clearance"]
    tap_half = rules["tap_width"] // 2
    well_half = tap_half + rules["ring_nwell_surround"]
    metal_room = rules["ring_clearance"] + tap_half
    bottom_ring, bottom_nets = ring_side(rules, True, -1)
    placed.append(("ring", spacing.Shapes(kit_rules, bottom_ring, bottom_nets)))
    strips = []

    def add_strip(index, floor):
        kind = lines[index].kind
        span = group_span(index)
        local = strip_shapes(kind, span)
        y = lowest(local, floor)
        placed.append(("strip " + kind, local.moved(0, y)))
        strips.append({"kind": kind, "y": y, "span": span, "rows": [index]})
        return y

    y = 0
    for index, line in enumerate(lines):
        local = row_shapes(index)
        channel = channels[index // 2]
        if line.flip:
            if index == 0 or lines[index - 1].kind != line.kind:
                y = add_strip(index, y)
            else:
                strips[-1]["rows"].append(index)
            base = lowest(local, y - local.bounds()[1])
            placer.set_base(line, base)
            placed.append(("row", local.moved(0, base)))
            channel.top = base + clear + channel.height(rules)
            y = channel.top + clear
        else:
            base = lowest(local, y)
            placer.set_base(line, base)
            placed.append(("row", local.moved(0, base)))
            channel.top = base - clear
            y = add_strip(index, base + line.height)
    last_channel = channels[-1] if lines and lines[-1].flip else None
    floor = last_channel.top + metal_room if last_channel else y
    top_ring, top_nets = ring_side(rules, True, 1)
    inner_high = lowest(spacing.Shapes(kit_rules, top_ring, top_nets), floor)
    inner_low = 0
    outer_low, outer_high = inner_low - rules["ring_pitch"], inner_high + rules["ring_pitch"]
    edge = outer_high + well_half + clear
    lower_edge = outer_low - well_half
    if top_row and core_below:
        base = min(outer_low - well_half - rules["core_gap"],
                   outer_low - rules["ring_metal1"] - clear - core_channel.height(rules) - clear)
        core_channel.top = base + clear + core_channel.height(rules)
        placer.set_base(top_row, base)
        lower_edge = base - top_row.height - clear
    elif top_row:
        base = max(outer_high + well_half + rules["core_gap"],
                   outer_high + rules["ring_metal1"] + clear + core_channel.height(rules) + clear)
        core_channel.top = base - clear
        placer.set_base(top_row, base)
        edge = base + top_row.height + clear
    for drop, part, pin in hooks:
        drop.end = part.y - pin.top if part.flip else part.y + pin.top

    # WIDTHS
    xs = [c.x + sign * rules["column"] for c in list(wanted.values()) + jogs for sign in (-1, 1)]
    xs += [x for channel in every for span in channel.spans.values() for x in span]
    inner_left = min(xs) - metal_room if xs else 0
    inner_right = max(xs) + metal_room if xs else 0
    left_ring, left_nets = ring_side(rules, False, -1)
    right_ring, right_nets = ring_side(rules, False, 1)
    left_shapes = spacing.Shapes(kit_rules, left_ring, left_nets)
    right_shapes = spacing.Shapes(kit_rules, right_ring, right_nets)
    sized = [shapes for what, shapes in placed if what in ("row", "strip p")]
    moved = True
    while moved:
        moved = False
        for shapes in sized:
            need = spacing.offset(left_shapes.moved(inner_left, 0), shapes, 0, at_least=0)
            if need > 0:
                inner_left, moved = inner_left - need, True
            need = spacing.offset(shapes, right_shapes.moved(inner_right, 0), 0, at_least=0)
            if need > 0:
                inner_right, moved = inner_right + need, True
    inner = (inner_left, inner_low, inner_right, inner_high)
    outer = (inner_left - rules["ring_pitch"], outer_low, inner_right + rules["ring_pitch"], outer_high)

    # DRAWING
    for part in parts:
        drawing.instances.append(Instance(part.cell.name, part.name, part.x, part.y, part.flip))
        for rect in part.cell.wiring:
            drawing.rects.append(part.to_top(rect))
    if top_row:
        for left, right in zip(top_row.parts, top_row.parts[1:]):
            if left.well and right.well and left.nets["b"] == right.nets["b"]:
                bridge(drawing, left, right)
    wells = []
    for group in groups:
        members = []
        for index in group:
            local = [r for part in lines[index].parts for r in diffusion(part, "p")]
            members.append((row_well[index][0], min(r.y0 for r in local) - surround, row_well[index][2],
                            max(r.y1 for r in local) + surround))
        for strip in strips:
            if strip["kind"] == "p" and set(strip["rows"]) & set(group):
                x0, x1 = strip["span"]
                grow = tap_half + surround
                members.append((x0 - surround, strip["y"] - grow, x1 + surround, strip["y"] + grow))
        box = (min(m[0] for m in members), min(m[1] for m in members), max(m[2] for m in members),
               max(m[3] for m in members))
        wells.append(drawing.add("nwell", *box))
    guard_rings.draw(drawing, inner, rules, "p")
    guard_rings.draw(drawing, outer, rules, "n")
    draw_strips(drawing, strips, inner, outer, rules)
    draw_stubs(drawing, stubs, lines, strips, rules)
    for channel in every:
        router.draw_channel(drawing, channel, rules)
    ring_y = {sides["outer_low"]: outer_low, sides["inner_low"]: inner_low, sides["inner_high"]: inner_high,
              sides["outer_high"]: outer_high}
    level_y = {channel.level: channel for channel in every}
    reach = rules["via2"] // 2 + rules["via1_ext"]
    metal3 = {}
    for column in list(wanted.values()) + jogs:
        stops = [level_y[level].centre(rules, segment) for level in sorted(column.levels)
                 for segment in level_y[level].segments_of(column.net)]
        ends = stops + ([ring_y[column.low]] if column.low in ring_y else [])
        ends += [ring_y[column.high]] if column.high in ring_y else []
        low = lower_edge if column.low == 0 else min(ends) - reach if ends else edge - 4 * rules["column"]
        high = edge if column.high == top_level else max(ends) + reach if ends else lower_edge + 4 * rules["column"]
        if high - low < 4 * rules["column"]:
            if column.high == top_level:
                low = high - 4 * rules["column"]
            elif column.low == 0:
                high = low + 4 * rules["column"]
            else:
                middle = (low + high) // 2
                low, high = middle - 2 * rules["column"], middle + 2 * rules["column"]
        router.draw_column(drawing, column, low, high, stops, rules)
        metal3[column.net] = metal3.get(column.net, 0) + high - low
        if column.net in rings:
            router.draw_stack(drawing, column.x, ring_y[rings[column.net]], rules)
    drawing.rects.sort(key=lambda r: LAYER_ORDER.index(r.layer) if r.layer in LAYER_ORDER else len(LAYER_ORDER))

    # LABELS
    half = rules["column"] // 2
    for number, port in enumerate(circuit.ports, 1):
        x = wanted[port].x
        y = lower_edge + rules["column"] if port in bottom else edge
        rect = Rect("metal3", x - half, y - rules["column"], x + half, y)
        drawing.labels.append(Label(port, rect, number))
    for net in circuit.nets():
        if net in circuit.ports:
            continue
        channel = next((c for c in every if c.segments_of(net)), None)
        if channel is None:
            continue
        segment = channel.segments_of(net)[0]
        x0, _ = channel.spans[segment]
        yc = channel.centre(rules, segment)
        rect = Rect("metal2", x0, yc - rules["track"] // 2, x0 + rules["track"], yc + rules["track"] // 2)
        drawing.labels.append(Label(net, rect))

    hint = table.get("thick_mask_hint")
    if hint:
        # One marker over the whole ring, because the marker that Magic grows device by device leaves 5 to 10 nm
        # steps between neighbours of different heights, each a width error of its own.
        reach = well_half + units_of(table, "thick_mask_reach")
        drawing.hints[hint] = [(outer[0] - reach, outer[1] - reach, outer[2] + reach, outer[3] + reach)]
    grid = table["grid"]
    size = ((outer[2] - outer[0] + 2 * well_half) * grid, (edge - lower_edge) * grid)
    plan = Plan(drawing, lines + ([top_row] if top_row else []), every, wanted, inner, outer, size, jogs, strips, wells)
    plan.wiring = wiring(plan, rules, grid)
    for net, length in metal3.items():
        plan.wiring[net] = plan.wiring.get(net, 0) + length * grid
    return plan


def draw_strips(drawing, strips, inner, outer, rules):
    """p+ strips run into the p+ ring on both sides, and n+ strips reach the n+ ring over metal2 bridges."""
    x_left, _, x_right, _ = inner
    metal = rules["ring_metal1"] // 2
    via, ext = rules["via1"] // 2, rules["via1_ext"]
    half = rules["strip_metal1"] // 2
    for strip in strips:
        y = strip["y"]
        if strip["kind"] == "n":
            drawing.rects.extend(strip_rects("n", x_left, x_right, y, rules))
            continue
        x0, x1 = strip["span"]
        drawing.rects.extend(strip_rects("p", x0, x1, y, rules))
        reach_left = x_left + metal + rules["metal1_space"] + via + ext
        reach_right = x_right - metal - rules["metal1_space"] - via - ext
        drawing.add("metal1", reach_left - via - ext, y - half, x0, y + half)
        drawing.add("metal1", x1, y - half, reach_right + via + ext, y + half)
        for x, ring_x in ((reach_left, outer[0]), (reach_right, outer[2])):
            drawing.add("via1", x - via, y - via, x + via, y + via)
            drawing.add("metal2", min(x, ring_x) - via - ext, y - via, max(x, ring_x) + via + ext, y + via)
            drawing.add("metal1", ring_x - via - ext, y - via, ring_x + via + ext, y + via)
            drawing.add("via1", ring_x - via, y - via, ring_x + via, y + via)


def draw_stubs(drawing, stubs, lines, strips, rules):
    """Each source or drain on its row's supply reaches the tap strip on the gate side over a via1, a metal2 stub
    and a via1."""
    via, ext = rules["via1"] // 2, rules["via1_ext"]
    landings = {}
    for part, pin, index in stubs:
        kind = lines[index].kind
        own = [strip["y"] for strip in strips if strip["kind"] == kind and index in strip["rows"]]
        x = part.x + pin.centre
        if part.flip:
            end = part.y - pin.high
            target = max(y for y in own if y < end)
            centre = end + via + ext
        else:
            end = part.y + pin.high
            target = min(y for y in own if y > end)
            centre = end - via - ext
        drawing.add("metal1", x - via, centre - via - ext, x + via, centre + via + ext)
        drawing.add("via1", x - via, centre - via, x + via, centre + via)
        drawing.add("metal2", x - via, min(centre, target) - via - ext, x + via, max(centre, target) + via + ext)
        landings.setdefault(target, set()).add(x)

    # Stubs from the rows on both sides of a strip can land closer than met2.2, so they share one via1.
    for y, xs in landings.items():
        xs = sorted(xs)
        group = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - group[-1] < max(rules["via1"] + rules["m2space"], rules["via1_pitch"]):
                group.append(x)
                continue
            if len(group) > 1:
                drawing.add("metal2", group[0] - via, y - via - ext, group[-1] + via, y + via + ext)
            middle = group[len(group) // 2]
            drawing.add("via1", middle - via, y - via, middle + via, y + via)
            group = [x]


def wiring(plan, rules, grid):
    """um of metal per net in tracks and drops."""
    total = {}
    for channel in plan.channels:
        for segment, (x0, x1) in channel.spans.items():
            net = channel.owner[segment]
            total[net] = total.get(net, 0) + (x1 - x0) * grid
        for drop in channel.drops:
            total[drop.net] = total.get(drop.net, 0) + abs(channel.centre(rules, drop.segment) - drop.end) * grid
    return total


def default_count(parts):
    """Rows for a near-square block of the thick parts."""
    area = sum(placer.width(p) * placer.height(p) for p in parts)
    widest = max(placer.width(p) for p in parts)
    side = max(area ** 0.5, widest)
    return max(2, round(sum(placer.width(p) for p in parts) / side))


def search(circuit, parts, table, floorplan=None, rows=None, steps=None, seed=1, jobs=2):
    """Rows by annealing: a short run from each of the kind sequences with the most even widths for each row count
    near the rough square, a long run on from the two best, and of those the plan with the least outline area
    and weighted routed length. The runs share jobs processes."""
    weights = floorplan.weights if floorplan else {}
    bottom = floorplan.bottom if floorplan else ()
    below = bool(floorplan and floorplan.core == "bottom")
    spaced = tuple(floorplan.spaced) if floorplan else ()
    if floorplan and floorplan.rows:
        return compose(circuit, parts, table, rows=floorplan.rows, bottom=bottom, core_below=below, spaced=spaced)
    thick = [p for p in parts if p.thick]
    if not thick:
        return compose(circuit, parts, table, bottom=bottom, core_below=below, spaced=spaced)
    rules = internal(table)
    spacer = placer.Spacer(spacing.load(table))
    supplies = {"n": table["ground"], "p": table["thick_supply"]}
    top_row = core_row([p for p in parts if not p.thick], rules,
                       (table["ground"], table["thick_supply"], table["core_supply"]))
    core_pins = [(part.nets[pin.terminal], part.x + pin.centre) for part in (top_row.parts if top_row else [])
                 for pin in part.cell.pins]
    model = placer.Model(thick, spacer, rules, weights, circuit.ports, supplies, core_pins, bottom, below)
    if steps is None:
        steps = 300 * len(thick)
    guess = default_count(thick)
    counts = [rows] if rows else sorted({max(2, guess + d) for d in (-1, 0, 1, 2)})
    totals = {kind: sum(placer.width(p) for p in thick if placer.row_kind(p) == kind) for kind in ("n", "p")}
    widest = max(placer.width(p) for p in thick)
    chain = placer.order(thick, set(supplies.values()))
    starts = []
    for count in counts:
        even = []
        for kinds in placer.sequences(count):
            if any(totals[kind] and kind not in kinds for kind in totals):
                continue
            width = max([widest] + [totals[kind] / kinds.count(kind) for kind in totals if totals[kind]])
            even.append((width, kinds))
        even.sort(key=lambda t: (t[0], t[1]))
        for width, kinds in even[:3]:
            if width <= 1.05 * even[0][0]:
                starts.append((count, kinds, names_of(placer.deal(chain, kinds)), seed, steps // 10))
    if not starts:
        raise placer.PlacementError("no row count gives a row of each kind")
    if jobs > 1:
        spacer.fill(thick)
    _shared["model"] = model
    rough = sorted(_run(starts, jobs), key=lambda t: t[:2])
    long = [(count, kinds, names, seed + 1, steps) for _, count, kinds, names in rough[:2]]
    tried = []
    for _, count, kinds, names in _run(long, jobs):
        plan = compose(circuit, parts, table, rows=names, spacer=spacer, bottom=bottom, core_below=below, spaced=spaced)
        tried.append((score(plan, weights, model.alpha), count, names))
    _shared.clear()
    # The parts carry the positions of the last plan composed, so the best is composed again.
    best = min(tried, key=lambda t: t[:2])[2]
    return compose(circuit, parts, table, rows=best, spacer=spacer, bottom=bottom, core_below=below, spaced=spaced)


_shared = {}  # the model, handed to forked workers


def names_of(rows):
    return [[part.name for part in row] for row in rows]


def _anneal(task):
    count, kinds, names, seed, steps = task
    model = _shared["model"]
    by_name = {part.name: part for part in model.parts}
    rows = [[by_name[name] for name in row] for row in names]
    placed = placer.anneal(model, rows, kinds, random.Random(seed), steps)
    return model.cost(placed, kinds)[0], count, kinds, names_of(placed)


def _run(tasks, jobs):
    if jobs < 2 or len(tasks) < 2:
        return [_anneal(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(_anneal, tasks))


def score(plan, weights, alpha):
    width, height = plan.size
    return width * height + alpha * sum(weights.get(net, 1.0) * um for net, um in plan.wiring.items())


def build(kit, netlist_path, cell, out, floorplan=None, rows=None, check=False, steps=None, seed=1, jobs=2):
    started = time.time()
    table = kit.layout()
    models = {kit.model(role) for role in devices.ROLES}
    circuit = netlist.read(netlist_path, models)
    if cell and circuit.name != cell:
        raise LayoutError(f"{netlist_path} holds .subckt {circuit.name}, not {cell}")
    parts, specs = devices.plan(circuit, kit)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in (out / f"{circuit.name}.mag", out / f"{circuit.name}.gds"):
        old.unlink(missing_ok=True)
    printed = magic.run(kit, magic.generate_cells(out, specs, table["namespace"]), out, "cells")
    names = dict(re.findall(r"^TQ_CELL (\S+) (\S+)$", printed, re.M))
    if set(names) != set(specs):
        raise LayoutError(f"magic drew {len(names)} of {len(specs)} device cells; see {out / 'cells.log'}")
    shapes = {key: devices.shape(out / f"{name}.mag", name, table) for key, name in names.items()}
    for part in parts:
        part.cell = shapes[part.key]
    generated = time.time()

    plan = search(circuit, parts, table, floorplan, rows, steps, seed, jobs)
    placed = time.time()
    printed = magic.run(kit, magic.draw(out, plan.drawing, drc_style="drc(full)" if check else None), out, "layout")
    result = Result(circuit.name, out / f"{circuit.name}.mag", out / f"{circuit.name}.gds", len(parts), plan,
                    seconds={"devices": generated - started, "placement": placed - generated,
                             "layout": time.time() - placed})
    for part in parts:
        if part.kind == "island":
            result.notes.append(f"{part.name}: n-well on {part.nets['b']} in its own ring")
    if check:
        found = re.search(r"^TQ_DRC (\d+)", printed, re.M)
        result.drc = int(found[1]) if found else -1
        result.drc_why = re.findall(r"^TQ_WHY (\d+) (.+)$", printed, re.M)
    if not result.mag.is_file() or not result.gds.is_file():
        raise LayoutError(f"magic wrote no {result.mag.name} or {result.gds.name}; see {out / 'layout.log'}")
    return result


def bridge(drawing, left, right):
    """One n-well under two neighbours on the same net, so that their wells need no spacing."""
    a = left.to_top(Rect("nwell", *left.cell.well))
    b = right.to_top(Rect("nwell", *right.cell.well))
    low, high = max(a.y0, b.y0), min(a.y1, b.y1)
    if a.x1 < b.x0 and low < high:
        drawing.add("nwell", a.x1, low, b.x0, high)

"""Channel routing: metal2 tracks in the channel between two rows, metal1 drops from the devices on both sides,
and metal3 columns between channels."""

from dataclasses import dataclass, field

UPPER, LOWER = "upper", "lower"


class RoutingError(Exception):
    pass


@dataclass
class Drop:
    net: str
    x0: int
    x1: int
    end: int = 0  # absolute y of the pin end: the drop runs from its track to here
    side: str = UPPER  # the row the pin sits in, above or below the channel
    segment: str = ""  # the track it lands on, once the channel is routed

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Column:
    net: str
    low: int  # levels it joins: channels, ring sides, the top edge
    high: int
    levels: set
    x: int = 0
    aim: int = 0
    jog: bool = False  # joins the two tracks of a split net inside one channel


@dataclass
class Channel:
    index: int
    level: int = 0
    drops: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # segment: track number, 0 nearest the row above
    spans: dict = field(default_factory=dict)  # segment: (x0, x1) of its metal2
    owner: dict = field(default_factory=dict)  # segment: net
    count: int = 0
    pitch: int = 0
    top: int = 0  # y of the upper edge of track 0

    def centre(self, rules, segment):
        return self.top - rules["track"] // 2 - self.tracks[segment] * self.pitch

    def segments_of(self, net):
        return [segment for segment, owner in self.owner.items() if owner == net]

    @property
    def nets(self):
        return list(dict.fromkeys(drop.net for drop in self.drops))

    @property
    def two_sided(self):
        return len({drop.side for drop in self.drops}) > 1

    def height(self, rules):
        return self.count * self.pitch - (self.pitch - rules["track"]) if self.count else 0


def pad_extent(drop, rules):
    half = rules["via1"] // 2
    return min(drop.x0, drop.centre - half), max(drop.x1, drop.centre + half)


# SPLITTING

def constraints(channel, rules, names):
    """Edges (above, below) between track names: an upper pin over a lower pin of another net, closer than metal1
    spacing, needs its track higher."""
    space = rules["metal1_space"]
    upper = [(names[id(d)], *pad_extent(d, rules)) for d in channel.drops if d.side == UPPER]
    lower = [(names[id(d)], *pad_extent(d, rules)) for d in channel.drops if d.side == LOWER]
    edges = set()
    for above, a0, a1 in upper:
        for below, b0, b1 in lower:
            if above != below and b0 < a1 + space and a0 < b1 + space:
                edges.add((above, below))
    return edges


def cycle_members(nodes, edges):
    """Nodes on a cycle, by Tarjan's strongly connected components."""
    after = {node: [] for node in nodes}
    for a, b in edges:
        after[a].append(b)
    index, low, stack, on, found, counter = {}, {}, [], set(), set(), [0]

    def visit(start):
        work = [(start, iter(after[start]))]
        index[start] = low[start] = counter[0]
        counter[0] += 1
        stack.append(start)
        on.add(start)
        while work:
            node, children = work[-1]
            for child in children:
                if child not in index:
                    index[child] = low[child] = counter[0]
                    counter[0] += 1
                    stack.append(child)
                    on.add(child)
                    work.append((child, iter(after[child])))
                    break
                if child in on:
                    low[node] = min(low[node], index[child])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    group = []
                    while True:
                        member = stack.pop()
                        on.discard(member)
                        group.append(member)
                        if member == node:
                            break
                    if len(group) > 1:
                        found.update(group)

    for node in sorted(nodes):
        if node not in index:
            visit(node)
    return found


def split(channel, rules):
    """Give every drop its track name, and return the nets that were split. A net on a cycle of constraints gets
    one track for each side."""
    names = {id(drop): drop.net for drop in channel.drops}
    parted = set()
    while True:
        edges = constraints(channel, rules, names)
        looped = cycle_members(set(names.values()), edges)
        if not looped:
            break
        degree = {}
        for a, b in edges:
            if a in looped and b in looped:
                degree[a] = degree.get(a, 0) + 1
                degree[b] = degree.get(b, 0) + 1
        worst = max(sorted(looped), key=lambda name: degree.get(name, 0))
        net = next(d.net for d in channel.drops if names[id(d)] == worst)
        if net in parted:
            raise RoutingError(f"channel {channel.index}: cannot order the tracks of {net}")
        parted.add(net)
        for drop in channel.drops:
            if drop.net == net:
                names[id(drop)] = f"{net}/{drop.side}"
    for drop in channel.drops:
        drop.segment = names[id(drop)]
        channel.owner[drop.segment] = drop.net
    channel.edges = constraints(channel, rules, names)
    return parted


# COLUMNS

def columns(channels, rings, ports, span, rules, spaced=()):
    """A column for each net in more than one channel, on a ring, or a port, and a jog for each split net that no
    column passes, each on a pitch as near to its drops as it can go. rings maps a net to the level of the ring
    side it lands on, and ports maps a port to the level of the cell edge its pin is on. A column of a net in
    spaced keeps two pitches from the columns beside it, so that a free slot lies on either side."""
    found = {}
    for channel in channels:
        for net in channel.nets:
            found.setdefault(net, set()).add(channel.level)
    wanted = {}
    for net in dict.fromkeys([*found, *ports, *rings]):
        where = found.get(net, set())
        ends = where | ({rings[net]} if net in rings else set()) | ({ports[net]} if net in ports else set())
        if len(ends) > 1 or net in ports or net in rings:
            wanted[net] = Column(net, min(ends), max(ends), set(where))
    jogs = []
    for channel in channels:
        for net in channel.parted:
            column = wanted.get(net)
            if column is None or not column.low <= channel.level <= column.high:
                jogs.append(Column(net, channel.level, channel.level, {channel.level}, jog=True))

    pitch = rules["column"] + rules["m3space"]
    low, high = span

    def preferred(column):
        xs = sorted(drop.centre for channel in channels for drop in channel.drops
                    if drop.net == column.net and channel.level in column.levels)
        if column.jog:
            channel = next(c for c in channels if c.level == column.low)
            sides = [[d.centre for d in channel.drops if d.net == column.net and d.side == side]
                     for side in (UPPER, LOWER)]
            ends = [min(sides[0]), max(sides[0]), min(sides[1]), max(sides[1])]
            ends.sort()
            return (ends[1] + ends[2]) // 2
        return xs[len(xs) // 2] if xs else (low + high) // 2

    placed = []
    ordered = sorted(wanted.values(), key=lambda c: (-(c.high - c.low), c.net)) + sorted(jogs, key=lambda c: c.net)
    for column in ordered:
        column.aim = preferred(column)
        beside = [other for other in placed if other.low <= column.high and column.low <= other.high]
        clashes = [other.x for other in beside if column.net not in spaced and other.net not in spaced]
        wide = [other.x for other in beside if column.net in spaced or other.net in spaced]
        column.x = free_slot(column.aim, clashes, pitch, low, high, wide)
        placed.append(column)
    return wanted, jogs


def free_slot(aim, taken, pitch, low, high, wide=()):
    """The x nearest aim, on the pitch from low, at least a pitch from every x taken and two pitches from every x
    in wide, past high only if it must."""
    start = low + round((min(max(aim, low), high) - low) / pitch) * pitch
    for step in range(0, 4 * (high - low) // pitch + 400):
        for x in ((start + step * pitch, start - step * pitch) if step else (start,)):
            if all(abs(x - other) >= pitch for other in taken) and all(abs(x - other) >= 2 * pitch for other in wide):
                return x
    raise RoutingError("no room for a metal3 column")


# TRACKS

def pack(channel, columns_here, rules, spaced=()):
    """Constrained packing: each track name on the highest track its constraints allow, left edge first. A segment
    of a net in spaced keeps the tracks on either side of it free over its span, so that no other wire runs
    beside it."""
    reach = {}
    for drop in channel.drops:
        x0, x1 = drop.centre - rules["via1_pad"], drop.centre + rules["via1_pad"]
        old = reach.get(drop.segment, (x0, x1))
        reach[drop.segment] = (min(old[0], x0), max(old[1], x1))
    for column in columns_here:
        for segment in channel.segments_of(column.net):
            x0, x1 = column.x - rules["via2_pad"], column.x + rules["via2_pad"]
            old = reach.get(segment, (x0, x1))
            reach[segment] = (min(old[0], x0), max(old[1], x1))
    for segment, (x0, x1) in reach.items():
        if x1 - x0 < rules["track_min"]:
            middle = (x0 + x1) // 2
            reach[segment] = (middle - rules["track_min"] // 2, middle + rules["track_min"] // 2)
    before = {segment: set() for segment in reach}
    for above, below in channel.edges:
        before[below].add(above)
    space = rules["m2space"]
    wires, held = {}, {}  # track: spans of the segments on it, and spans kept free beside a spaced segment

    def clear(spans, x0, x1):
        return all(x1 + space <= a or b + space <= x0 for a, b in spans)

    guarded = {segment for segment in reach if channel.owner[segment] in spaced}
    placed, track = {}, 0
    waiting = sorted(reach, key=lambda s: (s not in guarded, reach[s][0], s))
    while waiting:
        if track > 4 * len(reach) + 4:
            raise RoutingError(f"channel {channel.index}: cannot pack the tracks of {', '.join(sorted(waiting))}")
        for segment in list(waiting):
            if not all(placed.get(other, track) < track for other in before[segment]):
                continue
            x0, x1 = reach[segment]
            here = wires.get(track, []) + held.get(track, [])
            if not clear(here, x0, x1):
                continue
            if segment in guarded:
                if not clear(wires.get(track - 1, []), x0, x1):
                    # A wire above it: this track stays free over the span, and the segment goes one lower.
                    held.setdefault(track, []).append((x0, x1))
                    continue
                held.setdefault(track + 1, []).append((x0, x1))
            placed[segment] = track
            wires.setdefault(track, []).append((x0, x1))
            waiting.remove(segment)
        track += 1
    track = max([t + 1 for t in placed.values()], default=0)
    channel.tracks = placed
    channel.spans = reach
    channel.count = track
    pad = rules["via1"] + 2 * rules["via1_ext"]
    channel.pitch = max(rules["track"], pad if channel.two_sided else 0) + rules["m2space"]


# DRAWING

def draw_channel(drawing, channel, rules):
    half = rules["track"] // 2
    for segment, (x0, x1) in channel.spans.items():
        y = channel.centre(rules, segment)
        drawing.add("metal2", x0, y - half, x1, y + half)
    via, ext = rules["via1"] // 2, rules["via1_ext"]
    landings, cuts = {}, {}
    for drop in channel.drops:
        y = channel.centre(rules, drop.segment)
        if drop.side == UPPER:
            drawing.add("metal1", drop.x0, y - via - ext, drop.x1, drop.end)
        else:
            drawing.add("metal1", drop.x0, drop.end, drop.x1, y + via + ext)
        drawing.add("metal1", drop.centre - via, y - via - ext, drop.centre + via, y + via + ext)
        landings.setdefault(drop.segment, []).append(pad_extent(drop, rules))
        near = cuts.setdefault(drop.segment, [])
        if all(abs(drop.centre - other) >= rules["via1_pitch"] for other in near):
            drawing.add("via1", drop.centre - via, y - via, drop.centre + via, y + via)
            near.append(drop.centre)

    # Drops of one net from both rows can land closer than met1.2 on one track, so they are joined on metal1. A
    # drop closer than the via1 pitch to another uses that one's via.
    for segment, spans in landings.items():
        y = channel.centre(rules, segment)
        spans.sort()
        start, end = spans[0]
        for x0, x1 in spans[1:] + [(None, None)]:
            if x0 is not None and x0 < end + rules["metal1_space"]:
                end = max(end, x1)
                continue
            if (start, end) not in spans:
                drawing.add("metal1", start, y - via - ext, end, y + via + ext)
            if x0 is not None:
                start, end = x0, x1


def draw_column(drawing, column, low, high, stops, rules):
    """stops: y of each via2 on the column's own tracks."""
    half, via = rules["column"] // 2, rules["via2"] // 2
    drawing.add("metal3", column.x - half, low, column.x + half, high)
    for y in stops:
        drawing.add("via2", column.x - via, y - via, column.x + via, y + via)


def draw_stack(drawing, x, y, rules):
    """metal3 down to a ring's metal1: via2, a metal2 pad and via1 on one spot."""
    via2, via1 = rules["via2"] // 2, rules["via1"] // 2
    pad_x, pad_y = via2 + rules["via2_ext"], rules["track"] // 2
    drawing.add("metal2", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    drawing.add("via2", x - via2, y - via2, x + via2, y + via2)
    drawing.add("metal1", x - via1 - rules["via1_ext"], y - via1, x + via1 + rules["via1_ext"], y + via1)
    drawing.add("via1", x - via1, y - via1, x + via1, y + via1)

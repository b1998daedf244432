"""Channel routing: a metal2 track per net in the channel under each row, metal1 drops from the devices,
and metal3 columns between channels."""

from dataclasses import dataclass, field


@dataclass
class Drop:
    net: str
    x0: int
    x1: int
    top: int  # absolute y that the drop reaches up to

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Column:
    net: str
    low: int  # channel indices it joins; below 0 are ring sides, above the last channel the top edge
    high: int
    channels: set
    x: int = 0


@dataclass
class Channel:
    index: int
    drops: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # net: track number, 0 nearest the row above
    spans: dict = field(default_factory=dict)  # net: (x0, x1) of its metal2
    count: int = 0
    top: int = 0  # y of the upper edge of track 0

    def centre(self, rules, net):
        return self.top - rules["track"] // 2 - self.tracks[net] * (rules["track"] + rules["m2space"])

    @property
    def nets(self):
        return list(dict.fromkeys(drop.net for drop in self.drops))

    def height(self, rules):
        return self.count * (rules["track"] + rules["m2space"]) - rules["m2space"] if self.count else 0


def columns(channels, rings, ports, top, span, rules):
    """A column for each net in more than one channel, on a ring, or a port; placed on a pitch near its drops."""
    found = {}
    for channel in channels:
        for net in channel.nets:
            found.setdefault(net, set()).add(channel.index)
    wanted = {}
    for net, where in found.items():
        ends = set(where) | ({rings[net]} if net in rings else set()) | ({top} if net in ports else set())
        if len(ends) > 1:
            wanted[net] = Column(net, min(ends), max(ends), set(where))
    for net in [*ports, *rings]:
        if net not in wanted and (net not in found or net in rings):
            ends = ({rings[net]} if net in rings else set()) | ({top} if net in ports else set())
            wanted[net] = Column(net, min(ends), max(ends), found.get(net, set()))

    pitch = rules["column"] + rules["m3space"]
    low, high = span
    slots = list(range(low, high + 1, pitch))
    if not slots:
        slots = [low]
    placed = []

    def preferred(column):
        xs = sorted(drop.centre for channel in channels for drop in channel.drops if drop.net == column.net)
        return xs[len(xs) // 2] if xs else (low + high) // 2

    for column in sorted(wanted.values(), key=lambda c: (-(c.high - c.low), c.net)):
        aim = preferred(column)
        clashes = [other.x for other in placed if other.low <= column.high and column.low <= other.high]
        free = [x for x in slots if all(abs(x - other) >= pitch for other in clashes)]
        while not free:
            slots.append(slots[-1] + pitch)
            free = [x for x in slots if all(abs(x - other) >= pitch for other in clashes)]
        column.x = min(free, key=lambda x: (abs(x - aim), x))
        placed.append(column)
    return wanted


def pack(channel, wanted, rules):
    """Left-edge packing of the channel's nets onto tracks."""
    reach = {}
    for drop in channel.drops:
        x0, x1 = drop.centre - rules["via1_pad"], drop.centre + rules["via1_pad"]
        old = reach.get(drop.net, (x0, x1))
        reach[drop.net] = (min(old[0], x0), max(old[1], x1))
    for net, column in wanted.items():
        if channel.index in column.channels:
            x0, x1 = column.x - rules["via2_pad"], column.x + rules["via2_pad"]
            old = reach.get(net, (x0, x1))
            reach[net] = (min(old[0], x0), max(old[1], x1))
    for net, (x0, x1) in reach.items():
        if x1 - x0 < rules["track_min"]:
            middle = (x0 + x1) // 2
            reach[net] = (middle - rules["track_min"] // 2, middle + rules["track_min"] // 2)
    ends = []
    for net in sorted(reach, key=lambda n: (reach[n][0], n)):
        x0, x1 = reach[net]
        for number, end in enumerate(ends):
            if end + rules["m2space"] <= x0:
                ends[number] = x1
                channel.tracks[net] = number
                break
        else:
            channel.tracks[net] = len(ends)
            ends.append(x1)
    channel.spans = reach
    channel.count = len(ends)


def draw_channel(drawing, channel, rules):
    half = rules["track"] // 2
    for net, (x0, x1) in channel.spans.items():
        y = channel.centre(rules, net)
        drawing.add("metal2", x0, y - half, x1, y + half)
    for drop in channel.drops:
        y = channel.centre(rules, drop.net)
        via = rules["via1"] // 2
        drawing.add("metal1", drop.x0, y - via - rules["via1_ext"], drop.x1, drop.top)
        drawing.add("metal1", drop.centre - via, y - via - rules["via1_ext"], drop.centre + via, y + via + rules["via1_ext"])
        drawing.add("via1", drop.centre - via, y - via, drop.centre + via, y + via)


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

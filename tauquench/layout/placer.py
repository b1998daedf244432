"""Rows of devices: an ordering by shared nets, cut into rows of about equal width."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class PlacementError(Exception):
    pass


@dataclass
class Row:
    parts: list = field(default_factory=list)
    height: int = 0
    width: int = 0
    base: int = 0  # lowest edge of every device outline in the row


def width(part):
    return part.cell.box[2] - part.cell.box[0]


def height(part):
    return part.cell.box[3] - part.cell.box[1]


def order(parts, supplies):
    """Greedy chain: each next part shares the most signal nets with those already placed."""
    if not parts:
        return []
    signal = {part.name: {net for net in part.nets.values() if net not in supplies} for part in parts}
    left = list(parts)
    first = max(left, key=lambda p: (sum(len(signal[p.name] & signal[o.name]) for o in left), -left.index(p)))
    chain, seen = [first], set(signal[first.name])
    left.remove(first)
    while left:
        recent = signal[chain[-1].name]
        best = max(left, key=lambda p: (len(signal[p.name] & recent), len(signal[p.name] & seen), -left.index(p)))
        chain.append(best)
        seen |= signal[best.name]
        left.remove(best)
    return chain


def hinted(parts, hint):
    """Rows given by name in the hint, with parts the hint leaves out appended to the last row."""
    by_name = {part.name: part for part in parts}
    rows, used = [], set()
    for names in hint:
        row = []
        for name in names:
            matches = [n for n in by_name if n == name or n.startswith(name + "_")]
            if not matches:
                raise PlacementError(f"floorplan names {name}, which is not a thick device of the netlist")
            for match in matches:
                if match in used:
                    raise PlacementError(f"floorplan places {match} twice")
                used.add(match)
                row.append(by_name[match])
        rows.append(row)
    rest = [part for part in parts if part.name not in used]
    if rest:
        if not rows:
            rows.append([])
        rows[-1].extend(rest)
    return [row for row in rows if row]


@dataclass
class Spacing:
    """Gaps between neighbouring outlines, in internal units."""

    plain: int  # neither has an n-well
    mixed: int  # one n-well
    shared: int  # two n-wells on the same net, bridged into one
    apart: int  # two n-wells on different nets

    def between(self, left, right):
        if left.well and right.well:
            return self.shared if left.nets["b"] == right.nets["b"] else self.apart
        return self.mixed if left.well or right.well else self.plain


def span(parts, spacing):
    return sum(width(p) for p in parts) + sum(spacing.between(a, b) for a, b in zip(parts, parts[1:]))


def cut(chain, count, spacing):
    """Split the chain into count rows, keeping its order, so that the widest row is as narrow as it can be."""
    size = len(chain)
    widths, gaps = [0], [0]
    for index, part in enumerate(chain):
        widths.append(widths[-1] + width(part))
        gaps.append(gaps[-1] + (spacing.between(chain[index - 1], part) if index else 0))

    def run(start, end):
        return widths[end] - widths[start] + gaps[end] - gaps[start + 1]

    best = {(0, 0): (0, None)}
    for rows in range(1, count + 1):
        for end in range(rows, size + 1):
            choices = []
            for start in range(rows - 1, end):
                if (start, rows - 1) in best:
                    choices.append((max(best[(start, rows - 1)][0], run(start, end)), start))
            if choices:
                best[(end, rows)] = min(choices)
    groups, end = [], size
    for rows in range(count, 0, -1):
        start = best[(end, rows)][1]
        groups.append(chain[start:end])
        end = start
    return groups[::-1]


ORDERS = ("nets", "height")


def arrange(parts, spacing, channel, rows=None, hint=None, supplies=(), by="nets"):
    """Rows of the thick parts, in an order by shared nets, or by height with shared nets breaking ties.
    rows: how many (default: the count that gives the smallest near-square outline)."""
    chain = order(parts, set(supplies))
    if by == "height":
        chain.sort(key=lambda part: -height(part))
    if hint:
        groups = hinted(chain, hint)
    elif rows is not None:
        groups = cut(chain, min(rows, len(chain)), spacing)
    else:
        options = []
        for count in range(1, len(chain) + 1):
            groups = cut(chain, count, spacing)
            wide = max(span(group, spacing) for group in groups)
            high = sum(max(height(p) for p in group) + channel for group in groups)
            options.append((wide * high * max(1.0, wide / high, high / wide) ** 0.5, count, groups))
            if high > 3 * wide:
                break
        groups = min(options, key=lambda option: option[:2])[2]
    return [line(group, spacing) for group in groups]


def line(parts, spacing, x=0):
    row = Row(list(parts))
    previous = None
    for part in row.parts:
        if previous is not None:
            x += spacing.between(previous, part)
        part.x = x - part.cell.box[0]
        x += width(part)
        previous = part
    row.width = x
    row.height = max(height(p) for p in row.parts)
    return row


def set_base(row, base):
    row.base = base
    for part in row.parts:
        part.y = base - part.cell.box[1]


def read_hint(path):
    """A floorplan file: rows = [["Mdet", "Mkeep"], ["Mq1", ...]] in TOML, top row last."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"floorplan {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlacementError(f"floorplan {path} does not parse: {error}") from None
    rows = table.get("rows")
    if not isinstance(rows, list) or not all(isinstance(r, list) and all(isinstance(n, str) for n in r) for r in rows):
        raise PlacementError(f"floorplan {path}: rows must be a list of lists of device names")
    return rows

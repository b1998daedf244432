"""Rows of devices: an ordering by shared nets, cut into rows of about equal width."""

import math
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


def cut(chain, count, gap):
    """Split the chain into count rows of near equal width, keeping its order."""
    total = sum(width(p) for p in chain) + gap[1] * max(len(chain) - count, 0)
    target = total / count
    rows, current, run = [], [], 0
    for part in chain:
        if current and run + width(part) / 2 > target and len(rows) < count - 1:
            rows.append(current)
            current, run = [], 0
        current.append(part)
        run += width(part) + gap[1]
    rows.append(current)
    return rows


def arrange(parts, gap, channel_guess, rows=None, hint=None, supplies=()):
    """Rows of the thick parts. rows: how many (default: near square)."""
    chain = order(parts, set(supplies))
    if hint:
        groups = hinted(chain, hint)
    else:
        if rows is None:
            area = sum((width(p) + gap[1]) * (height(p) + channel_guess) for p in chain)
            pitch = sum(height(p) for p in chain) / len(chain) + channel_guess
            rows = max(1, round(math.sqrt(area) / pitch))
        groups = cut(chain, min(rows, len(chain)), gap)
    return [line(group, gap) for group in groups]


def line(parts, gap, x=0):
    """gap: (between outlines, between two n-well outlines)."""
    row = Row(list(parts))
    previous = None
    for part in row.parts:
        if previous is not None:
            x += gap[1] if previous.well and part.well else gap[0]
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

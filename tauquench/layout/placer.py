"""Rows of devices: NMOS rows and PMOS rows in pairs that face one channel, ordered to shorten the weighted wire
length of the nets that set the cell's speed."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spacing


class PlacementError(Exception):
    pass


@dataclass
class Row:
    parts: list = field(default_factory=list)
    kind: str = "n"  # n: NMOS and islands over a p+ strip, p: PMOS in the n-well over an n+ strip
    flip: bool = False  # pins face up into the channel above
    height: int = 0
    width: int = 0
    base: int = 0  # y of the edge that faces the channel


@dataclass
class Floorplan:
    rows: list = None  # [[device names], ...], bottom row first
    weights: dict = field(default_factory=dict)  # net: weight of its wire length
    bottom: list = field(default_factory=list)  # ports with their pin on the lower edge
    core: str = "top"  # the edge the core row sits on
    spaced: list = field(default_factory=list)  # nets that keep a free track and a free column slot on each side


def width(part):
    return part.cell.box[2] - part.cell.box[0]


def height(part):
    return part.cell.box[3] - part.cell.box[1]


def row_kind(part):
    return "p" if part.kind == "p" else "n"


def sequences(count, kinds=("n", "p")):
    """Every kind sequence of count rows, bottom first, in which the rows on either side of a tap strip (the upper
    row of one pair and the lower row of the next) share its kind. The rows of a pair face one channel and may
    differ."""
    found = []
    for code in range(len(kinds) ** (1 + count // 2)):
        picks = []
        for _ in range(1 + count // 2):
            picks.append(kinds[code % len(kinds)])
            code //= len(kinds)
        sequence = [picks[0]]
        for index in range(1, count):
            sequence.append(picks[(index + 1) // 2] if index % 2 else sequence[-1])
        if sequence not in found:
            found.append(sequence)
    return found


# SPACING BETWEEN NEIGHBOURS

class Spacer:
    """Least distance between the origins of two neighbours in a row by the kit's spacing rules, cached by cell."""

    def __init__(self, rules):
        self.rules = rules
        self.cache = {}
        self.shapes = {}

    def _shapes(self, part, side):
        island = part.kind not in ("n", "p")
        key = (part.key, island, side)
        if key not in self.shapes:
            cell = part.cell
            rects = list(cell.rects) + list(cell.wiring) + list(cell.keep)
            well = ("island", side) if island else part.kind
            nets = [well if r.layer == "nwell" else None for r in rects]
            self.shapes[key] = spacing.Shapes(self.rules, rects, nets)
        return self.shapes[key]

    def fill(self, parts):
        """Work out the gaps between every pair of cells the parts use, so that forked workers inherit them."""
        for left in parts:
            for right in parts:
                self.gap(left, right)

    def gap(self, left, right):
        """Origin of right less origin of left, with both cells aligned on their lower outline edge."""
        key = (left.key, left.kind, right.key, right.kind)
        if key not in self.cache:
            dy = left.cell.box[1] - right.cell.box[1]
            floor = left.cell.box[2] - right.cell.box[0]
            self.cache[key] = spacing.offset(self._shapes(left, 0), self._shapes(right, 1).moved(0, dy), 0, floor)
        return self.cache[key]


def origins(parts, spacer):
    """Cell origins left to right from 0. A part keeps its rules with every earlier part in reach, not only its
    neighbour, because a small device leaves room for no n-well spacing."""
    xs, reach = [], spacer.rules.reach
    for index, part in enumerate(parts):
        if not index:
            xs.append(-part.cell.box[0])
            continue
        x = xs[-1] + spacer.gap(parts[index - 1], part)
        for back in range(index - 2, -1, -1):
            earlier = parts[back]
            if xs[back] + earlier.cell.box[2] + reach <= x + part.cell.box[0]:
                break
            x = max(x, xs[back] + spacer.gap(earlier, part))
        xs.append(x)
    return xs


def line(parts, spacer):
    """The row of parts placed left to right from 0."""
    row = Row(list(parts))
    for part, x in zip(row.parts, origins(row.parts, spacer)):
        part.x = x
    last = row.parts[-1] if row.parts else None
    row.width = (last.x + last.cell.box[2]) if last else 0
    row.height = max((height(p) for p in row.parts), default=0)
    return row


def core_line(parts, gaps, x=0):
    """The core row by outline spacing: plain, mixed (one n-well), shared (one net, bridged) or apart."""
    row = Row(list(parts), kind="core")
    previous = None
    for part in row.parts:
        if previous is not None:
            if previous.well and part.well:
                x += gaps["shared"] if previous.nets["b"] == part.nets["b"] else gaps["apart"]
            else:
                x += gaps["mixed"] if previous.well or part.well else gaps["plain"]
        part.x = x - part.cell.box[0]
        x += width(part)
        previous = part
    row.width = x
    row.height = max((height(p) for p in row.parts), default=0)
    return row


def set_base(row, base):
    """Put the row's channel edge at base: the lower edge of a row that faces down, the upper of one that faces up."""
    row.base = base
    for part in row.parts:
        part.flip = row.flip
        part.y = base + part.cell.box[1] if row.flip else base - part.cell.box[1]


# ORDER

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


def deal(chain, kinds):
    """Cut the chain of each kind into that kind's rows, in order, with about equal widths."""
    rows = [[] for _ in kinds]
    for kind in ("n", "p"):
        members = [part for part in chain if row_kind(part) == kind]
        slots = [index for index, k in enumerate(kinds) if k == kind]
        if not members:
            continue
        if not slots:
            raise PlacementError(f"no row of kind {kind} for {members[0].name}")
        total = sum(width(p) for p in members)
        share, filled, slot = total / len(slots), 0, 0
        for part in members:
            if filled >= share * (slot + 1) - width(part) / 2 and slot < len(slots) - 1:
                slot += 1
            rows[slots[slot]].append(part)
            filled += width(part)
    return rows


# COST

class Model:
    """Weighted half-perimeter wire length plus outline area, in um and um2, for rows of parts.
    Row layouts and channel densities are memoised, so that a move costs only the rows it touches."""

    def __init__(self, parts, spacer, rules, weights, ports, supplies, core=(), bottom=(), core_below=False,
                 alpha=2.0):
        self.parts = list(parts)
        self.spacer = spacer
        self.rules = rules
        self.supplies = supplies  # {row kind: the net its tap strip carries}
        self.alpha = alpha
        self.grid = rules["grid"]
        self.nets = {}
        self.pins = []
        for part in self.parts:
            strap = supplies.get(row_kind(part)) if part.kind in ("n", "p") else None
            pins = []
            for pin in part.cell.pins:
                net = part.nets[pin.terminal]
                if pin.terminal in "ds" and net == strap:
                    continue
                if net in supplies.values() and net not in ports:
                    continue
                pins.append((self.nets.setdefault(net, len(self.nets)), pin.centre))
            self.pins.append(pins)
        names = {index: net for net, index in self.nets.items()}
        self.weights = np.array([weights.get(names[i], 1.0) for i in range(len(self.nets))])
        self.ports = np.array([names[i] in ports and names[i] not in bottom for i in range(len(self.nets))],
                              dtype=bool)
        self.bottom = np.array([names[i] in bottom for i in range(len(self.nets))], dtype=bool)
        self.core_low, self.core_high = np.full(len(self.nets), np.inf), np.full(len(self.nets), -np.inf)
        for net, x in core:
            if net in self.nets:
                number = self.nets[net]
                self.core_low[number] = min(self.core_low[number], x)
                self.core_high[number] = max(self.core_high[number], x)
        self.in_core = np.isfinite(self.core_low)
        self.core_below = core_below
        self.index = {id(part): number for number, part in enumerate(self.parts)}
        self.heights = [height(part) for part in self.parts]
        self.pitch = rules["track"] + rules["m2space"] + rules["via1_ext"] * 2
        self.strip = {True: 3 * rules["tap_width"], False: rules["well_gap"]}
        self.clear = 2 * rules["channel_clearance"]
        self.rows_seen = {}
        self.pairs_seen = {}

    def row(self, members):
        """(width, height, {net: (low x, high x)}, low x and high x by net number) of a row of part indices."""
        found = self.rows_seen.get(members)
        if found is not None:
            return found
        spans = {}
        row_parts = [self.parts[number] for number in members]
        xs = origins(row_parts, self.spacer)
        for number, x in zip(members, xs):
            for net, offset in self.pins[number]:
                at = x + offset
                old = spans.get(net)
                spans[net] = (at, at) if old is None else (min(old[0], at), max(old[1], at))
        extent = (xs[-1] + row_parts[-1].cell.box[2]) if members else 0
        tall = max((self.heights[n] for n in members), default=0)
        low, high = np.full(len(self.nets), np.inf), np.full(len(self.nets), -np.inf)
        for net, (x0, x1) in spans.items():
            low[net], high[net] = x0, x1
        found = (extent, tall, spans, low, high)
        if len(self.rows_seen) > 200000:
            self.rows_seen.clear()
        self.rows_seen[members] = found
        return found

    def tracks(self, lower, upper):
        """Greatest number of nets over one point of the channel between two rows."""
        key = (lower, upper)
        found = self.pairs_seen.get(key)
        if found is not None:
            return found
        spans = dict(self.row(lower)[2])
        if upper is not None:
            for net, (x0, x1) in self.row(upper)[2].items():
                old = spans.get(net)
                spans[net] = (x0, x1) if old is None else (min(old[0], x0), max(old[1], x1))
        events = []
        for x0, x1 in spans.values():
            events.append((x0, 1))
            events.append((x1 + self.pitch, -1))
        events.sort()
        best = count = 0
        for _, step in events:
            count += step
            best = max(best, count)
        if len(self.pairs_seen) > 200000:
            self.pairs_seen.clear()
        self.pairs_seen[key] = best
        return best

    def cost(self, rows, kinds):
        """(cost, area in um2, weighted length in um) of rows given as lists of parts."""
        return self.cost_of([tuple(self.index[id(p)] for p in r) for r in rows], kinds)

    def cost_of(self, keys, kinds):
        """The same for rows given as tuples of part indices. Empty rows drop out, as they do when composed."""
        kept = [(key, kind) for key, kind in zip(keys, kinds) if key]
        keys, kinds = [key for key, _ in kept], [kind for _, kind in kept]
        layouts = [self.row(k) for k in keys]
        # A PMOS row next to the ring keeps its well the HV well spacing from the n+ ring's well.
        edges = [kinds[0], kinds[-1] if len(kinds) % 2 == 0 else "n"]
        y, levels = sum(self.strip[False] for kind in edges if kind == "p"), []
        for index, (_, tall, *_) in enumerate(layouts):
            if index % 2 == 0:
                if index:
                    y += self.strip[kinds[index] == kinds[index - 1]]
                y += tall
                upper = keys[index + 1] if index + 1 < len(keys) else None
                tracks = self.tracks(keys[index], upper)
                levels.append(y + self.clear // 2 + tracks * self.pitch // 2)
                y += tracks * self.pitch + self.clear
            else:
                y += tall
        y += self.strip[True]
        top = y + self.rules["top_estimate"]
        lows = np.array([layout[3] for layout in layouts])
        highs = np.array([layout[4] for layout in layouts])
        present = np.isfinite(lows)
        ys = np.array([levels[index // 2] for index in range(len(layouts))], dtype=float)[:, None]
        low_x, high_x = lows.min(axis=0), highs.max(axis=0)
        low_y = np.where(present, ys, np.inf).min(axis=0)
        high_y = np.where(present, ys, -np.inf).max(axis=0)
        low_x = np.minimum(low_x, self.core_low)
        high_x = np.maximum(high_x, self.core_high)
        below = self.in_core if self.core_below else np.zeros_like(self.in_core)
        high_y = np.where(self.ports | (self.in_core & ~below), top, high_y)
        low_y = np.where(self.bottom | below, 0, low_y)
        placed = np.isfinite(low_y)
        spread = (high_x - low_x) + (high_y - low_y)
        length = float(np.dot(self.weights[placed], spread[placed]))
        widths = [layout[0] for layout in layouts]
        # A soft maximum of the row widths, so that a move that narrows any wide row counts.
        widest = (sum(w ** 8 for w in widths) / len(widths)) ** (1 / 8)
        area = widest * top * self.grid * self.grid
        length *= self.grid
        return area + self.alpha * length, area, length


def neighbours(model):
    """For each part index, the parts of its own row kind that share a signal net with it."""
    members = {}
    for number, pins in enumerate(model.pins):
        for net, _ in pins:
            members.setdefault(net, set()).add(number)
    found = []
    for number, pins in enumerate(model.pins):
        kind = row_kind(model.parts[number])
        near = set()
        for net, _ in pins:
            near |= {other for other in members[net] if row_kind(model.parts[other]) == kind}
        near.discard(number)
        found.append(sorted(near))
    return found


def anneal(model, rows, kinds, rng, steps):
    """Moves next to a connected part, swaps and moves between rows of one kind, reversals inside a row and
    swaps of whole rows, under a geometric cooling schedule that starts where most uphill moves pass. A row may
    empty, which leaves one row fewer."""
    rows = [tuple(model.index[id(p)] for p in r) for r in rows]
    if sum(len(r) for r in rows) < 2:
        return [[model.parts[n] for n in r] for r in rows]
    near = neighbours(model)

    def propose(rows):
        trial = list(rows)
        move = rng.random()
        a = rng.randrange(len(rows))
        if not rows[a]:
            return None
        i = rng.randrange(len(rows[a]))
        number = rows[a][i]
        if move < 0.4 and near[number]:
            other = rng.choice(near[number])
            b = next(index for index, r in enumerate(rows) if other in r)
            first = [n for n in rows[a] if n != number]
            second = list(rows[b]) if b != a else first
            second.insert(second.index(other) + rng.randrange(2), number)
            trial[a], trial[b] = tuple(first) if b != a else tuple(second), tuple(second)
            return trial
        same = [index for index, kind in enumerate(kinds) if kind == kinds[a]]
        b = rng.choice(same)
        first = list(rows[a])
        second = list(rows[b]) if b != a else first
        if move < 0.6:
            if not second:
                return None
            j = rng.randrange(len(second))
            first[i], second[j] = second[j], first[i]
        elif move < 0.8:
            first.pop(i)
            second.insert(rng.randrange(len(second) + 1), number)
        elif move < 0.97:
            j = rng.randrange(len(first))
            i, j = min(i, j), max(i, j)
            first[i:j + 1] = first[i:j + 1][::-1]
        else:
            first, second = second, first
        trial[a], trial[b] = tuple(first), tuple(second)
        return trial

    current = model.cost_of(rows, kinds)[0]
    rises = []
    for _ in range(100):
        trial = propose(rows)
        if trial is not None:
            rise = model.cost_of(trial, kinds)[0] - current
            if rise > 0:
                rises.append(rise)
    temperature = 0.2 * sum(rises) / len(rises) if rises else 1.0
    cooling = (1e-3) ** (1 / max(1, steps))
    best_rows, best = rows, current
    for _ in range(steps):
        trial = propose(rows)
        temperature *= cooling
        if trial is None:
            continue
        value = model.cost_of(trial, kinds)[0]
        if value < current or rng.random() < math.exp((current - value) / temperature):
            rows, current = trial, value
            if value < best:
                best_rows, best = rows, value
    return [[model.parts[n] for n in r] for r in polish(model, best_rows, kinds, near)]


def polish(model, rows, kinds, near, passes=3):
    """Descent to the nearest local minimum: each part tried beside each connected part of its kind, and each
    pair of neighbours in a row swapped, while anything improves."""
    current = model.cost_of(rows, kinds)[0]
    for _ in range(passes):
        improved = False
        for number in range(len(model.parts)):
            a = next(index for index, r in enumerate(rows) if number in r)
            if len(rows[a]) < 2:
                continue
            for other in near[number]:
                b = next(index for index, r in enumerate(rows) if other in r)
                for side in (0, 1):
                    first = [n for n in rows[a] if n != number]
                    second = list(rows[b]) if b != a else first
                    second.insert(second.index(other) + side, number)
                    trial = list(rows)
                    trial[a], trial[b] = tuple(first) if b != a else tuple(second), tuple(second)
                    value = model.cost_of(trial, kinds)[0]
                    if value < current - 1e-9:
                        rows, current, improved = trial, value, True
                        a = b
        for a, row in enumerate(rows):
            for i in range(len(row) - 1):
                trial = list(rows)
                swapped = list(rows[a])
                swapped[i], swapped[i + 1] = swapped[i + 1], swapped[i]
                trial[a] = tuple(swapped)
                value = model.cost_of(trial, kinds)[0]
                if value < current - 1e-9:
                    rows, current, improved = trial, value, True
        if not improved:
            break
    return rows


# ARRANGEMENT

def hinted(parts, hint):
    """Rows given by name, bottom first. Parts the names leave out join the last row of their kind."""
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
        if len({row_kind(p) for p in row}) > 1:
            raise PlacementError(f"floorplan row {names} mixes NMOS and PMOS")
        rows.append(row)
    rows = [row for row in rows if row]
    for part in parts:
        if part.name in used:
            continue
        home = [row for row in rows if row_kind(row[0]) == row_kind(part)]
        if home:
            home[-1].append(part)
        else:
            rows.append([part])
    return rows


def read_hint(path, kit=None):
    """A floorplan file: rows = [["Mdet", "Mkeep"], ...] bottom row first, bottom = [ports with their pin on the
    lower edge], core = "top" or "bottom" for the core row, spaced = [nets that no other wire runs beside], a
    [weights] table of nets, and a [kit_rows] table whose entry for kit, where there is one, gives that kit's rows
    in place of rows."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"floorplan {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlacementError(f"floorplan {path} does not parse: {error}") from None
    def checked(rows, what):
        if rows is not None and (not isinstance(rows, list)
                                 or not all(isinstance(r, list) and all(isinstance(n, str) for n in r) for r in rows)):
            raise PlacementError(f"floorplan {path}: {what} must be a list of lists of device names")
        return rows

    rows = checked(table.get("rows"), "rows")
    kit_rows = table.get("kit_rows", {})
    if not isinstance(kit_rows, dict):
        raise PlacementError(f"floorplan {path}: kit_rows must be a table of kits")
    for name, given in kit_rows.items():
        checked(given, f"kit_rows.{name}")
    if kit in kit_rows:
        rows = kit_rows[kit]
    weights = table.get("weights", {})
    if not isinstance(weights, dict) or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0
                                                for v in weights.values()):
        raise PlacementError(f"floorplan {path}: weights must be a table of nets with positive numbers")
    bottom = table.get("bottom", [])
    if not isinstance(bottom, list) or not all(isinstance(n, str) for n in bottom):
        raise PlacementError(f"floorplan {path}: bottom must be a list of port names")
    core = table.get("core", "top")
    if core not in ("top", "bottom"):
        raise PlacementError(f"floorplan {path}: core must be top or bottom, not {core}")
    spaced = table.get("spaced", [])
    if not isinstance(spaced, list) or not all(isinstance(n, str) for n in spaced):
        raise PlacementError(f"floorplan {path}: spaced must be a list of net names")
    unknown = set(table) - {"rows", "kit_rows", "weights", "bottom", "core", "spaced"}
    if unknown:
        raise PlacementError(f"floorplan {path}: unknown key {', '.join(sorted(unknown))}")
    return Floorplan(rows, {net: float(v) for net, v in weights.items()}, bottom, core, spaced)

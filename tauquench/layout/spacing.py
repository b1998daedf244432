"""Least offsets between drawn shapes under the kit's spacing rules, for packing devices, tap strips and wells."""

from dataclasses import dataclass, field

import numpy as np


class RuleError(Exception):
    pass


@dataclass
class Rules:
    classes: dict  # Magic layer: the rule classes it belongs to
    pairs: dict  # (class, class): distance in internal units, both orders
    wells: set = field(default_factory=set)  # classes whose rule holds only between different nets
    windows: dict = field(default_factory=dict)  # (class, class): [(low, high)] distances that are not allowed

    @property
    def reach(self):
        return max(self.pairs.values(), default=0)


def load(table):
    """The [layout] table's layer classes and spacing rows, in internal units."""
    grid = table["grid"]
    try:
        classes = {layer: tuple(names) for layer, *names in table["layer_classes"]}
        pairs, wells = {}, set()
        for row in table["spacing"]:
            first, second, distance = row[:3]
            units = int(round(float(distance) / grid))
            for key in ((first, second), (second, first)):
                pairs[key] = max(pairs.get(key, 0), units)
            if len(row) > 3 and row[3] == "other_net":
                if first != second:
                    raise RuleError(f"spacing row {row}: other_net needs one class on both sides")
                wells.add(first)
        windows = {}
        for first, second, low, high in table.get("spacing_windows", []):
            low, high = int(round(float(low) / grid)), int(round(float(high) / grid))
            if not low < high:
                raise RuleError(f"spacing window {first} {second} must run from a smaller to a larger distance")
            for key in {(first, second), (second, first)}:
                windows.setdefault(key, []).append((low, high))
    except KeyError as error:
        raise RuleError(f"the [layout] table has no {error}") from None
    except (TypeError, ValueError):
        raise RuleError("layer_classes rows are [layer, class, ...], spacing rows [class, class, um] and "
                        "spacing_windows rows [class, class, um, um]") from None
    known = {name for names in classes.values() for name in names}
    unknown = {name for pair in list(pairs) + list(windows) for name in pair} - known
    if unknown:
        raise RuleError(f"spacing names classes that no layer has: {', '.join(sorted(unknown))}")
    return Rules(classes, pairs, wells, windows)


class Shapes:
    """Rectangles sorted by rule class, each with a net (None for no net), ready for offset queries."""

    def __init__(self, rules, rects=(), nets=None):
        self.rules = rules
        self.boxes = {}
        self.nets = {}
        self.add(rects, nets)

    def add(self, rects, nets=None):
        rects = list(rects)
        nets = list(nets) if nets is not None else [None] * len(rects)
        for rect, net in zip(rects, nets):
            for name in self.rules.classes.get(rect.layer, ()):
                self.boxes.setdefault(name, []).append(rect.box)
                self.nets.setdefault(name, []).append(net)
        self._arrays = None
        return self

    def arrays(self):
        if self._arrays is None:
            self._arrays = {name: (np.array(boxes, dtype=np.int64).reshape(-1, 4),
                                   np.array([hash(n) if n is not None else 0 for n in self.nets[name]], dtype=np.int64))
                            for name, boxes in self.boxes.items()}
        return self._arrays

    def moved(self, dx, dy):
        out = Shapes(self.rules)
        for name, boxes in self.boxes.items():
            out.boxes[name] = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in boxes]
            out.nets[name] = list(self.nets[name])
        return out

    def bounds(self):
        boxes = [box for group in self.boxes.values() for box in group]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _across(boxes_a, boxes_b, side_low, side_high, distance):
    return ((boxes_b[None, :, side_low] < boxes_a[:, None, side_high] + distance)
            & (boxes_a[:, None, side_low] < boxes_b[None, :, side_high] + distance))


def offset(first, second, axis=0, at_least=None):
    """Least shift of second along +x (axis 0) or +y (axis 1), from where it stands and not below at_least, that
    keeps it clear of first. It is negative when second may move back, and None when nothing joins them and
    at_least is None."""
    rules = first.rules
    a_first, a_second = first.arrays(), second.arrays()
    low, high = (0, 2) if axis == 0 else (1, 3)
    side_low, side_high = (1, 3) if axis == 0 else (0, 2)
    best = at_least
    for (one, other), distance in rules.pairs.items():
        if one not in a_first or other not in a_second:
            continue
        boxes_a, nets_a = a_first[one]
        boxes_b, nets_b = a_second[other]
        across = _across(boxes_a, boxes_b, side_low, side_high, distance)
        if one in rules.wells and one == other:
            across &= ((nets_a[:, None] != nets_b[None, :]) | (nets_a[:, None] == 0) | (nets_b[None, :] == 0))
        if not across.any():
            continue
        need = boxes_a[:, None, high] + distance - boxes_b[None, :, low]
        value = int(need[across].max())
        best = value if best is None else max(best, value)
    if best is None or not rules.windows:
        return best
    gaps = []
    for (one, other), ranges in rules.windows.items():
        if one not in a_first or other not in a_second:
            continue
        boxes_a, boxes_b = a_first[one][0], a_second[other][0]
        reach = max(top for _, top in ranges)
        across = _across(boxes_a, boxes_b, side_low, side_high, reach)
        if across.any():
            gap = (boxes_b[None, :, low] - boxes_a[:, None, high])[across]
            gaps.append((gap, ranges))
    moved = True
    while moved:
        moved = False
        for gap, ranges in gaps:
            for bottom, top in ranges:
                inside = (gap + best >= bottom) & (gap + best < top)
                if inside.any():
                    best = int(top - gap[inside].min())
                    moved = True
    return best

"""Rectangles on named layers, in Magic internal units (5 nm on sky130)."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise ValueError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def overlaps(self, other, margin=0):
        return (self.x0 - margin < other.x1 and other.x0 - margin < self.x1
                and self.y0 - margin < other.y1 and other.y0 - margin < self.y1)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Label:
    text: str
    rect: Rect
    port: int = 0  # 0 for a plain label, else the port's index from 1


@dataclass
class Instance:
    cell: str
    name: str
    x: int  # where the cell's origin lands
    y: int
    flip: bool = False  # mirrored about the x axis


@dataclass
class Drawing:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)  # Magic mask-hint layer: [(x0, y0, x1, y1)], ORed into its GDS layer

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(rect)
        return rect

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]


def bounds(rects):
    rects = list(rects)
    return (min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects), max(r.y1 for r in rects))


def groups(rects):
    """Connected pieces: lists of rectangles that touch one another."""
    rects = list(rects)
    parent = list(range(len(rects)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for one in range(len(rects)):
        for other in range(one + 1, len(rects)):
            if rects[one].touches(rects[other]):
                parent[find(one)] = find(other)
    found = {}
    for index, rect in enumerate(rects):
        found.setdefault(find(index), []).append(rect)
    return list(found.values())


def loop(rects):
    """True when the rectangles form one piece that encloses a hole, checked on a coarse grid of their edges."""
    rects = list(rects)
    if not rects or len(groups(rects)) != 1:
        return False
    xs = sorted({x for r in rects for x in (r.x0, r.x1)})
    ys = sorted({y for r in rects for y in (r.y0, r.y1)})
    filled = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
              if any(r.x0 <= xs[i] and xs[i + 1] <= r.x1 and r.y0 <= ys[j] and ys[j + 1] <= r.y1 for r in rects)}
    empty = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)} - filled
    outside, todo = set(), [cell for cell in empty if cell[0] in (0, len(xs) - 2) or cell[1] in (0, len(ys) - 2)]
    while todo:
        cell = todo.pop()
        if cell in outside:
            continue
        outside.add(cell)
        i, j = cell
        todo.extend(near for near in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)) if near in empty and near not in outside)
    return bool(empty - outside)

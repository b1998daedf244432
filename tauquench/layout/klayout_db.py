import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from tauquench import kits

NAME = "klayout.db"
FAR = 10 ** 12  # edge of the plane, in nm
MICRONS_PER_UNIT = 0.001  # GDS database unit, as Magic writes it
STEPS = {"join", "close", "holes", "narrow", "grow_min", "bridge", "minus"}


class KlayoutError(Exception):
    pass


def version():
    return f"{NAME} {db.__version__}"


def report():
    return f"back end {version()}"


# TRANSLATION

@dataclass
class Write:
    gds: str
    grow: int = 0  # nm
    cuts: tuple = ()  # size, space, border in nm
    large: tuple = ()  # width above which the cuts take the second space, and that space, in nm


@dataclass
class Step:
    name: str
    value: object  # nm, nm2, a pair of nm, or a GDS key
    outside: str = ""  # GDS key whose area a bridge stays out of


@dataclass
class Translation:
    kit: str
    unit: int  # nm per Magic internal unit
    grid: int  # mask grid of the GDS style, in nm
    gds: dict  # key: (layer, datatype), or () where the layer is only worked out
    layers: dict  # Magic layer: [Write]
    derived: dict  # GDS key: [Step]
    labels: dict  # Magic layer: {"text": key, "pin": key}
    order: list = field(default_factory=list)  # GDS keys in the order they are written


def nanometres(kit, key, microns):
    value = microns * 1000
    if abs(value - round(value)) > 1e-6:
        raise KlayoutError(f"kit {kit}: {key} = {microns} um is not a whole number of nm")
    return int(round(value))


def translation(kit):
    """The kit's [klayout] tables, checked against its GDS layer map."""
    if isinstance(kit, str):
        kit = kits.load(kit, check_paths=False)
    table = kit.table.get("klayout")
    if not table or "layers" not in table:
        raise KlayoutError(f"kit {kit.name} has no [klayout.layers] table, so the {NAME} back end cannot draw it")
    grid = kit.layout()["grid"]
    unit = nanometres(kit.name, "[layout] grid", grid)
    gds = {key: tuple(pair) for key, pair in {**kit.table["gds"]["layers"], **table.get("gds", {})}.items()}
    for key, pair in gds.items():
        if len(pair) not in (0, 2):
            raise KlayoutError(f"kit {kit.name}: GDS layer {key} = {list(pair)} is not [layer, datatype] or []")

    def known(key, where):
        if key not in gds:
            raise KlayoutError(f"kit {kit.name}: {where} names GDS layer '{key}', which is in neither "
                               f"[gds.layers] nor [klayout.gds]")
        return key

    layers = {}
    for magic_layer, entries in table["layers"].items():
        writes = []
        for entry in entries:
            where = f"[klayout.layers] {magic_layer}"
            write = Write(known(entry["gds"], where))
            if "grow" in entry:
                write.grow = nanometres(kit.name, f"{where} grow", entry["grow"])
            if "cuts" in entry:
                write.cuts = tuple(nanometres(kit.name, f"{where} cuts", value) for value in entry["cuts"])
                if len(write.cuts) != 3 or write.cuts[0] <= 0 or write.cuts[1] <= 0:
                    raise KlayoutError(f"kit {kit.name}: {where} cuts must be [size, space, border] in um")
            if "large" in entry:
                write.large = tuple(nanometres(kit.name, f"{where} large", value) for value in entry["large"])
            writes.append(write)
        layers[magic_layer] = writes

    derived = {}
    for key, steps in table.get("derived", {}).items():
        where = f"[klayout.derived] {key}"
        known(key, where)
        derived[key] = []
        for entry in steps:
            names = [name for name in entry if name in STEPS]
            if len(names) != 1 or set(entry) - STEPS - {"except"}:
                raise KlayoutError(f"kit {kit.name}: {where} has a step {entry}, which is not one of "
                                   f"{', '.join(sorted(STEPS))}")
            name, value = names[0], entry[names[0]]
            if name in ("join", "minus"):
                value = known(value, where)
            elif name == "holes":
                value = round(value * 1e6)
            elif name == "bridge":
                value = tuple(nanometres(kit.name, f"{where} bridge", number) for number in value)
            else:
                value = nanometres(kit.name, f"{where} {name}", value)
            outside = known(entry["except"], where) if "except" in entry else ""
            derived[key].append(Step(name, value, outside))
    labels = {}
    for magic_layer, entry in table.get("labels", {}).items():
        labels[magic_layer] = {kind: known(entry[kind], f"[klayout.labels] {magic_layer}") for kind in ("text", "pin")}
    mask_grid = nanometres(kit.name, "[klayout] mask_grid", table.get("mask_grid", grid))
    result = Translation(kit.name, unit, mask_grid, gds, layers, derived, labels)
    result.order = list(dict.fromkeys([write.gds for writes in layers.values() for write in writes] + list(derived)))
    return result


# INTEGER ARITHMETIC AS MAGIC DOES IT

def truncated(numerator, denominator):
    """Division that rounds toward zero, like C."""
    quotient = abs(numerator) // abs(denominator)
    return quotient if (numerator >= 0) == (denominator > 0) else -quotient


def on_grid(box, grid):
    x0, y0, x1, y1 = box
    return (x0 // grid * grid, y0 // grid * grid, -(-x1 // grid) * grid, -(-y1 // grid) * grid)


def at_least(box, width, grid):
    """Magic's SetMinBoxGrid: widen a box about its centre to width in each direction, then round out to grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < width:
        x0, x1 = truncated(x0 + x1 - width, 2), truncated(x0 + x1 + width, 2)
    if y1 - y0 < width:
        y0, y1 = truncated(y0 + y1 - width, 2), truncated(y0 + y1 + width, 2)
    return on_grid((x0, y0, x1, y1), grid)


# TILE PLANE
# Magic keeps each plane as maximal horizontal stripes, and its contact, minimum width and bridge operators walk
# those tiles by their corner stitches, so the same tiles are built here to put shapes where Magic does.

@dataclass(eq=False)
class Tile:
    x0: int
    y0: int
    x1: int
    y1: int
    solid: bool
    part: int = -1  # connected piece, for solid tiles

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


class Plane:
    def __init__(self, boxes):
        boxes = [box for box in boxes if box[0] < box[2] and box[1] < box[3]]
        ys = sorted({y for box in boxes for y in (box[1], box[3])})
        self.tiles, self.bands, self.rows = [], [-FAR] + ys, []
        open_tiles = {}
        for low, high in zip([-FAR] + ys, ys + [FAR]):
            covering = sorted((box[0], box[2]) for box in boxes if box[1] <= low and box[3] >= high)
            spans, x = [], -FAR
            for start, end in covering:
                if spans and start <= spans[-1][1]:
                    spans[-1][1] = max(spans[-1][1], end)
                else:
                    spans.append([start, end])
            row = []
            for start, end in spans:
                row.append((x, start, False))
                row.append((start, end, True))
                x = end
            row.append((x, FAR, False))
            current, tiles = {}, []
            for start, end, solid in row:
                if start >= end:
                    continue
                tile = open_tiles.get((start, end, solid))
                if tile is None:
                    tile = Tile(start, low, end, high, solid)
                    self.tiles.append(tile)
                else:
                    tile.y1 = high
                current[(start, end, solid)] = tile
                tiles.append(tile)
            open_tiles = current
            self.rows.append(tiles)
        self.starts = [[tile.x0 for tile in row] for row in self.rows]
        self.number_parts()

    def at(self, x, y):
        """The tile holding the point; past the plane's edge, a space tile like Magic's boundary tiles."""
        if y < -FAR:
            return Tile(-2 * FAR, -2 * FAR, 2 * FAR, -FAR, False)
        if y >= FAR:
            return Tile(-2 * FAR, FAR, 2 * FAR, 2 * FAR, False)
        if x < -FAR:
            return Tile(-2 * FAR, -FAR, -FAR, FAR, False)
        if x >= FAR:
            return Tile(FAR, -FAR, 2 * FAR, FAR, False)
        band = bisect.bisect_right(self.bands, y) - 1
        return self.rows[band][bisect.bisect_right(self.starts[band], x) - 1]

    # Corner stitches: right neighbour at the top, upper neighbour at the right, lower neighbour at the left,
    # left neighbour at the bottom.
    def right_top(self, tile):
        return self.at(tile.x1, tile.y1 - 1)

    def top_right(self, tile):
        return self.at(tile.x1 - 1, tile.y1)

    def bottom_left(self, tile):
        return self.at(tile.x0, tile.y0 - 1)

    def left_bottom(self, tile):
        return self.at(tile.x0 - 1, tile.y0)

    def above(self, tile):
        """Tiles along the top edge, left to right."""
        found, x = [], tile.x0
        while x < tile.x1:
            near = self.at(x, tile.y1)
            found.append(near)
            x = near.x1
        return found

    def below(self, tile):
        found, x = [], tile.x0
        while x < tile.x1:
            near = self.at(x, tile.y0 - 1)
            found.append(near)
            x = near.x1
        return found

    def beside(self, tile):
        found = []
        for x in (tile.x0 - 1, tile.x1):
            y = tile.y0
            while y < tile.y1:
                near = self.at(x, y)
                found.append(near)
                y = near.y1
        return found

    def solid(self):
        return [tile for tile in self.tiles if tile.solid]

    def number_parts(self):
        count = 0
        for start in self.solid():
            if start.part >= 0:
                continue
            start.part, todo = count, [start]
            while todo:
                tile = todo.pop()
                for near in self.above(tile) + self.below(tile) + self.beside(tile):
                    if near.solid and near.part < 0:
                        near.part = count
                        todo.append(near)
            count += 1

    def overlapping(self, box):
        x0, y0, x1, y1 = box
        return [tile for tile in self.tiles if tile.x0 < x1 and tile.x1 > x0 and tile.y0 < y1 and tile.y1 > y0]

    def search(self, box, solid, accept):
        """The first tile of a kind overlapping box that accept takes, visited in the order of Magic's
        DBSrPaintArea, which decides between several candidates."""
        x0, y0, x1, y1 = box
        tile = self.at(x0, y1 - 1)
        while tile.y1 > y0:
            while True:
                if tile.solid == solid and accept(tile):
                    return tile
                right = self.right_top(tile)
                if right.x0 < x1:
                    while right.y0 >= y1:
                        right = self.bottom_left(right)
                    if right.y0 >= tile.y0 or tile.y0 <= y0:
                        tile = right
                        continue
                back = False
                while tile.x0 > x0:
                    if tile.y0 <= y0:
                        return None
                    lower, tile = self.bottom_left(tile), self.left_bottom(tile)
                    if lower.y0 >= tile.y0 or tile.y0 <= y0:
                        tile, back = lower, True
                        break
                if not back:
                    break
            tile = self.bottom_left(tile)
            while tile.x1 <= x0:
                tile = self.right_top(tile)
        return None


# CONTACT CUTS
# Magic's squares-grid operator: strips one cut wide are cut first, then each remaining piece is cut as an array
# centred on its bounding box, keeping only the cuts whose border lies inside the piece.

def cut_array(area, size, space, border, grid):
    """Rows, columns and the lower left cut of an array in area (Magic's cifSquareGridFunc)."""
    pitch = size + space
    x0, y0, x1, y1 = area[0] + border, area[1] + border, area[2] - border, area[3] - border
    left = -(-x0 // grid) * grid
    bottom = -(-y0 // grid) * grid
    columns = truncated(x1 - left + space, pitch)
    if columns <= 0:
        return 0, columns, None
    rows = truncated(y1 - bottom + space, pitch)
    if rows <= 0:
        return rows, columns, None
    right = left + columns * size + (columns - 1) * space
    top = bottom + rows * size + (rows - 1) * space
    left += truncated((x1 - right) - (left - x0), grid * 2) * grid
    bottom += truncated((y1 - top) - (bottom - y0), grid * 2) * grid
    return rows, columns, (left, bottom, left + size, bottom + size)


def strips(plane, size, pitch):
    """Pieces of tiles wide enough for exactly one cut (Magic's cifSquaresStripFunc), as (box, vertical, shrink
    at the low end, shrink at the high end)."""
    found = []
    for tile in plane.solid():
        width, height = tile.x1 - tile.x0, tile.y1 - tile.y0
        vertical = height > width
        short = width if vertical else height
        if short < size or short >= size + pitch:
            continue
        above, below = plane.above(tile), plane.below(tile)
        if vertical:
            found.append((tile.box, True, below[0].solid, above[-1].solid))
            continue
        # Open runs along the top edge, right to left, each matched with open runs along the bottom. Past the
        # last neighbour the walk stands at the tile's own edge, which ends it as Magic's walk would.
        upper, index, end = list(reversed(above)), 0, tile.x1
        while index < len(upper):
            while index < len(upper) and upper[index].solid:
                index += 1
            end = min(end, upper[index].x1 if index < len(upper) else tile.x0)
            while index < len(upper) and not upper[index].solid:
                index += 1
            start = max(tile.x0, upper[index].x1 if index < len(upper) else tile.x0)
            if end <= start:
                break
            lower = 0
            while lower < len(below) and below[lower].x1 < start:
                lower += 1
            while lower < len(below) and below[lower].x0 < end:
                while lower < len(below) and below[lower].x1 < start:
                    lower += 1
                while lower < len(below) and below[lower].x0 < end and below[lower].solid:
                    lower += 1
                match_start = max(below[lower].x0 if lower < len(below) else tile.x1, start)
                while lower < len(below) and below[lower].x0 < end and not below[lower].solid:
                    lower += 1
                match_end = min(below[lower].x0 if lower < len(below) else tile.x1, end)
                if match_end <= match_start:
                    break
                found.append(((match_start, tile.y0, match_end, tile.y1), False, match_start != tile.x0,
                              match_end != tile.x1))
    return found


def squares(boxes, size, space, border, grid):
    """Cut boxes for a contact area given as boxes, in nm."""
    pitch, width, shorten = size + space, size + 2 * border, space - 2 * border
    plane = Plane(boxes)
    cuts, taken = [], []

    def place(rows, columns, first, keep=lambda cut: True):
        placed = 0
        for row in range(rows):
            for column in range(columns):
                cut = (first[0] + column * pitch, first[1] + row * pitch, first[2] + column * pitch,
                       first[3] + row * pitch)
                if keep(cut):
                    cuts.append(cut)
                    placed += 1
        return placed

    for box, vertical, shrink_low, shrink_high in strips(plane, width, pitch):
        x0, y0, x1, y1 = box
        if shorten > 0:
            if vertical:
                y0, y1 = y0 + shorten * shrink_low, y1 - shorten * shrink_high
            else:
                x0, x1 = x0 + shorten * shrink_low, x1 - shorten * shrink_high
        rows, columns, first = cut_array((x0, y0, x1, y1), size, space, border, grid)
        if rows > 0 and columns > 0:
            place(rows, columns, first)
        elif not shrink_low and not shrink_high and box[2] - box[0] == size and box[3] - box[1] == size:
            cuts.append(box)
        taken.append(box)

    rest = db.Region([db.Box(*box) for box in boxes]) - db.Region([db.Box(*box) for box in taken])
    plane = Plane(pieces(rest))
    for part in sorted({tile.part for tile in plane.solid()}):
        tiles = [tile for tile in plane.solid() if tile.part == part]
        area = (min(t.x0 for t in tiles), min(t.y0 for t in tiles), max(t.x1 for t in tiles), max(t.y1 for t in tiles))
        simple = len(tiles) == 1

        def inside(cut):
            square = (cut[0] - border, cut[1] - border, cut[2] + border, cut[3] + border)
            return simple or all(t.solid and t.part == part for t in plane.overlapping(square))

        for attempt in range(3):
            rows, columns, first = cut_array(area, size, space, border, grid)
            if rows > 0 and columns > 0 and place(rows, columns, first, inside):
                break
            if rows == 2 or columns == 2:
                axis = 1 if rows == 2 else 0
                excess = 1 + (area[axis + 2] - area[axis]) - (2 * (size + border) + space)
                excess = (excess + (excess & 1)) >> 1
                area = list(area)
                area[axis], area[axis + 2] = area[axis] + excess, area[axis + 2] - excess
                area = tuple(area)
            else:
                break
    return cuts


# MINIMUM WIDTH
# Magic's grow-min works tile by tile: a tile narrower than the width is widened about its centre, and so is
# every stretch of it that has the same kind of tile above and below.

def grow_min(boxes, width, grid):
    plane = Plane(boxes)
    painted = []
    for tile in plane.solid():
        x0, y0, x1, y1 = tile.box
        tile_width, height = x1 - x0, y1 - y0
        area, changed = [x0, y0, x1, y1], False
        if tile_width < width:
            grow = (width - tile_width) // 2
            area[0], area[2] = x0 - grow, x1 + grow
            if height < width:
                free_bottom = not any(t.solid for t in plane.below(tile))
                free_top = not any(t.solid for t in plane.above(tile))
                if free_top != free_bottom:
                    reach = width * width - 0.25 * (width + tile_width) ** 2 + 0.5
                    step = int(math.sqrt(reach)) if reach > 0 else 0
                    if free_top:
                        area[1] -= step
                    else:
                        area[3] += step
                else:
                    grow = (width - height) // 2
                    area[1], area[3] = y0 - grow, y1 + grow
                changed = True
        painted.append(at_least(area, width, grid) if changed else tuple(area))

        for lower in plane.below(tile):
            for upper in reversed(plane.above(tile)):
                if upper.solid != lower.solid:
                    continue
                if lower.x0 <= upper.x0 <= lower.x1:
                    start, end = max(upper.x0, x0), min(lower.x1, x1)
                elif lower.x0 <= upper.x1 <= lower.x1:
                    start, end = max(lower.x0, x0), min(upper.x1, x1)
                else:
                    continue
                if end - start < width or height < width:
                    box = [start, y0, end, y1]
                    if end - start < width:
                        grow = (width - (end - start)) // 2
                        box[0], box[2] = start - grow, end + grow
                    if height < width:
                        grow = (width - height) // 2
                        box[1], box[3] = y0 - grow, y1 + grow
                    painted.append(at_least(box, width, grid))
    return painted


# BRIDGES
# Magic's bridge operator joins pieces that meet corner to corner closer than the spacing, and widens pinches
# narrower than the width, each with a box sized by GetExpandedAreaGrid in single precision.

def whole(value):
    """A float32 result as C's (int) cast leaves it; NaN becomes INT_MIN, as on x86."""
    return -2 ** 31 if math.isnan(value) else int(value)


def expanded(box, rule, space, grid):
    x0, y0, x1, y1 = box
    overlap, horizontal = False, False
    if x0 > x1:
        overlap, horizontal = True, not space
    if y0 > y1:
        overlap, horizontal = True, space
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    width, height = x1 - x0, y1 - y0
    if not overlap:
        horizontal = width > height
    across, along = (width, height) if horizontal else (height, width)
    with numpy.errstate(invalid="ignore"):
        grow = whole(numpy.ceil(numpy.float32(rule - across) / 2.0))
        if overlap or space:
            square = rule * rule - (across + grow) ** 2
        else:
            square = rule * rule - grow * grow
        root = numpy.sqrt(numpy.float32(square))
        reach = whole(numpy.ceil(root - numpy.float32(along))) if space and not overlap else whole(numpy.ceil(root))
        half = numpy.float32((numpy.sqrt(numpy.float32(rule * rule - across * across)) - numpy.float32(along)) / 2.0)
        reach = max(reach, whole(numpy.ceil(half)))
    dx, dy = (grow, reach) if horizontal else (reach, grow)
    return on_grid((x0 - dx, y0 - dy, x1 + dx, y1 + dy), grid)


def bridges(boxes, spacing, width, grid):
    plane = Plane(boxes)
    painted = []

    def towards_upper_right(tile, area, kind):
        """Magic's BRIDGE_SW check: a tile whose lower left corner is a real corner inside area."""
        def accept(other):
            if other is tile or other.x0 <= area[0] or other.y0 <= area[1]:
                return False
            lower = plane.bottom_left(other)
            if lower.solid == other.solid or other.solid == kind:
                return False
            return lower.solid == kind or plane.left_bottom(other).solid == kind
        return accept

    def towards_lower_right(tile, area, kind):
        """Magic's BRIDGE_NW check: a tile whose upper left corner is a real corner inside area."""
        def accept(other):
            if other is tile:
                return False
            upper = plane.top_right(other)
            while upper.x0 > other.x0:
                upper = plane.left_bottom(upper)
            if other.x0 <= area[0] or other.y1 >= area[3] or upper.solid == other.solid or other.solid == kind:
                return False
            left = plane.left_bottom(other)
            while left.y1 < other.y1:
                left = plane.top_right(left)
            return upper.solid == kind and left.solid == kind
        return accept

    for tile in plane.tiles:
        # Solid tiles look across space from their outside corners, space tiles across solid from theirs.
        solid = tile.solid
        near, far = (width, spacing) if solid else (spacing, width)
        right = plane.right_top(tile)
        if right.solid != solid and plane.top_right(tile).solid != solid:
            area = (tile.x1 - near, tile.y1 - near, tile.x1 + far, tile.y1 + far)
            other = plane.search(area, solid, towards_upper_right(tile, area, not solid))
            if other:
                painted.append(expanded((tile.x1, tile.y1, other.x0, other.y0), width, not solid, grid))
        right = plane.right_top(tile)
        while right.y0 > tile.y0:
            right = plane.bottom_left(right)
        lower = plane.bottom_left(tile)
        if not solid:
            # Magic walks to the lower neighbour at the right for space tiles only; for solid tiles its loop
            # tests the wrong tile and stays at the left.
            while lower.x1 < tile.x1:
                lower = plane.right_top(lower)
        if right.solid != solid and lower.solid != solid:
            area = (tile.x1 - near, tile.y0 - far, tile.x1 + far, tile.y0 + near)
            other = plane.search(area, solid, towards_lower_right(tile, area, not solid))
            if other:
                painted.append(expanded((tile.x1, other.y1, other.x0, tile.y0), width, not solid, grid))
    return painted


# REGIONS

def pieces(region):
    """A region as boxes."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def boxes_region(boxes):
    return db.Region([db.Box(*box) for box in boxes]).merged()


def holes_filled(region, area):
    filled = region.dup()
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if inner.area() < area:
                filled.insert(inner)
    return filled.merged()


def derive(region, steps, regions, sources, grid):
    """Apply the steps of [klayout.derived] to the merged region of one GDS layer."""
    for step in steps:
        if step.name == "join":
            region += regions[step.value].merged().overlapping(sources)
        elif step.name == "close":
            region = region.sized(step.value).sized(-step.value)
        elif step.name == "holes":
            region = holes_filled(region, step.value)
        elif step.name == "grow_min":
            region += boxes_region(grow_min(pieces(region), step.value, grid))
        elif step.name == "narrow":
            half = step.value // 2
            narrow = region - region.sized(-half).sized(half)
            region += boxes_region(grow_min(pieces(narrow), step.value, grid))
        elif step.name == "bridge":
            spacing, width = step.value
            added = boxes_region(bridges(pieces(region), spacing, width, grid))
            if step.outside:
                added -= regions[step.outside]
            region += added
        elif step.name == "minus":
            region -= regions[step.value]
        region = region.merged()
    return region


# DRAWING

def shapes(kit, drawing):
    """The GDS layers of drawing, as {key: region in nm}, and its labels as (key, text, box in nm)."""
    if isinstance(kit, str):
        kit = kits.load(kit, check_paths=False)
    if drawing.instances:
        cells = sorted({instance.cell for instance in drawing.instances})
        raise KlayoutError(f"{drawing.name} places Magic device cells ({', '.join(cells)}); the {NAME} back end "
                           f"draws shapes only, so this cell needs the Magic back end")
    plan = translation(kit)
    missing = sorted({rect.layer for rect in drawing.rects} - set(plan.layers))
    if missing:
        raise KlayoutError(f"{drawing.name}: kit {plan.kit} has no [klayout.layers] entry for Magic layer "
                           f"{', '.join(missing)}")

    regions = {key: db.Region() for key in plan.order}
    sources = {key: db.Region() for key in plan.order}
    cut_areas = {}
    for rect in drawing.rects:
        box = tuple(value * plan.unit for value in rect.box)
        for write in plan.layers[rect.layer]:
            if write.cuts:
                cut_areas.setdefault((write.gds, write.cuts, write.large), []).append(box)
                continue
            grown = (box[0] - write.grow, box[1] - write.grow, box[2] + write.grow, box[3] + write.grow)
            regions[write.gds].insert(db.Box(*grown))
            sources[write.gds].insert(db.Box(*box))
    for (key, (size, space, border), large), boxes in cut_areas.items():
        area = boxes_region(boxes)
        parts = [(area, space)]
        if large:
            half = large[0] // 2
            wide = area.sized(-half).sized(half) & area
            parts = [(area - wide, space), (wide, large[1])]
        for part, part_space in parts:
            if not part.is_empty():
                regions[key].insert(boxes_region(squares(pieces(part), size, part_space, border, plan.grid)))

    base = {key: region.merged() for key, region in regions.items()}
    result = {}
    for key in plan.order:
        result[key] = derive(base[key], plan.derived.get(key, []), base, sources[key], plan.grid)

    # Magic puts a port's box on the pin layer and its text on the text layer, or on the pin layer where the
    # layer has no text purpose. A plain label keeps its text and box on the text layer, or is dropped.
    labels = []
    for label in drawing.labels:
        kinds = plan.labels.get(label.rect.layer)
        if kinds is None:
            raise KlayoutError(f"{drawing.name}: label {label.text} is on Magic layer {label.rect.layer}, which "
                               f"kit {plan.kit} has no [klayout.labels] entry for")
        box = tuple(value * plan.unit for value in label.rect.box)
        text, pin = (key if plan.gds[key] else None for key in (kinds["text"], kinds["pin"]))
        if label.port and pin:
            result.setdefault(pin, db.Region()).insert(db.Box(*box))
        elif not label.port and text:
            result.setdefault(text, db.Region()).insert(db.Box(*box))
        if text or (label.port and pin):
            labels.append((text or pin, label.text, box))
    return result, labels, plan


def write(kit, drawing, path):
    """Write drawing as one flat GDS cell through the kit's GDS layer map; returns the path."""
    result, labels, plan = shapes(kit, drawing)
    merged = {}
    for key, region in result.items():
        if plan.gds[key] and not region.is_empty():
            merged.setdefault(plan.gds[key], db.Region()).insert(region)
    layout = db.Layout()
    layout.dbu = MICRONS_PER_UNIT
    cell = layout.create_cell(drawing.name)
    for pair, region in merged.items():
        cell.shapes(layout.layer(*pair)).insert(region.merged())
    for key, text, box in labels:
        centre = db.Trans(truncated(box[0] + box[2], 2), truncated(box[1] + box[3], 2))
        cell.shapes(layout.layer(*plan.gds[key])).insert(db.Text(text, centre))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path

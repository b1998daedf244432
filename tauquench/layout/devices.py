"""Kit devices as Magic draws them, and the metal1 that joins each one's fingers."""

from dataclasses import dataclass, field

from tauquench import kits

from .magic import read_mag
from .shapes import Rect, bounds, groups

ROLES = kits.ROLES
DIFF_CONTACTS = {"ndiffc", "pdiffc", "mvndiffc", "mvpdiffc", "hvndiffc", "hvpdiffc"}
TAP_CONTACTS = {"psubdiffcont", "nsubdiffcont", "mvpsubdiffcont", "mvnsubdiffcont", "hvpsubdiffcont", "hvnsubdiffcont"}
TAPS = {"psubdiff", "nsubdiff", "mvpsubdiff", "mvnsubdiff", "hvpsubdiff", "hvnsubdiff"} | TAP_CONTACTS


class DeviceError(Exception):
    pass


def units(rules, microns):
    """um to Magic internal units, which must land on the grid."""
    count = microns / rules["grid"]
    if abs(count - round(count)) > 1e-6:
        raise DeviceError(f"{microns} um is off the {rules['grid']} um grid")
    return int(round(count))


def snap(rules, microns):
    return round(microns / rules["grid"]) * rules["grid"]


@dataclass
class Part:
    """One drawn device. A netlist device becomes several parts when it has m > 1 or fingers that are drawn apart."""

    name: str
    source: object  # netlist Device
    role: str
    key: str
    kind: str = "n"  # n or p for a thick device in a row of its kind, island for a thick PMOS in its own ring, core
    cell: object = None  # CellShape, once Magic has drawn it
    x: int = 0  # where the cell's origin lands
    y: int = 0
    flip: bool = False  # mirrored about x, so that its pins face up

    @property
    def thick(self):
        return self.role.startswith("thick")

    @property
    def well(self):
        return self.role.endswith("pmos")

    @property
    def nets(self):
        return {"d": self.source.drain, "g": self.source.gate, "s": self.source.source, "b": self.source.body}

    def to_top(self, rect):
        """A rectangle of the cell in top cell coordinates."""
        if self.flip:
            return Rect(rect.layer, rect.x0 + self.x, self.y - rect.y1, rect.x1 + self.x, self.y - rect.y0)
        return rect.moved(self.x, self.y)

    def outline(self):
        x0, y0, x1, y1 = self.cell.box
        return self.to_top(Rect("box", x0, y0, x1, y1))


def body_net(role, rules):
    return {"thick_nmos": rules["ground"], "core_nmos": rules["ground"],
            "thick_pmos": rules["thick_supply"], "core_pmos": rules["core_supply"]}[role]


def kind_of(role, body, rules):
    if not role.startswith("thick"):
        return "core"
    if role == "thick_nmos":
        return "n"
    return "p" if body == rules["thick_supply"] else "island"


def plan(circuit, kit, tubs=(), bare=False):
    """Parts to draw, and {key: (generator, parameters)} for the distinct Magic cells.
    Thick devices in rows go without a guard ring of their own. Core devices and thick PMOS on a body net
    other than the thick supply keep the generator's ring, unless bare, where the caller draws every ring and
    tie. An NMOS body may be a net of tubs, the isolated tubs that the caller draws."""
    rules = kit.table["layout"]
    overrides = kit.table["magic"].get("parameters", {})
    by_model = {kit.model(role): role for role in ROLES}
    parts, specs = [], {}
    for device in circuit.devices:
        role = by_model.get(device.model)
        where = f"{device.name} (line {device.line})"
        if role is None:
            raise DeviceError(f"{where}: {device.model} is not a kit device")
        table = kit.device(role)
        if role.endswith("nmos") and device.body != body_net(role, rules) and device.body not in tubs:
            raise DeviceError(f"{where}: an {role} body is the substrate, so it must be on {rules['ground']}, "
                              f"not {device.body}")
        if device.l < table["l_min"] - 1e-9:
            raise DeviceError(f"{where}: l={device.l:g} is below the kit's {table['l_min']:g}")
        fingers, copies = device.nf, device.m
        if fingers > 1 and device.l < rules["split_fingers_below_l"] - 1e-9:
            fingers, copies = 1, copies * device.nf
        finger = snap(rules, device.w / device.nf)
        if finger < table["w_min"] - 1e-9:
            raise DeviceError(f"{where}: w/nf = {device.w / device.nf:g} um is below the kit's {table['w_min']:g}")
        if abs(finger * device.nf - device.w) > 0.005 * device.w:
            raise DeviceError(f"{where}: w={device.w:g} does not split into {device.nf} fingers on the grid")
        length = snap(rules, device.l)
        kind = kind_of(role, device.body, rules)
        guard = 0 if kind in ("n", "p") or bare else 1
        pieces = [fingers] * copies
        most = None
        if device.drain == device.source and kind in ("n", "p"):
            # A MOS capacitor's fingers are in parallel however they are drawn, so it is placed in short pieces.
            most = rules["capacitor_fingers"]
        elif device.drain == device.source and kind == "island" and "island_capacitor_fingers" in rules:
            # An island keeps the generator's ring, which must stay short where its ties are contacted on few sides.
            most = rules["island_capacitor_fingers"]
        if most:
            pieces = [size for _ in range(copies) for size in [most] * (fingers // most) + [fingers % most] if size]
        for number, size in enumerate(pieces):
            key = f"{role}_w{finger:g}_l{length:g}_nf{size}_g{guard}"
            specs[key] = (table["magic"], {"w": finger, "l": length, "nf": size, "m": 1, "guard": guard,
                                           "topc": 1, "botc": 0, "viagl": 100 * guard, **overrides})
            name = device.name if len(pieces) == 1 else f"{device.name}_{number}"
            parts.append(Part(name, device, role, key, kind))
    return parts, specs


# CELL SHAPES

@dataclass
class Pin:
    terminal: str  # d, s, g or b
    x0: int
    x1: int
    top: int  # a drop from a track below reaches up to here
    high: int = 0  # upper end of a source or drain strip, where a supply goes up to its tap strip

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


@dataclass
class CellShape:
    name: str
    rects: list
    box: tuple  # everything drawn, with the gate strap and its drop
    pins: list = field(default_factory=list)
    wiring: list = field(default_factory=list)  # metal1 in cell coordinates
    well: tuple = None  # the n-well's bounds, for a PMOS
    keep: list = field(default_factory=list)  # drop and via pad columns, for spacing only
    ring: bool = False


def metal1_layers(rules):
    """Layers that carry metal1 in a generated cell. On a kit with no local interconnect the diffusion, tap and
    poly contacts land on metal1 themselves, and Magic stores only the metal1 around them as metal1."""
    layers = rules.get("layers")
    if layers and not layers["li"]:
        return {"metal1", "polycont"} | DIFF_CONTACTS | TAP_CONTACTS
    return {"metal1"}


def shape(path, name, rules):
    """Find the fingers, gate contacts and any guard ring of a generated cell, and add the gate strap."""
    rects, _ = read_mag(path)
    paint = bounds(rects)

    def touching(piece, layers):
        return any(piece_rect.touches(other) for piece_rect in piece for other in rects if other.layer in layers)

    strips, pads, ring = [], [], []
    metal = metal1_layers(rules)
    for piece in groups(r for r in rects if r.layer in metal):
        outline = Rect("metal1", *bounds(piece))
        if touching(piece, DIFF_CONTACTS):
            strips.append(outline)
        elif touching(piece, {"polycont"}):
            pads.append(outline)
        elif touching(piece, TAP_CONTACTS):
            ring.append(outline)
    ring.sort(key=lambda r: r.x0)
    gate_top = max((pad.y1 for pad in pads), default=0)
    if len(strips) < 2 or not pads or any(side.y0 <= gate_top for side in ring[1:]):
        raise DeviceError(f"{name}: expected fingers, gate contacts and at most one guard ring side on metal1 "
                          f"below them, found {len(strips)}, {len(pads)} and {len(ring)}")
    strips.sort(key=lambda r: r.x0)
    if any(pad.y0 < max(strip.y1 for strip in strips) for pad in pads):
        raise DeviceError(f"{name}: gate contacts below the top of the fingers")
    reach = []
    if metal != {"metal1"}:
        # Contact metal1 is only as tall as the contact, which leaves a narrow finger's strip under M1.d where only
        # a supply stub lands on it, so every strip reaches down to the lower end of the gates.
        floor = min(r.y0 for r in rects if r.layer == "poly")
        reach = [Rect("metal1", strip.x0, floor, strip.x1, strip.y0) for strip in strips if strip.y0 > floor]
        strips = [Rect("metal1", strip.x0, min(strip.y0, floor), strip.x1, strip.y1) for strip in strips]

    space, stub, bar = (units(rules, rules[key]) for key in ("metal1_space", "metal1_stub", "gate_bar"))
    low = max(min(pad.y0 for pad in pads), max(strip.y1 for strip in strips) + space)
    high = max(max(pad.y1 for pad in pads), low + bar)
    last = strips[-1]
    right = max(last.x1, (last.x0 + last.x1) // 2 + units(rules, rules["via1_size"]) // 2) + space
    if ring:
        # The gate drop runs down over the right side of the guard ring, which carries no metal1 of its own.
        taps = bounds(r for r in rects if r.layer in TAPS)
        right = max(taps[2] - stub, right)
    drop = Rect("metal1", right, low, right + stub, high)
    wiring = [Rect("metal1", pad.x0, pad.y0, pad.x1, high) for pad in pads]
    wiring.append(Rect("metal1", min(pad.x0 for pad in pads), low, drop.x1, high))
    wiring += reach

    pins = [Pin("ds"[index % 2], strip.x0, strip.x1, strip.y0 + 2, strip.y1) for index, strip in enumerate(strips)]
    if ring:
        pins.append(Pin("b", ring[0].x0, ring[0].x1, ring[0].y0 + 2))
    pins.append(Pin("g", drop.x0, drop.x1, high))
    box = (paint[0], paint[1], max(paint[2], drop.x1), max(paint[3], high))
    wells = [r for r in rects if r.layer == "nwell"]

    half = stub // 2
    keep = [Rect("metal1", min(pin.x0, pin.centre - half), box[1], max(pin.x1, pin.centre + half), box[3])
            for pin in pins]
    return CellShape(name, rects, box, pins, wiring, bounds(wells) if wells else None, keep, bool(ring))


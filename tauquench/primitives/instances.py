"""The signed-off instance of each primitive, from instances.toml."""

import tomllib
from pathlib import Path

from tauquench.layout.shapes import Drawing, Label, Rect

from . import rings, ties, tubs
from .arrays import hv_array
from .cells import Device, Primitive, PrimitiveError, check_size, model
from .mirrors import current_mirror
from .pairs import cross_pair

TABLE = Path(__file__).parent / "instances.toml"
NAMES = ("hv_array", "cross_pair", "current_mirror", "well_tie", "guard_ring_single", "guard_ring_double", "iso_tub")


def parameters(name, kit, path=TABLE):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if name not in table:
        raise PrimitiveError(f"{path.name} has no instance {name}")
    values = {}
    for key, value in table[name].items():
        if isinstance(value, dict):
            if kit.name not in value:
                raise PrimitiveError(f"{name}.{key} has no value for kit {kit.name}")
            value = value[kit.name]
        values[key] = value
    return values


def units(rules, microns):
    return int(round(microns / rules["grid"]))


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def one(name, role, kit, w, l, nets, body):
    check_size(kit, role, w, l)
    return Device(name, *nets, body, model(kit, role), w, l)


# INSTANCES

def guard_ring_single(name, kit, rules, values):
    """A core NMOS inside a single p+ ring on the ground."""
    ground = rules["ground"]
    device = one("M1", "core_nmos", kit, values["w"], values["l"], ("D", "G", "S"), ground)

    def drawer(parts, rules):
        part = parts["XM1"]
        inside = grown(part.outline().box, rules["ring_clearance"])
        drawing = rings.single(name, inside, rules, "p", ground, thick=False)
        return drawing, {"D": ("XM1", "d"), "G": ("XM1", "g"), "S": ("XM1", "s")}

    return Primitive(name, "rings", "core NMOS in a single p+ ring", ["D", "G", "S", ground], [device],
                     drawer=drawer, bare=True)


def guard_ring_double(name, kit, rules, values):
    """A thick NMOS inside a double ring of the given tap width."""
    ground, supply = rules["ground"], rules["thick_supply"]
    device = one("M1", "thick_nmos", kit, values["w"], values["l"], ("D", "G", "S"), ground)
    width = units(rules, values["tap_width"])

    def drawer(parts, rules):
        part = parts["XM1"]
        inside = grown(part.outline().box, rules["ring_clearance"])
        drawing = rings.double(name, inside, rules, tap_width=width)
        return drawing, {"D": ("XM1", "d"), "G": ("XM1", "g"), "S": ("XM1", "s")}

    about = f"thick NMOS in a double ring of {values['tap_width']:g} um taps"
    return Primitive(name, "rings", about, ["D", "G", "S", supply, ground], [device], drawer=drawer)


def well_tie(name, kit, rules, values):
    """A core NMOS over a substrate tie and a core PMOS over an n-well tie in its well."""
    ground, core = rules["ground"], rules["core_supply"]
    nmos = one("MN", "core_nmos", kit, values["w"], values["l"], ("DN", "GN", "SN"), ground)
    pmos = one("MP", "core_pmos", kit, values["w"], values["l"], ("DP", "GP", "SP"), core)
    length = units(rules, values["length"])
    layers = rules["layers"]

    def drawer(parts, rules):
        drawing = Drawing(name)
        n, p = parts["XMN"], parts["XMP"]
        gap = rules["ring_clearance"]
        half = rules["tap_width"] // 2
        box = n.outline().box
        x0 = (box[0] + box[2] - length) // 2
        metal, _ = ties.tie(drawing, "substrate", x0, length, box[1] - gap - half, rules, thick=False)
        p.x = box[2] + rules["core_gap"] - p.cell.box[0]
        pbox = p.outline().box
        x0 = (pbox[0] + pbox[2] - length) // 2
        well_metal, well = ties.tie(drawing, "nwell", x0, length, pbox[1] - gap - half, rules, thick=False)
        own = p.to_top(Rect(layers["nwell"], *p.cell.well))
        drawing.add(layers["nwell"], min(own.x0, well.x0), well.y0, max(own.x1, well.x1), own.y1)
        drawing.labels += [Label(ground, metal), Label(core, well_metal)]
        return drawing, {"DN": ("XMN", "d"), "GN": ("XMN", "g"), "SN": ("XMN", "s"),
                         "DP": ("XMP", "d"), "GP": ("XMP", "g"), "SP": ("XMP", "s")}

    about = f"substrate and n-well ties of {values['length']:g} um beside a core NMOS and PMOS"
    return Primitive(name, "ties", about, ["DN", "GN", "SN", "DP", "GP", "SP", core, ground], [nmos, pmos],
                     drawer=drawer, bare=True)


def iso_tub(name, kit, rules, values):
    """A thick NMOS on the tub's net in an isolated tub on ISO, inside the double ring."""
    ground, supply = rules["ground"], rules["thick_supply"]
    device = one("M1", "thick_nmos", kit, values["w"], values["l"], ("D", "G", "S"), "TUB")

    def drawer(parts, rules):
        drawing = Drawing(name)
        part = parts["XM1"]
        inside = grown(part.outline().box, rules["ring_clearance"])
        tap_ring, well_ring, deep = tubs.tub(drawing, inside, rules)
        half = rules["tap_width"] // 2
        band = (rules["tub_well_inside"] + rules["tub_well_outside"]) // 2
        clear = max(band + rules["tub_tap_gap"] + half,
                    (deep[2] - well_ring[2]) + rules["tub_spacing"] + half + rules["ring_nwell_surround"]
                    - rules["ring_pitch"])
        inner = grown(well_ring, clear)
        rings.draw(drawing, inner, rules, "p")
        outer = rings.outer_box(inner, rules)
        rings.draw(drawing, outer, rules, "n")
        rings.label(drawing, tap_ring, rules, "TUB", 0)
        rings.label(drawing, well_ring, rules, "ISO", 0)
        rings.label(drawing, outer, rules, supply, 0)
        rings.label(drawing, inner, rules, ground, 0)
        return drawing, {"D": ("XM1", "d"), "G": ("XM1", "g"), "S": ("XM1", "s")}

    about = "thick NMOS in an isolated p-well tub, inside the double ring"
    return Primitive(name, "tubs", about, ["D", "G", "S", "TUB", "ISO", supply, ground], [device], drawer=drawer,
                     tubs=("TUB",))


def in_rows(generator):
    """An instance whose table values are the row generator's own parameters."""
    return lambda name, kit, rules, values: generator(name, kit, rules, **values)


BUILDERS = {"hv_array": in_rows(hv_array), "cross_pair": in_rows(cross_pair), "current_mirror": in_rows(current_mirror),
            "well_tie": well_tie, "guard_ring_single": guard_ring_single, "guard_ring_double": guard_ring_double,
            "iso_tub": iso_tub}


def make(name, kit, rules, path=TABLE):
    values = parameters(name, kit, path)
    values.pop("family")
    if name not in BUILDERS:
        raise PrimitiveError(f"no instance builder for {name}")
    return BUILDERS[name](name, kit, rules, values)

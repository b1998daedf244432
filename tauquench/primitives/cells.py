"""What every primitive shares: its netlist, its device cells and the two back ends."""

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tauquench import kits
from tauquench.layout import build, devices, klayout_db, magic, netlist, placer
from tauquench.layout.shapes import Drawing, Instance, Label, Rect

TEMPLATES = Path(__file__).parent / "templates"


class PrimitiveError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float  # um of one finger
    l: float
    nf: int = 1
    m: int = 1


@dataclass
class Primitive:
    """A primitive as its generator describes it: devices and ports for the netlist, and either rows of units for
    the placer (inside the double ring) or a drawer. The drawer gets the drawn parts by device name, places them
    (x, y) and returns the drawing around them, with labels as {port: (device name, terminal)} for ports that
    sit on a device pin."""
    name: str
    family: str
    about: str
    ports: list
    devices: list
    rows: list = None  # [[unit names]], bottom first
    drawer: object = None
    tubs: tuple = ()  # body nets of NMOS in isolated tubs
    bare: bool = False  # devices drawn without the generator's own ring, tied by the primitive


def microns(value):
    return format(round(value, 4), "g")


def spice(primitive, kit):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["um"] = microns
    template = environment.get_template("primitive.spice.j2")
    return template.render(name=primitive.name, about=primitive.about, kit=kit.name, family=primitive.family,
                           ports=primitive.ports, devices=primitive.devices,
                           fingers=kit.table["models"]["fingers"], unit=kit.table["models"]["length_unit"])


def model(kit, role):
    if role not in kits.ROLES:
        raise PrimitiveError(f"device type {role} is not one of {', '.join(kits.ROLES)}")
    return kit.model(role)


def check_size(kit, role, w, l):
    table = kit.device(role)
    if w < table["w_min"] - 1e-9:
        raise PrimitiveError(f"{role}: w = {w:g} um is below the kit's {table['w_min']:g}")
    rated = table.get("l_min_rated", table["l_min"])
    if l < rated - 1e-9:
        raise PrimitiveError(f"{role}: l = {l:g} um is below the kit's {rated:g}")


# BACK ENDS

def generate(kit, circuit, out, tubs=(), bare=False):
    """The circuit's parts, each with its cell from the kit's Magic device generator."""
    table = kit.layout()
    parts, specs = devices.plan(circuit, kit, tubs, bare)
    printed = magic.run(kit, magic.generate_cells(out, specs, table["namespace"]), out, f"cells_{circuit.name}")
    names = dict(re.findall(r"^TQ_CELL (\S+) (\S+)$", printed, re.M))
    if set(names) != set(specs):
        raise PrimitiveError(f"magic drew {len(names)} of {len(specs)} device cells for {circuit.name}")
    shapes = {key: devices.shape(Path(out) / f"{name}.mag", name, table) for key, name in names.items()}
    for part in parts:
        part.cell = shapes[part.key]
    return parts


def pin_rect(part, terminal, rules):
    """A metal1 rectangle on the pin of a placed part, in top cell coordinates."""
    metal1 = rules["layers"]["metal1"]
    pin = next((p for p in part.cell.pins if p.terminal == terminal), None)
    if pin is None:
        raise PrimitiveError(f"{part.name} has no {terminal} pin to label")
    if terminal == "g":
        # The gate strap ends over the drop's place, which a placed device leaves undrawn.
        bar = next(r for r in part.cell.wiring if r.x0 <= pin.x0 and pin.x1 <= r.x1 and r.y1 == pin.top)
        return part.to_top(Rect(metal1, pin.x0, bar.y0, pin.x1, bar.y1))
    return part.to_top(Rect(metal1, pin.x0, pin.top, pin.x1, pin.high))


def draw_placed(primitive, parts, rules):
    """The drawer's drawing with the placed devices and the port labels on their pins."""
    by_device = {part.source.name: part for part in parts}
    drawing, labels = primitive.drawer(by_device, rules)
    for part in parts:
        drawing.instances.append(Instance(part.cell.name, part.name, part.x, part.y, part.flip))
        drawing.rects.extend(part.to_top(r) for r in part.cell.wiring)
    for port, (name, terminal) in labels.items():
        drawing.labels.append(Label(port, pin_rect(by_device[name], terminal, rules)))
    named = [label.text for label in drawing.labels]
    missing = set(primitive.ports) - set(named)
    if missing:
        raise PrimitiveError(f"{primitive.name}: ports {', '.join(sorted(missing))} have no label")
    for label in drawing.labels:
        label.port = primitive.ports.index(label.text) + 1 if label.text in primitive.ports else 0
    return drawing


@dataclass
class Written:
    spice: Path
    gds: Path
    backend: str  # the back end that ran, for the report
    drawing: Drawing = None
    plan: object = None  # the placer's plan, for a primitive in rows


def write(kit, primitive, out, backend="magic"):
    """Netlist and layout of one primitive in out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = spice(primitive, kit)
    spice_path = out / f"{primitive.name}.spice"
    spice_path.write_text(text)
    gds = out / f"{primitive.name}.gds"
    gds.unlink(missing_ok=True)
    (out / f"{primitive.name}.mag").unlink(missing_ok=True)
    models = {kit.model(role) for role in kits.ROLES}
    if backend == "klayout":
        if primitive.devices:
            raise PrimitiveError(f"{primitive.name}: the klayout.db back end draws no kit devices; "
                                 "they come from the kit's Magic generators")
        drawing = draw_placed(primitive, [], build.internal(kit.layout()))
        klayout_db.write(kit, drawing, gds)
        return Written(spice_path, gds, f"back end {klayout_db.version()}", drawing)
    if backend != "magic":
        raise PrimitiveError(f"unknown back end {backend}: magic or klayout")
    plan = drawing = None
    if primitive.rows is not None:
        floorplan = placer.Floorplan(rows=primitive.rows)
        plan = build.build(kit, spice_path, primitive.name, out, floorplan=floorplan).plan
        drawing = plan.drawing
    else:
        circuit = netlist.parse(text, str(spice_path), models) if primitive.devices else None
        rules = build.internal(kit.layout())
        parts = generate(kit, circuit, out, primitive.tubs, primitive.bare) if circuit else []
        drawing = draw_placed(primitive, parts, rules)
        magic.run(kit, magic.draw(out, drawing), out, f"layout_{primitive.name}")
    if not gds.is_file():
        raise PrimitiveError(f"no {gds} was written")
    return Written(spice_path, gds, f"back end Magic {magic.version()} (batch, -dnull)", drawing, plan)

"""Reader for the flat transistor netlist that the layout is drawn from."""

import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float  # um, over all fingers
    l: float  # um
    nf: int = 1
    m: int = 1
    line: int = 0

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nets))
        return list(seen)


def microns(text):
    """A length as the sky130 models read it: a bare number above 1e-3 is already in um."""
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise ValueError(text)
    value = float(found[1])
    if found[2]:
        return value * UNITS[found[2]] * 1e6
    return value if abs(value) > 1e-3 else value * 1e6


def whole(text):
    value = float(text)
    if value != int(value) or value < 1:
        raise ValueError(text)
    return int(value)


def cards(text):
    """(first line, last line, card) with continuations joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            first, _, card = found[-1]
            found[-1] = (first, number, card + " " + line[1:].strip())
        else:
            found.append((number, number, line))
    return found


def parse(text, source="netlist", models=None):
    """One flat .subckt of four-terminal MOS devices (d g s b model w= l= [nf=] [m=]). The SG13G2 models call the
    finger count ng."""
    circuits, current = [], None
    for number, _, card in cards(text):
        where = f"{source}, line {number}"
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is named twice")
            current = Circuit(words[1], ports, [])
            circuits.append(current)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif keyword.startswith("."):
            if current is not None:
                raise NetlistError(f"{where}: {words[0]} is not allowed inside the .subckt")
        elif current is None:
            raise NetlistError(f"{where}: element outside a .subckt")
        else:
            current.devices.append(_device(words, number, where, models))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    if len(circuits) != 1:
        raise NetlistError(f"{source}: expected exactly one .subckt, found {len(circuits)}")
    circuit = circuits[0]
    if not circuit.devices:
        raise NetlistError(f"{source}: .subckt {circuit.name} has no devices")
    names = [device.name.lower() for device in circuit.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{source}: a device name is used twice")
    return circuit


def _device(words, number, where, models):
    if words[0][0].lower() not in "xm":
        raise NetlistError(f"{where}: only MOS devices (X or M) are drawn, not '{words[0]}'")
    nodes = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: cannot read '{word}'")
            values[key.lower()] = value
    if len(nodes) != 5 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"{where}: expected NAME d g s b MODEL w=.. l=.., got '{' '.join(words)}'")
    *nets, model = nodes
    if models is not None and model not in models:
        raise NetlistError(f"{where}: model {model} is not one of the kit's devices ({', '.join(sorted(models))})")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {words[0]} has no {key}=")
    unknown = set(values) - {"w", "l", "nf", "ng", "m", "mult", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
    if unknown:
        raise NetlistError(f"{where}: unexpected parameter {', '.join(sorted(unknown))}")
    if "mult" in values:
        raise NetlistError(f"{where}: use m= for copies, mult= is not compared by LVS")
    if "nf" in values and "ng" in values:
        raise NetlistError(f"{where}: give the fingers as nf= or ng=, not both")
    try:
        w, l = microns(values["w"]), microns(values["l"])
        nf, m = whole(values.get("nf", values.get("ng", "1"))), whole(values.get("m", "1"))
    except ValueError as error:
        raise NetlistError(f"{where}: cannot read the size '{error}'") from None
    if w <= 0 or l <= 0:
        raise NetlistError(f"{where}: sizes must be above zero")
    return Device(words[0], model, *nets, w=w, l=l, nf=nf, m=m, line=number)


def read(path, models=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return parse(path.read_text(), str(path), models)

"""Largest voltage across each device of a bench run, held to the kit map's ratings."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tauquench import kits
from tauquench.layout import netlist
from tauquench.layout.netlist import microns

PAIRS_FILE = "stress_pairs.txt"  # written by the deck into its run folder
WAVES_FILE = "stress_waves_{}.raw"  # one per run, beside the pairs file
REPORT_FILE = "stress_report.txt"
HEADER = "pairs"
RUN_TAG = "run"  # first word of the line that names a run and its waveform file
GROUND = "0"  # the probe of a port tied to ground, which is no vector
SCALE = "time"
CLASSES = {"thick_nmos": "thick", "thick_pmos": "thick", "core_nmos": "core", "core_pmos": "core"}
TERMINALS = {"drain": 0, "gate": 1, "source": 2}
KINDS = (("vgs", "gate", "source"), ("vgd", "gate", "drain"), ("vds", "drain", "source"))
LENGTH_TOLERANCE = 1e-6  # um, for lengths read back from a netlist


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    role: str
    nets: tuple  # drain, gate, source, body
    length: float  # um
    schematic: str = ""  # the schematic devices it matches, when the schematic is given

    @property
    def device_class(self) -> str:
        return CLASSES[self.role]

    def net(self, terminal: str) -> str:
        return self.nets[TERMINALS[terminal]]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


@dataclass
class Peak:
    volts: float
    run: str
    time: float


# NETLIST

def cards(text: str) -> list:
    """(line number, words) with continuations joined and comments dropped, by the layout's reader."""
    try:
        return [(first, card.split()) for first, _, card in netlist.cards(text)]
    except netlist.NetlistError as error:
        raise StressError(str(error)) from None


def read_cell(text: str, cell: str, kit: kits.Kit, source: str = "netlist") -> Cell:
    """The kit devices of one flat .subckt. Parasitic R and C elements are passed over."""
    roles = {kit.model(role).lower(): role for role in CLASSES}
    found, current = None, None
    for number, words in cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if words[1] == cell:
                if found is not None:
                    raise StressError(f"{source}: .subckt {cell} is defined twice")
                found = current = Cell(cell, [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            current = None
        elif current is None or keyword.startswith("."):
            continue
        elif keyword[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise StressError(f"{source}, line {number}: cannot read '{' '.join(words)}'")
            *nets, model = nodes
            role = roles.get(model.lower())
            if role is None:
                raise StressError(f"{source}, line {number}: {words[0]} is a {model}, which is no device of "
                                  f"kit {kit.name}; the stress check reads flat cells only")
            if len(nets) != 4:
                raise StressError(f"{source}, line {number}: {words[0]} has {len(nets)} terminals, expected 4")
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            try:
                length = microns(values["l"])
            except (KeyError, ValueError):
                raise StressError(f"{source}, line {number}: cannot read the length of {words[0]}") from None
            if not 0.01 <= length <= 1000:
                raise StressError(f"{source}, line {number}: length {values['l']} of {words[0]} is not a length in um")
            current.devices.append(Device(words[0], model, role, tuple(nets), length))
    if found is None:
        raise StressError(f"{source}: no .subckt {cell}")
    if not found.devices:
        raise StressError(f"{source}: .subckt {cell} has no device of kit {kit.name}")
    return found


def name_from(cell: Cell, schematic: Cell) -> None:
    """Gives each device the names of the schematic devices with its model, gate and channel nets."""
    def key(device):
        drain, gate, source = (net.lower() for net in device.nets[:3])
        return device.model.lower(), gate, frozenset((drain, source))
    names = {}
    for device in schematic.devices:
        names.setdefault(key(device), []).append(device.name)
    for device in cell.devices:
        device.schematic = "/".join(names.get(key(device), ["none"]))


def pairs(cell: Cell) -> list:
    """Every unordered pair of different nets across which some device has Vgs, Vgd or Vds."""
    found = {}
    for device in cell.devices:
        for _, first, second in KINDS:
            net_a, net_b = device.net(first), device.net(second)
            if net_a != net_b and (net_b, net_a) not in found:
                found[(net_a, net_b)] = None
    return list(found)


def probe(net: str, ports: list, nodes: list, instance: str = "xdut") -> str:
    """The bench expression of a net of the cell under test: a port by the node it is tied to, else inside."""
    if len(nodes) != len(ports):
        raise StressError(f"the bench ties {len(nodes)} nodes to a cell with {len(ports)} ports")
    if net in ports:
        node = nodes[ports.index(net)]
        return "0" if node == "0" else f"v({node})"
    return f"v({instance}.{net})"


@dataclass
class DeckPairs:
    """The pairs that a deck lists once and whose probes it writes after each run."""
    net_a: list
    net_b: list
    probe_a: list
    probe_b: list
    file: str = PAIRS_FILE
    header: str = HEADER
    run_tag: str = RUN_TAG

    @property
    def count(self) -> int:
        return len(self.net_a)

    @property
    def rows(self) -> list:
        return list(zip(self.net_a, self.net_b, self.probe_a, self.probe_b))

    @property
    def vectors(self) -> list:
        """Every probe other than ground, once."""
        return list(dict.fromkeys(probe for probe in self.probe_a + self.probe_b if probe != GROUND))

    @staticmethod
    def waves(run: str) -> str:
        return WAVES_FILE.format(run)


def deck_pairs(cell: Cell, nodes: list, instance: str = "xdut") -> DeckPairs:
    found = pairs(cell)
    if not found:
        raise StressError(f"cell {cell.name} has no device with two different nets")
    return DeckPairs([a for a, _ in found], [b for _, b in found],
                     [probe(a, cell.ports, nodes, instance) for a, _ in found],
                     [probe(b, cell.ports, nodes, instance) for _, b in found])


# PAIR EXTREMES FROM THE DECK'S WAVEFORMS

def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {error}") from None


def read_table(text: str, source: str = PAIRS_FILE) -> tuple:
    """The pairs (net_a, net_b, probe_a, probe_b) in lower case and {run: waveform file} that the deck lists."""
    lines = text.splitlines()
    header = lines[0].split() if lines else []
    if len(header) != 2 or header[0] != HEADER or not header[1].isdigit() or int(header[1]) < 1:
        raise StressError(f"{source}: the first line is not '{HEADER} N'")
    count = int(header[1])

    pairs, seen = [], set()
    for number, line in enumerate(lines[1:count + 1], 2):
        words = line.lower().split()
        if len(words) != 4:
            raise StressError(f"{source}, line {number}: expected two nets and two probes, got '{line}'")
        if tuple(words[:2]) in seen:
            raise StressError(f"{source}, line {number}: pair {words[0]} {words[1]} is listed twice")
        seen.add(tuple(words[:2]))
        pairs.append(tuple(words))
    if len(pairs) != count:
        raise StressError(f"{source}: {len(pairs)} pairs where the first line announces {count}")

    runs = {}
    for number, line in enumerate(lines[count + 1:], count + 2):
        words = line.split()
        if len(words) != 3 or words[0] != RUN_TAG:
            raise StressError(f"{source}, line {number}: expected '{RUN_TAG} NAME FILE', got '{line}'")
        if words[1] in runs:
            raise StressError(f"{source}, line {number}: run {words[1]} is named twice")
        runs[words[1]] = words[2]
    if not runs:
        raise StressError(f"{source}: the deck wrote no run")
    return pairs, runs


def read_waves(path: Path) -> tuple:
    """{lower-case vector name: index} and the values (one column each) of a binary raw file written by ngspice."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise StressError(f"{path}: not a binary raw file")
    fields, names = {}, []
    lines = head.decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [words.split()[1].lower() for words in lines[number + 1:] if len(words.split()) >= 2]
            break
        fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header gives no variable and point counts") from None
    if fields.get("Flags") != "real" or len(names) != count or not names or names[0] != SCALE:
        raise StressError(f"{path}: expected {count} real vectors from {SCALE}, got {' '.join(names) or 'none'}")
    if points < 1 or len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of values for {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise StressError(f"{path}: values that are not finite")
    return {name: index for index, name in enumerate(names)}, values


def extremes(pairs: list, columns: dict, values: np.ndarray, source: str) -> dict:
    """{(net_a, net_b): (high, low, last time of the largest |V|)} of one run."""
    columns = {**columns, GROUND: values.shape[1]}
    missing = sorted({probe for _, _, *probes in pairs for probe in probes} - columns.keys())
    if missing:
        raise StressError(f"{source}: no column {', '.join(missing)}, so the run has not all {len(pairs)} pairs")

    waves = np.vstack((values.T, np.zeros(len(values))))  # one row per column, ground last
    difference = (waves[[columns[probe_a] for _, _, probe_a, _ in pairs]]
                  - waves[[columns[probe_b] for _, _, _, probe_b in pairs]])
    size = np.abs(difference)
    at = np.where(size == size.max(axis=1, keepdims=True), waves[columns[SCALE]], -np.inf).max(axis=1)
    return {(net_a, net_b): (float(high), float(low), float(when))
            for (net_a, net_b, _, _), high, low, when in zip(pairs, difference.max(axis=1),
                                                              difference.min(axis=1), at)}


def read_pairs(folder: Path) -> dict:
    """{run: {(net_a, net_b): (high, low, time of the largest |V|)}} from the deck's files, nets in lower case."""
    table = folder / PAIRS_FILE
    if not table.is_file():
        raise StressError(f"no {PAIRS_FILE} in {folder}: the deck listed no stress pairs")
    pairs, runs = read_table(read_text(table), str(table))
    found = {}
    for run, file in runs.items():
        path = folder / file
        if not path.is_file():
            raise StressError(f"no {file} in {folder}: run {run} wrote no waveforms")
        found[run] = extremes(pairs, *read_waves(path), str(path))
    return found


# FIGURES

def peak(runs: dict, net_a: str, net_b: str) -> Peak:
    """Largest |V(net_a) - V(net_b)| over every run. Net names are compared in lower case, as ngspice keeps them."""
    net_a, net_b = net_a.lower(), net_b.lower()
    if net_a == net_b:
        return Peak(0.0, "-", 0.0)
    best = None
    for run, table in runs.items():
        values = table.get((net_a, net_b)) or table.get((net_b, net_a))
        if values is None:
            raise StressError(f"run {run} has no pair {net_a} {net_b}; the deck's pairs come from another netlist")
        high, low, time = values
        volts = max(high, -low)
        if best is None or volts > best.volts:
            best = Peak(volts, run, time)
    return best


@dataclass
class Row:
    device: Device
    peaks: dict  # kind: Peak
    worst: str  # the kind of the largest peak
    rating: float  # V
    rated_length: float | None  # um, thick devices only

    @property
    def volts(self) -> float:
        return self.peaks[self.worst].volts

    @property
    def short(self) -> bool:
        return self.rated_length is not None and self.device.length < self.rated_length - LENGTH_TOLERANCE


@dataclass
class Result:
    rows: list

    def worst(self, device_class: str) -> Row | None:
        rows = [row for row in self.rows if row.device.device_class == device_class]
        return max(rows, key=lambda row: row.volts) if rows else None

    def short(self) -> list:
        return [row for row in self.rows if row.short]

    def figures(self) -> dict:
        values = {}
        for device_class in ("thick", "core"):
            row = self.worst(device_class)
            if row is not None:
                values[f"stress_{device_class}_v"] = row.volts
        values["stress_short_thick"] = len(self.short())
        return values


def evaluate(cell: Cell, runs: dict, kit: kits.Kit) -> Result:
    rows = []
    for device in cell.devices:
        peaks = {kind: peak(runs, device.net(first), device.net(second)) for kind, first, second in KINDS}
        worst = max(peaks, key=lambda kind: peaks[kind].volts)
        rated = kit.device(device.role).get("l_min_rated") if device.device_class == "thick" else None
        rows.append(Row(device, peaks, worst, kit.rating(device.device_class), rated))
    return Result(rows)


# REPORT

def label(device: Device) -> str:
    return f"{device.name} ({device.schematic})" if device.schematic else device.name


def describe(row: Row) -> str:
    first, second = next((a, b) for name, a, b in KINDS if name == row.worst)
    device, worst = row.device, row.peaks[row.worst]
    return (f"{label(device)} {device.model} |{row.worst.capitalize()}| {worst.volts:.4f} V between {first} "
            f"{device.net(first)} and {second} {device.net(second)}, run {worst.run} at {worst.time * 1e9:.3f} ns, "
            f"rating {row.rating:g} V")


def summary(result: Result) -> list:
    lines = []
    for device_class in ("thick", "core"):
        row = result.worst(device_class)
        if row is not None:
            lines.append(f"stress worst {device_class} device: {describe(row)}")
    for row in result.short():
        lines.append(f"stress short thick device: {label(row.device)} {row.device.model} L {row.device.length:g} um, "
                     f"rated from {row.rated_length:g} um")
    return lines


def report(result: Result) -> str:
    """Every device, nearest its rating first."""
    header = ("device", "schematic", "model", "class", "L_um", "drain", "gate", "source", "Vgs", "Vgd", "Vds",
              "rating", "worst", "run", "at_ns")
    table = [header]
    for row in sorted(result.rows, key=lambda row: row.volts / row.rating, reverse=True):
        device, worst = row.device, row.peaks[row.worst]
        table.append((device.name, device.schematic or "-", device.model, device.device_class, f"{device.length:g}",
                      *device.nets[:3], *(f"{row.peaks[name].volts:.4f}" for name, _, _ in KINDS),
                      f"{row.rating:g}", row.worst, worst.run, f"{worst.time * 1e9:.3f}"))
    widths = [max(len(str(line[column])) for line in table) for column in range(len(header))]
    return "".join("  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip() + "\n"
                   for line in table)


# POST SCRIPT

def run(folder: Path, netlist: Path, kit_name: str, cell_name: str, schematic: Path | None = None) -> Result:
    kit = kits.load(kit_name, check_paths=False)
    for path in (netlist, schematic):
        if path is not None and not path.is_file():
            raise StressError(f"no netlist {path}")
    runs = read_pairs(folder)
    cell = read_cell(netlist.read_text(), cell_name, kit, str(netlist))
    if schematic is not None:
        name_from(cell, read_cell(schematic.read_text(), cell_name, kit, str(schematic)))
    result = evaluate(cell, runs, kit)
    (folder / REPORT_FILE).write_text(report(result))
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True, help="the cell under test, as named in the netlist")
    parser.add_argument("--folder", help="run folder; default $SIGNOFF_DIR")
    parser.add_argument("--netlist", help="netlist of the cell; default $SIGNOFF_NETLIST, else cells.spice")
    parser.add_argument("--schematic", help="schematic netlist, whose device names the report adds")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: no run folder (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(folder)
    netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
    try:
        result = run(folder, netlist, args.kit, args.cell, Path(args.schematic) if args.schematic else None)
    except (StressError, kits.KitError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures().items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for line in summary(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

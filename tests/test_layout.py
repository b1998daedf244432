from itertools import combinations
from pathlib import Path

import pytest

from tauquench import kits
from tauquench.layout import build, devices, netlist, placer
from tauquench.layout.shapes import Drawing, Rect, loop

CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130", pdk_root="unused", check_paths=False)


@pytest.fixture(scope="module")
def table(kit):
    return kit.table["layout"]


def fake_cell(part):
    """A stand-in for a generated cell: outline, finger pins and gate drop, sized roughly like the kit's."""
    device = part.source
    fingers = 1 if part.key.endswith("nf1") else device.nf
    pitch = int((device.l + 0.29) * 200)
    half = (fingers * pitch) // 2 + 100
    height = int(device.w / device.nf * 200) + 400
    pins = [devices.Pin("ds"[i % 2], -half + 80 + i * pitch, -half + 126 + i * pitch, -height // 2 + 100)
            for i in range(fingers + 1)]
    pins.append(devices.Pin("b", -half + 10, -half + 56, -height // 2 + 50))
    pins.append(devices.Pin("g", half, half + 52, height // 2 - 60))
    grow = 70 if part.well else 0
    box = (-half - grow, -height // 2 - grow, half + 52 + grow, height // 2 + grow)
    return devices.CellShape(part.key, [], box[:2], box, pins, [], box if part.well else None)


def composed(kit, table, name, **options):
    circuit = netlist.read(CASES / f"{name}.spice")
    parts, _ = devices.plan(circuit, kit)
    for part in parts:
        part.cell = fake_cell(part)
    return circuit, parts, build.compose(circuit, parts, table, **options)


# NETLIST

def test_reads_the_small_case():
    circuit = netlist.read(CASES / "small.spice")
    assert circuit.name == "small"
    assert circuit.ports == ["IN", "OUT", "HOLD", "VDDH", "VDDL", "VSS"]
    assert len(circuit.devices) == 7
    cap = next(d for d in circuit.devices if d.name == "XMcap")
    assert (cap.drain, cap.gate, cap.source, cap.body) == ("VSS", "hold_end", "VSS", "VSS")
    assert (cap.w, cap.l, cap.nf) == (4, 4, 1)


def test_reads_units_and_continuations():
    text = ".subckt c A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5\n+ w=4u l=0.5e-6 nf=2 m=3\n.ends\n"
    device = netlist.parse(text).devices[0]
    assert device.w == pytest.approx(4) and device.l == pytest.approx(0.5)
    assert (device.nf, device.m) == (2, 3)


@pytest.mark.parametrize("text, says", [
    (".subckt c A VSS\nXM1 A A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n", "line 2"),
    (".subckt c A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=oops\n.ends\n", "cannot read the size"),
    (".subckt c A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends\n", "no l="),
    (".subckt c A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1.5\n.ends\n", "cannot read"),
    (".subckt c A VSS\nR1 A VSS 1k\n.ends\n", "only MOS devices"),
    (".subckt c A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n", "no .ends"),
    (".subckt c A\n.ends\n.subckt d B\n.ends\n", "exactly one .subckt"),
    (".subckt c A VSS\nXM1 A A VSS VSS nonsense w=1 l=0.5\n.ends\n", "not one of the kit's devices"),
])
def test_refuses_a_garbled_netlist(text, says):
    models = {"sky130_fd_pr__nfet_g5v0d10v5"}
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.parse(text, models=models)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.read(tmp_path / "none.spice")


# DEVICES

def test_w_is_the_total_over_fingers(kit):
    circuit = netlist.read(CASES / "small.spice")
    parts, specs = devices.plan(circuit, kit)
    assert [p.name for p in parts] == [d.name for d in circuit.devices]
    four = next(p for p in parts if p.name == "XMn2")
    assert specs[four.key][1]["w"] == pytest.approx(1.0) and specs[four.key][1]["nf"] == 4


def test_short_core_fingers_and_copies_are_drawn_apart(kit):
    text = (".subckt c A VDDL VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n"
            "XM2 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=3 m=2\n.ends\n")
    parts, specs = devices.plan(netlist.parse(text), kit)
    assert [p.name for p in parts] == ["XM1_0", "XM1_1", "XM2_0", "XM2_1"]
    assert specs[parts[0].key][1]["nf"] == 1 and specs[parts[0].key][1]["w"] == pytest.approx(1)
    assert specs[parts[2].key][1]["nf"] == 3 and specs[parts[2].key][1]["w"] == pytest.approx(1)


@pytest.mark.parametrize("line, says", [
    ("XM1 A A VSS A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "substrate"),
    ("XM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.4", "below the kit"),
    ("XM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=4", "below the kit"),
])
def test_refuses_devices_that_cannot_be_drawn(kit, line, says):
    with pytest.raises(devices.DeviceError, match=says):
        devices.plan(netlist.parse(f".subckt c A VSS\n{line}\n.ends\n"), kit)


# PLACEMENT

@pytest.mark.parametrize("name", ["small", "large", "extremes"])
def test_every_device_is_placed_once_without_overlap(kit, table, name):
    circuit, parts, plan = composed(kit, table, name)
    placed = [part for row in plan.rows for part in row.parts]
    assert sorted(p.name for p in placed) == sorted(p.name for p in parts)
    assert len({id(p) for p in placed}) == len(parts)
    spacing = placer.Spacing(*(devices.units(table, table[key]) for key in ("device_gap", "mixed_gap", "shared_gap", "well_gap")))
    outlines = {p.name: Rect("box", p.x + p.cell.box[0], p.y + p.cell.box[1], p.x + p.cell.box[2], p.y + p.cell.box[3])
                for p in parts}
    for one, other in combinations(parts, 2):
        margin = min(spacing.between(one, other), spacing.between(other, one))
        assert not outlines[one.name].overlaps(outlines[other.name], margin - 1), (one.name, other.name)


@pytest.mark.parametrize("name", ["small", "extremes"])
def test_thick_devices_sit_inside_the_rings_and_core_outside(kit, table, name):
    circuit, parts, plan = composed(kit, table, name)
    x0, y0, x1, y1 = plan.inner
    rules = build.internal(table)
    well = (rules["tap_width"] // 2 + rules["ring_nwell_surround"]) - rules["ring_pitch"]
    for part in parts:
        box = (part.x + part.cell.box[0], part.y + part.cell.box[1], part.x + part.cell.box[2], part.y + part.cell.box[3])
        inside = x0 < box[0] and box[2] < x1 and y0 < box[1] and box[3] < y1
        assert inside == part.thick, part.name
        if part.thick:
            room = min(box[0] - x0, x1 - box[2], box[1] - y0, y1 - box[3]) - well
            assert room >= rules["well_gap"], part.name
        if not part.thick:
            assert box[1] > plan.outer[3] + devices.units(table, table["core_gap"])


def test_floorplan_hint_sets_the_rows(kit, table):
    hint = [["XMn1", "XMp1"], ["XMn2", "XMp2", "XMcap"]]
    _, _, plan = composed(kit, table, "small", hint=hint)
    assert [[p.name for p in row.parts] for row in plan.rows[:2]] == hint
    with pytest.raises(placer.PlacementError, match="not a thick device"):
        composed(kit, table, "small", hint=[["Mnone"]])


def test_floorplan_file_is_read_or_refused(tmp_path):
    good = tmp_path / "plan.toml"
    good.write_text('rows = [["XMn1", "XMp1"], ["XMcap"]]\n')
    assert placer.read_hint(good) == [["XMn1", "XMp1"], ["XMcap"]]
    bad = tmp_path / "bad.toml"
    bad.write_text("rows = [[XMn1]]\n")
    with pytest.raises(placer.PlacementError, match="does not parse"):
        placer.read_hint(bad)
    bad.write_text('rows = "XMn1"\n')
    with pytest.raises(placer.PlacementError, match="list of lists"):
        placer.read_hint(bad)
    with pytest.raises(placer.PlacementError, match="does not exist"):
        placer.read_hint(tmp_path / "none.toml")


# RINGS AND LABELS

def test_rings_are_closed_on_every_layer(table):
    rules = build.internal(table)
    drawing = Drawing("ring")
    build.ring(drawing, (0, 0, 2000, 1400), rules, "mvnsubdiff", "mvnsubdiffcont", well="nwell")
    for layer in ("nwell", "mvnsubdiff", "locali", "metal1"):
        assert loop(drawing.on(layer)), layer
    contacts = drawing.on("mvnsubdiffcont")
    assert len(contacts) == 4 and len(drawing.on("viali")) == 4
    broken = [r for r in drawing.on("metal1") if not (r.x0 < 0 < r.x1 and r.y0 < 1400 < r.y1 and r.y1 - r.y0 < 100)]
    assert not loop(broken)


def test_composed_rings_are_closed(kit, table):
    _, _, plan = composed(kit, table, "large")
    drawing = plan.drawing
    inner, outer = Rect("r", *plan.inner), Rect("r", *plan.outer)
    ring_well = [r for r in drawing.on("nwell") if outer.overlaps(r, 200) and not inner.overlaps(r)]
    assert loop(drawing.on("mvpsubdiff")) and loop(drawing.on("mvnsubdiff")) and loop(ring_well)
    assert outer.x0 < inner.x0 and inner.x1 < outer.x1 and outer.y0 < inner.y0 and inner.y1 < outer.y1


def test_ports_are_labelled_in_order_and_hold_end_plainly(kit, table):
    circuit, _, plan = composed(kit, table, "large")
    ports = [label for label in plan.drawing.labels if label.port]
    assert [label.text for label in ports] == circuit.ports
    assert [label.port for label in ports] == list(range(1, len(circuit.ports) + 1))
    assert all(label.rect.layer == "metal3" for label in ports)
    hold = [label for label in plan.drawing.labels if label.text == "hold_end"]
    assert len(hold) == 1 and not hold[0].port and hold[0].rect.layer.startswith("metal")


@pytest.mark.parametrize("name", ["small", "nmos_only"])
def test_ring_supplies_reach_their_rings(kit, table, name):
    _, _, plan = composed(kit, table, name)
    assert plan.columns[table["ground"]].low == -1
    assert plan.columns[table["thick_supply"]].low == -2
    stacks = [r for r in plan.drawing.on("via1") if r.y0 < plan.inner[1] < r.y1 or r.y0 < plan.outer[1] < r.y1]
    assert len(stacks) == 2


def test_tracks_of_a_channel_never_overlap(kit, table):
    _, _, plan = composed(kit, table, "large")
    space = devices.units(table, table["metal2_space"])
    for channel in plan.channels:
        for one, other in combinations(channel.spans, 2):
            if channel.tracks[one] == channel.tracks[other]:
                (a0, a1), (b0, b1) = channel.spans[one], channel.spans[other]
                assert a1 + space <= b0 or b1 + space <= a0, (channel.index, one, other)

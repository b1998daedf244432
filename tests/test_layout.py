import random
from itertools import combinations
from pathlib import Path

import pytest

from tauquench.layout import build, devices, magic, netlist, placer, spacing
from tauquench.layout.shapes import Rect, loop

CASES = Path(__file__).parent / "cases" / "layout"
U = 200  # internal units per um


# FAKE CELLS

def fake_mag(role, w, l, nf, guard):
    """A .mag text shaped like the kit generator's: fingers with contact columns, gate contacts on top, an n-well
    around a PMOS and, with guard, a tap ring contacted on li all round and on metal1 on its left side."""
    thick = role.startswith("thick")
    n = role.endswith("nmos")
    prefix = "mv" if thick else ""
    diff, contact, fet = (f"{prefix}ndiff", f"{prefix}ndiffc", f"{prefix}nmos") if n else \
        (f"{prefix}pdiff", f"{prefix}pdiffc", f"{prefix}pmos")
    gate, height = int(round(l * U)), int(round(w * U))
    column = 58
    width = (nf + 1) * column + nf * gate
    x0, y0, y1 = -width // 2, -height // 2, height - height // 2
    paint = {}

    def add(layer, *box):
        paint.setdefault(layer, []).append(box)

    add(diff, x0, y0, x0 + width, y1)
    for finger in range(nf + 1):
        cx = x0 + finger * (column + gate) + column // 2
        add(contact, cx - 17, y0 + 12, cx + 17, y1 - 12)
        add("viali", cx - 17, y0 + 12, cx + 17, y1 - 12)
        add("metal1", cx - 23, y0, cx + 23, y1)
        if finger < nf:
            gx = x0 + (finger + 1) * column + finger * gate
            add(fet, gx, y0, gx + gate, y1)
            add("poly", gx, y0 - 26, gx + gate, y0)
            add("poly", min(gx, gx + gate // 2 - 25), y1, max(gx + gate, gx + gate // 2 + 25), y1 + 88)
            add("polycont", gx + gate // 2 - 17, y1 + 38, gx + gate // 2 + 17, y1 + 72)
            add("metal1", gx + gate // 2 - 23, y1 + 32, gx + gate // 2 + 23, y1 + 78)
    outline = (x0, y0 - 26, x0 + width, y1 + 88)
    if not n and not guard:
        add("nwell", x0 - 36, y0 - 36, x0 + width + 36, y1 + 36)
    if guard:
        tap, cont = ("mvpsubdiff", "mvpsubdiffcont") if n else ("mvnsubdiff", "mvnsubdiffcont")
        if not thick:
            tap, cont = ("psubdiff", "psubdiffcont") if n else ("nsubdiff", "nsubdiffcont")
        rx0, ry0, rx1, ry1 = outline[0] - 134, outline[1] - 134, outline[2] + 134, outline[3] + 134
        for box in ((rx0, ry0, rx1, ry0 + 58), (rx0, ry1 - 58, rx1, ry1), (rx0, ry0, rx0 + 58, ry1),
                    (rx1 - 58, ry0, rx1, ry1)):
            add(tap, *box)
            add("locali", *box)
        add(cont, rx0 + 12, ry0 + 100, rx0 + 46, ry1 - 100)
        add("viali", rx0 + 12, ry0 + 100, rx0 + 46, ry1 - 100)
        add("metal1", rx0 + 6, ry0 + 94, rx0 + 52, ry1 - 94)
        if not n:
            add("nwell", rx0 - 66, ry0 - 66, rx1 + 66, ry1 + 66)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer, boxes in paint.items():
        lines.append(f"<< {layer} >>")
        lines += [f"rect {a} {b} {c} {d}" for a, b, c, d in boxes]
    lines += ["<< end >>", ""]
    return "\n".join(lines)


def fake_parts(kit, tmp_path, circuit):
    parts, specs = devices.plan(circuit, kit)
    shapes = {}
    for key, (_, values) in specs.items():
        role = key.split("_w")[0]
        path = tmp_path / f"{key}.mag"
        path.write_text(fake_mag(role, values["w"], values["l"], values["nf"], values["guard"]))
        shapes[key] = devices.shape(path, key, kit.table["layout"])
    for part in parts:
        part.cell = shapes[part.key]
    return parts


@pytest.fixture(scope="module")
def composed(kit, table, tmp_path_factory):
    found = {}

    def make(name, **options):
        if (name, tuple(sorted(options.items()))) not in found:
            circuit = netlist.read(CASES / f"{name}.spice")
            parts = fake_parts(kit, tmp_path_factory.mktemp(name), circuit)
            plan = build.compose(circuit, parts, table, **options)
            found[(name, tuple(sorted(options.items())))] = (circuit, parts, plan)
        return found[(name, tuple(sorted(options.items())))]
    return make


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


def test_capacitor_fingers_are_placed_apart_except_in_a_ring(kit):
    text = (".subckt c A B VDDH VSS\nXMc VDDH A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 nf=3\n"
            "XMn VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=2\n"
            "XMi B A B B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=2\n.ends\n")
    parts, specs = devices.plan(netlist.parse(text), kit)
    assert [p.name for p in parts] == ["XMc_0", "XMc_1", "XMn", "XMi"]
    assert [specs[p.key][1]["nf"] for p in parts] == [2, 1, 2, 2]
    assert specs[parts[0].key][1]["w"] == specs[parts[1].key][1]["w"] == pytest.approx(2)


def test_only_core_devices_and_thick_pmos_off_the_supply_keep_a_ring(kit):
    circuit = netlist.read(CASES / "large.spice")
    parts, specs = devices.plan(circuit, kit)
    kinds = {p.name: p.kind for p in parts}
    assert kinds["XM31"] == kinds["XM37"] == "island"
    assert kinds["XM1"] == "p" and kinds["XM0"] == "n" and kinds["XMc0"] == "core"
    for part in parts:
        assert specs[part.key][1]["guard"] == (0 if part.kind in ("n", "p") else 1), part.name


@pytest.mark.parametrize("line, says", [
    ("XM1 A A VSS A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", "substrate"),
    ("XM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.4", "below the kit"),
    ("XM1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=4", "below the kit"),
])
def test_refuses_devices_that_cannot_be_drawn(kit, line, says):
    with pytest.raises(devices.DeviceError, match=says):
        devices.plan(netlist.parse(f".subckt c A VSS\n{line}\n.ends\n"), kit)


@pytest.mark.parametrize("guard", [0, 1])
def test_cell_shape_finds_fingers_gate_and_ring(tmp_path, table, rules, guard):
    path = tmp_path / "cell.mag"
    path.write_text(fake_mag("thick_nmos", 2, 0.5, 2, guard))
    cell = devices.shape(path, "cell", table)
    assert [pin.terminal for pin in cell.pins] == ["d", "s", "d"] + (["b"] if guard else []) + ["g"]
    assert cell.ring == bool(guard)
    last = cell.pins[2]
    gate = cell.pins[-1]
    assert gate.x0 - max(last.x1, last.centre + rules["via1"] // 2) >= rules["metal1_space"]
    assert all(pin.high > pin.top for pin in cell.pins[:3])


def test_cell_shape_refuses_a_cell_without_gate_contacts(tmp_path, table):
    text = fake_mag("thick_nmos", 2, 0.5, 1, 0).replace("<< polycont >>", "<< poly >>")
    path = tmp_path / "cell.mag"
    path.write_text(text)
    with pytest.raises(devices.DeviceError, match="expected fingers"):
        devices.shape(path, "cell", table)


def test_mag_without_magscale_is_in_lambda(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 5\n<< end >>\n")
    rects, _ = magic.read_mag(path)
    assert rects[0].box == (0, 0, 20, 10)
    path.write_text("magic\ntech sky130A\nmagscale 1 4\n<< metal1 >>\nrect 0 0 10 5\n<< end >>\n")
    with pytest.raises(magic.MagicError, match="magscale"):
        magic.read_mag(path)


# PLACEMENT

def test_rows_on_either_side_of_a_strip_share_its_kind():
    found = placer.sequences(5)
    assert len(found) == 2 ** 3 and ["n", "p", "p", "n", "n"] in found
    for kinds in found:
        assert kinds[1] == kinds[2] and kinds[3] == kinds[4]
    assert placer.sequences(3, ("p",)) == [["p", "p", "p"]]


def test_rows_are_dealt_by_kind_in_chain_order(kit, tmp_path):
    parts = fake_parts(kit, tmp_path, netlist.read(CASES / "large.spice"))
    thick = [p for p in parts if p.thick]
    kinds = ["n", "p", "p", "n"]
    rows = placer.deal(thick, kinds)
    assert sorted(p.name for r in rows for p in r) == sorted(p.name for p in thick)
    for kind, row in zip(kinds, rows):
        assert {placer.row_kind(p) for p in row} <= {kind}
    assert [p for r in rows for p in r if placer.row_kind(p) == "n"] == [p for p in thick if placer.row_kind(p) == "n"]


def test_floorplan_rows_are_kept_or_refused(kit, tmp_path):
    parts = fake_parts(kit, tmp_path, netlist.read(CASES / "small.spice"))
    thick = [p for p in parts if p.thick]
    rows = placer.hinted(thick, [["XMn1"], ["XMp1", "XMp2"]])
    assert [[p.name for p in r] for r in rows] == [["XMn1", "XMn2", "XMcap"], ["XMp1", "XMp2"]]
    for hint, says in (([["Mnone"]], "not a thick device"), ([["XMn1", "XMp1"]], "mixes NMOS and PMOS"),
                       ([["XMn1"], ["XMn1"]], "twice")):
        with pytest.raises(placer.PlacementError, match=says):
            placer.hinted(thick, hint)


def test_floorplan_file_is_read_or_refused(tmp_path):
    good = tmp_path / "plan.toml"
    good.write_text('rows = [["XMn1", "XMp1"], ["XMcap"]]\n[weights]\ndet_g = 10\nhit = 2.5\n')
    plan = placer.read_hint(good)
    assert plan.rows == [["XMn1", "XMp1"], ["XMcap"]] and plan.weights == {"det_g": 10.0, "hit": 2.5}
    assert placer.read_hint(_write(tmp_path, "weights.toml", "[weights]\ndet = 1\n")).rows is None
    lower = placer.read_hint(_write(tmp_path, "bottom.toml", 'bottom = ["ANODE"]\ncore = "bottom"\n'))
    assert lower.bottom == ["ANODE"] and lower.core == "bottom" and lower.spaced == []
    assert placer.read_hint(_write(tmp_path, "spaced.toml", 'spaced = ["ANODE"]\n')).spaced == ["ANODE"]
    for text, says in (("rows = [[XMn1]]\n", "does not parse"), ('rows = "XMn1"\n', "list of lists"),
                       ('bottom = "ANODE"\n', "list of port names"), ('core = "left"\n', "top or bottom"),
                       ("[weights]\ndet = -1\n", "positive"), ('[weights]\ndet = "x"\n', "positive"),
                       ("[weights]\ndet = true\n", "positive"), ("order = 1\n", "unknown key"),
                       ('spaced = "ANODE"\n', "list of net names"), ("spaced = [1]\n", "list of net names")):
        with pytest.raises(placer.PlacementError, match=says):
            placer.read_hint(_write(tmp_path, "bad.toml", text))
    with pytest.raises(placer.PlacementError, match="does not exist"):
        placer.read_hint(tmp_path / "none.toml")


def test_floorplan_rows_of_a_kit_replace_the_common_rows(tmp_path):
    text = 'rows = [["XMn1"]]\n[kit_rows]\nsky130 = [["XMp1"], ["XMn2"]]\n'
    path = _write(tmp_path, "kits.toml", text)
    assert placer.read_hint(path, "sky130").rows == [["XMp1"], ["XMn2"]]
    assert placer.read_hint(path, "nokit").rows == [["XMn1"]]
    assert placer.read_hint(path).rows == [["XMn1"]]
    for text, says in (('kit_rows = "x"\n', "table of kits"), ('[kit_rows]\nsky130 = "XMn1"\n', "kit_rows.sky130"),
                       ('[kit_rows]\nsky130 = [["XMn1", 2]]\n', "kit_rows.sky130")):
        with pytest.raises(placer.PlacementError, match=says):
            placer.read_hint(_write(tmp_path, "bad.toml", text), "sky130")


def test_written_rows_place_the_cell_as_before(composed, kit, table, tmp_path):
    import tomllib
    from tauquench.layout import __main__ as cli
    circuit = netlist.read(CASES / "small.spice")
    parts = fake_parts(kit, tmp_path, circuit)
    first = build.search(circuit, parts, table, placer.Floorplan(), steps=300, jobs=1)
    entry = cli.rows_entry("sky130", first)
    rows = tomllib.loads(entry)["sky130"]
    again = build.search(circuit, parts, table, placer.Floorplan(rows=rows), jobs=1)
    assert [[p.name for p in r.parts] for r in again.rows] == [[p.name for p in r.parts] for r in first.rows]
    assert again.size == first.size


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_weights_steer_the_cost_and_annealing_never_worsens_it(kit, table, tmp_path):
    circuit = netlist.read(CASES / "large.spice")
    parts = fake_parts(kit, tmp_path, circuit)
    thick = [p for p in parts if p.thick]
    rules = build.internal(table)
    spacer = placer.Spacer(spacing.load(table))
    supplies = {"n": "VSS", "p": "VDDH"}
    kinds = ["n", "p", "p", "n"]
    rows = placer.deal(placer.order(thick, set(supplies.values())), kinds)
    plain = placer.Model(thick, spacer, rules, {}, circuit.ports, supplies)
    heavy = placer.Model(thick, spacer, rules, {"det": 10.0}, circuit.ports, supplies)
    assert heavy.cost(rows, kinds)[2] > plain.cost(rows, kinds)[2]
    assert heavy.cost(rows, kinds)[1] == plain.cost(rows, kinds)[1]
    start = heavy.cost(rows, kinds)[0]
    first = placer.anneal(heavy, rows, kinds, random.Random(3), 400)
    again = placer.anneal(heavy, rows, kinds, random.Random(3), 400)
    assert [[p.name for p in r] for r in first] == [[p.name for p in r] for r in again]
    assert heavy.cost(first, kinds)[0] <= start


# COMPOSITION

@pytest.mark.parametrize("name", ["small", "large", "extremes"])
def test_every_device_is_placed_once_and_neighbours_keep_the_rules(composed, table, name):
    _, parts, plan = composed(name)
    placed = [part for row in plan.rows for part in row.parts]
    assert sorted(p.name for p in placed) == sorted(p.name for p in parts)
    kit_rules = spacing.load(table)
    for row in plan.rows:
        if row.kind == "core":
            continue
        for left, right in combinations(row.parts, 2):
            shapes = []
            for part in (left, right):
                rects = [part.to_top(r) for r in part.cell.rects + part.cell.wiring]
                well = "VDDH" if part.kind == "p" else part.name
                shapes.append(spacing.Shapes(kit_rules, rects, [well if r.layer == "nwell" else None for r in rects]))
            assert spacing.offset(*shapes, axis=0) <= 0, (left.name, right.name)


@pytest.mark.parametrize("name", ["small", "extremes"])
def test_thick_devices_sit_inside_the_rings_and_core_outside(composed, table, name):
    _, parts, plan = composed(name)
    x0, y0, x1, y1 = plan.inner
    for part in parts:
        box = part.outline()
        inside = x0 < box.x0 and box.x1 < x1 and y0 < box.y0 and box.y1 < y1
        assert inside == part.thick, part.name
        if not part.thick:
            assert box.y0 > plan.outer[3] + devices.units(table, table["core_gap"])


def test_rows_hold_one_kind_and_face_their_channel(composed, rules):
    _, _, plan = composed("large")
    thick = [row for row in plan.rows if row.kind != "core"]
    for index, row in enumerate(thick):
        assert row.flip == (index % 2 == 0)
        assert {placer.row_kind(p) for p in row.parts} == {row.kind}
        channel = plan.channels[index // 2]
        if row.flip:
            assert max(p.outline().y1 for p in row.parts) < channel.top - channel.height(rules)
        else:
            assert min(p.outline().y0 for p in row.parts) > channel.top


def test_pmos_rows_sit_in_a_well_and_nmos_rows_outside(composed, table):
    _, _, plan = composed("large")
    surround = devices.units(table, table["well_surround"])
    for row in plan.rows:
        if row.kind == "core":
            continue
        for part in row.parts:
            for rect in build.diffusion(part, "p") if part.kind == "p" else []:
                assert any(w.x0 + surround <= rect.x0 and rect.x1 <= w.x1 - surround and w.y0 + surround <= rect.y0
                           and rect.y1 <= w.y1 - surround for w in plan.wells), part.name
            for rect in build.diffusion(part, "n"):
                assert not any(w.overlaps(rect) for w in plan.wells), part.name


def test_supply_pins_land_on_a_strip_of_their_row(composed, table):
    _, _, plan = composed("large")
    vias = plan.drawing.on("via1")
    supplies = {"n": table["ground"], "p": table["thick_supply"]}
    for index, row in enumerate(plan.rows):
        if row.kind == "core":
            continue
        own = [s["y"] for s in plan.strips if index in s["rows"] and s["kind"] == row.kind]
        assert own, index
        for part in row.parts:
            for pin in part.cell.pins:
                if part.kind in ("n", "p") and pin.terminal in "ds" and part.nets[pin.terminal] == supplies[row.kind]:
                    x = part.x + pin.centre
                    assert any(v.y0 < y < v.y1 and v.x0 - 100 < x < v.x1 + 100 for v in vias for y in own), part.name


def test_composed_rings_are_closed(composed):
    _, _, plan = composed("large")
    drawing = plan.drawing
    inner, outer = Rect("r", *plan.inner), Rect("r", *plan.outer)
    ring_well = [r for r in drawing.on("nwell") if outer.overlaps(r, 200) and not inner.overlaps(r)]
    ring_tap = [r for r in drawing.on("mvnsubdiff") if not inner.overlaps(r)]
    assert loop(drawing.on("mvpsubdiff")) and loop(ring_tap) and loop(ring_well)
    assert outer.x0 < inner.x0 and inner.x1 < outer.x1 and outer.y0 < inner.y0 and inner.y1 < outer.y1


def test_ports_are_labelled_in_order_and_inner_nets_plainly(composed):
    circuit, _, plan = composed("large")
    ports = [label for label in plan.drawing.labels if label.port]
    assert [label.text for label in ports] == circuit.ports
    assert [label.port for label in ports] == list(range(1, len(circuit.ports) + 1))
    assert all(label.rect.layer == "metal3" for label in ports)
    for net in ("hold_end", "det", "det_g", "rch", "qb"):
        found = [label for label in plan.drawing.labels if label.text == net]
        assert len(found) == 1 and not found[0].port and found[0].rect.layer.startswith("metal"), net


@pytest.mark.parametrize("name", ["small", "nmos_only"])
def test_ring_supplies_reach_their_rings(composed, table, name):
    _, _, plan = composed(name)
    assert table["ground"] in plan.columns and table["thick_supply"] in plan.columns
    stacks = [r for r in plan.drawing.on("via1") if r.y0 < plan.inner[3] < r.y1 or r.y0 < plan.outer[3] < r.y1]
    xs = {plan.columns[table["ground"]].x, plan.columns[table["thick_supply"]].x}
    assert {(r.x0 + r.x1) // 2 for r in stacks} >= xs


def test_tracks_never_overlap_and_upper_pins_land_higher(composed, rules):
    _, _, plan = composed("large")
    for channel in plan.channels:
        for one, other in combinations(channel.spans, 2):
            if channel.tracks[one] == channel.tracks[other]:
                (a0, a1), (b0, b1) = channel.spans[one], channel.spans[other]
                assert a1 + rules["m2space"] <= b0 or b1 + rules["m2space"] <= a0, (channel.index, one, other)
        for above, below in channel.edges:
            assert channel.tracks[above] < channel.tracks[below]


def test_short_rows_take_given_names(composed):
    _, _, plan = composed("small", rows=(("XMn1", "XMn2"), ("XMp1", "XMp2"), ("XMcap",)))
    assert [[p.name for p in row.parts] for row in plan.rows[:3]] == [["XMn1", "XMn2"], ["XMp1", "XMp2"], ["XMcap"]]


def test_a_port_on_the_lower_edge_is_labelled_there(composed):
    circuit, _, plan = composed("small", bottom=("IN",))
    label = next(label for label in plan.drawing.labels if label.text == "IN")
    others = [label for label in plan.drawing.labels if label.port and label.text != "IN"]
    assert label.rect.y0 < plan.outer[1] < plan.inner[1] < min(other.rect.y0 for other in others)
    with pytest.raises(build.LayoutError, match="not ports"):
        composed("small", bottom=("nowhere",))


def test_a_spaced_net_has_no_wire_on_the_tracks_beside_it(composed):
    _, _, plain = composed("small")
    _, _, plan = composed("small", spaced=("mid",))
    for channel in plan.channels:
        for segment in channel.segments_of("mid"):
            x0, x1 = channel.spans[segment]
            for other, track in channel.tracks.items():
                if channel.owner[other] != "mid" and abs(track - channel.tracks[segment]) == 1:
                    a0, a1 = channel.spans[other]
                    assert a1 <= x0 or x1 <= a0, (segment, other)
    assert sum(c.count for c in plan.channels) >= sum(c.count for c in plain.channels)
    with pytest.raises(build.LayoutError, match="not nets of the cell"):
        composed("small", spaced=("nowhere",))


def test_search_gives_the_same_rows_in_one_process_or_two(kit, table, tmp_path):
    circuit = netlist.read(CASES / "small.spice")
    parts = fake_parts(kit, tmp_path, circuit)
    floorplan = placer.Floorplan(weights={"mid": 3.0}, bottom=["IN"])
    one = build.search(circuit, parts, table, floorplan, steps=300, jobs=1)
    rows = [[p.name for p in row.parts] for row in one.rows]
    two = build.search(circuit, parts, table, floorplan, steps=300, jobs=2)
    assert [[p.name for p in row.parts] for row in two.rows] == rows


def test_the_core_row_can_sit_under_the_rings(composed, table):
    _, parts, plan = composed("small", bottom=("OUT", "VDDL"), core_below=True)
    gap = devices.units(table, table["core_gap"])
    for part in parts:
        box = part.outline()
        if not part.thick:
            assert part.flip and box.y1 < plan.outer[1] - gap, part.name
    labels = {label.text: label.rect for label in plan.drawing.labels if label.port}
    assert labels["OUT"].y0 < min(p.outline().y0 for p in parts) < plan.outer[3] < labels["IN"].y0


def test_an_empty_row_drops_out_of_the_cost(kit, table, tmp_path):
    circuit = netlist.read(CASES / "small.spice")
    parts = fake_parts(kit, tmp_path, circuit)
    thick = [p for p in parts if p.thick]
    model = placer.Model(thick, placer.Spacer(spacing.load(table)), build.internal(table), {}, circuit.ports,
                         {"n": "VSS", "p": "VDDH"})
    rows = placer.deal(thick, ["n", "p", "p", "n"])
    full = [r for r in rows if r]
    kinds = [k for r, k in zip(rows, ["n", "p", "p", "n"]) if r]
    assert model.cost(rows + [[]], ["n", "p", "p", "n", "n"]) == model.cost(full, kinds)


def test_wells_keep_their_spacing_over_a_small_neighbour(kit, table, tmp_path):
    text = (".subckt c A B VDDH VDDL VSS\nXMi1 A B A VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\n"
            "XMn A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
            "XMi2 A B A VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\n.ends\n")
    parts = fake_parts(kit, tmp_path, netlist.parse(text))
    row = placer.line(parts, placer.Spacer(spacing.load(table)))
    wells = [part.to_top(Rect("nwell", *part.cell.well)) for part in (row.parts[0], row.parts[2])]
    assert wells[1].x0 - wells[0].x1 >= devices.units(table, 2.0)

import tomllib

import pytest

from tauquench import kits
from tauquench.layout import build, netlist
from tauquench.layout.shapes import Drawing, Rect, loop
from tauquench.primitives import arrays, cells, instances, rings, ties, tubs
from tauquench.primitives.cells import PrimitiveError
from tauquench.primitives.mirrors import current_mirror
from tauquench.primitives.pairs import cross_pair


def centroid(order, device):
    places = [index for index, which in enumerate(order) if which == device]
    return sum(places) / len(places)


# UNIT ORDER

def test_interdigitated_spreads_each_device_over_the_row():
    assert arrays.sequence([2, 2], "interdigitated") == [0, 1, 0, 1]
    assert arrays.sequence([2, 4], "interdigitated") == [1, 0, 1, 1, 0, 1]
    assert arrays.sequence([4, 2], "interdigitated") == [0, 1, 0, 0, 1, 0]


@pytest.mark.parametrize("counts", [[4, 4], [2, 2], [2, 6], [4, 4, 4]])
def test_common_centroid_puts_every_centroid_at_the_centre(counts):
    order = arrays.sequence(counts, "common_centroid")
    middle = (len(order) - 1) / 2
    assert [order.count(index) for index in range(len(counts))] == counts
    assert all(centroid(order, index) == middle for index in range(len(counts)))


@pytest.mark.parametrize("counts, pattern, words", [
    ([3, 4], "common_centroid", "even number"),
    ([4, 3], "common_centroid", "even number"),
    ([2, 0], "interdigitated", "at least one"),
    ([], "interdigitated", "at least one"),
    ([2, 2], "spiral", "not one of"),
])
def test_unusable_orders_are_refused(counts, pattern, words):
    with pytest.raises(PrimitiveError, match=words):
        arrays.sequence(counts, pattern)


# NETLISTS

def parsed(primitive, kit):
    return netlist.parse(cells.spice(primitive, kit), primitive.name, {kit.model(r) for r in kits.ROLES})


def test_array_netlist_has_the_fingers_as_copies_and_dummies_tied_off(kit, rules):
    primitive = arrays.hv_array("array", kit, rules, w=1.0, l=0.5, fingers=4, count=2, dummies=2)
    circuit = parsed(primitive, kit)
    by_name = {device.name: device for device in circuit.devices}
    assert [by_name["XM1"].m, by_name["XM2"].m, by_name["XMD"].m] == [4, 4, 4]
    dummy = by_name["XMD"]
    assert {dummy.drain, dummy.gate, dummy.source, dummy.body} == {"VSS"}
    assert circuit.ports == ["D1", "G1", "S", "D2", "G2", "VDDH", "VSS"]
    row = primitive.rows[0]
    assert row[:2] == ["XMD_0", "XMD_1"] and row[-2:] == ["XMD_2", "XMD_3"] and len(row) == 12


def test_pmos_array_dummies_sit_on_the_thick_supply(kit, rules):
    primitive = arrays.hv_array("array", kit, rules, device="thick_pmos", w=1.0, l=0.5)
    dummy = next(device for device in primitive.devices if device.name == "MD")
    assert {dummy.drain, dummy.gate, dummy.source, dummy.body} == {"VDDH"}


def test_mirror_ratio_is_exact_in_fingers(kit, rules):
    primitive = current_mirror("mirror", kit, rules, ratio=(1, 3, 2), unit=2)
    m = {device.name: device for device in primitive.devices}
    assert [m["M1"].m, m["M2"].m, m["M3"].m] == [2, 6, 4]
    assert m["M1"].drain == m["M1"].gate == "IN"
    assert all(m[name].gate == "IN" and m[name].source == "VSS" for name in ("M2", "M3"))
    assert primitive.rows[0].count("XMD_0") == 1


@pytest.mark.parametrize("ratio", [(1,), (1, 1.5), (0, 2)])
def test_mirror_refuses_a_ratio_that_is_not_whole_fingers(kit, rules, ratio):
    with pytest.raises(PrimitiveError, match="ratio"):
        current_mirror("mirror", kit, rules, ratio=ratio)


def test_cross_pair_gates_sit_on_the_other_drain_in_a_common_centroid_row(kit, rules):
    primitive = cross_pair("pair", kit, rules, fingers=2)
    first, second = primitive.devices[:2]
    assert (first.drain, first.gate, second.drain, second.gate) == ("A", "B", "B", "A")
    row = [name for name in primitive.rows[0] if not name.startswith("XMD")]
    order = [0 if name.startswith("XM1") else 1 for name in row]
    assert order == [0, 1, 1, 0]


@pytest.mark.parametrize("role, w, l, words", [
    ("thick_nmos", 1.0, 0.45, "below the kit's 0.5"),
    ("thick_nmos", 0.3, 0.5, "below the kit's 0.42"),
    ("core_nmos", 1.0, 0.5, "thick-oxide"),
])
def test_arrays_refuse_sizes_below_the_kit_and_thin_devices(kit, rules, role, w, l, words):
    with pytest.raises(PrimitiveError, match=words):
        arrays.hv_array("array", kit, rules, device=role, w=w, l=l)


def test_sg13g2_thick_nmos_below_the_rated_length_is_refused():
    kit = kits.load("sg13g2", pdk_root="unused", check_paths=False)
    with pytest.raises(PrimitiveError, match="below the kit's 0.6"):
        cells.check_size(kit, "thick_nmos", 1.0, 0.45)
    cells.check_size(kit, "thick_nmos", 1.0, 0.6)


def test_netlist_says_what_wrote_it(kit, rules):
    text = cells.spice(arrays.hv_array("array", kit, rules), kit)
    assert "python -m tauquench.primitives --kit sky130" in text.splitlines()[1]


# RINGS, TIES AND TUBS

def test_rings_are_closed_on_every_layer(rules):
    drawing = Drawing("ring")
    rings.draw(drawing, (0, 0, 2000, 1400), rules, "n")
    for layer in ("nwell", "mvnsubdiff", "locali", "metal1"):
        assert loop(drawing.on(layer)), layer
    assert len(drawing.on("mvnsubdiffcont")) == 4 and len(drawing.on("viali")) == 4
    broken = [r for r in drawing.on("metal1") if not (r.x0 < 0 < r.x1 and r.y0 < 1400 < r.y1 and r.y1 - r.y0 < 100)]
    assert not loop(broken)


def test_thin_single_ring_uses_the_thin_taps_and_leaves_the_box_clear(rules):
    inside = (0, 0, 1000, 600)
    drawing = rings.single("ring", inside, rules, thick=False)
    assert drawing.on("psubdiff") and not drawing.on("mvpsubdiff")
    clear = Rect("box", *inside)
    assert not any(r.overlaps(clear) for r in drawing.rects)
    assert [label.text for label in drawing.labels] == ["VSS"]


def test_double_ring_keeps_its_pitch_with_wider_taps(rules):
    inside = (0, 0, 1000, 600)
    plain = rings.double("ring", inside, rules)
    wide = rings.double("ring", inside, rules, tap_width=100)
    gap = [min(r.x0 for r in d.on("mvnsubdiff")) - min(r.x0 for r in d.on("mvpsubdiff")) for d in (plain, wide)]
    assert gap[1] - gap[0] == -(100 - rules["tap_width"])
    assert loop(wide.on("mvpsubdiff")) and loop(wide.on("mvnsubdiff")) and loop(wide.on("nwell"))
    assert [label.text for label in wide.labels] == ["VDDH", "VSS"]


def test_ties_are_contacted_and_the_nwell_tie_sits_in_its_well(rules):
    drawing = ties.well_ties("ties", 400, rules)
    contacts = drawing.on("mvpsubdiffcont") + drawing.on("mvnsubdiffcont")
    assert len(contacts) == 2
    well = drawing.on("nwell")[0]
    tap = drawing.on("mvnsubdiff")[0]
    surround = rules["well_surround"]
    assert (tap.x0 - well.x0, tap.y0 - well.y0, well.x1 - tap.x1, well.y1 - tap.y1) == (surround,) * 4
    assert not any(r.overlaps(well) for r in drawing.on("mvpsubdiff"))
    assert [label.text for label in drawing.labels] == ["VSS", "VDDH"]


def test_a_tie_is_on_the_substrate_or_in_an_nwell(rules):
    with pytest.raises(ValueError, match="substrate or in an nwell"):
        ties.tie(Drawing("x"), "pwell", 0, 400, 0, rules)


def test_tub_well_ring_straddles_the_deep_nwell_edge(rules):
    drawing = Drawing("tub")
    tap_ring, well_ring, deep = tubs.tub(drawing, (0, 0, 1000, 1000), rules)
    assert drawing.on("dnwell")[0].box == deep
    well = drawing.on("nwell")
    assert loop(well)
    assert min(r.x0 for r in well) == deep[0] - rules["tub_well_outside"]
    left = [r for r in well if r.x1 - r.x0 < 1000]
    assert min(r.x1 for r in left) == deep[0] + rules["tub_well_inside"]
    assert loop(drawing.on("mvpsubdiff")) and loop(drawing.on("mvnsubdiff"))
    assert deep[0] < tap_ring[0] and tap_ring[2] < deep[2]


# INSTANCE TABLE

def test_every_instance_has_a_value_for_both_kits():
    with open(instances.TABLE, "rb") as handle:
        table = tomllib.load(handle)
    assert sorted(table) == sorted(instances.NAMES)
    for name in instances.NAMES:
        for kit_name in ("sky130", "sg13g2"):
            kit = kits.load(kit_name, pdk_root="unused", check_paths=False)
            assert "family" in instances.parameters(name, kit)


def test_instance_table_gaps_fail(tmp_path, kit):
    path = tmp_path / "instances.toml"
    path.write_text('[hv_array]\nfamily = "arrays"\nl = { sg13g2 = 0.6 }\n')
    with pytest.raises(PrimitiveError, match="no value for kit sky130"):
        instances.parameters("hv_array", kit, path)
    with pytest.raises(PrimitiveError, match="no instance cross_pair"):
        instances.parameters("cross_pair", kit, path)


# DRAWN BY MAGIC

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    kit = kits.load("sky130")
    rules = build.internal(kit.layout())
    out = tmp_path_factory.mktemp("primitives")
    return {name: cells.write(kit, instances.make(name, kit, rules), out)
            for name in ("cross_pair", "hv_array", "guard_ring_double")}


def test_cross_connections_get_equal_tracks_drops_and_vias(drawn):
    plan = drawn["cross_pair"].plan
    channel = plan.channels[0]
    spans = {net: [channel.spans[s] for s in channel.segments_of(net)] for net in ("A", "B")}
    assert all(len(found) == 1 for found in spans.values())
    lengths = {net: found[0][1] - found[0][0] for net, found in spans.items()}
    assert lengths["A"] == lengths["B"]
    drops = {net: sum(1 for drop in channel.drops if drop.net == net) for net in ("A", "B")}
    assert drops["A"] == drops["B"] == 4


def test_array_units_share_orientation_and_pitch_with_dummies_at_the_ends(drawn):
    row = drawn["hv_array"].plan.rows[0]
    assert len({part.flip for part in row.parts}) == 1 and len({part.y for part in row.parts}) == 1
    xs = [part.x for part in row.parts]
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    assert row.parts[0].name.startswith("XMD") and row.parts[-1].name.startswith("XMD")
    assert all(not part.name.startswith("XMD") for part in row.parts[1:-1])


def test_magic_writes_the_instances_with_their_ports(drawn):
    written = drawn["guard_ring_double"]
    assert written.gds.stat().st_size > 0 and "Magic" in written.backend
    ports = [label.text for label in sorted(written.drawing.labels, key=lambda label: label.port) if label.port]
    assert ports == ["D", "G", "S", "VDDH", "VSS"]


def test_bare_devices_leave_every_ring_and_tie_to_the_primitive(kit, rules):
    from tauquench.layout import devices
    primitive = instances.make("well_tie", kit, rules)
    circuit = parsed(primitive, kit)
    _, specs = devices.plan(circuit, kit, bare=True)
    assert {parameters["guard"] for _, parameters in specs.values()} == {0}
    _, specs = devices.plan(circuit, kit)
    assert {parameters["guard"] for _, parameters in specs.values()} == {1}


def test_tub_nmos_body_must_be_a_named_tub(kit, rules):
    from tauquench.layout import devices
    primitive = instances.make("iso_tub", kit, rules)
    circuit = parsed(primitive, kit)
    with pytest.raises(devices.DeviceError, match="must be on VSS, not TUB"):
        devices.plan(circuit, kit)
    parts, _ = devices.plan(circuit, kit, tubs=("TUB",))
    assert [part.nets["b"] for part in parts] == ["TUB"]


def test_sg13g2_netlists_give_lengths_in_um_and_fingers_as_ng(rules):
    kit = kits.load("sg13g2", pdk_root="unused", check_paths=False)
    sg_rules = build.internal(kit.layout())
    text = cells.spice(instances.make("hv_array", kit, sg_rules), kit)
    assert "sg13_hv_nmos w=1u l=0.6u ng=1 m=4" in text

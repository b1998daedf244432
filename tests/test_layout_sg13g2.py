import shutil
from pathlib import Path

import pytest

from tauquench.layout import build, devices, netlist, spacing
from tauquench.layout.shapes import Drawing, Rect, loop
from tauquench.primitives import rings, ties

CASES = Path(__file__).parent / "cases" / "layout"
FIXTURES = Path(__file__).parent / "fixtures" / "layout"
CELLS = {"thick_nmos_w1_l0.6_nf2_g0": "sg13_hv_nmos_w1_l0.6_nf2.mag",
         "core_nmos_w0.5_l0.13_nf1_g1": "sg13_lv_nmos_w0.5_l0.13_guard.mag"}
PAIR = """.subckt pair INP INN OUTP OUTN OUT VDDH VSS
XM1 OUTN INP VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2
XM2 OUTP INN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2
XM3 OUT OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
"""


@pytest.fixture(scope="module")
def kit_name():
    return "sg13g2"


@pytest.fixture(scope="module")
def names(table):
    return {name for name in table["layers"].values() if name}


def layers_of(drawing):
    return {rect.layer for rect in drawing.rects}


# RULES

def test_the_table_loads_in_internal_units(table, rules):
    found = spacing.load(table)
    assert table["grid"] == 0.005
    assert found.pairs[("nwell", "nwell")] == 360 and "nwell" in found.wells
    assert {"hvpsubdiff", "hvnsubdiffcont", "hvndiffc", "polycont"} <= set(found.classes)
    assert rules["tap_width"] == 64 and rules["contact_size"] == 32 and rules["via1"] == 42
    assert all(isinstance(value, int) for key, value in rules.items() if key not in ("grid", "layers", "ground",
                                                                                    "thick_supply", "core_supply"))


def test_drops_closer_than_a_via_pitch_are_joined(rules):
    assert rules["via1_pitch"] <= rules["via1"] + rules["metal1_space"]


def test_there_is_no_local_interconnect(table):
    assert table["layers"]["li"] == "" and table["layers"]["li_contact"] == ""
    assert devices.metal1_layers(table) >= {"metal1", "hvndiffc", "hvpsubdiffcont", "polycont"}


# RINGS AND STRIPS

def test_rings_ties_and_strips_use_only_sg13g2_layers(rules, names):
    drawn = [rings.double("double", (0, 0, 2000, 1400), rules), rings.single("p", (0, 0, 1200, 800), rules, "p"),
             rings.single("n", (0, 0, 1200, 800), rules, "n"), ties.well_ties("ties", 1600, rules)]
    strips = Drawing("strips")
    for kind in "np":
        strips.rects += build.strip_rects(kind, 0, 2000, 0, rules)
    for drawing in drawn + [strips]:
        assert layers_of(drawing) <= names, drawing.name


def test_sg13g2_rings_are_closed(rules):
    drawing = Drawing("ring")
    rings.draw(drawing, (0, 0, 2000, 1400), rules, "n")
    for layer in ("nwell", "hvnsubdiff", "metal1"):
        assert loop(drawing.on(layer)), layer
    assert len(drawing.on("hvnsubdiffcont")) == 4


# GENERATOR CELLS

def test_fingers_reach_the_gate_ends(table):
    cell = devices.shape(FIXTURES / CELLS["thick_nmos_w1_l0.6_nf2_g0"], "nmos", table)
    assert [pin.terminal for pin in cell.pins] == ["d", "s", "d", "g"]
    floor = min(r.y0 for r in cell.rects if r.layer == "poly")
    assert all(pin.top == floor + 2 for pin in cell.pins[:3])
    assert not cell.ring


def test_a_kept_ring_gives_its_left_side_as_the_body(table):
    cell = devices.shape(FIXTURES / CELLS["core_nmos_w0.5_l0.13_nf1_g1"], "core", table)
    body = next(pin for pin in cell.pins if pin.terminal == "b")
    contacts = [r for r in cell.rects if r.layer == "psubdiffcont"]
    left = min(contacts, key=lambda r: r.x0)
    assert cell.ring and (body.x0, body.x1) == (left.x0, left.x1)
    assert body.x1 < min(pin.x0 for pin in cell.pins if pin.terminal != "b")


def test_generator_parameters_come_from_the_kit(kit):
    _, specs = devices.plan(netlist.parse(PAIR), kit)
    for generator, parameters in specs.values():
        assert generator.startswith("sg13_")
        assert parameters["viasrc"] == parameters["viagl"] == parameters["gbc"] == 0


# COMPOSITION

def test_a_pair_composes_on_sg13g2_layers(kit, table, names, tmp_path):
    circuit = netlist.parse(PAIR)
    parts, specs = devices.plan(circuit, kit)
    assert set(specs) == set(CELLS)
    for key, file in CELLS.items():
        shutil.copy(FIXTURES / file, tmp_path / file)
    shapes = {key: devices.shape(tmp_path / file, key, table) for key, file in CELLS.items()}
    for part in parts:
        part.cell = shapes[part.key]
    plan = build.compose(circuit, parts, table)
    drawing = plan.drawing
    assert layers_of(drawing) <= names
    inner, outer = Rect("r", *plan.inner), Rect("r", *plan.outer)
    assert loop(drawing.on("hvpsubdiff"))
    assert loop([r for r in drawing.on("hvnsubdiff") if not inner.overlaps(r)])
    for part in parts:
        assert outer.overlaps(part.outline()) == part.thick, part.name


# NETLIST

def test_the_small_case_has_rated_thick_lengths(kit):
    models = {kit.model(role) for role in devices.ROLES}
    circuit = netlist.read(CASES / "small_sg13g2.spice", models)
    parts, _ = devices.plan(circuit, kit)
    thick = [part for part in parts if part.thick]
    assert len(thick) == 5 and len(parts) == 7
    for part in thick:
        assert part.source.l >= kit.device(part.role)["l_min_rated"] - 1e-9, part.name
        assert part.source.w / part.source.nf >= kit.device(part.role)["w_min"], part.name


def test_fingers_may_be_given_as_ng():
    device = netlist.parse(PAIR).devices[0]
    assert (device.w, device.l, device.nf) == (pytest.approx(2), pytest.approx(0.6), 2)
    with pytest.raises(netlist.NetlistError, match="not both"):
        netlist.parse(PAIR.replace("ng=2", "ng=2 nf=2", 1))

import json
import re
from pathlib import Path

import pytest

from tauquench import kits
from tauquench.blocks.quench import schematic, sizing
from tauquench.blocks.quench.sizing import SizingError
from tauquench.spad.measure import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tauquench" / "blocks" / "quench" / "quench_frontend.spice.j2"
RON_CORNER = "ss_hot"
RON_VDS = 0.1
SECTIONS = ("DETECTOR", "RECHARGE SWITCH", "HOLD TIMER", "LEVEL SHIFTER")


def template_roles():
    return dict(re.findall(r'm\("(\w+)", "[^"]*", "(\w+)"\)', TEMPLATE.read_text()))


@pytest.fixture(scope="module")
def design():
    return sizing.size("sky130", ROOT)


# SIZES

def test_every_template_device_has_a_size(design):
    roles = template_roles()
    assert len(roles) > 60
    # vref's capacitor is placed only on a kit that asks for it.
    assert set(design.devices) == set(roles) - sizing.OPTIONAL
    for name, values in design.devices.items():
        assert values["w"] > 0 and values["l"] > 0, name
        assert isinstance(values["nf"], int) and values["nf"] >= 1, name
        assert values["w"] / values["nf"] <= sizing.MAX_FINGER_WIDTH[design.kit] + 1e-9, name


def test_roles_come_from_the_template():
    assert schematic.device_roles() == template_roles()


@pytest.mark.parametrize("text,message", [
    ("* no devices here\n", "places no device"),
    ('{{ m("Ma", "a b c d", "thick_nmos") }}\n{{ m("Ma", "a b c d", "thick_pmos") }}\n', "placed twice: Ma"),
    ('{{ m("Ma", "a b c d", "thick_nmos") }}\n{{ m("Mb", "a b c d", "nokit_fet") }}\n', "no kit role: Mb"),
])
def test_unusable_template_fails(text, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.device_roles(text)


def test_sized_device_missing_from_the_template_fails(monkeypatch):
    logic = dict(sizing.LOGIC)
    logic["Mnowhere"] = (1, None)
    monkeypatch.setattr(sizing, "LOGIC", logic)
    with pytest.raises(SizingError, match="Mnowhere is sized but not placed"):
        sizing.size("sky130", ROOT)


def test_thick_devices_keep_the_rated_length(design):
    kit = kits.load("sky130")
    for name, role in template_roles().items():
        if name not in design.devices:
            continue
        device = kit.device(role)
        shortest = device.get("l_min_rated", device["l_min"]) if role.startswith("thick") else device["l_min"]
        assert design.devices[name]["l"] >= shortest, name


@pytest.mark.parametrize("name,length,passes", [
    ("Mcasc", 0.5, True), ("Mcasc", 0.49, False),
    ("Mdetpre", 0.5, True), ("Mdetpre", 0.49, False),
])
def test_short_thick_device_fails(monkeypatch, name, length, passes):
    logic = dict(sizing.LOGIC)
    logic[name] = (logic[name][0], length)
    monkeypatch.setattr(sizing, "LOGIC", logic)
    if passes:
        assert sizing.size("sky130", ROOT).devices[name]["l"] == length
    else:
        with pytest.raises(SizingError, match=f"{name}: L = {length:g} um is below the rated 0.5 um"):
            sizing.size("sky130", ROOT)


def test_hold_settings_are_binary_weighted(design):
    holds = design.figures["hold_ns_tt_hand"]
    assert len(holds) == 4
    for hold, units in zip(holds, sizing.HOLD_UNITS):
        assert hold / holds[0] == pytest.approx(units, rel=0.10)
    assert holds[0] == pytest.approx(sizing.HOLD_SHORTEST_NS, rel=0.10)


def test_printed_calculation_has_every_section(design):
    headings = [line for line in design.lines if line and not line.startswith(" ")]
    for section in SECTIONS:
        assert any(heading.startswith(section) for heading in headings), section
    ron = design.figures["recharge_ron_ohm_ss_hot"]
    assert any(f"Ron = {ron:.0f} ohm at {RON_CORNER}" in line for line in design.lines)


def test_sizes_file(design, tmp_path):
    path = tmp_path / "sky130" / "sizes.json"
    sizing.write(design, path)
    data = json.loads(path.read_text())
    assert data["kit"] == "sky130"
    assert data["generator"] == "python -m tauquench.blocks.quench.sizing --kit sky130"
    assert data["devices"] == design.devices
    assert data["figures"]["hold_ns_tt_hand"] == design.figures["hold_ns_tt_hand"]


# KITS THAT CANNOT BE SIZED

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        sizing.size("nokit", ROOT)
    out = tmp_path / "sizes.json"
    assert sizing.main(["--kit", "nokit", "--out", str(out)]) == 1
    assert not out.exists()


def test_kit_without_figures_fails(monkeypatch):
    load = kits.load

    def without_figures(name, *args, **kwargs):
        kit = load(name, *args, **kwargs)
        kit.table = {key: value for key, value in kit.table.items() if key != "figures"}
        return kit

    monkeypatch.setattr(kits, "load", without_figures)
    with pytest.raises(SizingError, match="no \\[figures\\] table"):
        sizing.size("sky130", ROOT)


def with_sizing(monkeypatch, table):
    load = kits.load

    def changed(name, *args, **kwargs):
        kit = load(name, *args, **kwargs)
        kit.table = {key: value for key, value in kit.table.items() if key != "sizing"}
        if table is not None:
            kit.table["sizing"] = table
        return kit

    monkeypatch.setattr(kits, "load", changed)


def test_recharge_dummy_follows_the_kits_share(design, monkeypatch):
    w_rch = design.devices["Mrch"]["w"]
    assert design.devices["Mrchdum"] == {**design.devices["Mrch"], "w": w_rch}
    with_sizing(monkeypatch, {"recharge_dummy_share": 0.5, "vref_cap_ff": 0})
    half = sizing.size("sky130", ROOT)
    assert half.devices["Mrchdum"]["w"] == round(w_rch * 0.5 * 2) / 2 < w_rch
    assert half.devices["Mrch"] == design.devices["Mrch"]


@pytest.mark.parametrize("table, says", [(None, "in its \\[sizing\\] table"), ({}, "no recharge_dummy_share"),
                                         ({"recharge_dummy_share": "half"}, "no recharge_dummy_share"),
                                         ({"recharge_dummy_share": True}, "no recharge_dummy_share"),
                                         ({"recharge_dummy_share": 0}, "not in \\(0, 1\\]"),
                                         ({"recharge_dummy_share": 1.01}, "not in \\(0, 1\\]")])
def test_unusable_recharge_dummy_share_fails(monkeypatch, table, says):
    # The kit's other sizing number is there, unless the whole table is missing.
    with_sizing(monkeypatch, None if table is None else {"vref_cap_ff": 0, **table})
    with pytest.raises(SizingError, match=says):
        sizing.size("sky130", ROOT)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="locked limits"):
        sizing.size("sky130", tmp_path)


# HAND FIGURE AGAINST SIMULATION

@pytest.mark.parametrize("hand,simulated,passes", [
    (1.0, 1.0, True),
    (1.49, 1.0, True), (1.51, 1.0, False),
    (1.0, 1.49, True), (1.0, 1.51, False),
    (0.68, 1.0, True), (0.66, 1.0, False),
    (2.0, 1.0, False), (1.0, 2.0, False),
])
def test_check_ratio_limits(hand, simulated, passes):
    if passes:
        assert sizing.check_ratio(hand, simulated) == pytest.approx(hand / simulated)
    else:
        with pytest.raises(SizingError, match="outside 0.67 to 1.5"):
            sizing.check_ratio(hand, simulated)


@pytest.mark.parametrize("hand,simulated", [
    (1200.0, 0.0), (1200.0, -1150.0), (1200.0, float("nan")), (1200.0, float("inf")),
    (0.0, 1150.0), (float("nan"), 1150.0),
])
def test_check_ratio_rejects_unusable_values(hand, simulated):
    with pytest.raises(SizingError, match="cannot compare"):
        sizing.check_ratio(hand, simulated)


RON_DECK = """* recharge switch on-resistance, {kit} {corner}
{models}
.temp {temp}
Xrch drain gate 0 0 {model} w={w} l={l}
Vgate gate 0 {vgs}
Vdrain drain 0 {vds}
.control
set num_threads=1
op
let ron = {vds} / abs(i(Vdrain))
echo "ron_ohm = $&ron"
.endc
.end
"""


def thick_nmos_figure(factory, template, corner_name, name, **values):
    """Run a one-device deck of the thick NMOS at a locked corner and return the figure it prints."""
    kit = kits.load("sky130")
    corner = sizing.limits_corners("sky130", ROOT)[corner_name]
    deck = factory.mktemp(name) / f"{name}.spice"
    deck.write_text(template.format(
        kit=kit.name, corner=corner_name, models="\n".join(kit.model_lines(corner["process"])),
        temp=corner["temp"], model=kit.model("thick_nmos"), vgs=corner["params"]["vddh"], **values))
    kit.prepare_run_dir(deck.parent)
    log = run_ngspice(deck, env=kit.env())
    found = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def simulated_ron(design, tmp_path_factory):
    return thick_nmos_figure(tmp_path_factory, RON_DECK, RON_CORNER, "ron_ohm",
                             w=design.figures["recharge_ron_w_um"], l=design.devices["Mrch"]["l"], vds=RON_VDS)


def test_recharge_ron_hand_figure_against_ngspice(design, simulated_ron):
    assert design.devices["Mrch"]["w"] == design.figures["recharge_ron_w_um"]
    assert design.devices["Mrch"]["l"] == 0.5
    sizing.check_ratio(design.figures["recharge_ron_ohm_ss_hot"], simulated_ron)


# DETECTOR OPERATING POINT AGAINST NGSPICE

REST_CORNER = "ss_cold"
REST_TOLERANCE = 0.06  # V; the landed detector's estimate was 0.3 V off

REPLICA_DECK = """* detector replica at IBIAS, {kit} {corner}
{models}
.temp {temp}
Xref vref vref 0 0 {model} w={w} l={l} nf={nf}
Ibias 0 vref {ibias}
.control
set num_threads=1
op
echo "vref_v = $&v(vref)"
.endc
.end
"""


@pytest.mark.parametrize("hand,simulated,passes", [
    (0.80, 0.7401, True), (0.80, 0.7399, False), (0.7399, 0.80, False), (0.7401, 0.80, True),
])
def test_check_difference_limit(hand, simulated, passes):
    if passes:
        assert sizing.check_difference(hand, simulated, 0.06) == pytest.approx(hand - simulated)
    else:
        with pytest.raises(SizingError, match="more than 0.06"):
            sizing.check_difference(hand, simulated, 0.06)


@pytest.mark.parametrize("hand,simulated,tolerance", [
    (0.8, float("nan"), 0.06), (float("inf"), 0.8, 0.06), (0.8, 0.8, 0.0), (0.8, 0.8, -0.1),
])
def test_check_difference_rejects_unusable_values(hand, simulated, tolerance):
    with pytest.raises(SizingError, match="cannot compare"):
        sizing.check_difference(hand, simulated, tolerance)


@pytest.fixture(scope="module")
def simulated_rest(design, tmp_path_factory):
    replica = design.devices["Mref"]
    return thick_nmos_figure(tmp_path_factory, REPLICA_DECK, REST_CORNER, "vref_v", w=replica["w"], l=replica["l"],
                             nf=replica["nf"], ibias=design.figures["ibias_ua"] * 1e-6)


def test_detector_rest_hand_figure_against_ngspice(design, simulated_rest):
    assert design.devices["Mref"]["w"] == design.devices["Mdet"]["w"] * sizing.REPLICA_RATIO
    hand = design.figures[f"detector_rest_v_{REST_CORNER}"]
    sizing.check_difference(hand, simulated_rest, REST_TOLERANCE)


def test_sizing_prints_the_detector_at_every_corner(design):
    text = "\n".join(design.lines)
    for corner in sizing.limits_corners("sky130", ROOT):
        assert re.search(rf"^  {corner}: det_g rests at .* armed [0-9.]+ uA, overdrive ", text, re.MULTILINE), corner
        assert f"detector_overdrive_v_{corner}" in design.figures, corner
    assert "armed bias current" in text


def test_vref_capacitor_is_drawn_only_where_the_kit_asks_for_it(monkeypatch):
    sg = sizing.size("sg13g2", ROOT)
    cap = sg.devices["Mvrefcap"]
    # By hand: 7.43 nm of oxide give 4.65 fF/um2, so 200 fF need 43 um2, 5.4 um at 8 um.
    assert cap["l"] == sizing.VREF_CAP_L
    assert cap["w"] * cap["l"] * 3.45e-11 / 7.43e-9 * 1e3 == pytest.approx(200, rel=0.01)
    assert "Mvrefcap" not in sizing.size("sky130", ROOT).devices
    text = schematic.render("sg13g2", sg.devices)
    assert "XMvrefcap VDDH vref VDDH VDDH" in text
    assert "Mvrefcap" not in schematic.render("sky130", sizing.size("sky130", ROOT).devices)


@pytest.mark.parametrize("table", [{"vref_cap_ff": -0.001}, {"vref_cap_ff": "200f"}, {"vref_cap_ff": True}, {}])
def test_unusable_vref_capacitor_fails(monkeypatch, table):
    with_sizing(monkeypatch, {"recharge_dummy_share": 1.0, **table})
    with pytest.raises(SizingError, match="vref_cap_ff"):
        sizing.size("sky130", ROOT)

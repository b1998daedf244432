import os
import re
import shutil

import pytest

from tauquench import kits
from tauquench.kits import KitError
from tauquench.spad.measure import run_ngspice

KITS = ("sky130", "sg13g2")
ROLES = {"thick_nmos", "thick_pmos", "core_nmos", "core_pmos"}
SUPPLIES = {"vddh", "vddl"}


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the installed kits"
    return root


def kit_keys(name):
    kit = kits.load(name, pdk_root="/kit-root-not-read", check_paths=False)
    return [key for key, _ in kit.paths()]


def magic_types(tech_file):
    text = tech_file.read_text()
    section = re.search(r"^types\n(.*?)^end", text, re.MULTILINE | re.DOTALL)
    assert section, f"{tech_file} has no types section"
    names = set()
    for line in section.group(1).splitlines():
        parts = line.split()
        if len(parts) == 2 and not line.lstrip().startswith("#"):
            names.update(parts[1].split(","))
    return names


# LOADING

@pytest.mark.parametrize("name", KITS)
def test_kit_loads_with_every_file_present(name, pdk_root):
    kit = kits.load(name)
    assert str(kit.pdk_root) == pdk_root
    for key, path in kit.paths():
        assert path.is_file(), f"{key} -> {path}"


def test_unknown_kit_names_the_known_kits():
    with pytest.raises(KitError) as caught:
        kits.load("nokit")
    message = str(caught.value)
    assert "nokit" in message
    for name in KITS:
        assert name in message


def test_kit_name_cannot_leave_the_map_directory():
    with pytest.raises(KitError, match="unknown kit"):
        kits.load("../kits/sky130")


@pytest.mark.parametrize("name,key", [(name, key) for name in KITS for key in kit_keys(name)])
def test_missing_kit_file_names_key_and_path(name, key, tmp_path):
    reference = kits.load(name, pdk_root=tmp_path, check_paths=False)
    missing = None
    for entry, path in reference.paths():
        if entry == key:
            missing = path
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")

    with pytest.raises(KitError) as caught:
        kits.load(name, pdk_root=tmp_path)
    message = str(caught.value)
    assert key in message
    assert str(missing) in message
    assert message.count("->") == 1


@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_fails(value, monkeypatch):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.load("sg13g2")


def test_garbled_kit_map_fails(tmp_path, monkeypatch):
    for name in KITS:
        shutil.copy(kits.KIT_DIR / f"{name}.toml", tmp_path)
    (tmp_path / "broken.toml").write_text('name = "broken"\n[devices\n')
    monkeypatch.setattr(kits, "KIT_DIR", tmp_path)
    with pytest.raises(KitError, match="does not parse"):
        kits.load("broken", check_paths=False)


def test_unknown_supply_rating_and_role_fail():
    kit = kits.load("sg13g2", pdk_root="/kit-root-not-read", check_paths=False)
    with pytest.raises(KitError, match="vddx"):
        kit.supply("vddx")
    with pytest.raises(KitError, match="medium"):
        kit.rating("medium")
    with pytest.raises(KitError, match="bipolar"):
        kit.model("bipolar")


# SCHEMA

def test_sg13g2_environment(pdk_root):
    env = kits.load("sg13g2").env()
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == pdk_root


def test_both_maps_share_the_schema():
    tables = {name: kits.load(name, pdk_root="/kit-root-not-read", check_paths=False).table
              for name in KITS}
    sky130, sg13g2 = tables["sky130"], tables["sg13g2"]

    assert set(sky130["devices"]) == set(sg13g2["devices"]) == ROLES
    for role in ROLES:
        assert set(sky130["devices"][role]) == set(sg13g2["devices"][role]), role
    assert set(sky130["supplies"]) == set(sg13g2["supplies"]) == SUPPLIES
    for supply in SUPPLIES:
        assert set(sky130["supplies"][supply]) == set(sg13g2["supplies"][supply]) == {"nominal", "min", "max"}
    assert set(sky130["ratings"]) == set(sg13g2["ratings"]) == {"thick", "core"}
    assert set(sky130["magic"]["layers"]) == set(sg13g2["magic"]["layers"])
    assert set(sky130["gds"]["layers"]) == set(sg13g2["gds"]["layers"])
    assert set(sky130["models"]["corners"]) == set(sg13g2["models"]["corners"])


def test_sg13g2_devices_supplies_and_ratings():
    kit = kits.load("sg13g2", pdk_root="/kit-root-not-read", check_paths=False)
    assert [kit.model(role) for role in ("thick_nmos", "thick_pmos", "core_nmos", "core_pmos")] == [
        "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]
    assert kit.device("thick_nmos")["l_min_rated"] == 0.6
    assert kit.device("thick_pmos")["l_min_rated"] == 0.5
    assert kit.supply("vddh") == {"nominal": 3.0, "min": 2.7, "max": 3.3}
    assert kit.supply("vddl") == {"nominal": 1.2, "min": 1.08, "max": 1.32}
    assert kit.rating("thick") == 3.3
    assert kit.rating("core") == kit.supply("vddl")["max"]
    for role in ("thick_nmos", "thick_pmos"):
        device = kit.device(role)
        assert device["l_min"] <= device["l_min_rated"]


def test_sky130_thick_devices_rated_at_minimum_length():
    kit = kits.load("sky130", pdk_root="/kit-root-not-read", check_paths=False)
    for role in ("thick_nmos", "thick_pmos"):
        assert kit.device(role)["l_min_rated"] == kit.device(role)["l_min"] == 0.5
    assert kit.rating("core") == kit.supply("vddl")["max"]


# AGAINST THE KIT FILES

@pytest.mark.parametrize("name", KITS)
def test_corner_sections_exist_in_the_libraries(name, pdk_root):
    kit = kits.load(name)
    models = kit.table["models"]
    libraries = [models[key] for key in ("lib", "lib_hv", "lib_lv") if models.get(key)]
    assert libraries
    for library in libraries:
        sections = set(re.findall(r"^\.lib\s+(\S+)", kit.path(library).read_text(), re.IGNORECASE | re.MULTILINE))
        for corner, section in models["corners"].items():
            assert section in sections, f"{library} has no section {section} for corner {corner}"


def test_sg13g2_minimum_lengths_match_the_model_header(pdk_root):
    kit = kits.load("sg13g2")
    header = kit.path(kit.table["models"]["lib_hv"]).read_text()
    ranges = dict((kind, float(low)) for low, kind in
                  re.findall(r"L = \(([\d.]+) - [\d.]+\)um\s+(nmos|pmos)", header))
    assert ranges == {"nmos": kit.device("thick_nmos")["l_min"], "pmos": kit.device("thick_pmos")["l_min"]}
    assert re.search(r"Maximum drain-source voltage:\s+3\.3\b", header)


@pytest.mark.parametrize("name", KITS)
def test_magic_names_exist_in_the_technology(name, pdk_root):
    kit = kits.load(name)
    types = magic_types(kit.path(kit.table["drc"]["magic_tech"]))
    for key, layer in kit.table["magic"]["layers"].items():
        if layer:
            assert layer in types, f"{name} magic layer {key} = {layer}"
    extract = kit.path(kit.table["drc"]["magic_tech"]).read_text()
    extract_files = sorted(kit.path(kit.table["drc"]["magic_tech"]).parent.glob("*extract*.tech"))
    for file in extract_files:
        extract += file.read_text()
    for role in ROLES:
        assert kit.device(role)["magic"] in extract, f"{name} {role}"


OP_DECK = """{name} thick-device operating point
{libraries}
vdrain drain 0 {vdd}
vsource_p source_p 0 {vdd}
xn drain drain 0 0 {nmos} w={width} l={nmos_length}
xp 0 0 source_p source_p {pmos} w={width} l={pmos_length}
.control
set num_threads=1
op
print i(vdrain) i(vsource_p)
quit
.endc
.end
"""


@pytest.mark.parametrize("name", KITS)
def test_thick_device_models_load_in_ngspice(name, pdk_root, tmp_path):
    kit = kits.load(name)
    models = kit.table["models"]
    corner = models["corners"]["tt"]
    if name == "sg13g2":
        libraries = f".lib {kit.path(models['lib_hv'])} {corner}"
        shutil.copy(kit.path(models["spiceinit"]), tmp_path / ".spiceinit")
        unit = "u"
    else:
        libraries = f".lib {kit.path(models['lib'])} {corner}"
        unit = ""
    nmos, pmos = kit.device("thick_nmos"), kit.device("thick_pmos")
    deck = tmp_path / "op.spice"
    deck.write_text(OP_DECK.format(
        name=name, libraries=libraries, vdd=kit.supply("vddh")["nominal"],
        nmos=nmos["model"], pmos=pmos["model"], width=f"1{unit}",
        nmos_length=f"{nmos['l_min_rated']}{unit}", pmos_length=f"{pmos['l_min_rated']}{unit}"))

    log = run_ngspice(deck, env=kit.env())
    currents = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", log, re.MULTILINE))
    assert set(currents) == {"vdrain", "vsource_p"}, log
    # Diode-connected devices of W = 1 um at nominal VDDH conduct well above 20 uA
    assert -5e-3 < float(currents["vdrain"]) < -20e-6
    assert -5e-3 < float(currents["vsource_p"]) < -20e-6

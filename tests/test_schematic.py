from pathlib import Path

import jinja2
import pytest

from tauquench import kits
from tauquench.blocks.quench import schematic, sizing

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = ".subckt quench_frontend ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL VSS"
CORE_NETS = {"ls_a", "ls_b", "OUT", "VDDL", "VSS"}
CORE_DEVICES = {"Mlspa", "Mlspb", "Moutp", "Moutn"}


@pytest.fixture(scope="module")
def sizes():
    return sizing.size("sky130", ROOT).devices


@pytest.fixture(scope="module")
def netlist(sizes):
    return schematic.render("sky130", sizes)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_subckt_line(netlist):
    lines = netlist.splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [SUBCKT]
    assert lines[-1] == ".ends quench_frontend"


def test_every_instance_is_a_sized_kit_device(netlist, sizes):
    kit = kits.load("sky130")
    models = {kit.model(role) for role in schematic.ROLES}
    found = instances(netlist)
    assert sorted(fields[0][1:] for fields in found) == sorted(sizes)
    for fields in found:
        assert len(fields) == 9, fields[0]
        name, pins, model, values = fields[0][1:], fields[1:5], fields[5], fields[6:]
        assert model in models, name
        assert [value.split("=")[0] for value in values] == ["w", "l", "nf"], name
        w, l, nf = (float(value.split("=")[1]) for value in values)
        assert (w, l, nf) == (sizes[name]["w"], sizes[name]["l"], sizes[name]["nf"]), name
        assert all(pin and "=" not in pin for pin in pins), name


def test_missing_size_fails(sizes):
    partial = {name: values for name, values in sizes.items() if name != "Mrch"}
    with pytest.raises(jinja2.UndefinedError):
        schematic.render("sky130", partial)


def test_unknown_kit_fails(sizes):
    with pytest.raises(kits.KitError, match="nokit"):
        schematic.render("nokit", sizes)


def test_thick_and_core_devices(netlist):
    kit = kits.load("sky130")
    thick = {kit.model("thick_nmos"), kit.model("thick_pmos")}
    core = {kit.model("core_nmos"), kit.model("core_pmos")}
    core_found = set()
    for fields in instances(netlist):
        name, pins, model = fields[0][1:], set(fields[1:5]), fields[5]
        if pins - CORE_NETS:
            assert model in thick, f"{name} touches {sorted(pins - CORE_NETS)} but is {model}"
        if model in core:
            core_found.add(name)
    assert core_found == CORE_DEVICES

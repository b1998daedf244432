import copy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tauquench import kits
from tauquench.rules import ring

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "ring"
FRONT_END = ROOT / "build" / "sky130" / "layout" / "quench_frontend.gds"


def run(capsys, kit, *files):
    status = ring.main(["--kit", kit, *[str(file) for file in files]])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def with_table(monkeypatch, change):
    kit = kits.load("sky130", pdk_root="/kit-root-not-read", check_paths=False)
    kit.table = copy.deepcopy(kit.table)
    change(kit.table)
    monkeypatch.setattr(ring.kits, "load", lambda *args, **options: kit)


# PASSING CASES

@pytest.mark.parametrize("kit, case, gates", [
    ("sky130", "closed", 2),
    ("sky130", "thin_outside", 2),
    ("sky130", "tub", 2),
    ("sky130", "strip", 4),
    ("sg13g2", "closed", 2),
])
def test_gates_inside_closed_double_rings_pass(capsys, kit, case, gates):
    path = CASES / kit / f"{case}.gds"
    status, text = run(capsys, kit, path)
    assert status == 0, text
    assert text == f"ring {path}: pass, {gates} thick gates inside closed double rings\n"


def test_cell_without_thick_gate_passes_and_says_so(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "thin_only.gds")
    assert status == 0
    assert "pass, 0 thick gates" in text


# FAILING CASES

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_gap_in_p_ring_is_named(capsys, kit):
    status, text = run(capsys, kit, CASES / kit / "open_p.gds")
    assert status == 1
    assert "fail, 2 of 2 thick gates not inside closed double rings" in text
    assert ("gap in p+ ring (VSS) from 3.500, -1.000 to 3.500, 1.000 around thick gates at 0.000, 0.000 (2 gates)"
            in text)
    assert "n+ ring" not in text


def test_gap_in_n_ring_is_named(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "open_n.gds")
    assert status == 1
    assert "gap in n+ ring (VDDH) from -1.000, 5.000 to 1.000, 5.000" in text
    assert "p+ ring" not in text


def test_single_p_ring_lacks_the_n_ring(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "p_only.gds")
    assert status == 1
    assert "no closed n+ ring (VDDH) around thick gates at 0.000, 0.000 (2 gates)" in text
    assert "p+ ring" not in text


def test_device_outside_the_rings_is_named(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "outside.gds")
    assert status == 1
    assert "fail, 2 of 4 thick gates" in text
    assert "no closed p+ ring (VSS) around thick gates at 12.000, 0.000 (2 gates)" in text
    assert "no closed n+ ring (VDDH) around thick gates at 12.000, 0.000 (2 gates)" in text
    assert "0.000, 0.000" not in text


def test_ring_on_another_net_is_not_tied(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "wrong_net.gds")
    assert status == 1
    assert ("closed p+ ring from -3.500, -3.500 to 3.500, 3.500 not tied to VSS (its net carries VDDL)"
            " around thick gates at 0.000, 0.000" in text)


def test_every_file_is_judged_and_one_failure_fails_the_run(capsys):
    status, text = run(capsys, "sky130", CASES / "sky130" / "open_p.gds", CASES / "sky130" / "closed.gds")
    assert status == 1
    assert "open_p.gds: fail" in text and "closed.gds: pass" in text


# INPUTS THE RULE CANNOT JUDGE

@pytest.mark.parametrize("name, message", [
    ("empty.gds", "fail, empty file"),
    ("no_cell.gds", "fail, no top cell"),
    ("garbled.gds", "fail, not a readable GDS"),
    ("missing.gds", "fail, no such file"),
])
def test_unreadable_input_fails(capsys, name, message):
    path = CASES / "sky130" / name
    status, text = run(capsys, "sky130", path)
    assert status == 1
    assert f"ring {path}: {message}" in text


def test_empty_top_cell_fails(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    status, text = run(capsys, "sky130", path)
    assert status == 1
    assert "top cell blank is empty" in text


def test_unknown_kit_fails(capsys):
    status, text = run(capsys, "nokit", CASES / "sky130" / "closed.gds")
    assert status == 1
    assert "unknown kit 'nokit'" in text
    assert "pass" not in text


@pytest.mark.parametrize("change, message", [
    (lambda table: table["gds"]["layers"].pop("metal3"), "no GDS layer for metal3"),
    (lambda table: table["gds"]["layers"].update(hvi=[]), "no GDS layer for hvi"),
    (lambda table: table.pop("ring_rule"), "no [ring_rule] table"),
    (lambda table: table["ring_rule"].update(ptap="tap psdm"), "ptap is not a layer expression"),
    (lambda table: table["layout"].pop("ground"), "names no ground net"),
])
def test_incomplete_kit_map_fails(capsys, monkeypatch, change, message):
    with_table(monkeypatch, change)
    status, text = run(capsys, "sky130", CASES / "sky130" / "closed.gds")
    assert status == 1
    assert message in text
    assert "pass" not in text


# COMMAND LINE AND BUILT LAYOUT

def test_module_runs_from_the_command_line():
    path = CASES / "sky130" / "open_p.gds"
    result = subprocess.run([sys.executable, "-m", "tauquench.rules.ring", "--kit", "sky130", str(path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode == 1
    assert "gap in p+ ring (VSS) from 3.500, -1.000 to 3.500, 1.000" in result.stdout


@pytest.mark.skipif(not FRONT_END.is_file(), reason="no built front end; make build/sky130/layout/quench_frontend.gds")
def test_built_front_end_passes(capsys):
    status, text = run(capsys, "sky130", FRONT_END)
    assert status == 0, text
    assert "pass" in text

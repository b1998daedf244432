import subprocess
import sys
from pathlib import Path

import pytest

from tauquench.blocks.quench import schematic, sizing
from tauquench.rules import pins

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "pins"
FRONT_END = ["ANODE", "OUT", "HOLD0", "HOLD1", "IBIAS", "VDDH", "VDDL", "VSS"]


def run(capsys, *files):
    status = pins.main(["--cell", "quench_frontend", *[str(file) for file in files]])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def verdict(text):
    return [line for line in text.splitlines() if line.startswith("pins quench_frontend:")]


# READING

def test_schematic_netlist_gives_the_front_end_pins():
    netlist = schematic.render("sky130", sizing.size("sky130", ROOT).devices)
    assert pins.parse(netlist, "quench_frontend") == FRONT_END


def test_continuations_comments_and_parameters_are_read():
    assert pins.read(CASES / "continued.spice", "quench_frontend") == FRONT_END


def test_parameters_after_the_pins_are_not_pins():
    text = ".subckt cell A B C w=1 l = 0.5\n.ends\n"
    assert pins.parse(text, "cell") == ["A", "B", "C"]
    assert pins.parse(text.replace("w=1", "params: w=1"), "CELL") == ["A", "B", "C"]


# PASSING CASES

@pytest.mark.parametrize("second", ["frontend.spice", "continued.spice"])
def test_equal_lists_pass(capsys, second):
    status, text = run(capsys, CASES / "frontend.spice", CASES / second)
    assert status == 0, text
    assert text.splitlines() == [
        f"pins {CASES / 'frontend.spice'}: {' '.join(FRONT_END)}",
        f"pins {CASES / second}: {' '.join(FRONT_END)}",
        "pins quench_frontend: pass, the same 8 pins in the same order in 2 files",
    ]


def test_compare_agrees_on_equal_lists():
    assert pins.compare(FRONT_END, list(FRONT_END), ("sky130", "sg13g2")) is None


# DIFFERENCES

def test_swapped_pair_fails_and_names_both_positions(capsys):
    status, text = run(capsys, CASES / "frontend.spice", CASES / "swapped.spice")
    assert status == 1
    assert verdict(text) == ["pins quench_frontend: fail, swapped.spice differs from frontend.spice at position 2: "
                             "OUT on frontend.spice, HOLD0 on swapped.spice (OUT and HOLD0 swapped, positions 2 and 3)"]


@pytest.mark.parametrize("first, second, note", [
    (FRONT_END, [pin for pin in FRONT_END if pin != "IBIAS"], "IBIAS missing on sg13g2"),
    ([pin for pin in FRONT_END if pin != "IBIAS"], FRONT_END, "IBIAS missing on sky130"),
])
def test_missing_pin_fails_on_either_side(first, second, note):
    found = pins.compare(first, second, ("sky130", "sg13g2"))
    assert found.startswith("position 5: ")
    assert found.endswith(f"({note})")


@pytest.mark.parametrize("order", [1, -1])
def test_missing_pin_in_a_file_fails_in_both_orders(capsys, order):
    status, text = run(capsys, *[CASES / "frontend.spice", CASES / "no_bias.spice"][::order])
    assert status == 1
    assert len(verdict(text)) == 1
    assert "position 5: " in verdict(text)[0]
    assert "(IBIAS missing on no_bias.spice)" in verdict(text)[0]


def test_extra_pin_fails(capsys):
    status, text = run(capsys, CASES / "frontend.spice", CASES / "extra.spice")
    assert status == 1
    assert verdict(text) == ["pins quench_frontend: fail, extra.spice differs from frontend.spice at position 9: "
                             "no pin on frontend.spice, VSUB on extra.spice (VSUB missing on frontend.spice)"]


def test_renamed_pin_names_both_sides():
    renamed = ["IREF" if pin == "IBIAS" else pin for pin in FRONT_END]
    assert pins.compare(FRONT_END, renamed, ("sky130", "sg13g2")) == (
        "position 5: IBIAS on sky130, IREF on sg13g2 (IBIAS missing on sg13g2, IREF missing on sky130)")


def test_pin_names_differing_in_case_fail():
    lower = [pin.lower() for pin in FRONT_END]
    assert pins.compare(FRONT_END, lower, ("sky130", "sg13g2")).startswith("position 1: ANODE on sky130, anode on")


def test_every_file_is_compared_with_the_first(capsys):
    status, text = run(capsys, CASES / "frontend.spice", CASES / "continued.spice", CASES / "swapped.spice")
    assert status == 1
    assert "swapped.spice differs from frontend.spice at position 2" in verdict(text)[0]


# UNREADABLE INPUT

def test_missing_file_fails(capsys, tmp_path):
    absent = tmp_path / "sg13g2.spice"
    status, text = run(capsys, CASES / "frontend.spice", absent)
    assert status == 1
    assert f"pins {absent}: fail, no such file" in text
    assert verdict(text) == [f"pins quench_frontend: fail, {absent} could not be read"]


@pytest.mark.parametrize("case, reason", [
    ("other_cell", "no .subckt quench_frontend"),
    ("empty", "no .subckt quench_frontend"),
    ("twice", ".subckt quench_frontend is defined 2 times (line 2, line 6)"),
    ("no_ends", "line 2: .subckt quench_frontend has no .ends"),
    ("no_pins", "line 2: .subckt quench_frontend has no pins"),
    ("stray_continuation", "line 1: continuation with nothing to continue"),
    ("bad_continuation", "lines 2 to 3: cannot read the pin 'IBIAS,'"),
    ("pin_after_parameter", "line 2: 'VSS' follows the parameters"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_garbled_netlist_or_netlist_without_the_cell_fails(capsys, case, reason, order):
    path = CASES / f"{case}.spice"
    status, text = run(capsys, *[CASES / "frontend.spice", path][::order])
    assert status == 1
    assert f"pins {path}: fail, {reason}" in text
    assert f"{case}.spice could not be read" in verdict(text)[0]


def test_two_unreadable_files_fail(capsys, tmp_path):
    status, text = run(capsys, tmp_path / "a.spice", tmp_path / "b.spice")
    assert status == 1
    assert "pass" not in text


@pytest.mark.parametrize("text, reason", [
    (".subckt cell A B\n.subckt inner C\n.ends\n", "line 1: .subckt cell has no .ends"),
    (".subckt cell A B\n.ends other\n", "line 2: .ends other closes .subckt cell"),
    (".ends\n", "line 1: .ends without .subckt"),
    (".subckt cell A B A\n.ends\n", "line 1: pin A is named twice"),
    (".subckt cell A B w=\n.ends\n", "line 1: cannot read the parameter 'w='"),
])
def test_garbled_cards_fail(text, reason):
    with pytest.raises(pins.PinError, match=f"^{reason}$".replace(".", r"\.")):
        pins.parse(text, "cell")


def test_binary_file_fails(capsys, tmp_path):
    binary = tmp_path / "netlist.spice"
    binary.write_bytes(bytes(range(256)))
    status, text = run(capsys, CASES / "frontend.spice", binary)
    assert status == 1
    assert f"pins {binary}: fail, cannot read the file" in text


# COMMAND LINE

def test_command_line_exit_status():
    command = [sys.executable, "-m", "tauquench.rules.pins", "--cell", "quench_frontend"]
    same = subprocess.run(command + [str(CASES / "frontend.spice")] * 2, capture_output=True, text=True, cwd=ROOT)
    differ = subprocess.run(command + [str(CASES / "frontend.spice"), str(CASES / "swapped.spice")],
                            capture_output=True, text=True, cwd=ROOT)
    assert same.returncode == 0, same.stdout + same.stderr
    assert differ.returncode == 1
    assert "swapped, positions 2 and 3" in differ.stdout


def test_one_file_is_not_a_comparison(capsys):
    with pytest.raises(SystemExit) as raised:
        pins.main(["--cell", "quench_frontend", str(CASES / "frontend.spice")])
    assert raised.value.code == 2

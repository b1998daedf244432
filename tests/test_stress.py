import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tauquench import kits
from tauquench.benches import render, stress
from tauquench.blocks.quench import sizing

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ".param vdd=1.8 vddh=3.3 vex=1.0\n"
STRESS_AT = 500e-9  # s, inside every run of the photon deck
THICK = "sky130_fd_pr__nfet_g5v0d10v5"
THICK_P = "sky130_fd_pr__pfet_g5v0d10v5"
CORE = "sky130_fd_pr__nfet_01v8"
CORE_P = "sky130_fd_pr__pfet_01v8"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# Every kit device becomes a pair of resistors, so that no kit model is needed.
MODELS = "".join(f"""
.subckt {model} d g s b w=1 l=1 nf=1
r1 d s 1g
r2 g s 1g
.ends
""" for model in (THICK, THICK_P, CORE, CORE_P))

STANDIN = """
.subckt spad_standin CATHODE ANODE TRIG
vbreakdown CATHODE avl 0
r1 avl 0 1meg
.ends
"""


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130", pdk_root="unused", check_paths=False)


@pytest.fixture(scope="module")
def sizes(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizes") / "sizes.json"
    sizing.write(sizing.size("sky130", ROOT), path)
    return json.loads(path.read_text())


def device(name, model, drain, gate, source, length=0.5):
    """A device on nets of its own, each driven from VSS to its level for 40 ps at STRESS_AT."""
    return {"name": name, "model": model, "levels": (drain, gate, source), "length": length}


def cell(devices, extra="") -> str:
    """The stand-in cell: kit devices whose terminals are driven by pulse sources inside it."""
    lines = [".subckt quench_frontend ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL VSS",
             "ranode ANODE VSS 1meg", "rout OUT VSS 1meg", "ribias IBIAS VSS 1meg"]
    for item in devices:
        nets = []
        for terminal, level in zip("dgs", item["levels"]):
            if isinstance(level, str):
                nets.append(level)
                continue
            net = f"{terminal}_{item['name'].lower()}"
            nets.append(net)
            lines.append(f"v{net} {net} VSS pwl(0 0 {STRESS_AT:g} 0 {STRESS_AT + 10e-12:g} {level:g} "
                         f"{STRESS_AT + 50e-12:g} {level:g} {STRESS_AT + 60e-12:g} 0)")
        lines.append(f"X{item['name']} {' '.join(nets)} VSS {item['model']} w=1 l={item['length']:g} nf=1")
    lines.append(extra)
    lines.append(".ends quench_frontend")
    return "\n".join(lines) + "\n"


def simulate(folder: Path, deck: str, netlist: str) -> None:
    """Runs a rendered deck on the stand-in cell in folder, as signoff would with cells.spice."""
    title, body = deck.split("\n", 1)
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(title + "\n" + SUPPLIES + MODELS + STANDIN + ".include cells.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert not [line for line in errors if "stress" in line.lower()], errors


def post(folder: Path, capsys, netlist: Path | None = None, schematic: Path | None = None) -> tuple:
    """Exit status, figures and other lines of the post script on one run folder."""
    argv = ["--kit", "sky130", "--cell", "quench_frontend", "--folder", str(folder)]
    if netlist is not None:
        argv += ["--netlist", str(netlist)]
    if schematic is not None:
        argv += ["--schematic", str(schematic)]
    status = stress.main(argv)
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.out, flags=re.MULTILINE)}
    return status, figures, output.out + output.err


def photon_run(tmp_path, sizes, devices, capsys, extra=""):
    netlist = cell(devices, extra)
    simulate(tmp_path, render.render("sky130", sizes, "photon", netlist), netlist)
    return post(tmp_path, capsys)


# EACH MAXIMUM, JUST PAST AND JUST BELOW

# Each case puts one terminal pair furthest apart: a gate at 5.51 V over a source at 0 and a drain at
# 2.755 V is a |Vgs| of 5.51 V with |Vgd| and |Vds| of 2.755 V.
CASES = [
    ("vgs", "gate", "source", lambda v: (v / 2, v, 0.0)),
    ("vgd", "gate", "drain", lambda v: (0.0, v, v / 2)),
    ("vds", "drain", "source", lambda v: (v, v / 2, 0.0)),
]


@needs_ngspice
@pytest.mark.parametrize("kind,first,second,levels", CASES, ids=[case[0] for case in CASES])
@pytest.mark.parametrize("model,figure,limit", [(THICK, "stress_thick_v", 5.5), (CORE, "stress_core_v", 1.98)],
                         ids=["thick", "core"])
def test_one_device_just_past_each_maximum(tmp_path, sizes, capsys, kind, first, second, levels, model, figure,
                                           limit):
    level = limit + 0.01
    status, figures, text = photon_run(tmp_path, sizes, [device("M1", model, *levels(level))], capsys)
    assert status == 0, text
    assert figures[figure] == pytest.approx(level, abs=1e-4)
    assert figures[figure] > limit
    worst = next(line for line in text.splitlines() if line.startswith(f"stress worst {figure.split('_')[1]}"))
    assert f"|{kind.capitalize()}| {level:.4f} V between {first} {first[0]}_m1 and {second} {second[0]}_m1" in worst
    assert "run hold00 at 500.0" in worst


@needs_ngspice
@pytest.mark.parametrize("model,figure,limit", [(THICK, "stress_thick_v", 5.5), (CORE, "stress_core_v", 1.98)],
                         ids=["thick", "core"])
def test_one_device_just_below_the_maximum(tmp_path, sizes, capsys, model, figure, limit):
    level = limit - 0.01
    status, figures, _ = photon_run(tmp_path, sizes, [device("M1", model, level, 0.0, 0.0)], capsys)
    assert status == 0
    assert figures[figure] == pytest.approx(level, abs=1e-4)
    assert figures[figure] <= limit


@needs_ngspice
@pytest.mark.parametrize("levels,worst", [((4.0, 4.2), "MB"), ((4.2, 4.0), "MA")])
def test_the_worst_device_in_either_order(tmp_path, sizes, capsys, levels, worst):
    devices = [device("MA", THICK, levels[0], 0.0, 0.0), device("MB", THICK_P, levels[1], 0.0, 0.0),
               device("MC", CORE, 1.2, 0.0, 0.0), device("MD", CORE_P, 0.0, 1.5, 0.0)]
    status, figures, text = photon_run(tmp_path, sizes, devices, capsys)
    assert status == 0
    assert figures["stress_thick_v"] == pytest.approx(4.2, abs=1e-4)
    assert figures["stress_core_v"] == pytest.approx(1.5, abs=1e-4)
    assert f"stress worst thick device: X{worst} " in text
    assert "stress worst core device: XMD " in text
    report = (tmp_path / stress.REPORT_FILE).read_text().splitlines()
    assert report[1].split()[0] == f"X{worst}"


@needs_ngspice
def test_ports_are_read_where_the_bench_ties_them(tmp_path, sizes, capsys):
    # Gate on VDDH and source on VSS (node 0): the supply's own 3.3 V, for the whole settled run.
    status, figures, text = photon_run(tmp_path, sizes, [device("MH", THICK, 1.0, "VDDH", "VSS")], capsys)
    assert status == 0
    assert figures["stress_thick_v"] == pytest.approx(3.3, abs=1e-4)
    assert "|Vgs| 3.3000 V between gate VDDH and source VSS" in text


@needs_ngspice
def test_extracted_names_and_swapped_terminals(tmp_path, sizes, capsys):
    # The deck takes its pairs from the schematic. The post reads the extracted cell, where the devices are
    # renumbered and may have drain and source swapped, and names them from the schematic.
    schematic = cell([device("M1", THICK, 2.0, 5.6, 0.0), device("M2", THICK_P, 1.0, 0.0, 0.0)])
    simulate(tmp_path, render.render("sky130", sizes, "photon", schematic), schematic)
    extracted = schematic.replace("XM1 d_m1 g_m1 s_m1 VSS", "X0 s_m1 g_m1 d_m1 VSS").replace("XM2 ", "X1 ")
    assert extracted.count("X0 s_m1") == 1 and "XM" not in extracted
    (tmp_path / "extracted.spice").write_text(extracted)
    status, figures, text = post(tmp_path, capsys, tmp_path / "extracted.spice", tmp_path / "cells.spice")
    assert status == 0
    assert figures["stress_thick_v"] == pytest.approx(5.6, abs=1e-4)
    assert "stress worst thick device: X0 (XM1) " in text
    assert "|Vgd| 5.6000 V between gate g_m1 and drain s_m1" in text
    report = (tmp_path / stress.REPORT_FILE).read_text().splitlines()
    assert [line.split()[:2] for line in report[1:]] == [["X0", "XM1"], ["X1", "XM2"]]


# LENGTH

@needs_ngspice
@pytest.mark.parametrize("length,count", [(0.49, 1), (0.5, 0)])
def test_thick_device_below_the_rated_length(tmp_path, sizes, capsys, length, count):
    devices = [device("M1", THICK, 1.0, 1.0, 0.0, length), device("M2", CORE, 1.0, 1.0, 0.0, 0.15)]
    status, figures, text = photon_run(tmp_path, sizes, devices, capsys)
    assert status == 0
    assert figures["stress_short_thick"] == count
    assert ("stress short thick device: XM1" in text) == bool(count)


def test_rated_length_in_either_length_unit(kit):
    for text, count in (("l=0.49", 1), ("l=4.9e-07", 1), ("l=0.49u", 1), ("l=490n", 1), ("l=0.5u", 0)):
        netlist = f".subckt quench_frontend A B VSS\nX0 A B VSS VSS {THICK} w=1 {text}\n.ends\n"
        found = stress.read_cell(netlist, "quench_frontend", kit)
        runs = {"r": {("b", "vss"): (1.0, 0.0, 0.0), ("b", "a"): (1.0, 0.0, 0.0), ("a", "vss"): (1.0, 0.0, 0.0)}}
        assert stress.evaluate(found, runs, kit).figures()["stress_short_thick"] == count, text


def test_sg13g2_rated_lengths():
    # The SG13G2 gate rating holds from 0.6 um (NMOS) and 0.5 um (PMOS); core devices have no rated length.
    kit = kits.load("sg13g2", pdk_root="unused", check_paths=False)
    netlist = """.subckt quench_frontend A B VSS
X0 A B VSS VSS sg13_hv_nmos ad=0.34p w=1u l=0.55u pre_layout=0
X1 A B VSS VSS sg13_hv_pmos w=1u l=0.5u
X2 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 A B VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends
"""
    found = stress.read_cell(netlist, "quench_frontend", kit)
    assert [device.length for device in found.devices] == pytest.approx([0.55, 0.5, 0.13, 0.6])
    runs = {"r": {("b", "vss"): (3.0, 0.0, 0.0), ("b", "a"): (1.0, 0.0, 0.0), ("a", "vss"): (1.0, 0.0, 0.0)}}
    result = stress.evaluate(found, runs, kit)
    assert [row.device.name for row in result.short()] == ["X0"]
    assert result.figures() == {"stress_thick_v": 3.0, "stress_core_v": 3.0, "stress_short_thick": 1}


# LARGEST MAGNITUDE OF A PAIR

def raw(names: list, rows: list, flags: str = "real", points: int | None = None, count: int | None = None) -> bytes:
    """A binary raw file as ngspice's write command makes it, with the header's counts open to change."""
    header = ["Title: * stress", "Date: Mon Dec 21 09:51:08  2026", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def extremes(folder: Path, rows: list) -> tuple:
    """High, low and time of the largest |V| of the one pair a b over rows of time, V(a) and V(b)."""
    (folder / stress.PAIRS_FILE).write_text("pairs 1\na b v(a) v(b)\nrun only stress_waves_only.raw\n")
    (folder / "stress_waves_only.raw").write_bytes(raw(["time", "v(a)", "v(b)"], rows))
    return stress.read_pairs(folder)["only"][("a", "b")]


@pytest.mark.parametrize("rows,expected", [
    ([(0, 0, 0), (1e-9, 2, 0), (2e-9, 1, 0), (3e-9, 2, 0), (4e-9, 0, 0)], (2, 0, 3e-9)),
    ([(0, 0, 0), (1e-9, 2.5, 0), (2e-9, 2, 0)], (2.5, 0, 1e-9)),
    ([(0, 0, 0), (1e-9, 2, 0), (2e-9, 2.5, 0)], (2.5, 0, 2e-9)),
    ([(0, 0, 0), (1e-9, 1, 0), (2e-9, 0, 2)], (1, -2, 2e-9)),
    ([(0, 0, 0), (1e-9, 0, 2), (2e-9, 1, 0)], (1, -2, 1e-9)),
    ([(0, 0, 0), (1e-9, 2, 0), (2e-9, 0, 1)], (2, -1, 1e-9)),
    ([(0, 0, 0), (1e-9, 2, 0), (2e-9, 0, 2)], (2, -2, 2e-9)),
    ([(0, 0, 0), (1e-9, 0, 2), (2e-9, 2, 0)], (2, -2, 2e-9)),
    ([(0, 1, 1), (1e-9, 1, 1)], (0, 0, 1e-9)),
], ids=["equal_maxima", "larger_first", "larger_second", "negative_larger_second", "negative_larger_first",
        "positive_larger", "equal_negative_second", "equal_positive_second", "flat"])
def test_time_of_the_largest_magnitude_is_its_last(tmp_path, rows, expected):
    assert extremes(tmp_path, rows) == pytest.approx(expected, abs=1e-15)


def test_ground_probe_and_one_vector_for_several_pairs(tmp_path):
    (tmp_path / stress.PAIRS_FILE).write_text(
        "pairs 3\nA VSS v(A) 0\nB VSS v(B) 0\nA B v(A) v(B)\nrun r1 stress_waves_r1.raw\nrun r2 stress_waves_r2.raw\n")
    (tmp_path / "stress_waves_r1.raw").write_bytes(raw(["time", "v(A)", "v(B)"], [(0, 1.5, -0.5), (1e-9, 0.5, 2.0)]))
    (tmp_path / "stress_waves_r2.raw").write_bytes(raw(["time", "v(B)", "v(A)"], [(0, 0.0, 0.0), (1e-9, -1.0, 3.0)]))
    runs = stress.read_pairs(tmp_path)
    assert list(runs) == ["r1", "r2"]
    assert runs["r1"] == {("a", "vss"): (1.5, 0.5, 0.0), ("b", "vss"): (2.0, -0.5, 1e-9),
                          ("a", "b"): (2.0, -1.5, 0.0)}
    assert runs["r2"] == {("a", "vss"): (3.0, 0.0, 1e-9), ("b", "vss"): (0.0, -1.0, 1e-9),
                          ("a", "b"): (4.0, 0.0, 1e-9)}


# RUNS THAT MUST FAIL

WAVES = "stress_waves_hold00.raw"


def write_run(folder: Path, netlist: str, table: str | None, waves: bytes | None) -> None:
    (folder / "cells.spice").write_text(netlist)
    if table is not None:
        (folder / stress.PAIRS_FILE).write_text(table)
    if waves is not None:
        (folder / WAVES).write_bytes(waves)


GOOD_CELL = f""".subckt quench_frontend A B VSS
X0 A B VSS VSS {THICK} ad=0.1 w=1 l=0.5
Cw0 A VSS 1f
X1 VSS A B VSS {CORE} w=1 l=0.15
.ends
"""
GOOD_TABLE = f"pairs 3\nB VSS v(B) 0\nB A v(B) v(A)\nA VSS v(A) 0\nrun hold00 {WAVES}\n"
NAMES = ["time", "v(B)", "v(A)"]
ROWS = [(0.0, 0.0, 0.0), (5e-7, 2.0, 1.0), (6e-7, -0.1, 1.4), (7e-7, 0.5, 3.0)]
GOOD_WAVES = raw(NAMES, ROWS)
SECOND = "run second stress_waves_second.raw\n"


def test_good_run_for_the_failures_below(tmp_path, capsys):
    write_run(tmp_path, GOOD_CELL, GOOD_TABLE, GOOD_WAVES)
    assert stress.read_pairs(tmp_path) == {"hold00": {("b", "vss"): (2.0, -0.1, 5e-07), ("b", "a"): (1.0, -2.5, 7e-07),
                                                      ("a", "vss"): (3.0, 0.0, 7e-07)}}
    status, figures, _ = post(tmp_path, capsys)
    assert status == 0
    assert figures == {"stress_thick_v": 3.0, "stress_core_v": 3.0, "stress_short_thick": 0}


@pytest.mark.parametrize("table,waves,message", [
    (None, GOOD_WAVES, "no stress_pairs.txt"),
    ("", GOOD_WAVES, "first line is not 'pairs N'"),
    (GOOD_TABLE.replace("pairs 3", "pairs three"), GOOD_WAVES, "first line is not 'pairs N'"),
    (GOOD_TABLE.replace("pairs 3", "pairs 0"), GOOD_WAVES, "first line is not 'pairs N'"),
    (GOOD_TABLE.split("run")[0], GOOD_WAVES, "wrote no run"),
    (GOOD_TABLE.replace("B A v(B) v(A)", "B A v(B)"), GOOD_WAVES, "line 3: expected two nets and two probes"),
    (GOOD_TABLE.replace("pairs 3", "pairs 4"), GOOD_WAVES, "line 5: expected two nets and two probes, got 'run"),
    ("pairs 3\nB VSS v(B) 0\n", GOOD_WAVES, "1 pairs where the first line announces 3"),
    (GOOD_TABLE.replace("A VSS v(A) 0", "b vss v(B) 0"), GOOD_WAVES, "line 4: pair b vss is listed twice"),
    (GOOD_TABLE.replace(f"run hold00 {WAVES}", "run hold00"), GOOD_WAVES, "line 5: expected 'run NAME FILE'"),
    (GOOD_TABLE + "hold01 stress_waves_hold01.txt\n", GOOD_WAVES, "line 6: expected 'run NAME FILE'"),
    (GOOD_TABLE + f"run hold00 {WAVES}\n", GOOD_WAVES, "line 6: run hold00 is named twice"),
    (GOOD_TABLE, None, f"no {WAVES} in .*: run hold00 wrote no waveforms"),
    (GOOD_TABLE + SECOND, GOOD_WAVES, "no stress_waves_second.raw in .*: run second wrote no waveforms"),
    (GOOD_TABLE, b"time v(B) v(A)\n0 0 0\n", "not a binary raw file"),
    (GOOD_TABLE, b"", "not a binary raw file"),
    (GOOD_TABLE, raw(["v(C)", "v(B)", "v(A)"], ROWS), "expected 3 real vectors from time"),
    (GOOD_TABLE, raw(NAMES, ROWS, flags="complex"), "expected 3 real vectors from time"),
    (GOOD_TABLE, raw(NAMES, [], points=0), "0 bytes of values for 3 vectors of 0 points"),
    (GOOD_TABLE, raw(NAMES, ROWS).replace(b"No. Points: 4", b"No. Points: x"), "no variable and point counts"),
    (GOOD_TABLE, raw(NAMES, ROWS)[:-8], "88 bytes of values for 3 vectors of 4 points"),
    (GOOD_TABLE, raw(NAMES, ROWS, count=4), "expected 4 real vectors from time, got time v\\(b\\) v\\(a\\)"),
    (GOOD_TABLE, raw(["time", "v(B)", "v(C)"], ROWS), "no column v\\(a\\), so the run has not all 3 pairs"),
    (GOOD_TABLE, raw(NAMES, [*ROWS[:2], (6e-7, float("nan"), 1.4), ROWS[3]]), "values that are not finite"),
    (GOOD_TABLE, raw(NAMES, [*ROWS[:3], (7e-7, 0.5, float("-inf"))]), "values that are not finite"),
    (GOOD_TABLE.replace("B A v(B) v(A)", "B X v(B) v(A)"), GOOD_WAVES, "has no pair b a"),
], ids=["missing", "empty", "garbled_header", "no_pairs", "no_run", "short_pair", "pairs_past_the_header",
        "truncated_pairs", "pair_twice", "short_run", "run_without_tag", "run_twice", "missing_waves",
        "second_run_missing", "text_waves", "empty_waves", "no_time", "complex", "no_time_point", "garbled_count",
        "short_body", "unnamed_vector", "run_without_all_pairs", "nan", "infinite", "other_netlist"])
def test_missing_or_garbled_pairs_fail(tmp_path, capsys, table, waves, message):
    write_run(tmp_path, GOOD_CELL, table, waves)
    status, figures, text = post(tmp_path, capsys)
    assert status == 1
    assert figures == {}
    assert re.search(message, text), text


@pytest.mark.parametrize("netlist,message", [
    (".subckt quench_frontend A B VSS\nCw0 A VSS 1f\n.ends\n", "has no device of kit sky130"),
    ("", "no .subckt quench_frontend"),
    (GOOD_CELL.replace(THICK, "nmos_model"), "X0 is a nmos_model, which is no device of kit sky130"),
    (GOOD_CELL.replace("l=0.5", "l=wide"), "cannot read the length of X0"),
    (GOOD_CELL.replace("l=0.5", "l=5m"), "is not a length in um"),
    (GOOD_CELL.replace("X0 A B VSS VSS", "X0 A B VSS"), "X0 has 3 terminals, expected 4"),
], ids=["no_devices", "no_cell", "unknown_model", "garbled_length", "wrong_unit", "three_terminals"])
def test_unreadable_netlist_fails(tmp_path, capsys, netlist, message):
    write_run(tmp_path, netlist, GOOD_TABLE, GOOD_WAVES)
    status, figures, text = post(tmp_path, capsys)
    assert status == 1
    assert figures == {}
    assert message in text, text


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / stress.PAIRS_FILE).write_text(GOOD_TABLE)
    (tmp_path / WAVES).write_bytes(GOOD_WAVES)
    status, figures, text = post(tmp_path, capsys)
    assert status == 1 and figures == {}
    assert "no netlist" in text


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["--kit", "sky130", "--cell", "quench_frontend"]) == 1
    assert "no run folder" in capsys.readouterr().err


# DECKS AND ROWS

def test_every_stress_deck_writes_its_probes_after_each_run(sizes):
    netlist = (ROOT / "build/sky130/spice/quench_frontend.spice")
    if not netlist.is_file():
        pytest.skip("the SKY130 schematic is not built")
    for bench in ("photon", "hold", "rearm", "startup"):
        deck = render.render("sky130", sizes, bench, netlist.read_text())
        runs = re.findall(r"^ *tran ", deck, flags=re.MULTILINE)
        sweeps = re.findall(r"^\* stress probes of run (\S+)$", deck, flags=re.MULTILINE)
        assert len(sweeps) == len(runs) and len(set(sweeps)) == len(sweeps), bench
        assert re.findall(r'^echo "run (\S+) stress_waves_\1.raw" >> stress_pairs.txt$', deck,
                          flags=re.MULTILINE) == sweeps, bench

        count = int(re.search(r'^echo "pairs (\d+)" > stress_pairs.txt$', deck, flags=re.MULTILINE)[1])
        rows = re.findall(r'^echo "(\S+) (\S+) (\S+) (\S+)" >> stress_pairs.txt$', deck, flags=re.MULTILINE)
        assert len(rows) == count and len({row[:2] for row in rows}) == count, bench
        probes = {probe for row in rows for probe in row[2:]} - {"0"}
        written = re.findall(r"^write stress_waves_(\S+).raw (.*)$", deck, flags=re.MULTILINE)
        assert [run for run, _ in written] == sweeps, bench
        for _, vectors in written:
            assert sorted(vectors.split()) == sorted(probes), bench
        assert ("v(HOLD0)" in probes) == (bench != "startup"), bench


def test_deck_without_a_netlist_has_no_stress_block(sizes):
    deck = render.render("sky130", sizes, "photon")
    assert "STRESS PAIRS" not in deck and stress.PAIRS_FILE not in deck and "write stress" not in deck


def test_stress_rows_hold_the_kit_map_ratings():
    for kit_name in kits.available():
        config = ROOT / "signoff" / f"{kit_name}.toml"
        table = tomllib.loads(config.read_text())
        kit = kits.load(kit_name, pdk_root="unused", check_paths=False)
        posts = {bench["name"]: bench.get("post", "") for bench in table.get("bench", [])}
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if not figure.startswith("stress_"):
                continue
            assert row["name"].startswith("stress_"), row["name"]
            assert f"tauquench.benches.stress --kit {kit_name} " in posts[bench], row["name"]
            if figure == "stress_short_thick":
                assert row["max"] == 0, row["name"]
            else:
                device_class = figure.removeprefix("stress_").removesuffix("_v")
                assert row["max"] == kit.rating(device_class), row["name"]

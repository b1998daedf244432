import copy
import json
import re
from pathlib import Path

import pytest

from tauquench.benches import render
from tauquench.benches.render import BenchError
from tauquench.blocks.quench import sizing

ROOT = Path(__file__).resolve().parents[1]
OUT_LOAD = "50f"


@pytest.fixture(scope="module")
def sizes(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizes") / "sizes.json"
    sizing.write(sizing.size("sky130", ROOT), path)
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def decks(sizes):
    return {bench: render.render("sky130", sizes, bench) for bench in render.BENCHES}


def settings(photon):
    """Text of each hold setting of the photon deck, by its code."""
    parts = re.split(r"^\* HOLD SETTING (\d\d)$", photon, flags=re.MULTILINE)
    return dict(zip(parts[1::2], parts[2::2]))


# RENDERING

def test_every_bench_renders(decks):
    assert set(decks) == {"photon", "static", "mismatch"}
    for bench, text in decks.items():
        assert text.startswith(f"* {bench} bench, sky130 quench_frontend"), bench
        assert "{{" not in text and "{%" not in text, bench
        assert text.rstrip().endswith(".end"), bench
        assert "set num_threads=1" in text, bench


def test_photon_deck_has_four_hold_settings(decks):
    blocks = settings(decks["photon"])
    assert list(blocks) == ["00", "01", "10", "11"]
    for code, block in blocks.items():
        assert f"alterparam hold0 = {code[1]}" in block, code
        assert f"alterparam hold1 = {code[0]}" in block, code
    assert decks["photon"].count("alterparam hold0") == 4


def test_photon_deck_has_one_second_photon_pass(decks):
    photon = decks["photon"]
    assert photon.count("* SECOND PHOTON") == 1
    assert "* SECOND PHOTON" in settings(photon)["00"]
    assert len(re.findall(r"^tran ", photon, flags=re.MULTILINE)) == 5
    assert photon.count('echo "second_edge') == 1


def test_photon_deck_names_every_dead_time(decks):
    for name in ("t_dead_ns", "t_dead_h1_ns", "t_dead_h2_ns", "t_dead_h3_ns"):
        assert decks["photon"].count(f'echo "{name} = ') == 1, name


def test_out_load_in_every_deck(decks):
    for bench, text in decks.items():
        loads = [line.split() for line in text.splitlines() if line.startswith("Cload")]
        dut = next(line.split() for line in text.splitlines() if line.startswith("Xdut"))
        assert loads == [["Cload", dut[2], "0", OUT_LOAD]], bench
        assert dut[-1] == "quench_frontend", bench


# SIZES THAT CANNOT DRIVE THE BENCHES

@pytest.mark.parametrize("holds,message", [
    (None, "no hand hold figures"),
    ([5.0, 10.0, 20.0], "gives 3 hold figures, expected 4"),
    ([5.0, 10.0, 20.0, 40.0, 80.0], "gives 5 hold figures, expected 4"),
])
def test_wrong_hold_figures_fail(sizes, holds, message):
    broken = copy.deepcopy(sizes)
    if holds is None:
        del broken["figures"]["hold_ns_tt_hand"]
    else:
        broken["figures"]["hold_ns_tt_hand"] = holds
    for bench in render.BENCHES:
        with pytest.raises(BenchError, match=message):
            render.render("sky130", broken, bench)


def test_sizes_without_figures_fail(sizes):
    broken = {key: value for key, value in sizes.items() if key != "figures"}
    with pytest.raises(BenchError, match="no hand hold figures"):
        render.render("sky130", broken, "photon")


def test_unknown_bench_fails(sizes):
    with pytest.raises(BenchError, match="unknown bench 'jitter'"):
        render.render("sky130", sizes, "jitter")


@pytest.mark.parametrize("bad", [-5.0, 0.0, float("nan"), float("inf"), "5", True])
def test_unusable_hold_figure_fails(sizes, bad):
    broken = copy.deepcopy(sizes)
    broken["figures"]["hold_ns_tt_hand"] = [5.0, 10.0, bad, 40.0]
    with pytest.raises(BenchError, match="is not a positive number"):
        render.render("sky130", broken, "photon")


def test_unknown_kit_fails(sizes):
    from tauquench.kits import KitError
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        render.render("nokit", sizes, "photon")


def test_sizes_without_out_load_fail(sizes):
    broken = copy.deepcopy(sizes)
    del broken["figures"]["out_load_ff"]
    with pytest.raises(BenchError, match="no load on OUT"):
        render.render("sky130", broken, "photon")


@pytest.mark.parametrize("bad", [0.0, -50.0, float("nan"), "50f", True])
def test_unusable_out_load_fails(sizes, bad):
    broken = copy.deepcopy(sizes)
    broken["figures"]["out_load_ff"] = bad
    with pytest.raises(BenchError, match="load on OUT"):
        render.render("sky130", broken, "static")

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
    assert set(decks) == {"photon", "static", "mismatch", "dark", "startup", "hold", "rearm", "rate"}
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


# RATE BENCH

def pwl_times(deck, source, period, random):
    """The times of a PWL source of the rate deck, with its expressions evaluated."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    scale = {"n": "e-9", "p": "e-12"}
    values = []
    for word in words[2::2]:
        expression = re.sub(r"(\d)([np])\b", lambda match: match[1] + scale[match[2]], word.strip("{}"))
        values.append(eval(expression, {"tphoton": 2e-6, "period": period, "random": random}))
    return values


@pytest.mark.parametrize("period", [11e-9, 19.87e-9, 40e-9])
@pytest.mark.parametrize("random", [0, 1])
def test_rate_grid_rises_through_every_photon(decks, period, random):
    grid = pwl_times(decks["rate"], "Vgrid", period, random)
    photons = pwl_times(decks["rate"], "Vtrig", period, random)[::4]
    assert all(later > earlier for earlier, later in zip(grid, grid[1:]))
    assert len(photons) == max(render.RATE_COUNTS.values())
    for photon in photons:
        assert min(abs(time - (photon - 100e-12)) for time in grid) < 1e-18


def test_rate_photons_on_ten_picoseconds(decks):
    for random in (0, 1):
        for time in pwl_times(decks["rate"], "Vtrig", 15.37e-9, random)[::4]:
            assert abs(time / 10e-12 - round(time / 10e-12)) < 1e-6


def test_rate_runs_count_their_photons(decks):
    rate = decks["rate"]
    for run, count in render.RATE_COUNTS.items():
        assert rate.count(f"let count = {count}") == 2, run
    assert rate.count('echo "rate_walk_ps = ') == 1 and rate.count('echo "rate_spread_ps = ') == 1
    assert rate.count('echo "rate_armed = ') == 2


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


@pytest.mark.parametrize("key,what,bench", [
    ("out_load_ff", "load on OUT", "photon"), ("ibias_ua", "IBIAS current", "dark"),
    ("row_pixels", "pixel count of the row", "static"),
])
def test_sizes_without_a_bench_figure_fail(sizes, key, what, bench):
    broken = copy.deepcopy(sizes)
    del broken["figures"][key]
    with pytest.raises(BenchError, match=f"no {what}"):
        render.render("sky130", broken, bench)


@pytest.mark.parametrize("key,what,bench", [
    ("out_load_ff", "load on OUT", "static"), ("ibias_ua", "IBIAS current", "startup"),
    ("row_pixels", "pixel count of the row", "static"),
])
@pytest.mark.parametrize("bad", [0.0, -50.0, float("nan"), "50f", True])
def test_unusable_bench_figure_fails(sizes, key, what, bench, bad):
    broken = copy.deepcopy(sizes)
    broken["figures"][key] = bad
    with pytest.raises(BenchError, match=what):
        render.render("sky130", broken, bench)


# BIAS, TIME GRID AND THE LONG BENCHES

def test_every_deck_feeds_ibias_from_the_row_mirror(decks):
    for bench, text in decks.items():
        dut = next(line.split() for line in text.splitlines() if line.startswith("Xdut"))
        assert dut[5] == "IBIAS", bench
        mirror = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("Xrow")}
        assert mirror["Xrowoutcasc"] == ["IBIAS", "rowcasc", "rowmid", "rowmid"], bench
        assert mirror["Xrowout"] == ["rowmid", "rowgate", "ROWOUT_SUPPLY", "ROWOUT_SUPPLY"], bench
        assert mirror["Xrowmaster"][:3] == ["rowmaster", "rowgate", "ROWREF_SUPPLY"], bench
        assert mirror["Xrowmastercasc"][:3] == ["rowgate", "rowcasc", "rowmaster"], bench
        assert mirror["Xrowbias"][:2] == ["rowcasc", "rowcasc"], bench
        if bench == "startup":
            # Each reference current is 0.25 uA times V(ROWREF_SUPPLY)/VDDH: 0.25 uA once the supply is up.
            assert "Grefgate rowgate 0 ROWREF_SUPPLY 0 {0.25u/vddh}" in text, bench
            assert "Grefcasc rowcasc 0 ROWREF_SUPPLY 0 {0.25u/vddh}" in text, bench
            assert not re.search(r"^I\S* row", text, flags=re.MULTILINE), bench
        else:
            # The row's reference is up from the start, on DC supplies, with its fixed currents.
            assert "Iref rowgate 0 0.25u" in text and "Irefcasc rowcasc 0 0.25u" in text, bench
            assert "Vrowref ROWREF_SUPPLY 0 {vddh}" in text and "Vrowout ROWOUT_SUPPLY 0 {vddh}" in text, bench
            assert not re.search(r"^G\S* row", text, flags=re.MULTILINE), bench
        assert "Crowgate rowgate ROWREF_SUPPLY 1p" in text and "Crowcasc rowcasc ROWREF_SUPPLY 1p" in text, bench


def test_static_counts_a_quarter_of_the_row_reference(decks):
    line = next(line for line in decks["static"].splitlines() if line.startswith("let i_armed_ua"))
    assert "abs(i_rowout)" in line
    assert "abs(i_rowref)/4" in line


def offsets(window) -> list:
    return [float(text.removesuffix("+far")[:-1]) for text in window]


def test_short_and_far_windows_make_the_photon_window(sizes):
    context = render.context("sky130", sizes)
    short, far = offsets(context["short_window"]), offsets(context["far_window"])
    assert all(text.endswith("+far") for text in context["far_window"])
    assert sorted(short + far) == offsets(render.window())
    assert [offset for offset in short if 1900 <= offset <= 2500] == [1900, 1950, 2000, 2500]
    stop = float(context["settings"][0]["t_stop"][:-1]) - render.T_PHOTON_NS
    assert max(short) < stop * 1000 <= max(short) + 500
    assert min(offset for offset in far if offset > 4000) == max(short) + 500
    assert offsets(context["long_window"]) == sorted(short + [o for o in far if o >= max(short)])


def test_photon_window_is_fine_through_the_edge():
    offsets = [float(text[:-1]) for text in render.window()]
    assert offsets == sorted(offsets) and len(set(offsets)) == len(offsets)
    fine = [b - a for a, b in zip(offsets, offsets[1:]) if b <= 4000]
    assert max(fine) == pytest.approx(50.0)
    assert offsets[0] < 0 < offsets[-1]


def test_dark_deck_measures_from_the_dark_photon(decks):
    dark = decks["dark"]
    assert ".param tdark=1002000n" in dark
    assert "trig at=1002000n targ v(OUT) val=out_mid rise=1 td=1002000n" in dark
    assert len(re.findall(r"^tran ", dark, flags=re.MULTILINE)) == 1


def test_startup_deck_ramps_both_orders_at_both_rates(decks):
    startup = decks["startup"]
    cases = re.findall(r"^alterparam tramp = (\S+)\nalterparam order = (\d)$", startup, flags=re.MULTILINE)
    assert cases == [("10u", "0"), ("10u", "1"), ("1000u", "0"), ("1000u", "1")]
    assert ".param tlate={tramp*(1+0.4)}" in startup
    assert startup.count('echo "t_first_ns = ') == 4
    assert startup.count('echo "out_peak_frac = ') == 4
    assert re.findall(r"^if hit_look lt hv_mid\n  let t_ready_us = .*\n  echo \"t_ready_us = ", startup,
                      flags=re.MULTILINE) != []
    assert startup.count('echo "not_armed = 1"') == 4
    assert "{tin+5u}" in startup


def test_photon_dead_time_ends_when_out_falls(decks):
    photon = decks["photon"]
    assert photon.count("meas tran t_out_fall when v(OUT)=out_mid fall=1 from=$&t_edge") == 4
    assert photon.count("let t_end = t_out_fall") == 4
    assert "t_rch_off gt t_anode" not in photon
    assert photon.count("if (t_anode gt t_hold) and (abs(v_end) lt recharged)") == 4
    assert photon.count("meas tran t_under when v(ANODE)=under rise=last from=$&t_hold") == 4


def test_hold_deck_runs_the_longest_hold_then_a_late_photon(decks):
    hold = decks["hold"]
    assert "Vhold0 HOLD0 0 pwl(0 0 100n 0 101n {vddh})" in hold
    assert "Vhold1 HOLD1 0 pwl(0 0 100n 0 101n {vddh})" in hold
    assert len(re.findall(r"^ *tran ", hold, flags=re.MULTILINE)) == 2
    assert "let t_late = 2000n + 0.9*(t_hold - 2000n)" in hold
    assert "meas tran t_rch_on when v(xdut.rch)=hv_low rise=1" in hold
    for name in ("droop_mv", "late_charge_frac"):
        assert hold.count(f'echo "{name} = ') == 1, name


def test_rearm_deck_probes_the_pulse_and_after_out_falls(decks):
    rearm = decks["rearm"]
    probes = re.findall(r"^  let t_probe = (.*)$", rearm, flags=re.MULTILINE)
    assert probes == ["t_rch_on + 0*pulse", "t_rch_on + 0.25*pulse", "t_rch_on + 0.5*pulse",
                      "t_rch_on + 0.75*pulse", "t_rch_on + 1*pulse", "t_fall + 0.1n", "t_fall + 0.5n",
                      "t_fall + 1n", "t_fall + 2n", "t_rch_off + 0.5*(t_fall - t_rch_off)"]
    assert len(re.findall(r"^ *tran ", rearm, flags=re.MULTILINE)) == 11
    assert rearm.count("alterparam tprobe = ") == 10
    assert rearm.count("let all_ok = $rearm_ok & ok") == 9
    assert rearm.count("let all_ok = $gap_ok & ok") == 1
    assert ".param hold_on={vex > 2 ? 1 : 0}" in rearm
    for name in ("rearm_edges", "gap_edges", "rearm_delay_ns"):
        assert rearm.count(f'echo "{name} = ') == 1, name


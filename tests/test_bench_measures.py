import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tauquench.benches import render
from tauquench.blocks.quench import sizing

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ".param vdd=1.8 vddh=3.3 vex=1.0\n"
FIRST_CHARGE = 0.5 * 400e-6 * 10e-12 + 0.5 * (400e-6 + 100e-6) * 0.78e-9 + 0.5 * 100e-6 * 20e-12  # C, the hold stand-in's first avalanche

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# The row mirror's PMOS becomes a resistor, so that no kit model is needed.
ROW_DEVICE = """
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1
r1 d s 1meg
.ends
"""

# OUT is the sum of three pulses: the first photon's, the probe's and the late photon's. The probe's
# pulse appears only when the probe finds OUT low, unless edge_high forces an edge after OUT falls.
# extra drops OUT for 0.5 ns 2 ns into the probe's pulse, which makes a second edge.
REARM_DUT = """
.param d_first=1n dead=10n rch_on=6n rch_off=9n d_probe=1.2n d_late=1.3n edge_high=0 extra=0 late_on=1
.param probe_low={tprobe > tphoton+dead ? 1 : 0}
.param probe_amp={(probe_low + edge_high) > 0 ? vdd : 0}
.param probe_rise={probe_low > 0 ? tprobe+d_probe : tphoton+dead+1n}
.subckt quench_frontend ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL VSS
vrch rch 0 pwl(0 0 {tphoton+rch_on} 0 {tphoton+rch_on+2p} {vddh} {tphoton+rch_off} {vddh} {tphoton+rch_off+2p} 0)
v1 OUT n1 pwl(0 0 {tphoton+d_first} 0 {tphoton+d_first+2p} {vdd} {tphoton+dead} {vdd} {tphoton+dead+2p} 0)
v2 n1 n2 pwl(0 0 {probe_rise} 0 {probe_rise+2p} {probe_amp} {probe_rise+dead} {probe_amp} {probe_rise+dead+2p} 0)
v3 n2 n3 pwl(0 0 {tlate+d_late} 0 {tlate+d_late+2p} {late_on*vdd} {tlate+d_late+dead} {late_on*vdd} {tlate+d_late+dead+2p} 0)
v4 n3 0 pwl(0 0 {probe_rise+2n} 0 {probe_rise+2n+2p} {-extra*probe_amp} {probe_rise+2.5n} {-extra*probe_amp} {probe_rise+2.5n+2p} 0)
ra IBIAS 0 1meg
.ends
.subckt spad_standin CATHODE ANODE TRIG
r1 ANODE 0 1k
vbreakdown CATHODE avl 0
r2 avl 0 1meg
.ends
"""

# The anode rises to 0.94 V by the release at 0.8 ns, and falls once the recharge pulse has risen. A
# dip of droop starts at dip_at and is over 0.4 ns later. The avalanche current falls through 10 uA
# at the release to rest. The late photon draws a triangle of late_peak for 0.5 ns.
HOLD_DUT = """
.param droop=5m dip_at=2n hold=40n late_peak=10u first_peak=400u release=0.8n rest=0
.subckt quench_frontend ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL VSS
vanode ANODE dip pwl(0 0 {tphoton} 0 {tphoton+release} 0.94 {tphoton+hold+3n} 0.94 {tphoton+hold+4n} 0)
vdip dip 0 pwl(0 0 {tphoton+dip_at} 0 {tphoton+dip_at+0.2n} {-droop} {tphoton+dip_at+0.4n} 0)
vhold hold_end 0 pwl(0 0 {tphoton+hold} 0 {tphoton+hold+2p} {vddh})
vrch rch 0 pwl(0 0 {tphoton+hold+1n} 0 {tphoton+hold+1.2n} {vddh} {tphoton+hold+5n} {vddh} {tphoton+hold+5.2n} 0)
vout OUT 0 0
ra IBIAS 0 1meg
.ends
.subckt spad_standin CATHODE ANODE TRIG
vbreakdown CATHODE avl 0
iavalanche avl ANODE pwl(0 0 {tphoton} 0 {tphoton+10p} {first_peak} {tphoton+release-10p} 100u {tphoton+release+10p} {rest} {tlate} {rest} {tlate+250p} {rest+late_peak} {tlate+500p} {rest})
.ends
"""


# The photon bench's stand-in: the hold is 5 ns times 1, 2, 4 or 8 units by the HOLD setting. OUT
# rises d_out after each photon and falls fall_after past the hold, and a second photon after that
# fall raises it again d_second later. ANODE falls over 0.5 ns from 1 ns past the hold to low_level.
# After that a dip of depth dip from dip_at past the hold to dip_end, and a bump of height bump from
# bump_at to bump_end, each with 0.1 ns edges, move it off its level.
PHOTON_DUT = """
.param d_out=1n fall_after=5n d_second=1.2n low_level=0 photon_on=1 dip=0 dip_at=3n dip_end=7n bump=0 bump_at=3n bump_end=7n
.param hold_t={5n*(1 + hold0 + 3*hold1 + 3*hold0*hold1)}
.param t_fall_out={tphoton+hold_t+fall_after}
.param second_amp={t2 > t_fall_out ? vdd : 0}
.subckt quench_frontend ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL VSS
vanode ANODE moved pwl(0 0 {tphoton+0.2n} 0 {tphoton+0.4n} {vex} {tphoton+hold_t+1n} {vex} {tphoton+hold_t+1.5n} {low_level})
vdip moved bumped pwl(0 0 {tphoton+hold_t+dip_at} 0 {tphoton+hold_t+dip_at+0.1n} {-dip} {tphoton+hold_t+dip_end} {-dip} {tphoton+hold_t+dip_end+0.1n} 0)
vbump bumped 0 pwl(0 0 {tphoton+hold_t+bump_at} 0 {tphoton+hold_t+bump_at+0.1n} {bump} {tphoton+hold_t+bump_end} {bump} {tphoton+hold_t+bump_end+0.1n} 0)
vdet det 0 pwl(0 {vddh} {tphoton+0.3n} {vddh} {tphoton+0.3n+2p} 0 {tphoton+hold_t+1.6n} 0 {tphoton+hold_t+1.6n+2p} {vddh})
vhold hold_end 0 pwl(0 0 {tphoton+hold_t} 0 {tphoton+hold_t+2p} {vddh})
vqb qb 0 pwl(0 {vddh} {tphoton+0.3n} {vddh} {tphoton+0.3n+2p} 0 {tphoton+hold_t+0.2n} 0 {tphoton+hold_t+0.2n+2p} {vddh})
vrch rch 0 pwl(0 0 {tphoton+hold_t+0.5n} 0 {tphoton+hold_t+0.5n+2p} {vddh} {tphoton+hold_t+3n} {vddh} {tphoton+hold_t+3n+2p} 0)
v1 OUT n1 pwl(0 0 {tphoton+d_out} 0 {tphoton+d_out+2p} {photon_on*vdd} {t_fall_out} {photon_on*vdd} {t_fall_out+2p} 0)
v2 n1 0 pwl(0 0 {t2+d_second} 0 {t2+d_second+2p} {second_amp} {t2+d_second+5n} {second_amp} {t2+d_second+5n+2p} 0)
ra IBIAS 0 1meg
.ends
.subckt spad_standin CATHODE ANODE TRIG
vbreakdown CATHODE avl 0
r1 avl 0 1meg
.ends
"""


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizes") / "sizes.json"
    sizing.write(sizing.size("sky130", ROOT), path)
    sizes = json.loads(path.read_text())
    return {bench: render.render("sky130", sizes, bench) for bench in ("photon", "hold", "rearm")}


def run(tmp_path, deck: str, dut: str, **params) -> dict:
    title, body = deck.split("\n", 1)
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    head, control = body.split(".control", 1)
    text = title + "\n" + SUPPLIES + ROW_DEVICE + dut + overrides + head + ".control" + control
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE):
        figures[name] = float(value)
    return figures


# PHOTON BENCH

def test_photon_dead_time_ends_when_out_falls(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT)
    assert figures["t_dead_ns"] == pytest.approx(10.001, abs=0.003)
    assert figures["t_dead_h1_ns"] == pytest.approx(15.001, abs=0.003)
    assert figures["t_dead_h2_ns"] == pytest.approx(25.001, abs=0.003)
    assert figures["t_dead_h3_ns"] == pytest.approx(45.001, abs=0.003)
    assert figures["t_recharge_ns"] == pytest.approx(1.49, abs=0.003)
    assert figures["t_release_ns"] == pytest.approx(1.511, abs=0.003)
    assert figures["second_edge"] == 1


def test_photon_dead_time_just_past_the_limit(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, fall_after="15.01n")
    assert figures["t_dead_ns"] == pytest.approx(20.011, abs=0.003)


def test_photon_out_that_never_falls_gives_no_dead_time(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, fall_after="500n")
    assert figures["out_stuck"] == 1
    assert not any(name.startswith("t_dead") for name in figures)
    assert figures["second_edge"] == 0


def test_photon_anode_that_stays_up_gives_no_recharge_time(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, low_level=0.5)
    assert figures["not_recharged"] == 1
    assert "t_recharge_ns" not in figures and "t_release_ns" not in figures


def test_photon_anode_below_the_band_at_the_end_gives_no_recharge_time(decks, tmp_path):
    # VEX is 1.0 V, so the band is 20 mV either side of VSS.
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, low_level=-0.021)
    assert figures["not_recharged"] == 1
    assert "t_recharge_ns" not in figures


def test_photon_anode_just_inside_the_band_below_is_recharged(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, low_level=-0.019)
    assert figures["t_recharge_ns"] == pytest.approx(1.0 + 0.5 * 0.98 / 1.019, abs=0.003)


def test_photon_dip_just_past_the_band_ends_the_recharge_after_it(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, dip=0.021)
    assert figures["t_recharge_ns"] == pytest.approx(7.0 + 0.1 / 21, abs=0.003)
    assert figures["t_release_ns"] == pytest.approx(1.511, abs=0.003)


def test_photon_dip_just_inside_the_band_leaves_the_recharge(decks, tmp_path):
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, dip=0.019, bump=0.019)
    assert figures["t_recharge_ns"] == pytest.approx(1.49, abs=0.003)


@pytest.mark.parametrize("dip_span, bump_span", [(("5n", "7n"), ("3n", "4n")), (("3n", "4n"), ("5n", "7n"))])
def test_photon_recharge_ends_at_the_later_of_dip_and_bump(decks, tmp_path, dip_span, bump_span):
    # A dip and a bump of 30 mV, the later one ending at 7 ns past the hold either way round.
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, dip=0.03, bump=0.03, dip_at=dip_span[0], dip_end=dip_span[1],
                  bump_at=bump_span[0], bump_end=bump_span[1])
    assert figures["t_recharge_ns"] == pytest.approx(7.0 + 0.1 / 3, abs=0.003)


def test_photon_without_an_out_edge_is_missed(decks, tmp_path):
    # The second pass still fires its photon 20 ns after the missed one, and only that edge is timed.
    figures = run(tmp_path, decks["photon"], PHOTON_DUT, photon_on=0)
    assert figures["photon_missed"] == 1
    assert "t_dead_ns" not in figures and "t_recharge_ns" not in figures
    assert figures["t_out_ns"] == pytest.approx(1.201, abs=0.003)


# RE-ARM BENCH

def test_rearm_nominal(decks, tmp_path):
    figures = run(tmp_path, decks["rearm"], REARM_DUT)
    assert figures["rearm_edges"] == 1
    assert figures["gap_edges"] == 1
    assert figures["rearm_delay_ns"] == pytest.approx(1.301, abs=0.003)
    assert figures["pulse_ns"] == pytest.approx(3.0, abs=0.003)


@pytest.mark.parametrize("probe,late,worst", [("1.45n", "1.2n", 1.451), ("1.2n", "1.45n", 1.451)])
def test_rearm_delay_is_the_longest_in_either_order(decks, tmp_path, probe, late, worst):
    figures = run(tmp_path, decks["rearm"], REARM_DUT, d_probe=probe, d_late=late)
    assert figures["rearm_delay_ns"] == pytest.approx(worst, abs=0.003)
    assert figures["rearm_edges"] == 1


def test_rearm_delay_just_past_the_limit(decks, tmp_path):
    figures = run(tmp_path, decks["rearm"], REARM_DUT, d_late="1.51n")
    assert figures["rearm_delay_ns"] == pytest.approx(1.511, abs=0.003)
    assert figures["rearm_delay_ns"] > 1.5


@pytest.mark.parametrize("params,gap", [({"edge_high": 1}, 0), ({"extra": 1}, 1), ({"late_on": 0}, 0)])
def test_rearm_wrong_edges_fail(decks, tmp_path, params, gap):
    figures = run(tmp_path, decks["rearm"], REARM_DUT, **params)
    assert figures["rearm_edges"] == 0
    assert figures["gap_edges"] == gap


def test_rearm_without_a_recharge_pulse_gives_no_figures(decks, tmp_path):
    figures = run(tmp_path, decks["rearm"], REARM_DUT, rch_on=1, rch_off=2)
    assert figures.get("rearm_missed") == 1
    assert "rearm_edges" not in figures and "rearm_delay_ns" not in figures


# HOLD BENCH

def test_hold_droop_and_late_charge(decks, tmp_path):
    figures = run(tmp_path, decks["hold"], HOLD_DUT)
    assert figures["droop_mv"] == pytest.approx(5.0, abs=0.05)
    late = 0.5 * 10e-6 * 0.5e-9
    assert figures["late_charge_frac"] == pytest.approx(late / FIRST_CHARGE, rel=0.01)


def test_hold_droop_just_past_the_limit(decks, tmp_path):
    figures = run(tmp_path, decks["hold"], HOLD_DUT, droop="20.5m")
    assert figures["droop_mv"] == pytest.approx(20.5, abs=0.05)


@pytest.mark.parametrize("dip_at", ["0.2n", "41.1n"])
def test_hold_droop_counts_only_the_hold(decks, tmp_path, dip_at):
    # A dip before the release, or after the recharge pulse has risen, is outside the hold.
    figures = run(tmp_path, decks["hold"], HOLD_DUT, droop="50m", dip_at=dip_at)
    assert figures["droop_mv"] < 0.1


def test_hold_anode_above_its_release_level_is_no_droop(decks, tmp_path):
    figures = run(tmp_path, decks["hold"], HOLD_DUT, droop="-30m")
    assert figures["droop_mv"] == 0


def test_hold_late_charge_just_past_the_limit(decks, tmp_path):
    peak = 2 * 0.051 * FIRST_CHARGE / 0.5e-9
    figures = run(tmp_path, decks["hold"], HOLD_DUT, late_peak=f"{peak:.6g}")
    assert figures["late_charge_frac"] == pytest.approx(0.051, rel=0.01)


def test_hold_without_a_release_gives_no_figures(decks, tmp_path):
    figures = run(tmp_path, decks["hold"], HOLD_DUT, rest="50u")
    assert figures.get("photon_missed") == 1
    assert "droop_mv" not in figures and "late_charge_frac" not in figures

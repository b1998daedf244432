import tomllib
from pathlib import Path

import numpy as np
import pytest

from tauquench import kits
from tauquench.kits import figures
from tauquench.spad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.005  # gate step of the figures deck
SQUARES = 10.0
SLOPE = 1.4 * 0.02585  # n kT/q of the subthreshold exponential
VTH_TOLERANCE = 0.002
BETA_TOLERANCE = 0.02
STORED_VTH_TOLERANCE = 0.005
STORED_BETA_TOLERANCE = 0.05
CHECK_CORNER = "ss_hot"


def drain_current(vgs, vth, beta, squares=SQUARES):
    """Exponential below vth and square law above, equal to 100 nA per square at vth."""
    at_threshold = figures.VTH_CURRENT * squares
    exponential = 2 * at_threshold * np.exp(np.minimum((vgs - vth) / SLOPE, 200.0))
    square_law = 2 * at_threshold + 0.5 * beta * squares * (vgs - vth) ** 2
    return 1.0 / (1.0 / exponential + 1.0 / square_law)


def sweep(vth, beta, supply, p_type, stop=None):
    gate = np.arange(0.0, (stop or supply) + STEP / 2, STEP)
    vgs = supply - gate if p_type else gate
    return gate, drain_current(vgs, vth, beta)


def write_sweep(path, gate, current):
    path.write_text("".join(f" {g:.8e} {-i:.8e} \n" for g, i in zip(gate, current)))
    return path


# EXTRACTION FROM A KNOWN CURVE

@pytest.mark.parametrize("p_type,vth,beta,supply", [
    (False, 0.6525, 65e-6, 3.0),
    (False, 0.8411, 120e-6, 3.0),
    (True, 0.7637, 32e-6, 3.0),
    (True, 0.4721, 35e-6, 1.62),
])
def test_known_threshold_and_beta(p_type, vth, beta, supply):
    gate, current = sweep(vth, beta, supply, p_type)
    found_vth, found_beta = figures.extract(gate, current, supply, p_type, SQUARES, 1.0)
    assert found_vth == pytest.approx(vth, abs=VTH_TOLERANCE)
    assert found_beta == pytest.approx(beta, rel=BETA_TOLERANCE)


def test_pmos_sweep_is_read_against_the_supply():
    gate, current = sweep(0.7637, 32e-6, 3.0, True)
    with pytest.raises(MeasureError):
        figures.extract(gate, current, 3.0, False, SQUARES, 1.0)


@pytest.mark.parametrize("vth,supply", [(0.6, 0.55), (-0.1, 3.0)])
def test_threshold_outside_the_sweep_fails(vth, supply):
    gate, current = sweep(vth, 65e-6, supply, False)
    with pytest.raises(MeasureError, match="not crossed"):
        figures.extract(gate, current, supply, False, SQUARES, 1.0)


@pytest.mark.parametrize("stop,passes", [(1.6 + STEP, True), (1.6 - STEP, False)])
def test_overdrive_point_at_the_end_of_the_sweep(stop, passes):
    gate, current = sweep(0.6, 65e-6, stop, False)
    if passes:
        assert figures.extract(gate, current, stop, False, SQUARES, 1.0)[0] == pytest.approx(0.6, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="exceeds the sweep"):
            figures.extract(gate, current, stop, False, SQUARES, 1.0)


def test_unusable_currents_fail():
    gate, current = sweep(0.6, 65e-6, 3.0, False)
    zero_below = np.where(gate < 0.6, 0.0, current)
    with pytest.raises(MeasureError, match="not positive"):
        figures.extract(gate, zero_below, 3.0, False, SQUARES, 1.0)
    not_finite = current.copy()
    not_finite[200] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        figures.extract(gate, not_finite, 3.0, False, SQUARES, 1.0)
    with pytest.raises(MeasureError, match="differ in length"):
        figures.extract(gate, current[:-1], 3.0, False, SQUARES, 1.0)


# SWEEP FILES

def test_sweep_file_round_trip(tmp_path):
    gate, current = sweep(0.6, 65e-6, 3.0, False)
    read_gate, read_current = figures.read_sweep(write_sweep(tmp_path / "sweep0.txt", gate, current))
    assert np.allclose(read_gate, gate)
    assert np.allclose(read_current, current, rtol=1e-6)


@pytest.mark.parametrize("content,message", [
    (None, "missing"),
    ("", "empty"),
    (" \n\n", "empty"),
    ("Index   v-sweep   i(vd0)\n0 0.0 1e-9\n", "does not parse"),
    (b"\x00\xff\xfe\x13 noise\n", "does not parse"),
    ("".join(f"{0.005 * n} 1e-9\n" for n in range(9)), "too few points"),
    ("".join(f"{0.005 * n}\n" for n in range(20)), "too few points"),
    ("".join(f"{0.005 * n} {'nan' if n == 5 else 1e-9}\n" for n in range(20)), "not finite"),
])
def test_bad_sweep_file_fails(content, message, tmp_path):
    path = tmp_path / "sweep0.txt"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=message):
        figures.read_sweep(path)


def test_ten_points_are_enough(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("".join(f"{0.005 * n} 1e-9\n" for n in range(10)))
    assert len(figures.read_sweep(path)[0]) == 10


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kits.KitError, match="locked limits"):
        figures.measure("sky130", root=tmp_path)


# STORED TABLE AGAINST NGSPICE

def test_deck_sweeps_every_role_on_one_thread():
    kit = kits.load("sky130")
    corner = {"name": CHECK_CORNER, "process": "ss", "vdd": 1.62, "temp": 125, "params": {"vddh": 3.0}}
    text, sweeps = figures.deck(kit, corner)
    control = text.split(".control\n", 1)[1]
    assert control.startswith("set num_threads=1\n")
    assert [role for _, role, *_ in sweeps] == list(figures.ROLES)
    assert [supply for _, _, supply, *_ in sweeps] == [3.0, 3.0, 1.62, 1.62]
    assert control.count("wrdata sweep") == 4


@pytest.mark.parametrize("kit_name, size", [("sky130", "w=5.0 l=0.5"), ("sg13g2", "w=5.0u l=0.6u")])
def test_deck_gives_sizes_in_the_kit_models_length_unit(kit_name, size):
    kit = kits.load(kit_name, pdk_root="unused", check_paths=False)
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vddh": 3.0}}
    text, _ = figures.deck(kit, corner)
    devices = [line for line in text.splitlines() if line.startswith("X0 ")]
    assert devices and devices[0].endswith(size)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    with open(ROOT / "signoff" / "sky130.limits.toml", "rb") as handle:
        corner = next(c for c in tomllib.load(handle)["corner"] if c["name"] == CHECK_CORNER)
    root = tmp_path_factory.mktemp("figures")
    (root / "signoff").mkdir()
    (root / "signoff" / "sky130.limits.toml").write_text(
        "[[corner]]\n"
        f"name = \"{corner['name']}\"\n"
        f"process = \"{corner['process']}\"\n"
        f"vdd = {corner['vdd']}\n"
        f"temp = {corner['temp']}\n"
        f"params = {{vddh = {corner['params']['vddh']}}}\n")
    return figures.measure("sky130", root=root)


def test_stored_figures_match_ngspice(measured):
    stored = kits.load("sky130").table["figures"]
    assert sorted(figure.role for figure in measured) == sorted(figures.ROLES)
    for figure in measured:
        assert figure.corner == CHECK_CORNER
        vth, beta = stored[figure.role][CHECK_CORNER]
        assert figure.vth == pytest.approx(vth, abs=STORED_VTH_TOLERANCE), figure.role
        assert figure.beta * 1e6 == pytest.approx(beta, rel=STORED_BETA_TOLERANCE), figure.role

import numpy as np
import pytest

from tauquench import spad
from tauquench.spad import measure
from tauquench.spad.measure import MeasureError

P = spad.parameters()
RS, CJ, I_RELEASE, VBD = P["rs"], P["cj"], P["i_release"], P["vbd"]

VEX = 1.0
VEX_HIGH = 3.3
CP = 100e-15
RQ = 20e3
T_STEP = 10e-12
T_STOP = 100e-9
PHOTON = 2e-9
SECOND_PHOTON = 80e-9
RECHARGE_PHOTON = 6e-9
NO_CURRENT = 1e-9  # A, the open switch leaks about 1 pA per volt


def parallel(a, b):
    return a * b / (a + b)


def photons(*times, width=50e-12, edge=10e-12):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6g} 0", f"{start + edge:.6g} 1", f"{start + edge + width:.6g} 1",
                   f"{start + 2 * edge + width:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


# DECK
# Every case sits in one deck, so one ngspice run per integration method covers them all.
DECK = """spad stand-in passive quench
.include standin.spice
vcathode c_vex 0 {cathode}
vcathode_high c_high 0 {cathode_high}
vcathode_ramp c_ramp 0 pwl(0 0 1n 0 11n {cathode})
vcathode_below c_below 0 {cathode_below}
vcathode_short c_short 0 {cathode_short}
vdark t_dark 0 0
vphoton t_photon 0 {photon}
vrecharge t_recharge 0 {recharge}
vtrain t_train 0 {train}

* QUENCH, RE-ARM AND A PHOTON DURING RECHARGE
x1 c_vex a1 t_photon spad_standin
rq1 a1 0 {rq}
cp1 a1 0 {cp}
x2 c_vex a2 t_recharge spad_standin
rq2 a2 0 {rq}
cp2 a2 0 {cp}

* FINAL CURRENT ABOVE AND JUST BELOW I_RELEASE
x3 c_vex a3 t_photon spad_standin
rq3 a3 0 5k
cp3 a3 0 {cp}
x4 c_vex a4 t_photon spad_standin
rq4 a4 0 9.2k
cp4 a4 0 {cp}
x5 c_vex a5 t_photon spad_standin
rq5 a5 0 9.6k
cp5 a5 0 {cp}

* NO PHOTON, OR NO EXCESS BIAS TO HOLD AN AVALANCHE
x6 c_vex a6 t_dark spad_standin
rq6 a6 0 {rq}
cp6 a6 0 {cp}
x7 c_ramp a7 t_dark spad_standin
rq7 a7 0 {rq}
cp7 a7 0 {cp}
x8 c_below a8 t_photon spad_standin
rq8 a8 0 {rq}
x9 c_short a9 t_photon spad_standin
rq9 a9 0 {rq}

* HIGH EXCESS BIAS
x10 c_high a10 t_photon spad_standin
rq10 a10 0 100k

* STIFF NEIGHBOURHOOD
x11 c_high a11 t_train spad_standin
rq11 a11 0 1meg
cp11 a11 0 10f
rfast a11 fast 0.1
cfast fast 0 1f
rslow a11 slow 1g
cslow slow 0 10n

.control
set num_threads=1
{method}
tran {step} {stop}
write standin.raw all
quit
.endc
.end
"""


@pytest.fixture(scope="module", params=["trap", "gear"])
def quench(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"standin_{request.param}")
    spad.render(folder / "standin.spice")
    deck = folder / "standin_quench.spice"
    deck.write_text(DECK.format(
        cathode=VBD + VEX, cathode_high=VBD + VEX_HIGH, cathode_below=VBD - 1.0,
        cathode_short=VBD + 0.5 * RS * I_RELEASE,
        photon=photons(PHOTON, SECOND_PHOTON), recharge=photons(PHOTON, RECHARGE_PHOTON),
        train=photons(3e-9, 30e-9, 31e-9), rq=RQ, cp=CP,
        method="option method=gear" if request.param == "gear" else "",
        step=T_STEP, stop=T_STOP))
    measure.run_ngspice(deck)
    return measure.read_raw(folder / "standin.raw", plot="tran")


def anode(vectors, case):
    return measure.vector(vectors, f"a{case}")


def current(vectors, case):
    return measure.vector(vectors, f"i(v.x{case}.vbreakdown)")


def photon_edge(vectors, after):
    return measure.crossing(vectors["time"], measure.vector(vectors, "t_photon"), P["v_trigger"], after=after)


# STAND-IN FILES

def test_subckt_interface_and_values(tmp_path):
    text = spad.render(tmp_path / "standin.spice")
    assert (tmp_path / "standin.spice").read_text() == text
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[:5] == [".subckt", spad.SUBCKT, *spad.PINS]
    assert "rs=600 cj=2.5e-13 i_release=0.0001 vbd=11.3" in header
    assert text.rstrip().endswith(f".ends {spad.SUBCKT}")
    assert (RS, CJ, I_RELEASE, VBD) == (600.0, 250e-15, 100e-6, 11.3)


@pytest.mark.parametrize("content,message", [
    (None, "missing"),
    ("[model\nrs = 600\n", "does not parse"),
    ("[model]\nrs = 600.0\ncj = 250e-15\nvbd = 11.3\n", "no 'i_release'"),
    ("[model]\nrs = 600.0\ncj = -250e-15\ni_release = 1e-4\nvbd = 11.3\n", "not a positive number"),
])
def test_bad_parameter_file_fails(content, message, tmp_path):
    file = tmp_path / "standin.toml"
    if content is not None:
        file.write_text(content)
    with pytest.raises(spad.StandinError, match=message):
        spad.parameters(file)


# PASSIVE QUENCH

def test_rise_time_constant(quench):
    time = quench["time"]
    start = photon_edge(quench, PHOTON / 2)
    released, _ = measure.release(time, current(quench, 1), start, 0.1 * I_RELEASE)
    fit = measure.fit_exponential(time, anode(quench, 1), start + 20e-12, released)

    # The avalanche path (VEX behind Rs) charges Cj + Cp against Rq, so Rs and Rq act in parallel
    hand = parallel(RS, RQ) * (CJ + CP)
    measure.check_ratio("rise time constant", fit.tau, hand, 0.10)
    assert fit.final == pytest.approx(VEX * RQ / (RS + RQ), rel=0.01)


def test_recovery_time_constant(quench):
    time = quench["time"]
    released, _ = measure.release(time, current(quench, 1), PHOTON, 0.1 * I_RELEASE)
    fit = measure.fit_exponential(time, anode(quench, 1), released + 100e-12, released + 5 * RQ * (CJ + CP))
    measure.check_ratio("recovery time constant", fit.tau, RQ * (CJ + CP), 0.10)
    assert abs(fit.final) < 1e-3


def test_release_at_i_release(quench):
    time = quench["time"]
    released, at_release = measure.release(time, current(quench, 1), PHOTON, 0.1 * I_RELEASE)
    measure.check_ratio("current at release", at_release, I_RELEASE, 0.05)

    plateau = anode(quench, 1)[time < SECOND_PHOTON].max()
    assert plateau == pytest.approx(VEX - RS * I_RELEASE, abs=5e-3)
    first = time < SECOND_PHOTON
    assert time[first][np.argmax(anode(quench, 1)[first])] == pytest.approx(released, abs=20e-12)


@pytest.mark.parametrize("case,rq", [(3, 5e3), (4, 9.2e3)])
def test_avalanche_never_stops_when_final_current_exceeds_i_release(quench, case, rq):
    final_current = VEX / (RS + rq)
    assert final_current > I_RELEASE
    time = quench["time"]
    tail = time > T_STOP - 10e-9
    assert current(quench, case)[time > PHOTON + 0.1e-9].min() > I_RELEASE
    assert current(quench, case)[tail] == pytest.approx(final_current, rel=0.01)
    assert anode(quench, case)[-1] == pytest.approx(VEX * rq / (RS + rq), rel=0.01)


def test_avalanche_stops_when_final_current_is_just_below_i_release(quench):
    assert VEX / (RS + 9.6e3) < I_RELEASE
    _, at_release = measure.release(quench["time"], current(quench, 5), PHOTON, 0.1 * I_RELEASE)
    measure.check_ratio("current at release", at_release, I_RELEASE, 0.05)
    assert current(quench, 5)[-1] < NO_CURRENT


def test_high_excess_bias_stops_at_the_same_margin(quench):
    time = quench["time"]
    start = photon_edge(quench, PHOTON / 2)
    released, _ = measure.release(time, current(quench, 10), start, 0.1 * I_RELEASE)
    fit = measure.fit_exponential(time, anode(quench, 10), start + 20e-12, released)
    measure.check_ratio("rise time constant", fit.tau, parallel(RS, 100e3) * CJ, 0.10)
    assert anode(quench, 10).max() == pytest.approx(VEX_HIGH - RS * I_RELEASE, abs=5e-3)


# NO AVALANCHE OF ITS OWN

def test_no_avalanche_without_photon(quench):
    assert np.abs(anode(quench, 6)).max() < 1e-3
    assert np.abs(current(quench, 6)).max() < NO_CURRENT
    assert np.abs(current(quench, 7)).max() < NO_CURRENT


@pytest.mark.parametrize("case", [8, 9])
def test_photon_without_enough_excess_bias_does_nothing(quench, case):
    assert np.abs(current(quench, case)).max() < NO_CURRENT
    assert np.abs(anode(quench, case)).max() < 1e-3


def test_no_retrigger_after_release_and_rearm(quench):
    time = quench["time"]
    released, _ = measure.release(time, current(quench, 1), PHOTON, 0.1 * I_RELEASE)
    quiet = (time > released) & (time < SECOND_PHOTON)
    assert current(quench, 1)[quiet].max() < NO_CURRENT

    _, at_release = measure.release(time, current(quench, 1), SECOND_PHOTON, 0.1 * I_RELEASE)
    measure.check_ratio("current at second release", at_release, I_RELEASE, 0.05)


def test_photon_during_recharge(quench):
    time = quench["time"]
    first, _ = measure.release(time, current(quench, 2), PHOTON, 0.1 * I_RELEASE)
    assert first < RECHARGE_PHOTON
    second, at_release = measure.release(time, current(quench, 2), RECHARGE_PHOTON, 0.1 * I_RELEASE)
    measure.check_ratio("current at release in recharge", at_release, I_RELEASE, 0.05)
    assert anode(quench, 2)[time > RECHARGE_PHOTON].max() == pytest.approx(VEX - RS * I_RELEASE, abs=5e-3)


def test_stiff_neighbourhood(quench):
    time = quench["time"]
    for photon in (3e-9, 30e-9, 31e-9):
        _, at_release = measure.release(time, current(quench, 11), photon, 0.1 * I_RELEASE)
        measure.check_ratio(f"current at release after {photon:g} s", at_release, I_RELEASE, 0.05)


def test_run_cost_in_time_points(quench):
    grid = T_STOP / T_STEP
    assert len(quench["time"]) < grid + 2000


# MEASUREMENT HELPERS

def exponential(time, tau, start, final):
    return final + (start - final) * np.exp(-time / tau)


@pytest.mark.parametrize("start,final", [(0.0, 1.0), (2.5, 0.1)])
def test_fit_recovers_a_known_exponential(start, final):
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 2e-9, 400))
    fit = measure.fit_exponential(time, exponential(time, 300e-12, start, final), 0, 2e-9)
    assert fit.tau == pytest.approx(300e-12, rel=1e-6)
    assert fit.final == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("values,message", [
    (np.ones(50), "no exponential|not resolved|not a single exponential"),
    (np.abs(np.linspace(-1, 1, 50)), "not a single exponential|not resolved"),
])
def test_fit_rejects_what_is_not_an_exponential(values, message):
    with pytest.raises(MeasureError, match=message):
        measure.fit_exponential(np.linspace(0, 1e-9, 50), values, 0, 1e-9)


@pytest.mark.parametrize("ripple,passes", [(0.019, True), (0.021, False)])
def test_fit_misfit_limit(ripple, passes):
    time = np.linspace(0, 2e-9, 400)
    values = exponential(time, 300e-12, 0.0, 1.0) + ripple * np.where(np.arange(400) % 2, 1.0, -1.0)
    if passes:
        assert measure.fit_exponential(time, values, 0, 2e-9).tau == pytest.approx(300e-12, rel=0.01)
    else:
        with pytest.raises(MeasureError, match="not a single exponential"):
            measure.fit_exponential(time, values, 0, 2e-9)


def test_fit_rejects_a_short_window():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(MeasureError, match="only"):
        measure.fit_exponential(time, exponential(time, 1e-10, 0, 1), 0, 0.08e-9)


@pytest.mark.parametrize("measured,passes", [
    (1.099, True), (1.101, False), (0.901, True), (0.899, False), (1.0, True),
])
def test_check_ratio_limit(measured, passes):
    if passes:
        measure.check_ratio("tau", measured, 1.0, 0.10)
    else:
        with pytest.raises(MeasureError, match="limit 10%"):
            measure.check_ratio("tau", measured, 1.0, 0.10)


@pytest.mark.parametrize("measured,expected", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_check_ratio_rejects_unusable_numbers(measured, expected):
    with pytest.raises(MeasureError, match="cannot compare"):
        measure.check_ratio("tau", measured, expected, 0.10)


def test_crossing_and_release_helpers():
    time = np.arange(10.0)
    values = np.array([0, 0, 2, 4, 4, 4, 1, 0, 0, 0], dtype=float)
    assert measure.crossing(time, values, 1.0) == pytest.approx(1.5)
    assert measure.crossing(time, values, 1.0, rising=False) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 5.0)

    assert measure.release(time, values, 0.5, 1.5) == (5.0, 4.0)
    assert measure.release(time, values, 0.5, 0.5) == (6.0, 1.0)
    with pytest.raises(MeasureError, match="no avalanche"):
        measure.release(time, values, 0.5, 5.0)
    with pytest.raises(MeasureError, match="never released"):
        measure.release(time[:5], values[:5], 0.5, 1.5)
    with pytest.raises(MeasureError, match="lengths"):
        measure.release(time, values[:5], 0.5, 1.5)


RC_DECK = """rc step for the raw reader
vstep in 0 pwl(0 0 1n 0 1.001n 1)
rload in out 1k
cload out 0 1p
.control
set num_threads=1
{format}
tran 5p 8n
write rc.raw v(out) v(in)
quit
.endc
.end
"""


@pytest.fixture(scope="module", params=["binary", "ascii"])
def rc_raw(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"rc_{request.param}")
    deck = folder / "rc.spice"
    deck.write_text(RC_DECK.format(format="set filetype=ascii" if request.param == "ascii" else ""))
    measure.run_ngspice(deck)
    return folder / "rc.raw"


def rc_tau(path):
    vectors = measure.read_raw(path)
    fit = measure.fit_exponential(vectors["time"], measure.vector(vectors, "out"), 1.05e-9, 7e-9)
    return fit.tau


@pytest.mark.parametrize("hand,passes", [
    (1.0e-9, True), (0.912e-9, True), (0.906e-9, False), (1.11e-9, True), (1.12e-9, False),
])
def test_time_constant_from_a_raw_file(rc_raw, hand, passes):
    tau = rc_tau(rc_raw)
    assert tau == pytest.approx(1e-9, rel=0.01)
    if passes:
        measure.check_ratio("rc time constant", tau, hand, 0.10)
    else:
        with pytest.raises(MeasureError, match="off by"):
            measure.check_ratio("rc time constant", tau, hand, 0.10)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        rc_tau(tmp_path / "absent.raw")


def test_garbled_raw_files_fail(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    garbled = {
        "noise.raw": b"\x00\x13 not a raw file at all\n",
        "truncated.raw": data[: len(data) - 100],
        "header.raw": data.replace(b"No. Variables: 3", b"No. Variables: 4", 1),
        "empty.raw": b"",
    }
    if b"Values:" in data:
        garbled["value.raw"] = data.replace(b"5.000000000000000e-14", b"5.00000000000000xe-14", 1)
    else:
        garbled["variables.raw"] = data.replace(b"\t1\tv(out)", b"\tone\tv(out)", 1)
    for name, content in garbled.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(MeasureError):
            rc_tau(tmp_path / name)
    assert len(garbled) == 5


def test_missing_vector_and_plot_fail(rc_raw):
    with pytest.raises(MeasureError, match="not in the raw file"):
        measure.vector(measure.read_raw(rc_raw), "v(nowhere)")
    with pytest.raises(MeasureError, match="no plot"):
        measure.read_raw(rc_raw, plot="ac analysis")


# NGSPICE RUNS THAT CANNOT COMPLETE

def test_ngspice_failures_are_errors(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nr1 a 0 1k\nxmissing a 0 no_such_subckt\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        measure.run_ngspice(deck)
    with pytest.raises(MeasureError, match="missing"):
        measure.run_ngspice(tmp_path / "absent.spice")
    with pytest.raises(MeasureError, match="not on PATH"):
        measure.run_ngspice(deck, executable="ngspice-absent-from-this-machine")

    slow = tmp_path / "slow.spice"
    slow.write_text(RC_DECK.format(format="").replace("tran 5p 8n", "tran 1f 8n"))
    with pytest.raises(MeasureError, match="did not finish"):
        measure.run_ngspice(slow, timeout=0.2)


# ANODE STEPPED WITH THE SWITCH OPEN
# The second anode starts above VEX, as the quench stack leaves it, so the step takes the excess
# bias across Rs*i_release. A latch control that landed inside the switch's hysteresis band on
# that step closed the switch in ngspice without a photon.
HELD_DECK = """spad stand-in with TRIG low and the anode stepped by a source
.include standin.spice
vcathode cathode 0 {cathode}
vdark t_dark 0 0
vanode_low a_low 0 pwl(0 0.4 {step_at} 0.4 {step_end} 0.3)
vanode_high a_high 0 pwl(0 {high} {step_at} {high} {step_end} 0.3)
x1 cathode a_low t_dark spad_standin
x2 cathode a_high t_dark spad_standin

.control
set num_threads=1
tran {step} {stop}
write held.raw all
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def held_open(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin_held")
    spad.render(folder / "standin.spice")
    deck = folder / "standin_held.spice"
    deck.write_text(HELD_DECK.format(cathode=VBD + VEX, high=VEX + 0.2, step_at=40e-9, step_end=40.01e-9,
                                     step=T_STEP, stop=T_STOP))
    measure.run_ngspice(deck)
    return measure.read_raw(folder / "held.raw", plot="tran")


@pytest.mark.parametrize("case", [1, 2])
def test_anode_step_without_photon_starts_no_avalanche(held_open, case):
    time = held_open["time"]
    assert time[-1] == pytest.approx(T_STOP)
    assert measure.vector(held_open, "a_low" if case == 1 else "a_high")[-1] == pytest.approx(0.3)
    assert np.abs(current(held_open, case)).max() < NO_CURRENT

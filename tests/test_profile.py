import os
import shutil

import numpy as np
import pytest

from tauquench.benches import profile

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

DECK = """* two transients
Vtrig trig 0 pwl(0 0 {tp} 0 {tp+10p} 1 {tp+60p} 1 {tp+70p} 0)
.param tp=20n
R1 trig a 1k
C1 a 0 10f
.control
tran 10p 40n 0 1n
alterparam tp = 30n
reset
tran 10p 50n 0 1n
.endc
.end
"""


def statistics(elapsed, accepted=0, rejected=0, analysis=0.0):
    return (f"Total elapsed time (seconds) = {elapsed} \nTransient timepoints = {accepted + rejected}\n"
            f"Accepted timepoints = {accepted}\nRejected timepoints = {rejected}\n"
            f"Transient analysis time = {analysis}\n")


def log(*marks):
    return "".join(f"{profile.MARK} {label}\n{text}" for label, text in marks)


def vectors(folder, index, times, trig=None):
    trig = np.zeros(len(times)) if trig is None else trig
    np.savetxt(folder / f"profile_{index}.txt", np.column_stack([times, trig]))


# DECK

def test_instrument_marks_every_transient():
    deck, count = profile.instrument(DECK)
    assert count == 2
    assert deck.count("rusage all") == 5
    assert "wrdata profile_2.txt v(trig)" in deck
    assert deck.index(f"echo {profile.MARK} end") < deck.index(".endc")


def test_instrument_without_transient_fails():
    with pytest.raises(profile.ProfileError, match="no transient"):
        profile.instrument("* deck\n.control\nop\n.endc\n.end\n")


def test_instrument_stray_endc_fails():
    with pytest.raises(profile.ProfileError, match="without .control"):
        profile.instrument("* deck\n.endc\n")


# INTERVALS

def test_photons_are_rising_crossings():
    time = np.arange(8) * 1e-9
    trig = np.array([0, 0.4, 0.6, 1, 0.2, 0, 0.5, 0])
    assert np.allclose(profile.photons(time, trig), [2e-9, 6e-9])


def test_classify_bounds():
    at = 1e-6
    offsets = np.array([-1.0, -0.1001, -0.1, 3.999, 4.0, 99.99, 100.0, 500.0])
    counts = profile.classify(at + offsets * 1e-9, np.array([at]))
    assert counts == {"settle": 2, "edge": 2, "hold": 2, "quiet": 2}


def test_classify_edge_wins_over_an_earlier_hold():
    first, second = 1e-6, 1e-6 + 20e-9
    time = np.array([second + 1e-9])
    assert profile.classify(time, np.array([first, second]))["edge"] == 1
    assert profile.classify(time, np.array([second, first]))["edge"] == 1


def test_classify_without_photon_is_settling():
    assert profile.classify(np.linspace(0, 1e-6, 5), np.array([])) == {"settle": 5, "edge": 0, "hold": 0, "quiet": 0}


# LOG

def test_parse_takes_each_analysis_against_its_start(tmp_path):
    text = log(("before 1", statistics(1.0)), ("after 1", statistics(3.0, 4, 1, 1.9)),
               ("before 2", statistics(3.5)), ("after 2", statistics(6.0, 5, 2, 2.4)),
               ("end", statistics(6.25, 5, 2, 2.4)))
    vectors(tmp_path, 1, np.linspace(0, 1e-6, 4))
    vectors(tmp_path, 2, np.linspace(0, 1e-6, 5))
    run = profile.parse("tt", text, tmp_path, 2, 6.5)
    assert run.load == 1.0 and run.tail == 0.25
    assert [analysis.wall for analysis in run.analyses] == [2.0, 3.0]
    assert [analysis.before for analysis in run.analyses] == [0.0, 0.5]
    assert [analysis.accepted for analysis in run.analyses] == [4, 5]
    assert run.points("settle") == 9


def test_parse_counts_without_a_reset(tmp_path):
    text = log(("before 1", statistics(1.0)), ("after 1", statistics(2.0, 4)),
               ("before 2", statistics(2.5, 4)), ("after 2", statistics(4.0, 9)), ("end", statistics(4.0, 9)))
    vectors(tmp_path, 1, np.linspace(0, 1e-6, 4))
    vectors(tmp_path, 2, np.linspace(0, 1e-6, 5))
    assert [analysis.accepted for analysis in profile.parse("tt", text, tmp_path, 2, 4.0).analyses] == [4, 5]


def test_parse_skips_a_transient_not_taken(tmp_path):
    text = log(("before 1", statistics(1.0)), ("after 1", statistics(2.0, 3)), ("end", statistics(2.5, 3)))
    vectors(tmp_path, 1, np.linspace(0, 1e-6, 3))
    assert len(profile.parse("tt", text, tmp_path, 2, 3.0).analyses) == 1


def test_parse_points_must_match_the_vectors(tmp_path):
    text = log(("before 1", statistics(1.0)), ("after 1", statistics(2.0, 3)), ("end", statistics(2.5, 3)))
    vectors(tmp_path, 1, np.linspace(0, 1e-6, 4))
    with pytest.raises(profile.ProfileError, match="rows"):
        profile.parse("tt", text, tmp_path, 1, 3.0)


@pytest.mark.parametrize("text, message", [
    (log(("before 1", statistics(1.0)), ("after 1", statistics(2.0, 3))), "marks"),
    (log(("after 1", statistics(2.0, 3)), ("before 1", statistics(1.0)), ("end", statistics(2.5))), "marks"),
    (log(("before 1", statistics(1.0)), ("after 1", "Accepted timepoints = 3\n"), ("end", statistics(2.5))), "elapsed"),
    (log(("before 1", statistics(1.0)), ("after 1", statistics("2.O", 3)), ("end", statistics(2.5))), "unreadable"),
    (log(("before 1", statistics(3.0)), ("after 1", statistics(2.0, 3)), ("end", statistics(3.5))), "backwards"),
    (log(("before 1", statistics(1.0, 5)), ("after 1", statistics(2.0, 3)), ("end", statistics(2.5))), "falls"),
    ("", "marks"),
])
def test_parse_garbled_log_fails(tmp_path, text, message):
    vectors(tmp_path, 1, np.linspace(0, 1e-6, 3))
    with pytest.raises(profile.ProfileError, match=message):
        profile.parse("tt", text, tmp_path, 1, 3.0)


def test_parse_missing_vectors_fail(tmp_path):
    text = log(("before 1", statistics(1.0)), ("after 1", statistics(2.0, 3)), ("end", statistics(2.5, 3)))
    with pytest.raises(profile.ProfileError, match="not written"):
        profile.parse("tt", text, tmp_path, 1, 3.0)
    (tmp_path / "profile_1.txt").write_text("0.0 0.0\nnot a number\n")
    with pytest.raises(profile.ProfileError, match="profile_1.txt"):
        profile.parse("tt", text, tmp_path, 1, 3.0)


# RUNS

@needs_ngspice
def test_profile_runs_a_deck(tmp_path):
    folder = tmp_path / "spec" / "photon" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    run = profile.profile(folder, tmp_path / "work")
    assert len(run.analyses) == 2
    assert all(analysis.intervals["edge"] > 0 and analysis.intervals["settle"] > 0 for analysis in run.analyses)
    assert run.wall >= run.load


def test_profile_without_deck_fails(tmp_path):
    with pytest.raises(profile.ProfileError, match="no run.sp"):
        profile.profile(tmp_path, tmp_path / "work")


def test_profile_without_spiceinit_fails(tmp_path):
    folder = tmp_path / "spec" / "photon" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    with pytest.raises(profile.ProfileError, match="spiceinit"):
        profile.profile(folder, tmp_path / "work")


def test_run_times_sum_per_bench(tmp_path):
    for bench, point, seconds in (("photon", "tt", 4), ("photon", "ss", 6), ("static", "tt", 1)):
        folder = tmp_path / bench / point
        folder.mkdir(parents=True)
        for name, stamp in (("run.sp", 1000), ("run.log", 1000 + seconds)):
            (folder / name).write_text("")
            os.utime(folder / name, (stamp, stamp))
    times = profile.run_times(tmp_path)
    assert sorted(times["photon"]) == [4, 6] and times["static"] == [1]


def test_run_times_need_every_log(tmp_path):
    folder = tmp_path / "photon" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(profile.ProfileError, match="no run.log"):
        profile.run_times(tmp_path)
    with pytest.raises(profile.ProfileError, match="no run folders"):
        profile.run_times(tmp_path / "photon")
    with pytest.raises(profile.ProfileError, match="no such folder"):
        profile.run_times(tmp_path / "missing")


# FIGURES AGAINST AN EARLIER RUN

CONFIG = """include = "signoff/kit.limits.toml"
[[spec]]
name = "own"
figure = "photon.t_out_ns"
unit = "ns"
max = 1.5
"""
LIMITS = """[[spec]]
name = "current"
figure = "static.i_armed_ua"
unit = "uA"
max = 2
[[spec]]
name = "area"
figure = "quench_frontend.area_um2"
max = 400
"""


def sign_off(root, values):
    for (bench, point), lines in values.items():
        folder = root / bench / point
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("")
        (folder / "run.log").write_text("".join(f"{line}\n" for line in lines))
    return root


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "kit.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "kit.limits.toml").write_text(LIMITS)
    return profile.rows(tmp_path / "signoff" / "kit.toml")


def test_rows_follow_includes(config):
    assert config == {"photon.t_out_ns": "ns", "static.i_armed_ua": "uA", "quench_frontend.area_um2": ""}


def test_rows_of_a_garbled_config_fail(tmp_path):
    (tmp_path / "kit.toml").write_text("[[spec]\n")
    with pytest.raises(profile.ProfileError, match="kit.toml"):
        profile.rows(tmp_path / "kit.toml")


@pytest.mark.parametrize("after, within", [
    ("0.8470", True), ("0.8455", True), ("0.8481", False), ("0.8449", False)])
def test_compare_one_picosecond(tmp_path, config, after, within):
    before = sign_off(tmp_path / "before", {("photon", "tt"): ["t_out_ns = 0.846", "t_out_ns = 0.900"]})
    later = sign_off(tmp_path / "after", {("photon", "tt"): [f"t_out_ns = {after}", "t_out_ns = 0.900"]})
    found = profile.compare(before, later, config)
    assert [item["within"] for item in found] == [within, True]


@pytest.mark.parametrize("after, within", [("1.7129", True), ("1.7110", True), ("1.7146", False), ("1.7093", False)])
def test_compare_a_tenth_of_a_percent(tmp_path, config, after, within):
    before = sign_off(tmp_path / "before", {("static", "ff"): ["i_armed_ua = 1.7112"]})
    later = sign_off(tmp_path / "after", {("static", "ff"): [f"i_armed_ua = {after}"]})
    assert [item["within"] for item in profile.compare(before, later, config)] == [within]


def test_compare_counts_the_values(tmp_path, config):
    before = sign_off(tmp_path / "before", {("photon", "tt"): ["t_out_ns = 0.846"]})
    later = sign_off(tmp_path / "after", {("photon", "tt"): ["t_out_ns = 0.846", "t_out_ns = 0.9"]})
    assert [item["within"] for item in profile.compare(before, later, config)] == [False]


@pytest.mark.parametrize("problem, message", [("missing", "no run in"), ("garbled", "unreadable value"),
                                              ("nolog", "no run.log")])
def test_compare_missing_or_garbled_runs_fail(tmp_path, config, problem, message):
    before = sign_off(tmp_path / "before", {("photon", "tt"): ["t_out_ns = 0.846"]})
    later = sign_off(tmp_path / "after", {("photon", "ss"): ["t_out_ns = 0.846"]})
    if problem != "missing":
        (later / "photon" / "tt").mkdir()
        (later / "photon" / "tt" / "run.log").write_text("t_out_ns = 0.8x6\n")
    if problem == "nolog":
        (later / "photon" / "tt" / "run.log").unlink()
    with pytest.raises(profile.ProfileError, match=message):
        profile.compare(before, later, config)


def test_compare_without_any_row_figure_fails(tmp_path, config):
    before = sign_off(tmp_path / "before", {("hold", "tt"): ["droop_mv = 1"]})
    with pytest.raises(profile.ProfileError, match="no figure of a row"):
        profile.compare(before, before, config)

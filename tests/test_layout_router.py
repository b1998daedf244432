import pytest

from tauquench import kits
from tauquench.layout import build, router
from tauquench.layout.router import LOWER, UPPER, Column, Drop


@pytest.fixture(scope="module")
def rules():
    return build.internal(kits.load("sky130", pdk_root="unused", check_paths=False).layout())


def channel_of(*drops, level=0):
    channel = router.Channel(level, level=level)
    channel.drops = [Drop(net, x, x + 46, side=side) for net, x, side in drops]
    return channel


def test_crossing_nets_split_one_of_them(rules):
    channel = channel_of(("a", 0, UPPER), ("b", 0, LOWER), ("b", 400, UPPER), ("a", 400, LOWER))
    parted = router.split(channel, rules)
    assert len(parted) == 1
    net = parted.pop()
    assert set(channel.segments_of(net)) == {f"{net}/upper", f"{net}/lower"}
    assert not router.cycle_members(set(channel.owner), channel.edges)


def test_pins_apart_by_the_metal1_space_are_no_constraint(rules):
    space = rules["metal1_space"]
    half = rules["via1"] // 2
    edge = 2 * half + space  # via pads wider than the 46-unit strips
    touching = channel_of(("a", 0, UPPER), ("b", edge - 1, LOWER))
    router.split(touching, rules)
    assert touching.edges == {("a", "b")}
    apart = channel_of(("a", 0, UPPER), ("b", edge, LOWER))
    router.split(apart, rules)
    assert apart.edges == set()


@pytest.mark.parametrize("order", [0, 1])
def test_tracks_follow_the_constraints_in_either_order(rules, order):
    drops = [("a", 0, UPPER), ("b", 0, LOWER), ("c", 600, UPPER), ("a", 600, LOWER)]
    channel = channel_of(*(drops if order == 0 else drops[::-1]))
    assert not router.split(channel, rules)
    router.pack(channel, [], rules)
    assert channel.tracks["c"] < channel.tracks["a"] < channel.tracks["b"]
    assert channel.count == 3 and channel.pitch == rules["via1"] + 2 * rules["via1_ext"] + rules["m2space"]


def test_one_sided_channel_packs_nets_that_do_not_overlap_on_one_track(rules):
    channel = channel_of(("a", 0, UPPER), ("a", 300, UPPER), ("b", 800, UPPER))
    router.split(channel, rules)
    router.pack(channel, [], rules)
    assert channel.count == 1 and channel.pitch == rules["track"] + rules["m2space"]


def test_a_split_net_without_a_column_gets_a_jog(rules):
    channel = channel_of(("a", 0, UPPER), ("b", 0, LOWER), ("b", 400, UPPER), ("a", 400, LOWER))
    channel.parted = router.split(channel, rules)
    net = next(iter(channel.parted))
    wanted, jogs = router.columns([channel], {}, {}, (0, 1000), rules)
    assert [(j.net, j.low, j.high, j.jog) for j in jogs] == [(net, 0, 0, True)]
    other = channel_of(("a", 0, UPPER), level=1)
    other.parted = set()
    channel.parted = {"a"}
    wanted, jogs = router.columns([channel, other], {}, {}, (0, 1000), rules)
    assert "a" in wanted and not [j for j in jogs if j.net == "a"]


def test_free_slot_takes_the_nearest_pitch_and_goes_past_the_end_if_it_must():
    assert router.free_slot(130, [], 64, 0, 640) == 128
    assert router.free_slot(130, [128], 64, 0, 640) in (64, 192)
    taken = list(range(0, 641, 64))
    assert router.free_slot(600, taken, 64, 0, 640) == 704


def test_columns_that_share_levels_keep_the_pitch(rules):
    one = channel_of(("a", 100, UPPER), ("b", 110, UPPER), level=0)
    two = channel_of(("a", 100, UPPER), ("b", 110, UPPER), level=1)
    for channel in (one, two):
        channel.parted = router.split(channel, rules)
    wanted, _ = router.columns([one, two], {}, {}, (0, 2000), rules)
    assert abs(wanted["a"].x - wanted["b"].x) >= rules["column"] + rules["m3space"]
    assert isinstance(wanted["a"], Column)


def test_a_port_column_runs_to_its_own_edge(rules):
    channel = channel_of(("a", 100, UPPER), level=2)
    channel.parted = set()
    wanted, _ = router.columns([channel], {"VSS": 3}, {"a": 0, "VSS": 6}, (0, 2000), rules)
    assert (wanted["a"].low, wanted["a"].high) == (0, 2)
    assert (wanted["VSS"].low, wanted["VSS"].high) == (3, 6)


# SPACED NETS

def overlapping(channel, a, b):
    (a0, a1), (b0, b1) = channel.spans[a], channel.spans[b]
    return a0 < b1 + 0 and b0 < a1


@pytest.mark.parametrize("order", [0, 1])
def test_a_spaced_net_keeps_free_tracks_beside_it_in_either_order(rules, order):
    # Three nets over the same span: packed plainly they take three adjacent tracks.
    drops = [("a", 0, UPPER), ("a", 400, UPPER), ("s", 100, UPPER), ("s", 500, UPPER), ("b", 50, UPPER),
             ("b", 450, UPPER)]
    plain = channel_of(*(drops if order == 0 else drops[::-1]))
    router.split(plain, rules)
    router.pack(plain, [], rules)
    assert plain.count == 3
    channel = channel_of(*(drops if order == 0 else drops[::-1]))
    router.split(channel, rules)
    router.pack(channel, [], rules, spaced=("s",))
    tracks = channel.tracks
    for other in ("a", "b"):
        assert abs(tracks[other] - tracks["s"]) >= 2, tracks
    assert channel.count == max(tracks.values()) + 1


def test_a_spaced_net_under_a_constraint_still_keeps_its_free_track(rules):
    # a's upper pin lies over s's lower pin, so a must be above s, and one track must stay free between them.
    channel = channel_of(("a", 0, UPPER), ("s", 0, LOWER), ("s", 400, UPPER), ("s", 600, LOWER))
    assert not router.split(channel, rules)
    router.pack(channel, [], rules, spaced=("s",))
    assert channel.tracks["s"] - channel.tracks["a"] == 2


def test_nets_beside_each_other_are_packed_as_before_without_spacing(rules):
    drops = [("a", 0, UPPER), ("a", 400, UPPER), ("s", 100, UPPER), ("s", 500, UPPER)]
    one, two = channel_of(*drops), channel_of(*drops)
    for channel, spaced in ((one, ()), (two, ("elsewhere",))):
        router.split(channel, rules)
        router.pack(channel, [], rules, spaced=spaced)
    assert one.tracks == two.tracks and one.count == 2


def test_a_spaced_column_keeps_two_pitches_from_its_neighbours(rules):
    pitch = rules["column"] + rules["m3space"]
    assert router.free_slot(128, [], 64, 0, 640, wide=[128]) in (0, 256)
    assert router.free_slot(128, [64], 64, 0, 640, wide=[256]) == 128
    assert router.free_slot(128, [128], 64, 0, 640, wide=[256]) == 64
    # Both orders of the two columns: the spaced net is placed first or second.
    for first, second in (("a", "s"), ("s", "a")):
        one = channel_of((first, 100, UPPER), (second, 110, UPPER), level=0)
        two = channel_of((first, 100, UPPER), (second, 110, UPPER), level=1)
        for channel in (one, two):
            channel.parted = router.split(channel, rules)
        wanted, _ = router.columns([one, two], {}, {}, (0, 4000), rules, spaced=("s",))
        assert abs(wanted["a"].x - wanted["s"].x) >= 2 * pitch
        plain, _ = router.columns([one, two], {}, {}, (0, 4000), rules)
        assert abs(plain["a"].x - plain["s"].x) == pitch

import pytest

from tauquench import kits
from tauquench.layout import spacing
from tauquench.layout.shapes import Rect


@pytest.fixture(scope="module")
def table():
    return kits.load("sky130", pdk_root="unused", check_paths=False).table["layout"]


@pytest.fixture(scope="module")
def rules(table):
    return spacing.load(table)


def shapes(rules, *rects, nets=None):
    return spacing.Shapes(rules, rects, nets)


# LOADING

@pytest.mark.parametrize("change, says", [
    ({"layer_classes": None}, "no 'layer_classes'"),
    ({"spacing": [["ndiff", "nowhere", 0.3]]}, "no layer has: nowhere"),
    ({"spacing": [["ndiff", 0.3]]}, "spacing rows"),
    ({"spacing": [["ndiff", "ndiff", "wide"]]}, "spacing rows"),
    ({"spacing_windows": [["hv", "hv", 1.07, 1.05]]}, "smaller to a larger"),
    ({"spacing_windows": [["hv", "hv", 1.05]]}, "spacing_windows rows"),
    ({"spacing": [["ndiff", "pdiff", 2.0, "other_net"]]}, "one class on both sides"),
])
def test_garbled_rules_fail(table, change, says):
    broken = {**table, **{key: value for key, value in change.items() if value is not None}}
    for key, value in change.items():
        if value is None:
            del broken[key]
    with pytest.raises(spacing.RuleError, match=says):
        spacing.load(broken)


def test_rules_hold_in_both_orders(rules):
    assert rules.pairs[("ndiff", "ptap")] == rules.pairs[("ptap", "ndiff")] == 74
    assert rules.windows[("hv", "nwell")] == rules.windows[("nwell", "hv")] == [(173, 177)]


# OFFSETS

@pytest.mark.parametrize("gap, shift", [(74, 0), (73, 1), (80, -6)])
def test_ndiff_to_ptap_just_at_and_past_the_limit(rules, gap, shift):
    diff = shapes(rules, Rect("mvndiff", 0, 0, 100, 100))
    tap = shapes(rules, Rect("mvpsubdiff", 100 + gap, 0, 200 + gap, 100))
    assert spacing.offset(diff, tap, 0) == shift


def test_a_shape_out_of_reach_sideways_is_no_neighbour(rules):
    diff = shapes(rules, Rect("mvndiff", 0, 0, 100, 100))
    beside = shapes(rules, Rect("mvpsubdiff", 150, 100 + 74, 250, 200 + 74))
    assert spacing.offset(diff, beside, 0) is None
    near = shapes(rules, Rect("mvpsubdiff", 150, 100 + 73, 250, 200 + 73))
    assert spacing.offset(diff, near, 0) == 100 + 74 - 150


@pytest.mark.parametrize("swap", [False, True])
def test_the_widest_rule_wins_in_either_order(rules, swap):
    near = [Rect("mvndiff", 0, 0, 100, 100), Rect("mvpdiff", 0, 200, 100, 300)]
    tap = [Rect("mvpsubdiff", 110, 0, 200, 300)]
    first, second = (tap, near) if swap else (near, tap)
    if swap:
        first = [Rect(r.layer, -r.x1, r.y0, -r.x0, r.y1) for r in first]
        second = [Rect(r.layer, -r.x1, r.y0, -r.x0, r.y1) for r in second]
    need = spacing.offset(shapes(rules, *first), shapes(rules, *second), 0)
    assert need == 152 - 10


def test_wells_on_one_net_need_no_spacing_and_others_two_um(rules):
    left, right = Rect("nwell", 0, 0, 200, 200), Rect("nwell", 300, 0, 500, 200)
    assert spacing.offset(shapes(rules, left, nets=["VDDH"]), shapes(rules, right, nets=["VDDH"]), 0) is None
    assert spacing.offset(shapes(rules, left, nets=["VDDH"]), shapes(rules, right, nets=["couple"]), 0) == 300
    assert spacing.offset(shapes(rules, left), shapes(rules, right, nets=["VDDH"]), 0) == 300


@pytest.mark.parametrize("gap, moved", [(209, 209), (210, 214), (213, 214), (214, 214), (215, 215)])
def test_a_gap_inside_a_window_moves_to_its_end(rules, gap, moved):
    left = shapes(rules, Rect("mvndiff", 0, 0, 100, 100))
    right = shapes(rules, Rect("mvndiff", 100, 0, 200, 100))
    assert spacing.offset(left, right, 0, at_least=gap) == moved


def test_at_least_holds_when_no_rule_joins(rules):
    left = shapes(rules, Rect("metal3", 0, 0, 100, 100))
    right = shapes(rules, Rect("mvndiff", 0, 0, 100, 100))
    assert spacing.offset(left, right, 1) is None
    assert spacing.offset(left, right, 1, at_least=40) == 40


def test_moved_shapes_keep_their_nets(rules):
    one = shapes(rules, Rect("nwell", 0, 0, 200, 200), nets=["VDDH"]).moved(1000, 0)
    assert one.bounds() == (1000, 0, 1200, 200)
    other = shapes(rules, Rect("nwell", 0, 0, 200, 200), nets=["VDDH"]).moved(1300, 0)
    assert spacing.offset(one, other, 0) is None

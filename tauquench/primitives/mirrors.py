"""Current mirrors: a diode-connected reference and its outputs interdigitated in one row."""

from .arrays import body_of, units
from .cells import PrimitiveError


def current_mirror(name, kit, rules, device="thick_nmos", w=1.0, l=1.0, ratio=(1, 2), unit=1, dummies=1):
    """Reference IN and outputs OUT1.. whose widths are in the ratio given, exactly in fingers: each step of the
    ratio is unit fingers. Sources on the body's supply."""
    if len(ratio) < 2 or any(int(step) != step or step < 1 for step in ratio):
        raise PrimitiveError(f"{name}: the ratio needs a reference and at least one output, in whole fingers")
    supply = body_of(device, rules)
    nets = [("IN", "IN", supply)] + [(f"OUT{index}", "IN", supply) for index in range(1, len(ratio))]
    fingers = [int(step) * unit for step in ratio]
    about = (f"{device} mirror w={w:g} l={l:g}, {' : '.join(str(f) for f in fingers)} fingers, interdigitated, "
             f"{dummies} dummy at each end")
    return units(name, kit, rules, device, w, l, nets, fingers, "interdigitated", dummies, about, family="mirrors")

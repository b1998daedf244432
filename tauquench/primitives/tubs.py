"""Isolated p-well tubs: a deep n-well under a p+ ring on the tub's net, closed by an n-well ring on the
isolation net."""

from . import rings


def tub(drawing, inside, rules, thick=True):
    """Draw a tub around the clear box inside and return the centre lines of its p+ ring and its n+ ring, and the
    edge of the deep n-well."""
    layers = rules["layers"]
    half = rules["tap_width"] // 2
    tap_ring = rings.around(inside, rules["tap_width"], rules)
    rings.draw(drawing, tap_ring, rules, "p", thick=thick)
    low = half + rules["tub_tap_gap"]
    well_inner = (tap_ring[0] - low, tap_ring[1] - low, tap_ring[2] + low, tap_ring[3] + low)
    grow = rules["tub_well_inside"]
    deep = (well_inner[0] - grow, well_inner[1] - grow, well_inner[2] + grow, well_inner[3] + grow)
    drawing.add(layers["deep_nwell"], *deep)
    band = rules["tub_well_inside"] + rules["tub_well_outside"]
    middle = rules["tub_well_inside"] - band // 2
    well_ring = (deep[0] + middle, deep[1] + middle, deep[2] - middle, deep[3] - middle)
    for side in rings.sides(well_ring, band // 2):
        drawing.add(layers["nwell"], *side)
    rings.draw(drawing, well_ring, rules, "n", thick=thick, well=False)
    return tap_ring, well_ring, deep

"""Cross-coupled pairs: two devices, each gate on the other's drain, in a common-centroid row."""

from .arrays import units


def cross_pair(name, kit, rules, device="thick_nmos", w=1.0, l=0.5, fingers=2, dummies=1, source="S"):
    """Drains A and B, A's gate on B and B's on A. With an even finger count the row is common centroid, so
    each cross connection sees the same wiring."""
    nets = [("A", "B", source), ("B", "A", source)]
    pattern = "common_centroid" if fingers % 2 == 0 else "interdigitated"
    about = f"cross-coupled {device} pair w={w:g} l={l:g}, {fingers} fingers each, {pattern.replace('_', ' ')}"
    return units(name, kit, rules, device, w, l, nets, [fingers, fingers], pattern, dummies, about, family="pairs")

"""Well ties: contacted tap strips on the substrate or in an n-well."""

from tauquench.layout.shapes import Drawing, Label, Rect

from .rings import TAPS, THIN_TAPS


def strip(tap, x0, x1, y, rules, inset=None, thick=True):
    """A contacted tap strip on the centre line y from x0 to x1: p+ (tap p) or n+ (tap n), with no well."""
    layers = rules["layers"]
    diffusion, contact = (layers[name] for name in (TAPS if thick else THIN_TAPS)[tap])
    half, cut, metal = rules["tap_width"] // 2, rules["contact_size"] // 2, rules["strip_metal1"] // 2
    inset = 2 * rules["tap_width"] if inset is None else inset
    rects = [Rect(diffusion, x0, y - half, x1, y + half)]
    if layers["li"]:
        rects.append(Rect(layers["li"], x0, y - cut, x1, y + cut))
    rects.append(Rect(layers["metal1"], x0, y - metal, x1, y + metal))
    if x1 - x0 > 2 * inset + rules["contact_size"]:
        rects.append(Rect(contact, x0 + inset, y - cut, x1 - inset, y + cut))
        if layers["li_contact"]:
            rects.append(Rect(layers["li_contact"], x0 + inset, y - cut, x1 - inset, y + cut))
    return rects


def tie(drawing, kind, x0, length, y, rules, thick=True):
    """A well tie of the given length from x0 on the centre line y: substrate (p+) or nwell (n+ in its own
    n-well). Returns the tie's metal1 and, for an n-well tie, its well."""
    tap = "p" if kind == "substrate" else "n"
    rects = strip(tap, x0, x0 + length, y, rules, inset=rules["tap_width"], thick=thick)
    if kind == "nwell":
        grow = rules["tap_width"] // 2 + rules["well_surround"]
        surround = rules["well_surround"]
        rects.insert(0, Rect(rules["layers"]["nwell"], x0 - surround, y - grow, x0 + length + surround, y + grow))
    elif kind != "substrate":
        raise ValueError(f"a well tie is on the substrate or in an nwell, not '{kind}'")
    drawing.rects.extend(rects)
    metal = next(r for r in rects if r.layer == rules["layers"]["metal1"])
    return metal, rects[0] if kind == "nwell" else None


def well_ties(name, length, rules, kinds=("substrate", "nwell"), nets=None, thick=True):
    """Ties one above the other, each labelled with its net as a port: by default the ground for the substrate
    and the thick supply for the n-well."""
    nets = nets or {"substrate": rules["ground"], "nwell": rules["thick_supply"]}
    drawing = Drawing(name)
    pitch = rules["tap_width"] + 2 * rules["well_surround"] + rules["core_gap"]
    for index, kind in enumerate(kinds):
        metal, _ = tie(drawing, kind, 0, length, index * pitch, rules, thick)
        drawing.labels.append(Label(nets[kind], metal, index + 1))
    return drawing

"""Guard rings: closed tap rings contacted all round, single or double."""

from tauquench.layout.shapes import Drawing, Label, Rect

TAPS = {"p": ("thick_ptap", "thick_ptap_contact"), "n": ("thick_ntap", "thick_ntap_contact")}
THIN_TAPS = {"p": ("ptap", "ptap_contact"), "n": ("ntap", "ntap_contact")}


def sides(box, width):
    """The four sides of a ring on the centre line box, each width either side of it; the corners overlap."""
    x0, y0, x1, y1 = box
    return [(x0 - width, y0 - width, x1 + width, y0 + width), (x0 - width, y1 - width, x1 + width, y1 + width),
            (x0 - width, y0 - width, x0 + width, y1 + width), (x1 - width, y0 - width, x1 + width, y1 + width)]


def draw(drawing, box, rules, kind, tap_width=None, thick=True, well=True):
    """A closed ring on the centre line box: p+ on the substrate (kind p) or n+ in an n-well (kind n), of the
    thick-oxide taps unless thick is False. With well False an n+ ring lies in an n-well drawn by the caller."""
    layers = rules["layers"]
    tap, contact = (layers[name] for name in (TAPS if thick else THIN_TAPS)[kind])
    width = tap_width or rules["tap_width"]
    half = width // 2
    cut = half - (rules["tap_width"] - rules["contact_size"]) // 2
    metal = cut + (rules["ring_metal1"] - rules["contact_size"]) // 2
    inset = 2 * width  # contact strips stop short of the corners, so the crossing strips keep licon.2
    x0, y0, x1, y1 = box
    strips = [(x0 + inset, y0 - cut, x1 - inset, y0 + cut), (x0 + inset, y1 - cut, x1 - inset, y1 + cut),
              (x0 - cut, y0 + inset, x0 + cut, y1 - inset), (x1 - cut, y0 + inset, x1 + cut, y1 - inset)]
    if kind == "n" and well:
        for side in sides(box, half + rules["ring_nwell_surround"]):
            drawing.add(layers["nwell"], *side)
    for side in sides(box, half):
        drawing.add(tap, *side)
    if layers["li"]:
        for side in sides(box, cut):
            drawing.add(layers["li"], *side)
    for strip in strips:
        drawing.add(contact, *strip)
    for side in sides(box, metal):
        drawing.add(layers["metal1"], *side)
    if layers["li_contact"]:
        for strip in strips:
            drawing.add(layers["li_contact"], *strip)


def outer_box(box, rules, tap_width=None):
    """Centre line of the n+ ring around a p+ ring on box."""
    pitch = rules["ring_pitch"] + (tap_width or rules["tap_width"]) - rules["tap_width"]
    return (box[0] - pitch, box[1] - pitch, box[2] + pitch, box[3] + pitch)


def label(drawing, box, rules, net, port):
    """A port label on the ring's metal1, at the middle of its lower side."""
    metal = rules["ring_metal1"] // 2
    middle = (box[0] + box[2]) // 2
    rect = Rect(rules["layers"]["metal1"], middle - metal, box[1] - metal, middle + metal, box[1] + metal)
    drawing.labels.append(Label(net, rect, port))


def around(inside, width, rules, kind="p"):
    """Centre line of a ring of tap width width that leaves the box inside clear."""
    clear = width // 2 + (rules["ring_nwell_surround"] if kind == "n" else 0)
    return (inside[0] - clear, inside[1] - clear, inside[2] + clear, inside[3] + clear)


def single(name, inside, rules, kind="p", net=None, tap_width=None, thick=True):
    """One ring around the clear box inside (x0, y0, x1, y1) in internal units."""
    width = tap_width or rules["tap_width"]
    box = around(inside, width, rules, kind)
    drawing = Drawing(name)
    draw(drawing, box, rules, kind, width, thick)
    label(drawing, box, rules, net or (rules["ground"] if kind == "p" else rules["thick_supply"]), 1)
    return drawing


def double(name, inside, rules, tap_width=None, nets=None):
    """p+ ring on the ground and n+ ring in an n-well on the thick supply around the clear box inside."""
    ground, supply = nets or (rules["ground"], rules["thick_supply"])
    width = tap_width or rules["tap_width"]
    inner = around(inside, width, rules)
    outer = outer_box(inner, rules, width)
    drawing = Drawing(name)
    draw(drawing, inner, rules, "p", width)
    draw(drawing, outer, rules, "n", width)
    label(drawing, outer, rules, supply, 1)
    label(drawing, inner, rules, ground, 2)
    return drawing

"""Draw the ring rule's GDS cases into this folder: python tests/cases/ring/make_cases.py"""

from pathlib import Path

import klayout.db as db

FOLDER = Path(__file__).parent
COMMAND = "python tests/cases/ring/make_cases.py"
DBU = 0.001

# Layer numbers from the kits' own layer tables, kept apart from the kit map that the rule reads.
LAYERS = {
    "sky130": {
        "diff": (65, 20), "poly": (66, 20), "hvi": (75, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
        "nwell": (64, 20), "dnwell": (64, 18), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
        "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20),
        "metal1_label": (68, 5), "metal3_label": (70, 5), "metal3_pin": (70, 16),
    },
    "sg13g2": {
        "diff": (1, 0), "poly": (5, 0), "hvi": (44, 0), "tap": (1, 0), "psdm": (14, 0),
        "nwell": (31, 0), "dnwell": (32, 0), "licon": (6, 0),
        "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
        "metal1_label": (8, 25), "metal3_label": (30, 25), "metal3_pin": (30, 2),
    },
}

WIDTH = 0.3      # tap and ring metal
IMPLANT = 0.125  # select layer beyond the tap
WELL = 0.33      # n-well beyond the n+ tap
CONTACT = 0.17


def region(*boxes) -> db.Region:
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(DBU))
    return result


def sides(half: float, width: float) -> db.Region:
    """A square ring as Magic draws it: bottom and top bars, then the two sides between them."""
    inner = half - width
    return region((-half, -half, half, -inner), (-half, inner, half, half),
                  (-half, -inner, -inner, inner), (inner, -inner, half, inner))


def options() -> db.SaveLayoutOptions:
    """GDS written with the command as library name and no timestamps, so that a rerun rewrites the same bytes."""
    result = db.SaveLayoutOptions()
    result.format = "GDS2"
    result.gds2_libname = COMMAND
    result.gds2_write_timestamps = False
    return result


class Case:
    def __init__(self, kit: str, name: str):
        self.kit, self.name = kit, name
        self.layers = LAYERS[kit]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)

    def draw(self, layer: str, shapes: db.Region, cell=None):
        if layer in self.layers:
            (cell or self.top).shapes(self.layout.layer(*self.layers[layer])).insert(shapes)

    def label(self, layer: str, text: str, x: float, y: float):
        if layer in self.layers:
            self.top.shapes(self.layout.layer(*self.layers[layer])).insert(db.DText(text, x, y))

    def device(self, x: float, y: float, thick: bool = True):
        """An NMOS of two fingers, placed as a subcell."""
        name = "nmos_thick" if thick else "nmos_thin"
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            self.draw("diff", region((-1.5, -0.5, 1.5, 0.5)), cell)
            self.draw("poly", region((-1.0, -0.9, -0.5, 0.9), (0.5, -0.9, 1.0, 0.9)), cell)
            self.draw("nsdm", region((-1.625, -0.625, 1.625, 0.625)), cell)
            if thick:
                self.draw("hvi", region((-2.0, -1.4, 2.0, 1.4)), cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def ring(self, half: float, kind: str, net: str, metal: str = "metal1", gap=None):
        """A tap ring with contacts up to metal1 and its net's label on metal1 or metal3 at the bottom bar."""
        cut = region(gap) if gap else db.Region()
        for layer in ("tap", "li", "metal1"):
            self.draw(layer, sides(half, WIDTH) - cut)
        self.draw("psdm" if kind == "p" else "nsdm", sides(half + IMPLANT, WIDTH + 2 * IMPLANT) - cut)
        if kind == "n":
            self.draw("nwell", sides(half + WELL, WIDTH + 2 * WELL) - cut)

        middle = half - WIDTH / 2
        spots = [(x, y) for step in (-0.5, 0.0, 0.5) for x, y in ((step * half, -middle), (step * half, middle),
                                                                  (-middle, step * half), (middle, step * half))]
        contacts = region(*[(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2) for x, y in spots])
        contacts = contacts.not_interacting(cut)
        self.draw("licon", contacts)
        self.draw("mcon", contacts)

        y = -middle
        if metal == "metal1":
            self.label("metal1_label", net, 0.0, y)
            return
        for layer, size in (("via1", 0.2), ("metal2", 0.5), ("via2", 0.2), ("metal3", 0.6), ("metal3_pin", 0.6)):
            self.draw(layer, region((-size / 2, y - size / 2, size / 2, y + size / 2)))
        self.label("metal3_label", net, 0.0, y)

    def double(self, half: float = 3.5, p_gap=None, n_gap=None, ground: str = "VSS"):
        """The p+ ring on the ground net inside the n+ ring on VDDH, 1.5 um apart."""
        self.ring(half, "p", ground, gap=p_gap)
        self.ring(half + 1.5, "n", "VDDH", metal="metal3", gap=n_gap)

    def write(self) -> Path:
        path = FOLDER / self.kit / f"{self.name}.gds"
        path.parent.mkdir(exist_ok=True)
        self.layout.write(str(path), options())
        return path


# CASES

def closed(case):
    case.device(0, 0)
    case.double()


def open_p(case):
    case.device(0, 0)
    case.double(p_gap=(3.0, -1.0, 3.7, 1.0))


def open_n(case):
    case.device(0, 0)
    case.double(n_gap=(-1.0, 4.3, 1.0, 5.4))


def p_only(case):
    case.device(0, 0)
    case.ring(3.5, "p", "VSS")


def outside(case):
    case.device(0, 0)
    case.device(12, 0)
    case.double()


def thin_outside(case):
    case.device(0, 0)
    case.device(12, 0, thick=False)
    case.double()


def thin_only(case):
    case.device(0, 0, thick=False)


def tub(case):
    case.device(0, 0)
    case.draw("dnwell", region((-4.4, -4.4, 4.4, 4.4)))
    case.ring(4.2, "n", "ISO")
    case.ring(3.0, "p", "TUB")
    case.double(half=6.5)


def strip(case):
    case.device(-2.5, 0)
    case.device(2.5, 0)
    case.double(half=5.5)
    shared = region((-0.15, -5.2, 0.15, 5.2))
    for layer in ("tap", "li", "metal1"):
        case.draw(layer, shared)
    case.draw("psdm", shared.sized(int(IMPLANT / DBU)))
    tie = region((1.5, -2.6, 3.5, -2.3))
    case.draw("tap", tie)
    case.draw("psdm", tie.sized(int(IMPLANT / DBU)))


def wrong_net(case):
    case.device(0, 0)
    case.double(ground="VDDL")


CASES = {
    "sky130": {
        "closed": (closed, "closed double ring around a thick NMOS", "pass"),
        "open_p": (open_p, "p+ ring with 2 um of its right side removed", "fail, gap from 3.5, -1 to 3.5, 1"),
        "open_n": (open_n, "n+ ring with 2 um of its top side removed", "fail, gap from -1, 5 to 1, 5"),
        "p_only": (p_only, "p+ ring only", "fail, no n+ ring"),
        "outside": (outside, "a second thick NMOS outside the rings at 12, 0", "fail, no ring at 12, 0"),
        "thin_outside": (thin_outside, "a thin-oxide NMOS outside the rings", "pass"),
        "thin_only": (thin_only, "a thin-oxide NMOS and no ring", "pass, 0 thick gates"),
        "tub": (tub, "thick NMOS in a deep n-well tub with its own n+ and p+ rings, inside the double ring", "pass"),
        "strip": (strip, "two thick NMOS with a shared p+ strip across the ring and a loose p+ tie", "pass"),
        "wrong_net": (wrong_net, "p+ ring labelled VDDL", "fail, not tied to VSS"),
    },
    "sg13g2": {
        "closed": (closed, "closed double ring around a thick NMOS", "pass"),
        "open_p": (open_p, "p+ ring with 2 um of its right side removed", "fail, gap from 3.5, -1 to 3.5, 1"),
    },
}


def main():
    rows = []
    for kit, cases in CASES.items():
        for name, (drawing, what, expected) in cases.items():
            case = Case(kit, name)
            drawing(case)
            case.write()
            rows.append(f"| `{kit}/{name}.gds` | {what} | {expected} |")

    # Inputs the rule must refuse
    (FOLDER / "sky130" / "empty.gds").write_bytes(b"")
    nothing = db.Layout()
    nothing.dbu = DBU
    nothing.write(str(FOLDER / "sky130" / "no_cell.gds"), options())
    whole = (FOLDER / "sky130" / "closed.gds").read_bytes()
    (FOLDER / "sky130" / "garbled.gds").write_bytes(whole[:len(whole) // 2])
    rows += ["| `sky130/empty.gds` | a file of no bytes | fail |",
             "| `sky130/no_cell.gds` | a GDS library with no cell | fail |",
             "| `sky130/garbled.gds` | the first half of `sky130/closed.gds` | fail |"]

    (FOLDER / "README.md").write_text(
        "# Ring rule cases\n\n"
        f"Written by `{COMMAND}` from the repository root. Change the script and run it again rather than editing the GDS files.\n"
        "Each GDS library is named after that command. Units are um.\n\n"
        "| File | Drawn | Expected |\n|---|---|---|\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    main()

import copy
import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from tauquench import kits
from tauquench.kits import KitError
from tauquench.layout import build, klayout_db, magic
from tauquench.layout.klayout_db import KlayoutError
from tauquench.layout.shapes import Drawing, Instance, Label, Rect
from tauquench.primitives import rings, tubs, ties

KITS = ("sky130", "sg13g2")

# Layers that Magic derives itself and that this back end does not write the same way, per kit, with the reason.
# None are left: the implants, HVI and ThickGateOx follow the cifoutput steps (grow, bridge, close, grow-min,
# hole fill) and the cuts follow squares-grid, so every layer of both files is compared.
MAGIC_ONLY = {"sky130": {}, "sg13g2": {}}

needs_magic = pytest.mark.skipif(not shutil.which("magic") or not os.environ.get("PDK_ROOT"),
                                 reason="needs Magic and the kits under PDK_ROOT")


def map_only(name):
    return kits.load(name, pdk_root="unused", check_paths=False)


def installed(name):
    kit = map_only(name)
    if not (Path(os.environ["PDK_ROOT"]) / kit.table["pdk"]).is_dir():
        pytest.skip(f"{kit.table['pdk']} is not under PDK_ROOT")
    return kits.load(name)


def with_grid(name):
    """A kit map with the Magic grid in [layout], which is all this back end reads from that table."""
    kit = map_only(name)
    kit.table = copy.deepcopy(kit.table)
    kit.table.setdefault("layout", {}).setdefault("grid", 0.005)
    return kit


def read(path):
    """{(layer, datatype): (region, sorted texts)} of the only top cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    assert len(layout.top_cells()) == 1
    cell = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        texts = sorted((shape.text_string, shape.text_trans.disp.x, shape.text_trans.disp.y)
                       for shape in shapes.each() if shape.is_text())
        found[(info.layer, info.datatype)] = (db.Region(shapes), texts)
    return cell.name, found


def written(kit, drawing, tmp_path):
    return read(klayout_db.write(kit, drawing, tmp_path / f"{drawing.name}.gds"))[1]


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


# AGAINST MAGIC

def cells(rules):
    inside = (0, 0, 2000, 1200)
    strips = Drawing("tap_strips")
    strips.rects += ties.strip("p", 0, 2000, 0, rules) + ties.strip("n", 0, 2000, 600, rules, thick=False)
    tub = Drawing("tub")
    tubs.tub(tub, inside, rules)
    return [rings.double("ring_double", inside, rules),
            rings.single("ring_single", inside, rules),
            rings.single("ring_single_n", inside, rules, kind="n"),
            rings.single("ring_thin_n", inside, rules, kind="n", thick=False),
            rings.single("ring_wide", inside, rules, tap_width=2 * rules["tap_width"]),
            ties.well_ties("well_ties", 2400, rules),
            ties.well_ties("well_ties_thin", 2400, rules, thick=False),
            strips, tub]


@needs_magic
@pytest.mark.parametrize("name", KITS)
def test_shapes_match_magic_layer_by_layer(name, tmp_path):
    kit = installed(name)
    try:
        table = kit.layout()
    except KitError as error:
        pytest.skip(f"{error}: the SG13G2 generator rules are not in the kit map yet, so no cell can be drawn")
    rules = build.internal(table)
    folder = tmp_path / "magic"
    folder.mkdir()
    for drawing in cells(rules):
        magic.run(kit, magic.draw(folder, drawing), folder, drawing.name)
        theirs_name, theirs = read(folder / f"{drawing.name}.gds")
        ours_name, ours = read(klayout_db.write(kit, drawing, tmp_path / "klayout" / f"{drawing.name}.gds"))
        assert ours_name == theirs_name == drawing.name
        compared = set(ours) | set(theirs)
        assert len(compared) >= 4, f"{drawing.name}: only {sorted(compared)}"
        for pair in sorted(compared):
            if pair in MAGIC_ONLY[name]:
                continue
            region, texts = ours.get(pair, (db.Region(), []))
            magic_region, magic_texts = theirs.get(pair, (db.Region(), []))
            difference = region ^ magic_region
            assert difference.area() == 0, (f"{name} {drawing.name} {pair[0]}/{pair[1]}: XOR area "
                                            f"{difference.area() * 1e-6:.6f} um2 at {difference.bbox()}")
            assert texts == magic_texts, f"{name} {drawing.name} {pair[0]}/{pair[1]}"


# CONTACT CUTS

def test_contact_block_is_cut_into_a_centred_array(tmp_path):
    drawing = Drawing("block")
    drawing.add("mvpsubdiff", 176, 276, 394, 426)
    drawing.add("mvpsubdiffcont", 200, 300, 370, 402)  # 0.85 x 0.51 um at 1.0, 1.5
    found = written(map_only("sky130"), drawing, tmp_path)
    cuts = boxes(found[(66, 44)][0])
    assert cuts == [(x, y, x + 170, y + 170) for x in (1000, 1340, 1680) for y in (1500, 1840)]


def test_contact_strip_is_cut_along_its_length(tmp_path):
    drawing = Drawing("strip")
    drawing.add("mvpsubdiff", 188, 88, 246, 312)
    drawing.add("mvpsubdiffcont", 200, 100, 234, 300)  # 0.17 x 1.0 um
    drawing.add("locali", 200, 100, 234, 300)
    drawing.add("viali", 200, 100, 234, 300)
    found = written(map_only("sky130"), drawing, tmp_path)
    licon = boxes(found[(66, 44)][0])
    assert licon == [(1000, y, 1170, y + 170) for y in (575, 915, 1255)]
    mcon = boxes(found[(67, 44)][0])
    assert mcon == [(1000, y, 1170, y + 170) for y in (555, 915, 1275)]
    assert boxes(found[(65, 44)][0]) == [(940, 440, 1230, 1560)]


def test_via_keeps_its_border():
    drawing = Drawing("via")
    drawing.add("via1", 0, 0, 52, 52)  # 0.26 um, a 0.15 um cut and 0.055 of metal on each side
    found, _, _ = klayout_db.shapes(map_only("sky130"), drawing)
    assert boxes(found["via1"]) == [(55, 55, 205, 205)]
    assert boxes(found["metal1"]) == boxes(found["metal2"]) == [(0, 0, 260, 260)]


def test_large_sg13g2_contact_takes_the_wider_space():
    drawing = Drawing("large")
    drawing.add("psubdiffcont", 0, 0, 400, 400)  # 2 um square, above the 1.51 um of the large array rule
    found, _, _ = klayout_db.shapes(with_grid("sg13g2"), drawing)
    cuts = boxes(found["licon"])
    xs = sorted({box[0] for box in cuts})
    assert len(cuts) == 36 and {b - a for a, b in zip(xs, xs[1:])} == {360}


# IMPLANTS AND MARKERS

def test_tap_implant_is_grown_and_merged():
    drawing = Drawing("taps")
    drawing.add("psubdiff", 0, 0, 100, 58)
    drawing.add("psubdiff", 160, 0, 260, 58)  # 0.3 um apart, below the 0.38 um implant spacing
    drawing.add("nsubdiff", 0, 400, 100, 458)
    found, _, _ = klayout_db.shapes(map_only("sky130"), drawing)
    assert boxes(found["psdm"]) == [(-125, -125, 1425, 415)]
    assert boxes(found["nsdm"]) == [(-125, 1875, 625, 2415)]
    assert found["hvi"].is_empty()


def test_narrow_hv_tap_gets_a_full_width_hvi():
    drawing = Drawing("narrow")
    drawing.add("mvpsubdiff", 0, 0, 400, 58)  # 2.0 x 0.29 um; grown by 0.185 it is 0.66 um, below 0.84
    found, _, _ = klayout_db.shapes(map_only("sky130"), drawing)
    assert boxes(found["hvi"]) == [(-185, -275, 2185, 565)]


def test_port_label_writes_text_and_pin(tmp_path):
    drawing = Drawing("port")
    metal = drawing.add("metal1", 0, 0, 100, 46)
    drawing.labels.append(Label("VSS", metal, 1))
    drawing.labels.append(Label("note", Rect("metal1", 0, 0, 20, 20)))
    found = written(map_only("sky130"), drawing, tmp_path)
    assert found[(68, 5)][1] == [("VSS", 250, 115), ("note", 50, 50)]
    assert boxes(found[(68, 16)][0]) == [(0, 0, 500, 230)]
    assert boxes(found[(68, 5)][0]) == [(0, 0, 100, 100)]


# REFUSALS

def test_drawing_with_device_cells_is_refused(tmp_path):
    drawing = rings.single("with_device", (0, 0, 400, 400), build.internal(map_only("sky130").layout()))
    drawing.instances.append(Instance("sky130_fd_pr__nfet_g5v0d10v5_ABC", "M1", 100, 100))
    with pytest.raises(KlayoutError, match=r"with_device .*sky130_fd_pr__nfet_g5v0d10v5_ABC.*Magic back end"):
        klayout_db.write(map_only("sky130"), drawing, tmp_path / "with_device.gds")
    assert not (tmp_path / "with_device.gds").exists()


def test_magic_layer_missing_from_the_map_fails():
    drawing = Drawing("device_layer")
    drawing.add("mvndiff", 0, 0, 100, 100)
    with pytest.raises(KlayoutError, match=r"no \[klayout.layers\] entry for Magic layer mvndiff"):
        klayout_db.shapes(map_only("sky130"), drawing)


def test_gds_key_missing_from_the_map_fails():
    kit = map_only("sky130")
    kit.table = copy.deepcopy(kit.table)
    del kit.table["gds"]["layers"]["psdm"]
    with pytest.raises(KlayoutError, match=r"psubdiff names GDS layer 'psdm'"):
        klayout_db.translation(kit)


def test_label_layer_missing_from_the_map_fails():
    drawing = Drawing("poly_label")
    drawing.labels.append(Label("G", Rect("poly", 0, 0, 10, 10), 1))
    with pytest.raises(KlayoutError, match=r"label G is on Magic layer poly"):
        klayout_db.shapes(map_only("sky130"), drawing)


def test_unknown_kit_fails(tmp_path):
    drawing = Drawing("anything")
    drawing.add("metal1", 0, 0, 10, 10)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        klayout_db.write("nokit", drawing, tmp_path / "anything.gds")


# KIT MAPS

@pytest.mark.parametrize("name", KITS)
def test_every_mapped_magic_layer_is_translated(name):
    kit = with_grid(name)
    plan = klayout_db.translation(kit)
    for key, layer in kit.table["magic"]["layers"].items():
        if layer:
            assert layer in plan.layers, f"{name}: [magic.layers] {key} = {layer}"
    for layer in ("metal1", "metal2", "metal3"):
        assert plan.labels[layer]["pin"] in plan.gds


@needs_magic
@pytest.mark.parametrize("name", KITS)
def test_translated_layers_exist_in_the_technology(name):
    kit = installed(name)
    text = kit.path(kit.table["drc"]["magic_tech"]).read_text()
    types = set()
    for line in re.search(r"^types\n(.*?)^end", text, re.MULTILINE | re.DOTALL).group(1).splitlines():
        words = line.split()
        if len(words) == 2 and not line.lstrip().startswith("#"):
            types.update(words[1].split(","))
    for layer in kit.table["klayout"]["layers"]:
        assert layer in types, f"{name}: {layer}"


def test_report_names_the_back_end():
    assert re.fullmatch(r"klayout\.db \d+\.\d+\.\d+", klayout_db.version())
    assert klayout_db.report() == f"back end {klayout_db.version()}"

#!/usr/bin/env python3
"""Pendith feedback resistor layout"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python/pycell4klayout-api/source/python"))

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/pendith_rf.gds"
PNG = ROOT / "doc/pendith_rf.png"

# Rf between two dummy strips of its own size
WIDTH = 2.0
LENGTH = 8.83
STRIPS = ["dummy", "rf", "dummy"]

# Strips at the smallest pitch where their pSD, SalBlock and EXTBlock merge,
# so both long edges of Rf see the same poly neighbour
PITCH = WIDTH + 0.36

# Layers (GDS layer, datatype)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
POLY_RESISTOR = (128, 0)

# Substrate ties and the vss bar, in um from the lower left of the first strip's body
TIE_WIDTH = 0.6
TIE_GAP = 0.6
VSS_DROP = 0.8
STRAP = 0.3
VIA = 0.19
PAD = VIA + 2 * 0.05


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, PAD)
    square(cell, METAL2, x, y, PAD)


def label(cell, pin, text, name, area):
    box(cell, pin, area.left, area.bottom, area.right, area.top)
    cell.shapes(cell.layout().layer(*text)).insert(db.DText(name, db.DTrans(area.center().x, area.center().y)))


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"rf.py: the kit has no PCell {name}")
    return cell


def heads(strip):
    """Bottom and top contact heads of a strip, from the Metal1 pins that the PCell draws."""
    pins = sorted((shape.dbox for shape in strip.shapes(strip.layout().layer(*METAL1_PIN)).each()), key=lambda area: area.bottom)
    if len(pins) != 2:
        sys.exit(f"rf.py: the rppd PCell drew {len(pins)} Metal1 pins, not 2")
    return pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pendith_rf")

    # Draw the strip once and find its heads
    strip = kit_cell(layout, "rppd", {"w": f"{WIDTH}u", "l": f"{LENGTH}u", "b": "0"})
    bottom, top_head = heads(strip)
    vss_y = bottom.bottom - VSS_DROP

    # Place Rf and its dummies side by side
    for index, kind in enumerate(STRIPS):
        x0 = index * PITCH
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(x0, 0)))
        if kind == "rf":
            label(top, METAL1_PIN, METAL1_TEXT, "a", top_head.moved(x0, 0))
            label(top, METAL1_PIN, METAL1_TEXT, "b", bottom.moved(x0, 0))

    # Tie the substrate on both sides, from the vss bar up to the top heads
    left_tie = strip.dbbox().left - TIE_GAP - TIE_WIDTH
    right_tie = (len(STRIPS) - 1) * PITCH + strip.dbbox().right + TIE_GAP
    tie_bottom = vss_y - PAD / 2 - 0.1
    tie_length = round(top_head.top - tie_bottom, 2)
    tie = kit_cell(layout, "ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{tie_length}u"})
    ties = []
    for x in (left_tie, right_tie):
        top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(x, tie_bottom)))
        centre = x + TIE_WIDTH / 2
        box(top, METAL1, centre - STRAP / 2, tie_bottom + 0.08, centre + STRAP / 2, tie_bottom + tie_length - 0.08)
        via1(top, centre, vss_y)
        ties.append(centre)

    # Strap both heads of each dummy out to the tie beside it, so LVS drops the dummy as shorted
    for index, kind in enumerate(STRIPS):
        if kind != "dummy":
            continue
        x0 = index * PITCH
        centre = ties[0] if index == 0 else ties[1]
        for head in (bottom, top_head):
            box(top, METAL1, centre, head.bottom, x0 + head.center().x, head.top)

    # Join the two ties on a Metal2 bar below the heads, and label it vss
    bar = db.DBox(ties[0] - PAD / 2, vss_y - STRAP / 2, ties[1] + PAD / 2, vss_y + STRAP / 2)
    box(top, METAL2, bar.left, bar.bottom, bar.right, bar.top)
    label(top, METAL2_PIN, METAL2_TEXT, "vss", db.DBox(bar.center().x - 0.5, bar.bottom, bar.center().x + 0.5, bar.top))

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    size = top.dbbox()
    print(f"rf.py: strips {' '.join(STRIPS)}, each {WIDTH} x {LENGTH} um at a pitch of {PITCH:.2f} um")
    print(f"rf.py: wrote {GDS.relative_to(ROOT)}, {size.width():.2f} x {size.height():.2f} um")

    # Redraw the committed picture only when asked, so a build leaves doc/ alone
    if "--picture" in sys.argv[1:]:
        write_picture()
    return 0


def write_picture():
    """Save a small picture of the drawn resistor with Rf and its dummies told apart."""
    drawn = db.Layout()
    drawn.read(str(GDS))
    top = drawn.top_cell()
    labels = {}
    for shape in top.shapes(drawn.layer(*METAL1_TEXT)).each():
        labels[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)

    # Colour each strip by what its heads carry, read back from the GDS
    rf_layer, rf_colour = 100, 0xf58231
    dummy_layer, dummy_colour = 101, 0x707070
    tie_layer, tie_colour = 102, 0x3cb44b
    metal_layer, metal_colour = 103, 0x4363d8
    text_layer = 104
    picture = db.Layout()
    picture.dbu = drawn.dbu
    cell = picture.create_cell("pendith_rf_picture")
    resistor = drawn.layer(*POLY_RESISTOR)
    for instance in top.each_inst():
        area = instance.dbbox()
        if instance.cell.name.startswith("ptap1"):
            box(cell, (tie_layer, 0), area.left, area.bottom, area.right, area.top)
            continue
        body = instance.cell.dbbox_per_layer(resistor).transformed(instance.dcplx_trans)
        active = any(area.contains(point) for point in labels.values())
        box(cell, (rf_layer if active else dummy_layer, 0), body.left, body.bottom, body.right, body.top)

    # Outline the metal that ties the dummies and joins vss
    for layer in (METAL1, METAL2):
        region = db.Region(top.begin_shapes_rec(drawn.layer(*layer)))
        for polygon in region.merged().each():
            cell.shapes(picture.layer(metal_layer, 0)).insert(polygon)
    for name, point in labels.items():
        cell.shapes(picture.layer(text_layer, 0)).insert(db.DText(name, db.DTrans(point.x, point.y)))
    for shape in top.shapes(drawn.layer(*METAL2_TEXT)).each():
        cell.shapes(picture.layer(text_layer, 0)).insert(shape.dtext)

    # Key to the right
    right = top.dbbox().right + 1.5
    for row, (layer, name) in enumerate([(rf_layer, "Rf body"), (dummy_layer, "dummy"), (tie_layer, "substrate tie"), (metal_layer, "metal")]):
        y = top.dbbox().top - 0.8 - row * 1.4
        box(cell, (layer, 0), right, y - 0.45, right + 0.9, y + 0.45)
        cell.shapes(picture.layer(text_layer, 0)).insert(db.DText(name, db.DTrans(right + 1.3, y)))

    # Leave room for the labels and the key, on a layer that the view does not show
    frame = top.dbbox()
    box(cell, (110, 0), frame.left - 0.8, frame.bottom - 0.8, right + 7.5, frame.top + 1.2)
    scratch = GDS.with_name("pendith_rf_picture.gds")
    picture.write(str(scratch))

    view = lay.LayoutView()
    view.load_layout(str(scratch), False)
    view.clear_layers()
    for layer, colour, pattern in [(rf_layer, rf_colour, 0), (dummy_layer, dummy_colour, 0), (tie_layer, tie_colour, 0), (metal_layer, metal_colour, 1)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/0"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    properties = lay.LayerPropertiesNode()
    properties.source = f"{text_layer}/0"
    properties.frame_color = 0xffffff
    view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.6")
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 520, 420)
    print(f"rf.py: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())

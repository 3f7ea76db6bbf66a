#!/usr/bin/env python3
"""Pendith unit array layout"""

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
GDS = ROOT / "build/layout/pendith_array.gds"
PNG = ROOT / "doc/pendith_array.png"

# Grid of units, with one ring of dummies around it
COLUMNS, ROWS = 32, 16
PITCH_X, PITCH_Y = 14.0, 13.7
CHANNELS = "ab"
BITS = 8

# Layers (GDS layer, datatype)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# Wires in um, relative to a unit's origin (lower left of its Activ)
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.54
FIRST_TRACK = 2.3
VBU_TRACK = -2.1
VSS_TRACK = -2.7
SPINE_WIDTH = 0.3
SPINE_PITCH = 0.6
DRAIN_X = 0.15
SOURCE_X = 12.53
GATE_X = 6.34
VIA = 0.19
PAD = VIA + 2 * 0.05
MESH_WIDTH = 1.0
MESH_X = 3.0
VSS_SPINE_WIDTH = 2.0

# Bit lines from the largest bit down, next to the units first
LINES = [f"d{channel}{bit}" for bit in reversed(range(BITS)) for channel in CHANNELS]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, PAD)
    square(cell, METAL2, x, y, PAD)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA)
    square(cell, METAL2, x, y, PAD)
    square(cell, METAL3, x, y, PAD)


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"array.py: the kit has no PCell {name}")
    return cell


def unit_cell(layout, nmos, ptap, name, gate_y):
    """One device with its substrate tie, its source on vss and its gate contact strapped down to gate_y."""
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(12.14, -1.58)))

    # Contact the gate below the channel
    box(cell, POLY, 6.0, -0.62, 6.68, -0.18)
    square(cell, CONT, GATE_X, -0.40, 0.16)
    box(cell, METAL1, GATE_X - 0.15, -0.53, GATE_X + 0.15, -0.27)
    box(cell, METAL1, GATE_X - 0.1, -0.53, GATE_X + 0.1, gate_y)
    via1(cell, GATE_X, gate_y)

    # Strap the source through the tie to the vss track
    box(cell, METAL1, SOURCE_X - 0.08, 0.0, SOURCE_X + 0.08, VSS_TRACK)
    via1(cell, SOURCE_X, VSS_TRACK)
    return cell


def hilbert(size, index):
    """Place number index along a Hilbert curve through a square of size x size, from (0, 0) to (size - 1, 0)."""
    x = y = 0
    step = 1
    while step < size:
        right = 1 & (index // 2)
        up = 1 & (index ^ right)
        if up == 0:
            if right == 1:
                x, y = step - 1 - x, step - 1 - y
            x, y = y, x
        x += step * right
        y += step * up
        index //= 4
        step *= 2
    return x, y


def centroid_plan():
    """Place every unit of each bit of each channel in pairs that are point-symmetric about the centre.

    Channel a takes the squares of one colour of a checkerboard and channel b the other, so a
    linear gradient moves both alike. A Hilbert curve runs through the lower half, and along it
    pair n of each colour goes to bit 7 - (lowest set bit of n). Every run of 2^j pairs on the
    curve is a compact patch, so each bit is spread over the whole array. The pair nearest the
    centre holds bit 0 and one of the two spare places, which becomes a dummy.
    """
    side = ROWS // 2
    path = [(square * side + x, y) for square in range(COLUMNS // side) for x, y in (hilbert(side, index) for index in range(side * side))]
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    plan = {}
    for colour, channel in enumerate(CHANNELS):
        half = [place for place in path if (place[0] + place[1]) % 2 == colour]
        middle = min(half, key=lambda place: (abs(place[0] - centre[0]) + abs(place[1] - centre[1]), place))
        half.remove(middle)

        plan[middle] = f"d{channel}0"
        plan[(COLUMNS - 1 - middle[0], ROWS - 1 - middle[1])] = None
        for number, (column, row) in enumerate(half, 1):
            bit = BITS - 1 - ((number & -number).bit_length() - 1)
            plan[(column, row)] = f"d{channel}{bit}"
            plan[(COLUMNS - 1 - column, ROWS - 1 - row)] = f"d{channel}{bit}"
    return plan


def check_plan(plan):
    """Stop unless every bit has its 2^k units and, from bit 1 up, its centroid at the centre.

    Also print how far each bit's mean of a bowl-shaped gradient, (x / half width)^2 and
    (y / half height)^2, lies from the mean over all units.
    """
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    units = [place for place, name in plan.items() if name]

    def bowl(places, axis):
        return sum(((place[axis] - centre[axis]) / centre[axis]) ** 2 for place in places) / len(places)

    for line in LINES:
        places = [place for place, name in plan.items() if name == line]
        bit = int(line[2:])
        if len(places) != 2**bit:
            sys.exit(f"array.py: {line} has {len(places)} units, not {2**bit}")
        x = sum(place[0] for place in places) / len(places) - centre[0]
        y = sum(place[1] for place in places) / len(places) - centre[1]
        if bit > 0 and (abs(x) > 1e-9 or abs(y) > 1e-9):
            sys.exit(f"array.py: {line} is off the centre by ({x}, {y}) pitches")
        bowl_x, bowl_y = (bowl(places, axis) - bowl(units, axis) for axis in (0, 1))
        print(f"array.py: {line} {len(places):3d} units, centroid ({x:+.2f}, {y:+.2f}) pitches, bowl ({bowl_x:+.3f}, {bowl_y:+.3f})")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pendith_array")

    # Draw the two kit devices once
    nmos = kit_cell(layout, "nmos", {"model": "sg13_lv_nmos", "w": "1.5u", "l": "12u", "ng": "1"})
    ptap = kit_cell(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
    unit = unit_cell(layout, nmos, ptap, "pendith_unit", VBU_TRACK)
    dummy = unit_cell(layout, nmos, ptap, "pendith_dummy", VSS_TRACK)

    # Tie every terminal of a dummy to vss, so LVS drops it as shorted
    box(dummy, METAL1, DRAIN_X - 0.08, 0.0, DRAIN_X + 0.08, VSS_TRACK)
    via1(dummy, DRAIN_X, VSS_TRACK)

    plan = centroid_plan()
    check_plan(plan)

    # Place the grid with its dummy ring, grid place (c, r) at site (c + 1, r + 1)
    sites_x, sites_y = COLUMNS + 2, ROWS + 2
    spines = {name: -1.0 - index * SPINE_PITCH for index, name in enumerate(LINES + ["vbu", "vss"])}
    right = {"vbu": sites_x * PITCH_X - 1.0, "vss": sites_x * PITCH_X - 1.0 + SPINE_PITCH}
    reach = {}
    for site_y in range(sites_y):
        y0 = site_y * PITCH_Y
        ends = {}
        for site_x in range(sites_x):
            x0 = site_x * PITCH_X
            line = plan.get((site_x - 1, site_y - 1))
            if line is None:
                top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(x0, y0)))
                continue
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, y0)))

            # Run the drain up to its own bit line
            track_y = y0 + FIRST_TRACK + LINES.index(line) * TRACK_PITCH
            box(top, METAL1, x0 + DRAIN_X - 0.08, y0 + 1.5, x0 + DRAIN_X + 0.08, track_y)
            via1(top, x0 + DRAIN_X, track_y)
            ends[line] = x0 + DRAIN_X

        # Draw this row's bit lines from their spines to their last unit
        for line, end in ends.items():
            track_y = y0 + FIRST_TRACK + LINES.index(line) * TRACK_PITCH
            box(top, METAL2, spines[line] - PAD / 2, track_y - TRACK_WIDTH / 2, end + 0.3, track_y + TRACK_WIDTH / 2)
            via2(top, spines[line], track_y)
            low, high = reach.get(line, (track_y, track_y))
            reach[line] = (min(low, track_y), max(high, track_y))

        # Draw the vss straps of every row, and the vbu mesh of the rows with units
        for net, track in (("vss", VSS_TRACK), ("vbu", VBU_TRACK)):
            if net == "vbu" and site_y in (0, sites_y - 1):
                continue
            track_y = y0 + track
            box(top, METAL2, spines[net] - PAD / 2, track_y - TRACK_WIDTH / 2, right[net] + PAD / 2, track_y + TRACK_WIDTH / 2)
            for x in (spines[net], right[net]):
                via2(top, x, track_y)
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))

    # Lay a metal3 vss mesh over the rows and columns, joined to every row's strap in each column
    # The rows' Metal2 straps alone dropped 2.7 mV across the array, a gain error that C-only extraction can't show.
    rows = [site_y * PITCH_Y + VSS_TRACK for site_y in range(sites_y)]
    columns = [site_x * PITCH_X + MESH_X for site_x in range(sites_x)]
    for track_y in rows:
        box(top, METAL3, -0.4, track_y - MESH_WIDTH / 2, right["vbu"] - 0.6, track_y + MESH_WIDTH / 2)
        for x in columns:
            via2(top, x, track_y)
    for x in columns:
        box(top, METAL3, x - MESH_WIDTH / 2, rows[0], x + MESH_WIDTH / 2, rows[-1])

    # Join the rows on metal3 spines, and label every port on them
    # The vss spine is the outermost, so it widens outwards to carry the whole array's current.
    for net, (low, high) in reach.items():
        for x in [spines[net]] + ([right[net]] if net in right else []):
            box(top, METAL3, x - SPINE_WIDTH / 2, low - 0.6, x + SPINE_WIDTH / 2, high + 0.6)
        if net == "vss":
            x = spines[net]
            box(top, METAL3, x + SPINE_WIDTH / 2 - VSS_SPINE_WIDTH, low - 0.6, x + SPINE_WIDTH / 2, high + 0.6)
        x, y = spines[net], (low + high) / 2
        box(top, METAL3_PIN, x - SPINE_WIDTH / 2, y - 0.5, x + SPINE_WIDTH / 2, y + 0.5)
        top.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(x, y)))

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    size = top.dbbox()
    print(f"array.py: wrote {GDS.relative_to(ROOT)}, {size.width():.2f} x {size.height():.2f} um")

    # Redraw the committed picture only when asked, so a build leaves doc/ alone
    if "--picture" in sys.argv[1:]:
        write_picture()
    return 0


def drain_line(top, x0, y0):
    """Bit line of the unit at (x0, y0), from the via that its drain strap lands on."""
    via = top.layout().layer(*VIA1)
    probe = db.DBox(x0 + DRAIN_X - 0.05, y0 + FIRST_TRACK - TRACK_PITCH / 2,
                    x0 + DRAIN_X + 0.05, y0 + FIRST_TRACK + len(LINES) * TRACK_PITCH)
    found = set()
    for shape in top.shapes(via).each_touching(probe):
        index = round((shape.dbox.center().y - y0 - FIRST_TRACK) / TRACK_PITCH)
        if 0 <= index < len(LINES):
            found.add(LINES[index])
    if len(found) != 1:
        sys.exit(f"array.py: the unit at ({x0:.2f}, {y0:.2f}) lands on {sorted(found) or 'no bit line'}")
    return found.pop()


def write_picture():
    """Save a small picture of the drawn array with each unit coloured by its bit line."""
    drawn = db.Layout()
    drawn.read(str(GDS))
    top = drawn.top_cell()

    # Colour each bit alike in both channels, channel a solid and channel b hatched
    colours = [0xe6194b, 0xf58231, 0xffe119, 0x3cb44b, 0x42d4f4, 0x4363d8, 0x911eb4, 0xf032e6]
    shades = {line: (100 + index, colours[int(line[2:])], 0 if line[1] == "a" else 8) for index, line in enumerate(LINES)}
    dummy_layer, dummy_colour = 99, 0x505050
    spine_layer, spine_colour = 98, 0xc0c0c0
    text_layer = 97

    # Draw a box for every unit and dummy, read back from the GDS
    picture = db.Layout()
    picture.dbu = drawn.dbu
    cell = picture.create_cell("pendith_array_picture")
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in ("pendith_unit", "pendith_dummy"):
            continue
        x0, y0 = instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y
        layer = dummy_layer if name == "pendith_dummy" else shades[drain_line(top, x0, y0)][0]
        box(cell, (layer, 0), x0 - 0.3, y0 - 3.0, x0 + PITCH_X - 1.3, y0 + PITCH_Y - 3.3)

    # Draw the metal3 spines and label every pin once, in a key to the right
    for shape in top.shapes(drawn.layer(*METAL3)).each():
        if shape.dbox.right < 0 or shape.dbox.left > (COLUMNS + 2) * PITCH_X - 1.5:
            cell.shapes(picture.layer(spine_layer, 0)).insert(shape.dbox)
    right = top.dbbox().right + 20.0
    keys = LINES[::-1] + ["dummy"]
    for row, key in enumerate(keys):
        y = top.dbbox().top - 8.0 - row * 13.0
        layer = dummy_layer if key == "dummy" else shades[key][0]
        box(cell, (layer, 0), right, y - 4.5, right + 9.0, y + 4.5)
        cell.shapes(picture.layer(text_layer, 0)).insert(db.DText(key, db.DTrans(right + 13.0, y)))
    cell.shapes(picture.layer(text_layer, 0)).insert(
        db.DText("pins da0..db7, vbu, vss on the metal3 spines at the left edge", db.DTrans(top.dbbox().left, top.dbbox().bottom - 12.0)))
    scratch = GDS.with_name("pendith_array_picture.gds")
    picture.write(str(scratch))

    view = lay.LayoutView()
    view.load_layout(str(scratch), False)
    view.clear_layers()
    for layer, colour, pattern in list(shades.values()) + [(dummy_layer, dummy_colour, 0), (spine_layer, spine_colour, 0)]:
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
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "8")
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1040, 460)
    print(f"array.py: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())

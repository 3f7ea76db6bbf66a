#!/usr/bin/env python3
"""Pendith op-amp layout"""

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

# Sizes of each variant: (finger width, length, fingers) of one drawn cell, and cells a device
# The pair and the load are split into cells that are placed A B B A between the dummies.
# PMOS fingers must stay within 18.7 um, so the well tie over the row is within 20 um of their lower end (LU.a).
VARIANTS = {
    "tia": {
        "pair": (20.0, 4.0, 2), "pair_cells": 2,
        "load": (10.0, 2.0, 2), "load_cells": 2,
        "tail": (2.0, 1.0, 4),
        "output": (16.0, 0.5, 25),
        "sink": (2.0, 1.0, 60),
        "rz_length": 10.175, "cc_side": 40.0,
    },
    "filter": {
        "pair": (6.0, 2.0, 1), "pair_cells": 2,
        "load": (16.0, 4.0, 5), "load_cells": 2,
        "tail": (2.0, 8.0, 16),
        "output": (16.0, 0.5, 25),
        "sink": (2.0, 1.0, 10),
        "rz_length": 30.685, "cc_side": 38.3,
    },
    "dump": {
        "pair": (20.0, 4.0, 2), "pair_cells": 2,
        "load": (10.0, 2.0, 2), "load_cells": 2,
        "tail": (2.0, 1.0, 4),
        "output": (12.5, 0.5, 16),
        "sink": (2.0, 1.0, 10),
        "rz_length": 14.045, "cc_side": 44.72,
    },
}

# Layers (GDS layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)

# Wires in um
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
VIA = 0.19
PAD = VIA + 2 * 0.05
STACK_PAD = 0.5
CELL_GAP = 1.2
GROUP_GAP = 3.0

# Latch-up: every part of an N+ active area outside the n-well lies within 20 um of a substrate tie (LU.b)
LU_B_UM = 20.0

# Output current and the kit's Metal2 limit for 11 years at 105 C, 2 mA/um above 0.3 um and
# 0.6 mA at 0.3 um (SG13G2 Process Specification, section 2.15 "Maximum Current Densities")
OUTPUT_CURRENT_MA = 0.65
METAL2_MA_PER_UM = 2.0

# Tracks below the NMOS row, from the row down
NMOS_BELOW = ["tail", "inn", "inp", "vbamp", "vss"]
# Tracks between the rows: the NMOS bundle, then the PMOS bundle
NMOS_ABOVE = ["n1", "n2", "out"]
PMOS_BELOW = ["out", "n2", "n1"]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, PAD)
    square(cell, METAL2, x, y, PAD)


def stack(cell, x, y, top):
    """Vias from Metal2 up to Metal5, and on to TopMetal1 when top is set."""
    square(cell, METAL2, x, y, STACK_PAD)
    for via, metal in ((VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
        square(cell, via, x, y, VIA)
        square(cell, metal, x, y, STACK_PAD)
    if top:
        square(cell, METAL5, x, y, 1.4)
        square(cell, TOPVIA1, x, y, 0.42)


def tie(cell, x1, x2, y, pitch=0.36):
    """A substrate or well tie along a row, its Metal1 reaching up or down to the track at y."""
    box(cell, ACTIV, x1, y - 0.25, x2, y + 0.25)
    count = int((x2 - x1 - 0.38) / pitch) + 1
    for index in range(count):
        square(cell, CONT, x1 + 0.15 + 0.08 + index * pitch, y, 0.16)
    box(cell, METAL1, x1 + 0.02, y - 0.18, x2 - 0.02, y + 0.18)


def tie_column(cell, x, y1, y2, pitch=0.36):
    """A substrate tie running up from the strip at y1 to the strip at y2, contacted and strapped along its length."""
    box(cell, ACTIV, x - 0.25, y1 - 0.25, x + 0.25, y2 + 0.25)
    box(cell, PSD, x - 0.28, y1 - 0.28, x + 0.28, y2 + 0.28)
    count = int((y2 - y1 - 0.5) / pitch) + 1
    for index in range(count):
        square(cell, CONT, x, y1 + 0.5 + index * pitch, 0.16)
    box(cell, METAL1, x - 0.23, y1, x + 0.23, y2 + 0.23)


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"opamp.py: the kit has no PCell {name}")
    return cell


def mos_cell(layout, model, size):
    width, length, fingers = size
    return kit_cell(layout, model.split("_")[-1], {"model": model, "w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)})


def terminals(cell):
    """x of every source or drain strip and of every gate finger of a kit MOS cell, from its own shapes."""
    layout = cell.layout()
    height = max(shape.dbox.height() for shape in cell.shapes(layout.layer(*ACTIV)).each())
    strips = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layout.layer(*METAL1)).each()
                     if shape.dbox.height() >= height - 1e-6})
    gates = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layout.layer(*POLY)).each()})
    return strips, gates, height


class Drawing:
    """The top cell, with the vias that each net needs on each of its tracks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.stops = {}
        self.devices = []

    def land(self, track, net, x, y_from, y_to):
        box(self.top, METAL1, x - 0.1, y_from, x + 0.1, y_to)
        via1(self.top, x, y_to)
        self.stops.setdefault((track, net), []).append(x)

    def device(self, kit, x0, y0, nets, tracks, role):
        """Place one kit MOS cell and take each terminal to its net's track.

        nets gives the source, drain and gate nets; tracks maps a net to its (track name, y).
        Strips go up or down straight to their track, and gates are contacted below the channel.
        """
        self.top.insert(db.DCellInstArray(kit.cell_index(), db.DTrans(x0, y0)))
        strips, gates, height = terminals(kit)
        for index, x in enumerate(strips):
            net = nets[index % 2]
            track, y = tracks[net]
            self.land(track, net, x0 + x, y0 + (height if y > y0 else 0.0), y)
        for x in gates:
            track, y = tracks[nets[2]]
            box(self.top, POLY, x0 + x - 0.34, y0 - 0.62, x0 + x + 0.34, y0 - 0.18)
            square(self.top, CONT, x0 + x, y0 - 0.40, 0.16)
            box(self.top, METAL1, x0 + x - 0.15, y0 - 0.53, x0 + x + 0.15, y0 - 0.27)
            self.land(track, nets[2], x0 + x, y0 - 0.4, y)
        bound = kit.dbbox().moved(db.DVector(x0, y0))
        self.devices.append((role, bound))
        return bound.right

    def tracks(self, ys, extend=None):
        """Draw every track that has vias, from its first via to its last (or to extend)."""
        for (track, net), xs in self.stops.items():
            y = ys[track]
            low = min(xs)
            high = max(xs + ([extend[track]] if extend and track in extend else []))
            box(self.top, METAL2, low - PAD / 2, y - TRACK_WIDTH / 2, high + PAD / 2, y + TRACK_WIDTH / 2)

    def label(self, net, x, y):
        box(self.top, METAL2_PIN, x - 0.1, y - TRACK_WIDTH / 2, x + 0.1, y + TRACK_WIDTH / 2)
        self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(db.DText(net, db.DTrans(x, y)))


def interleave(count):
    """A B B A A B B A ... for count cells of each device."""
    order = []
    for index in range(count):
        order += ["a", "b"] if index % 2 == 0 else ["b", "a"]
    return order


def draw(variant):
    sizes = VARIANTS[variant]
    name = f"pendith_opamp_{variant}"
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, name)
    top = drawing.top

    pair = mos_cell(layout, "sg13_lv_nmos", sizes["pair"])
    tail = mos_cell(layout, "sg13_lv_nmos", sizes["tail"])
    sink = mos_cell(layout, "sg13_lv_nmos", sizes["sink"])
    load = mos_cell(layout, "sg13_lv_pmos", sizes["load"])
    output = mos_cell(layout, "sg13_lv_pmos", sizes["output"])

    # Track heights
    # The substrate strip lies under the tracks below the NMOS row. Where the input pair's fingers reach
    # more than 20 um above it, a ring of substrate tie closes round the pair, and its upper strip
    # runs between the row and the tracks above it.
    nmos_height = max(sizes[key][0] for key in ("pair", "tail", "sink"))
    pmos_height = max(sizes[key][0] for key in ("load", "output"))
    ys = {}
    for index, net in enumerate(NMOS_BELOW):
        ys[f"n_{net}"] = -1.3 - index * TRACK_PITCH
    vss_tie = ys["n_vss"] - 0.75
    ring = sizes["pair"][0] - (vss_tie + 0.25) > LU_B_UM
    ring_y = nmos_height + 0.85
    above = nmos_height + (1.9 if ring else 0.8)
    for index, net in enumerate(NMOS_ABOVE):
        ys[f"n_{net}"] = above + index * TRACK_PITCH
    for index, net in enumerate(PMOS_BELOW):
        ys[f"p_{net}"] = above + (len(NMOS_ABOVE) + index) * TRACK_PITCH
    pmos_y = ys["p_n1"] + 1.1
    ys["p_vdd"] = pmos_y + pmos_height + 0.8
    nmos_tracks = {net: (f"n_{net}", ys[f"n_{net}"]) for net in NMOS_BELOW + NMOS_ABOVE}
    pmos_tracks = {net: (f"p_{net}", ys[f"p_{net}"]) for net in PMOS_BELOW + ["vdd"]}

    # Place the input pair between two dummies
    x = 0.0
    dummy_nets = ("vss", "vss", "vss")
    x = drawing.device(pair, x, 0.0, dummy_nets, nmos_tracks, "dummy") + CELL_GAP
    for side in interleave(sizes["pair_cells"]):
        nets = ("tail", "n1", "inn") if side == "a" else ("tail", "n2", "inp")
        x = drawing.device(pair, x, 0.0, nets, nmos_tracks, f"pair {side}") + CELL_GAP
    x = drawing.device(pair, x, 0.0, dummy_nets, nmos_tracks, "dummy") + GROUP_GAP

    # Place the tail and the output sink
    x = drawing.device(tail, x, 0.0, ("vss", "tail", "vbamp"), nmos_tracks, "tail") + GROUP_GAP
    nmos_right = drawing.device(sink, x, 0.0, ("vss", "out", "vbamp"), nmos_tracks, "sink")

    # Place the mirror load, matched like the pair, and the output source
    x = 0.0
    for side in interleave(sizes["load_cells"]):
        nets = ("vdd", "n1", "n1") if side == "a" else ("vdd", "n2", "n1")
        x = drawing.device(load, x, pmos_y, nets, pmos_tracks, f"load {side}") + CELL_GAP
    x += GROUP_GAP - CELL_GAP
    pmos_right = drawing.device(output, x, pmos_y, ("vdd", "out", "n2"), pmos_tracks, "output")

    # Tie the substrate under the NMOS row and the well over the PMOS row, along their whole length
    # Every part of an active area must lie within 20 um of a tie (LU.a, LU.b). One strip a row meets that,
    # except at the upper ends of 20 um pair fingers, which the ring round the pair reaches.
    # Each strip's Metal1 runs over the vias of its own track, which join it to the track.
    tie_left = -0.9 if ring else 0.0
    tie(top, tie_left, nmos_right, vss_tie)
    box(top, PSD, tie_left - 0.03, vss_tie - 0.28, nmos_right + 0.03, vss_tie + 0.28)
    box(top, METAL1, tie_left + 0.02, vss_tie, nmos_right - 0.02, ys["n_vss"] + 0.15)
    if ring:
        # Two contacted columns beside the pair's dummies, in the gaps that the cells leave, join the upper
        # strip to the strip below. The drains' landings cross the upper strip, so its Metal1 is cut at
        # each of them, and each piece is contacted along its length (LU.d1: Activ at most 6 um from a contact).
        pair_right = max(bound.right for role, bound in drawing.devices if role == "dummy")
        columns = (tie_left + 0.25, pair_right + GROUP_GAP / 2)
        for column in columns:
            tie_column(top, column, vss_tie, ring_y)
        box(top, ACTIV, columns[0] - 0.25, ring_y - 0.25, columns[1] + 0.25, ring_y + 0.25)
        box(top, PSD, columns[0] - 0.28, ring_y - 0.28, columns[1] + 0.28, ring_y + 0.28)
        crossings = sorted(x for (track, _), xs in drawing.stops.items() if track in ("n_n1", "n_n2", "n_out")
                           for x in xs if columns[0] < x < columns[1])
        cuts = [columns[0] - 0.23] + [edge for x in crossings for edge in (x - 0.4, x + 0.4)] + [columns[1] + 0.23]
        for low, high in zip(cuts[::2], cuts[1::2]):
            box(top, METAL1, low, ring_y - 0.18, high, ring_y + 0.18)
            first = low + (0.68 if low < columns[0] else 0.15)
            last = high - (0.68 if high > columns[1] else 0.15)
            for index in range(int((last - first) / 0.36) + 1 if last >= first else 0):
                square(top, CONT, first + index * 0.36, ring_y, 0.16)
    vdd_tie = ys["p_vdd"] + 0.75
    tie(top, 0.0, pmos_right, vdd_tie)
    box(top, METAL1, 0.02, ys["p_vdd"] - 0.15, pmos_right - 0.02, vdd_tie)
    box(top, NWELL, -0.6, pmos_y - 0.31, pmos_right + 0.6, vdd_tie + 0.6)

    # Join the two bundles between the rows at their right ends
    right = max(nmos_right, pmos_right) + 1.5
    jumpers = {}
    for index, net in enumerate(["n1", "n2", "out"]):
        jumper = right + index * 0.8
        jumpers[net] = jumper
        drawing.land(f"n_{net}", net, jumper, ys[f"p_{net}"], ys[f"n_{net}"])
        via1(top, jumper, ys[f"p_{net}"])
        drawing.stops.setdefault((f"p_{net}", net), []).append(jumper)

    # Place Rz upright, its lower head on the n2 track
    rz = kit_cell(layout, "rppd", {"w": "1u", "l": f"{sizes['rz_length']:g}u", "b": "0"})
    rz_x = jumpers["out"] + 2.0
    rz_y = ys["n_n2"] + 0.28
    top.insert(db.DCellInstArray(rz.cell_index(), db.DTrans(rz_x, rz_y)))
    via1(top, rz_x + 0.5, ys["n_n2"])
    drawing.stops[("n_n2", "n2")].append(rz_x + 0.5)
    nz_y = rz_y + sizes["rz_length"] + 0.28
    via1(top, rz_x + 0.5, nz_y)
    drawing.devices.append(("rz", rz.dbbox().moved(db.DVector(rz_x, rz_y))))

    # Place Cc to the right, its bottom plate on out and its top plate on nz
    side = sizes["cc_side"]
    cc = kit_cell(layout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    cc_x = rz_x + 9.0
    cc_y = ys["n_out"] + 3.0
    top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(cc_x, cc_y)))
    drawing.devices.append(("cc", cc.dbbox().moved(db.DVector(cc_x, cc_y))))
    bottom_x = cc_x + 1.0
    box(top, METAL5, cc_x - 0.6, ys["n_out"] - 0.5, cc_x + 2.0, cc_y)
    stack(top, bottom_x, ys["n_out"], top=False)
    drawing.stops[("n_out", "out")].append(bottom_x)
    plate_y = round((cc_y + side / 2) / 0.01) * 0.01
    top_x = cc_x - 4.0
    box(top, TOPMETAL1, top_x - 1.0, plate_y - 1.5, cc_x + 1.0, plate_y + 1.5)
    stack(top, top_x, plate_y, top=True)
    box(top, METAL2, rz_x + 0.5 - PAD / 2, nz_y - TRACK_WIDTH / 2, top_x + PAD / 2, nz_y + TRACK_WIDTH / 2)
    box(top, METAL2, top_x - TRACK_WIDTH / 2, min(nz_y, plate_y), top_x + TRACK_WIDTH / 2, max(nz_y, plate_y))

    # Draw the tracks
    drawing.tracks(ys)

    # Join the two out tracks into one band
    # The TIA's source carries up to 0.65 mA at code 510 (0.37 mA to the sink, the rest to the pin),
    # more than a single 0.3 um track may. The supply rails carry it on their tie straps' Metal1.
    outs = drawing.stops[("n_out", "out")] + drawing.stops[("p_out", "out")]
    band_low = ys["n_out"] - TRACK_WIDTH / 2
    band_high = ys["p_out"] + TRACK_WIDTH / 2
    box(top, METAL2, min(outs) - PAD / 2, band_low, max(outs) + PAD / 2, band_high)
    rating = (band_high - band_low) * METAL2_MA_PER_UM
    if rating < OUTPUT_CURRENT_MA:
        sys.exit(f"opamp.py: the out band carries {rating:.2f} mA, under {OUTPUT_CURRENT_MA} mA")
    print(f"opamp.py: {name} out band {band_high - band_low:.2f} um of Metal2, rated {rating:.2f} mA")

    # Label every port on its track
    for net in ("inp", "inn", "vbamp", "vss"):
        drawing.label(net, min(drawing.stops[(f"n_{net}", net)]), ys[f"n_{net}"])
    drawing.label("out", min(drawing.stops[("n_out", "out")]), ys["n_out"])
    drawing.label("vdd", min(drawing.stops[("p_vdd", "vdd")]), ys["p_vdd"])

    gds = ROOT / f"build/layout/{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    size = top.dbbox()
    print(f"opamp.py: wrote {gds.relative_to(ROOT)}, {size.width():.2f} x {size.height():.2f} um")
    return name, gds, drawing.devices


def write_picture(name, gds, devices):
    """Save a small picture of the drawn op-amp with every device coloured by its role."""
    colours = {
        "pair a": (0xe6194b, 0), "pair b": (0xe6194b, 8), "dummy": (0x808080, 0),
        "tail": (0xf58231, 0), "sink": (0xffe119, 0),
        "load a": (0x3cb44b, 0), "load b": (0x3cb44b, 8), "output": (0x4363d8, 0),
        "rz": (0x911eb4, 0), "cc": (0x42d4f4, 0),
    }
    layers = {role: 100 + index for index, role in enumerate(colours)}
    wire_layer, text_layer = 98, 97

    # Draw a box for every device, the Metal2 tracks, and a key
    drawn = db.Layout()
    drawn.read(str(gds))
    picture = db.Layout()
    picture.dbu = drawn.dbu
    cell = picture.create_cell(f"{name}_picture")
    for role, bound in devices:
        box(cell, (layers[role], 0), bound.left, bound.bottom, bound.right, bound.top)
    for shape in drawn.top_cell().shapes(drawn.layer(*METAL2)).each():
        cell.shapes(picture.layer(wire_layer, 0)).insert(shape.dbox)
    extent = drawn.top_cell().dbbox()
    for row, role in enumerate(colours):
        y = extent.top - 2.0 - row * 6.0
        box(cell, (layers[role], 0), extent.right + 6.0, y - 2.0, extent.right + 10.0, y + 2.0)
        cell.shapes(picture.layer(text_layer, 0)).insert(db.DText(role, db.DTrans(extent.right + 11.0, y)))
    for text in drawn.top_cell().shapes(drawn.layer(*METAL2_TEXT)).each():
        cell.shapes(picture.layer(text_layer, 0)).insert(text.dtext)
    scratch = gds.with_name(f"{name}_picture.gds")
    picture.write(str(scratch))

    view = lay.LayoutView()
    view.load_layout(str(scratch), False)
    view.clear_layers()
    for role, (colour, pattern) in colours.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layers[role]}/0"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    for layer, colour in ((wire_layer, 0x606060), (text_layer, 0xffffff)):
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/0"
        properties.fill_color = colour
        properties.frame_color = colour
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "4")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(db.DBox(extent.left - 5.0, extent.bottom - 5.0, extent.right + 45.0, extent.top + 5.0))
    png = ROOT / f"doc/{name}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1040, 520)
    print(f"opamp.py: wrote {png.relative_to(ROOT)}")


def main():
    chosen = [word for word in sys.argv[1:] if not word.startswith("--")] or list(VARIANTS)
    for variant in chosen:
        if variant not in VARIANTS:
            sys.exit(f"opamp.py: no variant {variant}, choose from {', '.join(VARIANTS)}")
        name, gds, devices = draw(variant)

        # Redraw the committed picture only when asked, so a build leaves doc/ alone
        if "--picture" in sys.argv[1:]:
            write_picture(name, gds, devices)
    return 0


if __name__ == "__main__":
    sys.exit(main())

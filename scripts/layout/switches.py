#!/usr/bin/env python3
"""Pendith switch pairs and drivers layout"""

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
GDS = ROOT / "build/layout/pendith_switches.gds"
PNG = ROOT / "doc/pendith_switches.png"

CHANNELS = "ab"
BITS = 8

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
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# Sizes of each bit as in circuits/switches.sp: total width in um and fingers
SWITCH = {0: (0.3, 1), 1: (0.6, 1), 2: (1.2, 1), 3: (2.4, 1), 4: (4.8, 2), 5: (9.6, 4), 6: (19.2, 8), 7: (38.4, 16)}
BUFFER_P = {0: 0.32, 1: 0.33, 2: 0.37, 3: 0.43, 4: 0.57, 5: 0.83, 6: 1.37, 7: 2.43}
BUFFER_N = {0: 0.16, 1: 0.17, 2: 0.18, 3: 0.22, 4: 0.28, 5: 0.42, 6: 0.68, 7: 1.22}
DRIVER_P = {0: (0.58, 1), 1: (0.65, 1), 2: (0.8, 1), 3: (1.1, 1), 4: (1.7, 1), 5: (2.9, 2), 6: (5.3, 2), 7: (10.1, 4)}
DRIVER_N = {0: 0.16, 1: 0.18, 2: 0.2, 3: 0.25, 4: 0.35, 5: 0.55, 6: 0.95, 7: 1.75}

# Heights in um inside a slice, from the bottom of its vss rail
RAIL = 0.9
N_ROW = 2.0
STRAP_DROP = 0.8
TRACKS = {"a": 5.45, "b": 6.1, "c": 6.75}
P_ROW = 7.6
HEIGHT = 12.3

# Widths of the wires in um
WIRE = 0.3
VIA = 0.19
PAD = VIA + 2 * 0.05

# Pads around a via, large enough for the minimum areas of Metal1 (0.09 um2) and Metal2 (0.144 um2)
PAD1 = 0.31
PAD2 = 0.39
BUS = 2.0


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL1, x, y, PAD1)
    square(cell, METAL2, x, y, PAD2)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA)
    square(cell, METAL2, x, y, PAD2)
    square(cell, METAL3, x, y, PAD)


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"switches.py: the kit has no PCell {name}")
    return cell


def boxes(cell, layer):
    """The distinct boxes of one layer in a kit cell, left to right."""
    found = {(round(shape.dbox.left, 3), round(shape.dbox.bottom, 3), round(shape.dbox.right, 3), round(shape.dbox.top, 3))
             for shape in cell.shapes(cell.layout().layer(*layer)).each()}
    return sorted(found)


class Device:
    """One kit transistor with its gate strap on top, its sources strapped below and its drains on Metal2.

    The origin is the lower left of the Activ. Sources are the even diffusions, drains the odd ones.
    """

    def __init__(self, layout, kind, width, fingers):
        self.fingers = fingers
        self.name = f"{kind}_{width:g}_{fingers}".replace(".", "p")
        self.cell = layout.create_cell(self.name)
        model = f"sg13_lv_{kind}"
        device = kit_cell(layout, kind, {"model": model, "w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0)))

        columns = boxes(device, METAL1)
        gates = boxes(device, POLY)
        active = max(boxes(device, ACTIV), key=lambda item: item[2] - item[0])
        self.width = active[2]
        self.height = active[3]
        self.columns = [((left + right) / 2, bottom, top) for left, bottom, right, top in columns]
        poly_top = max(gate[3] for gate in gates)
        centres = [(gate[0] + gate[2]) / 2 for gate in gates]

        # Strap the gates above the channel
        box(self.cell, POLY, centres[0] - 0.15, poly_top - 0.02, centres[-1] + 0.15, poly_top + 0.38)
        for x in centres:
            square(self.cell, CONT, x, poly_top + 0.2, 0.16)
        self.gate_y = (poly_top + 0.1, poly_top + 0.36)
        box(self.cell, METAL1, centres[0] - 0.13, self.gate_y[0], centres[-1] + 0.13, self.gate_y[1])
        self.gate_x = (centres[0] - 0.13, centres[-1] + 0.13)

        # Strap the sources below
        self.source_y = (-STRAP_DROP, -STRAP_DROP + WIRE)
        sources = self.columns[0::2]
        for x, bottom, top in sources:
            box(self.cell, METAL1, x - 0.08, self.source_y[1], x + 0.08, bottom)
        box(self.cell, METAL1, sources[0][0] - 0.08, self.source_y[0], sources[-1][0] + 0.08, self.source_y[1])
        self.source_x = (sources[0][0] - 0.08, sources[-1][0] + 0.08)

        # Join the drains on Metal2 across the middle
        drains = self.columns[1::2]
        self.drain_y = snap((drains[0][1] + drains[0][2]) / 2)
        for x, bottom, top in drains:
            via1(self.cell, x, self.drain_y)
        self.drain_x = (drains[0][0], drains[-1][0])


class Slice:
    """Fixed places of the columns in every slice, wide enough for bit 7, so every bit has the same wiring."""

    def __init__(self):
        self.columns = {}
        x = 2.2
        for name, width in (("inv", 0.81), ("pass", 0.81), ("bufoff", 0.81), ("bufon", 0.81),
                            ("drvoff", 2.34), ("drvon", 2.34)):
            left = 1.8 if name == "pass" else 0.5
            self.columns[name] = (x, x + left, x + left + width + 0.3)
            x += left + width + 0.9
        self.drop = x
        self.dump = x + 0.7 + BUS / 2
        x = self.dump + BUS / 2 + 0.7
        for name in ("off", "on"):
            self.columns[name] = (x, x + 0.5, None)
            x += 0.5 + 8.46 + 0.9
        self.iout = x + BUS / 2
        self.right = self.iout + BUS / 2 + 0.8


def draw_slice(top, layout, devices, places, ptap, ntap, bit, channel, y0, flip):
    """One bit of one channel, from its ctl pin at the left to its bit line pin at the right."""
    cell = layout.create_cell(f"pendith_steer_{channel}{bit}")
    switch_w, switch_ng = SWITCH[bit]
    drive_w, drive_ng = DRIVER_P[bit]
    stages = {
        "inv": (devices("pmos", 2.0, 1), devices("nmos", 1.0, 1)),
        "pass": (devices("pmos", 2.0, 1), devices("nmos", 1.0, 1)),
        "bufoff": (devices("pmos", BUFFER_P[bit], 1), devices("nmos", BUFFER_N[bit], 1)),
        "bufon": (devices("pmos", BUFFER_P[bit], 1), devices("nmos", BUFFER_N[bit], 1)),
        "drvoff": (devices("pmos", drive_w, drive_ng), devices("nmos", DRIVER_N[bit], 1)),
        "drvon": (devices("pmos", drive_w, drive_ng), devices("nmos", DRIVER_N[bit], 1)),
        "off": (None, devices("nmos", switch_w, switch_ng)),
        "on": (None, devices("nmos", switch_w, switch_ng)),
    }

    # Draw the rails with their substrate and well ties
    box(cell, METAL1, 0, 0, places.right, RAIL)
    box(cell, METAL1, 0, HEIGHT - RAIL, places.right, HEIGHT)
    box(cell, NWELL, 0, P_ROW - 0.6, places.right, HEIGHT + 0.3)
    tap = 0.6
    while tap + 1.0 < places.right:
        cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(tap, 0.06)))
        cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(tap, HEIGHT - 0.84)))
        tap += 4.0

    joins = {}
    outputs = {}
    for name, (pmos, nmos) in stages.items():
        start, device_x, drain_x = places.columns[name]
        join_x = start + 0.15

        # Place the NMOS with its sources strapped up from the vss rail
        cell.insert(db.DCellInstArray(nmos.cell.cell_index(), db.DTrans(device_x, N_ROW)))
        n_gate = (N_ROW + nmos.gate_y[0], N_ROW + nmos.gate_y[1])
        if name in ("inv", "bufoff", "bufon", "drvoff", "drvon"):
            box(cell, METAL1, device_x + nmos.source_x[0], RAIL - 0.1, device_x + nmos.source_x[1], N_ROW + nmos.source_y[0])
        if pmos is None:
            box(cell, METAL1, join_x - PAD1 / 2, n_gate[0], device_x + nmos.gate_x[1], n_gate[1])
            joins[name] = (join_x, n_gate[0])
            continue

        # Place the PMOS mirrored, so its gate strap faces the NMOS one
        p_top = P_ROW + pmos.height
        cell.insert(db.DCellInstArray(pmos.cell.cell_index(), db.DTrans(db.DTrans.M0, device_x, p_top)))
        p_gate = (p_top - pmos.gate_y[1], p_top - pmos.gate_y[0])
        p_source = (p_top - pmos.source_y[1], p_top - pmos.source_y[0])
        if name != "pass":
            box(cell, METAL1, device_x + pmos.source_x[0], p_source[1], device_x + pmos.source_x[1], HEIGHT - RAIL + 0.1)

        # Join both drains on Metal2 at the right of the column
        n_drain = N_ROW + nmos.drain_y
        p_drain = p_top - pmos.drain_y
        box(cell, METAL2, device_x + nmos.drain_x[0], n_drain - PAD2 / 2, drain_x + WIRE / 2, n_drain + PAD2 / 2)
        box(cell, METAL2, device_x + pmos.drain_x[0], p_drain - PAD2 / 2, drain_x + WIRE / 2, p_drain + PAD2 / 2)
        box(cell, METAL2, drain_x - WIRE / 2, n_drain - PAD2 / 2, drain_x + WIRE / 2, p_drain + PAD2 / 2)
        outputs[name] = drain_x

        if name == "pass":
            # Hold the pass gate on, and bring ctl to both of its sources
            ctl_x, low_x, high_x = start + 0.15, start + 0.75, start + 1.35
            box(cell, METAL1, low_x - WIRE / 2, p_gate[0], device_x + pmos.gate_x[1], p_gate[1])
            via1(cell, low_x, (p_gate[0] + p_gate[1]) / 2)
            via1(cell, low_x, RAIL / 2)
            box(cell, METAL2, low_x - WIRE / 2, RAIL / 2, low_x + WIRE / 2, (p_gate[0] + p_gate[1]) / 2)
            box(cell, METAL1, high_x - WIRE / 2, n_gate[0], device_x + nmos.gate_x[1], n_gate[1])
            via1(cell, high_x, (n_gate[0] + n_gate[1]) / 2)
            via1(cell, high_x, HEIGHT - RAIL / 2)
            box(cell, METAL2, high_x - WIRE / 2, (n_gate[0] + n_gate[1]) / 2, high_x + WIRE / 2, HEIGHT - RAIL / 2)
            n_source = N_ROW + sum(nmos.source_y) / 2
            p_source_y = sum(p_source) / 2
            box(cell, METAL1, ctl_x - WIRE / 2, N_ROW + nmos.source_y[0], device_x + nmos.source_x[1], N_ROW + nmos.source_y[1])
            box(cell, METAL1, ctl_x - WIRE / 2, p_source[0], device_x + pmos.source_x[1], p_source[1])
            via1(cell, ctl_x, n_source)
            via1(cell, ctl_x, p_source_y)
            box(cell, METAL2, ctl_x - WIRE / 2, n_source, ctl_x + WIRE / 2, p_source_y)
            joins[name] = (ctl_x, None)
            continue

        # Join both gates on Metal1 at the left of the column
        box(cell, METAL1, join_x - PAD1 / 2, n_gate[0], device_x + nmos.gate_x[1], n_gate[1])
        box(cell, METAL1, join_x - PAD1 / 2, p_gate[0], device_x + pmos.gate_x[1], p_gate[1])
        box(cell, METAL1, join_x - PAD1 / 2, n_gate[0], join_x + PAD1 / 2, p_gate[1])
        joins[name] = (join_x, None)

    def land(x, y, low):
        """Drop from a Metal3 track to a gate join, on Metal1 from low upwards."""
        via2(cell, x, y)
        via1(cell, x, y)
        if low is not None:
            box(cell, METAL1, x - PAD1 / 2, low, x + PAD1 / 2, y + PAD1 / 2)

    def track(name, start, end):
        y = TRACKS[name]
        box(cell, METAL3, start - PAD / 2, y - WIRE / 2, end + PAD / 2, y + WIRE / 2)
        via2(cell, start, y)
        return y

    # Bring ctl from its pin to the inverter and the pass gate
    y = TRACKS["c"]
    box(cell, METAL3, 0, y - WIRE / 2, joins["pass"][0] + PAD / 2, y + WIRE / 2)
    land(joins["inv"][0], y, None)
    via2(cell, joins["pass"][0], y)

    # Chain the off phase on track a and the on phase on track b
    for source, target, name in (("inv", "bufoff", "a"), ("bufoff", "drvoff", "a"), ("pass", "bufon", "b"), ("bufon", "drvon", "b")):
        y = track(name, outputs[source], joins[target][0])
        land(joins[target][0], y, None)

    # Drop the switch gates to Metal2 before the dump bus, and cross under it
    for source, target, name in (("drvoff", "off", "a"), ("drvon", "on", "b")):
        y = track(name, outputs[source], places.drop)
        via2(cell, places.drop, y)
        x, low = joins[target]
        box(cell, METAL2, places.drop - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)
        via1(cell, x, y)
        box(cell, METAL1, x - PAD1 / 2, low, x + PAD1 / 2, y + PAD1 / 2)

    # Take the switch drains to their buses, and the common sources to the bit line pin
    off_device, on_device = stages["off"][1], stages["on"][1]
    off_x, on_x = places.columns["off"][1], places.columns["on"][1]
    y = N_ROW + off_device.drain_y
    box(cell, METAL2, places.dump, y - PAD2 / 2, off_x + off_device.drain_x[1], y + PAD2 / 2)
    via2(cell, places.dump, y)
    y = N_ROW + on_device.drain_y
    box(cell, METAL2, on_x + on_device.drain_x[0], y - PAD2 / 2, places.iout, y + PAD2 / 2)
    via2(cell, places.iout, y)
    source = N_ROW + sum(off_device.source_y) / 2
    box(cell, METAL1, off_x + off_device.source_x[0], source - WIRE / 2, places.right - 0.2, source + WIRE / 2)
    via1(cell, places.right - 0.35, source)
    box(cell, METAL2, places.right - 0.5, source - WIRE / 2, places.right, source + WIRE / 2)

    transform = db.DTrans(db.DTrans.M0, 0, y0 + HEIGHT) if flip else db.DTrans(0, y0)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))

    # Label the slice's two pins in the top cell
    def pin(layer, text, net, x1, x2, y):
        ty = transform * db.DPoint(0, y)
        box(top, layer, x1, ty.y - WIRE / 2, x2, ty.y + WIRE / 2)
        top.shapes(layout.layer(*text)).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, ty.y))))

    pin(METAL3_PIN, METAL3_TEXT, f"{channel}{bit}", 0, 0.5, TRACKS["c"])
    pin(METAL2_PIN, METAL2_TEXT, f"d{channel}{bit}", places.right - 0.5, places.right, source)


def order():
    """Slices from the bottom up, each bit's two channels as a mirrored pair.

    The largest bits sit in the middle rows, next to the pins of the iout and dump buses.
    """
    bits = [0, 2, 4, 6, 7, 5, 3, 1]
    return [(bit, channel) for bit in bits for channel in CHANNELS]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pendith_switches")

    made = {}

    def devices(kind, width, fingers):
        key = (kind, width, fingers)
        if key not in made:
            made[key] = Device(layout, kind, width, fingers)
        return made[key]

    ptap = kit_cell(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
    ntap = kit_cell(layout, "ntap1", {"w": "1u", "l": "0.78u"})
    places = Slice()

    # Stack the slices, sharing each rail with the neighbour
    pitch = HEIGHT - RAIL
    slices = order()
    for index, (bit, channel) in enumerate(slices):
        draw_slice(top, layout, devices, places, ptap, ntap, bit, channel, index * pitch, index % 2 == 1)
    height = len(slices) * pitch + RAIL

    # Join the rails on Metal2 at the left edge, and run the iout and dump buses on Metal3
    for net, x in (("vss", 0.7), ("vdd", 1.4)):
        box(top, METAL2, x - WIRE / 2, 0, x + WIRE / 2, height)
        rails = range(0 if net == "vss" else 1, len(slices) + 1, 2)
        for rail in rails:
            via1(top, x, rail * pitch + RAIL / 2)
        box(top, METAL2_PIN, x - WIRE / 2, height / 2 - 0.5, x + WIRE / 2, height / 2 + 0.5)
        top.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText(net, db.DTrans(x, height / 2)))
    for net, x in (("dump", places.dump), ("iout", places.iout)):
        box(top, METAL3, x - BUS / 2, 0, x + BUS / 2, height)
        box(top, METAL3_PIN, x - BUS / 2, height / 2 - 0.5, x + BUS / 2, height / 2 + 0.5)
        top.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(x, height / 2)))

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    size = top.dbbox()
    print(f"switches.py: wrote {GDS.relative_to(ROOT)}, {size.width():.2f} x {size.height():.2f} um")

    # Redraw the committed picture only when asked, so a build leaves doc/ alone
    if "--picture" in sys.argv[1:]:
        write_picture(places, pitch)
    return 0


def write_picture(places, pitch):
    """Save a small picture of the block with each slice coloured by its bit, channel b hatched."""
    drawn = db.Layout()
    drawn.read(str(GDS))
    top = drawn.top_cell()
    colours = [0xe6194b, 0xf58231, 0xffe119, 0x3cb44b, 0x42d4f4, 0x4363d8, 0x911eb4, 0xf032e6]
    bus_layer, bus_colour = 98, 0xc0c0c0
    device_layer, device_colour = 96, 0x000000
    text_layer = 97

    # Draw each slice as a box of its bit's colour, with its devices' Activ on top
    picture = db.Layout()
    picture.dbu = drawn.dbu
    cell = picture.create_cell("pendith_switches_picture")
    for index, (bit, channel) in enumerate(order()):
        layer = (100 + 2 * bit + (channel == "b"), 0)
        y = index * pitch
        box(cell, layer, 2.0, y + RAIL, places.right - 1.0, y + pitch)
        cell.shapes(picture.layer(text_layer, 0)).insert(db.DText(f"{channel}{bit}", db.DTrans(places.right + 4.0, y + pitch / 2 + 0.5)))
    iterator = top.begin_shapes_rec(drawn.layer(*ACTIV))
    while not iterator.at_end():
        cell.shapes(picture.layer(device_layer, 0)).insert(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    for x in (places.dump, places.iout):
        box(cell, (bus_layer, 0), x - BUS / 2, 0, x + BUS / 2, top.dbbox().top)
    cell.shapes(picture.layer(text_layer, 0)).insert(
        db.DText("ctl pins at the left, bit lines at the right", db.DTrans(0, -6.0)))
    scratch = GDS.with_name("pendith_switches_picture.gds")
    picture.write(str(scratch))

    view = lay.LayoutView()
    view.load_layout(str(scratch), False)
    view.clear_layers()
    entries = [(100 + 2 * bit + hatched, colours[bit], 8 if hatched else 0) for bit in range(BITS) for hatched in (0, 1)]
    entries += [(bus_layer, bus_colour, 0), (device_layer, device_colour, 0)]
    for layer, colour, pattern in entries:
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
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 600, 700)
    print(f"switches.py: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())

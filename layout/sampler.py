# Hawtrak sampler core layout

import pathlib
import sys

import gdstk

# Bootstrap devices as in spice/hawtrak_bootstrap.spice (wmain=12, wbranch=3, cside=12, kside=6.5, bside=10)
# name, type, w, l, fingers, d, g, s, b, well
# The VDD n-well comes first, so KB stays short and G does not run over it.
# XMNHU is drawn with H as its drain, so H gets only the inner diffusions of its fingers.
BOOTSTRAP = [
    ("XMS", "nfet", 12.0, 0.15, 4, "OUT", "G", "IN", "CB", "CB"),
    ("XMNI", "nfet", 1.5, 0.15, 1, "CB", "G", "IN", "CB", "CB"),
    ("XMNHG", "nfet", 0.42, 0.5, 1, "H", "G", "IN", "CB", "CB"),
    ("XMGD", "nfet", 2.0, 0.15, 1, "G", "H", "CB", "CB", "CB"),
    ("XMKBP", "pfet", 2.0, 0.15, 1, "KB", "CKL", "VDD", "VDD", "VDD"),
    ("XMKP", "pfet", 1.68, 0.15, 1, "CKL", "CKB", "VDD", "VDD", "VDD"),
    ("XMDP", "pfet", 0.42, 0.5, 1, "CKD", "CKL", "VDD", "VDD", "VDD"),
    ("XMPT", "pfet", 1.5, 0.15, 1, "CT", "G", "VDD", "CT", "CT"),
    ("XMPS", "pfet", 3.0, 0.15, 1, "G", "H", "CT", "CT", "CT"),
    ("XMPH", "pfet", 1.0, 0.15, 1, "H", "G", "VDD", "CT", "CT"),
    ("XMNHU", "nfet_lvt", 8.0, 0.15, 4, "H", "CKB", "VDD", "VSS", "sub"),
    ("XMNHC", "nfet", 2.0, 0.15, 1, "H", "VDD", "HC", "VSS", "sub"),
    ("XMNH", "nfet", 2.0, 0.15, 1, "HC", "CKL", "CB", "VSS", "sub"),
    ("XMHCP", "pfet", 0.42, 0.15, 1, "HC", "CKL", "VDD", "VDD", "cascode"),
    ("XMKBN", "nfet", 0.42, 1.0, 1, "KB", "CKL", "VSS", "VSS", "kick"),
    ("XMNB", "nfet", 0.6, 0.15, 1, "CB", "CKB", "VSS", "VSS", "sub"),
    ("XMNBD", "nfet", 4.0, 0.15, 2, "CB", "CKD", "VSS", "VSS", "sub"),
    ("XMKN", "nfet", 2.0, 0.15, 1, "CKL", "CKB", "VSS", "VSS", "sub"),
    ("XMDN", "nfet", 0.42, 0.5, 1, "CKD", "CKL", "VSS", "VSS", "sub"),
]

# Bootstrap capacitors: name, side, capm (top) net, met3 (bottom) net; the kick capacitor
# and its KB load come last, next to the n-well devices
CAPACITORS = [("XCB", 12.0, "CT", "CB"), ("XCBL", 10.0, "CB", "VSS"), ("XCL", 2.5, "CKL", "VSS"),
              ("XCD", 5.0, "CKD", "VSS"), ("XCKB", 6.0, "KB", "VSS"), ("XCK", 6.5, "H", "KB")]

# Wells: kind and tap net; p-wells in the deep n-well are isolated, the deep n-well sits on VDD.
# Devices in "kick" sit in their own tap ring under the capacitor that their drain drives.
# Devices in "cascode" sit in a small n-well inside the substrate row, where the table puts
# them, so HC stays short.
WELLS = {"CB": ("dnw", "CB"), "CT": ("nw", "CT"), "VDD": ("nw", "VDD"), "sub": ("sub", "VSS"),
         "kick": ("cap", "VSS"), "cascode": ("inline", "VDD")}
DEEP_NWELL_NET = "VDD"

# Sampling capacitor units
UNIT = 9.85
ROWS, COLUMNS = 2, 10

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
        "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
       "met5": (72, 16)}

# Vias: cut size, lower and upper metal pad
CUT = {"via1": (0.15, (0.32, 0.32), (0.26, 0.32)), "via2": (0.2, (0.37, 0.37), (0.5, 0.5)),
       "via3": (0.2, (0.5, 0.5), (0.5, 0.5)), "via4": (0.8, (1.2, 1.2), (1.6, 1.6))}
METALS = ["met1", "met2", "met3", "met4", "met5"]
VIAS = ["via1", "via2", "via3", "via4"]

GRID = 0.005
top = gdstk.Cell("hawtrak_sampler")


def snap(value):
    return round(value / GRID) * GRID


# Drawing into a cell (the top cell unless given), mirrored about x = 0 when flip is set
class Pen:
    def __init__(self, x0=0.0, y0=0.0, flip=False, cell=None):
        self.x0, self.y0, self.flip = x0, y0, flip
        self.cell = top if cell is None else cell

    def x(self, x):
        return -(self.x0 + x) if self.flip else self.x0 + x

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        ya, yb = sorted((self.y0 + y0, self.y0 + y1))
        self.cell.add(gdstk.rectangle((snap(xa), snap(ya)), (snap(xb), snap(yb)),
                                      layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def box(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        sx = snap((x0 + x1 - (nx * size + (nx - 1) * space)) / 2)
        sy = snap((y0 + y1 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x, y, lower, upper):
        low, high = sorted((METALS.index(lower), METALS.index(upper)))
        for index in range(low, high):
            size, low_pad, high_pad = CUT[VIAS[index]]
            self.box(VIAS[index], x, y, size, size)
            self.box(METALS[index], x, y, *low_pad)
            self.box(METALS[index + 1], x, y, *high_pad)

    def label(self, layer, x, y, text, width=0.3, height=0.3):
        self.box(layer, x, y, width, height)
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(self.y0 + y)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        xa, xb = sorted((self.x(x - width / 2), self.x(x + width / 2)))
        self.cell.add(gdstk.rectangle((snap(xa), snap(self.y0 + y - height / 2)),
                                      (snap(xb), snap(self.y0 + y + height / 2)),
                                      layer=PIN[layer][0], datatype=PIN[layer][1]))


# Transistor, diffusion lower left at (x, y); returns its pins and footprint.
# A kind ending in _lvt (nfet_lvt, pfet_lvt) gets LVTN over its diffusion.
def transistor(pen, x, y, kind, w, l, fingers, drain, gate, source):
    sd, finger = 0.29, w / fingers
    width = fingers * l + (fingers + 1) * sd
    pen.rect("diff", x, y, x + width, y + finger)
    pen.rect("nsdm" if kind.startswith("nfet") else "psdm", x - 0.125, y - 0.125,
             x + width + 0.125, y + finger + 0.125)
    if kind.endswith("_lvt"):
        pen.rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + finger + 0.18)

    # Draw the gates and their contact bar
    bar0, bar1 = y + finger + 0.25, y + finger + 0.58
    for k in range(fingers):
        gx = x + sd + k * (l + sd)
        pen.rect("poly", gx, y - 0.13, gx + l, bar1)
    pen.rect("poly", x - 0.6, bar0, x + width - sd, bar1)
    gate_x, gate_y = x - 0.35, (bar0 + bar1) / 2
    pen.box("licon", gate_x, gate_y, 0.17, 0.17)
    pen.box("npc", gate_x, gate_y, 0.37, 0.37)
    pen.box("li", gate_x, gate_y, 0.33, 0.33)
    pen.box("mcon", gate_x, gate_y, 0.17, 0.17)
    pen.box("met1", gate_x, gate_y, 0.35, 0.35)

    # Strap sources to the lower rail, drains to the upper
    source_y, drain_y = y - 0.575, bar1 + 0.3
    centres = [x + sd / 2 + i * (l + sd) for i in range(fingers + 1)]
    for i, cx in enumerate(centres):
        pen.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + finger - 0.06, 0.17, 0.17)
        rail_y = source_y if i % 2 == 0 else drain_y
        pen.rect("li", cx - 0.085, min(y - 0.05, rail_y - 0.165),
                 cx + 0.165, max(y + finger + 0.05, rail_y + 0.165))
        pen.box("mcon", cx, rail_y, 0.17, 0.17)
    drain_pin = x + width + 0.3
    pen.rect("met1", centres[0] - 0.2, source_y - 0.175, centres[0::2][-1] + 0.2, source_y + 0.175)
    pen.rect("met1", centres[1] - 0.2, drain_y - 0.175, drain_pin + 0.2, drain_y + 0.175)
    pins = [(gate, gate_x, gate_y, "met1"), (source, centres[0], source_y, "met1"),
            (drain, drain_pin, drain_y, "met1")]
    return pins, (x - 0.6, y - 0.75, drain_pin + 0.2, drain_y + 0.175)


# Tap ring around an inner box; returns the pin at its upper left corner and the outer box
def ring(pen, box, kind, net, width=0.4):
    x0, y0, x1, y1 = box
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for layer in ("tap", "li", "met1"):
        for side in sides:
            pen.rect(layer, *side)
    implant = "psdm" if kind == "p" else "nsdm"
    for side in sides:
        pen.rect(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for layer, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
        for sx0, sy0, sx1, sy1 in sides[:2]:
            pen.cuts(layer, sx0 + 0.15, sy0 + 0.1, sx1 - 0.15, sy1 - 0.1, size, space)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            pen.cuts(layer, sx0 + 0.1, sy0 + 0.3, sx1 - 0.1, sy1 - 0.3, size, space)
    return (net, X0 + width / 2, Y1 - width / 2, "met1"), (X0, Y0, X1, Y1)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# Devices of one well in a row inside their tap ring, whose outer edge is at x
def well_row(pen, x, devices, kind, net):
    pins, boxes = [], []
    x += 0.75
    for name, device, w, l, fingers, drain, gate, source, body, well in devices:
        device_pins, box = transistor(pen, x + 0.6, 0.0, device, w, l, fingers, drain, gate, source)
        pins += device_pins
        boxes.append(box)
        x = box[2] + 0.9
    inner = (boxes[0][0] - 0.35, -0.95, boxes[-1][2] + 0.35, max(b[3] for b in boxes) + 0.3)
    ring_pin, outer = ring(pen, inner, kind, net)
    return pins + [ring_pin], outer


# MIM unit centred at (x, y) with a met3 tab on one side, shifted along it by offset
def mim(pen, x, y, side, direction, offset=0.0):
    plate = side + 0.28
    pen.box("met3", x, y, plate, plate)
    pen.box("capm", x, y, side, side)
    pen.box("met4", x, y, side, side)
    half = side / 2 - 0.14
    pen.cuts("via3", x - half, y - half, x + half, y + half, 0.2, 0.6)
    dx, dy = direction
    tab = (x + dx * (plate / 2 + 0.41) + dy * offset, y + dy * (plate / 2 + 0.41) + dx * offset)
    pen.box("met3", *tab, 0.82 if dx else 0.8, 0.8 if dx else 0.82)
    return tab


# One bootstrapped switch, capacitors outermost; returns its pins and width
def bootstrap(pen, devices=BOOTSTRAP, capacitors=CAPACITORS, wells=WELLS):
    pins, groups = [], {}
    for device in devices:
        groups.setdefault(wells[device[9]][0], []).append(device)

    # Place the capacitors outermost
    x = 0.0
    for name, side, top_net, bottom_net in capacitors:
        plate = side + 0.28
        span, bottom = plate, 6.0 - plate

        # Tuck the devices that drive the bottom plate under it, ring level with the plate's foot
        under = [d for d in groups.get("cap", []) if d[5] == bottom_net]
        tucked = []
        if under:
            lift = bottom + 1.35
            group_pins, outer = well_row(Pen(pen.x0, pen.y0 + lift, pen.flip, pen.cell), x, under,
                                         "p", wells[under[0][9]][1])
            tucked = [(net, px, py + lift, layer) for net, px, py, layer in group_pins]
            span = max(plate, outer[2] - x)

        cap_x, cap_y = x + span / 2, 6.0 - plate / 2
        tab_x, tab_y = mim(pen, cap_x, cap_y, side, (0, 1), side / 4)
        pins.append((bottom_net, tab_x, tab_y, "met3"))
        pins.append((top_net, cap_x - side / 4, cap_y, "met4"))
        x += span + 1.6

        # Strap the tucked drains to the tab on met2. A drain dropped on its own can land
        # within a via of the tab's drop and merge with it.
        for net, px, py, layer in tucked:
            if net != bottom_net:
                pins.append((net, px, py, layer))
                continue
            pen.via(px, py, layer, "met2")
            pen.rect("met2", px - 0.13, py, px + 0.13, tab_y)
            pen.rect("met2", min(px, tab_x) - 0.13, tab_y - 0.13, max(px, tab_x) + 0.13, tab_y + 0.13)

    # Place the n-well devices
    for well in dict.fromkeys(d[9] for d in groups.get("nw", [])):
        members = [d for d in groups["nw"] if d[9] == well]
        group_pins, outer = well_row(pen, x + 0.2, members, "n", wells[well][1])
        pen.rect("nwell", *grow(outer, 0.18))
        pins += group_pins
        x = outer[2] + 0.18 + 1.5
    if "dnw" in groups and "nw" in groups:
        x += 4.6

    # Isolate one p-well per body net in the deep n-well
    if "dnw" in groups:
        holes = []
        for well in dict.fromkeys(d[9] for d in groups["dnw"]):
            members = [d for d in groups["dnw"] if d[9] == well]
            group_pins, outer = well_row(pen, x, members, "p", wells[well][1])
            holes.append(grow(outer, 0.3))
            pins += group_pins
            x = outer[2] + 0.3 + 1.4 + 0.3
        span = (min(h[0] for h in holes), min(h[1] for h in holes),
                max(h[2] for h in holes), max(h[3] for h in holes))
        ring_pin, _ = ring(pen, grow(span, 0.3), "n", DEEP_NWELL_NET)
        pins.append(ring_pin)
        pen.rect("dnwell", *grow(span, 1.1))
        well = grow(span, 1.5)
        nwell = gdstk.boolean(gdstk.rectangle(well[:2], well[2:]),
                              [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not")
        for polygon in nwell:
            points = [(snap(pen.x(px)), snap(pen.y0 + py)) for px, py in polygon.points]
            pen.cell.add(gdstk.Polygon(points, *LAYER["nwell"]))
        ring_pin, outer = ring(pen, grow(well, 0.4), "p", "VSS")
        pins.append(ring_pin)
        x = outer[2] + 0.7

    # Place the substrate devices, broken by the inline n-wells in table order
    runs = []
    for device in devices:
        if wells[device[9]][0] not in ("sub", "inline"):
            continue
        if runs and runs[-1][0] == device[9]:
            runs[-1][1].append(device)
        else:
            runs.append((device[9], [device]))
    for well, members in runs:
        kind, net = wells[well]
        if kind == "inline":
            group_pins, outer = well_row(pen, x + 0.7, members, "n", net)
            pen.rect("nwell", *grow(outer, 0.18))
            x = outer[2] + 0.18 + 0.7
        else:
            group_pins, outer = well_row(pen, x, members, "p", net)
            x = outer[2]
        pins += group_pins
    return pins, x


# Pin up to its track on met2 (met4 from the boost capacitor's top plate)
def drop(pen, pin, track_y):
    net, x, y, layer = pin
    if layer == "met4":
        pen.rect("met4", x - 0.4, y, x + 0.4, track_y)
        pen.via(x, track_y, "met3", "met4")
        return
    pen.via(x, y, layer, "met2")
    pen.rect("met2", x - 0.13, y, x + 0.13, track_y)
    pen.via(x, track_y, "met2", "met3")


# Write one cell to its own GDS and report its size
def write_gds(cell, out, tag):
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{tag}: wrote {out}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hawtrak_sampler.gds")
    used = [n for d in BOOTSTRAP for n in d[5:9]] + [n for c in CAPACITORS for n in c[2:]]

    # Order the shared tracks with VSS between CKB and OUT to keep the clock off the bottom plate
    shared = [net for net in ("CKB", "VDD", "VSS") if net in used]
    nets = list(dict.fromkeys(shared + used))
    print(f"sampler: {len(BOOTSTRAP)} devices a switch, nets {' '.join(nets)}")

    # Size one switch, then draw both about x = 0
    _, width = bootstrap(Pen())
    top.remove(*top.polygons)
    x0 = -(width + 1.0)
    halves = {"P": Pen(x0, 0.0, False), "N": Pen(x0, 0.0, True)}
    pins = {side: bootstrap(pen)[0] for side, pen in halves.items()}

    # Run every pin up to its net's track
    pitch = 0.9
    floor = top.bounding_box()[1][1] + 1.5
    track = {net: floor + i * pitch for i, net in enumerate(nets)}
    spans = {}
    for side, pen in halves.items():
        for pin in pins[side]:
            drop(pen, pin, track[pin[0]])
            key = pin[0] if pin[0] in shared else (pin[0], side)
            spans.setdefault(key, []).append(pen.x(pin[1]))

    # Draw Cs as a 2 x 10 checkerboard inside a ring of dummies
    pen = Pen()
    plate = UNIT + 0.28
    px, py = plate + 3.0, plate + 1.6
    base = track[nets[-1]] + 1.5 + 2.2 + plate / 2
    last_row, last_column = ROWS + 1, COLUMNS + 1
    bus = {"N": track[nets[-1]] + 1.5, "P": base + last_row * py + plate / 2 + 2.2}

    def centre(row, column):
        return (column - (COLUMNS + 1) / 2) * px, base + row * py

    # P units drop into the channel on their right and run up, N units into the channel
    # on their left and run down, so the two lanes of a channel never run side by side.
    lanes = {"P": [], "N": []}
    for row in range(last_row + 1):
        for column in range(last_column + 1):
            x, y = centre(row, column)
            if 1 <= row <= ROWS and 1 <= column <= COLUMNS:
                side = "P" if (row + column) % 2 else "N"
                sign = 1 if side == "P" else -1
                tab_x, tab_y = mim(pen, x, y, UNIT, (sign, 0))
                lane = x + sign * (plate / 2 + 1.05)
                lanes[side].append(lane)
                pen.via(tab_x, tab_y, "met2", "met3")
                pen.rect("met2", tab_x - sign * 0.185, y - 0.3, lane + sign * 0.3, y + 0.3)
                pen.rect("met2", lane - 0.3, y, lane + 0.3, bus[side])
                pen.via(lane, bus[side], "met2", "met3")
                pen.rect("met4", x + sign * (UNIT / 2 - 0.5), y - 0.5, lane + sign * 0.3, y + 0.5)
                pen.rect("met4", lane - 0.3, y, lane + 0.3, bus[side])
                pen.via(lane, bus[side], "met4", "met5")
                continue

            # Tie dummies to VSS through their outward tabs and a met3 ring
            direction = ((-1 if column == 0 else 1 if column == last_column else 0, 0)
                         if 0 < row < last_row else (0, -1 if row == 0 else 1))
            tab_x, tab_y = mim(pen, x, y, UNIT, direction)
            pen.via(tab_x, tab_y, "met3", "met4")
            pen.rect("met4", min(x, tab_x) - 0.4, min(y, tab_y) - 0.4,
                     max(x, tab_x) + 0.4, max(y, tab_y) + 0.4)
            if row in (0, last_row) and column < last_column:
                pen.rect("met3", x, y - 1.0, x + px, y + 1.0)
            if column in (0, last_column) and row < last_row:
                pen.rect("met3", x - 1.0, y, x + 1.0, y + py)

    # Stack each side's buses (met5 over met3), P above the array and N below
    left = centre(0, 0)[0] - plate / 2
    bar = min(left - 2.0, min(halves["P"].x(pin[1]) for pin in pins["P"]) - 1.5)
    for sign, side in ((1, "P"), (-1, "N")):
        end, y = sign * bar, bus[side]
        x0, x1 = sorted((end, sign * max(sign * lane for lane in lanes[side]) + sign * 0.6))
        pen.rect("met3", x0, y - 0.5, x1, y + 0.5)
        pen.rect("met5", x0, y - 0.8, x1, y + 0.8)
        pen.via(end, y, "met2", "met3")
        pen.rect("met2", end - 0.5, track["OUT"], end + 0.5, y)
        pen.via(end, track["OUT"], "met2", "met3")
        spans[("OUT", side)].append(end)
        pen.label("met2", end, (track["OUT"] + y) / 2, "BOT" + side, 1.0, 1.0)
        pen.label("met5", end + sign * 1.0, y, "TOP" + side, 1.6, 1.6)

    # Ring the cell with a VSS substrate tap
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring(pen, (bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0), "p", "VSS")
    for x, column in ((bx0 - 1.2, 0), (bx1 + 1.2, last_column)):
        pen.via(x, track["VSS"], "met1", "met3")
        spans["VSS"].append(x)

        # Tie the dummy ring to the guard ring at both ends
        y = centre(1, column)[1]
        pen.rect("met3", x, y - 0.5, centre(1, column)[0], y + 0.5)
        pen.via(x, y, "met1", "met3")

    # Draw the tracks and label the ports
    for key, xs in spans.items():
        net = key if isinstance(key, str) else key[0]
        pen.rect("met3", min(xs) - 0.3, track[net] - 0.25, max(xs) + 0.3, track[net] + 0.25)
    for net in shared:
        pen.label("met3", 0.0, track[net], net, 0.5, 0.5)
    for side in ("P", "N"):
        xs = spans[("IN", side)]
        pen.label("met3", (min(xs) + max(xs)) / 2, track["IN"], "IN" + side, 0.5, 0.5)

    write_gds(top, out, "sampler")


if __name__ == "__main__":
    main()

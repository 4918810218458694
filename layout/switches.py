# Hawtrak switches block layout

import math
import pathlib
import sys

import gdstk

from sampler import BOOTSTRAP, WELLS, Pen, bootstrap, drop, grow, mim, ring, well_row, write_gds

# Flip bootstrap: the sampler's bootstrap with the flip's widths (wmain=8, wbranch=2), then a
# top-plate switch and one finger of XMWV in the p-well TW of the same deep n-well
FLIP_WIDTHS = {"XMS": 8.0, "XMNI": 1.0, "XMPS": 2.0}
FLIP = [(name, kind, FLIP_WIDTHS.get(name, w), *rest) for name, kind, w, *rest in BOOTSTRAP]
TOP_PLATE = [("XMT", "nfet_lvt", 60.0, 0.15, 12, "TOP", "E", "VTP", "TW", "TW"),
             ("XMWV", "nfet_lvt", 1.0, 0.15, 1, "TW", "E", "VTP", "TW", "TW")]
HALF = FLIP + TOP_PLATE
CAPACITORS = [("XCB", 11.0, "CT", "CB"), ("XCBL", 10.0, "CB", "VSS"), ("XCL", 2.5, "CKL", "VSS"),
              ("XCD", 5.0, "CKD", "VSS"), ("XCKB", 6.0, "KB", "VSS"), ("XCK", 6.5, "H", "KB")]
HALF_WELLS = {**WELLS, "TW": ("dnw", "TW")}

# Bootstrap ports as XFLIPP and XFLIPN connect them
PORTS = {"IN": "OUT", "OUT": "BOT", "CKB": "Q2B"}
SHARED = {"Q2B", "E", "VTP", "TW", "VDD", "VSS"}

# Clock inverters: name, input, output, wn (nfet wn, pfet 2 wn)
INVERTERS = [
    ("XI1", "P1S", "P1D", 1), ("XI2", "P1D", "CK", 2), ("XI3", "CK", "CKB", 4),
    ("XI4", "P1R", "P1F", 1), ("XI5", "P1F", "Q1", 2), ("XI6", "Q1", "Q1B", 1),
    ("XI7", "P1E", "P1ED", 2), ("XI8", "P1ED", "E", 8),
    ("XI9", "P2", "P2D", 1), ("XI10", "P2D", "Q2", 2), ("XI11", "Q2", "Q2B", 4),
    ("XI12", "E", "EB", 1),
]

# Output reset gate and the TW pull-down
PFETS = [("XMRP", "pfet_lvt", 8.0, 0.35, 4, "OUTP", "Q1B", "OUTN", "VDD", "VDD")]
NFETS = [("XMRN", "nfet_lvt", 4.0, 0.15, 2, "OUTP", "Q1", "OUTN", "VSS", "sub"),
         ("XMWS", "nfet", 4.0, 0.15, 2, "TW", "EB", "WS", "VSS", "sub"),
         ("XMWT", "nfet", 4.0, 0.15, 2, "WS", "P1ED", "VSS", "VSS", "sub")]

# Inverter loads, capm on the clock net and met3 on VSS: name, side, net
LOADS = [("XCEB", 6.0, "EB"), ("XCP1D", 4.0, "P1D"), ("XCP1ED", 3.0, "P1ED"), ("XCP1F", 4.0, "P1F"),
         ("XCQ1", 4.0, "Q1"), ("XCQ1B", 4.0, "Q1B"), ("XCP2D", 4.0, "P2D"), ("XCQ2", 4.0, "Q2")]

PORT_NAMES = ["P1S", "P1R", "P1E", "P2", "CK", "CKB", "Q1", "Q1B", "Q2", "Q2B", "BOTP", "BOTN",
              "TOPP", "TOPN", "OUTP", "OUTN", "VTP", "VDD", "VSS"]

top = gdstk.Cell("hawtrak_switches")


# Net of a half's pin and the name its P and N copies share
def side_net(net, side):
    net = PORTS.get(net, net)
    if net in SHARED:
        return net, net
    return (net + side if net in ("OUT", "BOT", "TOP") else net + "F" + side), net


# Fingers of at most 2 um
def fingers(w):
    return max(1, math.ceil(w / 2.0 - 1e-9))


# Clock buffers and the shared devices: pfet row in an n-well at VDD, then the substrate row
def middle(pen, x):
    pfets = [(name + ".XMP", "pfet", 2 * wn, 0.15, fingers(2 * wn), y, a, "VDD", "VDD", "VDD")
             for name, a, y, wn in INVERTERS] + PFETS
    nfets = [(name + ".XMN", "nfet", wn, 0.15, fingers(wn), y, a, "VSS", "VSS", "sub")
             for name, a, y, wn in INVERTERS] + NFETS
    pins, outer = well_row(pen, x, pfets, "n", "VDD")
    pen.rect("nwell", *grow(outer, 0.18))
    nfet_pins, outer = well_row(pen, outer[2] + 0.18 + 1.5, nfets, "p", "VSS")
    return pins + nfet_pins, outer[2]


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hawtrak_switches.gds")
    devices = len(HALF) * 2 + len(INVERTERS) * 2 + len(PFETS) + len(NFETS)
    print(f"switches: {devices} transistors drawn, {len(LOADS)} loads, {len(PORT_NAMES)} ports")

    # Size a half and the middle on a scratch cell
    scratch = gdstk.Cell("scratch")
    _, half_width = bootstrap(Pen(cell=scratch), HALF, CAPACITORS, HALF_WELLS)
    _, middle_width = middle(Pen(cell=scratch), 0.0)

    # Draw the middle, then both halves mirrored about x = 0
    gap = 1.5
    pen = Pen(cell=top)
    placed = [(pen, pin) for pin in middle(pen, -middle_width / 2)[0]]
    base = {"OUTP": "OUT", "OUTN": "OUT"}
    x0 = -(middle_width / 2 + gap + half_width)
    for side, flip in (("P", False), ("N", True)):
        half = Pen(x0, 0.0, flip, top)
        pins = bootstrap(half, HALF, CAPACITORS, HALF_WELLS)[0]

        # Drop the top-plate switch's rails at more fingers (pitch l + 0.29 um). One via stack
        # a side would add about 8 ohm to its 190 ohm on-resistance at ss_hot.
        drain = next(pin for pin in pins if pin[0] == "TOP")
        source = next(pin for pin in pins if pin[0] == "VTP")
        finger = 0.15 + 0.29
        pins += [("TOP", source[1] + k * finger, drain[2], "met1") for k in (3, 9)]
        pins.append(("VTP", source[1] + 6 * finger, source[2], "met1"))
        for net, x, y, layer in pins:
            net, base[net] = side_net(net, side)
            placed.append((half, (net, x, y, layer)))

    # Collect each net's span
    spans = {}
    for owner, (net, x, y, layer) in placed:
        spans.setdefault(net, []).append(owner.x(x))
        base.setdefault(net, net)

    # Give each net a track, VSS on top next to the loads; a P and N pair share one when apart
    order = dict.fromkeys(["VDD"] + [base[pin[0]] for _, pin in placed if pin[0] != "VSS"] + ["VSS"])
    pitch = 0.9
    level = top.bounding_box()[1][1] + 1.5
    track = {}
    for name in order:
        nets = [net for net in spans if base[net] == name]
        apart = len(nets) == 2 and (max(spans[nets[0]]) < min(spans[nets[1]])
                                    or max(spans[nets[1]]) < min(spans[nets[0]]))
        for net in nets:
            track[net] = level
            if not apart:
                level += pitch
        if apart:
            level += pitch
    print(f"switches: {len(spans)} nets on {len(set(track.values()))} tracks")

    # Run every pin to its net's track
    for owner, pin in placed:
        drop(owner, pin, track[pin[0]])

    # Set the loads above the tracks, tabs down onto the VSS track
    plates = [side + 0.28 for _, side, _ in LOADS]
    x = -(sum(plates) + 1.6 * (len(LOADS) - 1)) / 2
    floor = track["VSS"] + 1.5
    for (name, side, net), plate in zip(LOADS, plates):
        cap_x, cap_y = x + plate / 2, floor + plate / 2
        tab_x, tab_y = mim(pen, cap_x, cap_y, side, (0, -1), side / 4)
        pen.rect("met3", tab_x - 0.4, track["VSS"], tab_x + 0.4, tab_y)
        spans["VSS"].append(tab_x)
        pin = (net, cap_x + side / 4, cap_y, "met4")
        drop(pen, pin, track[net])
        spans[net].append(pin[1])
        x += plate + 1.6

    # Ring the cell with a VSS substrate tap, tied to the VSS track at both ends
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring(pen, (bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0), "p", "VSS")
    for x in (bx0 - 1.2, bx1 + 1.2):
        pen.via(x, track["VSS"], "met1", "met3")
        spans["VSS"].append(x)

    # Draw the tracks and label the ports
    for net, xs in spans.items():
        pen.rect("met3", min(xs) - 0.3, track[net] - 0.25, max(xs) + 0.3, track[net] + 0.25)
    for net in PORT_NAMES:
        xs = spans[net]
        pen.label("met3", (min(xs) + max(xs)) / 2, track[net], net, 0.5, 0.5)

    write_gds(top, out, "switches")


if __name__ == "__main__":
    main()

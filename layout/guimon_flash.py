#!/usr/bin/env python3
import math
from pathlib import Path

import gdstk

# gds layer and datatype, from the kit's sky130A.map and layer table
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
    "res": (66, 13), "rpm": (86, 20),
}
PIN, TEXT = 16, 5

# cut size and spacing; metal enclosure below and above the cut (all round, at two opposite ends)
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
BELOW = {"mcon": (0.0, 0.08), "via": (0.055, 0.085), "via2": (0.04, 0.085), "via3": (0.06, 0.09)}
ABOVE = {"mcon": (0.03, 0.06), "via": (0.055, 0.085), "via2": (0.065, 0.065), "via3": (0.065, 0.065)}
STACK = [("li", "mcon"), ("met1", "via"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

SD = 0.33          # contacted source or drain strip
SD_OUT = 0.53      # a gate's output strip, wide enough for li beside the input pads
GAP = 1.55         # nfet to pfet diffusion in a gate row: two pad lanes and a track


# a flipped frame mirrors y about its origin
class Frame:

    def __init__(self, cell, origin=0.0, flip=False):
        self.cell, self.origin, self.flip = cell, origin, flip

    def y(self, y):
        return self.origin - y if self.flip else self.origin + y

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        bottom, top = sorted((self.y(y0), self.y(y1)))
        number, drawing = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), bottom), (max(x0, x1), top), layer=number,
                                      datatype=drawing if datatype is None else datatype))

    def port(self, layer, name, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, x0, y0, x1, y1, PIN)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, self.y((y0 + y1) / 2)), layer=LAYER[layer][0], texttype=TEXT))


def cuts(frame, layer, x0, y0, x1, y1):
    size, space = CUT[layer]
    nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    left = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    bottom = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            frame.rect(layer, x, y, x + size, y + size)


# one cut per level, with landing pads stretched along x (or y) to their minimum area
def via(frame, x, y, bottom, top, vertical=False):
    names = [name for name, _ in STACK]
    for level in range(names.index(bottom), names.index(top)):
        lower, cut = STACK[level]
        half = CUT[cut][0] / 2
        cuts(frame, cut, x - half, y - half, x + half, y + half)
        for layer, (side, end) in ((lower, BELOW[cut]), (STACK[level + 1][0], ABOVE[cut])):
            ex, ey = (side, end) if vertical else (end, side)
            pad(frame, layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey, vertical)


def pad(frame, layer, x0, y0, x1, y1, vertical=False):
    width = MIN_WIDTH.get(layer, 0)
    if x1 - x0 < width:
        x0, x1 = (x0 + x1 - width) / 2, (x0 + x1 + width) / 2
    if y1 - y0 < width:
        y0, y1 = (y0 + y1 - width) / 2, (y0 + y1 + width) / 2
    area = MIN_AREA.get(layer, 0) * 1.02
    if (x1 - x0) * (y1 - y0) < area:
        if vertical:
            grow = area / (x1 - x0) - (y1 - y0)
            y0, y1 = y0 - grow / 2, y1 + grow / 2
        else:
            grow = area / (y1 - y0) - (x1 - x0)
            x0, x1 = x0 - grow / 2, x1 + grow / 2
    grid = 0.005
    frame.rect(layer, math.floor(x0 / grid + 1e-6) * grid, math.floor(y0 / grid + 1e-6) * grid,
               math.ceil(x1 / grid - 1e-6) * grid, math.ceil(y1 / grid - 1e-6) * grid)


def strip(frame, x, y0, y1):
    cuts(frame, "licon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
    frame.rect("li", x - 0.085, y0 + 0.02, x + 0.085, y1 - 0.02)


# fingers from the diffusion's lower left corner; returns strip centres and gate left edges
def mos(frame, x, y, kind, w, l, nets, sd=SD, lvt=False, implant=True):
    strips, gates, at = [], [], x
    for i in range(len(nets)):
        strips.append(at + sd / 2)
        at += sd
        if i < len(nets) - 1:
            gates.append(at)
            at += l
    diffusion(frame, x, y, at, y + w, lvt)
    if implant:
        frame.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, at + 0.125, y + w + 0.125)
    for gate in gates:
        frame.rect("poly", gate, y - 0.13, gate + l, y + w + 0.13)
    for centre in strips:
        strip(frame, centre, y, y + w)
    return strips, gates


def diffusion(frame, x0, y0, x1, y1, lvt=False):
    frame.rect("diff", x0, y0, x1, y1)
    if lvt:
        frame.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


TIE_INSET = 0.2   # tap end to cell edge: the implant's 0.125 um enclosure, at a row's ends too


# the implant and the rail run to the cell's edges, where a neighbour's join them; the tap stops
# TIE_INSET short of each edge
def tie(frame, kind, y, edges):
    x0, x1 = edges[0] + TIE_INSET, edges[1] - TIE_INSET
    frame.rect("tap", x0, y - 0.145, x1, y + 0.145)
    frame.rect("psdm" if kind == "p" else "nsdm", edges[0], y - 0.27, edges[1], y + 0.27)
    frame.rect("li", x0, y - 0.145, x1, y + 0.145)
    for cut in ("licon", "mcon"):
        cuts(frame, cut, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    frame.rect("met1", edges[0], y - 0.24, edges[1], y + 0.24)


def ring(frame, kind, x0, y0, x1, y1, edges=None):
    left, right = edges or (x0 - 0.125, x1 + 0.125)
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x0, y0, x1, y0 + 0.29), (x0, y1 - 0.29, x1, y1), (x0, y0, x0 + 0.29, y1), (x1 - 0.29, y0, x1, y1)):
        frame.rect("tap", a, b, c, d)
        frame.rect("li", a, b, c, d)
    frame.rect(implant, left, y0 - 0.125, right, y0 + 0.415)
    frame.rect(implant, left, y1 - 0.415, right, y1 + 0.125)
    frame.rect(implant, left, y0 - 0.125, x0 + 0.415, y1 + 0.125)
    frame.rect(implant, x1 - 0.415, y0 - 0.125, right, y1 + 0.125)
    for a, b, c, d in ((x0 + 0.41, y0 + 0.06, x1 - 0.41, y0 + 0.23), (x0 + 0.41, y1 - 0.23, x1 - 0.41, y1 - 0.06),
                       (x0 + 0.06, y0 + 0.41, x0 + 0.23, y1 - 0.41), (x1 - 0.23, y0 + 0.41, x1 - 0.06, y1 - 0.41)):
        cuts(frame, "licon", a, b, c, d)


def poly_contact(frame, x, y):
    frame.rect("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    frame.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    frame.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    frame.rect("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)


# met2 along x between met1 at y and at to
def drop(frame, x, y, to, ends=(True, True)):
    for end, landing in zip((y, to), ends):
        if landing:
            frame.rect("via", x - 0.075, end - 0.075, x + 0.075, end + 0.075)
            frame.rect("met1", x - 0.17, end - 0.13, x + 0.17, end + 0.13)
    frame.rect("met2", x - 0.13, min(y, to) - 0.16, x + 0.13, max(y, to) + 0.16)


# a gate row in its own frame: vss rail at 0, nfets, two pad lanes with a track between, pfets,
# vdd rail; met1 tracks run over the diffusions and met2 stubs reach them from the pads
class Row:

    def __init__(self, frame, wn, wp):
        self.frame = frame
        self.n_base, self.n_top = 0.42, 0.42 + wn
        self.p_bottom = self.n_top + GAP
        self.p_top = self.p_bottom + wp
        self.vdd = self.p_top + 0.415
        self.lane_n, self.lane_p = self.n_top + 0.33, self.p_bottom - 0.35
        self.middle = self.n_top + 0.745
        self.n_tracks = [0.51 + 0.4 * k for k in range(8) if 0.64 + 0.4 * k <= self.n_top + 0.045]
        self.p_tracks = [self.p_bottom + 0.195 + 0.4 * k for k in range(8) if self.p_bottom + 0.325 + 0.4 * k <= self.p_top + 0.035]

    def wells(self, x0, x1):
        frame = self.frame
        frame.rect("nsdm", x0, self.n_base - 0.125, x1, self.n_top + 0.125)
        frame.rect("psdm", x0, self.p_bottom - 0.125, x1, self.p_top + 0.125)
        frame.rect("nwell", x0, self.n_top + 0.7, x1, self.vdd + 0.325)

    def track(self, y, x0, x1):
        self.frame.rect("met1", x0 - 0.17, y - 0.13, x1 + 0.17, y + 0.13)

    def tap(self, x, y):
        self.frame.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.frame.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def stub(self, x, y, to):
        self.frame.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        drop(self.frame, x, y, to)

    # strip out joins its pfet and nfet in li; returns strip centres, pads and the right edge
    def gate(self, x, inputs, pnets, nnets, wp, wn, out, out_width=SD_OUT, length=0.15):
        frame, strips, pads, at = self.frame, [], [], x
        for i in range(len(pnets)):
            width = out_width if i == out else SD
            strips.append(at + width / 2)
            at += width
            if i < len(inputs):
                pads.append((at + length / 2, self.lane_n))
                at += length
        diffusion(frame, x, self.n_base, at, self.n_base + wn)
        diffusion(frame, x, self.p_top - wp, at, self.p_top)
        for gate, y in pads:
            frame.rect("poly", gate - length / 2, self.n_base - 0.13, gate + length / 2, self.p_top + 0.13)
            poly_contact(frame, gate, y)
        frame.rect("npc", pads[0][0] - 0.185, self.lane_n - 0.185, pads[-1][0] + 0.185, self.lane_n + 0.185)
        for centre, nnet, pnet in zip(strips, nnets, pnets):
            for net, y0, y1, rail in ((nnet, self.n_base, self.n_base + wn, 0.0), (pnet, self.p_top - wp, self.p_top, self.vdd)):
                if net is not None:
                    strip(frame, centre, y0, y1)
                if net in ("vss", "vdd"):
                    frame.rect("li", centre - 0.085, min(y0, rail), centre + 0.085, max(y1, rail))
        centre = strips[out]
        frame.rect("li", centre - 0.085, self.n_base + wn - 0.1, centre + 0.085, self.p_top - wp + 0.1)
        return strips, pads, at

    def inverter(self, x, out_width=SD_OUT):
        strips, (pad,), end = self.gate(x, ["a"], ["vdd", "y"], ["vss", "y"], 0.84, 0.42, 1, out_width)
        return strips[1], pad, end


# comparator: width, axis of symmetry, rails and rows
WIDTH = 26.0
AXIS = WIDTH / 2
FINGER_W, PAIR_L, SD_PAIR = 5.0, 1.0, 0.29
FINGERS = 14             # a row: six fingers of each device and a dummy at each end
PAIR_LENGTH = (FINGERS + 1) * SD_PAIR + FINGERS * PAIR_L
# rows: the pair's two rows and the channel between them. the lower row's A bars and the
# upper row's B bars face the channel with a cs poly shield between them, and each bar's line
# runs on met2 over it on a met1 shield on vdd. turned over about the channel's middle, A
# becomes B and ip becomes in
CHANNEL_H, SHIELD = 1.77, 0.4
VSS_BOTTOM, VDD_LOW = 0.27, 0.87
ROW1 = 1.735
ROW2 = ROW1 + FINGER_W + CHANNEL_H
VDD_HIGH = ROW2 + FINGER_W + 0.825
VSS_MID = VDD_HIGH + 0.6
LATCH_P = 6.0            # the latch pfets' finger width
TAIL_W = 4.0             # four fingers: 16 um
LATCH_ROW, LOGIC_ROW = VSS_MID, VSS_MID + 8.29 + LATCH_P
HEIGHT = LOGIC_ROW + 0.27
PAIR_X = AXIS - PAIR_LENGTH / 2

# common-centroid order: the second row is the first with A and B swapped, so that each device's
# centroid is the array's centre; every A|B boundary couples ip to in, and AABBBBAAAABB has three
# a row where AABBAABBAABB has five
ROWS = [(ROW1, "DAABBBBAAAABBD"), (ROW2, "DBBAAAABBBBAAD")]
DRAIN = {"A": "dp", "B": "dn"}
# met2 bars in the same order in both rows, so that dp and dn each have one beside the channel
BARS = {"dp": 0.5, "cs": 2.25, "dn": 4.0}
RISER = {"dp": AXIS - 1.2, "cs": AXIS, "dn": AXIS + 1.2}
RISER_TOP = VDD_HIGH + 0.02      # met3 stops here, over 1.2 um below the capacitors' bottom plate
SD_LATCH = 0.29
SWAP = {"dp": "dn", "dn": "dp", "on": "op", "op": "on"}
LATCH_X = 7.4
LATCH_LENGTH = 6 * SD_LATCH + 5 * 0.35

CAP = 8.0
CAP_GAP = 1.2            # between the plates: a vss strip on met4 between ca and cb
CAP_Y = LOGIC_ROW - 0.2 - CAP      # the bottom plate reaches the logic row's vss at its top
SWITCH_X = 0.6         # the inp switch; the inn switch is its mirror image
RESET_X = 10.9         # rst comes down on both sides of the axis, clear of the rst nor's clk stub
Q_X = 4.645            # q's way up, between two gates of the logic row


def mirror(x):
    return WIDTH - x


def input_pair(frame):
    left, right = PAIR_X, PAIR_X + PAIR_LENGTH
    ring(frame, "p", 0.245, VSS_BOTTOM - 0.145, WIDTH - 0.245, VSS_MID + 0.145, edges=(0.0, WIDTH))
    ring(frame, "n", left - 0.56, VDD_LOW - 0.145, right + 0.56, VDD_HIGH + 0.145)
    frame.rect("nwell", left - 0.74, VDD_LOW - 0.325, right + 0.74, VDD_HIGH + 0.325)
    frame.rect("lvtn", left - 0.18, ROW1 - 0.18, right + 0.18, ROW2 + FINGER_W + 0.18)
    for y, height, x0, x1 in ((VSS_BOTTOM, 0.48, 0.5, WIDTH - 0.5), (VDD_LOW, 0.4, left - 0.3, right + 0.3),
                              (VDD_HIGH, 0.4, left - 0.3, right + 0.3), (VSS_MID, 0.48, 0.5, WIDTH - 0.5)):
        cuts(frame, "mcon", x0, y - 0.085, x1, y + 0.085)
        frame.rect("met1", 0.0, y - height / 2, WIDTH, y + height / 2)

    top, bottom = ROW1 + FINGER_W, ROW2
    middle = (top + bottom) / 2
    # each row's two lines, A's and B's; its channel side holds the facing device's
    lines = {ROW1: {"A": top + 0.335, "B": ROW1 - 0.335}, ROW2: {"B": bottom - 0.335, "A": ROW2 + FINGER_W + 0.335}}
    net_of = {"A": "ip", "B": "in"}
    pads = {}
    for y, order in ROWS:
        nets = ["cs"] + [DRAIN[order[i]] if i % 2 == 0 and order[i] != "D" else "cs" for i in range(1, FINGERS)] + ["cs"]
        strips, gates = mos(frame, left, y, "p", FINGER_W, PAIR_L, nets, sd=SD_PAIR)

        # sources and drains: met1 only where a strip meets its bar, to keep dp and dn light
        for net, offset in BARS.items():
            xs = [x for x, name in zip(strips, nets) if name == net]
            frame.rect("met2", xs[0] - 0.2, y + offset, xs[-1] + 0.2, y + offset + 0.5)
            for x in xs:
                via(frame, x, y + offset + 0.25, "li", "met2", vertical=True)
            via(frame, RISER[net], y + offset + 0.25, "met2", "met3", vertical=True)

        # gates: a poly bar over each finger pair, contacted at its middle straight up to its line
        lower = y == ROW1
        inside = (top + 0.13, top + 0.475) if lower else (bottom - 0.475, bottom - 0.13)
        outside = (y - 0.475, y - 0.13) if lower else (y + FINGER_W + 0.13, y + FINGER_W + 0.475)
        facing = "A" if lower else "B"
        for i, device in enumerate(order):
            if device == "D":
                frame.rect("poly", gates[i], inside[0], gates[i] + PAIR_L, inside[1])
                x, here = gates[i] + PAIR_L / 2, lines[y][facing]
                frame.rect("licon", x - 0.085, here - 0.085, x + 0.085, here + 0.085)
            elif i % 2 == 1:
                bar = inside if device == facing else outside
                x, here = strips[i + 1], lines[y][device]
                frame.rect("poly", gates[i], bar[0], gates[i + 1] + PAIR_L, bar[1])
                frame.rect("licon", x - 0.085, here - 0.085, x + 0.085, here + 0.085)
                frame.rect("li", x - 0.085, here - 0.175, x + 0.085, here + 0.175)
                via(frame, x, here, "li", "met2")
                pads.setdefault((y, device), []).append(x)
        frame.rect("npc", left, outside[0] - 0.045, right, outside[1] + 0.045)
    frame.rect("npc", left, top + 0.15, right, bottom - 0.15)

    # the poly shield: the two rows' inner bars face it and not each other; it joins the
    # dummies' bars, which are on cs (clamped to vss in reset)
    frame.rect("poly", gates[0], middle - SHIELD / 2, gates[-1] + PAIR_L, middle + SHIELD / 2)
    for x in (gates[0], gates[-1]):
        frame.rect("poly", x, top + 0.13, x + PAIR_L, bottom - 0.13)

    # met1 on vdd between the poly and the met2 lines, open only around each line's own
    # contacts: from the vdd straps over the outer bars, and across the channel, landing on the
    # n-tap ring's sides; a vdd line on met2 between the two channel lines joins it
    def shield(y0, y1, x0, x1, holes):
        edges = [x0] + [e for x in sorted(holes) for e in (x - 0.36, x + 0.36)] + [x1]
        for a, b in zip(edges[0::2], edges[1::2]):
            frame.rect("met1", a, y0, b, y1)

    x0, x1 = left - 0.6, right + 0.6
    shield(VDD_LOW + 0.2, ROW1, 0.0, WIDTH, pads[ROW1, "B"])
    shield(ROW2 + FINGER_W, VDD_HIGH - 0.2, 0.0, WIDTH, pads[ROW2, "A"])
    shield(top, top + 0.67, x0, x1, pads[ROW1, "A"])
    shield(bottom - 0.67, bottom, x0, x1, pads[ROW2, "B"])
    frame.rect("met1", x0, top + 0.67, x1, bottom - 0.67)
    for x in (left - 0.415, right + 0.415):
        cuts(frame, "mcon", x - 0.085, top + 0.2, x + 0.085, bottom - 0.2)
    frame.rect("met2", left - 0.1, middle - 0.14, right + 0.1, middle + 0.14)
    for x in (left + 0.1, right - 0.1):
        frame.rect("via", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)

    # the lines on met2; ip's two join past the left end, in's past the right, where each climbs
    # beside the top line to met4: both stacks clear of the other net's lines, mirror images
    joins = {"ip": left - 0.45, "in": right + 0.45}
    for y, row in lines.items():
        for device, line in row.items():
            join = joins[net_of[device]]
            frame.rect("met2", min(strips[1] - 0.2, join - 0.13), line - 0.14, max(strips[-2] + 0.2, join + 0.13), line + 0.14)
    # both joins span all four lines, so that they load ip and in alike
    stack_y = lines[ROW2]["A"]
    for join in joins.values():
        frame.rect("met2", join - 0.13, lines[ROW1]["B"], join + 0.13, stack_y)
        via(frame, join, stack_y, "met2", "met4")

    # the dummies' gates onto their outer strips: LVS drops a dummy only when its drain, gate
    # and source share one net, so all three are on cs
    for x0, x1 in ((strips[0] - 0.085, gates[0] + PAIR_L / 2 + 0.165), (gates[-1] + PAIR_L / 2 - 0.165, strips[-1] + 0.085)):
        frame.rect("li", x0, top - 0.1, x1, bottom + 0.1)
    return joins["ip"], joins["in"], stack_y


# mirrored about the axis, but for the tail and the clamp on it
def latch_row(frame):
    row = Row(frame, 1.0, LATCH_P)
    # the tracks keep their places under the top rail, where the gates' pfets are
    row.p_tracks = [y + LATCH_P - 2.0 for y in row.p_tracks[:5]]
    n_tracks, p_tracks = row.n_tracks, row.p_tracks
    # a fF of imbalance on dp/dn or op/on is several mV of offset: op and on run the whole
    # width between two like shields, their stubs are one length, and q and qb keep clear
    track = {"dp": p_tracks[0], "dn": p_tracks[0], "on": p_tracks[2], "op": p_tracks[3],
             "local": n_tracks[0], "q": n_tracks[1], "qb": n_tracks[2]}
    shields = (p_tracks[1], p_tracks[4])
    tie(frame, "n", row.vdd, edges=(0.0, WIDTH))
    row.wells(0.0, WIDTH)

    def latch_stub(x, y, name):
        row.stub(x, y, track[name])
        frame.rect("met2", x - 0.13, y, x + 0.13, track["op"] + 0.16)
        reach[name].append(x)

    # tail; the clamp sits with its cs strip on the axis and its gate runs up into the tail's bar
    strips, gates = mos(frame, AXIS - 1.525, row.p_top - TAIL_W, "p", TAIL_W, 0.35, ["vdd", "cs", "vdd", "cs", "vdd"], implant=False)
    for x in strips[0::2]:
        frame.rect("li", x - 0.085, row.p_top - 0.1, x + 0.085, row.vdd)
    for y in shields:
        for x in strips[1::2]:
            row.tap(x, y)
        row.track(y, strips[1], strips[3])
    vdd_inner = strips[0]
    for gate in gates:
        frame.rect("poly", gate, row.lane_p - 0.165, gate + 0.35, row.p_top - TAIL_W)
    frame.rect("poly", gates[0], row.lane_p - 0.165, gates[-1] + 0.35, row.lane_p + 0.165)
    clamp, (gate,) = mos(frame, AXIS - SD - 0.15 - SD / 2, row.n_base, "n", 1.0, 0.15, ["vss", "cs"], implant=False)
    frame.rect("li", clamp[0] - 0.085, 0.0, clamp[0] + 0.085, row.n_base + 0.1)
    frame.rect("poly", gate, row.n_base + 1.0, gate + 0.15, row.lane_p)
    poly_contact(frame, gate + 0.075, row.lane_n)
    row.tap(gate + 0.075, row.lane_n)
    row.tap(clamp[1], track["local"])

    # one lvt implant over the latch pfets and the tail: their own would stand closer than lvtn spacing
    frame.rect("lvtn", LATCH_X - 0.18, row.p_top - LATCH_P - 0.18, mirror(LATCH_X) + 0.18, row.p_top + 0.18)

    rst, reach = [], {"on": [], "op": []}
    for side in (1, -1):
        def at(x, width):
            return x if side == 1 else mirror(x) - width

        def net(name):
            return name if side == 1 else SWAP.get(name, name)

        def order(names):
            return [net(name) for name in (names if side == 1 else names[::-1])]

        # latch pfets: five fingers under one gate bar
        names = order(["dp", "on", "dp", "on", "dp", "on"])
        latch, gates = mos(frame, at(LATCH_X, LATCH_LENGTH), row.p_top - LATCH_P, "p", LATCH_P, 0.35, names, sd=SD_LATCH, implant=False)
        for gate in gates:
            frame.rect("poly", gate, row.lane_p - 0.165, gate + 0.35, row.p_bottom)
        frame.rect("poly", gates[0], row.lane_p - 0.165, gates[-1] + 0.35, row.lane_p + 0.165)
        poly_contact(frame, latch[3], row.lane_p)
        latch_stub(latch[3], row.lane_p, net("op"))
        for x, name in zip(latch, names):
            row.tap(x, track[name])
            reach.get(name, []).append(x)
        row.track(track["dp"], *sorted((latch[0] if side == 1 else latch[-1], RISER[net("dp")])))

        # latch nfets under the outer fingers, their gates up into the same bar
        # 0.05 um outward, to clear the op reset switch's diffusion
        x0 = latch[0] - SD_LATCH / 2 - 0.05 if side == 1 else latch[-1] + SD_LATCH / 2 + 0.05 - 3 * SD - 0.6
        nfets, gates = mos(frame, x0, row.n_base, "n", 1.0, 0.3, ["vss", net("on"), "vss"], implant=False)
        for gate in gates:
            frame.rect("poly", gate, row.n_base + 1.0, gate + 0.3, row.lane_p)
        for x in (nfets[0], nfets[2]):
            frame.rect("li", x - 0.085, 0.0, x + 0.085, row.n_base + 0.1)
        row.tap(nfets[1], track["local"])
        latch_stub(nfets[1], track["local"], net("on"))

        # reset switches on op or on, and on dp or dn under the riser
        for x, w, l, drain in ((9.225, 0.42, 0.15, "op"), (10.305, 1.0, 1.0, "dp")):
            strips, (gate,) = mos(frame, at(x, 2 * SD + l), row.n_base, "n", w, l, order(["vss", drain]), implant=False)
            frame.rect("poly", gate, row.n_base + w, gate + l, row.lane_n + 0.165)
            poly_contact(frame, gate + l / 2, row.lane_n)
            row.tap(gate + l / 2, row.lane_n)
            rst.append(gate + l / 2)
            outer, inner = strips if side == 1 else strips[::-1]
            frame.rect("li", outer - 0.085, 0.0, outer + 0.085, row.n_base + 0.1)
            row.tap(inner, track["local"])
            if drain == "op":
                latch_stub(inner, track["local"], net("op"))

        # shields beside op and on, on vdd
        x0, x1 = (6.2, vdd_inner) if side == 1 else (mirror(vdd_inner), mirror(6.2))
        for y in shields:
            row.tap(vdd_inner if side == 1 else mirror(vdd_inner), y)
            row.track(y, x0, x1)
    row.track(row.lane_n, min(rst), max(rst))

    # output inverters and the set-reset latch
    strips, pads, _ = row.gate(4.2, ["qb", "opb"], ["q", "vdd", "q"], ["vss", None, "q"], 0.84, 0.84, 2)
    row.stub(*pads[0], track["qb"])
    row.stub(*pads[1], row.middle)
    for x in (strips[0], strips[2]):
        row.tap(x, p_tracks[4])
    row.track(p_tracks[4], strips[0], strips[2])
    row.tap(strips[2], track["q"])
    q_left, qb_left, opb = strips[2], pads[0][0], pads[1][0]
    strips, (op,), _ = row.gate(5.96, ["op"], ["opb", "vdd"], ["opb", "vss"], 0.84, 0.42, 0)
    latch_stub(*op, "op")
    row.tap(strips[0], row.middle)
    row.track(row.middle, opb, strips[0])
    strips, (on,), _ = row.gate(mirror(6.97), ["on"], ["vdd", "onb"], ["vss", "onb"], 0.84, 0.42, 1)
    latch_stub(*on, "on")
    onb = strips[1]
    strips, pads, _ = row.gate(mirror(5.69), ["onb", "q"], ["qb", "vdd", "qb"], ["qb", None, "vss"], 0.84, 0.84, 0)
    row.stub(*pads[0], row.middle)
    row.stub(*pads[1], track["q"])
    row.tap(onb, row.middle)
    row.track(row.middle, onb, pads[0][0])
    for x in (strips[0], strips[2]):
        row.tap(x, p_tracks[4])
    row.track(p_tracks[4], strips[0], strips[2])
    row.tap(strips[0], track["qb"])
    row.track(track["qb"], qb_left, strips[0])
    row.track(track["q"], q_left, pads[1][0])
    for name in ("op", "on"):
        row.track(track[name], min(reach[name]), max(reach[name]))
    return row


def logic_row(frame):
    row = Row(frame, 1.26, 1.26)
    n_tracks, p_tracks = row.n_tracks, row.p_tracks
    tie(frame, "p", 0.0, edges=(0.0, WIDTH))
    row.wells(0.0, WIDTH)

    # straps: hold with a vss shield beside it, ton, clk
    for y in (n_tracks[0], n_tracks[1], p_tracks[0], p_tracks[2]):
        frame.rect("met1", 0.0, y - 0.13, WIDTH, y + 0.13)
    # isob, rst and isotb share one track; iso, the nor's join and isot another
    clk, ton, ckd, ntrack, ptrack = p_tracks[2], p_tracks[0], row.middle, n_tracks[2], p_tracks[1]

    ip, isob_pad, iso_pad = switch(row, SWITCH_X, False)
    inn, isotb_pad, isot_pad = switch(row, mirror(SWITCH_X) - 2.45, True)

    # inp side: xg4, xg3, xg10
    out, pad, _ = row.inverter(3.5)
    row.stub(*pad, ptrack)
    row.tap(out, ntrack)
    strips, pads, _ = row.gate(4.78, ["clk", "ckd", "vdd"], ["y", "vdd", "y", "vdd"], ["y", None, None, "vss"], 0.84, 1.26, 0)
    for pad, to in zip(pads, (clk, ckd, row.vdd)):
        row.stub(*pad, to)
    for x in (strips[0], strips[2]):
        row.tap(x, ptrack)
    row.tap(strips[3], n_tracks[1])
    row.track(ptrack, isob_pad[0], strips[2])
    ckd_first = pads[1][0]
    _, pad, _ = row.inverter(7.02)
    row.stub(*pad, ntrack)
    row.track(ntrack, iso_pad[0], pad[0])

    # clock delay chain, the cs detector, then rst
    previous, pad, _ = row.inverter(8.3)
    row.stub(*pad, clk)
    for x in (9.58, 10.86):
        out, pad, _ = row.inverter(x)
        frame.rect("li", previous - 0.085, row.lane_n - 0.085, pad[0], row.lane_n + 0.085)
        previous = out
    strips, pads, _ = row.gate(12.14, ["c3", "cs"], ["vdd", None, "ckd"], ["ckd", "vss", "ckd"], 0.42, 1.26, 2, length=0.3)
    frame.rect("li", previous - 0.085, row.lane_n - 0.085, pads[0][0], row.lane_n + 0.085)
    for x in (strips[0], strips[2]):
        row.tap(x, n_tracks[2])
    row.track(n_tracks[2], strips[0], strips[2])
    row.tap(strips[2], ckd)
    row.tap(*pads[1])
    cs = pads[1][0]
    strips, pads, _ = row.gate(14.2, ["clk", "ckd"], ["vdd", None, "y"], ["y", "vss", "y"], 1.26, 0.42, 2)
    for pad, to in zip(pads, (clk, ckd)):
        row.stub(*pad, to)
    frame.rect("li", strips[0] - 0.085, row.n_base, strips[0] + 0.085, n_tracks[2] + 0.1)
    for x in (strips[0], strips[2]):
        row.tap(x, n_tracks[2])
    row.track(n_tracks[2], strips[0], strips[2])
    rstb = strips[2]
    # rst's driver: the tail's gate and four reset switches
    strips, (pad,), _ = row.gate(15.96, ["a"], ["vdd", "y"], ["vss", "y"], 1.26, 1.26, 1)
    rst = strips[1]
    frame.rect("li", rstb - 0.085, row.lane_n - 0.085, pad[0], row.lane_n + 0.085)
    row.tap(rst, ptrack)
    row.track(ptrack, RESET_X, max(rst, mirror(RESET_X)))

    # inn side: xg9, xg7, xg8
    isolated, pad, _ = row.inverter(17.6, out_width=0.7)
    row.stub(*pad, ntrack)
    row.tap(isolated, ptrack)
    row.track(ptrack, isolated, isolated)
    isot_first = pad[0]
    strips, pads, _ = row.gate(19.25, ["clk", "ckd", "ton"], ["y", "vdd", "y", "vdd"], ["y", None, None, "vss"], 0.84, 1.26, 0)
    for pad, to in zip(pads, (clk, ckd, ton)):
        row.stub(*pad, to)
    for x in (strips[0], strips[2]):
        row.tap(x, ptrack)
    row.tap(strips[3], n_tracks[1])
    row.track(ckd, ckd_first, pads[1][0])
    row.track(ptrack, strips[0], isotb_pad[0])
    out, pad, _ = row.inverter(21.49)
    row.stub(*pad, ptrack)
    row.tap(out, ntrack)
    row.track(ntrack, isot_first, isot_pad[0])
    return row, ip, inn, isolated, cs


# pfet from one outer strip to the middle one, nfet from there to the other outer strip
def switch(row, x, flipped):
    frame, n_tracks, p_tracks = row.frame, row.n_tracks, row.p_tracks
    a, b, c = (x + 2.125, x + 1.125, x + 0.325) if flipped else (x + 0.325, x + 1.325, x + 2.125)
    diffusion(frame, min(a, b) - 0.325, row.p_top - 0.42, max(a, b) + 0.325, row.p_top)
    diffusion(frame, min(b, c) - 0.325, row.n_base, max(b, c) + 0.325, row.n_base + 0.42)
    frame.rect("lvtn", x - 0.18, row.n_base - 0.18, x + 2.45 + 0.18, row.p_top + 0.18)
    pgate, ngate = ((a + b) / 2, row.lane_p), ((b + c) / 2, row.lane_n)
    frame.rect("poly", pgate[0] - 0.175, row.lane_p, pgate[0] + 0.175, row.p_top + 0.13)
    frame.rect("poly", ngate[0] - 0.075, row.n_base - 0.13, ngate[0] + 0.075, row.lane_n)
    for pad, to in ((pgate, p_tracks[1]), (ngate, n_tracks[2])):
        poly_contact(frame, *pad)
        row.stub(*pad, to)
    for centre in (a, b):
        strip(frame, centre, row.p_top - 0.42, row.p_top)
    for centre in (b, c):
        strip(frame, centre, row.n_base, row.n_base + 0.42)
    frame.rect("li", b - 0.085, row.n_base + 0.3, b + 0.085, row.p_top - 0.3)

    # the outer strips meet on the hold strap, or on the middle track for inn
    if not flipped:
        frame.rect("li", a - 0.085, n_tracks[0] - 0.085, a + 0.085, row.p_top - 0.3)
        row.tap(a, n_tracks[0])
        row.tap(c, n_tracks[0])
    else:
        frame.rect("li", a - 0.085, row.middle - 0.1, a + 0.085, row.p_top - 0.3)
        frame.rect("li", c - 0.085, row.n_base + 0.3, c + 0.085, row.middle + 0.1)
        row.tap(a, row.middle)
        row.tap(c, row.middle)
        row.track(row.middle, c, a)
    frame.rect("mcon", b - 0.085, row.lane_p - 0.085, b + 0.085, row.lane_p + 0.085)
    via(frame, b, row.lane_p, "met1", "met4")
    return (a if flipped else b), pgate, ngate


def capacitors(frame):
    left = (AXIS - CAP_GAP / 2 - CAP, AXIS + CAP_GAP / 2)
    frame.rect("met3", left[0] - 0.14, CAP_Y - 0.14, left[1] + CAP + 0.14, CAP_Y + CAP + 0.14)
    # the shield between the top plates, on the bottom plate's vss
    frame.rect("met4", AXIS - 0.2, CAP_Y, AXIS + 0.2, CAP_Y + CAP)
    for y in (CAP_Y + 0.5, CAP_Y + CAP / 2, CAP_Y + CAP - 0.5):
        frame.rect("via3", AXIS - 0.1, y - 0.1, AXIS + 0.1, y + 0.1)
    for x0 in left:
        frame.rect("capm", x0, CAP_Y, x0 + CAP, CAP_Y + CAP)
        frame.rect("met4", x0, CAP_Y, x0 + CAP, CAP_Y + CAP)
        count = int((CAP - 0.4) / 0.8) + 1
        for i in range(count):
            for j in range(count):
                x, y = x0 + 0.3 + 0.8 * i, CAP_Y + 0.3 + 0.8 * j
                frame.rect("via3", x, y, x + 0.2, y + 0.2)
    via(frame, AXIS, LOGIC_ROW - 0.42, "met2", "met3")
    drop(frame, AXIS, LOGIC_ROW - 0.42, LOGIC_ROW, ends=(False, True))
    return left


def guimon_cmp():
    cell = gdstk.Cell("guimon_cmp")
    frame = Frame(cell)
    ip_x, in_x, stack_y = input_pair(frame)
    latch = latch_row(Frame(cell, LATCH_ROW))
    logic, ip, inn, isolated, cs = logic_row(Frame(cell, LOGIC_ROW, flip=True))

    def in_latch(y):
        return LATCH_ROW + y

    def in_logic(y):
        return LOGIC_ROW - y

    # pair risers into the latch row
    lowest = ROW1 + min(BARS.values()) + 0.25
    for net, x in RISER.items():
        frame.rect("met3", x - 0.2, lowest - 0.2, x + 0.2, RISER_TOP + 0.2)
        via(frame, x, RISER_TOP, "met2", "met3", vertical=True)
        drop(frame, x, RISER_TOP, in_latch(latch.n_tracks[0]), ends=(False, True))
        drop(frame, x, in_latch(latch.n_tracks[0]), in_latch(latch.p_tracks[1 if net == "cs" else 0]))

    # cs from the tail's top track up to the detector
    drop(frame, cs, in_latch(latch.p_tracks[4]), in_logic(logic.lane_n))

    # rst down into the latch row, q and isolated up to the top edge
    for x in (RESET_X, mirror(RESET_X)):
        drop(frame, x, in_logic(logic.p_tracks[1]), in_latch(latch.lane_n))
    drop(frame, Q_X, in_latch(latch.p_tracks[4]), HEIGHT - 0.16, ends=(True, False))
    drop(frame, isolated, in_logic(logic.p_tracks[1]), HEIGHT - 0.16, ends=(True, False))

    # inn from its switch to the bottom edge, on met3 past the pair
    drop(frame, inn, in_logic(logic.middle), RISER_TOP, ends=(True, False))
    via(frame, inn, RISER_TOP, "met2", "met3", vertical=True)
    frame.rect("met3", inn - 0.2, 0.0, inn + 0.2, RISER_TOP + 0.2)

    # supply ties between the straps
    drop(frame, 0.3, VSS_BOTTOM, LOGIC_ROW)
    for y in (VSS_MID, in_logic(logic.n_tracks[1])):
        frame.rect("via", 0.225, y - 0.075, 0.375, y + 0.075)
    drop(frame, WIDTH - 0.3, VDD_LOW, in_latch(latch.vdd))
    frame.rect("via", WIDTH - 0.375, VDD_HIGH - 0.075, WIDTH - 0.225, VDD_HIGH + 0.075)

    # top plates down to the pair and across to the switches
    left = capacitors(frame)
    # the stacks stand beyond the rows' ends, outside the plates: a jog on met4 to each
    for x, plate in ((ip_x, left[0] + 0.5), (in_x, left[1] + CAP - 0.5)):
        frame.rect("met4", x - 0.15, stack_y - 0.3, x + 0.15, CAP_Y + 1.3)
        frame.rect("met4", min(x, plate) - 0.15, CAP_Y + 0.7, max(x, plate) + 0.15, CAP_Y + 1.3)
    y = in_logic(logic.lane_p)
    frame.rect("met4", ip - 0.165, y - 0.15, left[0] + 0.3, y + 0.15)
    frame.rect("met4", left[1] + CAP - 0.3, y - 0.15, mirror(ip) + 0.165, y + 0.15)

    # ports
    frame.port("met1", "vss", 1.0, VSS_BOTTOM - 0.24, 2.0, VSS_BOTTOM + 0.24)
    frame.port("met1", "vdd", 1.0, VDD_LOW - 0.2, 2.0, VDD_LOW + 0.2)
    for name, y in (("inp", logic.n_tracks[0]), ("ton", logic.p_tracks[0]), ("clk", logic.p_tracks[2])):
        frame.port("met1", name, 0.0, in_logic(y) - 0.13, 0.5, in_logic(y) + 0.13)
    frame.port("met2", "q", Q_X - 0.13, HEIGHT - 0.5, Q_X + 0.13, HEIGHT)
    frame.port("met2", "isolated", isolated - 0.13, HEIGHT - 0.5, isolated + 0.13, HEIGHT)
    frame.port("met3", "inn", inn - 0.2, 0.0, inn + 0.2, 0.5)
    frame.rect("boundary", 0.0, 0.0, WIDTH, HEIGHT)
    return cell


def guimon_flash_and():
    cell = gdstk.Cell("guimon_flash_and")
    frame = Frame(cell, 0.27)
    row = Row(frame, 1.26, 2.52)
    width = 3.4
    tie(frame, "p", 0.0, edges=(0.0, width))
    tie(frame, "n", row.vdd, edges=(0.0, width))
    row.wells(0.0, width)

    # the nand's series nfets put b next to vss, as the schematic does
    strips, pads, end = row.gate(0.3, ["b", "a"], ["yb", "vdd", "yb"], ["vss", None, "yb"], 0.84, 0.84, 2)
    join = row.p_tracks[-1]
    for x in (strips[0], strips[2]):
        row.tap(x, join)
    row.track(join, strips[0], strips[2])
    out, (pad,), _ = row.gate(end + 0.27, ["yb"], ["vdd", "y"], ["vss", "y"], 2.52, 1.26, 1)
    frame.rect("li", strips[2] - 0.085, row.lane_n - 0.085, pad[0], row.lane_n + 0.085)

    for name, (x, y) in zip("ba", pads):
        frame.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        frame.port("met1", name, x - 0.17, y - 0.13, x + 0.17, y + 0.13)
    row.tap(out[1], row.middle)
    frame.port("met1", "y", out[1] - 0.17, row.middle - 0.13, out[1] + 0.17, row.middle + 0.13)
    frame.port("met1", "vss", 0.0, -0.24, 0.5, 0.24)
    frame.port("met1", "vdd", 0.0, row.vdd - 0.24, 0.5, row.vdd + 0.24)
    frame.rect("boundary", 0.0, -0.27, width, row.vdd + 0.27)
    return cell


# ladder: eight res_high_po units side by side in one orientation, a dummy at each end
UNITS, RES_W, RES_L, RES_SPACE = 8, 1.41, 33.61, 0.48
HEAD = 2.08            # poly past the resistor id: Magic reads 2.16 um heads and l as the id's
LADDER_RING, RING_GAP, PSDM_MARGIN = 0.41, 0.48, 0.125


def guimon_ladder():
    cell = gdstk.Cell("guimon_ladder")
    frame = Frame(cell)
    pitch = RES_W + RES_SPACE
    edge = PSDM_MARGIN + LADDER_RING + RING_GAP
    columns = UNITS + 2
    width = 2 * edge + columns * RES_W + (columns - 1) * RES_SPACE
    height = 2 * edge + RES_L + 2 * HEAD
    centres = [edge + RES_W / 2 + i * pitch for i in range(columns)]
    bottom, top = edge + HEAD, edge + HEAD + RES_L

    # bodies, and heads of two 0.19 x 2.0 um contact slots
    heads = {}
    for i, x in enumerate(centres):
        frame.rect("poly", x - RES_W / 2, edge, x + RES_W / 2, height - edge)
        frame.rect("res", x - RES_W / 2, bottom, x + RES_W / 2, top)
        for end, y0 in (("bottom", bottom - 2.0), ("top", top)):
            for slot in (x - 0.425, x + 0.235):
                frame.rect("licon", slot, y0, slot + 0.19, y0 + 2.0)
            metal = (x - 0.505, y0 - 0.08, x + 0.505, y0 + 2.08)
            frame.rect("li", *metal)
            cuts(frame, "mcon", *metal)
            frame.rect("met1", *metal)
            heads[i, end] = metal

    array = (centres[0] - RES_W / 2, edge, centres[-1] + RES_W / 2, height - edge)
    frame.rect("rpm", array[0] - 0.2, array[1] - 0.2, array[2] + 0.2, array[3] + 0.2)
    frame.rect("npc", array[0] - 0.095, array[1] - 0.095, array[2] + 0.095, array[3] + 0.095)
    frame.rect("psdm", 0.0, 0.0, width, height)

    # substrate ring
    x0, y0, x1, y1 = PSDM_MARGIN, PSDM_MARGIN, width - PSDM_MARGIN, height - PSDM_MARGIN
    sides = [(x0, y0, x1, y0 + LADDER_RING), (x0, y1 - LADDER_RING, x1, y1),
             (x0, y0 + LADDER_RING, x0 + LADDER_RING, y1 - LADDER_RING),
             (x1 - LADDER_RING, y0 + LADDER_RING, x1, y1 - LADDER_RING)]
    for a, b, c, d in sides:
        for layer in ("tap", "li", "met1"):
            frame.rect(layer, a, b, c, d)
        for cut in ("licon", "mcon"):
            cuts(frame, cut, a + 0.12, b + 0.12, c - 0.12, d - 0.12)

    # dummies: both heads on the ring
    for end in ("bottom", "top"):
        _, b, _, d = heads[0, end]
        for layer in ("li", "met1"):
            frame.rect(layer, x0, b, centres[0], d)
            frame.rect(layer, centres[-1], b, x1, d)

    # series joints alternate between top and bottom heads; every tap gets the same jumper, via
    # pair and met2 strap to the top edge
    names = ["vlo"] + [f"f{k}" for k in range(1, UNITS)] + ["vhi"]
    strap_bottom = heads[0, "bottom"][1]
    for k, name in enumerate(names):
        gap = centres[k] + pitch / 2
        if k == 0:
            metal = heads[1, "bottom"]
            frame.rect("met1", gap - 0.2, metal[1], metal[2], metal[3])
        elif k == UNITS:
            metal = heads[UNITS, "bottom"]
            frame.rect("met1", metal[0], metal[1], gap + 0.2, metal[3])
        else:
            end = "top" if k % 2 else "bottom"
            metal = heads[k, end]
            frame.rect("met1", metal[0], metal[1], heads[k + 1, end][2], metal[3])
        middle = (metal[1] + metal[3]) / 2
        for y in (middle - 0.235, middle + 0.085):
            frame.rect("via", gap - 0.075, y, gap + 0.075, y + 0.15)
        frame.rect("met2", gap - 0.2, strap_bottom, gap + 0.2, height)
        frame.port("met2", name, gap - 0.2, height - 0.6, gap + 0.2, height)
    frame.port("met1", *(["vss"] + list(sides[0])))
    frame.rect("boundary", 0.0, 0.0, width, height)
    return cell


def label_at(cell, name):
    for label in cell.labels:
        if label.text == name:
            return label.origin
    raise SystemExit(f"{cell.name}: no label {name}")


# the bank: the ladder turned on its side at the left, a channel of met2 tracks below the
# comparators, which abut in one row, and the and gate at the right
CHANNEL, TRACK_PITCH, COLUMN_PITCH, AND_GAP = 6.5, 0.8, 0.8, 2.0


def guimon_flash():
    cmp, ladder, gate = guimon_cmp(), guimon_ladder(), guimon_flash_and()
    cell = gdstk.Cell("guimon_flash")
    frame = Frame(cell)
    (_, _), (ladder_w, ladder_h) = ladder.bounding_box()

    # ladder turned clockwise: its top edge, with the pins, faces the comparators
    ladder_y = CHANNEL - 2.0
    cell.add(gdstk.Reference(ladder, (0.0, ladder_y + ladder_w), rotation=-math.pi / 2))
    right = ladder_h
    first = right + COLUMN_PITCH * (UNITS + 1)
    for k in range(UNITS - 1):
        cell.add(gdstk.Reference(cmp, (first + k * WIDTH, CHANNEL)))

    def pin_y(name):
        return ladder_y + ladder_w - label_at(ladder, name)[0]

    # each tap: its strap out to a column of its own, met3 down to its track, the track along
    # the channel to its comparator's inn
    inn_x = label_at(cmp, "inn")[0]
    for k in range(1, UNITS):
        y, column = pin_y(f"f{k}"), right + COLUMN_PITCH * k
        track = CHANNEL - TRACK_PITCH * k
        inn = first + (k - 1) * WIDTH + inn_x
        frame.rect("met2", right - 0.5, y - 0.2, column + 0.2, y + 0.2)
        via(frame, column, y, "met2", "met3", vertical=True)
        frame.rect("met3", column - 0.15, track - 0.15, column + 0.15, y + 0.15)
        via(frame, column, track, "met2", "met3", vertical=True)
        frame.rect("met2", column - 0.15, track - 0.15, inn + 0.15, track + 0.15)
        via(frame, inn, track, "met2", "met3", vertical=True)
        frame.rect("met3", inn - 0.2, track - 0.2, inn + 0.2, CHANNEL + 0.5)
        frame.port("met2", f"f{k}", column - 0.15, track - 0.15, column + 0.15, track + 0.15)

    # ladder ring to the comparators' vss rail
    frame.rect("met1", right - 0.5, CHANNEL + VSS_BOTTOM - 0.24, first, CHANNEL + VSS_BOTTOM + 0.24)

    # and gate beyond the last comparator, rails joined across the gap
    end = first + (UNITS - 1) * WIDTH
    gate_x = end + AND_GAP
    cell.add(gdstk.Reference(gate, (gate_x, CHANNEL)))
    (_, _), (gate_w, _) = gate.bounding_box()
    gate_vdd = CHANNEL + label_at(gate, "vdd")[1]
    frame.rect("met1", end, CHANNEL + VSS_BOTTOM - 0.24, gate_x, CHANNEL + VSS_BOTTOM + 0.24)
    frame.rect("met1", end, CHANNEL + VDD_LOW - 0.2, gate_x + gate_w + 1.0, CHANNEL + VDD_LOW + 0.2)
    frame.rect("met1", gate_x + gate_w + 0.5, CHANNEL + VDD_LOW - 0.2, gate_x + gate_w + 1.0, gate_vdd + 0.24)
    frame.rect("met1", gate_x, gate_vdd - 0.24, gate_x + gate_w + 1.0, gate_vdd + 0.24)

    # taps_on up the gap to the comparators' ton strap
    ton_y = CHANNEL + label_at(cmp, "ton")[1]
    y_x, y_y = label_at(gate, "y")
    column = end + 0.8
    frame.rect("met1", column - 0.17, CHANNEL + y_y - 0.13, gate_x + y_x, CHANNEL + y_y + 0.13)
    drop(frame, column, CHANNEL + y_y, ton_y)
    frame.rect("met1", end - 0.5, ton_y - 0.13, column + 0.17, ton_y + 0.13)

    # ports
    for name in ("vlo", "vhi"):
        frame.port("met2", name, right - 0.6, pin_y(name) - 0.2, right, pin_y(name) + 0.2)
    for name, source in (("hold", "inp"), ("clk", "clk"), ("vdd", "vdd"), ("vss", "vss")):
        x, y = label_at(cmp, source)
        frame.port("met1", name, first + x - 0.2, CHANNEL + y - 0.1, first + x + 0.2, CHANNEL + y + 0.1)
    for name, source in (("ton", "a"), ("coarse_iso", "b")):
        x, y = label_at(gate, source)
        frame.port("met1", name, gate_x + x - 0.1, CHANNEL + y - 0.1, gate_x + x + 0.1, CHANNEL + y + 0.1)
    q_x, q_y = label_at(cmp, "q")
    for k in range(1, UNITS):
        x = first + (k - 1) * WIDTH + q_x
        frame.port("met2", f"q{k}", x - 0.13, CHANNEL + q_y - 0.1, x + 0.13, CHANNEL + q_y + 0.1)
    return cell


def main():
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    top = guimon_flash()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out / "guimon_flash.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"guimon_flash: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()

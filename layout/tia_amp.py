#!/usr/bin/env python3
# ============================================================================
# tia_amp.py : drawn TIA core, written as build/gds/tia_amp.gds
# ============================================================================

import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "m3label": (70, 5),
}

SD = 0.29          # source/drain strip, one contact column
SD_SHORT = 0.45    # wider strip beside short gates, so the m1 stubs clear
GAP = 0.30         # between diffusion islands and taps
HEAD = 0.40        # gate contact centre from the diffusion edge
PITCH = 0.8        # m2 tracks in a channel
TRUNK = 1.1        # m3 trunk pitch at the left edge

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_amp")
dry = False
frame = None       # (X0, Y0) while drawing a row turned by 90 degrees


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def nm(value):
    return int(math.floor(value * 200 + 0.5)) * 5


def box(name, x1, y1, x2, y2):
    if dry:
        return
    if frame:
        x1, y1, x2, y2 = frame[0] - y2, frame[1] + x1, frame[0] - y1, frame[1] + x2
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(name, size, pitch, x1, y1, x2, y2):
    """Centred array of square cuts, returning the box that they cover"""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = nm(x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2) / 1000
    oy = nm(y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2) / 1000
    for i in range(nx):
        for j in range(ny):
            cx, cy = ox + i * pitch, oy + j * pitch
            box(name, cx, cy, cx + size, cy + size)
    return ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size


def contact_column(x, y1, y2, end=0.06):
    """Contacts and m1 along a diffusion strip centred on x"""
    _, low, _, high = cuts("licon", 0.17, 0.34, x - 0.085, y1 + end, x + 0.085, y2 - end)
    box("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    cuts("mcon", 0.17, 0.36, x - 0.085, low, x + 0.085, high)
    box("m1", x - 0.13, min(y1, low - 0.08), x + 0.13, y2)


def stack(x, y, low, high):
    """Vias and pads from one metal to another at a point"""
    for level in range(low, high):
        cut = ("via1", "via2", "via3")[level - 1]
        size = 0.15 if level == 1 else 0.2
        box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high + 1):
        half = 0.3 if level >= 3 else 0.2
        box(f"m{level}", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def island(x, y, kind, w, l, nets, head):
    """Diffusion strip crossed by gates, nets alternating strip and gate"""
    s = SD if l >= 0.5 else SD_SHORT
    fingers = (len(nets) - 1) // 2
    x2 = x + fingers * l + (fingers + 1) * s
    yh = y - HEAD if head < 0 else y + w + HEAD
    terms = []

    box("diff", x, y, x2, y + w)
    box("psdm" if kind[0] == "p" else "nsdm", x - 0.15, y - 0.15, x2 + 0.15, y + w + 0.15)
    if kind.endswith("lvt"):
        box("lvtn", x - 0.18, y - 0.18, x2 + 0.18, y + w + 0.18)

    gates = []
    for k, net in enumerate(nets):
        left = x + (k // 2) * (s + l) + (k % 2) * s
        if k % 2 == 0:
            contact_column(left + s / 2, y, y + w)
            terms.append((net, left + s / 2, y + w, 1))
            continue
        xc = left + l / 2
        gates.append(xc)
        if head < 0:
            box("poly", left, yh - 0.165, left + l, y + w + 0.15)
        else:
            box("poly", left, y - 0.15, left + l, yh + 0.165)
        if l < 0.33:
            box("poly", xc - 0.165, yh - 0.165, xc + 0.165, yh + 0.165)
        box("licon", xc - 0.085, yh - 0.085, xc + 0.085, yh + 0.085)
        box("li", xc - 0.165, yh - 0.125, xc + 0.165, yh + 0.125)
        box("mcon", xc - 0.085, yh - 0.085, xc + 0.085, yh + 0.085)
        box("m1", xc - 0.145, yh - 0.145, xc + 0.145, yh + 0.145)
        terms.append((net, xc, yh + head * 0.145, head))
    box("npc", gates[0] - 0.185, yh - 0.185, gates[-1] + 0.185, yh + 0.185)
    return terms, x2


def tap_column(x, y, h, pmos):
    box("tap", x, y, x + SD, y + h)
    box("nsdm" if pmos else "psdm", x - 0.15, y - 0.15, x + SD + 0.15, y + h + 0.15)
    contact_column(x + SD / 2, y, y + h, end=0.12)


def tap_strip(x1, x2, y, pmos, body, direction):
    box("tap", x1 - 1.0, y, x2, y + SD)
    box("nsdm" if pmos else "psdm", x1 - 1.15, y - 0.15, x2 + 0.15, y + SD + 0.15)
    left, _, right, _ = cuts("licon", 0.17, 0.34, x1 - 0.88, y + 0.06, x2 - 0.12, y + SD - 0.06)
    box("li", min(left - 0.08, x1 - 0.96), y + 0.02, right + 0.08, y + SD - 0.02)
    box("mcon", x1 - 0.885, y + 0.06, x1 - 0.715, y + 0.23)
    box("m1", x1 - 0.945, y + 0.0, x1 - 0.655, y + SD)
    return (body, x1 - 0.8, y + (SD if direction > 0 else 0), direction)


def row(x, y, items, body, head=-1, strips=True):
    """Islands ("i", kind, w, l, nets), tap columns ("t", net) and spaces ("s", d)"""
    pmos = any(item[1][0] == "p" for item in items if item[0] == "i")
    height = max(item[2] for item in items if item[0] == "i")
    terms, cx = [], x
    for item in items:
        if item[0] == "s":
            cx += item[1]
        elif item[0] == "t":
            tap_column(cx, y, height, pmos)
            terms.append((item[1], cx + SD / 2, y + height, 1))
            cx += SD + GAP
        else:
            found, right = island(cx, y, item[1], item[2], item[3], item[4], head)
            terms += found
            cx = right + GAP
    x2 = cx - GAP
    low = y - (HEAD + 0.2 if head < 0 else 0.15)
    high = y + height + (HEAD + 0.2 if head > 0 else 0.15)
    if strips:
        low -= 0.4 + SD
        high += 0.3 + SD
        terms.append(tap_strip(x, x2, low, pmos, body, -1))
        terms.append(tap_strip(x, x2, high - SD, pmos, body, 1))
    if pmos:
        box("nwell", x - (1.5 if strips else 0.5), low - 0.4, x2 + 0.5, high + 0.4)
    return terms, x2, low - 0.4, high + 0.4


def mim(x, y, w, top_net, bottom_net):
    """Square cap_mim_m3_1, both plates brought down to m1 below it"""
    yc = y + 2.4
    xm = x + w / 2
    box("capm", x, yc, x + w, yc + w)
    box("m3", x - 0.2, yc - 0.2, x + w + 0.2, yc + w + 0.2)
    box("m3", x, yc - 1.0, x + 0.6, yc)
    cuts("via3", 0.2, 2.0, x + 0.3, yc + 0.3, x + w - 0.3, yc + w - 0.3)
    box("m4", x + 0.195, yc + 0.195, x + w - 0.195, yc + w - 0.195)
    box("m4", xm - 0.3, yc - 2.2, xm + 0.3, yc + 0.2)
    box("m3", xm - 0.3, yc - 2.2, xm + 0.3, yc - 1.6)
    box("via3", xm - 0.1, yc - 2.0, xm + 0.1, yc - 1.8)
    stack(x + 0.3, yc - 0.65, 1, 3)
    stack(xm, yc - 1.9, 1, 3)
    terms = [(bottom_net, x + 0.3, yc - 0.85, -1), (top_net, xm, yc - 2.1, -1)]
    return terms, x + w + 0.2, y, yc + w + 0.2


def resistor(x, y, l, pieces, nets, step=1.0):
    """res_high_po 0.35 um wide, in pieces joined at alternate ends"""
    free = [(0, 1), (0, -1)] if pieces == 1 else [(0, 1), (pieces - 1, 1 - 2 * (pieces % 2))]
    terms = []
    for k in range(pieces):
        xc = x + 0.635 + k * step
        box("poly", xc - 0.175, y - 2.08, xc + 0.175, y + l + 2.08)
        box("polyres", xc - 0.175, y, xc + 0.175, y + l)
        for y1, y2 in ((y + l, y + l + 2.0), (y - 2.0, y)):
            box("licon", xc - 0.095, y1, xc + 0.095, y2)
            box("li", xc - 0.175, y1 - 0.08, xc + 0.175, y2 + 0.08)
        if k < pieces - 1:
            yj = y + l + 1.58 if k % 2 else y - 2.08
            box("li", xc, yj, xc + step, yj + 0.5)
    for net, (k, side) in zip(nets, free):
        xc = x + 0.635 + k * step
        y1 = y + l if side > 0 else y - 2.0
        cuts("mcon", 0.17, 0.36, xc - 0.085, y1 + 0.02, xc + 0.085, y1 + 1.98)
        box("m1", xc - 0.125, y1 - 0.04, xc + 0.125, y1 + 2.04)
        terms.append((net, xc, y1 + (2.04 if side > 0 else -0.04), side))
    x2 = x + 1.27 + (pieces - 1) * step
    box("npc", x + 0.365, y - 2.175, x2 - 0.365, y + l + 2.175)
    box("psdm", x + 0.35, y - 2.19, x2 - 0.35, y + l + 2.19)
    box("rpm", x, y - 2.28, x2, y + l + 2.28)
    return terms, x2, y - 2.28, y + l + 2.28


# ----------------------------------------------------------------------------
# Channels and trunks
# ----------------------------------------------------------------------------
# Every terminal reaches an m2 track in the channel below or above its band,
# or, in a turned row, runs on m1 straight to the trunk field. Each net has
# one m3 trunk left of x = 0 that joins its tracks.
tracks = []        # (net, y, x_end)
direct = []        # (net, y, x_start)
ROW_X = 3.0


def place(parts, y):
    """Parts (x or None, draw) laid left to right"""
    found, x = [], ROW_X
    for fixed, draw in parts:
        x = nm(fixed if fixed is not None else x) / 1000
        result = draw(x, y)
        found.append((x,) + result)
        x = result[1] + 3.0
    return found


def band(y, parts):
    """Parts between a gate channel below and a drain channel above"""
    global dry
    dry = True
    trial = place(parts, 0.0)
    dry = False
    terms = [term for part in trial for term in part[1]]
    down = list(dict.fromkeys(net for net, _, _, d in terms if d < 0))
    up = list(dict.fromkeys(net for net, _, _, d in terms if d > 0))
    low = min(part[3] for part in trial)
    high = max(part[4] for part in trial)
    y0 = y + 0.5 + len(down) * PITCH - low
    level = {("d", net): y + 0.5 + k * PITCH for k, net in enumerate(down)}
    level.update({("u", net): y0 + high + 0.5 + k * PITCH for k, net in enumerate(up)})
    for part in place(parts, y0):
        for net, x, ty, d in part[1]:
            yt = level[("d" if d < 0 else "u", net)]
            box("m1", x - 0.13, min(ty, yt - 0.2), x + 0.13, max(ty, yt + 0.2))
            box("via1", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
            tracks.append((net, yt, x))
    return y0 + high + 0.5 + len(up) * PITCH + 1.0


def turned(y, xl, parts, space=0.3):
    """Rows turned by 90 degrees and stacked upwards"""
    global dry, frame
    for draw in parts:
        if not callable(draw):
            y += draw
            continue
        dry = True
        terms, x2, low, high = draw(0.0, 0.0)
        dry = False
        frame = (xl + high, y)
        terms = draw(0.0, 0.0)[0]
        frame = None
        for net, lx, ly, _ in terms:
            direct.append((net, y + lx, xl + high - ly))
        y += x2 + space
    return y


def trunks(order, ports):
    nets = list(dict.fromkeys([n for n in order if n in {t[0] for t in tracks + direct}]
                              + sorted({t[0] for t in tracks + direct})))
    where = {net: -1.0 - k * TRUNK for k, net in enumerate(nets)}
    span = {}
    for net, y, x in tracks:
        xt = where[net]
        box("m2", xt - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("via2", xt - 0.1, y - 0.1, xt + 0.1, y + 0.1)
        span.setdefault(net, []).append(y)
    for net, y, x in direct:
        xt = where[net]
        box("m1", xt - 0.2, y - 0.13, x, y + 0.13)
        stack(xt, y, 1, 3)
        span.setdefault(net, []).append(y)
    for net, ys in span.items():
        xt = where[net]
        box("m3", xt - 0.3, min(ys) - 0.3, xt + 0.3, max(ys) + 0.3)
        if net in ports:
            top.shapes(layout.layer(*LAYERS["m3label"])).insert(
                db.Text(net, db.Trans(nm(xt), nm(max(ys)))))


# ----------------------------------------------------------------------------
# Input array
# ----------------------------------------------------------------------------
# One row of 56 um fingers (4 Wu) under one n-well on the tail. Units of two
# fingers share a drain, left and right halves mirror each other, and the
# single-finger segments sit next to the axis. The 14 um and 28 um segments
# are their own islands on the axis, and dummies close both ends.
def gate(side, kind):
    if kind == "main":
        return "INP" if side == "p" else "INN"
    return f"gate_{side}{kind}"


def array_items():
    drain = {"p": "fold_n", "n": "fold_p"}
    slots = ["5", "main", "4", "main", "5", "3", "main", "5", "4", "main", "5", "main"]
    left = [("p", "2", "main"), ("n", "main", "main")]
    right = [("n", "2", "main"), ("p", "main", "main")]
    for k in range(2, 14):
        j = (k - 2) // 2
        unit = ("p" if k % 2 == 0 else "n", slots[2 * j], slots[2 * j + 1])
        left.append(unit)
        right.append(unit)

    def half(units, mirrored):
        nets = ["tail"]
        for side, inner, outer in units:
            first, second = (inner, outer) if mirrored else (outer, inner)
            nets += [gate(side, first), drain[side], gate(side, second), "tail"]
        return nets

    def big(nets):
        return ("i", "plvt", 56, 1, nets)

    tap = ("t", "tail")
    return [tap, big(["tail", "tail"] + half(left[13:6:-1], False)), tap,
            big(half(left[6::-1], False)),
            ("i", "plvt", 14, 1, ["tail", "gate_p0", "fold_n"]), tap,
            ("i", "plvt", 28, 1, ["fold_n", "gate_p1", "tail", "gate_n1", "fold_p"]), tap,
            ("i", "plvt", 14, 1, ["fold_p", "gate_n0", "tail"]),
            big(half(right[:7], True)), tap,
            big(half(right[7:], True) + ["tail", "tail"]), tap]


# ----------------------------------------------------------------------------
# Rows of the folded cascode, bias, CMFB and switches
# ----------------------------------------------------------------------------
def island_list(kind, w, l, *groups):
    return [("i", kind, w, l, nets) for nets in groups]


# The folding sinks interleave as ABBAABBA. Their fingers are 14.4 um wide,
# because a substrate tap reaches only 15 um in Magic's latch-up rule.
nmos_row = (
    island_list("n", 14.375, 16, ["fold_p", "IBIAS", "VSS", "IBIAS", "fold_n", "IBIAS",
                                  "VSS", "IBIAS", "fold_p", "IBIAS", "VSS", "IBIAS",
                                  "fold_n", "IBIAS", "VSS", "IBIAS", "fold_p"])
    + [("s", 1.0)]
    + island_list("n", 4, 16, ["IBIAS", "IBIAS", "VSS", "IBIAS", "tail_ref"],
                  ["top_gate", "IBIAS", "VSS"])
    + island_list("n", 2, 16, ["pcas_gate", "IBIAS", "VSS"])
    + [("s", 1.0)]
    + island_list("nlvt", 20, 1, ["OUTP", "ncas_gate", "fold_p"], ["fold_n", "ncas_gate", "OUTN"])
    + island_list("nlvt", 0.42, 9, ["ncas_gate", "ncas_gate", "VSS"])
    + [("s", 1.0)]
    + island_list("n", 4, 2, ["cmfb_sense", "cmfb_sense", "VSS", "cmfb_sense", "cmfb_gate"],
                  ["cmfb_ref", "cmfb_ref", "VSS"]))

pmos_row = (
    island_list("plvt", 10, 10, ["top_p", "top_gate", "VDD", "top_gate", "top_n"])
    + island_list("plvt", 18, 5, ["top_p", "cmfb_gate", "VDD", "cmfb_gate", "top_n"])
    + island_list("plvt", 20, 1, ["OUTP", "pcas_gate", "top_p"], ["top_n", "pcas_gate", "OUTN"])
    + island_list("plvt", 10, 10, ["top_gate", "top_gate", "VDD"])
    + island_list("plvt", 5, 10, ["ncas_gate", "top_gate", "VDD"])
    + island_list("plvt", 1, 8, ["pcas_gate", "pcas_gate", "VDD"])
    + island_list("plvt", 7.2, 5, ["cmfb_gate", "cmfb_gate", "VDD"]))

BITS = range(6)
switch_nmos = (
    [item for k in BITS for item in island_list(
        "nlvt", 2, 0.15, ["INP", f"bit{k}", f"gate_p{k}"], [f"gate_n{k}", f"bit{k}_b", "INN"])]
    + [("s", 1.0)]
    + [("i", "n", 0.42, 0.15, [f"bit{k}_b", f"D{k}", "VSS", f"bit{k}_b", f"bit{k}"]) for k in BITS])

switch_pmos = (
    [item for k in BITS for item in island_list(
        "plvt", 0.42, 2, ["INP", f"bit{k}_b", f"gate_p{k}"], [f"gate_n{k}", f"bit{k}", "INN"])]
    + [("s", 1.0)]
    + [("i", "p", 0.42, 1, [f"gate_p{k}", f"bit{k}", "VDD", f"bit{k}_b", f"gate_n{k}"]) for k in BITS]
    + [("i", "p", 0.84, 0.15, [f"bit{k}_b", f"D{k}", "VDD", f"bit{k}_b", f"bit{k}"]) for k in BITS])


def rows(items, body, head=-1, strips=True):
    return lambda x, y: row(x, y, items, body, head, strips)


def turned_row(items, body):
    return rows([("t", body)] + items + [("t", body)], body, head=1, strips=False)


# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------
PORTS = "VDD VSS INP INN OUTP OUTN VCM IBIAS D0 D1 D2 D3 D4 D5".split()
ORDER = ["fold_n", "fold_p", "tail", "INP", "INN", "OUTP", "OUTN", "top_p", "top_n",
         "cmfb_tail", "cmfb_sense", "cmfb_ref", "cmfb_gate", "tail_gate", "tail_ref",
         "ncas_gate", "pcas_gate", "top_gate", "IBIAS", "vcm_quiet", "VCM", "VDD", "VSS"]

# Tails, CMFB tail, tail reference and both filter resistors. Each resistor
# has an even number of pieces, so both its ends face the trunks.
y = turned(0.0, ROW_X, [
    lambda x, y: resistor(x, y, 250, 4, ("VCM", "vcm_quiet")),
    1.0,
    lambda x, y: resistor(x, y, 25, 2, ("tail_ref", "tail_gate")),
    2.0,
    turned_row(island_list("plvt", 80, 4, ["VDD", "tail_ref", "tail_ref"]), "VDD"),
    turned_row(island_list("plvt", 256, 4, ["VDD", "tail_gate", "cmfb_tail"]), "VDD"),
    turned_row(island_list("plvt", 420, 4, ["VDD", "tail_gate", "tail", "tail_gate", "VDD",
                                            "tail_gate", "tail", "tail_gate", "VDD"]), "VDD"),
])

# Input array with the MIM capacitors beside it. The CMFB sense pair above
# is centred on the array axis.
dry = True
array_width = row(0.0, 0.0, array_items(), "tail", strips=False)[1]
cmfb_items = island_list("plvt", 93, 1, ["cmfb_sense", "INP", "cmfb_tail", "vcm_quiet",
                                         "cmfb_ref", "vcm_quiet", "cmfb_tail", "INN",
                                         "cmfb_sense"])
cmfb_high = turned_row(cmfb_items, "cmfb_tail")(0.0, 0.0)[3]
dry = False
axis = ROW_X + cmfb_high - 46.5 + 2.0
y = band(y + 2.0, [
    (axis - array_width / 2, rows(array_items(), "tail", strips=False)),
    (None, lambda x, y: mim(x + 3.0, y, 70.56, "OUTP", "VSS")),
    (None, lambda x, y: mim(x, y, 70.56, "OUTN", "VSS")),
    (None, lambda x, y: mim(x, y, 70.0, "tail_gate", "VDD")),
    (None, lambda x, y: mim(x, y, 49.85, "vcm_quiet", "VSS")),
])
y = turned(y + 1.0, axis + 46.5 - cmfb_high, [turned_row(cmfb_items, "cmfb_tail")])

# Folding sinks, cascodes, current references and CMFB loads
y = band(y + 2.0, [(None, rows(nmos_row, "VSS")), (None, rows(pmos_row, "VDD"))])

# Segment gate switches and code inverters
y = band(y, [(None, rows(switch_nmos, "VSS")), (None, rows(switch_pmos, "VDD"))])

trunks(ORDER, PORTS)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "tia_amp.gds"))

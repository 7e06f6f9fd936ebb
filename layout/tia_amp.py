#!/usr/bin/env python3
# ============================================================================
# tia_amp.py : drawn TIA core, written as build/gds/tia_amp.gds
# ============================================================================

import math
import os
import sys
from collections import namedtuple

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ir_drop  # noqa: E402
from tia_array import GAP, SD, array_items  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "m4label": (71, 5),
}

SD_SHORT = 0.45    # wider strip beside short gates, so the gate pads clear
HEAD = 0.40        # gate contact centre from the diffusion edge
SPACE = 0.4        # between m3 tracks, also beside wide ones
ROW_X = 3.0
STRAP = 2.8        # m2 and m3 along the strips of the long turned devices

# Wires sized for their current (um): m3 tracks, m4 trunks, m2 stubs
TRACK = {"VDD": 3.0, "VSS": 6.0, "tail": 3.0, "fold_n": 2.0, "fold_p": 2.0,
         "top_p": 1.0, "top_n": 1.0, "OUTP": 2.0, "OUTN": 2.0, "cmfb_tail": 1.0}
TRUNK = {"VDD": 4.0, "VSS": 4.0, "OUTP": 2.0, "OUTN": 2.0}
STUB = {net: 3.0 for net in ("VDD", "VSS", "tail", "fold_n", "fold_p", "top_p", "top_n",
                             "OUTP", "OUTN")}

# Nets joined by m4 risers over the cell rather than by trunks
LOCAL = {"tail", "fold_n", "fold_p"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_amp")
dry = False
frame = None       # (X0, Y0) while drawing a row turned by 90 degrees

# A terminal: where a wire leaves a device, the way it leaves (+1 up, -1
# down), the strip it collects from and the fingers beside that strip
Term = namedtuple("Term", "net x y d span fingers strap")
Term.__new__.__defaults__ = (None, (), False)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def nm(value):
    return int(math.floor(value * 200 + 0.5)) * 5


def turn(x, y):
    return (frame[0] - y, frame[1] + x) if frame else (x, y)


def box(name, x1, y1, x2, y2):
    if dry:
        return
    if frame:
        x1, y1, x2, y2 = frame[0] - y2, frame[1] + x1, frame[0] - y1, frame[1] + x2
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(name, size, pitch, x1, y1, x2, y2):
    """Centred array of square cuts, returning the box that they cover and their count"""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = nm(x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2) / 1000
    oy = nm(y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2) / 1000
    for i in range(nx):
        for j in range(ny):
            cx, cy = ox + i * pitch, oy + j * pitch
            box(name, cx, cy, cx + size, cy + size)
    return ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size, nx * ny


def vias(level, x1, y1, x2, y2, pitch=None):
    """Cuts from metal level to level + 1 inside a box that both metals cover"""
    name, size, inset, step = {1: ("via1", 0.15, 0.085, 0.32), 2: ("via2", 0.2, 0.085, 0.4),
                               3: ("via3", 0.2, 0.1, 0.4)}[level]
    return cuts(name, size, pitch or step, x1 + inset, y1 + inset, x2 - inset, y2 - inset)[4]


def contact_column(x, y1, y2, end=0.06):
    """Contacts and m1 along a diffusion strip centred on x"""
    _, low, _, high, _ = cuts("licon", 0.17, 0.34, x - 0.085, y1 + end, x + 0.085, y2 - end)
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
            beside = tuple((kind, nets[k + j], net, nets[k + 2 * j], w)
                           for j in (-1, 1) if 0 <= k + 2 * j < len(nets))
            terms.append(Term(net, left + s / 2, y + w, 1, (y, y + w), beside))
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
        box("m1", xc - 0.145, yh - 0.17, xc + 0.145, yh + 0.17)
        terms.append(Term(net, xc, yh, head))
    box("npc", gates[0] - 0.185, yh - 0.185, gates[-1] + 0.185, yh + 0.185)
    return terms, x2


def tap_column(x, y, h, pmos, body):
    box("tap", x, y, x + SD, y + h)
    box("nsdm" if pmos else "psdm", x - 0.15, y - 0.15, x + SD + 0.15, y + h + 0.15)
    contact_column(x + SD / 2, y, y + h, end=0.12)
    return [Term(body, x + SD / 2, y + h - 0.16, 1), Term(body, x + SD / 2, y + 0.16, -1)]


def tap_strip(x1, x2, y, pmos, body, direction):
    """Tap with m1 and contacts along it, and a stub to its rail at each end"""
    box("tap", x1 - 1.0, y, x2 + 1.0, y + SD)
    box("nsdm" if pmos else "psdm", x1 - 1.15, y - 0.15, x2 + 1.15, y + SD + 0.15)
    left, _, right, _, _ = cuts("licon", 0.17, 0.34, x1 - 0.88, y + 0.06, x2 + 0.88, y + SD - 0.06)
    box("li", left - 0.08, y + 0.02, right + 0.08, y + SD - 0.02)
    cuts("mcon", 0.17, 0.36, left, y + 0.06, right, y + SD - 0.06)
    box("m1", x1 - 0.95, y, x2 + 0.95, y + SD)
    return [Term(body, x1 - 0.7, y + SD / 2, direction), Term(body, x2 + 0.7, y + SD / 2, direction)]


def strap(term, width, left, right):
    """m2 and m3 along a strip of a turned row, kept inside the row and
    recorded in layout coordinates"""
    x, (y1, y2) = term.x, term.span
    x1, x2 = max(left + 0.05, x - width / 2), min(right - 0.05, x + width / 2)
    box("m2", x1, y1, x2, y2)
    box("m3", x1, y1, x2, y2)
    cuts("via1", 0.15, 1.0, x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1)
    vias(2, x1, y1, x2, y2, pitch=1.0)
    if term.net in LOCAL:
        box("m4", x1, y1, x2, y2)
        vias(3, x1, y1, x2, y2, pitch=1.0)
    x, width = (x1 + x2) / 2, x2 - x1
    if not dry:
        (xa, yc), (xb, _) = turn(x, y1), turn(x, y2)
        straps.append((term.net, yc, min(xa, xb), max(xa, xb), width, term.fingers))
        if term.net not in LOCAL:
            feeds.append((term.net, yc, min(xa, xb), width))


def row(x, y, items, body, head=-1, strips=True, centred=False, margin=0.5, straps_on=()):
    """Islands ("i", kind, w, l, nets), tap columns ("t", net) and spaces ("s", d).
    A tap column shares m1 with a strip of its own net beside it."""
    pmos = any(item[1][0] == "p" for item in items if item[0] == "i")
    height = max(item[2] for item in items if item[0] == "i")
    terms, cx, last, strapped = [], x, None, []
    for item in items:
        if item[0] == "s":
            cx += item[1]
            last = None
        elif item[0] == "t":
            terms += tap_column(cx, y, height, pmos, item[1])
            if last and last[0] == item[1]:
                box("m1", last[1] - 0.13, last[2], cx + SD / 2 + 0.13, last[3])
            last = ("t", cx + SD / 2)
            cx += SD + GAP
        else:
            _, kind, w, l, nets = item
            yi = y + (height - w) / 2 if centred else y
            found, right = island(cx, yi, kind, w, l, nets, head)
            pitch = (SD if l >= 0.5 else SD_SHORT) + l
            for term in found:
                if term.net in straps_on and term.span:
                    strapped.append((term, min(STRAP, pitch - 0.4)))
                    term = term._replace(strap=True)
                terms.append(term)
            first = found[0]
            if last and last[0] == "t" and first.net == body:
                box("m1", last[1] - 0.13, yi, first.x + 0.13, yi + w)
            last = (nets[-1], found[-1].x, yi, yi + w)
            cx = right + GAP
    x2 = cx - GAP
    for term, width in strapped:
        strap(term, width, x, x2)
    low = y - (HEAD + 0.2 if head < 0 else 0.15)
    high = y + height + (HEAD + 0.2 if head > 0 else 0.15)
    if strips:
        low -= 0.4 + SD
        high += 0.3 + SD
        terms += tap_strip(x, x2, low, pmos, body, -1)
        terms += tap_strip(x, x2, high - SD, pmos, body, 1)
    if pmos:
        edge = 1.5 if strips else margin
        box("nwell", x - edge, low - 0.4, x2 + edge, high + 0.4)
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
    terms = [Term(bottom_net, x + 0.3, yc - 0.65, -1), Term(top_net, xm, yc - 1.9, -1)]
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
        terms.append(Term(net, xc, y1 + (2.04 if side > 0 else -0.04), side))
    x2 = x + 1.27 + (pieces - 1) * step
    box("npc", x + 0.365, y - 2.175, x2 - 0.365, y + l + 2.175)
    box("psdm", x + 0.35, y - 2.19, x2 - 0.35, y + l + 2.19)
    box("rpm", x, y - 2.28, x2, y + l + 2.28)
    return terms, x2, y - 2.28, y + l + 2.28


# ----------------------------------------------------------------------------
# Channels, trunks and risers
# ----------------------------------------------------------------------------
# Every terminal of a band reaches an m3 track in the channel below or above
# it on an m2 stub, which crosses the tap strips. A strip's stub runs along
# the whole strip. A turned row runs on m1 straight to the trunk field, or on
# its straps. Each net has one m4 trunk left of x = 0 that joins its tracks,
# and the nets in LOCAL have m4 risers over the cell instead.
stubs = []         # (net, track y, track width, x, width, strip span, fingers, y, via2 cuts)
direct = []        # (net, y, x_start)
feeds = []         # (net, y, x_start, width), straps continued to the trunk
straps = []        # (net, y, x_low, x_high, width, fingers)
risers = []        # (net, x, width)
joints = []        # (net, cut, node, node, cuts) for the IR model
where = {}         # trunk centres
tracks = {}        # (net, y): track width


def place(parts, y, lifts=None):
    """Parts (x or None, draw) laid left to right, each raised by its lift"""
    found, x = [], ROW_X
    for k, (fixed, draw) in enumerate(parts):
        x = nm(fixed if fixed is not None else x) / 1000
        result = draw(x, y + (lifts[k] if lifts else 0.0))
        found.append((x,) + result)
        x = result[1] + 3.0
    return found


def stub_widths(terms):
    """Stub width of each terminal, as wide as its net asks and its neighbours allow"""
    width = {}
    for d in (-1, 1):
        line = sorted((t for t in terms if t.d == d), key=lambda t: t.x)
        for k, term in enumerate(line):
            wanted = STUB.get(term.net, 0.3) if term.span else 0.3
            room = min([line[j].x - line[j - 1].x for j in (k, k + 1) if 0 < j < len(line)] or [9.0])
            width[(term.x, term.y, d)] = max(0.3, min(wanted, round(room - 0.3, 3)))
    return width


def stub(term, yt, wt, width):
    x, d = term.x, term.d
    far = yt + d * wt / 2
    if term.span:
        start = term.span[0] if d > 0 else term.span[1]
        cuts("via1", 0.15, 0.32, x - 0.075, term.span[0] + 0.1, x + 0.075, term.span[1] - 0.1)
    else:
        start = term.y - d * 0.2
        box("via1", x - 0.075, term.y - 0.075, x + 0.075, term.y + 0.075)
    box("m2", x - width / 2, start, x + width / 2, far)
    count = vias(2, x - width / 2 + 0.035, yt - wt / 2, x + width / 2 - 0.035, yt + wt / 2)
    stubs.append((term.net, yt, wt, x, width, term.span, term.fingers, term.y, count))


def band(y, parts, top=()):
    """Parts between a gate channel below and a drain channel above. Parts
    named in top are raised to the top of the band, and the current-carrying
    tracks lie next to the parts."""
    global dry
    dry = True
    trial = place(parts, 0.0)
    high = max(part[4] for part in trial)
    lifts = [high - part[4] if k in top else 0.0 for k, part in enumerate(trial)]
    trial = place(parts, 0.0, lifts)
    dry = False
    terms = [term for part in trial for term in part[1]]
    carrying = {(t.d, t.net) for t in terms if t.span}
    down = sorted(dict.fromkeys(t.net for t in terms if t.d < 0), key=lambda n: (-1, n) in carrying)
    up = sorted(dict.fromkeys(t.net for t in terms if t.d > 0), key=lambda n: (1, n) not in carrying)
    low = min(part[3] for part in trial)

    # a net is wide only where strips feed it
    level, yc = {}, y + 0.5
    for net in down:
        width = TRACK.get(net, 0.4) if (-1, net) in carrying else 0.4
        level[(-1, net)] = (yc + width / 2, width)
        yc += width + SPACE
    y0 = yc - SPACE + 0.6 - low
    yc = y0 + high + 0.6
    for net in up:
        width = TRACK.get(net, 0.4) if (1, net) in carrying else 0.4
        level[(1, net)] = (yc + width / 2, width)
        yc += width + SPACE

    placed = place(parts, y0, lifts)
    terms = [term for part in placed for term in part[1]]
    widths = stub_widths(terms)
    for term in terms:
        yt, wt = level[(term.d, term.net)]
        stub(term, yt, wt, widths[(term.x, term.y, term.d)])
    return yc - SPACE + 1.0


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
        for term in terms:
            if term.strap:
                continue
            if (term.net, y + term.x) not in {(n, yd) for n, yd, _ in direct}:
                direct.append((term.net, y + term.x, xl + high - term.y))
        y += x2 + space
    return y


def trunks(order, ports, labels):
    # trunk positions
    named = {s[0] for s in stubs} | {d[0] for d in direct} | {f[0] for f in feeds}
    nets = list(dict.fromkeys([n for n in order if n in named] + sorted(named)))
    x = -1.0
    for net in nets:
        if net in LOCAL:
            continue
        width = TRUNK.get(net, 0.6)
        where[net] = x - width / 2
        x -= width + 0.5

    # tracks, from the trunk or the first stub to the last stub or riser
    span = {}
    lines = {}
    for net, yt, wt, xs, width, *_ in stubs:
        lines.setdefault((net, yt, wt), []).append((xs - width / 2, xs + width / 2))
        tracks[(net, yt)] = wt
    for (net, yt, wt), ends in lines.items():
        x1 = min(e[0] for e in ends) - 0.15
        x2 = max(e[1] for e in ends) + 0.15
        for other, xr, wr in risers:
            if other == net:
                x1, x2 = min(x1, xr - wr / 2), max(x2, xr + wr / 2)
        if net in where:
            xt, half = where[net], TRUNK.get(net, 0.6) / 2
            x1 = xt - half
            count = vias(3, xt - half, yt - wt / 2, xt + half, yt + wt / 2)
            joints.append((net, "via3", ("track", yt, xt), ("trunk", net, yt), count))
            span.setdefault(net, []).append(yt)
        box("m3", x1, yt - wt / 2, x2, yt + wt / 2)

    # turned rows, on m1 or on their straps; stacks close together share m3
    kept = [(net, y, xs) for net, y, xs in direct
            if not any(other == net and abs(yf - y) < wf / 2 + 0.6 for other, yf, _, wf in feeds)]
    for net, y, xs in kept:
        xt = where[net]
        box("m1", xt - 0.2, y - 0.13, xs, y + 0.13)
        stack(xt, y, 1, 4)
        span.setdefault(net, []).append(y)
    for net in {n for n, _, _ in kept}:
        ys = sorted(y for n, y, _ in kept if n == net)
        for a, b in zip(ys, ys[1:]):
            if b - a < 1.2:
                box("m3", where[net] - 0.3, a, where[net] + 0.3, b)
    for net, y, xs, wf in feeds:
        xt, half = where[net], TRUNK.get(net, 0.6) / 2
        box("m2", xt - half, y - wf / 2, xs, y + wf / 2)
        box("m3", xt - half, y - wf / 2, xs, y + wf / 2)
        vias(2, xt - half, y - wf / 2, xs - 0.2, y + wf / 2, pitch=1.0)
        count = vias(3, xt - half, y - wf / 2, xt + half, y + wf / 2)
        joints.append((net, "via3", ("feed", y, xs), ("trunk", net, y), count))
        span.setdefault(net, []).append(y)

    for net, ys in span.items():
        xt, half = where[net], TRUNK.get(net, 0.6) / 2
        ys = ys + [labels[net]] if net in labels else ys
        box("m4", xt - half, min(ys) - 3.5, xt + half, max(ys) + 3.5)
        if net in ports:
            top.shapes(layout.layer(*LAYERS["m4label"])).insert(
                db.Text(net, db.Trans(nm(xt), nm(labels.get(net, max(ys))))))

    # risers, joining every track and strap of their net
    for net, xr, wr in risers:
        ys = []
        for (other, yt, wt) in lines:
            if other == net:
                count = vias(3, xr - wr / 2, yt - wt / 2, xr + wr / 2, yt + wt / 2)
                joints.append((net, "via3", ("track", yt, xr), ("riser", xr, yt), count))
                ys += [yt - wt / 2, yt + wt / 2]
        for other, ystrap, x1, x2, ws, _ in straps:
            if other == net and x1 < xr < x2:
                joints.append((net, None, ("strap", ystrap, xr), ("riser", xr, ystrap), 0))
                ys += [ystrap - ws / 2, ystrap + ws / 2]
        box("m4", xr - wr / 2, min(ys), xr + wr / 2, max(ys))


# ----------------------------------------------------------------------------
# Rows of the folded cascode, bias, CMFB and switches
# ----------------------------------------------------------------------------
def island_list(kind, w, l, *groups):
    return [("i", kind, w, l, nets) for nets in groups]


# The folding sinks are drawn AABBBBAA in units that share a drain, with a
# shorted dummy at each end. Their fingers are 14.4 um wide, because a
# substrate tap reaches only 15 um in Magic's latch-up rule.
sinks = island_list("n", 14.375, 16, ["VSS", "VSS", "VSS", "IBIAS", "fold_p", "IBIAS",
                                      "VSS", "IBIAS", "fold_n", "IBIAS", "VSS", "IBIAS",
                                      "fold_n", "IBIAS", "VSS", "IBIAS", "fold_p", "IBIAS",
                                      "VSS", "VSS", "VSS"])
nmos_row = (
    sinks
    + [("s", 1.5)]
    + island_list("nlvt", 20, 1, ["OUTP", "ncas_gate", "fold_p"]) + [("s", 1.5)]
    + island_list("nlvt", 20, 1, ["OUTN", "ncas_gate", "fold_n"]) + [("s", 1.5)]
    + island_list("n", 4, 16, ["IBIAS", "IBIAS", "VSS", "IBIAS", "tail_ref"],
                  ["top_gate", "IBIAS", "VSS"])
    + island_list("n", 2, 16, ["pcas_gate", "IBIAS", "VSS"])
    + [("s", 1.0)]
    + island_list("nlvt", 0.42, 9, ["ncas_gate", "ncas_gate", "VSS"])
    + [("s", 1.0)]
    + island_list("n", 4, 2, ["cmfb_sense", "cmfb_sense", "VSS", "cmfb_sense", "cmfb_gate"],
                  ["cmfb_ref", "cmfb_ref", "VSS"]))

# Both pairs of top sources are drawn ABBA. Their outer strips are drains, so
# the end dummies have gate, source and drain on that drain, top_p in one
# pair and top_n in the other to keep the two nodes alike.
pmos_row = (
    island_list("plvt", 10, 10, ["top_gate", "top_gate", "VDD"])
    + island_list("plvt", 5, 10, ["ncas_gate", "top_gate", "VDD"])
    + island_list("plvt", 1, 8, ["pcas_gate", "pcas_gate", "VDD"])
    + island_list("plvt", 7.2, 5, ["cmfb_gate", "cmfb_gate", "VDD"])
    + [("s", 1.0)]
    + island_list("plvt", 5, 10, ["top_p", "top_p", "top_p", "top_gate", "VDD", "top_gate", "top_n",
                                "top_gate", "VDD", "top_gate", "top_p", "top_p", "top_p"])
    + island_list("plvt", 9, 5, ["top_n", "top_n", "top_n", "cmfb_gate", "VDD", "cmfb_gate",
                                 "top_p", "cmfb_gate", "VDD", "cmfb_gate", "top_n", "top_n", "top_n"])
    + [("s", 1.5)] + island_list("plvt", 20, 1, ["OUTP", "pcas_gate", "top_p"]) + [("s", 1.5)]
    + island_list("plvt", 20, 1, ["OUTN", "pcas_gate", "top_n"]))

# The CMFB sense pair is drawn ABBA between the two halves of its reference,
# with a shorted dummy at each end
cmfb_items = island_list("plvt", 46.5, 1, ["cmfb_tail", "cmfb_tail", "cmfb_tail", "vcm_quiet",
                                           "cmfb_ref", "vcm_quiet", "cmfb_tail", "INP",
                                           "cmfb_sense", "INN", "cmfb_tail", "INN", "cmfb_sense",
                                           "INP", "cmfb_tail", "vcm_quiet", "cmfb_ref",
                                           "vcm_quiet", "cmfb_tail", "cmfb_tail", "cmfb_tail"])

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


def rows(items, body, **options):
    return lambda x, y: row(x, y, items, body, **options)


def turned_row(items, body, straps_on=()):
    return rows([("t", body)] + items + [("t", body)], body, head=1, strips=False,
                straps_on=straps_on)


# ----------------------------------------------------------------------------
# Currents for the IR drops
# ----------------------------------------------------------------------------
# Drain current per um of width (uA/um) from an operating point of the
# schematic at tt and 27 C. Each half of the input array carries 52.55 uA,
# shared by the devices of that side that the code turns on.
DENSITY = {
    ("tail_gate", "tail"): 105.1 / 1680, ("tail_gate", "cmfb_tail"): 16.03 / 256,
    ("tail_ref", "tail_ref"): 5.02 / 80, ("IBIAS", "IBIAS"): 5.0 / 4,
    ("IBIAS", "tail_ref"): 5.02 / 4, ("IBIAS", "top_gate"): 5.0 / 4,
    ("IBIAS", "pcas_gate"): 2.32 / 2, ("top_gate", "top_gate"): 5.0 / 10,
    ("pcas_gate", "pcas_gate"): 2.32 / 1, ("top_gate", "ncas_gate"): 2.49 / 5,
    ("ncas_gate", "ncas_gate"): 2.49 / 0.42,
    ("IBIAS", "fold_p"): 75.35 / 57.5, ("IBIAS", "fold_n"): 75.35 / 57.5,
    ("ncas_gate", "OUTP"): 22.8 / 20, ("ncas_gate", "OUTN"): 22.8 / 20,
    ("pcas_gate", "OUTP"): 22.8 / 20, ("pcas_gate", "OUTN"): 22.8 / 20,
    ("top_gate", "top_p"): 4.98 / 10, ("top_gate", "top_n"): 4.98 / 10,
    ("cmfb_gate", "top_p"): 17.82 / 18, ("cmfb_gate", "top_n"): 17.82 / 18,
    ("INP", "cmfb_sense"): 3.56 / 93, ("INN", "cmfb_sense"): 3.56 / 93,
    ("vcm_quiet", "cmfb_ref"): 8.91 / 186, ("cmfb_sense", "cmfb_sense"): 7.12 / 4,
    ("cmfb_sense", "cmfb_gate"): 7.19 / 4, ("cmfb_ref", "cmfb_ref"): 8.91 / 4,
    ("cmfb_gate", "cmfb_gate"): 7.19 / 7.2,
}
CODES = (0, 31, 63)
IR_NETS = ["tail", "fold_n", "fold_p", "top_p", "top_n", "OUTP", "OUTN", "VDD", "VSS"]
IR_LIMIT = 0.5e-3


def densities(code):
    table = dict(DENSITY)
    per_p = 52.55 / (728 + 14 * code)
    per_n = 52.55 / (728 + 14 * (63 - code))
    table[("INP", "fold_n")] = per_p
    table[("INN", "fold_p")] = per_n
    for k in BITS:
        table[(f"gate_p{k}", "fold_n")] = per_p if code >> k & 1 else 0.0
        table[(f"gate_n{k}", "fold_p")] = 0.0 if code >> k & 1 else per_n
    return table


def drawn(fingers):
    """Current (A) that the fingers beside a strip draw from its net, per code"""
    def amps(code):
        table, total = densities(code), 0.0
        for kind, gate_net, net, other, w in fingers:
            if (gate_net, net) in table:
                current, is_drain = table[(gate_net, net)], True
            elif (gate_net, other) in table:
                current, is_drain = table[(gate_net, other)], False
            else:
                continue
            total += current * w * 1e-6 * (1 if is_drain == (kind[0] == "n") else -1)
        return total
    return amps


# ----------------------------------------------------------------------------
# IR model of the drawn wiring
# ----------------------------------------------------------------------------
def pieces(a, b, longest):
    n = max(1, math.ceil(abs(b - a) / longest))
    return [a + (b - a) * k / n for k in range(n + 1)]


def line(grid, net, nodes, ohms_per_um, load=None):
    """Nodes along a line, with a load spread evenly along its length"""
    length = abs(nodes[-1][1] - nodes[0][1])
    for (na, pa), (nb, pb) in zip(nodes, nodes[1:]):
        if abs(pb - pa) < 1e-6:
            grid.wire(net, na, nb, 1e-6)
            continue
        grid.wire(net, na, nb, ohms_per_um * abs(pb - pa))
        if load:
            share = abs(pb - pa) / length / 2
            grid.load(net, na, lambda code, s=share: s * load(code))
            grid.load(net, nb, lambda code, s=share: s * load(code))


def wiring(sheets, labels):
    grid = ir_drop.Grid()
    trunk_points = {}
    track_points = {}

    # strips of the bands and their stubs
    for net, yt, wt, x, width, span, fingers, _, count in stubs:
        if net not in IR_NETS or not span:
            continue
        exit_y, far_y = (span[1], span[0]) if yt > span[1] else (span[0], span[1])
        grid.wire(net, ("track", yt, x), ("stub", x, yt), sheets.via("via2", count))
        grid.wire(net, ("stub", x, yt), ("strip", x, exit_y),
                  sheets.line(abs(yt - exit_y), {"m2": width}))
        along = [(("strip", x, p), p) for p in pieces(exit_y, far_y, 5.0)]
        line(grid, net, along, sheets.line(1.0, {"m1": 0.26, "m2": width}), drawn(fingers))
        track_points.setdefault((net, yt, wt), set()).add(x)

    # straps of the turned rows
    for net, y, x1, x2, width, fingers in straps:
        if net not in IR_NETS:
            continue
        marks = set(pieces(x1, x2, 10.0))
        marks |= {xr for other, xr, _ in risers if other == net and x1 < xr < x2}
        along = [(("strap", y, p), p) for p in sorted(marks)]
        layers = {"m1": 0.26, "m2": width, "m3": width}
        if net in LOCAL:
            layers["m4"] = width
        line(grid, net, along, sheets.line(1.0, layers), drawn(fingers))
        for other, yf, xs, wf in feeds:
            if other == net and abs(yf - y) < 1e-6:
                grid.wire(net, ("feed", y, xs), ("strap", y, x1),
                          sheets.line(abs(xs - where[net]) + 0.01, {"m2": wf, "m3": wf}))

    # joints to trunks and risers
    for net, cut, a, b, count in joints:
        if net not in IR_NETS:
            continue
        grid.wire(net, a, b, sheets.via(cut, count) if cut else 1e-3)
        if a[0] == "track":
            track_points.setdefault((net, a[1], tracks[(net, a[1])]), set()).add(a[2])
        if b[0] == "trunk":
            trunk_points.setdefault(net, set()).add(b[2])
        if b[0] == "riser":
            trunk_points.setdefault((net, b[1]), set()).add(b[2])

    # tracks, trunks and risers
    for (net, yt, wt), xs in track_points.items():
        along = [(("track", yt, x), x) for x in sorted(xs)]
        line(grid, net, along, sheets.line(1.0, {"m3": wt}))
    for key, ys in trunk_points.items():
        if isinstance(key, tuple):
            (net, xr), width = key, next(w for n, x, w in risers if (n, x) == key)
            ys = sorted(ys)
            along = [(("riser", xr, y), y) for y in ys]
        else:
            net, width = key, TRUNK.get(key, 0.6)
            ys = sorted(ys | ({labels[net]} if net in labels else set()))
            along = [(("trunk", net, y), y) for y in ys]
        line(grid, net, along, sheets.line(1.0, {"m4": width}))
    return grid


def report(tech):
    """IR drop of each current-carrying net, worst of the codes, at both metal corners"""
    print(f"{'net':<8} {'typical (mV)':>13} {'high (mV)':>10}  worst code")
    grids = [wiring(ir_drop.read_sheets(tech, variant), LABELS) for variant in ("", "hrhc")]
    worst = 0.0
    for net in IR_NETS:
        figures = []
        for grid in grids:
            ground = ("trunk", net, LABELS[net]) if net in LABELS else None
            drops = {code: grid.drop(net, code, ground) for code in CODES}
            code = max(drops, key=drops.get)
            figures.append((drops[code], code))
        worst = max(worst, figures[1][0])
        print(f"{net:<8} {figures[0][0] * 1e3:>13.3f} {figures[1][0] * 1e3:>10.3f}  {figures[1][1]}")
    return worst


# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------
PORTS = "VDD VSS INP INN OUTP OUTN VCM IBIAS D0 D1 D2 D3 D4 D5".split()
ORDER = ["VDD", "VSS", "OUTP", "OUTN", "INP", "INN", "cmfb_tail", "cmfb_sense", "cmfb_ref",
         "cmfb_gate", "tail_gate", "tail_ref", "ncas_gate", "pcas_gate", "top_gate", "IBIAS",
         "vcm_quiet", "VCM"]

# The sinks' island is centred on the array axis, so each folding node has
# two risers symmetric about it
dry = True
sink_width = row(0.0, 0.0, sinks, "VSS")[1]
array_width = row(0.0, 0.0, array_items(), "tail", strips=False)[1]
cmfb_rows = turned_row(cmfb_items, "cmfb_tail")
cmfb_high = cmfb_rows(0.0, 0.0)[3]
dry = False
axis = nm(ROW_X + sink_width / 2) / 1000
sink_pitch = 16.0 + SD
risers += [("tail", axis, 4.0),
           ("fold_n", axis - sink_pitch, 3.0), ("fold_n", axis + sink_pitch, 3.0),
           ("fold_p", axis - 3 * sink_pitch, 3.0), ("fold_p", axis + 3 * sink_pitch, 3.0)]

# Tails, CMFB tail, tail reference and both filter resistors. Each resistor
# has an even number of pieces, so both its ends face the trunks.
LABELS = {}
y = turned(0.0, ROW_X, [
    lambda x, y: resistor(x, y, 250, 4, ("VCM", "vcm_quiet")),
    1.0,
    lambda x, y: resistor(x, y, 25, 2, ("tail_ref", "tail_gate")),
    2.0,
    turned_row(island_list("plvt", 40, 4, ["VDD", "tail_ref", "tail_ref", "tail_ref", "VDD"]),
               "VDD", straps_on={"VDD"}),
    turned_row(island_list("plvt", 128, 4, ["VDD", "tail_gate", "cmfb_tail", "tail_gate", "VDD"]),
               "VDD", straps_on={"VDD", "cmfb_tail"}),
])
y = turned(y, ROW_X, [
    turned_row(island_list("plvt", 420, 4, ["VDD", "tail_gate", "tail", "tail_gate", "VDD",
                                            "tail_gate", "tail", "tail_gate", "VDD"]),
               "VDD", straps_on={"VDD", "tail"}),
])

# VDD is labelled at the middle source strip of the tails, VSS at the
# sinks' source track
LABELS["VDD"] = [feed for feed in feeds if feed[0] == "VDD"][-2][1]

# Input array, its well 3 um beyond the end dummies, with the MIM capacitors
# beside it. The CMFB pair above is centred on the array axis.
y = band(y + 2.0, [
    (axis - array_width / 2, rows(array_items(), "tail", strips=False, centred=True, margin=2.5)),
    (None, lambda x, y: mim(x + 5.0, y, 70.56, "OUTP", "VSS")),
    (None, lambda x, y: mim(x, y, 70.56, "OUTN", "VSS")),
    (None, lambda x, y: mim(x, y, 70.0, "tail_gate", "VDD")),
    (None, lambda x, y: mim(x, y, 49.85, "vcm_quiet", "VSS")),
], top=(0,))
y = turned(y + 1.0, axis - cmfb_high + 46.5 / 2, [cmfb_rows])

# Folding sinks, cascodes, bias mirrors and CMFB loads
y = band(y + 2.0, [(axis - sink_width / 2, rows(nmos_row, "VSS"))])
LABELS["VSS"] = next(s[1] for s in stubs[::-1] if s[0] == "VSS" and s[5])

# Top sources and their bias, with the segment gate switches and code
# inverters to their right
y = band(y, [(None, rows(pmos_row, "VDD")), (None, rows(switch_nmos, "VSS")),
             (None, rows(switch_pmos, "VDD"))])

trunks(ORDER, PORTS, LABELS)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "tia_amp.gds"))

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                    "sky130A.tech")
if report(tech) > IR_LIMIT:
    sys.exit(f"an IR drop exceeds {IR_LIMIT * 1e3} mV")

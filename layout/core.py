"""Goava core layout: quantizers B and T with hold latches, DAC Z's units and the summer.

Device sizes come from the block netlists (the .subckt lines), so a size change needs only a rerun.
Placement and wiring are written out below by instance and net name. Wiring scheme: every device
brings its terminals out on horizontal met1 bars; a vertical met2 stub runs from a bar to a met3
trunk in the channel above or below its row; nets that use more than one channel, and the ports of
a block, get a vertical met4 spine at the block's left side (a port whose only trunk lies in the
channel at its edge gets a short one there).
Usage: python3 layout/core.py [GDS [folder holding the block files]]
"""
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["blocks/core.sp", "blocks/quant.sp", "blocks/cmp.sp", "blocks/summer.sp", "blocks/dac.sp"]

# GDS layers (layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM, RPM, POLYRES = (93, 44), (94, 20), (86, 20), (66, 13)
LI, MCON, M1, VIA1, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
DIODE = (81, 23)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005
STUB = 0.6        # stub grid pitch
TRACK = 0.9       # trunk pitch in a channel (0.5 um gaps keep coupling down)
SPINE = 1.2       # spine pitch (0.8 um gaps)


def snap(v):
    return round(round(v / GRID) * GRID, 4)


# ---------------------------------------------------------------- netlists

def _num(s):
    s = s.strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", s)
    if not m:
        raise ValueError(f"unparsed number {s!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def read_subckts(paths, folder=None):
    """Subcircuits of the block files (or of their namesakes in `folder`):
    name -> (ports, defaults, lines)."""
    subs = {}
    for path in paths:
        if folder:
            path = os.path.join(folder, os.path.basename(path))
        text = open(os.path.join(ROOT, path)).read()
        lines = []
        for raw in text.splitlines():
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
        cur = None
        for line in lines:
            tok = line.split()
            if tok[0].lower() == ".subckt":
                ports = [t for t in tok[2:] if "=" not in t]
                defaults = dict(t.split("=", 1) for t in tok[2:] if "=" in t)
                cur = subs[tok[1]] = (ports, defaults, [])
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur[2].append(line)
    return subs


def _eval(expr, params):
    expr = expr.strip()
    if expr.startswith("{") and expr.endswith("}"):
        return float(eval(expr[1:-1], {"__builtins__": {}}, params))
    return _num(expr)


def flatten(subs, top="core"):
    """Flat devices of `top`: name -> dict(model, nets, params). Nets are flat names."""
    devices = {}

    def walk(name, prefix, netmap, params):
        ports, defaults, lines = subs[name]
        local = {k: _eval(v, params) for k, v in defaults.items()}
        local.update(params)
        for line in lines:
            tok = line.replace(" = ", "=").split()
            inst = tok[0]
            args = [t for t in tok[1:] if "=" not in t]
            kv = {k: v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            nets = [netmap.get(n, prefix + n) for n in args[:-1]]
            model = args[-1] if inst[0].lower() == "x" else None
            if inst[0].lower() == "c" or inst[0].lower() == "r":
                devices[prefix + inst] = dict(model="ideal_" + inst[0].lower(), nets=nets + [args[-1]],
                                              params={})
                continue
            if model in subs:
                sub_ports = subs[model][0]
                if len(sub_ports) != len(nets):
                    raise SystemExit(f"{prefix}{inst}: {len(nets)} nodes for the {len(sub_ports)} "
                                     f"ports of {model}")
                sub_params = {k: _eval(v, local) for k, v in kv.items()}
                walk(model, prefix + inst + ".", dict(zip(sub_ports, nets)), sub_params)
            else:
                devices[prefix + inst] = dict(model=model, nets=nets,
                                              params={k: _eval(v, local) for k, v in kv.items()})

    walk(top, "", {p: p for p in subs[top][0]}, {})
    return devices


# ---------------------------------------------------------------- geometry

class Geo:
    """Shapes of one gdstk cell, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, xc, yc, size):
        h = size / 2
        self.rect(layer, xc - h, yc - h, xc + h, yc + h)

    def label(self, layer, text, x, y):
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))


def cuts_along(x0, x1, size, space, margin):
    """Centres of a row of cuts between x0 and x1, edges at least `margin` inside."""
    span = x1 - x0 - 2 * margin
    n = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    if n < 1:
        return []
    used = (n - 1) * (size + space) + size
    start = snap(x0 + (x1 - x0 - used) / 2 + size / 2)
    if start - size / 2 < x0 + margin - 1e-9:
        start = snap(start + GRID)
    if n > 1 and start + (n - 1) * (size + space) + size / 2 > x1 - margin + 1e-9:
        n -= 1
    return [round(start + i * (size + space), 4) for i in range(n)]


class Pin:
    """A horizontal bar (met1, or met2 for a stub's start) that a stub may land on."""

    def __init__(self, net, x0, x1, y, layer=M1, blocked=()):
        self.net, self.x0, self.x1, self.y, self.layer = net, x0, x1, y, layer
        self.blocked = list(blocked)

    def moved(self, dx, dy, mirror=False):
        if mirror:
            p = Pin(self.net, -self.x1, -self.x0, self.y, self.layer,
                    [(-b, -a) for a, b in self.blocked])
        else:
            p = Pin(self.net, self.x0, self.x1, self.y, self.layer, list(self.blocked))
        p.x0 += dx
        p.x1 += dx
        p.y += dy
        p.blocked = [(a + dx, b + dx) for a, b in p.blocked]
        return p


class Item:
    """A drawn thing in a row: its shapes (drawn at origin), width, extents and pins."""

    def __init__(self, name, width, ylo, yhi, pins, draw, body=None):
        self.name, self.width, self.ylo, self.yhi = name, width, ylo, yhi
        self.pins, self.draw, self.body = pins, draw, body


# ---------------------------------------------------------------- devices

# MOS cross-section (diffusion from y = 0 to wf): met1 drain bar above, met1 source bar and the
# gate's poly bar with its met1 bar below.
SD_END, SD_IN = 0.31, 0.33
D_BAR = (0.30, 0.60)       # above wf
S_BAR = (-0.60, -0.30)
G_POLY = (-1.15, -0.82)
G_M1 = (-1.135, -0.835)
G_CUT = -0.985


def mos(name, kind, w, l, nf, nets, slot_min=0.0):
    """nfet or pfet, nf fingers of w/nf; nets = (d, g, s)."""
    wf = snap(w / nf)
    l = snap(l)
    wd = snap(2 * SD_END + nf * l + (nf - 1) * SD_IN)
    d, g, s = nets
    nnets = len({d, g, s})
    slot = max(wd + 0.4, STUB * (nnets + 2) + 0.2, slot_min)
    slot = snap(math.ceil(slot / 0.05) * 0.05)
    x_off = snap((slot - wd) / 2)
    cols = []
    for j in range(nf + 1):
        if j == 0:
            cols.append(0.145)
        else:
            gend = SD_END + j * l + (j - 1) * SD_IN
            cols.append(gend + 0.08 + 0.085)
    gates = [SD_END + j * (l + SD_IN) for j in range(nf)]
    nl = int(math.floor((wf - 0.12 - 0.17) / 0.34 + 1e-9)) + 1
    lspan = (nl - 1) * 0.34 + 0.17
    ly0 = snap((wf - lspan) / 2)
    li_y = (ly0 - 0.08, ly0 + lspan + 0.08)
    mys = cuts_along(li_y[0], li_y[1], 0.17, 0.19, 0.0)
    m_lo, m_hi = mys[0] - 0.085 - 0.06, mys[-1] + 0.085 + 0.06
    if m_hi - m_lo < 0.36:
        mid = (m_lo + m_hi) / 2
        m_lo, m_hi = mid - 0.18, mid + 0.18
    imp = NSDM if kind == "n" else PSDM

    def draw(geo, ox, oy):
        X = ox + x_off
        geo.rect(DIFF, X, oy, X + wd, oy + wf)
        geo.rect(imp, X - 0.125, oy - 0.125, X + wd + 0.125, oy + wf + 0.125)
        for gx in gates:
            geo.rect(POLY, X + gx, oy + G_POLY[1], X + gx + l, oy + wf + 0.13)
        px0, px1 = X + gates[0], X + gates[-1] + l
        if px1 - px0 < 0.5:
            mid = (px0 + px1) / 2
            px0, px1 = mid - 0.25, mid + 0.25
        geo.rect(POLY, px0, oy + G_POLY[0], px1, oy + G_POLY[1])
        geo.rect(NPC, px0 - 0.02, oy + G_POLY[0] - 0.02, px1 + 0.02, oy + G_POLY[1] + 0.02)
        geo.rect(LI, px0, oy + G_CUT - 0.085, px1, oy + G_CUT + 0.085)
        for cx in cuts_along(px0, px1, 0.17, 0.17, 0.08):
            geo.cut(LICON, cx, oy + G_CUT, 0.17)
        for cx in cuts_along(px0, px1, 0.17, 0.19, 0.06):
            geo.cut(MCON, cx, oy + G_CUT, 0.17)
        geo.rect(M1, ox, oy + G_M1[0], ox + slot, oy + G_M1[1])
        geo.rect(M1, ox, oy + S_BAR[0], ox + slot, oy + S_BAR[1])
        geo.rect(M1, ox, oy + wf + D_BAR[0], ox + slot, oy + wf + D_BAR[1])
        for j, cx in enumerate(cols):
            xc = X + cx
            for k in range(nl):
                geo.cut(LICON, xc, oy + ly0 + 0.085 + k * 0.34, 0.17)
            geo.rect(LI, xc - 0.085, oy + li_y[0], xc + 0.085, oy + li_y[1])
            for my in mys:
                geo.cut(MCON, xc, oy + my, 0.17)
            if j % 2 == 0:   # source
                geo.rect(M1, xc - 0.13, oy + S_BAR[1] - 0.01, xc + 0.13, oy + m_hi)
            else:
                geo.rect(M1, xc - 0.13, oy + m_lo, xc + 0.13, oy + wf + D_BAR[0] + 0.01)

    pins = [Pin(g, 0, slot, (G_M1[0] + G_M1[1]) / 2),
            Pin(s, 0, slot, (S_BAR[0] + S_BAR[1]) / 2),
            Pin(d, 0, slot, wf + (D_BAR[0] + D_BAR[1]) / 2)]
    return Item(name, slot, G_POLY[0], wf + D_BAR[1], pins, draw)


def res(name, l, nets, w=0.69):
    """res_high_po strip of body length l (vertical), heads with 0.19 x 2.0 contacts; nets = (bottom, top)."""
    l = snap(l)
    head = 2.08
    slot = 1.8
    xc = 0.9
    ylo, yhi = -head, l + head

    def draw(geo, ox, oy):
        x = ox + xc
        geo.rect(POLY, x - w / 2, oy - head, x + w / 2, oy + l + head)
        geo.rect(POLYRES, x - w / 2, oy, x + w / 2, oy + l)
        geo.rect(RPM, ox, oy - head - 0.2, ox + slot, oy + l + head + 0.2)
        geo.rect(PSDM, x - w / 2 - 0.11, oy - head - 0.11, x + w / 2 + 0.11, oy + l + head + 0.11)
        geo.rect(NPC, x - w / 2 - 0.095, oy - head - 0.095, x + w / 2 + 0.095, oy + l + head + 0.095)
        for y0, sgn in ((oy - head + 0.08, 1), (oy + l + head - 0.08, -1)):
            y1 = y0 + sgn * 2.0
            geo.rect(LICON, x - 0.095, y0, x + 0.095, y1)
            geo.rect(LI, x - w / 2, y0 - sgn * 0.08, x + w / 2, y1 + sgn * 0.08)
            ys = sorted((y0, y1))
            mx = (-0.18, 0.18) if w >= 0.69 else (0.0,)
            for cy in cuts_along(ys[0], ys[1], 0.17, 0.19, 0.0):
                for dx in mx:
                    geo.cut(MCON, x + dx, cy, 0.17)
            hw = max(w / 2 - 0.05, 0.145)
            geo.rect(M1, x - hw, ys[0] - 0.07, x + hw, ys[1] + 0.07)
        # bars for the stubs, sideways from the heads
        geo.rect(M1, ox + 0.1, oy - head + 0.3, ox + slot - 0.1, oy - head + 0.6)
        geo.rect(M1, ox + 0.1, oy + l + head - 0.6, ox + slot - 0.1, oy + l + head - 0.3)

    pins = [Pin(nets[0], 0.1, slot - 0.1, -head + 0.45), Pin(nets[1], 0.1, slot - 0.1, l + head - 0.45)]
    return Item(name, slot, ylo, yhi, pins, draw)


def mim(name, w, l, nets):
    """cap_mim_m3_1, capm w x l; nets = (top, bottom). Bars: bottom plate below, top plate above."""
    w, l = snap(w), snap(l)
    cx0, cy0 = 0.6, 1.0
    top = cy0 + l
    slot = snap(w + 1.4)
    xb, xt = 0.75, cx0 + w - 0.5   # via stacks of the bottom and top plates

    def draw(geo, ox, oy):
        X, Y = ox + cx0, oy + cy0
        geo.rect(CAPM, X, Y, X + w, Y + l)
        geo.rect(M3, X - 0.2, oy - 0.05, X + w + 0.2, Y + l + 0.2)
        geo.rect(M4, X + 0.195, Y + 0.195, X + w - 0.195, Y + l - 0.195)
        for vx in cuts_along(X, X + w, 0.2, 0.2, 0.3):
            for vy in cuts_along(Y, Y + l, 0.2, 0.2, 0.3):
                geo.cut(VIA3, vx, vy, 0.2)
        # bottom plate down to the bottom bar
        geo.rect(M1, ox, oy, ox + slot, oy + 0.3)
        geo.cut(VIA1, ox + xb, oy + 0.15, 0.15)
        geo.rect(M2, ox + xb - 0.25, oy - 0.1, ox + xb + 0.25, oy + 0.4)
        geo.cut(VIA2, ox + xb, oy + 0.15, 0.2)
        # top plate: met4 strap up to a met3 island, then down to the top bar
        yc = oy + top + 1.95
        geo.rect(M4, ox + xt - 0.35, Y + l - 0.5, ox + xt + 0.35, yc + 0.35)
        geo.rect(M3, ox + xt - 0.35, yc - 0.35, ox + xt + 0.35, yc + 0.35)
        geo.cut(VIA3, ox + xt, yc, 0.2)
        geo.cut(VIA2, ox + xt, yc, 0.2)
        geo.rect(M2, ox + xt - 0.25, yc - 0.25, ox + xt + 0.25, yc + 0.25)
        geo.cut(VIA1, ox + xt, yc, 0.15)
        geo.rect(M1, ox, yc - 0.15, ox + slot, yc + 0.15)

    # a stub keeps clear of the other plate's via stack and of its own plate's vias
    pins = [Pin(nets[1], 0, slot, 0.15, blocked=[(xt - 0.6, xt + 0.6), (xb - 0.45, xb + 0.45)]),
            Pin(nets[0], 0, slot, top + 1.95, blocked=[(xb - 0.6, xb + 0.6), (xt - 0.45, xt + 0.45)])]
    # met3 keeps 1.34 um from the plates (capm.11, capm.2b)
    return Item(name, slot, -1.5, top + 1.95 + 0.35 + 1.5, pins, draw)


def diode(name, area, perim, nets):
    """diode_pw2nd_05v5: n+ diffusion in the substrate; nets = (anode, cathode), the anode
    being the substrate under the row's tap."""
    half = perim / 4
    dw = snap(half + math.sqrt(max(half * half - area, 0.0)))
    dh = snap(area / dw)
    slot, xc, yc = 1.8, 0.9, dh / 2

    def draw(geo, ox, oy):
        x0, y0 = ox + xc - dw / 2, oy
        geo.rect(DIFF, x0, y0, x0 + dw, y0 + dh)
        geo.rect(DIODE, x0, y0, x0 + dw, y0 + dh)
        geo.rect(NSDM, x0 - 0.125, y0 - 0.125, x0 + dw + 0.125, y0 + dh + 0.125)
        geo.cut(LICON, ox + xc, oy + yc, 0.17)
        geo.rect(LI, ox + xc - 0.17, oy + yc - 0.17, ox + xc + 0.17, oy + yc + 0.17)
        geo.cut(MCON, ox + xc, oy + yc, 0.17)
        geo.rect(M1, ox + 0.1, oy + yc - 0.15, ox + slot - 0.1, oy + yc + 0.15)

    return Item(name, slot, -0.2, dh + 0.3, [Pin(nets[1], 0.1, slot - 0.1, yc)], draw)


def tap_strip(geo, x0, x1, yc, kind, inset=0.0):
    """Substrate (kind 'p') or n-well (kind 'n') tap along x, with li, mcon and a met1 rail;
    cuts keep `inset` clear of the ends."""
    geo.rect(TAP, x0, yc - 0.205, x1, yc + 0.205)
    geo.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    for cx in cuts_along(x0 + inset, x1 - inset, 0.17, 0.17, 0.1):
        geo.cut(LICON, cx, yc, 0.17)
    geo.rect(LI, x0, yc - 0.085, x1, yc + 0.085)
    for cx in cuts_along(x0 + inset, x1 - inset, 0.17, 0.19, 0.06):
        geo.cut(MCON, cx, yc, 0.17)
    geo.rect(M1, x0, yc - 0.15, x1, yc + 0.15)


def tap_col(geo, xc, y0, y1):
    """Vertical substrate tap (for guard rings); cuts keep clear of the corners."""
    geo.rect(TAP, xc - 0.205, y0 - 0.205, xc + 0.205, y1 + 0.205)
    geo.rect(PSDM, xc - 0.33, y0 - 0.33, xc + 0.33, y1 + 0.33)
    for cy in cuts_along(y0 + 0.4, y1 - 0.4, 0.17, 0.17, 0.0):
        geo.cut(LICON, xc, cy, 0.17)
    geo.rect(LI, xc - 0.085, y0, xc + 0.085, y1)
    for cy in cuts_along(y0 + 0.4, y1 - 0.4, 0.17, 0.19, 0.0):
        geo.cut(MCON, xc, cy, 0.17)
    geo.rect(M1, xc - 0.15, y0, xc + 0.15, y1)


# ---------------------------------------------------------------- rows and blocks

TAP_Y = -1.545     # row tap centre, below the gate bars


class Row:
    """Items left to right. kind: 'n' (nfets over a substrate tap), 'p' (pfets in one n-well
    tied to `body`), 'w' (pfets each in its own n-well tied to its source), 'r', 'c', 'b'."""

    def __init__(self, kind, items, body=None, gap=0.4, top_tap=False, align="bottom"):
        self.kind, self.items, self.body, self.gap = kind, items, body, gap
        self.align = align
        self.width = sum(i.width for i in items) + gap * (len(items) - 1)
        lo = min(i.ylo for i in items)
        if kind in "npw":
            lo = min(lo, TAP_Y - 0.35 - (0.2 if kind in "pw" else 0.0))
        self.ylo = lo
        hi = max(i.yhi for i in items)
        # a second tap above tall fingers keeps every diffusion within 15 um of a tap (LU.2)
        self.top_tap = snap(hi + 0.4) if top_tap else None
        if top_tap:
            hi = self.top_tap + 0.35
        self.yhi = hi + (0.2 if kind in "pw" else 0.0)


class Block:
    """Rows between channels, spines at the left. ports: net -> the edges its spine reaches,
    "b" (bottom), "t" (top), "tb" or "" (the top cell's ports, labelled only)."""

    def __init__(self, name, ports, rows, channels, ring=False, ch_min=2.2, top=False):
        assert len(channels) == len(rows) + 1, name
        self.top = top     # the top cell: ports are labelled on their trunks, no spines
        self.name, self.ports, self.rows, self.channels = name, dict(ports), rows, channels
        self.ring, self.ch_min = ring, ch_min
        self.geo = Geo(name)
        self.pins = []
        self.wire = {}     # (net, layer) -> um drawn, for a look at the critical nets
        self.build()

    def build(self):
        geo = self.geo
        chan_nets = [list(c) for c in self.channels]
        count = {}
        for c in chan_nets:
            for n in c:
                if n:      # "" is an empty track, kept between the two nets of a pair
                    count[n] = count.get(n, 0) + 1
        last = len(chan_nets) - 1
        # a port whose only trunk is in the channel at its edge gets a short spine there
        self.local = [n for n, side in self.ports.items() if not self.top and count.get(n) == 1
                      and ((side == "b" and n in chan_nets[0]) or
                           (side == "t" and n in chan_nets[last]))]
        edge = [] if self.top else [n for n in self.ports if n not in self.local]
        spined = edge + sorted(n for n, k in count.items() if k > 1 and n not in edge)
        for p in self.ports:
            if p not in count:
                raise SystemExit(f"{self.name}: port {p} is in no channel")
        # the first ports listed get the spines nearest the rows
        self.spine_x = {n: 0.5 + (len(spined) - 1 - k) * SPINE for k, n in enumerate(spined)}
        rx0 = 0.5 + len(spined) * SPINE + 0.6
        # vertical placement
        y = 0.0
        self.track_y = {}
        row_y = []
        for k, row in enumerate(self.rows + [None]):
            nets = chan_nets[k]
            h = max(self.ch_min, len(nets) * TRACK + 1.0)
            for t, n in enumerate(nets):
                if n:
                    self.track_y[(k, n)] = snap(y + 0.5 + t * TRACK + 0.2)
            y += h
            if row is not None:
                base = y - row.ylo
                row_y.append(base)
                y = base + row.yhi
        self.ylo, self.yhi = 0.0, y
        self.xlo = 0.0
        self.xhi = rx0 + max(r.width for r in self.rows) + 0.6
        # rows and their pins
        stubs = {}     # (layer, grid x) -> [(y0, y1, net)]
        conn = {}      # (channel, net) -> [x of stubs]
        for k, row in enumerate(self.rows):
            base = row_y[k]
            x = rx0
            xs = []
            top = max(i.yhi for i in row.items)
            lift = [top - i.yhi if getattr(i, "align", row.align) == "top" else 0.0
                    for i in row.items]
            for item, dy in zip(row.items, lift):
                item.draw(geo, x, base + dy)
                xs.append(x)
                x += item.width + row.gap
            if row.kind in "np":
                body = "vss" if row.kind == "n" else row.body
                kind = "p" if row.kind == "n" else "n"
                taps = [TAP_Y] + ([row.top_tap] if row.top_tap is not None else [])
                row_pins = []
                for ty in taps:
                    tap_strip(geo, rx0, rx0 + row.width, base + ty, kind)
                    row_pins.append((body, Pin(body, rx0, rx0 + row.width, base + ty)))
                if row.kind == "p":
                    geo.rect(NWELL, rx0 - 0.3, base + TAP_Y - 0.5,
                             rx0 + row.width + 0.3, base + row.yhi - 0.4 +
                             (0.5 if row.top_tap is not None else 0.0))
            elif row.kind == "w":
                row_pins = []
                for item, ix in zip(row.items, xs):
                    tap_strip(geo, ix, ix + item.width, base + TAP_Y, "n")
                    geo.rect(NWELL, ix - 0.3, base + TAP_Y - 0.5, ix + item.width + 0.3,
                             base + item.yhi - 0.4)
                    row_pins.append((item.body, Pin(item.body, ix, ix + item.width, base + TAP_Y)))
            else:
                row_pins = []
            groups = []
            for item, ix, dy in zip(row.items, xs, lift):
                by_net = {}
                for p in item.pins:
                    by_net.setdefault(p.net, []).append(p.moved(ix, base + dy))
                groups.append((item.name, by_net))
            for t, (net, p) in enumerate(row_pins):
                groups.append((f"row{k} tap{t}", {net: [p]}))
            for iname, by_net in groups:
                taken = []
                for net, plist in by_net.items():
                    self._stub(k, iname, net, plist, stubs, conn, taken)
        # trunks
        self.trunks = {}
        self.local_x = {}
        for (k, net), xs in conn.items():
            ty = self.track_y[(k, net)]
            xs = list(xs)
            if net in self.spine_x:
                xs.append(self.spine_x[net])
                geo.cut(VIA3, self.spine_x[net], ty, 0.2)
            if net in self.local:
                lx = snap((min(xs) + max(xs)) / 2)
                while any(abs(lx - o) < 1.0 for o, _ in self.local_x.values()):
                    lx = snap(lx + 1.2)
                self.local_x[net] = (lx, ty)
                geo.cut(VIA3, lx, ty, 0.2)
                xs.append(lx)
            ext = max(0.25, 0.35 - (max(xs) - min(xs)) / 2)    # m3 area 0.24 um2
            geo.rect(M3, min(xs) - ext, ty - 0.2, max(xs) + ext, ty + 0.2)
            self.trunks.setdefault(net, ((min(xs) + max(xs)) / 2, ty))
            self.wire[(net, "m3")] = self.wire.get((net, "m3"), 0.0) + max(xs) - min(xs)
        for k, nets in enumerate(chan_nets):
            for n in nets:
                if n and (k, n) not in conn and n not in self.spine_x:
                    print(f"warning: {self.name}: {n} has a trunk in channel {k} and nothing on it")
        # spines
        if self.ring:
            self._ring()
        for n, sx in self.spine_x.items():
            ys = [self.track_y[(k, n)] for k in range(len(chan_nets)) if (k, n) in self.track_y]
            side = self.ports.get(n, "")
            y0 = self.ylo if "b" in side else min(ys) - 0.4
            y1 = self.yhi if "t" in side else max(ys) + 0.4
            geo.rect(M4, sx - 0.2, y0, sx + 0.2, y1)
            self.wire[(n, "m4")] = self.wire.get((n, "m4"), 0.0) + y1 - y0
            if n in self.ports:
                self.pins.append(Pin(n, sx - 0.2, sx + 0.2, y0, M4))
                self.pins[-1].y2 = y1
                self.pins[-1].side = side
        for n, (lx, ty) in self.local_x.items():
            side = self.ports[n]
            y0, y1 = (self.ylo, ty + 0.25) if side == "b" else (ty - 0.25, self.yhi)
            geo.rect(M4, lx - 0.2, y0, lx + 0.2, y1)
            self.pins.append(Pin(n, lx - 0.2, lx + 0.2, y0, M4))
            self.pins[-1].y2 = y1
            self.pins[-1].side = side
        self.width = self.xhi - self.xlo

    def _stub(self, k, iname, net, plist, stubs, conn, taken):
        side = getattr(plist[0], "side", "tb")
        above = (k + 1, net) in self.track_y and "t" in side
        below = (k, net) in self.track_y and "b" in side
        if not (above or below):
            raise SystemExit(f"{self.name}: {iname} pin {net} reaches no trunk (row {k})")
        ys = [p.y for p in plist] + [getattr(p, "y2", p.y) for p in plist]
        if plist[0].layer == M4:
            ys = [max(ys)] if above and not below else [min(ys)] if below and not above else ys
        if above and below:
            ya, yb = self.track_y[(k + 1, net)], self.track_y[(k, net)]
            up = (ya - max(ys)) <= (min(ys) - yb)
        else:
            up = above
        ch = k + 1 if up else k
        ty = self.track_y[(ch, net)]
        y0, y1 = (min(ys), ty) if up else (ty, max(ys))
        layer = M4 if plist[0].layer == M4 else M2
        lo = max(p.x0 for p in plist) + 0.2
        hi = min(p.x1 for p in plist) - 0.2
        blocked = [b for p in plist for b in p.blocked]
        if layer == M4:
            cands = [(plist[0].x0 + plist[0].x1) / 2]
        else:
            cands = [g * STUB for g in range(int(math.ceil(lo / STUB)), int(math.floor(hi / STUB)) + 1)]
        for x in cands:
            key = (layer, round(x / STUB, 3))
            if any(a - 0.3 < x < b + 0.3 for a, b in blocked):
                continue
            if any(abs(x - t) < STUB - 1e-6 for t in taken):
                continue
            if any(not (y1 + 0.3 < a or y0 - 0.3 > b) for a, b, _ in stubs.get(key, [])):
                continue
            break
        else:
            raise SystemExit(f"{self.name}: no stub place for {iname} {net} (row {k})")
        taken.append(x)
        stubs.setdefault(key, []).append((y0, y1, net))
        lay = "m4" if layer == M4 else "m2"
        self.wire[(net, lay)] = self.wire.get((net, lay), 0.0) + y1 - y0
        conn.setdefault((ch, net), []).append(x)
        geo = self.geo
        if layer == M4:
            geo.rect(M4, x - 0.2, y0 - 0.25 if not up else y0, x + 0.2, y1 + 0.25 if up else y1)
            geo.cut(VIA3, x, ty, 0.2)
            return
        geo.rect(M2, x - 0.15, y0 - 0.2, x + 0.15, y1 + 0.2)
        geo.cut(VIA2, x, ty, 0.2)
        for p in plist:
            if p.layer == M1:
                geo.cut(VIA1, x, p.y, 0.15)

    def _ring(self):
        """Substrate guard ring around the block, tied to vss through its spine."""
        geo = self.geo
        m = 1.2
        x0, y0, x1, y1 = self.xlo - m, self.ylo - m, self.xhi + m, self.yhi + m
        tap_strip(geo, x0 - 0.205, x1 + 0.205, y0, "p", inset=0.6)
        tap_strip(geo, x0 - 0.205, x1 + 0.205, y1, "p", inset=0.6)
        tap_col(geo, x0, y0, y1)
        tap_col(geo, x1, y0, y1)
        sx = self.spine_x["vss"]
        side = self.ports["vss"]
        for yy in [y for y, e in ((y0, "b"), (y1, "t")) if e in side]:
            geo.cut(VIA1, sx, yy, 0.15)
            geo.rect(M2, sx - 0.2, yy - 0.2, sx + 0.2, yy + 0.2)
            geo.cut(VIA2, sx, yy, 0.2)
            geo.rect(M3, sx - 0.25, yy - 0.25, sx + 0.25, yy + 0.25)
            geo.cut(VIA3, sx, yy, 0.2)
        self.xlo, self.ylo, self.xhi, self.yhi = x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6

    def item(self, netmap=None, mirror=False, flip=False):
        """This block as a row item of its parent, mirrored about a vertical axis and/or flipped
        upside down if asked; netmap renames its ports to the parent's nets."""
        netmap = netmap or {}
        w, h = self.xhi - self.xlo, self.yhi - self.ylo
        cell = self.geo.cell
        xlo, ylo, yhi = self.xlo, self.ylo, self.yhi

        def draw(geo, ox, oy):
            x0 = ox + w + xlo if mirror else ox - xlo
            y0 = oy + yhi if flip else oy - ylo
            rot = math.pi if mirror else 0.0
            geo.cell.add(gdstk.Reference(cell, (x0, y0), rotation=rot, x_reflection=mirror != flip))

        pins = []
        for p in self.pins:
            x0, x1 = (w + xlo - p.x1, w + xlo - p.x0) if mirror else (p.x0 - xlo, p.x1 - xlo)
            y0, y1 = (yhi - p.y2, yhi - p.y) if flip else (p.y - ylo, p.y2 - ylo)
            q = Pin(netmap.get(p.net, p.net), x0, x1, y0, M4)
            q.y2 = y1
            q.side = p.side.translate(str.maketrans("tb", "bt")) if flip else p.side
            pins.append(q)
        return Item(self.name, w, 0.0, h, pins, draw)


# ---------------------------------------------------------------- devices by instance name

class Parts:
    """Row items made from the flat netlist of one subcircuit, by instance name."""

    def __init__(self, devices, prefix=""):
        self.dev, self.prefix = devices, prefix

    def get(self, name):
        key = self.prefix + name
        if key not in self.dev:
            raise SystemExit(f"no device {key} in the netlist")
        return key, self.dev[key]

    def m(self, name, wmax=5.0, pieces=1, body=None, slot=0.0):
        """A MOS as `pieces` equal parallel parts (for interleaving), fingers of at most wmax;
        `slot` widens its place for more stub positions. A device given as m copies is drawn as
        exactly m fingers of its own width, so that a mirror built by finger count stays one."""
        key, d = self.get(name)
        dn, g, s, b = d["nets"]
        if body is not None and b != body:
            raise SystemExit(f"{key}: body {b}, row body {body}")
        kind = "n" if "nfet" in d["model"] else "p"
        copies = self.copies(key, d, pieces, wmax)
        if copies:
            w, l, nf = d["params"]["w"] * copies, d["params"]["l"], copies
        else:
            w, l = d["params"]["w"] / pieces, d["params"]["l"]
            nf = max(1, int(math.ceil(w / wmax - 1e-9)))
            while w / nf < 0.42:
                nf -= 1
        out = [mos(key, kind, w, l, nf, (dn, g, s), slot) for _ in range(pieces)]
        for it in out:
            it.body = b
        return out if pieces > 1 else out[0]

    def r(self, names, start="b"):
        """A series group of res_high_po strips as a serpentine; the first strip's `start` end
        (b or t) carries its first net."""
        strips = [self.get(n) for n in names]
        lens = {round(d["params"]["l"], 4) for _, d in strips}
        if len(lens) != 1:
            raise SystemExit(f"group {names}: unequal lengths")
        l = snap(lens.pop())
        first = strips[0][1]["nets"][0]
        last = strips[-1][1]["nets"][1]
        for (k1, d1), (k2, d2) in zip(strips, strips[1:]):
            if d1["nets"][1] != d2["nets"][0]:
                raise SystemExit(f"group {names}: {k1} and {k2} not in series")
        m = re.search(r"_(\d+)p(\d+)$", strips[0][1]["model"])
        if not m:
            raise SystemExit(f"{strips[0][0]}: no width in {strips[0][1]['model']}")
        unit = res(strips[0][0], l, ("_", "_"), w=float(f"{m.group(1)}.{m.group(2)}"))
        n = len(strips)
        pitch = unit.width
        width = pitch * n
        ends = []
        side = start
        for i in range(n):
            ends.append(side)
            side = "t" if side == "b" else "b"
        end_side = "t" if ends[-1] == "b" else "b"
        yb, yt = unit.pins[0].y, unit.pins[1].y

        def draw(geo, ox, oy):
            for i in range(n):
                unit.draw(geo, ox + i * pitch, oy)
            for i in range(n - 1):
                yy = yt if ends[i] == "b" else yb     # the join is at strip i's far end
                geo.rect(M1, ox + i * pitch + 1.0, oy + yy - 0.15, ox + (i + 1) * pitch + 0.8,
                         oy + yy + 0.15)

        pins = [Pin(first, 0.1, pitch - 0.1, yb if start == "b" else yt),
                Pin(last, width - pitch + 0.1, width - 0.1, yt if end_side == "t" else yb)]
        return Item(strips[0][0], width, unit.ylo, unit.yhi, pins, draw)

    def c(self, name):
        key, d = self.get(name)
        return mim(key, d["params"]["w"], d["params"]["l"], d["nets"][:2])

    def d(self, name):
        key, dv = self.get(name)
        if "diode_pw2nd" not in dv["model"]:
            raise SystemExit(f"{key}: {dv['model']} is not drawn here")
        return diode(key, dv["params"]["area"], dv["params"]["perim"], dv["nets"][:2])

    def named(self, unit, start, model):
        """Instances of `unit` whose names begin with `start` and whose model holds `model`."""
        pre = self.prefix + unit + "." + start
        return sorted(k[len(self.prefix):] for k, d in self.dev.items()
                      if k.startswith(pre) and model in (d["model"] or ""))

    @staticmethod
    def copies(key, d, pieces, wmax):
        """Fingers per piece of a device given as m copies (0 for a single device)."""
        m = int(round(d["params"].get("m", 1)))
        if m == 1:
            return 0
        if m % pieces or d["params"]["w"] > wmax:
            raise SystemExit(f"{key}: m={m} of w={d['params']['w']} does not split into {pieces} "
                             f"pieces of fingers up to {wmax} um")
        return m // pieces

    def dummy(self, like, net, wmax=5.0, pieces=1):
        """A shorted dummy with one finger of `like` (as split by m()): all terminals on `net`."""
        key, d = self.get(like)
        kind = "n" if "nfet" in d["model"] else "p"
        if self.copies(key, d, pieces, wmax):
            w = d["params"]["w"]
        else:
            w = d["params"]["w"] / pieces
            w = w / max(1, int(math.ceil(w / wmax - 1e-9)))
        it = mos(key + "_dummy", kind, w, d["params"]["l"], 1, (net, net, net))
        it.body = net
        return it


# ---------------------------------------------------------------- the core's blocks
# Floorplan: T's quantizer, DAC Z and B's quantizer in a row under the summer, upside down, so
# that their inputs face the summer's outputs; every net of the critical path leaves the summer
# at its bottom edge.

def cmp_block(subs):
    """One comparator's transistors (its load resistors sit in the quantizer's resistor row)."""
    p = Parts(flatten(subs, "cmp"))
    # inputs and tails at the bottom, next to the threshold resistors; the latch's n and p
    # halves on either side of one channel, so that la and lb stay short; the hold latch on top
    rows = [
        Row("n", [p.m("xm1", 3), p.m("xm2", 3), p.m("xm3", wmax=10)]),
        Row("n", [p.m(n, slot=4.4) for n in ("xm4", "xm5", "xl15", "xl16", "xl1", "xl3")] +
            [p.m("xs1", 2, slot=4.4), p.m("xm6", wmax=10)]),
        Row("p", [p.m(n, body="vddl", slot=4.4) for n in ("xs4", "xs5", "xl17", "xl18", "xs2",
                                                          "xs3", "xl2", "xl4", "xl10", "xl12",
                                                          "xl14", "xl20")], body="vddl"),
        Row("n", [p.m(n) for n in ("xl5", "xl6", "xl7", "xl8", "xl9", "xl11", "xl13", "xl19")]),
    ]
    channels = [
        ["inp", "inn", "nb", "vss"],
        ["pt", "da", "db", "lt", "nl", "ck", "vss"],
        ["a4", "a5", "la", "lb", "ln", "sa", "sb", "ck", "vddl", "vss"],
        ["hq", "hb", "q", "qn", "sa", "sb", "vddl", "hold", "hn1", "hn2", "vss"],
        [],
    ]
    ports = {"inp": "b", "inn": "b", "da": "b", "db": "b", "vss": "b", "nb": "b", "nl": "b",
             "q": "t", "qn": "t", "ck": "t", "hold": "t", "vddl": "t"}
    return Block("cmp", ports, rows, channels)


def inst_map(subs, parent, inst, inner=()):
    """Port -> parent net for instance `inst` of `parent`; `inner` nets get the instance's prefix."""
    for line in subs[parent][2]:
        tok = line.split()
        if tok[0] == inst:
            args = [t for t in tok[1:] if "=" not in t]
            ports = subs[args[-1]][0]
            m = dict(zip(ports, args[:-1]))
            m.update({n: f"{inst}.{n}" for n in inner})
            return m
    raise SystemExit(f"no instance {inst} in {parent}")


def quant_block(subs, cmp):
    """Two comparators as a mirror pair with their inputs in the middle, the threshold sinks
    between them and the threshold and load resistors under them; bias above; a substrate
    guard ring around it all. Inputs at the bottom, held codes and clocks at the top."""
    p = Parts(flatten(subs, "quant"))
    sinks = Block("qsinks", {"gp1": "b", "gn0": "b", "nb": "b", "nbc": "b", "vss": "b"},
                  [Row("n", [p.m("xi1c"), p.m("xi1", 8), p.m("xi4", 8), p.m("xi4c")])],
                  [["gp1", "si1", "gn0", "si4", "nb", "nbc", "vss"], []])
    c1 = cmp.item(inst_map(subs, "quant", "xc1", ("da", "db")), mirror=True)
    c0 = cmp.item(inst_map(subs, "quant", "xc0", ("da", "db")))
    res = [p.r(["xc1.xr1"]), p.r(["xc1.xr2"]), p.r(["xr1"]), p.r(["xr2"]),
           p.r(["xr4"]), p.r(["xr3"]), p.r(["xc0.xr2"]), p.r(["xc0.xr1"])]
    middle = c1.width + 2.0 + sinks.width / 2 - sum(r.width for r in res) / 2
    rows = [
        Row("r", [Item("gap", middle, 0.0, 1.0, [], lambda geo, ox, oy: None)] + res +
            [p.r(["xr5"])], gap=0.0),
        Row("b", [c1, sinks.item(), c0], gap=2.0),
        Row("n", [p.m("xd2", 10), p.m("xd4", 10)]),
        Row("p", [p.m(n, 12, body="vdd") for n in ("xd1", "xd0", "xd3")], body="vdd"),
    ]
    channels = [
        ["inp", "inn", "vdd"],
        ["xc1.da", "xc1.db", "gp1", "gn1", "gn0", "gp0", "xc0.db", "xc0.da", "nb", "nbc", "nl",
         "vss"],
        ["q1", "q0", "q1n", "q0n", "ck", "hold", "vddl", "nb", "nl", "vss"],
        ["nb", "nbc", "nl", "ib", "vdd"],
        [],
    ]
    ports = {"inp": "b", "inn": "b", "q1": "t", "q0": "t", "q1n": "t", "q0n": "t", "ck": "t",
             "hold": "t", "vddl": "t",
             "vdd": "tb", "vss": "tb", "ib": "tb"}
    return Block("quant", ports, rows, channels, ring=True)


def dacz_block(subs):
    """DAC Z: the two units' sources and cascodes interdigitated, a shorted dummy at each end;
    drivers (and the stack's clamps, if any) at the bottom, where the held codes come in;
    steering pairs at the top (zp, zn out). Drivers are taken by kind, so that a new driver
    needs no edit here."""
    p = Parts(flatten(subs, "core"))
    units = ("xza", "xzb")
    drv = {(u, k): p.named(u, "xl", k) for u in units for k in ("nfet", "pfet")}
    # the stack's clamps: drain junctions of off nfets (xsd*), drain on the stack node
    diodes = [n for u in units for n in p.named(u, "xsd", "nfet")]
    drivers = [n for v in drv.values() for n in v]
    ins = sorted({p.dev[n]["nets"][1] for n in drivers if "." not in p.dev[n]["nets"][1]})
    inner = sorted({x for n in drivers for x in p.dev[n]["nets"][:3] if "." in x})
    gates = [p.dev[f"{u}.{m}"]["nets"][1] for u in units for m in ("xm2", "xm3")]
    stack = {u: (p.dev[f"{u}.xt1"]["nets"][0], p.dev[f"{u}.xm1"]["nets"][0]) for u in units}
    cath = sorted({p.dev[n]["nets"][0] for n in diodes})

    def unit_row(dev):
        a = p.m("xza." + dev, 5, pieces=2, body="vdd")
        b = p.m("xzb." + dev, 5, pieces=2, body="vdd")
        d0, d1 = (p.dummy("xza." + dev, "vdd", 5, pieces=2) for _ in range(2))
        return Row("p", [d0, a[0], b[0], a[1], b[1], d1], body="vdd")

    rows = [
        Row("n", [p.m(n) for n in drv[("xza", "nfet")] + drv[("xzb", "nfet")][::-1]] +
            [p.m(n) for n in diodes]),
        Row("p", [p.m(n, body="vddl") for n in drv[("xza", "pfet")] + drv[("xzb", "pfet")][::-1]],
            body="vddl"),
        unit_row("xt1"),
        unit_row("xm1"),
        Row("p", [p.m(n, body="vdd") for n in ("xza.xm2", "xza.xm3", "xzb.xm3", "xzb.xm2")],
            body="vdd"),
    ]
    m_nets = [stack[u][0] for u in units]
    c_nets = [stack[u][1] for u in units]
    channels = [
        ins + ["vss"],
        inner + [n for n in ins if n not in inner] + cath + ["vss", "vddl"],
        gates + ["vddl", "vdd", "vgz"],
        m_nets + ["vgz", "vdd"],
        c_nets + gates + ["vdd"],
        ["zp", "zn", "vdd"],
    ]
    channels = [list(dict.fromkeys(c)) for c in channels]
    ports = {n: "b" for n in ins + ["vss", "vddl"]}
    ports.update({"zp": "t", "zn": "t", "vdd": "t", "vgz": "t"})
    return Block("dacz", ports, rows, channels)


def summer_block(subs):
    """Summer: the common gates and sinks at the bottom next to the outputs; input and load
    resistors common-centroid (A B B A by half-chains), the regulated nodes' common gates and
    sinks common-centroid; amplifiers, bias and compensation above. Each amplifier's pair sits
    beside its tail and under its mirror and bleeds, so that its nodes h and t stay in the one
    channel between them, with no spine."""
    p = Parts(flatten(subs, "summer"))
    ra = [f"xra1{i}" for i in range(10)]
    rb = [f"xrb1{i}" for i in range(10)]
    # r1, next to the common gates: both outputs' loads and node c/d's inputs; r0: node a/b's
    # inputs
    r1 = [p.r(["xrla2"], "t"), p.r(["xrlb2"], "t"), p.r(["xrlb0", "xrlb1"], "t"),
          p.r(["xrla0", "xrla1"], "t"),
          p.r(["xrlc2"], "t"), p.r(["xrld2"], "t"), p.r(["xrld0", "xrld1"], "t"),
          p.r(["xrlc0", "xrlc1"], "t"),
          p.r(["xrc20", "xrc21"]), p.r(["xrd20", "xrd21"]), p.r(["xrd22", "xrd23"]),
          p.r(["xrc22", "xrc23"]),
          p.r([f"xrr{i}" for i in range(7)], "t"),
          p.r(["xga"], "t"), p.r(["xgb"], "t"), p.r(["xgc"], "t"), p.r(["xgd"], "t")]
    r0 = [p.r(["xra20", "xra21"]), p.r(["xrb20", "xrb21"]), p.r(["xrb22", "xrb23"]),
          p.r(["xra22", "xra23"]),
          p.r(ra[:5]), p.r(rb[:5]), p.r(rb[5:], "t"), p.r(ra[5:], "t")]
    ca, cb = p.m("xca", 4, pieces=2), p.m("xcb", 4, pieces=2)
    cc, cd = p.m("xcc", 4, pieces=2), p.m("xcd", 4, pieces=2)
    na, nb_ = p.m("xna", 10, pieces=2), p.m("xnb", 10, pieces=2)
    nc, nd = p.m("xnc", 10, pieces=2), p.m("xnd", 10, pieces=2)
    # the node sinks (2 um fingers, counted against the nb diode's) at the row's right end
    n1 = [cc[0], cd[0], cd[1], cc[1], ca[0], cb[0], cb[1], ca[1]] + \
        [p.m(n, 5) for n in ("xsa", "xsb", "xsc", "xsd", "xl1", "xs2", "xs3")] + \
        [na[0], nb_[0], nb_[1], na[1], nc[0], nd[0], nd[1], nc[1]]
    # the tails' and nb line's diodes, then each amplifier's pair, at the top of the row next to
    # the channel above, and its tail
    n2, mid = [p.m(n, 20) for n in ("xd5", "xd2")], {}
    x = sum(it.width + 0.4 for it in n2)
    for s in "abcd":
        pair = [p.m("xa" + s, 5), p.m("xb" + s, 5)]
        for it in pair:
            it.align = "top"
        mid[s] = x + pair[0].width + 0.2
        for it in pair + [p.m("xu" + s, 20)]:
            n2.append(it)
            x += it.width + 0.4
    # the followers' sources at the left, near fa's spine; then each amplifier's mirror between
    # its bleeds (xj* into h, xm* into g), over its pair
    p0 = [p.m(n, 10, body="vdd") for n in ("xia", "xib", "xic", "xid", "xir")]
    x = sum(it.width + 0.4 for it in p0)
    for s in "abcd":
        group = [p.m(n + s, 10, body="vdd") for n in ("xj", "xp", "xq", "xm")]
        width = sum(it.width for it in group) + 0.4 * (len(group) - 1)
        room = snap(mid[s] - width / 2 - x - 0.4)
        if room > 0.0:
            p0.append(Item("gap", room, 0.0, 1.0, [], lambda geo, ox, oy: None))
            x += room + 0.4
        p0 += group
        x += width + 0.4
    p0 += [p.m(n, 10, body="vdd") for n in ("xd0", "xd1", "xd3", "xd4", "xl2", "xs1")]
    w0 = [p.m(n, 10) for n in ("xfa", "xfb", "xfc", "xfd", "xfr")]
    c0 = [p.c(n) for n in ("xka", "xkb", "xkc", "xkd")]
    rows = [Row("n", n1), Row("r", r1, gap=0.0), Row("r", r0, gap=0.0), Row("w", w0, gap=2.0),
            Row("n", n2, top_tap=True), Row("p", p0, body="vdd"), Row("c", c0, gap=1.0)]
    channels = [
        ["stp", "vss", "stn", "vdd", "sbp", "pd", "sbn", "ib", "zp", "x1p", "zn", "x1n", "x2p",
         "x2n"],
        ["ga", "gb", "gc", "gd", "pd", "pdb", "nb", "nt", "zn", "vss", "zp", "ea", "eb", "ec", "ed",
         "rc2_2", "rd2_2", "x2p", "x2n", "sa", "", "sb", "sbp", "", "sbn", "stp", "", "stn"],
        ["rla_2", "rlb_2", "rlc_2", "rld_2", "vdd", "vr", "fa", "fb", "fc", "fd", "x2p", "x2n",
         "ra2_2", "rb2_2", "zp", "zn", "x1p", "x1n"],
        ["ra1_5", "rb1_5", "fa", "fb", "fc", "fd", "fr", "zn", "zp", "sa", "sb", "vr", "vss"],
        ["vss", "nt", "nb"],
        # the amplifiers' own channel: h and t reach no other
        ["vss", "ta", "tb", "tc", "td", "ea", "eb", "ec", "ed", "fr", "ha", "hb", "hc", "hd",
         "ga", "gb", "gc", "gd", "vdd"],
        ["ga", "gb", "gc", "gd", "vss", "fa", "fb", "fc", "fd", "ib", "nb", "vr", "nt", "pdb",
         "pd", "vdd"],
        [],
    ]
    # the two nets of each output pair keep a quiet spine or track between them
    ports = {n: "b" for n in ("stp", "vss", "stn", "vdd", "sbp", "pd", "sbn", "ib", "zp", "x1p",
                              "zn", "x1n", "x2p", "x2n")}
    return Block("summer", ports, rows, channels, ring=True)


PORTS = ["vdd", "vss", "vddl", "pd", "ib_sum", "ib_qb", "ib_qt", "vgz", "x1p", "x1n", "x2p",
         "x2n", "ckb", "hb", "ckt", "ht", "qb1", "qb0", "qt1", "qt0"]


def core_block(subs):
    """The summer on top; under it, upside down, T's quantizer, B's quantizer and DAC Z. The
    quantizers are mirrored so that T's and B's inputs sit either side of the summer's spines
    and B's held codes next to DAC Z."""
    cmp = cmp_block(subs)
    quant = quant_block(subs, cmp)
    summer = summer_block(subs)
    dacz = dacz_block(subs)
    qt = quant.item(inst_map(subs, "core", "xqt"), mirror=True, flip=True)
    qb = quant.item(inst_map(subs, "core", "xqb"), mirror=True, flip=True)
    z = dacz.item()
    # DAC Z sits low in its row: its held codes arrive from below, and they are slower to drive
    # than zp and zn
    z.align = "bottom"
    # the summer's sT spine sits over T's inputs: sT's own load resistors set the critical
    # path's last time constant, so its wire is the shortest (zp and zn are low-impedance nodes);
    # the summer's stub lands 2.4 um right of T's, clear of T's own stubs
    s = summer.item(inst_map(subs, "core", "xsum"))
    x_t = min(p.x0 for p in qt.pins if p.net == "stp")
    x_s = min(p.x0 for p in s.pins if p.net == "stp")
    rows = [
        Row("b", [qt, qb, z], gap=2.0, align="top"),
        Row("b", [Item("gap", max(snap(x_t - x_s + 0.4), 0.6), 0.0, 1.0, [],
                       lambda geo, ox, oy: None), s], gap=2.0),
    ]
    channels = [
        ["qt0", "qt1", "qt0n", "qt1n", "ckt", "ht", "qb0", "qb1", "ckb", "hb", "vddl", "vss"],
        ["stp", "vss", "stn", "vdd", "sbp", "pd", "sbn", "ib_sum", "zp", "ib_qt", "zn", "ib_qb",
         "vgz", "x1p", "x1n", "x2p", "x2n"],
        [],
    ]
    # DAC Z's select inputs, whatever its driver takes
    channels[0] += [n for n, side in dacz.ports.items() if side == "b" and n not in channels[0]]
    top = Block("core", {n: "" for n in PORTS}, rows, channels, top=True)
    for n in PORTS:
        top.geo.label(M3, n, *top.trunks[n])
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/core.gds")
    subs = read_subckts(BLOCKS, sys.argv[2] if len(sys.argv) > 2 else None)
    top = core_block(subs)
    top.geo.cell.flatten()
    lib = gdstk.Library("goava_core", unit=1e-6, precision=1e-9)
    lib.add(top.geo.cell)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    w, h = top.xhi - top.xlo, top.yhi - top.ylo
    print(f"core: {w:.1f} x {h:.1f} um, written to {out}")


if __name__ == "__main__":
    main()

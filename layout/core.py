#!/usr/bin/env python3
"""Drawn core of vga_cmfb, vga_gs1 and vga_gs2"""
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
TRACK = 1.2          # channel bus pitch
BUS = 0.4            # channel bus width
TRUNK = 2.0          # trunk pitch
SD = 0.29            # source/drain contact column between gates
UNIT_GAP = 1.0       # diffusion gap between units
RING = 0.41          # tap ring width


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """One top cell and its nets' bus segments."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.drops = {}      # (net, bus y) -> x of each via onto that bus
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=lay, datatype=dt))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Fill a box with square cuts, centred."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * pitch), snap(sy + j * pitch)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def drop(self, net, x, y, via=1):
        """Land on the bus of net at height y (via1 from met1, or via2 from met3)."""
        (self.via1 if via == 1 else self.via2)(x, y)
        self.drops.setdefault((net, y), []).append(x)

    def text(self, net, layer, x, y):
        lay, tt = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=lay, texttype=tt))


# ---------------------------------------------------------------- primitives

# Draw each unit here rather than read it back from Magic's generator, so that its
# terminals land where the channels expect them.
def mos(cv, x, y, unit, top, bottom):
    """Draw one MOS unit with its diffusion's lower left at (x, y).

    unit: dict with kind ("n" or "p"), lvt, w, l, nf, d, g, s.
    top, bottom: net -> bus y of the channels above and below.
    Returns the unit's width.
    """
    nf, length = unit["nf"], unit["l"]
    wf = snap(unit["w"] / nf)
    width = (nf + 1) * SD + nf * length
    cv.rect("diff", x, y, x + width, y + wf)
    implant = "nsdm" if unit["kind"] == "n" else "psdm"
    cv.rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + wf + 0.125)
    if unit.get("lvt"):
        cv.rect("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + wf + 0.18)

    # gates and the bar that joins them
    for i in range(nf):
        px = x + SD + i * (SD + length)
        cv.rect("poly", px, y - 0.65, px + length, y + wf + 0.15)
    bx0, bx1 = x + SD, x + width - SD
    cv.rect("poly", bx0, y - 0.65, bx1, y - 0.30)
    count = max(1, int((bx1 - bx0 - 0.27) / 0.36 + 1e-6) + 1)
    start = (bx0 + bx1) / 2 - (count - 1) * 0.18
    for i in range(count):
        cx = start + i * 0.36
        cv.rect("licon", cx - 0.085, y - 0.56, cx + 0.085, y - 0.39)
        cv.rect("mcon", cx - 0.085, y - 0.56, cx + 0.085, y - 0.39)
    first, last = start, start + (count - 1) * 0.36
    cv.rect("npc", first - 0.2, y - 0.66, last + 0.2, y - 0.29)
    cv.rect("li", first - 0.185, y - 0.60, last + 0.185, y - 0.35)
    cv.rect("met1", first - 0.145, y - 0.62, last + 0.145, y - 0.33)
    gx = snap((bx0 + bx1) / 2)
    gy = bottom[unit["g"]]
    cv.rect("met1", gx - 0.13, gy - 0.16, gx + 0.13, y - 0.33)
    cv.drop(unit["g"], gx, gy)

    # source and drain columns
    for i in range(nf + 1):
        net = unit["s"] if i % 2 == 0 else unit["d"]
        cx = x + i * (SD + length) + SD / 2
        count = max(1, int((wf - 0.33) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        cy = y + (wf - span) / 2
        for j in range(count):
            cv.rect("licon", cx - 0.085, cy + j * 0.34, cx + 0.085, cy + j * 0.34 + 0.17)
        cv.rect("li", cx - 0.085, y, cx + 0.085, y + wf)
        count = max(1, int((wf - 0.17) / 0.36 + 1e-6) + 1)
        span = (count - 1) * 0.36 + 0.17
        cy = y + (wf - span) / 2
        for j in range(count):
            cv.rect("mcon", cx - 0.085, cy + j * 0.36, cx + 0.085, cy + j * 0.36 + 0.17)
        by = top[net]
        cv.rect("met1", cx - 0.13, cy - 0.06, cx + 0.13, by + 0.16)
        cv.drop(net, snap(cx), by)
    return width


def ring(cv, kind, x0, y0, x1, y1, tie=None, tie_top=None):
    """Tap ring (li only) with outer box (x0, y0, x1, y1); tied on met1 at its left side.

    tie, tie_top: the net and the y of the bus that the left side's met1 rises to.
    """
    layer_implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        cv.rect("tap", sx0, sy0, sx1, sy1)
        cv.rect("li", sx0, sy0, sx1, sy1)
    cv.rect(layer_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    cv.rect(layer_implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    cv.rect(layer_implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    cv.rect(layer_implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    mid = RING / 2
    cv.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y0 + RING - 0.12, 0.17, 0.5)
    cv.cuts("licon", x0 + 0.12, y1 - RING + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.5)
    cv.cuts("licon", x0 + 0.12, y0 + RING + 0.3, x0 + RING - 0.12, y1 - RING - 0.3, 0.17, 0.5)
    cv.cuts("licon", x1 - RING + 0.12, y0 + RING + 0.3, x1 - 0.12, y1 - RING - 0.3, 0.17, 0.5)
    cv.cuts("mcon", x0 + 0.12, y0 + 0.12, x0 + RING - 0.12, y1 - 0.12, 0.17, 0.5)
    top = y1 if tie_top is None else tie_top + 0.16
    cv.rect("met1", x0 + mid - 0.145, y0 + 0.06, x0 + mid + 0.145, top)
    if tie_top is not None:
        cv.drop(tie, snap(x0 + mid), tie_top)


def resistor_array(cv, x, y, resistors, order, seg_len, top, bottom):
    """Series res_high_po segments (w = 0.35) in one rpm window, heads joined on met2.

    resistors: name -> (first net, last net, segment count).
    order: names in placement order, one entry per segment (interleaving).
    Returns the array's width.
    """
    pitch = 1.0
    names = list(resistors)
    count = len(order)
    index = {name: 0 for name in names}
    place = {name: [] for name in names}
    for k, name in enumerate(order):
        place[name].append(x + 0.635 + k * pitch)
        index[name] += 1
    for name in names:
        assert index[name] == resistors[name][2], name

    width = 1.27 + (count - 1) * pitch
    lo, hi = y, y + seg_len
    cv.rect("rpm", x, lo - 2.28, x + width, hi + 2.28)
    cv.rect("psdm", x + 0.35, lo - 2.19, x + width - 0.35, hi + 2.19)
    cv.rect("npc", x + 0.365, lo - 2.175, x + width - 0.365, hi + 2.175)
    for k in range(count):
        cx = x + 0.635 + k * pitch
        cv.rect("poly", cx - 0.175, lo - 2.08, cx + 0.175, hi + 2.08)
        cv.rect("polyres", cx - 0.175, lo, cx + 0.175, hi)
        for y0, y1 in ((lo - 2.0, lo), (hi, hi + 2.0)):
            cv.rect("licon", cx - 0.095, y0, cx + 0.095, y1)
        for y0, y1 in ((lo - 2.08, lo + 0.08), (hi - 0.08, hi + 2.08)):
            cv.rect("li", cx - 0.175, y0, cx + 0.175, y1)
            cv.rect("met1", cx - 0.175, y0 + 0.025, cx + 0.175, y1 - 0.025)
            for j in range(6):
                my = y0 + 0.09 + j * 0.36
                cv.rect("mcon", cx - 0.085, my, cx + 0.085, my + 0.17)

    # links between segments, one met2 track for each resistor at each end
    for slot, name in enumerate(names):
        xs = place[name]
        first, last, n = resistors[name]
        for k in range(n - 1):
            at_top = k % 2 == 0
            ty = hi + 0.5 + slot * 0.5 if at_top else lo - 0.5 - slot * 0.5
            cv.via1(xs[k], ty)
            cv.via1(xs[k + 1], ty)
            cv.rect("met2", xs[k] - 0.16, ty - 0.15, xs[k + 1] + 0.16, ty + 0.15)
        # terminals: first segment's lower end, last segment's free end
        ends = [(xs[0], False, first)]
        last_top = n == 1 or (n - 2) % 2 == 1
        ends.append((xs[-1], last_top, last))
        for ex, at_top, net in ends:
            if at_top:
                by = top[net]
                cv.rect("met1", ex - 0.175, hi + 1.5, ex + 0.175, by + 0.16)
            else:
                by = bottom[net]
                cv.rect("met1", ex - 0.175, by - 0.16, ex + 0.175, lo - 1.5)
            cv.drop(net, ex, by)
    return width


def mim(cv, x, y, side, top_net, bottom_net, bottom):
    """cap_mim_m3_1 of side x side um; top plate (met4) and bottom plate (met3) fall to
    the buses below."""
    px0, py0 = x, y
    cv.rect("met3", px0, py0, px0 + side + 0.4, py0 + side + 0.4)
    cx0, cy0, cx1, cy1 = px0 + 0.2, py0 + 0.2, px0 + 0.2 + side, py0 + 0.2 + side
    cv.rect("capm", cx0, cy0, cx1, cy1)
    cv.rect("met4", cx0 + 0.2, cy0 + 0.2, cx1 - 0.2, cy1 - 0.2)
    cv.cuts("via3", cx0 + 0.4, cy0 + 0.4, cx1 - 0.4, cy1 - 0.4, 0.2, 0.8)

    # bottom plate: met3 tab down to its bus
    by = bottom[bottom_net]
    cv.rect("met3", px0 + 1.0, by - 0.3, px0 + 3.0, py0)
    for vx in (px0 + 1.5, px0 + 2.5):
        cv.drop(bottom_net, vx, by, via=2)

    # top plate: met4 strap over the plate's edge, via3 to a met3 island, via2 to its bus
    sx = px0 + side - 2.0
    iy = py0 - 2.0
    cv.rect("met4", sx - 1.0, iy - 0.3, sx + 1.0, cy0 + 1.0)
    for vx in (sx - 0.5, sx + 0.5):
        cv.via3(vx, iy)
    ty = bottom[top_net]
    cv.rect("met3", sx - 1.0, ty - 0.3, sx + 1.0, iy + 0.3)
    for vx in (sx - 0.5, sx + 0.5):
        cv.drop(top_net, vx, ty, via=2)
    return side + 0.4


# ---------------------------------------------------------------- floorplan

class Stack:
    """Items placed bottom to top, each between its own two channels of met2 buses.

    Sources and drains rise on met1 to the buses above an item, gates fall on met1 to
    the buses below it, and one met3 trunk left of the items joins a net's buses.
    """

    def __init__(self, name):
        self.cv = Canvas(name)
        self.y = 0.0

    def channel(self, nets, shared=()):
        ys = tracks(self.y, nets, shared)
        self.y = snap(self.y + len(set(ys.values())) * TRACK + 0.2)
        return ys

    def row(self, kind, units, tie, straps=False, shared=()):
        """One row of MOS units inside a tap ring tied to tie (VSS for n, VDD for p).

        straps: a tap column between units, for fingers so long that their middle would
        be more than 15 um from the ring (latch-up rule LU.3).
        shared: source and drain nets that each join neighbouring columns only, so that
        their buses can share one track.
        """
        cv = self.cv
        gate_nets = list(dict.fromkeys(u["g"] for u in units))
        sd_nets = list(dict.fromkeys([n for u in units for n in (u["s"], u["d"])] + [tie]))
        bottom = self.channel(gate_nets)
        self.y += 0.6
        height = max(snap(u["w"] / u["nf"]) for u in units)
        rx0, ry0 = 0.0, self.y
        dy = ry0 + RING + 1.2
        x = rx0 + RING + 0.8
        top_y = snap(dy + height + 0.8 + RING + 0.6)
        top = tracks(top_y, sd_nets, shared)
        gap = UNIT_GAP + RING + 1.0 if straps else UNIT_GAP
        columns = []
        for u in units:
            x += mos(cv, x, dy, u, top, bottom) + gap
            columns.append(x - gap / 2)
        rx1 = x - gap + 0.8 + RING
        ry1 = dy + height + 0.8 + RING
        tap_kind = "p" if kind == "n" else "n"
        if straps:
            implant = "psdm" if tap_kind == "p" else "nsdm"
            for cx in columns[:-1]:
                cv.rect("tap", cx - RING / 2, ry0, cx + RING / 2, ry1)
                cv.rect("li", cx - RING / 2, ry0, cx + RING / 2, ry1)
                cv.rect(implant, cx - RING / 2 - 0.125, ry0, cx + RING / 2 + 0.125, ry1)
                cv.cuts("licon", cx - 0.085, ry0 + RING + 0.3, cx + 0.085, ry1 - RING - 0.3, 0.17, 0.5)
        ring(cv, tap_kind, rx0, ry0, rx1, ry1, tie, top[tie])
        if kind == "p":
            cv.rect("nwell", rx0 - 0.18, ry0 - 0.18, rx1 + 0.18, ry1 + 0.18)
        self.y = top_y
        self.channel(sd_nets, shared)

    def resistors(self, resistors, order, seg_len):
        cv = self.cv
        bottom_nets, top_nets = [], []
        for first, last, n in resistors.values():
            if first not in bottom_nets:
                bottom_nets.append(first)
            last_top = n == 1 or (n - 2) % 2 == 1
            group = top_nets if last_top else bottom_nets
            if last not in group:
                group.append(last)
        bottom = self.channel(bottom_nets)
        slots = len(resistors)
        lo = snap(self.y + 2.0 + 2.28 + 0.5 * slots + 0.5)
        top_y = snap(lo + seg_len + 2.28 + 0.5 * slots + 2.5)
        top = tracks(top_y, top_nets)
        width = resistor_array(cv, 1.0, lo, resistors, order, seg_len, top, bottom)
        self.y = top_y
        self.channel(top_nets)

    def wells(self, groups, tie):
        """Diode loads, each group in its own p-well inside one deep n-well.

        groups: (body net, units); a group's p-tap ring is tied to its body net and the
        n-well ring around every p-well to tie.
        """
        cv = self.cv
        units = [u for _, members in groups for u in members]
        gate_nets = list(dict.fromkeys(u["g"] for u in units))
        sd_nets = list(dict.fromkeys([n for u in units for n in (u["s"], u["d"])]
                                     + [body for body, _ in groups] + [tie]))
        bottom = self.channel(gate_nets)

        # keep 5 um to the neighbours' n-wells (4.5 um from the deep n-well)
        well_y0 = snap(self.y + 5.0)
        hole_y0 = well_y0 + 0.4 + 2.0
        ring_y0 = hole_y0 + 0.5
        height = max(snap(u["w"] / u["nf"]) for u in units)
        dy = ring_y0 + RING + 1.2
        ring_y1 = dy + height + 0.8 + RING
        hole_y1 = ring_y1 + 0.5
        well_y1 = hole_y1 + 2.0 + 0.4
        top_y = snap(well_y1 + 5.0)
        top = tracks(top_y, sd_nets)

        holes = []
        x = 2.4
        for body, members in groups:
            gx0 = x + 0.5
            ux = gx0 + RING + 0.8
            for u in members:
                ux += mos(cv, ux, dy, u, top, bottom) + UNIT_GAP
            gx1 = ux - UNIT_GAP + 0.8 + RING
            ring(cv, "p", gx0, ring_y0, gx1, ring_y1, body, top[body])
            holes.append((x, gx1 + 0.5))
            x = gx1 + 0.5 + 2.5
        right = holes[-1][1] + 2.4

        # deep n-well, its n-well less the p-wells, and the n-tap ring
        cv.rect("dnwell", 0.4, well_y0 + 0.4, right - 0.4, well_y1 - 0.4)
        cv.rect("nwell", 0.0, well_y0, right, hole_y0)
        cv.rect("nwell", 0.0, hole_y1, right, well_y1)
        edges = [0.0] + [e for hole in holes for e in hole] + [right]
        for i in range(0, len(edges), 2):
            cv.rect("nwell", edges[i], hole_y0, edges[i + 1], hole_y1)
        ring(cv, "n", holes[0][0] - 1.01, hole_y0 - 1.01, holes[-1][1] + 1.01,
             hole_y1 + 1.01, tie, top[tie])
        self.y = top_y
        self.channel(sd_nets)

    def capacitor(self, side, top_net, bottom_net):
        cv = self.cv
        bottom = self.channel([top_net, bottom_net])
        self.y = snap(self.y + 3.0)
        width = mim(cv, 0.0, self.y, side, top_net, bottom_net, bottom)
        self.y = snap(self.y + width + 2.0)

    def finish(self, ports, order=()):
        """Join each net's buses by a met3 trunk left of every item; label the ports.

        order: nets whose trunks come first, from the items outwards.
        """
        cv = self.cv
        nets = list(dict.fromkeys(net for net, _ in cv.drops))
        nets = [n for n in order if n in nets] + [n for n in nets if n not in order]
        x = -TRUNK
        for net in nets:
            buses = [(y, xs) for (name, y), xs in cv.drops.items() if name == net]
            if len(buses) == 1 and net not in ports:
                y, xs = buses[0]
                cv.rect("met2", min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2)
                continue
            for y, xs in buses:
                cv.rect("met2", x - 0.3, y - BUS / 2, max(xs) + 0.2, y + BUS / 2)
                cv.via2(x, y)
            ys = [y for y, _ in buses]
            cv.rect("met3", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            if net in ports:
                cv.text(net, "met3", x, ys[0])
            x = snap(x - TRUNK)
        missing = [p for p in ports if p not in nets]
        assert not missing, missing
        return cv.cell


def tracks(y, nets, shared=()):
    """Bus heights of a channel from y; the two nets of a differential pair go to its
    two ends, so that they are not neighbours, and the shared nets take one track above."""
    nets = [net for net in nets if net not in shared]
    for first, second in (("OUTP", "OUTN"), ("INP", "INN")):
        if first in nets and second in nets and len(nets) > 2:
            nets.remove(first)
            nets.remove(second)
            nets = [first] + nets + [second]
    ys = {net: snap(y + 0.5 + i * TRACK) for i, net in enumerate(nets)}
    ys.update({net: snap(y + 0.5 + len(nets) * TRACK) for net in shared})
    return ys


def nmos(w, l, nf, d, g, s, lvt=False):
    return dict(kind="n", lvt=lvt, w=w, l=l, nf=nf, d=d, g=g, s=s)


def pmos(w, l, nf, d, g, s, lvt=True):
    return dict(kind="p", lvt=lvt, w=w, l=l, nf=nf, d=d, g=g, s=s)


# ---------------------------------------------------------------- cells

def vga_cmfb():
    st = Stack("vga_cmfb")

    # tail and IB diode: MTA, MB, MTB
    st.row("n", [nmos(0.6, 2, 1, "SA", "IB", "VSS"),
                 nmos(2.4, 2, 4, "IB", "IB", "VSS"),
                 nmos(0.6, 2, 1, "SB", "IB", "VSS")], tie="VSS")

    # degenerated pair
    st.row("n", [nmos(7.6, 2, 1, "DA", "VCM", "SA", lvt=True),
                 nmos(7.6, 2, 1, "VC", "VREF", "SB", lvt=True)], tie="VSS")

    # degeneration resistor: 10 segments of 30 um
    st.resistors({"RDEG": ("SA", "SB", 10)}, ["RDEG"] * 10, 30.0)

    # PMOS mirror
    st.row("p", [pmos(8.6, 2, 1, "DA", "DA", "VDD"),
                 pmos(8.6, 2, 1, "VC", "DA", "VDD")], tie="VDD")

    # compensation
    st.capacitor(61.2, "VC", "VDD")
    return st.finish(["VCM", "VREF", "VC", "IB", "VDD", "VSS"])


def mirrored(half, swap, centre=()):
    """Half a row, its centre, then its mirror image with the paired nets exchanged."""
    return half + list(centre) + [swap.get(name, name) for name in reversed(half)]


def array(kinds, sequence, dummy):
    return [dummy] + [kinds[name] for name in sequence] + [dummy]


def tail_row(st, w, correction=False):
    """Tail, replica tail and tail diode in one row, dummies at both ends.

    correction: the correction tail at the centre and the two stacks of the correction's
    replica tail on either side of it.
    """
    unit = dict(w=w, l=3, nf=1, g="DT", s="VSS")
    kinds = {"T": nmos(d="T", **unit), "R": nmos(d="TR", **unit), "D": nmos(d="DT", **unit)}
    half = ["T", "T", "R", "T", "T", "R", "T", "T", "R", "T", "T", "R", "T", "T", "D"]
    swap, centre, chain = {}, [], {}
    if correction:
        # Draw stack 2 as the mirror image of stack 1, with source and drain exchanged, so
        # that each inner node of a stack joins two neighbouring columns.
        chain = {stack: ["TR"] + [f"TS{stack}_{k}" for k in range(1, 5)] + ["VSS"] for stack in (1, 2)}
        for k in range(1, 6):
            kinds[f"S1_{k}"] = nmos(w, 3, 1, chain[1][k - 1], "DT", chain[1][k])
            kinds[f"S2_{k}"] = nmos(w, 3, 1, chain[2][k], "DT", chain[2][k - 1])
            swap[f"S1_{k}"] = f"S2_{k}"
        half = half + [f"S1_{k}" for k in range(5, 0, -1)]
        kinds["C"] = nmos(d="TA", **unit)
        centre = ["C"]
    inner = [net for nets in chain.values() for net in nets[1:-1]]
    st.row("n", array(kinds, mirrored(half, swap, centre), nmos(w, 3, 1, "VSS", "VSS", "VSS")),
           tie="VSS", shared=inner)


def steering_row(st):
    unit = dict(w=100, l=1, nf=4, lvt=True)
    st.row("n", [nmos(d="PN", g="VC", s="INUM", **unit), nmos(d="VDD", g="VREF", s="INUM", **unit),
                 nmos(d="VDD", g="VREF", s="IDEN", **unit), nmos(d="PD", g="VC", s="IDEN", **unit)],
           tie="VSS")


def injection_row(st, w, l, straps=False):
    """Injection and X-diode units interleaved, dummies at both ends."""
    unit = dict(w=w, l=l, nf=2, s="VDD")
    kinds = {"I": pmos(d="OUTP", g="X", **unit), "J": pmos(d="OUTN", g="X", **unit),
             "X": pmos(d="X", g="X", **unit)}
    sequence = mirrored(["I", "J", "X", "I", "J", "X", "I"], {"I": "J", "J": "I"})
    st.row("p", array(kinds, sequence, pmos(w, l, 2, "VDD", "VDD", "VDD")), tie="VDD",
           straps=straps)


def scaler_row(st, copies, cascode_w, cascode_nf):
    """Scaler diodes, their mirrors into DT and X, and the MPNO cascode."""
    unit = dict(w=4.3, l=2, nf=1, s="VDD")
    numerator = [pmos(d="PNC", g="PN", **unit)] * (copies // 2)
    denominator = [pmos(d="X", g="PD", **unit)] * (copies // 2)
    st.row("p", numerator + [pmos(d="PN", g="PN", **unit)] + numerator
           + denominator + [pmos(d="PD", g="PD", **unit)] + denominator
           + [pmos(cascode_w, 2, cascode_nf, "DT", "VSS", "PNC")], tie="VDD")


def vga_gs1():
    st = Stack("vga_gs1")

    # tail, replica tail, tail diode, correction tail and its replica in one row
    tail_row(st, 11.5, correction=True)

    # input pair, replica pair and correction pair: two cross-coupled rows
    # The correction units (one pair finger each) sit at the centres, one above the other,
    # so that both have the same neighbours as the pair's units.
    unit = dict(w=40, l=4, nf=2, lvt=True)
    kinds = {"A": nmos(d="OUTN", g="INP", s="T", **unit), "B": nmos(d="OUTP", g="INN", s="T", **unit),
             "P": nmos(d="X", g="INP", s="TR", **unit), "N": nmos(d="X", g="INN", s="TR", **unit),
             "C1": nmos(20, 4, 1, "OUTN", "CORP", "TA", lvt=True),
             "C2": nmos(20, 4, 1, "OUTP", "CORN", "TA", lvt=True)}
    swap = {"A": "B", "B": "A", "P": "N", "N": "P", "C1": "C2", "C2": "C1"}
    sequence = mirrored(["A", "B", "P", "A", "B", "N", "A"], swap, ["C1"])
    dummy = nmos(40, 4, 2, "VSS", "VSS", "VSS", lvt=True)
    st.row("n", array(kinds, sequence, dummy), tie="VSS")
    st.row("n", array(kinds, [swap[k] for k in sequence], dummy), tie="VSS")

    # scaler steering pairs
    steering_row(st)

    # CM sense, interleaved, and the ILREF link
    st.resistors({"RCP": ("OUTP", "VCM", 20), "RCN": ("OUTN", "VCM", 20)}, ["RCP", "RCN"] * 20, 50.0)
    st.resistors({"RL": ("VREF", "ILREF", 1)}, ["RL"], 1.2)

    # diode loads and the replica load in their own p-wells
    load = dict(w=7.75, l=2, nf=1, d="VDD", g="VDD")
    st.wells([("OUTP", [nmos(s="OUTP", **load)] * 2), ("OUTN", [nmos(s="OUTN", **load)] * 2),
              ("VREF", [nmos(s="VREF", **load)])], tie="VDD")

    # injection and X diode interleaved
    injection_row(st, 35.2, 8)

    # scaler diodes, their 14x mirrors and the MPNO cascode
    scaler_row(st, 14, 68.8, 8)

    return st.finish(PORTS["vga_gs1"])


def vga_gs2():
    st = Stack("vga_gs2")

    # tail, replica tail and tail diode in one row
    tail_row(st, 23)

    # input pair and replica pair as in vga_gs1, then their cascodes in the same pattern
    unit = dict(w=11.4, l=0.5, nf=1, lvt=True)
    swap = {"A": "B", "B": "A", "P": "N", "N": "P"}
    sequence = mirrored(["A", "B", "P", "A", "B", "N", "A"], swap)
    crossed = [swap[k] for k in sequence]
    dummy = nmos(11.4, 0.5, 1, "VSS", "VSS", "VSS", lvt=True)
    pair = {"A": nmos(d="D1", g="INP", s="T", **unit), "B": nmos(d="D2", g="INN", s="T", **unit),
            "P": nmos(d="RD1", g="INP", s="TR", **unit), "N": nmos(d="RD2", g="INN", s="TR", **unit)}
    cascode = {"A": nmos(d="OUTN", g="VCAS", s="D1", **unit), "B": nmos(d="OUTP", g="VCAS", s="D2", **unit),
               "P": nmos(d="X", g="VCAS", s="RD1", **unit), "N": nmos(d="X", g="VCAS", s="RD2", **unit)}
    for kinds in (pair, cascode):
        st.row("n", array(kinds, sequence, dummy), tie="VSS")
        st.row("n", array(kinds, crossed, dummy), tie="VSS")

    # scaler steering pairs
    steering_row(st)

    # CM sense and the cascode divider, each pair interleaved; the ILREF link
    st.resistors({"RCP": ("OUTP", "VCM", 10), "RCN": ("OUTN", "VCM", 10)}, ["RCP", "RCN"] * 10, 50.0)
    st.resistors({"RC1": ("VDD", "VCAS", 20), "RC2": ("VCAS", "VREF", 20)}, ["RC1", "RC2"] * 20, 50.0)
    st.resistors({"RL": ("VREF", "ILREF", 1)}, ["RL"], 1.2)

    # diode loads and the replica load in their own p-wells
    load = dict(w=9.05, l=1, nf=1, d="VDD", g="VDD")
    st.wells([("OUTP", [nmos(s="OUTP", **load)] * 2), ("OUTN", [nmos(s="OUTN", **load)] * 2),
              ("VREF", [nmos(8.4, 1, 1, "VDD", "VDD", "VREF")])], tie="VDD")

    # injection and X diode interleaved
    injection_row(st, 56.8, 6, straps=True)

    # scaler diodes, their 28x mirrors and the MPNO cascode
    scaler_row(st, 28, 137.6, 16)

    # VCAS decoupling
    st.capacitor(22.0, "VCAS", "VDD")
    return st.finish(PORTS["vga_gs2"])


PORTS = {
    "vga_gs1": ["INP", "INN", "OUTP", "OUTN", "CORP", "CORN", "INUM", "IDEN", "ILREF", "VC", "VCM",
                "VREF", "VDD", "VSS"],
    "vga_gs2": ["INP", "INN", "OUTP", "OUTN", "INUM", "IDEN", "ILREF", "VC", "VCM", "VREF", "VDD",
                "VSS"],
}

CELLS = {"vga_cmfb": vga_cmfb, "vga_gs1": vga_gs1, "vga_gs2": vga_gs2}


def write(name):
    cell = CELLS[name]()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um -> {out.relative_to(ROOT)}")


SNAPSHOT = """
import sys
import klayout.lay as lay
gds, png, lyp = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
"""


def png(name):
    """Write doc/layout_NAME.png from the GDS with KLayout's Python module."""
    python = os.environ.get("PYTHON_EXE", "python3")
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    out = ROOT / "doc" / f"layout_{name}.png"
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    subprocess.run([python, "-c", SNAPSHOT, str(gds), str(out), str(lyp)], check=True)
    print(f"{name}: {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")


def main(argv):
    names = [a for a in argv if not a.startswith("-")] or list(CELLS)
    for name in names:
        write(name)
        if "--png" in argv:
            png(name)


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
"""Draw meisense's virtual-ground core, vgamp and trimdac, as SKY130 GDS (gdstk).

    python3 layout/vgcore.py --out build/gds            # build/gds/vgamp.gds, build/gds/trimdac.gds
    python3 layout/vgcore.py --out build/gds --cell vgamp

The devices, their sizes and their nets are read from the schematics (cells/vgamp.spice, cells/trimdac.spice);
this file says only where each device stands (FLOORPLAN below) and draws it. Every cell is rows of devices:

- a device is drawn with vertical poly gates (L along x, W along y), nf fingers joined by a poly bar on top whose
  contact is at the left end (gate pad, metal 1), source strips joined by a metal-1 strap above the device and
  drain strips by a strap below it;
- each row has a guard ring (p-tap to VSS for NMOS rows; n-tap in the row's n-well for PMOS rows, on the row's
  body net) and a routing channel above it: one metal-3 track a net, reached from every terminal of the row by a
  straight metal-2 riser at the terminal's x;
- nets that leave a row, and every port, have a metal-4 spine in a column at the left of the cell that joins their
  tracks in every channel; ports are labelled on their spine, in the top cell.

No router, generator library or schematic writer: the rows and their order are the floorplan; every route is
one straight riser, one straight track and one straight spine.
"""
import argparse
import math
import os
import re
import sys

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13), "bound": (235, 4),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# ---- rule-derived constants (um), from the kit's rules as Magic's sky130A tech file states them ----
SD = 0.29          # source/drain strip: licon 0.17 + 0.06 to the diff edge and 0.06 to the gate (licon.11)
LIC = 0.17         # licon and mcon size
LIC_PITCH = 0.34   # licon 0.17 + spacing 0.17
MCON_PITCH = 0.36  # mcon 0.17 + spacing 0.19
ENDCAP = 0.13      # poly past diff (poly.8)
BAR_Y0 = 0.13      # poly bar above the diff: its lower edge
BAR_H = 0.33       # poly bar height: licon 0.17 + 0.08 on both sides (poly encloses a poly licon)
PAD_X = -0.535     # gate pad centre, left of the diff's edge (x = 0)
S_STRAP = (0.65, 0.93)    # source strap above the diff's top (y - w)
D_STRAP = (-0.45, -0.17)  # drain strap below the diff's bottom
RISER_W = 0.28     # metal-2 riser: via2 0.2 + 0.04 a side (via2.4), via1 0.15 + 0.065
TRACK_W = 0.40     # metal-3 track: via2 0.2 + 0.1 a side
TRACK_PITCH = 0.80
SPINE_W = 0.40     # metal-4 spine
SPINE_PITCH = 0.80
DEV_GAP = 1.0      # between device boxes in a row (implants, lvtn, risers)
RING_GAP = 0.60    # ring's inner edge to the nearest device geometry
RING_W = 0.29      # tap ring width
NWELL_ENC = 0.18   # n-well around p-diff and n-tap
IMP_ENC = 0.125    # implant around diff and tap


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    """One flat GDS cell with rectangle, via and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0},{y0}")
        l, d = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))

    def square(self, layer, cx, cy, size):
        cx, cy = snap(cx), snap(cy)   # centre on the grid first, so that a cut keeps its size
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via1(self, cx, cy):
        """via1 with its metal-1 and metal-2 landings (0.055 / 0.085 enclosures)."""
        self.square("via1", cx, cy, 0.15)
        self.rect("m1", cx - 0.16, cy - 0.145, cx + 0.16, cy + 0.145)
        self.rect("m2", cx - 0.14, cy - 0.16, cx + 0.14, cy + 0.16)

    def via2(self, cx, cy):
        self.square("via2", cx, cy, 0.2)
        self.rect("m2", cx - 0.14, cy - 0.185, cx + 0.14, cy + 0.185)
        self.rect("m3", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)

    def via3(self, cx, cy):
        self.square("via3", cx, cy, 0.2)
        self.rect("m3", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        self.rect("m4", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)

    def label(self, layer, text, x, y):
        l, t = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=t))

    def contacts_along(self, layer, x0, x1, y, size, pitch, edge):
        """A row of square cuts centred on y, between x0 and x1 keeping `edge` to both ends."""
        n = max(1, int((x1 - x0 - 2 * edge - size) / pitch + 1e-9) + 1)
        span = (n - 1) * pitch
        start = snap((x0 + x1) / 2 - span / 2)
        for i in range(n):
            self.square(layer, start + i * pitch, y, size)

    def contacts_up(self, layer, x, y0, y1, size, pitch, edge):
        n = max(1, int((y1 - y0 - 2 * edge - size) / pitch + 1e-9) + 1)
        span = (n - 1) * pitch
        start = snap((y0 + y1) / 2 - span / 2)
        for i in range(n):
            self.square(layer, x, start + i * pitch, size)
        return start - size / 2, start + span + size / 2


# ---- devices ----

def mos_box(w, l, nf):
    """Extent of a drawn MOS (origin at the diff's lower-left corner): x0, y0, x1, y1."""
    width = nf * l + (nf + 1) * SD
    return (PAD_X - 0.215, D_STRAP[0], width, w + S_STRAP[1])


def draw_mos(d, x, y, kind, w, l, nf, lvt):
    """Draw a MOS of nf fingers of width w (each) at diff origin (x, y). Returns its terminals:
    {'g': (x, y), 's': (x, y), 'd': (x, y)}, each a via1 landing on that terminal's metal 1."""
    width = nf * l + (nf + 1) * SD
    d.rect("diff", x, y, x + width, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x - IMP_ENC, y - IMP_ENC, x + width + IMP_ENC, y + w + IMP_ENC)
    # gates and the poly bar
    gx = []
    for i in range(nf):
        g0 = x + SD + i * (l + SD)
        gx.append(g0)
        d.rect("poly", g0, y - ENDCAP, g0 + l, y + w + BAR_Y0 + BAR_H)
    d.rect("poly", x + PAD_X - 0.215, y + w + BAR_Y0, gx[-1] + l, y + w + BAR_Y0 + BAR_H)
    if lvt:
        d.rect("lvtn", gx[0] - 0.18, y - 0.18, gx[-1] + l + 0.18, y + w + 0.18)
    # gate pad: licon, npc, li, mcon, metal 1
    pcx, pcy = x + PAD_X, y + w + BAR_Y0 + BAR_H / 2
    d.square("licon", pcx, pcy, LIC)
    d.rect("npc", pcx - 0.185, pcy - 0.185, pcx + 0.185, pcy + 0.185)
    d.rect("li", pcx - 0.165, pcy - 0.09, pcx + 0.165, pcy + 0.09)
    d.square("mcon", pcx, pcy, LIC)
    d.rect("m1", pcx - 0.145, pcy - 0.15, pcx + 0.145, pcy + 0.15)
    # source / drain strips: strip 0, 2, ... source; 1, 3, ... drain
    s_strips, d_strips = [], []
    for j in range(nf + 1):
        sx = x + j * (l + SD)
        cx = sx + SD / 2
        lo, hi = d.contacts_up("licon", cx, y, y + w, LIC, LIC_PITCH, 0.04)
        d.rect("li", cx - 0.085, lo - 0.08, cx + 0.085, hi + 0.08)
        mlo, mhi = d.contacts_up("mcon", cx, lo - 0.08, hi + 0.08, LIC, MCON_PITCH, 0.0)
        if j % 2 == 0:
            d.rect("m1", cx - 0.115, mlo - 0.06, cx + 0.115, y + w + S_STRAP[1])
            s_strips.append(cx)
        else:
            d.rect("m1", cx - 0.115, y + D_STRAP[0], cx + 0.115, mhi + 0.06)
            d_strips.append(cx)
    d.rect("m1", s_strips[0] - 0.16, y + w + S_STRAP[0], max(s_strips[-1], s_strips[0]) + 0.16, y + w + S_STRAP[1])
    d.rect("m1", d_strips[0] - 0.16, y + D_STRAP[0], max(d_strips[-1], d_strips[0]) + 0.16, y + D_STRAP[1])
    return {"g": (pcx, pcy),
            "s": (s_strips[0], y + w + sum(S_STRAP) / 2),
            "d": (d_strips[0], y + sum(D_STRAP) / 2)}


# res_high_po heads (Magic's sky130A generator's geometry): licon 0.19 x 2.0 in a 2.08 poly head
RES_HEAD = 2.08


def res_box(w, lbody, nseg):
    pitch = w + 1.0
    return (-RES_HEAD - 0.5, -0.5, lbody + RES_HEAD + 0.5, (nseg - 1) * pitch + w + 0.5)


def draw_res(d, x, y, w, lbody, nseg):
    """nseg straight res_high_po bodies of lbody each, stacked at a pitch of w + 1, joined in series by metal-1
    jumpers at alternate ends. Origin: the first body's lower-left corner. Returns terminals a and b."""
    pitch = w + 1.0
    ends = []
    for k in range(nseg):
        by = y + k * pitch
        d.rect("poly", x - RES_HEAD, by, x + lbody + RES_HEAD, by + w)
        d.rect("polyres", x, by, x + lbody, by + w)
        cy = by + w / 2
        for hx0 in (x - RES_HEAD, x + lbody):
            hx1 = hx0 + RES_HEAD
            inner = hx0 + RES_HEAD if hx0 < x else hx0
            # licon 0.19 wide, 2.0 long, from the body's end outwards
            if hx0 < x:
                d.rect("licon", inner - 2.0, cy - 0.095, inner, cy + 0.095)
                d.rect("li", inner - RES_HEAD, by, inner + 0.08, by + w)
            else:
                d.rect("licon", inner, cy - 0.095, inner + 2.0, cy + 0.095)
                d.rect("li", inner - 0.08, by, inner + RES_HEAD, by + w)
            d.contacts_along("mcon", hx0, hx1, cy, LIC, MCON_PITCH, 0.12)
            d.rect("m1", hx0 + 0.03, cy - 0.145, hx1 - 0.03, cy + 0.145)
        ends.append(((x - RES_HEAD / 2, cy), (x + lbody + RES_HEAD / 2, cy)))
    # implants and markers over the whole stack
    top = y + (nseg - 1) * pitch + w
    d.rect("rpm", x - RES_HEAD - 0.2, y - max(0.46, (1.27 - w) / 2), x + lbody + RES_HEAD + 0.2,
           top + max(0.46, (1.27 - w) / 2))
    d.rect("psdm", x - RES_HEAD - 0.775, y - 0.775, x + lbody + RES_HEAD + 0.775, top + 0.775)
    d.rect("npc", x - RES_HEAD - 0.095, y - 0.095, x + lbody + RES_HEAD + 0.095, top + 0.095)
    # jumpers: segment k to k+1 on the right when k is even, on the left when odd
    for k in range(nseg - 1):
        side = 1 if k % 2 == 0 else 0
        jx = ends[k][side][0]
        d.rect("m1", jx - 0.5, ends[k][side][1] - 0.145, jx + 0.5, ends[k + 1][side][1] + 0.145)
    a = ends[0][0]
    last_free = 0 if (nseg - 1) % 2 == 1 else 1
    b = ends[-1][last_free]
    if nseg % 2 == 0:   # both terminals on the left: keep their risers apart
        a = (a[0] - 0.6, a[1])
        b = (b[0] + 0.6, b[1])
    return {"a": a, "b": b}


# ---- schematic reading ----

def read_schematic(path):
    """Devices of a leaf subcircuit: name -> dict(kind, nets, params); and its port order."""
    text = open(path).read()
    lines, cur = [], ""
    for raw in text.splitlines():
        s = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()  # ngspice's inline comments: ' ;' and ' $'
        if s.startswith("+"):
            cur += " " + s[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s
    lines.append(cur)
    ports, devs, inside = None, {}, False
    for s in lines:
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            ports, inside = tok[2:], True
            continue
        if tok[0].lower().startswith(".ends"):
            break
        if not inside or not tok[0].lower().startswith("x"):
            continue
        params = dict(t.split("=") for t in tok if "=" in t)
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1]
        nets = pos[:-1]
        p = {k: float(v) for k, v in params.items() if re.match(r"^[-0-9.eE]+$", v)}
        if "fet" in model:
            kind = "n" if "nfet" in model else "p"
            devs[tok[0]] = dict(type="mos", kind=kind, lvt=model.endswith("_lvt"), nets=dict(zip("dgsb", nets)),
                                w=p["w"], l=p["l"], model=model)
        elif "res_high_po" in model:
            wmatch = re.search(r"_(\d)p(\d+)$", model)
            w = float(f"{wmatch.group(1)}.{wmatch.group(2)}") if wmatch else p["w"]
            devs[tok[0]] = dict(type="res", nets=dict(zip("ab", nets[:2])), sub=nets[2], w=w, l=p["l"])
        elif "cap_mim" in model:
            devs[tok[0]] = dict(type="cap", nets=dict(zip("tb", nets)), w=p["w"], l=p["l"])
        else:
            raise SystemExit(f"{path}: {tok[0]}: no drawing for model {model}")
    return ports, devs


# ---- rows, channels and spines ----

class Item:
    """One drawn device (a whole schematic device, a part of one, or a dummy) in a row."""

    def __init__(self, name, dev, w, nf, nets, dummy=False):
        self.name, self.dev, self.w, self.nf, self.nets, self.dummy = name, dev, w, nf, nets, dummy


def parse_entry(entry, devs, row_kind):
    """Floorplan entry -> Item. 'xm1a' (the whole device), 'xmp1/4' (a quarter of it), 'xm1a:2' (two fingers),
    'dummy:xm1a' (a device like xm1a with every terminal on the row's body net)."""
    dummy = entry.startswith("dummy:")
    if dummy:
        entry = entry[len("dummy:"):]
    nf = None
    if ":" in entry:
        entry, nf = entry.split(":")
        nf = int(nf)
    parts = 1
    if "/" in entry:
        entry, parts = entry.split("/")
        parts = int(parts)
    dev = devs[entry]
    if dev["type"] != "mos":
        return Item(entry, dev, None, None, dev["nets"], dummy)
    wtot = dev["w"] / parts
    if nf is None:
        nf = max(1, math.ceil(wtot / 16.0 - 1e-9))   # fingers of at most 16 um: the schematic's widths
    w = snap(wtot / nf)   # on the grid (within 0.1 % of the schematic's width)
    nets = dict(dev["nets"])
    if dummy:
        body = dev["nets"]["b"]
        nets = {"d": body, "g": body, "s": body, "b": body}
    return Item(entry, dev, w, nf, nets, dummy)


def build(cellname, schematic, floorplan):
    ports, devs = read_schematic(schematic)
    d = Drawing(cellname)
    rows = []
    used = {}
    for spec in floorplan:
        kind, body, entries = spec["kind"], spec.get("body"), spec["items"]
        items = [parse_entry(e, devs, kind) for e in entries]
        for it in items:
            if not it.dummy:
                used[it.name] = used.get(it.name, 0) + (it.w * it.nf if it.w else 1)
        rows.append(dict(kind=kind, body=body, items=items, nseg=spec.get("nseg", 1)))
    # every schematic device drawn once in full
    for name, dev in devs.items():
        got = used.get(name, 0)
        want = dev["w"] if dev["type"] == "mos" else 1
        if abs(got - want) > 2e-3 * max(1, want):   # widths on the 5 nm grid
            raise SystemExit(f"{cellname}: {name} drawn {got}, schematic {want}")
    # ---- place rows bottom-up; collect terminals per row ----
    x_left = None
    placed = []   # per row: list of (net, x, y) terminals, ring/channel geometry
    y = 0.0
    spine_nets = set(ports)
    # first pass: row widths to know the spine zone: place after counting spines
    row_terms = []
    for r in rows:
        nets = set()
        for it in r["items"]:
            if it.dev["type"] == "mos":
                nets.update([it.nets["d"], it.nets["g"], it.nets["s"]])
            elif it.dev["type"] == "res":
                nets.update([it.nets["a"], it.nets["b"]])
            else:
                nets.update([it.nets["t"], it.nets["b"]])
        if r["kind"] in "np":
            nets.add(r["body"])
        row_terms.append(nets)
    count = {}
    for nets in row_terms:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    spine_nets |= {n for n, c in count.items() if c > 1}
    order = [p for p in ports if p in spine_nets] + sorted(spine_nets - set(ports))
    spine_x = {n: 0.6 + i * SPINE_PITCH for i, n in enumerate(order)}
    x0 = 0.6 + len(order) * SPINE_PITCH + 1.0
    track_spans = {}   # net -> list of (y of track) for spines
    for r, nets in zip(rows, row_terms):
        if r["kind"] == "cap":
            y = draw_cap_row(d, r, x0, y, spine_x, track_spans)
            continue
        # device boxes
        boxes = []
        for it in r["items"]:
            if it.dev["type"] == "mos":
                boxes.append(mos_box(it.w, it.dev["l"], it.nf))
            else:
                nseg = r.get("nseg", 1)
                boxes.append(res_box(it.dev["w"], (it.dev["l"] - 0.16) / nseg, nseg))
        bot = min(b[1] for b in boxes)
        top = max(b[3] for b in boxes)
        ring_in_y0 = y + RING_W
        dev_y = snap(ring_in_y0 + RING_GAP - bot)
        xcur = x0 + RING_W + RING_GAP + 0.3
        terms = []
        for it, b in zip(r["items"], boxes):
            xo = snap(xcur - b[0])
            if it.dev["type"] == "mos":
                t = draw_mos(d, xo, dev_y, it.dev["kind"], it.w, it.dev["l"], it.nf, it.dev["lvt"])
                for k in "gsd":
                    terms.append((it.nets[k], t[k][0], t[k][1]))
            else:
                nseg = r.get("nseg", 1)
                t = draw_res(d, xo, dev_y, it.dev["w"], (it.dev["l"] - 0.16) / nseg, nseg)
                terms.append((it.nets["a"], t["a"][0], t["a"][1]))
                terms.append((it.nets["b"], t["b"][0], t["b"][1]))
            xcur = xo + b[2] + DEV_GAP
        ring_x0, ring_x1 = x0, xcur - DEV_GAP + RING_GAP + RING_W + 0.3
        ring_y0, ring_y1 = y, dev_y + top + RING_GAP + RING_W
        draw_ring(d, "p" if r["kind"] == "p" else "n", ring_x0, ring_y0, ring_x1, ring_y1, fill=r["kind"] == "res")
        # ring's own riser, at the ring's left side
        terms.append((r["body"], ring_x0 + RING_W / 2 + 0.4, ring_y1 - RING_W / 2))
        # channel above the ring
        ch_nets = sorted({t[0] for t in terms}, key=lambda n: (order.index(n) if n in order else 999, n))
        ch_y0 = ring_y1 + 0.6 + (NWELL_ENC if r["kind"] == "p" else 0)
        track_y = {n: ch_y0 + 0.2 + i * TRACK_PITCH for i, n in enumerate(ch_nets)}
        xs = [t[1] for t in terms]
        if len(set(round(v, 3) for v in xs)) != len(xs):
            raise SystemExit(f"{cellname}: two risers at one x in a row")
        for net, tx, ty in terms:
            d.via1(tx, ty)
            d.rect("m2", tx - RISER_W / 2, ty - 0.16, tx + RISER_W / 2, track_y[net] + 0.2)
            d.via2(tx, track_y[net])
        for net in ch_nets:
            nx = [t[1] for t in terms if t[0] == net]
            lo, hi = min(nx) - 0.2, max(nx) + 0.2
            if net in spine_x:
                lo = spine_x[net] - 0.2
                d.via3(spine_x[net], track_y[net])
                track_spans.setdefault(net, []).append(track_y[net])
            d.rect("m3", lo, track_y[net] - TRACK_W / 2, hi, track_y[net] + TRACK_W / 2)
        y = ch_y0 + len(ch_nets) * TRACK_PITCH + 0.6
    # spines and port labels
    for net, x in spine_x.items():
        ys = track_spans.get(net)
        if not ys:
            raise SystemExit(f"{cellname}: net {net} has a spine but no track")
        ylo, yhi = min(ys) - 0.2, max(ys) + 0.2
        if yhi - ylo < 1.0:
            yhi = ylo + 1.0
        d.rect("m4", x - SPINE_W / 2, ylo, x + SPINE_W / 2, yhi)
        if net in ports:
            d.label("m4", net, x, (ylo + yhi) / 2)
    (bx0, by0), (bx1, by1) = d.cell.bounding_box()
    d.rect("bound", bx0, by0, bx1, by1)
    return d.cell, ports


def draw_ring(d, kind, x0, y0, x1, y1, fill=False):
    """Tap ring: p-tap (VSS) for NMOS rows, n-tap in an n-well for PMOS rows; li and metal 1 over it."""
    imp = "psdm" if kind == "n" else "nsdm"
    for (a0, b0, a1, b1) in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                             (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)):
        d.rect("tap", a0, b0, a1, b1)
        d.rect("li", a0, b0, a1, b1)
        d.rect("m1", a0, b0, a1, b1)
    # implant: a ring of its own around the tap
    d.rect(imp, x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y0 + RING_W + IMP_ENC)
    d.rect(imp, x0 - IMP_ENC, y1 - RING_W - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    d.rect(imp, x0 - IMP_ENC, y0 - IMP_ENC, x0 + RING_W + IMP_ENC, y1 + IMP_ENC)
    d.rect(imp, x1 - RING_W - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    cx = (RING_W) / 2
    # cuts along each side, kept 0.6 from the corners so that two sides' cuts never meet
    for layer, pitch in (("licon", LIC_PITCH), ("mcon", MCON_PITCH)):
        d.contacts_along(layer, x0 + 0.6, x1 - 0.6, y0 + cx, LIC, pitch, 0.0)
        d.contacts_along(layer, x0 + 0.6, x1 - 0.6, y1 - cx, LIC, pitch, 0.0)
        d.contacts_up(layer, x0 + cx, y0 + 0.6, y1 - 0.6, LIC, pitch, 0.0)
        d.contacts_up(layer, x1 - cx, y0 + 0.6, y1 - 0.6, LIC, pitch, 0.0)
    if fill:   # one implant over the whole ring (resistor rows: the bodies' p+ implant merges with it)
        d.rect(imp, x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    if kind == "p":
        d.rect("nwell", x0 - NWELL_ENC, y0 - NWELL_ENC, x1 + NWELL_ENC, y1 + NWELL_ENC)


def draw_cap_row(d, r, x0, y, spine_x, track_spans):
    """A MIM capacitor (cap_mim_m3_1) above the rows: bottom plate (metal 3) to its spine by a metal-3 strip from
    its left edge; top plate (metal 4) by a metal-4 tongue above the bottom plate, via3 to a metal-3 strip."""
    it = r["items"][0]
    w, l = it.dev["w"], it.dev["l"]
    top_net, bot_net = it.nets["t"], it.nets["b"]
    cx0, cy0 = x0 + 2.0, y + 2.0
    # capm w x l, bottom plate 0.2 around it (Magic's generator's geometry)
    d.rect("capm", cx0, cy0, cx0 + w, cy0 + l)
    d.rect("m3", cx0 - 0.2, cy0 - 0.2, cx0 + w + 0.2, cy0 + l + 0.2)
    d.rect("m4", cx0 + 0.195, cy0 + 0.195, cx0 + w - 0.195, cy0 + l - 0.195)
    n = int((w - 0.8 - 0.2) / 0.4) + 1
    for i in range(n):
        for j in range(int((l - 0.8 - 0.2) / 0.4) + 1):
            d.square("via3", cx0 + 0.5 + i * 0.4, cy0 + 0.5 + j * 0.4, 0.2)
    # bottom plate strip to its spine
    by = cy0 + l / 2
    d.rect("m3", spine_x[bot_net] - 0.2, by - 0.2, cx0, by + 0.2)
    d.via3(spine_x[bot_net], by)
    track_spans.setdefault(bot_net, []).append(by)
    # top plate tongue, up past the bottom plate, to a metal-3 strip
    tx = cx0 + w / 2
    ty = cy0 + l + 0.2 + 1.6
    d.rect("m4", tx - 1.0, cy0 + l - 0.5, tx + 1.0, ty + 0.3)
    d.via3(tx, ty)
    d.rect("m3", spine_x[top_net] - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
    d.via3(spine_x[top_net], ty)
    track_spans.setdefault(top_net, []).append(ty)
    return ty + 1.0


# ---- floorplans ----
# Rows bottom to top. kind n: NMOS row in a p-tap ring on body; p: PMOS row in an n-well, n-tap ring on body;
# res: poly resistors (p-tap ring on body, nseg straight bodies a resistor); cap: the MIM above everything.

FLOORPLAN = {}

# vgamp. The input quad is one row A B B A (xm1a, xm2a, xm2b, xm1b: SNS, PWR, PWR, SNS) between dummies, so both
# sides share one centroid (two fingers of 8 um each: the trim replica's finger width, so the LSB's gm ratio holds);
# the folding sources (xmp1, xmp2, in quarters of 19 um) and the NMOS load (xmn1, xmn2, in halves) are
# interdigitated A B A B, with a dummy at each end; the cascoded tail stands next to the quad's row. Fingers are
# at most 16 um wide elsewhere, so the drawn widths are the schematic's (the kit's models move with width). The
# release window's logic stands in two rows above the Miller capacitor, away from the gain nodes' channels.
FLOORPLAN["vgamp"] = [
    dict(kind="n", body="VSS", items=["dummy:xm1a/2", "xm1a:2", "xm2a:2", "xm2b:2", "xm1b:2", "dummy:xm1a/2"]),
    dict(kind="n", body="VSS", items=["xmt1", "xmt2", "xmb0", "xmb1", "xmb3", "xmb6", "xmr3", "xmd6", "xmd5",
                                      "xmd4", "xmd8", "xmi1"]),
    dict(kind="n", body="VSS", items=["dummy:xmn1/2"] + ["xmn1/2", "xmn2/2"] * 2 + ["dummy:xmn1/2"]),
    dict(kind="n", body="VSS", items=["xmn3", "xmn4", "xmabn", "xmon", "xmr5", "xmr6", "xms1", "xms3", "xmo1"]),
    dict(kind="p", body="VDD", items=["dummy:xmp1/4:1"] + ["xmp1/4:1", "xmp2/4:1"] * 4 + ["dummy:xmp1/4:1"]),
    dict(kind="p", body="VDD", items=["xmp3", "xmp4", "xmfp", "xmabp", "xmop", "xmr1", "xmr2"]),
    dict(kind="p", body="VDD", items=["xmb2", "xmb4", "xmb5", "xmr4", "xmcs", "xmcu", "xmi2", "xms2", "xms4",
                                      "xmo2", "xmo3", "xmd1", "xmd2", "xmd3", "xmd7", "xmd9"]),
    dict(kind="p", body="FB", items=["xmfb"]),
    dict(kind="res", body="VSS", nseg=8, items=["xrcp"]),
    dict(kind="cap", items=["xcc"]),
    dict(kind="n", body="VSS", items=["xmw1", "xmw4", "xmw5", "xmw7"]),
    dict(kind="p", body="VDD", items=["xmw2", "xmw3", "xmw6", "xmw8", "xmf2", "xmf1"]),
]


def unit_array(rows=9, cols=9):
    """trimdac's unit array: the 16 reference diodes (xmnd_*) and the 65 unit sinks (xu*_*) on a 9 x 9 grid,
    every group placed in pairs symmetric about the centre (common centroid), the 1-unit bit at the centre, pairs
    dealt to the groups in turn from the centre outwards so that each group spreads over the array; one dummy at
    each end of each row."""
    groups = [("xu1", 2), ("xu2", 4), ("xu3", 8), ("xu4", 16), ("xu5", 32), ("xmnd", 16)]
    c = (rows // 2, cols // 2)
    cells = sorted(((r, k) for r in range(rows) for k in range(cols) if (r, k) != c),
                   key=lambda p: ((p[0] - c[0]) ** 2 + (p[1] - c[1]) ** 2, p))
    pairs, seen = [], set()
    for p in cells:
        if p in seen:
            continue
        q = (2 * c[0] - p[0], 2 * c[1] - p[1])
        seen.update([p, q])
        pairs.append((p, q))
    grid = {c: "xu0_0"}
    left = {g: n // 2 for g, n in groups}
    count = {g: 0 for g, _ in groups}
    # the last pair holds the always-on unit and the centring unit, one at each end of the diagonal
    for p, q in pairs[:-1]:
        # deal to the group furthest behind its share (largest remaining fraction), ties in list order
        g = max((g for g, _ in groups if left[g] > 0), key=lambda g: left[g] / (dict(groups)[g] // 2))
        for cell in (p, q):
            grid[cell] = f"{g}_{count[g]}"
            count[g] += 1
        left[g] -= 1
    p, q = pairs[-1]
    grid[p], grid[q] = "xu6_0", "xu7_0"
    return [dict(kind="n", body="VSS", items=["dummy:xu0_0"] + [grid[(r, k)] for k in range(cols)] + ["dummy:xu0_0"])
            for r in range(rows)]


# trimdac. The replica pair (xmq1, xmq2) is one row A B B A in halves (8 um, the quad's fingers) between dummies; its loads and copies
# (xmla, xmlb, xmca, xmcb) and the bias diodes stand in one PMOS row; the unit array is common-centroid (above).
FLOORPLAN["trimdac"] = [
    dict(kind="n", body="VSS", items=["xsp0", "xsn0", "xsp1", "xsn1", "xsp2", "xsn2", "xsp3", "xsn3", "xsp4",
                                      "xsn4", "xsp5", "xsn5", "xsn6", "xsc7", "xsd7", "xin0", "xin1", "xin2",
                                      "xin3", "xin4", "xin5", "xinc"]),
] + unit_array() + [
    dict(kind="n", body="VSS", items=["xmb0a", "xmb0b", "xmt", "xmna", "xmnc"]),
    dict(kind="n", body="VSS", items=["dummy:xmq1/2", "xmq1/2", "xmq2/2", "xmq2/2", "xmq1/2", "dummy:xmq1/2"]),
    dict(kind="p", body="VDD", items=["xmla", "xmlb", "xmca", "xmcb"]),
    dict(kind="p", body="VDD", items=["xip0", "xip1", "xip2", "xip3", "xip4", "xip5", "xipc"]),
    # the replica step's divider: R_a and R_c as 10 bodies of 38 um each, R_b one, so the ratio is a count of units
    dict(kind="res", body="VSS", nseg=10, items=["xra", "xrc"]),
    dict(kind="res", body="VSS", nseg=1, items=["xrb"]),
]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--schematics", default="cells")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    for name in a.cell or sorted(FLOORPLAN):
        cell, _ = build(name, os.path.join(a.schematics, name + ".spice"), FLOORPLAN[name])
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(os.path.join(a.out, name + ".gds"))
        print(f"{name}: {os.path.join(a.out, name + '.gds')}")


if __name__ == "__main__":
    main()

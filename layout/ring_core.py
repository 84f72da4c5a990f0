#!/usr/bin/env python3
"""ring_core layout: the drawn ring core of majclk on IHP SG13G2 (schematic: cells/ring_core.spice).

    $PYTHON_EXE layout/ring_core.py [OUT.gds]        (default build/layout/ring_core.gds)

Transistors, rppd segments and the MIM come from the kit's PCells (KLayout's Python module, library
SG13_dev); this script places them and draws every wire. Floorplan, top to bottom:

  ring row      replica half stage, stage 0, stage 1, stage 2 on a 14 um pitch. In each stage the
                pmos loads (top), the input pair and the tail (bottom) are stacked on one axis, and the
                op half is the mirror image of the on half. Between loads and pair runs the output bus:
                one Metal2 track a stage output, all six of one length across the three stages, so the
                wrap-around o2 -> stage 0 is no longer than o0 -> stage 1, each track between a vss and
                a vdd shield. Each net drops to its track on Metal3 from its loads' drains down to its
                pair's drains (one vertical of fixed length) and leaves it at the next stage's gate on
                a vertical of fixed length, so every output carries the same metal, the same vias and
                the same crossings whatever its track. Over each stage, its two load MIMs one above
                the other (on below, op above, turned 180 degrees about the bus's centre line), each
                reached from its output's vertical by the same stack and strap in the gap between them.
  amplifier     pmos row (flipped, vdd rail on top), a channel of Metal4 tracks (one a net), nmos row
                (vss rail at the bottom). Every device pin rises (nmos, Metal3) or falls (pmos, Metal5)
                to its net's track; the MIM sits beside the pmos row, the rppd field beside the ring.
  left edge     vdd and vss spines (Metal3) that join the rails, the bus shields and the channel.

Units are um. Layer numbers are the kit's (ihp-sg13g2 layer table).
"""
import os
import sys
import tempfile

import gdstk

# ---------------------------------------------------------------------------------------------
# kit layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}        # VIA[n] joins metal n and n+1
PIN = {n: (METAL[n][0], 2) for n in METAL}                     # MetalN.pin: a port label on it
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
# PCell layers left out of the GDS: text and heat markers, pin shapes without labels, the
# Substrate marker that the pmos PCell leaves on a drain corner
DROP = [(63, 0), (51, 0), (52, 0), (40, 0), (8, 2), (5, 2), (31, 2)]

GRID = 0.005
V = 0.19            # Via1..Via4: 0.19 um square (V1.a, Vn.a)
PAD_W, PAD_H = 0.30, 0.50   # landing pad on Metal2..4 in a via stack: area 0.15 um2 (Mn.d 0.144)
WV = 0.30           # width of a vertical (Metal3/Metal5) or a track (Metal2/Metal4)


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    """The top cell and the few primitives that every wire is made of."""

    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        self.top.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                     (snap(max(x1, x2)), snap(max(y1, y2))),
                                     layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y), pads on the metals between."""
        for n in range(lo, hi):
            self.box(VIA[n], x, y, V, V)
            if lo < n + 1 < hi:
                self.box(METAL[n + 1], x, y, PAD_W, PAD_H)

    def vwire(self, metal, x, y1, y2, w=WV):
        """A vertical wire, 0.2 um past each end point so that it encloses the vias there."""
        self.rect(METAL[metal], x - w / 2, min(y1, y2) - 0.2, x + w / 2, max(y1, y2) + 0.2)

    def hwire(self, metal, y, x1, x2, w=WV):
        self.rect(METAL[metal], min(x1, x2) - 0.2, y - w / 2, max(x1, x2) + 0.2, y + w / 2)

    def label(self, metal, text, x, y):
        self.box(PIN[metal], x, y, 0.2, 0.2)
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[metal][0], texttype=PIN[metal][1]))


# ---------------------------------------------------------------------------------------------
# PCells: made once in KLayout, read back into gdstk
def kit_cells(specs):
    """specs: {key: (pcell, {param: string})} -> {key: gdstk.Cell}, flat, markers dropped."""
    klayout_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(klayout_path, "python"),
                    os.path.join(klayout_path, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    ly = kdb.Layout()
    ly.dbu = 0.001
    names = {}
    for key, (pcell, params) in specs.items():
        cell = ly.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"ring_core.py: the kit has no PCell {pcell}")
        flat = ly.create_cell(f"dev_{key}")
        flat.copy_tree(cell)
        names[key] = flat.name
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "pcells.gds")
        ly.write(path)
        lib = gdstk.read_gds(path, unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    out = {}
    for key, name in names.items():
        c = cells[name].flatten()
        c.filter(DROP, remove=True)
        c.name = f"ring_core_{key}"
        out[key] = c
    return out


# ---------------------------------------------------------------------------------------------
# one MOS device: the PCell plus its gate bar, source bar and drain bar
class Mos:
    """Local frame: Activ from (0, 0) to (W, H); gate fingers leave it at the top (poly to H + 0.18).
    Drawn here: a poly bar over the finger ends with a contact a finger and a Metal1 gate bar
    (y = H + 0.35); the source strips (even) extended down to a Metal1 bar at y = -0.43; a Via1 on each
    drain strip (odd) and a Metal2 bar on them at y = H / 2. Pins (x, y, metal) are where a via stack
    can start: g on the gate bar, s on the source bar at strip 0, d on the drain bar at strip 1."""

    def __init__(self, kind, w, l, ng):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.H = snap(w / ng)
        self.pitch = snap(l + 0.38)           # strip 0.16 + 2 x 0.11 (Cnt.f) + l
        self.W = snap(0.30 + ng * self.pitch)
        self.strips = [snap(0.15 + i * self.pitch) for i in range(ng + 1)]
        self.fingers = [(snap(0.34 + i * self.pitch), snap(0.34 + i * self.pitch + l)) for i in range(ng)]

    def key(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}_ng{self.ng}".replace(".", "p")

    def params(self):
        return (self.kind, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)})


class Placed:
    """A Mos placed at origin (ox, oy), mirrored in x (sx = -1) and/or y (sy = -1)."""

    def __init__(self, d, mos, cell, ox, oy, sx=1, sy=1, gext=None, s_rail=None, s_bar=True):
        self.d, self.m, self.ox, self.oy, self.sx, self.sy = d, mos, ox, oy, sx, sy
        ref = gdstk.Reference(cell, (snap(ox), snap(oy)), rotation=(3.141592653589793 if sx < 0 else 0),
                              x_reflection=(sx * sy < 0))
        d.top.add(ref)
        m, H = mos, mos.H
        # gate: poly bar over the finger ends, one contact per finger, Metal1 bar (to gext if given)
        gx1, gx2 = m.fingers[0][0], m.fingers[-1][1]
        self.r(GATPOLY, gx1 - 0.05, H + 0.15, gx2 + 0.05, H + 0.52)   # 0.07 around the end contacts (Cnt.d)
        for f1, f2 in m.fingers:
            c = (f1 + f2) / 2
            self.r(CONT, c - 0.08, H + 0.27, c + 0.08, H + 0.43)
        self.r(METAL[1], gx1, H + 0.22, max(gx2, (gext + 0.2) if gext is not None else gx2), H + 0.48)
        if mos.kind == "pmos":     # pSD over the gate bar too (the PCell's pSD stops at H + 0.3)
            self.r(PSD, -0.18, H + 0.2, m.W + 0.18, H + 0.6)
        self.gpin = (gext if gext is not None else (m.fingers[0][0] + m.fingers[0][1]) / 2, H + 0.35)
        # source strips down to the source bar
        s_strips = m.strips[0::2]
        if s_bar:
            for x in s_strips:
                self.r(METAL[1], x - 0.08, -0.5, x + 0.08, 0.0)
            self.r(METAL[1], s_strips[0] - 0.2, -0.56, s_strips[-1] + 0.2, -0.30)
        if s_rail is not None:     # source on the row's rail: Metal1 down to it at every source strip
            for x in s_strips:
                self.r(METAL[1], x - 0.15, -0.56, x + 0.15, s_rail)
        self.spin = (s_strips[0], -0.43)
        # drains: Via1 on each drain strip, a Metal2 bar over them (0.5 tall for a single via: Mn.d)
        d_strips = m.strips[1::2]
        for x in d_strips:
            self.r(METAL[1], x - 0.125, H / 2 - 0.175, x + 0.125, H / 2 + 0.175)
            self.r(VIA[1], x - V / 2, H / 2 - V / 2, x + V / 2, H / 2 + V / 2)
        hh = 0.15 if len(d_strips) > 1 else 0.25
        self.r(METAL[2], d_strips[0] - 0.15, H / 2 - hh, d_strips[-1] + 0.15, H / 2 + hh)
        self.dpin = (d_strips[0], H / 2)

    def t(self, x, y):
        return (self.ox + self.sx * x, self.oy + self.sy * y)

    def r(self, layer, x1, y1, x2, y2):
        a, b = self.t(x1, y1), self.t(x2, y2)
        self.d.rect(layer, a[0], a[1], b[0], b[1])

    def pin(self, which):
        """(x, y, metal) of a pin, in the top cell's frame."""
        if which == "g":
            return (*self.t(*self.gpin), 1)
        if which == "s":
            return (*self.t(*self.spin), 1)
        return (*self.t(*self.dpin), 2)


def tap_strip(d, x1, x2, y, ntap):
    """Substrate (ptap: pSD) or well (ntap) tap: Activ 0.4 um tall with contacts, under a Metal1 rail
    0.6 um tall centred at y. Drawn directly (the ntap1 PCell adds nBuLay, which needs 1 um: NBL.a)."""
    d.rect(ACTIV, x1, y - 0.2, x2, y + 0.2)
    d.rect(METAL[1], x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    if not ntap:
        d.rect(PSD, x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    n = int((x2 - x1 - 0.3) / 0.5) + 1
    for i in range(n):
        x = x1 + 0.15 + i * 0.5 + 0.08
        d.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ---------------------------------------------------------------------------------------------
# devices of cells/ring_core.spice (sizes as written there)
N, P = "nmos", "pmos"
STAGE_PAIR = Mos(N, 32, 0.26, 4)     # XMa, XMb, XMri
STAGE_TAIL = Mos(N, 32, 1.0, 8)      # XMt, XMrt
STAGE_LOAD = Mos(P, 12, 0.26, 2)     # XLa..XLd, XMrd, XMrb

# amplifier and swing reference: (name, mos, drain, gate, source); source "vdd"/"vss" = the row's rail.
# Row order: matched devices side by side (XMa1/XMa2, XMqa/XMqb; the follower and sink pairs XMf1/XMs1
# and XMf2/XMs2, XMl1/XMl2, XMnd/XMnc, XMg1-2/XMh1-2, XMqc/XMqd), each next to what it drives.
AMP_P = [("XMpr", Mos(P, 12, 0.5, 2), "pr", "pr", "vdd"),
         ("XMpt", Mos(P, 48, 0.5, 6), "at", "pr", "vdd"),
         ("XMa1", Mos(P, 64, 0.26, 8), "a1", "fr", "at"),
         ("XMa2", Mos(P, 64, 0.26, 8), "vbp", "fs", "at"),
         ("XMpd", Mos(P, 6, 1.0, 1), "pb", "pb", "vdd"),
         ("XMqt", Mos(P, 1.5, 1.0, 1), "qt", "pb", "vdd"),
         ("XMqa", Mos(P, 4, 0.5, 1), "qd", "gw", "qt"),
         ("XMqb", Mos(P, 4, 0.5, 1), "oa", "gx", "qt"),
         ("XMrp", Mos(P, 7, 1.0, 1), "sref", "gm", "vdd")]
AMP_PS = ("XMps", Mos(P, 8, 0.5, 1), "nd", "oa", "xr")     # bulk on its source xr: its own NWell
AMP_N = [("XMf1", Mos(N, 16, 0.26, 2), "vdd", "rep", "fr"),
         ("XMs1", Mos(N, 16, 1.0, 2), "fr", "nd", "vss"),
         ("XMf2", Mos(N, 16, 0.26, 2), "vdd", "sref", "fs"),
         ("XMs2", Mos(N, 16, 1.0, 2), "fs", "nd", "vss"),
         ("XMin", Mos(N, 8, 1.0, 1), "pr", "nd", "vss"),
         ("XMl1", Mos(N, 8, 0.5, 1), "a1", "a1", "vss"),
         ("XMl2", Mos(N, 8, 0.5, 1), "vbp", "a1", "vss"),
         ("XMnd", Mos(N, 8, 1.0, 1), "nd", "nd", "vss"),
         ("XMnc", Mos(N, 8, 1.0, 1), "sref", "nd", "vss"),
         ("XMib", Mos(N, 2, 1.0, 1), "ib", "ib", "vss"),
         ("XMim", Mos(N, 2, 1.0, 1), "pb", "ib", "vss"),
         ("XMg1", Mos(N, 2, 0.26, 1), "vdd", "vsw", "gw"),
         ("XMg2", Mos(N, 0.5, 1.0, 1), "gw", "ib", "vss"),
         ("XMh1", Mos(N, 2, 0.26, 1), "vdd", "xr", "gx"),
         ("XMh2", Mos(N, 0.5, 1.0, 1), "gx", "ib", "vss"),
         ("XMqc", Mos(N, 1, 1.0, 1), "qd", "qd", "vss"),
         ("XMqd", Mos(N, 1, 1.0, 1), "oa", "qd", "vss")]
# rppd as series segments joined in Metal1 (LVS merges them): (name, end a, end b, segments, l each)
RES = [("XRb", "gm", "sref", 4, 18.5),     # 74u
       ("XR1", "vdd", "xr", 6, 24.0),      # 144u
       ("XRa", "vdd", "gm", 12, 24.0)]     # 288u
# amplifier channel, top to bottom: one Metal4 track a net; vdd next to the pmos row, vss next to the
# nmos row, the rest roughly in the order of their pins along the rows
CHANNEL = ["vdd", "rep", "vbp", "fr", "fs", "at", "a1", "pr", "nd", "sref", "pb", "qt", "gw", "gx",
           "qd", "oa", "vsw", "ib", "xr", "gm", "vss"]

# ring geometry (y): tail Activ from 0, pair from PAIR_Y, loads (flipped) Activ top at LOAD_Y
PITCH = 14.0
PAIR_Y = 5.8
LOAD_Y = 30.6
# Output bus, bottom to top: each output between a vss and a vdd shield, so that no output couples
# to another (the p and n of a stage would see twice their coupling in the differential mode).
BUS_ORDER = ["vss", "o0n", "vdd", "o1n", "vss", "o2n", "vdd", "o2p", "vss", "o1p", "vdd", "o0p", "vss",
             "vbp"]
BUS_Y = [15.0 + 0.6 * i for i in range(len(BUS_ORDER))]
BUS = {n: y for n, y in zip(BUS_ORDER, BUS_Y)}           # signals and vbp: their one track
SHIELDS = [(n, y) for n, y in zip(BUS_ORDER, BUS_Y) if n in ("vss", "vdd")]
BUS_TOP = BUS["o0p"]            # every input vertical runs from here to its gate: one length for all
MIM_L = 8.8                     # load MIM of a stage output (cells/ring_core.spice, ring_stage)
MIM_C = (BUS["o0n"] + BUS["o0p"]) / 2      # centre of the gap between a stage's two load MIMs
MIM_GAP = 4.1                   # a strap's TopMetal1 1.74 from the other MIM's (TM1.b 1.64)
RAIL_LO = -1.4                  # rails: Metal1 centred 1.4 um outside the Activ edge (local frame),
RAIL_IN = RAIL_LO + 0.3         # 0.6 um tall: source jogs end on its inner edge
X_VDD, X_VSS, X_VBP = -24.0, -22.6, -21.4     # spines at the left edge, vbp down to the amplifier


def build(out_path):
    specs = {}
    for m in [STAGE_PAIR, STAGE_TAIL, STAGE_LOAD] + [r[1] for r in AMP_P + AMP_N] + [AMP_PS[1]]:
        specs[m.key()] = m.params()
    seg_l = sorted({r[4] for r in RES})
    for l in seg_l:
        specs[f"rppd_{l:g}".replace(".", "p")] = ("rppd", {"w": "0.5u", "l": f"{l:g}u", "b": "0"})
    specs["cmim"] = ("cmim", {"w": "12u", "l": "12u"})
    specs["cmim_load"] = ("cmim", {"w": f"{MIM_L:g}u", "l": f"{MIM_L:g}u"})
    cells = kit_cells(specs)
    d = Drawing("ring_core")

    def place(m, ox, oy, sx=1, sy=1, **kw):
        return Placed(d, m, cells[m.key()], ox, oy, sx, sy, **kw)

    # ================================ ring row ================================
    # One half stage in its own frame (x from the stage's axis, negative = the 'on' half):
    #   XMa (pair, 4 x 8u) Activ -3.46..-0.60; its drain strips at -2.67 and -1.39.
    #   La (diode load) directly above XMa's first drain strip: the output vertical at x = -2.67
    #   lands on La's drain bar, La's gate bar, the bus track and XMa's drain bar.
    #   Lb (bias load, gate vbp) outside La. The input vertical at -1.39 reaches XMa's gate bar.
    #   Tail (8 x 4u, l = 1u) centred on the axis: its drain strips at +-1.38 take t from the pair's
    #   source bar on two mirrored verticals.
    X_ON, X_IN = -2.67, -1.39
    pair_x0 = -3.46
    la_x0 = X_ON - STAGE_LOAD.strips[1]          # La's drain strip on the output vertical
    lb_x0 = la_x0 - STAGE_LOAD.W - 1.0
    tail_x0 = -STAGE_TAIL.W / 2
    assert abs(pair_x0 + STAGE_PAIR.strips[1] - X_ON) < 1e-6
    bus_x = {}                          # net -> list of x where a vertical meets its bus track

    stage_in = {0: ("o2n", "o2p"), 1: ("o0p", "o0n"), 2: ("o1p", "o1n")}   # stage 0 takes o2 crossed
    stage_out = {0: ("o0n", "o0p"), 1: ("o1n", "o1p"), 2: ("o2n", "o2p")}  # (on, op) = (XMa, XMb) drains
    slots = [("rep", -PITCH), (0, 0.0), (1, PITCH), (2, 2 * PITCH)]
    for slot, cx in slots:
        # tail (shared by both halves): gate bar under the vbn line, sources to the vss rail
        place(STAGE_TAIL, cx + tail_x0, 0.0, s_rail=RAIL_IN)
        for f1, f2 in STAGE_TAIL.fingers:        # vbn: Metal2 line over the tail's gate bar
            c = cx + tail_x0 + (f1 + f2) / 2
            d.box(VIA[1], c, STAGE_TAIL.H + 0.35, V, V)
        halves = [(-1, 0)] if slot == "rep" else [(-1, 0), (1, 1)]
        for side, idx in halves:
            # side -1: the on half as drawn; side +1: the op half, mirrored about the stage axis
            def X(x):
                return cx + (x if side < 0 else -x)
            sx = 1 if side < 0 else -1
            place(STAGE_PAIR, X(pair_x0), PAIR_Y, sx=sx)
            place(STAGE_LOAD, X(la_x0), LOAD_Y, sx=sx, sy=-1, s_rail=RAIL_IN)    # flipped: sources up
            place(STAGE_LOAD, X(lb_x0), LOAD_Y, sx=sx, sy=-1, s_rail=RAIL_IN)
            # loads' drains joined on Metal2 (Lb's drain strip to La's)
            y_ld = LOAD_Y - STAGE_LOAD.H / 2
            xa, xb_ = sorted((X(lb_x0 + STAGE_LOAD.strips[1]), X(la_x0 + STAGE_LOAD.strips[1])))
            d.rect(METAL[2], xa - 0.15, y_ld - 0.15, xb_ + 0.15, y_ld + 0.15)
            # Lb's gate to the vbp track: Metal1 down from its gate bar, Via1 onto the track
            xb = X(lb_x0 + STAGE_LOAD.strips[1])
            yg = LOAD_Y - STAGE_LOAD.H - 0.35
            d.rect(METAL[1], xb - 0.15, BUS["vbp"] - 0.2, xb + 0.15, yg)
            d.box(VIA[1], xb, BUS["vbp"], V, V)
            bus_x.setdefault("vbp", []).append(xb)
            # output vertical: loads' drains -> La's gate (diode) -> bus track -> pair drains
            xo = X(X_ON)
            y_pd = PAIR_Y + STAGE_PAIR.H / 2
            d.vwire(3, xo, y_pd, y_ld)
            d.box(VIA[2], xo, y_ld, V, V)
            d.box(VIA[2], xo, y_pd, V, V)
            d.stack(xo, yg, 1, 3)
            # input vertical: from the bus top to the pair's gate bar
            xi = X(X_IN)
            y_pg = PAIR_Y + STAGE_PAIR.H + 0.35
            d.stack(xi, y_pg, 1, 3)
            # t: pair source bar to the tail's drain bar, at the tail's drain strip +-1.38
            xt = X(-STAGE_TAIL.pitch)
            d.stack(xt, PAIR_Y - 0.43, 1, 3)
            d.vwire(3, xt, PAIR_Y - 0.43, STAGE_TAIL.H / 2)
            d.box(VIA[2], xt, STAGE_TAIL.H / 2, V, V)
            if slot == "rep":
                # replica: the input's gate at vdd (vdd shield), its drain rep down to the amplifier
                y_sh = max(y for n, y in SHIELDS if n == "vdd")
                d.vwire(3, xi, y_pg, y_sh)
                d.box(VIA[2], xi, y_sh, V, V)
                rep_x = xo
            else:
                d.vwire(3, xi, y_pg, BUS_TOP)
                out = stage_out[slot][idx]
                inp = stage_in[slot][idx]
                d.box(VIA[2], xo, BUS[out], V, V)
                d.box(VIA[2], xi, BUS[inp], V, V)
                bus_x.setdefault(out, []).append(xo)
                bus_x.setdefault(inp, []).append(xi)
        # the pair's source bars joined across the axis (t), both halves or the replica's one
        if slot != "rep":
            d.rect(METAL[1], cx + pair_x0 + STAGE_PAIR.strips[0] - 0.2, PAIR_Y - 0.56,
                   cx - pair_x0 - STAGE_PAIR.strips[0] + 0.2, PAIR_Y - 0.30)
    ring_x1 = slots[0][1] + lb_x0 - 1.0
    ring_x2 = slots[-1][1] - lb_x0 + 1.0
    # vbn line over all tail gate bars
    d.hwire(2, STAGE_TAIL.H + 0.35, slots[0][1] + tail_x0 + STAGE_TAIL.fingers[0][0],
            slots[-1][1] - tail_x0 - STAGE_TAIL.fingers[0][0])
    d.label(2, "vbn", slots[-1][1], STAGE_TAIL.H + 0.35)
    # rails and taps: vss (substrate) under the tails, vdd (well) over the loads
    y_vss, y_vdd = RAIL_LO, LOAD_Y - RAIL_LO
    tap_strip(d, ring_x1, ring_x2, y_vss, ntap=False)
    tap_strip(d, ring_x1, ring_x2, y_vdd, ntap=True)
    d.rect(METAL[1], X_VSS - 0.4, y_vss - 0.3, ring_x1, y_vss + 0.3)
    d.rect(METAL[1], X_VDD - 0.6, y_vdd - 0.3, ring_x1, y_vdd + 0.3)
    d.rect(NWELL, ring_x1 - 0.5, LOAD_Y - STAGE_LOAD.H - 0.7, ring_x2 + 0.5, y_vdd + 0.5)
    d.label(1, "vdd", ring_x2 - 1.0, y_vdd)
    d.label(1, "vss", ring_x2 - 1.0, y_vss)
    # bus tracks: the six outputs span stage 0's first vertical to stage 2's last (one length);
    # the shields span the whole row to the spines; vbp from its spine vertical to the last bias load
    sig_x1 = min(min(bus_x[n]) for n in BUS if n.startswith("o"))
    sig_x2 = max(max(bus_x[n]) for n in BUS if n.startswith("o"))
    for n, y in BUS.items():
        if n.startswith("o"):
            d.hwire(2, y, sig_x1, sig_x2)
            d.label(2, n, (sig_x1 + sig_x2) / 2, y)
    for n, y in SHIELDS:           # shields: from their spine to past stage 2's last vertical
        d.hwire(2, y, X_VDD if n == "vdd" else X_VSS, sig_x2)
    d.hwire(2, BUS["vbp"], X_VBP, max(bus_x["vbp"]))
    # load MIMs of each stage (XCn on on, XCp on op; bottom plates vss). Two 10 um plates don't fit
    # side by side in the 14 um pitch, so they sit one above the other over their stage (Metal5 and
    # TopMetal1 are free over the ring), centred on its axis: on's below, op's above, the op MIM being
    # the on MIM turned 180 degrees about (stage axis, MIM_C), the bus's centre line. Each output
    # rises from its Metal3 vertical (Via3, Via4) to a Metal5 landing in the gap between the plates,
    # then TopVia1 and a TopMetal1 strap of one length into its own MIM: one stack, one strap for all
    # six. Every Metal3 vertical sees the same plate over it; the bus is mirror-symmetric about MIM_C,
    # so a stage's p and n tracks see the same plate edges. The two bottom plates are one Metal5
    # piece (a strip on the axis across the gap), on the two middle vss shields below it.
    for slot, cx in slots[1:]:
        for side in (-1, 1):                     # -1: on, MIM below; +1: op, MIM above
            edge = MIM_C + side * MIM_GAP / 2    # the MIM's edge facing the gap
            d.top.add(gdstk.Reference(cells["cmim_load"], (snap(cx - MIM_L / 2),
                                                           snap(edge if side > 0 else edge - MIM_L))))
            x, yl = cx - side * X_ON, edge - side * 1.7
            d.stack(x, yl, 3, 5)
            d.box(METAL[5], x, yl, 1.0, 1.0)
            d.box(TOPVIA1, x, yl, 0.42, 0.42)
            d.rect(TOPMETAL1, x - 0.82, edge + side * 0.5, x + 0.82, yl - side * 0.65)
        d.rect(METAL[5], cx - 0.5, MIM_C - MIM_GAP / 2, cx + 0.5, MIM_C + MIM_GAP / 2)
        for n, y in SHIELDS:
            if n == "vss" and abs(y - MIM_C) < 1.5:
                d.stack(cx, y, 2, 5)

    # ================================ amplifier ================================
    tracks = {n: -13.6 - 0.6 * i for i, n in enumerate(CHANNEL)}
    ch_x = {n: [] for n in CHANNEL}

    def drop(x, y, net, metal):
        """A vertical on `metal` (3 from below, 5 from above) from a pin at y to the net's track."""
        d.vwire(metal, x, y, tracks[net])
        d.box(VIA[3 if metal == 3 else 4], x, tracks[net], V, V)
        ch_x[net].append(x)

    def wire_pins(dev, gn, dn, sn, top):
        """A row device's gate and drain (and its source, unless that sits on the rail) up to
        Metal`top` and down onto their nets' tracks; the drain's stack starts on Metal2."""
        for pin, net, bottom in (("g", gn, 1), ("d", dn, 2), ("s", sn, 1)):
            if net is None:
                continue
            px, py, _ = dev.pin(pin)
            d.stack(px, py, bottom, top)
            drop(px, py, net, top)

    x_start = rep_x + 1.3
    # pmos row, flipped (rail on top): Activ tops at P_Y
    P_Y = -4.4
    x = x_start
    nwell_segments = []
    row = AMP_P + [AMP_PS]
    seg_start = x
    for name, m, dn, gn, sn in row:
        if name == "XMps":             # own NWell: 1.8 um (NW.b1) of pwell from the vdd well
            nwell_segments.append((seg_start, x - 0.9, "vdd"))
            x += 3.0
            seg_start = x
        gext = m.W + 0.45
        # a source on vdd jogs to the vdd rail; XMps's source (xr) to its own well's tap rail, and
        # also drops to the xr track below
        dev = place(m, x, P_Y, sy=-1, gext=gext, s_rail=(RAIL_IN if sn == "vdd" or name == "XMps" else None))
        wire_pins(dev, gn, dn, None if sn == "vdd" else sn, 5)
        x += m.W + 1.55     # gate pin 0.45 past the Activ, its Metal1 0.2 more, 0.9 to the next device
    nwell_segments.append((seg_start, x - 0.9, "xr"))
    y_pr = P_Y - RAIL_LO
    p_hmax = max(r[1].H for r in row)
    for x1, x2, net in nwell_segments:
        tap_strip(d, x1, x2 - 0.2, y_pr, ntap=True)
        d.rect(NWELL, x1 - 0.6, P_Y - p_hmax - 0.7, x2 + 0.3, y_pr + 0.5)
    vdd_seg_x2 = nwell_segments[0][1] - 0.2
    d.rect(METAL[1], X_VDD - 0.6, y_pr - 0.3, vdd_seg_x2, y_pr + 0.3)
    p_row_x2 = x
    # nmos row (rail at the bottom): Activ bottoms at N_Y
    N_Y = -34.8
    x = x_start
    for name, m, dn, gn, sn in AMP_N:
        gext = m.W + 0.45
        dev = place(m, x, N_Y, gext=gext, s_rail=(RAIL_IN if sn == "vss" else None))
        wire_pins(dev, gn, dn, None if sn == "vss" else sn, 3)
        x += m.W + 1.55     # gate pin 0.45 past the Activ, its Metal1 0.2 more, 0.9 to the next device
    n_row_x2 = x
    y_nr = N_Y + RAIL_LO
    tap_strip(d, x_start - 0.5, n_row_x2 - 0.5, y_nr, ntap=False)
    d.rect(METAL[1], X_VSS - 0.4, y_nr - 0.3, x_start - 0.5, y_nr + 0.3)

    # rppd field right of the ring row, segment bottoms level, 1.4 um pitch (SalBlock 0.5 um apart,
    # Sal.b 0.42); each resistor has an even number of segments, so both its ends are bottom heads,
    # and they drop to the channel beside the MIM (Rb's and R1's left of it, Ra's two on either side)
    x = ring_x2 + 2.0
    r_bot = 3.5                                  # bottom head's centre
    ends = {}
    for name, na, nb, n, l in RES:
        cell = cells[f"rppd_{l:g}".replace(".", "p")]
        oy = r_bot + 0.28
        xs = []
        for i in range(n):
            d.top.add(gdstk.Reference(cell, (snap(x), snap(oy))))
            xs.append(x)
            x += 1.4
        for i in range(n - 1):             # series joins: tops (0,1), (2,3)...; bottoms (1,2), (3,4)...
            yj = oy + l + 0.28 if i % 2 == 0 else r_bot
            d.rect(METAL[1], xs[i] + 0.02, yj - 0.15, xs[i + 1] + 0.48, yj + 0.15)
        for xe, net in ((xs[0], na), (xs[-1], nb)):
            d.stack(xe + 0.25, r_bot, 1, 3)
            drop(xe + 0.25, r_bot, net, 3)
        ends[name] = (xs[0] + 0.25, xs[-1] + 0.25)
        x += 1.0

    # MIM (XCq: top plate oa, bottom plate vss) right of the pmos row, above the channel, its Metal5
    # plate clear of the resistors' drops
    mx, my = max(p_row_x2 + 1.5, ends["XRa"][0] + 0.15 + 0.3 + 0.6), -10.6
    assert mx + 12.6 + 0.3 < ends["XRa"][1] - 0.15
    d.top.add(gdstk.Reference(cells["cmim"], (snap(mx), snap(my))))
    # oa: TopMetal1 strap out of the top plate to a Metal5 landing under the plate's edge, TopVia1
    d.rect(TOPMETAL1, mx + 5.18, my - 2.35, mx + 6.82, my + 0.5)
    d.box(METAL[5], mx + 6.0, my - 1.7, 1.0, 1.0)
    d.box(TOPVIA1, mx + 6.0, my - 1.7, 0.42, 0.42)
    drop(mx + 6.0, my - 1.7, "oa", 5)
    # vss: the bottom plate (Metal5) down to the vss track
    d.rect(METAL[5], mx + 0.5, my - 0.6, mx + 1.5, my - 0.3)
    drop(mx + 1.0, my - 0.6, "vss", 5)

    # ================================ ring <-> amplifier, spines ================================
    y_bot_ring = PAIR_Y + STAGE_PAIR.H / 2      # rep continues down from the replica's pair drain
    d.vwire(3, rep_x, y_bot_ring, tracks["rep"])
    d.box(VIA[3], rep_x, tracks["rep"], V, V)
    ch_x["rep"].append(rep_x)
    d.vwire(3, X_VBP, BUS["vbp"], tracks["vbp"])
    d.box(VIA[2], X_VBP, BUS["vbp"], V, V)
    d.box(VIA[3], X_VBP, tracks["vbp"], V, V)
    ch_x["vbp"].append(X_VBP)
    # vdd spine: ring vdd rail, vdd shield, amplifier vdd rail, channel vdd track
    d.vwire(3, X_VDD, y_vdd, tracks["vdd"], w=1.0)
    d.stack(X_VDD, y_vdd, 1, 3)
    for n, y in SHIELDS:
        if n == "vdd":
            d.box(VIA[2], X_VDD, y, V, V)
    d.stack(X_VDD, y_pr, 1, 3)
    d.box(VIA[3], X_VDD, tracks["vdd"], V, V)
    ch_x["vdd"].append(X_VDD)
    # vss spine: vss shield, ring vss rail, channel vss track, amplifier vss rail
    d.vwire(3, X_VSS, max(y for n, y in SHIELDS if n == "vss"), y_nr, w=0.6)
    for n, y in SHIELDS:
        if n == "vss":
            d.box(VIA[2], X_VSS, y, V, V)
    d.stack(X_VSS, y_vss, 1, 3)
    d.box(VIA[3], X_VSS, tracks["vss"], V, V)
    d.stack(X_VSS, y_nr, 1, 3)
    ch_x["vss"].append(X_VSS)
    # channel tracks, each from its first vertical to its last
    for n, y in tracks.items():
        xs = ch_x[n]
        if not xs or (len(xs) < 2 and n not in ("vsw", "ib")):
            raise SystemExit(f"ring_core.py: channel net {n} has {len(xs)} connection(s)")
        d.hwire(4, y, min(xs) - (1.5 if n in ("vsw", "ib") else 0), max(xs))
    d.label(4, "ib", min(ch_x["ib"]) - 1.2, tracks["ib"])
    d.label(4, "vsw", min(ch_x["vsw"]) - 1.2, tracks["vsw"])

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    for c in cells.values():
        d.lib.add(c)
    d.lib.write_gds(out_path)
    bb = d.top.bounding_box()
    print(f"ring_core.py: wrote {out_path}, {bb[1][0] - bb[0][0]:.2f} x {bb[1][1] - bb[0][1]:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "layout", "ring_core.gds"))

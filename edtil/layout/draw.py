"""KLayout script: draw one detector (run by edtil.layout under `klayout -zz`).

Input  (-rd spec=FILE.json): the plan of edtil.layout.plan (leaf cells with their devices, the
bank's common-centroid grid, the other capacitors, the ports) plus out_gds / out_json.
Output: the GDS, and a JSON with the bounding box, the area and the RF nets' wire lengths.

Hierarchy: top cell -> leaf cells (one per function: squarer unit, emitter followers with their
sinks, current buffers, loads, CMFB, dump, bank switches, bias, logic, each resistor chain, the
tap strips, the capacitor bank, the other capacitors) -> one cell per device (kit PCell and its
local M1/M2 wiring) -> the kit PCell (library SG13_dev: nmos, pmos, npn13G2, cmim, rppd, rhigh).

Layers, correct by construction:
  * Metal1/Metal2: inside the device cells (source bars, drain bars, gate contacts, via stacks);
  * Metal3, vertical: one riser per device terminal from its via stack up or down to its net's
    track, and one "spine" per net that leaves its row, at an x that no riser of the rows it
    crosses uses (capacitor nets' spines, and those finding no free column, in a band at the
    left edge);
  * Metal4, horizontal: one track per net of the row (left-edge packed) over the row's own
    devices (above the RF core, which has Metal4 of its own), reaching the net's risers and
    spine(s);
  * Metal5 / TopMetal1: the MIM capacitors, which lie over the transistor rows (nothing below
    Metal5 needs Metal5), their plates and their escape wires; a wire drops to its net's spine
    through Via4 - a Metal4 pad - Via3 where no channel track is in the way.
Ports end their spines at the top edge (Metal3 pin 30/2 and label 30/25). Every net is labelled
once on a track (50/25), so LVS reports name the nets.
"""
import json
import math
import sys
import re

import pya

SPEC = json.load(open(spec))  # noqa: F821  (spec is set by klayout -rd)
CELL = SPEC["cell"]

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(CELL)
TARGET = top

L = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "M3pin": (30, 2), "M3lbl": (30, 25), "M1lbl": (8, 25), "M4lbl": (50, 25), "M2lbl": (10, 25), "M5lbl": (67, 25),
    "TM1lbl": (126, 25)}.items()}

G = 0.005  # drawing grid (um)
PITCH = 0.5      # track pitch; spines keep this distance from each other
RW = 0.2         # riser, spine and track width
RISER_CLEAR = 0.45   # spine centre to riser centre, at least (M3 space 0.21 + width 0.2 + margin)
TRACK_BASE = 0.6     # first Metal4 track above a row's bottom (tracks lie over the devices)
ROW_OVERLAP = 0.4    # of a row's top margin (1.0 over its devices) that the next row's tap uses
# Clock wires keep away from signal wires (edtil.circuit.net_classes): a Metal3 spine of a clock
# and one of a signal net stand at least CLK_SEP apart, and a clock's Metal4 track has no signal
# track within CLK_TRACKS tracks of it where their spans (plus CLK_SPAN_MARGIN) overlap
CLK_SEP = 1.5
CLK_TRACKS = 2
CLK_SPAN_MARGIN = 1.0


def snap(v):
    return round(v / G) * G


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or TARGET).shapes(L[layer]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                                   snap(max(x0, x1)), snap(max(y0, y1))))


def via(vlayer, x, y, s=0.19, cell=None):
    x, y = snap(x), snap(y)
    box(vlayer, x - s / 2, y - s / 2, x + s / 2, y + s / 2, cell)


def stack(x, y, frm, to="M3"):
    """Via stack at (x, y) from metal `frm` up to `to`, with intermediate pads that meet min area."""
    order = ["M1", "M2", "M3", "M4", "M5"]
    i, j = order.index(frm), order.index(to)
    lo, hi = min(i, j), max(i, j)
    for k in range(lo, hi):
        via(["V1", "V2", "V3", "V4"][k], x, y)
    for k in range(lo, hi + 1):
        if k in (lo, hi) and order[k] in (frm, to):
            continue
        box(order[k], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def pcell(name, params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH the kit's klayout folder?")
    return c


def shapes_of(cell, layer):
    out = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        if not it.shape().is_text():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def place(c, dx, dy, d, rot=None):
    t = pya.DTrans(rot or pya.DTrans.R0, snap(dx), snap(dy))
    inst = TARGET.insert(pya.DCellInstArray(c.cell_index(), t))
    inst.set_property(1, d["name"])
    return inst


# ---------------------------------------------------------------- device cells
# Each drawer draws one device into TARGET with its block origin at (x, yb) and returns
# (width, terminals [(net, x, y)], height). A terminal is a Via2 landing: the Metal3 riser of
# the tiler starts there.

def mos_block(d, x, yb, tap=True):
    w, l, ng = d["params"]["w"], d["params"]["l"], d["params"]["ng"]
    name = "nmos" if d["kind"] == "nmos" else "pmos"
    c = pcell(name, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    act = shapes_of(c, "Activ")
    ax0 = min(b.left for b in act); ax1 = max(b.right for b in act)
    ay0 = min(b.bottom for b in act); ay1 = max(b.top for b in act)
    gx0 = 0.9  # room left of the device for the gate column
    pm = d["kind"] == "pmos"
    dx, dy = x + gx0 - ax0, yb + (1.9 if pm else 0.9) - ay0
    place(c, dx, dy, d)
    strips = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M1")), key=lambda b: b.left)
    uniq = []
    for b in strips:
        if not uniq or abs(b.left - uniq[-1].left) > 1e-6:
            uniq.append(b)
    strips = uniq
    polys = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "GatPoly")), key=lambda b: b.left)
    A0, A1 = ax0 + dx, ax1 + dx
    B0, B1 = ay0 + dy, ay1 + dy
    dn, gn, sn, _ = d["nodes"]
    s_strips, d_strips = strips[0::2], strips[1::2]
    # source: strips down to a Metal1 bar under the device, out to the right
    ysb = B0 - 0.55
    for s in s_strips:
        box("M1", s.left, ysb, s.right, s.bottom + 0.01)
    xs = A1 + 0.6
    box("M1", s_strips[0].left, ysb, xs + 0.15, ysb + 0.3)
    box("M1", xs - 0.15, ysb, xs + 0.15, ysb + 0.5)
    stack(xs, ysb + 0.25, "M1")
    terms = [(sn, xs, ysb + 0.25)]
    # gate: poly fingers up to a poly bar, contacted left of the device
    pb0 = B1 + 0.25
    pb1 = pb0 + 0.36
    for p in polys:
        box("GatPoly", p.left, p.top - 0.01, p.right, pb1)
    xg = A0 - 0.55
    box("GatPoly", xg - 0.2, pb0, polys[-1].right, pb1)
    yg = (pb0 + pb1) / 2
    box("Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
    box("M1", xg - 0.15, yg - 0.25, xg + 0.15, yg + 0.25)
    stack(xg, yg, "M1")
    terms.append((gn, xg, yg))
    # drain: strips up over the poly bar to a Metal2 bar
    ydv = pb1 + 0.35
    for s in d_strips:
        box("M1", s.left, s.top - 0.01, s.right, ydv + 0.25)
        box("M1", (s.left + s.right) / 2 - 0.15, ydv - 0.25, (s.left + s.right) / 2 + 0.15, ydv + 0.25)
        via("V1", (s.left + s.right) / 2, ydv)
    xd = (d_strips[-1].left + d_strips[-1].right) / 2
    box("M2", (d_strips[0].left + d_strips[0].right) / 2 - 0.15, ydv - 0.25, xd + 0.15, ydv + 0.25)
    via("V2", xd, ydv)
    terms.append((dn, xd, ydv))
    wdt, hgt = xs + 0.6 - x, ydv + 0.4 - yb
    if pm and not tap:
        # NWell continued from the PMOS on the left, whose tap serves both
        box("NWell", x - 0.01, yb + 0.05, x + wdt, yb + hgt + 0.3)
    if pm and tap:
        # own NWell island, tapped to VDD by an n+ tap under the source bar, on its own column
        xn, yn = xs + 0.6, ysb - 0.7
        box("Activ", xn - 0.3, yn - 0.3, xn + 0.3, yn + 0.3)
        box("Cont", xn - 0.08, yn - 0.08, xn + 0.08, yn + 0.08)
        box("M1", xn - 0.15, yn - 0.25, xn + 0.15, yn + 0.25)
        stack(xn, yn, "M1")
        terms.append(("VDD", xn, yn))
        wdt = xn + 0.6 - x
        box("NWell", x, yb + 0.05, x + wdt, yb + hgt + 0.3)
    if d.get("dummy"):
        terms = [("VSS", tx, ty) if n != "VDD" else (n, tx, ty) for n, tx, ty in terms]
    return wdt, terms, hgt


def npn_block(d, x, yb):
    c = pcell("npn13G2", {"Nx": d["params"]["Nx"]})
    bb = c.dbbox()
    dx, dy = x - bb.left + 1.2, yb - bb.bottom
    place(c, dx, dy, d)
    cn, bn, en, _ = d["nodes"]
    m1 = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M1")), key=lambda b: b.bottom)
    m2 = [b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M2")][0]
    bpad, cpad = m1[0], m1[-1]
    xc = cpad.right + 0.9
    yc = (cpad.bottom + cpad.top) / 2
    box("M1", cpad.left, cpad.bottom, xc + 0.15, cpad.top)
    box("M1", xc - 0.15, yc - 0.25, xc + 0.15, yc + 0.25)
    stack(xc, yc, "M1")
    xbs = bpad.left - 0.9
    ybs = (bpad.bottom + bpad.top) / 2
    box("M1", xbs - 0.15, bpad.bottom, bpad.right, bpad.top)
    box("M1", xbs - 0.15, ybs - 0.25, xbs + 0.15, ybs + 0.25)
    stack(xbs, ybs, "M1")
    xe = m2.center().x
    via("V2", xe, m2.center().y)
    terms = [(cn, xc, yc), (bn, xbs, ybs), (en, xe, m2.center().y)]
    return bb.width() + 2.4 + 0.6, terms, bb.height()


RES_PITCH = 1.5


def res_chain(devs, x, yb):
    """A folded poly resistor: its straight segments (the chain the circuit description splits
    it into) stand side by side, joined end to end by Metal1 at alternate ends (a serpentine);
    only the chain's ends (and any node not shared with a neighbour) rise to the channel."""
    terms, x0, hmax = [], x, 0.0
    prev = None          # (pads {"top","bot"}, side of the node shared with this segment, node)
    for i, d in enumerate(devs):
        p = d["params"]
        name = "rppd" if d["kind"] == "res" else "rhigh"
        c = pcell(name, {"w": f"{p['w']}u", "l": f"{p['l']}u", "b": p["b"]})
        bb = c.dbbox()
        dx, dy = x - bb.left + 0.6, yb - bb.bottom + 0.7
        place(c, dx, dy, d)
        pads = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M1")), key=lambda b: b.bottom)
        mine = {"bot": pads[0], "top": pads[-1]}
        n1, n2 = d["nodes"][:2]
        if prev is not None and prev[2] in (n1, n2):
            side = prev[1]
            j = prev[2]
            o = n2 if j == n1 else n1
            where = {side: j, ("top" if side == "bot" else "bot"): o}
            a_, b_ = prev[0][side], mine[side]
            box("M1", a_.left, min(a_.bottom, b_.bottom), b_.right, max(a_.top, b_.top))
        else:
            where = {"top": n1, "bot": n2}
            nxt = devs[i + 1]["nodes"][:2] if i + 1 < len(devs) else []
            if n1 in nxt and n2 not in nxt:
                where = {"bot": n1, "top": n2}
        nxt = devs[i + 1]["nodes"][:2] if i + 1 < len(devs) else []
        shared_next = [sd for sd in ("top", "bot") if where[sd] in nxt and (prev is None or where[sd] != prev[2])]
        for sd in ("top", "bot"):
            n = where[sd]
            if (prev is not None and n == prev[2]) or sd in shared_next:
                continue
            pad = mine[sd]
            cx, cy = pad.center().x, pad.center().y
            if sd == "bot":
                # the lower end leaves sideways, so its riser passes beside the segment's top pad
                cx = pad.center().x + 0.75
                box("M1", pad.left, pad.bottom, cx + 0.15, pad.top)
                box("M1", cx - 0.15, cy - 0.25, cx + 0.15, cy + 0.25)
            stack(cx, cy, "M1")
            terms.append((n, cx, cy))
        prev = (mine, shared_next[0], where[shared_next[0]]) if shared_next else None
        hmax = max(hmax, bb.height() + 0.7)
        x += RES_PITCH
    return x - x0 + 0.6, terms, hmax


BLOCK = {"nmos": mos_block, "pmos": mos_block, "npn": npn_block}

# ---------------------------------------------------------------- the RF core
# One leaf cell for the whole RF path (edtil.layout.core_plan): bottom, row B: the followers at
# the axis, then the level resistors and the CG buffers, P half left, N half mirrored right; above
# it four Metal2 buses (X, sn, sp, Y); above them the squarer devices in one chain and, in one PMOS
# diffusion above it, their gate switches (each squarer gate node is one straight Metal1 strip
# from the switches' shared source up there down to the squarer's gate contact); above the
# switches the gp/gn buses. The emitter sinks stand beside the chain, the gate resistors beyond
# them; the coupling caps lie over everything, their top plates dropping onto gp/gn between them.
# Internal nets use Metal1/Metal2 and short Metal3 verticals that no riser crosses (checked).
CORE = {}
cap_cells = {}


def unit_cell(params):
    key = (params["w"], params["l"])
    if key not in cap_cells:
        cap_cells[key] = pcell("cmim", {"w": f"{params['w']}u", "l": f"{params['l']}u"})
    return cap_cells[key]


CORE_GAP = 0.3
# Arrangement of the core (measured on ed_u2_b4, wire lengths of rf_wire_um): sinks beside the
# chain, the gate resistor beyond them, the level resistor in row B between follower and CG
# buffer: sp 33 um (the emitter nodes cost the most bandwidth per fF), gp 34, X 33, core 52 um
# wide. Gate resistor next to the chain and sinks beyond it: sp 39, gp 24, X 28, 57 um wide.
SINKS_UP = True      # emitter sinks in the upper zone (False: in row B beside the follower)
RL_DOWN = True       # level resistors in row B (False: in the upper zone beyond the gate resistor)
SINKS_NEAR = True    # in the upper zone the sinks next to the chain, the gate resistor beyond
ROW_B = ("q", "rl", "sink", "cg")   # row B from the axis outwards
BUS_P = 0.6      # pitch of the Metal2 buses
BUS_W = 0.2


def _wl(net, v):
    CORE.setdefault("wl", {})
    CORE["wl"][net] = CORE["wl"].get(net, 0.0) + abs(v)


def core_res(devs, crit_side):
    """A folded resistor whose first segment carries the critical end (devs[0] holds the net)
    at crit_side ('bot' or 'top'), the segments side by side going right. Returns (width,
    height, crit pin (x, y), far pin (net, x, y)); pins are Via2 landings."""
    crit = None
    x = 0.0
    shared_side = "top" if crit_side == "bot" else "bot"
    prev_pad = None
    hmax = 0.0
    prev_join = None
    for i, d in enumerate(devs):
        p = d["params"]
        c = pcell("rppd" if d["kind"] == "res" else "rhigh", {"w": f"{p['w']}u", "l": f"{p['l']}u", "b": p["b"]})
        bb = c.dbbox()
        dx, dy = x - bb.left + 0.6, -bb.bottom + 0.7
        place(c, dx, dy, d)
        pads = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M1")), key=lambda b: b.bottom)
        mine = {"bot": pads[0], "top": pads[-1]}
        n1, n2 = d["nodes"][:2]
        if i == 0:
            pad = mine[crit_side]
            crit = (pad.center().x, pad.center().y)
            stack(crit[0], crit[1], "M1")
            join = shared_side
        else:
            j = prev_join
            a_, b_ = prev_pad[j], mine[j]
            box("M1", a_.left, min(a_.bottom, b_.bottom), b_.right, max(a_.top, b_.top))
            join = "top" if j == "bot" else "bot"
        prev_pad, prev_join = mine, join
        hmax = max(hmax, bb.height() + 0.7)
        x += RES_PITCH
    # the far end: the last segment's free side
    last = devs[-1]
    n1, n2 = last["nodes"][:2]
    far_net = n2 if (len(devs) > 1 and n1 in devs[-2]["nodes"][:2]) else n1
    if len(devs) == 1:
        far_net = n2 if n1 == CORE["cur_crit"] else n1
    pad = prev_pad[prev_join]
    far = (far_net, pad.center().x, pad.center().y)
    stack(far[1], far[2], "M1")
    return x + 0.6, hmax, crit, far


def dev_cell(d, name):
    """A device of row B in a cell of its own: (cell, width, height, terms by role)."""
    global TARGET
    c = ly.create_cell(f"{CELL}_rfcore_{name}")
    TARGET = c
    if d["kind"] == "npn":
        w, t, h = npn_block(d, 0.0, 0.0)
        roles = {"c": t[0], "b": t[1], "e": t[2]}
    else:
        w, t, h = mos_block(d, 0.0, 0.0)
        roles = {"s": t[0], "g": t[1], "d": t[2]}
        if len(t) > 3:
            roles["tap"] = t[3]
    bb = c.dbbox()
    return c, w, max(h, bb.top), roles


def rl_cell(devs, name, net):
    """The level resistor as a row-B device: folded, its emitter end (`net`) at the top of the
    segment nearest the axis (the cell is drawn with that segment on its right; the N half is
    mirrored by the caller). Returns (cell, width, height, {"crit": .., "far": ..})."""
    global TARGET
    inner = ly.create_cell(f"{CELL}_rfcore_{name}_seg")
    TARGET = inner
    CORE["cur_crit"] = net
    w, h, crit, far = core_res(devs, "top")
    w = snap(w)
    c = ly.create_cell(f"{CELL}_rfcore_{name}")
    c.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(w, 0.0))))
    roles = {"crit": (net, w - crit[0], crit[1]), "far": (far[0], w - far[1], far[2])}
    return c, w, h, roles


def _internal(role, r):
    """Row-B terminals that land on a core bus (the rest rise to the channel above the core)."""
    return (role == "cg" and r == "s") or (role == "q" and r == "e") or (role == "sink" and r == "d") \
        or (role == "rl" and r == "crit")


def core_chain(chain, dummies, axis, yN, y_bus_min=0.0, avoid=()):
    """Squarer devices and their gate switches; returns geometry for the rest of the core."""
    sw = chain[0]["swl"]
    p = sw["params"]
    pc = pcell("pmos", {"w": f"{p['w']}u", "l": f"{p['l']}u", "ng": 1})
    pact = shapes_of(pc, "Activ")
    pa0 = min(b.left for b in pact); pa1 = max(b.right for b in pact)
    pb0 = min(b.bottom for b in pact); pb1 = max(b.top for b in pact)
    pm1 = sorted({round(b.left, 4): b for b in shapes_of(pc, "M1")}.values(), key=lambda b: b.left)
    pitch = pm1[1].left - pm1[0].left
    spc = pm1[0].center().x - pa0          # strip centre from the Activ's left edge
    ppoly = shapes_of(pc, "GatPoly")[0]
    pgc = ppoly.center().x - pa0
    q = chain[0]["sq"]["params"]
    nc = pcell("nmos", {"w": f"{q['w']}u", "l": f"{q['l']}u", "ng": 1})
    nact = shapes_of(nc, "Activ")
    na0 = min(b.left for b in nact); na1 = max(b.right for b in nact)
    nb0 = min(b.bottom for b in nact); nb1 = max(b.top for b in nact)
    nW = na1 - na0
    nm1 = sorted({round(b.left, 4): b for b in shapes_of(nc, "M1")}.values(), key=lambda b: b.left)
    npoly = shapes_of(nc, "GatPoly")[0]
    ngc = npoly.center().x - na0
    n_m1_top = max(b.top for b in nm1) - nb0
    n_m1_bot = min(b.bottom for b in nm1) - nb0
    n_poly_top = npoly.top - nb0
    n = len(chain)
    nstrips = 2 * n + 1
    Lc = (nstrips - 1) * pitch + (pa1 - pa0 - pitch) if n else 0
    xA0 = snap(axis - Lc / 2)                # PMOS chain Activ left edge
    strip_x = [xA0 + spc + j * pitch for j in range(nstrips)]
    gx = [strip_x[2 * i + 1] for i in range(n)]
    # --- NMOS chain (Activ bottom at yN)
    yc = yN + max(n_poly_top + 0.07 + 0.18, n_m1_top + 0.18 + 0.15)   # gate contact row
    buses = CORE["bus_y"]
    bus_x = CORE["bus_x"]
    lefts = []
    for i, it in enumerate(chain):
        xl = gx[i] - ngc
        lefts.append(xl)
        place(nc, xl - na0, yN - nb0, it["sq"])
        # gate contact above the device
        box("GatPoly", gx[i] - 0.065, yN + n_poly_top - 0.01, gx[i] + 0.065, yc)
        box("GatPoly", gx[i] - 0.18, yc - 0.18, gx[i] + 0.18, yc + 0.18)
        box("Cont", gx[i] - 0.08, yc - 0.08, gx[i] + 0.08, yc + 0.08)
        box("M1", gx[i] - 0.15, yc - 0.15, gx[i] + 0.15, yc + 0.15)
    def down(net, x, ytop):
        yb_ = buses[net]
        box("M1", x - 0.11, yb_ - 0.15, x + 0.11, ytop)
        via("V1", x, yb_)
        bus_x.setdefault(net, []).append(x)
        _wl(net, ytop - yb_)
    for i, it in enumerate(chain):
        xl = lefts[i]
        sl = xl + (nm1[0].center().x - na0)
        sr = xl + (nm1[-1].center().x - na0)
        if i == 0:
            down(it["nl"], sl, yN + n_m1_bot + 0.05)
        if i + 1 < n:
            xr2 = lefts[i + 1] + (nm1[0].center().x - na0)
            if lefts[i + 1] > xl + nW:
                box("Activ", xl + nW - 0.01, yN, lefts[i + 1] + 0.01, yN + (nb1 - nb0 if q["w"] >= 0.3 else 0.3))
            box("M1", sr - 0.08, yN + n_m1_bot, xr2 + 0.08, yN + min(n_m1_top, n_m1_bot + 0.26))
            down(it["nr"], (sr + xr2) / 2, yN + n_m1_bot + 0.05)
        else:
            down(it["nr"], sr, yN + n_m1_bot + 0.05)
    # dummies with their substrate ties (all on VSS), one at each end
    ext = []
    for k, dm in enumerate(dummies):
        if k == 0:
            dl = lefts[0] - 0.23 - nW
        else:
            dl = lefts[-1] + nW + 0.23
        place(nc, dl - na0, yN - nb0, dm)
        gxd = dl + ngc
        box("GatPoly", gxd - 0.065, yN + n_poly_top - 0.01, gxd + 0.065, yc)
        box("GatPoly", gxd - 0.18, yc - 0.18, gxd + 0.18, yc + 0.18)
        box("Cont", gxd - 0.08, yc - 0.08, gxd + 0.08, yc + 0.08)
        sgn = -1 if k == 0 else 1
        outer = dl if k == 0 else dl + nW          # the dummy's outer Activ edge
        s_out = dl + (nm1[0].center().x - na0) if k == 0 else dl + (nm1[-1].center().x - na0)
        s_in = dl + (nm1[-1].center().x - na0) if k == 0 else dl + (nm1[0].center().x - na0)
        tx = outer + sgn * 1.2                       # tie centre (clear of the n+ tie column above)
        # (no substrate tie here: the kit's LVS deck then drops the dummy; the row's tap strip
        # below is within the latch-up distance)
        box("M1", tx - 0.2, yN - 0.45, tx + 0.2, yc + 0.15)
        box("M1", min(tx, s_out) - 0.08, yN + n_m1_bot, max(tx, s_out) + 0.08, yN + n_m1_top)
        box("M1", min(tx, gxd) - 0.15, yc - 0.15, max(tx, gxd) + 0.15, yc + 0.15)
        box("M1", s_in - 0.08, yN - 0.45, s_in + 0.08, yN + n_m1_top)
        box("M1", min(tx, s_in) - 0.08, yN - 0.45, max(tx, s_in) + 0.08, yN - 0.25)
        stack(tx, yN + 0.25, "M1")
        ext.append(("VSS", tx, yN + 0.25))
    xN0 = lefts[0] - 0.23 - nW - 1.6
    xN1 = lefts[-1] + nW + 0.23 + nW + 1.6
    # --- PMOS switch chain
    yP = snap(yc + 0.18 + 0.2 + 0.72 + 0.02 - (pb0 - pb0))
    w_sw = pb1 - pb0
    gate_nets = []
    for k in range(2 * n):
        it = chain[k // 2]
        d = it["swl"] if k % 2 == 0 else it["swr"]
        place(pc, xA0 + k * pitch - pa0, yP - pb0, d)
        gate_nets.append(d["nodes"][1])
    top_net = gate_nets[0]
    others = [g for g in gate_nets if g != top_net]
    bot_net = others[0] if others else None
    if any(g not in (top_net, bot_net) for g in gate_nets):
        raise RuntimeError("rfcore: switch gates on more than two nets")
    poly_t = ppoly.top - pb0 + yP
    poly_b = ppoly.bottom - pb0 + yP
    ybt0, ybt1 = yP + w_sw + 0.36, yP + w_sw + 0.72
    ybb0, ybb1 = yP - 0.72, yP - 0.36
    xA1 = xA0 + Lc
    gxs = [xA0 + pgc + k * pitch for k in range(2 * n)]
    for k, gnet in enumerate(gate_nets):
        if gnet == top_net:
            box("GatPoly", gxs[k] - 0.065, poly_t - 0.01, gxs[k] + 0.065, ybt1)
        else:
            box("GatPoly", gxs[k] - 0.065, ybb0, gxs[k] + 0.065, poly_b + 0.01)
    xpc = xA0 - 0.55                     # top bar contact, left
    tops = [gxs[k] for k in range(2 * n) if gate_nets[k] == top_net]
    box("GatPoly", xpc - 0.2, ybt0, max(tops) + 0.065, ybt1)
    box("Cont", xpc - 0.08, (ybt0 + ybt1) / 2 - 0.08, xpc + 0.08, (ybt0 + ybt1) / 2 + 0.08)
    box("M1", xpc - 0.15, (ybt0 + ybt1) / 2 - 0.25, xpc + 0.15, (ybt0 + ybt1) / 2 + 0.25)
    stack(xpc, (ybt0 + ybt1) / 2, "M1")
    ext.append((top_net, xpc, (ybt0 + ybt1) / 2))
    if bot_net:
        xpb = xA1 + 0.55
        bots = [gxs[k] for k in range(2 * n) if gate_nets[k] == bot_net]
        box("GatPoly", min(bots) - 0.065, ybb0, xpb + 0.2, ybb1)
        yb_ = (ybb0 + ybb1) / 2
        box("Cont", xpb - 0.08, yb_ - 0.08, xpb + 0.08, yb_ + 0.08)
        box("M1", xpb - 0.15, yb_ - 0.25, xpb + 0.15, yb_ + 0.25)
        stack(xpb, yb_, "M1")
        ext.append((bot_net, xpb, yb_))
    # n+ ties at both ends, NWell over all
    for tx in (xA0 - 1.3, xA1 + 1.3):
        ty = yP + w_sw / 2
        box("Activ", tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
        box("Cont", tx - 0.08, ty - 0.08, tx + 0.08, ty + 0.08)
        box("M1", tx - 0.15, ty - 0.25, tx + 0.15, ty + 0.25)
        stack(tx, ty, "M1")
        ext.append(("VDD", tx, ty))
    box("NWell", xA0 - 1.3 - 0.3 - 0.31, yP - 0.31, xA1 + 1.3 + 0.3 + 0.31, yP + w_sw + 0.31)
    # g: the switches' shared source strip straight down to the squarer gate contact
    for i in range(n):
        # minimum-width strip, just reaching into the PCell's source strip
        box("M1", gx[i] - 0.08, yc - 0.1, gx[i] + 0.08, yP + 0.1)
        TARGET.shapes(L["M1lbl"]).insert(pya.DText(chain[i]["sq"]["nodes"][1], pya.DTrans(pya.DVector(snap(gx[i]), snap(yc)))))
        _wl(chain[i]["sq"]["nodes"][1], yP + 0.3 - yc)
    # drains up to the gp/gn buses
    y_top_bus = {}
    dnets = []
    for j in range(0, nstrips, 2):
        k = j // 2
        dnets.append(chain[k]["swl"]["nodes"][0] if k < n else chain[n - 1]["swr"]["nodes"][0])
    names = []
    for dn in dnets:
        if dn not in names:
            names.append(dn)
    yg0 = max(ybt1 + 0.25 + 0.25 + 0.25 + 0.15, y_bus_min)   # clear of the bar contact's Metal2 pad
    yg0 = snap(yg0)
    # the buses cross the emitter sinks beside the chain between their Metal2 (`avoid`)
    while any(a - 0.32 < yg0 + k * BUS_P < b + 0.32 for k in range(2) for a, b in avoid):
        yg0 = snap(yg0 + 0.05)
    for k, dn in enumerate(names):
        y_top_bus[dn] = snap(yg0 + k * BUS_P)
    for idx, j in enumerate(range(0, nstrips, 2)):
        dn = dnets[idx]
        x = strip_x[j]
        yb_ = y_top_bus[dn]
        box("M1", x - 0.08, yP + w_sw - 0.1, x + 0.08, yb_)
        box("M1", x - 0.11, yb_ - 0.15, x + 0.11, yb_ + 0.15)
        via("V1", x, yb_)
        bus_x.setdefault(dn, []).append(x)
        _wl(dn, yb_ - yP - w_sw)
    CORE["top_bus_y"] = y_top_bus
    return {"ext": ext, "x0": min(xN0, xA0 - 1.95), "x1": max(xN1, xA1 + 1.95),
            "ytop": max(y_top_bus.values()) + 0.3, "yP": yP, "xA0": xA0, "xA1": xA1}


def draw_core(leaf):
    """The RF core leaf (see above). Returns [(cell, width, height, terms)]; CORE keeps the
    keep-out for other capacitors, the internal Metal3 columns and the wire lengths."""
    global TARGET
    core = leaf["core"]
    nets = core["nets"]
    CORE.clear()
    CORE["bus_x"] = {}
    cells = {}
    for sd in ("P", "N"):
        s = core[sd]
        # the follower at the axis (its emitter nearest the squarer's source strips), its sinks
        # beside it, the CG buffer outside
        cells[sd] = [("q", dev_cell(s["q"], s["q"]["name"]))]
        if SINKS_UP:
            cells[sd + "sink"] = [dev_cell(x, x["name"]) for x in s["sinks"]]
        else:
            cells[sd] += [("sink", dev_cell(x, x["name"])) for x in s["sinks"]]
            cells[sd + "sink"] = []
        cells[sd] += [("cg", dev_cell(s["cg"], s["cg"]["name"]))]
        if RL_DOWN:
            cells[sd] += [("rl", rl_cell(s["rl"], f"{sd}rl", nets["sp"] if sd == "P" else nets["sn"]))]
        cells[sd] = sorted(cells[sd], key=lambda rc: ROW_B.index(rc[0]))
    cell = ly.create_cell(f"{CELL}_rfcore")
    TARGET = cell
    ext = []          # external terminals (net, x, y)
    m3 = []           # internal Metal3 verticals: (net, x, y_from, y_bus)
    yb = 1.6
    axis = 0.0
    hB = max(c[2] for sd in ("P", "N") for _, c in cells[sd])
    rowB_top = yb + hB
    # X | sn | sp | Y: beyond the squarer chain only sp and X run left (sn, Y right), one empty
    # track apart, so the emitter bus couples little to the CG input bus
    order = [nets["X"], nets["sn"], nets["sp"], nets["Y"]]
    yN = snap(rowB_top + 0.45 + len(order) * BUS_P + 0.3)
    CORE["bus_y"] = {net: snap(yN - 0.75 - k * BUS_P) for k, net in enumerate(order)}
    bus_y = CORE["bus_y"]
    # ---- upper zone: the chain, then the resistors beside it
    # the gp/gn buses pass over the emitter sinks standing beside the chain
    if RL_DOWN:
        # the gate resistor stands next to the chain, the sinks beyond it: the gp/gn buses
        # reach only the chain and the resistors' ends
        avoid = []
        if SINKS_NEAR:
            for sd in ("P", "N"):
                for c, w, h, t in cells[sd + "sink"]:
                    # the sinks stand upside down from yN - 0.5 (see below)
                    avoid += [(yN - 0.5 + h - b.top, yN - 0.5 + h - b.bottom) for b in shapes_of(c, "M2")]
        ch = core_chain(core["chain"], core["dummies"], axis, yN, 0.0, avoid)
    else:
        sink_top = max([yN - 0.5 + c[2] for sd in ("P", "N") for c in cells[sd + "sink"]] + [0.0])
        ch = core_chain(core["chain"], core["dummies"], axis, yN, sink_top + 0.45)
    ext += ch["ext"]
    res_top = []
    for sd, sgn in (("P", -1), ("N", 1)):
        s = core[sd]
        xr = (ch["x0"] - 0.8) if sgn < 0 else (ch["x1"] + 0.8)
        s_net = nets["sp"] if sd == "P" else nets["sn"]
        rkeys = [("rg", "top", nets["gp"] if sd == "P" else nets["gn"])]
        if not RL_DOWN:
            # the gate resistor next to the chain (short gp/gn buses), the level resistor beyond
            rkeys = rkeys + [("rl", "bot", s_net)] if not SINKS_UP else [("rl", "bot", s_net)] + rkeys
        for what in (["res", "sinks"] if RL_DOWN and not SINKS_NEAR else ["sinks", "res"]):
            if what == "sinks":
                # the emitter sinks, upside down (drain at the bottom, over the emitter bus)
                for c, w, h, t in cells[sd + "sink"]:
                    y0 = yN - 0.5
                    if sgn < 0:
                        x0 = xr - w
                        cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x0), snap(y0 + h)))))
                        tr = lambda tx, ty, x0=x0, y0=y0, h=h: (x0 + tx, y0 + h - ty)
                        xr = x0
                    else:
                        x0 = xr + w
                        cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(snap(x0), snap(y0 + h)))))
                        tr = lambda tx, ty, x0=x0, y0=y0, h=h: (x0 - tx, y0 + h - ty)
                        xr = x0
                    for r, (net, tx, ty) in t.items():
                        px, py = tr(tx, ty)
                        if r == "d":
                            m3.append((s_net, px, py, bus_y[s_net]))
                        else:
                            ext.append((net, px, py))
                    res_top.append(y0 + h)
                    xr += sgn * 0.3
                continue
            for key, crit_side, net in rkeys:
                c = ly.create_cell(f"{CELL}_rfcore_{sd}{key}")
                TARGET = c
                CORE["cur_crit"] = net
                w, h, crit, far = core_res(s[key], crit_side)
                TARGET = cell
                y0 = yN - 0.5
                yb_ = CORE["top_bus_y"][net] if key == "rg" else bus_y[net]
                if key == "rg":
                    # the top (gp/gn) end clear of its bus: a Metal3 column of >= 0.7 um
                    y0 = max(y0, yb_ + 0.7 - crit[1])
                x0 = xr
                if sgn < 0:
                    cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(snap(x0), snap(y0)))))
                    tr = lambda tx, ty, x0=x0, y0=y0: (x0 - tx, y0 + ty)
                    xr = x0 - w
                else:
                    cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(snap(x0), snap(y0)))))
                    tr = lambda tx, ty, x0=x0, y0=y0: (x0 + tx, y0 + ty)
                    xr = x0 + w
                cx, cy = tr(*crit)
                fx, fy = tr(far[1], far[2])
                ext.append((far[0], fx, fy))
                m3.append((net, cx, cy, yb_))
                res_top.append(y0 + h)
                xr += sgn * 0.5
    top_y = max([ch["ytop"]] + res_top)
    # ---- coupling caps: the top plate (gp/gn) drops onto its bus between the two caps
    tb = CORE["top_bus_y"]
    cap_boxes, caps = [], []
    dcap = 1.7
    for sd, sgn, net in (("P", -1, nets["gp"]), ("N", 1, nets["gn"])):
        cp = core[sd]["cap"]
        w, l = cp["params"]["w"], cp["params"]["l"]
        xs = axis + sgn * dcap
        ys = tb[net]
        mim_edge = xs + sgn * 1.33
        ox = mim_edge - w if sgn < 0 else mim_edge
        oy = snap(min(max(ys - l / 2, 1.0), top_y - l - 0.6))
        if not (oy + 1.0 <= ys <= oy + l - 1.0):
            oy = snap(ys - l / 2)
        place(unit_cell(cp["params"]), ox, oy, cp)
        cap_boxes.append((ox - 0.6, oy - 0.6, ox + w + 0.6, oy + l + 0.6))
        caps.append((cp, net, ox, oy, w, l))
        if sgn < 0:
            box("TM1", ox + w - 1.5, ys - 0.92, xs + 0.71, ys + 0.92)
        else:
            box("TM1", xs - 0.71, ys - 0.92, ox + 1.5, ys + 0.92)
        via("TV1", xs, ys, 0.42)
        box("M5", xs - 0.33, ys - 0.33, xs + 0.33, ys + 0.33)
        via("V4", xs, ys)
        box("M4", xs - 0.15, ys - 0.25, xs + 0.15, ys + 0.25)
        via("V3", xs, ys)
        box("M3", xs - 0.15, ys - 0.25, xs + 0.15, ys + 0.25)
        via("V2", xs, ys)
        CORE["bus_x"].setdefault(net, []).append(xs)
        m3.append((net, xs, ys - 0.2, ys + 0.2))
    # ---- row B, from the axis outwards, each device shifted until none of its risers meets a
    # riser or an internal Metal3 column of the zone above (mirror-symmetric: both halves avoid
    # the union of the columns and their mirror images)
    forbid = [(n_, x) for n_, x, _ in ext] + [(n_, x) for n_, x, _, _ in m3]
    forbid_m3 = [(n_, x) for n_, x, _, _ in m3]
    xcur = {"P": axis - CORE_GAP, "N": axis + CORE_GAP}

    def clash(xs_, against=None):
        for n1, a in xs_:
            for n2, b in (forbid if against is None else against):
                d_ = abs(a - b)
                if (n1 != n2 and d_ < 0.5) or (n1 == n2 and 1e-3 < d_ < 0.45):
                    return True
        return False
    for k in range(len(cells["P"])):
        (role, (cP, w, h, tP)), (_, (cN, _, _, tN)) = cells["P"][k], cells["N"][k]
        x0 = xcur["P"] - w
        ext_r = [r for r in tP if not _internal(role, r)]
        off = 0.0
        for _ in range(400):
            xa = x0 - off
            xsP = [(tP[r][0], xa + tP[r][1]) for r in ext_r]
            xsN = [(tN[r][0], 2 * axis - xa - tN[r][1]) for r in ext_r]
            tgtP = nets["X"] if role == "cg" else nets["sp"]
            tgtN = nets["Y"] if role == "cg" else nets["sn"]
            inP = [(tgtP, xa + tP[r][1]) for r in tP if r not in ext_r]
            inN = [(tgtN, 2 * axis - xa - tN[r][1]) for r in tN if r not in ext_r]
            if not clash(xsP + xsN) and not clash(inP + inN, forbid_m3):
                break
            off += 0.05
        CORE.setdefault("offsets", []).append((role, round(off, 2)))
        x0 = snap(x0 - off)
        y0 = rowB_top - h
        for sd, c, t in (("P", cP, tP), ("N", cN, tN)):
            if sd == "P":
                cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x0, snap(y0)))))
                tr = lambda tx, ty: (x0 + tx, y0 + ty)
            else:
                xm = 2 * axis - x0
                cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(snap(xm), snap(y0)))))
                tr = lambda tx, ty, xm=xm: (xm - tx, y0 + ty)
            s_net = nets["sp"] if sd == "P" else nets["sn"]
            d_net = nets["X"] if sd == "P" else nets["Y"]
            for r, (net, tx, ty) in t.items():
                px, py = tr(tx, ty)
                if _internal(role, r):
                    tgt = d_net if role == "cg" else s_net
                    m3.append((tgt, px, py, bus_y[tgt]))
                else:
                    ext.append((net, px, py))
        xcur["P"] = x0
    # ---- the bottom plates (the input ports) drop onto their follower's base riser
    for cp, net, ox, oy, w, l in caps:
        pnet = cp["nodes"][0] if cp["nodes"][1] == net else cp["nodes"][1]
        base = [e for e in ext if e[0] == pnet]
        if not base:
            continue
        bx, byy = base[0][1], base[0][2]
        yv = snap(max(oy + 0.8, byy + 0.8))
        via("V3", bx, yv)
        box("M4", bx - 0.15, yv - 0.25, bx + 0.15, yv + 0.25)
        via("V4", bx, yv)
        if not (ox - 0.3 <= bx <= ox + w + 0.3 and oy - 0.3 <= yv <= oy + l + 0.3):
            xa, xb = (bx - 0.3, ox) if bx < ox else (ox + w, bx + 0.3)
            box("M5", xa, yv - 0.3, xb, yv + 0.3)
            cap_boxes.append((xa, yv - 0.3, xb, yv + 0.3))
    # ---- buses (Metal2) and the internal Metal3 verticals onto them
    for net, yb_ in list(bus_y.items()) + list(tb.items()):
        xs = CORE["bus_x"].get(net, []) + [x for (nn, x, y0, y1) in m3 if nn == net and abs(y1 - yb_) < 1e-6]
        if not xs:
            continue
        lo, hi = min(xs), max(xs)
        box("M2", lo - 0.2, yb_ - BUS_W / 2, hi + 0.2, yb_ + BUS_W / 2)
        cell.shapes(L["M2lbl"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap((lo + hi) / 2), snap(yb_)))))
        _wl(net, hi - lo)
    vias_at = {}
    for net, x, y0, y1 in sorted(m3, key=lambda t: t[1]):
        if abs(y1 - y0) > 0.45:
            lo, hi = min(y0, y1), max(y0, y1)
            box("M3", x - 0.1, lo - 0.15, x + 0.1, hi + 0.15)
            _wl(net, hi - lo)
            near = [v for v in vias_at.get((net, y1), []) if abs(v - x) < 0.7]
            if near:
                # a same-net column close by already has its via on this bus: join it in Metal3
                box("M3", min(x, near[0]) - 0.1, y1 - 0.1, max(x, near[0]) + 0.1, y1 + 0.1)
            else:
                via("V2", x, y1)
                vias_at.setdefault((net, y1), []).append(x)
    # same-net columns closer than the Metal3 spacing allows: fill the gap between them
    segs = [(net, x, min(y0, y1) - 0.15, max(y0, y1) + 0.15) for net, x, y0, y1 in m3 if abs(y1 - y0) > 0.45]
    for i, (n1, x1, a1, b1) in enumerate(segs):
        for n2, x2, a2, b2 in segs[i + 1:]:
            if n1 == n2 and 1e-3 < abs(x1 - x2) < 0.7 and max(a1, a2) < min(b1, b2):
                box("M3", min(x1, x2) - 0.1, max(a1, a2), max(x1, x2) + 0.1, min(b1, b2))
    # ---- checks: no riser crosses an internal Metal3 column or another net's riser
    bad = []
    for i, (n1, x1, y1) in enumerate(ext):
        for n2, x2, y2 in ext[i + 1:]:
            if (n1 != n2 and abs(x1 - x2) < 0.5) or (n1 == n2 and 1e-3 < abs(x1 - x2) < 0.45):
                bad.append(f"risers {n1}@({x1:.2f},{y1:.2f}) / {n2}@({x2:.2f},{y2:.2f})")
        for n2, x2, a, b in m3:
            if n1 != n2 and abs(x1 - x2) < 0.5 and y1 < max(a, b) + 0.3:
                bad.append(f"riser {n1}@({x1:.2f},{y1:.2f}) / internal {n2}@{x2:.2f} {a:.2f}..{b:.2f}")
    for i, (n1, x1, a1, b1) in enumerate(m3):
        for n2, x2, a2, b2 in m3[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.5 and min(a1, b1) < max(a2, b2) + 0.3 \
                    and min(a2, b2) < max(a1, b1) + 0.3:
                bad.append(f"internal {n1}@{x1:.2f} / {n2}@{x2:.2f}")
    if bad:
        raise RuntimeError("rfcore: " + "; ".join(bad[:8]))
    # ---- shift everything right of the origin
    bb = cell.dbbox()
    dx = snap(0.3 - bb.left)
    cell.transform(pya.DTrans(pya.DVector(dx, 0.0)))
    ext = [(n_, x + dx, y) for n_, x, y in ext]
    wdt = bb.right + dx + 0.6
    hgt = max(bb.top, top_y) + 0.8
    kx0 = min(b[0] for b in cap_boxes) + dx
    kx1 = max(b[2] for b in cap_boxes) + dx
    ky1 = max(b[3] for b in cap_boxes)
    CORE["keepout"] = (kx0 - 0.6, 0.0, kx1 + 0.6, max(ky1 + 0.6, hgt))
    CORE["block_x"] = sorted({round(x + dx, 3) for _, x, _, _ in m3})
    TARGET = top
    return [(cell, wdt, hgt, ext)]


# ---------------------------------------------------------------- leaf cells
W_MAX = None     # set below: row width


def draw_leaf(leaf, wmax):
    """Draw the RF core, or a resistor chain folded into one or more leaf cells no wider than
    wmax. Returns [(cell, width, height, terms)]. Transistor leaves are drawn device by device
    (leaf_blocks) and cut into parts by the floorplan."""
    global TARGET
    yb = 1.6
    if leaf["kind"] == "core":
        return draw_core(leaf)
    if leaf["kind"] == "res":
        chains = [[]]
        for d in leaf["devices"]:
            chains[-1].append(d)
        cur = ly.create_cell(f"{CELL}_{leaf['name']}")
        TARGET = cur
        # fold a long chain into several side-by-side blocks within wmax
        per = max(1, int((wmax - 1.2) // RES_PITCH))
        devs = leaf["devices"]
        out = []
        for k in range(0, len(devs), per):
            chunk = devs[k:k + per]
            c = cur if k == 0 else ly.create_cell(f"{CELL}_{leaf['name']}_p{k // per}")
            TARGET = c
            wdt, terms, h = res_chain(chunk, 0.0, yb)
            # a split chain: the joint between chunks becomes a net of both parts
            out.append((c, wdt, yb + h + 0.6, terms))
        TARGET = top
        return out
    raise RuntimeError(f"draw_leaf: transistor leaf {leaf['name']} goes through leaf_blocks")


def leaf_blocks(leaf):
    """The devices of a transistor leaf, each drawn once into a cell of its own (a PMOS also in a
    variant without its own NWell tap, for when it shares its left neighbour's). The floorplan
    cuts the leaf into parts (`part_geom`) where its rows need it."""
    global TARGET
    yb = 1.6
    out = []
    for d in leaf["devices"]:
        v = {}
        for tap in ((True, False) if d["kind"] == "pmos" else (True,)):
            dc = ly.create_cell(f"{CELL}_{leaf['name']}_{d['name']}" + ("" if tap else "_s"))
            TARGET = dc
            if d["kind"] == "pmos":
                v[tap] = (dc,) + tuple(mos_block(d, 0.0, yb, tap=tap))
            else:
                v[tap] = (dc,) + tuple(BLOCK[d["kind"]](d, 0.0, yb))
        out.append({"d": d, "v": v, "kind": d["kind"]})
    TARGET = top
    return out


def part_geom(blocks, i, j):
    """Devices i..j-1 of a leaf side by side: (width, height, terms, [(cell, x)]). A PMOS next
    to a PMOS shares its NWell and tap while the tap stays well within the latch-up distance
    (rule LU.a, 20 um) of every P+ diffusion it serves; the first device of a part has its own."""
    x, h, terms, items = 0.0, 0.0, [], []
    prev, last_tap = None, -1e9
    for k in range(i, j):
        b = blocks[k]
        share = b["kind"] == "pmos" and prev == "pmos" and x - last_tap < 8.0
        dc, wdt, t, hh = b["v"][not share]
        if b["kind"] == "pmos" and not share:
            last_tap = x
        prev = b["kind"]
        items.append((dc, x))
        terms += [(n, tx + x, ty) for n, tx, ty in t]
        h = max(h, hh)
        x += wdt
    return x, 1.6 + h + 1.0, terms, items


def sub_part(p, i, j):
    w, h, t, items = part_geom(p["blocks"], i, j)
    return {"cell": None, "w": w, "h": h, "terms": t, "rf": p["rf"], "leaf": p["leaf"],
            "newrow": p["newrow"], "blocks": p["blocks"], "lo": i, "hi": j, "items": items}


def fit_prefix(p, i, avail):
    """The largest j such that devices i..j-1 of p fit into avail (i if none does)."""
    j = i
    while j < p["hi"] and part_geom(p["blocks"], i, j + 1)[0] <= avail:
        j += 1
    return j


def split_to(p, avail):
    """A leaf cut into parts no wider than avail (a device wider than avail stands alone)."""
    out, i = [], p["lo"]
    while i < p["hi"]:
        j = max(fit_prefix(p, i, avail), i + 1)
        out.append(sub_part(p, i, j))
        i = j
    return out


PART_NAMES = {}


def materialize(p):
    """The cell of a part made of device cells (leaf_blocks), created once the floorplan is
    chosen."""
    if p.get("cell") is not None:
        return p["cell"]
    k = PART_NAMES.get(p["leaf"], 0)
    PART_NAMES[p["leaf"]] = k + 1
    c = ly.create_cell(f"{CELL}_{p['leaf']}" + (f"_p{k}" if k else ""))
    for dc, x in p["items"]:
        c.insert(pya.DCellInstArray(dc.cell_index(), pya.DTrans(pya.DVector(snap(x), 0))))
    p["cell"] = c
    return c


MIN_PIECE = 3.0


def eliminate_rows(rows, W, X0):
    """Empty whole rows into the others' free ends: a row goes when each of its parts fits whole
    into another row's free end (no taller than that row) or, when it is a transistor leaf,
    can be cut into pieces that do. Returns the rows left."""
    while True:
        cands = sorted([k for k, r in enumerate(rows) if not r["rf"]],
                       key=lambda k: sum(p["w"] for p, _ in rows[k]["parts"]))
        done = False
        for k in cands:
            victim = rows[k]
            others = [r for kk, r in enumerate(rows) if kk != k]
            slack = {id(r): W - r["w"] for r in others}
            adds = {id(r): [] for r in others}
            ok = True
            for p in sorted([p for p, _ in victim["parts"]], key=lambda p: -p["w"]):
                fit = [r for r in others if p["h"] <= r["h"] + 0.5 and slack[id(r)] >= p["w"]]
                if fit:
                    r = min(fit, key=lambda r: slack[id(r)])
                    adds[id(r)].append(p)
                    slack[id(r)] -= p["w"]
                    continue
                if "blocks" not in p:
                    ok = False
                    break
                i = p["lo"]
                while i < p["hi"]:
                    best = None
                    for r in sorted(others, key=lambda r: -slack[id(r)]):
                        j = fit_prefix(p, i, slack[id(r)])
                        if j > i:
                            q = sub_part(p, i, j)
                            if q["h"] <= r["h"] + 0.5 and (q["w"] >= MIN_PIECE or j == p["hi"]):
                                best = (r, q, j)
                                break
                    if best is None:
                        ok = False
                        break
                    r, q, j = best
                    adds[id(r)].append(q)
                    slack[id(r)] -= q["w"]
                    i = j
                if not ok:
                    break
            if not ok:
                continue
            for r in others:
                for p in adds[id(r)]:
                    r["parts"].append((p, r["w"]))
                    r["w"] += p["w"]
                    r["h"] = max(r["h"], p["h"])
            rows = others
            done = True
            break
        if not done:
            return rows


def tap_strip(length, name):
    """p+ substrate tap strip (VSS) under a row: its own cell; rises at its left end."""
    c = ly.create_cell(name)
    box("Activ", 0.0, 0.3, length, 0.8, c)
    box("M1", 0.0, 0.34, length, 0.76, c)
    xc = 0.3
    while xc + 0.3 < length:
        box("Cont", xc, 0.47, xc + 0.16, 0.63, c)
        xc += 0.6
    box("pSD", -0.15, 0.15, length + 0.15, 0.95, c)
    xt = 0.45
    box("M1", xt - 0.15, 0.34, xt + 0.15, 1.0, c)
    global TARGET
    TARGET = c
    stack(xt, 0.75, "M1")
    TARGET = top
    return c, [("VSS", xt, 0.75)]


# ---------------------------------------------------------------- capacitor arrays geometry
CAP_GAP_X = 0.4 + 1.2        # plate-to-plate space (Metal5) + 2 x the plate's MIM enclosure
WIRE_P = 0.7                 # escape-wire pitch (an island 0.62 high sits on the T wires)
WIRE_P2 = 0.45               # pitch below a B wire (no island beside it)
M5_CLEAR = 0.4               # wire / island to plate


def cap_geom(w, l):
    return {"w": w, "l": l, "pw": w + 1.2, "pl": l + 1.2}


ports = SPEC["ports"]
CLOCKS = set(SPEC.get("clocks", []))
QUIET = set(SPEC.get("quiet", []))
TWIN = {}
for _a, _b in SPEC.get("pairs", []):
    TWIN[_a], TWIN[_b] = _b, _a


def clk_conflict(a, b):
    """A clock net and a signal (or bias) net: their wires may not run side by side."""
    return a not in QUIET and b not in QUIET and ((a in CLOCKS) != (b in CLOCKS))
leaves_spec = SPEC["leaves"]
bank = SPEC["bank"]
misc = SPEC["misc_caps"]

# ---- the capacitor region and the spine band
# The spines of the nets that cross rows, of the ports and of the capacitor nets run in a band
# at the left edge of the block (no devices under it, capacitors over it); a net whose rows
# leave a free column near its terminals gets its spine there instead, beside its devices.
bank_rows = len(bank)
bank_cols = len(bank[0]) if bank else 0
ucap = None
for r in bank:
    for u in r:
        if u:
            ucap = u["params"]
            break
    if ucap:
        break
XM0 = 0.6          # left edge of the capacitor column (over the band)
misc_w = max([c["params"]["w"] for c in misc] + [0]) + 1.2
px_bank = (ucap["w"] + CAP_GAP_X) if ucap else 0
bank_w = (bank_cols + 2) * px_bank if bank else 0
bank_nets = {n for r in bank for u in r if u for n in u["nodes"][:2]}


def plates_of(u):
    """(top-plate net, bottom-plate net), as the plan (and the CDL) have them."""
    return u["top"], u["bot"]


def runs_of(row):
    """Runs of adjacent active capacitors with the same nets: [(units [(u, ox)], top, bot)]."""
    out = []
    for u, ox in row:
        if u.get("dummy"):
            continue
        t, b = plates_of(u)
        if out and out[-1][1] == t and out[-1][2] == b and out[-1][0][-1][1] + px_bank + 0.01 >= ox \
                and out[-1][0][-1][0]["params"] == u["params"]:
            out[-1][0].append((u, ox))
        else:
            out.append(([(u, ox)], t, b))
    return out


def tab_x(units):
    ox = units[0][1]
    w = units[0][0]["params"]["w"]
    return ox + w - 2.2, ox + w - 0.8


def _bisect(xs, v):
    lo, hi = 0, len(xs)
    while lo < hi:
        m = (lo + hi) // 2
        if xs[m] <= v:
            lo = m + 1
        else:
            hi = m
    return lo


def _pack_rows(caps, wmax):
    """Caps (widest first) into rows no wider than wmax, first fit."""
    rows = []
    for u in sorted(caps, key=lambda u: -u["params"]["w"]):
        w = u["params"]["w"]
        for r in rows:
            if r[1] + w + 0.6 <= XM0 + wmax:
                r[0].append((u, r[1]))
                r[1] += w + CAP_GAP_X + 0.4   # the kit's cmim draws TopMetal1 to the MIM edge on some sizes
                break
        else:
            rows.append([[(u, XM0 + 0.6)], XM0 + 0.6 + w + CAP_GAP_X + 0.4])
    return [r[0] for r in rows]


def _row_h(row):
    """A capacitor row's height with its escape wires below (estimate)."""
    l = max(u["params"]["l"] for u, _ in row)
    return 0.6 + (WIRE_P + WIRE_P2) * len(row) + 1.5 + l + 0.6 + M5_CLEAR


def misc_rows(wmax, ko=None):
    """The other capacitors in rows no wider than wmax, widest first in a row (a run's escape tab
    sits at the right end of its first capacitor, so the narrow ones go right). Beside the RF
    core's capacitors (keep-out ko) a row may only reach ko's left edge: of all the ways to choose
    the caps that stand there (the others stand above the keep-out), the one with the lowest top."""
    caps = list(misc)
    if ko is None or not caps:
        return _pack_rows(caps, wmax)
    lim = ko[0] - 0.6 - XM0
    best = None
    n = len(caps)
    for mask in range(1 << min(n, 12)):
        beside = [u for i, u in enumerate(caps) if mask >> i & 1]
        above = [u for i, u in enumerate(caps) if not mask >> i & 1]
        rb = _pack_rows(beside, lim) if beside else []
        if any(x + u["params"]["w"] + 0.6 > XM0 + lim for r in rb for u, x in r):
            continue
        y = 0.3 + sum(_row_h(r) for r in rb)
        if rb and y - _row_h(rb[-1]) >= ko[3]:
            continue                   # a row beside the keep-out must start below its top
        ra = _pack_rows(above, wmax) if above else []
        if ra:
            y = max(y, ko[3] + 0.4) + sum(_row_h(r) for r in ra)
        key = (round(y, 2), len(rb) + len(ra))
        if best is None or key < best[0]:
            best = (key, rb + ra)
    return best[1]


def floorplan(band_w, parts, extra):
    band_x1 = XM0 + band_w
    bank_x0 = XM0 + 2.4            # the left dummies' shorting tabs stay inside the block
    W = max(bank_x0 + bank_w + 0.6, band_x1 + 30.0) + extra
    X0 = band_x1 + 0.6
    parts = [q for p in parts for q in (split_to(p, W - X0) if "blocks" in p else [p])]
    # leaves into rows: the RF leaves first, in order, at the bottom; then the others by height
    rows = []
    for p in [q for q in parts if q["rf"]]:
        if not rows or rows[-1]["w"] + p["w"] > W or not rows[-1]["rf"] or p["newrow"]:
            rows.append({"parts": [], "w": X0, "h": 0.0, "rf": True})
        r = rows[-1]
        r["parts"].append((p, r["w"]))
        r["w"] += p["w"]
        r["h"] = max(r["h"], p["h"])
    rest = sorted([q for q in parts if not q["rf"]], key=lambda q: -q["h"])
    for p in rest:
        for r in rows:
            if r["w"] + p["w"] <= W and p["h"] <= r["h"] + 0.5:
                break
        else:
            r = {"parts": [], "w": X0, "h": 0.0, "rf": False}
            rows.append(r)
        r["parts"].append((p, r["w"]))
        r["w"] += p["w"]
        r["h"] = max(r["h"], p["h"])
    rows = eliminate_rows(rows, W, X0)
    rows = [r for r in rows if r["rf"]] + sorted([r for r in rows if not r["rf"]], key=lambda r: r["h"])
    # the RF core (capacitors over it) goes to the right end of its row, so that the other
    # capacitors find room beside its capacitors over the spine band
    for r in rows:
        cores = [(p, x) for p, x in r["parts"] if p.get("keepout")]
        if cores:
            rest_ = [p for p, x in r["parts"] if not p.get("keepout")]
            xx, placed = X0, []
            for p in rest_:
                placed.append((p, xx))
                xx += p["w"]
            pc = cores[0][0]
            placed.append((pc, max(xx, W - pc["w"])))
            r["parts"] = placed
            r["w"] = max(r["w"], placed[-1][1] + pc["w"])
    ko = None
    for ri, r in enumerate(rows):
        r["terms"] = [("VSS", X0 - 0.6 + 0.45, 0.75)]
        r["block"] = []
        for p, x in r["parts"]:
            r["terms"] += [(n, tx + x, ty) for n, tx, ty in p["terms"]]
            r["block"] += [x + bx for bx in p.get("block_x", [])]
            if p.get("keepout"):
                if ri != 0:
                    raise RuntimeError("the RF core must stand in the bottom row")
                k = p["keepout"]
                ko = (x + k[0], k[1], x + k[2], k[3])
    # capacitor arrays (x plan)
    arrays = []
    if misc:
        arrays.append({"name": "caps", "rows": misc_rows(max(bank_w, 2 * misc_w + 1.0), ko), "xlo": XM0})
    if bank:
        grid = [[None] * (bank_cols + 2)] + [[None] + r + [None] for r in bank] + [[None] * (bank_cols + 2)]
        brow = []
        for r in grid:
            brow.append([(u if u else {"dummy": True, "params": ucap, "name": "DUMMYCAP", "nodes": ["VSS", "VSS"]},
                          bank_x0 + 0.6 + k * px_bank) for k, u in enumerate(r)])
        arrays.append({"name": "bank", "rows": brow, "xlo": bank_x0 + 0.3})
    cap_req = {}
    if bank:
        cap_req[("VSS", "bank")] = [bank_x0 + 0.3, bank_x0 + 0.6 + ucap["w"] - 0.5]
    for a in arrays:
        for row in a["rows"]:
            for units, t, b in runs_of(row):
                for n, xt in zip((t, b), tab_x(units)):
                    lo_hi = cap_req.setdefault((n, a["name"]), [a["xlo"], 1e9])
                    lo_hi[1] = min(lo_hi[1], xt - 0.1)
    # spines (x plan)
    row_nets = []
    for r in rows:
        nets = {}
        for n, cx, _ in r["terms"]:
            nets.setdefault(n, []).append(cx)
        row_nets.append(nets)
    count = {}
    for nets in row_nets:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    cap_nets = {n for n, _ in cap_req}
    spine_nets = [n for n in count if count[n] > 1 or n in ports or n in cap_nets]
    spine_nets += [TWIN[n] for n in spine_nets if n in TWIN and TWIN[n] in count and TWIN[n] not in spine_nets]
    missing = [p for p in ports if p not in count]
    if missing:
        raise RuntimeError(f"ports without a device terminal in the layout: {missing}")
    nrows = len(rows)
    riser_x = [sorted([cx for _, cx, _ in r["terms"]] + r["block"]) for r in rows]
    requests = []
    for n in spine_nets:
        rs = [i for i, nets in enumerate(row_nets) if n in nets]
        xs = sorted(x for i in rs for x in row_nets[i][n])
        mean = xs[len(xs) // 2]
        r0, r1 = min(rs), max(rs)
        if n in ports or n in cap_nets:
            r1 = nrows - 1
        if n in cap_nets:
            r0 = 0
        prio = (0 if n in rf else 1 if n in cap_nets else 2, -(r1 - r0), n)
        reqs = [lohi for (m, _), lohi in cap_req.items() if m == n]
        if not reqs:
            requests.append((prio, n, mean, 0.5, W - 0.5, r0, r1))
        else:
            # capacitor nets: leftmost in the band, so that few tracks (only those of nets
            # whose spine lies further left) pass their drop points
            lo = max(v[0] for v in reqs)
            hi = min(v[1] for v in reqs)
            if lo <= hi - 0.3:
                requests.append(((-1, hi, n), n, lo, lo, hi, r0, r1))
            else:
                for lo, hi in reqs:
                    requests.append(((-1, hi, n), n, lo, lo, hi, r0, r1))
    # complementary clocks: both spines over the union of their rows, the second placed right
    # beside the first
    span = {q[1]: (q[5], q[6]) for q in requests if q[0][0] >= 0}
    for i, q in enumerate(requests):
        t = TWIN.get(q[1])
        if q[0][0] >= 0 and t in span:
            r0, r1 = min(span[t][0], q[5]), max(span[t][1], q[6])
            requests[i] = q[:5] + (r0, r1)
    requests.sort(key=lambda q: q[0])
    order = []
    for q in requests:
        if q in order:
            continue
        order.append(q)
        t = TWIN.get(q[1])
        mate = next((m for m in requests if m[1] == t and m[0][0] >= 0 and q[0][0] >= 0), None)
        if mate is not None and mate not in order:
            order.append(mate)
    requests = order
    spines = []
    cap_zone = [XM0]

    def free_x(x, r0, r1, net):
        if XM0 + 0.3 <= x <= band_x1 - 0.3:
            pass
        else:
            for i in range(r0, r1 + 1):
                xs = riser_x[i]
                k = _bisect(xs, x - RISER_CLEAR)
                if k < len(xs) and xs[k] < x + RISER_CLEAR:
                    return False
        for s in spines:
            if s["r1"] < r0 - 1 or s["r0"] > r1 + 1:
                continue
            d = abs(s["x"] - x)
            if d < PITCH - 1e-6 or (d < CLK_SEP - 1e-6 and clk_conflict(net, s["net"])):
                return False
        return True

    for prio, n, want, lo, hi, r0, r1 in requests:
        if prio[0] >= 0:
            lo = max(lo, cap_zone[0] + PITCH)
            want = max(want, lo)
        mate = next((s for s in spines if s["net"] == TWIN.get(n)), None)
        if mate is not None:
            want = mate["x"] + PITCH
            if not (lo <= want <= hi and free_x(want, r0, r1, n)) and lo <= mate["x"] - PITCH <= hi \
                    and free_x(mate["x"] - PITCH, r0, r1, n):
                want = mate["x"] - PITCH
        best = None
        for k in range(0, 40000):
            for x in ((want + k * G, want - k * G) if k else (want,)):
                x = snap(x)
                if lo <= x <= hi and free_x(x, r0, r1, n):
                    best = x
                    break
            if best is not None or (want + k * G > hi and want - k * G < lo):
                break
        if best is None:
            return None
        spines.append({"net": n, "x": best, "r0": r0, "r1": r1})
        if prio[0] < 0:
            cap_zone[0] = max(cap_zone[0], best)
    if cap_zone[0] > band_x1 - 0.3:
        return None
    return {"rows": rows, "spines": spines, "arrays": arrays, "cap_req": cap_req, "W": W,
            "band": (XM0, band_x1), "bank_x0": bank_x0, "X0": X0, "ko": ko}


rf = SPEC.get("rf_nets", [])
n_guess = len({n for leaf in leaves_spec for d in leaf["devices"] for n in d["nodes"]})
n_cap = len(bank_nets) + len({n for u in misc for n in u["nodes"][:2]}) + 4
band_w = max(n_cap * PITCH + 1.0, round(0.2 * n_guess * PITCH, 1))
wrow = max(bank_w - band_w - 1.0, 40.0)
parts = []
for leaf in leaves_spec:
    if leaf["kind"] == "mos":
        bl = leaf_blocks(leaf)
        parts.append({"blocks": bl, "lo": 0, "hi": len(bl), "rf": leaf["rf"], "leaf": leaf["name"],
                      "newrow": leaf.get("newrow", False)})
        continue
    for c, wdt, h, t in draw_leaf(leaf, wrow - 1.0):
        parts.append({"cell": c, "w": wdt, "h": h, "terms": t, "rf": leaf["rf"], "leaf": leaf["name"],
                      "newrow": leaf.get("newrow", False)})
        if leaf["kind"] == "core":
            parts[-1]["block_x"] = CORE["block_x"]
            parts[-1]["keepout"] = CORE["keepout"]


def estimate(fp):
    """Block area from a floorplan: rows (device zones, channels at ~0.8 track per net) against
    the capacitor arrays (bank over the misc rows)."""
    h = 0.0
    for r in fp["rows"]:
        nets = {n for n, _, _ in r["terms"]}
        nt = math.ceil(0.8 * len(nets)) * PITCH
        if any(p.get("keepout") for p, _ in r["parts"]):
            h += r["h"] + 0.8 + nt
        else:
            h += max(r["h"] - ROW_OVERLAP, TRACK_BASE + nt + 0.3)
    ch = 0.0
    if bank:
        ch += (bank_rows + 2) * (ucap["l"] + 1.2 + 2 * M5_CLEAR + 2.0) + bank_rows * 2 * WIRE_P * bank_cols / 2
    for row in fp["arrays"][0]["rows"] if misc else []:
        ch += max(u["params"]["l"] for u, _ in row) + 1.2 + 4 * WIRE_P * len(row) + 3.0
    return fp["W"] * max(h, ch)


def select():
    """Try a few block widths (and spine-band widths where the spines need more room); keep the
    floorplan whose finished block (rows with their tracks, capacitor arrays) is smallest."""
    global FP
    best = None
    for extra in (0.0, 4.0, 8.0, 12.0, 16.0, 24.0, 32.0, 40.0, 50.0, 60.0, 75.0):
        bw = band_w
        for attempt in range(12):
            fp = floorplan(bw, parts, extra)
            if fp is not None:
                break
            bw += 2.0
        if fp is None:
            continue
        if estimate(fp) > 1.6 * (best[0] if best else 1e12):
            continue
        FP = fp
        h = finish(fp)
        x1 = max(fp["W"], max(r["w"] for r in fp["rows"]))
        a = x1 * h
        if best is None or a < best[0] - 1e-6:
            best = (a, fp, extra, bw)
    if best is None:
        raise RuntimeError("no spine band wide enough")
    return best


def finish(fp):
    """Tracks of every row, the rows' heights and the capacitor arrays' plan for floorplan fp;
    returns the block height. Sets the module's plan globals for drawing."""
    global FP, rows, spines, arrays, cap_req, W, bank_x0, spine_of, track_of, rows_top, m4_blocks, planned, H_top
    FP = fp
    rows, spines, arrays, cap_req, W = fp["rows"], fp["spines"], fp["arrays"], fp["cap_req"], fp["W"]
    bank_x0 = fp["bank_x0"]
    spine_of = {}
    for s in spines:
        spine_of.setdefault(s["net"], []).append(s)
    # ---------------------------------------------------------------- rows: channels, y placement
    y = 0.0
    track_of = {}
    for ri, r in enumerate(rows):
        r["y"] = snap(y)
        # Metal4 tracks: above the RF core (it has Metal4 of its own), over the devices of any
        # other row (they use Metal1-Metal3 only; a riser runs up or down to its track)
        over = not any(p.get("keepout") for p, _ in r["parts"])
        r["y_ch"] = snap(y + (TRACK_BASE if over else r["h"]))
        nets = {}
        for n, cx, _ in r["terms"]:
            lo, hi = nets.get(n, (cx, cx))
            nets[n] = (min(lo, cx), max(hi, cx))
        for n in list(nets):
            lo, hi = nets[n]
            for s in spine_of.get(n, []):
                if s["r0"] <= ri <= s["r1"]:
                    lo, hi = min(lo, s["x"]), max(hi, s["x"])
            nets[n] = (lo, max(hi, lo + 0.6))
        for n in list(nets):
            t = TWIN.get(n)
            if t in nets:
                nets[n] = nets[t] = (min(nets[n][0], nets[t][0]), max(nets[n][1], nets[t][1]))
        r["nets"] = nets
        spans = sorted(((0 if n not in spine_of else 1), lo, hi, n) for n, (lo, hi) in nets.items()
                       if not (TWIN.get(n) in nets and TWIN[n] < n))
        tracks = []       # per track: the (lo, hi, net) spans on it, left to right

        def track_ok(k, lo, hi, n):
            if tracks[k] and not lo - 0.15 > tracks[k][-1][1] + 0.15 + 0.25:
                return False
            m = CLK_SPAN_MARGIN
            for j in range(max(0, k - CLK_TRACKS), min(len(tracks), k + CLK_TRACKS + 1)):
                for a, b, o in tracks[j]:
                    if a - m < hi and lo < b + m and clk_conflict(n, o):
                        return False
            return True

        for _, lo, hi, n in spans:
            # a complementary pair takes two adjacent tracks
            grp = [n] + ([TWIN[n]] if TWIN.get(n) in nets else [])
            def fits(k):
                return all(k + i < len(tracks) and track_ok(k + i, lo, hi, m) for i, m in enumerate(grp))
            k = next((k for k in range(len(tracks)) if fits(k)), None)
            if k is None:
                k = len(tracks)
                while True:
                    while len(tracks) < k + len(grp):
                        tracks.append([])
                    if fits(k):
                        break
                    k += 1
            for i, m in enumerate(grp):
                tracks[k + i].append((lo, hi, m))
                track_of[(ri, m)] = r["y_ch"] + (k + i) * PITCH
        r["ntracks"] = len(tracks)
        if over:
            y = max(r["y"] + r["h"] - ROW_OVERLAP, r["y_ch"] + len(tracks) * PITCH + 0.3)
        else:
            y = r["y_ch"] + len(tracks) * PITCH + 0.8
    rows_top = y

    # ---------------------------------------------------------------- capacitor arrays (y plan)
    # Arrays hang from the top of the block downwards; the block is as tall as the taller of the
    # rows and the capacitor arrays.
    m4_blocks = []   # Metal4 shapes already there: (x0, y0, x1, y1, net)
    for ri, r in enumerate(rows):
        for n, (lo, hi) in r["nets"].items():
            ty = track_of[(ri, n)]
            m4_blocks.append((lo - 0.15, ty - RW / 2, hi + 0.15, ty + RW / 2, n))
    return _finish_caps()


plan_pads = []    # drop pads placed while planning the capacitor arrays: (x0, y0, x1, y1, net)


def pad_free(x, yy, net):
    """May a drop pad (Metal4, 0.26 x 0.6) of `net` sit at (x, yy)? Not within Metal4 spacing of
    any other Metal4 shape, of its own net too (its vias would meet theirs)."""
    p0, q0, p1, q1 = x - 0.13, yy - 0.3, x + 0.13, yy + 0.3
    x0, y0, x1, y1 = p0 - 0.22, q0 - 0.22, p1 + 0.22, q1 + 0.22
    for a0, b0, a1, b1, n in m4_blocks + plan_pads:
        if a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0:
            return False
    return True


def spine_for(net, array):
    ss = spine_of[net]
    if len(ss) == 1:
        return ss[0]
    lo, hi = cap_req[(net, array)]
    for s in ss:
        if lo - 1e-6 <= s["x"] <= hi + 1e-6:
            return s
    return ss[0]


def plan_row(a, row, oy, l):
    """Escape wires of one array row whose MIMs start at oy; returns the item and the lowest y
    the row needs (its wires and TopMetal1 tabs included)."""
    runs = runs_of(row)
    wires = []
    ycur = oy - 0.6 - M5_CLEAR - 0.31 + WIRE_P  # first T wire at plate - clearance - island
    lowest_t = None
    for units, t, b in runs:
        ox = units[0][1]
        for kind, net, xt in zip(("T", "B"), (t, b), tab_x(units)):
            s = spine_for(net, a["name"])
            # below a top-plate wire (its island) the full pitch; below a bottom-plate wire,
            # whose run ends left of the next run's island, the Metal5 pitch will do
            yy = ycur - (WIRE_P if not wires or wires[-1]["kind"] == "T" else WIRE_P2)
            while not pad_free(s["x"], yy, net):
                yy -= G * 4
            ycur = yy
            plan_pads.append((s["x"] - 0.13, snap(yy) - 0.3, s["x"] + 0.13, snap(yy) + 0.3, net))
            wires.append({"kind": kind, "net": net, "x_tab": xt, "y": snap(yy), "spine": s, "ox": ox})
            if kind == "T":
                lowest_t = yy
    bottom = oy - 0.6
    if wires:
        bottom = min(wires[-1]["y"] - 0.1 - M5_CLEAR, (lowest_t if lowest_t is not None else 1e9) - 1.9 + 0.6)
    return {"row": row, "oy": oy, "l": l, "runs": runs, "wires": wires}, bottom


def plan_array(a, y_top):
    """Place the array's rows downwards from y_top; returns the items (top row first) and the
    lowest y used."""
    items = []
    ytop_row = y_top
    for row in a["rows"][::-1]:
        l = max(u["params"]["l"] for u, _ in row)
        it, bottom = plan_row(a, row, snap(ytop_row - 0.6 - l), l)
        items.append(it)
        ytop_row = bottom - M5_CLEAR
    return items, ytop_row


def plan_array_up(a, y_floor):
    """Place the array's rows upwards from y_floor (first row lowest); returns the items and
    the highest y used."""
    items = []
    ko = FP.get("ko") if "FP" in globals() and FP else None
    for row in a["rows"]:
        l = max(u["params"]["l"] for u, _ in row)
        if ko is not None:
            x_hi = max(ox + u["params"]["w"] for u, ox in row) + 0.6
            if x_hi > ko[0]:
                y_floor = max(y_floor, ko[3] + 0.4)
        oy = snap(y_floor + 0.6 + 2 * WIRE_P + 1.5)
        for _ in range(200):
            mark = len(plan_pads)
            it, bottom = plan_row(a, row, oy, l)
            if bottom >= y_floor:
                break
            del plan_pads[mark:]
            oy = snap(oy + max(y_floor - bottom, G * 4))
        items.append(it)
        y_floor = oy + l + 0.6 + M5_CLEAR
    return items, y_floor


def plan_caps(H):
    """Plan both capacitor arrays for a block of height H: (how much taller it must be, plan)."""
    y_cap_top = H - 0.6            # the top dummies short on their left side
    planned = []
    plan_pads.clear()
    low, high = y_cap_top, 0.3
    for a in arrays:
        if a["name"] == "bank":
            items, lowest = plan_array(a, y_cap_top)
            low = min(low, lowest)
        else:
            items, highest = plan_array_up(a, 0.3)
            high = max(high, highest)
        planned.append((a, items))
    # the bank hangs from the top, the other capacitors stand on the bottom: they must not meet
    need = max(0.3 - low if not misc else high + 0.6 - low, high - y_cap_top, 0)
    if FP.get("ko") is not None:
        need = max(need, FP["ko"][3] + 0.6 - low)
    return need, planned


def _finish_caps():
    global planned, H_top
    H_min = snap(max(rows_top, 2.0) + 1.0)
    H_guess = H_min
    for attempt in range(40):
        need, planned = plan_caps(H_guess)
        if need <= 0:
            break
        H_guess = snap(H_guess + need + 0.3)
    # the arrays' escape wires step around the rows' Metal4: the least height may lie lower
    for step in (2.0, 1.0, 0.5, 0.2, 0.1, 0.05):     # steps on the drawing grid
        while H_guess - step >= H_min and plan_caps(snap(H_guess - step))[0] <= 0:
            H_guess = snap(H_guess - step)
    H_guess = snap(H_guess)
    need, planned = plan_caps(H_guess)
    H_top = H_guess
    return H_top


best = select()
FP = best[1]
band_w = best[3]
finish(FP)
for ri, r in enumerate(rows):
    c, _ = tap_strip(max(r["w"] - FP["X0"] + 0.6, 2.0), f"{CELL}_tap{ri}")
    r["tap"] = c

# ---------------------------------------------------------------- draw rows
labelled = set()
for ri, r in enumerate(rows):
    top.insert(pya.DCellInstArray(r["tap"].cell_index(), pya.DTrans(pya.DVector(FP["X0"] - 0.6, r["y"]))))
    for p, x in r["parts"]:
        top.insert(pya.DCellInstArray(materialize(p).cell_index(), pya.DTrans(pya.DVector(snap(x), r["y"]))))
    for n, cx, cy in r["terms"]:
        ty = track_of[(ri, n)]
        cy += r["y"]
        lo_, hi_ = min(cy, ty) - 0.15, max(cy, ty) + 0.15
        if hi_ - lo_ < 0.8:          # Metal3 minimum area (M3.d) on a short riser
            mid = (lo_ + hi_) / 2
            lo_, hi_ = mid - 0.4, mid + 0.4
        box("M3", cx - RW / 2, lo_, cx + RW / 2, hi_)
        via("V3", cx, ty)
    for n, (lo, hi) in r["nets"].items():
        ty = track_of[(ri, n)]
        for s in spine_of.get(n, []):
            if s["r0"] <= ri <= s["r1"]:
                via("V3", s["x"], ty)
        box("M4", lo - 0.15, ty - RW / 2, hi + 0.15, ty + RW / 2)
        if n not in ports and n not in labelled and not re.match(r"^r\w+_\d+$", n):
            labelled.add(n)
            top.shapes(L["M4lbl"]).insert(pya.DText(n, pya.DTrans(pya.DVector(snap(lo), snap(ty)))))

# ---------------------------------------------------------------- draw capacitor arrays
drops = {}      # spine id -> [y]
wire_len = dict(CORE.get("wl", {}))


def dummy_short(ox, oy, w, l, top_row, bottom_row, left_col):
    """A dummy unit's top plate shorted to its bottom plate: a Metal5 tab out of the plate on
    the array's outer side, TopMetal1 from the top plate over it, TopVia1 between them."""
    if top_row or bottom_row:
        xc = ox + w / 2
        if top_row:
            e = (xc - 1.1, oy + l + 0.5, xc + 1.1, oy + l + 3.0)
            tv = (xc, oy + l + 2.2)
            tm = (xc - 0.95, oy + l - 1.0, xc + 0.95, tv[1] + 0.21 + 0.5)
        else:
            e = (xc - 1.1, oy - 3.0, xc + 1.1, oy - 0.5)
            tv = (xc, oy - 2.2)
            tm = (xc - 0.95, tv[1] - 0.21 - 0.5, xc + 0.95, oy + 1.0)
    else:
        yc = oy + l / 2
        if left_col:
            e = (ox - 3.0, yc - 1.1, ox - 0.5, yc + 1.1)
            tv = (ox - 2.2, yc)
            tm = (tv[0] - 0.21 - 0.5, yc - 0.95, ox + 1.0, yc + 0.95)
        else:
            e = (ox + w + 0.5, yc - 1.1, ox + w + 3.0, yc + 1.1)
            tv = (ox + w + 2.2, yc)
            tm = (ox + w - 1.0, yc - 0.95, tv[0] + 0.21 + 0.5, yc + 0.95)
    box("M5", *e)
    box("TM1", *tm)
    via("TV1", tv[0], tv[1], 0.42)


def dummy_ring(items):
    """TopMetal1 straps joining the dummy units around the bank into one net, tied to VSS by a
    drop from a left-column dummy onto the VSS spine that runs under it."""
    grid = [[(u, ox, it["oy"]) for u, ox in it["row"]] for it in items]
    ring = []
    R, C = len(grid), len(grid[0])
    for r in range(R):
        for c in range(C):
            if grid[r][c][0].get("dummy"):
                ring.append((r, c))
    ring = set(ring)
    for r, c in ring:
        u, ox, oy = grid[r][c]
        w, l = u["params"]["w"], u["params"]["l"]
        if (r, c + 1) in ring and (r in (0, R - 1)):
            _, ox2, oy2 = grid[r][c + 1]
            box("TM1", ox + w - 1.0, oy + l / 2 - 1.0, ox2 + 1.0, oy + l / 2 + 1.0)
        if (r + 1, c) in ring and c in (0, C - 1):
            _, ox2, oy2 = grid[r + 1][c]
            box("TM1", ox + w / 2 - 1.0, oy2 + l - 1.0, ox + w / 2 + 1.0, oy + 1.0)
    s = spine_for("VSS", "bank") if ("VSS", "bank") in cap_req else None
    if s is None:
        return None
    for r in range(R):
        u, ox, oy = grid[r][0]
        l = u["params"]["l"]
        yy = oy + 0.5
        while yy < oy + l - 0.5:
            if pad_free(s["x"], yy, "VSS"):
                via("V4", s["x"], yy)
                box("M4", s["x"] - 0.13, yy - 0.3, s["x"] + 0.13, yy + 0.3)
                via("V3", s["x"], yy)
                m4_blocks.append((s["x"] - 0.13, yy - 0.3, s["x"] + 0.13, yy + 0.3, "VSS"))
                drops.setdefault(id(s), []).append(yy)
                return yy
            yy += 0.05
    return None


for a, items in planned:
    ac = ly.create_cell(f"{CELL}_{a['name']}")
    TARGET = ac
    for it in items:
        oy, l = it["oy"], it["l"]
        for u, ox in it["row"]:
            c = unit_cell(u["params"])
            w = u["params"]["w"]
            lu = u["params"]["l"]
            oyu = oy                    # bottom-aligned: the escape tabs start at the plates
            place(c, ox, oyu, u)
            if u.get("dummy"):
                edge_row = it is items[0] or it is items[-1]
                left = ox < bank_x0 + px_bank
                # the top and bottom rows of dummies share one bottom plate (Metal5 joined
                # across the gaps) and one short, on the left corner unit's outer side
                if edge_row and not left:
                    continue
                dummy_short(ox, oyu, w, lu, False, False, left)
        if a["name"] == "bank" and (it is items[0] or it is items[-1]):
            xs_ = [ox for u, ox in it["row"]]
            for x1, x2 in zip(xs_, xs_[1:]):
                box("M5", x1 + it["row"][0][0]["params"]["w"], oy - 0.6, x2, oy + l + 0.6)
        # merged runs: plates joined across the gap between units
        for units, t, b in it["runs"]:
            for (u1, x1), (u2, x2) in zip(units, units[1:]):
                w = u1["params"]["w"]
                box("M5", x1 + w, oy - 0.6, x2, oy + l + 0.6)
                box("TM1", x1 + w - 1.0, oy + l / 2 - 1.5, x2 + 1.0, oy + l / 2 + 1.5)
        # escape wires
        for wi in it["wires"]:
            s = wi["spine"]
            yy = wi["y"]
            xt = wi["x_tab"]
            if wi["kind"] == "T":
                # TopMetal1 tab from the top plate down over the island; TopVia1; island; wire
                box("TM1", xt - 0.92, yy - 0.21 - 0.5, xt + 0.92, oy + 1.5)
                via("TV1", xt, yy, 0.42)
                box("M5", xt - 0.33, yy - 0.33, xt + 0.33, yy + 0.33)
            else:
                box("M5", xt - 0.15, yy - 0.1, xt + 0.15, oy - 0.6)
            x_end = s["x"]
            box("M5", x_end - 0.15, yy - 0.1, xt + 0.15, yy + 0.1)
            wire_len[wi["net"]] = wire_len.get(wi["net"], 0.0) + (xt - x_end) + (oy - 0.6 - yy)
            # drop: Via4 - Metal4 pad - Via3 onto the spine
            via("V4", x_end, yy)
            box("M4", x_end - 0.13, yy - 0.3, x_end + 0.13, yy + 0.3)
            via("V3", x_end, yy)
            drops.setdefault(id(s), []).append(yy)
            m4_blocks.append((x_end - 0.13, yy - 0.3, x_end + 0.13, yy + 0.3, wi["net"]))
    if a["name"] == "bank":
        if dummy_ring(items) is None:
            raise RuntimeError("no place to tie the bank's dummy ring to VSS")
    TARGET = top
    top.insert(pya.DCellInstArray(ac.cell_index(), pya.DTrans()))

# ---------------------------------------------------------------- spines and pins
y_pin_top = max(H_top, rows_top + 0.6)
for s in spines:
    n = s["net"]
    ys = [track_of[(ri, n)] for ri in range(s["r0"], s["r1"] + 1) if (ri, n) in track_of]
    ys += drops.get(id(s), [])
    s["y0"] = min(ys) - 0.15
    s["y1"] = y_pin_top if n in ports and s is spine_of[n][0] else max(ys) + 0.15
for s in spines:
    n = s["net"]
    y0, y1 = s["y0"], s["y1"]
    mate = spine_of.get(TWIN.get(n), [None])[0] if n in TWIN else None
    if mate is not None and abs(mate["x"] - s["x"]) < PITCH + 1e-6:
        # complementary clocks side by side over the same length (a stub where one has no
        # terminal), ending 0.6 um under the top edge where the other ends in a pin
        y0 = min(y0, mate["y0"])
        y1 = max(y1, min(mate["y1"], y_pin_top - 0.6) if n not in ports else y1)
    if n in ports and s is spine_of[n][0]:
        box("M3pin", s["x"] - RW / 2, y_pin_top - 0.6, s["x"] + RW / 2, y_pin_top)
        top.shapes(L["M3lbl"]).insert(pya.DText(n, pya.DTrans(pya.DVector(s["x"], y_pin_top - 0.3))))
    box("M3", s["x"] - RW / 2, y0, s["x"] + RW / 2, max(y1, y0 + 0.8))
    s["len"] = y1 - y0

# ---------------------------------------------------------------- report
for c in list(ly.top_cells()):          # cells left unused (a device redrawn with its own tap)
    if c.cell_index() != top.cell_index():
        ly.prune_cell(c.cell_index(), -1)
ly.write(SPEC["out_gds"])
bb = top.dbbox()
lengths = {}
for n in rf:
    tot = 0.0
    for ri, r in enumerate(rows):
        if n in r["nets"]:
            lo, hi = r["nets"][n]
            tot += hi - lo
            tot += sum(abs(track_of[(ri, n)] - (cy + r["y"])) for m, _, cy in r["terms"] if m == n)
    tot += sum(s["len"] for s in spine_of.get(n, []))
    tot += wire_len.get(n, 0.0)
    lengths[n] = round(tot, 1)
json.dump({"bbox": [bb.left, bb.bottom, bb.right, bb.top], "area_um2": bb.width() * bb.height(),
           "rows": len(rows), "spines": len(spines), "band": [round(v, 2) for v in FP["band"]],
           "row_facts": [[round(r["w"], 1), round(r["h"], 1), r["ntracks"], [p["leaf"] for p, _ in r["parts"]]] for r in rows],
           "rows_top": round(rows_top, 1), "core_offsets": CORE.get("offsets"), "spine_x": {s["net"]: s["x"] for s in spines}, "rf_wire_um": lengths}, open(SPEC["out_json"], "w"))
print(f"drew {CELL}: {bb.width():.1f} x {bb.height():.1f} um, {len(rows)} rows, {len(spines)} spines")

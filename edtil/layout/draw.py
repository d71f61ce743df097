"""KLayout script: draw one detector from its device list (run by edtil.layout under `klayout -zz`).

Input  (-rd spec=FILE.json): {"cell", "ports", "rows": [{"kind", "devices": [...]}], "out_gds", "out_json"}
Output: the GDS, and a JSON with the bounding box and the drawn pin shapes.

Every device is a kit PCell of library SG13_dev (nmos, pmos, npn13G2, cmim, rppd, rhigh); nothing
else of the kit is instanced. Wiring is correct by construction, in three layers of a bus matrix:
  * each device terminal rises on its own Metal3 column ("riser") from a via stack on the terminal;
  * above each row of devices a channel holds one Metal4 track per net present in the row;
  * nets that leave the row run on a Metal3 "spine" of their own, right of all rows, which the
    row tracks reach; ports end their spine at the top edge with a Metal3 pin and label.
Columns of different nets never share an x, tracks never share a y, so no two nets can touch.
Taps: a p+ strip (VSS) under every row that is not a PMOS row, an n+ strip (VDD) in the NWell of
PMOS rows; each strip rises on its own column to the row's VSS/VDD track.
"""
import json
import re

import pya

SPEC = json.load(open(spec))  # noqa: F821  (spec is set by klayout -rd)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(SPEC["cell"])
TARGET = top

L = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "M3pin": (30, 2), "M3lbl": (30, 25), "M4lbl": (50, 25), "M5pin": (67, 2), "M5lbl": (67, 25), "M2lbl": (10, 25)}.items()}

G = 0.005  # drawing grid (um)


def snap(v):
    return round(v / G) * G


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or TARGET).shapes(L[layer]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                                   snap(max(x0, x1)), snap(max(y0, y1))))


def via(vlayer, x, y, s=0.19):
    box(vlayer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def stack(x, y, frm, to="M3"):
    """Via stack at (x, y) from metal `frm` (M1/M2/M4/M5) to `to`, with pads that meet min area."""
    order = ["M1", "M2", "M3", "M4", "M5"]
    i, j = order.index(frm), order.index(to)
    lo, hi = min(i, j), max(i, j)
    for k in range(lo, hi):
        via(["V1", "V2", "V3", "V4"][k], x, y)
    for k in range(lo, hi + 1):
        if k in (lo, hi) and order[k] in (frm, to):
            continue  # the terminal metal and the riser are drawn by the caller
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


PITCH = 0.6      # riser / track pitch
RW = 0.2         # riser and track width


# ---------------------------------------------------------------- device blocks
# Each block drawer places the device with its origin at (x, y_base) and returns
# (width, list of (net, x_column, y_start_of_riser, metal_at_start)).

def place(c, dx, dy, d):
    inst = TARGET.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(snap(dx), snap(dy)))))
    inst.set_property(1, d["name"])
    return inst


def mos_block(d, x, yb):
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
    # de-duplicate (PCells draw some strips twice)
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
    if pm:
        # own NWell island, tapped to VDD by an n+ tap under the source bar, on its own column
        xn, yn = xs + 0.6, ysb - 0.7
        box("Activ", xn - 0.3, yn - 0.3, xn + 0.3, yn + 0.3)
        box("Cont", xn - 0.08, yn - 0.08, xn + 0.08, yn + 0.08)
        box("M1", xn - 0.15, yn - 0.25, xn + 0.15, yn + 0.25)
        stack(xn, yn, "M1")
        terms.append(("VDD", xn, yn))
        wdt = xn + 0.6 - x
        box("NWell", x, yb + 0.05, x + wdt, yb + hgt + 0.3)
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


def cap_block(d, x, yb):
    w, l = d["params"]["w"], d["params"]["l"]
    c = pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
    ox, oy = x + 3.6, yb + 2.0          # MIM origin: room left for the top-plate via, below for the bottom tab
    place(c, ox, oy, d)
    pn, mn = d["nodes"]
    # top plate (TopMetal1) -> TopVia1 on a Metal5 island left of the cap -> Metal4 -> riser
    xt, yt = ox - 2.4, oy + l / 2
    box("TM1", xt - 0.82, yt - 0.82, ox + 1.0, yt + 0.82)
    box("TV1", xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
    box("M5", xt - 0.45, yt - 0.45, xt + 0.45, yt + 0.45)
    xtv = xt
    ytv = yt - 0.0
    via("V4", xtv, ytv)
    box("M4", xtv - 0.3, ytv - 0.3, xtv + 0.3, ytv + 0.3)
    via("V3", xtv, ytv)
    # bottom plate (Metal5) -> tab down -> Metal4 -> riser
    xb, ybt = ox + w / 2, oy - 1.4
    box("M5", xb - 0.3, ybt - 0.3, xb + 0.3, oy)
    via("V4", xb, ybt)
    box("M4", xb - 0.3, ybt - 0.3, xb + 0.3, ybt + 0.3)
    via("V3", xb, ybt)
    return w + 3.6 + 1.6, [(pn, xtv, ytv), (mn, xb, ybt)], l + 2.0 + 0.6


def res_block(d, x, yb):
    p = d["params"]
    name = "rppd" if d["kind"] == "res" else "rhigh"
    c = pcell(name, {"w": f"{p['w']}u", "l": f"{p['l']}u", "b": p["b"]})
    if p["b"] == 0 and p["l"] > 4:
        # long straight resistor: lie it down, one pad at each end, risers straight up
        rot = pya.DTrans(pya.DTrans.R90)
        bb = c.dbbox().transformed(rot)
        dx, dy = x - bb.left + 0.6, yb - bb.bottom + 0.6
        inst = TARGET.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.R90, snap(dx), snap(dy))))
        inst.set_property(1, d["name"])
        t = pya.DTrans(pya.DTrans.R90, snap(dx), snap(dy))
        pads = sorted((b.transformed(t) for b in shapes_of(c, "M1")), key=lambda b: b.left)
        pads = [pads[0], pads[-1]]
        n1, n2, _ = d["nodes"]
        terms = []
        for n, pad in ((n1, pads[0]), (n2, pads[1])):
            stack(pad.center().x, pad.center().y, "M1")
            terms.append((n, pad.center().x, pad.center().y))
        return bb.width() + 1.2, terms, bb.height() + 0.6
    bb = c.dbbox()
    dx, dy = x - bb.left + 1.5, yb - bb.bottom + 0.6
    place(c, dx, dy, d)
    pads = sorted((b.moved(pya.DVector(dx, dy)) for b in shapes_of(c, "M1")), key=lambda b: b.left)
    if len(pads) > 2:   # PCells may draw a pad twice
        pads = [pads[0], pads[-1]] if abs(pads[0].left - pads[-1].left) > 0.3 else \
            sorted(pads, key=lambda b: b.bottom)[::len(pads) - 1]
    n1, n2, _ = d["nodes"]
    terms = []
    straight = abs(pads[0].left - pads[-1].left) < 0.3
    if straight:        # b = 0: one pad at each end; the lower one leaves sideways
        lo, hi = sorted(pads, key=lambda b: b.bottom)
        pairs = [(n1, lo), (n2, hi)] if lo is pads[0] else [(n1, hi), (n2, lo)]
    else:
        pairs = [(n1, pads[0]), (n2, pads[-1])]
    for n, pad in pairs:
        cx, cy = pad.center().x, pad.center().y
        if straight and pad.bottom < min(p.bottom for p in pads) + 0.01:
            xl = pad.left - 0.9
            box("M1", xl - 0.15, pad.bottom, pad.right, pad.top)
            box("M1", xl - 0.15, cy - 0.25, xl + 0.15, cy + 0.25)
            cx = xl
        stack(cx, cy, "M1")
        terms.append((n, cx, cy))
    return bb.width() + 2.1, terms, bb.height() + 0.6


BLOCK = {"nmos": mos_block, "pmos": mos_block, "npn": npn_block, "cap": cap_block,
         "res": res_block, "rhigh": res_block}

# ---------------------------------------------------------------- rows
# Pass 1: every row is drawn into a cell of its own at y = 0; pass 2 packs the channels and
# stacks the rows.
X0 = 1.5                   # left margin: tap riser column at X0 - 0.75
ports = SPEC["ports"]
BAND = SPEC["band"]        # x range of the Metal5 spines (over the rows, kept free of MIM caps)
rows = []
row_extent = 0.0
for k, row in enumerate(SPEC["rows"]):
    rc = ly.create_cell(f"{SPEC['cell']}_row{k}")
    TARGET = rc
    yb = 1.6                # devices above the p+ tap strip
    x = X0
    terms, h = [], 0.0
    for d in row["devices"]:
        if d["kind"] == "cap" and x < BAND[1] + 0.6 and x + d["params"]["w"] + 6 > BAND[0] - 0.6:
            x = BAND[1] + 0.6        # MIM plates (Metal5) stay out of the Metal5 spine band
        wdt, t, hh = BLOCK[d["kind"]](d, x, yb)
        terms += t
        h = max(h, hh)
        x += wdt
    x_end = x
    row_extent = max(row_extent, x_end)
    # p+ tap strip (VSS) under the row; PMOS blocks carry their own NWell and n+ tap
    box("Activ", X0 - 1.2, 0.3, x_end, 0.8)
    box("M1", X0 - 1.2, 0.34, x_end, 0.76)
    xc = X0 - 1.2 + 0.3
    while xc + 0.3 < x_end:
        box("Cont", xc, 0.47, xc + 0.16, 0.63)
        xc += 0.6
    box("pSD", X0 - 1.35, 0.15, x_end + 0.15, 0.95)
    xt = X0 - 0.75
    box("M1", xt - 0.15, 0.34, xt + 0.15, 1.0)
    stack(xt, 0.75, "M1")
    terms.append(("VSS", xt, 0.75))
    # nets strapped inside the row (the squarer gate nodes): one Metal2 strap under the devices,
    # reached by short Metal3 drops from each terminal; they never go up to the channel
    for n in SPEC.get("straps", []):
        mine = [(cx, cy) for m, cx, cy in terms if m == n]
        if len(mine) < 2:
            continue
        ys = yb - 0.15
        xs0, xs1 = min(c[0] for c in mine), max(c[0] for c in mine)
        box("M2", xs0 - 0.15, ys - 0.15, xs1 + 0.15, ys + 0.15)
        TARGET.shapes(L["M2lbl"]).insert(pya.DText(n, pya.DTrans(pya.DVector(snap(xs0), snap(ys)))))
        for cx, cy in mine:
            box("M3", cx - RW / 2, ys - 0.15, cx + RW / 2, cy + 0.15)
            via("V2", cx, ys)
        terms = [t for t in terms if t[0] != n]
    nets = {}
    for n, cx, _ in terms:
        lo, hi = nets.get(n, (cx, cx))
        nets[n] = (min(lo, cx), max(hi, cx))
    for n, (lo, hi) in nets.items():      # a track stub meets the Metal4 minimum area
        nets[n] = (lo, max(hi, lo + 0.6))
    rows.append({"cell": rc, "terms": terms, "h": yb + h + 1.0, "nets": nets})
TARGET = top

# ---------------------------------------------------------------- spines and channels
count = {}
for r in rows:
    for n in r["nets"]:
        count[n] = count.get(n, 0) + 1
spine_nets = sorted(n for n in count if count[n] > 1 or n in ports)
spine_nets = [p for p in ports if p in spine_nets] + [n for n in spine_nets if n not in ports]
if BAND[0] + len(spine_nets) * PITCH > BAND[1] + 1e-6:
    raise RuntimeError(f"{len(spine_nets)} spines do not fit the band {BAND}")
spine_x = {n: snap(BAND[0] + 0.3 + k * PITCH) for k, n in enumerate(spine_nets)}
labelled = set()
track_of = {}
y = 0.0
for ri, r in enumerate(rows):
    top.insert(pya.DCellInstArray(r["cell"].cell_index(), pya.DTrans(pya.DVector(0, snap(y)))))
    r["terms"] = [(n, cx, cy + y) for n, cx, cy in r["terms"]]
    r["y_ch"] = snap(y + r["h"])
    # left-edge packing: a net's track spans its risers (and its spine); nets whose spans do not
    # overlap share a track. Nets without a spine (local to the row) go first, nearest the devices.
    spans = []
    for n, (lo, hi) in r["nets"].items():
        if n in spine_x:
            lo, hi = min(lo, spine_x[n]), max(hi, spine_x[n])
        spans.append((n not in spine_x and 0 or 1, lo, hi, n))
    spans.sort()
    tracks = []          # per track: right end of the last span
    for _, lo, hi, n in spans:
        for k, end in enumerate(tracks):
            if lo - 0.15 > end + 0.15 + 0.25:
                tracks[k] = hi
                track_of[(ri, n)] = r["y_ch"] + k * PITCH
                break
        else:
            tracks.append(hi)
            track_of[(ri, n)] = r["y_ch"] + (len(tracks) - 1) * PITCH
    y = r["y_ch"] + len(tracks) * PITCH + 0.8
    for n, cx, cy in r["terms"]:
        ty = track_of[(ri, n)]
        box("M3", cx - RW / 2, min(cy, ty) - 0.15, cx + RW / 2, max(cy, ty) + 0.15)
        via("V3", cx, ty)
    for n, (lo, hi) in r["nets"].items():
        ty = track_of[(ri, n)]
        if n in spine_x:
            lo, hi = min(lo, spine_x[n]), max(hi, spine_x[n])
            via("V4", spine_x[n], ty)
        box("M4", lo - 0.15, ty - RW / 2, hi + 0.15, ty + RW / 2)
        # name every net once (readable LVS reports); the joints inside a resistor chain stay
        # unnamed, so that the deck reduces the chain to one resistor on both sides alike
        if n not in ports and n not in labelled and not re.match(r"^r\w+_\d+$", n):
            labelled.add(n)
            top.shapes(L["M4lbl"]).insert(pya.DText(n, pya.DTrans(pya.DVector(snap(lo), snap(ty)))))
y_top = max(track_of.values()) + 1.0
for n, sx in spine_x.items():
    ys = [track_of[(r, n)] for r in range(len(rows)) if (r, n) in track_of]
    y1 = y_top if n in ports else max(ys) + 0.15
    box("M5", sx - RW / 2, min(ys) - 0.15, sx + RW / 2, y1)
    if n in ports:
        box("M5pin", sx - RW / 2, y_top - 0.6, sx + RW / 2, y_top)
        top.shapes(L["M5lbl"]).insert(pya.DText(n, pya.DTrans(pya.DVector(sx, y_top - 0.3))))

missing = [p for p in ports if p not in spine_x]
if missing:
    raise RuntimeError(f"ports without a net in the layout: {missing}")

ly.write(SPEC["out_gds"])
bb = top.dbbox()
json.dump({"bbox": [bb.left, bb.bottom, bb.right, bb.top], "area_um2": bb.width() * bb.height(),
           "rows": len(rows), "spines": len(spine_x)}, open(SPEC["out_json"], "w"))
print(f"drew {SPEC['cell']}: {bb.width():.1f} x {bb.height():.1f} um, {len(rows)} rows")

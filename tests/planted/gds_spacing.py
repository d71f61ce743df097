"""DELIBERATE TEST BUG: one rectangle added to a copy of a generated GDS, beside a design shape of the
same layer (Metal3 or Activ) at a chosen gap: the kit's minimum spacing (legal) or just under it
(a spacing violation). The rectangle is otherwise legal (width, area at least the kit's minimum)
and is placed where no other shape of its layer, and no shape of the layers it would interact
with, lies near it, so that the spacing rule alone decides the verdict."""
from __future__ import annotations

from pathlib import Path

# Per layer: the GDS layer, the kit rule names (keys of the kit's drc_rules) of its minimum width,
# space and area, and the layers the planted rectangle keeps away from, with the distance (um).
# Activ: the site is an N+Activ edge in the substrate (no pSD, nSD, NWell near): the rectangle is
# then a plain N+Activ island, clear of GatPoly (Gat.d) and of every implant, well and marker
# layer, so the Activ rules and the latch-up distance to a substrate tie (LU.b, run by the test
# too) are the only ones concerning it. Metal3: clear of the vias that land on Metal3 and of
# the pin layer.
SITES = {
    "Metal3": {"layer": (30, 0), "width": "Mn_a", "space": "Mn_b", "area": "Mn_d", "rule": "M3.b",
               "length": 0.8,
               "keep": {(29, 0): 0.3, (49, 0): 0.3, (30, 2): 1.0, (30, 22): 1.0}},
    "Activ": {"layer": (1, 0), "width": "Act_a", "space": "Act_b", "area": "Act_d", "rule": "Act.b",
              "length": 0.8,
              "keep": {(5, 0): 0.3, (6, 0): 0.2, (14, 0): 1.0, (7, 0): 1.0, (7, 21): 1.0, (31, 0): 1.0,
                       (28, 0): 1.0, (26, 0): 1.0, (33, 0): 1.0, (40, 0): 1.0, (52, 0): 1.0,
                       (111, 0): 1.0, (128, 0): 1.0, (1, 20): 1.0, (1, 22): 1.0, (5, 22): 1.0,
                       (44, 0): 1.0, (46, 21): 1.0, (32, 0): 1.0, (5, 2): 1.0}},
}
CLEAR_SAME = 0.3   # every other shape of the layer lies at least this far from the rectangle (> the rule)


def _um(x: float) -> int:
    """um to database units (1 nm), on the kit's 5 nm grid."""
    dbu = int(round(x * 1000))
    if dbu % 5:
        raise AssertionError(f"planted spacing: {x} um is off the 5 nm grid")
    return dbu


def _size(rules: dict, site: dict) -> tuple[int, int]:
    """The rectangle's (across, along) size in nm: the kit's minimum width across the gap, and a
    length giving at least the minimum area (rounded up to the grid)."""
    w = float(rules[site["width"]])
    a = float(rules[site["area"]])
    across = max(w, 0.2)
    along = max(site["length"], a / across)
    along = -(-int(round(along * 1000)) // 5) * 5
    return _um(across), along


def find_site(ly, top, rules: dict, which: str, min_gap: float):
    """The first design edge (in a fixed order) of layer `which` that a rectangle of the planted size
    can face at any gap from `min_gap` up to the rule value, with nothing else of the layer within
    CLEAR_SAME and none of the `keep` layers within their distance. Returns (edge, outward normal)."""
    import klayout.db as kdb
    site = SITES[which]
    across, along = _size(rules, site)
    rule = _um(float(rules[site["space"]]))
    lo = _um(min_gap)
    same = kdb.Region(top.begin_shapes_rec(ly.layer(*site["layer"]))).merged()
    keep = {ld: kdb.Region(top.begin_shapes_rec(ly.layer(*ld))) for ld in site["keep"]}
    clear = _um(CLEAR_SAME)
    cands = []
    for poly in same.each():
        for e in poly.each_edge():
            if not (e.is_parallel(kdb.Edge(0, 0, 0, 1)) or e.is_parallel(kdb.Edge(0, 0, 1, 0))):
                continue
            if e.length() < along + 2 * clear + 2 * rule:
                continue
            cands.append((e.bbox().center().y, e.bbox().center().x, e, poly))
    cands.sort(key=lambda c: (c[0], c[1]))
    for _, _, e, poly in cands:
        for gap in (lo, rule):
            box = _box(kdb, e, gap, across, along)
            if box is None:
                break
            own = kdb.Region(poly)
            if own.interacting(kdb.Region(box)).count():
                break   # the rectangle would lie on the shape itself (edge faces inwards)
            probe = kdb.Region(box).sized(gap - 1)
            if (probe & own).count():
                break   # part of the same shape nearer than the gap
            near = kdb.Region(box).sized(clear)
            if (near & (same - own)).count():
                break   # another shape of the layer near the rectangle
            edges_near = own.edges() & near
            if edges_near.merged().count() != 1:
                break   # the facing edge is not the only boundary of the shape near the rectangle
            if any((kdb.Region(box).sized(_um(d)) & keep[ld]).count() for ld, d in site["keep"].items()):
                break
        else:
            return e, _outward(kdb, e)
    raise AssertionError(f"planted spacing: no free site on {which} for a {across}x{along} nm rectangle")


def _outward(kdb, e):
    """The unit normal pointing away from the shape (KLayout hulls run clockwise: outside on the left)."""
    d = e.d()
    return (-d.y // abs(d.y or d.x), d.x // abs(d.y or d.x))


def _box(kdb, e, gap: int, across: int, along: int):
    nx, ny = _outward(kdb, e)
    c = e.bbox().center()
    if nx:   # vertical edge: the rectangle lies left or right of it, centred on it (on the grid)
        x0 = e.p1.x + nx * gap
        x1 = x0 + nx * across
        s = (c.y - along // 2) // 5 * 5
        return kdb.Box(min(x0, x1), s, max(x0, x1), s + along)
    y0 = e.p1.y + ny * gap
    y1 = y0 + ny * across
    s = (c.x - along // 2) // 5 * 5
    return kdb.Box(s, min(y0, y1), s + along, max(y0, y1))


def plant(gds: Path, cell: str, out: Path, which: str, gap_um: float, rules: dict,
          min_gap_um: float | None = None) -> dict:
    """Write `out`: `gds` with one `which` rectangle at `gap_um` from a design shape. The site is
    chosen for every gap from `min_gap_um` (default `gap_um`) up to the rule, so the at-limit and the
    under-limit copies land at the same place when given the same `min_gap_um`."""
    import klayout.db as kdb
    site = SITES[which]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise AssertionError(f"planted spacing: cell {cell} not in {gds}")
    e, _ = find_site(ly, top, rules, which, min_gap_um if min_gap_um is not None else gap_um)
    across, along = _size(rules, site)
    box = _box(kdb, e, _um(gap_um), across, along)
    top.shapes(ly.layer(*site["layer"])).insert(box)
    ly.write(str(out))
    return {"gds": str(out), "rule": site["rule"], "gap_um": gap_um,
            "box_um": [round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top)],
            "fault": f"{which} {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um rectangle "
                     f"{gap_um:.3f} um from a design shape at ({box.center().x / 1000:.2f}, "
                     f"{box.center().y / 1000:.2f}) um"}

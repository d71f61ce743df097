"""Planted faults: generated copies of a detector (netlist or GDS) with one defect each, and
the check that must catch it. Sources are never edited."""
from __future__ import annotations

import copy
import shutil
from pathlib import Path

from .circuit import Detector
from .pdk import EdtilError

M3, M4, V3 = (30, 0), (50, 0), (49, 0)


def missize(det: Detector, prefix: str, factor: float) -> Detector:
    """A copy whose devices named `prefix`* have their width scaled by `factor`."""
    d2 = copy.deepcopy(det)
    hit = 0
    for d in d2.devices:
        if d.name.startswith(prefix) and d.kind in ("nmos", "pmos"):
            d.params["w"] = round(d.params["w"] * factor, 4)
            hit += 1
    if not hit:
        raise EdtilError(f"no MOS device named {prefix}* to mis-size")
    return d2


def _load(gds: Path, cell: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise EdtilError(f"cell {cell} not in {gds}")
    return kdb, ly, top


def _boxes(top, ly, ld):
    li = ly.layer(*ld)
    return [(s, s.box) for s in top.shapes(li).each() if s.is_box()]


def _write(ly, out: Path, what: str) -> dict:
    ly.write(str(out))
    return {"gds": str(out), "fault": what}


def plant_short(gds: Path, cell: str, out: Path) -> dict:
    """Bridge two neighbouring Metal4 tracks of different nets with a Metal4 strap."""
    kdb, ly, top = _load(gds, cell)
    tracks = sorted(_boxes(top, ly, M4), key=lambda sb: (sb[1].bottom, sb[1].left))
    tracks = [b for _, b in tracks if b.width() > 5000 and b.height() == 200]
    for a in tracks:
        for b in tracks:
            dy = b.bottom - a.top
            if 0 < dy <= 500 and max(a.left, b.left) + 300 < min(a.right, b.right):
                x = max(a.left, b.left) + 100
                top.shapes(ly.layer(*M4)).insert(kdb.Box(x, a.bottom, x + 200, b.top))
                return _write(ly, out, f"Metal4 bridge at x={x / 1000:.2f} um between tracks at "
                                       f"y={a.center().y / 1000:.2f} and {b.center().y / 1000:.2f} um")
    raise EdtilError("no pair of neighbouring tracks found to short")


def plant_open(gds: Path, cell: str, out: Path) -> dict:
    """Remove the Via3 that joins one device terminal's riser to its track."""
    kdb, ly, top = _load(gds, cell)
    vias = sorted(_boxes(top, ly, V3), key=lambda sb: (sb[1].bottom, sb[1].left))
    s, b = vias[len(vias) // 2]
    top.shapes(ly.layer(*V3)).erase(s)
    return _write(ly, out, f"Via3 removed at ({b.center().x / 1000:.2f}, {b.center().y / 1000:.2f}) um")


def plant_spacing(gds: Path, cell: str, out: Path) -> dict:
    """Move one Metal3 riser towards its neighbour until they are 0.1 um apart (rule 0.21 um),
    without touching it."""
    kdb, ly, top = _load(gds, cell)
    risers = [(s, b) for s, b in _boxes(top, ly, M3) if b.width() == 200 and b.height() > 3000]
    risers.sort(key=lambda sb: (sb[1].left, sb[1].bottom))
    for s, a in risers:
        for _, b in risers:
            gap = b.left - a.right
            if 300 <= gap <= 500 and min(a.top, b.top) - max(a.bottom, b.bottom) > 1000:
                # cut the riser's middle part out and move it: two shapes 0.1 um apart
                mid0 = max(a.bottom, b.bottom) + 200
                mid1 = min(a.top, b.top) - 200
                moved = kdb.Box(b.left - 100 - 200, mid0, b.left - 100, mid1)
                top.shapes(ly.layer(*M3)).insert(moved)
                return _write(ly, out, f"Metal3 shape 0.1 um from a riser at x={b.left / 1000:.2f} um")
    raise EdtilError("no pair of neighbouring risers found for the spacing fault")


def copy_views(src_dir: Path, cell: str, dst_dir: Path) -> None:
    dst_dir.mkdir(parents=True, exist_ok=True)
    # the SPICE netlist too: LVS holds the schematic's port order against its .subckt line
    for ext in ("gds", "cdl", "spice"):
        shutil.copy(src_dir / f"{cell}.{ext}", dst_dir / f"{cell}.{ext}")


def print_table(path: Path) -> int:
    """The planted-fault table of a test run (build/faults.jsonl, written by the tests):
    fault, the check made to catch it, caught or not. Returns the number not caught (or 1 when
    no fault was recorded)."""
    import json
    rows = [json.loads(ln) for ln in path.read_text().splitlines() if ln.strip()] if path.is_file() else []
    print("| planted fault | check expected to catch it | caught | figure |")
    print("|---|---|---|---|")
    for r in rows:
        print(f"| {r['fault']} | {r['check']} | {'yes' if r['caught'] else 'NO'} | {r.get('figure', '')} |")
    missed = sum(not r["caught"] for r in rows)
    print(f"{len(rows)} planted faults, {len(rows) - missed} caught")
    return missed if rows else 1

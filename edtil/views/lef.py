"""LEF 5.8 abstract of a detector layout, read from its GDS with KLayout's Python module.

`write_lef(gds_path, cell, out_path, ports)` writes one MACRO of CLASS BLOCK:

* SIZE and ORIGIN from the cell's extent: the prBoundary shape (189/4) when the layout has one,
  otherwise the bounding box of every shape. Geometry is written in the GDS's own coordinates
  and ORIGIN is minus the lower-left corner, so the macro's lower-left sits at 0,0 and
  FOREIGN <cell> 0 0 keeps the GDS origin where the layout has it.
* One PIN per port: DIRECTION INPUT for VIP VIN ID EN PH PHO IBIAS B*, OUTPUT for OP ON, INOUT with
  USE POWER / GROUND for VDD / VSS (analog signals VIP VIN OP ON IBIAS are USE ANALOG, the
  logic controls USE SIGNAL). A pin is a shape on a metal's pin datatype (e.g. Metal2 10/2)
  covered by a text on that metal's label datatype (10/25; 10/1 and the pin datatype itself
  are accepted too) whose string is the port name. Each pin shape is written as LAYER/RECT
  (POLYGON when it is not a rectangle); shapes from the whole hierarchy are used.
* OBS: a simple full obstruction, one rectangle covering the whole macro on each routing
  layer Metal1..Metal4, and on Metal5 / TopMetal1 too where the layout draws on them. The
  router therefore reaches the pins only from above the obstructed layers or at their edges;
  nothing is cut out of the obstruction for the pins.

Layer numbers and names are the kit's (libs.tech/klayout/tech/sg13g2.map and the
stdcell tech LEF sg13g2_tech.lef).
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..pdk import EdtilError, kit, tool

# LEF layer name -> GDS layer number; datatypes: drawing 0, pin 2, label 25 (1 also read)
METALS: dict[str, int] = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
                          "Metal5": 67, "TopMetal1": 126}
DRAWING, PIN, LABELS = 0, 2, (25, 1, 2)
PR_BOUNDARY = (189, 4)
OBS_ALWAYS = ("Metal1", "Metal2", "Metal3", "Metal4")

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
OUTPUTS = ("OP", "ON")
ANALOG = ("VIP", "VIN", "OP", "ON", "IBIAS")
LEF_DIRECTION = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


def port_direction(name: str) -> str:
    """'in', 'out' or 'inout' for a detector port (shared with the xschem symbol)."""
    if name in SUPPLIES:
        return "inout"
    if name in OUTPUTS:
        return "out"
    if name in ("VIP", "VIN", "ID", "EN", "PH", "PHO", "IBIAS") or re.fullmatch(r"B\d+", name):
        return "in"
    raise EdtilError(f"unknown detector port '{name}': expected VDD VSS VIP VIN OP ON ID EN PH PHO IBIAS B<k>")


def _kdb():
    try:
        import klayout.db as kdb
    except ImportError:
        raise EdtilError("Python module 'klayout' not found: run 'make venv' "
                         "(requirements.txt pins the klayout package)") from None
    return kdb


def _um(v: int, dbu: float) -> str:
    s = f"{v * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def read_pins(gds_path, cell: str, ports) -> dict:
    """{'bbox': (l, b, r, t) in dbu, 'dbu': float, 'pins': {port: [(layer, polygon)]},
    'used': [LEF layer names with drawn or pin shapes]} from the GDS."""
    kdb = _kdb()
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise EdtilError(f"GDS file not found: {gds_path}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds_path))
    except RuntimeError as e:
        raise EdtilError(f"cannot read GDS {gds_path}: {str(e).splitlines()[0]}") from None
    top = ly.cell(cell)
    if top is None:
        names = ", ".join(c.name for c in ly.top_cells())
        raise EdtilError(f"cell '{cell}' not in {gds_path} (top cells: {names or 'none'})")

    def region(layer, dtype):
        li = ly.find_layer(layer, dtype)
        if li is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li)).merged()

    bnd = region(*PR_BOUNDARY)
    bbox = bnd.bbox() if not bnd.is_empty() else top.bbox()
    if bbox.empty() or bbox.width() == 0 or bbox.height() == 0:
        raise EdtilError(f"cell '{cell}' in {gds_path} is empty")

    wanted = list(ports)
    pins: dict[str, list] = {p: [] for p in wanted}
    used = []
    for name, num in METALS.items():
        pin_region = region(num, PIN)
        if not region(num, DRAWING).is_empty() or not pin_region.is_empty():
            used.append(name)
        if pin_region.is_empty():
            continue
        texts = []
        for dt in LABELS:
            li = ly.find_layer(num, dt)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    texts.append((t.string.strip(), kdb.Point(t.x, t.y)))
                it.next()
        for poly in pin_region.each():
            hit = {s for s, pt in texts if poly.inside(pt) or _on_edge(poly, pt)}
            hit &= set(wanted)
            if len(hit) > 1:
                raise EdtilError(f"{name} pin shape at {poly.bbox()} carries labels of "
                                 f"several ports: {', '.join(sorted(hit))}")
            if hit:
                pins[hit.pop()].append((name, poly))
    missing = [p for p in wanted if not pins[p]]
    if missing:
        raise EdtilError(f"no pin shape with a label for port(s) {', '.join(missing)} in cell "
                         f"'{cell}' of {gds_path}: draw each pin on a metal's pin datatype "
                         f"(e.g. Metal2 10/2) with a text of the port name on 10/25")
    return {"bbox": (bbox.left, bbox.bottom, bbox.right, bbox.top), "dbu": ly.dbu,
            "pins": pins, "used": used}


def _on_edge(poly, pt) -> bool:
    return any(e.contains(pt) for e in poly.each_edge())


def lef_text(cell: str, info: dict, ports) -> str:
    dbu = info["dbu"]
    l, b, r, t = info["bbox"]
    u = lambda v: _um(v, dbu)  # noqa: E731
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"# {cell}: abstract written by edtil from the GDS; full obstruction on the routing layers",
           f"MACRO {cell}", "  CLASS BLOCK ;", f"  ORIGIN {u(-l)} {u(-b)} ;",
           f"  FOREIGN {cell} 0 0 ;", f"  SIZE {u(r - l)} BY {u(t - b)} ;", "  SYMMETRY X Y ;"]
    for p in ports:
        d = port_direction(p)
        use = SUPPLIES.get(p) or ("ANALOG" if p in ANALOG else "SIGNAL")
        out += [f"  PIN {p}", f"    DIRECTION {LEF_DIRECTION[d]} ;",
                f"    USE {use} ;", "    PORT"]
        by_layer: dict[str, list] = {}
        for layer, poly in info["pins"][p]:
            by_layer.setdefault(layer, []).append(poly)
        for layer in METALS:
            if layer not in by_layer:
                continue
            out.append(f"      LAYER {layer} ;")
            for poly in by_layer[layer]:
                if poly.is_box():
                    bx = poly.bbox()
                    out.append(f"        RECT {u(bx.left)} {u(bx.bottom)} {u(bx.right)} {u(bx.top)} ;")
                else:
                    pts = " ".join(f"{u(q.x)} {u(q.y)}" for q in poly.each_point_hull())
                    out.append(f"        POLYGON {pts} ;")
        out += ["    END", f"  END {p}"]
    out.append("  OBS")
    for layer in METALS:
        if layer in OBS_ALWAYS or layer in info["used"]:
            out += [f"    LAYER {layer} ;", f"      RECT {u(l)} {u(b)} {u(r)} {u(t)} ;"]
    out += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_lef(gds_path, cell: str, out_path, ports) -> Path:
    """Write the LEF 5.8 MACRO of `cell` in `gds_path` to `out_path` (through a temporary
    name) with one PIN per name in `ports` (in that order); returns the path."""
    ports = list(ports)
    info = read_pins(gds_path, cell, ports)
    text = lef_text(cell, info, ports)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_suffix(out_path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out_path)
    return out_path


def tech_lef() -> Path:
    path = kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise EdtilError(f"kit tech LEF not found: {path}")
    return path


def openroad_read(lef_path, extra_tcl: str = "", timeout: float = 120) -> str:
    """Read the kit's tech LEF and `lef_path` in OpenROAD (plus `extra_tcl`); return its
    output. Raises EdtilError on a missing tool, a time-out, a non-zero exit, or any ERROR or
    WARNING line (OpenROAD reports e.g. an undefined layer only as a WARNING)."""
    exe = tool("openroad")
    with tempfile.TemporaryDirectory(prefix="edtil_lef_") as d:
        script = Path(d) / "read.tcl"
        script.write_text(f"read_lef {{{tech_lef()}}}\nread_lef {{{Path(lef_path).resolve()}}}\n{extra_tcl}\n")
        try:
            r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(script)], cwd=d,
                               capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise EdtilError(f"openroad timed out after {timeout:.0f} s reading {lef_path}") from None
    text = r.stdout + r.stderr
    err = [ln for ln in text.splitlines() if "ERROR" in ln or "WARNING" in ln]
    if r.returncode != 0 or err:
        tail = text.strip().splitlines()
        first = err[0] if err else (tail[-1] if tail else f"exit status {r.returncode}")
        raise EdtilError(f"openroad rejects {lef_path}: {first.strip()}")
    return text

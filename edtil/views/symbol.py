"""xschem symbol (.sym) of a detector size.

`write_symbol(det, out_path)` writes a type=subcircuit symbol whose @pinlist follows
`det.ports`, the order of the `.subckt` line that edtil.netlist writes: xschem lists the pins
of an instance in the order of the pin boxes (B 5) in the .sym, so the boxes are written in
port order whatever their place on the drawing. Inputs (VIP VIN ID PH IBIAS B*) are on the
left, outputs (OP ON) on the right, VDD on top and VSS at the bottom; pin ends are on the
10-unit grid so wires snap to them. The instance line is `@name @pinlist @symname`
(x1 <nets in port order> ed_uN_bB).

`xschem_netlist(sch, out_dir)` netlists a schematic with the kit's xschemrc (used by the
tests to check a parent schematic that instances the symbol).
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from ..circuit import Detector
from ..pdk import EdtilError, kit, tool
from .lef import port_direction

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
PITCH = 20          # pin spacing
STUB = 20           # pin line length outside the body


def symbol_text(det: Detector, spice_include=None) -> str:
    ports = det.ports
    left = [p for p in ports if port_direction(p) == "in"]
    right = [p for p in ports if port_direction(p) == "out"]
    top = [p for p in ports if p == "VDD"]
    bottom = [p for p in ports if p not in left + right + top]   # VSS
    rows = max(len(left), len(right))
    h = PITCH * (rows + 1)                   # body height
    w = 160                                  # body width
    y0 = -h // 2                             # body top (y grows downwards in xschem)
    x0 = -w // 2
    pos: dict[str, tuple[int, int, str]] = {}   # port -> pin end x, y, side
    for k, p in enumerate(left):
        pos[p] = (x0 - STUB, y0 + PITCH * (k + 1), "l")
    for k, p in enumerate(right):
        pos[p] = (x0 + w + STUB, y0 + PITCH * (k + 1), "r")
    for k, p in enumerate(top):
        pos[p] = (40 * k - 20 * (len(top) - 1), y0 - STUB, "t")
    for k, p in enumerate(bottom):
        pos[p] = (40 * k - 20 * (len(bottom) - 1), y0 + h + STUB, "b")

    out = [XSCHEM_HEADER, "G {}",
           "K {type=subcircuit",
           'format="@name @pinlist @symname"',
           'template="name=x1"',
           (f'spice_sym_def=".include {spice_include}"' if spice_include else "spice_primitive=true"),
           f'description="{det.name}: IR-UWB energy detector, {det.units} squarer unit(s), '
           f'{det.bits}-bit bank (edtil)"',
           "}", "V {}", "S {}", "E {}"]
    # body
    out += [f"L 4 {x0} {y0} {x0 + w} {y0} {{}}", f"L 4 {x0} {y0 + h} {x0 + w} {y0 + h} {{}}",
            f"L 4 {x0} {y0} {x0} {y0 + h} {{}}", f"L 4 {x0 + w} {y0} {x0 + w} {y0 + h} {{}}"]
    # pin stubs and names
    for p in ports:
        x, y, side = pos[p]
        if side == "l":
            out.append(f"L 4 {x} {y} {x0} {y} {{}}")
            out.append(f"T {{{p}}} {x0 + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "r":
            out.append(f"L 4 {x0 + w} {y} {x} {y} {{}}")
            out.append(f"T {{{p}}} {x0 + w - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "t":
            out.append(f"L 4 {x} {y} {x} {y0} {{}}")
            out.append(f"T {{{p}}} {x - 8} {y0 + 4} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 {x} {y0 + h} {x} {y} {{}}")
            out.append(f"T {{{p}}} {x - 8} {y0 + h - 16} 0 0 0.2 0.2 {{}}")
    # pin boxes, in port order: this order is the @pinlist order
    for p in ports:
        x, y, _ = pos[p]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={port_direction(p)}}}")
    out.append(f"T {{@symname}} {x0 + 5} {y0 + h + 4} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} {x0 + w - 5} {y0 - 18} 0 1 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def pin_positions(sym_text: str) -> dict[str, tuple[float, float, str]]:
    """Pin centre and direction of each B 5 box of a .sym text (in file order)."""
    pins = {}
    for ln in sym_text.splitlines():
        if ln.startswith("B 5 "):
            f = ln.split(None, 6)
            x = (float(f[2]) + float(f[4])) / 2
            y = (float(f[3]) + float(f[5])) / 2
            attrs = dict(a.split("=", 1) for a in f[6].strip("{}").split())
            pins[attrs["name"]] = (x, y, attrs["dir"])
    return pins


def write_symbol(det: Detector, out_path, spice_include=None) -> Path:
    """Write the xschem symbol of `det` to `out_path` (through a temporary name); returns the
    path. Name the file <det.name>.sym: xschem takes the subcircuit name (@symname) from it.

    The symbol has no schematic behind it. By default it is marked spice_primitive, so a
    parent netlist holds only the instance line (the .subckt comes from edtil.netlist). With
    `spice_include` (path of the cell's SPICE file), xschem writes `.include <path>` into the
    parent netlist instead (spice_sym_def)."""
    out_path = Path(out_path)
    if spice_include is not None and any(c in str(spice_include) for c in ' \t"{}'):
        raise EdtilError(f"spice_include path must not contain blanks, quotes or braces: {spice_include!r}")
    if out_path.stem != det.name:
        raise EdtilError(f"symbol file must be named {det.name}.sym (xschem takes the subcircuit "
                         f"name from it), got {out_path.name}")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_suffix(".sym.tmp")
    tmp.write_text(symbol_text(det, spice_include))
    os.replace(tmp, out_path)
    return out_path


def xschemrc() -> Path:
    path = kit() / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise EdtilError(f"kit xschemrc not found: {path}")
    return path


def xschem_netlist(sch, out_dir, timeout: float = 120) -> Path:
    """SPICE netlist of schematic `sch` by xschem (kit xschemrc) in `out_dir`; returns its path.
    xschem's exit status is not trusted (it may be non-zero on a good netlist): the file is."""
    exe = tool("xschem")
    sch = Path(sch).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    net = out_dir / (sch.stem + ".spice")
    if net.exists():
        net.unlink()
    env = dict(os.environ, PDK_ROOT=str(kit().parent), PDK="ihp-sg13g2")
    env.pop("DISPLAY", None)
    try:
        r = subprocess.run([exe, "--rcfile", str(xschemrc()), "-n", "-s", "-q", "-x",
                            "-o", str(out_dir), "-N", net.name, str(sch)],
                           cwd=sch.parent, env=env, capture_output=True, text=True,
                           timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise EdtilError(f"xschem timed out after {timeout:.0f} s netlisting {sch}") from None
    if not net.is_file() or ".end" not in net.read_text():
        msg = (r.stderr.strip() or r.stdout.strip() or f"exit status {r.returncode}").splitlines()[-1]
        raise EdtilError(f"xschem wrote no netlist for {sch}: {msg}")
    return net

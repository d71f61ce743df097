"""Fill bench templates (benches/*.cir) and run them on a detector at a corner.

Templates are plain ngspice decks with @name@ placeholders; a designer can fill them
by hand. Common placeholders: @libs@ @dut@ @dutname@ @ports@ @temp@ @vdd@ @vicm@ @ibias@, and
@nodesets@ (the npn13G2 self-heating nodes of the DUT, found in its netlist by model, so that
the same bench runs on the schematic and on the extracted view).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import netquery
from .circuit import Detector
from .netlist import spice
from .pdk import Corner, EdtilError
from .sim import lib_lines, run_deck

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def fill(template: str, values: dict) -> str:
    def rep(m):
        key = m.group(1)
        if key not in values:
            raise EdtilError(f"bench placeholder @{key}@ has no value")
        return str(values[key])
    return re.sub(r"@([a-zA-Z_][a-zA-Z0-9_]*)@", rep, template)


def outer_nodes(det: Detector) -> list[str]:
    """The bench's nodes on the DUT's ports, in port order (every bench's XDUT line)."""
    return ["vdd", "vss", "vip", "vin", "op", "on", "id", "en", "ph", "pho", "ibias"] + \
        [f"vb{k}" for k in range(det.bits)]


def vce_meas(det: Detector, dut: str, min_window: tuple[str, str] | None = None) -> str:
    """Control lines measuring every npn13G2's Vce (found by connectivity): RESULT vcemax<k>
    over the run and, with `min_window` (from, to), RESULT vcemin<k> inside it."""
    lines = [netquery.vce_lets(dut, det.name, outer_nodes(det))]
    for k in range(netquery.vce_count(dut, det.name)):
        lines += [f"meas tran vcemax{k} max vce{k}", f'echo "RESULT vcemax{k} $&vcemax{k}"']
        if min_window:
            lines += [f"meas tran vcemin{k} min vce{k} from={min_window[0]} to={min_window[1]}",
                      f'echo "RESULT vcemin{k} $&vcemin{k}"']
    return "\n".join(lines)


def common(det: Detector, corner: Corner, mismatch: bool = False, netlist: str | None = None) -> dict:
    vdd = corner.vdd                  # the corner's supply (spec/detector.yaml, conditions.corners)
    bits = " ".join(f"vb{k}" for k in range(det.bits))
    dut = netlist if netlist is not None else spice(det)
    return {
        "libs": lib_lines(corner.libs(mismatch)),
        "dut": dut,
        "nodesets": netquery.nodesets(dut, det.name),
        "dutname": det.name,
        "temp": corner.temp,
        "vdd": f"{vdd:.4g}",
        "vicm": det.sizes["vicm"],
        "ibias": det.sizes["ibias"],
        "bitnodes": bits,
        "bits": det.bits,
    }


def deck(bench: str, det: Detector, corner: Corner, mismatch: bool = False,
         netlist: str | None = None, **extra) -> str:
    path = BENCHES / f"{bench}.cir"
    if not path.is_file():
        raise EdtilError(f"bench not found: {path}")
    vals = common(det, corner, mismatch, netlist)
    vals.update(extra)
    return fill(path.read_text(), vals)


def run(bench: str, det: Detector, corner: Corner, name: str | None = None, timeout=600.0,
        workdir=None, mismatch=False, netlist=None, keep=False, **extra):
    return run_deck(deck(bench, det, corner, mismatch, netlist, **extra),
                    name=name or f"{bench}_{det.name}_{corner.name}", timeout=timeout,
                    workdir=workdir, keep=keep)

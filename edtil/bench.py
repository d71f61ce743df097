"""Fill bench templates (benches/*.cir) and run them on a detector at a corner.

Templates are plain ngspice decks with @name@ placeholders; a designer can fill them
by hand. Common placeholders: @libs@ @dut@ @dutname@ @ports@ @temp@ @vdd@ @vicm@ @ibias@.
"""
from __future__ import annotations

import re
from pathlib import Path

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


def common(det: Detector, corner: Corner, mismatch: bool = False, netlist: str | None = None) -> dict:
    vdd = det.sizes["vdd"] * corner.vdd_scale
    bits = " ".join(f"vb{k}" for k in range(det.bits))
    return {
        "libs": lib_lines(corner.libs(mismatch)),
        "dut": netlist if netlist is not None else spice(det),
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

"""DELIBERATE TEST BUG: one MOS device of a copy of the generated CDL (LVS netlist) drawn one grid
step (5 nm) wider in the schematic than in the layout: its W=... raised by 0.005 um."""
import re
from decimal import Decimal

from ._patch import substitute

STEP = Decimal("0.005")   # the kit's layout grid, um


def mos_widths(cdl: str) -> dict[str, Decimal]:
    """W (um) of every MOS line (M prefix) of a CDL, by device name."""
    return {m.group(1): Decimal(m.group(2))
            for m in re.finditer(r"^(M\S+) .* W=([0-9.]+)u\b", cdl, flags=re.M)}


def widest_mos(cdl: str) -> str:
    """The MOS with the largest W (first in the file among equals): one grid step is the smallest
    relative change there."""
    ws = mos_widths(cdl)
    if not ws:
        raise AssertionError("planted width: no MOS line with W=...u in the CDL")
    top = max(ws.values())
    return next(n for n, w in ws.items() if w == top)


def plant(cdl: str, device: str) -> tuple[str, str]:
    """`cdl` with `device`'s W one grid step larger; returns (netlist, description)."""
    w = mos_widths(cdl).get(device)
    if w is None:
        raise AssertionError(f"planted width: no MOS {device} with W=...u in the CDL")
    new = w + STEP
    out = substitute(cdl, rf"^({re.escape(device)} .* W=){re.escape(str(w))}u\b", rf"\g<1>{new}u",
                     f"{device} W {w} -> {new} um")
    return out, f"{device} W {w} -> {new} um in the CDL (+{STEP} um, {float(STEP / w):.1e} relative)"

"""The IHP SG13G2 kit in one place: paths, model sections, corners."""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path


class EdtilError(RuntimeError):
    """An error with a one-line message telling the user what to fix."""


def cores() -> int:
    """CPU cores this process may use (its affinity mask, e.g. under taskset or a CI limit)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # pragma: no cover (non-Linux)
        return os.cpu_count() or 2


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise EdtilError(f"IHP SG13G2 kit not found under {kit}: set PDK_ROOT to the folder holding ihp-sg13g2")
    return root


def kit() -> Path:
    return pdk_root() / "ihp-sg13g2"


def ngspice_models() -> Path:
    return kit() / "libs.tech" / "ngspice" / "models"


def spiceinit() -> Path:
    return kit() / "libs.tech" / "ngspice" / ".spiceinit"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise EdtilError(f"tool '{name}' not found on PATH: install it or add its folder to PATH")
    return path


@dataclass(frozen=True)
class Corner:
    """A process/voltage/temperature corner, named by the kit's library sections."""
    name: str
    mos: str
    hbt: str
    cap: str
    temp: float
    vdd_scale: float

    def libs(self, mismatch: bool = False) -> list[tuple[str, str]]:
        mos = self.mos + ("_mismatch" if mismatch else "")
        hbt = self.hbt + ("_mismatch" if mismatch else "")
        return [("cornerMOSlv.lib", mos), ("cornerHBT.lib", hbt),
                ("cornerCAP.lib", self.cap), ("cornerRES.lib", "res_typ")]


CORNERS: dict[str, Corner] = {
    "tt": Corner("tt", "mos_tt", "hbt_typ", "cap_typ", 27.0, 1.0),
    "ss_hot": Corner("ss_hot", "mos_ss", "hbt_wcs", "cap_wcs", 125.0, 0.9),
    "ff_cold": Corner("ff_cold", "mos_ff", "hbt_bcs", "cap_bcs", -40.0, 1.1),
    "sf": Corner("sf", "mos_sf", "hbt_typ", "cap_typ", 27.0, 1.0),
    "fs": Corner("fs", "mos_fs", "hbt_typ", "cap_typ", 27.0, 1.0),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise EdtilError(f"unknown corner '{name}': choose one of {', '.join(CORNERS)}") from None

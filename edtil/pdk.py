"""The IHP SG13G2 kit in one place: paths and tools; the corners as the specification defines them."""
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


KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    """The folder holding the kit. edtil is written for one kit, IHP SG13G2: a PDK naming
    another fails here with one line, as does a PDK_ROOT without the kit."""
    name = os.environ.get("PDK", KIT)
    if name != KIT:
        raise EdtilError(f"PDK={name}: edtil draws and simulates on the {KIT} kit only: set PDK={KIT}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / KIT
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
    """A process/voltage/temperature corner as spec/detector.yaml defines it (conditions.corners):
    the kit's library section of each model file, the temperature and the supply."""
    name: str
    mos: str
    hbt: str
    cap: str
    res: str
    temp: float
    vdd: float
    files: tuple = ("cornerMOSlv.lib", "cornerHBT.lib", "cornerCAP.lib", "cornerRES.lib")
    suffix: tuple = ("_mismatch", "_mismatch")

    def libs(self, mismatch: bool = False) -> list[tuple[str, str]]:
        """(file, section) of the four model files; a Monte Carlo die takes the MOS and HBT
        sections with the spec's mismatch suffix."""
        mos = self.mos + (self.suffix[0] if mismatch else "")
        hbt = self.hbt + (self.suffix[1] if mismatch else "")
        return list(zip(self.files, (mos, hbt, self.cap, self.res)))


def corners() -> dict[str, Corner]:
    """Every corner of the specification (spec/detector.yaml, conditions.corners)."""
    from .spec import conditions
    cond = conditions()
    lib = cond["libraries"]
    suf = cond.get("mismatch_suffix", {})
    out = {}
    for name, c in cond["corners"].items():
        try:
            out[name] = Corner(name, c["mos"], c["hbt"], c["cap"], c["res"], float(c["temp"]), float(c["vdd"]),
                               (lib["mos"], lib["hbt"], lib["cap"], lib["res"]),
                               (suf.get("mos", ""), suf.get("hbt", "")))
        except KeyError as exc:
            raise EdtilError(f"spec/detector.yaml: corner '{name}' lacks {exc.args[0]} under conditions.corners") from None
    return out


def corner(name: str) -> Corner:
    cs = corners()
    try:
        return cs[name]
    except KeyError:
        raise EdtilError(f"unknown corner '{name}': choose one of {', '.join(cs)}") from None

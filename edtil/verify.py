"""The kit's own judges: its KLayout DRC deck (run_drc.py) and LVS deck (run_lvs.py, deep mode),
with the verdict read from their reports (the LVS script exits 0 on a mismatch)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .pdk import EdtilError, kit


def eda_python() -> str:
    py = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not (Path(py).is_file() or shutil.which(py)):
        raise EdtilError(f"the EDA Python with klayout and pandas ({py}) not found: set PYTHON_EXE")
    return py


def _env() -> dict:
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit() / "libs.tech" / "klayout")
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def drc(gds: Path, cell: str, run_dir: Path, density: bool = False, jobs: int = 2,
        tables: list[str] | None = None) -> dict:
    """Full kit DRC deck; density/fill rules only when `density` (a finished tile).

    `tables` runs only those rule tables of the kit's deck (its own --table option, e.g.
    "metaln" for the Metal2-5 rules): used to judge a planted fault by the table that holds
    its rule. Sign-off always runs the whole deck (tables=None)."""
    deck = kit() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [eda_python(), str(deck), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
           f"--mp={jobs}"]
    if not density:
        cmd.append("--no_density")
    cmd += [f"--table={t}" for t in tables or []]
    t0 = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True, env=_env(), timeout=3600)
    (run_dir / "drc.log").write_text(r.stdout + r.stderr)
    dbs = sorted(run_dir.glob("**/*.lyrdb"))
    if not dbs:
        raise EdtilError(f"kit DRC produced no report for {cell} (see {run_dir / 'drc.log'})")
    counts: dict[str, int] = {}
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.iter("item"):
            cat = (item.findtext("category") or "?").strip("'\"")
            counts[cat] = counts.get(cat, 0) + 1
    return {"errors": sum(counts.values()), "by_rule": counts, "density": density, "tables": tables or "all",
            "seconds": round(time.time() - t0, 1), "reports": [str(d) for d in dbs]}


def lvs(gds: Path, cdl: Path, cell: str, run_dir: Path) -> dict:
    """Kit LVS deck in deep mode; pass only when the log says the netlists match."""
    deck = kit() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [eda_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True, env=_env(), timeout=3600)
    log = r.stdout + r.stderr
    (run_dir / "lvs.log").write_text(log)
    match = bool(re.search(r"Congratulations! Netlists match", log))
    mismatch = bool(re.search(r"ERROR : Netlists don't match|Netlists don't match", log))
    extracted = sorted(run_dir.glob("**/*_extracted.cir"))
    res = {"match": match and not mismatch, "seconds": round(time.time() - t0, 1),
           "log": str(run_dir / "lvs.log"),
           "extracted": str(extracted[0]) if extracted else None}
    return res


def drawn_fingers(gds: Path, cell: str) -> dict[str, int]:
    """Gate fingers of every MOS instance as drawn: the GatPoly-over-Activ regions inside each
    instance tagged with its schematic name (GDS property 1, written by the layout compiler), at
    any depth of the hierarchy (top -> leaf cell -> device cell -> kit PCell)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise EdtilError(f"cell {cell} not found in {gds}")
    act, poly = ly.layer(1, 0), ly.layer(5, 0)
    out = {}
    # instances tagged with a schematic name, at any depth below the top cell
    for ci in _below(top):
        for inst in ly.cell(ci).each_inst():
            name = inst.property(1)
            if name is None:
                continue
            c = inst.cell
            gates = (kdb.Region(c.begin_shapes_rec(poly)) & kdb.Region(c.begin_shapes_rec(act))).merged()
            out[str(name)] = gates.count()
    return out


def _below(top) -> list[int]:
    """The top cell and every cell under it."""
    seen, todo = [], [top.cell_index()]
    ly = top.layout()
    while todo:
        ci = todo.pop()
        if ci in seen:
            continue
        seen.append(ci)
        todo += list(ly.cell(ci).each_child_cell())
    return seen


def finger_check(gds: Path, cell: str, det) -> list[str]:
    """The LVS deck does not compare gate fingers: compare the drawn finger count of every MOS
    with the schematic's ng. Returns the differences (empty when all agree)."""
    drawn = drawn_fingers(gds, cell)
    bad = []
    for d in det.devices:
        if d.kind not in ("nmos", "pmos"):
            continue
        got = drawn.get(d.name)
        if got != d.params["ng"]:
            bad.append(f"{d.name}: {got} fingers drawn, {d.params['ng']} in the schematic")
    return bad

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


def lvs(gds: Path, cdl: Path, cell: str, run_dir: Path, ports: list[str] | None = None) -> dict:
    """Kit LVS deck in deep mode (its strict port mode). Pass ("match") only when the log says
    the netlists match ("compare") and the ports hold ("pins_ok"), read from the deck's LVS
    database (run_dir/<cell>.lvsdb):
      - every port of the schematic's top circuit is paired by the compare with the layout net
        that carries the same name, and every layout net named like a port is paired with that
        port's net (a pin label on the wrong net);
      - the schematic's ports are in the cell's interface order: `ports`, or the `.subckt` line of
        the simulation netlist beside the CDL (<cell>.spice), whose ports every bench's XDUT line
        connects by position. The compare cannot see this: the layout has no port order, and the CDL's body
        connects by name, so two ports swapped in the CDL's .SUBCKT line pass the kit deck.
    A missing or unreadable database, or no interface order to compare with, fails."""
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
    compare = match and not mismatch
    if ports is None:
        ports = subckt_ports(cdl.with_suffix(".spice"), cell)
    dbs = sorted(run_dir.glob(f"**/{cell}.lvsdb")) or sorted(run_dir.glob("**/*.lvsdb"))
    pins = port_check(dbs[0] if dbs else None, cell, ports)
    res = {"match": compare and pins["ok"], "compare": compare, "pins_ok": pins["ok"],
           "pin_problems": pins["problems"], "ports": pins["ports"], "ports_expected": ports,
           "seconds": round(time.time() - t0, 1),
           "log": str(run_dir / "lvs.log"), "lvsdb": str(dbs[0]) if dbs else None,
           "extracted": str(extracted[0]) if extracted else None}
    return res


def subckt_ports(netlist: Path, cell: str) -> list[str] | None:
    """The port names, in order, of `.subckt <cell>` in a SPICE netlist (continuation lines
    joined); None when the file or the line is missing."""
    if not netlist.is_file():
        return None
    text = re.sub(r"\n\+", " ", netlist.read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, flags=re.M | re.I)
    if not m:
        return None
    return [t for t in m.group(1).split() if "=" not in t]


def port_check(lvsdb: Path | None, cell: str, ports: list[str] | None) -> dict:
    """The ports as the kit deck's LVS database pairs them (see lvs()). Returns ok, the problems
    found and the schematic's port order as the deck read it."""
    import klayout.db as kdb
    out = {"ok": False, "problems": [], "ports": None}
    if lvsdb is None or not lvsdb.is_file():
        out["problems"].append("no LVS database (.lvsdb) written by the deck")
        return out
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(lvsdb))
    except RuntimeError as exc:
        out["problems"].append(f"LVS database unreadable: {exc}")
        return out
    xref, lay, sch = db.xref(), db.netlist(), db.reference
    if xref is None or lay is None or sch is None:
        out["problems"].append(f"LVS database {lvsdb} holds no netlists or cross-reference")
        return out
    lc = next((c for c in lay.each_circuit() if c.name.lower() == cell.lower()), None)
    sc = next((c for c in sch.each_circuit() if c.name.lower() == cell.lower()), None)
    if lc is None or sc is None:
        out["problems"].append(f"cell {cell} missing from the {'layout' if lc is None else 'schematic'} "
                               f"netlist of the LVS database")
        return out

    def names(net) -> set[str]:
        return {n.strip().upper() for n in (net.name or "").split(",") if n.strip()}

    sch_ports = [p.name() for p in sc.each_pin()]
    out["ports"] = sch_ports
    problems = out["problems"]
    port_nets = {}
    for p in sc.each_pin():
        net = sc.net_for_pin(p)
        if net is None:
            problems.append(f"port {p.name()}: no net in the schematic")
            continue
        port_nets[p.name().upper()] = net
        other = xref.other_net_for(net)
        if other is None:
            problems.append(f"port {p.name()}: no layout net paired with it")
        elif p.name().upper() not in names(other):
            problems.append(f"port {p.name()}: paired with layout net '{other.name}'")
    for net in lc.each_net():
        for n in names(net) & set(port_nets):
            other = xref.other_net_for(net)
            mine = port_nets[n]
            if other is None or (other.name, other.cluster_id) != (mine.name, mine.cluster_id):
                problems.append(f"layout net '{net.name}' named like port {n} is paired with schematic net "
                                f"'{other.name if other is not None else None}'")
    if ports is None:
        problems.append("no interface port order to check the schematic's against (no <cell>.spice beside "
                        "the CDL and no ports given)")
    elif [p.upper() for p in sch_ports] != [p.upper() for p in ports]:
        problems.append(f"schematic port order {' '.join(sch_ports)} is not the interface's {' '.join(ports)}")
    out["ok"] = not problems
    return out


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

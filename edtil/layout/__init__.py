"""Layout compiler: the detector's device list -> rows -> KLayout (kit PCells) -> GDS, and the
CDL the kit's LVS deck compares it against, both from the one circuit description."""
from __future__ import annotations

import json
import os
import subprocess
import tempfile
from pathlib import Path

from ..circuit import Detector, Device
from ..pdk import EdtilError, kit, tool

HERE = Path(__file__).resolve().parent

# Clusters of device groups, each filled into rows of its own, bottom to top. The RF path
# (followers, their sinks, the squarer with its gate switches, gate bias and coupling caps)
# shares rows, so that its nets stay short and never leave for a spine if they can help it.
CLUSTERS = [("rf", ["followers", "mirrors", "squarer", "switches"]),
            ("replica", ["replica", "buffers"]),
            ("loads", ["loads", "cmfb", "chopper", "dump"]),
            ("bank", ["bank"]),
            ("bias", ["bias", "logic"])]
ROW_WIDTH = 240.0
RF_EXTRA = ("RL1", "RL2")          # level resistors (and their segments) sit on the emitter nodes


def plan(det: Detector, row_width: float = ROW_WIDTH) -> dict:
    """Rows of drawn instances, cluster by cluster, in circuit order, filled left to right."""
    cluster_of = {g: name for name, gs in CLUSTERS for g in gs}
    rows = []
    def cluster(d):
        if d.name.startswith(RF_EXTRA):
            return "rf"
        c = cluster_of.get(d.group, "bias")
        return "replica" if c == "rf" and d.kind == "cap" else c   # tall MIMs out of the RF row
    for name, _ in CLUSTERS:
        devs = [x for d in det.devices if cluster(d) == name for x in expand(d)]
        if name == "bank":
            devs = centroid_order(devs)
        cur, width = [], 0.0
        for i, x in enumerate(devs):
            w = _width_estimate(x)
            # a squarer device and its two gate switches stay in one row (their gate node is
            # strapped inside the row)
            glue = sum(_width_estimate(y) for y in devs[i + 1:i + 3]) if x["name"].startswith("SQ") else 0
            if cur and width + w + glue > row_width:
                rows.append({"cluster": name, "devices": cur})
                cur, width = [], 0.0
            cur.append(x)
            width += w
        if cur:
            rows.append({"cluster": name, "devices": cur})
    # Metal5 spines of the nets that leave their row (and of the ports) run in a band across
    # the middle of the rows, so that row tracks reach them from both sides
    seen: dict[str, int] = {}
    for r in rows:
        for n in {n for x in r["devices"] for n in x["nodes"]} | {"VSS"} | (
                {"VDD"} if any(x["kind"] == "pmos" for x in r["devices"]) else set()):
            seen[n] = seen.get(n, 0) + 1
    n_sp = len({n for n, k in seen.items() if k > 1} | set(det.ports))
    x0 = round(row_width * 0.4, 1)
    # squarer gate nodes: strapped locally under their three devices (RF: every fF there is a
    # pole with the gate switch's on-resistance)
    straps = sorted({d.nodes[1] for d in det.devices if d.group == "squarer" and d.kind == "nmos"})
    return {"cell": det.name, "ports": det.ports, "rows": rows, "band": [x0, x0 + 0.6 * n_sp + 0.6],
            "straps": straps}


def expand(d: Device) -> list[dict]:
    """Drawn instances of a device: a capacitor of multiplicity m is m unit caps in parallel."""
    base = {"name": d.name, "kind": d.kind, "nodes": list(d.nodes), "params": dict(d.params)}
    m = d.params.get("m", 1) if d.kind == "cap" else 1
    if m == 1:
        return [base]
    return [dict(base, name=f"{d.name}_{k}", params=dict(d.params, m=1)) for k in range(m)]


def centroid_order(devs: list[dict]) -> list[dict]:
    """Bank unit capacitors in a common-centroid line: every bit's units sit in mirror pairs
    about the middle of the line (the unit CU0 and bit 0 share the middle pair), pairs of the
    bits interleaved; the bank switches follow."""
    units = [x for x in devs if x["kind"] == "cap" and (x["name"].startswith("CB") or x["name"] == "CU0")]
    rest = [x for x in devs if x not in units]
    by_bit: dict[str, list[dict]] = {}
    for x in units:
        key = "CB0" if x["name"] == "CU0" else x["name"].split("_")[0]
        by_bit.setdefault(key, []).append(x)
    pairs = []
    for key, xs in by_bit.items():
        n = len(xs) // 2
        for i in range(n):
            pairs.append(((i + 0.5) / n, key, xs[2 * i], xs[2 * i + 1]))
    pairs.sort(key=lambda p: (p[0], p[1]))
    n = len(pairs)
    line: list[dict | None] = [None] * (2 * n)
    for p, (_, _, a, b) in enumerate(pairs):
        line[p], line[2 * n - 1 - p] = a, b
    return [x for x in line if x is not None] + rest


def _width_estimate(x: dict) -> float:
    p = x["params"]
    if x["kind"] in ("nmos", "pmos"):
        return (p["l"] + 0.38) * p["ng"] + 2.8 + (1.2 if x["kind"] == "pmos" else 0)
    if x["kind"] == "npn":
        return 9.1
    if x["kind"] == "cap":
        return p["w"] + 5.2
    return p["l"] + 2.5 if p.get("b", 0) == 0 and p["l"] > 4 else 3.0


def cdl(det: Detector) -> str:
    """LVS netlist (CDL style: M/Q/C/R devices). Bulks: NMOS, npn substrate and poly-resistor
    bodies on VSS (the p-substrate, tapped to VSS), PMOS in NWell tapped to VDD."""
    out = [f"* {det.name} LVS netlist, generated by edtil", f".SUBCKT {det.name} {' '.join(det.ports)}"]
    for d in det.devices:
        p = d.params
        n = " ".join(d.nodes)
        if d.kind in ("nmos", "pmos"):
            out.append(f"M{d.name} {n} {d.model} W={p['w']:g}u L={p['l']:g}u ng={p['ng']} m=1")
        elif d.kind == "npn":
            out.append(f"Q{d.name} {n} npn13G2 Nx={p['Nx']} le=0.9u we=0.07u")
        elif d.kind == "cap":
            for x in expand(d):
                out.append(f"C{x['name']} {' '.join(x['nodes'])} cap_cmim w={p['w']:g}u l={p['l']:g}u m=1")
        else:
            out.append(f"R{d.name} {n} {d.model} w={p['w']:g}u l={p['l']:g}u b={p['b']} m=1")
    out.append(f".ENDS {det.name}")
    return "\n".join(out) + "\n"


def klayout_env() -> dict:
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit() / "libs.tech" / "klayout")
    return env


def draw(det: Detector, out_dir: Path) -> dict:
    """Write <cell>.gds and <cell>.cdl into out_dir; return the layout facts (bbox, area)."""
    kl = tool("klayout")
    out_dir.mkdir(parents=True, exist_ok=True)
    spec = plan(det)
    spec["out_gds"] = str(out_dir / f"{det.name}.gds")
    spec["out_json"] = str(out_dir / f"{det.name}.layout.json")
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as f:
        json.dump(spec, f)
    try:
        for attempt in range(3):
            r = subprocess.run([kl, "-zz", "-rd", f"spec={f.name}", "-r", str(HERE / "draw.py")],
                               capture_output=True, text=True, env=klayout_env(), timeout=600)
            # the kit's PCell library is loaded by KLayout at start-up and was seen missing
            # once in a while when many KLayout processes start together: try again
            if r.returncode == 0 or "PCell" not in (r.stderr + r.stdout):
                break
    finally:
        os.unlink(f.name)
    if r.returncode != 0 or not Path(spec["out_gds"]).is_file():
        tail = (r.stderr or r.stdout).strip().splitlines()[-3:]
        raise EdtilError(f"KLayout could not draw {det.name}: {' / '.join(tail)}")
    (out_dir / f"{det.name}.cdl").write_text(cdl(det))
    return json.loads(Path(spec["out_json"]).read_text())

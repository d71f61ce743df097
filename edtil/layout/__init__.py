"""Layout compiler: the detector's device list -> rows -> KLayout (kit PCells) -> GDS, and the
CDL the kit's LVS deck compares it against, both from the one circuit description."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..circuit import Detector, Device, net_classes
from ..pdk import EdtilError, kit, tool

HERE = Path(__file__).resolve().parent

# Leaf cells and floorplan rules. Every device of the circuit description lands in exactly one
# leaf cell (or, for capacitors, in one of the two capacitor arrays); devices of groups this list
# does not know fall into a leaf of their own group, placed after the known ones.
RF_LEAVES = ("followers", "squarer", "buffers", "res_RL1", "res_RL2", "res_RGP", "res_RGN")
LEAF_OF_GROUP = {"followers": "followers", "mirrors": "followers", "buffers": "buffers",
                 "loads": "loads", "chopper": "chopper", "dump": "dump", "cmfb": "cmfb",
                 "replica": "replica", "bias": "bias", "logic": "logic", "bank": "bankswitch"}
RES_KINDS = ("res", "rhigh")
BANK_GROUP = "bank"


def _dev(d: Device, **kw) -> dict:
    x = {"name": d.name, "kind": d.kind, "nodes": list(d.nodes), "params": dict(d.params)}
    x.update(kw)
    return x


def _dummy_like(x: dict, name: str) -> dict:
    """A matching dummy: the same device with every terminal on VSS (the kit's LVS deck purges
    devices whose terminals all sit on one net, so dummies need no netlist entry)."""
    return {"name": name, "kind": x["kind"], "nodes": ["VSS"] * 4, "params": dict(x["params"]),
            "dummy": True}


def _pn_twin(a: str, b: str) -> bool:
    """Names that differ in exactly one position, P in one and N in the other (QP/QN, MSP/MSN)."""
    if len(a) != len(b):
        return False
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    return len(diff) == 1 and set(diff[0]) == {"P", "N"}


def symmetric(devs: list[dict]) -> list[dict]:
    """Order a leaf's devices mirror-symmetrically: each P-side device and its N-side twin (same
    kind and size) sit at the same distance from the leaf's axis, unpaired devices in the middle."""
    left, right, mid, used = [], [], [], set()
    for i, a in enumerate(devs):
        if i in used:
            continue
        for j in range(i + 1, len(devs)):
            b = devs[j]
            if j not in used and a["kind"] == b["kind"] and a["params"] == b["params"] \
                    and _pn_twin(a["name"], b["name"]):
                p, n = (a, b) if [c for c, e in zip(a["name"], b["name"]) if c != e] == ["P"] else (b, a)
                left.append(p)
                right.append(n)
                used |= {i, j}
                break
        else:
            mid.append(a)
            used.add(i)
    return left[::-1] + mid + right


def squarer_leaf(devs: list[dict], unit: int) -> list[dict]:
    """One squarer unit: the four triode NMOS in a row with a matching dummy at each end
    (interdigitated A B C D, mirrored in every second unit so that the units together are common
    centroid), their gate (or source) switches beside them, those of A/B on the left and of C/D on
    the right, so every gate node runs over a few microns only."""
    core = sorted([d for d in devs if d["name"].startswith("SQ")], key=lambda d: d["name"])
    sw = [d for d in devs if d not in core]
    if unit % 2 == 0:
        core = core[::-1]
    half = {d["name"][len(f"SQ{unit}"):len(f"SQ{unit}") + 1] for d in core[:len(core) // 2]}
    left = [d for d in sw if d["name"][3:4] in half] if len(core) == 4 else sw[:len(sw) // 2]
    right = [d for d in sw if d not in left]
    out = left[:]
    if core:
        out.append(_dummy_like(core[0], f"DUMMY_SQ{unit}L"))
        out += core
        out.append(_dummy_like(core[-1], f"DUMMY_SQ{unit}R"))
    return out + right


def _base(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def _seg_index(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 0


def _chain_from(segs: list[Device], net: str) -> list[dict] | None:
    """The segments of one folded resistor in order from the end on `net` outwards."""
    segs = sorted(segs, key=lambda d: _seg_index(d.name))
    if net in segs[-1].nodes[:2] and net not in segs[0].nodes[:2]:
        segs = segs[::-1]
    if net not in segs[0].nodes[:2]:
        return None
    return [_dev(d) for d in segs]


def core_plan(det: Detector) -> dict | None:
    """The RF core: both emitter followers with their sinks, the squarer units with their gate
    switches in one shared-diffusion chain, the level and gate resistors' ends, the coupling caps
    and the common-gate buffers, mirror-symmetric P | N. None when the circuit's RF path is not of
    the form this cell knows (gate chopping with two PMOS switches per squarer device, two npn
    followers, P/N twins): the generic leaves take it then."""
    by = {d.name: d for d in det.devices}
    sq = [d for d in det.devices if d.group == "squarer" and d.kind == "nmos" and re.match(r"^SQ\d+[A-D]$", d.name)]
    if not sq:
        return None
    units = sorted({int(re.match(r"^SQ(\d+)", d.name).group(1)) for d in sq})
    srcs = {d.nodes[2] for d in sq}
    drains = {d.nodes[0] for d in sq}
    if len(srcs) != 2 or len(drains) != 2:
        return None
    sw = {}
    for d in sq:
        a, b = by.get(d.name.replace("SQ", "SG") + "1"), by.get(d.name.replace("SQ", "SG") + "2")
        if not a or not b or a.kind != "pmos" or b.kind != "pmos" or a.nodes[2] != d.nodes[1] \
                or b.nodes[2] != d.nodes[1] or a.params != b.params:
            return None
        sw[d.name] = (a, b)
    drives = {x.nodes[0] for a, b in sw.values() for x in (a, b)}
    if len(drives) != 2:
        return None
    # P/N twins: followers (emitter = squarer source net), CG buffers (source = squarer drain net),
    # coupling caps (on the gate-drive nets), sinks (drain on an emitter net)
    npn = [d for d in det.devices if d.kind == "npn" and d.nodes[2] in srcs]
    cgs = [d for d in det.devices if d.kind == "nmos" and d.group != "squarer" and d.nodes[2] in drains]
    caps = [d for d in det.devices if d.kind == "cap" and set(d.nodes[:2]) & drives]
    sinks = [d for d in det.devices if d.kind == "nmos" and d.group != "squarer" and d.nodes[0] in srcs
             and d.nodes[2] == "VSS"]

    def split(devs):
        p, n = [], []
        for a in devs:
            tw = [b for b in devs if b is not a and _pn_twin(a.name, b.name) and a.kind == b.kind
                  and a.params == b.params]
            if len(tw) != 1:
                return None
            diff = [x for x, y in zip(a.name, tw[0].name) if x != y]
            (p if diff == ["P"] else n).append(a)
        return p, n
    parts = [split(x) for x in (npn, cgs, caps, sinks)]
    if any(x is None for x in parts) or any(len(x[0]) != 1 for x in parts[:3]):
        return None
    (qp, qn), (cgp, cgn), (cp_, cn_), (skp, skn) = [(x[0], x[1]) for x in parts]
    qp, qn, cgp, cgn, cp_, cn_ = qp[0], qn[0], cgp[0], cgn[0], cp_[0], cn_[0]
    if cp_.params.get("m", 1) != 1:
        return None
    sp, sn, X, Y = qp.nodes[2], qn.nodes[2], cgp.nodes[2], cgn.nodes[2]
    gp = (set(cp_.nodes[:2]) & drives).pop()
    gn = (set(cn_.nodes[:2]) & drives).pop()
    if {sp, sn} != srcs or {X, Y} != drains or {gp, gn} != drives:
        return None
    skp = sorted(skp, key=lambda d: -d.params["w"] * d.params["ng"])
    skn = [next(b for b in skn if _pn_twin(a.name, b.name)) for a in skp]
    # resistor chains ending on the emitter nets (level) and on the gate-drive nets (gate bias)
    chains: dict[str, list[Device]] = {}
    for d in det.devices:
        if d.kind in RES_KINDS:
            chains.setdefault(_base(d.name), []).append(d)
    rl = {n: [k for k, v in chains.items() if any(n in d.nodes[:2] for d in v)] for n in (sp, sn, gp, gn)}
    if any(len(v) != 1 for v in rl.values()):
        return None
    rch = {n: _chain_from(chains[v[0]], n) for n, v in rl.items()}
    if any(v is None for v in rch.values()):
        return None
    # the chain: per unit A D C B, mirrored (B C D A) in every second unit: common centroid
    slots = []
    for i, u in enumerate(units):
        order = "ADCB" if i % 2 == 0 else "BCDA"
        for t in order:
            d = by.get(f"SQ{u}{t}")
            if d is None:
                return None
            slots.append(d)
    # switch pairs: orientation so that neighbouring pairs share a drain (gp/gn) diffusion
    pmos_strips, nmos_strips, items = [], [], []
    prev_d = prev_s = None
    for k, d in enumerate(slots):
        a, b = sw[d.name]
        if prev_d is None or prev_d == a.nodes[0]:
            left, right = a, b
        elif prev_d == b.nodes[0]:
            left, right = b, a
        else:
            return None
        dn, sn_ = d.nodes[0], d.nodes[2]
        if prev_s is None or prev_s == dn:
            nl, nr = dn, sn_
        elif prev_s == sn_:
            nl, nr = sn_, dn
        else:
            return None
        prev_d, prev_s = right.nodes[0], nr
        items.append({"sq": _dev(d), "swl": _dev(left), "swr": _dev(right), "nl": nl, "nr": nr})
    dummies = [_dummy_like(_dev(slots[0]), "DUMMY_SQL"), _dummy_like(_dev(slots[-1]), "DUMMY_SQR")]
    side = lambda q, cg, cap, sk, lvl, gr: {"q": _dev(q), "cg": _dev(cg), "cap": _dev(cap),
                                            "sinks": [_dev(x) for x in sk], "rl": lvl, "rg": gr}
    core = {"nets": {"sp": sp, "sn": sn, "X": X, "Y": Y, "gp": gp, "gn": gn},
            "P": side(qp, cgp, cp_, skp, rch[sp], rch[gp]),
            "N": side(qn, cgn, cn_, skn, rch[sn], rch[gn]),
            "chain": items, "dummies": dummies}
    names = {qp.name, qn.name, cgp.name, cgn.name, cp_.name, cn_.name} | {x.name for x in skp + skn}
    names |= {d.name for d in slots} | {x.name for a, b in sw.values() for x in (a, b)}
    names |= {x["name"] for v in rch.values() for x in v}
    core["names"] = sorted(names)
    return core


def leaves(det: Detector) -> tuple[list[dict], list[dict], list[dict]]:
    """(leaf cells in placement order, bank capacitors, other capacitors)."""
    groups: dict[str, list[dict]] = {}
    order: list[str] = []
    bank, misc = [], []
    core = core_plan(det)
    in_core = set(core["names"]) if core else set()
    if core:
        devs = [x for d in det.devices if d.name in in_core for x in [_dev(d)]] + core["dummies"]
        groups["rfcore"] = devs
        order.append("rfcore")

    def put(key, x):
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(x)

    for d in det.devices:
        if d.name in in_core:
            continue
        if d.kind == "cap":
            (bank if d.group == BANK_GROUP else misc).append(_dev(d))
        elif d.kind in RES_KINDS:
            put("res_" + re.sub(r"_\d+$", "", d.name), _dev(d))
        elif d.group in ("squarer", "switches"):
            m = re.match(r"^S[QGS](\d+)", d.name)
            put(f"squarer{m.group(1)}" if m else d.group, _dev(d))
        else:
            put(LEAF_OF_GROUP.get(d.group, d.group or "misc"), _dev(d))
    out = []
    for key in order:
        devs = groups[key]
        if key == "rfcore":
            out.append({"name": key, "devices": devs, "rf": True, "kind": "core", "core": core})
            continue
        if key.startswith("squarer") and key[7:].isdigit():
            devs = squarer_leaf(devs, int(key[7:]))
            rf = True
        elif key.startswith("res_"):
            devs = sorted(devs, key=lambda x: int(x["name"].rsplit("_", 1)[1]) if re.search(r"_\d+$", x["name"]) else 0)
            rf = key in RF_LEAVES
        else:
            devs = symmetric(devs)
            rf = key in RF_LEAVES
        out.append({"name": key, "devices": devs, "rf": rf, "kind": "res" if key.startswith("res_") else "mos"})
    # RF leaves first, in the order of RF_LEAVES (squarer units in unit order)
    def rank(leaf):
        n = leaf["name"]
        if n == "rfcore":
            return (0, -1, 0)
        if n.startswith("squarer") and n[7:].isdigit():
            return (0, RF_LEAVES.index("squarer"), int(n[7:]))
        if n in RF_LEAVES:
            return (0, RF_LEAVES.index(n), 0)
        return (1, 0, 0)
    out.sort(key=rank)
    return out, bank, misc


def bank_grid(det: Detector, bank: list[dict]) -> list[list]:
    """The bank's unit capacitors in a 2-D common-centroid array: every bit's units come in pairs
    placed point-symmetrically about the array's centre (so each bit's centroid is the centre),
    the largest bit first from the outer rows inwards; the always-on unit and bit 0 share the pair
    nearest the centre. Returns rows (bottom first) of unit dicts; the dummy ring is added by the
    drawing."""
    units = [x for d in bank for x in expand_dict(d)]
    n = len(units)
    bits = max(1, round(math.log2(n))) if n else 0
    if n == 0:
        return []
    rows = 2 ** (bits // 2)
    cols = n // rows
    if rows * cols != n:                 # not a power of two: a near-square grid, filled in order
        cols = math.ceil(math.sqrt(n))
        rows = math.ceil(n / cols)
        flat = units + [None] * (rows * cols - n)
        return [flat[r * cols:(r + 1) * cols] for r in range(rows)]
    by_dev: dict[str, list[dict]] = {}
    for x in units:
        by_dev.setdefault(x["base"], []).append(x)
    singles = [k for k, v in by_dev.items() if len(v) == 1]
    multi = sorted((k for k, v in by_dev.items() if len(v) > 1), key=lambda k: -len(by_dev[k]))
    grid = [[None] * cols for _ in range(rows)]
    # positions of the upper half, from the top row down, left to right: the last ones are
    # nearest the centre
    upper = [(r, c) for r in range(rows - 1, rows // 2 - 1, -1) for c in range(cols)] if rows > 1 \
        else [(0, c) for c in range(cols // 2)]
    def rot(p):
        return (rows - 1 - p[0], cols - 1 - p[1])
    k = 0
    for key in multi:
        xs = by_dev[key]
        for i in range(0, len(xs) - 1, 2):
            p = upper[k]
            grid[p[0]][p[1]] = xs[i]
            q = rot(p)
            grid[q[0]][q[1]] = xs[i + 1]
            k += 1
    rest = [by_dev[s][0] for s in singles]
    while rest:
        p = upper[k]
        grid[p[0]][p[1]] = rest.pop(0)
        if rest:
            q = rot(p)
            grid[q[0]][q[1]] = rest.pop(0)
        k += 1
    return grid


def cap_plates(nodes, ports) -> tuple[str, str]:
    """(top plate, bottom plate) of a MIM capacitor as drawn and as written in the CDL (the kit's
    LVS deck tells the plates apart; the kit's cap_cmim model is symmetric, 55 mOhm in series
    on PLUS). A port or VSS goes to the bottom plate (Metal5, nearer the wiring below), so the
    sensitive node (a squarer gate node gp/gn, the CMFB sense node cmx) is the top plate."""
    a, b = nodes[:2]
    quiet = set(ports) | {"VSS"}
    if a in quiet and b not in quiet:
        return b, a
    return a, b


def dummy_caps(det: Detector) -> list[dict]:
    """The ring of dummy unit capacitors around the bank, both plates on VSS (written into the
    CDL: the kit's LVS deck keeps a capacitor whose plates are shorted)."""
    grid = bank_grid(det, [_dev(d) for d in det.devices if d.kind == "cap" and d.group == BANK_GROUP])
    if not grid:
        return []
    unit = next(u for r in grid for u in r if u)
    n = 2 * (len(grid[0]) + 2) + 2 * len(grid)
    return [{"name": f"DUMMY{k}", "params": dict(unit["params"])} for k in range(n)]


def expand_dict(d: dict) -> list[dict]:
    m = d["params"].get("m", 1)
    base = dict(d, base=d["name"], params=dict(d["params"], m=1))
    if m == 1:
        return [base]
    return [dict(base, name=f"{d['name']}_{k}") for k in range(m)]


def plan(det: Detector) -> dict:
    lv, bank, misc = leaves(det)
    grid = bank_grid(det, bank)
    caps = [x for d in misc for x in expand_dict(d)]
    for x in caps + [u for r in grid for u in r if u]:
        x["top"], x["bot"] = cap_plates(x["nodes"], det.ports)
    return {"cell": det.name, "ports": det.ports, "leaves": lv, "bank": grid, "misc_caps": caps,
            "rf_nets": rf_nets(det), **net_classes(det)}


def rf_nets(det: Detector) -> list[str]:
    """The RF-critical nets: emitters, squarer gates and their coupling-cap nodes, squarer drains."""
    out = ["sp", "sn", "gp", "gn", "X", "Y"]
    for d in det.devices:
        if d.group == "squarer" and d.kind == "nmos":
            out += [d.nodes[1], d.nodes[2]]
    nets = {n for d in det.devices for n in d.nodes}
    return [n for n in dict.fromkeys(out) if n in nets]


def expand(d: Device) -> list[dict]:
    """Drawn instances of a device: a capacitor of multiplicity m is m unit caps in parallel."""
    base = {"name": d.name, "kind": d.kind, "nodes": list(d.nodes), "params": dict(d.params)}
    m = d.params.get("m", 1) if d.kind == "cap" else 1
    if m == 1:
        return [base]
    return [dict(base, name=f"{d.name}_{k}", params=dict(d.params, m=1)) for k in range(m)]


def cdl(det: Detector) -> str:
    """LVS netlist (CDL style: M/Q/C/R devices). Bulks: NMOS, npn substrate and poly-resistor
    bodies on VSS (the p-substrate, tapped to VSS), PMOS in NWell tapped to VDD. MIM plates in
    the drawn orientation (cap_plates); the matching dummies (squarer dummy MOS, the bank's ring
    of dummy units) with every terminal on VSS, as drawn: the deck keeps them as devices."""
    out = [f"* {det.name} LVS netlist, generated by edtil", f".SUBCKT {det.name} {' '.join(det.ports)}"]
    for d in det.devices:
        p = d.params
        n = " ".join(d.nodes)
        if d.kind in ("nmos", "pmos"):
            out.append(f"M{d.name} {n} {d.model} W={p['w']:g}u L={p['l']:g}u ng={p['ng']} m=1")
        elif d.kind == "npn":
            out.append(f"Q{d.name} {n} npn13G2 Nx={p['Nx']} le=0.9u we=0.07u")
        elif d.kind == "cap":
            t, b = cap_plates(d.nodes, det.ports)
            for x in expand(d):
                out.append(f"C{x['name']} {t} {b} cap_cmim w={p['w']:g}u l={p['l']:g}u m=1")
        else:
            out.append(f"R{d.name} {n} {d.model} w={p['w']:g}u l={p['l']:g}u b={p['b']} m=1")
    for leaf in leaves(det)[0]:
        for x in leaf["devices"]:
            if x.get("dummy") and x["kind"] in ("nmos", "pmos"):
                p = x["params"]
                model = "sg13_lv_nmos" if x["kind"] == "nmos" else "sg13_lv_pmos"
                out.append(f"M{x['name']} VSS VSS VSS VSS {model} W={p['w']:g}u L={p['l']:g}u ng={p['ng']} m=1")
    for x in dummy_caps(det):
        p = x["params"]
        out.append(f"C{x['name']} VSS VSS cap_cmim w={p['w']:g}u l={p['l']:g}u m=1")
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
        tail = (r.stderr or r.stdout).strip().splitlines()[-6:]
        raise EdtilError(f"KLayout could not draw {det.name}: {' / '.join(tail)}")
    (out_dir / f"{det.name}.cdl").write_text(cdl(det))
    return json.loads(Path(spec["out_json"]).read_text())

"""Parasitic extraction with klayout-pex (kpex, its own Python >= 3.12 venv at .venv-pex):
2.5D coupling-capacitance mode (CC). RC mode aborts on layouts holding npn13G2 (KIT_NOTES), so
the extracted view holds every device as drawn plus the wiring capacitance to ground and between
nets; wire resistance is not in it."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .circuit import Detector
from .pdk import EdtilError, kit

ROOT = Path(__file__).resolve().parent.parent
KPEX = ROOT / ".venv-pex" / "bin" / "kpex"


def mode() -> dict:
    """What the extracted view is made with: the spec's conditions.extraction (tool, engine, mode,
    blackbox, RC corners, wire resistance), recorded in every sign-off report (the unmet list
    holds a view with wire resistance, and the RC corners other than nominal, as not built)."""
    from .spec import conditions
    x = dict(conditions()["extraction"])
    if x.get("tool") != "kpex" or x.get("engine") != "2.5D" or x.get("mode") not in ("CC", "RC", "R"):
        raise EdtilError(f"spec/detector.yaml conditions.extraction {x}: edtil extracts with kpex's 2.5D "
                         "engine in mode CC, RC or R")
    if list(x.get("rc_corners") or []) != ["nominal"]:
        raise EdtilError(f"spec/detector.yaml conditions.extraction rc_corners {x.get('rc_corners')}: kpex's "
                         "ihp-sg13g2 technology holds one (nominal) RC corner")
    if bool(x.get("wire_resistance")) != (x["mode"] != "CC"):
        raise EdtilError("spec/detector.yaml conditions.extraction: wire_resistance must be true exactly "
                         "for mode RC or R")
    x["dimension"] = x["engine"]
    return x


def command(det: Detector, gds: Path, cdl: Path, out: Path, threads: int) -> list[str]:
    """The kpex command line of an extraction, from the spec's conditions.extraction."""
    m = mode()
    return [str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
            "--cell", det.name, f"--{m['engine']}", "--mode", m["mode"],
            "--blackbox", "true" if m["blackbox"] else "false",
            "--threads", str(threads), "--out-dir", str(out)]

CONTENT = ("devices as drawn (kit LVS extraction: MOS W/L/AS/AD/PS/PD, npn13G2, cap_cmim, rppd, "
           "rhigh) + wiring capacitance to ground and net-to-net coupling (kpex 2.5D, CC mode); "
           "no wire resistance (kpex RC mode aborts on npn13G2)")


def kpex_exe() -> Path:
    exe = Path(os.environ.get("KPEX", KPEX))
    if not exe.is_file():
        raise EdtilError(f"kpex not found at {exe}: run `make pex-venv` (klayout-pex in a Python 3.12 venv)")
    return exe


def extract(det: Detector, cell_dir: Path, threads: int = 2) -> Path:
    """Run kpex on build/<cell>/<cell>.gds; return the path of the wrapped extracted netlist
    build/<cell>/<cell>_pex.spice, a .subckt with the block's ports that benches instance as
    they do the schematic netlist."""
    gds, cdl = cell_dir / f"{det.name}.gds", cell_dir / f"{det.name}.cdl"
    if not gds.is_file():
        raise EdtilError(f"{gds} not found: run `edtil build` first")
    out = cell_dir / "pex"
    if out.exists():
        shutil.rmtree(out)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit().parent)
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = str(kit() / "libs.tech" / "klayout")
    cmd = command(det, gds, cdl, out, threads)
    t0 = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=3600)
    (cell_dir / "pex.log").write_text(r.stdout + r.stderr)
    found = sorted(out.glob("**/*_k25d_pex_netlist.spice"))
    if r.returncode != 0 or not found:
        raise EdtilError(f"kpex failed on {det.name} (see {cell_dir / 'pex.log'})")
    text = wrap(found[0].read_text(), det)
    dst = cell_dir / f"{det.name}_pex.spice"
    tmp = dst.with_suffix(".spice.tmp")
    tmp.write_text(text)
    tmp.replace(dst)
    print(f"[edtil] {det.name}: extracted in {time.time() - t0:.0f} s -> {dst}", flush=True)
    return dst


def wrap(kpex_text: str, det: Detector) -> str:
    """kpex's subcircuit lists every net as a pin: inline its body in a .subckt with the block's
    ports in the schematic's order, so that its internal nets are nodes of the block (benches
    probe xdut.sp, xdut.vc, ...). Nets named inside a leaf cell (``\\$1.sp``) take their plain
    schematic name when that name is not used otherwise."""
    lines = kpex_text.replace("\n+", " ").splitlines()
    pins, body, inside = None, [], False
    for ln in lines:
        m = re.match(r"^\.SUBCKT\s+\S+\s+(.*)$", ln, re.I)
        if m and pins is None:
            pins, inside = m.group(1).split(), True
            continue
        if inside and re.match(r"^\.ENDS\b", ln, re.I):
            inside = False
            continue
        if inside:
            body.append(ln)
    if pins is None:
        raise EdtilError(f"kpex netlist has no .SUBCKT for {det.name}")
    missing = [p for p in det.ports if p not in pins]
    if missing:
        raise EdtilError(f"extracted netlist lacks the ports {missing}")
    plain = set(pins)
    rename = {}
    for p in pins:
        m = re.match(r"^\\\$\d+\.(\w+)$", p)
        if m and m.group(1) not in plain and m.group(1) not in rename.values():
            rename[p] = m.group(1)
    # kpex names its instances X$n: '$' starts a variable in ngspice's control language, so a
    # bench could not name a node inside one (v(xdut.x$286.t)); they become XE<n>
    text = "\n".join(body)
    if re.search(r"^XE\d+\b", text, re.M):
        raise EdtilError("kpex netlist already holds instances named XE<n>: cannot rename X$n")
    text = re.sub(r"^X\$(\d+)\b", r"XE\1", text, flags=re.M)
    for old, new in rename.items():
        text = re.sub(rf"(?<=\s){re.escape(old)}(?=\s|$)", new, text, flags=re.M)
    return "\n".join([f"* {det.name} extracted view: {CONTENT}",
                      f".subckt {det.name} {' '.join(det.ports)}", text, f".ends {det.name}"]) + "\n"


# differential signal pairs of the detector whose halves a clock must couple into alike
# (p side first): the nodes a chopper swaps, and the integrating nodes with the bank behind them
SWAPPED_PAIRS = [("P", "N"), ("cp", "cn"), ("lcp", "lcn"), ("lp", "ln"), ("dx", "dy"), ("X", "Y"),
                 ("sp", "sn"), ("gp", "gn")]


def clock_balance(text: str, det: Detector) -> dict:
    """Coupling imbalance of every clock of the extracted view (fF): for each clock, the sum over
    the swapped pairs of |C(clock, p) - C(clock, n)|, and over the integrating nodes (OP and the
    bank's p nodes against ON and the n nodes) C(clock, p side) - C(clock, n side). A pair of
    complementary clocks is counted as one: its edges are opposite, so what matters is the
    difference of the two clocks' imbalances. Only the extracted capacitors (Cext) count."""
    from .circuit import net_classes
    cap: dict[frozenset, float] = {}
    for ln in text.splitlines():
        if ln.startswith("Cext"):
            f = ln.split()
            v = f[3]
            val = float(v[:-1]) if v.lower().endswith("f") else float(v) * 1e15
            key = frozenset((f[1], f[2]))
            cap[key] = cap.get(key, 0.0) + val

    def c(a, b):
        return cap.get(frozenset((a, b)), 0.0)

    pside = ["OP"] + [f"c{k}p" for k in range(det.bits)]
    nside = ["ON"] + [f"c{k}n" for k in range(det.bits)]
    nc = net_classes(det)
    groups = [tuple(p) for p in nc["pairs"]]
    groups += [(k,) for k in nc["clocks"] if not any(k in g for g in groups)]
    out = {}
    for g in groups:
        sign = [1.0] + [-1.0] * (len(g) - 1)     # a complementary clock swings the other way
        swapped = sum(abs(sum(s * (c(k, p) - c(k, n)) for s, k in zip(sign, g))) for p, n in SWAPPED_PAIRS)
        integ = sum(s * (sum(c(k, p) for p in pside) - sum(c(k, n) for n in nside)) for s, k in zip(sign, g))
        out["/".join(g)] = {"swapped_fF": round(swapped, 3), "integrating_fF": round(integ, 3)}
    return out

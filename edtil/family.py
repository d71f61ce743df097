"""`edtil family` / `make family`: build and check all 20 sizes in parallel; one table."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .circuit import BITS_RANGE, UNITS_RANGE
from .pdk import cores

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def _one(units: int, bits: int, va: bool) -> dict:
    cell = f"ed_u{units}_b{bits}"
    t0 = time.time()
    cmd = [sys.executable, "-m", "edtil.cli", "build", "--units", str(units), "--bits", str(bits),
           "--check", "--jobs", "1"] + ([] if va else ["--no-va"])
    (BUILD / "family").mkdir(parents=True, exist_ok=True)
    logf = BUILD / "family" / f"{cell}.log"
    with open(logf, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    row = {"cell": cell, "rc": rc, "seconds": round(time.time() - t0), "log": str(logf)}
    res = BUILD / cell / "results.json"
    if res.is_file():
        data = json.loads(res.read_text())
        row["area"] = data.get("layout", {}).get("area_um2")
        row["drc"] = data.get("drc", {}).get("errors")
        row["lvs"] = data.get("lvs", {}).get("pass")
    print(f"  {cell}: rc {rc} in {row['seconds']} s", flush=True)
    return row


def run_family(jobs: int | None = None, va: bool = False) -> int:
    jobs = jobs or max(1, cores())
    sizes = [(u, b) for u in UNITS_RANGE for b in BITS_RANGE]
    print(f"edtil family: {len(sizes)} sizes on {jobs} worker(s)", flush=True)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda ub: _one(*ub, va), sizes))
    print("| size | area (um^2) | DRC errors | LVS | time (s) |")
    print("|---|---|---|---|---|")
    bad = 0
    for r in rows:
        ok = r["rc"] == 0 and r.get("drc") == 0 and r.get("lvs") is True
        bad += not ok
        area = f"{r['area']:.0f}" if r.get("area") else "-"
        print(f"| {r['cell']} | {area} | {r.get('drc', '-')} | "
              f"{'match' if r.get('lvs') else 'FAIL'} | {r['seconds']} |")
    print(f"{len(rows) - bad}/{len(rows)} sizes DRC- and LVS-clean in {time.time() - t0:.0f} s")
    (BUILD / "family" / "family.json").write_text(json.dumps(rows, indent=1))
    return 0 if bad == 0 else 1

"""`edtil family` / `make family`: build and check all 20 sizes in parallel; one table."""
from __future__ import annotations

import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .circuit import BITS_RANGE, UNITS_RANGE
from .evidence import inputs_hash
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


# ---- family sign-off: the post-layout check of every size --------------------------------------
POST_ROWS = ("conversion_gain", "eq4_fit_error", "f3db", "droop", "dump_time", "i_int", "i_idle",
             "hbt_vce_max", "hbt_vce_min", "cmfb_pm", "train_margin", "area")


def post_check(units: int, bits: int, out_root: Path = BUILD, jobs: int = 1) -> dict:
    """The family's post-layout check of one size: the views (all but the characterised
    Verilog-A), the kit DRC and LVS, kpex, then at tt on the extracted view every bench of the
    table but the Monte Carlo ones: the conversion-gain / eq. (4) fit / -3 dB bench, the window
    bench (droop, dump, currents, Vce), the CMFB loop, the reference pulse train and the nominal
    end-of-window offset (the offset bench without mismatch), held against spec/detector.yaml
    (limits scaled by units where a row says so). The full table at every corner with the Monte
    Carlo is `edtil signoff`."""
    from . import characterise as ch
    from . import pex
    from .build import build_views, check_layout, merge_results
    from .circuit import build, operating_code
    from .pdk import corner
    from .sim import set_slots
    from .spec import judge, limits, load_spec
    set_slots(jobs)            # the family runs one size per core
    t0 = time.time()
    inputs = inputs_hash()     # at the start: what the figures are made from
    det = build(units, bits)
    d = out_root / det.name
    facts = build_views(det, out_root, va=False)
    lay = check_layout(det, out_root, jobs=jobs)
    text = pex.extract(det, d, threads=jobs).read_text()
    c = corner("tt")
    figs = {}
    figs.update(ch.rf_gain(det, c, "short", jobs, netlist=text))
    figs.update(ch.window(det, c, netlist=text))
    figs.update(ch.cm_loop(det, c, netlist=text))
    figs.update(ch.train(det, c, load_spec()["reference_input"]["case"], netlist=text))
    figs["hbt_vce_max"] = max(figs["hbt_vce_max"], figs.pop("hbt_vce_max_train"))
    figs.update(ch.offset_nominal(det, c, netlist=text))
    figs["area"] = facts["area_um2"]
    spec = {r["id"]: r for r in load_spec()["rows"]}
    rows = []
    for rid in POST_ROWS:
        lo, hi = limits(spec[rid], det.units)
        v = figs.get(rid)
        rows.append({"row": rid, "corner": "tt" if rid != "area" else "-", "value": v, "unit": spec[rid]["unit"],
                     "min": lo, "max": hi, "pass": judge(spec[rid], v, det.units)})
        if rid == "cmfb_pm" and figs["_cm"].get("note"):
            rows[-1]["note"] = figs["_cm"]["note"]      # conditionally stable or unstable: no figure
    lo, hi = limits(spec["offset_mean"], det.units)
    rows.append({"row": "offset_nominal", "corner": "tt", "value": abs(figs["offset_nominal"]), "unit": "mV",
                 "min": None, "max": hi, "pass": abs(figs["offset_nominal"]) <= hi})
    code = operating_code(det)
    out = {"corner": "tt", "view": "pex", "rows": rows, "code": code, "c_int_pF": det.c_int(code) * 1e12,
           "beta_over_2c_per_V_us": figs["conversion_gain"] * 1e-6 / (2 * det.c_int(code)) * 1e-6,
           "offset_nominal_mV": figs["offset_nominal"], "cm_loop": figs["_cm"], "drc": lay["drc"]["errors"],
           "lvs": bool(lay["lvs"]["pass"]), "clock_balance_fF": pex.clock_balance(text, det),
           "drc_run": {k: v for k, v in lay["drc"].items() if k != "reports"},
           "lvs_run": {k: lay["lvs"].get(k) for k in ("match", "pass", "fingers")},
           "views": facts.get("views", {}), "extraction": pex.mode(),
           "inputs": inputs, "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
           "seconds": round(time.time() - t0)}
    merge_results(d, family=out)
    return out


def _fresh_record(cell: str) -> dict | None:
    """The size's post-layout record in build/<cell>/results.json if it was made from the
    present inputs (edtil.evidence.inputs_hash), else None."""
    res = BUILD / cell / "results.json"
    fam = json.loads(res.read_text()).get("family") if res.is_file() else None
    return fam if fam and fam.get("inputs") == inputs_hash() else None


def _one_post(units: int, bits: int, reuse: bool = True) -> dict:
    cell = f"ed_u{units}_b{bits}"
    fam = _fresh_record(cell) if reuse else None
    if fam is not None:
        failing = any(not r["pass"] for r in fam["rows"]) or fam["drc"] != 0 or not fam["lvs"]
        print(f"  {cell}: reused (inputs {fam['inputs']} unchanged), rc {int(failing)}", flush=True)
        return {"cell": cell, "rc": int(failing), "seconds": fam.get("seconds", 0), "family": fam,
                "log": str(BUILD / "family" / f"{cell}_post.log"), "reused": True}
    t0 = time.time()
    cmd = [sys.executable, "-m", "edtil.cli", "postcheck", "--units", str(units), "--bits", str(bits)]
    (BUILD / "family").mkdir(parents=True, exist_ok=True)
    logf = BUILD / "family" / f"{cell}_post.log"
    with open(logf, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    fam = _fresh_record(cell)    # a record left by an earlier run (other inputs) is not this run's
    print(f"  {cell}: rc {rc} in {time.time() - t0:.0f} s", flush=True)
    return {"cell": cell, "rc": rc, "seconds": round(time.time() - t0), "family": fam, "log": str(logf)}


def run_family_signoff(jobs: int | None = None, out: Path = ROOT / "docs" / "family.md",
                       reuse: bool = True) -> int:
    """The post-layout check of every size (post_check in a process of its own, `jobs` at once)
    into docs/family.md and one report per size, docs/signoff/family/<cell>.json (what the unmet
    list reads); a size whose record was made from the present inputs is not run again (`reuse`)."""
    from .report import write_family
    jobs = jobs or max(1, cores())
    sizes = [(u, b) for u in UNITS_RANGE for b in BITS_RANGE]
    print(f"edtil family --signoff: {len(sizes)} sizes on {jobs} worker(s)", flush=True)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda ub: _one_post(*ub, reuse=reuse), sizes))
    return write_family(rows, out, jobs, time.time() - t0)

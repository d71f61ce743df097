"""Spec checker: run the benches at the corners, hold every figure against spec/detector.yaml,
print the table, write build/<cell>/results.json and the designer's plots."""
from __future__ import annotations

import json
import math
import os
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as ch
from . import evidence, sim
from .circuit import Detector
from .pdk import EdtilError, cores, corner as get_corner, pdk_root, tool
from .spec import judge_record, limits, load_spec, mc_dies, mc_seed, measurable

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def measure_corner(det: Detector, cname: str, form: str, jobs: int, spec: dict,
                   netlist: str | None, workdir: Path) -> dict:
    c = get_corner(cname)
    rows = {r["id"]: r for r in spec["rows"]}
    # the offset Monte Carlo's dies and seed: the spec's (offset_mean and offset_sigma are one run)
    orow = rows["offset_mean"]
    if (mc_dies(orow, form), mc_seed(orow, form)) != (mc_dies(rows["offset_sigma"], form),
                                                       mc_seed(rows["offset_sigma"], form)):
        raise EdtilError("spec/detector.yaml: offset_mean and offset_sigma come from one Monte Carlo: "
                         "give them the same mc and seed")
    nmc, seed = mc_dies(orow, form), mc_seed(orow, form)
    case = spec["reference_input"]["case"]
    srow = rows.get("sensitivity")
    if srow and cname not in srow.get("corners", {}).get(form, [cname]):
        srow = None          # this form measures the sensitivity at fewer corners (CI time)
    t0 = time.time()
    ch.log(f"{det.name} {cname}: conversion gain, window, pulse train, {nmc}-sample Monte Carlo"
           + (f" and {srow['mc'][form]}-sample pulse-train Monte Carlo" if srow else ""))
    # the longest single deck (the 5-bit pulse train) queues first on the ngspice slots
    with ThreadPoolExecutor(max_workers=6) as pool:
        f_tr = pool.submit(ch.train, det, c, case, netlist, ch.CASES, workdir / f"train_{cname}")
        f_sens = (pool.submit(ch.sensitivity, det, c, srow["input"]["case"], mc_dies(srow, form),
                              jobs, mc_seed(srow, form), netlist) if srow else None)
        f_mc = pool.submit(ch.offset_mc, det, c, nmc, jobs, seed, netlist)
        f_rf = pool.submit(ch.rf_gain, det, c, form, jobs, netlist)
        f_win = pool.submit(ch.window, det, c, netlist)
        f_cm = pool.submit(ch.cm_loop, det, c, netlist)
        out = {}
        for f in (f_rf, f_win, f_tr, f_mc, f_sens, f_cm):
            if f is not None:
                out.update(f.result())
    out["hbt_vce_max"] = max(out["hbt_vce_max"], out.pop("hbt_vce_max_train"))
    out.update(ch.area(det))
    ch.log(f"{det.name} {cname}: done in {time.time() - t0:.0f} s")
    return out


def run_check(det: Detector, corners: list[str] | None = None, form: str = "short",
              jobs: int | None = None, view: str = "schematic", netlist: str | None = None,
              out_dir: Path | None = None, plots: bool = True) -> dict:
    pdk_root(), tool("ngspice")               # the kit and the simulator, or one line naming what to fix
    spec = load_spec()
    inputs = evidence.inputs_hash()          # at the start: what the figures are made from
    corners = corners or spec["corners"][form]
    jobs = jobs or int(os.environ.get("EDTIL_JOBS", "0") or 0) or cores()
    sim.set_slots(jobs)
    out_dir = out_dir or BUILD / det.name
    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="work_", dir=out_dir))
    # corners side by side: each corner's pulse-train transient is a long single-process run
    per = max(2, jobs // len(corners))
    with sim.progress(f"{det.name} {view} {form} form", corners), \
            ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futs = {c: pool.submit(measure_corner, det, c, form, per, spec, netlist, work) for c in corners}
        figs = {c: f.result() for c, f in futs.items()}
    rows = []
    for row in spec["rows"]:
        lo, hi = limits(row, det.units)
        only = row.get("corners", {}).get(form)      # a row measured at fewer corners by design
        for c in corners:
            if row["id"] == "area" and c != corners[0]:
                continue
            if only is not None and c not in only:
                continue
            v = figs[c].get(row["id"])
            r = {"row": row["id"], "corner": c if row["id"] != "area" else "-",
                 "value": None if v is None else float(v), "unit": row["unit"],
                 "min": lo, "max": hi, "paper": row.get("paper")}
            if "mc" in row:                  # the dies and seed this figure was measured with
                r.update(dies_run(figs[c], row["id"]))
            r["pass"] = judge_record(row, r, det.units, form)
            note = outside_note(row, v, figs[c])
            if note:
                r["note"] = note
            rows.append(r)
    result = {"cell": det.name, "view": view, "form": form, "corners": corners, "inputs": inputs, "rows": rows,
              "details": {c: {k: v for k, v in f.items() if k.startswith("_") and k != "_wave"}
                          for c, f in figs.items()}}
    tmp = out_dir / "results.json.tmp"
    tmp.write_text(json.dumps(result, indent=1, default=float))
    os.replace(tmp, out_dir / "results.json")
    if plots:
        from .plots import write_plots
        write_plots(det, figs, out_dir)
    shutil.rmtree(work, ignore_errors=True)
    return result


def outside_note(row: dict, v, fig: dict) -> str | None:
    """Why a figure has no value inside its row's measurable range (shown in the table)."""
    if measurable(row, v):
        return None
    if row["id"] == "f3db" and fig.get("_rf", {}).get("f3db_outside"):
        return fig["_rf"]["f3db_outside"]
    if row["id"] == "cmfb_pm" and fig.get("_cm", {}).get("note"):
        return fig["_cm"]["note"]       # conditionally stable or unstable: no margin figure
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "not measured"
    span = row.get("measurable")
    return f"outside what the bench measures ({span[0]:g}-{span[1]:g} {row['unit']})" if span else "no finite figure"


def dies_run(fig: dict, rid: str) -> dict:
    """Dies and seed of a Monte Carlo row as simulated (from the bench's own per-die output)."""
    if rid == "sensitivity":
        d = fig.get("_sensitivity", {})
        return {"dies": len(d.get("v_pair_mV", [])), "seed": d.get("seed")}
    d = fig.get("_mc", {})
    return {"dies": len(d.get("vend_mV", [])), "seed": d.get("seed")}


def fmt(v, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float) and (math.isinf(v) or math.isnan(v)):
        return str(v)
    return f"{v:.4g}"


def shown(r: dict) -> str:
    """A table row's figure as printed: the value, and why there is none or why it is outside
    what the bench measures (the row's `note`)."""
    return fmt(r["value"]) + (f" ({r['note']})" if r.get("note") else "")


def limit_text(r: dict) -> str:
    """A row's limits as `>= min <= max` (the sides it has)."""
    return " ".join(s for s in (f">= {fmt(r['min'])}" if r["min"] is not None else "",
                                f"<= {fmt(r['max'])}" if r["max"] is not None else "") if s)


def table(result: dict) -> str:
    lines = [f"{result['cell']} ({result['view']}, {result['form']} form)",
             "| row | corner | measured | limit | unit | paper | pass |", "|---|---|---|---|---|---|---|"]
    for r in result["rows"]:
        lim = limit_text(r)
        lines.append(f"| {r['row']} | {r['corner']} | {shown(r)} | {lim} | {r['unit']} | "
                     f"{r.get('paper') or ''} | {'PASS' if r['pass'] else 'FAIL'} |")
    n_fail = sum(not r["pass"] for r in result["rows"])
    lines.append(f"{len(result['rows']) - n_fail} passed, {n_fail} failed")
    return "\n".join(lines)

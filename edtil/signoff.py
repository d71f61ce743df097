"""`edtil signoff`: the specification table on the schematic, every view, the kit's DRC and LVS,
parasitic extraction, the same table on the extracted netlist, the Verilog-A model against both
views, the datasheet, and one verdict over all of it.

Each simulation stage leaves a record (edtil.evidence) tied to the digest of its inputs and of
the netlist it simulated; a stage whose record still holds is not simulated again (the log says
so), so a sign-off interrupted after its schematic stage, or re-run after a change to the report
writers only, resumes where the evidence stops.
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as ch
from . import evidence, pex, sim
from .build import BUILD, build_views, check_layout, log, merge_results, view_record
from .check import run_check, table
from .circuit import Detector, build
from .datasheet import layout_png, write_datasheet
from .netlist import spice
from .pdk import corner as get_corner, cores
from .spec import judge, judge_record, load_spec

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "docs" / "signoff"


def _table_stage(det: Detector, view: str, text: str, form: str, corners: list[str], jobs: int,
                 out_dir: Path, record: Path, reuse: bool = True) -> dict:
    """run_check on `text` unless (with `reuse`) the record of the same inputs, netlist, form and
    corners exists."""
    want = evidence.key(view=view, netlist=evidence.text_hash(text), form=form, corners=list(corners))
    rec = evidence.load(record, want) if reuse else None
    if rec is not None:
        log(f"{det.name}: {view} table ({form} form, {', '.join(corners)}) reused from {record} "
            f"({rec['date']}, inputs {want['inputs']}): nothing it depends on changed")
        res = rec["result"]
        # the verdicts follow the spec as it is now (the spec is one of the inputs: unchanged)
        for r in res["rows"]:
            r["pass"] = judge_record(_spec_row(r["row"]), r, det.units, form)
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "results.json").write_text(json.dumps(res, indent=1, default=float))
        return res
    t0 = time.time()
    res = run_check(det, corners=corners, form=form, jobs=jobs, view=view,
                    netlist=None if view == "schematic" else text, out_dir=out_dir)
    evidence.save(record, want, {"seconds": round(time.time() - t0), "cores": jobs, "result": res})
    return res


def _spec_row(rid: str) -> dict:
    return next(r for r in load_spec()["rows"] if r["id"] == rid)


def model_corners(form: str, corners: list[str]) -> list[str]:
    """Corners at which the Verilog-A model is characterised and compared with the schematic:
    tt and the two extremes in the long form, the first of the check's corners in the short
    form (CI time); the extracted view is compared at tt in both."""
    return [c for c in ("tt", "ss_hot", "ff_cold") if c in corners] if form == "long" else list(corners[:1])


def model_verdict(full: dict) -> tuple[bool, float]:
    """The Verilog-A check passes when every case at every corner (and on the extracted view) is
    within 10 % of full scale and decodes as the circuit and the pattern do; also the worst error."""
    worst, ok = 0.0, True
    for res in full.values():
        for r in res["rows"]:
            worst = max(worst, r["error_pct"])
            ok &= r["error_pct"] <= 10.0 and r["decoded_circuit"] == r["decoded_model"] == r["pattern"]
    return bool(ok), worst


def verdict(data: dict) -> dict:
    """One verdict over every row of both views, the Verilog-A check, DRC and LVS (results.json)."""
    parts = {
        "schematic rows": bool(data.get("rows")) and all(r["pass"] for r in data["rows"]),
        "post-layout rows": bool(data.get("pex", {}).get("rows")) and all(r["pass"] for r in data["pex"]["rows"]),
        "Verilog-A": bool(data.get("model", {}).get("pass")),
        "DRC": data.get("drc", {}).get("errors") == 0,
        "LVS": bool(data.get("lvs", {}).get("pass")),
    }
    failing = [f"{v} {r['row']} {r['corner']}" for v, rows in (("schematic", data.get("rows", [])),
                                                                ("post-layout", data.get("pex", {}).get("rows", [])))
               for r in rows if not r["pass"]]
    return {"pass": all(parts.values()), "parts": parts, "failing_rows": failing}


def signoff(units, bits, form: str = "long", corners: list[str] | None = None,
            pex_corners: list[str] | None = None, jobs: int | None = None, out_root: Path = BUILD,
            summary: Path | None = None, reuse: bool = True) -> dict:
    """Sign off one size. `summary` (default docs/signoff/<cell>.md and .json for the long form)
    receives the committed summary of the table; `reuse=False` simulates every stage even where
    its record still holds."""
    spec = load_spec()
    inputs = evidence.inputs_hash()          # at the start: what every figure is made from
    corners = corners or spec["corners"][form]
    pex_corners = pex_corners or corners
    for c in set(corners) | set(pex_corners):
        get_corner(c)
    jobs = jobs or int(os.environ.get("EDTIL_JOBS", "0") or 0) or cores()
    det = build(units, bits)
    d = out_root / det.name
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    stages: dict[str, int] = {}
    n_stages = 7
    log(f"{det.name}: sign-off, {form} form, schematic at {', '.join(corners)}, post-layout at "
        f"{', '.join(pex_corners)}, {jobs} ngspice runs at once")

    # 1. the specification table on the schematic (results.json starts afresh from it)
    log(f"{det.name}: stage 1/{n_stages}: schematic table")
    sch = _table_stage(det, "schematic", spice(det), form, corners, jobs, d,
                       d / "signoff" / f"schematic_{form}.json", reuse)
    print(table(sch), flush=True)
    stages["schematic"] = round(time.time() - t0)

    # 2. every view (the Verilog-A model characterised at tt), 3. kit DRC and LVS
    t1 = time.time()
    log(f"{det.name}: stage 2/{n_stages}: views (netlist, CDL, GDS, LEF, symbol, Verilog-A)")
    with sim.progress(f"{det.name} views"):
        build_views(det, out_root, va=True)
    stages["views"] = round(time.time() - t1)
    t1 = time.time()
    log(f"{det.name}: stage 3/{n_stages}: kit DRC and LVS")
    with sim.progress(f"{det.name} DRC and LVS"):
        res = check_layout(det, out_root, jobs=min(jobs, 4))
    stages["drc_lvs"] = round(time.time() - t1)

    # 4. extraction
    t1 = time.time()
    log(f"{det.name}: stage 4/{n_stages}: parasitic extraction (kpex 2.5D, CC)")
    with sim.progress(f"{det.name} extraction"):
        nl = pex.extract(det, d, threads=min(jobs, 4))
    text = nl.read_text()
    stages["pex"] = round(time.time() - t1)

    # 5. the specification table on the extracted netlist, and its systematic offset
    t1 = time.time()
    log(f"{det.name}: stage 5/{n_stages}: post-layout table")
    post = _table_stage(det, "pex", text, form, pex_corners, jobs, d / "pex_check",
                        d / "signoff" / f"pex_{form}.json", reuse)
    facts = json.loads((d / "results.json").read_text()).get("layout", {})
    for r in post["rows"]:               # the layout's bounding box replaces the estimate
        if r["row"] == "area" and facts.get("area_um2"):
            r["value"] = facts["area_um2"]
            r["pass"] = judge(_spec_row("area"), r["value"], det.units)
    print(table(post), flush=True)
    with sim.progress(f"{det.name} nominal offset of the extracted view", pex_corners), \
            ThreadPoolExecutor(max_workers=len(pex_corners)) as pool:
        sysoff = dict(zip(pex_corners, pool.map(
            lambda c: ch.offset_nominal(det, get_corner(c), netlist=text)["offset_nominal"], pex_corners)))
    merge_results(d, pex={"rows": post["rows"], "corners": post["corners"], "form": form,
                          "content": pex.CONTENT, "mode": pex.mode(), "netlist": str(nl),
                          "clock_balance_fF": pex.clock_balance(text, det),
                          "offset_nominal_mV": sysoff})
    # the CMFB loop's reading per view and corner (margins, encirclements, the common-mode step)
    merge_results(d, cm_loop={view: {c: dd["_cm"] for c, dd in res_["details"].items() if "_cm" in dd}
                              for view, res_ in (("schematic", sch), ("pex", post))})
    stages["pex_table"] = round(time.time() - t1)

    # 6. the Verilog-A model against the circuit (schematic corners, and the extracted view at tt)
    t1 = time.time()
    mc = model_corners(form, corners)
    log(f"{det.name}: stage 6/{n_stages}: Verilog-A model against the circuit ({', '.join(mc)}) and "
        f"the extracted view (tt)")
    from .model_check import validate_corners
    with sim.progress(f"{det.name} Verilog-A check", mc):
        errs, full = validate_corners(det, d, corners=mc, netlist=text)
    ok, worst = model_verdict(full)
    merge_results(d, model={"pass": ok, "worst_error_pct": worst, "limit_pct": 10.0, "errors_pct": errs})
    stages["model"] = round(time.time() - t1)

    # 7. datasheet, summary, verdict
    log(f"{det.name}: stage 7/{n_stages}: datasheet")
    stages["total"] = round(time.time() - t0)
    merge_results(d, stages=stages, signoff={"form": form, "corners": corners, "pex_corners": pex_corners,
                                             "cores": jobs, "inputs": inputs,
                                             "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())})
    data = json.loads((d / "results.json").read_text())
    v = verdict(data)
    merge_results(d, verdict=v)
    layout_png(d / f"{det.name}.gds", det.name, d / "layout.png")
    ds = write_datasheet(det, d)
    merge_results(d, views=view_record(d, det.name))      # every view and the datasheet as written
    if summary is None and form == "long":
        summary = DOCS / f"{det.name}.md"
    if summary is not None:
        from .report import write_summary
        write_summary(det, json.loads((d / "results.json").read_text()), summary)
    log(f"{det.name}: sign-off {'PASS' if v['pass'] else 'FAIL'} "
        f"({', '.join(k for k, ok_ in v['parts'].items() if not ok_) or 'every part passes'}); "
        f"datasheet {ds} ({stages['total'] / 60:.0f} min)")
    return {"ok": v["pass"], "verdict": v, "datasheet": str(ds), "stages": stages, "layout": res,
            "summary": str(summary) if summary else None, "schematic": sch, "post": post,
            "model": full}

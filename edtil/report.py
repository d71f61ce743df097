"""Report writers: the committed summary of a sign-off (docs/signoff/<cell>.md and .json) and the
family's post-layout table (docs/family.md, docs/signoff/family/<cell>.json). They write what
the sign-off and the family check decided; they decide nothing (not in the inputs digest)."""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from .check import fmt, limit_text, shown
from .circuit import Detector
from .evidence import inputs_hash
from .spec import load_spec, mc_dies, mc_seed

ROOT = Path(__file__).resolve().parent.parent
FAMILY_REPORTS = ROOT / "docs" / "signoff" / "family"


def write_summary(det: Detector, data: dict, path: Path) -> Path:
    """The committed summary of a sign-off (docs/signoff/<cell>.md, and .json beside it): every
    row x view x corner with its verdict, the Monte Carlo counts and seeds, DRC, LVS, the model
    check, date, wall time, cores and the inputs digest."""
    spec = load_spec()
    so, st = data.get("signoff", {}), data.get("stages", {})
    sch = {(r["row"], r["corner"]): r for r in data.get("rows", [])}
    post = {(r["row"], r["corner"]): r for r in data.get("pex", {}).get("rows", [])}
    v = data.get("verdict", {})
    form = so.get("form", "long")
    mc = [f"{r['id']} {mc_dies(r, form)} dies (seed {mc_seed(r, form)})" for r in spec["rows"] if "mc" in r]
    L = [f"# Sign-off of {det.name} ({form} form)", "",
         f"Written by `edtil signoff` (`make signoff UNITS={det.units} BITS={det.bits}`) on {so.get('date')}; "
         f"do not edit. Inputs digest `{so.get('inputs')}` (edtil.evidence.SOURCES: sizes, spec, benches, "
         f"stimuli, netlist/layout/extraction/measurement code). Wall time {st.get('total', 0) / 60:.0f} min "
         f"on {so.get('cores')} cores (stages, s: "
         + ", ".join(f"{k} {x}" for k, x in st.items() if k != "total") + ").", "",
         f"**Verdict: {'PASS' if v.get('pass') else 'FAIL'}** — "
         + ", ".join(f"{k} {'pass' if ok else 'FAIL'}" for k, ok in v.get("parts", {}).items()) + ".", "",
         f"Corners: schematic {', '.join(so.get('corners', []))}; post-layout {', '.join(so.get('pex_corners', []))} "
         f"(conditions per corner in spec/detector.yaml, conditions.corners). Monte Carlo: " + "; ".join(mc)
         + f" (sensitivity at {', '.join(next(r for r in spec['rows'] if r['id'] == 'sensitivity').get('corners', {}).get(form, so.get('corners', [])))}).",
         "", f"DRC (kit deck, density off): {data.get('drc', {}).get('errors')} violation(s); "
         f"LVS (kit deck, deep): {'match' if data.get('lvs', {}).get('pass') else 'NOT CLEAN'}; "
         f"Verilog-A: worst error {data.get('model', {}).get('worst_error_pct', float('nan')):.1f} % of full scale "
         f"(limit 10 %), {'pass' if data.get('model', {}).get('pass') else 'FAIL'}.", "",
         "| row | corner | schematic | pass | post-layout | pass | limit | unit |", "|---|---|---|---|---|---|---|---|"]
    for k in dict.fromkeys(list(sch) + list(post)):
        s, p = sch.get(k), post.get(k)
        r = s or p
        L.append(f"| {k[0]} | {k[1]} | {shown(s) if s else 'not measured'} | "
                 f"{('PASS' if s['pass'] else '**FAIL**') if s else '-'} | "
                 f"{shown(p) if p else 'not measured'} | {('PASS' if p['pass'] else '**FAIL**') if p else '-'} | "
                 f"{limit_text(r)} | {r['unit']} |")
    if v.get("failing_rows"):
        L += ["", "Failing: " + "; ".join(v["failing_rows"]) + ". The limits stay (spec/detector.yaml)."]
    if data.get("cm_loop"):
        L += [""] + cm_loop_lines(data["cm_loop"])
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(path)
    keep = {k: data.get(k) for k in ("cell", "signoff", "stages", "verdict", "drc", "model", "views")}
    keep["kind"] = "signoff"
    keep["lvs"] = {k: data.get("lvs", {}).get(k) for k in ("match", "pass", "fingers")}
    keep["rows"] = {"schematic": data.get("rows", []), "pex": data.get("pex", {}).get("rows", [])}
    keep["mc"] = {r["id"]: {"dies": mc_dies(r, form), "seed": mc_seed(r, form)} for r in spec["rows"] if "mc" in r}
    keep["extraction"] = data.get("pex", {}).get("mode")
    keep["offset_nominal_mV"] = data.get("pex", {}).get("offset_nominal_mV")
    keep["cm_loop"] = data.get("cm_loop")
    jtmp = path.with_suffix(".json.tmp")
    jtmp.write_text(json.dumps(keep, indent=1, default=float))
    jtmp.replace(path.with_suffix(".json"))
    return path


def cm_loop_lines(cm: dict, by: str = "view") -> list[str]:
    """The CMFB loop per view and corner (edtil/loop.py): the verdict, the margin at each
    unity-gain crossing, the gain margins, the encirclements of -1, the closed-loop common-mode
    step (overshoot, the dominant pair's damping and frequency) and the cross-check of the reading
    against the step (spec cmfb_pm `cross_check`). `cm` = {view: {corner: _cm details}} (or, with
    by="size", {size: {corner: _cm details}})."""
    from .loop import canonical_fc, canonical_pm, cross_check
    tol = next(r for r in load_spec()["rows"] if r["id"] == "cmfb_pm")["cross_check"]
    L = ["## Common-mode feedback loop", "",
         "Loop gain T by double injection at the CMFB sense gate, loop closed (benches/cm_loop.cir); the "
         "closed-loop common-mode step on the same netlist (benches/cm_step.cir: "
         "a current step into each output). Phase margin at each unity-gain crossing (MHz: deg); gain "
         "margin at the phase crossings right of -1, and the lower gain margin at a crossing left of -1 "
         "(a conditionally stable loop); encirclements of -1 counter-clockwise. The step's dominant "
         "pole pair (damping zeta) gives the canonical two-pole loop's margin; the cross-check holds "
         f"the reading against it (margin - canonical in {tol['pm_minus_step_deg']} deg, crossover / "
         f"canonical crossover in {tol['fc_ratio']}).", "",
         f"| {by} | corner | verdict | crossings (MHz: deg) | GM (dB) | lower GM (dB) | encirclements | "
         "step overshoot (%) | zeta | ring (MHz) | canonical PM (deg) | PM - canonical (deg) | "
         "crossover / canonical | cross-check |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    names = {"schematic": "schematic", "pex": "post-layout"}
    for view, per in cm.items():
        for c, d in (per or {}).items():
            st = d.get("step") or {}
            xs = ", ".join(f"{x['f'] / 1e6:.1f}: {x['pm']:.1f}" for x in d.get("crossings", [])) or "none"
            bad = cross_check(d, tol)
            last = (d.get("crossings") or [None])[-1]
            z = st.get("zeta")
            dpm = fmt(last["pm"] - canonical_pm(z)) if z and last else "-"
            rfc = fmt(last["f"] / canonical_fc(z, st["wn"])) if z and last and st.get("wn") else "-"
            L.append(f"| {names.get(view, view)} | {c} | {d.get('verdict')} | {xs} | {fmt(d.get('gm_dB'))} | "
                     f"{fmt(d.get('gm_low_dB'))} | {d.get('encirclements')} | {fmt(st.get('overshoot_pct'))} | "
                     f"{fmt(z)} | {fmt((st.get('f_ring_Hz') or float('nan')) / 1e6)} | "
                     f"{fmt(canonical_pm(z)) if z else '-'} | {dpm} | {rfc} | "
                     f"{'agrees' if not bad else 'OUTSIDE: ' + '; '.join(bad)} |")
    return L


def write_family_report(fam: dict, cell: str, out_dir: Path = FAMILY_REPORTS) -> Path:
    """One size's post-layout record as the committed report the unmet list reads."""
    keep = {"cell": cell, "kind": "family", "inputs": fam["inputs"], "date": fam.get("date"),
            "corner": fam["corner"], "rows": {"pex": fam["rows"]},
            "drc": fam.get("drc_run", {"errors": fam["drc"]}),
            "lvs": fam.get("lvs_run", {"match": fam["lvs"], "pass": fam["lvs"]}),
            "views": fam.get("views", {}), "extraction": fam.get("extraction"),
            "offset_nominal_mV": {fam["corner"]: fam["offset_nominal_mV"]},
            "c_int_pF": fam.get("c_int_pF"), "cm_loop": fam.get("cm_loop"), "seconds": fam.get("seconds")}
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(keep, indent=1, default=float) + "\n")
    os.replace(tmp, path)
    return path


def _pm_cell(pm, cm: dict | None) -> str:
    """The family table's CMFB entry: the margin of a stable loop, else its verdict with the
    margin at the last crossover and the lower gain margin."""
    if pm is not None:
        return f"{pm:.1f}"
    if not cm:
        return "no figure"
    last = (cm.get("crossings") or [{}])[-1]
    extra = [f"{last['pm']:.1f} at {last['f'] / 1e6:.0f} MHz"] if last else []
    if cm.get("gm_low_dB") is not None:
        extra.append(f"lower GM {cm['gm_low_dB']:.0f} dB")
    return f"{cm.get('verdict')} ({', '.join(extra)})" if extra else str(cm.get("verdict"))


def write_family(rows: list[dict], out: Path, jobs: int, seconds: float) -> int:
    """docs/family.md from the family's post-layout records, and one report per size whose record
    was made from the present inputs. Returns 0 when every size passes every row checked."""
    for r in rows:
        if r.get("family"):
            write_family_report(r["family"], r["cell"])
    L = ["# The detector family after layout (generated)", "",
         f"Generated by `edtil family --signoff` (`make family-signoff`) on {time.strftime('%Y-%m-%d')}, "
         f"{len(rows)} sizes, {seconds:.0f} s on {jobs} worker(s) ("
         f"{sum(bool(r.get('reused')) for r in rows)} sizes taken from records of the same inputs, "
         f"digest {inputs_hash()}; "
         f"{sum(r['seconds'] for r in rows) / 60:.0f} worker-minutes in all); do not edit. Per size: every "
         "view but the characterised Verilog-A, the kit's DRC (full deck, density rules off) and LVS (deep, "
         "with the finger check), kpex (2.5D, coupling capacitances), then at **tt on the extracted "
         "view**: conversion gain, eq. (4) fit error and -3 dB frequency (short RF bench), droop, dump "
         "time, currents, npn13G2 Vce (window bench at the operating code, all bank bits on), the CMFB "
         "phase margin, the 11001 reference train's decision margin, and the "
         "nominal end-of-window offset (no mismatch, zero input; held against the offset_mean limit). "
         "Limits from spec/detector.yaml, scaled by units/2 where the row says so. No Monte Carlo and "
         "one corner here: the full table at five corners with the Monte Carlo is `edtil signoff` "
         "(done for ed_u2_b4, its datasheet).", "",
         "beta/2C is the integrator constant v_o = beta/(2C) * integral(v_i^2 dt) at the operating code "
         "(V^-1 us^-1), from the extracted conversion gain and the nominal bank capacitance.", "",
         "CMFB PM: the least phase margin over the unity-gain crossings of the loop gain measured by double "
         "injection with the loop closed (benches/cm_loop.cir); a loop that is not stable has no figure and "
         "shows its verdict with the margin at its last crossover and its lower gain margin "
         "(docs/hand_analysis.md §14).", "",
         "| size | area (um^2) | DRC | LVS | C (pF) | gain (uA/V^2) | beta/2C | f3db (GHz) | fit (%) | "
         "droop (%) | dump (ns) | i_int (uA) | i_idle (uA) | CMFB PM (deg) | 11001 margin (%) | "
         "offset (mV) | failing rows |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    bad = 0
    for r in rows:
        f = r["family"]
        if r["rc"] not in (0, 1) or not f:
            bad += 1
            L.append(f"| {r['cell']} | " + "- | " * 15 + f"run failed (rc {r['rc']}) |")
            continue
        v = {x["row"]: x["value"] for x in f["rows"]}
        fails = [x["row"] for x in f["rows"] if not x["pass"]] + ([] if f["drc"] == 0 else ["DRC"]) \
            + ([] if f["lvs"] else ["LVS"])
        bad += bool(fails)
        L.append(f"| {r['cell']} | {v['area']:.0f} | {f['drc']} | {'match' if f['lvs'] else 'FAIL'} | "
                 f"{f['c_int_pF']:.2f} | {v['conversion_gain']:.0f} | {f['beta_over_2c_per_V_us']:.1f} | "
                 f"{v['f3db']:.1f} | {v['eq4_fit_error']:.1f} | {v['droop']:.1f} | {v['dump_time']:.1f} | "
                 f"{v['i_int']:.0f} | {v['i_idle']:.0f} | {_pm_cell(v['cmfb_pm'], f.get('cm_loop'))} | "
                 f"{v['train_margin']:.0f} | "
                 f"{f['offset_nominal_mV']:+.2f} | "
                 f"{', '.join(fails) or 'none'} |")
    L += ["", f"{len(rows) - bad} of {len(rows)} sizes pass every row checked here."]
    cms = {r["cell"]: {"tt": r["family"]["cm_loop"]} for r in rows if r.get("family") and r["family"].get("cm_loop")}
    if cms:
        L += [""] + cm_loop_lines(cms, by="size")
        L += ["", "The cross-check is a test of the reading, not a row of the specification: an OUTSIDE here "
              "says that the loop's step and its T do not fit the canonical two-pole relation within the "
              "spec's band on that size (docs/hand_analysis.md §14.2 says where the relation is loose), and "
              "is not counted in the failing rows."]
    tmp = out.with_suffix(".md.tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(out)
    print("\n".join(L[next(k for k, x in enumerate(L) if x.startswith("| size |")):]))
    return 0 if bad == 0 else 1

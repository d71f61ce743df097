"""edtil command line."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .pdk import EdtilError, cores

ROOT = Path(__file__).resolve().parent.parent


def _size_args(p):
    p.add_argument("--units", default="2", help="squarer units, 1..4 (default 2)")
    p.add_argument("--bits", default="4", help="capacitor-bank bits, 2..6 (default 4)")


def _write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def cmd_netlist(a) -> int:
    from .circuit import build
    from .netlist import spice
    det = build(a.units, a.bits)
    out = Path(a.out) / det.name / f"{det.name}.spice"
    _write_atomic(out, spice(det))
    print(out)
    return 0


def cmd_stimuli(a) -> int:
    from .stimuli import generate
    for p in generate(Path(a.out)):
        print(p)
    return 0


def cmd_devices(a) -> int:
    from . import devices
    from .circuit import load_sizes
    sq = load_sizes()["squarer"]
    # the squarer's bias at tt (docs/hand_analysis.md): Vgs = Vds0 + Vgs(MG) ~ 0.73 V,
    # sources ~0.28 V above ground, Vds0 ~ 0.1 V
    facts = devices.measure(ROOT / "build" / "devices",
                            nmos={"w": sq["w"] * 1e-6, "l": sq["l"] * 1e-6, "vgs": 0.73, "vsb": 0.28, "vds": 0.1})
    devices.write_report(facts, Path(a.out))
    print(a.out)
    return 0


def cmd_check(a, form=None) -> int:
    from .check import run_check, table
    from .circuit import build
    det = build(a.units, a.bits)
    corners = a.corners.split(",") if a.corners else None
    res = run_check(det, corners=corners, form=form or a.form, jobs=a.jobs)
    print(table(res))
    return 0 if all(r["pass"] for r in res["rows"]) else 1


def cmd_model(a) -> int:
    from .circuit import build
    from .model_check import validate_corners
    det = build(a.units, a.bits)
    out = ROOT / "build" / det.name
    bad = 0
    corners = [x.strip() for x in a.corners.split(",") if x.strip()]
    _, full = validate_corners(det, out, corners)
    for c, res in full.items():
        print(f"{det.name} {c}: Verilog-A {res['va']}, beta/C = {res['beta_model'] / res['c_nominal']:.4g} A/(V^2 F)")
        print("| case | circuit (mV) | model (mV) | error (% of full scale) | decoded circuit / model |")
        print("|---|---|---|---|---|")
        for r in res["rows"]:
            ok = r["error_pct"] <= 10 and r["decoded_circuit"] == r["decoded_model"] == r["pattern"]
            bad += not ok
            print(f"| {r['case']} | {' '.join(f'{v:.2f}' for v in r['v_circuit_mV'])} | "
                  f"{' '.join(f'{v:.2f}' for v in r['v_model_mV'])} | {r['error_pct']:.1f} | "
                  f"{r['decoded_circuit']} / {r['decoded_model']} |")
    return 1 if bad else 0


def cmd_offset_budget(a) -> int:
    from . import characterise as ch
    from .circuit import build
    det = build(a.units, a.bits)
    corners = a.corners.split(",")
    from .pdk import corner as get_corner
    for c in corners:
        get_corner(c)
    from . import sim
    sim.set_slots(a.jobs)
    budget = ch.offset_budget(det, corners, nmc=a.mc, jobs=a.jobs, seed=a.seed)
    text = ch.budget_markdown(det, budget, a.mc, a.seed)
    _write_atomic(Path(a.out), text)
    print(text)
    return 0


def cmd_signoff(a) -> int:
    from .signoff import signoff
    cmd_netlist(argparse.Namespace(units=a.units, bits=a.bits, out="build"))
    corners = a.corners.split(",") if a.corners else None
    res = signoff(a.units, a.bits, form="short" if a.short else "long", corners=corners, jobs=a.jobs)
    print(f"edtil signoff: {'PASS' if res['ok'] else 'FAIL'}; datasheet {res['datasheet']}")
    return 0 if res["ok"] else 1


def cmd_size(a) -> int:
    from . import sizing
    from .circuit import SIZES
    study = sizing.run_study(a.study, a.trials, a.jobs or cores(), a.seed, a.storage,
                             a.units, a.bits, a.form, a.sampler, a.sim_jobs, out=Path(a.out))
    front = sizing.pareto(sizing.feasible_trials(study))
    chosen = sizing.choose(front)
    if a.plot:
        sizing.pareto_plot(study, Path(a.plot))
        print(a.plot)
    if chosen is None:
        print("no feasible trial yet: cells/sizes.yaml left as it is")
        return 1
    print(f"feasible Pareto front: {len(front)} trial(s); chosen trial {chosen.number}: "
          f"fit {chosen.values[0]:.2f} %, f3db {chosen.values[1]:.2f} GHz, i_int {chosen.values[2]:.1f} uA")
    for k, v in chosen.params.items():
        print(f"  {k} = {v:g}")
    if a.write:
        sizing.write_sizes(SIZES, chosen.params, sizing.provenance(study, chosen))
        print(f"wrote {SIZES}")
    return 0


def cmd_build(a) -> int:
    from .build import build_views, check_layout
    from .circuit import build
    det = build(a.units, a.bits)
    build_views(det, va=not a.no_va)
    if a.check:
        res = check_layout(det, jobs=a.jobs or 2)
        return 0 if res["drc"]["errors"] == 0 and res["lvs"]["pass"] else 1
    return 0


def cmd_drc(a) -> int:
    from .build import check_layout
    from .circuit import build
    res = check_layout(build(a.units, a.bits), jobs=a.jobs or 2, do_lvs=False, density=a.density)
    return 0 if res["drc"]["errors"] == 0 else 1


def cmd_lvs(a) -> int:
    from .build import check_layout
    from .circuit import build
    res = check_layout(build(a.units, a.bits), do_drc=False)
    return 0 if res["lvs"]["pass"] else 1


def cmd_family(a) -> int:
    from .family import run_family, run_family_signoff
    if a.signoff:
        return run_family_signoff(jobs=a.jobs, reuse=not a.rerun)
    return run_family(jobs=a.jobs, va=not a.no_va)


def cmd_postcheck(a) -> int:
    from .family import post_check
    out = post_check(a.units, a.bits, jobs=a.jobs)
    failing = [r["row"] for r in out["rows"] if not r["pass"]]
    print(f"edtil postcheck ed_u{a.units}_b{a.bits}: DRC {out['drc']}, LVS {'match' if out['lvs'] else 'FAIL'}, "
          f"failing rows: {', '.join(failing) or 'none'}")
    return 0 if not failing and out["drc"] == 0 and out["lvs"] else 1


def cmd_unmet(a) -> int:
    from .unmet import render, unmet
    items, errors, ev = unmet(ROOT, Path(a.build))
    if a.check:
        for e in errors:
            print(f"edtil: unmet: {e}", flush=True)
    print(render(items, ev), flush=True)
    return 1 if a.check and errors else 0


def cmd_release(a) -> int:
    from .unmet import release
    out = release(ROOT, Path(a.build))
    print(f"edtil release: {out}")
    return 0


def cmd_summary(a) -> int:
    """Rewrite docs/signoff/<cell>.md and .json from build/<cell>/results.json of a long-form
    sign-off made from the present inputs (no simulation)."""
    import json
    from .circuit import build
    from .evidence import inputs_hash
    from .report import write_summary
    det = build(a.units, a.bits)
    res = ROOT / "build" / det.name / "results.json"
    if not res.is_file():
        raise EdtilError(f"{res} not found: run `make signoff UNITS={det.units} BITS={det.bits}` first")
    data = json.loads(res.read_text())
    so = data.get("signoff") or {}
    if so.get("form") != "long" or so.get("inputs") != inputs_hash():
        raise EdtilError(f"{res} is not a long-form sign-off of the present inputs (form {so.get('form')}, "
                         f"inputs {so.get('inputs')}): run `make signoff UNITS={det.units} BITS={det.bits}`")
    print(write_summary(det, data, ROOT / "docs" / "signoff" / f"{det.name}.md"))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="edtil", description="IR-UWB energy-detector compiler (IHP SG13G2)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("build", help="write every view (spice, cdl, gds, lef, sym, va) into build/<cell>/")
    _size_args(p)
    p.add_argument("--no-va", action="store_true", help="skip the characterised Verilog-A model")
    p.add_argument("--check", action="store_true", help="then run the kit DRC and LVS")
    p.add_argument("--jobs", type=int, default=None); p.set_defaults(fn=cmd_build)
    p = sub.add_parser("drc", help="kit DRC deck on build/<cell>/<cell>.gds"); _size_args(p)
    p.add_argument("--density", action="store_true", help="include density/fill rules (finished tile)")
    p.add_argument("--jobs", type=int, default=None); p.set_defaults(fn=cmd_drc)
    p = sub.add_parser("lvs", help="kit LVS deck (deep) and finger check on build/<cell>/"); _size_args(p)
    p.set_defaults(fn=cmd_lvs)
    p = sub.add_parser("family", help="build and check all 20 sizes in parallel, print one table")
    p.add_argument("--no-va", action="store_true"); p.add_argument("--jobs", type=int, default=None)
    p.add_argument("--signoff", action="store_true",
                   help="the post-layout check of every size (extraction, tt benches) into docs/family.md")
    p.add_argument("--rerun", action="store_true",
                   help="with --signoff: check every size again, even where its record holds")
    p.set_defaults(fn=cmd_family)
    p = sub.add_parser("postcheck", help="one size: views, DRC, LVS, extraction and the tt benches on "
                                         "the extracted view (what `family --signoff` runs per size)")
    _size_args(p); p.add_argument("--jobs", type=int, default=1); p.set_defaults(fn=cmd_postcheck)
    p = sub.add_parser("netlist", help="write build/<cell>/<cell>.spice"); _size_args(p)
    p.add_argument("--out", default=str(ROOT / "build")); p.set_defaults(fn=cmd_netlist)
    p = sub.add_parser("stimuli", help="write the pulse-train stimuli into tests/cases")
    p.add_argument("--out", default=str(ROOT / "tests" / "cases")); p.set_defaults(fn=cmd_stimuli)
    p = sub.add_parser("devices", help="measure the device facts into docs/devices.md")
    p.add_argument("--out", default=str(ROOT / "docs" / "devices.md")); p.set_defaults(fn=cmd_devices)
    p = sub.add_parser("model", help="characterise, write and validate the Verilog-A model"); _size_args(p)
    p.add_argument("--corners", default="tt", help="comma-separated corners to characterise and compare "
                                                   "(the size's view is the tt model)")
    p.set_defaults(fn=cmd_model)
    p = sub.add_parser("offset-budget", help="end-of-window offset sigma per device group (mismatch MC) "
                                             "into docs/offset_budget.md"); _size_args(p)
    p.add_argument("--corners", default="tt,ss_hot,ff_cold", help="comma-separated corner names")
    p.add_argument("--mc", type=int, default=40, help="mismatch samples per group and corner (default 40)")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--jobs", type=int, default=cores(), help="parallel ngspice runs (default: cores)")
    p.add_argument("--out", default=str(ROOT / "docs" / "offset_budget.md")); p.set_defaults(fn=cmd_offset_budget)
    for name, helptext in (("check", "run the benches and hold them against spec/detector.yaml"),
                           ("signoff", "schematic check, views, DRC, LVS, extraction, post-layout check, datasheet")):
        p = sub.add_parser(name, help=helptext); _size_args(p)
        p.add_argument("--corners", default=None, help="comma-separated corner names")
        p.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
        if name == "check":
            p.add_argument("--form", choices=["short", "long"], default="short")
            p.set_defaults(fn=cmd_check)
        else:
            p.add_argument("--short", action="store_true", help="short form (CI)")
            p.set_defaults(fn=cmd_signoff)
    p = sub.add_parser("size", help="Optuna study over the leaf-cell sizes (cells/sizes.yaml)"); _size_args(p)
    p.add_argument("--trials", type=int, default=40, help="finished trials the study should hold (default 40)")
    p.add_argument("--jobs", type=int, default=None, help="worker processes (default: cores)")
    p.add_argument("--seed", type=int, default=None, help="sampler seed (worker k uses seed+k)")
    p.add_argument("--study", default="ed_size", help="study name (default ed_size)")
    p.add_argument("--storage", default=None, help="Optuna RDB URL (default sqlite in --out)")
    p.add_argument("--sampler", choices=["tpe", "nsga2"], default="tpe")
    p.add_argument("--form", choices=["short", "smoke"], default="short",
                   help="trial benches: short (rf at tt, window at tt/ss_hot/ff_cold) or smoke (tests)")
    p.add_argument("--sim-jobs", type=int, default=1, help="ngspice runs per trial (default 1)")
    p.add_argument("--out", default=str(ROOT / "build" / "sizing"),
                   help="folder of the study's SQLite storage (unless --storage) and lock file (default build/sizing/)")
    p.add_argument("--plot", default=None, help="write the Pareto-front PNG here")
    p.add_argument("--write", action="store_true", help="write the chosen point into cells/sizes.yaml")
    p.set_defaults(fn=cmd_size)
    p = sub.add_parser("unmet", help="the unmet list: every figure not met and every part not built "
                                     "(from docs/signoff/ and build/; no simulation)")
    p.add_argument("--check", action="store_true",
                   help="also hold docs/shortfalls.yaml against the evidence: exit 1 on an undeclared "
                        "failure or a declared item that passes")
    p.add_argument("--build", default=str(ROOT / "build"), help="this run's build folder (default build/)")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("release", help="collect the signed-off views and datasheets into build/release/ "
                                       "and tag the commit; refused while the unmet list holds an item "
                                       "outside group f")
    p.add_argument("--build", default=str(ROOT / "build")); p.set_defaults(fn=cmd_release)
    p = sub.add_parser("summary", help="rewrite docs/signoff/<cell>.md/.json from a long-form sign-off "
                                       "in build/ made from the present inputs"); _size_args(p)
    p.set_defaults(fn=cmd_summary)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except EdtilError as exc:
        print(f"edtil: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("edtil: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())

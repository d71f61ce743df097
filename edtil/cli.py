"""edtil command line."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .pdk import EdtilError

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
    from .model_check import validate
    det = build(a.units, a.bits)
    res = validate(det, ROOT / "build" / det.name)
    print(f"{det.name}: Verilog-A {res['va']}, beta/C = {res['beta_model'] / res['c_nominal']:.4g} A/(V^2 F)")
    print("| case | circuit (mV) | model (mV) | error (% of full scale) | decoded circuit / model |")
    print("|---|---|---|---|---|")
    bad = 0
    for r in res["rows"]:
        ok = r["error_pct"] <= 10 and r["decoded_circuit"] == r["decoded_model"] == r["pattern"]
        bad += not ok
        print(f"| {r['case']} | {' '.join(f'{v:.2f}' for v in r['v_circuit_mV'])} | "
              f"{' '.join(f'{v:.2f}' for v in r['v_model_mV'])} | {r['error_pct']:.1f} | "
              f"{r['decoded_circuit']} / {r['decoded_model']} |")
    return 1 if bad else 0


def cmd_signoff(a) -> int:
    cmd_netlist(argparse.Namespace(units=a.units, bits=a.bits, out="build"))
    return cmd_check(a, form="long" if not a.short else "short")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="edtil", description="IR-UWB energy-detector compiler (IHP SG13G2)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write build/<cell>/<cell>.spice"); _size_args(p)
    p.add_argument("--out", default=str(ROOT / "build")); p.set_defaults(fn=cmd_netlist)
    p = sub.add_parser("stimuli", help="write the pulse-train stimuli into tests/cases")
    p.add_argument("--out", default=str(ROOT / "tests" / "cases")); p.set_defaults(fn=cmd_stimuli)
    p = sub.add_parser("devices", help="measure the device facts into docs/devices.md")
    p.add_argument("--out", default=str(ROOT / "docs" / "devices.md")); p.set_defaults(fn=cmd_devices)
    p = sub.add_parser("model", help="characterise, write and validate the Verilog-A model"); _size_args(p)
    p.set_defaults(fn=cmd_model)
    for name, helptext in (("check", "run the benches and hold them against spec/detector.yaml"),
                           ("signoff", "netlist + long-form check of a detector (schematic view)")):
        p = sub.add_parser(name, help=helptext); _size_args(p)
        p.add_argument("--corners", default=None, help="comma-separated corner names")
        p.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
        if name == "check":
            p.add_argument("--form", choices=["short", "long"], default="short")
            p.set_defaults(fn=cmd_check)
        else:
            p.add_argument("--short", action="store_true", help="short form (CI)")
            p.set_defaults(fn=cmd_signoff)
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

"""`edtil build`: every view of one detector size, written atomically into build/<cell>/,
and the kit's DRC and LVS verdicts on it."""
from __future__ import annotations

import json
import os
import shutil
import tempfile
import time
from pathlib import Path

from . import layout, verify
from .circuit import Detector, build as build_circuit
from .netlist import spice
from .pdk import EdtilError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

VIEWS = ("spice", "cdl", "gds", "lef", "sym", "va")
# the views a size must have (the datasheet is written by the sign-off), by name and file suffix
VIEW_FILES = {"netlist": ".spice", "CDL": ".cdl", "GDS": ".gds", "LEF": ".lef", "symbol": ".sym",
              "Verilog-A": ".va", "datasheet": "/datasheet.md"}


def view_record(cell_dir: Path, cell: str, names=VIEW_FILES) -> dict:
    """{view: sha256[:16] of its file} for each of `names` whose file exists in cell_dir."""
    import hashlib
    out = {}
    for name in names:
        suffix = VIEW_FILES[name]
        f = cell_dir / (suffix[1:] if suffix.startswith("/") else cell + suffix)
        if f.is_file() and f.stat().st_size > 0:
            out[name] = hashlib.sha256(f.read_bytes()).hexdigest()[:16]
    return out


def log(msg: str) -> None:
    print(f"[edtil {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def merge_results(cell_dir: Path, **parts) -> Path:
    """Add keys to build/<cell>/results.json without losing what other steps wrote there."""
    path = cell_dir / "results.json"
    data = json.loads(path.read_text()) if path.is_file() else {"cell": cell_dir.name}
    data.update(parts)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    os.replace(tmp, path)
    return path


def build_views(det: Detector, out_root: Path = BUILD, va: bool = True) -> dict:
    """Netlist, CDL, GDS, LEF, xschem symbol and (with va) the characterised Verilog-A model.
    Everything is written into a temporary folder first and moved into build/<cell>/ only when
    all views exist, so an error leaves the previous views as they were."""
    from .views import lef, symbol
    out_root.mkdir(parents=True, exist_ok=True)
    final = out_root / det.name
    tmp = Path(tempfile.mkdtemp(prefix=f".{det.name}_", dir=out_root))
    try:
        t0 = time.time()
        (tmp / f"{det.name}.spice").write_text(spice(det))
        log(f"{det.name}: drawing the layout")
        facts = layout.draw(det, tmp)
        lef.write_lef(tmp / f"{det.name}.gds", det.name, tmp / f"{det.name}.lef", det.ports)
        symbol.write_symbol(det, tmp / f"{det.name}.sym")
        if va:
            from . import characterise as ch
            from .model_check import compile_va
            from .pdk import corner
            from .views import verilog_a
            log(f"{det.name}: characterising the integrator for the Verilog-A model (tt)")
            gain = ch.integrator_gain(det, corner("tt"))
            verilog_a.write(det, tmp, gain)
            compile_va(tmp / f"{det.name}.va")       # openvaf must accept it
            for f in tmp.glob("*.osdi"):
                f.unlink()
        final.mkdir(parents=True, exist_ok=True)
        written = sorted(f.name for f in tmp.iterdir())
        for f in sorted(tmp.iterdir()):
            os.replace(f, final / f.name)
        facts["seconds"] = round(time.time() - t0, 1)
        # the views this build wrote (a Verilog-A file left by an earlier build is not among them)
        facts["views"] = view_record(final, det.name, [n for n, suf in VIEW_FILES.items()
                                                       if det.name + suf in written])
        merge_results(final, layout=facts)
        log(f"{det.name}: views in {final} ({facts['bbox'][2] - facts['bbox'][0]:.1f} x "
            f"{facts['bbox'][3] - facts['bbox'][1]:.1f} um)")
        return facts
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def check_layout(det: Detector, out_root: Path = BUILD, jobs: int = 2, do_drc: bool = True,
                 do_lvs: bool = True, density: bool = False) -> dict:
    """Kit DRC (density rules only with `density`) and LVS on build/<cell>/<cell>.gds, plus the
    finger check; verdicts into build/<cell>/results.json."""
    d = out_root / det.name
    gds, cdl = d / f"{det.name}.gds", d / f"{det.name}.cdl"
    if not gds.is_file():
        raise EdtilError(f"{gds} not found: run `edtil build --units {det.units} --bits {det.bits}` first")
    res = {}
    if do_drc:
        log(f"{det.name}: kit DRC{' (with density)' if density else ' (density rules off: unfinished block)'}")
        r = verify.drc(gds, det.name, d / "drc", density=density, jobs=jobs)
        res["drc"] = {k: v for k, v in r.items() if k != "reports"}
        log(f"{det.name}: DRC {r['errors']} violation(s) {r['by_rule'] or ''} in {r['seconds']} s")
    if do_lvs:
        log(f"{det.name}: kit LVS (deep)")
        r = verify.lvs(gds, cdl, det.name, d / "lvs")
        fingers = verify.finger_check(gds, det.name, det)
        r["fingers"] = fingers or "all MOS finger counts as in the schematic"
        r["pass"] = bool(r["match"]) and not fingers
        res["lvs"] = r
        log(f"{det.name}: LVS {'match' if r['match'] else 'MISMATCH'}, fingers "
            f"{'ok' if not fingers else fingers} in {r['seconds']} s")
    merge_results(d, **res)
    return res


def build_and_check(units, bits, out_root: Path = BUILD, jobs: int = 2, va: bool = True) -> dict:
    det = build_circuit(units, bits)
    facts = build_views(det, out_root, va=va)
    res = check_layout(det, out_root, jobs=jobs)
    res["layout"] = facts
    return res

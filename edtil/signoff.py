"""`edtil signoff`: schematic characterisation, every view, kit DRC and LVS, parasitic extraction,
the specification table again on the extracted netlist, and the datasheet."""
from __future__ import annotations

import json
import time
from pathlib import Path

from . import pex
from .build import BUILD, build_views, check_layout, log, merge_results
from .check import run_check, table
from .circuit import build
from .datasheet import write_datasheet, layout_png


def signoff(units, bits, form: str = "long", corners: list[str] | None = None,
            pex_corners: list[str] | None = None, jobs: int | None = None, out_root: Path = BUILD,
            schematic: bool = True) -> dict:
    det = build(units, bits)
    d = out_root / det.name
    t0 = time.time()
    stages = {}
    if schematic:
        log(f"{det.name}: schematic characterisation ({form} form)")
        sch = run_check(det, corners=corners, form=form, jobs=jobs, out_dir=d)
        print(table(sch), flush=True)
        stages["schematic"] = round(time.time() - t0)
    t1 = time.time()
    build_views(det, out_root, va=True)
    res = check_layout(det, out_root, jobs=min(jobs or 2, 4))
    stages["layout"] = round(time.time() - t1)
    t1 = time.time()
    log(f"{det.name}: parasitic extraction (kpex 2.5D, CC)")
    nl = pex.extract(det, d, threads=min(jobs or 2, 4))
    stages["pex"] = round(time.time() - t1)
    t1 = time.time()
    log(f"{det.name}: specification table on the extracted netlist")
    post = run_check(det, corners=pex_corners or corners, form=form, jobs=jobs, view="pex",
                     netlist=nl.read_text(), out_dir=d / "pex_check")
    facts = json.loads((d / "results.json").read_text()).get("layout", {})
    for r in post["rows"]:               # the layout's bounding box replaces the estimate
        if r["row"] == "area" and facts.get("area_um2"):
            r["value"] = facts["area_um2"]
            r["pass"] = r["max"] is None or r["value"] <= r["max"]
    print(table(post), flush=True)
    stages["pex_check"] = round(time.time() - t1)
    from . import characterise as ch
    from .pdk import corner as get_corner
    text = nl.read_text()
    sysoff = {c: ch.offset_nominal(det, get_corner(c), netlist=text)["offset_nominal"]
              for c in post["corners"]}
    merge_results(d, pex={"rows": post["rows"], "corners": post["corners"], "form": form,
                          "content": pex.CONTENT, "netlist": str(nl),
                          "clock_balance_fF": pex.clock_balance(text, det),
                          "offset_nominal_mV": sysoff}, stages=stages)
    t1 = time.time()
    log(f"{det.name}: Verilog-A model against the circuit (tt, ss_hot, ff_cold) and the extracted view (tt)")
    from .model_check import validate_corners
    validate_corners(det, d, corners=("tt", "ss_hot", "ff_cold"), netlist=text)
    stages["model"] = round(time.time() - t1)
    merge_results(d, stages=stages)
    layout_png(d / f"{det.name}.gds", det.name, d / "layout.png")
    ds = write_datasheet(det, d)
    log(f"{det.name}: datasheet {ds} ({time.time() - t0:.0f} s)")
    data = json.loads((d / "results.json").read_text())
    ok = (data.get("drc", {}).get("errors") == 0 and data.get("lvs", {}).get("pass")
          and all(r["pass"] for r in post["rows"]))
    return {"ok": bool(ok), "datasheet": str(ds), "stages": stages, "layout": res}

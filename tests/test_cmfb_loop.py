"""The CMFB loop's reading held against the closed-loop common-mode step on the same netlist
(edtil.loop.cross_check, spec cmfb_pm `cross_check`), on a size whose loop is conditionally
stable (ed_u4_b6: the loop through the CMFB reference holds two right-half-plane poles) at the
spec's cross-check corners, and the planted old reading (tests/planted/old_pm_reading.py, in a
copy of the source tree), which the cross-check must reject on ed_u2_b4 and ed_u4_b6. The default
size's own cross-check runs on the sign-off's table (tests/test_detector.py)."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from edtil import characterise as ch
from edtil import circuit, loop, pdk

from conftest import cmfb_line, needs_sim, record_fault, report, source_copy
from planted import old_pm_reading

pytestmark = needs_sim
ROOT = Path(__file__).resolve().parent.parent
SPEC = yaml.safe_load((ROOT / "spec" / "detector.yaml").read_text())
TOL = next(r for r in SPEC["rows"] if r["id"] == "cmfb_pm")["cross_check"]
CORNERS = TOL["corners"]

# what the planted copy measures (run from the copy's folder, so that its edtil is imported)
PROBE = r"""
import json, sys
import edtil
from edtil import characterise as ch, circuit, loop, pdk
out = {"edtil": edtil.__file__, "runs": []}
tol = [r for r in __import__("edtil.spec", fromlist=["x"]).load_spec()["rows"] if r["id"] == "cmfb_pm"][0]["cross_check"]
for u, b, c in json.loads(sys.argv[1]):
    cm = ch.cm_loop(circuit.build(u, b), pdk.corner(c))["_cm"]
    out["runs"].append({"size": [u, b], "corner": c, "pm": [x["pm"] for x in cm.get("crossings", [])],
                        "outside": loop.cross_check(cm, tol)})
print("RESULT " + json.dumps(out))
"""


@pytest.mark.parametrize("c", CORNERS)
def test_four_unit_reading_agrees_with_its_step(c):
    """ed_u4_b6 (schematic): the reading at the last crossover agrees with the step's damping and
    frequency; the step rings (the cross-check's two terms both apply) and settles."""
    det = circuit.build(4, 6)
    cm = ch.cm_loop(det, pdk.corner(c))["_cm"]
    assert cm["verdict"] in ("stable", "conditionally stable"), cm.get("note")
    assert cm["step"]["zeta"] is not None and cm["step"]["settles"], cm["step"]
    bad = loop.cross_check(cm, TOL)
    report(cmfb_line(det.name, c, cm, bad))
    assert not bad, bad


def test_planted_old_reading_fails_the_cross_check(tmp_path):
    """The old formula, planted in a copy of the source tree: on ed_u2_b4 at the cross-check
    corners and on ed_u4_b6 at tt every reading must fall outside the cross-check's bands, while
    the product's reading of the same runs agrees (test_four_unit_reading_agrees_with_its_step,
    tests/test_detector.py test_cmfb_reading_agrees_with_its_step)."""
    tree = source_copy(tmp_path / "tree")
    old_pm_reading.plant(tree)
    runs = [[2, 4, c] for c in CORNERS] + [[4, 6, "tt"]]
    r = subprocess.run([sys.executable, "-c", PROBE, json.dumps(runs)], cwd=tree, capture_output=True, text=True,
                       env=dict(__import__("os").environ, PDK="ihp-sg13g2"))
    line = [x for x in r.stdout.splitlines() if x.startswith("RESULT ")]
    assert r.returncode == 0 and line, r.stdout[-2000:] + r.stderr[-2000:]
    res = json.loads(line[0][len("RESULT "):])
    assert Path(res["edtil"]).resolve().parent == (tree / "edtil").resolve(), "the planted copy did not run"
    caught = all(x["outside"] for x in res["runs"])
    figs = "; ".join(f"ed_u{x['size'][0]}_b{x['size'][1]} {x['corner']} {x['pm'][-1]:.1f} deg" for x in res["runs"])
    record_fault("pm_reading", "phase margin by the old formula (copy of the source tree)",
                 "cmfb cross-check against the common-mode step", caught, figs)
    for x in res["runs"]:
        assert x["outside"], f"the old reading passed the cross-check: {x}"

"""The checker's conditions against the specification: the decks it writes and the extraction
command it runs (read back by tests/conditions_probe.py, nothing simulated) hold exactly the
spec's temperature, supply, kit library sections, Monte Carlo dies and seeds, RF sweep, the CMFB
loop's AC sweep and common-mode step, and extraction tool/engine/mode; a copy of the writer with one condition changed must fail; the
spec's sections exist in the kit; no edtil source names a corner condition itself; a wrong kit
is one line."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import needs_sim, source_copy
from planted import conditions as planted

ROOT = Path(__file__).resolve().parent.parent
PROBE = Path(__file__).resolve().parent / "conditions_probe.py"
SPEC = yaml.safe_load((ROOT / "spec" / "detector.yaml").read_text())

pytestmark = needs_sim


def probe(root: Path, form: str, tmp: Path) -> dict:
    out = tmp / f"probe_{form}.json"
    # a copy of the tree has no .venv-pex of its own: the tree's kpex (whose command is recorded, not run)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("KPEX", str(ROOT / ".venv-pex" / "bin" / "kpex"))
    r = subprocess.run([sys.executable, str(PROBE), str(root), form, str(out)], cwd=root, env=env,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0 and out.is_file(), f"the probe did not run: {r.stderr[-2000:]}"
    res = json.loads(out.read_text())
    assert Path(res["edtil"]) == root / "edtil", res["edtil"]
    return res


@pytest.mark.parametrize("form", ["short", "long"])
def test_written_decks_hold_the_spec_conditions(form, tmp_path):
    res = probe(ROOT, form, tmp_path)
    assert res["problems"] == [], "\n".join(res["problems"][:20])
    cond = SPEC["conditions"]
    # every bench of the table wrote decks at every corner of the form
    for c in SPEC["corners"][form]:
        for prefix in ("rf_", "mc_", "window_", "train_", "cm_loop_", "cm_step_"):
            assert any(n.startswith(prefix) and f"_{c}" in n for n in res["names"]), (prefix, c)
        if c in (next(r for r in SPEC["rows"] if r["id"] == "sensitivity").get("corners") or {}).get(form, [c]):
            assert any(n.startswith(f"trmc_{c}_") for n in res["names"]), c
    # the number of decks follows from the spec alone: the RF sweep, the Monte Carlo chunks, and one
    # window, one CMFB loop gain, one common-mode step and one reference train per corner, plus the
    # sensitivity's nominal pair
    sw = cond["sweeps"][form]
    per = cond["mc_dies_per_deck"]
    rows = {r["id"]: r for r in SPEC["rows"]}
    n_sens = len((rows["sensitivity"].get("corners") or {}).get(form, SPEC["corners"][form]))
    want = len(SPEC["corners"][form]) * (len(sw["fit_GHz"]) * len(sw["amp_V"]) + len(sw["bw_GHz"])
                                         + -(-rows["offset_mean"]["mc"][form] // per) + 4) \
        + n_sens * (-(-rows["sensitivity"]["mc"][form] // per) + 1)
    assert res["decks"] == want, (res["decks"], want)


@pytest.mark.parametrize("fault", sorted(planted.FAULTS))
def test_a_changed_condition_fails(fault, tmp_path):
    """A copy of the source tree with one condition of the writer changed (a deliberate test bug,
    tests/planted/conditions.py): the same comparison must report it."""
    root = source_copy(tmp_path / "tree")
    planted.plant(root, fault)
    word = planted.FAULTS[fault][4]
    res = probe(root, "short", tmp_path)
    assert res["problems"], f"{fault}: the changed writer passed the conditions check"
    assert any(word in p for p in res["problems"]), res["problems"][:5]


def test_spec_sections_exist_in_the_kit():
    """Every library section the spec names is a `.lib` section of the kit's model file."""
    from edtil.pdk import ngspice_models
    cond = SPEC["conditions"]
    for kind, fname in cond["libraries"].items():
        text = (ngspice_models() / fname).read_text(errors="replace")
        sections = set(re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, flags=re.M | re.I))
        for cname, c in cond["corners"].items():
            assert c[kind] in sections, f"{cname}: {kind} section {c[kind]} not in {fname}"
            suf = cond["mismatch_suffix"].get(kind)
            if suf:
                assert c[kind] + suf in sections, f"{cname}: {c[kind] + suf} not in {fname}"


def test_supply_and_temperatures_as_hand_analysis_states():
    """VDD 1.5 V +-10 % (hand analysis §2) and the corner temperatures: the spec's values hold
    them, and the corners of both forms are defined."""
    cs = SPEC["conditions"]["corners"]
    assert cs["tt"]["vdd"] == 1.5 and cs["ss_hot"]["vdd"] == pytest.approx(1.35) and cs["ff_cold"]["vdd"] == pytest.approx(1.65)
    assert (cs["tt"]["temp"], cs["ss_hot"]["temp"], cs["ff_cold"]["temp"]) == (27, 125, -40)
    assert set(SPEC["corners"]["short"]) <= set(SPEC["corners"]["long"]) <= set(cs)


def test_no_source_names_a_corner_condition():
    """The corners' sections, temperatures and supplies, the MC seeds and dies live in the spec
    only: no edtil source names a kit corner section or a die/seed count of the checker."""
    bad = []
    for f in sorted((ROOT / "edtil").rglob("*.py")):
        text = f.read_text()
        for m in re.finditer(r"\b(mos|hbt|cap|res)_(tt|ss|ff|sf|fs|typ|wcs|bcs)\b", text):
            bad.append(f"{f.relative_to(ROOT)}: {m.group(0)}")
    assert not bad, bad
    assert "SWEEPS" not in (ROOT / "edtil" / "check.py").read_text()


def test_wrong_kit_is_one_line(tmp_path):
    """PDK naming a kit that is not this one, and a PDK_ROOT without the kit: one line each,
    naming what to set, exit status 2, nothing simulated."""
    for env, want in (({"PDK": "nokit", "PDK_ROOT": str(tmp_path)}, "PDK=nokit"),
                      ({"PDK": "ihp-sg13g2", "PDK_ROOT": str(tmp_path)}, "set PDK_ROOT")):
        r = subprocess.run([sys.executable, "-m", "edtil.cli", "check", "--units", "2", "--bits", "4"],
                           cwd=ROOT, env=dict(os.environ, **env), capture_output=True, text=True, timeout=120)
        lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
        assert r.returncode == 2 and len(lines) == 1 and want in lines[0] and lines[0].startswith("edtil: error:"), r.stderr

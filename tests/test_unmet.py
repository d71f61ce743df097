"""The unmet list (edtil.unmet) on scratch copies of the tree: every source of the inputs digest
copied, and sign-off reports written for the copy with figures chosen per test (just inside or
past the specification's limits). No simulation: these check the list's logic, not the detector."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from edtil import evidence, unmet
from edtil.build import VIEW_FILES, view_record
from edtil.pdk import EdtilError
from edtil.spec import limits

from conftest import source_copy

ROOT = Path(__file__).resolve().parent.parent
CELL = unmet.DEFAULT_CELL


# ---- scratch trees -----------------------------------------------------------------------------
def scratch(tmp_path: Path) -> Path:
    """A copy of every source of the inputs digest (so the copy's digest is the tree's)."""
    root = source_copy(tmp_path / "tree")
    (root / "docs" / "signoff" / "family").mkdir(parents=True)
    (root / "build").mkdir()
    return root


def spec_of(root):
    return yaml.safe_load((root / "spec" / "detector.yaml").read_text())


def inside(row, units=2):
    """A figure just inside the row's limits (1 % in from the nearer side)."""
    lo, hi = limits(row, units)
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return lo * 1.01 if lo is not None else hi * 0.99


def past(row, units=2, side=None):
    """A figure just past the row's limit on `side` (min or max; the side it has by default)."""
    lo, hi = limits(row, units)
    side = side or ("min" if lo is not None else "max")
    return lo * 0.99 if side == "min" else hi * 1.01


def long_rows(root, cell, override=None, dies=None):
    """Every row x long-form corner of the copy's spec, just inside its limits, both views;
    override {(row, view, corner): value}, dies {row: n} for MC rows (default: the long count)."""
    spec, override, dies = spec_of(root), override or {}, dies or {}
    units = int(cell.split("_")[1][1:])
    out = {"schematic": [], "pex": []}
    for row in spec["rows"]:
        corners = ["-"] if row["id"] == "area" else (row.get("corners") or {}).get("long", spec["corners"]["long"])
        lo, hi = limits(row, units)
        for view in out:
            for c in corners:
                v = override.get((row["id"], view, c), inside(row, units))
                r = {"row": row["id"], "corner": c, "value": v, "unit": row["unit"], "min": lo, "max": hi,
                     "pass": True}
                if "mc" in row:
                    r.update(dies=dies.get(row["id"], row["mc"]["long"]), seed=1)
                out[view].append(r)
    return out


def write_report(root, cell, rows=None, inputs=None, views=None, drc=None, lvs=None, extraction=None, **kw):
    spec = spec_of(root)
    build = root / "build" / cell
    build.mkdir(parents=True, exist_ok=True)
    if views is None:                      # views as written into build/<cell>/ (what a release copies)
        for v, suf in VIEW_FILES.items():
            f = build / (suf[1:] if suf.startswith("/") else cell + suf)
            f.write_text(f"{cell} {v}\n")
        views = view_record(build, cell)
    data = {"cell": cell, "kind": "signoff",
            "signoff": {"form": "long", "corners": spec["corners"]["long"], "pex_corners": spec["corners"]["long"],
                        "inputs": inputs or evidence.inputs_hash(root), "date": "2026-12-17 00:00 UTC"},
            "rows": rows if rows is not None else long_rows(root, cell, **kw),
            "drc": drc or {"errors": 0, "by_rule": {}, "density": False, "tables": "all",
                           "antenna": {"errors": 0}},
            "lvs": lvs or {"match": True, "pass": True, "fingers": "ok", "warnings": 0},
            "views": views, "extraction": extraction or {"tool": "kpex", "mode": "CC", "wire_resistance": False},
            "offset_nominal_mV": {"tt": 0.1}}
    path = root / "docs" / "signoff" / f"{cell}.json"
    path.write_text(json.dumps(data))
    path.with_suffix(".md").write_text(f"# Sign-off of {cell} (a report written for a scratch tree)\n")
    return path


def items_of(root, **kw):
    items, errors, ev = unmet.unmet(root, root / "build", **kw)
    return items, errors


def rows_of(items, cell=CELL, group="a"):
    return [it for it in items if it.group == group and it.key[0] == "row" and it.key[1] == cell]


def n_row_items(spec):
    """Rows x views x long-form corners of the spec (the area row has one corner)."""
    return sum(2 * (1 if r["id"] == "area" else len((r.get("corners") or {}).get("long", spec["corners"]["long"])))
               for r in spec["rows"])


# ---- the list's form ---------------------------------------------------------------------------
def test_header_counts_the_lines(tmp_path):
    root = scratch(tmp_path)
    items, _ = items_of(root)
    text = unmet.render(items)
    lines = text.splitlines()
    assert lines[0] == f"UNMET ({len(items)})" and len(lines) == len(items) + 1
    assert all(ln[0] in unmet.GROUPS and ln[1] == " " for ln in lines[1:])
    assert [ln[0] for ln in lines[1:]] == sorted(ln[0] for ln in lines[1:])     # grouped a..f


def test_unmet_starts_no_simulation_and_needs_no_tool(tmp_path):
    """`edtil unmet` with no ngspice, KLayout or kpex reachable (PATH empty) still prints the list."""
    r = subprocess.run([sys.executable, "-m", "edtil.cli", "unmet", "--build", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT, env={"PATH": "/nonexistent", "HOME": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    n = int(r.stdout.split("UNMET (")[1].split(")")[0])
    assert n == len(r.stdout.split("UNMET (")[1].splitlines()) - 1 > 0


# ---- group a: rows from reports ----------------------------------------------------------------
def test_passing_long_report_clears_its_rows_and_deleting_it_puts_them_back(tmp_path):
    root = scratch(tmp_path)
    rep = write_report(root, CELL)
    items, errors = items_of(root)
    assert rows_of(items) == [] and errors == []
    rep.unlink()
    items, _ = items_of(root)
    got = rows_of(items)
    assert len(got) == n_row_items(spec_of(root))
    assert all("not measured" in it.text for it in got)
    views = {it.key[3] for it in got}
    assert views == {"schematic", "pex"}
    # a size with no report at all: its post-layout table line says it was never extracted
    post = [it.text for it in items if it.key == ("step", "ed_u1_b2", "post-layout table")]
    assert len(post) == 1 and post[0].endswith("not run; not extracted")


def test_a_spec_row_added_appears_for_every_view_and_corner(tmp_path):
    root = scratch(tmp_path)
    write_report(root, CELL)
    spec = spec_of(root)
    spec["rows"].append({"id": "new_row", "name": "a row added in a scratch copy", "unit": "V", "max": 1.0,
                         "bench": "benches/window.cir", "hand": "-"})
    (root / "spec" / "detector.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))
    items, _ = items_of(root)
    new = {(it.key[3], it.key[4]) for it in rows_of(items) if it.key[2] == "new_row"}
    assert new == {(v, c) for v in ("schematic", "pex") for c in spec["corners"]["long"]}


def test_a_changed_input_makes_the_report_stale(tmp_path):
    root = scratch(tmp_path)
    write_report(root, CELL)
    assert rows_of(items_of(root)[0]) == []
    with open(root / "benches" / "window.cir", "a") as f:
        f.write("* one more line\n")
    got = rows_of(items_of(root)[0])
    assert len(got) == n_row_items(spec_of(root))
    assert all("stale: docs/signoff/ed_u2_b4.json made from inputs" in it.text for it in got)


def test_a_report_with_another_digest_is_stale(tmp_path):
    root = scratch(tmp_path)
    write_report(root, CELL, inputs="0123456789abcdef")
    assert len(rows_of(items_of(root)[0])) == n_row_items(spec_of(root))


def test_monte_carlo_rows_need_the_long_form_dies(tmp_path):
    """A Monte Carlo row passing with fewer dies than the long form asks is not met."""
    root = scratch(tmp_path)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    n = spec["offset_sigma"]["mc"]["long"]
    write_report(root, CELL, dies={"offset_sigma": n - 1})
    got = rows_of(items_of(root)[0])
    assert {it.key[2] for it in got} == {"offset_sigma"}
    assert len(got) == 2 * len(spec_of(root)["corners"]["long"])
    assert all(f"not measured in the long form, {n} dies" in it.text and f"{n - 1} dies" in it.text for it in got)
    write_report(root, CELL, dies={"offset_sigma": n})
    assert rows_of(items_of(root)[0]) == []


def test_short_form_figures_do_not_meet_a_row(tmp_path):
    """This run's short-form table (build/<cell>/results.json) passes, yet the row stays listed
    until a long-form report holds it."""
    root = scratch(tmp_path)
    rows = long_rows(root, CELL)["schematic"]
    d = root / "build" / CELL
    d.mkdir(parents=True)
    (d / "results.json").write_text(json.dumps({"cell": CELL, "view": "schematic", "form": "short",
                                                "inputs": evidence.inputs_hash(root), "rows": rows}))
    got = [it for it in rows_of(items_of(root)[0]) if it.key[3] == "schematic"]
    assert len(got) == n_row_items(spec_of(root)) // 2
    assert all("not measured in the long form" in it.text and "(short form)" in it.text for it in got)


@pytest.mark.parametrize("side", ["min", "max"])
def test_one_figure_just_past_a_limit_is_listed_alone(tmp_path, side):
    """One row at one corner of one view just past its limit, every other item just inside: that
    item alone is listed, as failing, with its figure and limit; just inside, nothing is."""
    root = scratch(tmp_path)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    rid = next(r for r in spec if spec[r].get(side) is not None and "mc" not in spec[r] and r != "area")
    bad = past(spec[rid], side=side)
    write_report(root, CELL, override={(rid, "pex", "ss_hot"): bad})
    items, errors = items_of(root)
    got = rows_of(items)
    assert [it.key for it in got] == [("row", CELL, rid, "pex", "ss_hot")]
    assert got[0].failing and "FAILS" in got[0].text and f"{bad:.4g}" in got[0].text
    assert len(errors) == 1 and errors[0].startswith("undeclared failure:")
    write_report(root, CELL, override={(rid, "pex", "ss_hot"): inside(spec[rid])})
    assert rows_of(items_of(root)[0]) == []


@pytest.mark.parametrize("order", ["report first", "build first"])
def test_best_and_worst_figures_are_not_swapped(tmp_path, order):
    """Two sources of one failing item with unequal figures: the failing line names the worse
    figure and the best figure beside it, whichever source holds which."""
    root = scratch(tmp_path)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    hi = limits(spec["droop"], 2)[1]
    near, far = hi * 1.01, hi * 1.5            # both fail; near is the best figure
    a, b = (near, far) if order == "report first" else (far, near)
    write_report(root, CELL, override={("droop", "pex", "tt"): a})
    fam = {"cell": CELL, "kind": "family", "inputs": evidence.inputs_hash(root), "corner": "tt",
           "rows": {"pex": [{"row": "droop", "corner": "tt", "value": b, "unit": "%", "min": None, "max": hi}]}}
    (root / "docs" / "signoff" / "family" / f"{CELL}.json").write_text(json.dumps(fam))
    got = rows_of(items_of(root)[0])
    assert len(got) == 1
    text = got[0].text
    assert f"FAILS: {far:.4g}" in text and f"best figure {near:.4g}" in text


def test_other_sizes_list_only_their_failing_figures(tmp_path):
    """A size without a sign-off report: its family figures that fail are group-a lines, the
    tables it lacks are group-b lines."""
    root = scratch(tmp_path)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    fam_rows = [{"row": rid, "corner": "tt", "value": inside(spec[rid], 1), "unit": spec[rid]["unit"]}
                for rid in ("conversion_gain", "droop", "i_int")]
    fam_rows[2]["value"] = past(spec["i_int"], 1)
    fam = {"cell": "ed_u1_b2", "kind": "family", "inputs": evidence.inputs_hash(root), "corner": "tt",
           "rows": {"pex": fam_rows}, "drc": {"errors": 0, "tables": "all"}, "lvs": {"match": True, "pass": True},
           "views": {"netlist": "x"}}
    (root / "docs" / "signoff" / "family" / "ed_u1_b2.json").write_text(json.dumps(fam))
    items, _ = items_of(root)
    got = rows_of(items, "ed_u1_b2")
    assert [it.key for it in got] == [("row", "ed_u1_b2", "i_int", "pex", "tt")] and got[0].failing
    steps = {it.key[2]: it.text for it in items if it.group == "b" and it.key[1] == "ed_u1_b2"}
    assert set(steps) == {"schematic table", "post-layout table", "DRC", "LVS"}
    assert "1 figure(s) fail (i_int)" in steps["post-layout table"]
    assert "antenna rules not run" in steps["DRC"] and "warnings not counted" in steps["LVS"]
    views = {it.key[2] for it in items if it.group == "c" and it.key[1] == "ed_u1_b2"}
    assert views == set(unmet.VIEWS) - {"netlist"}


# ---- group b: layout steps ---------------------------------------------------------------------
@pytest.mark.parametrize("what", ["drc", "antenna", "narrowed", "lvs", "warnings"])
def test_each_layout_step_is_listed_when_not_clean(tmp_path, what):
    root = scratch(tmp_path)
    drc = {"errors": 0, "by_rule": {}, "density": False, "tables": "all", "antenna": {"errors": 0}}
    lvs = {"match": True, "pass": True, "fingers": "ok", "warnings": 0}
    write_report(root, CELL, drc=drc, lvs=lvs)
    steps = lambda: {it.key[2]: it for it in items_of(root)[0] if it.group == "b" and it.key[1] == CELL}  # noqa: E731
    assert steps() == {}
    if what == "drc":
        drc.update(errors=1, by_rule={"M3.b": 1})
    elif what == "antenna":
        del drc["antenna"]
    elif what == "narrowed":
        drc["tables"] = ["metaln"]
    elif what == "lvs":
        lvs.update(match=False, pass_=False)
        lvs["pass"] = False
    else:
        del lvs["warnings"]
    write_report(root, CELL, drc=drc, lvs=lvs)
    got = steps()
    assert set(got) == {"DRC" if what in ("drc", "antenna", "narrowed") else "LVS"}
    it = next(iter(got.values()))
    assert it.failing == (what in ("drc", "lvs"))


# ---- group c: views ----------------------------------------------------------------------------
def test_a_view_missing_from_the_report_is_listed(tmp_path):
    root = scratch(tmp_path)
    write_report(root, CELL, views={v: "0" for v in unmet.VIEWS if v != "Verilog-A"})
    got = [it for it in items_of(root)[0] if it.group == "c" and it.key[1] == CELL]
    assert [it.key[2] for it in got] == ["Verilog-A"]


# ---- group d: faults ---------------------------------------------------------------------------
def _faults(root, recs):
    (root / "build" / "faults.jsonl").write_text("".join(json.dumps(r) + "\n" for r in recs))


def test_faults_listed_until_each_required_kind_ran_and_was_caught(tmp_path):
    root = scratch(tmp_path)
    d = lambda: [it for it in items_of(root)[0] if it.group == "d"]  # noqa: E731
    assert len(d()) == len(unmet.REQUIRED_FAULTS)
    h = evidence.inputs_hash(root)
    recs = [{"kind": k, "fault": k, "check": "c", "caught": True, "inputs": h} for k in unmet.REQUIRED_FAULTS]
    _faults(root, recs)
    assert d() == []
    recs[2]["caught"] = False
    _faults(root, recs)
    got = d()
    assert len(got) == 1 and got[0].failing and "NOT caught" in got[0].text
    _faults(root, [dict(r, inputs="other") for r in recs])        # records of other inputs: not this run's
    assert len(d()) == len(unmet.REQUIRED_FAULTS)
    del recs[2]
    recs[2]["caught"] = True
    _faults(root, recs)
    assert [it.key for it in d()] == [("fault", "open")]


# ---- group e: parts not built ------------------------------------------------------------------
def test_ldo_lines_go_only_when_its_spec_and_results_exist(tmp_path):
    root = scratch(tmp_path)
    ldo = lambda: [it.text for it in items_of(root)[0] if "ldo" in it.text.lower()]  # noqa: E731
    assert len(ldo()) == len(unmet.LDO_PARTS)
    (root / "spec" / "ldo.yaml").write_text(yaml.safe_dump({
        "cells": ["ldo_n16"], "corners": {"long": ["tt", "ss_hot"]},
        "rows": [{"id": "i_q", "name": "quiescent current", "unit": "uA", "max": 50}]}))
    got = ldo()
    assert got and not any("no spec/ldo.yaml" in t for t in got)
    assert sum("| i_q |" in t for t in got) == 4                    # 2 views x 2 corners, not measured
    rows = {v: [{"row": "i_q", "corner": c, "value": 20.0} for c in ("tt", "ss_hot")] for v in ("schematic", "pex")}
    (root / "docs" / "signoff" / "ldo_n16.json").write_text(json.dumps({
        "cell": "ldo_n16", "signoff": {"form": "long", "inputs": evidence.inputs_hash(root)}, "rows": rows,
        "drc": {"errors": 0, "tables": "all", "antenna": {"errors": 0}},
        "lvs": {"match": True, "pass": True, "warnings": 0}, "views": {v: "x" for v in unmet.VIEWS}}))
    assert ldo() == []
    rows["pex"][1]["value"] = 51.0                                  # one corner just past its max
    (root / "docs" / "signoff" / "ldo_n16.json").write_text(json.dumps(dict(
        json.loads((root / "docs" / "signoff" / "ldo_n16.json").read_text()), rows=rows)))
    assert len(ldo()) == 1 and "FAILS: 51" in ldo()[0]


def test_monte_carlo_corners_a_row_leaves_out_wire_resistance_and_rc_corners_are_listed(tmp_path):
    root = scratch(tmp_path)
    spec = spec_of(root)
    narrowed = {(r["id"], c) for r in spec["rows"] if "mc" in r
                for c in spec["corners"]["long"] if c not in (r.get("corners") or {}).get("long", spec["corners"]["long"])}
    write_report(root, CELL)
    items = items_of(root)[0]
    assert {it.key[1:] for it in items if it.key[0] == "mc"} == narrowed
    assert [it for it in items if it.key == ("pex", "wire resistance")]
    assert [it for it in items if it.key == ("pex", "rc corners")]
    write_report(root, CELL, extraction={"tool": "kpex", "mode": "RC", "wire_resistance": True})
    assert not [it for it in items_of(root)[0] if it.key == ("pex", "wire resistance")]
    # extraction at C max and C min as well: the RC-corner line goes
    sp = spec_of(root)
    sp["conditions"]["extraction"]["rc_corners"] = ["nominal", "cmax", "cmin"]
    (root / "spec" / "detector.yaml").write_text(yaml.safe_dump(sp))
    assert not [it for it in items_of(root)[0] if it.key == ("pex", "rc corners")]


# ---- declarations: strict both ways ------------------------------------------------------------
def _declare(root, entries):
    (root / "docs" / "shortfalls.yaml").write_text(yaml.safe_dump({"shortfalls": entries}))


def test_declared_failure_is_listed_without_error_and_a_passing_declaration_is_an_error(tmp_path):
    root = scratch(tmp_path)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    write_report(root, CELL, override={("droop", "pex", "ss_hot"): past(spec["droop"])})
    decl = {"cell": CELL, "row": "droop", "view": "post-layout", "corner": "ss_hot", "reason": "test"}
    _declare(root, [decl])
    items, errors = items_of(root)
    assert errors == [] and [it.text.endswith("| declared") for it in rows_of(items)] == [True]
    assert unmet.declared(root, cell=CELL, view="pex") == {(CELL, "droop", "pex", "ss_hot"): decl}
    write_report(root, CELL)                                        # the row passes now
    items, errors = items_of(root)
    assert len(errors) == 1 and errors[0].startswith("declared shortfall passes now")
    (root / "docs" / "signoff" / f"{CELL}.json").unlink()           # not measured: the declaration stays quiet
    assert items_of(root)[1] == []


@pytest.mark.parametrize("bad", [{"view": "layout"}, {"row": "no_such_row"}, {"corner": "hot"}, {"cell": "ed_u9_b9"}])
def test_a_declaration_naming_nothing_is_an_error(tmp_path, bad):
    root = scratch(tmp_path)
    _declare(root, [dict({"cell": CELL, "row": "droop", "view": "post-layout", "corner": "tt", "reason": "x"}, **bad)])
    errors = items_of(root)[1]
    assert len(errors) == 1 and "names no size, row, view" in errors[0]


def test_garbled_declarations_and_reports_are_one_line_errors(tmp_path):
    root = scratch(tmp_path)
    (root / "docs" / "shortfalls.yaml").write_text("shortfalls: [ {cell: ed_u2_b4, row: droop\n")
    with pytest.raises(EdtilError, match=r"shortfalls.yaml: not valid YAML"):
        items_of(root)
    _declare(root, [{"cell": CELL, "row": "droop"}])
    with pytest.raises(EdtilError, match=r"needs cell, row \(or step\), view, corner and reason"):
        items_of(root)
    (root / "docs" / "shortfalls.yaml").unlink()
    (root / "docs" / "signoff" / f"{CELL}.json").write_text('{"cell": "ed_u2_b4", "rows": ')
    with pytest.raises(EdtilError, match=r"ed_u2_b4.json: not a readable report"):
        items_of(root)
    r = subprocess.run([sys.executable, "-m", "edtil.cli", "unmet"], capture_output=True, text=True,
                       cwd=root, env=dict(os.environ, PYTHONPATH=str(root)))
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "not a readable report" in r.stderr


# ---- group f and the release -------------------------------------------------------------------
def _everything_signed_off(root):
    """A scratch tree whose evidence leaves nothing open: every size signed off, the Monte Carlo
    at every corner, wire resistance and the RC corners, the faults, and an LDO with its spec and report."""
    spec = spec_of(root)
    spec["conditions"]["extraction"]["rc_corners"] = ["nominal", "cmax", "cmin"]
    for r in spec["rows"]:
        r.pop("corners", None)
    (root / "spec" / "detector.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))
    (root / "spec" / "ldo.yaml").write_text(yaml.safe_dump({
        "cells": ["ldo_n16"], "corners": {"long": ["tt"]},
        "rows": [{"id": "i_q", "name": "quiescent current", "unit": "uA", "max": 50}]}))
    h = evidence.inputs_hash(root)
    (root / "docs" / "signoff" / "ldo_n16.json").write_text(json.dumps({
        "cell": "ldo_n16", "signoff": {"form": "long", "inputs": h},
        "rows": {v: [{"row": "i_q", "corner": "tt", "value": 20.0}] for v in ("schematic", "pex")},
        "drc": {"errors": 0, "tables": "all", "antenna": {"errors": 0}},
        "lvs": {"match": True, "pass": True, "warnings": 0}, "views": {v: "x" for v in unmet.VIEWS}}))
    for u in unmet.UNITS:
        for b in unmet.BITS:
            write_report(root, f"ed_u{u}_b{b}", extraction={"tool": "kpex", "mode": "RC", "wire_resistance": True})
    _faults(root, [{"kind": k, "fault": k, "check": "c", "caught": True, "inputs": h} for k in unmet.REQUIRED_FAULTS])


def test_release_is_refused_on_this_tree():
    r = subprocess.run([sys.executable, "-m", "edtil.cli", "release", "--build", str(ROOT / "build")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2, r.stdout
    assert r.stderr.strip().startswith("edtil: error: release refused: the unmet list holds")
    assert len(r.stderr.strip().splitlines()) == 1
    assert not (ROOT / "build" / "release").exists() or not any((ROOT / "build" / "release").iterdir())


def test_release_tolerates_only_group_f(tmp_path, monkeypatch):
    root = scratch(tmp_path)
    _everything_signed_off(root)
    assert items_of(root) == ([], [])
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    write_report(root, "ed_u3_b6", override={("droop", "pex", "tt"): past(spec["droop"], 3)},
                 extraction={"tool": "kpex", "mode": "RC", "wire_resistance": True})
    decl = {"cell": "ed_u3_b6", "row": "droop", "view": "post-layout", "corner": "tt", "reason": "test",
            "out_of_reach": "docs/attempts.md#droop-of-ed_u3_b6"}
    _declare(root, [decl])
    items, errors = items_of(root)
    assert errors and "not a heading" in errors[0]                 # the section does not exist yet
    with pytest.raises(EdtilError, match="release refused"):
        unmet.release(root, root / "build", tag=False)
    (root / "docs" / "attempts.md").write_text("# Attempts\n\n## Droop of ed_u3_b6\n\nAttempt 1 ...\n")
    items, errors = items_of(root)
    assert errors == [] and [it.group for it in items] == ["f"] and "out of reach" in items[0].text
    for k, v in {"GIT_AUTHOR_NAME": "edtil test", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "edtil test",
                 "GIT_COMMITTER_EMAIL": "t@t"}.items():
        monkeypatch.setenv(k, v)
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "add", "spec"], cwd=root, check=True)
    subprocess.run(["git", "commit", "-qm", "scratch"], cwd=root, check=True)
    out = unmet.release(root, root / "build")
    assert (out / "ed_u3_b6" / "ed_u3_b6.gds").is_file() and (out / "ed_u2_b4" / "datasheet.md").is_file()
    assert (out / "UNMET.txt").read_text().splitlines()[1] == "UNMET (1)"
    tags = subprocess.run(["git", "tag"], cwd=root, capture_output=True, text=True).stdout.split()
    assert tags == [out.name]
    # any other group refuses: one report's extraction without wire resistance is a group-e line
    write_report(root, "ed_u1_b2", extraction={"tool": "kpex", "mode": "CC", "wire_resistance": False})
    assert [it.group for it in items_of(root)[0]] == ["e", "f"]
    with pytest.raises(EdtilError, match="release refused: the unmet list holds 1 item"):
        unmet.release(root, root / "build", tag=False)
    write_report(root, "ed_u1_b2", extraction={"tool": "kpex", "mode": "RC", "wire_resistance": True})
    # a view in build/ that is not the signed-off one: refused
    (root / "build" / "ed_u2_b4" / "ed_u2_b4.lef").write_text("changed\n")
    with pytest.raises(EdtilError, match="not the signed-off ones"):
        unmet.release(root, root / "build", tag=False)
    # the declaration removed: the row is back in group a, refused
    _declare(root, [])
    with pytest.raises(EdtilError, match="release refused: the unmet list holds 1 item"):
        unmet.release(root, root / "build", tag=False)


# ---- this tree ---------------------------------------------------------------------------------
def test_this_tree_names_what_is_not_signed_off():
    """On the tree as committed (and whatever build/ holds): the LDO, the antenna checks, the
    post-layout tables of the sizes without a long-form sign-off, the wire-resistance view."""
    items, _, _ = unmet.unmet(ROOT, ROOT / "build")
    texts = [it.text for it in items]
    assert sum("digital LDO" in t for t in texts) == len(unmet.LDO_PARTS)
    assert sum("antenna rules not run" in t or "DRC (full deck + antenna) | not run" in t for t in texts) == 20
    signed = {p.stem for p in (ROOT / "docs" / "signoff").glob("ed_*.json")}
    assert sum("post-layout table, long form | not run" in t for t in texts) == 20 - len(signed | {CELL})
    assert any(it.key == ("pex", "wire resistance") for it in items)


# ---- the writers write what the list reads -----------------------------------------------------
def test_the_report_writers_write_what_the_list_reads(tmp_path):
    """report.write_summary (make signoff) and report.write_family_report (family --signoff), fed
    the records the flows leave in build/<cell>/results.json, give reports the list reads: a
    passing long-form sign-off clears the default size's rows, its steps and views; the family
    report's failing figure is listed with its source."""
    from edtil import pex
    from edtil.circuit import build
    from edtil.report import write_family_report, write_summary
    root = scratch(tmp_path)
    h = evidence.inputs_hash(root)
    rows = long_rows(root, CELL)
    views = {v: "0123" for v in unmet.VIEWS}
    data = {"cell": CELL, "rows": rows["schematic"],
            "pex": {"rows": rows["pex"], "mode": pex.mode(), "offset_nominal_mV": {"tt": -0.3}},
            "signoff": {"form": "long", "corners": ["tt"], "pex_corners": ["tt"], "inputs": h, "cores": 2,
                        "date": "2026-12-17 00:00 UTC"},
            "drc": {"errors": 0, "by_rule": {}, "density": False, "tables": "all"},
            "lvs": {"match": True, "pass": True, "fingers": "ok"}, "model": {"pass": True, "worst_error_pct": 5.0},
            "views": views, "verdict": {"pass": True, "parts": {}}}
    write_summary(build(2, 4), data, root / "docs" / "signoff" / f"{CELL}.md")
    items = items_of(root)[0]
    assert rows_of(items) == [] and not [it for it in items if it.group == "c" and it.key[1] == CELL]
    steps = {it.key[2]: it.text for it in items if it.group == "b" and it.key[1] == CELL}
    assert set(steps) == {"DRC", "LVS"}        # the antenna rules and the LVS warnings: not in the records yet
    assert any(it.key == ("pex", "wire resistance") and "kpex 2.5D CC" in it.text for it in items)
    spec = {r["id"]: r for r in spec_of(root)["rows"]}
    fam = {"corner": "tt", "inputs": h, "date": "2026-12-17 00:00 UTC", "drc": 0, "lvs": True,
           "rows": [{"row": "i_int", "corner": "tt", "value": past(spec["i_int"], 1), "unit": "uA"}],
           "drc_run": {"errors": 0, "tables": "all"}, "lvs_run": {"match": True, "pass": True},
           "views": {"netlist": "1"}, "extraction": pex.mode(), "offset_nominal_mV": 0.2}
    write_family_report(fam, "ed_u1_b2", root / "docs" / "signoff" / "family")
    got = rows_of(items_of(root)[0], "ed_u1_b2")
    assert [it.key[2:] for it in got] == [("i_int", "pex", "tt")]
    assert "docs/signoff/family/ed_u1_b2.json (family check at tt" in got[0].text

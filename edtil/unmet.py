"""The unmet list: one line per item of the product that is not yet met or not yet built.

`edtil unmet` prints it under the header `UNMET (n)`; `make test` prints it last. It is computed
from evidence, never typed in: the committed sign-off reports (docs/signoff/<cell>.json, written
by `make signoff`; docs/signoff/family/<cell>.json, written by `edtil family --signoff`) and what
this run left in build/ (build/<cell>/results.json, build/faults.jsonl). A source counts only
while the inputs digest it carries (edtil.evidence) is the tree's: a stale report's rows count
as not measured. It starts no simulation.

Groups (the first letter of each line):
  a  a row of a specification x view (schematic, post-layout) x corner of its long form that is
     not measured (or not with the long form's Monte Carlo dies), or measured and failing, with
     the best figure measured, its limit and where it was measured; for the default size and
     every size with a sign-off report every such item, for the other sizes each failing figure
  b  a size of the family not signed off: one line per size and missing step (schematic table
     and post-layout table in long form, DRC with the antenna rules, LVS with zero warnings)
  c  a view missing for a size (netlist, CDL, GDS, LEF, symbol, Verilog-A, datasheet)
  d  a planted fault the product requires that did not run in this run, or was not caught
  e  a part not built: the digital LDO (until spec/ldo.yaml and its reports exist), the Monte
     Carlo at the corners where a row's long form stops short, a post-layout view with wire
     resistance
  f  a row that analysis and three recorded attempts show out of reach (declared in
     docs/shortfalls.yaml with the docs/ section that records the attempts); it stays listed
     with its best figure, and is the only group a release tolerates

Declared shortfalls (docs/shortfalls.yaml): every failing item must be declared there with its
reason, and a declared item that now passes is an error (`edtil unmet --check`, run by `make
test`): a failure is either listed and declared, or it fails CI.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .pdk import EdtilError

ROOT = Path(__file__).resolve().parent.parent

# the default size, whose limits spec/detector.yaml states (its header) and which `make signoff`
# signs off; its every row x view x corner is listed until met, report or not
DEFAULT_CELL = "ed_u2_b4"
UNITS, BITS = range(1, 5), range(2, 7)
VIEW_NAMES = {"schematic": "schematic", "pex": "post-layout"}
VIEW_KEYS = {v: k for k, v in VIEW_NAMES.items()}
# the views every size must have (edtil.build.VIEW_FILES)
VIEWS = ("netlist", "CDL", "GDS", "LEF", "symbol", "Verilog-A", "datasheet")
# the planted faults the product must catch, by the kind a test records (tests/conftest.py)
REQUIRED_FAULTS = {
    "missized": "key device mis-sized",
    "short": "net shorted",
    "open": "net opened",
    "spacing": "spacing cut",
    "halfwidth": "half-width squarer device",
    "open_dump": "opened dump switch",
    "pm_reading": "CMFB phase margin read by the old formula",
}
# the digital LDO of the next release (issue 8): what its table and checks must hold
LDO_PARTS = ("output voltage and its accuracy", "maximum load current", "quiescent current",
             "current efficiency", "droop under the detector's load step",
             "settling time under the detector's load step", "ripple (limit cycle) in steady state",
             "area", "figure of merit C_out dV I_q / dI^2 (reported)",
             "layout: kit DRC with antenna rules and LVS", "post-layout table",
             "views (netlist, CDL, GDS, LEF, symbol, Verilog-A, datasheet)")
GROUPS = "abcdef"


@dataclass
class Meas:
    """One judged figure from one source."""
    cell: str
    row: str
    view: str            # schematic | pex
    corner: str
    value: float | None
    passed: bool
    lo: float | None
    hi: float | None
    unit: str
    form: str            # long | short | family
    dies: int | None     # Monte Carlo dies (MC rows only)
    source: str
    note: str = ""       # why there is no figure (e.g. a CMFB loop that is not stable)

    def margin(self) -> float:
        """Distance to the nearest limit, relative to it (negative: failing; -inf: no figure)."""
        if self.value is None or (isinstance(self.value, float) and math.isnan(self.value)):
            return -math.inf
        m = math.inf
        if self.lo is not None:
            m = min(m, (self.value - self.lo) / (abs(self.lo) or 1.0))
        if self.hi is not None:
            m = min(m, (self.hi - self.value) / (abs(self.hi) or 1.0))
        return m


@dataclass
class Item:
    group: str
    key: tuple                      # identity: what a declaration names
    text: str
    failing: bool = False           # measured and failing (must be declared)
    best: Meas | None = None


@dataclass
class Evidence:
    inputs: str
    meas: list[Meas] = field(default_factory=list)
    # per cell: fresh records of the sign-off steps, each {"source", "form", "drc", "lvs", "views", ...}
    steps: dict[str, list[dict]] = field(default_factory=dict)
    stale: dict[str, list[str]] = field(default_factory=dict)     # cell -> stale sources
    signoff_cells: set[str] = field(default_factory=set)          # cells with a sign-off report
    faults: list[dict] = field(default_factory=list)
    stale_faults: int = 0
    extraction: list[tuple[str, dict | None]] = field(default_factory=list)


# ---- evidence ----------------------------------------------------------------------------------
def _fmt(v) -> str:
    if v is None:
        return "no figure"
    if isinstance(v, float) and (math.isnan(v) or math.isinf(v)):
        return str(v)
    return f"{v:.4g}"


def _why(m: Meas) -> str:
    """Why a figure is missing, where its source says (e.g. ' (conditionally stable: ...)')."""
    return f" ({m.note})" if m.value is None and m.note else ""


def limit_text(lo, hi, unit="") -> str:
    s = " ".join(x for x in (f">= {_fmt(lo)}" if lo is not None else "",
                             f"<= {_fmt(hi)}" if hi is not None else "") if x)
    return f"{s} {unit}".strip()


def _read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise EdtilError(f"{path}: not a readable report ({exc.__class__.__name__}): "
                         f"write it again (`make signoff` / `edtil family --signoff`) or remove it") from None
    if not isinstance(data, dict):
        raise EdtilError(f"{path}: not a report (a JSON object is expected): write it again or remove it")
    return data


def _spec_rows(spec: dict) -> dict:
    return {r["id"]: r for r in spec.get("rows", [])}


def _units(cell: str) -> int:
    m = re.match(r"^ed_u(\d+)_b(\d+)$", cell)
    return int(m.group(1)) if m else 2


def _judge(spec_rows: dict, cell: str, r: dict) -> tuple[bool, float | None, float | None]:
    """The figure's verdict against the specification as it is (a fresh report was made from the
    same specification), by the checker's own edtil.spec.judge; a Monte Carlo row's dies are held
    by the list itself (a row counts as met only from the long form with its dies: _row_items),
    so that a run short of dies reads 'not measured in the long form', not as a failing figure.
    A figure that is not a row of the specification keeps its recorded limits."""
    from .spec import judge, limits
    v = r.get("value")
    row = spec_rows.get(r["row"])
    if row is None:
        lo, hi = r.get("min"), r.get("max")
        ok = v is not None and not (isinstance(v, float) and math.isnan(v)) \
            and (lo is None or v >= lo) and (hi is None or v <= hi)
        return bool(ok), lo, hi
    lo, hi = limits(row, _units(cell))
    return judge(row, v, _units(cell)), lo, hi


def _rows_to_meas(ev: Evidence, spec_rows: dict, cell: str, view: str, rows: list, form: str,
                  source: str) -> None:
    for r in rows:
        if not isinstance(r, dict) or "row" not in r or "corner" not in r:
            raise EdtilError(f"{source}: a row without 'row' and 'corner' ({r!r:.80}): write the report again")
        ok, lo, hi = _judge(spec_rows, cell, r)
        v = r.get("value")
        ev.meas.append(Meas(cell, r["row"], view, r["corner"], None if v is None else float(v), ok, lo, hi,
                            r.get("unit", ""), form, r.get("dies"), source, r.get("note") or ""))


def _offset_nominal(ev: Evidence, spec_rows: dict, cell: str, per_corner: dict | None, form: str,
                    source: str) -> None:
    """The nominal extracted offset (no mismatch, zero input), judged against the offset_mean limit."""
    if not per_corner or "offset_mean" not in spec_rows:
        return
    from .spec import limits
    _, hi = limits(spec_rows["offset_mean"], _units(cell))
    for c, v in per_corner.items():
        ok = v is not None and not math.isnan(v) and abs(v) <= hi
        ev.meas.append(Meas(cell, "offset_nominal", "pex", c, None if v is None else abs(float(v)), ok,
                            None, hi, "mV", form, None, source))


def _rel(path: Path, root: Path) -> str:
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def collect_evidence(root: Path = ROOT, build: Path | None = None, spec: dict | None = None) -> Evidence:
    from .evidence import inputs_hash
    from .spec import load_spec
    build = build if build is not None else root / "build"
    spec = spec if spec is not None else load_spec(root / "spec" / "detector.yaml")
    spec_rows = _spec_rows(spec)
    ev = Evidence(inputs=inputs_hash(root))

    # committed sign-off reports (make signoff)
    for p in sorted((root / "docs" / "signoff").glob("*.json")):
        data = _read_json(p)
        cell = data.get("cell") or p.stem
        so = data.get("signoff") or {}
        src = f"{_rel(p, root)} ({so.get('form', '?')} form, {so.get('date', 'no date')})"
        if not cell.startswith("ed_"):
            continue                      # another block's report (the LDO's): read by its own spec
        ev.signoff_cells.add(cell)
        if so.get("inputs") != ev.inputs:
            ev.stale.setdefault(cell, []).append(f"{_rel(p, root)} made from inputs {so.get('inputs')}")
            continue
        rows = data.get("rows") or {}
        for view in ("schematic", "pex"):
            _rows_to_meas(ev, spec_rows, cell, view, rows.get(view, []), so.get("form", "?"), src)
        _offset_nominal(ev, spec_rows, cell, data.get("offset_nominal_mV"), so.get("form", "?"), src)
        ev.steps.setdefault(cell, []).append({"source": src, "form": so.get("form"), "drc": data.get("drc"),
                                              "lvs": data.get("lvs"), "views": data.get("views") or {},
                                              "corners": so.get("corners"), "pex_corners": so.get("pex_corners")})
        ev.extraction.append((src, data.get("extraction")))

    # committed family reports (edtil family --signoff): post-layout at tt, no Monte Carlo
    for p in sorted((root / "docs" / "signoff" / "family").glob("*.json")):
        data = _read_json(p)
        cell = data.get("cell") or p.stem
        src = f"{_rel(p, root)} (family check at {data.get('corner', '?')}, {data.get('date', 'no date')})"
        if data.get("inputs") != ev.inputs:
            ev.stale.setdefault(cell, []).append(f"{_rel(p, root)} made from inputs {data.get('inputs')}")
            continue
        _rows_to_meas(ev, spec_rows, cell, "pex", (data.get("rows") or {}).get("pex", []), "family", src)
        ev.steps.setdefault(cell, []).append({"source": src, "form": "family", "drc": data.get("drc"),
                                              "lvs": data.get("lvs"), "views": data.get("views") or {}})
        ev.extraction.append((src, data.get("extraction")))

    # what this run measured (build/<cell>/results.json)
    for p in sorted(build.glob("ed_u*_b*/results.json")):
        data = _read_json(p)
        cell = p.parent.name
        here = f"build: {_rel(p, root)}"
        if data.get("inputs") == ev.inputs and data.get("rows"):
            _rows_to_meas(ev, spec_rows, cell, "schematic", data["rows"], data.get("form", "?"),
                          f"{here} ({data.get('form', '?')} form)")
        so = data.get("signoff") or {}
        if so.get("inputs") == ev.inputs:
            px = data.get("pex") or {}
            src = f"{here} ({so.get('form', '?')} form sign-off)"
            _rows_to_meas(ev, spec_rows, cell, "pex", px.get("rows", []), px.get("form", "?"), src)
            _offset_nominal(ev, spec_rows, cell, px.get("offset_nominal_mV"), px.get("form", "?"), src)
            ev.steps.setdefault(cell, []).append({"source": src, "form": so.get("form"), "drc": data.get("drc"),
                                                  "lvs": data.get("lvs"), "views": data.get("views") or {}})
            ev.extraction.append((src, px.get("mode")))
        fam = data.get("family") or {}
        if fam.get("inputs") == ev.inputs:
            src = f"{here} (family check at {fam.get('corner', '?')})"
            _rows_to_meas(ev, spec_rows, cell, "pex", fam.get("rows", []), "family", src)
            ev.steps.setdefault(cell, []).append({"source": src, "form": "family", "drc": fam.get("drc_run"),
                                                  "lvs": fam.get("lvs_run"), "views": fam.get("views") or {}})

    # planted faults of this run (build/faults.jsonl, one record per fault planted)
    fj = build / "faults.jsonl"
    if fj.is_file():
        for k, line in enumerate(fj.read_text().splitlines(), 1):
            if not line.strip():
                continue
            try:
                rec = json.loads(line)
            except ValueError:
                raise EdtilError(f"{fj}:{k}: not a fault record: run `make faults` again") from None
            if rec.get("inputs") == ev.inputs:
                ev.faults.append(rec)
            else:
                ev.stale_faults += 1
    return ev


# ---- declarations ------------------------------------------------------------------------------
def load_declarations(root: Path = ROOT) -> list[dict]:
    """docs/shortfalls.yaml: the failing items declared, each with its reason (and, for group f, the
    docs/ section that records three attempts)."""
    path = root / "docs" / "shortfalls.yaml"
    if not path.is_file():
        return []
    try:
        data = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as exc:
        raise EdtilError(f"{path}: not valid YAML ({str(exc).splitlines()[0]}): fix the file") from None
    out = []
    for k, d in enumerate(data.get("shortfalls") or [], 1):
        if not isinstance(d, dict) or not d.get("reason") or not d.get("cell") \
                or not (d.get("row") or d.get("step")):
            raise EdtilError(f"{path}: shortfall {k} needs cell, row (or step), view, corner and reason: "
                             f"fix the file")
        out.append(d)
    return out


def declared_key(d: dict) -> tuple:
    """The item a declaration names: a row (cell, row, view, corner) or a layout step (cell, step)."""
    if d.get("step"):
        return ("step", d["cell"], d["step"])
    view = VIEW_KEYS.get(str(d.get("view")), str(d.get("view")))
    return ("row", d["cell"], d["row"], view, str(d.get("corner", "-")))


def declared(root: Path = ROOT, cell: str | None = None, view: str | None = None) -> dict[tuple, dict]:
    """{(cell, row, view, corner): declaration} of docs/shortfalls.yaml (tests read it)."""
    out = {}
    for d in load_declarations(root):
        k = declared_key(d)
        if (cell is None or k[1] == cell) and (view is None or k[3] == view):
            out[k[1:]] = d
    return out


def _section_exists(root: Path, ref: str) -> bool:
    """'docs/file.md#heading' names a heading of a file under docs/."""
    path, _, anchor = ref.partition("#")
    f = root / path
    if not path.startswith("docs/") or not f.is_file() or not anchor:
        return False
    slug = lambda s: re.sub(r"[^a-z0-9 _-]", "", s.lower()).strip().replace(" ", "-")   # noqa: E731
    return any(slug(ln.lstrip("#").strip()) == anchor.lower() for ln in f.read_text().splitlines()
               if ln.startswith("#"))


# ---- the list ----------------------------------------------------------------------------------
def _cells() -> list[str]:
    return [f"ed_u{u}_b{b}" for u in UNITS for b in BITS]


def _row_corners(row: dict, spec: dict) -> list[str]:
    if row["id"] == "area":
        return ["-"]
    return list((row.get("corners") or {}).get("long", spec["corners"]["long"]))


def _where(m: Meas) -> str:
    dies = f", {m.dies} dies" if m.dies is not None else ""
    return f"{m.source}{dies}"


def _row_items(ev: Evidence, spec: dict, cells_full: list[str], block: str = "detector") -> list[Item]:
    """Group a: every row x view x long-form corner of the cells in cells_full that is not met, and
    every failing figure of any other cell."""
    rows = _spec_rows(spec)
    by_key: dict[tuple, list[Meas]] = {}
    for m in ev.meas:
        by_key.setdefault((m.cell, m.row, m.view, m.corner), []).append(m)
    items, seen = [], set()
    cells = [c for c in _cells() if block == "detector"] or []
    cells += [c for c in cells_full if c not in cells]
    for cell in cells:
        for rid, row in rows.items():
            long_dies = (row.get("mc") or {}).get("long")
            for view in ("schematic", "pex"):
                for corner in _row_corners(row, spec):
                    key = (cell, rid, view, corner)
                    seen.add(key)
                    ms = by_key.get(key, [])
                    fails = [m for m in ms if not m.passed]
                    full = [m for m in ms if m.passed and m.form == "long"
                            and (long_dies is None or (m.dies or 0) >= long_dies)]
                    if cell not in cells_full and not fails:
                        continue
                    if full and not fails:
                        continue
                    items.append(_row_item(cell, rid, view, corner, ms, fails, row, long_dies, ev))
    # figures judged that are not rows of the specification (the nominal extracted offset), and
    # rows at corners outside the long form: listed where they fail
    for key, ms in by_key.items():
        if key in seen or key[0] not in cells:
            continue
        fails = [m for m in ms if not m.passed]
        if fails:
            items.append(_row_item(*key, ms, fails, rows.get(key[1], {}), None, ev))
    return items


def _row_item(cell, rid, view, corner, ms, fails, row, long_dies, ev) -> Item:
    best = max(ms, key=Meas.margin) if ms else None
    head = f"a {cell} | {rid} | {VIEW_NAMES[view]} | {corner} |"
    if fails:
        worst = min(fails, key=Meas.margin)
        shown = _fmt(worst.value) + ("" if worst.value is None else f" {worst.unit}") + _why(worst)
        text = (f"{head} FAILS: {shown}, limit "
                f"{limit_text(worst.lo, worst.hi, worst.unit)} ({_where(worst)})")
        if best is not worst:
            text += f"; best figure {_fmt(best.value)} ({_where(best)})"
        return Item("a", ("row", cell, rid, view, corner), text, failing=True, best=best)
    want = "long form" + (f", {long_dies} dies" if long_dies else "")
    if best is not None:
        text = (f"{head} not measured in the {want}; best figure {_fmt(best.value)} {best.unit} passes "
                f"{limit_text(best.lo, best.hi, best.unit)} ({_where(best)})")
    else:
        from .spec import limits
        lo, hi = limits(row, _units(cell)) if row else (None, None)
        text = f"{head} not measured ({want}), limit {limit_text(lo, hi, row.get('unit', ''))}"
        if ev.stale.get(cell):
            text += f"; stale: {'; '.join(ev.stale[cell])}"
    return Item("a", ("row", cell, rid, view, corner), text, best=best)


def _step_items(ev: Evidence, spec: dict, cells_full: list[str], cells: list[str]) -> list[Item]:
    """Group b: per size, the sign-off steps not done (the tables only for sizes whose rows group a
    does not list one by one)."""
    items = []
    for cell in cells:
        recs = ev.steps.get(cell, [])
        stale = f" (stale: {'; '.join(ev.stale[cell])})" if ev.stale.get(cell) else ""
        if cell not in cells_full:
            fam = [r for r in recs if r["form"] == "family"]
            items.append(Item("b", ("step", cell, "schematic table"),
                              f"b {cell} | schematic table, long form ({', '.join(spec['corners']['long'])}, "
                              f"Monte Carlo) | not run{stale}"))
            fails = sorted({m.row for m in ev.meas if m.cell == cell and m.view == "pex" and not m.passed})
            at = sorted({m.corner for m in ev.meas if m.cell == cell and m.view == "pex"} - {"-"})
            missing = [c for c in spec["corners"]["long"] if c not in at]
            got = (f"corners not measured: {', '.join(missing)}; measured at {', '.join(at)} without Monte "
                   f"Carlo ({fam[0]['source']}): {len(fails)} figure(s) fail"
                   + (f" ({', '.join(fails)})" if fails else "")) if fam else "not extracted"
            items.append(Item("b", ("step", cell, "post-layout table"),
                              f"b {cell} | post-layout table, long form | not run; {got}{stale}"))
        # DRC: the full deck (density off) clean, and the antenna rules run and clean
        drcs = [(r["source"], r["drc"]) for r in recs if isinstance(r.get("drc"), dict)]
        bad = [(s, d) for s, d in drcs if d.get("errors") != 0 or d.get("tables", "all") != "all"]
        if not drcs:
            items.append(Item("b", ("step", cell, "DRC"), f"b {cell} | DRC (full deck + antenna) | not run{stale}"))
        elif bad:
            s, d = bad[0]
            items.append(Item("b", ("step", cell, "DRC"),
                              f"b {cell} | DRC | {d.get('errors')} violation(s) {d.get('by_rule') or ''} "
                              f"(tables {d.get('tables', 'all')}; {s})", failing=d.get("errors") != 0))
        elif not any(isinstance(d.get("antenna"), dict) and d["antenna"].get("errors") == 0 for _, d in drcs):
            items.append(Item("b", ("step", cell, "DRC"),
                              f"b {cell} | DRC | antenna rules not run (full deck, density off: 0 violations; "
                              f"{drcs[0][0]})"))
        # LVS: match (with the finger check) and zero warnings
        lvss = [(r["source"], r["lvs"]) for r in recs if isinstance(r.get("lvs"), dict)]
        bad = [(s, d) for s, d in lvss if not (d.get("match") and d.get("pass"))]
        if not lvss:
            items.append(Item("b", ("step", cell, "LVS"), f"b {cell} | LVS (match, zero warnings) | not run{stale}"))
        elif bad:
            s, d = bad[0]
            items.append(Item("b", ("step", cell, "LVS"), f"b {cell} | LVS | NOT CLEAN: match {d.get('match')}, "
                                                          f"fingers {d.get('fingers')} ({s})", failing=True))
        elif not any(d.get("warnings") == 0 for _, d in lvss):
            items.append(Item("b", ("step", cell, "LVS"),
                              f"b {cell} | LVS | warnings not counted (match; {lvss[0][0]})"))
    return items


def _view_items(ev: Evidence, cells: list[str]) -> list[Item]:
    items = []
    for cell in cells:
        have = set()
        for r in ev.steps.get(cell, []):
            have |= set(r.get("views") or {})
        for v in VIEWS:
            if v not in have:
                why = ("in no record made from the present inputs" if ev.steps.get(cell)
                       else "size not built from the present inputs")
                items.append(Item("c", ("view", cell, v), f"c {cell} | {v} | missing ({why})"))
    return items


def _fault_items(ev: Evidence) -> list[Item]:
    items = []
    for kind, what in REQUIRED_FAULTS.items():
        recs = [r for r in ev.faults if r.get("kind") == kind]
        if not recs:
            extra = f"; {ev.stale_faults} record(s) of other inputs ignored" if ev.stale_faults else ""
            items.append(Item("d", ("fault", kind), f"d {what} ({kind}) | not planted in this run "
                                                    f"(no record in build/faults.jsonl: `make faults`){extra}"))
    for r in ev.faults:
        if not r.get("caught"):
            items.append(Item("d", ("fault", r.get("kind", "?"), r.get("fault", "?")),
                              f"d {REQUIRED_FAULTS.get(r.get('kind'), r.get('kind'))} | planted, NOT caught: "
                              f"{r.get('fault')} by {r.get('check')} ({r.get('figure', '')})", failing=True))
    return items


def _built_items(ev: Evidence, spec: dict, root: Path) -> list[Item]:
    items = []
    if not (root / "spec" / "ldo.yaml").is_file():
        for part in LDO_PARTS:
            items.append(Item("e", ("ldo", part), f"e digital LDO (next release) | {part} | not built "
                                                  f"(no spec/ldo.yaml)"))
    long_c = spec["corners"]["long"]
    for row in spec.get("rows", []):
        if "mc" not in row:
            continue
        for c in [c for c in long_c if c not in _row_corners(row, spec)]:
            items.append(Item("e", ("mc", row["id"], c),
                              f"e Monte Carlo of {row['id']} at {c} | not built (the row's long form stops at "
                              f"{', '.join(_row_corners(row, spec))}); both views"))
    if not ev.extraction or not all((x or {}).get("wire_resistance") for _, x in ev.extraction):
        modes = sorted({" ".join(str((x or {}).get(k, "?")) for k in ("tool", "dimension", "mode"))
                        for _, x in ev.extraction if not (x or {}).get("wire_resistance")})
        how = (f"the extracted views are {', '.join(modes)}, capacitance only" if modes
               else "no extraction record from the present inputs")
        items.append(Item("e", ("pex", "wire resistance"),
                          f"e post-layout view with wire resistance | not built: {how} "
                          f"(kpex's RC mode aborts on npn13G2)"))
    rc = list((spec.get("conditions", {}).get("extraction") or {}).get("rc_corners") or [])
    if not {"cmax", "cmin"} <= set(rc):
        items.append(Item("e", ("pex", "rc corners"),
                          f"e post-layout view at the RC corners C max and C min | not built: extracted at "
                          f"{', '.join(rc) or 'no'} RC corner(s) only (kpex's ihp-sg13g2 technology holds one "
                          f"set of layer thicknesses and permittivities, no corner option)"))
    return items


def _block_items(root: Path, spec_path: Path, ev_all: Evidence) -> list[Item]:
    """Another block's specification (spec/ldo.yaml): its rows for its cells, from its reports
    (docs/signoff/<cell>.json), its layout steps and views."""
    from .evidence import inputs_hash
    spec = yaml.safe_load(spec_path.read_text()) or {}
    cells = spec.get("cells") or []
    if not cells:
        return [Item("e", ("block", spec_path.name), f"e {spec_path.name} | names no cells: no table to hold")]
    ev = Evidence(inputs=inputs_hash(root))
    rows = _spec_rows(spec)
    for cell in cells:
        p = root / "docs" / "signoff" / f"{cell}.json"
        if not p.is_file():
            continue
        data = _read_json(p)
        so = data.get("signoff") or {}
        src = f"{_rel(p, root)} ({so.get('form', '?')} form, {so.get('date', 'no date')})"
        if so.get("inputs") != ev.inputs:
            ev.stale.setdefault(cell, []).append(f"{_rel(p, root)} made from inputs {so.get('inputs')}")
            continue
        for view in ("schematic", "pex"):
            for r in (data.get("rows") or {}).get(view, []):
                row = rows.get(r["row"], {})
                v = r.get("value")
                lo, hi = row.get("min"), row.get("max")
                ok = v is not None and (lo is None or v >= lo) and (hi is None or v <= hi)
                ev.meas.append(Meas(cell, r["row"], view, r["corner"], v, ok, lo, hi, row.get("unit", ""),
                                    so.get("form", "?"), r.get("dies"), src, r.get("note") or ""))
        ev.steps.setdefault(cell, []).append({"source": src, "form": so.get("form"), "drc": data.get("drc"),
                                              "lvs": data.get("lvs"), "views": data.get("views") or {}})
    spec.setdefault("corners", {"long": ["tt"]})
    return (_row_items(ev, spec, cells, block=spec_path.stem) + _step_items(ev, spec, cells, cells)
            + _view_items(ev, cells))


def unmet(root: Path = ROOT, build: Path | None = None) -> tuple[list[Item], list[str], Evidence]:
    """The unmet list, and the errors of the declarations against the evidence (undeclared
    failures, declared items that pass, declarations that name nothing)."""
    from .spec import load_spec
    spec = load_spec(root / "spec" / "detector.yaml")
    ev = collect_evidence(root, build, spec)
    cells_full = [c for c in _cells() if c == DEFAULT_CELL or c in ev.signoff_cells]
    items = _row_items(ev, spec, cells_full)
    items += _step_items(ev, spec, cells_full, _cells())
    items += _view_items(ev, _cells())
    items += _fault_items(ev)
    items += _built_items(ev, spec, root)
    for p in sorted((root / "spec").glob("*.yaml")):
        if p.name != "detector.yaml":
            items += _block_items(root, p, ev)

    # declarations: failing items declared, group f moved, declared items that pass are errors
    errors = []
    decl = load_declarations(root)
    by_key = {it.key: it for it in items}
    meas = {}
    for m in ev.meas:
        meas.setdefault(("row", m.cell, m.row, m.view, m.corner), []).append(m)
    declared_keys = set()
    rows = set(_spec_rows(spec)) | {"offset_nominal"}
    corners = set(spec["corners"]["long"]) | {"-"}
    for d in decl:
        k = declared_key(d)
        declared_keys.add(k)
        if k[0] == "step":
            if k not in by_key:
                errors.append(f"docs/shortfalls.yaml names step {k[2]} of {k[1]}, which is not in the list: "
                              f"remove it")
            else:
                by_key[k].text += " | declared"
            continue
        if k[1] not in _cells() or k[2] not in rows or k[3] not in VIEW_NAMES or k[4] not in corners:
            errors.append(f"docs/shortfalls.yaml: '{d['cell']} {d['row']} {d.get('view')} {d.get('corner')}' "
                          f"names no size, row, view (schematic, post-layout) or corner of the specification")
            continue
        ms = meas.get(k, [])
        it = by_key.get(k)
        if ms and all(m.passed for m in ms):
            best = max(ms, key=Meas.margin)
            errors.append(f"declared shortfall passes now: {d['cell']} {d['row']} {d.get('view')} {k[4]} = "
                          f"{_fmt(best.value)} {best.unit} ({_where(best)}): remove it from docs/shortfalls.yaml")
            continue
        if it is None:
            if not ms:
                continue          # not measured from the present inputs: the item stays as it is
            errors.append(f"docs/shortfalls.yaml names {k[1:]}, which is not an item of the list")
            continue
        if d.get("out_of_reach"):
            if not _section_exists(root, str(d["out_of_reach"])):
                errors.append(f"docs/shortfalls.yaml: {d['cell']} {d['row']}: out_of_reach names "
                              f"'{d['out_of_reach']}', not a heading of a file under docs/")
            else:
                it.group = "f"
                it.text = "f" + it.text[1:] + f" | out of reach: {d['out_of_reach']}"
        it.text += " | declared"
    for it in items:
        if it.failing and it.key not in declared_keys:
            errors.append(f"undeclared failure: {it.text[2:]}: fix it, or declare it in docs/shortfalls.yaml "
                          f"with its reason")
    order = {c: k for k, c in enumerate(_cells())}
    items.sort(key=lambda it: (GROUPS.index(it.group), order.get(it.key[1], len(order)) if it.group in "abcf" else 0))
    return items, errors, ev


def render(items: list[Item], ev: Evidence | None = None) -> str:
    head = []
    if ev is not None:
        head.append(f"unmet list from the evidence of inputs {ev.inputs} (docs/signoff/, build/); groups: "
                    "a rows not met, b sizes not signed off, c views missing, d faults, e not built, "
                    "f out of reach")
    return "\n".join(head + [f"UNMET ({len(items)})"] + [it.text for it in items])


def release(root: Path = ROOT, build: Path | None = None, tag: bool = True) -> Path:
    """Collect the signed-off views and datasheets into build/release/<name>/ and tag the commit;
    refused while the list holds any item outside group f."""
    build = build if build is not None else root / "build"
    items, errors, ev = unmet(root, build)
    blocking = [it for it in items if it.group != "f"]
    if blocking or errors:
        raise EdtilError(f"release refused: the unmet list holds {len(blocking)} item(s) outside group f"
                         + (f" and {len(errors)} declaration error(s)" if errors else "")
                         + " (`edtil unmet` lists them)")
    from .build import VIEW_FILES, view_record
    name = f"edtil-{time.strftime('%Y%m%d')}-{ev.inputs}"
    out = build / "release" / name
    cells = sorted(ev.signoff_cells)
    for cell in cells:
        want = {}
        for r in ev.steps.get(cell, []):
            if r["form"] == "long":
                want = r["views"]
        got = view_record(build / cell, cell)
        if any(got.get(v) != want.get(v) for v in VIEWS):
            raise EdtilError(f"release refused: the views in {build / cell} are not the signed-off ones "
                             f"(docs/signoff/{cell}.json): run `make signoff` for {cell} again")
        if not (root / "docs" / "signoff" / f"{cell}.md").is_file():
            raise EdtilError(f"release refused: docs/signoff/{cell}.md (the sign-off summary) not found: "
                             f"run `edtil summary` for {cell}")
    for cell in cells:
        (out / cell).mkdir(parents=True, exist_ok=True)
        for v in VIEWS:
            suf = VIEW_FILES[v]
            f = build / cell / (suf[1:] if suf.startswith("/") else cell + suf)
            shutil.copy2(f, out / cell / f.name)
        shutil.copy2(root / "docs" / "signoff" / f"{cell}.md", out / cell / "signoff.md")
    (out / "UNMET.txt").write_text(render(items, ev) + "\n")
    if tag:
        r = subprocess.run(["git", "tag", "-a", name, "-m", f"edtil release {name}: {len(cells)} size(s)"],
                           cwd=root, capture_output=True, text=True)
        if r.returncode != 0:
            raise EdtilError(f"release: git tag {name} failed ({r.stderr.strip().splitlines()[-1:]})")
    return out

"""The specification table (spec/detector.yaml): load it and hold figures against it.

`judge` is the one verdict on a figure: the checker (edtil.check), the sign-off, the family
flow, the sizer and the unmet list all call it; tests/test_gates.py holds every row at its
limits through it."""
from __future__ import annotations

import math
import numbers
from pathlib import Path

import yaml

from .pdk import EdtilError

SPEC = Path(__file__).resolve().parent.parent / "spec" / "detector.yaml"


def load_spec(path: Path | None = None) -> dict:
    path = path or SPEC
    if not path.is_file():
        raise EdtilError(f"specification table not found: {path}")
    return yaml.safe_load(path.read_text())


def limits(row: dict, units: int) -> tuple[float | None, float | None]:
    k = units / 2 if row.get("scale") == "units" else 1.0
    lo = row.get("min")
    hi = row.get("max")
    return (None if lo is None else lo * k, None if hi is None else hi * k)


def measurable(row: dict, value) -> bool:
    """False for a figure that is not a number, or outside the range the row's bench measures."""
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        return False          # None, text, a flag: no figure
    v = float(value)
    if math.isnan(v) or math.isinf(v):
        return False
    span = row.get("measurable")
    return span is None or span[0] <= v <= span[1]


def judge(row: dict, value, units: int) -> bool:
    """Pass/fail of one figure against its row at a size: None, NaN, infinity and a figure
    outside the row's measurable range fail; then min <= value <= max (the sides it has)."""
    if not measurable(row, value):
        return False
    lo, hi = limits(row, units)
    v = float(value)
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def yield_pct(passed: int, dies: int) -> float:
    """A share of dies in percent, 100*passed/dies (exact where it is a whole number: 198 of
    200 is 99.0, not 98.99999)."""
    if dies <= 0:
        raise EdtilError("a yield over no dies has no figure")
    return 100 * int(passed) / int(dies)


def dies_ok(row: dict, form: str, dies) -> bool:
    """A Monte Carlo row's figure counts only when measured over at least the spec's dies of
    the form (a run that lost a die, or ran fewer, fails)."""
    want = (row.get("mc") or {}).get(form)
    return want is not None and isinstance(dies, int) and dies >= want


def _per_form(row: dict, key: str, form: str, what: str) -> int:
    v = row.get(key)
    if not isinstance(v, dict) or form not in v:
        raise EdtilError(f"spec row {row.get('id')}: no Monte Carlo {what} for the {form} form")
    return int(v[form])


def mc_seed(row: dict, form: str) -> int:
    """The seed of a Monte Carlo row in a form (spec: `seed: {short: .., long: ..}`)."""
    return _per_form(row, "seed", form, "seed")


def mc_dies(row: dict, form: str) -> int:
    """The dies of a Monte Carlo row in a form (spec: `mc: {short: .., long: ..}`)."""
    return _per_form(row, "mc", form, "die count")


def conditions(spec: dict | None = None) -> dict:
    spec = spec or load_spec()
    try:
        return spec["conditions"]
    except KeyError:
        raise EdtilError("spec/detector.yaml has no `conditions` section (corners, sweeps, extraction)") from None


def sweep(form: str, spec: dict | None = None) -> dict:
    """The RF bench's sweep of a form in SI units: fit_f, amps, bw_f (Hz, V) and bw_amp."""
    sw = conditions(spec).get("sweeps", {}).get(form)
    if sw is None:
        raise EdtilError(f"spec/detector.yaml: no RF sweep for the '{form}' form under conditions.sweeps")
    return {"fit_f": [f * 1e9 for f in sw["fit_GHz"]], "amps": [float(a) for a in sw["amp_V"]],
            "bw_f": [f * 1e9 for f in sw["bw_GHz"]], "bw_amp": float(sw["bw_amp_V"])}


def judge_record(row: dict, record: dict, units: int, form: str | None) -> bool:
    """The verdict of one row of a table as written (value, and for a Monte Carlo row the dies
    it was measured over): judge() on the value and, for a Monte Carlo row, at least the spec's
    dies of the form (dies_ok)."""
    ok = judge(row, record.get("value"), units)
    if "mc" in row:
        ok = ok and form is not None and dies_ok(row, form, record.get("dies"))
    return bool(ok)

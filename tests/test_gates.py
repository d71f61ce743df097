"""Every gate of the specification at its limits, generated from spec/detector.yaml.

For every row and each side it has (min, max): the figure at the limit and one representable
step inside pass, one representable step past and 1 % past fail, at 2 units and, for a row
scaled by units, at 1 and 4 units (its limits computed here as units/2, independently of
edtil.spec). Each case goes through the verdict the checker writes (edtil.spec.judge_record,
called by edtil.check.run_check and the sign-off) and the one the unmet list takes
(edtil.unmet._judge, which holds the figure by edtil.spec.judge and the dies by its own
long-form rule). Monte Carlo rows at their die counts, the yield row at its count boundary
(99 % of 200 dies: 198 pass, 197 fail), and figures that are no figure (None, NaN, infinities,
outside what the bench measures) fail. Each extreme the benches take (max/min over the
npn13G2s, the -3 dB crossing, the droop's sign) is tested on unequal inputs in both orders.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest
import yaml

from edtil import characterise as ch
from edtil import unmet
from edtil.spec import judge, judge_record, limits, yield_pct

ROOT = Path(__file__).resolve().parent.parent
SPEC = yaml.safe_load((ROOT / "spec" / "detector.yaml").read_text())
ROWS = {r["id"]: r for r in SPEC["rows"]}
FORMS = ("short", "long")


def units_for(row: dict) -> list[int]:
    """The sizes (squarer units) a row's limit is tested at: 2 (ed_u2_b4) always; 1 and 4 too
    for a row scaled by units (its limits do not depend on the bank's bits)."""
    return [2, 1, 4] if row.get("scale") == "units" else [2]


def expected_limit(row: dict, side: str, units: int) -> float:
    base = float(row[side])
    return base * units / 2 if row.get("scale") == "units" else base


CASES = [(r["id"], side, u) for r in SPEC["rows"] for side in ("min", "max") if side in r
         for u in units_for(r)]


def verdict(rid: str, value, units: int, form: str = "long", dies=None) -> bool:
    """The checker's verdict on one figure; where the dies are the spec's count, the unmet list's
    verdict on the figure must agree (the list holds the dies by its own long-form rule,
    tests/test_unmet.py test_monte_carlo_rows_need_the_long_form_dies)."""
    row = ROWS[rid]
    rec = {"row": rid, "corner": "tt", "value": value}
    if "mc" in row:
        rec["dies"] = row["mc"][form] if dies is None else dies
    a = judge_record(row, rec, units, form)
    if "mc" not in row or rec["dies"] == row["mc"][form]:
        b, _, _ = unmet._judge(ROWS, f"ed_u{units}_b4", rec)
        assert a == b, f"checker {a}, unmet list {b} on {rid} = {value!r}"
    return a


def test_every_row_has_a_side_and_cases_cover_them():
    assert all("min" in r or "max" in r for r in SPEC["rows"])
    assert {(rid, side) for rid, side, _ in CASES} == \
        {(r["id"], s) for r in SPEC["rows"] for s in ("min", "max") if s in r}


@pytest.mark.parametrize("rid,side,units", CASES)
def test_limit_side(rid, side, units):
    row = ROWS[rid]
    lim = expected_limit(row, side, units)
    lo, hi = limits(row, units)
    assert (lo if side == "min" else hi) == pytest.approx(lim, rel=1e-12)
    out = -math.inf if side == "min" else math.inf       # the direction that fails
    inward = -out
    assert verdict(rid, lim, units), f"{rid} {side}: the limit itself must pass"
    assert verdict(rid, math.nextafter(lim, inward), units), f"{rid} {side}: one step inside must pass"
    assert not verdict(rid, math.nextafter(lim, out), units), f"{rid} {side}: one step past must fail"
    past = lim + (0.01 * abs(lim) if side == "max" else -0.01 * abs(lim))
    assert not verdict(rid, past, units), f"{rid} {side}: 1 % past must fail"


@pytest.mark.parametrize("rid", sorted(ROWS))
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "12"])
def test_no_figure_fails(rid, bad):
    assert not verdict(rid, bad, 2)


@pytest.mark.parametrize("rid", sorted(r["id"] for r in SPEC["rows"] if "measurable" in r))
def test_figure_outside_its_bench_range_fails(rid):
    """A figure outside what the row's bench measures fails even where its limits would pass it
    (the -3 dB frequency above the top of the sweep, a yield over 100 %)."""
    row = ROWS[rid]
    lo, hi = row["measurable"]
    for v in (lo, hi):                       # the ends themselves are measured
        if judge(row, v, 2) != ((row.get("min") is None or v >= row["min"]) and
                                   (row.get("max") is None or v <= row["max"])):
            pytest.fail(f"{rid}: the range end {v} judged against the limits wrongly")
    assert not verdict(rid, math.nextafter(hi, math.inf), 2)
    assert not verdict(rid, math.nextafter(lo, -math.inf), 2)


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("rid", sorted(r["id"] for r in SPEC["rows"] if "mc" in r))
def test_monte_carlo_row_needs_its_dies(rid, form):
    """A Monte Carlo figure counts over at least the spec's dies of the form: one die short fails,
    an unrecorded count fails."""
    row = ROWS[rid]
    n = row["mc"][form]
    good = (row["min"] if "min" in row else row["max"])
    assert verdict(rid, good, 2, form, dies=n)
    assert not verdict(rid, good, 2, form, dies=n - 1)
    rec = {"row": rid, "corner": "tt", "value": good}
    assert not judge_record(row, rec, 2, form)              # no dies recorded
    assert not judge_record(row, dict(rec, dies=n), 2, None)  # no form: no count to hold it to


@pytest.mark.parametrize("form", FORMS)
def test_yield_at_its_count_boundary(form):
    """Sensitivity: the share of dies that decode, at the spec's die count of the form. The
    fewest passing dies is found here by integers (100 k >= min n), then held through the same
    yield figure the bench writes (edtil.spec.yield_pct)."""
    row = ROWS["sensitivity"]
    n = row["mc"][form]
    k = next(k for k in range(n + 1) if 100 * k >= row["min"] * n)
    assert verdict("sensitivity", yield_pct(k, n), 2, form)
    assert not verdict("sensitivity", yield_pct(k - 1, n), 2, form)
    assert verdict("sensitivity", yield_pct(n, n), 2, form)
    if n == 200:
        assert k == 198


def test_yield_of_200_dies_at_the_spec_minimum():
    row = ROWS["sensitivity"]
    assert row["min"] == 99
    assert judge(row, yield_pct(198, 200), 2) and not judge(row, yield_pct(197, 200), 2)


def test_ed_u2_b4_limits_are_the_spec_numbers():
    """At the default size every limit is the number written in the spec ."""
    for r in SPEC["rows"]:
        lo, hi = limits(r, 2)
        assert lo == r.get("min") and hi == r.get("max"), r["id"]


# ---- the extremes the benches take, on unequal inputs in both orders ------------------------------
@pytest.mark.parametrize("order", [(0.7, 0.9), (0.9, 0.7)])
def test_npn_extremes_pick_the_right_end(order):
    vals = {f"vcemax{k}": v for k, v in enumerate(order)}
    vals.update({f"vcemin{k}": v for k, v in enumerate(order)})
    assert ch._extreme(vals, "vcemax", max) == 0.9
    assert ch._extreme(vals, "vcemin", min) == 0.7
    # a missing npn makes no figure
    assert math.isnan(ch._extreme(dict(vals, vcemax2=math.nan), "vcemax", max))


def test_f3db_crossing_interpolates_inside_and_fails_outside():
    f = [0.5e9, 15e9, 20e9, 30e9]
    f3, why = ch.f3db_crossing(f, [1.0, 0.9, 0.6, 0.4])
    assert 15e9 < f3 < 20e9 and why is None
    # crossing between 15 and 20 GHz, closer to 20 the nearer the 20 GHz ratio is to 1/sqrt(2)
    f3b, _ = ch.f3db_crossing(f, [1.0, 0.9, 0.70, 0.4])
    assert f3 < f3b < 20e9
    f3c, why = ch.f3db_crossing(f, [1.0, 0.95, 0.9, 0.8])       # never crosses: above the sweep
    assert math.isinf(f3c) and "above 30 GHz" in why
    assert not judge(ROWS["f3db"], f3c / 1e9, 2)
    f3d, why = ch.f3db_crossing(f, [1.0, 0.6, 0.8, 0.9])        # first point already below
    assert 0.5e9 < f3d < 15e9


@pytest.mark.parametrize("sign", [1, -1])
def test_droop_is_judged_by_its_magnitude(sign):
    """A leaking and a speeding-up integrator are held alike: +-9.9 % pass, +-10.1 % and -56 %
    fail (the bench's droop figure is |droop_pct|)."""
    v200, v300 = 0.01, 0.03                        # start slope 0.2 mV/ns
    ideal_end = v200 + (v300 - v200) / 100e-9 * (1049e-9 - 200e-9)
    for pct, ok in ((9.9, True), (10.1, False), (56.0, False)):
        vend = v200 + (ideal_end - v200) * (1 - sign * pct / 100)
        d = ch.droop_pct(v200, v300, vend)
        assert d == pytest.approx(sign * pct, rel=1e-9)
        assert judge(ROWS["droop"], abs(d), 2) == ok
    assert math.isinf(ch.droop_pct(0.03, 0.01, 0.02))             # falling start: no integrator

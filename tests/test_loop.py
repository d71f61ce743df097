"""The loop-stability reading (edtil/loop.py) on loops whose answer is known in closed form:
the double-injection formula of benches/cm_loop.cir on small ngspice circuits, the margins and
the encirclement count on rational loop gains, the step fit on waveforms of known damping, the
verdict term by term, and the cross-check at the edges of its bands. Every least/greatest value
the reading takes is tested on unequal inputs in both orders."""
from __future__ import annotations

import math
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest
import yaml

from edtil import loop
from edtil.loop import LoopReadError

from conftest import needs_sim

ROOT = Path(__file__).resolve().parent.parent
SPEC = yaml.safe_load((ROOT / "spec" / "detector.yaml").read_text())
TOL = next(r for r in SPEC["rows"] if r["id"] == "cmfb_pm")["cross_check"]


def rational(num, den, f):
    """T(j 2 pi f) of a ratio of polynomials in s (highest power first)."""
    s = 2j * np.pi * np.asarray(f)
    return np.polyval(num, s) / np.polyval(den, s)


def poles_to_den(poles, gain_at_dc=True):
    """Denominator polynomial with the given poles (rad/s), normalised to 1 at s = 0."""
    d = np.real(np.poly(poles))
    return d / d[-1]


F = np.logspace(0, 11, 2201)


# ---- the double-injection formula of the bench, on circuits of known loop gain ------------------
def bench_lines() -> str:
    """The lines of benches/cm_loop.cir's control block that run the two injections and form T
    (from the first `ac` to the `wrdata`), as the bench has them."""
    text = (ROOT / "benches" / "cm_loop.cir").read_text()
    m = re.search(r"^ac dec .*?^wrdata tloop\.txt.*?$", text, flags=re.M | re.S)
    assert m, "benches/cm_loop.cir: no ac ... wrdata block"
    return m.group(0).replace("@ppd@", "40").replace("@fstart@", "1").replace("@fstop@", "1e10")


KNOWN = r"""* a loop of known gain: VCCS gm from the gate side cmy into the sensed side cmx, R1 || C1 at cmx,
* Cy at the gate, Cc across the break (bilateral), and a reverse VCCS gr from cmx into cmy
.subckt loopdut
VLGV cmy cmx dc 0 ac 1
ILGI 0 cmx dc 0 ac 0
G1 cmx 0 cmy 0 {gm}
R1 cmx 0 {r1}
C1 cmx 0 {c1}
CY cmy 0 {cy}
CC cmx cmy {cc}
G2 0 cmy cmx 0 {gr}
.ends
.param gm=@gm@ r1=@r1@ c1=@c1@ cy=@cy@ cc=@cc@ gr=@gr@
XDUT loopdut
.control
@lines@
.endc
.end
"""


@needs_sim
@pytest.mark.parametrize("p", [
    dict(gm=1e-3, r1=1e5, c1=1e-12, cy=2e-13, cc=0, gr=0),          # unilateral: T = gm R1/(1 + s R1 (C1 + Cy))
    dict(gm=1e-3, r1=1e5, c1=1e-12, cy=2e-13, cc=5e-13, gr=0),      # a capacitor across the break
    dict(gm=1e-3, r1=1e5, c1=1e-12, cy=2e-13, cc=5e-13, gr=2e-6),   # and reverse transmission
])
def test_bench_formula_gives_the_known_loop_gain(p, tmp_path):
    """For this two-port the loop gain of the double injection is (y12 - y21)/(y11 + y22 + 2 y21)
    = (gm + gr)/(1/R1 - 2 gr + s (C1 + Cy)): the capacitor across the break drops out, the
    reverse transmission does not. The bench's own lines must give it to 1e-6."""
    from edtil.sim import run_deck
    deck = KNOWN.replace("@lines@", bench_lines())
    for k, v in p.items():
        deck = deck.replace(f"@{k}@", f"{v:g}")
    r = run_deck(deck, name="known_loop", workdir=tmp_path)
    d = r.table("tloop.txt")
    f, T = d[:, 0], d[:, 1] + 1j * d[:, 3]
    want = (p["gm"] + p["gr"]) / (1 / p["r1"] - 2 * p["gr"] + 2j * np.pi * f * (p["c1"] + p["cy"]))
    assert np.max(np.abs(T - want) / np.abs(want)) < 1e-6


# ---- margins --------------------------------------------------------------------------------------
def test_two_pole_margin_in_closed_form():
    p1, p2, A = 2 * np.pi * 1e4, 2 * np.pi * 3e7, 1000.0
    T = rational([A], poles_to_den([-p1, -p2]), F)
    ny = loop.nyquist(F, T)
    # |T(j wc)| = 1 solved exactly, PM = 180 - atan(wc/p1) - atan(wc/p2)
    w = np.sqrt(((p1 ** 2 + p2 ** 2) * -1 + np.sqrt((p1 ** 2 + p2 ** 2) ** 2 + 4 * (A ** 2 - 1) * p1 ** 2 * p2 ** 2)) / 2)
    pm = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert len(ny["crossings"]) == 1 and ny["encirclements"] == 0
    assert ny["pm"] == pytest.approx(pm, abs=0.05)
    assert ny["crossings"][0]["f"] == pytest.approx(w / (2 * np.pi), rel=2e-3)
    assert ny["gm_dB"] is None and ny["gm_low_dB"] is None        # two poles never reach -180 deg
    assert ny["t_dc"] == pytest.approx(A, rel=1e-6)


def test_three_pole_gain_margin_in_closed_form():
    p = [2 * np.pi * 1e5, 2 * np.pi * 1e7, 2 * np.pi * 2e7]
    A = 100.0
    T = rational([A], poles_to_den([-x for x in p]), F)
    ny = loop.nyquist(F, T)
    # the phase crossing: sum of atan(w/p) = 180 deg, found by bisection; GM = -20 log |T| there
    lo, hi = 1e6, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if sum(math.atan(mid / x) for x in p) < math.pi:
            lo = mid
        else:
            hi = mid
    mag = A / math.prod(math.hypot(1, lo / x) for x in p)
    assert 0.1 < mag < 1 and ny["gm_low_dB"] is None
    assert ny["gm_dB"] == pytest.approx(-20 * math.log10(mag), abs=0.05)
    assert [c["f"] for c in ny["phase_crossings"]] == pytest.approx([lo / (2 * np.pi)], rel=2e-3)


# the least margin over several unity-gain crossings, and the gain margins, in both orders
def _path(mags, phases, n=4000):
    """Samples of T along a path through (|T|, phase) points given in log f order, log-linear between."""
    x = np.linspace(0, 1, n)
    k = np.linspace(0, 1, len(mags))
    m = np.exp(np.interp(x, k, np.log(mags)))
    ph = np.interp(x, k, np.radians(phases))
    return np.logspace(0, 10, n), m * np.exp(1j * ph)


@pytest.mark.parametrize("first,second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_least_margin_over_crossings_in_both_orders(first, second):
    # |T| falls through 1 at `first`, rises through 1 and falls through it again at `second`
    f, T = _path([50, 1.2, 0.8, 0.8, 1.25, 1.25, 0.8, 0.001],
                 [0, first, first, second, second, second, second, -175])
    ny = loop.nyquist(f, T)
    pms = [c["pm"] for c in ny["crossings"]]
    assert pms == pytest.approx([180 + first, 180 + second, 180 + second], abs=0.01)
    assert ny["pm"] == pytest.approx(180 + min(first, second), abs=0.01)


@pytest.mark.parametrize("a,b", [(0.3, 0.1), (0.1, 0.3)])
def test_gain_margin_is_the_nearest_phase_crossing_in_both_orders(a, b):
    # the phase dips through -180 deg and back twice right of -1: at |T| = a, then at |T| = b
    f, T = _path([10, 0.9, a, a, a, b, b, b, 1e-4], [0, -90, -170, -190, -170, -170, -190, -170, -170])
    ny = loop.nyquist(f, T)
    assert [p["mag"] for p in ny["phase_crossings"]] == pytest.approx([a, a, b, b], rel=1e-6)
    assert ny["gm_dB"] == pytest.approx(-20 * math.log10(max(a, b)), abs=1e-4)
    assert ny["gm_low_dB"] is None and ny["encirclements"] == 0


@pytest.mark.parametrize("a,b", [(30.0, 5.0), (5.0, 30.0)])
def test_lower_gain_margin_is_the_least_crossing_left_of_minus_one_in_both_orders(a, b):
    # the phase dips through -180 deg and back twice while |T| > 1 (at |T| = a, then b)
    f, T = _path([1000, a, a, a, 100, b, b, b, 0.5, 1e-4],
                 [0, -170, -190, -170, -170, -170, -190, -170, -120, -150])
    ny = loop.nyquist(f, T)
    assert [p["mag"] for p in ny["phase_crossings"]] == pytest.approx([a, a, b, b], rel=1e-6)
    assert ny["gm_low_dB"] == pytest.approx(20 * math.log10(min(a, b)), abs=1e-4)
    assert ny["gm_dB"] is None and ny["encirclements"] == 0


# ---- encirclements against the closed-loop poles ---------------------------------------------------
def _count(num, den):
    """(encirclements read from T, open-loop RHP poles P, closed-loop RHP poles Z)."""
    T = rational(num, den, F)
    ny = loop.nyquist(F, T)
    P = int(np.sum(np.roots(den).real > 0))
    Z = int(np.sum(np.roots(np.polyadd(den, num)).real > 0))
    return ny, P, Z


W = 2 * np.pi * 1e6


def nested(K, p1, p2, wa=0.1 * W, wb=2 * W, b=3.0):
    """An outer loop A = K/((1 + s/p1)(1 + s/p2)) around a regenerative inner loop
    B = b wb s/((s + wa)(s + wb)) (peak 2.9 > 1: two RHP poles): T = A/(1 - B), as the 3- and
    4-unit CMFB's loop through its reference (docs/hand_analysis.md §14)."""
    num = K * p1 * p2 * np.real(np.poly([-wa, -wb]))
    den = np.polymul(np.real(np.poly([-p1, -p2])), [1, wa + wb - b * wb, wa * wb])
    return num, den


@pytest.mark.parametrize("name,num,den", [
    # stable open loop, stable closed loop
    ("stable", [100.0], poles_to_den([-W / 10, -3 * W])),
    # stable open loop, closed loop unstable (three poles, too much gain): clockwise twice
    ("unstable", [1000.0], poles_to_den([-W, -W, -W])),
    # the inner loop's RHP pair held by a strong outer loop: Z = 0, two counter-clockwise
    ("rhp_pair_held", *nested(600, 0.05 * W, 30 * W)),
    # the same pair, the outer loop too weak at its frequency: Z = 2 and no encirclement, which T
    # alone cannot tell from a stable loop (the step decides: test_verdict_terms)
    ("rhp_pair_not_held", *nested(100, 0.02 * W, 10 * W)),
])
def test_encirclements_count_the_closed_loop_poles(name, num, den):
    """Nyquist: counter-clockwise encirclements of -1 = P - Z (open-loop minus closed-loop
    right-half-plane poles), with P and Z from the polynomials' roots."""
    ny, P, Z = _count(num, den)
    assert ny["encirclements"] == P - Z, (name, ny["encirclements"], P, Z)
    expect = {"stable": (0, 0), "unstable": (0, 2), "rhp_pair_held": (2, 0), "rhp_pair_not_held": (2, 2)}[name]
    assert (P, Z) == expect
    if name == "rhp_pair_held":
        assert ny["gm_low_dB"] is not None        # a phase crossing left of -1: conditionally stable


# ---- what the reading refuses -------------------------------------------------------------------
def test_garbled_loop_gain_is_no_figure():
    T = rational([100.0], poles_to_den([-W / 10, -3 * W]), F)
    with pytest.raises(LoopReadError, match="not real"):
        loop.nyquist(F[1000:], T[1000:])                       # starts above the first pole
    with pytest.raises(LoopReadError, match="top of the sweep"):
        loop.nyquist(F[:1200], T[:1200])                       # stops while |T| is large
    bad = T.copy()
    bad[500] = np.nan
    with pytest.raises(LoopReadError, match="non-finite"):
        loop.nyquist(F, bad)
    with pytest.raises(LoopReadError, match="ascending"):
        loop.nyquist(F[::-1], T[::-1])
    with pytest.raises(LoopReadError, match="too coarse"):
        f = np.logspace(0, 11, 23)                             # a pole pair next to the axis, two points a decade
        loop.nyquist(f, rational([100.0], poles_to_den([-0.01 * W + 1j * W, -0.01 * W - 1j * W, -W / 100]), f))
    with pytest.raises(LoopReadError):
        loop.nyquist(F[:5], T[:5])


# ---- step response -------------------------------------------------------------------------------
def second_order_step(zeta, fn, t, t0=100e-9, size=0.01, tail=0.0, tau=300e-9):
    """v(t): a step of `size` through the closed loop wn^2/(s^2 + 2 zeta wn s + wn^2), plus a slow tail."""
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta ** 2)
    x = np.clip(t - t0, 0, None)
    y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return 0.9 + size * y + tail * (1 - np.exp(-x / tau)) * (t > t0)


@pytest.mark.parametrize("zeta", [0.35, 0.6])
def test_step_fit_recovers_damping_and_frequency(zeta):
    t = np.arange(0, 10.1e-6, 0.25e-9)
    v = second_order_step(zeta, 25e6, t, tail=0.002)
    st = loop.step_response(t, v, 100e-9)
    assert st["zeta"] == pytest.approx(zeta, rel=0.02)
    assert st["f_ring_Hz"] == pytest.approx(25e6 * math.sqrt(1 - zeta ** 2), rel=0.01)
    assert st["settles"]
    # overshoot of a pure second-order step
    pure = loop.step_response(t, second_order_step(zeta, 25e6, t), 100e-9)
    assert pure["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.02)


def test_growing_or_ringing_on_does_not_settle():
    t = np.arange(0, 10.1e-6, 0.5e-9)
    x = np.clip(t - 100e-9, 0, None)
    grow = 0.9 + 0.001 * np.exp(x / 3e-6) * np.sin(2 * np.pi * 0.45e6 * x) * (t > 100e-9) + 0.01 * (t > 100e-9)
    assert not loop.step_response(t, grow, 100e-9)["settles"]
    ring = 0.9 + 0.01 * (t > 100e-9) + 0.002 * np.sin(2 * np.pi * 25e6 * x) * (t > 100e-9)
    ring += 0.001 * np.exp(-x / 50e-9) * np.sin(2 * np.pi * 30e6 * x)
    assert not loop.step_response(t, ring, 100e-9)["settles"]


def test_garbled_step_is_no_figure():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = second_order_step(0.5, 25e6, t)
    with pytest.raises(LoopReadError):
        loop.step_response(t, np.full_like(t, 0.9), 100e-9)     # the output does not move
    with pytest.raises(LoopReadError):
        loop.step_response(t[300:], v[300:], 100e-9)           # starts after the step
    bad = v.copy()
    bad[1000] = np.inf
    with pytest.raises(LoopReadError):
        loop.step_response(t, bad, 100e-9)


def test_step_without_ringing_has_no_pair():
    """A first-order step (an overdamped loop) settles, has no overshoot and no pole pair."""
    t = np.arange(0, 10.1e-6, 0.5e-9)
    x = np.clip(t - 100e-9, 0, None)
    st = loop.step_response(t, 0.9 + 0.01 * (1 - np.exp(-x / 20e-9)), 100e-9)
    assert st["zeta"] is None and st["wn"] is None and st["settles"]
    assert -0.1 < st["overshoot_pct"] <= 0.0            # the peak within the window is below the end value


# ---- verdict, term by term ------------------------------------------------------------------------
def _ny(n=0, left=None):
    return {"encirclements": n, "gm_low_dB": left, "phase_crossings": [], "crossings": []}


@pytest.mark.parametrize("n,left,settles,word", [
    (0, None, True, "stable"),
    (0, None, False, "unstable"),                 # the step term alone
    (-2, None, True, "unstable"),                 # clockwise encirclements alone
    (0, 20.0, True, "conditionally stable"),      # a phase crossing left of -1 alone
    (2, 58.0, True, "conditionally stable"),      # the held RHP pair
    (2, 58.0, False, "unstable"),
])
def test_verdict_terms(n, left, settles, word):
    assert loop.verdict(_ny(n, left), {"settles": settles}) == word


# ---- the cross-check at the edges of its bands ------------------------------------------------------
def _cm(pm_minus, ratio, zeta=0.5, wn=2 * np.pi * 30e6):
    pm = loop.canonical_pm(zeta) + pm_minus
    fc = loop.canonical_fc(zeta, wn) * ratio
    return {"crossings": [{"f": fc, "pm": pm}], "step": {"zeta": zeta, "wn": wn}}


def test_canonical_relations():
    # the two-pole loop: zeta 0.5 -> 51.8 deg, 0.7 -> 65.2 deg; crossover 0.786 wn at zeta 0.5
    assert loop.canonical_pm(0.5) == pytest.approx(51.83, abs=0.01)
    assert loop.canonical_pm(0.7) == pytest.approx(65.16, abs=0.01)
    assert loop.canonical_fc(0.5, 2 * np.pi) == pytest.approx(0.7862, abs=1e-4)
    assert loop.canonical_pm(0.3) < loop.canonical_pm(0.5) < loop.canonical_pm(0.9)


@pytest.mark.parametrize("term", ["pm_minus_step_deg", "fc_ratio"])
def test_cross_check_band_edges(term):
    lo, hi = TOL[term]
    mid = {"pm_minus_step_deg": sum(TOL["pm_minus_step_deg"]) / 2, "fc_ratio": 1.0}
    for v, ok in ((lo, True), (hi, True), (lo - 0.01 * max(1, abs(lo)), False), (hi + 0.01 * max(1, abs(hi)), False)):
        args = dict(mid)
        args[term] = v
        bad = loop.cross_check(_cm(args["pm_minus_step_deg"], args["fc_ratio"]), TOL)
        assert (not bad) == ok, (term, v, bad)
        if not ok:
            assert len(bad) == 1                  # only the term past its edge


def test_cross_check_of_an_overdamped_step_bounds_the_margin_from_below():
    """No ringing: the canonical loop has zeta >= 1, a margin of at least canonical_pm(1)."""
    lo = TOL["pm_minus_step_deg"][0]
    floor = loop.canonical_pm(1.0)
    cm = {"step": {"zeta": None, "wn": None}}
    assert not loop.cross_check({**cm, "crossings": [{"f": 1e7, "pm": floor + lo}]}, TOL)
    assert not loop.cross_check({**cm, "crossings": [{"f": 1e7, "pm": 89.0}]}, TOL)
    assert loop.cross_check({**cm, "crossings": [{"f": 1e7, "pm": floor + lo - 0.01}]}, TOL)


def test_cross_check_uses_the_last_crossing_and_fails_without_inputs():
    cm = _cm(0.0, 1.0)
    early = {"f": cm["crossings"][0]["f"] / 50, "pm": 5.0}
    assert not loop.cross_check({**cm, "crossings": [early] + cm["crossings"]}, TOL)
    assert loop.cross_check({**cm, "crossings": cm["crossings"] + [early]}, TOL)
    assert loop.cross_check({**cm, "crossings": []}, TOL)
    assert loop.cross_check({**cm, "step": {}}, TOL)
    assert loop.cross_check({**cm, "step": {"zeta": -0.1, "wn": 1e8}}, TOL)

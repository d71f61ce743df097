"""Stability of a feedback loop read from its loop gain T(jw), and the damping read from a step
response: the CMFB loop's figures (benches/cm_loop.cir, benches/cm_step.cir) come from here.

Loop gain. The bench measures T with the loop closed, by double injection at one point
(Middlebrook's voltage and current injection, both through one probe as in Tian et al.): a
0 V source in series between the sensed net x and the sense transistor's gate y (the signal
runs y -> loop -> x) and a current source into x. Run 1 drives the series source (v_y - v_x =
1), run 2 the current source (1 A into x). With the rest of the circuit a two-port between x
and y, run 1 gives v_y = (y11 + y21)/S and run 2 the current through the series source from x
to y, i = (y21 + y22)/S (S the sum of the four admittances), and

    1/(1 + T) = 1/(1 + T_v) + 1/(1 + T_i) = v_y|run1 + i|run2,
    T = (y12 - y21) / (y11 + y22 + 2 y21),

the loop gain whose reference circuit has the break's forward transmission y12 replaced by its
reverse y21 (for a gate input, the loop's transmission removed); with y21 = y22 = 0 it is the
plain voltage-injection ratio y12/y11. tests/test_loop.py holds the formula against circuits
whose loop gain is known in closed form.

Reading. Every unity-gain crossing gets its phase margin, the angle of T to -180 deg there
(180 - |arg T|, arg wrapped to +-180); every crossing of the negative real axis its |T|. The
Nyquist contour's encirclements of -1 are counted from the phase of 1 + T (counter-clockwise
positive; the sweep must start where T is real and end where |T| << 1). T alone does not say
how many right-half-plane poles its reference circuit has (on 3- and 4-unit sizes it has two:
the loop through the CMFB reference, docs/hand_analysis.md §14); the closed-loop step response
on the same netlist says whether the closed loop settles, and with it:

    unstable              T encircles -1 clockwise (then the closed loop has poles in the
                          right half-plane whatever the reference has), or the step does not
                          settle;
    conditionally stable  the step settles and T crosses the negative real axis left of -1
                          (a lower loop gain, inside the range that crossing sets, would be
                          unstable; with open-loop right-half-plane poles the count of
                          counter-clockwise encirclements equals theirs);
    stable                the step settles and T crosses the negative real axis only right of
                          -1 (no encirclement: the reference circuit has no right-half-plane
                          pole); the phase margin is the least over the unity-gain crossings,
                          the gain margin the least over the phase crossings.

Only a stable loop has a phase-margin figure; the others are reported by their word.

Step. The closed-loop common-mode step (a current step into both outputs) is fitted from its
first peak on by the matrix-pencil method (a sum of damped exponentials); the dominant pair
(the complex pair of largest amplitude) gives the damping zeta and the ringing frequency. The
canonical two-pole loop T = w_n^2/(s (s + 2 zeta w_n)) ties them to a phase margin and a
crossover: PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), w_c = w_n sqrt(sqrt(1 +
4 zeta^4) - 2 zeta^2). `cross_check` holds the reading of T against them within the spec's
tolerance (spec/detector.yaml, cmfb_pm `cross_check`; the reason is in docs/hand_analysis.md §14).
"""
from __future__ import annotations

import math

import numpy as np

from .pdk import EdtilError


class LoopReadError(EdtilError):
    """The loop gain or the step cannot be read (sweep too short or too coarse, no ringing, a
    non-finite sample): never a figure."""


# the sweep must start where T is real (its phase within this of 0 or 180 deg) and end where
# |T| is below END_MAG; consecutive samples of 1 + T may turn by at most MAX_TURN_DEG (the count
# unwraps the phase, which is safe while the true turn between samples is below 180 deg: a
# quarter turn leaves a factor 2 on the local rate; a sharper resonance, a pole pair next to the
# axis, is reported as a sweep too coarse, never counted)
START_PHASE_DEG = 2.0
END_MAG = 0.01
MAX_TURN_DEG = 90.0


def _wrap(deg: float) -> float:
    """An angle in degrees, wrapped to (-180, 180]."""
    w = math.fmod(deg, 360.0)
    if w <= -180.0:
        w += 360.0
    elif w > 180.0:
        w -= 360.0
    return w


def loop_gain(vy_run1, i_run2):
    """T from the two runs of the double injection: 1/(1 + T) = v_y|run1 + i(x -> y)|run2."""
    h = np.asarray(vy_run1, dtype=complex) + np.asarray(i_run2, dtype=complex)
    return 1.0 / h - 1.0


def nyquist(f, T) -> dict:
    """The margins and the encirclement count of a loop gain T sampled at ascending f (Hz).

    Returns {"crossings": [{"f": Hz, "pm": deg, "phase": deg}], "phase_crossings": [{"f": Hz,
    "mag": |T|}], "encirclements": counter-clockwise count of -1 over the whole contour,
    "t_dc": T at the lowest frequency (real), "pm": least margin over the crossings (None if T
    never reaches 1), "gm_dB": least gain margin over the phase crossings right of -1 (None if
    there is none), "gm_low_dB": how far the loop gain may fall before a phase crossing left of
    -1 reaches it (None if there is none)}."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or len(f) < 10 or len(T) != len(f):
        raise LoopReadError(f"loop gain: {len(f)} frequencies, {len(T)} samples (need >= 10 of each)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise LoopReadError("loop gain: a non-finite sample")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise LoopReadError("loop gain: frequencies not positive and ascending")
    a0 = math.degrees(abs(np.angle(T[0])))
    if min(a0, 180.0 - a0) > START_PHASE_DEG:
        raise LoopReadError(f"loop gain: T at {f[0]:g} Hz is not real (phase {np.angle(T[0], deg=True):.1f} deg): "
                            "the sweep must start below the loop's lowest pole")
    if abs(T[-1]) >= END_MAG:
        raise LoopReadError(f"loop gain: |T| = {abs(T[-1]):.3g} at {f[-1]:g} Hz, the top of the sweep: "
                            f"it must end below {END_MAG}")
    one = 1.0 + T
    if np.any(np.abs(one) == 0):
        raise LoopReadError("loop gain: T = -1 at a sample (a closed-loop pole on the axis)")
    turn = np.abs(np.diff(np.unwrap(np.angle(one))))
    if np.max(turn) > math.radians(MAX_TURN_DEG):
        k = int(np.argmax(turn))
        raise LoopReadError(f"loop gain: 1 + T turns {math.degrees(turn[k]):.0f} deg between {f[k]:g} and "
                            f"{f[k + 1]:g} Hz: the sweep is too coarse to count encirclements")
    lf = np.log(f)
    mag = np.abs(T)
    lm = np.log(mag)
    ph = np.unwrap(np.angle(T))
    crossings, phase_crossings = [], []
    for k in range(len(f) - 1):
        if (mag[k] - 1.0) * (mag[k + 1] - 1.0) < 0 or (mag[k + 1] == 1.0):
            a = lm[k] / (lm[k] - lm[k + 1])
            fc = math.exp(lf[k] + a * (lf[k + 1] - lf[k]))
            phase = _wrap(math.degrees(ph[k] + a * (ph[k + 1] - ph[k])))
            crossings.append({"f": fc, "pm": 180.0 - abs(phase), "phase": phase})
        if T[k].imag * T[k + 1].imag < 0 or (T[k + 1].imag == 0 and T[k].imag != 0):
            a = T[k].imag / (T[k].imag - T[k + 1].imag)
            re = T[k].real + a * (T[k + 1].real - T[k].real)
            if re < 0:
                phase_crossings.append({"f": math.exp(lf[k] + a * (lf[k + 1] - lf[k])),
                                        "mag": math.exp(lm[k] + a * (lm[k + 1] - lm[k]))})
    # encirclements: the turn of 1 + T over w from 0 to the top, doubled (the negative
    # frequencies mirror it); both ends are on the real axis, so it is a multiple of pi
    wind = 2.0 * (np.unwrap(np.angle(one))[-1] - np.angle(one[0])) / (2 * math.pi)
    n = int(round(wind))
    if abs(wind - n) > 0.1:
        raise LoopReadError(f"loop gain: {wind:.2f} encirclements of -1 (not a whole number): the sweep does "
                            "not close the contour")
    right = [p["mag"] for p in phase_crossings if p["mag"] < 1.0]
    left = [p["mag"] for p in phase_crossings if p["mag"] > 1.0]
    return {"crossings": crossings, "phase_crossings": phase_crossings, "encirclements": n,
            "t_dc": float(T[0].real),
            "pm": min((c["pm"] for c in crossings), default=None),
            "gm_dB": -20 * math.log10(max(right)) if right else None,
            "gm_low_dB": 20 * math.log10(min(left)) if left else None}


# ---- step response ------------------------------------------------------------------------------
PENCIL_ORDER = 6          # damped exponentials fitted (a constant, the slow tail, the ringing pairs)
PENCIL_SPAN = 300e-9      # fitted from the first peak on over this span (>= 4 periods above 13 MHz)
PENCIL_DT = 0.5e-9        # resampling step of the fit
# singular values of the fit below this share of the largest are noise: the waveform is ngspice's
# (time steps up to max_step_ns) interpolated onto the fit's grid, which leaves ~5e-4 of the
# ringing (measured on ed_u1_b2, ed_u2_b4, ed_u4_b6 at tt: the modes of the ringing and the tail
# sit at 4e-3 and above, the rest at 9e-4 and below)
RANK_TOL = 2e-3
STILL_V = 1e-9            # an output that moves less than this (V) did not respond to the step
SETTLE_SHARE = 0.02       # the last quarter's swing must be below this share of the peak excursion
# below this swing (V) a quarter's swing is the solver's resolution, not a mode: ngspice resolves
# node voltages to vntol = 1 uV (its default; the benches keep it), so growth between two
# quarters is judged only where the later one holds 10 vntol or more
NOISE_V = 10e-6


def pencil(y, dt: float, order: int = PENCIL_ORDER):
    """Poles (1/s, complex) and amplitudes of y[k] ~ sum a_i exp(p_i k dt) (matrix pencil). The
    order is `order`, or the rank of the data where that is lower (singular values above RANK_TOL
    of the largest): modes fitted beyond the rank are noise and come in cancelling pairs."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    L = n // 2
    if n < 4 * order:
        raise LoopReadError(f"step: {n} samples to fit {order} exponentials")
    Y = np.array([y[i:i + L + 1] for i in range(n - L)])
    _, sv, vh = np.linalg.svd(Y, full_matrices=False)
    order = max(1, min(order, int(np.sum(sv > RANK_TOL * sv[0]))))
    V = vh[:order].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(V[:-1]) @ V[1:])
    amp = np.linalg.lstsq(np.vander(z, n, increasing=True).T, y.astype(complex), rcond=None)[0]
    return np.log(z.astype(complex)) / dt, amp


def _swing(v) -> float:
    """Peak-to-peak of v after a straight line fitted to it is taken off (a slow tail is no swing)."""
    x = np.arange(len(v), dtype=float)
    if len(v) < 3:
        return 0.0
    c = np.polyfit(x, v, 1)
    r = v - np.polyval(c, x)
    return float(r.max() - r.min())


def step_response(t, v, t_step: float) -> dict:
    """The closed-loop response v(t) to a step at t_step: its peak excursion, overshoot (%, the
    first peak past the end value relative to the end value's change; None where the end value
    hardly moves), whether it settles (the last quarter's swing, a straight line taken off, below
    SETTLE_SHARE of the peak excursion, and no larger than the quarter before's unless below the
    solver's resolution NOISE_V), and the dominant pole pair of its ringing (damping zeta and
    frequency; None for a step without ringing above the fit's resolution: an overdamped loop).
    The first peak is the largest excursion within ten times the time to half of the largest."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 20 or len(v) != len(t) or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LoopReadError("step: no finite waveform")
    before = (t < t_step) & (t >= t_step - 50e-9)
    after = t >= t_step
    if before.sum() < 2 or after.sum() < 20:
        raise LoopReadError("step: the waveform does not span the step")
    v0 = float(v[before].mean())
    ta, va = t[after], v[after]
    dev = va - v0
    big = float(np.max(np.abs(dev)))
    if big < STILL_V:
        raise LoopReadError("step: the output does not move")
    span = ta[-1] - t_step
    v_end = float(va[ta >= ta[-1] - 0.05 * span].mean())
    k50 = int(np.argmax(np.abs(dev) >= 0.5 * big))
    sgn = 1.0 if dev[k50] > 0 else -1.0
    t50 = ta[k50] - t_step
    near = ta <= ta[k50] + 10 * max(t50, PENCIL_DT)
    k_pk = int(np.argmax(np.where(near, sgn * dev, -np.inf)))
    t_pk, v_pk = float(ta[k_pk]), float(va[k_pk])
    size = v_end - v0
    overshoot = 100.0 * (v_pk - v_end) / size if sgn * size > 0.05 * big else None
    q = ta >= t_step + 0.75 * span
    q_prev = (ta >= t_step + 0.5 * span) & ~q
    late, prev = _swing(va[q]), _swing(va[q_prev])
    settles = bool(late < SETTLE_SHARE * big and (late < NOISE_V or late <= prev))
    tg = np.arange(t_pk, min(t_pk + PENCIL_SPAN, ta[-1]), PENCIL_DT)
    y = np.interp(tg, ta, va) - v_end
    poles, amp = pencil(y, PENCIL_DT)
    pairs = [(p, abs(a)) for p, a in zip(poles, amp)
             if np.isfinite(p) and p.imag > 0 and 0 < -p.real / abs(p) < 1]
    out = {"overshoot_pct": overshoot, "peak_V": v_pk - v0, "t_peak_s": t_pk - t_step, "v_step_V": size,
           "settles": settles, "late_swing_V": late, "peak_excursion_V": big,
           "zeta": None, "f_ring_Hz": None, "wn": None, "decay_per_half_cycle": None}
    if pairs:
        p = max(pairs, key=lambda x: x[1])[0]
        zeta = float(-p.real / abs(p))
        out.update(zeta=zeta, f_ring_Hz=float(p.imag / (2 * math.pi)), wn=float(abs(p)),
                   decay_per_half_cycle=float(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))))
    return out


def canonical_pm(zeta: float) -> float:
    """Phase margin (deg) of the two-pole loop w_n^2/(s (s + 2 zeta w_n)) whose closed loop has damping zeta."""
    if not zeta > 0:
        return 0.0
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def canonical_fc(zeta: float, wn: float) -> float:
    """Unity-gain frequency (Hz) of that loop."""
    return wn * math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2) / (2 * math.pi)


def verdict(ny: dict, step: dict) -> str:
    """stable | conditionally stable | unstable (module docstring)."""
    if ny["encirclements"] < 0 or not step["settles"]:
        return "unstable"
    if ny["gm_low_dB"] is not None or ny["encirclements"] != 0:
        return "conditionally stable"
    return "stable"


def describe(ny: dict, step: dict, word: str) -> str:
    """One line saying why a loop that is not stable has no phase-margin figure."""
    if word == "stable":
        return ""
    bits = []
    if not step["settles"]:
        bits.append(f"the common-mode step does not settle (last-quarter swing {step['late_swing_V'] * 1e3:.3g} mV "
                    f"against a peak excursion of {step['peak_excursion_V'] * 1e3:.3g} mV)")
    left = [p for p in ny["phase_crossings"] if p["mag"] > 1.0]
    if left:
        p = min(left, key=lambda p: p["mag"])
        bits.append(f"T crosses -180 deg at {p['f'] / 1e6:.3g} MHz with |T| = {p['mag']:.3g}")
    n = ny["encirclements"]
    if n:
        bits.append(f"{abs(n)} {'counter-clockwise' if n > 0 else 'clockwise'} encirclement(s) of -1")
    if ny["crossings"]:
        c = ny["crossings"][-1]
        bits.append(f"margin at the {c['f'] / 1e6:.3g} MHz crossover {c['pm']:.1f} deg")
    return f"{word}: " + "; ".join(bits)


def cross_check(cm: dict, tol: dict) -> list[str]:
    """The reading of T against the common-mode step on the same netlist (module docstring):
    the phase margin at the last (highest) unity-gain crossing against the canonical loop's
    margin for the step's damping, and that crossing's frequency against the canonical loop's
    crossover for the step's pair, each inside the spec's band `tol` = {"pm_minus_step_deg":
    [lo, hi], "fc_ratio": [lo, hi]}. A step without ringing (an overdamped loop, zeta >= 1 in the
    canonical loop) bounds the margin from below only: at least canonical_pm(1) + lo; its
    crossover is not checked (the tests that gate on this check require ringing). Returns what is
    outside (empty: the reading agrees)."""
    cr = cm.get("crossings") or []
    st = cm.get("step") or {}
    if not cr:
        return ["no unity-gain crossing read from T"]
    if not st:
        return ["no common-mode step"]
    c = cr[-1]
    lo, hi = tol["pm_minus_step_deg"]
    if st.get("zeta") is None:
        floor = canonical_pm(1.0)
        if not (c["pm"] - floor >= lo):
            return [f"phase margin {c['pm']:.1f} deg at {c['f'] / 1e6:.3g} MHz: the step does not ring, so the "
                    f"canonical loop's margin is at least {floor:.1f} deg: {c['pm'] - floor:+.1f} deg, below {lo:g}"]
        return []
    if not (st["zeta"] > 0):
        return [f"step damping {st['zeta']}: no decaying ringing"]
    out = []
    pm_step = canonical_pm(st["zeta"])
    fc_step = canonical_fc(st["zeta"], st["wn"])
    d = c["pm"] - pm_step
    if not (lo <= d <= hi):
        out.append(f"phase margin {c['pm']:.1f} deg at {c['f'] / 1e6:.3g} MHz against {pm_step:.1f} deg from the "
                   f"step's damping {st['zeta']:.3f}: {d:+.1f} deg, outside [{lo:g}, {hi:g}]")
    r = c["f"] / fc_step
    lo, hi = tol["fc_ratio"]
    if not (lo <= r <= hi):
        out.append(f"crossover {c['f'] / 1e6:.3g} MHz against {fc_step / 1e6:.3g} MHz from the step's pair: "
                   f"ratio {r:.3f}, outside [{lo:g}, {hi:g}]")
    return out

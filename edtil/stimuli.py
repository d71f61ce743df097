"""Stimulus generator: IR-UWB pulse trains and detector control signals as ngspice PWL includes.

Pulse shape
-----------
Each pulse is the fifth derivative of a Gaussian g(t) = exp(-t^2 / (2 sigma^2)).  With x = t/sigma,

    d^5 g / dt^5 = -He5(x) exp(-x^2/2) / sigma^5,   He5(x) = x^5 - 10 x^3 + 15 x,

so the pulse used here is

    p(t) = -A * He5(x) exp(-x^2/2) / P5,    P5 = max_x |He5(x) exp(-x^2/2)| ~= 5.78306

(P5 is reached at the smallest positive root of He6(x) = x^6 - 15 x^4 + 45 x^2 - 15), so that
max |p| = A, the given peak amplitude.  Its spectrum is |P(f)| ~ f^5 exp(-(2 pi f sigma)^2 / 2),
which peaks at f = sqrt(5) / (2 pi sigma).  For a centre frequency fc therefore

    sigma = sqrt(5) / (2 pi fc)          (fc = 6.5 GHz -> sigma ~= 54.74 ps).

Energy of one pulse (analytic, Gaussian moments):

    int p(t)^2 dt = A^2 sigma / P5^2 * int He5(x)^2 exp(-x^2) dx = A^2 sigma sqrt(pi) (945/32) / P5^2

`bit_energy` returns the energy of the waveform as simulated (continuous pulses gated at
+-5 sigma), npulses times that value to ~1e-8.

The waveform is the differential input v_i = v_ip - v_in, written as node ``vid`` (to ground).

Timing (per bit, t_bit = k * T_BIT, 1 Mbps -> T_BIT = 1000 ns)
---------------------------------------------------------------
Every bit starts with its dump, so the detector is reset before the first integration window.

* ID (integrate/dump): low (dump) in [t_bit, t_bit + T_INT_START), high (integrate) in
  [t_bit + T_INT_START, t_bit + T_INT_END); T_INT_START = T_DUMP = 50 ns, T_INT_END = T_BIT, so
  ID falls at the end of the bit, i.e. at the start of the next bit's dump.  At t = 0 ID is low.
* PH (chopper phase, centred chopping): N_CHOP = 32 phases per integration window
  [T_INT_START, T_INT_END) of length T_W = T_INT_END - T_INT_START = 950 ns.  PH starts each bit
  low and toggles at t_bit + T_INT_START + T_W (2k+1) / (2 N_CHOP), k = 0 .. N_CHOP-1
  (`chop_edges`), so the window is split into T_W/64 low, 31 x T_W/32 alternating, T_W/64 low
  (N_CHOP even): both phases get equal total time and the offset integrated in each phase is
  centred in the window.  PH is low during the dump.  `ph_pwl` gives the PWL text of one window
  (for the benches' ``VPH ph 0 PWL(...)``).
* PHO (outer chopper phase): the same centred pattern with N_CHOP_OUT = 4 phases per window
  (toggles at t_bit + T_INT_START + T_W (2k+1) / 8, k = 0..3), i.e. in the middle of PH phases.
  The detector chops its squarer with PH xor PHO, its cascode sources with PH and its outputs with
  PHO (nested chopping, docs/hand_analysis.md §13).
* EN (stack enable): rises at t = 0 and stays high over the burst; the first bit's dump covers the
  stack's wake-up, and the common mode is held by the CMFB through every later dump.
* T_READ = 999 ns: the end-of-window read instant inside each bit (just before the next dump).
* Control edges start at the nominal instant and take T_EDGE = 100 ps (linear ramp); levels are
  0 V and the SPICE parameter ``{vlogic}`` that the including deck must define.  The last bit's
  falling edges at nbits * T_BIT are not written; the sources hold their level up to
  nbits * T_BIT + 1 ns.
* A '1' bit carries `npulses` pulses; the pulse repetition period is
  T_PR = (T_WIN_END - T_WIN_START) / npulses = (980 - 70) ns / npulses and pulse k
  (k = 0 .. npulses-1) is centred at t_bit + T_WIN_START + (k + 1/2) T_PR, so all pulses lie
  inside [70 ns, 980 ns) of the bit.  A pulse that would fall within T_GUARD = 1.5 ns of a PH or
  PHO edge is moved to T_GUARD from it: the receiver toggles its chopper between pulses (a pulse
  on a PH edge is lost or reversed: 0 and -0.7 of a pulse's step, measured at tt).  A '0' bit
  carries none.
* The input is the continuous pulse shape, evaluated by ngspice (a B-source of `time` in the
  bench include, `Bvid`), gated by a PWL grid source `Vid_grid` that is 1 over +-5 sigma of each
  pulse and 0 elsewhere. The grid has a breakpoint every T_GRID = 20 ps inside a pulse: it bounds
  ngspice's time step there (each breakpoint restarts the step at a tenth of the segment), and
  between pulses the step grows freely. A 5 ps-sampled PWL of the same train cost 2.9x the time
  points (each of its 110 breakpoints per pulse restarts the step) for the same end-of-window
  output within 0.7 % (measured on ed_u2_b4, tt, train_11001_a300m_n40: 21,541 against 7,400 time
  points per bit). `evaluate` and `bit_energy` are the same continuous pulse, gated at +-5 sigma.

Files: ``<case>_vid.inc`` (``Vid_grid vid_grid 0 PWL(...)`` and ``Bvid vid 0 V=...``), ``id.inc`` (``Vctl_id id 0 PWL(...)``),
``en.inc`` (``Vctl_en en 0 PWL(...)``), ``ph.inc`` (``Vctl_ph ph 0 PWL(...)``),
``pho.inc`` (``Vctl_pho pho 0 PWL(...)``), and ``README.md``.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ---- timing constants (seconds) -------------------------------------------------------------
BIT_RATE = 1e6                 # bit/s
T_BIT = 1000e-9                # bit period
T_DUMP = 50e-9                 # dump (ID low) at the start of every bit
T_INT_START = 50e-9            # ID rises (integration starts), relative to bit start (= T_DUMP)
T_INT_END = 1000e-9            # ID falls (= T_BIT: the next bit's dump starts)
T_W = T_INT_END - T_INT_START  # integration window length (950 ns)
N_CHOP = 32                    # chopper phases per integration window (PH toggles N_CHOP times);
                               # 32 rather than 8: the chopped residual offset falls about as 1/N_CHOP
                               # (mismatch MC, docs/hand_analysis.md §13)
N_CHOP_OUT = 4                 # phases of the slow outer (output) chopper PHO per window
T_WIN_START = 70e-9            # pulse window start inside a bit
T_WIN_END = 980e-9             # pulse window end (exclusive)
T_READ = 999e-9                # end-of-window read instant inside a bit (just before the next dump)
T_HOLD = 1e-9                  # control sources stay defined up to nbits * T_BIT + T_HOLD
T_EDGE = 100e-12               # control rise/fall time
T_GUARD = 1.5e-9               # least distance of a pulse centre from a chopper edge
T_GRID = 20e-12                # breakpoint grid inside a pulse (bounds ngspice's time step)
PULSE_HALF_SPAN_SIGMAS = 5.0   # pulses sampled over +-5 sigma

FC_DEFAULT = 6.5e9
NPULSES_DEFAULT = 20
PATTERN_DEFAULT = "11001"
VLOGIC_PARAM = "vlogic"

# Node / source names in the include files
VID_NODE, VID_SOURCE = "vid", "Vid"
ID_NODE, ID_SOURCE = "id", "Vctl_id"
PH_NODE, PH_SOURCE = "ph", "Vctl_ph"
PHO_NODE, PHO_SOURCE = "pho", "Vctl_pho"
EN_NODE, EN_SOURCE = "en", "Vctl_en"

_HE5 = np.polynomial.hermite_e.HermiteE.basis(5)
_HE6 = np.polynomial.hermite_e.HermiteE.basis(6)


def _peak_norm() -> float:
    roots = np.sort(np.real(_HE6.roots()))
    x0 = float(roots[roots > 0][0])
    return abs(float(_HE5(x0))) * math.exp(-x0 * x0 / 2)


P5 = _peak_norm()                                  # ~5.783057
_E5 = math.sqrt(math.pi) * 945.0 / 32.0            # int He5(x)^2 exp(-x^2) dx


def sigma_of(fc: float = FC_DEFAULT) -> float:
    """Gaussian sigma for a fifth-derivative pulse with spectral peak at fc: sqrt(5)/(2 pi fc)."""
    return math.sqrt(5.0) / (2.0 * math.pi * fc)


def pulse(t, amp: float, fc: float = FC_DEFAULT):
    """Fifth-derivative Gaussian centred at t=0, peak |value| = amp (continuous, not sampled)."""
    x = np.asarray(t, dtype=float) / sigma_of(fc)
    return -amp * _HE5(x) * np.exp(-x * x / 2.0) / P5


def pulse_energy(amp: float, fc: float = FC_DEFAULT) -> float:
    """Analytic integral of pulse(t)^2 over all t (V^2*s)."""
    return amp * amp * sigma_of(fc) * _E5 / (P5 * P5)


def sampled_pulse(amp: float, fc: float = FC_DEFAULT, dt: float = 0.25e-12) -> tuple[np.ndarray, np.ndarray]:
    """One pulse as simulated, on a fine grid for numerical use: times relative to its centre
    over +-5 sigma (the gate) and values of the continuous shape."""
    half = PULSE_HALF_SPAN_SIGMAS * sigma_of(fc)
    n = int(math.ceil(half / dt))
    rel = np.linspace(-half, half, 2 * n + 1)
    return rel, pulse(rel, amp, fc)


def bit_energy(amp: float, npulses: int = NPULSES_DEFAULT, fc: float = FC_DEFAULT) -> float:
    """Integral of v_i^2 over one '1' bit (V^2*s) of the simulated waveform: npulses continuous
    pulses gated at +-5 sigma (the gate removes a fraction ~1e-8 of the analytic energy)."""
    t, v = sampled_pulse(amp, fc)
    return npulses * float(np.trapezoid(v * v, t))


def chopper_edges_in_bit() -> np.ndarray:
    """PH and PHO toggle instants inside one bit (seconds from the bit start)."""
    return np.array(chop_edges(T_INT_START, T_W) + chop_edges(T_INT_START, T_W, N_CHOP_OUT))


def pulse_centres(npulses: int) -> np.ndarray:
    """Pulse centre times inside one bit (seconds from the bit start): the regular grid
    T_WIN_START + (k + 1/2) T_PR, with every pulse that would fall within T_GUARD of a chopper
    edge moved to T_GUARD from it (the receiver's chopper toggles between pulses; a pulse on a
    PH edge is lost or reversed, measured in docs/hand_analysis.md §13)."""
    tpr = (T_WIN_END - T_WIN_START) / npulses
    c = T_WIN_START + (np.arange(npulses) + 0.5) * tpr
    for e in chopper_edges_in_bit():
        d = c - e
        near = np.abs(d) < T_GUARD
        c[near] = e + np.where(d[near] >= 0, T_GUARD, -T_GUARD)
    return c


# ---- cases ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name: str
    bits: str
    amp: float            # peak amplitude of v_i (V)
    npulses: int
    fc: float = FC_DEFAULT

    @property
    def duration(self) -> float:
        return len(self.bits) * T_BIT


CASES: dict[str, Case] = {c.name: c for c in (
    Case("train_11001_a100m_n20", "11001", 0.100, 20),
    Case("train_11001_a200m_n20", "11001", 0.200, 20),
    Case("train_11001_a300m_n40", "11001", 0.300, 40),
    # the sensitivity row's stated input (spec/detector.yaml, docs/hand_analysis.md §13): the
    # 11001 train, and the '1','0' pair that the mismatch MC runs per die (a '1' window, then a
    # '0' window after a '1', the worst case for the dump); 11001 is decoded from the pair
    Case("train_11001_a300m_n20", "11001", 0.300, 20),
    Case("pair_10_a300m_n20", "10", 0.300, 20),
    Case("quiet_5bit", "00000", 0.0, 20),
    # single '1' windows used only to characterise the integrator (gain and compression) for
    # the Verilog-A model; the model is then validated on the 11001 trains above
    Case("calib_1_a100m_n20", "1", 0.100, 20),
    Case("calib_1_a300m_n20", "1", 0.300, 20),
)}


def case_names() -> list[str]:
    return list(CASES)


def get_case(name: str) -> Case:
    try:
        return CASES[name]
    except KeyError:
        raise ValueError(f"unknown stimulus case '{name}': choose one of {', '.join(CASES)}") from None


# ---- waveforms --------------------------------------------------------------------------------
def centres(case: Case) -> np.ndarray:
    """Absolute centre times of every pulse of the case (seconds)."""
    if case.amp == 0.0:
        return np.zeros(0)
    return np.concatenate([b * T_BIT + pulse_centres(case.npulses)
                           for b, bit in enumerate(case.bits) if bit == "1"] or [np.zeros(0)])


def grid_points(case: Case) -> tuple[np.ndarray, np.ndarray]:
    """Breakpoints (t, level) of the gate source Vid_grid: 1 over +-5 sigma of every pulse,
    with a breakpoint every T_GRID, 0 elsewhere (1 ps edges)."""
    half = PULSE_HALF_SPAN_SIGMAS * sigma_of(case.fc)
    n = int(math.ceil(2 * half / T_GRID))
    ts, vs = [np.array([0.0])], [np.array([0.0])]
    for tc in centres(case):
        t0 = tc - half
        inner = t0 + np.arange(n + 1) * (2 * half / n)
        ts.append(np.concatenate([[t0 - 1e-12], inner, [inner[-1] + 1e-12]]))
        vs.append(np.concatenate([[0.0], np.ones(n + 1), [0.0]]))
    ts.append(np.array([case.duration]))
    vs.append(np.array([0.0]))
    return np.concatenate(ts), np.concatenate(vs)


def evaluate(case: Case, t) -> np.ndarray:
    """Reference v_i(t): the continuous pulses, gated at +-5 sigma (what ngspice simulates,
    apart from the 1 ps gate edges)."""
    t = np.asarray(t, dtype=float)
    out = np.zeros_like(t)
    half = PULSE_HALF_SPAN_SIGMAS * sigma_of(case.fc)
    for tc in centres(case):
        m = np.abs(t - tc) <= half
        out[m] += pulse(t[m] - tc, case.amp, case.fc)
    return out


def bit_energies(case: Case) -> np.ndarray:
    """Integral of v_i^2 over each bit (V^2*s) of the simulated waveform."""
    e1 = bit_energy(case.amp, case.npulses, case.fc) if case.amp else 0.0
    return np.array([e1 if bit == "1" else 0.0 for bit in case.bits])


def chop_edges(t0: float, t_w: float, n: int = N_CHOP) -> list[float]:
    """Toggle instants of the centred chopper for a window [t0, t0 + t_w) with n phases:
    t0 + t_w (2k+1) / (2n), k = 0 .. n-1 (PH starts low)."""
    if n < 1:
        raise ValueError("n must be >= 1")
    return [t0 + t_w * (2 * k + 1) / (2 * n) for k in range(n)]


def ph_pwl(t0: float, t_w: float, vhigh: str, n: int = N_CHOP, edge: float = T_EDGE) -> str:
    """PWL point list 't v t v ...' (seconds, 'g' format) of PH for ONE window of length t_w:
    low at time 0, toggling at chop_edges(0, t_w, n) with `edge` ramps, low at the end (n even).

    t0 is the window start used by the caller's timing convention; the returned text is relative
    to the start of the window (time 0) so it can be used directly in ``VPH ph 0 PWL(<text>)``.
    """
    del t0  # text is relative to the window start
    hi, lo = str(vhigh), "0"
    pts = [(0.0, lo)]
    level = lo
    for e in chop_edges(0.0, t_w, n):
        new = hi if level == lo else lo
        pts.append((e, level))
        pts.append((e + edge, new))
        level = new
    if pts[-1][0] < t_w:
        pts.append((t_w, level))
    return " ".join(f"{t:.12g} {v}" for t, v in pts)


def control_points(nbits: int, which: str) -> list[tuple[float, str]]:
    """Breakpoints (t, level) for ID or PH over nbits bits; level is '0' or '{vlogic}'."""
    hi, lo = "{%s}" % VLOGIC_PARAM, "0"
    if which == "en":
        # stack enable: rises at t = 0 and stays high over the burst; the first bit's dump
        # (ID low) covers the wake-up of the stack, so its settling is dumped, not integrated
        return [(0.0, lo), (T_EDGE, hi), (max(nbits * T_BIT + T_HOLD, 2 * T_EDGE), hi)]
    if which == "id":
        edges = [(T_INT_START, hi), (T_INT_END, lo)]    # (time in bit, new level)
        start = lo
    elif which in ("ph", "pho"):
        edges = []
        level = lo
        for e in chop_edges(T_INT_START, T_W, N_CHOP if which == "ph" else N_CHOP_OUT):
            level = hi if level == lo else lo
            edges.append((e, level))
        if level != lo:                     # odd N_CHOP: back low for the next dump
            edges.append((T_BIT, lo))
        start = lo
    else:
        raise ValueError("which must be 'id', 'en', 'ph' or 'pho'")
    pts = [(0.0, start)]
    level = start
    for b in range(nbits):
        for t_rel, new in edges:
            t0 = b * T_BIT + t_rel
            if b == nbits - 1 and t_rel >= T_BIT:
                continue
            pts.append((t0, level))
            pts.append((t0 + T_EDGE, new))
            level = new
    pts.append((max(nbits * T_BIT + T_HOLD, pts[-1][0] + T_EDGE), level))
    return pts


# ---- file writing -----------------------------------------------------------------------------
def _fmt_t(t: float) -> str:
    return f"{t:.12g}"


def _pwl_text(source: str, node: str, pairs: list[tuple[str, str]], header: str) -> str:
    lines = [f"* {l}" for l in header.splitlines()]
    lines.append(f"{source} {node} 0 PWL(")
    per_line = 6
    for i in range(0, len(pairs), per_line):
        chunk = "  ".join(f"{t} {v}" for t, v in pairs[i:i + per_line])
        lines.append(f"+ {chunk}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def centre_points(case: Case) -> tuple[np.ndarray, np.ndarray]:
    """Breakpoints of the staircase Vid_tc: the centre time of the nearest pulse, stepping half
    way between pulses (1 ps steps)."""
    tc = centres(case)
    if len(tc) == 0:
        return np.array([0.0, case.duration]), np.array([0.0, 0.0])
    mids = 0.5 * (tc[:-1] + tc[1:])
    ts, vs = [0.0], [tc[0]]
    for m, a, b in zip(mids, tc[:-1], tc[1:]):
        ts += [m, m + 1e-12]
        vs += [a, b]
    ts.append(case.duration)
    vs.append(tc[-1])
    return np.array(ts), np.array(vs)


def vid_expression(case: Case) -> str:
    """The B-source expression of the pulse train: v(vid_grid) times the pulse shape around the
    current pulse's centre v(vid_tc)."""
    sig = sigma_of(case.fc)
    x = f"((time-v(vid_tc))/{sig:.12g})"
    return (f"v(vid_grid)*({-case.amp / P5:.12g})*(pwr({x},5)-10*pwr({x},3)+15*{x})"
            f"*exp(-{x}*{x}/2)")


def write_vid(case: Case, path: Path) -> Path:
    hdr = (f"edtil stimulus {case.name}: differential input v_i = v(vid) (= v_ip - v_in)\n"
           f"bits {case.bits} at {BIT_RATE / 1e6:g} Mbps, {case.npulses} pulses per '1' bit, "
           f"peak {case.amp * 1e3:g} mV, fc {case.fc / 1e9:g} GHz, sigma {sigma_of(case.fc) * 1e12:.4f} ps\n"
           f"v(vid) = v(vid_grid) x fifth-order Gaussian pulse around v(vid_tc), the current pulse's centre (B-source\n"
           f"of time, test-bench stimulus); Vid_grid is 1 over +-{PULSE_HALF_SPAN_SIGMAS:g} sigma of each pulse, with a\n"
           f"breakpoint every {T_GRID * 1e12:g} ps that bounds the simulator's time step there\n"
           f"generated by edtil.stimuli; do not edit")
    if case.amp == 0.0:
        text = "\n".join(f"* {l}" for l in hdr.splitlines()) + f"\n{VID_SOURCE} {VID_NODE} 0 0\n"
    else:
        tp, vp = grid_points(case)
        pairs = [(_fmt_t(t), f"{v:g}") for t, v in zip(tp, vp)]
        text = _pwl_text("Vid_grid", "vid_grid", pairs, hdr)
        tt, vv = centre_points(case)
        text += _pwl_text("Vid_tc", "vid_tc", [(_fmt_t(t), f"{v:.15g}") for t, v in zip(tt, vv)],
                          "centre time (s) of the current pulse, as a voltage")
        text += f"B{VID_NODE} {VID_NODE} 0 V={vid_expression(case)}\n"
    path.write_text(text)
    return path


def write_control(nbits: int, which: str, path: Path) -> Path:
    pts = control_points(nbits, which)
    pairs = [(_fmt_t(t), v) for t, v in pts]
    src, node = {"id": (ID_SOURCE, ID_NODE), "en": (EN_SOURCE, EN_NODE), "ph": (PH_SOURCE, PH_NODE),
                 "pho": (PHO_SOURCE, PHO_NODE)}[which]
    ns = lambda t: f"{t * 1e9:g}"  # noqa: E731
    n = N_CHOP if which == "ph" else N_CHOP_OUT
    desc = (f"ID: low = dump [0, {ns(T_INT_START)} ns), high = integrate [{ns(T_INT_START)}, "
            f"{ns(T_INT_END)} ns) of each bit; low at t = 0" if which == "id"
            else "EN: stack enable, rises at t = 0 and stays high over the burst (the first dump covers the wake-up)"
            if which == "en" else f"{which.upper()}: centred chopping, {n} phases per window [{ns(T_INT_START)}, {ns(T_INT_END)} ns) "
                 f"of each bit; low at the bit start,\ntoggles at {ns(T_INT_START)} ns + "
                 f"{ns(T_W)} ns x (2k+1)/{2 * n}, k = 0..{n - 1}; low in the dump")
    hdr = (f"edtil control signal {which.upper()} for {nbits} bits at {BIT_RATE / 1e6:g} Mbps\n{desc}\n"
           f"levels 0 / {{{VLOGIC_PARAM}}} (define .param {VLOGIC_PARAM}=... in the deck), "
           f"edges {T_EDGE * 1e12:g} ps\ngenerated by edtil.stimuli; do not edit")
    path.write_text(_pwl_text(src, node, pairs, hdr))
    return path


def _readme(cases: list[Case], nbits: int) -> str:
    fc0 = cases[0].fc if cases else FC_DEFAULT
    rows = "\n".join(
        f"| `{c.name}_vid.inc` | `{c.bits}` | {BIT_RATE / 1e6:g} Mbps | {c.npulses if '1' in c.bits else 0} "
        f"| {c.amp * 1e3:g} mV | {c.fc / 1e9:g} GHz | {bit_energy(c.amp, c.npulses, c.fc):.4e} |"
        for c in cases)
    return f"""# Stimulus files (generated by `edtil stimuli` / `edtil.stimuli.generate`; do not edit)

## Files

| file | bit pattern | bit rate | pulses per '1' bit | peak amplitude of v_i | fc | energy per '1' bit (V^2 s) |
|---|---|---|---|---|---|---|
{rows}
| `id.inc` | integrate/dump control ID, {nbits} bits | {BIT_RATE / 1e6:g} Mbps | | 0 / `{{{VLOGIC_PARAM}}}` | | |
| `en.inc` | stack enable EN, high over the {nbits}-bit burst | | | 0 / `{{{VLOGIC_PARAM}}}` | | |
| `ph.inc` | chopper phase PH ({N_CHOP} phases per window), {nbits} bits | {BIT_RATE / 1e6:g} Mbps | | 0 / `{{{VLOGIC_PARAM}}}` | | |
| `pho.inc` | outer chopper phase PHO ({N_CHOP_OUT} phases per window), {nbits} bits | {BIT_RATE / 1e6:g} Mbps | | 0 / `{{{VLOGIC_PARAM}}}` | | |

Each `<case>_vid.inc` holds the gate `Vid_grid vid_grid 0 PWL(...)` and `B{VID_NODE} {VID_NODE} 0 V=...`: node `{VID_NODE}` is the
differential input v_i = v_ip - v_in.  `id.inc` holds `{ID_SOURCE} {ID_NODE} 0 PWL(...)`, `en.inc`
`{EN_SOURCE} {EN_NODE} 0 PWL(...)`, `ph.inc` `{PH_SOURCE} {PH_NODE} 0 PWL(...)` and `pho.inc`
`{PHO_SOURCE} {PHO_NODE} 0 PWL(...)`; their high level is the parameter `{{{VLOGIC_PARAM}}}`, which the
including deck must define (`.param {VLOGIC_PARAM}=1.2`).

## Pulse

Fifth derivative of a Gaussian exp(-t^2/(2 sigma^2)), normalised to the peak amplitude A:

    p(t) = -A * He5(t/sigma) * exp(-t^2/(2 sigma^2)) / P5,   He5(x) = x^5 - 10x^3 + 15x,   P5 = {P5:.6f}

Its spectrum ~ f^5 exp(-(2 pi f sigma)^2/2) peaks at fc, hence

    sigma = sqrt(5) / (2 pi fc)     (fc = {fc0 / 1e9:g} GHz -> sigma = {sigma_of(fc0) * 1e12:.3f} ps)

Energy of one continuous pulse: A^2 sigma sqrt(pi) (945/32) / P5^2.  The table lists the energy per
'1' bit of the simulated waveform (`edtil.stimuli.bit_energy`): N times that value, gated at +-5 sigma.

## Timing (per bit, t_bit = k x {T_BIT * 1e9:g} ns)

Every bit starts with its dump, so the detector is reset before the first integration window.

* ID low (dump) [t_bit, t_bit + {T_INT_START * 1e9:g} ns), high (integrate) [t_bit + {T_INT_START * 1e9:g} ns, t_bit + {T_INT_END * 1e9:g} ns)
  ({(T_INT_END - T_INT_START) * 1e9:g} ns window); ID falls at the end of the bit, i.e. the next bit's dump.
* PH (centred chopping, N_CHOP = {N_CHOP} phases per window): low at t_bit, toggles at
  t_bit + {T_INT_START * 1e9:g} ns + {T_W * 1e9:g} ns x (2k+1)/{2 * N_CHOP}, k = 0..{N_CHOP - 1}
  ({', '.join(f'{(e % T_BIT) * 1e9:g}' for e in chop_edges(T_INT_START, T_W))} ns), i.e. {T_W / (2 * N_CHOP) * 1e9:g} ns low,
  {N_CHOP - 1} x {T_W / N_CHOP * 1e9:g} ns alternating, {T_W / (2 * N_CHOP) * 1e9:g} ns {'low' if N_CHOP % 2 == 0 else 'high'}: equal time in both phases, offset of
  each phase centred in the window.  PH is low during the dump.
* PHO (outer chopper, N_CHOP_OUT = {N_CHOP_OUT} phases per window): the same centred pattern, toggling at
  t_bit + {T_INT_START * 1e9:g} ns + {T_W * 1e9:g} ns x (2k+1)/{2 * N_CHOP_OUT}, k = 0..{N_CHOP_OUT - 1}
  ({', '.join(f'{(e % T_BIT) * 1e9:g}' for e in chop_edges(T_INT_START, T_W, N_CHOP_OUT))} ns), in the middle of PH phases.
  The detector chops its squarer with PH xor PHO, its cascode sources with PH, its outputs with PHO.
* EN (stack enable) rises at t = 0 and stays high over the burst: the first bit's dump covers the wake-up.
* Read instant (end of the window): t_bit + {T_READ * 1e9:g} ns.
* Control edges start at the nominal instant and ramp linearly in {T_EDGE * 1e12:g} ps. At t = 0 ID, PH and PHO are low.
  The last bit's final edges at {nbits} x {T_BIT * 1e9:g} ns are not written; the sources hold their level up to
  {(nbits * T_BIT + T_HOLD) * 1e9:g} ns.
* A '1' bit carries N pulses centred at t_bit + {T_WIN_START * 1e9:g} ns + (k + 1/2) T_PR, T_PR = ({T_WIN_END * 1e9:g} - {T_WIN_START * 1e9:g}) ns / N,
  k = 0..N-1, except that a pulse within {T_GUARD * 1e9:g} ns of a PH or PHO edge is moved to {T_GUARD * 1e9:g} ns from it (the
  receiver toggles its chopper between pulses: a pulse on a PH edge loses or reverses its charge); a '0' bit carries none.
* `<case>_vid.inc` evaluates the continuous pulse in ngspice: `Bvid vid 0 V=v(vid_grid)*p(time - v(vid_tc))`,
  `Vid_tc` a staircase holding the current pulse's centre time, and
  `Vid_grid` is 1 over +-{PULSE_HALF_SPAN_SIGMAS:g} sigma of each pulse and 0 between pulses, with a breakpoint every
  {T_GRID * 1e12:g} ps inside a pulse that bounds the simulator's time step (a 5 ps-sampled PWL of the same train
  cost 2.9x the time points for the same end-of-window output within 0.7 %).

Check: ngspice 45 reads these files; `tests/test_stimuli.py` compares v(vid) at sample points and the
per-bit integral of v_i^2 with the Python values (within 1 %).
"""


def generate(out_dir: Path, cases=None) -> list[Path]:
    """Write the stimulus include files and README.md into out_dir; return the paths written."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    if cases is None:
        cases = case_names()
    elif isinstance(cases, (str, Case)):
        cases = [cases]
    sel = [c if isinstance(c, Case) else get_case(c) for c in cases]
    nbits = max((len(c.bits) for c in sel), default=len(PATTERN_DEFAULT))
    paths = [write_vid(c, out_dir / f"{c.name}_vid.inc") for c in sel]
    paths.append(write_control(nbits, "id", out_dir / "id.inc"))
    paths.append(write_control(nbits, "en", out_dir / "en.inc"))
    paths.append(write_control(nbits, "ph", out_dir / "ph.inc"))
    paths.append(write_control(nbits, "pho", out_dir / "pho.inc"))
    readme = out_dir / "README.md"
    readme.write_text(_readme(sel, nbits))
    paths.append(readme)
    return paths


# ---- ngspice check deck ---------------------------------------------------------------------
def check_deck(case: Case, vid_inc: Path, id_inc: Path | None = None, ph_inc: Path | None = None,
               probe_times=(), vlogic: float = 1.2) -> str:
    """A deck that includes the files (absolute paths), runs `tran 5p <duration>` and prints
    RESULT e<k> (integral of v(vid)^2 over bit k), RESULT v<i> (v(vid) at probe_times[i]),
    and, if given, RESULT id<i>/ph<i> at the same times."""
    lines = [f"* edtil stimulus check: {case.name}",
             f".param {VLOGIC_PARAM}={vlogic:g}",
             f".include {Path(vid_inc).resolve()}"]
    if id_inc:
        lines.append(f".include {Path(id_inc).resolve()}")
    if ph_inc:
        lines.append(f".include {Path(ph_inc).resolve()}")
    lines += ["Rvid vid 0 1meg", ".options reltol=1e-4",
              ".control", f"tran 5p {_fmt_t(case.duration)}", "let vsq = v(vid)*v(vid)"]
    for k in range(len(case.bits)):
        lines.append(f"meas tran e{k} integ vsq from={_fmt_t(k * T_BIT)} to={_fmt_t((k + 1) * T_BIT)}")
        lines.append(f'echo "RESULT e{k} $&e{k}"')
    for i, t in enumerate(probe_times):
        for nm, node, inc in (("v", "vid", True), ("id", "id", id_inc), ("ph", "ph", ph_inc)):
            if inc:
                lines.append(f"meas tran {nm}{i} find v({node}) at={_fmt_t(t)}")
                lines.append(f'echo "RESULT {nm}{i} $&{nm}{i}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":  # pragma: no cover
    import sys
    for p in generate(Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")):
        print(p)

"""Run the benches of the specification table on a detector and turn their output into figures.

Every figure comes from an ngspice run of a bench in benches/ with the kit's models; nothing
here is typed in. Short form (CI) and long form (sign-off) differ only in sweep density and
Monte Carlo count.
"""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import numpy as np

from . import bench, stimuli
from .circuit import Detector, area_estimate, operating_code
from .pdk import Corner
from .spec import conditions, sweep as spec_sweep, yield_pct
from .sim import SimulationError, run_many

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

# sweeps of forms that are not the specification's (the sizer's smoke form registers one here);
# the short and long forms' sweeps are the spec's (spec/detector.yaml, conditions.sweeps)
SWEEPS: dict = {}


def sweep(form: str) -> dict:
    """The RF sweep of a form: fit_f, amps, bw_f (Hz, V) and bw_amp."""
    return SWEEPS[form] if form in SWEEPS else spec_sweep(form)


# the RF bench averages i_o after RF_SETTLE: the rectified current's DC shift settles through the
# CG drains and cascode nodes in ~4 ns at ss_hot (extracted view: at 1 ns the 10 GHz point read
# 0.70 uA against 1.06 uA settled, a false -3 dB of 4.3 GHz; schematic 1.11 against 1.23 uA)
RF_SETTLE = 4e-9
# time step of the RF bench: period/RF_STEPS, at most RF_STEP_MAX. Measured at tt against a fixed
# 1 ps step (0.5-30 GHz, 50-150 mV): i_o within 0.3 %, 45 % less CPU on those points
RF_STEPS, RF_STEP_MAX = 50, 5e-12
WINDOW_T0, WINDOW_TW = 100e-9, 950e-9     # window.cir / offset_mc.cir timing


def log(msg: str) -> None:
    print(f"[edtil {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


def ph_window(t0: float = WINDOW_T0, t_w: float = WINDOW_TW, n: int = stimuli.N_CHOP) -> str:
    """PWL text of a chopper phase (PH: n = N_CHOP, PHO: n = N_CHOP_OUT) for one window
    starting at t0 (centred chopping)."""
    pts, level = ["0 0"], "0"
    for t in stimuli.chop_edges(t0, t_w, n):
        new = "{vdd}" if level == "0" else "0"
        pts += [f"{t:.9g} {level}", f"{t + stimuli.T_EDGE:.9g} {new}"]
        level = new
    return " ".join(pts)


def bit_reads(nbits: int) -> str:
    """Control-script lines reading v_o at the end of every bit's window (RESULT vbit<k>)."""
    return "\n".join(f"meas tran vb{k} find vo at={k * stimuli.T_BIT + stimuli.T_READ:.6g}\n"
                     f'echo "RESULT vbit{k} $&vb{k}"' for k in range(nbits))


def bitsrc(det: Detector, code: int) -> str:
    return "\n".join(f"VB{k} vb{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(det.bits))


def _check(results, what):
    errs = [r for r in results if isinstance(r, Exception)]
    if errs:
        raise SimulationError(f"{len(errs)} of {len(results)} {what} runs failed; first: {errs[0]}")
    return results


# ---- conversion gain, eq. (4) fit, -3 dB frequency ---------------------------------------------
def rf_gain(det: Detector, corner: Corner, form: str, jobs: int, netlist: str | None = None) -> dict:
    sw = sweep(form)
    bw_amp = sw["bw_amp"]
    points = [(f, a) for f in sw["fit_f"] for a in sw["amps"]]
    points += [(f, bw_amp) for f in sw["bw_f"]]
    decks = []
    for f, a in points:
        period = 1.0 / f
        n1 = math.ceil(RF_SETTLE / period)
        n2 = n1 + max(2, math.ceil(0.6e-9 / period))
        decks.append((f"rf_{corner.name}_{f / 1e9:g}G_{a * 1e3:g}m", bench.deck(
            "rf_gain", det, corner, netlist=netlist, amp=a, freq=f, vout=0.9, ph=0, pho=0,
            bitsrc=bitsrc(det, 0), tstep=f"{min(period / RF_STEPS, RF_STEP_MAX):.4g}", tstop=f"{n2 * period:.6g}",
            t1=f"{n1 * period:.6g}", t2=f"{n2 * period:.6g}")))
    res = _check(run_many(decks), "conversion-gain")
    io = {p: r.values["io"] for p, r in zip(points, res)}
    amps = np.array([a for a in sw["amps"] if a > 0])
    fits, errs = {}, {}
    for f in sw["fit_f"]:
        i = np.array([io[(f, a)] for a in sw["amps"]])
        x = np.array(sw["amps"]) ** 2 / 2
        beta = float(np.dot(x, i) / np.dot(x, x))                  # i = beta * A^2/2, no intercept
        fits[f] = beta
        errs[f] = float(np.max(np.abs(i - beta * x)) / (beta * x.max()) * 100) if beta > 0 else float("inf")
    # -3 dB: average i_o at bw_amp against the sweep's first (lowest) frequency
    bw = sorted({f for f, a in points if a == bw_amp})
    ratio = np.array([io[(f, bw_amp)] / io[(bw[0], bw_amp)] for f in bw])
    f3, outside = f3db_crossing(bw, ratio)
    return {"conversion_gain": fits[3e9] * 1e6, "eq4_fit_error": max(errs.values()),
            "f3db": f3 / 1e9,
            "_rf": {"io": {f"{f:g},{a:g}": v for (f, a), v in io.items()},
                    "beta_f": {f"{f:g}": b * 1e6 for f, b in fits.items()},
                    "fit_err_f": {f"{f:g}": e for f, e in errs.items()},
                    "bw_f": bw, "bw_ratio": ratio.tolist(), "f3db_outside": outside}}


def f3db_crossing(bw: list[float], ratio) -> tuple[float, str | None]:
    """The -3 dB frequency (Hz) where the ratio first falls through 1/sqrt(2), interpolated in
    log frequency between the two sweep points around it; (inf, why) when the ratio does not
    cross inside the sweep (no figure: the row fails and the table says so)."""
    target = 1 / math.sqrt(2)
    for k in range(1, len(bw)):
        if ratio[k] < target <= ratio[k - 1]:
            lf = np.interp(target, [ratio[k], ratio[k - 1]], [math.log(bw[k]), math.log(bw[k - 1])])
            return math.exp(lf), None
    if len(ratio) and min(ratio[1:], default=1.0) >= target:
        return math.inf, f"above {bw[-1] / 1e9:g} GHz, the top of the sweep: no -3 dB point measured"
    return math.inf, "the ratio never falls through -3 dB between two sweep points"


# ---- integrator: droop, dump, currents, HBT Vce -------------------------------------------------
def _extreme(values: dict, prefix: str, pick) -> float:
    """max/min over the per-npn results <prefix><k> of a bench (benches measure every npn13G2);
    NaN if one is missing."""
    v = [x for k, x in values.items() if k[len(prefix):].isdigit() and k.startswith(prefix)]
    return float(pick(v)) if v and not any(math.isnan(x) for x in v) else float("nan")


def droop_pct(v200: float, v300: float, vend: float) -> float:
    """Droop (%) of the window bench: the departure of the output at 1049 ns from the ideal
    integrator's (the 200-300 ns start slope held to 1049 ns), signed: positive when the
    integrator leaks, negative when it speeds up. The droop row judges its magnitude (both
    signs alike); a start slope that is not positive gives infinity (no integration: fails)."""
    s0 = (v300 - v200) / 100e-9
    if not s0 > 0:
        return float("inf")
    return (1 - (vend - v200) / (s0 * (1049e-9 - 200e-9))) * 100


def window(det: Detector, corner: Corner, netlist: str | None = None, code: int | None = None,
           itest: float | None = None) -> dict:
    code = operating_code(det) if code is None else code
    c = det.c_int(code)
    # test current for ~150 mV at the end of the window
    itest = itest if itest is not None else 2 * 0.15 * c / WINDOW_TW
    dut = netlist if netlist is not None else bench.spice(det)
    r = bench.run("window", det, corner, netlist=dut, code=code, bitsrc=bitsrc(det, code),
                  vce=bench.vce_meas(det, dut, min_window=("400n", "1000n")),
                  itest=f"{itest:.4g}", ton="150n", toff="1050n",
                  phpwl=ph_window(), phopwl=ph_window(n=stimuli.N_CHOP_OUT),
                  chop=f"{stimuli.N_CHOP} centred phases")
    v = r.values
    droop_signed = droop_pct(v["v200"], v["v300"], v["vend"])
    tdump = (v["tdump"] - 1050e-9) * 1e9 if not math.isnan(v.get("tdump", float("nan"))) else float("inf")
    return {"droop": abs(droop_signed), "dump_time": tdump, "i_int": v["iint"] * 1e6, "i_idle": v["iidle"] * 1e6,
            "hbt_vce_max": _extreme(v, "vcemax", max), "hbt_vce_min": _extreme(v, "vcemin", min),
            "_window": {"vend": v["vend"], "vpost": v["vpost"], "itest": itest, "code": code,
                        "droop_signed_pct": droop_signed}}


# ---- common-mode feedback loop ------------------------------------------------------------------
def cm_loop_netlist(det: Detector, netlist: str | None = None) -> tuple[str, "netquery.CmfbSense"]:
    """The detector's netlist with the double-injection probe of benches/cm_loop.cir inside the
    block: the gate(s) of the CMFB sense transistor moved from the sensed net to cmy, a 0 V
    series source from the sensed net to cmy (VLGV), a 0 A source into the sensed net (ILGI), and
    1 GOhm from each output to the sensed net (its DC path, which the reset gives in the circuit).
    The loop stays closed. The sense transistor and its net are found by connectivity
    (edtil.netquery.cmfb_sense), so the same code works on the schematic netlist and on the
    extracted one, whose instances kpex names X$n."""
    from . import netquery
    text = netlist if netlist is not None else bench.spice(det)
    s = netquery.cmfb_sense(text, det.name)
    text = netquery.break_gate(text, det.name, s.sense, "cmy")
    probe = (f"RBRKP OP {s.net} 1G\nRBRKN ON {s.net} 1G\n"
             f"VLGV cmy {s.net} dc 0 ac 1\nILGI 0 {s.net} dc 0 ac 0\n")
    return netquery.insert_in_block(text, det.name, probe), s


def cm_loop(det: Detector, corner: Corner, netlist: str | None = None) -> dict:
    """The CMFB loop while integrating, on one netlist (edtil/loop.py): the loop gain T(f) by
    double injection with the loop closed (benches/cm_loop.cir) and the closed-loop common-mode
    step (benches/cm_step.cir), both on the probed netlist of cm_loop_netlist, under the spec's
    conditions.cm_loop. cmfb_pm is the least phase margin over T's unity-gain crossings when the
    loop is stable; a conditionally stable or unstable loop has no figure (None) and says why in
    _cm["note"]. The margins, the encirclement count, the gain margins, the step's overshoot and
    dominant pair, and the output common mode against its target are in _cm."""
    import shutil
    import tempfile
    from . import loop
    cond = conditions()["cm_loop"]
    code = operating_code(det)
    text, s = cm_loop_netlist(det, netlist)
    t_step = float(cond["t_step_ns"]) * 1e-9
    work = Path(tempfile.mkdtemp(prefix=f"edtil_cm_{det.name}_{corner.name}_"))
    decks = [(f"cm_loop_{corner.name}", bench.deck(
                 "cm_loop", det, corner, netlist=text, code=code, cmx=s.net, vcmref=s.ref,
                 bitsrc=bitsrc(det, code), ppd=int(cond["points_per_decade"]),
                 fstart=f"{float(cond['f_start_Hz']):g}", fstop=f"{float(cond['f_stop_Hz']):g}")),
             (f"cm_step_{corner.name}", bench.deck(
                 "cm_step", det, corner, netlist=text, code=code, bitsrc=bitsrc(det, code),
                 istep=f"{float(cond['step_uA']):g}u", tstep=f"{float(cond['t_step_ns']):g}n",
                 tstop=f"{float(cond['t_step_ns']) + float(cond['t_after_ns']):g}n",
                 tmax=f"{float(cond['max_step_ns']):g}n"))]
    res = _check(run_many(decks, workroot=work), "CMFB loop")
    ac, tr = res[0].table("tloop.txt"), res[1].table("step.txt")
    shutil.rmtree(work, ignore_errors=True)
    f, T = ac[:, 0], ac[:, 1] + 1j * ac[:, 3]
    v = res[0].values
    try:
        ny = loop.nyquist(f, T)
        st = loop.step_response(tr[:, 0], tr[:, 1], t_step)
    except loop.LoopReadError as exc:       # undecided: no figure, and the reason in the table
        return {"cmfb_pm": None, "_cm": {"verdict": "undecided", "note": f"undecided: {exc}",
                                         "vcm_out": v["vcm_out"], "vcm_ref": v["vcm_ref"]}}
    word = loop.verdict(ny, st)
    last = ny["crossings"][-1] if ny["crossings"] else None
    return {"cmfb_pm": ny["pm"] if word == "stable" else None,
            "_cm": {"verdict": word, "note": loop.describe(ny, st, word),
                    "crossings": ny["crossings"], "phase_crossings": ny["phase_crossings"],
                    "encirclements": ny["encirclements"], "t_dc": ny["t_dc"],
                    "gm_dB": ny["gm_dB"], "gm_low_dB": ny["gm_low_dB"],
                    "ugf_MHz": last["f"] / 1e6 if last else float("nan"),
                    "pm_crossover": last["pm"] if last else float("nan"),
                    "step": st, "vcm_out": v["vcm_out"], "vcm_ref": v["vcm_ref"]}}


# ---- offset under mismatch Monte Carlo ----------------------------------------------------------
GROUPS = ("squarer", "switches", "replica", "buffers", "loads", "mirrors", "followers", "cmfb",
          "chopper", "dump", "bank", "logic", "bias")


def mismatch_netlist(det: Detector, groups) -> str:
    """SPICE of the detector with the kit's per-instance mismatch switch mm_ok=1 only on the
    MOS and HBT instances of `groups` (mm_ok=0 on every other one). Resistors and MIM caps
    take their typical sections (no mismatch) in every Monte Carlo here."""
    from .netlist import spice
    groups = {groups} if isinstance(groups, str) else set(groups)
    on = {d.name: d.group in groups for d in det.devices if d.kind in ("nmos", "pmos", "npn")}
    out = []
    for line in spice(det).splitlines():
        if line[:2] in ("XM", "XQ") and line.split()[0][2:] in on:
            line += f" mm_ok={1 if on[line.split()[0][2:]] else 0}"
        out.append(line)
    return "\n".join(out) + "\n"


def mc_chunks(nmc: int) -> list[int]:
    """Samples per deck: fixed chunks of the spec's mc_dies_per_deck (deck k draws from
    seed*1000+k), so that a seed gives the same dies on any machine (the decks then queue on the
    process-wide ngspice slots, sim.set_slots)."""
    chunk = int(conditions()["mc_dies_per_deck"])
    return [min(chunk, nmc - k) for k in range(0, nmc, chunk)]


def offset_mc(det: Detector, corner: Corner, nmc: int, jobs: int, seed: int = 1,
              netlist: str | None = None) -> dict:
    code = operating_code(det)
    per = mc_chunks(nmc)
    decks = [(f"mc_{corner.name}_{k}", bench.deck(
        "offset_mc", det, corner, mismatch=True, netlist=netlist, code=code, bitsrc=bitsrc(det, code),
        nmc=n, seed=seed * 1000 + k, tmid="574n",
        phpwl=ph_window(), phopwl=ph_window(n=stimuli.N_CHOP_OUT),
        chop=f"{stimuli.N_CHOP} centred phases")) for k, n in enumerate(per) if n]
    res = _check(run_many(decks, timeout=3600), "Monte Carlo")
    vend = np.array([v for r in res for k, v in sorted(r.values.items()) if k.startswith("vend")]) * 1e3
    if len(vend) < nmc or np.any(np.isnan(vend)):
        raise SimulationError(f"Monte Carlo at {corner.name}: {len(vend)} of {nmc} samples measured")
    return {"offset_mean": float(abs(vend.mean())), "offset_sigma": float(vend.std(ddof=1)),
            "_mc": {"vend_mV": vend.tolist(), "seed": seed}}


def offset_nominal(det: Detector, corner: Corner, netlist: str | None = None) -> dict:
    """End-of-window output of the nominal (mismatch-free) detector at zero input: the systematic
    part of the offset (benches/offset_mc.cir without mismatch). Zero by symmetry on the
    schematic; on the extracted view it shows asymmetric coupling of the clocks (docs/layout.md)."""
    code = operating_code(det)
    r = bench.run("offset_mc", det, corner, netlist=netlist, code=code, bitsrc=bitsrc(det, code),
                  nmc=1, seed=1, tmid="574n", phpwl=ph_window(), phopwl=ph_window(n=stimuli.N_CHOP_OUT),
                  chop=f"{stimuli.N_CHOP} centred phases")
    return {"offset_nominal": r.values["vend0"] * 1e3, "_offset_nominal": {"vmid_mV": r.values["vmid0"] * 1e3}}


def offset_budget(det: Detector, corners=("tt", "ss_hot", "ff_cold"), nmc: int = 10, jobs: int = 4,
                  seed: int = 1, groups=GROUPS) -> dict:
    """End-of-window offset under mismatch MC with the kit's mismatch switched on for one device
    group at a time (mm_ok=1 on that group's MOS/HBT instances only), plus all groups together.
    Returns {corner: {group: {"sigma": mV, "mean": mV, "n": samples}}}; the same seeds for
    every group."""
    from concurrent.futures import ThreadPoolExecutor
    from .pdk import corner as get_corner
    present = {d.group for d in det.devices if d.kind in ("nmos", "pmos", "npn")}
    todo = [(cname, g) for cname in corners for g in [g for g in groups if g in present] + ["all"]]

    def one(item):
        cname, g = item
        nl = mismatch_netlist(det, present if g == "all" else g)
        t0 = time.time()
        v = np.array(offset_mc(det, get_corner(cname), nmc, jobs, seed, netlist=nl)["_mc"]["vend_mV"])
        log(f"offset budget {det.name} {cname} {g}: sigma {v.std(ddof=1):.2f} mV, "
            f"mean {v.mean():.2f} mV ({time.time() - t0:.0f} s)")
        return {"sigma": float(v.std(ddof=1)), "mean": float(v.mean()), "n": len(v)}

    # every (corner, group) MC at once: their decks queue on the process-wide ngspice slots
    with ThreadPoolExecutor(max_workers=len(todo)) as pool:
        res = list(pool.map(one, todo))
    out = {c: {} for c in corners}
    for (cname, g), r in zip(todo, res):
        out[cname][g] = r
    return out


def budget_markdown(det: Detector, budget: dict, nmc: int, seed: int) -> str:
    corners = list(budget)
    groups = [g for g in budget[corners[0]] if g != "all"]
    lines = [f"# End-of-window offset budget of {det.name} by device group (generated)",
             "",
             f"Generated by `edtil offset-budget --units {det.units} --bits {det.bits} --corners "
             f"{','.join(corners)} --mc {nmc} --seed {seed}`; do not edit. "
             f"Bench `benches/offset_mc.cir` (zero input, bank code {operating_code(det)}, "
             f"{stimuli.N_CHOP}-phase centred chopping, v_o read at 1049 ns), {nmc} mismatch samples per "
             f"group and corner, seed {seed} (the same seed for every group). The kit's instance switch "
             "`mm_ok` is 1 only on the MOS/HBT instances of the group (0 elsewhere); resistors and MIM "
             "caps stay typical. `sum` is the root-sum-square of the group sigmas, `all` the MC with "
             "every group's mismatch on. sigma in mV (share of the sum of variances).",
             "",
             "| group | " + " | ".join(f"{c} sigma | {c} mean" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    tot = {c: sum(budget[c][g]["sigma"] ** 2 for g in groups) for c in corners}
    order = sorted(groups, key=lambda g: -sum(budget[c][g]["sigma"] ** 2 for c in corners))
    for g in order:
        cells = []
        for c in corners:
            b = budget[c][g]
            cells.append(f"{b['sigma']:.2f} ({100 * b['sigma'] ** 2 / tot[c]:.0f} %) | {b['mean']:+.2f}")
        lines.append(f"| {g} | " + " | ".join(cells) + " |")
    lines.append("| sum (rss) | " + " | ".join(f"{tot[c] ** 0.5:.2f} | " for c in corners) + " |")
    if "all" in budget[corners[0]]:
        lines.append("| all | " + " | ".join(f"{budget[c]['all']['sigma']:.2f} | {budget[c]['all']['mean']:+.2f}"
                                               for c in corners) + " |")
    return "\n".join(lines) + "\n"


# ---- the 11001 pulse train ------------------------------------------------------------------------
def beta_hand(det: Detector) -> float:
    """Eq. (4) beta from the hand analysis (A/V^2): N * beta_d * k_g * k_s * eta."""
    from .spec import load_spec
    h = load_spec()["hand_model"]
    return det.units * h["beta_d"] * h["k_g"] * h["k_s"] * h["eta"]


def train(det: Detector, corner: Corner, case: str, netlist: str | None = None,
          casedir: Path = CASES, workdir: Path | None = None) -> dict:
    code = operating_code(det)
    cs = stimuli.get_case(case)
    nb = len(cs.bits)
    dut = netlist if netlist is not None else bench.spice(det)
    r = bench.run("train", det, corner, netlist=dut, code=code, bitsrc=bitsrc(det, code),
                  vce=bench.vce_meas(det, dut), case=case, casedir=str(casedir), tread=f"{stimuli.T_READ * 1e9:g} ns",
                  tstop=f"{nb * stimuli.T_BIT:.6g}", reads=bit_reads(nb), timeout=1800, workdir=workdir)
    vb = np.array([r.values[f"vbit{k}"] for k in range(nb)])
    e = stimuli.bit_energy(cs.amp, cs.npulses, cs.fc)
    v1 = beta_hand(det) * e / (2 * det.c_int(code))
    ones = np.array([b == "1" for b in cs.bits])

    def decide(vth):
        decoded = "".join("1" if v > vth else "0" for v in vb)
        margin = float(np.min(np.where(ones, vb - vth, vth - vb)) / abs(vth) * 100) if vth else -100.0
        return decoded, (margin if decoded == cs.bits else min(margin, -abs(margin)))

    # threshold: half the mean '1' of this detector at this corner, as a receiver sets it from
    # its preamble (spec train_margin, revised at milestone 1); the fixed tt hand threshold
    # v_1,hand/2 is reported beside it
    vth = float(vb[ones].mean()) / 2 if ones.any() else v1 / 2
    decoded, margin = decide(vth)
    decoded_h, margin_h = decide(v1 / 2)
    wave = None
    if workdir is not None:
        wave = np.loadtxt(r.workdir / "train.txt", ndmin=2)[:, :2]
    return {"train_margin": margin, "hbt_vce_max_train": _extreme(r.values, "vcemax", max),
            "_train": {"case": case, "v_bits_mV": (vb * 1e3).tolist(), "decoded": decoded,
                       "v_th_mV": vth * 1e3, "margin_pct": margin, "v1_hand_mV": v1 * 1e3,
                       "v_th_hand_mV": v1 / 2 * 1e3,
                       "decoded_hand": decoded_h, "margin_hand_pct": margin_h}, "_wave": wave}


TRAIN_MC_RETRIED: dict = {}     # decks of a pulse-train MC re-run with Gear integration, per run


def train_mc(det: Detector, corner: Corner, case: str, nmc: int, jobs: int, seed: int = 1,
             netlist: str | None = None, casedir: Path = CASES) -> np.ndarray:
    """End-of-window outputs (V) of every bit of a pulse-train case under mismatch MC:
    array (nmc, nbits). Samples are split over `jobs` decks with seeds seed*1000+k."""
    code = operating_code(det)
    cs = stimuli.get_case(case)
    nb = len(cs.bits)
    per = mc_chunks(nmc)
    reads = "\n".join(f"  meas tran vb{k} find vo at={k * stimuli.T_BIT + stimuli.T_READ:.6g}\n"
                      f'  echo "RESULT vbit{k}_$&run $&vb{k}"' for k in range(nb))
    decks = [(f"trmc_{corner.name}_{k}", bench.deck(
        "train_mc", det, corner, mismatch=True, netlist=netlist, code=code, bitsrc=bitsrc(det, code),
        case=case, casedir=str(casedir), tread=f"{stimuli.T_READ * 1e9:g} ns", nmc=n,
        seed=seed * 1000 + k, tstop=f"{nb * stimuli.T_BIT:.6g}", reads=reads))
        for k, n in enumerate(per) if n]
    res = _check(run_many(decks, timeout=3600), "pulse-train Monte Carlo")
    rows = []
    for r in res:
        runs = sorted({int(key.split("_")[1]) for key in r.values if key.startswith("vbit")})
        rows += [[r.values[f"vbit{k}_{i}"] for k in range(nb)] for i in runs]
    v = np.array(rows)
    if len(v) < nmc or np.any(np.isnan(v)):
        raise SimulationError(f"pulse-train Monte Carlo at {corner.name}: {len(v)} of {nmc} samples measured")
    retried = sum(r.retried is not None for r in res)
    if retried:
        log(f"pulse-train Monte Carlo at {corner.name}: {retried} of {len(res)} decks re-run with Gear integration")
    TRAIN_MC_RETRIED[(det.name, corner.name, case, nmc, seed)] = retried
    return v


def pair_case(case: str) -> str:
    """The '10' pair case that the sensitivity MC runs per die for a pulse-train case."""
    cs = stimuli.get_case(case)
    name = f"pair_10_a{cs.amp * 1e3:g}m_n{cs.npulses}"
    stimuli.get_case(name)
    return name


def decode_from_pair(v_pair: np.ndarray, bits: str) -> np.ndarray:
    """End-of-window outputs of every bit of `bits` per die from its ('1', '0'-after-'1') pair:
    each '1' bit reads the pair's '1' window, each '0' bit the pair's '0' window."""
    return np.stack([v_pair[:, 0] if b == "1" else v_pair[:, 1] for b in bits], axis=1)


def sensitivity(det: Detector, corner: Corner, case: str, nmc: int, jobs: int, seed: int = 1,
                netlist: str | None = None) -> dict:
    """Share (%) of mismatch MC samples that decode the 11001 train `case` with one fixed
    threshold for every die: half the '1' level of the nominal (mismatch-free) detector at the
    same corner and input, v_th = v_1,nom/2 (nominal '1','0' pair, benches/train.cir).

    Per die the MC runs the '1','0' pair of the same input (benches/train_mc.cir): a '1' window
    and a '0' window that follows a '1' (the dump's worst case). Every bit of 11001 starts from
    a dumped integrator (dump_time row), so each '1' bit of 11001 reads the pair's '1' and each
    '0' bit its '0' (2 windows per die instead of 5). The hand threshold v_1,hand/2 of the
    train_margin row is reported beside it."""
    from concurrent.futures import ThreadPoolExecutor
    cs = stimuli.get_case(case)
    ones = np.array([b == "1" for b in cs.bits])
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_nom = pool.submit(train, det, corner, pair_case(case), netlist)
        f_mc = pool.submit(train_mc, det, corner, pair_case(case), nmc, jobs, seed, netlist)
        nom, vp = f_nom.result(), f_mc.result()
    v = decode_from_pair(vp, cs.bits)
    v_nom = decode_from_pair(np.array([nom["_train"]["v_bits_mV"]]) * 1e-3, cs.bits)[0]
    vth = float(v_nom[ones].mean()) / 2
    ok = np.all(np.where(ones, v > vth, v < vth), axis=1)
    margin = np.min(np.where(ones, v - vth, vth - v), axis=1) / vth * 100
    vth_h = nom["_train"]["v_th_hand_mV"] * 1e-3
    ok_h = np.all(np.where(ones, v > vth_h, v < vth_h), axis=1)
    return {"sensitivity": yield_pct(int(ok.sum()), len(ok)),
            "_sensitivity": {"case": case, "mc_case": pair_case(case), "npulses": cs.npulses,
                             "amp_mV": cs.amp * 1e3, "nmc": nmc, "seed": seed, "v_th_mV": vth * 1e3,
                             "decks_rerun_gear": TRAIN_MC_RETRIED.get((det.name, corner.name, pair_case(case), nmc, seed), 0),
                             "decoded_ok": int(ok.sum()), "v_nominal_mV": (v_nom * 1e3).tolist(),
                             "worst_margin_pct": float(margin.min()),
                             "yield_hand_threshold_pct": float(100 * ok_h.mean()),
                             "v_th_hand_mV": vth_h * 1e3,
                             "v_one_mV": [float(vp[:, 0].mean() * 1e3), float(vp[:, 0].std(ddof=1) * 1e3)],
                             "v_zero_mV": [float(vp[:, 1].mean() * 1e3), float(vp[:, 1].std(ddof=1) * 1e3)],
                             "v_pair_mV": (vp * 1e3).tolist()}}


def area(det: Detector) -> dict:
    return {"area": area_estimate(det)}


CALIB_CASES = ("calib_1_a100m_n20", "calib_1_a300m_n20")


def _compressed_energy(amp: float, vk: float, npulses: int, fc: float) -> float:
    """npulses * integral of p^2 / (1 + p^2/vk^2) over one sampled pulse (V^2 s)."""
    t, v = stimuli.sampled_pulse(amp, fc)
    tt = np.linspace(t[0], t[-1], 20 * len(t))
    vv = np.interp(tt, t, v)
    y = vv ** 2 / (1 + (vv / vk) ** 2) if vk > 0 else vv ** 2
    return npulses * float(np.trapezoid(y, tt))


ZERO_CASE = "quiet_5bit"      # zero input: the end-of-window offset the model carries


def integrator_fit(det: Detector, corner_name: str, v_calib: list[float], v_zero: float) -> dict:
    """The integrator of the Verilog-A model from the end-of-window outputs (V) of the two
    calibration windows (CALIB_CASES) and of a zero-input window (ZERO_CASE, first window):

        v_o = K * integral( v_i^2 / (1 + v_i^2/Vk^2) dt ) + v_zero,   K = beta/(2C)

    The zero-input output v_zero (the systematic end-of-window offset: ~0 on the symmetric
    schematic, the clocks' coupling imbalance on an extracted view) is taken off both
    calibration outputs before K and Vk are solved, and becomes the model's static offset
    current ioff = 2 C v_zero / t_int (t_int: ID rise to the read instant), integrated like the
    signal. Without it a -0.37 mV offset of the extracted ed_u2_b4 read as compression and put
    the model 35-59 % of full scale off the circuit."""
    v = [x - v_zero for x in v_calib]
    cs = [stimuli.get_case(k) for k in CALIB_CASES]
    if min(v) <= 0:
        raise SimulationError(f"{det.name} {corner_name}: calibration windows read {v_calib} V against "
                              f"{v_zero} V at zero input: no integrator gain to characterise")

    def ratio(vk):
        e = [_compressed_energy(c.amp, vk, c.npulses, c.fc) for c in cs]
        return e[1] / e[0]

    target = v[1] / v[0]
    if target >= ratio(0):           # no measurable compression
        vk = 0.0
    else:
        lo, hi = 1e-3, 100.0           # ratio(vk) rises with vk
        for _ in range(80):
            mid = (lo * hi) ** 0.5
            lo, hi = (mid, hi) if ratio(mid) < target else (lo, mid)
        vk = (lo * hi) ** 0.5
    k = v[0] / _compressed_energy(cs[0].amp, vk, cs[0].npulses, cs[0].fc)
    code = operating_code(det)
    t_int = stimuli.T_READ - stimuli.T_INT_START
    return {"K": k, "vk": vk, "code": code, "corner": corner_name,
            "cases": list(CALIB_CASES) + [ZERO_CASE], "v_calib_mV": [x * 1e3 for x in v_calib],
            "v_zero_mV": v_zero * 1e3, "ioff": 2 * det.c_int(code) * v_zero / t_int}


def integrator_gain(det: Detector, corner: Corner, netlist: str | None = None) -> dict:
    """Integrator of the Verilog-A model (integrator_fit), characterised from two single-window
    pulse trains (tests/cases/calib_1_a100m_n20, calib_1_a300m_n20) and the zero-input train
    (quiet_5bit) at the operating code."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=3) as pool:
        outs = list(pool.map(lambda k: train(det, corner, k, netlist), CALIB_CASES + (ZERO_CASE,)))
    v = [o["_train"]["v_bits_mV"][0] * 1e-3 for o in outs]
    return integrator_fit(det, corner.name, v[:2], v[2])

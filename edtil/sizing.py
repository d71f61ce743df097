"""`edtil size`: an Optuna study over the leaf-cell sizes of cells/sizes.yaml.

Each trial builds the detector from a copy of cells/sizes.yaml with the trial's parameters,
runs the short schematic benches of edtil.characterise (rf_gain at tt, ss_hot, ff_cold: conversion
gain, eq. (4) fit error over 3-10 GHz, -3 dB frequency; window at tt, ss_hot and ff_cold: droop,
dump time, currents, npn13G2 Vce; the CMFB loop's phase margin at the same three corners) and
the area estimate, and reports

    objectives  minimise eq. (4) fit error (tt), maximise the estimated post-layout f3db of
                the corner where it is lowest (schematic f3db x LAYOUT_RETENTION, over tt,
                ss_hot, ff_cold), minimise i_int (tt)
    constraints every spec row those benches measure, at every corner they run at,
                normalised as (value - limit)/|limit| (<= 0 is feasible), set with
                Optuna's Trial.set_constraint, which the samplers read (Optuna 5 deprecates
                the samplers' constraints_func for it); no penalties in the objectives

The offset Monte Carlo and the pulse-train rows are not part of a trial (they take minutes
each); the chosen point is held against the whole table with `edtil check` afterwards.

Trials run in worker processes on one Optuna storage (SQLite in the output folder, build/sizing/
by default or --out, or any RDB URL with --storage). Each worker asks for a trial under a file
lock in the output folder (so a study stops at exactly --trials on one machine), runs the
benches in a child process (its own process group, killed when the worker is interrupted) and
tells the result. A trial has no wall-clock limit: it ends when its simulations end, each bounded
by its deck (a transient of fixed stop time and maximum step, an AC sweep of fixed points,
ngspice's own step and iteration limits); its ngspice runs are called with timeout=None. A trial
whose ngspice fails, or whose child process dies before it sends a result, is told FAIL with
the reason in the user attribute `fail_reason`; a worker that dies leaves its trial RUNNING
without heartbeat, and the next run fails it as stale and re-queues its parameters
(RetryHeartbeatStaleTrialCallback), so no trial is lost.
"""
from __future__ import annotations

import copy
import fcntl
import json
import math
import multiprocessing as mp
import os
import re
import signal
import sys
import threading
import time
from contextlib import contextmanager
from datetime import datetime, timezone
from pathlib import Path

from .pdk import EdtilError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing"

# name, keys into sizes.yaml, low, high, step (None: integer), scale from the Optuna value
# to the sizes.yaml value. Bounds from docs/hand_analysis.md (see docs/sizing.md).
PARAMS = [
    ("squarer_w", ("squarer", "w"), 0.15, 0.50, 0.01, 1.0),      # um, l stays 0.13 (§5-§7)
    ("gate_switch_w", ("gate_switch", "w"), 0.5, 2.0, 0.1, 1.0),  # um (§7 gate pole)
    ("npn_nx", ("npn_nx",), 1, 2, None, 1),                      # emitter size (§3, §7)
    ("i_hbt", ("i_hbt",), 10.0, 40.0, 1.0, 1e-6),                # uA per unit (§7, §11)
    ("i_dev", ("i_dev",), 4.0, 10.0, 0.5, 1e-6),                 # uA (§4, §11)
    ("cg_w", ("cg", "w"), 4.0, 16.0, 0.5, 1.0),                  # um, l = 1 (§5 eta, §8)
    ("cg_cascode_w", ("cg_cascode", "w"), 2.0, 8.0, 0.5, 1.0),   # um (§8)
    ("load_w", ("load", "w"), 4.0, 16.0, 0.5, 1.0),              # um, l = 0.5: R_o (§8), CMFB pole at pg (§14)
    ("load_cascode_w", ("load_cascode", "w"), 4.0, 16.0, 0.5, 1.0),  # um, l = 0.5 (§8)
    ("cap_unit", ("cap_unit",), 9.0, 13.0, 0.1, 1.0),            # um, square w = l (§8, §9, §12)
]

# f3db "worst": the lowest over the RF corners of the schematic f3db times LAYOUT_RETENTION, i.e.
# the estimated post-layout bandwidth of the corner where it is tightest
OBJECTIVES = [("eq4_fit_error", "tt", "minimize"), ("f3db", "worst", "maximize"), ("i_int", "tt", "minimize")]
WINDOW_ROWS = ("droop", "dump_time", "i_int", "i_idle", "hbt_vce_max", "hbt_vce_min")
RF_ROWS = ("conversion_gain", "eq4_fit_error", "f3db")
CORNERS = ("tt", "ss_hot", "ff_cold")
RF_CORNERS = ("tt", "ss_hot", "ff_cold")
# "smoke": a reduced trial for the test suite (rf at 3 GHz, the 0.5 GHz reference and 30 GHz,
# so that the -3 dB point lies inside the sweep, which edtil.characterise.rf_gain needs for a
# finite f3db; window at tt only): exercises the study's machinery, not the design
SMOKE_SWEEP = {"fit_f": [3e9], "amps": [0.0, 0.1], "bw_f": [0.5e9, 30e9], "bw_amp": 0.1, "mc": 0}


def _log(msg: str) -> None:
    print(f"[edtil size {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


# ---- parameters <-> sizes -----------------------------------------------------------------------
def distributions() -> dict:
    from optuna.distributions import FloatDistribution, IntDistribution
    out = {}
    for name, _, lo, hi, step, _ in PARAMS:
        out[name] = IntDistribution(lo, hi) if step is None else FloatDistribution(lo, hi, step=step)
    return out


def apply_params(sizes: dict, params: dict) -> dict:
    """A copy of `sizes` with the study's parameters (Optuna units) written in."""
    sz = copy.deepcopy(sizes)
    for name, keys, _, _, step, scale in PARAMS:
        if name not in params:
            continue
        v = params[name]
        v = int(v) if step is None else float(f"{v * scale:.6g}")
        if keys == ("cap_unit",):
            sz["cap_unit"] = dict(sz["cap_unit"], w=v, l=v)
        elif len(keys) == 2:
            sz[keys[0]] = dict(sz[keys[0]], **{keys[1]: v})
        else:
            sz[keys[0]] = v
    return sz


def params_of(sizes: dict) -> dict:
    """The study's parameters (Optuna units) of a sizes dict (to enqueue the current point)."""
    out = {}
    for name, keys, lo, hi, step, scale in PARAMS:
        v = sizes[keys[0]]
        v = v["w"] if isinstance(v, dict) else v
        v = v / scale
        if step is not None:
            v = round(round((v - lo) / step) * step + lo, 6)
        out[name] = min(max(v, lo), hi)
    return out


# ---- one trial ----------------------------------------------------------------------------------
def evaluate(sizes: dict, units: int, bits: int, form: str = "short", sim_jobs: int = 1) -> dict:
    """Figures of one sized detector: {'<row>@<corner>': value, 'area': value}."""
    from . import characterise as ch
    from .circuit import area_estimate, build
    from .pdk import corner
    det = build(units, bits, sizes=sizes)
    if form == "smoke":
        ch.SWEEPS.setdefault("sizing_smoke", SMOKE_SWEEP)
        rf_form, rcorners, wcorners, cm = "sizing_smoke", RF_CORNERS, ("tt",), False
    elif form == "short":
        rf_form, rcorners, wcorners, cm = "short", RF_CORNERS, CORNERS, True
    else:
        raise EdtilError(f"unknown trial form '{form}': short or smoke")
    figs = {}
    for c in rcorners:
        rf = ch.rf_gain(det, corner(c), rf_form, sim_jobs)
        for k in RF_ROWS:
            figs[f"{k}@{c}"] = float(rf[k])
    for c in wcorners:
        w = ch.window(det, corner(c))
        for k in WINDOW_ROWS:
            figs[f"{k}@{c}"] = float(w[k])
        if cm:
            # None when the loop is not plainly stable (conditionally stable, unstable or an
            # undecided reading): constraints() holds it infeasible
            pm = ch.cm_loop(det, corner(c))["cmfb_pm"]
            figs[f"cmfb_pm@{c}"] = None if pm is None else float(pm)
    figs["area"] = float(area_estimate(det))
    return figs


# What the layout keeps of a schematic figure, measured on the extracted ed_u2_b4 (kpex 2.5D CC,
# 16 Dec, layout with the clock routing rules; short RF bench): f3db 12.77 / 15.58 GHz at tt,
# 10.03 / 13.15 at ss_hot, 12.42 / 15.77 at ff_cold; conversion gain 434 / 447, 281 / 292 and
# 458 / 475 uA/V^2. A trial is held
# to the spec limit with its schematic figure scaled by this, so the sized cell keeps its
# margin after extraction (the emitter wiring costs most: docs/sizing.md).
LAYOUT_RETENTION = {"f3db@tt": 0.82, "f3db@ss_hot": 0.763, "f3db@ff_cold": 0.787,
                    "conversion_gain@tt": 0.97, "conversion_gain@ss_hot": 0.96,
                    "conversion_gain@ff_cold": 0.964}


def constraints(figs: dict, units: int) -> dict[str, float]:
    """{'<row>@<corner>:max|min': (value - limit)/|limit|} per limit of the spec rows the trial
    measures, the schematic figure scaled by LAYOUT_RETENTION where the layout is known to cost
    it; <= 0 is feasible."""
    from .spec import limits, load_spec
    out = {}
    for row in load_spec()["rows"]:
        lo, hi = limits(row, units)
        keys = ["area"] if row["id"] == "area" else [k for k in figs if k.split("@")[0] == row["id"]]
        for k in keys:
            v = figs[k]
            if v is not None and math.isfinite(v):
                v = v * LAYOUT_RETENTION.get(k, 1.0)
            if v is None or not math.isfinite(v):
                v = 1e9 if hi is not None else -1e9
            if hi is not None:
                out[f"{k}:max"] = (v - hi) / abs(hi)
            if row["id"] == "droop" and hi is not None:
                # the row names a magnitude: a negative droop (output speeding up over the
                # window, seen down to -56 % at ss_hot) is held to the same limit
                out[f"{k}:abs"] = (abs(v) - hi) / abs(hi)
            if lo is not None:
                out[f"{k}:min"] = (lo - v) / abs(lo)
    return out


def objectives(figs: dict) -> list[float]:
    vals = []
    for row, c, _ in OBJECTIVES:
        if c == "worst":
            got = [figs[k] * LAYOUT_RETENTION.get(k, 1.0) for k in figs if k.split("@")[0] == row]
            v = min(got) if got else None
        else:
            v = figs.get(f"{row}@{c}")
        if v is None or not math.isfinite(v):
            raise EdtilError(f"objective {row} at {c} not measured ({v})")
        vals.append(float(v))
    return vals


def _child(conn, sizes, units, bits, form, sim_jobs):
    os.setpgrp()   # own process group: ngspice runs die with it when the worker is interrupted
    try:
        from . import sim
        sim.no_wall_clock_limit()     # this process lives for one trial: bounded by its decks only
        conn.send(("ok", evaluate(sizes, units, bits, form, sim_jobs)))
    except BaseException as exc:   # noqa: BLE001 - the reason travels back to the worker
        conn.send(("err", f"{type(exc).__name__}: {exc}"))
    finally:
        conn.close()


_CHILD = {"pid": None}


def _kill_child():
    pid = _CHILD["pid"]
    if pid:
        try:
            os.killpg(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass


def run_trial(sizes, units, bits, form, sim_jobs) -> tuple[str, object]:
    """Evaluate in a child process; ('ok', figs) or ('err', reason). There is no wall-clock
    limit: the call returns when the child sends its result, or with 'err' when the pipe
    closes without one (the child died)."""
    ctx = mp.get_context("spawn")
    recv, send = ctx.Pipe(duplex=False)
    p = ctx.Process(target=_child, args=(send, sizes, units, bits, form, sim_jobs))
    p.start()
    _CHILD["pid"] = p.pid
    send.close()
    try:
        try:
            status, payload = recv.recv()
        except EOFError:
            _kill_child()          # ngspice runs the dead child may have left in its group
            p.join()
            status, payload = "err", f"trial process died (exit {p.exitcode})"
        p.join()
        return status, payload
    finally:
        _CHILD["pid"] = None
        recv.close()


# ---- storage, study ---------------------------------------------------------------------------
def storage_url(study_name: str, storage: str | None, out: Path = SIZING) -> str:
    if storage:
        return storage
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{out / (study_name + '.db')}"


def make_storage(url: str, heartbeat: int = 10, grace: int = 40):
    import optuna
    kw = {"connect_args": {"timeout": 120}} if url.startswith("sqlite") else {}
    return optuna.storages.RDBStorage(
        url, engine_kwargs=kw, heartbeat_interval=heartbeat, grace_period=grace,
        heartbeat_stale_trial_callback=optuna.storages.RetryHeartbeatStaleTrialCallback(max_retry=2))


def make_sampler(kind: str, seed: int | None):
    import optuna
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=12)
    if kind == "nsga2":
        return optuna.samplers.NSGAIISampler(seed=seed, population_size=16)
    raise EdtilError(f"unknown sampler '{kind}': tpe or nsga2")


def open_study(name: str, url: str, sampler_kind: str = "tpe", seed: int | None = None):
    import warnings
    import optuna
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    warnings.filterwarnings("ignore", message="Heartbeat of storage is supposed")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.create_study(study_name=name, storage=make_storage(url), sampler=make_sampler(sampler_kind, seed),
                               directions=[d for _, _, d in OBJECTIVES], load_if_exists=True)


def counts(study) -> dict:
    """Trials by kind. 'done' counts finished trials that hold a result or a recorded failure;
    a FAIL without `fail_reason` is a stale (killed) trial, re-queued as WAITING."""
    from optuna.trial import TrialState
    c = {"complete": 0, "failed": 0, "pruned": 0, "running": 0, "waiting": 0, "stale": 0}
    for t in study.get_trials(deepcopy=False):
        if t.state == TrialState.COMPLETE:
            c["complete"] += 1
        elif t.state == TrialState.PRUNED:
            c["pruned"] += 1
        elif t.state == TrialState.FAIL:
            c["failed" if "fail_reason" in t.user_attrs else "stale"] += 1
        elif t.state == TrialState.RUNNING:
            c["running"] += 1
        elif t.state == TrialState.WAITING:
            c["waiting"] += 1
    c["done"] = c["complete"] + c["failed"] + c["pruned"]
    return c


@contextmanager
def _lock(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _heartbeat(storage, trial_id, stop: threading.Event, every: float):
    while not stop.wait(every):
        try:
            storage.record_heartbeat(trial_id)
        except Exception:   # noqa: BLE001 - a missed beat only risks a retry
            pass


def worker(cfg: dict, index: int) -> None:
    """One worker process: ask, evaluate, tell, until the study holds cfg['trials'] trials."""
    import optuna
    from optuna.trial import TrialState
    from .circuit import load_sizes
    seed = None if cfg["seed"] is None else cfg["seed"] + index
    study = open_study(cfg["study"], cfg["url"], cfg["sampler"], seed)
    current = {"trial": None}

    def on_signal(signum, _frame):
        # interrupted: end the benches, fail the trial without a fail_reason (so it does not
        # count as done) and queue its parameters again: the next run picks them up first
        _kill_child()
        t = current["trial"]
        if t is not None:
            try:
                t.set_user_attr("interrupted", signal.Signals(signum).name)
                study.tell(t, state=TrialState.FAIL)
                study.enqueue_trial(t.params, user_attrs={"retry_of": t.number})
            except Exception as exc:   # noqa: BLE001 - already told, or storage gone: heartbeat covers it
                _log(f"trial {t.number}: could not re-queue after {signal.Signals(signum).name}: {exc}")
        os._exit(128 + signum)
    signal.signal(signal.SIGTERM, on_signal)
    signal.signal(signal.SIGINT, on_signal)
    storage = study._storage
    base = load_sizes(Path(cfg["sizes"]))
    dists = distributions()
    while True:
        with _lock(Path(cfg["lock"])):
            optuna.storages.fail_stale_trials(study)
            c = counts(study)
            if c["waiting"] == 0 and c["done"] + c["running"] >= cfg["trials"]:
                return
            trial = study.ask(dists)
            current["trial"] = trial
        stop = threading.Event()
        hb = threading.Thread(target=_heartbeat, args=(storage, trial._trial_id, stop, 5.0), daemon=True)
        hb.start()
        t0 = time.time()
        sizes = apply_params(base, trial.params)
        status, payload = run_trial(sizes, cfg["units"], cfg["bits"], cfg["form"], cfg["sim_jobs"])
        stop.set()
        trial.set_user_attr("wall_s", round(time.time() - t0, 2))
        trial.set_user_attr("worker", index)
        if status == "ok":
            figs = payload
            trial.set_user_attr("figures", figs)
            cons = constraints(figs, cfg["units"])
            for key, val in cons.items():
                trial.set_constraint(key, val)
            worst = max(cons, key=cons.get)
            try:
                vals = objectives(figs)
            except EdtilError as exc:
                trial.set_user_attr("fail_reason", str(exc))
                study.tell(trial, state=TrialState.FAIL)
                current["trial"] = None
                _log(f"trial {trial.number} FAILED: {exc}")
                continue
            study.tell(trial, vals)
            current["trial"] = None
            feas = "feasible" if cons[worst] <= 0 else f"infeasible (worst {worst} {cons[worst]:+.2f})"
            _log(f"trial {trial.number} done in {time.time() - t0:.0f} s: fit {vals[0]:.2f} %, "
                 f"f3db {vals[1]:.2f} GHz, i_int {vals[2]:.1f} uA, {feas}")
        else:
            reason = str(payload).splitlines()[0][:500]
            trial.set_user_attr("fail_reason", reason)
            study.tell(trial, state=TrialState.FAIL)
            current["trial"] = None
            _log(f"trial {trial.number} FAILED ({status}): {reason}")


# ---- results ------------------------------------------------------------------------------------
def feasible_trials(study) -> list:
    from optuna.trial import TrialState
    units = study.user_attrs.get("units", 2)

    def ok(t):
        # recomputed from the stored figures, so the rule in force here decides (a trial told
        # under an older constraint set is judged by the current one)
        figs = t.user_attrs.get("figures")
        cons = constraints(figs, units) if figs else t.constraints
        return bool(cons) and max(cons.values()) <= 0
    return [t for t in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)) if ok(t)]


def pareto(trials: list) -> list:
    sign = [1 if d == "minimize" else -1 for _, _, d in OBJECTIVES]

    def dominates(a, b):
        va = [s * v for s, v in zip(sign, a.values)]
        vb = [s * v for s, v in zip(sign, b.values)]
        return all(x <= y for x, y in zip(va, vb)) and any(x < y for x, y in zip(va, vb))
    return [t for t in trials if not any(dominates(o, t) for o in trials if o is not t)]


def choose(front: list):
    """The knee of the feasible front: the point nearest the ideal (best value of every
    objective on the front) after scaling each objective to the front's range."""
    if not front:
        return None
    sign = [1 if d == "minimize" else -1 for _, _, d in OBJECTIVES]
    cols = list(zip(*[[s * v for s, v in zip(sign, t.values)] for t in front]))
    lo = [min(c) for c in cols]
    span = [max(c) - min(c) or 1.0 for c in cols]

    def dist(t):
        return math.sqrt(sum(((s * v - l) / sp) ** 2 for s, v, l, sp in zip(sign, t.values, lo, span)))
    return min(front, key=lambda t: (dist(t), t.number))


def summary(study) -> str:
    c = counts(study)
    feas = feasible_trials(study)
    s = (f"{c['done']} trials done ({c['complete']} complete, {c['failed']} failed, {c['pruned']} pruned), "
         f"{c['running']} running, {len(feas)} feasible")
    if feas:
        bf = min(feas, key=lambda t: t.values[0])
        bb = max(feas, key=lambda t: t.values[1])
        bi = min(feas, key=lambda t: t.values[2])
        s += (f"; best feasible: fit {bf.values[0]:.2f} % (#{bf.number}), f3db {bb.values[1]:.2f} GHz "
              f"(#{bb.number}), i_int {bi.values[2]:.1f} uA (#{bi.number})")
    return s


def pareto_plot(study, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from optuna.trial import TrialState
    done = [t for t in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))]
    feas = feasible_trials(study)
    front = pareto(feas)
    ch = choose(front)
    fig, ax = plt.subplots(figsize=(4.6, 3.2), dpi=90)
    inf = [t for t in done if t not in feas]
    ax.scatter([t.values[1] for t in inf], [t.values[0] for t in inf], s=8, c="0.75", label="infeasible")
    sc = ax.scatter([t.values[1] for t in front], [t.values[0] for t in front], s=18,
                    c=[t.values[2] for t in front], cmap="viridis", label="feasible Pareto front")
    other = [t for t in feas if t not in front]
    ax.scatter([t.values[1] for t in other], [t.values[0] for t in other], s=8, c="tab:blue", alpha=0.4,
               label="feasible")
    if ch is not None:
        ax.scatter([ch.values[1]], [ch.values[0]], s=80, facecolors="none", edgecolors="r",
                   label=f"chosen #{ch.number}")
    ref = [t for t in done if t.user_attrs.get("enqueued")]
    if ref:
        ax.scatter([ref[0].values[1]], [ref[0].values[0]], marker="x", s=40, c="k",
                   label=f"cells/sizes.yaml before (#{ref[0].number})")
    fig.colorbar(sc, ax=ax, label="i_int tt (uA)")
    ax.set_xlabel("f3db, worst corner, estimated after layout (GHz)")
    ax.set_ylabel("eq. (4) fit error tt (%)")
    ax.legend(fontsize=6, loc="best")
    ax.set_title(f"study {study.study_name}: {len(done)} complete trials", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.stem + ".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    os.replace(tmp, path)


# ---- writing the chosen point --------------------------------------------------------------------
def _fmt(v) -> str:
    """A YAML 1.1 number as the file writes them (6.5e-6 needs its dot to load as a float)."""
    if isinstance(v, int):
        return str(v)
    if v == 0 or abs(v) >= 1e-3:
        t = f"{v:.6g}"
        return t if any(ch in t for ch in ".e") else t + ".0"
    ex = 3 * math.floor(math.log10(abs(v)) / 3)          # engineering: 19.0e-6, 4.5e-6
    mant = f"{v / 10 ** ex:.4f}".rstrip("0")
    return f"{mant}0e{ex}" if mant.endswith(".") else f"{mant}e{ex}"


def write_sizes(path: Path, params: dict, provenance: str) -> None:
    """Rewrite only the lines of the sized keys and `provenance`, keeping every other line and
    every comment of the file."""
    from .circuit import load_sizes
    old = load_sizes(path)
    new = apply_params(old, params)
    lines = path.read_text().splitlines(keepends=True)
    changed = {keys[0] for _, keys, *_ in PARAMS} | {"provenance"}
    new["provenance"] = provenance
    for i, line in enumerate(lines):
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*):([ \t]*)([^#\n]*?)([ \t]*)(#.*)?(\n?)$", line)
        if not m or m.group(1) not in changed:
            continue
        key = m.group(1)
        v = new[key]
        if isinstance(v, dict):
            text = "{" + ", ".join(f"{k}: {_fmt(x)}" for k, x in v.items()) + "}"
        elif key == "provenance":
            text = json.dumps(v)
        else:
            text = _fmt(v)
        pad = m.group(4) if m.group(5) else ""
        lines[i] = f"{key}:{m.group(2) or ' '}{text}{pad}{m.group(5) or ''}{m.group(6)}"
    text = "".join(lines)
    import yaml
    check = yaml.safe_load(text)
    for k in new:
        if check.get(k) != new[k] and k != "provenance":
            raise EdtilError(f"writing {path}: key {k} did not round-trip ({check.get(k)} != {new[k]})")
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


# ---- the command -----------------------------------------------------------------------------------
def run_study(study_name: str, trials: int, jobs: int, seed: int | None, storage: str | None = None,
              units: int = 2, bits: int = 4, form: str = "short", sampler: str = "tpe",
              sim_jobs: int = 1, sizes_path: Path | None = None,
              progress_every: float = 30.0, enqueue_current: bool = True, out: Path | None = None):
    """Run (or continue) the study until it holds `trials` finished trials; returns the study.
    `out`: the folder of the SQLite storage (unless `storage` is given) and of the study's lock
    file (default build/sizing/)."""
    from .circuit import SIZES, check_size, load_sizes
    units, bits = check_size(units, bits)
    if trials < 1 or jobs < 1:
        raise EdtilError("--trials and --jobs must be at least 1")
    out = Path(out) if out is not None else SIZING
    url = storage_url(study_name, storage, out)
    sizes_path = Path(sizes_path or SIZES)
    study = open_study(study_name, url, sampler, seed)
    if enqueue_current and not study.get_trials(deepcopy=False):
        # the first trial is the committed point itself (cells/sizes.yaml): the study's reference
        study.enqueue_trial(params_of(load_sizes(sizes_path)), user_attrs={"enqueued": "cells/sizes.yaml"})
    for k, v in (("units", units), ("bits", bits), ("form", form), ("sampler", sampler)):
        prev = study.user_attrs.get(k)
        if prev is not None and prev != v:
            raise EdtilError(f"study '{study_name}' was run with {k}={prev}, not {v}: use another --study")
        study.set_user_attr(k, v)
    if seed is not None:
        study.set_user_attr("seed", seed)
    lock = out / f"{re.sub(r'[^A-Za-z0-9_.-]', '_', study_name)}.lock"
    cfg = {"study": study_name, "url": url, "trials": trials, "seed": seed, "sampler": sampler,
           "units": units, "bits": bits, "form": form, "sim_jobs": sim_jobs,
           "sizes": str(sizes_path), "lock": str(lock)}
    ctx = mp.get_context("spawn")
    t0 = time.time()
    n0 = counts(study)["done"]
    _log(f"study '{study_name}' on {url}: {n0} trials done, target {trials}, {jobs} worker(s)")
    procs: list = []

    def stop_all(*_):
        for p in procs:
            if p.is_alive():
                p.terminate()
        for p in procs:
            p.join(20)
        raise KeyboardInterrupt

    old = signal.signal(signal.SIGTERM, stop_all)
    try:
        while True:
            import optuna
            with _lock(lock):
                optuna.storages.fail_stale_trials(study)
            c = counts(study)
            if c["done"] >= trials and c["waiting"] == 0:
                break
            if c["waiting"] == 0 and c["done"] + c["running"] >= trials:
                # trials RUNNING elsewhere (another machine) or killed and not yet stale
                _log(f"{c['running']} trial(s) running elsewhere or stale; waiting for them")
                time.sleep(5)
                continue
            procs[:] = [ctx.Process(target=worker, args=(cfg, k)) for k in range(jobs)]
            for p in procs:
                p.start()
            last = time.time()
            while any(p.is_alive() for p in procs):
                for p in procs:
                    p.join(1.0)
                if time.time() - last >= progress_every:
                    last = time.time()
                    _log(summary(study))
            bad = [p.exitcode for p in procs if p.exitcode]
            if bad:
                raise EdtilError(f"sizing worker(s) exited with status {bad}")
    except KeyboardInterrupt:
        stop_all_quiet(procs)
        raise
    finally:
        signal.signal(signal.SIGTERM, old)
    dt = time.time() - t0
    n1 = counts(study)["done"]
    _log(f"{summary(study)}; {n1 - n0} trials in {dt:.0f} s"
         + (f" = {(n1 - n0) / dt * 60:.2f} trials/min" if n1 > n0 else ""))
    study.set_user_attr(f"run_{int(t0)}", {"jobs": jobs, "trials": n1 - n0, "wall_s": round(dt, 1)})
    return study


def stop_all_quiet(procs):
    for p in procs:
        if p.is_alive():
            p.terminate()
    for p in procs:
        p.join(20)


def provenance(study, trial) -> str:
    seed = study.user_attrs.get("seed")
    return (f"Optuna study '{study.study_name}' (edtil size, sampler {study.user_attrs.get('sampler')}, "
            f"seed {seed}), trial {trial.number}, {datetime.now(timezone.utc):%Y-%m-%d}")

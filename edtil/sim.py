"""Batch ngspice runner: one deck per call, run in its own folder, parallel-safe.

A bench reports scalars with control-script lines of the form
    echo "RESULT <name> $&<vector>"
and tables with `wrdata <file> ...`. run_deck returns the RESULT values.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .pdk import EdtilError, cores, pdk_root, spiceinit, tool

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)


class SimulationError(EdtilError):
    pass


@dataclass
class SimResult:
    values: dict[str, float]
    workdir: Path
    log: str
    files: dict[str, Path] = field(default_factory=dict)
    retried: str | None = None      # why the deck was run a second time (see run_deck)

    def table(self, name: str):
        """Read a wrdata file written by the bench (columns x0 y0 x1 y1 ...)."""
        import numpy as np
        return np.loadtxt(self.workdir / name, ndmin=2)


# ngspice processes allowed at once in this Python process: every bench queues its decks here,
# so the runs of all corners and benches share the machine's cores without oversubscribing them
_SLOTS = threading.BoundedSemaphore(cores())


def set_slots(n: int) -> None:
    """Run at most n ngspice processes at once (call before starting any run)."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, int(n)))


# ---- progress: decks done / total per corner of the running stage, printed every PERIOD s -------
PROGRESS_PERIOD = 30.0


class Progress:
    """Counts the decks of one stage (e.g. "ed_u2_b4 schematic long") per corner as they are
    queued and finished, and prints one line every PROGRESS_PERIOD seconds while the stage runs:
    decks done / queued per corner, elapsed time and an estimate of the time left (from the
    stage's throughput so far). A deck's corner is read from its name (every bench names its
    decks with the corner); decks of no known corner count under "-"."""

    def __init__(self, label: str, corners: list[str] | None = None, out=None):
        self.label, self.corners = label, list(corners or [])
        self.counts: dict[str, list[int]] = {c: [0, 0] for c in self.corners}
        self.t0 = time.time()
        self.lock = threading.Lock()
        self.out = out or sys.stderr
        self.stop = threading.Event()

    def corner_of(self, name: str) -> str:
        for c in sorted(self.corners, key=len, reverse=True):
            if f"_{c}_" in f"_{name}_":
                return c
        return "-"

    def add(self, name: str, done: bool) -> None:
        with self.lock:
            self.counts.setdefault(self.corner_of(name), [0, 0])[1 if not done else 0] += 1

    def line(self) -> str:
        with self.lock:
            done = sum(d for d, _ in self.counts.values())
            total = sum(t for _, t in self.counts.values())
            per = ", ".join(f"{c} {d}/{t}" for c, (d, t) in self.counts.items() if t)
        el = time.time() - self.t0
        left = (f"~{el / done * (total - done) / 60:.0f} min left (estimate)" if done and total > done
                else "waiting for the first deck" if total else "running")
        return (f"[edtil {time.strftime('%H:%M:%S')}] {self.label}: "
                + (f"{per}; decks {done}/{total}, " if total else "")
                + f"{el / 60:.1f} min elapsed, {left}")

    def _loop(self) -> None:
        while not self.stop.wait(PROGRESS_PERIOD):
            print(self.line(), file=self.out, flush=True)


_PROGRESS: list[Progress] = []


@contextmanager
def progress(label: str, corners: list[str] | None = None):
    """Within the block, every deck run counts in a Progress printed every PROGRESS_PERIOD s
    (stages may nest: the innermost counts)."""
    p = Progress(label, corners)
    _PROGRESS.append(p)
    th = threading.Thread(target=p._loop, daemon=True)
    th.start()
    try:
        yield p
    finally:
        p.stop.set()
        _PROGRESS.remove(p)
        with p.lock:
            n = sum(d for d, _ in p.counts.values())
        print(f"[edtil {time.strftime('%H:%M:%S')}] {label}: {n} decks in "
              f"{(time.time() - p.t0) / 60:.1f} min", file=p.out, flush=True)


def _count(name: str, done: bool) -> None:
    if _PROGRESS:
        _PROGRESS[-1].add(name, done)


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


# whether run_deck holds ngspice to its wall-clock `timeout` in this process (no_wall_clock_limit)
_WALL_CLOCK = True


def no_wall_clock_limit() -> None:
    """From now on in this process, every ngspice run ends only when ngspice ends, whatever
    timeout its caller passes: each deck is bounded by itself (a transient of fixed stop time and
    maximum step, an AC sweep of fixed points, ngspice's own step and iteration limits). Called
    by a sizing trial's child process (edtil.sizing), whose trials are bounded by count only."""
    global _WALL_CLOCK
    _WALL_CLOCK = False


def run_deck(deck: str, name: str = "deck", workdir: Path | None = None,
             timeout: float | None = 600.0, keep: bool = False) -> SimResult:
    """Run one ngspice deck in batch mode and parse its RESULT lines. `timeout` in seconds;
    None (or after no_wall_clock_limit()): no wall-clock limit (the run ends when ngspice ends).

    Raises SimulationError with a one-line message on a failed or non-converging run.
    """
    ngspice = tool("ngspice")
    if not _WALL_CLOCK:
        timeout = None
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix=f"edtil_{name}_")) if own else Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    # the kit's spiceinit, plus one model-evaluation thread per deck: ngspice's default (2
    # OpenMP threads) costs 1.45x the CPU for a 1.3x speed-up (measured on the train bench);
    # edtil runs decks side by side instead
    (wd / ".spiceinit").write_text(Path(spiceinit()).read_text() + "\nset num_threads=1\n")
    (wd / f"{name}.cir").write_text(deck)
    _count(name, done=False)
    try:
        with _SLOTS:
            proc = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=wd, env=_env(),
                                  capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout:.0f} s on bench '{name}' ({wd})") from None
    finally:
        _count(name, done=True)
    log = proc.stdout + proc.stderr
    (wd / f"{name}.log").write_text(log)
    values: dict[str, float] = {}
    for key, val in _RESULT.findall(log):
        try:
            values[key] = float(val)
        except ValueError:
            values[key] = float("nan")
    bad = [l for l in log.splitlines()
           if re.search(r"timestep too small|singular matrix|no convergence|simulation\(s\) aborted|"
                        r"could not find|unknown subckt|Error on line|fatal", l, re.I)]
    if proc.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit status {proc.returncode}"
        retry = _retry_plan(deck, first, name, wd, timeout)
        if retry is not None:
            suffix, variant, why = retry
            res = run_deck(variant, name=name + suffix, workdir=None if own else wd / suffix.strip("_"),
                           timeout=timeout, keep=keep)
            res.retried = f"{why} after: {first}" + (f"; then {res.retried}" if res.retried else "")
            if own and not keep:
                shutil.rmtree(wd, ignore_errors=True)
            return res
        if own and not keep:
            keep = True  # leave the failed run's folder for inspection
        raise SimulationError(f"ngspice failed on bench '{name}': {first} (log: {wd / (name + '.log')})")
    res = SimResult(values, wd, log)
    if own and not keep:
        shutil.rmtree(wd, ignore_errors=True)
    return res


OP_NODESET = "* edtil: node voltages of the DC operating point as start values"


def _before_end(deck: str, line: str) -> str:
    return re.sub(r"^\.end\s*$", line + "\n.end", deck, count=1, flags=re.M)


def _retry_plan(deck: str, first: str, name: str, wd: Path, timeout: float | None):
    """How a failed deck is run once more, as (name suffix, deck, why), or None. Each way is
    taken at most once per deck; what a retry changes is said in SimResult.retried.

    - the transient's initial operating point diverged (NaN) where the plain `op` of the same
      deck converges (seen on extracted views, every block on at t = 0): start the transient
      from that op's node voltages as .nodeset (a start guess only: the operating point found
      is the circuit's);
    - still no operating point: find it by source stepping;
    - the npn13G2 (VBIC, self-heating) can stall the trapezoidal rule on a switching edge of a
      mismatched die (kit notes): Gear integration (pulse-train '1' level within 0.25 % of the
      trapezoidal run, measured)."""
    if re.search(r"op failed", first, re.I):
        if OP_NODESET not in deck:
            return "_opns", _with_op_nodesets(deck, name, wd, timeout), "nodesets from a DC operating point"
        if not re.search(r"^\.option noopiter", deck, re.M):
            return ("_srcstep", _before_end(deck, ".option noopiter gminsteps=0"),
                    "source stepping for the operating point")
    if re.search(r"timestep too small", first, re.I) and not re.search(r"^\.option method=gear", deck, re.M):
        return "_gear", _before_end(deck, ".option method=gear"), "Gear integration"
    return None


def _with_op_nodesets(deck: str, name: str, wd: Path, timeout: float | None) -> str:
    """The deck with `.nodeset` lines holding every named node's voltage from an `op` of the same
    circuit (its control block replaced by `op`); the deck unchanged if that op fails too."""
    # (the marker keeps a failing op from being retried this way in turn)
    op = re.sub(r"^\.control\b.*?^\.endc\b", OP_NODESET + " (this op)\n.control\nop\nprint all\n.endc",
                deck, flags=re.S | re.M)
    try:
        r = run_deck(op, name=name + "_op", workdir=wd / "op", timeout=timeout)
    except SimulationError:
        return deck + "\n" + OP_NODESET + " (op failed)\n"
    nodes = [(n, v) for n, v in re.findall(r"^(\S+) = (\S+)$", r.log, re.M)
             if re.fullmatch(r"[a-z_][\w.]*", n)]
    lines = [".nodeset " + " ".join(f"v({n})={float(v):.6g}" for n, v in nodes[k:k + 40])
             for k in range(0, len(nodes), 40)]
    return re.sub(r"^\.control\b", lambda m: "\n".join([OP_NODESET] + lines + [m.group(0)]), deck,
                  count=1, flags=re.M)


def run_many(decks: list[tuple[str, str]], jobs: int | None = None, timeout: float | None = 600.0,
             workroot: Path | None = None) -> list[SimResult | SimulationError]:
    """Run several (name, deck) pairs in parallel (at most `jobs` at once here, and never more
    than the process-wide slots of set_slots); a failed run is returned as its error."""
    jobs = jobs or len(decks) or 1

    def one(item):
        name, deck = item
        wd = None if workroot is None else Path(workroot) / name
        try:
            return run_deck(deck, name=name, workdir=wd, timeout=timeout)
        except SimulationError as exc:
            return exc

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, decks))


def lib_lines(libs: list[tuple[str, str]]) -> str:
    return "\n".join(f".lib {f} {s}" for f, s in libs)

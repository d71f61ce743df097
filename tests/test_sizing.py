"""`edtil size`: a short Optuna study (smoke-form trials) that resumes after an interruption
and goes on past a failing trial, with 2 workers (2 ngspice runs at a time): 177-216 s per
study test in two runs on 2 cores (taskset -c 3,4, shared machine, 17 Dec). Every
study here keeps its storage and lock file in the test's own tmp folder (--out), and nothing
here is bounded by wall-clock time: the studies end after their counted trials."""
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import optuna
import pytest
from conftest import needs_sim, source_copy

from edtil import sizing
from edtil.circuit import load_sizes
from planted import crash_trial

ROOT = Path(__file__).resolve().parent.parent


def _study(url, name):
    return optuna.load_study(study_name=name, storage=sizing.make_storage(url))


class _DieOnLoad:
    """Unpickled in a trial's child process: the child exits (status 3) before it sends a result."""
    def __reduce__(self):
        return (os._exit, (3,))


def test_trial_errors_are_err_and_need_no_clock():
    # the child reports its own error ...
    status, reason = sizing.run_trial(load_sizes(), 2, 4, "no-such-form", 1)
    assert status == "err" and "unknown trial form 'no-such-form'" in reason, reason
    # ... and a child that dies without a result is an error, not a time-out
    status, reason = sizing.run_trial(_DieOnLoad(), 2, 4, "smoke", 1)
    assert (status, reason) == ("err", "trial process died (exit 3)")


def test_trial_runs_ngspice_without_wall_clock_limit(monkeypatch):
    """What a trial's child process does first (edtil.sim.no_wall_clock_limit, called in
    sizing._child): every ngspice run, whatever timeout the bench passes, is started with
    timeout=None. Checked in a fresh process with a recording stand-in for ngspice's
    subprocess call (no ngspice runs)."""
    code = (
        "import types\n"
        "from edtil import sim\n"
        "seen = []\n"
        "def rec(args, timeout=None, **kw):\n"
        "    seen.append(timeout)\n"
        "    return types.SimpleNamespace(returncode=0, stdout='RESULT x 1', stderr='')\n"
        "sim.subprocess = types.SimpleNamespace(run=rec, TimeoutExpired=TimeoutError)\n"
        "sim.run_deck('* deck', name='a', timeout=600.0)\n"
        "sim.no_wall_clock_limit()\n"
        "sim.run_deck('* deck', name='b', timeout=600.0)\n"
        "sim.run_many([('c', '* c')], jobs=1, timeout=3600)\n"
        "print(seen)\n")
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "[600.0, None, None]", r.stdout
    assert "sim.no_wall_clock_limit()" in (ROOT / "edtil" / "sizing.py").read_text()


def test_params_round_trip_and_write(tmp_path):
    base = load_sizes()
    p = sizing.params_of(base)
    assert sizing.apply_params(base, p) == base       # the committed point lies on the grid
    src = ROOT / "cells" / "sizes.yaml"
    dst = tmp_path / "sizes.yaml"
    dst.write_text(src.read_text())
    p2 = dict(p, squarer_w=0.2, npn_nx=2, i_hbt=25.0, cap_unit=10.5)
    sizing.write_sizes(dst, p2, "Optuna study 'x', seed 3, trial 17")
    new = load_sizes(dst)
    assert new["squarer"] == {"w": 0.2, "l": base["squarer"]["l"]}
    assert new["npn_nx"] == 2 and new["i_hbt"] == pytest.approx(25e-6)
    assert new["cap_unit"] == {"w": 10.5, "l": 10.5}
    assert "seed 3, trial 17" in new["provenance"]
    # every other key and every comment line is kept
    assert {k: v for k, v in new.items() if k not in ("squarer", "npn_nx", "i_hbt", "cap_unit", "provenance")} == \
        {k: v for k, v in base.items() if k not in ("squarer", "npn_nx", "i_hbt", "cap_unit", "provenance")}
    old_comments = [l for l in src.read_text().splitlines() if l.lstrip().startswith("#")]
    assert old_comments == [l for l in dst.read_text().splitlines() if l.lstrip().startswith("#")]


@needs_sim
def test_study_resumes_and_survives_a_failing_trial(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    kw = dict(storage=url, form="smoke", sim_jobs=1, progress_every=1e9, out=tmp_path)
    t0 = time.time()
    sizing.run_study("t_resume", trials=2, jobs=2, seed=3, **kw)
    assert sizing.counts(_study(url, "t_resume"))["done"] == 2
    # rerun to 4 on the same storage, from a copy of the source tree in which trial 2 gets an
    # impossible squarer length (tests/planted/crash_trial.py, a deliberate test bug): the
    # study continues, records the crash and does not stop
    tree = source_copy(tmp_path / "tree")
    crash_trial.plant(tree)
    r = subprocess.run([sys.executable, "-m", "edtil.cli", "size", "--study", "t_resume", "--storage", url,
                        "--trials", "4", "--jobs", "2", "--seed", "3", "--form", "smoke", "--sim-jobs", "1",
                        "--out", str(tmp_path)], cwd=tree, capture_output=True, text=True)
    # exit 1 only says that no trial is feasible (smoke trials: f3db from 0.5 and 30 GHz only)
    assert r.returncode in (0, 1) and "error" not in r.stderr, r.stdout + r.stderr
    st = _study(url, "t_resume")
    c = sizing.counts(st)
    assert c["done"] == 4 and c["failed"] == 1 and c["complete"] == 3, c
    bad = st.trials[2]
    assert bad.state == optuna.trial.TrialState.FAIL
    assert bad.user_attrs.get("planted") == "squarer l = -1 um", "the copy with the planted bug did not run"
    assert "ngspice" in bad.user_attrs["fail_reason"]
    assert all(t.state == optuna.trial.TrialState.COMPLETE for t in st.trials if t.number != 2)
    # a complete trial carries the figures, its objectives and the named constraints
    t = st.trials[3]
    assert len(t.values) == 3 and "droop@tt:max" in t.constraints and "area" in t.user_attrs["figures"]
    print(f"resume + failing trial: {time.time() - t0:.0f} s")


@needs_sim
def test_interrupted_study_loses_no_trial(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    cmd = [sys.executable, "-m", "edtil.cli", "size", "--study", "t_kill", "--storage", url,
           "--trials", "3", "--jobs", "2", "--seed", "5", "--form", "smoke", "--out", str(tmp_path)]
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines: list[str] = []
    reader = threading.Thread(target=lambda: lines.extend(proc.stdout), daemon=True)
    reader.start()
    seen_running = False
    try:
        # interrupt while trials are running; on a loaded 2-core CI machine the study can take
        # minutes to start (a 120 s wait once interrupted it before it existed), so the wait
        # has no clock: it ends when a trial runs or when the study (3 trials) has ended. The
        # storage is opened here only after the study's first log line says it is open, so this
        # test never creates the SQLite schema alongside it; a failure prints the study's output
        # (once in CI on 17 Dec the study ended within seconds without a trial; its output was
        # not kept)
        while proc.poll() is None:
            time.sleep(1)
            if not any("trials done, target" in ln for ln in list(lines)):
                continue
            if sizing.counts(_study(url, "t_kill"))["running"] >= 1:
                seen_running = True
                time.sleep(3)
                break
        if not seen_running:
            proc.kill()
        else:
            proc.send_signal(signal.SIGTERM)
        proc.wait()
        reader.join()
        out = "".join(lines)
        assert seen_running, f"the study ended before a trial was seen running (exit {proc.poll()}):\n{out}"
    finally:
        if proc.poll() is None:
            proc.kill()
    st = _study(url, "t_kill")
    c = sizing.counts(st)
    assert c["running"] == 0, out
    assert c["waiting"] >= 1, out                # the interrupted trials are queued again
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    # exit 1 only says that no trial is feasible (smoke trials: f3db from 0.5 and 30 GHz only)
    assert r.returncode in (0, 1) and "error" not in r.stderr, r.stdout + r.stderr
    c = sizing.counts(_study(url, "t_kill"))
    assert c["done"] == 3 and c["complete"] == 3 and c["waiting"] == 0 and c["running"] == 0, c

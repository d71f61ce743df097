"""Records of measured evidence tied to the inputs they were made from.

A figure is only as good as the sources that produced it. `inputs_hash` is a digest of every
file that decides a figure or a verdict of a sign-off report (SOURCES below). A committed
report (docs/signoff/) carries the digest it was made from; while the tree's digest differs,
the report is stale and the unmet list (edtil.unmet) counts its rows as not measured. A record (`save`) stores that digest and the digest of the
netlist it simulated; `load` returns it only while both still hold, so a stage of `edtil
signoff` whose inputs did not change is not simulated twice and a stale one never counts.
"""
from __future__ import annotations

import hashlib
import json
import os
import time
from pathlib import Path

from .pdk import EdtilError

ROOT = Path(__file__).resolve().parent.parent

# The files that decide a figure or a verdict of a sign-off report: the sizes, the specification,
# the benches and stimuli, the pinned packages, and the code that writes the netlists, draws the
# layout, runs the kit's DRC/LVS and the extraction, names the corners (temperature, supply, model
# sections), runs ngspice, turns its output into figures and judges them. Left out, because they
# only print or write what was decided: the CLI, the report and datasheet writers, the plots, the
# unmet list, the planted faults (re-run by every `make test`), the sizer and the device facts.
SOURCES = ("cells/sizes.yaml", "spec", "benches", "tests/cases", "requirements.txt", "requirements-pex.txt",
           "edtil/circuit.py", "edtil/netlist.py", "edtil/bench.py", "edtil/netquery.py",
           "edtil/characterise.py", "edtil/loop.py", "edtil/stimuli.py", "edtil/spec.py", "edtil/pdk.py", "edtil/sim.py",
           "edtil/check.py", "edtil/build.py", "edtil/verify.py", "edtil/pex.py", "edtil/layout",
           "edtil/views", "edtil/model_check.py", "edtil/signoff.py", "edtil/family.py",
           "edtil/evidence.py")


def _files(root: Path):
    for s in SOURCES:
        if not (root / s).exists():
            raise EdtilError(f"{root / s} not found: it is a source of the inputs digest "
                             f"(edtil.evidence.SOURCES); restore it from git")
        p = root / s
        if p.is_file():
            yield p
        elif p.is_dir():
            yield from sorted(f for f in p.rglob("*") if f.is_file() and "__pycache__" not in f.parts)


def inputs_hash(root: Path = ROOT) -> str:
    h = hashlib.sha256()
    for f in _files(root):
        h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def text_hash(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def key(**parts) -> dict:
    """What a record must match to be reused: the inputs digest plus the given parts."""
    return {"inputs": inputs_hash(), **parts}


def load(path: Path, want: dict) -> dict | None:
    """The record at `path` if every entry of `want` matches it, else None."""
    if not path.is_file():
        return None
    try:
        rec = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    return rec if all(rec.get("key", {}).get(k) == v for k, v in want.items()) else None


def save(path: Path, want: dict, data: dict) -> dict:
    rec = {"key": want, "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), **data}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1, default=float))
    os.replace(tmp, path)
    return rec

"""Verilog-A model against the transistor-level detector on the pulse-train stimuli."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

from . import bench, stimuli
from .characterise import CASES, bitsrc
from .circuit import Detector, operating_code
from .pdk import EdtilError, corner as get_corner, tool
from .sim import run_deck


def compile_va(va: Path) -> Path:
    openvaf = tool("openvaf")
    p = subprocess.run([openvaf, str(va)], cwd=va.parent, capture_output=True, text=True)
    out = (p.stdout + p.stderr)
    if p.returncode != 0 or "error" in out.lower():
        raise EdtilError(f"openvaf failed on {va}: {out.strip().splitlines()[-1] if out.strip() else p.returncode}")
    if "warn" in out.lower():
        raise EdtilError(f"openvaf warned on {va}: {out.strip().splitlines()[0]}")
    return va.with_suffix(".osdi")


def model_bits(det: Detector, osdi: Path, case: str, params: str = "", casedir: Path = CASES) -> np.ndarray:
    cs = stimuli.get_case(case)
    nb = len(cs.bits)
    code = operating_code(det)
    reads = "\n".join(f"meas tran vb{k} find vo at={k * stimuli.T_BIT + stimuli.T_READ:.6g}\n"
                      f'echo "RESULT vbit{k} $&vb{k}"' for k in range(nb))
    c = get_corner("tt")
    vals = bench.common(det, c)
    vals.update(case=case, casedir=str(casedir), osdi=str(osdi), params=params, reads=reads,
                bitsrc=bitsrc(det, code), tstop=f"{nb * stimuli.T_BIT:.6g}",
                tread=f"{stimuli.T_READ * 1e9:g} ns")
    deck = bench.fill((bench.BENCHES / "va_train.cir").read_text(), vals)
    r = run_deck(deck, name=f"va_{det.name}_{case}")
    return np.array([r.values[f"vbit{k}"] for k in range(nb)])

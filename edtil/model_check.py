"""Verilog-A model against the transistor-level detector on the pulse-train stimuli."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

from . import bench, stimuli
from .characterise import CASES, bit_reads, bitsrc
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
    c = get_corner("tt")
    vals = bench.common(det, c)
    vals.update(case=case, casedir=str(casedir), osdi=str(osdi), params=params, reads=bit_reads(nb),
                bitsrc=bitsrc(det, code), tstop=f"{nb * stimuli.T_BIT:.6g}",
                tread=f"{stimuli.T_READ * 1e9:g} ns")
    deck = bench.fill((bench.BENCHES / "va_train.cir").read_text(), vals)
    r = run_deck(deck, name=f"va_{det.name}_{case}")
    return np.array([r.values[f"vbit{k}"] for k in range(nb)])


VALIDATION_CASES = ["train_11001_a100m_n20", "train_11001_a200m_n20", "train_11001_a300m_n40", "quiet_5bit"]


def validate(det: Detector, out_dir: Path, cases=VALIDATION_CASES, corner: str = "tt", jobs: int = 4,
             netlist: str | None = None) -> dict:
    """Characterise the integrator gain, write and compile <cell>.va, run model and circuit on
    every stimulus case and compare the end-of-window outputs. With `netlist` (the extracted
    view) the circuit, and so the characterisation, is that netlist."""
    from concurrent.futures import ThreadPoolExecutor

    from . import characterise as ch
    from .views import verilog_a
    c = get_corner(corner)
    out_dir.mkdir(parents=True, exist_ok=True)
    # every case once: the calibration windows, the zero-input train and the validation cases
    todo = list(dict.fromkeys(list(ch.CALIB_CASES) + [ch.ZERO_CASE] + list(cases)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fc = dict(zip(todo, pool.map(lambda k: ch.train(det, c, k, netlist), todo)))
    first = {k: fc[k]["_train"]["v_bits_mV"][0] * 1e-3 for k in todo}
    gain = ch.integrator_fit(det, corner, [first[k] for k in ch.CALIB_CASES], first[ch.ZERO_CASE])
    circ = {k: np.array(fc[k]["_train"]["v_bits_mV"]) * 1e-3 for k in cases}
    va = verilog_a.write(det, out_dir, gain, view="extracted" if netlist else "schematic")
    osdi = compile_va(va)
    beta = verilog_a.characterised_beta(det, gain)
    cap = det.c_int(gain["code"])
    ref_one = None
    rows = []
    for k in cases:
        cs = stimuli.get_case(k)
        vm = model_bits(det, osdi, k)
        vc = circ[k]
        ones = np.array([b == "1" for b in cs.bits])
        e = stimuli.bit_energy(cs.amp, cs.npulses, cs.fc) if cs.amp else 0.0
        v1 = beta * e / (2 * cap)          # the signal's full scale (offset not included)
        rows.append({"case": k, "v_circuit_mV": (vc * 1e3).tolist(), "v_model_mV": (vm * 1e3).tolist(),
                     "ones": ones.tolist(), "v1_model": v1})
        if ones.any() and (ref_one is None or v1 > ref_one):
            ref_one = v1
    for r in rows:
        fs = r["v1_model"] if r["v1_model"] > 0 else ref_one
        vc, vm = np.array(r["v_circuit_mV"]) * 1e-3, np.array(r["v_model_mV"]) * 1e-3
        r["full_scale_mV"] = fs * 1e3
        r["error_pct"] = float(np.max(np.abs(vm - vc)) / fs * 100)
        vth = fs / 2
        bits = stimuli.get_case(r["case"]).bits
        r["decoded_circuit"] = "".join("1" if v > vth else "0" for v in vc)
        r["decoded_model"] = "".join("1" if v > vth else "0" for v in vm)
        r["pattern"] = bits
    result = {"cell": det.name, "corner": corner, "view": "pex" if netlist else "schematic",
              "K": gain["K"], "beta_model": beta, "vk": gain["vk"], "ioff": gain["ioff"],
              "v_zero_mV": gain["v_zero_mV"],
              "c_nominal": cap, "va": str(va), "rows": rows}
    import json
    (out_dir / "model.json").write_text(json.dumps(result, indent=1))
    return result


def validate_corners(det: Detector, out: Path, corners=("tt",), netlist: str | None = None,
                     jobs: int = 4) -> tuple[dict, dict]:
    """validate() at every corner (the size's view in `out` is the tt model; other corners, and
    the extracted view, are characterised and compared in folders of their own) and, with
    `netlist`, once more on the extracted view at tt. Writes out/model_corners.json
    {label: {case: error %}} and returns it with the full results per label."""
    import json
    summary, full = {}, {}
    todo = [(c, None) for c in corners] + ([("tt", netlist)] if netlist else [])
    for c, nl in todo:
        label = f"{c} (extracted)" if nl else c
        sub = out if (c == "tt" and nl is None) else out / ("model_pex" if nl else f"model_{c}")
        res = validate(det, sub, corner=c, jobs=jobs, netlist=nl)
        full[label] = res
        summary[label] = {r["case"]: r["error_pct"] for r in res["rows"]}
    (out / "model_corners.json").write_text(json.dumps(summary, indent=1))
    return summary, full

"""The CMFB's inner loop, measured for docs/hand_analysis.md §14 (analysis only: no figure of the
spec is read from here, and nothing here is in the sign-off's inputs digest).

    python -m edtil.inner [--corner tt] [--extra 'CWI vcm 0 10p'] ed_u2_b4 ed_u4_b6 ...

For each size (schematic netlist, benches/cm_inner.cir): the loop through the CMFB reference gate
with the outer loop held, by double injection; prints the most negative real part of T_in (a
positive feedback of that size where T_in's angle is near 180 deg), the frequency there, the
encirclements of -1 by T_in (negative: poles of the outer-loop-opened network in the right half
plane), and at that frequency the couplings of the output common mode onto the reference net,
pcas and vcn and the forward gain from the reference gate to the output common mode. `--extra`
adds elements inside the block (what-if capacitors of the analysis; never a design)."""
from __future__ import annotations

import argparse
import re
import shutil
import tempfile
from pathlib import Path

import numpy as np

from . import bench, circuit, loop, netquery, pdk
from .characterise import _check, bitsrc, operating_code
from .sim import run_many


def inner_netlist(det, extra: str = "") -> tuple[str, str]:
    """The schematic netlist with the outer loop held and the double-injection probe at the
    reference gate; returns (netlist, reference net)."""
    text = bench.spice(det)
    s = netquery.cmfb_sense(text, det.name)
    b = netquery.block(text, det.name)
    tail = s.sense[0].nodes[2]
    ref = [i for i in b.instances if i.model == s.sense[0].model and i.nodes[1] == s.ref
           and i.nodes[2] == tail]
    text = netquery.break_gate(text, det.name, s.sense, "cmh")
    text = netquery.break_gate(text, det.name, ref, "cmr")
    probe = (f"RBRKP OP {s.net} 1G\nRBRKN ON {s.net} 1G\n"
             f"LHLD {s.net} cmh 1e6\nCHLD cmh 0 10\n"
             f"VLGV cmr {s.ref} dc 0 ac 1\nILGI 0 {s.ref} dc 0 ac 0\n" + extra.replace(";", "\n"))
    return netquery.insert_in_block(text, det.name, probe), s.ref


def measure(units: int, bits: int, corner: str = "tt", extra: str = "", ppd: int = 100) -> dict:
    det = circuit.build(units, bits)
    text, ref = inner_netlist(det, extra)
    code = operating_code(det)
    c = pdk.corner(corner)
    work = Path(tempfile.mkdtemp(prefix=f"edtil_inner_{det.name}_"))
    deck = bench.deck("cm_inner", det, c, netlist=text, code=code, vcmref=ref, bitsrc=bitsrc(det, code),
                      ppd=ppd, fstart="1", fstop="1e11", extra=extra or "none")
    res = _check(run_many([(f"cm_inner_{det.name}_{corner}", deck)], workroot=work), "inner loop")
    a = res[0].table("tin.txt")
    shutil.rmtree(work, ignore_errors=True)
    f, T = a[:, 0], a[:, 1] + 1j * a[:, 3]
    k = int(np.argmin(T.real))
    ny_n = None
    try:
        ny_n = loop.nyquist(f, T)["encirclements"]
    except loop.LoopReadError as exc:
        ny_n = f"undecided ({exc})"
    return {"size": det.name, "corner": corner, "extra": extra, "re_min": float(T.real[k]),
            "f_MHz": float(f[k] / 1e6), "encirclements": ny_n, "vcm_per_vocm": float(a[k, 5]),
            "pcas_per_vocm": float(a[k, 7]), "vcn_per_vocm": float(a[k, 9]), "fwd": float(a[k, 11]),
            "vcm_phase_deg": float(a[k, 13])}


def outer(units: int, bits: int, corner: str = "tt", extra: str = "") -> str:
    """The product's CMFB reading (characterise.cm_loop) on the netlist with `extra` added."""
    from . import characterise as ch
    det = circuit.build(units, bits)
    text = bench.spice(det)
    if extra:
        text = netquery.insert_in_block(text, det.name, extra.replace(";", "\n"))
    cm = ch.cm_loop(det, pdk.corner(corner), netlist=text)["_cm"]
    from .loop import canonical_pm, cross_check
    from .spec import load_spec
    if cm["verdict"] == "undecided":
        return cm["note"]
    head = (cm["note"] if cm["verdict"] != "stable" else
            f"stable: {cm['pm_crossover']:.2f} deg at {cm['ugf_MHz']:.2f} MHz, gain margin "
            f"{cm['gm_dB']:.2f} dB, {cm['encirclements']} encirclements")
    st = cm["step"]
    if st.get("zeta") is None:
        return f"{head}; step overshoot {st.get('overshoot_pct')}, no ringing"
    tol = next(r for r in load_spec()["rows"] if r["id"] == "cmfb_pm")["cross_check"]
    bad = cross_check(cm, tol)
    os_ = "none" if st.get("overshoot_pct") is None else f"{st['overshoot_pct']:.1f} %"
    return (f"{head}; step overshoot {os_}, zeta {st['zeta']:.3f}, ring "
            f"{st['f_ring_Hz'] / 1e6:.1f} MHz, canonical {canonical_pm(st['zeta']):.1f} deg "
            f"(difference {cm['pm_crossover'] - canonical_pm(st['zeta']):+.1f}); cross-check "
            f"{'agrees' if not bad else 'OUTSIDE: ' + '; '.join(bad)}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m edtil.inner", description=__doc__.splitlines()[0])
    ap.add_argument("sizes", nargs="+", help="ed_u<units>_b<bits>")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--extra", default="", help="elements added inside the block, ';'-separated")
    ap.add_argument("--outer", action="store_true", help="also the outer loop's reading with --extra")
    ap.add_argument("--outer-only", action="store_true", help="only the outer loop's reading (the product's)")
    a = ap.parse_args(argv)
    if not a.outer_only:
        print("size | corner | extra | min Re T_in | at (MHz) | encirclements | vcm/v_ocm | pcas/v_ocm | "
              "vcn/v_ocm | v_ocm/v_ref | angle vcm/v_ocm (deg)")
    for s in a.sizes:
        m = re.fullmatch(r"ed_u(\d)_b(\d)", s)
        if not m:
            raise SystemExit(f"edtil.inner: size '{s}' is not ed_u<units>_b<bits>")
        if a.outer_only:
            print(f"{s} {a.corner} '{a.extra or '-'}': {outer(int(m[1]), int(m[2]), a.corner, a.extra)}", flush=True)
            continue
        r = measure(int(m[1]), int(m[2]), a.corner, a.extra)
        print(f"{r['size']} | {r['corner']} | {r['extra'] or '-'} | {r['re_min']:+.3f} | {r['f_MHz']:.3f} | "
              f"{r['encirclements']} | {r['vcm_per_vocm']:.4f} | {r['pcas_per_vocm']:.4f} | "
              f"{r['vcn_per_vocm']:.4f} | {r['fwd']:.1f} | {r['vcm_phase_deg']:+.0f}", flush=True)
        if a.outer:
            print(f"    outer loop, {r['size']} {a.corner} with '{a.extra or '-'}': "
                  f"{outer(int(m[1]), int(m[2]), a.corner, a.extra)}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

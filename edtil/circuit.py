"""One description of the detector per size: devices, sizes, nets.

The netlists (simulation SPICE and LVS CDL) and, later, the layout are written from
this single description. Device kinds are the kit's: sg13_lv_nmos, sg13_lv_pmos,
npn13G2, cap_cmim. Nothing ideal lives inside the cell.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .pdk import EdtilError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "sizes.yaml"

UNITS_RANGE = range(1, 5)
BITS_RANGE = range(2, 7)


@dataclass
class Device:
    name: str            # instance name without prefix, e.g. "SQ1A"
    kind: str            # nmos | pmos | npn | cap | res | rhigh
    nodes: tuple         # nmos/pmos: d g s b ; npn: c b e sub ; cap: p m ; res: 1 2 bulk
    params: dict = field(default_factory=dict)
    group: str = ""      # device group for offset budgets and layout

    @property
    def model(self) -> str:
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos",
                "npn": "npn13G2", "cap": "cap_cmim", "res": "rppd", "rhigh": "rhigh"}[self.kind]


@dataclass
class Detector:
    units: int
    bits: int
    sizes: dict
    devices: list[Device]

    @property
    def name(self) -> str:
        return f"ed_u{self.units}_b{self.bits}"

    @property
    def ports(self) -> list[str]:
        return (["VDD", "VSS", "VIP", "VIN", "OP", "ON", "ID", "EN", "PH", "PHO", "IBIAS"]
                + [f"B{k}" for k in range(self.bits)])

    def cap_unit_f(self) -> float:
        """Nominal unit capacitance from the kit's 1.5 fF/um^2 + 40 aF/um (hand value)."""
        c = self.sizes["cap_unit"]
        return 1.5e-15 * c["w"] * c["l"] + 40e-18 * 2 * (c["w"] + c["l"])

    def c_int(self, code: int) -> float:
        """Nominal differential integration capacitance for a bank code."""
        if not 0 <= code < 2 ** self.bits:
            raise EdtilError(f"bank code {code} out of range 0..{2 ** self.bits - 1} for {self.bits} bits")
        return self.cap_unit_f() * (1 + code)


def check_size(units, bits) -> tuple[int, int]:
    def as_int(v, what, rng):
        if isinstance(v, bool) or not (isinstance(v, int) or (isinstance(v, str) and v.strip().isdigit())):
            raise EdtilError(f"{what} must be an integer in {rng.start}..{rng.stop - 1}, got {v!r}")
        v = int(v)
        if v not in rng:
            raise EdtilError(f"{what} must be in {rng.start}..{rng.stop - 1}, got {v}")
        return v
    return as_int(units, "units (squarer units)", UNITS_RANGE), as_int(bits, "bits (capacitor-bank bits)", BITS_RANGE)


def load_sizes(path: Path | None = None) -> dict:
    path = path or SIZES
    if not path.is_file():
        raise EdtilError(f"sizes file not found: {path}")
    return yaml.safe_load(path.read_text())


def _mos(name, kind, d, g, s, b, w, l, group, ng=None):
    ng = ng or max(1, math.ceil(w / 5.0 - 1e-9))
    # the drawn finger width lies on the kit's 5 nm grid: the netlists carry the drawn width
    w = round(w / ng / 0.005) * 0.005 * ng
    return Device(name, kind, (d, g, s, b), {"w": round(w, 4), "l": l, "ng": ng}, group)


def _listed(x) -> list:
    return x if isinstance(x, list) else [x]


def _mos_stack(name, kind, d, g, s, b, w, l, group, k):
    """A MOS of width w and length l drawn as k devices of width k*w and length l in series, gates
    tied: the same W/L, k^2 times the gate area (Pelgrom sigma / k), and every segment keeps the
    short-channel threshold of a length-l device, so the stack still mirrors a length-l master.
    For mirror branches too small to match (docs/hand_analysis.md §15)."""
    if k <= 1:
        return [_mos(name, kind, d, g, s, b, w, l, group)]
    nodes = [d] + [f"{name.lower()}_s{i}" for i in range(1, k)] + [s]
    return [_mos(f"{name}_{i}", kind, nodes[i], g, nodes[i + 1], b, w * k, l, group) for i in range(k)]


RES_SEG_MAX = 10.0     # um: longest straight poly-resistor segment drawn (folded resistor blocks)
RES_HEAD = 0.86        # um: the kit model's contact-head length (lhead in rppd/rhigh)


def _res(name, kind, a, b, p, group) -> list:
    """A poly resistor of the sizes' (w, l, b) drawn as straight segments in series.

    The kit's model takes leff = (b+1) l + (2 weff/kappa + ps) b for a resistor with b bends, but
    its LVS extractor measures a bent resistor's length differently from the PCell's `l`, so the
    layout draws straight segments (b = 0) only. The chain keeps the designed resistance: its
    total straight length is the bent resistor's leff, less one contact head per extra segment.
    Simulation and LVS netlists carry the chain as drawn."""
    weff = p["w"] + 0.006
    leff = (p["b"] + 1) * p["l"] + (2 / 1.85 * weff + 0.18) * p["b"]
    k = max(1, math.ceil(leff / RES_SEG_MAX - 1e-9))
    seg = round((leff - (k - 1) * RES_HEAD) / k / 0.005) * 0.005
    if k == 1:
        return [Device(name, kind, (a, b, "VSS"), {"w": p["w"], "l": round(seg, 3), "b": 0}, group)]
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, k)] + [b]
    return [Device(f"{name}_{i}", kind, (nodes[i], nodes[i + 1], "VSS"), {"w": p["w"], "l": round(seg, 3), "b": 0}, group)
            for i in range(k)]


def _tg(name, a, b, gn, gp, sz, group, size=None):
    """Transmission gate a<->b, NMOS gate gn, PMOS gate gp."""
    n, p = (sz["switch_n"], sz["switch_p"]) if size is None else (size["n"], size["p"])
    return [_mos(name + "N", "nmos", a, gn, b, "VSS", n["w"], n["l"], group),
            _mos(name + "P", "pmos", a, gp, b, "VDD", p["w"], p["l"], group)]


def _inv(name, inp, out, sz):
    n, p = sz["inv_n"], sz["inv_p"]
    return [_mos(name + "N", "nmos", out, inp, "VSS", "VSS", n["w"], n["l"], "logic"),
            _mos(name + "P", "pmos", out, inp, "VDD", "VDD", p["w"], p["l"], "logic")]


def build(units, bits, sizes: dict | None = None) -> Detector:
    """The detector of `units` squarer units and a `bits`-bit capacitor bank."""
    units, bits = check_size(units, bits)
    sz = dict(sizes or load_sizes())
    N = units
    ib = sz["ibias"]
    bu = sz["bias_unit"]
    dev: list[Device] = []

    # a mirror branch is sized for matching: one narrower than mirror_min_w is drawn as series
    # segments at least that wide (same W/L; a narrow device's threshold drifts with the corner
    # and matches poorly: MB1 at 0.2 um ran 62 % high at ff_cold, docs/hand_analysis.md §15).
    # Not the follower sinks (drain on the emitter nodes sp/sn): a stack's top segment would add
    # drain capacitance on the RF emitter node (§7), and their current only shares the followers'
    # bias, not the squarer's
    wmin = sz.get("mirror_min_w", 0.0)

    def mirror_n(name, d, g, current, group, stack=True):
        w = bu["w"] * current / ib
        k = max(1, math.ceil(wmin / w - 1e-9)) if wmin and stack else 1
        devs = _mos_stack(name, "nmos", d, g, "VSS", "VSS", w, bu["l"], group, k)
        return devs[0] if len(devs) == 1 else devs

    # --- logic: complements of the control inputs, and the squarer's modulation
    # phm = PH xor PHO (transmission-gate XOR, buffered by two inverters): nested chopping, see
    # the output section below and docs/hand_analysis.md §13
    dev += _inv("IID", "ID", "IDB", sz)
    dev += _inv("IEN", "EN", "ENB", sz)
    dev += _inv("IPH", "PH", "PHB", sz)
    dev += _inv("IPHO", "PHO", "PHOB", sz)
    dev += _tg("TXA", "PH", "phx", "PHOB", "PHO", sz, "logic")
    dev += _tg("TXB", "PHB", "phx", "PHO", "PHOB", sz, "logic")
    dev += _inv("IPX", "phx", "phmb", sz)
    dev += _inv("IPM", "phmb", "phm", sz)
    for k in range(bits):
        dev += _inv(f"IB{k}", f"B{k}", f"BB{k}", sz)

    # --- bias reference: IBIAS into an NMOS diode; PMOS bias line pb
    dev += _listed(mirror_n("MB0", "IBIAS", "IBIAS", ib, "bias"))
    i_br = sz["i_branch"]
    # the 2 uA branches (pb: i_rep and i_gate, so the squarer's overdrive and Vds; pcas) come out
    # as series stacks: a single 0.2/0.5 um mirror let 6.5 % of the dies at ff_cold push the
    # squarer's current past the CMFB's range (200-die MC, docs/hand_analysis.md §15)
    dev += _listed(mirror_n("MB1", "pb", "IBIAS", i_br, "bias"))
    pbd = sz["pbias_diode"]
    dev.append(_mos("MPB", "pmos", "pb", "pb", "VDD", "VDD", pbd["w"], pbd["l"], "bias"))

    # --- emitter followers, collector diode, gated sinks
    i_dev, i_hbt, i_rep = sz["i_dev"], sz["i_hbt"], sz["i_rep"]
    i_g = sz["i_gate"]
    i_keep = sz["i_keep"]
    i_sink = N * (i_hbt + 2 * i_dev) + (i_rep + i_g) / 2
    # squarer-tracking part of the sinks: the squarer's DC current is set by voltages (Vov, Vds)
    # and moves 0.6x .. 1.6x over the corners; a fixed sink gave the followers what was left,
    # 16 uA of 40 at ff_cold and ~5 uA on mismatched dies (gain lost at 300 mV peak). A share
    # sink_track of the sinks now follows the loads' current (= the squarer's, held by the
    # CMFB): a PMOS copy on pg (1/track_div of a load) into an NMOS diode ntk, mirrored into
    # both sinks. In idle pg is at VDD and this part is off with the squarer.
    i_load_side = N * 2 * i_dev
    k_tr, n_tr = sz["sink_track"], sz["track_div"]
    i_tr = k_tr * i_load_side
    dev += [_mos("MSGON", "nmos", "IBIAS", "EN", "ngs", "VSS", sz["switch_n"]["w"], sz["switch_n"]["l"], "mirrors"),
            _mos("MSGOFF", "nmos", "ngs", "ENB", "VSS", "VSS", sz["switch_n"]["w"], sz["switch_n"]["l"], "mirrors")]
    dev += _listed(mirror_n("MSP", "sp", "ngs", i_sink - i_keep - i_tr, "mirrors", stack=False))
    dev += _listed(mirror_n("MSN", "sn", "ngs", i_sink - i_keep - i_tr, "mirrors", stack=False))
    ldm = sz["load"]
    dev.append(_mos("MTR", "pmos", "ntk", "pg", "VDD", "VDD", ldm["w"] * N / n_tr, ldm["l"], "mirrors"))
    dev += _listed(mirror_n("MTD", "ntk", "ntk", i_load_side / n_tr, "mirrors"))
    dev += _listed(mirror_n("MTP", "sp", "ntk", i_tr, "mirrors", stack=False))
    dev += _listed(mirror_n("MTN", "sn", "ntk", i_tr, "mirrors", stack=False))
    # keepers: always-on part of the sinks, so the emitters and the bias nodes riding on
    # them stay alive in idle and the window starts without a slow wake-up
    dev += _listed(mirror_n("MKP", "sp", "IBIAS", i_keep, "mirrors", stack=False))
    dev += _listed(mirror_n("MKN", "sn", "IBIAS", i_keep, "mirrors", stack=False))
    cd = sz["coll_diode"]
    dev.append(_mos("MPC", "pmos", "vc", "vc", "VDD", "VDD", cd["w"] * N, cd["l"], "followers"))
    dev.append(Device("QP", "npn", ("vc", "VIP", "sp", "VSS"), {"Nx": sz["npn_nx"]}, "followers"))
    dev.append(Device("QN", "npn", ("vc", "VIN", "sn", "VSS"), {"Nx": sz["npn_nx"]}, "followers"))

    # --- squarer units: sources fixed on the emitters, gates chopped by phm.
    # phm low: A,B (drain X) cross-coupled -> X carries +beta*v^2; phm high: C,D (drain Y)
    # cross-coupled -> Y carries it. Each emitter feeds one device of each branch in both
    # phases, so follower Vbe mismatch cancels; the drains are fixed, so every DC error of the
    # X and Y paths is not modulated and is chopped away by the two choppers further up.
    sq, gs = sz["squarer"], sz["gate_switch"]
    #        source  gate (phm low)  gate (phm high)  drain
    conn = {"A": ("sn", "gp", "gn", "X"), "B": ("sp", "gn", "gp", "X"),
            "C": ("sp", "gp", "gn", "Y"), "D": ("sn", "gn", "gp", "Y")}
    for u in range(1, N + 1):
        for t, (src, g1, g2, drain) in conn.items():
            nm = f"SQ{u}{t}"
            gate = f"g{u}{t.lower()}"
            dev.append(_mos(nm, "nmos", drain, gate, src, "VSS", sq["w"], sq["l"], "squarer"))
            # PMOS pass switches: the gate bias (~0.85-1.05 V) keeps Vsg large at every corner
            dev.append(_mos(f"SG{u}{t}1", "pmos", g1, "phm", gate, "VDD", gs["w"], gs["l"], "switches"))
            dev.append(_mos(f"SG{u}{t}2", "pmos", g2, "phmb", gate, "VDD", gs["w"], gs["l"], "switches"))

    # --- bias of the squarer and of the CG buffers, riding on the emitters:
    #  q  = emitter common mode + Vds0, Vds0 = (i_rep + i_gate)/2 * R_level
    #       (R_level: two rppd resistors, one to each emitter node);
    #  vgb = q + Vgs(MG), MG a copy of a squarer device at i_gate, so the squarer's
    #       Vov = Vds0 + Vov(MG) > Vds0: triode by construction at every corner;
    #  vbr = q + Vgs(RCG), RCG a copy of the CG at its nominal current density, so the
    #       squarer drains sit Vds0 above its sources.
    # The squarer gates take vgb through rhigh resistors and the RF input through MIM
    # coupling caps (the followers' bases stay DC-coupled to the input).
    cg, cc = sz["cg"], sz["cg_cascode"]
    lv, rg, ccp = sz["level"], sz["gate_res"], sz["gate_cap"]
    dev += _res("RL1", "res", "q", "sp", lv, "replica")
    dev += _res("RL2", "res", "q", "sn", lv, "replica")
    dev.append(_mos("MG", "nmos", "vgb", "vgb", "q", "VSS", sq["w"], sq["l"], "replica"))
    dev.append(_mos("MPG", "pmos", "vgb", "pb", "VDD", "VDD", pbd["w"] * i_g / i_br, pbd["l"], "replica"))
    dev += _res("RGP", "rhigh", "vgb", "gp", rg, "squarer")
    dev += _res("RGN", "rhigh", "vgb", "gn", rg, "squarer")
    dev.append(Device("CGP", "cap", ("VIP", "gp"), {"w": ccp["w"], "l": ccp["l"], "m": 1}, "squarer"))
    dev.append(Device("CGN", "cap", ("VIN", "gn"), {"w": ccp["w"], "l": ccp["l"], "m": 1}, "squarer"))
    # vcn = vbr + i_rep*R_cas: the CG drains sit ~i_rep*R_cas above the squarer drains
    rc = sz["cas_res"]
    dev.append(_mos("RCG", "nmos", "vbr", "vbr", "q", "VSS", cg["w"] * i_rep / (2 * i_dev), cg["l"], "replica"))
    dev += _res("RCN", "res", "vcn", "vbr", rc, "replica")
    dev.append(_mos("RPS", "pmos", "vcn", "pb", "VDD", "VDD", pbd["w"] * i_rep / i_br, pbd["l"], "replica"))
    hc = sz["hold_cap"]
    dev.append(Device("CVB", "cap", ("vbr", "VSS"), {"w": hc["w"], "l": hc["l"], "m": 1}, "replica"))
    # CG gates: connected to vbr while integrating, grounded in idle
    dev += _tg("TVB", "vbr", "vbg", "EN", "ENB", sz, "replica")
    dev.append(_mos("MVBOFF", "nmos", "vbg", "ENB", "VSS", "VSS", sz["switch_n"]["w"], sz["switch_n"]["l"], "replica"))

    # --- common-gate current buffers and NMOS cascodes
    # --- common-gate current buffers, the inner chopper, NMOS cascodes.
    # Inner chopper (PH) at the cascodes' sources, low-impedance nodes that barely move with the
    # output: the CG drains dx/dy swap between the cascodes (PH low: X path -> cp).
    csw = sz["chop_nsw"]
    dev.append(_mos("MCGP", "nmos", "dx", "vbg", "X", "VSS", cg["w"] * N, cg["l"], "buffers"))
    dev.append(_mos("MCGN", "nmos", "dy", "vbg", "Y", "VSS", cg["w"] * N, cg["l"], "buffers"))
    dev.append(_mos("TCX1", "nmos", "dx", "PHB", "cp", "VSS", csw["w"] * N, csw["l"], "chopper"))
    dev.append(_mos("TCX2", "nmos", "dx", "PH", "cn", "VSS", csw["w"] * N, csw["l"], "chopper"))
    dev.append(_mos("TCY1", "nmos", "dy", "PHB", "cn", "VSS", csw["w"] * N, csw["l"], "chopper"))
    dev.append(_mos("TCY2", "nmos", "dy", "PH", "cp", "VSS", csw["w"] * N, csw["l"], "chopper"))
    dev.append(_mos("MCCP", "nmos", "P", "vcn", "cp", "VSS", cc["w"] * N, cc["l"], "buffers"))
    dev.append(_mos("MCCN", "nmos", "N", "vcn", "cn", "VSS", cc["w"] * N, cc["l"], "buffers"))

    # --- PMOS cascode loads (gates pg pulled to VDD in idle, see MPGU)
    # pcas = VDD - Vsg(load replica at the loads' density) - i_br*R_pcas: loads sit
    # ~i_br*R_pcas from VDD
    ld, lc, rp = sz["load"], sz["load_cascode"], sz["pcas_res"]
    dev.append(_mos("MLR", "pmos", "plr", "plr", "VDD", "VDD", ld["w"] * i_br / (2 * i_dev), ld["l"], "bias"))
    dev += _res("RPC", "res", "plr", "pcas", rp, "bias")
    dev += _listed(mirror_n("MBPC", "pcas", "IBIAS", i_br, "bias"))
    # idle (EN low): the loads' gate line pg is pulled to VDD (loads off). The cascode gates stay
    # on pcas: pcas is a slow node (~2 uA into the cascode gates through R_pcas), and releasing
    # it at every wake-up took ~100 ns at ss_hot; pg is the CMFB's diode node and recovers in ns
    dev.append(_mos("MPGU", "pmos", "pg", "EN", "VDD", "VDD", sz["switch_p"]["w"], sz["switch_p"]["l"], "loads"))
    # loads swapped between the PMOS cascodes by the inner chopper too (lp/ln, low impedance)
    lsw = sz["chop_psw"]
    dev.append(_mos("MLP", "pmos", "lp", "pg", "VDD", "VDD", ld["w"] * N, ld["l"], "loads"))
    dev.append(_mos("MLN", "pmos", "ln", "pg", "VDD", "VDD", ld["w"] * N, ld["l"], "loads"))
    dev.append(_mos("TCL1", "pmos", "lp", "PH", "lcp", "VDD", lsw["w"] * N, lsw["l"], "chopper"))
    dev.append(_mos("TCL2", "pmos", "lp", "PHB", "lcn", "VDD", lsw["w"] * N, lsw["l"], "chopper"))
    dev.append(_mos("TCL3", "pmos", "ln", "PH", "lcn", "VDD", lsw["w"] * N, lsw["l"], "chopper"))
    dev.append(_mos("TCL4", "pmos", "ln", "PHB", "lcp", "VDD", lsw["w"] * N, lsw["l"], "chopper"))
    dev.append(_mos("MLCP", "pmos", "P", "pcas", "lcp", "VDD", lc["w"] * N, lc["l"], "loads"))
    dev.append(_mos("MLCN", "pmos", "N", "pcas", "lcn", "VDD", lc["w"] * N, lc["l"], "loads"))

    # --- CMFB: capacitive common-mode sense (two MIM caps from OP/ON to cmx; cmx reset to vcm
    # while the stack is off), one NMOS pair cmx vs vcm on a tail of cmfb_tail_ratio*IBIAS,
    # switched with the stack (its mirror gate is the gated line ngs: no CMFB current in idle);
    # the reference branch's PMOS diode pg is the loads' mirror master and the sense branch's
    # diode a copy of it. The loads carry i_load when the share cmfb_share of the tail flows in
    # the master, so the CMFB covers 0 .. i_load/cmfb_share: the squarer stack's current moves
    # 0.6x .. 1.6x against IBIAS over the corners and ~+-25 % more with mismatch
    # (docs/hand_analysis.md §14). Loop: the output common-mode capacitance (CCOP/CCON) is the
    # dominant pole, pg (load gates / gm of MCG) the second (benches/cm_loop.cir).
    i_tail = sz["cmfb_tail_ratio"] * ib
    i_load = N * 2 * i_dev
    se, cs, co, vc = sz["cmfb_sense"], sz["cmfb_cap"], sz["cmo_cap"], sz["vcm_cap"]
    dev.append(Device("CCM1", "cap", ("OP", "cmx"), {"w": cs["w"], "l": cs["l"], "m": 1}, "cmfb"))
    dev.append(Device("CCM2", "cap", ("ON", "cmx"), {"w": cs["w"], "l": cs["l"], "m": 1}, "cmfb"))
    dev += _tg("TCM", "cmx", "vcm", "ENB", "EN", sz, "cmfb")
    dev.append(Device("CCOP", "cap", ("OP", "VSS"), {"w": co["w"], "l": co["l"], "m": 1}, "cmfb"))
    dev.append(Device("CCON", "cap", ("ON", "VSS"), {"w": co["w"], "l": co["l"], "m": 1}, "cmfb"))
    dev += _listed(mirror_n("MCT", "tl", "ngs", i_tail, "cmfb"))
    dev.append(_mos("MCS", "nmos", "ca", "cmx", "tl", "VSS", se["w"], se["l"], "cmfb"))
    dev.append(_mos("MCR", "nmos", "pg", "vcm", "tl", "VSS", se["w"], se["l"], "cmfb"))
    w_mcg = ld["w"] * N * (sz["cmfb_share"] * i_tail) / i_load
    dev.append(_mos("MCA", "pmos", "ca", "ca", "VDD", "VDD", w_mcg, ld["l"], "cmfb"))
    dev.append(_mos("MCG", "pmos", "pg", "pg", "VDD", "VDD", w_mcg, ld["l"], "cmfb"))
    # output common-mode target: midway between the NMOS and PMOS cascode gates, i.e. the middle
    # of the output range at every corner; decoupled (the divider is ~85 kOhm)
    rv = sz["vcm_res"]
    dev += _res("RVM1", "rhigh", "vcn", "vcm", rv, "cmfb")
    dev += _res("RVM2", "rhigh", "vcm", "pcas", rv, "cmfb")
    dev.append(Device("CVCM", "cap", ("vcm", "VSS"), {"w": vc["w"], "l": vc["l"], "m": 1}, "cmfb"))

    # --- outer chopper (PHO, transmission gates) between the cascode drains P/N and the outputs:
    # it chops what the inner chopper cannot (the cascodes' and the inner switches' own errors),
    # at a few phases per window only, so that its charge sharing costs little droop.
    # With phm = PH xor PHO the squared current reaches P when PH = PHO, N otherwise; PHO low
    # connects P -> ON and N -> OP, so v_o = OP - ON rises with the input energy in every phase.
    dev += _tg("TC1P", "P", "ON", "PHOB", "PHO", sz, "chopper")
    dev += _tg("TC1N", "N", "OP", "PHOB", "PHO", sz, "chopper")
    dev += _tg("TC2P", "P", "OP", "PHO", "PHOB", sz, "chopper")
    dev += _tg("TC2N", "N", "ON", "PHO", "PHOB", sz, "chopper")
    # --- dump (ID low) and common-mode reset of the outputs (and of cmx above) only while the
    # stack is off (EN low): with the stack on, the CMFB holds the common mode through the dumps
    # (a reset at every dump was tried: the common-mode step at each release converts to a
    # differential error of several mV on mismatched dies)
    dev += _tg("TDUMP", "OP", "ON", "IDB", "ID", sz, "dump", size=sz["dump_switch"])
    dev += _tg("TRSP", "OP", "vcm", "ENB", "EN", sz, "dump")
    dev += _tg("TRSN", "ON", "vcm", "ENB", "EN", sz, "dump")

    # --- integration capacitor bank: one always-on unit + binary-weighted switched units
    cu = sz["cap_unit"]
    dev.append(Device("CU0", "cap", ("OP", "ON"), {"w": cu["w"], "l": cu["l"], "m": 1}, "bank"))
    for k in range(bits):
        dev.append(Device(f"CB{k}", "cap", (f"c{k}p", f"c{k}n"), {"w": cu["w"], "l": cu["l"], "m": 2 ** k}, "bank"))
        # switch width follows the bit weight: every bit sees the same R*C, and the IR drop of
        # the chopped offset current across the switches at the read instant stays
        # I_os * R_unit * C_unit / C (docs/hand_analysis.md §13)
        bsw = sz["bank_switch"]
        tsz = {"n": {"w": bsw["n"]["w"] * 2 ** k, "l": bsw["n"]["l"]},
               "p": {"w": bsw["p"]["w"] * 2 ** k, "l": bsw["p"]["l"]}}
        dev += _tg(f"TB{k}P", "OP", f"c{k}p", f"B{k}", f"BB{k}", sz, "bank", size=tsz)
        dev += _tg(f"TB{k}N", "ON", f"c{k}n", f"B{k}", f"BB{k}", sz, "bank", size=tsz)

    return Detector(units, bits, sz, dev)


def area_estimate(det: Detector, routing: float = 2.0) -> float:
    """Schematic-level area estimate (um^2): drawn device areas with their pitch overhead,
    times a routing/guard-ring factor. Replaced by the layout's bounding box once it exists."""
    total = 0.0
    for d in det.devices:
        p = d.params
        if d.kind == "cap":
            total += (p["w"] + 1.2) * (p["l"] + 1.2) * p.get("m", 1)
        elif d.kind in ("nmos", "pmos"):
            total += (p["w"] / p["ng"] + 1.0) * (p["l"] + 0.8) * p["ng"]
        elif d.kind == "npn":
            total += 6.0 * 6.0
        elif d.kind in ("res", "rhigh"):
            total += (p["w"] + 0.6) * (p["l"] + 1.0) * (p.get("b", 0) + 1)
    return total * routing


def net_classes(det: Detector) -> dict:
    """Nets by how their wires may neighbour each other (read by the layout compiler).

    clocks: control nets that toggle inside an integration window (the chopper phases and their
    logic, the dump control). A clock wire beside one half of a differential signal pair injects
    charge at every edge into that half only; where the chopper swaps the node between edges
    the charges add up to an offset (measured on the extracted ed_u2_b4 before this rule: PHO
    ran 27 um beside P, +1.7 mV at the end of the window at tt, docs/layout.md).
    quiet: supplies and controls that hold still during a window (the bank code, EN): they
    may neighbour anything. Every other net is a signal or bias net.
    pairs: complementary clocks, routed side by side over the same length, so that what one
    edge couples into a neighbour the other takes back (ID/IDB under the bank's Metal5 plates:
    -0.56 mV at the start of the window at tt before pairing)."""
    clocks = ["PH", "PHB", "PHO", "PHOB", "phx", "phm", "phmb", "ID", "IDB"]
    quiet = ["VDD", "VSS", "EN", "ENB"] + [f"B{k}" for k in range(det.bits)] + [f"BB{k}" for k in range(det.bits)]
    nets = {n for d in det.devices for n in d.nodes}
    pairs = [("ID", "IDB"), ("PH", "PHB"), ("PHO", "PHOB"), ("phm", "phmb")]
    return {"clocks": [n for n in clocks if n in nets], "quiet": [n for n in quiet if n in nets],
            "pairs": [list(p) for p in pairs if p[0] in nets and p[1] in nets]}


def operating_code(det: Detector) -> int:
    """The bank code the specification is held at: all bits on (largest C)."""
    return 2 ** det.bits - 1

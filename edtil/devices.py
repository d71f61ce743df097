"""Device facts for the hand analysis, measured in ngspice with the IHP SG13G2 models.

`measure(out_dir)` runs the benches in ``benches/devices/`` (plain ngspice control decks with
curly-brace placeholders filled here by ``str.format``) at the corners tt, ss_hot and ff_cold and
returns a JSON-serialisable dict; `write_report(facts, path)` writes the generated markdown and its
PNG plots (``devices_*.png`` beside the markdown).

Measured facts:
  * npn13G2 (Nx=1, Vce fixed): beta = Ic/Ib and fT against Ic; fT is the frequency where the
    short-circuit current gain |h21| = |ic/ib| falls to 1 in an AC small-signal run (collector
    AC-shorted by its DC source); also f*|h21| at fT/10 (the -20 dB/decade extrapolation used by the
    kit's process spec).  Vbe at 20/40/80 uA and dVbe/dT at 40 uA (Vbe at T-10 K and T+10 K).
  * sg13_lv_nmos / sg13_lv_pmos in triode (small Vds): Vt by linear extrapolation from the point of
    maximum gm (Vt = Vgs_m - Id_m/gm_m - Vds/2), beta = (dId/dVgs)/Vds at the bias, and
    mu*Cox = beta*L/W per square of drawn geometry.
  * cap_cmim: C at 1 MHz for four sizes, least-squares fit C = Ca*A + Cp*P.
  * Quoted limits from the kit's process specification PDF (pdftotext), with page numbers.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .pdk import EdtilError, Corner, corner as get_corner, kit
from .sim import SimResult, SimulationError, lib_lines, run_many

BENCH_DIR = Path(__file__).resolve().parent.parent / "benches" / "devices"
REPORT_CORNERS = ("tt", "ss_hot", "ff_cold")
COMMAND = "edtil devices"

NPN_VCE = 0.8
NPN_IC_TARGETS = [float(x) for x in np.geomspace(5e-6, 1e-3, 13)]
NPN_VBE_AT = (20e-6, 40e-6, 80e-6)
TEMPCO_DT = 10.0

NMOS_DEFAULT = dict(w=0.3e-6, l=0.2e-6, vgs=0.78, vsb=0.27, vds=0.075)
PMOS_DEFAULT = dict(w=0.3e-6, l=0.5e-6, vsg=0.7, vbs=0.0, vsd=0.075)
NMOS_GEOMS = [(0.3e-6, 0.13e-6), (0.3e-6, 0.2e-6), (1e-6, 0.2e-6), (0.3e-6, 0.5e-6), (1e-6, 1e-6),
              (5e-6, 2e-6)]
PMOS_GEOMS = [(0.3e-6, 0.2e-6), (0.3e-6, 0.5e-6), (1e-6, 0.5e-6), (1e-6, 1e-6), (5e-6, 2e-6)]

CMIM_SIZES = [(5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (5.0, 40.0)]  # (w, l) in um
CMIM_FREQ = 1e6
CMIM_SPEC_AREA = 1.5e-15  # F/um^2, kit process spec target


def _bench(name: str) -> str:
    path = BENCH_DIR / name
    if not path.is_file():
        raise EdtilError(f"bench deck {path} missing: reinstall edtil or restore benches/devices/")
    return path.read_text()


def _libs(c: Corner) -> str:
    return lib_lines(c.libs()[:3])     # the device benches need no resistor section


def _um(x: float) -> str:
    return f"{x * 1e6:.4g}u"


# ----------------------------------------------------------------------------- deck builders
def npn_dc_deck(c: Corner, temp: float | None = None, vce: float = NPN_VCE) -> str:
    return _bench("npn_dc.cir").format(libs=_libs(c), temp=c.temp if temp is None else temp, vce=vce,
                                       nx=1, vbe_lo=0.4, vbe_hi=1.0, vbe_step=0.001, out="npn_dc.dat")


def npn_ac_deck(c: Corner, vbes: list[float], vce: float = NPN_VCE) -> str:
    return _bench("npn_ac.cir").format(libs=_libs(c), temp=c.temp, vce=vce, nx=1,
                                       vbe_list=" ".join(f"{v:.6f}" for v in vbes),
                                       ppd=40, fstart=1e6, fstop=3e12, out="h21.dat")


def nmos_deck(c: Corner, w: float, l: float, vgs: float, vsb: float, vds: float) -> str:
    return _bench("nmos_triode.cir").format(libs=_libs(c), temp=c.temp, vsb=vsb, vds=vds, w=_um(w),
                                            l=_um(l), vgs_hi=1.2, vgs_step=0.0025, vgs=vgs, out="id.dat")


def pmos_deck(c: Corner, w: float, l: float, vsg: float, vbs: float, vsd: float) -> str:
    return _bench("pmos_triode.cir").format(libs=_libs(c), temp=c.temp, vbs=vbs, neg_vsd=-vsd,
                                            w=_um(w), l=_um(l), neg_vsg_hi=-1.2, neg_vgs_step=-0.0025,
                                            vsg=vsg, out="id.dat")


def cmim_deck(c: Corner) -> str:
    kw = {}
    for i, (w, l) in enumerate(CMIM_SIZES, 1):
        kw[f"w{i}"], kw[f"l{i}"] = w, l
    return _bench("cmim_ac.cir").format(libs=_libs(c), temp=c.temp, freq=CMIM_FREQ, **kw)


# ----------------------------------------------------------------------------- analysis
def _check(results, names):
    out = {}
    for name, res in zip(names, results):
        if isinstance(res, SimulationError):
            raise res
        out[name] = res
    return out


def _vbe_at(tab: np.ndarray, ic: float) -> float:
    vbe, icv = tab[:, 0], tab[:, 1]
    ok = icv > 0
    return float(np.interp(math.log(ic), np.log(icv[ok]), vbe[ok]))


def _triode(tab: np.ndarray, vds: float, vbias: float, w: float, l: float, id_bias: float) -> dict:
    """Vt by linear extrapolation at max gm; beta = gm/Vds at the bias; mu*Cox = beta*L/W."""
    v, i = tab[:, 0], tab[:, 1]
    gm = np.gradient(i, v)
    m = int(np.argmax(gm))
    vt = float(v[m] - i[m] / gm[m] - vds / 2)
    gm_b = float(np.interp(vbias, v, gm))
    beta = gm_b / vds
    beta_max = float(gm[m]) / vds
    id_hand = beta * (vbias - vt - vds / 2) * vds
    return dict(vt=vt, beta=beta, mucox=beta * l / w, beta_max=beta_max, mucox_max=beta_max * l / w,
                vgs_maxgm=float(v[m]), id=id_bias, gm=gm_b, id_hand=id_hand,
                w=w, l=l, vds=vds, vbias=vbias)


def _ft_from_h21(f: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """Unity-gain crossing of |h21| (log interpolation) and f*|h21| at fT/10."""
    mag = np.abs(h)
    below = np.nonzero(mag < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan"), float("nan")
    k = below[0]
    lf = np.interp(0.0, [math.log(mag[k]), math.log(mag[k - 1])], [math.log(f[k]), math.log(f[k - 1])])
    ft = math.exp(lf)
    f10 = ft / 10
    ext = f10 * math.exp(np.interp(math.log(f10), np.log(f), np.log(mag)))
    return ft, ext


def measure_corner(cname: str, out_dir: Path, geometry_sweep: bool = False, jobs: int | None = None,
                   nmos: dict | None = None, pmos: dict | None = None, ac: bool = True) -> dict:
    c = get_corner(cname)
    nm = {**NMOS_DEFAULT, **(nmos or {})}
    pm = {**PMOS_DEFAULT, **(pmos or {})}
    root = Path(out_dir) / cname
    if root.exists():
        shutil.rmtree(root)
    decks = [("npn_dc", npn_dc_deck(c)),
             ("npn_dc_lo", npn_dc_deck(c, temp=c.temp - TEMPCO_DT)),
             ("npn_dc_hi", npn_dc_deck(c, temp=c.temp + TEMPCO_DT)),
             ("nmos", nmos_deck(c, nm["w"], nm["l"], nm["vgs"], nm["vsb"], nm["vds"])),
             ("pmos", pmos_deck(c, pm["w"], pm["l"], pm["vsg"], pm["vbs"], pm["vsd"])),
             ("cmim", cmim_deck(c))]
    if geometry_sweep:
        for w, l in NMOS_GEOMS:
            decks.append((f"nmos_w{w*1e6:g}_l{l*1e6:g}", nmos_deck(c, w, l, nm["vgs"], nm["vsb"], nm["vds"])))
        for w, l in PMOS_GEOMS:
            decks.append((f"pmos_w{w*1e6:g}_l{l*1e6:g}", pmos_deck(c, w, l, pm["vsg"], pm["vbs"], pm["vsd"])))
    r = _check(run_many(decks, jobs=jobs, workroot=root), [n for n, _ in decks])
    facts: dict = {"corner": cname, "mos": c.mos, "hbt": c.hbt, "cap": c.cap, "temp": c.temp}

    # npn DC
    dc = r["npn_dc"]
    tab = dc.table("npn_dc.dat")
    npn = {"vce": NPN_VCE, "vbe": {f"{ic*1e6:g}u": dc.values[f"vbe_{ic*1e6:g}u"] for ic in NPN_VBE_AT},
           "beta_40u": dc.values["beta_40u"]}
    vlo, vhi = r["npn_dc_lo"].values["vbe_40u"], r["npn_dc_hi"].values["vbe_40u"]
    npn["dvbe_dt_40u"] = (vhi - vlo) / (2 * TEMPCO_DT)
    npn["tempco_temps"] = [c.temp - TEMPCO_DT, c.temp + TEMPCO_DT]
    ic, ib = tab[:, 1], tab[:, 3]
    sel = (ic > 1e-6) & (ic < 3e-3)
    npn["gummel"] = {"vbe": tab[sel, 0].tolist(), "ic": ic[sel].tolist(), "ib": ib[sel].tolist()}

    # npn AC: fT against Ic
    if ac:
        vbes = [_vbe_at(tab, i) for i in NPN_IC_TARGETS]
        acr = run_many([("npn_ac", npn_ac_deck(c, vbes))], jobs=1, workroot=root)[0]
        if isinstance(acr, SimulationError):
            raise acr
        h = acr.table("h21.dat")
        n = len(vbes)
        rows = h.shape[0] // n
        pts = []
        for k in range(n):
            blk = h[k * rows:(k + 1) * rows]
            ft_x, ft_ext = _ft_from_h21(blk[:, 0], blk[:, 1] + 1j * blk[:, 2])
            icop, ibop = acr.values[f"ic_{k}"], acr.values[f"ib_{k}"]
            pts.append({"vbe": vbes[k], "ic": icop, "ib": ibop, "beta": icop / ibop,
                        "ft": ft_x, "ft_ngspice": acr.values.get(f"ft_{k}", float("nan")),
                        "ft_ext": ft_ext, "beta_ac": float(abs(blk[0, 1] + 1j * blk[0, 2]))})
        npn["sweep"] = pts
    facts["npn"] = npn

    # MOS
    facts["nmos"] = _triode(r["nmos"].table("id.dat")[:, :2], nm["vds"], nm["vgs"], nm["w"], nm["l"],
                            r["nmos"].values["id_bias"])
    facts["nmos"]["vsb"] = nm["vsb"]
    facts["nmos"]["curve"] = r["nmos"].table("id.dat")[:, :2].tolist() if cname == "tt" else None
    facts["pmos"] = _triode(r["pmos"].table("id.dat")[:, :2], pm["vsd"], pm["vsg"], pm["w"], pm["l"],
                            r["pmos"].values["id_bias"])
    facts["pmos"]["vbs"] = pm["vbs"]
    facts["pmos"]["curve"] = r["pmos"].table("id.dat")[:, :2].tolist() if cname == "tt" else None
    if geometry_sweep:
        facts["nmos_geoms"] = [dict(_triode(r[f"nmos_w{w*1e6:g}_l{l*1e6:g}"].table("id.dat")[:, :2],
                                            nm["vds"], nm["vgs"], w, l,
                                            r[f"nmos_w{w*1e6:g}_l{l*1e6:g}"].values["id_bias"]))
                               for w, l in NMOS_GEOMS]
        facts["pmos_geoms"] = [dict(_triode(r[f"pmos_w{w*1e6:g}_l{l*1e6:g}"].table("id.dat")[:, :2],
                                            pm["vsd"], pm["vsg"], w, l,
                                            r[f"pmos_w{w*1e6:g}_l{l*1e6:g}"].values["id_bias"]))
                               for w, l in PMOS_GEOMS]

    # MIM
    caps = [r["cmim"].values[f"c{i}"] for i in range(1, len(CMIM_SIZES) + 1)]
    A = np.array([[w * l, 2 * (w + l)] for w, l in CMIM_SIZES])
    sol, *_ = np.linalg.lstsq(A, np.array(caps), rcond=None)
    resid = np.array(caps) - A @ sol
    facts["cmim"] = {"sizes_um": CMIM_SIZES, "c": caps, "freq": CMIM_FREQ,
                     "c_area": float(sol[0]), "c_perim": float(sol[1]),
                     "fit_max_rel_err": float(np.max(np.abs(resid) / np.array(caps))),
                     "c_over_area": [ci / (w * l) for ci, (w, l) in zip(caps, CMIM_SIZES)]}
    return facts


# ----------------------------------------------------------------------------- process spec
SPEC_PARAMS = ["NPN13G2_BETA", "NPN13G2_VA", "NPN13G2_BVCEO", "NPN13G2_BVCBO", "NPN13G2_BVEBO",
               "NPN13G2_ICMAX", "NPN13G2_FT", "NPN13G2_FMAX", "NPN13G2V_BVCEO", "NPN13G2V_FT",
               "CMIMA", "CMIMP", "BVMIM", "VTN10x013", "VTN10x10", "VTP10x013", "VTP10x10"]


def spec_pdf() -> Path:
    return kit() / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"


def _spec_row(lines: list[str], idx: int, name: str) -> dict | None:
    line = lines[idx]
    m = re.search(re.escape(name) + r"\s+(\S+)\s+(.*)$", line)
    if not m:
        return None
    unit = m.group(1)
    start = m.start(2)
    # header: the nearest line above holding both "Min" and "Max"; "get" of "Tar-get" is below it
    cols = None
    for j in range(idx - 1, max(idx - 40, -1), -1):
        if "Min" in lines[j] and "Max" in lines[j]:
            hdr = lines[j]
            nxt = lines[j + 1] if j + 1 < len(lines) else ""
            tgt = nxt.find("get") if "get" in nxt else hdr.find("Tar")
            cols = {"min": hdr.find("Min") + 1, "typ": tgt + 1, "max": hdr.find("Max") + 1}
            break
    vals: dict = {"unit": unit, "min": None, "typ": None, "max": None}
    cond = []
    for tok in re.finditer(r"\S+", line[start:]):
        t, pos = tok.group(0), start + tok.start() + len(tok.group(0)) / 2
        num = re.fullmatch(r"-?\d+(?:[.,]\d+)?", t)
        if num and cols and not cond:
            key = min(cols, key=lambda k: abs(cols[k] - pos))
            vals[key] = float(t.replace(",", "."))
        else:
            cond.append(t)
    vals["condition"] = " ".join(cond)
    return vals


def spec_facts() -> dict:
    """Quote rows of the kit's process specification (needs pdftotext from poppler-utils)."""
    pdf = spec_pdf()
    exe = shutil.which("pdftotext")
    if exe is None or not pdf.is_file():
        return {"error": f"pdftotext not found or {pdf} missing (apt-get install poppler-utils)"}
    txt = subprocess.run([exe, "-layout", str(pdf), "-"], capture_output=True, text=True, check=True).stdout
    pages = txt.split("\f")
    rev = re.search(r"Process Specification (Rev\.? ?[\d.]+)", txt)
    out: dict = {"document": pdf.name, "revision": rev.group(1) if rev else "?", "rows": {}}
    for pno, page in enumerate(pages, 1):
        lines = page.splitlines()
        section = None
        for idx, line in enumerate(lines):
            sm = re.match(r"^\s*(\d+\.\d+)\s+([A-Za-z][\w \-]+?)\s*$", line)
            if sm:
                section = f"{sm.group(1)} {sm.group(2)}"
            for name in SPEC_PARAMS:
                if name in out["rows"]:
                    continue
                if re.search(r"(^|\s)" + re.escape(name) + r"\s", line):
                    row = _spec_row(lines, idx, name)
                    if row:
                        row.update(page=pno, section=section)
                        out["rows"][name] = row
    return out


# ----------------------------------------------------------------------------- top level
def measure(out_dir: Path, corners: tuple[str, ...] = REPORT_CORNERS, jobs: int | None = None,
            nmos: dict | None = None) -> dict:
    """Run all device benches; keep run folders and facts.json under out_dir; return the facts.

    `nmos` overrides the NMOS triode bias (w, l in um, vgs, vsb, vds in V)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    nm = {**NMOS_DEFAULT, **(nmos or {})}
    facts = {"corners": {}, "nmos_bias": nm, "pmos_bias": PMOS_DEFAULT,
             "npn_vce": NPN_VCE, "spec": spec_facts()}
    for cname in corners:
        facts["corners"][cname] = measure_corner(cname, out_dir, geometry_sweep=(cname == "tt"), jobs=jobs,
                                                 nmos=nm)
    (out_dir / "facts.json").write_text(json.dumps(facts, indent=1, default=float))
    return facts


def _fmt(x, unit="", scale=1.0, nd=3):
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return "n/a"
    return f"{x * scale:.{nd}g}{(' ' + unit) if unit else ''}"


def _plots(facts: dict, folder: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = []
    cs = facts["corners"]
    # npn beta and fT against Ic
    fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    for cname, cf in cs.items():
        sw = cf["npn"].get("sweep")
        if not sw:
            continue
        ic = np.array([p["ic"] for p in sw]) * 1e3
        ax[0].semilogx(ic, [p["beta"] for p in sw], "o-", ms=3, label=cname)
        ax[1].semilogx(ic, np.array([p["ft"] for p in sw]) / 1e9, "o-", ms=3, label=cname)
    ax[0].set(xlabel="Ic (mA)", ylabel="beta = Ic/Ib", title=f"npn13G2 Nx=1, Vce={facts['npn_vce']} V")
    ax[1].set(xlabel="Ic (mA)", ylabel="fT (GHz), |h21|=1", title="npn13G2 fT")
    for a in ax:
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / "devices_npn.png")
    plt.close(fig)
    names.append("devices_npn.png")
    # MOS triode transfer curves with the extrapolation lines (tt)
    tt = cs.get("tt")
    if tt and tt["nmos"].get("curve"):
        fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
        for a, key, lab in ((ax[0], "nmos", "Vgs"), (ax[1], "pmos", "Vsg")):
            d = tt[key]
            cur = np.array(d["curve"])
            a.plot(cur[:, 0], cur[:, 1] * 1e6, label="Id (sim)")
            v = np.linspace(d["vt"], cur[-1, 0], 10)
            gm = d["beta_max"] * d["vds"]
            vm = d["vgs_maxgm"]
            idm = float(np.interp(vm, cur[:, 0], cur[:, 1]))
            a.plot(v, (idm + gm * (v - vm)) * 1e6, "--", label=f"max-gm line, Vt={d['vt']:.3f} V")
            a.axvline(d["vbias"], color="k", lw=0.6, ls=":")
            a.set(xlabel=f"{lab} (V)", ylabel="Id (uA)",
                  title=f"{key} W/L={d['w']*1e6:g}/{d['l']*1e6:g}u, V{'ds' if key == 'nmos' else 'sd'}={d['vds']} V")
            a.set_ylim(bottom=0)
            a.grid(True, alpha=0.3)
            a.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(folder / "devices_mos.png")
        plt.close(fig)
        names.append("devices_mos.png")
    return names


def write_report(facts: dict, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    pngs = _plots(facts, path.parent)
    cs = facts["corners"]
    tt = cs["tt"]
    L = []
    w = L.append
    w("# Device facts (IHP SG13G2), measured in ngspice")
    w("")
    w(f"_Generated by `{COMMAND}` (edtil/devices.py: `write_report(measure(...), Path('docs/devices.md'))`); "
      "do not edit by hand. Benches: `benches/devices/*.cir`._")
    w("")
    w("Corners (spec/detector.yaml, conditions.corners): " + "; ".join(
        f"**{n}** = {c['mos']}, {c['hbt']}, {c['cap']}, {c['temp']:g} °C" for n, c in cs.items()) + ".")
    w("All numbers are simulated with the kit models unless marked as quoted from the process spec.")
    w("")
    # npn
    n = tt["npn"]
    w("## 1. npn13G2 (`XQ1 c b e 0 npn13G2 Nx=1`), emitter and substrate at 0 V")
    w("")
    w(f"Bias: Vce = {n['vce']} V (collector and base driven by voltage sources). "
      "beta = Ic/Ib from the DC operating point. fT method: AC small-signal run with the collector "
      "AC-shorted; fT = frequency where |h21| = |ic/ib| = 1 (log-interpolated). "
      "Column `f·|h21| at fT/10` is the -20 dB/decade extrapolation (process-spec style) as a cross-check.")
    w("")
    w("### tt, 27 °C: beta and fT against Ic")
    w("")
    w("| Ic (uA) | Vbe (V) | beta = Ic/Ib | fT at \\|h21\\| = 1 (GHz) | f·\\|h21\\| at fT/10 (GHz) |")
    w("|---:|---:|---:|---:|---:|")
    for p in n.get("sweep", []):
        w(f"| {p['ic']*1e6:.3g} | {p['vbe']:.4f} | {p['beta']:.0f} | {_fmt(p['ft'], '', 1e-9)} | "
          f"{_fmt(p['ft_ext'], '', 1e-9)} |")
    w("")
    w("### Key npn numbers per corner (Vce = 0.8 V)")
    w("")
    hdr = "| quantity | unit | " + " | ".join(cs) + " |"
    w(hdr)
    w("|---|---|" + "---:|" * len(cs))

    def at_ic(cf, ic, key):
        """log-log interpolation of a sweep column at collector current ic."""
        sw = cf["npn"].get("sweep") or []
        if not sw:
            return float("nan")
        x = np.log([p["ic"] for p in sw])
        y = np.log([p[key] for p in sw])
        li = math.log(ic)
        if not (x[0] - 0.02 <= li <= x[-1] + 0.02):  # 2 % slack: sweep ends sit within 0.1 % of 5 uA / 1 mA
            return float("nan")
        return float(math.exp(np.interp(min(max(li, x[0]), x[-1]), x, y)))

    rows = [("Vbe @ Ic = 20 uA", "V", lambda cf: f"{cf['npn']['vbe']['20u']:.4f}"),
            ("Vbe @ Ic = 40 uA", "V", lambda cf: f"{cf['npn']['vbe']['40u']:.4f}"),
            ("Vbe @ Ic = 80 uA", "V", lambda cf: f"{cf['npn']['vbe']['80u']:.4f}"),
            ("dVbe/dT @ Ic = 40 uA (T ± 10 K)", "mV/K", lambda cf: f"{cf['npn']['dvbe_dt_40u']*1e3:.3f}"),
            ("beta @ Ic = 40 uA", "-", lambda cf: f"{cf['npn']['beta_40u']:.0f}")]
    for ic in (1e-5, 1e-4, 1e-3):
        rows.append((f"fT (\\|h21\\| = 1) @ Ic = {ic*1e6:g} uA", "GHz",
                     lambda cf, ic=ic: _fmt(at_ic(cf, ic, "ft"), "", 1e-9)))
    rows.append(("beta @ Ic = 1 mA", "-", lambda cf: f"{at_ic(cf, 1e-3, 'beta'):.0f}"))
    for name, unit, fn in rows:
        w(f"| {name} | {unit} | " + " | ".join(fn(cf) for cf in cs.values()) + " |")
    w("")
    w("(Values at Ic = 10 uA / 100 uA / 1 mA interpolated log-log in the Ic sweep. "
      "Each corner at its own temperature; dVbe/dT from Vbe at corner temperature −10 K and +10 K.)")
    w("")
    if "devices_npn.png" in pngs:
        w("![npn13G2 beta and fT against Ic](devices_npn.png)")
        w("")
    # MOS
    nb, pb = facts["nmos_bias"], facts["pmos_bias"]
    w("## 2. MOS in triode (sg13_lv_nmos, sg13_lv_pmos, ng=1)")
    w("")
    w("Method: transfer sweep at small drain voltage; Vt by linear extrapolation from the point of maximum "
      "gm (Vt = Vg_m − Id_m/gm_m − Vds/2); beta = (dId/dVgs)/Vds at the bias point; "
      "mu·Cox = beta·L/W with drawn W and L (so it already contains the short/narrow-channel effects of "
      "that geometry). `Id (hand)` = beta·(Vgs−Vt−Vds/2)·Vds as a consistency check against `Id (sim)`.")
    w("")
    w(f"NMOS bias: W = {nb['w']*1e6:g} um, L = {nb['l']*1e6:g} um, Vgs = {nb['vgs']} V, Vsb = {nb['vsb']} V, "
      f"Vds = {nb['vds']} V. PMOS bias: W = {pb['w']*1e6:g} um, L = {pb['l']*1e6:g} um, Vsg = {pb['vsg']} V, "
      f"Vbs (well above source) = {pb['vbs']} V, Vsd = {pb['vsd']} V.")
    w("")
    w(hdr)
    w("|---|---|" + "---:|" * len(cs))
    for dev in ("nmos", "pmos"):
        for name, unit, key, sc, nd in (("Vt (extrapolated)", "V", "vt", 1, 4),
                                        ("beta = gm/Vds at bias", "uA/V²", "beta", 1e6, 4),
                                        ("mu·Cox = beta·L/W at bias", "uA/V²", "mucox", 1e6, 4),
                                        ("mu·Cox at max gm (low field)", "uA/V²", "mucox_max", 1e6, 4),
                                        ("Id (sim) at bias", "uA", "id", 1e6, 4),
                                        ("Id (hand) = beta(Vov−Vds/2)Vds", "uA", "id_hand", 1e6, 4)):
            w(f"| {dev} {name} | {unit} | " + " | ".join(_fmt(cf[dev][key], '', sc, nd) for cf in cs.values()) + " |")
    w("")
    for dev, key in (("NMOS", "nmos_geoms"), ("PMOS", "pmos_geoms")):
        if tt.get(key):
            bias = (f"Vgs = {nb['vgs']} V, Vsb = {nb['vsb']} V, Vds = {nb['vds']} V" if dev == "NMOS"
                    else f"Vsg = {pb['vsg']} V, Vbs = {pb['vbs']} V, Vsd = {pb['vsd']} V")
            w(f"{dev} geometry scaling at tt, 27 °C ({bias}):")
            w("")
            w("| W (um) | L (um) | Vt (V) | beta at bias (uA/V²) | mu·Cox at bias (uA/V²) |")
            w("|---:|---:|---:|---:|---:|")
            for g in tt[key]:
                w(f"| {g['w']*1e6:g} | {g['l']*1e6:g} | {g['vt']:.4f} | {g['beta']*1e6:.4g} | {g['mucox']*1e6:.4g} |")
            w("")
    if "devices_mos.png" in pngs:
        w("![triode transfer curves with max-gm extrapolation](devices_mos.png)")
        w("")
    # MIM
    m = tt["cmim"]
    w("## 3. cap_cmim (`XC1 p m cap_cmim w=.. l=..`)")
    w("")
    w(f"Method: AC at {m['freq']/1e6:g} MHz, 0 V DC, C = Im(I)/(2πf) for "
      f"{len(m['sizes_um'])} sizes; least-squares fit C = Ca·A + Cp·P (A = w·l, P = 2(w+l)).")
    w("")
    w("| w × l (um) | " + " | ".join(cs) + " |")
    w("|---|" + "---:|" * len(cs))
    for i, (ww, ll) in enumerate(m["sizes_um"]):
        w(f"| {ww:g} × {ll:g} (C, fF) | " + " | ".join(f"{cf['cmim']['c'][i]*1e15:.4g}" for cf in cs.values()) + " |")
    w(f"| Ca, area (fF/um²) | " + " | ".join(f"{cf['cmim']['c_area']*1e15:.4g}" for cf in cs.values()) + " |")
    w(f"| Cp, perimeter (aF/um) | " + " | ".join(f"{cf['cmim']['c_perim']*1e18:.3g}" for cf in cs.values()) + " |")
    w(f"| worst fit error | " + " | ".join(("< 0.01 %" if cf['cmim']['fit_max_rel_err'] < 1e-4 else f"{cf['cmim']['fit_max_rel_err']*100:.2g} %") for cf in cs.values()) + " |")
    w("")
    w(f"tt area capacitance {m['c_area']*1e15:.4g} fF/um² vs. spec target {CMIM_SPEC_AREA*1e15:g} fF/um² "
      f"({(m['c_area']/CMIM_SPEC_AREA-1)*100:+.1f} %).")
    w("")
    # spec
    sp = facts.get("spec", {})
    w("## 4. Quoted from the kit's process specification (not simulated)")
    w("")
    if "error" in sp:
        w(f"Not available: {sp['error']}.")
    else:
        w(f"Source: `libs.doc/doc/{sp['document']}` ({sp['revision']}), extracted with `pdftotext -layout`; "
          "page = PDF page number.")
        w("")
        w("| parameter | min | typ | max | unit | conditions | page, section |")
        w("|---|---:|---:|---:|---|---|---|")
        for name, r in sp["rows"].items():
            f = lambda v: "" if v is None else f"{v:g}"
            w(f"| {name} | {f(r['min'])} | {f(r['typ'])} | {f(r['max'])} | {r['unit']} | {r['condition']} | "
              f"p. {r['page']}, {r['section'] or ''} |")
        w("")
        w("Note: spec fT/fmax are peak values on AE = 4×(0.07×0.9) µm² at Vce = 1.2 V (h21 at 40 GHz "
          "extrapolated at −20 dB/dec); beta is at Vbe = 0.7 V, Vcb = 0 V. The simulated numbers above are at "
          "Vce = 0.8 V, Nx = 1, which is near the lower end of the model's Vce range; keep Vce ≤ BVCEO (1.4 V min).")
    w("")
    path.write_text("\n".join(L))

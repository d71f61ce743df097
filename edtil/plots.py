"""PNG plots a designer looks at, written beside the results (generated, not committed)."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def write_plots(det, figs: dict, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    paths = []
    # eq. (4) fit: average i_o against A^2/2 per frequency, first corner
    c0 = next(iter(figs))
    rf = figs[c0]["_rf"]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=90)
    pts = {}
    for key, io in rf["io"].items():
        f, a = (float(x) for x in key.split(","))
        pts.setdefault(f, []).append((a, io))
    for f in sorted(pts):
        if f"{f:g}" not in rf["beta_f"]:
            continue
        p = sorted(pts[f])
        a = np.array([x[0] for x in p]); i = np.array([x[1] for x in p])
        ax.plot(a ** 2 / 2 * 1e3, i * 1e6, "o", ms=4, label=f"{f / 1e9:g} GHz")
        ax.plot(a ** 2 / 2 * 1e3, rf["beta_f"][f"{f:g}"] * a ** 2 / 2, "-", lw=0.8)
    ax.set_xlabel("A^2/2 (mV^2 x 1e-3 -> V^2 x 1e3)")
    ax.set_ylabel("average i_o (uA)")
    ax.set_title(f"{det.name} eq. (4) fit, {c0}")
    ax.legend(fontsize=7)
    fig.tight_layout()
    paths.append(out_dir / "eq4_fit.png"); fig.savefig(paths[-1]); plt.close(fig)
    # pulse train with the threshold
    fig, ax = plt.subplots(figsize=(6, 3), dpi=90)
    for c, f in figs.items():
        w = f.get("_wave")
        if w is not None:
            ax.plot(w[:, 0] * 1e6, w[:, 1] * 1e3, lw=0.7, label=c)
    tr = figs[c0]["_train"]
    ax.axhline(tr["v_th_mV"], color="k", ls="--", lw=0.8, label="threshold")
    ax.set_xlabel("t (us)"); ax.set_ylabel("v_o (mV)")
    ax.set_title(f"{det.name} 11001, {tr['case']}")
    ax.legend(fontsize=7)
    fig.tight_layout()
    paths.append(out_dir / "train.png"); fig.savefig(paths[-1]); plt.close(fig)
    # Monte Carlo histogram
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    for c, f in figs.items():
        ax.hist(f["_mc"]["vend_mV"], bins=15, alpha=0.5, label=c)
    ax.set_xlabel("end-of-window offset (mV)"); ax.set_ylabel("samples")
    ax.set_title(f"{det.name} mismatch MC")
    ax.legend(fontsize=7)
    fig.tight_layout()
    paths.append(out_dir / "offset_mc.png"); fig.savefig(paths[-1]); plt.close(fig)
    return paths

"""Short post-layout check of the default size: kpex (2.5D, CC) on the drawn detector, then the
conversion-gain / fit / -3 dB bench and the window bench on the extracted netlist at tt, held
against the specification table."""
import pytest

from edtil import build as B
from edtil import characterise as ch
from edtil import circuit, pdk, pex
from edtil.spec import judge, load_spec

from conftest import needs_sim, report

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}

# Rows the extracted default size does not meet at tt (limits stay). Measured 2026-12-16
# 15:20 UTC (kpex 2.5D CC, tt): gain 419 uA/V^2, fit 1.8 %, f3db 10.8 GHz, droop 8.2 %,
# dump 5.2 ns, i_int 180 uA, i_idle 34 uA, Vce 0.71..0.83 V: every row passes.
KNOWN_PEX_SHORTFALL: dict[str, str] = {}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("pex")
    det = circuit.build(2, 4)
    B.build_views(det, out_root=root, va=False)
    nl = pex.extract(det, root / det.name, threads=2)
    text = nl.read_text()
    c = pdk.corner("tt")
    figs = {}
    figs.update(ch.rf_gain(det, c, "short", 2, netlist=text))
    figs.update(ch.window(det, c, netlist=text))
    figs.update(ch.offset_nominal(det, c, netlist=text))
    report("post-layout (kpex 2.5D CC), tt: " + ", ".join(
        f"{k} {v:.4g}" for k, v in figs.items() if not k.startswith("_")))
    report(f"post-layout clock coupling imbalance (fF): {pex.clock_balance(text, det)}")
    return det, text, figs


def test_extracted_view_is_a_block_with_parasitics(extracted):
    det, text, _ = extracted
    assert f".subckt {det.name} {' '.join(det.ports)}" in text
    caps = [ln for ln in text.splitlines() if ln.startswith("C")]
    assert len(caps) > 100                       # wiring capacitance is in the view
    assert "npn13G2" in text and "cap_cmim" in text and "sg13_lv_nmos" in text


@pytest.mark.parametrize("rid", [
    pytest.param(r, marks=pytest.mark.xfail(strict=False, reason=KNOWN_PEX_SHORTFALL[r]))
    if r in KNOWN_PEX_SHORTFALL else r
    for r in ("conversion_gain", "eq4_fit_error", "f3db", "droop", "dump_time", "i_int", "i_idle",
              "hbt_vce_max")])
def test_post_layout_row_at_tt(extracted, rid):
    det, _, figs = extracted
    assert judge(SPEC[rid], figs[rid], det.units), (rid, figs[rid])


def test_post_layout_systematic_offset_within_the_offset_row(extracted):
    """The nominal extracted detector (no mismatch, zero input) ends its window within the
    offset_mean limit: the systematic part the layout adds (+1.72 mV at tt before the clock
    routing rules, -0.25 mV after, docs/layout.md)."""
    det, _, figs = extracted
    assert judge(SPEC["offset_mean"], abs(figs["offset_nominal"]), det.units), figs["offset_nominal"]
    assert abs(figs["offset_nominal"]) < 1.0, figs["offset_nominal"]


def test_clocks_couple_alike_into_both_halves(extracted):
    """Every clock group (a complementary pair counted as one) couples into the halves of the
    swapped pairs and of the integrating nodes alike within 1 fF (1.5 fC per edge, ~0.5 mV on
    the default bank): measured 0.51 fF worst with the routing rules, 3.85 fF before."""
    det, text, _ = extracted
    bal = pex.clock_balance(text, det)
    print("clock coupling imbalance (fF):", bal)
    assert {"ID/IDB", "PH/PHB", "PHO/PHOB"} <= set(bal)
    for g, v in bal.items():
        assert abs(v["swapped_fF"]) <= 1.0 and abs(v["integrating_fF"]) <= 1.0, (g, v)

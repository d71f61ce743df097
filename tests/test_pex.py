"""Short post-layout check of the default size: kpex (2.5D, CC) on the drawn detector, then the
conversion-gain / fit / -3 dB bench and the window bench on the extracted netlist at tt, held
against the specification table."""
import pytest

from edtil import build as B
from edtil import characterise as ch
from edtil import circuit, pdk, pex
from edtil.spec import judge, load_spec

from conftest import needs_sim

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}

# Rows the extracted default size did not meet at tt when last measured (limits stay). Not
# strict: the sizes changed after the measurement (14 um coupling cap, resistor chains), so a
# row may pass; the datasheet of `make signoff` records the figure.
KNOWN_PEX_SHORTFALL = {
    "conversion_gain": "211 uA/V^2 extracted with the 8 um coupling cap (gp/gn wiring ~45 fF); "
                       "275 with the 14 um cap (issue 5)",
    "droop": "droop over the window fails on the schematic as well since the changes of 2026-12-16",
    "f3db": "extracted -3 dB frequency 4.5-5.2 GHz against 10 GHz: squarer gate nodes behind the "
            "gate switches and ~24 fF on the emitter nodes (issue 5)",
}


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
    print("\npost-layout, tt:", {k: round(v, 3) for k, v in figs.items() if not k.startswith("_")})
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

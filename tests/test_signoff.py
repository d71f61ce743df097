"""Every sign-off step on the view it signs off, in short form (conftest.signoff_short runs
`edtil signoff` of ed_u2_b4 with the short form's corners and counts): the schematic table, every
view, the kit DRC and LVS, kpex, every bench of the specification table on the extracted
netlist at tt, the Verilog-A model against the schematic and the extracted view, the datasheet
writer and the verdict. A step that crashes, or a row it cannot measure, fails here: no sign-off
step is first exercised by a user."""
import json
import math
import re

import pytest

from edtil import netquery, pex, unmet
from edtil.check import BUILD
from edtil.model_check import compile_va
from edtil.signoff import model_verdict, verdict
from edtil.spec import judge, load_spec

from conftest import needs_sim, report

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}
D = BUILD / "ed_u2_b4"

# Rows the extracted default size does not meet are declared in docs/shortfalls.yaml (strict both
# ways, as in test_detector).
DECLARED = unmet.declared(cell="ed_u2_b4", view="pex")


@pytest.fixture(scope="module")
def so(signoff_short):
    res, data = signoff_short
    post = res["post"]
    report(f"sign-off (short form) of ed_u2_b4: verdict {'PASS' if res['ok'] else 'FAIL'} "
           f"{res['verdict']['parts']}; stages (s) {res['stages']}")
    report("post-layout (kpex 2.5D CC), tt: " + ", ".join(
        f"{r['row']} {r['value']:.4g}" for r in post["rows"] if r["value"] is not None))
    report(f"post-layout clock coupling imbalance (fF): {data['pex']['clock_balance_fF']}")
    return res, data


def _measured(v):
    return v is not None and not (isinstance(v, float) and math.isnan(v))


@pytest.mark.parametrize("view", ["schematic", "post"])
def test_every_row_measured_in_both_views(so, view):
    """Every row of the spec has a figure at tt in both views: the loop break, the nodesets and
    the Vce probes find their devices on the extracted netlist as on the schematic."""
    res, _ = so
    rows = res[view]["rows"]
    for rid in SPEC:
        got = [r for r in rows if r["row"] == rid and r["corner"] in ("tt", "-")]
        assert got, f"{view}: row {rid} not measured at tt"
        assert all(_measured(r["value"]) for r in got), (view, rid, got)


@pytest.mark.parametrize("rid", list(SPEC))
def test_post_layout_row_at_tt(so, rid):
    res, _ = so
    got = [r for r in res["post"]["rows"] if r["row"] == rid and r["corner"] in ("tt", "-")]
    assert got, f"{rid} not measured on the extracted view at tt"
    failing = not judge(SPEC[rid], got[0]["value"], 2)
    declared = (rid, "pex", got[0]["corner"]) in {k[1:] for k in DECLARED}
    assert failing == declared, (f"{rid} post-layout {got[0]['corner']}: {got[0]['value']} "
                                 f"{'fails' if failing else 'passes'}, {'' if declared else 'not '}declared "
                                 f"in docs/shortfalls.yaml")


def test_extracted_view_is_a_block_with_parasitics(so):
    text = (D / "ed_u2_b4_pex.spice").read_text()
    ports = "VDD VSS VIP VIN OP ON ID EN PH PHO IBIAS B0 B1 B2 B3"
    assert f".subckt ed_u2_b4 {ports}" in text
    assert len([ln for ln in text.splitlines() if ln.startswith("C")]) > 100   # wiring capacitance
    assert "npn13G2" in text and "cap_cmim" in text and "sg13_lv_nmos" in text
    assert not re.search(r"^X\$", text, re.M)        # kpex's X$n renamed (ngspice's '$')


def test_devices_found_by_connectivity_on_the_extracted_view(so):
    """The same queries the benches use find the CMFB sense device, the npns and their nets on
    the extracted netlist, with the nets the schematic has."""
    from edtil.circuit import build
    from edtil.netlist import spice
    ext = (D / "ed_u2_b4_pex.spice").read_text()
    sch = spice(build(2, 4))
    se, ss = netquery.cmfb_sense(ext, "ed_u2_b4"), netquery.cmfb_sense(sch, "ed_u2_b4")
    assert (se.net, se.ref) == (ss.net, ss.ref) == ("cmx", "vcm")
    assert ss.sense[0].name == "XMMCS" and se.sense[0].name.startswith("XE")
    assert se.sense[0].nodes == ss.sense[0].nodes
    qe = {(q.nodes[0], q.nodes[1], q.nodes[2]) for q in netquery.npns(netquery.block(ext, "ed_u2_b4"))}
    qs = {(q.nodes[0], q.nodes[1], q.nodes[2]) for q in netquery.npns(netquery.block(sch, "ed_u2_b4"))}
    assert qe == qs == {("vc", "VIP", "sp"), ("vc", "VIN", "sn")}


def test_drc_lvs_of_the_signed_off_layout(so):
    _, data = so
    assert data["drc"]["errors"] == 0, data["drc"]["by_rule"]
    assert data["lvs"]["match"] and data["lvs"]["pass"], data["lvs"]["log"]
    assert data["lvs"]["fingers"] == "all MOS finger counts as in the schematic"


def test_default_size_meets_area_limit(so):
    """The bounding box of ed_u2_b4 stays within the area limit, and the post-layout area row is
    that bounding box (not the schematic estimate)."""
    res, data = so
    lay = data["layout"]
    assert lay["area_um2"] <= SPEC["area"]["max"], lay["area_um2"]
    # the compiler's own margin (11,458 um^2 measured) and the RF core's short emitter buses
    assert lay["area_um2"] <= 11800, lay["area_um2"]
    assert max(lay["rf_wire_um"]["sp"], lay["rf_wire_um"]["sn"]) <= 36, lay["rf_wire_um"]
    assert max(v for k, v in lay["rf_wire_um"].items() if re.match(r"^g\d[a-d]$", k)) <= 2.0
    area = next(r for r in res["post"]["rows"] if r["row"] == "area")
    assert area["value"] == lay["area_um2"]


def test_post_layout_systematic_offset_within_the_offset_row(so):
    """The nominal extracted detector (no mismatch, zero input) ends its window within the
    offset_mean limit: the systematic part the layout adds (+1.72 mV at tt before the clock
    routing rules, -0.25 mV after, docs/layout.md)."""
    _, data = so
    off = data["pex"]["offset_nominal_mV"]["tt"]
    assert judge(SPEC["offset_mean"], abs(off), 2) and abs(off) < 1.0, off


def test_clocks_couple_alike_into_both_halves(so):
    """Every clock group couples into the halves of the swapped pairs and of the integrating
    nodes alike within 1 fF (1.5 fC per edge, ~0.5 mV on the default bank): measured 0.51 fF
    worst with the routing rules, 3.85 fF before."""
    _, data = so
    bal = data["pex"]["clock_balance_fF"]
    assert {"ID/IDB", "PH/PHB", "PHO/PHOB"} <= set(bal)
    for g, v in bal.items():
        assert abs(v["swapped_fF"]) <= 1.0 and abs(v["integrating_fF"]) <= 1.0, (g, v)


def test_verilog_a_against_both_views(so):
    """The model is characterised on each view and compared with it on every stimulus: within
    10 % of full scale and decoding as the circuit, on the schematic (tt) and the extracted view."""
    res, data = so
    assert set(res["model"]) == {"tt", "tt (extracted)"}
    for label, m in res["model"].items():
        assert m["beta_model"] / (2 * m["c_nominal"]) == pytest.approx(m["K"], rel=1e-9)
        for r in m["rows"]:
            assert r["error_pct"] <= 10.0, (label, r)
            assert r["decoded_model"] == r["decoded_circuit"] == r["pattern"], (label, r)
    va = D / "ed_u2_b4.va"
    text = va.read_text()
    assert "module ed_u2_b4(VDD, VSS, VIP, VIN, OP, ON, ID, EN, PH, PHO, IBIAS, B0, B1, B2, B3);" in text
    compile_va(va)                      # raises on any openvaf warning
    assert data["model"]["pass"] == model_verdict(res["model"])[0] is True


def test_datasheet_has_both_views_and_the_verdict(so):
    res, data = so
    text = (D / "datasheet.md").read_text()
    assert "| row | corner | schematic | pass | post-layout | pass |" in text
    assert f"**Verdict: {'PASS' if res['ok'] else 'FAIL'}**" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("| ") and ln.split("|")[1].strip() in SPEC]
    for rid in SPEC:
        at_tt = [ln for ln in lines if ln.split("|")[1].strip() == rid and ln.split("|")[2].strip() in ("tt", "-")]
        assert at_tt, rid
        cells = [c.strip() for c in at_tt[0].split("|")]
        assert cells[3] not in ("-", "") and cells[5] not in ("-", ""), at_tt[0]    # both views
    summary = (D / "signoff_summary.md").read_text()
    assert "Inputs digest" in summary and "Verdict" in summary
    assert json.loads((D / "signoff_summary.json").read_text())["verdict"] == data["verdict"]


def test_verdict_counts_every_part(so):
    """The verdict is the AND of both views' rows, the model check, DRC and LVS, recomputed here
    from results.json."""
    res, data = so
    want = (all(r["pass"] for r in data["rows"]) and all(r["pass"] for r in data["pex"]["rows"])
            and data["model"]["pass"] and data["drc"]["errors"] == 0 and data["lvs"]["pass"])
    assert res["ok"] == want == verdict(data)["pass"]

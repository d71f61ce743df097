"""Layout compiler: the smallest, the default and the largest size are drawn from kit PCells,
pass the kit's full DRC deck (density rules off: unfinished block) with zero violations, and
match their CDL in the kit's LVS deck (deep mode) with the drawn finger counts of the schematic.
The default size ed_u2_b4 is drawn, checked and held to the area limit by the sign-off flow
itself (tests/test_signoff.py)."""
import json
import re

import pytest

from edtil import build as B
from edtil import circuit, verify
from edtil.pdk import EdtilError

from conftest import needs_sim

pytestmark = needs_sim
SIZES = [(1, 2), (4, 6)]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    # a build folder of its own: the simulation stage writes build/<cell>/results.json meanwhile
    return tmp_path_factory.mktemp("layout")


@pytest.fixture(scope="module", params=SIZES, ids=lambda s: f"ed_u{s[0]}_b{s[1]}")
def built(request, root):
    u, b = request.param
    det = circuit.build(u, b)
    B.build_views(det, out_root=root, va=False)   # the Verilog-A view is validated in test_signoff
    res = B.check_layout(det, out_root=root, jobs=2)
    return det, res, root


def test_all_views_written(built):
    det, _, root = built
    d = root / det.name
    views = ["spice", "cdl", "gds", "lef", "sym"]
    for ext in views:
        assert (d / f"{det.name}.{ext}").stat().st_size > 100, ext
    # the CDL and the SPICE netlist describe the same devices
    cdl = (d / f"{det.name}.cdl").read_text()
    for dev in det.devices:
        prefix = {"nmos": "M", "pmos": "M", "npn": "Q", "cap": "C", "res": "R", "rhigh": "R"}[dev.kind]
        assert re.search(rf"^{prefix}{dev.name}[ _]", cdl, re.M), dev.name
    # pins of every port in the LEF
    lef = (d / f"{det.name}.lef").read_text()
    for p in det.ports:
        assert f"PIN {p}\n" in lef, p


def test_drc_clean(built):
    det, res, _ = built
    assert res["drc"]["errors"] == 0, res["drc"]["by_rule"]


def test_lvs_match(built):
    det, res, root = built
    assert res["lvs"]["match"], res["lvs"]["log"]
    assert res["lvs"]["fingers"] == "all MOS finger counts as in the schematic"
    data = json.loads((root / det.name / "results.json").read_text())
    assert data["lvs"]["pass"] and data["drc"]["errors"] == 0


def test_finger_check_sees_every_mos(built):
    det, _, root = built
    drawn = verify.drawn_fingers(root / det.name / f"{det.name}.gds", det.name)
    mos = [d for d in det.devices if d.kind in ("nmos", "pmos")]
    assert all(drawn[d.name] == d.params["ng"] for d in mos)
    assert any(d.params["ng"] > 1 for d in mos)


def test_rf_wires_reported(built):
    """Every size reports its RF nets' wire lengths and draws the RF path as one core cell."""
    det, _, root = built
    lay = json.loads((root / det.name / "results.json").read_text())["layout"]
    assert set(lay["rf_wire_um"]) >= {"sp", "sn", "gp", "gn", "X", "Y"}
    assert "rfcore" in lay["row_facts"][0][3]


def test_rf_core_plan():
    """The RF core holds every squarer device with its two gate switches in one chain: neighbouring
    switch pairs share a drain (gp/gn) diffusion, neighbouring squarer devices a source/drain
    diffusion, and with an even number of units every device letter has its centroid at the chain's
    centre; the coupling caps are drawn in the core, not in the other capacitor array."""
    from edtil import layout
    for u in (1, 2, 3, 4):
        det = circuit.build(u, 4)
        core = layout.core_plan(det)
        assert core is not None
        chain = core["chain"]
        assert sorted(it["sq"]["name"] for it in chain) == sorted(
            d.name for d in det.devices if d.group == "squarer" and d.kind == "nmos")
        for a, b in zip(chain, chain[1:]):
            assert a["swr"]["nodes"][0] == b["swl"]["nodes"][0]
            assert a["nr"] == b["nl"]
        if u % 2 == 0:
            for t in "ABCD":
                pos = [i for i, it in enumerate(chain) if it["sq"]["name"].endswith(t)]
                assert sum(pos) / len(pos) == (len(chain) - 1) / 2
        lv, _, misc = layout.leaves(det)
        assert lv[0]["name"] == "rfcore"
        assert not {"CGP", "CGN"} & {x["name"] for x in misc}


def test_bad_sizes_rejected_and_nothing_half_written(tmp_path):
    for u, b in ((0, 4), (5, 4), (2, 1), (2, 7), ("2.5", 4)):
        with pytest.raises(EdtilError, match="must be"):
            circuit.build(u, b)
    # no temporary build folder of a rejected size left behind (the simulation stage's sign-off
    # meanwhile draws ed_u2_b4 through its own temporary folder: not looked at here)
    assert not [p for p in B.BUILD.glob(".ed_u*") if p.name.startswith((".ed_u0_", ".ed_u5_", ".ed_u2_b1_", ".ed_u2_b7_"))]

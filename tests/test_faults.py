"""Fault-planting stage: on generated copies of the default size, each planted fault must make
the check made for it fail, while the unfaulted copy passes. (The half-width squarer device and
the opened dump switch are planted in tests/test_detector.py.) Run alone with `make faults`."""
import pytest

from edtil import characterise as ch
from edtil import circuit, faults, pdk, verify
from edtil.spec import judge, load_spec

from conftest import needs_sim, record_fault

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}
CELL = "ed_u2_b4"
TABLE = []


@pytest.fixture(scope="module")
def clean(default_views, tmp_path_factory):
    det, d = circuit.build(2, 4), default_views
    lvs = verify.lvs(d / f"{CELL}.gds", d / f"{CELL}.cdl", CELL, tmp_path_factory.mktemp("faults") / "lvs")
    assert lvs["match"], "the unfaulted copy must pass LVS"
    return det, d


def _report(kind, fault, check, caught, figure=""):
    TABLE.append((fault, check, caught))
    record_fault(kind, fault, check, caught, figure)
    print(f"\n| {fault} | {check} | {'yes' if caught else 'NO'} |")


def test_missized_squarer_fails_spec_check(clean):
    """All squarer devices drawn at twice their width (0.42 instead of 0.21 um): the gain rises
    ~1.4x, inside the conversion-gain window at tt (580 uA/V^2 measured) but past its 620 uA/V^2
    ceiling at ff_cold (710): the specification check (the RF rows at its three corners) fails."""
    from concurrent.futures import ThreadPoolExecutor
    det, _ = clean
    bad = faults.missize(det, "SQ", 2.0)
    corners = ("tt", "ss_hot", "ff_cold")
    with ThreadPoolExecutor(3) as pool:
        figs = dict(zip(corners, pool.map(lambda c: ch.rf_gain(bad, pdk.corner(c), "short", 2), corners)))
    failing = [(c, rid, round(f[rid], 1)) for c, f in figs.items()
               for rid in ("conversion_gain", "eq4_fit_error", "f3db") if not judge(SPEC[rid], f[rid], 2)]
    _report("missized", "squarer devices at 2x width (netlist)", "spec: RF rows at tt/ss_hot/ff_cold", bool(failing),
            "; ".join(f"{r} {v} at {c}" for c, r, v in failing))
    assert failing, figs


def test_missized_sink_fails_current_row(clean):
    """The followers' gated sink mirrors MSP/MSN drawn at twice their width: each sink then
    carries ~2 x 53 uA (hand, docs/hand_analysis.md §11), ~100 uA more supply current, which
    the integrating-current row must catch."""
    det, _ = clean
    bad = faults.missize(faults.missize(det, "MSP", 2.0), "MSN", 2.0)
    assert {d.name for d in bad.devices if d.params != next(x for x in det.devices if x.name == d.name).params} \
        == {"MSP", "MSN"}
    fig = ch.window(bad, pdk.corner("tt"))
    caught = not judge(SPEC["i_int"], fig["i_int"], 2)
    _report("missized", "follower sinks MSP/MSN at 2x width (netlist)", "spec: i_int", caught, f"{fig['i_int']:.0f} uA")
    assert caught, fig["i_int"]


@pytest.mark.parametrize("kind", ["short", "open"])
def test_layout_fault_fails_lvs(clean, kind, tmp_path):
    det, d = clean
    faults.copy_views(d, CELL, tmp_path)
    plant = {"short": faults.plant_short, "open": faults.plant_open}[kind]
    info = plant(d / f"{CELL}.gds", CELL, tmp_path / f"{CELL}.gds")
    res = verify.lvs(tmp_path / f"{CELL}.gds", tmp_path / f"{CELL}.cdl", CELL, tmp_path / "lvs")
    _report(kind, f"{kind}: {info['fault']}", "kit LVS", not res["match"])
    assert not res["match"], info


def test_spacing_fault_fails_drc(clean, tmp_path):
    """The spacing fault is judged by the kit deck's table that holds the Metal3 rules (its own
    --table option; the whole deck, 200 CPU-s, shows the unfaulted block clean in test_layout):
    the faulted copy must fail it naming M3.b, the unfaulted copy must pass the same table."""
    det, d = clean
    info = faults.plant_spacing(d / f"{CELL}.gds", CELL, tmp_path / f"{CELL}.gds")
    res = verify.drc(tmp_path / f"{CELL}.gds", CELL, tmp_path / "drc", jobs=1, tables=["metaln"])
    ok = verify.drc(d / f"{CELL}.gds", CELL, tmp_path / "drc_clean", jobs=1, tables=["metaln"])
    assert ok["errors"] == 0, ok["by_rule"]
    caught = res["errors"] > 0 and "M3.b" in res["by_rule"]
    _report("spacing", f"spacing: {info['fault']}", "kit DRC (M3.b)", caught, str(res["by_rule"]))
    assert caught, res["by_rule"]

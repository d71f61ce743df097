"""The short benches at three corners and the Monte Carlo, held against spec/detector.yaml,
and the planted faults that the specification check must catch (ngspice, kit models)."""
import json

import pytest

from edtil import characterise as ch
from edtil import circuit, netlist, pdk, unmet
from edtil.check import BUILD, table
from edtil.spec import judge, load_spec

from conftest import cmfb_line, needs_sim, record_fault, report
from planted import halfwidth_squarer, open_dump

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}


@pytest.fixture(scope="module")
def default_check(signoff_short):
    """The schematic table of the short sign-off (conftest.signoff_short) at the short corners."""
    res = signoff_short[0]["schematic"]
    for line in table(res).splitlines():
        report(line)
    return res


def test_results_json_written(default_check):
    data = json.loads((BUILD / "ed_u2_b4" / "results.json").read_text())
    assert data["cell"] == "ed_u2_b4" and data["view"] == "schematic"
    corners = {r["corner"] for r in data["rows"]} - {"-"}
    assert corners >= {"tt", "ss_hot", "ff_cold"}
    for r in data["rows"]:
        assert set(r) >= {"row", "corner", "value", "unit", "min", "max", "pass"}
    for png in ("eq4_fit.png", "train.png", "offset_mc.png"):
        assert (BUILD / "ed_u2_b4" / png).stat().st_size > 1000


def _rows(res, rid):
    return [r for r in res["rows"] if r["row"] == rid]


# Rows the cell does not meet are declared, with their reason, in docs/shortfalls.yaml (the one
# list of declared shortfalls, printed in the unmet list). Strict both ways: an undeclared
# failure fails here, and so does a declared one that passes (its declaration must then go).
DECLARED = unmet.declared(cell="ed_u2_b4", view="schematic")


@pytest.mark.parametrize("rid", [r["id"] for r in load_spec()["rows"]])
def test_row_passes_at_every_corner(default_check, rid):
    row = SPEC[rid]
    want = ["-"] if rid == "area" else (row.get("corners") or {}).get("short", default_check["corners"])
    got = {r["corner"]: r for r in _rows(default_check, rid)}
    assert set(want) <= set(got), f"{rid} not measured at {sorted(set(want) - set(got))}"
    failing = {c for c, r in got.items() if not r["pass"]}
    declared = {k[3] for k in DECLARED if k[1] == rid} & set(got)
    assert failing == declared, (f"{rid}: fails at {sorted(failing)}, declared in docs/shortfalls.yaml at "
                                 f"{sorted(declared)} (limit min={row.get('min')} max={row.get('max')}; "
                                 f"figures { {c: r['value'] for c, r in got.items()} })")


def test_monte_carlo_draws_a_new_die_every_run(default_check):
    """Every MC sample is its own die (a deck that re-seeds at each reset repeats one die)."""
    for c, d in default_check["details"].items():
        v = d["_mc"]["vend_mV"]
        assert len(set(v)) == len(v), (c, v)
        if "_sensitivity" in d:
            pairs = [tuple(p) for p in d["_sensitivity"]["v_pair_mV"]]
            assert len(set(pairs)) == len(pairs), c


def test_decodes_11001(default_check):
    """The reference train decodes at every corner with the corner's threshold; the margin against
    the fixed tt hand threshold (the row's definition before its milestone-1 revision) is kept
    in the details for comparison."""
    for c, d in default_check["details"].items():
        assert d["_train"]["decoded"] == "11001", (c, d["_train"])
        assert "margin_hand_pct" in d["_train"] and d["_train"]["v_th_hand_mV"] > 0


def test_cmfb_reading_agrees_with_its_step(default_check):
    """The CMFB loop's phase margin, read from T measured by double injection, held against the
    closed-loop common-mode step on the same netlist at the spec's cross-check corners
    (edtil.loop.cross_check; its planted wrong reading: tests/test_cmfb_loop.py). The step must
    ring there, so that both terms of the cross-check apply."""
    from edtil import loop
    tol = SPEC["cmfb_pm"]["cross_check"]
    for c in tol["corners"]:
        cm = default_check["details"][c]["_cm"]
        assert cm["step"]["zeta"] is not None and cm["step"]["settles"], (c, cm["step"])
        bad = loop.cross_check(cm, tol)
        report(cmfb_line("ed_u2_b4", c, cm, bad))
        assert not bad, (c, bad)


def test_planted_halfwidth_squarer_breaks_eq4_fit():
    """One squarer device at half width (tests/planted/halfwidth_squarer.py, on a copy of the
    generated netlist): the eq. (4) fit row must fail where the same bench on
    the unfaulted detector passes."""
    tt = pdk.corner("tt")
    det = circuit.build(2, 4)
    fig = ch.rf_gain(det, tt, "short", jobs=4, netlist=halfwidth_squarer.plant(netlist.spice(det)))
    clean = ch.rf_gain(det, tt, "short", jobs=4)
    record_fault("halfwidth", "SQ1A at half width (netlist)", "spec: eq4_fit_error",
                 not judge(SPEC["eq4_fit_error"], fig["eq4_fit_error"], 2), f"{fig['eq4_fit_error']:.1f} %")
    assert not judge(SPEC["eq4_fit_error"], fig["eq4_fit_error"], 2), fig["eq4_fit_error"]
    assert judge(SPEC["eq4_fit_error"], clean["eq4_fit_error"], 2), clean["eq4_fit_error"]


def test_planted_open_dump_breaks_reset():
    """The dump switch held open (tests/planted/open_dump.py, on a copy of the generated netlist):
    the dump-time row must fail where the unfaulted one passes."""
    tt = pdk.corner("tt")
    det = circuit.build(2, 4)
    fig = ch.window(det, tt, netlist=open_dump.plant(netlist.spice(det)))
    clean = ch.window(det, tt)
    record_fault("open_dump", "dump switch held open (netlist)", "spec: dump_time",
                 not judge(SPEC["dump_time"], fig["dump_time"], 2), f"{fig['dump_time']:.4g} ns")
    assert not judge(SPEC["dump_time"], fig["dump_time"], 2), fig["dump_time"]
    assert judge(SPEC["dump_time"], clean["dump_time"], 2), clean["dump_time"]


def test_mismatch_switch_only_on_one_group():
    """offset_budget's netlist: the kit's mm_ok=1 on the chosen group's MOS/HBT instances only."""
    det = circuit.build(2, 4)
    text = ch.mismatch_netlist(det, "squarer")
    kinds = {d.name: d for d in det.devices}
    n_on = 0
    for line in text.splitlines():
        if line[:2] in ("XM", "XQ"):
            d = kinds[line.split()[0][2:]]
            on = line.endswith("mm_ok=1")
            assert line.endswith("mm_ok=1") or line.endswith("mm_ok=0"), line
            assert on == (d.group == "squarer"), line
            n_on += on
    assert n_on == sum(d.group == "squarer" and d.kind == "nmos" for d in det.devices) == 8

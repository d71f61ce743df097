"""Layout gates just past their limits (issue 17 part 4): on copies of the default size's generated
views, each gate of the sign-off, run by the sign-off's own wrappers (edtil.verify.drc, verify.lvs),
must pass a copy at its limit (or unchanged) and fail one just past it.

DRC: a rectangle beside a design shape at the kit's minimum spacing passes, 5 nm closer fails
naming the spacing rule, on Metal3 (M3.b) and on Activ (Act.b). LVS: one MOS 5 nm wider in the
CDL, the OP/ON pin labels swapped in the GDS, and OP/ON swapped in the CDL's .SUBCKT line each
fail; the unchanged copy matches. The planted faults are in tests/planted/ (gds_spacing,
cdl_width, pin_swap)."""
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from edtil import faults, verify
from edtil.pdk import kit

from conftest import needs_sim, record_fault, report
from planted import cdl_width, gds_spacing, pin_swap

pytestmark = needs_sim
CELL = "ed_u2_b4"
STEP = 0.005   # um: the kit's layout grid, the "just past" step of every gate here


@pytest.fixture(scope="module")
def clean(default_views):
    """The default size's views (GDS, CDL, simulation netlist, ...), built once per session."""
    return default_views


def kit_rules() -> dict:
    """The DRC rule values as the kit deck loads them: the pycell technology file's drc_rules,
    overridden by the deck's own default file (the deck merges them that way round)."""
    k = kit() / "libs.tech" / "klayout"
    tech = json.loads((k / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json").read_text())["drc_rules"]
    default = json.loads((k / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    return {**tech, **default}


# Each case is judged by the deck table holding its spacing rule plus the tables holding the other
# rules the planted rectangle could meet (its width, the vias/contacts/poly/implants/wells near it,
# the grid), so that the at-limit copy shows the rectangle legal and the under-limit copy shows the
# spacing rule alone failing. (Measured once with the whole deck, density off: a copy holding both
# at-limit rectangles gave 0 errors, one holding both under-limit rectangles only M3.b and Act.b.)
SPACING = {
    "Metal3": ["metaln", "vian", "pin", "offgrid"],
    "Activ": ["activ", "gatpoly", "cont", "psd", "nwell", "latchup", "offgrid"],
}


@pytest.mark.parametrize("which", ["Metal3", "Activ"])
def test_spacing_at_limit_passes_under_fails(clean, which, tmp_path):
    """A rectangle 0.20 um wide (the Metal3 minimum width; Activ's is 0.15) and 0.8 um long (area
    0.16 um^2, over both layers' minimum area) beside a design shape of the same layer, at the
    kit's minimum space (Metal3: M3.b, Mn_b = 0.21 um; Activ: Act.b, Act_b = 0.21 um; values read
    from the kit's rule files at run time), and the same rectangle 5 nm closer.

    Activ is the front-end layer: its space rule is the isolation between two diffusions, and a
    lone N+Activ island in the substrate meets no other rule of the deck as long as it keeps clear
    of GatPoly, contacts, implants, wells and markers, which the site search ensures (the site
    found is beside the source/drain edge of the MCGP NMOS, whose contacts lie 0.28 um from the
    rectangle: no rule of the deck spaces a contact from another Activ). On Metal3 the rectangle is shorter than the 1 um parallel run of M3.e and
    clear of vias and pins."""
    rules = kit_rules()
    site = gds_spacing.SITES[which]
    rule, limit = site["rule"], float(rules[site["space"]])
    under = round(limit - STEP, 3)
    ok = gds_spacing.plant(clean / f"{CELL}.gds", CELL, tmp_path / "ok.gds", which, limit, rules, min_gap_um=under)
    bad = gds_spacing.plant(clean / f"{CELL}.gds", CELL, tmp_path / "bad.gds", which, under, rules,
                            min_gap_um=under)
    tables = SPACING[which]
    with ThreadPoolExecutor(2) as pool:
        r_ok, r_bad = pool.map(lambda n: verify.drc(tmp_path / f"{n}.gds", CELL, tmp_path / f"drc_{n}", jobs=1,
                                                    tables=tables), ("ok", "bad"))
    caught = r_bad["errors"] > 0 and set(r_bad["by_rule"]) == {rule}
    record_fault("spacing", f"spacing: {bad['fault']} ({rule} {limit} um)",
                 f"kit DRC tables {'+'.join(tables)} ({rule})", caught,
                 f"at {limit} um: {r_ok['errors']} errors; at {under} um: {r_bad['by_rule']}")
    assert r_ok["errors"] == 0, (ok["fault"], r_ok["by_rule"])
    assert caught, (bad["fault"], r_bad["by_rule"])


@pytest.fixture(scope="module")
def lvs_runs(clean, tmp_path_factory):
    """verify.lvs on the unchanged copy and on each planted copy (three at a time). Every copy
    holds the GDS, the CDL and the simulation netlist (<cell>.spice, the interface port order that
    verify.lvs checks the CDL's against)."""
    root = tmp_path_factory.mktemp("layout_gates_lvs")
    gds, cdl = clean / f"{CELL}.gds", (clean / f"{CELL}.cdl").read_text()
    cases, what = {}, {}
    for name in ("unchanged", "width", "labels", "ports"):
        cases[name] = root / name
        faults.copy_views(clean, CELL, cases[name])
    dev = cdl_width.widest_mos(cdl)
    text, what["width"] = cdl_width.plant(cdl, dev)
    (cases["width"] / f"{CELL}.cdl").write_text(text)
    what["labels"] = pin_swap.swap_labels(gds, CELL, cases["labels"] / f"{CELL}.gds", "OP", "ON")
    text, what["ports"] = pin_swap.swap_ports(cdl, CELL, "OP", "ON")
    (cases["ports"] / f"{CELL}.cdl").write_text(text)

    def run(name):
        d = cases[name]
        return name, verify.lvs(d / f"{CELL}.gds", d / f"{CELL}.cdl", CELL, d / "lvs")

    with ThreadPoolExecutor(3) as pool:
        res = dict(pool.map(run, cases))
    for name, r in res.items():
        report(f"lvs | {what.get(name, 'unchanged copy')} | kit compare: {'match' if r['compare'] else 'MISMATCH'} "
               f"| ports: {'ok' if r['pins_ok'] else r['pin_problems']} | verify.lvs: "
               f"{'match' if r['match'] else 'FAIL'}")
    return res, what


def test_lvs_unchanged_copy_matches(lvs_runs):
    res, _ = lvs_runs
    r = res["unchanged"]
    assert r["match"] and r["compare"] and r["pins_ok"], r


def test_lvs_mos_one_grid_step_wider_fails(lvs_runs):
    """The widest MOS (MCGP, W 26.01 um in 6 fingers) 5 nm wider in a copy of the CDL: +1.9e-4
    relative, the smallest relative step any device of the block can take. The kit's LVS deck
    (libs.tech/klayout/tech/lvs) gives a device-size tolerance only to inductors (w, s, d: 5 %,
    rule_decks/custom_devices.lvs) and to diodes (A, P: 1 %); MOS devices are read as KLayout's
    plain MOS4 class (custom_reader.lvs, create_mos) with no compare delegate, so W and L are
    compared by KLayout's default (equal up to rounding). The kit compare itself fails it; the
    unchanged copy matches."""
    res, what = lvs_runs
    r = res["width"]
    assert res["unchanged"]["match"], res["unchanged"]
    assert not r["compare"] and not r["match"], (what["width"], r)


def test_lvs_swapped_pin_labels_fail(lvs_runs):
    """OP and ON pin labels exchanged in a copy of the GDS. The outputs are not a symmetric pair
    for the compare: it pairs the nets by topology (layout 'ON' with schematic OP) and the deck's
    strict port check fails the run ("Port mismatch"). verify.lvs finds the same from the LVS
    database on its own (port paired with a layout net of another name), so the catch does not
    rest on the deck's port option."""
    res, what = lvs_runs
    r = res["labels"]
    assert res["unchanged"]["match"], res["unchanged"]
    assert not r["match"], (what["labels"], r)
    assert not r["pins_ok"] and any("OP" in p for p in r["pin_problems"]), r["pin_problems"]


def test_lvs_swapped_subckt_ports_fail(lvs_runs):
    """OP and ON exchanged in the CDL's .SUBCKT line (body unchanged). The kit compare passes this
    (measured: "Congratulations! Netlists match"): the layout has no port order and the body
    connects by name, so the two netlists are the same circuit. An instance made by position
    (bench, symbol, a parent netlist) would then connect OP to ON; verify.lvs fails it by
    comparing the schematic's port order, as the deck read it into its LVS database, with the
    interface order of the simulation netlist beside the CDL."""
    res, what = lvs_runs
    r = res["ports"]
    assert res["unchanged"]["match"], res["unchanged"]
    assert not r["match"], (what["ports"], r)
    assert not r["pins_ok"] and any("port order" in p for p in r["pin_problems"]), r["pin_problems"]

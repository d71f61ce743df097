"""Finding devices by connectivity (edtil.netquery) and the sign-off's bookkeeping (verdict,
evidence records, progress lines): no simulation, no layout."""
import io
import json
import random
import re
from pathlib import Path

import pytest

from edtil import bench, evidence, netquery, sim
from edtil import signoff as S
from edtil.circuit import BITS_RANGE, UNITS_RANGE, build
from edtil.netlist import spice
from edtil.pdk import EdtilError

SIZES = [(u, b) for u in UNITS_RANGE for b in BITS_RANGE]


def as_extracted(text: str, cell: str, seed: int = 0) -> str:
    """The schematic netlist made to look like an extracted one: instances renamed XE<n> in a
    shuffled order, parameters as kpex writes them."""
    b = netquery.block(text, cell)
    rnd = random.Random(seed)
    insts = list(b.instances)
    rnd.shuffle(insts)
    lines = [f"XE{k + 1} {' '.join(i.nodes)} {i.model} w=1e-06 l=1.3e-07 as=0 ad=0 ps=0 pd=0"
             for k, i in enumerate(insts)]
    return f".subckt {cell} {' '.join(b.ports)}\n" + "\n".join(lines) + f"\n.ends {cell}\n"


@pytest.mark.parametrize("units,bits", SIZES)
def test_cmfb_sense_found_alike_on_both_netlists(units, bits):
    det = build(units, bits)
    sch = spice(det)
    ext = as_extracted(sch, det.name, seed=units * 10 + bits)
    a, b = netquery.cmfb_sense(sch, det.name), netquery.cmfb_sense(ext, det.name)
    assert (a.net, a.ref) == (b.net, b.ref) == ("cmx", "vcm")
    assert [i.name for i in a.sense] == ["XMMCS"]
    assert a.sense[0].nodes == b.sense[0].nodes
    broken = netquery.break_gate(ext, det.name, b.sense, "cmxin")
    bb = netquery.block(broken, det.name)
    assert [i.nodes[1] for i in bb.instances if i.name == b.sense[0].name] == ["cmxin"]
    assert sum(i.nodes[1] == "cmx" for i in bb.instances if i.model in netquery.MOS_MODELS) == 0


@pytest.mark.parametrize("units,bits", [(1, 2), (4, 6)])
def test_nodesets_and_vce_probes_follow_the_netlist(units, bits):
    det = build(units, bits)
    sch = spice(det)
    ext = as_extracted(sch, det.name)
    assert netquery.nodesets(sch, det.name) == ".nodeset v(xdut.xqqp.t)=0 v(xdut.xqqn.t)=0"
    n = re.findall(r"v\(xdut\.(xe\d+)\.t\)=0", netquery.nodesets(ext, det.name))
    names = {i.name.lower() for i in netquery.npns(netquery.block(ext, det.name))}
    assert len(n) == 2 and set(n) == names
    lets = bench.vce_meas(det, ext, min_window=("400n", "1000n"))
    assert "let vce0 = v(xdut.vc) - v(xdut.sn)" in lets and "let vce1 = v(xdut.vc) - v(xdut.sp)" in lets
    assert lets.count("meas tran vcemin") == 2 and lets.count("meas tran vcemax") == 2


def test_port_nets_map_to_the_bench_nodes():
    det = build(2, 4)
    b = netquery.block(spice(det), det.name)
    outer = bench.outer_nodes(det)
    assert netquery.node(b, "OP", outer) == "op" and netquery.node(b, "B3", outer) == "vb3"
    assert netquery.node(b, "vc", outer) == "xdut.vc"
    with pytest.raises(EdtilError, match="cannot be probed"):
        netquery.node(b, "\\$I8", outer)


def test_missing_devices_are_one_line_errors():
    det = build(2, 4)
    sch = spice(det)
    no_caps = "\n".join(ln for ln in sch.splitlines() if "cap_cmim" not in ln or "cmx" not in ln)
    with pytest.raises(EdtilError, match="CMFB sense net not found"):
        netquery.cmfb_sense(no_caps, det.name)
    with pytest.raises(EdtilError, match="no npn13G2"):
        netquery.nodesets("\n".join(ln for ln in sch.splitlines() if "npn13G2" not in ln), det.name)
    with pytest.raises(EdtilError, match="no .subckt nokit"):
        netquery.block(sch, "nokit")


# ---- verdict -----------------------------------------------------------------------------------
def _data(**over):
    row = {"row": "droop", "corner": "tt", "value": 3.0, "pass": True}
    d = {"rows": [dict(row)], "pex": {"rows": [dict(row)]}, "model": {"pass": True},
         "drc": {"errors": 0}, "lvs": {"pass": True}}
    d.update(over)
    return d


@pytest.mark.parametrize("what,data", [
    ("schematic row", _data(rows=[{"row": "droop", "corner": "ss_hot", "value": 11.0, "pass": False}])),
    ("post-layout row", _data(pex={"rows": [{"row": "f3db", "corner": "tt", "value": 9.0, "pass": False}]})),
    ("Verilog-A", _data(model={"pass": False})),
    ("DRC", _data(drc={"errors": 1})),
    ("LVS", _data(lvs={"pass": False})),
    ("no post-layout table", _data(pex={})),
    ("no schematic table", _data(rows=[])),
])
def test_verdict_fails_on_any_part(what, data):
    assert S.verdict(_data())["pass"] is True
    v = S.verdict(data)
    assert v["pass"] is False, what


def test_model_verdict():
    rows = [{"error_pct": 4.0, "decoded_circuit": "11001", "decoded_model": "11001", "pattern": "11001"}]
    assert S.model_verdict({"tt": {"rows": rows}}) == (True, 4.0)
    bad = [dict(rows[0], error_pct=10.5)]
    assert S.model_verdict({"tt": {"rows": rows}, "tt (extracted)": {"rows": bad}}) == (False, 10.5)
    swapped = [dict(rows[0], decoded_model="10001")]
    assert S.model_verdict({"tt": {"rows": swapped}})[0] is False


# ---- evidence records --------------------------------------------------------------------------
def test_record_reused_only_while_its_inputs_hold(tmp_path, monkeypatch):
    det = build(2, 4)
    calls = []

    def fake_check(det, corners, form, jobs, view, netlist, out_dir):
        calls.append(view)
        return {"cell": det.name, "view": view, "form": form, "corners": corners,
                "rows": [{"row": "droop", "corner": "tt", "value": 3.0, "unit": "%", "min": None,
                          "max": 10, "pass": True}], "details": {}}

    monkeypatch.setattr(S, "run_check", fake_check)
    rec = tmp_path / "rec.json"
    args = (det, "schematic", "netlist text", "short", ["tt"], 1, tmp_path / "out", rec)
    S._table_stage(*args)
    S._table_stage(*args)
    assert calls == ["schematic"]                      # second call reused the record
    assert json.loads((tmp_path / "out" / "results.json").read_text())["rows"][0]["value"] == 3.0
    S._table_stage(det, "schematic", "other netlist", "short", ["tt"], 1, tmp_path / "out", rec)
    assert calls == ["schematic"] * 2                  # a changed netlist is simulated again
    S._table_stage(det, "schematic", "other netlist", "short", ["tt", "ss_hot"], 1, tmp_path / "out", rec)
    assert len(calls) == 3                             # other corners: again
    S._table_stage(*args[:-1], rec, reuse=False)
    assert len(calls) == 4
    monkeypatch.setattr(evidence, "inputs_hash", lambda root=evidence.ROOT: "changed")
    S._table_stage(*args)
    assert len(calls) == 5                             # changed sources: again


def _source_tree(root):
    """A scratch tree holding every source of the inputs digest (one file per folder)."""
    for s in evidence.SOURCES:
        f = root / s if "." in Path(s).name else root / s / "x.txt"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("x")


def test_inputs_hash_covers_the_sources(tmp_path):
    _source_tree(tmp_path)
    h0 = evidence.inputs_hash(tmp_path)
    # the corners (pdk), the judge (check), the runner (sim) and the sign-off flow decide figures
    for s in ("edtil/pdk.py", "edtil/check.py", "edtil/sim.py", "edtil/signoff.py", "edtil/verify.py"):
        assert s in evidence.SOURCES
        old = (tmp_path / s).read_text()
        (tmp_path / s).write_text("changed")
        assert evidence.inputs_hash(tmp_path) != h0, s
        (tmp_path / s).write_text(old)
    assert evidence.inputs_hash(tmp_path) == h0
    (tmp_path / "benches" / "window.cir").write_text("y")     # a file added to a source folder
    h1 = evidence.inputs_hash(tmp_path)
    (tmp_path / "README.md").write_text("not an input")
    (tmp_path / "edtil" / "report.py").write_text("a report writer decides nothing")
    assert h0 != h1 == evidence.inputs_hash(tmp_path)


def test_inputs_hash_of_a_tree_missing_a_source_is_a_one_line_error(tmp_path):
    _source_tree(tmp_path)
    (tmp_path / "edtil" / "pdk.py").unlink()
    with pytest.raises(EdtilError, match=r"edtil/pdk.py not found: it is a source of the inputs digest"):
        evidence.inputs_hash(tmp_path)


# ---- progress ----------------------------------------------------------------------------------
def test_progress_line_counts_decks_per_corner_and_estimates_time_left():
    p = sim.Progress("ed_u2_b4 schematic long form", ["tt", "ss_hot"], out=io.StringIO())
    for name in ("rf_tt_3G_50m", "mc_ss_hot_0", "mc_ss_hot_1", "window_ed_u2_b4_tt"):
        p.add(name, done=False)
    p.add("rf_tt_3G_50m", done=True)
    p.t0 -= 60
    line = p.line()
    assert "tt 1/2" in line and "ss_hot 0/2" in line and "decks 1/4" in line
    m = re.search(r"~(\d+) min left", line)
    assert m and int(m.group(1)) == 3                  # 1 deck a minute, 3 to go


def test_progress_prints_while_decks_run(monkeypatch):
    import time
    monkeypatch.setattr(sim, "PROGRESS_PERIOD", 0.05)
    buf = io.StringIO()
    with sim.progress("stage", ["tt"]) as p:
        p.out = buf
        p.add("rf_tt_1", done=False)
        time.sleep(0.3)
    lines = buf.getvalue().splitlines()
    assert len(lines) >= 3 and all("stage: tt 0/1" in ln for ln in lines[:-1])
    assert "stage: 0 decks in" in lines[-1]


# ---- operating-point start values (sim._with_op_nodesets) --------------------------------------
def test_op_nodesets_carry_the_dc_solution(tmp_path):
    """A transient whose initial operating point diverges is re-run from the node voltages of a
    plain `op` of the same deck: the .nodeset lines hold that op's solution, the control block
    stays as it was."""
    deck = ("* divider\nV1 a 0 1.5\nR1 a mid 1k\nR2 mid 0 2k\nXsub mid 0 halfdiv\n"
            ".subckt halfdiv p m\nR3 p inner 1k\nR4 inner m 1k\n.ends halfdiv\n"
            ".control\ntran 1n 10n\n.endc\n.end\n")
    new = sim._with_op_nodesets(deck, "div", tmp_path, None)      # no wall-clock limit
    assert sim.OP_NODESET in new and new.endswith(".control\ntran 1n 10n\n.endc\n.end\n")
    ns = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", new))
    # mid = 1.5 * (2k || 2k) / (1k + 1k) = 0.75 V; the subcircuit's inner node half of it
    assert float(ns["mid"]) == pytest.approx(0.75, rel=1e-6)
    assert float(ns["xsub.inner"]) == pytest.approx(0.375, rel=1e-6)
    assert float(ns["a"]) == pytest.approx(1.5, rel=1e-9)

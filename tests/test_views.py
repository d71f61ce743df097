"""Per-size views: LEF abstract (read back by OpenROAD) and xschem symbol (netlisted by xschem)."""
import re
import sys

import pytest

from edtil import circuit, netlist
from edtil.pdk import EdtilError
from edtil.views import lef, symbol

SIZES = [(1, 2), (2, 4), (4, 6)]
ORIGIN = (5000, -3000)          # test layout's lower-left corner in dbu (not at 0,0 on purpose)
W, H = 80000, 50000             # test layout's size in dbu (dbu = 1 nm)
PIN = 1000                      # pin square side


def make_gds(path, det):
    """A stand-in layout: a Metal2 box with one labelled pin per port.

    Signal pins are 1 um squares on Metal2 (10/2, label 10/25) along the bottom edge; VDD is
    two Metal3 squares (30/2, 30/25) and VSS sits in a sub-cell (hierarchy is flattened); OP
    is an L-shaped polygon. Decoys that must be ignored: a pin shape without a label, a label
    that is no port, and a port-name text on the drawing datatype.
    Returns {port: [(layer, (l, b, r, t) relative to the lower-left corner, dbu)]}.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(det.name)
    sub = ly.create_cell("sub_vss")
    L = {name: ly.layer(num, dt) for name, (num, dt) in {
        "m2": (10, 0), "m2p": (10, 2), "m2t": (10, 25), "m3": (30, 0), "m3p": (30, 2),
        "m3t": (30, 25), "m1": (8, 0)}.items()}
    ox, oy = ORIGIN
    top.shapes(L["m2"]).insert(kdb.Box(ox, oy, ox + W, oy + H))
    top.shapes(L["m1"]).insert(kdb.Box(ox + 100, oy + 100, ox + 2000, oy + 2000))
    want = {}

    def pin(cell, layer, box, name, rel):
        cell.shapes(L[layer + "p"]).insert(box)
        cell.shapes(L[layer + "t"]).insert(kdb.Text(name, kdb.Trans(box.center())))
        want.setdefault(name, []).append(({"m2": "Metal2", "m3": "Metal3"}[layer], rel))

    x = 2000
    for p in det.ports:
        if p in ("VDD", "VSS", "OP"):
            continue
        pin(top, "m2", kdb.Box(ox + x, oy, ox + x + PIN, oy + PIN), p, (x, 0, x + PIN, PIN))
        x += 3000
    for k, xv in enumerate((2000, W - 3000)):
        pin(top, "m3", kdb.Box(ox + xv, oy + H - PIN, ox + xv + PIN, oy + H), "VDD",
            (xv, H - PIN, xv + PIN, H))
    # VSS in a sub-cell placed at the layout's left edge
    sub_box = kdb.Box(0, 0, PIN, PIN)
    sub.shapes(L["m3p"]).insert(sub_box)
    sub.shapes(L["m3t"]).insert(kdb.Text("VSS", kdb.Trans(sub_box.center())))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(ox, oy + 20000)))
    want["VSS"] = [("Metal3", (0, 20000, PIN, 20000 + PIN))]
    # OP: an L-shaped pin at the right edge
    pts = [(W - 2000, 10000), (W, 10000), (W, 13000), (W - 1000, 13000), (W - 1000, 11000), (W - 2000, 11000)]
    top.shapes(L["m2p"]).insert(kdb.Polygon([kdb.Point(ox + a, oy + b) for a, b in pts]))
    top.shapes(L["m2t"]).insert(kdb.Text("OP", kdb.Trans(ox + W - 500, oy + 12000)))
    want["OP"] = [("Metal2", (W - 2000, 10000, W, 13000))]
    # decoys
    top.shapes(L["m2p"]).insert(kdb.Box(ox + 40000, oy + 30000, ox + 41000, oy + 31000))
    top.shapes(L["m2t"]).insert(kdb.Text("notaport", kdb.Trans(ox + 40500, oy + 30500)))
    top.shapes(L["m2p"]).insert(kdb.Box(ox + 50000, oy + 30000, ox + 51000, oy + 31000))
    top.shapes(L["m2"]).insert(kdb.Text("ON", kdb.Trans(ox + 50500, oy + 30500)))
    ly.write(str(path))
    return want


READBACK = r"""
foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {
  if {[$m getType] ne "BLOCK"} continue
  set chip [odb::dbChip_create [ord::get_db] [[ord::get_db] getTech]]
  set blk [odb::dbBlock_create $chip top]
  set inst [odb::dbInst_create $blk $m u1]
  $inst setLocation 0 0
  set b [$inst getBBox]
  puts "MASTER [$m getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
  foreach mt [$m getMTerms] {
    puts "TERM [$mt getName] [$mt getIoType] [$mt getSigType]"
    foreach p [$mt getMPins] { foreach g [$p getGeometry] {
      lassign [$m getOrigin] ox oy
      puts "GEOM [$mt getName] [[$g getTechLayer] getName] [expr {[$g xMin] + $ox}] [expr {[$g yMin] + $oy}] [expr {[$g xMax] + $ox}] [expr {[$g yMax] + $oy}]" } }
  }
  foreach o [$m getObstructions] { puts "OBS [[$o getTechLayer] getName]" }
}}
"""


@pytest.mark.parametrize("units,bits", SIZES)
def test_lef_read_by_openroad(tmp_path, units, bits):
    det = circuit.build(units, bits)
    gds = tmp_path / f"{det.name}.gds"
    want = make_gds(gds, det)
    out = lef.write_lef(gds, det.name, tmp_path / f"{det.name}.lef", det.ports)
    text = out.read_text()
    assert text.startswith("VERSION 5.8 ;")
    assert f"MACRO {det.name}\n  CLASS BLOCK ;" in text
    assert f"  ORIGIN {-ORIGIN[0] / 1000:g} {-ORIGIN[1] / 1000:g} ;" in text
    assert f"  SIZE {W / 1000:g} BY {H / 1000:g} ;" in text
    assert "notaport" not in text and "POLYGON" in text
    # pins in port order
    assert re.findall(r"^  PIN (\S+)", text, re.M) == det.ports

    log = lef.openroad_read(out, READBACK)
    assert "ERROR" not in log
    assert f"MASTER {det.name} 0 0 {W} {H}" in log, log
    terms = {m[0]: (m[1], m[2]) for m in re.findall(r"^TERM (\S+) (\S+) (\S+)", log, re.M)}
    assert list(terms) == det.ports or set(terms) == set(det.ports)
    for p in det.ports:
        io, sig = terms[p]
        if p == "VDD":
            assert (io, sig) == ("INOUT", "POWER")
        elif p == "VSS":
            assert (io, sig) == ("INOUT", "GROUND")
        elif p in ("OP", "ON"):
            assert io == "OUTPUT"
        else:
            assert io == "INPUT"
    geoms = {}
    for name, layer, *box in re.findall(r"^GEOM (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log, re.M):
        geoms.setdefault(name, []).append((layer, tuple(int(v) for v in box)))
    for p in det.ports:
        if p == "OP":       # the L-shaped polygon comes back as rectangles inside its box
            l, b, r, t = want["OP"][0][1]
            assert geoms["OP"] and all(g[0] == "Metal2" and l <= g[1][0] and g[1][2] <= r
                                       and b <= g[1][1] and g[1][3] <= t for g in geoms["OP"])
        else:
            assert sorted(geoms[p]) == sorted(want[p]), p
    obs = set(re.findall(r"^OBS (\S+)", log, re.M))
    assert {"Metal1", "Metal2", "Metal3", "Metal4"} <= obs


def test_lef_names_missing_pins_and_cells(tmp_path):
    import klayout.db as kdb
    det = circuit.build(1, 2)
    gds = tmp_path / "x.gds"
    make_gds(gds, det)
    with pytest.raises(EdtilError, match="B2"):      # a 3-bit port list against a 2-bit layout
        lef.write_lef(gds, det.name, tmp_path / "x.lef", circuit.build(1, 3).ports)
    with pytest.raises(EdtilError, match="cell 'nosuch' not in"):
        lef.write_lef(gds, "nosuch", tmp_path / "x.lef", det.ports)
    with pytest.raises(EdtilError, match="GDS file not found"):
        lef.write_lef(tmp_path / "none.gds", det.name, tmp_path / "x.lef", det.ports)
    assert not (tmp_path / "x.lef").exists()
    # one pin shape labelled with two ports is a short
    ly = kdb.Layout()
    c = ly.create_cell("s")
    c.shapes(ly.layer(10, 2)).insert(kdb.Box(0, 0, 1000, 1000))
    for name in ("VIP", "VIN"):
        c.shapes(ly.layer(10, 25)).insert(kdb.Text(name, kdb.Trans(500, 500)))
    ly.write(str(tmp_path / "s.gds"))
    with pytest.raises(EdtilError, match="several ports: VIN, VIP"):
        lef.write_lef(tmp_path / "s.gds", "s", tmp_path / "s.lef", ["VIP", "VIN"])


def test_rejected_lef_is_one_line_error(tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text("VERSION 5.8 ;\nMACRO m\n  CLASS BLOCK ;\n  SIZE 1 BY 1 ;\n  PIN A\n"
                   "    DIRECTION INPUT ;\n    PORT\n      LAYER NoSuchLayer ;\n"
                   "        RECT 0 0 1 1 ;\n    END\n  END A\nEND m\nEND LIBRARY\n")
    with pytest.raises(EdtilError, match="openroad rejects.*undefined layer") as e:
        lef.openroad_read(bad)        # OpenROAD only warns about the layer
    assert "\n" not in str(e.value)
    bad.write_text(bad.read_text().replace("RECT 0 0 1 1 ;", "RECT 0 0 1 ;"))
    with pytest.raises(EdtilError, match="openroad rejects.*LEFPARS"):
        lef.openroad_read(bad)


def _pins_on_sides(sym_text, det):
    pins = symbol.pin_positions(sym_text)
    assert list(pins) == det.ports                  # box order = @pinlist order
    for p, (x, y, d) in pins.items():
        assert x % 10 == 0 and y % 10 == 0          # on the wire grid
        if p == "VDD":
            assert d == "inout" and y == min(v[1] for v in pins.values())
        elif p == "VSS":
            assert d == "inout" and y == max(v[1] for v in pins.values())
        elif p in ("OP", "ON"):
            assert d == "out" and x > 0
        else:
            assert d == "in" and x < 0
    return pins


def _parent(path, det, pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{det.name}.sym}} 0 0 0 0 {{name=x1}}"]
    for k, (p, (x, y, _)) in enumerate(pins.items()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{k} sig_type=std_logic lab=n_{p.lower()}}}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("units,bits", SIZES)
def test_symbol_netlists_in_subckt_order(tmp_path, units, bits):
    det = circuit.build(units, bits)
    sym = symbol.write_symbol(det, tmp_path / f"{det.name}.sym")
    text = sym.read_text()
    assert text.startswith("v {xschem version=3.4")
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text
    pins = _pins_on_sides(text, det)
    _parent(tmp_path / "parent.sch", det, pins)
    net = symbol.xschem_netlist(tmp_path / "parent.sch", tmp_path / "out").read_text()
    inst = [ln.split() for ln in net.splitlines() if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, net
    subckt = next(ln.split() for ln in netlist.spice(det).splitlines() if ln.startswith(".subckt"))
    assert subckt[1] == det.name and inst[0][-1] == det.name
    assert inst[0][1:-1] == [f"n_{p.lower()}" for p in subckt[2:]]
    assert f".subckt {det.name}" not in net   # primitive: no empty subcircuit emitted


def test_symbol_with_spice_include(tmp_path):
    det = circuit.build(2, 4)
    cell = tmp_path / f"{det.name}.spice"
    cell.write_text(netlist.spice(det))
    sym = symbol.write_symbol(det, tmp_path / f"{det.name}.sym", spice_include=cell)
    _parent(tmp_path / "parent.sch", det, symbol.pin_positions(sym.read_text()))
    net = symbol.xschem_netlist(tmp_path / "parent.sch", tmp_path / "out").read_text()
    assert f".include {cell}" in net
    with pytest.raises(EdtilError, match="must be named ed_u2_b4.sym"):
        symbol.write_symbol(det, tmp_path / "other.sym")


def test_missing_tools_and_module_are_one_line_errors(tmp_path, monkeypatch):
    det = circuit.build(1, 2)
    (tmp_path / "parent.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(EdtilError, match="tool 'openroad' not found"):
        lef.openroad_read(tmp_path / "x.lef")
    with pytest.raises(EdtilError, match="tool 'xschem' not found"):
        symbol.xschem_netlist(tmp_path / "parent.sch", tmp_path)
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    with pytest.raises(EdtilError, match="Python module 'klayout' not found") as e:
        lef.write_lef(tmp_path / "x.gds", det.name, tmp_path / "x.lef", det.ports)
    assert "\n" not in str(e.value)

"""The circuit description and its netlists, for every size; bad input."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from edtil import circuit, netlist
from edtil.pdk import EdtilError

from planted import halfwidth_squarer, open_dump

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "cap_cmim", "rppd", "rhigh"}


@pytest.mark.parametrize("units", [1, 2, 3, 4])
@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6])
def test_every_size_builds_from_kit_devices_only(units, bits):
    det = circuit.build(units, bits)
    text = netlist.spice(det)
    body = [l for l in text.splitlines() if l and not l.startswith(("*", ".subckt", ".ends"))]
    assert body, "empty netlist"
    for line in body:
        # every element is a kit subcircuit instance: no ideal V/I/E/G/B source, switch or R
        assert line[0] == "X", line
        model = line.split()[[i for i, t in enumerate(line.split()) if "=" in t][0] - 1]
        assert model in KIT_MODELS, line
    assert det.ports == ["VDD", "VSS", "VIP", "VIN", "OP", "ON", "ID", "EN", "PH", "PHO", "IBIAS"] + [f"B{k}" for k in range(bits)]
    assert f".subckt {det.name} " in text
    # squarer: 4 devices per unit, binary bank: 2^k units on bit k
    assert sum(d.group == "squarer" and d.kind == "nmos" for d in det.devices) == 4 * units
    caps = {d.name: d.params["m"] for d in det.devices if d.name.startswith("CB")}
    assert caps == {f"CB{k}": 2 ** k for k in range(bits)}


@pytest.mark.parametrize("units,bits", [(0, 4), (5, 4), (2, 1), (2, 7), ("x", 4), (2, "2.5"), (1.5, 3), (True, 3)])
def test_bad_size_is_refused_with_the_valid_range(units, bits):
    with pytest.raises(EdtilError) as e:
        circuit.build(units, bits)
    msg = str(e.value)
    assert "\n" not in msg
    assert ("1..4" in msg) or ("2..6" in msg)


def test_cli_bad_size_one_line_and_nothing_written(tmp_path):
    p = subprocess.run([sys.executable, "-m", "edtil.cli", "netlist", "--units", "5", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 2
    err = p.stderr.strip()
    assert err.startswith("edtil: error:") and "\n" not in err and "1..4" in err
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_netlist(tmp_path):
    p = subprocess.run([sys.executable, "-m", "edtil.cli", "netlist", "--units", "1", "--bits", "2",
                        "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    f = tmp_path / "ed_u1_b2" / "ed_u1_b2.spice"
    assert f.is_file() and ".ends ed_u1_b2" in f.read_text()
    assert not list(tmp_path.rglob("*.tmp"))


def _changed_lines(a: str, b: str) -> list[tuple[str, str]]:
    la, lb = a.splitlines(), b.splitlines()
    assert len(la) == len(lb)
    return [(x, y) for x, y in zip(la, lb) if x != y]


def test_planted_netlist_faults_touch_only_their_device():
    """The netlist patches of tests/planted/ (deliberate test bugs applied to a copy of the
    generated netlist) change exactly the device they name, as they say; a patch whose line is
    not in the netlist fails instead of planting nothing."""
    ok = netlist.spice(circuit.build(2, 4))
    hw = _changed_lines(ok, halfwidth_squarer.plant(ok))
    assert len(hw) == 1 and hw[0][0].startswith("XMSQ1A ") and " w=0.21u " in hw[0][0]
    assert hw[0][1] == hw[0][0].replace(" w=0.21u ", " w=0.105u ")
    od = _changed_lines(ok, open_dump.plant(ok))
    assert [(x.split()[0], x.split()[2], y.split()[2]) for x, y in od] == \
        [("XMTDUMPN", "IDB", "VSS"), ("XMTDUMPP", "ID", "VDD")]
    with pytest.raises(AssertionError, match="0 lines match"):
        halfwidth_squarer.plant(ok.replace("XMSQ1A ", "XMSQ9A "))


def test_bank_capacitance_and_area_estimate():
    det = circuit.build(2, 4)
    cu = det.cap_unit_f()
    assert det.c_int(0) == pytest.approx(cu)
    assert det.c_int(15) == pytest.approx(16 * cu)
    with pytest.raises(EdtilError):
        det.c_int(16)
    a2, a6 = circuit.area_estimate(circuit.build(2, 2)), circuit.area_estimate(circuit.build(2, 6))
    assert a6 > a2 > 0

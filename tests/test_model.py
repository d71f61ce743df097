"""Verilog-A model of the default detector against its transistor-level circuit (tt)."""
import shutil

import pytest

from edtil import circuit
from edtil.check import BUILD
from edtil.model_check import compile_va, validate

from conftest import needs_sim

pytestmark = [needs_sim, pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf missing")]


@pytest.fixture(scope="module")
def model():
    det = circuit.build(2, 4)
    res = validate(det, BUILD / det.name)
    for r in res["rows"]:
        print(r["case"], "circuit", r["v_circuit_mV"], "model", r["v_model_mV"], f"{r['error_pct']:.1f} %")
    return det, res


def test_va_compiles_without_warnings_and_names_ports_as_the_netlist(model):
    det, res = model
    text = open(res["va"]).read()
    assert f"module {det.name}({', '.join(det.ports)});" in text
    assert "Characterised" in text and "beta =" in text
    compile_va(BUILD / det.name / f"{det.name}.va")      # raises on any openvaf warning


def test_beta_over_c_comes_from_the_characterisation(model):
    det, res = model
    # the model constant is the measured integrator gain, not the hand value
    assert res["beta_model"] / (2 * res["c_nominal"]) == pytest.approx(res["K"], rel=1e-9)


@pytest.mark.parametrize("case", ["train_11001_a100m_n20", "train_11001_a200m_n20",
                                  "train_11001_a300m_n40",
                                  "quiet_5bit"])
def test_model_within_10_percent_and_decodes_like_the_circuit(model, case):
    _, res = model
    r = next(r for r in res["rows"] if r["case"] == case)
    assert r["error_pct"] <= 10.0, r
    assert r["decoded_model"] == r["decoded_circuit"] == r["pattern"], r

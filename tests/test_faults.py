"""Fault-planting stage: on generated copies of the default size, each planted fault must make
the check made for it fail, while the unfaulted copy passes. (The half-width squarer device and
the opened dump switch are planted in tests/test_detector.py.) Run alone with `make faults`."""
import pytest

from edtil import build as B
from edtil import characterise as ch
from edtil import circuit, faults, pdk, verify
from edtil.spec import judge, load_spec

from conftest import needs_sim

pytestmark = needs_sim
SPEC = {r["id"]: r for r in load_spec()["rows"]}
CELL = "ed_u2_b4"
TABLE = []


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    root = tmp_path_factory.mktemp("faults")
    det = circuit.build(2, 4)
    B.build_views(det, out_root=root, va=False)
    d = root / CELL
    lvs = verify.lvs(d / f"{CELL}.gds", d / f"{CELL}.cdl", CELL, d / "lvs")
    assert lvs["match"], "the unfaulted copy must pass LVS"
    return det, d


def _report(fault, check, caught):
    TABLE.append((fault, check, caught))
    print(f"\n| {fault} | {check} | {'yes' if caught else 'NO'} |")


def test_missized_squarer_fails_spec_check(clean):
    det, _ = clean
    bad = faults.missize(det, "SQ", 0.25)
    fig = ch.rf_gain(bad, pdk.corner("tt"), "short", jobs=4)
    caught = not judge(SPEC["conversion_gain"], fig["conversion_gain"], 2)
    _report("squarer devices at 1/4 width (netlist)", "spec: conversion_gain", caught)
    assert caught, fig["conversion_gain"]


@pytest.mark.parametrize("kind", ["short", "open"])
def test_layout_fault_fails_lvs(clean, kind, tmp_path):
    det, d = clean
    faults.copy_views(d, CELL, tmp_path)
    plant = {"short": faults.plant_short, "open": faults.plant_open}[kind]
    info = plant(d / f"{CELL}.gds", CELL, tmp_path / f"{CELL}.gds")
    res = verify.lvs(tmp_path / f"{CELL}.gds", tmp_path / f"{CELL}.cdl", CELL, tmp_path / "lvs")
    _report(f"{kind}: {info['fault']}", "kit LVS", not res["match"])
    assert not res["match"], info


def test_spacing_fault_fails_drc(clean, tmp_path):
    det, d = clean
    info = faults.plant_spacing(d / f"{CELL}.gds", CELL, tmp_path / f"{CELL}.gds")
    res = verify.drc(tmp_path / f"{CELL}.gds", CELL, tmp_path / "drc", jobs=2)
    caught = res["errors"] > 0 and "M3.b" in res["by_rule"]
    _report(f"spacing: {info['fault']}", "kit DRC (M3.b)", caught)
    assert caught, res["by_rule"]

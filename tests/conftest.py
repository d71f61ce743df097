import json
import shutil
import time
from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parent.parent / "build"
FAULTS = BUILD / "faults.jsonl"

# lines the tests want a designer to see in the CI log (printed after the test summary;
# a plain print is captured by pytest)
REPORT: list[str] = []


@pytest.fixture(scope="session")
def sim_tools():
    """ngspice and the IHP kit, or the test fails naming what is missing (no test is left out)."""
    from edtil.pdk import EdtilError, pdk_root, tool
    try:
        tool("ngspice")
        pdk_root()
    except EdtilError as exc:
        pytest.fail(f"edtil: error: {exc}", pytrace=False)


needs_sim = pytest.mark.usefixtures("sim_tools")


@pytest.fixture(scope="session")
def default_views(tmp_path_factory, sim_tools):
    """The default size's generated views (GDS, CDL, SPICE, ...; no Verilog-A), built once per
    test session into a folder of its own: build/ed_u2_b4 belongs to the simulation stage. Tests
    read them, or copy them before planting a fault (edtil.faults.copy_views)."""
    from edtil import build, circuit
    root = tmp_path_factory.mktemp("default_views")
    build.build_views(circuit.build(2, 4), out_root=root, va=False)
    return root / "ed_u2_b4"


def source_copy(root: Path) -> Path:
    """A copy of the source tree under `root`: every source of the inputs digest (so the copy's
    digest is the tree's) and the rest of the edtil package (for the CLI run from the copy)."""
    from edtil import evidence
    top = BUILD.parent
    for s in evidence.SOURCES:
        src, dst = top / s, root / s
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(src, dst)
    for f in (top / "edtil").rglob("*.py"):
        dst = root / f.relative_to(top)
        if not dst.exists():
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, dst)
    return root


def report(line: str) -> None:
    REPORT.append(line)


def cmfb_line(name: str, corner: str, cm: dict, bad: list) -> str:
    """The printed line of a CMFB cross-check (edtil.loop.cross_check) on one size and corner."""
    from edtil import loop
    last, st = cm["crossings"][-1], cm["step"]
    return (f"cmfb cross-check | {name} {corner} | {cm['verdict']} | {last['pm']:.1f} deg at "
            f"{last['f'] / 1e6:.1f} MHz | step: overshoot {st['overshoot_pct']:.0f} %, zeta {st['zeta']:.3f}, "
            f"canonical {loop.canonical_pm(st['zeta']):.1f} deg | "
            f"{'agrees' if not bad else 'OUTSIDE: ' + '; '.join(bad)}")


def record_fault(kind: str, fault: str, check: str, caught: bool, figure: str = "") -> None:
    """One row of the planted-fault table: kept for this session's summary and appended to
    build/faults.jsonl, from which `make test` prints one table for both of its stages and the
    unmet list (edtil.unmet) reads which required kind of fault ran and was caught. `kind` is
    one of edtil.unmet.REQUIRED_FAULTS; the record carries the inputs digest it was made from."""
    from edtil.evidence import inputs_hash
    from edtil.unmet import REQUIRED_FAULTS
    assert kind in REQUIRED_FAULTS, kind
    report(f"fault | {fault} | {check} | caught: {'yes' if caught else 'NO'} | {figure}")
    BUILD.mkdir(exist_ok=True)
    with open(FAULTS, "a") as f:
        f.write(json.dumps({"kind": kind, "fault": fault, "check": check, "caught": bool(caught),
                            "figure": figure, "inputs": inputs_hash(),
                            "time": time.strftime("%H:%M:%S")}) + "\n")


@pytest.fixture(scope="session")
def signoff_short():
    """The sign-off flow of the default size in short form, as `make signoff` runs it in long form:
    the schematic table at the short-form corners, every view, the kit DRC and LVS, kpex, every
    bench of the table on the extracted netlist at tt, the Verilog-A model against both views,
    the datasheet and the verdict. Shared by the detector benches (test_detector) and the
    sign-off tests (test_signoff) of the simulation stage; every stage is simulated (no reuse)."""
    from edtil.signoff import signoff
    from edtil.spec import load_spec
    corners = load_spec()["corners"]["short"]
    res = signoff(2, 4, form="short", corners=corners, pex_corners=["tt"], out_root=BUILD,
                  summary=BUILD / "ed_u2_b4" / "signoff_summary.md", reuse=False)
    data = json.loads((BUILD / "ed_u2_b4" / "results.json").read_text())
    return res, data


def pytest_terminal_summary(terminalreporter):
    if REPORT:
        terminalreporter.section("edtil: measured in this run")
        for line in REPORT:
            terminalreporter.write_line(line)

import json
import os
import shutil
import time
from pathlib import Path

import pytest

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BUILD = Path(__file__).resolve().parent.parent / "build"
FAULTS = BUILD / "faults.jsonl"

# lines the tests want a designer to see in the CI log (printed after the test summary;
# a plain print is captured by pytest)
REPORT: list[str] = []


def have_tools():
    return shutil.which("ngspice") is not None and os.path.isdir(KIT)


needs_sim = pytest.mark.skipif(not have_tools(), reason="ngspice or the IHP kit is missing")


def report(line: str) -> None:
    REPORT.append(line)


def record_fault(fault: str, check: str, caught: bool, figure: str = "") -> None:
    """One row of the planted-fault table: kept for this session's summary and appended to
    build/faults.jsonl, from which `make test` prints one table for both of its stages."""
    report(f"fault | {fault} | {check} | caught: {'yes' if caught else 'NO'} | {figure}")
    BUILD.mkdir(exist_ok=True)
    with open(FAULTS, "a") as f:
        f.write(json.dumps({"fault": fault, "check": check, "caught": bool(caught), "figure": figure,
                            "time": time.strftime("%H:%M:%S")}) + "\n")


def pytest_terminal_summary(terminalreporter):
    if REPORT:
        terminalreporter.section("edtil: measured in this run")
        for line in REPORT:
            terminalreporter.write_line(line)

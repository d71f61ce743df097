"""The specification table (spec/detector.yaml): load it and hold figures against it."""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from .pdk import EdtilError

SPEC = Path(__file__).resolve().parent.parent / "spec" / "detector.yaml"


def load_spec(path: Path | None = None) -> dict:
    path = path or SPEC
    if not path.is_file():
        raise EdtilError(f"specification table not found: {path}")
    return yaml.safe_load(path.read_text())


def limits(row: dict, units: int) -> tuple[float | None, float | None]:
    k = units / 2 if row.get("scale") == "units" else 1.0
    lo = row.get("min")
    hi = row.get("max")
    return (None if lo is None else lo * k, None if hi is None else hi * k)


def judge(row: dict, value: float, units: int) -> bool:
    lo, hi = limits(row, units)
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False
    return (lo is None or value >= lo) and (hi is None or value <= hi)

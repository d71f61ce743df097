"""The specification table is complete and every limit carries its hand-analysis reason."""
from edtil.spec import judge, limits, load_spec

# rows the specification table must hold (more rows may stand beside them)
REQUIRED_ROWS = {"conversion_gain", "eq4_fit_error", "f3db", "droop", "dump_time", "offset_mean",
                 "offset_sigma", "i_int", "i_idle", "area", "hbt_vce_max"}


def test_rows_present_with_limits_units_and_hand_reason():
    spec = load_spec()
    ids = [r["id"] for r in spec["rows"]]
    assert REQUIRED_ROWS <= set(ids)
    assert len(ids) == len(set(ids))
    for r in spec["rows"]:
        assert r.get("unit") and r.get("hand") and r.get("bench"), r["id"]
        assert ("min" in r) or ("max" in r), r["id"]
    assert "287" in next(r for r in spec["rows"] if r["id"] == "i_int")["paper"]
    assert set(spec["corners"]["short"]) >= {"tt", "ss_hot", "ff_cold"}


def test_judge_and_scaling():
    row = {"id": "x", "min": 10, "max": 20, "scale": "units"}
    assert limits(row, 2) == (10, 20) and limits(row, 4) == (20, 40)
    assert judge(row, 15, 2) and not judge(row, 25, 2) and judge(row, 25, 4)
    assert not judge({"max": 1}, float("nan"), 2)


import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "datasheet/table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def row(corner, value, sample=0, figure="fall_v_27c", bench="trips", conditions="-"):
    return {"bench": bench, "corner": corner, "sample": sample, "figure": figure, "value": value, "conditions": conditions,
            "run": f"build/datasheet/{bench}/spec/{bench}/{corner}"}


def test_extremes_pick_the_lowest_and_highest_in_either_order():
    entries = [row("tt", 1.620), row("ss_cold", 1.627), row("ff_hot", 1.615, sample=3)]
    assert [entry["value"] for entry in table.extremes(entries)] == [1.615, 1.627]
    assert [entry["value"] for entry in table.extremes(entries[::-1])] == [1.615, 1.627]
    with pytest.raises(table.TableError):
        table.extremes([])


def test_pick_leaves_out_nan_and_other_figures():
    rows = [row("tt", 1.62), row("ss_cold", float("nan")), row("ff_hot", 1.61, figure="rise_v_27c")]
    assert [entry["corner"] for entry in table.pick(rows, "trips", ["fall_v_27c"])] == ["tt"]


def test_typical_is_the_nominal_tt_run_only():
    rows = [row("tt", 1.62), row("tt", 1.63, sample=2), row("ss_cold", 1.627)]
    assert table.typical(rows, "trips", "fall_v_27c")["value"] == 1.62
    with pytest.raises(table.TableError):
        table.typical(rows[1:], "trips", "fall_v_27c")


def test_where_names_corner_temperature_sample_and_ramp():
    assert table.where(row("ff_hot", 1.6, sample=4, figure="fall_v_70c")) == "ff_hot 70 C sample 4"
    assert table.where(row("ss_cold", 1.6, figure="hysteresis_mv_0c")) == "ss_cold 0 C"
    assert table.where(row("tt", 0.4, bench="ramp", conditions="tramp_1e-05", figure="released_ms")) == "tt 10 us ramp"

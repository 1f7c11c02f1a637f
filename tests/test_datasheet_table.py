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


CONDITIONS = {(0.85, 20): "dip_0.85", (0.75, 20): "dip_0.75", (0.65, 20): "dip_0.65", (0.55, 20): "dip_0.55", (0.50, 20): "dip_0.5",
              (0.50, 200): "dip_0.5_tedge_0.0002"}


def brownout_rows(corner, por_at_050):
    rows = []
    for (bottom, edge), conditions in CONDITIONS.items():
        kept = bottom > 0.7
        por = edge == 200 or (bottom == 0.50 and por_at_050)
        for kind, value in (("kept", kept), ("cleared", not kept), ("por_fell", por), ("mixed", 0)):
            rows.append(dict(row(corner, float(value), bench="brownout_cells", figure=kind), conditions=conditions,
                             netlist="extracted, routed kit cells",
                             run=f"build/datasheet/brownout_cells_{corner}/spec/brownout_cells/{corner}_{conditions}"))
    return rows


def test_power_on_zone_tells_each_corner_and_the_cause_of_each_clear():
    rows = brownout_rows("ff_hot", True) + brownout_rows("tt", False)
    for order in (rows, rows[::-1]):
        corners, lines, runs = table.power_on_zone(order)
        assert corners == ["tt", "ff_hot"]
        assert lines[0] == ("0.85", "20", "kept", "kept")
        assert lines[4] == ("0.50", "20", "cleared by the held-state check", "cleared by por_n")
        assert lines[5] == ("0.50", "200", "cleared by por_n", "cleared by por_n")
        assert runs == [("build/datasheet/brownout_cells_ff_hot", "extracted, routed kit cells"),
                        ("build/datasheet/brownout_cells_tt", "extracted, routed kit cells")]
    markdown = table.power_on_markdown(corners, lines, runs)
    assert "| Dip bottom (V) | Edges (us) | tt | ff_hot |\n|---|---|---|---|\n" in markdown


def test_power_on_zone_refuses_no_run_a_second_run_a_missing_dip_or_a_garbled_dip():
    with pytest.raises(table.TableError):
        table.power_on_zone([row("tt", 1.62)])
    with pytest.raises(table.TableError):
        table.power_on_zone(brownout_rows("tt", False) + brownout_rows("tt", True))
    with pytest.raises(table.TableError):
        table.power_on_zone([entry for entry in brownout_rows("tt", False) if entry["conditions"] != "dip_0.65"])
    garbled = [dict(entry, value=1.0) if entry["figure"] == "mixed" and entry["conditions"] == "dip_0.65" else entry
               for entry in brownout_rows("tt", False)]
    with pytest.raises(table.TableError):
        table.power_on_zone(garbled)


def test_fill_replaces_only_the_marked_block():
    begin, end = "<!-- BEGIN power-on zone, written by datasheet/table.py -->", "<!-- END power-on zone -->"
    text = f"# Datasheet\n\n{begin}\nold table\n{end}\n\nmore\n"
    assert table.fill(text, "power-on zone", "| new |\n") == f"# Datasheet\n\n{begin}\n| new |\n{end}\n\nmore\n"
    for broken in (text.replace(begin, ""), text.replace(end, ""), text + end, f"{end}\n{begin}\n"):
        with pytest.raises(table.TableError):
            table.fill(broken, "power-on zone", "| new |\n")

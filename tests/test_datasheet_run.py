import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_run", ROOT / "datasheet/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_figures_reads_names_and_numbers_and_keeps_nan():
    text = "kept_code = 14\ntrips: a remark = 3\nfall_v_0c = 1.6176\nrise_v_0c = nan\nfall_edges_0c = 1e+00\nbad = 1.2.3\n"
    found = run.figures(text)
    assert found["kept_code"] == 14 and found["fall_v_0c"] == pytest.approx(1.6176) and found["fall_edges_0c"] == 1
    assert math.isnan(found["rise_v_0c"]) and "bad" not in found and "a remark" not in found


def test_run_folders_tell_corner_conditions_and_sample(tmp_path):
    for name in ("tt", "ss_cold_sample_3", "ff_hot_fall_v_1.62030_held_code_14.0", "tt_tramp_1e-05"):
        (tmp_path / "spec/bench" / name).mkdir(parents=True)
    found = {folder.name: rest for folder, *rest in run.run_folders(tmp_path, "bench")}
    assert found == {"tt": ["tt", "-", 0], "ss_cold_sample_3": ["ss_cold", "-", 3],
                     "ff_hot_fall_v_1.62030_held_code_14.0": ["ff_hot", "fall_v_1.62030_held_code_14.0", 0],
                     "tt_tramp_1e-05": ["tt", "tramp_1e-05", 0]}


def test_run_folders_refuse_an_empty_run_or_an_unknown_corner(tmp_path):
    with pytest.raises(run.RunError):
        run.run_folders(tmp_path, "bench")
    (tmp_path / "spec/bench/fs_warm").mkdir(parents=True)
    with pytest.raises(run.RunError):
        run.run_folders(tmp_path, "bench")


def test_collect_replaces_earlier_rows_and_refuses_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    folder = tmp_path / "out/spec/delay/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("delay_us_5mv = 12.5\n")
    rows = [{"run": "out/spec/delay/tt", "bench": "delay", "figure": "delay_us_5mv", "value": 99.0},
            {"run": "other/spec/x/tt", "bench": "x", "figure": "y", "value": 1.0}]
    run.collect(rows, Path("out"), "delay", "signoff sim ...", expect=["delay_us_5mv"])
    assert [(row["bench"], row["value"]) for row in rows] == [("x", 1.0), ("delay", 12.5)]
    with pytest.raises(run.RunError):
        run.collect(rows, Path("out"), "delay", "signoff sim ...", expect=["delay_us_10mv"])


def test_nominal_takes_the_one_nominal_value():
    rows = [{"bench": "trips", "corner": "tt", "sample": 0, "figure": "kept_code", "value": 14.0},
            {"bench": "trips", "corner": "tt", "sample": 3, "figure": "kept_code", "value": 15.0}]
    assert run.nominal(rows, "trips", "tt", "kept_code") == 14
    with pytest.raises(run.RunError):
        run.nominal(rows, "trips", "ss_cold", "kept_code")
    with pytest.raises(run.RunError):
        run.nominal(rows + [dict(rows[0], value=float("nan"), corner="ff_hot")], "trips", "ff_hot", "kept_code")


def test_collect_reads_a_deck_log_with_its_netlist_and_refuses_a_garbled_dip(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    folder = tmp_path / "out/spec/brownout_cells/ff_hot_dip_0.5_tedge_0.0002"
    folder.mkdir(parents=True)
    figures = "kept = 0\ncleared = 1\npor_fell = 1\nmixed = 0\n"
    (folder / "run.log").write_text("code_before          =  1.400000e+01 at=  5.800000e-04\n" + figures)
    keys = {"logs": ("run.log",), "expect": run.brownout.expected_figures(), "netlist": run.KIT_CELL_NETLIST,
            "check": run.brownout.outcome}
    rows = []
    run.collect(rows, Path("out"), "brownout_cells", "signoff sim ...", **keys)
    assert len(rows) == 4 and {row["netlist"] for row in rows} == {run.KIT_CELL_NETLIST}
    assert {row["conditions"] for row in rows} == {"dip_0.5_tedge_0.0002"}
    assert "code_before" not in {row["figure"] for row in rows}
    (folder / "run.log").write_text(figures.replace("kept = 0", "kept = 1"))
    with pytest.raises(run.RunError):
        run.collect(rows, Path("out"), "brownout_cells", "signoff sim ...", **keys)
    (folder / "run.log").write_text(figures.replace("mixed = 0\n", ""))
    with pytest.raises(run.RunError):
        run.collect(rows, Path("out"), "brownout_cells", "signoff sim ...", **keys)


def test_chosen_corners_keep_the_datasheet_order_and_refuse_unknown_or_repeated_names():
    assert run.chosen_corners("ff_hot,tt") == ["tt", "ff_hot"]
    assert run.chosen_corners("ss_cold") == ["ss_cold"]
    for text in ("", "fs_warm", "tt,tt", "tt,ss"):
        with pytest.raises(run.RunError):
            run.chosen_corners(text)

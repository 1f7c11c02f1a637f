import math

import pytest

from measure.records import (CODE_COLUMNS, RecordError, code_deck, predicted_trip, read_rows, stimulus, window,
                             worst_error_mv, write_rows)

PARAMETERS = {"vref_14": 0.540237, "vref_15": 0.542302, "line": 1.4e-4, "vref_supply": 1.8, "offset_monitor": -0.2e-3,
              "tap_error": -0.12e-3}


def test_predicted_trip_is_three_times_the_input_trip():
    # 3 x (0.540237 - 0.18 x 1.4e-4 - 0.2e-3 + 0.12e-3)
    assert predicted_trip(PARAMETERS, 14) == pytest.approx(1.620396, abs=1e-6)
    assert predicted_trip(PARAMETERS, 15) - predicted_trip(PARAMETERS, 14) == pytest.approx(3 * 2.065e-3, abs=1e-9)
    with pytest.raises(KeyError):
        predicted_trip(PARAMETERS, 16)


def test_window_releases_above_the_rising_trip_and_falls_through_the_trip():
    release, start, stop, end = window(1.62, 1.8)
    assert release == 1.8 and start == pytest.approx(1.65) and stop == pytest.approx(1.59)
    assert end == pytest.approx(2e-3 + 0.03)  # 60 mV at 2 mV/ms
    assert window(1.73, 1.8)[0] == pytest.approx(1.82)


def test_stimulus_places_every_level():
    text, end = stimulus(1.62, 1.8)
    assert "{" not in text.replace("{vdd}", "")
    assert "0.0019 1.65 0.002 1.65 0.032 1.59)" in text
    assert end == pytest.approx(0.032)


def test_code_decks_differ_only_in_what_they_simulate():
    transistors = code_deck(5, 1.56, 1.8, "/h/header.spice", "/n/cells.spice").split("\n")
    modelled = code_deck(5, 1.56, 1.8, card=".model irotrip_core irotrip_model").split("\n")
    assert ".include /h/header.spice" in transistors and not any(line.startswith("pre_osdi") for line in transistors)
    assert any(line.startswith("pre_osdi") for line in modelled) and ".model irotrip_core irotrip_model" in modelled
    assert ".param held_code=5 held_at=0.001" in transistors and ".param held_code=5 held_at=0.001" in modelled
    stimulus_lines = lambda lines: [line for line in lines if line[:1] in ("v", "r", "+")]
    assert stimulus_lines(transistors) == stimulus_lines(modelled)


def row(code, transistor, modelled, transistor_edges=1, model_edges=1):
    return {"code": code, "transistor_fall_v": transistor, "model_fall_v": modelled, "transistor_edges": transistor_edges,
            "model_edges": model_edges}


def test_worst_error_takes_the_largest_size_in_either_order():
    rows = [row(0, 1.5290, 1.5285), row(1, 1.5350, 1.5372), row(2, 1.5410, 1.5403)]
    assert worst_error_mv(rows) == (pytest.approx(2.2), 0)
    assert worst_error_mv(rows[::-1]) == (pytest.approx(2.2), 0)
    rows = [row(0, 1.5290, 1.5250), row(1, 1.5350, 1.5372)]
    assert worst_error_mv(rows)[0] == pytest.approx(4.0)
    assert worst_error_mv(rows[::-1])[0] == pytest.approx(4.0)


def test_worst_error_counts_codes_without_one_edge():
    rows = [row(0, 1.529, 1.5291), row(1, math.nan, 1.535, transistor_edges=3), row(2, 1.541, math.nan, model_edges=0)]
    worst, missing = worst_error_mv(rows)
    assert worst == pytest.approx(0.1) and missing == 2
    assert math.isnan(worst_error_mv([rows[1]])[0])


def test_rows_round_trip_and_refuse_garbled_files(tmp_path):
    path = tmp_path / "codes.csv"
    rows = [{"code": 0, "predicted_v": 1.53, "transistor_edges": 1, "transistor_fall_v": 1.5292, "model_edges": 1,
             "model_fall_v": 1.5288, "difference_mv": -0.4}]
    write_rows(path, rows, CODE_COLUMNS)
    assert read_rows(path, CODE_COLUMNS)[0]["difference_mv"] == pytest.approx(-0.4)
    with pytest.raises(RecordError):
        read_rows(tmp_path / "missing.csv", CODE_COLUMNS)
    path.write_text(path.read_text().replace("1.5292", "none"))
    with pytest.raises(RecordError):
        read_rows(path, CODE_COLUMNS)
    path.write_text("code,other\n1,2\n")
    with pytest.raises(RecordError):
        read_rows(path, CODE_COLUMNS)
    path.write_text(",".join(CODE_COLUMNS) + "\n")
    with pytest.raises(RecordError):
        read_rows(path, CODE_COLUMNS)

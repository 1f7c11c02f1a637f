import numpy as np
import pytest

from measure.waves import MeasureError, at, crossings, first_crossing, peak_ratio, read, rising_edges, running_mean, settle_time


def write(path, text):
    path.write_text(text)
    return path


def test_read_takes_columns_by_name(tmp_path):
    columns = read(write(tmp_path / "a.data", " time v(vdd) v(rst_n)\n 0 0 0\n 1e-6 1.8 0.2\n 2e-6 1.8 1.7\n"), ["v(VDD)"])
    assert columns["v(vdd)"].tolist() == [0, 1.8, 1.8]
    assert columns["v(rst_n)"][2] == pytest.approx(1.7)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n 1 2 3\n", " time v(a)\n 0 nan\n 1 2\n"])
def test_read_refuses_a_garbled_file(tmp_path, text):
    with pytest.raises(MeasureError):
        read(write(tmp_path / "a.data", text))


def test_read_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "none.data")
    with pytest.raises(MeasureError):
        read(write(tmp_path / "a.data", " time v(a)\n 0 1\n 1 2\n"), ["v(b)"])


def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == [pytest.approx(0.5)]
    assert crossings(time, value, 1.0, "fall") == [pytest.approx(2.5)]
    assert crossings(time, value, 1.5, "either") == [pytest.approx(0.75), pytest.approx(2.25)]
    assert crossings(time, value, 1.0, "rise", start=1.0) == []
    with pytest.raises(MeasureError):
        first_crossing(time, value, 3.0, "rise")
    with pytest.raises(ValueError):
        crossings(time, value, 1.0, "up")


def test_at_interpolates_inside_the_run_only():
    assert at([0, 2], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        at([0, 2], [1.0, 3.0], 2.5)


def test_settle_time_takes_the_last_excursion():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 4, 2.0, 1.0)
    assert settle_time(time, value, 1.0, 0.1, 1.0) == pytest.approx(3.0)
    assert settle_time(time, value, 1.0, 0.1, 5.0) == 0.0
    # A moving reference: the signal follows twice the reference until 6 s, then the reference itself.
    reference = 1 + time / 10
    signal = np.where(time < 6, 2 * reference, reference)
    assert settle_time(time, signal, reference, 0.05, 0.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        settle_time(time, 2.0 * np.ones_like(time), 1.0, 0.1, 0.0)


def test_peak_ratio_finds_the_highest_in_either_order():
    time = np.arange(4.0)
    first = peak_ratio(time, [0.1, 0.5, 0.2, 0.9], [1, 1, 1, 1], [True, True, True, False])
    second = peak_ratio(time, [0.2, 0.1, 0.5, 0.9], [1, 1, 1, 1], [True, True, True, False])
    assert first == second == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        peak_ratio(time, [0, 0, 0, 0], [1, 1, 1, 1], [False] * 4)


def test_rising_edges_counts_inside_the_window():
    time = np.arange(0, 10.5, 0.5)
    clock = (np.floor(time) % 2 == 1).astype(float)
    assert rising_edges(time, clock, 0.5, 0.0, 10.0) == 5
    assert rising_edges(time, clock, 0.5, 2.0, 6.0) == 2


def test_running_mean_removes_a_short_spike_and_keeps_a_step():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time >= 5e-6, 2.0, 1.0)
    value[(time > 2e-6) & (time < 2.002e-6)] = 100.0
    mean = running_mean(time, value, 1e-6)
    assert np.max(mean[time < 4e-6]) < 1.3
    assert mean[np.searchsorted(time, 5.5e-6)] == pytest.approx(1.5, abs=0.01)
    assert mean[-1] == pytest.approx(2.0)

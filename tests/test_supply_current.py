import numpy as np
import pytest

from measure.supply_current import LEVELS, level_current, mean_over, supply_points, windows
from measure.waves import MeasureError


def test_mean_over_weights_by_time_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0, 10.0, 20.0])
    assert mean_over(time, value, 0.0, 2.0) == pytest.approx(10.0)
    assert mean_over(time, value, 1.0, 2.0) == pytest.approx(15.0)
    ramp_time = np.linspace(0, 1, 11) ** 2
    assert mean_over(ramp_time, 3 * ramp_time, 0.2, 0.8) == pytest.approx(1.5)


def test_mean_over_refuses_a_window_outside_or_empty():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        mean_over(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        mean_over(time, time, 0.51, 0.55)


def staircase(current_na, drift_na=0.0):
    """A run of the deck's supply, with the source current of each level (negative, as ngspice gives it)."""
    points = supply_points(1.8)
    time = np.arange(0, points[-1][0], 1e-6)
    supply = np.interp(time, *zip(*points))
    current = np.zeros_like(time)
    for (level, start, stop), amps in zip(windows(), current_na):
        inside = (time >= stop - 0.5e-3) & (time <= stop)
        current[inside] = -(amps + drift_na * (time[inside] - start) / (stop - start)) * 1e-9
    return {"time": time, "v(vdd)": supply, "i(vsupply)": current}


def test_levels_fall_from_1v95_to_1v2_and_windows_end_each_dwell():
    assert LEVELS[0] == 1.95 and LEVELS[-1] == 1.20 and all(a > b for a, b in zip(LEVELS, LEVELS[1:]))
    points = supply_points(1.7)
    for level, start, stop in windows():
        assert np.interp([start, stop], *zip(*points)) == pytest.approx([level, level])


def test_level_current_reads_each_level_in_nanoamps():
    currents = [80.0 + 2 * index for index in range(len(LEVELS))]
    columns = staircase(currents)
    found = [level_current(columns, level, start, stop) for level, start, stop in windows()]
    assert found == pytest.approx(currents, rel=1e-3)


def test_level_current_refuses_a_drifting_current_or_the_wrong_level():
    columns = staircase([100.0] * len(LEVELS), drift_na=5.0)
    level, start, stop = windows()[3]
    with pytest.raises(MeasureError):
        level_current(columns, level, start, stop)
    columns = staircase([100.0] * len(LEVELS))
    with pytest.raises(MeasureError):
        level_current(columns, 1.80, *windows()[4][1:])

import numpy as np
import pytest

from measure.startup import startup_times
from measure.waves import MeasureError


def power_up(done_ms, release_ms):
    time = np.linspace(0, 2e-3, 20001)
    vdd = np.minimum(time / 1e-3, 1.0) * 1.8
    cal_done = np.where(time > done_ms * 1e-3, vdd, 0.0)
    rst_n = np.where(time > release_ms * 1e-3, vdd, 0.0)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n, "v(cal_done)": cal_done}


def test_startup_times_are_taken_from_the_start_of_the_ramp():
    assert startup_times(power_up(1.4, 1.45)) == (pytest.approx(1.4, abs=1e-3), pytest.approx(1.45, abs=1e-3))
    assert startup_times(power_up(0.9, 1.6)) == (pytest.approx(0.9, abs=1e-3), pytest.approx(1.6, abs=1e-3))


def test_startup_times_refuse_an_early_release_or_a_missing_edge():
    with pytest.raises(MeasureError):
        startup_times(power_up(1.5, 1.4))
    with pytest.raises(MeasureError):
        startup_times(power_up(3.0, 3.0))

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("clock_pwl", Path(__file__).parent.parent / "scripts/clock_pwl.py")
clock_pwl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock_pwl)


def test_edges_keep_their_times_and_ramp_values():
    points = clock_pwl.edges(5e-6, 10e-6, 10e-6, 20e-9, 1e-9, (0.4, 0.7), (0.5, 0.8))
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(points) == 1 + 2 * (1 + 7 + 1)
    assert points[1] == (5e-6, "0")
    assert points[2][0] == pytest.approx(5.008e-6) and points[2][1] == "{0.4*vdd}"
    assert points[8][0] == pytest.approx(5.014e-6) and points[8][1] == "{0.7*vdd}"
    assert points[9][0] == pytest.approx(5.02e-6) and points[9][1] == "{vdd}"
    assert points[11][0] == pytest.approx(10.01e-6) and points[11][1] == "{0.5*vdd}"
    assert points[17][0] == pytest.approx(10.016e-6) and points[17][1] == "{0.2*vdd}"
    assert points[-1][0] == pytest.approx(10.02e-6) and points[-1][1] == "0"

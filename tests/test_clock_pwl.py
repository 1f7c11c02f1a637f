import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("clock_pwl", Path(__file__).parent.parent / "scripts/clock_pwl.py")
clock_pwl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock_pwl)


def test_edges_have_a_corner_every_step_along_the_whole_edge():
    points = clock_pwl.edges(5e-6, 10e-6, 10e-6, 20e-9, 1e-9)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(points) == 1 + 2 * 21
    assert points[1] == (5e-6, "0")
    assert points[2][0] == pytest.approx(5.001e-6) and points[2][1] == "{0.05*vdd}"
    assert points[11][0] == pytest.approx(5.010e-6) and points[11][1] == "{0.5*vdd}"
    assert points[20][0] == pytest.approx(5.019e-6) and points[20][1] == "{0.95*vdd}"
    assert points[21][0] == pytest.approx(5.02e-6) and points[21][1] == "{vdd}"
    assert points[22] == (10e-6, "{vdd}")
    assert points[23][0] == pytest.approx(10.001e-6) and points[23][1] == "{0.95*vdd}"
    assert points[41][0] == pytest.approx(10.019e-6) and points[41][1] == "{0.05*vdd}"
    assert points[-1][0] == pytest.approx(10.02e-6) and points[-1][1] == "0"


def test_corners_follow_the_step():
    points = clock_pwl.edges(5e-6, 10e-6, 5e-6, 20e-9, 0.5e-9)
    assert len(points) == 1 + 41
    assert points[2][0] == pytest.approx(5.0005e-6) and points[2][1] == "{0.025*vdd}"

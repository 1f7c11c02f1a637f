import math

import numpy as np
import pytest

from measure.glitch import BOTTOMS_V, EDGE, FIRST_STAGE, GAP, WIDTHS_US, asserted, schedule, shortest, supply_points
from measure.waves import MeasureError


def test_shortest_takes_the_first_width_above_every_clear_one():
    assert shortest([1, 2, 5, 10], [False, False, True, True]) == (5, 2)
    assert shortest([10, 5, 2, 1], [True, True, False, False]) == (5, 2)
    assert shortest([1, 2, 5, 10], [False, True, False, True]) == (10, 5)


def test_shortest_gives_nan_where_nothing_or_everything_asserts():
    short, clear = shortest([1, 2, 5], [False, False, False])
    assert math.isnan(short) and clear == 5
    short, clear = shortest([1, 2, 5], [True, True, True])
    assert short == 1 and math.isnan(clear)


def test_schedule_covers_every_bottom_and_width_in_order():
    glitches = schedule()
    assert len(glitches) == len(BOTTOMS_V) * len(WIDTHS_US)
    assert [width for bottom, width, _ in glitches[:len(WIDTHS_US)]] == list(WIDTHS_US)
    starts = [start for _, _, start in glitches]
    assert np.diff(starts) == pytest.approx(GAP)
    points = supply_points(1.8)
    bottom, width, start = glitches[20]
    assert np.interp(start + EDGE + width * 0.5e-6, *zip(*points)) == pytest.approx(bottom)
    assert np.interp(start + 3 * EDGE + width * 1e-6, *zip(*points)) == pytest.approx(1.70)


def trace(fall_after_us, released=True, first_stage_off=0.0):
    start = 2e-3
    time = np.arange(1e-3, start + GAP, 0.5e-6)
    vdd = np.full_like(time, 1.7)
    high = np.ones_like(time, bool) if released else time > start + 10e-6
    if fall_after_us is not None:
        high &= ~((time > start + fall_after_us * 1e-6) & (time < start + fall_after_us * 1e-6 + 30e-6))
    first_stage = 0.1 + np.where(time > 1.9e-3, first_stage_off, 0.0)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": high * vdd, FIRST_STAGE: first_stage}, start


def test_asserted_sees_a_reset_pulse_inside_the_gap_only():
    assert asserted(*trace(5)) is True
    assert asserted(*trace(None)) is False
    assert asserted(*trace(GAP * 1e6 + 50)) is False


def test_asserted_refuses_a_reset_that_is_low_before_the_glitch():
    with pytest.raises(MeasureError):
        asserted(*trace(None, released=False))


@pytest.mark.parametrize("off", [0.02, -0.02])
def test_asserted_refuses_a_comparator_still_moving_from_the_glitch_before(off):
    assert asserted(*trace(5, first_stage_off=off / 4)) is True
    with pytest.raises(MeasureError):
        asserted(*trace(5, first_stage_off=off))

import math

import numpy as np
import pytest

from measure.delay import EDGE, FROM_V, HOLD, PERIOD, levels, step_delay, step_starts, supply_points


def run(delays_us, trip_v=1.62, chatter=False, released=True):
    """The deck's supply with RST_N falling each delay after the supply crosses trip_v, and rising 20 us after the step returns."""
    bottoms = levels(trip_v)
    points = supply_points(1.8, bottoms)
    time = np.arange(0, points[-1][0], 0.1e-6)
    vdd = np.interp(time, *zip(*points))
    high = np.ones_like(time, bool)
    for start, bottom, delay in zip(step_starts(len(bottoms)), bottoms, delays_us):
        crossed = start + EDGE * (FROM_V - trip_v) / (FROM_V - bottom)
        low = (time >= crossed + delay * 1e-6) & (time < start + 2 * EDGE + HOLD + 20e-6)
        high &= ~low
        if chatter:
            high |= (time >= crossed + delay * 1e-6 + 2e-6) & (time < crossed + delay * 1e-6 + 3e-6)
    if not released:
        high &= time > step_starts(1)[0] + PERIOD
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": high * vdd}


def test_levels_put_each_overdrive_below_the_trip_and_end_on_the_step_of_the_specification():
    assert levels(1.62) == pytest.approx([1.615, 1.61, 1.60, 1.57, 1.52, 1.55])


def test_delay_is_taken_from_the_trip_crossing_to_the_reset_edge():
    delays = [12.0, 8.0, 5.0, 3.0, 2.0, 3.5]
    columns = run(delays)
    found = [step_delay(columns, start, 1.62)[0] for start in step_starts(6)]
    assert found == pytest.approx(delays, abs=0.15)


def test_delay_follows_the_trip_it_is_given():
    columns = run([6.0] * 6, trip_v=1.62)
    # The same edge timed from a higher crossing of the same step comes out longer.
    later = step_delay(columns, step_starts(6)[5], 1.69)[0]
    assert later > step_delay(columns, step_starts(6)[5], 1.62)[0]


def test_delay_refuses_chatter_a_held_reset_and_a_missing_edge():
    delay, reason = step_delay(run([5.0] * 6, chatter=True), step_starts(6)[0], 1.62)
    assert math.isnan(delay) and "edges" in reason
    delay, reason = step_delay(run([5.0] * 6, released=False), step_starts(6)[0], 1.62)
    assert math.isnan(delay) and "low before" in reason
    delay, reason = step_delay(run([5000.0] * 6), step_starts(6)[0], 1.62)
    assert math.isnan(delay) and "never fell" in reason

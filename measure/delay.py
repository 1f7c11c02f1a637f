"""Reset delay against overdrive: supply steps from 1.70 V to below the falling trip, with the code held."""

import sys

from . import held
from .spice import SimulationError, simulate
from .waves import MeasureError, at, crossings, read

OVERDRIVES_MV = (5, 10, 20, 50, 100)
SPEC_STEP_V = 1.55  # the specification's step, 1.70 to 1.55 V
SPEC_STEP_FROM_V = 1.69  # the monitor bench times that step from here
FROM_V = 1.70
HELD_AT = 0.4e-3
FIRST_STEP = 1.5e-3
EDGE = 1e-6
HOLD = 1e-3
PERIOD = 2e-3


def levels(fall_v):
    """The bottom of each step: below the falling trip by each overdrive, then the specification's step."""
    return [fall_v - overdrive / 1e3 for overdrive in OVERDRIVES_MV] + [SPEC_STEP_V]


def step_starts(count):
    return [FIRST_STEP + index * PERIOD for index in range(count)]


def supply_points(vdd, bottoms):
    points = [(0, 0), (10e-6, vdd), (1.0e-3, vdd), (1.1e-3, FROM_V)]
    for start, bottom in zip(step_starts(len(bottoms)), bottoms):
        points += [(start, FROM_V), (start + EDGE, bottom), (start + EDGE + HOLD, bottom), (start + 2 * EDGE + HOLD, FROM_V)]
    points.append((step_starts(len(bottoms))[-1] + PERIOD, FROM_V))
    return points


def step_delay(columns, start, trip_v):
    """Time from the supply crossing trip_v on the step at start to RST_N falling through half the supply, in us.

    nan when RST_N is not released before the step, never falls in the step, or has any edge besides its one fall and its
    one rise in the period; the reason goes with it.
    """
    time, vdd, rst_n = columns["time"], columns["v(vdd)"], columns["v(rst_n)"]
    if at(time, rst_n, start) < at(time, vdd, start) / 2:
        return float("nan"), "RST_N was low before the step"
    edges = crossings(time, rst_n - vdd / 2, 0, "either", start, start + PERIOD)
    falls = crossings(time, rst_n - vdd / 2, 0, "fall", start, start + PERIOD)
    if not falls:
        return float("nan"), "RST_N never fell"
    if len(edges) != 2 or len(falls) != 1:
        return float("nan"), f"RST_N has {len(edges)} edges in the step's period, not one fall and one rise"
    crossed = crossings(time, vdd - trip_v, 0, "fall", start, start + 2 * EDGE)
    if len(crossed) != 1:
        return float("nan"), f"the supply crosses {trip_v:.4f} V {len(crossed)} times on the step's edge"
    return (falls[0] - crossed[0]) * 1e6, ""


def main():
    folder, header, netlist, code = held.environment()
    vdd, fall_v = held.parameter("vdd"), held.parameter("fall_v")
    bottoms = levels(fall_v)
    points = supply_points(vdd, bottoms)
    control = f"""
set wr_singlescale
set wr_vecnames
tran 0.1u {points[-1][0]:g} 0 1u
wrdata delay.data v(vdd) v(rst_n)
"""
    deck = folder / "delay.sp"
    deck.write_text(held.deck(f"irotrip reset delay against overdrive, code {code} held", header, netlist,
                              f"vsupply vdd 0 pwl({held.pwl(points)})", control, "v(vdd) v(rst_n)", HELD_AT))
    simulate(deck, "the delay deck")
    columns = read(folder / "delay.data", ["time", "v(vdd)", "v(rst_n)"])
    starts = step_starts(len(bottoms))
    for overdrive, start in zip(OVERDRIVES_MV, starts):
        delay, reason = step_delay(columns, start, fall_v)
        if reason:
            print(f"delay: {overdrive} mV below the trip: {reason}")
        print(f"delay_us_{overdrive}mv = {delay:.6g}")
    delay, reason = step_delay(columns, starts[-1], fall_v)
    if reason:
        print(f"delay: step to {SPEC_STEP_V} V: {reason}")
    print(f"step_delay_us = {delay:.6g}")
    spec_delay, reason = step_delay(columns, starts[-1], SPEC_STEP_FROM_V)
    print(f"step_delay_from_1v69_us = {spec_delay:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"delay: {error}")

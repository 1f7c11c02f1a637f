"""Supply current in monitor mode against the supply, with the code held and the clock stopped."""

import sys

import numpy as np

from . import held
from .spice import SimulationError, simulate
from .waves import MeasureError, at, read

LEVELS = tuple(round(1.95 - 0.05 * step, 2) for step in range(16))  # 1.95 V down to 1.20 V
HELD_AT = 0.4e-3
STAIRS_FROM = 1.0e-3
EDGE = 20e-6
DWELL = 0.5e-3
WINDOW = 0.2e-3  # averaged at the end of each dwell
# A level counts as settled when the two halves of its window agree within 1% or 0.2 nA.
SETTLE_SHARE = 0.01
SETTLE_FLOOR_NA = 0.2


def supply_points(vdd):
    points = [(0, 0), (10e-6, vdd), (STAIRS_FROM, vdd)]
    for step, level in enumerate(LEVELS):
        start = STAIRS_FROM + step * DWELL
        points += [(start + EDGE, level), (start + DWELL, level)]
    points.append((points[-1][0] + EDGE, LEVELS[-1]))
    return points


def windows():
    """(level, start, stop) of each averaging window."""
    return [(level, STAIRS_FROM + (step + 1) * DWELL - WINDOW, STAIRS_FROM + (step + 1) * DWELL) for step, level in enumerate(LEVELS)]


def mean_over(time, value, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop], which must lie inside the run and hold samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    if not np.any((time >= start) & (time <= stop)):
        raise MeasureError(f"the window {start:g} to {stop:g} s holds no time point")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def level_current(columns, level, start, stop):
    """Mean supply current in nA over a window, after checking the supply level and that the current has settled."""
    time = columns["time"]
    supply = at(time, columns["v(vdd)"], (start + stop) / 2)
    if abs(supply - level) > 1e-3:
        raise MeasureError(f"the supply is {supply:.4f} V in the window of the {level} V level")
    current = -columns["i(vsupply)"] * 1e9
    middle = (start + stop) / 2
    first, second = mean_over(time, current, start, middle), mean_over(time, current, middle, stop)
    if abs(second - first) > max(SETTLE_SHARE * abs(second), SETTLE_FLOOR_NA):
        raise MeasureError(f"at {level} V the current moves from {first:.2f} to {second:.2f} nA within its window, so it has not settled")
    return mean_over(time, current, start, stop)


def name(level):
    return f"{level:.2f}".replace(".", "v")


def main():
    folder, header, netlist, code = held.environment()
    vdd = float(held.parameter("vdd"))
    points = supply_points(vdd)
    # Gear integration: with the trapezoidal rule the supply current rang from one time step to the next
    # at ss_cold (140 and -16 nA about a mean of 62 nA), and a window's mean then hung on its last step.
    control = f"""
set wr_singlescale
set wr_vecnames
option method=gear
tran 0.1u {points[-1][0]:g} 0 5u
wrdata supply.data v(vdd) v(rst_n) i(vsupply)
"""
    deck = folder / "supply.sp"
    deck.write_text(held.deck(f"irotrip supply current, code {code} held, clock stopped", header, netlist,
                              f"vsupply vdd 0 pwl({held.pwl(points)})", control, "v(vdd) v(rst_n) i(vsupply)", HELD_AT))
    simulate(deck, "the supply current deck")
    columns = read(folder / "supply.data", ["time", "v(vdd)", "v(rst_n)", "i(vsupply)"])
    for level, start, stop in windows():
        print(f"idd_na_{name(level)} = {level_current(columns, level, start, stop):.6g}")
        print(f"released_{name(level)} = {int(at(columns['time'], columns['v(rst_n)'], stop) > level / 2)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"supply_current: {error}")

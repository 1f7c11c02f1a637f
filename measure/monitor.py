"""Figures of the monitor bench, from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, at, code_of, crossings, first_crossing, read, rising_edges

STEP_START_V = 1.69  # supply level that marks the start of the 1.70 to 1.55 V step
BIT_NAMES = [f"v(trim{bit})" for bit in range(5)]


def code_at(columns, moment):
    """The trim code at a moment, each bit read against half the supply."""
    levels = [at(columns["time"], columns[name], moment) for name in BIT_NAMES]
    return code_of(levels, at(columns["time"], columns["v(vdd)"], moment))


NAMES = ["search_cycles", "kept_code", "code_change", "reset_delay_us", "bias_ok_min_ratio", "early_edges", "rise_edges", "fall_edges",
         "trip_rise_v", "trip_fall_v", "hysteresis_mv"]


def figures(columns):
    """Every figure, and the reason why the rest could not be taken (the circuit never did what is measured)."""
    found = {}
    try:
        _measure(columns, found)
        return found, ""
    except MeasureError as error:
        return found, str(error)


def _measure(columns, found):
    time, vdd, rst_n = columns["time"], columns["v(vdd)"], columns["v(rst_n)"]
    half = vdd / 2
    enable = first_crossing(time, columns["v(en)"] - half, 0, "rise", what="EN")
    done = first_crossing(time, columns["v(cal_done)"] - half, 0, "rise", start=enable, what="CAL_DONE")
    found["search_cycles"] = rising_edges(time, columns["v(clk)"] - half, 0, enable, done)

    found["kept_code"] = code_at(columns, done + 5e-6)
    toggle = first_crossing(time, columns["v(en)"] - half, 0, "fall", start=done, what="EN after CAL_DONE")
    back = first_crossing(time, columns["v(en)"] - half, 0, "rise", start=toggle, what="EN after its toggle")
    found["code_change"] = abs(code_at(columns, back + 50e-6) - found["kept_code"])

    step = first_crossing(time, vdd, STEP_START_V, "fall", start=back, what="the supply step")
    asserted = first_crossing(time, rst_n - half, 0, "fall", start=step - 1e-6, what="RST_N after the supply step")
    found["reset_delay_us"] = (asserted - step) * 1e6
    window = (time >= step) & (time <= step + 100e-6)
    found["bias_ok_min_ratio"] = float(np.min(columns["v(xdut.bias_ok)"][window] / vdd[window]))

    # Every RST_N edge counts, so a reset that chatters at a trip shows as more than one edge there. Before the
    # step RST_N must rise at CAL_DONE and fall and rise with EN, and each slow ramp must hold one edge.
    def edges(start, stop, edge="either"):
        return crossings(time, rst_n - half, 0, edge, start, stop)

    found["early_edges"] = len(edges(enable, step))
    after = time > asserted
    top = float(time[after][np.argmax(vdd[after])])
    found["rise_edges"] = len(edges(asserted + 1e-9, top))
    found["fall_edges"] = len(edges(top, time[-1]))
    rises, falls = edges(asserted + 1e-9, top, "rise"), edges(top, time[-1], "fall")
    if found["rise_edges"] != 1 or found["fall_edges"] != 1 or len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"RST_N has {found['rise_edges']} edges on the slow rise and {found['fall_edges']} on the slow fall, "
                           "not one rise and one fall")
    rise, fall = rises[0], falls[0]
    found["trip_rise_v"] = at(time, vdd, rise)
    found["trip_fall_v"] = at(time, vdd, fall)
    found["hysteresis_mv"] = (found["trip_rise_v"] - found["trip_fall_v"]) * 1e3


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = read(folder / "monitor.data", ["time", "v(vdd)", "v(rst_n)", "v(cal_done)", "v(en)", "v(clk)", *BIT_NAMES, "v(xdut.bias_ok)"])
    found, reason = figures(columns)
    if reason:
        print(f"monitor: {reason}, so the figures after it are not measured")
    for name in NAMES:
        print(f"{name} = {found[name]:.6g}" if name in found else f"{name} = nan")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"monitor: {error}")

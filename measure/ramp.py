"""Figures of the ramp bench: bias settling against its DC value at the same supply, and the reset level during start-up."""

import os
import sys
from pathlib import Path

import numpy as np

from .spice import SimulationError, simulate, with_control
from .waves import MeasureError, crossings, peak_ratio, read, running_mean, settle_time

SETTLE_FROM_V = 1.2  # the bias is timed from the supply passing this level
RESET_FROM_V = 0.9  # reset must be low from this supply up
TOLERANCE = 0.10  # share of the DC current
# The probe's drain current also carries the displacement current of its gate capacitance at every
# logic edge (nanosecond spikes of several nA). A 2 us running mean leaves the channel current.
SMOOTHING = 2e-6


def bias_settle_us(tran, sweep):
    """Time after the supply passes 1.2 V until the bias current stays within 10% of its DC value at the same supply."""
    time, supply = tran["time"], tran["v(vdd)"]
    passed = crossings(time, supply, SETTLE_FROM_V, "rise")
    if not passed:
        raise MeasureError(f"the supply never passes {SETTLE_FROM_V} V")
    current = np.abs(running_mean(time, tran["i(vprobe)"], SMOOTHING))
    order = np.argsort(sweep["v-sweep"])
    reference = np.interp(supply, sweep["v-sweep"][order], np.abs(sweep["i(vprobe)"])[order])
    after = time >= passed[0]
    if np.any(reference[after] <= 0):
        raise MeasureError("the DC sweep gives no bias current at a supply that the ramp reaches after 1.2 V")
    return settle_time(time[after], current[after] / reference[after], 1.0, TOLERANCE, passed[0]) * 1e6


def reset_peak_ratio(tran):
    """Highest RST_N / VDD from VDD = 0.9 V until CAL_DONE rises (or the end of the run)."""
    time, supply = tran["time"], tran["v(vdd)"]
    done = crossings(time, tran["v(cal_done)"] - supply / 2, 0, "rise")
    end = done[0] if done else time[-1]
    return peak_ratio(time, tran["v(rst_n)"], supply, (supply >= RESET_FROM_V) & (time <= end)), bool(done)


DC_SWEEP = """
set wr_singlescale
set wr_vecnames
dc vsupply 0.6 2.0 5m
wrdata ramp_dc.data i(vprobe)
"""


def sweep_supply(folder):
    """The bias current over a DC sweep of the supply, from the same deck with a DC analysis in place of the ramp."""
    deck = folder / "ramp_dc.sp"
    deck.write_text(with_control((folder / "run.sp").read_text(), DC_SWEEP))
    simulate(deck, "the DC sweep of the ramp deck")
    return read(folder / "ramp_dc.data", ["v-sweep", "i(vprobe)"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = sweep_supply(folder)
    tran = read(folder / "ramp_tran.data", ["time", "v(vdd)", "v(rst_n)", "v(cal_done)", "i(vprobe)"])
    ratio, done = reset_peak_ratio(tran)
    if not done:
        print("ramp: CAL_DONE never rose, so the reset level is taken to the end of the run")
    print(f"reset_peak_ratio = {ratio:.6g}")
    print(f"calibrated = {int(done)}")
    try:
        print(f"bias_settle_us = {bias_settle_us(tran, sweep):.6g}")
    except MeasureError as error:
        print(f"ramp: {error}")
        print("bias_settle_us = nan")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"ramp: {error}")

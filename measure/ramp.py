"""Figures of the ramp bench: bias settling against its DC value at the same supply, and the reset level during start-up
and on a return from 0 V."""

import os
import re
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


def power_windows(time, supply, level):
    """(start, stop) of each stretch from a rise of the supply through level until the supply starts its next fall
    through level (the last moment within 1 mV of the stretch's highest supply), or the end of the run."""
    rises = crossings(time, supply, level, "rise")
    falls = crossings(time, supply, level, "fall")
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            windows.append((rise, time[-1]))
            continue
        inside = (time >= rise) & (time <= later[0])
        top = np.nonzero(inside & (supply >= supply[inside].max() - 1e-3))[0]
        windows.append((rise, time[top[-1]]))
    return windows


def bias_settle_us(tran, sweep):
    """Longest time, over the power-up and each return, after the supply passes 1.2 V until the bias current stays within
    10% of its DC value at the same supply, up to the start of the supply's next fall."""
    time, supply = tran["time"], tran["v(vdd)"]
    windows = power_windows(time, supply, SETTLE_FROM_V)
    if not windows:
        raise MeasureError(f"the supply never passes {SETTLE_FROM_V} V")
    current = np.abs(running_mean(time, tran["i(vprobe)"], SMOOTHING))
    order = np.argsort(sweep["v-sweep"])
    reference = np.interp(supply, sweep["v-sweep"][order], np.abs(sweep["i(vprobe)"])[order])
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.any(reference[inside] <= 0):
            raise MeasureError("the DC sweep gives no bias current at a supply that the ramp reaches after 1.2 V")
        worst = max(worst, settle_time(time[inside], current[inside] / reference[inside], 1.0, TOLERANCE, start))
    return worst * 1e6


def reset_peak_ratio(tran):
    """Highest RST_N / VDD from VDD = 0.9 V until CAL_DONE rises (or the end of the run)."""
    time, supply = tran["time"], tran["v(vdd)"]
    done = crossings(time, tran["v(cal_done)"] - supply / 2, 0, "rise")
    end = done[0] if done else time[-1]
    return peak_ratio(time, tran["v(rst_n)"], supply, (supply >= RESET_FROM_V) & (time <= end)), bool(done)


def return_peak_ratio(tran):
    """Highest RST_N / VDD with VDD at 0.9 V or above, from the supply's second rise through 0.9 V to the end of the run.
    The ramp bench stops the clock after the first search, so no search can end after the return."""
    time, supply = tran["time"], tran["v(vdd)"]
    rises = crossings(time, supply, RESET_FROM_V, "rise")
    if len(rises) < 2:
        raise MeasureError(f"the supply passes {RESET_FROM_V} V rising {len(rises)} times, so there is no return to judge")
    return peak_ratio(time, tran["v(rst_n)"], supply, (supply >= RESET_FROM_V) & (time >= rises[1]))


# Device bypass lets this sweep settle on false points of hundreds of microamps, so the sweep turns it
# off whatever the deck sets.
DC_SWEEP = """
set wr_singlescale
set wr_vecnames
option bypass=0
dc vsupply 0.6 2.0 5m
wrdata ramp_dc.data i(vprobe)
"""


# The kit-cell logic makes a DC sweep take many minutes, so the sweep's deck holds the logic's outputs low,
# as in reset. The bias cell takes nothing from the logic.
RESET_LOGIC = """.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done
""" + "".join(f"v{name} {name} VSS 0\n" for name in ("trim0", "trim1", "trim2", "trim3", "trim4", "cal_mode", "hyst_en",
                                                      "hyst_force", "cal_done")) + ".ends irotrip_logic"


def with_reset_logic(deck):
    """The deck with its irotrip_logic subcircuit replaced by outputs held low."""
    blocks = re.findall(r"(?ims)^\.subckt irotrip_logic\b.*?^\.ends irotrip_logic\b", deck)
    if len(blocks) != 1:
        raise SimulationError(f"the deck has {len(blocks)} irotrip_logic subcircuits, not one")
    return deck.replace(blocks[0], RESET_LOGIC)


def sweep_supply(folder):
    """The bias current over a DC sweep of the supply, from the same deck with a DC analysis in place of the ramp and the
    logic held in reset."""
    deck = folder / "ramp_dc.sp"
    deck.write_text(with_reset_logic(with_control((folder / "run.sp").read_text(), DC_SWEEP)))
    simulate(deck, "the DC sweep of the ramp deck")
    return read(folder / "ramp_dc.data", ["v-sweep", "i(vprobe)"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = sweep_supply(folder)
    tran = read(folder / "ramp_tran.data", ["time", "v(vdd)", "v(rst_n)", "v(cal_done)", "i(vprobe)"])
    ratio, done = reset_peak_ratio(tran)
    if not done:
        print("ramp: CAL_DONE never rose, so the reset level is taken to the end of the run")
    print(f"reset_peak_ratio = {max(ratio, return_peak_ratio(tran)):.6g}")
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

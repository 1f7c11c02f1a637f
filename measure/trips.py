"""Falling and rising trips of one sample at 0, 27 and 70 C, with the code that a search at 27 C kept."""

import os
import sys
from pathlib import Path

from . import trip

# These held decks run their falls in the signature's session, so they keep the short steps with which
# both decks flip together without the trip bench's copy of the d_cosim bridges.
SIGNATURE_STEP = "0.5u"
from .spice import SimulationError, simulate
from .waves import MeasureError, at, code_of, crossings, read

TEMPERATURES = (0, 27, 70)
RATE = 2.0  # V/s, 2 mV/ms
RISE_BELOW_V = 0.015  # the rise starts this far below the falling trip
RISE_ABOVE_V = 0.075  # and ends this far above it, past the largest hysteresis of the specification
DESCENT_END = 5.2e-3
RISE_FROM = 6.2e-3
STOP_LOW_V = 0.3
STOP_HIGH_V = 1.1

# RST_N through a 0.5 ms low-pass of the bench's own, so that a transient can stop a little after the edge
# and still show any chatter around it.
SENSE = """
* STOP SENSE
esense rst_sense 0 rst_n 0 1
rsense rst_sense rst_slow 1meg
csense rst_slow 0 500p
.save v(rst_slow)
"""


def netlist_text():
    """The trip bench's stimulus with the stop sense; the supply is the trip bench's until a transient alters it."""
    return trip.stimulus() + SENSE


def hold_deck(title, header, netlist, vdd, code, control):
    return trip.deck(title, header, netlist, trip.ROOT / "logic/irotrip_logic_held.spice", vdd, control,
                     f".param held_code={code} held_at={trip.START:g}").replace(trip.stimulus(), netlist_text(), 1)


def signature_control():
    return f"option temp=27\ntran 0.1u {trip.SIGNATURE_END + 50e-6:g} 0 {SIGNATURE_STEP}\n" + trip.SIGNATURE


def rise_supply(vdd, fall_v):
    """The supply of a rise: the trip bench's power-up and signature sweep, then down to 15 mV below the falling trip, then up at 2 mV/ms."""
    low, high = fall_v - RISE_BELOW_V, fall_v + RISE_ABOVE_V
    return [(0, 0), (10e-6, 1.25), (trip.SWEEP_START, 1.25), (trip.SWEEP_END, 1.60), (3.5e-3, vdd), (4.7e-3, vdd),
            (DESCENT_END, low), (RISE_FROM, low), (RISE_FROM + (high - low) / RATE, high)]


def fall_deck(header, netlist, vdd, code):
    control = signature_control() + "option method=gear\nset wr_singlescale\nset wr_vecnames\n"
    for temperature in TEMPERATURES:
        control += (f"destroy all\ndelete all\noption temp={temperature}\n"
                    f"stop when time > {trip.FALL_FROM:g} when v(rst_slow) < {STOP_LOW_V}\n"
                    f"tran 0.1u {trip.RUN_END:g} 0 50u\nwrdata fall_{temperature}.data v(vdd) v(rst_n)\n")
    return hold_deck(f"* trips: code {code} held, falling trips", header, netlist, vdd, code, control)


def rise_deck(header, netlist, vdd, code, falls):
    """falls maps each temperature to its falling trip; a temperature whose falling trip is missing gets no rise."""
    control = signature_control() + "option method=gear\nset wr_singlescale\nset wr_vecnames\n"
    for temperature, fall_v in falls.items():
        points = rise_supply(vdd, fall_v)
        pwl = " ".join(f"{time:.7g} {level:.6g}" for time, level in points)
        control += (f"destroy all\ndelete all\noption temp={temperature}\nalter @vsupply[pwl] = [ {pwl} ]\n"
                    f"stop when time > {RISE_FROM:g} when v(rst_slow) > {STOP_HIGH_V}\n"
                    f"tran 0.1u {points[-1][0]:.7g} 0 50u\nwrdata rise_{temperature}.data v(vdd) v(rst_n)\n")
    return hold_deck(f"* trips: code {code} held, rising trips", header, netlist, vdd, code, control)


def one_edge(columns, start, edge):
    """RST_N edges after start, and the supply at the one edge of the given direction; the trip is nan unless that is all."""
    time, vdd, rst_n = columns["time"], columns["v(vdd)"], columns["v(rst_n)"]
    every = crossings(time, rst_n - vdd / 2, 0, "either", start)
    wanted = crossings(time, rst_n - vdd / 2, 0, edge, start)
    if len(every) != 1 or len(wanted) != 1:
        return len(every), float("nan")
    return 1, at(time, vdd, wanted[0])


def reset_level_at(columns, moment):
    """RST_N as a share of the supply at a moment."""
    return at(columns["time"], columns["v(rst_n)"], moment) / at(columns["time"], columns["v(vdd)"], moment)


def rising_trip(columns):
    """The rise must start with RST_N low; then the one RST_N edge after RISE_FROM must be a rise."""
    if reset_level_at(columns, RISE_FROM) > 0.5:
        return 0, float("nan")
    return one_edge(columns, RISE_FROM, "rise")


def print_figures(falls, rises, fall_edges, rise_edges):
    for temperature in TEMPERATURES:
        fall, rise = falls.get(temperature, float("nan")), rises.get(temperature, float("nan"))
        print(f"fall_edges_{temperature}c = {fall_edges.get(temperature, float('nan')):g}")
        print(f"rise_edges_{temperature}c = {rise_edges.get(temperature, float('nan')):g}")
        print(f"fall_v_{temperature}c = {fall:.6g}")
        print(f"rise_v_{temperature}c = {rise:.6g}")
        print(f"hysteresis_mv_{temperature}c = {(rise - fall) * 1e3:.6g}")


def checked_signature(first, text, what):
    second = trip.values(text, trip.SIGNATURE_NAMES, what)
    difference = trip.signature_difference_mv(first, second)
    if difference > trip.SIGNATURE_LIMIT_MV:
        raise trip.BenchError(f"{what} has a 27 C signature {difference:.4f} mV away from the calibration deck's, "
                              "so it did not simulate the same sample")
    return difference


# The calibration deck is the trip bench's own. The falling deck then takes every temperature, and the rising
# deck, written once the falling trips are known, starts each rise 15 mV below its falling trip. Both hold
# decks repeat the trip bench's 27 C signature, so a redrawn sample fails the run.
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    calibration = folder / "calibration.sp"
    calibration.write_text(trip.calibration_deck(header, netlist, trip.cosim_wrapper(folder), vdd, SIGNATURE_STEP))
    text = simulate(calibration, "the calibration deck")
    first = trip.values(text, [*trip.SIGNATURE_NAMES, "supply", "done", *(f"bit{bit}" for bit in range(5))], "the calibration deck")
    if first["done"] < first["supply"] / 2:
        print("trips: the search never raised CAL_DONE, so no code is held")
        print_figures({}, {}, {}, {})
        return
    code = code_of([first[f"bit{bit}"] for bit in range(5)], first["supply"])
    print(f"kept_code = {code}")

    deck = folder / "fall.sp"
    deck.write_text(fall_deck(header, netlist, vdd, code))
    difference = checked_signature(first, simulate(deck, "the falling deck"), "the falling deck")
    falls, fall_edges = {}, {}
    for temperature in TEMPERATURES:
        fall_edges[temperature], fall = one_edge(read(folder / f"fall_{temperature}.data", ["time", "v(vdd)", "v(rst_n)"]), trip.FALL_FROM, "fall")
        if fall == fall:
            falls[temperature] = fall

    rises, rise_edges = {}, {}
    if falls:
        deck = folder / "rise.sp"
        deck.write_text(rise_deck(header, netlist, vdd, code, falls))
        difference = max(difference, checked_signature(first, simulate(deck, "the rising deck"), "the rising deck"))
        for temperature in falls:
            rise_edges[temperature], rise = rising_trip(read(folder / f"rise_{temperature}.data", ["time", "v(vdd)", "v(rst_n)"]))
            if rise == rise:
                rises[temperature] = rise
    print(f"signature_difference_mv = {difference:.4f}")
    print_figures(falls, rises, fall_edges, rise_edges)


if __name__ == "__main__":
    try:
        main()
    except (trip.BenchError, MeasureError, SimulationError, KeyError, ValueError) as error:
        sys.exit(f"trips: {error}")

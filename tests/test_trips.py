import math

import numpy as np
import pytest

from measure import trip
from measure.trips import (RISE_FROM, fall_deck, one_edge, print_figures, rise_deck, rise_supply, rising_trip)


def elements(text):
    return [line for line in text.split("\n") if line[:1] in ("v", "r", "c", "x", "e")]


def test_hold_decks_add_only_the_stop_sense_to_the_calibration_netlist():
    calibration = elements(trip.calibration_deck("h.spice", "n.spice", "cosim.spice", 1.8))
    for deck in (fall_deck("h.spice", "n.spice", 1.8, 14), rise_deck("h.spice", "n.spice", 1.8, 14, {0: 1.62})):
        lines = elements(deck)
        assert [line for line in lines if line not in calibration] == [
            "esense rst_sense 0 rst_n 0 1", "rsense rst_sense rst_slow 1meg", "csense rst_slow 0 500p"]
        assert [line for line in calibration if line not in lines] == []
        assert ".include held.spice" not in deck and "irotrip_logic_held.spice" in deck


def test_fall_deck_runs_each_temperature_after_the_signature():
    text = fall_deck("h.spice", "n.spice", 1.8, 21)
    assert text.index("option temp=27") < text.index("sig_vref") < text.index("option temp=0") < text.index("option temp=70")
    assert text.count("stop when time > 0.00515 when v(rst_slow) < 0.3") == 3
    assert "wrdata fall_70.data v(vdd) v(rst_n)" in text


def test_rise_supply_starts_below_the_fall_and_rises_at_2_mv_per_ms():
    points = rise_supply(1.8, 1.62)
    assert points[:6] == [(0, 0), (10e-6, 1.25), (0.6e-3, 1.25), (3.4e-3, 1.60), (3.5e-3, 1.8), (4.7e-3, 1.8)]
    (start, low), (end, high) = points[-2], points[-1]
    assert start == RISE_FROM and low == pytest.approx(1.605) and high == pytest.approx(1.695)
    assert (high - low) / (end - start) == pytest.approx(2.0)


def test_rise_deck_alters_the_supply_for_each_temperature_it_is_given():
    text = rise_deck("h.spice", "n.spice", 1.8, 14, {0: 1.6176, 70: 1.6203})
    assert "option temp=27" not in text.split("sig_vref")[1]
    assert text.count("alter @vsupply[pwl]") == 2
    assert "0.0052 1.6026 0.0062 1.6026 0.0512 1.6926 ]" in text and "0.0052 1.6053 0.0062 1.6053" in text


def ramp(trip_v, rising, pulses=0, start_low=True):
    """RST_N over a 2 mV/ms ramp from 6.2 ms that moves through trip_v once, plus chatter after the edge."""
    time = np.arange(0, 60e-3, 2e-6)
    sign = 1 if rising else -1
    start_v = 1.60 if rising else 1.69
    vdd = np.where(time < RISE_FROM, start_v, start_v + sign * (time - RISE_FROM) * 2.0)
    past = (vdd > trip_v) if rising else (vdd < trip_v)
    high = past if rising else ~past
    if not start_low:
        high = np.ones_like(time, bool)
    moment = RISE_FROM + abs(trip_v - start_v) / 2.0
    for pulse in range(pulses):
        begin = moment + (pulse + 1) * 10e-6
        high ^= (time >= begin) & (time < begin + 4e-6)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": high * vdd}


def test_rising_trip_takes_the_one_rise():
    assert rising_trip(ramp(1.650, True)) == (1, pytest.approx(1.650, abs=1e-4))
    assert rising_trip(ramp(1.640, True)) == (1, pytest.approx(1.640, abs=1e-4))


def test_rising_trip_refuses_chatter_and_a_reset_that_starts_high():
    edges, trip_v = rising_trip(ramp(1.650, True, pulses=2))
    assert edges == 5 and math.isnan(trip_v)
    edges, trip_v = rising_trip(ramp(1.650, True, start_low=False))
    assert edges == 0 and math.isnan(trip_v)


def test_one_edge_tells_a_fall_from_a_rise():
    assert one_edge(ramp(1.620, False), RISE_FROM, "fall") == (1, pytest.approx(1.620, abs=1e-4))
    edges, trip_v = one_edge(ramp(1.620, False), RISE_FROM, "rise")
    assert edges == 1 and math.isnan(trip_v)


def test_hysteresis_is_rise_less_fall(capsys):
    print_figures({0: 1.620, 27: 1.625}, {0: 1.650}, {0: 1, 27: 1}, {0: 1})
    out = capsys.readouterr().out
    assert "hysteresis_mv_0c = 30" in out
    assert "rise_v_27c = nan" in out and "hysteresis_mv_27c = nan" in out
    assert "fall_v_70c = nan" in out and "fall_edges_70c = nan" in out

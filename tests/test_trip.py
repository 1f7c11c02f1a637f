import pytest

import math

import numpy as np

from measure.trip import ROOT, BenchError, calibration_deck, fall_deck, falling_trip, hold_deck, signature_difference_mv, values
from measure.waves import MeasureError, code_of


def test_values_reads_numbers_and_takes_the_last():
    text = "sig_vref = 5.4e-01\nnoise\n  sig_vref   =  5.41e-01 at= 1.8\n"
    assert values(text, ["sig_vref"], "deck") == {"sig_vref": pytest.approx(0.541)}


@pytest.mark.parametrize("text", ["", "sig_vref = failed\n", "sig_vref = 0.5x\n", "other = 1\n"])
def test_values_refuses_missing_or_garbled_lines(text):
    with pytest.raises(BenchError):
        values(text, ["sig_vref"], "deck")


def test_code_reads_each_bit_in_place():
    assert code_of([1.8, 0, 1.8, 0, 1.8], 1.8) == 21
    assert code_of([0, 0, 0, 0, 1.8], 1.8) == 16
    assert code_of([0.95, 0.85, 0, 0, 0], 1.8) == 1
    with pytest.raises(MeasureError):
        code_of([1.8] * 4, 1.8)


def test_signature_difference_takes_the_larger_in_either_order():
    first = {"sig_vref": 0.5400, "sig_inp": 0.5110, "sig_inm": 0.5100}
    second = {"sig_vref": 0.5402, "sig_inp": 0.5115, "sig_inm": 0.5100}
    assert signature_difference_mv(first, second) == pytest.approx(0.5)
    assert signature_difference_mv(second, first) == pytest.approx(0.5)
    third = {"sig_vref": 0.5409, "sig_inp": 0.5111, "sig_inm": 0.5097}
    assert signature_difference_mv(first, third) == pytest.approx(0.9)
    assert signature_difference_mv(third, first) == pytest.approx(0.9)


def test_both_decks_share_the_netlist():
    first = calibration_deck("h.spice", "n.spice", "cosim.spice", 1.8).split("\n")
    second = hold_deck("h.spice", "n.spice", "held.spice", 1.8, 70, 21).split("\n")
    elements = lambda lines: [line for line in lines if line[:1] in ("v", "r", "c", "x") and not line.startswith(("vclk", "vshadow"))]
    assert elements(first) == elements(second)
    assert "vclk clk_src 0 pulse(0 {vdd} 0.00395 20n 20n 4.98u 10u 60)" in first and "vclk clk_src 0 0" in second
    assert "option trtol=1" in second and "option temp=27" in second and "option temp=70" not in second
    third = fall_deck("h.spice", "n.spice", "held.spice", 1.8, 70, 21).split("\n")
    assert elements(third) == elements(second) and "abridge_shadow" not in "\n".join(third)
    assert "option temp=70" in third and "wrdata hold.data v(vdd) v(rst_n)" in third
    assert ".include cosim.spice" in first and ".include cosim.spice" not in second
    assert ".include held.spice" in second and ".param held_code=21 held_at=0.004" in second
    assert ".temp 27" in first


def test_the_held_deck_shadows_the_cosim_input_bridges():
    first = calibration_deck("h.spice", "n.spice", "cosim.spice", 1.8)
    second = hold_deck("h.spice", "n.spice", "held.spice", 1.8, 70, 21)
    assert "abridge_shadow" not in first and "abridge_shadow" in second
    wrapper = (ROOT / "logic/irotrip_logic_cosim.spice").read_text()
    for model in ("adc_bridge in_low=0.6 in_high=0.6", "d_or(rise_delay=1e-12 fall_delay=1e-12)", "pwl(0 1.8 1n 1.8 1.1n 0)"):
        assert model in wrapper and model in second
    top = (ROOT / "top/irotrip.spice").read_text()
    logic = top[top.index("xlogic"):top.index("irotrip_logic\n")]
    for node in ("clk_l", "por_n_l", "bias_ok_l", "en_l", "good_l"):
        assert f"xdut.{node}" in second and f" {node} " in f" {logic.replace(chr(10), ' ')} "


def test_the_decks_take_their_times_from_the_constants():
    text = calibration_deck("h.spice", "n.spice", "cosim.spice", 1.8)
    assert "ven en_src 0 pwl(0 0 0.004 0 0.0040001 {vdd})" in text
    assert "meas tran sig_vref find v(xdut.vref) at=0.0039" in text
    assert "from=0.0006 to=0.00345" in text and "+ 5050u 1.69 0.00515 1.69 0.06515 1.57)" in text
    assert "{" not in text.replace("{vdd}", "")


def fall(trip_v, pulses=0, start_high=True):
    """A hold run: RST_N high from 4.1 ms, the supply falling at 2 mV/ms from 1.69 V at 5.15 ms, chatter after the trip."""
    time = np.arange(0, 65.15e-3, 2e-6)
    vdd = np.where(time < 5.15e-3, 1.69, 1.69 - (time - 5.15e-3) * 2.0)
    high = (time > 4.1e-3) & (vdd > trip_v) if start_high else np.zeros_like(time, bool)
    moment = 5.15e-3 + (1.69 - trip_v) / 2.0
    for pulse in range(pulses):
        begin = moment + (pulse + 1) * 10e-6
        high |= (time >= begin) & (time < begin + 4e-6)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": high * vdd}


def test_falling_trip_takes_the_one_edge():
    assert falling_trip(fall(1.620), 5.15e-3) == (1, pytest.approx(1.620, abs=1e-4))
    assert falling_trip(fall(1.640), 5.15e-3) == (1, pytest.approx(1.640, abs=1e-4))


@pytest.mark.parametrize("pulses", [1, 3])
def test_falling_trip_counts_chatter_and_gives_no_trip(pulses):
    edges, trip = falling_trip(fall(1.620, pulses), 5.15e-3)
    assert edges == 1 + 2 * pulses and math.isnan(trip)


def test_falling_trip_counts_every_edge_after_its_start_and_refuses_a_reset_that_never_falls():
    assert falling_trip(fall(1.620), 3.9e-3)[0] == 2
    edges, trip = falling_trip(fall(1.620, start_high=False), 5.15e-3)
    assert edges == 0 and math.isnan(trip)

import math

import numpy as np
import pytest

from measure.model import (BenchError, block_deck, comparator_parameters, decision_time, divider_parameters, fit_monitor,
                           fit_search, model_card, model_deck, printed, reference_parameters, sweep_trips)
from measure.waves import MeasureError

GAIN, SCALE, TAU_SEARCH, TAU_MONITOR = 177.0, 17e-3, 4.3e-6, 13.2e-6
OVERDRIVES = [0.45e-3, 4.5e-3, 30e-3]


# PRINTED FIGURES
def test_printed_takes_the_last_number():
    text = "tap_error = 1e-4\nnoise\n  tap_error   =  -1.2e-04\n"
    assert printed(text, ["tap_error"], "deck") == {"tap_error": pytest.approx(-1.2e-4)}


@pytest.mark.parametrize("text", ["", "tap_error = failed\n", "tap_error = 0.5x\n", "tap_error = nan\n", "other = 1\n"])
def test_printed_refuses_missing_or_garbled_lines(text):
    with pytest.raises(BenchError):
        printed(text, ["tap_error"], "deck")


# REFERENCE AND DIVIDER
def table_text(table, half=1.07e-3, line=1.4e-4):
    lines = [f"vref_code_{code} = {value}" for code, value in enumerate(table)]
    return "\n".join(lines + ["vref_supply = 1.8", f"vref_half_step = {half}", f"vref_line = {line}"]) + "\n"


def test_reference_parameters_keep_each_code_in_place():
    table = [0.51 + 0.002 * code + 1e-5 * code * code for code in range(32)]
    parameters = reference_parameters(table_text(table))
    assert parameters["vref_0"] == pytest.approx(0.51)
    assert parameters["vref_31"] == pytest.approx(table[31])
    assert parameters["vref_14"] == pytest.approx(table[14]) and parameters["vref_14"] != parameters["vref_17"]
    assert parameters["half_step"] == pytest.approx(1.07e-3) and parameters["line"] == pytest.approx(1.4e-4)


def test_reference_parameters_refuse_a_missing_code_or_a_falling_table():
    table = [0.51 + 0.002 * code for code in range(32)]
    with pytest.raises(BenchError):
        reference_parameters(table_text(table).replace("vref_code_7 =", "vref_code_x ="))
    table[20], table[21] = table[21], table[20]
    with pytest.raises(BenchError):
        reference_parameters(table_text(table))


def test_divider_parameters():
    assert divider_parameters("tap_error = -1.16e-4\n") == {"tap_error": pytest.approx(-1.16e-4)}
    with pytest.raises(BenchError):
        divider_parameters("tap_error = none\n")


# DECISION TIMES AND THEIR FIT
def test_decision_time_of_a_linear_lag():
    # A wide gain stage leaves a linear lag: the state heads for gain * overdrive from -1.
    assert decision_time(100, 10.0, 1e-6, 1e-3) == pytest.approx(1e-6 * math.log(11), rel=1e-6)
    assert decision_time(100, 10.0, 1e-6, 2e-3) == pytest.approx(1e-6 * math.log(6), rel=1e-6)
    assert decision_time(100, 10.0, 1e-6, -1e-3) == decision_time(100, 10.0, 1e-6, 1e-3)


def test_decision_time_saturates_beyond_the_gain_stage():
    assert decision_time(100, 1e-3, 1e-6, 1.0) == pytest.approx(1e-6 * math.log(11), rel=1e-6)


def test_fit_search_recovers_known_parameters():
    times = [decision_time(GAIN, SCALE, TAU_SEARCH, overdrive) for overdrive in OVERDRIVES]
    gain, scale, tau = fit_search(OVERDRIVES, times)
    assert gain == pytest.approx(GAIN, rel=0.01)
    assert scale == pytest.approx(SCALE, rel=0.01)
    assert tau == pytest.approx(TAU_SEARCH, rel=0.01)


def test_fit_search_takes_the_points_in_any_order():
    times = [decision_time(GAIN, SCALE, TAU_SEARCH, overdrive) for overdrive in OVERDRIVES]
    order = [2, 0, 1]
    gain, scale, tau = fit_search([OVERDRIVES[index] for index in order], [times[index] for index in order])
    assert gain == pytest.approx(GAIN, rel=0.01) and tau == pytest.approx(TAU_SEARCH, rel=0.01)


def test_fit_search_tells_a_doubled_time_constant():
    times = [2 * decision_time(GAIN, SCALE, TAU_SEARCH, overdrive) for overdrive in OVERDRIVES]
    assert fit_search(OVERDRIVES, times)[2] == pytest.approx(2 * TAU_SEARCH, rel=0.01)


@pytest.mark.parametrize("overdrives, times", [
    (OVERDRIVES, [1e-6, 5e-6, 20e-6]),  # slower with more overdrive
    (OVERDRIVES[:2], [10e-6, 3e-6]),
    (OVERDRIVES, [10e-6, 0, 1e-6]),
])
def test_fit_search_refuses_times_that_fit_no_model(overdrives, times):
    with pytest.raises(BenchError):
        fit_search(overdrives, times)


def test_fit_monitor_recovers_the_time_constant():
    time = decision_time(GAIN, SCALE, TAU_MONITOR, 10e-3)
    assert fit_monitor(10e-3, time, GAIN, SCALE) == pytest.approx(TAU_MONITOR, rel=1e-9)
    with pytest.raises(BenchError):
        fit_monitor(10e-3, -1e-6, GAIN, SCALE)


def comparator_figures(fall=-0.2e-3, rise=9.4e-3, rate=2 / 3):
    found = {"search_rise_v": 0.2e-3, "search_fall_v": -0.4e-3, "monitor_fall_v": fall, "monitor_rise_v": rise,
             "monitor_step_v": 10e-3, "monitor_rate_v_per_s": rate}
    for size, overdrive in zip(("small", "large", "full"), OVERDRIVES):
        found[f"search_{size}_v"] = overdrive
        time = decision_time(GAIN, SCALE, TAU_SEARCH, overdrive) * 1e6
        found[f"search_{size}_rise_us"], found[f"search_{size}_fall_us"] = time + 1, time - 1
    time = decision_time(GAIN, SCALE, TAU_MONITOR, 10e-3) * 1e6
    found["monitor_rise_us"], found["monitor_fall_us"] = time * 1.3, time * 0.7
    return found


def test_comparator_parameters_take_out_the_ramp_lag():
    parameters = comparator_parameters(comparator_figures())
    lag = 2 / 3 * TAU_MONITOR
    assert parameters["offset_search"] == pytest.approx(-0.1e-3)
    assert parameters["offset_monitor"] == pytest.approx(-0.2e-3 + lag, rel=1e-3)
    assert parameters["hysteresis"] == pytest.approx(9.6e-3 - 2 * lag, rel=1e-3)
    assert parameters["tau_monitor"] == pytest.approx(TAU_MONITOR, rel=0.01)
    assert parameters["tau_search"] == pytest.approx(TAU_SEARCH, rel=0.01)


def test_comparator_parameters_refuse_swapped_trips():
    with pytest.raises(BenchError):
        comparator_parameters(comparator_figures(fall=9.4e-3, rise=-0.2e-3))


# DECKS
def test_block_deck_keeps_the_circuit_and_swaps_the_control():
    text = block_deck("divider", "/h/header.spice", "/n/cells.spice")
    lines = text.split("\n")
    assert lines[0].startswith("divider dc") and lines[0].endswith("(model parameters)")
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /n/cells.spice"
    assert "xdivider vdd_div 0 tap mid irotrip_divider" in lines
    assert "alter vdiv dc = 1.62" in lines and 'echo "current_na = $&current"' not in lines
    assert text.count(".control") == 1


def test_model_card_and_deck():
    card = model_card({"tau_search": 4.3e-6, "hysteresis": 9.57e-3})
    assert card.split("\n") == [".model irotrip_core irotrip_model", "+ hysteresis=0.00957", "+ tau_search=4.3e-06"]
    deck = model_deck("* model", card, "/l/held.spice", 1.8, "tran 1u 1m", ".param held_code=14 held_at=0.004").split("\n")
    assert deck.index(".include /l/held.spice") < deck.index(".model irotrip_core irotrip_model")
    assert ".param vdd=1.8" in deck and ".param held_code=14 held_at=0.004" in deck
    assert deck[deck.index(".control") + 1].startswith("pre_osdi ") and deck[deck.index(".control") + 1].endswith("build/irotrip.osdi")


# MODEL'S OWN TRIPS
def sweep(fall_v=1.632, rise_v=1.661, chatter=False):
    time = np.arange(0, 175.2e-3, 20e-6)
    vdd = np.where(time < 75.2e-3, 1.70 - (time - 200e-6) * 2.0, 1.55 + (time - 75.2e-3) * 2.0)
    vdd = np.where(time < 200e-6, 1.8, vdd)
    good = np.where(time < 75.2e-3, vdd > fall_v, vdd > rise_v)
    if chatter:
        good |= (time > 40e-3) & (time < 40.1e-3)
    return {"time": time, "v(vdd)": vdd, "v(good)": good * vdd}


def test_sweep_trips_read_each_edge():
    assert sweep_trips(sweep()) == (pytest.approx(1.632, abs=1e-4), pytest.approx(1.661, abs=1e-4))
    assert sweep_trips(sweep(1.620, 1.652)) == (pytest.approx(1.620, abs=1e-4), pytest.approx(1.652, abs=1e-4))


def test_sweep_trips_refuse_chatter_or_no_edge():
    with pytest.raises(MeasureError):
        sweep_trips(sweep(chatter=True))
    stuck = sweep()
    stuck["v(good)"] = stuck["v(vdd)"]
    with pytest.raises(MeasureError):
        sweep_trips(stuck)


# POWER-UP RAMP
def ramp_run(code=14, done_at=92e-3, trip_v=1.6204, leak=0.0):
    from measure.model import ramp_times
    hold_end, fall_from, fall_end = ramp_times(100e-3)
    time = np.arange(0, fall_end, 10e-6)
    vdd = np.where(time < 100e-3, 1.8 * time / 100e-3, 1.8)
    vdd = np.where(time > fall_from, 1.69 - (time - fall_from) * 2.0, vdd)
    vdd = np.where((time > hold_end) & (time <= fall_from), 1.8 - (time - hold_end) / 100e-6 * 0.11, vdd)
    done = time > done_at
    columns = {"time": time, "v(vdd)": vdd, "v(cal_done)": done * vdd, "v(rst_n)": (done & (vdd > trip_v)) * vdd + leak * vdd}
    for bit in range(5):
        columns[f"v(trim{bit})"] = done * vdd * ((code >> bit) & 1)
    return columns


def test_ramp_figures_read_code_trip_and_reset_level():
    from measure.model import ramp_figures
    found = ramp_figures(ramp_run(), 100e-3)
    assert found["calibrated"] == 1 and found["search_code"] == 14
    assert found["cal_done_ms"] == pytest.approx(92, abs=0.02)
    assert found["fall_edges"] == 1 and found["trip_fall_v"] == pytest.approx(1.6204, abs=1e-4)
    assert found["reset_peak_ratio"] == 0
    found = ramp_figures(ramp_run(code=17, trip_v=1.6400, leak=0.2), 100e-3)
    assert found["search_code"] == 17 and found["trip_fall_v"] == pytest.approx(1.64, abs=1e-4)
    assert found["reset_peak_ratio"] == pytest.approx(0.2)


def test_ramp_figures_without_calibration():
    from measure.model import ramp_figures
    assert ramp_figures(ramp_run(done_at=1.0), 100e-3) == {"calibrated": 0}


def test_ramp_deck_fills_every_place():
    from measure.model import ramp_deck
    text = ramp_deck(".model irotrip_core irotrip_model", "/l/cosim.spice", 1.8, 10e-3)
    assert "{" not in text.replace("{vdd}", "")
    assert "vsupply vdd 0 pwl(0 0 0.01 {vdd} 0.011 {vdd} 0.0111 1.69 0.0811 1.55)" in text
    assert "pulse(0 {vdd} 0 20n 20n 4.98u 10u 1100)" in text

import numpy as np
import pytest

from measure.ramp import bias_settle_us, power_windows, reset_peak_ratio, return_peak_ratio, with_reset_logic
from measure.spice import SimulationError
from measure.waves import MeasureError


def sweep():
    supply = np.linspace(0.6, 2.0, 281)
    return {"v-sweep": supply, "i(vprobe)": -10e-9 * (1 + 0.1 * (supply - 1.2))}


def cycle(time, tramp=1e-3, fall=2e-3):
    """Power-up from 0 V in tramp, fall to 0 V in 10 us at fall, 50 us at 0 V, and back in tramp."""
    points = [0, tramp, fall, fall + 10e-6, fall + 60e-6, fall + 60e-6 + tramp]
    return np.interp(time, points, [0, 1.8, 1.8, 0, 0, 1.8])


def ramp(settle_after_1v2, tramp=1e-3, settle_on_return=None):
    """The probe current is half its DC value until settle_after_1v2 past 1.2 V on the power-up, and until
    settle_on_return past 1.2 V on the return."""
    time = np.linspace(0, 2 * tramp + 2.5e-3, 40001)
    supply = cycle(time, tramp)
    dc = -10e-9 * (1 + 0.1 * (supply - 1.2))
    passed = tramp * 1.2 / 1.8
    back = 2e-3 + 60e-6 + passed
    low = time < passed + settle_after_1v2
    if settle_on_return is not None:
        low |= (time > 2e-3) & (time < back + settle_on_return)
    current = np.where(low, 0.5 * dc, dc)
    return {"time": time, "v(vdd)": supply, "i(vprobe)": current}


def test_settling_is_timed_from_1v2_against_the_dc_value_at_the_same_supply():
    # The 2 us running mean reaches 90% of a step from half the current 1.6 us after it.
    assert bias_settle_us(ramp(40e-6), sweep()) == pytest.approx(41.6, abs=0.2)
    assert bias_settle_us(ramp(80e-6), sweep()) == pytest.approx(81.6, abs=0.2)


def test_the_slower_of_power_up_and_return_is_taken_in_either_order():
    assert bias_settle_us(ramp(20e-6, settle_on_return=60e-6), sweep()) == pytest.approx(61.6, abs=0.2)
    assert bias_settle_us(ramp(60e-6, settle_on_return=20e-6), sweep()) == pytest.approx(61.6, abs=0.2)


def test_settling_is_zero_when_already_inside():
    assert bias_settle_us(ramp(-1e-3), sweep()) == 0.0


def test_no_current_below_1v2_in_the_sweep_is_no_fault():
    low = sweep()
    low["i(vprobe)"] = np.where(low["v-sweep"] < 1.0, 0.0, low["i(vprobe)"])
    assert bias_settle_us(ramp(40e-6), low) == pytest.approx(41.6, abs=0.2)


def test_a_sweep_without_current_fails():
    dead = sweep() | {"i(vprobe)": np.zeros(281)}
    with pytest.raises(MeasureError):
        bias_settle_us(ramp(40e-6), dead)


def test_windows_end_where_the_supply_starts_to_fall():
    time = np.linspace(0, 4.5e-3, 45001)
    windows = power_windows(time, cycle(time), 1.2)
    assert len(windows) == 2
    assert windows[0] == (pytest.approx(1.2e-3 / 1.8, abs=1e-6), pytest.approx(2e-3, abs=1e-6))
    assert windows[1] == (pytest.approx(2.06e-3 + 1.2e-3 / 1.8, abs=1e-6), pytest.approx(4.5e-3))


def startup(peak_at, peak, done_at, fall=2e-3):
    """RST_N at 0.02 of VDD but for a 4 us pulse to peak of VDD at peak_at; CAL_DONE and RST_N follow VDD from done_at
    until the fall."""
    time = np.linspace(0, 4.5e-3, 45001)
    supply = cycle(time, fall=fall)
    up = (time > done_at) & (time < fall)
    reset = np.where(np.abs(time - peak_at) < 2e-6, peak * supply, 0.02 * supply)
    reset[up] = supply[up]
    return {"time": time, "v(vdd)": supply, "v(rst_n)": reset, "v(cal_done)": np.where(up, supply, 0.0)}


def test_reset_peak_counts_from_0v9_until_cal_done():
    assert reset_peak_ratio(startup(1.2e-3, 0.3, 1.5e-3))[0] == pytest.approx(0.3, abs=1e-3)
    assert reset_peak_ratio(startup(0.3e-3, 0.3, 1.5e-3))[0] == pytest.approx(0.02, abs=1e-3)
    assert reset_peak_ratio(startup(1.8e-3, 0.3, 1.5e-3))[0] == pytest.approx(0.02, abs=1e-3)


def test_without_cal_done_the_whole_run_counts():
    ratio, done = reset_peak_ratio(startup(1.9e-3, 0.3, 5e-3))
    assert ratio == pytest.approx(0.3, abs=1e-3) and not done


def test_the_return_counts_from_0v9_to_the_end_of_the_run():
    # The return passes 0.9 V at 2.56 ms.
    assert return_peak_ratio(startup(3.0e-3, 0.6, 1.5e-3)) == pytest.approx(0.6, abs=1e-3)
    assert return_peak_ratio(startup(4.4e-3, 0.4, 1.5e-3)) == pytest.approx(0.4, abs=1e-3)
    assert return_peak_ratio(startup(2.5e-3, 0.6, 1.5e-3)) == pytest.approx(0.02, abs=1e-3)
    assert return_peak_ratio(startup(1.2e-3, 0.3, 1.5e-3)) == pytest.approx(0.02, abs=1e-3)


def test_a_run_without_a_return_fails():
    with pytest.raises(MeasureError):
        return_peak_ratio(startup(1.2e-3, 0.3, 1.5e-3, fall=9e-3))


DECK = """* deck
xlogic vdd 0 clk por_n en bias_ok good t0 t1 t2 t3 t4 cal hyst_en hyst_force done irotrip_logic
.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done
xctrl VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4 cal_mode hyst_en hyst_force cal_done irotrip_ctrl_routed
.ends irotrip_logic
.end
"""


def test_the_dc_deck_holds_every_logic_output_low():
    deck = with_reset_logic(DECK)
    assert "xctrl" not in deck and deck.count(".subckt irotrip_logic") == 1
    for name in ("trim0", "trim4", "cal_mode", "hyst_en", "hyst_force", "cal_done"):
        assert f"v{name} {name} VSS 0" in deck
    assert deck.startswith("* deck\nxlogic") and deck.rstrip().endswith(".end")


def test_a_deck_without_one_logic_subcircuit_fails():
    with pytest.raises(SimulationError):
        with_reset_logic(DECK.replace("irotrip_logic", "other_logic"))
    with pytest.raises(SimulationError):
        with_reset_logic(DECK + DECK)

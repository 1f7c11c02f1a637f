import numpy as np
import pytest

from measure.ramp import bias_settle_us, reset_peak_ratio
from measure.waves import MeasureError


def sweep():
    supply = np.linspace(0.6, 2.0, 281)
    return {"v-sweep": supply, "i(vprobe)": -10e-9 * (1 + 0.1 * (supply - 1.2))}


def ramp(settle_after_1v2, tramp=1e-3):
    """The supply ramps to 1.8 V in tramp; the probe current is half its DC value until settle_after_1v2 past 1.2 V."""
    time = np.linspace(0, tramp + 500e-6, 20001)
    supply = np.minimum(time / tramp, 1.0) * 1.8
    dc = -10e-9 * (1 + 0.1 * (supply - 1.2))
    passed = tramp * 1.2 / 1.8
    current = np.where(time < passed + settle_after_1v2, 0.5 * dc, dc)
    return {"time": time, "v(vdd)": supply, "i(vprobe)": current}


def test_settling_is_timed_from_1v2_against_the_dc_value_at_the_same_supply():
    # The 2 us running mean reaches 90% of a step from half the current 1.6 us after it.
    assert bias_settle_us(ramp(40e-6), sweep()) == pytest.approx(41.6, abs=0.2)
    assert bias_settle_us(ramp(80e-6), sweep()) == pytest.approx(81.6, abs=0.2)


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


def startup(peak_at, peak, done_at):
    time = np.linspace(0, 2e-3, 2001)
    supply = np.minimum(time / 1e-3, 1.0) * 1.8
    reset = np.where(np.abs(time - peak_at) < 2e-6, peak * supply, 0.02 * supply)
    reset[time > done_at] = supply[time > done_at]
    return {"time": time, "v(vdd)": supply, "v(rst_n)": reset, "v(cal_done)": np.where(time > done_at, supply, 0.0)}


def test_reset_peak_counts_only_from_0v9_until_cal_done():
    assert reset_peak_ratio(startup(1.2e-3, 0.3, 1.5e-3))[0] == pytest.approx(0.3, abs=1e-3)
    assert reset_peak_ratio(startup(0.3e-3, 0.3, 1.5e-3))[0] == pytest.approx(0.02, abs=1e-3)
    ratio, done = reset_peak_ratio(startup(1.2e-3, 0.3, 5e-3))
    assert ratio == pytest.approx(0.3, abs=1e-3) and not done

import numpy as np
import pytest

from measure.monitor import figures, main

VDD = 1.8


def synthetic(fall_v=1.620, rise_v=1.650, delay=12e-6, code=21, code_after=21, fall_pulses=0, rise_pulses=0):
    """A monitor run with known answers: EN at 60 us, CAL_DONE 37 clock edges later, and so on."""
    time = np.arange(0, 0.2, 1e-7)
    clock = (np.floor(time / 5e-6) % 2 == 1) & (time < 600e-6)
    enable = (time > 60e-6) & ~((time > 700e-6) & (time < 750e-6))
    done = time > 60e-6 + 37 * 10e-6 - 1e-6
    vdd = np.full_like(time, VDD)
    step = 1000e-6
    vdd[time >= step] = 1.55
    ramp = time >= 1150e-6
    vdd[ramp] = np.minimum(1.57 + (time[ramp] - 1150e-6) * 2.0, 1.73)
    top = 1150e-6 + 0.16 / 2.0
    down = time >= top
    vdd[down] = 1.73 - (time[down] - top) * 2.0
    good = np.ones_like(time, bool)
    good[(time >= step + delay)] = False
    good[(time >= step + delay) & (vdd >= rise_v) & (time < top)] = True
    good[down & (vdd > fall_v)] = True
    good[down & (vdd <= fall_v)] = False
    # Chatter: RST_N comes back for 0.5 us, 1 us apart, after the edge at each trip.
    for moment, pulses, level in ((time[np.argmax(down & (vdd <= fall_v))], fall_pulses, True),
                                  (time[np.argmax((time < top) & (time > step + delay) & (vdd >= rise_v))], rise_pulses, False)):
        for pulse in range(pulses):
            start = moment + (pulse + 1) * 1e-6
            good[(time >= start) & (time < start + 0.5e-6)] = level
    rst_n = good & done & enable
    bits = [(code >> bit) & 1 for bit in range(5)]
    after = [(code_after >> bit) & 1 for bit in range(5)]
    columns = {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n * vdd, "v(cal_done)": done * vdd, "v(en)": enable * 1.8,
               "v(clk)": clock * 1.8, "v(xdut.bias_ok)": np.where(time > 5e-6, vdd, 0.0)}
    for bit in range(5):
        level = np.where(time < 725e-6, bits[bit], after[bit]) * done
        columns[f"v(trim{bit})"] = level * vdd
    return columns


def test_known_run():
    found, reason = figures(synthetic())
    assert reason == ""
    assert found["search_cycles"] == 37
    assert found["kept_code"] == 21
    assert found["code_change"] == 0
    assert found["trip_fall_v"] == pytest.approx(1.620, abs=1e-3)
    assert found["trip_rise_v"] == pytest.approx(1.650, abs=1e-3)
    assert found["hysteresis_mv"] == pytest.approx(30, abs=1)
    assert found["reset_delay_us"] == pytest.approx(12, abs=0.5)
    assert found["bias_ok_min_ratio"] == pytest.approx(1.0)
    assert (found["early_edges"], found["rise_edges"], found["fall_edges"]) == (3, 1, 1)


def test_other_values_move_each_figure():
    found, _ = figures(synthetic(fall_v=1.600, rise_v=1.660, delay=25e-6, code=10, code_after=12))
    assert found["trip_fall_v"] == pytest.approx(1.600, abs=1e-3)
    assert found["hysteresis_mv"] == pytest.approx(60, abs=1)
    assert found["reset_delay_us"] == pytest.approx(25, abs=0.5)
    assert found["kept_code"] == 10
    assert found["code_change"] == 2


def test_a_run_that_never_calibrates_gives_no_trip():
    columns = synthetic()
    columns["v(cal_done)"] = np.zeros_like(columns["time"])
    found, reason = figures(columns)
    assert "CAL_DONE" in reason and "trip_fall_v" not in found


def test_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        main()


@pytest.mark.parametrize("fall_pulses, rise_pulses", [(3, 0), (0, 2), (1, 4)])
def test_chatter_at_a_trip_counts_every_edge_and_gives_no_trip(fall_pulses, rise_pulses):
    found, reason = figures(synthetic(fall_pulses=fall_pulses, rise_pulses=rise_pulses))
    assert found["rise_edges"] == 1 + 2 * rise_pulses
    assert found["fall_edges"] == 1 + 2 * fall_pulses
    assert "not one rise and one fall" in reason
    assert "trip_fall_v" not in found and "hysteresis_mv" not in found


def test_a_reset_that_never_rises_on_the_slow_ramp_gives_no_trip():
    columns = synthetic()
    columns["v(rst_n)"] = np.where(columns["time"] > 1100e-6, 0.0, columns["v(rst_n)"])
    found, reason = figures(columns)
    assert (found["rise_edges"], found["fall_edges"]) == (0, 0)
    assert "trip_rise_v" not in found

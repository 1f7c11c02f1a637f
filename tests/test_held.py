import pytest

from measure import held
from measure.waves import MeasureError


def test_environment_reads_the_held_code(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_HELD_CODE", "14.0")
    assert held.environment() == (tmp_path, "h.spice", "n.spice", 14)


@pytest.mark.parametrize("code", ["14.5", "32", "-1"])
def test_environment_refuses_a_code_outside_the_trim(monkeypatch, tmp_path, code):
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "h"), ("NETLIST", "n"), ("HELD_CODE", code)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(MeasureError):
        held.environment()


def test_environment_and_parameters_refuse_what_the_run_did_not_set(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HELD_CODE", raising=False)
    monkeypatch.delenv("SIGNOFF_FALL_V", raising=False)
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "h"), ("NETLIST", "n")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(MeasureError):
        held.environment()
    with pytest.raises(MeasureError):
        held.parameter("fall_v")
    monkeypatch.setenv("SIGNOFF_FALL_V", "1.6203")
    assert held.parameter("fall_v") == pytest.approx(1.6203)


def test_pwl_wraps_and_refuses_times_that_do_not_rise():
    text = held.pwl([(index * 1e-6, 1.7) for index in range(13)])
    assert text.count("\n+ ") == 2 and text.startswith("0 1.7 1e-06 1.7")
    with pytest.raises(MeasureError):
        held.pwl([(0, 0), (1e-6, 1.7), (1e-6, 1.5)])


def test_deck_holds_the_code_from_its_moment_with_the_supply_following_wrapper():
    text = held.deck("title", "h.spice", "n.spice", "vsupply vdd 0 1.8", "op", "v(vdd)", 0.4e-3)
    lines = text.split("\n")
    assert lines[0] == "* title" and ".param held_at=0.0004" in lines
    assert lines.index(f".include {held.LOGIC}") < lines.index("vsupply vdd 0 1.8") < lines.index(".control")
    assert "ren vdd en 100k" in lines and "vcal cal_src 0 0" in lines

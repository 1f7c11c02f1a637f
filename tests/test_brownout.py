import pytest

from measure import brownout
from measure.waves import MeasureError


def dip(kept, cleared, por, mixed):
    return {"kept": kept, "cleared": cleared, "por_fell": por, "mixed": mixed}


def test_outcome_tells_kept_from_each_kind_of_clear():
    assert brownout.outcome(dip(1, 0, 0, 0)) == brownout.KEPT
    assert brownout.outcome(dip(1, 0, 1, 0)) == brownout.KEPT_THROUGH_POR
    assert brownout.outcome(dip(0, 1, 1, 0)) == brownout.CLEARED_BY_POR
    assert brownout.outcome(dip(0, 1, 0, 0)) == brownout.CLEARED_BY_CHECK
    assert brownout.outcome(dip(0, 0, 1, 1)) == brownout.MIXED
    nan = float("nan")
    assert brownout.outcome(dip(nan, nan, nan, nan)) == brownout.NOT_CALIBRATED


def test_outcome_refuses_a_missing_or_garbled_run():
    with pytest.raises(MeasureError):
        brownout.outcome({})
    with pytest.raises(MeasureError):
        brownout.outcome({"mixed": 0, "kept": 1, "cleared": 0})
    with pytest.raises(MeasureError):
        brownout.outcome(dip(1, 1, 0, 0))
    with pytest.raises(MeasureError):
        brownout.outcome(dip(0, 0, 0, 0))
    with pytest.raises(MeasureError):
        brownout.outcome(dip(0.5, 0, 0, 0.5))
    with pytest.raises(MeasureError):
        brownout.outcome(dip(float("nan"), 0, 0, 0))


def test_dip_of_reads_signoff_folder_conditions():
    assert brownout.dip_of("dip_0.85") == (0.85, 20)
    assert brownout.dip_of("dip_0.5_tedge_0.0002") == (0.5, 200)
    assert brownout.dip_of("dip_0.55_tedge_2e-05") == (0.55, 20)
    for conditions in ("-", "tramp_1e-05", "dip_", "dip_0.5_tedge_"):
        with pytest.raises(MeasureError):
            brownout.dip_of(conditions)


def test_dips_and_figures_in_the_datasheet_order():
    assert brownout.expected_figures() == ["kept", "cleared", "por_fell", "mixed"]
    assert brownout.DIPS == ((0.85, 20), (0.75, 20), (0.65, 20), (0.55, 20), (0.50, 20), (0.50, 200))

import pytest

from measure import brownout
from measure.waves import MeasureError


def dip(label, kept, cleared, por, mixed):
    return {f"kept_{label}": kept, f"cleared_{label}": cleared, f"por_{label}": por, f"mixed_{label}": mixed}


def test_outcome_tells_kept_from_each_kind_of_clear():
    values = {**dip("085", 1, 0, 0, 0), **dip("075", 1, 0, 1, 0), **dip("065", 0, 1, 1, 0), **dip("055", 0, 1, 0, 0),
              **dip("050", 0, 0, 1, 1), "mixed_slow": float("nan")}
    assert brownout.outcomes(values) == {"085": brownout.KEPT, "075": brownout.KEPT_THROUGH_POR, "065": brownout.CLEARED_BY_POR,
                                         "055": brownout.CLEARED_BY_CHECK, "050": brownout.MIXED, "slow": brownout.NOT_CALIBRATED}


def test_outcome_refuses_a_missing_or_garbled_dip():
    with pytest.raises(MeasureError):
        brownout.outcome({}, "085")
    with pytest.raises(MeasureError):
        brownout.outcome({"mixed_085": 0, "kept_085": 1, "cleared_085": 0}, "085")
    with pytest.raises(MeasureError):
        brownout.outcome(dip("085", 1, 1, 0, 0), "085")
    with pytest.raises(MeasureError):
        brownout.outcome(dip("085", 0, 0, 0, 0), "085")
    with pytest.raises(MeasureError):
        brownout.outcome(dip("085", 0.5, 0, 0, 0.5), "085")
    with pytest.raises(MeasureError):
        brownout.outcome(dip("085", float("nan"), 0, 0, 0), "085")


def test_expected_figures_follow_the_deck_order():
    assert brownout.expected_figures() == ["mixed_085", "mixed_075", "mixed_065", "mixed_055", "mixed_050", "mixed_slow",
                                           "calibrated_all"]
    assert [(bottom, edge) for _, bottom, edge in brownout.DIPS] == [(0.85, 20), (0.75, 20), (0.65, 20), (0.55, 20), (0.50, 20), (0.50, 200)]

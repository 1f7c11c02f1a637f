"""What each dip of the brownout_cells bench left behind, from the 0/1 figures that its deck prints."""

import re

from .waves import MeasureError

# bottom in V and edge time in us of each run, in the datasheet's order; every dip stays 100 us at its bottom
DIPS = ((0.85, 20), (0.75, 20), (0.65, 20), (0.55, 20), (0.50, 20), (0.50, 200))
DEFAULT_EDGE_US = 20  # the deck's tedge when a run sets none

KEPT = "kept"
KEPT_THROUGH_POR = "kept, por_n fell"
CLEARED_BY_POR = "cleared by por_n"
CLEARED_BY_CHECK = "cleared by the held-state check"
MIXED = "mixed"
NOT_CALIBRATED = "not calibrated before the dip"


def expected_figures():
    """The figures that every finished run prints, calibrated before the dip or not."""
    return ["kept", "cleared", "por_fell", "mixed"]


def dip_of(conditions):
    """The bottom in V and the edge time in us of a run, from its conditions as signoff names its folder."""
    found = re.fullmatch(r"dip_([0-9.]+)(?:_tedge_([0-9.eE+-]+))?", conditions)
    if not found:
        raise MeasureError(f"conditions {conditions!r} name no dip")
    bottom = float(found[1])
    edge = round(float(found[2]) * 1e6) if found[2] else DEFAULT_EDGE_US
    return bottom, edge


def flag(values, name):
    value = values.get(name)
    if value not in (0, 1):
        raise MeasureError(f"{name} is {value}, not 0 or 1")
    return int(value)


def outcome(values):
    """The state that one dip left, from kept, cleared, por_fell and mixed.

    All four are nan when the part was not calibrated before the dip. Otherwise exactly one of kept, cleared and
    mixed must be 1, and a clear without a por_n pulse came from the logic's own check of its held code and CAL_DONE
    against their inverted copies.
    """
    if "mixed" not in values:
        raise MeasureError("no mixed")
    if values["mixed"] != values["mixed"]:
        return NOT_CALIBRATED
    mixed, kept, cleared, por = (flag(values, name) for name in ("mixed", "kept", "cleared", "por_fell"))
    if mixed + kept + cleared != 1:
        raise MeasureError(f"kept {kept}, cleared {cleared} and mixed {mixed} do not name one outcome")
    if mixed:
        return MIXED
    if kept:
        return KEPT_THROUGH_POR if por else KEPT
    return CLEARED_BY_POR if por else CLEARED_BY_CHECK

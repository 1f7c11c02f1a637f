"""What each dip of the brownout_cells bench left behind, from the 0/1 figures that its deck prints."""

from .waves import MeasureError

# label, bottom in V and edge time in us; every dip stays at its bottom for 100 us
DIPS = (("085", 0.85, 20), ("075", 0.75, 20), ("065", 0.65, 20), ("055", 0.55, 20), ("050", 0.50, 20), ("slow", 0.50, 200))

KEPT = "kept"
KEPT_THROUGH_POR = "kept, por_n fell"
CLEARED_BY_POR = "cleared by por_n"
CLEARED_BY_CHECK = "cleared by the held-state check"
MIXED = "mixed"
NOT_CALIBRATED = "not calibrated before the dip"


def expected_figures():
    """The figures that every finished run prints, calibrated before each dip or not."""
    return [f"mixed_{label}" for label, _, _ in DIPS] + ["calibrated_all"]


def flag(values, name):
    value = values.get(name)
    if value not in (0, 1):
        raise MeasureError(f"{name} is {value}, not 0 or 1")
    return int(value)


def outcome(values, label):
    """The state that one dip left, from kept_X, cleared_X, por_X and mixed_X.

    The deck prints only mixed_X = nan when the part was not calibrated before the dip. Otherwise exactly one of
    kept, cleared and mixed must be 1, and a clear without a por_n pulse came from the logic's own check of its held
    code and CAL_DONE against their inverted copies.
    """
    name = f"mixed_{label}"
    if name not in values:
        raise MeasureError(f"no {name}")
    if values[name] != values[name]:
        return NOT_CALIBRATED
    mixed, kept, cleared, por = (flag(values, f"{kind}_{label}") for kind in ("mixed", "kept", "cleared", "por"))
    if mixed + kept + cleared != 1:
        raise MeasureError(f"dip {label}: kept {kept}, cleared {cleared} and mixed {mixed} do not name one outcome")
    if mixed:
        return MIXED
    if kept:
        return KEPT_THROUGH_POR if por else KEPT
    return CLEARED_BY_POR if por else CLEARED_BY_CHECK


def outcomes(values):
    """The outcome of every dip of one run, in the deck's order."""
    return {label: outcome(values, label) for label, _, _ in DIPS}

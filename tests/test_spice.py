import pytest

from measure.spice import SimulationError, simulate, with_control


def test_with_control_replaces_the_one_block():
    deck = "* t\nr1 a 0 1\n.control\ntran 1u 1m\n.endc\n.end\n"
    assert with_control(deck, "dc v1 0 1 0.1") == "* t\nr1 a 0 1\n.control\ndc v1 0 1 0.1\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        with_control("* t\n.end\n", "op")
    with pytest.raises(SimulationError):
        with_control(deck + deck, "op")


def test_simulate_runs_a_good_deck_and_refuses_a_broken_one(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "1.500000e+00" in simulate(good, "the divider")
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nv1 a 0 2\nr1 a b 1k\nx1 b 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        simulate(broken, "the broken deck")

import pytest

from heslopecells.sim import ngspice
from heslopecells.sim.figures import FigureError, failures

STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_stepping_warning_that_the_next_step_rescues_is_no_failure():
    assert failures(STEPPED) == []


@pytest.mark.parametrize("ending", ["Warning: source stepping failed\nop simulation(s) aborted\n",
                                    "Error: no convergence in the operating point\n"])
def test_the_end_of_every_stepping_still_fails(ending):
    assert failures(STEPPED + ending)


@pytest.mark.parametrize("text", ["Warning: Dynamic gmin stepping failed\n",
                                  "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                                  "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                                  "Warning: source stepping failed\n"],
                         ids=["alone", "every-homotopy"])
def test_a_stepping_warning_that_nothing_rescues_fails(text):
    assert failures(text)


def test_an_operating_point_that_cannot_be_found_fails(tmp_path):
    """Two ideal sources in a loop have no solution."""
    deck = ["* no solution", "V1 a 0 1", "V2 a 0 2", "R1 a 0 1k", ".control", "op", "print v(a)", ".endc"]
    with pytest.raises(FigureError):
        ngspice.run("\n".join(deck), tmp_path)

import pytest

from lysentrip import measure, trip

POWER_UP = {"name": "power-up"}


class Recorded:
    """Trials that return prepared results in turn and keep what each one started from."""

    def __init__(self, results):
        self.results = list(results)
        self.starts = []

    def run(self, state, temperature, code, pt, vdd, length=trip.TRIAL, seat=0):
        self.starts.append((state["name"], temperature, length))
        return self.results.pop(0)


def result(name, hot=False, toggled=False, settled=True, reading=0.0):
    return trip.Trial(hot, toggled, reading, {"name": name}, settled)


def test_unsettled_start_runs_again_from_its_own_end():
    trials = Recorded([result("late", toggled=True, settled=False, reading=-5.0e-3),
                       result("settled", reading=-5.5e-3)])
    branch, first = trip.start_branch(trials, POWER_UP, [122.0, 117.0], 14, 29, 1.7, False)
    assert first == 122.0
    assert trials.starts == [("power-up", 122.0, trip.START), ("late", 122.0, trip.START)]
    assert branch.state == {"name": "settled"}
    assert branch.seen[122.0] == (True, -5.5e-3)


def test_settled_start_is_kept_even_after_a_toggle():
    trials = Recorded([result("early", toggled=True, reading=-5.0e-3)])
    branch, first = trip.start_branch(trials, POWER_UP, [122.0, 117.0], 14, 29, 1.7, False)
    assert first == 122.0 and len(trials.starts) == 1
    assert branch.state == {"name": "early"}


def test_start_on_the_other_level_moves_on_from_the_first_state():
    trials = Recorded([result("high", hot=True, settled=False), result("low", reading=-20.0e-3)])
    branch, first = trip.start_branch(trials, POWER_UP, [122.0, 117.0], 14, 29, 1.7, False)
    assert first == 117.0
    assert trials.starts == [("power-up", 122.0, trip.START), ("power-up", 117.0, trip.START)]
    assert branch.state == {"name": "low"}


def test_start_that_never_reaches_its_level_fails():
    trials = Recorded([result("high", hot=True), result("still high", hot=True)])
    with pytest.raises(measure.MeasurementError, match="never low"):
        trip.start_branch(trials, POWER_UP, [122.0, 117.0], 14, 29, 1.7, False)

import json
import math
from pathlib import Path

import numpy
import pytest

from lysentrip import measure, spicedata, switch, trim

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def sweep(name):
    table = spicedata.read_table(CASES / name)
    return spicedata.column(table, "temp-sweep"), spicedata.column(table, "v(hot)")


def test_known_crossing():
    trip, edge = measure.trip_from_sweep(*sweep("sweep_known.dat"), VDD)
    assert edge == "rising"
    assert trip == pytest.approx(125.37, abs=0.002)


@pytest.mark.parametrize("order", [("sweep_up.dat", "sweep_down.dat"), ("sweep_down.dat", "sweep_up.dat")])
def test_hysteresis_edges_in_both_orders(order):
    rising, falling = measure.trip_edges([sweep(name) for name in order], VDD)
    assert rising == pytest.approx(125.6, abs=0.002)
    assert falling == pytest.approx(124.4, abs=0.002)
    assert measure.hysteresis([sweep(name) for name in order], VDD) == pytest.approx(1.2, abs=0.004)


def test_supply_shift_in_both_orders():
    case = json.loads((CASES / "supply_trips.json").read_text())
    trips = {float(supply): trip for supply, trip in case["trips"].items()}
    forward = dict(sorted(trips.items()))
    backward = dict(sorted(trips.items(), reverse=True))
    assert measure.supply_shift(forward) == pytest.approx(case["shift"], abs=1e-9)
    assert measure.supply_shift(backward) == pytest.approx(case["shift"], abs=1e-9)
    swapped = {1.7: trips[1.9], 1.9: trips[1.7]}
    assert measure.supply_shift(swapped) == pytest.approx(-case["shift"], abs=1e-9)


def test_vdd_trace_ending_at_exactly_1p7():
    table = spicedata.read_table(CASES / "switch_ss_cold.dat")
    assert spicedata.column(table, "v(vdd)")[-1] == pytest.approx(1.7)
    results, errors = switch.figures(table, ramp_us=1, vdd=1.7)
    assert errors == []
    assert results["rdy_us"] == pytest.approx(300.0, abs=0.6)
    # 10% of final at 5 us + 10 us ln 10, counted from t0 = 1 us
    assert results["core_start_us"] == pytest.approx(27.03, abs=0.6)
    assert results["residual_offset_mv"] == pytest.approx([0.05, -0.07], abs=1e-6)
    assert results["idd_ua"] == pytest.approx(12.0)
    assert results["function_errors"] == 0
    assert results["por_edges"] == 1
    assert results["core_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert results["code_settle_us"] == pytest.approx(0.0, abs=0.6)
    assert results["code_kick_pct"] == pytest.approx(0.0, abs=1e-9)


def test_core_shift_and_settling_after_a_code_change():
    # 4% lower while HOT is high, 2 us to move, so within 1% after 2 us ln(0.04 / 0.96 / 0.01)
    results, errors = switch.figures(spicedata.read_table(CASES / "switch_core_shift.dat"), ramp_us=1, vdd=1.8)
    assert errors == []
    assert results["core_shift_pct"] == pytest.approx(4.0, abs=0.01)
    assert results["code_settle_us"] == pytest.approx(2.85, abs=0.5)
    # a move between the two held levels is no kick
    assert results["code_kick_pct"] == pytest.approx(0.0, abs=0.01)


def test_kick_after_a_code_change():
    # the core empties to 40% of its current for 2 us right after the first code change
    table = spicedata.read_table(CASES / "switch_ss_cold.dat")
    time = spicedata.column(table, "time")
    core = spicedata.column(table, "v(xdut.xafe.vr)") - spicedata.column(table, "v(xdut.xafe.xcore.e8)")
    change = measure.ramp_t0(1e-6, 1.7) + switch.STOP_AFTER_T0 + 10e-6
    inside = (time > change + 0.2e-6) & (time < change + 2.2e-6)
    assert inside.sum() >= 3
    table["v(xdut.xafe.vr)"] = numpy.where(inside, spicedata.column(table, "v(xdut.xafe.vr)") - 0.6 * core,
                                           spicedata.column(table, "v(xdut.xafe.vr)"))
    results, errors = switch.figures(table, ramp_us=1, vdd=1.7)
    assert results["code_kick_pct"] == pytest.approx(60.0, abs=0.5)


class HysteresisComparator:
    """HOT against the PT code: rises at rise_code, falls only below rise_code - steps.

    Its input is read as code - rise_code + 0.5, so it reaches zero half a code below the rising code.
    """

    def __init__(self, rise_code, steps, hot):
        self.rise_code, self.steps, self.hot = rise_code, steps, hot
        self.codes = []

    def apply(self, code):
        self.codes.append(code)
        self.hot = code >= (self.rise_code - self.steps if self.hot else self.rise_code)
        return self.hot, code - self.rise_code + 0.5

    def trial_from_low(self, code):
        self.hot = False
        return self.apply(code)


@pytest.mark.parametrize("start_high", [False, True])
def test_pt_search_against_two_step_hysteresis(start_high):
    case = json.loads((CASES / "pt_search.json").read_text())
    comparator = HysteresisComparator(case["rise_code"], case["hysteresis_steps"], start_high)
    assert trim.first_rising_code(comparator.trial_from_low, 0.0) == case["rise_code"]


def test_pt_search_without_reset_would_read_low():
    case = json.loads((CASES / "pt_search.json").read_text())
    comparator = HysteresisComparator(case["rise_code"], case["hysteresis_steps"], True)
    # a target beyond the input keeps the steps at their largest, so the last one is bisected
    assert trim.first_rising_code(comparator.apply, 20.0) < case["rise_code"]


@pytest.mark.parametrize("target", [-20.0, 0.0, 20.0])
def test_pt_search_steps_up_in_small_codes(target):
    # a target far off the real input must not make the search jump, nor change its answer
    case = json.loads((CASES / "pt_search.json").read_text())
    comparator = HysteresisComparator(case["rise_code"], case["hysteresis_steps"], False)
    assert trim.first_rising_code(comparator.trial_from_low, target, step=8) == case["rise_code"]
    lows = [code for code in comparator.codes if code < case["rise_code"]]
    for code in comparator.codes:
        assert code - max(low for low in lows + [0] if low < code or code == 0) <= 8


def test_pt_search_fails_outside_the_range():
    with pytest.raises(trim.TrimError):
        trim.first_rising_code(HysteresisComparator(0, 2, False).trial_from_low, 0.0)
    with pytest.raises(trim.TrimError):
        trim.first_rising_code(HysteresisComparator(80, 2, False).trial_from_low, 0.0)


def test_committed_correction_on_each_side_of_27():
    case = json.loads((CASES / "pt_search.json").read_text())
    step = case["step_c"]
    rise = case["rise_code"]
    for table_temperature in case["table_temperatures"]:
        comparator = HysteresisComparator(rise, case["hysteresis_steps"], False)
        code = trim.production_code(trim.first_rising_code(comparator.trial_from_low, 0.0), table_temperature, step)
        # the code that rises at 27 C trips n27 at 27 C, and each PT step moves that trip by step
        trip = 27.0 + (code - rise) * step
        assert abs(trip - table_temperature) <= abs(step) / 2 + 1e-9
    assert trim.committed_correction(27.2, step) == -1
    assert trim.committed_correction(26.8, step) == 1


def test_missing_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.trip_edges([sweep("sweep_up.dat")], VDD)
    with pytest.raises(spicedata.DataError):
        sweep("sweep_absent.dat")


def test_missing_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.trip_from_sweep(*sweep("sweep_stuck.dat"), VDD)
    with pytest.raises(measure.MeasurementError):
        switch.figures(spicedata.read_table(CASES / "switch_no_rdy.dat"), ramp_us=1, vdd=1.7)


def test_missing_supply_run_fails():
    case = json.loads((CASES / "supply_trips.json").read_text())
    with pytest.raises(measure.MeasurementError):
        measure.supply_shift({1.7: case["trips"]["1.7"]})


def test_garbled_file_fails():
    with pytest.raises(spicedata.DataError):
        spicedata.read_table(CASES / "garbled.dat")


@pytest.mark.parametrize("edge", [124.437, 126.9])
def test_bisection_finds_a_known_edge(edge):
    calls = []

    def trial(temperature):
        calls.append(temperature)
        return temperature >= edge

    found = measure.bisect_edge(trial, 122.0, 128.0)
    assert found == pytest.approx(edge, abs=0.01)
    assert len(calls) <= 2 + 10


def test_bisection_widens_a_window_that_misses():
    assert measure.bisect_edge(lambda t: t >= 131.2, 122.0, 128.0) == pytest.approx(131.2, abs=0.01)


def test_bisection_without_an_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.bisect_edge(lambda t: False, 122.0, 128.0)


def comparator(edge_input, slope, offset, curvature=0.0, centre=125.0):
    """State and input of a comparator whose input is linear in temperature, with a little curvature."""
    def probe(temperature):
        value = slope * (temperature - centre) + curvature * (temperature - centre) ** 2
        return value + offset > 0, value
    return probe


def branch(slope, target, centre=125.0, curvature=0.0, flips_beyond=None, calls=None):
    """Trials on one branch of a slow comparator: the input of each, and whether it stayed on its branch,
    which it leaves only once the input is flips_beyond past the target."""
    def probe(temperature):
        if calls is not None:
            calls.append(temperature)
        value = target + slope * (temperature - centre) + curvature * (temperature - centre) ** 2
        past = (value - target) * (1 if slope > 0 else -1)
        return flips_beyond is None or past < flips_beyond, value
    return probe


@pytest.mark.parametrize("offset", [-0.15e-3, 0.12e-3])
def test_static_rising_edge(offset):
    edge = 125.0 - offset / 3.2e-3
    probe = branch(3.2e-3, -offset, centre=edge)
    assert measure.static_edge(probe, 122.0, 123.5, -offset) == pytest.approx(edge, abs=0.005)


def test_static_falling_edge_from_above():
    probe = branch(3.2e-3, 0.0, centre=124.1)
    assert measure.static_edge(probe, 126.5, 125.6, 0.0) == pytest.approx(124.1, abs=0.005)


def test_static_edge_refines_a_curved_input():
    # the straight line through 121 and 122 C lands about 0.3 C off
    probe = branch(3.2e-3, 0.0, curvature=-1.0e-4)
    assert measure.static_edge(probe, 121.0, 122.0, 0.0) == pytest.approx(125.0, abs=0.005)


def test_static_edge_past_trials_that_left_the_branch():
    # trials well past the edge flip, so their input is not on the branch and is not used
    probe = branch(3.2e-3, 0.0, curvature=-1.0e-4, flips_beyond=0.2e-3)
    assert measure.static_edge(probe, 121.0, 122.0, 0.0) == pytest.approx(125.0, abs=0.005)


def test_static_edge_with_unsettled_readings():
    # every reading carries up to 10 uV of settling, a third of the input's move over 0.01 C
    inner = branch(3.2e-3, 0.0, curvature=-1.0e-4)

    def probe(temperature):
        on_branch, value = inner(temperature)
        return on_branch, value + 10e-6 * math.sin(7919.0 * temperature)

    assert measure.static_edge(probe, 127.7, 127.0, 0.0) == pytest.approx(125.0, abs=0.01)
    assert measure.static_edge(probe, 121.0, 122.0, 0.0) == pytest.approx(125.0, abs=0.01)


def test_static_edge_from_either_side_of_the_crossing():
    # the second trial may already lie past the crossing while it stays on its branch
    assert measure.static_edge(branch(3.2e-3, 0.0), 124.0, 126.0, 0.0) == pytest.approx(125.0, abs=0.005)
    assert measure.static_edge(branch(3.2e-3, 0.0), 126.0, 124.5, 0.0) == pytest.approx(125.0, abs=0.005)


def test_static_edge_from_a_trial_off_the_branch_fails():
    with pytest.raises(measure.MeasurementError):
        measure.static_edge(branch(3.2e-3, 0.0, flips_beyond=0.2e-3), 124.0, 126.0, 0.0)


def test_static_edge_with_a_flat_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.static_edge(lambda t: (True, 1e-3), 121.0, 122.0, 0.0)


def test_static_edge_of_a_straight_input_needs_four_trials():
    calls = []
    probe = branch(3.2e-3, 0.0, calls=calls)
    assert measure.static_edge(probe, 121.0, 122.0, 0.0) == pytest.approx(125.0, abs=0.005)
    assert len(calls) == 4

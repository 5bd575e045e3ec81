import json
from pathlib import Path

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


class HysteresisComparator:
    """HOT against the PT code: rises at rise_code, falls only below rise_code - steps."""

    def __init__(self, rise_code, steps, hot):
        self.rise_code, self.steps, self.hot = rise_code, steps, hot

    def apply(self, code):
        self.hot = code >= (self.rise_code - self.steps if self.hot else self.rise_code)
        return self.hot

    def trial_from_low(self, code):
        self.hot = False
        return self.apply(code)


@pytest.mark.parametrize("start_high", [False, True])
def test_pt_search_against_two_step_hysteresis(start_high):
    case = json.loads((CASES / "pt_search.json").read_text())
    comparator = HysteresisComparator(case["rise_code"], case["hysteresis_steps"], start_high)
    assert trim.first_rising_code(comparator.trial_from_low) == case["rise_code"]


def test_pt_search_without_reset_would_read_low():
    case = json.loads((CASES / "pt_search.json").read_text())
    comparator = HysteresisComparator(case["rise_code"], case["hysteresis_steps"], True)
    assert trim.first_rising_code(comparator.apply) < case["rise_code"]


def test_committed_correction_on_each_side_of_27():
    case = json.loads((CASES / "pt_search.json").read_text())
    step = case["step_c"]
    rise = case["rise_code"]
    for table_temperature in case["table_temperatures"]:
        comparator = HysteresisComparator(rise, case["hysteresis_steps"], False)
        code = trim.production_code(comparator.trial_from_low, table_temperature, step)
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


@pytest.mark.parametrize("offset", [-0.15e-3, 0.12e-3])
def test_extrapolated_rising_edge(offset):
    probe = comparator(0.0, 3.2e-3, offset)
    edge = 125.0 - offset / 3.2e-3
    found = measure.extrapolated_edge(probe, 123.5, 124.5, -offset)
    assert found == pytest.approx(edge, abs=0.01)


def test_extrapolated_falling_edge_from_above():
    probe = comparator(0.0, 3.2e-3, 0.0)
    found = measure.extrapolated_edge(probe, 126.5, 125.6, 0.0)
    assert found == pytest.approx(125.0, abs=0.01)


def test_extrapolation_searches_outward_when_the_estimate_is_off():
    # a curved input puts the straight-line estimate about 0.3 C off
    probe = comparator(0.0, 3.2e-3, 0.0, curvature=-1.0e-4)
    edge = 125.0
    found = measure.extrapolated_edge(probe, 121.0, 122.0, 0.0)
    assert found == pytest.approx(edge, abs=0.01)


def test_extrapolation_across_branches_fails():
    probe = comparator(0.0, 3.2e-3, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.extrapolated_edge(probe, 124.0, 126.0, 0.0)


def test_extrapolation_on_the_edge_needs_four_trials():
    calls = []
    inner = comparator(0.0, 3.2e-3, 0.0)

    def probe(temperature):
        calls.append(temperature)
        return inner(temperature)

    assert measure.extrapolated_edge(probe, 121.0, 122.0, 0.0) == pytest.approx(125.0, abs=0.01)
    assert len(calls) == 4

import math
from pathlib import Path

import numpy
import pytest

from lysentrip import blocks, measure, model, spicedata

CASES = Path(__file__).resolve().parent / "cases"
KELVIN = 273.15


def test_core_balance_known():
    found = blocks.balance(spicedata.read_table(CASES / "core_sweep.dat"))
    assert found["vg"] == pytest.approx(0.48, abs=2e-4)
    assert found["vbe"] == pytest.approx(0.68, abs=1e-6)
    assert found["core"] == pytest.approx(0.0544, abs=1e-6)
    assert found["kv"] == pytest.approx(0.4, abs=1e-3)
    assert found["ki"] == pytest.approx(1 / 0.0544, rel=1e-3)
    assert found["vc"] == pytest.approx(0.13, abs=2e-4)


def test_core_without_balance_fails():
    with pytest.raises(blocks.BlockError):
        blocks.balance(spicedata.read_table(CASES / "core_no_balance.dat"))


def test_garbled_or_missing_sweep_fails():
    with pytest.raises(spicedata.DataError):
        blocks.balance(spicedata.read_table(CASES / "garbled.dat"))
    with pytest.raises(spicedata.DataError):
        blocks.balance(spicedata.read_table(CASES / "no_such_sweep.dat"))


def test_threshold_point_known():
    point = blocks.path_point(blocks.read_point(CASES / "threshold_point.dat"))
    r_g = 182.5e3
    assert point["base"] == pytest.approx(1.3e-6 * r_g, rel=1e-6)
    assert point["th4"] == pytest.approx(0.1e-6 * r_g, rel=1e-6)
    assert point["th8"] == pytest.approx(1.6e-6 * r_g, rel=1e-6)
    assert point["hys"] == pytest.approx(0.01e-6 * r_g, rel=1e-6)
    assert point["pt0"] == pytest.approx(0.1e-6 / 32 * r_g, rel=1e-6)
    assert point["ratio1"] == pytest.approx(1 / 182.5, rel=1e-6)
    assert point["ratio15"] == pytest.approx(15 / 182.5, rel=1e-6)


def test_threshold_point_with_reversed_currents_fails():
    with pytest.raises(blocks.BlockError):
        blocks.path_point(blocks.read_point(CASES / "threshold_reversed.dat"))


def test_threshold_point_missing_a_tap_fails():
    values = blocks.read_point(CASES / "threshold_point.dat")
    del values["v(xladder.tap7)"]
    with pytest.raises(blocks.BlockError):
        blocks.path_point(values)


def test_threshold_sweep_is_not_a_point():
    with pytest.raises(blocks.BlockError):
        blocks.read_point(CASES / "core_sweep.dat")


def test_opamp_offsets_known():
    offsets = blocks.opamp_offsets((CASES / "opamp.log").read_text(), 3, "opamp.log")
    assert offsets["search"] == pytest.approx([-0.1, -0.2, -0.3], abs=1e-9)
    assert offsets["use"] == pytest.approx([-0.05, -0.15, -0.25], abs=1e-9)
    assert offsets["step"] == pytest.approx([0.1, 0.11, 0.12], abs=1e-6)


@pytest.mark.parametrize("name", ["opamp_missing.log", "opamp_servo_lost.log"])
def test_opamp_offsets_missing_or_off_fail(name):
    with pytest.raises(blocks.BlockError):
        blocks.opamp_offsets((CASES / name).read_text(), 3, name)


def test_opamp_offsets_garbled_fail():
    text = (CASES / "opamp.log").read_text().replace("top_1 = 13.77", "top_1 = 13,77")
    with pytest.raises(blocks.BlockError):
        blocks.opamp_offsets(text, 3, "garbled")


def test_sample_header_draws_mismatch():
    class Corner:
        header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n"
        folder = Path("/tmp")
        corner = "tt"
    copy = blocks.sample_setup(Corner(), "path_7", 7)
    assert ".param MC_MM_SWITCH=1" in copy.header and ".option seed=7 reltol=1e-4" in copy.header
    Corner.header = ".param MC_PR_SWITCH=0\n.option seed=1\n"
    with pytest.raises(blocks.BlockError):
        blocks.sample_setup(Corner(), "path_8", 8)


# a threshold path in which every quantity is linear in temperature, so that each trip is known exactly:
# V_BE = 0.68 V - 2 mV/K (T - 27 C), the base 0.3 V at 300.15 K and PTAT, one unit a 13th of it
UNIT = 0.3 / 13


def synthetic(opamp_search=0.0, opamp_use=0.0):
    kelvin = numpy.array(blocks.TEMPERATURES) + KELVIN
    path = {"vbe": 0.68 - 2e-3 * (numpy.array(blocks.TEMPERATURES) - 27.0), "kv": 0 * kelvin + 0.4,
            "ki": 0 * kelvin + 18.0, "base": 13 * UNIT * kelvin / 300.15}
    for bit in blocks.TH_BITS:
        path[f"th{bit}"] = 2 ** (bit - 4) * UNIT * kelvin / 300.15
    path["hys"] = 0.1 * UNIT * kelvin / 300.15
    for bit in blocks.PT_BITS:
        path[f"pt{bit}"] = 2 ** (bit - 5) * UNIT * kelvin / 300.15
    for tap in range(1, blocks.TAPS):
        path[f"ratio{tap}"] = 0 * kelvin + tap / 182.5
    at = [blocks.TEMPERATURES.index(temperature) for temperature in blocks.SAMPLE_TEMPERATURES]
    sample = {key: value[at] for key, value in path.items()}
    opamp = {"search": numpy.full(3, opamp_search), "use": numpy.full(3, opamp_use), "step": numpy.full(3, 0.1)}
    simulated = blocks.Blocks("tt", path, [sample, sample], opamp, [opamp, opamp])
    return model.Parameters(simulated)


def expected_trip(dac, tap, pt, high=False, comparator=0.0, bias=0.0):
    units = 13 + dac + 0.1 * high
    factor = (1 - 18.0 * bias) * UNIT / 300.15 * (units * (1 + tap / 182.5) + pt / 32)
    # factor (T + 273.15) - (0.68 - 2e-3 (T - 27) - 0.4 bias) + comparator = 0
    return (0.68 + 0.054 - 0.4 * bias - comparator - KELVIN * factor) / (factor + 2e-3)


def trips(parameters, pt, high, comparator=0.0, bias=0.0):
    path, _ = parameters.nominal()
    shape = (1, model.GRID.size)
    return model.trips(path, parameters.kv, parameters.ki, numpy.full(shape, bias), numpy.full(shape, comparator),
                       numpy.array([pt]), high)[0]


@pytest.mark.parametrize("dac, tap, pt", [(3, 5, 32), (15, 0, 0), (20, 15, 63)])
def test_trip_of_a_code_known(dac, tap, pt):
    found = trips(synthetic(), pt, False)
    assert found[16 * dac + tap] == pytest.approx(expected_trip(dac, tap, pt), abs=1e-6)


def test_falling_trip_lies_below_by_the_hysteresis_unit():
    parameters = synthetic()
    rising, falling = trips(parameters, 32, False), trips(parameters, 32, True)
    assert falling[50] == pytest.approx(expected_trip(3, 2, 32, high=True), abs=1e-6)
    assert rising[50] - falling[50] == pytest.approx(expected_trip(3, 2, 32) - expected_trip(3, 2, 32, True), abs=1e-6)
    assert 0.5 < rising[50] - falling[50] < 2


def test_offsets_move_the_trip_each_its_own_way():
    parameters = synthetic()
    comparator = trips(parameters, 32, False, comparator=1e-3)[50]
    bias = trips(parameters, 32, False, bias=1e-3)[50]
    assert comparator == pytest.approx(expected_trip(3, 2, 32, comparator=1e-3), abs=1e-6)
    assert bias == pytest.approx(expected_trip(3, 2, 32, bias=1e-3), abs=1e-6)
    plain = expected_trip(3, 2, 32)
    # the comparator's offset lowers its threshold, so the part trips cooler; the bias offset heats it
    assert comparator < plain - 0.2 and bias > plain + 1


def test_search_keeps_the_nearest_code_with_its_sign():
    opamp = numpy.array([[[-0.33e-3] * 3, [0.0] * 3, [0.1e-3] * 3], [[0.33e-3] * 3, [0.0] * 3, [0.1e-3] * 3]])
    assert list(model.search(opamp, numpy.array([27.0, 27.0]))) == [3, -3]
    held = model.offset(opamp, numpy.array([3.0, -3.0]))
    assert held[:, 0] == pytest.approx([0.3e-3, -0.3e-3])


def test_production_trim_by_the_rule():
    parameters = synthetic()
    path, _ = parameters.nominal()
    shape = (1, model.GRID.size)
    n27 = 16 * 15 + 5
    table = {n27: 27.25}
    codes, limited = model.production_trim(path, parameters.kv, parameters.ki, numpy.zeros(shape),
                                           numpy.zeros(shape), n27, table, -0.2)
    reading = lambda pt: UNIT * ((28) * (1 + 5 / 182.5) + pt / 32) - 0.68
    first = next(pt for pt in range(64) if reading(pt) > 0)
    assert limited == 0
    assert codes[0] == first + round(0.25 / -0.2)


def test_production_trim_beyond_the_range_is_held_and_counted():
    parameters = synthetic()
    path, _ = parameters.nominal()
    shape = (1, model.GRID.size)
    codes, limited = model.production_trim(path, parameters.kv, parameters.ki, numpy.zeros(shape),
                                           numpy.zeros(shape), 0, {0: 27.0}, -0.2)
    assert limited == 1 and codes[0] == 63


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bound_over_codes_in_both_orders(order):
    low, high = numpy.array([-1.0, -3.0, 5.0][::order]), numpy.array([2.0, 1.0, 9.0][::order])
    codes = [0, 1] if order == 1 else [1, 2]
    assert model.worst(low, high, codes, "test") == (-3.0, 2.0)


def test_worst_bound_without_a_trip_fails():
    with pytest.raises(measure.MeasurementError):
        model.worst(numpy.array([-1.0, numpy.nan]), numpy.array([1.0, 2.0]), [0, 1], "test")
    with pytest.raises(measure.MeasurementError):
        model.worst(numpy.array([-1.0]), numpy.array([1.0]), [], "test")


def spreads(rising, falling):
    found = {}
    for case in ("before", "after"):
        for edge, values in (("rising", rising), ("falling", falling)):
            found[case, edge] = model.Spread()
            found[case, edge].add(numpy.array(values, float))
    return found


def test_spread_bounds_known():
    spread = model.Spread()
    spread.add(numpy.tile(numpy.array([[1.0], [2.0], [3.0], [4.0]]), (1, model.CODES)))
    low, high, sigma = spread.bounds()
    assert sigma[0] == pytest.approx(math.sqrt(5 / 3))
    assert low[0] == pytest.approx(2.5 - 3 * math.sqrt(5 / 3)) and high[0] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("swap", [False, True])
def test_cold_codes_take_the_worse_edge_in_either_order(swap):
    narrow = numpy.zeros((2, model.CODES))
    wide = numpy.tile(numpy.array([[-1.0], [1.0]]), (1, model.CODES))
    rising, falling = (wide, narrow) if swap else (narrow, wide)
    low, high = model.code_bounds(spreads(rising, falling), "after", {0: 50.0, 1: -20.0})
    wide_low, wide_high = -3 * math.sqrt(2), 3 * math.sqrt(2)
    assert low[1] == pytest.approx(wide_low) and high[1] == pytest.approx(wide_high)
    # a warm code is read on its rising edge alone
    assert low[0] == pytest.approx(wide_low if swap else 0.0)


def test_ranges_by_table_temperature():
    # the 125 C and -40 C codes lie just outside the ranges and are taken in, the next ones are not
    table = {0: 125.4, 1: 124.6, 2: 0.3, 3: -0.4, 4: -39.2, 5: -40.3, 6: -41.0, 7: 126.0}
    warm, cold = model.ranges(table)
    assert warm == [0, 1, 2]
    assert cold == [3, 4, 5]


def test_tables_keep_their_columns(tmp_path):
    table = {0: 50.0, 1: -20.0}
    rising = numpy.full((3, model.CODES), 0.5)
    first = numpy.tile(numpy.arange(5.0)[:, None], (1, model.CODES))
    model.write_tables(tmp_path, table, spreads(rising, rising), first)
    lines = (tmp_path / "trip_error.csv").read_text().splitlines()
    assert lines[0] == "code,table_c,before_low_c,before_high_c,after_low_c,after_high_c"
    assert lines[1] == "0,50.0000,0.5000,0.5000,0.5000,0.5000"
    parts = (tmp_path / "parts.csv").read_text().splitlines()
    assert parts[0] == "code,table_c,part_1_c,part_2_c,part_3_c,part_4_c,part_5_c"
    assert parts[2] == "1,-20.0000,0.0000,1.0000,2.0000,3.0000,4.0000"

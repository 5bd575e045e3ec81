"""Figures of the whole-switch transient: start-up, calibration, residual offsets, supply current, function."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import measure, spicedata

CLOCK_PERIOD = 10e-6
WINDOW = 20e-6
HOLD = 50e-6
STOP_AFTER_T0 = 410e-6
# HOT expected at the end of each held phase with CLK stopped: the 135 C code held since the start,
# then the largest code, the 135 C code again and the -50 C code
PHASES = (("code_135", False), ("code_511", True), ("code_135_again", False), ("code_m50", True))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise measure.MeasurementError(f"fewer than three samples from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    return float(numpy.mean(value[inside]))


def falling_edge(time, value, level, after):
    later = time >= after
    return measure.crossing(time[later], value[later], level, rising=False)


def figures(table, ramp_us, vdd):
    column = lambda name: spicedata.column(table, name)
    time = column("time")
    if time[-1] < measure.ramp_t0(ramp_us * 1e-6, vdd) + STOP_AFTER_T0 + 10e-6 + (len(PHASES) - 1) * HOLD - 1e-6:
        raise measure.MeasurementError(f"the transient ends at {time[-1] * 1e6:.1f} us, before the last phase")
    t0 = measure.ramp_t0(ramp_us * 1e-6, vdd)
    t_phase = t0 + STOP_AFTER_T0 + 10e-6
    rdy, hot, seat = column("v(rdy)"), column("v(hot)"), column("v(xdut.lseat)")
    core = column("v(xdut.xafe.vr)") - column("v(xdut.xafe.xcore.e8)")
    offset = column("v(xdut.xafe.vbe)") - column("v(xdut.xafe.vr)")

    rdy_edge = measure.first_rise(time, rdy, vdd)
    seat_rise = measure.first_rise(time, seat, vdd)
    seat_fall = falling_edge(time, seat, vdd / 2, seat_rise)
    if not seat_rise < seat_fall < rdy_edge < t_phase - WINDOW:
        raise measure.MeasurementError("the swap, swap back and RDY edges are out of order")

    # the final core current is taken with both op-amps trimmed, before the codes change
    final = window_mean(time, core, t_phase - WINDOW, t_phase)
    # the start is judged up to the first swap, and the 2% settling up to the first code change
    start_up = time <= seat_rise
    before = time <= t_phase
    start = measure.settle_after(time[start_up], core[start_up], final, 0.10, t0)
    settled = measure.settle_after(time[before], core[before], final, 0.02, t0)
    results = {"core_start_us": start * 1e6, "rdy_us": max(rdy_edge - t0, settled) * 1e6}

    # op-amp A biases during the search of B, op-amp B after RDY
    results["residual_offset_mv"] = [window_mean(time, offset, seat_fall - WINDOW, seat_fall) * 1e3,
                                     window_mean(time, offset, t_phase - WINDOW, t_phase) * 1e3]
    results["idd_ua"] = -window_mean(time, column("i(vsupply)"), t_phase + HOLD - WINDOW, t_phase + HOLD) * 1e6

    errors = []
    if numpy.any(rdy[time > rdy_edge + 1e-6] < vdd / 2):
        errors.append("RDY falls after it rose")
    if numpy.any(hot[(time > t0) & (time < rdy_edge - 1e-6)] > vdd / 2):
        errors.append("HOT high before RDY")
    for index, (name, expected) in enumerate(PHASES):
        end = t_phase + index * HOLD
        inside = (time >= end - WINDOW) & (time <= end - 1e-6)
        if not inside.any() or numpy.any((hot[inside] > vdd / 2) != expected):
            errors.append(f"HOT not {'high' if expected else 'low'} at the end of {name}")
    results["function_errors"] = len(errors)

    # core current in each held phase, and its shift between the alarm states
    held = [window_mean(time, core, t_phase + index * HOLD - WINDOW, t_phase + index * HOLD)
            for index in range(len(PHASES))]
    low = [value for value, (_, high) in zip(held, PHASES) if not high]
    high = [value for value, (_, high) in zip(held, PHASES) if high]
    reference = sum(low) / len(low)
    results["core_shift_pct"] = max(abs(value / reference - 1) for value in low + high) * 100

    # settling after each code change: the core within 1% of its held value, and HOT at its last edge
    # the kick is the core's largest excursion outside the band between the held values before and after
    settles, kicks = [], []
    for index in range(1, len(PHASES)):
        change, end = t_phase + (index - 1) * HOLD, t_phase + index * HOLD
        phase = (time >= change) & (time <= end - 1e-6)
        lower, upper = sorted((held[index - 1], held[index]))
        outside = numpy.maximum(lower - core[phase], core[phase] - upper)
        kicks.append(max(float(numpy.max(outside)), 0.0) / held[index - 1] * 100)
        core_settle = measure.settle_after(time[phase], core[phase], held[index], 0.01, change)
        levels = hot[phase] > vdd / 2
        flips = numpy.flatnonzero(levels[1:] != levels[:-1])
        hot_settle = time[phase][flips[-1] + 1] - change if flips.size else 0.0
        settles.append(max(core_settle, hot_settle))
    results["code_settle_us"] = max(settles) * 1e6
    results["code_kick_pct"] = max(kicks)
    results["por_edges"] = measure.rising_edges(time, column("v(xdut.xafe.porn)"), vdd)
    return results, errors


def main():
    parser = argparse.ArgumentParser(description="figures of one switch transient")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ramp-us", type=float, default=os.environ.get("SIGNOFF_RAMP_US"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if args.ramp_us is None or args.vdd is None:
        print("switch figures: the ramp time and the supply are not set", file=sys.stderr)
        return 1
    try:
        table = spicedata.read_table(Path(args.folder) / "switch.dat")
        results, errors = figures(table, args.ramp_us, args.vdd)
    except (measure.MeasurementError, spicedata.DataError) as error:
        print(f"switch figures failed: {error}", file=sys.stderr)
        return 1
    for side in "ab":
        names = [f"v(xdut.lt{side}{bit})" for bit in range(8)]
        if all(name in table for name in names):
            code = sum((table[name][-1] > args.vdd / 2) << bit for bit, name in enumerate(names))
            print(f"trim{side}_code = {code}")
    for error in errors:
        print(f"function error: {error}")
    for name, value in results.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Calibration on transistors: the switch transient, then both trim codes and both residual offsets."""

import argparse
import sys

from . import measure, spicedata, switch
from .ngspice import ROOT, Setup, SimulationError, bench_body


def code_at_end(table, side, vdd):
    return sum((spicedata.column(table, f"v(xdut.lt{side}{bit})")[-1] > vdd / 2) << bit for bit in range(8))


def main():
    parser = argparse.ArgumentParser(description="calibrates both op-amps in the whole switch")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--ramp-us", type=float, default=1.0)
    args = parser.parse_args()
    setup = Setup(corner=args.corner, temp=args.temp, vdd=args.vdd)
    body = bench_body(ROOT / "benches" / "switch.sp", {"vdd": setup.vdd, "ramp_us": args.ramp_us})
    try:
        setup.run("switch", f"switch at {setup.corner}", body, minutes=40)
        table = spicedata.read_table(setup.folder / "switch.dat")
        results, errors = switch.figures(table, args.ramp_us, setup.vdd)
    except (SimulationError, measure.MeasurementError, spicedata.DataError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    print(f"corner {setup.corner}, {setup.temp:g} C, {setup.vdd:g} V, ramp {args.ramp_us:g} us (schematic)")
    for side, residual in zip("ab", results["residual_offset_mv"]):
        print(f"op-amp {side.upper()}: trim code {code_at_end(table, side, setup.vdd)}, residual {residual:+.4f} mV")
    print(f"rdy_us = {results['rdy_us']:.2f}")
    for error in errors:
        print(f"function error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

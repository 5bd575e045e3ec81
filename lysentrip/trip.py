"""Trip bench: power-up and production trim at 27 C and 1.8 V, then trip sweeps at the corner's supply."""

import argparse
import re
import sys

from . import codetable, measure, spicedata, trim
from .ngspice import Setup, SimulationError

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
WINDOW_C = 8.0
STEP_C = 0.01
CLOCK_PERIOD = 10e-6
POWER_UP_END = 360e-6


def top_lines(th, pt, vdd, ramp=1e-6):
    """The whole switch on a supply ramp through its source resistance, with a clock through its own."""
    lines = ['.include "$ROOT/circuits/lysen_trip_afe.spice"', '.include "$ROOT/circuits/lysen_trip.spice"',
             f"vsupply vdd_s 0 pwl(0 0 {ramp:g} {vdd})", "rsupply vdd_s vdd 10",
             f"vclock clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u {CLOCK_PERIOD:g})", "rclock clk_s clk 1k",
             "xdut vdd 0 clk th8 th7 th6 th5 th4 th3 th2 th1 th0 pt5 pt4 pt3 pt2 pt1 pt0 hot rdy lysen_trip",
             "chot hot 0 50f", "crdy rdy 0 50f"]
    return lines + codetable.code_sources(th, pt)


def power_up(setup, code, pt, temp=TRIM_TEMP, vdd=TRIM_VDD, name="power_up"):
    """Trim codes of both op-amps after a power-up, by default at 27 C and 1.8 V."""
    body = top_lines(code, pt, vdd) + [f".param vdd={vdd:g}"]
    names = [f"ta{bit}" for bit in range(8)] + [f"tb{bit}" for bit in range(8)]
    control = [".control", f"option temp={temp:g}", f"tran 50n {POWER_UP_END:g} 0 200n"]
    control += [f"meas tran {name} find v(xdut.l{name}) at={POWER_UP_END:g}" for name in names]
    control += [f"meas tran rdy_end find v(rdy) at={POWER_UP_END:g}", ".endc"]
    text = setup.run(name, f"power-up and calibration at {temp:g} C and {vdd:g} V", "\n".join(body + control))
    values = printed(text, names + ["rdy_end"])
    if values["rdy_end"] < vdd / 2:
        raise measure.MeasurementError("RDY is not high at the end of the power-up run")
    code_of = lambda side: sum((values[f"t{side}{bit}"] > vdd / 2) << bit for bit in range(8))
    return code_of("a"), code_of("b")


def printed(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if not match:
            raise measure.MeasurementError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise measure.MeasurementError(f"{name} = {match[1]} is not a number") from None
    return found


def held_lines(code, pt, trima, trimb):
    return codetable.afe_lines() + codetable.held_logic(trima, trimb, rdy=1) + codetable.code_sources(code, pt)


def pt_trials(setup, code, trima, trimb):
    """HOT at 27 C after each PT code, every trial a sweep up from 0 C so that HOT starts low."""
    body = held_lines(code, 0, trima, trimb) + [f".param vdd={TRIM_VDD}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for pt in range(64):
        control += codetable.alter_code(TRIM_VDD, pt=pt)
        control += [f"dc temp 0 {TRIM_TEMP:g} 1", f"meas dc hot_pt{pt} find v(hot) at={TRIM_TEMP:g}"]
    control += [".endc"]
    text = setup.run("pt_trials", "production trim trials at 27 C", "\n".join(body + control))
    values = printed(text, [f"hot_pt{pt}" for pt in range(64)])
    return {pt: values[f"hot_pt{pt}"] > TRIM_VDD / 2 for pt in range(64)}


def sweep_lines(name, centre, vdd, th, directions=("up", "down")):
    low, high = centre - WINDOW_C, centre + WINDOW_C
    lines = codetable.alter_code(vdd, th=th)
    for direction in directions:
        start, stop, step = (low, high, STEP_C) if direction == "up" else (high, low, -STEP_C)
        lines += [f"dc temp {start:.3f} {stop:.3f} {step:g}", f"wrdata {name}_{direction}.dat v(hot)"]
    return lines


def read_sweep(setup, name):
    data = spicedata.read_table(setup.folder / f"{name}.dat")
    return spicedata.column(data, "temp-sweep"), spicedata.column(data, "v(hot)")


def main():
    parser = argparse.ArgumentParser(description="production trim at 27 C and 1.8 V, then both trip points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=TRIM_TEMP, help="temperature of the power-up after the trim")
    parser.add_argument("--vdd", type=float, help="supply of the power-up after the trim and of the sweeps")
    args = parser.parse_args()
    setup = Setup(corner=args.corner, vdd=args.vdd)
    table, step_c = codetable.read()
    n27, n125, n_m40 = (codetable.nearest_code(table, temperature) for temperature in (27.0, 125.0, -40.0))

    trima, trimb = power_up(setup, n27, codetable.PT_NOMINAL)
    trials = pt_trials(setup, n27, trima, trimb)
    pt = trim.production_code(trials.__getitem__, table[n27], step_c)
    if not setup.signoff and (args.temp != TRIM_TEMP or setup.vdd != TRIM_VDD):
        # a later power-up recalibrates both op-amps with PT held
        trima, trimb = power_up(setup, n27, pt, args.temp, setup.vdd, "power_up_again")

    body = held_lines(n125, pt, trima, trimb)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    control += sweep_lines("t125", table[n125], setup.vdd, n125)
    control += sweep_lines("tm40", table[n_m40], setup.vdd, n_m40)
    control += sweep_lines("t27", table[n27], setup.vdd, n27, ("up",))
    for vdd in (1.7, 1.9):
        control += [f"alterparam vdd={vdd}", "reset"]
        control += sweep_lines(f"t125_{vdd:.1f}", table[n125], vdd, n125, ("up",))
    control += [".endc"]
    setup.run("trip", f"trip sweeps at {setup.corner}", "\n".join(body + control))

    rise_125, fall_125 = measure.trip_edges([read_sweep(setup, "t125_up"), read_sweep(setup, "t125_down")], setup.vdd)
    rise_m40, fall_m40 = measure.trip_edges([read_sweep(setup, "tm40_up"), read_sweep(setup, "tm40_down")], setup.vdd)
    rise_27, _ = measure.trip_from_sweep(*read_sweep(setup, "t27_up"), setup.vdd)
    shifts = {vdd: measure.trip_from_sweep(*read_sweep(setup, f"t125_{vdd:.1f}_up"), vdd)[0] for vdd in (1.7, 1.9)}

    print(f"code_27 = {n27}\ncode_125 = {n125}\ncode_m40 = {n_m40}")
    print(f"trima_code = {trima}\ntrimb_code = {trimb}\npt_code = {pt}")
    print(f"error_27_c = {rise_27 - table[n27]:.4f}")
    print(f"error_125_c = {rise_125 - table[n125]:.4f}")
    # the cold alarm is HOT falling, so both edges of the -40 C code are held to the row
    print(f"error_m40_c = {rise_m40 - table[n_m40]:.4f}")
    print(f"error_m40_c = {fall_m40 - table[n_m40]:.4f}")
    print(f"hysteresis_125_c = {rise_125 - fall_125:.4f}")
    print(f"hysteresis_m40_c = {rise_m40 - fall_m40:.4f}")
    print(f"supply_shift_125_c = {measure.supply_shift(shifts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, spicedata.DataError, trim.TrimError) as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Trip bench: power-up and production trim at 27 C and 1.8 V, then both edges of each code by bisection."""

import argparse
import re
import sys

from . import codetable, measure, spicedata, trim
from .ngspice import ROOT, Setup, SimulationError, bench_body
from .session import Session

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
CLOCK_PERIOD = 10e-6
POWER_UP_END = 360e-6
# each trial powers the switch up on the start code, which sets HOT, then applies the code under test
# after 35 us, when the cascode bias of the core has come within about 0.05% of its current; the code
# table waits 80 us, so a trial can read the trip up to about 0.1 C off
SWITCH_AT = 35e-6
TRIAL_END = 50e-6
RESOLUTION_C = 0.01


def top_lines(th, pt, vdd, ramp=1e-6):
    """The whole switch on a supply ramp through its source resistance, with a clock through its own."""
    lines = ['.include "$ROOT/circuits/lysen_trip_afe.spice"', '.include "$ROOT/circuits/lysen_trip.spice"',
             f"vsupply vdd_s 0 pwl(0 0 {ramp:g} {vdd})", "rsupply vdd_s vdd 10",
             f"vclock clk_s 0 pulse(0 {vdd} 5u 20n 20n 4.98u {CLOCK_PERIOD:g})", "rclock clk_s clk 1k",
             "xdut vdd 0 clk th8 th7 th6 th5 th4 th3 th2 th1 th0 pt5 pt4 pt3 pt2 pt1 pt0 hot rdy lysen_trip",
             "chot hot 0 50f", "crdy rdy 0 50f"]
    return lines + codetable.code_sources(th, pt)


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


def power_up(setup, code, pt, temp=TRIM_TEMP, vdd=TRIM_VDD, name="power_up"):
    """Trim codes of both op-amps after a power-up, by default at 27 C and 1.8 V."""
    body = top_lines(code, pt, vdd) + [f".param vdd={vdd:g}"]
    names = [f"ta{bit}" for bit in range(8)] + [f"tb{bit}" for bit in range(8)]
    control = [".control", f"option temp={temp:g}", f"tran 50n {POWER_UP_END:g} 0 200n"]
    control += [f"meas tran {name} find v(xdut.l{name}) at={POWER_UP_END:g}" for name in names]
    control += [f"meas tran rdy_end find v(rdy) at={POWER_UP_END:g}",
                f"meas tran seat_fall when v(xdut.lseat)={vdd / 2:g} fall=1",
                "let offset = v(xdut.xafe.vbe) - v(xdut.xafe.vr)", "let window_start = seat_fall - 20u",
                "meas tran offset_a avg offset from=$&window_start to=$&seat_fall", ".endc"]
    text = setup.run(name, f"power-up and calibration at {temp:g} C and {vdd:g} V", "\n".join(body + control))
    values = printed(text, names + ["rdy_end", "offset_a"])
    if values["rdy_end"] < vdd / 2:
        raise measure.MeasurementError("RDY is not high at the end of the power-up run")
    code_of = lambda side: sum((values[f"t{side}{bit}"] > vdd / 2) << bit for bit in range(8))
    return code_of("a"), code_of("b"), values["offset_a"]


def trial_lines(trima, trimb):
    """The front end with the search's outputs held, TH switching from a start code to a test code."""
    lines = ['.include "$ROOT/circuits/lysen_trip_afe.spice"', "vsupply vdd_s 0 pwl(0 0 1u {vdd})",
             "rsupply vdd_s vdd 10", f"xdut {codetable.AFE_PINS} lysen_trip_afe", "chot hot 0 50f", "crdy rdy 0 50f"]
    lines += codetable.held_logic(trima, trimb, rdy=1)
    ramp = f"min(max((time-{SWITCH_AT:g})/20n,0),1)"
    for bit in range(9):
        lines += [f"vstart{bit} start{bit} 0 0", f"vtest{bit} test{bit} 0 0",
                  f"bth{bit} th{bit}_s 0 v=v(start{bit})+(v(test{bit})-v(start{bit}))*{ramp}",
                  f"rth{bit} th{bit}_s th{bit} 1k"]
    for bit in range(6):
        lines += [f"vpt{bit} pt{bit}_s 0 0", f"rpt{bit} pt{bit}_s pt{bit} 1k"]
    return lines


class Trials:
    """HOT after a power-up on a start code and a switch to a test code, at one temperature each."""

    def __init__(self, setup, trima, trimb):
        self.setup = setup
        self.vdd = TRIM_VDD
        deck = setup.deck("trip trials", "\n".join(trial_lines(trima, trimb) + [f".param vdd={TRIM_VDD:g}"]))
        (setup.folder / "trials.sp").write_text(deck)
        self.session = Session(deck, setup.folder / "trials.log")
        self.count = 0

    def supply(self, vdd):
        if vdd != self.vdd:
            self.session.command(f"alterparam vdd={vdd:g}")
            self.session.command("reset")
            self.vdd = vdd

    def hot(self, temperature, start, code, pt):
        for bit in range(9):
            self.session.command(f"alter vstart{bit} dc = {self.vdd if start >> bit & 1 else 0:g}")
            self.session.command(f"alter vtest{bit} dc = {self.vdd if code >> bit & 1 else 0:g}")
        for bit in range(6):
            self.session.command(f"alter vpt{bit} dc = {self.vdd if pt >> bit & 1 else 0:g}")
        self.session.command(f"option temp={temperature:.4f}")
        self.session.command(f"tran 100n {TRIAL_END:g} 0 500n")
        self.count += 1
        hot = self.session.vector("v(hot)")
        return hot[-1] > self.vdd / 2

    def probe(self, temperature, start, code, pt):
        """HOT and the comparator input V(VPTAT) - V(VBE) at the end of a trial."""
        hot = self.hot(temperature, start, code, pt)
        return hot, self.session.vector("v(xdut.vptat)")[-1] - self.session.vector("v(xdut.vbe)")[-1]


def leakage(setup):
    """The DAC bench's off-leakage at the corner, with every unit dumped."""
    text = setup.run("thdac", f"dac leakage at {setup.corner}", bench_body(ROOT / "benches" / "thdac.sp", {}))
    return printed(text, ["leakage_pct"])["leakage_pct"]


def main():
    parser = argparse.ArgumentParser(description="production trim at 27 C and 1.8 V, then both trip points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=TRIM_TEMP, help="temperature of the power-up after the trim")
    parser.add_argument("--vdd", type=float, help="supply of the power-up after the trim and of the bisections")
    args = parser.parse_args()
    setup = Setup(corner=args.corner, vdd=args.vdd)
    table, step_c = codetable.read()
    named = {name: codetable.nearest_code(table, value) for name, value in codetable.NAMED.items()}
    n27, n125, n_m40 = named["code_27"], named["code_125"], named["code_m40"]
    hot_code, cold_code = named["code_135"], named["code_m50"]

    trima, trimb, offset_a = power_up(setup, n27, codetable.PT_NOMINAL)
    trials = Trials(setup, trima, trimb)
    rising_at_27 = lambda pt: trials.hot(TRIM_TEMP, hot_code, n27, pt)
    pt = trim.production_code(rising_at_27, table[n27], step_c)
    if not setup.signoff and (args.temp != TRIM_TEMP or setup.vdd != TRIM_VDD):
        # a later power-up recalibrates both op-amps with PT held
        trima, trimb, offset_a = power_up(setup, n27, pt, args.temp, setup.vdd, "power_up_again")
        trials = Trials(setup, trima, trimb)

    # HOT rises where V(VPTAT) - V(VBE) reaches minus the comparator's residual offset, which the
    # power-up measured in the loop, so each edge is found from two trials on its branch and confirmed
    target = -offset_a

    def rising(code, vdd, guess):
        trials.supply(vdd)
        seen = {}
        probe = lambda t: seen[t] if t in seen else seen.setdefault(t, trials.probe(t, hot_code, code, pt))
        # both points well below the edge, on the branch with HOT low, however far the corner moves it
        for shift in (4.0, 8.0, 12.0):
            if not probe(guess - shift)[0]:
                return measure.extrapolated_edge(probe, guess - shift, guess - shift + 1.0, target, RESOLUTION_C)
        raise measure.MeasurementError(f"HOT is high 12 C below the table temperature {guess:.2f} C")

    def falling(code, rise):
        probe = lambda t: trials.probe(t, cold_code, code, pt)
        return measure.extrapolated_edge(probe, rise + 1.0, rise + 0.3, target, RESOLUTION_C)

    rise_125 = rising(n125, setup.vdd, table[n125])
    fall_125 = falling(n125, rise_125)
    rise_m40 = rising(n_m40, setup.vdd, table[n_m40])
    fall_m40 = falling(n_m40, rise_m40)
    shifts = {setup.vdd: rise_125}
    for vdd in (1.7, 1.9):
        if round(vdd, 6) != round(setup.vdd, 6):
            shifts[vdd] = rising(n125, vdd, rise_125)

    print(f"code_27 = {n27}\ncode_125 = {n125}\ncode_m40 = {n_m40}")
    print(f"trima_code = {trima}\ntrimb_code = {trimb}\npt_code = {pt}")
    print(f"trials = {trials.count}")
    print(f"offset_a_mv = {offset_a * 1e3:.4f}")
    print(f"error_125_c = {rise_125 - table[n125]:.4f}")
    # the cold alarm is HOT falling, so both edges of the -40 C code are held to the row
    print(f"error_m40_c = {rise_m40 - table[n_m40]:.4f}")
    print(f"error_m40_c = {fall_m40 - table[n_m40]:.4f}")
    print(f"hysteresis_125_c = {rise_125 - fall_125:.4f}")
    print(f"hysteresis_m40_c = {rise_m40 - fall_m40:.4f}")
    print(f"supply_shift_125_c = {measure.supply_shift(shifts):.4f}")
    print(f"leakage_pct = {leakage(setup):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, spicedata.DataError, trim.TrimError) as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Trip bench: power-up and production trim at 27 C and 1.8 V, then both edges of each code from settled states."""

import argparse
import concurrent.futures
import json
import multiprocessing
import re
import sys
import time
from dataclasses import dataclass, field

from . import codetable, measure, spicedata, trim
from .ngspice import ROOT, Setup, SimulationError, bench_body
from .session import Session

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
CLOCK_PERIOD = 10e-6
POWER_UP_END = 360e-6
RESOLUTION_C = 0.01
# A trial starts from the settled state of an earlier trial on the same alarm level, so it only has to
# follow a small step of temperature: within 20 us the comparator input settles to a few microvolts,
# against about 30 uV for 0.01 C. The first trial of a branch also changes the code, the supply or the
# temperature by many degrees, and a threshold trial also swaps the op-amps.
TRIAL = 20e-6
START = 60e-6
# the input must not move by more than this over the last quarter of a trial
SETTLED_V = 20e-6
# first PT trials step at most this many codes, so that V_PTAT never jumps by more than about 1 %
PT_STEP = 8
LOGIC_PINS = {"cmp", "pors", "lrdy", "lseat", "lcal"} | {f"lt{side}{bit}" for side in "ab" for bit in range(8)}
DRIVEN = re.compile(r"^(th\d|pt\d)$|_s$")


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


def front_end_state(values):
    """Node voltages of the whole switch renamed for the trial deck, where the front end is xdut itself."""
    state = {}
    for name, value in values.items():
        if name.startswith("xdut.xafe."):
            state["xdut." + name[len("xdut.xafe."):]] = value
        elif name.startswith("xdut.") and name[len("xdut."):] in LOGIC_PINS:
            state[name[len("xdut."):]] = value
        elif name in ("vdd", "hot", "rdy"):
            state[name] = value
    if "xdut.vbe" not in state:
        raise spicedata.DataError("the power-up run holds no front-end node voltages")
    return state


def power_up(setup, code, pt, temp=TRIM_TEMP, vdd=TRIM_VDD, name="power_up"):
    """Trim codes of both op-amps, the loop offset of A and the settled front end after a power-up."""
    body = top_lines(code, pt, vdd) + [f".param vdd={vdd:g}"]
    names = [f"ta{bit}" for bit in range(8)] + [f"tb{bit}" for bit in range(8)]
    control = [".control", f"option temp={temp:g}", f"tran 50n {POWER_UP_END:g} 0 200n"]
    control += [f"meas tran {name} find v(xdut.l{name}) at={POWER_UP_END:g}" for name in names]
    control += [f"meas tran rdy_end find v(rdy) at={POWER_UP_END:g}",
                f"meas tran seat_fall when v(xdut.lseat)={vdd / 2:g} fall=1",
                "let offset = v(xdut.xafe.vbe) - v(xdut.xafe.vr)", "let window_start = seat_fall - 20u",
                "meas tran offset_a avg offset from=$&window_start to=$&seat_fall",
                "set filetype=binary", f"write {name}.raw", ".endc"]
    text = setup.run(name, f"power-up and calibration at {temp:g} C and {vdd:g} V", "\n".join(body + control))
    values = printed(text, names + ["rdy_end", "offset_a"])
    if values["rdy_end"] < vdd / 2:
        raise measure.MeasurementError("RDY is not high at the end of the power-up run")
    code_of = lambda side: sum((values[f"t{side}{bit}"] > vdd / 2) << bit for bit in range(8))
    state = front_end_state(spicedata.raw_final_values(setup.folder / f"{name}.raw"))
    (setup.folder / f"{name}.raw").unlink()
    # the settled state stays in the run folder for reading, and no later run takes it up
    (setup.folder / f"{name}_state.json").write_text(json.dumps(state, indent=0, sort_keys=True))
    return code_of("a"), code_of("b"), values["offset_a"], state


def trial_lines(trima, trimb, th, pt, vdd, state, seat=0):
    """The front end with the search's outputs held and the codes applied, starting from a given state."""
    lines = ['.include "$ROOT/circuits/lysen_trip_afe.spice"', f".param vdd={vdd:g}",
             "vsupply vdd_s 0 {vdd}", "rsupply vdd_s vdd 10",
             f"xdut {codetable.AFE_PINS} lysen_trip_afe", "chot hot 0 50f", "crdy rdy 0 50f"]
    # RDY is held low while the op-amps are swapped, so HOT and the hysteresis unit stay off whatever the
    # other op-amp decides, and the threshold reading does not follow the alarm state
    lines += codetable.held_logic(trima, trimb, rdy=0 if seat else 1, seat=seat) + codetable.code_sources(th, pt)
    lines += [f".ic v({name})={value:.9g}" for name, value in sorted(state.items()) if not DRIVEN.search(name)]
    return lines


@dataclass
class Trial:
    hot: bool
    toggled: bool
    reading: float
    state: dict = field(repr=False)
    settled: bool


class Trials:
    """Trials of the front end, each loaded with the settled state that it starts from.

    A trial reads V(VPTAT) - V(VBE), the comparator's input, or with the op-amps swapped (seat) the
    input difference V(VBE) - V(VR) of the comparator op-amp, which then biases the core.
    """

    def __init__(self, setup, trima, trimb):
        self.setup = setup
        self.trima, self.trimb = trima, trimb
        self.session = None
        self.count = 0
        self.unsettled = 0
        self.record = open(setup.folder / "trials.csv", "w")
        self.record.write("code,pt,vdd,seat,temperature_c,length_us,hot,toggled,reading_mv,drift_uv,cpu_s\n")

    def run(self, state, temperature, code, pt, vdd, length=TRIAL, seat=0):
        started = time.process_time()
        body = "\n".join(trial_lines(self.trima, self.trimb, code, pt, vdd, state, seat))
        deck = self.setup.deck(f"trip trial, code {code}, PT {pt}, {temperature:.4f} C, {vdd:g} V", body)
        if self.session is None:
            self.session = Session(deck, self.setup.folder / "trials.log")
        else:
            self.session.load(deck)
        self.session.command(f"option temp={temperature:.4f}")
        self.session.command(f"tran 100n {length:g} 0 500n uic")
        self.count += 1
        moments = self.session.vector("time")
        hot = [value > vdd / 2 for value in self.session.vector("v(hot)")]
        if seat:
            plus, minus = self.session.vector("v(xdut.vbe)"), self.session.vector("v(xdut.vr)")
        else:
            plus, minus = self.session.vector("v(xdut.vptat)"), self.session.vector("v(xdut.vbe)")
        reading = [a - b for a, b in zip(plus, minus)]
        late = [value for moment, value in zip(moments, reading) if moment >= 0.75 * length]
        drift = max(late) - min(late)
        settled = drift <= SETTLED_V
        toggled = any(level != hot[0] for level in hot[1:])
        # a trial that turns HOT over starts the other branch and is expected to move late
        if not settled and not toggled:
            self.unsettled += 1
        self.record.write(f"{code},{pt},{vdd:g},{seat},{temperature:.4f},{length * 1e6:g},{int(hot[-1])},"
                          f"{int(toggled)},{reading[-1] * 1e3:.5f},{drift * 1e6:.2f},"
                          f"{time.process_time() - started:.1f}\n")
        self.record.flush()
        return Trial(hot[-1], toggled, reading[-1], self.session.final_values(), settled)


def threshold(trials, state, code, pt, vdd, temperature):
    """Comparator input at which HOT changes, from the comparator op-amp's own input difference in the loop.

    The comparator op-amp integrates its input through the Miller capacitor, so a few microvolts past its
    threshold take milliseconds to turn HOT over. The static threshold is read instead with the op-amps
    swapped, where the comparator op-amp biases the core and its input difference settles with the loop.
    """
    return -trials.run(state, temperature, code, pt, vdd, START, seat=1).reading


class Branch:
    """Trials on one alarm level of one code and supply, each started from the latest state on that level."""

    def __init__(self, trials, code, pt, vdd, level, state):
        self.trials = trials
        self.code, self.pt, self.vdd, self.level = code, pt, vdd, level
        self.state = state
        self.seen = {}

    def probe(self, temperature, length=TRIAL):
        """Whether the trial kept its alarm level, and the comparator input at its end."""
        temperature = round(temperature, 6)
        if temperature not in self.seen:
            result = self.trials.run(self.state, temperature, self.code, self.pt, self.vdd, length)
            if result.hot == self.level:
                self.state = result.state
            self.seen[temperature] = (result.hot == self.level, result.reading)
        return self.seen[temperature]


def start_branch(trials, state, temperatures, code, pt, vdd, level):
    """A branch settled at the first of the temperatures whose trial ends on the wanted level.

    A start that turns HOT over can end before its input has settled, and at ff_hot a branch started from
    there left its level on the next trial. A start that has not settled runs once more from its own end.
    """
    for temperature in temperatures:
        result = trials.run(state, temperature, code, pt, vdd, START)
        if result.hot == level and not result.settled:
            result = trials.run(result.state, temperature, code, pt, vdd, START)
        if result.hot == level:
            branch = Branch(trials, code, pt, vdd, level, result.state)
            branch.seen[round(temperature, 6)] = (True, result.reading)
            return branch, temperature
    raise measure.MeasurementError(f"code {code} at {vdd:g} V is never {'high' if level else 'low'} "
                                   f"at {', '.join(f'{t:.2f}' for t in temperatures)} C")


def branch_edge(branch, first, steps, target):
    """Static edge from first and one more trial on the branch, at the largest step that stays on it."""
    if not branch.probe(first, START)[0]:
        raise measure.MeasurementError(f"the trial at {first:.3f} C left the branch")
    for step in steps:
        if branch.probe(first + step)[0]:
            return measure.static_edge(branch.probe, first, first + step, target, RESOLUTION_C)
    raise measure.MeasurementError(f"every trial within {abs(steps[-1]):g} C of {first:.3f} C left the branch")


def rising(trials, state, code, pt, vdd, guess, target):
    """Rising trip of a code, reached with HOT low from below, and the branch that found it."""
    branch, first = start_branch(trials, state, [guess - 3.0, guess - 8.0, guess - 12.0], code, pt, vdd, False)
    return branch_edge(branch, first, (2.0, 1.0, 0.5), target), branch


def falling(trials, rise_branch, rise, target):
    """Falling trip of a code, reached with HOT high from above, after a trial that raises HOT."""
    # at ss_cold 1 C past the rising edge did not raise HOT within 60 us
    branch, first = start_branch(trials, rise_branch.state, [rise + 1.5, rise + 3.0], rise_branch.code,
                                 rise_branch.pt, rise_branch.vdd, True)
    # the trial that raised HOT settles late, so the branch is read from a longer trial below it
    return branch_edge(branch, first - 1.0, (-1.0, -0.5), target)


def first_rising_pt(trials, state, code, vdd, target):
    """First PT code at which HOT rises at 27 C, every trial started from a state with HOT low."""
    low = trials.run(state, TRIM_TEMP, code, 0, vdd, START)
    results = {0: low}

    def high(result):
        return result.hot or result.reading > target

    def trial(pt):
        if pt not in results:
            start = results[max(code for code in results if not high(results[code]) and code < pt)]
            results[pt] = trials.run(start.state, TRIM_TEMP, code, pt, vdd)
        return high(results[pt]), results[pt].reading

    rise = trim.first_rising_code(trial, target, step=PT_STEP)
    low_state = results[max(code for code in results if not high(results[code]))].state
    return rise, low_state


def edges(setup, trima, trimb, state, code, pt, vdd, guess):
    """Both trips of a code at one supply, against the threshold read at its table temperature."""
    trials = Trials(setup, trima, trimb)
    target = threshold(trials, state, code, pt, vdd, guess)
    rise, branch = rising(trials, state, code, pt, vdd, guess, target)
    fall = falling(trials, branch, rise, target)
    return {"rise": rise, "fall": fall, "target": target, "trials": trials.count, "unsettled": trials.unsettled}


def supply_edges(setup, trima, trimb, state, code, pt, supplies, guess):
    trials = Trials(setup, trima, trimb)
    trips, targets = {}, {}
    for vdd in supplies:
        targets[vdd] = threshold(trials, state, code, pt, vdd, guess)
        trips[vdd] = rising(trials, state, code, pt, vdd, guess, targets[vdd])[0]
    return {"trips": trips, "targets": targets, "trials": trials.count, "unsettled": trials.unsettled}


def leakage(setup):
    """The DAC bench's off-leakage at the corner, with every unit dumped."""
    text = setup.run("thdac", f"dac leakage at {setup.corner}", bench_body(ROOT / "benches" / "thdac.sp", {}))
    return printed(text, ["leakage_pct"])["leakage_pct"]


def main():
    parser = argparse.ArgumentParser(description="production trim at 27 C and 1.8 V, then both trip points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="supply of the edges after the trim, by default the corner's")
    parser.add_argument("--temp", type=float, help="temperature of a second power-up with PT held, if any")
    args = parser.parse_args()
    setup = Setup(corner=args.corner, vdd=args.vdd)
    table, step_c = codetable.read()
    named = {name: codetable.nearest_code(table, value) for name, value in codetable.NAMED.items()}
    n27, n125, n_m40 = named["code_27"], named["code_125"], named["code_m40"]

    trima, trimb, offset_a, state = power_up(setup, n27, codetable.PT_NOMINAL)

    # production trim, where the threshold is the comparator op-amp's residual that the power-up read
    trim_trials = Trials(codetable.worker_setup(setup, "trim"), trima, trimb)
    rise_code, low_state = first_rising_pt(trim_trials, state, n27, TRIM_VDD, -offset_a)
    pt = trim.production_code(rise_code, table[n27], step_c)
    if not setup.signoff and args.temp is not None:
        # a later power-up recalibrates both op-amps with PT held, and the edges start from its state
        trima, trimb, offset_a, low_state = power_up(setup, n27, pt, args.temp, setup.vdd, "power_up_again")

    # one worker process for each chain of trials, each with a run folder and one ngspice thread
    supplies = [vdd for vdd in (1.7, 1.9) if round(vdd, 6) != round(setup.vdd, 6)]
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(3, mp_context=context) as pool:
        futures = {name: pool.submit(edges, codetable.worker_setup(setup, name), trima, trimb, low_state, code, pt,
                                     setup.vdd, table[code])
                   for name, code in (("125", n125), ("m40", n_m40))}
        futures["supply"] = pool.submit(supply_edges, codetable.worker_setup(setup, "supply"), trima, trimb,
                                        low_state, n125, pt, supplies, table[n125])
        done = {name: future.result() for name, future in futures.items()}

    rise_125, fall_125 = done["125"]["rise"], done["125"]["fall"]
    rise_m40, fall_m40 = done["m40"]["rise"], done["m40"]["fall"]
    shifts = {setup.vdd: rise_125, **done["supply"]["trips"]}
    thresholds = {setup.vdd: done["125"]["target"], **done["supply"]["targets"]}
    count = trim_trials.count + sum(result["trials"] for result in done.values())
    unsettled = trim_trials.unsettled + sum(result["unsettled"] for result in done.values())

    print(f"code_27 = {n27}\ncode_125 = {n125}\ncode_m40 = {n_m40}")
    print(f"trima_code = {trima}\ntrimb_code = {trimb}\npt_first_rising = {rise_code}\npt_code = {pt}")
    print(f"trials = {count}\nunsettled_trials = {unsettled}")
    print(f"offset_a_mv = {offset_a * 1e3:.4f}")
    print(f"threshold_m40_mv = {done['m40']['target'] * 1e3:.4f}")
    for vdd, target in sorted(thresholds.items()):
        print(f"threshold_125_{vdd * 10:.0f}_mv = {target * 1e3:.4f}")
    print(f"error_125_c = {rise_125 - table[n125]:.4f}")
    # the cold alarm is HOT falling, so both edges of the -40 C code are held to the row
    print(f"error_m40_c = {rise_m40 - table[n_m40]:.4f}")
    print(f"error_m40_c = {fall_m40 - table[n_m40]:.4f}")
    print(f"hysteresis_125_c = {rise_125 - fall_125:.4f}")
    print(f"hysteresis_m40_c = {rise_m40 - fall_m40:.4f}")
    for vdd, trip in sorted(shifts.items()):
        print(f"trip_125_{vdd * 10:.0f}_c = {trip:.4f}")
    print(f"supply_shift_125_c = {measure.supply_shift(shifts):.4f}")
    print(f"leakage_pct = {leakage(setup):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, spicedata.DataError, trim.TrimError) as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)

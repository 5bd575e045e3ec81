"""Error model of the trip: the architecture's error analysis, with its parameters from block simulations at
one corner, over a population of parts.

A code n = 16 dac + tap with PT code p trips where the comparator's input reaches its threshold:

    V_PTAT(n, p, T) - V_BE(T) = -V_os,A(T)

    V_PTAT = (1 - k_I V_os,B) [I_TH(dac) R_g (1 + r_tap) + I_PT(p) R_g]
    V_BE   = V_BE1 - k_V V_os,B
    I_TH(dac) = I_base + the TH4 to TH8 groups that dac sets, + the hysteresis unit while HOT is high
    I_PT(p)   = the PT0 to PT5 groups that p sets

Every current into the ladder, times R_g, and every tap ratio r_t = R_t / R_g come from thdac and ladder on the
core's own VG and VC at the balance V(VR) = V(VBE), so the unit ratio, its drift and the DAC's off-leakage are
all in them. V_BE1 is Q1 at that balance. The biasing op-amp B holds V(VR) - V(VBE) = -V_os,B, which moves V_BE1
by k_V = dV_BE1 / d(V(VR) - V(VBE)) and the core current, and with it every DAC current, by k_I = d ln I / d(...),
both read off the core's VG sweep. The comparator op-amp A adds its offset at the comparison.

Each op-amp's offset in use at T after a search at T_cal is V_os(T) = U_use(T) + c s(T), where the search keeps
the code c nearest to -U_search(T_cal) / s(T_cal) (the half-step unit centres its residual). U and s come from the
trim testbench's op-amp at -40, 27 and 125 C and are quadratic in T between, so a held code keeps
(s(T) / s(T_cal) - 1) times the part of the offset that does not scale with the step.
"""

import argparse
import concurrent.futures
import math
import multiprocessing
import resource
import sys

import numpy
import scipy.interpolate

from . import blocks, codetable, measure, spicedata, trim, trip
from .blocks import PATH, PT_BITS, SAMPLE_TEMPERATURES, TEMPERATURES, TH_BITS
from .ngspice import Setup, SimulationError

GRID = numpy.arange(-65.0, 155.5, 1.0)
CODES = 512
PT_CODES = 64
MAX_TRIM = 127
# A code's 3 sigma bound moves by 3 sigma / sqrt(2 N) through its sigma and sigma / sqrt(N) through its mean,
# about sigma sqrt(5.5 / N) in all. With sigma up to 1.3 C after calibration 16000 parts hold that near
# 0.025 C, so the printed bounds are good to 0.05 C, and the run prints it as bound_uncertainty_c.
PARTS = 16000
SEED = 1
CHUNK = 1000
# Sixteen samples of each, as the trim testbench's held-code rows use, leave about 18 % uncertainty on each
# sigma. An op-amp sample costs about 2 CPU-seconds and a threshold path sample (core sweep and DAC) about 9,
# so more would take the bench past its CPU budget beside the transistor trip's power-up.
OPAMP_SAMPLES = 16
PATH_SAMPLES = 16
POWER_UP = (-40.0, 125.0)
FIRST_PARTS = 5
# parts of each budget line, which reads one code and needs only its sigma
BUDGET_PARTS = 4000


def lagrange(temperatures, at):
    """Weights of the quadratic through three temperatures, at each temperature of at: shape (..., 3)."""
    at = numpy.asarray(at, float)
    weights = numpy.ones(at.shape + (3,))
    for i, node in enumerate(temperatures):
        for other in temperatures:
            if other != node:
                weights[..., i] *= (at - other) / (node - other)
    return weights


class Parameters:
    """The blocks' quantities on GRID: the nominal part, and the mismatch samples as centred deviations."""

    def __init__(self, simulated):
        self.corner = simulated.corner
        self.path = numpy.array([scipy.interpolate.CubicSpline(TEMPERATURES, simulated.path[key])(GRID) for key in PATH])
        self.kv = scipy.interpolate.CubicSpline(TEMPERATURES, simulated.path["kv"])(GRID)
        self.ki = scipy.interpolate.CubicSpline(TEMPERATURES, simulated.path["ki"])(GRID)
        at_samples = [TEMPERATURES.index(temperature) for temperature in SAMPLE_TEMPERATURES]
        nominal = numpy.array([simulated.path[key][at_samples] for key in PATH])
        deviations = numpy.array([[sample[key] for key in PATH] for sample in simulated.path_samples]) - nominal
        deviations -= deviations.mean(axis=0)
        self.path_spread = deviations @ lagrange(SAMPLE_TEMPERATURES, GRID).T / math.sqrt(len(deviations) - 1)
        self.opamp = numpy.array([simulated.opamp[key] for key in blocks.OPAMP]) * 1e-3
        samples = numpy.array([[sample[key] for key in blocks.OPAMP] for sample in simulated.opamp_samples]) * 1e-3
        samples -= samples.mean(axis=0)
        self.opamp_spread = samples / math.sqrt(len(samples) - 1)
        self.samples = (len(simulated.path_samples), len(simulated.opamp_samples))

    def parts(self, rng, count):
        """Threshold paths (count, quantity, GRID) and op-amps A and B (count, search/use/step, temperature).

        A part's deviation is the sum of the samples' centred deviations, each weighted by a normal draw and
        divided by sqrt(samples - 1), a Gaussian with the samples' own covariance, correlations across the
        quantities and shape over temperature.
        """
        path = self.path + numpy.einsum("ps,sqt->pqt", rng.standard_normal((count, self.samples[0])), self.path_spread)
        opamps = [self.opamp + numpy.einsum("ps,sqt->pqt", rng.standard_normal((count, self.samples[1])),
                                            self.opamp_spread) for _ in "AB"]
        return path, opamps

    def nominal(self):
        return self.path[None], [self.opamp[None], self.opamp[None]]

    def alone(self, path=True, opamps=True):
        """A copy with the spread of the threshold path or of the op-amps taken out."""
        copy = Parameters.__new__(Parameters)
        copy.__dict__.update(self.__dict__)
        copy.path_spread = self.path_spread * path
        copy.opamp_spread = self.opamp_spread * opamps
        return copy


def search(opamp, temperature):
    """Code of each op-amp after a search at its temperature: the code nearest to nulling its offset."""
    weights = lagrange(SAMPLE_TEMPERATURES, temperature)
    untrimmed = numpy.sum(opamp[:, 0] * weights, axis=-1)
    step = numpy.sum(opamp[:, 2] * weights, axis=-1)
    return numpy.clip(numpy.round(-untrimmed / step), -MAX_TRIM, MAX_TRIM)


def offset(opamp, code):
    """Offset in use on GRID of each op-amp holding code: (parts, GRID)."""
    weights = lagrange(SAMPLE_TEMPERATURES, GRID)
    return opamp[:, 1] @ weights.T + code[:, None] * (opamp[:, 2] @ weights.T)


def quantity(path, name):
    return path[:, PATH.index(name)]


def threshold_current(path, dac, high):
    """I_TH(dac) R_g, with the hysteresis unit while HOT is high: (parts, GRID)."""
    current = quantity(path, "base") + high * quantity(path, "hys")
    for place, bit in enumerate(TH_BITS):
        if dac >> place & 1:
            current = current + quantity(path, f"th{bit}")
    return current


def trim_current(path, pt):
    """I_PT(pt) R_g: (parts, GRID)."""
    return sum(quantity(path, f"pt{bit}") * (pt >> bit & 1)[:, None] for bit in PT_BITS)


def taps(path):
    """1 + r_t of every tap: (tap, parts, GRID)."""
    ratios = path[:, PATH.index("ratio1"):PATH.index("ratio15") + 1].swapaxes(0, 1)
    return numpy.concatenate([numpy.ones((1,) + ratios.shape[1:]), 1 + ratios])


def comparator_input(path, kv, ki, bias, dac, pt, high):
    """V_PTAT - V_BE of every tap of one DAC code: (tap, parts, GRID)."""
    scale = 1 - ki * bias
    return (scale * (threshold_current(path, dac, high) * taps(path) + trim_current(path, pt))
            - (quantity(path, "vbe") - kv * bias))


def trips(path, kv, ki, bias, comparator, pt, high, dacs=range(CODES // blocks.TAPS)):
    """Trip temperature of every code of dacs (parts, CODES) from HOT low (high False) or HOT high (True).

    The input rises with temperature at every code, so the trip lies after the last grid point below the
    threshold, and is interpolated in the 1 C step. A trip outside GRID, or of a DAC code not asked for, is nan.
    """
    found = numpy.full((path.shape[0], CODES), numpy.nan)
    step = GRID[1] - GRID[0]
    scale = 1 - ki * bias
    ratios = taps(path)
    rest = scale * trim_current(path, pt) - (quantity(path, "vbe") - kv * bias) + comparator
    for dac in dacs:
        level = (scale * threshold_current(path, dac, high)) * ratios + rest
        below = numpy.count_nonzero(level < 0, axis=-1)
        index = numpy.clip(below, 1, GRID.size - 1)[..., None]
        before = numpy.take_along_axis(level, index - 1, axis=-1)[..., 0]
        after = numpy.take_along_axis(level, index, axis=-1)[..., 0]
        edge = GRID[index[..., 0] - 1] + step * before / (before - after)
        edge[(below == 0) | (below == GRID.size)] = numpy.nan
        found[:, dac * blocks.TAPS:(dac + 1) * blocks.TAPS] = edge.T
    return found


def production_trim(path, kv, ki, bias, comparator, n27, table, step_c):
    """PT of each part by the production rule at 27 C: the first rising code, then the committed correction.

    A part whose trip lies beyond the PT range keeps the nearest end of it, and is counted.
    """
    at = int(numpy.flatnonzero(GRID == trip.TRIM_TEMP)[0])
    dac, tap = divmod(n27, blocks.TAPS)
    base = comparator_input(path, kv, ki, bias, dac, numpy.zeros(path.shape[0], int), False)[tap, :, at]
    steps = [(1 - ki[at] * bias[:, at]) * quantity(path, f"pt{bit}")[:, at] for bit in PT_BITS]
    correction = trim.committed_correction(table[n27], step_c)
    codes, limited = numpy.zeros(path.shape[0], int), 0
    for part in range(path.shape[0]):
        target = -comparator[part, at]

        def trial(pt):
            reading = base[part] + sum(steps[place][part] for place, bit in enumerate(PT_BITS) if pt >> bit & 1)
            return reading > target, reading

        try:
            codes[part] = trim.production_code(trim.first_rising_code(trial, target, codes=PT_CODES),
                                               table[n27], step_c, codes=PT_CODES)
        except trim.TrimError:
            limited += 1
            first = next((pt for pt in range(PT_CODES) if trial(pt)[0]), PT_CODES)
            codes[part] = min(max(first + correction, 0), PT_CODES - 1)
    return codes, limited


def calibrate(opamps, temperature, calibrated):
    """Codes of op-amps A and B after a power-up at temperature, or zero before calibration."""
    if not calibrated:
        return [numpy.zeros(opamp.shape[0]) for opamp in opamps]
    return [search(opamp, temperature) for opamp in opamps]


def part_trips(parameters, path, opamps, power_up, calibrated, table, step_c, dacs=range(CODES // blocks.TAPS)):
    """Rising and falling trips of the codes of dacs after production at 27 C and a power-up at power_up.

    B biases the core and A compares, as after the calibration sequence's swap back. Returns
    (rising, falling, PT codes, parts held back by the PT range).
    """
    kv, ki = parameters.kv, parameters.ki
    n27 = codetable.nearest_code(table, trip.TRIM_TEMP)
    code_a, code_b = calibrate(opamps, numpy.full(path.shape[0], trip.TRIM_TEMP), calibrated)
    pt, limited = production_trim(path, kv, ki, offset(opamps[1], code_b), offset(opamps[0], code_a), n27,
                                  table, step_c)
    code_a, code_b = calibrate(opamps, power_up, calibrated)
    bias, comparator = offset(opamps[1], code_b), offset(opamps[0], code_a)
    # the falling edge is read only where the table goes below 0 C
    cold = sorted({code // blocks.TAPS for code, value in table.items() if value < 0} & set(dacs))
    return (trips(path, kv, ki, bias, comparator, pt, False, dacs), trips(path, kv, ki, bias, comparator, pt, True, cold),
            pt, limited)


class Spread:
    """Running mean and sigma of each code's error."""

    def __init__(self):
        self.count, self.total, self.squares = 0, numpy.zeros(CODES), numpy.zeros(CODES)

    def add(self, errors):
        self.count += errors.shape[0]
        self.total += errors.sum(axis=0)
        self.squares += (errors ** 2).sum(axis=0)

    def bounds(self):
        mean = self.total / self.count
        sigma = numpy.sqrt(numpy.maximum(self.squares / self.count - mean ** 2, 0) * self.count / (self.count - 1))
        return mean - 3 * sigma, mean + 3 * sigma, sigma


def table_errors(found, table):
    expected = numpy.array([table.get(code, numpy.nan) for code in range(CODES)])
    return found - expected


def population(parameters, table, step_c, parts=PARTS, seed=SEED, power_up=POWER_UP, cases=("before", "after"),
               dacs=range(CODES // blocks.TAPS)):
    """Errors against the table over the population, before and after calibration, from each alarm state."""
    rng = numpy.random.default_rng(seed)
    spreads = {(case, edge): Spread() for case in cases for edge in ("rising", "falling")}
    first, limited = None, dict.fromkeys(cases, 0)
    for start in range(0, parts, CHUNK):
        count = min(CHUNK, parts - start)
        path, opamps = parameters.parts(rng, count)
        temperatures = rng.uniform(*power_up, count)
        for case in cases:
            rising, falling, _, held = part_trips(parameters, path, opamps, temperatures, case == "after", table,
                                                  step_c, dacs)
            limited[case] += held
            spreads[case, "rising"].add(table_errors(rising, table))
            spreads[case, "falling"].add(table_errors(falling, table))
            if case == "after" and first is None:
                first = table_errors(rising[:FIRST_PARTS], table)
    return spreads, first, limited


def nominal_trips(parameters, table, step_c):
    """The nominal part after production at 27 C, read with the codes of that power-up."""
    path, opamps = parameters.nominal()
    rising, falling, pt, _ = part_trips(parameters, path, opamps, numpy.array([trip.TRIM_TEMP]), True, table, step_c)
    return rising[0], falling[0], int(pt[0])


def budget(parameters, table, step_c, codes, parts=BUDGET_PARTS):
    """3 sigma of the rising error of each of codes after calibration: power-up at 27 C and at -40 C, and with
    the threshold path's or the op-amps' spread alone over the drawn power-up, as the architecture's budget
    quotes it."""
    variants = {"powerup_27": (parameters, (27.0, 27.0)), "powerup_m40": (parameters, (-40.0, -40.0)),
                "path": (parameters.alone(opamps=False), POWER_UP), "opamps": (parameters.alone(path=False), POWER_UP)}
    found = {}
    for name, (varied, power_up) in variants.items():
        spreads, _, _ = population(varied, table, step_c, parts, SEED, power_up, ("after",),
                                   sorted({code // blocks.TAPS for code in codes}))
        sigma = spreads["after", "rising"].bounds()[2]
        found[name] = {code: 3 * sigma[code] for code in codes}
    return found


def ranges(table):
    """Codes from the 0 C code to the 125 C code, and from the -40 C code to below 0 C, by table temperature."""
    named = {temperature: table[codetable.nearest_code(table, temperature)] for temperature in (-40.0, 0.0, 125.0)}
    warm_low, warm_high = min(0.0, named[0.0]), max(125.0, named[125.0])
    cold_low = min(-40.0, named[-40.0])
    warm = [code for code, value in table.items() if warm_low <= value <= warm_high]
    cold = [code for code, value in table.items() if cold_low <= value < warm_low]
    return sorted(warm), sorted(cold)


def code_bounds(spreads, case, table):
    """3 sigma bounds of each code's error: the rising edge at 0 C and above, both edges below."""
    low, high, _ = spreads[case, "rising"].bounds()
    fall_low, fall_high, _ = spreads[case, "falling"].bounds()
    cold = numpy.array([table.get(code, numpy.inf) < 0 for code in range(CODES)])
    return numpy.where(cold, numpy.fmin(low, fall_low), low), numpy.where(cold, numpy.fmax(high, fall_high), high)


def worst(low, high, codes, what):
    chosen = numpy.array(codes)
    if not chosen.size or numpy.any(numpy.isnan(low[chosen])) or numpy.any(numpy.isnan(high[chosen])):
        raise measure.MeasurementError(f"the {what} codes have no trip inside {GRID[0]:g} to {GRID[-1]:g} C")
    return float(numpy.min(low[chosen])), float(numpy.max(high[chosen]))


def transistor_trip(setup, table, step_c):
    """Rising trip of the 125 C code on transistors, by the trip bench's own steps."""
    n27, n125 = codetable.nearest_code(table, 27.0), codetable.nearest_code(table, 125.0)
    trima, trimb, offset_a, state = trip.power_up(setup, n27, codetable.PT_NOMINAL)
    trials = trip.Trials(setup, trima, trimb)
    first, low_state = trip.first_rising_pt(trials, state, n27, trip.TRIM_VDD, -offset_a)
    pt = trim.production_code(first, table[n27], step_c)
    target = trip.threshold(trials, low_state, n125, pt, setup.vdd, table[n125])
    rise, _ = trip.rising(trials, low_state, n125, pt, setup.vdd, table[n125], target)
    return {"rise": rise, "pt": pt, "trima": trima, "trimb": trimb, "trials": trials.count}


def write_tables(folder, table, spreads, first):
    before = code_bounds(spreads, "before", table)
    after = code_bounds(spreads, "after", table)
    lines = ["code,table_c,before_low_c,before_high_c,after_low_c,after_high_c"]
    rows = ["code,table_c" + "".join(f",part_{part + 1}_c" for part in range(first.shape[0]))]
    for code in sorted(table):
        lines.append(f"{code},{table[code]:.4f},{before[0][code]:.4f},{before[1][code]:.4f},"
                     f"{after[0][code]:.4f},{after[1][code]:.4f}")
        rows.append(f"{code},{table[code]:.4f}" + "".join(f",{value:.4f}" for value in first[:, code]))
    (folder / "trip_error.csv").write_text("\n".join(lines) + "\n")
    (folder / "parts.csv").write_text("\n".join(rows) + "\n")
    return before, after


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="error model from block simulations, and trip error against code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parts", type=int, default=PARTS)
    args = parser.parse_args()
    setup = Setup(corner=args.corner)
    table, step_c = codetable.read()
    n125, n_m40 = codetable.nearest_code(table, 125.0), codetable.nearest_code(table, -40.0)

    # the transistor trip runs in a worker of its own while the blocks run here, one ngspice each
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as pool:
        transistor = pool.submit(transistor_trip, codetable.worker_setup(setup, "trip"), table, step_c)
        simulated = blocks.simulate(setup, PATH_SAMPLES, OPAMP_SAMPLES)
        parameters = Parameters(simulated)
        rising, falling, nominal_pt = nominal_trips(parameters, table, step_c)
        spreads, first, limited = population(parameters, table, step_c, args.parts)
        terms = budget(parameters, table, step_c, [n125, n_m40])
        transistor = transistor.result()

    before, after = write_tables(setup.folder, table, spreads, first)
    warm, cold = ranges(table)
    errors = table_errors(rising, table)
    nominal = {code: float(rising[code]) for code in table if not math.isnan(rising[code])}
    sigma = max(numpy.max(spreads["after", "rising"].bounds()[2][warm + cold]),
                numpy.max(spreads["after", "falling"].bounds()[2][cold]))

    print("code  table_c  before_low_c  before_high_c  after_low_c  after_high_c")
    for code in sorted(table):
        print(f"{code:4d}  {table[code]:8.3f}  {before[0][code]:8.3f}  {before[1][code]:8.3f}  "
              f"{after[0][code]:8.3f}  {after[1][code]:8.3f}")
    for name, bounds, codes in (("trip_error_c", after, warm), ("trip_error_cold_c", after, cold),
                                ("trip_error_uncal_c", before, warm), ("trip_error_cold_uncal_c", before, cold)):
        for value in worst(*bounds, codes, name):
            print(f"{name} = {value:.4f}")
    whole = spreads["after", "rising"].bounds()[2]
    for label, code in (("125", n125), ("m40", n_m40)):
        print(f"budget_{label}_all_c = {3 * whole[code]:.4f}")
        for name, values in terms.items():
            print(f"budget_{label}_{name}_c = {values[code]:.4f}")
    print(f"agreement_125_c = {rising[n125] - transistor['rise']:.4f}")
    print(f"code_step_c = {codetable.largest_gap(nominal):.4f}")
    print(f"model_trip_125_c = {rising[n125]:.4f}\ntransistor_trip_125_c = {transistor['rise']:.4f}")
    print(f"model_error_125_c = {errors[n125]:.4f}")
    print(f"model_error_m40_c = {errors[n_m40]:.4f}\nmodel_error_m40_c = {falling[n_m40] - table[n_m40]:.4f}")
    print(f"model_table_error_c = {numpy.min(errors[warm + cold]):.4f}")
    print(f"model_table_error_c = {numpy.max(errors[warm + cold]):.4f}")
    print(f"model_pt_code = {nominal_pt}\ntransistor_pt_code = {transistor['pt']}")
    print(f"transistor_trima_code = {transistor['trima']}\ntransistor_trimb_code = {transistor['trimb']}")
    at = SAMPLE_TEMPERATURES.index(trip.TRIM_TEMP)
    for key in ("base", "th8", "core"):
        values = numpy.array([sample[key][at] for sample in simulated.path_samples])
        print(f"spread_{key}_pct = {100 * numpy.std(values, ddof=1) / numpy.mean(values):.4f}")
    print(f"spread_vbe_mv = {1e3 * numpy.std([sample['vbe'][at] for sample in simulated.path_samples], ddof=1):.4f}")
    print(f"spread_offset_mv = {numpy.std([sample['use'][at] for sample in simulated.opamp_samples], ddof=1):.4f}")
    print(f"parts = {args.parts}\npath_samples = {parameters.samples[0]}\nopamp_samples = {parameters.samples[1]}")
    print(f"pt_limited_parts = {limited['after']}\npt_limited_parts_uncal = {limited['before']}")
    print(f"bound_uncertainty_c = {sigma * math.sqrt(5.5 / args.parts):.4f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, blocks.BlockError, measure.MeasurementError, spicedata.DataError, trim.TrimError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

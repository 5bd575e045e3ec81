"""Trip points, hysteresis, supply shift and start-up times from simulated traces."""

import numpy


class MeasurementError(ValueError):
    """A trace that does not hold the event being measured."""


def crossing(x, y, level, rising=True):
    """First x at which y passes level in the given direction, linearly interpolated."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if x.size < 2 or x.size != y.size:
        raise MeasurementError("a crossing needs two or more points of equal length")
    above = y > level if rising else y < level
    starts = numpy.flatnonzero(~above[:-1] & above[1:])
    if not starts.size:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = starts[0]
    span = y[index + 1] - y[index]
    share = 0.0 if span == 0 else (level - y[index]) / span
    return float(x[index] + share * (x[index + 1] - x[index]))


def trip_from_sweep(temperature, hot, vdd):
    """Trip temperature of one DC sweep: HOT rising on a sweep up, HOT falling on a sweep down."""
    temperature = numpy.asarray(temperature, float)
    if temperature.size < 2:
        raise MeasurementError("the sweep is missing or has one point")
    steps = numpy.diff(temperature)
    if numpy.all(steps > 0):
        return crossing(temperature, hot, vdd / 2, rising=True), "rising"
    if numpy.all(steps < 0):
        return crossing(temperature, hot, vdd / 2, rising=False), "falling"
    raise MeasurementError("the sweep's temperature is not monotonic")


def trip_edges(sweeps, vdd):
    """Rising and falling trip of a code from two sweeps given in either order."""
    if len(sweeps) != 2:
        raise MeasurementError(f"hysteresis needs a sweep up and a sweep down, not {len(sweeps)} sweeps")
    edges = dict(reversed(trip_from_sweep(temperature, hot, vdd)) for temperature, hot in sweeps)
    if set(edges) != {"rising", "falling"}:
        raise MeasurementError("hysteresis needs one sweep up and one sweep down")
    return edges["rising"], edges["falling"]


def hysteresis(sweeps, vdd):
    rising, falling = trip_edges(sweeps, vdd)
    return rising - falling


def supply_shift(trips, low=1.7, high=1.9):
    """Trip at the high supply less the trip at the low supply, from {supply: trip}."""
    found = {round(float(supply), 6): trip for supply, trip in trips.items()}
    missing = [supply for supply in (low, high) if round(supply, 6) not in found]
    if missing:
        raise MeasurementError(f"no trip at {', '.join(f'{supply:g} V' for supply in missing)}")
    return found[round(high, 6)] - found[round(low, 6)]


def ramp_t0(ramp_s, vdd, level=1.7):
    """Time at which the ideal supply ramp reaches level, so that it exists where VDD ends exactly there."""
    if ramp_s <= 0 or vdd < level:
        raise MeasurementError(f"a ramp of {ramp_s:g} s to {vdd:g} V never reaches {level:g} V")
    return ramp_s * level / vdd


def last_excursion(time, value, final, fraction):
    """Last time at which value lies more than fraction away from final, or None when it never does."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if final == 0:
        raise MeasurementError("the final value is zero, so a relative band has no meaning")
    outside = numpy.flatnonzero(numpy.abs(value / final - 1) > fraction)
    if not outside.size:
        return None
    index = outside[-1]
    return float(time[min(index + 1, time.size - 1)])


def settle_after(time, value, final, fraction, t0):
    """Time from t0 until value stays within fraction of final, zero when it already is at t0."""
    last = last_excursion(time, value, final, fraction)
    if last is None or last <= t0:
        return 0.0
    if last >= time[-1]:
        raise MeasurementError(f"the trace never settles within {fraction:.0%} of its final value")
    return last - t0


def first_rise(time, value, vdd):
    return crossing(time, value, vdd / 2, rising=True)


def rising_edges(time, value, vdd):
    """Rising edges through vdd/2 with a band of 10% of vdd either side, so that noise is not counted."""
    value = numpy.asarray(value, float)
    edges, high = 0, value[0] > vdd / 2
    for sample in value:
        if not high and sample > 0.6 * vdd:
            edges, high = edges + 1, True
        elif high and sample < 0.4 * vdd:
            high = False
    return edges


def bisect_edge(trial, low, high, resolution=0.01, widen=4.0, tries=3):
    """Temperature at which trial(t) turns true, to within resolution.

    trial is false below the edge and true above it. The window is widened by widen on the side that
    does not bracket the edge, a few times, before the search gives up.
    """
    for _ in range(tries):
        low_state, high_state = trial(low), trial(high)
        if not low_state and high_state:
            break
        if low_state:
            low -= widen
        if not high_state:
            high += widen
    else:
        raise MeasurementError(f"no edge between {low:g} and {high:g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def static_edge(probe, first, second, target, resolution=0.01, rounds=6, spread=0.1):
    """Static edge of a comparator whose input is read on one branch, confirmed by a pair resolution apart.

    probe(t) returns (on_branch, input) after a trial at t, and the trials go from first towards second and
    the edge. The edge is where the input crosses target. A trial that left its branch lies beyond the edge,
    and its input belongs to the other branch. The estimate comes from a line through branch trials near target,
    and is accepted once the trials at resolution / 2 on either side fall on either side of the crossing.
    """
    readings = {}

    def read(t):
        t = round(t, 6)
        if t not in readings:
            readings[t] = probe(t)
        return readings[t]

    for t in (first, second):
        if not read(t)[0]:
            raise MeasurementError(f"the trial at {t:g} is not on the branch")
    if read(second)[1] == read(first)[1]:
        raise MeasurementError("the comparator input does not move with temperature")
    ahead = 1.0 if second > first else -1.0
    # the input moves towards the crossing as the trials go on
    rising = read(second)[1] > read(first)[1]

    def before(t):
        on_branch, value = read(t)
        return on_branch and (value < target) == rising

    def line():
        # through the trial nearest target and the nearest one at least spread from it, since two trials
        # resolution apart differ by little more than the settling left in each
        usable = sorted((abs(value - target), t, value) for t, (on_branch, value) in readings.items() if on_branch)
        _, t1, x1 = usable[0]
        apart = [(t, value) for _, t, value in usable[1:] if abs(t - t1) >= spread]
        t2, x2 = apart[0] if apart else max(((t, value) for _, t, value in usable[1:]), key=lambda p: abs(p[0] - t1))
        if x1 == x2:
            raise MeasurementError("the comparator input does not move with temperature")
        return t1 + (target - x1) * (t2 - t1) / (x2 - x1)

    estimate = line()
    for _ in range(rounds):
        near, far = round(estimate - ahead * resolution / 2, 6), round(estimate + ahead * resolution / 2, 6)
        near_before, far_before = before(near), before(far)
        if near_before and not far_before:
            return estimate
        following = line()
        if abs(following - estimate) < 2 * resolution and near_before == far_before:
            # the line moves by less than the pair, so the pair steps along by one resolution
            following = estimate + (ahead if near_before else -ahead) * resolution
        estimate = following
    raise MeasurementError(f"no pair {resolution:g} apart brackets the edge after {rounds} estimates")

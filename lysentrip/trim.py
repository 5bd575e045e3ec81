"""Production PTAT trim: the first rising code, then the committed correction."""

import math


class TrimError(ValueError):
    """The trim search can't place the code inside the PT range."""


def first_rising_code(trial, target, step=8, codes=64):
    """Smallest code whose trial raises HOT, where each trial starts from HOT low at a lower code.

    trial(code) returns (high, comparator input). Codes rise from 0 towards the code where the input
    reaches target, estimated from the last two low codes, but never more than step codes at a time, so
    that no trial jumps far from the state it starts in. The last step is then bisected.
    """
    high, value = trial(0)
    if high:
        raise TrimError("HOT is already high at PT code 0, so the trip lies below the trim range")
    low, previous = 0, None
    while True:
        guess = low + step
        if previous is not None and value != previous[1]:
            slope = (value - previous[1]) / (low - previous[0])
            if slope > 0:
                guess = low + math.ceil((target - value) / slope)
        candidate = min(max(guess, low + 1), low + step, codes - 1)
        if candidate <= low:
            raise TrimError(f"HOT stays low at the top PT code {codes - 1}")
        high, reading = trial(candidate)
        if high:
            break
        previous, low, value = (low, value), candidate, reading
    top = candidate
    while top - low > 1:
        middle = (low + top) // 2
        if trial(middle)[0]:
            top = middle
        else:
            low = middle
    return top


def committed_correction(table_temperature, step_c, target=27.0):
    """PT steps that move the code's trip from target to its table temperature.

    step_c is the trip shift for one PT step up, negative because a larger V_PTAT trips cooler.
    """
    if step_c >= 0:
        raise TrimError(f"a PT step must lower the trip temperature, not move it by {step_c:+.3f} C")
    return round((table_temperature - target) / step_c)


def production_code(first_rising, table_temperature, step_c, codes=64, target=27.0):
    code = first_rising + committed_correction(table_temperature, step_c, target)
    if not 0 <= code < codes:
        raise TrimError(f"the corrected PT code {code} is outside 0 to {codes - 1}")
    return code

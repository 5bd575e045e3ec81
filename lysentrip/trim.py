"""Production PTAT trim: the first rising code, then the committed correction."""


class TrimError(ValueError):
    """The trim search can't place the code inside the PT range."""


def first_rising_code(trial, codes=64):
    """Smallest PT code whose trial raises HOT. Each trial starts from HOT low, so it is a rising edge.

    HOT after a trial rises with the code, so a binary search over the codes finds the first one.
    """
    if not trial(codes - 1):
        raise TrimError(f"HOT stays low at the top PT code {codes - 1}")
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if trial(middle):
            high = middle
        else:
            low = middle + 1
    if low == 0:
        raise TrimError("HOT is already high at PT code 0, so the trip lies below the trim range")
    return low


def committed_correction(table_temperature, step_c, target=27.0):
    """PT steps that move the code's trip from target to its table temperature.

    step_c is the trip shift for one PT step up, negative because a larger V_PTAT trips cooler.
    """
    if step_c >= 0:
        raise TrimError(f"a PT step must lower the trip temperature, not move it by {step_c:+.3f} C")
    return round((table_temperature - target) / step_c)


def production_code(trial, table_temperature, step_c, codes=64, target=27.0):
    code = first_rising_code(trial, codes) + committed_correction(table_temperature, step_c, target)
    if not 0 <= code < codes:
        raise TrimError(f"the corrected PT code {code} is outside 0 to {codes - 1}")
    return code

# ============================================================================
# trim.py  trip-point search and trim figures
# ============================================================================

import math
import re


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------- bit decoding

def logic_level(volts, vdd):
    if volts is None or not math.isfinite(volts) or vdd <= 0:
        raise MeasureError(f"no valid logic level: {volts!r}")
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasureError(f"logic level {volts:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def decode_code(bits_lsb_first, vdd):
    if len(bits_lsb_first) != 5:
        raise MeasureError(f"expected 5 trim bits, got {len(bits_lsb_first)}")
    return sum(logic_level(v, vdd) << i for i, v in enumerate(bits_lsb_first))


# ---------------------------------------------------------------- trip search

def _narrow(decide, low, high, tolerance):
    """Halve a bracket whose low end does not trip and whose high end does."""
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bisect_trip(decide, low, high, tolerance):
    """Trip point of decide(v), which is True above it and False below it."""
    if not low < high or tolerance <= 0:
        raise MeasureError(f"bad bracket {low}..{high} or tolerance {tolerance}")
    if decide(low):
        raise MeasureError(f"already tripped at the low end {low}")
    if not decide(high):
        raise MeasureError(f"no trip at the high end {high}")
    return _narrow(decide, low, high, tolerance)


def find_trip(decide, guess, step, tolerance, limit):
    """Trip point of decide(v) near a guess: decide at the guess, walk away
    from it in doubling steps until the decision flips, then bisect."""
    if step <= 0 or limit <= 0:
        raise MeasureError("step and limit must be positive")
    tripped = decide(guess)
    inner, width = guess, step
    while True:
        outer = min(max(guess - width if tripped else guess + width, -limit), limit)
        if decide(outer) != tripped:
            break
        if abs(outer) >= limit:
            side = "above -" if tripped else "below +"
            raise MeasureError(f"no flip found {side}{limit}")
        inner, width = outer, 2 * width
    low, high = (outer, inner) if tripped else (inner, outer)
    return _narrow(decide, low, high, tolerance)


# ---------------------------------------------------------------- figures

def _finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"missing trip point: {value!r}")


def lsb_step(trip_low_code, trip_high_code, low_code, high_code):
    _finite(trip_low_code, trip_high_code)
    if high_code <= low_code:
        raise MeasureError("the high code must be above the low code")
    return (trip_high_code - trip_low_code) / (high_code - low_code)


def largest_step(trips, code):
    """Largest single-code step, in magnitude, from the code to either neighbour."""
    steps = [trips[high] - trips[low] for low, high in ((code - 1, code), (code, code + 1))
             if low in trips and high in trips]
    if not steps:
        raise MeasureError(f"no trip point next to code {code}")
    _finite(*steps)
    return max(steps, key=abs)


def threshold_step(trip_with_threshold, trip_without):
    _finite(trip_with_threshold, trip_without)
    return trip_with_threshold - trip_without


def residual_magnitude(trip):
    _finite(trip)
    return abs(trip)


# ---------------------------------------------------------------- ngspice output

VALUE_LINE = re.compile(r"^@@\s+(\w+)\s+(\S+)\s*$")


def parse_values(lines):
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled value line: {line!r}") from error
    return values


def take(values, name):
    if name not in values:
        raise MeasureError(f"ngspice did not report {name}")
    return values[name]

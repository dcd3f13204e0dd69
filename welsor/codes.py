"""Segmented sign-magnitude codes of the slice's current DACs."""

LINES = 17
LIMIT = 31


def dac_lines(value):
    """Levels of s, m0 and t1 to t15 for a signed code from -31 to 31.

    The magnitude's least significant bit is binary and its upper four bits
    are thermometer lines of weight two, so a step of one switches at most
    two cells.
    """
    value = int(value)
    if abs(value) > LIMIT:
        raise ValueError(f"code {value} lies outside -{LIMIT} to {LIMIT}")
    magnitude = abs(value)
    upper = magnitude >> 1
    return [value < 0, bool(magnitude & 1)] + [k <= upper for k in range(1, 16)]


def dac_value(lines):
    """Signed code of a set of line levels; the inverse of dac_lines."""
    if len(lines) != LINES:
        raise ValueError(f"{len(lines)} lines, {LINES} expected")
    thermometer = [bool(line) for line in lines[2:]]
    upper = sum(thermometer)
    if thermometer != [k < upper for k in range(15)]:
        raise ValueError("thermometer lines are not contiguous")
    magnitude = 2 * upper + int(bool(lines[1]))
    return -magnitude if lines[0] else magnitude

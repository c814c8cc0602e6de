"""Figures of the testbenches, computed from the values that ngspice prints."""

import math
import re

TCK_NS = 6.25
GUARD = 16
RANGES = {
    "a": {"lsb_ns": TCK_NS / 64, "tmin_ns": 6.25, "gain": 64},
    "b": {"lsb_ns": TCK_NS / 32, "tmin_ns": 12.5, "gain": 32},
}

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+)\s.*failed!)", re.I)


class MeasureError(Exception):
    pass


def read_log(text):
    """The values that meas and echo printed, by lower-case name; a failed measure is an error."""
    failed = [(match[1] or match[2]).lower() for match in map(_FAILED.match, text.splitlines()) if match]
    if failed:
        raise MeasureError(f"measure failed: {', '.join(sorted(set(failed)))}")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2].rstrip(","))
        except ValueError:
            continue
        if math.isfinite(number):
            values[match[1].lower()] = number
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return [values[name] for name in names]


def bin_width_ps(ramp_ns, restore_ns):
    """Bin width from two ramps and their restore times, without quantisation."""
    if len(ramp_ns) != 2 or len(restore_ns) != 2:
        raise MeasureError("a bin width needs exactly two ramps")
    spread = restore_ns[1] - restore_ns[0]
    if spread <= 0 or ramp_ns[1] <= ramp_ns[0]:
        raise MeasureError("the longer ramp must restore later")
    return 1000 * TCK_NS * (ramp_ns[1] - ramp_ns[0]) / spread


def best_line(x, y):
    """Least-squares slope, intercept and the largest absolute residual."""
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a best line needs three or more points")
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("the points share one abscissa")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    intercept = mean_y - slope * mean_x
    worst = max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))
    return slope, intercept, worst


def held_error_lsb(ramp_ns, held_v, range_name="a"):
    """Largest deviation of the held voltage from its best line, in LSB of the ramp time."""
    slope, _, worst = best_line(ramp_ns, held_v)
    if slope == 0:
        raise MeasureError("the held voltage does not move with the ramp")
    return worst / abs(slope) / RANGES[range_name]["lsb_ns"]


def hold_steps_lsb(ramp_ns, held_v, sampled_v, range_name="a"):
    """Hold step of each level (held minus sampled) in LSB of the held ramp, and its spread."""
    if len(sampled_v) != len(held_v):
        raise MeasureError("every held level needs its sampled level")
    slope, _, _ = best_line(ramp_ns, held_v)
    if slope == 0:
        raise MeasureError("the held voltage does not move with the ramp")
    lsb_v = abs(slope) * RANGES[range_name]["lsb_ns"]
    steps = [(held - sampled) / lsb_v for held, sampled in zip(held_v, sampled_v)]
    return steps, max(steps) - min(steps)


def restore_error_lsb(ramp_ns, restore_ns, range_name="a"):
    """Largest deviation of the restore times from their best line, in LSB of the ramp time."""
    slope, _, worst = best_line(ramp_ns, restore_ns)
    if slope <= 0:
        raise MeasureError("the restore time must grow with the ramp")
    return worst / slope / RANGES[range_name]["lsb_ns"]


def ideal_code(ramp_ns, range_name="a"):
    table = RANGES[range_name]
    return math.floor((ramp_ns - table["tmin_ns"]) / table["lsb_ns"]) + GUARD


def code_error_lsb(code, ramp_ns, range_name="a"):
    """Signed error of a code from the centre of the bin that the ramp time falls in."""
    table = RANGES[range_name]
    return code - GUARD + 0.5 - (ramp_ns - table["tmin_ns"]) / table["lsb_ns"]


def memory_shift_lsb(ramp_ns, restore_ns, later_ramp_ns, later_restore_ns, range_name="a"):
    """Change of the restore time beyond its ramp from one conversion to a later one, in LSB."""
    gain = RANGES[range_name]["gain"]
    if restore_ns <= 0 or later_restore_ns <= 0 or ramp_ns <= 0 or later_ramp_ns <= 0:
        raise MeasureError("ramp and restore times must be positive")
    return ((later_restore_ns - gain * later_ramp_ns) - (restore_ns - gain * ramp_ns)) / TCK_NS


def held_restores_ns(held_v, reference_v, reference_restore_ns):
    """Restore time of each held level at the slope of one whole restore from reference_v up to vref."""
    if reference_v >= 0 or reference_restore_ns <= 0:
        raise MeasureError("the reference restore must run up from below vref")
    if any(level >= 0 for level in held_v):
        raise MeasureError("a held level lies at or above vref")
    slope = -reference_v / reference_restore_ns
    return [-level / slope for level in held_v]


def decode_bits(levels, supply):
    """An output bus, least significant bit first, from its settled voltages."""
    code = 0
    for index, level in enumerate(levels):
        if level > 0.8 * supply:
            code |= 1 << index
        elif level >= 0.2 * supply:
            raise MeasureError(f"bit {index} sits at {level:.3f} V, between the logic levels")
    return code


def lsb_from_codes(ramps_ns, codes):
    """Bin width in ps from the first and last of several conversions."""
    if len(ramps_ns) < 2 or codes[-1] == codes[0]:
        raise MeasureError("a bin width needs two conversions with different codes")
    return 1000 * (ramps_ns[-1] - ramps_ns[0]) / (codes[-1] - codes[0])


def read_columns(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the data file is empty")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"the data file has no column {', '.join(missing)}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"the data file holds a word that is no number: {error}") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError("the data file has ragged or too few rows")
    return {name: [row[header.index(name.lower())] for row in rows] for name in names}


def edges(time, clock, threshold, start=0.0):
    """Times at which the clock rises through the threshold, after start."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = clock[index - 1], clock[index]
        if before < threshold <= after:
            found.append(time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1]))
    return found


def sample(time, values, instant):
    """A waveform's value at one instant, by linear interpolation."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"the instant {instant:.4g} lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing_at_edges(time, values, clock, threshold, level, start):
    """When the waveform, read at each clock edge as the comparator reads it, first reaches the level.

    The time between the two edges that straddle the level is interpolated, so the result is free of
    the clock's quantisation and of the kickback that follows each edge.
    """
    instants = edges(time, clock, threshold, start)
    previous = None
    for instant in instants:
        value = sample(time, values, instant)
        if value >= level:
            if previous is None:
                raise MeasureError("the waveform is at the level from the first edge on")
            earlier, before = previous
            return earlier + (level - before) / (value - before) * (instant - earlier)
        previous = (instant, value)
    raise MeasureError("the waveform never reaches the level at a clock edge")

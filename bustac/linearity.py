"""DNL and INL of one range from a code histogram of uniformly distributed arrival times."""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError

SATURATED = 255


def read_histogram(text):
    """Counts by code from lines of 'code count'; lines that start with # are comments."""
    counts = {}
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            code, count = int(words[0]), int(words[1])
        except ValueError:
            raise MeasureError(f"line {number} is not 'code count': {line.strip()!r}") from None
        if not 0 <= code <= SATURATED:
            raise MeasureError(f"line {number} gives code {code}, outside 0 to {SATURATED}")
        if count < 0:
            raise MeasureError(f"line {number} gives code {code} a negative count")
        if code in counts:
            raise MeasureError(f"line {number} repeats code {code} of line {lines[code]}")
        counts[code] = count
        lines[code] = number
    if not counts:
        raise MeasureError("the histogram holds no code line")
    return counts


def worst(values, first):
    """The value of largest magnitude with its sign, and its code; the lower code wins a tie."""
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return values[index], first + index


def _spans(codes):
    spans = []
    for code in codes:
        if spans and spans[-1][1] == code - 1:
            spans[-1][1] = code
        else:
            spans.append([code, code])
    return ", ".join(str(low) if low == high else f"{low} to {high}" for low, high in spans)


def linearity(counts, first, last):
    """Per-code DNL and INL of codes first to last, their worst values and the excluded counts.

    DNL is in average widths of the range, and INL in steps of the line through the centres of the
    first and last code. The arrivals must cover every code of the range, because a code that the
    window covers only in part reads narrow.
    """
    if not 0 <= first < last < SATURATED:
        raise MeasureError(f"the range {first} to {last} must hold two or more codes below {SATURATED}")
    missing = [code for code in range(first, last + 1) if code not in counts]
    if missing:
        raise MeasureError(f"the histogram is truncated: no line for code {_spans(missing)} of the range {first} to {last}")
    inside = [counts[code] for code in range(first, last + 1)]
    total = sum(inside)
    if total == 0:
        raise MeasureError(f"no arrival fell in the range {first} to {last}")

    # widths in units of the average width of the range
    average = total / len(inside)
    widths = [count / average for count in inside]
    dnl = [width - 1 for width in widths]

    # end-point line through the centres of the first and last code
    centres = []
    edge = 0.0
    for width in widths:
        centres.append(edge + width / 2)
        edge += width
    step = (centres[-1] - centres[0]) / (last - first)
    inl = [(centre - centres[0]) / step - index for index, centre in enumerate(centres)]
    inl[-1] = 0.0

    dnl_worst, dnl_code = worst(dnl, first)
    inl_worst, inl_code = worst(inl, first)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": dnl_worst,
        "dnl_code": dnl_code,
        "inl_lsb": inl_worst,
        "inl_code": inl_code,
        "counted": total,
        "guard_below": sum(count for code, count in counts.items() if code < first),
        "guard_above": sum(count for code, count in counts.items() if last < code < SATURATED),
        "saturated": counts.get(SATURATED, 0),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("histogram", type=Path)
    parser.add_argument("--first", type=int, required=True, help="lowest code of the range")
    parser.add_argument("--last", type=int, required=True, help="highest code of the range")
    options = parser.parse_args(arguments)
    try:
        counts = read_histogram(options.histogram.read_text(errors="replace"))
        result = linearity(counts, options.first, options.last)
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {options.histogram}: {error}", file=sys.stderr)
        return 1
    for name in ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "counted", "guard_below", "guard_above", "saturated"):
        value = result[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

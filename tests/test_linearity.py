import math
import random
from pathlib import Path

import pytest

from bustac import linearity
from bustac.measure import RANGES, MeasureError

CASES = Path(__file__).parent / "cases"
HITS = 65536
CODES = 192
SEED = 1


def case(name, first=16, last=25):
    return linearity.linearity(linearity.read_histogram((CASES / name).read_text()), first, last)


def test_wide_and_missing_codes():
    result = case("histogram_known.txt")
    assert result["dnl"] == pytest.approx([0, 0, 1, 0, 0, 0, 0, -1, 0, 0], abs=1e-12)
    assert result["inl"] == pytest.approx([0, 0, 0.5, 1, 1, 1, 1, 0.5, 0, 0], abs=1e-12)
    assert (result["dnl_lsb"], result["dnl_code"]) == (pytest.approx(1.0), 18)
    assert (result["inl_lsb"], result["inl_code"]) == (pytest.approx(1.0), 19)


def test_guard_and_saturation_codes_are_excluded_and_counted():
    result = case("histogram_known.txt")
    assert result["counted"] == 1000
    assert (result["guard_below"], result["guard_above"], result["saturated"]) == (3, 7, 5)

    # the same range without any excluded count
    text = (CASES / "histogram_known.txt").read_text()
    counts = linearity.read_histogram(text)
    for code in (15, 26, 255):
        counts[code] = 0
    bare = linearity.linearity(counts, 16, 25)
    assert bare["dnl"] == result["dnl"] and bare["inl"] == result["inl"]


def test_worst_keeps_the_sign_in_either_order():
    assert linearity.worst([0.2, -0.3], 16) == (-0.3, 17)
    assert linearity.worst([-0.3, 0.2], 16) == (-0.3, 16)
    assert linearity.worst([0.3, -0.2], 16) == (0.3, 16)
    assert linearity.worst([-0.2, 0.3], 16) == (0.3, 17)
    assert linearity.worst([0.0, 0.5, -0.5], 40) == (0.5, 41)


def test_worst_code_of_a_histogram_in_either_order():
    late = case("histogram_narrow_late.txt", 16, 23)
    assert late["dnl"][1] == pytest.approx(0.5) and late["dnl"][4] == pytest.approx(-0.6)
    assert (late["dnl_lsb"], late["dnl_code"]) == (pytest.approx(-0.6), 20)
    assert (late["inl_lsb"], late["inl_code"]) == (pytest.approx(0.54), 19)

    early = case("histogram_narrow_early.txt", 16, 23)
    assert early["dnl"][3] == pytest.approx(-0.6) and early["dnl"][6] == pytest.approx(0.5)
    assert (early["dnl_lsb"], early["dnl_code"]) == (pytest.approx(-0.6), 19)
    assert (early["inl_lsb"], early["inl_code"]) == (pytest.approx(-0.54), 20)


@pytest.mark.parametrize("name, message", [
    ("histogram_empty.txt", "no code line"),
    ("histogram_garbled.txt", "line 4 is not 'code count'"),
    ("histogram_repeated.txt", "line 5 repeats code 17 of line 3"),
    ("histogram_truncated.txt", "no line for code 21 to 25"),
])
def test_bad_histogram_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        case(name)


def test_bad_count_or_range_fails():
    with pytest.raises(MeasureError, match="line 1 gives code 256"):
        linearity.read_histogram("256 4\n")
    with pytest.raises(MeasureError, match="negative"):
        linearity.read_histogram("16 -4\n")
    counts = linearity.read_histogram((CASES / "histogram_known.txt").read_text())
    with pytest.raises(MeasureError, match="two or more codes"):
        linearity.linearity(counts, 16, 16)
    with pytest.raises(MeasureError, match="two or more codes"):
        linearity.linearity(counts, 16, 255)
    with pytest.raises(MeasureError, match="no arrival"):
        linearity.linearity(dict.fromkeys(range(16, 26), 0), 16, 25)


def test_command_prints_figures(capsys):
    assert linearity.main([str(CASES / "histogram_known.txt"), "--first", "16", "--last", "25"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(1.0)
    assert float(figures["inl_lsb"]) == pytest.approx(1.0)
    assert figures["dnl_code"] == "18" and figures["inl_code"] == "19"
    assert (figures["guard_below"], figures["guard_above"], figures["saturated"]) == ("3", "7", "5")


def test_command_fails_on_a_bad_histogram(capsys):
    assert linearity.main([str(CASES / "histogram_garbled.txt"), "--first", "16", "--last", "25"]) == 1
    assert "histogram_garbled.txt: line 4" in capsys.readouterr().err
    assert linearity.main([str(CASES / "histogram_truncated.txt"), "--first", "16", "--last", "25"]) == 1
    assert linearity.main([str(CASES / "absent.txt"), "--first", "16", "--last", "25"]) == 1


def ideal_histogram(stratified):
    """Codes of an ideal quantiser with range A bins for HITS arrivals over a window of CODES bins."""
    width = RANGES["a"]["lsb_ns"]
    window = CODES * width
    draw = random.Random(SEED)
    counts = dict.fromkeys(range(CODES), 0)
    for index in range(HITS):
        if stratified:
            arrival = (index + draw.random()) * window / HITS
        else:
            arrival = draw.random() * window
        counts[math.floor(arrival / width)] += 1
    return counts


def test_stratified_arrivals_leave_a_low_floor():
    result = linearity.linearity(ideal_histogram(stratified=True), 0, CODES - 1)
    assert abs(result["dnl_lsb"]) < 0.05
    assert abs(result["inl_lsb"]) < 0.05

    # HITS / CODES is not a whole number, so the counts differ by one
    assert 0.001 < abs(result["dnl_lsb"]) < 0.01


def test_independent_arrivals_leave_a_counting_floor():
    stratified = linearity.linearity(ideal_histogram(stratified=True), 0, CODES - 1)
    independent = linearity.linearity(ideal_histogram(stratified=False), 0, CODES - 1)
    assert 0.1 < abs(independent["dnl_lsb"]) < 0.3
    assert 0.4 < abs(independent["inl_lsb"]) < 1.0
    assert abs(independent["inl_lsb"]) > 20 * abs(stratified["inl_lsb"])

import pytest

from bustac import model_fit
from bustac.measure import MeasureError

RAMPS = [6.5 + index * 0.8 for index in range(16)]
GAIN = 64.0
BEND = 4e-4


def restores(bend, gain=GAIN, constant=3.0):
    return [constant + gain * ramp * (1 + bend * ramp) for ramp in RAMPS]


@pytest.mark.parametrize("bend", [BEND, -BEND, 2 * BEND])
def test_curvature_is_recovered_with_its_sign_and_size(bend):
    slope, found, constant, worst = model_fit.curvature(RAMPS, restores(bend))
    assert slope == pytest.approx(GAIN, rel=1e-9)
    assert found == pytest.approx(bend, rel=1e-6)
    assert constant == pytest.approx(3.0, abs=1e-6)
    assert worst < 1e-9


def test_curvature_does_not_depend_on_the_gain():
    _, bend, _, _ = model_fit.curvature(RAMPS, restores(BEND, gain=32.0))
    assert bend == pytest.approx(BEND, rel=1e-6)


def test_curvature_of_a_straight_restore_is_zero():
    _, bend, _, _ = model_fit.curvature(RAMPS, restores(0.0))
    assert abs(bend) < 1e-12


def test_curvature_rejects_bad_input():
    with pytest.raises(MeasureError, match="four or more"):
        model_fit.curvature(RAMPS[:3], restores(BEND)[:3])
    with pytest.raises(MeasureError, match="four or more"):
        model_fit.curvature(RAMPS, restores(BEND)[:-1])
    with pytest.raises(MeasureError, match="not a number"):
        model_fit.curvature(RAMPS, restores(BEND)[:-1] + [float("nan")])
    with pytest.raises(MeasureError, match="must grow"):
        model_fit.curvature(RAMPS, [-value for value in restores(BEND)])


def rundown(levels, slope=2e-4):
    """v0 - vref rising at slope volts a ns from below the lowest level to above the highest, clocked every 6.25 ns."""
    time, over, clock = [], [], []
    lowest, highest = min(levels) - 0.002, max(levels) + 0.002
    start = 80
    for index in range(12000):
        time.append(index * 0.125e-9)
        over.append(min(highest, lowest + slope * max(0, index - start) * 0.125))
        clock.append(1.2 if index > start and (index - start) % 50 < 25 else 0.0)
    return {"time": time, "over": over, "clock": clock}


def held_levels(bend, volts_per_ns=0.0128):
    return [-volts_per_ns * ramp * (1 + bend * ramp) for ramp in RAMPS]


@pytest.mark.parametrize("bend", [BEND, -BEND])
def test_curvature_from_one_rundown(bend):
    levels = held_levels(bend)
    found = model_fit.level_restores(rundown(levels), levels, 0.6, 5e-9)

    # restore beyond the highest level, which belongs to the shortest ramp
    assert found[0] == 0.0
    expected = [(levels[0] - level) / 2e-4 for level in levels]
    assert found == pytest.approx(expected, abs=1e-6)
    assert model_fit.curvature(RAMPS, found)[1] == pytest.approx(bend, rel=1e-3)


def test_rundown_that_misses_a_level_fails():
    levels = held_levels(BEND)
    with pytest.raises(MeasureError, match="never reaches"):
        model_fit.level_restores(rundown(levels), levels + [0.5], 0.6, 5e-9)


def block_values(**changes):
    values = {"ramps": 16, "rundown_start": 5e-9, "logic_level": 1.2,
              "fast_a": 4.0e-6, "slow_a": 2.5e-7, "fast_b": 2.0e-6, "slow_b": 2.5e-7,
              "hold_cap": 1.3e-12, "feedback_cap": 0.325e-12, "offset": -0.4e-3}
    values.update({f"ramp{index}": ramp * 1e-9 for index, ramp in enumerate(RAMPS, 1)})
    values.update({f"held{index}": level for index, level in enumerate(held_levels(BEND), 1)})
    values.update(changes)
    return values


def test_parameters_from_block_values():
    params, fit = model_fit.parameters(block_values(), rundown(held_levels(BEND)))

    # the ratios at the middle level are referred to T = 0, so the model's gain at T_mid is the measured one
    middle = (RAMPS[0] + RAMPS[-1]) / 2
    assert fit["middle_ns"] == pytest.approx(middle)
    assert (fit["ratio_mid_a"], fit["ratio_mid_b"]) == (pytest.approx(16.0), pytest.approx(8.0))
    assert params["CURRENT_RATIO_A"] * (1 + 2 * params["CURVATURE"] * middle) == pytest.approx(16.0, rel=1e-9)
    # range B bends at half the rate per ns and reaches the middle level in twice the time
    assert params["CURRENT_RATIO_B"] * (1 + 2 * params["CURVATURE"] * middle) == pytest.approx(8.0, rel=1e-9)
    assert params["CURRENT_RATIO_A"] == pytest.approx(16.0 / (1 + 2 * BEND * middle), rel=1e-5)
    assert params["CAP_RATIO"] == pytest.approx(4.0)
    assert params["CURVATURE"] == pytest.approx(BEND, rel=1e-3)
    assert params["OFFSET"] == pytest.approx(-0.4e-3)
    assert params["SLOW_CURRENT"] == pytest.approx(2.5e-7)
    assert params["HOLD_CAP"] == pytest.approx(1.3e-12)
    assert fit["restore_slope"] == pytest.approx(0.0128 / 2e-4, rel=1e-3)

    # secant of the shortest and the longest held ramp in the one rundown
    levels = held_levels(BEND)
    secant = (levels[0] - levels[-1]) / 2e-4 / (RAMPS[-1] - RAMPS[0])
    assert fit["transistor_bin_ps"] == pytest.approx(1000 * 6.25 / secant, rel=1e-4)


@pytest.mark.parametrize("changes, message", [
    ({"held7": None}, "no value for held7"),
    ({"fast_b": None}, "no value for fast_b"),
    ({"slow_a": -2.5e-7}, "positive"),
    ({"feedback_cap": 0.0}, "positive"),
    ({"offset": 0.2}, "outside"),
])
def test_missing_or_wrong_block_value_fails(changes, message):
    values = block_values(**{name: value for name, value in changes.items() if value is not None})
    for name, value in changes.items():
        if value is None:
            del values[name]
    with pytest.raises(MeasureError, match=message):
        model_fit.parameters(values, rundown(held_levels(BEND)))


def test_mean_bin_and_coverage():
    counts = dict.fromkeys(range(24, 143), 512)
    counts.update({23: 300, 143: 200})
    assert model_fit.mean_bin_ps(counts, 24, 142, 12.5, 128 * 512) == pytest.approx(12500 / 128)
    assert model_fit.code_range(counts) == (24, 142)
    counts[255] = 40
    counts[143] = 0
    assert model_fit.code_range(counts) == (24, 141)
    with pytest.raises(MeasureError, match="fewer than 100"):
        model_fit.code_range(dict.fromkeys(range(30, 125), 512))
    with pytest.raises(MeasureError, match="no arrival gave a valid code"):
        model_fit.code_range({255: 65536, 40: 0})
    with pytest.raises(MeasureError, match="no arrival"):
        model_fit.mean_bin_ps({}, 24, 142, 12.5, 65536)


def test_bin_error_in_either_order():
    assert model_fit.bin_error_pct(97.0, 100.0) == pytest.approx(3.0)
    assert model_fit.bin_error_pct(100.0, 97.0) == pytest.approx(300 / 97)
    with pytest.raises(MeasureError):
        model_fit.bin_error_pct(97.0, 0.0)


def test_parameters_reach_the_top_whole():
    options = model_fit.iverilog_options({"CURVATURE": -2.5e-4, "HITS": 8192})
    assert options == ["-Pmodel_histogram.CURVATURE=-0.00025", "-Pmodel_histogram.HITS=8192"]

from pathlib import Path

import pytest

from bustac import measure, post


def test_bin_width_of_an_ideal_expansion():
    ramps = [6.5, 18.5]
    restores = [64 * ramp + 3.0 for ramp in ramps]
    assert measure.bin_width_ps(ramps, restores) == pytest.approx(97.65625)


def test_bin_width_sees_a_halved_expansion():
    ramps = [13.0, 37.0]
    assert measure.bin_width_ps(ramps, [32 * ramp for ramp in ramps]) == pytest.approx(195.3125)
    assert measure.bin_width_ps(ramps, [16 * ramp for ramp in ramps]) == pytest.approx(390.625)


def test_bin_width_refuses_swapped_ramps():
    with pytest.raises(measure.MeasureError):
        measure.bin_width_ps([18.5, 6.5], [64 * 18.5, 64 * 6.5])
    with pytest.raises(measure.MeasureError):
        measure.bin_width_ps([6.5, 18.5], [64 * 18.5, 64 * 6.5])


def test_best_line_finds_the_bent_point():
    x = [float(value) for value in range(16)]
    y = [2 * value + 1 for value in x]
    y[5] += 0.3
    slope, _, worst = measure.best_line(x, y)
    assert slope == pytest.approx(2, abs=0.02)
    assert 0.25 < worst < 0.3


def test_held_error_in_lsb():
    ramps = [6.5 + 0.8 * index for index in range(16)]
    slope = -0.0133
    held = [0.55 + slope * ramp for ramp in ramps]
    assert measure.held_error_lsb(ramps, held) == pytest.approx(0, abs=1e-9)
    held[8] += abs(slope) * measure.RANGES["a"]["lsb_ns"]
    assert 0.85 < measure.held_error_lsb(ramps, held) < 1.0


def test_hold_steps_in_lsb_either_order():
    ramps = [6.5 + 0.8 * index for index in range(16)]
    slope = -0.0123
    lsb = abs(slope) * measure.RANGES["a"]["lsb_ns"]
    sampled = [slope * ramp for ramp in ramps]
    held = [level - 2 * lsb for level in sampled]
    steps, spread = measure.hold_steps_lsb(ramps, held, sampled)
    assert steps[0] == pytest.approx(-2, rel=0.02) and spread == pytest.approx(0, abs=1e-9)
    held[-1] -= lsb
    steps, spread = measure.hold_steps_lsb(ramps, held, sampled)
    assert spread == pytest.approx(1, rel=0.1) and steps[-1] < steps[0]
    held.reverse(), sampled.reverse()
    assert measure.hold_steps_lsb(ramps[::-1], held, sampled)[1] == pytest.approx(spread)
    with pytest.raises(measure.MeasureError):
        measure.hold_steps_lsb(ramps, held, sampled[:-1])


def test_restore_error_in_lsb_either_sign():
    ramps = [6.5 + 0.8 * index for index in range(16)]
    for sign in (1, -1):
        restores = [64 * ramp for ramp in ramps]
        restores[3] += sign * 2 * measure.TCK_NS
        assert 1.7 < measure.restore_error_lsb(ramps, restores) < 2.0


def test_ideal_code_and_its_bin_centre():
    lsb = measure.RANGES["a"]["lsb_ns"]
    assert measure.ideal_code(6.25) == 16
    assert measure.ideal_code(6.25 + 2.5 * lsb) == 18
    assert measure.code_error_lsb(18, 6.25 + 2.5 * lsb) == pytest.approx(0)
    assert measure.code_error_lsb(20, 6.25 + 2.5 * lsb) == pytest.approx(2)
    assert measure.code_error_lsb(17, 6.25 + 2.5 * lsb) == pytest.approx(-1)
    assert measure.ideal_code(12.5 + 10.5 * measure.RANGES["b"]["lsb_ns"], "b") == 26


def test_decode_bits_least_significant_first():
    assert measure.decode_bits([1.2, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 129
    assert measure.decode_bits([0, 1.2, 0, 0, 0, 0, 0, 0], 1.2) == 2
    with pytest.raises(measure.MeasureError):
        measure.decode_bits([0.6, 0, 0, 0, 0, 0, 0, 0], 1.2)


def test_lsb_from_codes():
    assert measure.lsb_from_codes([6.25 + 0.1465, 18.5], [17, 142]) == pytest.approx(1000 * (18.5 - 6.3965) / 125)
    with pytest.raises(measure.MeasureError):
        measure.lsb_from_codes([7.0, 8.0], [30, 30])


def test_read_log_fails_on_a_failed_measure():
    good = "ramp1 = 6.5e-09\ncross1 = 4.5e-07 at= 4.5e-07\n"
    assert measure.read_log(good)["cross1"] == pytest.approx(4.5e-7)
    with pytest.raises(measure.MeasureError):
        measure.read_log(good + "Error: measure  cross2  when(WHEN) : out of interval\n")
    with pytest.raises(measure.MeasureError):
        measure.read_log(" meas tran cross2 when over=0 rise=1 failed!\n")


def _write_rundown(path, start_ns, restore_ns):
    time, values, clock = _staircase(0.25 / restore_ns, end=start_ns + restore_ns + 60.0)
    rows = ["time over clock"]
    for now, value, level in zip(time, values, clock):
        over = -0.25 if now < start_ns else -0.25 + (now - start_ns) * 0.25 / restore_ns + (value + 0.2 - (0.25 / restore_ns) * now)
        rows.append(f"{now * 1e-9:.6e} {over:.6e} {level:.3f}")
    path.write_text("\n".join(rows) + "\n")


def test_post_bin_from_a_run_folder(tmp_path, capsys):
    _write_rundown(tmp_path / "rundown1.txt", 200.0, 64 * 6.5)
    _write_rundown(tmp_path / "rundown2.txt", 200.0, 64 * 18.5)
    log = tmp_path / "run.log"
    log.write_text("ramp1 = 6.5e-09\nramp2 = 1.85e-08\nrundown1 = 2e-07\nrundown2 = 2e-07\nlogic_level = 1.2\n")
    assert post.main(["bin", "--log", str(log)]) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    assert figure == pytest.approx(97.66, abs=0.3)


def test_post_fails_on_a_missing_or_garbled_log(tmp_path):
    assert post.main(["bin", "--log", str(tmp_path / "absent.log")]) == 1
    garbled = tmp_path / "run.log"
    garbled.write_text("ramp1 = 6.5e-09\nramp2 = x\n")
    assert post.main(["bin", "--log", str(garbled)]) == 1


def _staircase(slope, period=6.25, kick=0.004, end=1200.0, step=0.05):
    """A ramp with a kickback spike after each clock edge, and the clock itself."""
    time, values, clock = [], [], []
    for index in range(int(end / step)):
        now = index * step
        phase = now % period
        time.append(now)
        values.append(-0.2 + slope * now + (kick if 0.0 < phase < 1.0 else 0.0))
        clock.append(1.2 if phase < period / 2 else 0.0)
    return time, values, clock


def test_crossing_at_edges_ignores_kickback():
    time, values, clock = _staircase(0.2e-3)
    assert measure.crossing_at_edges(time, values, clock, 0.6, 0.0, 0.0) == pytest.approx(1000.0, abs=0.5)
    assert measure.crossing_at_edges(time, values, clock, 0.6, -0.1, 0.0) == pytest.approx(500.0, abs=0.5)


def test_crossing_at_edges_sees_a_doubled_slope():
    time, values, clock = _staircase(0.4e-3)
    assert measure.crossing_at_edges(time, values, clock, 0.6, 0.0, 0.0) == pytest.approx(500.0, abs=0.5)


def test_crossing_at_edges_fails_without_a_crossing():
    time, values, clock = _staircase(0.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing_at_edges(time, values, clock, 0.6, 0.0, 0.0)


def test_read_columns_refuses_a_garbled_file():
    good = "time over clock\n0 -0.2 0\n1e-9 -0.1 1.2\n"
    assert measure.read_columns(good, ["over"])["over"] == [-0.2, -0.1]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(good, ["missing"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns("time over\n0 x\n1 2\n", ["over"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns("", ["over"])


CASES = Path(__file__).parent / "cases"


def test_post_conversion_prints_each_hit(capsys):
    assert post.main(["conversion", "--count", "3", "--range", "a", "--log", str(CASES / "conversion_range_a.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "hit 1: ramp 6.499 ns, code 17, ideal 18, error -1.05 LSB"
    assert lines[1] == "hit 2: ramp 12.554 ns, code 80, ideal 80, error -0.05 LSB"
    assert lines[2] == "hit 3: ramp 18.607 ns, code 142, ideal 142, error -0.04 LSB"
    figures = dict(line.split(" = ") for line in lines[3:])
    assert float(figures["error_lsb"]) == pytest.approx(1.047, abs=0.002)
    assert float(figures["lsb_ps"]) == pytest.approx(1000 * (18.607 - 6.4987) / 125, abs=0.05)


def test_post_conversion_fails_on_a_garbled_or_missing_bit(tmp_path):
    text = (CASES / "conversion_range_a.log").read_text()
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("code2_6             =  1.200000e+00", "code2_6             =  6.000000e-01"))
    assert post.main(["conversion", "--count", "3", "--log", str(garbled)]) == 1
    missing = tmp_path / "missing.log"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("code3_7")))
    assert post.main(["conversion", "--count", "3", "--log", str(missing)]) == 1


def test_hit_sees_the_range_and_a_low_valid():
    values = measure.read_log((CASES / "conversion_range_a.log").read_text())
    assert post.hit(values, 1, "a")["ideal"] == 18
    assert post.hit(values, 3, "a")["ideal"] == 142
    assert post.hit(values, 3, "b")["ideal"] == 47
    values["valid2"] = 0.0
    with pytest.raises(measure.MeasureError):
        post.hit(values, 2, "a")


def test_memory_shift_in_lsb_either_sign():
    gain = 64
    assert measure.memory_shift_lsb(6.5, gain * 6.5 + 40, 6.5, gain * 6.5 + 40 + 0.5 * measure.TCK_NS) == pytest.approx(0.5)
    assert measure.memory_shift_lsb(6.5, gain * 6.5 + 40, 6.5, gain * 6.5 + 40 - 0.5 * measure.TCK_NS) == pytest.approx(-0.5)
    assert measure.memory_shift_lsb(6.5, gain * 6.5, 6.6, gain * 6.6) == pytest.approx(0)
    assert measure.memory_shift_lsb(13.0, 32 * 13.0, 13.1, 32 * 13.1, "b") == pytest.approx(0)
    with pytest.raises(measure.MeasureError):
        measure.memory_shift_lsb(6.5, -1.0, 6.5, 400.0)


def test_mismatch_table_lists_failed_samples(tmp_path):
    from bustac import mismatch
    for number in (1, 2, 10):
        (tmp_path / f"tt_sample_{number}").mkdir()
    for number in (1, 10):
        (tmp_path / f"tt_sample_{number}" / "run.log").write_text((CASES / "conversion_range_a.log").read_text())
    (tmp_path / "tt_sample_2" / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 7.9e-06\n")
    output = tmp_path / "table.rst"
    assert mismatch.main([str(tmp_path), str(output), "--count", "3", "--range", "a"]) == 1
    text = output.read_text()
    assert text.startswith(".. generated by")
    assert ("3 mismatch samples at tt, extracted core with the bias tree, comparator and kit "
            "buffers from their schematics, 1 failed. Longest conversion 1257.1 ns.") in text
    assert "6.499 ns: code 17, ideal 18, error -1.05 LSB" in text
    assert "Timestep too small" in text
    assert text.index("\n1 ") < text.index("\n2 ") < text.index("\n10 ")
    assert mismatch.main([str(tmp_path / "absent"), str(output)]) == 1


def _write_history(folder, offsets_ns, widths_ns=(6.8, 6.8, 19.2, 6.8), slope=2e-4, late=False):
    """Four held levels, each restored in 64 widths plus its own offset at one slope, and the
    full-scale third one's rundown in the record."""
    held = [-slope * (64 * width + offset) for width, offset in zip(widths_ns, offsets_ns)]
    start = 100.0
    restore = -held[2] / slope
    finish = start + restore + (-20.0 if late else 20.0)
    rows = ["time over clock"]
    now = 0.0
    while now < finish + 100.0:
        running = start <= now <= finish
        over = held[2] + (now - start) * slope if running else held[2]
        clock = 1.2 if running and (now - start) % 6.25 < 3.125 else 0.0
        rows.append(f"{now * 1e-9:.9e} {over:.6e} {clock:.3f}")
        now += 0.25
    log = [f"width{index} = {width * 1e-9:.6e}" for index, width in enumerate(widths_ns, 1)]
    log += [f"held{index} = {level:.9e}" for index, level in enumerate(held, 1)]
    log += [f"rundown{index} = {start * 1e-9:.9e}" for index in range(1, 5)]
    log += [f"finish3 = {finish * 1e-9:.9e}", "logic_level = 1.2"]
    (folder / "rundown.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder / "run.log"


def _figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_history_in_lsb_after_an_idle_and_a_start(tmp_path, capsys):
    lsb = measure.TCK_NS
    log = _write_history(tmp_path, [40.0 + 0.3 * lsb, 40.0 + 1.0 * lsb, 40.0, 40.0])
    assert post.main(["history", "--log", str(log)]) == 0
    output = capsys.readouterr().out
    figures = _figures(output)
    assert figures["history_lsb"] == pytest.approx(1.0, abs=0.02)
    assert figures["startup_lsb"] == pytest.approx(0.3, abs=0.02)
    assert "after the long idle, against after the full-scale conversion: +1.000 LSB" in output


def test_history_keeps_the_sign_of_a_low_idle(tmp_path, capsys):
    log = _write_history(tmp_path, [40.0, 40.0 - 0.5 * measure.TCK_NS, 40.0, 40.0])
    assert post.main(["history", "--log", str(log)]) == 0
    output = capsys.readouterr().out
    assert "after the long idle, against after the full-scale conversion: -0.500 LSB" in output
    assert _figures(output)["history_lsb"] == pytest.approx(0.5, abs=0.02)


def test_history_fails_on_a_rundown_that_ends_early_a_missing_value_or_a_level_above_vref(tmp_path):
    log = _write_history(tmp_path, [40.0] * 4, late=True)
    assert post.main(["history", "--log", str(log)]) == 1
    log = _write_history(tmp_path, [40.0] * 4)
    text = log.read_text()
    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("held2")))
    assert post.main(["history", "--log", str(log)]) == 1
    log.write_text(text.replace("held4 = -", "held4 = "))
    assert post.main(["history", "--log", str(log)]) == 1


def test_held_restores_at_the_reference_slope():
    assert measure.held_restores_ns([-0.1, -0.2], -0.25, 1250.0) == pytest.approx([500.0, 1000.0])
    with pytest.raises(measure.MeasureError):
        measure.held_restores_ns([-0.1], 0.25, 1250.0)

"""Figures of a testbench run, printed as 'name = number' after ngspice has finished."""

import argparse
import os
import sys
from pathlib import Path

from . import measure


def _rundown(folder, name, values, level, start):
    columns = measure.read_columns((folder / name).read_text(errors="replace"), ["time", "over", "clock"])
    threshold = measure.need(values, "logic_level")[0] / 2
    return measure.crossing_at_edges(columns["time"], columns["over"], columns["clock"], threshold, level, start)


def bin_width(values, folder, count):
    ramps = measure.need(values, *(f"ramp{index}" for index in range(1, count + 1)))
    starts = measure.need(values, *(f"rundown{index}" for index in range(1, count + 1)))
    restores = [_rundown(folder, f"rundown{index}.txt", values, 0.0, start) - start
                for index, start in zip(range(1, count + 1), starts)]
    return {"lsb_ps": measure.bin_width_ps([ramp * 1e9 for ramp in ramps], [restore * 1e9 for restore in restores])}


def linearity(values, folder, count):
    ramps = [value * 1e9 for value in measure.need(values, *(f"ramp{index}" for index in range(1, count + 1)))]
    held = measure.need(values, *(f"held{index}" for index in range(1, count + 1)))
    start = measure.need(values, "rundown_start")[0]
    finish = _rundown(folder, "rundown.txt", values, 0.0, start)
    restores = [(finish - _rundown(folder, "rundown.txt", values, level, start)) * 1e9 for level in held]
    sampled = measure.need(values, *(f"sampled{index}" for index in range(1, count + 1)))
    steps, spread = measure.hold_steps_lsb(ramps, held, sampled)
    for ramp, before, level, step in zip(ramps, sampled, held, steps):
        print(f"ramp {ramp:.3f} ns: sampled {1e3 * before:.2f} mV, held {1e3 * level:.2f} mV, hold step {step:+.2f} LSB")
    return {"error_lsb": measure.held_error_lsb(ramps, held), "restore_error_lsb": measure.restore_error_lsb(ramps, restores),
            "hold_step_first_lsb": steps[0], "hold_step_last_lsb": steps[-1], "hold_step_spread_lsb": spread}


def hit(values, index, range_name):
    """Ramp time, code, ideal code and error of one conversion of a whole-circuit run."""
    supply = measure.need(values, "vdd_dig")[0]
    ramp = measure.need(values, f"ramp{index}")[0] * 1e9
    bits = measure.need(values, *(f"code{index}_{bit}" for bit in range(8)))
    if measure.need(values, f"valid{index}")[0] < 0.8 * supply:
        raise measure.MeasureError(f"conversion {index} ended with valid low")
    code = measure.decode_bits(bits, supply)
    return {"ramp_ns": ramp, "code": code, "ideal": measure.ideal_code(ramp, range_name),
            "error_lsb": measure.code_error_lsb(code, ramp, range_name)}


def describe(index, result):
    return (f"hit {index}: ramp {result['ramp_ns']:.3f} ns, code {result['code']}, "
            f"ideal {result['ideal']}, error {result['error_lsb']:+.2f} LSB")


def conversion(values, count, range_name):
    results = [hit(values, index, range_name) for index in range(1, count + 1)]
    for index, result in enumerate(results, 1):
        print(describe(index, result))
    times = [measure.need(values, f"time{index}")[0] * 1e9 for index in range(1, count + 1)]
    figures = {"time_ns": max(times),
               "lsb_ps": measure.lsb_from_codes([result["ramp_ns"] for result in results],
                                                [result["code"] for result in results]),
               "error_lsb": max(abs(result["error_lsb"]) for result in results)}
    if "supply_charge" in values:
        window = measure.need(values, "power_window")[0]
        figures["power_uw"] = 1e6 * measure.need(values, "vdd")[0] * values["supply_charge"] / window
    return figures


def vref_memory(values, folder):
    """Restore offsets of four range A hits: short, short, full scale, short."""
    results = [hit(values, index, "a") for index in range(1, 5)]
    for index, result in enumerate(results, 1):
        print(describe(index, result))
    widths = [value * 1e9 for value in measure.need(values, "width1", "width2", "width3", "width4")]
    starts = measure.need(values, "rundown1", "rundown2", "rundown3", "rundown4")
    restores = [(_rundown(folder, "rundown.txt", values, 0.0, start) - start) * 1e9 for start in starts]
    shift = measure.memory_shift_lsb(widths[1], restores[1], widths[3], restores[3])
    startup = measure.memory_shift_lsb(widths[1], restores[1], widths[0], restores[0])
    print(f"restore offset after a full-scale hit against a short one: {shift:+.3f} LSB")
    print(f"restore offset of the first hit against a later one: {startup:+.3f} LSB")
    return {"shift_lsb": abs(shift), "startup_lsb": abs(startup),
            "error_lsb": max(abs(result["error_lsb"]) for result in results)}


def history(values, folder):
    """Restore offsets of one short ramp after the operating point and after a long idle, each against
    the same ramp after a full-scale conversion, from the held levels that each restore runs from."""
    names = range(1, 5)
    widths = [value * 1e9 for value in measure.need(values, *(f"width{index}" for index in names))]
    held = measure.need(values, *(f"held{index}" for index in names))
    start, finish = measure.need(values, "rundown3", "finish3")
    columns = measure.read_columns((folder / "rundown.txt").read_text(errors="replace"), ["time", "over", "clock"])
    threshold = measure.need(values, "logic_level")[0] / 2
    crossing = measure.crossing_at_edges(columns["time"], columns["over"], columns["clock"], threshold, 0.0, start)
    if crossing > finish:
        raise measure.MeasureError("the full-scale conversion did not reach vref before its rundown ended")
    restores = measure.held_restores_ns(held, held[2], (crossing - start) * 1e9)
    shifts = [measure.memory_shift_lsb(widths[3], restores[3], width, restore) for width, restore in zip(widths, restores)]
    for label, shift in zip(["operating point", "long idle"], shifts):
        print(f"after the {label}, against after the full-scale conversion: {shift:+.3f} LSB")
    return {"history_lsb": abs(shifts[1]), "startup_lsb": abs(shifts[0])}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bin", "linearity", "conversion", "vref_memory", "history"])
    parser.add_argument("--count", type=int, default=2)
    parser.add_argument("--range", dest="range_name", choices=["a", "b"], default="a")
    parser.add_argument("--log", type=Path)
    options = parser.parse_args(arguments)
    log = options.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    folder = log.parent
    try:
        values = measure.read_log(log.read_text(errors="replace"))
        if options.bench == "bin":
            figures = bin_width(values, folder, options.count)
        elif options.bench == "linearity":
            figures = linearity(values, folder, options.count)
        elif options.bench == "vref_memory":
            figures = vref_memory(values, folder)
        elif options.bench == "history":
            figures = history(values, folder)
        else:
            figures = conversion(values, options.count, options.range_name)
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

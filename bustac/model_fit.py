"""Parameters of the real-number model from block runs, and the model's figures against the transistors."""

import math
import subprocess
from pathlib import Path

from . import linearity, measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = "model_histogram"
SOURCES = ["benches/model_histogram.sv", "rtl/bustac_ctrl.sv", "model/bustac_model.sv"]

# a range narrower than this has lost most of its gain, and its DNL and INL mean nothing
LEAST_CODES = 100
WINDOW_NS = {"a": 2 * measure.TCK_NS, "b": 4 * measure.TCK_NS}


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def ratio(name, numerator, denominator):
    """A ratio of two measured quantities, both of which must be positive."""
    return _positive(f"{name} numerator", numerator) / _positive(f"{name} denominator", denominator)


def curvature(ramp_ns, restore_ns):
    """Slope, curvature per ns, intercept and largest residual of restore = c + s T (1 + a T).

    A least-squares parabola is fitted, and its quadratic term is divided by its linear term, so the
    curvature is relative to the slope and does not depend on the restore's absolute gain.
    """
    if len(ramp_ns) != len(restore_ns) or len(ramp_ns) < 4:
        raise MeasureError("a curvature needs four or more ramps with a restore time each")
    for value in (*ramp_ns, *restore_ns):
        if not math.isfinite(value):
            raise MeasureError(f"a ramp or restore time is not a number: {value!r}")
    if len(set(ramp_ns)) < 3:
        raise MeasureError("a curvature needs three or more distinct ramp times")

    # centred abscissa keeps the normal equations well conditioned
    centre = sum(ramp_ns) / len(ramp_ns)
    x = [value - centre for value in ramp_ns]
    sums = [sum(value ** power for value in x) for power in range(5)]
    moments = [sum(y * value ** power for value, y in zip(x, restore_ns)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    c0, c1, c2 = _solve(matrix, moments)

    # back to restore = c + s T + q T^2 in the ramp time itself
    quadratic = c2
    linear = c1 - 2 * c2 * centre
    constant = c0 - c1 * centre + c2 * centre ** 2
    if linear <= 0:
        raise MeasureError("the restore time must grow with the ramp")
    worst = max(abs(y - (constant + linear * t + quadratic * t * t)) for t, y in zip(ramp_ns, restore_ns))
    return linear, quadratic / linear, constant, worst


def _solve(matrix, vector):
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def level_restores(columns, levels, threshold, start):
    """Restore time of each held level in one rundown, counted from the highest level's crossing.

    Each level is crossed where v0 - vref, read at the comparator's clock edges, first reaches it.
    The rundown need not reach vref, because the common end of every restore drops out of the fit.
    """
    if len(levels) < 2:
        raise MeasureError("a rundown needs two or more levels")
    crossings = [measure.crossing_at_edges(columns["time"], columns["over"], columns["clock"], threshold, level, start)
                 for level in levels]
    top = max(range(len(levels)), key=lambda index: levels[index])
    return [(crossings[top] - crossing) * 1e9 for crossing in crossings]


def parameters(values, rundown_columns):
    """The model's parameters from the values of the block runs and the curvature rundown.

    The operating points hold v0 at the middle of the held levels, where the ramp time is T_mid, so
    their current ratio is the local gain there. The model's equation takes r_C r_I as the gain at
    T = 0 and grows it by 1 + 2 a T, so each current ratio is divided by 1 + 2 a T_mid. The bow follows
    the swing, so the model bends range B by a r_I,B / r_I,A per ns, and its half current reaches the
    middle level in twice the time, which leaves the same divisor in both ranges.
    """
    count = int(measure.need(values, "ramps")[0])
    ramps = [value * 1e9 for value in measure.need(values, *(f"ramp{index}" for index in range(1, count + 1)))]
    held = measure.need(values, *(f"held{index}" for index in range(1, count + 1)))
    start, level = measure.need(values, "rundown_start", "logic_level")
    restores = level_restores(rundown_columns, held, level / 2, start)
    slope, bend, _, worst = curvature(ramps, restores)

    fast_a, slow_a, fast_b, slow_b = measure.need(values, "fast_a", "slow_a", "fast_b", "slow_b")
    hold_cap, feedback_cap = measure.need(values, "hold_cap", "feedback_cap")
    offset = measure.need(values, "offset")[0]
    if not math.isfinite(offset) or abs(offset) > 0.05:
        raise MeasureError(f"the comparator trip of {offset} V is outside the 50 mV that the rundown could hold")
    mid_a = ratio("r_I in range A", fast_a, slow_a)
    mid_b = ratio("r_I in range B", fast_b, slow_b)
    middle = (ramps[0] + ramps[-1]) / 2
    if not 0.5 < 1 + 2 * bend * middle < 2:
        raise MeasureError(f"the curvature {bend:.3g} per ns bends the gain at {middle:.3g} ns by more than 2 times")
    return {
        "CURRENT_RATIO_A": mid_a / (1 + 2 * bend * middle),
        "CURRENT_RATIO_B": mid_b / (1 + 2 * bend * middle),
        "CAP_RATIO": ratio("r_C", hold_cap, feedback_cap),
        "CURVATURE": bend,
        "OFFSET": offset,
        "SLOW_CURRENT": _positive("I_S", slow_a),
        "HOLD_CAP": _positive("capacitance on v0", hold_cap),
    }, {"restore_slope": slope, "fit_residual_ns": worst, "ratio_mid_a": mid_a, "ratio_mid_b": mid_b,
        "middle_ns": middle, "transistor_bin_ps": measure.bin_width_ps([ramps[0], ramps[-1]], [restores[0], restores[-1]])}


def iverilog_options(params, top=TOP):
    """-P options that set the top's parameters, with full precision."""
    return [f"-P{top}.{name}={value!r}" for name, value in params.items()]


def _run(command, folder, what):
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "error" in output.lower():
        raise MeasureError(f"{command[0]} failed on {what}: {output.strip()[-500:]}")


def histogram(folder, params, range_name, hits, seed=1, simulator="verilator"):
    """Code counts of the model and the logic for one stratified arrival per slot of the arm period.

    The testbench runs under Verilator, which takes about a tenth of Icarus's time for the 65,536
    conversions of a range; tests/test_model_floor.py holds the two simulators to the same counts.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"histogram_{range_name}.txt"
    values = {**params, "RANGE_B": int(range_name == "b"), "HITS": hits, "SEED": seed}
    sources = [str(ROOT / name) for name in SOURCES]
    if simulator == "icarus":
        binary = folder / f"histogram_{range_name}.vvp"
        _run(["iverilog", "-g2012", "-o", str(binary), *iverilog_options(values), *sources], folder,
             f"range {range_name}")
    elif simulator == "verilator":
        build = folder / f"verilated_{range_name}"
        binary = build / f"V{TOP}"
        _run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", TOP,
              "-Mdir", str(build), *(f"-G{name}={value!r}" for name, value in values.items()), *sources], folder,
             f"range {range_name}")
    else:
        raise MeasureError(f"unknown simulator {simulator!r}")
    _run(["vvp", "-n", str(binary), f"+histogram={path}"] if simulator == "icarus"
         else [str(binary), f"+histogram={path}"], folder, f"range {range_name}")
    return linearity.read_histogram(path.read_text())


def code_range(counts):
    """First and last code that the arrivals cover in whole: the occupied span less its two end codes.

    The end codes of the span are covered only in part, wherever the gain and the offset place them,
    and the saturation code is no part of a range.
    """
    occupied = [code for code, count in counts.items() if count > 0 and code != linearity.SATURATED]
    if not occupied:
        raise MeasureError("no arrival gave a valid code")
    first, last = min(occupied) + 1, max(occupied) - 1
    if last - first + 1 < LEAST_CODES:
        raise MeasureError(f"the arrivals cover codes {first} to {last} in whole, fewer than {LEAST_CODES}")
    return first, last


def mean_bin_ps(counts, first, last, window_ns, hits):
    """Mean bin width of codes first to last, from the share of stratified arrivals that they hold."""
    inside = sum(counts.get(code, 0) for code in range(first, last + 1))
    if hits <= 0 or inside == 0:
        raise MeasureError(f"no arrival fell in the codes {first} to {last}")
    return 1000 * window_ns * inside / hits / (last - first + 1)


def bin_error_pct(model_ps, transistor_ps):
    _positive("model bin width", model_ps)
    return 100 * abs(model_ps - transistor_ps) / _positive("transistor bin width", transistor_ps)

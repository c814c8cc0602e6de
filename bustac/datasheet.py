"""The datasheet's characteristics table and plots, from the run copied into doc/results by make results."""

import argparse
import re
import sys
from pathlib import Path

from . import linearity, model_fit, results
from .measure import MeasureError

CORNERS = results.CORNERS
TCK_NS = 6.25
WINDOWS = {"a": (6.25, TCK_NS / 64), "b": (12.5, TCK_NS / 32)}
# HIT_DELAY of model/bustac_model.sv, which the model testbench leaves at its default
MODEL_HIT_DELAY_NS = 0.45
NOISE_PARTS = ["fast", "slow", "integrator", "comparator", "ktc", "reset", "vref"]
HEADER = ".. written by make datasheet from the run in doc/results, do not edit\n"

# rows of the characteristics table: row name, parameter, conditions
PARAMETERS = [
    ("bin_width_a", "Bin width, range A", "10 mismatch samples at each corner"),
    ("bin_width_b", "Bin width, range B", ""),
    ("conversion_lsb", "Bin width from the codes of three hits", "range A, whole circuit"),
    ("conversion_error_corners", "Code error against the ideal code", "three hits, range A, whole circuit"),
    ("ramp_nonlinearity", "Sampled-ramp nonlinearity", "16 stop times, range A"),
    ("dnl_a", "DNL, range A", "65,536 stratified arrivals"),
    ("inl_a", "INL, range A, untrimmed", "65,536 stratified arrivals"),
    ("inl_b", "INL, range B, untrimmed", "65,536 stratified arrivals"),
    ("model_agreement", "Model bin width against the transistors", "range A"),
    ("conversion_time_a", "Conversion time at full scale, range A", "hit to valid code"),
    ("conversion_time_b", "Conversion time at full scale, range B", "hit to valid code"),
    ("analog_power", "Analog supply power", "mean over a full-scale conversion"),
    ("noise", "Single-shot noise (estimate from .noise)", "rms, without quantization"),
    ("vref_memory", "Restore offset after a full-scale hit", "shortest hit"),
    ("startup_time", "Start-up time", "supply ramp to settled bias, rst_n held low"),
    ("tac_stability", "Integrator loop phase margin", "track, hold and reset states"),
    ("boost_stability", "Cascode boost loop phase margin", "track, hold and reset states"),
    ("source_headroom", "Least source saturation margin", "ramp and rundown"),
    ("integrator_headroom", "Least integrator saturation margin", "ramp, hold and rundown"),
    ("history_shift", "Restore offset after a long idle", "against the same ramp after a full-scale conversion"),
]


class DatasheetError(Exception):
    pass


def figure_text(number):
    return f"{number:.4g}"


def characteristics(rows, values, sources, label):
    """A list-table of min, typical and max over the corners, each row with its source."""
    lines = [HEADER, f"Figures from {label}.", "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 30 22 9 9 9 8 13", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Source"]
    for name, parameter, condition in PARAMETERS:
        if name not in rows:
            raise DatasheetError(f"the configurations have no row {name}")
        row = rows[name]
        found = values.get(name, {})
        judged = [corner for corner in row.get("corners", CORNERS) if found.get(corner)]
        if not judged:
            continue
        numbers = [figure for corner in judged for figure, _, _ in found[corner]]
        typical = [figure for figure, _, _ in found.get("tt", [])]
        netlists = {source for corner in judged for _, source, _ in found[corner]}
        bench = str(row.get("figure", "")).split(".")[0]
        if sources.get(bench) == results.MODEL:
            source = "model"
        elif "extracted" in netlists:
            source = "extracted core"
        else:
            source = sources.get(bench, "schematic")
        typ = figure_text(sum(typical) / len(typical)) if typical else ""
        if len(judged) == 1 and len(numbers) == 1:
            low = high = ""
            typ = figure_text(numbers[0])
            condition = ", ".join(part for part in (condition, f"{judged[0]} only") if part)
        else:
            low, high = figure_text(min(numbers)), figure_text(max(numbers))
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {low}", f"     - {typ}", f"     - {high}",
                  f"     - {row.get('unit', '')}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def read_figures(text):
    """Lines of 'name = number' from a testbench log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def transfer(counts, range_name):
    """Code edges in ns of arrival from the code density of stratified arrivals over one arm period.

    The arrivals fill T from Tmin + d to Tmin + d + one arm period, with d the model's hit delay, so the
    period is spread over the valid codes in proportion to their counts.
    """
    start = WINDOWS[range_name][0]
    codes = sorted(code for code, count in counts.items() if count > 0 and code != linearity.SATURATED)
    total = sum(counts[code] for code in codes)
    if total == 0:
        raise DatasheetError("no arrival gave a valid code")
    span = (2 if range_name == "a" else 4) * TCK_NS
    edges = [start + MODEL_HIT_DELAY_NS]
    for code in codes:
        edges.append(edges[-1] + span * counts[code] / total)
    return codes, edges


def histogram_range(folder, range_name):
    counts = linearity.read_histogram((folder / f"histogram_{range_name}.txt").read_text())
    first, last = model_fit.code_range(counts)
    return counts, first, last


CAPTIONS = {
    "transfer": "Code against the arrival time T at tt, from the code density of the model fitted at tt, with "
                "the whole-circuit conversions (extracted core) as points.",
    "linearity": "DNL and INL of range A at each corner, model fitted at that corner.",
    "bin_width": "Bin width of range A over 10 mismatch samples and of range B at each corner, extracted core; "
                 "the dashed lines are the limits.",
    "noise": "Noise contributions at each corner, referred to the arrival time, schematic, estimates from "
             ".noise.",
}


def figures(label, folder):
    """One figure directive with its caption for each plot, naming the run; the datasheet includes them from
    its own folder, so the paths start with the plots' folder."""
    texts = {}
    for name, caption in CAPTIONS.items():
        texts[name] = f"{HEADER}\n.. figure:: {folder}/{name}.png\n\n   {caption} From {label}\n"
    return texts


def plots(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    out.mkdir(parents=True, exist_ok=True)
    model = data / "model"

    # transfer curves at typical
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    for axis, range_name in zip(axes, "ab"):
        counts, _, _ = histogram_range(model / "tt", range_name)
        codes, edges = transfer(counts, range_name)
        axis.step(edges[:-1], codes, where="post", linewidth=0.8)
        hits = data / f"{'conversion' if range_name == 'a' else 'conversion_b'}_tt.log"
        if hits.is_file():
            points = re.findall(r"ramp ([\d.]+) ns, code (\d+)", hits.read_text())
            if points:
                axis.plot([float(ramp) for ramp, _ in points], [int(code) for _, code in points], "o",
                          markersize=3, label="whole circuit")
                axis.legend(loc="upper left")
        axis.set_xlabel("arrival to stop edge T (ns)")
        axis.set_ylabel("code")
        axis.set_title(f"range {range_name.upper()}, model at tt")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")
    plt.close(figure)

    # dnl and inl of range A at each corner
    figure, axes = plt.subplots(2, 1, figsize=(7, 3.6), sharex=True)
    for corner in CORNERS:
        counts, first, last = histogram_range(model / corner, "a")
        result = linearity.linearity(counts, first, last)
        codes = range(first, last + 1)
        axes[0].plot(codes, result["dnl"], linewidth=0.8, label=corner)
        axes[1].plot(codes, result["inl"], linewidth=0.8, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code, range A")
    axes[0].legend(ncol=3, loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity.png")
    plt.close(figure)

    # bin width over corners and mismatch
    values = results.read_values((data / "bustac.values.csv").read_text())
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6))
    for axis, (row, low, high) in zip(axes, [("bin_width_a", 89.88, 105.47), ("bin_width_b", 179.69, 210.92)]):
        for position, corner in enumerate(CORNERS):
            numbers = [figure for figure, _, _ in values.get(row, {}).get(corner, [])]
            axis.plot([position] * len(numbers), numbers, "o", markersize=3, alpha=0.7)
        axis.axhline(low, color="grey", linewidth=0.8, linestyle="--")
        axis.axhline(high, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylabel("bin width (ps)")
        axis.set_title(row.replace("_", " "))
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "bin_width.png")
    plt.close(figure)

    # noise breakdown
    figure, axis = plt.subplots(figsize=(7, 2.6))
    width = 0.25
    for position, corner in enumerate(CORNERS):
        found = read_figures((data / f"noise_{corner}.log").read_text())
        missing = [part for part in NOISE_PARTS if f"{part}_ps" not in found]
        if missing:
            raise DatasheetError(f"noise_{corner}.log lacks {', '.join(missing)}")
        axis.bar([index + (position - 1) * width for index in range(len(NOISE_PARTS))],
                 [found[f"{part}_ps"] for part in NOISE_PARTS], width, label=f"{corner}, total {found['jitter_ps']:.1f} ps")
    axis.set_xticks(range(len(NOISE_PARTS)), NOISE_PARTS)
    axis.set_ylabel("rms (ps), estimate")
    axis.legend(loc="upper center", fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out / "noise.png")
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path, default=Path("doc/results"))
    parser.add_argument("--config", nargs="+", default=["signoff/bustac.toml", "signoff/core.toml"])
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    parser.add_argument("--check", action="store_true", help="fail if the table differs, and write nothing")
    parser.add_argument("--no-plots", action="store_true")
    options = parser.parse_args(arguments)
    try:
        values = {}
        for path in sorted(options.data.glob("*.values.csv")):
            for row, corners in results.read_values(path.read_text()).items():
                values.setdefault(row, {}).update(corners)
        label = (options.data / "run.txt").read_text().strip()
        if not label:
            raise DatasheetError("doc/results/run.txt names no run")
        table = characteristics(results.read_rows(options.config), values, results.bench_sources(options.config),
                                label)
        target = options.out / "characteristics.rst"
        if options.check:
            written = {target: table}
            written.update({options.out / f"{name}.rst": text
                            for name, text in figures(label, options.out.name).items()})
            for path, text in written.items():
                if not path.is_file() or path.read_text() != text:
                    raise DatasheetError(f"{path} differs from the run in {options.data}")
            return 0
        options.out.mkdir(parents=True, exist_ok=True)
        target.write_text(table)
        for name, text in figures(label, options.out.name).items():
            (options.out / f"{name}.rst").write_text(text)
        if not options.no_plots:
            plots(options.data, options.out)
    except (OSError, DatasheetError, MeasureError, results.ResultsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

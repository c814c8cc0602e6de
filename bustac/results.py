"""The README's results table, written from the values.csv of a named signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results: written by make results, do not edit -->"
END = "<!-- end of results -->"
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}
MODEL = "model, fitted to block runs of the extracted core"
DRAWN = re.compile(r"^x\S*\s.*\s(bustac|bustac_block|core)\s*$", re.I | re.M)


class ResultsError(Exception):
    pass


def read_rows(configs):
    """Every [[spec]] row of the configurations and the files they include, in order."""
    rows = {}
    for config in configs:
        path = Path(config)
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            for row in read_rows([name]).values():
                rows.setdefault(row["name"], row)
        for row in data.get("spec", []):
            rows.setdefault(row["name"], row)
    return rows


def deck_text(path, seen=None):
    """A deck with the project's files that it includes."""
    seen = set() if seen is None else seen
    if path in seen or not Path(path).is_file():
        return ""
    seen.add(path)
    text = Path(path).read_text(errors="replace")
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        text += deck_text(name.strip("'\""), seen)
    return text


def bench_sources(configs):
    """For each testbench, whether it simulates the drawn core, its schematic leaves, the routed logic or RTL."""
    sources = {}
    for config in configs:
        for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
            if "deck" in bench:
                drawn = DRAWN.search(deck_text(bench["deck"]))
                sources[bench["name"]] = "extracted core" if drawn else "schematic"
            elif bench["name"] == "model":
                sources[bench["name"]] = MODEL
            elif bench["name"] == "flow":
                sources[bench["name"]] = "routed logic, worse of the kit's slow and fast corners"
            elif "no_corners" in bench:
                sources[bench["name"]] = "RTL"
            else:
                sources[bench["name"]] = "schematic"
    return sources


def read_values(text):
    """Values by row and corner, with the netlist each came from."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"not a signoff values.csv: header {header}")
    values = {}
    for number, line in enumerate(reader, start=2):
        if len(line) != 5:
            raise ResultsError(f"line {number} has {len(line)} fields")
        row, where, value, unit, netlist = line
        corner = where.split(",")[0].split()[0] if where.strip() else ""
        try:
            figure = float(value)
        except ValueError as error:
            raise ResultsError(f"line {number}: {value!r} is no number") from error
        if netlist not in SOURCES:
            raise ResultsError(f"line {number}: unknown netlist {netlist!r}")
        values.setdefault(row, {}).setdefault(corner, []).append((figure, SOURCES[netlist], "sample" in where))
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    else:
        text = "recorded"
    return text.strip() + (", stretch" if row.get("stretch") else "")


def cell_text(found):
    if not found:
        return "not run"
    numbers = [figure for figure, _, _ in found]
    sampled = any(sample for _, _, sample in found)
    if len(numbers) == 1:
        text = f"{numbers[0]:.4g}"
    else:
        text = f"{min(numbers):.4g} to {max(numbers):.4g}"
    return text + (f" ({len(numbers)} samples)" if sampled else "")


def verdict(row, numbers):
    if not numbers:
        return "not run"
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "met" if all(low <= number <= high for number in numbers) else "missed"


def pending_rows(text):
    found = set()
    for line in text.splitlines():
        match = re.match(r"\s*[\w*-]+:spec:(\w+)", line)
        if match:
            found.add(match[1])
    return found


def table(rows, values, pending, label, bench_source=None):
    lines = [f"Written from the values.csv of {label}.", "",
             "| row | limit | " + " | ".join(CORNERS) + " | source | state |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for name, row in rows.items():
        found = values.get(name, {})
        corners = row.get("corners", CORNERS)
        cells = [cell_text(found.get(corner)) if corner in corners else "not judged" for corner in CORNERS]
        netlists = {source for entries in found.values() for _, source, _ in entries}
        bench = str(row.get("figure", "")).split(".")[0]
        if not netlists:
            sources = ["none"]
        elif (bench_source or {}).get(bench) == MODEL:
            sources = [MODEL]
        elif "extracted" in netlists:
            sources = ["extracted"]
        else:
            sources = [(bench_source or {}).get(bench, "schematic")]
        state = verdict(row, [figure for corner in corners for figure, _, _ in found.get(corner, [])])
        if name in pending:
            state += ", listed as pending"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {', '.join(sources)} | {state} |")
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the README needs exactly one results section between its markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", required=True, type=Path, help="values.csv of each configuration")
    parser.add_argument("--config", nargs="+", required=True, help="the configurations whose rows are shown")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--label", type=Path, required=True, help="a file that names the run")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--check", action="store_true", help="fail if the README differs, and write nothing")
    options = parser.parse_args(arguments)
    try:
        values = {}
        for path in options.values:
            for row, corners in read_values(path.read_text()).items():
                values.setdefault(row, {}).update(corners)
        label = options.label.read_text().strip()
        if not label:
            raise ResultsError(f"{options.label} names no run")
        section = table(read_rows(options.config), values, pending_rows(options.pending.read_text()), label,
                        bench_sources(options.config))
        text = options.readme.read_text()
        written = replace_section(text, section)
    except (OSError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.check:
        if written != text:
            print(f"error: {options.readme} differs from its results table", file=sys.stderr)
            return 1
        return 0
    options.readme.write_text(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())

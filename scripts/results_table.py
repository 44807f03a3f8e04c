#!/usr/bin/env python3
"""Write the results table of README.md from a signoff run's values.csv.

The table sits between the markers <!-- results --> and <!-- /results -->
in README.md and is replaced whole.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_low")
SOURCES = {"schematic": "schematic", "configured": "schematic", "layout": "extracted layout"}


def rows(config):
    found = []
    for path in (config.parent / "cicrx.limits.toml", config):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part) or "reported"
    return text + " (stretch)" * bool(row.get("stretch") and (parts[0] or parts[1]))


def number(value):
    return f"{value:.4g}"


def cells(row, values):
    """One text a corner; sampled rows give their statistic in the tt column."""
    mine = [(where, float(value)) for name, where, value, *_ in values if name == row["name"]]
    if not mine:
        return ["not measured"] + [""] * (len(CORNERS) - 1)
    if row.get("samples"):
        numbers = [value for where, value in mine if "sample" in where]
        if not numbers:
            return ["not measured"] + [""] * (len(CORNERS) - 1)
        if row.get("statistic"):
            where, value = next((where, value) for where, value in mine if row["statistic"] in where)
            text = f"{number(value)} ({where.split(', ', 1)[1]})"
        else:
            worst = min(numbers) if "min" in row and "max" not in row else max(numbers)
            text = f"{number(worst)} (worst of {len(numbers)} samples)"
        return [text] + [""] * (len(CORNERS) - 1)
    texts = []
    for corner in CORNERS:
        here = [(where.split()[1:], value) for where, value in mine if where.split()[0] == corner]
        texts.append(", ".join(number(value) + f" ({' '.join(changes)})" * bool(changes) for changes, value in here))
    return texts


def drawn(cells_spice):
    """Source text from the header lines that signoff writes over each cell of a run."""
    found = sorted(set(re.findall(r"^\* (\w+), extracted by Magic$", Path(cells_spice).read_text(), re.M)))
    if not found:
        return "schematic"
    return "extracted " + " and ".join(found) + ", other blocks schematic"


def bench_sources(spec_dir):
    """Per bench, what its first run simulated; a bench without cells.spice is left out."""
    found = {}
    for cells_spice in sorted(Path(spec_dir).glob("*/*/cells.spice")):
        found.setdefault(cells_spice.parts[-3], drawn(cells_spice))
    return found


def table(config, values_csv):
    with open(values_csv) as stream:
        values = [line for line in csv.reader(stream)][1:]
    sources = {line[0]: SOURCES.get(line[4], line[4]) for line in values if len(line) > 4}
    by_bench = bench_sources(Path(values_csv).parent)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(config):
        source = sources.get(row["name"], "")
        if row["name"].startswith("logic_") and source:
            source = "RTL in Icarus"
        elif source:
            source = by_bench.get(row["figure"].split(".")[0], source)
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells(row, values)) + f" | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/cicrx.toml")
    parser.add_argument("--values", default="build/signoff/cicrx/spec/values.csv")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    text = readme.read_text()
    if not re.search(r"<!-- results -->.*<!-- /results -->", text, re.S):
        print("results_table: error: README.md has no results markers", file=sys.stderr)
        return 1
    try:
        body = table(Path(args.config), args.values)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    readme.write_text(re.sub(r"<!-- results -->.*<!-- /results -->", lambda _: f"<!-- results -->\n{body}\n<!-- /results -->", text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main())

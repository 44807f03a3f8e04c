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
MACROS = ("cicrx", "cicrx_open")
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
    headers = re.findall(r"^\* (\w+)(, extracted by Magic)?$", Path(cells_spice).read_text(), re.M)
    found = sorted({cell for cell, extracted in headers if extracted})
    if not found:
        return "schematic"
    macros = [cell for cell in found if cell in MACROS]
    if macros and len(found) == len({cell for cell, _ in headers}):
        return "extracted macro " + " and ".join(macros)
    if len(found) == len({cell for cell, _ in headers}):
        return "extracted"
    return "extracted " + " and ".join(found) + ", other blocks schematic"


def bench_sources(spec_dir):
    """Per bench, what its first run simulated; a bench without cells.spice is left out."""
    found = {}
    for cells_spice in sorted(Path(spec_dir).glob("*/*/cells.spice")):
        found.setdefault(cells_spice.parts[-3], drawn(cells_spice))
    return found


def source(row, sources, by_bench):
    """What a row's figure comes from: the logic's own tools, the model, or the bench's netlist."""
    bench = row["figure"].split(".")[0]
    found = sources.get(row["name"], "")
    if not found:
        return ""
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed logic, slow and fast Liberty"
    found = by_bench.get(bench, found)
    return f"model, from blocks: {found}" if bench == "model" else found


def table(config, values_csv):
    with open(values_csv) as stream:
        values = [line for line in csv.reader(stream)][1:]
    sources = {line[0]: SOURCES.get(line[4], line[4]) for line in values if len(line) > 4}
    by_bench = bench_sources(Path(values_csv).parent)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(config):
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells(row, values))
                     + f" | {source(row, sources, by_bench)} |")
    return "\n".join(lines)


# datasheet rows: (row, parameter, conditions)
CHARACTERISTICS = (
    ("transimpedance", "Transimpedance at 1 MHz", "C0 17.5 pF, 1 pF load"),
    ("bandwidth", "-3 dB bandwidth", "C0 17.5 pF, 1 pF load"),
    ("peaking", "Peaking", "C0 17.5 pF, 1 pF load"),
    ("phase_margin", "Loop phase margin, switch closed", ""),
    ("phase_margin_open", "Loop phase margin, switch open", ""),
    ("noise", "Input current noise at 8 MHz", "estimate from .noise"),
    ("recovery", "Output error 300 ns after the burst", "two 8 MHz cycles, 0 to 5 V"),
    ("input_low", "Lowest tia_in during a frame", ""),
    ("input_high", "Highest tia_in during a frame", ""),
    ("cal_cycles", "Calibration time", "clk 10 MHz"),
    ("cal_residual_corners", "Output offset after calibration", "nominal devices"),
    ("power", "Power", "one frame at mid-code"),
    ("switch_ron", "Ron(s1) + Ron(s2)", "gates at vdd5"),
    ("switch_capacitance", "Switch capacitance at tia_in", "closed"),
    ("shifter_delay", "rx_gate to g_s1 delay", ""),
    ("shifter_charge", "vdd5 charge a transition", ""),
    ("dac_output_capacitance", "DAC output capacitance", "mid-code"),
    ("model_bandwidth", "Model bandwidth error", "against the ac testbench"),
    ("model_boundary", "Model boundary error", "fat 2 to 20 mm"),
)


def characteristics(config, values_csv, corners=CORNERS):
    """Minimum, typical (tt) and maximum over the corners of each datasheet row, as an RST list-table."""
    with open(values_csv) as stream:
        values = [line for line in csv.reader(stream)][1:]
    sources = {line[0]: SOURCES.get(line[4], line[4]) for line in values if len(line) > 4}
    by_bench = bench_sources(Path(values_csv).parent)
    known = {row["name"]: row for row in rows(config)}
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source")
    table_rows = [header]
    for name, parameter, conditions in CHARACTERISTICS:
        row = known[name]
        found = {where: float(value) for row_name, where, value, *_ in values
                 if row_name == name and where in corners}
        if not found:
            raise ValueError(f"no value of {name} at the corners")
        table_rows.append((parameter, conditions, number(min(found.values())),
                           number(found["tt"]) if "tt" in found else "", number(max(found.values())),
                           row.get("unit", ""), limit(row), source(row, sources, by_bench)))
    for cells in table_rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or ".."))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/cicrx.toml")
    parser.add_argument("--values", default="build/signoff/cicrx/spec/values.csv")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", help="also write the electrical characteristics into this RST file")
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
    if args.datasheet:
        sheet = Path(args.datasheet)
        text = sheet.read_text()
        marked = re.compile(r"^\.\. begin characteristics\n.*?^\.\. end characteristics$", re.S | re.M)
        if not marked.search(text):
            print(f"results_table: error: {sheet} has no characteristics markers", file=sys.stderr)
            return 1
        try:
            body = characteristics(Path(args.config), args.values)
        except (OSError, KeyError, ValueError) as error:
            print(f"results_table: error: {error}", file=sys.stderr)
            return 1
        block = "\n".join([".. begin characteristics", ""] + body + ["", ".. end characteristics"])
        sheet.write_text(marked.sub(lambda _: block, text, count=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

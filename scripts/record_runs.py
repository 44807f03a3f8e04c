#!/usr/bin/env python3
"""Record the tables of signoff sim runs in a section of doc/verification.rst.

The section sits between the comment lines `.. begin NAME` and `.. end NAME`
and is replaced whole by the command that made the runs and their tables, as
signoff wrote them in each run's spec/table.md.
"""

import argparse
import re
import sys
from pathlib import Path

# the least and greatest of a run at one condition repeat its worst
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


def parse_table(text):
    """Rows of a Markdown pipe table, header first."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise ValueError("no table")
    rows = []
    for line in lines[:1] + lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"not a table row: {line}")
        cells = re.split(r"(?<!\\)\|", line[1:-1])
        rows.append([cell.strip().replace("\\|", "|") for cell in cells])
    if any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("rows of unequal length")
    if len(rows) < 2:
        raise ValueError("table without rows")
    return rows


def columns(rows):
    """The rows cut to COLUMNS, in that order."""
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"table lacks the columns {', '.join(missing)}")
    index = [rows[0].index(name) for name in COLUMNS]
    return [[row[i] for i in index] for row in rows]


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for first, cell in enumerate(row):
            lines.append(("   * - " if first == 0 else "     - ") + (cell.replace("|", "\\|") or ".."))
    return lines


def section(runs):
    lines = []
    for title, command, table in runs:
        lines += [title, "~" * len(title), "", f"``{command}``", ""]
        lines += list_table(columns(parse_table(Path(table).read_text()))) + [""]
    return lines


def replace(text, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.S | re.M)
    if not pattern.search(text):
        raise ValueError(f"markers of section {name} not found")
    return pattern.sub(lambda _: "\n".join([begin, ""] + lines + [end]), text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--doc", default="doc/verification.rst")
    parser.add_argument("--section", required=True)
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("TITLE", "COMMAND", "TABLE"))
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        doc.write_text(replace(doc.read_text(), args.section, section(args.run)))
    except (OSError, ValueError) as error:
        print(f"record_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import record_runs  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| phase margin | at least 55 | 61.2 | deg | ss_hot_low | met on the schematic |
| bandwidth | at least 10 | 9.7 | MHz | ff_hot_high | missed on the schematic |
"""

DOC = """Verification
============

.. begin crossings

old text

.. end crossings

Planted faults
--------------
"""


def test_table_keeps_rows_and_order():
    rows = record_runs.parse_table(TABLE)
    assert rows[0][0] == "Row"
    assert [row[2] for row in rows[1:]] == ["61.2", "9.7"]
    assert rows[2][5] == "missed on the schematic"


def test_escaped_pipes_stay_in_their_cell():
    rows = record_runs.parse_table("| Row | Worst |\n|---|---|\n| \\|vout - vcm\\| after calibration | 3.35 |\n")
    assert rows[1] == ["|vout - vcm| after calibration", "3.35"]
    assert record_runs.list_table(rows)[-2] == "   * - \\|vout - vcm\\| after calibration"


def test_section_is_replaced_and_the_rest_kept(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    doc = tmp_path / "verification.rst"
    doc.write_text(DOC)
    assert record_runs.main(["--doc", str(doc), "--section", "crossings",
                             "--run", "Passives", "make crossings", str(table)]) == 0
    text = doc.read_text()
    assert "old text" not in text
    assert "``make crossings``" in text
    assert "     - missed on the schematic" in text
    assert "Passives\n~~~~~~~~\n" in text
    assert text.index("9.7") > text.index("61.2")
    assert text.endswith("Planted faults\n--------------\n")


def test_missing_table_fails(tmp_path):
    doc = tmp_path / "verification.rst"
    doc.write_text(DOC)
    assert record_runs.main(["--doc", str(doc), "--section", "crossings",
                             "--run", "Passives", "make crossings", str(tmp_path / "none.md")]) == 1
    assert doc.read_text() == DOC


def test_missing_markers_fail(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    doc = tmp_path / "verification.rst"
    doc.write_text("Verification\n")
    assert record_runs.main(["--doc", str(doc), "--section", "crossings",
                             "--run", "Passives", "make crossings", str(table)]) == 1


def test_columns_are_kept_in_order():
    rows = record_runs.columns(record_runs.parse_table(TABLE))
    assert rows[0] == ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    assert rows[1][2] == "61.2"


def test_missing_column_fails():
    with pytest.raises(ValueError):
        record_runs.columns([["Row", "Worst"], ["a", "1"]])


@pytest.mark.parametrize("text", ["", "no table here\n", "| a | b |\n| c | d |\n",
                                  "| a | b |\n|---|---|\n| c |\n"])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        record_runs.parse_table(text)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402


def values(*lines):
    return [line.split(",") for line in lines]


def test_corner_columns_in_order():
    row = {"name": "bandwidth", "min": 10}
    found = results_table.cells(row, values("bandwidth,ss_hot_low,21.2,MHz,layout", "bandwidth,ff_hot,15.8,MHz,schematic",
                                            "bandwidth,tt,14.5,MHz,schematic"))
    assert found == ["14.5", "", "", "15.8", "21.2"]


def test_conditions_are_named():
    row = {"name": "startup", "max": 20}
    found = results_table.cells(row, values("startup,tt supply_order=0,4.85,us,schematic", "startup,tt supply_order=1,0.2,us,schematic"))
    assert found[0] == "4.85 (supply_order=0), 0.2 (supply_order=1)"


@pytest.mark.parametrize("order", [(1.0, 4.7), (4.7, 1.0)])
def test_worst_sample_of_a_maximum(order):
    row = {"name": "cal_residual", "max": 10, "samples": 20}
    lines = [f"cal_residual,tt sample {n},{value},mV,schematic" for n, value in enumerate(order, 1)]
    assert results_table.cells(row, values(*lines))[0] == "4.7 (worst of 2 samples)"


@pytest.mark.parametrize("order", [(1.0, 4.7), (4.7, 1.0)])
def test_worst_sample_of_a_minimum(order):
    row = {"name": "margin", "min": 0, "samples": 2}
    lines = [f"margin,tt sample {n},{value},deg,schematic" for n, value in enumerate(order, 1)]
    assert results_table.cells(row, values(*lines))[0] == "1 (worst of 2 samples)"


def test_statistic_is_taken_as_signoff_gives_it():
    row = {"name": "comparator_offset", "max": 3, "samples": 30, "statistic": "sigma"}
    lines = values("comparator_offset,tt sample 1,2.0,mV,schematic")
    lines.append(["comparator_offset", "tt, sigma of 30 samples", "1.79", "mV", "schematic"])
    assert results_table.cells(row, lines)[0] == "1.79 (sigma of 30 samples)"


def test_missing_row_says_so():
    assert results_table.cells({"name": "model_boundary", "max": 0.2}, [])[0] == "not measured"


def test_limit_text():
    assert results_table.limit({"min": 71, "max": 77}) == ">= 71 and <= 77"
    assert results_table.limit({"max": 8, "stretch": True}) == "<= 8 (stretch)"
    assert results_table.limit({"stretch": True}) == "reported"


def test_readme_without_markers_fails(tmp_path):
    (tmp_path / "README.md").write_text("no table here\n")
    assert results_table.main(["--readme", str(tmp_path / "README.md"), "--values", str(tmp_path / "none.csv")]) == 1


def test_missing_values_fail(tmp_path):
    (tmp_path / "README.md").write_text("<!-- results -->\n<!-- /results -->\n")
    assert results_table.main(["--readme", str(tmp_path / "README.md"), "--values", str(tmp_path / "none.csv")]) == 1


def test_drawn_cells_are_named(tmp_path):
    run = tmp_path / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench ac\n* trsw, extracted by Magic\n.subckt trsw a b\n.ends\n"
                                     "* tia, extracted by Magic\n.subckt tia a b\n.ends\n* bias\n.subckt bias a b\n.ends\n")
    shifter = tmp_path / "spec" / "shifter" / "tt"
    shifter.mkdir(parents=True)
    (shifter / "cells.spice").write_text("* The cells of bench shifter\n* lsdyn\n.subckt lsdyn a b\n.ends\n")
    found = results_table.bench_sources(tmp_path / "spec")
    assert found == {"ac": "extracted tia and trsw, other blocks schematic", "shifter": "schematic"}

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


def test_every_cell_extracted(tmp_path):
    run = tmp_path / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench ac\n* trsw, extracted by Magic\n.subckt trsw a b\n.ends\n"
                                     "* bias, extracted by Magic\n.subckt bias a b\n.ends\n")
    assert results_table.bench_sources(tmp_path / "spec") == {"ac": "extracted"}


@pytest.mark.parametrize("figure, expected", [
    ("logic.failures", "RTL in Icarus"),
    ("flow.setup_slack_ns", "routed logic, slow and fast Liberty"),
    ("model.bw_error_pct", "model, from blocks: extracted tia and trsw, other blocks schematic"),
    ("ac.bw_mhz", "extracted tia and trsw, other blocks schematic"),
])
def test_source_by_bench(figure, expected):
    row = {"name": "row", "figure": figure}
    by_bench = {"model": "extracted tia and trsw, other blocks schematic",
                "ac": "extracted tia and trsw, other blocks schematic"}
    assert results_table.source(row, {"row": "schematic"}, by_bench) == expected


def test_unmeasured_row_has_no_source():
    assert results_table.source({"name": "row", "figure": "flow.violations"}, {}, {}) == ""


def sheet_inputs(tmp_path, lines):
    (tmp_path / "cicrx.limits.toml").write_text('[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_mhz"\nmin = 10\nunit = "MHz"\n')
    (tmp_path / "cicrx.toml").write_text("")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return tmp_path / "cicrx.toml", tmp_path / "values.csv"


@pytest.mark.parametrize("order", [("13.7", "20.7"), ("20.7", "13.7")])
def test_characteristics_minimum_typical_maximum(tmp_path, monkeypatch, order):
    monkeypatch.setattr(results_table, "CHARACTERISTICS", (("bandwidth", "-3 dB bandwidth", ""),))
    config, values_csv = sheet_inputs(tmp_path, [f"bandwidth,ss_hot,{order[0]},MHz,layout", "bandwidth,tt,17.8,MHz,layout",
                                                 f"bandwidth,ff_hot,{order[1]},MHz,layout",
                                                 "bandwidth,ff_hot vdd=1.71,9.0,MHz,layout"])
    lines = results_table.characteristics(config, values_csv)
    cells = [line.split("- ", 1)[1] for line in lines if line.strip().startswith(("* -", "-"))]
    assert cells[8:14] == ["-3 dB bandwidth", "..", "13.7", "17.8", "20.7", "MHz"]


def test_characteristics_without_values_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "CHARACTERISTICS", (("bandwidth", "-3 dB bandwidth", ""),))
    config, values_csv = sheet_inputs(tmp_path, ["noise,tt,6.6,pA/rtHz,layout"])
    with pytest.raises(ValueError):
        results_table.characteristics(config, values_csv)


def test_extracted_macro_is_named(tmp_path):
    for bench, cell in (("ac", "cicrx"), ("loop", "cicrx_open"), ("ron", "trsw")):
        run = tmp_path / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(f"* The cells of bench {bench}\n* {cell}, extracted by Magic\n"
                                         f".subckt {cell} a b\n.ends\n")
    assert results_table.bench_sources(tmp_path / "spec") == {
        "ac": "extracted macro cicrx", "loop": "extracted macro cicrx_open", "ron": "extracted"}

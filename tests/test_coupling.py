import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import coupling  # noqa: E402
from netlist import Subcircuit, element, read_netlist, statements  # noqa: E402
from records import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "coupling.py"
KNOWN = Path(__file__).resolve().parent / "cases" / "coupling" / "known.spice"

# tests/cases/coupling/known.spice, worked by hand: cicrx less trsw, in fF
EXPECTED = {
    "coupling_g_s1_ff": 0.3,
    "coupling_g_s2_ff": 3.07402 + 0.25 - 3.07402,
    "coupling_g_sh_ff": 0.12 + 0.58 - 0.2,
    "coupling_rx_gate_ff": 0.11,
    "coupling_hold_ff": 0.07,
    "coupling_strobe_ff": 0.0,
    "coupling_pd_ff": 0.02,
    "coupling_trim_ff": 0.9,
    "tia_in_ground_ff": 10 + 2 + 7 + 0.5,
}


def figures(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return coupling.figures(read_netlist([path]))


def assert_figures(found, expected):
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def swapped(text):
    """Every capacitor with its two nodes exchanged."""
    return re.sub(r"(?m)^(C\w*) (\S+) (\S+) ", r"\1 \3 \2 ", text)


def test_known_answer(tmp_path):
    assert_figures(figures(tmp_path, KNOWN.read_text()), EXPECTED)


def test_either_node_order(tmp_path):
    text = swapped(KNOWN.read_text())
    assert text != KNOWN.read_text()
    assert_figures(figures(tmp_path, text), EXPECTED)


def test_switch_cell_is_taken_off(tmp_path):
    text = KNOWN.read_text().replace("Cw0 g_s2 tia_in 3.07402e-15\n", "").replace("Cw1 tia_in g_sh 2e-16\n", "")
    found = figures(tmp_path, text)
    assert found["coupling_g_s2_ff"] == pytest.approx(3.07402 + 0.25, rel=1e-9)
    assert found["coupling_g_sh_ff"] == pytest.approx(0.7, rel=1e-9)
    assert found["coupling_g_s1_ff"] == pytest.approx(0.3, rel=1e-9)


def test_switch_only_coupling_counts_nothing(tmp_path):
    text = KNOWN.read_text().replace("Cw2 xcore_tia_in xcore_g_s2 0.25fF\n", "")
    assert figures(tmp_path, text)["coupling_g_s2_ff"] == pytest.approx(0.0, abs=1e-12)


def test_inner_nets_without_a_prefix(tmp_path):
    text = re.sub(r"\bxcore_(tia_in|g_s1|g_s2|g_sh)\b", r"\1", KNOWN.read_text())
    assert_figures(figures(tmp_path, text), EXPECTED)


def test_units_as_written(tmp_path):
    text = KNOWN.read_text().replace("Cw9 xcore_tia_in trim4 0.9f", "Cw9 xcore_tia_in trim4 9e-16")
    text = text.replace("Cw14 xcore_tia_in vss 1e-14", "Cw14 xcore_tia_in vss 10FF")
    text = text.replace("Cw16 vdd xcore_tia_in 7e-15", "Cw16 vdd xcore_tia_in 0.007p")
    assert_figures(figures(tmp_path, text), EXPECTED)


def test_supplies_and_trim_lines_are_not_exchanged(tmp_path):
    text = KNOWN.read_text().replace("Cw17 xcore_tia_in vdd5 0.5f", "Cw17 xcore_tia_in vdd5 2.5f")
    text = text.replace("Cw8 trim5 xcore_tia_in 4e-16", "Cw8 trim5 xcore_tia_in 1.3e-15")
    found = figures(tmp_path, text)
    assert found["tia_in_ground_ff"] == pytest.approx(21.5, rel=1e-9)
    assert found["coupling_trim_ff"] == pytest.approx(1.3, rel=1e-9)


@pytest.mark.parametrize("changes, says", [
    ([(".subckt cicrx ", ".subckt cicrx_open ")], "no subcircuit cicrx"),
    ([(".subckt trsw ", ".subckt trsw_1 ")], "no subcircuit trsw"),
    ([("xcore_tia_in", "xcore_n17")], "0 nets for tia_in"),
    ([("Cw18 xcore_tia_in vcm", "Cw18 xcore_xsw_tia_in vcm")], "2 nets for tia_in"),
    ([("xcore_g_sh", "xcore_gsh")], "0 nets for g_sh"),
    ([("X6 xcore_xcmp_tail strobe vss", "X6 xcore_xcmp_tail xcore_strb vss"), ("Cw22 strobe vss 4e-16\n", "")],
     "0 nets for strobe (it appears on no element)"),
    ([("0.25fF", "0.25xF")], "cannot read capacitor cw2"),
    ([("0.25fF", "{cpar}")], "cannot read capacitor cw2"),
    ([("0.25fF", "0.25e-15f")], "cannot read capacitor cw2"),
    ([("0.25fF", "0.25f m=2")], "cannot read capacitor cw2"),
    ([("0.25fF", "-0.25f")], "cw2 has"),
    ([("Cw2 xcore_tia_in xcore_g_s2 0.25fF", "Cw2 xcore_tia_in")], "cannot tell the nodes of cw2"),
    ([("trim1 trim0 strobe cmp vdd vdd5 vss\n", "trim1 trim0 cmp strobe vdd vdd5 vss\n")], "has ports"),
    ([(".ends cicrx\n", "x99 xdcr tia_in vpre xcore_g_s1 xcore_g_s2 xcore_g_sh vss trsw\n.ends cicrx\n")], "not flat"),
])
def test_bad_netlists_fail(tmp_path, capsys, changes, says):
    text = KNOWN.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert coupling.main([str(tmp_path / "none.spice")]) == 1


def test_command_reads_signoff_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KNOWN.read_text())
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == list(EXPECTED)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(EXPECTED, abs=1e-12)


def test_command_fails_with_exit_1(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KNOWN.read_text().replace("xcore_tia_in", "xcore_n17"))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "coupling: error:" in done.stderr


def test_capacitors_between_one_pair_add_up():
    cell = Subcircuit("cell", ("a", "b"))
    cell.elements = [element(statement.split()) for statement in statements("Cw0 a b 1.2f\nCw1 B A 1.2e-15\nCw2 a a 5f")]
    assert coupling.capacitances(cell) == {frozenset("ab"): pytest.approx(2.4e-15, rel=1e-12)}
    cell.elements.append(element(["cw3", "a", "b", "1.2x"]))
    with pytest.raises(MeasureError):
        coupling.capacitances(cell)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import device_stress  # noqa: E402
from records import MeasureError  # noqa: E402

NFET5 = "sky130_fd_pr__nfet_g5v0d10v5"
PFET18 = "sky130_fd_pr__pfet_01v8"

# the channel as the benches place it, hierarchical and with a cell's ports in another order
HIERARCHICAL = f"""* hierarchical channel
.include cells.spice
vdd5 vdd5 0 5
xchan in vdd5 0 chan
.control
save all
.endc
.end
"""
CELLS = f"""* cells
.subckt chan in vdd5 vss
xcore vss vdd5 in core
.ends chan
.subckt core lo hi sig
xls sig mid lo hi shifter
r1 mid lo 1k
.ends core
.subckt shifter a b vss vdd5
X0 hot a b vss {NFET5} ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.5
X1 b a vss vdd5 {PFET18} w=1 l=0.15
X2 hot hot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 hot vss 1e-15
.ends shifter
"""

# the same channel drawn as one macro, extracted flat: devices renumbered, paths joined
FLAT = f"""* flat channel
vdd5 vdd5 0 5
xchan in vdd5 0 chan
.subckt chan in vdd5 vss
X7 xcore_xls_hot in xcore_mid vss {NFET5} w=2 l=0.5
X3 xcore_mid in vss vdd5 {PFET18} w=1 l=0.15
.ends chan
.end
"""


def write_raw(path, vectors, points=None):
    """A binary raw file as ngspice's write gives it: time first, nodes as v(name)."""
    names = ["time", *vectors]
    count = len(next(iter(vectors.values())))
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or count}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    table = np.column_stack([np.arange(count) * 1e-9, *vectors.values()])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def wave(*levels):
    """A record stepping through the levels, one point each, then back to the first."""
    return np.array([*levels, levels[0]], dtype=float)


def hierarchical(folder, netlist=HIERARCHICAL, cells=CELLS):
    (folder / "run.sp").write_text(netlist)
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp"


def nodes(hot, mid, gate, supply=5.0):
    return {"in": wave(*gate), "vdd5": np.full(len(hot) + 1, supply), "xchan.xcore.xls.hot": wave(*hot), "xchan.xcore.mid": wave(*mid)}


def run(folder, netlist, vectors):
    write_raw(folder / "nodes.raw", vectors)
    found = device_stress.devices(*device_stress.read_deck(netlist), "xchan")
    return found, device_stress.worst(found, device_stress.read_raw(folder / "nodes.raw"))


def test_terminals_follow_the_ports_down_the_hierarchy(tmp_path):
    found = device_stress.devices(*device_stress.read_deck(hierarchical(tmp_path)), "xchan")
    assert [(device.path, device.model, device.nodes) for device in found] == [
        ("xchan.xcore.xls.x0", NFET5, {"d": "xchan.xcore.xls.hot", "g": "in", "s": "xchan.xcore.mid", "b": "0"}),
        ("xchan.xcore.xls.x1", PFET18, {"d": "xchan.xcore.mid", "g": "in", "s": "0", "b": "vdd5"}),
    ]


def test_known_answer(tmp_path):
    # nfet: d 4.0, g -1.2, s 0.5, so vgd 5.2 V of 5.5; the pfet stays at 1.0 V of 1.95
    _, (ratio, device, pair, volts, time) = run(tmp_path, hierarchical(tmp_path), nodes((0, 4.0), (0, 0.5), (0, -1.2)))
    assert ratio == pytest.approx(5.2 / 5.5, rel=1e-9)
    assert (device.path, pair, volts, time) == ("xchan.xcore.xls.x0", "gd", pytest.approx(5.2), pytest.approx(1e-9))


def test_bulk_is_not_taken_for_a_terminal(tmp_path):
    # the pfet's body at 9 V would set the figure if it were read as drain, gate or source
    _, (ratio, device, pair, *_) = run(tmp_path, hierarchical(tmp_path), nodes((0, 4.0), (0, 0.5), (0, -1.2), supply=9.0))
    assert ratio == pytest.approx(5.2 / 5.5, rel=1e-9) and pair == "gd"


def test_rating_follows_the_model(tmp_path):
    # 1.9 V across the 1.8 V device outweighs 5.2 V across the 5 V device
    _, (ratio, device, pair, volts, _) = run(tmp_path, hierarchical(tmp_path), nodes((0, 1.0), (0, 1.9), (0, 0.5)))
    assert ratio == pytest.approx(1.9 / 1.95, rel=1e-9)
    assert (device.path, pair, volts) == ("xchan.xcore.xls.x1", "ds", pytest.approx(1.9))


def test_worst_device_in_either_order(tmp_path):
    # the nfet's 5.0 V of 5.5 against the pfet's 1.5 V, then 1.8 V, of 1.95
    vectors = nodes((0, 5.0, 0), (0, 0, 1.5), (0, 0.3, 0.3))
    _, (ratio, device, pair, *_) = run(tmp_path, hierarchical(tmp_path), vectors)
    assert ratio == pytest.approx(5.0 / 5.5, rel=1e-9) and (device.path, pair) == ("xchan.xcore.xls.x0", "ds")
    vectors["xchan.xcore.mid"] *= 1.2
    _, (ratio, device, pair, *_) = run(tmp_path, hierarchical(tmp_path), vectors)
    assert ratio == pytest.approx(1.8 / 1.95, rel=1e-9) and (device.path, pair) == ("xchan.xcore.xls.x1", "ds")


@pytest.mark.parametrize("drain, source, pair", [(0.5, -0.5, "gs"), (-0.5, 0.5, "gd")])
def test_worst_pair_in_either_order(tmp_path, drain, source, pair):
    (tmp_path / "run.sp").write_text(f"xchan d g s 0 one\n.subckt one d g s b\nX0 d g s b {NFET5} w=1 l=0.5\n.ends one\n")
    vectors = {"d": wave(0, drain), "g": wave(0, 4.5), "s": wave(0, source)}
    _, (ratio, _, found, volts, _) = run(tmp_path, tmp_path / "run.sp", vectors)
    assert found == pair and volts == pytest.approx(5.0) and ratio == pytest.approx(5.0 / 5.5, rel=1e-9)


def test_flat_macro_names(tmp_path):
    (tmp_path / "run.sp").write_text(FLAT)
    vectors = {"in": wave(0, -1.2), "vdd5": wave(5, 5), "xchan.xcore_xls_hot": wave(0, 4.0), "xchan.xcore_mid": wave(0, 0.5)}
    found, (ratio, device, pair, *_) = run(tmp_path, tmp_path / "run.sp", vectors)
    assert [device.nodes["s"] for device in found] == ["xchan.xcore_mid", "0"]
    assert ratio == pytest.approx(5.2 / 5.5, rel=1e-9) and (device.path, pair) == ("xchan.x7", "gd")


def test_missing_node_voltage_fails(tmp_path):
    vectors = nodes((0, 4.0), (0, 0.5), (0, -1.2))
    del vectors["xchan.xcore.mid"]
    with pytest.raises(MeasureError, match="xchan.xcore.mid"):
        run(tmp_path, hierarchical(tmp_path), vectors)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="nokit_nfet"):
        run(tmp_path, hierarchical(tmp_path, cells=CELLS.replace(PFET18, "nokit_nfet")), nodes((0, 4.0), (0, 0.5), (0, -1.2)))


def test_unread_element_fails(tmp_path):
    cells = CELLS.replace("r1 mid lo 1k", "d1 mid lo nokit_diode")
    with pytest.raises(MeasureError, match="d1"):
        run(tmp_path, hierarchical(tmp_path, cells=cells), nodes((0, 4.0), (0, 0.5), (0, -1.2)))


@pytest.mark.parametrize("cells", [CELLS.replace(".ends shifter", ""), CELLS.replace("xls sig mid lo hi", "xls sig mid lo"),
                                   CELLS.replace(".subckt chan", ".subckt other")])
def test_garbled_netlist_fails(tmp_path, cells):
    with pytest.raises(MeasureError):
        run(tmp_path, hierarchical(tmp_path, cells=cells), nodes((0, 4.0), (0, 0.5), (0, -1.2)))


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(HIERARCHICAL)
    with pytest.raises(MeasureError, match="cells.spice"):
        device_stress.read_deck(tmp_path / "run.sp")


def test_ascii_raw_reads_as_binary(tmp_path):
    vectors = nodes((0, 4.0), (0, 0.5), (0, -1.2))
    write_raw(tmp_path / "nodes.raw", vectors)
    binary = device_stress.read_raw(tmp_path / "nodes.raw")
    head = (tmp_path / "nodes.raw").read_bytes().split(b"Binary:\n")[0].decode()
    rows = [f" {index}\t" + "\n\t".join(f"{value:.17g}" for value in row) for index, row in
            enumerate(np.column_stack([binary[name] for name in ("time", *vectors)]))]
    (tmp_path / "nodes.raw").write_text(head + "Values:\n" + "\n".join(rows) + "\n")
    ascii_ = device_stress.read_raw(tmp_path / "nodes.raw")
    assert ascii_.keys() == binary.keys()
    assert all(np.array_equal(ascii_[name], binary[name]) for name in binary)


def test_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "nodes.raw", nodes((0, 4.0), (0, 0.5), (0, -1.2)))
    whole = (tmp_path / "nodes.raw").read_bytes()
    for broken in (whole[:-8], whole.replace(b"No. Points", b"No. Pts"), b"\x00garbage\x01" * 20, whole.replace(b"Flags: real", b"Flags: complex")):
        (tmp_path / "nodes.raw").write_bytes(broken)
        with pytest.raises(MeasureError):
            device_stress.read_raw(tmp_path / "nodes.raw")


def test_main_prints_the_figure_or_fails(tmp_path, capsys):
    netlist = hierarchical(tmp_path)
    write_raw(tmp_path / "nodes.raw", nodes((0, 4.0), (0, 0.5), (0, -1.2)))
    assert device_stress.main(["--netlist", str(netlist), "--raw", str(tmp_path / "nodes.raw")]) == 0
    out, err = capsys.readouterr()
    assert out == f"stress_ratio = {5.2 / 5.5:.6g}\n" and "xchan.xcore.xls.x0" in err
    (tmp_path / "nodes.raw").write_bytes(b"")
    assert device_stress.main(["--netlist", str(netlist), "--raw", str(tmp_path / "nodes.raw")]) == 1
    assert capsys.readouterr().out == ""


def test_nodes_lists_every_terminal_but_ground(tmp_path, capsys):
    assert device_stress.main(["--netlist", str(hierarchical(tmp_path)), "--nodes"]) == 0
    assert capsys.readouterr().out.split() == [".save", "v(in)", "v(vdd5)", "v(xchan.xcore.mid)", "v(xchan.xcore.xls.hot)"]

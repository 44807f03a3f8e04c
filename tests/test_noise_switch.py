import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_switch  # noqa: E402
from netlist import read_netlist  # noqa: E402
from records import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise_switch"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_switch.py"

FREQUENCY = np.array([7e6, 8e6, 9e6])
GAIN_SQ = 1e8
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"


OTHERS = {
    "onoise.m.xchan.xtia.xinn.mpfet": 2.5e-16,
    "onoise.m.xchan.xtia.xinn.mpfet.id": 2.0e-16,
    "onoise.m.xchan.xtia.xinn.mpfet.1overf": 0.5e-16,
    "onoise_r.xchan.xtia.xrf1.rbody": 1.5e-16,
    "onoise_r.xchan.xtia.xrf1.rbody_thermal": 1.4e-16,
    "onoise_r.xchan.xtia.xrf1.rbody_1overf": 0.1e-16,
    "onoise_rref": 0.0,
    "onoise_rref_thermal": 0.0,
    "onoise.m.xron.xs1." + NMOS: -3e-30,
}

# the channel as one flat cell (tests/cases/noise_switch/flat): x10 and x11 sit on the
# shifter's own mid net, x12 is a bias resistor
FLAT_OTHERS = {
    "onoise.m.xchan.x3.msky130_fd_pr__pfet_01v8_lvt": 2.5e-16,
    "onoise.m.xchan.x3.msky130_fd_pr__pfet_01v8_lvt.id": 2.0e-16,
    "onoise.m.xchan.x3.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.5e-16,
    "onoise.m.xchan.x10.msky130_fd_pr__nfet_01v8": 0.5e-16,
    "onoise.m.xchan.x11.msky130_fd_pr__pfet_01v8": 0.5e-16,
    "onoise_r.xchan.x12.x0.rbody": 0.5e-16,
    "onoise_r.xchan.x12.x0.rbody_thermal": 0.5e-16,
    "onoise_rref": 0.0,
    "onoise_rref_thermal": 0.0,
    "onoise.m.xron.x0." + NMOS: -3e-30,
}


def contributions(switch, others=OTHERS):
    """Output noise of a small channel: 4e-16 V^2/Hz outside the switch, the given switch devices."""
    found = dict(others)
    for name, value in switch.items():
        found[name] = value
        found[name + ".id"] = value
    return found


SCHEMATIC = {f"onoise.m.xchan.xsw.{name}.{NMOS}": value
             for name, value in (("xs1", -0.5e-16), ("xs2", -0.5e-16), ("xsh", 1e-30))}
EXTRACTED = {f"onoise.m.xchan.xsw.x{index}.{NMOS}": -0.1e-16 for index in range(10)}
FLAT = {f"onoise.m.xchan.x{index}.{NMOS}": value for index, value in ((0, -0.4e-16), (1, -0.4e-16), (2, -0.2e-16))}
FLAT_DEVICES = [("xchan", "x0"), ("xchan", "x1"), ("xchan", "x2")]


def vectors(switch, others=OTHERS):
    device = contributions(switch, others)
    output = 4e-16 - 3e-30 + sum(switch.values())
    found = {"frequency": FREQUENCY, "inoise_spectrum": np.full(3, output / GAIN_SQ),
             "onoise_spectrum": np.full(3, output)}
    found.update({name: np.full(3, value) for name, value in device.items()})
    return found


def write_raw(path, found, flags="real"):
    names = list(found)
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{found[names[0]][point]:.15e}")
        lines += [f"\t{found[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, found, deck="hierarchical", cells=None):
    write_raw(folder / "noise_wave.txt", found)
    (folder / "noise_params.txt").write_text("freq_hz 8e6 switch_in_a 1.5e-12")
    (folder / "run.sp").write_text((CASES / deck / "run.sp").read_text())
    (folder / "cells.spice").write_text((CASES / (cells or deck) / "cells.spice").read_text())
    return ["--parameters", str(folder / "noise_params.txt"), "--wave", str(folder / "noise_wave.txt")]


def reordered(text):
    """The same netlist with its subcircuits, and the lines within each, in reverse order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    top, blocks, block = [], [], None
    for line in lines:
        if line.lower().startswith(".subckt"):
            block = [line]
        elif line.lower().startswith(".ends"):
            blocks.append([block[0], *reversed(block[1:]), line])
            block = None
        elif block is not None:
            block.append(line)
        else:
            top.append(line)
    return "\n".join([*top, *(line for block in reversed(blocks) for line in block)]) + "\n"


def read_case(folder, deck, cells=None, reverse=False):
    """The case's netlists, written to folder; reversed, the deck is read first and every list turned round."""
    files = []
    for name, case in (("cells.spice", cells or deck), ("run.sp", deck)):
        text = (CASES / case / name).read_text()
        (folder / name).write_text(reordered(text) if reverse else text)
        files.append(folder / name)
    return read_netlist(files[::-1] if reverse else files)


def test_schematic_switch_is_replaced():
    # 4e-16 / 1e8 leaves 2 pA/rtHz, and 1.5 pA/rtHz in quadrature makes 2.5
    found = noise_switch.figures(vectors(SCHEMATIC), 8e6, 1.5e-12)
    assert found["in_8mhz_pa"] == pytest.approx(2.5, rel=1e-9)


def test_extracted_switch_gives_the_same_answer():
    found = noise_switch.figures(vectors(EXTRACTED), 8e6, 1.5e-12)
    assert found["in_8mhz_pa"] == pytest.approx(2.5, rel=1e-9)


def test_switch_share_is_subtracted_not_added():
    found = noise_switch.figures(vectors(SCHEMATIC), 8e6, 0.0)
    assert found["in_8mhz_pa"] == pytest.approx(2.0, rel=1e-9)


def test_components_are_not_counted_twice():
    totals = noise_switch.device_totals(vectors(EXTRACTED))
    assert len(totals) == 2 + 1 + 1 + 10
    assert "onoise_r.xchan.xtia.xrf1.rbody" in totals and "onoise_rref" in totals


def test_no_switch_contribution_fails():
    with pytest.raises(MeasureError):
        noise_switch.figures(vectors({}), 8e6, 1.5e-12)


def test_contributions_that_miss_the_output_fail():
    found = vectors(SCHEMATIC)
    del found[f"onoise.m.xchan.xsw.xs1.{NMOS}"]
    del found[f"onoise.m.xchan.xsw.xs1.{NMOS}.id"]
    with pytest.raises(MeasureError):
        noise_switch.figures(found, 8e6, 1.5e-12)


def test_missing_frequency_fails():
    with pytest.raises(MeasureError):
        noise_switch.figures(vectors(SCHEMATIC), 10e6, 1.5e-12)


def test_main_prints_the_figure(tmp_path, capsys):
    assert noise_switch.main(write_case(tmp_path, vectors(EXTRACTED))) == 0
    assert capsys.readouterr().out.strip() == "in_8mhz_pa = 2.5"


def test_missing_or_garbled_input_fails(tmp_path):
    arguments = write_case(tmp_path, vectors(SCHEMATIC))
    wave = tmp_path / "noise_wave.txt"
    assert noise_switch.main(["--parameters", str(tmp_path / "none.txt"), "--wave", str(wave)]) == 1
    assert noise_switch.main(["--parameters", arguments[1], "--wave", str(tmp_path / "none.txt")]) == 1
    text = wave.read_text()
    wave.write_text(text[: len(text) // 2])
    assert noise_switch.main(arguments) == 1
    wave.write_text(text.replace("e-16", "e-1x", 1))
    assert noise_switch.main(arguments) == 1
    write_raw(wave, vectors(SCHEMATIC), flags="complex")
    assert noise_switch.main(arguments) == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_flat_switch_is_found_by_its_mid_net(tmp_path, reverse):
    # cicrx_open's xsw_mid, trsw's mid and the shifter's xls_mid are not the channel's switch
    mid, devices = noise_switch.switch_devices(read_case(tmp_path, "flat", reverse=reverse))
    assert mid == "xsw_mid"
    assert sorted(devices) == FLAT_DEVICES
    found = dict(reversed(vectors(FLAT, FLAT_OTHERS).items())) if reverse else vectors(FLAT, FLAT_OTHERS)
    assert noise_switch.figures(found, 8e6, 1.5e-12, (mid, devices))["in_8mhz_pa"] == pytest.approx(2.5, rel=1e-9)


def test_flat_switch_without_its_shunt_gives_another_answer(tmp_path):
    switch = noise_switch.switch_devices(read_case(tmp_path, "flat"))
    found = vectors(FLAT, FLAT_OTHERS)
    assert noise_switch.figures(found, 8e6, 1.5e-12, (switch[0], switch[1][:2]))["in_8mhz_pa"] != pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_hierarchical_netlist_keeps_the_path_rule(tmp_path, reverse):
    assert noise_switch.switch_devices(read_case(tmp_path, "hierarchical", reverse=reverse)) == (None, [noise_switch.SWITCH])


@pytest.mark.parametrize("reverse", [False, True])
def test_two_mid_nets_fail(tmp_path, reverse):
    with pytest.raises(MeasureError, match="2 nets ending in xsw_mid"):
        noise_switch.switch_devices(read_case(tmp_path, "flat", cells="two_mid", reverse=reverse))


@pytest.mark.parametrize("first", ["path", "flat"])
def test_flat_netlist_with_path_names_in_the_wave_fails(tmp_path, first):
    switch = noise_switch.switch_devices(read_case(tmp_path, "flat"))
    both = {**SCHEMATIC, **FLAT} if first == "path" else {**FLAT, **SCHEMATIC}
    with pytest.raises(MeasureError, match="flat"):
        noise_switch.figures(vectors(both, FLAT_OTHERS), 8e6, 1.5e-12, switch)


def test_hierarchical_netlist_with_flat_names_in_the_wave_fails(tmp_path):
    switch = noise_switch.switch_devices(read_case(tmp_path, "hierarchical"))
    with pytest.raises(MeasureError, match="under xchan.xsw"):
        noise_switch.figures(vectors(FLAT, FLAT_OTHERS), 8e6, 1.5e-12, switch)


def test_switch_device_without_noise_fails(tmp_path):
    switch = noise_switch.switch_devices(read_case(tmp_path, "flat"))
    partial = {name: value for name, value in FLAT.items() if ".x2." not in name}
    with pytest.raises(MeasureError, match="xchan.x2"):
        noise_switch.figures(vectors(partial, FLAT_OTHERS), 8e6, 1.5e-12, switch)


def test_main_reads_the_flat_run(tmp_path, capsys):
    assert noise_switch.main(write_case(tmp_path, vectors(FLAT, FLAT_OTHERS), "flat")) == 0
    assert capsys.readouterr().out.strip() == "in_8mhz_pa = 2.5"


def test_netlist_without_the_mid_net_fails(tmp_path):
    arguments = write_case(tmp_path, vectors(FLAT, FLAT_OTHERS), "flat", cells="no_mid")
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "0 nets ending in xsw_mid (none)" in done.stderr
    assert done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    arguments = write_case(tmp_path, vectors(EXTRACTED))
    (tmp_path / "run.sp").unlink()
    assert noise_switch.main(arguments) == 1

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_switch  # noqa: E402
from records import MeasureError  # noqa: E402

FREQUENCY = np.array([7e6, 8e6, 9e6])
GAIN_SQ = 1e8
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"


def contributions(switch):
    """Output noise of a small channel: 4e-16 V^2/Hz outside the switch, the given switch devices."""
    found = {
        "onoise.m.xchan.xcore.xtia.xinn.mpfet": 2.5e-16,
        "onoise.m.xchan.xcore.xtia.xinn.mpfet.id": 2.0e-16,
        "onoise.m.xchan.xcore.xtia.xinn.mpfet.1overf": 0.5e-16,
        "onoise_r.xchan.xcore.xtia.xrf1.rbody": 1.5e-16,
        "onoise_r.xchan.xcore.xtia.xrf1.rbody_thermal": 1.4e-16,
        "onoise_r.xchan.xcore.xtia.xrf1.rbody_1overf": 0.1e-16,
        "onoise_rref": 0.0,
        "onoise_rref_thermal": 0.0,
        "onoise.m.xron.xs1." + NMOS: -3e-30,
    }
    for name, value in switch.items():
        found[name] = value
        found[name + ".id"] = value
    return found


SCHEMATIC = {f"onoise.m.xchan.xcore.xsw.{name}.{NMOS}": value
             for name, value in (("xs1", -0.5e-16), ("xs2", -0.5e-16), ("xsh", 1e-30))}
EXTRACTED = {f"onoise.m.xchan.xcore.xsw.x{index}.{NMOS}": -0.1e-16 for index in range(10)}


def vectors(switch):
    device = contributions(switch)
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


def write_case(folder, found):
    write_raw(folder / "noise_wave.txt", found)
    (folder / "noise_params.txt").write_text("freq_hz 8e6 switch_in_a 1.5e-12")
    return ["--parameters", str(folder / "noise_params.txt"), "--wave", str(folder / "noise_wave.txt")]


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
    assert "onoise_r.xchan.xcore.xtia.xrf1.rbody" in totals and "onoise_rref" in totals


def test_no_switch_contribution_fails():
    with pytest.raises(MeasureError):
        noise_switch.figures(vectors({}), 8e6, 1.5e-12)


def test_contributions_that_miss_the_output_fail():
    found = vectors(SCHEMATIC)
    del found[f"onoise.m.xchan.xcore.xsw.xs1.{NMOS}"]
    del found[f"onoise.m.xchan.xcore.xsw.xs1.{NMOS}.id"]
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

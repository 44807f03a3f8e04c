import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_modes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "modes"


def analog(name="analog.txt"):
    return plot_modes.read_figures(CASES / name, plot_modes.ANALOG)


def logic():
    return plot_modes.read_figures(CASES / "logic.txt", plot_modes.LOGIC)


def test_known_average():
    # 200 * 40 nJ = 8 uW, and 0.1 uW asleep for 1 - 200 * 33 us of the time
    found = plot_modes.analog_power_uw(np.array([200.0]), analog())
    assert found[0] == pytest.approx(8.0 + 0.1 * (1 - 0.0066), rel=1e-6)


def test_deck_figure_agrees():
    assert plot_modes.check_deck(analog()) == pytest.approx(8.09934, rel=1e-5)


def test_deck_figure_twice_as_large_fails():
    with pytest.raises(plot_modes.InputError):
        plot_modes.check_deck(analog("analog_disagrees.txt"))


def test_logic_leaks_asleep_and_clocks_awake():
    rates = np.array([0.0, 200.0])
    found = plot_modes.logic_power_uw(rates, analog(), logic())
    assert found[0] == pytest.approx(0.05)
    assert found[1] == pytest.approx(0.05 + 0.0066 * 20.0)


def test_rising_with_frame_rate():
    power = plot_modes.analog_power_uw(plot_modes.RATES_HZ, analog())
    assert np.all(np.diff(power) > 0)


def test_no_time_asleep_fails():
    with pytest.raises(plot_modes.InputError):
        plot_modes.analog_power_uw(np.array([40e3]), analog())


@pytest.mark.parametrize("name", ["analog_garbled.txt", "analog_no_wake.txt", "absent.txt"])
def test_bad_analog_input_fails(name):
    with pytest.raises(plot_modes.InputError):
        analog(name)


def test_flow_log_without_power_fails():
    with pytest.raises(plot_modes.InputError):
        plot_modes.read_figures(CASES / "analog.txt", plot_modes.LOGIC)


def test_plot_written(tmp_path):
    out = tmp_path / "modes.png"
    assert plot_modes.main([str(CASES / "analog.txt"), str(CASES / "logic.txt"), str(out)]) == 0
    assert out.stat().st_size > 1000
    assert plot_modes.main([str(CASES / "analog_no_wake.txt"), str(CASES / "logic.txt"), str(out)]) == 1

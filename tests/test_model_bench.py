import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_noise_switch import EXTRACTED, vectors, write_case  # noqa: E402

from records import MeasureError  # noqa: E402


def test_error_is_relative_to_the_transistors():
    assert bench.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert bench.error_pct(10.0, 11.0) == pytest.approx(100 / 11)


def test_error_is_a_magnitude():
    assert bench.error_pct(5.0, 10.0) == pytest.approx(50.0)
    assert bench.error_pct(20.0, 10.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (1.0, -2.0), (1.0, np.nan), (np.nan, 1.0)])
def test_error_without_a_reference_fails(model, transistors):
    with pytest.raises(ValueError):
        bench.error_pct(model, transistors)


def test_transistor_noise_from_the_run_folder(tmp_path):
    # 4e-16 V^2/Hz over a gain of 1e8 leaves 2 pA/rtHz, with 1.5 pA/rtHz of switch in quadrature
    write_case(tmp_path, vectors(EXTRACTED))
    assert bench.transistor_noise_pa(tmp_path) == pytest.approx(2.5, rel=1e-9)


def test_transistor_noise_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.transistor_noise_pa(tmp_path)
    write_case(tmp_path, vectors(EXTRACTED))
    (tmp_path / "noise_params.txt").write_text("freq_hz 8e6 switch_in_a")
    with pytest.raises(MeasureError):
        bench.transistor_noise_pa(tmp_path)

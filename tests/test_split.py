import numpy as np
import pytest

from turnphase import EdgeError
from turnphase.split import crossing_phase, first_rise, fundamental, sigma_ratio, signed_error, spread

TONE = 1e6


def tone(phase_deg, amplitude=0.3, offset=0.0, cycles=6, samples_per_cycle=1000):
    time = np.arange(cycles * samples_per_cycle + 1) / (samples_per_cycle * TONE)
    return time, offset + amplitude * np.sin(2 * np.pi * TONE * time + np.radians(phase_deg))


def test_signed_error_keeps_its_sign_across_the_wrap():
    assert signed_error({"measured_deg": -179.5, "true_deg": 179.8}) == pytest.approx(0.7)
    assert signed_error({"measured_deg": 44.2, "true_deg": 45.0}) == pytest.approx(-0.8)


def test_offset_moves_the_crossing_by_offset_over_amplitude():
    time, value = tone(20.0, amplitude=0.3, offset=0.003)
    shift = crossing_phase(time, value, 0.0) - fundamental(time, value)[1]
    assert shift == pytest.approx(np.degrees(np.arcsin(0.01)), abs=0.01)


def test_fundamental_ignores_the_offset():
    time, value = tone(-35.0, amplitude=0.12, offset=0.9)
    amplitude, phase = fundamental(time, value)
    assert amplitude == pytest.approx(0.12, rel=1e-4)
    assert phase == pytest.approx(-35.0, abs=0.01)


def test_first_rise_refuses_a_flat_output():
    with pytest.raises(EdgeError):
        first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 0.0], 0.9)


def test_spread_is_the_sample_deviation():
    summary = spread([0.5, -0.5, 1.0, 0.0])
    assert summary["sigma"] == pytest.approx(np.std([0.5, -0.5, 1.0, 0.0], ddof=1))
    assert summary["worst"] == 1.0
    with pytest.raises(ValueError):
        spread([0.3])


def test_sigma_ratio_of_a_doubled_set_is_two():
    base = [0.1, -0.3, 0.2, 0.0, -0.1, 0.4, -0.2, 0.1, -0.4, 0.3]
    ratio, error = sigma_ratio([2 * value for value in base], base)
    assert ratio == pytest.approx(2.0)
    assert error == pytest.approx(1 / 3)
    with pytest.raises(ValueError):
        sigma_ratio([0.2], base)

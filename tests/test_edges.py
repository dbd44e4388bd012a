import numpy as np
import pytest

from turnphase import EdgeError
from turnphase.edges import first_rise_through_half, last_fall_through_half, time_window


def pulse(rise, fall, high=1.8):
    time = np.linspace(0.0, 10e-6, 1001)
    return time, np.where((time >= rise) & (time < fall), high, 0.0)


def test_trim_pulse_edges_are_found_at_half_swing():
    time, trim = pulse(2e-6, 7e-6)
    assert first_rise_through_half(time, trim) == pytest.approx(2e-6 - 5e-9, abs=1e-12)
    assert last_fall_through_half(time, trim) == pytest.approx(7e-6 - 5e-9, abs=1e-12)


def test_a_pulse_of_either_order_keeps_rise_before_fall():
    for rise, fall in ((1e-6, 9e-6), (4e-6, 5e-6)):
        time, trim = pulse(rise, fall)
        assert first_rise_through_half(time, trim) < last_fall_through_half(time, trim)


def test_a_pin_that_stays_low_or_high_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(EdgeError):
        first_rise_through_half(time, np.zeros_like(time))
    with pytest.raises(EdgeError):
        last_fall_through_half(*pulse(2e-6, 20e-6))


def test_window_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    window = time_window({"time": time, "v(out)": 2 * time}, 0.5, 2.5)
    assert list(window["time"]) == [0.5, 1.0, 2.0, 2.5]
    assert list(window["v(out)"]) == [1.0, 2.0, 4.0, 5.0]


def test_window_outside_the_run_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(EdgeError):
        time_window({"time": time, "v(out)": time}, 1.0, 3.5)
    with pytest.raises(EdgeError):
        time_window({"time": time, "v(out)": time}, 2.0, 1.0)

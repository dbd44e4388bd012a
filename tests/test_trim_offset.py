import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_offset  # noqa: E402


def test_shift_adds_the_total_to_the_die_own_offset():
    # a die 1.5 mV up at the comparator, gain 3: +5 mV at the input needs vref 13.5 mV above vcm, -5 mV needs it
    # 16.5 mV below
    assert trim_offset.vref_shift(5.0, 1.5, 3.0) == pytest.approx(-13.5e-3)
    assert trim_offset.vref_shift(-5.0, 1.5, 3.0) == pytest.approx(16.5e-3)
    # the search then sees the trip at code 0 less the shift, the total times the gain
    assert 1.5 - 1e3 * trim_offset.vref_shift(5.0, 1.5, 3.0) == pytest.approx(15.0)


def test_residual_is_the_trip_less_the_shift_at_the_input():
    assert trim_offset.residual(-13.2, -13.5e-3, 3.0) == pytest.approx(0.1)
    assert trim_offset.residual(-13.8, -13.5e-3, 3.0) == pytest.approx(-0.1)
    assert trim_offset.residual(16.2, 16.5e-3, 2.0) == pytest.approx(-0.15)
    with pytest.raises(ValueError):
        trim_offset.residual(1.0, 0.0, 0.0)


def test_a_trip_outside_its_window_fails(monkeypatch):
    monkeypatch.setattr(trim_offset, "ramp_trips", lambda *args, **kwargs: ({}, [("a", 5)], {"found": {}}))
    with pytest.raises(SystemExit, match="outside"):
        trim_offset.trip("trip_p1", "a", 5, 0.0, 4e-3)


def test_a_trip_inside_its_window_is_returned(monkeypatch):
    monkeypatch.setattr(trim_offset, "ramp_trips", lambda *args, **kwargs: ({("b", 7): 2.5}, [], {"found": {"gain_test": 3.0}}))
    assert trim_offset.trip("trip_n1", "b", 7, 2e-3, 4e-3) == (2.5, {"gain_test": 3.0})

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from exit import SETTLED_DEG, edges_before_close, settled_after  # noqa: E402


def windows(errors, step=0.5e-6):
    return [(index * step, 0.04, error) for index, error in enumerate(errors)]


def test_settles_after_the_last_window_outside_the_band():
    errors = [1.0, 0.4, 3 * SETTLED_DEG, 0.0, 0.0] + [0.0] * 30
    assert settled_after(windows(errors)) == pytest.approx(1.5e-6)


def test_a_run_settled_from_the_start_reads_zero():
    assert settled_after(windows([0.2] * 40)) == 0.0


def test_still_moving_near_the_end_fails():
    errors = [0.0] * 35 + [1.0] + [0.0] * 4
    with pytest.raises(SystemExit):
        settled_after(windows(errors))


def test_a_last_window_without_edges_fails():
    with pytest.raises(SystemExit):
        settled_after(windows([0.0] * 39 + [float("nan")]))


def hold_columns(pulses):
    time = np.linspace(0.0, 30e-6, 30001)
    trim = np.where(time < 15e-6, 1.8, 0.0)
    out = np.where(time < 15.005e-6, 1.8, 0.0)
    for start, stop in pulses:
        out = np.where((time >= start) & (time < stop), 1.8, out)
    return {"time": time, "v(trim)": trim, "v(out)": out}


def test_the_hold_taking_out_low_at_trim_fall_is_no_edge():
    fall, rises, falls = edges_before_close(hold_columns([]), 21e-6)
    assert fall == pytest.approx(15e-6, abs=2e-9)
    assert (rises, falls) == (0, 0)


def test_a_pulse_before_the_switch_closes_counts_both_edges():
    assert edges_before_close(hold_columns([(18e-6, 18.5e-6), (22e-6, 22.5e-6)]), 21e-6)[1:] == (1, 1)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from exit import SETTLED_DEG, settled_after  # noqa: E402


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

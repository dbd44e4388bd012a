import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from spread import sample_errors, sample_runs  # noqa: E402


def test_runs_are_found_by_corner_and_sample(tmp_path):
    for name in ("slow_cold_sample_2", "slow_cold_sample_10", "tt_sample_1", "tt_swap_0.0"):
        (tmp_path / "spec" / "phase_equal" / name).mkdir(parents=True)
    runs = sample_runs(tmp_path)
    assert sorted(runs) == ["slow_cold", "tt"]
    assert sorted(index for index, _ in runs["slow_cold"]) == [2, 10]


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        sample_runs(tmp_path)


def test_a_run_missing_a_step_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "step_0.dat").write_text("time v(in_sensing)\n")
    with pytest.raises(SystemExit):
        sample_errors(run)

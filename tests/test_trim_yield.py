import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from trim_yield import read_curves, trim  # noqa: E402

from turnphase.model import ModelError  # noqa: E402

STEP_MV = 0.4


def sample(offset_test=1.0, offset_corner=1.1, step=STEP_MV):
    codes = np.arange(32)
    return {"offset_test_mv": offset_test, "offset_corner_mv": offset_corner,
            "shift_a_test_mv": list(-step * codes), "shift_b_test_mv": list(step * codes),
            "shift_a_corner_mv": list(-step * codes), "shift_b_corner_mv": list(step * codes)}


def write(tmp_path, corners):
    path = tmp_path / "curves.json"
    path.write_text(json.dumps({"run": "a test", "corners": corners}))
    return path


def curves(tmp_path):
    corners = {corner: [sample(), sample()] for corner in ("tt", "slow_cold", "fast_hot")}
    return read_curves(write(tmp_path, corners))[1]


def test_positive_offset_trims_on_well_a(tmp_path):
    table = curves(tmp_path)["tt"]
    # 1.0 mV needs three 0.4 mV steps down, which leave -0.2 mV, and the corner's extra 0.1 mV is held
    test, held, saturated = trim(table, 1.0, 1.1, 0)
    assert (test, held, saturated) == pytest.approx((-0.2, -0.1, 0.0))


def test_negative_offset_trims_on_well_b(tmp_path):
    table = curves(tmp_path)["tt"]
    # -1.0 mV is lifted to 0.2 mV at B/3, and B/2 is the first code below zero on the way down
    test, held, saturated = trim(table, -1.0, -0.7, 1)
    assert (test, held, saturated) == pytest.approx((-0.2, 0.1, 0.0))


def graded_sample(offset_test, offset_corner):
    # input-referred steps of a typical die on the graded string: 0.245 mV to code 19, 0.36 mV to code 26,
    # 0.59 mV above
    steps = np.concatenate([np.full(19, 0.245), np.full(7, 0.36), np.full(5, 0.59)])
    shift = np.concatenate([[0.0], np.cumsum(steps)])
    return {"offset_test_mv": offset_test, "offset_corner_mv": offset_corner,
            "shift_a_test_mv": list(-shift), "shift_b_test_mv": list(shift),
            "shift_a_corner_mv": list(-1.05 * shift), "shift_b_corner_mv": list(1.05 * shift)}


@pytest.mark.parametrize("offset, well, code", [(5.8, "a", 23), (-5.8, "b", 22), (3.0, "a", 13), (-1.0, "b", 4)])
def test_systematic_offsets_trim_within_a_step(tmp_path, offset, well, code):
    # 5.8 mV passes 19 steps of 0.245 mV (4.655 mV) and needs four of 0.36 mV on well a, leaving -0.295 mV;
    # well b stops one code lower, at the last code whose trip is still at or below zero, leaving -0.065 mV
    corners = {corner: [graded_sample(offset, offset), graded_sample(offset, offset)] for corner in ("tt", "slow_cold", "fast_hot")}
    table = read_curves(write(tmp_path, corners))[1]["tt"]
    test, held, saturated = trim(table, offset, offset, 0)
    shift = np.array(table[f"shift_{well}_test_mv"][0])
    assert saturated == 0.0
    assert test == pytest.approx(offset + shift[code])
    assert -0.36 <= test <= 0.0
    # held at the corner, where the shift is 5 % larger
    assert held == pytest.approx(offset + 1.05 * shift[code])


def test_offset_beyond_range_saturates(tmp_path):
    table = curves(tmp_path)["tt"]
    assert trim(table, -13.0, -13.0, 0)[2] == 1.0
    assert trim(table, 13.0, 13.0, 0)[2] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no curves file"):
        read_curves(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "curves.json"
    path.write_text("{corners: ")
    with pytest.raises(ModelError, match="not JSON"):
        read_curves(path)


def test_missing_key_and_short_curve_fail(tmp_path):
    broken = sample()
    del broken["offset_corner_mv"]
    corners = {corner: [sample(), broken] for corner in ("tt", "slow_cold", "fast_hot")}
    with pytest.raises(ModelError, match="offset_corner_mv"):
        read_curves(write(tmp_path, corners))
    short = sample()
    short["shift_b_test_mv"] = short["shift_b_test_mv"][:31]
    corners = {corner: [sample(), short] for corner in ("tt", "slow_cold", "fast_hot")}
    with pytest.raises(ModelError, match="32 codes"):
        read_curves(write(tmp_path, corners))

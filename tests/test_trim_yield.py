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

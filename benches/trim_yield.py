import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turnphase.model import ModelError, read_json, search_pick  # noqa: E402

DIES = 10_000
SEED = 20262
TEST_LIMIT_MV = 0.5
HELD_LIMIT_MV = 1.2
RANGE_LIMIT_MV = 6.0
CORNERS = ("tt", "slow_cold", "fast_hot")
KEYS = ("offset_test_mv", "offset_corner_mv", "shift_a_test_mv", "shift_b_test_mv", "shift_a_corner_mv",
        "shift_b_corner_mv")


def read_curves(path):
    path = Path(path)
    curves = read_json(path, "no curves file; make curves writes it")
    corners = curves.get("corners")
    if not isinstance(corners, dict):
        raise ModelError(f"{path}: key 'corners' is missing")
    measured = {}
    for corner in CORNERS:
        samples = corners.get(corner)
        if not isinstance(samples, list) or len(samples) < 2:
            raise ModelError(f"{path}: corner {corner} needs at least two samples")
        table = {}
        for key in KEYS:
            shape = () if key.startswith("offset") else (32,)
            try:
                values = [np.array(sample[key], dtype=float) for sample in samples]
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{path}: corner {corner} has a sample without a number for '{key}'") from None
            if any(value.shape != shape for value in values):
                raise ModelError(f"{path}: corner {corner}, '{key}' needs {'32 codes' if shape else 'one number'} a sample")
            table[key] = np.array(values)
            if not np.all(np.isfinite(table[key])):
                raise ModelError(f"{path}: corner {corner}, '{key}' holds a value that is not finite")
        measured[corner] = table
    return curves.get("run", "an unnamed run"), measured


def draw_dies(table, dies, generator):
    """Offsets at test and at the corner from the samples' joint normal spread, each die on the code curves of
    a sample drawn at random."""
    offsets = np.stack([table["offset_test_mv"], table["offset_corner_mv"]])
    drawn = generator.multivariate_normal(offsets.mean(axis=1), np.cov(offsets), size=dies)
    curve = generator.integers(0, offsets.shape[1], size=dies)
    return drawn[:, 0], drawn[:, 1], curve


def trim(table, offset_test, offset_corner, curve):
    """The search's pick at test on one die, and its residual there and held at the corner."""
    well, code, saturated = search_pick(offset_test + table["shift_a_test_mv"][curve],
                                        offset_test + table["shift_b_test_mv"][curve])
    test = offset_test + table[f"shift_{well}_test_mv"][curve][code]
    held = offset_corner + table[f"shift_{well}_corner_mv"][curve][code]
    return test, held, saturated


def record(path, out):
    run, measured = read_curves(path)
    generator = np.random.default_rng(SEED)
    print(f"* {DIES} dies a corner, offsets drawn from the spread of the samples of {run}")
    results = {"curves": str(path), "dies": DIES, "seed": SEED, "corners": {}}
    for corner in CORNERS:
        table = measured[corner]
        offset_test, offset_corner, curve = draw_dies(table, DIES, generator)
        found = np.array([trim(table, *die) for die in zip(offset_test, offset_corner, curve)])
        test, held, saturated = found[:, 0], found[:, 1], found[:, 2] > 0.5
        reach = np.minimum(np.abs(table["shift_a_corner_mv"][:, 31]), table["shift_b_corner_mv"][:, 31])[curve]
        good = (np.abs(test) <= TEST_LIMIT_MV) & (np.abs(held) <= HELD_LIMIT_MV) & (reach >= RANGE_LIMIT_MV) & ~saturated
        figures = {
            "offset_sigma_mv": float(np.std(offset_test)),
            "test_worst_mv": float(np.max(np.abs(test))),
            "held_worst_mv": float(np.max(np.abs(held))),
            "held_sigma_mv": float(np.std(held)),
            "saturated": int(np.sum(saturated)),
            "outside_test": int(np.sum(np.abs(test) > TEST_LIMIT_MV)),
            "outside_held": int(np.sum(np.abs(held) > HELD_LIMIT_MV)),
            "yield_pct": float(100 * np.mean(good)),
        }
        results["corners"][corner] = {**figures, "test_mv": test.tolist(), "held_mv": held.tolist()}
        print(f"{corner}: yield {figures['yield_pct']:.2f} %, offset sigma {figures['offset_sigma_mv']:.3f} mV, "
              f"residual at test worst {figures['test_worst_mv']:.3f} mV ({figures['outside_test']} over "
              f"{TEST_LIMIT_MV} mV), held worst {figures['held_worst_mv']:.3f} mV and sigma {figures['held_sigma_mv']:.3f} mV "
              f"({figures['outside_held']} over {HELD_LIMIT_MV} mV), {figures['saturated']} saturated")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(results) + "\n")


if __name__ == "__main__":
    try:
        record(sys.argv[1], sys.argv[2])
    except ModelError as error:
        sys.exit(f"error: {error}")

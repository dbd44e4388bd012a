import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turnphase.measure import phase_error, read_columns  # noqa: E402
from turnphase.split import signed_error, spread  # noqa: E402

ANGLES = (-90, -45, 0, 45, 90)
RUN = re.compile(r"^(\w+)_sample_(\d+)$")


def sample_errors(run):
    """Signed error of each step of one phase run, measured minus true."""
    missing = [angle for angle in ANGLES if not (run / f"step_{angle}.dat").exists()]
    if missing:
        sys.exit(f"error: {run} has no steps {missing}; the run failed or is still going")
    return [signed_error(phase_error(read_columns(run / f"step_{angle}.dat"))) for angle in ANGLES]


def main(argv):
    folder = Path(argv[1]) / "spec" / "phase_equal"
    runs = {}
    for run in sorted(folder.glob("*_sample_*")) if folder.is_dir() else []:
        name = RUN.match(run.name)
        if name:
            runs.setdefault(name[1], []).append((int(name[2]), run))
    if not runs:
        sys.exit(f"error: {folder} holds no phase_equal sample runs")
    for corner, samples in sorted(runs.items()):
        print(f"{corner}: sample, signed error mean over the steps, least and greatest step, worst magnitude (deg)")
        means, steps = [], []
        for index, run in sorted(samples):
            errors = sample_errors(run)
            mean = sum(errors) / len(errors)
            means.append(mean)
            steps += errors
            print(f"  {index:3d} {mean:+8.4f} {min(errors):+8.4f} {max(errors):+8.4f} {max(abs(e) for e in errors):8.4f}")
        summary = spread(means)
        print(f"  {corner}: {len(means)} samples, mean {summary['mean']:+.4f}, spread (sigma) {summary['sigma']:.4f}, "
              f"worst {spread(steps)['worst']:.4f} deg")


if __name__ == "__main__":
    main(sys.argv)

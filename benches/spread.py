import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turnphase.measure import phase_error, read_columns  # noqa: E402
from turnphase.split import sigma_ratio, signed_error, spread  # noqa: E402

ANGLES = (-90, -45, 0, 45, 90)
RUN = re.compile(r"^(\w+)_sample_(\d+)$")


def sample_errors(run):
    """Signed error of each step of one phase run, measured minus true."""
    missing = [angle for angle in ANGLES if not (run / f"step_{angle}.dat").exists()]
    if missing:
        sys.exit(f"error: {run} has no steps {missing}; the run failed or is still going")
    return [signed_error(phase_error(read_columns(run / f"step_{angle}.dat"))) for angle in ANGLES]


def sample_runs(top):
    """Each corner's phase_equal runs in one run folder, by sample number."""
    folder = Path(top) / "spec" / "phase_equal"
    runs = {}
    for run in sorted(folder.glob("*_sample_*")) if folder.is_dir() else []:
        name = RUN.match(run.name)
        if name:
            runs.setdefault(name[1], []).append((int(name[2]), run))
    if not runs:
        sys.exit(f"error: {folder} holds no phase_equal sample runs")
    return runs


def corner_means(top):
    """Each corner's signed error per sample, averaged over the steps, printed as they are read."""
    print(f"{top}")
    means = {}
    for corner, samples in sorted(sample_runs(top).items()):
        print(f"{corner}: sample, signed error mean over the steps, least and greatest step, worst magnitude (deg)")
        means[corner], steps = [], []
        for index, run in sorted(samples):
            errors = sample_errors(run)
            mean = sum(errors) / len(errors)
            means[corner].append(mean)
            steps += errors
            print(f"  {index:3d} {mean:+8.4f} {min(errors):+8.4f} {max(errors):+8.4f} {max(abs(e) for e in errors):8.4f}")
        summary = spread(means[corner])
        print(f"  {corner}: {len(means[corner])} samples, mean {summary['mean']:+.4f}, spread (sigma) {summary['sigma']:.4f}, "
              f"worst {spread(steps)['worst']:.4f} deg")
    return means


def compared(folders, means):
    """Each folder's spread beside the first's, corner by corner, as a markdown table."""
    print("| run | corner | samples | spread, deg | its standard error, deg | worst sample, deg | against the first |")
    print("|---|---|---|---|---|---|---|")
    base = means[0]
    for folder, found in zip(folders, means):
        for corner, errors in sorted(found.items()):
            sigma = spread(errors)["sigma"]
            within = sigma / (2 * (len(errors) - 1)) ** 0.5
            against = ""
            if folder != folders[0] and corner in base:
                ratio, error = sigma_ratio(errors, base[corner])
                against = f"{ratio:.2f} +- {ratio * error:.2f}"
            print(f"| {Path(folder).name} | {corner} | {len(errors)} | {sigma:.3f} | {within:.3f} | "
                  f"{spread(errors)['worst']:.3f} | {against} |")


def main(argv):
    folders = argv[1:]
    if not folders:
        sys.exit("usage: spread.py RUN_FOLDER [RUN_FOLDER ...]")
    means = [corner_means(folder) for folder in folders]
    if len(folders) > 1:
        compared(folders, means)


if __name__ == "__main__":
    main(sys.argv)

import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turnphase.measure import phase_error, read_columns  # noqa: E402
from turnphase.model import SIDES, ModelError, pair_error, read_parameters  # noqa: E402
from turnphase.split import signed_error  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
ANGLES = (-90, -45, 0, 45, 90)
SLOPES = (0.3, 0.6, 1.2, 2.5, 5.0)
SOURCE = "schematic blocks, comparator extracted"
RUN_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def read_curves(path):
    path = Path(path)
    if not path.exists():
        sys.exit(f"error: {path} is missing; run make curves")
    curves = json.loads(path.read_text())
    missing = [corner for corner in CORNERS if not curves.get("corners", {}).get(corner)]
    if missing:
        sys.exit(f"error: {path} holds no runs at {', '.join(missing)}")
    return curves


def sample_runs(folder, bench):
    """Each run folder of a bench in a signoff sim or run, as (corner, sample, folder), failing unless every
    corner has one."""
    runs = Path(folder) / "spec" / bench
    found = []
    for run in sorted(runs.glob("*_sample_*")) if runs.is_dir() else []:
        name = RUN_FOLDER.match(run.name)
        if name:
            found.append((name[1], int(name[2]), run))
    missing = [corner for corner in CORNERS if corner not in {corner for corner, _, _ in found}]
    if missing:
        sys.exit(f"error: {runs} holds no {bench} runs at {', '.join(missing)}")
    return found


def read_phase(folder):
    """Signed phase error (measured minus true, deg) of each step of each phase_equal run, by corner and sample."""
    found = {}
    for corner, sample, run in sample_runs(folder, "phase_equal"):
        missing = [angle for angle in ANGLES if not (run / f"step_{angle}.dat").exists()]
        if missing:
            sys.exit(f"error: {run} has no steps {missing}; the run failed or is still going")
        errors = [signed_error(phase_error(read_columns(run / f"step_{angle}.dat"))) for angle in ANGLES]
        found.setdefault(corner, []).append((sample, errors))
    return found


def titled(axes, title, run):
    axes.set_title("\n".join(textwrap.wrap(title, 100) + textwrap.wrap(run, 110)), fontsize=8)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 150_000:
        sys.exit(f"error: {path} is {size} bytes, over 150 kB")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_filter(curves, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in CORNERS:
        for index, run in enumerate(curves["corners"][corner]):
            response = np.array(run["filter"])
            value = response[:, 1] + 1j * response[:, 2]
            label = f"{corner}, {len(curves['corners'][corner])} samples" if index == 0 else None
            magnitude.semilogx(response[:, 0], 20 * np.log10(np.abs(value)), color=COLOURS[corner], lw=0.5, label=label)
            phase.semilogx(response[:, 0], np.degrees(np.unwrap(np.angle(value))), color=COLOURS[corner], lw=0.5)
    magnitude.set_ylabel("gain in to f (dB)")
    phase.set_ylabel("phase in to f (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", lw=0.3)
    magnitude.legend(fontsize=7)
    titled(magnitude, f"Band-pass filter at each corner's supplies and temperature ({SOURCE})", curves["run"])
    save(figure, path)


def plot_shift(curves, path):
    figure, panels = plt.subplots(1, 2, figsize=(9, 4.5), sharey=True)
    codes = np.arange(32)
    for axes, place, words in zip(panels, ("test", "corner"), ("at 1.8 V, 27 C, 3.3 V", "at the corner")):
        for corner in CORNERS:
            for index, run in enumerate(curves["corners"][corner]):
                label = f"{corner}, {len(curves['corners'][corner])} samples" if index == 0 else None
                axes.plot(-codes, run[f"shift_a_{place}_mv"], color=COLOURS[corner], lw=0.5, label=label)
                axes.plot(codes, run[f"shift_b_{place}_mv"], color=COLOURS[corner], lw=0.5)
        axes.axhline(0, color="black", lw=0.4)
        axes.axvline(0, color="black", lw=0.4)
        axes.set_xlabel("code, well A left (negative), well B right")
        axes.set_title(words, fontsize=9)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("rising-trip shift referred to the input (mV)")
    panels[0].legend(fontsize=7)
    figure.suptitle("Trip shift against code on each well (" + SOURCE + ")\n"
                    + "\n".join(textwrap.wrap(curves["run"], 130)), fontsize=8)
    save(figure, path)


def plot_delay(curves, path):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        for index, run in enumerate(curves["corners"][corner]):
            slope, delay = np.array(run["delay_ns"]).T
            label = f"{corner}, {len(curves['corners'][corner])} samples" if index == 0 else None
            axes.semilogx(slope, delay, color=COLOURS[corner], lw=0.5, marker=".", ms=3, label=label)
    axes.set_xticks(SLOPES)
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.set_xlabel("input slope at the comparator (V/us)")
    axes.set_ylabel("delay, slow trip to output at VDD/2 (ns)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    titled(axes, f"Comparator delay against input slope, code 0, at the corner ({SOURCE})", curves["run"])
    save(figure, path)


def read_model(folder):
    """The model's signed error at 100 mVpk on the held codes of each model bench run, by corner and sample."""
    found = {}
    for corner, sample, run in sample_runs(folder, "model"):
        try:
            parameters = read_parameters(run / "model_parameters.json")
            codes = {side: parameters["channels"][side]["held_code"] for side in SIDES}
            found.setdefault(corner, []).append((sample, pair_error(parameters, 0.1, 0.1, codes)))
        except ModelError as error:
            sys.exit(f"error: {error}")
    return found


def plot_phase(phase, model, run, path):
    """Signed error against the true angle, transistors as points and the model as a dashed line a sample.

    The model bench's pair is the phase bench's, sample for sample, since both draw the same devices in the
    same order from the same seed.
    """
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        for index, (sample, errors) in enumerate(sorted(phase[corner])):
            label = f"{corner}, transistors" if index == 0 else None
            axes.plot(ANGLES, errors, color=COLOURS[corner], lw=0.8, marker="o", ms=3, label=label)
        for index, (sample, error) in enumerate(sorted(model[corner])):
            label = f"{corner}, model" if index == 0 else None
            axes.plot(ANGLES, [error] * len(ANGLES), color=COLOURS[corner], lw=0.8, ls="--", label=label)
    axes.axhline(0, color="black", lw=0.4)
    axes.set_xticks(ANGLES)
    axes.set_xlabel("true phase difference (deg)")
    axes.set_ylabel("signed error, measured minus true (deg)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    titled(axes, f"Phase error of a trimmed pair, both inputs 100 mVpk, one line a sample ({SOURCE}; model "
                 "from the model bench of the same run)", run)
    save(figure, path)


def plot_yield(path_in, path):
    path_in = Path(path_in)
    if not path_in.exists():
        sys.exit(f"error: {path_in} is missing; run make records")
    record = json.loads(path_in.read_text())
    figure, panels = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axes, key, words, limit in zip(panels, ("test_mv", "held_mv"), ("at 1.8 V, 27 C with the code found",
                                                                        "with that code held at the corner"), (0.5, 1.2)):
        bins = np.linspace(-limit, limit, 61)
        for corner in CORNERS:
            axes.hist(record["corners"][corner][key], bins=bins, histtype="step", color=COLOURS[corner],
                      label=f"{corner}, yield {record['corners'][corner]['yield_pct']:.2f} %")
        axes.set_xlabel("residual rising-trip offset at the input (mV)")
        axes.set_title(f"{words}, limit {limit} mV", fontsize=9)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel(f"dies of {record['dies']}")
    panels[0].legend(fontsize=7)
    figure.suptitle(f"Trim yield from the model over {record['dies']} drawn dies a corner, on the code curves of "
                    f"{Path(record['curves']).name}", fontsize=8)
    save(figure, path)


def main(argv):
    if len(argv) != 7:
        sys.exit("usage: plots.py CURVES_JSON PHASE_RUN_FOLDER PHASE_COMMAND MODEL_RUN_FOLDER YIELD_JSON OUTPUT_FOLDER")
    curves = read_curves(argv[1])
    phase = read_phase(argv[2])
    model = read_model(argv[4])
    output = Path(argv[6])
    plot_filter(curves, output / "tp_filter.png")
    plot_shift(curves, output / "tp_trim_shift.png")
    plot_delay(curves, output / "tp_comparator_delay.png")
    plot_phase(phase, model, argv[3], output / "tp_phase_error.png")
    plot_yield(argv[5], output / "tp_trim_yield.png")


if __name__ == "__main__":
    main(sys.argv)

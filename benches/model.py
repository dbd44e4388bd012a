import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stages import PAIR_SEARCH_US, at_test, edited, report_codes, report_search, source, stage  # noqa: E402
from turnphase.measure import phase_error, read_columns  # noqa: E402
from turnphase.model import (SIDES, code_label, fit_filter, filter_response, noisy_record, pair_error,  # noqa: E402
                             placement_sensitivity, read_parameters, temperature_coefficient, write_parameters)
from turnphase.split import first_rise, signed_error  # noqa: E402

TONE_HZ = 1e6
KNOWN_SHIFT = 3e-3
HELD_ANGLES = (-45, 45)
KNOWN_ANGLES = (-45, 45)
FIT_BAND_HZ = (0.5e6, 2e6)
RECORD_LEVELS = (20, 40, 100, 150)
RECORD_CYCLES = 100_000
RECORD_AVERAGE = 1000
RECORD_SEED = 20261
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"

# threshold ramps, as f - vref relative to the filter output's own level: a slow one for the trip, then two
# through it at the slopes that 40 and 150 mVpk give at a gain of 3, each from where that tone's half
# amplitude would start it
SLOW_SPAN = 15e-3
SLOW_SLOPE = 5e3
SLOPES = tuple(3 * amplitude * 2 * math.pi * TONE_HZ for amplitude in (0.04, 0.15))
OVERSHOOT = 40e-3
SETTLE = 1e-6
RECOVER = 0.6e-6


def ramp_schedule():
    """Corners of the ramps' piecewise-linear wave, and the window of each ramp."""
    corners = [(0.0, -SLOW_SPAN), (SETTLE, -SLOW_SPAN)]
    now = SETTLE + 2 * SLOW_SPAN / SLOW_SLOPE
    corners.append((now, SLOW_SPAN))
    windows = {"slow": (SETTLE, now)}
    for index, slope in enumerate(SLOPES):
        start = slope / (4 * math.pi * TONE_HZ)
        corners += [(now + 10e-9, -start), (now + RECOVER, -start)]
        begin = now + RECOVER
        now = begin + (start + OVERSHOOT) / slope
        corners.append((now, OVERSHOOT))
        windows[index] = (begin, now + 0.1e-6)
    now += 0.2e-6
    corners.append((now, OVERSHOOT))
    return corners, windows, now


def model_pair():
    """channel_pair.spice with ramped thresholds that are also .noise inputs, and tones that can be switched off.

    The changes touch sources only, which draw no mismatch, so the sample stays that of the search.
    """
    corners, _, _ = ramp_schedule()
    changes = {}
    for side, sign in (("sensing", ""), ("reference", "-")):
        # the threshold moves opposite to f - vref
        wave = " ".join(f"{moment:.6e} {{ramp*({-level:.6e})+(1-ramp)*({sign}vref_shift)}}" for moment, level in corners)
        changes[f"vshift_{side} vref_{side} quiet_{side} {{{sign}vref_shift}}"] = \
            f"vshift_{side} vref_{side} quiet_{side} dc {{{sign}vref_shift}} ac {{threshold_ac_{side}}} pwl({wave})"
        generator = f"vgenerator_{side} generator_{side} 0 dc 0 sin(0 {{generator_{side}}} 1meg 0 0 {{phase_{side}}})"
        changes[f"{generator} ac 1"] = f"{generator} ac {{tone_ac}}"
    return edited("channel_pair.spice", changes, "ramp=0 tone_ac=1 threshold_ac_sensing=0 threshold_ac_reference=0")


def filters(folder):
    """Each channel's band-pass fitted to its response from the in pin to f, near the tone."""
    columns = read_columns(folder / "filters.dat")
    frequency = columns["frequency"]
    near = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    fitted = {}
    for side in SIDES:
        response = columns[f"{side}_re"] + 1j * columns[f"{side}_im"]
        fitted[side] = fit_filter(frequency[near], response[near])
        measured = np.interp(TONE_HZ, frequency, np.unwrap(np.angle(response)))
        model = np.angle(filter_response(fitted[side], TONE_HZ))
        print(f"* {side} filter: f0 {fitted[side]['f0_hz'] / 1e6:.5f} MHz, Q {fitted[side]['q']:.4f}, "
              f"G {fitted[side]['gain']:.4f}, excess delay {1e9 * fitted[side]['excess_delay_s']:.3f} ns, "
              f"fit against .ac at 1 MHz {(math.degrees(model - measured) + 180) % 360 - 180:+.4f} deg")
    return fitted


def ramps(path, offsets):
    """Each comparator's rising trip (f - vref where its output rises on the slow ramp) and its delay at the two
    slopes, fitted as t_d = t0 + k / slope."""
    _, windows, _ = ramp_schedule()
    columns = read_columns(path)
    moment = columns["time"]
    found = {}
    for side in SIDES:
        channel = "xsensing" if side == "sensing" else "xreference"
        difference = columns[f"v({channel}.f)"] - columns[f"v(vref_{side})"]
        out = columns[f"v(out_{side})"]
        middle = 0.5 * (out.max() + out.min())

        def inside(window):
            return (moment >= window[0]) & (moment <= window[1])

        slow = inside(windows["slow"])
        trip = float(np.interp(first_rise(moment[slow], out[slow], middle), moment, difference))
        delays = []
        for index, slope in enumerate(SLOPES):
            window = inside(windows[index])
            edge = first_rise(moment[window], out[window], middle)
            reached = first_rise(moment[window], difference[window], trip)
            delays.append(edge - reached)
        k = (delays[0] - delays[1]) / (1 / SLOPES[0] - 1 / SLOPES[1])
        found[side] = {"trip_v": trip, "t0_s": delays[0] - k / SLOPES[0], "k_v": k}
        print(f"* {side} comparator, {path.stem}: trip {1e3 * trip:+.4f} mV ({1e3 * (trip - offsets[side]):+.4f} mV "
              f"from the filter output), delays {1e9 * delays[0]:.3f} and {1e9 * delays[1]:.3f} ns at "
              f"{SLOPES[0] / 1e6:.3f} and {SLOPES[1] / 1e6:.3f} V/us")
    return found


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = stage("search", "channel_pair.spice", at_test("phase_search.ctl"), {"conditions": 0}, logic="trim_pair")
    report_search(found, PAIR_SEARCH_US)
    report_codes(found)
    held = {key: int(found[key]) for key in ("sel_sensing", "code_sensing", "sel_reference", "code_reference")}
    labels = {side: code_label(held[f"sel_{side}"], held[f"code_{side}"]) for side in SIDES}

    # the thresholds sit 3 mV either side of vcm so that the operating point has each output settled
    blocks = stage("blocks", model_pair(), source("model_blocks.ctl"), {**held, "vref_shift": KNOWN_SHIFT}, klu=False)
    _, _, ramp_stop = ramp_schedule()
    control = [f"set {name}_{side} = {held[f'{name}_{side}']}" for name in ("sel", "code") for side in SIDES]
    control = [line.replace("set ", "set held_", 1) for line in control]
    control += [f"set ramp_stop = {ramp_stop:.6e}", f"set known_shift = {KNOWN_SHIFT}",
                f"set held_angles = ( {' '.join(map(str, HELD_ANGLES))} )",
                f"set known_angles = ( {' '.join(map(str, KNOWN_ANGLES))} )"]
    stage("transients", model_pair(), [*control, *source("model_transients.ctl")], held)

    offsets = {side: blocks[f"offset_{side}_v"] for side in SIDES}
    fitted = filters(folder)
    at_held = ramps(folder / "ramps_held.dat", offsets)
    at_zero = ramps(folder / "ramps_zero.dat", offsets)
    parameters = {"tone_hz": TONE_HZ, "channels": {}}
    for side in SIDES:
        band = blocks[f"band_{side}_hz"]
        parameters["channels"][side] = {
            "filter": fitted[side],
            "offset_v": offsets[side],
            "held_code": labels[side],
            "codes": {labels[side]: at_held[side], "0": at_zero[side]},
            "noise": {"density_v_per_rthz": blocks[f"noise_{side}_v"] / math.sqrt(band - 1e3), "band_hz": band},
        }
        print(f"* {side} offset {1e3 * offsets[side]:+.4f} mV, noise {1e6 * blocks[f'noise_{side}_v']:.2f} uV rms "
              f"to {band / 1e6:.1f} MHz")
    path = folder / "model_parameters.json"
    write_parameters(parameters, path)
    model = read_parameters(path)

    cases = [("held", angle, labels, 0.0) for angle in HELD_ANGLES]
    cases += [("known", angle, {side: "0" for side in SIDES}, KNOWN_SHIFT) for angle in KNOWN_ANGLES]
    worst = 0.0
    for case, angle, codes, shift in cases:
        result = phase_error(read_columns(folder / f"{case}_{angle}.dat"))
        transistors = signed_error(result)
        amplitudes = (1e-3 * result["sensing_mvpk"], 1e-3 * result["reference_mvpk"])
        predicted = pair_error(model, *amplitudes, codes, vref_shift=shift)
        worst = max(worst, abs(predicted - transistors))
        print(f"* {case} {angle:+d} deg, codes {codes['sensing']} and {codes['reference']}, thresholds "
              f"{1e3 * shift:+.1f} and {-1e3 * shift:+.1f} mV: model {predicted:+.4f} deg, transistors "
              f"{transistors:+.4f} deg (in pins {result['sensing_mvpk']:.1f} and {result['reference_mvpk']:.1f} mVpk)")
    print(f"agree_deg = {worst:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* cpu time of the simulations {used.ru_utime + used.ru_stime:.1f} s")
    print(f"run_time_s = {time.monotonic() - started:.1f}")


def record(folder):
    """Phase error with noise over a long record at each level, from each run's model parameters."""
    runs = sorted(Path(folder).glob("spec/model/*"))
    if not runs:
        sys.exit(f"error: {folder} holds no runs of the model bench")
    print(f"* {RECORD_CYCLES} cycles a level, equal tones on both inputs, readings averaged over {RECORD_AVERAGE} cycles")
    for run in runs:
        parameters = read_parameters(run / "model_parameters.json")
        codes = {side: parameters["channels"][side]["held_code"] for side in SIDES}
        for level in RECORD_LEVELS:
            errors, readings = noisy_record(parameters, 1e-3 * level, codes, RECORD_CYCLES, RECORD_AVERAGE, RECORD_SEED)
            print(f"{run.name} {level} mVpk: mean {np.mean(errors):+.4f} deg, rms per cycle {np.std(errors):.4f} deg, "
                  f"rms of the averaged reading {np.std(readings):.5f} deg")


def kit_block(path, cell):
    """A subcircuit of the kit's model file, and the whole file."""
    if not path.is_file():
        sys.exit(f"error: {path} is missing; is PDK_ROOT set?")
    text = path.read_text()
    found = re.search(rf"(?ms)^\.subckt\s+{cell}\s.*?^\.ends\s+{cell}\b", text)
    if not found:
        sys.exit(f"error: {path} holds no subcircuit {cell}")
    return found[0], text


def kit_coefficients():
    """res_high_po's body coefficients (tc1, tc2, tnom), and cap_mim_m3_1's, from the kit's model files.

    The resistor's heads carry none, and take 0.5 to 0.8 % of each filter resistor, which this leaves out.
    """
    path = KIT_MODELS / "models_resistors.spice"
    block, text = kit_block(path, "sky130_fd_pr__res_high_po")
    body = re.search(r"(?s)\.model rbody_model r\b.*?tc1\s*=\s*\{(\w+)\}\s*tc2\s*=\s*\{(\w+)\}\s*tnom\s*=\s*([-+0-9.eE]+)", block)
    if not body:
        sys.exit(f"error: {path}: res_high_po's rbody_model no longer gives tc1, tc2 and tnom as read here")
    values = []
    for name in body.groups()[:2]:
        value = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not value:
            sys.exit(f"error: {path}: no .param {name}")
        values.append(float(value[1]))
    resistor = (*values, float(body[3]))
    path = KIT_MODELS / "models_capacitors.spice"
    block, _ = kit_block(path, "sky130_fd_pr__cap_mim_m3_1")
    if re.search(r"(?i)\btc[12]\s*=", block) or not re.search(r"(?m)^c\w*\s+c0\s+c1\s+c\s*=\s*\{carea\}\s*$", block):
        sys.exit(f"error: {path}: cap_mim_m3_1 is no longer one capacitor without temperature coefficients, as read here")
    return resistor, (0.0, 0.0, resistor[2])


def placement(folder):
    """Each model bench run's filters: the pair's error per 0.1 % of RC between the two filters and per kelvin
    between the channels, at the run's corner temperature."""
    runs = sorted(Path(folder).glob("spec/model/*"))
    if not runs:
        sys.exit(f"error: {folder} holds no runs of the model bench")
    resistor, capacitor = kit_coefficients()
    print(f"* res_high_po body: tc1 {resistor[0]:.4g}/K, tc2 {resistor[1]:.4g}/K2 at tnom {resistor[2]:g} C "
          f"({KIT_MODELS / 'models_resistors.spice'}); cap_mim_m3_1: none ({KIT_MODELS / 'models_capacitors.spice'})")
    worst = {}
    for run in runs:
        parameters = read_parameters(run / "model_parameters.json")
        header = (run / "header.spice").read_text() if (run / "header.spice").is_file() else ""
        temperature = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)\s*$", header)
        if not temperature:
            sys.exit(f"error: {run}/header.spice gives no .temp")
        temp_c = float(temperature[1])
        per_kelvin = temperature_coefficient(*resistor, temp_c) + temperature_coefficient(*capacitor, temp_c)
        corner = run.name.split("_sample")[0]
        for side in SIDES:
            filter_ = parameters["channels"][side]["filter"]
            figures = placement_sensitivity(filter_, parameters["tone_hz"], per_kelvin)
            print(f"{run.name} {side}: f0 {filter_['f0_hz'] / 1e3:.1f} kHz, Q {filter_['q']:.3f}, at {temp_c:g} C RC "
                  f"{1e6 * per_kelvin:+.1f} ppm/K; {figures['per_rc_step_deg']:+.4f} deg per 0.1 % of RC, "
                  f"{figures['per_kelvin_deg']:+.4f} deg per K")
            held = worst.setdefault(corner, [0.0, 0.0])
            held[0] = max(held[0], abs(figures["per_rc_step_deg"]))
            held[1] = max(held[1], abs(figures["per_kelvin_deg"]))
    print("* each figure is the sensing filter's RC 0.1 % above the reference one's, or the sensing channel 1 K warmer")
    for corner, (rc, kelvin) in worst.items():
        print(f"{corner}: at most {rc:.3f} deg per 0.1 % of RC, {kelvin:.3f} deg per K")


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"]:
        record(sys.argv[2])
    elif sys.argv[1:2] == ["placement"]:
        placement(sys.argv[2])
    else:
        main()
